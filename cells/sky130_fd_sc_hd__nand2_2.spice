* sky130_fd_sc_hd__nand2_2 twin: the kit cell's devices, two fingers each, W and L in microns
.subckt sky130_fd_sc_hd__nand2_2 A B VGND VNB VPB VPWR Y
XMNA0 Y A stack VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNA1 Y A stack VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB0 stack B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB1 stack B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPA0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMPA1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMPB0 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMPB1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends sky130_fd_sc_hd__nand2_2
