// Register chain of six mfab_mmff_1 with a routing mux in one stage, set by configuration latches.
module mfab_reg (d, clk, cfg_write, cfg_ma, cfg_mb, cfg_s0, cfg_s1, cfg_s2, cfg_s3, q);
  input d, clk, cfg_write, cfg_ma, cfg_mb, cfg_s0, cfg_s1, cfg_s2, cfg_s3;
  output q;

  wire ma, mb, sel0, sel1, sel2, sel3;
  wire q0, q1, q2, q3, q4, d1, d2, d3, d4, d5, late1, late2, late4, late5;

  // configuration, written while cfg_write is high; MA, MB and S0 take QN, so
  // a cleared configuration selects A0 and sets mode 11
  mfab_cfglat_1 mode_a (.D(cfg_ma), .G(cfg_write), .Q(), .QN(ma));
  mfab_cfglat_1 mode_b (.D(cfg_mb), .G(cfg_write), .Q(), .QN(mb));
  mfab_cfglat_1 select0 (.D(cfg_s0), .G(cfg_write), .Q(), .QN(sel0));
  mfab_cfglat_1 select1 (.D(cfg_s1), .G(cfg_write), .Q(sel1), .QN());
  mfab_cfglat_1 select2 (.D(cfg_s2), .G(cfg_write), .Q(sel2), .QN());
  mfab_cfglat_1 select3 (.D(cfg_s3), .G(cfg_write), .Q(sel3), .QN());

  // two inverters or the mux between stages, as the cell holds its data longer than its CLK-to-Q
  mfab_mmff_1 stage0 (.D(d), .CLK(clk), .MA(ma), .MB(mb), .Q(q0));
  mfab_inv_1 delay1a (.A(q0), .Y(late1));
  mfab_inv_1 delay1b (.A(late1), .Y(d1));
  mfab_mmff_1 stage1 (.D(d1), .CLK(clk), .MA(ma), .MB(mb), .Q(q1));
  mfab_inv_1 delay2a (.A(q1), .Y(late2));
  mfab_inv_1 delay2b (.A(late2), .Y(d2));
  mfab_mmff_1 stage2 (.D(d2), .CLK(clk), .MA(ma), .MB(mb), .Q(q2));
  mfab_rmux4_1 route3 (.A0(q2), .A1(d), .A2(q4), .A3(q0), .S0(sel0), .S1(sel1), .S2(sel2), .S3(sel3), .Y(d3));
  mfab_mmff_1 stage3 (.D(d3), .CLK(clk), .MA(ma), .MB(mb), .Q(q3));
  mfab_inv_1 delay4a (.A(q3), .Y(late4));
  mfab_inv_1 delay4b (.A(late4), .Y(d4));
  mfab_mmff_1 stage4 (.D(d4), .CLK(clk), .MA(ma), .MB(mb), .Q(q4));
  mfab_inv_1 delay5a (.A(q4), .Y(late5));
  mfab_inv_1 delay5b (.A(late5), .Y(d5));
  mfab_mmff_1 stage5 (.D(d5), .CLK(clk), .MA(ma), .MB(mb), .Q(q));
endmodule
