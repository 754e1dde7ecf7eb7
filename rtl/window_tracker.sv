// Widest passing window of a sweep

module window_tracker (
  input  logic              clk,
  input  logic              reset,
  input  logic              clear,
  input  logic              sample,
  input  logic signed [8:0] code,
  input  logic              pass,
  output logic              found,
  output logic signed [8:0] low,
  output logic signed [8:0] high
);

  logic              in_run;
  logic signed [8:0] run_low;
  logic signed [8:0] start;

  // Codes arrive in rising order, and a tie keeps the earlier window
  assign start = in_run ? run_low : code;

  always_ff @(posedge clk) begin
    if (reset || clear) begin
      in_run <= 1'b0;
      run_low <= '0;
      found <= 1'b0;
      low <= '0;
      high <= '0;
    end else if (sample) begin
      in_run <= pass;
      run_low <= start;
      if (pass && (!found || code - start > high - low)) begin
        found <= 1'b1;
        low <= start;
        high <= code;
      end
    end
  end

endmodule
