// Routing slice of 16 muxes in the kit's cells, configured frame by frame, with flip-flops on eight mux outputs, written by block/write_slice.tcl.
module kit_slice (clk, cfg_d0, cfg_d1, cfg_d2, cfg_d3, cfg_strobe, cfg_mode, in, out);
  input clk, cfg_d0, cfg_d1, cfg_d2, cfg_d3, cfg_mode;
  input [15:0] cfg_strobe;
  input [15:0] in;
  output [15:0] out;

  wire [7:0] y;
  wire [15:0] b0, b1;
  wire high;

  sg13g2_tiehi tie (.L_HI(high));

  // mux 0, written by cfg_strobe[0]
  sg13g2_dlhq_1 select0_0 (.D(cfg_d0), .GATE(cfg_strobe[0]), .Q(b0[0]));
  sg13g2_dlhq_1 select0_1 (.D(cfg_d1), .GATE(cfg_strobe[0]), .Q(b1[0]));
  sg13g2_mux4_1 route0 (.A0(in[0]), .A1(in[1]), .A2(in[8]), .A3(out[1]), .S0(b0[0]), .S1(b1[0]), .X(y[0]));

  // mux 1, written by cfg_strobe[1]
  sg13g2_dlhq_1 select1_0 (.D(cfg_d0), .GATE(cfg_strobe[1]), .Q(b0[1]));
  sg13g2_dlhq_1 select1_1 (.D(cfg_d1), .GATE(cfg_strobe[1]), .Q(b1[1]));
  sg13g2_mux4_1 route1 (.A0(in[1]), .A1(in[2]), .A2(in[9]), .A3(out[2]), .S0(b0[1]), .S1(b1[1]), .X(y[1]));

  // mux 2, written by cfg_strobe[2]
  sg13g2_dlhq_1 select2_0 (.D(cfg_d0), .GATE(cfg_strobe[2]), .Q(b0[2]));
  sg13g2_dlhq_1 select2_1 (.D(cfg_d1), .GATE(cfg_strobe[2]), .Q(b1[2]));
  sg13g2_mux4_1 route2 (.A0(in[2]), .A1(in[3]), .A2(in[10]), .A3(out[3]), .S0(b0[2]), .S1(b1[2]), .X(y[2]));

  // mux 3, written by cfg_strobe[3]
  sg13g2_dlhq_1 select3_0 (.D(cfg_d0), .GATE(cfg_strobe[3]), .Q(b0[3]));
  sg13g2_dlhq_1 select3_1 (.D(cfg_d1), .GATE(cfg_strobe[3]), .Q(b1[3]));
  sg13g2_mux4_1 route3 (.A0(in[3]), .A1(in[4]), .A2(in[11]), .A3(out[4]), .S0(b0[3]), .S1(b1[3]), .X(y[3]));

  // mux 4, written by cfg_strobe[4]
  sg13g2_dlhq_1 select4_0 (.D(cfg_d0), .GATE(cfg_strobe[4]), .Q(b0[4]));
  sg13g2_dlhq_1 select4_1 (.D(cfg_d1), .GATE(cfg_strobe[4]), .Q(b1[4]));
  sg13g2_mux4_1 route4 (.A0(in[4]), .A1(in[5]), .A2(in[12]), .A3(out[5]), .S0(b0[4]), .S1(b1[4]), .X(y[4]));

  // mux 5, written by cfg_strobe[5]
  sg13g2_dlhq_1 select5_0 (.D(cfg_d0), .GATE(cfg_strobe[5]), .Q(b0[5]));
  sg13g2_dlhq_1 select5_1 (.D(cfg_d1), .GATE(cfg_strobe[5]), .Q(b1[5]));
  sg13g2_mux4_1 route5 (.A0(in[5]), .A1(in[6]), .A2(in[13]), .A3(out[6]), .S0(b0[5]), .S1(b1[5]), .X(y[5]));

  // mux 6, written by cfg_strobe[6]
  sg13g2_dlhq_1 select6_0 (.D(cfg_d0), .GATE(cfg_strobe[6]), .Q(b0[6]));
  sg13g2_dlhq_1 select6_1 (.D(cfg_d1), .GATE(cfg_strobe[6]), .Q(b1[6]));
  sg13g2_mux4_1 route6 (.A0(in[6]), .A1(in[7]), .A2(in[14]), .A3(out[7]), .S0(b0[6]), .S1(b1[6]), .X(y[6]));

  // mux 7, written by cfg_strobe[7]
  sg13g2_dlhq_1 select7_0 (.D(cfg_d0), .GATE(cfg_strobe[7]), .Q(b0[7]));
  sg13g2_dlhq_1 select7_1 (.D(cfg_d1), .GATE(cfg_strobe[7]), .Q(b1[7]));
  sg13g2_mux4_1 route7 (.A0(in[7]), .A1(in[8]), .A2(in[15]), .A3(out[0]), .S0(b0[7]), .S1(b1[7]), .X(y[7]));

  // mux 8, written by cfg_strobe[8]
  sg13g2_dlhq_1 select8_0 (.D(cfg_d0), .GATE(cfg_strobe[8]), .Q(b0[8]));
  sg13g2_dlhq_1 select8_1 (.D(cfg_d1), .GATE(cfg_strobe[8]), .Q(b1[8]));
  sg13g2_mux4_1 route8 (.A0(in[8]), .A1(in[9]), .A2(y[0]), .A3(out[3]), .S0(b0[8]), .S1(b1[8]), .X(out[8]));

  // mux 9, written by cfg_strobe[9]
  sg13g2_dlhq_1 select9_0 (.D(cfg_d0), .GATE(cfg_strobe[9]), .Q(b0[9]));
  sg13g2_dlhq_1 select9_1 (.D(cfg_d1), .GATE(cfg_strobe[9]), .Q(b1[9]));
  sg13g2_mux4_1 route9 (.A0(in[9]), .A1(in[10]), .A2(y[1]), .A3(out[4]), .S0(b0[9]), .S1(b1[9]), .X(out[9]));

  // mux 10, written by cfg_strobe[10]
  sg13g2_dlhq_1 select10_0 (.D(cfg_d0), .GATE(cfg_strobe[10]), .Q(b0[10]));
  sg13g2_dlhq_1 select10_1 (.D(cfg_d1), .GATE(cfg_strobe[10]), .Q(b1[10]));
  sg13g2_mux4_1 route10 (.A0(in[10]), .A1(in[11]), .A2(y[2]), .A3(out[5]), .S0(b0[10]), .S1(b1[10]), .X(out[10]));

  // mux 11, written by cfg_strobe[11]
  sg13g2_dlhq_1 select11_0 (.D(cfg_d0), .GATE(cfg_strobe[11]), .Q(b0[11]));
  sg13g2_dlhq_1 select11_1 (.D(cfg_d1), .GATE(cfg_strobe[11]), .Q(b1[11]));
  sg13g2_mux4_1 route11 (.A0(in[11]), .A1(in[12]), .A2(y[3]), .A3(out[6]), .S0(b0[11]), .S1(b1[11]), .X(out[11]));

  // mux 12, written by cfg_strobe[12]
  sg13g2_dlhq_1 select12_0 (.D(cfg_d0), .GATE(cfg_strobe[12]), .Q(b0[12]));
  sg13g2_dlhq_1 select12_1 (.D(cfg_d1), .GATE(cfg_strobe[12]), .Q(b1[12]));
  sg13g2_mux4_1 route12 (.A0(in[12]), .A1(in[13]), .A2(y[4]), .A3(out[7]), .S0(b0[12]), .S1(b1[12]), .X(out[12]));

  // mux 13, written by cfg_strobe[13]
  sg13g2_dlhq_1 select13_0 (.D(cfg_d0), .GATE(cfg_strobe[13]), .Q(b0[13]));
  sg13g2_dlhq_1 select13_1 (.D(cfg_d1), .GATE(cfg_strobe[13]), .Q(b1[13]));
  sg13g2_mux4_1 route13 (.A0(in[13]), .A1(in[14]), .A2(y[5]), .A3(out[0]), .S0(b0[13]), .S1(b1[13]), .X(out[13]));

  // mux 14, written by cfg_strobe[14]
  sg13g2_dlhq_1 select14_0 (.D(cfg_d0), .GATE(cfg_strobe[14]), .Q(b0[14]));
  sg13g2_dlhq_1 select14_1 (.D(cfg_d1), .GATE(cfg_strobe[14]), .Q(b1[14]));
  sg13g2_mux4_1 route14 (.A0(in[14]), .A1(in[15]), .A2(y[6]), .A3(out[1]), .S0(b0[14]), .S1(b1[14]), .X(out[14]));

  // mux 15, written by cfg_strobe[15]
  sg13g2_dlhq_1 select15_0 (.D(cfg_d0), .GATE(cfg_strobe[15]), .Q(b0[15]));
  sg13g2_dlhq_1 select15_1 (.D(cfg_d1), .GATE(cfg_strobe[15]), .Q(b1[15]));
  sg13g2_mux4_1 route15 (.A0(in[15]), .A1(in[0]), .A2(y[7]), .A3(out[2]), .S0(b0[15]), .S1(b1[15]), .X(out[15]));

  // clock of the flip-flops through two inverters
  wire clk_n, clk_stages;
  sg13g2_inv_1 clock_a (.A(clk), .Y(clk_n));
  sg13g2_inv_1 clock_b (.A(clk_n), .Y(clk_stages));

  // flip-flops on the first eight mux outputs, never reset
  sg13g2_dfrbp_1 stage0 (.D(y[0]), .CLK(clk_stages), .RESET_B(high), .Q(out[0]), .Q_N());
  sg13g2_dfrbp_1 stage1 (.D(y[1]), .CLK(clk_stages), .RESET_B(high), .Q(out[1]), .Q_N());
  sg13g2_dfrbp_1 stage2 (.D(y[2]), .CLK(clk_stages), .RESET_B(high), .Q(out[2]), .Q_N());
  sg13g2_dfrbp_1 stage3 (.D(y[3]), .CLK(clk_stages), .RESET_B(high), .Q(out[3]), .Q_N());
  sg13g2_dfrbp_1 stage4 (.D(y[4]), .CLK(clk_stages), .RESET_B(high), .Q(out[4]), .Q_N());
  sg13g2_dfrbp_1 stage5 (.D(y[5]), .CLK(clk_stages), .RESET_B(high), .Q(out[5]), .Q_N());
  sg13g2_dfrbp_1 stage6 (.D(y[6]), .CLK(clk_stages), .RESET_B(high), .Q(out[6]), .Q_N());
  sg13g2_dfrbp_1 stage7 (.D(y[7]), .CLK(clk_stages), .RESET_B(high), .Q(out[7]), .Q_N());
endmodule
