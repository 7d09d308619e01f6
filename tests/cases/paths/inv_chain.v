// inv_1 and inv_4 driving each other both ways
module inv_chain (in, out);
  input in;
  output out;
  wire n1, n2, n3;

  sky130_fd_sc_hd__inv_1 U1 (.A(in), .Y(n1));
  sky130_fd_sc_hd__inv_4 U2 (.A(n1), .Y(n2));
  sky130_fd_sc_hd__inv_1 U3 (.A(n2), .Y(n3));
  sky130_fd_sc_hd__inv_4 U4 (.A(n3), .Y(out));
endmodule
