# fermata-check

fermata-check checks whether current-source models (CSM) of the project's sync and arbiter cells
predict the transistor netlist, metastable resolution included, well enough for flight logic. It
characterises each cell at each corner with ngspice through libngspice sessions, writes NLDM
Liberty and a CSM subcircuit per cell and corner, plays the models back against the transistor
netlist, and judges the written library and models with `signoff`. The design is in the architecture document, and doc/design_review.rst holds the review
table: every finding of the reviews with its severity, its fix and the test or run that covers it.

Built so far: five combinational cells and the three RS latches at the nine corners (tt, ss, ff at
-40, 27 and 125 C), with NLDM Liberty each, a current-source model for each combinational cell, and
each latch built from its gate's model and held against the transistor latch.

| cell | what it is | function |
|---|---|---|
| sky130_fd_sc_hd__inv_1 | inverter twin | Y = !A |
| sky130_fd_sc_hd__inv_4 | inverter twin, drive 4 | Y = !A |
| sky130_fd_sc_hd__nor2_1 | NOR2 twin | Y = !(A \| B) |
| sky130_fd_sc_hd__nand2_2 | NAND2 twin, two fingers a device | Y = !(A & B) |
| fermata__nor2b_1 | nor2_1 followed by two inv_1 | Y = !(A \| B) |
| fermata__srnor_1 | RS latch of two nor2_1 | latch, preset S, clear R |
| fermata__srnand_1 | RS latch of two nand2_2 | latch, preset !S_N, clear !R_N |
| fermata__srnor2b_1 | RS latch of two fermata__nor2b_1 | latch, preset S, clear R |

Each gets NLDM cell_rise, cell_fall, rise_transition and fall_transition from every input in the
side state that sensitises it, on the kit's 7 by 7 grid with the points the between-points check
adds, rise and fall pin capacitance as the largest, at the grid's slowest slew over two output
loads, of the charge into the pin up to its first output's threshold crossing over the swing
covered by then (the larger of rise and fall as `capacitance`), max_capacitance and max_transition on each output from the largest
characterised load and slew, and its drawn area. A twin's area is its
kit cell's footprint in the kit's LEF, and fermata__nor2b_1's is the sum of the cells it
instantiates, since it has no layout of its own.
Every table is characterised with the library's own normalized_driver_waveform, fermata_fo4: the
measured output edge of an inv_1 at a fan-out of four (cells/driver_waveform.toml, written by
`fermata-check driver-waveform`), in place of the kit's linear ramp, because cells inside a path
are driven by such edges ("NLDM method notes", Driver waveform).

A latch gets its latch group, preset and clear arcs from each input to each output on the
input's asserting edge, min_pulse_width on each input, pin capacitances and max_capacitance and
max_transition as the gates do ("Latch cell notes"). STA applies a min_pulse_width at any load up
to max_capacitance and at any transition, so the width is searched with the largest load on both
outputs and tried at the first, at the grid's slowest and fastest slews, and the widest is
written. signoff's pulse-load bench runs each written width again at max_capacitance, at both ends
of the input's slews. An arc through both gates (S to Q of
fermata__srnor_1) carries the other output's load inside it, which OpenSTA 3.1.0 does not look up,
so such an arc is left out of the written cell where OpenSTA would time it more than the
timed-path limit away, and it stands in signoff/pending with its measured error.

Each combinational cell also gets a current-source model, build/csm/CORNER/CELL.sp, a chain of stage models (one for a
twin, three for fermata__nor2b_1). A stage model holds the static currents into its output and its
stack node over the node voltages, and the small-signal capacitance matrix over the same nodes,
as XSPICE tables (doc/csm.md). A stage with a stack node holds its matrix a device group at a time,
each over its own terminals, so that the line where a series device's source and drain exchange
lies on a grid line. Every model is checked against its transistor netlist before it is
kept: delay and slew on unseen slew and load points within 5 % or 2 ps, and each capacitance matrix
entry within 5 % or 0.1 fF, also where the stack node sits in use. A model that misses is deleted
and named in the manifest with its measured error. Every part not built yet stands in signoff/pending.

The three latch gates (nor2_1, nand2_2 and fermata__nor2b_1) also get the RS flip-flop paper's gate
parameters at every corner (doc/gate.md): V_m and G from a DC transfer, G again from the model's
stage tables (the two must agree within 1.5 %, or the model is left out), RC and τ from the step
response, and from these α, the region on the α-G plane, G_c, the predicted ringing frequency and
the resolution rate. Each latch is also run at transistor level ("Latch study notes"): its inputs
are released δ apart with nothing on its outputs, δ0 is found by bisection from δ = ±0.1 ps (the flip at the centre, since
both gates are equal), t_p is measured at δ0 ± 10^-k s, and from these come τ_m and the
resolution rate, the critical input timing and whether the latch rings and at what frequency,
each checked by halving the largest timestep. A t_p point that resolves to the other side's
winner marks another flip, which is bisected and reported, and the points near it leave the fit.
τ_m is simulated a second way: a pole-zero analysis of the latch at its DC metastable point gives
its positive real pole λ, and where the latch does not ring τ_m must lie within 2 % of 1/λ.

Each latch is then built from its gate's written model, build/csm/CORNER/LATCH.sp ("Model latch
notes"), and run through the same study. Its runs are trials in one transient, four jobs of trials
a pass, so the model's tables are read once a job and not once a run: the run halts after each trial,
the next trial's edges and breakpoints are set, every state node is held at its DC value until the
next edges, and the run goes on. The model latch must agree with the transistor latch on whether it rings, and its resolution
rate, and where the transistor latch rings its frequency, must each lie within 5 %. A model latch
that misses is left out and listed as `csm:LATCH:CORNER` in signoff/pending. `fermata-check
latches` prints the studies beside the gate's predictions and the model latch beside the transistor
latch.

The written library is also timed over whole paths ("Timed path notes"): a fixed set of structural
Verilog paths in tests/cases/paths/, with fan-outs of 1, 2 and 4 and RC wires given to OpenSTA as
SPEF, is timed by OpenSTA on each corner's merged library and simulated in ngspice on the
transistor netlists. The worst endpoint error at each corner must stay within 10 %. OpenSTA writes
each path's delays as SDF, and a fresh OpenSTA reads them back. The set holds a path through each
latch with its other output into one and into four inv_1 inputs, and paths that end on a net that
also drives other cells' inputs.

## The commands

    make          # the main job: fermata-check char (every cell of cells/ at all nine corners), make lib
    make check    # cargo test beside make at the three kit corners, then make yosys-map, the model
                  # latch's tests on the models written, signoff run signoff/fermata-ci.toml, the
                  # pending list and make latches there
    make signoff  # make at all nine corners, then signoff run signoff/fermata.toml, the pending
                  # list and make latches at all nine

`make` runs on the embedded default: the cell set in cells/ and the kit at `$PDK_ROOT`
(sky130A's libs.tech/combined models and the sky130_fd_sc_hd tt_025C_1v80 header). `JOBS=N` sets
the worker count (default: the core count). Make builds the corners of a signoff configuration,
`CONFIG=FILE` (default signoff/fermata.toml, all nine), as `fermata-check corners` reads them, and
`CORNERS=C1,C2` names corners directly. On a fresh machine `.ci/run` installs what these use and
runs `make check`.

CI covers every cell at the three corners where the kit ships tables (tt_027C_1v80, ss_n40C_1v60
and ff_n40C_1v95) and judges them with `signoff run signoff/fermata-ci.toml`. It does not cover
the six other corners, which only `make signoff` judges, with the same limits. A release needs
SIGNOFF PASS from `make signoff`, and so does every change to a method or a deck.

Each corner's manifest records the hash of the source tree that wrote it (`fermata-check
tree-hash`: every file of src/, decks/, cells/ and tcl/, build.rs, Cargo.toml, Cargo.lock and the
Makefile). `make lib` and every bench refuse a corner that another tree wrote, so after a change
that `make check` has built at the kit corners, the six others are refused until `make signoff`
builds them again. Their unchanged jobs hit the cache.

`make check` and `make signoff` fail on SIGNOFF FAIL or SIGNOFF ERROR, on a run that prints no
verdict, on an accuracy gate standing in signoff/pending, and on a row keyed for the wrong
corners. A row for an item at a kit corner is keyed `fermata*:`, because both configurations
judge it, and a row for an item at one of the six other corners is keyed `fermata:`, because only
signoff/fermata.toml judges it. The project's own study rows (`study:CELL:CORNER`) and model
latch rows (`csm:CELL:CORNER`) are judged only in a run that built their corner.

## Tools the project needs

- `signoff`, the project's sign-off command (`signoff help`). Only its last line SIGNOFF PASS is
  signed off; SIGNOFF OPEN means all that failed stands in signoff/pending, and is not signed off.
- ngspice 45 as a shared library (libngspice.so.0, or the path in `NGSPICE_LIB`), with the
  kit's models at `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`.
- Rust (cargo), make, tclsh with tcllib (the merge), OpenSTA (`sta`) and Yosys with its ABC
  (tests read the written Liberty with both, and `make yosys-map` maps a design with it).

## Commands

    fermata-check char [--corners C1,C2] [--cells X,Y] [--jobs N] [--no-cache] [--build DIR]
    fermata-check points FILE [--jobs N] [--no-cache] [--build DIR]   # a sample of arc points, as CSV
    fermata-check corners CONFIG                        # the corners a signoff configuration judges, as C1,C2
    fermata-check tree-hash                             # the source tree's hash, as each manifest records it
    fermata-check pending signoff/pending [--corners C1,C2]   # the list; fails on an accuracy gate or a misplaced key
    fermata-check bench csm [--corner C] [--cells X,Y]  # the model figures of build/char, for signoff
    fermata-check bench gain --cells GATE               # under signoff: the gate's transfer G again, against the model's
    fermata-check bench model-latch [--corner C]        # the model latches of build/char, for signoff
    fermata-check bench paper                           # the paper's worked examples through the solvers
    fermata-check bench paths                           # under signoff: the timed paths at one corner, ngspice again on its netlist
    fermata-check bench pulse-load                      # under signoff: each latch input's written min_pulse_width at max_capacitance
    fermata-check paths [--corners C1,C2] [--jobs N]    # the timed paths with the kit's models, into build/paths/CORNER
    fermata-check gates [--build DIR] [--corners C1,C2] # every latch gate's parameters at each corner, as a table
    fermata-check latches [--build DIR] [--corners C1,C2]   # the latch study beside its gate's predictions and its model latch
    fermata-check latch-study [--corners C1,C2] [--cells X,Y] [--jobs N]   # the latch study alone, into build/latch/CORNER
    fermata-check driver-waveform                       # measure the driver waveform again into cells/driver_waveform.toml
    make lib                                            # merge build/lib/CORNER/cells by manifest, this tree's corners only
    make verdict                                        # signoff run $(CONFIG) and its verdict
    make sample                                         # renew reports/fermata_tt_027C_1v80.lib
    make bench                                          # the per-point benchmark (bench/README.md)
    make yosys-map                                      # tests/cases/adder4.v mapped on each corner's library
    make paths                                          # fermata-check paths at each corner
    make kit-paths                                      # the kit's own library on the same paths, kit corners

A corner subset writes into the same tree, so a cluster can run one job per corner and let
`make lib` merge.

## What char writes

| file | what |
|---|---|
| build/char/CORNER/CELL.json | measured tables (SI units), grids, pin capacitances, the between-points check, the model's figures, a latch gate's parameters, a latch's study (section `latch`) and its model latch's (section `model_latch`), cache keys of the runs |
| build/lib/CORNER/cells/CELL.lib | a whole Liberty library holding one cell |
| build/csm/CORNER/CELL.sp | the cell's current-source model, the subcircuit CELL__csm (generated) |
| build/csm/CORNER/CELL/*.tbl | its XSPICE table files |
| build/csm/CORNER/LATCH.sp | a latch built from its gate's model, the subcircuit LATCH__csm (generated), where it passes |
| build/char/CORNER/manifest.json | written last: the run, the source tree's hash, the cells and models written, those left out with their measured error or failed job |
| build/lib/CORNER/fermata_CORNER.lib | `make lib`: the cells the manifest lists, one header |
| build/char/run_stats.json | loads, load and analysis seconds, worker CPU, jobs run, cached and failed |
| build/cache/ | results keyed by the expanded circuit, commands, temperature, ngspice build and the simulation code's hash |
| build/run/wN/ | one run folder a worker, with its log |
| build/run/failed/ | a failed job's deck (.sp) and its error, commands and log (.txt) |

A (cell, corner)'s old outputs are deleted before its first job and written only when every job
passed; a failed job is listed with its commands and log and the run exits non-zero. A cell whose
tables still miss the between-points check (4 % or 1.6 ps at a midpoint, inside the specification's
5 % or 2 ps) after three rounds of added points is left out of the library and named in the
manifest with its measured error.

## Using a model

A model is the subcircuit CELL__csm with the cell's ports in the kit's order. It needs XSPICE (the
table2d and table3d code models) and no kit models. Its table files are named relative to
build/csm, so ngspice must find that folder in `NGSPICE_INPUT_DIR`:

    * inv_1 model driving 5 fF
    .include "build/csm/tt_027C_1v80/sky130_fd_sc_hd__inv_1.sp"
    vgnd vgnd 0 0
    vpwr vpwr 0 1.8
    va a 0 PWL(0 0 100p 0 150p 1.8)
    x1 a vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__inv_1__csm
    cl y 0 5f
    .tran 1p 1n
    .end

    NGSPICE_INPUT_DIR=$PWD/build/csm ngspice -b deck.sp

The bulk and well ports (VNB, VPB) are accepted and not used. The model is valid for node voltages
from 0.2 V below VGND to 0.2 V above VPWR; past that its tables hold their edge values and a
conductance of 1 mS draws the node back. The code models set up their tables again at the start of
every analysis: a transient of the nor2_1 model at tt_027C_1v80 took about 1.2 s for 200 ps and for
2 ns alike (plain `ngspice -b`, 2026-12-20), so a deck of many short analyses is slow.

`make yosys-map` maps the 4-bit adder of tests/cases/adder4.v onto each corner's merged library
with `abc -liberty` and the script `+strash;dc2;map;topo`, since the cell set has no buffer by
design, prints `stat -liberty`, and proves the mapped netlist equal to the RTL with a SAT proof.
An unmapped cell, a warning other than ABC's note on the missing buffer, or an undecided proof
fails it.

## Layout

    cells/     the netlists (one .subckt a file, the kit's port order) and library.toml
    decks/     SPICE deck templates (arc.sp, pincap.sp, iv.sp, cap.sp, playback.sp, transfer.sp, step.sp, latch.sp, pole.sp, path.sp; per_point.sp is the benchmark's)
    src/       cells, corners (the locked files as one list, a configuration's corners), tree (the source tree's hash),
               kit, measure, table, nldm, liberty, playback, gate (the paper's solvers), bench, char, points, pending
    src/paths/ the timed paths: the path set, its Verilog and SPEF, OpenSTA (sta.rs), ngspice (spice.rs), one corner's run
    src/steps/ one module a step of char: nldm, csm (extraction), gate (transfer and step), capacitance, playback
    src/csm/   the model: grids, XSPICE table files, stages, the writer, the capacitance check
    src/ngspice/  FFI, session, worker, job runner, pool, cache
    tcl/       merge_lib.tcl (make lib), paths.tcl (OpenSTA on one timed path)
    signoff/   the sign-off configurations and the pending list (below)
    tests/     cases, fixtures, faults (planted patches), integration tests
    reports/   the committed Liberty sample
    bench/     the benchmark against a per-point flow
    doc/       design_review.rst, method notes (nldm.md, csm.md, gate.md, paths.md, latches.md, latch_study.md, model_latch.md)

| file in signoff/ | what |
|---|---|
| fermata.limits.toml | locked copy: kind, kit, limits, the three kit corners and every [[spec]] row |
| fermata.corners.toml | locked copy: the six other corners |
| fermata.project.toml | the part both configurations share: cells, benches, the committed sample, faults |
| fermata-ci.toml | CI's configuration: the limits file and the project file, a lib for each kit corner |
| fermata.toml | the release configuration: both locked files and the project file, a lib for each of the nine corners |
| pending | every figure not met yet and every part not built yet, a row each |
