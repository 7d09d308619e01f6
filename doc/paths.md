# Timed path notes

The arcs check holds each table to ngspice one cell at a time, with an ideal source on the input
and an ideal capacitor on the output. A real path differs in two ways: each cell is driven by
another cell's output edge, and each cell's load is other cells' inputs and wires. We time a fixed
set of short paths with OpenSTA on a corner's written library and simulate the same paths at
transistor level in ngspice, and gate the worst endpoint error at each corner: at most 10 %,
|STA - ngspice| / ngspice, over every path, slew and input edge.

## The path set

The paths are structural Verilog in tests/cases/paths/, one module a file, listed in
tests/cases/paths/paths.toml with their input port, the output port where the path ends, two input
transitions, a load on every output port and the RC wires.

| path | cells on the path | what it holds | wires |
|---|---|---|---|
| inv_chain | inv_1, inv_4, inv_1, inv_4 | the inverter twins driving each other both ways, fan-out 1 | none |
| fanout4_inv4 | inv_4 into four inv_4 | fan-out 4 at the grid's first slew (10 ps) | none |
| fanout4_inv1 | inv_1 into four inv_4 | fan-out 4 from the weak inverter | none |
| fanout12_inv1, fanout16_inv1 | inv_1 into 12 or 16 inv_4, each inv_4 into one inv_1 | the weak inverter's slow edge into many receivers, inside max_capacitance | none |
| fanout16_open | inv_1 into 16 inv_4, the first inv_4 into one inv_1 and the other 15 outputs open | receivers whose outputs switch fast, with their Miller charge late in the net's edge | none |
| fanout8_net | inv_4 into inv_1, whose net is the endpoint and drives 8 inv_4 with their outputs open | a path that ends on a net that also drives receivers, whose outputs switch early | none |
| fanout16_net | inv_4 into inv_1, whose net is the endpoint and drives 16 inv_4, each inv_4 into one inv_1 | the same with 16 receivers, each driving an input | none |
| nor_nand | nor2_1 (A), nand2_2 (B), nor2_1 (B), nand2_2 (A), and inv_1 on U3's output | every input of the two twins, side inputs tied to 0 (NOR) or 1 (NAND), fan-out 2 | 400 ohm, 5 + 5 fF |
| nor2b | fermata__nor2b_1 (A), fermata__nor2b_1 (B), inv_4 | both inputs of the buffered NOR2 | 3 x 500 ohm, 10 fF at each inner node and the far end |
| rc_slow | inv_4, inv_1, nor2_1 (A) | edges slowed by wires, one into the endpoint | 2 kohm with 20 + 20 fF, 1 kohm with 5 + 5 fF, 300 ohm with 2.5 + 2.5 fF |
| srnor_s_q_qn1, srnor_s_q_qn4 | fermata__srnor_1 (S to Q), inv_1 | the arc through both gates, QN into one inv_1 input or four | none |
| srnor_s_qn_q1, srnor_s_qn_q4 | fermata__srnor_1 (S to QN), inv_1 | the arc through one gate, Q into one inv_1 input or four | none |
| srnand_sn_qn_q1, srnand_sn_qn_q4 | fermata__srnand_1 (S_N to QN), inv_1 | the arc through both gates, Q into one inv_1 input or four | none |
| srnand_sn_q_qn1, srnand_sn_q_qn4 | fermata__srnand_1 (S_N to Q), inv_1 | the arc through one gate, QN into one inv_1 input or four | none |
| srnor2b_s_q_qn1, srnor2b_s_q_qn4 | fermata__srnor2b_1 (S to Q), inv_1 | the arc through both gates, QN into one inv_1 input or four | none |
| srnor2b_s_qn_q1, srnor2b_s_qn_q4 | fermata__srnor2b_1 (S to QN), inv_1 | the arc through one gate, Q into one inv_1 input or four | none |

Each path's first transition lies on the index_1 of the cell its input drives, as the library
writes it, and the second lies between two of its points. The bench checks both against the
corner's library. Every output port carries a load (5 to 20 fF), so that no output is timed into
nothing, but fanout16_open's g0, whose only load is L1's input, and the out of fanout8_net and
fanout16_net, whose loads are their receivers' inputs. Receivers' outputs that drive nothing are
left open, as a design may leave them. src/paths/mod.rs has a test that the set holds every cell
and every input of the two-input cells, fan-outs of 1, 2 and 4, inv_1 into 4, 12 and 16 inv_4
inputs and into 16 with 15 of their outputs open, the endpoint on an inv_1's own net into 8 inv_4
inputs with their outputs open and into 16 with each loaded, at least three wires of 100 ohm to 10
kohm and 5 to 50 fF, and each
latch's set input along both its arcs with one and with four inv_1 inputs on the other output.

A wire is a ladder: c_ff[0] at the driver pin, then each resistor with the capacitance at its far
end, the last at the net's one sink (a cell input or the output port). The generator
(src/paths/spef.rs) writes each path's wires as SPEF (IEEE 1481, fF and ohm) into
build/paths/CORNER/PATH.spef, and the same values go into the SPICE deck as resistors and
capacitors, so the two sides see one RC.

## OpenSTA side

tcl/paths.tcl reads the corner's merged library build/lib/CORNER/fermata_CORNER.lib, the path's
netlist and its SPEF, sets set_load on every output port, and for each input transition
set_input_transition on the input port, then reports the path from the input port to the endpoint
for each input edge that the path runs (both, but on the latch paths) with OpenSTA's default delay
calculator, and writes the delays as SDF with write_sdf (one SDF a transition). It also reports
max_slew and max_capacitance violators. A max_capacitance violator fails the path. A run whose pin
OpenSTA puts past its max_transition lies outside the library's limits where ngspice's transition
there is past the limit too, and such a run is printed with both transitions and not judged (the
figure timed_path_outside_limits counts them). Where only OpenSTA puts it past, the design lies
inside the characterised range and the run is judged. A second, fresh
OpenSTA reads each SDF back and must find every delay of the design annotated. src/paths/sta.rs
takes the arrivals from the text report (six decimals of the time unit) and checks them pin by pin
against the JSON report of the same path. Any line with "Warning" or "Error" in a log or report
fails the path, and so does a report with no path.

## ngspice side

decks/path.sp holds every path of the corner in one circuit, on the transistor netlists, with each
path's input driven by its own PWL source along the library's normalized_driver_waveform (read from
the corner's merged library) at the path's transition. One transient runs a transition index and
an input edge for every path that runs that edge at once, so a corner costs one model load and four
transients. Each job measures, for every pin that moves, the time from the path input's 50 %
crossing to the pin's 50 % crossing in the edge that the cells' functions and the latches' arcs
give, and stops once every such node is within 1 % of its final rail. The largest step is 1 ps, as
in the arc jobs. Each pin's 20 to 80 % transition is measured too and printed beside OpenSTA's in
the stage table. OpenSTA's edge at each pin must match that edge, or the path fails. Before the
edge every such pin must rest within 1 % of the swing of the rail its edge starts from, which the
job takes as the pin's mean from the operating point to the edge's start (20 ps).

## The figures

For each corner `fermata-check bench paths` prints:

| figure | what |
|---|---|
| timed_path_error_pct | worst endpoint error over every path, transition and input edge (%), the gated figure |
| timed_path_worst_stage_share | worst stage error over the arc bound of the limits (5 % or 2 ps) |
| timed_path_worst_stage_error_ps | that stage's error (ps) |
| timed_path_worst_stage_error_pct | that stage's error in percent, where ngspice's stage delay is positive |
| timed_path_runs, timed_path_outside_limits, timed_path_skipped | runs joined, runs outside the library's limits, paths not run |
| timed_path_cpu_s | CPU seconds of the bench, its sta and ngspice processes included |

A stage is one cell on the path, from its input pin to its output pin. Stages are graded over the
arc bound rather than in percent, because a stage's delay can be a few picoseconds or below zero:
an inv_4 with 5 fF under the slow edge of an inv_1 that drives four of them switches before its
input reaches 50 %. The table of every endpoint and every stage goes to stderr and to
build/paths/CORNER/report.md.

Under signoff the bench simulates the transistor side again on one worker with no cache, on
signoff's $SIGNOFF_NETLIST under $SIGNOFF_HEADER. The bench names inv_4, fermata__srnand_1,
fermata__srnor2b_1 and fermata__srnor_1 as its cells, because signoff's netlist holds the named
cells and what they instantiate: srnand_1 brings nand2_2, srnor2b_1 brings fermata__nor2b_1 and
with it nor2_1 and inv_1, and srnor_1 brings nor2_1 again. No list brings each subcircuit once, so
the bench reads the netlist and writes build/paths/CORNER/subcircuits.spice with every subcircuit
once: of two definitions alike it keeps the first, and two that differ fail the bench, since
ngspice would keep the first of them with no more than a warning. A line that is neither a
subcircuit, an include nor a comment fails too. `make paths` runs the same at every corner with
the kit's models and the cells' own files, through the cache.

The bench reads the corner's manifest first. A path that holds a cell left out at that corner is
not run. The bench prints it with the cause from the manifest, and fails unless that cell's
present row (fermata:liberty:CELL/CORNER/present) stands in signoff/pending. The same holds for a
latch arc left out of a written cell (below).

## The latch paths

Each RS latch is timed from its set input, S rising or S_N falling, with the reset input tied to
its deasserted level, along both arcs from that input: the arc through both gates (S to Q of
srnor_1 and srnor2b_1, S_N to QN of srnand_1) and the arc through one gate (S to QN, S_N to Q).
The latch output on the arc drives one inv_1 whose output is the endpoint port, so the latch, like
every other cell of the set, drives a real receiver; the other output drives one inv_1 input or
four. Every inv_1 output is a port with 5 fF. The transitions are 53.1 and 90 ps for srnor_1 (on
and between nor2_1's grid), 23.1 and 40 ps for srnand_1 (nand2_2's) and 122.5 and 200 ps for
srnor2b_1 (inv_1's), checked against the corner's library as for the other paths.

Starting state. With both inputs deasserted the latch holds either state. The deck sets its two
output nets by .nodeset to the state that the arc leaves, which the cell's arcs give: the state
that the other input, asserted, would leave, Q low and QN high for every set path. Only the latch
paths write nodeset lines; a deck of gate paths holds none. A latch that the operating point
leaves in the other state fails the check before the edge.

One edge. A latch input has an arc on its asserting edge only, so paths.toml names each latch
path's edges: ["rise"] for srnor_1 and srnor2b_1, ["fall"] for srnand_1. The set is refused where
a latch path names no edges, or where an edge it names reaches a latch as the other edge. OpenSTA
reports those edges alone; it needs sta_preset_clear_arcs_enabled, without which it keeps preset
and clear arcs out of its timing graph and finds no path. Through the transient of the other edge
the path's input rests at its deasserted level and nothing of the path is measured.

The other output's load. On an arc through both gates the other output switches first, and its
load lies inside the arc; the library holds it as the table's third axis,
related_out_total_output_net_capacitance. OpenSTA 3.1.0 reads such a table but looks it up at no
load on the other output, whatever that output drives: in src/paths/sta.rs a made-up latch whose
S to Q reads 0.1 ns more at 0.02 pF on QN gives the value at no load with 1 fF or 20 fF there.
ngspice sees that load. In tests/paths_spice.rs at tt_027C_1v80 (the kit's linear ramp, 53.1 ps),
Q of srnor_1 arrives 133.1 ps after S with QN into one inv_1 input and 159.0 ps with four. char
leaves every arc through both gates out of the written library, because OpenSTA's reading at zero
load misses it by 79 to 95 % ("Latch cell notes"), so the six paths through those arcs are not run
and the paths through one gate are the ones timed.

Left-out arcs. A latch arc that char leaves out of a written cell stands in the corner's manifest
under arcs_left_out. A path that times such an arc is not run: the bench prints the path with the
cell, the arc and the reason, and fails unless signoff/pending holds the row
arc:CELL:RELATED-OUTPUT, for example arc:fermata__srnor_1:S-Q. A path times the arcs from the
latch's input to the outputs that lead to its endpoint, so srnor_s_q_qn4 times S to Q and not S to
QN.

## What limits the paths

Two things made OpenSTA's paths differ from ngspice. The library handles the second. It handles
the first only up to what one NLDM figure a pin edge can carry.

The receivers. A gate input that switches takes its Miller charge where its own output moves. One
NLDM pin capacitance sets both the driver's delay to its net's 50 % and the transition that the
receiver is timed on. A path that ends on the net needs the receivers' charge up to the net's
threshold. A path that ends behind a receiver needs their charge up to their output crossing,
since their Miller charge after 50 % stretches the net's edge. rise_capacitance and
fall_capacitance are the middle of the range that these two figures take at the grid's slowest
slew over the receiver's first and middle load ("NLDM method notes", Pin capacitance). The paths on
either side of that range err in opposite directions. At
tt_027C_1v80:

- fanout8_net, with the input rising at 10 ps: the inv_1's rising net into 8 inv_4 with their
  outputs open, whose outputs fall before the net's 50 %, reads 558.41 ps against 610.51 ps
  (8.53 % fast);
- with the input falling, the net falls, and it reads 213.92 ps against 201.16 ps (6.34 % slow);
- fanout16_open, with the input rising at 53.1 ps: the inv_1 stage reads 397.82 ps against
  373.44 ps and the first inv_4's stage 115.30 ps against 162.16 ps, so g0 reads 513.12 ps against
  535.60 ps (4.20 % fast).

One figure also cannot follow the net's slew. fanout4_inv4 is an inv_4 into four inv_4 under the
grid's fastest input edge. Its net's edge is fast, and its receivers' outputs move late, so the
figure taken at the slowest slew is high for it. With the input falling at 10 ps its inv_4 stage
reads 84.18 ps against 74.04 ps, and the path 8.32 % slow.

fanout8_net's rising net and fanout4_inv4 pull inv_4 A's rise_capacitance in opposite directions.
On copies of the tt_n40C_1v80 library with that figure scaled by 0.97 to 1.076 (OpenSTA only,
the ngspice side from the cache, 2026-12-23), the path set stayed within 10 % at 1.00 and 1.01
times the written figure. At 0.99 fanout8_net read 10.48 % fast, and at 1.02 fanout4_inv4 read
10.29 % slow. The gate holds at every corner, but with that little room.

The receivers' own load pulls the figure the other way. A path outside the set, the endpoint on an
inv_1's net into 12 inv_4, each inv_4 into one inv_1 through 100 ohm with 25 + 25 fF, is inside
the library's limits. Its receivers' outputs fall late, and they take less than the written figure
by the net's 50 %. It read 824.72 ps against 739.23 ps at tt_027C_1v80 (input rising at 10 ps,
11.56 % slow) and 882.01 ps against 785.43 ps at tt_n40C_1v80 (12.30 % slow). These runs were
`fermata-check paths` on a scratch copy of the path set with the libraries of the `make signoff`
below, 2026-12-23, and the library copies above for tt_n40C_1v80.

At tt_027C_1v80, with inv_4 A's rise_capacitance scaled by 0.985, this path read 9.94 % slow and
fanout8_net 9.84 % fast. At 0.98 fanout8_net read 10.27 % fast. At tt_n40C_1v80 this path read
11.75 % slow at 0.995 and 11.21 % at 0.99. fanout8_net read 10.05 % and 10.48 % fast there, so no
one figure serves both paths at that corner. The same net with 16 such receivers
read 10.70 % slow at tt_027C_1v80, past max_transition. So the library does not hold 10 % on every
path inside its limits. The path is named here and is not in the set, where the gate would fail
every build. A receiver model that follows the net's slew and the receiver's load, CCS's
receiver_capacitance, is the field's answer, and it stands in plan:release:ccs.

The driver waveform. Each inner stage of a path is driven by another cell's output, whose tail
into the rail is much longer than the kit's linear ramp of the same 20 to 80 % transition. The
library carries a measured normalized_driver_waveform ("NLDM method notes", Driver waveform), and
the tables are characterised with it.

## Figures

The library as it stands: the nine-corner `make signoff` of 2026-12-23 (04:15 to 05:01 UTC, at commit 184c7db) and then `make paths` on the
library it wrote. The error is the worst over every path, transition and input edge inside the
library's limits. Some runs lie past max_transition in OpenSTA and in ngspice, and they are not
judged. At the ss corners and at tt_n40C_1v80 these are the inv_1's rising edge into 16 inv_4
inputs (fanout16_inv1, fanout16_open and fanout16_net), and at ss_n40C_1v60 and ss_027C_1v60 into
12. Their errors are at most 9.90 % (fanout16_net at tt_n40C_1v80, OpenSTA fast).

| corner | worst path (%) | worst path | runs outside the limits |
|---|---|---|---|
| tt_027C_1v80 | 8.85 | fanout16_net, input rising at 10 ps, OpenSTA fast | 0 |
| ss_n40C_1v60 | 4.95 | fanout16_net, input falling at 10 ps, OpenSTA slow | 8 |
| ff_n40C_1v95 | 8.43 | fanout4_inv4, input falling at 10 ps, OpenSTA slow | 0 |
| tt_n40C_1v80 | 9.62 | fanout8_net, input rising at 10 ps, OpenSTA fast | 6 |
| tt_125C_1v80 | 7.37 | fanout8_net, input rising at 10 ps, OpenSTA fast | 0 |
| ss_027C_1v60 | 8.00 | fanout8_net, input rising at 10 ps, OpenSTA fast | 8 |
| ss_125C_1v60 | 7.95 | fanout8_net, input rising at 10 ps, OpenSTA fast | 6 |
| ff_027C_1v95 | 7.93 | fanout4_inv4, input falling at 10 ps, OpenSTA slow | 0 |
| ff_125C_1v95 | 7.39 | fanout4_inv4, input falling at 10 ps, OpenSTA slow | 0 |

Over the nine corners, the paths that end on the inv_1's net read at most 9.62 % (fanout8_net)
and 8.85 % (fanout16_net). fanout4_inv4 reads at most 8.80 % and fanout16_open 4.79 %. Of the
paths behind a receiver with its output loaded, fanout16_inv1 reads at most 3.40 % and
fanout12_inv1 3.07 %. The worst paths are the two ends of the pin figure's range ("What limits
the paths"). The design target of 2 % is not met, and it stands in signoff/pending.

Under the earlier rule (the charge up to the input threshold), which point of the spread to write
was probed on copies of the merged libraries of commit ef29bc9,
each with every input pin's figure taken at another point of its spread (OpenSTA only, the
ngspice side from the cache, 2026-12-22). The worst endpoint error over the nine corners:

| slew | middle load (%) | first load (%) |
|---|---|---|
| 0.1225 ns (the middle slew) | 13.48 | |
| 0.282 ns | 11.02 | 9.71 |
| 0.651 ns | 9.37 | 11.73 |
| 1.5 ns (the slowest slew) | 8.62 | 14.69 |

At the first load the figure at slow slews is the largest of the spread, and OpenSTA came out
slow on fanout4_inv4 (fast edges into four inputs) and fast elsewhere. The slowest slew with the
middle load was written, and it gave the least worst error of these points. The present rule
takes its figures at that slowest slew ("NLDM method notes", Pin capacitance).

Earlier figures, before the high fan-out paths. The endpoint error is the worst over the six gate
paths, two transitions and two input edges at each
corner. The latch paths came later, with the same worst figure at every corner to the
second decimal: under the `signoff run` of 2026-12-20 23:16 UTC on the build of commit 14ae901, the
worst latch path was srnor_s_qn_q4 at ff_n40C_1v95 (2.79 %), and fanout4_inv1 stayed the worst
path at every corner. Runs, all on this machine on 2026-12-20, each `make JOBS=8` and then
`fermata-check paths --jobs 8` on the library it wrote:

- landed: the library of commit cae7701, kit ramp and pin capacitance as charge over swing;
- receiver: commit a8e6e91, kit ramp and the receiver capacitance;
- measured waveform: commit 90032a7, the measured driver waveform and the receiver capacitance, the
  library as it stands.

| corner | landed (%) | receiver (%) | measured waveform (%) |
|---|---|---|---|
| tt_n40C_1v80 | 9.89 | 8.41 | 5.73 |
| tt_027C_1v80 | 10.01 | 8.40 | 5.96 |
| tt_125C_1v80 | 10.13 | 8.39 | 6.78 |
| ss_n40C_1v60 | 8.55 | 10.10 | 4.73 |
| ss_027C_1v60 | 9.38 | 10.76 | 5.60 |
| ss_125C_1v60 | 10.42 | 9.98 | 6.42 |
| ff_n40C_1v95 | 8.92 | 6.65 | 5.28 |
| ff_027C_1v95 | 9.04 | 6.56 | 5.32 |
| ff_125C_1v95 | 8.58 | 6.61 | 6.42 |

In the landed library OpenSTA was slow on the inverter paths (fanout4_inv1 by 7 to 10 %) and fast
on rc_slow (by 5 to 9 %), whose inv_1 behind the 2 kohm wire was 22 ps fast at tt_n40C_1v80. With the receiver capacitance alone
it was fast on every path. With the measured waveform the worst path at every corner is
fanout4_inv1, and OpenSTA is fast on it (5.96 % at tt_027C_1v80, input falling at 53.1 ps:
302.81 ps against 321.99 ps). The worst stage at tt_027C_1v80 is that path's U2, an inv_4 receiver with 5 fF, under
the inv_1's slow edge: 64.55 ps in OpenSTA against 73.70 ps (9.16 ps, 12.4 %, 2.48 times the arc
bound). The edge it is timed on is the cause: the inv_1's output transition into the four inputs
reads 115.4 ps in OpenSTA against 146.4 ps in ngspice, since the receivers take more charge
between 50 and 80 % of the swing than up to 50 %, which one NLDM pin capacitance cannot hold (CCS
splits it into receiver_capacitance1 and receiver_capacitance2, a later release). The design target
of 2 % is not met, and it stands in signoff/pending.

A probe of that time on the six gate paths took the pin capacitances at other points of the
spread in the same way. Over the nine corners the worst endpoint error was 6.78 % at the middle
slew and load, 4.76 % at 0.651 ns with the middle load, 5.12 % at 0.282 ns, and 21.9 % at 10 ps
with the first load. Taken as charge over swing at the middle point the worst was 11.62 %, so the
receiver capacitance is needed with the measured waveform too.

Receiver capacitance at tt_027C_1v80 (fF), the rise and fall then written (at the middle slew) and
the spread over the 7 grid slews at the grid's first and middle load, with the ratio of each point
to its own charge over swing (run: measured waveform):

| cell | pin | rise | fall | rise, spread | fall, spread | ratio to charge over swing |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | A | 1.917 | 1.637 | 1.575 to 2.353 | 1.523 to 1.658 | 0.743 to 1.143 |
| sky130_fd_sc_hd__inv_4 | A | 7.676 | 6.541 | 6.048 to 9.719 | 6.035 to 6.636 | 0.736 to 1.181 |
| sky130_fd_sc_hd__nor2_1 | A | 1.909 | 1.619 | 1.732 to 2.158 | 1.544 to 1.664 | 0.760 to 1.064 |
| sky130_fd_sc_hd__nor2_1 | B | 1.886 | 1.620 | 1.467 to 2.330 | 1.491 to 1.646 | 0.714 to 1.132 |
| sky130_fd_sc_hd__nand2_2 | A | 3.786 | 3.250 | 3.091 to 4.560 | 2.841 to 3.323 | 0.693 to 1.108 |
| sky130_fd_sc_hd__nand2_2 | B | 3.868 | 3.272 | 3.279 to 4.367 | 3.115 to 3.314 | 0.787 to 1.079 |
| fermata__nor2b_1 | A | 1.909 | 1.617 | 1.748 to 2.117 | 1.559 to 1.664 | 0.765 to 1.044 |
| fermata__nor2b_1 | B | 1.891 | 1.617 | 1.586 to 2.207 | 1.515 to 1.645 | 0.736 to 1.072 |

The rising value moves with the input's slew far more than the falling one, because the inverters
switch below 50 % of the supply: a rising input has already swung the output by its threshold and
carries that Miller charge, a falling one has not. The values then written lay between 0.79 and
0.94 of charge over swing. The figures written now, and their ratios at every corner, are in "NLDM
method notes", Pin capacitance.
