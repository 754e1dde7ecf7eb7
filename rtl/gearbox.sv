// Nibble gearbox and read FIFO

module gearbox #(
  parameter int DEPTH_BITS = 5,
  parameter int IDLE_CYCLES = 8
) (
  // Slice side
  input  logic        nib_clk,
  input  logic [3:0]  nibble,
  input  logic [1:0]  error,

  // Controller side
  input  logic        clk,
  input  logic        reset,
  input  logic [3:0]  slip,
  output logic        word_valid,
  output logic [15:0] word_data,
  output logic [15:0] word_error,
  output logic [15:0] word_error_mask,
  output logic [4:0]  word_bits,
  output logic        overflow
);

  localparam int DEPTH = 2 ** DEPTH_BITS;
  localparam int IDLE_WIDTH = $clog2(IDLE_CYCLES + 1);

  function automatic logic [DEPTH_BITS:0] to_gray(input logic [DEPTH_BITS:0] value);
    return value ^ (value >> 1);
  endfunction

  function automatic logic [DEPTH_BITS:0] from_gray(input logic [DEPTH_BITS:0] value);
    logic [DEPTH_BITS:0] result;
    result[DEPTH_BITS] = value[DEPTH_BITS];
    for (int i = DEPTH_BITS - 1; i >= 0; i--) result[i] = result[i + 1] ^ value[i];
    return result;
  endfunction

  // Nibble memory, written at 2 GHz
  logic [5:0] memory [DEPTH];

  // Write side
  logic                reset_last;
  logic                nib_reset;
  logic [DEPTH_BITS:0] write_pointer;
  logic [DEPTH_BITS:0] write_gray;
  logic [DEPTH_BITS:0] read_word_meta;
  logic [DEPTH_BITS:0] read_word_sync;
  logic [DEPTH_BITS:0] occupancy;
  logic                full;
  logic                overflow_nib;

  // Read side
  logic [DEPTH_BITS:0] write_gray_meta;
  logic [DEPTH_BITS:0] write_gray_sync;
  logic [DEPTH_BITS:0] read_pointer;
  logic [DEPTH_BITS:0] read_word_gray;
  logic [DEPTH_BITS:0] available;
  logic [2:0]          take;
  logic [1:0]          overflow_sync;

  // Bit buffer, bit 0 the earliest
  logic [31:0]           data_buffer;
  logic [31:0]           error_buffer;
  logic [4:0]            fill;
  logic                  head_odd;
  logic [3:0]            drop_pending;
  logic [3:0]            slip_applied;
  logic                  stream_active;
  logic [IDLE_WIDTH-1:0] idle_count;

  // Reset the write side from a flop of the controller clock
  // The write side leaves reset on its second nib_clk edge, so the first two nibbles after a reset are lost.
  always_ff @(posedge clk) reset_last <= reset;

  reset_sync nib_reset_sync (
    .clk(nib_clk),
    .reset_in(reset_last),
    .reset_out(nib_reset)
  );

  // Write a nibble on every rising edge of nib_clk
  // The read pointer comes across in whole words, so full is seen up to three nibbles early.
  assign occupancy = write_pointer - (from_gray(read_word_sync) << 2);
  assign full = occupancy >= (DEPTH_BITS + 1)'(DEPTH);

  always_ff @(posedge nib_clk) begin
    if (!full) memory[write_pointer[DEPTH_BITS-1:0]] <= {error, nibble};
  end

  always_ff @(posedge nib_clk or posedge nib_reset) begin
    if (nib_reset) begin
      write_pointer <= '0;
      write_gray <= '0;
      read_word_meta <= '0;
      read_word_sync <= '0;
      overflow_nib <= 1'b0;
    end else begin
      read_word_meta <= read_word_gray;
      read_word_sync <= read_word_meta;
      if (full) overflow_nib <= 1'b1;
      else begin
        write_pointer <= write_pointer + 1'b1;
        write_gray <= to_gray(write_pointer + 1'b1);
      end
    end
  end

  // Take up to four nibbles a cycle
  assign available = from_gray(write_gray_sync) - read_pointer;
  assign take = available > (DEPTH_BITS + 1)'(4) ? 3'd4 : available[2:0];

  // Append, drop, and emit a word
  logic [15:0]         in_data;
  logic [15:0]         in_error;
  logic [DEPTH_BITS-1:0] entry;
  logic [5:0]          slot;
  logic [31:0]         data_next;
  logic [31:0]         error_next;
  logic [5:0]          count;
  logic [3:0]          drop;
  logic                odd_next;
  logic [3:0]          pending_after;
  logic                restart;
  logic                emit;
  logic [15:0]         bits_mask;

  always_comb begin
    in_data = '0;
    in_error = '0;
    for (int i = 0; i < 4; i++) begin
      entry = read_pointer[DEPTH_BITS-1:0] + DEPTH_BITS'(i);
      slot = memory[entry];
      if (3'(i) < take) begin
        in_data[4*i +: 4] = slot[3:0];
        in_error[4*i] = slot[4];
        in_error[4*i + 2] = slot[5];
      end
    end

    data_next = data_buffer | ({16'b0, in_data} << fill);
    error_next = error_buffer | ({16'b0, in_error} << fill);
    count = {1'b0, fill} + {1'b0, take, 2'b00};

    drop = count < {2'b00, drop_pending} ? count[3:0] : drop_pending;
    data_next = data_next >> drop;
    error_next = error_next >> drop;
    count = count - {2'b00, drop};
    odd_next = head_odd ^ drop[0];
    pending_after = drop_pending - drop;

    restart = stream_active && take == 3'd0 && idle_count == IDLE_WIDTH'(IDLE_CYCLES);
    emit = count >= 6'd16 || (restart && count != 6'd0);
    bits_mask = count >= 6'd16 ? 16'hFFFF : 16'((17'd1 << count) - 17'd1);
  end

  always_ff @(posedge clk) begin
    if (reset) begin
      write_gray_meta <= '0;
      write_gray_sync <= '0;
      read_pointer <= '0;
      read_word_gray <= '0;
      overflow_sync <= '0;
      data_buffer <= '0;
      error_buffer <= '0;
      fill <= '0;
      head_odd <= 1'b0;
      drop_pending <= '0;
      slip_applied <= '0;
      stream_active <= 1'b0;
      idle_count <= '0;
      word_valid <= 1'b0;
      word_data <= '0;
      word_error <= '0;
      word_error_mask <= '0;
      word_bits <= '0;
    end else begin
      write_gray_meta <= write_gray;
      write_gray_sync <= write_gray_meta;
      overflow_sync <= {overflow_sync[0], overflow_nib};

      read_pointer <= read_pointer + {{(DEPTH_BITS - 2){1'b0}}, take};
      read_word_gray <= to_gray((read_pointer + {{(DEPTH_BITS - 2){1'b0}}, take}) >> 2);

      // Count idle cycles
      if (take != 3'd0) begin
        idle_count <= '0;
        stream_active <= 1'b1;
      end else if (idle_count != IDLE_WIDTH'(IDLE_CYCLES)) idle_count <= idle_count + 1'b1;

      // Emit a whole word, or the tail of a stream once nib_clk has stopped
      word_valid <= emit;
      if (emit) begin
        word_data <= data_next[15:0];
        word_error <= error_next[15:0];
        word_error_mask <= (odd_next ? 16'hAAAA : 16'h5555) & bits_mask;
        word_bits <= count >= 6'd16 ? 5'd16 : count[4:0];
      end

      // Start a new stream after the tail, and move the word boundary when slip changes
      if (restart) begin
        data_buffer <= '0;
        error_buffer <= '0;
        fill <= '0;
        head_odd <= 1'b0;
        drop_pending <= slip;
        slip_applied <= slip;
        stream_active <= 1'b0;
      end else begin
        data_buffer <= count >= 6'd16 ? data_next >> 16 : data_next;
        error_buffer <= count >= 6'd16 ? error_next >> 16 : error_next;
        fill <= count >= 6'd16 ? 5'(count - 6'd16) : count[4:0];
        head_odd <= odd_next;
        drop_pending <= pending_after + slip - slip_applied;
        slip_applied <= slip;
      end
    end
  end

  assign overflow = overflow_sync[1];

endmodule
