// Each RS latch set from a port, its other input held deasserted
module latches (s_nor, q_nor, qn_nor, s_n_nand, q_nand, qn_nand, s_nor2b, q_nor2b, qn_nor2b);
  input s_nor;
  output q_nor;
  output qn_nor;
  input s_n_nand;
  output q_nand;
  output qn_nand;
  input s_nor2b;
  output q_nor2b;
  output qn_nor2b;

  fermata__srnor_1 U1 (.S(s_nor), .R(1'b0), .Q(q_nor), .QN(qn_nor));
  fermata__srnand_1 U2 (.S_N(s_n_nand), .R_N(1'b1), .Q(q_nand), .QN(qn_nand));
  fermata__srnor2b_1 U3 (.S(s_nor2b), .R(1'b0), .Q(q_nor2b), .QN(qn_nor2b));
endmodule
