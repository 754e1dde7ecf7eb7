// Passing window of a sweep

module window_tracker (
  input  logic              clk,
  input  logic              reset,
  input  logic              clear,
  input  logic              sample,
  input  logic              first,
  input  logic              last,
  input  logic signed [8:0] code,
  input  logic              pass,
  input  logic              use_anchor,
  input  logic signed [8:0] anchor,
  input  logic              prefer_complete,
  output logic              found,
  output logic              complete,
  output logic signed [8:0] low,
  output logic signed [8:0] high
);

  logic              in_run;
  logic              run_clipped;
  logic signed [8:0] run_low;
  logic signed [8:0] run_high;

  logic              closing;
  logic              closing_complete;
  logic signed [8:0] closing_low;
  logic signed [8:0] closing_high;
  logic              better;

  // Distance of a window's centre from the anchor, doubled
  function automatic logic [10:0] distance(input logic signed [8:0] from, input logic signed [8:0] to);
    logic signed [10:0] offset;
    offset = 11'(from) + 11'(to) - 11'(anchor) - 11'(anchor);
    return offset < 0 ? 11'(-offset) : 11'(offset);
  endfunction

  // Close a run on a failing code, or at the last code while it still passes
  // A run that touches either end of the sweep is clipped, so its centre is not known.
  always_comb begin
    closing = 1'b0;
    closing_complete = 1'b0;
    closing_low = run_low;
    closing_high = run_high;
    if (sample && !pass && in_run) begin
      closing = 1'b1;
      closing_complete = !run_clipped;
    end else if (sample && pass && last) begin
      closing = 1'b1;
      closing_low = in_run ? run_low : code;
      closing_high = code;
    end

    // Codes arrive in rising order, and a tie keeps the earlier window
    better = !found;
    if (found && prefer_complete && closing_complete != complete) better = closing_complete;
    else if (found && use_anchor) better = distance(closing_low, closing_high) < distance(low, high);
    else if (found) better = closing_high - closing_low > high - low;
  end

  always_ff @(posedge clk) begin
    if (reset || clear) begin
      in_run <= 1'b0;
      run_clipped <= 1'b0;
      run_low <= '0;
      run_high <= '0;
      found <= 1'b0;
      complete <= 1'b0;
      low <= '0;
      high <= '0;
    end else if (sample) begin
      in_run <= pass && !last;
      if (pass) begin
        if (!in_run) begin
          run_low <= code;
          run_clipped <= first;
        end
        run_high <= code;
      end
      if (closing && better) begin
        found <= 1'b1;
        complete <= closing_complete;
        low <= closing_low;
        high <= closing_high;
      end
    end
  end

endmodule
