// Read-training sequencer

module read_training
  import training_pkg::*;
#(
  parameter int LANES = 8,
  parameter int QUIET_CYCLES = 16,
  parameter int GATE_WORDS = 4,
  parameter int GATE_STEPS = 32,
  parameter int TRIM_WORDS = 8,
  parameter int PRBS_WORDS = 16,
  parameter int COARSE_STEP = 4,
  parameter int LMS_WORDS = 32,
  parameter int LMS_READS = 96,
  parameter int ALIGN_TRIES = 3,
  parameter int FINE_STEP = 1,
  parameter int DUTY_PROBE = 16,
  parameter int VERTICAL_STEP = 2,
  parameter int FINAL_WORDS = 64,
  parameter int FINAL_READS = 4,
  parameter int READ_CYCLES = 1024,
  parameter int TIMEOUT_GATE = (GATE_STEPS + 2) * READ_CYCLES,
  parameter int TIMEOUT_TRIM = 256 * READ_CYCLES,
  parameter int TIMEOUT_ERROR_ZERO = 256 * READ_CYCLES,
  parameter int TIMEOUT_COARSE = (128 / COARSE_STEP + 1) * READ_CYCLES,
  parameter int TIMEOUT_LMS = (LMS_READS + 1) * READ_CYCLES,
  parameter int TIMEOUT_ALIGN = 3 * ALIGN_TRIES * READ_CYCLES,
  parameter int TIMEOUT_FINE = (3 * (128 / FINE_STEP) + 4) * READ_CYCLES + 4096,
  parameter int TIMEOUT_VERTICAL = (2 * (256 / VERTICAL_STEP) + 2) * READ_CYCLES,
  parameter int TIMEOUT_FINAL = (FINAL_READS + 1) * READ_CYCLES
) (
  input  logic                        clk,
  input  logic                        reset,

  // Control from the registers
  input  logic                        start,
  input  logic                        code_override,
  input  logic                        gate_only,
  input  logic                        read_start,
  input  logic [7:0]                  host_words,
  input  logic [1:0]                  host_pattern,
  input  logic [15:0]                 host_count,
  input  logic                        host_select,
  input  logic                        host_clear,
  input  logic [7:0]                  read_latency,
  input  logic [LANES-1:0]            first_word,

  // Delay of each code bit, in UI/1024
  input  logic [6:0][11:0]            line_weights,
  input  logic [5:0][11:0]            deskew_weights,

  // Bench DRAM and gate timer
  output logic                        read_request,
  output logic [1:0]                  read_pattern,
  output logic [7:0]                  read_words,
  input  logic                        gate_idle,
  input  logic                        gate_full,

  // Words from the gearboxes
  input  logic [LANES-1:0]            word_valid,
  input  logic [LANES-1:0][15:0]      word_data,
  input  logic [LANES-1:0][15:0]      word_error,
  input  logic [LANES-1:0][15:0]      word_error_mask,
  input  logic [LANES-1:0][4:0]       word_bits,

  // Codes while training, sign and magnitude
  output logic                        drive,
  output logic                        drive_gate,
  output logic [6:0]                  dqs_delay,
  output logic [5:0]                  dqs_trim,
  output logic [7:0]                  gate_open,
  output logic [7:0]                  gate_close,
  output logic [LANES-1:0][7:0]       trim_even,
  output logic [LANES-1:0][7:0]       trim_odd,
  output logic [LANES-1:0][7:0]       error_threshold,
  output logic [LANES-1:0][3:0][5:0]  taps,
  output logic [LANES-1:0][5:0]       deskew,
  output logic [LANES-1:0][3:0]       slip,

  // Register updates
  output logic [7:0]                  update_address,
  output logic [31:0]                 update_data,
  output logic                        update_enable,

  // Status and counters
  output logic                        busy,
  output logic                        done,
  output logic                        fail,
  output logic [3:0]                  cause,
  output logic                        timeout,
  output logic                        reading,
  output logic [31:0]                 reads_issued,
  output logic [LANES-1:0]            locked,
  output logic [LANES-1:0][31:0]      errors,
  output logic [LANES-1:0][31:0]      checked_words
);

  localparam logic [7:0] STROBE = 8'h02;
  localparam logic [7:0] READ_TIMING = 8'h03;
  localparam logic [7:0] LANE_BASE = 8'h10;
  localparam int STORE_WRITES = 2 + 3 * LANES;
  localparam int MIN_JUDGED = (PRBS_WORDS - 2) / 2 - 4;
  localparam int FINAL_CHECKED = FINAL_READS * FINAL_WORDS - 8;

  typedef enum logic [5:0] {
    IDLE,
    READ_ISSUE,
    READ_WAIT,
    GATE_WARM,
    GATE_NEXT,
    GATE_EVAL,
    TRIM_NEXT,
    TRIM_EVAL,
    ZERO_NEXT,
    ZERO_EVAL,
    COARSE_NEXT,
    COARSE_EVAL,
    COARSE_END,
    LMS_NEXT,
    LMS_EVAL,
    ALIGN_NEXT,
    ALIGN_EVAL,
    ALIGN_CONFIRM,
    ALIGN_CHECK,
    FINE_NEXT,
    FINE_EVAL,
    FINE_SCAN,
    FINE_CENTRES,
    FINE_DUTY,
    FINE_EARLIEST,
    FINE_TARGET,
    FINE_LINE,
    FINE_DESKEW,
    FINE_CHECK,
    VERTICAL_NEXT,
    VERTICAL_EVAL,
    VERTICAL_END,
    FINAL_NEXT,
    FINAL_EVAL,
    STORE,
    FINISH,
    HOST_NEXT
  } state_t;

  typedef logic signed [8:0] code_t;

  state_t state;
  state_t resume;
  logic [3:0] step;
  logic       gate_training;
  logic [23:0] step_timer;
  logic [23:0] step_limit;

  // Working codes, two's complement
  logic [6:0]               dqs_code;
  logic signed [5:0]        dqs_trim_code;
  logic [7:0]               open_code;
  logic [7:0]               close_code;
  code_t [LANES-1:0]        trim_even_code;
  code_t [LANES-1:0]        trim_odd_code;
  logic [LANES-1:0][5:0]    deskew_code;
  logic [LANES-1:0][3:0]    slip_code;
  logic [LANES-1:0]         first_word_code;
  logic                     raw;

  // Read in flight
  logic [1:0]  pattern;
  logic [7:0]  words;
  logic        restart_each;
  logic        clear_each;
  logic        capture;
  logic [1:0]  settle;
  logic [7:0]  wait_cycles;
  logic [7:0]  quiet;
  logic [15:0] expected_first;
  logic        expected_valid;

  // Sweep state
  code_t        code;
  logic [8:0]   count;
  logic [1:0]   pass_index;
  logic [2*LANES-1:0] found_first;
  logic [2*LANES-1:0] found_second;
  code_t step_first [2*LANES];
  code_t step_second [2*LANES];
  logic [11:0]  best_score;
  code_t        best_code;
  logic         aligned_once;
  logic [2:0]   tries;
  logic [LANES-1:0][4:0] first_position;
  logic signed [15:0] duty_sum [2];
  logic signed [23:0] best_cost;
  logic signed [5:0]  best_trim;
  logic         failed;
  logic         tap1_off;
  logic [LANES-1:0][31:0] taps_image;
  logic [6:0]   anchor_code;
  code_t [LANES-1:0] anchor_even;
  code_t [LANES-1:0] anchor_odd;
  logic         gate_found;
  logic         training;
  logic [15:0]  host_left;
  logic [8:0]   host_spacing;
  logic [5:0]   store_index;

  // Lane monitors
  logic                        monitor_clear;
  logic                        monitor_restart;
  logic                        lms_enable;
  logic                        lms_load;
  logic [LANES-1:0][3:0][5:0]  lms_load_taps;
  logic [LANES-1:0][7:0]       lms_load_threshold;
  logic                        lms_update;
  logic [2:0]                  lms_step;
  logic [LANES-1:0][3:0][5:0]  lms_taps;
  logic [LANES-1:0][7:0]       lms_threshold;
  logic [LANES-1:0]            tap1_saturated;
  logic [LANES-1:0][15:0]      bits;
  logic [LANES-1:0][15:0]      ones_even;
  logic [LANES-1:0][15:0]      ones_odd;
  logic [LANES-1:0][15:0]      error_ones;
  logic [LANES-1:0][15:0]      first_one;
  logic [LANES-1:0]            first_one_valid;
  logic [LANES-1:0][15:0]      judged_words;
  logic [LANES-1:0][15:0]      word_errors;
  logic [LANES-1:0][15:0]      judged_even;
  logic [LANES-1:0][15:0]      judged_odd;
  logic [LANES-1:0][15:0]      errors_even;
  logic [LANES-1:0][15:0]      errors_odd;
  logic [LANES-1:0][15:0]      first_fed_word;
  logic [LANES-1:0]            first_fed_valid;
  logic [LANES-1:0]            lost_lock;
  logic [LANES-1:0][8:0]       feed_first;
  logic [LANES-1:0][8:0]       feed_last;
  logic [8:0]                  period;
  logic                        checker_select;
  logic                        clear_errors;

  for (genvar lane = 0; lane < LANES; lane++) begin : lanes
    lane_monitor monitor (
      .clk,
      .reset,
      .word_valid(word_valid[lane]),
      .word_data(word_data[lane]),
      .word_error(word_error[lane]),
      .word_error_mask(word_error_mask[lane]),
      .word_bits(word_bits[lane]),
      .clear(monitor_clear),
      .restart(monitor_restart),
      .settle,
      .feed_first(feed_first[lane]),
      .feed_last(feed_last[lane]),
      .period,
      .select(checker_select),
      .clear_errors,
      .lms_enable,
      .lms_load,
      .lms_load_taps(lms_load_taps[lane]),
      .lms_load_threshold(lms_load_threshold[lane]),
      .lms_update,
      .lms_step,
      .taps(lms_taps[lane]),
      .threshold(lms_threshold[lane]),
      .tap1_saturated(tap1_saturated[lane]),
      .bits(bits[lane]),
      .ones_even(ones_even[lane]),
      .ones_odd(ones_odd[lane]),
      .error_ones(error_ones[lane]),
      .first_one(first_one[lane]),
      .first_one_valid(first_one_valid[lane]),
      .judged_words(judged_words[lane]),
      .word_errors(word_errors[lane]),
      .judged_even(judged_even[lane]),
      .judged_odd(judged_odd[lane]),
      .errors_even(errors_even[lane]),
      .errors_odd(errors_odd[lane]),
      .first_fed_word(first_fed_word[lane]),
      .first_fed_valid(first_fed_valid[lane]),
      .lost_lock(lost_lock[lane]),
      .locked(locked[lane]),
      .errors(errors[lane]),
      .checked_words(checked_words[lane])
    );
  end

  // Feed windows: whole data words inside any read in raw order, or the aligned data words
  always_comb begin
    for (int lane = 0; lane < LANES; lane++) begin
      if (busy && raw) begin
        feed_first[lane] = 9'd2;
        feed_last[lane] = {1'b0, words} - 9'd1;
      end else begin
        feed_first[lane] = {8'b0, busy ? first_word_code[lane] : first_word[lane]};
        feed_last[lane] = feed_first[lane] + {1'b0, words} - 9'd1;
      end
    end
    period = {1'b0, words} + 9'd2;
    checker_select = busy ? 1'b0 : host_select;
  end

  // Expected first data word of a PRBS7 read
  // The bench DRAM continues its PRBS7 from read to read, so the generator steps once for every word requested.
  logic [8:0]  generator_steps;
  logic        generator_valid;
  logic [15:0] generator_word;
  logic        capture_pending;

  prbs_generator reference_generator (
    .clk,
    .reset,
    .select(1'b0),
    .restart(1'b0),
    .enable(generator_steps != '0),
    .word_valid(generator_valid),
    .word(generator_word)
  );

  // Per-lane judgements of the last read
  logic [LANES-1:0]       pass_even;
  logic [LANES-1:0]       pass_odd;
  logic [LANES-1:0]       bits_whole;
  logic [11:0]            score;
  logic [15:0]            high_marks;
  logic [15:0]            both_marks;

  always_comb begin
    score = '0;
    for (int lane = 0; lane < LANES; lane++) begin
      pass_even[lane] = judged_even[lane] >= 16'(MIN_JUDGED) && errors_even[lane] == '0;
      pass_odd[lane] = judged_odd[lane] >= 16'(MIN_JUDGED) && errors_odd[lane] == '0;
      bits_whole[lane] = bits[lane] == 16'(16 * (GATE_WORDS + 2));
      if (judged_even[lane] < 16'(MIN_JUDGED) || judged_odd[lane] < 16'(MIN_JUDGED)) score = score + 12'd256;
      else if (errors_even[lane] + errors_odd[lane] > 16'd255) score = score + 12'd255;
      else score = score + 12'(errors_even[lane] + errors_odd[lane]);
    end

    // Twice the marks of the level sweep
    // Each phase decides 4N ones and 4N + 16 zeros in a read of N words, less the zeros left out after a change.
    high_marks = 16'(4 * TRIM_WORDS);
    both_marks = 16'(12 * TRIM_WORDS + 16) - 16'(settle);
  end

  // Windows of the sweeps
  logic                        tracker_clear;
  logic                        tracker_sample;
  logic                        tracker_first;
  logic                        tracker_last;
  logic                        prefer_complete;
  logic [LANES-1:0]            window_complete_even;
  logic [LANES-1:0]            window_complete_odd;
  code_t [LANES-1:0]           window_low_even;
  code_t [LANES-1:0]           window_low_odd;
  code_t [LANES-1:0]           window_high_even;
  code_t [LANES-1:0]           window_high_odd;
  logic                        byte_found;
  code_t                       byte_low;
  code_t                       byte_high;

  // Vertical sweeps need whole windows only, so the lane trackers' found flags go unused
  /* verilator lint_off PINCONNECTEMPTY */
  for (genvar lane = 0; lane < LANES; lane++) begin : windows
    window_tracker even_tracker (
      .clk,
      .reset,
      .clear(tracker_clear),
      .sample(tracker_sample),
      .first(tracker_first),
      .last(tracker_last),
      .code,
      .pass(pass_even[lane]),
      .use_anchor(1'b1),
      .anchor(anchor_even[lane]),
      .prefer_complete,
      .found(),
      .complete(window_complete_even[lane]),
      .low(window_low_even[lane]),
      .high(window_high_even[lane])
    );

    window_tracker odd_tracker (
      .clk,
      .reset,
      .clear(tracker_clear),
      .sample(tracker_sample),
      .first(tracker_first),
      .last(tracker_last),
      .code,
      .pass(pass_odd[lane]),
      .use_anchor(1'b1),
      .anchor(anchor_odd[lane]),
      .prefer_complete,
      .found(),
      .complete(window_complete_odd[lane]),
      .low(window_low_odd[lane]),
      .high(window_high_odd[lane])
    );
  end

  /* verilator lint_on PINCONNECTEMPTY */

  // Sweep ends as the trackers see them
  always_comb begin
    case (state)
      COARSE_EVAL: begin
        tracker_first = code == '0;
        tracker_last = code + 9'(COARSE_STEP) > 9'sd127;
      end
      default: begin
        tracker_first = code == -9'sd127;
        tracker_last = code + 9'(VERTICAL_STEP) > 9'sd127;
      end
    endcase
  end

  assign tracker_sample = state == COARSE_EVAL || state == VERTICAL_EVAL;

  // The coarse centre may come from a clipped window, since the fine sweeps find the edges again
  /* verilator lint_off PINCONNECTEMPTY */
  window_tracker byte_tracker (
    .clk,
    .reset,
    .clear(tracker_clear),
    .sample(tracker_sample),
    .first(tracker_first),
    .last(tracker_last),
    .code,
    .pass(&{pass_even, pass_odd}),
    .use_anchor(1'b0),
    .anchor('0),
    .prefer_complete(1'b1),
    .found(byte_found),
    .complete(),
    .low(byte_low),
    .high(byte_high)
  );
  /* verilator lint_on PINCONNECTEMPTY */

  // Fine centring on a circle one UI round
  // Positions are in UI/1024, so a position modulo one UI is its low ten bits and each of the 128 bins is eight units.
  localparam int UNITS = 1024;
  localparam int BINS = 128;
  localparam int TRACKERS = 2 * LANES;
  localparam int LANE_BITS = LANES > 1 ? $clog2(LANES) : 1;

  typedef logic [15:0] delay_t;
  typedef logic [9:0]  phase_t;

  logic [BINS-1:0]               folded [TRACKERS];
  logic [8:0]                    scan;
  logic [TRACKERS-1:0][8:0]      gap_run;
  logic [TRACKERS-1:0][7:0]      gap_best;
  logic [TRACKERS-1:0][6:0]      gap_end;
  logic [TRACKERS-1:0]           bin_seen;
  phase_t [LANES-1:0]            centre_even;
  logic [LANE_BITS-1:0]          earliest;
  phase_t                        best_spread;
  logic signed [16:0]            target;
  delay_t                        anchor_delay;
  delay_t                        line_error;
  logic [6:0]                    line_code;
  logic [LANES-1:0][16:0]        deskew_error;
  delay_t [LANES-1:0]            deskew_delay_held;

  function automatic delay_t line_delay(input logic [6:0] value);
    delay_t sum;
    sum = '0;
    for (int index = 0; index < 7; index++) if (value[index]) sum = sum + delay_t'(line_weights[index]);
    return sum;
  endfunction

  function automatic delay_t deskew_delay(input logic [5:0] value);
    delay_t sum;
    sum = '0;
    for (int index = 0; index < 6; index++) if (value[index]) sum = sum + delay_t'(deskew_weights[index]);
    return sum;
  endfunction

  // Circular difference in (-UI/2, UI/2]
  function automatic logic signed [10:0] circular(input phase_t to, input phase_t from);
    phase_t wrapped;
    wrapped = to - from;
    return wrapped > phase_t'(UNITS / 2) ? 11'(wrapped) - 11'(UNITS) : 11'(wrapped);
  endfunction

  // Centre of the folded window, the bins outside the largest empty gap
  function automatic phase_t folded_centre(input int tracker);
    logic [7:0] width;
    width = 8'(BINS) - gap_best[tracker];
    return phase_t'(gap_end[tracker]) * 10'd8 + phase_t'(width) * 10'd4;
  endfunction

  function automatic logic [16:0] distance(input logic signed [17:0] value);
    return 17'(value < 0 ? -value : value);
  endfunction

  // Time-out of each step
  always_comb begin
    case (step)
      CAUSE_GATE: step_limit = 24'(TIMEOUT_GATE);
      CAUSE_TRIM: step_limit = 24'(TIMEOUT_TRIM);
      CAUSE_ERROR_ZERO: step_limit = 24'(TIMEOUT_ERROR_ZERO);
      CAUSE_COARSE: step_limit = 24'(TIMEOUT_COARSE);
      CAUSE_LMS: step_limit = 24'(TIMEOUT_LMS);
      CAUSE_ALIGN: step_limit = 24'(TIMEOUT_ALIGN);
      CAUSE_FINE: step_limit = 24'(TIMEOUT_FINE);
      CAUSE_VERTICAL: step_limit = 24'(TIMEOUT_VERTICAL);
      CAUSE_FINAL: step_limit = 24'(TIMEOUT_FINAL);
      default: step_limit = '1;
    endcase
  end

  // Midway rule of the level sweep
  function automatic code_t midway(input code_t first, input code_t second);
    logic signed [9:0] sum;
    sum = 10'(first) + 10'(second) - 10'sd1;
    return code_t'(sum >>> 1);
  endfunction

  function automatic code_t centre_of(input code_t low, input code_t high);
    logic signed [9:0] sum;
    sum = 10'(low) + 10'(high);
    return code_t'(sum >>> 1);
  endfunction

  function automatic logic signed [23:0] magnitude(input logic signed [23:0] value);
    return value < 0 ? -value : value;
  endfunction

  // Start a read and come back to a state once every lane has gone quiet
  task automatic issue(input logic [1:0] kind, input logic [7:0] length, input state_t back);
    pattern <= kind;
    words <= length;
    resume <= back;
    state <= READ_ISSUE;
  endtask

  // End training with a cause
  task automatic stop(input logic [3:0] why, input logic timed_out);
    failed <= why != CAUSE_NONE;
    tap1_off <= 1'b0;
    cause <= why;
    timeout <= timed_out;
    store_index <= '0;
    // A gate-only run leaves every register as it was
    if (gate_training) state <= FINISH;
    else state <= STORE;
  endtask

  task automatic enter(input logic [3:0] next);
    step <= next;
    step_timer <= '0;
  endtask

  always_ff @(posedge clk) begin
    if (reset) begin
      state <= IDLE;
      resume <= IDLE;
      step <= CAUSE_NONE;
      step_timer <= '0;
      dqs_code <= '0;
      dqs_trim_code <= '0;
      open_code <= '0;
      close_code <= '0;
      trim_even_code <= '0;
      trim_odd_code <= '0;
      deskew_code <= '0;
      slip_code <= '0;
      first_word_code <= '0;
      raw <= 1'b1;
      pattern <= PATTERN_ZEROS;
      words <= 8'(GATE_WORDS);
      restart_each <= 1'b1;
      clear_each <= 1'b1;
      capture <= 1'b0;
      settle <= '0;
      wait_cycles <= '0;
      quiet <= '0;
      expected_first <= '0;
      expected_valid <= 1'b0;
      capture_pending <= 1'b0;
      generator_steps <= '0;
      code <= '0;
      count <= '0;
      pass_index <= '0;
      found_first <= '0;
      found_second <= '0;
      for (int index = 0; index < 2 * LANES; index++) begin
        step_first[index] <= '0;
        step_second[index] <= '0;
      end
      best_score <= '1;
      best_code <= '0;
      aligned_once <= 1'b0;
      tries <= '0;
      first_position <= '0;
      duty_sum[0] <= '0;
      duty_sum[1] <= '0;
      best_cost <= '0;
      best_trim <= '0;
      for (int tracker = 0; tracker < TRACKERS; tracker++) folded[tracker] <= '0;
      scan <= '0;
      gap_run <= '0;
      gap_best <= '0;
      gap_end <= '0;
      bin_seen <= '0;
      centre_even <= '0;
      earliest <= '0;
      best_spread <= '0;
      target <= '0;
      anchor_delay <= '0;
      line_error <= '0;
      line_code <= '0;
      deskew_error <= '0;
      deskew_delay_held <= '0;
      failed <= 1'b0;
      tap1_off <= 1'b0;
      anchor_code <= '0;
      anchor_even <= '0;
      anchor_odd <= '0;
      prefer_complete <= 1'b1;
      gate_found <= 1'b0;
      training <= 1'b0;
      gate_training <= 1'b0;
      host_left <= '0;
      host_spacing <= '0;
      store_index <= '0;
      busy <= 1'b0;
      done <= 1'b0;
      fail <= 1'b0;
      cause <= CAUSE_NONE;
      timeout <= 1'b0;
      reading <= 1'b0;
      reads_issued <= '0;
      read_request <= 1'b0;
      read_pattern <= '0;
      read_words <= '0;
      update_address <= '0;
      update_data <= '0;
      update_enable <= 1'b0;
      monitor_clear <= 1'b0;
      monitor_restart <= 1'b0;
      lms_enable <= 1'b0;
      lms_load <= 1'b0;
      lms_load_taps <= '0;
      lms_load_threshold <= '0;
      lms_update <= 1'b0;
      lms_step <= 3'd1;
      clear_errors <= 1'b0;
      tracker_clear <= 1'b0;
    end else begin
      read_request <= 1'b0;
      update_enable <= 1'b0;
      monitor_clear <= 1'b0;
      lms_load <= 1'b0;
      lms_update <= 1'b0;
      // Restart the checkers on a host clear as well, or a lane that delivers no word stays locked from before
      clear_errors <= host_clear && !busy;
      monitor_restart <= host_clear && !busy;
      tracker_clear <= 1'b0;

      // Step the reference generator
      if (generator_steps != '0) generator_steps <= generator_steps - 1'b1;
      if (capture_pending && generator_valid) begin
        expected_first <= generator_word;
        expected_valid <= 1'b1;
        capture_pending <= 1'b0;
      end

      step_timer <= step_timer + 1'b1;

      case (state)
        IDLE: begin
          if (start) begin
            busy <= 1'b1;
            done <= 1'b0;
            fail <= 1'b0;
            cause <= CAUSE_NONE;
            timeout <= 1'b0;
            if (code_override) state <= FINISH;
            else if (gate_only) begin
              // Retrain the gate alone, with the slice on the codes in the registers
              // The gearboxes count whole bursts from bit 0, so their slips are held at zero meanwhile.
              gate_training <= 1'b1;
              enter(CAUSE_GATE);
              slip_code <= '0;
              first_word_code <= '0;
              raw <= 1'b1;
              state <= GATE_WARM;
            end else begin
              training <= 1'b1;
              // Gate from zero codes
              enter(CAUSE_GATE);
              dqs_code <= '0;
              dqs_trim_code <= '0;
              trim_even_code <= '0;
              trim_odd_code <= '0;
              deskew_code <= '0;
              slip_code <= '0;
              first_word_code <= '0;
              raw <= 1'b1;
              restart_each <= 1'b1;
              clear_each <= 1'b1;
              capture <= 1'b0;
              settle <= '0;
              aligned_once <= 1'b0;
              lms_load <= 1'b1;
              lms_load_taps <= '0;
              lms_load_threshold <= '0;
              open_code <= '0;
              close_code <= 8'(GATE_STEPS + 3);
              state <= GATE_WARM;
            end
          end else if (read_start && host_count != '0) begin
            reading <= 1'b1;
            host_left <= host_count;
            host_spacing <= '1;
            pattern <= host_pattern;
            words <= host_words;
            state <= HOST_NEXT;
          end
        end

        // Read engine
        READ_ISSUE: begin
          read_request <= 1'b1;
          read_pattern <= pattern;
          read_words <= words;
          reads_issued <= reads_issued + 1'b1;
          monitor_clear <= clear_each;
          monitor_restart <= restart_each;
          if (pattern == PATTERN_PRBS7) begin
            generator_steps <= generator_steps + {1'b0, words};
            capture_pending <= capture;
            expected_valid <= 1'b0;
          end
          wait_cycles <= '0;
          quiet <= '0;
          state <= READ_WAIT;
        end

        READ_WAIT: begin
          if (wait_cycles != 8'hFF) wait_cycles <= wait_cycles + 1'b1;
          // Count quiet cycles only once the gate has closed, since the gearboxes deliver after it
          if (|word_valid || !gate_idle) quiet <= '0;
          else if (quiet != 8'hFF) quiet <= quiet + 1'b1;
          if (wait_cycles >= 8'd2 && gate_idle && quiet >= 8'(QUIET_CYCLES)) state <= resume;
        end

        // Gate: find the latest open step that passes the whole burst
        GATE_WARM: begin
          code <= '0;
          gate_found <= 1'b0;
          issue(PATTERN_ZEROS, 8'(GATE_WORDS), GATE_NEXT);
        end

        GATE_NEXT: begin
          open_code <= 8'(code);
          close_code <= 8'(code + 9'sd3);
          issue(PATTERN_ZEROS, 8'(GATE_WORDS), GATE_EVAL);
        end

        GATE_EVAL: begin
          logic whole;
          logic seen;
          code_t latest;
          whole = &bits_whole;
          seen = gate_found || whole;
          latest = whole ? code : best_code;
          if (whole) begin
            gate_found <= 1'b1;
            best_code <= code;
          end
          if ((gate_found && !whole) || code == code_t'(GATE_STEPS - 1)) begin
            // A last step that still passes leaves the latest step beyond the sweep, so it fails too
            if (!seen || latest == '0 || latest == code_t'(GATE_STEPS - 1)) stop(CAUSE_GATE, 1'b0);
            else begin
              // Open one step earlier, and close inside the static postamble
              open_code <= 8'(latest - 9'sd1);
              close_code <= 8'(latest + 9'sd2);
              if (gate_training) begin
                // A moved burst also moves the word boundary, so the gate is followed by word alignment
                enter(CAUSE_ALIGN);
                tries <= '0;
                pass_index <= '0;
                state <= ALIGN_NEXT;
              end else begin
                enter(CAUSE_TRIM);
                code <= -9'sd127;
                found_first <= '0;
                found_second <= '0;
                state <= TRIM_NEXT;
              end
            end
          end else begin
            code <= code + 9'sd1;
            state <= GATE_NEXT;
          end
        end

        // Offset trim of the data slicers by the level sweep
        TRIM_NEXT: begin
          for (int lane = 0; lane < LANES; lane++) begin
            trim_even_code[lane] <= code;
            trim_odd_code[lane] <= code;
          end
          settle <= code == -9'sd127 ? 2'd2 : 2'd1;
          issue(PATTERN_RUNS, 8'(TRIM_WORDS), TRIM_EVAL);
        end

        TRIM_EVAL: begin
          logic all_found;
          logic [2*LANES-1:0] first_now;
          logic [2*LANES-1:0] second_now;
          code_t first_code [2*LANES];
          code_t second_code [2*LANES];
          all_found = 1'b1;
          for (int index = 0; index < 2 * LANES; index++) begin
            logic [15:0] twice;
            twice = (index % 2 == 0 ? ones_even[index / 2] : ones_odd[index / 2]) << 1;
            first_now[index] = !found_first[index] && twice >= high_marks;
            second_now[index] = !found_second[index] && twice >= both_marks;
            first_code[index] = first_now[index] ? code : step_first[index];
            second_code[index] = second_now[index] ? code : step_second[index];
            all_found &= found_first[index] || first_now[index];
            all_found &= found_second[index] || second_now[index];
            step_first[index] <= first_code[index];
            step_second[index] <= second_code[index];
          end
          found_first <= found_first | first_now;
          found_second <= found_second | second_now;
          // A count already past a mark at the first code has its step below the range
          if (code == -9'sd127 && (|first_now || |second_now)) stop(CAUSE_TRIM, 1'b0);
          else if (all_found) begin
            for (int lane = 0; lane < LANES; lane++) begin
              trim_even_code[lane] <= midway(first_code[2 * lane], second_code[2 * lane]);
              trim_odd_code[lane] <= midway(first_code[2 * lane + 1], second_code[2 * lane + 1]);
            end
            enter(CAUSE_ERROR_ZERO);
            code <= -9'sd127;
            found_first <= '0;
            found_second <= '0;
            state <= ZERO_NEXT;
          end else if (code == 9'sd127) stop(CAUSE_TRIM, 1'b0);
          else begin
            code <= code + 9'sd1;
            state <= TRIM_NEXT;
          end
        end

        // Zero of the error slicer by its own sweep, whose count falls with the code
        ZERO_NEXT: begin
          lms_load <= 1'b1;
          lms_load_taps <= '0;
          for (int lane = 0; lane < LANES; lane++) lms_load_threshold[lane] <= 8'(code);
          settle <= code == -9'sd127 ? 2'd2 : 2'd1;
          issue(PATTERN_RUNS, 8'(TRIM_WORDS), ZERO_EVAL);
        end

        ZERO_EVAL: begin
          logic all_found;
          logic [LANES-1:0] first_now;
          logic [LANES-1:0] second_now;
          code_t first_code [LANES];
          code_t second_code [LANES];
          all_found = 1'b1;
          for (int lane = 0; lane < LANES; lane++) begin
            logic [15:0] twice;
            twice = error_ones[lane] << 1;
            first_now[lane] = !found_first[2 * lane] && twice <= both_marks;
            second_now[lane] = !found_second[2 * lane] && twice <= high_marks;
            first_code[lane] = first_now[lane] ? code : step_first[2 * lane];
            second_code[lane] = second_now[lane] ? code : step_second[2 * lane];
            all_found &= found_first[2 * lane] || first_now[lane];
            all_found &= found_second[2 * lane] || second_now[lane];
            if (first_now[lane]) begin
              found_first[2 * lane] <= 1'b1;
              step_first[2 * lane] <= code;
            end
            if (second_now[lane]) begin
              found_second[2 * lane] <= 1'b1;
              step_second[2 * lane] <= code;
            end
          end
          if (code == -9'sd127 && (|first_now || |second_now)) stop(CAUSE_ERROR_ZERO, 1'b0);
          else if (all_found) begin
            lms_load <= 1'b1;
            lms_load_taps <= '0;
            for (int lane = 0; lane < LANES; lane++)
              lms_load_threshold[lane] <= 8'(midway(first_code[lane], second_code[lane]));
            enter(CAUSE_COARSE);
            settle <= '0;
            code <= '0;
            best_score <= '1;
            best_code <= '0;
            tracker_clear <= 1'b1;
            state <= COARSE_NEXT;
          end else if (code == 9'sd127) stop(CAUSE_ERROR_ZERO, 1'b0);
          else begin
            code <= code + 9'sd1;
            state <= ZERO_NEXT;
          end
        end

        // Coarse strobe, scored by the self-locking checker
        COARSE_NEXT: begin
          dqs_code <= 7'(code);
          issue(PATTERN_PRBS7, 8'(PRBS_WORDS), COARSE_EVAL);
        end

        COARSE_EVAL: begin
          if (score < best_score) begin
            best_score <= score;
            best_code <= code;
          end
          if (code + 9'(COARSE_STEP) > 9'sd127) state <= COARSE_END;
          else begin
            code <= code + 9'(COARSE_STEP);
            state <= COARSE_NEXT;
          end
        end

        // Centre of the widest clean window, or the code with the fewest errors
        // With no lock at any code the line is set to its middle, and the LMS starts on the decisions alone.
        COARSE_END: begin
          if (byte_found) anchor_code <= 7'(centre_of(byte_low, byte_high));
          else if (best_score >= 12'(256 * LANES)) anchor_code <= 7'd64;
          else anchor_code <= 7'(best_code);
          if (byte_found) dqs_code <= 7'(centre_of(byte_low, byte_high));
          else if (best_score >= 12'(256 * LANES)) dqs_code <= 7'd64;
          else dqs_code <= 7'(best_code);
          enter(CAUSE_LMS);
          count <= '0;
          state <= LMS_NEXT;
        end

        // Sign-sign LMS on the taps and the error threshold
        LMS_NEXT: begin
          lms_enable <= 1'b1;
          issue(PATTERN_PRBS7, 8'(LMS_WORDS), LMS_EVAL);
        end

        LMS_EVAL: begin
          lms_update <= 1'b1;
          lms_step <= count < 9'(LMS_READS / 4) ? 3'd4 : count < 9'(LMS_READS / 2) ? 3'd2 : 3'd1;
          if (count == 9'(LMS_READS - 1)) begin
            lms_enable <= 1'b0;
            if (|tap1_saturated) stop(CAUSE_TAP_SATURATED, 1'b0);
            else begin
              enter(CAUSE_ALIGN);
              tries <= '0;
              state <= ALIGN_NEXT;
              pass_index <= '0;
            end
          end else begin
            count <= count + 1'b1;
            state <= LMS_NEXT;
          end
        end

        // Word alignment from the first one of a long-run read
        // Runs of 32 bits start on a data word, so the first one lies at the data start modulo 32 whichever run comes first.
        ALIGN_NEXT: begin
          raw <= 1'b1;
          issue(PATTERN_RUNS, 8'd4, ALIGN_EVAL);
        end

        ALIGN_EVAL: begin
          logic agree;
          agree = &first_one_valid;
          for (int lane = 0; lane < LANES; lane++) begin
            logic [4:0] position;
            position = 5'(first_one[lane]);
            first_position[lane] <= position[4:0];
            if (first_position[lane] != position[4:0]) agree = 1'b0;
          end
          if (pass_index == 2'd0 || !agree) begin
            pass_index <= 2'd1;
            if (pass_index != 2'd0) tries <= tries + 1'b1;
            if (pass_index != 2'd0 && tries == 3'(ALIGN_TRIES - 1)) stop(CAUSE_ALIGN, 1'b0);
            else state <= ALIGN_NEXT;
          end else begin
            for (int lane = 0; lane < LANES; lane++) begin
              logic [4:0] held;
              held = first_position[lane];
              slip_code[lane] <= held[3:0];
              first_word_code[lane] <= held[4];
            end
            state <= ALIGN_CONFIRM;
          end
        end

        ALIGN_CONFIRM: begin
          raw <= 1'b0;
          capture <= 1'b1;
          issue(PATTERN_PRBS7, 8'(PRBS_WORDS), ALIGN_CHECK);
        end

        ALIGN_CHECK: begin
          logic match;
          match = expected_valid;
          for (int lane = 0; lane < LANES; lane++)
            if (!first_fed_valid[lane] || first_fed_word[lane] != expected_first) match = 1'b0;
          capture <= 1'b0;
          raw <= 1'b1;
          pass_index <= '0;
          if (!match) begin
            tries <= tries + 1'b1;
            if (tries == 3'(ALIGN_TRIES - 1)) stop(CAUSE_ALIGN, 1'b0);
            else state <= ALIGN_NEXT;
          end else if (gate_training) begin
            // Store the new gate and word boundary with the codes of the last training
            store_index <= '0;
            state <= STORE;
          end else if (!aligned_once) begin
            aligned_once <= 1'b1;
            enter(CAUSE_FINE);
            pass_index <= '0;
            dqs_trim_code <= '0;
            code <= '0;
            for (int tracker = 0; tracker < TRACKERS; tracker++) folded[tracker] <= '0;
            // Folding needs a line of at least one UI
            if (line_delay(7'd127) < delay_t'(UNITS)) stop(CAUSE_FINE, 1'b0);
            else state <= FINE_NEXT;
          end else begin
            enter(CAUSE_VERTICAL);
            anchor_even <= trim_even_code;
            anchor_odd <= trim_odd_code;
            prefer_complete <= 1'b1;
            pass_index <= '0;
            code <= -9'sd127;
            tracker_clear <= 1'b1;
            state <= VERTICAL_NEXT;
          end
        end

        // Sweep the strobe at trim 0, at the duty probe, then at the found trim
        // The duty sweeps run without tap one, whose feedback would carry the errors of one phase into the other.
        FINE_NEXT: begin
          dqs_code <= 7'(code);
          tap1_off <= pass_index < 2'd2;
          deskew_code <= '0;
          if (pass_index == 2'd1) dqs_trim_code <= 6'(DUTY_PROBE);
          if (pass_index == 2'd2) dqs_trim_code <= best_trim;
          issue(PATTERN_PRBS7, 8'(PRBS_WORDS), FINE_EVAL);
        end

        // Fold every passing code onto the circle
        FINE_EVAL: begin
          logic [6:0] slot;
          slot = 7'(line_delay(7'(code)) >> 3);
          for (int lane = 0; lane < LANES; lane++) begin
            if (pass_even[lane]) folded[2 * lane][slot] <= 1'b1;
            if (pass_odd[lane]) folded[2 * lane + 1][slot] <= 1'b1;
          end
          if (code + 9'(FINE_STEP) > 9'sd127) begin
            scan <= '0;
            gap_run <= '0;
            gap_best <= '0;
            gap_end <= '0;
            bin_seen <= '0;
            state <= FINE_SCAN;
          end else begin
            code <= code + 9'(FINE_STEP);
            state <= FINE_NEXT;
          end
        end

        // Largest empty gap of each circle, over two turns so that a gap across bin 0 is seen whole
        FINE_SCAN: begin
          for (int tracker = 0; tracker < TRACKERS; tracker++) begin
            if (!folded[tracker][scan[6:0]]) begin
              if (gap_run[tracker] != '1) gap_run[tracker] <= gap_run[tracker] + 1'b1;
            end else begin
              bin_seen[tracker] <= 1'b1;
              gap_run[tracker] <= '0;
              if (gap_run[tracker] > 9'(gap_best[tracker])) begin
                gap_best[tracker] <= 8'(gap_run[tracker]);
                gap_end[tracker] <= scan[6:0];
              end
            end
          end
          if (scan == 9'(2 * BINS - 1)) state <= FINE_CENTRES;
          else scan <= scan + 1'b1;
        end

        // A window needs a passing bin and a closed gap on its circle
        FINE_CENTRES: begin
          logic signed [15:0] sum;
          logic whole;
          sum = '0;
          whole = 1'b1;
          for (int tracker = 0; tracker < TRACKERS; tracker++)
            if (!bin_seen[tracker] || gap_best[tracker] == '0) whole = 1'b0;
          for (int lane = 0; lane < LANES; lane++) begin
            sum = sum + 16'(circular(folded_centre(2 * lane + 1), folded_centre(2 * lane)));
            centre_even[lane] <= folded_centre(2 * lane);
          end
          for (int tracker = 0; tracker < TRACKERS; tracker++) folded[tracker] <= '0;
          code <= '0;
          count <= '0;
          if (!whole) stop(CAUSE_FINE, 1'b0);
          else begin
            case (pass_index)
              2'd0: begin
                duty_sum[0] <= sum;
                pass_index <= 2'd1;
                state <= FINE_NEXT;
              end
              2'd1: begin
                duty_sum[1] <= sum;
                best_trim <= -6'sd31;
                best_cost <= '1;
                state <= FINE_DUTY;
              end
              default: state <= FINE_EARLIEST;
            endcase
          end
        end

        // Duty trim where the even and odd centres meet, from the two sweeps
        FINE_DUTY: begin
          logic signed [5:0] trim;
          logic signed [23:0] cost;
          trim = 6'(count) - 6'sd31;
          cost = magnitude(24'(DUTY_PROBE) * 24'(duty_sum[0]) + 24'(trim) * (24'(duty_sum[1]) - 24'(duty_sum[0])));
          if (count == '0 || cost < best_cost || (cost == best_cost && magnitude(24'(trim)) < magnitude(24'(best_trim)))) begin
            best_cost <= cost;
            best_trim <= trim;
          end
          if (count == 9'd62) begin
            pass_index <= 2'd2;
            code <= '0;
            state <= FINE_NEXT;
          end else count <= count + 1'b1;
        end

        // Earliest lane, the one after the largest gap between lanes
        // Its spread, the largest distance round the circle to any other lane, is the least of all lanes.
        FINE_EARLIEST: begin
          phase_t spread;
          spread = '0;
          for (int lane = 0; lane < LANES; lane++) begin
            phase_t ahead;
            ahead = centre_even[lane] - centre_even[count[LANE_BITS-1:0]];
            if (ahead > spread) spread = ahead;
          end
          if (count == '0 || spread < best_spread) begin
            best_spread <= spread;
            earliest <= count[LANE_BITS-1:0];
          end
          if (count == 9'(LANES - 1)) state <= FINE_TARGET;
          else count <= count + 1'b1;
        end

        // Copy of the earliest centre nearest the coarse strobe, inside the line
        FINE_TARGET: begin
          delay_t anchor;
          logic signed [16:0] nearest_copy;
          logic signed [16:0] line_end;
          anchor = line_delay(anchor_code);
          line_end = 17'(line_delay(7'd127));
          nearest_copy = 17'(anchor) + 17'(circular(centre_even[earliest], phase_t'(anchor)));
          if (nearest_copy < 0) nearest_copy = nearest_copy + 17'(UNITS);
          else if (nearest_copy > line_end) nearest_copy = nearest_copy - 17'(UNITS);
          anchor_delay <= anchor;
          target <= nearest_copy;
          count <= '0;
          if (delay_t'(best_spread) > deskew_delay(6'd63) || nearest_copy < 0 || nearest_copy > line_end)
            stop(CAUSE_FINE, 1'b0);
          else state <= FINE_LINE;
        end

        // Line code nearest the target
        FINE_LINE: begin
          logic [16:0] error;
          error = distance(18'(line_delay(7'(count))) - 18'(target));
          if (count == '0 || error < 17'(line_error)) begin
            line_error <= delay_t'(error);
            line_code <= 7'(count);
          end
          if (count == 9'd127) begin
            count <= '0;
            state <= FINE_DESKEW;
          end else count <= count + 1'b1;
        end

        // Deskew of every lane for its distance round the circle, less the line's rounding
        FINE_DESKEW: begin
          for (int lane = 0; lane < LANES; lane++) begin
            phase_t ahead;
            logic signed [17:0] wanted;
            logic [16:0] error;
            ahead = centre_even[lane] - centre_even[earliest];
            wanted = 18'(target) + 18'(ahead) - 18'(line_delay(line_code));
            error = distance(18'(deskew_delay(6'(count))) - wanted);
            if (count == '0 || error < deskew_error[lane]) begin
              deskew_error[lane] <= error;
              deskew_code[lane] <= 6'(count);
              deskew_delay_held[lane] <= deskew_delay(6'(count));
            end
          end
          if (count == 9'd63) state <= FINE_CHECK;
          else count <= count + 1'b1;
        end

        // Fail on a rounding error above one deskew step, and align again after a move of more than half a UI
        FINE_CHECK: begin
          logic rounded;
          logic moved;
          rounded = 1'b1;
          moved = 1'b0;
          for (int lane = 0; lane < LANES; lane++) begin
            if (deskew_error[lane] > 17'(deskew_weights[0])) rounded = 1'b0;
            if (distance(18'(line_delay(line_code)) + 18'(deskew_delay_held[lane]) - 18'(anchor_delay))
                > 17'(UNITS / 2))
              moved = 1'b1;
          end
          dqs_code <= line_code;
          if (!rounded) stop(CAUSE_FINE, 1'b0);
          else if (moved) begin
            enter(CAUSE_ALIGN);
            tries <= '0;
            pass_index <= '0;
            state <= ALIGN_NEXT;
          end else begin
            enter(CAUSE_VERTICAL);
            anchor_even <= trim_even_code;
            anchor_odd <= trim_odd_code;
            prefer_complete <= 1'b1;
            pass_index <= '0;
            code <= -9'sd127;
            tracker_clear <= 1'b1;
            state <= VERTICAL_NEXT;
          end
        end

        // Vertical centring of each data slicer with its trim, even then odd
        VERTICAL_NEXT: begin
          for (int lane = 0; lane < LANES; lane++) begin
            if (pass_index == 2'd0) trim_even_code[lane] <= code;
            else trim_odd_code[lane] <= code;
          end
          issue(PATTERN_PRBS7, 8'(PRBS_WORDS), VERTICAL_EVAL);
        end

        VERTICAL_EVAL: begin
          if (code + 9'(VERTICAL_STEP) > 9'sd127) state <= VERTICAL_END;
          else begin
            code <= code + 9'(VERTICAL_STEP);
            state <= VERTICAL_NEXT;
          end
        end

        VERTICAL_END: begin
          logic phase;
          logic all_found;
          phase = pass_index[0];
          tracker_clear <= 1'b1;
          code <= -9'sd127;
          for (int lane = 0; lane < LANES; lane++) begin
            if (!phase) trim_even_code[lane] <= centre_of(window_low_even[lane], window_high_even[lane]);
            else trim_odd_code[lane] <= centre_of(window_low_odd[lane], window_high_odd[lane]);
          end
          all_found = 1'b1;
          for (int lane = 0; lane < LANES; lane++)
            all_found &= phase ? window_complete_odd[lane] : window_complete_even[lane];
          if (!all_found) stop(CAUSE_VERTICAL, 1'b0);
          else if (!phase) begin
            pass_index <= 2'd1;
            state <= VERTICAL_NEXT;
          end else begin
            enter(CAUSE_FINAL);
            raw <= 1'b0;
            restart_each <= 1'b1;
            clear_each <= 1'b1;
            clear_errors <= 1'b1;
            count <= '0;
            state <= FINAL_NEXT;
          end
        end

        // Final error count on aligned words across reads
        FINAL_NEXT: begin
          issue(PATTERN_PRBS7, 8'(FINAL_WORDS), FINAL_EVAL);
        end

        FINAL_EVAL: begin
          restart_each <= 1'b0;
          clear_each <= 1'b0;
          if (count == 9'(FINAL_READS - 1)) begin
            logic clean;
            clean = 1'b1;
            for (int lane = 0; lane < LANES; lane++) begin
              if (judged_words[lane] < 16'(FINAL_CHECKED) || word_errors[lane] != '0 || lost_lock[lane]) clean = 1'b0;
            end
            restart_each <= 1'b1;
            clear_each <= 1'b1;
            raw <= 1'b1;
            if (clean) stop(CAUSE_NONE, 1'b0);
            else stop(CAUSE_FINAL, 1'b0);
          end else begin
            count <= count + 1'b1;
            state <= FINAL_NEXT;
          end
        end

        // Store the codes in the registers, then report
        STORE: begin
          logic [1:0] kind;
          int lane;
          lane = (int'(store_index) - 2) / 3;
          kind = 2'((int'(store_index) - 2) % 3);
          update_enable <= 1'b1;
          if (store_index == 6'd0) begin
            update_address <= STROBE;
            update_data <= {18'b0, sign_magnitude6(dqs_trim_code), 1'b0, dqs_code};
          end else if (store_index == 6'd1) begin
            update_address <= READ_TIMING;
            update_data <= {8'b0, close_code, open_code, read_latency};
          end else begin
            update_address <= LANE_BASE + 8'(4 * lane) + 8'(kind);
            case (kind)
              2'd0: update_data <= {8'b0, error_threshold[lane], trim_odd[lane], trim_even[lane]};
              2'd1: update_data <= taps_image[lane];
              default: update_data <= {19'b0, first_word_code[lane], slip_code[lane], 2'b0, deskew_code[lane]};
            endcase
          end
          if (store_index == 6'(STORE_WRITES - 1)) state <= FINISH;
          else store_index <= store_index + 1'b1;
        end

        FINISH: begin
          busy <= 1'b0;
          training <= 1'b0;
          gate_training <= 1'b0;
          done <= !failed;
          fail <= failed;
          failed <= 1'b0;
          state <= IDLE;
        end

        // Host reads on aligned words, spaced by the length of a read
        HOST_NEXT: begin
          if (host_spacing != '1) host_spacing <= host_spacing + 1'b1;
          if (host_left == '0) begin
            if (gate_idle) begin
              reading <= 1'b0;
              state <= IDLE;
            end
          end else if (host_spacing >= {1'b0, words} + 9'd5 && !gate_full) begin
            read_request <= 1'b1;
            read_pattern <= pattern;
            read_words <= words;
            reads_issued <= reads_issued + 1'b1;
            if (pattern == PATTERN_PRBS7) generator_steps <= generator_steps + {1'b0, words};
            host_left <= host_left - 1'b1;
            host_spacing <= '0;
          end
        end

        default: state <= IDLE;
      endcase

      // Time-out, which overrides the step
      if ((training || gate_training) && state != STORE && state != FINISH && step_timer >= step_limit)
        stop(step, 1'b1);
    end
  end

  // Codes to the slice and the registers

  for (genvar lane = 0; lane < LANES; lane++) begin : codes
    for (genvar tap = 0; tap < 4; tap++) begin : tap_codes
      assign taps[lane][tap] = tap == 0 && tap1_off ? 6'd0 : sign_magnitude6(lms_taps[lane][tap]);
      assign taps_image[lane][8 * tap +: 8] = {2'b0, taps[lane][tap]};
    end
    assign error_threshold[lane] = sign_magnitude8(lms_threshold[lane]);
    assign trim_even[lane] = sign_magnitude8(8'(trim_even_code[lane]));
    assign trim_odd[lane] = sign_magnitude8(8'(trim_odd_code[lane]));
    assign deskew[lane] = deskew_code[lane];
    assign slip[lane] = raw ? 4'd0 : slip_code[lane];
  end

  assign drive = training;
  assign drive_gate = training || gate_training;
  assign dqs_delay = dqs_code;
  assign dqs_trim = sign_magnitude6(dqs_trim_code);
  assign gate_open = open_code;
  assign gate_close = close_code;

endmodule
