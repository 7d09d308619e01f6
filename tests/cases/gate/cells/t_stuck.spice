* t_stuck: an output held 5 % above the upper rail, which neither crosses the diagonal nor steps
.subckt t_stuck A B VGND VNB VPB VPWR Y
ehold Y 0 VPWR 0 1.05
.ends t_stuck
