//! The direct capacitance check through the pool's workers (needs PDK_ROOT): a network of linear
//! capacitors comes back exactly, the inv_1 twin gives its matrix at mid-rail, and nor2_1's stack
//! settles where a plain operating point puts it.

use fermata_check::char::{models_path, pdk_root, Setup};
use fermata_check::corners::Corner;
use fermata_check::csm::capcheck::{cap_circuit, cap_job, check_points, gate, matrices, schedule, stack_dc_job, stack_dc_values, CheckPoint, DirectMatrix, StageCell};
use fermata_check::csm::derive;
use fermata_check::csm::stages::StageKind;
use fermata_check::ngspice::pool::{Circuit, Outcome, Pool, PoolJob};
use fermata_check::steps::csm::iv_circuit;
use std::process::Command;

use std::path::{Path, PathBuf};

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn pool(name: &str) -> Pool {
    let d = std::env::temp_dir().join(format!("fermata-capcheck-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&d);
    std::fs::create_dir_all(&d).unwrap();
    Pool::with_executable(2, &d.join("run"), None, PathBuf::from(env!("CARGO_BIN_EXE_fermata-check"))).unwrap()
}

fn tt27() -> Corner {
    Corner { name: "tt_027C_1v80".into(), process: "tt".into(), vdd: 1.8, temp: 27.0 }
}

/// Runs the points' schedule in one job with `extra` alterparams, and builds the matrices.
fn measure(pool: &mut Pool, stage: &StageCell, points: &[CheckPoint], extra: &[(&str, f64)]) -> Vec<DirectMatrix> {
    let models = models_path("sky130hd", &pdk_root().unwrap()).unwrap();
    let sched = schedule(stage, points, 1.8).unwrap();
    let circuit: Circuit = cap_circuit(root(), &models, stage, &sched, "tt", 1.8, None).unwrap();
    let mut job = cap_job("capcheck", &sched, &tt27());
    job.alterparams.extend(extra.iter().map(|(n, v)| (n.to_string(), *v)));
    match pool.run(vec![PoolJob { circuit, job, cost: 1.0 }]).pop().unwrap() {
        Outcome::Ok { result, .. } => matrices(&sched, &result.values).unwrap(),
        Outcome::Failed(f) => panic!("job {} failed: {} {:?}", f.id, f.error, f.log),
    }
}

fn network(c_in: f64, c_m: f64, c_out: f64) -> [[f64; 2]; 2] {
    [[c_in + c_m, -c_m], [-c_m, c_out + c_m]]
}

fn within(x: f64, want: f64, share: f64) -> bool {
    (x - want).abs() <= share * want.abs()
}

#[test]
fn a_linear_network_comes_back_and_its_mirror_image_fails_the_gate() {
    let stage = StageCell::of_kind("inv", "linear_caps", &root().join("tests/cases/linear_caps.spice")).unwrap();
    let points: Vec<CheckPoint> = check_points(&stage, 1.8).into_iter().step_by(4).collect();
    let mut pool = pool("linear");
    let (c_in, c_m, c_out) = (1e-15, 0.5e-15, 2.5e-15);
    let plain = measure(&mut pool, &stage, &points, &[("c_in", c_in), ("c_m", c_m), ("c_out", c_out)]);
    let mirror = measure(&mut pool, &stage, &points, &[("c_in", c_out), ("c_m", c_m), ("c_out", c_in)]);
    let exact = network(c_in, c_m, c_out);
    let model = move |_: &CheckPoint, i: usize, j: usize| -> Result<f64, String> { Ok(exact[i][j]) };

    for (d, (a, m, b)) in plain.iter().map(|d| (d, (c_in, c_m, c_out))).chain(mirror.iter().map(|d| (d, (c_out, c_m, c_in)))) {
        let c = d.two_by_two().unwrap();
        let want = network(a, m, b);
        for i in 0..2 {
            for j in 0..2 {
                assert!(within(c[i][j], want[i][j], 0.01), "{} ({i}, {j}): {:e} against {:e}", d.point.label(), c[i][j], want[i][j]);
            }
        }
        let r = derive(c);
        for (x, w, name) in [(r.c_in, a, "C_in"), (r.c_m_input_side, m, "C_m input side"), (r.c_m_output_side, m, "C_m output side"), (r.c_out, b, "C_out")] {
            assert!(within(x, w, 0.01), "{} {name}: {x:e} against {w:e}", d.point.label());
        }
    }

    let g = gate(&plain, &model).unwrap();
    eprintln!("linear network against its own matrix: worst {:.4} of the bound at {} ({}, {})", g.worst_share, g.point, g.row, g.column);
    assert!(g.passed && g.worst_share < 0.1, "{g:?}");
    let g = gate(&mirror, &model).unwrap();
    eprintln!("mirror image against the plain matrix: worst {:.2} of the bound at {} ({}, {})", g.worst_share, g.point, g.row, g.column);
    assert!(!g.passed, "the mirror image passed: {g:?}");
    let doubled = move |_: &CheckPoint, i: usize, j: usize| -> Result<f64, String> { Ok(2.0 * exact[i][j]) };
    assert!(!gate(&plain, &doubled).unwrap().passed);
    // A model read with its nodes swapped
    let transposed = move |_: &CheckPoint, i: usize, j: usize| -> Result<f64, String> { Ok(exact[1 - i][1 - j]) };
    assert!(!gate(&plain, &transposed).unwrap().passed);
}

#[test]
fn inv_1_at_mid_rail() {
    let stage = StageCell::of_kind("inv", "sky130_fd_sc_hd__inv_1", &root().join("cells/sky130_fd_sc_hd__inv_1.spice")).unwrap();
    let point = CheckPoint { input: "A".into(), bias: vec![("A".into(), 0.9), ("Y".into(), 0.9)], in_use: false };
    let mut pool = pool("inv_1");
    let d = measure(&mut pool, &stage, &[point], &[]);
    let c = d[0].two_by_two().unwrap();
    let r = derive(c);
    eprintln!(
        "inv_1 tt_027C_1v80 at A = Y = 0.9 V (fF): C_AA {:.4} C_AY {:.4} C_YA {:.4} C_YY {:.4}; C_in {:.4} C_m input side {:.4} output side {:.4} C_out {:.4}",
        c[0][0] * 1e15,
        c[0][1] * 1e15,
        c[1][0] * 1e15,
        c[1][1] * 1e15,
        r.c_in * 1e15,
        r.c_m_input_side * 1e15,
        r.c_m_output_side * 1e15,
        r.c_out * 1e15
    );
    assert!(c[0][0] > 0.0 && c[1][1] > 0.0 && c[0][1] < 0.0 && c[1][0] < 0.0, "{c:?}");
    // The coupling is not reciprocal at mid-rail: the output sees more of it than the input.
    assert!(r.c_m_output_side > 2.0 * r.c_m_input_side, "{r:?}");
}

#[test]
fn nor2_1_stack_node_is_driven_from_the_top_level() {
    let stage = StageCell::of_kind("nor2", "sky130_fd_sc_hd__nor2_1", &root().join("cells/sky130_fd_sc_hd__nor2_1.spice")).unwrap();
    let points: Vec<CheckPoint> = check_points(&stage, 1.8).into_iter().filter(|p| p.bias[0].1 == 0.95 && p.bias[2].1 == 0.95).collect();
    assert_eq!(points.len(), 2);
    let mut pool = pool("nor2_1");
    for d in measure(&mut pool, &stage, &points, &[]) {
        let c = &d.c;
        eprintln!("nor2_1 tt_027C_1v80 at {} (fF, rows and columns input, stack, Y): {:.4?}", d.point.label(), c.iter().map(|r| r.iter().map(|x| x * 1e15).collect::<Vec<_>>()).collect::<Vec<_>>());
        // A source on a node the subcircuit does not have would read zero charge.
        for i in 0..3 {
            assert!(c[i][i] > 0.05e-15, "{} ({i}, {i}): {:e}", d.point.label(), c[i][i]);
        }
    }
}

#[test]
fn nor2_1_stack_dc_matches_a_plain_operating_point() {
    let (vin, vout, vdd) = (0.45, 1.25, 1.8);
    let su = Setup::read(root()).unwrap();
    let cell = su.cell("sky130_fd_sc_hd__nor2_1").unwrap();
    let circuit = iv_circuit(root(), &su.models, cell, StageKind::Nor2, "tt", vdd, "dcstack").unwrap();
    let inputs = vec!["A".to_string(), "B".to_string()];
    let job = stack_dc_job("stack_dc", &tt27(), &inputs, "A", "Y", 0.0, &[(vin, vout)]);
    let mut pool = pool("stack_dc");
    let project = match pool.run(vec![PoolJob { circuit, job, cost: 1.0 }]).pop().unwrap() {
        Outcome::Ok { result, .. } => stack_dc_values(&result, 1).unwrap()[0],
        Outcome::Failed(f) => panic!("job {} failed: {} {:?}", f.id, f.error, f.log),
    };

    // The same stage on its own deck, with the workers' settings
    let work = std::env::temp_dir().join(format!("fermata-capcheck-{}-plain-op", std::process::id()));
    let _ = std::fs::remove_dir_all(&work);
    std::fs::create_dir_all(&work).unwrap();
    std::fs::write(work.join(".spiceinit"), "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n").unwrap();
    let deck = format!(
        "nor2_1 stack at one point\n.lib \"{}\" tt\n.include \"{}\"\n.temp 27\nvpwr vpwr 0 {vdd}\nvpb vpb 0 {vdd}\nvgnd vgnd 0 0\nvnb vnb 0 0\nva a 0 {vin}\nvb b 0 0\nvy y 0 {vout}\nxdut a b vgnd vnb vpb vpwr y sky130_fd_sc_hd__nor2_1\n.control\nop\nprint v(xdut.stack)\n.endc\n.end\n",
        su.models.display(),
        root().join("cells/sky130_fd_sc_hd__nor2_1.spice").display()
    );
    std::fs::write(work.join("op.sp"), deck).unwrap();
    let run = Command::new("ngspice").arg("-b").arg("op.sp").current_dir(&work).output().expect("ngspice is not on PATH");
    let log = format!("{}\n{}", String::from_utf8_lossy(&run.stdout), String::from_utf8_lossy(&run.stderr));
    assert!(run.status.success(), "ngspice -b op.sp: {}\n{log}", run.status);
    let plain: f64 = log
        .lines()
        .find_map(|l| l.trim().strip_prefix("v(xdut.stack) = ").and_then(|x| x.trim().parse().ok()))
        .unwrap_or_else(|| panic!("no v(xdut.stack) in\n{log}"));
    std::fs::remove_dir_all(&work).unwrap();

    eprintln!("nor2_1 tt_027C_1v80 stack at A = {vin} V, B = 0 V, Y = {vout} V: {project:.6} V (project), {plain:.6} V (plain .op)");
    assert!((project - plain).abs() < 1e-3, "{project} against {plain}");
    assert!(project > vout && project < vdd, "{project}");
}
