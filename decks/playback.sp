* fermata-check playback fixture: {{cell}} against {{model}} at {{corner}}, {{vdd}} V
.lib "{{models}}" {{process}}
.include "{{netlist}}"
.include "{{csm}}"
.param vdd={{vdd}}
.param t_edge={{t_edge}}
.param {{edge_params}}
* inputs, varied by alterparam
* Each cell has its own source of the same waveform, so that the model's input loading cannot
* reshape the transistor cell's input.
*@begin input
.param v0_{{pin}}=0 v1_{{pin}}=0 td_{{pin}}=0
vpin_{{pin}}_t {{pin}}_t 0 PWL(0 {v0_{{pin}}} {{pwl}})
vpin_{{pin}}_m {{pin}}_m 0 PWL(0 {v0_{{pin}}} {{pwl}})
*@end input
vgnd vgnd 0 0
vnb vnb 0 0
vpb vpb 0 {vdd}
vpwr vpwr 0 {vdd}
xt {{ports_t}} {{cell}}
xm {{ports_m}} {{model}}
* one load value for both outputs
*@begin load
.param cl_{{pin}}=1e-15
cl_{{pin}}_t {{pin}}_t 0 {cl_{{pin}}}
cl_{{pin}}_m {{pin}}_m 0 {cl_{{pin}}}
*@end load
* run temperature, read back by every job
bfermata_temp fermata_temp 0 V=temper
rfermata_temp fermata_temp 0 1
.save {{saves}}
.end
