// The case latch set from its input, Q and QN to output ports
module latch_path (in, out, qn);
  input in;
  output out, qn;

  case_srnor U1 (.S(in), .R(1'b0), .Q(out), .QN(qn));
endmodule
