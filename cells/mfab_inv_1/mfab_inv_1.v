// Model of mfab_inv_1, written by char/verilog.tcl from build/lib/mfab_tt.lib.
`timescale 1ns / 1ps
`celldefine
module mfab_inv_1 (A, Y);
  input A;
  output Y;

  assign Y = ~A;

  // middle entries of cell_rise and cell_fall, at slew 0.12 ns and load 0.015 pF
  specify
    (A => Y) = (0.104468, 0.0968839);
  endspecify
endmodule
`endcelldefine
