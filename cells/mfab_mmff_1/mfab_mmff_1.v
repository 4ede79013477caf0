// Model of mfab_mmff_1, written by char/verilog.tcl from build/lib/mfab_tt.lib.
`timescale 1ns / 1ps
`celldefine
module mfab_mmff_1 (D, CLK, MA, MB, Q);
  input D;
  input CLK;
  input MA;
  input MB;
  output Q;

  reg IQ;
  always @(posedge CLK) if (!MA) IQ <= D;
  always @(negedge CLK) if (!MB) IQ <= D;
  assign Q = IQ;

  // middle entries of cell_rise and cell_fall, at slew 0.12 ns and load 0.01 pF
  // and of the 3 by 3 setup and hold tables
  specify
    if (!MA) (posedge CLK => (Q : D)) = (0.379953, 0.3594);
    if (!MB) (negedge CLK => (Q : D)) = (0.52429, 0.505304);
    $setuphold(posedge CLK &&& ~MA, posedge D, -0.123125, 0.4);
    $setuphold(posedge CLK &&& ~MA, negedge D, -0.049375, 0.416875);
    $setuphold(negedge CLK &&& ~MB, posedge D, -0.3, 0.554375);
    $setuphold(negedge CLK &&& ~MB, negedge D, -0.225, 0.571875);
    $width(posedge CLK, 0.243125);
    $width(negedge CLK, 0.28875);
  endspecify
endmodule
`endcelldefine
