* fermata-check latch pole fixture: {{cell}} at {{corner}}, {{vdd}} V
* Both inputs released, both outputs started at the gate's V_m (alterparam v_m) by .nodeset, so that
* the operating point is the latch's metastable point and pz gives its natural frequencies there.
.lib "{{models}}" {{process}}
.include "{{netlist}}"
* The operating point must land within 1 mV of V_m, which the gate's transfer solves to microvolts.
.option reltol=1e-7 vntol=1e-10 abstol=1e-16
.param vdd={{vdd}}
.param v_m=0
vgnd vgnd 0 0
vnb vnb 0 0
vpb vpb 0 {vdd}
vpwr vpwr 0 {vdd}
vset {{set}} 0 {{idle}}
vreset {{reset}} 0 {{idle}}
x1 {{ports}} {{cell}}
.nodeset v({{q}})={v_m} v({{qn}})={v_m}
* run temperature, read back by every job
bfermata_temp fermata_temp 0 V=temper
rfermata_temp fermata_temp 0 1
.end
