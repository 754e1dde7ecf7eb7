// Sign-sign LMS of one DQ bit

module lms #(
  parameter int VOTE_WIDTH = 16
) (
  input  logic                   clk,
  input  logic                   reset,

  // Codes, two's complement
  input  logic                   load,
  input  logic [3:0][5:0]        load_taps,
  input  logic [7:0]             load_threshold,
  output logic [3:0][5:0]        taps,
  output logic [7:0]             threshold,

  // Judged words, reference from the locked checker
  input  logic                   clear,
  input  logic                   word_valid,
  input  logic [15:0]            word_reference,
  input  logic [15:0]            word_error,
  input  logic [15:0]            word_error_mask,

  // Step every code by the sign of its votes
  input  logic                   update,
  input  logic [2:0]             step,
  output logic                   tap1_saturated
);

  localparam logic [7:0] TAP_LIMIT = 8'd31;
  localparam logic [7:0] THRESHOLD_LIMIT = 8'd127;

  typedef logic signed [VOTE_WIDTH-1:0] vote_t;

  vote_t [3:0] tap_votes;
  vote_t       threshold_votes;
  logic [3:0]  history;
  logic        history_valid;

  vote_t [3:0] tap_delta;
  vote_t       threshold_delta;

  // Vote on every error decision whose reference bit is one
  // The error slicer has a single threshold, so only bits sent as one say where the main cursor lies.
  always_comb begin
    logic [19:0] bits;
    tap_delta = '0;
    threshold_delta = '0;
    bits = {word_reference, history};
    for (int i = 0; i < 16; i++) begin
      if (word_error_mask[i] && word_reference[i]) begin
        threshold_delta = word_error[i] ? threshold_delta + 1'b1 : threshold_delta - 1'b1;
        for (int tap = 0; tap < 4; tap++) begin
          if (i > tap || history_valid) begin
            if (word_error[i] == bits[i + 3 - tap]) tap_delta[tap] = tap_delta[tap] + 1'b1;
            else tap_delta[tap] = tap_delta[tap] - 1'b1;
          end
        end
      end
    end
  end

  // Step a signed code and hold it inside its range
  function automatic logic signed [8:0] stepped(input logic signed [8:0] code, input vote_t votes,
                                                input logic [2:0] size, input logic [7:0] limit);
    logic signed [8:0] next;
    next = code;
    if (votes > 0) next = code + $signed({6'b0, size});
    if (votes < 0) next = code - $signed({6'b0, size});
    if (next > $signed({1'b0, limit})) next = $signed({1'b0, limit});
    if (next < -$signed({1'b0, limit})) next = -$signed({1'b0, limit});
    return next;
  endfunction

  always_ff @(posedge clk) begin
    if (reset) begin
      taps <= '0;
      threshold <= '0;
      tap_votes <= '0;
      threshold_votes <= '0;
      history <= '0;
      history_valid <= 1'b0;
    end else begin
      if (word_valid) begin
        for (int tap = 0; tap < 4; tap++) tap_votes[tap] <= tap_votes[tap] + tap_delta[tap];
        threshold_votes <= threshold_votes + threshold_delta;
        history <= word_reference[15:12];
        history_valid <= 1'b1;
      end

      if (update) begin
        for (int tap = 0; tap < 4; tap++)
          taps[tap] <= 6'(stepped(9'($signed(taps[tap])), tap_votes[tap], step, TAP_LIMIT));
        threshold <= 8'(stepped(9'($signed(threshold)), threshold_votes, step, THRESHOLD_LIMIT));
      end

      if (load) begin
        taps <= load_taps;
        threshold <= load_threshold;
      end

      if (clear || update || load) begin
        tap_votes <= '0;
        threshold_votes <= '0;
        history_valid <= 1'b0;
      end
    end
  end

  assign tap1_saturated = taps[0] == 6'sd31 || taps[0] == -6'sd31;

endmodule
