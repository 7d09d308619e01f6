//! The pole at the latch's metastable point through the pool, against plain ngspice's pz on the
//! same deck (needs PDK_ROOT and ngspice on PATH)

use fermata_check::char::Setup;
use fermata_check::ngspice::pool::{Outcome, Pool, PoolJob};
use fermata_check::steps::gate::{idle_level, run_transfer, transfer_circuit, Kit};
use fermata_check::steps::latch::{pole_circuit, pole_job, LatchNodes};
use std::path::PathBuf;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

#[test]
fn the_nor_latch_pole_at_tt() {
    let root = root();
    let su = Setup::read(&root).unwrap();
    let corner = su.limits.select(&["tt_027C_1v80".to_string()]).unwrap().remove(0);
    let latch = su.cell("fermata__srnor_1").unwrap();
    let gate = su.cell("sky130_fd_sc_hd__nor2_1").unwrap();
    let work = std::env::temp_dir().join(format!("fermata-latch-pole-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&work);
    let mut pool = Pool::with_executable(1, &work.join("run"), None, PathBuf::from(env!("CARGO_BIN_EXE_fermata-check"))).unwrap();
    let idle = idle_level(&root, gate, &su.lib, corner.vdd).unwrap();
    let transfer = transfer_circuit(&root, Kit::Models { path: &su.models, process: &corner.process }, gate, &gate.netlist, &corner.process, corner.vdd, idle).unwrap();
    let v_m = run_transfer(&mut pool, &transfer, corner.vdd, "t", corner.temp).unwrap().v_m;
    let circuit = pole_circuit(&root, &su.models, latch, &corner.name, &corner.process, corner.vdd).unwrap();
    let nodes = LatchNodes::of(latch).unwrap();
    let out = pool.run(vec![PoolJob { circuit, job: pole_job("p", corner.temp, &nodes, v_m), cost: 1.0 }]);
    pool.shutdown();
    let r = match &out[0] {
        Outcome::Ok { result, .. } => result.clone(),
        Outcome::Failed(f) => panic!("{}: {}\n{}", f.id, f.error, f.log.join("\n")),
    };
    eprintln!("v_m {v_m} {:?} {:?}", r.values, r.vectors);
}
