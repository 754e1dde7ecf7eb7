// Self-locking PRBS checker

module prbs_checker
  import prbs_pkg::*;
#(
  parameter int COUNT_WIDTH = 32,
  parameter int LOCK_WORDS = 4,
  parameter int UNLOCK_WORDS = 4,
  parameter int UNLOCK_BITS = 4
) (
  input  logic                   clk,
  input  logic                   reset,
  input  logic                   select,
  input  logic                   clear,
  input  logic                   restart,
  input  logic                   word_valid,
  input  logic [15:0]            word,
  output logic                   locked,
  output logic [COUNT_WIDTH-1:0] errors,
  output logic [15:0]            expected_word
);

  localparam int RUN_WIDTH = $clog2((LOCK_WORDS > UNLOCK_WORDS ? LOCK_WORDS : UNLOCK_WORDS) + 1);

  logic [14:0]            received;
  logic [14:0]            reference;
  logic [RUN_WIDTH-1:0]   clean_words;
  logic [RUN_WIDTH-1:0]   bad_words;
  logic [15:0]            expected;
  logic [15:0]            mismatch;
  logic [4:0]             word_errors;
  logic                   clean;
  logic                   select_last;
  logic [COUNT_WIDTH:0]   total;

  // Compare against the received history while hunting, and against the own register once locked
  assign expected = next_word(reference, select);
  assign mismatch = word ^ expected;
  assign word_errors = ones(mismatch);
  assign clean = (predict_word(received, word, select) == word) && live_state(word[15:1], select);
  assign total = {1'b0, errors} + {{(COUNT_WIDTH - 4){1'b0}}, word_errors};
  assign expected_word = expected;

  always_ff @(posedge clk) begin
    if (reset) begin
      received <= '0;
      reference <= '0;
      clean_words <= '0;
      bad_words <= '0;
      locked <= 1'b0;
      errors <= '0;
      select_last <= PRBS7;
    end else begin
      select_last <= select;
      if (clear) errors <= '0;

      if (word_valid) begin
        received <= word[15:1];

        if (!locked) begin
          // Hunt on the received bits
          reference <= word[15:1];
          bad_words <= '0;
          if (!clean) clean_words <= '0;
          else if (clean_words == RUN_WIDTH'(LOCK_WORDS - 1)) begin
            clean_words <= '0;
            locked <= 1'b1;
          end else clean_words <= clean_words + 1'b1;
        end else begin
          // Count errors against the own register
          reference <= expected[15:1];
          if (!clear) errors <= total[COUNT_WIDTH] ? '1 : total[COUNT_WIDTH-1:0];
          if (word_errors < 5'(UNLOCK_BITS)) bad_words <= '0;
          else if (bad_words == RUN_WIDTH'(UNLOCK_WORDS - 1)) begin
            bad_words <= '0;
            locked <= 1'b0;
          end else bad_words <= bad_words + 1'b1;
        end
      end

      if (select != select_last || restart) begin
        clean_words <= '0;
        locked <= 1'b0;
      end
    end
  end

endmodule
