//! The playback deck in ngspice, with the transistor cell itself standing in for its model (needs PDK_ROOT)

use fermata_check::cells;
use fermata_check::char::Setup;
use fermata_check::ngspice::pool::{Outcome, Pool, PoolJob};
use fermata_check::nldm::Levels;
use fermata_check::playback::{self, model_name};
use std::collections::BTreeMap;
use std::path::PathBuf;

#[test]
fn a_model_equal_to_the_cell_plays_back_exactly_and_a_heavier_one_fails() {
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let su = Setup::read(&root).unwrap();
    let corner = su.limits.select(&["tt_027C_1v80".to_string()]).unwrap().remove(0);
    let lv = Levels { vdd: corner.vdd, h: &su.header };
    let run = std::env::temp_dir().join(format!("fermata-playback-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&run);
    std::fs::create_dir_all(&run).unwrap();

    // The cell's own netlist under the model's name
    let mut jobs = vec![];
    let mut wanted = vec![];
    for name in ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nor2_1"] {
        let cell = su.cell(name).unwrap();
        let text = std::fs::read_to_string(root.join(&cell.netlist)).unwrap();
        let renamed = text.replace(&format!(".subckt {name} "), &format!(".subckt {} ", model_name(name))).replace(&format!(".ends {name}"), &format!(".ends {}", model_name(name)));
        assert!(renamed.contains(&model_name(name)), "{name}: the .subckt line was not found");
        let csm = run.join(format!("{name}.sp"));
        std::fs::write(&csm, renamed).unwrap();
        let circuit = playback::circuit(&root, &su.models, cell, &corner, &su.header, &csm, None).unwrap();

        let arcs = cells::arcs(cell).unwrap();
        let (s, l) = (vec![1e-11, 1.5e-9], vec![5e-16, 2e-13]);
        let points = playback::points(cell, &arcs, (s[0], s[1]), (l[0], l[1]), &s, &l).unwrap();
        // One point a case
        for p in points.iter().filter(|p| p.index == 0) {
            let job = playback::job(&corner, cell, p, &lv, 1e-12).unwrap();
            wanted.push((name, p.clone()));
            jobs.push(PoolJob { circuit: circuit.clone(), job, cost: 1.0 });
        }
        // inv_1 at 1 fF, with 3 fF more on the model's output
        if name == "sky130_fd_sc_hd__inv_1" {
            let mut p = points[0].clone();
            p.load = 1e-15;
            p.case = "heavier".into();
            let mut job = playback::job(&corner, cell, &p, &lv, 1e-12).unwrap();
            job.alters.push("alter cl_y_m 4e-15".into());
            wanted.push((name, p));
            jobs.push(PoolJob { circuit: circuit.clone(), job, cost: 1.0 });
        }
    }
    let mut pool = Pool::with_executable(2, &run.join("run"), None, PathBuf::from(env!("CARGO_BIN_EXE_fermata-check"))).unwrap();
    let out = pool.run(jobs);
    pool.shutdown();

    let mut results: BTreeMap<String, BTreeMap<String, f64>> = BTreeMap::new();
    for o in &out {
        match o {
            Outcome::Ok { result, .. } => {
                results.insert(result.id.clone(), result.values.clone());
            }
            Outcome::Failed(f) => panic!("{} failed: {} {:?} {:?}", f.id, f.error, f.commands, f.log),
        }
    }
    for (name, p) in &wanted {
        let s = playback::summarise(name, &corner.name, std::slice::from_ref(p), &results, su.header.slew_derate_from_library, &su.limits.limits).unwrap();
        let v = &results[&p.id(&corner.name, name)];
        assert!(v["delay_t"] > 0.0 && v["slew_t"] > 0.0, "{}", s.describe());
        if p.case == "heavier" {
            assert!(!s.passed && v["delay_m"] > v["delay_t"], "{}", s.describe());
        } else {
            assert!(s.worst.share < 1e-3, "{}", s.describe());
        }
    }
    let _ = std::fs::remove_dir_all(&run);
}
