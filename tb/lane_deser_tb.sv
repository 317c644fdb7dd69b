// Transistor lane decisions replayed at their ck_even edges into the byte's deserialiser, decoder and checker.

`timescale 1ns / 1ps

module lane_deser_tb;

  localparam int  LANES = 10;
  localparam int  DATA_LANES = 8;
  localparam int  FLAG_LANE = DATA_LANES;     // flag lane 0 carries {F2, F4} of data lane 0 at symbol 4g
  localparam int  MAX_EDGES = 4096;
  localparam real CORE_HALF_PERIOD = 6.6667;  // 75 MHz
  localparam real SETUP_NS = 0.1;             // decisions change this long before the ck_even edge that takes them

  logic               core_clk = 1'b0;
  logic               rst_n = 1'b1;
  logic               rx_rst_n = 1'b1;
  logic               ck_even = 1'b0;
  logic [LANES*6-1:0] decisions = '0;
  logic [3:0]         slip;

  logic               word_valid;
  logic [LANES*32-1:0] symbols;
  logic [LANES*2-1:0] bubbles;
  logic               overflow;

  logic [31:0]        decoded;
  logic               check_valid;
  logic               locked;
  logic [15:0]        errors;

  real                edge_ps [MAX_EDGES];
  logic [5:0]         data_bits [MAX_EDGES];
  logic [5:0]         flag_bits [MAX_EDGES];
  int                 edge_count;
  real                release_ps;
  int                 first_word;
  int                 check_words;
  int                 word_index;           // words written since the release, of the word read now
  int                 word_count;
  bit                 reading;
  int                 bubble_count;
  string              edges_path;
  string              words_path;
  int                 words_file;

  always #(CORE_HALF_PERIOD) core_clk = ~core_clk;

  // DESERIALISER, DECODER AND CHECKER

  // The replay has no transmitter, so the word phase output is left open.
  rx_deser #(.LANES(LANES)) deserialiser (
    .ck_even, .rx_rst_n, .decisions, .tx_word(1'b0),
    .core_clk, .rst_n, .slip,
    .word_valid, .symbols, .bubbles, .overflow, .word_phase()
  );

  for (genvar g = 0; g < 4; g++) begin : g_group
    localparam int FLAG = FLAG_LANE * 32 + 2 * (4 * g);
    logic [1:0] s1, s2, s3, s4;

    eti_mta_dec decoder (
      .c1({symbols[8*g],     symbols[8*g + 1]}),
      .c2({symbols[8*g + 2], symbols[8*g + 3]}),
      .c3({symbols[8*g + 4], symbols[8*g + 5]}),
      .c4({symbols[8*g + 6], symbols[8*g + 7]}),
      .f2(symbols[FLAG]), .f4(symbols[FLAG + 1]),
      .s1, .s2, .s3, .s4
    );

    assign decoded[8*g +: 8] = {s4[0], s4[1], s3[0], s3[1], s2[0], s2[1], s1[0], s1[1]};
  end

  // The read side drops the words written before its own release, so the first word it reads
  // takes its number from the deserialiser's read count, which names the word it takes next.
  assign word_index  = reading ? word_count : int'(3'(deserialiser.read_count - 3'd1));
  assign check_valid = word_valid && word_index >= first_word && word_index < first_word + check_words;

  prbs7 #(.WIDTH(32)) prbs_check (
    .clk(core_clk), .rst_n,
    .load(1'b0), .seed(7'h7f), .gen_data(),
    .clear(1'b0), .check_valid, .check_data(decoded), .locked, .errors
  );

  // The deserialiser flags a bubble for the even or the odd symbols of a word, so every symbol
  // of a flagged half is written as unknown.
  always @(posedge core_clk) begin
    if (check_valid) begin
      bubble_count <= bubble_count + $countones(bubbles[1:0]);
      for (int k = 0; k < 16; k++)
        $fwrite(words_file, "%0d%s", bubbles[k % 2] ? -1 : int'({symbols[2*k], symbols[2*k + 1]}), k == 15 ? "\n" : " ");
    end
    if (word_valid) begin
      if (!reading && word_index > first_word)
        $fatal(1, "the read side started at word %0d, past the first checked word %0d", word_index, first_word);
      reading    <= 1'b1;
      word_count <= word_index + 1;
    end
  end

  // EDGE FILE

  // Each line is 'time_ps data flag': a rising ck_even edge and the six decisions of data lane 0
  // and of flag lane 0 (bit phase*3 + threshold, as integers 0 to 63): the pair that the
  // deserialiser takes at the edge after it. Its odd decisions are held just before the edge and
  // its even ones just before the falling edge ahead of the edge, where the capture flops take them.
  task automatic read_edges(string path);
    int  file;
    int  count;
    int  data_value;
    int  flag_value;
    real time_value;
    string line;

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cannot read %s", path);
    while ($fgets(line, file) != 0) begin
      if (line.len() <= 1)
        continue;
      count = $sscanf(line, "%f %d %d", time_value, data_value, flag_value);
      if (count != 3 || data_value < 0 || data_value > 63 || flag_value < 0 || flag_value > 63)
        $fatal(1, "%s line %0d is not 'time_ps data flag': %s", path, edge_count + 1, line);
      if (edge_count == MAX_EDGES)
        $fatal(1, "%s holds more than %0d edges", path, MAX_EDGES);
      if (edge_count > 0 && time_value <= edge_ps[edge_count - 1] + 4000.0 * SETUP_NS)
        $fatal(1, "%s line %0d: edges too close for the decision setup of both halves", path, edge_count + 1);
      edge_ps[edge_count]    = time_value;
      data_bits[edge_count]  = 6'(data_value);
      flag_bits[edge_count]  = 6'(flag_value);
      edge_count++;
    end
    $fclose(file);
  endtask

  // RUN

  initial begin
    int value;
    real tail_ps;

    edge_count = 0;
    reading = 1'b0;
    word_count = 0;
    bubble_count = 0;
    if (!$value$plusargs("edges=%s", edges_path))
      $fatal(1, "no +edges=PATH given");
    if (!$value$plusargs("words=%s", words_path))
      $fatal(1, "no +words=PATH given");
    if (!$value$plusargs("release_ps=%d", value))
      $fatal(1, "no +release_ps=N given");
    release_ps = real'(value);
    if (!$value$plusargs("slip=%d", value) || value < 0 || value > 15)
      $fatal(1, "no +slip=N from 0 to 15 given");
    slip = 4'(value);
    if (!$value$plusargs("first_word=%d", first_word) || first_word < 1)
      $fatal(1, "no +first_word=N of 1 or more given");
    if (!$value$plusargs("check_words=%d", check_words) || check_words < 1)
      $fatal(1, "no +check_words=N of 1 or more given");
    read_edges(edges_path);
    if (edge_count < 2)
      $fatal(1, "%s holds fewer than two edges", edges_path);
    words_file = $fopen(words_path, "w");
    if (words_file == 0)
      $fatal(1, "cannot write %s", words_path);

    // Both resets fall at 1 ns, because the strobe side sees no ck_even edge before its release.
    // The first two edges after the release clock the strobe side's reset synchroniser.
    #1 {rst_n, rx_rst_n} = 2'b00;
    #1 rst_n = 1'b1;

    fork
      begin
        if (release_ps < 2000.0)
          $fatal(1, "release_ps %0.0f lies before the core reset is released", release_ps);
        #((release_ps - $realtime * 1000.0) / 1000.0);
        rx_rst_n = 1'b1;
      end
      begin
        // ck_even falls halfway to the next rising edge. The even half of the first line has no
        // falling edge ahead of it, and the first lines clock the reset synchroniser.
        for (int k = 0; k < edge_count; k++) begin
          real half_ns;
          half_ns = (k + 1 < edge_count ? edge_ps[k + 1] - edge_ps[k] : edge_ps[k] - edge_ps[k - 1]) / 2000.0;
          #((edge_ps[k] - $realtime * 1000.0) / 1000.0 - SETUP_NS);
          decisions[5:3] = data_bits[k][5:3];
          decisions[FLAG_LANE*6 + 3 +: 3] = flag_bits[k][5:3];
          #(SETUP_NS);
          ck_even = 1'b1;
          #(half_ns - SETUP_NS);
          if (k + 1 < edge_count) begin
            decisions[2:0] = data_bits[k + 1][2:0];
            decisions[FLAG_LANE*6 +: 3] = flag_bits[k + 1][2:0];
          end
          #(SETUP_NS);
          ck_even = 1'b0;
        end
        // A word reaches its slot three ck_even edges after its last pair is taken, so the clock
        // runs on past the record with idle decisions that no checked word holds.
        tail_ps = edge_ps[edge_count - 1] - edge_ps[edge_count - 2];
        decisions = '0;
        repeat (24) begin
          #(tail_ps / 2000.0) ck_even = 1'b1;
          #(tail_ps / 2000.0) ck_even = 1'b0;
        end
      end
    join
    // The read side takes each word up to two core cycles after its write, so the slots are read out first.
    repeat (16) @(posedge core_clk);
    $fclose(words_file);

    if (word_index < first_word + check_words)
      $fatal(1, "%0d words came out, %0d were to be checked from word %0d", word_index, check_words, first_word);
    if (!locked)
      $fatal(1, "the checker never locked");
    $display("bits = %0d", 32 * check_words - 7);
    $display("errors = %0d", errors);
    $display("bubbles = %0d", bubble_count);
    $display("overflow = %0d", overflow);
    $finish;
  end

endmodule
