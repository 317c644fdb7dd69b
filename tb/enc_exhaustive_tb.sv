// Exhaustive eTI-MTA bench over every group after every previous symbol.

`timescale 1ns / 1ps

module enc_exhaustive_tb;

  logic [1:0] previous_data;
  logic [1:0] previous_coded;
  logic [1:0] s1, s2, s3, s4;
  logic [1:0] c1, c2, c3, c4;
  logic [1:0] d1, d2, d3, d4;
  logic       f2, f4;
  logic [1:0] unused_c1, unused_c2, unused_c3;
  logic       unused_f2, unused_f4;
  logic [1:0] sequence_symbols [0:4];
  int         cases = 0;
  int         failures = 0;

  // The symbol before a group is S4 of the group before, so it is coded by its own encoder.
  eti_mta_enc previous_group (
    .s1(2'b00), .s2(2'b00), .s3(2'b00), .s4(previous_data),
    .c1(unused_c1), .c2(unused_c2), .c3(unused_c3), .c4(previous_coded),
    .f2(unused_f2), .f4(unused_f4)
  );

  eti_mta_enc encoder (
    .s1(s1), .s2(s2), .s3(s3), .s4(s4),
    .c1(c1), .c2(c2), .c3(c3), .c4(c4),
    .f2(f2), .f4(f4)
  );

  eti_mta_dec decoder (
    .c1(c1), .c2(c2), .c3(c3), .c4(c4),
    .f2(f2), .f4(f4),
    .s1(d1), .s2(d2), .s3(d3), .s4(d4)
  );

  function automatic bit full_step(logic [1:0] a, logic [1:0] b);
    return (a == 2'd0 && b == 2'd3) || (a == 2'd3 && b == 2'd0);
  endfunction

  initial begin
    for (int previous = 0; previous < 4; previous++) begin
      for (int group = 0; group < 256; group++) begin
        bit failed;

        previous_data = 2'(previous);
        {s1, s2, s3, s4} = 8'(group);
        #1;

        // no 0-3 step
        failed = 1'b0;
        sequence_symbols = '{previous_coded, c1, c2, c3, c4};
        for (int k = 0; k < 4; k++)
          if (full_step(sequence_symbols[k], sequence_symbols[k + 1]))
            failed = 1'b1;

        // exact round trip
        if ({d1, d2, d3, d4} !== {s1, s2, s3, s4})
          failed = 1'b1;

        if (failed) begin
          failures++;
          if (failures <= 10)
            $display("fail: previous %0d data %0d %0d %0d %0d coded %0d %0d %0d %0d flags %b%b decoded %0d %0d %0d %0d",
                     previous_coded, s1, s2, s3, s4, c1, c2, c3, c4, f2, f4, d1, d2, d3, d4);
        end
        cases++;
      end
    end

    $display("encoder_cases = %0d", cases);
    $display("failures = %0d", failures);
    if (failures != 0 || cases < 1024)
      $fatal(1, "encoder bench failed");
    $finish;
  end

endmodule
