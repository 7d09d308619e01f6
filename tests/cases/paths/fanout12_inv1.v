// inv_1 driving 12 inv_4 inputs, each inv_4 into one inv_1
module fanout12_inv1 (in, y1, y2, y3, y4, y5, y6, y7, y8, y9, y10, y11, y12);
  input in;
  output y1, y2, y3, y4, y5, y6, y7, y8, y9, y10, y11, y12;
  wire n1;
  wire r1, r2, r3, r4, r5, r6, r7, r8, r9, r10, r11, r12;

  sky130_fd_sc_hd__inv_1 U1 (.A(in), .Y(n1));
  sky130_fd_sc_hd__inv_4 R1 (.A(n1), .Y(r1));
  sky130_fd_sc_hd__inv_4 R2 (.A(n1), .Y(r2));
  sky130_fd_sc_hd__inv_4 R3 (.A(n1), .Y(r3));
  sky130_fd_sc_hd__inv_4 R4 (.A(n1), .Y(r4));
  sky130_fd_sc_hd__inv_4 R5 (.A(n1), .Y(r5));
  sky130_fd_sc_hd__inv_4 R6 (.A(n1), .Y(r6));
  sky130_fd_sc_hd__inv_4 R7 (.A(n1), .Y(r7));
  sky130_fd_sc_hd__inv_4 R8 (.A(n1), .Y(r8));
  sky130_fd_sc_hd__inv_4 R9 (.A(n1), .Y(r9));
  sky130_fd_sc_hd__inv_4 R10 (.A(n1), .Y(r10));
  sky130_fd_sc_hd__inv_4 R11 (.A(n1), .Y(r11));
  sky130_fd_sc_hd__inv_4 R12 (.A(n1), .Y(r12));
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
