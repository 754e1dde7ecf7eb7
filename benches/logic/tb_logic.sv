// Training logic around the model

`timescale 1ps/1fs

module tb_logic;

  import model_params::*;
  import training_pkg::*;

  localparam int LANES = 8;
  localparam real CLOCK_PS = 2000.0;
  localparam int READ_LATENCY = 4;
  // First toggling strobe edge after the request edge: the read latency, the gate timer's two
  // pipeline nanoseconds, the 3 ns static preamble and 0.7 ns of flight
  localparam real LATENCY_PS = READ_LATENCY * CLOCK_PS + 2000.0 + 3000.0 + 700.0;
  localparam real MISMATCH = 0.010;
  localparam int TRAINING_LIMIT = 400_000;
  localparam int CHECK_WORDS = 64;
  localparam int PHASES = 8;
  // Lane spread of the case beyond the deskew, as a share of the deskew's range
  // The deskew is shortened for this case, because a spread beyond its full range of about 80 ps leaves no strobe
  // code at which every lane decodes, and training then fails word alignment before the fine step.
  localparam real BEYOND_DESKEW = 1.2;
  localparam real SHORT_DESKEW = 0.4;
  // Weaken tap one 64 times, which puts the first post-cursor of every lane beyond its reach
  // No channel_reach can, because the stretch keeps the long-run swing, so the stretched first post-cursor
  // stays far below the reach of tap one at its full weight.
  localparam real WEAK_TAP_ONE = 1.0 / 64.0;
  // Steps 3 to 6 pass with the burst on time, so 27 ns later steps 30 to 33 would, the latest beyond the sweep
  localparam real LATE_BURST_PS = 27000.0;
  // The checker hunts on the first words after a clear and judges every word after them
  localparam int LOCK_WORDS = 4;

  // Gate sweep of the sequencer
  localparam int GATE_STEPS = 32;
  localparam int GATE_WORDS = 4;
  localparam int GATE_BITS = 16 * (GATE_WORDS + 2);

  // Registers
  localparam logic [7:0] CONTROL = 8'h00;
  localparam logic [7:0] STATUS = 8'h01;
  localparam logic [7:0] READ_TIMING = 8'h03;
  localparam logic [7:0] READ_COMMAND = 8'h04;
  localparam logic [7:0] LANE_BASE = 8'h10;
  localparam logic [7:0] WEIGHTS_BASE = 8'h08;
  localparam logic [7:0] WORDS_BASE = 8'h30;
  localparam logic [31:0] START = 32'h1;
  localparam logic [31:0] CLEAR = 32'h2;
  localparam logic [31:0] READ_START = 32'h4;
  localparam logic [31:0] GATE_ONLY = 32'h40;

  logic clk;
  logic reset;
  logic tick;
  logic [7:0] address;
  logic [31:0] write_data;
  logic write_enable;
  logic [31:0] read_data;
  logic read_request;
  logic [1:0] read_pattern;
  logic [7:0] read_words;
  logic [6:0] dqs_delay;
  logic [5:0] dqs_trim;
  logic logic_gate_en;
  logic gate_en;
  logic [LANES-1:0][7:0] trim_even;
  logic [LANES-1:0][7:0] trim_odd;
  logic [LANES-1:0][7:0] error_threshold;
  logic [LANES-1:0][3:0][5:0] taps;
  logic [LANES-1:0][5:0] deskew;
  logic [LANES-1:0] nib_clk;
  logic [LANES-1:0][3:0] nibble;
  logic [LANES-1:0][1:0] error;
  logic busy;
  logic done;
  logic fail;
  logic [3:0] cause;

  real latency_ps;
  logic [LANES-1:0] dq;
  logic aggressor;
  logic dqs_t;
  logic dqs_c;
  real summer_offset_even [LANES];
  real summer_offset_odd [LANES];
  real slicer_offset_even [LANES];
  real slicer_offset_odd [LANES];
  real error_offset [LANES];
  real dq_skew_ps [LANES];
  real channel_reach [LANES];
  real dqs_offset_mv;
  real pad [LANES];
  real sampled_even [LANES];
  real sampled_odd [LANES];
  real sampled_error [LANES];
  logic [LANES-1:0] ck_e;
  logic [LANES-1:0] ck_o;

  // The testbench takes the gate over only to move the divider's phase
  logic gate_forced;
  logic gate_force_level;
  assign gate_en = gate_forced ? gate_force_level : logic_gate_en;

  string test_case;
  string kind;
  string params_path;
  int checks;
  int failures;
  longint cycle;

  sample_clock samples (.tick);

  byte_training #(.LANES(LANES)) dut (
    .clk, .reset, .address, .write_data, .write_enable, .read_data,
    .read_request, .read_pattern, .read_words,
    .dqs_delay, .dqs_trim, .gate_en(logic_gate_en),
    .trim_even, .trim_odd, .error_threshold, .taps, .deskew,
    .nib_clk, .nibble, .error,
    .busy, .done, .fail, .cause
  );

  dram_model #(.LANES(LANES)) dram (
    .clk, .reset, .read_request, .read_pattern, .read_words, .latency_ps,
    .dq, .aggressor, .dqs_t, .dqs_c
  );

  for (genvar lane = 0; lane < LANES; lane++) begin : lanes
    lane_model slice (
      .sample_clk(tick),
      .dq(dq[lane]),
      .aggressor,
      .dqs_t,
      .dqs_c,
      .gate_en,
      .dqs_delay,
      .dqs_trim,
      .trim_even(trim_even[lane]),
      .trim_odd(trim_odd[lane]),
      .error_threshold(error_threshold[lane]),
      .taps(taps[lane]),
      .deskew(deskew[lane]),
      .summer_offset_even(summer_offset_even[lane]),
      .summer_offset_odd(summer_offset_odd[lane]),
      .slicer_offset_even(slicer_offset_even[lane]),
      .slicer_offset_odd(slicer_offset_odd[lane]),
      .error_offset(error_offset[lane]),
      .dq_skew_ps(dq_skew_ps[lane]),
      .channel_reach(channel_reach[lane]),
      .dqs_offset_mv,
      .nib_clk(nib_clk[lane]),
      .nibble(nibble[lane]),
      .error(error[lane]),
      .pad(pad[lane]),
      .sampled_even(sampled_even[lane]),
      .sampled_odd(sampled_odd[lane]),
      .sampled_error(sampled_error[lane]),
      .ck_e(ck_e[lane]),
      .ck_o(ck_o[lane])
    );
  end

  // Clock
  initial begin
    clk = 1'b0;
    cycle = 0;
    forever begin
      #(CLOCK_PS / 2.0);
      clk = !clk;
      if (clk) cycle++;
    end
  end

  // Results
  task automatic check(input string name, input bit passed, input string detail = "");
    checks++;
    if (!passed) failures++;
    $display("check %s %s %s %s", test_case, name, passed ? "pass" : "fail", detail);
  endtask

  function automatic string step_name(input logic [3:0] code);
    case (code)
      CAUSE_NONE: return "none";
      CAUSE_GATE: return "gate";
      CAUSE_TRIM: return "trim";
      CAUSE_ERROR_ZERO: return "error_zero";
      CAUSE_COARSE: return "coarse";
      CAUSE_LMS: return "lms";
      CAUSE_TAP_SATURATED: return "tap_saturated";
      CAUSE_ALIGN: return "align";
      CAUSE_FINE: return "fine";
      CAUSE_VERTICAL: return "vertical";
      CAUSE_FINAL: return "final";
      default: return $sformatf("code%0d", code);
    endcase
  endfunction

  function automatic int signed_code(input logic [7:0] code, input int width);
    int magnitude;
    magnitude = int'(code & ((8'd1 << (width - 1)) - 8'd1));
    return code[width - 1] ? -magnitude : magnitude;
  endfunction

  // Trace of lane 0's codes at every change
  logic [66:0] traced;
  always @(posedge clk) if (!reset) begin
    automatic logic [66:0] now = {taps[0], trim_even[0], trim_odd[0], error_threshold[0], dqs_delay, deskew[0],
                                  dqs_trim};
    if (now !== traced) begin
      traced = now;
      $display("trace %s 0 %0d %s %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", test_case, cycle,
               step_name(dut.sequencer.step),
               signed_code(8'(taps[0][0]), 6), signed_code(8'(taps[0][1]), 6), signed_code(8'(taps[0][2]), 6),
               signed_code(8'(taps[0][3]), 6), signed_code(trim_even[0], 8), signed_code(trim_odd[0], 8),
               signed_code(error_threshold[0], 8), dqs_delay, deskew[0], signed_code(8'(dqs_trim), 6));
    end
  end

  // Eyes cut by an end of the delay line in the last fine sweep, where the taps are on
  logic [LANES-1:0] cut_low;
  logic [LANES-1:0] cut_high;
  always @(posedge clk) if (!reset && dut.sequencer.state.name() == "FINE_EVAL" && dut.sequencer.pass_index == 2'd2) begin
    if (dqs_delay == 7'd0) cut_low = dut.sequencer.pass_even;
    if (dqs_delay == 7'd127) cut_high = dut.sequencer.pass_even;
  end

  // Order of the training steps
  cause_t steps_seen [$];
  always @(posedge clk) if (!reset && busy) begin
    if (steps_seen.size() == 0 || steps_seen[$] != cause_t'(dut.sequencer.step))
      steps_seen.push_back(cause_t'(dut.sequencer.step));
  end

  // Bits of every gate step, fewest and most over the lanes
  int gate_fewest [GATE_STEPS];
  int gate_most [GATE_STEPS];
  int gate_swept;
  always @(posedge clk) if (!reset && dut.sequencer.state == dut.sequencer.GATE_EVAL) begin
    automatic int step = int'(dut.sequencer.code);
    gate_fewest[step] = int'(dut.sequencer.bits[0]);
    gate_most[step] = int'(dut.sequencer.bits[0]);
    for (int lane = 1; lane < LANES; lane++) begin
      if (int'(dut.sequencer.bits[lane]) < gate_fewest[step]) gate_fewest[step] = int'(dut.sequencer.bits[lane]);
      if (int'(dut.sequencer.bits[lane]) > gate_most[step]) gate_most[step] = int'(dut.sequencer.bits[lane]);
    end
    if (step + 1 > gate_swept) gate_swept = step + 1;
  end

  // Print the steps of the last sweep, marking those that delivered the whole burst on every lane
  task automatic print_gate_sweep(input string run);
    string line;
    line = "";
    for (int step = 0; step < gate_swept; step++)
      line = {line, $sformatf(" %0d:%0d", step, gate_fewest[step]),
              gate_fewest[step] == gate_most[step] ? "" : $sformatf("-%0d", gate_most[step]),
              gate_fewest[step] == GATE_BITS ? "*" : ""};
    $display("gate sweep %s %s, bits of %0d:%s", test_case, run, GATE_BITS, line);
    gate_swept = 0;
  endtask

  // Host port
  task automatic write_register(input logic [7:0] where, input logic [31:0] value);
    @(negedge clk);
    address = where;
    write_data = value;
    write_enable = 1'b1;
    @(negedge clk);
    write_enable = 1'b0;
  endtask

  task automatic read_register(input logic [7:0] where, output logic [31:0] value);
    @(negedge clk);
    address = where;
    @(negedge clk);
    @(negedge clk);
    value = read_data;
  endtask

  // Bench set-up
  task automatic set_lanes();
    for (int lane = 0; lane < LANES; lane++) begin
      summer_offset_even[lane] = MISMATCH;
      slicer_offset_even[lane] = MISMATCH;
      error_offset[lane] = MISMATCH;
      summer_offset_odd[lane] = -MISMATCH;
      slicer_offset_odd[lane] = -MISMATCH;
      // Spread the lanes over 28 ps of DQ flight time
      dq_skew_ps[lane] = 4.0 * lane;
      channel_reach[lane] = 1.0;
    end
  endtask

  // Delay of each code bit in UI/1024, from the model's tables, which the parameters step builds by superposition
  function automatic logic [11:0] weight(input real delay_ps);
    return 12'($rtoi(delay_ps * 1024.0 / UI_PS + 0.5));
  endfunction

  task automatic write_weights();
    logic [11:0] line [8];
    logic [11:0] skew [6];
    for (int index = 0; index < 7; index++) line[index] = weight(dqs_delay_table[1 << index] - dqs_delay_table[0]);
    line[7] = '0;
    for (int index = 0; index < 6; index++) skew[index] = weight(deskew_table[1 << index] - deskew_table[0]);
    for (int pair = 0; pair < 4; pair++)
      write_register(WEIGHTS_BASE + 8'(pair), {4'b0, line[2 * pair + 1], 4'b0, line[2 * pair]});
    for (int pair = 0; pair < 3; pair++)
      write_register(WEIGHTS_BASE + 8'(4 + pair), {4'b0, skew[2 * pair + 1], 4'b0, skew[2 * pair]});
  endtask

  task automatic restart(input real latency, input real receiver_offset);
    reset = 1'b1;
    gate_forced = 1'b0;
    gate_force_level = 1'b0;
    latency_ps = latency;
    dqs_offset_mv = receiver_offset;
    steps_seen.delete();
    repeat (4) @(posedge clk);
    @(negedge clk);
    reset = 1'b0;
    write_register(READ_TIMING, 32'(READ_LATENCY));
    write_weights();
  endtask

  // Run the whole training; return 1 when it ended in time
  task automatic train(output bit ended);
    longint started;
    write_register(CONTROL, START);
    started = cycle;
    while (!busy && cycle - started < 16) @(posedge clk);
    while (!(done || fail) && cycle - started < TRAINING_LIMIT) @(posedge clk);
    ended = done || fail;
    $display("training %s: %s, cause %s, %0d cycles", test_case, done ? "done" : fail ? "fail" : "running",
             step_name(cause), cycle - started);
    print_gate_sweep("training");
  endtask

  // Host reads of PRBS7 through the checkers; per lane, whether it judged every word after its lock with no error
  // Back-to-back reads come from one command, which spaces them by their length; single reads wait for each other.
  task automatic wait_reads();
    logic [31:0] status;
    longint started;
    started = cycle;
    do begin
      repeat (16) @(posedge clk);
      read_register(STATUS, status);
    end while ((status[0] || status[24]) && cycle - started < TRAINING_LIMIT);
  endtask

  task automatic prbs_reads(input int reads, input int words, input bit back_to_back, output logic [LANES-1:0] good);
    logic [31:0] status;
    logic [31:0] count;
    logic [31:0] judged;
    write_register(CONTROL, CLEAR);
    if (back_to_back) begin
      write_register(READ_COMMAND, {16'(reads), 6'b0, 2'(PATTERN_PRBS7), 8'(words)});
      write_register(CONTROL, READ_START);
      wait_reads();
    end else begin
      write_register(READ_COMMAND, {16'd1, 6'b0, 2'(PATTERN_PRBS7), 8'(words)});
      for (int read = 0; read < reads; read++) begin
        write_register(CONTROL, READ_START);
        wait_reads();
      end
    end
    read_register(STATUS, status);
    for (int lane = 0; lane < LANES; lane++) begin
      read_register(LANE_BASE + 8'(4 * lane + 3), count);
      read_register(WORDS_BASE + 8'(lane), judged);
      good[lane] = status[8 + lane] && count == 0 && judged == 32'(reads * words - LOCK_WORDS);
      $display("reads %s lane %0d: %0d %s reads of %0d words, locked %0d, %0d errors, %0d of %0d words judged",
               test_case, lane, reads, back_to_back ? "back-to-back" : "single", words, status[8 + lane], count,
               judged, reads * words - LOCK_WORDS);
    end
  endtask

  // Gate alone, after the DRAM's latency has moved; every other code stays
  task automatic retrain_gate(output bit ended);
    longint started;
    write_register(CONTROL, START | GATE_ONLY);
    started = cycle;
    // Done and fail of the last run stay up until the sequencer takes the start
    while (!busy && cycle - started < 16) @(posedge clk);
    while (!(done || fail) && cycle - started < TRAINING_LIMIT) @(posedge clk);
    ended = done || fail;
    $display("gate %s: %s, cause %s, %0d cycles", test_case, done ? "done" : fail ? "fail" : "running",
             step_name(cause), cycle - started);
    print_gate_sweep($sformatf("gate-only +%0.0f ps", latency_ps - LATENCY_PS));
  endtask

  // Preamble start in 0.25 ns steps on the trained codes, single and back-to-back reads at each
  task automatic preamble_sweep(input string sign);
    bit ended;
    logic [LANES-1:0] good;
    for (int shift = 0; shift < 4; shift++) begin
      if (shift > 0) begin
        latency_ps = LATENCY_PS + 250.0 * shift;
        retrain_gate(ended);
        check($sformatf("preamble%0d_%s_gate", shift, sign), ended && done && !fail,
              $sformatf("preamble +%0d ps, receiver offset %.0f mV, cause %s", 250 * shift, dqs_offset_mv,
                        step_name(cause)));
      end
      prbs_reads(4, 4, 1'b0, good);
      check($sformatf("preamble%0d_%s_single", shift, sign), &good, $sformatf("lanes %b", good));
      prbs_reads(4, 4, 1'b1, good);
      check($sformatf("preamble%0d_%s_back_to_back", shift, sign), &good, $sformatf("lanes %b", good));
    end
    latency_ps = LATENCY_PS;
  endtask

  // Bits that each lane's gearbox delivers, for the isolated reads
  // Only the isolated reads collect them, since a string that grows over a whole training costs more than the lanes.
  string stream [LANES];
  bit collecting;
  for (genvar lane = 0; lane < LANES; lane++) begin : streams
    always @(posedge clk) if (collecting && !reset && dut.lanes[lane].deserialiser.word_valid)
      for (int position = 0; position < 16; position++)
        if (position < int'(dut.lanes[lane].deserialiser.word_bits))
          stream[lane] = {stream[lane], dut.lanes[lane].deserialiser.word_data[position] ? "1" : "0"};
  end

  function automatic bit one_run_of_ones(input string bits, input int count);
    int ones;
    int first;
    int last;
    ones = 0;
    first = -1;
    last = -1;
    for (int position = 0; position < bits.len(); position++)
      if (bits[position] == "1") begin
        ones++;
        if (first < 0) first = position;
        last = position;
      end
    return ones == count && last - first + 1 == count;
  endfunction

  // One read of a single 16-bit word of ones; the gearbox must deliver every one of them before the next read
  task automatic isolated_read(input bit flip_divider, output logic [LANES-1:0] good);
    real requested;
    real first_edge;
    write_register(READ_COMMAND, {16'd1, 6'b0, 2'(PATTERN_RUNS), 8'd1});
    for (int lane = 0; lane < LANES; lane++) stream[lane] = "";
    collecting = 1'b1;
    if (flip_divider) begin
      gate_force_level = 1'b0;
      gate_forced = 1'b1;
    end
    write_register(CONTROL, READ_START);
    @(posedge read_request);
    @(posedge clk);
    requested = $realtime;
    if (flip_divider) begin
      // Open inside the first strobe pulse, so the gate passes one rising edge fewer than a whole read
      first_edge = requested + latency_ps + dqs_pad_rise_ps;
      #(first_edge + 50.0 - $realtime);
      gate_force_level = 1'b1;
      #(first_edge + (16 + 16 + 16) * UI_PS + 1000.0 - $realtime);
      gate_force_level = 1'b0;
      gate_forced = 1'b0;
    end
    // The gearbox flushes its tail 8 cycles after the last nibble
    #(latency_ps + 5000.0 + 40.0 * CLOCK_PS);
    collecting = 1'b0;
    for (int lane = 0; lane < LANES; lane++) good[lane] = one_run_of_ones(stream[lane], 16);
  endtask

  // Cases
  task automatic case_train();
    bit ended;
    logic [LANES-1:0] good;
    int trained;
    int alignment_at;
    int lms_at;
    set_lanes();
    restart(LATENCY_PS, 10.0);
    train(ended);
    check("ended", ended, "training ends within its limit");
    check("done", done && !fail, $sformatf("cause %s", step_name(cause)));

    // Word alignment only once the taps are on
    alignment_at = -1;
    lms_at = -1;
    foreach (steps_seen[index]) begin
      if (steps_seen[index] == CAUSE_ALIGN && alignment_at < 0) alignment_at = index;
      if (steps_seen[index] == CAUSE_LMS && lms_at < 0) lms_at = index;
    end
    check("alignment_after_lms", lms_at >= 0 && alignment_at > lms_at,
          $sformatf("LMS at step %0d, alignment at step %0d", lms_at, alignment_at));

    prbs_reads(8, CHECK_WORDS, 1'b0, good);
    trained = 0;
    for (int lane = 0; lane < LANES; lane++) begin
      check($sformatf("lane%0d_prbs7", lane), good[lane], $sformatf("%0d words", 8 * CHECK_WORDS));
      if (good[lane] && done) trained++;
    end
    preamble_sweep("plus");

    // Isolated reads at every word phase, with the divider in both phases
    for (int phase = 0; phase < 2; phase++) begin
      if (phase == 1) isolated_read(1'b1, good);
      for (int slip = 0; slip < 16; slip++) begin
        for (int lane = 0; lane < LANES; lane++) begin
          logic [31:0] timing;
          read_register(LANE_BASE + 8'(4 * lane + 2), timing);
          write_register(LANE_BASE + 8'(4 * lane + 2), {timing[31:12], 4'(slip), timing[7:0]});
        end
        isolated_read(1'b0, good);
        check($sformatf("isolated_phase%0d_slip%0d", phase, slip), &good,
              $sformatf("lanes %b deliver all 16 bits", good));
      end
    end
    $display("end %s lanes=%0d flagged=0", test_case, trained);
  endtask

  // Tap one of every lane as stored, sign and magnitude
  task automatic print_tap_one();
    logic [31:0] value;
    string line;
    line = "";
    for (int lane = 0; lane < LANES; lane++) begin
      read_register(LANE_BASE + 8'(4 * lane + 1), value);
      line = {line, $sformatf(" %0d", signed_code(value[7:0], 6))};
    end
    $display("tap one %s:%s", test_case, line);
  endtask

  task automatic case_unreachable();
    bit ended;
    bit flagged;
    model_params::load();
    model_params::tap1_lsb *= WEAK_TAP_ONE;
    set_lanes();
    restart(LATENCY_PS, 10.0);
    train(ended);
    print_tap_one();
    flagged = ended && fail && !done && cause == CAUSE_TAP_SATURATED;
    check("ended", ended, "training ends within its limit");
    check("flagged", flagged, $sformatf("tap one at %.3f mV a code, cause %s", 1000.0 * model_params::tap1_lsb,
                                        step_name(cause)));
    $display("end %s lanes=0 flagged=%0d", test_case, flagged);
  endtask

  // The burst beyond the gate sweep: its last step passes, and training must fail there
  task automatic case_late_burst();
    bit ended;
    bit flagged;
    bit last_passed;
    set_lanes();
    restart(LATENCY_PS + LATE_BURST_PS, 10.0);
    train(ended);
    last_passed = gate_fewest[GATE_STEPS - 1] == GATE_BITS && gate_most[GATE_STEPS - 1] == GATE_BITS;
    flagged = ended && fail && !done && cause == CAUSE_GATE;
    check("ended", ended, "training ends within its limit");
    check("last_step_passes", last_passed, $sformatf("step %0d delivered %0d to %0d bits of %0d", GATE_STEPS - 1,
                                                     gate_fewest[GATE_STEPS - 1], gate_most[GATE_STEPS - 1],
                                                     GATE_BITS));
    check("flagged", flagged, $sformatf("burst %0.1f ns late, cause %s", LATE_BURST_PS / 1000.0, step_name(cause)));
    check("gate_step_only", steps_seen.size() == 1 && steps_seen[0] == CAUSE_GATE,
          $sformatf("%0d steps ran", steps_seen.size()));
    $display("end %s lanes=0 flagged=%0d", test_case, flagged && last_passed);
  endtask

  // One DQ-to-DQS phase of eight across one UI, the receiver offset's sign alternating from phase to phase
  task automatic case_phase();
    bit ended;
    int phase;
    real receiver_offset;
    logic [LANES-1:0] good;
    if (!$value$plusargs("phase=%d", phase) || phase < 0 || phase >= PHASES) $fatal(1, "tb_logic: no +phase from 0 to 7");
    receiver_offset = phase % 2 == 0 ? 10.0 : -10.0;
    set_lanes();
    for (int lane = 0; lane < LANES; lane++) dq_skew_ps[lane] += phase * UI_PS / PHASES;
    restart(LATENCY_PS, receiver_offset);
    train(ended);
    check("done", ended && done && !fail, $sformatf("phase %0d, receiver offset %.0f mV, cause %s", phase,
                                                    receiver_offset, step_name(cause)));
    $display("cut %s low %b high %b", test_case, cut_low, cut_high);
    prbs_reads(8, CHECK_WORDS, 1'b0, good);
    check("prbs7", &good, $sformatf("lanes %b, %0d words each", good, 8 * CHECK_WORDS));
    $display("end %s lanes=0 flagged=0", test_case);
  endtask

  // A byte spread wider than the deskew's range
  task automatic case_spread();
    bit ended;
    model_params::load();
    for (int code = 0; code < 64; code++) model_params::deskew_table[code] *= SHORT_DESKEW;
    set_lanes();
    for (int lane = 0; lane < LANES; lane++) dq_skew_ps[lane] = lane * BEYOND_DESKEW * deskew_table[63] / (LANES - 1);
    restart(LATENCY_PS, 10.0);
    train(ended);
    check("fine_fails", ended && fail && cause == CAUSE_FINE,
          $sformatf("lanes over %.1f ps against a deskew of %.1f ps, cause %s", BEYOND_DESKEW * deskew_table[63],
                    deskew_table[63], step_name(cause)));
    $display("end %s lanes=0 flagged=0", test_case);
  endtask

  // The other sign of the receiver offset: whole training, then the preamble sweep
  task automatic case_preamble();
    bit ended;
    set_lanes();
    restart(LATENCY_PS, -10.0);
    train(ended);
    check("done", ended && done && !fail, $sformatf("receiver offset -10 mV, cause %s", step_name(cause)));
    preamble_sweep("minus");
    $display("end %s lanes=0 flagged=0", test_case);
  endtask

  initial begin
    reset = 1'b1;
    address = '0;
    write_data = '0;
    write_enable = 1'b0;
    gate_forced = 1'b0;
    gate_force_level = 1'b0;
    latency_ps = LATENCY_PS;
    dqs_offset_mv = 0.0;
    checks = 0;
    failures = 0;
    traced = '0;
    cut_low = '0;
    cut_high = '0;
    collecting = 1'b0;
    gate_swept = 0;
    set_lanes();
    if (!$value$plusargs("case=%s", kind)) $fatal(1, "tb_logic: no +case");
    // A case run more than once is told apart by its label
    if (!$value$plusargs("label=%s", test_case)) test_case = kind;
    case (kind)
      "train": case_train();
      "unreachable": case_unreachable();
      "preamble": case_preamble();
      "late_burst": case_late_burst();
      "phase": case_phase();
      "spread": case_spread();
      default: $fatal(1, "tb_logic: unknown case %s", kind);
    endcase
    $display("tb_logic: case %s, %0d checks, %0d failed, %0d of %0d samples produced", test_case, checks, failures,
             samples_produced, sample_index);
    $finish;
  end

endmodule
