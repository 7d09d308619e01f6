* fermata-check latch fixture: {{cell}} at {{corner}}, {{vdd}} V
* Both inputs are held active from time 0 and released: the set input's edge starts at t_s and
* the reset input's at t_r (alterparam), so that delta = t_r - t_s. Each edge is a half cosine
* {{edge}} s long, from behavioural sources: they set no breakpoints, since two breakpoints 1e-18 s
* apart stop ngspice with a timestep too small, and both edges meet the same largest step.
* A model latch (build/csm/CORNER/LATCH.sp) needs no device models.
*@begin kit
.lib "{{models}}" {{process}}
*@end kit
.include "{{netlist}}"
* At ngspice's default reltol (1e-3) a solver step of about 1 uV in V_Q - V_QN decides the winner
* near a flip and flattens t_p there, which halving the largest step does not show. At 1e-6 the NOR
* latch's outer flip at ff_027C_1v95 lies where 1e-7 puts it, 52 fs from where 1e-3 did.
.option reltol=1e-6
.param vdd={{vdd}}
.param t_s={{release}} t_r={{release}}
vgnd vgnd 0 0
vnb vnb 0 0
vpb vpb 0 {vdd}
vpwr vpwr 0 {vdd}
* Trials in one transient (a model latch) read the edge times from DC sources, which alter sets
* while the run is halted, and hold every state node at its DC value until the trial's release.
* After each trial both inputs go back to active by the edge's half cosine from fermata_tb, since
* a step of an input stops ngspice with a timestep too small.
*@begin trials
vfermata_ts fermata_ts 0 {t_s}
vfermata_tr fermata_tr 0 {t_r}
vfermata_hold_end fermata_hold_end 0 0
vfermata_tb fermata_tb 0 -1
*@end trials
*@begin hold
vfermata_h{{index}} fermata_h{{index}} 0 0
bfermata_h{{index}} {{node}} 0 I = (time < v(fermata_hold_end) ? {{conductance}} : 0) * (v({{node}}) - v(fermata_h{{index}}))
.save v({{node}})
*@end hold
bset {{set}} 0 V = {{active}} + ({{idle}} - {{active}}) * (time < {{t_s}} ? 0 : (time > {{t_s}} + {{edge}} ? 1 : 0.5 - 0.5 * cos({{pi}} * (time - {{t_s}}) / {{edge}}))){{back}}
breset {{reset}} 0 V = {{active}} + ({{idle}} - {{active}}) * (time < {{t_r}} ? 0 : (time > {{t_r}} + {{edge}} ? 1 : 0.5 - 0.5 * cos({{pi}} * (time - {{t_r}}) / {{edge}}))){{back}}
* breakpoints every {{grid_step}} s from the first edge to {{grid_span}} s past its end, so that
* every edge that starts there is sampled alike at every largest step; trials in one transient set
* their own through ngSpice_SetBkpt
*@begin grid
vgrid fermata_grid 0 PWL({{grid}})
rgrid fermata_grid 0 1k
*@end grid
x1 {{ports}} {{cell}}
*@begin load
cl_{{node}} {{node}} 0 {{load}}
*@end load
* run temperature, read back by every job
bfermata_temp fermata_temp 0 V=temper
rfermata_temp fermata_temp 0 1
.save v({{q}}) v({{qn}}) v({{set}}) v({{reset}}) fermata_temp
.end
