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

The session starts from one operating point, with DQ at the high level, every code at zero, the strobe source low and the case's mismatch already altered, and never computes another. The cells' start parameters give that state: slicer O evaluates (``start=0``, ``decision=1``) and sets its latch (``state=1``), slicer E and the error slicer are in reset, and the master of each flop holds the level of its input. The summer's own guesses are balanced outputs, but at the high level its outputs lie 0.23, 0.30 and 0.34 V apart at ss, tt and ff. The testbench therefore starts both summers' outputs 0.145 V above and below ``0.27*vdd``, and starts the steering nodes of the tap and trim DACs at the summer output that their switches select. These nodes carry no current at code zero. The switch of a tap DAC follows its tap's decision at time zero, which is high for tap one of summer E (from latch O) and low for every other tap.

No noise is simulated, so every settled evaluation at one level and code gives the same decision, and each probe counts a single evaluation (N = 1). The linear sweep is replaced by step searches that end on the same step. A code is held for two evaluations before its decision counts (500 ps), because the first evaluation comes about 140 ps after the change, before summer E has settled (see the ``trimstep`` testbench in the front-end notes). After a change of more than 32 codes it is held for three. A probe of the code already in place counts the next evaluation, unless DQ moves at the same stop.

The nominal case has nothing to start from. For each level a quick bisection over the 255 codes counts the first evaluation after each change (8 probes), and the step is then searched again with held codes from the quick result. The held search widens its bracket in doubling strides and then bisects, so it takes two held probes when the quick result is right. For the mismatch cases the held search alone runs, from a guess (``trim.step_guesses``). The guess is the nominal step moved by the case's offsets referred to DQ (a summer pair offset by its own size, a slicer pair offset over the summer gain) times the codes per volt between the nominal steps, and for the second level the case's first step plus the nominal distance between the steps. The error slicer's guess moves against the difference of its own offset and that of slicer E. A wrong guess costs held probes, never the result. The decision at one DC level is monotonic in the code, so every search ends on the step of the linear sweep. ``tests/test_trim.py`` checks the searches against ``trim.sweep_steps`` on step functions at random codes, and ``tests/test_offset.py`` runs the whole procedure on a behavioural slice, with and without guesses, also with a trim DAC that leaves a slow tail after each change.

The decision level of each trimmed slicer is found by bisection on the DC level of DQ, for slicer E, then slicer O, then the error slicer, whose code changed last: over +-32 mV around the midpoint of the levels in 7 steps for the nominal case, and over +-8 mV around the nominal case's level in 5 steps for the other cases, both to 0.5 mV. A window in which every probe gives the same decision is moved outwards by its width. The residual is that level less the midpoint of the two levels.

To work on a few cases, name their folders in ``OFFSET_CASES``:

.. code-block:: text

   OFFSET_CASES=signs_-++,seed_12 signoff sim signoff/readpath.toml offset --corner tt --out DIR

The nominal case still runs first, because it gives the other cases their guesses and search windows, and the chosen cases then run one session at a time. The figures cover only the nominal case and the chosen ones, so such a run never stands for the testbench's results.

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

The nominal case also checks the mismatch. It moves the level at which trimmed slicer E flips with +10 mV on the summer's DQ device, which should raise it by 10 mV, and then with +10 mV on the slicer's ``inp`` device, which should raise it by 10 mV over the summer's gain. The gain is the slope of summer E's output against DQ, read at the odd stops during the search of slicer E, at the levels that the search probed. Before each check the level without the offset is measured again by the same search, and the shift is the difference of the two. The testbench stops with an error when the summer shift is off by more than 20 % or the slicer shift by more than 30 %.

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

The figures below were printed by ``signoff sim signoff/readpath.toml offset --corner CORNER --out DIR`` on the schematics with estimated wire loads, one corner at a time on a machine shared with other runs, at commit 6067d17 for tt and ss and at commit 59b1def for ff. The two commits differ only in the delvtrand checks of the nominal case (see the design failures), which set no step, trim or residual. The last columns repeat the figures of commits d1ef46c (tt) and 25d6ceb (ss), which ran on the front end before commit ffdd419 reworked the summer and the tap DACs, so only their times compare directly.

==============================  ========  ========  ========  ==========  ==========  ========
Figure                          tt        ss        ff        tt before   ss before   Limit
==============================  ========  ========  ========  ==========  ==========  ========
``residual_mv``                 9.50      20.52     -         10.5        20.5        4
``residual_even_mv``            9.50      20.52     -         10.5        14.25
``residual_odd_mv``             9.00      20.01     -         10.0        20.5
``residual_error_slicer_mv``    25.00     33.00     -         26.0        32.0
``cases``                       17        17        -         17          17
``trim_code_min``               -17       -20       -         -17         -15
``trim_code_max``               19        22        -         14          15
``summer_gain``                 3.926     2.259     4.501     1.377       1.036
``check_summer_shift_mv``       10.25     9.75      9.75      9.75        9.75        10 +-2
``check_slicer_shift_mv``       2.80      3.68      1.97      7.01        9.90
``summer_high_mv``              313.5     240.4     -         154.6       104.9
``summer_low_mv``               -216.7    -167.3    -         -113.2      -78.4
``cpu_s``                       1841      2030      -         2138        2592
wall time, two sessions         1146 s    1105 s    1160 s    1218 s      1487 s
clock periods simulated         901       1048      -         -           -
==============================  ========  ========  ========  ==========  ==========  ========

At tt and ss every residual of a data slicer is positive. The trimmed slicers flip between 2.0 and 9.5 mV above the midpoint of the levels at the typical corner and between 0.9 and 20.5 mV at the slow corner. The nominal case leaves 6.25 mV on slicer E and 5.75 mV on slicer O at the typical corner, and 12.25 mV on both at the slow corner. A mismatch case took 44 to 60 clock periods at tt and 47 to 77 at ss, against 80 to 110 before, and the nominal case with its checks about 115. The per-case lines of each run are in its ``command.log``.

The fast corner stopped in its eleventh mismatch case (seed 13), after 1160 s, because one data slicer had no step of the trim sweep inside -127 to 127 (see the open items). Its figures above come from the lines of the nominal case, and no figure line was printed. Over the nominal case and the ten cases that ran (the eight sign cases, seeds 11 and 12) the data slicers flip between -5.0 and +7.0 mV from the midpoint of the levels and the error slicer within 18.5 mV, with trim codes from -16 to 4. The nominal case leaves -0.25 mV on slicer E and +1.25 mV on slicer O. The sign cases with -10 mV on the summers put the high-level step of both data slicers at -127 or -124, the end of the trim range. A mismatch case took 48 to 69 periods at ff.

Open items
----------

The specification's limit of 4 mV on ``residual_mv`` is not met. The trim itself works as intended: the delvtrand check moves the decision level by the expected amount, and the trim codes follow the offsets. What is left comes from summer E's transfer at the two long-run levels. With the trim at code zero its output is +313.5 mV at the high level and -216.7 mV at the low level at the typical corner, and +240.4 and -167.3 mV at the slow corner, so the summer compresses the low level (DQ device with its gate near ground) more than the high level. The midway rule cancels an offset only where the summer is symmetric about Vref over the whole swing of the levels. The error slicer sits on the same summer output and inherits the same error, to which its coarse threshold step near code zero is added.

The row stays unmet with these attempts on record:

======================================================  ===========================  ====================================
Attempt                                                 Run                          Figure
======================================================  ===========================  ====================================
Quick bisection, first evaluation after each change     29ba8a0, ss                  23.3 mV; steps pinned at -64 by the
                                                                                     trim DAC's settling
Steps confirmed with every code held for 500 ps         e3646fa, ss, stopped after   12.0 to 18.0 mV, nominal 12.25 and
                                                        7 of 17 cases                16.25 mV
Steps confirmed, 1.5 ns holds after large changes       25d6ceb and d1ef46c          see the results above
Trim DAC settled, held searches from guessed steps      6067d17, tt, ss and ff       see the results above
Pair with source degeneration, cascoded tails           826089c, DC, tt, ss and ff   4.5 to 10.1 mV nominal, 84 to 89 %
                                                                                     of a pair offset removed
======================================================  ===========================  ====================================

None of the procedure's attempts changes the summer. The ``trimdc`` testbench (summer transfer notes) holds the summer's outputs balanced, as at a trim step, and shows that the summer alone leaves up to 6.5, 9.2 and 6.7 mV at tt, ss and ff with +-10 mV on its DQ device, because the pair steers most of its tail at the long-run levels and the midway rule removes only 48 to 78 % of a summer input offset. The fix of this row therefore needs a summer that stays linear to within about 4 mV referred to DQ over +-125 mV at every corner, or a trim that acts before the pair. A third way, not tried here, is a trim pattern whose sampled levels lie symmetric about the midpoint and closer to it.

The last attempt changed the pair alone, in DC sweeps of the ``trimdc`` kind run outside sign-off on the netlists of commit 826089c (bias block, Vref from a source, both outputs held at ``vcm_ref``, +-10 mV of ``delvtrand`` on the DQ device). The decks of this exploration are not kept. The pair was split into two tails of 49 fins with a resistor between the sources. At 1 kohm the midway rule removed 86, 87 and 85 % of a pair offset at tt, ss and ff (against 62, 78 and 48 % with no resistor), but the case with no offset moved from +2.7, +7.0 and -1.5 mV to +5.4, +8.9 and +4.5 mV, and at 2 kohm to +6.2, +9.9 and +5.4 mV. The transfer is not odd about Vref because the DQ device's drain-source voltage follows DQ. At the low level its source sits near 0.35 V against outputs held at 0.2 V, so it conducts less than the Vref device does at the high level (-100 against +110 uA of output current at tt with 1 kohm). A cascode on each tail with its gate held by a source (0.2 to 0.35 V) kept the tail current within 1 % over the swing instead of 6 %, and changed the residuals by less than 1.2 mV. Holding the outputs 15 % below ``vcm_ref`` (0.17 V, the edge of the common-mode row) took about 2 mV off. The residual of this summer is therefore set by the headroom of the pseudo-differential p-channel pair between a DQ gate near ground and outputs near 0.2 V, which no sizing inside the architecture's common-mode range removes. The row stays pending with this record.

At the fast corner the trim range is too short for the offsets of the cases. In the sign cases with -10 mV on the summers the high-level step lies at -127 or -124, and for seed 13 one data slicer had no step inside -127 to 127, which stopped the run (at tt the same case needs codes -86 and 125 for slicer E). The trim DAC cancels 142 mV above and 135 mV below Vref at ff (``trimstep``), while the levels lie about 119 mV from the midpoint at ff and the case offsets add up to about 15 mV referred to DQ. The range row of 130 mV referred to DQ is met, but it does not cover the long-run levels with these offsets at ff.

Slicer O's high-level step no longer stays at -64 at the slow corner. It lies between -68 and -100 over the cases, in step with slicer E's.

One corner takes about 19 minutes on two sessions and 31 to 34 CPU minutes (1841 s at tt and 2030 s at ss), against about 10 CPU minutes aimed at for CI. The time goes into simulated clock periods, about 2 s of CPU each at the 3 ps ceiling for about 800 BSIM-CMG devices on a loaded machine. A mismatch case needs about 50 periods, for example about 13 for the data slicers' two steps, about 20 for the error slicer's, whose steps the guesses miss by a few codes, and about 16 for the three decision levels. Every held probe costs two periods, because the first decision after a change comes about 140 ps after it, before summer E has settled. Removing the 1.5 ns holds and starting each case's searches at guessed steps took 14 % off at tt and 22 % at ss. A way not tried here is to run each case as two sessions, one for each summer with its slicers and loads, so that neither half is simulated while only the other searches (the error slicer's steps and each decision level). From the period counts above that would take off roughly another third.

Design failures
---------------

Writing every deck net's wire load from a list of instance ports once put a capacitor on a net named ``50`` (the value of a resistor), which left a floating node. The operating point then failed with "timestep too small" at ``iref``. The wire loads are now listed by name.

The first stops were 95 ps after each source edge. At the slow corner a 2 mV decision reaches the latch output about 85 ps after the source edge, and a smaller input takes longer, so a stop at 95 ps could have read the previous decision from a latch that had not yet flipped. The stops are now at 140 ps.

The first version counted the first evaluation after every code change. At the slow corner the high-level step of slicer E landed on code -64 in 12 of 17 cases, whatever the offsets. The bisection's second probe jumps from code 0 to -64. In a transient of the testbench's circuit at the slow corner with the trim stepped from 0 to -64 at the high level, summer E's output was still 5 mV from its settled value of -5.4 mV 200 ps after the step, 2 mV after 500 ps and 0.1 mV after 2 ns. A decision close to the step therefore came out on the wrong side. The ``trimstep`` testbench later traced most of the tail to the trim DAC's gate line ``vbp_trim``, which the sources' drains kick at each change, and to a dump switch that opened before its select switch closed. Both were fixed in the trim DAC (see the front-end notes). What is left after a large change is summer E's common-mode loop answering the change of the DAC's total current, which an ideal DAC shows as well. The steps are now confirmed with held codes. At the typical corner the quick search had put the nominal case's steps at -96 and 72, with 17.75 mV left on slicer E, and the confirmed steps are -83 and 75, with 7.25 mV left.

With every held code at two evaluations, slicer O's high-level step still landed on -64 in 5 of the 7 cases run at the slow corner, while slicer E's moved between -59 and -60 in the same cases. A change between -63 and -64 moves every magnitude bit, so a code change that moves the sign or a bit from bit 4 up is now held for six evaluations. Slicer O's step stayed at -64 with the longer hold (see the open items).

At the typical corner the case with -10 mV on the summers and -10 mV on the slicers then stopped the run. The quick bisection probed -112 and -120 about 125 ps after jumps of 16 and 8 codes near full scale, when summer E's output at -112 read -7.8 mV against -38.9 mV once settled, and the confirmation walked more than its limit of 16 codes. A walk may now cross the whole range.

With a 5 ps ceiling on the time step the solver stalled within the first 1.2 ns at the typical corner. A 3 ps ceiling runs. In runs of an early version of the nominal case outside sign-off, the 3 ps and 2 ps ceilings gave the same steps and trims of the data slicers. A 5 ps ceiling was tried again on the first 7.5 ns of the nominal deck outside sign-off. It took 17 to 19 % less CPU at tt and ss, but at ff the solver stalled at 158 ps ("timestep too small" at ``iref``), so the ceiling stays at 3 ps. ``.options klu`` gave the same steps, trims and residuals in the nominal case at tt for 5 % less CPU and was not taken up.

At commit 6067d17 the fast corner stopped after its nominal case, with the slicer check at +3.97 mV against +2.22 mV expected. The shift was the difference of the level from the nominal search, which had moved its window once, and the level with the offset from a search of the case window. In the nominal search at ff slicer E's decisions as read near its level were not monotonic in DQ over 0.5 mV, and one of them reached the latch only after its stop, 140 ps after the clock edge. Each check now measures the level without the offset again just before, by the same search, so that both levels come from the same window. A stop that waits for an unresolved latch was not added.

The summer gain was read at every odd stop of slicer E's level search, the first included, which still sat at the level of the previous search (the high level). At the typical corner that reading pulled the slope from about 3.9 to 2.8, and the check of the slicer pair expected 3.56 mV where the local gain gave 2.5 mV. Only the probed levels count now. The gains in the results of commits d1ef46c and 25d6ceb were read the same way.

In the whole run of commit eb3142f, 12 of the 51 case logs showed dynamic gmin stepping at the operating point, one of them followed by source stepping. Sessions run to their first stop outside sign-off, for every case on the netlist and headers of the ``signoff sim`` runs, also showed 12, one with source stepping: at tt the four sign cases with -10 mV on the summers and seeds 11, 12, 15 and 16 (seed 12 with source stepping), at ff the same four sign cases, and at ss none. In each of them summer E's DQ device is weaker than its reference device, and -3 mV on the DQ device alone was enough at tt. The cells' start parameters were right in every case, and the mismatch, altered before the transient, was already part of the first operating point. The direct iteration started from guesses of the summer outputs and the DAC steering nodes that lay about 0.15 V from the solution, and it converged only where the offsets happened to help. Nodesets on the summer outputs alone, or on the steering nodes alone, left signs -++ stepping at tt. At tt the stepped operating point of signs -++ left the slaves of flops ``fo1`` and ``nib3`` at 0.33 V on both sides, and the source-stepped one of seed 12 left latch O low. With the nodesets described under Testbench (commit fda37b7), the same screening converged directly in all 17 cases at every corner, and it still did at tt in six of the cases that had stepped there with the summer outputs started 0.10 or 0.19 V around ``0.27*vdd``.

``signoff sim`` runs with ``OFFSET_CASES``, before (commit 5d19df8) and after (commit fda37b7), ran the nominal case with the eight cases that had stepped at tt, at tt and ss, and with the four sign cases at ff. Every case gave the same steps, trims, residuals and period count before and after, and every printed figure was the same. ``benches/oplog.py`` listed 8 logs at tt and 4 at ff before and none after. In seed 12 at tt summer E's output read 1.2 mV apart at the second stop and less than 0.03 mV apart from the third stop on, while the first decision that counts is read at the fifth. The CPU time of these runs followed the load of the shared machine (1825 and 1259 s at tt, 1583 and 1842 s at ss, 1046 and 791 s at ff), so they show no saving that can be told from it.
