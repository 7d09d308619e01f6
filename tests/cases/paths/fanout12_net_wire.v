// inv_4 into inv_1, whose net is the endpoint and also drives 12 inv_4 inputs; each inv_4 output
// drives 25 fF, then 100 ohm to 25 fF and one inv_1 input
module fanout12_net_wire (in, out);
  input in;
  output out;
  wire n1;
  wire r1, r2, r3, r4, r5, r6, r7, r8, r9, r10, r11, r12;
  wire y1, y2, y3, y4, y5, y6, y7, y8, y9, y10, y11, y12;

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
  sky130_fd_sc_hd__inv_4 R9 (.A(out), .Y(r9));
  sky130_fd_sc_hd__inv_4 R10 (.A(out), .Y(r10));
  sky130_fd_sc_hd__inv_4 R11 (.A(out), .Y(r11));
  sky130_fd_sc_hd__inv_4 R12 (.A(out), .Y(r12));
  sky130_fd_sc_hd__inv_1 L1 (.A(r1), .Y(y1));
  sky130_fd_sc_hd__inv_1 L2 (.A(r2), .Y(y2));
  sky130_fd_sc_hd__inv_1 L3 (.A(r3), .Y(y3));
  sky130_fd_sc_hd__inv_1 L4 (.A(r4), .Y(y4));
  sky130_fd_sc_hd__inv_1 L5 (.A(r5), .Y(y5));
  sky130_fd_sc_hd__inv_1 L6 (.A(r6), .Y(y6));
  sky130_fd_sc_hd__inv_1 L7 (.A(r7), .Y(y7));
  sky130_fd_sc_hd__inv_1 L8 (.A(r8), .Y(y8));
  sky130_fd_sc_hd__inv_1 L9 (.A(r9), .Y(y9));
  sky130_fd_sc_hd__inv_1 L10 (.A(r10), .Y(y10));
  sky130_fd_sc_hd__inv_1 L11 (.A(r11), .Y(y11));
  sky130_fd_sc_hd__inv_1 L12 (.A(r12), .Y(y12));
endmodule
