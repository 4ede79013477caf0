module two (in,
    out,
    VSS,
    VDD);
 input in;
 output out;
 inout VSS;
 inout VDD;

 wire n1;

 mfab_inv_1 inverter0 (.A(in),
    .Y(n1));
 mfab_inv_1 inverter1 .A(n1),
    .Y(out);
endmodule
