module broken (in,
    out);
 input in;
 output out;

 wire n1;
 wire n2;

 mfab_inv_1 inverter0 (.A(in),
    .Y(n1));
 mfab_inv_1 inverter2 (.A(n2),
    .Y(out));
endmodule
