Real-number model
=================

The model in ``model/`` describes one DQ bit of the slice and the bench DRAM of a byte in SystemVerilog, with one block a file, so that the training logic can be verified against the slice in Verilator. Each block follows its transistor counterpart in ``spice/``: the channel and pad, two summers with their tap and trim DACs, two slicers with SR latches, the error slicer on summer E, the strobe path from the pads to the sampling clocks, and the deserialiser with its divider. Every figure of the model comes from a parameter file, which the parameters script writes from ngspice block runs at one corner.

Analog signals are real values sampled 32 times a UI (3.90625 ps). Clock edges, decisions and flop outputs are events at exact times, and every delay is scheduled from the time of its own cause, so nothing is rounded to the sample grid except the analog waveforms. A slicer reads its summer at its own clock edge by interpolating between the samples on either side.

Design
------

Time base
~~~~~~~~~

Every file uses ``timescale 1ps/1fs``. ``sample_clock`` makes the sample clock of the lanes. It rises at each sample instant and falls half a sample later, and it schedules every edge from its own index, so the rounding to femtoseconds never accumulates. The channel produces the pad sample of instant *n* on the rising edge, the summers step to instant *n* on the falling edge, and the slicers read the summer outputs on the next rising edge. One sample clock serves any number of lanes.

With the plusarg ``+pause_idle`` the sample clock stops while every lane stands still, and the results are the same bit for bit. A lane stands still once the last edge has left the channel's tables, the summers' outputs no longer change from one sample to the next with no DAC change pending, and no slicer waits for a decision. Any of the following wakes the clock, which then resumes at the first sample instant at or after the event: a DQ or aggressor edge, a change of a decision or code at a summer, and a slicer clock edge. The slicers fill the samples of the pause with the last value of their summer, which stood still throughout. The pad, the summer outputs and the slicers' histories are therefore exactly what a clock that never stops gives, and only the samples in which nothing moves are left out. A summer offset, Vref and ``channel_reach`` are taken as fixed during a pause, so change them only while samples run, for example at time zero. A change during a pause stops the simulation at the next sample.

Channel and pad
~~~~~~~~~~~~~~~

``channel_model`` superposes step responses bit by bit. An edge of the DQ driver at time *t*\ :sub:`e` adds

   v(t) += s(t − t\ :sub:`e`) − s(∞)

to the pad, where *s* is ``step_rise`` less ``level_low`` for a rising edge and ``step_fall`` less ``level_high`` for a falling one. An aggressor edge adds ``xtalk_rise`` or ``xtalk_fall`` in the same way. The table is interpolated linearly between its samples, so an edge between two samples gives the same shape a fraction of a sample later. Past the 24 UI of the table a DQ edge has settled on the steady levels, so a rising edge leaves ``level_high`` - ``level_low`` and a falling edge the opposite, and an aggressor edge leaves nothing. The measured tables end up to 1.4 mV short of the levels at 24 UI, and over thousands of edges their last samples would add up to a drift of the pad, so the rest of the tail arrives as a step at the end of the table instead. An edge counts from the first sample after it, so an edge exactly on a sample leaves that sample alone.

``skew_ps`` delays both the victim's and the aggressor's edges of this lane. ``reach`` (1 for the measured channel) multiplies every post-cursor of each step response by its value: the step is differenced into a pulse, every sample more than half a UI after the pulse's peak is scaled, and the pulse is summed back into a step. The step is then scaled back to its own swing, so the long-run levels stay where they are and the main cursor shrinks, as in a lossier channel. Use a reach of 2 or more for a channel beyond the reach of tap one.

Note that a released DQ driver reads as ``level_low``, which is 0 V with the termination to ground.

Summer
~~~~~~

``summer_model`` is one pole behind a compressing input pair. With *x* = DQ − Vref + offset,

   u = C · tanh(G · x / C),   τ · dy/dt = u + w − y

where *G* is ``summer_gain`` and τ is ``summer_tau_ps``. The small-signal gain is *G*. ``summer_limit`` is the summer's output at the long-run levels as the trim sees it: half the distance between the trim codes that balance the outputs at ``level_low`` and at ``level_high``, times ``trim_lsb``. The ceiling *C* is fitted at time zero to give exactly that half difference at the two levels, so the model's trim sweep steps at the codes of the transistor summer. Far from Vref the output approaches ±\ *C*. When *G* times half the swing does not exceed ``summer_limit``, the pair shows no compression at the levels, and the model is linear up to ±\ ``summer_limit`` and flat beyond it. The DAC term *w* is

   w = trim · ``trim_lsb`` − Σ\ :sub:`k` (2·d\ :sub:`k` − 1) · tap\ :sub:`k` · lsb\ :sub:`k`

with *d*\ :sub:`k` the decision that feeds tap *k* and lsb\ :sub:`k` equal to ``tap1_lsb`` for tap one and ``tap_lsb`` for taps two to four. A positive tap code lowers the output after a one, so it cancels a positive post-cursor, and a positive trim code raises the output. The outputs are ``summer_cm`` ± y/2.

The pole is stepped exactly over each sample. The input is taken as a ramp between samples, and each change of *w* enters as a step at its own time, so a tap that switches in the middle of a sample settles from that instant.

Slicers
~~~~~~~

``slicer_model`` fires on the rising edge of its clock at time *t*\ :sub:`f`. It takes the mean of the differential input over the aperture *A* (``slicer_aperture_ps``) that ends at the edge, adds its own offset, and compares the result with the sensitivity *S* (``slicer_sensitivity``):

========================  ====================================
Mean input plus offset    SR latch output at t\ :sub:`f` + ``slicer_delay_ps``
========================  ====================================
above +S                  1
below −S                  0
between −S and +S         unchanged, as the latch holds when neither slicer output rises
========================  ====================================

A positive offset therefore moves the threshold down by its own size. ``err_slicer_model`` is the same core with its threshold ``error_threshold`` · ``error_lsb`` subtracted from the offset, so its latch is 1 only while summer E is above the threshold. It fires on the even clock and feeds nothing back.

Strobe path
~~~~~~~~~~~

``strobe_model`` follows the strobe from the driver to the two sampling clocks:

1. A DQS_t edge at the driver crosses zero at the pads ``dqs_pad_rise_ps`` or ``dqs_pad_fall_ps`` later. Released legs (both low) read as low.
2. The preamble gate holds ``gate_en`` in a latch that is transparent while the strobe is low, and passes the strobe ANDed with it, so a pulse passes whole or not at all.
3. The rising edges are delayed by ``strobe_insertion_ps`` and the falling edges by that plus the duty error *D* = ``strobe_duty_ps`` + ``dqs_trim_ps`` · dqs_trim + ``dqs_offset_ps`` · dqs_offset_mv.
4. ``delay_model`` adds ``dqs_delay_table[dqs_delay]``, and a second ``delay_model`` adds ``deskew_table[deskew]``.
5. The clock generator gives ``ck_e`` in phase with the strobe and ``ck_o`` as its complement.

The gate acts at the pad crossings, ahead of every delay, because the parameter file gives the insertion delay as one figure. The receiver's own delay (about 43 ps at typical) is small against the 1 ns grid of the gate. A code change while edges are in flight never reorders them, since an edge is never passed ahead of the one before it.

Deserialiser
~~~~~~~~~~~~

``deserialiser_model`` has the flops of the slice, each showing its input ``flop_delay_ps`` after its clock edge:

=============  ============  ================  =====================================
Flop           Clock         Input             Use
=============  ============  ================  =====================================
``even_1``     ``ck_o``      latch E           tap two of summer E, ``nibble[2]``
``even_2``     ``ck_o``      ``even_1``        tap four of summer E, ``nibble[0]``
``even_3``     ``ck_e``      ``even_1``        tap three of summer O
``odd_1``      ``ck_e``      latch O           tap two of summer O
``odd_2``      ``ck_e``      ``odd_1``         tap four of summer O
``odd_3``      ``ck_o``      ``odd_1``         tap three of summer E, ``nibble[1]``
``error_1``    ``ck_o``      error latch       ``error[1]``
``error_2``    ``ck_o``      ``error_1``       ``error[0]``
divider        ``ck_e``      its own inverse   ``nib_clk`` is its complement
=============  ============  ================  =====================================

Tap one of each summer comes straight from the other slicer's latch. The nibble flops take latch O, ``even_1``, ``odd_3`` and ``even_2`` on the rising edge of the divider, so ``nibble`` and ``error`` change just after ``nib_clk`` falls and hold through its rising edge, where the gearbox captures them. ``nibble[0]`` is the earliest bit. The divider starts at 0 and keeps its phase between reads, as the gate passes a multiple of four rising edges a read.

Bench DRAM
~~~~~~~~~~

``dram_model`` drives the DQ of every lane, the DQS pair and one aggressor of a byte. On each rising ``clk`` edge at which ``read_request`` is high it queues a read of ``read_words`` 16-bit words. The first toggling DQS_t rising edge comes ``latency_ps`` after that clock edge, and the read runs as follows:

1. 3 ns of static preamble (DQS_t low, DQS_c high, DQ low),
2. 8 toggling strobe cycles with DQ low,
3. the data, one bit launched with each strobe edge, the first with a rising edge,
4. 8 toggling cycles with DQ low,
5. 3 ns of static postamble, then release of both strobe legs.

When the static preamble of the next read would start before the release, the strobe stays in its static state until the next read toggles, as a DRAM shortens its static phases between back-to-back reads.

=================  =========================================================================================
``read_pattern``   Data of every lane
=================  =========================================================================================
0                  PRBS7 (x^7 + x^6 + 1), continued from read to read
1                  PRBS15 (x^15 + x^14 + 1), continued from read to read
2                  32 ones then 32 zeros, repeated, from the start of each read
3                  all zeros
=================  =========================================================================================

Both PRBS generators start from the all-ones state after ``reset``, which gives the sequence of ``rtl/prbs_generator.sv`` and of ``readpath.prbs.prbs7``. The aggressor carries its own PRBS7 from the state 0x35 during the data of every read and is low otherwise.

Ports
-----

``lane_model`` is one DQ bit with its own strobe path, as in ``spice/rx_slice.sp``. Instantiate one for each DQ bit, one ``dram_model`` for the byte and one ``sample_clock``.

========================================  =====  =============  ===============================================
Port                                      Dir    Type           Function
========================================  =====  =============  ===============================================
``sample_clk``                            in     logic          From ``sample_clock``
``dq``, ``aggressor``                     in     logic          Driver states from the bench DRAM, 1 pulling up
``dqs_t``, ``dqs_c``                      in     logic          Strobe driver states from the bench DRAM
``gate_en``                               in     logic          Preamble gate enable
``dqs_delay``                             in     [6:0]          DQS delay line code, unsigned
``dqs_trim``                              in     [5:0]          DQS receiver trim, sign and magnitude
``trim_even``, ``trim_odd``               in     [7:0]          Trim of summers E and O, sign and magnitude
``error_threshold``                       in     [7:0]          Error slicer threshold, sign and magnitude
``taps``                                  in     [3:0][5:0]     Taps one to four (``taps[0]`` is tap one), sign and magnitude
``deskew``                                in     [5:0]          Deskew code of this bit, unsigned
``summer_offset_even``, ``_odd``          in     real (V)       Input offset of each summer's pair
``slicer_offset_even``, ``_odd``          in     real (V)       Input offset of each slicer
``error_offset``                          in     real (V)       Input offset of the error slicer
``dq_skew_ps``                            in     real (ps)      Extra DQ flight time of this lane
``channel_reach``                         in     real           1 for the measured channel
``dqs_offset_mv``                         in     real (mV)      DQS receiver input offset
``nib_clk``, ``nibble``, ``error``        out    logic          To the gearbox
``pad``                                   out    real (V)       DQ pad voltage
``sampled_even``, ``_odd``, ``_error``    out    real (V)       Summer output each slicer read at its last edge
``ck_e``, ``ck_o``                        out    logic          Sampling clocks
========================================  =====  =============  ===============================================

Sign bit 1 makes a code negative, and the negative zero reads as zero. Every pattern of every field is a legal code.

========================  =====  ===============  ===================================================
``dram_model`` port       Dir    Type             Function
========================  =====  ===============  ===================================================
``clk``, ``reset``        in     logic            Controller clock and synchronous reset
``read_request``          in     logic            Queue a read on this rising edge of ``clk``
``read_pattern``          in     [1:0]            Pattern of the read
``read_words``            in     [7:0]            16-bit words, 1 to 255
``latency_ps``            in     real (ps)        Request to the first toggling edge, 3000 ps or more
``dq``                    out    [LANES-1:0]      DQ driver of every lane
``aggressor``             out    logic            Aggressor driver
``dqs_t``, ``dqs_c``      out    logic            Strobe drivers, both low when released
========================  =====  ===============  ===================================================

Parameter file
--------------

The model reads the file named by the plusarg ``+params=PATH`` at time zero. Each line holds ``name value``, or ``name count v0 v1 …`` for a table, and a line that starts with ``#`` is a comment. The units are volts, picoseconds and V/V. Response tables hold 768 values, 32 a UI over 24 UI from the start of the driver's edge.

=========================  ==========  ======================================================================
Name                       Unit        Meaning
=========================  ==========  ======================================================================
``vref``                   V           Bench Vref at the summer inputs
``level_low``              V           Steady DQ pad level with the driver pulling down
``level_high``             V           Steady DQ pad level with the driver pulling up
``step_rise``              768 × V     Pad voltage after a rising edge from the low level
``step_fall``              768 × V     Pad voltage after a falling edge from the high level
``xtalk_rise``             768 × V     Change of the victim's pad after a rising aggressor edge
``xtalk_fall``             768 × V     The same for a falling aggressor edge
``dqs_pad_rise_ps``        ps          DQS_t rising edge at the driver to the zero crossing at the pads
``dqs_pad_fall_ps``        ps          The same for a falling edge
``summer_gain``            V/V         Small-signal gain at DQ = Vref
``summer_limit``           V           Output at the long-run levels, in trim codes times ``trim_lsb``
``summer_tau_ps``          ps          Output time constant with the real loads
``summer_cm``              V           Output common mode
``tap1_lsb``               V           Differential output per LSB of tap one
``tap_lsb``                V           The same for taps two to four
``trim_lsb``               V           The same for the trim DAC
``error_lsb``              V           Error slicer threshold per LSB, at summer E's output
``slicer_sensitivity``     V           Smallest input decided correctly in time
``slicer_aperture_ps``     ps          Averaging window before the clock edge, 0 to 8 samples
``slicer_delay_ps``        ps          Clock edge to SR latch output, more than 2 samples
``flop_delay_ps``          ps          Clock to q of every flop and of the divider
``strobe_insertion_ps``    ps          Pad crossing to the slicer clock at delay and deskew code 0
``strobe_duty_ps``         ps          Falling path less rising path at trim 0 and no offset
``dqs_trim_ps``            ps          Change of the duty error per trim code
``dqs_offset_ps``          ps/mV       Change of the duty error per mV of receiver input offset
``dqs_delay_table``        128 × ps    Delay added at each code, 0 at code 0
``deskew_table``           64 × ps     Delay added at each code, 0 at code 0
=========================  ==========  ======================================================================

``tests/cases/model_params_tt.txt`` holds typical-corner figures for the model's own tests. Its scalars are typed from the datasheet and the block notes, and its response tables are built from the channel's pulse cursors by ``tests/cases/model_params_tt.py``, which writes the file. It is no corner's parameter set. Besides the model's own tests only the one-lane LMS bench uses it, because that bench checks the logic and not the circuit (logic guide, section LMS bench).

Assertions
----------

Every block stops the simulation with ``$fatal`` and a message that names the instance and the value in these cases:

- a parameter that is missing, repeated, unknown or unparsable, a table whose count or number of values is wrong, no ``+params`` plusarg, or a file that cannot be opened,
- a parameter value that breaks the equations (gain, limit or time constant not positive, a negative DAC weight or delay, a slicer delay of two samples or less, a delay table that does not start at 0),
- a real input that is NaN or outside its range (offsets beyond ±0.2 V, ``dqs_offset_mv`` beyond ±50 mV, ``channel_reach`` outside 1 to 16, ``dq_skew_ps`` outside −1 to 4 UI, ``latency_ps`` below 3 ns),
- a read of 0 words, or a read whose strobe would start before the last read has ended,
- a sample clock whose rate is not 32 samples a UI, in ``sample_clock`` and in every block that counts samples,
- a slicer clock edge before the last decision has been taken,
- a summer offset, Vref or ``channel_reach`` that changed while the sample clock was paused,
- an unknown (X or Z) digital input or code.

Note that Verilator is two-state, so an X or Z driven by a testbench arrives as 0 or 1 and the unknown-input checks never fire in it. They are written for a four-state simulator, and the tests that drive X and Z are listed as expected failures (see below).

Testing the model
-----------------

Run the tests with

.. code-block:: text

   build/venv/bin/python3 -m pytest tests/test_model.py

``make test`` runs them with the rest of the project. The tests lint the model with ``verilator --lint-only -Wall`` (every waiver sits in ``model/waivers.vlt`` with its reason), build ``tests/model/tb_model.sv`` once with ``verilator --binary --timing -j 2``, and run it once a case with ``+test=NAME``. A case fails on any failed check, a missing result line or a non-zero exit, and a case that must stop fails unless the simulation ends with the expected message. The unit cases write their own parameter files with distinct weights and delays, so a swapped table or weight shows. On commit 1dc1a8c the 46 cases took 57 s of wall time with at most 2 cores, including about 25 s for the build, and 42 passed with the 4 unknown-input cases failing as expected. One of them checks that ``tests/cases/model_params_tt.txt`` is exactly what its generator writes.

=============================  =====================================================================================
Case                           Known answer
=============================  =====================================================================================
``channel_bits``               64 bits through an ideal step come back at ``level_low`` and ``level_high`` at every sample
``channel_step``               One rising edge on a sample gives ``step_rise`` at every later sample within 1e-12 V
``channel_pulse``              A rise and a fall one UI apart give the superposition of the two tables
``channel_crosstalk``          Aggressor edges give ``xtalk_rise`` and ``xtalk_fall``
``channel_reach``              Reach 2 doubles post-cursors one to four against the main cursor, keeps the pre-cursor against it and the swing of a step, and 8 samples of skew shift the pulse by 8 samples
``summer_step``                A 1 mV step gives the gain within 0.2 %, the time constant within 0.5 % at every sample of the decay, the 63 % point within 0.5 ps, and the common mode
``summer_taps``                Each tap at ±10 after a one and after a zero, and the trim at ±20, give their signed weights
``summer_dac_timing``          A tap step 1.5 ps into a sample settles from that instant
``summer_limit``               The long-run levels give a half swing of ``summer_limit`` within 0.1 µV, the high level is compressed, 0.5 V either side of Vref gives more and is odd about Vref, and ±5 mV of offset acts as ±5 mV of DQ
``summer_linear_limit``        With no compression at the levels the output is linear there and held at ±``summer_limit`` 0.5 V away
``slicer_offset``              Offsets of +3 mV and −3 mV move the threshold to −3 mV and +3 mV, with an undecided band of ±``slicer_sensitivity``
``slicer_error_threshold``     Codes +20, −20 and 0 put the threshold at the code times ``error_lsb``, and 2 mV of offset moves it by −2 mV
``slicer_aperture``            The mean over the aperture of a ramp, the decision against the point value, and the latch at ``slicer_delay_ps``
``strobe_tables``              Both delays at four codes each, against two tables that differ
``strobe_duty``                Both sampling edges over 8 cycles at trim 0, +6 and −6 and at 4 mV of receiver offset
``strobe_gate``                A gate opened and closed in the middle of high phases passes three whole pulses
``dram_patterns``              Timeline of each read, PRBS7 continued over two reads, PRBS15, long runs and zeros on lanes 0 and 7, and the aggressor's PRBS7
``dram_back_to_back``          A read whose preamble falls in the last postamble keeps the strobe driven
``lane_prbs7``                 Three reads of 64, 64 and 32 PRBS7 bits through eight lanes at ``model_params_tt.txt`` come back with no error, and the error bits follow the even data at threshold 0 and stay at 0 and 1 at +127 and −127
``lane_reach``                 The same reads with ``channel_reach`` at 4 and the codes of the measured channel make errors
Paused lane                    ``lane_prbs7`` and ``lane_reach`` with ``+pause_idle`` give the same received bits, error bits, eye and sum of sampled values to 17 digits as without it, from fewer than 60 % of the sample instants
``lane_speed``                 Eight lanes on PRBS15, for the speed figure
Parameter file faults          Nine faulty files, a missing file and a missing plusarg each stop with their own message
NaN and range                  NaN on reach, a summer offset, a slicer offset, the DQS offset and the latency, a read of 0 words and overlapping reads each stop
Sample rate                    A channel clocked at half the rate, with and without ``+pause_idle``, and a sample clock built for 16 samples a UI, each stop
Unknown inputs                 X on a summer decision, a slicer clock, a delay code and ``read_request``. Expected to fail in Verilator, see above
=============================  =====================================================================================

In ``lane_prbs7`` the testbench sets the codes from the parameters as a designer would: the delay code that puts the middle of the aperture on the peak of the summer's pulse response, modulo one UI, each tap at half of its post-cursor over its LSB, and the trim against the offset of Vref from the midpoint of the levels. At the typical figures this gave delay code 117, taps 5, 7, 4 and 3 and trim 0, and an inner eye of 204.2 mV at the summer outputs of lane 0 (ones down to 91.9 mV, zeros up to −112.3 mV).

Speed
-----

Eight lanes over 200,000 UI of PRBS15 (back-to-back reads of 255 words, 6,476,032 samples of 3.9 ps) took 97.3 s of CPU time on one core, which is 532,000 sample-lane evaluations a CPU second. The figure is from ``/usr/bin/time -v tb_model +test=lane_speed +params=tests/cases/model_params_tt.txt +ui=200000`` on the testbench built from commit 16050a3, with other work on the machine (load average about 4.5 on 8 cores). ``test_speed`` runs the same case over 8,192 UI on every test run and prints the rate. The idle blocks of the unit cases in the same testbench run on the same sample clock and are counted in the figure. A sampled profile (``perf record`` of the same case over 20,000 UI) put about 27 % of the time in Verilator's scheduling of events and processes, and about 15 % in turning times into sample indices, which every sampled block does at each sample. Every block now takes its index from the sample clock, and the speed figure above was not measured again since. The pause with ``+pause_idle`` leaves out idle samples only, so it gives nothing on this case, whose reads follow each other with no gap.

Limits of the model
-------------------

- The compression is odd about Vref, while the transistor summer compresses its low side more than its high side. The fit matches the half swing at the long-run levels, not each level.
- The model has no noise, jitter, kickback or tap-DAC glitch. The slicer decides from the mean over its aperture, with a hard band of ±``slicer_sensitivity`` in which the latch holds.
- All flops and the divider share one clock-to-q delay, and the clock generator adds no skew.
- The gate acts at the pad crossings, and a released strobe reads as low.
