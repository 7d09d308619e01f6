//! The model latch file of fermata__srnor_1 over a synthetic gate model, in plain ngspice (needs ngspice on PATH)

use fermata_check::cells::load_library;
use fermata_check::csm::grid::Grid;
use fermata_check::csm::{latch_model, writer, CellModel, InputTables, StageModel};
use fermata_check::ngspice::pool::Circuit;
use fermata_check::ngspice::session::is_error_line;
use std::path::{Path, PathBuf};
use std::process::Command;

const VDD: f64 = 1.8;
const CORNER: &str = "tt_027C_1v80";
const LATCH: &str = "fermata__srnor_1";
const GATE: &str = "sky130_fd_sc_hd__nor2_1";

fn axis() -> Vec<f64> {
    (0..=11).map(|i| -0.2 + 0.2 * i as f64).collect()
}

/// A grid over three copies of axis() from a formula, first axis fastest
fn grid(f: impl Fn(f64, f64, f64) -> f64) -> Grid {
    let a = axis();
    let n = a.len();
    let values = (0..n * n * n).map(|k| f(a[k % n], a[k / n % n], a[k / (n * n)])).collect();
    Grid::new(vec![a.clone(), a.clone(), a], values).unwrap()
}

fn grid2(f: impl Fn(f64, f64) -> f64) -> Grid {
    let a = axis();
    let n = a.len();
    let values = (0..n * n).map(|k| f(a[k % n], a[k / n])).collect();
    Grid::new(vec![a.clone(), a], values).unwrap()
}

// Synthetic devices: a switch conductance set by the gate, saturating in the drain voltage
fn pfet(gate: f64) -> f64 {
    0.5 * (1.0 - ((gate - 0.9) / 0.1).tanh()) + 1e-8
}

fn nfet(gate: f64) -> f64 {
    0.5 * (1.0 + ((gate - 0.9) / 0.1).tanh()) + 1e-8
}

fn channel(on: f64, from: f64, to: f64) -> f64 {
    1e-4 * on * ((from - to) / 0.3).tanh()
}

/// The tables of one input, or of the idle stage with `input` None, from the gate levels of A and B
fn tables(input: Option<&str>, levels: impl Fn(f64) -> (f64, f64) + Copy) -> InputTables {
    let stack = move |x: f64, s: f64, y: f64| {
        let (a, b) = levels(x);
        channel(pfet(a), VDD, s) - channel(pfet(b), s, y)
    };
    let output = move |x: f64, s: f64, y: f64| {
        let (a, b) = levels(x);
        channel(pfet(b), s, y) - channel(nfet(a), y, 0.0) - channel(nfet(b), y, 0.0)
    };
    let matrix: &[&[f64]] = &[&[1.2e-15, -0.2e-15, -0.3e-15], &[-0.2e-15, 0.6e-15, -0.1e-15], &[-0.4e-15, -0.1e-15, 1.2e-15]];
    match input {
        Some(pin) => InputTables {
            input: Some(pin.into()),
            nodes: vec![pin.into(), "stack0".into(), "Y".into()],
            currents: vec![("stack0".into(), grid(stack)), ("Y".into(), grid(output))],
            caps: matrix.iter().map(|row| row.iter().map(|&c| grid(|_, _, _| c)).collect()).collect(),
        },
        None => InputTables {
            input: None,
            nodes: vec!["stack0".into(), "Y".into()],
            currents: vec![("stack0".into(), grid2(|s, y| stack(0.0, s, y))), ("Y".into(), grid2(|s, y| output(0.0, s, y)))],
            caps: matrix[1..].iter().map(|row| row[1..].iter().map(|&c| grid2(|_, _| c)).collect()).collect(),
        },
    }
}

/// A NOR2 stage with its series PMOS stack: VDD, pfet(A), stack0, pfet(B), Y
fn gate_model() -> CellModel {
    let stage = StageModel {
        kind: "nor2".into(),
        inputs: vec!["A".into(), "B".into()],
        output: "Y".into(),
        stack: Some("stack0".into()),
        idle: vec![("A".into(), 0.0), ("B".into(), 0.0)],
        per_input: vec![tables(Some("A"), |x| (x, 0.0)), tables(Some("B"), |x| (0.0, x))],
        idle_tables: Some(tables(None, |_| (0.0, 0.0))),
        devices: vec![],
    };
    let ports = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"];
    CellModel { cell: GATE.into(), corner: CORNER.into(), vdd: VDD, ports: ports.iter().map(|s| s.to_string()).collect(), stages: vec![stage] }
}

struct Scratch(PathBuf);

impl Scratch {
    fn new() -> Scratch {
        let dir = std::env::temp_dir().join(format!("fermata-model-latch-file-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&dir);
        for sub in ["deck", "elsewhere"] {
            std::fs::create_dir_all(dir.join(sub)).unwrap();
        }
        Scratch(dir)
    }

    fn root(&self) -> PathBuf {
        self.0.join("csm")
    }
}

impl Drop for Scratch {
    fn drop(&mut self) {
        let _ = std::fs::remove_dir_all(&self.0);
    }
}

/// ngspice's output lines for a deck run from a folder that is neither the deck's nor the CSM root
fn ngspice(scratch: &Scratch, deck: &Path) -> Vec<String> {
    let out = Command::new("ngspice")
        .arg("-b")
        .arg(deck)
        .env("NGSPICE_INPUT_DIR", scratch.root())
        .current_dir(scratch.0.join("elsewhere"))
        .output()
        .expect("ngspice must be on PATH");
    let log = format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr));
    log.lines().map(String::from).collect()
}

fn value(log: &[String], name: &str) -> f64 {
    let line = log.iter().find(|l| l.trim_start().starts_with(&format!("{name} = "))).unwrap_or_else(|| panic!("no {name} in {log:?}"));
    line.split_once(" = ").unwrap().1.trim().parse().unwrap()
}

#[test]
fn model_latch_runs_in_ngspice_and_fails_on_broken_tables() {
    let scratch = Scratch::new();
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let library = load_library(root).unwrap();
    let cell = |name: &str| library.cells.iter().find(|c| c.name == name).unwrap().clone();
    let (latch, gate) = (cell(LATCH), cell(GATE));
    assert_eq!(latch.latch.as_ref().unwrap().gate, GATE);
    writer::write(&gate_model(), &scratch.root(), &["generated by a test".into()]).unwrap();
    let written = latch_model::write(&latch, &gate, CORNER, &scratch.root(), &["generated by a test".into()]).unwrap();
    assert_eq!(written.state_nodes, ["q", "qn", "xq.stack0", "xqn.stack0"]);

    // S set, R clear: Q high, QN low
    let probes: Vec<String> = written.state_nodes.iter().map(|n| if n.contains('.') { format!("v(x1.{n})") } else { format!("v({n})") }).collect();
    let text = format!(
        "model latch\n.include {}\nvdd vpwr 0 1.8\nvs s 0 1.8\nvr r 0 0\nx1 s r 0 0 vpwr vpwr q qn {}\n.control\nop\nprint {}\n.endc\n.end\n",
        written.path.display(),
        written.subckt,
        probes.join(" ")
    );
    let deck = scratch.0.join("deck/run.sp");
    std::fs::write(&deck, &text).unwrap();
    let log = ngspice(&scratch, &deck);
    assert!(!log.iter().any(|l| is_error_line(l)), "{log:#?}");
    assert!(value(&log, "v(q)") > 1.75 && value(&log, "v(qn)") < 0.05, "{log:#?}");
    for probe in &probes {
        assert!((-0.2..=2.0).contains(&value(&log, probe)), "{probe}: {log:#?}");
    }
    assert!(Circuit::with_tables("model latch", &text, &scratch.0.join("deck"), Some(&scratch.root())).is_ok());

    // a missing table, then a short row
    let table = scratch.root().join(CORNER).join(GATE).join("s0_A_i_Y.tbl");
    let kept = std::fs::read_to_string(&table).unwrap();
    std::fs::remove_file(&table).unwrap();
    let log = ngspice(&scratch, &deck);
    assert!(log.iter().any(|l| is_error_line(l) && l.contains("cannot open file")), "{log:#?}");
    assert!(Circuit::with_tables("model latch", &text, &scratch.0.join("deck"), Some(&scratch.root())).is_err());
    let last = kept.lines().last().unwrap();
    let short: Vec<&str> = kept.lines().map(|l| if l == last { l.rsplit_once(' ').unwrap().0 } else { l }).collect();
    std::fs::write(&table, short.join("\n") + "\n").unwrap();
    let log = ngspice(&scratch, &deck);
    assert!(log.iter().any(|l| is_error_line(l) && l.contains("Not enough")), "{log:#?}");

    latch_model::remove(&scratch.root(), CORNER, LATCH).unwrap();
    let e = Circuit::with_tables("model latch", &text, &scratch.0.join("deck"), Some(&scratch.root())).unwrap_err();
    assert!(e.contains(&format!("{LATCH}.sp")), "{e}");
}
