// Reset test: every output of the clocked logic must be known during and after reset.

`timescale 1ns / 1ps

module reset_tb;

  logic        core_clk = 1'b0;
  logic        ck0 = 1'b0;
  logic        rst_n = 1'bx;                // power-up, then reset asserted at once

  // INPUTS UNKNOWN UNTIL RESET ENDS
  logic        load = 1'bx;
  logic [6:0]  seed = 'x;
  logic        clear = 1'bx;
  logic        check_valid = 1'bx;
  logic [31:0] check_data = 'x;
  logic [15:0] word_msb = 'x;
  logic [15:0] word_lsb = 'x;

  logic [31:0] gen_data;
  logic        locked;
  logic [15:0] errors;
  logic [3:0]  msb;
  logic [3:0]  lsb;

  int unknowns = 0;
  int samples = 0;

  always #6.667 core_clk = ~core_clk;
  always #1.667 ck0 = ~ck0;

  prbs7 #(.WIDTH(32)) prbs (
    .clk(core_clk), .rst_n, .load, .seed, .gen_data,
    .clear, .check_valid, .check_data, .locked, .errors
  );

  tx_gearbox gearbox (
    .core_clk, .ck0, .rst_n, .word_msb, .word_lsb, .msb, .lsb
  );

  task automatic sample_outputs;
    logic [56:0] outputs;
    outputs = {gen_data, locked, errors, msb, lsb};
    samples++;
    foreach (outputs[index])
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
        unknowns++;
  endtask

  initial begin
    // DURING RESET
    #0.1 rst_n = 1'b0;
    #0.4;
    sample_outputs();
    repeat (4) begin
      @(negedge core_clk);
      sample_outputs();
    end

    // RELEASE WITH KNOWN INPUTS
    @(posedge core_clk);
    #1;
    {load, seed, clear, check_valid, check_data, word_msb, word_lsb} = '0;
    rst_n = 1'b1;
    repeat (8) begin
      @(negedge core_clk);
      sample_outputs();
    end

    $display("reset_samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
