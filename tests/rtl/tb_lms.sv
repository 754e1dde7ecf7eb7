// Sign-sign LMS testbench

`timescale 1ps / 1fs

module tb_lms;

  logic            clk = 1'b0;
  logic            reset = 1'b1;
  logic            load = 1'b0;
  logic [3:0][5:0] load_taps = '0;
  logic [7:0]      load_threshold = '0;
  logic [3:0][5:0] taps;
  logic [7:0]      threshold;
  logic            clear = 1'b0;
  logic            word_valid = 1'b0;
  logic [15:0]     word_reference = '0;
  logic [15:0]     word_error = '0;
  logic [15:0]     word_error_mask = '0;
  logic            update = 1'b0;
  logic [2:0]      step = 3'd1;
  logic            tap1_saturated;

  lms dut (.*);

  always #1000 clk = ~clk;

  `include "checks.svh"

  always @(posedge clk) begin
    if (!reset) check((^{taps, threshold, tap1_saturated}) !== 1'bx, "output unknown after reset");
  end

  // Channel at the summer output in units of one code, cursors 0 to 4
  real cursor [5];
  real noise = 2.0;
  bit  garble_unused = 0;
  bit  sent [$];

  function automatic int tap_code(input int tap);
    logic signed [5:0] code;
    code = $signed(taps[tap]);
    return int'(code);
  endfunction

  function automatic int threshold_code();
    logic signed [7:0] code;
    code = $signed(threshold);
    return int'(code);
  endfunction

  // Summer output for the bit at index k of the sent stream
  function automatic real summer(input int k);
    real value;
    value = cursor[0] * (sent[k] ? 1.0 : -1.0);
    for (int tap = 1; tap <= 4; tap++) begin
      real symbol;
      symbol = sent[k - tap] ? 1.0 : -1.0;
      value += (cursor[tap] - tap_code(tap - 1)) * symbol;
    end
    return value + noise * ($urandom_range(2000) / 1000.0 - 1.0);
  endfunction

  // Send one word, even or odd positions decided by the error slicer
  task automatic send_word(input bit odd);
    logic [15:0] reference;
    logic [15:0] error;
    logic [15:0] mask;
    mask = odd ? 16'hAAAA : 16'h5555;
    for (int i = 0; i < 16; i++) begin
      int k;
      sent.push_back($urandom_range(1));
      k = sent.size() - 1;
      reference[i] = sent[k];
      if (mask[i] && (sent[k] || !garble_unused)) error[i] = summer(k) > threshold_code();
      else error[i] = garble_unused ? 1'($urandom_range(1)) : 1'b0;
    end
    @(negedge clk);
    word_reference = reference;
    word_error = error;
    word_error_mask = mask;
    word_valid = 1'b1;
    @(negedge clk) word_valid = 1'b0;
  endtask

  task automatic pulse_update(input int size);
    @(negedge clk);
    step = 3'(size);
    update = 1'b1;
    @(negedge clk) update = 1'b0;
  endtask

  task automatic load_codes(input int tap_value, input int threshold_value);
    @(negedge clk);
    for (int tap = 0; tap < 4; tap++) load_taps[tap] = 6'(tap_value);
    load_threshold = 8'(threshold_value);
    load = 1'b1;
    @(negedge clk) load = 1'b0;
    check(tap_code(0) == tap_value && threshold_code() == threshold_value, "codes load");
  endtask

  // Adapt from zero with steps of 4, 2 and 1, eight words a round
  task automatic adapt(input int rounds);
    for (int round = 0; round < rounds; round++) begin
      for (int n = 0; n < 8; n++) send_word(round % 2 == 1);
      pulse_update(round < rounds / 4 ? 4 : round < rounds / 2 ? 2 : 1);
    end
  endtask

  task automatic converge(input string name, input real c0, input real c1, input real c2, input real c3,
                          input real c4, input int start_threshold, input bit judge = 1);
    int expected;
    cursor[0] = c0;
    cursor[1] = c1;
    cursor[2] = c2;
    cursor[3] = c3;
    cursor[4] = c4;
    load_codes(0, start_threshold);
    adapt(240);
    for (int tap = 1; tap <= 4 && judge; tap++) begin
      expected = cursor[tap] > 31.0 ? 31 : cursor[tap] < -31.0 ? -31 : int'($rtoi(cursor[tap] + (cursor[tap] < 0 ? -0.5 : 0.5)));
      check(tap_code(tap - 1) >= expected - 1 && tap_code(tap - 1) <= expected + 1,
            $sformatf("%s: tap %0d at %0d, expected %0d", name, tap, tap_code(tap - 1), expected));
    end
    expected = cursor[0] > 127.0 ? 127 : int'($rtoi(cursor[0] + 0.5));
    if (judge) check(threshold_code() >= expected - 2 && threshold_code() <= expected + 2,
          $sformatf("%s: threshold at %0d, expected %0d", name, threshold_code(), expected));
    $display("%s: taps %0d %0d %0d %0d, threshold %0d, tap one saturated %0d", name, tap_code(0), tap_code(1),
             tap_code(2), tap_code(3), threshold_code(), tap1_saturated);
  endtask

  initial begin
    int held [5];

    repeat (4) @(posedge clk);
    @(negedge clk) reset = 1'b0;
    repeat (2) @(posedge clk);
    for (int i = 0; i < 4; i++) sent.push_back(1'b0);

    // Known channels, both signs on every tap
    converge("positive first tap", 90.0, 24.0, -9.0, 6.0, -3.0, 0);
    check(!tap1_saturated, "tap one inside its range");
    converge("negative first tap", 60.0, -17.0, 5.0, -7.0, 2.0, 0);
    converge("start above the level", 50.0, 11.0, 3.0, 0.0, -5.0, 100);

    // Unused error bits carry garbage
    garble_unused = 1;
    converge("garbage on unused bits", 70.0, 13.0, -4.0, 8.0, 1.0, 0);
    garble_unused = 0;

    // Ranges
    // Past the end of tap one the rest of the first post-cursor moves the other codes, so only tap one is judged.
    converge("first tap beyond reach", 110.0, 45.0, 0.0, 0.0, 0.0, 0, 0);
    check(tap1_saturated && tap_code(0) == 31, "tap one saturates at +31");
    converge("negative first tap beyond reach", 110.0, -40.0, 0.0, 0.0, 0.0, 0, 0);
    check(tap1_saturated && tap_code(0) == -31, "tap one saturates at -31");
    // With the threshold held below the level every vote of a tap follows the data alone, so only the threshold is judged.
    converge("level beyond the threshold range", 160.0, 10.0, 0.0, 0.0, 0.0, 0, 0);
    check(threshold_code() == 127, "threshold holds at +127");

    // Clear and load drop the votes
    cursor[1] = 20.0;
    load_codes(0, 40);
    for (int n = 0; n < 8; n++) send_word(1'b0);
    @(negedge clk) clear = 1'b1;
    @(negedge clk) clear = 1'b0;
    for (int tap = 0; tap < 4; tap++) held[tap] = tap_code(tap);
    held[4] = threshold_code();
    pulse_update(1);
    check(tap_code(0) == held[0] && tap_code(1) == held[1] && threshold_code() == held[4],
          "no step after clear");
    for (int n = 0; n < 8; n++) send_word(1'b0);
    load_codes(3, 40);
    pulse_update(1);
    check(tap_code(0) == 3 && threshold_code() == 40, "no step after load");
    $display("clear and load drop the votes");

    finish_checks();
  end

endmodule
