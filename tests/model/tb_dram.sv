// Bench DRAM tests

`timescale 1ps/1fs

module tb_dram;

  `include "checks.svh"

  localparam int LANES = 8;
  localparam real CLOCK_PS = 2000.0;
  localparam real LATENCY_PS = 5000.0;

  logic clk;
  logic reset;
  logic read_request;
  logic [1:0] read_pattern;
  logic [7:0] read_words;
  real latency_ps;
  logic [LANES-1:0] dq;
  logic aggressor;
  logic dqs_t;
  logic dqs_c;
  real edges [$];
  real static_starts [$];
  real releases [$];
  string lane0_bits;
  string lane7_bits;
  string aggressor_bits;
  string test;

  dram_model #(.LANES(LANES)) dram (.clk(clk), .reset(reset), .read_request(read_request),
                                    .read_pattern(read_pattern), .read_words(read_words), .latency_ps(latency_ps),
                                    .dq(dq), .aggressor(aggressor), .dqs_t(dqs_t), .dqs_c(dqs_c));

  initial begin
    clk = 1'b0;
    reset = 1'b1;
    read_request = 1'b0;
    read_pattern = 2'd0;
    read_words = 8'd1;
    latency_ps = LATENCY_PS;
    lane0_bits = "";
    lane7_bits = "";
    aggressor_bits = "";
    void'($value$plusargs("test=%s", test));
    if (test == "dram_latency_nan") latency_ps = $sqrt(-1.0);
  end

  initial forever begin
    #(CLOCK_PS / 2.0);
    clk = !clk;
  end

  // Record strobe edges with the bits they launch
  logic [1:0] last_state;
  initial last_state = 2'b00;

  initial forever begin
    @(dqs_t or dqs_c);
    if ({dqs_t, dqs_c} == last_state) begin
    end else if (dqs_t != dqs_c) begin
      if (dqs_t || edges.size() > 0 && $realtime - edges[$] < 200.0) begin
        edges.push_back($realtime);
        lane0_bits = {lane0_bits, dq[0] ? "1" : "0"};
        lane7_bits = {lane7_bits, dq[7] ? "1" : "0"};
        aggressor_bits = {aggressor_bits, aggressor ? "1" : "0"};
      end else begin
        static_starts.push_back($realtime);
      end
    end else begin
      releases.push_back($realtime);
    end
    last_state = {dqs_t, dqs_c};
  end

  function automatic bit near(real value, real expected, real tolerance);
    return value - expected <= tolerance && expected - value <= tolerance;
  endfunction

  // Issue one read on the next clock edge, and return that edge's time
  task automatic request(input logic [1:0] pattern, input int words, output real at);
    @(negedge clk);
    read_request = 1'b1;
    read_pattern = pattern;
    read_words = 8'(words);
    @(posedge clk);
    at = $realtime;
    @(negedge clk);
    read_request = 1'b0;
  endtask

  // One isolated read: its timeline and its bits
  task automatic isolated_read(input logic [1:0] pattern, input int words);
    real at;
    int first;
    int count;
    first = edges.size();
    static_starts.delete();
    releases.delete();
    request(pattern, words, at);
    #(LATENCY_PS + (32 + 16 * words) * 125.0 + 3000.0 + 2000.0);
    count = edges.size() - first;
    check(count == 32 + 16 * words, $sformatf("%0d strobe edges for %0d words", count, words));
    check(static_starts.size() == 1 && near(static_starts[0] - at, LATENCY_PS - 3000.0, 0.001),
          "static preamble starts 3 ns before the first edge");
    check(near(edges[first] - at, LATENCY_PS, 0.001), "first strobe edge at the read latency");
    check(releases.size() == 1 && near(releases[0] - edges[$], 125.0 + 3000.0, 0.001), "release after the postamble");
    $display("READ pattern=%0d words=%0d lane0=%s", pattern, words, lane0_bits.substr(lane0_bits.len() - count + 16,
             lane0_bits.len() - 17));
    $display("READ pattern=%0d words=%0d lane7=%s", pattern, words, lane7_bits.substr(lane7_bits.len() - count + 16,
             lane7_bits.len() - 17));
    $display("READ pattern=%0d words=%0d aggressor=%s", pattern, words,
             aggressor_bits.substr(aggressor_bits.len() - count + 16, aggressor_bits.len() - 17));
    check(lane0_bits.substr(lane0_bits.len() - count, lane0_bits.len() - count + 15) == "0000000000000000",
          "DQ low through the toggling preamble");
    check(lane0_bits.substr(lane0_bits.len() - 16, lane0_bits.len() - 1) == "0000000000000000",
          "DQ low through the toggling postamble");
  endtask

  task automatic run_patterns();
    @(negedge clk);
    reset = 1'b0;
    isolated_read(2'd0, 4);
    isolated_read(2'd0, 4);
    isolated_read(2'd1, 2);
    isolated_read(2'd2, 4);
    isolated_read(2'd3, 1);
  endtask

  // A read whose preamble falls in the last postamble keeps the strobe driven
  task automatic run_back_to_back();
    real first_at;
    real second_at;
    int count;
    @(negedge clk);
    reset = 1'b0;
    static_starts.delete();
    releases.delete();
    request(2'd0, 2, first_at);
    repeat (4) @(posedge clk);
    request(2'd0, 2, second_at);
    #(LATENCY_PS + 64 * 125.0 + 3000.0 + 2000.0);
    count = edges.size();
    $display("tb_dram: second read %.0f ps after the first, %0d edges, %0d releases", second_at - first_at, count,
             releases.size());
    check(count == 2 * 64, "both reads toggle");
    check(static_starts.size() == 1, "one static preamble from release");
    check(releases.size() == 1, "one release, after the second read");
    check(count > 64 && near(edges[64] - second_at, LATENCY_PS, 0.001), "second read at its own latency");
  endtask

  // Reads that overlap, or a read of no words, stop the run
  task automatic run_overlap();
    real at;
    @(negedge clk);
    reset = 1'b0;
    request(2'd0, 8, at);
    request(2'd0, 8, at);
    #(LATENCY_PS + 10000.0);
  endtask

  initial begin
    void'($value$plusargs("test=%s", test));
    #1;
    case (test)
      "dram_patterns": run_patterns();
      "dram_back_to_back": run_back_to_back();
      "dram_overlap": run_overlap();
      "dram_zero_words", "dram_latency_nan": begin
        real at;
        @(negedge clk);
        reset = 1'b0;
        request(2'd0, test == "dram_zero_words" ? 0 : 1, at);
        #(LATENCY_PS);
      end
      "dram_request_unknown": begin
        @(negedge clk);
        reset = 1'b0;
        read_request = 1'bx;
        repeat (2) @(posedge clk);
      end
      default: ;
    endcase
    if (test.substr(0, 4) == "dram_") finish_checks();
  end

endmodule
