# Model latch notes

The product's claim is that a latch built from its gates' current-source models resolves from
metastability as the transistor latch does. So each RS latch is built again from its gate's written
model and run through the same study as the transistor latch ("Latch study notes"), and its
resolution rate and ringing are held against the transistor latch's at every corner.

## The model latch

build/csm/CORNER/LATCH.sp is a generated subcircuit, LATCH__csm, with the latch's ports. It holds
the latch's netlist from cells/LATCH.spice with each instance of the gate drawn as the gate's model,
GATE__csm, and includes the gate's model beside it by its absolute path. A relative include is found
by ngspice 45 only after its working folder and NGSPICE_INPUT_DIR, where a file of the same name
would win. Like the gate models, it loads in plain ngspice with NGSPICE_INPUT_DIR set to build/csm,
where the table files are named from.

char writes LATCH.sp once the gate's model is written and its G agrees with the transfer's, studies
it beside the gates' capacitance check and playback, and removes it again where it is left out:

| cause | the model latch |
|---|---|
| the gate's model is left out (G, capacitance or playback) | left out, with the gate's error |
| its study stops on its own runs (a first bracket whose ends agree) or misses a figure | left out, with the study's reason |
| oscillates differs from the transistor latch's | left out |
| rate 1/τ_m more than 5 % from the transistor latch's | left out, with both rates |
| frequency more than 5 % from the transistor latch's, where that rings | left out, with both frequencies |

The rate and frequency errors are taken against the transistor latch. δ0, t_pn and the critical
input timing are reported beside the transistor latch's and not gated. A latch left out stands in
signoff/pending as `csm:LATCH:CORNER` with its measured errors. The manifest lists the model latches
written and those left out with their causes, and build/char/CORNER/LATCH.json holds the model
latch's study and errors under `model_latch`.

## One study for both latches

The study's passes are one piece of code, `latch::Pass`: from the runs back so far it says which
runs come next (the nominal runs at ±200 ps, the bisection from ±0.1 ps, the t_p points at
δ0 ± 10^-11 to 10^-17 s, the two edge searches of the critical input timing, and a bisection for
each other flip). It takes the runs in whatever order they come back. The transistor study sends
each run to the pool as a job of its own and runs many at once. The model latch runs its runs as
trials in one transient, for the reason below, in four jobs a pass: the nominal runs and the
bisection, then at once the t_p points with the other flips among them, and each edge search of the
critical input timing. Once δ0 is known, runs of one group follow only from runs of the same group,
so each job carries the pass's state when it starts, runs its requests and every later run of its
group, and sends back its runs in order; the pass takes them in that order, which gives the same
requests again, and sends the other groups' requests out as jobs of their own. The halvings of the
largest step, the fit, the flip rule and the convergence test are the same code on both.

## Trials in one transient

An XSPICE table model reads its files at the start of every analysis. A model latch's pass as one
analysis a run paid that at every run. Run that way (`fermata-check char --corners tt_027C_1v80
--cells sky130_fd_sc_hd__nor2_1,fermata__srnor_1`, 2026-12-21 14:22 UTC, before the runner below was
built), the NOR latch's 189 runs at tt_027C_1v80 took 361 s of analysis, and an `op` of the model
latch alone took 1.01 s, so about 191 s of it went on reading two nor2_1 models' tables and the
operating point. So the runs of a job
are trials in one transient, and the tables are read once a job (src/ngspice/trials.rs):

1. The deck (decks/latch.sp, its `trials` and `hold` blocks) reads the two edge times from DC
   sources, and holds every state node of both models (each output, each stack node, each inner
   stage output) at a DC source's value through a conductance of 1 mS while `time` is below the
   hold's end, a third DC source. A fourth gives the time from which both inputs go back to
   active by the edge's half cosine.
2. The first trial starts from the DC point with both inputs active, and its edges start 200 ps
   later than the transistor deck's, on the deck's own breakpoint grid there.
3. A trial ends where its stop condition is met or at its limit, as a single run does; the
   watcher on SendData then holds the background thread until bg_halt is sent, so the run halts
   within a step of that point.
4. While the run is halted the next trial is set up: the inputs' way back to active from the
   halt, its origin 200 ps after the last trial's end, its edge times by `alter` of the two DC
   sources, the hold's end at its first edge, and its grid of breakpoints (every 0.05 ps from the
   first edge for 25 ps, as the transistor deck's PWL) through ngSpice_SetBkpt. The run goes on
   with `resume`. Each trial's figures are taken over its own stretch of the run, its times from
   its origin.
5. After the first trial the holds take that trial's operating point.

Between trials the inputs are asserted again and the hold draws every state node back to its DC
value, so that each trial starts from the state the first one started from, whatever the last
winner was (design review E4, where the stack nodes keep about 1.4 mV of the last winner after
2 ns without a hold). The inputs go back by a half cosine, not at once: a step of an input is an
infinite current on its copy in the model's capacitance terms, and stopped ngspice with "Timestep
too small" in 9 of the first 18 passes at the kit corners, most of them on their second trial.

The grid must be set through ngSpice_SetBkpt. An `alter` of a PWL source while the run is halted
changes its values but sets no breakpoints: ngspice's voltage sources set their next breakpoint only
on reaching one of their own, and after an altered grid the steps fell wherever they fell. A trial
then sampled its edges differently from the first trial. On the NOR latch at tt_027C_1v80 a trial
at δ = 1 fs after a trial at ±0.1 ps gave t_p 359.3 ps against 375.2 ps from the DC point
(plain ngspice and a first form of the runner, 2026-12-21), and a trial without any grid went to
the other winner. Breakpoints set through the library before an analysis starts are lost when it
starts, so the first trial's grid is the deck's own PWL, moved to 200 ps.

The check of this is tests/model_latch.rs::a_trial_after_either_winner_starts_from_the_dc_point, on
the NOR latch at tt_027C_1v80 at 1 ps largest step: δ = 1 fs as the first trial of its transient,
and after a trial at -0.1 ps and at +0.1 ps, which end with opposite winners. On the models of the
final writer (a `fermata-check char` of 2026-12-21 15:23 UTC into a scratch build) it gave the same
winner and t_p of 378.1862 ps first and 378.1794 ps after either winner, 0.0018 % apart (the bound
is 0.1 %). Two earlier forms came nearer the bound: with the first trial's edges at 50 ps, after
ngspice's first short steps where the later trials meet theirs after steps of the largest size,
they were 0.093 % apart, and with the wait on the ddt() cross terms of the models of that time,
0.016 %.
tests/model_latch.rs::the_model_latch_t_p_agrees_with_plain_ngspice runs one trial at δ = 1 ps
against plain ngspice's own .meas on the same deck and LATCH.sp: 180.0351 ps against 180.0350 ps.

## Where the model latches missed

The first model latches missed on the buffered NOR latch, and two changes to the models came of it,
both within the method ("Current-source model notes"):

- The cross terms of each stage's capacitance matrix were ddt() currents, whose error grew with the
  step. At tt_027C_1v80 the buffered NOR model latch resolved with τ 245.8 ps at a 0.5 ps step,
  268.7 ps at 0.03 ps, against about 277 ps for the transistor latch, and at 1 and 2 ps its runs at
  ±0.1 ps were no mirror images, so no bracket formed (plain ngspice probes, 2026-12-21). Written as
  the current of the capacitor on the other node's copy, as the self terms are, it settled at 271 to
  272 ps from a 0.125 ps step down.
- With that, the buffered NOR latch still resolved 6.17 % fast at ss_n40C_1v60 and 6.22 % slow at
  tt_n40C_1v80 (`make signoff` of commit 0e7fd84, stopped in its faults). At ss_n40C_1v60 a hybrid
  latch with only the first inverter stage from the model resolved 4 % fast. That stage's 100 mV
  capacitance tables missed the transistor's by up to 15 % between the points near the rails, where
  the common mode, ringing from rail to rail, spends much of each 330 ps cycle. The stage's current
  tables agreed within 0.05 % near V_m. With only that stage's capacitance tables taken at 50 mV, the
  latch's t_p slope came to 715.45 ps against 716.47 ps. An inverter stage's matrix is now taken at
  50 mV, and every latch-corner passes.

On the final models the NOR and NAND latches are within 2.52 % and 2.41 % at every corner; the
inverter grid leaves their gates' models as they were.

## Figures

The tables below are taken from build/char/CORNER/LATCH.json of `make all
CONFIG=signoff/fermata.toml` at commit 519fd1f (2026-12-21, 16:23 to 16:30 UTC on 8 cores). Its
model latch jobs came from the cache: those of the buffered NOR latch from the run at commit cf85081
(16:05 UTC, the same models and runner), those of the other two from `make signoff` at commit
0e7fd84 (15:31 UTC). The rate error is against the transistor latch, the frequency error only where
the transistor latch rings; oscillates, f, t_pn (the mean of both sides) and the critical input
timing's width (CIT) are given as transistor / model. The limit is 5 % on rate and frequency.

### fermata__srnor_1 (gate sky130_fd_sc_hd__nor2_1)

| corner | tau_m transistor / model (ps) | rate error (%) | oscillates | f transistor / model (GHz) | f error (%) | t_pn transistor / model (ps) | CIT transistor / model (ps) | halvings | written |
|---|---|---|---|---|---|---|---|---|---|
| tt_027C_1v80 | 28.62 / 28.72 | 0.34 | no / no | - | - | 109.95 / 105.84 | 23.851 / 16.484 | 2 | yes |
| tt_n40C_1v80 | 50.92 / 49.67 | 2.52 | no / no | - | - | 115.25 / 111.36 | 24.647 / 17.748 | 2 | yes |
| tt_125C_1v80 | 21.24 / 20.86 | 1.79 | no / no | - | - | 105.44 / 101.06 | 23.462 / 14.938 | 2 | yes |
| ss_n40C_1v60 | 757.68 / 759.98 | 0.30 | no / no | - | - | 202.84 / 201.92 | 37.154 / 26.319 | 2 | yes |
| ss_027C_1v60 | 149.25 / 146.19 | 2.09 | no / no | - | - | 200.64 / 167.12 | 29.044 / 28.807 | 2 | yes |
| ss_125C_1v60 | 50.91 / 50.28 | 1.26 | no / no | - | - | 155.01 / 149.38 | 35.660 / 25.055 | 2 | yes |
| ff_n40C_1v95 | 16.06 / 16.08 | 0.15 | no / no | - | - | 89.64 / 86.33 | 18.644 / 12.573 | 2 | yes |
| ff_027C_1v95 | 14.68 / 14.66 | 0.11 | no / no | - | - | 87.42 / 83.55 | 18.953 / 12.117 | 2 | yes |
| ff_125C_1v95 | 14.56 / 14.60 | 0.30 | no / no | - | - | 88.77 / 84.42 | 20.744 / 12.267 | 2 | yes |

### fermata__srnand_1 (gate sky130_fd_sc_hd__nand2_2)

| corner | tau_m transistor / model (ps) | rate error (%) | oscillates | f transistor / model (GHz) | f error (%) | t_pn transistor / model (ps) | CIT transistor / model (ps) | halvings | written |
|---|---|---|---|---|---|---|---|---|---|
| tt_027C_1v80 | 27.27 / 26.88 | 1.45 | no / no | - | - | 41.77 / 40.12 | 10.495 / 7.195 | 2 | yes |
| tt_n40C_1v80 | 47.81 / 46.69 | 2.41 | no / no | - | - | 34.55 / 33.52 | 9.433 / 6.628 | 2 | yes |
| tt_125C_1v80 | 21.28 / 21.46 | 0.84 | no / no | - | - | 52.45 / 50.40 | 11.969 / 6.905 | 2 | yes |
| ss_n40C_1v60 | 748.58 / 752.06 | 0.46 | no / no | - | - | 48.73 / 48.18 | 13.874 / 11.025 | 2 | yes |
| ss_027C_1v60 | 143.84 / 142.65 | 0.84 | no / no | - | - | 58.57 / 57.15 | 15.185 / 10.156 | 2 | yes |
| ss_125C_1v60 | 49.12 / 48.40 | 1.48 | no / no | - | - | 72.69 / 69.88 | 16.895 / 10.240 | 2 | yes |
| ff_n40C_1v95 | 15.38 / 15.53 | 0.91 | no / no | - | - | 26.93 / 26.06 | 7.314 / 5.014 | 2 | yes |
| ff_027C_1v95 | 14.84 / 14.96 | 0.80 | no / no | - | - | 32.43 / 31.17 | 8.137 / 5.354 | 2 | yes |
| ff_125C_1v95 | 15.78 / 16.02 | 1.46 | no / no | - | - | 40.69 / 38.92 | 9.589 / 6.414 | 2 | yes |

### fermata__srnor2b_1 (gate fermata__nor2b_1)

| corner | tau_m transistor / model (ps) | rate error (%) | oscillates | f transistor / model (GHz) | f error (%) | t_pn transistor / model (ps) | CIT transistor / model (ps) | halvings | written |
|---|---|---|---|---|---|---|---|---|---|
| tt_027C_1v80 | 277.87 / 277.47 | 0.14 | yes / yes | 5.421 / 5.451 | 0.56 | 145.36 / 143.14 | 49.928 / 50.339 | 2 | yes |
| tt_n40C_1v80 | 280.97 / 279.61 | 0.49 | yes / yes | 5.303 / 5.305 | 0.04 | 151.78 / 150.27 | 51.173 / 51.173 | 4 | yes |
| tt_125C_1v80 | 282.71 / 277.84 | 1.75 | yes / yes | 5.508 / 5.497 | 0.20 | 140.16 / 137.54 | 49.115 / 49.520 | 2 | yes |
| ss_n40C_1v60 | 716.53 / 714.38 | 0.30 | yes / yes | 3.049 / 3.059 | 0.32 | 261.89 / 261.08 | 91.654 / 91.654 | 3 | yes |
| ss_027C_1v60 | 554.94 / 576.76 | 3.78 | yes / yes | 3.316 / 3.324 | 0.23 | 234.86 / 234.15 | 85.127 / 85.127 | 2 | yes |
| ss_125C_1v60 | 486.83 / 487.58 | 0.15 | yes / yes | 3.589 / 3.590 | 0.03 | 210.48 / 208.86 | 78.418 / 79.064 | 2 | yes |
| ff_n40C_1v95 | 181.22 / 181.43 | 0.12 | yes / yes | 7.238 / 7.284 | 0.63 | 113.84 / 111.95 | 36.549 / 36.850 | 2 | yes |
| ff_027C_1v95 | 182.82 / 182.54 | 0.15 | yes / yes | 7.211 / 7.204 | 0.09 | 112.57 / 110.04 | 36.850 / 37.460 | 3 | yes |
| ff_125C_1v95 | 186.91 / 195.07 | 4.18 | yes / yes | 6.814 / 6.833 | 0.28 | 117.14 / 114.03 | 39.676 / 40.003 | 2 | yes |

Every model latch agrees with its transistor latch on whether it rings. The largest rate error is
the buffered NOR latch's 4.18 % at ff_125C_1v95, and its frequency is within 0.63 % everywhere. The
model latches' t_pn is 0.3 to 16.7 % shorter (the NOR latch at ss_027C_1v60 the most), and their
critical input timing between 42 % narrower (the NAND latch at tt_125C_1v80) and 1.7 % wider, both
reported and not gated. t_pn is the latch's delay far from metastability, and the
critical input timing is where t_p first exceeds 1.1 t_pn, so it moves with t_pn and with the bend
of t_p near that edge. We have not looked further into either.

`signoff run signoff/fermata.toml` on that build (`make verdict pending latches
CONFIG=signoff/fermata.toml`, 16:30 to 16:50 UTC) gave SIGNOFF PASS: the model latch's two rows
held at every corner (worst share 0.836, the buffered NOR latch at ff_125C_1v95), and its planted
fault model-latch-feedback-a, the NOR model latch rebuilt with its feedback on A, was caught by the
worst-share row: 1.57 to 5.54 over the nine corners, the NOR model latch 7.8 to 27.7 % off.

## Cost

In the same run the model latches' 232 jobs of trials took 6327.7 s, 105.5 core-minutes against
the part's budget of 60, which stands in signoff/pending: the NOR latch 15.0, the NAND latch 33.2
and the buffered NOR latch 57.3. A job's time before its first time point holds the reading of the
tables and the operating point: 198.6 s (4.6 %) of the NOR and buffered NOR latches' 4338 s, and
1180.4 s of the NAND latch's 1990.8 s. At reltol 1e-6 the NAND model latch's operating point fails
gmin and source stepping and ngspice's transient operating point takes over, which is most of that.
Reading the tables of two nor2_1 models takes about 0.85 s an analysis (two `op` of both models
with every port driven, 1.79 s in plain ngspice). Over all jobs the time before the first time point
is 21.8 %. Read once a run instead, the NOR latch's study at tt_027C_1v80 spent 53 % of its
analysis reading (above).
