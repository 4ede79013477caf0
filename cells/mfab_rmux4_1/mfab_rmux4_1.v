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
    (A0 => Y) = (0.197147, 0.190723);
    (A1 => Y) = (0.195205, 0.18963);
    (A2 => Y) = (0.197924, 0.192732);
    (A3 => Y) = (0.197146, 0.190721);
    (S0 => Y) = (0.229291, 0.212767);
    (S1 => Y) = (0.229298, 0.212753);
    (S2 => Y) = (0.229582, 0.212971);
    (S3 => Y) = (0.22958, 0.212971);
  endspecify
endmodule
`endcelldefine
