Design review
=============

The plan of the read-path slice was reviewed before design work by reviewers who had no part in it. They worked concrete cases through the plan at the worst corner and reported only faults they could show. A second reading of the plan added two cases on the burst's end and the nibble handoff. The table keeps each finding, its fix, and the run that covers it. A finding whose part is not built yet stays open in ``signoff/pending`` under the key given.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Tap DACs without a static sign give every code the same sign of weight, so the negative first-tap range is zero and a reflection of the other sign cannot be cancelled.
     - blocker
     - Every tap DAC swaps its outputs by a static sign in the current path. Codes are signed.
     - Bench ``tap1``: +103.2 and −103.2 mV at ss, monotonic over every code in both signs at every corner (CI run of commit 63059cf).
   * - R2
     - A static-only preamble gives runt first strobe pulses, first crossings 10 to 35 ps off, and first data bits with no edge or with stale tap history.
     - blocker
     - The read burst has 8 toggling cycles with DQ low after the static preamble and before the static postamble.
     - Lane: a single 16-bit burst after idle decoded with no error at tt (CI run of commit 63059cf). Bench ``dqsstart`` at tt, run by hand: the first 16 edges deviate from steady state by up to 16.7 ps at ck_e and 34.5 ps at ck_o. At ck_e the deviation is under 1 ps from the ninth edge on, before the first data bit; where the 34.5 ps at ck_o lies was not traced. Pending (``dqs_start_row``, and the lane at ss).
   * - R3
     - Word alignment before the eye is open times out or lands a bit off, so LMS correlates at the wrong lag.
     - blocker
     - Training order: gate, trim, coarse strobe, LMS, alignment, fine centring, vertical centring, final count.
     - Pending (``logic``): the logic bench is not built.
   * - R4
     - A trim of only 46 mV cannot reach the long-run levels, so vertical centring finds no edge.
     - major
     - Trim of at least 130 mV referred to DQ at steps of at most 1.5 mV, set midway between the two level steps.
     - Pending (``offset_bench``): the offset bench is not built.
   * - R5
     - With a fixed summer current the output common mode moves by 45 mV with the load resistors, pushing the DQ-side device into triode at ss.
     - major
     - A common-mode loop on the n-channel sinks holds 0.2 V. All input pairs are slvt.
     - Bench ``summer`` (CI run of commit 63059cf): common mode within 16.8 mV at tt and 12.1 mV at ff, but 39.8 mV at ss. Gain 1.01 at tt against 2. Pending (``summer_common_mode``, ``summer_gain``, ``summer_time_constant``).
   * - R6
     - A 10 mV DQS receiver offset on the slow strobe crossings makes 6 to 8 ps of duty error and shortens one tap-one loop.
     - major
     - Offset trim in the DQS receiver, set so that the even and odd eye centres meet.
     - Pending (``dqs_rx_trim_bench``): the receiver has its trim, but no bench runs it through the channel yet.
   * - R7
     - A NOR latch of kit size takes about 50 ps at ss, which puts the tap-one loop over one UI.
     - major
     - slvt latch sized for its load, buffered to the deserialiser, summer time constant at most 11 ps.
     - Bench ``loop``: tap one at full code in each sign settles 53.3 ps after the firing edge at ss (CI run of commit 63059cf).
   * - R8
     - Gate steps of 2 ns cannot sit inside a 3 ns preamble, and a late close lets an idle strobe add a ninth edge and flip the divider.
     - major
     - 1 ns gate steps, open one step before the latest passing step, close inside the static postamble.
     - Pending (``gate_release_bench``, ``logic``).
   * - R9
     - A logic bench on committed parameters goes stale after a circuit change.
     - minor
     - The logic bench makes its own parameters through the sign-off header and netlist.
     - Pending (``logic``, ``fault_model_row``).
   * - R10
     - The CI estimate left out the flow and the faults.
     - minor
     - Flow within 15 minutes on 4 cores, faults on block benches only.
     - Pending (``flow``): the whole CI time is read from the sign-off report once the flow exists.
   * - P1
     - An isolated read whose last data bit starts a raw 16-bit word needs about 20 UI after it to reach the gearbox, while the toggling postamble gives 16 UI and the insertion delay 2 to 3 UI more. The end of the read stays in the gearbox until the next read.
     - major
     - Not built yet. The gearbox and the sequencer must deliver every bit of an isolated read from any divider and word phase. A longer toggling postamble, with the gate's close moved to match, is one way.
     - Pending (``isolated_read``).
   * - P2
     - The handoff of nibbles to the gearbox had no defined edge, so a clock tree delay in the gearbox larger than the deserialiser's clock to output lets some flops take the new nibble and others the old.
     - major
     - The slice changes nibbles and error bits on the falling edge of nib_clk, and the gearbox captures them on the rising edge. The flow's input delays must come from the slice's simulated corners.
     - Lane: every nibble and error bit changes 240 ps before and 259 ps after the rising edge of nib_clk at tt (CI run of commit 63059cf), against rows of at least 100 ps. Pending (``nibble_handoff_flow``) for the flow's input delays.
