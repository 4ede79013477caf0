// Routing slice of 16 muxes in mfab cells, configured frame by frame, with flip-flops on eight mux outputs, written by block/write_slice.tcl.
module mfab_slice (clk, cfg_d0, cfg_d1, cfg_d2, cfg_d3, cfg_strobe, cfg_mode, in, out);
  input clk, cfg_d0, cfg_d1, cfg_d2, cfg_d3, cfg_mode;
  input [15:0] cfg_strobe;
  input [15:0] in;
  output [15:0] out;

  wire [7:0] y;
  wire ma, mb;
  wire [15:0] s0, s1, s2, s3;

  // MA, MB and every S0 take their latches' QN, so a cleared configuration selects A0 and sets mode 11
  mfab_cfglat_1 mode_a (.D(cfg_d0), .G(cfg_mode), .Q(), .QN(ma));
  mfab_cfglat_1 mode_b (.D(cfg_d1), .G(cfg_mode), .Q(), .QN(mb));

  // mux 0, written by cfg_strobe[0]
  mfab_cfglat_1 select0_0 (.D(cfg_d0), .G(cfg_strobe[0]), .Q(), .QN(s0[0]));
  mfab_cfglat_1 select0_1 (.D(cfg_d1), .G(cfg_strobe[0]), .Q(s1[0]), .QN());
  mfab_cfglat_1 select0_2 (.D(cfg_d2), .G(cfg_strobe[0]), .Q(s2[0]), .QN());
  mfab_cfglat_1 select0_3 (.D(cfg_d3), .G(cfg_strobe[0]), .Q(s3[0]), .QN());
  mfab_rmux4_1 route0 (.A0(in[0]), .A1(in[1]), .A2(in[8]), .A3(out[1]), .S0(s0[0]), .S1(s1[0]), .S2(s2[0]), .S3(s3[0]), .Y(y[0]));

  // mux 1, written by cfg_strobe[1]
  mfab_cfglat_1 select1_0 (.D(cfg_d0), .G(cfg_strobe[1]), .Q(), .QN(s0[1]));
  mfab_cfglat_1 select1_1 (.D(cfg_d1), .G(cfg_strobe[1]), .Q(s1[1]), .QN());
  mfab_cfglat_1 select1_2 (.D(cfg_d2), .G(cfg_strobe[1]), .Q(s2[1]), .QN());
  mfab_cfglat_1 select1_3 (.D(cfg_d3), .G(cfg_strobe[1]), .Q(s3[1]), .QN());
  mfab_rmux4_1 route1 (.A0(in[1]), .A1(in[2]), .A2(in[9]), .A3(out[2]), .S0(s0[1]), .S1(s1[1]), .S2(s2[1]), .S3(s3[1]), .Y(y[1]));

  // mux 2, written by cfg_strobe[2]
  mfab_cfglat_1 select2_0 (.D(cfg_d0), .G(cfg_strobe[2]), .Q(), .QN(s0[2]));
  mfab_cfglat_1 select2_1 (.D(cfg_d1), .G(cfg_strobe[2]), .Q(s1[2]), .QN());
  mfab_cfglat_1 select2_2 (.D(cfg_d2), .G(cfg_strobe[2]), .Q(s2[2]), .QN());
  mfab_cfglat_1 select2_3 (.D(cfg_d3), .G(cfg_strobe[2]), .Q(s3[2]), .QN());
  mfab_rmux4_1 route2 (.A0(in[2]), .A1(in[3]), .A2(in[10]), .A3(out[3]), .S0(s0[2]), .S1(s1[2]), .S2(s2[2]), .S3(s3[2]), .Y(y[2]));

  // mux 3, written by cfg_strobe[3]
  mfab_cfglat_1 select3_0 (.D(cfg_d0), .G(cfg_strobe[3]), .Q(), .QN(s0[3]));
  mfab_cfglat_1 select3_1 (.D(cfg_d1), .G(cfg_strobe[3]), .Q(s1[3]), .QN());
  mfab_cfglat_1 select3_2 (.D(cfg_d2), .G(cfg_strobe[3]), .Q(s2[3]), .QN());
  mfab_cfglat_1 select3_3 (.D(cfg_d3), .G(cfg_strobe[3]), .Q(s3[3]), .QN());
  mfab_rmux4_1 route3 (.A0(in[3]), .A1(in[4]), .A2(in[11]), .A3(out[4]), .S0(s0[3]), .S1(s1[3]), .S2(s2[3]), .S3(s3[3]), .Y(y[3]));

  // mux 4, written by cfg_strobe[4]
  mfab_cfglat_1 select4_0 (.D(cfg_d0), .G(cfg_strobe[4]), .Q(), .QN(s0[4]));
  mfab_cfglat_1 select4_1 (.D(cfg_d1), .G(cfg_strobe[4]), .Q(s1[4]), .QN());
  mfab_cfglat_1 select4_2 (.D(cfg_d2), .G(cfg_strobe[4]), .Q(s2[4]), .QN());
  mfab_cfglat_1 select4_3 (.D(cfg_d3), .G(cfg_strobe[4]), .Q(s3[4]), .QN());
  mfab_rmux4_1 route4 (.A0(in[4]), .A1(in[5]), .A2(in[12]), .A3(out[5]), .S0(s0[4]), .S1(s1[4]), .S2(s2[4]), .S3(s3[4]), .Y(y[4]));

  // mux 5, written by cfg_strobe[5]
  mfab_cfglat_1 select5_0 (.D(cfg_d0), .G(cfg_strobe[5]), .Q(), .QN(s0[5]));
  mfab_cfglat_1 select5_1 (.D(cfg_d1), .G(cfg_strobe[5]), .Q(s1[5]), .QN());
  mfab_cfglat_1 select5_2 (.D(cfg_d2), .G(cfg_strobe[5]), .Q(s2[5]), .QN());
  mfab_cfglat_1 select5_3 (.D(cfg_d3), .G(cfg_strobe[5]), .Q(s3[5]), .QN());
  mfab_rmux4_1 route5 (.A0(in[5]), .A1(in[6]), .A2(in[13]), .A3(out[6]), .S0(s0[5]), .S1(s1[5]), .S2(s2[5]), .S3(s3[5]), .Y(y[5]));

  // mux 6, written by cfg_strobe[6]
  mfab_cfglat_1 select6_0 (.D(cfg_d0), .G(cfg_strobe[6]), .Q(), .QN(s0[6]));
  mfab_cfglat_1 select6_1 (.D(cfg_d1), .G(cfg_strobe[6]), .Q(s1[6]), .QN());
  mfab_cfglat_1 select6_2 (.D(cfg_d2), .G(cfg_strobe[6]), .Q(s2[6]), .QN());
  mfab_cfglat_1 select6_3 (.D(cfg_d3), .G(cfg_strobe[6]), .Q(s3[6]), .QN());
  mfab_rmux4_1 route6 (.A0(in[6]), .A1(in[7]), .A2(in[14]), .A3(out[7]), .S0(s0[6]), .S1(s1[6]), .S2(s2[6]), .S3(s3[6]), .Y(y[6]));

  // mux 7, written by cfg_strobe[7]
  mfab_cfglat_1 select7_0 (.D(cfg_d0), .G(cfg_strobe[7]), .Q(), .QN(s0[7]));
  mfab_cfglat_1 select7_1 (.D(cfg_d1), .G(cfg_strobe[7]), .Q(s1[7]), .QN());
  mfab_cfglat_1 select7_2 (.D(cfg_d2), .G(cfg_strobe[7]), .Q(s2[7]), .QN());
  mfab_cfglat_1 select7_3 (.D(cfg_d3), .G(cfg_strobe[7]), .Q(s3[7]), .QN());
  mfab_rmux4_1 route7 (.A0(in[7]), .A1(in[8]), .A2(in[15]), .A3(out[0]), .S0(s0[7]), .S1(s1[7]), .S2(s2[7]), .S3(s3[7]), .Y(y[7]));

  // mux 8, written by cfg_strobe[8]
  mfab_cfglat_1 select8_0 (.D(cfg_d0), .G(cfg_strobe[8]), .Q(), .QN(s0[8]));
  mfab_cfglat_1 select8_1 (.D(cfg_d1), .G(cfg_strobe[8]), .Q(s1[8]), .QN());
  mfab_cfglat_1 select8_2 (.D(cfg_d2), .G(cfg_strobe[8]), .Q(s2[8]), .QN());
  mfab_cfglat_1 select8_3 (.D(cfg_d3), .G(cfg_strobe[8]), .Q(s3[8]), .QN());
  mfab_rmux4_1 route8 (.A0(in[8]), .A1(in[9]), .A2(y[0]), .A3(out[3]), .S0(s0[8]), .S1(s1[8]), .S2(s2[8]), .S3(s3[8]), .Y(out[8]));

  // mux 9, written by cfg_strobe[9]
  mfab_cfglat_1 select9_0 (.D(cfg_d0), .G(cfg_strobe[9]), .Q(), .QN(s0[9]));
  mfab_cfglat_1 select9_1 (.D(cfg_d1), .G(cfg_strobe[9]), .Q(s1[9]), .QN());
  mfab_cfglat_1 select9_2 (.D(cfg_d2), .G(cfg_strobe[9]), .Q(s2[9]), .QN());
  mfab_cfglat_1 select9_3 (.D(cfg_d3), .G(cfg_strobe[9]), .Q(s3[9]), .QN());
  mfab_rmux4_1 route9 (.A0(in[9]), .A1(in[10]), .A2(y[1]), .A3(out[4]), .S0(s0[9]), .S1(s1[9]), .S2(s2[9]), .S3(s3[9]), .Y(out[9]));

  // mux 10, written by cfg_strobe[10]
  mfab_cfglat_1 select10_0 (.D(cfg_d0), .G(cfg_strobe[10]), .Q(), .QN(s0[10]));
  mfab_cfglat_1 select10_1 (.D(cfg_d1), .G(cfg_strobe[10]), .Q(s1[10]), .QN());
  mfab_cfglat_1 select10_2 (.D(cfg_d2), .G(cfg_strobe[10]), .Q(s2[10]), .QN());
  mfab_cfglat_1 select10_3 (.D(cfg_d3), .G(cfg_strobe[10]), .Q(s3[10]), .QN());
  mfab_rmux4_1 route10 (.A0(in[10]), .A1(in[11]), .A2(y[2]), .A3(out[5]), .S0(s0[10]), .S1(s1[10]), .S2(s2[10]), .S3(s3[10]), .Y(out[10]));

  // mux 11, written by cfg_strobe[11]
  mfab_cfglat_1 select11_0 (.D(cfg_d0), .G(cfg_strobe[11]), .Q(), .QN(s0[11]));
  mfab_cfglat_1 select11_1 (.D(cfg_d1), .G(cfg_strobe[11]), .Q(s1[11]), .QN());
  mfab_cfglat_1 select11_2 (.D(cfg_d2), .G(cfg_strobe[11]), .Q(s2[11]), .QN());
  mfab_cfglat_1 select11_3 (.D(cfg_d3), .G(cfg_strobe[11]), .Q(s3[11]), .QN());
  mfab_rmux4_1 route11 (.A0(in[11]), .A1(in[12]), .A2(y[3]), .A3(out[6]), .S0(s0[11]), .S1(s1[11]), .S2(s2[11]), .S3(s3[11]), .Y(out[11]));

  // mux 12, written by cfg_strobe[12]
  mfab_cfglat_1 select12_0 (.D(cfg_d0), .G(cfg_strobe[12]), .Q(), .QN(s0[12]));
  mfab_cfglat_1 select12_1 (.D(cfg_d1), .G(cfg_strobe[12]), .Q(s1[12]), .QN());
  mfab_cfglat_1 select12_2 (.D(cfg_d2), .G(cfg_strobe[12]), .Q(s2[12]), .QN());
  mfab_cfglat_1 select12_3 (.D(cfg_d3), .G(cfg_strobe[12]), .Q(s3[12]), .QN());
  mfab_rmux4_1 route12 (.A0(in[12]), .A1(in[13]), .A2(y[4]), .A3(out[7]), .S0(s0[12]), .S1(s1[12]), .S2(s2[12]), .S3(s3[12]), .Y(out[12]));

  // mux 13, written by cfg_strobe[13]
  mfab_cfglat_1 select13_0 (.D(cfg_d0), .G(cfg_strobe[13]), .Q(), .QN(s0[13]));
  mfab_cfglat_1 select13_1 (.D(cfg_d1), .G(cfg_strobe[13]), .Q(s1[13]), .QN());
  mfab_cfglat_1 select13_2 (.D(cfg_d2), .G(cfg_strobe[13]), .Q(s2[13]), .QN());
  mfab_cfglat_1 select13_3 (.D(cfg_d3), .G(cfg_strobe[13]), .Q(s3[13]), .QN());
  mfab_rmux4_1 route13 (.A0(in[13]), .A1(in[14]), .A2(y[5]), .A3(out[0]), .S0(s0[13]), .S1(s1[13]), .S2(s2[13]), .S3(s3[13]), .Y(out[13]));

  // mux 14, written by cfg_strobe[14]
  mfab_cfglat_1 select14_0 (.D(cfg_d0), .G(cfg_strobe[14]), .Q(), .QN(s0[14]));
  mfab_cfglat_1 select14_1 (.D(cfg_d1), .G(cfg_strobe[14]), .Q(s1[14]), .QN());
  mfab_cfglat_1 select14_2 (.D(cfg_d2), .G(cfg_strobe[14]), .Q(s2[14]), .QN());
  mfab_cfglat_1 select14_3 (.D(cfg_d3), .G(cfg_strobe[14]), .Q(s3[14]), .QN());
  mfab_rmux4_1 route14 (.A0(in[14]), .A1(in[15]), .A2(y[6]), .A3(out[1]), .S0(s0[14]), .S1(s1[14]), .S2(s2[14]), .S3(s3[14]), .Y(out[14]));

  // mux 15, written by cfg_strobe[15]
  mfab_cfglat_1 select15_0 (.D(cfg_d0), .G(cfg_strobe[15]), .Q(), .QN(s0[15]));
  mfab_cfglat_1 select15_1 (.D(cfg_d1), .G(cfg_strobe[15]), .Q(s1[15]), .QN());
  mfab_cfglat_1 select15_2 (.D(cfg_d2), .G(cfg_strobe[15]), .Q(s2[15]), .QN());
  mfab_cfglat_1 select15_3 (.D(cfg_d3), .G(cfg_strobe[15]), .Q(s3[15]), .QN());
  mfab_rmux4_1 route15 (.A0(in[15]), .A1(in[0]), .A2(y[7]), .A3(out[2]), .S0(s0[15]), .S1(s1[15]), .S2(s2[15]), .S3(s3[15]), .Y(out[15]));

  // clock of the flip-flops through two inverters
  wire clk_n, clk_stages;
  mfab_inv_1 clock_a (.A(clk), .Y(clk_n));
  mfab_inv_1 clock_b (.A(clk_n), .Y(clk_stages));

  // flip-flops on the first eight mux outputs
  mfab_mmff_1 stage0 (.D(y[0]), .CLK(clk_stages), .MA(ma), .MB(mb), .Q(out[0]));
  mfab_mmff_1 stage1 (.D(y[1]), .CLK(clk_stages), .MA(ma), .MB(mb), .Q(out[1]));
  mfab_mmff_1 stage2 (.D(y[2]), .CLK(clk_stages), .MA(ma), .MB(mb), .Q(out[2]));
  mfab_mmff_1 stage3 (.D(y[3]), .CLK(clk_stages), .MA(ma), .MB(mb), .Q(out[3]));
  mfab_mmff_1 stage4 (.D(y[4]), .CLK(clk_stages), .MA(ma), .MB(mb), .Q(out[4]));
  mfab_mmff_1 stage5 (.D(y[5]), .CLK(clk_stages), .MA(ma), .MB(mb), .Q(out[5]));
  mfab_mmff_1 stage6 (.D(y[6]), .CLK(clk_stages), .MA(ma), .MB(mb), .Q(out[6]));
  mfab_mmff_1 stage7 (.D(y[7]), .CLK(clk_stages), .MA(ma), .MB(mb), .Q(out[7]));
endmodule
