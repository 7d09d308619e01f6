// One inv_1 into an ideal capacitor
module one_stage (in, out);
  input in;
  output out;

  sky130_fd_sc_hd__inv_1 U1 (.A(in), .Y(out));
endmodule
