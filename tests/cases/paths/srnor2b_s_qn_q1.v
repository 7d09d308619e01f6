// S to QN of fermata__srnor2b_1 through one gate, Q into one inv_1; R tied deasserted
module srnor2b_s_qn_q1 (in, out, y3);
  input in;
  output out, y3;
  wire q, qn;

  fermata__srnor2b_1 U1 (.S(in), .R(1'b0), .Q(q), .QN(qn));
  sky130_fd_sc_hd__inv_1 U2 (.A(qn), .Y(out));
  sky130_fd_sc_hd__inv_1 U3 (.A(q), .Y(y3));
endmodule
