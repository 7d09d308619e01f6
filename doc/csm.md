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
| I_out of an inverter stage | V_in, V_out | 10 mV everywhere, and 1 mV over V_m ± 25 mV on V_in and V_m ± 0.1 V on V_out |
| I_out with the stack node free, each input of a stacked stage | V_in, V_out | the same (used for V_m and for the model's G, not written) |
| I_out and I_stack, each input of a stacked stage | V_in, V_stack, V_out | 50 mV, and 10 mV within 0.1 V of the stage's V_m on V_in and V_out |
| capacitance matrix of an inverter stage | V_in, V_out | 50 mV |
| capacitance matrix, each input of a stacked stage | the same nodes | 100 mV on V_in and V_out; on V_stack 200 mV, and 50 mV within 0.4 V of the stack's rail |

Every axis runs from 0.2 V below VSS to 0.2 V above VDD. V_m is where I_out(V, V) changes sign on
the 10 mV free-stack table; the 1 mV blocks are swept after it, about that V_m, and joined to the
10 mV table on the union of the axes. They are there for the latch's G ("Gate parameter notes"). The capacitance matrix is C_ij = -Im(I_i)/ω from AC at 1 MHz at each bias
point: one copy of the stage a node, each with its AC source on its own node, so one AC run gives a
whole column set. The stack axis of the matrix is finer near the rail because the series device
there leaves saturation within a few hundred millivolts of it, and the coupling of the input to
the stack node changes sharply (nor2_1 at tt_027C_1v80: dQ_A/dV_stack runs from -0.08 fF at 1.6 V
to -0.35 fF at 1.8 V). With the 200 mV axis alone that entry missed the direct check by 0.75 of its
bound (`fermata-check char` of nor2_1 at tt_027C_1v80, 2026-12-20, before the finer axis). An
inverter stage's matrix is taken at 50 mV: at 100 mV its output capacitance missed the transistor's
by up to 15 % between the points near the rails (fermata__nor2b_1's first inverter at
ss_n40C_1v60, plain ngspice AC probes), where a latch that rings from rail to rail spends much of
each cycle, and the buffered NOR latch built from the models resolved 6 % fast there ("Model latch
notes").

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
back by 1 mS. Every capacitance, self or cross, is a current drawn from its node: the current of a
1 fF capacitor on a copy of the other node's voltage (its own for a self term), scaled by the table.
This is ngspice's own form of `C='expr'` with 1 fF in place of 1 F, which stalled the timestep on
nodes held only by tables. The cross terms were ddt() B-sources until the model latch ("Model latch
notes") showed their error growing with the step. The model has no other element, so it starts and
runs with no load on its output or inner nodes.

Table files are named relative to build/csm, found through NGSPICE_INPUT_DIR, and enter the cache
key by the hash of their content, so a copy of the project under another root hits the same
entries and a changed table misses. Comment lines are left out of the key.

The code models set up their tables at the start of every analysis. For the nor2_1 model at
tt_027C_1v80 a transient took about 1.2 s for 200 ps and for 2 ns alike (plain `ngspice -b`,
2026-12-20), so
the checks run as few analyses on a model as they can.

## Checks

Capacitance. decks/cap.sp holds the transistor cell, or its model, with every node of the cell
driven by a source: the signal ports, the nodes between stages and each stack node. For each stage
and input, nine grid points (input and output at 0.27, 0.53 and 0.81 of VDD moved to the centre of
the 100 mV cell, the stack node halfway between the output and its rail) run in one transient a
side, and for a NOR2 or NAND2 stage twelve points in use follow them. There the input takes the
same three levels and the output 0.27, 0.53, 0.68 and 0.81 of VDD, moved the same way, with the
other input idle and the stack node where the stage settles with it free. We find that value first,
with an operating point of the stage cell alone on decks/iv.sp for each stage cell, input and
corner, so fermata__nor2b_1's first stage takes nor2_1's values. A run that fails, or a value more
than 0.25 V outside the span from the output to the stack's rail, fails the cell's check. Reports
mark these points "in use", and build/char also keeps the worst entry of the grid points and of the
points in use apart. At each point every node of the stage in turn is ramped from 25 mV below its
bias to 25 mV above and back at 0.25 V/ns, and each source's charge on the rising leg less that on
the falling leg gives one column of the matrix, since the static currents cross the same voltages
at the same rate on both legs.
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

## Figures

From `make JOBS=8` on a clean build/ (2026-12-20, 06:43 to 07:05 UTC, 8 cores): char took 1256 s
wall and 129.3 core-minutes of workers, with 194 model loads (1088 s) for 189 circuits and 15,272
jobs, none failed. By step, with analysis time from run_stats.json and load time from the workers'
logs (build/run/wN/worker.log):

| step | jobs | analysis (core-minutes) | loads | load time (core-minutes) |
|---|---|---|---|---|
| nldm | 10,836 | 56.4 | 33 | 4.7 |
| csm (extraction: I-V sweeps and AC) | 3,518 | 39.3 | 32 | 5.1 |
| capacitance | 126 | 3.0 | 84 (63 of them models, 0.3 s together) | 2.6 |
| playback | 792 | 11.2 | 45 | 5.8 |

The extraction thus took 44.4 core-minutes. All 45 models were written. Every share below is the error over its bound, 5 % or 2 ps for delay and slew and
5 % or 0.1 fF for a capacitance entry, so 1 is at the limit. Delays and slews are the model's
against the transistor netlist's at the same point; slews are 20 to 80 % over
slew_derate_from_library.

| cell | corner | unseen points | worst delay: share of bound (case, slew, load: model against transistor) | worst slew: share (the same) | worst capacitance entry: share (entry at point: model against transistor) |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | tt_n40C_1v80 | 8 | 0.159 (A_rise/p2, 200.9 ps, 0.79 fF: 28.73 against 29.05 ps) | 0.183 (A_rise/p2, 200.9 ps, 0.79 fF: 29.86 against 29.50 ps) | 0.116 (dQ_Y/dV_Y at A=0.450 Y=1.450: 0.5659 against 0.5543 fF) |
| sky130_fd_sc_hd__inv_1 | tt_027C_1v80 | 8 | 0.147 (A_rise/p2, 200.9 ps, 0.79 fF: 26.42 against 26.72 ps) | 0.160 (A_rise/p2, 200.9 ps, 0.79 fF: 31.65 against 31.33 ps) | 0.196 (dQ_Y/dV_Y at A=0.450 Y=1.450: 0.6284 against 0.6088 fF) |
| sky130_fd_sc_hd__inv_1 | tt_125C_1v80 | 8 | 0.073 (A_rise/p2, 200.9 ps, 0.79 fF: 27.29 against 27.44 ps) | 0.098 (A_rise/p2, 200.9 ps, 0.79 fF: 32.79 against 32.60 ps) | 0.090 (dQ_Y/dV_Y at A=0.450 Y=1.450: 0.7686 against 0.7596 fF) |
| sky130_fd_sc_hd__inv_1 | ss_n40C_1v60 | 8 | 0.586 (A_fall/p1, 25.7 ps, 0.65 fF: 39.65 against 40.85 ps) | 0.035 (A_rise/p3, 73.3 ps, 0.75 fF: 15.26 against 15.18 ps) | 0.031 (dQ_Y/dV_A at A=0.450 Y=0.450: -0.5199 against -0.5230 fF) |
| sky130_fd_sc_hd__inv_1 | ss_027C_1v60 | 8 | 0.225 (A_fall/p1, 25.7 ps, 0.65 fF: 35.68 against 36.13 ps) | 0.196 (A_rise/p2, 200.9 ps, 0.79 fF: 33.35 against 33.74 ps) | 0.045 (dQ_Y/dV_Y at A=0.450 Y=1.250: 0.5618 against 0.5573 fF) |
| sky130_fd_sc_hd__inv_1 | ss_125C_1v60 | 8 | 0.151 (A_rise/p3, 73.3 ps, 0.75 fF: 34.86 against 34.56 ps) | 0.097 (A_rise/p3, 73.3 ps, 0.75 fF: 18.12 against 18.31 ps) | 0.152 (dQ_Y/dV_Y at A=0.450 Y=1.250: 0.6109 against 0.5957 fF) |
| sky130_fd_sc_hd__inv_1 | ff_n40C_1v95 | 8 | 0.079 (A_rise/p2, 200.9 ps, 0.79 fF: 5.79 against 5.94 ps) | 0.102 (A_rise/p2, 200.9 ps, 0.79 fF: 27.87 against 27.67 ps) | 0.067 (dQ_A/dV_A at A=0.550 Y=1.550: 1.7763 against 1.7696 fF) |
| sky130_fd_sc_hd__inv_1 | ff_027C_1v95 | 8 | 0.070 (A_rise/p3, 73.3 ps, 0.75 fF: 12.40 against 12.54 ps) | 0.081 (A_rise/p2, 200.9 ps, 0.79 fF: 30.09 against 29.93 ps) | 0.091 (dQ_Y/dV_Y at A=0.550 Y=1.550: 0.6015 against 0.5924 fF) |
| sky130_fd_sc_hd__inv_1 | ff_125C_1v95 | 8 | 0.057 (A_rise/p3, 73.3 ps, 0.75 fF: 14.23 against 14.34 ps) | 0.087 (A_fall/p1, 25.7 ps, 0.65 fF: 14.59 against 14.41 ps) | 0.054 (dQ_Y/dV_Y at A=1.550 Y=0.550: 0.5275 against 0.5221 fF) |
| sky130_fd_sc_hd__inv_4 | tt_n40C_1v80 | 8 | 0.329 (A_rise/p2, 421.7 ps, 0.66 fF: 7.88 against 8.54 ps) | 0.422 (A_rise/p2, 421.7 ps, 0.66 fF: 40.92 against 40.07 ps) | 0.419 (dQ_Y/dV_Y at A=0.450 Y=1.450: 2.2635 against 2.2170 fF) |
| sky130_fd_sc_hd__inv_4 | tt_027C_1v80 | 8 | 0.035 (A_rise/p2, 421.7 ps, 0.66 fF: 3.54 against 3.61 ps) | 0.052 (A_rise/p2, 421.7 ps, 0.66 fF: 40.57 against 40.47 ps) | 0.643 (dQ_Y/dV_Y at A=0.450 Y=1.450: 2.5136 against 2.4352 fF) |
| sky130_fd_sc_hd__inv_4 | tt_125C_1v80 | 8 | 0.021 (A_fall/p0, 65.7 ps, 36.38 fF: 95.98 against 95.88 ps) | 0.024 (A_rise/p0, 445.6 ps, 19.97 fF: 98.81 against 98.70 ps) | 0.263 (dQ_Y/dV_Y at A=1.450 Y=0.450: 2.3330 against 2.3028 fF) |
| sky130_fd_sc_hd__inv_4 | ss_n40C_1v60 | 8 | 0.311 (A_rise/p1, 25.7 ps, 2.54 fF: 19.44 against 20.07 ps) | 0.203 (A_rise/p1, 25.7 ps, 2.54 fF: 8.00 against 7.59 ps) | 0.119 (dQ_Y/dV_A at A=0.450 Y=0.450: -2.0795 against -2.0919 fF) |
| sky130_fd_sc_hd__inv_4 | ss_027C_1v60 | 8 | 0.212 (A_rise/p2, 421.7 ps, 0.66 fF: 55.00 against 54.43 ps) | 0.277 (A_rise/p2, 421.7 ps, 0.66 fF: 46.62 against 47.27 ps) | 0.162 (dQ_Y/dV_Y at A=0.450 Y=1.250: 2.2472 against 2.2291 fF) |
| sky130_fd_sc_hd__inv_4 | ss_125C_1v60 | 8 | 0.165 (A_rise/p2, 421.7 ps, 0.66 fF: 42.73 against 43.08 ps) | 0.187 (A_rise/p2, 421.7 ps, 0.66 fF: 47.67 against 47.23 ps) | 0.510 (dQ_Y/dV_Y at A=0.450 Y=1.250: 2.4435 against 2.3827 fF) |
| sky130_fd_sc_hd__inv_4 | ff_n40C_1v95 | 8 | 0.067 (A_rise/p0, 445.6 ps, 19.97 fF: 38.24 against 38.38 ps) | 0.063 (A_rise/p2, 421.7 ps, 0.66 fF: 38.58 against 38.46 ps) | 0.235 (dQ_Y/dV_Y at A=0.550 Y=1.550: 2.1433 against 2.1184 fF) |
| sky130_fd_sc_hd__inv_4 | ff_027C_1v95 | 8 | 0.062 (A_rise/p1, 25.7 ps, 2.54 fF: 10.78 against 10.91 ps) | 0.057 (A_rise/p1, 25.7 ps, 2.54 fF: 7.66 against 7.55 ps) | 0.306 (dQ_Y/dV_Y at A=0.550 Y=1.550: 2.4060 against 2.3697 fF) |
| sky130_fd_sc_hd__inv_4 | ff_125C_1v95 | 8 | 0.066 (A_rise/p1, 25.7 ps, 2.54 fF: 11.81 against 11.94 ps) | 0.047 (A_rise/p1, 25.7 ps, 2.54 fF: 8.33 against 8.24 ps) | 0.207 (dQ_Y/dV_Y at A=1.550 Y=0.550: 2.1099 against 2.0883 fF) |
| sky130_fd_sc_hd__nor2_1 | tt_n40C_1v80 | 24 | 0.546 (A_rise/p1, 462.6 ps, 1.06 fF: 60.90 against 62.61 ps) | 0.404 (AB_rise_skew/p0, 1009.4 ps, 2.20 fF: 107.97 against 105.83 ps) | 0.499 (dQ_stack0/dV_stack0 at B=0.450 stack0=1.350 Y=0.950: 0.9987 against 0.9488 fF) |
| sky130_fd_sc_hd__nor2_1 | tt_027C_1v80 | 24 | 0.436 (AB_fall/p1, 139.7 ps, 4.57 fF: 175.31 against 171.56 ps) | 0.350 (A_rise/p1, 462.6 ps, 1.06 fF: 65.62 against 64.49 ps) | 0.312 (dQ_stack0/dV_stack0 at B=0.450 stack0=1.150 Y=0.450: 0.7471 against 0.7158 fF) |
| sky130_fd_sc_hd__nor2_1 | tt_125C_1v80 | 24 | 0.350 (A_rise/p1, 462.6 ps, 1.06 fF: 59.77 against 60.84 ps) | 0.261 (A_rise/p1, 462.6 ps, 1.06 fF: 73.03 against 72.09 ps) | 0.291 (dQ_stack0/dV_stack0 at B=0.950 stack0=1.150 Y=0.450: 0.7103 against 0.6812 fF) |
| sky130_fd_sc_hd__nor2_1 | ss_n40C_1v60 | 24 | 0.717 (AB_fall_skew/p0, 16.6 ps, 2.23 fF: 147.72 against 142.60 ps) | 0.368 (AB_rise_skew/p0, 1009.4 ps, 2.20 fF: 115.95 against 113.86 ps) | 0.185 (dQ_stack0/dV_stack0 at B=0.450 stack0=1.050 Y=0.450: 0.6067 against 0.5882 fF) |
| sky130_fd_sc_hd__nor2_1 | ss_027C_1v60 | 24 | 0.558 (AB_fall/p1, 139.7 ps, 4.57 fF: 262.17 against 255.06 ps) | 0.474 (A_rise/p1, 462.6 ps, 1.06 fF: 67.88 against 66.31 ps) | 0.371 (dQ_stack0/dV_stack0 at B=0.450 stack0=1.050 Y=0.450: 0.6780 against 0.6409 fF) |
| sky130_fd_sc_hd__nor2_1 | ss_125C_1v60 | 24 | 0.359 (AB_rise_skew/p1, 30.0 ps, 4.68 fF: 39.65 against 40.38 ps) | 0.297 (AB_rise_skew/p0, 1009.4 ps, 2.20 fF: 133.40 against 131.45 ps) | 0.382 (dQ_stack0/dV_stack0 at B=0.450 stack0=1.050 Y=0.450: 0.8568 against 0.8185 fF) |
| sky130_fd_sc_hd__nor2_1 | ff_n40C_1v95 | 24 | 0.665 (AB_fall_skew/p0, 16.6 ps, 2.23 fF: 58.64 against 56.75 ps) | 0.204 (A_rise/p1, 462.6 ps, 1.06 fF: 57.58 against 57.00 ps) | 0.541 (dQ_stack0/dV_stack0 at B=0.550 stack0=1.250 Y=0.550: 0.6791 against 0.6250 fF) |
| sky130_fd_sc_hd__nor2_1 | ff_027C_1v95 | 24 | 0.590 (AB_fall_skew/p0, 16.6 ps, 2.23 fF: 55.40 against 53.81 ps) | 0.193 (AB_rise/p0, 516.2 ps, 1.65 fF: 57.36 against 56.81 ps) | 0.324 (dQ_stack0/dV_stack0 at B=1.050 stack0=1.250 Y=0.550: 0.6266 against 0.5942 fF) |
| sky130_fd_sc_hd__nor2_1 | ff_125C_1v95 | 24 | 0.252 (A_rise/p0, 473.1 ps, 1.34 fF: 25.30 against 25.80 ps) | 0.184 (AB_rise/p0, 516.2 ps, 1.65 fF: 63.37 against 62.79 ps) | 0.277 (dQ_stack0/dV_stack0 at B=1.050 stack0=1.250 Y=0.550: 0.7781 against 0.7504 fF) |
| sky130_fd_sc_hd__nand2_2 | tt_n40C_1v80 | 24 | 0.409 (B_rise/p3, 950.5 ps, 1.97 fF: 58.38 against 59.59 ps) | 0.170 (AB_rise/p1, 471.9 ps, 0.80 fF: 48.72 against 49.14 ps) | 0.392 (dQ_stack0/dV_stack0 at B=1.450 stack0=0.450 Y=0.950: 1.7161 against 1.6769 fF) |
| sky130_fd_sc_hd__nand2_2 | tt_027C_1v80 | 24 | 0.269 (B_rise/p3, 950.5 ps, 1.97 fF: 41.04 against 41.60 ps) | 0.342 (AB_rise/p1, 471.9 ps, 0.80 fF: 55.11 against 54.18 ps) | 0.400 (dQ_Y/dV_Y at B=0.450 stack0=0.750 Y=1.450: 1.8286 against 1.7886 fF) |
| sky130_fd_sc_hd__nand2_2 | tt_125C_1v80 | 24 | 0.164 (AB_fall_skew/p1, 1067.0 ps, 0.78 fF: 118.70 against 117.73 ps) | 0.051 (AB_fall_skew/p1, 1067.0 ps, 0.78 fF: 113.65 against 113.36 ps) | 0.369 (dQ_stack0/dV_stack0 at B=1.450 stack0=0.450 Y=0.950: 1.7866 against 1.7497 fF) |
| sky130_fd_sc_hd__nand2_2 | ss_n40C_1v60 | 24 | 0.161 (B_rise/p1, 12.9 ps, 25.27 fF: 110.87 against 109.99 ps) | 0.170 (B_rise/p3, 950.5 ps, 1.97 fF: 95.92 against 95.12 ps) | 0.452 (dQ_stack0/dV_stack0 at A=0.850 stack0=0.450 Y=0.850: 1.3775 against 1.3323 fF) |
| sky130_fd_sc_hd__nand2_2 | ss_027C_1v60 | 24 | 0.142 (B_rise/p1, 12.9 ps, 25.27 fF: 126.14 against 125.25 ps) | 0.123 (B_fall/p0, 154.5 ps, 2.17 fF: 46.89 against 46.61 ps) | 0.465 (dQ_stack0/dV_stack0 at A=0.850 stack0=0.450 Y=0.850: 1.4275 against 1.3810 fF) |
| sky130_fd_sc_hd__nand2_2 | ss_125C_1v60 | 24 | 0.242 (B_rise/p1, 12.9 ps, 25.27 fF: 147.23 against 145.47 ps) | 0.183 (AB_rise/p1, 471.9 ps, 0.80 fF: 64.84 against 65.44 ps) | 0.428 (dQ_stack0/dV_stack0 at A=0.850 stack0=0.450 Y=0.850: 1.5240 against 1.4813 fF) |
| sky130_fd_sc_hd__nand2_2 | ff_n40C_1v95 | 24 | 0.254 (AB_rise/p1, 471.9 ps, 0.80 fF: 35.79 against 36.29 ps) | 0.407 (AB_rise/p1, 471.9 ps, 0.80 fF: 46.19 against 45.27 ps) | 0.254 (dQ_stack0/dV_stack0 at B=1.550 stack0=0.550 Y=1.050: 1.5878 against 1.5624 fF) |
| sky130_fd_sc_hd__nand2_2 | ff_027C_1v95 | 24 | 0.132 (AB_fall_skew/p1, 1067.0 ps, 0.78 fF: 136.62 against 135.73 ps) | 0.123 (AB_rise/p1, 471.9 ps, 0.80 fF: 50.33 against 50.03 ps) | 0.229 (dQ_stack0/dV_stack0 at B=1.550 stack0=0.550 Y=1.050: 1.6078 against 1.5849 fF) |
| sky130_fd_sc_hd__nand2_2 | ff_125C_1v95 | 24 | 0.100 (B_fall/p0, 154.5 ps, 2.17 fF: 59.53 against 59.83 ps) | 0.120 (A_fall/p0, 1046.4 ps, 2.35 fF: 146.37 against 145.49 ps) | 0.188 (dQ_stack0/dV_stack0 at A=1.050 stack0=0.750 Y=1.550: 1.1915 against 1.1727 fF) |
| fermata__nor2b_1 | tt_n40C_1v80 | 24 | 0.350 (AB_fall/p1, 26.5 ps, 88.47 fF: 865.72 against 850.84 ps) | 0.053 (A_rise/p2, 875.0 ps, 0.68 fF: 9.52 against 9.62 ps) | 0.499 (dQ_stack0/dV_stack0 at B=0.450 stack0=1.350 n1=0.950: 0.9987 against 0.9488 fF) |
| fermata__nor2b_1 | tt_027C_1v80 | 24 | 0.326 (AB_fall/p1, 26.5 ps, 88.47 fF: 789.35 against 776.69 ps) | 0.048 (A_fall/p3, 1087.0 ps, 1.59 fF: 25.26 against 25.16 ps) | 0.312 (dQ_stack0/dV_stack0 at B=0.450 stack0=1.150 n1=0.450: 0.7471 against 0.7158 fF) |
| fermata__nor2b_1 | tt_125C_1v80 | 24 | 0.174 (A_rise/p0, 795.2 ps, 44.32 fF: 312.09 against 314.82 ps) | 0.058 (A_fall/p3, 1087.0 ps, 1.59 fF: 25.24 against 25.12 ps) | 0.291 (dQ_stack0/dV_stack0 at B=0.950 stack0=1.150 n1=0.450: 0.7103 against 0.6812 fF) |
| fermata__nor2b_1 | ss_n40C_1v60 | 24 | 0.228 (AB_fall/p0, 206.9 ps, 0.65 fF: 343.85 against 339.98 ps) | 0.098 (A_rise/p3, 184.0 ps, 0.82 fF: 14.21 against 14.01 ps) | 0.186 (dQ_n2/dV_n2 at n2=1.250 Y=0.450: 2.1152 against 2.0957 fF) |
| fermata__nor2b_1 | ss_027C_1v60 | 24 | 0.297 (AB_fall/p0, 206.9 ps, 0.65 fF: 311.18 against 306.63 ps) | 0.055 (A_fall/p0, 62.6 ps, 1.54 fF: 36.49 against 36.38 ps) | 0.371 (dQ_stack0/dV_stack0 at B=0.450 stack0=1.050 n1=0.450: 0.6780 against 0.6409 fF) |
| fermata__nor2b_1 | ss_125C_1v60 | 24 | 0.185 (A_rise/p0, 795.2 ps, 44.32 fF: 483.18 against 487.69 ps) | 0.053 (AB_rise_skew/p0, 148.1 ps, 0.87 fF: 15.39 against 15.49 ps) | 0.382 (dQ_stack0/dV_stack0 at B=0.450 stack0=1.050 n1=0.450: 0.8568 against 0.8185 fF) |
| fermata__nor2b_1 | ff_n40C_1v95 | 24 | 0.536 (A_rise/p2, 875.0 ps, 0.68 fF: 51.78 against 53.21 ps) | 0.099 (A_fall/p3, 1087.0 ps, 1.59 fF: 22.25 against 22.06 ps) | 0.541 (dQ_stack0/dV_stack0 at B=0.550 stack0=1.250 n1=0.550: 0.6791 against 0.6250 fF) |
| fermata__nor2b_1 | ff_027C_1v95 | 24 | 0.285 (A_rise/p2, 875.0 ps, 0.68 fF: 58.47 against 59.32 ps) | 0.127 (A_fall/p3, 1087.0 ps, 1.59 fF: 22.45 against 22.19 ps) | 0.324 (dQ_stack0/dV_stack0 at B=1.050 stack0=1.250 n1=0.550: 0.6266 against 0.5942 fF) |
| fermata__nor2b_1 | ff_125C_1v95 | 24 | 0.255 (A_rise/p2, 875.0 ps, 0.68 fF: 75.70 against 76.68 ps) | 0.168 (A_fall/p3, 1087.0 ps, 1.59 fF: 24.67 against 24.33 ps) | 0.277 (dQ_stack0/dV_stack0 at B=1.050 stack0=1.250 n1=0.550: 0.7781 against 0.7504 fF) |

The 1 mV blocks added for the latch gates' G ("Gate parameter notes") changed the inverter tables,
so the models of inv_1, inv_4 and fermata__nor2b_1 at every corner were checked again. In the clean
`make JOBS=8` at commit d13909c (2026-12-20, 10:58 to 11:14 UTC) the worst shares a cell over the
nine corners are:

| cell | playback (corner) | capacitance (corner) |
|---|---|---|
| sky130_fd_sc_hd__inv_1 | 0.586 (ss_n40C_1v60) | 0.196 (tt_027C_1v80) |
| sky130_fd_sc_hd__inv_4 | 0.420 (tt_n40C_1v80) | 0.643 (tt_027C_1v80) |
| sky130_fd_sc_hd__nor2_1 | 0.717 (ss_n40C_1v60) | 0.541 (ff_n40C_1v95) |
| sky130_fd_sc_hd__nand2_2 | 0.409 (tt_n40C_1v80) | 0.465 (ss_027C_1v60) |
| fermata__nor2b_1 | 0.536 (ff_n40C_1v95) | 0.541 (ff_n40C_1v95) |

Only inv_4's worst playback share moved (0.422 before), and nor2_1's and nand2_2's models did not
change.
