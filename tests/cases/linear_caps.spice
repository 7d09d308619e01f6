* linear_caps: C_in from A to VGND, C_m from A to Y, C_out from Y to VGND, with the ports of inv_1.
* The values are top-level parameters, so that alterparam swaps the two sides.
.param c_in=1f c_m=0.5f c_out=2.5f
.subckt linear_caps A VGND VNB VPB VPWR Y
cin A VGND {c_in}
cm A Y {c_m}
cout Y VGND {c_out}
.ends linear_caps
