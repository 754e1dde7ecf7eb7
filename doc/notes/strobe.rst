Strobe path
===========

The strobe path turns the DQS_t and DQS_c pads into the four sampling clocks of one DQ bit. A
p-channel receiver restores the pad swing to CMOS, the preamble gate lets the strobe through only
while the logic asserts ``gate_en``, a 7-bit delay line shared by the byte and a 6-bit deskew of
this bit set the sampling phase, and the clock generator splits the result into the even and odd
clocks with their complements.

.. code-block:: text

   dqs_t, dqs_c -> dqs_rx -> dqs_gate -> dqs_delay -> dq_deskew -> clk_gen -> ck_e ckb_e ck_o ckb_o

Blocks and ports
----------------

===========  ====================================================================  ==========================
Block        Ports, in order                                                       File
===========  ====================================================================  ==========================
dqs_rx       inp inn out sign mag_0 mag_1 mag_2 mag_3 mag_4 vbp vdd vss            ``spice/dqs_rx.sp``
dqs_gate     clk_in gate_en clk_out vdd vss                                        ``spice/dqs_gate.sp``
delay_cell   in out load_0 load_1 load_2 load_3 load_4 vdd vss                     ``spice/delay_cell.sp``
dqs_delay    in out code_0 ... code_6 vdd vss                                      ``spice/dqs_delay.sp``
dq_deskew    in out code_0 ... code_5 vdd vss                                      ``spice/dq_deskew.sp``
clk_gen      in ck_e ckb_e ck_o ckb_o vdd vss                                      ``spice/clk_gen.sp``
===========  ====================================================================  ==========================

Only ``delay_cell`` is a listed cell. ``dqs_delay`` and ``dq_deskew`` contain nothing but
``delay_cell`` instances and their wire loads, and a deck pulls them in with ``.include``.

Receiver
--------

A p-slvt pair (12 fins a side) with a 24-fin ``pmos_lvt`` tail on ``vbp`` (120 uA) drives an
n-slvt current mirror. The mirror output sits near 0.25 V when the inputs balance, and a restore
inverter with a weak p side (1 p fin against 3 n-slvt fins) switches at that level, so a
balanced input gives a 50 % duty cycle at ``out``. A second inverter drives the gate. ``out`` is
high while ``inp`` is above ``inn``. At typical the receiver draws 121 uA from ``vdd`` and
adds 23 ps from the input crossing to ``out``.

The trim adds a current of up to 31 units into one side of the mirror. A unit is one
``pmos_lvt`` fin on ``vbp`` stacked with a second one, about 2.5 uA. With ``sign`` low the
current goes into the output side and ``out`` stays high longer (like a positive offset of
``inp``). With ``sign`` high it goes into the diode side.

Preamble gate
-------------

``gate_en`` is captured by a static latch that is open while ``clk_in`` is low and holds while it
is high. The latch output and a copy of ``clk_in`` two inverters later go into a NAND and an
inverter. The latch closes at once when ``clk_in`` rises, while the AND sees the rising edge two
stages later, so a change of ``gate_en`` near the rising edge can never cut a pulse short.

Delay cell, delay line and deskew
---------------------------------

The delay cell is an inverter pair. Its inner node ``mid`` carries five binary-weighted loads
(1, 2, 4, 8 and a second 1 unit). Each load is an n and a p varactor of equal size whose sources
and drains are switched by two local inverters, so that the channel charge never reaches the
code lines. The n varactor alone would slow the falling edge of ``mid`` more than the rising
one, and the pair loads both edges alike. Every load sits on ``mid``, so the output edge does
not depend on the code, and the cells add without cross terms.

``dqs_delay`` is eight cells. The first takes ``code_0`` to ``code_3`` (its fifth load is tied
off), the next one ``code_4`` on all five loads, two cells ``code_5`` and four cells ``code_6``.
``dq_deskew`` is the first four of those cells with ``code_0`` to ``code_5``. A code step is the
same unit in either block, about 1.2 ps at typical and 1.4 ps at the slow corner. A fully
loaded ``mid`` has an edge of about 80 ps at typical, well inside the 125 ps half period.

Clock generator
---------------

An inverter and an always-on pass gate split ``in`` into two branches of equal delay. A second
inverter in each branch is held in step with the other by a weak cross-coupled pair, and the four
output inverters are sized to their loads so that their delays match. ``ck_e`` and ``ckb_o``
follow ``in``, ``ckb_e`` and ``ck_o`` are its complement.

Connecting the blocks
---------------------

Until the decision blocks are characterised, the clock loads are taken as 2 fF for each slicer
and 0.4 fF for each dff clock pin:

======  =========================================  ======
Output  Load                                       fF
======  =========================================  ======
ck_e    4 dff clock pins and the divider (2 pins)  2.4
ckb_e   even and error slicers                     4.0
ck_o    12 dff clock pins                          4.8
ckb_o   odd slicer                                 2.0
======  =========================================  ======

A p-input StrongARM evaluates while its clock is low, so ``ckb_e`` falls when the strobe rises
and fires the even slicer, and ``ckb_o`` falls when the strobe falls and fires the odd slicer.
The receiver draws its tail and trim from ``vbp`` (``vbp_rx`` of the bias block), 24 fins plus
up to 31 trim units.

Testbenches
-----------

``benches/dqsdelay.sp`` drives the delay line from a 4-fin inverter with a 20 ps edge and loads
it with ``dq_deskew``. For every code it runs one rising edge from rest and takes the delay from
the line input to the output of the first deskew cell, so a change of the output edge with the
code would be counted. ``benches/deskew.sp`` does the same for ``dq_deskew`` fed by one delay
cell at code 0 and loaded with ``clk_gen`` and the clock loads above, up to ``ck_e``. Both print
``range_ps`` (last code less code 0), ``step_max_ps`` and ``monotonic``, and print no figure at
all when a code fails to measure. A sweep takes one ngspice transient for each code, about 6 s a
code for the delay line.

``benches/dqsstart.sp`` sends the read-burst strobe (3 ns of static preamble, then 28 cycles at
4 GHz) from the bench DRAM driver through the channel model to the pads, and on through the
receiver, the gate (opened 1.5 ns into the preamble), the delay line at code 64, the deskew at
code 32 and the clock generator. It fits a line to rising edges 17 to 24 of ``ck_e`` and of
``ck_o`` and prints the worst distance of edges 1 to 16 from it, and the number of ``ck_e``
edges in the run.

Results
-------

Figures printed by ``signoff sim signoff/readpath.toml BENCH --corner C`` on the schematics.

=========  ======  ============  ===============  =============
Bench      Corner  ``range_ps``  ``step_max_ps``  ``monotonic``
=========  ======  ============  ===============  =============
dqsdelay   ff      158.85        1.35             1
deskew     tt      80.43         1.41             1
deskew     ss      90.87         1.58             1
deskew     ff      78.83         1.35             1
=========  ======  ============  ===============  =============

=========  ======  =========================  =========================  ==============
Bench      Corner  ``first16_dev_ck_e_ps``    ``first16_dev_ck_o_ps``    ``edges_ck_e``
=========  ======  =========================  =========================  ==============
dqsstart   tt      16.68                      34.46                      25
=========  ======  =========================  =========================  ==============

The delay line has no figures at typical yet, because the sweep lost codes 124 to 127 (see the
design notes). A run of codes 120 to 127 alone at typical gave steps of 1.3 ps, and codes 0 and
127 of a shorter list gave 258 ps and 420 ps, a range of 162 ps. The delay line and the
``dqsstart`` bench were not run at the slow corner.

At typical the whole strobe path (receiver, gate, delay line at code 64, deskew at code 32 and
clock generator with its loads) draws 1058 uA from ``vdd`` at 4 GHz (0.74 mW), and 813 uA with
both lines at code 0. With both lines at code 0 the deviation of the first edges is 16.7 ps at
``ck_e`` and 12.2 ps at ``ck_o``. It falls below 1 ps by the ninth edge, which follows the
settling of the pad crossings after the static preamble.

Design notes
------------

The first receiver used 4-fin ``nmos_lvt`` mirror loads. They held the pair drains at 0.43 V,
which left the pair in triode with a gain below one. Loads of 16 ``nmos_slvt`` fins bring the
drains to 0.25 V. The restore inverter then switched 10 mV of input away from balance and
stretched the high time by 47 ps. A weak p side against 3 n-slvt fins moves its threshold to the
mirror level, and the high time is now within 0.1 ps of half the period at typical.

The first delay cell switched MOS capacitors through pass gates. Each switched node carries its
own 0.15 fF wire load, which is as large as a unit capacitor, so the binary weights did not hold.
Varactors switched at their sources and drains have no such node.

With n varactors alone, a load on ``mid`` slowed mostly the rising edge of the cell and a load on
``out`` mostly the falling one, so the duty cycle moved with the code. Pairs of n and p varactors
load both edges alike.

With one-fin enable inverters, the channel charge of the 8-unit varactors pulled the enable
nodes through every edge. That load moved the rising edge by 4.4 ps and the falling edge by
0.2 ps. The enable inverters now grow with the weight.

With half of every load on ``out``, a loaded cell handed a slower edge to the next one, whose
delay then depended on its own load as well. The delay was no longer a sum of the bit weights,
and the deskew went 0.23 ps backwards from code 31 to code 32 at the slow corner, while the
delay line jumped 3.2 ps from code 95 to 96. All loads now sit on ``mid``, and the output edge of
a cell no longer depends on its code.

The first delay-line sweep at typical lost codes 124 to 127. The window of each code was only
3 % plus 25 ps longer than the delay of the code before, and once one code missed it every later
code did too. The window is now 20 % plus 80 ps, and a code that misses it is run once more with
twice the window.
