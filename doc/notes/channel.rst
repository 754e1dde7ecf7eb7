Channel notes
=============

The first ladder carried skin and dielectric branches on every 10 ps section. A 30 ns transient of the four lines took 23 s, and the skin branches took most of it, because each of their inductors adds a branch current to the matrix. Moving the loss branches to one set per 20 ps changed no cursor by more than 0.1 mV, so the line is now built of 20 ps cells that share one set of loss branches.

With 10 ps LC sections the pre-cursor was 7.3 mV, against 4.9 mV with 5 ps sections and 3.8 mV with 2.5 ps sections. The coarse ladder's own dispersion above a few GHz added the difference, which no tap can remove. The sections are now 5 ps, which costs 16 s for the 30 ns transient.

A loss split of 90 % skin effect gave the line an impedance of 55 ohm at 300 MHz against 43 ohm at 4 GHz, because the skin branches add internal inductance below their corners. The split was moved to about 60 % skin and 40 % dielectric, which keeps the impedance within 39 to 49 ohm from 100 MHz up and leaves the cursors almost unchanged.

The time axis that scikit-rf gives an impulse response of even length is not uniformly spaced and misses time zero by a fraction of a sample. ``pulse_response`` therefore always asks for an odd length.

Two comparisons of times in ``tests/test_channel.py`` first used ``numpy.isclose`` with its default absolute tolerance of 1e-8, which accepts any difference of picoseconds. A broken peak-time difference passed them. They now compare against an explicit tolerance.
