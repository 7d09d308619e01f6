//! The transistor side of the timed paths against a second simulation: a one-stage path into an
//! ideal capacitor must give the delay of the direct arc run at the same slew and load. Needs
//! PDK_ROOT (the kit's models and header) and libngspice.

use fermata_check::cells::{arcs, load_library};
use fermata_check::char::models_path;
use fermata_check::corners::LimitsFile;
use fermata_check::kit::{kit_liberty_path, read_header};
use fermata_check::ngspice::pool::{Outcome, Pool, PoolJob};
use fermata_check::nldm::{arc_job, fixture_circuit, InEdge, Levels, COPIES, TMAX_FLOOR};
use fermata_check::paths::{read_set_file, spice};
use fermata_check::steps::gate::Kit;
use std::path::PathBuf;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn values(out: &Outcome) -> std::collections::BTreeMap<String, f64> {
    match out {
        Outcome::Ok { result, .. } => result.values.clone(),
        Outcome::Failed(f) => panic!("{}: {}\n{}", f.id, f.error, f.log.join("\n")),
    }
}

#[test]
fn one_stage_path_gives_the_direct_arc_delay() {
    let pdk = PathBuf::from(std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into()));
    let root = root();
    let lib = load_library(&root).unwrap();
    let paths = read_set_file(&root.join("tests/cases/paths_one/paths.toml"), &lib).unwrap();
    let p = &paths[0];
    let header = read_header(&std::fs::read_to_string(kit_liberty_path("sky130hd", &pdk).unwrap()).unwrap()).unwrap();
    let limits = LimitsFile::read(&root.join("signoff/fermata.limits.toml")).unwrap();
    let corner = limits.select(&["tt_027C_1v80".to_string()]).unwrap().remove(0);
    let models = models_path("sky130hd", &pdk).unwrap();

    let circuit = spice::circuit(&root, Kit::Models { path: &models, process: "tt" }, &spice::local_netlists(&lib).unwrap(), &[p], &lib, &header, "tt", corner.vdd).unwrap();
    let cell = lib.cells.iter().find(|c| c.name == "sky130_fd_sc_hd__inv_1").unwrap();
    let arc = arcs(cell).unwrap().remove(0);
    let arc_circuit = fixture_circuit(&root, "arc.sp", "arc", &models, cell, "tt", corner.vdd, &header, COPIES).unwrap();
    let lv = Levels { vdd: corner.vdd, h: &header };
    let (slew, load) = (p.slews[0], p.loads[0].1);

    let mut batch = vec![];
    for rises in [true, false] {
        batch.push(PoolJob { circuit: circuit.clone(), job: spice::job(&[p], &lib, &header, &corner, 0, rises).unwrap(), cost: 1.0 });
    }
    for e in [InEdge::Rise, InEdge::Fall] {
        let job = arc_job(format!("arc/{}", e.name()), cell, &arc, e, slew, &[load], TMAX_FLOOR, &corner, &lv).unwrap();
        batch.push(PoolJob { circuit: arc_circuit.clone(), job, cost: 1.0 });
    }
    let work = std::env::temp_dir().join(format!("fermata-paths-spice-{}", std::process::id()));
    let mut pool = Pool::with_executable(2, &work.join("run"), None, PathBuf::from(env!("CARGO_BIN_EXE_fermata-check"))).unwrap();
    let out = pool.run(batch);
    pool.shutdown();

    let path_rise = spice::arrivals(&values(&out[0]), p)["out"];
    let path_fall = spice::arrivals(&values(&out[1]), p)["out"];
    let arc_rise = values(&out[2])["delay_1"];
    let arc_fall = values(&out[3])["delay_1"];
    eprintln!("input rising: path {:.3} ps, arc {:.3} ps; input falling: path {:.3} ps, arc {:.3} ps", path_rise * 1e12, arc_rise * 1e12, path_fall * 1e12, arc_fall * 1e12);
    assert!(((path_rise - arc_rise) / arc_rise).abs() < 0.005, "input rising: {path_rise:e} against {arc_rise:e}");
    assert!(((path_fall - arc_fall) / arc_fall).abs() < 0.005, "input falling: {path_fall:e} against {arc_fall:e}");
    // the two edges differ by far more than the agreement, so a swapped edge would show
    assert!(((path_rise - path_fall) / path_fall).abs() > 0.2, "{path_rise:e} {path_fall:e}");
    std::fs::remove_dir_all(&work).ok();
}
