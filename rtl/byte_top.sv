// Logic of one byte: PRBS7 source, coding, gearboxes, deserialiser, checkers, registers and training.

`timescale 1ns / 1ps

module byte_top #(
  parameter int LANES      = 10,            // eight data lanes, then two flag lanes
  parameter int DATA_LANES = 8
) (
  input  logic                 core_clk,    // 75 MHz, ck0 divided by 4
  input  logic                 ck0,         // 300 MHz
  input  logic                 rst_n,       // asynchronous assert, released just after a core_clk edge

  // HOST PORT
  input  logic [7:0]           reg_address,
  input  logic                 reg_write,
  input  logic [31:0]          reg_write_data,
  output logic [31:0]          reg_read_data,

  // TRANSMIT
  output logic [LANES*4-1:0]   tx_msb,      // lane*4 + k, symbol k sent k-th in each ck0 cycle
  output logic [LANES*4-1:0]   tx_lsb,
  output logic                 tx_en,

  // RECEIVE
  input  logic                 ck_even,
  input  logic                 rx_rst_n,
  input  logic [LANES*6-1:0]   decisions,   // slicer lane*6 + phase*3 + threshold

  // FRONT-END CODES
  output logic                 cal,
  output logic [2:0]           ctle_boost,
  output logic [4:0]           lvl_trim,
  output logic [2:0]           lvl_top,
  output logic [LANES*42-1:0]  trim,
  output logic [LANES*21-1:0]  vref,
  output logic [6:0]           dly,
  output logic [4:0]           skew
);

  // Symbol k of the marker sits in bits 2k+1:2k as a level. The pair 3, 3 at its start cannot
  // start a coded group, because an outer S2 needs a middle S1.
  localparam logic [31:0] MARKER_LEVELS = 32'b01_00_01_10_10_01_00_00_01_10_01_00_01_10_11_11;

  // seed of lane k in bits 7k+6:7k
  localparam logic [69:0] SEEDS = {7'h1e, 7'h71, 7'h0b, 7'h58, 7'h2d, 7'h66, 7'h13, 7'h4a, 7'h35, 7'h7f};

  function automatic logic [31:0] marker_stream();
    logic [31:0] stream;
    for (int k = 0; k < 16; k++) begin
      stream[2*k]     = MARKER_LEVELS[2*k + 1];
      stream[2*k + 1] = MARKER_LEVELS[2*k];
    end
    return stream;
  endfunction

  localparam logic [31:0] MARKER = marker_stream();

  // The generator's state is the last seven bits before its word, found from the word itself.
  function automatic logic [6:0] state_before(input logic [31:0] word);
    logic [38:0] stream;
    stream[38:7] = word;
    for (int i = 6; i >= 0; i--)
      stream[i] = stream[i + 7] ^ stream[i + 1];
    return stream[6:0];
  endfunction

  // CONTROL
  logic                   start, prbs, bypass, marker, confirm, clear_errors, reframe, abort;
  logic [3:0]             slip;
  logic [LANES*21-1:0]    host_vref;
  logic [6:0]             host_dly;
  logic [4:0]             host_skew;
  logic [3:0]             host_slip;
  logic                   train_drive, train_clear;
  logic                   cal_busy, finished;
  logic [4:0]             cal_pair;
  logic [13:0]            cal_trim;
  logic [LANES*21-1:0]    train_vref;
  logic [6:0]             train_dly;
  logic [4:0]             train_skew;
  logic [3:0]             train_slip;
  logic                   framed;
  logic [7:0]             status;
  logic                   aborted;
  logic [3:0]             step_fail;
  logic [LANES*6-1:0]     cal_fail;
  logic [LANES-1:0]       no_eye;
  logic [127:0]           step_cycles;

  // TRANSMIT
  logic                   started;
  logic [3:0]             word_count;
  logic                   marker_slot;
  logic [31:0]            source [0:LANES-1];
  logic [31:0]            coded [0:DATA_LANES-1];
  logic [7:0]             flag_pairs [0:DATA_LANES-1];   // {F2, F4} of group g in bits 2g+1:2g
  logic [31:0]            sent [0:LANES-1];
  logic                   core_word;
  logic                   ck0_rst_n;
  logic [2:0]             core_word_sync;
  logic                   tx_word;            // ck0 side, flips as symbol 0 of each word leaves

  // RECEIVE
  logic                   rx_valid;
  logic [LANES*32-1:0]    rx_symbols;
  logic [LANES*2-1:0]     rx_bubbles;
  logic                   rx_overflow;
  logic [2:0]             rx_word_phase;
  logic [LANES-1:0]       marker_seen;
  logic [31:0]            decoded [0:DATA_LANES-1];
  wire  [LANES*16-1:0]    errors;
  logic [LANES-1:0]       bubbles_seen;
  wire  [LANES-1:0]       locked;

  // REGISTERS AND TRAINING

  regs #(.LANES(LANES)) registers (
    .core_clk, .rst_n,
    .address(reg_address), .write(reg_write), .write_data(reg_write_data), .read_data(reg_read_data),
    .start, .prbs, .bypass, .tx_en, .marker, .confirm, .clear_errors, .reframe, .abort,
    .ctle_boost, .lvl_trim, .lvl_top, .trim, .vref, .dly, .skew, .slip,
    .host_vref, .host_dly, .host_skew, .host_slip,
    .train_drive, .train_vref, .train_dly, .train_skew, .train_slip,
    .cal_busy, .cal_pair, .cal_trim, .finished, .framed,
    .status, .aborted, .step_fail, .cal_fail, .no_eye, .step_cycles,
    .errors, .bubbles(bubbles_seen), .locked, .overflow(rx_overflow), .rx_word_phase
  );

  train_seq #(.LANES(LANES), .DATA_LANES(DATA_LANES)) training (
    .core_clk, .rst_n,
    .start, .confirm, .reframe, .abort,
    .word_valid(rx_valid), .symbols(rx_symbols), .bubbles(rx_bubbles), .marker_seen,
    .checker_errors(errors), .checker_locked(locked), .checker_clear(train_clear),
    .vref_in(host_vref), .dly_in(host_dly), .skew_in(host_skew), .slip_in(host_slip),
    .drive(train_drive), .cal, .vref(train_vref),
    .dly(train_dly), .skew(train_skew), .slip(train_slip),
    .cal_busy, .cal_pair, .cal_trim, .finished, .framed,
    .status, .aborted, .step_fail, .cal_fail, .no_eye, .step_cycles
  );

  // TRANSMIT: PRBS7 SOURCES

  always_ff @(posedge core_clk or negedge rst_n) begin
    if (!rst_n) begin
      started    <= 1'b0;
      word_count <= '0;
    end else begin
      started    <= 1'b1;
      word_count <= word_count + 1'b1;
    end
  end

  // One word in 16 is the marker while the host asks for it, and the sources pause for it so
  // the PRBS7 stream runs on unbroken around it.
  assign marker_slot = marker && started && word_count == 4'd0;

  for (genvar lane = 0; lane < LANES; lane++) begin : g_source
    logic [31:0] bits;

    // the marker slot reloads the state the generator holds, so it pauses for a word
    prbs7 #(.WIDTH(32)) generator (
      .clk(core_clk), .rst_n,
      .load(!started || marker_slot), .seed(started ? state_before(bits) : SEEDS[lane*7 +: 7]), .gen_data(bits),
      .clear(1'b1), .check_valid(1'b0), .check_data(32'd0), .locked(), .errors()
    );

    assign source[lane] = prbs ? bits : 32'd0;
  end

  // TRANSMIT: CODING

  for (genvar lane = 0; lane < DATA_LANES; lane++) begin : g_encode
    for (genvar g = 0; g < 4; g++) begin : g_group
      logic [1:0] c1, c2, c3, c4;
      logic       f2, f4;

      eti_mta_enc encoder (
        .s1({source[lane][8*g],     source[lane][8*g + 1]}),
        .s2({source[lane][8*g + 2], source[lane][8*g + 3]}),
        .s3({source[lane][8*g + 4], source[lane][8*g + 5]}),
        .s4({source[lane][8*g + 6], source[lane][8*g + 7]}),
        .c1, .c2, .c3, .c4, .f2, .f4
      );

      assign coded[lane][8*g +: 8] = {c4[0], c4[1], c3[0], c3[1], c2[0], c2[1], c1[0], c1[1]};
      assign flag_pairs[lane][2*g +: 2] = {f2, f4};
    end
  end

  // flag lane m, symbol 4g + j carries {F2, F4} of data lane 4m + j in group g
  for (genvar lane = 0; lane < LANES; lane++) begin : g_send
    logic [31:0] word;

    if (lane < DATA_LANES) begin : g_data
      assign word = bypass ? source[lane] : coded[lane];
    end else begin : g_flag
      logic [31:0] flags;
      for (genvar g = 0; g < 4; g++) begin : g_group
        for (genvar j = 0; j < 4; j++) begin : g_symbol
          assign flags[2*(4*g + j)]     = flag_pairs[4*(lane - DATA_LANES) + j][2*g + 1];
          assign flags[2*(4*g + j) + 1] = flag_pairs[4*(lane - DATA_LANES) + j][2*g];
        end
      end
      assign word = bypass ? source[lane] : flags;
    end

    assign sent[lane] = marker_slot ? MARKER : word;

    logic [15:0] word_msb, word_lsb;
    for (genvar k = 0; k < 16; k++) begin : g_split
      assign word_msb[k] = sent[lane][2*k];
      assign word_lsb[k] = sent[lane][2*k + 1];
    end

    tx_gearbox gearbox (
      .core_clk, .ck0, .rst_n, .word_msb, .word_lsb,
      .msb(tx_msb[lane*4 +: 4]), .lsb(tx_lsb[lane*4 +: 4])
    );
  end

  // TRANSMIT WORD MARK

  // The same synchroniser as the gearboxes', so tx_word flips at the ck0 edge where they take
  // symbols 0 to 3 of a new core word.
  always_ff @(posedge core_clk or negedge rst_n) begin
    if (!rst_n)
      core_word <= 1'b0;
    else
      core_word <= ~core_word;
  end

  reset_sync ck0_reset (.clk(ck0), .rst_n, .synced_n(ck0_rst_n));

  always_ff @(posedge ck0 or negedge ck0_rst_n) begin
    if (!ck0_rst_n) begin
      core_word_sync <= 3'b000;
      tx_word        <= 1'b0;
    end else begin
      core_word_sync <= {core_word_sync[1:0], core_word};
      if (core_word_sync[2] ^ core_word_sync[1])
        tx_word <= ~tx_word;
    end
  end

  // RECEIVE

  rx_deser #(.LANES(LANES)) deserialiser (
    .ck_even, .rx_rst_n, .decisions, .tx_word,
    .core_clk, .rst_n, .slip,
    .word_valid(rx_valid), .symbols(rx_symbols), .bubbles(rx_bubbles),
    .overflow(rx_overflow), .word_phase(rx_word_phase)
  );

  for (genvar lane = 0; lane < LANES; lane++) begin : g_frame
    assign marker_seen[lane] = rx_valid && (rx_bubbles[lane*2 +: 2] == '0)
                               && (rx_symbols[lane*32 +: 32] == MARKER);
  end

  for (genvar lane = 0; lane < DATA_LANES; lane++) begin : g_decode
    for (genvar g = 0; g < 4; g++) begin : g_group
      localparam int FLAG = (DATA_LANES + lane / 4) * 32 + 2*(4*g + lane % 4);
      logic [1:0] s1, s2, s3, s4;

      eti_mta_dec decoder (
        .c1({rx_symbols[lane*32 + 8*g],     rx_symbols[lane*32 + 8*g + 1]}),
        .c2({rx_symbols[lane*32 + 8*g + 2], rx_symbols[lane*32 + 8*g + 3]}),
        .c3({rx_symbols[lane*32 + 8*g + 4], rx_symbols[lane*32 + 8*g + 5]}),
        .c4({rx_symbols[lane*32 + 8*g + 6], rx_symbols[lane*32 + 8*g + 7]}),
        .f2(rx_symbols[FLAG]), .f4(rx_symbols[FLAG + 1]),
        .s1, .s2, .s3, .s4
      );

      assign decoded[lane][8*g +: 8] = {s4[0], s4[1], s3[0], s3[1], s2[0], s2[1], s1[0], s1[1]};
    end
  end

  // CHECKERS

  for (genvar lane = 0; lane < LANES; lane++) begin : g_check
    logic [31:0] check_data;
    logic        lane_locked;
    logic [15:0] lane_errors;

    assign locked[lane]                = lane_locked;
    assign errors[lane*16 +: 16]       = lane_errors;

    // Written ahead of the nested generate and the checker instance: Icarus 13 reads the genvar as
    // z in a process that follows the instance, and the flag would then never reset.
    always_ff @(posedge core_clk or negedge rst_n) begin
      if (!rst_n)
        bubbles_seen[lane] <= 1'b0;
      else if (clear_errors || train_clear)
        bubbles_seen[lane] <= 1'b0;
      else if (rx_valid && rx_bubbles[lane*2 +: 2] != '0)
        bubbles_seen[lane] <= 1'b1;
    end

    if (lane < DATA_LANES) begin : g_data
      assign check_data = bypass ? rx_symbols[lane*32 +: 32] : decoded[lane];
    end else begin : g_flag
      assign check_data = rx_symbols[lane*32 +: 32];
    end

    // flag lanes are checked only while they carry PRBS7 with coding bypassed
    // the checkers count words with an error, which saves a 32-bit popcount a lane
    prbs7 #(.WIDTH(32), .WORD_ERRORS(1'b1)) lane_checker (
      .clk(core_clk), .rst_n,
      .load(1'b0), .seed(7'h7f), .gen_data(),
      .clear(clear_errors || train_clear),
      .check_valid(rx_valid && !marker_seen[lane] && (bypass || lane < DATA_LANES)),
      .check_data, .locked(lane_locked), .errors(lane_errors)
    );
  end

endmodule
