// Preamble gate timer

module gate_timer #(
  parameter int DEPTH = 8
) (
  input  logic       clk,
  input  logic       reset,
  input  logic       read_request,
  input  logic [7:0] read_words,
  input  logic [7:0] read_latency,
  input  logic [7:0] gate_open,
  input  logic [7:0] gate_close,
  output logic       gate_en,
  output logic       idle,
  output logic       full
);

  // Times in ns, counted modulo 2**16
  logic [15:0]            now;
  logic [DEPTH-1:0]       pending;
  logic [DEPTH-1:0][15:0] open_at;
  logic [DEPTH-1:0][15:0] close_at;

  logic [15:0] edge_time;
  logic [15:0] reference;
  logic        first_half;
  logic        second_half;
  logic        second_half_next;
  logic [DEPTH-1:0] ended;
  logic [DEPTH-1:0] free;
  logic [DEPTH-1:0] slot;

  // Gate level for one 1 ns step
  function automatic logic in_window(input logic [15:0] step, input logic [15:0] opens, input logic [15:0] closes);
    return $signed(step - opens) >= 16'sd0 && $signed(step - closes) < 16'sd0;
  endfunction

  function automatic logic passed(input logic [15:0] step, input logic [15:0] closes);
    return $signed(step - closes) >= 16'sd0;
  endfunction

  // Schedule each read from the edge that requests it
  // The toggling part of a read of N words lasts 4 + 2N ns, so gate_close counts from its nominal end.
  assign edge_time = now + 16'd2;
  assign reference = edge_time + {7'b0, read_latency, 1'b0};

  always_comb begin
    first_half = 1'b0;
    second_half_next = 1'b0;
    for (int i = 0; i < DEPTH; i++) begin
      ended[i] = passed(edge_time + 16'd2, close_at[i]);
      if (pending[i]) begin
        first_half |= in_window(edge_time, open_at[i], close_at[i]);
        second_half_next |= in_window(edge_time + 16'd1, open_at[i], close_at[i]);
      end
    end

    free = ~pending;
    slot = free & -free;
  end

  always_ff @(posedge clk) begin
    if (reset) begin
      now <= '0;
      pending <= '0;
      open_at <= '0;
      close_at <= '0;
      second_half <= 1'b0;
    end else begin
      now <= edge_time;
      second_half <= second_half_next;
      for (int i = 0; i < DEPTH; i++) begin
        if (pending[i] && ended[i]) pending[i] <= 1'b0;
        if (read_request && slot[i]) begin
          pending[i] <= 1'b1;
          open_at[i] <= reference + {8'b0, gate_open};
          close_at[i] <= reference + 16'd4 + {7'b0, read_words, 1'b0} + {8'b0, gate_close};
        end
      end
    end
  end

  // Drive both halves of the cycle
  // The output is the XOR of a rising-edge and a falling-edge flop, so only one input moves at each edge.
  logic rise_flop;
  logic fall_flop;

  always_ff @(posedge clk) begin
    if (reset) rise_flop <= 1'b0;
    else rise_flop <= first_half ^ fall_flop;
  end

  always_ff @(negedge clk) begin
    if (reset) fall_flop <= 1'b0;
    else fall_flop <= second_half ^ rise_flop;
  end

  assign gate_en = rise_flop ^ fall_flop;
  assign idle = pending == '0 && !gate_en && !read_request;
  assign full = &pending;

endmodule
