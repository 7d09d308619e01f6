# bench: the session pool against a per-point flow

The budget ("fermata-check: architecture", Budgets; "fermata-check: design review", B4): the pool is at least 50 times faster than a per-point flow on the inverter twins' NLDM decks. A per-point flow runs one ngspice process a deck and reads the kit's models every time, as the Python characterisers do. Both flows are measured side by side in one run, on the same fixed sample. The whole library's ratio is reported beside it.

| file | what it is |
|---|---|
| bench/sample.toml | the fixed sample: 20 arc points of sky130_fd_sc_hd__inv_1 and __inv_4 at tt_027C_1v80, on the kit's 7 x 7 grids, chosen by the rule written at its top |
| decks/per_point.sp | the per-point flow's deck: one cell, one load, one input edge, its own `.lib`, `tran` and two `meas`. It is the comparison flow, not the product's. |
| bench/per_point.sh | runs both flows and writes build/bench/report.md |

## Run

    PDK_ROOT=/opt/pdk bash bench/per_point.sh     # from the project root; or: make bench

It builds the release binary. Then it runs the 20 decks one after another, each as `ngspice -b` in build/bench/decks/, timed by /usr/bin/time. Then it runs `target/release/fermata-check points bench/sample.toml --jobs 1 --no-cache --build build/bench/pool`. It writes build/bench/report.md and prints it. The report holds both flows' delay and transition at each point and their difference in %, the worst difference, both flows' wall and CPU seconds, the pool's loads and analysis seconds, and the speed-up. It also gives the flow-wide figure when build/char/run_stats.json (from a full `make`) holds "points". A deck that fails or prints no measure stops the script, naming the deck. So does a pool run that fails. It takes about 3 minutes. Run it on a quiet machine: both flows use one core, and other jobs change their seconds.

Both flows measure the same thing:

- the kit's "ramp" driver waveform, starting 20 ps into the run;
- delay from input 50 % to output 50 %;
- transition as output 20 to 80 % over slew_derate_from_library;
- option temp at the corner's temperature, checked against ngspice's "Doing analysis at TEMP" line;
- ngbehavior=hsa and ng_nomodcheck. ngspice reads these before it parses a deck, so the script writes them to .spiceinit beside the decks, from the template's `*spiceinit` lines.

The thresholds, derate and waveform are read from the kit's tt_025C_1v80 header. The corner is read from signoff/fermata.limits.toml.

## What it does not measure

- Parallel runs: each flow runs on one core.
- The cache: the pool runs with --no-cache.
- Any run other than the twins' arc decks: no pin capacitance, latch or CSM runs.

It asserts no time and gates nothing.

The sample limits the ratio. The pool loads each (cell, process) circuit once: 2 loads for 20 points. The per-point flow's wall over the pool's load seconds alone is the most this sample can show. A pool load took 7.4 s in the run below, more than a whole per-point deck (6.7 s). So the 50-times budget needs more than 50 points a load; this sample has 10.

## Figures of the last run

Run: `bash bench/per_point.sh`, started 2026-12-19 21:10:55 UTC, on 8 cores (nproc, AMD EPYC, shared; load average 2.69 at the start, 1.08 at the end), with ngspice-45.

| figure | per-point flow | session pool |
|---|---|---|
| processes / model loads | 20 / 20 | 1 / 2 (14.78 s) |
| transients | 20 | 8, analyses 3.72 s |
| wall | 134.44 s | 19.15 s (timing line), 19.17 s (whole command) |
| CPU | 134.28 s | 18.80 s (workers), 18.91 s (whole command) |
| seconds a point, wall | 6.72 s a deck | 0.957 s |

- Speed-up: 7.0 on wall and 7.1 on CPU. The budget is 50. This sample cannot show more than 9.1 (134.44 s over the pool's 14.78 s of loads).
- Worst difference between the flows: -0.036 %, in transition at deck 20 (inv_4, input fall, slew 0.282311 ns, load 0.0541202 pF). Every delay agrees within 0.010 %.
- Flow-wide figure: not available to the script in this run (that build/char/run_stats.json predates the "points" field). From the full run of docs/nldm.md (`make JOBS=8` on a clean build, 2026-12-19 about 22:20 UTC): 1236 s of worker CPU over 17,564 arc points (each arc's final grid with its midpoints, both input edges), 0.070 s of CPU a point against 6.72 s a per-point deck: 95 times.

An earlier run the same day, started 21:07:38 UTC while the end of a full `make JOBS=6` ran, gave 150.57 s against 19.56 s (7.7 times) with the same values. The script changed after it in its report text only.

After the last run, the script changed only in its flow-wide lines: the command is printed when the file names one, and a "points" that is not a positive count fails. Those lines were run only on a copy of the last run's outputs with a made-up run_stats.json, not by a full run.
