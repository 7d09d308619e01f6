//! The model latch's runs against plain ngspice and against runs after either winner, on the
//! models that `make` wrote. They need build/csm and run in `make check` after the build
//! (`cargo test --test model_latch -- --ignored`); a model that is missing fails them.

use fermata_check::cells::load_library;
use fermata_check::corners::Locked;
use fermata_check::latch::{self as study, RunKind};
use fermata_check::ngspice::job::Job;
use fermata_check::ngspice::pool::{Circuit, Outcome, Pool, PoolJob};
use fermata_check::steps::latch::{model_latch_circuit, run_job, LatchNodes};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

const LATCH: &str = "fermata__srnor_1";
const CORNER: &str = "tt_027C_1v80";
const TMAX: f64 = 1e-12;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn csm_root() -> PathBuf {
    root().join("build/csm")
}

fn work_dir(name: &str) -> PathBuf {
    let d = std::env::temp_dir().join(format!("fermata-model-latch-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&d);
    std::fs::create_dir_all(&d).unwrap();
    d
}

/// The model latch that char wrote at CORNER, in decks/latch.sp, with its nodes, VDD, temperature
/// and the transistor latch's V_m from the same run
fn circuit() -> (Circuit, LatchNodes, f64, f64, f64) {
    let lib = load_library(&root()).unwrap();
    let cell = lib.cells.iter().find(|c| c.name == LATCH).unwrap();
    let corner = Locked::read(&root()).unwrap().select(&[CORNER.to_string()]).unwrap().remove(0);
    let netlist = csm_root().join(CORNER).join(format!("{LATCH}.sp"));
    assert!(netlist.is_file(), "{} is missing: make writes it", netlist.display());
    let ch: fermata_check::charfile::CellChar = serde_json::from_str(&std::fs::read_to_string(root().join(format!("build/char/{CORNER}/{LATCH}.json"))).unwrap()).unwrap();
    let v_m = ch.latch.and_then(|s| s.v_m).expect("the transistor latch's study has V_m");
    let c = model_latch_circuit(&root(), cell, CORNER, corner.vdd, &netlist, &fermata_check::playback::model_name(LATCH), &csm_root()).unwrap();
    (c, LatchNodes::of(cell).unwrap(), corner.vdd, corner.temp, v_m)
}

fn pool(work: &Path, workers: usize) -> Pool {
    let mut p = Pool::with_executable(workers, &work.join("run"), None, PathBuf::from(env!("CARGO_BIN_EXE_fermata-check"))).unwrap();
    p.set_input_dir(&csm_root().canonicalize().unwrap());
    p
}

fn runs(pool: &mut Pool, circuit: &Circuit, jobs: Vec<Job>, n: &LatchNodes, vdd: f64) -> Vec<fermata_check::charfile::LatchRun> {
    let kinds: Vec<(f64, RunKind)> = jobs.iter().map(|j| (j.alterparams[1].1 - j.alterparams[0].1, if j.measures.len() > 2 { RunKind::Full } else { RunKind::Call })).collect();
    let batch = jobs.into_iter().map(|job| PoolJob { circuit: circuit.clone(), job, cost: 1.0 }).collect();
    pool.run(batch)
        .into_iter()
        .zip(kinds)
        .map(|(o, (delta, kind))| match o {
            Outcome::Ok { result, key, .. } => study::read_run(kind, delta, n.nand, vdd, &result.values, &key).unwrap(),
            Outcome::Failed(f) => panic!("{}: {}\n{}", f.id, f.error, f.log.join("\n")),
        })
        .collect()
}

// A run at one δ after a run that Q won and after one that QN won, on one worker, against the same
// run first: every run starts from the DC point with both inputs active, so the winner and t_p
// agree within 0.1 % (design review E4)
#[test]
#[ignore = "needs build/csm from make; make check runs it after the build"]
fn a_run_after_either_winner_starts_from_the_dc_point() {
    let work = work_dir("e4");
    let (c, n, vdd, temp, v_m) = circuit();
    let delta = 1e-15;
    let job = |id: &str, d: f64| run_job(id, temp, vdd, &n, v_m, d, TMAX, RunKind::Full);
    let mut p = pool(&work, 1);
    let out = runs(&mut p, &c, vec![job("dc", delta), job("minus", -study::START_DELTA), job("after-minus", delta), job("plus", study::START_DELTA), job("after-plus", delta)], &n, vdd);
    p.shutdown();
    assert_ne!(out[1].q_high, out[3].q_high, "the runs at -0.1 and +0.1 ps must leave different winners: {:?} {:?}", out[1], out[3]);
    let t = out[0].t_p.expect("the run from the DC point resolves");
    for after in [&out[2], &out[4]] {
        assert_eq!(after.q_high, out[0].q_high, "{after:?} against {:?}", out[0]);
        let share = (after.t_p.unwrap() - t).abs() / t;
        assert!(share < 1e-3, "t_p {:e} s after a winner against {t:e} s first, {:.4} %", after.t_p.unwrap(), 100.0 * share);
    }
}

/// Runs `deck` in `work` with the workers' settings and gives the named `meas` results
fn plain_ngspice(work: &Path, deck: &str, names: &[&str]) -> BTreeMap<String, f64> {
    std::fs::write(work.join(".spiceinit"), "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n").unwrap();
    std::fs::write(work.join("plain.sp"), deck).unwrap();
    let run = Command::new("ngspice").arg("-b").arg("plain.sp").current_dir(work).env("NGSPICE_INPUT_DIR", csm_root()).output().expect("ngspice is not on PATH");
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
    let (c, n, vdd, temp, v_m) = circuit();
    let delta = 1e-12;
    let mut p = pool(&work, 1);
    let run = runs(&mut p, &c, vec![run_job("one", temp, vdd, &n, v_m, delta, TMAX, RunKind::Full)], &n, vdd).remove(0);
    p.shutdown();
    let t_p = run.t_p.expect("the run resolves");
    // δ > 0: S falls first, and QN (NOR latch: the output that rises) is the one that moves
    let (ts, tr) = study::release_times(delta);
    let end = c.lines.iter().rposition(|l| l.trim().eq_ignore_ascii_case(".end")).unwrap();
    let mut lines: Vec<String> = c.lines[..end].to_vec();
    lines.extend([
        ".control".to_string(),
        format!("alterparam t_s = {ts:e}"),
        format!("alterparam t_r = {tr:e}"),
        "reset".into(),
        format!("option temp = {temp}"),
        format!("tran {TMAX:e} 3e-9 0 {TMAX:e}"),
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
}
