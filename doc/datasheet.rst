Datasheet
=========

itastrobedfe is the read path of one DQ bit and its DQS strobe for an LPDDR5-style controller PHY at 8 Gb/s, on ASAP7 at 0.7 V ±5 % over 0 to 105 °C. DQ is terminated by 40 ohm to ground and compared with a bench Vref by two summers, one for each of the even and odd StrongARM slicers, which fire on the rising and falling edges of the 4 GHz forwarded strobe. Each summer subtracts four decision-feedback taps. Tap one comes straight from the other slicer's SR latch, and taps two to four come from history flops clocked one UI ahead of the summer that reads them. The slice hands 4-bit nibbles and two error bits to the gearbox at 2 GHz.

Every figure on this page is from the transistor schematics in ngspice (no layout exists), except the logic rows, which come from the training logic on the real-number model. Each table names the run that made it.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 30 12 58

   * - Pin
     - Direction
     - Function
   * - ``dq``, ``dqs_t``, ``dqs_c``
     - in
     - Pads, each with 200 fF of pad and ESD and 40 ohm to ``vss``
   * - ``vref``
     - in
     - Reference for both summers, about 114 mV
   * - ``iref``
     - in
     - 20 uA reference current, sunk to ``vss`` outside the slice
   * - ``gate_en``
     - in
     - Preamble gate enable from the logic, asynchronous
   * - ``tap1_*`` to ``tap4_*``
     - in
     - Tap weights, sign and 5-bit magnitude, shared by both summers
   * - ``trim_e_*``, ``trim_o_*``
     - in
     - Slicer offset and Vref trim, sign and 7-bit magnitude, one for each summer
   * - ``err_*``
     - in
     - Error slicer threshold, sign and 7-bit magnitude
   * - ``rx_*``
     - in
     - DQS receiver offset trim, sign and 5-bit magnitude
   * - ``dly_0`` to ``dly_6``
     - in
     - DQS delay line code
   * - ``dsk_0`` to ``dsk_5``
     - in
     - DQ deskew code
   * - ``nibble_0`` to ``nibble_3``
     - out
     - Four decided bits, earliest in ``nibble_0``. They change on the falling edge of ``nib_clk``
   * - ``err_0``, ``err_1``
     - out
     - Error slicer decisions for the bits in ``nibble_0`` and ``nibble_2``, changing with the nibble
   * - ``nib_clk``
     - out
     - 2 GHz nibble clock. Capture the nibble and error bits on its rising edge
   * - ``vdd``, ``vss``
     - supply
     - 0.7 V core supply and ground

Codes are static CMOS levels. A weight code is sign and magnitude. For a tap, sign 0 subtracts the weight after a decided one.

Training logic
--------------

The byte's training logic (``rtl/byte_training.sv``) runs on the 500 MHz ``clk`` with a 16-bit word a cycle from each of eight DQ bits. A host sets the read latency and pulses ``start``, and the sequencer trains every code of the byte in the order below and ends with ``done``, or with ``fail`` and the cause of the step that failed. Every step has a time-out of its own. The full tables, with reads and time-outs, are in the logic guide (``doc/logic.rst``).

======  ==================================  ===========================================================  =====
Step    Name                                Result                                                       Cause
======  ==================================  ===========================================================  =====
1       Gate                                Opens one 1 ns step before the latest step that passes the   1
                                            whole burst, closes three steps later
2       Level trim                          ``trim_even``, ``trim_odd`` midway between the level steps   2
3       Zero of the error slicer            Starting ``error_threshold``                                 3
4       Coarse strobe                       ``dqs_delay`` at the centre of the clean window              4
5       Sign-sign LMS                       Taps one to four and ``error_threshold``                     5, 6
6       Word alignment                      ``slip`` and ``first_word`` of every bit                     7
7       Fine strobe, duty trim, deskew      ``dqs_trim``, ``dqs_delay``, ``deskew`` from the windows     8
                                            folded onto a circle one UI round
8       Word alignment again                As step 6, when a bit's strobe moved by over half a UI       7
9       Vertical centring                   ``trim_even``, ``trim_odd`` at each slicer's eye centre      9
10      Final count                         Every checker locked with no error                           10
======  ==================================  ===========================================================  =====

Cause 6 is tap one at full scale on any bit. Step 7 takes the delay of each code from the bit weights in registers 0x08 to 0x0E, so load them with the characterised line and deskew of your corner before a start. It trains at every DQ-to-DQS phase, including those where an eye crosses an end of the delay line, and ends with cause 8 when the bits spread wider than the deskew's range. With ``gate_only`` set, a start runs steps 1 and 6 alone on the codes in the registers, for a read latency that has moved. The strobe path's delay follows temperature and supply, and nothing tracks it, so the codes of a training hold only near the temperature and supply at which it ran. Start a full training again after either has moved. A gate-only start does not recentre the strobe.

=======  ==============  =========================================================================
Address  Register        Fields
=======  ==============  =========================================================================
0x00     CONTROL         ``start`` (0), ``clear`` (1), ``read`` (2), ``select`` (4), ``code_override`` (5),
                         ``gate_only`` (6)
0x01     STATUS          ``busy``, ``done``, ``fail`` (2:0), ``timeout`` (3), ``cause`` (7:4), ``locked`` (15:8),
                         ``overflow`` (23:16), ``reading`` (24)
0x02     STROBE          ``dqs_delay`` (6:0), ``dqs_trim`` (13:8)
0x03     READ_TIMING     ``read_latency`` (7:0), gate open step (15:8), gate close step (23:16)
0x04     READ_COMMAND    words (7:0), pattern (9:8), count (31:16)
0x05     READ_COUNT      reads issued
0x08+k   LINE_WEIGHTS    delay of ``dqs_delay`` bits 2k (11:0) and 2k + 1 (27:16) in UI/1024, k from 0 to 3
0x0C+k   DESKEW_WEIGHTS  delay of ``deskew`` bits 2k (11:0) and 2k + 1 (27:16) in UI/1024, k from 0 to 2
0x10+4n  LANE_TRIM       ``trim_even`` (7:0), ``trim_odd`` (15:8), ``error_threshold`` (23:16) of bit n
0x11+4n  LANE_TAPS       taps one to four (5:0, 13:8, 21:16, 29:24) of bit n
0x12+4n  LANE_TIMING     ``deskew`` (5:0), ``slip`` (11:8), ``first_word`` (12) of bit n
0x13+4n  LANE_ERRORS     wrong bits counted by bit n's checker
0x30+n   LANE_WORDS      words checked on bit n
=======  ==============  =========================================================================

Performance
-----------

The table holds every row of the sign-off configuration at the corners at which the whole run named here judged it. It is written by ``doc/results.py`` from that run. Sign-off judges no corner of a row when one of its corners gives no value; such a row shows the figures that its other runs printed, read from their logs, and names the corners that gave none. The locked rows of the specification come first, then the slice's own block and bench rows. Every figure is from the transistor schematics in ngspice, except the logic rows, which come from the logic bench on the real-number model. A missed row, and every part that is not built yet, stands in ``signoff/pending`` with its reason. The error_threshold rows come from the slicer bench, whose error slicers share one clock buffer. The threshold at a code depends on the clock edge, so these are not the slice's thresholds.

The figures are from the whole run that ``bash .ci/run`` made on a fresh clone of main at commit eb24a10 on 2026-12-21, with a read-only copy of the shared folder beside it, HOME unset and CI=true (``signoff run signoff/readpath.toml``, verdict SIGNOFF OPEN, exit 0, 22.5 minutes of sign-off and 27 minutes of ``.ci/run`` on 8 cores, after 451 tests passed and 5 listed misses failed as expected). The planted faults ``tap_sign_copy`` and ``lms_lag`` were caught by ``tap1_range_negative`` and ``lms_failures``. The offset bench printed ``residual_mv`` 7.998 mV at tt and 19.552 mV at ss and stopped at ff with the trim out of range, so ``offset_residual`` is missed at tt and ss and has no figure at ff.

.. results begin

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Status
   * - prbs7_errors_tt
     - ≤ 0 bits
     - 0
     -
     -
     - met on the schematic
   * - prbs7_bits_tt
     - ≥ 127 bits
     - 128
     -
     -
     - met on the schematic
   * - prbs7_errors
     - ≤ 0 bits
     - 0
     - 0
     - 0
     - met on the schematic
   * - prbs7_bits
     - ≥ 127 bits
     - 128
     - 128
     - 128
     - met on the schematic
   * - eye_dfe
     - ≥ 60 mV
     -
     - 178.7
     -
     - met on the schematic
   * - energy
     - ≤ 0.8 pJ/bit
     - 0.2998
     -
     -
     - met on the schematic
   * - energy_stretch
     - ≤ 0.45 pJ/bit (stretch)
     - 0.2998
     -
     -
     - met on the schematic (stretch)
   * - model_eye_pad
     - ≤ 20 %
     -
     -
     -
     - not measured
   * - model_eye_dfe
     - ≤ 20 %
     -
     -
     -
     - not measured
   * - model_prbs15_errors
     - ≤ 0 bits
     -
     -
     -
     - not measured
   * - model_prbs15_bits
     - ≥ 32767 bits
     -
     -
     -
     - not measured
   * - timing_margin_stretch
     - ≥ 0.25 UI (stretch)
     -
     -
     -
     - not measured (stretch)
   * - offset_residual
     - ≤ 4 mV
     - 7.998
     - 19.55
     -
     - missed on the schematic at tt and ss; the ff run gave no figure
   * - tap1_range_positive
     - ≥ 90 mV
     -
     - 105.1
     -
     - met on the schematic
   * - tap1_range_negative
     - ≥ 90 mV
     -
     - 105.1
     -
     - met on the schematic
   * - tap1_settle
     - ≤ 125 ps
     -
     - 63.47
     -
     - met on the schematic
   * - dqs_delay_range
     - ≥ 125 ps
     -
     -
     - 164.6
     - met on the schematic
   * - deskew_step
     - ≤ 4 ps
     -
     - 1.645
     -
     - met on the schematic
   * - deskew_range
     - ≥ 40 ps
     -
     -
     - 81.97
     - met on the schematic
   * - logic_failures
     - ≤ 0 checks
     - 0
     -
     -
     - met on the RTL and model
   * - logic_checks
     - ≥ 1 checks
     - 103
     -
     -
     - met on the RTL and model
   * - logic_lanes
     - ≥ 8 DQ bits
     - 8
     -
     -
     - met on the RTL and model
   * - logic_unreachable_flagged
     - ≥ 1
     - 1
     -
     -
     - met on the RTL and model
   * - logic_reset_unknowns
     - ≤ 0 outputs
     - 0
     -
     -
     - met on the RTL and model
   * - flow_route_violations
     - ≤ 0 markers
     -
     -
     -
     - not measured
   * - flow_setup_slack_slow
     - ≥ 0 ns
     -
     -
     -
     - not measured
   * - flow_hold_slack_slow
     - ≥ 0 ns
     -
     -
     -
     - not measured
   * - flow_setup_slack_fast
     - ≥ 0 ns
     -
     -
     -
     - not measured
   * - flow_hold_slack_fast
     - ≥ 0 ns
     -
     -
     -
     - not measured
   * - flow_derate
     - ≥ 5 %
     -
     -
     -
     - not measured
   * - logic_late_burst_flagged
     - ≥ 1
     - 1
     -
     -
     - met on the RTL and model
   * - nibble_setup
     - ≥ 100 ps
     - 240.2
     - 238
     - 241.4
     - met on the schematic
   * - nibble_hold
     - ≥ 100 ps
     - 258.1
     - 260.6
     - 257
     - met on the schematic
   * - delay_table_error
     - ≤ 1 ps
     - 0.458
     - 0.937
     - 0.341
     - met on the schematic
   * - summer_common_mode
     - ≤ 30 mV
     - 22.63
     - 26.54
     - 22.18
     - met on the schematic
   * - summer_gain
     - ≥ 2
     - 2.055
     - 1.332
     - 2.239
     - missed on the schematic
   * - summer_time_constant
     - ≤ 11 ps
     -
     - 10.61
     -
     - met on the schematic
   * - summer_tail
     - ≤ 300 uA
     - 269.2
     - 260.6
     - 293.5
     - met on the schematic
   * - bias_current
     - ≤ 60 uA
     - 56.94
     - 56
     - 59.2
     - met on the schematic
   * - summer_tail_step
     - ≤ 2 %
     - 0.7828
     - 0.3413
     - 1.158
     - met on the schematic
   * - tap1_dac_toggle
     - ≤ 2 %
     - 0.7841
     - 1.661
     - 0.3372
     - met on the schematic
   * - tap1_monotonic
     - ≥ 1
     - 1
     - 1
     - 1
     - met on the schematic
   * - slicer_decision
     - ≤ 35 ps
     -
     - 32.63
     -
     - met on the schematic
   * - slicer_decides
     - ≥ 1
     - 1
     - 1
     - 1
     - met on the schematic
   * - error_threshold_positive
     - ≥ 240 mV
     - 607.8
     - 781.8
     - 373.1
     - met on the schematic
   * - error_threshold_negative
     - ≤ -240 mV
     - -634.1
     - -770.4
     - -399.5
     - met on the schematic
   * - latch_delay
     - ≤ 30 ps
     -
     - 19.71
     -
     - met on the schematic
   * - flop_clock_to_q
     - ≤ 45 ps
     -
     - 25.07
     -
     - met on the schematic
   * - tap_flop_settle
     - ≤ 125 ps
     - 24.37
     - 35.59
     - 22.97
     - met on the schematic
   * - divider_divides
     - ≥ 1
     - 1
     - 1
     - 1
     - met on the schematic
   * - dqs_delay_monotonic
     - ≥ 1
     - 1
     - 1
     - 1
     - met on the schematic
   * - dqs_delay_duty
     - ≤ 3 ps
     - 0.7371
     - 0.8325
     - 0.5893
     - met on the schematic
   * - deskew_monotonic
     - ≥ 1
     - 1
     - 1
     - 1
     - met on the schematic
   * - deskew_duty
     - ≤ 3 ps
     - 0.0388
     - 0.0933
     - 0.028
     - met on the schematic
   * - strobe_edges_even
     - ≥ 28 and ≤ 28 edges
     - 28
     - 28
     - 28
     - met on the schematic
   * - strobe_edges_odd
     - ≥ 28 and ≤ 28 edges
     - 28
     - 28
     - 28
     - met on the schematic
   * - strobe_spacing_short
     - ≥ 122 ps
     - 125.2
     - 125.1
     - 125.2
     - met on the schematic
   * - strobe_spacing_long
     - ≤ 128 ps
     - 125.6
     - 125.6
     - 125.6
     - met on the schematic
   * - strobe_duty_added
     - ≥ -3 and ≤ 3 ps
     - 0.4716
     - 0.172
     - 0.5231
     - met on the schematic
   * - strobe_first_data_edges
     - ≤ 3 ps
     - 1.066
     - 0.6866
     - 1.137
     - met on the schematic
   * - strobe_power
     - ≤ 0.7 mW
     - 0.6043
     -
     -
     - met on the schematic
   * - clock_skew
     - ≤ 3 ps
     - 1.084
     - 1.425
     - 0.961
     - met on the schematic
   * - single_burst_errors
     - ≤ 0 bits
     - 0
     - 0
     - 0
     - met on the schematic
   * - single_burst_bits
     - ≥ 16 bits
     - 16
     - 16
     - 16
     - met on the schematic
   * - dqs_rx_duty_after_trim
     - ≤ 3 ps
     - 0.5994
     - 1.184
     - 0.445
     - met on the schematic
   * - dqs_rx_duty_balanced
     - ≤ 3 ps
     - 0.3113
     - 0.3071
     - 0.4471
     - met on the schematic
   * - gate_release_extra_edges
     - ≤ 0 edges
     - 0
     - 0
     - 0
     - met on the schematic
   * - gate_burst_edges_least
     - ≥ 8 edges
     - 8
     - 8
     - 8
     - met on the schematic
   * - gate_burst_edges_most
     - ≤ 8 edges
     - 8
     - 8
     - 8
     - met on the schematic
   * - dqs_rx_burst_edges
     - ≥ 8 and ≤ 8 edges
     - 8
     - 8
     - 8
     - met on the schematic
   * - trim_range_positive
     - ≥ 130 mV
     - 152.1
     - 176.4
     - 142
     - met on the schematic
   * - trim_range_negative
     - ≥ 130 mV
     - 135.5
     - 135.1
     - 134.6
     - met on the schematic
   * - trim_carry_settle
     - ≤ 0.25
     - 0.00452
     - 0.004781
     - 0.005495
     - met on the schematic
   * - lms_failures
     - ≤ 0 checks
     - 0
     -
     -
     - met on the RTL and model
   * - lms_checks
     - ≥ 24 checks
     - 32
     -
     -
     - met on the RTL and model

.. results end

The lane's codes come from its own block runs at each corner (see the README), not yet from the training logic. A PRBS7 read of 128 bits on transistors shows that the lane decodes at that corner, and says nothing of a low error rate.

.. image:: ../plots/lane_eyes_tt.png
