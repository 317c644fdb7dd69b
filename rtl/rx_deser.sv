// Receive deserialiser for the byte: slicer decisions to slipped 16-symbol words on the core clock.

`timescale 1ns / 1ps

module rx_deser #(
  parameter int LANES = 10,
  parameter int DEPTH = 8                     // FIFO entries, a power of two
) (
  // STROBE SIDE
  input  logic                  ck_even,      // 600 MHz from the delay line
  input  logic                  rx_rst_n,     // asynchronous; the word clock starts at the first ck_even edge after release
  input  logic [LANES*6-1:0]    decisions,    // slicer lane*6 + phase*3 + threshold, phase 0 even
  input  logic                  tx_word,      // ck0 side, flips as symbol 0 of each transmit word leaves

  // CORE SIDE
  input  logic                  core_clk,
  input  logic                  rst_n,
  input  logic [3:0]            slip,         // symbols dropped from the start of the stream
  output logic                  word_valid,
  output logic [LANES*48-1:0]   raw,          // unslipped, lane*48 + symbol*3 + threshold, even slicers on even symbols
  output logic [LANES*32-1:0]   symbols,      // slipped, lane*32: bit 2k is the MSB of symbol k, bit 2k+1 its LSB
  output logic [LANES*16-1:0]   bubbles,      // slipped, lane*16 + symbol
  output logic                  overflow,     // sticky, a word was lost at a full FIFO
  output logic [2:0]            word_phase    // pair taken at the third ck_even edge after a transmit word leaves
);

  localparam int WORD_BITS = LANES * 48;
  localparam int POINTER_BITS = $clog2(DEPTH) + 1;

  logic [2:0]             pair_count;
  logic [WORD_BITS-1:0]   building;
  logic [WORD_BITS-1:0]   building_next;
  logic [WORD_BITS-1:0]   assembled;
  logic                   assembled_ready;
  logic                   word_clk;

  logic [WORD_BITS-1:0]   memory [0:DEPTH-1];
  logic [POINTER_BITS-1:0] write_binary, write_gray;
  logic [POINTER_BITS-1:0] read_binary, read_gray;
  logic [POINTER_BITS-1:0] read_gray_sync1, read_gray_sync2;
  logic [POINTER_BITS-1:0] write_gray_sync1, write_gray_sync2;
  logic [POINTER_BITS-1:0] write_binary_next, read_binary_next;
  logic                   full, empty;
  logic                   overflow_write;
  logic [1:0]             overflow_sync;
  logic                   read_rst_n;
  logic [1:0]             reset_sync;

  logic                   fifo_valid;
  logic [WORD_BITS-1:0]   fifo_word;
  logic [WORD_BITS-1:0]   previous;

  logic [2:0]             tx_word_sync;
  logic [2:0]             phase_held;
  logic [2:0]             phase_sync1, phase_sync2;

  // STROBE SIDE: PAIRS INTO WORDS

  // At a ck_even edge the even slicers still hold the decision of the previous ck_even edge and
  // the odd slicers that of the ck_odd edge between, so each edge takes one even-odd pair.
  always_comb begin
    building_next = building;
    for (int lane = 0; lane < LANES; lane++) begin
      building_next[lane*48 + 6*pair_count +: 3]     = decisions[lane*6 +: 3];
      building_next[lane*48 + 6*pair_count + 3 +: 3] = decisions[lane*6 + 3 +: 3];
    end
  end

  always_ff @(posedge ck_even or negedge rx_rst_n) begin
    if (!rx_rst_n) begin
      pair_count      <= '0;
      building        <= '0;
      assembled       <= '0;
      assembled_ready <= 1'b0;
    end else begin
      pair_count <= pair_count + 3'd1;
      building   <= building_next;
      if (pair_count == 3'd7) begin
        assembled       <= building_next;
        assembled_ready <= 1'b1;
      end
    end
  end

  // The word clock rises four ck_even cycles after each new word, halfway through its hold.
  assign word_clk = pair_count[2];

  // WORD PHASE AGAINST THE TRANSMITTER

  // ck0 and ck_even are mesochronous at a phase set by the channel and the delay line, so a
  // transmit word edge within a flop's aperture of a ck_even edge can move the held pair by one.
  always_ff @(posedge ck_even or negedge rx_rst_n) begin
    if (!rx_rst_n) begin
      tx_word_sync <= '0;
      phase_held   <= '0;
    end else begin
      tx_word_sync <= {tx_word_sync[1:0], tx_word};
      if (tx_word_sync[2] != tx_word_sync[1])
        phase_held <= pair_count;
    end
  end

  // The held pair changes only when the word clock loses an edge while the delay moves, and
  // the core side reads it words after the delay last moved, so plain synchroniser flops serve.
  always_ff @(posedge core_clk or negedge read_rst_n) begin
    if (!read_rst_n) begin
      phase_sync1 <= '0;
      phase_sync2 <= '0;
    end else begin
      phase_sync1 <= phase_held;
      phase_sync2 <= phase_sync1;
    end
  end

  assign word_phase = phase_sync2;

  // FIFO WRITE SIDE

  assign write_binary_next = write_binary + 1'b1;
  assign full = (write_gray == {~read_gray_sync2[POINTER_BITS-1:POINTER_BITS-2],
                                read_gray_sync2[POINTER_BITS-3:0]});

  always_ff @(posedge word_clk or negedge rx_rst_n) begin
    if (!rx_rst_n) begin
      write_binary    <= '0;
      write_gray      <= '0;
      read_gray_sync1 <= '0;
      read_gray_sync2 <= '0;
      overflow_write  <= 1'b0;
    end else begin
      read_gray_sync1 <= read_gray;
      read_gray_sync2 <= read_gray_sync1;
      if (assembled_ready && !full) begin
        write_binary <= write_binary_next;
        write_gray   <= write_binary_next ^ (write_binary_next >> 1);
      end
      if (assembled_ready && full)
        overflow_write <= 1'b1;
    end
  end

  always_ff @(posedge word_clk) begin
    if (assembled_ready && !full)
      memory[write_binary[POINTER_BITS-2:0]] <= assembled;
  end

  // FIFO READ SIDE

  // The read side is held in reset with the strobe side, so both pointers restart together.
  always_ff @(posedge core_clk or negedge rst_n or negedge rx_rst_n) begin
    if (!rst_n || !rx_rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign read_rst_n = reset_sync[1];
  assign read_binary_next = read_binary + 1'b1;
  assign empty = (read_gray == write_gray_sync2);

  always_ff @(posedge core_clk or negedge read_rst_n) begin
    if (!read_rst_n) begin
      read_binary      <= '0;
      read_gray        <= '0;
      write_gray_sync1 <= '0;
      write_gray_sync2 <= '0;
      fifo_valid       <= 1'b0;
      fifo_word        <= '0;
      overflow_sync    <= 2'b00;
    end else begin
      write_gray_sync1 <= write_gray;
      write_gray_sync2 <= write_gray_sync1;
      overflow_sync    <= {overflow_sync[0], overflow_write};
      fifo_valid       <= !empty;
      if (!empty) begin
        fifo_word   <= memory[read_binary[POINTER_BITS-2:0]];
        read_binary <= read_binary_next;
        read_gray   <= read_binary_next ^ (read_binary_next >> 1);
      end
    end
  end

  // SLIP AND THERMOMETER TO BINARY

  function automatic logic [2:0] stream_symbol(input logic [WORD_BITS-1:0] older,
                                               input logic [WORD_BITS-1:0] newer,
                                               input int lane, input int index);
    if (index < 16)
      return older[lane*48 + 3*index +: 3];
    return newer[lane*48 + 3*(index - 16) +: 3];
  endfunction

  always_ff @(posedge core_clk or negedge read_rst_n) begin
    if (!read_rst_n) begin
      previous   <= '0;
      word_valid <= 1'b0;
      raw        <= '0;
      symbols    <= '0;
      bubbles    <= '0;
      overflow   <= 1'b0;
    end else begin
      word_valid <= fifo_valid;
      overflow   <= overflow | overflow_sync[1];
      if (fifo_valid) begin
        previous <= fifo_word;
        raw      <= fifo_word;
        for (int lane = 0; lane < LANES; lane++) begin
          for (int k = 0; k < 16; k++) begin
            logic [2:0] level;  // {high, middle, low}
            level = stream_symbol(previous, fifo_word, lane, 32'(slip) + k);
            symbols[lane*32 + 2*k]     <= level[1];
            symbols[lane*32 + 2*k + 1] <= level[0] ^ level[1] ^ level[2];
            // a bubble is flagged and its symbol counted as an error, never trusted as a level
            bubbles[lane*16 + k] <= (level != 3'b000) && (level != 3'b001)
                                    && (level != 3'b011) && (level != 3'b111);
          end
        end
      end
    end
  end

endmodule
