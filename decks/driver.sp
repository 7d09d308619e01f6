* fermata-check driver waveform: inv_1 at a fan-out of four at {{process}}, {{vdd}} V
.lib "{{models}}" {{process}}
.include "{{inv_1}}"
.include "{{inv_4}}"
vgnd vgnd 0 0
vnb vnb 0 0
vpb vpb 0 {{vdd}}
vpwr vpwr 0 {{vdd}}
* the kit's ramp, rising and then falling
vin in 0 PWL({{pwl}})
xdrive in vgnd vnb vpb vpwr edge sky130_fd_sc_hd__inv_1
xload edge vgnd vnb vpb vpwr next sky130_fd_sc_hd__inv_4
xnext next vgnd vnb vpb vpwr end sky130_fd_sc_hd__inv_4
cend end 0 5f
* run temperature, read back by every job
bfermata_temp fermata_temp 0 V=temper
rfermata_temp fermata_temp 0 1
.save v(in) v(edge) fermata_temp
.end
