//! The ngspice layer on small RC circuits, through the built binary's workers

use fermata_check::measure::Edge;
use fermata_check::ngspice::cache::Cache;
use fermata_check::ngspice::job::{Job, Measure};
use fermata_check::ngspice::pool::{Circuit, Outcome, Pool, PoolJob};
use std::path::{Path, PathBuf};

fn exe() -> PathBuf {
    PathBuf::from(env!("CARGO_BIN_EXE_fermata-check"))
}

fn tmp(name: &str) -> PathBuf {
    let d = std::env::temp_dir().join(format!("fermata-sessions-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&d);
    std::fs::create_dir_all(&d).unwrap();
    d
}

/// R(T) = R0 (1 + tc1 (T - 27)) into 1 pF, the resistor included as a cell's netlist is
fn rc_circuit(dir: &Path, name: &str, r0: &str) -> Circuit {
    std::fs::write(dir.join("r.spice"), format!(".subckt rtc a b\nr1 a b {r0} tc1=2e-3\n.ends\n")).unwrap();
    let text = format!(
        "* rc\n.include r.spice\n.param tr=10p\nv1 in 0 PWL(0 0 10p 0 {{10p+tr}} 1)\nx1 in out rtc\nc1 out 0 1p\n\
         bfermata_temp fermata_temp 0 V=temper\nrfermata_temp fermata_temp 0 1\n.save in out fermata_temp\n.end\n"
    );
    Circuit::new(name, &text, dir).unwrap()
}

fn rc_job(id: &str, temp: f64, stop_ns: f64) -> Job {
    Job { trials: None,
        id: id.into(),
        temp,
        alterparams: vec![("tr".into(), 2e-11)],
        alters: vec![],
        analysis: format!("tran 1e-12 {stop_ns}e-9"),
        stop: None,
        sweeps: vec![],
        measures: vec![Measure::Delay {
            name: "d".into(),
            from: "in".into(),
            from_edge: Edge::Rise,
            from_level: 0.5,
            to: "out".into(),
            to_edge: Edge::Rise,
            to_level: 0.5,
            after: 0.0,
        }],
    }
}

fn ok(o: &Outcome) -> (&fermata_check::ngspice::job::JobResult, bool) {
    match o {
        Outcome::Ok { result, cached, .. } => (result, *cached),
        Outcome::Failed(f) => panic!("job {} failed: {} {:?}", f.id, f.error, f.log),
    }
}

/// RC ln 2, the 50 % lag behind a 20 ps ramp much shorter than RC (under 0.1 % off here)
fn hand_delay(temp: f64) -> f64 {
    1e3 * (1.0 + 2e-3 * (temp - 27.0)) * 1e-12 * std::f64::consts::LN_2
}

#[test]
fn a_job_at_125_c_after_a_reset_runs_at_125_c_and_says_so() {
    let d = tmp("reset");
    let c = rc_circuit(&d, "rc", "1k");
    let mut pool = Pool::with_executable(1, &d.join("run"), None, exe()).unwrap();
    // one worker, so each job follows a reset
    let out = pool.run(vec![
        PoolJob { circuit: c.clone(), job: rc_job("at27", 27.0, 10.0), cost: 1.0 },
        PoolJob { circuit: c.clone(), job: rc_job("at125", 125.0, 10.0), cost: 0.5 },
        PoolJob { circuit: c, job: rc_job("at-40", -40.0, 10.0), cost: 0.1 },
    ]);
    for (o, t) in out.iter().zip([27.0, 125.0, -40.0]) {
        let (r, _) = ok(o);
        assert_eq!(r.temp_reported, t, "{}", r.id);
        let dl = r.values["d"];
        assert!((dl - hand_delay(t)).abs() / hand_delay(t) < 0.01, "{}: {dl:e} against {:e}", r.id, hand_delay(t));
    }
    // A run left at 27 C would be 19.6 % off at 125 C, far outside the 1 % margin.
    assert_eq!(pool.stats.loads, 1);
}

/// A source ramps 1.8 V onto an ideal 2 fF capacitor. ngspice counts a source's current into its +
/// node, so the charge delivered on the rising edge is a negative integral.
#[test]
fn charge_over_swing_of_an_ideal_capacitor_is_its_capacitance() {
    use fermata_check::nldm::{pin_cap_from_charge, InEdge};
    let d = tmp("cap");
    let text = "* cap\n.param v0=0 v1=1.8\nvpin_a a 0 PWL(0 {v0} 20p {v0} 120p {v1})\nc1 a 0 2f\n\
                bfermata_temp fermata_temp 0 V=temper\nrfermata_temp fermata_temp 0 1\n.save a i(vpin_a) fermata_temp\n.end\n";
    let c = Circuit::new("cap", text, &d).unwrap();
    let job = |id: &str, v0: f64, v1: f64| Job { trials: None,
        id: id.into(),
        temp: 27.0,
        alterparams: vec![("v0".into(), v0), ("v1".into(), v1)],
        alters: vec![],
        analysis: "tran 1e-12 3e-10".into(),
        stop: None,
        sweeps: vec![],
        measures: vec![Measure::Integral { name: "charge".into(), vec: "i(vpin_a)".into(), t0: 1e-11, t1: None }],
    };
    let mut pool = Pool::with_executable(1, &d.join("run"), None, exe()).unwrap();
    let out = pool.run(vec![
        PoolJob { circuit: c.clone(), job: job("rise", 0.0, 1.8), cost: 1.0 },
        PoolJob { circuit: c, job: job("fall", 1.8, 0.0), cost: 1.0 },
    ]);
    for (o, e) in out.iter().zip([InEdge::Rise, InEdge::Fall]) {
        let (r, _) = ok(o);
        let cap = pin_cap_from_charge(r.values["charge"], e, 1.8).unwrap();
        assert!((cap - 2e-15).abs() < 2e-18, "{}: {cap:e} F against 2 fF", r.id);
        // swapped edge refused
        let other = if e == InEdge::Rise { InEdge::Fall } else { InEdge::Rise };
        assert!(pin_cap_from_charge(r.values["charge"], other, 1.8).is_err());
    }
}

/// The halt lands a thread-dependent few steps after the stop condition, so the integral must end
/// where the condition held to repeat exactly.
#[test]
fn a_charge_up_to_the_stop_condition_repeats_exactly() {
    use fermata_check::ngspice::job::Stop;
    let d = tmp("stop");
    let text = "* rc charge\nvpin_a a 0 PWL(0 0 20p 0 40p 1.8)\nr1 a b 10k\nc1 b 0 10f\n\
                bfermata_temp fermata_temp 0 V=temper\nrfermata_temp fermata_temp 0 1\n.save a b i(vpin_a) fermata_temp\n.end\n";
    let c = Circuit::new("stop", text, &d).unwrap();
    let job = |id: &str| Job { trials: None,
        id: id.into(),
        temp: 27.0,
        alterparams: vec![],
        alters: vec![],
        analysis: "tran 1e-12 1e-8 0 1e-12".into(),
        stop: Some(Stop::on_reach(4e-11, vec![("b".into(), Edge::Rise, 1.782)])),
        sweeps: vec![],
        measures: vec![Measure::Integral { name: "charge".into(), vec: "i(vpin_a)".into(), t0: 1e-11, t1: None }],
    };
    let mut pool = Pool::with_executable(2, &d.join("run"), None, exe()).unwrap();
    let out = pool.run((0..4).map(|k| PoolJob { circuit: c.clone(), job: job(&format!("q{k}")), cost: 1.0 }).collect());
    let q: Vec<f64> = out.iter().map(|o| ok(o).0.values["charge"]).collect();
    assert!(q.iter().all(|x| *x == q[0]), "{q:?}");
    // 99 % of C V when b reaches 1.782 V, so 17.82 fC drawn from the source
    assert!((-q[0] - 1.782e-14).abs() < 0.002e-14, "{:e}", q[0]);
}

#[test]
fn cache_hits_on_the_same_content_misses_on_a_changed_value_and_reruns_a_corrupt_entry() {
    let d = tmp("cache");
    let cache_dir = d.join("cache");
    let a = d.join("a");
    let b = d.join("b");
    std::fs::create_dir_all(&a).unwrap();
    std::fs::create_dir_all(&b).unwrap();
    let ca = rc_circuit(&a, "rc-a", "1k");
    let mut pool = Pool::with_executable(1, &d.join("run"), Some(Cache::new(cache_dir.clone())), exe()).unwrap();
    let first = pool.run(vec![PoolJob { circuit: ca.clone(), job: rc_job("j", 27.0, 10.0), cost: 1.0 }]);
    let (r1, cached1) = ok(&first[0]);
    assert!(!cached1);
    let key = match &first[0] {
        Outcome::Ok { key, .. } => key.clone(),
        _ => unreachable!(),
    };
    // same content, other path
    let cb = rc_circuit(&b, "rc-b", "1k");
    let again = pool.run(vec![PoolJob { circuit: cb, job: rc_job("j2", 27.0, 10.0), cost: 1.0 }]);
    let (r2, cached2) = ok(&again[0]);
    assert!(cached2);
    assert_eq!(r1.values, r2.values);
    // one value changed
    let cc = rc_circuit(&b, "rc-b2", "1.01k");
    let changed = pool.run(vec![PoolJob { circuit: cc, job: rc_job("j3", 27.0, 10.0), cost: 1.0 }]);
    let (r3, cached3) = ok(&changed[0]);
    assert!(!cached3);
    assert!((r3.values["d"] / r1.values["d"] - 1.01).abs() < 1e-3);
    // corrupt entry rerun and rewritten
    let entry = cache_dir.join(&key[..2]).join(format!("{key}.json"));
    std::fs::write(&entry, "{\"id\":\"j\",\"values\":{\"d\":").unwrap();
    let redo = pool.run(vec![PoolJob { circuit: ca, job: rc_job("j4", 27.0, 10.0), cost: 1.0 }]);
    let (r4, cached4) = ok(&redo[0]);
    assert!(!cached4);
    assert_eq!(r4.values, r1.values);
    assert!(serde_json::from_str::<serde_json::Value>(&std::fs::read_to_string(&entry).unwrap()).is_ok());
}

#[test]
fn a_worker_killed_mid_job_fails_that_job_and_the_others_finish() {
    let d = tmp("kill");
    let short = rc_circuit(&d, "short", "1k");
    // Different content gives the long job its own worker, and it would run for hours.
    let long_dir = d.join("long");
    std::fs::create_dir_all(&long_dir).unwrap();
    let long = rc_circuit(&long_dir, "long", "2k");
    let mut long_job = rc_job("long", 27.0, 1e6);
    long_job.analysis = "tran 1e-15 1e-3 0 1e-15".into();
    let run = d.join("run");
    let killer = {
        let run = run.clone();
        std::thread::spawn(move || {
            // kill the worker of job long, polling up to 60 s
            for _ in 0..1200 {
                std::thread::sleep(std::time::Duration::from_millis(50));
                for w in std::fs::read_dir(&run).into_iter().flatten().flatten() {
                    let log = std::fs::read_to_string(w.path().join("worker.log")).unwrap_or_default();
                    if log.contains("loaded long") && log.contains("job long") {
                        std::thread::sleep(std::time::Duration::from_millis(100));
                        let pid = std::fs::read_to_string(w.path().join("worker.pid")).unwrap();
                        let pid: i32 = pid.trim().parse().unwrap();
                        unsafe { libc::kill(pid, libc::SIGKILL) };
                        return true;
                    }
                }
            }
            false
        })
    };
    let mut pool = Pool::with_executable(2, &run, None, exe()).unwrap();
    let mut batch = vec![PoolJob { circuit: long, job: long_job, cost: 100.0 }];
    for k in 0..4 {
        batch.push(PoolJob { circuit: short.clone(), job: rc_job(&format!("short{k}"), 27.0, 10.0), cost: 1.0 });
    }
    let out = pool.run(batch);
    assert!(killer.join().unwrap(), "the long worker was never seen");
    match &out[0] {
        Outcome::Failed(f) => {
            assert!(f.error.contains("worker died"), "{}", f.error);
            // deck kept beside commands and log
            let deck = run.join("failed").join("long.sp");
            assert!(std::fs::read_to_string(&deck).unwrap().contains("x1 in out rtc"));
            assert!(std::fs::read_to_string(run.join("failed").join("long.txt")).unwrap().contains("tran 1e-15 1e-3"));
        }
        Outcome::Ok { .. } => panic!("the killed job has a value"),
    }
    for o in &out[1..] {
        ok(o);
    }
    assert_eq!(pool.stats.worker_deaths, 1);
}
