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
     - Bench ``dqsstart`` at every corner (the DQS path from the bench driver through the channel to the clocks): every one of the 28 strobe cycles reaches ``ck_e`` and ``ck_o`` at tt and ff, the edges of the first 16 data bits lie within 1.9 ps of steady state, and the even-to-odd spacing is 125.2 to 126.0 ps (``signoff sim`` at ss and ff, commit 1da5aea). At ss the first toggling pulse was lost (27 edges) until the receiver change of R11, after which every corner counts 28 with ±10 mV on the receiver in both signs (commit 1569695). Lane: a single 16-bit burst after idle decoded with no error at tt.
   * - R3
     - Word alignment before the eye is open times out or lands a bit off, so LMS correlates at the wrong lag.
     - blocker
     - Training order: gate, trim, coarse strobe, LMS, alignment, fine centring, vertical centring, final count.
     - Bench ``logic`` (``benches/logic.py``): eight lanes of the model around ``byte_training`` on parameters from its own block runs at tt, with +10 mV on the even path's pairs and -10 mV on the odd path's. The sequence of steps that the sequencer entered has word alignment after LMS (check ``alignment_after_lms``), and every lane then carries 8 reads of 64 PRBS7 words with its checker locked and no error. The same bench trains at the eight DQ-to-DQS phases across one UI on the typical tables and again on those of the fast corner, the DQS receiver's offset alternating in sign, and every phase ends in ``done`` and carries its reads (T1, D3). R3's offset sign pairs are the bench's fixed mismatch with both receiver signs, and its ss and ff parameters are the model issue's.
   * - R4
     - A trim of only 46 mV cannot reach the long-run levels, so vertical centring finds no edge.
     - major
     - Trim of at least 130 mV referred to DQ at steps of at most 1.5 mV, set midway between the two level steps.
     - Bench ``offset`` (``benches/offset.py``): the sequencer's procedure on transistors, with ±10 mV on the summer, slicer and error-slicer pairs in all eight sign triples and eight seeded samples at σ 5 mV. On the previous summer ``residual_mv`` was 10.5 mV at tt and 20.5 mV at ss (commits d1ef46c and 25d6ceb) against 4. On the present summer the whole run of commit 9d7fa18 stopped at the bench's own ``delvtrand`` check at tt, after ss cases of 4 to 14 mV and ff cases of 3 to 4.5 mV. Pending (``offset_residual``), see R12.
   * - R5
     - With a fixed summer current the output common mode moves by 45 mV with the load resistors, pushing the DQ-side device into triode at ss.
     - major
     - A common-mode loop on the n-channel sinks holds the output near 0.2 V. All input pairs are slvt. Idle DAC current is dumped to ``vss`` rather than onto the outputs.
     - Bench ``summer``, loaded with slicer E and the error slicer (commit 9c91b41): common mode within 20.2, 23.2 and 24.8 mV of 0.2 V at tt, ss and ff over every tap and trim code. Gain at Vref ± 90 mV 2.14 at tt and 2.34 at ff, but 1.37 at ss, which stays pending (``summer_gain``).
   * - R6
     - A 10 mV DQS receiver offset on the slow strobe crossings makes 6 to 8 ps of duty error and shortens one tap-one loop.
     - major
     - Offset trim in the DQS receiver, set so that the even and odd eye centres meet. The receiver's restore compares its two sides with each other, so its threshold follows the first stage.
     - Bench ``rxtrim`` (receiver, gate and first delay cell through the bench driver, channel and pads, ±10 mV of ``delvtrand`` on the input pair, bisection over the trim code, commit 46233ba): before trim −9.4/+10.5 ps at tt, −11.1/+12.5 ps at ss, −8.4/+9.7 ps at ff; after trim at most 0.44 ps. Balanced duty error 0.57, 0.75 and 0.62 ps. With the baseline pair (R11) the receiver notes give the figures of commit 1569695: before trim up to −12.9/+13.3 ps at ss, after trim at most 1.11 ps. The lane prints the difference of the even and odd eye centres (``duty_centre_diff_ps``, receiver trim at zero): 2.8, −1.7 and 1.3 ps at tt, ss and ff (``signoff sim``, commit 5574bb9, before the baseline pair).
   * - R7
     - A NOR latch of kit size takes about 50 ps at ss, which puts the tap-one loop over one UI.
     - major
     - slvt latch sized for its load, buffered to the deserialiser, summer time constant at most 11 ps.
     - Bench ``loop`` (commit 58a6dfe, previous summer): tap one at full code, both loops and both signs, the deciding slicer driven by its own summer at 2 to 3.5 mV, on a 122 ps phase at the slicer clocks: 61.4, 74.0 and 53.2 ps at tt, ss and ff. On the rebuilt summer the bench finds no clean decision at 2 to 3.5 mV (R14), so the row is pending (``tap1_settle``).
   * - R8
     - Gate steps of 2 ns cannot sit inside a 3 ns preamble, and a late close lets an idle strobe add a ninth edge and flip the divider.
     - major
     - 1 ns gate steps, open one step before the latest passing step, close inside the static postamble.
     - Bench ``gaterelease`` (commit 46233ba): a read released at the end of the static postamble with ±10 mV on the receiver, the gate closed 0.25 ns into the postamble or 50 ps before the release. No edge passes the gate after it closes, nor reaches ``ck_e`` or the divider after the burst, at tt, ss and ff. Bench ``logic``: with the receiver at +10 mV (case ``train``) and at -10 mV (case ``preamble``), each after a whole training, the burst is moved 0.25, 0.5 and 0.75 ns later and the gate and word alignment are trained again (``gate_only``). At every placement four single reads and four back-to-back reads of 4 PRBS7 words keep every checker locked with no error.
   * - R9
     - A logic bench on committed parameters goes stale after a circuit change.
     - minor
     - The logic bench makes its own parameters through the sign-off header and netlist.
     - Bench ``logic`` runs ``readpath.params`` through the sign-off header and netlist of its own run, prints every parameter, and trains on them. No parameter file is committed for it (the typical file in ``tests/cases/`` serves the model's unit tests and the one-lane LMS bench ``lms``, which checks the logic and not the circuit). The planted halving of the tap-one current is not run (``fault_circuit_model``).
   * - R10
     - The CI estimate left out the flow and the faults.
     - minor
     - Flow within 15 minutes on 4 cores, faults on block benches only.
     - Pending (``flow``): the whole CI time is read from the sign-off report once the flow exists.
   * - P1
     - An isolated read whose last data bit starts a raw 16-bit word needs about 20 UI after it to reach the gearbox, while the toggling postamble gives 16 UI and the insertion delay 2 to 3 UI more. The end of the read stays in the gearbox until the next read.
     - major
     - The gearbox writes each nibble into its FIFO on the ``nib_clk`` edge that captures it, so nothing waits at 2 GHz for a word to fill, and on the ``clk`` side it sends out a short word, zero-padded and marked by ``word_bits``, once no nibble has arrived for 8 cycles.
     - ``tests/test_rtl.py`` (``test_gearbox_isolated_reads``, Icarus, zero delay): 48 isolated reads with their data at every offset from 0 to 15 within a word, in both alignments; every bit comes out, the last within 13 ``clk`` cycles of the last ``nib_clk`` edge. The capture of the last nibble by the slice's flops before the strobe stops is a transistor matter, shown by the lane's single burst after idle. Bench ``logic`` (case ``train``): after training on the model, one isolated read of a 16-bit word of ones at each of the 16 slips, with the divider in each of its two phases (a read with one strobe edge held back by the gate moves it), delivers all 16 ones on every lane.
   * - P2
     - The handoff of nibbles to the gearbox had no defined edge, so a clock tree delay in the gearbox larger than the deserialiser's clock to output lets some flops take the new nibble and others the old.
     - major
     - The slice changes nibbles and error bits on the falling edge of nib_clk, and the gearbox captures them on the rising edge. The flow's input delays must come from the slice's simulated corners.
     - Lane: every nibble and error bit changes 240 ps before and 259 ps after the rising edge of nib_clk at tt (CI run of commit 63059cf), against rows of at least 100 ps. Pending (``nibble_handoff_flow``) for the flow's input delays.
   * - R11
     - After the static preamble the first toggling strobe pulse peaks at only 37 to 38 mV at the pads and stays above 10 mV for about 56 ps. Whether the DQS receiver passes it depends on its ±10 mV offset and on the corner, so a read can pass 27 strobe cycles instead of 28, a count that is not a multiple of four.
     - major
     - The DQS receiver has a baseline pair, a quarter of its input pair, on a 0.4 ns average of each pad, with its drains crossed onto the input pair's diodes. It moves the threshold towards the level of a long static phase, so the first toggling pulse after the static preamble crosses it with margin. At a steady strobe the average is zero and the duty cycle is unchanged. This changes the receiver's architecture, and its review is in the receiver review below.
     - Bench ``dqsstart`` with no offset and ±10 mV on the receiver pair in both signs: 28 edges at ``ck_e`` and ``ck_o`` at tt, ss and ff, and at ss 0 °C and ff 105 °C, the first pulse at least 83.5 ps wide at the gate (``signoff sim``, commit 1569695). Bench ``rxtrim``, read bursts at code 0 and at the kept code: 8 preamble edges at the gate, first pulse at least 83.6 ps. Bench ``gaterelease``: 8 edges in every read and none after the close. Before the change ``dqsstart`` counted 27 edges at ss (commit 1da5aea).

   * - R12
     - The midway rule on the long-run levels assumes a summer that is symmetric about Vref over ±113 mV. Summer E gave +104.9 and −78.4 mV at code zero at ss on the previous summer, so the trimmed slicers flipped 6 to 21 mV above the midpoint of the levels. The rebuilt summer compresses its low side further.
     - major
     - None yet. A summer symmetric to about 4 mV referred to DQ at the long-run levels, or a trim pattern whose sampled levels lie symmetric about the midpoint and closer to it. An input-referred trim would remove the dependence but needs the Vref device's gate below ground, a change of the architecture.
     - Bench ``offset`` at every corner. Bench ``trimdc`` (the summer alone, outputs held at ``vcm_ref`` as at a trim step): the midway rule leaves +2.7, +7.0 and −1.5 mV with no mismatch and up to 6.5, 9.2 and 6.7 mV with ±10 mV on the DQ device at tt, ss and ff, and removes only 62, 78 and 48 % of that offset, because the pair steers most of its tail at the levels (summer transfer notes). Pending (``offset_residual``).
   * - R13
     - The trim DAC settles slowly after a large change of code: at ss, 5 mV of a 64-code step is left after 200 ps and 0.1 mV after 2 ns. A sweep that counts soon after each change finds steps up to 30 codes off near full scale.
     - major (for the logic)
     - Each trim DAC has its own bias line from a stacked mirror, its dump switches open only after the select switches close, and the dump switches are smaller, so neither the bias line nor a dumped source is kicked by a change. What is left after a large change is the summer's common-mode response to the change of total current, which an ideal DAC shows too. The offset bench counts the second decision after a change, the third after more than 32 codes, and the sequencer must do the same.
     - Bench ``trimstep`` (commit 6067d17): the carry from −63 to −64 within 0.06 LSB 250 ps after it at every corner (row ``trim_carry_settle``), 0 to −64 within 1.80, 2.28 and 1.85 mV at tt, ss and ff against 4.99, 6.03 and 3.94 mV on the old DAC. Pending (``trim_settling``) for the sequencer and the logic bench.

   * - R14
     - On the rebuilt summer (4.5 kohm loads), with tap one at full code the summer's input pair sits about 100 mV from balance, and the kickback of the idle slicer and the error slicer becomes differential: it pulls the summer about 5 mV towards the tap within 6 ps of the clock edge. A slicer driven at 2 to 3.5 mV by its own summer then resets against its input (slicer E on +1.32 mV at ss), and the tap-one loop cannot be measured in its budgeted case.
     - major
     - An inverter on each StrongARM's tail drives 0.12 fF onto each input and takes back the charge that the input pair puts on the summer as it turns on. It follows the tail rather than the clock, so it keeps its timing at every corner. The extra load on the summer outputs is paid for by 3.9 kohm loads instead of 4.5 kohm. The loop bench places its events from a first run of the deciding summer, so that each decision is made on 2 to 3.5 mV as budgeted.
     - Bench ``loop`` at ss (commit aa0164e): 66.75 ps, every event decided on at most 3.34 mV, phase 122.1 ps. At tt 50.2 ps and at ff a failure in the even loop with tap sign 1, where latch O and its flops kick summer E by 2 to 3 mV through the tap-one DAC (decision notes, commit bb165a0 with 4.5 kohm loads). The row is set at ss.

Review of the corners
---------------------

A second review ran and read the slice at commit db4160d, after the typical corner was closed, and found the faults below. Each has its own run.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - The DQS delay line distorted the duty cycle until it swallowed the strobe. Every cell pulled its loaded node through the same device type on the same edge, so a rise and fall mismatch added up over the twelve cells of line and deskew. At ss the line output stayed high after its third edge, and at ff the high time fell from 122 ps at the gate to 63 ps at the clocks.
     - blocker
     - The delay cell is five inverters with four loaded nodes that switch in alternate directions, so every edge passes two nodes pulled by n devices and two pulled by p devices. The cells invert and come in pairs at the same code. Bits 5 and 6 use ``delay_cell_coarse``, one 32-unit load.
     - Benches ``dqsdelay`` and ``deskew`` at tt, ss and ff (cells of commit 2f8ed90): rise and fall timed at every code, monotonic, duty distortion at most 0.78 ps in the line and 1.64 ps in the deskew. Bench ``dqsstart``: the blocks after the gate change the even-to-odd spacing by at most 0.45 ps (commit 1da5aea).
   * - C2
     - The DQS receiver was off 50 % duty with no input offset (134.5 ps high of 250 at ss, 120.7 ps at ff), because its restore inverter's threshold was a fin ratio set against the mirror level at typical.
     - major
     - Symmetric receiver: equal diodes, cross-copied currents and a restore latch that compares the two sides with each other.
     - Bench ``rxtrim``, row ``dqs_rx_duty_balanced``: 0.57, 0.75 and 0.62 ps at tt, ss and ff (commit 46233ba). Bench ``dqsstart``: even-to-odd spacing 125.5 to 126.0 ps at ss and 125.2 to 125.6 ps at ff (commit 1da5aea).
   * - C3
     - The summer had no gain (1.01 at tt, 0.66 at ss) and a time constant of 16.7 ps at ss, because about 13 fF sat on each output: taps two to four used the tap-one DAC with its 10-fin switches, and each output had a 64-fin fixed sink.
     - major
     - Idle DAC bits dump to ``vss``, taps two to four use ``tap_dac_small``, no degeneration, 4.5 kohm loads, lvt switches where a node floats at code zero, and the common-mode loop drives every sink.
     - Bench ``summer`` (commit 9c91b41): gain 2.14, 1.37 and 2.34 at tt, ss and ff, time constant 9.5, 10.6 and 8.6 ps. The gain at ss stays pending with three attempts in the front-end notes (``summer_gain``).
   * - C4
     - Operating points took 30 to 60 s and went through gmin stepping with singular-matrix warnings at the varactor nodes of the delay cells.
     - minor
     - The line and deskew benches run with KLU (operating point 0.2 to 0.3 s). The long operating point of ``dqsstart`` was traced to ``dqs_rx``. Warnings at the varactors' model-internal nodes remain, because no netlist connection reaches those nodes.
     - Runs recorded in the strobe notes. The warnings themselves are not removed.
   * - C5
     - The lane took 19 minutes at tt, 16 of them the long read, so three corners would fill CI alone.
     - major
     - The lane decks run with KLU, the delay-table runs that do not carry the pulse are shorter, and the decoded bits and eyes were compared with the default solver's.
     - Lane at tt: 5 minutes 43 seconds on a shared machine, 0 errors in 128 bits on the old strobe path (``signoff sim``, commit fe0d5fb). The figures at every corner are those of the whole run named in the README.
   * - C6
     - R2 had no row, and the 658 ps from pad to ``ck_e`` was not traced.
     - major
     - Rows on ``dqsstart`` at every corner: edges at ``ck_e`` and ``ck_o``, even-to-odd spacing 122 to 128 ps, spacing added after the gate within ±3 ps, first data edges within 3 ps of steady state, and the power of the clock path at tt.
     - Bench ``dqsstart`` (commit 1da5aea). The insertion delay of the old path, traced stage by stage at tt, was 513 ps, most of it the cells' own delay, and the old line swallowed the first three pulses, so an edge pairing by order was off by whole periods. The 658 ps itself could not be reproduced.
   * - C7
     - The lane's DAC weights were measured in compression, with tap one, tap two and the trim at full code on one output, which made every tap code about 1.5 times too large.
     - major
     - Each DAC is stepped at full code from one sign of the output to the other while the others sit at code zero. The tap cursors are read from a pulse run at the chosen strobe code, ahead of the slicers' kickback, and the trim is centred between a single one and a single zero.
     - Tests ``test_dac_weights_*``, ``test_dac_deck_idles_the_other_dacs``, ``test_pulse_cursors_*`` and ``test_eye_centre_*``. Lane at tt: tap one 4.4 mV a code at the old summer's output against 2.8 mV before (commit ba296d1).
   * - C8
     - Block decks loaded their blocks more lightly than the slice: 2 fF on the flop, 4 fF capacitors for the slicers on the summer, one flop on the latch.
     - major
     - Every block deck hangs the slice's own cells on each output: the tap DAC switches, flops and wire on the flop and latch, slicer E and the error slicer on the summer.
     - Benches ``flop``, ``latch``, ``slicer``, ``summer`` and ``tap1`` at tt, ss and ff (commits 8da3415 and 9c91b41): at ss clock to q 26.6 ps, latch 18.9 ps, 2 mV decision 32.4 ps.
   * - C9
     - Taps two to four switched break-before-make, because the flop made ``qb`` from ``q``.
     - major
     - ``q`` and ``qb`` are each one inverter from complementary slave nodes written on the same edge.
     - Bench ``tapflop``, row ``tap_flop_settle`` (at most 125 ps): 36.8 ps at ss with the old summer (commit 8da3415) and 31.0 ps at ss with the new summer and the lighter tap DAC (commit 9c9800e), once its levels were read ahead of the slicer's kickback (commit 631bffa, the same run read again). The old flop took 40.7 ps at ss (``plots/tap_glitch.png``).
   * - C10
     - The loop bench fired slicer O from an ideal ±100 mV source at 50 % duty and measured the odd-to-even loop alone.
     - major
     - Both loops and both signs through real summers at 2 to 3.5 mV on a 122 ps phase.
     - Bench ``loop``: 74.0 ps at ss (commit 58a6dfe), 20.7 ps more than the old bench.
   * - C11
     - The eye was read on the rise of ``ck_e`` and ``ck_o``, while the slicers fire on the fall of ``ckb_e`` and ``ckb_o``, and no bench reported the clock generator's skew.
     - major
     - The lane reads the eye and the strobe phase at the slicers' own firing edges. The clock generator is sized for its real loads.
     - Test ``test_sampled_swings_at_the_slicers_firing_edges``. Bench ``clkskew`` on the slice's own loads, row ``clock_skew``: 1.08, 1.35 and 0.91 ps at tt, ss and ff (cells of commit 2f8ed90); the old clock generator gave 3.40, 4.33 and 2.96 ps.

Review of the strobe path change
--------------------------------

The new delay cell and clock generator change the strobe path's architecture, so the changed plan was reviewed before the circuits were built, by a reviewer who had no part in it and got only the specification and the plan. The reviewer ran single-cell decks of its own on the kit. The findings and what was done with each:

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - Resizing only the output inverters of the clock generator leaves the stage in front of ``ckb_e`` (56 gate fins against 18 to 20) driving three times the load: the reviewer's deck gave 3.7 ps of skew at tt and up to 6.0 ps at ss.
     - major
     - The branch inverters are resized with the outputs.
     - Bench ``clkskew``, all four pairs on both edges: at most 1.35 ps at ss.
   * - S2
     - One end-to-end spacing row (125 ± 3 ps) mixes the receiver and gate with the blocks after them, so it can fail while every block meets its budget, or hide a line over its 3 ps.
     - major
     - Separate rows: ``strobe_duty_added`` for the blocks after the gate, ``clock_skew`` for the clock generator, and the end-to-end spacing.
     - Bench ``dqsstart`` and ``clkskew`` rows.
   * - S3
     - Power averaged over the whole ``dqsstart`` run, 3 ns of it static, reads about half the toggling power.
     - major
     - The supply is averaged over whole steady strobe periods.
     - Bench ``dqsstart``, row ``strobe_power``: 0.60 mW at tt against 0.70 mW.
   * - S4
     - At ss and full code the line delay exceeds one strobe period, so a next-crossing measurement pairs the wrong edges.
     - minor
     - ``dqsdelay`` and ``deskew`` time rise and fall of every code from isolated edges.
     - Benches ``dqsdelay`` and ``deskew`` at ss.
   * - S5
     - A 10 ps start-up criterion is three times the 3 ps duty budget.
     - minor
     - The first data edges are held to 3 ps (``strobe_first_data_edges``).
     - Bench ``dqsstart``: at most 1.85 ps.
   * - S6
     - The plan quoted about 150 ps of range at ff, while the reviewer computed about 140 ps.
     - minor
     - Figures quoted from the corner runs.
     - Bench ``dqsdelay``: 164.6 ps at ff.

Review of the receiver change
-----------------------------

The baseline pair of R11 changes the DQS receiver's architecture, so the changed plan was reviewed by a reviewer who had no part in it and got only the specification and the plan. The reviewer ran decks of its own on the kit: the input stage alone (both pairs, the low-pass and the diodes, with the output taken as the sign of the diode-current difference) behind a two-pole fit of the channel's first pulse, at ss and ff, 0 and 105 °C, passives at 0.85 and 1.15, and ±10 mV on each pair in all four sign combinations. The findings and what was done with each:

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - After the strobe is released at the end of the static postamble, the baseline settles and the receiver crosses zero 0.18 to 0.36 ns later in 22 of the reviewer's 32 runs, up to three times within 1.2 ns (ss, 0 °C, passives at 0.85, both pairs at −10 mV). A gate closed on the last 1 ns step inside the postamble can race these edges.
     - minor
     - The sequencer must close the gate on the step that lands 1 to 2 ns into the static postamble, never the last one.
     - Bench ``gaterelease`` (gate closed 1 ns into the postamble): no edge after the close at tt, ss and ff with ±10 mV on the input pair (commit 1569695). The rule itself belongs to the logic bench's gate sweep, pending (``gate_release_bench``).
   * - V2
     - The changed plan spoke of 27 instead of 28 strobe cycles without the burst's length, and 16 + 8N cycles cannot make 28.
     - minor
     - The ``dqsstart`` burst carries 24 data bits, so its strobe has 8 + 12 + 8 = 28 cycles. The strobe notes say so.
     - Bench ``dqsstart``, rows ``strobe_edges_even`` and ``strobe_edges_odd`` (exactly 28).
   * - V3
     - No bench puts the specification's 10 mV on the baseline pair, which is an input pair too, and the plan named no bench for the first pulse.
     - major
     - ``dqsstart`` runs the burst with no offset and with ±10 mV on the input pair, and the baseline pair's device on the same diode carries the same offset, which adds to it. ``rxtrim`` counts the read bursts' edges at code zero and at the kept code.
     - Bench ``dqsstart`` at ss with both pairs offset: 28 edges at ``ck_e`` and ``ck_o``, first pulse at least 88.3 ps at the gate (``signoff sim``, commit 6a1bee6). The trim's reach with the baseline pair's offset was not run on the project's bench. The reviewer's deck gives −19.5 and +44.7 mV of reach at ff 0 °C against a worst total of 12.6 mV.

The reviewer found these cases to hold: the threshold moves by exactly a quarter of a small static difference, the first pulse is 83 to 117 ps wide with +10 mV of offset at ss and ff at both temperatures, no toggle in either static phase before the release, back-to-back reads after 0.25, 0.6 and 1.2 ns of idle pass every edge, the duty deviation in the toggling preamble falls from 5.0 to 2.8 ps or less, the baseline tail keeps 0.22 V at ss, and the receiver draws 321 µA at tt within the 0.30 mW budget.

Review of the slice at commit 2d4aa43
-------------------------------------

The slice was read block by block and bench by bench at commit 2d4aa43, after its third landing, with small decks of the summers and the bias block run outside sign-off, and a whole sign-off run on a fresh clone was read as well. The plan was then changed. The findings are kept here with the run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - Fine centring trained at 3 of 8 DQ-to-DQS phases on the sequencer's stand-in. It needed a window touching neither end of the line at every phase of every bit, and its window tracker preferred a whole window from any UI, so a bit's even and odd windows could come one UI apart.
     - blocker
     - Fine centring on a circle one UI round (step 6). Every passing code of the three sweeps is folded, in UI/1024 from bit weights that the host loads into registers 0x08 to 0x0E, into 128 bins per phase and bit, and the window is the circle less its largest empty gap (``doc/logic.rst``, Fine strobe).
     - Bench ``logic`` on commit c59e6ec (``signoff sim``) and in the whole run of commit 0780e54: the eight phases across one UI on the typical tables (``train`` and ``phase1`` to ``phase7``) all ended in ``done`` and carried 8 reads of 64 PRBS7 words on every lane, and in every one of the 15 phase cases that print it the last fine sweep passed at code 0 or code 127 for some lane. Stand-in ``tests/rtl/tb_read_training.sv``: phases 2, 4, 5 and 6, which ended with cause 8 before, now pass as tests.
   * - T2
     - A deskew beyond its range was accepted, its best code saturating at 63.
     - major
     - Cause 8 when the largest distance round the circle exceeds the deskew's range or a bit's rounding error exceeds its lowest bit's weight.
     - Case ``spread`` of bench ``logic`` (deskew shortened to 40 % of its table, lanes over 41.1 ps against 34.3 ps) ended with cause 8 on commit c59e6ec. Stand-in cases ``spread_beyond_deskew`` and ``no_delay_weights`` end with cause 8.
   * - T3
     - Logic bench checks passed with no data. A host read counted a lane good when locked with no error, a host ``clear`` did not restart the checker, and the unreachable case accepted any fail cause.
     - major
     - A host read counts a lane good only with every word after the four that the checker locks on judged. ``clear`` restarts every checker. The unreachable case requires cause 6, on a tap one weakened 64 times, because no ``channel_reach`` of the model drives tap one to full scale (logic notes, Unreachable channel).
     - Planted fault ``tests/faults/dram_no_words.patch`` (the bench DRAM answers no host read), applied to a copy by ``tests/test_logic.py``: case ``train`` failed 48 of 54 checks on commit 97925cf, where the testbench before this change failed only the 32 isolated reads. Case ``unreachable`` ended with cause 6 on commit c59e6ec. The stand-in's ``good`` case now clears and reads the checkers.
   * - T4
     - The gate sweep took a last step that still passed as the latest, so the gate could open before the static preamble.
     - minor
     - A sweep whose last step passes fails with cause 1.
     - Case ``late_burst`` of bench ``logic`` (burst 27 ns late, steps 30 and 31 pass) ended with cause 1 in the gate step on commit c59e6ec, row ``logic_late_burst_flagged``. Stand-in case ``beyond_gate_sweep``.
   * - T5
     - The delay tables that fine centring rests on were compared with transistor runs only in a manual target.
     - minor
     - The parameters step runs the line and deskew benches at every bit's carry code and the codes of their largest errors, and prints the largest difference from the structural tables.
     - Row ``delay_table_error`` (at most 1 ps): 0.458, 0.937 and 0.341 ps at tt, ss and ff (``signoff sim`` of bench ``params``, commit 4e29361). The structural line comes out short by about 0.3 ps for each coarse pair at ss (parameter notes).
   * - T6
     - ``vbp_sum`` is a 1-fin diode at 2.5 µA driving 204 fins of gate. A DQ step kicks it by 14 to 16 mV through the tails' drains and moves summer E's tail by up to 29 % for about a nanosecond, which the one-pole model cannot follow, and no block testbench stepped DQ.
     - major
     - Every data-path bias line has a capacitor to its rail, the trim DACs' local lines too, and each tap-one source drain holds its level through the latch's overlap at a decision.
     - Rows ``summer_tail_step`` and ``tap1_dac_toggle`` (at most 2 %). ``tail_step_pct`` 24.2, 15.2 and 29.4 % at tt, ss and ff before (testbenches of commit 87fc9dc on the cells of commit 2d4aa43) and 0.78, 0.34 and 1.16 % after (commit 7c99e20). ``dac_toggle_pct`` 10.1, 13.4 and 8.2 % before and 0.78, 1.66 and 0.34 % after (``signoff sim``). In the whole run of commit eb3142f the lane printed a largest excursion of ``vbp_sum`` over its data of 0.17, 0.14 and 0.20 mV at tt, ss and ff, against 8.5, 8.1 and 8.1 mV on the old cells (commit 4b25cf7), and at most 0.15 mV on every other line.
   * - T7
     - The slicer bench drove one slicer from a sharp inverter (fan-out about 1.3), while the slice's ``ckb_e`` drives 56 gate fins from the 9-fin inverter of ``clk_gen`` (fan-out about 3.1), against 2.2 ps of margin on ``slicer_decision``.
     - minor
     - The slicer bench takes ``ckb_e`` from ``clk_gen`` behind the last deskew cell, with the slice's loads on every clock output and the error slicer on the slicer's own inputs. ``ckb_e`` falls in 7.1 ps at ss (80 to 20 %), against 7.2 ps in ``clkskew`` and 5.0 ps before.
     - Bench ``slicer`` at ss: ``decide_2mv_ps`` 32.63 ps against 32.83 ps on the old bench (``signoff sim``, commits d77ed16 and 2d4aa43), so no size changed (Decision blocks, Design notes).
   * - T9
     - CI took 52 minutes and about 350 CPU minutes against the 30-minute aim, and a second whole run on another machine took 81 minutes of sign-off, close to CI's hard limit of 120 with the model bench and the flow still to come. The offset bench alone took 3012 and 3364 CPU seconds at tt and ss.
     - major
     - Ceilings for every bench (plan, Budgets), each bench's time limit at least twice its wall time in a whole run, and a CPU table by bench and corner that ``.ci/run`` prints after sign-off (``readpath/cputime.py``). The lane steps the strobe delay through its codes in one run and carries 112 bits in one read beside the single burst. The logic bench's model pauses its sample clock while every lane is idle. The strobe, loop and flop decks end their runs sooner at a 2 ps ceiling, and the receiver trim search takes fewer tries.
     - Whole run of commit 0780e54 (CPU table in the README): 67 minutes of .ci/run and 412.7 CPU minutes; offset bench 142.6, lane 58.2 (17.0, 16.9 and 24.3 a corner against 15), every block deck together 152.2 against 50, logic bench 28.6 against 10 with 19 trainings of the byte (9.2 with three in the run of commit 0886a31), params bench 29.1, the LMS bench 0.6. Pending (``ci_runtime``, ``lane_runtime``, ``block_decks_runtime``, ``offset_runtime``, ``logic_runtime``).
   * - T10
     - The ``dqsdelay`` bench ran an operating point for each of its 128 codes, every one through dynamic gmin stepping, and at ff ran past its 20-minute limit in a loaded whole run, which left three rows with no value.
     - blocker
     - Every cell carries start-state nodesets, with subcircuit parameters for the levels, codes and latch states at time zero that each deck sets (operating-point notes). The delay line and deskew benches time every code in one transient. No deck or lane run uses a shunt on every node.
     - ``benches/oplog.py`` reads every log of a sign-off run, and ``.ci/run`` fails on any log with gmin or source stepping. In the whole run of commit eb3142f 34 of 153 logs still showed notes, in analyses after an ``alter`` of a code, level or sign. Those decks and generators now set each such setting as a deck parameter that also sets the cells' start parameters, and change it with ``alterparam`` and ``reset``. The offset bench starts its summer outputs and DAC steering nodes at the high level of DQ (operating-point and offset notes). In the whole run of commit 0886a31 none of the 144 logs of the spec check showed gmin stepping, source stepping or a singular matrix, and against the run of commit eb3142f the README's results table, at four digits, changed only in ``tap1_range_negative`` at ss (105 to 105.1 mV), ``summer_gain`` at ff (2.237 to 2.239) and ``tap1_dac_toggle`` at ff (0.3373 to 0.3372 %).
   * - D3
     - Line and deskew span about 1.3 UI at the fast corner, so an eye cut by an end of the line may have no whole copy, and both cut copies give centres 5 to 9 ps off.
     - major
     - Every passing code of both copies is folded onto the circle and the centre is taken of the folded window.
     - Cases ``fast_phase0`` to ``fast_phase7`` of bench ``logic`` on the tables of the fast corner (line 164.67 ps, deskew 81.76 ps from the bench's own ff block run) all ended in ``done`` with their reads on commit c59e6ec. The spans are larger than the review's estimate of 125 and 40 ps.
   * - D4
     - Reducing each centre modulo one UI splits a bit's even and odd centres that straddle the wrap, and the duty trim runs to its end.
     - major
     - Only the even centre is reduced. The odd centre and every distance between bits are circular differences in (-UI/2, UI/2]. Word alignment runs again when a bit's total delay moved by more than half a UI.
     - The same phase cases. The stand-in's phase 4 moves the line by more than half a UI and runs word alignment again, and the others go straight to vertical centring.
   * - D5
     - The first ceilings summed to about 230 CPU minutes before the model bench and the faults, and the pair with the error slicer needs 32 probes a case.
     - major
     - Ceilings summing to about 190 CPU minutes, and the logic fault on a one-lane LMS bench (``benches/lms.py``, rows ``lms_failures`` and ``lms_checks``), so that the fault phase no longer reruns the eight-lane logic bench. The offset bench's rewrite as DC probes belongs to its own change.
     - Whole run of commit eb3142f: the fault ``lms_lag`` was caught by ``lms_failures`` (fault check passed, 54 s, 0.4 CPU minutes for ``lms_lag`` against about 19 when it reran the eight-lane bench). The CPU table is in the README.

   * - D6
     - A gate step that drops exactly four toggling preamble edges still delivers whole data, so it could be taken as the latest step.
     - minor
     - A step passes only with 16(N + 2) bits on every lane, every preamble cycle included. This held already.
     - Bench ``logic`` preamble sweep: with the burst 0.5 ns late, step 7 delivered 92 bits on every lane and the gate-only run took step 6 (commit 97925cf). Stand-in ``mirrored``: step 4 delivers 92 of 96 bits and step 3 is taken.

Review of the documents
-----------------------

A later reading of the datasheet and the logic guide found the fault below.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W1
     - Documents implied one training holds at every temperature and supply, and offered gate-only starts for temperature.
     - major
     - Datasheet, logic guide: train fully again after either moves; gate-only does not recentre the strobe.
     - No bench holds codes while conditions move.
