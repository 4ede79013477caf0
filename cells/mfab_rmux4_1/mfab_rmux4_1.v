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
    (A0 => Y) = (0.197072, 0.190691);
    (A1 => Y) = (0.195138, 0.189595);
    (A2 => Y) = (0.197839, 0.192685);
    (A3 => Y) = (0.197069, 0.19068);
    (S0 => Y) = (0.229299, 0.212754);
    (S1 => Y) = (0.229316, 0.212744);
    (S2 => Y) = (0.229605, 0.212966);
    (S3 => Y) = (0.229605, 0.212949);
  endspecify
endmodule
`endcelldefine
