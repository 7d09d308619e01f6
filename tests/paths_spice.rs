//! The transistor side of the timed paths against a second simulation: a one-stage path into an
//! ideal capacitor must give the delay of the direct arc run at the same slew and load, and a path
//! through an RS latch must start in the state its arc leaves and run only its asserting edge.
//! Needs PDK_ROOT (the kit's models and header) and libngspice.

use fermata_check::cells::{arcs, load_library};
use fermata_check::char::models_path;
use fermata_check::corners::Locked;
use fermata_check::kit::{kit_liberty_path, read_header};
use fermata_check::ngspice::job::Measure;
use fermata_check::ngspice::pool::{Circuit, Outcome, Pool, PoolJob};
use fermata_check::nldm::{arc_job, fixture_circuit, InEdge, Levels, COPIES, TMAX_FLOOR};
use fermata_check::paths::{read_set, read_set_file, spice, PathDef};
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
    let limits = Locked::read(&root).unwrap();
    let corner = limits.select(&["tt_027C_1v80".to_string()]).unwrap().remove(0);
    let models = models_path("sky130hd", &pdk).unwrap();
    let work = std::env::temp_dir().join(format!("fermata-paths-spice-{}", std::process::id()));
    std::fs::create_dir_all(&work).unwrap();
    let netlist = work.join("subcircuits.spice");
    std::fs::write(&netlist, spice::subcircuits(&spice::local_netlists(&lib).unwrap()).unwrap()).unwrap();

    let circuit = spice::circuit(&root, Kit::Models { path: &models, process: "tt" }, &netlist, &[p], &lib, &header, "tt", corner.vdd).unwrap();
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
        let job = arc_job(format!("arc/{}", e.name()), cell, &arc, e, slew, &[load], None, TMAX_FLOOR, &corner, &lv).unwrap();
        batch.push(PoolJob { circuit: arc_circuit.clone(), job, cost: 1.0 });
    }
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

// srnor_1's S to Q starts with Q low and runs on a rising S only; srnand_1's S_N to QN starts with
// QN high and runs on a falling S_N only. Each rests at its deasserted level through the other's
// transient, and a latch started in the other state fails the check before the edge.
#[test]
fn a_latch_path_starts_in_its_arc_state_and_runs_its_asserting_edge() {
    let pdk = PathBuf::from(std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into()));
    let root = root();
    let lib = load_library(&root).unwrap();
    let set = read_set(&root, &lib).unwrap();
    let get = |n: &str| set.iter().find(|p| p.name == n).unwrap();
    let paths = [get("srnor_s_q_qn1"), get("srnor_s_q_qn4"), get("srnand_sn_qn_q4")];
    let header = read_header(&std::fs::read_to_string(kit_liberty_path("sky130hd", &pdk).unwrap()).unwrap()).unwrap();
    let limits = Locked::read(&root).unwrap();
    let corner = limits.select(&["tt_027C_1v80".to_string()]).unwrap().remove(0);
    let models = models_path("sky130hd", &pdk).unwrap();
    let work = std::env::temp_dir().join(format!("fermata-paths-latch-{}", std::process::id()));
    std::fs::create_dir_all(&work).unwrap();
    let netlist = work.join("subcircuits.spice");
    std::fs::write(&netlist, spice::subcircuits(&spice::local_netlists(&lib).unwrap()).unwrap()).unwrap();
    let circuit = spice::circuit(&root, Kit::Models { path: &models, process: "tt" }, &netlist, &paths, &lib, &header, "tt", corner.vdd).unwrap();
    assert!(circuit.lines.iter().any(|l| l == ".nodeset v(srnor_s_q_qn4_q)=0 v(srnor_s_q_qn4_qn)=1.8"), "{}", circuit.lines.join("\n"));
    assert!(circuit.lines.iter().any(|l| l == ".nodeset v(srnand_sn_qn_q4_q)=0 v(srnand_sn_qn_q4_qn)=1.8"));

    let rise = spice::job(&paths, &lib, &header, &corner, 0, true).unwrap();
    let fall = spice::job(&paths, &lib, &header, &corner, 0, false).unwrap();
    // The other state: srnor_s_q_qn4 with Q high, measured only before its edge
    let flipped_text = circuit.lines.join("\n").replace(".nodeset v(srnor_s_q_qn4_q)=0 v(srnor_s_q_qn4_qn)=1.8", ".nodeset v(srnor_s_q_qn4_q)=1.8 v(srnor_s_q_qn4_qn)=0");
    let flipped = Circuit::new("paths/flipped", &flipped_text, &root).unwrap();
    let mut before = rise.clone();
    before.id = "flipped".into();
    before.measures.retain(|m| matches!(m, Measure::Integral { .. }) && m.name().starts_with("srnor_s_q_qn4|"));
    before.stop = None;
    before.analysis = "tran 1e-12 5e-11 0 1e-12".into();
    let batch = vec![
        PoolJob { circuit: circuit.clone(), job: rise, cost: 1.0 },
        PoolJob { circuit: circuit.clone(), job: fall, cost: 1.0 },
        PoolJob { circuit: flipped, job: before, cost: 1.0 },
    ];
    let mut pool = Pool::with_executable(2, &work.join("run"), None, PathBuf::from(env!("CARGO_BIN_EXE_fermata-check"))).unwrap();
    let out = pool.run(batch);
    pool.shutdown();
    let (rise, fall, flipped) = (values(&out[0]), values(&out[1]), values(&out[2]));

    for p in &paths[..2] {
        spice::check_starts(&rise, p, &lib, true, corner.vdd).unwrap();
        assert!(spice::arrivals(&fall, p).is_empty(), "{} ran on a falling input", p.name);
    }
    spice::check_starts(&fall, paths[2], &lib, false, corner.vdd).unwrap();
    assert!(spice::arrivals(&rise, paths[2]).is_empty());
    let e = spice::check_starts(&flipped, paths[1], &lib, true, corner.vdd).unwrap_err();
    assert!(e.contains("U1/Q rests at 1.8") && e.contains("U1/QN rests at 0.0") && e.contains("did not start in the state its arc leaves"), "{e}");

    // Through both gates: QN moves first, then Q, then the inverter
    let at = |v: &std::collections::BTreeMap<String, f64>, p: &PathDef, pin: &str| spice::arrivals(v, p)[pin];
    for p in &paths[..2] {
        let (qn, q, out) = (at(&rise, p, "U1/QN"), at(&rise, p, "U1/Q"), at(&rise, p, "out"));
        eprintln!("{}: QN {:.2} ps, Q {:.2} ps, out {:.2} ps", p.name, qn * 1e12, q * 1e12, out * 1e12);
        assert!(0.0 < qn && qn < q && q < out, "{}", p.name);
    }
    let (q, qn) = (at(&fall, paths[2], "U1/Q"), at(&fall, paths[2], "U1/QN"));
    eprintln!("{}: Q {:.2} ps, QN {:.2} ps", paths[2].name, q * 1e12, qn * 1e12);
    assert!(0.0 < q && q < qn);
    // Four receivers on QN slow S to Q, whose arc holds QN's load
    let (one, four) = (at(&rise, paths[0], "U1/Q"), at(&rise, paths[1], "U1/Q"));
    assert!(four > one + 5e-12, "{four:e} against {one:e}");
    std::fs::remove_dir_all(&work).ok();
}
