// inv_1 driving 16 inv_4 inputs; the first inv_4 into one inv_1, the other outputs open
module fanout16_open (in, g0, y1);
  input in;
  output g0, y1;
  wire n1;
  wire r2, r3, r4, r5, r6, r7, r8, r9, r10, r11, r12, r13, r14, r15, r16;

  sky130_fd_sc_hd__inv_1 U1 (.A(in), .Y(n1));
  sky130_fd_sc_hd__inv_4 R1 (.A(n1), .Y(g0));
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
  sky130_fd_sc_hd__inv_4 R13 (.A(n1), .Y(r13));
  sky130_fd_sc_hd__inv_4 R14 (.A(n1), .Y(r14));
  sky130_fd_sc_hd__inv_4 R15 (.A(n1), .Y(r15));
  sky130_fd_sc_hd__inv_4 R16 (.A(n1), .Y(r16));
  sky130_fd_sc_hd__inv_1 L1 (.A(g0), .Y(y1));
endmodule
