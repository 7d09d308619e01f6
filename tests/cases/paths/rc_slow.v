// Edges slowed by RC wires, one of them into the endpoint
module rc_slow (in, out);
  input in;
  output out;
  wire n1, n2;

  sky130_fd_sc_hd__inv_4 U1 (.A(in), .Y(n1));
  sky130_fd_sc_hd__inv_1 U2 (.A(n1), .Y(n2));
  sky130_fd_sc_hd__nor2_1 U3 (.A(n2), .B(1'b0), .Y(out));
endmodule
