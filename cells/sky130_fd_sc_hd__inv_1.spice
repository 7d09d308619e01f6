* sky130_fd_sc_hd__inv_1: the project's twin of the kit cell of that name.
* The project's own netlist, drawn with the kit cell's devices, W and L:
* one sky130_fd_pr__nfet_01v8 W 0.65 um L 0.15 um, one sky130_fd_pr__pfet_01v8_hvt W 1.00 um L 0.15 um.
* W and L are in microns; libs.tech/combined/continuous/models_global.spice sets .option scale=1.0u.
* Ports in the kit's order: inputs, VGND VNB VPB VPWR, outputs.
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends sky130_fd_sc_hd__inv_1
