// Model testbench

`timescale 1ps/1fs

module tb_model;

  logic tick;
  string test;

  sample_clock clock (.tick(tick));

  tb_channel channel_tests (.tick(tick));
  tb_summer summer_tests (.tick(tick));
  tb_slicer slicer_tests (.tick(tick));
  tb_strobe strobe_tests ();
  tb_dram dram_tests ();
  tb_lane lane_tests (.tick(tick));

  // Stop a run that names no test, or one that runs away
  initial begin
    if (!$value$plusargs("test=%s", test)) $fatal(1, "tb_model: no +test=NAME given");
    $display("tb_model: running %s", test);
    #1.0e9;
    $fatal(1, "tb_model: %s did not finish within 1 ms of simulated time", test);
  end

endmodule
