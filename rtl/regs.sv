// Register block of the byte with a synchronous address and data port on the core clock.

`timescale 1ns / 1ps

module regs #(
  parameter int LANES      = 10,
  parameter logic [6:0] VREF_LOW  = 7'd44,   // start thresholds before training
  parameter logic [6:0] VREF_MID  = 7'd64,
  parameter logic [6:0] VREF_HIGH = 7'd84
) (
  input  logic                   core_clk,
  input  logic                   rst_n,

  // HOST PORT
  input  logic [7:0]             address,
  input  logic                   write,
  input  logic [31:0]            write_data,
  output logic [31:0]            read_data,     // for the address of the previous cycle

  // CONTROL
  output logic                   start,         // one cycle
  output logic                   prbs,
  output logic                   bypass,
  output logic                   tx_en,
  output logic                   marker,
  output logic                   confirm,
  output logic                   clear_errors,  // one cycle
  output logic                   timing_write,  // one cycle, dly or skew written by the host

  // CODES
  output logic [2:0]             ctle_boost,
  output logic [4:0]             lvl_trim,
  output logic [2:0]             lvl_top,
  output logic [LANES*42-1:0]    trim,          // slicer lane*6 + phase*3 + threshold, 7 bits each
  output logic [LANES*21-1:0]    vref,          // refdac lane*3 + threshold, 7 bits each
  output logic [6:0]             dly,
  output logic [4:0]             skew,
  output logic [3:0]             slip,

  // TRAINING
  input  logic                   train_drive,   // training owns trim, vref, dly, skew and slip
  input  logic [LANES*42-1:0]    train_trim,
  input  logic [LANES*21-1:0]    train_vref,
  input  logic [6:0]             train_dly,
  input  logic [4:0]             train_skew,
  input  logic [3:0]             train_slip,
  input  logic                   framed,        // one cycle, training chose its slip

  // STATUS
  input  logic [7:0]             status,
  input  logic [3:0]             step_fail,
  input  logic [LANES*6-1:0]     cal_fail,
  input  logic [LANES-1:0]       no_eye,
  input  logic [127:0]           step_cycles,   // 32 bits a step, step 1 lowest
  input  logic [LANES*16-1:0]    errors,
  input  logic [LANES*16-1:0]    bubble_count,
  input  logic [LANES-1:0]       locked,
  input  logic                   overflow,
  input  logic [2:0]             rx_word_phase  // deserialiser's word phase, synchronised
);

  // ADDRESS MAP
  localparam logic [7:0] CTRL       = 8'h00;
  localparam logic [7:0] CTLE_BOOST = 8'h01;
  localparam logic [7:0] LVL_TRIM   = 8'h02;
  localparam logic [7:0] LVL_TOP    = 8'h03;
  localparam logic [7:0] DLY        = 8'h04;
  localparam logic [7:0] SKEW       = 8'h05;
  localparam logic [7:0] SLIP       = 8'h06;
  localparam logic [7:0] CLEAR      = 8'h07;
  localparam logic [7:0] STATUS     = 8'h08;
  localparam logic [7:0] STEP_FAIL  = 8'h09;
  localparam logic [7:0] CAL_FAIL_0 = 8'h0a;
  localparam logic [7:0] CAL_FAIL_1 = 8'h0b;
  localparam logic [7:0] NO_EYE     = 8'h0c;
  localparam logic [7:0] LOCKED     = 8'h0d;
  localparam logic [7:0] WORD_PHASE = 8'h0e;  // read only
  localparam logic [7:0] CYCLES     = 8'h10;  // four words
  localparam logic [7:0] TRIM       = 8'h20;  // lane*8 + slicer
  localparam logic [7:0] VREF       = 8'h70;  // lane*4 + threshold
  localparam logic [7:0] ERRORS     = 8'ha0;  // + lane
  localparam logic [7:0] BUBBLES    = 8'hb0;  // + lane

  logic [5:0]  control;
  logic [31:0] read_next;
  logic [59:0] cal_fail_wide;
  logic [2:0]  word_phase;

  assign {confirm, marker, tx_en, bypass, prbs} = control[5:1];
  assign cal_fail_wide = 60'(cal_fail);

  // WRITES

  always_ff @(posedge core_clk or negedge rst_n) begin
    if (!rst_n) begin
      control      <= '0;
      start        <= 1'b0;
      clear_errors <= 1'b0;
      timing_write <= 1'b0;
      ctle_boost   <= 3'd4;
      lvl_trim     <= 5'd16;
      lvl_top      <= 3'd0;
      trim         <= '0;
      for (int lane = 0; lane < LANES; lane++)
        vref[lane*21 +: 21] <= {VREF_HIGH, VREF_MID, VREF_LOW};
      dly          <= 7'd64;
      skew         <= 5'd16;
      slip         <= 4'd0;
      word_phase   <= 3'd0;
    end else begin
      start        <= write && address == CTRL && write_data[0];
      clear_errors <= write && address == CLEAR;
      timing_write <= write && !train_drive && (address == DLY || address == SKEW);

      if (write) begin
        case (address)
          CTRL:       control    <= {write_data[5:1], 1'b0};
          CTLE_BOOST: ctle_boost <= write_data[2:0];
          LVL_TRIM:   lvl_trim   <= write_data[4:0];
          LVL_TOP:    lvl_top    <= write_data[2:0];
          default: ;
        endcase
      end

      if (framed)
        word_phase <= rx_word_phase;

      if (train_drive) begin
        trim <= train_trim;
        vref <= train_vref;
        dly  <= train_dly;
        skew <= train_skew;
        slip <= train_slip;
      end else if (write) begin
        if (address == DLY)
          dly <= write_data[6:0];
        if (address == SKEW)
          skew <= write_data[4:0];
        if (address == SLIP)
          slip <= write_data[3:0];
        for (int lane = 0; lane < LANES; lane++) begin
          for (int k = 0; k < 6; k++)
            if (address == TRIM + 8'(lane*8 + k))
              trim[(lane*6 + k)*7 +: 7] <= write_data[6:0];
          for (int k = 0; k < 3; k++)
            if (address == VREF + 8'(lane*4 + k))
              vref[(lane*3 + k)*7 +: 7] <= write_data[6:0];
        end
      end
    end
  end

  // READS

  always_comb begin
    read_next = '0;
    case (address)
      CTRL:       read_next = {26'd0, control};
      CTLE_BOOST: read_next = {29'd0, ctle_boost};
      LVL_TRIM:   read_next = {27'd0, lvl_trim};
      LVL_TOP:    read_next = {29'd0, lvl_top};
      DLY:        read_next = {25'd0, dly};
      SKEW:       read_next = {27'd0, skew};
      SLIP:       read_next = {28'd0, slip};
      STATUS:     read_next = {23'd0, overflow, status};
      STEP_FAIL:  read_next = {28'd0, step_fail};
      CAL_FAIL_0: read_next = cal_fail_wide[31:0];
      CAL_FAIL_1: read_next = {4'd0, cal_fail_wide[59:32]};
      NO_EYE:     read_next = 32'(no_eye);
      LOCKED:     read_next = 32'(locked);
      WORD_PHASE: read_next = {29'd0, word_phase};
      default: ;
    endcase
    for (int k = 0; k < 4; k++)
      if (address == CYCLES + 8'(k))
        read_next = step_cycles[32*k +: 32];
    for (int lane = 0; lane < LANES; lane++) begin
      for (int k = 0; k < 6; k++)
        if (address == TRIM + 8'(lane*8 + k))
          read_next = {25'd0, trim[(lane*6 + k)*7 +: 7]};
      for (int k = 0; k < 3; k++)
        if (address == VREF + 8'(lane*4 + k))
          read_next = {25'd0, vref[(lane*3 + k)*7 +: 7]};
      if (address == ERRORS + 8'(lane))
        read_next = {16'd0, errors[lane*16 +: 16]};
      if (address == BUBBLES + 8'(lane))
        read_next = {16'd0, bubble_count[lane*16 +: 16]};
    end
  end

  always_ff @(posedge core_clk or negedge rst_n) begin
    if (!rst_n)
      read_data <= '0;
    else
      read_data <= read_next;
  end

endmodule
