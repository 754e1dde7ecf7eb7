// Read figures, checker and LMS of one DQ bit

module lane_monitor
  import prbs_pkg::*;
#(
  parameter int STREAM_GAP = 12
) (
  input  logic            clk,
  input  logic            reset,

  // Words from the gearbox
  input  logic            word_valid,
  input  logic [15:0]     word_data,
  input  logic [15:0]     word_error,
  input  logic [15:0]     word_error_mask,
  input  logic [4:0]      word_bits,

  // Read control
  input  logic            clear,
  input  logic            restart,
  input  logic [1:0]      settle,
  input  logic [8:0]      feed_first,
  input  logic [8:0]      feed_last,
  input  logic [8:0]      period,
  input  logic            select,
  input  logic            clear_errors,

  // LMS
  input  logic            lms_enable,
  input  logic            lms_load,
  input  logic [3:0][5:0] lms_load_taps,
  input  logic [7:0]      lms_load_threshold,
  input  logic            lms_update,
  input  logic [2:0]      lms_step,
  output logic [3:0][5:0] taps,
  output logic [7:0]      threshold,
  output logic            tap1_saturated,

  // Figures of the read
  output logic [15:0]     bits,
  output logic [15:0]     ones_even,
  output logic [15:0]     ones_odd,
  output logic [15:0]     error_ones,
  output logic [15:0]     first_one,
  output logic            first_one_valid,
  output logic [15:0]     judged_words,
  output logic [15:0]     word_errors,
  output logic [15:0]     judged_even,
  output logic [15:0]     judged_odd,
  output logic [15:0]     errors_even,
  output logic [15:0]     errors_odd,
  output logic [15:0]     first_fed_word,
  output logic            first_fed_valid,
  output logic            lost_lock,

  // Checker
  output logic            locked,
  output logic [31:0]     errors,
  output logic [31:0]     checked_words
);

  localparam int GAP_WIDTH = $clog2(STREAM_GAP + 1);

  logic [8:0]           index;
  logic [GAP_WIDTH-1:0] gap;
  logic                 fed;
  logic                 judged;
  logic                 had_lock;
  logic [1:0]           seen_even;
  logic [1:0]           seen_odd;
  logic [15:0]          expected_word;
  logic [15:0]          valid_bits;
  logic [15:0]          keep;
  logic [1:0]           seen_even_next;
  logic [1:0]           seen_odd_next;
  logic [15:0]          mismatch;
  logic [3:0]           lowest_one;

  // Bits of one phase, which form the same sequence as the data, so each phase has its own checker
  logic [31:0] even_buffer;
  logic [31:0] odd_buffer;
  logic [5:0]  even_fill;
  logic [5:0]  odd_fill;
  logic [31:0] even_next;
  logic [31:0] odd_next;
  logic [5:0]  even_fill_next;
  logic [5:0]  odd_fill_next;
  logic        even_valid;
  logic        odd_valid;
  logic        even_locked;
  logic        odd_locked;
  logic [15:0] even_expected;
  logic [15:0] odd_expected;

  assign valid_bits = word_bits >= 5'd16 ? 16'hFFFF : 16'((17'd1 << word_bits) - 17'd1);
  assign fed = word_valid && word_bits == 5'd16 && index >= feed_first && index <= feed_last;
  assign judged = fed && locked;
  assign mismatch = word_data ^ expected_word;

  // Leave out the first decisions of each phase after a code change
  always_comb begin
    seen_even_next = seen_even;
    seen_odd_next = seen_odd;
    keep = valid_bits;
    for (int i = 0; i < 16; i++) begin
      if (valid_bits[i]) begin
        if (word_error_mask[i]) begin
          if (seen_even_next < settle) begin
            keep[i] = 1'b0;
            seen_even_next = seen_even_next + 1'b1;
          end
        end else if (seen_odd_next < settle) begin
          keep[i] = 1'b0;
          seen_odd_next = seen_odd_next + 1'b1;
        end
      end
    end

    lowest_one = '0;
    for (int i = 15; i >= 0; i--) if (word_data[i] && valid_bits[i]) lowest_one = 4'(i);

    // Gather the decisions of each slicer in order
    even_next = even_buffer;
    odd_next = odd_buffer;
    even_fill_next = even_fill;
    odd_fill_next = odd_fill;
    if (fed) begin
      for (int i = 0; i < 16; i++) begin
        if (word_error_mask[i]) begin
          even_next[even_fill_next[4:0]] = word_data[i];
          even_fill_next = even_fill_next + 1'b1;
        end else begin
          odd_next[odd_fill_next[4:0]] = word_data[i];
          odd_fill_next = odd_fill_next + 1'b1;
        end
      end
    end
    even_valid = even_fill_next >= 6'd16;
    odd_valid = odd_fill_next >= 6'd16;
  end

  prbs_checker sequence_checker (
    .clk,
    .reset,
    .select,
    .clear(clear_errors),
    .restart,
    .word_valid(fed),
    .word(word_data),
    .locked,
    .errors,
    .expected_word
  );

  /* verilator lint_off PINCONNECTEMPTY */
  prbs_checker #(.LOCK_WORDS(2)) even_checker (
    .clk,
    .reset,
    .select,
    .clear(1'b0),
    .restart,
    .word_valid(even_valid),
    .word(even_next[15:0]),
    .locked(even_locked),
    .errors(),
    .expected_word(even_expected)
  );

  prbs_checker #(.LOCK_WORDS(2)) odd_checker (
    .clk,
    .reset,
    .select,
    .clear(1'b0),
    .restart,
    .word_valid(odd_valid),
    .word(odd_next[15:0]),
    .locked(odd_locked),
    .errors(),
    .expected_word(odd_expected)
  );
  /* verilator lint_on PINCONNECTEMPTY */

  always_ff @(posedge clk) begin
    if (reset || restart) begin
      even_buffer <= '0;
      odd_buffer <= '0;
      even_fill <= '0;
      odd_fill <= '0;
    end else begin
      even_buffer <= even_valid ? even_next >> 16 : even_next;
      odd_buffer <= odd_valid ? odd_next >> 16 : odd_next;
      even_fill <= even_valid ? even_fill_next - 6'd16 : even_fill_next;
      odd_fill <= odd_valid ? odd_fill_next - 6'd16 : odd_fill_next;
    end
  end

  lms equaliser (
    .clk,
    .reset,
    .load(lms_load),
    .load_taps(lms_load_taps),
    .load_threshold(lms_load_threshold),
    .taps,
    .threshold,
    .clear,
    .word_valid(fed && lms_enable),
    .word_reference(locked ? expected_word : word_data),
    .word_error,
    .word_error_mask,
    .update(lms_update),
    .step(lms_step),
    .tap1_saturated
  );

  // The LMS takes the checker's reference once it has locked, and the decisions themselves before that
  // Without taps the eye of a long channel can be too closed for the checker to lock at all.

  // Word index in the stream, which restarts after a gap or a short word
  always_ff @(posedge clk) begin
    if (reset) begin
      index <= '0;
      gap <= '0;
    end else if (word_valid) begin
      gap <= '0;
      if (word_bits != 5'd16 || index + 1'b1 >= period) index <= '0;
      else index <= index + 1'b1;
    end else if (gap == GAP_WIDTH'(STREAM_GAP)) index <= '0;
    else gap <= gap + 1'b1;
  end

  // Figures of the read
  always_ff @(posedge clk) begin
    if (reset || clear) begin
      bits <= '0;
      ones_even <= '0;
      ones_odd <= '0;
      error_ones <= '0;
      first_one <= '0;
      first_one_valid <= 1'b0;
      judged_words <= '0;
      word_errors <= '0;
      judged_even <= '0;
      judged_odd <= '0;
      errors_even <= '0;
      errors_odd <= '0;
      first_fed_word <= '0;
      first_fed_valid <= 1'b0;
      lost_lock <= 1'b0;
      had_lock <= 1'b0;
      seen_even <= '0;
      seen_odd <= '0;
    end else if (word_valid) begin
      bits <= bits + 16'(word_bits);
      ones_even <= ones_even + 16'(ones(word_data & word_error_mask & keep));
      ones_odd <= ones_odd + 16'(ones(word_data & ~word_error_mask & keep));
      error_ones <= error_ones + 16'(ones(word_error & word_error_mask & keep));
      seen_even <= seen_even_next;
      seen_odd <= seen_odd_next;

      if (!first_one_valid && (word_data & valid_bits) != '0) begin
        first_one <= bits + 16'(lowest_one);
        first_one_valid <= 1'b1;
      end

      if (fed && !first_fed_valid) begin
        first_fed_word <= word_data;
        first_fed_valid <= 1'b1;
      end

      if (judged) begin
        judged_words <= judged_words + 1'b1;
        word_errors <= word_errors + 16'(ones(mismatch));
        had_lock <= 1'b1;
      end else if (fed && had_lock) lost_lock <= 1'b1;
    end

    // Each phase judged on its own checker
    if (!(reset || clear)) begin
      if (even_valid && even_locked) begin
        judged_even <= judged_even + 1'b1;
        errors_even <= errors_even + 16'(ones(even_next[15:0] ^ even_expected));
      end
      if (odd_valid && odd_locked) begin
        judged_odd <= judged_odd + 1'b1;
        errors_odd <= errors_odd + 16'(ones(odd_next[15:0] ^ odd_expected));
      end
    end
  end

  // Words checked for the host
  always_ff @(posedge clk) begin
    if (reset || clear_errors) checked_words <= '0;
    else if (judged && checked_words != '1) checked_words <= checked_words + 1'b1;
  end

endmodule
