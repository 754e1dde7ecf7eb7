Model design failures
=====================

The first closed-loop runs of the training logic on measured parameters found three faults of the model and its parameters. Each was mended, and each has a test of its own.

Drift of the pad
----------------

The channel model let every edge leave the last sample of its step table. The measured tables end 1 mV (rising) and 1.4 mV (falling) short of the steady levels at 24 UI, so each pair of edges left about 0.4 mV behind, and a read of a few hundred edges moved the pad by tens of millivolts. On the typical parameters of ``signoff sim signoff/readpath.toml params --corner tt`` the sequencer's level sweep then set both trims near -50 with no mismatch at all, and word alignment failed on every lane. Every DQ edge now settles on ``level_high`` or ``level_low`` past its table, and an aggressor edge on nothing. The ``channel_drift`` test of ``tests/test_model.py`` drives 600 edges and fails on the old rule.

Summer limit
------------

``summer_limit`` was first measured as half the difference of summer E's outputs at the two long-run levels with every DAC at zero (0.257 V at tt). With the DQ device near triode at the levels, the open outputs run further than the trim has to pull them back, so the model's level sweep needed 130 codes at each level, against 109 and 102 for the transistor summer in the ``offset`` bench's nominal case at tt, and every training stopped in the trim step. A sweep that balanced the outputs with an ideal differential current and scaled it by the transresistance at Vref gave 0.383 V, further still, because an ideal current between the outputs does not load them as the trim DAC does. The limit is now read from the transistor trim DAC itself: the summer's transfer is swept again at trim codes of magnitude 64 to 127, and the codes whose zero crossings lie at the two levels set it (0.204 V at tt, about 103 codes).

Reach
-----

``channel_reach`` first multiplied the post-cursors alone, which also moved the long-run levels. At a reach of 4 the levels already lay beyond the trim's range, so a channel beyond the equaliser's reach stopped in the trim step rather than in the steps that judge the eye. The step response is now scaled back to its own swing after the post-cursors are scaled, as a lossier channel keeps its levels.

Resuming the sample clock
-------------------------

The first pausing sample clock resumed with ``#0`` when the event that woke it fell exactly on a sample instant, as a code change on a ``clk`` edge does. Verilator then raised ``tick`` without the channel of the model tests seeing a rising edge, because that channel is clocked by a signal assigned from ``tick``, and its next sample stopped on the assertion on the order of samples (``lane_prbs7`` with ``+pause_idle``). The clock now skips the delay when it is zero and raises ``tick`` at once. ``test_pause_keeps_every_bit`` covers it.


Simulation speed
----------------

The lanes of the model no longer run on the tick of the sample clock. Each lane hands its channel, two summers and three slicers to the clock as one block, and the clock steps every block up to the present whenever a process of the model is about to read or change one: an edge of DQ or the aggressor, a change of a DAC code or decision, a clock edge at a slicer and the decision after it, and once a UI to keep the sample count current. The simulator therefore wakes at the events of the read path rather than twice a sample. The clock keeps the instants of its edges in femtoseconds and rounds each one exactly as a clock that waits for it would round its delay, and it pauses and resumes by the same rule as before. A run of whole samples that no pause can cut short is stepped one block at a time, with the samples passed from block to block in arrays, because Verilator counts references atomically on every call through a class handle, and such a call cost more than a sample. Blocks outside a lane, as in the model tests, still run on ``tick``, and the clock then drives it at every edge.

Note that a lane's ``pad`` output now keeps its level of time zero, since the samples pass between the blocks inside the lane. A testbench that needs the pad samples uses a channel of its own, as the model tests do.

Smaller changes add to this. The strobe path carries each pad crossing through the gate, the insertion delay, the delay line and the deskew in one process, and the deserialiser watches both of its clocks in one process, which saves each lane three forks at every strobe edge and six of the triggers that the simulator tests at every step. The channel interpolates an edge with one fraction for all its samples once the edge lies more than 1024 samples past time zero, where every difference between a sample and the edge is exact, so the result is the same to the bit. The logic bench builds with ``-O2``, which runs the new model about a quarter faster than ``-O1``.

Every case of the logic bench prints the same lines as before, sample counts included. A hash over every pad sample, summer output, slicer decision, strobe edge and DAC change, added for the comparison to copies of both versions, agreed in all three cases, and the one-lane LMS bench prints the same lines for both of its channels.

================================  ==============  =============  ========
Run                               Before (CPU s)  After (CPU s)  Speed-up
================================  ==============  =============  ========
``unreachable``                   63.5            34.1           1.9
``train``                         151.8           84.8           1.8
``preamble``                      140.9           76.9           1.8
LMS bench, both channels          8.1             3.4            2.4
Build of the logic bench          83 (45 s wall)  136 (71 s wall)
================================  ==============  =============  ========

The cases ran one at a time on one core with the committed typical parameters and ``+pause_idle``, the build with two jobs, before on commit 9f873c4 and after on the commit that added this section, on a machine shared with other work, so a figure can vary by about a tenth from run to run. The LMS bench kept its own build options.
