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
each run to the pool as a job of its own and runs many at once. The model latch runs a whole pass
in one job, one run after another, for the reason below. The halvings of the largest step, the fit,
the flip rule and the convergence test are the same code on both.

## Trials in one transient

An XSPICE table model reads its files at the start of every analysis. A model latch's pass as one
analysis a run paid that at every run. Run that way (`fermata-check char --corners tt_027C_1v80
--cells sky130_fd_sc_hd__nor2_1,fermata__srnor_1`, 2026-12-21 14:22 UTC, before the runner below was
built), the NOR latch's 189 runs at tt_027C_1v80 took 361 s of analysis, and an `op` of the model
latch alone took 1.01 s, so about 191 s of it was reading two nor2_1 models. So the runs of a job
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
winner was (design review E4). Without the hold, the two stack nodes keep a few millivolts of the
last winner for nanoseconds. The inputs go back by a half cosine, not at once: a step of an input
is an infinite current on its copy in the model's capacitance terms, and stopped ngspice with
"Timestep too small" in most passes.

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
is 0.1 %). Two earlier forms missed: with the first trial's edges at 50 ps, after ngspice's first
short steps where the later trials meet theirs after steps of the largest size, they were 0.093 %
apart, and with the ddt() cross terms of the models of that time, 0.016 % with the wait.
tests/model_latch.rs::the_model_latch_t_p_agrees_with_plain_ngspice runs one trial at δ = 1 ps
against plain ngspice's own .meas on the same deck and LATCH.sp: 180.0351 ps against 180.0350 ps.
