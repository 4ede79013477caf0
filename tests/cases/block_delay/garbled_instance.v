module garbled_instance (in,
    out);
 input in;
 output out;

 wire n1;

 mfab_inv_1 inverter0 (.A(in),
    .Y(n1));
 mfab_inv_1 inverter1 (.A(n1),
    .Y out));
endmodule
