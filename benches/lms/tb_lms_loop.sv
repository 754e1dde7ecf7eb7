// Sign-sign LMS around one lane of the model

`timescale 1ps/1fs

module tb_lms_loop;

  import model_params::*;
  import training_pkg::*;

  localparam real CLOCK_PS = 2000.0;
  localparam real LATENCY_PS = 5000.0;

  // The sequencer's LMS step: 96 reads of 32 PRBS7 words, steps of 4, 2 and 1 code
  localparam int LMS_WORDS = 32;
  localparam int LMS_READS = 96;
  localparam int VERIFY_READS = 4;
  localparam int QUIET_CYCLES = 16;

  logic clk;
  logic reset;
  logic read_request;
  logic [1:0] read_pattern;
  logic [7:0] read_words;
  real latency_ps;
  logic [0:0] dq;
  logic aggressor;
  logic dqs_t;
  logic dqs_c;
  logic gate_en;
  logic [6:0] dqs_delay;
  logic [7:0] trim;
  logic [3:0][5:0] slice_taps;
  logic [7:0] slice_threshold;
  real channel_reach;
  logic nib_clk;
  logic [3:0] nibble;
  logic [1:0] error;
  logic tick;
  real pad;
  real sampled_even;
  real sampled_odd;
  real sampled_error;
  logic ck_e;
  logic ck_o;

  // Gearbox and lane monitor
  logic word_valid;
  logic [15:0] word_data;
  logic [15:0] word_error;
  logic [15:0] word_error_mask;
  logic [4:0] word_bits;
  logic overflow;
  logic monitor_clear;
  logic monitor_restart;
  logic lms_enable;
  logic lms_load;
  logic [3:0][5:0] lms_load_taps;
  logic [7:0] lms_load_threshold;
  logic lms_update;
  logic [2:0] lms_step;
  logic [3:0][5:0] taps;
  logic [7:0] threshold;
  logic tap1_saturated;
  logic [15:0] judged_words;
  logic [15:0] word_errors;
  logic lost_lock;
  logic locked;

  string channel;

  sample_clock samples (.tick);

  dram_model #(.LANES(1)) dram (
    .clk, .reset, .read_request, .read_pattern, .read_words, .latency_ps,
    .dq, .aggressor, .dqs_t, .dqs_c
  );

  lane_model slice (
    .sample_clk(tick),
    .dq(dq[0]),
    .aggressor,
    .dqs_t,
    .dqs_c,
    .gate_en,
    .dqs_delay,
    .dqs_trim(6'd0),
    .trim_even(trim),
    .trim_odd(trim),
    .error_threshold(slice_threshold),
    .taps(slice_taps),
    .deskew(6'd32),
    .summer_offset_even(0.0),
    .summer_offset_odd(0.0),
    .slicer_offset_even(0.0),
    .slicer_offset_odd(0.0),
    .error_offset(0.0),
    .dq_skew_ps(0.0),
    .channel_reach,
    .dqs_offset_mv(0.0),
    .nib_clk,
    .nibble,
    .error,
    .pad,
    .sampled_even,
    .sampled_odd,
    .sampled_error,
    .ck_e,
    .ck_o
  );

  gearbox deserialiser (
    .nib_clk, .nibble, .error, .clk, .reset, .slip(4'd0),
    .word_valid, .word_data, .word_error, .word_error_mask, .word_bits, .overflow
  );

  /* verilator lint_off PINCONNECTEMPTY */
  lane_monitor monitor (
    .clk,
    .reset,
    .word_valid,
    .word_data,
    .word_error,
    .word_error_mask,
    .word_bits,
    .clear(monitor_clear),
    .restart(monitor_restart),
    .settle(2'd0),
    .feed_first(9'd2),
    .feed_last(9'(LMS_WORDS - 1)),
    .period(9'(LMS_WORDS + 2)),
    .select(1'b0),
    .clear_errors(1'b0),
    .lms_enable,
    .lms_load,
    .lms_load_taps,
    .lms_load_threshold,
    .lms_update,
    .lms_step,
    .taps,
    .threshold,
    .tap1_saturated,
    .bits(),
    .ones_even(),
    .ones_odd(),
    .error_ones(),
    .first_one(),
    .first_one_valid(),
    .judged_words,
    .word_errors,
    .judged_even(),
    .judged_odd(),
    .errors_even(),
    .errors_odd(),
    .first_fed_word(),
    .first_fed_valid(),
    .lost_lock,
    .locked,
    .errors(),
    .checked_words()
  );
  /* verilator lint_on PINCONNECTEMPTY */

  // The slice takes sign and magnitude, the LMS keeps two's complement
  for (genvar tap = 0; tap < 4; tap++) begin : tap_codes
    assign slice_taps[tap] = sign_magnitude6(taps[tap]);
  end
  assign slice_threshold = sign_magnitude8(threshold);

  // Clock
  initial begin
    clk = 1'b0;
    forever begin
      #(CLOCK_PS / 2.0);
      clk = !clk;
    end
  end

  function automatic int signed_code(input logic [7:0] code, input int width);
    logic signed [7:0] value;
    value = width == 6 ? 8'(signed'(code[5:0])) : code;
    return int'(value);
  endfunction

  // Set the codes a designer would, and keep the pulse response for the expected codes
  // Each tap cancels half its post-cursor at the summer output, and the threshold sits at half the
  // main cursor, both read at the strobe phase that the delay code gives.
  int peak;
  real response [RESPONSE_SAMPLES];

  task automatic set_codes(input real reach);
    real pulse [RESPONSE_SAMPLES];
    real rise [RESPONSE_SAMPLES];
    real decay;
    real target;
    real miss;
    real best;
    int code;
    slice.channel.build(reach);
    rise = slice.channel.rise;
    decay = $exp(-SAMPLE_PS / summer_tau_ps);
    for (int i = 0; i < RESPONSE_SAMPLES; i++)
      pulse[i] = rise[i] - (i >= SAMPLES_PER_UI ? rise[i - SAMPLES_PER_UI] : level_low);
    response[0] = (1.0 - decay) * summer_gain * pulse[0];
    for (int i = 1; i < RESPONSE_SAMPLES; i++)
      response[i] = decay * response[i - 1] + (1.0 - decay) * summer_gain * pulse[i];
    peak = 0;
    for (int i = 1; i < RESPONSE_SAMPLES; i++) if (response[i] > response[peak]) peak = i;

    // Put the middle of the aperture on the summer's peak, modulo one UI
    target = peak * SAMPLE_PS + slicer_aperture_ps / 2.0 - dqs_pad_rise_ps - strobe_insertion_ps - deskew_table[32];
    best = UI_PS;
    for (int candidate = 0; candidate < 128; candidate++) begin
      miss = dqs_delay_table[candidate] - target;
      miss = miss - UI_PS * $floor(miss / UI_PS + 0.5);
      if ((miss < 0.0 ? -miss : miss) < best) begin
        best = miss < 0.0 ? -miss : miss;
        dqs_delay = 7'(candidate);
      end
    end

    // Trim against the offset of Vref from the midpoint of the levels
    code = int'(-summer_gain * ((level_low + level_high) / 2.0 - vref) / trim_lsb);
    trim = code < 0 ? 8'h80 | 8'(-code) : 8'(code);
  endtask

  task automatic print_expected();
    $display("expect %s %.3f %.3f %.3f %.3f %.3f", channel,
             response[peak + SAMPLES_PER_UI] / 2.0 / tap1_lsb, response[peak + 2 * SAMPLES_PER_UI] / 2.0 / tap_lsb,
             response[peak + 3 * SAMPLES_PER_UI] / 2.0 / tap_lsb, response[peak + 4 * SAMPLES_PER_UI] / 2.0 / tap_lsb,
             response[peak] / 2.0 / error_lsb);
  endtask

  task automatic print_codes(input int read_index, input int words);
    $display("codes %s %0d %0d %0d %0d %0d %0d %0d", channel, read_index, words,
             signed_code(8'(taps[0]), 6), signed_code(8'(taps[1]), 6), signed_code(8'(taps[2]), 6),
             signed_code(8'(taps[3]), 6), signed_code(threshold, 8));
  endtask

  // One PRBS7 read, with the gate opened in the static preamble and closed in the static postamble
  // Like the sequencer, the monitor is cleared and restarted with each read, and the read ends once
  // the gate has closed and the gearbox has been quiet for 16 cycles.
  task automatic prbs_read();
    real requested;
    real toggle_start;
    int quiet;
    @(negedge clk);
    read_request = 1'b1;
    read_pattern = 2'(PATTERN_PRBS7);
    read_words = 8'(LMS_WORDS);
    monitor_clear = 1'b1;
    monitor_restart = 1'b1;
    @(posedge clk);
    requested = $realtime;
    @(negedge clk);
    read_request = 1'b0;
    monitor_clear = 1'b0;
    monitor_restart = 1'b0;
    toggle_start = requested + latency_ps;
    #(toggle_start - 1500.0 - $realtime);
    gate_en = 1'b1;
    #(toggle_start + (32 + 16 * LMS_WORDS) * UI_PS + 1000.0 - $realtime);
    gate_en = 1'b0;
    quiet = 0;
    while (quiet < QUIET_CYCLES) begin
      @(posedge clk);
      quiet = word_valid ? 0 : quiet + 1;
    end
  endtask

  // Add a delayed, scaled copy of the one-UI pulse to both step responses
  // The pulse carries no DC, so the long-run levels stay as measured. The bit response gains the ratio
  // times its main cursor at the delay, and the opposite one UI later.
  task automatic reflect(input real ratio, input int delay_ui);
    real rise [RESPONSE_SAMPLES];
    real fall [RESPONSE_SAMPLES];
    int shift;
    rise = step_rise;
    fall = step_fall;
    shift = delay_ui * SAMPLES_PER_UI;
    for (int i = shift; i < RESPONSE_SAMPLES; i++) begin
      step_rise[i] += ratio * (rise[i - shift] - (i - shift >= SAMPLES_PER_UI ? rise[i - shift - SAMPLES_PER_UI] : level_low));
      step_fall[i] += ratio * (fall[i - shift] - (i - shift >= SAMPLES_PER_UI ? fall[i - shift - SAMPLES_PER_UI] : level_high));
    end
  endtask

  // Train from zero codes, then read with the trained codes
  task automatic run_channel();
    int words;
    channel_reach = 1.0;
    set_codes(channel_reach);
    print_expected();

    @(negedge clk);
    reset = 1'b1;
    repeat (4) @(negedge clk);
    reset = 1'b0;
    lms_load_taps = '0;
    lms_load_threshold = '0;
    lms_load = 1'b1;
    @(negedge clk);
    lms_load = 1'b0;
    words = 0;
    print_codes(0, words);

    lms_enable = 1'b1;
    for (int read_index = 0; read_index < LMS_READS; read_index++) begin
      prbs_read();
      @(negedge clk);
      lms_step = read_index < LMS_READS / 4 ? 3'd4 : read_index < LMS_READS / 2 ? 3'd2 : 3'd1;
      lms_update = 1'b1;
      @(negedge clk);
      lms_update = 1'b0;
      words += LMS_WORDS;
      print_codes(read_index + 1, words);
    end
    lms_enable = 1'b0;

    for (int read_index = 0; read_index < VERIFY_READS; read_index++) begin
      prbs_read();
      $display("verify %s %0d judged=%0d errors=%0d lost_lock=%0d", channel, read_index, judged_words, word_errors,
               lost_lock);
    end
    $display("end %s", channel);
  endtask

  initial begin
    reset = 1'b1;
    read_request = 1'b0;
    read_pattern = '0;
    read_words = 8'd1;
    latency_ps = LATENCY_PS;
    gate_en = 1'b0;
    dqs_delay = '0;
    trim = '0;
    channel_reach = 1.0;
    monitor_clear = 1'b0;
    monitor_restart = 1'b0;
    lms_enable = 1'b0;
    lms_load = 1'b0;
    lms_load_taps = '0;
    lms_load_threshold = '0;
    lms_update = 1'b0;
    lms_step = 3'd1;
    load();

    // Take the measured channel, or the same with a reflection that turns the second post-cursor negative
    if (!$value$plusargs("channel=%s", channel)) $fatal(1, "tb_lms_loop: no +channel");
    case (channel)
      "measured": ;
      "reflected": reflect(-0.25, 2);
      default: $fatal(1, "tb_lms_loop: unknown channel %s", channel);
    endcase
    run_channel();
    $display("tb_lms_loop: done");
    $finish;
  end

endmodule
