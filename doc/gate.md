# Gate parameter notes

The RS flip-flop paper models each gate of a latch as a static transfer F followed by a dead time
τ and a first-order lag RC. Around the metastable point the loop gain is the gate's small-signal
gain G, and from G and α = RC/τ the paper predicts whether the latch rings while it resolves (its
region on the α-G plane), at what frequency, (8a) and (8b), and how fast it resolves, (4). We
measure G, RC and τ for each latch gate at each corner with ngspice, measure G a second time from
the current-source model's stage tables, and run the solvers on the results. The latch runs these
predictions are held against are not built yet.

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

The model's G is taken along the chain of stages at the transfer's V_m, from each stage's static
output current I(V_in, V_out) with the stack node at its DC value (the 10 mV table of
"Current-source model notes", Tables). For each stage we solve I = 0 for the output on the
table's own multilinear interpolation, take the gain (∂I/∂V_in)/(∂I/∂V_out) there, and pass the
output on as the next stage's input. G is the product of the stage gains: one stage for the twins,
three for fermata__nor2b_1. It must lie within 1.5 % of the transfer's G at every gate and corner;
where it does not, the gate gets no prediction and its model is left out.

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
