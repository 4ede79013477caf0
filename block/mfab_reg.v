// Register chain of six mfab_mmff_1 whose modes come from two mfab_inv_1.
module mfab_reg (d, clk, mode_a_n, mode_b_n, q);
  input d, clk, mode_a_n, mode_b_n;
  output q;

  wire ma, mb, q0, q1, q2, q3, q4;

  mfab_inv_1 mode_a (.A(mode_a_n), .Y(ma));
  mfab_inv_1 mode_b (.A(mode_b_n), .Y(mb));

  mfab_mmff_1 stage0 (.D(d), .CLK(clk), .MA(ma), .MB(mb), .Q(q0));
  mfab_mmff_1 stage1 (.D(q0), .CLK(clk), .MA(ma), .MB(mb), .Q(q1));
  mfab_mmff_1 stage2 (.D(q1), .CLK(clk), .MA(ma), .MB(mb), .Q(q2));
  mfab_mmff_1 stage3 (.D(q2), .CLK(clk), .MA(ma), .MB(mb), .Q(q3));
  mfab_mmff_1 stage4 (.D(q3), .CLK(clk), .MA(ma), .MB(mb), .Q(q4));
  mfab_mmff_1 stage5 (.D(q4), .CLK(clk), .MA(ma), .MB(mb), .Q(q));
endmodule
