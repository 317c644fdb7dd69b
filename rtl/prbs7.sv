// PRBS7 generator and self-synchronising checker, x^7 + x^6 + 1, WIDTH bits per clock.

`timescale 1ns / 1ps

module prbs7 #(
  parameter int WIDTH       = 32,    // bit 0 is first in time, symbol k = {bit 2k, bit 2k+1}
  parameter bit WORD_ERRORS = 1'b0   // count a word with any mismatch as one error
) (
  input  logic             clk,
  input  logic             rst_n,

  // GENERATOR
  input  logic             load,         // take seed, never all zeros
  input  logic [6:0]       seed,         // bit 0 oldest
  output logic [WIDTH-1:0] gen_data,     // word for the current state

  // CHECKER
  input  logic             clear,        // restart synchronisation and the count
  input  logic             check_valid,
  input  logic [WIDTH-1:0] check_data,
  output logic             locked,
  output logic [15:0]      errors        // saturating, of bits or of words
);

  localparam int COUNT_BITS = $clog2(WIDTH + 1);

  logic [6:0]            gen_state;       // last seven bits, bit 0 oldest
  logic [WIDTH+6:0]      gen_stream;      // state then new bits, oldest first
  logic [6:0]            check_state;
  logic [WIDTH+6:0]      check_stream;
  logic [WIDTH-1:0]      recursion;       // a bit that breaks x^7 + x^6 + 1
  logic [WIDTH-1:0]      mismatch;
  logic [WIDTH-1:0]      counted;
  logic [2:0]            fill;            // bits seen since clear, up to 7
  logic [2:0]            fill_next;
  logic [COUNT_BITS-1:0] word_errors;
  logic [16:0]           error_sum;

  // GENERATOR

  assign gen_stream[6:0] = gen_state;

  for (genvar i = 0; i < WIDTH; i++) begin : g_generate
    assign gen_stream[i + 7] = gen_stream[i] ^ gen_stream[i + 1];
  end

  assign gen_data = gen_stream[WIDTH+6:7];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      gen_state <= 7'h7f;
    else if (load)
      gen_state <= seed;
    else
      gen_state <= gen_stream[WIDTH+6:WIDTH];
  end

  // CHECKER

  assign check_stream = {check_data, check_state};

  // Seven zeros in a row never occur in PRBS7, so an all-zero history counts as an error and a
  // dead input cannot pass. One flipped bit is counted three times, once itself and once at
  // each tap.
  for (genvar i = 0; i < WIDTH; i++) begin : g_check
    assign recursion[i] = check_stream[i + 7] != (check_stream[i] ^ check_stream[i + 1]);
    assign mismatch[i]  = recursion[i] || (check_stream[i +: 7] == 7'd0);

    // the first seven bits after a clear only fill the history
    assign counted[i] = (32'(fill) + i >= 7);
  end

  assign fill_next   = (32'(fill) + WIDTH >= 7) ? 3'd7 : 3'(32'(fill) + WIDTH);
  // A word count needs no zero check at every bit: PRBS7 never holds eight equal bits, so a dead
  // stretch breaks the recursion where it starts, and only a word of zeros throughout is tested.
  assign word_errors = WORD_ERRORS ? COUNT_BITS'(|(recursion & counted) || check_data == '0)
                                   : COUNT_BITS'($countones(mismatch & counted));
  assign error_sum   = {1'b0, errors} + 17'(word_errors);
  assign locked      = (fill == 3'd7);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      check_state <= '0;
      fill        <= '0;
      errors      <= '0;
    end else if (clear) begin
      fill   <= '0;
      errors <= '0;
    end else if (check_valid) begin
      check_state <= check_stream[WIDTH+6:WIDTH];
      fill        <= fill_next;
      errors      <= error_sum[16] ? 16'hffff : error_sum[15:0];
    end
  end

endmodule
