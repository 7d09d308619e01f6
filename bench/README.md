# bench: the session flow against a per-point flow

A per-point flow writes one deck a point and runs it as its own ngspice process, as the Python characterisers do, so it reads the kit's models for every deck. The session flow loads each circuit once into a worker and then runs every job on it. The budget ("fermata-check: architecture", Budgets) is that the session flow spends at least 50 times less CPU a point. We measure both flows in one run of bench/per_point.sh and report the ratio of their CPU seconds a point.

| file | what it is |
|---|---|
| bench/per_point.sh | runs both flows and writes build/bench/report.md |
| bench/sample.toml | the per-point flow's fixed sample: 20 arc points of sky130_fd_sc_hd__inv_1 and __inv_4 at tt_027C_1v80 on the kit's 7 x 7 grids, chosen by the rule written at its top |
| decks/per_point.sp | the per-point deck: one cell, one load, one input edge, its own `.lib`, `tran` and two `meas`. fermata-check never reads it. |

## Run

    PDK_ROOT=/opt/pdk bash bench/per_point.sh     # from the project root, or make bench

The script builds the release binary and then runs three commands in turn:

1. `fermata-check points bench/sample.toml --jobs 1 --no-cache` runs the sample through the session pool. It prints each point's delay and transition and the time step and largest step of the job that measured it.
2. The 20 per-point decks, each as `ngspice -b` in build/bench/decks/, one after another. Each deck takes the steps that step 1 printed for its point, so both flows integrate alike.
3. `fermata-check char --corners tt_027C_1v80 --cells sky130_fd_sc_hd__inv_1 --no-cache --jobs 2 --build build/bench/session`, which is a user's run of every NLDM job of inv_1 at that corner: the arc jobs of every round of the between-points check and the pin capacitance jobs.

Each command is timed by /usr/bin/time, and its user plus system seconds are its CPU. For the char run this covers the parent and its workers. The workers' own share is worker_cpu_seconds in build/bench/session/char/run_stats.json.

The report gives both flows' CPU, points, model loads, analysis seconds and CPU a point, the ratio, and whether it meets 50. It asserts nothing and gates nothing. It also lists both flows' delay and transition at the 20 sample points and their difference in %, as a check that the flows agree. A deck that fails, prints no measure or runs at the wrong temperature stops the script, naming the deck. So does a failed points or char run, a char run with a failed or cached job, and a char run that leaves inv_1 out. The run takes about 5 minutes.

The char run uses two workers. Then each of inv_1's two circuits (arc and pin capacitance) is loaded once, as in a user's run on two or more cores, because the arc jobs of one round are too few to spread over a second worker. With one worker the arc circuit is loaded twice: the worker moves to the pin capacitance circuit at the end of round 0 and has to come back for round 1.

Note that CPU seconds still depend on how busy the shared machine is. A per-point deck took 6.7 s of CPU in a run of 2026-12-19 at a load average near 2, and about 10 s in the runs below at a load average above 10. Both flows run in the same script run, close in time, so the ratio should move less than either figure, but we have not measured by how much.

## What a point is

A per-point deck measures one (slew, load, input edge) and gives its delay and transition. The per-point flow's cost a point is flat (one model load a deck), so its 20 decks give its CPU a point.

A session point is the same: one (slew, load, input edge) of inv_1's A to Y arc whose delay and transition a passed arc job measured. The points are those of the kit's grid and the between-points midpoints, over every round, as run_stats.json counts them. An arc job measures up to 7 loads at one slew and input edge, and copies that repeat a load are not counted. The pin capacitance jobs add CPU but no points.

The two flows measure a point alike:

- the library's driver waveform fermata_fo4 (cells/driver_waveform.toml scaled to the kit waveform's transitions), starting 20 ps into the run;
- delay from input 50 % to output 50 %;
- transition from output 20 to 80 % over slew_derate_from_library;
- option temp at the corner's temperature, checked against ngspice's "Doing analysis at TEMP" line;
- ngbehavior=hsa, ng_nomodcheck and one thread. ngspice reads these before it parses a deck, so the script writes the template's `*spiceinit` lines to .spiceinit beside the decks.

The thresholds, derate and waveform are read from the header of the kit's tt_025C_1v80 Liberty, and the corner's process, supply and temperature from the CSV of `fermata-check points`, which reads them from the two locked files. The per-point deck stops at a fixed time (20 ps + ramp + 2 ns + 50 kohm x load) instead of the session's stop condition.

## What it does not measure

- Corners and cells other than inv_1 at tt_027C_1v80. The report adds the whole library's ratio from build/char/run_stats.json when a full `make` has written it, but that is another run and its parent's CPU is not recorded.
- The cache: the char run uses --no-cache.
- Latch, CSM and playback runs, which are not built yet.

## Figures of the last run

To renew this section, run the script and copy the run line, the first table and the ratio from build/bench/report.md.

Run: `bash bench/per_point.sh` at revision 8791b2a with the method notes edited (no code change), started 2026-12-20 03:52:51 UTC, on 8 cores (Intel Xeon @ 2.00GHz), ngspice-45. The load average (1, 5 and 15 minutes) was 3.15 2.75 4.40 at the start, 2.30 2.58 4.29 before the per-point flow, 1.04 1.78 3.62 before the session flow and 0.92 1.65 3.49 at the end.

| figure | per-point flow | session flow |
|---|---|---|
| run | 20 decks of bench/sample.toml, each `ngspice -b` | `fermata-check char --corners tt_027C_1v80 --cells sky130_fd_sc_hd__inv_1 --no-cache --jobs 2` |
| points | 20 | 1150 in 3 rounds |
| processes | 20 | 1 parent, 2 workers |
| model loads | 20, 197.09 s | 2 of 2 circuits, 21.21 s |
| analyses | 20, 8.05 s | 212 jobs, 26.34 s |
| CPU | 205.32 s | 53.56 s (53.05 s workers, 0.51 s parent) |
| wall | 206.42 s | 49.34 s |
| CPU a point | 10.266 s | 0.0466 s |

The ratio of CPU a point is 220.4, which meets the budget of 50. The session flow's jobs take their largest step from the transitions of lighter loads, so it ran fewer time points than the run of 02:30 UTC under the earlier step rule (ratio 154.9), over a grid that the 4 % design target made slightly larger (1150 points against 1050).

On the sample, the worst difference between the flows is +0.010 %, in delay at deck 11 (inv_4, input rise, slew 0.01 ns, load 0.0005 pF). At the other 19 points every difference is within 0.003 %.

The whole library's figure from the nine-corner `make char JOBS=8` of 2026-12-20 03:30 UTC ("NLDM method notes", Figures of the full run): 4761.8 s of worker CPU over 60,252 points, 0.0790 s a point, 129.9 times less than this run's per-point deck.
