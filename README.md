# fermata-check

fermata-check checks whether current-source models (CSM) of the project's sync and arbiter cells
predict the transistor netlist, metastable resolution included, well enough for flight logic. It
characterises each cell at each corner with ngspice through libngspice sessions, writes NLDM
Liberty (and, later, a CSM subcircuit per cell and corner), and judges the written library with
`signoff`. The design is in the architecture document, and doc/design_review.rst holds the review
table: every finding of the reviews with its severity, its fix and the test or run that covers it.

Built so far: five combinational cells at the nine corners (tt, ss, ff at -40, 27 and 125 C).

| cell | what it is | function |
|---|---|---|
| sky130_fd_sc_hd__inv_1 | inverter twin | Y = !A |
| sky130_fd_sc_hd__inv_4 | inverter twin, drive 4 | Y = !A |
| sky130_fd_sc_hd__nor2_1 | NOR2 twin | Y = !(A \| B) |
| sky130_fd_sc_hd__nand2_2 | NAND2 twin, two fingers a device | Y = !(A & B) |
| fermata__nor2b_1 | nor2_1 followed by two inv_1 | Y = !(A \| B) |

Each gets NLDM cell_rise, cell_fall, rise_transition and fall_transition from every input in the
side state that sensitises it, on the kit's 7 by 7 grid with the points the between-points check
adds, rise and fall pin capacitance by charge over swing, and its drawn area. A twin's area is its
kit cell's footprint in the kit's LEF, and fermata__nor2b_1's is the sum of the cells it
instantiates, since it has no layout of its own. Every part not built yet stands in signoff/pending.

## The two commands

    make          # the main job: fermata-check char (every cell of cells/ at every corner), make lib
    make check    # cargo test, make, make yosys-map, signoff run, the pending list printed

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
- Rust (cargo), make, tclsh with tcllib (the merge), OpenSTA (`sta`) and Yosys with its ABC
  (tests read the written Liberty with both, and `make yosys-map` maps a design with it).

## Commands

    fermata-check char [--corners C1,C2] [--cells X,Y] [--jobs N] [--no-cache] [--build DIR]
    fermata-check points FILE [--jobs N] [--no-cache] [--build DIR]   # a sample of arc points, as CSV
    fermata-check pending signoff/pending               # the list; fails on an accuracy gate
    make lib                                            # merge build/lib/CORNER/cells by manifest
    make sample                                         # renew reports/fermata_tt_027C_1v80.lib
    make bench                                          # the per-point benchmark (bench/README.md)
    make yosys-map                                      # tests/cases/adder4.v mapped on each corner's library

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
tables still miss the between-points check (4 % or 1.6 ps at a midpoint, inside the specification's
5 % or 2 ps) after three rounds of added points is left out of the library and named in the
manifest with its measured error.

`make yosys-map` maps the 4-bit adder of tests/cases/adder4.v onto each corner's merged library
with `abc -liberty` and the script `+strash;dc2;map;topo`, since the cell set has no buffer by
design, prints `stat -liberty`, and proves the mapped netlist equal to the RTL with a SAT proof.
An unmapped cell, a warning other than ABC's note on the missing buffer, or an undecided proof
fails it.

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
