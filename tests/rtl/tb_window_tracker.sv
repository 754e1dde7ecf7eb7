// Window tracker testbench

`timescale 1ps / 1fs

module tb_window_tracker;

  logic              clk = 1'b0;
  logic              reset = 1'b1;
  logic              clear = 1'b0;
  logic              sample = 1'b0;
  logic              first = 1'b0;
  logic              last = 1'b0;
  logic signed [8:0] code = '0;
  logic              pass = 1'b0;
  logic              use_anchor = 1'b0;
  logic signed [8:0] anchor = '0;
  logic              prefer_complete = 1'b0;
  logic              found;
  logic              complete;
  logic signed [8:0] low;
  logic signed [8:0] high;

  window_tracker dut (.*);

  always #1000 clk = ~clk;

  `include "checks.svh"

  always @(posedge clk) begin
    if (!reset) check((^{found, complete, low, high}) !== 1'bx, "output unknown after reset");
  end

  // Sweep codes from start in steps, passing where the pattern has a one
  task automatic sweep(input string name, input int start, input int step, input string pattern,
                       input bit expect_found, input int expect_low, input int expect_high, input bit expect_complete);
    @(negedge clk) clear = 1'b1;
    @(negedge clk) clear = 1'b0;
    for (int i = 0; i < pattern.len(); i++) begin
      @(negedge clk);
      code = 9'(start + step * i);
      pass = pattern[i] == "1";
      first = i == 0;
      last = i == pattern.len() - 1;
      sample = 1'b1;
      @(negedge clk) sample = 1'b0;
    end
    @(negedge clk);
    check(found == expect_found, $sformatf("%s: found %0d", name, found));
    if (expect_found)
      check(int'(low) == expect_low && int'(high) == expect_high && complete == expect_complete,
            $sformatf("%s: window %0d to %0d complete %0d, expected %0d to %0d complete %0d", name, low, high,
                      complete, expect_low, expect_high, expect_complete));
    $display("%s: found %0d, window %0d to %0d, complete %0d", name, found, low, high, complete);
  endtask

  initial begin
    repeat (4) @(posedge clk);
    @(negedge clk) reset = 1'b0;

    // Widest window in both orders
    sweep("wide window last", -10, 2, "0110011110", 1, 0, 6, 1);
    sweep("wide window first", -10, 2, "0111100110", 1, -8, -2, 1);
    sweep("tie", 0, 1, "01100110", 1, 1, 2, 1);
    sweep("single code", -127, 4, "00100", 1, -119, -119, 1);
    sweep("no pass", 0, 8, "00000000", 0, 0, 0, 0);

    // Clipped windows lose to complete ones only when asked
    sweep("clipped wider at the start", 0, 1, "11111001100", 1, 0, 4, 0);
    sweep("clipped wider at the end", 0, 1, "00110011111", 1, 6, 10, 0);
    prefer_complete = 1'b1;
    sweep("complete after a clipped start", 0, 1, "11111001100", 1, 7, 8, 1);
    sweep("complete before a clipped end", 0, 1, "00110011111", 1, 2, 3, 1);
    sweep("only clipped", 0, 1, "11100000111", 1, 0, 2, 0);
    sweep("all pass", 0, 1, "1111", 1, 0, 3, 0);

    // The window nearest the anchor, in both orders
    use_anchor = 1'b1;
    anchor = 9'sd4;
    sweep("anchor nearer the first", 0, 1, "0111001111110", 1, 1, 3, 1);
    anchor = 9'sd9;
    sweep("anchor nearer the second", 0, 1, "0111001111110", 1, 6, 11, 1);
    anchor = 9'sd3;
    sweep("anchor nearer a clipped window", 0, 1, "1110000011100", 1, 8, 10, 1);
    prefer_complete = 1'b0;
    sweep("anchor takes a clipped window", 0, 1, "1110000011100", 1, 0, 2, 0);

    finish_checks();
  end

endmodule
