* t_linear: Y = 0.9 - 5 (V(B) - 0.8) V within the rails, so G = 5 and V_m = 4.9/6 V
.subckt t_linear A B VGND VNB VPB VPWR Y
bout Y 0 v = max(0, min(v(VPWR), 0.9 - 5 * (v(B) - 0.8)))
.ends t_linear
