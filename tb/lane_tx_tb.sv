// Lane transmit bench from PRBS7 through the encoder and gearbox to a symbol file.

`timescale 1ns / 1ps

module lane_tx_tb;

  localparam realtime CK0_HALF_PERIOD = 1.6667ns;  // 300 MHz

  logic        ck0 = 1'b0;
  logic [1:0]  divider = 2'd0;
  logic        core_clk;
  logic        rst_n = 1'b0;
  logic        started;
  logic [31:0] bits;
  logic [15:0] raw_msb, raw_lsb;
  logic [15:0] coded_msb, coded_lsb;
  logic [15:0] word_msb, word_lsb;
  logic [3:0]  f2, f4;
  logic [15:0] flag_msb, flag_lsb;
  logic [3:0]  data_msb, data_lsb;
  logic [3:0]  flag_out_msb, flag_out_lsb;
  logic [3:0]  marker_msb, marker_lsb;

  int          seed;
  int          words;
  bit          bypass;
  string       out_path;
  int          out_file;
  int          recorded;

  // CLOCKS

  always #(CK0_HALF_PERIOD) ck0 = ~ck0;

  always @(posedge ck0)
    divider <= divider + 2'd1;

  assign core_clk = divider[1];

  // SOURCE

  always_ff @(posedge core_clk or negedge rst_n) begin
    if (!rst_n)
      started <= 1'b0;
    else
      started <= 1'b1;
  end

  prbs7 #(.WIDTH(32)) source (
    .clk(core_clk), .rst_n(rst_n),
    .load(!started), .seed(7'(seed)), .gen_data(bits),
    .clear(1'b1), .check_valid(1'b0), .check_data(32'd0), .locked(), .errors()
  );

  for (genvar k = 0; k < 16; k++) begin : g_symbol
    assign raw_msb[k] = bits[2 * k];
    assign raw_lsb[k] = bits[2 * k + 1];
  end

  // ENCODERS

  for (genvar g = 0; g < 4; g++) begin : g_group
    eti_mta_enc encoder (
      .s1({raw_msb[4 * g],     raw_lsb[4 * g]}),
      .s2({raw_msb[4 * g + 1], raw_lsb[4 * g + 1]}),
      .s3({raw_msb[4 * g + 2], raw_lsb[4 * g + 2]}),
      .s4({raw_msb[4 * g + 3], raw_lsb[4 * g + 3]}),
      .c1({coded_msb[4 * g],     coded_lsb[4 * g]}),
      .c2({coded_msb[4 * g + 1], coded_lsb[4 * g + 1]}),
      .c3({coded_msb[4 * g + 2], coded_lsb[4 * g + 2]}),
      .c4({coded_msb[4 * g + 3], coded_lsb[4 * g + 3]}),
      .f2(f2[g]), .f4(f4[g])
    );

    // flag lane symbol 4g carries {F2, F4} of this lane
    assign flag_msb[4 * g +: 4] = {3'b000, f2[g] & !bypass};
    assign flag_lsb[4 * g +: 4] = {3'b000, f4[g] & !bypass};
  end

  assign word_msb = bypass ? raw_msb : coded_msb;
  assign word_lsb = bypass ? raw_lsb : coded_lsb;

  // GEARBOXES

  tx_gearbox data_gearbox (
    .core_clk(core_clk), .ck0(ck0), .rst_n(rst_n),
    .word_msb(word_msb), .word_lsb(word_lsb),
    .msb(data_msb), .lsb(data_lsb)
  );

  tx_gearbox flag_gearbox (
    .core_clk(core_clk), .ck0(ck0), .rst_n(rst_n),
    .word_msb(flag_msb), .word_lsb(flag_lsb),
    .msb(flag_out_msb), .lsb(flag_out_lsb)
  );

  // The marker lane carries started through a third gearbox, so recording begins at the first
  // PRBS word whatever the gearbox latency.
  tx_gearbox marker_gearbox (
    .core_clk(core_clk), .ck0(ck0), .rst_n(rst_n),
    .word_msb({16{started}}), .word_lsb(16'd0),
    .msb(marker_msb), .lsb(marker_lsb)
  );

  // RECORDING

  always @(negedge ck0) begin
    if (rst_n && marker_msb[0] && recorded < words) begin
      $fwrite(out_file, "%0d %0d %0d %0d %0d %b%b\n", recorded,
              {data_msb[0], data_lsb[0]}, {data_msb[1], data_lsb[1]},
              {data_msb[2], data_lsb[2]}, {data_msb[3], data_lsb[3]},
              flag_out_msb[0], flag_out_lsb[0]);
      recorded++;
      if (recorded == words) begin
        $fclose(out_file);
        $display("words = %0d", recorded);
        $finish;
      end
    end
  end

  // SETTINGS AND RESET

  initial begin
    recorded = 0;
    if (!$value$plusargs("seed=%d", seed))
      seed = 127;
    if (!$value$plusargs("words=%d", words))
      words = 20;
    bypass = $test$plusargs("bypass");
    if (!$value$plusargs("out=%s", out_path))
      $fatal(1, "no +out=PATH given");
    if (seed < 1 || seed > 127)
      $fatal(1, "seed %0d is outside 1 to 127", seed);
    if (words < 1)
      $fatal(1, "words %0d is below 1", words);
    out_file = $fopen(out_path, "w");
    if (out_file == 0)
      $fatal(1, "cannot write %s", out_path);

    repeat (3) @(posedge core_clk);
    #1 rst_n = 1'b1;

    repeat (words + 8) @(posedge core_clk);
    $fatal(1, "only %0d of %0d words were recorded", recorded, words);
  end

endmodule
