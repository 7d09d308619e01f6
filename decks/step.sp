* fermata-check gate step fixture: {{cell}} at {{process}}, {{vdd}} V, loaded as in its latch
*@begin models
.lib "{{models}}" {{process}}
*@end models
*@begin header
.include "{{header}}"
*@end header
.include "{{netlist}}"
vgnd vgnd 0 0
vnb vnb 0 0
vpb vpb 0 {{vdd}}
vpwr vpwr 0 {{vdd}}
vidle idle 0 {{idle}}
* the input rises and falls once, each edge {{edge}} s long
vin in 0 PWL({{pwl}})
xgate {{gate_ports}} {{cell}}
xload {{load_ports}} {{cell}}
xnext {{next_ports}} {{cell}}
* run temperature, read back by every job
bfermata_temp fermata_temp 0 V=temper
rfermata_temp fermata_temp 0 1
.save v(in) v(out) fermata_temp
.end
