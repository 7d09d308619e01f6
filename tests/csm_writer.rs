//! Written CSM subcircuits of synthetic stages run in plain ngspice (needs ngspice on PATH)

use fermata_check::csm::grid::Grid;
use fermata_check::csm::xspice::load_error;
use fermata_check::csm::{writer, CellModel, Coordinate, DeviceTables, InputTables, StageModel};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

const VDD: f64 = 1.8;
const PORTS: [&str; 7] = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"];

fn axis(step: f64) -> Vec<f64> {
    let n = (2.2 / step).round() as usize;
    (0..=n).map(|i| -0.2 + step * i as f64).collect()
}

/// A grid over `axes` from a formula, first axis fastest
fn grid(axes: Vec<Vec<f64>>, f: impl Fn(&[f64]) -> f64) -> Grid {
    let mut values = vec![];
    let mut at = vec![0.0; axes.len()];
    let n: usize = axes.iter().map(|a| a.len()).product();
    for flat in 0..n {
        let mut rest = flat;
        for (a, ax) in axes.iter().enumerate() {
            at[a] = ax[rest % ax.len()];
            rest /= ax.len();
        }
        values.push(f(&at));
    }
    Grid::new(axes, values).unwrap()
}

fn constant_caps(axes: &[Vec<f64>], matrix: &[&[f64]]) -> Vec<Vec<Grid>> {
    matrix.iter().map(|row| row.iter().map(|&c| grid(axes.to_vec(), |_| c)).collect()).collect()
}

fn tables(input: Option<&str>, nodes: &[&str], axes: Vec<Vec<f64>>, currents: Vec<(&str, Grid)>, caps: &[&[f64]]) -> InputTables {
    InputTables {
        input: input.map(String::from),
        nodes: nodes.iter().map(|s| s.to_string()).collect(),
        currents: currents.into_iter().map(|(n, g)| (n.to_string(), g)).collect(),
        caps: constant_caps(&axes, caps),
    }
}

// Synthetic devices: a switch conductance set by the gate, saturating in the drain voltage
const LEAK: f64 = 1e-8;

fn pfet_on(gate: f64) -> f64 {
    0.5 * (1.0 - ((gate - 0.9) / 0.1).tanh()) + LEAK
}

fn nfet_on(gate: f64) -> f64 {
    0.5 * (1.0 + ((gate - 0.9) / 0.1).tanh()) + LEAK
}

fn channel(on: f64, from: f64, to: f64) -> f64 {
    1e-4 * on * ((from - to) / 0.3).tanh()
}

/// A one-input stage from `input` to `output` with its current table and constant matrix
fn one_input(input: &str, output: &str, axes: Vec<Vec<f64>>, current: Grid, caps: &[&[f64]]) -> StageModel {
    StageModel {
        kind: "inv".into(),
        inputs: vec![input.into()],
        output: output.into(),
        stack: None,
        idle: vec![],
        per_input: vec![tables(Some(input), &[input, output], axes, vec![(output, current)], caps)],
        idle_tables: None,
        devices: vec![],
    }
}

fn inverter(input: &str, output: &str, step: f64) -> StageModel {
    let axes = vec![axis(step), axis(step)];
    let current = grid(axes.clone(), |v| channel(pfet_on(v[0]), VDD, v[1]) - channel(nfet_on(v[0]), v[1], 0.0));
    one_input(input, output, axes, current, &[&[1.5e-15, -0.5e-15], &[-0.7e-15, 1.7e-15]])
}

fn model(cell: &str, stages: Vec<StageModel>, ports: &[&str]) -> CellModel {
    CellModel { cell: cell.into(), corner: "tt_027C_1v80".into(), vdd: VDD, ports: ports.iter().map(|s| s.to_string()).collect(), stages }
}

struct Scratch(PathBuf);

impl Scratch {
    fn new(name: &str) -> Scratch {
        let dir = std::env::temp_dir().join(format!("fermata-csm-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&dir);
        std::fs::create_dir_all(dir.join("deck")).unwrap();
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

/// Runs a deck in `ngspice -b` from a folder other than the deck's and the CSM root's, and
/// returns its "name = value" lines. A table that did not load, a failed analysis or a non-zero
/// exit is an error.
fn ngspice(scratch: &Scratch, deck: &str) -> Result<BTreeMap<String, f64>, String> {
    let path = scratch.0.join("deck").join("run.sp");
    std::fs::write(&path, deck).unwrap();
    let out = Command::new("ngspice").arg("-b").arg(&path).env("NGSPICE_INPUT_DIR", scratch.root()).current_dir("/").output().expect("ngspice must be on PATH");
    let log = format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr));
    if let Some(line) = load_error(&log) {
        return Err(format!("table load: {line}"));
    }
    let failed = ["Timestep too small", "simulation(s) aborted", "Error", "iteration limit"];
    if let Some(line) = log.lines().find(|l| failed.iter().any(|f| l.contains(f))) {
        return Err(format!("ngspice: {line}"));
    }
    if !out.status.success() {
        return Err(format!("ngspice exit {:?}\n{log}", out.status.code()));
    }
    let mut values = BTreeMap::new();
    for line in log.lines() {
        if let Some((name, value)) = line.split_once(" = ") {
            if let Ok(v) = value.split_whitespace().next().unwrap_or("").parse::<f64>() {
                values.insert(name.trim().to_lowercase(), v);
            }
        }
    }
    Ok(values)
}

fn write(scratch: &Scratch, m: &CellModel) -> PathBuf {
    writer::write(m, &scratch.root(), &["generated by a test".to_string()]).unwrap()
}

#[test]
fn inverter_stage_swings_with_no_load() {
    let scratch = Scratch::new("inv");
    let sp = write(&scratch, &model("syn_inv", vec![inverter("A", "Y", 0.05)], &["A", "VGND", "VNB", "VPB", "VPWR", "Y"]));
    let text = std::fs::read_to_string(&sp).unwrap();
    assert!(text.starts_with("* generated by a test\n* Set NGSPICE_INPUT_DIR to "));
    assert!(text.contains("file=\"tt_027C_1v80/syn_inv/s0_A_i_Y.tbl\""));
    assert!(scratch.root().join("tt_027C_1v80/syn_inv/s0_A_c_Y_A.tbl").is_file());

    let deck = format!(
        "inverter stage, no load\n.include {}\nvdd vpwr 0 1.8\nva a 0 pwl(0 0 100p 0 150p 1.8 500p 1.8 550p 0)\nx1 a 0 0 vpwr vpwr y syn_inv__csm\n.tran 1p 1n\n\
         .meas tran y_start find v(y) at=90p\n.meas tran y_mid find v(y) at=450p\n.meas tran y_end find v(y) at=990p\n\
         .meas tran a_up when v(a)=0.9 rise=1\n.meas tran y_down when v(y)=0.9 fall=1\n.end\n",
        sp.display()
    );
    let v = ngspice(&scratch, &deck).unwrap();
    assert!(v["y_start"] > 1.75, "{v:?}");
    assert!(v["y_mid"] < 0.05, "{v:?}");
    assert!(v["y_end"] > 1.75, "{v:?}");
    assert!(v["y_down"] > v["a_up"] && v["y_down"] < v["a_up"] + 100e-12, "{v:?}");
}

// NOR2 stage with its stack node: VDD -> pfet(A) -> stack -> pfet(B) -> n1, nfets from n1 to ground
fn nor2(step: f64) -> StageModel {
    let ax3 = || vec![axis(step), axis(step), axis(step)];
    let ax2 = || vec![axis(step), axis(step)];
    let pull_down = |a: f64, b: f64, n: f64| channel(nfet_on(a), n, 0.0) + channel(nfet_on(b), n, 0.0);
    let per_input: &[&[f64]] = &[&[1.2e-15, -0.2e-15, -0.3e-15], &[-0.2e-15, 0.6e-15, -0.1e-15], &[-0.4e-15, -0.1e-15, 1.2e-15]];
    let idle: &[&[f64]] = &[&[0.5e-15, -0.1e-15], &[-0.1e-15, 1.0e-15]];
    let a = tables(
        Some("A"),
        &["A", "stack", "n1"],
        ax3(),
        vec![
            ("stack", grid(ax3(), |v| channel(pfet_on(v[0]), VDD, v[1]) - channel(pfet_on(0.0), v[1], v[2]))),
            ("n1", grid(ax3(), |v| channel(pfet_on(0.0), v[1], v[2]) - pull_down(v[0], 0.0, v[2]))),
        ],
        per_input,
    );
    let b = tables(
        Some("B"),
        &["B", "stack", "n1"],
        ax3(),
        vec![
            ("stack", grid(ax3(), |v| channel(pfet_on(0.0), VDD, v[1]) - channel(pfet_on(v[0]), v[1], v[2]))),
            ("n1", grid(ax3(), |v| channel(pfet_on(v[0]), v[1], v[2]) - pull_down(0.0, v[0], v[2]))),
        ],
        per_input,
    );
    let none = tables(
        None,
        &["stack", "n1"],
        ax2(),
        vec![
            ("stack", grid(ax2(), |v| channel(pfet_on(0.0), VDD, v[0]) - channel(pfet_on(0.0), v[0], v[1]))),
            ("n1", grid(ax2(), |v| channel(pfet_on(0.0), v[0], v[1]) - pull_down(0.0, 0.0, v[1]))),
        ],
        idle,
    );
    StageModel {
        kind: "nor2".into(),
        inputs: vec!["A".into(), "B".into()],
        output: "n1".into(),
        stack: Some("stack".into()),
        idle: vec![("A".into(), 0.0), ("B".into(), 0.0)],
        per_input: vec![a, b],
        idle_tables: Some(none),
        devices: vec![],
    }
}

#[test]
fn three_stage_chain_runs_with_no_load_anywhere() {
    let scratch = Scratch::new("chain");
    let m = model("syn_nor2b", vec![nor2(0.1), inverter("n1", "n2", 0.05), inverter("n2", "Y", 0.05)], &PORTS);
    let sp = write(&scratch, &m);
    let text = std::fs::read_to_string(&sp).unwrap();
    assert!(text.contains(".model s0_idle_i_n1 table2d (offset=0 gain=-1e0 "), "{text}");
    assert!(text.contains(".model s0_A_i_n1 table3d (offset=0 gain=1e0 "));

    // A = B = VDD at DC; then B falls, and later A, so the output rises only after A
    let deck = format!(
        "three-stage chain, no load\n.include {}\nvdd vpwr 0 1.8\nva a 0 pwl(0 1.8 400p 1.8 450p 0)\nvb b 0 pwl(0 1.8 100p 1.8 150p 0)\n\
         x1 a b 0 0 vpwr vpwr y syn_nor2b__csm\n.control\nop\nprint v(x1.n1) v(x1.n2) v(y) v(x1.stack)\n\
         tran 1p 1.5n\nmeas tran y_held find v(y) at=390p\nmeas tran y_end find v(y) at=1.49n\nmeas tran n1_end find v(x1.n1) at=1.49n\nmeas tran stack_end find v(x1.stack) at=1.49n\n.endc\n.end\n",
        sp.display()
    );
    let v = ngspice(&scratch, &deck).unwrap();
    assert!(v["v(x1.n1)"].abs() < 0.05 && v["v(x1.n2)"] > 1.75 && v["v(y)"].abs() < 0.05, "{v:?}");
    let stack = v["v(x1.stack)"];
    assert!((-0.2..=2.0).contains(&stack), "{v:?}");
    assert!(v["y_held"] < 0.05 && v["y_end"] > 1.75 && v["n1_end"] > 1.75 && v["stack_end"] > 1.75, "{v:?}");
}

// I_Y = (V_X - V_Y) / R is bilinear, so the tables hold it exactly.
#[test]
fn resistor_stage_gives_the_hand_calculated_voltage() {
    let scratch = Scratch::new("resistor");
    let r = 10e3;
    let axes = vec![axis(0.05), axis(0.05)];
    let stage = one_input("X", "Y", axes.clone(), grid(axes, |v| (v[0] - v[1]) / r), &[&[1e-15, -0.2e-15], &[-0.2e-15, 1e-15]]);
    let sp = write(&scratch, &model("syn_res", vec![stage], &["X", "VGND", "Y"]));
    let deck = format!("resistor stage\n.include {}\nvx x 0 1.3\nvl l 0 0.4\nrl y l 30k\nx1 x 0 y syn_res__csm\n.control\nop\nprint v(y)\n.endc\n.end\n", sp.display());
    let v = ngspice(&scratch, &deck).unwrap();
    let hand = (1.3 / r + 0.4 / 30e3) / (1.0 / r + 1.0 / 30e3);
    assert!((v["v(y)"] - hand).abs() < 1e-6, "{} against {hand}", v["v(y)"]);
}

// Two inputs and no stack node: the idle tables run over the output alone. With I_k the current
// of input k with the other at 0 V, I_1 + I_2 - I_0 = (V_1 - V_Y) / R_1 + (V_2 - V_Y) / R_2.
#[test]
fn two_input_stage_sums_its_inputs_less_the_idle_tables() {
    let scratch = Scratch::new("sum");
    let (r1, r2) = (10e3, 25e3);
    let ax2 = || vec![axis(0.05), axis(0.05)];
    let caps: &[&[f64]] = &[&[1e-15, -0.2e-15], &[-0.2e-15, 1e-15]];
    let stage = StageModel {
        kind: "nor2".into(),
        inputs: vec!["A".into(), "B".into()],
        output: "Y".into(),
        stack: None,
        idle: vec![("A".into(), 0.0), ("B".into(), 0.0)],
        per_input: vec![
            tables(Some("A"), &["A", "Y"], ax2(), vec![("Y", grid(ax2(), |v| (v[0] - v[1]) / r1 - v[1] / r2))], caps),
            tables(Some("B"), &["B", "Y"], ax2(), vec![("Y", grid(ax2(), |v| -v[1] / r1 + (v[0] - v[1]) / r2))], caps),
        ],
        idle_tables: Some(tables(None, &["Y"], vec![axis(0.05)], vec![("Y", grid(vec![axis(0.05)], |v| -v[0] / r1 - v[0] / r2))], &[&[0.5e-15]])),
        devices: vec![],
    };
    let sp = write(&scratch, &model("syn_sum", vec![stage], &["A", "B", "VGND", "Y"]));
    let deck = format!("two inputs\n.include {}\nva a 0 1.3\nvb b 0 0.7\nrl y 0 30k\nx1 a b 0 y syn_sum__csm\n.control\nop\nprint v(y)\n.endc\n.end\n", sp.display());
    let v = ngspice(&scratch, &deck).unwrap();
    let hand = (1.3 / r1 + 0.7 / r2) / (1.0 / r1 + 1.0 / r2 + 1.0 / 30e3);
    assert!((v["v(y)"] - hand).abs() < 1e-6, "{} against {hand}", v["v(y)"]);
}

#[test]
fn missing_or_garbled_table_fails_the_run() {
    let scratch = Scratch::new("broken");
    let m = model("syn_nor2b", vec![nor2(0.2), inverter("n1", "n2", 0.1), inverter("n2", "Y", 0.1)], &PORTS);
    let sp = write(&scratch, &m);
    let deck = format!(
        "broken tables\n.include {}\nvdd vpwr 0 1.8\nva a 0 1.8\nvb b 0 1.8\nx1 a b 0 0 vpwr vpwr y syn_nor2b__csm\n.control\nop\nprint v(y)\n.endc\n.end\n",
        sp.display()
    );
    assert!(ngspice(&scratch, &deck).is_ok());
    let dir = scratch.root().join("tt_027C_1v80/syn_nor2b");

    // a missing 2-axis table, then a short row in a 2-axis and a 3-axis table
    let file = dir.join("s2_n2_i_Y.tbl");
    let kept = std::fs::read_to_string(&file).unwrap();
    std::fs::remove_file(&file).unwrap();
    let e = ngspice(&scratch, &deck).unwrap_err();
    assert!(e.contains("cannot open file tt_027C_1v80/syn_nor2b/s2_n2_i_Y.tbl"), "{e}");
    std::fs::write(&file, &kept).unwrap();

    for name in ["s2_n2_i_Y.tbl", "s0_A_i_stack.tbl"] {
        let file = dir.join(name);
        let kept = std::fs::read_to_string(&file).unwrap();
        let short = kept.lines().map(|l| if l == kept.lines().last().unwrap() { l.rsplit_once(' ').unwrap().0 } else { l }).collect::<Vec<_>>().join("\n");
        std::fs::write(&file, short + "\n").unwrap();
        let e = ngspice(&scratch, &deck).unwrap_err();
        assert!(e.contains("Not enough numbers") || e.contains("Not enough data"), "{name}: {e}");
        std::fs::write(&file, &kept).unwrap();
    }
}

/// The stage of a linear two-node network, C = [[C_g + C_mi, -C_mi], [-C_mo, C_o + C_mo]] with
/// the coupling seen as C_mi from the input and C_mo from the output
fn coupling(cell: &str, c_g: f64, c_mi: f64, c_mo: f64, c_o: f64) -> CellModel {
    let axes = vec![axis(0.05), axis(0.05)];
    let stage = one_input("X", "Y", axes.clone(), grid(axes, |_| 0.0), &[&[c_g + c_mi, -c_mi], &[-c_mo, c_o + c_mo]]);
    model(cell, vec![stage], &["X", "VGND", "Y"])
}

// X ramps by 1 V with Y held, then Y with X held: each source's charge is one matrix entry. Both
// models share one circuit, so their tables of the same name must stay apart.
#[test]
fn cross_terms_carry_the_coupling_seen_from_each_side() {
    let scratch = Scratch::new("cross");
    let (c_g, c_o, c_m_small, c_m_large) = (1e-15, 2e-15, 0.4e-15, 0.7e-15);
    let cases = [("syn_cm", c_m_small, c_m_large), ("syn_cm_swapped", c_m_large, c_m_small)];
    let mut deck = String::from("coupling\n");
    for (k, (cell, c_mi, c_mo)) in cases.iter().enumerate() {
        let sp = write(&scratch, &coupling(cell, c_g, *c_mi, *c_mo, c_o));
        deck += &format!(
            ".include {}\nvx{k} x{k} 0 pwl(0 0 100p 0 200p 1 1n 1)\nvy{k} y{k} 0 pwl(0 0 400p 0 500p 1 1n 1)\nx{k} x{k} 0 y{k} {cell}__csm\n\
             .meas tran qx_on_x{k} integ i(vx{k}) from=50p to=300p\n.meas tran qy_on_x{k} integ i(vy{k}) from=50p to=300p\n\
             .meas tran qx_on_y{k} integ i(vx{k}) from=350p to=600p\n.meas tran qy_on_y{k} integ i(vy{k}) from=350p to=600p\n",
            sp.display()
        );
    }
    deck += ".tran 0.5p 700p\n.end\n";
    let v = ngspice(&scratch, &deck).unwrap();

    // charge into the model is the negative of a source's integrated current
    for (k, (cell, c_mi, c_mo)) in cases.iter().enumerate() {
        let hand = [("qx_on_x", c_g + c_mi), ("qy_on_x", -c_mo), ("qx_on_y", -c_mi), ("qy_on_y", c_o + c_mo)];
        for (name, q) in hand {
            let got = -v[&format!("{name}{k}")];
            assert!(((got - q) / q).abs() < 0.01, "{cell} {name}: {got:e} against {q:e}");
        }
    }
    let (seen, swapped) = (-v["qx_on_y0"], -v["qx_on_y1"]);
    assert!((seen - swapped).abs() > 0.5 * (c_m_large - c_m_small), "{seen:e} {swapped:e}");
}

#[test]
fn rewriting_removes_old_tables_and_keeps_the_cell_apart() {
    let scratch = Scratch::new("rewrite");
    write(&scratch, &model("syn_inv", vec![inverter("A", "Y", 0.1)], &PORTS));
    write(&scratch, &model("syn_nor2b", vec![nor2(0.2), inverter("n1", "n2", 0.1), inverter("n2", "Y", 0.1)], &PORTS));
    let dir = scratch.root().join("tt_027C_1v80/syn_nor2b");
    let stray = dir.join("s5_A_i_Y.tbl");
    std::fs::write(&stray, "old").unwrap();
    let count = |d: &Path| std::fs::read_dir(d).unwrap().count();
    write(&scratch, &model("syn_nor2b", vec![inverter("A", "Y", 0.1)], &PORTS));
    assert!(!stray.exists() && !dir.join("s0_A_i_stack.tbl").exists());
    assert_eq!(count(&dir), 5);
    assert_eq!(count(&scratch.root().join("tt_027C_1v80/syn_inv")), 5);
}

/// nor2's stage with its capacitance in one device group over (B, stack, n1) that reads the stack
/// less n1: C_stack,stack is `below` where the stack lies under n1 and `above` where it lies over
fn nor2_by_group(below: f64, above: f64) -> StageModel {
    let mut stage = nor2(0.1);
    for t in stage.per_input.iter_mut().chain(stage.idle_tables.iter_mut()) {
        t.caps.clear();
    }
    let difference = vec![-2.4, -0.01, 0.01, 2.4];
    let axes = vec![axis(0.1), difference, axis(0.1)];
    let zero = || grid(axes.clone(), |_| 0.0);
    let step = grid(axes.clone(), |v| if v[1] < 0.0 { below } else { above });
    stage.devices = vec![DeviceTables {
        label: "b_stack_n1".into(),
        nodes: vec!["B".into(), "stack".into(), "n1".into()],
        coordinates: vec![Coordinate::Node("B".into()), Coordinate::Difference("stack".into(), "n1".into()), Coordinate::Node("n1".into())],
        caps: vec![vec![zero(), zero(), zero()], vec![zero(), step, zero()], vec![zero(), zero(), zero()]],
    }];
    stage
}

// Both inputs high, so that no channel current swamps the charge. n1 held at 1 V and the stack
// ramped from 0.6 to 0.8 V and back: the charge is the table's below the line, which a table read
// on V_stack alone or on V_n1 - V_stack would not give.
#[test]
fn a_device_group_reads_the_stack_less_the_output() {
    let scratch = Scratch::new("group");
    let (below, above) = (1e-15, 3e-15);
    let sp = write(&scratch, &model("syn_nor2g", vec![nor2_by_group(below, above)], &["A", "B", "VGND", "VNB", "VPB", "VPWR", "n1"]));
    let text = std::fs::read_to_string(&sp).unwrap();
    assert!(text.contains("v(stack,n1)"), "{text}");
    let deck = format!(
        "device group\n.include {}\nvdd vpwr 0 1.8\nva a 0 1.8\nvb b 0 1.8\nvn n1 0 1\nvs s 0 pwl(0 0.6 100p 0.6 300p 0.8 400p 0.8 600p 0.6)\n\
         x1 a b 0 0 vpwr vpwr n1 syn_nor2g__csm\nvprobe s x1.stack 0\n.tran 0.5p 650p\n\
         .meas tran q_up integ i(vs) from=100p to=300p\n.meas tran q_down integ i(vs) from=400p to=600p\n.end\n",
        sp.display()
    );
    let v = ngspice(&scratch, &deck).unwrap();
    let c = -(v["q_up"] - v["q_down"]) / (2.0 * 0.2);
    assert!((c - below).abs() < 0.01 * below, "{c:e} against {below:e}");
}

#[test]
fn models_that_cannot_be_written_fail() {
    let root = std::env::temp_dir().join("fermata-csm-never-written");
    let bad_port = model("syn_inv", vec![inverter("A", "Y", 0.1)], &["A", "Y"]);
    assert!(writer::write(&bad_port, &root, &[]).unwrap_err().contains("VGND"));
    let mut two_drivers = model("syn_inv", vec![inverter("A", "Y", 0.1), inverter("A", "Y", 0.1)], &PORTS);
    assert!(writer::write(&two_drivers, &root, &[]).is_err());
    two_drivers.stages.pop();
    two_drivers.stages[0].per_input[0].caps.pop();
    assert!(writer::write(&two_drivers, &root, &[]).is_err());
    let mut no_idle = model("syn_nor2", vec![nor2(0.2)], &PORTS);
    no_idle.stages[0].idle_tables = None;
    assert!(writer::write(&no_idle, &root, &[]).unwrap_err().contains("idle"));
    let mut wrong_current = model("syn_nor2", vec![nor2(0.2)], &PORTS);
    wrong_current.stages[0].per_input[1].currents[0].0 = "B".into();
    assert!(writer::write(&wrong_current, &root, &[]).is_err());
    let mut stray = model("syn_nor2", vec![nor2_by_group(1e-15, 2e-15)], &PORTS);
    stray.stages[0].devices[0].nodes[2] = "Y".into();
    assert!(writer::write(&stray, &root, &[]).unwrap_err().contains("device group"));
    let mut short = model("syn_nor2", vec![nor2_by_group(1e-15, 2e-15)], &PORTS);
    short.stages[0].devices[0].caps[1].pop();
    assert!(writer::write(&short, &root, &[]).unwrap_err().contains("device group"));
    let mut both = model("syn_nor2", vec![nor2_by_group(1e-15, 2e-15)], &PORTS);
    both.stages[0].per_input[0].caps = nor2(0.1).per_input[0].caps.clone();
    assert!(writer::write(&both, &root, &[]).is_err());
    assert!(!root.exists());
}
