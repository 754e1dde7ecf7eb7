// Read training definitions

package training_pkg;

  // Patterns of the bench DRAM
  typedef enum logic [1:0] {
    PATTERN_PRBS7 = 2'd0,
    PATTERN_PRBS15 = 2'd1,
    PATTERN_RUNS = 2'd2,
    PATTERN_ZEROS = 2'd3
  } pattern_t;

  // Fail causes, one for each step
  typedef enum logic [3:0] {
    CAUSE_NONE = 4'd0,
    CAUSE_GATE = 4'd1,
    CAUSE_TRIM = 4'd2,
    CAUSE_ERROR_ZERO = 4'd3,
    CAUSE_COARSE = 4'd4,
    CAUSE_LMS = 4'd5,
    CAUSE_TAP_SATURATED = 4'd6,
    CAUSE_ALIGN = 4'd7,
    CAUSE_FINE = 4'd8,
    CAUSE_VERTICAL = 4'd9,
    CAUSE_FINAL = 4'd10
  } cause_t;

  // Signed code, -127 to 127, to sign and magnitude
  function automatic logic [7:0] sign_magnitude8(input logic signed [7:0] code);
    return {code[7], 7'(code[7] ? -code : code)};
  endfunction

  // Signed code, -31 to 31, to sign and magnitude
  function automatic logic [5:0] sign_magnitude6(input logic signed [5:0] code);
    return {code[5], 5'(code[5] ? -code : code)};
  endfunction

endpackage
