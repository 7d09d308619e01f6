* fermata-check stage I-V and capacitance fixture: {{copies}} copies of {{cell}} at {{process}}, {{vdd}} V
.lib "{{models}}" {{process}}
*@begin include
.include "{{netlist}}"
*@end include
*@begin device
* the devices of group {{group}} alone, in place of the cell
{{subckt}}
*@end device
* node bias, moved by alter
*@begin bias
v{{node}} bias_{{node}} 0 dc 0
*@end bias
vgnd vgnd 0 0
vnb vnb 0 0
vpb vpb 0 {{vdd}}
vpwr vpwr 0 {{vdd}}
*@begin copy
x{{k}} {{ports}} {{cell}}
*@end copy
* a zero-volt source between each bias and stage node, whose current is the stage's
*@begin probe
vi{{k}}_{{node}} {{stage_node}} bias_{{node}} dc 0 ac {{ac}}
*@end probe
* run temperature, read back by every job
bfermata_temp fermata_temp 0 V=temper
rfermata_temp fermata_temp 0 1
.save {{saves}}
.end
