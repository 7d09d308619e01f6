* t_delay_rc: B inverted, through a matched lossless line of 7 ps, then 10 kohm into 4 fF (RC 40 ps)
.subckt t_delay_rc A B VGND VNB VPB VPWR Y
einv inv 0 VPWR B 1
rsrc inv line 50
tline line 0 far 0 z0=50 td=7p
rend far 0 50
ebuf buf 0 far 0 2
rrc buf Y 10k
crc Y 0 4f
.ends t_delay_rc
