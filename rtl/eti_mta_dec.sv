// eTI-MTA decoder for one framed four-symbol group of a lane.

`timescale 1ns / 1ps

module eti_mta_dec (
  input  logic [1:0] c1,  // coded symbols {msb, lsb}, S1 received first
  input  logic [1:0] c2,
  input  logic [1:0] c3,
  input  logic [1:0] c4,
  input  logic       f2,
  input  logic       f4,
  output logic [1:0] s1,  // data symbols
  output logic [1:0] s2,
  output logic [1:0] s3,
  output logic [1:0] s4
);

  logic injected;

  // After MTA an even symbol is always a middle level, so an outer S2 can only come from injection.
  assign injected = c2[1] ~^ c2[0];

  assign s1 = c1;
  assign s2 = {c2[1] ^ injected, c2[0] ^ f2};
  assign s3 = c3;
  assign s4 = {c4[1], c4[0] ^ f4};

endmodule
