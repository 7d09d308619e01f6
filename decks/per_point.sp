* decks/per_point.sp: the per-point flow's deck, for the benchmark bench/per_point.sh only.
* It is the comparison flow, not the product's: fermata-check never reads this file (its arc fixture
* is decks/arc.sp, run through the session pool). It stands for a Python characteriser that writes one
* deck a point and runs it as its own `ngspice -b` process, paying the kit's model load every time.
*
* One point: {{cell}} at {{corner}} (process {{process}}, {{vdd}} V, {{temp}} C), input A {{in_edge}},
* transition {{slew_ns}} ns, load {{load_pf}} pF on Y. Filled by bench/per_point.sh from bench/sample.toml,
* the corner in signoff/fermata.limits.toml and the header of the kit's tt_025C_1v80 Liberty:
*   input      the driver waveform "ramp" of normalized_driver_waveform at this transition, as
*              decks/arc.sp takes it: flat at the start level until t_edge, then the waveform's
*              points (a straight ramp whose 0 to 100 % time is the transition / 0.6)
*   delay      input at input_threshold_pct_* to output at output_threshold_pct_*, first crossings
*   transition output from slew_lower_threshold_pct_* to slew_upper_threshold_pct_*, divided by
*              slew_derate_from_library by the script
*   step       the time step and largest step of the session job that measured the same point
*              (`fermata-check points` prints them), so both flows integrate alike
*   stop       t_edge + ramp + 2 ns + 50 kohm x load: past the output's 80 % at every sample point;
*              a measure that does not complete fails the deck, and the script stops
*
* ngspice reads its compatibility mode before it parses a deck, so .control cannot set it. The
* script writes the lines below that start with "*spiceinit " into .spiceinit beside the decks and
* runs ngspice there: the kit's spinit settings (libs.tech/combined/spinit) and one thread, as the
* product's worker sets them.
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
* meas prints "delay = ..." and "transition = ..." (7 digits); a measure out of the run prints an
* Error line and "failed!", and the script stops on either. rusage prints the netlist loading time
* (the kit's models, nearly all of it) and the analysis time, which the report splits the deck's CPU into.
rusage all
quit
.endc
.end
