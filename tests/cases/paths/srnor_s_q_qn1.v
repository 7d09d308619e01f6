// S to Q of fermata__srnor_1 through both gates, QN into one inv_1; R tied deasserted
module srnor_s_q_qn1 (in, out, y3);
  input in;
  output out, y3;
  wire q, qn;

  fermata__srnor_1 U1 (.S(in), .R(1'b0), .Q(q), .QN(qn));
  sky130_fd_sc_hd__inv_1 U2 (.A(q), .Y(out));
  sky130_fd_sc_hd__inv_1 U3 (.A(qn), .Y(y3));
endmodule
