//! The transistor-level latch study against hand calculations and plain ngspice runs (needs
//! PDK_ROOT and ngspice on PATH)

use fermata_check::char::{run_phase, Setup};
use fermata_check::charfile::RunInfo;
use fermata_check::deck;
use fermata_check::latch::{self as study, RunKind};
use fermata_check::ngspice::job::{Job, Measure};
use fermata_check::ngspice::pool::{Circuit, Outcome, Pool, PoolJob};
use fermata_check::steps::latch::{latch_circuit, pole_circuit, run_job, LatchNodes, LatchStudyStep};
use fermata_check::steps::Ctx;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

const LATCH: &str = "fermata__srnor_1";
const STUDY_WORKERS: usize = 2;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// A fresh folder for one test's runs
fn work_dir(name: &str) -> PathBuf {
    let d = std::env::temp_dir().join(format!("fermata-latch-study-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&d);
    std::fs::create_dir_all(&d).unwrap();
    d
}

fn pool(work: &Path, workers: usize) -> Pool {
    Pool::with_executable(workers, &work.join("run"), None, PathBuf::from(env!("CARGO_BIN_EXE_fermata-check"))).unwrap()
}

/// Each job's values and cache key, in order; a failed job fails the test
fn run_jobs(pool: &mut Pool, circuit: &Circuit, jobs: Vec<Job>) -> Vec<(BTreeMap<String, f64>, String)> {
    let batch = jobs.into_iter().map(|job| PoolJob { circuit: circuit.clone(), job, cost: 1.0 }).collect();
    pool.run(batch)
        .into_iter()
        .map(|o| match o {
            Outcome::Ok { result, key, .. } => (result.values, key),
            Outcome::Failed(f) => panic!("{}: {}\n{}", f.id, f.error, f.log.join("\n")),
        })
        .collect()
}

/// The circuit's deck with a control block in place of its `.end`
fn with_control(circuit: &Circuit, control: &[String]) -> String {
    let end = circuit.lines.iter().rposition(|l| l.trim().eq_ignore_ascii_case(".end")).expect("the deck has no .end");
    let mut lines: Vec<String> = circuit.lines[..end].to_vec();
    lines.push(".control".into());
    lines.extend(control.iter().cloned());
    lines.push(".endc".into());
    lines.push(".end".into());
    lines.join("\n") + "\n"
}

/// Runs `deck` in `work` with the workers' settings and gives the named `meas` results
fn plain_ngspice(work: &Path, deck: &str, names: &[&str]) -> BTreeMap<String, f64> {
    std::fs::write(work.join(".spiceinit"), "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n").unwrap();
    std::fs::write(work.join("plain.sp"), deck).unwrap();
    let run = Command::new("ngspice").arg("-b").arg("plain.sp").current_dir(work).output().expect("ngspice is not on PATH");
    let log = format!("{}\n{}", String::from_utf8_lossy(&run.stdout), String::from_utf8_lossy(&run.stderr));
    assert!(run.status.success(), "ngspice -b plain.sp: {}\n{log}", run.status);
    let mut out = BTreeMap::new();
    for line in log.lines() {
        let Some((name, value)) = line.split_once('=') else { continue };
        let name = name.trim();
        if names.contains(&name) {
            if let Some(v) = value.split_whitespace().next().and_then(|x| x.parse::<f64>().ok()) {
                out.insert(name.to_string(), v);
            }
        }
    }
    for n in names {
        assert!(out.contains_key(*n), "plain ngspice gave no {n}\n{log}");
    }
    out
}

/// The whole study of the NOR latch at one corner on STUDY_WORKERS workers in `work`; a failed run or
/// check fails the test
fn whole_study(corner: &str, work: &Path) -> fermata_check::charfile::LatchStudy {
    let root = root();
    let su = Setup::read(&root).unwrap();
    let corners = su.limits.select(&[corner.to_string()]).unwrap();
    let cells = [su.cell(LATCH).unwrap()];
    let run = RunInfo { command: "test".into(), fermata_build_id: "test".into(), ngspice_version: String::new(), started_utc: String::new() };
    let ctx = Ctx { root: &root, build: work, setup: &su, corners: &corners, cells: &cells, run: &run };
    let mut step = LatchStudyStep::new(&ctx).unwrap();
    let mut pool = pool(work, STUDY_WORKERS);
    let t0 = std::time::Instant::now();
    run_phase(&mut pool, &mut [&mut step]).unwrap();
    pool.shutdown();
    eprintln!("study at {corner}: {:.1} s", t0.elapsed().as_secs_f64());
    let (mut done, failures) = step.finish();
    assert!(failures.is_empty(), "{failures:?}");
    assert_eq!(done.len(), 1);
    let s = done.remove(0).2;
    eprintln!("study: {}", study::summary(&s));
    s
}

#[test]
fn t_p_agrees_with_plain_ngspice_meas() {
    let root = root();
    let su = Setup::read(&root).unwrap();
    let cell = su.cell(LATCH).unwrap();
    let nodes = LatchNodes::of(cell).unwrap();
    let (vdd, temp, delta, tmax) = (1.8, 27.0, 1e-13, 1e-12);
    let circuit = latch_circuit(&root, &su.models, cell, "tt_027C_1v80", "tt", vdd, &[]).unwrap();
    let work = work_dir("t-p");
    let mut pool = pool(&work, 1);
    // V_m is the level of the crossings only
    let job = run_job("srnor tt t_p", temp, vdd, &nodes, vdd / 2.0, delta, tmax, RunKind::Full);
    let (values, key) = run_jobs(&mut pool, &circuit, vec![job]).remove(0);
    pool.shutdown();
    let run = study::read_run(RunKind::Full, delta, nodes.nand, vdd, &values, &key).unwrap();
    // R is released last, so reset wins: Q low, QN high
    assert_eq!((run.q_high, run.resolved), (Some(false), true), "{values:?}");
    let t_p = run.t_p.unwrap();

    let (ts, tr) = study::release_times(delta);
    let end = study::first_input_crossing() + t_p + 1e-9;
    let control = [
        format!("alterparam t_s={ts:e}"),
        format!("alterparam t_r={tr:e}"),
        "reset".into(),
        format!("option temp={temp}"),
        format!("tran {tmax:e} {end:e} 0 {tmax:e}"),
        format!("meas tran tin when v({})={} fall=1", nodes.set, (1.0 - study::REGION_SHARE) * vdd),
        format!("meas tran tout when v({})={} rise=last", nodes.qn, study::REGION_SHARE * vdd),
    ];
    let plain = plain_ngspice(&work, &with_control(&circuit, &control), &["tin", "tout"]);
    let (tin, tout) = (plain["tin"], plain["tout"]);
    eprintln!(
        "t_p: product {:.4} ps, plain ngspice {:.4} ps; input crossing: analytic {:.4} ps, plain ngspice {:.4} ps",
        t_p * 1e12,
        (tout - tin) * 1e12,
        study::first_input_crossing() * 1e12,
        tin * 1e12
    );
    assert!((tin - study::first_input_crossing()).abs() < 0.3e-12, "tin {tin:e} s");
    assert!((t_p - (tout - tin)).abs() <= (0.005 * t_p).max(1e-12), "product {t_p:e} s, plain {:e} s", tout - tin);
    std::fs::remove_dir_all(&work).ok();
}

#[test]
fn frequency_detector_on_a_ring_oscillator() {
    let root = root();
    let su = Setup::read(&root).unwrap();
    let (vdd, temp, start, stop, tmax) = (1.8, 27.0, 1e-9, 4e-9, 1e-12);
    let inv = root.join("cells/sky130_fd_sc_hd__inv_1.spice");
    let text = std::fs::read_to_string(&inv).unwrap();
    // Port order A VGND VNB VPB VPWR Y
    assert!(text.lines().any(|l| l.trim() == ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y"), "{}", inv.display());
    let deck = format!(
        "* three-stage ring of sky130_fd_sc_hd__inv_1, started by n1 held at 0 V in the operating point
.lib \"{models}\" tt
.include \"{inv}\"
vgnd vgnd 0 0
vnb vnb 0 0
vpb vpb 0 {vdd}
vpwr vpwr 0 {vdd}
x1 n1 vgnd vnb vpb vpwr n2 sky130_fd_sc_hd__inv_1
x2 n2 vgnd vnb vpb vpwr n3 sky130_fd_sc_hd__inv_1
x3 n3 vgnd vnb vpb vpwr n1 sky130_fd_sc_hd__inv_1
.ic v(n1)=0
bfermata_temp fermata_temp 0 V=temper
rfermata_temp fermata_temp 0 1
.end
",
        models = su.models.display(),
        inv = inv.display(),
    );
    let circuit = Circuit::new("ring3", &deck, &root).unwrap();
    let (level, hysteresis) = (vdd / 2.0, 0.09);
    let job = Job { trials: None,
        id: "ring3".into(),
        temp,
        alterparams: vec![],
        alters: vec![],
        analysis: format!("tran {tmax:e} {stop:e} 0 {tmax:e}"),
        stop: None,
        measures: vec![
            Measure::Crossings { name: "crossings".into(), vec: "v(n1)".into(), level, hysteresis, after: start },
            Measure::RisingPeriod { name: "period".into(), vec: "v(n1)".into(), level, hysteresis, after: start },
        ],
        sweeps: vec![],
    };
    let work = work_dir("ring");
    let mut pool = pool(&work, 1);
    let (values, _) = run_jobs(&mut pool, &circuit, vec![job]).remove(0);
    pool.shutdown();
    let (crossings, period) = (values["crossings"], values["period"]);

    let control = [
        format!("option temp={temp}"),
        format!("tran {tmax:e} {stop:e} 0 {tmax:e}"),
        format!("meas tran t1 when v(n1)={level} rise=5"),
        format!("meas tran t2 when v(n1)={level} rise=10"),
    ];
    let plain = plain_ngspice(&work, &with_control(&circuit, &control), &["t1", "t2"]);
    let plain_period = (plain["t2"] - plain["t1"]) / 5.0;
    let expected = 2.0 * (stop - start) / plain_period;
    eprintln!(
        "ring: period product {:.3} ps, plain ngspice {:.3} ps; {crossings} crossings in {:.1} ns, {expected:.1} by hand",
        period * 1e12,
        plain_period * 1e12,
        (stop - start) * 1e9
    );
    assert!(((period - plain_period) / plain_period).abs() < 0.01, "product {period:e} s, plain {plain_period:e} s");
    assert!((crossings - expected).abs() <= 2.0, "{crossings} crossings, {expected} by hand");
    std::fs::remove_dir_all(&work).ok();
}

#[test]
fn a_run_that_never_resolves_is_unresolved_at_the_limit() {
    let root = root();
    let su = Setup::read(&root).unwrap();
    let cell = su.cell(LATCH).unwrap();
    let nodes = LatchNodes::of(cell).unwrap();
    let (vdd, temp, delta, tmax) = (1.8, 27.0, 1e-15, 1e-12);
    let circuit = latch_circuit(&root, &su.models, cell, "tt_027C_1v80", "tt", vdd, &[]).unwrap();
    // 100 ps after the release: the latch cannot have split by then
    let end = study::RELEASE + 100e-12;
    let jobs: Vec<Job> = [RunKind::Call, RunKind::Full]
        .into_iter()
        .map(|kind| {
            let mut j = run_job(&format!("srnor tt short {kind:?}"), temp, vdd, &nodes, vdd / 2.0, delta, tmax, kind);
            j.analysis = format!("tran {tmax:e} {end:e} 0 {tmax:e}");
            j
        })
        .collect();
    let work = work_dir("unresolved");
    let mut pool = pool(&work, 1);
    let out = run_jobs(&mut pool, &circuit, jobs);
    pool.shutdown();
    for ((values, key), kind) in out.iter().zip([RunKind::Call, RunKind::Full]) {
        eprintln!("{kind:?} run to {:.0} ps: {values:?}", end * 1e12);
        assert_eq!(values.get("stop_met"), Some(&0.0), "{kind:?}: {values:?}");
        assert!((values["q_end"] - values["qn_end"]).abs() < study::SPLIT, "{kind:?}: {values:?}");
        let run = study::read_run(kind, delta, nodes.nand, vdd, values, key).unwrap();
        assert_eq!((run.q_high, run.resolved, run.t_p), (None, false, None), "{kind:?}: {run:?}");
    }
    std::fs::remove_dir_all(&work).ok();
}

#[test]
fn a_garbled_or_missing_deck_fails() {
    let root = root();
    let su = Setup::read(&root).unwrap();
    // The netlist made absolute, so that a root of its own holds only decks
    let mut cell = su.cell(LATCH).unwrap().clone();
    cell.netlist = root.join(&cell.netlist);
    let work = work_dir("garbled");
    let vdd = 1.8;
    let template = std::fs::read_to_string(root.join("decks/latch.sp")).unwrap();

    let missing = work.join("missing");
    std::fs::create_dir_all(&missing).unwrap();
    let e = deck::read_template(&missing, "latch.sp").unwrap_err();
    assert!(e.contains("latch.sp"), "{e}");
    let e = latch_circuit(&missing, &su.models, &cell, "tt_027C_1v80", "tt", vdd, &[]).unwrap_err();
    assert!(e.contains("decks/latch.sp"), "{e}");

    let unknown = work.join("unknown");
    std::fs::create_dir_all(unknown.join("decks")).unwrap();
    std::fs::write(unknown.join("decks/latch.sp"), template.replace(".end\n", "* {{nosuch}}\n.end\n")).unwrap();
    let e = latch_circuit(&unknown, &su.models, &cell, "tt_027C_1v80", "tt", vdd, &[]).unwrap_err();
    assert!(e.contains("nosuch"), "{e}");

    // Fills, since {{cell}} is still in the title, but the instance has no subcircuit
    let broken = work.join("broken");
    std::fs::create_dir_all(broken.join("decks")).unwrap();
    let line = "x1 {{ports}} {{cell}}";
    assert!(template.contains(line));
    std::fs::write(broken.join("decks/latch.sp"), template.replace(line, "x1 {{ports}}")).unwrap();
    let circuit = latch_circuit(&broken, &su.models, &cell, "tt_027C_1v80", "tt", vdd, &[]).unwrap();
    let nodes = LatchNodes::of(&cell).unwrap();
    let job = run_job("srnor broken", 27.0, vdd, &nodes, vdd / 2.0, -study::NOMINAL_DELTA, 2e-12, RunKind::Call);
    let mut pool = pool(&work, 1);
    let out = pool.run(vec![PoolJob { circuit, job, cost: 1.0 }]);
    pool.shutdown();
    match &out[0] {
        Outcome::Failed(f) => eprintln!("the broken deck fails: {}", f.error),
        Outcome::Ok { result, .. } => panic!("the broken deck gave a result: {:?}", result.values),
    }

    // Loads: on an input, of 0 F, and one that is allowed
    let e = latch_circuit(&root, &su.models, &cell, "tt_027C_1v80", "tt", vdd, &[("S", 1e-15)]).unwrap_err();
    assert!(e.contains("no output"), "{e}");
    let e = latch_circuit(&root, &su.models, &cell, "tt_027C_1v80", "tt", vdd, &[("QN", 0.0)]).unwrap_err();
    assert!(e.contains("load of 0e0 F"), "{e}");
    let c = latch_circuit(&root, &su.models, &cell, "tt_027C_1v80", "tt", vdd, &[("QN", 1e-15)]).unwrap();
    assert!(c.lines.iter().any(|l| l.starts_with("cl_qn qn 0 ")), "{:?}", c.lines);
    std::fs::remove_dir_all(&work).ok();
}

#[test]
fn the_symmetric_nor_latch_at_tt_has_delta0_at_zero_at_every_step() {
    let work = work_dir("study");
    let s = whole_study("tt_027C_1v80", &work);

    // Every check is made before any fails, so that one run shows them all
    let mut missed: Vec<String> = vec![];
    // Halved from 2 ps until τ_m converges, at most down to 0.25 ps
    let tmaxes: Vec<f64> = s.halvings.iter().map(|h| h.tmax).collect();
    let due: Vec<f64> = (0..tmaxes.len()).map(|i| study::FIRST_TMAX / 2f64.powi(i as i32)).collect();
    if tmaxes.len() < 2 || tmaxes.len() > 1 + study::MAX_HALVINGS || tmaxes != due {
        missed.push(format!("halvings at {tmaxes:?} s"));
    }
    for h in &s.halvings {
        eprintln!("halving at {:e} s: delta0 {:?} s, bracket {:?} s", h.tmax, h.delta0, h.bracket);
        match h.delta0 {
            Some(d) if d.abs() <= 1e-18 => {}
            d => missed.push(format!("halving at {:e} s: delta0 {d:?} s", h.tmax)),
        }
    }
    match s.tau_m {
        Some(t) if (25e-12..=40e-12).contains(&t) => {}
        t => missed.push(format!("tau_m {t:?} s")),
    }
    match s.t_pn {
        [Some(a), Some(b)] if (a - b).abs() <= 0.01e-12 => {}
        t => missed.push(format!("t_pn {t:?} s")),
    }
    if (s.oscillates, s.frequency, s.converged) != (Some(false), None, true) {
        missed.push(format!("oscillates {:?}, frequency {:?}, converged {}", s.oscillates, s.frequency, s.converged));
    }
    if let Some(e) = &s.failure {
        missed.push(format!("study failure: {e}"));
    }
    if !s.other_flips.is_empty() || !s.flip_left_out.is_empty() {
        missed.push(format!("other flips {:?}, points left out {:?}", s.other_flips, s.flip_left_out));
    }
    match s.pole.as_ref().and_then(|p| p.difference_pct) {
        Some(d) if d.abs() <= 2.0 => {}
        d => missed.push(format!("tau_m against 1/lambda: {d:?} %")),
    }

    // τ by hand from two points of the last halving
    let last = s.halvings.last().unwrap();
    let t_p = |k: i32| last.points.iter().find(|p| p.side == 1 && p.exponent == k).and_then(|p| p.run.t_p).unwrap_or_else(|| panic!("no t_p at 1e-{k} s"));
    let by_hand = (t_p(16) - t_p(14)) / 100f64.ln();
    let tau = s.tau_m.unwrap_or(f64::NAN);
    eprintln!("tau_m: study {:.3} ps, by hand {:.3} ps", tau * 1e12, by_hand * 1e12);
    if !(((tau - by_hand) / by_hand).abs() < 0.05) {
        let points: Vec<String> = study::OFFSET_EXPONENTS.iter().map(|k| format!("1e-{k} s: {:.3} ps", t_p(*k) * 1e12)).collect();
        missed.push(format!("tau_m: study {tau:e} s, by hand {by_hand:e} s; t_p above delta0 at {}", points.join(", ")));
    }
    assert!(missed.is_empty(), "{}", missed.join("\n"));
    std::fs::remove_dir_all(&work).ok();
}

// Q high below -3.8 ps and between 0 and +3.8 ps: at ss_n40C_1v60 the winner is not monotonic in δ.
#[test]
fn the_nor_latch_at_ss_n40c_flips_three_times() {
    let root = root();
    let su = Setup::read(&root).unwrap();
    let cell = su.cell(LATCH).unwrap();
    let nodes = LatchNodes::of(cell).unwrap();
    let (vdd, temp, tmax, v_m) = (1.6, -40.0, 0.5e-12, 0.667);
    let circuit = latch_circuit(&root, &su.models, cell, "ss_n40C_1v60", "ss", vdd, &[]).unwrap();
    let deltas = [-6e-12, -1.5e-12, 1.5e-12, 6e-12];
    let jobs = deltas.iter().map(|d| run_job(&format!("srnor ss {d:e}"), temp, vdd, &nodes, v_m, *d, tmax, RunKind::Call)).collect();
    let work = work_dir("ss");
    let mut pool = pool(&work, 1);
    let out = run_jobs(&mut pool, &circuit, jobs);
    pool.shutdown();
    let called: Vec<Option<bool>> = out.iter().zip(deltas).map(|((values, key), d)| study::read_run(RunKind::Call, d, nodes.nand, vdd, values, key).unwrap().q_high).collect();
    eprintln!("ss_n40C_1v60: Q high at {deltas:?} s: {called:?}");
    assert_eq!(called, [Some(true), Some(false), Some(true), Some(false)]);
    std::fs::remove_dir_all(&work).ok();
}

/// Plain ngspice's pz on the pole circuit at `v_m`: the largest positive real pole (1/s) and the
/// operating point
fn plain_pole(work: &Path, circuit: &Circuit, v_m: f64, q: &str, qn: &str) -> (f64, f64, f64) {
    let control = [format!("alterparam v_m={v_m:e}"), "reset".into(), "op".into(), format!("print v({q}) v({qn})"), format!("pz {q} 0 {qn} 0 cur pol"), "print all".into()];
    std::fs::write(work.join(".spiceinit"), "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n").unwrap();
    let mut lines = control.to_vec();
    lines.insert(2, "option temp=27".into());
    std::fs::write(work.join("pole.sp"), with_control(circuit, &lines)).unwrap();
    let run = Command::new("ngspice").arg("-b").arg("pole.sp").current_dir(work).output().expect("ngspice is not on PATH");
    let log = format!("{}\n{}", String::from_utf8_lossy(&run.stdout), String::from_utf8_lossy(&run.stderr));
    assert!(run.status.success(), "{log}");
    let value = |name: &str| -> f64 {
        let line = log.lines().find(|l| l.trim_start().to_ascii_lowercase().starts_with(&format!("{name} ="))).unwrap_or_else(|| panic!("no {name}\n{log}"));
        line.split('=').nth(1).unwrap().trim().split(',').next().unwrap().trim().parse().unwrap()
    };
    let mut lambda = f64::NEG_INFINITY;
    for line in log.lines().filter(|l| l.trim_start().starts_with("pole(")) {
        let parts: Vec<f64> = line.split('=').nth(1).unwrap().split(',').map(|x| x.trim().parse().unwrap()).collect();
        if parts[1] == 0.0 && parts[0] > lambda {
            lambda = parts[0];
        }
    }
    (lambda, value(&format!("v({q})")), value(&format!("v({qn})")))
}

// The NOR latch at ff_027C_1v95 closed on a flip 0.45 ps from the centre when it bisected from
// ±200 ps. From ±0.1 ps the study closes on the centre, and its τ_m and its pole both agree with
// plain ngspice's pz on the same deck (1/λ 14.68 ps).
#[test]
fn the_nor_latch_at_ff_027c_closes_on_the_centre_and_its_pole() {
    let work = work_dir("ff027");
    let s = whole_study("ff_027C_1v95", &work);
    let pole = s.pole.clone().expect("no pole figures");

    let root = root();
    let su = Setup::read(&root).unwrap();
    let c = su.limits.select(&["ff_027C_1v95".to_string()]).unwrap().remove(0);
    let cell = su.cell(LATCH).unwrap();
    let circuit = pole_circuit(&root, &su.models, cell, &c.name, &c.process, c.vdd).unwrap();
    let nodes = LatchNodes::of(cell).unwrap();
    let (lambda, v_q, v_qn) = plain_pole(&work, &circuit, s.v_m.unwrap(), &nodes.q, &nodes.qn);
    eprintln!("plain pz: lambda {lambda:e} per s (1/lambda {:.3} ps), V_Q {v_q} V, V_QN {v_qn} V; the pool's {:?}", 1e12 / lambda, pole.lambda);

    let mut missed = vec![];
    if !s.delta0.is_some_and(|d| d.abs() < 0.01e-12) {
        missed.push(format!("delta0 {:?} s is not the centre", s.delta0));
    }
    if !pole.lambda.is_some_and(|l| ((l - lambda) / lambda).abs() < 1e-3) {
        missed.push(format!("the pool's lambda {:?} against plain pz {lambda:e}", pole.lambda));
    }
    if !((v_q - pole.v_q).abs() < 1e-6 && (v_qn - pole.v_qn).abs() < 1e-6) {
        missed.push(format!("operating point {} {} against plain {v_q} {v_qn}", pole.v_q, pole.v_qn));
    }
    match s.tau_m {
        Some(t) if ((t * lambda) - 1.0).abs() <= 0.02 => {}
        t => missed.push(format!("tau_m {t:?} s against 1/lambda {:e} s from plain pz", 1.0 / lambda)),
    }
    if s.failure.is_some() {
        missed.push(format!("study failure: {:?}", s.failure));
    }
    assert!(missed.is_empty(), "{}", missed.join("\n"));
    std::fs::remove_dir_all(&work).ok();
}
