// PRBS generator

module prbs_generator
  import prbs_pkg::*;
(
  input  logic        clk,
  input  logic        reset,
  input  logic        select,
  input  logic        restart,
  input  logic        enable,
  output logic        word_valid,
  output logic [15:0] word
);

  logic [14:0] history;
  logic        select_last;
  logic [15:0] next;

  assign next = next_word(history, select);

  // Step one word a cycle
  // A change of polynomial reloads the seed, because the last seven bits of PRBS15 can all be zero.
  always_ff @(posedge clk) begin
    if (reset) begin
      history <= '1;
      select_last <= PRBS7;
      word_valid <= 1'b0;
      word <= '0;
    end else begin
      select_last <= select;
      word_valid <= enable;
      if (restart || select != select_last) begin
        history <= '1;
        word_valid <= 1'b0;
      end else if (enable) begin
        history <= next[15:1];
        word <= next;
      end
    end
  end

endmodule
