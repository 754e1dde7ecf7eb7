// Bench DRAM of one byte

`timescale 1ps/1fs

module dram_model #(
  parameter int LANES = 8
) (
  input  logic             clk,
  input  logic             reset,
  input  logic             read_request,
  input  logic [1:0]       read_pattern,
  input  logic [7:0]       read_words,
  input  real              latency_ps,
  output logic [LANES-1:0] dq,
  output logic             aggressor,
  output logic             dqs_t,
  output logic             dqs_c
);

  localparam real UI_PS = 125.0;
  localparam real STATIC_PS = 3000.0;
  localparam int TOGGLE_CYCLES = 8;
  localparam int QUEUE = 16;
  localparam logic [6:0] AGGRESSOR_SEED = 7'h35;

  // Reads waiting for the driver
  real  queued_start [QUEUE];
  int   queued_words [QUEUE];
  logic [1:0] queued_pattern [QUEUE];
  int   head;
  int   count;
  event requested;

  // Pattern state, one generator of each kind a lane
  logic [6:0]  prbs7_state [LANES];
  logic [14:0] prbs15_state [LANES];
  logic [6:0]  aggressor_state;

  // Driver state
  bit  released;
  int  release_token;
  real release_due;
  real last_stop;
  real accepted_stop;
  int  accepted_cycles;

  initial begin
    dq = '0;
    aggressor = 1'b0;
    dqs_t = 1'b0;
    dqs_c = 1'b0;
    head = 0;
    count = 0;
    released = 1'b1;
    release_token = 0;
    release_due = 0.0;
    last_stop = 0.0;
    accepted_stop = 0.0;
    seed();
  end

  function automatic void seed();
    for (int lane = 0; lane < LANES; lane++) begin
      prbs7_state[lane] = '1;
      prbs15_state[lane] = '1;
    end
    aggressor_state = AGGRESSOR_SEED;
  endfunction

  // Next data bit of one lane
  function automatic logic data_bit(int lane, logic [1:0] pattern, int position);
    logic value;
    case (pattern)
      2'd0: begin
        value = prbs7_state[lane][6] ^ prbs7_state[lane][5];
        prbs7_state[lane] = {prbs7_state[lane][5:0], value};
      end
      2'd1: begin
        value = prbs15_state[lane][14] ^ prbs15_state[lane][13];
        prbs15_state[lane] = {prbs15_state[lane][13:0], value};
      end
      2'd2: value = (position / 32) % 2 == 0;
      default: value = 1'b0;
    endcase
    return value;
  endfunction

  function automatic logic aggressor_bit();
    logic value;
    value = aggressor_state[6] ^ aggressor_state[5];
    aggressor_state = {aggressor_state[5:0], value};
    return value;
  endfunction

  // Take read requests
  always @(posedge clk) begin
    if ($isunknown({reset, read_request})) $fatal(1, "%m: reset or read_request is unknown at %t", $realtime);
    if (reset) begin
      seed();
      count = 0;
    end else if (read_request) begin
      if ($isunknown({read_pattern, read_words}))
        $fatal(1, "%m: read_pattern or read_words is unknown at %t", $realtime);
      if (read_words == 8'd0) $fatal(1, "%m: a read of 0 words at %t", $realtime);
      if (model_params::is_nan(latency_ps) || latency_ps < STATIC_PS || latency_ps > 1.0e6)
        $fatal(1, "%m: latency_ps %f is outside 3000 ps to 1 us", latency_ps);
      if (count == QUEUE) $fatal(1, "%m: more than %0d reads waiting", QUEUE);
      if ($realtime + latency_ps < accepted_stop)
        $fatal(1, "%m: a read starts its strobe at %f ps, before the last read ends at %f ps",
               $realtime + latency_ps, accepted_stop);
      accepted_cycles = 2 * TOGGLE_CYCLES + 8 * int'(read_words);
      accepted_stop = $realtime + latency_ps + 2.0 * accepted_cycles * UI_PS;
      queued_start[(head + count) % QUEUE] = $realtime + latency_ps;
      queued_words[(head + count) % QUEUE] = int'(read_words);
      queued_pattern[(head + count) % QUEUE] = read_pattern;
      count++;
      -> requested;
    end
  end

  // Drive the reads one after the other
  initial begin
    real start;
    real preamble;
    real stop;
    int words;
    int cycles;
    int position;
    logic [1:0] pattern;
    logic [LANES-1:0] bits;
    logic neighbour;
    forever begin
      if (count == 0) @(requested);
      start = queued_start[head];
      words = queued_words[head];
      pattern = queued_pattern[head];
      head = (head + 1) % QUEUE;
      count--;

      // Static preamble, shortened when the last postamble is still running
      preamble = start - STATIC_PS;
      if (!released && preamble <= release_due) begin
        release_token++;
      end else begin
        if (preamble > $realtime) #(preamble - $realtime);
        released = 1'b0;
        dqs_t = 1'b0;
        dqs_c = 1'b1;
      end
      if (start < last_stop) $fatal(1, "%m: a read starts its strobe at %f ps, before the last read ends at %f ps",
                                    start, last_stop);
      if (start > $realtime) #(start - $realtime);

      // Toggle the strobe, and launch a bit with every edge
      cycles = 2 * TOGGLE_CYCLES + 8 * words;
      for (int edge_index = 0; edge_index < 2 * cycles; edge_index++) begin
        position = edge_index - 2 * TOGGLE_CYCLES;
        bits = '0;
        neighbour = 1'b0;
        if (position >= 0 && position < 16 * words) begin
          for (int lane = 0; lane < LANES; lane++) bits[lane] = data_bit(lane, pattern, position);
          neighbour = aggressor_bit();
        end
        #(start + edge_index * UI_PS - $realtime);
        dqs_t = edge_index % 2 == 0;
        dqs_c = edge_index % 2 != 0;
        dq = bits;
        aggressor = neighbour;
      end
      stop = start + 2 * cycles * UI_PS;
      last_stop = stop;

      // Static postamble, then release
      release_due = stop + STATIC_PS;
      fork
        begin
          automatic int token = release_token;
          #(release_due - $realtime);
          if (token == release_token) begin
            released = 1'b1;
            dqs_t = 1'b0;
            dqs_c = 1'b0;
          end
        end
      join_none
    end
  end

endmodule
