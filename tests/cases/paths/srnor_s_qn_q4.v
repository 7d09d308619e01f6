// S to QN of fermata__srnor_1 through one gate, Q into four inv_1; R tied deasserted
module srnor_s_qn_q4 (in, out, y3, y4, y5, y6);
  input in;
  output out, y3, y4, y5, y6;
  wire q, qn;

  fermata__srnor_1 U1 (.S(in), .R(1'b0), .Q(q), .QN(qn));
  sky130_fd_sc_hd__inv_1 U2 (.A(qn), .Y(out));
  sky130_fd_sc_hd__inv_1 U3 (.A(q), .Y(y3));
  sky130_fd_sc_hd__inv_1 U4 (.A(q), .Y(y4));
  sky130_fd_sc_hd__inv_1 U5 (.A(q), .Y(y5));
  sky130_fd_sc_hd__inv_1 U6 (.A(q), .Y(y6));
endmodule
