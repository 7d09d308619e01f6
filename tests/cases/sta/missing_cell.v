module missing_cell (in, out);
  input in;
  output out;
  wire n1;
  case_inv U1 (.A(in), .Y(n1));
  case_nand U2 (.A(n1), .B(1'b1), .Y(out));
endmodule
