// Model of mfab_cfglat_1, written by char/verilog.tcl from build/lib/mfab_tt.lib.
`timescale 1ns / 1ps
`celldefine
module mfab_cfglat_1 (D, G, Q, QN);
  input D;
  input G;
  output Q;
  output QN;

  reg IQ;
  always @(G or D) if (G) IQ = D;
  wire IQN = ~IQ;
  assign Q = IQ;
  assign QN = IQN;

  // middle entries of cell_rise and cell_fall, at slew 0.12 ns and load 0.015 pF
  // and of the 3 by 3 setup and hold tables
  specify
    (D => Q) = (0.21148, 0.199436);
    (posedge G => (Q : D)) = (0.251836, 0.21971);
    (D => QN) = (0.155059, 0.159115);
    (posedge G => (QN : D)) = (0.173738, 0.200106);
    $setuphold(negedge G, posedge D, 0.205424, -0.083125);
    $setuphold(negedge G, negedge D, 0.267413, -0.174375);
    $width(posedge G, 0.114325);
  endspecify
endmodule
`endcelldefine
