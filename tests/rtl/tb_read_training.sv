// Read-training sequencer testbench

`timescale 1ps / 1fs

module tb_read_training;
  import training_pkg::*;

  localparam int LANES = 8;
  localparam real UI = 125.0;
  localparam int READ_LATENCY = 4;

  // Case from the command line
  string name = "good";
  real   reach = 1.0;
  real   latency_ps = 9010.0;
  int    skew_order = 1;
  real   offset_sign = 1.0;
  int    babble = 0;
  int    wrong_seed = 0;
  int    late_errors = 0;
  int    override = 0;
  real   trim_shift = 0.0;
  real   skew_step = 6.0;
  int    expect_cause = 0;
  int    host_reads = 0;

  // Stand-in slices, voltages in mV referred to DQ and times in ps
  real cursor [5] = '{70.0, 35.0, -12.0, 8.0, -4.0};
  real gain = 2.0;
  real trim_lsb = 1.0;
  real tap1_lsb = 3.0;
  real tap_lsb = 0.8;
  real error_lsb = 1.0;
  real insertion = 237.5;
  real delay_step = 1.25;
  real deskew_step = 1.5;
  real duty_error = 7.0;
  real duty_step = 0.5;
  real eye_centre = 62.5;
  real eye_half = 30.0;
  real summer_offset [LANES];
  real slicer_offset_even [LANES];
  real slicer_offset_odd [LANES];
  real error_offset [LANES];
  real dq_skew [LANES];

  logic                       clk = 1'b0;
  logic                       reset = 1'b1;
  logic                       start = 1'b0;
  logic                       code_override = 1'b0;
  logic                       read_request;
  logic [1:0]                 read_pattern;
  logic [7:0]                 read_words;
  logic                       gate_en;
  logic                       gate_idle;
  logic                       gate_full;
  logic                       read_start = 1'b0;
  logic                       host_clear = 1'b0;
  logic [7:0]                 host_words = '0;
  logic [15:0]                host_count = '0;
  logic [LANES-1:0]           first_word = '0;
  logic [LANES-1:0]           word_valid = '0;
  logic [LANES-1:0][15:0]     word_data = '0;
  logic [LANES-1:0][15:0]     word_error = '0;
  logic [LANES-1:0][15:0]     word_error_mask = '0;
  logic [LANES-1:0][4:0]      word_bits = '0;
  logic                       drive;
  logic                       drive_gate;
  logic [6:0]                 dqs_delay;
  logic [5:0]                 dqs_trim;
  logic [7:0]                 gate_open;
  logic [7:0]                 gate_close;
  logic [LANES-1:0][7:0]      trim_even;
  logic [LANES-1:0][7:0]      trim_odd;
  logic [LANES-1:0][7:0]      error_threshold;
  logic [LANES-1:0][3:0][5:0] taps;
  logic [LANES-1:0][5:0]      deskew;
  logic [LANES-1:0][3:0]      slip;
  logic [7:0]                 update_address;
  logic [31:0]                update_data;
  logic                       update_enable;
  logic                       busy;
  logic                       done;
  logic                       fail;
  logic [3:0]                 cause;
  logic                       timeout;
  logic                       reading;
  logic [31:0]                reads_issued;
  logic [LANES-1:0]           locked;
  logic [LANES-1:0][31:0]     errors;
  logic [LANES-1:0][31:0]     checked_words;

  // Bit weights of the stand-in's delays, in UI/1024
  logic [6:0][11:0] line_weights;
  logic [5:0][11:0] deskew_weights;
  int weight_scale = 1;

  always_comb begin
    for (int index = 0; index < 7; index++)
      line_weights[index] = 12'(int'(weight_scale * delay_step * (1 << index) * 1024.0 / UI + 0.5));
    for (int index = 0; index < 6; index++)
      deskew_weights[index] = 12'(int'(weight_scale * deskew_step * (1 << index) * 1024.0 / UI + 0.5));
  end

  read_training #(
    .LANES(LANES),
    .GATE_STEPS(8),
    .TRIM_WORDS(4),
    .PRBS_WORDS(16),
    .COARSE_STEP(4),
    .LMS_WORDS(16),
    .LMS_READS(48),
    .FINE_STEP(4),
    .VERTICAL_STEP(4),
    .FINAL_WORDS(32),
    .FINAL_READS(2),
    .READ_CYCLES(128)
  ) dut (
    .clk,
    .reset,
    .start,
    .code_override,
    .gate_only(1'b0),
    .read_start,
    .host_words,
    .host_pattern(2'(PATTERN_PRBS7)),
    .host_count,
    .host_select(1'b0),
    .host_clear,
    .read_latency(8'(READ_LATENCY)),
    .first_word,
    .line_weights,
    .deskew_weights,
    .read_request,
    .read_pattern,
    .read_words,
    .gate_idle,
    .gate_full,
    .word_valid,
    .word_data,
    .word_error,
    .word_error_mask,
    .word_bits,
    .drive,
    .drive_gate,
    .dqs_delay,
    .dqs_trim,
    .gate_open,
    .gate_close,
    .trim_even,
    .trim_odd,
    .error_threshold,
    .taps,
    .deskew,
    .slip,
    .update_address,
    .update_data,
    .update_enable,
    .busy,
    .done,
    .fail,
    .cause,
    .timeout,
    .reading,
    .reads_issued,
    .locked,
    .errors,
    .checked_words
  );

  gate_timer gate (
    .clk,
    .reset,
    .read_request,
    .read_words,
    .read_latency(8'(READ_LATENCY)),
    .gate_open,
    .gate_close,
    .gate_en,
    .idle(gate_idle),
    .full(gate_full)
  );

  always #1000 clk = ~clk;

  `include "checks.svh"

  always @(posedge clk) begin
    if (!reset) begin
      check((^{read_request, read_pattern, read_words, drive, dqs_delay, dqs_trim, gate_open, gate_close, trim_even,
                trim_odd, error_threshold, taps, deskew, slip, update_address, update_data, update_enable, busy, done,
                fail, cause, timeout, reading, reads_issued, locked, errors, checked_words}) !== 1'bx,
            "output unknown after reset");
    end
  end

  // Registers as the sequencer stores them
  logic [31:0] stored [256];

  always @(posedge clk) if (update_enable) stored[update_address] = update_data;

  // Sign and magnitude codes
  function automatic int signed_code(input logic [7:0] code, input int width);
    int magnitude;
    magnitude = int'(code) & ((1 << (width - 1)) - 1);
    return code[width - 1] ? -magnitude : magnitude;
  endfunction

  // Gate level at a time, from its recorded edges
  localparam int GATE_HISTORY = 64;

  realtime gate_times [GATE_HISTORY];
  bit      gate_levels [GATE_HISTORY];
  int      gate_edges = 0;

  always @(gate_en) begin
    gate_times[gate_edges % GATE_HISTORY] = $realtime;
    gate_levels[gate_edges % GATE_HISTORY] = gate_en;
    gate_edges++;
  end

  function automatic bit gate_at(input realtime when);
    for (int i = gate_edges - 1; i >= 0 && i >= gate_edges - GATE_HISTORY; i--)
      if (gate_times[i % GATE_HISTORY] <= when) return gate_levels[i % GATE_HISTORY];
    return 1'b0;
  endfunction

  // Bench DRAM data
  logic [14:0] prbs_state = '1;
  bit          first_read = 1;
  bit          babble_now = 0;
  int          reads_served = 0;

  function automatic bit prbs_bit();
    bit value;
    value = prbs_state[6] ^ prbs_state[5];
    prbs_state = {prbs_state[13:0], value};
    return value;
  endfunction

  function automatic real symbol(input bit value);
    return value ? 1.0 : -1.0;
  endfunction

  // Bits of the read being served, kept static because Icarus cannot size an automatic queue
  localparam int MAX_BITS = 16 * 260;

  bit sent [MAX_BITS];
  bit decided [MAX_BITS];
  bit errored [MAX_BITS];
  int sent_count;
  int decided_count;

  // Words of one lane waiting to go out
  localparam int OUT_DEPTH = 1024;

  logic [15:0] out_data [LANES][OUT_DEPTH];
  logic [15:0] out_error [LANES][OUT_DEPTH];
  logic [15:0] out_mask [LANES][OUT_DEPTH];
  int          out_bits [LANES][OUT_DEPTH];
  int          out_head [LANES];
  int          out_tail [LANES];

  // One read through the stand-in slices and gearboxes
  real level_of [MAX_BITS];
  bit  passed [MAX_BITS];

  task automatic serve(input realtime edge_time, input logic [1:0] kind, input int words);
    int      edges;
    int      total;
    realtime first_edge;
    real     duty;
    real     weight [5];

    edges = 2 * (16 + 8 * words);
    total = 16 * (words + 2);
    first_edge = edge_time + latency_ps;
    for (int b = 0; b < total; b++) sent[b] = 1'b0;
    for (int b = 0; b < 16 * words; b++) begin
      case (kind)
        PATTERN_PRBS7: sent[16 + b] = prbs_bit();
        PATTERN_RUNS: sent[16 + b] = (b % 64) < 32;
        default: sent[16 + b] = 1'b0;
      endcase
    end

    // Pad level of every bit, the same on every lane
    for (int tap = 0; tap < 5; tap++) weight[tap] = cursor[tap] * (tap > 0 ? reach : 1.0);
    for (int b = 0; b < total + 8; b++) begin
      level_of[b] = 0.0;
      for (int tap = 0; tap < 5; tap++) begin
        bit value;
        value = (b - tap >= 0 && b - tap < total) ? sent[b - tap] : 1'b0;
        level_of[b] += weight[tap] * symbol(value);
      end
    end

    // Wait past the burst, then take every edge that the gate passed
    #(first_edge + edges * UI + 1500.0 - $realtime);
    for (int n = 0; n < edges; n++) passed[n] = gate_at(first_edge + n * UI + 1.0);
    duty = duty_error + duty_step * signed_code({2'b0, dqs_trim}, 6);

    for (int lane = 0; lane < LANES; lane++) begin
      real history [4];
      real tap_weight [4];
      real even_base;
      real odd_base;
      real threshold;
      real delay [2];
      real position [2];
      int  shift [2];
      int  skip;
      logic [23:0] lane_taps;
      logic [5:0]  skew_code;

      // Codes of this lane for the whole read
      lane_taps = taps[lane];
      skew_code = deskew[lane];
      tap_weight[0] = tap1_lsb * signed_code({2'b0, lane_taps[5:0]}, 6);
      for (int tap = 1; tap < 4; tap++) tap_weight[tap] = tap_lsb * signed_code({2'b0, lane_taps[6 * tap +: 6]}, 6);
      even_base = summer_offset[lane] + trim_lsb * signed_code(trim_even[lane], 8);
      odd_base = summer_offset[lane] + trim_lsb * signed_code(trim_odd[lane], 8);
      threshold = error_lsb * signed_code(error_threshold[lane], 8) - error_offset[lane];
      for (int phase = 0; phase < 2; phase++) begin
        delay[phase] = insertion + delay_step * dqs_delay + deskew_step * skew_code + (phase ? duty : 0.0)
                     - dq_skew[lane];
        shift[phase] = $floor(delay[phase] / UI);
        position[phase] = delay[phase] - UI * shift[phase];
      end

      decided_count = 0;
      for (int tap = 0; tap < 4; tap++) history[tap] = -1.0;
      for (int n = 0; n < edges; n++) begin
        real summed;
        int  b;
        int  phase;
        bit  decision;
        if (!passed[n]) continue;
        phase = n % 2;
        b = n + shift[phase];
        summed = (b >= 0 ? level_of[b] : -weight[0] - weight[1] - weight[2] - weight[3] - weight[4])
               + (phase ? odd_base : even_base);
        for (int tap = 0; tap < 4; tap++) summed -= tap_weight[tap] * history[tap];
        decision = summed + (phase ? slicer_offset_odd[lane] : slicer_offset_even[lane]) / gain > 0.0;

        // Outside the eye a bit that differs from its neighbour on that side decides at random
        if (position[phase] < eye_centre - eye_half || position[phase] > eye_centre + eye_half) begin
          int neighbour;
          bit this_bit;
          bit that_bit;
          neighbour = position[phase] < eye_centre ? b - 1 : b + 1;
          this_bit = (b >= 0 && b < total) ? sent[b] : 1'b0;
          that_bit = (neighbour >= 0 && neighbour < total) ? sent[neighbour] : 1'b0;
          if (this_bit != that_bit) decision = 1'($urandom_range(1));
        end
        if (late_errors && lane == 2 && n == 100 && dut.step == CAUSE_FINAL) decision = !decision;

        decided[decided_count] = decision;
        errored[decided_count] = phase == 0 && summed > threshold;
        decided_count++;
        for (int tap = 3; tap > 0; tap--) history[tap] = history[tap - 1];
        history[0] = symbol(decision);
      end

      // The first two nibbles after reset are lost
      // Once training has ended the gearboxes take their slips from the registers, as in the byte top.
      skip = first_read ? 8 : 0;
      skip += drive_gate ? slip[lane] : stored[8'h12 + 4 * lane][11:8];
      for (int start_bit = skip; start_bit < decided_count; start_bit += 16) begin
        logic [15:0] data;
        logic [15:0] error;
        logic [15:0] mask;
        int count;
        data = '0;
        error = '0;
        mask = '0;
        count = 0;
        for (int i = 0; i < 16 && start_bit + i < decided_count; i++) begin
          data[i] = decided[start_bit + i];
          mask[i] = ((start_bit + i) % 2) == 0;
          error[i] = mask[i] && errored[start_bit + i];
          count++;
        end
        out_data[lane][out_tail[lane] % OUT_DEPTH] = data;
        out_error[lane][out_tail[lane] % OUT_DEPTH] = error;
        out_mask[lane][out_tail[lane] % OUT_DEPTH] = mask;
        out_bits[lane][out_tail[lane] % OUT_DEPTH] = count;
        out_tail[lane]++;
      end
    end
    if (passed[0] || passed[edges - 1]) first_read = 0;
    reads_served++;
  endtask

  // Serve reads one after another, as the sequencer issues them
  initial begin
    forever begin
      realtime edge_time;
      @(posedge clk);
      if (read_request) begin
        edge_time = $realtime;
        serve(edge_time, read_pattern, int'(read_words));
      end
    end
  end

  // Put the words out one a cycle, or babble on lane 5
  always @(negedge clk) begin
    for (int lane = 0; lane < LANES; lane++) begin
      word_valid[lane] = 1'b0;
      if (out_head[lane] != out_tail[lane]) begin
        word_valid[lane] = 1'b1;
        word_data[lane] = out_data[lane][out_head[lane] % OUT_DEPTH];
        word_error[lane] = out_error[lane][out_head[lane] % OUT_DEPTH];
        word_error_mask[lane] = out_mask[lane][out_head[lane] % OUT_DEPTH];
        word_bits[lane] = 5'(out_bits[lane][out_head[lane] % OUT_DEPTH]);
        out_head[lane]++;
      end else if (babble_now && lane == 5) begin
        word_valid[lane] = 1'b1;
        word_data[lane] = 16'(~word_data[lane]);
        word_bits[lane] = 5'd16;
      end
    end
  end

  always @(posedge clk) if (babble && dut.step == CAUSE_COARSE) babble_now = 1;

  // Bits of lane 0 at every gate step
  int gate_bits [256];
  int gate_swept = 0;

  always @(posedge clk) if (dut.state == dut.GATE_EVAL) begin
    gate_bits[dut.code[7:0]] = dut.bits[0];
    gate_swept = int'(dut.code) + 1;
  end

  // Expected codes
  function automatic int nearest(input real value);
    return value >= 0.0 ? int'($floor(value + 0.5)) : -int'($floor(-value + 0.5));
  endfunction

  function automatic int clamp(input int value, input int limit);
    return value > limit ? limit : value < -limit ? -limit : value;
  endfunction

  // Sampling point of a lane and phase inside its UI
  function automatic real sampling_position(input int lane, input bit odd, input int delay_code, input int skew_code,
                                            input int trim_code);
    real delay;
    delay = insertion + delay_step * delay_code + deskew_step * skew_code
          + (odd ? duty_error + duty_step * trim_code : 0.0) - dq_skew[lane];
    return delay - UI * $floor(delay / UI);
  endfunction

  // Trims after the level sweep and the error slicer's zero, as the sequencer leaves them
  int level_trim_even [LANES];
  int level_trim_odd [LANES];
  int error_zero [LANES];
  bit level_seen = 0;
  bit zero_seen = 0;

  always @(posedge clk) begin
    if (!level_seen && dut.step == CAUSE_ERROR_ZERO) begin
      level_seen = 1;
      for (int lane = 0; lane < LANES; lane++) begin
        level_trim_even[lane] = dut.trim_even_code[lane];
        level_trim_odd[lane] = dut.trim_odd_code[lane];
      end
    end
    if (!zero_seen && dut.step == CAUSE_COARSE) begin
      zero_seen = 1;
      @(posedge clk);
      for (int lane = 0; lane < LANES; lane++) error_zero[lane] = signed_code(error_threshold[lane], 8);
    end
  end

  // Judge a trained byte
  task automatic judge_trained();
    int  opens;
    int  expected;
    int  delay_code;
    int  trim_code;
    real even_position;
    real odd_position;
    real worst_offset;
    real worst_duty;

    // Gate one step before the latest passing step
    opens = int'($floor((latency_ps - 2000.0 * READ_LATENCY) / 1000.0)) - 1;
    check(stored[8'h03][15:8] == 8'(opens) && stored[8'h03][23:16] == 8'(opens + 3),
          $sformatf("gate steps %0d and %0d, expected %0d and %0d", stored[8'h03][15:8], stored[8'h03][23:16],
                    opens, opens + 3));
    $display("gate: open %0d, close %0d", stored[8'h03][15:8], stored[8'h03][23:16]);

    // Level sweep and error zero
    for (int lane = 0; lane < LANES; lane++) begin
      expected = nearest(-(summer_offset[lane] + slicer_offset_even[lane] / gain) / trim_lsb);
      check(level_trim_even[lane] >= expected - 1 && level_trim_even[lane] <= expected + 1,
            $sformatf("lane %0d level trim even %0d, expected %0d", lane, level_trim_even[lane], expected));
      expected = nearest(-(summer_offset[lane] + slicer_offset_odd[lane] / gain) / trim_lsb);
      check(level_trim_odd[lane] >= expected - 1 && level_trim_odd[lane] <= expected + 1,
            $sformatf("lane %0d level trim odd %0d, expected %0d", lane, level_trim_odd[lane], expected));
      expected = nearest((error_offset[lane] - slicer_offset_even[lane] / gain) / error_lsb);
      check(error_zero[lane] >= expected - 2 && error_zero[lane] <= expected + 2,
            $sformatf("lane %0d error zero %0d, expected %0d", lane, error_zero[lane], expected));
    end
    $display("level trims of lane 0: even %0d, odd %0d, error zero %0d", level_trim_even[0], level_trim_odd[0],
             error_zero[0]);

    // Taps
    for (int lane = 0; lane < LANES; lane++) begin
      for (int tap = 0; tap < 4; tap++) begin
        int code;
        code = signed_code({2'b0, stored[8'h11 + 4 * lane][8 * tap +: 6]}, 6);
        expected = clamp(nearest(cursor[tap + 1] * reach / (tap == 0 ? tap1_lsb : tap_lsb)), 31);
        check(code >= expected - 2 && code <= expected + 2,
              $sformatf("lane %0d tap %0d at %0d, expected %0d", lane, tap + 1, code, expected));
      end
    end
    $display("taps of lane 0: %0d %0d %0d %0d", signed_code({2'b0, stored[8'h11][5:0]}, 6),
             signed_code({2'b0, stored[8'h11][13:8]}, 6), signed_code({2'b0, stored[8'h11][21:16]}, 6),
             signed_code({2'b0, stored[8'h11][29:24]}, 6));

    // Sampling points near each eye centre, even and odd together
    delay_code = stored[8'h02][6:0];
    trim_code = signed_code({2'b0, stored[8'h02][13:8]}, 6);
    worst_offset = 0.0;
    worst_duty = 0.0;
    for (int lane = 0; lane < LANES; lane++) begin
      int skew_code;
      skew_code = stored[8'h12 + 4 * lane][5:0];
      even_position = sampling_position(lane, 0, delay_code, skew_code, trim_code);
      odd_position = sampling_position(lane, 1, delay_code, skew_code, trim_code);
      check(even_position > eye_centre - 8.0 && even_position < eye_centre + 8.0,
            $sformatf("lane %0d even sample at %0.1f ps", lane, even_position));
      check(odd_position > eye_centre - 8.0 && odd_position < eye_centre + 8.0,
            $sformatf("lane %0d odd sample at %0.1f ps", lane, odd_position));
      if ($abs(even_position - eye_centre) > worst_offset) worst_offset = $abs(even_position - eye_centre);
      if ($abs(odd_position - eye_centre) > worst_offset) worst_offset = $abs(odd_position - eye_centre);
      if ($abs(odd_position - even_position) > worst_duty) worst_duty = $abs(odd_position - even_position);
    end
    check(worst_duty <= 3.0, $sformatf("even and odd samples %0.2f ps apart", worst_duty));
    $display("strobe: delay %0d, duty trim %0d, worst sample %0.2f ps from centre, even and odd %0.2f ps apart",
             delay_code, trim_code, worst_offset, worst_duty);

    // Vertical centres
    for (int lane = 0; lane < LANES; lane++) begin
      int code;
      code = signed_code(stored[8'h10 + 4 * lane][7:0], 8);
      expected = nearest(-(summer_offset[lane] + slicer_offset_even[lane] / gain) / trim_lsb);
      check(code >= expected - 3 && code <= expected + 3,
            $sformatf("lane %0d vertical trim even %0d, expected %0d", lane, code, expected));
      code = signed_code(stored[8'h10 + 4 * lane][15:8], 8);
      expected = nearest(-(summer_offset[lane] + slicer_offset_odd[lane] / gain) / trim_lsb);
      check(code >= expected - 3 && code <= expected + 3,
            $sformatf("lane %0d vertical trim odd %0d, expected %0d", lane, code, expected));
    end
    $display("vertical trims of lane 0: even %0d, odd %0d", signed_code(stored[8'h10][7:0], 8),
             signed_code(stored[8'h10][15:8], 8));
  endtask

  // Clear the checkers, then read PRBS7 on the trained codes as the host does
  task automatic host_check(input int reads, input int words);
    int cycles;
    for (int lane = 0; lane < LANES; lane++) first_word[lane] = stored[8'h12 + 4 * lane][12];
    @(negedge clk) host_clear = 1'b1;
    @(negedge clk) host_clear = 1'b0;
    @(negedge clk);
    check(locked == '0, $sformatf("a host clear restarts every checker, locked %b", locked));
    for (int lane = 0; lane < LANES; lane++)
      check(checked_words[lane] == 0 && errors[lane] == 0, $sformatf("lane %0d counters cleared", lane));

    // Single reads, because the stand-in DRAM serves one read at a time
    host_words = 8'(words);
    host_count = 16'd1;
    for (int read = 0; read < reads; read++) begin
      @(negedge clk) read_start = 1'b1;
      @(negedge clk) read_start = 1'b0;
      cycles = 0;
      while ((reading || !gate_idle || cycles < 40) && cycles < 100000) begin
        @(posedge clk);
        cycles++;
      end
    end
    // The checker hunts on the first four words after the clear and judges every word after them
    for (int lane = 0; lane < LANES; lane++)
      check(locked[lane] && checked_words[lane] == reads * words - 4 && errors[lane] == 0,
            $sformatf("lane %0d host reads: locked %0d, %0d words judged, %0d errors", lane, locked[lane],
                      checked_words[lane], errors[lane]));
    $display("host reads: %0d reads of %0d words, %0d words judged on lane 0 with %0d errors", reads, words,
             checked_words[0], errors[0]);
  endtask

  initial begin
    int cycles;

    void'($value$plusargs("case=%s", name));
    void'($value$plusargs("reach=%f", reach));
    void'($value$plusargs("latency_ps=%f", latency_ps));
    void'($value$plusargs("skew_order=%d", skew_order));
    void'($value$plusargs("offset_sign=%f", offset_sign));
    void'($value$plusargs("babble=%d", babble));
    void'($value$plusargs("wrong_seed=%d", wrong_seed));
    void'($value$plusargs("late_errors=%d", late_errors));
    void'($value$plusargs("override=%d", override));
    void'($value$plusargs("trim_shift=%f", trim_shift));
    void'($value$plusargs("insertion=%f", insertion));
    void'($value$plusargs("trim_lsb=%f", trim_lsb));
    void'($value$plusargs("error_lsb=%f", error_lsb));
    void'($value$plusargs("skew_step=%f", skew_step));
    void'($value$plusargs("deskew_step=%f", deskew_step));
    void'($value$plusargs("weight_scale=%d", weight_scale));
    void'($value$plusargs("host_reads=%d", host_reads));
    for (int tap = 0; tap < 5; tap++) begin
      real value;
      if ($value$plusargs($sformatf("cursor%0d=%%f", tap), value)) cursor[tap] = value;
    end
    if (!$value$plusargs("expect_cause=%d", expect_cause)) begin
      check(0, "the case gives an expected cause");
      finish_checks();
    end

    // Offsets of both signs and a skew across the byte
    for (int lane = 0; lane < LANES; lane++) begin
      out_head[lane] = 0;
      out_tail[lane] = 0;
      summer_offset[lane] = offset_sign * (2.0 * lane - 8.0);
      slicer_offset_even[lane] = offset_sign * (lane % 2 == 0 ? 10.0 : -10.0);
      slicer_offset_odd[lane] = offset_sign * (lane % 3 == 0 ? -10.0 : 10.0);
      error_offset[lane] = offset_sign * (lane < 4 ? 10.0 : -10.0);
      dq_skew[lane] = skew_order * skew_step * (lane - 3.5);
    end
    summer_offset[3] += trim_shift;
    if (wrong_seed) prbs_state = 15'h0055;
    $display("cursors %0.1f %0.1f %0.1f %0.1f %0.1f mV", cursor[0], cursor[1], cursor[2], cursor[3], cursor[4]);
    $display("case %s: reach %0.2f, first strobe edge %0.0f ps after the request, insertion %0.1f ps, skew order %0d, offset sign %0.0f",
             name, reach, latency_ps, insertion, skew_order, offset_sign);

    repeat (4) @(posedge clk);
    @(negedge clk) reset = 1'b0;
    repeat (2) @(posedge clk);
    check(!busy && !done && !fail && !drive && !read_request, "idle after reset");

    @(negedge clk);
    code_override = 1'(override);
    start = 1'b1;
    @(negedge clk) start = 1'b0;
    check(busy, "busy after start");

    // Run to the end, reporting each step as it starts
    cycles = 0;
    while (busy && cycles < 2000000) begin
      logic [3:0] step_before;
      step_before = dut.step;
      @(posedge clk);
      cycles++;
      if (dut.step != step_before && dut.step != 0)
        $display("step %0d from cycle %0d, %0d reads so far", dut.step, cycles, reads_issued);
    end
    check(!busy, "training ends");

    // Print the bits of the gate sweep
    begin
      string line;
      line = "";
      for (int step = 0; step < gate_swept; step++) line = {line, $sformatf(" %0d:%0d", step, gate_bits[step])};
      $display("gate sweep, bits of lane 0:%s", line);
    end
    $display("ended after %0d cycles and %0d reads: done %0d, fail %0d, cause %0d, time-out %0d", cycles,
             reads_issued, done, fail, cause, timeout);

    $display("codes of lane 0: taps %0d %0d %0d %0d, trims %0d %0d, error threshold %0d, delay %0d, deskew %0d",
             signed_code({2'b0, stored[8'h11][5:0]}, 6), signed_code({2'b0, stored[8'h11][13:8]}, 6),
             signed_code({2'b0, stored[8'h11][21:16]}, 6), signed_code({2'b0, stored[8'h11][29:24]}, 6),
             signed_code(stored[8'h10][7:0], 8), signed_code(stored[8'h10][15:8], 8),
             signed_code(stored[8'h10][23:16], 8), stored[8'h02][6:0], stored[8'h12][5:0]);
    check(cause == 4'(expect_cause), $sformatf("cause %0d, expected %0d", cause, expect_cause));
    check(done == (expect_cause == 0) && fail == (expect_cause != 0), "done or fail as expected");
    check(timeout == (babble != 0), $sformatf("time-out flag %0d", timeout));
    if (override) check(reads_issued == 0 && !drive, "override issues no read");
    if (expect_cause == 0 && !override) begin
      judge_trained();
      for (int lane = 0; lane < LANES; lane++)
        check(checked_words[lane] >= 56 && errors[lane] == 0,
              $sformatf("lane %0d final count: %0d words, %0d errors", lane, checked_words[lane], errors[lane]));
      $display("final count: %0d words checked on lane 0 with %0d errors", checked_words[0], errors[0]);
      if (host_reads > 0) host_check(host_reads, 8);
    end
    finish_checks();
  end

endmodule
