// inv_4 driving four inv_4 inputs
module fanout4_inv4 (in, y2, y3, y4, y5);
  input in;
  output y2, y3, y4, y5;
  wire n1;

  sky130_fd_sc_hd__inv_4 U1 (.A(in), .Y(n1));
  sky130_fd_sc_hd__inv_4 U2 (.A(n1), .Y(y2));
  sky130_fd_sc_hd__inv_4 U3 (.A(n1), .Y(y3));
  sky130_fd_sc_hd__inv_4 U4 (.A(n1), .Y(y4));
  sky130_fd_sc_hd__inv_4 U5 (.A(n1), .Y(y5));
endmodule
