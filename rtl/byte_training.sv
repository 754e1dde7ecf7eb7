// Read training of one byte

module byte_training #(
  parameter int LANES = 8
) (
  input  logic                        clk,
  input  logic                        reset,

  // Host port
  input  logic [7:0]                  address,
  input  logic [31:0]                 write_data,
  input  logic                        write_enable,
  output logic [31:0]                 read_data,

  // Bench DRAM
  output logic                        read_request,
  output logic [1:0]                  read_pattern,
  output logic [7:0]                  read_words,

  // Slice codes
  output logic [6:0]                  dqs_delay,
  output logic [5:0]                  dqs_trim,
  output logic                        gate_en,
  output logic [LANES-1:0][7:0]       trim_even,
  output logic [LANES-1:0][7:0]       trim_odd,
  output logic [LANES-1:0][7:0]       error_threshold,
  output logic [LANES-1:0][3:0][5:0]  taps,
  output logic [LANES-1:0][5:0]       deskew,

  // Slice outputs
  input  logic [LANES-1:0]            nib_clk,
  input  logic [LANES-1:0][3:0]       nibble,
  input  logic [LANES-1:0][1:0]       error,

  // Status
  output logic                        busy,
  output logic                        done,
  output logic                        fail,
  output logic [3:0]                  cause
);

  // Register side
  logic                       start;
  logic                       clear;
  logic                       read_start;
  logic                       select;
  logic                       code_override;
  logic                       gate_only;
  logic [7:0]                 host_words;
  logic [1:0]                 host_pattern;
  logic [15:0]                host_count;
  logic [6:0]                 register_dqs_delay;
  logic [5:0]                 register_dqs_trim;
  logic [7:0]                 read_latency;
  logic [7:0]                 register_gate_open;
  logic [7:0]                 register_gate_close;
  logic [LANES-1:0][7:0]      register_trim_even;
  logic [LANES-1:0][7:0]      register_trim_odd;
  logic [LANES-1:0][7:0]      register_error_threshold;
  logic [LANES-1:0][3:0][5:0] register_taps;
  logic [LANES-1:0][5:0]      register_deskew;
  logic [LANES-1:0][3:0]      register_slip;
  logic [LANES-1:0]           first_word;

  // Training side
  logic                       drive;
  logic                       drive_gate;
  logic [6:0]                 training_dqs_delay;
  logic [5:0]                 training_dqs_trim;
  logic [7:0]                 training_gate_open;
  logic [7:0]                 training_gate_close;
  logic [LANES-1:0][7:0]      training_trim_even;
  logic [LANES-1:0][7:0]      training_trim_odd;
  logic [LANES-1:0][7:0]      training_error_threshold;
  logic [LANES-1:0][3:0][5:0] training_taps;
  logic [LANES-1:0][5:0]      training_deskew;
  logic [LANES-1:0][3:0]      training_slip;
  logic [7:0]                 update_address;
  logic [31:0]                update_data;
  logic                       update_enable;
  logic                       timeout;
  logic                       reading;
  logic [31:0]                reads_issued;
  logic [LANES-1:0]           locked;
  logic [LANES-1:0][31:0]     errors;
  logic [LANES-1:0][31:0]     checked_words;

  // Gearboxes and gate
  logic [LANES-1:0]           word_valid;
  logic [LANES-1:0][15:0]     word_data;
  logic [LANES-1:0][15:0]     word_error;
  logic [LANES-1:0][15:0]     word_error_mask;
  logic [LANES-1:0][4:0]      word_bits;
  logic [LANES-1:0]           overflow;
  logic [LANES-1:0][3:0]      slip;
  logic                       gate_idle;
  logic                       gate_full;
  logic [6:0][11:0]           line_weights;
  logic [5:0][11:0]           deskew_weights;

  register_block #(.LANES(LANES)) registers (
    .clk,
    .reset,
    .address,
    .write_data,
    .write_enable,
    .read_data,
    .update_address,
    .update_data,
    .update_enable,
    .busy,
    .done,
    .fail,
    .cause,
    .timeout,
    .reading,
    .locked,
    .overflow,
    .errors,
    .checked_words,
    .reads_issued,
    .start,
    .clear,
    .read_start,
    .select,
    .code_override,
    .gate_only,
    .host_words,
    .host_pattern,
    .host_count,
    .dqs_delay(register_dqs_delay),
    .dqs_trim(register_dqs_trim),
    .read_latency,
    .gate_open(register_gate_open),
    .gate_close(register_gate_close),
    .trim_even(register_trim_even),
    .trim_odd(register_trim_odd),
    .error_threshold(register_error_threshold),
    .taps(register_taps),
    .deskew(register_deskew),
    .slip(register_slip),
    .first_word,
    .line_weights,
    .deskew_weights
  );

  read_training #(.LANES(LANES)) sequencer (
    .clk,
    .reset,
    .start,
    .code_override,
    .gate_only,
    .read_start,
    .host_words,
    .host_pattern,
    .host_count,
    .host_select(select),
    .host_clear(clear),
    .read_latency,
    .first_word,
    .line_weights,
    .deskew_weights,
    .read_request,
    .read_pattern,
    .read_words,
    .gate_idle,
    .gate_full,
    .word_valid,
    .word_data,
    .word_error,
    .word_error_mask,
    .word_bits,
    .drive,
    .drive_gate,
    .dqs_delay(training_dqs_delay),
    .dqs_trim(training_dqs_trim),
    .gate_open(training_gate_open),
    .gate_close(training_gate_close),
    .trim_even(training_trim_even),
    .trim_odd(training_trim_odd),
    .error_threshold(training_error_threshold),
    .taps(training_taps),
    .deskew(training_deskew),
    .slip(training_slip),
    .update_address,
    .update_data,
    .update_enable,
    .busy,
    .done,
    .fail,
    .cause,
    .timeout,
    .reading,
    .reads_issued,
    .locked,
    .errors,
    .checked_words
  );

  // Codes from the sequencer while it trains, from the registers otherwise
  assign dqs_delay = drive ? training_dqs_delay : register_dqs_delay;
  assign dqs_trim = drive ? training_dqs_trim : register_dqs_trim;
  assign trim_even = drive ? training_trim_even : register_trim_even;
  assign trim_odd = drive ? training_trim_odd : register_trim_odd;
  assign error_threshold = drive ? training_error_threshold : register_error_threshold;
  assign taps = drive ? training_taps : register_taps;
  assign deskew = drive ? training_deskew : register_deskew;
  assign slip = drive_gate ? training_slip : register_slip;

  gate_timer gate (
    .clk,
    .reset,
    .read_request,
    .read_words,
    .read_latency,
    .gate_open(drive_gate ? training_gate_open : register_gate_open),
    .gate_close(drive_gate ? training_gate_close : register_gate_close),
    .gate_en,
    .idle(gate_idle),
    .full(gate_full)
  );

  for (genvar lane = 0; lane < LANES; lane++) begin : lanes
    gearbox deserialiser (
      .nib_clk(nib_clk[lane]),
      .nibble(nibble[lane]),
      .error(error[lane]),
      .clk,
      .reset,
      .slip(slip[lane]),
      .word_valid(word_valid[lane]),
      .word_data(word_data[lane]),
      .word_error(word_error[lane]),
      .word_error_mask(word_error_mask[lane]),
      .word_bits(word_bits[lane]),
      .overflow(overflow[lane])
    );
  end

endmodule
