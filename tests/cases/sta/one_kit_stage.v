// One kit inverter from the input port to the output port, for a lookup in the kit's own library
module one_kit_stage (in, out);
  input in;
  output out;
  sky130_fd_sc_hd__inv_1 U1 (.A(in), .Y(out));
endmodule
