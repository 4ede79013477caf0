// Register chain of six mfab_mmff_1 whose modes come from two mfab_inv_1.
module mfab_reg (d, clk, mode_a_n, mode_b_n, q);
  input d, clk, mode_a_n, mode_b_n;
  output q;

  wire ma, mb, q0, q1, q2, q3, q4, d1, d2, d3, d4, d5, late1, late2, late3, late4, late5;

  mfab_inv_1 mode_a (.A(mode_a_n), .Y(ma));
  mfab_inv_1 mode_b (.A(mode_b_n), .Y(mb));

  // two inverters between stages, as the cell holds its data longer than its CLK-to-Q
  mfab_mmff_1 stage0 (.D(d), .CLK(clk), .MA(ma), .MB(mb), .Q(q0));
  mfab_inv_1 delay1a (.A(q0), .Y(late1));
  mfab_inv_1 delay1b (.A(late1), .Y(d1));
  mfab_mmff_1 stage1 (.D(d1), .CLK(clk), .MA(ma), .MB(mb), .Q(q1));
  mfab_inv_1 delay2a (.A(q1), .Y(late2));
  mfab_inv_1 delay2b (.A(late2), .Y(d2));
  mfab_mmff_1 stage2 (.D(d2), .CLK(clk), .MA(ma), .MB(mb), .Q(q2));
  mfab_inv_1 delay3a (.A(q2), .Y(late3));
  mfab_inv_1 delay3b (.A(late3), .Y(d3));
  mfab_mmff_1 stage3 (.D(d3), .CLK(clk), .MA(ma), .MB(mb), .Q(q3));
  mfab_inv_1 delay4a (.A(q3), .Y(late4));
  mfab_inv_1 delay4b (.A(late4), .Y(d4));
  mfab_mmff_1 stage4 (.D(d4), .CLK(clk), .MA(ma), .MB(mb), .Q(q4));
  mfab_inv_1 delay5a (.A(q4), .Y(late5));
  mfab_inv_1 delay5b (.A(late5), .Y(d5));
  mfab_mmff_1 stage5 (.D(d5), .CLK(clk), .MA(ma), .MB(mb), .Q(q));
endmodule
