* fermata__capstage_swapped: fermata__capstage with its sides swapped, 2 fF from A to VGND and 1 fF from Y to VGND
.subckt fermata__capstage_swapped A VGND VNB VPB VPWR Y
CG A VGND 2f
CM A Y 0.5f
CO Y VGND 1f
R1 A Y 1meg
R2 Y VGND 1meg
.ends fermata__capstage_swapped
