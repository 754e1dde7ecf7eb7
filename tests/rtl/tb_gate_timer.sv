// Gate timer testbench

`timescale 1ps / 1fs

module tb_gate_timer;

  localparam int DEPTH = 8;
  localparam realtime UI = 125.0;

  logic       clk = 1'b0;
  logic       reset = 1'b1;
  logic       read_request = 1'b0;
  logic [7:0] read_words = 8'd4;
  logic [7:0] read_latency = 8'd3;
  logic [7:0] gate_open = '0;
  logic [7:0] gate_close = '0;
  logic       gate_en;
  logic       idle;
  logic       full;

  gate_timer #(.DEPTH(DEPTH)) dut (.*);

  always #1000 clk = ~clk;

  `include "checks.svh"

  always @(posedge clk) begin
    if (!reset) check((^{gate_en, idle, full}) !== 1'bx, "output unknown after reset");
  end

  // Gate edges
  realtime rise_times[$];
  realtime fall_times[$];

  always @(posedge gate_en) rise_times.push_back($realtime);
  always @(negedge gate_en) if (!reset) fall_times.push_back($realtime);

  // Strobe of the bench DRAM, first rising edge at start
  int rising_passed = 0;
  int edges_passed = 0;

  task automatic strobe(input realtime start, input int words, input bit idle_edge);
    int edges;
    edges = 2 * (16 + 8 * words);
    #(start - $realtime);
    for (int n = 0; n < edges; n++) begin
      if (gate_en) begin
        edges_passed++;
        if (n % 2 == 0) rising_passed++;
      end
      #(UI);
    end
    // An idle strobe with an input offset can make one more rising edge after release
    if (idle_edge) begin
      #(3000.0 - UI + 500.0);
      if (gate_en) rising_passed++;
    end
  endtask

  // Request one read on the next rising edge and return the edge time
  task automatic request(output realtime edge_time);
    @(negedge clk) read_request = 1'b1;
    @(posedge clk) edge_time = $realtime;
    @(negedge clk) read_request = 1'b0;
  endtask

  task automatic wait_idle();
    int cycles;
    cycles = 0;
    do begin
      @(posedge clk);
      cycles++;
    end while (!idle && cycles < 1000);
    check(idle, "gate timer returns to idle");
  endtask

  // Gate edges on the 1 ns grid
  task automatic check_grid(input int latency, input int opens, input int closes, input int words);
    realtime edge_time;
    realtime expected_rise;
    realtime expected_fall;
    read_latency = 8'(latency);
    gate_open = 8'(opens);
    gate_close = 8'(closes);
    read_words = 8'(words);
    rise_times.delete();
    fall_times.delete();
    request(edge_time);
    wait_idle();
    expected_rise = edge_time + 1000.0 * (2 * latency + opens);
    expected_fall = edge_time + 1000.0 * (2 * latency + 4 + 2 * words + closes);
    check(rise_times.size() == 1 && fall_times.size() == 1,
          $sformatf("one gate pulse for latency %0d, open %0d, close %0d", latency, opens, closes));
    if (rise_times.size() == 1 && fall_times.size() == 1) begin
      check(rise_times[0] == expected_rise, $sformatf("gate opens at %0.1f ps, expected %0.1f ps",
                                                      rise_times[0] - edge_time, expected_rise - edge_time));
      check(fall_times[0] == expected_fall, $sformatf("gate closes at %0.1f ps, expected %0.1f ps",
                                                      fall_times[0] - edge_time, expected_fall - edge_time));
    end
  endtask

  // One read with the DRAM's first edge latency_ps after the request
  task automatic gated_read(input realtime latency_ps, input int words, input int opens, input int closes,
                            input bit idle_edge, output int rising, output int edges);
    realtime edge_time;
    gate_open = 8'(opens);
    gate_close = 8'(closes);
    read_words = 8'(words);
    rising_passed = 0;
    edges_passed = 0;
    request(edge_time);
    strobe(edge_time + latency_ps, words, idle_edge);
    wait_idle();
    rising = rising_passed;
    edges = edges_passed;
  endtask

  // Latest open step that passes the whole burst, then one step earlier
  task automatic place(input realtime latency_ps, input int words, output int opens, output int closes);
    int rising;
    int edges;
    int latest;
    latest = -1;
    for (int step = 0; step < 16; step++) begin
      gated_read(latency_ps, words, step, step + 3, 1'b0, rising, edges);
      if (edges == 2 * (16 + 8 * words)) latest = step;
      else if (latest >= 0) break;
    end
    opens = latest - 1;
    closes = latest + 2;
  endtask

  initial begin
    int rising;
    int edges;
    int opens;
    int closes;
    int placed;
    realtime first_edge;
    realtime gate_rise;
    realtime gate_fall;
    realtime edge_time;

    repeat (4) @(posedge clk);
    @(negedge clk) reset = 1'b0;
    repeat (2) @(posedge clk);
    check(idle && !gate_en && !full, "idle after reset");

    // Both clock edges, odd and even steps
    check_grid(3, 0, 0, 4);
    check_grid(3, 1, 3, 4);
    check_grid(1, 5, 2, 1);
    check_grid(7, 2, 7, 255);
    check_grid(255, 255, 255, 17);
    $display("grid: gate edges at the programmed 1 ns steps on both clock edges");

    // Preamble sweep in 0.25 ns steps
    // Every strobe edge sits 10 ps off the clock grid, so that the testbench never samples the gate on its own edge.
    placed = 0;
    read_latency = 8'd3;
    for (int words = 1; words <= 8; words += 7) begin
      for (int quarter = 0; quarter <= 24; quarter++) begin
        realtime latency_ps;
        latency_ps = 7010.0 + 250.0 * quarter;
        place(latency_ps, words, opens, closes);
        check(opens >= 0, $sformatf("a passing step at %0.0f ps", latency_ps));
        rise_times.delete();
        fall_times.delete();
        gated_read(latency_ps, words, opens, closes, 1'b1, rising, edges);
        check(rising == 16 + 8 * words && rising % 4 == 0,
              $sformatf("%0d rising edges pass at %0.0f ps, %0d words", rising, latency_ps, words));
        if (rise_times.size() == 1 && fall_times.size() == 1) begin
          edge_time = rise_times[0] - 1000.0 * (6 + opens);
          first_edge = edge_time + latency_ps;
          gate_rise = rise_times[0] - first_edge;
          gate_fall = fall_times[0] - (first_edge + 1000.0 * (4 + 2 * words));
          check(gate_rise >= -2000.0 && gate_rise <= -1000.0,
                $sformatf("gate opens %0.0f ps from the first edge", gate_rise));
          check(gate_fall >= 1000.0 && gate_fall <= 2000.0,
                $sformatf("gate closes %0.0f ps after the burst", gate_fall));
        end else check(0, "one gate pulse per read");
        placed++;
      end
    end
    $display("preamble sweep: %0d placements, each passing 16 + 8N rising edges", placed);

    // Back-to-back reads share one gate pulse
    read_words = 8'd2;
    gate_open = 8'd0;
    gate_close = 8'd3;
    rise_times.delete();
    fall_times.delete();
    rising_passed = 0;
    fork
      begin
        request(edge_time);
        strobe(edge_time + 7010.0, 2, 1'b0);
      end
      begin
        repeat (4) @(posedge clk);
        request(first_edge);
        strobe(first_edge + 7010.0, 2, 1'b1);
      end
    join
    wait_idle();
    check(rising_passed == 2 * (16 + 16), $sformatf("back-to-back reads pass %0d rising edges", rising_passed));
    check(rise_times.size() == 1 && fall_times.size() == 1, "back-to-back reads share one gate pulse");
    $display("back-to-back: %0d rising edges in %0d gate pulse", rising_passed, rise_times.size());

    // Full after DEPTH reads in flight
    read_latency = 8'd255;
    for (int i = 0; i < DEPTH; i++) request(edge_time);
    @(posedge clk);
    check(full && !idle, "full with every entry in flight");
    wait_idle();
    check(!full, "empty again");
    $display("queue: full after %0d reads in flight, idle after they end", DEPTH);

    finish_checks();
  end

endmodule
