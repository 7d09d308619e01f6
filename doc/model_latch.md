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
   first edge for 25 ps, as the transistor deck's PWL) through ngSpice_SetBkpt, with one more
   breakpoint 10 fs after the halt. The run goes on with `resume`. Each trial's figures are taken
   over its own stretch of the run, its times from its origin.
5. After the first trial the holds take that trial's operating point.

Between trials the inputs are asserted again and the hold draws every state node back to its DC
value, so that each trial starts from the state the first one started from, whatever the last
winner was (design review E4, where the stack nodes keep about 1.4 mV of the last winner after
2 ns without a hold). The inputs go back by a half cosine, not at once: a step of an input is an
infinite current on its copy in the model's capacitance terms, and stopped ngspice with "Timestep
too small" in 9 of the first 18 passes at the kit corners, most of them on their second trial.

The holds switch on at the halt, so the run goes on into a changed circuit. The breakpoint just
after the halt makes ngspice take a small first-order step there. Without it the NAND model latch at ss_125C_1v60 and ss_n40C_1v60 and the buffered
NOR model latch at ss_125C_1v60 stopped with "Timestep too small" in a trial after a halt (`make
signoff` of 2026-12-22 16:08 UTC, before this breakpoint), and with it all three ran (`fermata-check char`
of those latches at ss_125C_1v60 and ss_n40C_1v60 into a scratch build, 16:22 to 16:24 UTC).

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

On the models of device groups ("Current-source model notes", Tables) the NOR and NAND latches are
within 3.43 % and 2.58 % at every corner ("Figures" below).

## Figures

The tables below are taken from build/char/CORNER/LATCH.json of the `make signoff` of 2026-12-22,
16:28 to 16:52 UTC on 8 cores, which ran every model latch job anew and ended in SIGNOFF PASS at the
nine corners. The rate error is against the transistor latch, the frequency error only where the
transistor latch rings; oscillates, f, t_pn (the mean of both sides) and the critical input timing's
width (CIT) are given as transistor / model. The limit is 5 % on rate and frequency.

### fermata__srnor_1 (gate sky130_fd_sc_hd__nor2_1)

| corner | tau_m transistor / model (ps) | rate error (%) | oscillates | f transistor / model (GHz) | f error (%) | t_pn transistor / model (ps) | CIT transistor / model (ps) | halvings | written |
|---|---|---|---|---|---|---|---|---|---|
| tt_027C_1v80 | 28.62 / 28.65 | 0.11 | no / no | - | - | 109.95 / 105.79 | 23.851 / 16.895 | 2 | yes |
| tt_n40C_1v80 | 50.92 / 49.24 | 3.43 | no / no | - | - | 115.25 / 111.39 | 24.647 / 18.191 | 2 | yes |
| tt_125C_1v80 | 21.24 / 20.83 | 1.95 | no / no | - | - | 105.44 / 100.98 | 23.462 / 15.564 | 2 | yes |
| ss_n40C_1v60 | 757.68 / 760.36 | 0.35 | no / no | - | - | 202.84 / 201.92 | 37.154 / 26.755 | 2 | yes |
| ss_027C_1v60 | 149.25 / 146.15 | 2.12 | no / no | - | - | 200.64 / 167.29 | 29.044 / 29.044 | 2 | yes |
| ss_125C_1v60 | 50.91 / 50.09 | 1.63 | no / no | - | - | 155.01 / 149.33 | 35.660 / 25.261 | 2 | yes |
| ff_n40C_1v95 | 16.06 / 15.95 | 0.68 | no / no | - | - | 89.64 / 86.41 | 18.644 / 13.316 | 2 | yes |
| ff_027C_1v95 | 14.68 / 14.62 | 0.37 | no / no | - | - | 87.42 / 83.66 | 18.953 / 12.781 | 2 | yes |
| ff_125C_1v95 | 14.56 / 14.60 | 0.32 | no / no | - | - | 88.77 / 84.61 | 20.744 / 12.992 | 2 | yes |

### fermata__srnand_1 (gate sky130_fd_sc_hd__nand2_2)

| corner | tau_m transistor / model (ps) | rate error (%) | oscillates | f transistor / model (GHz) | f error (%) | t_pn transistor / model (ps) | CIT transistor / model (ps) | halvings | written |
|---|---|---|---|---|---|---|---|---|---|
| tt_027C_1v80 | 27.27 / 27.00 | 1.00 | no / no | - | - | 41.77 / 40.41 | 10.495 / 7.810 | 2 | yes |
| tt_n40C_1v80 | 47.81 / 46.61 | 2.58 | no / no | - | - | 34.55 / 33.70 | 9.433 / 7.496 | 2 | yes |
| tt_125C_1v80 | 21.28 / 21.48 | 0.93 | no / no | - | - | 52.45 / 50.37 | 11.969 / 8.409 | 2 | yes |
| ss_n40C_1v60 | 748.58 / 753.15 | 0.61 | no / no | - | - | 48.73 / 48.02 | 13.874 / 11.677 | 2 | yes |
| ss_027C_1v60 | 143.84 / 142.67 | 0.83 | no / no | - | - | 58.57 / 57.09 | 15.185 / 11.393 | 2 | yes |
| ss_125C_1v60 | 49.12 / 48.45 | 1.39 | no / no | - | - | 72.69 / 69.95 | 16.895 / 11.300 | 2 | yes |
| ff_n40C_1v95 | 15.38 / 15.62 | 1.51 | no / no | - | - | 26.93 / 26.24 | 7.314 / 5.860 | 2 | yes |
| ff_027C_1v95 | 14.84 / 15.00 | 1.04 | no / no | - | - | 32.43 / 31.42 | 8.137 / 6.258 | 2 | yes |
| ff_125C_1v95 | 15.78 / 16.05 | 1.65 | no / no | - | - | 40.69 / 39.36 | 9.589 / 7.020 | 2 | yes |

### fermata__srnor2b_1 (gate fermata__nor2b_1)

| corner | tau_m transistor / model (ps) | rate error (%) | oscillates | f transistor / model (GHz) | f error (%) | t_pn transistor / model (ps) | CIT transistor / model (ps) | halvings | written |
|---|---|---|---|---|---|---|---|---|---|
| tt_027C_1v80 | 277.87 / 281.29 | 1.21 | yes / yes | 5.421 / 5.455 | 0.62 | 145.36 / 143.03 | 49.928 / 50.339 | 2 | yes |
| tt_n40C_1v80 | 280.97 / 281.82 | 0.30 | yes / yes | 5.303 / 5.295 | 0.14 | 151.78 / 150.26 | 51.173 / 51.173 | 2 | yes |
| tt_125C_1v80 | 282.71 / 270.25 | 4.61 | yes / yes | 5.508 / 5.517 | 0.16 | 140.16 / 137.40 | 49.115 / 49.520 | 3 | yes |
| ss_n40C_1v60 | 716.53 / 717.15 | 0.09 | yes / yes | 3.049 / 3.049 | 0.00 | 261.89 / 261.15 | 91.654 / 91.654 | 2 | yes |
| ss_027C_1v60 | 554.94 / 567.16 | 2.16 | yes / yes | 3.316 / 3.315 | 0.04 | 234.86 / 234.01 | 85.127 / 85.127 | 2 | yes |
| ss_125C_1v60 | 486.83 / 487.25 | 0.09 | yes / yes | 3.589 / 3.584 | 0.13 | 210.48 / 208.81 | 78.418 / 78.418 | 2 | yes |
| ff_n40C_1v95 | 181.22 / 181.20 | 0.01 | yes / yes | 7.238 / 7.229 | 0.13 | 113.84 / 112.00 | 36.549 / 36.850 | 2 | yes |
| ff_027C_1v95 | 182.82 / 188.23 | 2.87 | yes / yes | 7.211 / 7.169 | 0.58 | 112.57 / 110.10 | 36.850 / 37.460 | 2 | yes |
| ff_125C_1v95 | 186.91 / 194.92 | 4.11 | yes / yes | 6.814 / 6.856 | 0.62 | 117.14 / 114.15 | 39.676 / 40.003 | 2 | yes |

Every model latch agrees with its transistor latch on whether it rings. The largest rate error is
the buffered NOR latch's 4.61 % at tt_125C_1v80, and its frequency is within 0.62 % everywhere. The
model latches' t_pn is 0.3 to 16.6 % shorter (the NOR latch at ss_027C_1v60 the most), and their
critical input timing between 37 % narrower (the NOR latch at ff_125C_1v95) and 1.7 % wider, both
reported and not gated. t_pn is the latch's delay far from metastability, and the
critical input timing is where t_p first exceeds 1.1 t_pn, so it moves with t_pn and with the bend
of t_p near that edge. We have not looked further into either.

## Cost

In the same run the model latches' 220 jobs of trials took 4230.5 s, 70.5 core-minutes against
the part's budget of 60, which stands in signoff/pending: the NOR latch 11.1, the NAND latch 24.7
and the buffered NOR latch 34.8. A job's time before its first time point holds the reading of the
tables and the operating point: 148.9 s (5.4 %) of the NOR and buffered NOR latches' 2749.9 s, and
885.1 s of the NAND latch's 1480.7 s. At reltol 1e-6 the NAND model latch's operating point fails
gmin and source stepping and ngspice's transient operating point takes over, which is most of that.
Reading the tables of two nor2_1 models takes about 0.85 s an analysis (two `op` of both models
with every port driven, 1.79 s in plain ngspice). Over all jobs the time before the first time point
is 24.4 %. Read once a run instead, the NOR latch's study at tt_027C_1v80 spent 53 % of its
analysis reading (above).
