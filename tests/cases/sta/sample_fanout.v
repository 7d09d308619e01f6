module sample_fanout (in, out);
  input in;
  output out;
  wire n1, n2, n3, n4, n5;
  sky130_fd_sc_hd__inv_1 U1 (.A(in), .Y(n1));
  sky130_fd_sc_hd__inv_4 U2 (.A(n1), .Y(n2));
  sky130_fd_sc_hd__inv_4 U3 (.A(n1), .Y(n3));
  sky130_fd_sc_hd__inv_4 U4 (.A(n1), .Y(n4));
  sky130_fd_sc_hd__inv_4 U5 (.A(n1), .Y(n5));
  sky130_fd_sc_hd__nor2_1 U6 (.A(n2), .B(1'b0), .Y(out));
endmodule
