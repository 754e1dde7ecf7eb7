// PRBS checker testbench

`timescale 1ps / 1ps

module tb_prbs_checker;

  typedef enum int {NORMAL, ZEROS, INVERTED} pattern_t;

  logic        clk = 1'b0;
  logic        reset = 1'b1;
  logic        select = 1'b0;
  logic        clear = 1'b0;
  logic        restart = 1'b0;
  logic        word_valid = 1'b0;
  logic [15:0] word = '0;
  logic        locked;
  logic [31:0] errors;
  logic [15:0] expected_word;
  logic        small_locked;
  logic [5:0]  small_errors;
  logic [15:0] small_expected;
  logic [15:0] flipped_now = '0;
  bit          watch_expected = 1;
  int          expected_matches = 0;
  int          expected_words = 0;

  prbs_checker dut (.*);

  prbs_checker #(.COUNT_WIDTH(6)) short_checker (
    .clk, .reset, .select, .clear, .restart, .word_valid, .word,
    .locked(small_locked),
    .errors(small_errors),
    .expected_word(small_expected)
  );

  always #1000 clk = ~clk;

  `include "checks.svh"

  // Count lock changes
  int lock_losses = 0;
  int lock_gains = 0;
  logic locked_last = 1'b0;

  always @(posedge clk) begin
    if (!reset) begin
      check((^{locked, errors, expected_word, small_locked, small_errors}) !== 1'bx, "output unknown after reset");
      if (locked && word_valid && watch_expected) begin
        expected_matches += (expected_word == (word ^ flipped_now));
        expected_words++;
      end
      if (locked_last && !locked) lock_losses++;
      if (!locked_last && locked) lock_gains++;
      locked_last <= locked;
    end
  end

  // Bit source, newest bit in state[0]
  logic [14:0] state = '1;
  logic        polynomial = 1'b0;
  pattern_t    pattern = NORMAL;
  longint      bit_index = 0;
  longint      flip_from = -1;
  longint      flip_count = 0;

  function automatic logic source_bit();
    logic value;
    value = polynomial ? state[14] ^ state[13] : state[6] ^ state[5];
    state = {state[13:0], value};
    if (pattern == ZEROS) value = 1'b0;
    if (pattern == INVERTED) value = ~value;
    if (bit_index >= flip_from && bit_index < flip_from + flip_count) value = ~value;
    bit_index++;
    return value;
  endfunction

  // Feed words, leaving a gap now and then
  task automatic feed(input int count);
    for (int n = 0; n < count; n++) begin
      @(negedge clk);
      if ($urandom_range(4) == 0) begin
        word_valid = 1'b0;
        @(negedge clk);
      end
      for (int i = 0; i < 16; i++) begin
        flipped_now[i] = bit_index >= flip_from && bit_index < flip_from + flip_count;
        word[i] = source_bit();
      end
      word_valid = 1'b1;
    end
    @(negedge clk) word_valid = 1'b0;
    @(negedge clk);
  endtask

  // Flip bits a little ahead of the source
  task automatic inject(input int ahead, input int count);
    flip_from = bit_index + ahead;
    flip_count = count;
  endtask

  task automatic clear_counts();
    @(negedge clk) clear = 1'b1;
    @(negedge clk) clear = 1'b0;
    check(errors == 0 && small_errors == 0, "counters cleared");
  endtask

  // Lock within a few words and stay clean
  task automatic acquire(input string name);
    int words;
    words = 0;
    while (!locked && words < 12) begin
      feed(1);
      words++;
    end
    check(locked, $sformatf("%s locks", name));
    $display("%s: locked after %0d words", name, words);
    clear_counts();
    feed(200);
    check(locked && errors == 0, $sformatf("%s clean for 200 words, %0d errors", name, errors));
  endtask

  // Count exactly the injected errors
  task automatic count_errors(input string name);
    longint expected;
    expected = 0;

    inject(37, 1);
    feed(8);
    expected += 1;
    check(errors == expected, $sformatf("%s single error counted %0d, expected %0d", name, errors, expected));

    inject(42, 12);
    feed(8);
    expected += 12;
    check(errors == expected, $sformatf("%s 12-bit burst counted %0d, expected %0d", name, errors, expected));

    inject(21, 40);
    feed(8);
    expected += 40;
    check(errors == expected, $sformatf("%s 40-bit burst counted %0d, expected %0d", name, errors, expected));

    for (int i = 0; i < 20; i++) begin
      inject($urandom_range(47), 1);
      feed(4);
    end
    expected += 20;
    check(errors == expected, $sformatf("%s 20 single errors counted %0d, expected %0d", name, errors, expected));
    check(locked && lock_losses == 0, $sformatf("%s stays locked through the bursts", name));
    $display("%s: %0d injected errors counted exactly", name, expected);
  endtask

  // Never lock on a given pattern
  task automatic refuse(input string name, input pattern_t kind, input logic sent);
    int gains;
    pattern = kind;
    polynomial = sent;
    gains = lock_gains;
    feed(300);
    check(!locked && lock_gains == gains, $sformatf("%s never locks", name));
    $display("%s: no lock in 300 words", name);
    pattern = NORMAL;
  endtask

  initial begin
    repeat (4) @(posedge clk);
    @(negedge clk) reset = 1'b0;
    repeat (2) @(posedge clk);

    // PRBS7
    acquire("PRBS7");
    count_errors("PRBS7");

    // Slip three bits, lose lock and relock
    lock_losses = 0;
    // Skip the expected-word check while the checker holds the old phase
    watch_expected = 0;
    for (int i = 0; i < 3; i++) void'(source_bit());
    feed(24);
    watch_expected = 1;
    check(lock_losses == 1 && locked, "PRBS7 slip drops lock and relocks");
    $display("PRBS7: slip of 3 bits, %0d loss of lock, locked again %0d", lock_losses, locked);
    clear_counts();
    lock_losses = 0;
    count_errors("PRBS7 after relock");

    // A long burst drops lock
    inject(16, 80);
    feed(24);
    check(lock_losses == 1 && locked, "80-bit burst drops lock and relocks");
    $display("80-bit burst: %0d loss of lock, locked again %0d", lock_losses, locked);

    // Saturation of a short counter
    clear_counts();
    lock_losses = 0;
    for (int i = 0; i < 100; i++) begin
      inject($urandom_range(15), 1);
      feed(1);
    end
    feed(2);
    check(errors == 100, $sformatf("100 errors counted %0d", errors));
    check(small_errors == 6'h3F, $sformatf("6-bit counter saturates at %0d", small_errors));
    $display("100 single errors: %0d counted, 6-bit counter at %0d", errors, small_errors);

    // PRBS15 from a new seed
    @(negedge clk) select = 1'b1;
    polynomial = 1'b1;
    state = 15'h1234;
    repeat (2) @(negedge clk);
    check(!locked, "a change of polynomial drops lock");
    lock_losses = 0;
    acquire("PRBS15");
    count_errors("PRBS15");

    // Patterns that must not lock
    watch_expected = 0;
    for (int i = 0; i < 15; i++) void'(source_bit());
    refuse("PRBS7 into the PRBS15 checker", NORMAL, 1'b0);
    @(negedge clk) select = 1'b0;
    refuse("all zeros", ZEROS, 1'b0);
    refuse("inverted PRBS7", INVERTED, 1'b0);
    watch_expected = 1;
    acquire("PRBS7 again");

    // Restart drops lock at once and the checker locks again
    lock_losses = 0;
    @(negedge clk) restart = 1'b1;
    @(negedge clk) restart = 1'b0;
    @(negedge clk);
    check(!locked && lock_losses == 1, "restart drops lock");
    acquire("PRBS7 after restart");
    $display("restart: %0d loss of lock, locked again %0d", lock_losses, locked);

    // The expected word is the sent word without its injected errors
    check(expected_words > 1000 && expected_matches == expected_words,
          $sformatf("expected word right on %0d of %0d locked words", expected_matches, expected_words));
    $display("expected word: %0d of %0d locked words match the source", expected_matches, expected_words);

    finish_checks();
  end

endmodule
