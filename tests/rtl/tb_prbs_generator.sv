// PRBS generator testbench

`timescale 1ps / 1ps

module tb_prbs_generator;

  localparam int KNOWN_WORDS = 64;

  logic        clk = 1'b0;
  logic        reset = 1'b1;
  logic        select = 1'b0;
  logic        restart = 1'b0;
  logic        enable = 1'b0;
  logic        word_valid;
  logic [15:0] word;

  prbs_generator dut (.*);

  always #1000 clk = ~clk;

  `include "checks.svh"

  always @(posedge clk) begin
    if (!reset) check((^{word_valid, word}) !== 1'bx, "output unknown after reset");
  end

  // Next valid word
  task automatic next(output logic [15:0] value);
    do @(posedge clk); while (!word_valid);
    value = word;
  endtask

  // Compare the first words with the reference, then find the period
  task automatic run(input logic polynomial, input string name, input int period);
    logic [15:0] known [KNOWN_WORDS];
    logic [255:0] first;
    logic [255:0] window;
    string path;
    int repeat_at;
    longint ones;
    logic [15:0] value;

    if (!$value$plusargs({name, "=%s"}, path)) begin
      check(1'b0, {"no reference file for ", name});
      return;
    end
    $readmemh(path, known);

    @(negedge clk) begin
      select = polynomial;
      enable = 1'b1;
    end
    for (int n = 0; n < KNOWN_WORDS; n++) begin
      next(value);
      check(value === known[n], $sformatf("%s word %0d is %h, reference %h", name, n, value, known[n]));
      if (n < 16) first[16 * n +: 16] = value;
    end
    $display("%s: first %0d words match the reference", name, KNOWN_WORDS);

    // The first sixteen words come back after exactly one period
    window = first;
    repeat_at = 0;
    ones = 0;
    for (int n = 16; n < period + 32 && repeat_at == 0; n++) begin
      if (n >= KNOWN_WORDS) next(value);
      else value = known[n];
      window = {value, window[255:16]};
      if (n >= 16 && n < period + 16) for (int b = 0; b < 16; b++) ones += value[b];
      if (window == first) repeat_at = n - 15;
    end
    check(repeat_at == period, $sformatf("%s period %0d words, expected %0d", name, repeat_at, period));
    check(ones == 16 * ((period + 1) / 2), $sformatf("%s has %0d ones a period", name, ones));
    $display("%s: period %0d words of 16 bits, %0d ones", name, repeat_at, ones);

    // Stop between runs so that no word of this run is left at the output
    @(negedge clk) enable = 1'b0;
    repeat (2) @(posedge clk);
  endtask

  initial begin
    repeat (4) @(posedge clk);
    @(negedge clk) reset = 1'b0;
    repeat (2) @(posedge clk);

    run(1'b0, "prbs7", 127);
    run(1'b1, "prbs15", 32767);

    // Restart reloads the seed
    @(negedge clk) restart = 1'b1;
    @(negedge clk) restart = 1'b0;
    run(1'b1, "prbs15", 32767);

    finish_checks();
  end

endmodule
