# Latch study notes

Each RS latch is run at transistor level to see how it resolves from metastability, so that the
gate parameters' predictions (doc/gate.md) and the latches built from the models ("Model latch
notes") can be held against it. decks/latch.sp holds the latch at one corner with both inputs active (S = R = 1
for the NOR latches, S_N = R_N = 0 for the NAND latch) and then releases them δ apart, with δ
positive when R lags S. The input released last wins when δ is large, so the runs at δ = -200 ps
and +200 ps resolve to opposite states. Between them lies δ0, where the winner changes, and near
it the propagation delay t_p grows as τ_m ln(1/|δ - δ0|).

## The runs

Each input edge is a half cosine 5 ps long from a behavioural source. Q and QN carry no load, and a
load on either output lowers the rate. The first edge starts at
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

The tables below are printed by `fermata-check latches` from build/char of `make signoff` at
commit 91342b1 (2026-12-21, 13:06 to 13:15 UTC on 8 cores). Every job of that run came from the
cache. The study's runs were made by `make signoff` at commit 67e4c79 (11:46 to 12:03 UTC), the
first run of the study at reltol 1e-6, from ±0.1 ps and with the pole, and the two runs hold the
same cache keys. The predicted rate and frequency are the gate's, from (4) and from (8a) and (8b)
(doc/gate.md). Times are in ps, δ0 and the critical input timing (CIT) as δ, t_pn below and above
δ0, and 1/λ is the pole at the metastable point.

### fermata__srnor_1 (gate sky130_fd_sc_hd__nor2_1)

| corner | halvings (last tmax, ps) | delta0 (ps) | delta0 drift (ps) | t_pn (ps) | CIT (ps) | tau_m (ps) | 1/lambda (ps) | tau_m against 1/lambda (%) | rate (1/ns) | predicted rate (1/ns) | rate difference (%) | oscillates | f (GHz) | predicted f (GHz) | f difference (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_027C_1v80 | 2 (1.000) | 0.0000 | 0.0000 | 109.95 / 109.95 | [-11.9253, 11.9253] | 28.62 | 28.61 | 0.02 | 34.942 | 114.016 | -69.35 | no (0 of 14) | none | 23.252 | none |
| ss_n40C_1v60 | 2 (1.000) | 0.0000 | 0.0000 | 202.84 / 202.84 | [-18.5770, 18.5770] | 757.68 | 757.60 | 0.01 | 1.320 | 66.207 | -98.01 | no (0 of 10) | none | 11.435 | none |
| ff_n40C_1v95 | 2 (1.000) | 0.0000 | 0.0000 | 89.64 / 89.64 | [-9.3222, 9.3222] | 16.06 | 16.08 | -0.14 | 62.271 | 126.889 | -50.92 | no (0 of 10) | none | 31.611 | none |
| tt_n40C_1v80 | 2 (1.000) | 0.0000 | 0.0000 | 115.25 / 115.25 | [-12.3233, 12.3233] | 50.92 | 50.94 | -0.04 | 19.637 | 111.375 | -82.37 | no (0 of 8) | none | 21.533 | none |
| tt_125C_1v80 | 2 (1.000) | 0.0000 | 0.0000 | 105.44 / 105.44 | [-11.7311, 11.7311] | 21.24 | 21.07 | 0.78 | 47.085 | 115.083 | -59.09 | no (0 of 14) | none | 24.799 | none |
| ss_027C_1v60 | 2 (1.000) | -0.0000 | 0.0000 | 200.64 / 200.64 | [-14.5220, 14.5220] | 149.25 | 148.43 | 0.55 | 6.700 | 74.369 | -90.99 | no (0 of 14) | none | 13.373 | none |
| ss_125C_1v60 | 2 (1.000) | -0.0000 | 0.0000 | 155.01 / 155.01 | [-17.8300, 17.8300] | 50.91 | 50.72 | 0.37 | 19.644 | 84.682 | -76.80 | no (0 of 14) | none | 15.613 | none |
| ff_027C_1v95 | 2 (1.000) | 0.0000 | 0.0000 | 87.42 / 87.42 | [-9.4765, 9.4765] | 14.68 | 14.68 | -0.05 | 68.141 | 121.697 | -44.01 | no (0 of 8) | none | 31.779 | none |
| ff_125C_1v95 | 2 (1.000) | 0.0000 | 0.0000 | 88.77 / 88.77 | [-10.3720, 10.3720] | 14.56 | 14.53 | 0.17 | 68.697 | 110.855 | -38.03 | no (0 of 8) | none | 30.032 | none |

- fermata__srnor_1 at ss_n40C_1v60: other flips at -3.7905 ps, +3.7905 ps; left out of the fit: -1e-11 s (beyond -3.7905 ps), -1e-12 s (near -3.7905 ps), +1e-11 s (beyond +3.7905 ps), +1e-12 s (near +3.7905 ps)
- fermata__srnor_1 at ff_n40C_1v95: other flips at -1.0396 ps, +1.0396 ps; left out of the fit: -1e-11 s (beyond -1.0396 ps), -1e-12 s (near -1.0396 ps), +1e-11 s (beyond +1.0396 ps), +1e-12 s (near +1.0396 ps)
- fermata__srnor_1 at tt_n40C_1v80: other flips at -0.9881 ps, +0.9881 ps; left out of the fit: -1e-11 s (beyond -0.9881 ps), -1e-12 s (beyond -0.9881 ps), -1e-13 s (near -0.9881 ps), +1e-11 s (beyond +0.9881 ps), +1e-12 s (beyond +0.9881 ps), +1e-13 s (near +0.9881 ps)
- fermata__srnor_1 at ff_027C_1v95: other flips at -0.3993 ps, +0.3993 ps; left out of the fit: -1e-11 s (beyond -0.3993 ps), -1e-12 s (beyond -0.3993 ps), -1e-13 s (near -0.3993 ps), +1e-11 s (beyond +0.3993 ps), +1e-12 s (beyond +0.3993 ps), +1e-13 s (near +0.3993 ps)
- fermata__srnor_1 at ff_125C_1v95: other flips at -0.5460 ps, +0.5460 ps; left out of the fit: -1e-11 s (beyond -0.5460 ps), -1e-12 s (beyond -0.5460 ps), -1e-13 s (near -0.5460 ps), +1e-11 s (beyond +0.5460 ps), +1e-12 s (beyond +0.5460 ps), +1e-13 s (near +0.5460 ps)

### fermata__srnand_1 (gate sky130_fd_sc_hd__nand2_2)

| corner | halvings (last tmax, ps) | delta0 (ps) | delta0 drift (ps) | t_pn (ps) | CIT (ps) | tau_m (ps) | 1/lambda (ps) | tau_m against 1/lambda (%) | rate (1/ns) | predicted rate (1/ns) | rate difference (%) | oscillates | f (GHz) | predicted f (GHz) | f difference (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_027C_1v80 | 2 (1.000) | 0.0000 | 0.0000 | 41.77 / 41.77 | [-5.2477, 5.2477] | 27.27 | 27.31 | -0.17 | 36.677 | 153.955 | -76.18 | no (0 of 12) | none | 29.629 | none |
| ss_n40C_1v60 | 2 (1.000) | 0.0000 | 0.0000 | 48.73 / 48.73 | [-6.9371, 6.9371] | 748.58 | 749.18 | -0.08 | 1.336 | 110.688 | -98.79 | no (0 of 12) | none | 18.825 | none |
| ff_n40C_1v95 | 2 (1.000) | -0.0000 | 0.0000 | 26.93 / 26.93 | [-3.6569, 3.6569] | 15.38 | 15.46 | -0.47 | 64.999 | 165.987 | -60.84 | no (0 of 12) | none | 38.537 | none |
| tt_n40C_1v80 | 2 (1.000) | 0.0000 | 0.0000 | 34.55 / 34.55 | [-4.7166, 4.7166] | 47.81 | 47.84 | -0.05 | 20.916 | 163.347 | -87.20 | no (0 of 12) | none | 30.040 | none |
| tt_125C_1v80 | 2 (1.000) | -0.0000 | 0.0000 | 52.45 / 52.45 | [-5.9843, 5.9843] | 21.28 | 21.31 | -0.13 | 46.984 | 137.508 | -65.83 | no (0 of 12) | none | 28.006 | none |
| ss_027C_1v60 | 2 (1.000) | -0.0000 | 0.0000 | 58.57 / 58.57 | [-7.5927, 7.5927] | 143.84 | 143.98 | -0.09 | 6.952 | 111.781 | -93.78 | no (0 of 12) | none | 19.506 | none |
| ss_125C_1v60 | 2 (1.000) | -0.0000 | 0.0000 | 72.69 / 72.69 | [-8.4477, 8.4477] | 49.12 | 49.19 | -0.14 | 20.359 | 111.262 | -81.70 | no (0 of 12) | none | 19.630 | none |
| ff_027C_1v95 | 2 (1.000) | -0.0000 | 0.0000 | 32.43 / 32.43 | [-4.0687, 4.0687] | 14.84 | 14.87 | -0.20 | 67.376 | 147.616 | -54.36 | no (0 of 12) | none | 35.970 | none |
| ff_125C_1v95 | 2 (1.000) | -0.0000 | 0.0000 | 40.69 / 40.69 | [-4.7947, 4.7947] | 15.78 | 15.82 | -0.21 | 63.361 | 121.621 | -47.90 | no (0 of 12) | none | 31.053 | none |

### fermata__srnor2b_1 (gate fermata__nor2b_1)

| corner | halvings (last tmax, ps) | delta0 (ps) | delta0 drift (ps) | t_pn (ps) | CIT (ps) | tau_m (ps) | 1/lambda (ps) | tau_m against 1/lambda (%) | rate (1/ns) | predicted rate (1/ns) | rate difference (%) | oscillates | f (GHz) | predicted f (GHz) | f difference (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_027C_1v80 | 2 (1.000) | -0.0000 | 0.0000 | 145.36 / 145.36 | [-24.9640, 24.9640] | 277.87 | 24.63 | none | 3.599 | 97.308 | -96.30 | yes (12 of 12) | 5.421 | 5.283 | 2.62 |
| ss_n40C_1v60 | 2 (1.000) | 0.0000 | 0.0000 | 261.89 / 261.89 | [-45.8269, 45.8269] | 716.53 | 705.69 | none | 1.396 | 59.878 | -97.67 | yes (14 of 14) | 3.049 | 3.017 | 1.05 |
| ff_n40C_1v95 | 2 (1.000) | 0.0000 | 0.0000 | 113.84 / 113.84 | [-18.2745, 18.2745] | 181.22 | 13.71 | none | 5.518 | 111.992 | -95.07 | yes (13 of 13) | 7.238 | 6.840 | 5.83 |
| tt_n40C_1v80 | 2 (1.000) | -0.0000 | 0.0000 | 151.78 / 151.78 | [-25.5864, 25.5864] | 280.97 | 45.03 | none | 3.559 | 97.697 | -96.36 | yes (14 of 14) | 5.303 | 5.139 | 3.19 |
| tt_125C_1v80 | 2 (1.000) | 0.0000 | 0.0000 | 140.16 / 140.16 | [-24.5575, 24.5575] | 282.71 | 18.01 | none | 3.537 | 95.254 | -96.29 | yes (14 of 14) | 5.508 | 5.367 | 2.63 |
| ss_027C_1v60 | 2 (1.000) | -0.0000 | 0.0000 | 234.86 / 234.86 | [-42.5633, 42.5633] | 554.94 | 135.00 | none | 1.802 | 64.384 | -97.20 | yes (14 of 14) | 3.316 | 3.295 | 0.65 |
| ss_125C_1v60 | 2 (1.000) | -0.0000 | 0.0000 | 210.48 / 210.48 | [-39.2090, 39.2090] | 486.83 | 44.02 | none | 2.054 | 69.786 | -97.06 | yes (14 of 14) | 3.589 | 3.579 | 0.29 |
| ff_027C_1v95 | 2 (1.000) | -0.0000 | 0.0000 | 112.57 / 112.57 | [-18.4251, 18.4251] | 182.82 | 12.65 | none | 5.470 | 106.766 | -94.88 | yes (14 of 14) | 7.211 | 6.801 | 6.03 |
| ff_125C_1v95 | 3 (0.500) | -0.0000 | 0.0000 0.0000 | 117.14 / 117.14 | [-19.8379, 19.8379] | 186.91 | 12.75 | none | 5.350 | 96.808 | -94.47 | yes (14 of 14) | 6.814 | 6.414 | 6.24 |

- fermata__srnor2b_1 at tt_027C_1v80: poles with a positive real part besides 1/lambda: 2.688e10 ± j3.972e10 per s (6.322 GHz)
- fermata__srnor2b_1 at ss_n40C_1v60: poles with a positive real part besides 1/lambda: 8.915e8 ± j1.390e9 per s (0.221 GHz)
- fermata__srnor2b_1 at ff_n40C_1v95: poles with a positive real part besides 1/lambda: 4.817e10 ± j7.296e10 per s (11.613 GHz)
- fermata__srnor2b_1 at tt_n40C_1v80: poles with a positive real part besides 1/lambda: 1.470e10 ± j2.161e10 per s (3.439 GHz)
- fermata__srnor2b_1 at tt_125C_1v80: poles with a positive real part besides 1/lambda: 3.663e10 ± j5.475e10 per s (8.714 GHz)
- fermata__srnor2b_1 at ss_027C_1v60: poles with a positive real part besides 1/lambda: 4.800e9 ± j7.210e9 per s (1.147 GHz)
- fermata__srnor2b_1 at ss_125C_1v60: poles with a positive real part besides 1/lambda: 1.493e10 ± j2.202e10 per s (3.504 GHz)
- fermata__srnor2b_1 at ff_027C_1v95: poles with a positive real part besides 1/lambda: 5.183e10 ± j8.000e10 per s (12.732 GHz)

Least resolution rate over the corners (no load on Q or QN):

- fermata__srnor_1: 1.320 per ns at ss_n40C_1v60
- fermata__srnand_1: 1.336 per ns at ss_n40C_1v60
- fermata__srnor2b_1: 1.396 per ns at ss_n40C_1v60

Every study has its τ_m, and each NOR and NAND latch-corner agrees with its pole within 2 %:
the worst is the NOR latch at tt_125C_1v80, 0.78 % above 1/λ, and every NAND latch-corner lies
within 0.47 %. So no `study:` row stands in signoff/pending. Every study converged after one
halving (2 and 1 ps), except the buffered NOR latch at ff_125C_1v95, which took two.

Every latch closed on the flip at the centre, within 1e-18 s of 0 at every corner and step. The
NOR latch has two more flips at mirror places at five corners: ±3.7905 ps at ss_n40C_1v60,
±1.0396 ps at ff_n40C_1v95, ±0.9881 ps at tt_n40C_1v80, ±0.5460 ps at ff_125C_1v95 and ±0.3993 ps at
ff_027C_1v95. There the points at 1e-11 s resolve beyond them (and those at 1e-12 s too, where the
flip is within 1 ps), and with the points near them 4 or 6 a side leave the fit, leaving 4 or 5. The
NAND latch and the buffered NOR latch have no other flip among their points.

The buffered NOR latch rings at every corner, at 3.05 to 7.24 GHz, and its pole analysis there is
reported only. Its real pole is far from τ_m (24.63 ps against 277.87 ps at tt_027C_1v80), and at
eight corners pz also returned a complex pair with a positive real part, 0.22 to 12.7 GHz. At
ff_125C_1v95 pz stopped at its iteration limit with no such pair, which is why whether a latch
rings is taken from the study. The paper's frequency from (8a) and (8b) holds within 0.3 to 6.2 %
of the measured one. Its resolution rate from (4) is 1.6 to 83 times the measured rate, because RC
from the step response is a large-signal figure (doc/gate.md). The least rate of every latch, with
nothing on its outputs, is at ss_n40C_1v60, near 1.3 per ns.

In the run at commit 67e4c79 the study took 3417 runs (the 27 pz jobs among them) and 1553.6 s of
analysis, and char, which took every other job from the cache, 361.5 s wall and 27.4 core-minutes of
workers, against the study's budget of 60. In the `make JOBS=8` of 11:02 to 11:42 UTC (no cache, on the
tree committed as aed7abd, the study still at reltol 1e-3 and from ±200 ps) the study took 3812 runs
and 2439.5 s of analysis. reltol 1e-6 costs about a quarter more Newton iterations a run at the same
time points (11,543 against 9,267 for one run of the NOR latch at ff_027C_1v95 over 2 ns at a 1 ps
step, plain ngspice), and starting from ±0.1 ps saves the bisection's first steps.

## Checks

| figure | checked against |
|---|---|
| t_p | plain ngspice's own .meas on the same deck: 338.1163 ps against 338.1164 ps (fermata__srnor_1, tt, 1e-13 s from δ0, 1 ps step) |
| t_p's start | plain ngspice's crossing of the cosine edge: 53.9759 ps against 53.9758 ps |
| frequency | a ring of three inv_1 at tt, whose period plain ngspice measures: 152.257 ps both |
| τ_m | two points of the last pass by hand, (t_p(1e-16) - t_p(1e-14)) / ln 100, within 5 % |
| δ0 | the symmetric NOR latch at tt_027C_1v80: within 1e-18 s of 0 at every pass |
| τ_m and the pole | plain ngspice's pz on the same deck, NOR latch at ff_027C_1v95: λ within 0.1 %, the operating point within 1 µV, and the study's τ_m 14.675 ps within 2 % of 1/λ 14.683 ps (tests/latch_study.rs) |
| other flips and the fit | synthetic runs: a point beyond a flip, points at 0.09, 0.11, 9 and 11 times its distance (src/latch.rs) |
| the pole rule | 1.9 % and 2.1 %, a latch that rings whatever its poles, no positive real pole, an operating point 2 mV off V_m (src/latch.rs) |
| the fit and convergence | synthetic t_p with noise, and halvings whose τ_m differs by 1 % and 1.2 % (src/latch.rs) |

These are in tests/latch_study.rs and src/latch.rs. The study's figures are not simulated again by
`signoff run`; the pole is the study's own second simulation of τ_m.
