// Lane model tests

`timescale 1ps/1fs

module tb_lane (
  input logic tick
);

  import model_params::*;
  `include "checks.svh"

  localparam int LANES = 8;
  localparam real CLOCK_PS = 2000.0;
  localparam real LATENCY_PS = 5000.0;

  logic clk;
  logic reset;
  logic read_request;
  logic [1:0] read_pattern;
  logic [7:0] read_words;
  real latency_ps;
  logic [LANES-1:0] dq;
  logic aggressor;
  logic dqs_t;
  logic dqs_c;
  logic gate_en;
  logic [6:0] dqs_delay;
  logic [5:0] dqs_trim;
  logic [7:0] trim;
  logic [7:0] error_threshold;
  logic [3:0][5:0] taps;
  logic [5:0] deskew;
  real summer_offset;
  real slicer_offset;
  real error_offset;
  real dq_skew_ps;
  real channel_reach;
  real dqs_offset_mv;
  logic [LANES-1:0] nib_clk;
  logic [LANES-1:0][3:0] nibble;
  logic [LANES-1:0][1:0] error;
  real pad [LANES];
  real sampled_even [LANES];
  real sampled_odd [LANES];
  real sampled_error [LANES];
  logic [LANES-1:0] ck_e;
  logic [LANES-1:0] ck_o;
  string received [LANES];
  string received_errors [LANES];
  real eye_low;
  real eye_high;
  real sampled_sum;
  int sampled_count;
  int active;
  string test;

  dram_model #(.LANES(LANES)) dram (.clk(clk), .reset(reset), .read_request(read_request),
                                    .read_pattern(read_pattern), .read_words(read_words), .latency_ps(latency_ps),
                                    .dq(dq), .aggressor(aggressor), .dqs_t(dqs_t), .dqs_c(dqs_c));

  for (genvar lane = 0; lane < LANES; lane++) begin : lanes
    lane_model slice (
      .sample_clk(tick),
      .dq(dq[lane]),
      .aggressor(aggressor),
      .dqs_t(dqs_t),
      .dqs_c(dqs_c),
      .gate_en(gate_en),
      .dqs_delay(dqs_delay),
      .dqs_trim(dqs_trim),
      .trim_even(trim),
      .trim_odd(trim),
      .error_threshold(error_threshold),
      .taps(taps),
      .deskew(deskew),
      .summer_offset_even(summer_offset),
      .summer_offset_odd(summer_offset),
      .slicer_offset_even(slicer_offset),
      .slicer_offset_odd(slicer_offset),
      .error_offset(error_offset),
      .dq_skew_ps(dq_skew_ps),
      .channel_reach(channel_reach),
      .dqs_offset_mv(dqs_offset_mv),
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

    // Take each nibble on the rising edge of nib_clk, earliest bit first
    always @(posedge nib_clk[lane])
      if (active > 0) begin
        for (int position = 0; position < 4; position++)
          received[lane] = {received[lane], nibble[lane][position] ? "1" : "0"};
        received_errors[lane] = {received_errors[lane], error[lane][0] ? "1" : "0", "-",
                                 error[lane][1] ? "1" : "0", "-"};
      end
  end

  initial begin
    clk = 1'b0;
    reset = 1'b1;
    read_request = 1'b0;
    read_pattern = 2'd0;
    read_words = 8'd1;
    latency_ps = LATENCY_PS;
    gate_en = 1'b0;
    dqs_delay = '0;
    dqs_trim = '0;
    trim = '0;
    error_threshold = '0;
    taps = '0;
    deskew = 6'd32;
    summer_offset = 0.0;
    slicer_offset = 0.0;
    error_offset = 0.0;
    dq_skew_ps = 0.0;
    channel_reach = 1.0;
    dqs_offset_mv = 0.0;
    active = 0;
    eye_low = -1.0;
    eye_high = 1.0;
    sampled_sum = 0.0;
    sampled_count = 0;
    for (int lane = 0; lane < LANES; lane++) received[lane] = "";
    for (int lane = 0; lane < LANES; lane++) received_errors[lane] = "";
  end

  initial forever begin
    #(CLOCK_PS / 2.0);
    clk = !clk;
  end

  // Inner eye of lane 0 at the summer outputs, split by the sign of each sample
  initial forever begin
    @(sampled_even[0] or sampled_odd[0]);
    if (active == 0) continue;
    sampled_sum += sampled_even[0] + 3.0 * sampled_odd[0];
    sampled_count++;
    if (sampled_even[0] > 0.0 && sampled_even[0] < eye_high) eye_high = sampled_even[0];
    if (sampled_even[0] < 0.0 && sampled_even[0] > eye_low) eye_low = sampled_even[0];
    if (sampled_odd[0] > 0.0 && sampled_odd[0] < eye_high) eye_high = sampled_odd[0];
    if (sampled_odd[0] < 0.0 && sampled_odd[0] > eye_low) eye_low = sampled_odd[0];
  end

  // Codes from the parameters, as a designer would set them by hand
  task automatic set_codes();
    real pulse [RESPONSE_SAMPLES];
    real response [RESPONSE_SAMPLES];
    real decay;
    real target;
    real miss;
    real best;
    int peak;
    int code;
    decay = $exp(-SAMPLE_PS / summer_tau_ps);
    for (int i = 0; i < RESPONSE_SAMPLES; i++)
      pulse[i] = step_rise[i] - (i >= SAMPLES_PER_UI ? step_rise[i - SAMPLES_PER_UI] : level_low);
    response[0] = (1.0 - decay) * summer_gain * pulse[0];
    for (int i = 1; i < RESPONSE_SAMPLES; i++) response[i] = decay * response[i - 1] + (1.0 - decay) * summer_gain * pulse[i];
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

    // Half of each post-cursor against a decision of +-1
    for (int tap = 0; tap < 4; tap++) begin
      code = int'(response[peak + (tap + 1) * SAMPLES_PER_UI] / 2.0 / (tap == 0 ? tap1_lsb : tap_lsb));
      if (code > 31) code = 31;
      if (code < -31) code = -31;
      taps[tap] = code < 0 ? 6'h20 | 6'(-code) : 6'(code);
    end
    code = int'(-summer_gain * ((level_low + level_high) / 2.0 - vref) / trim_lsb);
    trim = code < 0 ? 8'h80 | 8'(-code) : 8'(code);
    $display("tb_lane: summer peak %.1f ps after launch, delay code %0d (%.1f ps off), taps %0d %0d %0d %0d, trim %0d",
             peak * SAMPLE_PS, dqs_delay, best, taps[0], taps[1], taps[2], taps[3], sign_magnitude(trim, 8));
  endtask

  // One read with the gate opened inside its static preamble and closed inside its postamble
  task automatic gated_read(input logic [1:0] pattern, input int words);
    real at;
    real toggle_start;
    @(negedge clk);
    read_request = 1'b1;
    read_pattern = pattern;
    read_words = 8'(words);
    @(posedge clk);
    at = $realtime;
    @(negedge clk);
    read_request = 1'b0;
    toggle_start = at + LATENCY_PS;
    #(toggle_start - 1500.0 - $realtime);
    gate_en = 1'b1;
    #(toggle_start + (32 + 16 * words) * UI_PS + 1000.0 - $realtime);
    gate_en = 1'b0;
    #(2000.0 + 1500.0);
  endtask

  // PRBS7 through the lanes, read by read, with the error threshold at 0, +127 and -127
  task automatic run_prbs();
    logic [7:0] thresholds [3] = '{8'd0, 8'd127, 8'hff};
    load();
    set_codes();
    if (test == "lane_reach") channel_reach = 4.0;
    @(negedge clk);
    reset = 1'b0;
    for (int read_index = 0; read_index < 3; read_index++) begin
      for (int lane = 0; lane < LANES; lane++) received[lane] = "";
      for (int lane = 0; lane < LANES; lane++) received_errors[lane] = "";
      error_threshold = thresholds[read_index];
      active = 1;
      gated_read(2'd0, read_index == 2 ? 2 : 4);
      active = 0;
      for (int lane = 0; lane < LANES; lane++) begin
        $display("RECEIVED read=%0d lane=%0d bits=%s", read_index, lane, received[lane]);
        $display("ERRORS read=%0d lane=%0d threshold=%0d bits=%s", read_index, lane, sign_magnitude(error_threshold, 8),
                 received_errors[lane]);
      end
    end
    $display("EYE lane=0 inner_mv=%.2f ones_mv=%.2f zeros_mv=%.2f", (eye_high - eye_low) * 1.0e3, eye_high * 1.0e3,
             eye_low * 1.0e3);
    $display("SAMPLED lane=0 changes=%0d weighted_sum=%.17g", sampled_count, sampled_sum);
    $display("TICKS samples=%0d of %0d", samples_produced, sample_index);
    check(eye_high > 0.0 && eye_low < 0.0, "samples of both signs");
  endtask

  // Long PRBS15 run over every lane, for speed
  task automatic run_speed();
    int unit_intervals;
    int done_ui;
    real at;
    load();
    set_codes();
    if (!$value$plusargs("ui=%d", unit_intervals)) unit_intervals = 20000;
    @(negedge clk);
    reset = 1'b0;
    gate_en = 1'b1;
    active = 0;
    done_ui = 0;
    while (done_ui < unit_intervals) begin
      @(negedge clk);
      read_request = 1'b1;
      read_pattern = 2'd1;
      read_words = 8'd255;
      @(posedge clk);
      at = $realtime;
      @(negedge clk);
      read_request = 1'b0;
      done_ui += 32 + 16 * 255;
      #(at + LATENCY_PS + (32 + 16 * 255) * UI_PS - 4000.0 - $realtime);
    end
    #(LATENCY_PS + 4000.0);
    $display("SPEED lanes=%0d ui=%0d samples=%0d simulated_ns=%.1f", LANES, done_ui,
             longint'($realtime / SAMPLE_PS), $realtime / 1000.0);
    check(done_ui >= unit_intervals, "ran the whole count");
  endtask

  initial begin
    void'($value$plusargs("test=%s", test));
    #1;
    case (test)
      "lane_prbs7", "lane_reach": run_prbs();
      "lane_speed": run_speed();
      default: ;
    endcase
    if (test.substr(0, 4) == "lane_") finish_checks();
  end

endmodule
