* fermata-check latch fixture: {{cell}} at {{corner}}, {{vdd}} V
* Both inputs are held active from time 0 and released: the set input's edge starts at t_s and
* the reset input's at t_r (alterparam), so that delta = t_r - t_s. Each edge is a half cosine
* {{edge}} s long, from behavioural sources: they set no breakpoints, since two breakpoints 1e-18 s
* apart stop ngspice with a timestep too small, and both edges meet the same largest step.
.lib "{{models}}" {{process}}
.include "{{netlist}}"
.param vdd={{vdd}}
.param t_s={{release}} t_r={{release}}
vgnd vgnd 0 0
vnb vnb 0 0
vpb vpb 0 {vdd}
vpwr vpwr 0 {vdd}
bset {{set}} 0 V = {{active}} + ({{idle}} - {{active}}) * (time < t_s ? 0 : (time > t_s + {{edge}} ? 1 : 0.5 - 0.5 * cos({{pi}} * (time - t_s) / {{edge}})))
breset {{reset}} 0 V = {{active}} + ({{idle}} - {{active}}) * (time < t_r ? 0 : (time > t_r + {{edge}} ? 1 : 0.5 - 0.5 * cos({{pi}} * (time - t_r) / {{edge}})))
* breakpoints every {{grid_step}} s from the first edge to {{grid_span}} s past its end, so that
* every edge that starts there is sampled alike at every largest step
vgrid fermata_grid 0 PWL({{grid}})
rgrid fermata_grid 0 1k
x1 {{ports}} {{cell}}
*@begin load
cl_{{node}} {{node}} 0 {{load}}
*@end load
* run temperature, read back by every job
bfermata_temp fermata_temp 0 V=temper
rfermata_temp fermata_temp 0 1
.save v({{q}}) v({{qn}}) v({{set}}) v({{reset}}) fermata_temp
.end
