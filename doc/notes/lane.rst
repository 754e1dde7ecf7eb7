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

With the rebuilt strobe path the fast corner's block runs stalled again at the 3 ps ceiling (``timestep too small`` at a node of the DQ channel 2.9 ns in), and the rerun of every run at 2 ps brought the fast corner's lane bench to 10 minutes. The channel's LC sections last 5 ps at ``cscale`` 1 and less at the fast corner's 0.85, so the lane now starts at a 2.5 ps ceiling wherever ``cscale`` is below 1. The stalled deck ran to its end at 2.5 ps.

On the rebuilt summer (4.5 kohm loads) the lane at the typical corner made 2 and then 3 errors in 128 bits, with tap codes of the wrong sign on taps two and four. The cursors had been read at the phase of the chosen strobe code, but from the strobe delay run at code 0, whose slicers fire at other instants. Each odd decision switches the even summer's tap-one DAC, which injects a glitch of about 30 mV into its output even at code zero, and at the chosen phase the cursor samples of that run landed on those glitches. Reading 3 ps ahead of the firing edges, which keeps clear of a slicer's own kickback, did not help, because the glitches came from the other slicer. The pulse is now run again at the chosen delay code, where the glitches fall where they will fall in the lane, and the cursors came out at 33, 10, 7 and 3 mV.

With those codes the lane still made one error, although its eye after the equaliser was 138 mV: the ones reached down to +2.5 mV and the zeros up to -135 mV, so the eye was centred 66 mV below the slicers' threshold. The trim had been set midway between the two long-run levels (-216 and +294 mV), but the summer compresses its low side, and a single one after zeros reached only +48 mV while a single zero after ones fell to -84 mV. The pulse pattern now carries a single zero after its run of ones, and the trim is centred between the single one and the single zero. The same lane then decoded every bit with an eye of 158.6 mV (``signoff sim``, commit fe0d5fb).

In the first whole run after the strobe path was rebuilt, the typical corner's strobe delay run at code 127 stopped with "Transient op failed, timestep too small" at both ceilings: gmin stepping and source stepping both failed under KLU, while a plain ``op`` of the same deck converged. With ``.options rshunt=1e12`` (1 Tohm from every node to ground, 0.7 pA at most) source stepping completed on the same deck, so the lane decks now carry it.

The shunt did not suit every deck. In the next whole run the slow corner's single burst, which starts from released strobe legs, stopped at its operating point with the shunt in place, where it had converged without it. A run that the solver stops is now repeated alone, first with plain KLU and then at the 2 ps ceiling, and the runs that finished are kept.

Run time
--------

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

The rows without a commit are the runs of commit 5574bb9 named above. Every corner keeps the two centres within 3 ps of each other, with the DQS receiver's trim at zero and no offset on its pair. At tt the three reads moved the odd window's left end from -56.5 to -53.1 ps against the single long read, while the eye after the equaliser stayed within 0.3 mV.
