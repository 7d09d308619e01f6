# Timed path notes

The arcs check holds each table to ngspice one cell at a time, with an ideal source on the input
and an ideal capacitor on the output. A real path differs in two ways: each cell is driven by
another cell's output edge, and each cell's load is other cells' inputs and wires. We time a fixed
set of short paths with OpenSTA on a corner's written library and simulate the same paths at
transistor level in ngspice, and gate the worst endpoint error at each corner,
|STA - ngspice| / ngspice over every path, slew and input edge: at most 10 % over the paths outside
the class below (timed_path_error_pct), and at most 20 % over the class
(timed_path_class_error_pct).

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
| fanout8_net_wire, fanout12_net_wire | inv_4 into inv_1, whose net is the endpoint and drives 8 or 12 inv_4, each inv_4 into 25 fF, 100 ohm, 25 fF and one inv_1 | receivers whose outputs drive loaded wires and switch late; transitions 10 and 300 ps | 100 ohm, 25 + 25 fF on each receiver's output |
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
inputs with their outputs open and into 16 with each loaded, into 8 and into 12 with each
receiver's output on a wire, at least three wires of 100 ohm to 10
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
| timed_path_error_pct | worst endpoint error over every path, transition and input edge outside the class (%), gated at 10 % |
| timed_path_class_error_pct | the same over the class (%), gated at 20 % |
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

## The class and its bound

The class is every path whose endpoint is an output port on a net that also drives a cell input
(PathDef::in_class in src/paths/mod.rs, read from the netlist): fanout16_open, fanout8_net,
fanout16_net, fanout8_net_wire and fanout12_net_wire. Its bound is 20 %, twice the 10 % that every
other path keeps. The bench prints both figures at each corner, and each endpoint row of
build/paths/CORNER/report.md says whether its path lies in the class.

Why one NLDM figure cannot serve the class. A gate input takes its Miller charge as its own output
moves. One pin capacitance a pin edge sets both the driver's delay to its net's 50 % and the
transition that the receiver is timed on. A path that runs on through the receivers needs their
charge up to their output crossing, and the written figure is the largest of that charge over the
spread ("NLDM method notes", Pin capacitance), so such paths read slow rather than fast. A path
that ends on the net needs the receivers' charge up to the net's threshold, and that depends on
how soon each receiver's output moves, so on its own load. Receivers whose outputs are open switch
before the net's threshold and take more by then than the figure: fanout8_net's rising net reads
fast, up to 10.42 % (tt_n40C_1v80). Receivers that drive loaded wires switch late and take less:
fanout12_net_wire's falling net reads slow, up to 13.43 %. No single figure serves both, nor the
paths outside the class with it.

The kit's own library on the same paths. `make kit-paths` (`fermata-check paths --kit-library`)
times the kit's sky130_fd_sc_hd tables in OpenSTA on every path whose cells it ships, against the
same ngspice runs, at the three kit corners: tt_025C_1v80 against the runs at tt_027C_1v80,
ss_n40C_1v60 and ff_n40C_1v95 against their own. It writes build/paths/CORNER/kit.md. In the run of
2026-12-23 (commit 3c71590, on the libraries of `make` at 13d96b3; the kit's side does not depend
on the written library):

| corner | worst in the class (%) | worst outside the class (%) | paths past the kit's max_capacitance |
|---|---|---|---|
| tt_027C_1v80 | 33.75 (fanout12_net_wire, input falling at 10 ps, OpenSTA slow) | 24.06 (fanout4_inv4, slow) | none |
| ss_n40C_1v60 | 51.14 (fanout8_net, input falling at 10 ps, slow) | 50.58 (fanout4_inv4, slow) | fanout12_inv1, fanout16_inv1, fanout16_open, fanout16_net, fanout12_net_wire |
| ff_n40C_1v95 | 39.14 (fanout16_net, input rising at 10 ps, fast) | 36.15 (fanout16_inv1, fast) | none |

At tt_025C_1v80 the kit reads fanout8_net 25.47 % fast on the rising net and 33.28 % slow on the
falling one, and fanout8_net_wire 8.33 % fast and 33.54 % slow. So the kit's library misses 10 % on
the class at every kit corner, by more than on the paths outside it. It misses 10 % outside the
class too, since its tables are not these netlists' at these corners (its inv_chain reads 19.15 %
slow at tt), so its figures are the reason for a wider bound on the class and not a yardstick for
our other paths. The paths whose net lies past the kit's max_capacitance are not timed on its
library and are named in kit.md.

Where a path of the class misses 20 %, the gate fails; it never moves to signoff/pending.

The driver waveform. Each inner stage of a path is driven by another cell's output, whose tail
into the rail is much longer than the kit's linear ramp of the same 20 to 80 % transition. The
library carries a measured normalized_driver_waveform ("NLDM method notes", Driver waveform), and
the tables are characterised with it.

## Figures

`fermata-check paths` of 2026-12-23 (commit 3c71590) on copies of the nine libraries of `make` at
13d96b3 with every input pin's rise_capacitance and fall_capacitance written by the present rule
from the same build/char spreads (the ngspice side from the cache). The libraries that `make`
then wrote at the commit of the rule (2026-12-23, 15:10 to 15:12 UTC) hold the same figure on every
pin, compared at all nine corners, and the same text elsewhere. Some runs lie past
max_transition in OpenSTA and in ngspice and are not judged: the inv_1's rising edge into 16 inv_4
inputs at the ss corners and tt_n40C_1v80, and into 12 at ss_n40C_1v60 and ss_027C_1v60.

| corner | outside the class (%) | worst path outside | in the class (%) | worst path in the class | runs outside the limits |
|---|---|---|---|---|---|
| tt_027C_1v80 | 7.22 | fanout4_inv4, input falling at 10 ps | 13.35 | fanout12_net_wire, input falling at 10 ps | 0 |
| ss_n40C_1v60 | 7.48 | fanout4_inv4, input falling at 10 ps | 10.99 | fanout8_net_wire, input rising at 300 ps | 10 |
| ff_n40C_1v95 | 5.96 | fanout4_inv4, input falling at 10 ps | 12.92 | fanout12_net_wire, input falling at 10 ps | 0 |
| tt_n40C_1v80 | 8.09 | fanout4_inv4, input falling at 10 ps | 13.89 | fanout16_net, input falling at 10 ps | 6 |
| tt_125C_1v80 | 6.67 | fanout4_inv4, input falling at 10 ps | 11.97 | fanout12_net_wire, input falling at 10 ps | 0 |
| ss_027C_1v60 | 7.86 | fanout4_inv4, input falling at 10 ps | 12.16 | fanout16_net, input falling at 10 ps | 10 |
| ss_125C_1v60 | 7.22 | fanout4_inv4, input falling at 10 ps | 12.52 | fanout12_net_wire, input falling at 10 ps | 6 |
| ff_027C_1v95 | 5.85 | fanout4_inv4, input falling at 10 ps | 11.66 | fanout12_net_wire, input falling at 10 ps | 0 |
| ff_125C_1v95 | 6.09 | fanout4_inv4, input falling at 10 ps | 9.97 | fanout8_net_wire, input falling at 10 ps | 0 |

Over the nine corners, OpenSTA reads every path outside the class within 3.68 % fast (rc_slow) and
8.09 % slow (fanout4_inv4). In the class it reads fanout8_net and fanout16_net up to 10.42 % fast on
their rising net and up to 13.89 % slow on their falling one, the two wired paths up to 13.43 %
slow, and fanout16_open within 1.70 %. The design target of 2 % is not met, and it stands in
signoff/pending (plan:timed-paths-target).
