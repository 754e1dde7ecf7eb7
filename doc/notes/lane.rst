Lane notes
==========

These are the failures met while closing the lane bench, each with its cause and fix.

The first strobe delay table paired each even-clock edge with the latest strobe edge launched before it. The insertion delay through the channel and the strobe path is longer than one strobe period, so the pairing was a period off at some codes and the table jumped by 250 ps between codes 64 and 127. The bench now takes each code's delay modulo one strobe period, averaged on the circle, and unwraps the table across codes, which is safe because neighbouring points differ by less than a period.

The first sampling phase was taken from the isolated pulse's crossing of Vref at the pad. An isolated one crosses Vref near its peak, about 30 ps later than the strobe's crossing of a toggling pattern, so the clock sampled the left edge of the eye (90 mV of the stand-ins' 270 mV). Both are now taken from the launch at the bench DRAM driver, because the strobe is edge-aligned with the data there and both use the same channel.

A summer that compresses a single pulse gives it a flat top, and the maximum of a flat top is a poor sampling point. The bench now takes the middle of the span where the pulse stays above 90 % of its peak.

With a 5 ps ceiling on the time step, two of the strobe delay runs stopped with "timestep too small" on nodes of the DQ channel, whose LC sections are 5 ps long. The lane decks now use a 2 ps ceiling.

The first transistor lane at the typical corner decoded all 128 PRBS7 bits and the single burst with no error, but stopped with "timestep too small" at the release of the strobe at the end of the static postamble. The lane now ends 1.8 ns into the static postamble, after the gate has closed. The strobe's release is left to the gate's own bench, which is not built yet.

That first transistor lane had about 2,050 devices and took 21 minutes at the typical corner with other runs sharing the machine, against a budget of 10 minutes. The time goes in evaluating the BSIM-CMG devices at every step, so it scales with the device count and not with activity. Static decoding in the DACs and enable buffers in the delay cells made up about half of the devices.
