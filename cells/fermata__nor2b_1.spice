* fermata__nor2b_1: nor2_1 followed by two inv_1, the paper's buffered NOR2
.include sky130_fd_sc_hd__nor2_1.spice
.include sky130_fd_sc_hd__inv_1.spice
.subckt fermata__nor2b_1 A B VGND VNB VPB VPWR Y
XNOR A B VGND VNB VPB VPWR n1 sky130_fd_sc_hd__nor2_1
XINV1 n1 VGND VNB VPB VPWR n2 sky130_fd_sc_hd__inv_1
XINV2 n2 VGND VNB VPB VPWR Y sky130_fd_sc_hd__inv_1
.ends fermata__nor2b_1
