# Latch study notes

Each RS latch is run at transistor level to see how it resolves from metastability, so that the
gate parameters' predictions (doc/gate.md) and, later, the latches built from the models can be
held against it. decks/latch.sp holds the latch at one corner with both inputs active (S = R = 1
for the NOR latches, S_N = R_N = 0 for the NAND latch) and then releases them δ apart, with δ
positive when R lags S. The input released last wins when δ is large, so the runs at δ = -200 ps
and +200 ps resolve to opposite states. Between them lies δ0, where the winner changes, and near
it the propagation delay t_p grows as τ_m ln(1/|δ - δ0|).

## The runs

Each input edge is a half cosine 5 ps long from a behavioural source. The first edge starts at
50 ps, and ngspice is given a breakpoint every 0.05 ps from there to 20 ps past its end, so both
edges of every run near δ0 are sampled alike whatever the largest step. We first drew the edges as
PWL sources, but two corners 1e-18 s apart stop ngspice with "Timestep too small", and without the
breakpoints the edges alone moved t_p at equal offsets by 1.3 % between 0.5 and 0.125 ps.

A run is watched through SendData and stops in one of two ways:

| run | stops once | gives |
|---|---|---|
| call (bisection) | V_Q and V_QN are 100 mV apart | the winner |
| full (every other run) | one output is past 90 % of VDD and the other below 10 % | the winner, t_p and V_Q's crossings of V_m |

Either condition must hold without a break for 250 ps. The buffered NOR latch rings in common mode
with its two outputs slightly out of phase, and each condition then holds for part of a cycle; its
slowest ringing is near 3.05 GHz, so half a period is 164 ps. The output that leads must also have
moved 100 mV from the rail both outputs start at, because an input edge couples into its own gate's
output and pushes it past the rail (QN to -0.30 V as S falls, at tt with a 0.25 ps step). A run
that meets neither by 25 ns after the last edge is unresolved. It gets no t_p and calls nothing.
At ss_n40C_1v60 the buffered NOR latch would reach t_p of about 15 ns at 1e-19 s from δ0 (11.76 ns
at 1e-17 s plus τ_m ln 100), the slowest of the three, so 25 ns leaves a margin.

t_p runs from where the first input crosses 0.1 VDD falling (0.9 VDD rising for the NAND latch),
which the cosine gives exactly at 53.976 ps, to the last time the output that moves entered its
logic region at 90 % (10 % falling for the NAND latch).

The deck runs at reltol 1e-6. Near δ0 the outputs hover at V_m a few microvolts apart for most of
t_p, and at ngspice's default of 1e-3 a solver step of about 1 µV in V_Q - V_QN, not δ, decided
the winner near a flip. That moved the NOR latch's outer flips and flattened t_p about them (below),
and halving the largest step showed neither.

## δ0, t_p and τ_m

One pass at a largest timestep does the following:

1. The runs at δ = -200 ps and +200 ps give t_pn on each side, and call runs at δ = -0.1 ps and
   +0.1 ps give the bisection's bracket. Both gates of every latch here are equal, so the runs at
   δ and -δ are mirror images and those two calls differ. Ends that agree mean the simulation is
   not symmetric to 0.1 ps, and the study fails.
2. Bisection on δ with call runs, until the bracket is 1e-18 s wide or after 60 steps. A midpoint
   that has not split by the limit ends the bisection at the last bracket, and that is reported.
   From ±0.1 ps it closes on the flip at the centre.
3. t_p at δ0 ± 10^-k s for k = 11 to 17, and the two edges of the critical input timing, where
   t_p passes 1.1 t_pn, each by bisection on the logarithm of the offset to 1 %.
4. Every t_p point must resolve to the winner of its side of δ0. Where two neighbouring points of
   a side (or the innermost one and the bracket's end) resolve to different winners, another flip
   lies between them. It is bisected with call runs to 0.1 % of that interval and reported with
   its δ. A point beyond another flip, and every point whose offset lies within a decade either
   side of the distance from δ0 to another flip, leaves the fit.
5. τ_m on each side by least squares of t_p against ln|δ - δ0| over the remaining points inside
   the critical input timing. Near the timing's edge t_p grows faster than the logarithm (at
   tt_027C_1v80 the NOR latch gained 134 ps from 1e-11 to 1e-12 s and 65 to 67 ps a decade nearer
   δ0), so the outermost point leaves the fit while the fit without it differs by more than 1 %,
   down to four points a side. τ_m is the mean of the two sides, and the resolution rate is 1/τ_m.

The first pass runs at a largest step of 2 ps. Each later pass halves it, at most three times, and
measures its points about its own δ0. The first two passes run at once, since two are needed to
judge convergence, and each later one waits for them. The study stops once τ_m of the last two passes agrees within
1 %. A point whose t_p moved by more than 1 % between the last two passes is numerically
unresolved and leaves both fits. With fewer than four points a side, or no agreement after three
halvings, τ_m is missing. Such a study stands in signoff/pending as `study:CELL:CORNER`, and
`make latches` fails where a row is missing or has nothing under it.

A run oscillates when V_Q crosses the gate's V_m (from decks/transfer.sp, as in doc/gate.md) at
least three times with a hysteresis of 5 % of VDD. The latch oscillates at a corner where most of
the last pass's points inside the critical input timing do. Its frequency is the median over those
points of each run's frequency, taken from the mean period of its rising crossings. A latch that
does not oscillate has no frequency.

## The pole at the metastable point

τ_m is also simulated a second way. decks/pole.sp holds the latch with both inputs released and
both outputs started at the gate's V_m (from the same corner's transfer) by .nodeset, at reltol
1e-7, and a pole-zero analysis (`pz Q 0 QN 0 cur pol`) there gives the latch's natural frequencies.
A current input leaves the circuit as it is, so the poles are the latch's own. Linearised at its
metastable point a latch that does not ring has one positive real pole λ, and t_p grows as
(1/λ) ln(1/|δ - δ0|) close enough to δ0.

The check first asks whether the operating point landed on the metastable point: |V_Q - V_QN| and
|V_Q - V_m| must each be under 1 mV, since a nodeset 15 mV off V_m lands on a stable state with no
error and only stable poles. Where the latch does not ring (the study's own oscillates), the list
must hold a positive real pole, and τ_m must lie within 2 % of 1/λ, or the study fails and stands in
signoff/pending as `study:CELL:CORNER` with both figures. ngspice's pole search often stops with
"Pole-zero iteration limit reached; giving up" and may return part of the list, so whether a latch
rings is never read from the poles. Where it rings, λ and any complex pair with a positive real
part are reported and nothing is judged. An operating point off V_m, or no positive real pole where
the latch does not ring, fails char.

## The NOR latch's outer flips

The NOR latch is symmetric, so the centre flip is at δ = 0 exactly. At ss_n40C_1v60, ff_027C_1v95
and tt_n40C_1v80 the winner changes two more times, at mirror places either side, and released
closer together than those the input released first wins. The study of commit 4207932 bisected from
±200 ps, and the call at δ = 0 sent it to one of the outer flips: -3.83 ps at ss_n40C_1v60,
-0.4515 ps at ff_027C_1v95 and +1.1568 ps at tt_n40C_1v80. At the last two its τ_m (4.24 and
65.45 ps) was far from the latch's pole (14.68 and 50.94 ps).

We looked at these two flips in plain ngspice on decks filled as char fills decks/latch.sp (TMAX
1 ps and 0.25 ps, reltol 1e-3 to 1e-7, 462 runs):

- Each is a boundary between the latch's two states. The winner changes there and stays changed,
  its mirror exists, and t_p at +x and -x agree to 1 fs.
- The call rule is not the cause. In every run the first 100 mV split, the call, the full
  condition and the state at the run's end named the same winner.
- Nor are the edges or the largest step. Halving TMAX from 1 to 0.25 ps moved the flip by 0 fs at
  ff_027C_1v95 and 0.27 fs at tt_n40C_1v80.
- The place comes from the solver's tolerance. Two runs 7.6e-19 s apart either side of the flip at
  ff_027C_1v95 share every time point, hover at 0.834 V a few µV apart, and differ by a step of
  about 0.9 µV in V_Q - V_QN between 54 and 55 ps that then grows with a time constant of 14.7 ps
  (1/λ). A change of δ a hundred times larger moves V_Q - V_QN at 100 ps by only 0.08 µV. The flip
  sat at -0.4515 ps at reltol 1e-3, -0.4112 ps at 1e-4, -0.4016 ps at 1e-5 and -0.39965 ps at 1e-6
  and 1e-7. At tt_n40C_1v80 it moved from +1.1568 to +0.9881 ps at 1e-6.
- At reltol 1e-3 t_p stopped growing within about 1e-15 s of these flips (slopes of 1.0 and 0.1 ps
  a decade at ff_027C_1v95 against 14.3 to 14.9 ps at 1e-6), which gave the short τ_m.

About the centre at reltol 1e-6 the inner points gave 1/λ within 0.5 % at ff_027C_1v95,
tt_n40C_1v80, ff_125C_1v95 and ss_125C_1v60. The fits of commit 4207932 missed the pole at
ss_125C_1v60, ff_n40C_1v95 and ff_125C_1v95 for three reasons:

- points past an outer flip: the points at ±10 ps resolve to the other side's winner at every ff
  corner, and the points at ±1 ps at ff_125C_1v95;
- outer points not yet on the logarithmic line: from 1e-11 to 1e-12 s the slope is 1.6 to 5 times
  1/λ;
- the solver's tolerance: at reltol 1e-3 the inner slopes at ss_125C_1v60 scatter between 32 and
  69 ps against 50.72 ps, the centre flip moves to -2.7 fs there and +0.8 fs at ff_125C_1v95, and
  at ff_125C_1v95 a point at 1e-16 s resolves to the wrong winner.

The study now runs at reltol 1e-6, bisects from ±0.1 ps, and leaves out of the fit every point
beyond or near another flip. tests/latch_study.rs::the_nor_latch_at_ff_027c_closes_on_the_centre_and_its_pole
runs it at ff_027C_1v95: δ0 = 0, other flips at ±0.3993 ps, the points at 1e-11 to 1e-13 s out on
each side, and τ_m 14.675 ps against 14.683 ps from plain ngspice's pz on the same deck.
tests/latch_study.rs::the_nor_latch_at_ss_n40c_flips_three_times shows the four states at
ss_n40C_1v60.

## Figures

The tables below are printed by `fermata-check latches` from build/char of `make JOBS=8` at commit
4207932 (2026-12-21, 04:04 to 04:52 UTC on 8 cores, no cache). The predicted rate and frequency are
the gate's, from (4) and from (8a) and (8b) (doc/gate.md). Times are in ps, δ0 and the critical
input timing (CIT) as δ, t_pn below and above δ0.

### fermata__srnor_1 (gate sky130_fd_sc_hd__nor2_1)

| corner | halvings (last tmax, ps) | delta0 (ps) | delta0 drift (ps) | t_pn (ps) | CIT (ps) | tau_m (ps) | rate (1/ns) | predicted rate (1/ns) | rate difference (%) | oscillates | f (GHz) | predicted f (GHz) | f difference (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_n40C_1v80 | 2 (1.000) | 1.1568 | 0.0003 | 115.25 / 115.25 | [-12.3311, 12.3241] | 65.45 | 15.280 | 111.375 | -86.28 | no (0 of 8) | none | 21.533 | none |
| tt_027C_1v80 | 2 (1.000) | -0.0000 | 0.0000 | 109.95 / 109.95 | [-11.9253, 11.9253] | 28.72 | 34.816 | 114.016 | -69.46 | no (0 of 14) | none | 23.252 | none |
| tt_125C_1v80 | 2 (1.000) | -0.0000 | 0.0000 | 105.44 / 105.44 | [-11.7311, 11.7311] | 21.27 | 47.013 | 115.083 | -59.15 | no (0 of 14) | none | 24.799 | none |
| ss_n40C_1v60 | 2 (1.000) | -3.8253 | -0.0045 | 202.86 / 202.86 | [-18.5877, 18.6119] | 758.37 | 1.319 | 66.207 | -98.01 | no (0 of 14) | none | 11.435 | none |
| ss_027C_1v60 | 2 (1.000) | -0.0000 | 0.0000 | 200.54 / 200.54 | [-14.5220, 14.5220] | 149.44 | 6.692 | 74.369 | -91.00 | no (0 of 14) | none | 13.373 | none |
| ss_125C_1v60 | 2 (1.000) | -0.0027 | -0.0000 | 155.01 / 155.01 | [-17.8326, 17.8273] | 47.25 | 21.164 | 84.682 | -75.01 | no (0 of 14) | none | 15.613 | none |
| ff_n40C_1v95 | 2 (1.000) | -1.1125 | -0.0001 | 89.65 / 89.65 | [-9.3547, 9.3450] | 17.61 | 56.801 | 126.889 | -55.24 | no (0 of 8) | none | 31.611 | none |
| ff_027C_1v95 | 4 (0.250) | -0.4515 | 0.0000 0.0000 0.0000 | 87.41 / 87.41 | [-9.4726, 9.5035] | 4.24 | 235.954 | 121.697 | 93.89 | no (0 of 12) | none | 31.779 | none |
| ff_125C_1v95 | 2 (1.000) | -0.4771 | -0.0033 | 88.77 / 88.77 | [-10.4321, 10.4185] | 14.97 | 66.801 | 110.855 | -39.74 | no (0 of 11) | none | 30.032 | none |

### fermata__srnand_1 (gate sky130_fd_sc_hd__nand2_2)

| corner | halvings (last tmax, ps) | delta0 (ps) | delta0 drift (ps) | t_pn (ps) | CIT (ps) | tau_m (ps) | rate (1/ns) | predicted rate (1/ns) | rate difference (%) | oscillates | f (GHz) | predicted f (GHz) | f difference (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_n40C_1v80 | 2 (1.000) | -0.0000 | 0.0000 | 34.55 / 34.55 | [-4.7166, 4.7166] | 47.82 | 20.913 | 163.347 | -87.20 | no (0 of 12) | none | 30.040 | none |
| tt_027C_1v80 | 2 (1.000) | 0.0000 | 0.0000 | 41.77 / 41.77 | [-5.2477, 5.2477] | 27.27 | 36.664 | 153.955 | -76.19 | no (0 of 12) | none | 29.629 | none |
| tt_125C_1v80 | 2 (1.000) | 0.0000 | 0.0000 | 52.45 / 52.45 | [-5.9843, 5.9843] | 21.29 | 46.969 | 137.508 | -65.84 | no (0 of 12) | none | 28.006 | none |
| ss_n40C_1v60 | 2 (1.000) | -0.0000 | 0.0000 | 48.73 / 48.73 | [-6.9371, 6.9371] | 748.60 | 1.336 | 110.688 | -98.79 | no (0 of 12) | none | 18.825 | none |
| ss_027C_1v60 | 2 (1.000) | 0.0000 | 0.0000 | 58.56 / 58.56 | [-7.5927, 7.5927] | 143.87 | 6.951 | 111.781 | -93.78 | no (0 of 12) | none | 19.506 | none |
| ss_125C_1v60 | 2 (1.000) | 0.0000 | 0.0000 | 72.69 / 72.69 | [-8.4477, 8.4477] | 49.12 | 20.358 | 111.262 | -81.70 | no (0 of 12) | none | 19.630 | none |
| ff_n40C_1v95 | 2 (1.000) | 0.0000 | 0.0000 | 26.93 / 26.93 | [-3.6569, 3.6569] | 15.37 | 65.071 | 165.987 | -60.80 | no (0 of 12) | none | 38.537 | none |
| ff_027C_1v95 | 2 (1.000) | 0.0000 | 0.0000 | 32.43 / 32.43 | [-4.0687, 4.0687] | 14.85 | 67.353 | 147.616 | -54.37 | no (0 of 12) | none | 35.970 | none |
| ff_125C_1v95 | 2 (1.000) | -0.0000 | 0.0000 | 40.69 / 40.69 | [-4.7947, 4.7947] | 15.79 | 63.336 | 121.621 | -47.92 | no (0 of 12) | none | 31.053 | none |

### fermata__srnor2b_1 (gate fermata__nor2b_1)

| corner | halvings (last tmax, ps) | delta0 (ps) | delta0 drift (ps) | t_pn (ps) | CIT (ps) | tau_m (ps) | rate (1/ns) | predicted rate (1/ns) | rate difference (%) | oscillates | f (GHz) | predicted f (GHz) | f difference (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_n40C_1v80 | 2 (1.000) | 0.0000 | 0.0000 | 151.78 / 151.78 | [-25.5864, 25.5864] | 280.96 | 3.559 | 97.697 | -96.36 | yes (14 of 14) | 5.302 | 5.139 | 3.16 |
| tt_027C_1v80 | 2 (1.000) | 0.0000 | 0.0000 | 145.37 / 145.37 | [-24.9640, 24.9640] | 272.71 | 3.667 | 97.308 | -96.23 | yes (14 of 14) | 5.421 | 5.283 | 2.61 |
| tt_125C_1v80 | 2 (1.000) | -0.0000 | 0.0000 | 140.16 / 140.16 | [-24.5575, 24.5575] | 282.83 | 3.536 | 95.254 | -96.29 | yes (14 of 14) | 5.508 | 5.367 | 2.63 |
| ss_n40C_1v60 | 2 (1.000) | -0.0000 | 0.0000 | 261.89 / 261.89 | [-45.8269, 45.8269] | 716.56 | 1.396 | 59.878 | -97.67 | yes (14 of 14) | 3.049 | 3.017 | 1.07 |
| ss_027C_1v60 | 2 (1.000) | 0.0000 | 0.0000 | 234.85 / 234.85 | [-42.5633, 42.5633] | 554.87 | 1.802 | 64.384 | -97.20 | yes (14 of 14) | 3.315 | 3.295 | 0.61 |
| ss_125C_1v60 | 2 (1.000) | -0.0000 | 0.0000 | 210.48 / 210.48 | [-39.2090, 39.2090] | 486.81 | 2.054 | 69.786 | -97.06 | yes (14 of 14) | 3.589 | 3.579 | 0.30 |
| ff_n40C_1v95 | 2 (1.000) | 0.0000 | 0.0000 | 113.83 / 113.83 | [-18.2745, 18.2745] | 187.97 | 5.320 | 111.992 | -95.25 | yes (13 of 13) | 7.292 | 6.840 | 6.62 |
| ff_027C_1v95 | 2 (1.000) | 0.0000 | 0.0000 | 112.57 / 112.57 | [-18.4251, 18.4251] | 182.91 | 5.467 | 106.766 | -94.88 | yes (14 of 14) | 7.208 | 6.801 | 5.98 |
| ff_125C_1v95 | 2 (1.000) | 0.0000 | 0.0000 | 117.14 / 117.14 | [-19.8379, 19.8379] | 187.35 | 5.337 | 96.808 | -94.49 | yes (14 of 14) | 6.811 | 6.414 | 6.20 |

Least resolution rate over the corners:

- fermata__srnor_1: 1.319 per ns at ss_n40C_1v60
- fermata__srnand_1: 1.336 per ns at ss_n40C_1v60
- fermata__srnor2b_1: 1.396 per ns at ss_n40C_1v60

Every study has its τ_m, so no `study:` row stands in signoff/pending. Most converged after one
halving (2 and 1 ps), and the NOR latch at ff_027C_1v95 after three.

The NOR and NAND latches never ring, and the buffered NOR latch rings at every corner, at 3.05 to
7.29 GHz. There the paper's frequency from (8a) and (8b) holds within 0.3 to 6.6 %. Its resolution
rate from (4) does not: it is 1.7 to 83 times the measured rate, because RC from the step response
is a large-signal figure (doc/gate.md), and most of all at ss_n40C_1v60. The one exception is the
NOR latch at ff_027C_1v95, whose measured rate is twice the prediction (see below). The least rate
of every latch is at ss_n40C_1v60, near 1.3 per ns.

The NAND latch and the buffered NOR latch put δ0 within 1e-18 s of 0 at every corner and every
step. The NOR latch does so at three corners. At the other six the bisection closed on an outer
flip, between -3.83 and +1.16 ps. At ff_027C_1v95 and tt_n40C_1v80 that flip lies about 1 ps or less
from the one at 0, and τ_m there (4.24 and 65.45 ps) stands apart from the corners beside it. t_p
near such a flip may be shaped by the other one. We have not looked further into these two.

The study took 3812 runs and 1896 s of analysis in that `make`, about 32 core-minutes with its 9
circuit loads, against its budget of 60. The clean-clone CI run of commit ef6e104 (04:57 to
05:54 UTC, with the tests beside `make`) printed the same table, and there the study took 2118.5 s
of analysis, char 2592 s and 266.9 core-minutes, and the whole run 57 minutes. Its passes then ran
one after another; the first two now run at once. `make`'s char took 2565 s and 260.9 core-minutes of
workers in all, against 2021 s and 221.9 in the clean-clone CI run of commit af504c0 before the
study. Run alone (`fermata-check latch-study`, 03:46 to 03:58 UTC on the code before the fit's
outer points were cut), the same study took 711 s and 39.0 core-minutes.

## Checks

| figure | checked against |
|---|---|
| t_p | plain ngspice's own .meas on the same deck: 338.1163 ps against 338.1164 ps (fermata__srnor_1, tt, 1e-13 s from δ0, 1 ps step) |
| t_p's start | plain ngspice's crossing of the cosine edge: 53.9759 ps against 53.9758 ps |
| frequency | a ring of three inv_1 at tt, whose period plain ngspice measures: 152.257 ps both |
| τ_m | two points of the last pass by hand, (t_p(1e-16) - t_p(1e-14)) / ln 100, within 5 % |
| δ0 | the symmetric NOR latch at tt_027C_1v80: within 1e-18 s of 0 at every pass |
| the fit and convergence | synthetic t_p with noise, and halvings whose τ_m differs by 1 % and 1.2 % (src/latch.rs) |

These are in tests/latch_study.rs and src/latch.rs. The study's figures are not simulated again by
`signoff run`.
