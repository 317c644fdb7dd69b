// Reset test of the whole byte logic: every output must be known during and after reset, and every
// address of the register map must read back known data after it.

`timescale 1ns / 1ps

module reset_top_tb;

  localparam int LANES = 10;

  logic                core_clk = 1'b0;
  logic                ck0 = 1'b0;
  logic                ck_even = 1'b0;
  logic                rst_n = 1'bx;          // power-up, then reset asserted at once
  logic                rx_rst_n = 1'bx;

  // INPUTS UNKNOWN UNTIL RESET ENDS
  logic [7:0]          reg_address = 'x;
  logic                reg_write = 1'bx;
  logic [31:0]         reg_write_data = 'x;
  logic [LANES*6-1:0]  decisions = 'x;

  logic [31:0]         reg_read_data;
  logic [LANES*4-1:0]  tx_msb, tx_lsb;
  logic                tx_en, cal;
  logic [2:0]          ctle_boost, lvl_top;
  logic [4:0]          lvl_trim;
  logic [LANES*42-1:0] trim;
  logic [LANES*21-1:0] vref;
  logic [6:0]          dly;
  logic [4:0]          skew;

  int unknowns = 0;
  int samples = 0;

  always #6.667 core_clk = ~core_clk;
  always #1.667 ck0 = ~ck0;
  always #0.833 ck_even = ~ck_even;

  byte_top dut (
    .core_clk, .ck0, .rst_n,
    .reg_address, .reg_write, .reg_write_data, .reg_read_data,
    .tx_msb, .tx_lsb, .tx_en,
    .ck_even, .rx_rst_n, .decisions,
    .cal, .ctle_boost, .lvl_trim, .lvl_top, .trim, .vref, .dly, .skew
  );

  task automatic sample_outputs;
    logic [32+2*LANES*4+2+3+3+5+LANES*42+LANES*21+7+5-1:0] outputs;
    outputs = {reg_read_data, tx_msb, tx_lsb, tx_en, cal, ctle_boost, lvl_top, lvl_trim,
               trim, vref, dly, skew};
    samples++;
    foreach (outputs[index])
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
        unknowns++;
  endtask

  initial begin
    // DURING RESET
    #0.1 rst_n = 1'b0;
    rx_rst_n = 1'b0;
    #0.4;
    sample_outputs();
    repeat (4) begin
      @(negedge core_clk);
      sample_outputs();
    end

    // RELEASE WITH KNOWN INPUTS
    @(posedge core_clk);
    #1;
    {reg_address, reg_write, reg_write_data, decisions} = '0;
    rst_n = 1'b1;
    #3.1 rx_rst_n = 1'b1;
    repeat (12) begin
      @(negedge core_clk);
      sample_outputs();
    end

    // EVERY ADDRESS OF THE REGISTER MAP READ BACK
    // read_data answers the address of the previous cycle, so each address is held two cycles and
    // the outputs are sampled at the end of the second.
    for (int address = 0; address < 256; address++) begin
      reg_address = 8'(address);
      repeat (2) @(negedge core_clk);
      sample_outputs();
    end

    $display("reset_samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
