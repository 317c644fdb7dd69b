// Prints the training sequencer's step and codes at every core cycle where one of them changes.

`timescale 1ns / 1ps

module training_monitor #(
  parameter int LANES = 10
) (
  input logic                 core_clk,
  input logic                 drive,
  input logic [7:0]           status,
  input logic [LANES*21-1:0]  vref,
  input logic [6:0]           dly,
  input logic [4:0]           skew,
  input logic [3:0]           slip,
  input logic                 cal_busy,
  input logic [4:0]           cal_pair,
  input logic [13:0]          cal_trim
);

  longint cycle = 0;
  string  last = "";

  // step, waiting, drive, dly, skew, slip, lane 0 thresholds, calibration pair and trims
  always @(posedge core_clk) begin
    string line;
    cycle++;
    line = $sformatf("%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", status[6:4], status[7], drive,
                     dly, skew, slip, vref[6:0], vref[13:7], vref[20:14], cal_busy, cal_pair,
                     cal_trim[6:0], cal_trim[13:7]);
    if (line != last)
      $display("training_trace %0d %s", cycle, line);
    last = line;
  end

endmodule

bind train_seq training_monitor #(.LANES(LANES)) monitor (.*);
