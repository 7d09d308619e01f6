* fermata-check pin capacitance fixture (decks/pincap.sp): {{cell}} at process {{process}}, {{vdd}} V.
* One copy of the cell. Each input is a PWL source; the measured input takes the library's driver
* waveform (one edge at t_edge, from v0 to v1), the others hold a level. The charge
* that the measured input's source delivers over an edge, over the swing, is the pin capacitance.
* Varied on the loaded circuit by alterparam; the temperature is set after every reset.
.lib "{{models}}" {{process}}
.include "{{netlist}}"
.param vdd={{vdd}}
.param t_edge={{t_edge}}
.param {{edge_params}}
*@begin input
.param v0_{{pin}}=0 v1_{{pin}}=0
vpin_{{pin}} {{pin}} 0 PWL(0 {v0_{{pin}}} {{pwl}})
*@end input
vgnd vgnd 0 0
vnb vnb 0 0
vpb vpb 0 {vdd}
vpwr vpwr 0 {vdd}
*@begin load
.param cl_{{node}}={{load}}
cl_{{node}} {{node}} 0 {cl_{{node}}}
*@end load
x1 {{ports}} {{cell}}
* ngspice's run temperature, read back after every run (design review L1).
bfermata_temp fermata_temp 0 V=temper
rfermata_temp fermata_temp 0 1
.save {{saves}}
.end
