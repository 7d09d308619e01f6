* fermata__srnor_1: RS latch of two nor2_1, Q = NOR(R, QN), QN = NOR(S, Q)
* The fed-back output drives each gate's B, whose PMOS sits at the output in the series stack.
.include sky130_fd_sc_hd__nor2_1.spice
.subckt fermata__srnor_1 S R VGND VNB VPB VPWR Q QN
XQ R QN VGND VNB VPB VPWR Q sky130_fd_sc_hd__nor2_1
XQN S Q VGND VNB VPB VPWR QN sky130_fd_sc_hd__nor2_1
.ends fermata__srnor_1
