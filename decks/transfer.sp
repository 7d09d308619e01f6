* fermata-check gate transfer fixture: {{cell}} at {{process}}, {{vdd}} V, loaded as in its latch
*@begin models
.lib "{{models}}" {{process}}
*@end models
*@begin header
.include "{{header}}"
*@end header
.include "{{netlist}}"
* G is a slope over sweep steps of microvolts, so each point is solved far below the default
* tolerances.
.option reltol=1e-7 vntol=1e-10 abstol=1e-16
vgnd vgnd 0 0
vnb vnb 0 0
vpb vpb 0 {{vdd}}
vpwr vpwr 0 {{vdd}}
vidle idle 0 {{idle}}
vin in 0 dc 0
* the gate, the latch's other gate on its output, and a third gate on that one's output
xgate {{gate_ports}} {{cell}}
xload {{load_ports}} {{cell}}
xnext {{next_ports}} {{cell}}
* run temperature, read back by every job
bfermata_temp fermata_temp 0 V=temper
rfermata_temp fermata_temp 0 1
.save v(in) v(out) fermata_temp
.end
