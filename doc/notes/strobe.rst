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

=================  ==========================================================  ==============================
Block              Ports, in order                                             File
=================  ==========================================================  ==============================
dqs_rx             inp inn out sign mag_0 mag_1 mag_2 mag_3 mag_4 vbp vdd vss  ``spice/dqs_rx.sp``
dqs_gate           clk_in gate_en clk_out vdd vss                              ``spice/dqs_gate.sp``
delay_cell         in out load_0 load_1 load_2 load_3 load_4 vdd vss           ``spice/delay_cell.sp``
delay_cell_coarse  in out load vdd vss                                         ``spice/delay_cell_coarse.sp``
dqs_delay          in out code_0 ... code_6 vdd vss                            ``spice/dqs_delay.sp``
dq_deskew          in out code_0 ... code_5 vdd vss                            ``spice/dq_deskew.sp``
clk_gen            in ck_e ckb_e ck_o ckb_o vdd vss                            ``spice/clk_gen.sp``
=================  ==========================================================  ==============================

``delay_cell`` and ``delay_cell_coarse`` are listed cells. ``dqs_delay`` and ``dq_deskew``
contain nothing but their instances and wire loads, and a deck pulls them in with ``.include``.

Receiver and gate
-----------------

The DQS receiver and the preamble gate are described, with their trim and release benches, in the receiver notes (``doc/notes/receiver.rst``).

Delay cell, delay line and deskew
---------------------------------

The odd slicer is timed by the falling strobe edge, so the line and the deskew must keep their
rising and falling delays matched at every corner and code. The delay cell is five inverters,
``in`` to ``m1``, ``m2``, ``m3``, ``m4`` and ``out``. The first four are equal (9 p and 8 n fins),
and every switched load is split into four equal quarters, one on each of ``m1`` to ``m4``. The
four nodes carry the same load and switch in alternate directions, so every edge is pulled
through two loaded nodes by n devices and through two by p devices, and a drift of the p to n
strength ratio with the corner cancels inside the cell. Spreading the load over four nodes also
keeps each node's edge short, which a narrow first strobe pulse needs (see the design notes).
``out`` drives only the next cell, whose input load never changes, so the cell delays still add
without cross terms.

The cell inverts, and what the split leaves over (the first inverter sees a sharp edge, the
others the slow edges of loaded nodes) has the same sign at every corner. In a first trial with 11-fin
units a cell with 15 units left 1.2 ps at tt, 2.4 ps at ss and 0.8 ps at ff, the fall path always
the slower. Two consecutive cells with the same load cancel it, so both blocks are built of pairs
of cells with the same code:

=============  ==========================  ============================  ===========
Block          Cells                       Code                          Weight a cell
=============  ==========================  ============================  ===========
``dqs_delay``  0 and 1 (``delay_cell``)    ``code_0`` to ``code_4``      1 to 16 half steps
``dqs_delay``  2 and 3 (coarse)            ``code_5``                    32 half steps
``dqs_delay``  4 to 7 (coarse)             ``code_6``                    32 half steps
``dq_deskew``  0 and 1 (``delay_cell``)    ``code_0`` to ``code_4``      1 to 16 half steps
``dq_deskew``  2 and 3 (coarse)            ``code_5``                    32 half steps
=============  ==========================  ============================  ===========

A half step is an n and a p varactor of 2 fins on each inner node, and a pair of cells at the
same code makes one step of the block. A load is switched at the sources and drains of its
varactors by two local inverters, which grow with the weight, so the channel charge never
reaches the code lines. The quarters on the four nodes share these inverters, and their channel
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
The receiver draws its input and baseline tails and its trim unit from ``vbp`` (``vbp_rx`` of
the bias block), 24, 6 and 1 fins.

Testbenches
-----------

============  ============================================================================================
Bench         What it does
============  ============================================================================================
``dqsdelay``  Drives the line from a 4-fin inverter and loads it with ``dq_deskew`` at code 32. One
              transient steps through every code and sends one 125 ps pulse a code, and the rising and
              the falling delay are taken from the line input to the first deskew cell (which inverts),
              so a change of the line's output edge with the code is counted. Prints ``range_ps``,
              ``step_max_ps``, ``monotonic`` (both edges) and ``duty_max_ps``, the largest rise and fall
              difference over every code. That path has an odd number of cells, so about 1 ps of it is
              the one unpaired deskew cell.
``deskew``    The same for ``dq_deskew`` after one coarse cell at code 0, up to ``ck_e`` of the clock
              generator with the slice's clock loads, two pulses a code.
``clkskew``   ``clk_gen`` behind the deskew at code 0, loaded with the cells of the slice (both slicers,
              error slicer, SR latches, 8 flops, divider and the 6 nibble flops). Prints the skew of
              ``ck_e`` against ``ckb_e`` at the strobe rise (``skew_even_ps``), ``ck_o`` against ``ckb_o``
              at the fall (``skew_odd_ps``), of the same-phase pairs ``ck_o``/``ckb_e`` and
              ``ck_e``/``ckb_o`` at both edges, and ``skew_max_ps`` over all of them and the two
              complementary pairs at their other edge.
``dqsstart``  Sends the read-burst strobe (static preamble, then 28 cycles at 4 GHz: 8 toggling, 12 for
              24 data bits, 8 toggling) from the bench
              DRAM driver through the channel model to the pads, the receiver, the gate (opened 0.5 ns
              before the toggling leaves the driver), the line at code 64, the deskew at code 32 and the
              clock generator on the same real loads as ``clkskew``. The operating point is the settled
              static preamble, so each run starts 1 ns before the toggling, where the receiver's 0.4 ns
              baseline average and the channel stand as a 3 ns preamble leaves them. The burst runs three times, with no offset and with
              ±10 mV of ``delvtrand`` on the receiver's ``inp`` device in each sign, with the same offset on the
              baseline pair's ``Nbase_c``, which drains into the same diode and so adds to it, and the post script
              ``benches/strobe_edges.py`` counts the rising edges at ``ck_e`` and ``ck_o`` of every run
              (``edges_ck_e``, ``edges_ck_o``, the count furthest from 28) and prints the narrowest first
              pulse at the gate output (``first_pulse_ps``). From the run with no offset the deck prints
              the steady spacing from ``ck_e`` to ``ck_o``
              over cycles 17 to 24, what the blocks after the gate add to it (``spacing_added_ps``), the
              deviation from the steady edge line of cycles 1 to 16 (``first16_dev_*``) and of cycles 9
              to 16 (``data_dev_ps``), the insertion delay of every stage and the power of the line,
              deskew and clock generator (``clock_power_mw``).
============  ============================================================================================

The data of a read starts with strobe cycle 9, after the 8 toggling cycles. The row on
``data_dev_ps`` holds every edge from the first data bit on within 10 ps of the steady edge
line, at which the codes were trained. That is less than the 12 ps margin of the tap-one loop
budget and a small part of the eye width that the timing budget of the UI (3 ps duty, 3 ps delay
step, 2 ps deskew step, 14 ps jitter, 10 ps aperture) leaves.
The toggling preamble cycles sample no data and are printed only.

``dqsdelay`` and ``deskew`` use KLU and a 2 ps (``dqsdelay``) or 1 ps step ceiling. Against a
1 ps ceiling the 2 ps ceiling moved every delay of the line by under 0.4 ps, the same at code 0
and code 127 (on the two-node version of the cell). ``clkskew`` and ``dqsstart`` use KLU and a
2 ps ceiling too, which moved their figures by at most 0.26 ps against the 1 ps ceiling of commit
2d4aa43 (see Run time below). ``clkskew`` sets every latch and flop, starts from its operating
point and measures after 1.6 ns of strobe.

Code schedule
-------------

Both delay benches time every code in one transient, so that each computes one operating point.
The code lines are driven as static levels with 20 ps edges, and the strobe source sends pulses of
125 ps. Bits 0 to 4 load only the first pair of cells (``delay_cell``), so the code steps as soon
as the timed pulse has left that pair, while earlier pulses are still further down the line. The
bench checks each code against this and fails the code otherwise. Bit 5 and bit 6 load the coarse
cells, so they step only at the end of a block of 32 codes, after a gap of four periods without
pulses in which the line drains.

Results
-------

Figures printed by ``signoff sim signoff/readpath.toml BENCH --corner C --out build/sim/strobe_BENCH_C``
on the schematics of commit 2f8ed90.

=========  ======  ============  ===============  ============  ==================  =============
Bench      Corner  ``range_ps``  ``step_max_ps``  Least step    ``duty_max_ps``     ``monotonic``
=========  ======  ============  ===============  ============  ==================  =============
dqsdelay   tt      172.27        1.46             1.26          0.72                1
dqsdelay   ss      203.02        1.65             1.52          0.78                1
dqsdelay   ff      164.57        1.58             0.95          0.67                1
deskew     tt      85.65         1.39             1.30          0.46                1
deskew     ss      100.88        1.64             1.54          1.64                1
deskew     ff      81.96         1.33             1.23          0.03                1
=========  ======  ============  ===============  ============  ==================  =============

Over every code the rise and fall difference of the delay line moves by at most 0.12 ps at tt,
0.06 ps at ss and 0.20 ps at ff. What is left of ``duty_max_ps`` is the one unpaired
deskew cell of the measured path, which the second cell of its pair cancels in the slice.
A ``dqsdelay`` corner took 4.5 to 5 minutes beside another run (about 17 before).

The table above predates the code schedule of one transient. Against the benches of commit
2d4aa43, which ran one transient and one operating point a code, the decks and cells of commit
699634b give at tt:

=========  ==============  ============  ===============  ==================  =============  ===========
Bench      Commit          ``range_ps``  ``step_max_ps``  ``duty_max_ps``     ``monotonic``  CPU seconds
=========  ==============  ============  ===============  ==================  =============  ===========
dqsdelay   2d4aa43         172.267       1.4613           0.7246              1              813
dqsdelay   699634b         172.268       1.4725           0.7371              1              493
deskew     2d4aa43         85.651        1.3936           0.0364              1              851
deskew     699634b         85.654        1.3983           0.0388              1              781
=========  ==============  ============  ===============  ==================  =============  ===========

Both runs of each bench printed the delay of every code (a copy of the deck of commit 2d4aa43 with
its echo opened to every code, and the decks of commit 699634b before their echo was narrowed
again to every 16th and 8th code). Over the 128 codes of the line the new delays lie 0.106 ps
below to 0.008 ps above the old ones on the rising edge and 0.128 ps below to 0.033 ps above on
the falling edge. Over the 64 codes of the deskew they lie within 0.017 ps on both edges. The
CPU seconds are ngspice's user time on an 8-core machine shared with other runs. Every old code
went through dynamic gmin stepping, and neither new run shows a stepping note. The two benches
together still take about 21 CPU minutes a corner, because a run costs about 19 ms a time point
and both keep the step ceilings that their figures were checked at.
=======
The ``clkskew`` figures come from the same command on the schematics of commit b98a567.

=======  ==============  =============  ==================  ==================  =================
Corner   ``skew_even``   ``skew_odd``   ``ck_o``/``ckb_e``  ``ck_e``/``ckb_o``  ``skew_max_ps``
=======  ==============  =============  ==================  ==================  =================
tt       0.91            0.07           1.08                0.20                1.08
ss       1.23            0.27           1.43                0.27                1.43
ff       0.68            0.22           0.96                0.23                0.96
=======  ==============  =============  ==================  ==================  =================

The clock generator before the resizing gave 3.40, 4.33 and 2.96 ps (``ck_o`` against ``ckb_e``)
at tt, ss and ff on the same bench.

The ``dqsstart`` figures come from the same command on the schematics of commit b98a567. Each
edge count is the one furthest from 28 over the runs with no offset and ±10 mV, and the other
figures come from the run with no offset.

==================================  =========  =========  =========
``dqsstart``                        tt         ss         ff
==================================  =========  =========  =========
``edges_ck_e``, ``edges_ck_o``      28, 28     28, 28     28, 28
``first_pulse_ps``                  88.03      88.22      82.09
``spacing_min_ps``                  125.17     125.09     125.18
``spacing_max_ps``                  125.59     125.60     125.58
High time at the gate output, ps    124.91     125.18     124.86
``spacing_added_ps``                0.47       0.17       0.52
``data_dev_ps``                     1.07       0.69       1.14
``first16_dev_ck_e_ps``             19.66      17.52      23.14
``first16_dev_ck_o_ps``             5.09       5.10       8.53
Pad to ``rx_out``, ps               43.0       62.2       34.6
Gate, ps                            20.5       27.6       16.5
Delay line at 64, ps                368.3      477.5      305.7
Deskew at 32, ps                    183.2      237.7      152.0
Clock generator, ps                 16.8       22.3       13.7
``insertion_ps`` (pad to ck_e)      631.7      827.3      522.5
``clock_power_mw``                  0.604      0.498      0.767
==================================  =========  =========  =========

Every strobe edge of the burst reaches both clocks at every corner, with no offset and with
±10 mV on the receiver pair in both signs. The first pulse after the static preamble leaves the
gate at least 82 ps wide, and its edge is 17 to 23 ps off the steady line. The blocks after the
gate change the even-to-odd spacing by at most 0.6 ps, and from cycle 9 on, where the data
starts, every edge is within 1.2 ps of steady state. ``strobe_power`` holds the typical corner
alone, and the 0.767 mW at ff is printed only. Against the run of commit 2d4aa43, which ran the
whole 3 ns preamble at a 1 ps ceiling, every figure moved by 0.26 ps or less. A scratch run of
the burst with no offset at tt, with the whole preamble and a 2 ps ceiling, gave the same edge
figures as the shortened preamble to within 0.001 ps (taken from its waveform file, because the
deck's end check of that time counted points), so all of the change comes from the step ceiling.

The crossed points of commit 1569695 (``--at temp=0`` at ss, ``--at temp=105`` at ff) gave 28
edges at both clocks in all three runs. At ss and 0 °C the spacing is 124.57 to 125.00 ps,
``data_dev_ps`` 0.57 ps and the narrowest first pulse 91.9 ps. At ff and 105 °C they are 125.68
to 126.11 ps, 1.36 ps and 86.1 ps.

In the runs of commit 2f8ed90, before the receiver's restore and baseline pair were rebuilt, the
gate output had a high time of 137.5 ps at ss and 121.9 ps at ff, the first pulse was a runt
whose edge was 41 to 45 ps off the steady line, and the ss run of commit 1da5aea lost it
(27 edges). Scratch copies of the ``dqsstart`` deck of commit 2f8ed90 with the line at 127 and the
deskew at 63 gave 28 edges at both clocks at ss (942 ps from pad to ``ck_e``) and 28 edges at ff
(630 ps). They were not repeated with the present receiver.

Run time
--------

The table gives the CPU time (user and system, ngspice included) of ``signoff sim
signoff/readpath.toml BENCH --corner C`` for each bench alone, on commit 2d4aa43 before the
changes below and on commit b98a567 after them. Each run had one other run beside it on the
shared 8-core machine, which other work loaded as well, and a repeat of one run at another load
differed by up to 15 %.

============  ======  ======  ======  ======  ======  ======
Bench         Before                  After
------------  ----------------------  ----------------------
CPU seconds   tt      ss      ff      tt      ss      ff
============  ======  ======  ======  ======  ======  ======
``dqsstart``  1407    1370    1426    593     724     728
``clkskew``   77      66      74      30      28      32
============  ======  ======  ======  ======  ======  ======

``dqsstart`` ran 11.5 ns three times at a 1 ps ceiling, 11,941 time points a run, of which the
first 3 ns were the static preamble that the operating point had already settled. It now runs
9.5 ns at a 2 ps ceiling. A ceiling of 3 ps saved only another tenth of the run in a scratch copy
at tt, because the edges then set the step. Each run's operating point takes about 6 CPU seconds
with gmin stepping, about 3 % of a run, and the rest goes into the models of about 1,150
transistors at every iteration. ``clkskew`` runs with KLU (8 % less at tt in a scratch copy) and
a 2 ps ceiling.

The deskew bench keeps its 1 ps ceiling. In scratch copies of commit f9aa888 run through
``signoff sim`` with only the ceiling changed, 2 ps took 541 CPU seconds at tt against 929 at
1 ps (20,045 time points against 38,181), but moved the figures by more than the bench should
resolve. At tt, against the 1 ps copy, ``range_ps`` came out 85.47 against 85.65 and
``duty_max_ps`` 0.119 against 0.039. At ss and ff, against the whole run of commit eb3142f,
``step_max_ps`` came out 1.679 against 1.645 at ss and ``duty_max_ps`` 0.168 and 0.149 against
0.093 and 0.028. At 4 ps the run at tt stopped 21.5 ns in with "timestep too small" at the
driver of the deskew input.

Operating points of the block decks
-----------------------------------

Every block deck was run at each corner with ``signoff sim signoff/readpath.toml BENCH --corner C``
and its log read with ``benches/oplog.py`` (see the operating-point notes). The tt runs used the
decks and cells of commit 699634b, with ``loop`` and ``clkskew`` run again at commits afae803 and
c99008f after their start states were matched to the old figures. The ss and ff runs used commit
afae803. The table gives the number of dynamic gmin stepping episodes in each log, with source
stepping in parentheses. The first column is the run of commit 2d4aa43 at tt, eight decks side by
side, and for ``dqsdelay`` and ``deskew`` the copies that printed every code.

===============  ==========  ===  ======  ======  ======================================================
Deck             2d4aa43     tt   ss      ff      What still steps
===============  ==========  ===  ======  ======  ======================================================
``latch``        1           0    0       0
``flop``         1           0    0       0
``tapflop``      1           0    0       0
``slicer``       12          0    0       0
``gaterelease``  4           0    0       0
``clkskew``      none, uic   0    0       0
``dqsstart``     2           0    0       0
``dqsdelay``     128         0    0       0
``deskew``       64          0    0       0
``tap1``         7           0    0       0       none at commit 3e917a5 (8 a corner at commit
                                                  a6c90d7)
``summer``       47          0    0       0       none at commit a857c33, which sets codes, levels and
                                                  strobe through parameters (Front-end notes,
                                                  section Testbenches)
``trimstep``     13          0    0       0       none at commit a857c33, as ``summer``
``loop``         13          0    0       0       none at commit 3e917a5 (10 a corner at commit
                                                  a6c90d7, with source stepping once at tt)
``rxtrim``       17 (2)      0    0       0
===============  ==========  ===  ======  ======  ======================================================

Each deck's first operating point converges directly at every corner. The decks that changed a
code or an input level between analyses with ``alter`` then stepped in those later analyses,
because ngspice starts each analysis from the nodesets again, which gave the state at time zero.
Those decks now carry every such setting as a deck parameter that also sets the cells' start
parameters, and change it with ``alterparam`` and ``reset`` (operating-point notes). The decks of the
operating-point notes that are generated by Python were checked at their first operating point at
every corner outside sign-off: the lane's first read, its single burst after idle and its pulse
and strobe block reads, each run for 300 ps with the codes dly 64, dsk 32, tap1 10, tap2 3, tap3
-2, tap4 1, trim_e 5 and trim_o -4, every deck of the parameter bench, the offset bench's deck
and the summer transfer bench, which also ran through ``signoff sim`` at tt. None stepped. The
whole lane, the parameter bench and the offset bench were not run.

Every figure of the tt runs equals that of the run of commit 2d4aa43, except those of the delay
benches above and four that moved in their last digits, because the operating points are
reached by another path: ``trimstep`` gives ``range_positive_mv`` 152.053 against 152.055,
``range_negative_mv`` 135.474 against 135.472 and ``step_min_mv`` 0.986455 against 0.986457, and
``rxtrim`` gives ``duty_before_pos_ps`` -9.8705 against -9.8712.

The ``slicer`` and ``rxtrim`` rows come from later runs at each corner. The ``slicer`` deck, which
now clocks the slicer through ``clk_gen`` with the slice's loads, stepped 11 times at tt on commit
eb3142f, once in every analysis. Since its flops, divider and clocks were given their start states
(commit 03013d3), the deck of commit a6c90d7 reaches every operating point directly, and at tt,
where both decks were run, it prints the same figures. The ``rxtrim`` deck of commit baaa0d2 sets
the trim code and the read burst as deck parameters through ``alterparam`` and ``reset`` (receiver
notes, section Testbenches), and it prints the figures of the deck before it at every corner.

=============  ======  ======  ========================================================
CPU seconds    ss      ff      Largest shares
=============  ======  ======  ========================================================
Every deck     4539    4909    ``dqsstart`` 1156 and 1301, ``deskew`` 750 and 888,
                               ``summer`` 651 and 625, ``loop`` 510 and 587,
                               ``dqsdelay`` 516 and 338
=============  ======  ======  ========================================================

At tt the decks took 3405 CPU seconds in one run of twelve decks two at a time, besides the 493
and 781 seconds of ``dqsdelay`` and ``deskew``. Over the three corners that is about 4 CPU hours
against the plan's 50 CPU minutes for every block deck.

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

In the chain of identical two-inverter cells every loaded node fell through the n device on a
rising strobe edge and rose through the p device on a falling one, so the rise and fall
difference of one cell added up over the twelve cells of the line and deskew. With the line at 64
and the deskew at 32 the high time shrank from 124 ps to 96 ps at tt (scratch deck with a clean
4 GHz input), the dqsstart run of commit db4160d lost the strobe at ss and halved the high time
at ff. The cell now splits its load over inner nodes of alternate direction, and the line is
built of pairs of inverting cells with the same code. In the same scratch deck the two-node
version of the cell kept the high time at the deskew output within 0.4 ps of the input at ss
and ff for codes 15/15, 16/16, 31/31, 64/32 and 127/63, and ``dqsdelay`` now prints the rise and
fall difference of every code at every corner.

The split cell alone (one cell type, five loads with weights 1, 2, 4, 8 and 1, cells in the old
bit order) still left 2.8 ps at the line output and 5.3 ps at the deskew output at ss with both
low fields at 15, because the cell carrying bits 0 to 3 had no twin of the same load. Pairing the
binary cells removed it.

The first pulse after the static preamble is narrow (65 ps at the gate output at tt, 76 ps at
ss), and a fully loaded node whose edge is not much shorter shrinks it further, faster the
narrower it gets. With the load on two nodes and a unit of 5 fins a node, the line at 64 shrank
that pulse to 41 ps at tt and the deskew at 32 swallowed it (27 of 28 edges at ``ck_e``). With
4-fin units every edge arrived at 64/32, but at ss with both blocks at full code (127/63) the
pulse left the line 57 ps wide, fell to 36 ps in the deskew's binary pair and vanished in its
coarse pair. The cell now spreads its load over four nodes with 2-fin units, which halves each
node's edge at the same delay. In a scratch run of ``dqsstart`` at ss and full code the pulse
then left the deskew 75 ps wide, and the cost is two inverters a cell (about 85 ps more from the
gate to ``ck_e`` at ss and full code).

``dqsstart`` first loaded the clocks with the lumped capacitors of the old table. With the
resized clock generator those gave a spacing 8.2 ps longer than the gate output's high time at
tt, an artefact of the 4.8 fF on ``ck_o`` against its 3-fin driver. With the slice's own cells on
the clocks the blocks after the gate add 0.5 ps.

The first ``clkskew`` runs failed at the operating point in every stepping method (and once
printed zero skews after an aborted transient, which signoff voids as an ngspice error). The
latches and flops had no defined state. The bench then set every latch, flop and the divider
with ``.ic`` and started from these initial conditions (``uic``). Half of those initial conditions
set a flop's master and slave against each other through an open transmission gate. With the
cells' start states and one initial condition a flop, on the side that its clock holds, the bench
now starts from an operating point again, which converges in the direct iteration at every
corner, measures after 1.6 ns of strobe, and prints no figure when the transient did not reach its
end.

Operating points. In a deck of the line and deskew alone (scratch, cells of commit 2f8ed90) the
operating point takes 2.5 s at tt, 3.6 s at ss and 0.7 s at ff with the default solver, which at
tt and ss fails dynamic and true gmin stepping first, and 0.2 to 0.3 s with KLU, which completes
dynamic gmin stepping. A plain chain of four inverters of this kit needs dynamic gmin stepping
too. ngspice still reports singular matrices at the internal drain and source nodes of some
varactors (``ncap*#di``, ``#t``), where drain and source sit at one potential, and at enable
nodes whose on device starts at zero drain-source voltage. No netlist connection reaches those
internal nodes, and ``.option rshunt`` did not remove them. Moving the varactors' gates to the
enable nodes and their drains and sources to the inner nodes cut the warnings from four to one
in an earlier deck, not to zero, so it was not kept. The cause is the model's missing voltage
limiting (see the operating-point notes): every cell now carries start-state nodesets, with which
the direct iteration converges at once, and the two benches compute one operating point each.
Each code's transient, not its operating point, takes most of a run. At tt the old bench spent
about 6.4 CPU seconds a code and the new one about 3.9.

The long operating points of ``dqsstart`` come from the receiver. On the deck of commit 9e2115c
(scratch, operating point alone) the solver failed dynamic and true gmin stepping and source
stepping and fell back to its transient operating point after 168 s. With ``dqs_rx`` replaced by
a source the same deck converged in 1.6 s. With the receiver it failed in every method, with or
without the channel, and with the line and deskew replaced by plain buffers (15 s). On commit
2f8ed90 the runs at every corner reached the operating point by source stepping, and a corner
took about 3 minutes. A start from zero initial conditions instead produced three spurious
edges during the preamble, so the bench keeps the operating point. With the receiver's start
state (``start=0`` for the static preamble) the operating point converges in the direct
iteration at every corner and with both offsets.

Insertion delay. A probe run of the ``dqsstart`` deck of commit db4160d at tt (scratch, every
stage saved) gave from the last rising edges of the burst: pad to ``rx_out`` 24.7 ps, gate
20.0 ps, delay line at 64 296.5 ps (285.1 ps on the falling edge), deskew at 32 151.3 ps (141.6
ps), clock generator 20.5 ps, 513 ps from pad to ``ck_e``. Of the line's 296 ps only about 77 ps
are its code (64 steps of 1.2 ps), and the rest is the cells' own delay, so a sum of about 410 ps
undercounts the blocks themselves by about 100 ps. The gate
passed all 28 pulses, the line 26 and the deskew 25: the first pulses after the static preamble
(65 and 100 ps high at the gate output) shrank in every cell and vanished, so the first ``ck_e``
edge came from the fourth strobe edge, and any figure that pairs ``ck_e`` edges with pad edges by
their order is off by whole strobe periods (250 ps each). The 658 ps figure itself was not
reproduced; it is neither 513 ps nor 513 ps plus a whole period. With the new cells ``dqsstart``
prints the delay of every stage and the edge count at every stage, and at tt the 517 ps from pad
to ``ck_e`` is 24.7 + 19.9 + 304.2 + 151.4 + 17.1 ps with 28 edges everywhere.
