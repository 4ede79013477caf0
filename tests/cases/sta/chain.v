// Two buffers in a row between an input and an output.
module chain (in, out, VDD, VSS);
  input in;
  output out;
  inout VDD;
  inout VSS;

  wire middle;

  buffer first (.A(in), .Y(middle));
  buffer second (.A(middle), .Y(out));
endmodule
