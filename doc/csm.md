# Current-source model notes

A cell's model is the chain of its channel-connected stages: one for a twin, three for
fermata__nor2b_1 (its nor2_1 and two inv_1 instances). Every stage cell a chosen cell uses is
extracted once a corner, and fermata__nor2b_1's model is built from nor2_1's and inv_1's tables. The model is written as the subcircuit CELL__csm in build/csm/CORNER/CELL.sp, with its
XSPICE tables beside it, and is kept only when it passes both checks below.

## Tables

We sweep each stage in decks/iv.sp with a DC source on every input, on the stack node (reached as
x1.stack from the top level) and on the output, each through a zero-volt probe whose current is the
stage's. For each input the others sit at their idle level (0 V for a NOR2 input, VDD for a NAND2
input).

| table | axes | step |
|---|---|---|
| I_out of an inverter stage | V_in, V_out | 10 mV everywhere |
| I_out with the stack node free, each input of a stacked stage | V_in, V_out | 10 mV everywhere (used for V_m, and later for G) |
| I_out and I_stack, each input of a stacked stage | V_in, V_stack, V_out | 50 mV, and 10 mV within 0.1 V of the stage's V_m on V_in and V_out |
| capacitance matrix, each input | the same nodes | 100 mV on V_in and V_out; on V_stack 200 mV, and 50 mV within 0.4 V of the stack's rail |

Every axis runs from 0.2 V below VSS to 0.2 V above VDD. V_m is where I_out(V, V) changes sign on
the free-stack table. The capacitance matrix is C_ij = -Im(I_i)/ω from AC at 1 MHz at each bias
point: one copy of the stage a node, each with its AC source on its own node, so one AC run gives a
whole column set. The stack axis of the matrix is finer near the rail because the series device
there leaves saturation within a few hundred millivolts of it, and the coupling of the input to
the stack node changes sharply (nor2_1 at tt_027C_1v80: dQ_A/dV_stack runs from -0.08 fF at 1.6 V
to -0.35 fF at 1.8 V). With the 200 mV axis alone that entry missed the direct check by 0.75 of its
bound.

With two inputs moving, every table is summed over the inputs less the idle tables, which are the
first input's tables at its idle level: I = I_A(V_A, V_stack, V_out) + I_B(V_B, V_stack, V_out) -
I_0(V_stack, V_out), and likewise each matrix entry. This is exact where each device's gate is one
input, as in our NOR2 and NAND2, because each table then holds the idle devices once too many and
the idle tables take that back. With A = B = VDD and the output at 0 V the nor2_1 model draws
3.3146e-12 A against 3.3144e-12 A for its transistor netlist (tests/csm_model.rs).

## The subcircuit

Each table is an XSPICE table2d or table3d instance. Its inputs are copies of the node voltages
clamped 1 µV inside the axis ends, because a table whose input leaves its range returns without
setting its output. A state node (a stack node or a stage output) that leaves the range is drawn
back by 1 mS. Self capacitances are capacitors on a copy of the node voltage whose current, scaled
by the table, is drawn from the node; this is ngspice's own form of `C='expr'` with 1 fF in place of
1 F, which stalled the timestep on nodes held only by tables. Cross terms are ddt() B-sources. The
model has no other element, so it starts and runs with no load on its output or inner nodes.

Table files are named relative to build/csm, found through NGSPICE_INPUT_DIR, and enter the cache
key by the hash of their content, so a copy of the project under another root hits the same
entries and a changed table misses. Comment lines are left out of the key.

The code models set up their tables at the start of every analysis. For the nor2_1 model at
tt_027C_1v80 a transient took about 1.2 s for 200 ps and for 2 ns alike (plain `ngspice -b`), so
the checks run as few analyses on a model as they can.

## Checks

Capacitance. decks/cap.sp holds the transistor cell, or its model, with every node of the cell
driven by a source: the signal ports, the nodes between stages and each stack node. For each stage
and input, nine points (input and output at 0.27, 0.53 and 0.81 of VDD moved to the centre of the
100 mV cell, the stack node between the output and its rail) run in one transient a side. At each
point every node of the stage in turn is ramped from 25 mV below its bias to 25 mV above and back at
0.25 V/ns, and each source's charge on the rising leg less that on the falling leg gives one column
of the matrix, since the static currents cross the same voltages at the same rate on both legs.
Every entry of the model's matrix must hold the transistor's within 5 % or 0.1 fF.

Playback. decks/playback.sp holds the transistor cell and the model side by side, each driven by
its own copy of the library's ramp and loaded by its own capacitor of the same value. For every arc
and input edge four slew and load pairs are drawn log-uniform over the kit grid's range with a
fixed seed, clear of every grid line by 2 % of the axis' log span, and for a NOR2 or NAND2 first
stage two points each of both inputs rising or falling together and skewed by half the slew. No
point was used to fit anything, since the model is fitted on DC and AC sweeps only. Delay and slew
must hold within 5 % or 2 ps. A job's largest time step is a twentieth of the output transition
that the NLDM tables give at its point, never under 1 ps.

A model that misses either check, or whose check fails to run, is deleted and named in the
corner's manifest with its measured error. `fermata-check bench csm` prints each cell's worst share
of either bound from build/char, which signoff's playback_CELL and capacitance_CELL rows hold to at
most 1 at every corner.
