// Training sequencer of the byte: offset calibration, joint threshold and delay search, skew and framing.

`timescale 1ns / 1ps

module train_seq #(
  parameter int LANES          = 10,        // data lanes first, then the flag lanes
  parameter int DATA_LANES     = 8,
  parameter int SETTLE_CYCLES  = 75,        // refdac settling after a large step, 1 us
  parameter int PIPE_WORDS     = 9,         // words still decided with the old codes
  parameter int CAL_WORDS      = 2,         // 16 decisions a slicer
  parameter int LOCK_WORDS     = 8,
  parameter int COUNT_WORDS    = 16,        // one PRBS7 period of decisions a slicer, per code
  parameter int DELAY_STEP     = 2,         // delay codes between searched delays
  parameter int MIN_WINDOW     = 6,         // narrowest window that counts, in refdac codes
  parameter int TIE_CODES      = 1,         // windows this close to the best count as a tie
  parameter int FRAME_WORDS    = 48,        // three markers at one marker every 16 words
  parameter int MIN_MARKERS    = 2,
  parameter int CAL_LIMIT      = 4096,      // time-outs in core cycles
  parameter int SEARCH_LIMIT   = 1 << 19,
  parameter int SKEW_LIMIT     = 1 << 18,
  parameter int FRAME_LIMIT    = 1 << 14,
  parameter int CONFIRM_LIMIT  = 1 << 20
) (
  input  logic                  core_clk,
  input  logic                  rst_n,

  // CONTROL
  input  logic                  start,
  input  logic                  confirm,         // the far end sends coded PRBS7 with markers
  input  logic                  timing_write,    // the host wrote dly or skew

  // RECEIVED WORDS
  input  logic                  word_valid,
  input  logic [LANES*48-1:0]   raw,             // unslipped thermometer decisions
  input  logic [LANES-1:0]      marker_seen,     // slipped word is the marker
  input  logic [LANES-1:0]      bubble_seen,     // slipped word has a bubble
  input  logic [LANES*16-1:0]   checker_errors,
  input  logic [LANES-1:0]      checker_locked,
  output logic                  checker_clear,

  // CODES
  input  logic [LANES*42-1:0]   trim_in,         // register values, taken at the start
  input  logic [LANES*21-1:0]   vref_in,
  input  logic [6:0]            dly_in,
  input  logic [4:0]            skew_in,
  input  logic [3:0]            slip_in,
  output logic                  drive,
  output logic                  cal,
  output logic [LANES*42-1:0]   trim,
  output logic [LANES*21-1:0]   vref,
  output logic [6:0]            dly,
  output logic [4:0]            skew,
  output logic [3:0]            slip,
  output logic                  framed,          // one cycle, exactly one slip passed

  // STATUS
  output logic [7:0]            status,          // waiting, step[2:0], failure, no_frame, timeout, done
  output logic [3:0]            step_fail,
  output logic [LANES*6-1:0]    cal_fail,
  output logic [LANES-1:0]      no_eye,
  output logic [127:0]          step_cycles
);

  localparam int PAIRS   = LANES * 3;
  localparam int SLICERS = LANES * 6;
  localparam int DELAYS  = 128 / DELAY_STEP;

  typedef enum logic [5:0] {
    IDLE,
    CAL_SETTLE, CAL_APPLY, CAL_COUNT, CAL_UPDATE, CAL_NEXT, CAL_FINISH,
    SEARCH_MEASURE, SEARCH_STORE, CHOOSE_VALUE, CHOOSE_RUN, CHOOSE_DONE, CENTRE_SET,
    SKEW_SETTLE, SKEW_SEED, SKEW_LOCK, SKEW_SKIP, SKEW_COUNT, SKEW_STEP, SKEW_DECIDE, SKEW_CENTRE,
    FRAME_WAIT, FRAME_SKIP, FRAME_OBSERVE, FRAME_DECIDE, FRAME_CHOOSE,
    FINISH,
    MEASURE_SETTLE, MEASURE_SEED, MEASURE_LOCK, MEASURE_SKIP, MEASURE_COUNT, MEASURE_STEP
  } state_t;

  state_t state;
  state_t measure_return;

  // STEP BOOKKEEPING
  logic [2:0]  step;                 // 0 idle, 1 calibration, 2 search, 3 skew, 4 framing
  logic [31:0] step_counter;
  logic [31:0] cycles [0:3];
  logic        done, timed_out, no_frame, trained;
  logic        search_failed, skew_failed;
  logic [15:0] wait_count;           // settle cycles or words, per state
  logic [31:0] confirm_count;

  // WORKING CODES
  logic [6:0]  work_trim  [0:SLICERS-1];
  logic [6:0]  work_vref  [0:PAIRS-1];
  logic [6:0]  start_vref [0:PAIRS-1];
  logic [6:0]  work_dly;
  logic [4:0]  work_skew;
  logic [3:0]  work_slip;

  // REFERENCE
  logic [6:0]  reference [0:LANES-1];
  logic        seed_reference;

  // CALIBRATION
  logic [SLICERS-1:0] cal_failed;
  logic signed [7:0]  cal_low [0:SLICERS-1];
  logic signed [7:0]  cal_high [0:SLICERS-1];
  logic signed [7:0]  cal_position [0:SLICERS-1];
  logic [4:0]         cal_low_count [0:SLICERS-1];
  logic [4:0]         cal_high_count [0:SLICERS-1];
  logic [4:0]         cal_count [0:SLICERS-1];
  logic [4:0]         cal_end_count [0:SLICERS-1];
  logic [3:0]         cal_round;
  logic [SLICERS-1:0] cal_busy;

  // MEASUREMENT AT ONE DELAY
  logic               scan_up;
  logic [LANES-1:0]   lane_locked;
  logic [PAIRS-1:0]   done_even, done_odd, error_even, error_odd;
  logic signed [8:0]  low_even [0:PAIRS-1];
  logic signed [8:0]  high_even [0:PAIRS-1];
  logic signed [8:0]  low_odd [0:PAIRS-1];
  logic signed [8:0]  high_odd [0:PAIRS-1];
  logic [6:0]         scan_code [0:PAIRS-1];

  // SEARCH
  logic [6:0]         search_index;
  logic [6:0]         lane_min [0:DELAYS*LANES-1];
  logic [6:0]         delay_value [0:DELAYS-1];
  logic [LANES-1:0]   has_window;
  logic [6:0]         best_value;
  logic [6:0]         run_start, run_length, best_start, best_length;
  logic [6:0]         best_dly;

  // SKEW
  logic [5:0]         skew_iterations;
  logic               edge_down, found_even, found_odd, any_error_even, any_error_odd;
  logic signed [8:0]  left_even, right_even, left_odd, right_odd;

  // FRAMING
  logic [4:0]         slip_try;
  logic [15:0]        frame_pass;
  logic [1:0]         marker_count [0:LANES-1];
  logic [LANES-1:0]   frame_bubble;

  // WORD DECODING

  logic [31:0]        received [0:LANES-1];
  logic [LANES-1:0]   received_bubble;
  logic [31:0]        expected [0:LANES-1];
  logic [SLICERS-1:0] mismatch;
  logic [3:0]         ones [0:SLICERS-1];

  function automatic logic [31:0] prbs7_word(input logic [6:0] state_bits);
    logic [38:0] stream;
    stream[6:0] = state_bits;
    for (int i = 0; i < 32; i++)
      stream[i + 7] = stream[i] ^ stream[i + 1];
    return stream[38:7];
  endfunction

  function automatic logic [6:0] trim_word(input logic signed [7:0] position);
    logic signed [7:0] magnitude;
    magnitude = (position < 0) ? -position : position;
    return {position < 0, magnitude[5:0]};
  endfunction

  function automatic logic signed [8:0] larger(input logic signed [8:0] a, input logic signed [8:0] b);
    return (a > b) ? a : b;
  endfunction

  function automatic logic signed [8:0] smaller(input logic signed [8:0] a, input logic signed [8:0] b);
    return (a < b) ? a : b;
  endfunction

  function automatic logic [6:0] width(input logic signed [8:0] low, input logic signed [8:0] high);
    logic signed [8:0] span;
    span = high - low + 9'sd1;
    return (high >= low) ? span[6:0] : 7'd0;
  endfunction

  always_comb begin
    for (int lane = 0; lane < LANES; lane++) begin
      received_bubble[lane] = 1'b0;
      expected[lane] = prbs7_word(reference[lane]);
      for (int k = 0; k < 16; k++) begin
        logic [2:0] level;  // {high, middle, low}
        level = raw[lane*48 + 3*k +: 3];
        received[lane][2*k]     = level[1];
        received[lane][2*k + 1] = level[0] ^ level[1] ^ level[2];
        if (level != 3'b000 && level != 3'b001 && level != 3'b011 && level != 3'b111)
          received_bubble[lane] = 1'b1;
      end
      for (int phase = 0; phase < 2; phase++) begin
        for (int threshold = 0; threshold < 3; threshold++) begin
          int slicer;
          slicer = lane*6 + phase*3 + threshold;
          mismatch[slicer] = 1'b0;
          ones[slicer] = 4'd0;
          for (int i = 0; i < 8; i++) begin
            int k;
            logic [1:0] level;
            logic bit_expected;
            k = 2*i + phase;
            level = {expected[lane][2*k], expected[lane][2*k + 1]};
            bit_expected = (threshold == 0) ? (level != 2'd0)
                         : (threshold == 1) ? level[1] : (level == 2'd3);
            if (raw[lane*48 + 3*k + threshold] != bit_expected)
              mismatch[slicer] = 1'b1;
            ones[slicer] = ones[slicer] + 4'(raw[lane*48 + 3*k + threshold]);
          end
        end
      end
    end
  end

  // PAIRS AND LANES IN USE

  logic [PAIRS-1:0]   pair_good;        // neither slicer failed calibration
  logic [LANES-1:0]   lane_good;        // every pair good and a window found
  logic [LANES-1:0]   frame_lane;       // lanes framing must see clean
  logic [6:0]         lane_min_now [0:LANES-1];
  logic [6:0]         value_now;
  logic               any_window;

  always_comb begin
    for (int p = 0; p < PAIRS; p++)
      pair_good[p] = !cal_failed[(p / 3)*6 + p % 3] && !cal_failed[(p / 3)*6 + 3 + p % 3];

    for (int lane = 0; lane < LANES; lane++) begin
      lane_good[lane] = has_window[lane] && (&pair_good[lane*3 +: 3]);
      lane_min_now[lane] = 7'd127;
      for (int threshold = 0; threshold < 3; threshold++) begin
        int p;
        logic [6:0] joint;
        p = lane*3 + threshold;
        joint = width(larger(low_even[p], low_odd[p]), smaller(high_even[p], high_odd[p]));
        if (pair_good[p] && joint < lane_min_now[lane])
          lane_min_now[lane] = joint;
      end
      if (!lane_locked[lane] || !(|pair_good[lane*3 +: 3]))
        lane_min_now[lane] = 7'd0;
    end

    // a flag lane carries the flags of four data lanes
    for (int lane = 0; lane < LANES; lane++)
      frame_lane[lane] = lane_good[lane]
                         && (lane >= DATA_LANES || lane_good[DATA_LANES + lane / 4]);

    value_now = 7'd127;
    any_window = |has_window;
    for (int lane = 0; lane < LANES; lane++) begin
      logic [6:0] entry;
      entry = lane_min[32'(search_index)*LANES + lane];
      if (entry < 7'(MIN_WINDOW))
        entry = 7'd0;
      if (has_window[lane] && entry < value_now)
        value_now = entry;
    end
    if (!any_window)
      value_now = 7'd0;
  end

  // per-word errors of the slicers in use, for the skew step
  always_comb begin
    any_error_even = 1'b0;
    any_error_odd  = 1'b0;
    for (int p = 0; p < PAIRS; p++) begin
      if (lane_good[p / 3]) begin
        if (mismatch[(p / 3)*6 + p % 3])
          any_error_even = 1'b1;
        if (mismatch[(p / 3)*6 + 3 + p % 3])
          any_error_odd = 1'b1;
      end
    end
  end

  // OUTPUTS

  always_comb begin
    for (int s = 0; s < SLICERS; s++)
      trim[s*7 +: 7] = work_trim[s];
    for (int p = 0; p < PAIRS; p++)
      vref[p*7 +: 7] = work_vref[p];
    dly  = work_dly;
    skew = work_skew;
    slip = work_slip;
    cal_fail = cal_failed;
    no_eye = ~has_window;
    step_fail = {no_frame, skew_failed, search_failed, |cal_failed};
    status = {state == FRAME_WAIT, step, |step_fail, no_frame, timed_out, done};
    for (int k = 0; k < 4; k++)
      step_cycles[32*k +: 32] = cycles[k];
  end

  // REFERENCE

  // Once seeded from a received word the reference runs free, so it keeps predicting the far
  // end's PRBS7 while thresholds and delays move and the decisions go wrong.
  always_ff @(posedge core_clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int lane = 0; lane < LANES; lane++)
        reference[lane] <= 7'h7f;
    end else if (word_valid) begin
      for (int lane = 0; lane < LANES; lane++)
        reference[lane] <= seed_reference ? received[lane][31:25] : expected[lane][31:25];
    end
  end

  assign seed_reference = (state == MEASURE_SEED) || (state == SKEW_SEED);

  // SEQUENCER

  task automatic enter_step(input logic [2:0] next_step);
    step <= next_step;
    step_counter <= '0;
  endtask

  task automatic begin_measure(input logic [6:0] delay_code, input state_t return_state);
    measure_return <= return_state;
    work_dly       <= delay_code;
    for (int p = 0; p < PAIRS; p++)
      work_vref[p] <= start_vref[p];
    wait_count     <= '0;
    state          <= MEASURE_SETTLE;
  endtask

  task automatic set_centres;
    for (int p = 0; p < PAIRS; p++) begin
      logic signed [8:0] low, high;
      low  = larger(low_even[p], low_odd[p]);
      high = smaller(high_even[p], high_odd[p]);
      if (!cal_failed[(p / 3)*6 + p % 3] && cal_failed[(p / 3)*6 + 3 + p % 3]) begin
        low  = low_even[p];
        high = high_even[p];
      end else if (cal_failed[(p / 3)*6 + p % 3] && !cal_failed[(p / 3)*6 + 3 + p % 3]) begin
        low  = low_odd[p];
        high = high_odd[p];
      end
      if (has_window[p / 3] && lane_locked[p / 3] && high >= low) begin
        logic signed [8:0] middle;
        middle = (low + high) >>> 1;
        work_vref[p] <= middle[6:0];
      end else begin
        work_vref[p] <= start_vref[p];
      end
    end
  endtask

  always_ff @(posedge core_clk or negedge rst_n) begin
    if (!rst_n) begin
      state           <= IDLE;
      measure_return  <= IDLE;
      step            <= '0;
      step_counter    <= '0;
      for (int k = 0; k < 4; k++)
        cycles[k] <= '0;
      done            <= 1'b0;
      timed_out       <= 1'b0;
      no_frame        <= 1'b0;
      trained         <= 1'b0;
      search_failed   <= 1'b0;
      skew_failed     <= 1'b0;
      wait_count      <= '0;
      confirm_count   <= '0;
      drive           <= 1'b0;
      cal             <= 1'b0;
      checker_clear   <= 1'b0;
      framed          <= 1'b0;
      for (int s = 0; s < SLICERS; s++) begin
        work_trim[s]      <= '0;
        cal_low[s]        <= '0;
        cal_high[s]       <= '0;
        cal_position[s]   <= '0;
        cal_low_count[s]  <= '0;
        cal_high_count[s] <= '0;
        cal_count[s]      <= '0;
        cal_end_count[s]  <= '0;
      end
      for (int p = 0; p < PAIRS; p++) begin
        work_vref[p]  <= '0;
        start_vref[p] <= '0;
        low_even[p]   <= '0;
        high_even[p]  <= '0;
        low_odd[p]    <= '0;
        high_odd[p]   <= '0;
        scan_code[p]  <= '0;
      end
      for (int i = 0; i < DELAYS*LANES; i++)
        lane_min[i] <= '0;
      for (int i = 0; i < DELAYS; i++)
        delay_value[i] <= '0;
      for (int lane = 0; lane < LANES; lane++)
        marker_count[lane] <= '0;
      work_dly        <= '0;
      work_skew       <= '0;
      work_slip       <= '0;
      cal_failed      <= '0;
      cal_round       <= '0;
      cal_busy        <= '0;
      scan_up         <= 1'b0;
      lane_locked     <= '0;
      done_even       <= '0;
      done_odd        <= '0;
      error_even      <= '0;
      error_odd       <= '0;
      search_index    <= '0;
      has_window      <= '1;
      best_value      <= '0;
      run_start       <= '0;
      run_length      <= '0;
      best_start      <= '0;
      best_length     <= '0;
      best_dly        <= '0;
      skew_iterations <= '0;
      edge_down       <= 1'b0;
      found_even      <= 1'b0;
      found_odd       <= 1'b0;
      left_even       <= '0;
      right_even      <= '0;
      left_odd        <= '0;
      right_odd       <= '0;
      slip_try        <= '0;
      frame_pass      <= '0;
      frame_bubble    <= '0;
    end else begin
      checker_clear <= 1'b0;
      framed        <= 1'b0;

      // TIME-OUT
      if (step != 3'd0 && state != FRAME_WAIT) begin
        step_counter <= step_counter + 1;
        cycles[2'(step - 3'd1)] <= step_counter + 1;
      end
      if ((step == 3'd1 && step_counter >= CAL_LIMIT) || (step == 3'd2 && step_counter >= SEARCH_LIMIT)
          || (step == 3'd3 && step_counter >= SKEW_LIMIT) || (step == 3'd4 && step_counter >= FRAME_LIMIT)
          || (state == FRAME_WAIT && confirm_count >= CONFIRM_LIMIT)) begin
        timed_out <= 1'b1;
        done      <= 1'b0;
        cal       <= 1'b0;
        drive     <= 1'b0;
        step      <= '0;
        state     <= IDLE;
      end else begin
        case (state)

          // IDLE
          IDLE: begin
            if (start || (trained && timing_write)) begin
              for (int s = 0; s < SLICERS; s++)
                work_trim[s] <= trim_in[s*7 +: 7];
              for (int p = 0; p < PAIRS; p++)
                work_vref[p] <= vref_in[p*7 +: 7];
              work_dly  <= dly_in;
              work_skew <= skew_in;
              work_slip <= slip_in;
              drive     <= 1'b1;
              done      <= 1'b0;
              timed_out <= 1'b0;
              no_frame  <= 1'b0;
              wait_count <= '0;
            end
            if (start) begin
              for (int p = 0; p < PAIRS; p++)
                start_vref[p] <= vref_in[p*7 +: 7];
              for (int k = 0; k < 4; k++)
                cycles[k] <= '0;
              trained       <= 1'b0;
              search_failed <= 1'b0;
              skew_failed   <= 1'b0;
              cal_failed    <= '0;
              has_window    <= '1;
              enter_step(3'd1);
              state <= CAL_SETTLE;
            end else if (trained && timing_write) begin
              cycles[3] <= '0;
              enter_step(3'd4);
              confirm_count <= '0;
              state <= FRAME_WAIT;
            end
          end

          // OFFSET CALIBRATION
          CAL_SETTLE: begin
            cal <= 1'b1;
            for (int p = 0; p < PAIRS; p++)
              work_vref[p] <= 7'd64;
            wait_count <= wait_count + 1'b1;
            if (wait_count == 16'(SETTLE_CYCLES)) begin
              cal_round <= '0;
              for (int s = 0; s < SLICERS; s++) begin
                cal_position[s] <= -8'sd63;
                work_trim[s]    <= trim_word(-8'sd63);
              end
              wait_count <= '0;
              state <= CAL_APPLY;
            end
          end

          CAL_APPLY: begin
            if (word_valid) begin
              wait_count <= wait_count + 1'b1;
              if (wait_count == 16'(PIPE_WORDS - 1)) begin
                for (int s = 0; s < SLICERS; s++)
                  cal_count[s] <= '0;
                wait_count <= '0;
                state <= CAL_COUNT;
              end
            end
          end

          CAL_COUNT: begin
            if (word_valid) begin
              for (int s = 0; s < SLICERS; s++)
                cal_count[s] <= cal_count[s] + 5'(ones[s]);
              wait_count <= wait_count + 1'b1;
              if (wait_count == 16'(CAL_WORDS - 1)) begin
                wait_count <= '0;
                state <= CAL_UPDATE;
              end
            end
          end

          CAL_UPDATE: begin
            for (int s = 0; s < SLICERS; s++) begin
              if (cal_round == 4'd0) begin
                cal_end_count[s] <= cal_count[s];
              end else if (cal_round == 4'd1) begin
                cal_failed[s]     <= ((2*cal_end_count[s] >= CAL_WORDS*8) == (2*cal_count[s] >= CAL_WORDS*8));
                cal_low[s]        <= -8'sd63;
                cal_high[s]       <= 8'sd63;
                cal_low_count[s]  <= cal_end_count[s];
                cal_high_count[s] <= cal_count[s];
              end else if (cal_busy[s]) begin
                if ((2*cal_count[s] >= CAL_WORDS*8) == (2*cal_low_count[s] >= CAL_WORDS*8)) begin
                  cal_low[s]       <= cal_position[s];
                  cal_low_count[s] <= cal_count[s];
                end else begin
                  cal_high[s]       <= cal_position[s];
                  cal_high_count[s] <= cal_count[s];
                end
              end
            end
            state <= CAL_NEXT;
          end

          CAL_NEXT: begin
            if (cal_round == 4'd0) begin
              for (int s = 0; s < SLICERS; s++) begin
                cal_position[s] <= 8'sd63;
                work_trim[s]    <= trim_word(8'sd63);
              end
              cal_round <= 4'd1;
              state <= CAL_APPLY;
            end else begin
              logic [SLICERS-1:0] busy;
              for (int s = 0; s < SLICERS; s++) begin
                logic signed [7:0] middle;
                busy[s] = !cal_failed[s] && (cal_high[s] - cal_low[s] > 8'sd1);
                middle = (cal_low[s] + cal_high[s]) >>> 1;
                cal_position[s] <= busy[s] ? middle : cal_low[s];
                work_trim[s]    <= trim_word(busy[s] ? middle : cal_low[s]);
              end
              cal_busy  <= busy;
              cal_round <= cal_round + 1'b1;
              if (busy == '0 || cal_round == 4'd15) begin
                wait_count <= '0;
                state <= CAL_FINISH;
              end else begin
                state <= CAL_APPLY;
              end
            end
          end

          CAL_FINISH: begin
            if (wait_count == '0) begin
              for (int s = 0; s < SLICERS; s++) begin
                logic [4:0] low_distance, high_distance;
                low_distance  = (cal_low_count[s] >= 5'(CAL_WORDS*4)) ? cal_low_count[s] - 5'(CAL_WORDS*4)
                                                                      : 5'(CAL_WORDS*4) - cal_low_count[s];
                high_distance = (cal_high_count[s] >= 5'(CAL_WORDS*4)) ? cal_high_count[s] - 5'(CAL_WORDS*4)
                                                                       : 5'(CAL_WORDS*4) - cal_high_count[s];
                if (cal_failed[s])
                  work_trim[s] <= 7'd0;
                else if (low_distance < high_distance)
                  work_trim[s] <= trim_word(cal_low[s]);
                else
                  work_trim[s] <= trim_word(cal_high[s]);
              end
              for (int p = 0; p < PAIRS; p++)
                work_vref[p] <= start_vref[p];
              cal <= 1'b0;
            end
            wait_count <= wait_count + 1'b1;
            if (wait_count == 16'(SETTLE_CYCLES)) begin
              enter_step(3'd2);
              search_index <= '0;
              has_window   <= '0;
              begin_measure(7'd0, SEARCH_STORE);
            end
          end

          // JOINT SEARCH
          SEARCH_STORE: begin
            for (int lane = 0; lane < LANES; lane++) begin
              lane_min[32'(search_index)*LANES + lane] <= lane_min_now[lane];
              if (lane_min_now[lane] >= 7'(MIN_WINDOW))
                has_window[lane] <= 1'b1;
            end
            if (search_index == 7'(DELAYS - 1)) begin
              search_index <= '0;
              best_value   <= '0;
              state <= CHOOSE_VALUE;
            end else begin
              search_index <= search_index + 1'b1;
              begin_measure(7'(32'(search_index + 1'b1) * DELAY_STEP), SEARCH_STORE);
            end
          end

          CHOOSE_VALUE: begin
            delay_value[search_index] <= value_now;
            if (value_now > best_value)
              best_value <= value_now;
            if (search_index == 7'(DELAYS - 1)) begin
              search_index <= '0;
              run_length   <= '0;
              best_length  <= '0;
              best_start   <= '0;
              state <= CHOOSE_RUN;
            end else begin
              search_index <= search_index + 1'b1;
            end
          end

          // Ties go to the middle of the longest run of delays that reach the best value, so a
          // flat top never lands on one of its ends. A window measured with noise moves by a code
          // from run to run, so windows within TIE_CODES of the best tie.
          CHOOSE_RUN: begin
            if (delay_value[search_index] + 7'(TIE_CODES) >= best_value
                && delay_value[search_index] >= 7'(MIN_WINDOW)) begin
              if (run_length == '0)
                run_start <= search_index;
              run_length <= run_length + 1'b1;
              if (run_length + 1'b1 > best_length) begin
                best_length <= run_length + 1'b1;
                best_start  <= (run_length == '0) ? search_index : run_start;
              end
            end else begin
              run_length <= '0;
            end
            if (search_index == 7'(DELAYS - 1))
              state <= CHOOSE_DONE;
            else
              search_index <= search_index + 1'b1;
          end

          CHOOSE_DONE: begin
            logic [6:0] chosen;
            chosen = best_start + (best_length - 1'b1) / 2;
            if (best_value < 7'(MIN_WINDOW)) begin
              search_failed <= 1'b1;
              best_dly <= 7'd64;
              begin_measure(7'd64, CENTRE_SET);
            end else begin
              best_dly <= 7'(32'(chosen) * DELAY_STEP);
              begin_measure(7'(32'(chosen) * DELAY_STEP), CENTRE_SET);
            end
          end

          CENTRE_SET: begin
            set_centres();
            if (step == 3'd2) begin
              enter_step(3'd3);
              skew_iterations <= '0;
              wait_count <= '0;
              if (search_failed || lane_good == '0) begin
                skew_failed <= 1'b1;
                state <= SKEW_CENTRE;
              end else begin
                state <= SKEW_SETTLE;
              end
            end else begin
              work_dly <= best_dly;
              enter_step(3'd4);
              confirm_count <= '0;
              state <= FRAME_WAIT;
            end
          end

          // SKEW
          SKEW_SETTLE: begin
            work_dly <= best_dly;
            if (word_valid) begin
              wait_count <= wait_count + 1'b1;
              if (wait_count == 16'(PIPE_WORDS - 1)) begin
                wait_count <= '0;
                state <= SKEW_SEED;
              end
            end
          end

          SKEW_SEED: begin
            if (word_valid) begin
              lane_locked <= '1;
              state <= SKEW_LOCK;
            end
          end

          SKEW_LOCK: begin
            if (word_valid) begin
              logic [LANES-1:0] locked_now;
              locked_now = lane_locked;
              for (int lane = 0; lane < LANES; lane++)
                if (received[lane] != expected[lane] || received_bubble[lane])
                  locked_now[lane] = 1'b0;
              lane_locked <= locked_now;
              wait_count <= wait_count + 1'b1;
              if (wait_count == 16'(LOCK_WORDS - 1) && (lane_good & ~locked_now) != '0) begin
                wait_count  <= '0;
                skew_failed <= 1'b1;
                state <= SKEW_CENTRE;
              end else if (wait_count == 16'(LOCK_WORDS - 1)) begin
                wait_count <= '0;
                edge_down  <= 1'b1;
                found_even <= 1'b0;
                found_odd  <= 1'b0;
                if (best_dly == 7'd0) begin
                  left_even  <= '0;
                  left_odd   <= '0;
                  edge_down  <= 1'b0;
                  work_dly   <= best_dly + 1'b1;
                end else begin
                  work_dly <= best_dly - 1'b1;
                end
                state <= SKEW_SKIP;
              end
            end
          end

          SKEW_SKIP: begin
            if (word_valid) begin
              wait_count <= wait_count + 1'b1;
              if (wait_count == 16'(PIPE_WORDS - 1)) begin
                wait_count <= '0;
                error_even <= '0;
                error_odd  <= '0;
                state <= SKEW_COUNT;
              end
            end
          end

          SKEW_COUNT: begin
            if (word_valid) begin
              error_even[0] <= error_even[0] | any_error_even;
              error_odd[0]  <= error_odd[0] | any_error_odd;
              wait_count <= wait_count + 1'b1;
              if (wait_count == 16'(COUNT_WORDS - 1)) begin
                wait_count <= '0;
                state <= SKEW_STEP;
              end
            end
          end

          SKEW_STEP: begin
            logic finished_even, finished_odd;
            finished_even = found_even;
            finished_odd  = found_odd;
            if (edge_down) begin
              if (!found_even && error_even[0]) begin
                left_even <= 9'(work_dly) + 9'sd1;
                finished_even = 1'b1;
              end else if (!found_even && work_dly == 7'd0) begin
                left_even <= '0;
                finished_even = 1'b1;
              end
              if (!found_odd && error_odd[0]) begin
                left_odd <= 9'(work_dly) + 9'sd1;
                finished_odd = 1'b1;
              end else if (!found_odd && work_dly == 7'd0) begin
                left_odd <= '0;
                finished_odd = 1'b1;
              end
            end else begin
              if (!found_even && error_even[0]) begin
                right_even <= 9'(work_dly) - 9'sd1;
                finished_even = 1'b1;
              end else if (!found_even && work_dly == 7'd127) begin
                right_even <= 9'sd127;
                finished_even = 1'b1;
              end
              if (!found_odd && error_odd[0]) begin
                right_odd <= 9'(work_dly) - 9'sd1;
                finished_odd = 1'b1;
              end else if (!found_odd && work_dly == 7'd127) begin
                right_odd <= 9'sd127;
                finished_odd = 1'b1;
              end
            end
            found_even <= finished_even;
            found_odd  <= finished_odd;

            if (finished_even && finished_odd) begin
              found_even <= 1'b0;
              found_odd  <= 1'b0;
              if (edge_down && best_dly != 7'd127) begin
                edge_down <= 1'b0;
                work_dly  <= best_dly + 1'b1;
                state <= SKEW_SKIP;
              end else if (edge_down) begin
                right_even <= 9'sd127;
                right_odd  <= 9'sd127;
                state <= SKEW_DECIDE;
              end else begin
                state <= SKEW_DECIDE;
              end
            end else begin
              work_dly <= edge_down ? work_dly - 1'b1 : work_dly + 1'b1;
              state <= SKEW_SKIP;
            end
          end

          // The odd slicers sit later than the even ones by the ck_odd spacing, so a larger skew
          // code moves their best delay down.
          SKEW_DECIDE: begin
            logic signed [9:0] difference;
            difference = (10'(left_odd) + 10'(right_odd)) - (10'(left_even) + 10'(right_even));
            work_dly <= best_dly;
            wait_count <= '0;
            if (difference <= 10'sd2 && difference >= -10'sd2) begin
              state <= SKEW_CENTRE;
            end else if (skew_iterations == 6'd32 || (difference > 0 && work_skew == 5'd31)
                         || (difference < 0 && work_skew == 5'd0)) begin
              skew_failed <= 1'b1;
              state <= SKEW_CENTRE;
            end else begin
              work_skew <= (difference > 0) ? work_skew + 1'b1 : work_skew - 1'b1;
              skew_iterations <= skew_iterations + 1'b1;
              state <= SKEW_SETTLE;
            end
          end

          SKEW_CENTRE: begin
            begin_measure(best_dly, CENTRE_SET);
          end

          // FRAMING
          FRAME_WAIT: begin
            confirm_count <= confirm_count + 1;
            if (confirm) begin
              slip_try   <= '0;
              work_slip  <= '0;
              frame_pass <= '0;
              wait_count <= '0;
              state <= FRAME_SKIP;
            end
          end

          FRAME_SKIP: begin
            work_slip <= slip_try[3:0];
            if (word_valid) begin
              wait_count <= wait_count + 1'b1;
              if (wait_count == 16'(PIPE_WORDS - 1)) begin
                wait_count    <= '0;
                checker_clear <= 1'b1;
                frame_bubble  <= '0;
                for (int lane = 0; lane < LANES; lane++)
                  marker_count[lane] <= '0;
                state <= FRAME_OBSERVE;
              end
            end
          end

          FRAME_OBSERVE: begin
            if (word_valid && !checker_clear) begin
              for (int lane = 0; lane < LANES; lane++)
                if (marker_seen[lane] && marker_count[lane] != 2'd3)
                  marker_count[lane] <= marker_count[lane] + 1'b1;
              frame_bubble <= frame_bubble | bubble_seen;
              wait_count <= wait_count + 1'b1;
              if (wait_count == 16'(FRAME_WORDS - 1)) begin
                wait_count <= '0;
                state <= FRAME_DECIDE;
              end
            end
          end

          FRAME_DECIDE: begin
            logic pass;
            pass = 1'b1;
            for (int lane = 0; lane < LANES; lane++) begin
              if (frame_lane[lane]) begin
                if (marker_count[lane] < 2'(MIN_MARKERS) || frame_bubble[lane])
                  pass = 1'b0;
                if (lane < DATA_LANES && (!checker_locked[lane] || checker_errors[lane*16 +: 16] != '0))
                  pass = 1'b0;
              end
            end
            frame_pass[slip_try[3:0]] <= pass;
            if (slip_try == 5'd15) begin
              state <= FRAME_CHOOSE;
            end else begin
              slip_try <= slip_try + 1'b1;
              state <= FRAME_SKIP;
            end
          end

          // Exactly one slip may pass: the marker sits at symbol 0 for one slip only, and a
          // second pass means the marker was not seen at all.
          FRAME_CHOOSE: begin
            logic [4:0] passes;
            logic [3:0] first;
            passes = '0;
            first  = '0;
            for (int s = 15; s >= 0; s--) begin
              if (frame_pass[s]) begin
                passes = passes + 1'b1;
                first  = 4'(s);
              end
            end
            if (passes == 5'd1 && frame_lane != '0) begin
              work_slip <= first;
              no_frame  <= 1'b0;
              framed    <= 1'b1;
            end else begin
              work_slip <= '0;
              no_frame  <= 1'b1;
            end
            state <= FINISH;
          end

          FINISH: begin
            checker_clear <= 1'b1;
            drive   <= 1'b0;
            trained <= 1'b1;
            done    <= !no_frame && !search_failed && !skew_failed && !(|cal_failed) && (&has_window);
            step    <= '0;
            state   <= IDLE;
          end

          // MEASUREMENT AT ONE DELAY: relock at the start thresholds, then scan every threshold up
          // from its start code and down from below it, even and odd slicers judged apart.
          MEASURE_SETTLE: begin
            wait_count <= wait_count + 1'b1;
            if (wait_count == 16'(SETTLE_CYCLES))
              state <= MEASURE_SEED;
          end

          MEASURE_SEED: begin
            if (word_valid) begin
              lane_locked <= '1;
              wait_count  <= '0;
              state <= MEASURE_LOCK;
            end
          end

          MEASURE_LOCK: begin
            if (word_valid) begin
              logic [LANES-1:0] locked_now;
              locked_now = lane_locked;
              for (int lane = 0; lane < LANES; lane++)
                if (received[lane] != expected[lane] || received_bubble[lane])
                  locked_now[lane] = 1'b0;
              lane_locked <= locked_now;
              wait_count <= wait_count + 1'b1;
              if (wait_count == 16'(LOCK_WORDS - 1)) begin
                wait_count <= '0;
                scan_up    <= 1'b1;
                for (int p = 0; p < PAIRS; p++) begin
                  done_even[p] <= !locked_now[p / 3];
                  done_odd[p]  <= !locked_now[p / 3];
                  low_even[p]  <= 9'sd127;
                  low_odd[p]   <= 9'sd127;
                  high_even[p] <= -9'sd1;
                  high_odd[p]  <= -9'sd1;
                  scan_code[p] <= start_vref[p];
                  work_vref[p] <= start_vref[p];
                end
                state <= MEASURE_SKIP;
              end
            end
          end

          MEASURE_SKIP: begin
            if (word_valid) begin
              wait_count <= wait_count + 1'b1;
              if (wait_count == 16'(PIPE_WORDS - 1)) begin
                wait_count <= '0;
                error_even <= '0;
                error_odd  <= '0;
                state <= MEASURE_COUNT;
              end
            end
          end

          MEASURE_COUNT: begin
            if (word_valid) begin
              for (int p = 0; p < PAIRS; p++) begin
                if (mismatch[(p / 3)*6 + p % 3])
                  error_even[p] <= 1'b1;
                if (mismatch[(p / 3)*6 + 3 + p % 3])
                  error_odd[p] <= 1'b1;
              end
              wait_count <= wait_count + 1'b1;
              if (wait_count == 16'(COUNT_WORDS - 1)) begin
                wait_count <= '0;
                state <= MEASURE_STEP;
              end
            end
          end

          MEASURE_STEP: begin
            logic [PAIRS-1:0] next_even, next_odd;
            next_even = done_even;
            next_odd  = done_odd;
            for (int p = 0; p < PAIRS; p++) begin
              logic signed [8:0] code;
              code = 9'(scan_code[p]);
              if (scan_up) begin
                if (!done_even[p] && (error_even[p] || scan_code[p] == 7'd127)) begin
                  high_even[p] <= error_even[p] ? code - 9'sd1 : code;
                  next_even[p] = 1'b1;
                end
                if (!done_odd[p] && (error_odd[p] || scan_code[p] == 7'd127)) begin
                  high_odd[p] <= error_odd[p] ? code - 9'sd1 : code;
                  next_odd[p] = 1'b1;
                end
              end else begin
                if (!done_even[p] && (error_even[p] || scan_code[p] == 7'd0)) begin
                  low_even[p] <= error_even[p] ? code + 9'sd1 : code;
                  next_even[p] = 1'b1;
                end
                if (!done_odd[p] && (error_odd[p] || scan_code[p] == 7'd0)) begin
                  low_odd[p] <= error_odd[p] ? code + 9'sd1 : code;
                  next_odd[p] = 1'b1;
                end
              end
            end

            if ((&next_even) && (&next_odd)) begin
              if (scan_up) begin
                // down from just below the start code, or nothing below code 0
                scan_up <= 1'b0;
                for (int p = 0; p < PAIRS; p++) begin
                  logic locked_pair;
                  locked_pair = lane_locked[p / 3];
                  if (start_vref[p] == 7'd0) begin
                    done_even[p] <= 1'b1;
                    done_odd[p]  <= 1'b1;
                    low_even[p]  <= '0;
                    low_odd[p]   <= '0;
                  end else begin
                    done_even[p] <= !locked_pair;
                    done_odd[p]  <= !locked_pair;
                    scan_code[p] <= start_vref[p] - 1'b1;
                    work_vref[p] <= start_vref[p] - 1'b1;
                  end
                end
                state <= MEASURE_SKIP;
              end else begin
                for (int p = 0; p < PAIRS; p++)
                  work_vref[p] <= start_vref[p];
                state <= measure_return;
              end
            end else begin
              for (int p = 0; p < PAIRS; p++) begin
                if (!(next_even[p] && next_odd[p])) begin
                  scan_code[p] <= scan_up ? scan_code[p] + 1'b1 : scan_code[p] - 1'b1;
                  work_vref[p] <= scan_up ? scan_code[p] + 1'b1 : scan_code[p] - 1'b1;
                end
              end
              done_even <= next_even;
              done_odd  <= next_odd;
              state <= MEASURE_SKIP;
            end
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule
