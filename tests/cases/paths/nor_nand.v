// Both inputs of nor2_1 and nand2_2, side inputs at their non-controlling level; U3 fans out to two
module nor_nand (in, out, y5);
  input in;
  output out, y5;
  wire n1, n2, n3;

  sky130_fd_sc_hd__nor2_1 U1 (.A(in), .B(1'b0), .Y(n1));
  sky130_fd_sc_hd__nand2_2 U2 (.A(1'b1), .B(n1), .Y(n2));
  sky130_fd_sc_hd__nor2_1 U3 (.A(1'b0), .B(n2), .Y(n3));
  sky130_fd_sc_hd__nand2_2 U4 (.A(n3), .B(1'b1), .Y(out));
  sky130_fd_sc_hd__inv_1 U5 (.A(n3), .Y(y5));
endmodule
