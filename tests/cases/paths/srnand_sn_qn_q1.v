// S_N to QN of fermata__srnand_1 through both gates, Q into one inv_1; R_N tied deasserted
module srnand_sn_qn_q1 (in, out, y3);
  input in;
  output out, y3;
  wire q, qn;

  fermata__srnand_1 U1 (.S_N(in), .R_N(1'b1), .Q(q), .QN(qn));
  sky130_fd_sc_hd__inv_1 U2 (.A(qn), .Y(out));
  sky130_fd_sc_hd__inv_1 U3 (.A(q), .Y(y3));
endmodule
