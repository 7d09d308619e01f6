//! decks/transfer.sp and decks/step.sp on stand-in gates of known G, RC and tau, through the built
//! binary's workers; no kit models are loaded

use fermata_check::cells::{self, Cell};
use fermata_check::charfile::GateFigures;
use fermata_check::ngspice::pool::{Outcome, Pool, PoolJob};
use fermata_check::steps::gate::{self, step_circuit, step_figures, transfer_circuit, Kit};
use std::path::{Path, PathBuf};

struct Tree(PathBuf);

impl Tree {
    /// The stand-in cells and the two deck templates in a folder of their own
    fn new(tag: &str) -> Tree {
        let repo = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
        let root = std::env::temp_dir().join(format!("fermata-gate-{tag}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&root);
        std::fs::create_dir_all(root.join("cells")).unwrap();
        std::fs::create_dir_all(root.join("decks")).unwrap();
        for f in std::fs::read_dir(repo.join("tests/cases/gate/cells")).unwrap() {
            let f = f.unwrap().path();
            std::fs::copy(&f, root.join("cells").join(f.file_name().unwrap())).unwrap();
        }
        for d in ["transfer.sp", "step.sp"] {
            std::fs::copy(repo.join("decks").join(d), root.join("decks").join(d)).unwrap();
        }
        std::fs::write(root.join("header.spice"), "* no device models\n").unwrap();
        Tree(root)
    }

    fn cell(&self, name: &str) -> Cell {
        cells::load_library(&self.0).unwrap().cells.into_iter().find(|c| c.name == name).unwrap()
    }

    fn pool(&self) -> Pool {
        Pool::with_executable(2, &self.0.join("run"), None, PathBuf::from(env!("CARGO_BIN_EXE_fermata-check"))).unwrap()
    }
}

impl Drop for Tree {
    fn drop(&mut self) {
        let _ = std::fs::remove_dir_all(&self.0);
    }
}

const VDD: f64 = 1.8;

fn header(t: &Tree) -> PathBuf {
    t.0.join("header.spice")
}

/// The transfer search on one worker, to its end
fn transfer(t: &Tree, pool: &mut Pool, cell: &Cell) -> Result<gate::TransferGain, String> {
    let h = header(t);
    let circuit = transfer_circuit(&t.0, Kit::Header(&h), cell, &cell.netlist, "tt", VDD, 0.0)?;
    gate::run_transfer(pool, &circuit, VDD, &format!("test/{}/transfer", cell.name), 27.0)
}

fn step(t: &Tree, pool: &mut Pool, cell: &Cell) -> Result<GateFigures, String> {
    let h = header(t);
    let circuit = step_circuit(&t.0, Kit::Header(&h), cell, &cell.netlist, "tt", VDD, 0.0)?;
    let job = gate::step_job(&format!("test/{}/step", cell.name), 27.0, VDD);
    let out = pool.run(vec![PoolJob { circuit, job, cost: 1.0 }]);
    match &out[0] {
        Outcome::Ok { result, .. } => {
            let mut f = GateFigures::default();
            step_figures(&mut f, &result.values)?;
            Ok(f)
        }
        Outcome::Failed(f) => Err(f.error.clone()),
    }
}

// G = 5 and V_m = 4.9/6 V exactly, since the stand-in is linear between the rails
#[test]
fn transfer_finds_the_gain_of_a_linear_gate() {
    let t = Tree::new("linear");
    let mut pool = t.pool();
    let g = transfer(&t, &mut pool, &t.cell("t_linear")).unwrap();
    pool.shutdown();
    assert!((g.g - 5.0).abs() < 1e-4, "{g:?}");
    assert!((g.v_m - 4.9 / 6.0).abs() < 1e-7, "{g:?}");
    assert_eq!(g.rounds, 2);
}

// A first-order lag of 40 ps behind 7 ps of line. The two-point construction gives
// RC = 1.5 ln(0.717/0.368) 40 ps = 40.04 ps and tau = 7 ps + 40 ps - RC = 6.96 ps; the input's 1 ps
// edge moves both by a fraction of a picosecond. A swapped output level or a factor of 2 in RC
// misses by tens of picoseconds.
#[test]
fn step_gives_rc_and_tau_of_a_delayed_lag() {
    let t = Tree::new("rc");
    let mut pool = t.pool();
    let f = step(&t, &mut pool, &t.cell("t_delay_rc")).unwrap();
    pool.shutdown();
    let (rc, tau) = (f.rc.unwrap(), f.tau.unwrap());
    let rc_hand = 1.5 * (0.717f64 / 0.368).ln() * 40e-12;
    let tau_hand = 7e-12 + 40e-12 - rc_hand;
    assert!((rc - rc_hand).abs() < 0.01 * rc_hand, "RC {rc:e} against {rc_hand:e}");
    assert!((tau - tau_hand).abs() < 0.5e-12, "tau {tau:e} against {tau_hand:e}");
    // rise and fall alike
    assert!((f.t63_rise.unwrap() - f.t63_fall.unwrap()).abs() < 0.1e-12, "{f:?}");
}

#[test]
fn a_gate_that_never_moves_fails_both_decks() {
    let t = Tree::new("stuck");
    let mut pool = t.pool();
    let cell = t.cell("t_stuck");
    let e = transfer(&t, &mut pool, &cell).unwrap_err();
    assert!(e.contains("round 0"), "{e}");
    let e = step(&t, &mut pool, &cell).unwrap_err();
    assert!(e.contains("t28_fall") || e.contains("delay"), "{e}");
    pool.shutdown();
}

#[test]
fn a_missing_netlist_or_template_fails() {
    let t = Tree::new("missing");
    let cell = t.cell("t_linear");
    let h = header(&t);
    assert!(transfer_circuit(&t.0, Kit::Header(&h), &cell, Path::new("cells/nothing.spice"), "tt", VDD, 0.0).is_err());
    std::fs::remove_file(t.0.join("decks/step.sp")).unwrap();
    assert!(step_circuit(&t.0, Kit::Header(&h), &cell, &cell.netlist, "tt", VDD, 0.0).unwrap_err().contains("step.sp"));
}

// nor2_1 at tt_027C_1v80 in the step job against the same deck's own .meas in plain ngspice: the
// four times agree within 0.1 ps, so an output level taken from the wrong rail or a swapped edge
// (tens of picoseconds) shows.
#[test]
fn step_times_of_nor2_1_match_plain_ngspice() {
    let repo = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    std::env::set_var("PDK_ROOT", std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into()));
    let su = fermata_check::char::Setup::read(&repo).unwrap();
    let cell = su.cell("sky130_fd_sc_hd__nor2_1").unwrap();
    let work = std::env::temp_dir().join(format!("fermata-gate-nor2-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&work);
    std::fs::create_dir_all(&work).unwrap();
    let circuit = step_circuit(&repo, Kit::Models { path: &su.models, process: "tt" }, cell, &cell.netlist, "tt", VDD, 0.0).unwrap();
    let job = gate::step_job("test/nor2_1/step", 27.0, VDD);

    let mut pool = Pool::with_executable(1, &work.join("run"), None, PathBuf::from(env!("CARGO_BIN_EXE_fermata-check"))).unwrap();
    let out = pool.run(vec![PoolJob { circuit: circuit.clone(), job: job.clone(), cost: 1.0 }]);
    pool.shutdown();
    let ours = match &out[0] {
        Outcome::Ok { result, .. } => result.values.clone(),
        Outcome::Failed(f) => panic!("{}: {}", f.error, f.log.join("\n")),
    };

    // The same circuit with its own analysis and measures
    let fall_at = gate::RISE_AT + gate::EDGE + gate::HOLD;
    let mut deck: Vec<String> = circuit.lines.iter().filter(|l| l.trim() != ".end").cloned().collect();
    deck.push(".option temp=27".into());
    deck.push(format!(".tran {:e} {:e} 0 {:e}", gate::STEP_TMAX, fall_at + gate::EDGE + gate::HOLD, gate::STEP_TMAX));
    let (l28, l63) = (gate::LEVEL_28 * VDD, gate::LEVEL_63 * VDD);
    deck.push(".meas tran in_rise when v(in)=0.9 rise=1".into());
    deck.push(format!(".meas tran out28_fall when v(out)={} fall=1", VDD - l28));
    deck.push(format!(".meas tran out63_fall when v(out)={} fall=1", VDD - l63));
    deck.push(".meas tran in_fall when v(in)=0.9 fall=1".into());
    deck.push(format!(".meas tran out28_rise when v(out)={l28} rise=1"));
    deck.push(format!(".meas tran out63_rise when v(out)={l63} rise=1"));
    deck.push(".end".into());
    let path = work.join("step_meas.sp");
    std::fs::write(&path, deck.join("\n") + "\n").unwrap();
    let run = std::process::Command::new("ngspice").arg("-b").arg(&path).current_dir(&work).output().expect("ngspice must be on PATH");
    let text = String::from_utf8_lossy(&run.stdout).to_string();
    let meas = |name: &str| -> f64 {
        let line = text.lines().find(|l| l.trim_start().starts_with(name)).unwrap_or_else(|| panic!("{name} missing:\n{text}"));
        line.split('=').nth(1).unwrap().split_whitespace().next().unwrap().parse().unwrap()
    };
    let theirs = [
        ("t28_fall", meas("out28_fall") - meas("in_rise")),
        ("t63_fall", meas("out63_fall") - meas("in_rise")),
        ("t28_rise", meas("out28_rise") - meas("in_fall")),
        ("t63_rise", meas("out63_rise") - meas("in_fall")),
    ];
    for (name, t) in theirs {
        let o = ours[name];
        assert!((o - t).abs() < 0.1e-12, "{name}: step job {o:e} s, plain ngspice {t:e} s");
    }
    std::fs::remove_dir_all(&work).ok();
}
