// eTI-MTA encoder for one four-symbol group of a lane.

`timescale 1ns / 1ps

module eti_mta_enc (
  input  logic [1:0] s1,  // data symbols {msb, lsb}, S1 sent first
  input  logic [1:0] s2,
  input  logic [1:0] s3,
  input  logic [1:0] s4,
  output logic [1:0] c1,  // coded symbols
  output logic [1:0] c2,
  output logic [1:0] c3,
  output logic [1:0] c4,
  output logic       f2,
  output logic       f4
);

  logic inject;

  // MTA on even positions
  assign f2 = s2[1] ~^ s2[0];
  assign f4 = s4[1] ~^ s4[0];

  // transition injection between middle odd symbols
  assign inject = (s1[1] ^ s1[0]) & (s3[1] ^ s3[0]);

  assign c1 = s1;
  assign c2 = {s2[1] ^ inject, s2[0] ^ f2};
  assign c3 = s3;
  assign c4 = {s4[1], s4[0] ^ f4};

endmodule
