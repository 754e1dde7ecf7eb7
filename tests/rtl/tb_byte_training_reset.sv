// Byte training reset testbench

`timescale 1ps / 1fs

module tb_byte_training_reset;

  localparam int LANES = 8;

  logic                       clk = 1'b0;
  logic                       reset = 1'b1;
  logic [7:0]                 address = '0;
  logic [31:0]                write_data = '0;
  logic                       write_enable = 1'b0;
  logic [31:0]                read_data;
  logic                       read_request;
  logic [1:0]                 read_pattern;
  logic [7:0]                 read_words;
  logic [6:0]                 dqs_delay;
  logic [5:0]                 dqs_trim;
  logic                       gate_en;
  logic [LANES-1:0][7:0]      trim_even;
  logic [LANES-1:0][7:0]      trim_odd;
  logic [LANES-1:0][7:0]      error_threshold;
  logic [LANES-1:0][3:0][5:0] taps;
  logic [LANES-1:0][5:0]      deskew;
  logic [LANES-1:0]           nib_clk = '0;
  logic [LANES-1:0][3:0]      nibble = '0;
  logic [LANES-1:0][1:0]      error = '0;
  logic                       busy;
  logic                       done;
  logic                       fail;
  logic [3:0]                 cause;

  byte_training #(.LANES(LANES)) dut (.*);

  always #1000 clk = ~clk;

  `include "checks.svh"

  // Every output after reset, as bits
  function automatic logic [1023:0] outputs();
    return 1024'({read_data, read_request, read_pattern, read_words, dqs_delay, dqs_trim, gate_en, trim_even, trim_odd,
                  error_threshold, taps, deskew, busy, done, fail, cause});
  endfunction

  localparam int OUTPUT_BITS = $bits({read_data, read_request, read_pattern, read_words, dqs_delay, dqs_trim, gate_en,
                                      trim_even, trim_odd, error_threshold, taps, deskew, busy, done, fail, cause});

  int unknown_cycles = 0;
  int unknown_bits = 0;
  bit watching = 0;

  // Count the edges with any unknown output, and the most unknown output bits at one edge
  always @(posedge clk or negedge clk) begin
    if (watching) begin
      logic [1023:0] bits;
      int count;
      bits = outputs();
      count = 0;
      for (int i = 0; i < OUTPUT_BITS; i++)
        if (bits[i] === 1'bx || bits[i] === 1'bz) count++;
      if (count > 0) unknown_cycles++;
      if (count > unknown_bits) unknown_bits = count;
    end
  end

  task automatic host_write(input logic [7:0] where, input logic [31:0] value);
    @(negedge clk);
    address = where;
    write_data = value;
    write_enable = 1'b1;
    @(negedge clk) write_enable = 1'b0;
  endtask

  task automatic host_read(input logic [7:0] where, output logic [31:0] value);
    @(negedge clk) address = where;
    @(negedge clk) value = read_data;
  endtask

  initial begin
    logic [31:0] value;
    int cycles;

    repeat (4) @(posedge clk);
    @(negedge clk) reset = 1'b0;
    @(negedge clk) watching = 1;
    repeat (20) @(posedge clk);
    check(unknown_cycles == 0, $sformatf("%0d clock edges with an unknown or floating output after reset",
                                         unknown_cycles));
    check(!busy && !done && !fail && cause == 0 && !gate_en && !read_request, "idle after reset");
    $display("reset: no unknown or floating output in 20 cycles");

    // Host codes reach the slice while idle
    host_write(8'h02, 32'h0000_2A55);
    host_write(8'h11, 32'h2103_3F05);
    host_read(8'h02, value);
    check(value == 32'h0000_2A55 && dqs_delay == 7'h55 && dqs_trim == 6'h2A, "strobe register drives the slice");
    check(taps[0][0] == 6'h05 && taps[0][1] == 6'h3F && taps[0][2] == 6'h03 && taps[0][3] == 6'h21,
          "lane taps drive the slice");
    $display("host codes drive the slice");

    // Override keeps the codes and ends at once
    host_write(8'h00, 32'h0000_0021);
    cycles = 0;
    while (!done && cycles < 20) begin
      @(posedge clk);
      cycles++;
    end
    check(done && !fail && dqs_delay == 7'h55 && taps[0][3] == 6'h21, "override ends with the host codes");
    $display("override: done after %0d cycles", cycles);

    // Training with no slice ends in the gate cause and never hangs
    host_write(8'h03, 32'h0000_0004);
    host_write(8'h00, 32'h0000_0001);
    repeat (2) @(posedge clk);
    check(busy && !done, "training starts");
    cycles = 0;
    while (busy && cycles < 200000) begin
      @(posedge clk);
      cycles++;
    end
    check(fail && cause == 4'd1, $sformatf("training without a slice ends with fail %0d, cause %0d", fail, cause));
    host_read(8'h01, value);
    check(value[2] && value[7:4] == 4'd1 && !value[0], $sformatf("status reads %h", value));
    $display("no slice: fail with cause %0d after %0d cycles", cause, cycles);

    // A planted unknown on one output must be seen
    if ($test$plusargs("poison")) begin
      @(negedge clk) force dut.gate_en = 1'bx;
      @(negedge clk) release dut.gate_en;
    end

    check(unknown_cycles == 0, $sformatf("%0d clock edges with an unknown or floating output", unknown_cycles));
    $display("unknown outputs: %0d", unknown_cycles);
    $display("reset unknown_outputs=%0d outputs=%0d", unknown_bits, OUTPUT_BITS);
    finish_checks();
  end

endmodule
