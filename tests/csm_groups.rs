//! The device groups of the stacked stages against the whole stage (needs PDK_ROOT): at a bias off
//! every line, the groups' admittances at 1 MHz sum to the stage's own in every entry.

use fermata_check::cells::load_library;
use fermata_check::char::{models_path, pdk_root};
use fermata_check::csm::devices::device_groups;
use fermata_check::csm::stages::StageKind;
use fermata_check::ngspice::job::{Job, Measure, Sweep};
use fermata_check::ngspice::pool::{Circuit, Outcome, Pool, PoolJob};
use fermata_check::steps::csm::{group_circuit, iv_circuit};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

const NODES: [&str; 4] = ["a", "b", "stack", "y"];

fn job(bias: &[f64; 4]) -> Job {
    let mut measures = vec![];
    for n in NODES {
        for (k, c) in NODES.iter().enumerate() {
            measures.push(Measure::Vector { name: format!("y_{n}_{c}"), vec: format!("i(vi{}_{n})", k + 1), imaginary: true });
        }
    }
    Job {
        trials: None,
        id: "groups".into(),
        temp: 27.0,
        alterparams: vec![],
        alters: vec![],
        analysis: "op".into(),
        stop: None,
        measures,
        sweeps: vec![Sweep { alters: NODES.iter().zip(bias).map(|(n, v)| format!("alter v{n} dc={v:e}")).collect(), analysis: "ac lin 1 1e6 1e6".into() }],
    }
}

fn admittances(pool: &mut Pool, circuit: Circuit, bias: &[f64; 4]) -> BTreeMap<String, f64> {
    match pool.run(vec![PoolJob { circuit, job: job(bias), cost: 1.0 }]).pop().unwrap() {
        Outcome::Ok { result, .. } => result.vectors.iter().map(|(k, v)| (k.clone(), v[0])).collect(),
        Outcome::Failed(f) => panic!("job {} failed: {} {:?}", f.id, f.error, f.log),
    }
}

#[test]
fn groups_sum_to_the_stage() {
    std::env::set_var("PDK_ROOT", std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into()));
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let lib = load_library(root).unwrap();
    let models = models_path("sky130hd", &pdk_root().unwrap()).unwrap();
    let dir = std::env::temp_dir().join(format!("fermata-csm-groups-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    let mut pool = Pool::with_executable(2, &dir.join("run"), None, PathBuf::from(env!("CARGO_BIN_EXE_fermata-check"))).unwrap();

    // (cell, kind, A, B, stack, Y): the side input idle and not, the stack near and far from Y
    let cases = [
        ("sky130_fd_sc_hd__nor2_1", StageKind::Nor2, [0.45, 0.0, 1.27, 1.25]),
        ("sky130_fd_sc_hd__nor2_1", StageKind::Nor2, [0.85, 0.45, 1.5, 0.65]),
        ("sky130_fd_sc_hd__nand2_2", StageKind::Nand2, [1.35, 1.8, 0.02, 0.55]),
    ];
    for (name, kind, bias) in cases {
        let cell = lib.cells.iter().find(|c| c.name == name).unwrap();
        let whole = admittances(&mut pool, iv_circuit(root, &models, cell, kind, "tt", 1.8, "ac").unwrap(), &bias);
        let text = std::fs::read_to_string(root.join(&cell.netlist)).unwrap();
        let groups = device_groups(&text, name, &["A".to_string(), "B".to_string()], "stack", "Y").unwrap();
        let mut sum: BTreeMap<String, f64> = BTreeMap::new();
        for g in &groups {
            for (k, v) in admittances(&mut pool, group_circuit(root, &models, cell, kind, "tt", 1.8, g).unwrap(), &bias) {
                *sum.entry(k).or_default() += v;
            }
        }
        let omega = 2.0 * std::f64::consts::PI * 1e6;
        let mut largest: f64 = 0.0;
        for (k, w) in &whole {
            let s = sum[k];
            // 1e-4 of an entry or 1 aF
            assert!((s - w).abs() / omega <= 1e-4 * (w / omega).abs() + 1e-18, "{name} {bias:?} {k}: groups {:e} F against the stage {:e} F", -s / omega, -w / omega);
            largest = largest.max((w / omega).abs());
        }
        assert!(largest > 0.5e-15, "{name}: no entry above 0.5 fF");
    }
    pool.shutdown();
    std::fs::remove_dir_all(&dir).ok();
}
