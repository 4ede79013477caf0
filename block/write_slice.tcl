# SLICE NETLISTS
# mfab_slice in our cells and kit_slice in the kit's, one function.
set ours {}
set kit {}
proc line {var text} { upvar #0 $var v; append v $text \n }
set header_ports "module %s (clk, cfg_d0, cfg_d1, cfg_d2, cfg_d3, cfg_strobe, cfg_mode, in, out);"
foreach {var top what} {ours mfab_slice "mfab cells" kit kit_slice "the kit's cells"} {
    line $var "// Routing slice of 16 muxes in $what, configured frame by frame, with flip-flops on eight mux outputs, written by block/write_slice.tcl."
    line $var [format $header_ports $top]
    line $var "  input clk, cfg_d0, cfg_d1, cfg_d2, cfg_d3, cfg_mode;"
    line $var "  input \[15:0\] cfg_strobe;"
    line $var "  input \[15:0\] in;"
    line $var "  output \[15:0\] out;"
    line $var ""
    line $var "  wire \[7:0\] y;"
}
line ours "  wire ma, mb;"
line ours "  wire \[15:0\] s0, s1, s2, s3;"
line kit "  wire \[15:0\] b0, b1;"
line kit "  wire high;"
line ours ""
line ours "  // MA, MB and every S0 take their latches' QN, so a cleared configuration selects A0 and sets mode 11"
line ours "  mfab_cfglat_1 mode_a (.D(cfg_d0), .G(cfg_mode), .Q(), .QN(ma));"
line ours "  mfab_cfglat_1 mode_b (.D(cfg_d1), .G(cfg_mode), .Q(), .QN(mb));"
line kit ""
line kit "  sg13g2_tiehi tie (.L_HI(high));"
# mux inputs: muxes 0-7 take two inputs of the slice, one more, and a registered output;
# muxes 8-15 take two inputs, a mux of the first half and a registered output
for {set k 0} {$k < 16} {incr k} {
    set a0 "in\[$k\]"
    set a1 "in\[[expr {($k + 1) % 16}]\]"
    if {$k < 8} {
        set a2 "in\[[expr {$k + 8}]\]"
        set a3 "out\[[expr {($k + 1) % 8}]\]"
    } else {
        set a2 "y\[[expr {$k - 8}]\]"
        set a3 "out\[[expr {($k + 3) % 8}]\]"
    }
    line ours ""
    line ours "  // mux $k, written by cfg_strobe\[$k\]"
    line ours "  mfab_cfglat_1 select${k}_0 (.D(cfg_d0), .G(cfg_strobe\[$k\]), .Q(), .QN(s0\[$k\]));"
    foreach b {1 2 3} {
        line ours "  mfab_cfglat_1 select${k}_$b (.D(cfg_d$b), .G(cfg_strobe\[$k\]), .Q(s$b\[$k\]), .QN());"
    }
    line ours "  mfab_rmux4_1 route$k (.A0($a0), .A1($a1), .A2($a2), .A3($a3), .S0(s0\[$k\]), .S1(s1\[$k\]), .S2(s2\[$k\]), .S3(s3\[$k\]), .Y([expr {$k < 8 ? "y\[$k\]" : "out\[$k\]"}]));"
    line kit ""
    line kit "  // mux $k, written by cfg_strobe\[$k\]"
    line kit "  sg13g2_dlhq_1 select${k}_0 (.D(cfg_d0), .GATE(cfg_strobe\[$k\]), .Q(b0\[$k\]));"
    line kit "  sg13g2_dlhq_1 select${k}_1 (.D(cfg_d1), .GATE(cfg_strobe\[$k\]), .Q(b1\[$k\]));"
    line kit "  sg13g2_mux4_1 route$k (.A0($a0), .A1($a1), .A2($a2), .A3($a3), .S0(b0\[$k\]), .S1(b1\[$k\]), .X([expr {$k < 8 ? "y\[$k\]" : "out\[$k\]"}]));"
}
line ours ""
line kit ""
line ours "  // clock of the flip-flops through two inverters"
line ours "  wire clk_n, clk_stages;"
line ours "  mfab_inv_1 clock_a (.A(clk), .Y(clk_n));"
line ours "  mfab_inv_1 clock_b (.A(clk_n), .Y(clk_stages));"
line kit "  // clock of the flip-flops through two inverters"
line kit "  wire clk_n, clk_stages;"
line kit "  sg13g2_inv_1 clock_a (.A(clk), .Y(clk_n));"
line kit "  sg13g2_inv_1 clock_b (.A(clk_n), .Y(clk_stages));"
line ours ""
line kit ""
line ours "  // flip-flops on the first eight mux outputs"
line kit "  // flip-flops on the first eight mux outputs, never reset"
for {set j 0} {$j < 8} {incr j} {
    line ours "  mfab_mmff_1 stage$j (.D(y\[$j\]), .CLK(clk_stages), .MA(ma), .MB(mb), .Q(out\[$j\]));"
    line kit "  sg13g2_dfrbp_1 stage$j (.D(y\[$j\]), .CLK(clk_stages), .RESET_B(high), .Q(out\[$j\]), .Q_N());"
}
foreach var {ours kit} {
    line $var "endmodule"
}
set channel [open block/mfab_slice.v w]; puts -nonewline $channel $ours; close $channel
set channel [open block/kit_slice.v w]; puts -nonewline $channel $kit; close $channel
