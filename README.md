# fermata-check

fermata-check checks whether current-source models (CSM) of the project's sync and arbiter cells
predict the transistor netlist, metastable resolution included, well enough for flight logic. It
characterises each cell at each corner with ngspice through libngspice sessions, writes NLDM
Liberty (and, later, a CSM subcircuit per cell and corner), and judges the written library with
`signoff`. The design is in the architecture document, and doc/design_review.rst holds the review
table: every finding of the reviews with its severity, its fix and the test or run that covers it.

Built so far: the two inverter twins (sky130_fd_sc_hd__inv_1 and __inv_4) at the nine corners
(tt, ss, ff at -40, 27 and 125 C): NLDM cell_rise, cell_fall, rise_transition and
fall_transition from A to Y on the kit's 7 by 7 grid with the points the between-points check
adds, and rise and fall pin capacitance by charge over swing. Every part not built yet stands in
signoff/pending.

## The two commands

    make          # the main job: fermata-check char (every cell of cells/ at every corner), make lib
    make check    # cargo test, make, signoff run signoff/fermata.toml, the pending list printed

`make` runs on the embedded default: the cell set in cells/ and the kit at `$PDK_ROOT`
(sky130A's libs.tech/combined models and the sky130_fd_sc_hd tt_025C_1v80 header). `JOBS=N` sets
the worker count (default: the core count). On a fresh machine `.ci/run` installs what these use
and runs `make check`.

`make check` fails on SIGNOFF FAIL or SIGNOFF ERROR, on a run that prints no verdict, and on an
accuracy gate standing in signoff/pending.

## Tools the project needs

- `signoff`, the project's sign-off command (`signoff help`). Only its last line SIGNOFF PASS is
  signed off; SIGNOFF OPEN means all that failed stands in signoff/pending, and is not signed off.
- ngspice 45 as a shared library (libngspice.so.0, or the path in `NGSPICE_LIB`), with the
  kit's models at `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`.
- Rust (cargo), make, tclsh with tcllib (the merge), OpenSTA (`sta`) and Yosys (tests read the
  written Liberty with both).

## Commands

    fermata-check char [--corners C1,C2] [--cells X,Y] [--jobs N] [--no-cache] [--build DIR]
    fermata-check points FILE [--jobs N] [--no-cache]   # a sample of arc points, as CSV
    fermata-check pending signoff/pending               # the list; fails on an accuracy gate
    make lib                                            # merge build/lib/CORNER/cells by manifest
    make sample                                         # renew reports/fermata_tt_027C_1v80.lib
    make bench                                          # the per-point benchmark (bench/README.md)

A corner subset writes into the same tree, so a cluster can run one job per corner and let
`make lib` merge.

## What char writes

| file | what |
|---|---|
| build/char/CORNER/CELL.json | measured tables (SI units), grids, pin capacitances, the between-points check, cache keys of the runs |
| build/lib/CORNER/cells/CELL.lib | a whole Liberty library holding one cell |
| build/char/CORNER/manifest.json | written last: the run, the cells written, the cells left out with their measured error or failed job |
| build/lib/CORNER/fermata_CORNER.lib | `make lib`: the cells the manifest lists, one header |
| build/char/run_stats.json | loads, load and analysis seconds, worker CPU, jobs run, cached and failed |
| build/cache/ | results keyed by the expanded circuit, commands, temperature, ngspice build and the simulation code's hash |
| build/run/wN/ | one run folder a worker, with its log |
| build/run/failed/ | a failed job's deck (.sp) and its error, commands and log (.txt) |

A (cell, corner)'s old outputs are deleted before its first job and written only when every job
passed; a failed job is listed with its commands and log and the run exits non-zero. A cell whose
tables still miss the between-points check after three rounds of added points is left out of the
library and named in the manifest with its measured error.

## Layout

    cells/     the netlists (one .subckt a file, the kit's port order) and library.toml
    decks/     SPICE deck templates (arc.sp, pincap.sp; per_point.sp is the benchmark's)
    src/       cells, corners, kit, measure, table, nldm, liberty, char, points, pending
    src/ngspice/  FFI, session, worker, job runner, pool, cache
    tcl/       merge_lib.tcl (make lib)
    signoff/   fermata.toml, fermata.limits.toml (locked copy), pending
    tests/     cases, fixtures, faults (planted patches), integration tests
    reports/   the committed Liberty sample
    bench/     the benchmark against a per-point flow
    doc/       design_review.rst, method notes (nldm.md)
