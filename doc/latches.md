# Latch cell notes

The three RS latches are drawn as two instances of their gate, each output fed back to the other
gate's feedback input, so that the latch is the loop the gate parameters were measured in.

| cell | gate | Q | QN | latch group |
|---|---|---|---|---|
| fermata__srnor_1 | sky130_fd_sc_hd__nor2_1 | NOR(R, QN) | NOR(S, Q) | preset S, clear R, L, L |
| fermata__srnand_1 | sky130_fd_sc_hd__nand2_2 | NAND(S_N, QN) | NAND(R_N, Q) | preset !S_N, clear !R_N, H, H |
| fermata__srnor2b_1 | fermata__nor2b_1 | NOR(R, QN) | NOR(S, Q) | preset S, clear R, L, L |

cells/library.toml gives each latch its pins, its gate and its latch group, and src/cells.rs
checks the group against the netlist: each output's gate must take one latch input and, on its
feedback input, the other output, with the supplies in order and nothing else drawn. The input
that forces an output high through its own gate is the preset (for the NOR latch, S forces QN low,
so Q high), and clear_preset_var1 and clear_preset_var2 are the outputs' levels with both inputs
asserted. A group that disagrees with the netlist is an error naming the cell and the field.

## Arcs

Each input has an arc to each output, on its asserting edge only, with Liberty's timing_type from
the output's edge (rising is preset, falling is clear), as the kit writes its set and reset
flip-flops. For fermata__srnor_1:

| arc | timing_type | timing_sense | gates | other output's load |
|---|---|---|---|---|
| S to QN | clear | negative_unate | one | the same as Q's |
| S to Q | preset | positive_unate | two | third axis (QN) |
| R to Q | clear | negative_unate | one | the same as QN's |
| R to QN | preset | positive_unate | two | third axis (Q) |

The NAND latch is the mirror: S_N falling sets Q through one gate and QN through two, and its
senses are negative_unate on the one-gate arcs and positive_unate on the others.

Each job starts the latch in the state its arc leaves from. The other input is asserted at the
operating point, released from 20 to 40 ps, and the arc's edge starts at 220 ps, so that the
operating point is never the bistable one with both inputs deasserted. The same release sets the
state for the pin capacitance of the asserting edge; the deasserting edge starts from the state
that the pin itself holds, and moves no output.

## The other output's load

An arc through both gates carries the first output's load inside it: for S to Q, QN must fall
before Q rises. Its tables take that load as a third axis, related_out_total_output_net_capacitance,
from 0 to the grid's largest load. OpenSTA 3.1.0 reads such a table but looks it up at zero
related load whatever the other output carries, so before its grid runs, each such arc is run at
its fastest slew and lightest load with nothing and with the largest load on the other output.
Where the delay or transition at zero then misses the one with the load by more than the
timed-path limit,
the arc is left out of the written cell, named with that figure in the cell's characterisation and
the corner's manifest, and the rest of its grid is not run. An arc that passes the screen runs its
full grid, with the between-points check on every index_3 plane and index_3's midpoints checked at
the grid's slews and loads.

The arcs through one gate keep two axes. Their other output carries the same load as the
measured one, as signoff's arcs check loads them (see below), and the timed paths measure what a
different load there does. The other output's load moves these arcs a little. A first build took
them with the grid's first load (0.5 fF) on the other output, and signoff's run on it (2026-12-20,
22:50 UTC) found the rise_transition of Q of fermata__srnand_1 at 23 ps and 4.2 fF, tt_125C_1v80,
at 56.1 ps with 4.2 fF on QN against the table's 58.73 ps, 0.94 of the bound: a slower QN
couples less charge back into Q.

## min_pulse_width

STA holds a design to a latch input's min_pulse_width at any load up to the outputs'
max_capacitance. The outputs of the NOR and NAND latches are the loop's own nodes, so the loop
latches more slowly as their load grows, and the width is found with the grid's largest load (the
written max_capacitance) on both outputs.

The width on each input is the least at which the output that the pulse sets (Q for the preset
input, QN for the clear input) reaches 90 % of the supply within 1.1 t_pn. It is searched at the
grid's slowest slew and again at its fastest, because STA applies the one-point table at every
transition and the slowest edge is not always the worst. With a slow edge the pulse's trailing edge
keeps the input past the NOR2's threshold for longer than the width, so behind the buffered NOR
latch's inverters a fast edge needs the wider pulse under a heavy load. The wider of the two
searches is written at the slowest slew, the table's one index_1 point. signoff holds a written
width within a factor of the cell's own at its point, measured with light loads, and at the fastest
slew the width that a fast edge needs at max_capacitance lies past that factor. t_pn is the time from the held edge's threshold crossing to that 90 % level at the same
load. A pulse is two edges of the driver waveform, the second inverted and delayed by the width,
added by a second source in series with the input's own (decks/pincap.sp), so that a pulse shorter
than its edges stays below the rail. We bisect between zero and a width whose second edge starts
after the window closes, to 1 ps, round up to the next whole picosecond, and run that width to
confirm it.

That width is then run with the grid's first load on both outputs, against 1.1 t_pn at that load.
The buffered NOR latch's outputs sit behind inverters, so a heavier load lengthens its t_pn more
than the width it needs, and there the largest load's width can miss at the first load. Where it
misses, the search runs again at the first load and its wider width is written. Last, 0.7 times
the written width runs for 20 t_pn past its end at the load of the search that gave it. The set
output must end within 10 % of the supply of its starting rail. A latch that sets there is left
out with that figure, and one that ends between 10 and 90 % fails the run as undecided. The width
is written as a min_pulse_width timing group on the input, a rise_constraint for a high pulse and
a fall_constraint for a low one, with related_output_pin.

The pulse-load bench (`fermata-check bench pulse-load`, run by signoff at every corner) reads the
written width, related_pin_transition and max_capacitance back from the merged library. It builds
the pulse from the library's own driver waveform and runs it on signoff's netlist, with each output
at its max_capacitance, for 20 t_pn past its end. Each width runs at its related_pin_transition and
at the fastest and slowest slews of the input's own arcs, a slew outside the table taking the width
of its nearest end. The row pulse_unset_at_max_capacitance (at most
0) counts the inputs whose latch stays unset.

## Figures

Every figure here comes from `make JOBS=8` at commit 14ae901 (2026-12-20, 23:07 to 23:14 UTC, on 8
cores), which took the runs it shared with the `make JOBS=8` of 22:27 UTC (the screens, pulses and
pin capacitances) from the cache, and from `signoff run signoff/fermata.toml` on that build
(23:16 UTC).

All three latches are written at all nine corners, each with its two arcs through one gate, its two
min_pulse_width groups and its pin capacitances. The six arcs through both gates are left out at
every corner by the screen, and stand in signoff/pending with their figures. The other output's
load is most of such an arc: for S to Q of fermata__srnor_1 at tt_027C_1v80, slew 10 ps and
0.5 fF on Q, the arc takes 88.57 ps with nothing on QN and 477.11 ps with 86.07 fF on QN.

| latch | arcs left out | OpenSTA's reading at zero, over the corners |
|---|---|---|
| fermata__srnor_1 | S to Q, R to QN | 78.9 to 82.5 % fast |
| fermata__srnand_1 | S_N to QN, R_N to Q | 93.1 to 95.1 % fast |
| fermata__srnor2b_1 | S to Q, R to QN | 79.1 to 81.7 % fast |

The min_pulse_width figures come from the `make signoff` of 2026-12-22, 17:34 to 17:53 UTC on 8
cores (SIGNOFF PASS at nine corners), whose searches at the fastest slew had run in the run of 17:16
UTC and came from the cache with every other run, and the bench figures from signoff's run on that
build. The written width, with the widths of the searches at 1.5 ns and at 10 ps, is the same on
both inputs of a latch by symmetry:

| corner | fermata__srnor_1 (ps) | fermata__srnand_1 (ps) | fermata__srnor2b_1 (ps) |
|---|---|---|---|
| tt_027C_1v80 | 1927 (1927 at 1.5 ns, 907 at 10 ps) | 4035 (4035 at 1.5 ns, 2524 at 10 ps) | 1460 (1460 at 1.5 ns, 1179 at 10 ps) |
| ss_n40C_1v60 | 2413 (2413 at 1.5 ns, 1407 at 10 ps) | 6600 (6600 at 1.5 ns, 4475 at 10 ps) | 1691 (1610 at 1.5 ns, 1691 at 10 ps) |
| ff_n40C_1v95 | 1611 (1611 at 1.5 ns, 644 at 10 ps) | 3469 (3469 at 1.5 ns, 2136 at 10 ps) | 1412 (1412 at 1.5 ns, 839 at 10 ps) |
| tt_n40C_1v80 | 1911 (1911 at 1.5 ns, 881 at 10 ps) | 4395 (4395 at 1.5 ns, 2730 at 10 ps) | 1477 (1477 at 1.5 ns, 1115 at 10 ps) |
| tt_125C_1v80 | 1943 (1943 at 1.5 ns, 947 at 10 ps) | 3632 (3632 at 1.5 ns, 2326 at 10 ps) | 1474 (1474 at 1.5 ns, 1277 at 10 ps) |
| ss_027C_1v60 | 2433 (2433 at 1.5 ns, 1419 at 10 ps) | 5770 (5770 at 1.5 ns, 3886 at 10 ps) | 1763 (1586 at 1.5 ns, 1763 at 10 ps) |
| ss_125C_1v60 | 2441 (2441 at 1.5 ns, 1428 at 10 ps) | 4934 (4934 at 1.5 ns, 3342 at 10 ps) | 1823 (1787 at 1.5 ns, 1823 at 10 ps) |
| ff_027C_1v95 | 1632 (1632 at 1.5 ns, 668 at 10 ps) | 3297 (3297 at 1.5 ns, 2118 at 10 ps) | 1421 (1421 at 1.5 ns, 907 at 10 ps) |
| ff_125C_1v95 | 1675 (1675 at 1.5 ns, 718 at 10 ps) | 3198 (3198 at 1.5 ns, 2164 at 10 ps) | 1439 (1439 at 1.5 ns, 1025 at 10 ps) |

The fast edge gives the wider width only for the buffered NOR latch at the three ss corners, there
from the search at the largest load, by 5.0 % (ss_n40C_1v60), 11.2 % (ss_027C_1v60) and 2.0 %
(ss_125C_1v60). Everywhere else the width at 1.5 ns stands, and the NOR and NAND latches need far
less at 10 ps. The searches at 1.5 ns behave as follows.

The NOR and NAND latches take their width from the largest load at every corner, and under it the
set output reached 90 % at the first load at t_pn itself. The buffered NOR latch's largest-load
width missed at the first load at seven corners, so the first load's search gave its width there.
At ss_027C_1v60 and ss_125C_1v60 its largest-load width was the wider and passed at the first load.
In every case the pulse of 0.7 times the width left the set output on its starting rail (share
0.0000 of the swing). The pulse-load bench found every latch set at max_capacitance at every
corner, the set output ending at 0.999999 of the swing or more. The searches in detail:

| latch | corner | t_pn, largest load (ps) | width there (ps) | t_pn, first load (ps) | 90 % there under that width (ps) | written (ps) | bisection steps |
|---|---|---|---|---|---|---|---|
| fermata__srnor_1 | tt_027C_1v80 | 4041.8 | 1927 | 232.0 | 232.0 | 1927 | 14 |
| fermata__srnand_1 | tt_027C_1v80 | 3427.4 | 4035 | 476.7 | 476.7 | 4035 | 14 |
| fermata__srnor2b_1 | tt_027C_1v80 | 4123.0 | 1277 | 297.3 | never | 1460 | 13 |
| fermata__srnor_1 | ss_n40C_1v60 | 7106.2 | 2413 | 558.7 | 558.7 | 2413 | 14 |
| fermata__srnand_1 | ss_n40C_1v60 | 5726.8 | 6600 | 994.9 | 994.9 | 6600 | 14 |
| fermata__srnor2b_1 | ss_n40C_1v60 | 7292.2 | 1485 | 680.3 | never | 1610 (1691 written, from 10 ps) | 13 |

Pin capacitance at tt_027C_1v80 (build/char of the nine-corner `make` of 2026-12-23, 12:02 to
12:50 UTC, at commit 13d96b3, "NLDM method notes", Pin capacitance): 2.171 fF rising and 1.642 fF
falling on each input of fermata__srnor_1, 2.312 and 1.642 fF on fermata__srnor2b_1, whose outputs
cross later behind the inverters, and 3.937 and 3.754 fF on fermata__srnand_1. Each is the largest
of its charge up to the first output crossing at 1.5 ns over both loads. The releasing edge moves
no output, so its figure is the charge up to the input threshold, the same at both loads.

signoff's arcs check passed every latch item at every corner. The worst delay or slew item of each
latch, as a share of its bound (5 % or 2 ps), and the timed paths through the arcs of one gate:

| latch | worst arc item | share | worst latch path, endpoint error |
|---|---|---|---|
| fermata__srnor_1 | R-Q delay at ss_125C_1v60 between points: 264.5 ps against 273.8 ps (slew 1075 ps, 4.671 fF) | 0.68 | 2.79 % (srnor_s_qn_q4 at ff_n40C_1v95, 53.1 ps) |
| fermata__srnand_1 | S_N-Q delay at ss_125C_1v60 between points: 618.4 ps against 641 ps (slew 1075 ps, 23.7 fF) | 0.71 | 2.31 % (srnand_sn_q_qn1 at ss_125C_1v60, 23.1 ps) |
| fermata__srnor2b_1 | S-QN delay at tt_125C_1v80 between points: 156.5 ps against 160.4 ps (slew 1075 ps, 0.9176 fF) | 0.49 | 1.23 % (srnor2b_s_qn_q1 at ss_125C_1v60, 200.0 ps) |

## Cost

The clean-clone CI run of commit af504c0 (2026-12-20 23:23 to 00:13 UTC, 8 cores, no cache)
ran `make` in 221.9 core-minutes of worker CPU (2021 s wall), against 174.7 in the CI run of commit
8d029b7 before the latches. Summed over the cache entries that build/char's latch files name, the
latches' NLDM took 43.2 core-minutes of analyses: 28.1 for the arcs through one gate, 2.3 for the
screens, 6.3 for the pulse width searches and 6.5 for the pin capacitances. Their 18 circuits took
about 2.2 more to load (at the run's mean of 7.5 s a load), and at the run's worker CPU of 1.08
times analyses and loads that is 49.0 core-minutes against the budget of 50. A local `make` that
shared the machine with other runs (22:27 UTC) measured 46.4 core-minutes of analyses for the same
jobs, so the margin is within what the machine's load moves. The same sum for the five gates' NLDM
is 58.2 core-minutes of analyses in that CI run, against 70.4 in the run of 8d029b7, since a job's
first step now comes from the next faster slew.

The pulse searches at both ends of the loads cost more than the search at the first load alone.
Both were measured on 2026-12-22 on one 8-core machine, summed over the cache entries that the
latch files name. The `make JOBS=8` at commit bc4750a (01:17 UTC, no cache) ran the first-load
search in 3.82 core-minutes of analyses over 864 jobs, and the `make JOBS=8` at commit 635290d
(01:55 UTC) ran the searches at both loads in 9.85 over 1222 jobs. The latches' NLDM then took 27.4
core-minutes of analyses, against 21.4 with the first-load search. That machine ran the same NLDM
jobs about twice as fast as the CI run of af504c0 above, so on that run's machine the growth of 6.0
would come to about 12 and the latches' NLDM to about 61 core-minutes, past the budget of 50.

The searches at the fastest slew add to that. Summed the same way over the latch files of the
`make signoff` of 17:34 UTC (2026-12-22, 8 cores), they took 8.43 core-minutes of analyses over
942 jobs at nine corners, against 10.6 over 1222 for the searches at 1.5 ns. On the CI machine
of af504c0 that would be about 17 more, the latches' NLDM about 78 core-minutes. The estimate
stands in signoff/pending as plan:budget:latch-nldm until a run on such a machine measures it.

## What signoff does with a latch

A probe on 2026-12-20 ran `signoff run` (signoff 1.6c) on a hand-written one-corner library of
fermata__srnor_1 at tt_027C_1v80, with a latch group, two-axis clear arcs, three-axis preset arcs
and min_pulse_width groups, under a throwaway configuration in /tmp. Its tables were rough guesses,
so only what signoff did was taken from it, not its errors.

- liberty: OpenSTA and Yosys read the latch group and the three-axis tables with no complaint.
- logic: eleven steps through the states, each output agreeing.
- arcs: each arc is simulated at one grid point and one point between. A three-axis arc is run
  with the other output at index_3's last point at the grid point and at index_3's midpoint
  between, so the third axis is judged. A two-axis arc is run with both outputs at the same load,
  and some further runs put the grid's first load and zero on the other output.
- pulse: the input gets two superposed edges the width apart; the cell must work at 1.05 times
  the width and be disturbed at 0.7 times it, from the state the other input leaves.

So signoff serves the latches, and no 'tool:' row was needed for them.
