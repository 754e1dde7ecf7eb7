Front-end notes
===============

These notes cover the analog front end of each DQ slicer: the bias block, the summer, the tap DACs and the trim DAC. They give the design as it stands, the figures of the ``summer``, ``tap1`` and ``trimstep`` testbenches, and the failures met on the way.

Summer
------

The summer is a p-channel slvt pair (48 fins a side) on one pmos_lvt tail of 98 fins from ``vbp``, about 270 µA at tt. The pair has no degeneration. Each output has a load of 3.9 kohm to ``vss``, a floor sink of 4 nmos_lvt fins on ``vbn`` (5 µA) and a controlled nmos_lvt sink of 40 fins. The common-mode loop senses the output midpoint through two 100 kohm resistors and compares it with ``vcm_ref`` in a five-transistor amplifier (10 µA tail) whose output ``vctl`` drives the controlled sinks. The DQ device drains into ``outn``, so ``outp - outn`` rises with ``dq - vref``.

The amplifier's inputs are single slvt fins. They run at a high source-gate voltage, which lifts their common source and lets ``vctl`` reach the sink current that full-scale codes need.

At DQ = Vref - 90 mV the DQ device has its gate near 24 mV and its drain near 0.19 V, which puts it at the edge of triode at ss. Its output conductance there (0.65 mS at ss in an operating point run) is larger than that of the load, and it sets the gain at that point. A source resistor would lower the DQ device's source and push it further into triode, so the pair has none.

Tap DACs and trim DAC
---------------------

Each DAC bit is one pmos_lvt source on its ``vbp`` line, with a select switch to a shared node ``selected`` and a dump switch to ``vss``. In tap one the dump switches are a quarter of the select switches or smaller, and each source drain has a capacitor to ``vdd`` that holds it while a decision swaps the outputs (Bias line decoupling, section Tap-one sources). A bit whose magnitude is 0 dumps its current, so a DAC at code 0 adds nothing to the summer outputs and the sinks carry only the current that the codes ask for. The common-mode loop absorbs the change of total current from code to code.

In a tap DAC the static sign picks one of two steering nodes, and the decision pair on that node steers the current to an output. With ``sign`` = 0 and ``d`` = 1 the current goes to ``outn``. The trim DAC has no decision, and its sign switch sends the current to ``outp`` for ``sign`` = 0. Both the sign and the decision are in the current path.

At code 0 the nodes behind the decision devices float near the output voltage. An slvt device with its gate at 0 V conducts there and shows the node to the output, while an lvt device stays nearly off. The select switches, the small DAC's decision devices and the trim's sign switches are lvt for that reason. Tap one needs slvt switches to pass its full current within the headroom at ss.

.. list-table::
   :header-rows: 1

   * - Cell
     - Use
     - LSB
     - Sources
     - Sign switches
     - Decision pair
   * - ``tap_dac``
     - tap one
     - 6.25 µA
     - 4 fins a unit, 1.56 µA a fin
     - slvt, 16 fins
     - slvt, 12 fins
   * - ``tap_dac_small``
     - taps two to four
     - 2.08 µA
     - 1 fin a unit
     - slvt, 4 fins
     - lvt, 3 fins
   * - ``trim_dac``
     - trim, 7 bits
     - 1.88 µA
     - 1 fin a unit
     - lvt, 12 fins
     -

Trim DAC settling
-----------------

The trim DAC changes code during training, and the next decision of its slicer can follow a change by as little as 140 ps, so a step must settle within one or two clock periods. Three details of the cell serve this.

The current sources take their gates from a local line ``vbp_local`` and not from ``vbp_trim``. Both trim DACs share ``vbp_trim``, which the bias block holds with a 2-fin diode at 3.75 µA. A code change moves the drains of the sources, and their drain capacitance kicks the gate line. On ``vbp_trim`` the kick recovered over about 300 ps at ss and reached the other DAC as well. The local line is a 5-fin pmos_lvt diode at 1.88 µA a fin (about 9 µA), fed from a stacked 2-fin copy of ``vbp_trim`` through a stacked 1:5 nmos_lvt mirror. The stacking keeps the LSB within 2 % of a source on ``vbp_trim`` at every corner, where single devices gave 2 to 10 % more. The local line has its own 0.5 pF to ``vdd``.

Each bit drives its select switch from ``magb`` and its dump switch from ``magd``, a second inverter behind ``magb``. A bit being selected therefore closes its select switch before its dump switch opens. A bit being released opens its select switch one inverter delay before its dump switch closes, and the local line takes that kick. With the dump switch driven from ``mag`` directly, the source of bit 6 rose to 0.62 V for about 20 ps after a change, and ``vbp_trim`` moved by 30 mV. The inverters of bits 4 to 6 have 2 and 4 fins.

The dump switches are smaller than the select switches (10, 5 and 3 fins for bits 6, 5 and 4, one fin below), so that a dumped source sits near the level it takes when selected. At ss the source of bit 6 sits at 0.49 V dumped and 0.52 V selected at code -64, where a 32-fin dump switch left it at 0.35 V.

The local line costs about 11 µA a DAC from ``vdd``, about 22 µA for the two trim DACs (15 µW at tt). A DAC at code 0 still puts no current on the summer outputs.

Bias lines
----------

The 20 µA reference from the testbench runs through a 4-fin pmos_lvt diode at ``iref``. A 1-fin copy feeds the nmos_lvt diode ``vbn`` of 4 fins (1.25 µA a fin), and n-channel mirrors of it set the current in each pmos_lvt diode below. ``vbn`` also biases the summer's floor sinks. Every line but ``vbp_rx`` has a capacitor to its rail, which Bias line decoupling describes with the figures it was sized by.

.. list-table::
   :header-rows: 1

   * - Line
     - Definition
     - Current in the bias block
   * - ``vbp_rx``, ``vbp_err``
     - 5 µA in one pmos_lvt fin
     - 5 µA each
   * - ``vbp_sum``
     - 2.5 µA in one pmos_lvt fin (summer tail and loop tail)
     - 2.5 µA
   * - ``vbp_tap1``
     - 1.56 µA in one pmos_lvt fin (a quarter of a tap-one LSB)
     - 6.25 µA
   * - ``vbp_tap``
     - 2.08 µA in one pmos_lvt fin (an LSB of taps two to four)
     - 6.25 µA
   * - ``vbp_trim``
     - 1.88 µA in one pmos_lvt fin (a trim LSB)
     - 3.75 µA
   * - ``vbn``
     - 1.25 µA in one nmos_lvt fin
     - 5 µA
   * - ``vcm_ref``
     - 0.271 of ``vdd`` from a resistor divider, 0.19 V at 0.7 V
     - 0.3 µA

Ports
-----

.. list-table::
   :header-rows: 1

   * - Block
     - Ports
   * - ``bias``
     - iref vbp_sum vbp_tap1 vbp_tap vbp_trim vbp_err vbp_rx vbn vcm_ref vdd vss
   * - ``summer``
     - dq vref outp outn vbp vbn vcm_ref vdd vss
   * - ``tap_dac``, ``tap_dac_small``
     - outp outn d db sign mag_0 mag_1 mag_2 mag_3 mag_4 vbp vdd vss
   * - ``trim_dac``
     - outp outn sign mag_0 mag_1 mag_2 mag_3 mag_4 mag_5 mag_6 vbp vdd vss

Testbenches
-----------

The testbenches hold the bias block with its 20 µA reference, one summer, tap one on ``vbp_tap1``, three small DACs on ``vbp_tap`` and one trim DAC. Vref comes from 114 mV through 50 ohm with 1 pF. The summer is loaded as summer E in the slice: each output drives slicer E and the error slicer (code 0), each into its SR latch, with a wire load on every net. The slicers take ``ckb_e`` from a clock generator driven through 200 ohm by a 4 GHz source with 20 ps edges. At time zero the clock source is low, and both slicers are in reset for the operating points, the DC sweeps and the AC runs, as they are while the summer settles for its next sample. A run that the notes call strobe-stopped keeps the clock source low throughout.

The ``summer`` testbench takes DQ from the bench DRAM driver through the pad and termination. Outside the step run the driver's pull-up leg alone holds the pad at the requested level. Summer O shares DQ and ``vbp_sum`` with summer E, so a DQ edge kicks the line with both tails as in the slice. The testbench walks each DAC through every code, one code each 62.5 ps with the strobe stopped, for both signs, both decisions and the other DACs at zero and at full scale in the same sign and decision. At DQ = Vref the circuit is its own mirror image with the outputs swapped, so a setting that sends every current to the other output repeats one already walked and is left out (640 codes). Taps three and four are the cell of tap two on the same nets, so tap two is swept for them. Each code is read once, 8 ps before its slot ends. Five runs of 1 ns with the strobe running, one with every code at zero and one with every DAC at full scale for each sign and decision, read the common mode at the same phases, two of the four reads in a strobe period falling just before slicer E samples or resets. The largest excursion of the common mode in these runs, kickback spikes included, is printed as ``cm_kick_peak_mv``. The tap-one code that cancels DQ = Vref ± 90 mV is found by a binary search on operating points, and the gain is the slope over ±1 mV of DQ there. The time constant comes from the -3 dB corner of the differential output impedance, read at those two points and at DQ = Vref with every code at zero. The DQ step run is described in Bias line decoupling, section Testbenches.

The ``trimstep`` testbench holds the same circuit with the trim DAC under test and DQ from a source through 40 ohm. It finds the DQ level of the zero crossing of summer E from DC sweeps of DQ in 1 mV steps at codes 0, ±1, ±63, ±64, ±126 and ±127, each over 90 mV around the crossing that 1.2 mV a code predicts, and over the whole range from -0.12 to 0.36 V when that window holds none. It takes the range and the steps referred to DQ from them. It then holds DQ at the high level of the trim pattern (``vddq`` × 40/88) and steps the code through 0, -64, 0, -63, -64, +127 and -127, one code each 1.25 ns, each code landing 150 ps after a clock source edge as at a stop of the ``offset`` testbench. The settling error of each step is summer E's output 250 ps after the step less its value 750 ps later, 250 ps before the next step and at the same phase of the strobe. The LSB at the output is the settled step from -63 to -64. The same run is repeated with an ideal DAC of 1.88 µA a code (behavioural current sources) in place of the trim DAC, which shows the summer's own response.

Both testbenches set every code, sign, decision, DQ level and the strobe through deck parameters, which the control section changes with ``alterparam`` and ``reset`` before each analysis. The same parameters give each DAC its start state (``negative`` and ``magnitude``) at time zero, where the walk's counter is at code zero. Summer E's sinks carry the DAC current as well as the tail, so with every other DAC at full code its loop's control voltage lies up to 0.11 V above the cell's guess, and the direct iteration failed from there. The ``summer`` testbench therefore guesses it from the DACs' total current. At commit a857c33 neither testbench steps at tt, ss or ff, where the old decks went through gmin stepping 31 times a corner (``summer``) and 10 times (``trimstep``). Every printed figure is unchanged except ``gain_min`` (2.05473 to 2.05493 at tt, 2.23733 to 2.2385 at ff), ``trimstep``'s ``step_max_mv`` and ``step_min_mv`` (less than 0.1 µV) and some of its crossings (up to 7 µV at ff). The Newton iteration stops within ngspice's default tolerances, where two solutions at the same DQ differed by 16 µV at summer E's output at ff, and ``gain_min`` is a difference of two of them 2 mV of DQ apart. With reltol 3e-5 and vntol 0.01 µV the new deck gives 2.062, 1.336 and 2.246 at tt, ss and ff, so the gain is resolved to about 0.01 either way. In runs of the same session the ``summer`` testbench took 215, 184 and 184 CPU seconds at tt, ss and ff against 319, 249 and 349, and the DC sweeps of ``trimstep`` 10, 9 and 11 s against 34, 27 and 33 s.

The ``tap1`` testbench takes DQ from a source through 40 ohm and drives the decision from an SR latch, as latch O drives tap one of summer E, with the history and nibble flops on its q output. The latch's set and reset come through inverter pairs, and outside the toggle run one of them is held high. The testbench finds the DQ level of the zero crossing with ``d`` low and high at full code, and takes half the difference as the range. It then counts tap one through every code in each sign at DQ = Vref, one code each 250 ps with the strobe stopped, and refers each output step to DQ by the ratio of range to output at full code. Each code is read 12 ps before the counter's next edge. The toggle run is described in Bias line decoupling, section Testbenches.

Results
-------

The figures below were printed by ``signoff sim signoff/readpath.toml BENCH --corner CORNER`` on the schematic at commit 9c91b41.

.. list-table:: Testbench ``summer``
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - ``cm_dev_max_mv``
     - 20.2
     - 23.2
     - 24.8
     - 30
   * - ``cm_kick_peak_mv``
     - 53.7
     - 50.8
     - 54.3
     -
   * - ``gain_min``
     - 2.14
     - 1.37
     - 2.34
     - 2
   * - ``tau_ps``
     - 9.5
     - 10.6
     - 8.6
     - 11 at ss
   * - ``tail_ua``
     - 269
     - 261
     - 294
     - 300
   * - ``idd_ua`` (summer with its five DACs)
     - 986
     - 953
     - 1081
     -
   * - ``bias_idd_ua`` (with the 20 µA reference)
     - 56.9
     - 56.0
     - 59.2
     - 60

The gain is lowest at DQ = Vref - 90 mV at every corner (2.14 at tt with tap-one code 26, 1.37 at ss with code 22, 2.34 at ff with code 29). At DQ = Vref with every code at zero it is 4.26 at tt and 2.78 at ss, and the time constant is largest there.

.. list-table:: Testbench ``tap1``
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - ``range_positive_mv``
     - 101.6
     - 105.3
     - 96.2
     - 90 at ss
   * - ``range_negative_mv``
     - 101.6
     - 105.3
     - 96.2
     - 90 at ss
   * - ``tap1_monotonic``
     - 1
     - 1
     - 1
     - 1
   * - ``tap1_lsb_max_mv``
     - 6.72
     - 8.15
     - 5.90
     -

With the trim DAC of commit 6067d17 the ``summer`` testbench at ss printed ``cm_dev_max_mv`` 23.2, ``gain_min`` 1.365, ``tau_ps`` 10.68, ``tail_ua`` 260.6, ``idd_ua`` 937.0 and ``bias_idd_ua`` 56.0, and the ``tap1`` testbench at ss printed 105.25 mV in both signs, ``tap1_monotonic`` 1 and ``tap1_lsb_max_mv`` 8.14. Each row stands as it did at commit 9c91b41. The typical and fast corners of these two testbenches were not run again.

At commit 3e917a5 the ``tap1`` testbench sets tap one's code, sign and decision through parameters, so every analysis converges without gmin stepping. ``signoff sim`` runs of that testbench and of the one of commit a6c90d7 gave the same figures at tt and ff except ``dac_toggle_pct`` (0.784124 against 0.784125 at tt, 0.337191 against 0.337295 at ff). At ss the new testbench gave 105.120 and 105.118 mV against 105.052 and 105.050 mV, ``tap1_lsb_max_mv`` 9.835 against 9.829 and ``dac_toggle_pct`` 1.66054 against 1.66071. The old operating points, reached by gmin stepping, left the history and nibble flops at their metastable point in the code sweep of sign 1 and in the toggle run at every corner. In the first DC sweep at ss (sign 0, decision 0) latch E and the error latch sat there as well, with ``q`` at 0.36 V, and the summer outputs differed by up to 0.16 mV. Both zero crossings near DQ = 0 V moved by 0.14 mV. The testbench now starts these cells in the states of its nodesets. The path from them to the summer outputs was not traced.

The trim DAC figures below were printed by ``signoff sim signoff/readpath.toml trimstep --corner CORNER`` at commit 6067d17. The columns marked "before" come from the same deck run outside sign-off on the trim DAC of commit 76cec60, with everything else unchanged. Settling errors are signed, in mV at summer E's output, and the LSB is the settled output step from -63 to -64 at the high level.

.. list-table:: Testbench ``trimstep``
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - tt before
     - ss before
     - ff before
     - Limit
   * - ``range_positive_mv``
     - 152.4
     - 177.3
     - 142.2
     - 155.9
     - 177.5
     - 141.8
     - 130
   * - ``range_negative_mv``
     - 135.5
     - 135.2
     - 134.6
     - 138.3
     - 135.3
     - 134.2
     - 130
   * - ``step_max_mv``
     - 1.78
     - 1.56
     - 1.99
     - 1.86
     - 1.57
     - 1.98
     -
   * - ``lsb_out_mv``
     - 3.15
     - 2.70
     - 3.01
     - 3.23
     - 2.70
     - 3.00
     -
   * - ``settle_0_to_m64_mv``
     - 1.80
     - 2.28
     - 1.85
     - 4.99
     - 6.03
     - 3.94
     -
   * - ``settle_m64_to_0_mv``
     - -0.86
     - -4.42
     - 0.25
     - -0.74
     - -4.18
     - 0.31
     -
   * - ``settle_m63_to_m64_mv``
     - -0.15
     - -0.16
     - -0.07
     - -1.78
     - -1.12
     - -1.42
     -
   * - ``settle_p127_to_m127_mv``
     - 3.73
     - 3.38
     - 4.51
     - -1.17
     - 2.30
     - -5.43
     -
   * - ``settle_carry_lsb``
     - 0.048
     - 0.058
     - 0.022
     - 0.55
     - 0.42
     - 0.47
     - 0.25
   * - ``settle_worst_lsb``
     - 1.18
     - 1.64
     - 1.50
     - 1.55
     - 2.23
     - 1.81
     -
   * - ``ideal_0_to_m64_mv``
     - 1.32
     - 2.33
     - 1.07
     -
     -
     -
     -
   * - ``ideal_m64_to_0_mv``
     - -0.27
     - -3.49
     - 0.41
     -
     -
     -
     -
   * - ``ideal_m63_to_m64_mv``
     - 0.02
     - 0.03
     - 0.02
     -
     -
     -
     -
   * - ``ideal_p127_to_m127_mv``
     - 6.08
     - 6.93
     - 6.64
     -
     -
     -
     -

The step from -63 to -64, which moves every bit but changes the current by one LSB, now settles within a twentieth of an LSB in 250 ps at every corner, against about half an LSB before. After a change of 64 codes or more summer E is still 1 to 1.6 LSBs off at 250 ps. The ideal DAC leaves errors of the same size or larger, so what is left is the summer's own response to the change of the DAC's total current (its common-mode loop settles with a time constant of about 100 ps at ss), and not the trim DAC. The smallest steps referred to DQ are 0.99, 0.68 and 0.92 mV at tt, ss and ff, so no measured pair of codes is out of order.

The DAC weights below come from operating points at commit 9c91b41 outside sign-off, on the same cells and loads with DQ = Vref and both slicers in reset (gain 4.26 at tt there). The full scale is the DQ offset that each DAC at full code cancels, from a DC sweep of DQ at each corner.

.. list-table::
   :header-rows: 1

   * - DAC
     - Step at the output, code 0 to 1
     - Referred to DQ near code 0
     - Full scale referred to DQ (tt, ss, ff)
   * - Tap one
     - 15.2 mV
     - 3.56 mV
     - 101.6, 105.3, 96.2 mV (``tap1`` testbench)
   * - Taps two to four
     - 5.21 mV
     - 1.22 mV
     - 24.4, 23.9, 25.1 mV
   * - Trim (sign 0)
     - 4.80 mV
     - 1.13 mV
     - 156, 177, 142 mV

The output steps shrink toward full scale because the pair and the DAC devices run out of headroom, so every weight referred to DQ grows there.

Each summer with its five DACs draws 986 µA at tt (0.69 mW), so the two summers with their DACs draw about 1.38 mW against the 1.40 mW that the budget gives the summers and every DAC, the error DAC included.

The earlier ``loop`` testbench, which fired slicer O from an ideal source, printed ``tap1_settle_ps`` = 53.9 at ss with this summer at commit 9c91b41 (limit 125). The present ``loop`` testbench, which drives each slicer from its own summer at 2 to 3.5 mV, finds no clean decision on this summer, because the slicers' kickback at full tap-one code is differential (see the decision notes).

Figures of commit 7c99e20
-------------------------

The testbenches were changed at commit 87fc9dc (DQ from the bench driver, codes walked with the strobe stopped, tap one's decision from a latch, the trim steps every 1.25 ns) and the bias lines and tap one at commit 7c99e20. The figures below were printed by ``signoff sim signoff/readpath.toml BENCH --corner CORNER`` at commit 7c99e20, and the columns marked "before" by the testbenches of commit 87fc9dc on the cells of commit 2d4aa43.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - tt before
     - ss before
     - ff before
     - Limit
   * - ``summer.cm_dev_max_mv``
     - 22.6
     - 26.5
     - 22.2
     - 18.8
     - 22.2
     - 22.2
     - 30
   * - ``summer.cm_kick_peak_mv``
     - 50.9
     - 47.5
     - 52.0
     - 50.5
     - 47.1
     - 51.5
     -
   * - ``summer.gain_min``
     - 2.05
     - 1.33
     - 2.24
     - 2.05
     - 1.33
     - 2.24
     - 2
   * - ``summer.tau_ps``
     - 9.30
     - 10.61
     - 8.35
     - 9.31
     - 10.62
     - 8.26
     - 11 at ss
   * - ``summer.tail_ua``
     - 269
     - 261
     - 294
     - 269
     - 261
     - 294
     - 300
   * - ``summer.idd_ua``
     - 946
     - 878
     - 1049
     - 976
     - 937
     - 1076
     -
   * - ``summer.bias_idd_ua``
     - 56.9
     - 56.0
     - 59.2
     - 56.9
     - 56.0
     - 59.2
     - 60
   * - ``tap1.range_positive_mv``
     - 101.6
     - 105.1
     - 96.1
     - 101.6
     - 105.1
     - 96.1
     - 90 at ss
   * - ``tap1.tap1_monotonic``
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - ``tap1.tap1_lsb_max_mv``
     - 7.36
     - 9.83
     - 5.55
     - 6.41
     - 7.90
     - 5.54
     -
   * - ``trimstep.range_positive_mv``
     - 152.1
     - 176.4
     - 142.0
     -
     -
     -
     - 130
   * - ``trimstep.range_negative_mv``
     - 135.5
     - 135.1
     - 134.6
     -
     -
     -
     - 130
   * - ``trimstep.step_max_mv``
     - 1.77
     - 1.56
     - 1.99
     -
     -
     -
     -
   * - ``trimstep.settle_carry_lsb``
     - 0.0045
     - 0.0048
     - 0.0055
     -
     -
     -
     - 0.25
   * - ``trimstep.settle_worst_lsb``
     - 0.42
     - 1.64
     - 0.12
     -
     -
     -
     -

Against the old testbench (commit 9c91b41, strobe running through every code) the common mode at ss and ff reads about 1 mV lower before the change of cells, because only the five strobe runs now read the kick's residue. The change of tap one then raised it by up to 4 mV. When a bit is newly selected its source-drain capacitor shares charge with ``selected``, and the walk, which reads 55 ps after each code, sees that at codes 4, 8 and 16. ``tap1_lsb_max_mv`` grew for the same reason at the carries, 238 ps after the code change. ``idd_ua`` fell by 3 %, because the smaller dump switches of tap one pass less current while a bit is dumped. The trim steps settle within 0.42, 1.64 and 0.12 LSB at tt, ss and ff, against 1.18, 1.64 and 1.50 at commit 6067d17. The new schedule alone gives the old errors on the old cells (0.042 LSB for the carry and 1.10 LSB at worst at tt, a run outside sign-off), so the gain at tt and ff comes from the held bias lines. The ideal DAC's errors fell with them.

Open items
----------

The gain at DQ = Vref - 90 mV misses 2 at ss (1.37). At that point the DQ device is at the edge of triode, and its output conductance alone exceeds that of the load. In an operating point run at ss outside sign-off it came to 0.65 mS against a transconductance of 1.3 mS, which with the summer's other conductances limits the gain at ss to about 1.7 even with no load resistor, while the time constant at DQ = Vref, where the DQ device is saturated, already uses the 11 ps budget. The attempts are listed under Gain at ss.

Taps two to four reach about ±25 mV referred to DQ against ±32 mV. Their decision devices are lvt and small to keep capacitance off the outputs, and at full scale they starve the current sources of headroom.

The trim steps referred to DQ exceed the 1.5 mV of the block table at two places. Near code 0 at ss the step is 1.56 mV, because the summer's transconductance at DQ = Vref is lower there, and near full scale at tt and ff it is 1.78 and 1.99 mV, where the pair compresses. The trim DAC of commit 76cec60 gave the same (1.57, 1.86 and 1.98 mV). A smaller LSB would take the negative range at ss (135.2 mV) below 130 mV, so the two rows cannot both be met with this summer. ``step_max_mv`` is taken over the pairs of codes listed under Testbenches, not over every code.

The trim does not settle to a quarter of an LSB within 250 ps after changes of 64 codes or more (``settle_worst_lsb`` 1.18 to 1.64). The remaining error is summer E's common-mode response to the change of the DAC's total current, which an ideal DAC shows too. The DAC could only avoid it by keeping its total current constant, that is by putting the current of its idle bits on both outputs, which would load the summer outputs at code 0 as in the first revision (see the design failures). The ``offset`` testbench therefore holds each code for two decisions, and for three after a change of more than 32 codes.

The kickback of slicer E and the error slicer moves the output common mode by up to 54 mV for a few picoseconds after each clock edge (``cm_kick_peak_mv``). It settles within about 30 ps, before the next sample.

Design failures
---------------

The first tap DAC decoded sign and magnitude with NAND gates into three switches a half cell. A DC operating point of the whole summer needed gmin stepping after every code change (2 to 3 s a point), so a sweep of 2048 codes could not run as DC operating points. The DAC now has one inverter a bit and a sign switch in series, and the common-mode sweep runs as a transient with a code counter.

The first decision switches were n-channel devices in triode at the outputs, 16 fins each, and the differential output capacitance came to about 17 fF. They were replaced by p-channel switches.

Raising the tap-one current by 40 % moved the range at tt only from 75 to 79 mV, because the pair was fully steered. A 300 ohm degeneration resistor then brought the range to 101 mV at tt, at the cost of gain. The resistor has since been removed, because with a tap DAC of enough current the undegenerated pair reaches the range and keeps more gain at DQ = Vref - 90 mV.

Tap one was not monotonic at ss at codes 24 and 28 when the shared node pressed the largest half cells out of saturation. Every code switch was then sized to carry the same current a fin.

With the controlled sinks at 12 fins the common-mode amplifier ran out of output range at ss, and the gain fell to 0.6. The controlled sinks went to 32 fins.

At ff the summer tail reached 313 µA with 104 fins, over the 300 µA limit, because the tail runs at a larger drain voltage than the bias diode. The tail now has 98 fins (269 µA at tt).

In the first revision every DAC put the current of its idle bits on both outputs, and taps two to four used the tap-one DAC with 10-fin switch pairs. The output node carried about 13 fF against 4.15 fF of slicer and wire load, and the fixed sinks that carried the idle current lowered the output resistance to about 1 kohm. The gain was 0.66 and the time constant 16.7 ps at ss. Idle bits now dump to ``vss``, taps two to four have their own small DAC, and the output capacitance at ss is about 5.5 fF, of which about 1.7 fF is tap one and 0.56 fF each small DAC (AC runs at 2 GHz outside sign-off, every code at zero).

An operating point run at ss showed a DAC at code 0 adding 0.5 to 0.6 fF to each output although its switches carried no current. The nodes behind its decision devices float near the output voltage, and slvt devices with their gates at 0 V conduct there. The switches that face floating nodes are now lvt where the headroom allows.

With larger tap-one switches (24-fin sign switches, 16-fin decision devices and select switches of half the source width) tap one reached 140 mV at ss, but the time constant at ss rose to 13.0 ps. The switches went back to 16 and 12 fins with select switches a quarter of the source width, which gives 102.5 mV at ss.

The first tap-one code sweep with real slicers failed its monotonic check at code 31 at every corner. Each code was read 2 ps before the counter's next edge, while the counter's 10 ps edges were already moving, and the reads fell at different phases of the strobe. Each code is now read 12 ps before the edge, once a strobe period at a fixed phase, and the tap-one sources have 4 fins a unit for headroom at ss.

With real slicers the summer's transient stopped at the first strobe edge with too small a time step (node ``iref``) at a 5 ps step ceiling. The ceiling is 3 ps.

With real slicers the common mode of the summer output jumps by about +20 mV when slicer E starts to evaluate and by about -35 mV when it resets, and settles within about 30 ps (tt, code 0). A common-mode sweep read every 30 ps caught these spikes in some slots and gave 39 mV at tt and 42 mV at ss. The sweep now reads each code away from the clock edges, and the spikes are printed on their own as ``cm_kick_peak_mv``.

The first common-mode reference of this revision was 0.185 V at tt, to offset the loop's error at large tap currents. It follows ``vdd`` to 0.176 V at ss, and with the kickback the sweep read 42 mV low there. At 0.2 V (2/7 of ``vdd``) the sweep read 32.4 mV high at ff, with every DAC at full scale in one sign, where the loop settles about 25 mV above ``vcm_ref``. The reference is now 0.19 V at tt, 0.18 V at ss and 0.2 V at ff.

The trim DAC of commit 76cec60 left summer E 5 mV from its settled value 200 ps after a step from code 0 to -64 at ss, and the offset testbench had to hold each code for up to 1.5 ns. In a transient of the ``trimstep`` circuit the dump switch of bit 6 opened one inverter delay before its select switch closed, which drove the source to 0.62 V, and the source drains kicked ``vbp_trim`` by 20 to 47 mV, which then recovered over about 300 ps. With ``vbp_trim`` replaced by an ideal source the error at 250 ps fell from 6.0 to 2.0 mV. The dump switches now open after the select switches close, dumped sources sit near their selected level, and each trim DAC has its own stronger bias diode. A first local mirror of single devices gave an LSB 2 to 10 % above the previous one and a full-scale step of 5.6 mV referred to DQ at ff, so its devices are now stacked.

Gain at ss
----------

.. list-table:: Attempts on ``summer.gain_min`` at ss
   :header-rows: 1

   * - Attempt
     - Run
     - Gain at ss
     - Time constant at ss
   * - 300 ohm degeneration, 1.7 kohm loads, 64-fin fixed sinks, idle DAC current on the outputs
     - ``summer`` testbench at db4160d
     - 0.66
     - 16.7 ps
   * - No degeneration, idle bits dumped, 5 kohm loads, ``vcm_ref`` at 0.175, 0.165 and 0.155 V
     - operating points and AC runs outside sign-off, ideal bias lines
     - 1.40, 1.46, 1.50
     - 7.5 to 8.4 ps (smaller DACs, ranges short)
   * - As above with 6.2 kohm loads and ``vcm_ref`` at 0.18 V
     - same
     - 1.40
     - 11.9 ps
   * - 4.5 kohm loads, ``vcm_ref`` at 0.2 V
     - ``summer`` testbench at 26ad626
     - 1.28
     - 10.9 ps
   * - 4.5 kohm loads, ``vcm_ref`` at 0.19 V
     - ``summer`` testbench at 9c91b41
     - 1.37
     - 10.6 ps
   * - This revision, 3.9 kohm loads for the slicers' kick cancellation (decision notes)
     - ``summer`` testbench at aa0164e
     - 1.33
     - 10.6 ps
