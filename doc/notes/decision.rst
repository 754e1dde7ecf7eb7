Decision blocks
===============

Each phase decides with a StrongARM slicer and holds the decision in an SR latch. The latch drives the other summer's tap-one DAC directly and the first retiming flop of the deserialiser. A third StrongARM, the error slicer, watches summer E against its own programmable threshold. The divider makes the 2 GHz nibble clock from the 4 GHz strobe.

Every device is an slvt or lvt FinFET at the minimum length, and every internal net carries the wire load ``cwire``.

Slicer
------

The summer outputs sit near 0.2 V, so the slicer is a StrongARM turned upside down. A p-channel tail switch feeds a p-channel slvt input pair, and n-channel switches hold the integrating nodes (``xp``, ``xn``) and both outputs low while ``clk`` is high. The slicer evaluates while ``clk`` is low. Slicer E therefore takes the complement of the even clock and fires when the even clock rises. ``outp`` goes high when ``inp`` is above ``inn``.

The input pair has 6 fins a side. A larger pair decides faster, but it loads the summer outputs and kicks them harder.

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

The latch is a pair of cross-coupled slvt NOR gates. A high ``s`` sets ``q``, a high ``r`` resets it, and the latch holds while both are low, which is the slicer's reset state. Each output drives 2 fF of tap-one switch gate and the ``d`` input of a retiming flop, so the NOR pull-ups are 8 fins and the ``s`` and ``r`` pull-downs 6 fins. The feedback pull-downs are 3 fins, which keeps the load on the slicer outputs small.

The ports are ``s``, ``r``, ``q``, ``qb``, ``vdd`` and ``vss``, in that order.

Error slicer
------------

The error slicer repeats the slicer core with a 12-fin tail switch, a 4-fin input pair and the same clocking. Its threshold is a current into its own integrating nodes, so the summer outputs never carry it. Bit ``k`` of the magnitude is a stack of three ``pmos_lvt`` devices in series with 2^k fins each, gated by ``vbp``. The 1-fin stack (the LSB unit) carries about 1.5 uA when ``vbp`` sets 5 uA a fin, and full scale is 127 units, about 185 uA.

Each stack feeds two sign switches, and each sign switch feeds a code switch into one of two pools. ``pool_n`` feeds ``xn`` and ``pool_p`` feeds ``xp``, each through a p-channel switch that is on while ``clk`` is low. While ``clk`` is high, a dump switch on each pool sinks the current to ground. The pool then stays near the voltage it has in evaluation, so it releases little charge into the integrating node when evaluation starts. The current flows into a pool while ``clk`` is high and until the integrating node reaches ``vdd`` in evaluation, so at the typical corner the error slicer draws 58 uW at full scale against 11 uW at code 0.

Sign 0 steers the current into ``xn``, which raises the threshold, so ``outp`` goes high only when ``inp - inn`` exceeds +T. Sign 1 steers it into ``xp`` for a threshold of -T. Every sign and code switch is scaled with its bit (1 to 64 fins), so each bit is an exact multiple of the LSB unit in current and in capacitance. At code 0 all code switches are off and both pools see the same devices whatever the sign.

===================  =========  =====================================================
Port                 Direction  Function
===================  =========  =====================================================
``inp``, ``inn``     in         summer E output
``clk``              in         same polarity as the slicer
``sign``             in         static, 0 for +T, 1 for -T
``mag_0``..``mag_6`` in         static magnitude, ``mag_0`` least significant
``outp``, ``outn``   out        to one SR latch
``vbp``              in         ``vbp_err`` from the bias block
``vdd``, ``vss``     supply
===================  =========  =====================================================

Flop
----

The flop is a static master-slave flop with transmission gates, rising-edge triggered. Two local inverters make the clock pair from ``clk``, so the ``clk`` pin sees one 2-fin inverter. The keepers are minimum size and are switched off while their stage is written. ``q`` is driven by a 4-fin inverter from the slave node and ``qb`` by a second 4-fin inverter from ``q``, so ``qb`` settles one gate after ``q``.

The ports are ``d``, ``clk``, ``q``, ``qb``, ``vdd`` and ``vss``, in that order.

Divider
-------

The divider is the same master-slave structure clocked directly by ``clk`` and ``clkb``, with the slave's keeper output fed back as the master's input. The feedback is taken two gates after the slave node, which gives the master time to close before its input moves. Every state of the two latches is legal and the loop holds one inversion, so the divider divides from any power-up state without a reset. ``q`` toggles on every rising edge of ``clk``. Each output has a 6-fin inverter for six flop clock pins. ``qb`` follows ``q`` by one gate, about 7 ps at the typical corner.

The ports are ``clk``, ``clkb``, ``q``, ``qb``, ``vdd`` and ``vss``, in that order.

Testbenches
-----------

Every testbench feeds its clocks through two inverters from a 20 ps edge and loads each block with its next stage.

``benches/slicer.sp`` drives the slicer from 2 kohm and 3 fF on each input at 0.2 V common mode, loaded by an SR latch with 2.3 fF on each output. It decides +2 mV and then -2 mV and reports the slower decision, from the clock's falling edge at 50 % to the output at 50 %. The energy is the slicer's own supply charge over two clock periods, times ``vdd``, halved. The error-slicer part bisects the threshold of eight error slicers at the signed codes -127, -64, -63, -0, +0, +63, +64 and +127, each from its own 2 kohm source, in ten steps of one evaluation each over +-600 mV. ``err_monotonic`` is 1 when these thresholds never fall along that order. A threshold left at the edge of the search fails the run.

``benches/latch.sp`` drives the latch from a real slicer that sets, resets and sets it again. Each delay runs from ``s`` or ``r`` at 50 % to the later of ``q`` and ``qb`` at 50 %, and the figure is the worse of set and reset.

``benches/flop.sp`` clocks the flop at 4 GHz with 2 fF on ``q`` and on ``qb`` and reports the worst clock-to-output delay over both edges of both outputs. It also runs the divider from a 4 GHz clock pair with six flop clock pins on each output. ``div_ok`` is 1 when 20 clock periods hold exactly 20 output edges, every edge follows its own clock edge within half a period, and a second divider started from a metastable state does the same.

Results
-------

The table holds the figures that the three testbenches printed at each corner, on the schematics with estimated wire loads. The limits are the block budgets of the tap-one loop and the error slicer's required range.

=======================  =========  ======  ======  ======
Figure                   Limit      tt      ss      ff
=======================  =========  ======  ======  ======
``decide_2mv_ps``        35 at ss   21.1    28.3    18.0
``decide_2mv_ok``        1          1       1       1
``energy_fj``                       1.71    1.54    2.17
``err_range_pos_mv``     240        378     486     274
``err_range_neg_mv``     -240       -384    -479    -285
``err_monotonic``        1          1       1       1
``latch_delay_ps``       30 at ss   17.6    24.0    13.7
``clk_q_ps``             45 at ss   26.0    35.1    20.6
``div_ok``               1          1       1       1
``div_clk_q_ps``                    11.0    14.1    9.4
=======================  =========  ======  ======  ======

At the typical corner the slicer kicks its 2 kohm inputs by about 18 mV in common mode and 2.3 mV differentially, and the differential kick comes after the decision. The error slicer's threshold at code 0 lies within 5 mV of zero at every corner, and the step from code 63 to 64 is 7 mV to 12 mV.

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
