// Lane receive bench from a framed symbol file through the decoder to the PRBS7 checker.

`timescale 1ns / 1ps

module lane_rx_tb;

  localparam int MAX_SYMBOLS = 65536;
  localparam realtime CLOCK_HALF_PERIOD = 6.6667ns;  // 75 MHz

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [1:0] coded [4];
  logic [1:0] data [4];
  logic       f2, f4;
  logic       check_valid;
  logic [7:0] check_data;
  logic       locked;
  logic [15:0] errors;

  logic [1:0] symbols [MAX_SYMBOLS];
  logic [1:0] flags [MAX_SYMBOLS / 4];
  int         symbol_count;
  int         flag_count;
  int         groups;
  bit         bypass;
  string      symbols_path;
  string      flags_path;

  always #(CLOCK_HALF_PERIOD) clk = ~clk;

  // DECODER AND CHECKER

  eti_mta_dec decoder (
    .c1(coded[0]), .c2(coded[1]), .c3(coded[2]), .c4(coded[3]),
    .f2(f2), .f4(f4),
    .s1(data[0]), .s2(data[1]), .s3(data[2]), .s4(data[3])
  );

  prbs7 #(.WIDTH(8)) prbs_check (
    .clk(clk), .rst_n(rst_n),
    .load(1'b0), .seed(7'h7f), .gen_data(),
    .clear(1'b0), .check_valid(check_valid), .check_data(check_data),
    .locked(locked), .errors(errors)
  );

  for (genvar k = 0; k < 4; k++) begin : g_bits
    assign check_data[2 * k]     = bypass ? coded[k][1] : data[k][1];
    assign check_data[2 * k + 1] = bypass ? coded[k][0] : data[k][0];
  end

  // FILE READING

  function automatic bit is_space(byte c);
    return c == 8'd32 || c == 8'd9 || c == 8'd10 || c == 8'd13;
  endfunction

  function automatic string trimmed(string text);
    int first;
    int last;
    first = 0;
    last  = text.len() - 1;
    while (first <= last && is_space(text[first]))
      first++;
    while (last >= first && is_space(text[last]))
      last--;
    if (first > last)
      return "";
    return text.substr(first, last);
  endfunction

  function automatic bit is_digit_below(byte c, int limit);
    return c >= "0" && c < 8'("0" + limit);
  endfunction

  task automatic read_symbols(string path);
    int    file;
    int    line_number;
    string line;
    string field;

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cannot read %s", path);
    line_number = 0;
    while ($fgets(line, file) != 0) begin
      line_number++;
      field = trimmed(line);
      if (field.len() == 0)
        continue;
      if (field.len() != 1 || !is_digit_below(field[0], 4))
        $fatal(1, "%s line %0d is not a symbol 0 to 3: '%s'", path, line_number, field);
      if (symbol_count == MAX_SYMBOLS)
        $fatal(1, "%s holds more than %0d symbols", path, MAX_SYMBOLS);
      symbols[symbol_count] = 2'(field[0] - "0");
      symbol_count++;
    end
    $fclose(file);
  endtask

  task automatic read_flags(string path);
    int    file;
    int    line_number;
    string line;
    string field;

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cannot read %s", path);
    line_number = 0;
    while ($fgets(line, file) != 0) begin
      line_number++;
      field = trimmed(line);
      if (field.len() == 0)
        continue;
      if (field.len() != 2 || !is_digit_below(field[0], 2) || !is_digit_below(field[1], 2))
        $fatal(1, "%s line %0d is not a flag pair F2 F4 such as 10: '%s'", path, line_number, field);
      if (flag_count == MAX_SYMBOLS / 4)
        $fatal(1, "%s holds more than %0d flag pairs", path, MAX_SYMBOLS / 4);
      flags[flag_count] = {field[0] == "1", field[1] == "1"};
      flag_count++;
    end
    $fclose(file);
  endtask

  // RUN

  initial begin
    symbol_count = 0;
    flag_count   = 0;
    check_valid  = 1'b0;
    {f2, f4}     = 2'b00;
    for (int k = 0; k < 4; k++)
      coded[k] = 2'd0;

    bypass = $test$plusargs("bypass");
    if (!$value$plusargs("symbols=%s", symbols_path))
      $fatal(1, "no +symbols=PATH given");
    read_symbols(symbols_path);

    // A trailing part group cannot be decoded and is left out.
    groups = symbol_count / 4;
    if (groups == 0)
      $fatal(1, "%s holds no whole group", symbols_path);

    if (!bypass) begin
      if (!$value$plusargs("flags=%s", flags_path))
        $fatal(1, "no +flags=PATH given");
      read_flags(flags_path);
      if (flag_count < groups)
        $fatal(1, "%0d flag pairs for %0d groups", flag_count, groups);
    end

    repeat (2) @(negedge clk);
    rst_n = 1'b1;

    for (int g = 0; g < groups; g++) begin
      @(negedge clk);
      for (int k = 0; k < 4; k++)
        coded[k] = symbols[4 * g + k];
      {f2, f4}    = bypass ? 2'b00 : flags[g];
      check_valid = 1'b1;
    end
    @(negedge clk);
    check_valid = 1'b0;
    @(negedge clk);

    if (!locked)
      $fatal(1, "the checker never locked");

    // the checker's first seven bits fill its history and are not compared
    $display("bits = %0d", 8 * groups - 7);
    $display("errors = %0d", errors);
    $finish;
  end

endmodule
