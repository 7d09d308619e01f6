# NLDM method notes

`fermata-check char` measures every NLDM table and pin capacitance on circuits that stay loaded in
libngspice sessions, and each job changes a loaded circuit by `alterparam` instead of loading a
deck of its own. Each figure below names the run that made it.

## Fixtures

| template | circuit | one job |
|---|---|---|
| decks/arc.sp | 7 copies of the cell on one set of input sources, each copy with its own output load | one input edge (rise or fall) at one slew, up to 7 loads |
| decks/pincap.sp | 1 copy, its output loaded | one edge of one input, the charge its source delivers |

One circuit is loaded a (cell, process, fixture): the kit's models through
`.lib libs.tech/combined/sky130.lib.spice PROCESS`, the cell's netlist by `.include`. A job varies
it by `alterparam` (the edge's time points, each input's start and end level, each copy's load),
then `reset`, `option temp`, and a `bg_tran`. Because `reset` drops the temperature that
`option temp` set, the temperature is set again after every reset. Each deck carries a B source of
`temper`, and a job whose reported temperature differs from its own fails.

- Input edge: the library's normalized_driver_waveform ("ramp", read from the kit's
  tt_025C_1v80 header), its time points interpolated in index_1 at the job's slew; the ramp's
  0 to 100 % time is slew/0.6. The edge starts at 20 ps, after a flat start from the DC point.
- Delay: input at input_threshold_pct (50 %) to output at output_threshold_pct (50 %).
  Transition: output slew_lower to slew_upper (20 to 80 %), divided by slew_derate_from_library (1.0).
- Side inputs (none for the inverters) hold their sensitising level from the function.
- A run is halted through the SendData watcher once the input edge is over and each measured
  output is within 1 % of its final rail. The analysis ends 200 ns after the edge at the latest: a
  run that has not settled by then fails (the count limit is 200 ns over the largest step).
- Largest step: jobs run in passes, the lightest needed loads of each slew first. A job's largest
  step is a twentieth of the 20 to 80 % transition measured at the same slew and input edge on the
  next lighter load, and never below 1 ps. An output edge slows as its load grows, so that
  transition bounds every transition of the job from below. A job with no lighter load measured
  (the lightest loads of a slew) runs at 1 ps. The figures of this rule are in "Largest step
  against a fixed 1 ps step" below.
- Pin capacitance: rise and fall, the charge the input's source delivers from the edge's start until
  the output settles, over VDD, at the middle grid point (index_1[3], index_2[3]). Over a whole
  settled edge the rise and fall charges are equal but for the residue past 1 % of the swing
  (charge conservation between the same two states), so rise and fall differ by under 0.05 % here.

## Largest step against a fixed 1 ps step

Run: `fermata-check char --corners tt_027C_1v80 --jobs 4` into two /tmp builds on 2026-12-20,
one with this rule and one from a local build whose STEPS_PER_TRANSITION was infinite, so that
every job ran at the 1 ps floor. The two runs shared the machine with other runs.

| figure | this rule | fixed 1 ps |
|---|---|---|
| jobs | 1280 | 1280 |
| time points | 762,165 | 2,322,442 |
| analysis seconds | 465 | 1207 |
| worker core-minutes | 14.1 | 25.5 |

Over the 3796 table entries of the five cells at their common grid points, the largest shift was
0.162 % (nor2_1, B to Y cell_fall at 1.5 ns and 2.24 fF: 14.292 against 14.315 ps), and no other
entry moved by more than 0.1 %. Three other rules were tried at the same corner and dropped. A
tenth of the transition moved 85 to 95 entries by more than 0.2 % (worst 0.43 %). A step of
200 ohm times the job's lightest load moved inv_4's fall_transition by up to 1.0 % (inv_4 and
nor2_1 only). The larger of that and the edge over 100 moved light loads at slow slews by up to
2.7 %, and by 8.8 % on a delay of 0.35 ps.

## Grid and the between-points check

The index grid is the kit cell's 7 by 7 grid (library.toml's `grid`), read from the kit's Liberty.
The check runs the geometric midpoints of every grid interval in both axes: for each grid cell, the
two slew-edge midpoints, the two load-edge midpoints and the centre, in all four tables. A point
misses when the table's bilinear value differs from ngspice by more than 4 % or 1.6 ps. That is a
design target inside the locked arc limits of 5 % or 2 ps, because our runs and signoff's own
differ by up to about 1 % at grid points, so a midpoint passing ours near the limit could fail
signoff's. A slew-edge miss adds that slew midpoint to index_1, a load-edge miss adds the load
midpoint to index_2, a miss at the centre alone adds both, and the new grid's new cells are checked
in the next round. After the fourth round (three of added points) a cell that still misses is left
out of the library and named in the manifest with its worst miss.

## Figures of the full run

Run: `make JOBS=8` on a clean build/ (no cache), 2026-12-19 about 22:20 UTC, on this 8-core
machine; ngspice-45 shared library. The values are the same in every run of the same code (no
random draw; the charge of a pin capacitance ends where the stop condition held, not where the
background run halted).

| figure | value |
|---|---|
| make wall time | 319 s (char 318 s) |
| worker CPU | 1236 s (20.6 core-minutes) |
| circuits | 12 (2 cells x 3 processes x 2 fixtures) |
| model loads | 15 for 12 circuits, 107 s |
| analysis time | 1016 s |
| session overhead: worker CPU over analyses and all loads | 1.10 |
| the budget's measure: worker CPU over analyses and one load a circuit | 1.12 (at most 1.25) |
| jobs | 3214 in 3 rounds, none failed |
| arc points measured | 17,564 (each arc's final grid with its midpoints, both input edges) |

An earlier scheduling rule, which gave a group another worker whenever its remaining work a
worker exceeded one load, spent 41 loads on the same work (the clean-clone CI run of commit
862bdc5 on 8 cores: 206 s wall, 1412 s worker CPU, 1.28 by the budget's measure); a group now
takes another worker only while its remaining work a worker exceeds six loads
(src/ngspice/pool.rs, SPREAD_LOADS).

Grids after the check, its worst miss as a share of the bound, and the pin capacitance (fF):

| corner | cell | grid | rounds | worst (table) | rise cap | fall cap |
|---|---|---|---|---|---|---|
| tt_n40C_1v80 | inv_1 | 11 x 13 | 3 | 0.677 (cell_fall) | 1.996 | 1.993 |
| tt_n40C_1v80 | inv_4 | 11 x 14 | 3 | 0.694 (cell_fall) | 7.994 | 7.974 |
| tt_027C_1v80 | inv_1 | 11 x 13 | 3 | 0.702 (cell_fall) | 2.053 | 2.050 |
| tt_027C_1v80 | inv_4 | 12 x 13 | 3 | 0.747 (cell_fall) | 8.211 | 8.201 |
| tt_125C_1v80 | inv_1 | 10 x 12 | 2 | 0.694 (cell_fall) | 2.138 | 2.135 |
| tt_125C_1v80 | inv_4 | 10 x 12 | 2 | 0.669 (cell_fall) | 8.555 | 8.544 |
| ss_n40C_1v60 | inv_1 | 8 x 9 | 2 | 0.907 (rise_transition) | 1.871 | 1.868 |
| ss_n40C_1v60 | inv_4 | 10 x 12 | 2 | 0.875 (fall_transition) | 7.484 | 7.474 |
| ss_027C_1v60 | inv_1 | 9 x 10 | 2 | 0.793 (cell_fall) | 1.932 | 1.929 |
| ss_027C_1v60 | inv_4 | 10 x 11 | 2 | 0.877 (fall_transition) | 7.726 | 7.715 |
| ss_125C_1v60 | inv_1 | 9 x 11 | 2 | 0.781 (cell_fall) | 2.023 | 2.020 |
| ss_125C_1v60 | inv_4 | 11 x 11 | 2 | 0.843 (cell_fall) | 8.094 | 8.083 |
| ff_n40C_1v95 | inv_1 | 12 x 13 | 3 | 0.742 (cell_fall) | 2.091 | 2.089 |
| ff_n40C_1v95 | inv_4 | 13 x 14 | 3 | 0.583 (cell_fall) | 8.380 | 8.354 |
| ff_027C_1v95 | inv_1 | 12 x 13 | 3 | 0.680 (cell_fall) | 2.148 | 2.145 |
| ff_027C_1v95 | inv_4 | 12 x 14 | 3 | 0.527 (cell_fall) | 8.602 | 8.579 |
| ff_125C_1v95 | inv_1 | 11 x 12 | 2 | 0.714 (cell_fall) | 2.228 | 2.226 |
| ff_125C_1v95 | inv_4 | 12 x 13 | 3 | 0.595 (rise_transition) | 8.922 | 8.905 |

-40 and 125 C are the edge of the device models' range.

## Sign-off of that build

Run: `signoff run signoff/fermata.toml` on the build above (signoff 1.6c), 2026-12-19 about
22:26 UTC, 29 s: SIGNOFF PASS,
lock, liberty (90 items), logic (18), arcs (168), reference (3), rebuilt (1) and faults (1) passed.

| figure | value |
|---|---|
| kit median error, tt_027C_1v80 against tt_025C_1v80 | 7.74 % (at most 25) |
| kit median error, ss_n40C_1v60 | 15.89 % |
| kit median error, ff_n40C_1v95 | 10.46 % |
| worst arc item, as a share of the bound | 0.77: inv_1 at ss_n40C_1v60, cell_fall between points, 3.85 % (4.52 ps) |
| planted fault swap_rise_fall | caught by arcs (inv_1 at tt_n40C_1v80, cell_fall 2105 against 1016 ps); its copy rebuilt the binary and ran `char` with 3214 jobs cached and none simulated; the faults check took 20 s |

The six corners with no kit table (tt at -40 and 125 C, ss and ff at 27 and 125 C) have no
reference figure; the arcs check simulates them.
