* fermata__rstage: a resistor stage, 10 kohm from A to Y and 20 kohm from Y to VGND
.subckt fermata__rstage A VGND VNB VPB VPWR Y
R1 A Y 10k
R2 Y VGND 20k
.ends fermata__rstage
