* fermata-check arc fixture: {{copies}} copies of {{cell}} at {{process}}, {{vdd}} V
*@begin models
.lib "{{models}}" {{process}}
*@end models
*@begin header
.include "{{header}}"
*@end header
.include "{{netlist}}"
.param vdd={{vdd}}
.param t_edge={{t_edge}}
.param {{edge_params}}
* inputs, varied by alterparam
*@begin input
.param v0_{{pin}}=0 v1_{{pin}}=0{{release}}
vpin_{{pin}} {{pin}} 0 PWL(0 {{start}} {{pwl}})
*@end input
vgnd vgnd 0 0
vnb vnb 0 0
vpb vpb 0 {vdd}
vpwr vpwr 0 {vdd}
*@begin copy
x{{k}} {{ports}} {{cell}}
*@end copy
*@begin load
.param cl_{{node}}={{load}}
cl_{{node}} {{node}} 0 {cl_{{node}}}
*@end load
* run temperature, read back by every job
bfermata_temp fermata_temp 0 V=temper
rfermata_temp fermata_temp 0 1
.save {{saves}}
.end
