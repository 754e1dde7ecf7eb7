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
delay_cell_  in out load vdd vss                                                   ``spice/delay_cell_coarse.sp``
coarse
dqs_delay    in out code_0 ... code_6 vdd vss                                      ``spice/dqs_delay.sp``
dq_deskew    in out code_0 ... code_5 vdd vss                                      ``spice/dq_deskew.sp``
clk_gen      in ck_e ckb_e ck_o ckb_o vdd vss                                      ``spice/clk_gen.sp``
===========  ====================================================================  ==========================

``delay_cell`` and ``delay_cell_coarse`` are listed cells. ``dqs_delay`` and ``dq_deskew``
contain nothing but their instances and wire loads, and a deck pulls them in with ``.include``.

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

The odd slicer is timed by the falling strobe edge, so the line and the deskew must keep their
rising and falling delays matched at every corner and code. The delay cell is three inverters,
``in`` to ``m1`` to ``m2`` to ``out``. The first two are equal (9 p and 8 n fins), and every
switched load is split into two equal halves, one on ``m1`` and one on ``m2``. The two nodes
carry the same load and move in opposite directions, so every edge is pulled through one loaded
node by an n device and through the other by a p device, and a drift of the p to n strength
ratio with the corner cancels inside the cell. ``out`` drives only the next cell, whose input
load never changes, so the cell delays still add without cross terms.

The cell inverts, and what the split leaves over (the second inverter sees the slow edge of
``m1``, the first a sharp one) has the same sign at every corner, about 0.08 ps a unit at tt
and 0.16 ps at ss with the fall path the slower. Two consecutive cells with the same load cancel
it, so both blocks are built of pairs of cells with the same code:

=============  ==========================  ============================  ===========
Block          Cells                       Code                          Weight a cell
=============  ==========================  ============================  ===========
``dqs_delay``  0 and 1 (``delay_cell``)    ``code_0`` to ``code_4``      1 to 16 half steps
``dqs_delay``  2 and 3 (coarse)            ``code_5``                    32 half steps
``dqs_delay``  4 to 7 (coarse)             ``code_6``                    32 half steps
``dq_deskew``  0 and 1 (``delay_cell``)    ``code_0`` to ``code_4``      1 to 16 half steps
``dq_deskew``  2 and 3 (coarse)            ``code_5``                    32 half steps
=============  ==========================  ============================  ===========

A half step is an n and a p varactor of 4 fins on each inner node, and a pair of cells at the
same code makes one step of the block. A load is switched at the sources and drains of its
varactors by two local inverters, which grow with the weight, so the channel charge never
reaches the code lines. The halves on ``m1`` and ``m2`` share these inverters and their channel
charges mostly cancel there. ``delay_cell_coarse`` is the same cell with one load of 32 half
steps, one more than a binary cell at full code, so a coarse pair is one step more than the
binary pair at code 31. Both blocks have an even number of cells and do not invert.

Clock generator
---------------

An inverter and an always-on pass gate split ``in`` into two branches of equal delay. A second
inverter in each branch is held in step with the other by a weak cross-coupled pair. The output
inverters are sized to their real loads, counted in gate fins of the cells that the slice hangs
on each clock, so that every output and both branches run at a fanout near 3. ``ck_e`` and
``ckb_o`` follow ``in``, ``ckb_e`` and ``ck_o`` are its complement.

======  =================================================  =========  ==============
Output  Load in the slice                                  Gate fins  Driver, p/n
======  =================================================  =========  ==============
ck_e    3 flops and the divider's clk                      18         3/3
ckb_e   even slicer, error slicer and the divider's clkb   56         9/9
ck_o    5 flops                                            20         3/3
ckb_o   odd slicer                                         18         3/3
======  =================================================  =========  ==============

Connecting the blocks
---------------------

A p-input StrongARM evaluates while its clock is low, so ``ckb_e`` falls when the strobe rises
and fires the even slicer, and ``ckb_o`` falls when the strobe falls and fires the odd slicer.
The receiver draws its tail and trim from ``vbp`` (``vbp_rx`` of the bias block), 24 fins plus
up to 31 trim units.

Testbenches
-----------

============  ============================================================================================
Bench         What it does
============  ============================================================================================
``dqsdelay``  Drives the line from a 4-fin inverter and loads it with ``dq_deskew``. For every code one
              transient sends a 125 ps pulse and takes the rising and the falling delay from the line
              input to the first deskew cell (which inverts), so a change of the line's output edge with
              the code is counted. Prints ``range_ps``, ``step_max_ps``, ``monotonic`` (both edges) and
              ``duty_max_ps``, the largest rise and fall difference over every code. That path has an odd
              number of cells, so about 1 ps of it is the one unpaired deskew cell.
``deskew``    The same for ``dq_deskew`` after one coarse cell at code 0, up to ``ck_e`` of the clock
              generator with lumped clock loads.
``clkskew``   ``clk_gen`` behind the deskew at code 0, loaded with the cells of the slice (both slicers,
              error slicer, SR latches, 8 flops, divider and the 6 nibble flops). Prints the skew of
              ``ck_e`` against ``ckb_e`` at the strobe rise (``skew_even_ps``), ``ck_o`` against ``ckb_o``
              at the fall (``skew_odd_ps``), of the same-phase pairs ``ck_o``/``ckb_e`` and
              ``ck_e``/``ckb_o`` at both edges, and ``skew_max_ps`` over all of them and the two
              complementary pairs at their other edge.
``dqsstart``  Sends the read-burst strobe (3 ns static preamble, then 28 cycles at 4 GHz) from the bench
              DRAM driver through the channel model to the pads, the receiver, the gate (opened 1.5 ns
              into the preamble), the line at code 64, the deskew at code 32 and the clock generator on
              the same real loads as ``clkskew``. Prints the rising edges at ``ck_e`` and ``ck_o``
              (``edges_ck_e``, ``edges_ck_o``, 28 expected), the steady spacing from ``ck_e`` to ``ck_o``
              over cycles 17 to 24, what the blocks after the gate add to it (``spacing_added_ps``), the
              deviation from the steady edge line of cycles 1 to 16 (``first16_dev_*``) and of cycles 9
              to 16 (``data_dev_ps``), the insertion delay of every stage and the power of the line,
              deskew and clock generator (``clock_power_mw``).
============  ============================================================================================

The data of a read starts with strobe cycle 9, after the 8 toggling cycles. The row on
``data_dev_ps`` holds every edge from the first data bit on within 10 ps of the steady edge
line, which keeps the first bits inside an eye whose timing budget leaves about 12 ps of margin.
The toggling preamble cycles sample no data and are printed only.

``dqsdelay`` and ``deskew`` use KLU and a 2 ps (``dqsdelay``) or 1 ps step ceiling. Against a
1 ps ceiling the 2 ps ceiling moved every delay of the line by under 0.4 ps, the same at code 0
and code 127. ``clkskew`` starts its transient from initial conditions (``uic``) with every
latch and flop set, because its operating point failed in every stepping method (see the
design notes), and measures after 1.6 ns of strobe.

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
