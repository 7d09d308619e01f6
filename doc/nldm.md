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

- Input edge: the library's normalized_driver_waveform, fermata_fo4, its time points
  interpolated in index_1 at the job's slew. It is the measured output edge of an inv_1 at a
  fan-out of four, not the kit's linear "ramp" ("Driver waveform" below). The edge starts at
  20 ps, after a flat start from the DC point.
- Delay: input at input_threshold_pct (50 %) to output at output_threshold_pct (50 %).
  Transition: output slew_lower to slew_upper (20 to 80 %), divided by slew_derate_from_library (1.0).
- Side inputs (none for the inverters) hold their sensitising level from the function.
- A run is halted through the SendData watcher once the input edge is over and each measured
  output is within 1 % of its final rail. The analysis ends 200 ns after the edge at the latest: a
  run that has not settled by then fails (the count limit is 200 ns over the largest step).
- Largest step: the lightest needed loads of each slew run first, and the heavier ones join the
  batch as soon as those are measured. A job's largest
  step is a twentieth of the 20 to 80 % transition measured at the same slew and input edge on the
  next lighter load, and never below 1 ps. An output edge slows as its load grows, so that
  transition bounds every transition of the job from below. The lightest loads of a slew have no
  lighter load, so that job waits for the next faster slew's run on the same load and takes its
  step from that transition, because a slower input edge does not make the output edge faster.
  Only the fastest slew's first job runs at 1 ps. The figures of the first rule are in "Largest
  step against a fixed 1 ps step" below; the second came with the latches.
- Pin capacitance: rise_capacitance and fall_capacitance are the largest, over the grid's first
  and middle load (index_2[0] and index_2[3]) at its slowest slew (index_1[6]), of the charge that
  the input's source delivers from the edge's start until the first output that the edge moves
  crosses its output threshold, over the part of the swing that the input has covered by then.
  `capacitance` is the larger of the two.
  "Pin capacitance" below gives the reasons and the figures.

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

## Driver waveform

The kit's header declares a linear ramp, 0 to 100 % in slew/0.6. A cell inside a path is driven
by another cell's output instead, whose edge has the same 20 to 80 % transition but a long tail
into the rail, and an inverter whose switching point lies below 50 % of the supply responds to
that tail. A probe on 2026-12-20 at ss_027C_1v60 (plain ngspice on the project's twins, not the
product) drove the inv_4 twin, loaded by
an inv_1, once from a real inv_1 output (41.3 ps falling transition) and once from a linear ramp
of the same transition: the delay was 48.7 ps against 41.8 ps, and it stayed 41.7 ps with the
real load chain behind the ramp-driven copy, so the shape, not the load, made the difference. An
NLDM table characterised with the ramp therefore times every inner stage of a path fast.

So the library carries its own normalized_driver_waveform, fermata_fo4, and every table is
characterised with it. `fermata-check driver-waveform` measures it on decks/driver.sp: the inv_1
twin drives one inv_4 input (a fan-out of four) whose output drives another inv_4 and 5 fF, at
tt_027C_1v80, from the kit's ramp at inv_1's middle grid transition (0.1225 ns). The rising and
falling output edges are each sampled at 15 shares of the swing (the ends at 0.5 % and 99.5 %),
normalized by their own 20 to 80 % transition and centred on their 50 % crossing, and averaged.
The shape is written to cells/driver_waveform.toml (generated, committed with its generator) and
scaled to each index_1 transition of the kit's waveform, so the 20 to 80 % time of every row is
its transition. tests/driver_waveform.rs runs the generator again and compares. signoff's arcs
check drives its decks from the library's normalized_driver_waveform (seen in the decks it wrote
for a probe library with a 13-point waveform, 2026-12-20), so it simulates the same edge.

## Pin capacitance

A gate input that switches takes its charge unevenly over its edge. Its own output starts to move
near the gate's switching point, and the Miller charge of that move comes in a short part of the
input's swing. On a falling input of inv_4 at tt_027C_1v80 (1.5 ns, 16.78 fF on Y) the pin takes
6.62 fF per volt up to the input's 50 %, 8.23 fF over the whole swing, and about 11 fF between 50
and 80 % of it, where the output rises. A timing tool reads one figure a pin edge, and it serves
two uses:

- The driver's delay to the net's 50 %, where a path that ends on the net arrives. This needs the
  receivers' charge up to their input threshold.
- The driver's transition, which the receiver's own delay is then looked up with. The receivers'
  Miller charge after 50 % stretches the net's edge until their outputs cross their threshold, so
  a path that ends behind a receiver needs the charge up to that crossing.

The charge up to the threshold also depends on how soon the receiver's output moves, and so on its
own load. Under a rising 1.5 ns input at tt_027C_1v80, inv_4's output crossed its 50 % when the
input had covered 47 % of its swing with 0.5 fF on Y and 53 % with 16.78 fF (a plain ngspice
probe with the driver waveform, 2026-12-23, not committed). With the output nearly open the pin
takes 9.72 fF per volt up to 50 %; with 16.78 fF on it, 8.42 fF (build/char, below).

rise_capacitance and fall_capacitance are the largest of the charge up to the output crossing at
the grid's slowest slew over both loads of the spread (nldm::written_pin_cap): the charge into the
pin up to the moment the first output that the edge moves crosses its output threshold
(output_threshold_pct_rise or _fall, 50 % in the kit's header), over the part of the swing the
input has covered by then. Where the output crosses after the input's edge is over, that part is
the whole swing; a latch input's releasing edge moves no output, and there it is the charge up to
the input's own threshold.

The rule errs on the safe side for every path that runs on through its receivers. There the
receiver's charge up to its output crossing sets both the driver's delay and the net's edge, and
over the grid's slews it is largest at the slowest (but on the falling edges of nor2_1 A and
fermata__nor2b_1, where the spread's largest lies at a faster slew and up to 3.9 % above it), so
OpenSTA reads such paths slow rather than fast. It does not follow the net's slew: under a fast edge the receiver takes less (inv_4's rising
crossing figure is 7.58 fF at 10 ps with its output open, against 8.93 fF at 1.5 ns), and a strong
driver into a few receivers reads slow ("Timed path notes", Figures, fanout4_inv4). A path that
ends on the net needs the charge up to the net's threshold instead, which is larger than the
written figure where the receiver's output moves before it (9.72 fF above) and smaller where its
load holds the output back. Those paths are the class of the Timed path notes, with a bound of
their own ("Timed path notes", The class and its bound). The larger threshold figure cannot be
written instead: taken as the largest of both figures, as the planted fault pin-cap-largest-of-both
does, it reads fast edges into a few inputs slow past 10 % (tt_027C_1v80, tt_n40C_1v80 and both ff
corners below 125 C, scratch library copies of 2026-12-23 at commit 3c71590). `capacitance` is the
larger of rise and fall, so that a tool that reads only `capacitance` does not see less load than
either edge presents.

Each point takes two runs of the same edge on decks/pincap.sp. The first measures the charge up to
the input threshold, the charge until the outputs settle (charge over swing), and the time at which
each output that the edge moves crosses its output threshold. The second integrates the source's
current from the edge's start to the earliest of those crossings. The input's share of its swing
at that time comes from the driver waveform's points at the job's slew
(nldm::swing_share_at), because an ideal source drives the pin along them.

char measures both figures at every slew of the grid at two loads, the grid's first and its middle
load (index_2[0] and index_2[3] of the kit cell's grid, before any added point), with that load on
every output of the cell, one cell copy a job. The pin's `spread` entry in
build/char/CORNER/CELL.json holds the tables of both figures ([load][slew], F) with the charge over
swing of the same runs, the least and largest rise and fall over both figures, and the least and
largest ratio of a figure to its charge over swing. The pin's `slew` is the slew the written figure
was taken at.

signoff's arcs check compares every written pin capacitance with its own charge over swing and
fails it outside a factor of 1.35, so a written figure must stay between 0.741 and 1.35 times
charge over swing.

Figures at tt_027C_1v80 in fF, read from build/char of the nine-corner `make` of 2026-12-23
(12:02 to 12:50 UTC, at commit 13d96b3; the spreads do not depend on the written rule): the
written figures, the range of the crossing figure at 1.5 ns over both loads whose largest they
are, the charge over swing at the middle load and the ratio of the written figure to it. The two
inputs of each latch are alike.

| cell | pin | rise | fall | rise, range at 1.5 ns | fall, range at 1.5 ns | charge over swing, rise / fall | ratio rise / fall |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | A | 2.224 | 1.895 | 2.148 to 2.224 | 1.875 to 1.895 | 2.058 / 2.058 | 1.081 / 0.921 |
| sky130_fd_sc_hd__inv_4 | A | 8.931 | 7.586 | 8.727 to 8.931 | 7.542 to 7.586 | 8.232 / 8.232 | 1.085 / 0.921 |
| sky130_fd_sc_hd__nor2_1 | A | 2.182 | 1.881 | 2.142 to 2.182 | 1.873 to 1.881 | 2.028 / 2.039 | 1.076 / 0.922 |
| sky130_fd_sc_hd__nor2_1 | B | 2.231 | 1.859 | 2.165 to 2.231 | 1.809 to 1.859 | 2.058 / 2.058 | 1.084 / 0.903 |
| sky130_fd_sc_hd__nand2_2 | A | 4.411 | 3.793 | 4.251 to 4.411 | 3.762 to 3.793 | 4.116 / 4.116 | 1.072 / 0.922 |
| sky130_fd_sc_hd__nand2_2 | B | 4.333 | 3.762 | 4.260 to 4.333 | 3.746 to 3.762 | 4.047 / 4.002 | 1.071 / 0.940 |
| fermata__nor2b_1 | A | 2.310 | 1.989 | 2.284 to 2.310 | 1.923 to 1.989 | 2.028 / 2.039 | 1.139 / 0.976 |
| fermata__nor2b_1 | B | 2.381 | 1.977 | 2.345 to 2.381 | 1.889 to 1.977 | 2.058 / 2.058 | 1.157 / 0.961 |
| fermata__srnor_1 | S, R | 2.171 | 1.642 | 2.135 to 2.171 | 1.642 to 1.642 | 1.996 / 1.823 | 1.087 / 0.900 |
| fermata__srnand_1 | S_N, R_N | 3.937 | 3.754 | 3.937 to 3.937 | 3.739 to 3.754 | 3.651 / 3.826 | 1.078 / 0.981 |
| fermata__srnor2b_1 | S, R | 2.312 | 1.642 | 2.291 to 2.312 | 1.642 to 1.642 | 2.000 / 1.823 | 1.156 / 0.900 |

At every corner the written figures lie between 0.886 (nor2_1 B falling, ss_n40C_1v60) and 1.181
(fermata__srnor2b_1 R rising, ff_n40C_1v95) times charge over swing, inside signoff's factor. Over
the whole spread, every slew at both loads, a figure lies between 0.680 (nand2_2 A up to the
threshold on a falling edge at 10 ps and the first load, ss_125C_1v60) and 1.195 times charge
over swing.

The charge is the trapezoid over ngspice's samples, and its first step after the edge's start
counts only half of the current that starts there. Over the whole swing the edge's end gives it
back, but a charge that ends inside the edge keeps the loss. On the linear capacitors of
tests/cases/linear_caps.spice (tests/pincap.rs) the figure up to the threshold is 0.06 % low at a
100 ps slew and 0.6 % low at 10 ps, the figure up to 30 % of the ramp 0.1 % low, and charge over
swing matches the hand value to the fifth digit printed. tests/pincap.rs also runs inv_4's falling
input at the point above on a plain ngspice deck measured by ngspice's own .meas: 7.5406 fF against
the project's 7.5409 fF, with the output crossing at the same 1672.69 ps.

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

Run: `make char JOBS=8` on a clean build/ (no cache), 2026-12-20 from about 03:30 UTC, on this
8-core machine with nothing else running, ngspice-45 shared library, then `make lib`. The run was
made before exact float parsing was switched on (serde_json's float_roundtrip), which changes
values only in their last bit.

| figure | value |
|---|---|
| make char wall time | 768 s |
| worker CPU | 4762 s (79.4 core-minutes), against a budget of 40 |
| circuits | 30 (5 cells x 3 processes x 2 fixtures) |
| model loads | 33 for 30 circuits, 332 s |
| analysis time | 3678 s |
| session overhead: worker CPU over analyses and one load a circuit | 1.20 (at most 1.25) |
| jobs | 10,836, none failed, in 4 rounds of the between-points check at most |
| arc points measured | 60,252 |

Jobs whose lightest load is the grid's first (0.5 fF) ran at the 1 ps floor and took 1270 s of
the 3678 s. The same cells with the earlier rule (the largest step from the edge and the lightest
load, nearly always 1 ps, and rounds run as whole batches) used 97 core-minutes in `make char
JOBS=4` before that run was stopped in its second round (commit 19e4193, 2026-12-20, 1815 s wall,
5731 s user and 105 s system CPU, 6635 jobs, sharing the machine with the step comparison runs).

Grids after the check (slews x loads of each arc), its worst miss as a share of the 4 % or 1.6 ps
design target, and the pin capacitance of A, read from build/char/CORNER/CELL.json of that run.
That run wrote charge over swing as the pin capacitance, an earlier rule:

| corner | cell | arcs: grid (slews x loads) | worst of the design target (table) | A cap rise / fall, charge over swing (fF) |
|---|---|---|---|---|
| tt_n40C_1v80 | inv_1 | A 12 x 16 | 0.640 (A cell_fall) | 1.996 / 1.993 |
| tt_n40C_1v80 | inv_4 | A 13 x 15 | 0.665 (A cell_fall) | 7.993 / 7.973 |
| tt_n40C_1v80 | nor2_1 | A 11 x 12, B 12 x 15 | 0.786 (A cell_fall) | 1.952 / 1.970 |
| tt_n40C_1v80 | nand2_2 | A 12 x 14, B 11 x 12 | 0.929 (A cell_fall) | 3.987 / 3.986 |
| tt_n40C_1v80 | fermata__nor2b_1 | A 7 x 7, B 8 x 8 | 0.890 (A cell_fall) | 1.959 / 1.975 |
| tt_027C_1v80 | inv_1 | A 12 x 13 | 0.878 (A cell_fall) | 2.053 / 2.050 |
| tt_027C_1v80 | inv_4 | A 12 x 14 | 0.698 (A cell_fall) | 8.211 / 8.201 |
| tt_027C_1v80 | nor2_1 | A 10 x 11, B 12 x 13 | 0.967 (A cell_fall) | 2.014 / 2.034 |
| tt_027C_1v80 | nand2_2 | A 12 x 12, B 10 x 11 | 0.934 (A cell_fall) | 4.101 / 4.100 |
| tt_027C_1v80 | fermata__nor2b_1 | A 7 x 7, B 8 x 7 | 0.911 (A cell_fall) | 2.021 / 2.039 |
| tt_125C_1v80 | inv_1 | A 11 x 12 | 0.869 (A cell_fall) | 2.138 / 2.135 |
| tt_125C_1v80 | inv_4 | A 11 x 12 | 0.821 (A cell_fall) | 8.554 / 8.542 |
| tt_125C_1v80 | nor2_1 | A 10 x 12, B 11 x 12 | 0.925 (B rise_transition) | 2.106 / 2.125 |
| tt_125C_1v80 | nand2_2 | A 10 x 11, B 9 x 11 | 0.833 (A cell_fall) | 4.272 / 4.271 |
| tt_125C_1v80 | fermata__nor2b_1 | A 7 x 7, B 7 x 7 | 0.885 (B cell_fall) | 2.114 / 2.130 |
| ss_n40C_1v60 | inv_1 | A 10 x 12 | 0.766 (A rise_transition) | 1.871 / 1.868 |
| ss_n40C_1v60 | inv_4 | A 11 x 12 | 0.512 (A cell_fall) | 7.484 / 7.473 |
| ss_n40C_1v60 | nor2_1 | A 7 x 7, B 8 x 12 | 0.967 (A cell_fall) | 1.821 / 1.841 |
| ss_n40C_1v60 | nand2_2 | A 10 x 12, B 9 x 9 | 0.844 (A fall_transition) | 3.738 / 3.737 |
| ss_n40C_1v60 | fermata__nor2b_1 | A 7 x 7, B 7 x 7 | 0.476 (B cell_fall) | 1.828 / 1.845 |
| ss_027C_1v60 | inv_1 | A 11 x 13 | 0.546 (A cell_fall) | 1.932 / 1.929 |
| ss_027C_1v60 | inv_4 | A 11 x 12 | 0.910 (A cell_fall) | 7.726 / 7.715 |
| ss_027C_1v60 | nor2_1 | A 8 x 11, B 9 x 11 | 0.811 (A fall_transition) | 1.887 / 1.908 |
| ss_027C_1v60 | nand2_2 | A 10 x 11, B 9 x 11 | 0.855 (B rise_transition) | 3.858 / 3.858 |
| ss_027C_1v60 | fermata__nor2b_1 | A 7 x 7, B 7 x 7 | 0.596 (B cell_fall) | 1.894 / 1.913 |
| ss_125C_1v60 | inv_1 | A 11 x 13 | 0.590 (A rise_transition) | 2.023 / 2.021 |
| ss_125C_1v60 | inv_4 | A 11 x 12 | 0.705 (A cell_fall) | 8.094 / 8.082 |
| ss_125C_1v60 | nor2_1 | A 9 x 11, B 10 x 12 | 0.816 (B fall_transition) | 1.986 / 2.009 |
| ss_125C_1v60 | nand2_2 | A 10 x 12, B 9 x 12 | 0.898 (A rise_transition) | 4.042 / 4.041 |
| ss_125C_1v60 | fermata__nor2b_1 | A 7 x 7, B 7 x 7 | 0.639 (B cell_fall) | 1.994 / 2.014 |
| ff_n40C_1v95 | inv_1 | A 13 x 15 | 0.571 (A cell_fall) | 2.091 / 2.088 |
| ff_n40C_1v95 | inv_4 | A 14 x 17 | 0.543 (A cell_fall) | 8.379 / 8.354 |
| ff_n40C_1v95 | nor2_1 | A 12 x 14, B 13 x 14 | 0.677 (A cell_fall) | 2.052 / 2.069 |
| ff_n40C_1v95 | nand2_2 | A 12 x 14, B 12 x 13 | 0.990 (A cell_fall) | 4.178 / 4.177 |
| ff_n40C_1v95 | fermata__nor2b_1 | A 8 x 7, B 8 x 7 | 0.877 (B cell_fall) | 2.059 / 2.074 |
| ff_027C_1v95 | inv_1 | A 12 x 13 | 0.845 (A cell_fall) | 2.147 / 2.145 |
| ff_027C_1v95 | inv_4 | A 13 x 13 | 0.684 (A cell_fall) | 8.602 / 8.579 |
| ff_027C_1v95 | nor2_1 | A 11 x 11, B 12 x 13 | 0.960 (B cell_fall) | 2.113 / 2.132 |
| ff_027C_1v95 | nand2_2 | A 12 x 13, B 11 x 12 | 0.911 (B cell_fall) | 4.290 / 4.289 |
| ff_027C_1v95 | fermata__nor2b_1 | A 8 x 7, B 8 x 7 | 0.858 (B cell_fall) | 2.120 / 2.137 |
| ff_125C_1v95 | inv_1 | A 11 x 12 | 0.881 (A cell_fall) | 2.228 / 2.226 |
| ff_125C_1v95 | inv_4 | A 11 x 12 | 0.794 (A rise_transition) | 8.922 / 8.904 |
| ff_125C_1v95 | nor2_1 | A 10 x 11, B 12 x 12 | 0.862 (B cell_fall) | 2.201 / 2.216 |
| ff_125C_1v95 | nand2_2 | A 11 x 12, B 10 x 11 | 0.752 (B cell_fall) | 4.452 / 4.452 |
| ff_125C_1v95 | fermata__nor2b_1 | A 8 x 8, B 8 x 7 | 0.736 (B cell_fall) | 2.209 / 2.221 |

-40 and 125 C are the edge of the device models' range.

## Sign-off of that build

Run: `signoff run signoff/fermata.toml` on the build above, 2026-12-20 about 03:44 UTC, 267 s:
SIGNOFF PASS. lock, rebuilt, liberty (171 items), logic (45), arcs (654), reference (3) and
faults (2) passed.

| figure | value |
|---|---|
| kit median error, tt_027C_1v80 against tt_025C_1v80 | 7.01 % (at most 25) |
| kit median error, ss_n40C_1v60 | 15.43 % |
| kit median error, ff_n40C_1v95 | 10.82 % |
| worst arc item, as a share of the 5 % or 2 ps bound | 0.63: fermata__nor2b_1 at ff_n40C_1v95, cell_fall from A between points, 77.81 ps against 80.33 ps |
| planted fault swap_rise_fall | caught by arcs: nor2_1 at tt_n40C_1v80, cell_fall from A, 155.5 ps against 31.93 ps |
| planted fault nor2_long_pmos | caught by arcs on the rise arc: nor2_1 at tt_n40C_1v80, cell_rise from A at 1217 ps and 56.04 fF, 1532 ps against 1998 ps |

The medians are over the four twins. fermata__nor2b_1 has no kit cell, so the reference check
does not compare it. The six corners with no kit table (tt at -40 and 125 C, ss and ff at 27 and
125 C) have no reference figure, and the arcs check simulates them.
