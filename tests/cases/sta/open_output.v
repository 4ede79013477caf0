// Two mode flops on one clock, each feeding the other, and a spare whose Q is left open.
module two_flop (clk, ma_first, mb_first, ma_second, mb_second, VDD, VSS);
  input clk;
  input ma_first;
  input mb_first;
  input ma_second;
  input mb_second;
  inout VDD;
  inout VSS;

  wire q_first;
  wire q_second;

  mode_flop first (.CLK(clk), .D(q_second), .MA(ma_first), .MB(mb_first), .Q(q_first));
  mode_flop second (.CLK(clk), .D(q_first), .MA(ma_second), .MB(mb_second), .Q(q_second));
  mode_flop spare (.CLK(clk), .D(q_first), .MA(ma_first), .MB(mb_first), .Q());
endmodule
