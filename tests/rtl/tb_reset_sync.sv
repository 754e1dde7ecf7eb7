// Reset synchroniser testbench

`timescale 1ps / 1ps

module tb_reset_sync;

  logic clk = 1'b0;
  logic reset_in = 1'b0;
  logic reset_out;
  logic running = 1'b1;

  reset_sync dut (.*);

  always #250 if (running) clk = ~clk;

  `include "checks.svh"

  initial begin
    // Assert with the clock stopped
    running = 1'b0;
    #1000 reset_in = 1'b1;
    #1;
    check(reset_out === 1'b1, "reset asserts without a clock");
    #1000 reset_in = 1'b0;
    #1000;
    check(reset_out === 1'b1, "reset holds until the clock runs");
    $display("assert and hold with the clock stopped");

    // Release on the second rising edge
    running = 1'b1;
    @(posedge clk);
    #1;
    check(reset_out === 1'b1, "reset held after the first edge");
    @(posedge clk);
    #1;
    check(reset_out === 1'b0, "reset released on the second edge");
    repeat (8) begin
      @(posedge clk);
      #1;
      check(reset_out === 1'b0, "reset stays released");
    end
    $display("release on the second rising edge");

    // Assert between edges
    #100 reset_in = 1'b1;
    #1;
    check(reset_out === 1'b1, "reset asserts between edges");
    @(negedge clk) reset_in = 1'b0;
    @(posedge clk);
    #1;
    check(reset_out === 1'b1, "reset held one edge after release");

    finish_checks();
  end

endmodule
