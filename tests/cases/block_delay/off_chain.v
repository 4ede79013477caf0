module off_chain (in,
    out);
 input in;
 output out;

 wire n1;
 wire loose1;
 wire loose2;

 mfab_inv_1 inverter0 (.A(in),
    .Y(n1));
 mfab_inv_1 inverter1 (.A(n1),
    .Y(out));
 mfab_inv_1 inverter2 (.A(loose1),
    .Y(loose2));
endmodule
