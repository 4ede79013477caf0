// A long hold flop first and a mode flop second on one clock, each feeding the other.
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

  long_hold_flop first (.CLK(clk), .D(q_second), .MA(ma_first), .MB(mb_first), .Q(q_first));
  mode_flop second (.CLK(clk), .D(q_first), .MA(ma_second), .MB(mb_second), .Q(q_second));
endmodule
