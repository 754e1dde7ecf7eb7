// Gearbox testbench

`timescale 1ps / 1ps

module tb_gearbox;

  localparam int IDLE_CYCLES = 8;

  // Settings from the command line
  string mode = "stream";
  int clk_half = 1000;
  int nib_half = 250;
  int jitter = 0;
  int nibbles = 4000;
  int burst = 0;
  int gap = 0;
  int reads = 32;
  int aligned = 1;
  int fixed_offset = 5;
  int flood = 0;
  int seed = 1;

  logic        clk = 1'b0;
  logic        reset = 1'b1;
  logic        nib_clk = 1'b0;
  logic [3:0]  nibble = '0;
  logic [1:0]  error = '0;
  logic [3:0]  slip = '0;
  logic        word_valid;
  logic [15:0] word_data;
  logic [15:0] word_error;
  logic [15:0] word_error_mask;
  logic [4:0]  word_bits;
  logic        overflow;

  gearbox #(.IDLE_CYCLES(IDLE_CYCLES)) dut (.*);

  always #(clk_half) clk = ~clk;

  `include "checks.svh"

  // Sent and received bits, each with its error bit and error slot
  bit sent_data[$];
  bit sent_error[$];
  bit received_data[$];
  bit received_error[$];
  bit received_slot[$];
  logic [15:0] received_words[$];
  int received_bits[$];
  time last_output = 0;
  int expected_index[$];
  logic [15:0] expected_word[$];

  // Collect output words
  always @(posedge clk) begin
    if (!reset) begin
      check((^{word_valid, word_data, word_error, word_error_mask, word_bits, overflow}) !== 1'bx,
            "output unknown after reset");
      if (word_valid) begin
        check(word_bits >= 5'd1 && word_bits <= 5'd16, "word bit count in 1..16");
        for (int i = 0; i < 16; i++) begin
          if (i < int'(word_bits)) begin
            received_data.push_back(word_data[i]);
            received_error.push_back(word_error[i]);
            received_slot.push_back(word_error_mask[i]);
          end else begin
            check({word_data[i], word_error[i], word_error_mask[i]} == 3'b000, "bits above the count are zero");
          end
          check(word_error_mask[i] || !word_error[i], "error bit outside its slot");
        end
        received_words.push_back(word_data);
        received_bits.push_back(int'(word_bits));
        last_output = $time;
      end
    end
  end

  task automatic clear_received();
    received_data.delete();
    received_error.delete();
    received_slot.delete();
    received_words.delete();
    received_bits.delete();
  endtask

  // Send one nibble on a rising edge of nib_clk, changing it on the falling edge as the slice does
  task automatic send(input logic [3:0] value, input logic [1:0] errors);
    int spread;
    nibble = value;
    error = errors;
    for (int i = 0; i < 4; i++) sent_data.push_back(value[i]);
    sent_error.push_back(errors[0]);
    sent_error.push_back(1'b0);
    sent_error.push_back(errors[1]);
    sent_error.push_back(1'b0);
    spread = jitter > 0 ? $urandom_range(2 * jitter) - jitter : 0;
    #(nib_half + spread) nib_clk = 1'b1;
    spread = jitter > 0 ? $urandom_range(2 * jitter) - jitter : 0;
    #(nib_half + spread) nib_clk = 1'b0;
  endtask

  task automatic wait_clocks(input int count);
    repeat (count) @(posedge clk);
  endtask

  // Compare received bits with sent bits from a given offset
  task automatic compare(input int offset, input string what);
    int length;
    int bad;
    length = sent_data.size() - offset;
    check(received_data.size() == length,
          $sformatf("%s: %0d bits received, %0d expected", what, received_data.size(), length));
    bad = 0;
    for (int i = 0; i < length && i < received_data.size(); i++) begin
      if (received_data[i] != sent_data[offset + i] || received_error[i] != sent_error[offset + i]
          || received_slot[i] != ((offset + i) % 2 == 0)) bad++;
    end
    check(bad == 0, $sformatf("%s: %0d bits differ", what, bad));
  endtask

  // Reset with nib_clk stopped
  task automatic start_up();
    repeat (4) @(posedge clk);
    @(negedge clk) reset = 1'b0;
    wait_clocks(4);

    // Lose the first two nibbles to the reset synchroniser
    for (int i = 1; i <= 4; i++) send(4'(i), 2'(i));
    wait_clocks(IDLE_CYCLES + 8);
    repeat (8) begin
      void'(sent_data.pop_front());
      void'(sent_error.pop_front());
    end
    compare(0, "first nibbles after reset");
    sent_data.delete();
    sent_error.delete();
    clear_received();
  endtask

  // Long stream, in bursts if asked
  task automatic run_stream();
    int latest;
    $display("stream of %0d nibbles, nib_clk half period %0d ps, clk half period %0d ps, burst %0d, gap %0d ps",
             nibbles, nib_half, clk_half, burst, gap);
    for (int i = 0; i < nibbles; i++) begin
      send(4'($urandom), 2'($urandom));
      if (burst > 0 && (i + 1) % burst == 0) #(gap);
      if ((i + 1) % 10000 == 0) $display("  %0d nibbles sent", i + 1);
    end
    wait_clocks(IDLE_CYCLES + 16);
    if (flood) begin
      check(overflow, "overflow flagged");
      check(received_data.size() < sent_data.size(), "nibbles dropped when full");
    end else begin
      compare(0, "stream");
      check(!overflow, "no overflow");
    end
    latest = 0;
    for (int i = 0; i < received_bits.size() - 1; i++) if (received_bits[i] != 16) latest++;
    $display("  %0d bits sent, %0d received in %0d words, %0d short words before the last",
             sent_data.size(), received_data.size(), received_words.size(), latest);
  endtask

  // Isolated reads at every bit offset, checking every bit and the data words
  task automatic run_reads(input int spacing);
    int offset;
    int length;
    int latency;
    int worst;
    int first;
    logic [15:0] payload [$];
    worst = 0;
    if (spacing > 0) $display("%0d reads %0d ps apart at offset %0d, aligned %0d", reads, spacing, fixed_offset, aligned);
    else $display("%0d isolated reads, aligned %0d", reads, aligned);
    for (int r = 0; r < reads; r++) begin
      offset = spacing > 0 ? fixed_offset : r % 16;
      length = 1 + $urandom_range(2);
      @(negedge clk) slip = aligned ? 4'(offset) : 4'd0;
      if (spacing == 0) begin
        clear_received();
        sent_data.delete();
        sent_error.delete();
        #($urandom_range(3999));
      end else #(spacing);

      // Preamble zeros, the data at the offset, and postamble zeros, in 8 + 4 * length nibbles
      first = sent_data.size();
      payload.delete();
      for (int w = 0; w < length; w++) payload.push_back(16'($urandom));
      for (int n = 0; n < 8 + 4 * length; n++) begin
        logic [3:0] value;
        for (int b = 0; b < 4; b++) begin
          int position;
          logic [15:0] source;
          position = 4 * n + b - 16 - offset;
          value[b] = 1'b0;
          if (position >= 0 && position < 16 * length) begin
            source = payload[position / 16];
            value[b] = source[position % 16];
          end
        end
        send(value, 2'($urandom));
      end

      if (spacing == 0) begin
        time sent_at;
        sent_at = $time;
        wait_clocks(IDLE_CYCLES + 16);
        latency = int'((last_output - sent_at) / (2 * clk_half)) + 1;
        if (latency > worst) worst = latency;
        check(latency <= IDLE_CYCLES + 8, $sformatf("read %0d out within %0d clk cycles", r, IDLE_CYCLES + 8));
        compare(int'(slip), $sformatf("read %0d at offset %0d", r, offset));
        if (aligned) begin
          for (int w = 0; w < length; w++) begin
            check(received_words.size() > w + 1 && received_bits[w + 1] == 16
                  && received_words[w + 1] == payload[w], $sformatf("read %0d data word %0d aligned", r, w));
          end
        end
      end else begin
        for (int w = 0; w < length; w++) begin
          expected_index.push_back((first + 16 + offset - int'(slip)) / 16 + w);
          expected_word.push_back(payload[w]);
        end
      end
    end
    if (spacing > 0) begin
      wait_clocks(IDLE_CYCLES + 16);
      compare(int'(slip), "back-to-back reads");

      // Data words of back-to-back reads keep their place in the word stream
      if (aligned) begin
        for (int i = 0; i < expected_index.size(); i++) begin
          int index;
          index = expected_index[i];
          check(received_words.size() > index && received_bits[index] == 16 && received_words[index] == expected_word[i],
                $sformatf("back-to-back data word %0d aligned", i));
        end
      end
    end else $display("  last bit out at most %0d clk cycles after the last nib_clk edge", worst);
    check(!overflow, "no overflow");
  endtask

  initial begin
    void'($value$plusargs("mode=%s", mode));
    void'($value$plusargs("clk_half=%d", clk_half));
    void'($value$plusargs("nib_half=%d", nib_half));
    void'($value$plusargs("jitter=%d", jitter));
    void'($value$plusargs("nibbles=%d", nibbles));
    void'($value$plusargs("burst=%d", burst));
    void'($value$plusargs("gap=%d", gap));
    void'($value$plusargs("reads=%d", reads));
    void'($value$plusargs("aligned=%d", aligned));
    void'($value$plusargs("offset=%d", fixed_offset));
    void'($value$plusargs("flood=%d", flood));
    void'($value$plusargs("seed=%d", seed));
    void'($urandom(seed));

    start_up();
    if (mode == "stream") run_stream();
    else if (mode == "reads") run_reads(0);
    else if (mode == "back_to_back") run_reads(6000);
    else check(1'b0, {"unknown mode ", mode});

    finish_checks();
  end

endmodule
