module one_stage (in, out);
  input in;
  output out;
  case_inv U1 (.A(in), .Y(out));
endmodule
