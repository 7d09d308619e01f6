* fermata__srnor2b_1: RS latch of two fermata__nor2b_1, Q = NOR(R, QN), QN = NOR(S, Q)
* The fed-back output drives each gate's B, as in fermata__srnor_1.
.include fermata__nor2b_1.spice
.subckt fermata__srnor2b_1 S R VGND VNB VPB VPWR Q QN
XQ R QN VGND VNB VPB VPWR Q fermata__nor2b_1
XQN S Q VGND VNB VPB VPWR QN fermata__nor2b_1
.ends fermata__srnor2b_1
