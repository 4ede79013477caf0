// Model of mfab_tap, written by char/verilog.tcl from build/lib/mfab_tt.lib.
`timescale 1ns / 1ps
`celldefine
module mfab_tap (VDD, VSS);
  inout VDD;
  inout VSS;
endmodule
`endcelldefine
