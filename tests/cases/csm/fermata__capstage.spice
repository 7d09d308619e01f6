* fermata__capstage: linear capacitors, 1 fF from A to VGND, 0.5 fF from A to Y, 2 fF from Y to VGND
.subckt fermata__capstage A VGND VNB VPB VPWR Y
CG A VGND 1f
CM A Y 0.5f
CO Y VGND 2f
R1 A Y 1meg
R2 Y VGND 1meg
.ends fermata__capstage
