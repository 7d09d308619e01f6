* fermata-check capacitance fixture: stage {{cell}} at {{process}}, {{vdd}} V
*@begin models
.lib "{{models}}" {{process}}
*@end models
.include "{{netlist}}"
.param vdd={{vdd}}
.param dv={{dv}} rate={{rate}} t_hold={{t_hold}}
* Each entry is the small difference of two charges that carry the static current, so the
* solution is held about a thousand times tighter than the defaults.
.option reltol=1e-6 abstol=1e-15 chgtol=1e-20
* stage nodes at their bias; the node with ramp_NODE=1 goes bias-dv, bias+dv, bias-dv
*@begin node
.param bias_{{node}}=0 ramp_{{node}}=0
vnode_{{node}} {{net}} 0 PWL(0 {bias_{{node}}-ramp_{{node}}*dv} {t_hold} {bias_{{node}}-ramp_{{node}}*dv} {t_hold+2*dv/rate} {bias_{{node}}+ramp_{{node}}*dv} {t_hold+4*dv/rate} {bias_{{node}}-ramp_{{node}}*dv})
*@end node
vgnd vgnd 0 0
vnb vnb 0 0
vpb vpb 0 {vdd}
vpwr vpwr 0 {vdd}
x1 {{ports}} {{cell}}
* run temperature, read back by every job
bfermata_temp fermata_temp 0 V=temper
rfermata_temp fermata_temp 0 1
.save {{saves}}
.end
