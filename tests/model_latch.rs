//! The model latch's trials against plain ngspice and against a run from the DC point, on the
//! models that `make` wrote. They need build/csm and run in `make check` after the build
//! (`cargo test --test model_latch -- --ignored`); a model that is missing fails them.

use fermata_check::cells::load_library;
use fermata_check::corners::Locked;
use fermata_check::latch::{self as study, RunKind};
use fermata_check::ngspice::job::Job;
use fermata_check::ngspice::pool::{Circuit, Outcome, Pool, PoolJob};
use fermata_check::ngspice::trials::{Plan, Program, Record, GAP};
use fermata_check::steps::latch::{holds, model_latch_circuit, LatchNodes, BACK_SOURCE, HOLD_END_SOURCE, RESET_SOURCE, SET_SOURCE, TRIALS_END};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

const LATCH: &str = "fermata__srnor_1";
const CORNER: &str = "tt_027C_1v80";
const TMAX: f64 = 1e-12;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn build() -> PathBuf {
    std::env::var("FERMATA_BUILD").map(PathBuf::from).unwrap_or_else(|_| root().join("build"))
}

fn csm_root() -> PathBuf {
    build().join("csm")
}

fn work_dir(name: &str) -> PathBuf {
    let d = std::env::temp_dir().join(format!("fermata-model-latch-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&d);
    std::fs::create_dir_all(&d).unwrap();
    d
}

/// The model latch at CORNER in decks/latch.sp, with its nodes, state nodes, VDD, temperature and
/// the transistor latch's V_m, from the run that make wrote. The test's own LATCH.sp is written in
/// `work`, beside links to the gate's model and tables, so that build/csm is only read.
fn circuit(work: &Path) -> (Circuit, LatchNodes, Vec<String>, f64, f64, f64) {
    let lib = load_library(&root()).unwrap();
    let cell = lib.cells.iter().find(|c| c.name == LATCH).unwrap();
    let gate = lib.cells.iter().find(|c| c.name == cell.latch.as_ref().unwrap().gate).unwrap();
    let corner = Locked::read(&root()).unwrap().select(&[CORNER.to_string()]).unwrap().remove(0);
    let built = csm_root().join(CORNER).join(format!("{LATCH}.sp"));
    assert!(built.is_file(), "{} is missing: make writes it", built.display());
    let ch: fermata_check::charfile::CellChar = serde_json::from_str(&std::fs::read_to_string(build().join(format!("char/{CORNER}/{LATCH}.json"))).unwrap()).unwrap();
    let v_m = ch.latch.and_then(|s| s.v_m).expect("the transistor latch's study has V_m");
    let tables = work.join("csm");
    std::fs::create_dir_all(tables.join(CORNER)).unwrap();
    for name in [format!("{}.sp", gate.name), gate.name.clone()] {
        std::os::unix::fs::symlink(csm_root().join(CORNER).join(&name), tables.join(CORNER).join(&name)).unwrap();
    }
    let file = fermata_check::csm::latch_model::write(cell, gate, CORNER, &tables, &["the test's copy".to_string()]).unwrap();
    let c = model_latch_circuit(&root(), cell, CORNER, corner.vdd, &file.path, &fermata_check::playback::model_name(LATCH), &file.state_nodes, &tables).unwrap();
    (c, LatchNodes::of(cell).unwrap(), file.state_nodes, corner.vdd, corner.temp, v_m)
}

/// A job of the listed trials in one transient
fn trials(id: &str, temp: f64, n: &LatchNodes, nodes: &[String], vdd: f64, v_m: f64, list: Vec<(f64, RunKind)>) -> Job {
    let plan = Plan {
        program: Program::Runs(list),
        q: n.q.clone(),
        qn: n.qn.clone(),
        nand: n.nand,
        vdd,
        v_m,
        tmax: TMAX,
        holds: holds(nodes),
        set_source: SET_SOURCE.into(),
        reset_source: RESET_SOURCE.into(),
        hold_end_source: HOLD_END_SOURCE.into(),
        back_source: BACK_SOURCE.into(),
    };
    Job { id: id.into(), temp, alterparams: vec![], alters: vec![], analysis: format!("tran {TMAX:e} {TRIALS_END:e} 0 {TMAX:e}"), stop: None, measures: vec![], sweeps: vec![], trials: Some(plan) }
}

fn pool(work: &Path, workers: usize) -> Pool {
    let mut p = Pool::with_executable(workers, &work.join("run"), None, PathBuf::from(env!("CARGO_BIN_EXE_fermata-check"))).unwrap();
    p.set_input_dir(&work.join("csm"));
    p
}

fn runs(pool: &mut Pool, circuit: &Circuit, jobs: Vec<Job>) -> Vec<Vec<fermata_check::charfile::LatchRun>> {
    let batch = jobs.into_iter().map(|job| PoolJob { circuit: circuit.clone(), job, cost: 1.0 }).collect();
    pool.run(batch)
        .into_iter()
        .map(|o| match o {
            Outcome::Ok { result, .. } => match serde_json::from_value::<Record>(result.record.expect("a job of trials gives a record")).unwrap() {
                Record::Runs(r) => r,
                other => panic!("a list of runs gave {other:?}"),
            },
            Outcome::Failed(f) => panic!("{}: {}\n{}", f.id, f.error, f.log.join("\n")),
        })
        .collect()
}

// A trial at one δ after a trial that Q won, and after one that QN won, in one transient, against
// the same run as the first trial of its transient, from the DC point: the same winner and t_p
// within 0.1 %
#[test]
#[ignore = "needs build/csm from make; make check runs it after the build"]
fn a_trial_after_either_winner_starts_from_the_dc_point() {
    let work = work_dir("e4");
    let (c, n, nodes, vdd, temp, v_m) = circuit(&work);
    let delta = 1e-15;
    let full = |d: f64| (d, RunKind::Full);
    let mut p = pool(&work, 3);
    let out = runs(
        &mut p,
        &c,
        vec![
            trials("dc", temp, &n, &nodes, vdd, v_m, vec![full(delta)]),
            trials("after-minus", temp, &n, &nodes, vdd, v_m, vec![full(-study::START_DELTA), full(delta)]),
            trials("after-plus", temp, &n, &nodes, vdd, v_m, vec![full(study::START_DELTA), full(delta)]),
        ],
    );
    p.shutdown();
    let from_dc = &out[0][0];
    assert_ne!(out[1][0].q_high, out[2][0].q_high, "the first trials must leave different winners: {:?} {:?}", out[1][0], out[2][0]);
    let t = from_dc.t_p.expect("the run from the DC point resolves");
    for after in [&out[1][1], &out[2][1]] {
        assert_eq!(after.q_high, from_dc.q_high, "{after:?} against {from_dc:?}");
        let share = (after.t_p.unwrap() - t).abs() / t;
        assert!(share < 1e-3, "t_p {:e} s after a winner against {t:e} s from the DC point, {:.4} %", after.t_p.unwrap(), 100.0 * share);
    }
    eprintln!("t_p {:.4} ps from the DC point, {:.4} and {:.4} ps after the two winners", t * 1e12, out[1][1].t_p.unwrap() * 1e12, out[2][1].t_p.unwrap() * 1e12);
}

/// Runs `deck` in `work` with the workers' settings and gives the named `meas` results
fn plain_ngspice(work: &Path, deck: &str, names: &[&str]) -> BTreeMap<String, f64> {
    std::fs::write(work.join(".spiceinit"), "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n").unwrap();
    std::fs::write(work.join("plain.sp"), deck).unwrap();
    let run = Command::new("ngspice").arg("-b").arg("plain.sp").current_dir(work).env("NGSPICE_INPUT_DIR", work.join("csm")).output().expect("ngspice is not on PATH");
    let log = format!("{}\n{}", String::from_utf8_lossy(&run.stdout), String::from_utf8_lossy(&run.stderr));
    assert!(run.status.success(), "ngspice -b plain.sp: {}\n{log}", run.status);
    let mut out = BTreeMap::new();
    for line in log.lines() {
        let Some((name, value)) = line.split_once('=') else { continue };
        if let (true, Some(v)) = (names.contains(&name.trim()), value.split_whitespace().next().and_then(|x| x.parse::<f64>().ok())) {
            out.insert(name.trim().to_string(), v);
        }
    }
    for n in names {
        assert!(out.contains_key(*n), "plain ngspice gave no {n}\n{log}");
    }
    out
}

// The model latch's t_p at 1 ps from δ = 0 against plain ngspice's own .meas on the written
// LATCH.sp, the same deck run to the same end with the first input's 90 % crossing measured
// rather than taken from the edge's formula
#[test]
#[ignore = "needs build/csm from make; make check runs it after the build"]
fn the_model_latch_t_p_agrees_with_plain_ngspice() {
    let work = work_dir("meas");
    let (c, n, nodes, vdd, temp, v_m) = circuit(&work);
    let delta = 1e-12;
    let mut p = pool(&work, 1);
    let run = runs(&mut p, &c, vec![trials("one", temp, &n, &nodes, vdd, v_m, vec![(delta, RunKind::Full)])]).remove(0).remove(0);
    p.shutdown();
    let t_p = run.t_p.expect("the run resolves");
    // δ > 0: S falls first, and QN (NOR latch: the output that rises) is the one that moves
    let (ts, tr) = study::release_times(delta);
    let end = c.lines.iter().rposition(|l| l.trim().eq_ignore_ascii_case(".end")).unwrap();
    let mut lines: Vec<String> = c.lines[..end].to_vec();
    lines.extend([
        ".control".to_string(),
        format!("alter vfermata_ts dc = {:e}", GAP + ts),
        format!("alter vfermata_tr dc = {:e}", GAP + tr),
        format!("option temp = {temp}"),
        format!("tran {TMAX:e} {:e} 0 {TMAX:e}", GAP + 3e-9),
        format!("meas tran tin when v({})={} fall=1", n.set, 0.1 * vdd),
        format!("meas tran tq when v({})={} rise=last", if run.q_high == Some(true) { &n.q } else { &n.qn }, 0.9 * vdd),
        "let tp = tq - tin".into(),
        "print tp".into(),
        ".endc".into(),
        ".end".into(),
    ]);
    let plain = plain_ngspice(&work, &(lines.join("\n") + "\n"), &["tp"]);
    let share = (plain["tp"] - t_p).abs() / plain["tp"];
    assert!(share < 1e-3, "t_p {t_p:e} s in the study against {:e} s in plain ngspice, {:.4} %", plain["tp"], 100.0 * share);
    eprintln!("t_p {:.4} ps in the trial against {:.4} ps in plain ngspice", t_p * 1e12, plain["tp"] * 1e12);
}
