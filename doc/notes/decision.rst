Decision blocks
===============

Each phase decides with a StrongARM slicer and holds the decision in an SR latch. The latch drives the other summer's tap-one DAC directly and the first retiming flop of the deserialiser. A third StrongARM, the error slicer, watches summer E against its own programmable threshold. The divider makes the 2 GHz nibble clock from the 4 GHz strobe.

Every device is an slvt or lvt FinFET at the minimum length, and every internal net carries the wire load ``cwire``.

Slicer
------

The summer outputs sit near 0.2 V, so the slicer is a StrongARM turned upside down. A p-channel tail switch feeds a p-channel slvt input pair, and n-channel switches hold the integrating nodes (``xp``, ``xn``) and both outputs low while ``clk`` is high. The slicer evaluates while ``clk`` is low. Slicer E therefore takes the complement of the even clock and fires when the even clock rises. ``outp`` goes high when ``inp`` is above ``inn``.

The input pair has 6 fins a side. A larger pair decides faster, but it loads the summer outputs and kicks them harder.

When the tail switch closes, the input pair turns on and its drains rise, which pulls both inputs up. On the summer's outputs with tap one at full code, part of this common-mode kick turns differential (see the design notes). An slvt inverter of 3 fins on the tail drives ``rtail``, which falls while the tail rises, and two 0.12 fF capacitors from ``rtail`` to ``inp`` and ``inn`` draw the charge back in the same picoseconds. The inverter follows the tail rather than the clock, so it keeps its timing at every corner, and it adds no device to the clock pin. In reset the tail sits at 0.2 V to 0.3 V, where both devices of the inverter conduct, and the slicer's energy a decision rises from 1.76 fJ to 3.89 fJ at the typical corner.

========  =========  =======================================================
Port      Direction  Function
========  =========  =======================================================
``inp``   in         summer output, positive
``inn``   in         summer output, negative
``clk``   in         evaluates while low, holds both outputs low while high
``outp``  out        high when ``inp`` > ``inn``, to the latch ``s``
``outn``  out        high when ``inp`` < ``inn``, to the latch ``r``
``vdd``   supply
``vss``   supply
========  =========  =======================================================

SR latch
--------

The latch is a pair of cross-coupled slvt NOR gates. A high ``s`` sets ``q``, a high ``r`` resets it, and the latch holds while both are low, which is the slicer's reset state. ``q`` drives the tap-one switch gates of the other summer's DAC, the first history flop and, in latch O, a nibble flop. ``qb`` drives the tap-one DAC alone. The NOR pull-ups are 8 fins and the ``s`` and ``r`` pull-downs 6 fins. The feedback pull-downs are 3 fins, which keeps the load on the slicer outputs small.

The ports are ``s``, ``r``, ``q``, ``qb``, ``vdd`` and ``vss``, in that order.

Error slicer
------------

The error slicer repeats the slicer core with a 12-fin tail switch, a 4-fin input pair, the same clocking and the same kickback cancellation. Its threshold is a current into its own integrating nodes, so the summer outputs never carry it. Bit ``k`` of the magnitude is a stack of three ``pmos_lvt`` devices in series with 2^k fins each, gated by ``vbp``. The 1-fin stack (the LSB unit) carries about 1.5 uA when ``vbp`` sets 5 uA a fin, and full scale is 127 units, about 185 uA.

Each stack feeds two sign switches, and each sign switch feeds a code switch into one of two pools. ``pool_n`` feeds ``xn`` and ``pool_p`` feeds ``xp``, each through a p-channel switch that is on while ``clk`` is low. While ``clk`` is high, a dump switch on each pool sinks the current to ground. The pool then stays near the voltage it has in evaluation, so it releases little charge into the integrating node when evaluation starts. The current flows into a pool while ``clk`` is high and until the integrating node reaches ``vdd`` in evaluation, so at the typical corner the error slicer draws 58 uW at full scale against 11 uW at code 0.

Sign 0 steers the current into ``xn``, which raises the threshold, so ``outp`` goes high only when ``inp - inn`` exceeds +T. Sign 1 steers it into ``xp`` for a threshold of -T. Every sign and code switch is scaled with its bit (1 to 64 fins), so each bit is an exact multiple of the LSB unit in current and in capacitance. At code 0 all code switches are off and both pools see the same devices whatever the sign.

The cancellation inverter loads the tail, so the pair starts its integration later against the threshold current, and each code moves the threshold further than it did without it. Full scale reaches about 780 mV at the slow corner, against 486 mV before.

======================  =========  =====================================================
Port                    Direction  Function
======================  =========  =====================================================
``inp``, ``inn``        in         summer E output
``clk``                 in         same polarity as the slicer
``sign``                in         static, 0 for +T, 1 for -T
``mag_0``..``mag_6``    in         static magnitude, ``mag_0`` least significant
``outp``, ``outn``      out        to one SR latch
``vbp``                 in         ``vbp_err`` from the bias block
``vdd``, ``vss``        supply
======================  =========  =====================================================

Flop
----

The flop is a static master-slave flop with transmission gates, rising-edge triggered. Two local inverters make the clock pair from ``clk``, so the ``clk`` pin sees one 2-fin inverter. The keepers are minimum size and are switched off while their stage is written.

The slave has two halves. ``s1`` is written from the master node ``m2`` and ``s2`` from a second master inverter ``m3``, through transmission gates that open on the same clock edge, and each half is kept by a clocked minimum inverter from the other. ``q`` and ``qb`` are each one 4-fin inverter from ``s1`` and ``s2``. Both outputs of a history flop therefore switch together, and the tap DAC that they drive never has both of its switches off for a gate delay. The extra master inverter puts one more gate into the setup path.

``q`` carries more load than ``qb`` in the slice (``fe1_q`` drives a tap DAC, three flop inputs and wire, ``fe1_qb`` the tap DAC alone), so ``q`` crosses half supply up to 6.2 ps after ``qb`` at the slow corner.

The ports are ``d``, ``clk``, ``q``, ``qb``, ``vdd`` and ``vss``, in that order.

Divider
-------

The divider is the same master-slave structure clocked directly by ``clk`` and ``clkb``, with the slave's keeper output fed back as the master's input. The feedback is taken two gates after the slave node, which gives the master time to close before its input moves. Every state of the two latches is legal and the loop holds one inversion, so the divider divides from any power-up state without a reset. ``q`` toggles on every rising edge of ``clk``. Each output has a 6-fin inverter for six flop clock pins. ``qb`` follows ``q`` by one gate, about 7 ps at the typical corner.

The ports are ``clk``, ``clkb``, ``q``, ``qb``, ``vdd`` and ``vss``, in that order.

Testbenches
-----------

The latch and flop testbenches feed their clocks through two inverters from a 20 ps edge, the tap-flop and loop testbenches through two inverters and the clock generator, and the slicer testbench through the last deskew cell and the clock generator. Every testbench loads each block with the cells that the slice hangs on the same net. In the slicer, latch and flop decks a tap DAC that is a load runs at full code from the bias block with its outputs held at the summer's 0.2 V common mode, and every flop input that is a load has its master open while the net under test moves, which is its heavier state.

``benches/slicer.sp`` clocks slicer E as the slice does. A 20 ps edge passes two bench inverters and a ``delay_cell_coarse`` at code 0, which is the last cell of the deskew and so the stage that drives ``clk_gen`` in the slice, and the slicer takes ``ckb_e``. Every output of ``clk_gen`` carries what the slice hangs on it: ``ckb_e`` the slicer, the error slicer at code 0 on the same inputs and the divider, ``ck_e`` three flops and the divider, ``ck_o`` five flops, and ``ckb_o`` slicer O with its latch. The divider's output carries the six nibble flops. The slicer is driven from 2 kohm and 3 fF on each input at 0.2 V common mode, and the inputs change in the reset phase. The slicer drives an SR latch that carries latch O's loads (the tap-one DAC, the history flop on ``ck_e``, the nibble flop on the divider's output, and wire). It decides +2 mV and then -2 mV and reports the slower decision, from the falling edge of ``ckb_e`` at 50 % to the output at 50 %. The energy is the slicer's own supply charge over two clock periods, times ``vdd``, halved. The error-slicer part bisects the threshold of eight error slicers at the signed codes -127, -64, -63, -0, +0, +63, +64 and +127, each from its own 2 kohm source and on its own sharp clock, in 11 steps of one evaluation each over +-800 mV. The first step, at 0 mV, is read from the decision run, in which every error slicer has already evaluated 0 mV from the same start. ``err_monotonic`` is 1 when these thresholds never fall along that order. A threshold left at the edge of the search fails the run.

``benches/latch.sp`` drives the latch from a real slicer that sets, resets and sets it again, with latch O's loads on ``q`` and ``qb``. Each delay runs from ``s`` or ``r`` at 50 % to the later of ``q`` and ``qb`` at 50 %, and the figure is the worse of set and reset.

``benches/flop.sp`` clocks the flop at 4 GHz with the loads of ``fe1`` and reports the worst clock-to-output delay over both edges of both outputs. ``qb_skew_ps`` is the largest time between ``q`` and ``qb`` crossing half supply on one edge. The deck also runs the divider from a 4 GHz clock pair with six flop clock pins on each output. ``div_ok`` is 1 when 20 clock periods hold exactly 20 output edges, every edge follows its own clock edge within half a period, and a second divider started from a metastable state does the same.

``benches/tapflop.sp`` shows a tap step from a real flop. Flop ``fe1`` runs from the clock generator's odd clock with its slice loads and drives tap two of summer E at full code. Summer E carries all of its DACs, slicer E and the error slicer with their latches, and DQ sits at Vref behind 40 ohm and the pad. ``benches/tapflop_post.py`` measures each step of the summer output from the flop's clock edge until the output stays within 10 % of its final step, up to slicer E's next firing one UI later. The final level is taken at the firing after that, because slicer E kicks its inputs after each decision, which no later decision sees. ``settle_ps`` is the worst step over both directions of ``q``. The limit is one UI (125 ps), the time from the flop's edge to the sampling instant that the tap must reach. The architecture splits it into 45 ps of clock to output and 35 ps of DAC and summer settling.

``benches/loop.sp`` closes the tap-one loop of the slice in both directions. Both summers carry all of their DACs, both slicers drive their latches, each latch drives the other summer's tap-one DAC at full code and its flops (``fe1``, or ``fo1`` and ``nib3``), and the clock generator runs from a strobe through two inverters. The deck first measures the clock path and sets the strobe's width so that the deciding slicer's clock edge leads the other slicer's by 122 ps (one UI less the 3 ps duty budget). It then sweeps DQ in DC with both latches forced to each state and finds the DQ levels at which each summer sits at +20, +2, -2, +3.5 and -3.5 mV. Each of four transients (odd and even loop, tap sign 0 and 1) starts with both decisions at one and 20 mV of margin. DQ then takes the deciding summer to 2 mV on its present side and, just after the other slicer has fired, to 3.5 mV on the other side, so that the deciding slicer fires at 2 to 3.5 mV and flips its latch. A second pair of moves flips it back. With tap sign 1 each flip also flips the other slicer, so DQ crosses twice the tap weight before the second event. Each transient runs twice. The first run stops at the second event and reads the deciding summer at its last firing edge before each event. The second run, which is measured, moves each present-side level and its event step by the distance of that reading from 2 mV, through the slope of the DC curve, and stops 520 ps after the last firing edge before the second event, once that event has settled for 240 ps and the other slicer has taken it. ``benches/loop_post.py`` takes each event from the firing edge to the other summer's output within 10 % of its final tap-one step (the level 240 ps after the edge). It fails the run unless the deciding slicer saw at most 4 mV and followed its sign, the other slicer fired at most 123 ps later, and the other slicer's decision matched the summer's final level. ``tap1_settle_ps`` is the worst event over both loops and both signs, and ``residual_max_mv`` and ``short_phase_ps`` give the largest residual and phase seen.

Results
-------

The table holds the figures that the testbenches printed at each corner, on the schematics with estimated wire loads. Each comes from ``signoff sim signoff/readpath.toml BENCH --corner CORNER``, on the files of commit b98a567, and for the ``slicer`` on those of commit d77ed16. The ``slicer`` deck of commit 6d8652c, whose flops start in the states that their clocks hold at time zero, printed the same figures at every corner. The ``flop``, ``tapflop`` and ``loop`` decks run at a 2 ps step ceiling (see Run time below). The limits are the block budgets of the tap-one loop, the error slicer's required range and one UI for a tap from a flop.

========================================  =========  ======  ======  ======
Figure                                    Limit      tt      ss      ff
========================================  =========  ======  ======  ======
``slicer.decide_2mv_ps``                  35 at ss   23.0    32.6    19.5
``slicer.decide_2mv_ok``                  1          1       1       1
``slicer.energy_fj``                                 4.01    3.00    5.51
``slicer.err_range_pos_mv``               240        607     782     373
``slicer.err_range_neg_mv``               -240       -634    -770    -400
``slicer.err_monotonic``                  1          1       1       1
``latch.latch_delay_ps``                  30 at ss   14.4    19.7    11.4
``flop.clk_q_ps``                         45 at ss   19.1    25.1    15.6
``flop.qb_skew_ps``                                  4.9     6.3     4.1
``flop.div_ok``                           1          1       1       1
``flop.div_clk_q_ps``                                11.4    14.9    9.7
``tapflop.settle_rise_ps``                           23.0    33.2    19.9
``tapflop.settle_fall_ps``                           24.1    32.7    19.4
``tapflop.settle_ps``                     125        24.1    33.2    19.9
``tapflop.overshoot_pct``                            21.8    12.6    29.1
``loop.tap1_settle_odd_positive_ps``                 49.6    66.8    fails
``loop.tap1_settle_odd_negative_ps``                 42.7    56.2    fails
``loop.tap1_settle_even_positive_ps``                48.3    65.1    fails
``loop.tap1_settle_even_negative_ps``                41.2    54.8    fails
``loop.tap1_settle_ps``                   125 at ss  49.6    66.8    fails
``loop.residual_max_mv``                  4          3.34    3.37    fails
``loop.short_phase_ps``                   123        122.1   122.2   fails
========================================  =========  ======  ======  ======

On the slice's clock the slicer decides 2 mV in 32.6 ps at ss, against 32.8 ps on the old bench's sharp clock (commit 2d4aa43), and in 19.5 ps at ff against 18.6 ps (see the design notes). Against the 1 ps ceiling of commit 2d4aa43 the 2 ps ceiling moved the flop's clock to output by 0.12 ps to 0.21 ps, the tap step's settling by 0.15 ps or less, and the loop's events by 0.57 ps or less (its row by 0.06 ps at ss), with residuals within 0.2 mV. The tap step's overshoot, read at the sampled peak, moved by up to 2.4 points at ff.

At ff the loop bench stops in the odd loop with tap sign 1. Slicer O keeps zero on +2.78 mV at the second event and flips one firing later on +360 mV, after which the run ends before the other slicer fires. The run of commit 2d4aa43, at a 1 ps ceiling, took that event on +2.99 mV, and all of its events at ff settled within 44.6 ps. The row is set at ss, where every event flips on 3.1 mV to 3.4 mV (see the design notes).

Before the kickback cancellation, the slicer kicked its 2 kohm inputs by about 18 mV in common mode and 2.3 mV differentially at the typical corner, and the differential kick came after the decision. The error slicer's threshold at code 0 lies within 5 mV of zero at every corner, and the step from code 63 to 64 is 8.6 mV to 15.6 mV.

Run time
--------

The table gives the CPU time (user and system, ngspice included) of ``signoff sim signoff/readpath.toml BENCH --corner C`` for each bench alone, on commit 2d4aa43 before the changes below and after them on commit b98a567, for the ``slicer`` on commit d77ed16. Each run had one other run of the same kind beside it on the shared 8-core machine, which other work loaded as well. A repeat of the ``loop`` run of commit 2d4aa43 at tt at another time took 674 s against 624 s.

=============  ======  ======  ======  ======  ======  ======
Bench          Before                  After
-------------  ----------------------  ----------------------
CPU seconds    tt      ss      ff      tt      ss      ff
=============  ======  ======  ======  ======  ======  ======
``loop``       624     582     669     292     345     416
``slicer``     194     195     198     206     203     212
``latch``      5       4       5       3       3       3
``flop``       124     111     124     53      43      40
``tapflop``    57      56      65      24      24      24
=============  ======  ======  ======  ======  ======  ======

The ``loop`` deck spends nearly all of its time in eight transients of 2 to 3.4 ns at the step ceiling, about 2.9 Newton iterations a time point, each of which evaluates every transistor of both summers, all their DACs, three slicers, the clock generator and the flops. A 2 ps ceiling halves the time points, and each measured run now stops once its second event has been read, about 170 ps earlier. KLU saved nothing in this deck, because the model evaluations, not the matrix, take the time. Its operating points and DC sweeps took about a fifth while they went through gmin stepping. Since commit 3e917a5 they converge directly, and the deck took 302 CPU s at tt against 454 s at commit a6c90d7. The ``slicer`` deck now carries the clock generator, the slice's clock loads and the error slicer beside its eight threshold slicers, 1,400 transistors against 850. Without further changes it took 434 s at tt (commit 432b91c). KLU took that to 181 s with the same figures, and the first threshold step now comes from the decision run. About a third of each threshold step is its operating point. The ``flop`` and ``tapflop`` decks run with KLU and a 2 ps ceiling, and ``latch`` is unchanged.

Loads for the clock generator
-----------------------------

The clock generator and the retiming flops see these input loads at the typical corner. Each is the charge drawn by one 20 ps edge from 0 to ``vdd``, divided by ``vdd``, with no wire load.

=============================  ========  ==========================================
Pin                            Load, fF  Condition
=============================  ========  ==========================================
slicer ``clk``                 1.05      either edge
error slicer ``clk``           1.9       full-scale code
flop ``clk``                   0.25      one 2-fin inverter
flop ``d``                     0.62      master open (``clk`` low)
flop ``d``                     0.05      master closed (``clk`` high)
SR latch ``s`` or ``r``        0.8       the slicer's own load
divider ``clk`` or ``clkb``    0.3       from the 6 fins on each pin
=============================  ========  ==========================================

Design notes
------------

The first error slicer had a single pool, one clocked switch into a node shared by both sign switches, and a dump switch driven by a 1-fin inverter. The shared node loaded only the side that the sign selected, which gave a 37 mV offset at code 0 against the sign. The slow dump switch also took most of the threshold current during the integration, so full scale moved the threshold by only 6 mV.

The second version injected the threshold current straight into the integrating nodes, and the reset switches sank it while ``clk`` was high. The selected node then started the evaluation tens of millivolts above the other, and the code switches still loaded only the selected side. The threshold lay past 450 mV at full scale and 40 mV off at code 0.

The third version added the two pools with their dump switches, but the code switches sat ahead of the sign switches and were not scaled with their bits. Code 63 gave a threshold 1.2 mV above code 64, and code 0 was 19 mV apart between the two signs. The sign steering now comes first and every switch is scaled with its bit, which made the tested codes monotonic at every corner.

With stacks of four fins and a 4-fin input pair, full scale reached only +192 mV and -207 mV at the fast corner, where the input pair gains more than the mirrored current. Stacks of three fins raise the LSB unit by about a third.

At the operating point a latch with both inputs low can rest at its metastable point. Each step of the threshold search starts from the operating point, and a metastable latch pulled its slicer one way whatever the input, so the search returned thresholds tens of millivolts off at the slow corner and one 2 mV decision failed at the typical corner. Every testbench now starts each latch in a known state. A latch in a known state moves its slicer's threshold by under 1 mV towards a toggle, so the 2 mV test starts with the latch set and decides +2 mV first and -2 mV last, each against that pull.

The SR latch first had 4-fin pull-downs on every input, which took 28.5 ps at the slow corner against its 30 ps budget. Wider ``s`` and ``r`` pull-downs (6 fins) with narrower feedback pull-downs (3 fins) brought it to 24 ps, at a cost of 1.5 ps in the slicer.

The flop, latch and slicer decks first loaded their outputs with fixed capacitors (2 fF on every flop and latch output, 2.3 fF in the slicer deck). The slice hangs more on ``fe1_q`` (a tap DAC, three flop inputs and wire) and one flop more on latch O's ``q``. Every deck now carries the slice's own cells, and the real loads proved lighter than the capacitors on most nets. At the slow corner the latch delay fell from 24.0 ps to 18.9 ps and the old flop's clock to output from 35.1 ps to 31.1 ps, while the slicer's slower 2 mV decision rose from 28.3 ps to 32.4 ps with the lighter latch behind it. Why the slicer slows was not traced.

The first flop made ``qb`` from ``q``, so ``qb`` switched one gate after ``q`` and, on every edge, one switch of the tap DAC turned off a gate delay before the other turned on. In ``benches/tapflop.sp`` at the slow corner that flop (commit db4160d, in a copy of the run with its ``dff``) left a shelf in the summer step while ``q`` rose, lifted the DAC's steer node by 162 mV on that edge (82 mV now), and settled in 40.7 ps at worst against 36.8 ps now. When ``q`` falls the steer node now rises by 97 mV against 43 mV before, because the lighter ``qb`` now leads ``q``, but that step still settles 5.9 ps sooner. The figure below compares both flops at the slow corner. Output inverters skewed so that the falling output leads (``q`` 4 p-fins and 6 n-fins with ``qb`` 3 and 4, or ``q`` 4 and 8 with ``qb`` 2 and 4) lowered the steer-node peak but settled in 38.0 ps and 39.2 ps, so both outputs stay plain 4-fin inverters.

.. image:: ../../plots/tap_glitch.png

The figure was drawn by ``python3 plots/tap_glitch.py 0.665 LABEL FOLDER LABEL FOLDER`` from the ``tapflop`` run at the slow corner and from the same deck with the earlier ``dff``.

The first loop deck fired slicer O from an ideal source at +-100 mV with a 50 % strobe and measured only the odd loop, which gave 53.3 ps at the slow corner. It now closes both loops through real summers at 2 to 3.5 mV on the short phase, and the slow corner gives 74.0 ps.

The loop deck first took its DQ levels from DC sweeps in which the slicer that evaluates was to set its latch and ``.nodeset`` was to hold the other. An evaluating StrongARM is a static latch in DC and never follows its input, and the operating point lost the nodeset in gmin stepping, so both latch states gave the same curve. The calibration now forces both latches through resistors that every transient opens again.

In the same deck the slicer that evaluates in the transient's operating point could rest either way and reset its latch at the first step, which left tap sign 1 in the wrong state. Its outputs now start set with the latch.

A single DQ step from the idle margin (22 mV at the summer) just before the deciding slicer fired left about a fifth of the step unsettled one UI later at the slow corner, and with tap sign 1 the summer was still 2 mV short 750 ps after crossing the tap weight. The slicer then saw -0.1 mV instead of +2 mV and did not flip. DQ now moves to 2 mV on the present side first and takes a 5.5 mV step to 3.5 mV on the other side in the last UI, and the second event of tap sign 1 waits five strobe periods.

With a step to 3 mV, slicer E at the fast corner (tap sign 1) decided +1 on -2.36 mV after a run of ones, while in the tap sign 0 run it decided -1 on -2.95 mV. Its threshold therefore moves by more than 2.4 mV towards the held decision there, although the slicer deck's -2 mV toggle passes at the fast corner. The cause was not traced. The event step now ends at 3.5 mV, so the loop deck decides between 2 and 3.5 mV rather than at exactly 2 mV. At the slow corner the step to 3 mV gave 75.96 ps at residuals of 2.04 to 3.05 mV, against 74.03 ps at 2.51 to 3.52 mV with the step to 3.5 mV.

With the rebuilt summer (4.5 kohm loads, no fixed sinks) the ``tapflop`` bench at ss first read 144.6 ps for a rising q, although the summer output had settled about 30 ps after the flop's clock edge. Slicer E's kickback now starts a few picoseconds before its clock crosses vdd/2, so the level read at the firing instant already carried 5 to 15 mV of kick and the measurement followed the step to the next firing, where the kick came back. The levels are now read 3 ps before each firing instant, which gave 31.0 ps at ss on the same run.

On the rebuilt summer the ``loop`` bench fails at ss with "odd loop: 0 decisions flipped, not one each way" (``signoff sim signoff/readpath.toml loop --corner ss`` on the files of commit 9d7fa18). The calibration is not the cause. Both summers start at +20.0 mV with both latches at one, as in the forced DC sweep, and DQ then takes them to +2.8 mV (E) and +3.1 mV (O), read 3 ps before the firing edges. Slicer E, which does not decide in the odd loop, then reset its latch on +2.8 mV at 641 ps. Within 6 ps of its clock edge the kickback of slicer E and the error slicer pulled summer E's differential output from +2.7 mV to -2.8 mV. With latch E at zero, tap one moved summer O by about 290 mV to +293 mV, where slicer O could not flip.

At full tap-one code DQ sits 98 mV above or 112 mV below Vref at the pad (ss), so the summer's input pair is far from balance and the kickback is no longer common mode. It pulls the differential output towards the tap, negative when DQ is above Vref (tap sign 0 with both decisions at one) and positive when DQ is below it. It acts as an offset of the slicer whose sign follows the DQ side. The same run shows it in every loop. Slicer E, deciding in the even loop, kept zero on +3.3 mV and +3.5 mV, and with tap sign 1 both slicers kept one on -3.4 mV and -3.5 mV.

To find the residual that a decision needs, copies of that run's ss deck were run with ngspice in ``build/dev`` with the present-side level and the event step both at 5, 7 and 10 mV. The table lists the residuals, read 3 ps before the firing edge, at which a slicer missed or took a decision that had to go against the kick. The outcome also depends on what came before, which was not traced.

=======  ===============  ==================================  ============
Slicer   DQ against Vref  Missed, mV                          Taken, mV
=======  ===============  ==================================  ============
O        above            +4.18, +4.70                        +4.29, +5.95
O        below            -3.44                               -4.93
E        above            +2.77, +3.55, +4.41, +4.90, +6.20   +6.16
E        below            -3.48, -4.97                        -6.97
=======  ===============  ==================================  ============

Read at the edge, as ``benches/loop_post.py`` reads the residual, slicer E took +1 at +4.56 mV and missed it at +3.37 mV and +4.45 mV. No DQ placement can therefore meet the bench's conditions at ss, and the deck was left unchanged. With 10 mV steps every event of the four runs flipped, at residuals up to 9.72 mV, and the worst event settled in 125.3 ps (odd loop, tap sign 1) against 47.1 ps to 63.9 ps for the others. These figures lie outside the 4 mV check and are not the row. The row stays failing until summer and slicer decide 2 mV against this kickback at ss.

Two more copies of the ss deck, at the bench's own 2 mV and 3.5 mV levels, support this. With taps two to four of both summers at full code against tap one, DQ balanced tap one 24 mV above Vref at the pad, and with tap sign 0 every decision followed its summer. Slicer O reset on -3.35 mV and set on +3.47 mV, slicer E reset on -3.25 mV and set on +3.59 mV, and the other slicer held one on +2.1 mV to +2.3 mV. With tap sign 1 that copy could not place the second event, because with all four taps in one direction the summer never reached the levels within the DC sweep. It is not the budgeted case, so the bench keeps taps two to four at code 0. Without the error slicer and its latch, slicer O reset on +2.85 mV in the odd loop (tap sign 0), so the error slicer alone does not explain why slicer E needs more than slicer O.

The slow tail after DQ crosses twice the tap weight is still there. In the 5 mV copy summer O came from -22.6 mV to -5.6 mV over the next 1 ns against a target of -5 mV. It did not cause this failure.

When a run has no clean flip, ``benches/loop_post.py`` now names the first firing of either slicer after which its latch disagrees with the sign of its summer at the edge. For the failing run it reports "the other slicer held -1 on +1.32 mV at 641.4 ps". On the files of commit 0d6ae28, ``signoff sim signoff/readpath.toml loop --corner CORNER`` fails the same way at every corner, with slicer E resetting its latch in the odd loop on +1.32 mV at ss, +2.39 mV at tt and +2.31 mV at ff, read at the edge.

The kick came from the slicers themselves. A scratch deck, not in the repository, held summer E with all of its DACs, tap one at full code from a fixed decision, and slicer E and the error slicer with their latches on the clock generator. DQ ramped slowly across the summer's balance point and back, over +-5 mV or +-6 mV at the summer in 8 to 16 strobe periods each way, so that every firing decided against the held state somewhere on the ramp. On the files of commit 9cd7e83 at ss, the differential output moved by 4.2 mV to 5.3 mV towards the tap within 6 ps of each firing edge, on a common-mode kick of 19 mV. Without the error slicer the kick was 3.3 mV on 14 mV. The slicer decided against its input on up to 3.3 mV with DQ above Vref and 3.6 mV with DQ below it, read at the edge.

Several ways of drawing the kick back were tried in the slicer and the error slicer. The table gives the largest residual, read at the edge, on which the slicer decided against its input in that deck. A blank was not run.

==========================================================  ==========  ==========  ==========  ==========  ==========  ==========
Cancellation (slicer, error slicer)                         ss above    ss below    tt above    tt below    ff above    ff below
==========================================================  ==========  ==========  ==========  ==========  ==========  ==========
None                                                        3.27        3.57
0.4 fF from ``clk``, slicer only, without the error slicer  0.32
Pull-down on ``clk``, 6 fins, 0.2 fF and 0.15 fF            0.82        1.92        0.83        2.46        0.60        3.71
Pull-down on ``clk``, 12 fins, 0.25 fF and 0.25 fF          0.25        0.12        0.20        1.23                    2.94
Inverter on the tail, 3 fins, 0.15 fF and 0.15 fF           2.14        1.22        0.62        1.03                    0.18
Inverter on the tail, 3 fins, 0.12 fF and 0.12 fF           1.03        1.30        0.65        0.16        0.63        1.36
==========================================================  ==========  ==========  ==========  ==========  ==========  ==========

Capacitors straight from ``clk`` cancel early, because the clock falls before the tail rises. At ss the summer then read 5.7 mV off at the firing edge itself, which the loop bench would take as the residual, so they were dropped. A p-channel pull-down on ``clk`` that discharges a precharged node (``dtail``) tracks the tail switch at ss but lags it at ff, where the tail rises within 3 ps. A wider pull-down loads the clock and still left 2.9 mV at ff. The inverter on the tail follows the tail at every corner and was kept with 0.12 fF, the value that balanced ss against ff. A 1-fin always-on p-channel device that keeps the tail up in reset lowered the kick by only a quarter. Cross-coupled neutralisation capacitors from each integrating node to the opposite input were not tried, because this kick is common mode and they double the common-mode coupling.

In the error slicer the 3-fin inverter raised the full-scale threshold at ss to about 780 mV, against 486 mV before, so the slicer bench now searches +-800 mV. A 1-fin inverter gave 551 mV and the pull-down 453 mV, but in the scratch deck they left 2.43 mV and 2.92 mV at ff with DQ below Vref, against 1.36 mV.

On the files of commit b58dd10 the loop bench then passed at ss (70.6 ps). At every corner, though, the second event of tap sign 1 landed at +1.05 mV to +1.58 mV instead of +3.5 mV, and at tt and ff the deciding slicer missed it. After DQ has crossed twice the tap weight, the deciding summer settled 1.5 mV to 2.4 mV below its DC curve, and in a copy of the ss deck with the 6-fin pull-down and nine strobe periods of wait instead of five it still sat at -3.5 mV against -2 mV. The cause was not traced. The deck now reads the deciding summer in a first run and moves DQ to put it on 2 mV. On the files of commit bb165a0 every event then decides on 3.1 mV to 3.4 mV at tt and ss, and the loop settles in 50.2 ps at tt and 67.9 ps at ss.

At ff the even loop with tap sign 1 still fails, as slicer E keeps zero on +3.11 mV and takes the flip one firing later on +3.42 mV. Summer E takes a second kick in the loop that the scratch deck did not have. The other slicer resets on the same strobe edge, and latch O's ``q`` and ``qb`` move by 5 mV to 13 mV while the flops that hang on ``q`` are clocked. Through the tap-one DAC this moves summer E by 2.2 mV to 3 mV within 6 ps at ff, against 0.2 mV with an ideal source on the DAC's decision inputs. The dip of ``q`` starts before the slicer's output falls, and a weaker output reset (one lvt fin, or two in series) took only a fifth to two fifths of the kick away in the scratch deck. The source was not traced further, and it lies in the latch, the flops or the DAC rather than in the slicer.

The cancellation capacitors load each summer output with two more capacitors of 0.12 fF, and the summer's time constant at ss, which its testbench reads with both slicers in reset, rises past its limit. ``signoff sim signoff/readpath.toml summer --corner ss`` on the files of commit bb165a0 gives ``tau_ps`` = 11.31 (limit 11) against 10.62 on main, and ``cm_dev_max_mv`` = 24.7 against 23.2. At tt and ff every summer row stays met, with ``cm_dev_max_mv`` at 20.4 and 24.1. In a copy of that deck's AC part, capacitors of 0.08 fF and 0.06 fF gave 11.08 ps and 10.97 ps, and the inverters alone gave 10.62 ps. At 0.06 fF the cancellation is half of what the loop needed at ss, so the tap-one loop and the summer's time constant cannot both be met by the slicer alone.

The summer's loads were therefore lowered from 4.5 kohm to 3.9 kohm, which trades gain for bandwidth. The time constant is set mostly by the DQ device's output conductance near triode, so 4.3 kohm still gave 11.14 ps at ss (a run of the same files with that one value changed). With 3.9 kohm and the cancelling slicers, ``signoff sim`` on the files of commit aa0164e gave ``tau_ps`` 9.32, 10.63 and 8.28 ps at tt, ss and ff, ``gain_min`` 2.05, 1.33 and 2.24 (the slow corner was already short of 2), ``cm_dev_max_mv`` at most 23.4, and the loop at ss settled in 66.75 ps with every event decided on at most 3.34 mV.

The slicer bench first clocked the slicer from a bench inverter of 8 and 6 slvt fins that drove nothing else, a fan-out of about 1.3, while in the slice ``ckb_e`` drives 56 gate fins from the 9-fin inverter of ``clk_gen``, a fan-out of about 3.1 (design review T7). The bench now takes ``ckb_e`` from ``clk_gen`` behind the last deskew cell, with the slice's loads on every clock output. ``ckb_e`` then falls from 80 % to 20 % in 5.5 ps at tt and 7.1 ps at ss, against 3.9 ps and 5.0 ps from the bench inverter and 5.6 ps and 7.2 ps in the ``clkskew`` bench, whose clock generator runs behind the whole deskew with the same loads (scratch copies of the runs of commits d77ed16, 2d4aa43 and b98a567 at each corner). ``slicer_decision`` at ss went from 32.83 ps (commit 2d4aa43) to 32.63 ps (commit d77ed16), so no size changed. The decision moved by +0.17 ps at tt and +0.88 ps at ff, and the slicer's energy a decision rose by 3 % to 4 %. Why the slower edge slows the decision at tt and ff and not at ss was not traced.

With a 2 ps step ceiling on its threshold steps (commit c0d2234), the slicer bench moved the error slicer's thresholds at full code from 607 mV to 641 mV and from -634 mV to -671 mV at tt, and at ss the threshold at +127 reached the edge of the +-800 mV search, so the bench printed no threshold. The threshold is a race between the code's current and the input pair in the first picoseconds of the evaluation, and the coarser step integrates it differently. The threshold steps keep the 1 ps ceiling (commit d77ed16), which gives the thresholds of commit 2d4aa43 exactly at every corner. The flop, tap-flop and loop decks, whose figures are edge times, moved by at most 0.57 ps at the same change.

At ff the ``loop`` run of commit b98a567 stops in the odd loop with tap sign 1. Its first run placed the second event 0.21 mV lower than the run of commit 2d4aa43 did, and slicer O kept zero on +2.78 mV, where that run had taken +2.99 mV. It flipped one firing later, when summer O had moved to +360 mV, and the run ended before the other slicer fired. This is the kick at ff that the pending item ``loop_fast_corner`` describes, now met by the odd loop. The row is set at ss, where every event decided on 3.11 mV to 3.37 mV at both ceilings, so the 2 ps ceiling stays.

