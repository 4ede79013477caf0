// Model of mfab_fill_1, written by char/verilog.tcl from build/lib/mfab_tt.lib.
`timescale 1ns / 1ps
`celldefine
module mfab_fill_1 (VDD, VSS);
  inout VDD;
  inout VSS;
endmodule
`endcelldefine
