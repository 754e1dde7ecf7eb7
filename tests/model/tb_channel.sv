// Channel model tests

`timescale 1ps/1fs

module tb_channel (
  input logic tick
);

  import model_params::*;
  `include "checks.svh"

  localparam int RECORD = 8192;
  localparam int EDGE_AT = 1024;

  logic dq;
  logic aggressor;
  logic slow_tick;
  logic channel_tick;
  real skew_ps;
  real skewed_ps;
  real reach;
  real stretched_reach;
  real pad;
  real pad_skewed;
  real pad_stretched;
  real record [RECORD];
  real record_skewed [RECORD];
  real record_stretched [RECORD];
  bit use_slow_tick;
  string test;

  channel_model channel (.tick(channel_tick), .dq(dq), .aggressor(aggressor), .skew_ps(skew_ps), .reach(reach),
                         .pad(pad));
  channel_model skewed (.tick(tick), .dq(dq), .aggressor(aggressor), .skew_ps(skewed_ps), .reach(reach),
                        .pad(pad_skewed));
  channel_model stretched (.tick(tick), .dq(dq), .aggressor(aggressor), .skew_ps(skew_ps),
                           .reach(stretched_reach), .pad(pad_stretched));

  assign channel_tick = use_slow_tick ? slow_tick : tick;

  initial begin
    dq = 1'b0;
    aggressor = 1'b0;
    slow_tick = 1'b0;
    use_slow_tick = 1'b0;
    skew_ps = 0.0;
    skewed_ps = 8 * SAMPLE_PS;
    reach = 1.0;
    stretched_reach = 2.0;
    void'($value$plusargs("test=%s", test));
    if (test == "channel_reach_nan") reach = $sqrt(-1.0);
    if (test == "channel_rate") use_slow_tick = 1'b1;
  end

  // A clock at half the sample rate
  initial forever begin
    #(2.0 * SAMPLE_PS);
    slow_tick = !slow_tick;
  end

  // Record every pad sample by its index
  always @(negedge tick) begin
    automatic int index = int'(($realtime - SAMPLE_PS / 2.0) / SAMPLE_PS);
    if (index >= 0 && index < RECORD) begin
      record[index] = pad;
      record_skewed[index] = pad_skewed;
      record_stretched[index] = pad_stretched;
    end
  end

  // Drive one edge at a sample index, where times are exact in femtoseconds
  task automatic drive_at(input int index, input bit victim, input logic level);
    #(index * SAMPLE_PS - $realtime);
    if (victim) dq = level;
    else aggressor = level;
  endtask

  function automatic bit near(real value, real expected, real tolerance);
    return value - expected <= tolerance && expected - value <= tolerance;
  endfunction

  // Bits through an ideal step come back at their levels
  task automatic run_bits();
    logic [63:0] bits;
    int delay;
    int bit_index;
    bits = 64'hA5F0_3C96_0FF0_5AC3;
    delay = 0;
    while (step_rise[delay] == level_low) delay++;
    $display("tb_channel: ideal step of %0d samples, 64 bits", delay);
    for (int position = 0; position < 64; position++)
      drive_at(EDGE_AT + position * SAMPLES_PER_UI, 1'b1, bits[position]);
    #((EDGE_AT + 70 * SAMPLES_PER_UI) * SAMPLE_PS - $realtime);
    for (int index = EDGE_AT + delay; index < EDGE_AT + delay + 64 * SAMPLES_PER_UI; index++) begin
      bit_index = (index - EDGE_AT - delay) / SAMPLES_PER_UI;
      check(near(record[index], bits[bit_index] ? level_high : level_low, 1.0e-12),
            $sformatf("sample %0d is %f V for bit %0d (%b)", index, record[index], bit_index, bits[bit_index]));
    end
  endtask

  // One rising edge gives the table at every sample
  task automatic run_step();
    drive_at(EDGE_AT, 1'b1, 1'b1);
    #((EDGE_AT + RESPONSE_SAMPLES + 64) * SAMPLE_PS - $realtime);
    check(near(record[EDGE_AT - 1], level_low, 1.0e-15), "level before the edge");
    for (int index = 1; index < RESPONSE_SAMPLES; index++)
      check(near(record[EDGE_AT + index], step_rise[index], 1.0e-12),
            $sformatf("sample %0d after the edge is %.9f V against %.9f V", index, record[EDGE_AT + index],
                      step_rise[index]));
    // Past the table the edge has settled on the high level
    for (int index = RESPONSE_SAMPLES; index < RESPONSE_SAMPLES + 60; index++)
      check(near(record[EDGE_AT + index], level_high, 1.0e-12), "settled after the table");
  endtask

  // A rise then a fall one UI later give the pulse
  task automatic run_pulse();
    real expected;
    drive_at(EDGE_AT, 1'b1, 1'b1);
    drive_at(EDGE_AT + SAMPLES_PER_UI, 1'b1, 1'b0);
    #((EDGE_AT + RESPONSE_SAMPLES + 96) * SAMPLE_PS - $realtime);
    for (int index = 1; index < RESPONSE_SAMPLES + 64; index++) begin
      expected = index < RESPONSE_SAMPLES ? step_rise[index] : level_high;
      if (index > SAMPLES_PER_UI) begin
        if (index - SAMPLES_PER_UI < RESPONSE_SAMPLES) expected += step_fall[index - SAMPLES_PER_UI] - level_high;
        else expected += level_low - level_high;
      end
      check(near(record[EDGE_AT + index], expected, 1.0e-12),
            $sformatf("pulse sample %0d is %.9f V against %.9f V", index, record[EDGE_AT + index], expected));
    end
  endtask

  // Aggressor edges add their coupled responses
  task automatic run_crosstalk();
    int fall_at;
    fall_at = EDGE_AT + 30 * SAMPLES_PER_UI;
    drive_at(EDGE_AT, 1'b0, 1'b1);
    drive_at(fall_at, 1'b0, 1'b0);
    #((fall_at + RESPONSE_SAMPLES + 32) * SAMPLE_PS - $realtime);
    for (int index = 1; index < RESPONSE_SAMPLES; index++)
      check(near(record[EDGE_AT + index], level_low + xtalk_rise[index], 1.0e-12),
            $sformatf("rising aggressor, sample %0d", index));
    for (int index = 1; index < RESPONSE_SAMPLES; index++)
      check(near(record[fall_at + index], level_low + xtalk_rise[RESPONSE_SAMPLES - 1] + xtalk_fall[index], 1.0e-12),
            $sformatf("falling aggressor, sample %0d", index));
  endtask

  // Reach scales the post-cursors against the main cursor and keeps the swing, and skew shifts the whole response
  task automatic run_reach_and_skew();
    int peak;
    real main_cursor;
    real stretched_main;
    real stretched_cursor;
    drive_at(EDGE_AT, 1'b1, 1'b1);
    drive_at(EDGE_AT + SAMPLES_PER_UI, 1'b1, 1'b0);
    #((EDGE_AT + RESPONSE_SAMPLES + 96) * SAMPLE_PS - $realtime);
    peak = EDGE_AT;
    for (int index = EDGE_AT; index < EDGE_AT + RESPONSE_SAMPLES; index++)
      if (record[index] > record[peak]) peak = index;
    main_cursor = record[peak] - level_low;
    $display("tb_channel: pulse peak %0d samples after the edge, %.2f mV", peak - EDGE_AT, main_cursor * 1.0e3);
    stretched_main = record_stretched[peak] - level_low;
    check(stretched_main < 0.95 * main_cursor, $sformatf("main cursor %.3f mV at reach 2 against %.3f mV at reach 1",
                                                         stretched_main * 1.0e3, main_cursor * 1.0e3));
    check(near((record_stretched[peak - SAMPLES_PER_UI] - level_low) / stretched_main,
               (record[peak - SAMPLES_PER_UI] - level_low) / main_cursor, 1.0e-9), "pre-cursor kept against the main cursor");
    for (int cursor = 1; cursor <= 4; cursor++) begin
      stretched_cursor = record_stretched[peak + cursor * SAMPLES_PER_UI] - level_low;
      check(near(stretched_cursor / stretched_main,
                 2.0 * (record[peak + cursor * SAMPLES_PER_UI] - level_low) / main_cursor, 1.0e-9),
            $sformatf("post-cursor %0d is %.3f mV at reach 2 against %.3f mV at reach 1", cursor,
                      stretched_cursor * 1.0e3, (record[peak + cursor * SAMPLES_PER_UI] - level_low) * 1.0e3));
    end

    // A step settles at the same level whatever the reach
    drive_at(int'($realtime / SAMPLE_PS) + 8, 1'b1, 1'b1);
    #((RESPONSE_SAMPLES + 64) * SAMPLE_PS);
    check(near(pad_stretched, pad, 1.0e-9) && pad > level_low + 0.5 * (level_high - level_low),
          $sformatf("step settles at %.3f mV at reach 2 against %.3f mV at reach 1", pad_stretched * 1.0e3, pad * 1.0e3));
    for (int index = EDGE_AT; index < EDGE_AT + RESPONSE_SAMPLES; index++)
      check(near(record_skewed[index + 8], record[index], 1.0e-12), $sformatf("skewed sample %0d", index));
  endtask

  // Many edges leave no drift, although the tables end a little short of the steady levels
  task automatic run_drift();
    int last_edge;
    for (int pair = 0; pair < 300; pair++) begin
      drive_at(EDGE_AT + 2 * pair * SAMPLES_PER_UI, 1'b1, 1'b1);
      drive_at(EDGE_AT + (2 * pair + 1) * SAMPLES_PER_UI, 1'b1, 1'b0);
    end
    last_edge = EDGE_AT + 599 * SAMPLES_PER_UI;
    #((last_edge + RESPONSE_SAMPLES + 64) * SAMPLE_PS - $realtime);
    check(near(pad, level_low, 1.0e-9), $sformatf("pad settles at %.6f mV after 600 edges, low level %.6f mV",
                                                  pad * 1.0e3, level_low * 1.0e3));
    drive_at(int'($realtime / SAMPLE_PS) + 8, 1'b1, 1'b1);
    #((RESPONSE_SAMPLES + 64) * SAMPLE_PS);
    check(near(pad, level_high, 1.0e-9), $sformatf("pad settles at %.6f mV after a rise, high level %.6f mV",
                                                   pad * 1.0e3, level_high * 1.0e3));
  endtask

  initial begin
    void'($value$plusargs("test=%s", test));
    #1;
    case (test)
      "channel_bits": run_bits();
      "channel_step": run_step();
      "channel_pulse": run_pulse();
      "channel_crosstalk": run_crosstalk();
      "channel_reach": run_reach_and_skew();
      "channel_drift": run_drift();
      "channel_reach_nan", "channel_rate": begin
        drive_at(EDGE_AT, 1'b1, 1'b1);
        #(RESPONSE_SAMPLES * SAMPLE_PS);
      end
      default: ;
    endcase
    if (test.substr(0, 7) == "channel_") finish_checks();
  end

endmodule
