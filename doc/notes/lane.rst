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
