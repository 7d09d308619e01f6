# Review table

Every finding of the design review ("fermata-check: design review") and of the second review of
the plan (the project's issue 4), with the test or run that covers it, or "not built yet" and the
part it waits for. A part not built yet also stands in signoff/pending under its plan: key.

## Design review

| finding | what | covered by |
|---|---|---|
| O1 | the CSM's G had the wrong sign, and one stage's gain for the buffered NOR2 | not built yet: waits for plan:csm and plan:gate-parameters |
| O2 | a stage model without the stack's internal node misses the NOR2 arc from A | not built yet: waits for plan:cell:sky130_fd_sc_hd__nor2_1 and plan:csm |
| O3 | playback hung the transistor cell and the model on one driver and wire | not built yet: waits for plan:playback |
| O4 | oscillation frequency at VDD/2, and gated where it has no value | not built yet: waits for plan:latch-study and plan:model-latch |
| O5 | min_pulse_width on the metastable edge | not built yet: waits for plan:cell:fermata__srnor_1 (its row states the rule) |
| L1 | `reset` throws away `option temp` and `alter` | src/ngspice/job.rs sets the temperature and each alter again after every reset and fails a job whose reported temperature (the `temper` node of every deck template) differs; test tests/sessions.rs `l1_a_job_at_125_c_after_a_reset_runs_at_125_c_and_says_so` (27, 125 and -40 C in one worker through reset, each against the hand RC delay of a resistor with tc1) |
| L2 | the CSM's G sign (with O1) | not built yet: waits for plan:gate-parameters |
| L3 | a failed corner run left old cell files that make merged | src/char.rs deletes a (cell, corner)'s outputs and the corner's manifest before the first job and writes them only when every job passed; test tests/char_outputs.rs `l3_a_cell_whose_jobs_fail_leaves_no_file_to_merge`; the merge's refusals in tests/merge_lib.rs |
| L4 | the cache key missed included files and the tool's build | key: the expanded circuit, commands, temperature, stop condition, measures, ngspice version and library hash, and the hash of the simulation and measurement code (build.rs); tests src/ngspice/cache.rs `expansion_resolves_includes_and_lib_sections_without_paths`, `key_depends_on_every_part`, and tests/sessions.rs `cache_hits_on_the_same_content_misses_on_a_changed_value_and_reruns_a_corrupt_entry` |
| L5 | a left-out gate model still fed its latch's model latch | not built yet: waits for plan:model-latch |
| B1 | a 13 by 13 grid at nine corners cost hours | the kit's 7 by 7 grid, points added only where the between-points check misses; run figures in docs/nldm.md |
| B2 | the (cell, process) worker was a serial critical path | one circuit a (cell, process, fixture kind); groups spread over workers while their work exceeds a load (src/ngspice/pool.rs); run figures in docs/nldm.md |
| B3 | signoff's spec benches would repeat the studies | not built yet: no [[bench]] row exists; waits for plan:playback and plan:model-latch |
| B4 | 50 times faster on every deck cannot be reached | measured on the inverter twins' decks by bench/per_point.sh; figures in bench/README.md |
| B5 | the part bounds did not close the model latch's 5 % gate | not built yet: waits for plan:csm |
| folded in | the CSM grid runs 0.2 V past each rail | not built yet: plan:csm |
| folded in | the tau_m fit uses only points inside the critical input timing, four a side | not built yet: plan:latch-study |
| folded in | make at most 80 core-minutes, signoff with faults at most 20 | make's figures in docs/nldm.md; signoff's in the closing note of issue 2 |
| folded in | the worker logs whether its libngspice has XSPICE | every worker's log (build/run/wN/worker.log) and the pool's first line name the library, its version and XSPICE |

## Second review (issue 4)

Each case was read against the plan and, where a part exists, shown by the shortest run.

| case | what | state |
|---|---|---|
| 1 | a latch's two-gate arcs (S to Q, R to QN) include the discharge of the other output's load, which a table over the measured output's load alone leaves out | not built yet: the rule (the other output's load as Liberty's third axis related_out_total_output_net_capacitance, a point gated with both outputs loaded) stands in the rows plan:cell:fermata__srnor_1, plan:cell:fermata__srnand_1 and plan:cell:fermata__srnor2b_1 |
| 2 | the sum-of-inputs CSM formula gives minus I_0 for a NOR2 with A = B = 1, driving the output below VSS; no gated case has both inputs active | not built yet: the rule (the internal node in every term, I_k(V_k, V_int, V_out) and I_0(V_int, V_out)) stands in plan:csm, and playback cases with both inputs active and switching in plan:playback |
| 3 | signoff checked only the cells that were written, so a cell left out at every corner passed | fixed: signoff/fermata.toml lists every cell that cells/library.toml builds, written or not. Shown on a copy of the build whose tt_027C_1v80 manifest left sky130_fd_sc_hd__inv_4 out: `signoff run signoff/fermata.toml --only liberty` failed `sky130_fd_sc_hd__inv_4/tt_027C_1v80/present` |
| 4 | no timed-path gate: a Liberty writer that halves pin capacitance passes every planned row | still open and listed: plan:timed-paths (OpenSTA on fixed multi-cell paths with fan-out against ngspice on the same netlists, at each corner) |
| 5 | the build id in the cache key makes each planted source fault repeat the whole characterisation | fixed: the build id is the SHA-256 of the simulation and measurement code only (build.rs: the session, worker, job runner and measurements); writers run again on cached results. The planted fault tests/faults/swap_rise_fall.patch rebuilds the binary and reruns `make char lib` in signoff's copy from the copied cache; its figures are in the closing note of issue 2. The CSM fault is to stay on one cell (plan:fault:miller-x1000) |
