// inv_4 into inv_1, whose net is the endpoint and also drives 8 inv_4 inputs with their outputs open
module fanout8_net (in, out);
  input in;
  output out;
  wire n1;
  wire r1, r2, r3, r4, r5, r6, r7, r8;

  sky130_fd_sc_hd__inv_4 D1 (.A(in), .Y(n1));
  sky130_fd_sc_hd__inv_1 U1 (.A(n1), .Y(out));
  sky130_fd_sc_hd__inv_4 R1 (.A(out), .Y(r1));
  sky130_fd_sc_hd__inv_4 R2 (.A(out), .Y(r2));
  sky130_fd_sc_hd__inv_4 R3 (.A(out), .Y(r3));
  sky130_fd_sc_hd__inv_4 R4 (.A(out), .Y(r4));
  sky130_fd_sc_hd__inv_4 R5 (.A(out), .Y(r5));
  sky130_fd_sc_hd__inv_4 R6 (.A(out), .Y(r6));
  sky130_fd_sc_hd__inv_4 R7 (.A(out), .Y(r7));
  sky130_fd_sc_hd__inv_4 R8 (.A(out), .Y(r8));
endmodule
