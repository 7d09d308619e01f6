# Gate parameter notes

The RS flip-flop paper models each gate of a latch as a static transfer F followed by a dead time
τ and a first-order lag RC. Around the metastable point the loop gain is the gate's small-signal
gain G, and from G and α = RC/τ the paper predicts whether the latch rings while it resolves (its
region on the α-G plane), at what frequency, (8a) and (8b), and how fast it resolves, (4). We
measure G, RC and τ for each latch gate at each corner with ngspice, measure G a second time from
the current-source model's stage tables, and run the solvers on the results. The transistor-level
latch runs these predictions are held against are in "Latch study notes".

## The gates and their fixtures

A latch gate names its feedback input in cells/library.toml: the input whose device in the series
stack sits at the output, so that the loop does not wait on the stack node. The other input is the
latch's set or reset and sits at its idle level V_L (0 V for the NOR gates, VDD for the NAND).

| gate | feedback input | V_L |
|---|---|---|
| sky130_fd_sc_hd__nor2_1 | B | 0 V |
| sky130_fd_sc_hd__nand2_2 | A | VDD |
| fermata__nor2b_1 | B | 0 V |

Both fixtures load the gate as in its latch: its output drives the feedback input of a second copy,
whose output drives a third copy's, since in the latch the other gate's output drives our input.

decks/transfer.sp sweeps the feedback input by DC. V_m is the fixed point V_m = F(V_L, V_m), found
where F(V) - V changes sign, and G is minus the slope there, from the quadratic through the three
sweep points nearest V_m. The first sweep covers the supply at 1 mV. Each later round sweeps the
interval that held V_m, widened by half its width either side, in 40 steps and again in 80, and
stops when the two values of G are within 0.1 %; six rounds at most. The fixed point of
fermata__nor2b_1 needs this, since its G is in the thousands and its output crosses the whole
supply within a millivolt of input. The deck solves each point with reltol 1e-7 and vntol 1e-10,
because the slope is taken over steps of microvolts.

decks/step.sp steps the feedback input up and down with 1 ps edges, each level held 3 ns. From the
input's 50 % crossing we take the times t28 and t63 at which the output has made 28.3 % and 63.2 %
of its rail-to-rail swing, and by the two-point construction RC = 1.5 (t63 - t28) and
τ = t63 - RC, for the rising and the falling output, averaged. A τ at or below zero is kept as it
is.

## G from the model

The model's G comes from each stage's static output current I(V_in, V_out) with the stack node at
its DC value: the free-stack table of "Current-source model notes", Tables, with its 1 mV blocks
about the stage's switching point. For a given input we solve each stage's I = 0 for its output on
the table's own multilinear interpolation, take the gain (∂I/∂V_in)/(∂I/∂V_out) there, and pass
the output on as the next stage's input; G is the product of the stage gains (one stage for the
twins, three for fermata__nor2b_1). The input is the chain's own fixed point, found by bisection
within 20 mV of the transfer's V_m. At the transfer's V_m itself, a G in the thousands carries the
chain's output far from the fixed point, since a fraction of a millivolt between the two fixed
points is amplified to volts. G must lie within 1.5 % of the transfer's G at every gate and corner;
where it does not, the gate gets no prediction and its model is left out.

The written subcircuit of a stacked stage does not hold its free-stack table: it runs on the
three-axis tables with the stack node as a state. A probe of those tables (solving I_Y = I_stack = 0
on their multilinear interpolation, on build/csm of the clean run below) found their own DC gain
at V_m within 1.5 % of the transfer's at 16 of the 18 twin corners, and 1.77 % off for nor2_1 at
ff_n40C_1v95 and 1.67 % for nand2_2 at ss_n40C_1v60. That stands in signoff/pending until the model
latch shows what it does to the loop.

With the 10 mV table alone the twins' G missed the transfer's by up to 1.823 % (nor2_1 at
ff_n40C_1v95, `make JOBS=8` of 2026-12-20 at 10:43 UTC, before the 1 mV blocks), because a
multilinear slope across a 10 mV cell differs from the tangent at the point.

## Predictions

With α = RC/τ, (8a) is solved for 2ωτ in (π, 2π) by bisection, which always has one root because
α falls from infinity to 0 across that interval. G_c is (8b) there, and the predicted ringing
frequency is f = 2ωτ/(4πτ). The region is I where G ≤ 1, II where G lies between 1 and G_c, and III
(oscillatory) above G_c. The resolution rate Ω is the positive real root of RC Ω + 1 = G exp(-Ωτ),
which exists and is unique for G > 1. A gate with τ ≤ 0 gets no α, G_c, frequency or region above
region I; its Ω is still given where τ = 0.

The solvers reproduce the paper's first example: α = 0.321 gives 2ωτ = 4.942 rad against the
paper's 4.95 read from its plot, G_c = 1.276 against about 1.27, and 3.002 MHz at τ = 131 ns
against 3 MHz. The paper's second example (α = 0.615, 4.30 rad) does not recompute from (8a),
which gives 4.412 rad, so it is printed for comparison and not used as a mark.

## Figures

The table below is printed by `fermata-check gates` from build/char of a clean `make JOBS=8` at
commit d13909c (2026-12-20, 10:58 to 11:14 UTC on 8 cores; char 969 s wall and 113.2 core-minutes
of workers for the whole library). The incremental runs before it at 10:47 UTC gave the same
table to the last digit printed. Figures at -40 and 125 C lie at the edge of the device models'
range.

| gate | corner | V_m (V) | G transfer | G CSM | error (%) | RC (ps) | tau (ps) | alpha | region | G_c | f (GHz) | rate (1/ns) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__nor2_1 | tt_n40C_1v80 | 0.7640 | 19.72 | 19.77 | 0.250 | 31.13 | 13.33 | 2.335 | III | 4.329 | 21.53 | 111.38 |
| sky130_fd_sc_hd__nor2_1 | tt_027C_1v80 | 0.7858 | 18.05 | 18.02 | 0.155 | 30.30 | 12.27 | 2.469 | III | 4.539 | 23.25 | 114.02 |
| sky130_fd_sc_hd__nor2_1 | tt_125C_1v80 | 0.8134 | 16.54 | 16.55 | 0.029 | 29.84 | 11.44 | 2.608 | III | 4.756 | 24.80 | 115.08 |
| sky130_fd_sc_hd__nor2_1 | ss_n40C_1v60 | 0.6670 | 23.16 | 23.23 | 0.304 | 48.47 | 25.75 | 1.882 | III | 3.624 | 11.44 | 66.21 |
| sky130_fd_sc_hd__nor2_1 | ss_027C_1v60 | 0.6967 | 21.85 | 21.83 | 0.106 | 44.66 | 21.79 | 2.049 | III | 3.884 | 13.37 | 74.37 |
| sky130_fd_sc_hd__nor2_1 | ss_125C_1v60 | 0.7349 | 21.45 | 21.41 | 0.161 | 41.10 | 18.49 | 2.223 | III | 4.154 | 15.61 | 84.68 |
| sky130_fd_sc_hd__nor2_1 | ff_n40C_1v95 | 0.8212 | 13.22 | 13.24 | 0.139 | 25.90 | 8.88 | 2.918 | III | 5.240 | 31.61 | 126.89 |
| sky130_fd_sc_hd__nor2_1 | ff_027C_1v95 | 0.8343 | 12.00 | 12.01 | 0.065 | 25.41 | 8.84 | 2.874 | III | 5.171 | 31.78 | 121.70 |
| sky130_fd_sc_hd__nor2_1 | ff_125C_1v95 | 0.8551 | 11.04 | 11.05 | 0.082 | 26.17 | 9.38 | 2.789 | III | 5.038 | 30.03 | 110.85 |
| sky130_fd_sc_hd__nand2_2 | tt_n40C_1v80 | 0.7706 | 19.79 | 19.79 | 0.016 | 18.24 | 9.82 | 1.858 | III | 3.585 | 30.04 | 163.35 |
| sky130_fd_sc_hd__nand2_2 | tt_027C_1v80 | 0.8046 | 17.98 | 17.98 | 0.010 | 18.82 | 9.93 | 1.896 | III | 3.644 | 29.63 | 153.96 |
| sky130_fd_sc_hd__nand2_2 | tt_125C_1v80 | 0.8566 | 15.91 | 15.91 | 0.004 | 20.04 | 10.50 | 1.909 | III | 3.666 | 28.01 | 137.51 |
| sky130_fd_sc_hd__nand2_2 | ss_n40C_1v60 | 0.6674 | 23.17 | 23.19 | 0.068 | 27.31 | 15.82 | 1.726 | III | 3.381 | 18.82 | 110.69 |
| sky130_fd_sc_hd__nand2_2 | ss_027C_1v60 | 0.6997 | 22.00 | 21.99 | 0.044 | 27.00 | 15.21 | 1.775 | III | 3.456 | 19.51 | 111.78 |
| sky130_fd_sc_hd__nand2_2 | ss_125C_1v60 | 0.7502 | 21.69 | 21.69 | 0.041 | 27.50 | 15.06 | 1.826 | III | 3.536 | 19.63 | 111.26 |
| sky130_fd_sc_hd__nand2_2 | ff_n40C_1v95 | 0.8504 | 12.66 | 12.66 | 0.024 | 15.77 | 7.55 | 2.090 | III | 3.946 | 38.54 | 165.99 |
| sky130_fd_sc_hd__nand2_2 | ff_027C_1v95 | 0.8813 | 11.39 | 11.39 | 0.013 | 16.54 | 8.11 | 2.040 | III | 3.869 | 35.97 | 147.62 |
| sky130_fd_sc_hd__nand2_2 | ff_125C_1v95 | 0.9277 | 10.22 | 10.22 | 0.007 | 18.43 | 9.44 | 1.952 | III | 3.732 | 31.05 | 121.62 |
| fermata__nor2b_1 | tt_n40C_1v80 | 0.7638 | 7697.60 | 7687.62 | 0.130 | 17.43 | 81.42 | 0.214 | III | 1.147 | 5.14 | 97.70 |
| fermata__nor2b_1 | tt_027C_1v80 | 0.7852 | 5811.24 | 5824.48 | 0.228 | 17.33 | 78.92 | 0.220 | III | 1.154 | 5.28 | 97.31 |
| fermata__nor2b_1 | tt_125C_1v80 | 0.8119 | 4222.94 | 4214.87 | 0.191 | 17.52 | 77.34 | 0.227 | III | 1.161 | 5.37 | 95.25 |
| fermata__nor2b_1 | ss_n40C_1v60 | 0.6670 | 12429.57 | 12499.39 | 0.562 | 25.48 | 141.98 | 0.179 | III | 1.111 | 3.02 | 59.88 |
| fermata__nor2b_1 | ss_027C_1v60 | 0.6966 | 10550.71 | 10521.66 | 0.275 | 24.27 | 129.27 | 0.188 | III | 1.119 | 3.29 | 64.38 |
| fermata__nor2b_1 | ss_125C_1v60 | 0.7344 | 10030.99 | 10037.79 | 0.068 | 23.45 | 118.13 | 0.199 | III | 1.131 | 3.58 | 69.79 |
| fermata__nor2b_1 | ff_n40C_1v95 | 0.8198 | 2128.18 | 2129.89 | 0.081 | 15.47 | 59.45 | 0.260 | III | 1.201 | 6.84 | 111.99 |
| fermata__nor2b_1 | ff_027C_1v95 | 0.8320 | 1564.83 | 1562.35 | 0.159 | 15.75 | 59.65 | 0.264 | III | 1.205 | 6.80 | 106.77 |
| fermata__nor2b_1 | ff_125C_1v95 | 0.8517 | 1181.38 | 1180.98 | 0.034 | 17.09 | 62.99 | 0.271 | III | 1.214 | 6.41 | 96.81 |

Least resolution rate over the corners:

- sky130_fd_sc_hd__nor2_1: 66.207 per ns at ss_n40C_1v60
- sky130_fd_sc_hd__nand2_2: 110.688 per ns at ss_n40C_1v60
- fermata__nor2b_1: 59.878 per ns at ss_n40C_1v60

Every gate falls in region III at every corner: the paper's model predicts that each of the three
latches rings while it resolves. The two methods of G agree within 0.562 % (fermata__nor2b_1 at
ss_n40C_1v60); the twins within 0.304 %. In that run the gate step took 87 jobs and 220.2 s of
analysis (18 circuits, two a gate and process), and the 1 mV blocks of the free-stack tables 54
jobs. `signoff run` simulated each gate's transfer again on its own netlist and models at every
corner and found the same G (its rows gain_CELL give the same errors).

RC here is a large-signal figure of the step response. Near V_m the devices of a gate at
ss_n40C_1v60 conduct far less than along a rail-to-rail edge, so the rates of (4) need not match
the latch's measured resolution. The latch study ("Latch study notes", Figures) measured τ_m of
758 ps at ss_n40C_1v60 and 28.7 ps at tt_027C_1v80 for the nor2_1 latch, against 1/Ω = 15 ps and
8.8 ps here, while (8a) and (8b) gave the buffered NOR latch's ringing within 0.3 to 6.6 %.
