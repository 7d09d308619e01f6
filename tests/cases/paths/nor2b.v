// Both inputs of the buffered NOR2, through a ladder wire
module nor2b (in, out);
  input in;
  output out;
  wire n1, n2;

  fermata__nor2b_1 U1 (.A(in), .B(1'b0), .Y(n1));
  fermata__nor2b_1 U2 (.A(1'b0), .B(n1), .Y(n2));
  sky130_fd_sc_hd__inv_4 U3 (.A(n2), .Y(out));
endmodule
