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
| nor_nand | nor2_1 (A), nand2_2 (B), nor2_1 (B), nand2_2 (A), and inv_1 on U3's output | every input of the two twins, side inputs tied to 0 (NOR) or 1 (NAND), fan-out 2 | 400 ohm, 5 + 5 fF |
| nor2b | fermata__nor2b_1 (A), fermata__nor2b_1 (B), inv_4 | both inputs of the buffered NOR2 | 3 x 500 ohm, 10 fF at each inner node and the far end |
| rc_slow | inv_4, inv_1, nor2_1 (A) | edges slowed by wires, one into the endpoint | 2 kohm with 20 + 20 fF, 1 kohm with 5 + 5 fF, 300 ohm with 2.5 + 2.5 fF |

Each path's first transition lies on the index_1 of the cell its input drives, as the library
writes it, and the second lies between two of its points; the bench checks both against the
corner's library. Every output port carries a load (5 to 20 fF), so that no output is timed into
nothing. src/paths/mod.rs has a test that the set holds every cell and every input of the two-input
cells, fan-outs of 1, 2 and 4, and at least three wires of 100 ohm to 10 kohm and 5 to 50 fF.

A wire is a ladder: c_ff[0] at the driver pin, then each resistor with the capacitance at its far
end, the last at the net's one sink (a cell input or the output port). The generator
(src/paths/spef.rs) writes each path's wires as SPEF (IEEE 1481, fF and ohm) into
build/paths/CORNER/PATH.spef, and the same values go into the SPICE deck as resistors and
capacitors, so the two sides see one RC.

## OpenSTA side

tcl/paths.tcl reads the corner's merged library build/lib/CORNER/fermata_CORNER.lib, the path's
netlist and its SPEF, sets set_load on every output port, and for each input transition
set_input_transition on the input port, then reports the path from the input port to the endpoint
for a rising and for a falling input with OpenSTA's default delay calculator, and writes the delays
as SDF with write_sdf (one SDF a transition). It also reports max_slew and max_capacitance
violators, and a path with any violator fails. A second, fresh OpenSTA reads each SDF back and
must find every delay of the design annotated. src/paths/sta.rs takes the arrivals from the text
report (six decimals of the time unit) and checks them pin by pin against the JSON report of the
same path. Any line with "Warning" or "Error" in a log or report fails the path, and so does a
report with no path.

## ngspice side

decks/path.sp holds every path of the corner in one circuit, on the transistor netlists, with each
path's input driven by its own PWL source along the library's normalized_driver_waveform (read from
the corner's merged library) at the path's transition. One transient runs a transition index and
an input edge for every path at once, so a corner costs one model load and four transients. Each
job measures, for every pin that moves, the time from the path input's 50 % crossing to the pin's
50 % crossing in the edge that the cells' functions give, and stops once every such node is within
1 % of its final rail; the largest step is 1 ps, as in the arc jobs. OpenSTA's edge at each pin must
match the edge from the functions, or the path fails.

## The figures

For each corner `fermata-check bench paths` prints:

| figure | what |
|---|---|
| timed_path_error_pct | worst endpoint error over every path, transition and input edge (%), the gated figure |
| timed_path_worst_stage_share | worst stage error over the arc bound of the limits (5 % or 2 ps) |
| timed_path_worst_stage_error_ps | that stage's error (ps) |
| timed_path_worst_stage_error_pct | that stage's error in percent, where ngspice's stage delay is positive |
| timed_path_runs, timed_path_skipped | runs joined, paths not run |
| timed_path_cpu_s | CPU seconds of the bench, its sta and ngspice processes included |

A stage is one cell on the path, from its input pin to its output pin. Stages are graded over the
arc bound rather than in percent, because a stage's delay can be a few picoseconds or below zero:
an inv_4 with 5 fF under the slow edge of an inv_1 that drives four of them switches before its
input reaches 50 %. The table of every endpoint and every stage goes to stderr and to
build/paths/CORNER/report.md.

Under signoff the bench simulates the transistor side again on one worker with no cache, on
signoff's $SIGNOFF_NETLIST under $SIGNOFF_HEADER. The bench names inv_4, nand2_2 and
fermata__nor2b_1 as its cells, because signoff's netlist holds the named cells and what they
instantiate, and fermata__nor2b_1 brings nor2_1 and inv_1. `make paths` runs the same at every
corner with the kit's models and cells/, through the cache.

The bench reads the corner's manifest first. A path that holds a cell left out at that corner is
not run; the bench prints it with the cause from the manifest, and fails unless that cell's
present row (fermata:liberty:CELL/CORNER/present) stands in signoff/pending.
