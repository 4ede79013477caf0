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
    if (!MA) (posedge CLK => (Q : D)) = (0.379992, 0.359372);
    if (!MB) (negedge CLK => (Q : D)) = (0.524363, 0.505425);
    $setuphold(posedge CLK &&& ~MA, posedge D, -0.122771, 0.399833);
    $setuphold(posedge CLK &&& ~MA, negedge D, -0.0495593, 0.416838);
    $setuphold(negedge CLK &&& ~MB, posedge D, -0.300532, 0.55456);
    $setuphold(negedge CLK &&& ~MB, negedge D, -0.224782, 0.571874);
    $width(posedge CLK, 0.245756);
    $width(negedge CLK, 0.291168);
  endspecify
endmodule
`endcelldefine
