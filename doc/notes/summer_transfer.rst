Summer transfer at the long-run levels
======================================

The offset trim sets each slicer midway between the two trim codes at which its count steps on a long-run pattern (see the offset notes). At each step the trim current cancels the summer's output at one level, so the outputs are balanced there, and the midway code cancels the mean of the two output currents. The trimmed slicer therefore flips where the summer's output current equals that mean. This lands on the midpoint of the levels only when the pair's transfer is odd about its balance point over the whole swing, from the low level (0 V) to the high level (227 mV at tt, 216 mV at ss, 239 mV at ff).

The ``trimdc`` testbench measures this on the summer alone. It holds both outputs at ``vcm_ref`` with voltage-controlled sources, as the trim and the common-mode loop hold them at a step, sweeps DQ from the low to the high level in 400 steps with Vref at 114 mV, and reads the difference of the two output currents. It runs with no mismatch and with +10 mV and -10 mV of ``delvtrand`` on the DQ device, and prints:

=============================  ===================================================================
Figure                         Meaning
=============================  ===================================================================
``midway_residual_mv``         DQ level at which the output current equals the mean of its values at
                               the two levels, less the midpoint of the levels, with no mismatch
``midway_residual_worst_mv``   largest magnitude of that residual over the three cases
``offset_cancelled_pct``       part of a summer input offset that the midway rule removes, from the
                               residuals at +10 mV and -10 mV
=============================  ===================================================================

Results
-------

Printed by ``signoff sim signoff/readpath.toml trimdc --corner CORNER`` on the schematic at commit e5381e3:

=============================  ========  ========  ========
Figure                         tt        ss        ff
=============================  ========  ========  ========
``midway_residual_mv``         +2.74     +7.04     -1.50
``midway_residual_worst_mv``   6.47      9.24      6.70
``offset_cancelled_pct``       62        78        48
=============================  ========  ========  ========

Two effects add up. The input common mode follows DQ, so at the low level the conducting DQ device has its gate at 0 V and its drain near 0.19 V, at the edge of triode, while at the high level the conducting Vref device has its gate at 114 mV and keeps saturation. This gives the nominal residual, positive at tt and ss. The pair also steers most of its tail current at +-113 mV, so the output currents at the levels carry only part of an input offset, and the midway rule removes 48 to 78 % of it. With +10 mV on the DQ device the summer alone leaves 6.5 to 9.2 mV at DC, before the slicer, the kickback and the trim DAC's own weight add theirs, against the specification's 4 mV.

What was tried
--------------

DC runs of the same circuit outside the testbench, with 24 and 16 fins a side instead of 48 and the outputs held at 0.15 V instead of 0.19 V, lowered the worst case but did not bring it under 4 mV at both tt and ss. These runs were not kept. A narrower pair also lowers the summer's gain, whose slow-corner row is already unmet.

An input-referred trim would remove the dependence, because a shift of the Vref device's gate passes through the same transfer as the offset. It needs the gate to move over the whole trim range of +-130 mV around 114 mV, that is below ground, which a current DAC into a series resistor cannot do, so it is not a change of sizes but of the architecture.
