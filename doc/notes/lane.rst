Lane notes
==========

These are the failures met while closing the lane bench, each with its cause and fix.

The first strobe delay table paired each even-clock edge with the latest strobe edge launched before it. The insertion delay through the channel and the strobe path is longer than one strobe period, so the pairing was a period off at some codes and the table jumped by 250 ps between codes 64 and 127. The bench now takes each code's delay modulo one strobe period, averaged on the circle, and unwraps the table across codes, which is safe because neighbouring points differ by less than a period.

The first sampling phase was taken from the isolated pulse's crossing of Vref at the pad. An isolated one crosses Vref near its peak, about 30 ps later than the strobe's crossing of a toggling pattern, so the clock sampled the left edge of the eye (90 mV of the stand-ins' 270 mV). Both are now taken from the launch at the bench DRAM driver, because the strobe is edge-aligned with the data there and both use the same channel.

A summer that compresses a single pulse gives it a flat top, and the maximum of a flat top is a poor sampling point. The bench now takes the middle of the span where the pulse stays above 90 % of its peak.

With a 5 ps ceiling on the time step, two of the strobe delay runs stopped with "timestep too small" on nodes of the DQ channel, whose LC sections are 5 ps long. The lane decks now use a 2 ps ceiling.

The first transistor lane at the typical corner decoded all 128 PRBS7 bits and the single burst with no error, but stopped with "timestep too small" at the release of the strobe at the end of the static postamble. The lane now ends 1.8 ns into the static postamble, after the gate has closed. The strobe's release is left to the gate's own bench, which is not built yet.

That first transistor lane had about 2,050 devices and took 21 minutes at the typical corner with other runs sharing the machine, against a budget of 10 minutes. The time goes in evaluating the BSIM-CMG devices at every step, so it scales with the device count and not with activity. Static decoding in the DACs and enable buffers in the delay cells made up about half of the devices.

The blocks were then trimmed by their designers to about 1,520 devices, the step ceiling was raised to 3 ps, the pulse response was taken from the strobe delay run at code 0 instead of a run of its own, and the long read starts from the settled operating point of the static preamble 1.7 ns before the toggling. The lane bench then took 19 minutes at the typical corner on an idle machine (3 minutes of block runs side by side, 16 minutes of lane), still over the 10-minute target, which stays open in ``signoff/pending``.

In the first whole sign-off run the fast corner's block runs stalled the solver at the 3 ps ceiling in the first picoseconds. A stalled run is now repeated once, with every run of its group, at 2 ps, and the lane of that corner starts at 2 ps. At 2 ps the fast corner's strobe delay runs finished, but the even clock never rose in them, so the strobe path fails at the fast corner as well.

In the same run, the slow corner's strobe delay runs saw only 3 rising edges of the even clock in 22 strobe cycles, so the receiver or the gate does not follow the strobe at the slow corner. This is not fixed yet and is listed in ``signoff/pending``.

At the typical corner the eye after the equaliser is centred about 15 mV below zero, although the trim was set midway between the two long-run levels. The vertical centring of the training logic is meant to remove such an offset; it is not built yet.

The lane decks now run with ``.options klu``. At the typical corner the whole lane bench (block runs and lane) then took 8 minutes 8 seconds of wall time with other work on the machine (``signoff sim signoff/readpath.toml lane --corner tt``, on commit db4160d with only the solver changed), against 19 minutes with the default solver. The decoded bits were the same (0 errors in 128 PRBS7 bits and in the single burst), and the eye after the equaliser came out at 121.8 mV against 121.4 mV, so the solver change moved no figure by more than its own noise.

The DAC weights were first measured as steps from a base state in which tap one, tap two and the trim all sat at full code on the same output, 0.13 to 0.32 V differential, where the summer clips. At the slow corner that read tap one as 63 mV at full scale against the 94 mV of the loop bench, so every tap code came out about 1.5 times too large. Each DAC is now stepped at full code from one sign of its output to the other while the other two sit at code zero, so the output swings either side of zero.

The eye after the equaliser was first read at the rise of ``ck_e`` and ``ck_o``, but the slicers fire on the fall of ``ckb_e`` and ``ckb_o``, which come from the other branch of the clock generator. The eye, and the strobe phase that sets the delay code, are now read at the slicers' own firing edges.

With the rebuilt strobe path the fast corner's block runs stalled again at the 3 ps ceiling (``timestep too small`` at a node of the DQ channel 2.9 ns in), and the rerun of every run at 2 ps brought the fast corner's lane bench to 10 minutes. The lane then started at a 2.5 ps ceiling wherever ``cscale`` is below 1, on the reading that the channel's LC sections grow shorter with ``cscale``, which does not hold, because the channel model's capacitors are not scaled. The stalled deck ran to its end at 2.5 ps.

On the rebuilt summer (4.5 kohm loads) the lane at the typical corner made 2 and then 3 errors in 128 bits, with tap codes of the wrong sign on taps two and four. The cursors had been read at the phase of the chosen strobe code, but from the strobe delay run at code 0, whose slicers fire at other instants. Each odd decision switches the even summer's tap-one DAC, which injects a glitch of about 30 mV into its output even at code zero, and at the chosen phase the cursor samples of that run landed on those glitches. Reading 3 ps ahead of the firing edges, which keeps clear of a slicer's own kickback, did not help, because the glitches came from the other slicer. The pulse is now run again at the chosen delay code, where the glitches fall where they will fall in the lane, and the cursors came out at 33, 10, 7 and 3 mV.

With those codes the lane still made one error, although its eye after the equaliser was 138 mV: the ones reached down to +2.5 mV and the zeros up to -135 mV, so the eye was centred 66 mV below the slicers' threshold. The trim had been set midway between the two long-run levels (-216 and +294 mV), but the summer compresses its low side, and a single one after zeros reached only +48 mV while a single zero after ones fell to -84 mV. The pulse pattern now carries a single zero after its run of ones, and the trim is centred between the single one and the single zero. The same lane then decoded every bit with an eye of 158.6 mV (``signoff sim``, commit fe0d5fb).

In the first whole run after the strobe path was rebuilt, the typical corner's strobe delay run at code 127 stopped with "Transient op failed, timestep too small" at both ceilings: gmin stepping and source stepping both failed under KLU, while a plain ``op`` of the same deck converged. With ``.options rshunt=1e12`` (1 Tohm from every node to ground, 0.7 pA at most) source stepping completed on the same deck, so the lane decks now carry it.

The shunt did not suit every deck. In the next whole run the slow corner's single burst, which starts from released strobe legs, stopped at its operating point with the shunt in place, where it had converged without it. A run that the solver stops is now repeated alone, first with plain KLU and then at the 2 ps ceiling, and the runs that finished are kept. The shunt has since been removed. The cells carry start-state nodesets that the slice's codes set (see the operating-point notes), the lane's first operating points converge in the direct Newton iteration, and a stopped run is repeated alone at the 2 ps ceiling only.

Every vertex of a PWL source is a breakpoint, after which the simulator restarts its step at a tenth of the ceiling, and the strobe drivers alone put 16 of them into every nanosecond of toggling. Driving the controls of the bench DRAM drivers from behavioural ``pwl()`` functions of time instead, which set no breakpoint, took 10 % fewer time points on the first 3 ns of the strobe delay run at tt. The whole strobe delay run then stopped with "timestep too small" 1.77 to 1.81 ns in, at nodes of the DQ channel, under both solver settings and at both ceilings, where the same deck with PWL sources ran to its end. The drivers therefore keep their PWL sources.

Ceilings above 3 ps were tried on the first 3 ns of the old strobe delay run at code 64 at tt. At 6 ps the solver stopped 26 ps in with the trapezoidal rule, under the shunt and without it, and 56 ps in with Gear's rule, and at 4 ps it stopped 2.5 ns in. Every stop named a node of the DQ channel while the step fell from the ceiling to 1e-24 s. The driver, channel and pads alone ran to their end at ceilings of 6, 12 and 25 ps (230 to 260 time points a nanosecond), so the stops come from the slice and not from the channel's LC sections. Note also that the channel model's capacitors are fixed and not scaled by ``cscale``, so its sections are no shorter at the fast corner.

At ff, 3 ps stopped the same deck 1.18 ns in (1.54 ns with Gear's rule), while the DQ channel sat still at its low level and only the strobe toggled, and raising ``abstol`` to 1 nA or ``vntol`` to 10 uV did not move the stop. On commit 4b25cf7 at ff and 3 ps, the strobe delay run, the pulse run and the 112-bit read all stopped at the same instant, 0.49 ns after their toggling starts, which is about when the first strobe edge reaches the pads, and the single burst stopped 0.72 ns after its toggling starts. At 2.5 ps the strobe delay run stopped 2.52 ns in. Stricter pivoting under KLU (``pivrel`` 0.1 against 0.001) carried that strobe delay run to its end at 3 ps, but stopped the pulse run 1.96 ns in, the read 1.02 ns in and the single burst at the same instant as before, and ``pivrel`` 0.5 stopped the strobe delay run where the default did. The default solver without KLU ran the strobe delay run past that instant to 1.3 ns, where the test ended, at 1.5 times the CPU time. The stops therefore look like a numerical weakness of the matrix that the slice gives KLU rather than a limit of the circuit's time constants, and they move with any change to the deck. The ceilings are unchanged.

With plain ``.options klu`` (no shunt) the operating point of the old strobe delay run at code 64 at tt went the same way as under the shunt: dynamic gmin stepping failed, true gmin stepping failed, and source stepping completed, in 11.9 CPU s against 11.3 s. The singular-matrix notes named switched loads of the delay line and the deskew (``load_t``, ``load0_b`` and the varactors' internal nodes), a flop's internal node, a select node of a tap DAC and ``lat_e_q``. In the runs on commit 4b25cf7, every operating point went through dynamic gmin stepping. That of the single burst, which starts from idle with both strobe legs released, failed it at every corner and went on through true gmin stepping, which failed, to source stepping. The whole bench was also run at tt and ff with plain KLU as its only setting, on a copy of commit 4b25cf7 in which only the list of solver settings was changed. Every run ended at the first ceiling with the operating points reached as under the shunt (dynamic gmin stepping everywhere, source stepping for the single burst), and every row's figure came out as under the shunt to the printed digits, except the eye at ff (220.54 against 220.53 mV). Of the bias lines, ``vbp_sum`` at ff moved the most (8.28 against 8.09 mV). The bench took 1,083 CPU s at tt and 1,553 s at ff, at load 9 to 10.

Run time
--------

A transistor lane costs about the same CPU time for every time point, and the step ceiling holds it at 366 to 386 time points a nanosecond at 3 ps and about 545 at the fast corner's 2 ps, static or not. The cost therefore follows the simulated time, and the bench is laid out to simulate as little as its figures need.

.. list-table::
   :header-rows: 1

   * - Run
     - What it simulates
     - Length
   * - ``dac``
     - Operating points of the summer and its DACs, each DAC at full code in both signs
     - no transient
   * - ``timing``
     - From the static preamble, 2 toggling cycles, then the delay line at code 0 with a single one on DQ, stepped to code 64 at 3.5 ns and to code 127 at 5.25 ns after the toggling starts
     - 7.35 ns
   * - ``pulse``
     - At the chosen delay code: 2 toggling cycles, a single one, 9 zeros, 16 ones and a single zero, stopped 0.8 ns after the single zero is launched
     - 5.35 ns
   * - ``read0``
     - 112 PRBS7 bits in one read of seven bursts, from 0.3 ns before the toggling preamble to 0.1 ns into the static postamble
     - 18.4 ns
   * - ``single``
     - The last 16 bits in one burst, from 0.05 ns of idle through the whole 3 ns static preamble to 0.1 ns into the static postamble
     - 9.15 ns

``dac`` and ``timing`` run side by side, then ``pulse``, then ``read0`` and ``single`` side by side, so the bench uses two cores at most. The strobe's phase at each timing code is the circular mean over the even slicer's firing edges in a window of its own: 2.0 to 3.5 ns after the toggling starts for code 0, then 4.25 to 5.25 ns and 6.0 to 7.0 ns. In the runs below the phase at code 64 was settled from the first edge after the step, while the step to 127, which switches the cells at the start of the line, left one edge in between about 0.6 ns after it. The table came out within 0.4 ps of the three runs that it replaces (tt: 230.7, 316.6 and 401.4 ps against 230.3, 316.6 and 401.5 ps). The pulse run's own phase is read from 2.0 ns after the toggling starts to its end.

The figures below are from ``signoff sim signoff/readpath.toml lane --corner C --out DIR``. The runs before the change are on commit 2d4aa43 at tt, and on the whole run of commit 3689ede at ss and ff (the results table in the README). The runs after it are on commit 4b25cf7, with tt and ss side by side and ff after them. Other work shared the 8 cores throughout (load average 7 to 19), so each time point took 72 to 81 ms of CPU time against about 48 ms on an idle machine (commit 76cec60, 18 min 50 s for 23,408 time points). Time points do not depend on the load and compare better.

.. list-table::
   :header-rows: 1

   * - Run
     - tt before: ns, points, CPU s
     - tt after: ns, points, CPU s
   * - ``dac``
     - operating points, 3.5 s (the same deck alone)
     - the same
   * - Strobe delay
     - three runs, 19.4 ns, 7,416 points, 487 s
     - one run, 7.35 ns, 2,839 points, 206 s
   * - Pulse
     - 7.8 ns, 2,984 points, 234 s, and 10 s for a first try that the solver stopped at its operating point under the shunt
     - 5.35 ns, 2,059 points, 142 s
   * - PRBS reads
     - 48, 48 and 32 bits, 31.3 ns, 11,938 points, 918 s
     - 112 bits, 18.4 ns, 7,087 points, 543 s
   * - Single burst
     - 10.1 ns, 3,697 points, 266 s
     - 9.15 ns, 3,385 points, 205 s
   * - Bench
     - 68.6 ns, 26,035 points, 1,929 s (32.2 min), 22 min 5 s of wall time at load 13 to 19
     - 40.25 ns, 15,370 points, 1,103 s (18.4 min), 18 min 0 s of wall time at load 7 to 11

At 48 ms a time point the bench would take about 12.3 CPU minutes at tt alone (20.8 before). An intermediate layout on commit b6f2f16, with the PRBS in reads of 64 and 48 bits beside the single burst, took 17,055 points (1,350 CPU s and 15 min 20 s of wall time at load 7 to 11). It runs the reads on three cores and ends about 6 ns of simulated time sooner, but each extra read costs 4.4 ns of preambles and postambles. The single read of 112 bits was kept, because the CPU ceiling binds and the wall time is set by that read alone (about 6 minutes at tt on an idle machine).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt before
     - tt after
     - ss before
     - ss after
     - ff before
     - ff after
   * - ``prbs_errors`` of ``prbs_bits``
     - 0 of 128
     - 0 of 128
     - 0 of 128
     - 0 of 128
     - 0 of 128
     - 0 of 128
   * - ``eye_dfe_mv``
     - 219.86
     - 215.56
     - 186.8
     - 187.38
     - not kept
     - 220.53
   * - ``energy_pj_per_bit``
     - 0.2874
     - 0.2872
     - not kept
     - 0.2619
     - not kept
     - 0.3346
   * - ``single_burst_errors`` of ``single_burst_bits``
     - 0 of 16
     - 0 of 16
     - 0 of 16
     - 0 of 16
     - 0 of 16
     - 0 of 16
   * - ``nibble_setup_ps``
     - 239.9
     - 239.8
     - 237.8
     - 237.8
     - 241.3
     - 241.6
   * - ``nibble_hold_ps``
     - 258.1
     - 258.4
     - 260.2
     - 260.2
     - 257.1
     - 257.3
   * - ``delay_code``, ``tap1_code``, ``trim_code``
     - 26, 2, 9
     - 25, 2, 8
     - not kept
     - 67, 3, 13
     - not kept
     - 12, 2, 0
   * - ``duty_centre_diff_ps``
     - -2.1
     - -2.2
     - not kept
     - 2.5
     - not kept
     - 2.0
   * - Time points
     - 26,035
     - 15,370
     - not kept
     - 15,354
     - not kept
     - 21,801
   * - CPU time
     - 32 min 9 s
     - 18 min 23 s
     - 21 to 30 min a corner
     - 18 min 21 s
     - 21 to 30 min a corner
     - 25 min 36 s
   * - Wall time
     - 22 min 5 s
     - 18 min 0 s
     - about 15 min
     - 17 min 44 s
     - about 21 min
     - 23 min 29 s
   * - CPU time at 48 ms a point
     - 20.8 min
     - 12.3 min
     - not kept
     - 12.3 min
     - not kept
     - 17.4 min

The ss and ff columns before the change come from the whole sign-off run of commit 3689ede, in which every bench ran side by side, and that run kept only the rows' figures at their own corners. The eye and the nibble margins now include the single burst's bits, which the reads did not before. Every row of the lane is met at every corner after the change.

The lane now prints the largest excursion of every bias line of the slice over its data, in mV from the line's mean over the last 1 ns of the toggling preamble, measured by ``readpath/bias_lines.py`` with a time-weighted mean. The window runs from the first data bit to the end of the toggling postamble, so it covers the data's arrival through the channel. No row holds these figures. ``vbp_sum`` moves the most, because it is a one-fin diode that drives every summer tail (design review T6).

.. list-table::
   :header-rows: 1

   * - Line
     - tt (mV)
     - ss (mV)
     - ff (mV)
   * - ``vbp_sum``
     - 8.48
     - 8.09
     - 8.09
   * - ``vbp_tap1``
     - 0.40
     - 0.38
     - 0.44
   * - ``vbp_tap``
     - 0.42
     - 0.42
     - 0.47
   * - ``vbp_trim``
     - 1.85
     - 1.49
     - 2.11
   * - ``vbp_err``
     - 4.02
     - 3.65
     - 4.43
   * - ``vbp_rx``
     - 1.55
     - 1.15
     - 1.53
   * - ``vbn``
     - 1.83
     - 1.50
     - 2.10
   * - ``vcm_ref``
     - 0.03
     - 0.02
     - 0.04

These are the runs of commit 4b25cf7 above, on the bias block of that commit.

The changes that made the difference:

- The three strobe delay runs became one run that steps the code, with four to six firing edges a code after the strobe has settled.
- The pulse run starts from the operating point of its static preamble 0.3 ns before the toggling (it started released, 0.7 ns before), carries 4 zeros ahead of the pulse (6) and 9 after it (13), and stops once the single zero has been sampled, where it ran on for 2 ns more before.
- The last 16 PRBS bits are the single burst, so the PRBS needs one settled read of 112 bits instead of three of 48, 48 and 32, and the separate single burst of other bits is gone.
- Every run ends 0.1 ns into its static postamble (0.6 ns before). The last data bit left the nibbles 1.29 ns after the end of the data and was captured 1.53 ns after it, against the 2 ns of the toggling postamble.
- The settled read starts 0.3 ns before its toggling preamble (0.5 ns), and the single burst's idle lasts 0.05 ns (0.5 ns). Its operating point is the idle state, so the idle added nothing.

At tt the delay code moved from 26 to 25 and the trim from 9 to 8. The run of ones now follows 9 zeros instead of 13, and the single zero after it came out at -75.8 mV against -81.5 mV.

The step ceilings, the solver settings and the circuit are unchanged. The fast corner still needs 2 ps and so costs about 1.42 times the time points of the other corners, about 17.4 CPU minutes alone against the 12 aimed at (see the notes on the step ceiling above). The three corners together come to about 42 CPU minutes alone, inside the plan's 45.

Earlier layouts
~~~~~~~~~~~~~~~

The notes below describe the layouts before commit b6f2f16, in the order in which they were made, and "now" in them means the layout of their time.

On commit 76cec60 the lane bench took 12 min 18 s of wall time and 18 min 50 s of CPU time at tt, alone on an idle machine, against 10 minutes a corner. The block runs took 2 min 20 s, the pulse run 2 min 6 s and the 128-bit read 7 min 45 s, beside a single burst that ended after 2 min 55 s. A transistor lane costs about the same CPU time for every nanosecond that it simulates, static or not, because the step ceiling holds it at 340 to 390 time points a nanosecond. The long read therefore set the wall time on its own.

The 128 PRBS7 bits now go through the lane in three reads of 48, 48 and 32 bits (three, three and two 16-bit bursts back to back), which run side by side with the single burst. Each read has the architecture's form, with its own static preamble, 8 toggling cycles with DQ low before and after the data, and static postamble. The PRBS continues from one read to the next, and so does the aggressor's. The figures are taken over the data of every read:

- errors and bits are summed,
- the eye after the equaliser and the nibble margins are the worst over the reads,
- the energy is the mean over their data, weighted by bits.

Note that the second and third reads start their data after 16 UI of zeros, a case that the long read met only once. Three reads were chosen because the bench keeps to four ngspice runs at once and the single burst is the fourth. Two reads of 64 bits would cost about the CPU time of the long read, but each would last 2 ns longer than a read of 48 bits, which leaves too little margin at the slow and fast corners.

Each read also starts and ends nearer its data. It starts from the settled operating point of the static preamble 0.5 ns before the toggling (1.7 ns before), and its gate opens 0.2 ns into the run. Every lane run now stops 0.6 ns into its static postamble (1.8 ns before), where the block runs already stopped, so a read of 48 bits lasts 11.1 ns. A read's gate closes 1 ns into the static postamble, after its run has ended. No figure reads the time removed. The figures of the reads and of the single burst at tt and ss came out the same when their records (commit 5c8f3fb, which stopped 1.3 ns in) were cut 0.3 ns into the static postamble, because every data bit has reached the nibbles before the toggling ends. The single burst keeps its idle and its whole static preamble.

The block runs and the pulse run are unchanged, so the codes come out as before. A first try cut the strobe delay run at code 0 to 32 bits. Its strobe phase moved by 0.3 ps, and the delay code at tt went from 120 to 27, which reaches the same phase one UI earlier (both within 0.2 ps of the pulse's peak). The energy then fell from 0.2994 to 0.2815 pJ/bit, because fewer cells of the delay line switch at code 27, and the eye after the equaliser came out at 230.9 mV with no error. Note that at tt the choice between these two codes rests on a fraction of a picosecond, so any change to the strobe delay runs can move it.

A run that the solver stops is now started again at once, alone, with the next setting, while the other runs of its group go on. Before, it waited for the whole group. The slow corner's single burst stops at its operating point within seconds under the 1 Tohm shunt, and it used to run again only after the long read had ended. The solver settings and their order are unchanged.

At the fast corner the strobe delay run at code 0, which carries the pulse, stalled the solver at the 2.5 ps ceiling under both settings and ran to its end only at 2 ps (commit 1df66e3). The two failed tries cost 2.5 minutes, and every later run of the corner then took 2 ps anyway, because the lane starts at the finest ceiling that its block runs needed. The fast corner now starts every run at 2 ps. That ceiling is finer than before for the other two strobe delay runs, and it is the one that the pulse run and the reads used before.

The figures below are from ``signoff sim signoff/readpath.toml lane --corner C --out DIR`` on commit 5574bb9, one corner after another. Three other helpers' runs shared the 8 cores (load average 5 to 7), so the wall and CPU times are above those of an idle machine. The time points of the deterministic runs compare better: at tt the bench now computes 26,035 against 23,408 on commit 76cec60, 11 % more, while the critical path simulates 26.7 ns against 39.1 ns.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 76cec60
     - tt
     - ss, 0b1ea1b
     - ss
     - ff, 0b1ea1b
     - ff
   * - ``prbs_errors`` of ``prbs_bits``
     - 0 of 128
     - 0 of 128
     - 0 of 128
     - 0 of 128
     - 0 of 128
     - 0 of 128
   * - ``eye_dfe_mv``
     - 221.99
     - 222.21
     - 184.6
     - 185.76
     - 241
     - 240.02
   * - ``energy_pj_per_bit``
     - 0.2994
     - 0.2989
     - not kept
     - 0.2582
     - not kept
     - 0.3259
   * - ``single_burst_errors`` of ``single_burst_bits``
     - 0 of 16
     - 0 of 16
     - 0 of 16
     - 0 of 16
     - 0 of 16
     - 0 of 16
   * - ``nibble_setup_ps``
     - 239.5
     - 239.4
     - 238
     - 237.6
     - 241.5
     - 241.2
   * - ``nibble_hold_ps``
     - 258.6
     - 258.0
     - 260.4
     - 260.0
     - 256.9
     - 256.7
   * - ``delay_code``, ``tap1_code``, ``trim_code``
     - 120, 2, 9
     - 120, 2, 9
     - not kept
     - 70, 3, 14
     - not kept
     - 11, 2, 2
   * - ``duty_centre_diff_ps``
     - 4.5
     - 2.8
     - not printed
     - -1.7
     - not printed
     - 1.3
   * - Wall time
     - 12 min 18 s, idle
     - 8 min 26 s
     - 22 min, in CI
     - 8 min 29 s
     - 16 min, in CI
     - 11 min 48 s
   * - CPU time
     - 18 min 50 s, idle
     - 21 min 18 s
     - not kept
     - 20 min 51 s
     - not kept
     - 29 min 38 s

The columns for commit 0b1ea1b come from its whole sign-off run, in which every bench ran side by side, and the figure of 4.5 ps for commit 76cec60 was measured afterwards with ``readpath/centre.py`` on the records of its tt run. The wall time splits as follows.

.. list-table::
   :header-rows: 1

   * - Corner
     - Block runs
     - Pulse run
     - Reads
     - Single burst
   * - tt
     - 2 min 30 s
     - 2 min 1 s
     - 3 min 53 s
     - 2 min 56 s
   * - ss
     - 2 min 20 s
     - 2 min 35 s
     - 3 min 32 s
     - 3 min 5 s
   * - ff
     - 3 min 7 s
     - 3 min 24 s
     - 5 min 16 s
     - 4 min 5 s

The slow corner's single burst stopped at its operating point under the shunt and ran again with plain KLU, and it still ended before the reads. The fast corner is still over 10 minutes, because its 2 ps ceiling costs about 1.4 times the time points of the typical corner in every run. It stays open until a cheaper way through the channel's short LC sections is found.

Even and odd eye centres
------------------------

Design review R6 asks the lane to print how far apart the horizontal centres of the even and odd eyes lie. The bench prints it as ``duty_centre_diff_ps``, measured by ``readpath/centre.py``:

1. For each phase, the differential summer output at its own slicer's input is read at offsets from -1 UI to +1 UI, in 0.25 ps steps, from every firing edge of that slicer (the fall of ``ckb_e`` or ``ckb_o``) over the data bits of every read.
2. At each offset the least margin over every bit is kept, counted positive where the bit is on the right side.
3. The window is the span around the firing edge (offset 0) in which that margin stays positive, with both ends interpolated. The measurement fails if the eye is closed at the edge or open over the whole span.
4. The figure is the centre of the even window less that of the odd window.

The equaliser is on throughout, so tap one of the other slicer changes about one UI before and one UI after each edge, and that bounds the window as well as the data does. A positive figure means that the even eye's centre lies later after its own clock edge than the odd eye's.

.. list-table::
   :header-rows: 1

   * - Run
     - Even window (ps)
     - Odd window (ps)
     - ``duty_centre_diff_ps``
   * - tt, one read of 128 bits, commit 76cec60
     - -50.0 to +40.8
     - -56.5 to +38.2
     - 4.5
   * - tt
     - -50.1 to +40.8
     - -53.1 to +38.2
     - 2.8
   * - ss
     - -59.2 to +39.9
     - -56.1 to +40.1
     - -1.7
   * - ff
     - -48.2 to +45.2
     - -43.2 to +37.5
     - 1.3
   * - tt, read of 112 bits and single burst, commit 4b25cf7
     - -53.3 to +39.8
     - -52.0 to +42.9
     - -2.2
   * - ss, commit 4b25cf7
     - -58.2 to +40.9
     - -61.5 to +39.2
     - 2.5
   * - ff, commit 4b25cf7
     - -52.2 to +45.3
     - -44.7 to +33.7
     - 2.0

The rows without a commit are the runs of commit 5574bb9 named in the earlier layouts. Every corner keeps the two centres within 3 ps of each other, with the DQS receiver's trim at zero and no offset on its pair. At tt the three reads moved the odd window's left end from -56.5 to -53.1 ps against the single long read, while the eye after the equaliser stayed within 0.3 mV.
