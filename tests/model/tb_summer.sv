// Summer model tests

`timescale 1ps/1fs

module tb_summer (
  input logic tick
);

  import model_params::*;
  `include "checks.svh"

  localparam int STEP_AT = 1024;

  real dq;
  real reference;
  real offset;
  logic [3:0] decisions;
  logic [3:0][5:0] taps;
  logic [7:0] trim;
  real outp;
  real outn;
  real difference [8192];
  real common [8192];
  string test;

  summer_model summer (.tick(tick), .dq(dq), .vref(reference), .offset(offset), .decisions(decisions),
                       .taps(taps), .trim(trim), .outp(outp), .outn(outn));

  initial begin
    load();
    reference = vref;
    dq = vref;
    offset = 0.0;
    decisions = '0;
    taps = '0;
    trim = '0;
    void'($value$plusargs("test=%s", test));
    if (test == "summer_offset_nan") offset = $sqrt(-1.0);
  end

  // Record the output of each sample by its index
  always @(posedge tick) begin
    automatic int index = int'($realtime / SAMPLE_PS) - 1;
    if (index >= 0 && index < 8192) begin
      difference[index] = outp - outn;
      common[index] = (outp + outn) / 2.0;
    end
  end

  function automatic bit near(real value, real expected, real tolerance);
    return value - expected <= tolerance && expected - value <= tolerance;
  endfunction

  task automatic wait_sample(input int index);
    #(index * SAMPLE_PS - $realtime);
  endtask

  // Gain and time constant from a 1 mV step
  task automatic run_step();
    real step;
    real final_value;
    real decay;
    real tau;
    real crossing;
    step = 1.0e-3;
    wait_sample(STEP_AT);
    dq = vref + step;
    wait_sample(STEP_AT + 400);
    final_value = difference[STEP_AT + 300];
    $display("tb_summer: gain %.4f against %.4f", final_value / step, summer_gain);
    check(near(difference[STEP_AT - 1], 0.0, 1.0e-12), "output at rest");
    check(near(final_value / step, summer_gain, 0.002 * summer_gain), "small-signal gain");

    // Take the time constant from the decay, where the input ramp has ended
    for (int index = STEP_AT + 1; index < STEP_AT + 12; index++) begin
      decay = (final_value - difference[index + 1]) / (final_value - difference[index]);
      tau = -SAMPLE_PS / $ln(decay);
      check(near(tau, summer_tau_ps, 0.005 * summer_tau_ps), $sformatf("time constant %.3f ps at sample %0d", tau,
                                                                          index - STEP_AT));
    end

    // The ramp of one sample ends half a sample later than a step would
    crossing = 0.0;
    for (int index = STEP_AT; index < STEP_AT + 40; index++)
      if (crossing == 0.0 && difference[index] >= (1.0 - $exp(-1.0)) * final_value)
        crossing = (index - 1 + ((1.0 - $exp(-1.0)) * final_value - difference[index - 1])
                    / (difference[index] - difference[index - 1])) * SAMPLE_PS;
    $display("tb_summer: 63 %% point %.3f ps after the ramp's middle", crossing - (STEP_AT - 0.5) * SAMPLE_PS);
    check(near(crossing - (STEP_AT - 0.5) * SAMPLE_PS, summer_tau_ps, 0.5), "63 % point of the step");
    check(near(common[STEP_AT + 100], summer_cm, 1.0e-12), "output common mode");
  endtask

  // Tap and trim signs and weights
  task automatic set_and_read(input string what, input real expected);
    int index;
    #(60 * summer_tau_ps);
    index = int'($floor($realtime / SAMPLE_PS)) - 1;
    check(near(difference[index], expected, 1.0e-7),
          $sformatf("%s gives %.4f mV against %.4f mV", what, difference[index] * 1.0e3, expected * 1.0e3));
  endtask

  task automatic run_taps();
    real weight;
    wait_sample(STEP_AT);
    for (int tap = 0; tap < 4; tap++) begin
      weight = tap == 0 ? tap1_lsb : tap_lsb;
      taps = '0;
      taps[tap] = 6'd10;
      decisions = 4'b0000;
      decisions[tap] = 1'b1;
      set_and_read($sformatf("tap %0d at +10 after a one", tap + 1), -10.0 * weight);
      decisions[tap] = 1'b0;
      set_and_read($sformatf("tap %0d at +10 after a zero", tap + 1), 10.0 * weight);
      taps[tap] = 6'h20 | 6'd10;
      set_and_read($sformatf("tap %0d at -10 after a zero", tap + 1), -10.0 * weight);
      decisions[tap] = 1'b1;
      set_and_read($sformatf("tap %0d at -10 after a one", tap + 1), 10.0 * weight);
    end
    taps = '0;
    trim = 8'd20;
    set_and_read("trim at +20", 20.0 * trim_lsb);
    trim = 8'h80 | 8'd20;
    set_and_read("trim at -20", -20.0 * trim_lsb);
    trim = '0;
    set_and_read("every DAC at zero", 0.0);
  endtask

  // A DAC step lands at its own time inside a sample
  task automatic run_dac_timing();
    int index;
    real expected;
    taps = '0;
    taps[0] = 6'd20;
    decisions = 4'b0000;
    wait_sample(STEP_AT);
    #1.5;
    decisions[0] = 1'b1;
    wait_sample(STEP_AT + 10);
    for (index = STEP_AT + 1; index < STEP_AT + 6; index++) begin
      expected = 20.0 * tap1_lsb - 40.0 * tap1_lsb * (1.0 - $exp(-((index - STEP_AT) * SAMPLE_PS - 1.5) / summer_tau_ps));
      check(near(difference[index], expected, 1.0e-9),
            $sformatf("tap step %0d samples on is %.4f mV against %.4f mV", index - STEP_AT,
                      difference[index] * 1.0e3, expected * 1.0e3));
    end
  endtask

  // Output settled on one input, read after it is recorded
  task automatic settle(input real level, output real result);
    int index;
    dq = level;
    #(60 * summer_tau_ps);
    index = int'($floor($realtime / SAMPLE_PS)) - 1;
    result = difference[index];
  endtask

  // Compression fitted to the long-run levels, odd about Vref, and the input offset
  task automatic run_limit();
    real high_output;
    real low_output;
    real far_high;
    real far_low;
    real shifted;
    wait_sample(STEP_AT);
    settle(level_high, high_output);
    settle(level_low, low_output);
    $display("tb_summer: long-run outputs %.4f and %.4f mV, half swing %.4f mV against %.4f mV",
             high_output * 1.0e3, low_output * 1.0e3, (high_output - low_output) / 2.0e-3, summer_limit * 1.0e3);
    check(near((high_output - low_output) / 2.0, summer_limit, 1.0e-7), "half swing at the long-run levels");
    check(high_output < 0.95 * summer_gain * (level_high - vref), "the high level is compressed");
    settle(vref + 0.5, far_high);
    settle(vref - 0.5, far_low);
    $display("tb_summer: 0.5 V either side of Vref gives %.4f and %.4f mV", far_high * 1.0e3, far_low * 1.0e3);
    check(far_high > high_output && far_high > summer_limit, "output keeps rising beyond the long-run level");
    check(near(far_high, -far_low, 1.0e-9), "compression is odd about Vref");

    // An input offset acts as the same shift of DQ
    offset = 0.005;
    settle(vref, shifted);
    offset = 0.0;
    settle(vref + 0.005, far_high);
    check(near(shifted, far_high, 1.0e-9) && shifted > 0.0, "offset of +5 mV acts as DQ 5 mV higher");
    offset = -0.005;
    settle(vref, shifted);
    offset = 0.0;
    settle(vref - 0.005, far_low);
    check(near(shifted, far_low, 1.0e-9) && shifted < 0.0, "offset of -5 mV acts as DQ 5 mV lower");
  endtask

  // A summer with no compression at the long-run levels is linear up to its limit
  task automatic run_linear_limit();
    real output_value;
    wait_sample(STEP_AT);
    check(summer_gain * (level_high - level_low) / 2.0 < summer_limit, "the parameters show no compression");
    settle(level_high, output_value);
    check(near(output_value, summer_gain * (level_high - vref), 1.0e-7), "linear at the high level");
    settle(vref + 0.5, output_value);
    check(near(output_value, summer_limit, 1.0e-7), "held at the limit far above Vref");
    settle(vref - 0.5, output_value);
    check(near(output_value, -summer_limit, 1.0e-7), "held at the limit far below Vref");
  endtask

  initial begin
    void'($value$plusargs("test=%s", test));
    #1;
    case (test)
      "summer_step": run_step();
      "summer_taps": run_taps();
      "summer_dac_timing": run_dac_timing();
      "summer_limit": run_limit();
      "summer_linear_limit": run_linear_limit();
      "summer_offset_nan": wait_sample(STEP_AT);
      "summer_decision_unknown": begin
        wait_sample(STEP_AT);
        decisions[2] = 1'bx;
        wait_sample(STEP_AT + 4);
      end
      default: ;
    endcase
    if (test.substr(0, 6) == "summer_") finish_checks();
  end

endmodule
