* per-point benchmark deck: {{cell}} at {{corner}}, input A {{in_edge}}, {{slew_ns}} ns, {{load_pf}} pF
* ngspice reads its compatibility mode before it parses a deck, so .control cannot set it. The
* benchmark script copies the lines below that start with "*spiceinit " into a .spiceinit beside the
* decks.
*spiceinit set ngbehavior=hsa
*spiceinit set ng_nomodcheck
*spiceinit set num_threads=1
.lib "{{models}}" {{process}}
.include "{{netlist}}"
vin a 0 PWL(0 {{v0}} {{pwl}})
vgnd vgnd 0 0
vnb vnb 0 0
vpb vpb 0 {{vdd}}
vpwr vpwr 0 {{vdd}}
x1 a vgnd vnb vpb vpwr y {{cell}}
cl y 0 {{load}}
.save a y
.control
option temp={{temp}}
tran {{tstep}} {{tstop}} 0 {{tmax}}
meas tran delay trig v(a) val={{in_level}} {{in_edge}}=1 targ v(y) val={{out_level}} {{out_edge}}=1
meas tran transition trig v(y) val={{slew_first}} {{out_edge}}=1 targ v(y) val={{slew_second}} {{out_edge}}=1
* A measure outside the run prints an Error line and "failed!", and the script stops on either.
* rusage splits the deck's CPU into the model load and the analysis.
rusage all
quit
.endc
.end
