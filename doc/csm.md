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
| capacitance matrix of a stacked stage's device group between the stack node and the output | V_gate, V_stack - V_out, V_out | 100 mV on V_gate and V_out; on the difference 10 mV within 50 mV of 0, coarser further out, and no point at 0 |
| capacitance matrix of a device group between a node and a rail | V_gate, V_node | 50 mV on V_gate; on V_node the same points about the rail as the difference takes about 0 |

Every axis runs from 0.2 V below VSS to 0.2 V above VDD. V_m is where I_out(V, V) changes sign on
the 10 mV free-stack table; the 1 mV blocks are swept after it, about that V_m, and joined to the
10 mV table on the union of the axes. They are there for the latch's G ("Gate parameter notes"). The capacitance matrix is C_ij = -Im(I_i)/ω from AC at 1 MHz at each bias
point: one copy of the stage a node, each with its AC source on its own node, so one AC run gives a
whole column set. An
inverter stage's matrix is taken at 50 mV: at 100 mV its output capacitance missed the transistor's
by up to 15 % between the points near the rails (fermata__nor2b_1's first inverter at
ss_n40C_1v60, plain ngspice AC probes), where a latch that rings from rail to rail spends much of
each cycle, and the buffered NOR latch built from the models resolved 6 % fast there ("Model latch
notes").

With two inputs moving, every current table is summed over the inputs less the idle tables, which
are the first input's tables at its idle level: I = I_A(V_A, V_stack, V_out) + I_B(V_B, V_stack,
V_out) - I_0(V_stack, V_out). This is exact where each device's gate is one input, as in our NOR2
and NAND2, because each table then holds the idle devices once too many and the idle tables take
that back. With A = B = VDD and the output at 0 V the nor2_1 model draws 3.3146e-12 A against
3.3144e-12 A for its transistor netlist (tests/csm_model.rs).

A stacked stage's capacitance matrix is held a device group at a time instead. A group is the
devices of the stage netlist with the same gate and channel nodes (nor2_1 has four: the pfet on A
from VDD to the stack, the pfet on B from the stack to Y, and the two nfets from Y to VGND; each of
nand2_2's groups holds a device's two fingers). Each group is swept alone in decks/iv.sp, in place
of the cell, over its own terminals, and the model sums the groups' entries. This is exact, since
each device's charge depends on its own terminals only, and at a bias off every line the groups
sum to the whole stage within 1e-4 (tests/csm_groups.rs). The reason for the split is the line
where a device's source and drain exchange. There the kit's charge model changes branch, and
dQ/dV of its channel nodes jumps (nor2_1's pfet on A at tt_027C_1v80 with A at 0 V: dQ_stack/dV_stack
is 1.018 fF at 1.79 V and 0.513 fF at 1.81 V, read off that group's table from an extraction
through tests/common's CSM step on 2026-12-22, ended 15:28 UTC). In use the stack node sits on such a line or within tens of
millivolts of it: with B low nor2_1's stack follows Y, and with A low it sits at VDD. On axes of
the node voltages that line runs across the grid's cells, and interpolation mixed both branches
a few millivolts from it. Each group has one line, and its axes make that line a grid line of
their own: V_stack - V_out = 0 for the series device between the stack and the output, and the
node at its rail for a device to a rail. The axis takes points 10 mV either side of the line and
none on it, because AC on the line itself picks either branch. Points of the difference axis
whose stack node lies beyond the 0.2 V margins, farther than one grid cell, are not swept, since
no lookup with both nodes in range reads them, and they hold the nearest swept value along the
difference.

## The subcircuit

Each table is an XSPICE table2d or table3d instance. Its inputs are copies of the node voltages, or
of the stack node less the output, clamped 1 µV inside the axis ends, because a table whose input leaves its range returns without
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
side. A NOR2 or NAND2 stage also gets twelve points in use for each input, where the input takes
the same three levels, the output 0.27, 0.53, 0.68 and 0.81 of VDD moved the same way, the other
input is idle, and the stack node sits where the stage cell settles with it free. That value comes
first from an operating point of the stage cell alone on decks/iv.sp at each corner, so
fermata__nor2b_1's first stage takes nor2_1's values, and a run that fails or a value more than
0.25 V outside the span from the output to the stack's rail fails the cell's check. Reports mark
these points "in use". At each point every node of the stage in turn is ramped from 25 mV below its
bias to 25 mV above and back at 0.25 V/ns, and each source's charge on the rising leg less that on
the falling leg gives one column of the matrix, since the static currents cross the same voltages
at the same rate on both legs. An entry is thus the mean capacitance over the ramp, and at a point
in use the ramp of the stack node or the output crosses the line where a series device's source
and drain exchange, on the transistor and the model alike.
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

The extraction thus took 44.4 core-minutes. Since then a stacked stage's capacitance is swept a
device group at a time. In the `make signoff` of 2026-12-22, 16:08 to 16:21 UTC on 8 cores, on
this method before the breakpoint after each halt of the model latch's trials ("Model latch
notes"), the other jobs of the extraction came from the cache. The groups of nor2_1 and nand2_2
took 2,832 jobs and 6.5 core-minutes of analysis at the nine corners, and the capacitance check
with its points in use 108 jobs and 3.1 core-minutes, the inverters' 54 jobs coming from the cache.

The tables below are taken from build/char/CORNER/CELL.json of the `make signoff` of 2026-12-22,
16:28 to 16:52 UTC on 8 cores, which ended in SIGNOFF PASS at the nine corners. Its models and their
checks came from the cache of the run of 16:08 UTC above, on the same models. Every share is the
error over its bound, 5 % or 2 ps for delay and slew and 5 % or 0.1 fF for a capacitance entry, so 1
is at the limit. Delays and slews are the model's against the transistor netlist's at the same
point; slews are 20 to 80 % over slew_derate_from_library. Each stage and input has nine grid
points, and each input of a stacked stage twelve points in use as well.

| cell | corner | unseen points | worst delay: share of bound (case, slew, load: model against transistor) | worst slew: share (the same) | worst capacitance entry at the grid points: share (entry at point: model against transistor) | the same at the points in use |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | tt_n40C_1v80 | 8 | 0.019 (A_rise/p3, 73.3 ps, 0.75 fF: 22.08 against 22.04 ps) | 0.019 (A_fall/p1, 25.7 ps, 0.65 fF: 16.20 against 16.16 ps) | 0.025 (dQ_A/dV_A at A=0.450 Y=1.450: 1.6880 against 1.6854 fF) | - |
| sky130_fd_sc_hd__inv_1 | tt_027C_1v80 | 8 | 0.074 (A_rise/p2, 200.9 ps, 0.79 fF: 26.87 against 27.02 ps) | 0.077 (A_rise/p2, 200.9 ps, 0.79 fF: 30.43 against 30.27 ps) | 0.036 (dQ_Y/dV_Y at A=0.450 Y=1.450: 0.6124 against 0.6088 fF) | - |
| sky130_fd_sc_hd__inv_1 | tt_125C_1v80 | 8 | 0.033 (A_rise/p3, 73.3 ps, 0.75 fF: 22.70 against 22.64 ps) | 0.027 (A_rise/p2, 200.9 ps, 0.79 fF: 31.59 against 31.54 ps) | 0.026 (dQ_Y/dV_Y at A=0.450 Y=1.450: 0.7622 against 0.7596 fF) | - |
| sky130_fd_sc_hd__inv_1 | ss_n40C_1v60 | 8 | 0.530 (A_fall/p1, 25.7 ps, 0.65 fF: 45.22 against 46.46 ps) | 0.148 (A_fall/p1, 25.7 ps, 0.65 fF: 25.14 against 24.84 ps) | 0.013 (dQ_A/dV_A at A=0.450 Y=1.250: 1.5866 against 1.5854 fF) | - |
| sky130_fd_sc_hd__inv_1 | ss_027C_1v60 | 8 | 0.220 (A_fall/p1, 25.7 ps, 0.65 fF: 39.86 against 40.30 ps) | 0.060 (A_fall/p3, 317.6 ps, 0.71 fF: 66.27 against 66.47 ps) | 0.019 (dQ_A/dV_A at A=0.450 Y=1.250: 1.6400 against 1.6381 fF) | - |
| sky130_fd_sc_hd__inv_1 | ss_125C_1v60 | 8 | 0.067 (A_rise/p2, 200.9 ps, 0.79 fF: 52.09 against 51.92 ps) | 0.075 (A_rise/p2, 200.9 ps, 0.79 fF: 35.71 against 35.86 ps) | 0.028 (dQ_Y/dV_Y at A=0.450 Y=1.250: 0.5984 against 0.5957 fF) | - |
| sky130_fd_sc_hd__inv_1 | ff_n40C_1v95 | 8 | 0.042 (A_rise/p2, 200.9 ps, 0.79 fF: 6.97 against 7.06 ps) | 0.053 (A_rise/p2, 200.9 ps, 0.79 fF: 26.46 against 26.35 ps) | 0.027 (dQ_A/dV_A at A=0.550 Y=1.550: 1.7724 against 1.7696 fF) | - |
| sky130_fd_sc_hd__inv_1 | ff_027C_1v95 | 8 | 0.024 (A_rise/p2, 200.9 ps, 0.79 fF: 8.47 against 8.51 ps) | 0.037 (A_rise/p2, 200.9 ps, 0.79 fF: 28.53 against 28.45 ps) | 0.032 (dQ_Y/dV_Y at A=0.550 Y=1.550: 0.5956 against 0.5924 fF) | - |
| sky130_fd_sc_hd__inv_1 | ff_125C_1v95 | 8 | 0.033 (A_rise/p3, 73.3 ps, 0.75 fF: 14.40 against 14.47 ps) | 0.039 (A_rise/p3, 73.3 ps, 0.75 fF: 15.78 against 15.71 ps) | 0.025 (dQ_A/dV_A at A=0.550 Y=1.550: 1.9106 against 1.9081 fF) | - |
| sky130_fd_sc_hd__inv_4 | tt_n40C_1v80 | 8 | 0.094 (A_rise/p2, 421.7 ps, 0.66 fF: 10.17 against 10.36 ps) | 0.110 (A_rise/p2, 421.7 ps, 0.66 fF: 38.10 against 37.88 ps) | 0.073 (dQ_Y/dV_Y at A=0.450 Y=1.450: 2.2251 against 2.2170 fF) | - |
| sky130_fd_sc_hd__inv_4 | tt_027C_1v80 | 8 | 0.012 (A_rise/p2, 421.7 ps, 0.66 fF: 5.60 against 5.62 ps) | 0.017 (A_rise/p2, 421.7 ps, 0.66 fF: 38.33 against 38.29 ps) | 0.118 (dQ_Y/dV_Y at A=0.450 Y=1.450: 2.4496 against 2.4352 fF) | - |
| sky130_fd_sc_hd__inv_4 | tt_125C_1v80 | 8 | 0.010 (A_rise/p1, 25.7 ps, 2.54 fF: 16.27 against 16.29 ps) | 0.015 (A_rise/p2, 421.7 ps, 0.66 fF: 40.84 against 40.81 ps) | 0.078 (dQ_A/dV_Y at A=0.450 Y=1.450: -1.6123 against -1.6045 fF) | - |
| sky130_fd_sc_hd__inv_4 | ss_n40C_1v60 | 8 | 0.335 (A_rise/p1, 25.7 ps, 2.54 fF: 20.12 against 20.80 ps) | 0.159 (A_rise/p1, 25.7 ps, 2.54 fF: 9.12 against 8.81 ps) | 0.038 (dQ_Y/dV_A at A=0.450 Y=1.250: -2.1144 against -2.1103 fF) | - |
| sky130_fd_sc_hd__inv_4 | ss_027C_1v60 | 8 | 0.231 (A_rise/p1, 25.7 ps, 2.54 fF: 20.93 against 21.40 ps) | 0.121 (A_rise/p2, 421.7 ps, 0.66 fF: 45.20 against 45.48 ps) | 0.047 (dQ_Y/dV_A at A=0.450 Y=1.250: -2.2665 against -2.2612 fF) | - |
| sky130_fd_sc_hd__inv_4 | ss_125C_1v60 | 8 | 0.085 (A_rise/p1, 25.7 ps, 2.54 fF: 22.02 against 22.19 ps) | 0.079 (A_rise/p2, 421.7 ps, 0.66 fF: 45.70 against 45.52 ps) | 0.092 (dQ_Y/dV_Y at A=0.450 Y=1.250: 2.3937 against 2.3827 fF) | - |
| sky130_fd_sc_hd__inv_4 | ff_n40C_1v95 | 8 | 0.027 (A_rise/p0, 445.6 ps, 19.97 fF: 39.97 against 40.02 ps) | 0.037 (A_rise/p2, 421.7 ps, 0.66 fF: 35.97 against 35.89 ps) | 0.076 (dQ_Y/dV_Y at A=0.550 Y=1.550: 2.1265 against 2.1184 fF) | - |
| sky130_fd_sc_hd__inv_4 | ff_027C_1v95 | 8 | 0.017 (A_rise/p1, 25.7 ps, 2.54 fF: 10.90 against 10.93 ps) | 0.016 (A_rise/p1, 25.7 ps, 2.54 fF: 7.61 against 7.58 ps) | 0.106 (dQ_Y/dV_Y at A=0.550 Y=1.550: 2.3823 against 2.3697 fF) | - |
| sky130_fd_sc_hd__inv_4 | ff_125C_1v95 | 8 | 0.022 (A_rise/p3, 34.0 ps, 27.15 fF: 36.77 against 36.82 ps) | 0.019 (A_rise/p2, 421.7 ps, 0.66 fF: 47.19 against 47.15 ps) | 0.060 (dQ_A/dV_Y at A=0.550 Y=1.550: -1.6144 against -1.6084 fF) | - |
| sky130_fd_sc_hd__nor2_1 | tt_n40C_1v80 | 24 | 0.249 (AB_fall/p1, 139.7 ps, 4.57 fF: 211.81 against 209.20 ps) | 0.138 (B_fall/p3, 1278.2 ps, 0.94 fF: 192.29 against 190.98 ps) | 0.188 (dQ_B/dV_stack0 at B=0.950 stack0=1.650 Y=1.450: -0.1955 against -0.1768 fF) | 0.271 (dQ_stack0/dV_stack0 at B=0.950 stack0=1.800 Y=0.950: 1.3376 against 1.3105 fF) |
| sky130_fd_sc_hd__nor2_1 | tt_027C_1v80 | 24 | 0.283 (AB_fall/p1, 139.7 ps, 4.57 fF: 190.22 against 187.57 ps) | 0.107 (AB_fall/p0, 829.6 ps, 9.02 fF: 334.97 against 336.78 ps) | 0.160 (dQ_stack0/dV_stack0 at B=0.450 stack0=1.150 Y=0.450: 0.7318 against 0.7158 fF) | 0.353 (dQ_stack0/dV_stack0 at B=1.450 stack0=1.800 Y=0.950: 1.1112 against 1.0759 fF) |
| sky130_fd_sc_hd__nor2_1 | tt_125C_1v80 | 24 | 0.259 (AB_rise_skew/p1, 30.0 ps, 4.68 fF: 33.58 against 34.10 ps) | 0.078 (B_fall/p3, 1278.2 ps, 0.94 fF: 153.81 against 153.21 ps) | 0.128 (dQ_stack0/dV_stack0 at B=0.950 stack0=1.150 Y=0.450: 0.6940 against 0.6812 fF) | 0.401 (dQ_stack0/dV_stack0 at B=0.950 stack0=1.770 Y=0.450: 1.7444 against 1.7845 fF) |
| sky130_fd_sc_hd__nor2_1 | ss_n40C_1v60 | 24 | 0.276 (AB_fall/p1, 139.7 ps, 4.57 fF: 334.97 against 330.41 ps) | 0.332 (B_fall/p3, 1278.2 ps, 0.94 fF: 235.63 against 231.78 ps) | 0.194 (dQ_B/dV_stack0 at B=0.450 stack0=1.250 Y=0.850: -0.1875 against -0.1681 fF) | 0.552 (dQ_stack0/dV_stack0 at B=0.450 stack0=1.582 Y=0.450: 1.6991 against 1.7542 fF) |
| sky130_fd_sc_hd__nor2_1 | ss_027C_1v60 | 24 | 0.304 (AB_fall/p1, 139.7 ps, 4.57 fF: 288.30 against 283.99 ps) | 0.174 (B_fall/p3, 1278.2 ps, 0.94 fF: 235.66 against 233.63 ps) | 0.133 (dQ_stack0/dV_stack0 at B=0.850 stack0=1.450 Y=1.250: 1.3344 against 1.3211 fF) | 0.379 (dQ_stack0/dV_stack0 at B=0.450 stack0=1.555 Y=0.450: 1.7904 against 1.8283 fF) |
| sky130_fd_sc_hd__nor2_1 | ss_125C_1v60 | 24 | 0.458 (AB_fall_skew/p0, 16.6 ps, 2.23 fF: 102.31 against 104.71 ps) | 0.099 (B_fall/p3, 1278.2 ps, 0.94 fF: 209.83 against 208.80 ps) | 0.121 (dQ_Y/dV_Y at B=0.450 stack0=1.450 Y=1.250: 0.9378 against 0.9257 fF) | 0.376 (dQ_stack0/dV_stack0 at B=1.250 stack0=1.600 Y=0.850: 1.2352 against 1.1976 fF) |
| sky130_fd_sc_hd__nor2_1 | ff_n40C_1v95 | 24 | 0.354 (AB_fall_skew/p0, 16.6 ps, 2.23 fF: 60.29 against 59.24 ps) | 0.095 (A_fall/p0, 184.7 ps, 0.78 fF: 51.44 against 51.20 ps) | 0.206 (dQ_B/dV_stack0 at B=0.550 stack0=1.250 Y=0.550: -0.2196 against -0.1990 fF) | 0.393 (dQ_stack0/dV_stack0 at B=1.050 stack0=1.942 Y=0.550: 1.4746 against 1.5140 fF) |
| sky130_fd_sc_hd__nor2_1 | ff_027C_1v95 | 24 | 0.341 (AB_fall_skew/p0, 16.6 ps, 2.23 fF: 57.02 against 56.06 ps) | 0.088 (AB_fall/p1, 139.7 ps, 4.57 fF: 106.89 against 107.36 ps) | 0.098 (dQ_B/dV_stack0 at B=1.050 stack0=1.550 Y=1.050: -0.2250 against -0.2152 fF) | 0.714 (dQ_stack0/dV_stack0 at B=1.050 stack0=1.924 Y=0.550: 1.6672 against 1.7386 fF) |
| sky130_fd_sc_hd__nor2_1 | ff_125C_1v95 | 24 | 0.085 (AB_rise/p0, 516.2 ps, 1.65 fF: -35.05 against -34.88 ps) | 0.102 (B_fall/p3, 1278.2 ps, 0.94 fF: 157.63 against 156.83 ps) | 0.077 (dQ_stack0/dV_stack0 at B=1.050 stack0=1.250 Y=0.550: 0.7581 against 0.7504 fF) | 0.407 (dQ_stack0/dV_stack0 at B=1.050 stack0=1.891 Y=0.550: 1.7126 against 1.7532 fF) |
| sky130_fd_sc_hd__nand2_2 | tt_n40C_1v80 | 24 | 0.240 (B_rise/p3, 950.5 ps, 1.97 fF: 61.40 against 62.14 ps) | 0.162 (AB_rise/p1, 471.9 ps, 0.80 fF: 48.27 against 47.88 ps) | 0.214 (dQ_A/dV_stack0 at A=1.450 stack0=0.750 Y=1.450: -0.5884 against -0.5670 fF) | 0.523 (dQ_stack0/dV_stack0 at A=0.450 stack0=0.000 Y=1.250: 1.7468 against 1.6946 fF) |
| sky130_fd_sc_hd__nand2_2 | tt_027C_1v80 | 24 | 0.161 (B_rise/p3, 950.5 ps, 1.97 fF: 44.70 against 45.07 ps) | 0.094 (AB_rise/p1, 471.9 ps, 0.80 fF: 52.95 against 52.70 ps) | 0.168 (dQ_A/dV_stack0 at A=0.950 stack0=0.450 Y=0.950: -0.4584 against -0.4416 fF) | 0.380 (dQ_stack0/dV_stack0 at A=0.450 stack0=0.000 Y=1.250: 1.8371 against 1.7991 fF) |
| sky130_fd_sc_hd__nand2_2 | tt_125C_1v80 | 24 | 0.159 (AB_fall_skew/p1, 1067.0 ps, 0.78 fF: 117.07 against 116.15 ps) | 0.074 (AB_rise/p1, 471.9 ps, 0.80 fF: 55.47 against 55.27 ps) | 0.095 (dQ_stack0/dV_stack0 at A=0.950 stack0=0.750 Y=1.450: 1.1136 against 1.1042 fF) | 0.205 (dQ_stack0/dV_stack0 at A=0.450 stack0=0.000 Y=1.250: 1.9486 against 1.9281 fF) |
| sky130_fd_sc_hd__nand2_2 | ss_n40C_1v60 | 24 | 0.161 (B_rise/p3, 950.5 ps, 1.97 fF: 203.06 against 204.72 ps) | 0.173 (B_rise/p3, 950.5 ps, 1.97 fF: 95.03 against 94.22 ps) | 0.283 (dQ_A/dV_stack0 at A=0.850 stack0=0.250 Y=0.450: -0.4794 against -0.4510 fF) | 0.551 (dQ_stack0/dV_stack0 at A=0.450 stack0=0.000 Y=1.050: 1.8427 against 1.7876 fF) |
| sky130_fd_sc_hd__nand2_2 | ss_027C_1v60 | 24 | 0.157 (B_rise/p3, 950.5 ps, 1.97 fF: 171.30 against 172.66 ps) | 0.152 (AB_rise/p1, 471.9 ps, 0.80 fF: 59.18 against 58.73 ps) | 0.190 (dQ_A/dV_stack0 at A=1.250 stack0=0.650 Y=1.250: -0.5019 against -0.4829 fF) | 0.430 (dQ_stack0/dV_stack0 at A=0.450 stack0=0.000 Y=1.050: 1.9265 against 1.8834 fF) |
| sky130_fd_sc_hd__nand2_2 | ss_125C_1v60 | 24 | 0.093 (B_rise/p3, 950.5 ps, 1.97 fF: 137.44 against 138.08 ps) | 0.078 (B_fall/p0, 154.5 ps, 2.17 fF: 56.97 against 56.74 ps) | 0.124 (dQ_Y/dV_Y at A=1.250 stack0=0.250 Y=0.450: 1.7241 against 1.7117 fF) | 0.292 (dQ_stack0/dV_stack0 at A=0.850 stack0=0.024 Y=1.050: 2.4990 against 2.5361 fF) |
| sky130_fd_sc_hd__nand2_2 | ff_n40C_1v95 | 24 | 0.328 (B_rise/p3, 950.5 ps, 1.97 fF: -23.17 against -23.83 ps) | 0.197 (B_rise/p3, 950.5 ps, 1.97 fF: 88.58 against 89.46 ps) | 0.176 (dQ_A/dV_stack0 at A=1.050 stack0=0.250 Y=0.550: -0.9105 against -0.9281 fF) | 0.338 (dQ_A/dV_stack0 at A=0.550 stack0=0.000 Y=1.350: -0.5810 against -0.5472 fF) |
| sky130_fd_sc_hd__nand2_2 | ff_027C_1v95 | 24 | 0.132 (AB_fall_skew/p1, 1067.0 ps, 0.78 fF: 133.81 against 132.93 ps) | 0.082 (AB_fall_skew/p1, 1067.0 ps, 0.78 fF: 114.44 against 113.97 ps) | 0.117 (dQ_stack0/dV_stack0 at A=1.050 stack0=0.750 Y=1.550: 1.1283 against 1.1166 fF) | 0.152 (dQ_stack0/dV_stack0 at A=1.050 stack0=0.074 Y=1.550: 2.2245 against 2.2415 fF) |
| sky130_fd_sc_hd__nand2_2 | ff_125C_1v95 | 24 | 0.090 (A_fall/p0, 1046.4 ps, 2.35 fF: 111.47 against 110.97 ps) | 0.121 (A_fall/p0, 1046.4 ps, 2.35 fF: 142.19 against 141.33 ps) | 0.120 (dQ_stack0/dV_stack0 at A=1.050 stack0=0.750 Y=1.550: 1.1847 against 1.1727 fF) | 0.161 (dQ_stack0/dV_stack0 at A=0.550 stack0=0.002 Y=1.550: 1.9275 against 1.9436 fF) |
| fermata__nor2b_1 | tt_n40C_1v80 | 24 | 0.256 (AB_fall/p0, 206.9 ps, 0.65 fF: 251.02 against 247.85 ps) | 0.039 (A_rise/p3, 184.0 ps, 0.82 fF: 9.75 against 9.68 ps) | 0.188 (dQ_B/dV_stack0 at B=0.950 stack0=1.650 n1=1.450: -0.1955 against -0.1768 fF) | 0.271 (dQ_stack0/dV_stack0 at B=0.950 stack0=1.800 n1=0.950: 1.3376 against 1.3105 fF) |
| fermata__nor2b_1 | tt_027C_1v80 | 24 | 0.300 (AB_fall/p0, 206.9 ps, 0.65 fF: 229.10 against 225.71 ps) | 0.028 (A_rise/p2, 875.0 ps, 0.68 fF: 10.37 against 10.31 ps) | 0.160 (dQ_stack0/dV_stack0 at B=0.450 stack0=1.150 n1=0.450: 0.7318 against 0.7158 fF) | 0.353 (dQ_stack0/dV_stack0 at B=1.450 stack0=1.800 n1=0.950: 1.1112 against 1.0759 fF) |
| fermata__nor2b_1 | tt_125C_1v80 | 24 | 0.182 (AB_rise/p0, 30.5 ps, 4.67 fF: 81.72 against 82.47 ps) | 0.014 (AB_rise/p0, 30.5 ps, 4.67 fF: 29.31 against 29.34 ps) | 0.128 (dQ_stack0/dV_stack0 at B=0.950 stack0=1.150 n1=0.450: 0.6940 against 0.6812 fF) | 0.401 (dQ_stack0/dV_stack0 at B=0.950 stack0=1.770 n1=0.450: 1.7444 against 1.7845 fF) |
| fermata__nor2b_1 | ss_n40C_1v60 | 24 | 0.289 (AB_rise/p0, 30.5 ps, 4.67 fF: 120.34 against 122.10 ps) | 0.138 (A_rise/p3, 184.0 ps, 0.82 fF: 14.32 against 14.05 ps) | 0.194 (dQ_B/dV_stack0 at B=0.450 stack0=1.250 n1=0.850: -0.1875 against -0.1681 fF) | 0.552 (dQ_stack0/dV_stack0 at B=0.450 stack0=1.582 n1=0.450: 1.6991 against 1.7542 fF) |
| fermata__nor2b_1 | ss_027C_1v60 | 24 | 0.306 (AB_fall/p0, 206.9 ps, 0.65 fF: 342.51 against 337.34 ps) | 0.062 (A_rise/p3, 184.0 ps, 0.82 fF: 14.46 against 14.33 ps) | 0.133 (dQ_stack0/dV_stack0 at B=0.850 stack0=1.450 n1=1.250: 1.3344 against 1.3211 fF) | 0.379 (dQ_stack0/dV_stack0 at B=0.450 stack0=1.555 n1=0.450: 1.7904 against 1.8283 fF) |
| fermata__nor2b_1 | ss_125C_1v60 | 24 | 0.213 (AB_rise/p0, 30.5 ps, 4.67 fF: 115.90 against 117.15 ps) | 0.018 (AB_fall_skew/p1, 75.9 ps, 0.82 fF: 22.94 against 22.90 ps) | 0.106 (dQ_n1/dV_n1 at B=0.450 stack0=1.450 n1=1.250: 2.5191 against 2.5059 fF) | 0.376 (dQ_stack0/dV_stack0 at B=1.250 stack0=1.600 n1=0.850: 1.2352 against 1.1976 fF) |
| fermata__nor2b_1 | ff_n40C_1v95 | 24 | 0.235 (AB_fall/p0, 206.9 ps, 0.65 fF: 187.65 against 185.46 ps) | 0.015 (AB_rise_skew/p0, 148.1 ps, 0.87 fF: 8.39 against 8.36 ps) | 0.206 (dQ_B/dV_stack0 at B=0.550 stack0=1.250 n1=0.550: -0.2196 against -0.1990 fF) | 0.393 (dQ_stack0/dV_stack0 at B=1.050 stack0=1.942 n1=0.550: 1.4746 against 1.5140 fF) |
| fermata__nor2b_1 | ff_027C_1v95 | 24 | 0.169 (AB_rise/p0, 30.5 ps, 4.67 fF: 62.21 against 62.74 ps) | 0.015 (A_rise/p3, 184.0 ps, 0.82 fF: 8.90 against 8.87 ps) | 0.098 (dQ_B/dV_stack0 at B=1.050 stack0=1.550 n1=1.050: -0.2250 against -0.2152 fF) | 0.714 (dQ_stack0/dV_stack0 at B=1.050 stack0=1.924 n1=0.550: 1.6672 against 1.7386 fF) |
| fermata__nor2b_1 | ff_125C_1v95 | 24 | 0.156 (AB_rise/p0, 30.5 ps, 4.67 fF: 67.67 against 68.20 ps) | 0.023 (A_fall/p3, 1087.0 ps, 1.59 fF: 24.35 against 24.30 ps) | 0.077 (dQ_stack0/dV_stack0 at B=1.050 stack0=1.250 n1=0.550: 0.7581 against 0.7504 fF) | 0.407 (dQ_stack0/dV_stack0 at B=1.050 stack0=1.891 n1=0.550: 1.7126 against 1.7532 fF) |

The worst shares a cell over the nine corners:

| cell | playback (corner) | capacitance at the grid points (corner) | capacitance at the points in use (corner) |
|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | 0.530 (ss_n40C_1v60) | 0.036 (tt_027C_1v80) | - |
| sky130_fd_sc_hd__inv_4 | 0.335 (ss_n40C_1v60) | 0.118 (tt_027C_1v80) | - |
| sky130_fd_sc_hd__nor2_1 | 0.458 (ss_125C_1v60) | 0.206 (ff_n40C_1v95) | 0.714 (ff_027C_1v95) |
| sky130_fd_sc_hd__nand2_2 | 0.328 (ff_n40C_1v95) | 0.283 (ss_n40C_1v60) | 0.551 (ss_n40C_1v60) |
| fermata__nor2b_1 | 0.306 (ss_027C_1v60) | 0.206 (ff_n40C_1v95) | 0.714 (ff_027C_1v95) |

Every model was written at every corner. A stacked cell's worst capacitance entry lies at a point
in use at every corner, and fermata__nor2b_1's points in use are those of its nor2_1 stage, whose
figures they repeat.
