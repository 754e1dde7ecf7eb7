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

