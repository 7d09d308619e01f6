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
The NAND latch at ss_n40C_1v60 would reach t_p of about 14 ns at 1e-19 s from δ0, so 25 ns leaves a
margin.

t_p runs from where the first input crosses 0.1 VDD falling (0.9 VDD rising for the NAND latch),
which the cosine gives exactly at 53.976 ps, to the last time the output that moves entered its
logic region at 90 % (10 % falling for the NAND latch).

## δ0, t_p and τ_m

One pass at a largest timestep does the following:

1. The runs at δ = -200 ps and +200 ps give t_pn on each side and the bisection's bracket. Ends
   that resolve alike are an error.
2. Bisection on δ with call runs, until the bracket is 1e-18 s wide or after 60 steps. A midpoint
   that has not split by the limit ends the bisection at the last bracket, and that is reported.
3. t_p at δ0 ± 10^-k s for k = 11 to 17, and the two edges of the critical input timing, where
   t_p passes 1.1 t_pn, each by bisection on the logarithm of the offset to 1 %.
4. τ_m on each side by least squares of t_p against ln|δ - δ0| over the points inside the critical
   input timing. Near the timing's edge t_p grows faster than the logarithm (at tt_027C_1v80 the
   NOR latch gained 134 ps from 1e-11 to 1e-12 s and 65 to 67 ps a decade nearer δ0), so the
   outermost point leaves the fit while the fit without it differs by more than 1 %, down to four
   points a side. τ_m is the mean of the two sides, and the resolution rate is 1/τ_m.

The first pass runs at a largest step of 2 ps. Each later pass halves it, at most three times, and
measures its points about its own δ0. The study stops once τ_m of the last two passes agrees within
1 %. A point whose t_p moved by more than 1 % between the last two passes is numerically
unresolved and leaves both fits. With fewer than four points a side, or no agreement after three
halvings, τ_m is missing. Such a study stands in signoff/pending as `study:CELL:CORNER`, and
`make latches` fails where a row is missing or has nothing under it.

A run oscillates when V_Q crosses the gate's V_m (from decks/transfer.sp, as in doc/gate.md) at
least three times with a hysteresis of 5 % of VDD. The latch oscillates at a corner where most of
the last pass's points inside the critical input timing do. Its frequency is the median over those
points of each run's frequency, taken from the mean period of its rising crossings. A latch that
does not oscillate has no frequency.

## The NOR latch's outer flips

The NOR latch is symmetric, so δ0 = 0 exactly, and at most corners the bisection finds it to
1e-18 s. At ss_n40C_1v60, though, the winner changes three times: near -3.8 ps, at 0 and near
+3.8 ps. Released less than 3.8 ps apart, the input released first wins. The call at δ = 0 decides
which flip the bisection closes on, and there it lands on the one near -3.8 ps. Its place moves by
less than 0.02 ps as the step halves, so it is the circuit's and not the discretisation's. Each flip
is a boundary between the two states, and τ_m is measured about the one found.
tests/latch_study.rs::the_nor_latch_at_ss_n40c_flips_three_times shows the four states.

## Figures

FIGURES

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
