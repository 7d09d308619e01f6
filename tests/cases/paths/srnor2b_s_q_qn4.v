// S to Q of fermata__srnor2b_1 through both gates, QN into four inv_1; R tied deasserted
module srnor2b_s_q_qn4 (in, out, y3, y4, y5, y6);
  input in;
  output out, y3, y4, y5, y6;
  wire q, qn;

  fermata__srnor2b_1 U1 (.S(in), .R(1'b0), .Q(q), .QN(qn));
  sky130_fd_sc_hd__inv_1 U2 (.A(q), .Y(out));
  sky130_fd_sc_hd__inv_1 U3 (.A(qn), .Y(y3));
  sky130_fd_sc_hd__inv_1 U4 (.A(qn), .Y(y4));
  sky130_fd_sc_hd__inv_1 U5 (.A(qn), .Y(y5));
  sky130_fd_sc_hd__inv_1 U6 (.A(qn), .Y(y6));
endmodule
