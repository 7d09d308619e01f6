* fermata-check timed paths: {{paths}} at {{process}}, {{vdd}} V
*@begin models
.lib "{{models}}" {{process}}
*@end models
*@begin header
.include "{{header}}"
*@end header
*@begin netlist
.include "{{netlist}}"
*@end netlist
.param t_edge={{t_edge}}
vgnd vgnd 0 0
vnb vnb 0 0
vpb vpb 0 {{vdd}}
vpwr vpwr 0 {{vdd}}
* each path's input, its edge and levels varied by alterparam
*@begin input
.param {{edge_params}} v0_{{path}}=0 v1_{{path}}=0
vin_{{path}} {{node}} 0 PWL(0 {v0_{{path}}} {{pwl}})
*@end input
*@begin instance
x{{name}} {{ports}} {{cell}}
*@end instance
*@begin nodeset
* {{path}}: each latch in the state its arc leaves
.nodeset {{levels}}
*@end nodeset
*@begin resistor
r{{name}} {{a}} {{b}} {{value}}
*@end resistor
*@begin capacitor
c{{name}} {{a}} 0 {{value}}
*@end capacitor
* run temperature, read back by every job
bfermata_temp fermata_temp 0 V=temper
rfermata_temp fermata_temp 0 1
.save {{saves}}
.end
