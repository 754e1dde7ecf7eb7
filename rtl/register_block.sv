// Training register block

module register_block #(
  parameter int LANES = 8
) (
  input  logic                        clk,
  input  logic                        reset,

  // Host port
  input  logic [7:0]                  address,
  input  logic [31:0]                 write_data,
  input  logic                        write_enable,
  output logic [31:0]                 read_data,

  // Training port
  input  logic [7:0]                  update_address,
  input  logic [31:0]                 update_data,
  input  logic                        update_enable,

  // Status
  input  logic                        busy,
  input  logic                        done,
  input  logic                        fail,
  input  logic [3:0]                  cause,
  input  logic                        timeout,
  input  logic                        reading,
  input  logic [LANES-1:0]            locked,
  input  logic [LANES-1:0]            overflow,
  input  logic [LANES-1:0][31:0]      errors,
  input  logic [LANES-1:0][31:0]      checked_words,
  input  logic [31:0]                 reads_issued,

  // Control
  output logic                        start,
  output logic                        clear,
  output logic                        read_start,
  output logic                        select,
  output logic                        code_override,
  output logic                        gate_only,

  // Host reads
  output logic [7:0]                  host_words,
  output logic [1:0]                  host_pattern,
  output logic [15:0]                 host_count,

  // Byte codes
  output logic [6:0]                  dqs_delay,
  output logic [5:0]                  dqs_trim,
  output logic [7:0]                  read_latency,
  output logic [7:0]                  gate_open,
  output logic [7:0]                  gate_close,

  // Bit codes
  output logic [LANES-1:0][7:0]       trim_even,
  output logic [LANES-1:0][7:0]       trim_odd,
  output logic [LANES-1:0][7:0]       error_threshold,
  output logic [LANES-1:0][3:0][5:0]  taps,
  output logic [LANES-1:0][5:0]       deskew,
  output logic [LANES-1:0][3:0]       slip,
  output logic [LANES-1:0]            first_word,

  // Delay of each code bit, in UI/1024
  output logic [6:0][11:0]            line_weights,
  output logic [5:0][11:0]            deskew_weights
);

  localparam logic [7:0] CONTROL = 8'h00;
  localparam logic [7:0] STATUS = 8'h01;
  localparam logic [7:0] STROBE = 8'h02;
  localparam logic [7:0] READ_TIMING = 8'h03;
  localparam logic [7:0] READ_COMMAND = 8'h04;
  localparam logic [7:0] READ_COUNT = 8'h05;
  localparam logic [7:0] WEIGHTS_BASE = 8'h08;
  localparam int WEIGHT_REGISTERS = 7;
  localparam logic [7:0] WORDS_BASE = 8'h30;
  localparam logic [7:0] LANE_BASE = 8'h10;
  localparam logic [7:0] LANE_END = LANE_BASE + 8'(4 * LANES);

  localparam logic [1:0] LANE_TRIM = 2'd0;
  localparam logic [1:0] LANE_TAPS = 2'd1;
  localparam logic [1:0] LANE_TIMING = 2'd2;
  localparam logic [1:0] LANE_ERRORS = 2'd3;

  // Implemented bits
  localparam logic [31:0] CONTROL_BITS = 32'h0000_0070;
  localparam logic [31:0] STROBE_BITS = 32'h0000_3F7F;
  localparam logic [31:0] READ_TIMING_BITS = 32'h00FF_FFFF;
  localparam logic [31:0] LANE_TRIM_BITS = 32'h00FF_FFFF;
  localparam logic [31:0] LANE_TAPS_BITS = 32'h3F3F_3F3F;
  localparam logic [31:0] LANE_TIMING_BITS = 32'h0000_1F3F;
  localparam logic [31:0] READ_COMMAND_BITS = 32'hFFFF_03FF;
  localparam logic [31:0] WEIGHT_BITS = 32'h0FFF_0FFF;
  localparam logic [31:0] LAST_LINE_WEIGHT_BITS = 32'h0000_0FFF;

  localparam int LANE_BITS = LANES > 1 ? $clog2(LANES) : 1;

  logic [31:0]            control_register;
  logic [31:0]            strobe_register;
  logic [31:0]            read_timing_register;
  logic [31:0]            read_command_register;
  logic [LANES-1:0][31:0] lane_trim_register;
  logic [LANES-1:0][31:0] lane_taps_register;
  logic [LANES-1:0][31:0] lane_timing_register;
  logic [WEIGHT_REGISTERS-1:0][31:0] weight_register;

  function automatic logic in_lanes(input logic [7:0] where);
    return where >= LANE_BASE && where < LANE_END;
  endfunction

  function automatic logic [LANE_BITS-1:0] lane_of(input logic [7:0] where);
    return LANE_BITS'((where - LANE_BASE) >> 2);
  endfunction

  function automatic logic in_weights(input logic [7:0] where);
    return where >= WEIGHTS_BASE && where < WEIGHTS_BASE + 8'(WEIGHT_REGISTERS);
  endfunction

  // Line bit 6 has the lower half of its register alone
  function automatic logic [31:0] weight_bits(input logic [7:0] where);
    return where == WEIGHTS_BASE + 8'd3 ? LAST_LINE_WEIGHT_BITS : WEIGHT_BITS;
  endfunction

  function automatic logic in_counters(input logic [7:0] where);
    return where >= WORDS_BASE && where < WORDS_BASE + 8'(LANES);
  endfunction

  // Store one register
  task automatic store(input logic [7:0] where, input logic [31:0] value);
    if (where == CONTROL) begin
      start <= value[0];
      clear <= value[1];
      read_start <= value[2];
      control_register <= value & CONTROL_BITS;
    end else if (where == STROBE) strobe_register <= value & STROBE_BITS;
    else if (where == READ_TIMING) read_timing_register <= value & READ_TIMING_BITS;
    else if (where == READ_COMMAND) read_command_register <= value & READ_COMMAND_BITS;
    else if (in_weights(where)) weight_register[3'(where - WEIGHTS_BASE)] <= value & weight_bits(where);
    else if (in_lanes(where)) begin
      case (where[1:0])
        LANE_TRIM: lane_trim_register[lane_of(where)] <= value & LANE_TRIM_BITS;
        LANE_TAPS: lane_taps_register[lane_of(where)] <= value & LANE_TAPS_BITS;
        LANE_TIMING: lane_timing_register[lane_of(where)] <= value & LANE_TIMING_BITS;
        LANE_ERRORS: ;
      endcase
    end
  endtask

  // Read one register
  function automatic logic [31:0] image(input logic [7:0] where);
    if (where == CONTROL) return control_register;
    if (where == STATUS) return {7'b0, reading, 8'(overflow), 8'(locked), cause, timeout, fail, done, busy};
    if (where == STROBE) return strobe_register;
    if (where == READ_TIMING) return read_timing_register;
    if (where == READ_COMMAND) return read_command_register;
    if (where == READ_COUNT) return reads_issued;
    if (in_weights(where)) return weight_register[3'(where - WEIGHTS_BASE)];
    if (in_counters(where)) return checked_words[LANE_BITS'(where - WORDS_BASE)];
    if (!in_lanes(where)) return '0;
    case (where[1:0])
      LANE_TRIM: return lane_trim_register[lane_of(where)];
      LANE_TAPS: return lane_taps_register[lane_of(where)];
      LANE_TIMING: return lane_timing_register[lane_of(where)];
      LANE_ERRORS: return errors[lane_of(where)];
    endcase
  endfunction

  // Write the host first, so that a training update of the same register wins
  always_ff @(posedge clk) begin
    if (reset) begin
      start <= 1'b0;
      clear <= 1'b0;
      read_start <= 1'b0;
      control_register <= '0;
      strobe_register <= '0;
      read_timing_register <= '0;
      read_command_register <= '0;
      lane_trim_register <= '0;
      lane_taps_register <= '0;
      lane_timing_register <= '0;
      weight_register <= '0;
      read_data <= '0;
    end else begin
      start <= 1'b0;
      clear <= 1'b0;
      read_start <= 1'b0;
      if (write_enable) store(address, write_data);
      if (update_enable) store(update_address, update_data);
      read_data <= image(address);
    end
  end

  // Drive the codes
  assign select = control_register[4];
  assign code_override = control_register[5];
  assign gate_only = control_register[6];
  assign dqs_delay = strobe_register[6:0];
  assign dqs_trim = strobe_register[13:8];
  assign read_latency = read_timing_register[7:0];
  assign gate_open = read_timing_register[15:8];
  assign gate_close = read_timing_register[23:16];
  assign host_words = read_command_register[7:0];
  assign host_pattern = read_command_register[9:8];
  assign host_count = read_command_register[31:16];

  for (genvar bit_index = 0; bit_index < 7; bit_index++) begin : line_weight_fields
    assign line_weights[bit_index] = weight_register[bit_index / 2][16 * (bit_index % 2) +: 12];
  end

  for (genvar bit_index = 0; bit_index < 6; bit_index++) begin : deskew_weight_fields
    assign deskew_weights[bit_index] = weight_register[4 + bit_index / 2][16 * (bit_index % 2) +: 12];
  end

  for (genvar lane = 0; lane < LANES; lane++) begin : lane_codes
    assign trim_even[lane] = lane_trim_register[lane][7:0];
    assign trim_odd[lane] = lane_trim_register[lane][15:8];
    assign error_threshold[lane] = lane_trim_register[lane][23:16];
    for (genvar tap = 0; tap < 4; tap++) begin : tap_codes
      assign taps[lane][tap] = lane_taps_register[lane][8 * tap +: 6];
    end
    assign deskew[lane] = lane_timing_register[lane][5:0];
    assign slip[lane] = lane_timing_register[lane][11:8];
    assign first_word[lane] = lane_timing_register[lane][12];
  end

endmodule
