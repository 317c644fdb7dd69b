// Self-checking bench of the byte logic, trained through its registers around the front-end model.

// Real delays in nanosecond units come out coarsely rounded in Verilator, so the bench keeps time in whole ps.
`timescale 1ps / 1ps

module logic_tb;

  localparam int  LANES = 10;
  localparam real CK0_PERIOD_PS = 1.0e6 / 300.0;

  // ADDRESS MAP
  localparam logic [7:0] CTRL       = 8'h00;
  localparam logic [7:0] DLY        = 8'h04;
  localparam logic [7:0] SKEW       = 8'h05;
  localparam logic [7:0] SLIP       = 8'h06;
  localparam logic [7:0] CLEAR      = 8'h07;
  localparam logic [7:0] STATUS     = 8'h08;
  localparam logic [7:0] STEP_FAIL  = 8'h09;
  localparam logic [7:0] CAL_FAIL   = 8'h0a;
  localparam logic [7:0] NO_EYE     = 8'h0c;
  localparam logic [7:0] LOCKED     = 8'h0d;
  localparam logic [7:0] WORD_PHASE = 8'h0e;
  localparam logic [7:0] CYCLES     = 8'h10;
  localparam logic [7:0] TRIM       = 8'h20;
  localparam logic [7:0] VREF       = 8'h70;
  localparam logic [7:0] ERRORS     = 8'ha0;
  localparam logic [7:0] BUBBLES    = 8'hb0;

  // CTRL BITS
  localparam logic [31:0] START   = 32'h01;
  localparam logic [31:0] PRBS    = 32'h02;
  localparam logic [31:0] BYPASS  = 32'h04;
  localparam logic [31:0] TX_EN   = 32'h08;
  localparam logic [31:0] MARKER  = 32'h10;
  localparam logic [31:0] CONFIRM = 32'h20;

  localparam int POLL_CYCLES = 16;
  localparam int MAX_POLLS   = (1 << 20) / POLL_CYCLES;

  logic                ck0 = 1'b0;
  logic [1:0]          divider = 2'd0;
  logic                core_clk;
  logic                rst_n = 1'b0;
  logic                rx_rst_n = 1'b0;

  logic [7:0]          reg_address = '0;
  logic                reg_write = 1'b0;
  logic [31:0]         reg_write_data = '0;
  logic [31:0]         reg_read_data;

  logic [LANES*4-1:0]  tx_msb, tx_lsb;
  logic                tx_en, cal;
  logic                ck_even;
  logic [LANES*6-1:0]  decisions;
  logic [2:0]          ctle_boost, lvl_top;
  logic [4:0]          lvl_trim;
  logic [LANES*42-1:0] trim;
  logic [LANES*21-1:0] vref;
  logic [6:0]          dly;
  logic [4:0]          skew;

  bit trace_search;
  int release_ps;
  int check_words;
  int confirm_hold;
  int word_strobe = -1;                 // strobe of the latest edge that took pair 0, modulo 8

  // DESIGN AND FRONT END

  byte_top dut (
    .core_clk, .ck0, .rst_n,
    .reg_address, .reg_write, .reg_write_data, .reg_read_data,
    .tx_msb, .tx_lsb, .tx_en,
    .ck_even, .rx_rst_n, .decisions,
    .cal, .ctle_boost, .lvl_trim, .lvl_top, .trim, .vref, .dly, .skew
  );

  frontend_model #(.LANES(LANES)) frontend (
    .ck0, .first_take(dut.g_send[0].gearbox.take),
    .tx_msb, .tx_lsb, .cal, .trim, .vref, .dly, .skew,
    .ck_even, .decisions
  );

  // CLOCKS

  // Edges are placed from absolute times so the 300 MHz period does not drift against the UI.
  initial begin
    longint edge_index;
    edge_index = 1;
    forever begin
      #(longint'(real'(edge_index) * CK0_PERIOD_PS / 2.0) - longint'($time));
      ck0 = ~ck0;
      edge_index++;
    end
  end

  always @(posedge ck0)
    divider <= divider + 2'd1;

  assign core_clk = divider[1];

  // REGISTER ACCESS

  task automatic write_register(input logic [7:0] address, input logic [31:0] data);
    @(negedge core_clk);
    reg_address    = address;
    reg_write_data = data;
    reg_write      = 1'b1;
    @(negedge core_clk);
    reg_write      = 1'b0;
  endtask

  task automatic read_register(input logic [7:0] address, output logic [31:0] data);
    @(negedge core_clk);
    reg_address = address;
    reg_write   = 1'b0;
    @(negedge core_clk);
    data = reg_read_data;
  endtask

  // RESULTS

  task automatic print_codes(string prefix);
    logic [31:0] value, low, high;
    string line;

    read_register(STATUS, value);
    $display("%sstatus = %0d", prefix, value[7:0]);
    $display("%sdone = %0d", prefix, value[0]);
    $display("%stimeout = %0d", prefix, value[1]);
    $display("%sno_frame = %0d", prefix, value[2]);
    $display("%sfailure = %0d", prefix, value[3]);
    $display("%soverflow = %0d", prefix, value[8]);
    read_register(STEP_FAIL, value);
    $display("%sstep_fail = %0d", prefix, value);
    read_register(CAL_FAIL, low);
    read_register(CAL_FAIL + 8'd1, high);
    $display("%scal_fail = %0d", prefix, {high[27:0], low});
    read_register(NO_EYE, value);
    $display("%sno_eye = %0d", prefix, value);
    read_register(DLY, value);
    $display("%sdly = %0d", prefix, value);
    read_register(SKEW, value);
    $display("%sskew = %0d", prefix, value);
    read_register(SLIP, value);
    $display("%sslip = %0d", prefix, value);
    read_register(WORD_PHASE, value);
    $display("%sword_phase = %0d", prefix, value);
    $display("%sword_strobe = %0d", prefix, word_strobe);

    line = "";
    for (int lane = 0; lane < LANES; lane++)
      for (int k = 0; k < 3; k++) begin
        read_register(VREF + 8'(lane*4 + k), value);
        line = {line, $sformatf(" %0d", value)};
      end
    $display("%svref =%s", prefix, line);
    line = "";
    for (int lane = 0; lane < LANES; lane++)
      for (int k = 0; k < 6; k++) begin
        read_register(TRIM + 8'(lane*8 + k), value);
        line = {line, $sformatf(" %0d", value)};
      end
    $display("%strim =%s", prefix, line);
    line = "";
    for (int k = 0; k < 4; k++) begin
      read_register(CYCLES + 8'(k), value);
      line = {line, $sformatf(" %0d", value)};
    end
    $display("%scycles =%s", prefix, line);
  endtask

  task automatic check_prbs(string prefix);
    logic [31:0] value;
    string errors_line, bubbles_line;

    write_register(CLEAR, 32'd0);
    repeat (check_words) @(posedge core_clk);
    errors_line = "";
    bubbles_line = "";
    for (int lane = 0; lane < LANES; lane++) begin
      read_register(ERRORS + 8'(lane), value);
      errors_line = {errors_line, $sformatf(" %0d", value)};
      read_register(BUBBLES + 8'(lane), value);
      bubbles_line = {bubbles_line, $sformatf(" %0d", value)};
    end
    read_register(LOCKED, value);
    $display("%sprbs_words = %0d", prefix, check_words);
    $display("%sprbs_errors =%s", prefix, errors_line);
    $display("%sprbs_bubbles =%s", prefix, bubbles_line);
    $display("%sprbs_locked = %0d", prefix, value);
  endtask

  // Polls until training stops or waits for the confirm bit, and notes each step shown.
  string step_trace = "";
  int    last_step = 0;

  task automatic wait_training(output bit waiting);
    logic [31:0] value;
    waiting = 1'b0;
    for (int poll = 0; poll < MAX_POLLS; poll++) begin
      repeat (POLL_CYCLES) @(posedge core_clk);
      read_register(STATUS, value);
      if (int'(value[6:4]) != last_step) begin
        last_step = int'(value[6:4]);
        step_trace = {step_trace, $sformatf("%0d", last_step)};
      end
      if (value[7]) begin
        waiting = 1'b1;
        return;
      end
      if (value[6:4] == 3'd0)
        return;
    end
    $fatal(1, "training neither finished nor waited within %0d polls", MAX_POLLS);
  endtask

  task automatic reframe(string prefix, input logic [31:0] delay_code);
    bit waiting;
    write_register(DLY, delay_code);
    wait_training(waiting);
    if (waiting)
      $fatal(1, "framing waited for the confirm bit although it was set");
    print_codes(prefix);
    check_prbs(prefix);
  endtask

  // WORD START IN THE MODEL

  // The pair count comes from inside the deserialiser and the strobe number from inside the
  // model, so the word phase the registers report can be checked against both.
  always @(posedge ck_even)
    if (rx_rst_n && dut.deserialiser.pair_count == 3'd0)
      word_strobe = ((frontend.edge_strobe % 8) + 8) % 8;

  // SEARCH TRACE

  always @(posedge core_clk) begin
    if (trace_search && dut.training.state == dut.training.SEARCH_STORE) begin
      string line;
      line = "";
      for (int lane = 0; lane < LANES; lane++)
        line = {line, $sformatf(" %0d", dut.training.lane_min_now[lane])};
      $display("trace dly %0d skew %0d windows%s", dly, skew, line);
    end
  end

  // WATCHDOG

  // The longest run, with the latency sweep, ends at about 0.8 ms, so 5 ms means a hang.
  initial begin
    #(64'd5_000_000_000);
    $fatal(1, "the bench ran past 5 ms of simulated time");
  end

  // RUN

  initial begin
    bit waiting;
    logic [31:0] value;
    int alternate;
    int sweep;

    trace_search = $test$plusargs("trace_search");
    if (!$value$plusargs("release_ps=%d", release_ps))
      release_ps = 5000;
    if (!$value$plusargs("check_words=%d", check_words))
      check_words = 400;
    if (!$value$plusargs("confirm_hold=%d", confirm_hold))
      confirm_hold = 400;

    // RESET
    repeat (3) @(posedge core_clk);
    #1000 rst_n = 1'b1;
    // the ck0 edge after the gearbox's first take launches symbol 0 of the first word
    wait (frontend.take_next);
    @(posedge ck0);
    if (release_ps < 0)
      $fatal(1, "release_ps %0d lies before the first word", release_ps);
    #(longint'(release_ps));
    rx_rst_n = 1'b1;

    // START THRESHOLDS FOR THIS FRONT END
    for (int k = 0; k < 3; k++) begin
      int code;
      if ($value$plusargs($sformatf("vref%0d=%%d", k), code))
        for (int lane = 0; lane < LANES; lane++)
          write_register(VREF + 8'(lane*4 + k), 32'(code));
    end

    // TRAINING ON UNCODED PRBS7
    write_register(CTRL, PRBS | BYPASS | TX_EN);
    repeat (20) @(posedge core_clk);
    write_register(CTRL, PRBS | BYPASS | TX_EN | START);

    // CALIBRATION ALONE
    if ($test$plusargs("cal_only")) begin
      for (int poll = 0; poll < MAX_POLLS; poll++) begin
        repeat (POLL_CYCLES) @(posedge core_clk);
        read_register(STATUS, value);
        if (value[6:4] != 3'd1)
          break;
      end
      print_codes("");
      $display("bench_end = 1");
      $finish;
    end

    wait_training(waiting);

    // Framing must hold until the confirm bit, so the bench waits before it sends coded data.
    if (waiting) begin
      logic [31:0] slip_before, slip_after;
      read_register(SLIP, slip_before);
      repeat (confirm_hold) @(posedge core_clk);
      read_register(STATUS, value);
      read_register(SLIP, slip_after);
      $display("frame_waited = %0d", value[7] && value[6:4] == 3'd4 && !value[0] && slip_before == slip_after);
      write_register(CTRL, PRBS | TX_EN | MARKER);
      repeat (20) @(posedge core_clk);
      write_register(CTRL, PRBS | TX_EN | MARKER | CONFIRM);
      wait_training(waiting);
      if (waiting)
        $fatal(1, "framing still waits after the confirm bit");
    end else begin
      $display("frame_waited = 0");
    end
    $display("steps = %s", step_trace);

    print_codes("");
    check_prbs("");

    // OTHER DELAY SOLUTION
    // Where the delay line spans more than a UI, the code one UI away samples the other symbol
    // parity with the same thresholds, and only the frame may change.
    if ($test$plusargs("alternate")) begin
      real target, error, best_error;
      read_register(DLY, value);
      alternate = -1;
      best_error = 1.0e9;
      for (int direction = -1; direction <= 1; direction += 2) begin
        target = frontend.even_delay_ps[value[6:0]] + real'(direction) * frontend.UI_PS;
        for (int code = 0; code < 128; code++) begin
          error = frontend.even_delay_ps[code] - target;
          error = (error < 0.0) ? -error : error;
          if (error < best_error) begin
            best_error = error;
            alternate = code;
          end
        end
      end
      if (best_error > 20.0)
        alternate = -1;
      $display("alternate_code = %0d", alternate);
      if (alternate >= 0)
        reframe("alternate_", 32'(alternate));
      write_register(DLY, value);
      wait_training(waiting);
    end

    // LATENCY SWEEP BY REFRAMING
    if ($test$plusargs("sweep")) begin
      read_register(DLY, value);
      for (sweep = 0; sweep < 16; sweep++) begin
        frontend.latency = sweep;
        reframe($sformatf("sweep%0d_", sweep), value);
      end
    end

    $display("edges = %0d", frontend.edges);
    $display("bench_end = 1");
    $finish;
  end

endmodule
