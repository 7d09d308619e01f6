* fermata-check arc fixture (decks/arc.sp): {{cell}} at process {{process}}, {{vdd}} V.
* {{copies}} copies of the cell on one driven input, each copy with its own output load.
* Every input is a PWL source: the driven input takes the library's driver waveform, one edge at t_edge
* from v0 to v1 (rising or falling); a side input holds its sensitising level (v0 = v1).
* Varied on the loaded circuit by alterparam: the edge points tw*, each input's v0 and v1,
* and the loads. Filled by fermata-check char; the temperature is set after every reset.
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
*@begin copy
x{{k}} {{ports}} {{cell}}
*@end copy
*@begin load
.param cl_{{node}}={{load}}
cl_{{node}} {{node}} 0 {cl_{{node}}}
*@end load
* ngspice's run temperature, read back after every run (design review L1).
bfermata_temp fermata_temp 0 V=temper
rfermata_temp fermata_temp 0 1
.save {{saves}}
.end
