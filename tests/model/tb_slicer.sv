// Slicer and error slicer tests

`timescale 1ps/1fs

module tb_slicer (
  input logic tick
);

  import model_params::*;
  `include "checks.svh"

  localparam real CM = 0.2;

  logic clk;
  real inp;
  real inn;
  real offset;
  real error_offset;
  logic [7:0] threshold;
  logic q;
  logic error_q;
  real sampled;
  real error_sampled;
  real level;
  real slope;
  real zero_at;
  bit ramp;
  real changed_at;
  string test;

  slicer_model slicer (.tick(tick), .clk(clk), .inp(inp), .inn(inn), .offset(offset), .q(q),
                       .sampled(sampled));
  err_slicer_model error_slicer (.tick(tick), .clk(clk), .inp(inp), .inn(inn), .offset(error_offset),
                                 .threshold(threshold), .q(error_q), .sampled(error_sampled));

  initial begin
    clk = 1'b0;
    offset = 0.0;
    error_offset = 0.0;
    threshold = '0;
    level = 0.0;
    ramp = 1'b0;
    slope = 0.0;
    zero_at = 0.0;
    changed_at = 0.0;
    inp = CM;
    inn = CM;
    void'($value$plusargs("test=%s", test));
    if (test == "slicer_offset_nan") offset = $sqrt(-1.0);
  end

  // Present the input of each sample as a summer does, half a sample after it
  always @(negedge tick) begin
    automatic real sample_time = $rtoi(($realtime - SAMPLE_PS / 2.0) / SAMPLE_PS + 0.5) * SAMPLE_PS;
    automatic real value = ramp ? slope * (sample_time - zero_at) : level;
    inp = CM + value / 2.0;
    inn = CM - value / 2.0;
  end

  always @(posedge q or negedge q) changed_at = $realtime;

  function automatic bit near(real value, real expected, real tolerance);
    return value - expected <= tolerance && expected - value <= tolerance;
  endfunction

  // Fire once on a steady input and return the latch
  task automatic fire(input real value, output logic decision, output logic error_decision);
    level = value;
    #(4 * SAMPLE_PS);
    clk = 1'b1;
    #(slicer_delay_ps + 1.0);
    decision = q;
    error_decision = error_q;
    #(UI_PS - slicer_delay_ps - 1.0);
    clk = 1'b0;
    #(UI_PS);
  endtask

  // Threshold found from both starting states of the latch
  task automatic threshold_of(input bit use_error, output real lowest_one, output real highest_zero);
    logic decision;
    logic error_decision;
    logic result;
    real value;
    lowest_one = 1.0;
    highest_zero = -1.0;
    for (int step = -160; step <= 160; step++) begin
      value = step * 0.1e-3 + (use_error ? sign_magnitude(threshold, 8) * error_lsb : 0.0);
      fire(-0.3, decision, error_decision);
      fire(value, decision, error_decision);
      result = use_error ? error_decision : decision;
      if (result && value < lowest_one) lowest_one = value;
      fire(0.3, decision, error_decision);
      fire(value, decision, error_decision);
      result = use_error ? error_decision : decision;
      if (!result && value > highest_zero) highest_zero = value;
    end
  endtask

  // Offset moves the threshold by its own size, against its sign
  task automatic run_offset();
    real lowest_one;
    real highest_zero;
    real centre;
    for (int choice = 0; choice < 2; choice++) begin
      offset = choice == 0 ? 3.0e-3 : -3.0e-3;
      threshold_of(1'b0, lowest_one, highest_zero);
      centre = (lowest_one + highest_zero) / 2.0;
      $display("tb_slicer: offset %.1f mV, ones from %.2f mV, zeros up to %.2f mV", offset * 1.0e3,
               lowest_one * 1.0e3, highest_zero * 1.0e3);
      check(near(centre, -offset, 0.15e-3), $sformatf("threshold %.2f mV for offset %.1f mV", centre * 1.0e3,
                                                       offset * 1.0e3));
      check(near(lowest_one - highest_zero, 2.0 * slicer_sensitivity, 0.25e-3), "undecided band of the sensitivity");
    end
  endtask

  // Error slicer threshold by code, with its own offset
  task automatic run_error_threshold();
    real lowest_one;
    real highest_zero;
    real centre;
    int codes [3] = '{20, -20, 0};
    for (int choice = 0; choice < 4; choice++) begin
      threshold = choice == 3 ? 8'd20 : (codes[choice] < 0 ? 8'h80 | 8'(-codes[choice]) : 8'(codes[choice]));
      error_offset = choice == 3 ? 2.0e-3 : 0.0;
      threshold_of(1'b1, lowest_one, highest_zero);
      centre = (lowest_one + highest_zero) / 2.0;
      $display("tb_slicer: error code %0d, offset %.1f mV, threshold %.2f mV", sign_magnitude(threshold, 8),
               error_offset * 1.0e3, centre * 1.0e3);
      check(near(centre, sign_magnitude(threshold, 8) * error_lsb - error_offset, 0.15e-3),
            $sformatf("error threshold %.2f mV at code %0d", centre * 1.0e3, sign_magnitude(threshold, 8)));
    end
  endtask

  // Aperture mean of a ramp, and the latch delay
  task automatic run_aperture();
    real fire_time;
    real expected;
    logic decision;
    logic error_decision;
    fire(-0.3, decision, error_decision);
    for (int choice = 0; choice < 2; choice++) begin
      fire_time = ($floor($realtime / UI_PS) + 2.0) * UI_PS + 1.234;
      slope = 1.0e-3;
      zero_at = fire_time - slicer_aperture_ps * (choice == 0 ? 0.25 : 0.75);
      ramp = 1'b1;
      #(fire_time - $realtime);
      clk = 1'b1;
      #(slicer_delay_ps + 1.0);
      expected = slope * (fire_time - slicer_aperture_ps / 2.0 - zero_at);
      check(near(sampled, expected, 1.0e-9), $sformatf("aperture mean %.4f mV against %.4f mV", sampled * 1.0e3,
                                                        expected * 1.0e3));
      check(q == (choice == 1), $sformatf("decision %b on a ramp crossing zero %.2f ps before the edge", q,
                                          fire_time - zero_at));
      check(choice == 0 || near(changed_at - fire_time, slicer_delay_ps, 0.002),
            $sformatf("latch changed %.3f ps after the edge", changed_at - fire_time));
      #(UI_PS);
      clk = 1'b0;
      ramp = 1'b0;
      fire(-0.3, decision, error_decision);
    end
  endtask

  initial begin
    void'($value$plusargs("test=%s", test));
    #1;
    case (test)
      "slicer_offset": run_offset();
      "slicer_error_threshold": run_error_threshold();
      "slicer_aperture": run_aperture();
      "slicer_offset_nan": #(20 * UI_PS);
      "slicer_clock_unknown": begin
        #(10 * UI_PS);
        clk = 1'bx;
        #(10 * UI_PS);
      end
      default: ;
    endcase
    if (test.substr(0, 6) == "slicer_") finish_checks();
  end

endmodule
