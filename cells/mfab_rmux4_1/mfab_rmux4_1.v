// Model of mfab_rmux4_1, written by char/verilog.tcl from build/lib/mfab_tt.lib.
`timescale 1ns / 1ps
`celldefine
module mfab_rmux4_1 (A0, A1, A2, A3, S0, S1, S2, S3, Y);
  input A0;
  input A1;
  input A2;
  input A3;
  input S0;
  input S1;
  input S2;
  input S3;
  output Y;

  assign Y = (A0&S0)|(A1&S1)|(A2&S2)|(A3&S3);

  // middle entries of cell_rise and cell_fall, at slew 0.12 ns and load 0.015 pF
  specify
    (A0 => Y) = (0.197064, 0.19069);
    (A1 => Y) = (0.195109, 0.189594);
    (A2 => Y) = (0.197842, 0.192686);
    (A3 => Y) = (0.197063, 0.19069);
    (S0 => Y) = (0.229306, 0.212761);
    (S1 => Y) = (0.229306, 0.212749);
    (S2 => Y) = (0.229604, 0.212964);
    (S3 => Y) = (0.229604, 0.212964);
  endspecify
endmodule
`endcelldefine
