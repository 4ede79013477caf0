module other_cell (in,
    out);
 input in;
 output out;

 wire n1;

 mfab_inv_1 inverter0 (.A(in),
    .Y(n1));
 mfab_buf_1 buffer1 (.A(n1),
    .X(out));
endmodule
