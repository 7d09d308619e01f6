* fermata__srnand_1: RS latch of two nand2_2, Q = NAND(S_N, QN), QN = NAND(R_N, Q)
* The fed-back output drives each gate's A, whose NMOS sits at the output in the series stack.
.include sky130_fd_sc_hd__nand2_2.spice
.subckt fermata__srnand_1 S_N R_N VGND VNB VPB VPWR Q QN
XQ QN S_N VGND VNB VPB VPWR Q sky130_fd_sc_hd__nand2_2
XQN Q R_N VGND VNB VPB VPWR QN sky130_fd_sc_hd__nand2_2
.ends fermata__srnand_1
