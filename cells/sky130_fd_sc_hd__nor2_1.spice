* sky130_fd_sc_hd__nor2_1 twin: the kit cell's devices, W and L in microns
.subckt sky130_fd_sc_hd__nor2_1 A B VGND VNB VPB VPWR Y
XMPA stack A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMPB Y B stack VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMNA Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends sky130_fd_sc_hd__nor2_1
