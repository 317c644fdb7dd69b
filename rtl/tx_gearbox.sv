// TX gearbox from 16 symbols on the core clock to 4 symbols per ck0 cycle for one lane.

`timescale 1ns / 1ps

module tx_gearbox (
  input  logic        core_clk,   // 75 MHz, ck0 divided by 4
  input  logic        ck0,        // 300 MHz
  input  logic        rst_n,      // asynchronous assert, released just after a core_clk edge
  input  logic [15:0] word_msb,   // symbol k in bit k, symbol 0 sent first, held for a core cycle
  input  logic [15:0] word_lsb,
  output logic [3:0]  msb,        // to the ser4 pair, symbol 0 in bit 0
  output logic [3:0]  lsb
);

  logic        core_toggle;
  logic        ck0_rst_n;
  logic [2:0]  toggle_sync;
  logic        take;
  logic [11:0] rest_msb;
  logic [11:0] rest_lsb;

  // CORE CLOCK SIDE

  always_ff @(posedge core_clk or negedge rst_n) begin
    if (!rst_n)
      core_toggle <= 1'b0;
    else
      core_toggle <= ~core_toggle;
  end

  // CK0 SIDE

  reset_sync ck0_reset (.clk(ck0), .rst_n, .synced_n(ck0_rst_n));

  // The core word changes only at core edges and core_toggle marks each new one. ck0 takes the
  // word once the toggle has passed two synchroniser flops, three ck0 cycles after the core
  // edge, so the copy stays a ck0 cycle clear of both core edges while the divider delays the
  // core clock by less than one ck0 cycle. Constrain the core clock to ck0 as a three-cycle path.
  always_ff @(posedge ck0 or negedge ck0_rst_n) begin
    if (!ck0_rst_n)
      toggle_sync <= 3'b000;
    else
      toggle_sync <= {toggle_sync[1:0], core_toggle};
  end

  assign take = toggle_sync[2] ^ toggle_sync[1];

  always_ff @(posedge ck0 or negedge ck0_rst_n) begin
    if (!ck0_rst_n) begin
      msb      <= '0;
      lsb      <= '0;
      rest_msb <= '0;
      rest_lsb <= '0;
    end else if (take) begin
      msb      <= word_msb[3:0];
      lsb      <= word_lsb[3:0];
      rest_msb <= word_msb[15:4];
      rest_lsb <= word_lsb[15:4];
    end else begin
      msb      <= rest_msb[3:0];
      lsb      <= rest_lsb[3:0];
      rest_msb <= {4'b0000, rest_msb[11:4]};
      rest_lsb <= {4'b0000, rest_lsb[11:4]};
    end
  end

endmodule
