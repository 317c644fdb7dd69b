// Receive deserialiser for the byte: slicer decisions to slipped words of binary symbols on the core clock.

`timescale 1ns / 1ps

module rx_deser #(
  parameter int LANES = 10
) (
  // STROBE SIDE
  input  logic                  ck_even,      // 600 MHz from the delay line
  input  logic                  rx_rst_n,     // asynchronous; pair 0 is taken at the third ck_even edge after release
  input  logic [LANES*6-1:0]    decisions,    // slicer lane*6 + phase*3 + threshold, phase 0 even
  input  logic                  tx_word,      // ck0 side, flips as symbol 0 of each transmit word leaves

  // CORE SIDE
  input  logic                  core_clk,
  input  logic                  rst_n,
  input  logic [3:0]            slip,         // symbols dropped from the start of the stream
  output logic                  word_valid,   // symbols and bubbles hold a new word this cycle
  output logic [LANES*32-1:0]   symbols,      // lane*32: bit 2k is the MSB of symbol k, bit 2k+1 its LSB
  output logic [LANES*2-1:0]    bubbles,      // lane*2 + parity: a bubble at an even or an odd symbol of the word
  output logic                  overflow,     // sticky, the write side overtook the read side
  output logic [2:0]            word_phase    // pair taken at the third ck_even edge after a transmit word leaves
);

  localparam int DEPTH = 4;                   // words, a power of two

  // RESETS
  logic                       strobe_rst_n, read_rst_n;

  // STROBE SIDE
  logic [2:0]                 pair_count;     // index of the pair taken at the next edge
  logic [LANES*3-1:0]         odd_previous;   // odd decisions of the pair before
  logic [LANES*6-1:0]         pair;           // slipped pair, first symbol in the lower half
  logic [2:0]                 column;         // of the pair taken at this edge
  logic [2:0]                 column_shift;   // pairs the column was held, modulo 8
  logic [7:0]                 column_enable;  // one-hot, the column of the pair in `pair`
  logic [DEPTH-1:0]           slot_select;    // one-hot, the slot of the pair in `pair`
  logic                       word_done;      // `pair` ends its word
  logic [1:0]                 write_slot;
  logic [LANES*4-1:0]         converted;      // `pair` as two binary symbols a lane
  logic [LANES*2-1:0]         pair_bubbles;
  logic [LANES*28-1:0]        building;       // columns 0 to 6
  logic [LANES*2-1:0]         building_bubbles;
  logic [LANES*32-1:0]        complete;
  logic [LANES*2-1:0]         complete_bubbles;
  logic [2:0]                 write_count, write_gray;
  logic [3:0]                 slip_sync1, slip_sync2, slip_taken;
  logic [2:0]                 slip_pairs;     // pairs the slip holds back, (slip + 1) / 2
  logic                       slip_odd;
  logic [2:0]                 tx_word_sync;
  logic [2:0]                 phase_gray;

  // WORD MEMORY, written on ck_even and read on the core clock
  logic [LANES*32-1:0]        memory_symbols [0:DEPTH-1];
  logic [LANES*2-1:0]         memory_bubbles [0:DEPTH-1];

  // CORE SIDE
  logic [2:0]                 write_gray_sync1, write_gray_sync2;
  logic [2:0]                 phase_sync1, phase_sync2;
  logic [2:0]                 write_seen, read_count, pending;
  logic [1:0]                 warm;           // core cycles since the read side's release, up to 3
  logic                       primed;

  function automatic logic [2:0] to_gray(input logic [2:0] value);
    return value ^ (value >> 1);
  endfunction

  function automatic logic [2:0] from_gray(input logic [2:0] value);
    return {value[2], value[2] ^ value[1], value[2] ^ value[1] ^ value[0]};
  endfunction

  // RESETS

  // Both sides restart from either reset, each through its own synchroniser.
  reset_sync strobe_reset (.clk(ck_even), .rst_n(rst_n & rx_rst_n), .synced_n(strobe_rst_n));
  reset_sync read_reset (.clk(core_clk), .rst_n(rst_n & rx_rst_n), .synced_n(read_rst_n));

  // SLIP TO THE STROBE SIDE

  // The slip changes a core cycle apart at the closest, so the strobe side takes a synchronised
  // value once two samples agree, which passes over a value torn by the crossing.
  always_ff @(posedge ck_even or negedge strobe_rst_n) begin
    if (!strobe_rst_n) begin
      slip_sync1 <= '0;
      slip_sync2 <= '0;
      slip_taken <= '0;
      slip_pairs <= '0;
      slip_odd   <= 1'b0;
    end else begin
      slip_sync1 <= slip;
      slip_sync2 <= slip_sync1;
      if (slip_sync1 == slip_sync2)
        slip_taken <= slip_sync2;
      slip_pairs <= 3'((32'(slip_taken) + 1) >> 1);
      slip_odd   <= slip_taken[0];
    end
  end

  // STROBE SIDE: PAIRS INTO COLUMNS

  // At a ck_even edge the even slicers still hold the decision of the previous ck_even edge and
  // the odd slicers that of the ck_odd edge between, so each edge takes one even-odd pair. An odd
  // slip pairs the odd decision of the pair before with the even one of this pair.
  //
  // Column c of a word holds its symbols 2c and 2c + 1, stream symbols 2c + slip and 2c + slip + 1
  // counted from the word's start. A new slip is taken by holding the column for one edge per
  // pair of difference, so a word only ever grows and the read side never loses one. From the
  // third word on, word w holds stream symbols 16 w + slip to 16 w + slip + 15, counted from the
  // first pair after the release.
  always_ff @(posedge ck_even or negedge strobe_rst_n) begin
    if (!strobe_rst_n) begin
      pair_count    <= '0;
      column        <= '0;
      column_shift  <= '0;
      odd_previous  <= '0;
      pair          <= '0;
      column_enable <= '0;
      slot_select   <= '0;
      word_done     <= 1'b0;
      write_slot    <= '0;
    end else begin
      pair_count <= pair_count + 3'd1;
      for (int lane = 0; lane < LANES; lane++) begin
        odd_previous[lane*3 +: 3] <= decisions[lane*6 + 3 +: 3];
        pair[lane*6 +: 6] <= slip_odd ? {decisions[lane*6 +: 3], odd_previous[lane*3 +: 3]}
                                      : decisions[lane*6 +: 6];
      end
      column_enable <= 8'(1) << column;
      slot_select   <= DEPTH'(1) << write_slot;
      word_done     <= 1'b0;
      if (column_shift != slip_pairs) begin
        column_shift <= column_shift + 3'd1;
      end else begin
        column <= column + 3'd1;
        if (column == 3'd7) begin
          word_done  <= 1'b1;
          write_slot <= write_slot + 2'd1;
        end
      end
    end
  end

  // STROBE SIDE: WORDS

  for (genvar lane = 0; lane < LANES; lane++) begin : g_lane
    wire [2:0] first  = pair[lane*6 +: 3];      // {high, middle, low}
    wire [2:0] second = pair[lane*6 + 3 +: 3];

    assign converted[lane*4 +: 4]    = {^second, second[1], ^first, first[1]};
    assign pair_bubbles[lane*2 +: 2] = {(second[2] && !second[1]) || (second[1] && !second[0]),
                                        (first[2] && !first[1]) || (first[1] && !first[0])};
    assign complete[lane*32 +: 32]   = {converted[lane*4 +: 4], building[lane*28 +: 28]};
    assign complete_bubbles[lane*2 +: 2] = building_bubbles[lane*2 +: 2] | pair_bubbles[lane*2 +: 2];
  end

  // Columns 0 to 6 gather in the building register, and the last column goes straight into the
  // word's slot with them.
  always_ff @(posedge ck_even or negedge strobe_rst_n) begin
    if (!strobe_rst_n) begin
      building         <= '0;
      building_bubbles <= '0;
    end else begin
      for (int lane = 0; lane < LANES; lane++) begin
        for (int c = 0; c < 7; c++)
          if (column_enable[c])
            building[lane*28 + 4*c +: 4] <= converted[lane*4 +: 4];
        building_bubbles[lane*2 +: 2] <= (column_enable[0] ? 2'b00 : building_bubbles[lane*2 +: 2])
                                         | pair_bubbles[lane*2 +: 2];
      end
    end
  end

  // The write side never waits for the read side. The clocks are mesochronous, so the read side
  // takes each word one and a half to three and a half core cycles after it is written, and the
  // slot is written again four core cycles after it.
  for (genvar slot = 0; slot < DEPTH; slot++) begin : g_slot
    always_ff @(posedge ck_even or negedge strobe_rst_n) begin
      if (!strobe_rst_n) begin
        memory_symbols[slot] <= '0;
        memory_bubbles[slot] <= '0;
      end else if (word_done && slot_select[slot]) begin
        memory_symbols[slot] <= complete;
        memory_bubbles[slot] <= complete_bubbles;
      end
    end
  end

  always_ff @(posedge ck_even or negedge strobe_rst_n) begin
    if (!strobe_rst_n) begin
      write_count <= '0;
      write_gray  <= '0;
    end else if (word_done) begin
      write_count <= write_count + 3'd1;
      write_gray  <= to_gray(write_count + 3'd1);
    end
  end

  // WORD PHASE AGAINST THE TRANSMITTER

  // ck0 and ck_even are mesochronous at a phase set by the channel and the delay line, so a
  // transmit word edge within a flop's aperture of a ck_even edge can move the held pair by one.
  // The pair is held in Gray code, because it moves by one when the word clock loses an edge.
  always_ff @(posedge ck_even or negedge strobe_rst_n) begin
    if (!strobe_rst_n) begin
      tx_word_sync <= '0;
      phase_gray   <= '0;
    end else begin
      tx_word_sync <= {tx_word_sync[1:0], tx_word};
      if (tx_word_sync[2] != tx_word_sync[1])
        phase_gray <= to_gray(pair_count);
    end
  end

  // CORE SIDE

  // The write count's first synchroniser flop takes the falling core edge, which gives it half a
  // core cycle to settle and brings each word to the read side half a cycle sooner.
  always_ff @(negedge core_clk or negedge read_rst_n) begin
    if (!read_rst_n)
      write_gray_sync1 <= '0;
    else
      write_gray_sync1 <= write_gray;
  end

  always_ff @(posedge core_clk or negedge read_rst_n) begin
    if (!read_rst_n) begin
      write_gray_sync2 <= '0;
      phase_sync1      <= '0;
      phase_sync2      <= '0;
    end else begin
      write_gray_sync2 <= write_gray_sync1;
      phase_sync1      <= phase_gray;
      phase_sync2      <= phase_sync1;
    end
  end

  assign word_phase = from_gray(phase_sync2);
  assign write_seen = from_gray(write_gray_sync2);
  assign pending    = write_seen - read_count;
  assign word_valid = primed && pending != '0 && pending < 3'(DEPTH - 1);
  assign symbols    = memory_symbols[read_count[1:0]];
  assign bubbles    = memory_bubbles[read_count[1:0]];

  // The read side leaves reset up to two words after the write side, so it drops the words
  // written until its synchroniser has filled and then reads each word one or two core cycles
  // after it is written. A count that moves by two at once, with the strobe's phase at the
  // synchroniser's edge, leaves a word pending for a cycle; three pending means the slot being
  // read may already be written again, so the read side drops them and flags the loss.
  always_ff @(posedge core_clk or negedge read_rst_n) begin
    if (!read_rst_n) begin
      warm       <= '0;
      read_count <= '0;
      overflow   <= 1'b0;
    end else if (!primed) begin
      warm       <= warm + 2'd1;
      read_count <= write_seen;
    end else if (pending >= 3'(DEPTH - 1)) begin
      read_count <= write_seen;
      overflow   <= 1'b1;
    end else if (word_valid) begin
      read_count <= read_count + 3'd1;
    end
  end

  assign primed = warm == 2'd3;

endmodule
