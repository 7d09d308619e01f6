Design review table
===================

We keep one row here for every finding raised against the design or the code: its failing case,
how severe it is, the fix (or why there is none) and the test or run that covers it. The findings
come from "fermata-check: design review" (O, L and B findings, its second round, C1 to C5, its
third round, D1 to D5, and its fourth round, E1 to E7) and from "Cases from a second review of
the plan" (cases 1 to 5). Others were found while the work of an issue was built, and each issue
is named by its title:

- the first review of the landed code, item 8 of "The gates: NOR2 and NAND2 twins and the
  buffered NOR2 at nine corners, a design mapped by Yosys, and the first review's repairs"
- rows m1 to m6, "Current-source models of the five gates, played back against the transistors
  on points the fit never saw"
- rows g1 to g4, "The paper's gate parameters and solvers at every gate and corner"
- rows t1 to t4, "Timed paths: OpenSTA on the written library against ngspice on the transistor
  netlists"
- rows r1 to r6, "The three RS latches as cells"
- rows s1 to s6, "The transistor-level latch study"
- rows u1 to u9, "Latches from the models: the three RS latches built from their gates'
  current-source models, run through the same study as the transistor latches, gated on
  resolution rate, oscillation and frequency at every corner"
- row p1, "min_pulse_width of fermata__srnor_1 and fermata__srnand_1 fails to set the latch at
  loads the library allows"
- row h1, "Timed paths miss the 10 % limit at fan-outs above 8 from inv_1, inside the library's
  max_capacitance"
- row d1, "Documents: say that the latch study's figures are for latches with nothing on their
  outputs"
- row c1, "Current-source models of nor2_1 and nand2_2 miss the capacitance bound where the stack
  node sits in use"
- row p2, "min_pulse_width of fermata__srnor2b_1 at ss_027C_1v60 fails to set the latch under fast
  edges at max_capacitance"

Severity is graded on one scale:

- high: a wrong figure could be signed off
- medium: a gate fails, or a run is wasted
- low: cost or clarity

A test is named as file::test_name. A finding whose part is not built yet names the row of
signoff/pending that holds it, and the rule it must follow is written into that row or into the
architecture. Runs are named by the document and section that give their figures.

Design review
-------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1 / L2
     - The CSM's G came out as -G (about -5 for nor2_1), so "G ≤ 1" printed region I, and for
       fermata__nor2b_1 it took one stage's gain instead of the three-stage product.
     - high
     - G is the product over stages of (∂I/∂V_in)/(∂I/∂V_out) at each stage's DC point, and must
       agree with transfer.sp within 1.5 % before any region is drawn.
     - - src/gate.rs::chain_of_two_linear_stages, src/gate.rs::chain_fixed_point_of_two_linear_stages
         (the product of positive stage gains)
       - src/steps/gate.rs::csm_gain_outside_the_bound_stops_the_prediction (1 % agrees, 2 % gives
         no region)
       - signoff spec rows gain_sky130_fd_sc_hd__nor2_1, gain_sky130_fd_sc_hd__nand2_2 and
         gain_fermata__nor2b_1 at nine corners: the transfer simulated again on signoff's netlist
         against the model's G
       - run: "Gate parameter notes", Figures (worst 0.562 %, fermata__nor2b_1 at ss_n40C_1v60)
   * - O2
     - A stage model without the stack's internal node lets the NOR2 output rise early on the arc
       from A (53.5 ps from A against 41.0 ps from B in the kit's tables). nand2_2 has the same
       stack.
     - high
     - Stacked stages keep the internal node as a model state, with I_out and I_int over
       (V_in, V_int, V_out) and C_int.
     - - tests/csm_model.rs::written_models_run_unloaded_and_hold_a_nor2_low
       - run: "Current-source model notes", Figures (playback of the A and B arcs of nor2_1 and
         nand2_2 at nine corners)
   * - O3
     - Playback drove the transistor cell and the model from one driver and wire, so an error in
       the model's input loading reshaped the reference's input too and cancelled out.
     - high
     - Two identical copies of driver and wire, one for each cell, with the delay measured from
       the driver's input. The unseen points built so far drive each cell from its own copy of
       the PWL source.
     - - tests/playback_deck.rs (a model with 3 fF more on its output fails, share 5.46)
       - not built yet: the driver and wire, plan:playback-arbitrary-inputs
   * - O4
     - The oscillation frequency was counted at VDD/2, which a swing of under 0.2 V about
       V_m (near 0.7 V) never crosses, and a corner with no oscillation could print 0 and pass.
     - high
     - Crossings of the measured V_m with 5 % hysteresis, an oscillates flag that must agree at
       every corner, and the frequency gated only where the transistor latch oscillates.
     - - src/measure.rs::tests::crossings_need_the_hysteresis_band_passed
       - tests/latch_study.rs::frequency_detector_on_a_ring_oscillator
       - src/latch.rs::tests::oscillation_takes_most_points_and_the_median_frequency
       - run: "Latch study notes", Figures (every latch and corner)
       - not built yet: the model latch's agreement, plan:model-latch
   * - O5
     - min_pulse_width found by bisection sits on the metastable edge, so signoff's check at that
       width is a coin toss.
     - medium
     - The least width at which the output reaches 90 % within 1.1 t_pn at the slowest slew,
       rounded up to 1 ps, and 0.7 times that width must fail to set.
     - - src/nldm.rs::tests::pulse_width_bisects_to_the_next_whole_picosecond,
         src/nldm.rs::tests::pulse_width_limits (1.1 t_pn just met and just missed, the short
         pulse's end at 10 and 90 % of the swing and just inside them, the step count)
       - signoff arcs, pulse items of the three latches at nine corners: each works at 1.05 times
         its width with 0.5 fF on both outputs (the probe of "Latch cell notes", What signoff
         does with a latch, found no run at 0.7 times it)
       - run: "Latch cell notes", Figures
   * - L1
     - ``reset`` drops ``option temp`` and every ``alter``, so a -40 C job ran at 27 C without an
       error and was cached as -40 C.
     - high
     - Every job sets the temperature and each alter again after the reset, and fails when the
       temperature that ngspice reports through the deck's ``temper`` node differs.
     - tests/sessions.rs::a_job_at_125_c_after_a_reset_runs_at_125_c_and_says_so (the
       temperature, since no test applies an alter)
   * - L3
     - A failed corner run left the previous run's cell files, and ``make lib`` merged them as
       passed.
     - high
     - char deletes a (cell, corner)'s outputs before its first job and writes them only when every
       job passed. The merge reads the corner's manifest, written last, and fails without it.
     - - tests/char_outputs.rs::a_cell_whose_jobs_fail_leaves_no_file_to_merge
       - tests/merge_lib.rs::missing_manifest_fails
       - tests/merge_lib.rs::cell_file_not_in_manifest_fails
   * - L4
     - The cache key held the bench text alone, so a netlist fault reached by ``.include`` hit the
       entry made before the patch.
     - high
     - The key holds the fully expanded circuit (no paths), the commands, temperature, stop and
       measures, the ngspice version and build, and the simulation code's hash.
     - - src/ngspice/cache.rs::expansion_resolves_includes_and_lib_sections_without_paths
       - src/ngspice/cache.rs::key_depends_on_every_part
       - tests/sessions.rs::cache_hits_on_the_same_content_misses_on_a_changed_value_and_reruns_a_corrupt_entry
   * - L5
     - A gate model left out at a corner still fed its latch's model latch, which then failed on a
       cause already listed or passed on a rejected model.
     - high
     - library.toml names each latch's gate, and a left-out gate model leaves the latch's model
       out at that corner with the gate's error.
     - not built yet: plan:model-latch
   * - L, also raised
     - 5 ps edges overshoot the rails, past a CSM grid that stops at them.
     - medium
     - The CSM grid runs 0.2 V past each rail.
     - - src/steps/csm.rs::axes_end_on_both_rails_and_join
       - tests/csm_extract.rs::currents_and_capacitances_of_known_stages (a point at -0.15 V)
   * - L, also raised
     - A τ_m fit over points outside the critical input timing is biased.
     - medium
     - The fit uses only points inside it and fails with fewer than four a side.
     - not built yet: plan:latch-study
   * - B1
     - A 13 by 13 grid at nine corners cost 2.7 to 5.5 CPU-hours of arcs.
     - low
     - The kit's 7 by 7 grid, with points added only where the between-points check misses.
     - - src/nldm.rs::a_bend_past_the_limit_adds_the_slew_midpoint_and_one_inside_does_not
       - run: NLDM method notes, Figures of the full run (20.6 core-minutes for the inverters)
   * - B2
     - The (cell, process) worker was a serial critical path of up to an hour, and idle fixtures
       multiplied a latch run's device count by up to 19.
     - low
     - One circuit a (cell, process, fixture kind). A long group is spread over several workers,
       each paying one load, and the longest groups start first.
     - run: NLDM method notes, Figures of the full run (15 loads for 12 circuits), with no unit
       test
   * - B3
     - signoff's spec benches simulated again from its own header, missed every cache entry, and
       one corner ran past signoff's 30-minute default.
     - medium
     - Bench commands print what ``make`` measured through the content-keyed cache, and
       ``minutes`` is set from the count-limit worst case.
     - - src/bench.rs::rows_print_every_figure_and_fail_on_a_missing_one (``fermata-check bench
         csm`` prints build/char's playback and capacitance figures for the spec rows)
       - not built yet: the model latch's bench, plan:model-latch
   * - B4
     - A 50 times speed-up cannot be reached on every deck, since a long latch run gains at most
       1.8 times from a saved load.
     - low
     - The budget is held on the inverter twins' NLDM decks on a fixed sample, with the whole
       library's ratio reported beside it.
     - run: bench/per_point.sh of 2026-12-20, 03:52 UTC, gave 220.4 times (bench/README.md)
   * - B5
     - Part bounds of 2 ps on 10 to 30 ps stages let τ, and so the model latch's frequency, be 6
       to 12 % off against a 5 % gate.
     - medium
     - Design targets inside the stages: capacitances within 2 %, G within 1.5 %, stage delay
       within 1.5 % or 0.5 ps, a 10 mV grid over V_m ± 0.1 V.
     - - the 10 mV grid: src/steps/csm.rs (the current tables' input and output axes)
       - not built yet: the G target, plan:gate-parameters. The capacitance and stage delay
         targets are not checked on their own; "Current-source model notes", Figures, gives the
         gated figures (worst capacitance entry 0.64 of the 5 % or 0.1 fF bound)
   * - B, also raised
     - ``make``'s 160 core-minutes contradicted CI's 60 minutes on 2 cores.
     - medium
     - ``make`` at most 80 core-minutes, signoff with its faults at most 20.
     - run: NLDM method notes, Figures of the full run and Sign-off of that build
   * - B, also raised
     - The breakpoint resolution for δ near 1e-18 s depends on whether libngspice has XSPICE.
     - low
     - The worker logs its library, version and XSPICE.
     - every run's build/run/wN/worker.log, with no test

Design review, second round
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A capacitance written as a ddt() B-source on a node with no real capacitor aborts with
       "Timestep too small", so unloaded model latches and fermata__nor2b_1 give no figure.
     - medium
     - Each self term is a capacitor on a copy of the node voltage whose current, scaled by the
       table, is drawn from the node (ngspice's own form of ``C='expr'``, with 1 fF in place of
       1 F, since the 1 F form stalled the timestep on a node held only by tables). The cross
       terms take the same form since row u6.
     - - tests/csm_writer.rs (unloaded inverter stage and three-stage chain)
       - tests/csm_model.rs::written_models_run_unloaded_and_hold_a_nor2_low
       - run: "Model latch notes", Figures (the model latches at every corner, unloaded)
   * - C2
     - The convergence rule on δ0 kept at most two t_p points a side at ss_n40C_1v60, so τ_m
       failed at the headline corner.
     - medium
     - Each halving measures t_p at offsets from its own δ0. Convergence is judged on τ_m and on
       t_p at equal offsets, with δ0 and its drift reported.
     - - src/latch.rs::tests::convergence_is_judged_on_tau_and_equal_offsets
       - tests/latch_study.rs::the_symmetric_nor_latch_at_tt_has_delta0_at_zero_at_every_step
       - run: "Latch study notes", Figures (δ0 and its drift at every latch and corner)
   * - C3
     - cap.sp and the capacitance matrix split C_in and C_m by different conventions, 0.42 fF
       apart, so the gate could fail an exact model or pass a wrong one.
     - high
     - cap.sp records every source current on each ramp, giving every matrix entry, each held
       within 5 % or 0.1 fF. The same fixture measures the transistor cell and its written model,
       and derive() gives C_in, C_m and C_out from either matrix.
     - - tests/capcheck.rs::a_linear_network_comes_back_and_its_mirror_image_fails_the_gate
       - tests/csm_extract.rs::currents_and_capacitances_of_known_stages
       - run: "Current-source model notes", Figures
   * - C4
     - The bisection goes closer to δ0 than the time limit allowed for, and its unresolved
       midpoints had no rule.
     - medium
     - A run is called by the sign of V_Q - V_QN past 100 mV, the limit is sized from
       Δ = 1e-19 s, and an unresolved run ends the bisection at the last resolved bracket.
     - - src/latch.rs::tests::an_unsplit_midpoint_ends_the_bisection
       - tests/latch_study.rs::a_run_that_never_resolves_is_unresolved_at_the_limit
       - run: "Latch study notes", Figures (no midpoint went unresolved)
   * - C5
     - The cache key did not see the files that table2D reads through ``file=``, so a regenerated
       table could hit a stale entry.
     - high
     - The key holds the hash of every file a code model's ``file=`` names, with paths relative
       to each worker's input folder (NGSPICE_INPUT_DIR).
     - src/ngspice/cache.rs::table_files_enter_the_key_by_content_not_path

Design review, third round
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - OpenSTA 3.1.0 looks up a latch arc's third axis (the other output's load) at zero, so STA
       stays optimistic by that load's share of the arc.
     - high
     - index_3 starts at 0 with the fewest points the between-points check allows, and the timed
       paths through each latch load its other output. Each arc on three axes is first screened at
       one point with zero and the largest load on the other output, and left out where OpenSTA's
       reading at zero misses the timed-path limit: all six such arcs are, at every corner.
     - - src/liberty.rs::tests::opensta_times_set_to_q_at_no_related_load_whatever_the_qn_load
       - src/steps/nldm.rs::tests::opensta_screen_holds_the_related_load_to_the_path_limit
       - tests/latch_screen.rs (the screen's two runs against a plain deck)
       - src/paths/run.rs::tests::a_left_out_arc_skips_its_paths_and_fails_unless_pending
       - signoff/pending rows arc:fermata__srnor_1:S-Q and the five others, with their errors
       - run: "Latch cell notes", Figures
   * - D2
     - A cell left out at one corner would fail the locked timed-path row, which cannot be pending.
     - medium
     - The paths bench reads the corner's manifest, does not run a path that holds a left-out
       cell, prints it with the cause, and fails unless that cell's present row stands in
       signoff/pending. The model-latch bench is to do the same.
     - - src/paths/run.rs::tests::a_left_out_cell_skips_its_paths_and_fails_unless_pending
       - not built yet for the model latch: plan:model-latch
   * - D3
     - The budgets did not add up: the five gates took 113 to 134 core-minutes against 80.
     - medium
     - Budgets rebuilt part by part; each part's issue measures its own cost. A job's first step
       now comes from the next faster slew's transition on the same load, and an arc on three
       axes runs two screen points before its grid.
     - - src/nldm.rs::tests::jobs_take_the_lightest_needed_loads_first
       - plan:budget:make-five-cells (the latches' NLDM, 49.0 core-minutes against 50, is within
         its own budget)
       - run: "Latch cell notes", Cost
   * - D4
     - One receiver capacitance does not hold over every driver: the charge up to 50 % moves with
       the driver's edge and the receiver's own load.
     - medium
     - rise_capacitance and fall_capacitance are the largest of the charge up to the first
       output crossing at the grid's slowest slew over its first and middle load, and char records
       it and the charge up to the input threshold over the grid's 7 slews at those loads. The
       path set holds an inv_4 into four inv_4 at the grid's first slew and slow edges through RC
       wires; paths that end on a net which drives inputs are a class with its own bound.
     - - tests/pincap.rs (charge up to the threshold and up to a time on a linear network, swapped
         edge and integral to the end each off by 2 or more; inv_4 against a plain ngspice run)
       - src/nldm.rs::tests (the threshold crossing, the output crossings, the swing covered, the
         spread in both orders, the written figure as the largest crossing figure at its slew)
       - run: "Timed path notes", Figures
   * - D5
     - A locked frequency row has no figure where the transistor latch does not oscillate.
     - medium
     - The model-latch bench prints a worst share and a count of disagreeing corners, both at
       every corner.
     - not built yet: plan:model-latch

Design review, fourth round
---------------------------

CI on the kit corners, with the lock in two files.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - With three corners in the limits file, `make` built three, `make signoff` failed at six for
       want of their libraries, and a bench at ss_125C_1v60 erred on an unknown corner. Reading
       both files everywhere would make each CI fault's build characterise nine corners.
     - high
     - One corner list from both locked files (src/corners.rs), read by every command, the
       benchmark and the tests. `fermata-check corners CONFIG` gives a configuration's corners,
       make builds those (CONFIG, or CORNERS), and each fault's build passes its configuration's
       corners through $config.
     - - src/corners.rs::tests::reads_both_locked_copies_as_one_list
       - src/corners.rs::tests::a_configuration_corner_without_a_lib_or_unlocked_fails
       - src/corners.rs::tests::a_corner_list_from_a_garbled_locked_file_fails
       - tests/cli.rs::corners_prints_the_corners_that_a_configuration_judges
       - tests/merge_lib.rs::make_lib_merges_the_configuration_corners_of_this_tree_only
   * - E2
     - After `make` at one commit and `make check` at a later one, `make signoff` judged six
       corners written by the earlier tree and could pass a method that never ran there.
     - high
     - `make signoff` runs `make` at all nine corners first. Each manifest records the source
       tree's hash (src/tree.rs), and tcl/merge_lib.tcl and every bench refuse a corner that
       another tree wrote, or one whose manifest records none.
     - - src/tree.rs::tests (every covered change moves the hash, a missing part fails, a corner
         of another tree is refused)
       - tests/merge_lib.rs::a_manifest_of_another_tree_is_refused
       - tests/cli.rs::a_bench_refuses_a_corner_of_another_tree_before_it_prints
       - signoff faults nor2-long-pmos-stale (`make lib` on a patched copy) and
         nor2-long-pmos-bench (`fermata-check bench csm` on a patched copy)
       - The fault nor2-long-pmos-g planted the same netlist change under the gain row, which the
         gain bench now refuses before it simulates. signoff counts a refusing bench as an error
         and no catch, so that entry is gone: its premise is planted by the two faults above, and
         the gain row's own comparison by the fault csm-gain-high (the model's G 3 % high).
   * - E3
     - A pending row keyed fermata*: for an item at one of the six other corners fails CI, which
       has no such item, and `make latches` refused a study row for a corner it did not run.
     - medium
     - `fermata-check pending` fails a row keyed for configurations that do not judge its
       corner. With --corners, pending and latches judge study rows only at the corners given.
     - - src/pending.rs::tests::each_key_fits_the_configurations_that_judge_its_corner
       - src/pending.rs::tests::a_study_row_is_judged_only_at_the_corners_of_the_run
       - src/bench.rs::tests::latch_table_sets_each_study_beside_its_gate
   * - E4
     - Several trials in one transient carry the last winner into the next: the stack nodes keep
       about 1.4 mV of it after 2 ns at ss_n40C_1v60, worth about 1e-14 s of δ.
     - high
     - Every state node of the model latch is held at its value in the first trial's operating
       point through 1 mS until each trial's first edge, and the inputs are asserted again
       after each trial, by the edge's half cosine (row u7). Each trial's breakpoint grid is
       set as the transistor deck's, and the first trial also waits 200 ps at the DC point (rows
       u1 and u2).
     - - tests/model_latch.rs::a_trial_after_either_winner_starts_from_the_dc_point (NOR latch at
         tt_027C_1v80, δ = 1 fs: 378.1862 ps from the DC point, 378.1794 ps after either winner)
       - run: "Model latch notes", Trials in one transient
   * - E5
     - Bisecting from ±200 ps, the NOR latch's study closed on flips other than the centre one
       (-0.45 ps at ff_027C_1v95, +1.16 ps at tt_n40C_1v80) and fitted τ_m over points near or
       beyond them: 4.24 and 65.45 ps against poles of 14.68 and 50.94 ps.
     - high
     - The bisection starts from δ = ±0.1 ps, whose calls differ by symmetry; ends that agree fail
       the study. A t_p point that resolves to the other side's winner marks another flip, which
       is bisected and reported with its δ, and every point within a decade either side of the
       distance to another flip leaves the fit.
     - - src/latch.rs::tests::the_first_bracket_is_a_tenth_of_a_picosecond_about_the_centre
       - src/latch.rs::tests::a_point_beyond_another_flip_brackets_it_and_leaves_the_fit
       - src/latch.rs::tests::points_within_a_decade_of_another_flip_leave_the_fit
       - tests/latch_study.rs::the_nor_latch_at_ff_027c_closes_on_the_centre_and_its_pole
       - run: "Latch study notes", Figures
   * - E6
     - pz may stop with "Pole-zero iteration limit reached" and return a short list, so a latch
       that rings could be judged by one real pole and fail a correct study.
     - high
     - Whether a latch rings comes from the study's own oscillates. A latch that rings is reported
       and not judged. Where it does not ring the list must hold a positive real pole, or the check
       fails, and τ_m must lie within 2 % of 1/λ, or the study fails and stands in pending.
     - - src/latch.rs::tests::a_latch_that_rings_is_reported_whatever_its_poles
       - src/latch.rs::tests::no_positive_real_pole_where_the_latch_does_not_ring_fails
       - src/latch.rs::tests::the_pole_rule_holds_tau_within_two_percent
   * - E7
     - A .nodeset 15 mV off V_m lands on a stable state with no error, and its pole list holds
       only stable poles.
     - high
     - V_m comes from the same corner's transfer, and the check fails unless |V_Q - V_QN| and
       |V_Q - V_m| are each under 1 mV.
     - - src/latch.rs::tests::an_operating_point_off_v_m_fails
       - tests/latch_study.rs::the_nor_latch_at_ff_027c_closes_on_the_centre_and_its_pole (the
         pool's operating point and λ against plain ngspice's pz)

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A latch's two-gate arcs (S to Q, R to QN) include discharging the other output's load, which
       a table over the measured output's load leaves out.
     - high
     - The other output's load becomes Liberty's third axis,
       related_out_total_output_net_capacitance, and a point is gated with both outputs loaded.
     - - src/table.rs::tests::three_axes_off_the_grid_in_the_last_interval_of_each
       - src/nldm.rs::tests::a_three_axis_grid_screens_two_points_then_checks_index_3,
         src/nldm.rs::tests::a_bend_in_the_related_load_adds_its_midpoint
       - signoff arcs: a three-axis arc is run with both outputs loaded, the other at index_3's
         points ("Latch cell notes", What signoff does with a latch); the arcs of two axes are
         run with both outputs at the same load, as char runs them
       - the six arcs through both gates are left out (D1), so no written table has three axes
   * - 2
     - The sum-of-inputs CSM gives minus I_0 for a NOR2 with A = B = 1 and drives the output below
       VSS, and no gated case has both inputs active.
     - high
     - The internal node enters every term, I_k(V_k, V_int, V_out) and I_0(V_int, V_out), and
       playback gets cases with both inputs active and switching.
     - - tests/csm_model.rs::written_models_run_unloaded_and_hold_a_nor2_low (3.3146e-12 A against
         3.3144e-12 A for the transistor netlist at tt_027C_1v80)
       - run: "Current-source model notes", Figures (the AB cases, together and skewed)
   * - 3
     - signoff was told only of the cells written, so a cell left out at every corner passed.
     - high
     - signoff/fermata.project.toml, which both configurations include, lists every cell that
       cells/library.toml builds, written or not.
     - run: closing note of the issue "The method on its first cells: the two inverter twins
       through signoff at nine corners" (a copy without inv_4 at tt_027C_1v80 failed its present
       row)
   * - 4
     - No timed-path gate, so a Liberty writer that halves every pin capacitance passes every row.
     - high
     - The timed-path gate: OpenSTA on each corner's merged library against ngspice on the
       transistor netlists over the fixed path set of tests/cases/paths (fan-outs of 1, 2 and 4, RC
       wires as SPEF), the worst endpoint error at most 10 % at every corner.
     - - signoff spec row timed_path_error_pct at nine corners (bench paths, ngspice again on
         signoff's netlist)
       - signoff fault halve-pin-caps (tests/faults/halve_pin_caps.patch)
       - src/paths/mod.rs::tests::the_path_set_covers_the_design
       - tests/paths_spice.rs::one_stage_path_gives_the_direct_arc_delay
       - src/paths/sta.rs (the hand lookups off the grid and in the last interval, a missing or
         garbled SPEF, a cell the library lacks, an OpenSTA warning, a load past max_capacitance)
       - run: "Timed path notes", Figures
   * - 5
     - The build id in the cache key made every planted source fault repeat the whole
       characterisation, past the fault budget.
     - medium
     - The build id hashes only the simulation and measurement code (build.rs), so writers run
       again on cached results. The CSM fault is to stay on one cell.
     - - run: closing note of the issue "The method on its first cells: the two inverter twins
         through signoff at nine corners" (the fault's copy ran char with every job cached)
       - not built yet: plan:fault:miller-x1000

First review of the landed code
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - a
     - The review table stood in docs/review.md, beside a second documents folder, not in
       doc/design_review.rst.
     - low
     - docs/ moved to doc/, and this table replaces review.md.
     - none (a document)
   * - b
     - Most comments explained routine lines at length and sent the reader to review findings,
       issues and the specification.
     - low
     - Comments cut to short labels, with plain sentences kept for hazards and workarounds.
     - none (style)
   * - c
     - Pin, port and subckt names were compared with case, though SPICE folds it, so a netlist
       written in lower case failed to load.
     - medium
     - Netlist names are compared without case. library.toml's names stay as written, and two that
       differ only in case are refused.
     - - src/cells.rs::netlist_names_compare_without_case
       - src/cells.rs::netlist_names_that_differ_beyond_case_fail
       - src/cells.rs::library_names_that_differ_only_in_case_fail
   * - d
     - The between-points check worked at exactly 5 % or 2 ps, while our runs and signoff's differ
       by up to 1.05 % at grid points, so a midpoint passing ours at 4.9 % could fail signoff's.
     - medium
     - Points are added where a midpoint misses 4 % or 1.6 ps, a design target inside the
       specification's bound.
     - - src/nldm.rs::between_points_design_target
       - src/nldm.rs::between_points_design_target_in_picoseconds
   * - e
     - The command-line parser, the progress line and the Liberty reader were written by hand.
     - low
     - clap, indicatif and a Liberty parsing crate replace them.
     - - the tests of src/kit.rs (kit_values_are_the_texts_numbers, reads_the_real_kit_header,
         garbled_header_fails and the others)
       - tests/cli.rs and the parser tests of src/main.rs
   * - f
     - Every arc job ran at the 1 ps largest step, because its lightest load set the step for all
       its copies, and the heaviest load set its length.
     - low
     - Jobs run lightest loads first. A job's largest step is a twentieth of the 20 to 80 % transition
       measured at the same slew and input edge on the next lighter load, which bounds every
       transition of the job from below, and never under 1 ps.
     - - src/nldm.rs::step_follows_job_loads
       - src/nldm.rs::jobs_take_the_lightest_needed_loads_first
       - run: "NLDM method notes", Largest step
   * - g
     - Yosys's ``abc -liberty`` crashed on the written library, because the one table template had
       no indices and ABC wants each table's indices to match its template's in length.
     - medium
     - One template for each table shape (del_1_N1_N2), merged once by ``make lib``, and a mapping
       script for a library with no buffer.
     - - tests/yosys_map.rs
       - tests/merge_lib.rs
       - run: ``make yosys-map`` in ``make check``
   * - h
     - The library had no cell area, which the kit's cells carry.
     - low
     - A twin's area is its kit cell's LEF footprint, fermata__nor2b_1's the sum of its instances.
     - src/lef.rs tests
   * - i
     - The A arc of nor2_1 moves its stack node before the output, so a run that started with the
       node unsettled would measure another delay.
     - medium
     - The transient starts from the DC operating point with the input flat for 20 ps. A 2 ns hold
       before the edge gives the same delay and slew within 0.1 %.
     - tests/stack_start.rs::nor2_a_arc_is_the_same_after_a_long_hold
   * - j
     - With jobs run in barriers (a batch a round, or a pass), workers switched circuits at every
       barrier and paid a model load each time, and stragglers held every core.
     - medium
     - One growing batch: an outcome adds the jobs that follow from it at once, so a worker keeps
       its circuit while that circuit has work.
     - - src/nldm.rs::jobs_take_the_lightest_needed_loads_first
       - run: "NLDM method notes", Figures of the full run (33 loads for 30 circuits)
   * - k
     - serde_json's default float parsing can return a value one bit off, so a result read from
       the cache gave a later job another step, and so another key, than the live run had. A
       rerun on the full cache simulated 41 of 582 jobs again.
     - medium
     - serde_json's float_roundtrip feature, which parses exactly.
     - src/ngspice/cache.rs::values_come_back_bit_for_bit

Current-source models
---------------------

Found while the models were built ("Current-source models of the five gates, played back against
the transistors on points the fit never saw").

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - m1
     - An XSPICE table whose input leaves its range returns without setting its output, so a node
       that overshoots would hold a stale current.
     - high
     - Every table reads a copy of its node voltage clamped 1 uV inside the axis ends. A state
       node past the range is drawn back by 1 mS, because the clamped tables give it no slope.
     - - tests/csm_writer.rs
       - run: "Current-source model notes", Figures
   * - m2
     - The operating point of a model started from all nodes at 0 V reports a singular matrix and
       then solves by gmin stepping. The session failed every such run.
     - medium
     - A singular matrix fails a run only when no completed gmin or source stepping follows it.
     - src/ngspice/session.rs::a_singular_matrix_stands_until_stepping_completes
   * - m3
     - The code models set up their tables at the start of every analysis, 1.1 to 1.5 s for the
       nor2_1 model at tt_027C_1v80 (plain ``ngspice -b``, 2026-12-20), so the capacitance
       check's one job a point and node cost about a second a job, 54 jobs for nand2_2 at that
       corner (``fermata-check char`` of nor2_1 and nand2_2 there, 2026-12-20).
     - medium
     - One scheduled transient a stage and side runs every check point and ramp.
     - src/csm/capcheck.rs::the_schedule_ramps_each_node_once_a_point_and_holds_the_idle_input
   * - m4
     - With the stack node's capacitance tables at 200 mV, dQ_A/dV_stack of nor2_1 missed the
       transistor by 0.75 of the bound near VDD, where the series pfet at the rail leaves
       saturation (``fermata-check char`` of nor2_1 at tt_027C_1v80, 2026-12-20, before the
       finer axis).
     - medium
     - The rail device's group runs at 50 mV on its gate and on the stack node, finer within 0.2 V
       of the rail.
     - run: "Current-source model notes", Figures
   * - m5
     - A comment line in a generated model names the command that wrote it, so the key of every
       circuit holding the model changed with the command line.
     - low
     - Comment lines are left out of the cache key.
     - src/ngspice/cache.rs::comments_leave_the_key_alone
   * - m6
     - A table that does not load (a missing file, a short row) only makes table2D or table3D print
       a message and leave its output unset, so a session run with a broken model went on as good.
     - high
     - Those messages are error lines of the session, and fail the run.
     - - src/ngspice/session.rs::a_singular_matrix_stands_until_stepping_completes
       - tests/csm_writer.rs::missing_or_garbled_table_fails_the_run (plain ngspice)
   * - g1
     - The model's G from the 10 mV free-stack tables missed the transfer's G by up to 1.823 %
       (nor2_1 at ff_n40C_1v95, 13.459 against 13.218), because the multilinear slopes of a 10 mV
       cell differ from the tangent by a first-order term.
     - high
     - The free-stack table of every stage input carries 1 mV steps over V_m ± 25 mV on the input
       and V_m ± 0.1 V on the output, joined to the 10 mV table on the union of the axes. An
       inverter's written table is that joined table.
     - - src/steps/csm.rs::tests::refine_joins_the_fine_blocks
       - run: "Gate parameter notes", Figures (worst single-stage error 0.304 %)
   * - g2
     - For fermata__nor2b_1, whose G is in the thousands, the chain of stage tables taken at the
       transfer's V_m ended far from the fixed point (the third stage's output at 0.073 V against
       V_m = 0.667 V at ss_n40C_1v60), so the third stage's gain was taken off its high-gain region
       and the model's G came out at 5191 against 12430.
     - high
     - The model's G is taken at the chain's own fixed point, found by bisection within 20 mV of
       the transfer's V_m; both V_m are recorded.
     - - src/gate.rs::chain_fixed_point_of_two_linear_stages
       - run: "Gate parameter notes", Figures
   * - g3
     - With G in the thousands the buffered gate's output crosses the whole supply within a
       millivolt of input, so a fixed sweep step gives either a slope across the rails or, at a
       fine step over the whole range, millions of points.
     - medium
     - The transfer narrows round by round on the interval that held V_m, at a step and at half
       of it, until G moves by less than 0.1 %, with six rounds at most; solved at reltol 1e-7.
     - - src/steps/gate.rs::tests::a_linear_transfer_settles_in_the_second_round
       - src/steps/gate.rs::tests::a_transfer_that_never_settles_fails_at_the_round_limit
       - tests/gate_decks.rs::transfer_finds_the_gain_of_a_linear_gate
   * - g4
     - The gated G of a stacked stage comes from its free-stack table, which the written model
       does not hold: the subcircuit runs on the three-axis tables, whose own DC gain at V_m missed
       the transfer's G by 1.77 % (nor2_1 at ff_n40C_1v95) and 1.67 % (nand2_2 at ss_n40C_1v60).
     - medium
     - none yet: found by a probe of the written tables after the issue's runs.
     - not built yet: plan:csm-stack-model-gain (waits for the model latch, plan:model-latch)

Timed paths
-----------

Found while the timed paths were built ("Timed paths: OpenSTA on the written library against ngspice
on the transistor netlists").

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - t1
     - With the receiver capacitance alone, OpenSTA was fast on every path, by up to 10.8 %
       (inv_chain at ss_027C_1v60): the tables were characterised with the kit's linear ramp,
       and a real output edge of the same 20 to 80 % transition has a long tail that a gate
       switching below 50 % responds to (48.7 ps against 41.8 ps for one inv_4 stage).
     - high
     - The library carries a measured normalized_driver_waveform, an inv_1's output at a fan-out
       of four, and every table is characterised with it. This departs from the architecture's
       rule that the kit's driver waveform is written unchanged.
     - - tests/driver_waveform.rs::the_committed_shape_is_what_its_generator_measures
       - src/driver.rs::tests
       - run: "Timed path notes", Figures (worst 4.73 to 6.78 % over the corners, against 6.56 to
         10.76 % with the ramp)
   * - t2
     - Once the locked limits file held [[spec]] rows, the Makefile's corner list took their
       names as corners, and make lib failed on "playback_sky130_fd_sc_hd__inv_1".
     - medium
     - The Makefile takes the name of each [[corner]] table only, and fermata-check's reader of
       the file takes the [[spec]] rows.
     - - src/corners.rs::tests::spec_rows_need_a_bound_and_a_name_of_their_own
       - run: make lib in every CI run
   * - t3
     - A stage's delay can be below zero (an inv_4 under the slow edge of the inv_1 that drives
       four of them: -16.6 ps at ff_n40C_1v95), so a percentage against it is undefined and the
       first runs failed the corner.
     - medium
     - Stages are graded over the arc bound of the limits (5 % or 2 ps); the gate stays on the
       endpoints.
     - src/paths/mod.rs::tests::a_negative_stage_delay_is_graded_on_the_floor
   * - t4
     - The path bench needs every cell's netlist at once, and signoff gives a bench the netlists of
       the cells it names; with inv_1 named beside fermata__nor2b_1 the subcircuit stood twice.
     - low
     - The bench named inv_4, nand2_2 and fermata__nor2b_1, which brought every subcircuit once.
       With the latches no such list exists, and the bench keeps the first of identical
       subcircuits (r4).
     - run: the paths bench at nine corners in every signoff run

RS latches
----------

Found while the latches were built ("The three RS latches as cells").

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - r1
     - OpenSTA drops preset and clear arcs unless told otherwise: a path from S to Q reported
       "No paths found".
     - high
     - tcl/paths.tcl and the latch tests set ``sta_preset_clear_arcs_enabled`` to 1.
     - - src/liberty.rs::tests::opensta_times_set_to_q_at_no_related_load_whatever_the_qn_load
       - the latch paths at nine corners in every signoff run
   * - r2
     - Yosys's ``read_liberty`` refuses a latch without data_in and enable, so the adder's
       equivalence step failed on a library with the RS latches.
     - medium
     - tests/cases/map_adder.ys reads the library with ``-ignore_miss_data_latch`` for the
       equivalence; the adder uses no latch, and ABC leaves the latches out.
     - - tests/yosys_map.rs
       - src/liberty.rs::tests::latches_merge_with_gates_and_abc_leaves_them_out
       - make yosys-map at nine corners in every CI run
   * - r3
     - A latch arc through one gate moves with the other output's load. With it at the grid's
       first load, signoff, which runs both outputs at the same load, found fermata__srnand_1's
       S_N to Q rise_transition 4.7 % off at a grid point (0.94 of the bound at tt_125C_1v80).
     - medium
     - An arc of two axes is characterised with the other output at the arc's own load.
     - - src/nldm.rs::tests::latch_jobs_start_from_the_state_the_other_input_leaves
       - signoff arcs at nine corners
   * - r4
     - signoff's netlist for the paths bench holds nor2_1 twice when both srnor_1 and
       srnor2b_1 are named, and no list of cells brings each subcircuit once.
     - low
     - The bench keeps the first of two identical subcircuits and fails on two that differ.
     - - src/paths/spice.rs::tests::signoffs_netlist_gives_each_subcircuit_once (on
         tests/fixtures/paths/signoff_netlist.spice, signoff's netlist for the four cells)
       - src/paths/spice.rs::tests::alike_subcircuits_keep_the_first_and_unlike_ones_fail
   * - r5
     - Run over its whole grid, S to Q of fermata__srnor_1 missed its between-points check on
       index_3 after three rounds (1.96 times the bound at 5.4 fF on QN, tt_027C_1v80), and the
       third axis cost about 7 core-minutes for that latch and corner alone.
     - medium
     - The arc is screened at two points first; since OpenSTA's reading at zero misses the
       timed-path limit there by 79 to 95 %, the grid of such an arc is not run and the arc is
       left out (D1).
     - - src/steps/nldm.rs::tests::opensta_screen_holds_the_related_load_to_the_path_limit
       - signoff/pending rows arc:fermata__srnor_1:S-Q and the five others
   * - r6
     - At the slowest slew a short pulse never reaches the input threshold, so a search that
       timed the output from the input's own crossing failed its first bisection step.
     - medium
     - t_pn and every pulse are timed from where the held edge crosses the threshold.
     - src/nldm.rs::tests::pulse_width_limits

Latch study
-----------

Found while the transistor-level latch study was built ("The transistor-level latch study").

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - s1
     - An input edge pushes the output of its own gate past the rail by coupling (QN to
       -0.30 V as S falls, fermata__srnor_1 at tt, 0.25 ps step), so a 100 mV split counted
       there called the latch for the wrong side and sent the bisection to 194 ps.
     - high
     - The output that leads must have moved 100 mV from the rail both outputs start at.
     - - src/ngspice/job.rs::tests::a_split_needs_its_leader_past_the_rail_and_the_rails_where_asked
       - src/latch.rs::tests::a_run_reads_its_winner_and_t_p
   * - s2
     - Two PWL corners 7.45e-19 s apart stopped ngspice (with ngbehavior=hsa, as the workers
       run) with "Timestep too small" at the edge, and an end time that moved with δ left a
       last step of |δ|.
     - medium
     - Half-cosine edges from behavioural sources, which set no breakpoints, and one end time
       for every run.
     - run: "Latch study notes", Figures (no failed run at 27 latch-corners)
   * - s3
     - The buffered NOR latch rings in common mode with its outputs slightly out of phase, so
       the split and the rails condition each held for an instant of a cycle, and runs stopped
       there unresolved.
     - high
     - Either condition must hold without a break for 250 ps, more than half the slowest
       ringing period (164 ps), and a run is read by whether its stop was met.
     - - src/ngspice/job.rs::tests::the_watcher_halts_only_on_a_split_held_for_its_hold
       - tests/latch_study.rs::a_run_that_never_resolves_is_unresolved_at_the_limit
   * - s4
     - Edges sampled at the largest step alone moved t_p at equal offsets by 1.3 % between
       0.5 and 0.125 ps (fermata__srnor_1 at ss_027C_1v60, 10 fs from δ0), so points at
       several corners moved by more than 1 % at the last halving and τ_m failed.
     - medium
     - Breakpoints every 0.05 ps from the first edge to 20 ps past its end (0.04 % over the
       same steps).
     - - src/latch.rs::tests::the_grid_covers_both_close_edges_in_rising_steps
       - run: "Latch study notes", Figures
   * - s5
     - The NOR latch at ss_n40C_1v60 changes its winner three times in δ (near -3.8 ps, 0 and
       +3.8 ps), so the bisection lands on an outer flip when the call at δ = 0 goes that way.
       The 3 to 4 ps "δ0 bias" of the architecture's probe is this flip, not the discretisation.
     - medium
     - The bisection starts from ±0.1 ps and closes on the centre flip, and the others are
       bracketed and reported (E5).
     - - tests/latch_study.rs::the_nor_latch_at_ss_n40c_flips_three_times
       - run: "Latch study notes", Figures
   * - s6
     - Fitted over every point inside the critical input timing, τ_m of fermata__srnor_1 at
       tt_027C_1v80 came out 32.5 ps against 28.9 ps from two points nearer δ0, because t_p
       grows faster than τ_m ln(1/offset) near the timing's edge.
     - medium
     - The outermost point leaves the fit while the fit without it differs by more than 1 %,
       down to four points a side.
     - - src/latch.rs::tests::the_fit_leaves_out_outer_points_off_the_line
       - tests/latch_study.rs::the_symmetric_nor_latch_at_tt_has_delta0_at_zero_at_every_step
   * - s7
     - At ngspice's default reltol (1e-3) a solver step of about 1 uV in V_Q - V_QN decided the
       winner near a flip: the NOR latch's outer flip at ff_027C_1v95 sat at -0.4515 ps against
       -0.3997 ps at 1e-6 and 1e-7, and t_p stopped growing within about 1e-15 s of it. Halving
       the largest step moved neither, so the convergence check could not see it.
     - high
     - decks/latch.sp runs at reltol 1e-6.
     - - run: "Latch study notes", The NOR latch's outer flips (plain ngspice at reltol 1e-3 to
         1e-7)
       - tests/latch_study.rs::the_nor_latch_at_ff_027c_closes_on_the_centre_and_its_pole

Latches from the models
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - u1
     - A grid of breakpoints altered into a PWL source while the run is halted sets none, because
       a voltage source sets its next breakpoint only on reaching one of its own. A trial at
       δ = 1 fs after a trial at ±0.1 ps gave t_p 359.3 ps against 375.2 ps from the DC point
       (NOR model latch, tt_027C_1v80), and without any grid a trial went to the other winner.
     - high
     - Each later trial's grid is set through ngSpice_SetBkpt while the run is halted; the first
       trial's is the deck's PWL, since breakpoints set before an analysis are lost when it starts.
     - - tests/model_latch.rs::a_trial_after_either_winner_starts_from_the_dc_point
       - src/ngspice/trials.rs::tests::the_grid_moves_with_the_origin
   * - u2
     - With its edges at 50 ps the first trial met them after ngspice's first short steps, the
       later ones after steps of the largest size, and t_p differed by 0.093 % (bound 0.1 %).
     - medium
     - The first trial also waits 200 ps at the DC point: 0.016 % apart on the models of that
       time, 0.0018 % on those with the cross terms of row u6.
     - - tests/model_latch.rs::a_trial_after_either_winner_starts_from_the_dc_point
   * - u3
     - Read once a run, a model latch's tables took about 191 s of the NOR latch's 361 s of
       analysis at tt_027C_1v80 (53 %), against a share of at most 10 %.
     - medium
     - A pass's runs are trials in one transient, four jobs a pass, so the tables are read once
       a job; the cost that remains stands in signoff/pending as plan:budget:model-latch.
     - - run: "Model latch notes", Trials in one transient and Figures
   * - u4
     - A model latch study that stops on its own runs (a first bracket whose ends agree, a
       nominal run that never resolves) would fail char like a failed job.
     - medium
     - For a model latch such a stop is a miss: it is left out with the study's reason and the
       transistor latch's δ0, and stands in signoff/pending; a job that fails still fails char.
     - - src/latch.rs::tests::a_pass_whose_start_runs_agree_fails
       - src/steps/latch.rs::tests::a_stopped_pass_names_the_transistor_latch_delta0_where_its_bracket_failed
       - src/model_latch.rs::tests::a_latch_is_written_only_where_its_gate_and_its_own_figures_pass
   * - u5
     - The study's passes were code of the transistor step, which the model latch's transient of
       trials could not run.
     - medium
     - One pass machine, latch::Pass, takes the runs in any order; the transistor step sends
       them as jobs at once, the trials one after another. The transistor study's jobs are
       unchanged.
     - - src/latch.rs::tests::a_pass_gives_its_halving_in_any_order_of_runs
       - run: `fermata-check latch-study --corners tt_027C_1v80 --cells fermata__srnor_1` after the
         change took all 119 runs from the cache and gave τ_m 28.6191 ps as before
   * - u6
     - The cross terms of the capacitance matrix were ddt() B-sources, whose error grew with the
       step: the buffered NOR latch built from the models resolved at 245.8 ps at a 0.5 ps step and
       268.7 ps at 0.03 ps against about 277 ps for the transistor latch, and at 1 and 2 ps its
       runs at ±0.1 ps were no mirror images, so no bracket formed (plain ngspice probes of
       2026-12-21, tt_027C_1v80).
     - high
     - Each cross term is the current of the 1 fF capacitor on the other node's copy, scaled by
       its table, as the self terms are; the latch then settled at 271 to 272 ps from a 0.125 ps
       step down in the same probes.
     - - tests/csm_writer.rs::cross_terms_carry_the_coupling_seen_from_each_side (each entry's
         charge within 1 %)
       - run: "Model latch notes", Figures
   * - u7
     - Inputs asserted again at once after a trial stop ngspice with "Timestep too small" once the
       cross terms are capacitor currents: a step of an input is an infinite current on its copy.
     - high
     - After each trial both inputs go back to active by the edge's half cosine.
     - - tests/model_latch.rs::a_trial_after_either_winner_starts_from_the_dc_point
   * - u8
     - The Miller fault's patch scales the cross terms of the inv_1 twin's model alone (row 5
       keeps the fault's rebuild to one cell), and no latch holds inv_1, so a second entry of the
       same patch under the model latch's worst-share row would change no model latch and not be
       caught. With the cross terms of nor2_1 scaled by 1000 instead, the NOR model latch stopped
       with "Timestep too small" 3.7 ps into its first run (plain ngspice, tt_027C_1v80, the
       ddt() form), which fails the copy's build, and a crash is no catch.
     - medium
     - The worst-share row gets its own planted fault, model-latch-feedback-a: the writer wires
       the NOR model latch with each gate's feedback on A. The Miller entry stands in
       signoff/pending as plan:fault:miller-model-latch.
     - - signoff fault model-latch-feedback-a (spec:model_latch_worst_share)
       - signoff/pending: plan:fault:miller-model-latch
   * - u9
     - The buffered NOR latch built from the models resolved 6.17 % fast at ss_n40C_1v60 and
       6.22 % slow at tt_n40C_1v80 (`make signoff` of commit 0e7fd84, stopped in its faults). At
       ss_n40C_1v60 stage 1 (the first inverter) alone in a hybrid latch made it 4 % fast, and its
       100 mV capacitance tables missed the transistor's by up to 15 % between the points near the
       rails, where the common mode spends much of each 330 ps cycle.
     - high
     - An inverter stage's capacitance matrix is taken at 50 mV. With only that stage's tables at
       50 mV the latch's t_p slope came to 715.45 ps against 716.47 ps (plain ngspice probes of
       2026-12-21).
     - - run: "Model latch notes", Figures

Latch pulse widths at max_capacitance
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - p1
     - The width was searched with 0.5 fF on both outputs, yet STA applies it up to
       max_capacitance: at 86.07 fF fermata__srnor_1 stayed unset after 1494 ps.
     - high
     - Searched at the largest load, tried at the first, written the wider.
     - - signoff spec pulse_unset_at_max_capacitance, and its fault pulse-width-first-load
       - src/nldm.rs::tests::the_largest_load_gives_the_width_where_it_passes_at_the_first,
         the_first_load_searches_where_the_largest_width_misses_there,
         the_trial_passes_at_exactly_its_limit, a_first_width_not_above_the_largest_fails
       - tests/pulse_load.rs::a_pulse_at_max_capacitance_agrees_with_a_plain_deck
       - src/pulse_load.rs::tests (the written figures read back, a missing or garbled one, the
         10 and 90 % limits)
       - run: "Latch cell notes", Figures
   * - p2
     - Searched at 1.5 ns alone, the buffered NOR latch's 1586 ps stayed unset under a 10 ps edge
       with max_capacitance on both outputs at ss_027C_1v60 (the issue's runs).
     - high
     - Searched at the grid's fastest and slowest slews, the wider written; the bench runs both.
     - - src/steps/nldm.rs::tests::the_widest_search_of_each_input_is_written
       - src/pulse_load.rs::tests::each_input_gives_its_width_at_its_slew_and_its_arcs_ends_with_both_loads
       - signoff spec pulse_unset_at_max_capacitance at every corner

Timed paths at high fan-out
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - h1
     - inv_1 into 16 inv_4 was 13.20 % fast at tt_027C_1v80: pin capacitance written at the
       middle slew missed the receivers' charge under the slow edge.
     - high
     - Written at the slowest slew; runs past max_transition in OpenSTA and ngspice are not judged.
     - - paths fanout12_inv1 and fanout16_inv1 under signoff's timed_path_error_pct
       - src/paths/mod.rs::tests::a_run_outside_the_limits_is_not_judged,
         outside_the_limits_needs_ngspice_past_the_limit_too, the_path_set_covers_the_design
       - src/paths/sta.rs::tests::violators_are_read_and_a_capacitance_one_fails
       - run: "Timed path notes", Figures
   * - h2
     - inv_1 into 16 inv_4 with 15 outputs open was 10.32 % fast at ff_n40C_1v95: the receivers'
       Miller charge after 50 % was missing from their pin capacitance.
     - high
     - Pin capacitance takes in the charge up to the first output crossing (row h3 gives the rule).
     - - path fanout16_open under signoff's timed_path_class_error_pct
       - src/paths/mod.rs::tests::the_path_set_covers_the_design
       - tests/pincap.rs::inv_4_falling_input_to_its_output_matches_a_plain_run
       - run: "Timed path notes", Figures
   * - h3
     - The endpoint on an inv_1's net into 16 inv_4 read 12.56 % slow (tt_027C_1v80): pin
       capacitance stopped at the receivers' output crossing.
     - high
     - The class of paths that end on a net which drives inputs takes its own bound (row h4).
     - - paths fanout8_net and fanout16_net under signoff's timed_path_class_error_pct
       - src/paths/mod.rs::tests::the_path_set_covers_the_design
       - run: "Timed path notes", Figures
   * - h4
     - The endpoint on an inv_1's net into 8 inv_4 driving loaded wires read 12.89 % slow
       (tt_027C_1v80); the kit's library misses 10 % there too.
     - high
     - Class bound of 20 %; pin capacitance the largest crossing figure.
     - - paths fanout8_net_wire and fanout12_net_wire under signoff's timed_path_class_error_pct,
         and the planted fault pin-cap-largest-of-both under timed_path_error_pct
       - src/paths/mod.rs::tests::the_class_is_the_endpoints_on_nets_that_drive_inputs
       - src/paths/run.rs::tests::the_class_is_judged_apart_from_the_other_paths,
         the_kit_library_reads_as_a_hand_lookup
       - src/nldm.rs::tests::the_written_figure_is_the_largest_crossing_figure_at_its_slew
       - run: "Timed path notes", The class and its bound and Figures

Latch study documents
---------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - d1
     - "Latch study notes" and the README gave each latch's rate without saying that neither
       output carries a load, and a load lowers it.
     - medium
     - Both now say so where the runs and the least rate are given.
     - - "Latch study notes", The runs and the least rate; the README's latch paragraph

Capacitance where the stack sits in use
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - c1
     - With the side input idle the stack sits on a series device's source-drain line, where
       interpolation mixed two branches: nor2_1 missed 2.34-fold (char, tt_027C_1v80, 2026-12-22 15:28 UTC).
     - high
     - In-use check points; capacitance by device group, each line on a grid line.
     - - capacitance_CELL rows at every corner
       - tests/csm_groups.rs::groups_sum_to_the_stage
       - tests/csm_writer.rs::a_device_group_reads_the_stack_less_the_output
       - tests/capcheck.rs::nor2_1_stack_dc_matches_a_plain_operating_point
       - run: "Current-source model notes", Figures
