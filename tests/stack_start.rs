//! The NOR2 twin's A arc starts from a settled stack node (needs PDK_ROOT)

use fermata_check::cells;
use fermata_check::char::Setup;
use fermata_check::nldm::{self, InEdge, Levels, COPIES, EDGE_START};
use fermata_check::ngspice::pool::{Outcome, Pool, PoolJob};
use std::path::PathBuf;

#[test]
fn nor2_a_arc_is_the_same_after_a_long_hold() {
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let su = Setup::read(&root).unwrap();
    let cell = su.cell("sky130_fd_sc_hd__nor2_1").unwrap();
    let corner = su.limits.select(&["tt_027C_1v80".to_string()]).unwrap().remove(0);
    let arc = cells::arcs(cell).unwrap().into_iter().find(|a| a.related_pin == "A").unwrap();
    assert_eq!(arc.side_state.get("B"), Some(&false));
    let lv = Levels { vdd: corner.vdd, h: &su.header };
    let circuit = nldm::fixture_circuit(&root, "arc.sp", "arc", &su.models, cell, &corner.process, corner.vdd, &su.header, COPIES).unwrap();

    // A falls, Y rises through the stack: the fastest slew and the lightest loads
    let loads = [5e-16, 1e-15, 2e-15];
    let hold = 2e-9;
    let mut jobs = vec![];
    for (id, start) in [("dc start", EDGE_START), ("long hold", hold)] {
        let mut job = nldm::arc_job(id.into(), cell, &arc, InEdge::Fall, 1e-11, &loads, None, nldm::TMAX_FLOOR, &corner, &lv).unwrap();
        job.alterparams.push(("t_edge".into(), start));
        if let Some(stop) = job.stop.as_mut() {
            stop.after += start - EDGE_START;
        }
        job.analysis = format!("tran 1e-12 {:e} 0 1e-12", start + 2e-9);
        jobs.push(PoolJob { circuit: circuit.clone(), job, cost: 1.0 });
    }
    let run = std::env::temp_dir().join(format!("fermata-stack-start-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&run);
    let mut pool = Pool::with_executable(1, &run, None, PathBuf::from(env!("CARGO_BIN_EXE_fermata-check"))).unwrap();
    let out = pool.run(jobs);
    pool.shutdown();
    let values: Vec<_> = out
        .iter()
        .map(|o| match o {
            Outcome::Ok { result, .. } => result.values.clone(),
            Outcome::Failed(f) => panic!("{} failed: {} {:?}", f.id, f.error, f.log),
        })
        .collect();
    for k in 1..=loads.len() {
        for m in ["delay", "slew"] {
            let name = format!("{m}_{k}");
            let (a, b) = (values[0][&name], values[1][&name]);
            assert!(a > 0.0 && ((a - b) / b).abs() < 1e-3, "{name}: {a:e} from the DC start, {b:e} after a 2 ns hold");
        }
    }
    let _ = std::fs::remove_dir_all(&run);
}
