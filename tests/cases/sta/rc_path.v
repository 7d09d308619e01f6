module rc_path (in, out);
  input in;
  output out;
  wire n1;
  case_inv U1 (.A(in), .Y(n1));
  case_inv U2 (.A(n1), .Y(out));
endmodule
