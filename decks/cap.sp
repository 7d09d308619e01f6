* fermata-check capacitance fixture: stage {{cell}} at {{process}}, {{vdd}} V
*@begin models
.lib "{{models}}" {{process}}
*@end models
.include "{{netlist}}"
.param vdd={{vdd}}
* Each entry is the small difference of two charges that carry the static current, so the
* solution is held ten times tighter than the default. Tighter charge and current tolerances
* stalled the timestep at the schedule's moves.
.option reltol=1e-5
* every sourced node through the schedule of check points and ramps
*@begin node
vnode_{{node}} {{net}} 0 PWL({{pwl}})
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
