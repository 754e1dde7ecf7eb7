Offset trim
===========

The read-training sequencer trims the offset of each data slicer on a long-run pattern. At every trim code of a sweep it clocks the slicer a fixed number of times (N) over long runs of ones and of zeros and counts the ones. The count steps once where the slicer's threshold passes the high level and once where it passes the low level, and the trim is set midway between the two step codes. The same trim absorbs the error of the bench Vref, because the midpoint of the levels is found without reference to Vref. The ``offset`` testbench runs this procedure on transistors and measures what offset is left.

Procedure
---------

The trim codes are signed, from -127 to +127. A positive code of the trim DAC raises ``outp - outn`` of its summer, so the ones count of a data slicer rises with the code. With N evaluations at each level, the sweep runs from -127 upwards and takes two step codes:

==========  ================================================================
Step        Rule
==========  ================================================================
First       first code at which the count reaches N/2 (the high level steps)
Second      first code at which the count reaches 3N/2 (the low level steps)
Trim        floor((first + second - 1) / 2)
==========  ================================================================

Each step code is the first code past its level, so a level lies half a code below its step code on average, and the -1 puts the trim on the midpoint of the two levels rather than half a code above it. The trim leaves up to one trim LSB of quantisation.

The error slicer has no trim DAC of its own. Its trim is its own threshold code on summer E's output, found by the same sweep after the trim of slicer E has been set. A higher error code raises its threshold, so its count falls with the code and the low level steps first (at 3N/2, then N/2). The code midway between the two steps is the error slicer's zero, and the LMS threshold is added to it.

Testbench
---------

``benches/offset.py`` is a command testbench. It builds its circuit from ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, runs it in ``$SIGNOFF_DIR``, and holds these blocks with the loads that the slice gives them:

=====================  ==================================================================
Part                   Connection
=====================  ==================================================================
DQ                     bench DRAM driver (48 ohm up, 40 ohm down, VDDQ) into ``pad_term``
Vref                   114 mV through 50 ohm with 1 pF
Clock                  4 GHz from a 20 ps source through two inverters into ``clk_gen``
Bias                   ``bias`` with the 20 uA reference
Summers E and O        ``summer``, ``tap_dac`` and three ``tap_dac_small`` at code zero, and a ``trim_dac``
Slicers E and O        ``slicer`` and ``sr_latch``, on ``ckb_e`` and ``ckb_o``
Error slicer           ``err_slicer`` and ``sr_latch`` on summer E, on ``ckb_e``
Latch loads            tap one of the other summer, flops ``fe1``, ``fo1``, ``fx1``, and ``nib3``
=====================  ==================================================================

The driver's controls and every code line have an RC edge of their own, because they are changed during the run. The clock of ``nib3`` is held low, which keeps its master open and loads the odd latch most. Every net of the testbench carries ``cwire``.

DQ is held at DC levels: the high level (driver pulling up), the low level (driver pulling down), and levels in between for the decision-level search, set by the strength of the pull-up. The strength is computed from the high level that the run gave, and every level used in a figure is the pad voltage read from the run.

A transient per probe would need an operating point each time, so the testbench runs one ngspice session per case in pipe mode (``ngspice -p``). The session stops 140 ps after each clock edge of the bench source, reads the latches, DQ and both summer outputs, alters the codes and levels for the next probe, and resumes. At the slow corner the slicer clock follows the source edge by 33 ps, and a small input reaches the latch output about 55 ps later, so the stop is clear of a slow decision. Slicer E and the error slicer are read at the even stop and slicer O at the odd stop. A side's codes change at its own stop, about 140 ps before it decides again. A change of DQ or of a mismatch reaches both sides, so the next decision of the other side is not counted. Every reply of the session is logged in the case folder and checked for errors, the session ends with an end marker, and the testbench exits non-zero when a run fails. The time step is limited to 3 ps, and a case whose solver stalls is run again at 2 ps.

No noise is simulated, so every settled evaluation at one level and code gives the same decision, and each probe counts a single evaluation (N = 1). The linear sweep is replaced by a quick search per level, which counts the first evaluation after each code change: a bisection over the 255 codes (8 probes) for the first level, and for the second level a search that starts from the nominal case's distance between the steps and widens its bracket in doubling strides. The trim DAC leaves a slow tail after a large change of code (see the design failures below), so the quick search can end a few codes off. The step is therefore searched again with each code held for two evaluations (500 ps), or six (1.5 ns) when the change of code moves the sign or a magnitude bit from bit 4 up. This held search starts at the quick result, widens its bracket in doubling strides and then bisects, so it takes two held probes when the quick result is right. The decision at one DC level is monotonic in the code, so the held search ends on the step of the linear sweep. ``tests/test_trim.py`` checks the searches against ``trim.sweep_steps`` on step functions at random codes, and ``tests/test_offset.py`` runs the whole procedure on a behavioural slice whose trim DAC has such a tail, where the quick search alone ends on wrong steps.

The decision level of each trimmed slicer is found by bisection on the DC level of DQ, for slicer E, then slicer O, then the error slicer, whose code changed last: over +-32 mV around the midpoint of the levels in 7 steps for the nominal case, and over +-8 mV around the nominal case's level in 5 steps for the other cases, both to 0.5 mV. A window in which every probe gives the same decision is moved outwards by its width. The residual is that level less the midpoint of the two levels.

Mismatch
--------

ASAP7 has no mismatch models. Offsets are set with the BSIM-CMG instance parameter ``delvtrand`` of the OSDI model, altered in the session before the run starts, for example ``alter @n.xsum_e.nin_dq[delvtrand] = 0.01``. The cell files are never copied or edited. On a p-channel device ``delvtrand = +d`` lowers the threshold magnitude by d, so the device conducts as if its gate were d lower.

===============  =====================================================================================
Cases            Offsets
===============  =====================================================================================
nominal          none
signs            +-10 mV on ``nin_dq`` of both summers, ``nin_p`` of both slicers and ``nin_p`` of the
                 error slicer, every sign triple (8 cases, the two summers and the two slicers share a sign)
seed 11 to 18    every input device of those five pairs drawn from a normal distribution with 5 mV sigma
                 (``numpy.random.default_rng(seed)``)
===============  =====================================================================================

The nominal case also checks the mismatch. It moves the level at which trimmed slicer E flips with +10 mV on the summer's DQ device, which should raise it by 10 mV, and then with +10 mV on the slicer's ``inp`` device, which should raise it by 10 mV over the summer's gain. The gain is the slope of summer E's output against DQ, read at the odd stops during the search of slicer E. The testbench stops with an error when the summer shift is off by more than 20 % or the slicer shift by more than 30 %.

Figures
-------

=============================  ===========================================================================
Figure                         Meaning
=============================  ===========================================================================
``residual_mv``                worst magnitude of the residual of slicers E and O over every case
``residual_even_mv``           the same for slicer E alone
``residual_odd_mv``            the same for slicer O alone
``residual_error_slicer_mv``   worst magnitude of the error slicer's residual at its own trim code
``cases``                      cases run, the nominal one included
``trim_code_min``, ``_max``    range of the data slicers' trim codes over every case
``summer_gain``                slope of summer E at the midpoint, nominal case
``check_summer_shift_mv``      move of slicer E's decision level for +10 mV on the summer pair
``check_slicer_shift_mv``      the same for +10 mV on the slicer pair
``summer_high_mv``, ``_low_``  summer E output at the high and the low level with the trim at code zero
``cpu_s``                      CPU seconds of every ngspice session
=============================  ===========================================================================

Results
-------

The figures below were printed by ``signoff sim signoff/readpath.toml offset --corner CORNER --out build/sim/offset_CORNER`` on the schematics with estimated wire loads, at commit d1ef46c for tt and 25d6ceb for ss. These two commits confirmed each step by walking it one code at a time with held codes, and differ only in the longest walk allowed (16 codes at 25d6ceb), which no walk at the slow corner reached. The held search of the present commit ends on the same steps when the decision is monotonic, but it was not run at tt or ss. The fast corner has no figures yet (see the open items).

==============================  ========  ========  ========  ========
Figure                          tt        ss        ff        Limit
==============================  ========  ========  ========  ========
``residual_mv``                 10.5      20.5      -         4
``residual_even_mv``            10.5      14.25     -
``residual_odd_mv``             10.0      20.5      -
``residual_error_slicer_mv``    26.0      32.0      -
``cases``                       17        17        -
``trim_code_min``               -17       -15       -
``trim_code_max``               14        15        -
``summer_gain``                 1.377     1.036     -
``check_summer_shift_mv``       9.75      9.75      -         10 +-2
``check_slicer_shift_mv``       7.01      9.90      -
``summer_high_mv``              154.6     104.9     -
``summer_low_mv``               -113.2    -78.4     -
``cpu_s``                       2138      2592      -
wall time, two sessions         1218 s    1487 s    -
==============================  ========  ========  ========  ========

Every residual of a data slicer is positive: the trimmed slicers flip between 2 and 10.5 mV above the midpoint of the levels at the typical corner and between 6 and 21 mV at the slow corner. The nominal case alone leaves 7.25 mV on slicer E and 6.25 mV on slicer O at the typical corner, and 14.25 mV and 16.25 mV at the slow corner. The per-case lines of each run are in its ``command.log``.

Open items
----------

The specification's limit of 4 mV on ``residual_mv`` is not met. The trim itself works as intended: the delvtrand check moves the decision level by the expected amount, and the trim codes follow the offsets. What is left comes from summer E's transfer at the two long-run levels. With the trim at code zero its output at the slow corner is +104.9 mV at the high level and -78.4 mV at the low level, so the trim puts the slicer's threshold near an output of +13 mV. A summer that is linear over the swing would put it at -6 mV, the output at the midpoint of the levels (which lies 6 mV below Vref at this corner). At the typical corner the outputs are +154.6 and -113.2 mV. Referred to DQ by the gain near the midpoint, these differences (19 mV at the slow corner, 15 mV at the typical corner) overstate what the nominal case leaves (15 and 7 mV), because the trim's weight at the summer output also differs between the two levels, but they show the cause. The midway rule cancels an offset only where the summer is symmetric about Vref over the whole swing of the levels, and the present summer compresses the low level (DQ device with its gate near ground) more than the high level. The error slicer sits on the same summer output and inherits the same error, to which its coarse threshold step near code zero is added.

The row stays unmet with these attempts on record:

======================================================  ===========================  ====================================
Attempt                                                 Run                          Figure
======================================================  ===========================  ====================================
Quick bisection, first evaluation after each change     29ba8a0, ss                  23.3 mV; steps pinned at -64 by the
                                                                                     trim DAC's settling
Steps confirmed with every code held for 500 ps         e3646fa, ss, stopped after   12.0 to 18.0 mV, nominal 12.25 and
                                                        7 of 17 cases                16.25 mV
Steps confirmed, 1.5 ns holds after large changes       25d6ceb and d1ef46c          see the results above
======================================================  ===========================  ====================================

None of these changes the circuit, which this testbench does not own. The summer is being reworked for its gain and time constant, and the fix of this row belongs there: a summer whose output at DQ = Vref +-113 mV is symmetric to within about 4 mV referred to DQ, at every corner. A second way, not tried here, is a trim pattern whose sampled levels lie symmetric about the midpoint and closer to it.

At the slow corner slicer O's high-level step stays at -64 in 11 of 17 cases, over offsets that move slicer E's step from -54 to -63 in the same cases. Operating points of the testbench's circuit at the slow corner give summer E 1.4 to 1.7 mV a code, evenly, from -62 to -66, so this is not explained yet.

The fast corner did not run to its end. At commit d1ef46c its nominal case stopped after 160 clock periods, the limit of a case then. The quick searches had ended 13 codes off for the data slicers and more than 27 codes off for the error slicer, whose threshold currents settle slowly too, and the confirmation walked one code at a time, two to six periods a code. The limit is now 400 periods (commit b9a7c8c), and the walk has been replaced by the held search from the quick result (commit 42be260), whose number of held probes grows with the logarithm of the distance. A run of the fast corner at 42be260 was stopped after the nominal case and 5 of the 16 mismatch cases, for lack of time. In it the delvtrand check moved the decision level by +9.75 mV (summer) and +6.13 mV (slicer, 6.88 mV expected at a gain of 1.454), the nominal case left +3.75 mV on both data slicers and +16.25 mV on the error slicer, and the worst data-slicer residual of the cases run was +7.5 mV (error slicer +24.0 mV). Its cases took 200 to 290 s each on a loaded machine.

One corner takes 20 to 25 minutes on two sessions (36 CPU minutes at the typical corner and 43 at the slow corner), well beyond the few CPU minutes aimed at. About 800 BSIM-CMG devices cost about 2.3 s of CPU a clock period at the 3 ps ceiling, and a case needs 80 to 110 periods, most of them for the held confirmations.

Design failures
---------------

Writing every deck net's wire load from a list of instance ports once put a capacitor on a net named ``50`` (the value of a resistor), which left a floating node. The operating point then failed with "timestep too small" at ``iref``. The wire loads are now listed by name.

The first stops were 95 ps after each source edge. At the slow corner a 2 mV decision reaches the latch output about 85 ps after the source edge, and a smaller input takes longer, so a stop at 95 ps could have read the previous decision from a latch that had not yet flipped. The stops are now at 140 ps.

The first version counted the first evaluation after every code change. At the slow corner the high-level step of slicer E landed on code -64 in 12 of 17 cases, whatever the offsets. The bisection's second probe jumps from code 0 to -64. In a transient of the testbench's circuit at the slow corner with the trim stepped from 0 to -64 at the high level, summer E's output was still 5 mV from its settled value of -5.4 mV 200 ps after the step, 2 mV after 500 ps and 0.1 mV after 2 ns. The node that lags is ``selected`` of the trim DAC, which the steered current charges slowly. A decision close to the step therefore came out on the wrong side. The steps are now confirmed with held codes. At the typical corner the quick search had put the nominal case's steps at -96 and 72, with 17.75 mV left on slicer E, and the confirmed steps are -83 and 75, with 7.25 mV left.

With every held code at two evaluations, slicer O's high-level step still landed on -64 in 5 of the 7 cases run at the slow corner, while slicer E's moved between -59 and -60 in the same cases. A change between -63 and -64 moves every magnitude bit, so a code change that moves the sign or a bit from bit 4 up is now held for six evaluations. Slicer O's step stayed at -64 with the longer hold (see the open items).

At the typical corner the case with -10 mV on the summers and -10 mV on the slicers then stopped the run. The quick bisection probed -112 and -120 about 125 ps after jumps of 16 and 8 codes near full scale, when summer E's output at -112 read -7.8 mV against -38.9 mV once settled, and the confirmation walked more than its limit of 16 codes. A walk may now cross the whole range.

With a 5 ps ceiling on the time step the solver stalled within the first 1.2 ns at the typical corner. A 3 ps ceiling runs. In runs of an early version of the nominal case outside sign-off, the 3 ps and 2 ps ceilings gave the same steps and trims of the data slicers.
