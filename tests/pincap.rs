//! The pin-capacitance fixture on a network of linear capacitors, through the built binary's workers
//! (needs PDK_ROOT)

use fermata_check::char::{models_path, pdk_root};
use fermata_check::cells::{self, Cell};
use fermata_check::corners::Corner;
use fermata_check::kit::{kit_liberty_path, read_header, KitHeader};
use fermata_check::ngspice::job::Measure;
use fermata_check::nldm::{self, pin_cap_to_output, pin_caps, InEdge, Levels, EDGE_START};
use std::process::Command;
use fermata_check::ngspice::pool::{Outcome, Pool, PoolJob};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn header() -> KitHeader {
    let p = kit_liberty_path("sky130hd", &pdk_root().unwrap()).unwrap();
    read_header(&std::fs::read_to_string(p).unwrap()).unwrap()
}

/// inv_1's pins and function on tests/cases/linear_caps.spice
fn linear_caps() -> Cell {
    let lib = cells::load_library(root()).unwrap();
    let mut c = lib.cells.into_iter().find(|c| c.name == "sky130_fd_sc_hd__inv_1").unwrap();
    c.name = "linear_caps".into();
    c.netlist = PathBuf::from("tests/cases/linear_caps.spice");
    c
}

/// C_in plus C_m in series with C_out and the load, which hold Y
fn hand(c_in: f64, c_m: f64, c_out: f64, load: f64) -> f64 {
    c_in + c_m * (c_out + load) / (c_m + c_out + load)
}

/// A pool of `workers` on the built binary in a fresh temp folder named after `name`
fn pool(name: &str, workers: usize) -> (PathBuf, Pool) {
    let d = std::env::temp_dir().join(format!("fermata-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&d);
    let pool = Pool::with_executable(workers, &d.join("run"), None, PathBuf::from(env!("CARGO_BIN_EXE_fermata-check"))).unwrap();
    (d, pool)
}

fn tt27(vdd: f64) -> Corner {
    Corner { name: "tt_027C_1v80".into(), process: "tt".into(), vdd, temp: 27.0 }
}

/// tests/cases/linear_caps.spice on the pin-capacitance fixture
fn linear_circuit(h: &KitHeader) -> fermata_check::ngspice::pool::Circuit {
    let models = models_path("sky130hd", &pdk_root().unwrap()).unwrap();
    nldm::fixture_circuit(root(), "pincap.sp", "pincap", &models, &linear_caps(), "tt", 1.8, h, 1).unwrap()
}

/// The first run of one edge of A on the linear network
fn linear_job(lv: &Levels, e: InEdge, caps: (f64, f64, f64), slew: f64, load: f64) -> fermata_check::ngspice::job::Job {
    let cell = linear_caps();
    let arcs = cells::arcs(&cell).unwrap();
    let corner = tt27(1.8);
    let mut job = nldm::pincap_job(format!("linear/{}", e.name()), &cell, "A", &BTreeMap::new(), e, slew, load, &corner, lv, &arcs).unwrap();
    // Y follows A through C_m and settles on no rail, so the run ends 50 ps after the edge, and
    // crosses no output threshold. Y has no DC path, which rshunt gives it (1 Tohm, whose 2 ms
    // against 2 fF leaves the charge alone).
    job.measures.retain(|m| !matches!(m, Measure::Reach { .. }));
    job.stop = None;
    job.alters.push("option rshunt=1e12".into());
    job.analysis = format!("tran 1e-12 {:e} 0 1e-12", EDGE_START + slew / 0.6 + 50e-12);
    job.alterparams.extend([("c_in".to_string(), caps.0), ("c_m".to_string(), caps.1), ("c_out".to_string(), caps.2)]);
    job
}

/// Each edge's (to threshold, over swing) capacitance, under `h`'s thresholds
fn measure(pool: &mut Pool, h: &KitHeader, caps: (f64, f64, f64), slew: f64, load: f64) -> Vec<(InEdge, (f64, f64))> {
    let lv = Levels { vdd: 1.8, h };
    let circuit = linear_circuit(h);
    let mut batch = vec![];
    for e in [InEdge::Rise, InEdge::Fall] {
        let job = linear_job(&lv, e, caps, slew, load);
        batch.push(PoolJob { circuit: circuit.clone(), job, cost: 1.0 });
    }
    pool.run(batch)
        .iter()
        .zip([InEdge::Rise, InEdge::Fall])
        .map(|(o, e)| match o {
            Outcome::Ok { result, .. } => (e, pin_caps(&result.values, e, &lv).unwrap()),
            Outcome::Failed(f) => panic!("job {} failed: {} {:?}", f.id, f.error, f.log),
        })
        .collect()
}

#[test]
fn linear_capacitors_give_the_hand_value_by_both_rules() {
    let (d, mut pool) = pool("pincap", 2);
    let kit = header();
    let mut low = kit.clone();
    low.input_threshold_pct_rise = 30.0;
    low.input_threshold_pct_fall = 30.0;
    let load = 1e-15;
    // (1, 0.5, 2.5) fF gives 1.4375 fF with the 1 fF load; the mirror image (2.5, 0.5, 1) gives 2.9 fF.
    // The trapezoid over ngspice's samples loses half the first step after the edge's start, which
    // a charge to the threshold keeps: 0.6 % at a 10 ps slew, 0.06 % at 100 ps.
    let cases = [
        (&kit, (1e-15, 0.5e-15, 2.5e-15), 1e-10, 2e-3),
        (&kit, (1e-15, 0.5e-15, 2.5e-15), 1e-11, 1e-2),
        (&low, (1e-15, 0.5e-15, 2.5e-15), 3e-10, 2e-3),
        (&kit, (2.5e-15, 0.5e-15, 1e-15), 1e-10, 2e-3),
    ];
    for (h, caps, slew, share) in cases {
        let want = hand(caps.0, caps.1, caps.2, load);
        for (e, (to_threshold, over_swing)) in measure(&mut pool, h, caps, slew, load) {
            eprintln!(
                "{} at {slew:e} s, {} % and {} %, caps {caps:?}: {:.5} fF to the threshold, {:.5} fF over the swing, {:.5} fF by hand",
                e.name(),
                h.input_threshold_pct_rise,
                h.input_threshold_pct_fall,
                to_threshold * 1e15,
                over_swing * 1e15,
                want * 1e15
            );
            // A charge to the end of the run, or a threshold of the other edge, is off by a factor
            // of 2 at 50 % and of 2.3 at 30 %.
            assert!((to_threshold - want).abs() < share * want, "{}: {to_threshold:e} against {want:e}", e.name());
            assert!((over_swing - want).abs() < 2e-3 * want, "{}: {over_swing:e} against {want:e}", e.name());
        }
    }
    pool.shutdown();
    let _ = std::fs::remove_dir_all(&d);
}

#[test]
fn linear_capacitors_give_the_hand_value_up_to_any_time() {
    // The charge up to a time inside the edge, and past its end, over the swing covered by then.
    // Y follows A through C_m and crosses no threshold, so the runs are the second run's alone.
    let (d, mut pool) = pool("pincap-to", 2);
    let h = header();
    let lv = Levels { vdd: 1.8, h: &h };
    let circuit = linear_circuit(&h);
    let (caps, slew, load) = ((1e-15, 0.5e-15, 2.5e-15), 1e-10, 1e-15);
    let want = hand(caps.0, caps.1, caps.2, load);
    let ramp = slew / 0.6;
    let mut batch = vec![];
    let mut runs = vec![];
    for e in [InEdge::Rise, InEdge::Fall] {
        for since in [0.3 * ramp, 1.2 * ramp] {
            let second = nldm::pincap_charge_job(&linear_job(&lv, e, caps, slew, load), EDGE_START + since).unwrap();
            batch.push(PoolJob { circuit: circuit.clone(), job: second, cost: 1.0 });
            runs.push((e, since));
        }
    }
    for (o, (e, since)) in pool.run(batch).iter().zip(runs) {
        let q = match o {
            Outcome::Ok { result, .. } => result.values["charge_output"],
            Outcome::Failed(f) => panic!("job {} failed: {} {:?}", f.id, f.error, f.log),
        };
        let c = pin_cap_to_output(q, e, &lv, slew, since).unwrap();
        eprintln!("{} up to {:.1} ps after the start: {:.5} fF, {:.5} fF by hand", e.name(), since * 1e12, c * 1e15, want * 1e15);
        // Divided by the whole swing inside the edge, it is off by a factor of 3.3
        assert!((c - want).abs() < 2e-3 * want, "{}: {c:e} against {want:e}", e.name());
    }
    pool.shutdown();
    let _ = std::fs::remove_dir_all(&d);
}

#[test]
fn inv_4_falling_input_to_its_output_matches_a_plain_run() {
    // inv_4's A falling at 1.5 ns into 16.78 fF at tt_027C_1v80: the project's two runs against
    // one plain ngspice run measured by its own .meas.
    let (slew, load, vdd) = (1.5e-9, 16.78e-15, 1.8);
    let h = header();
    let lv = Levels { vdd, h: &h };
    let models = models_path("sky130hd", &pdk_root().unwrap()).unwrap();
    let lib = cells::load_library(root()).unwrap();
    let cell = lib.cells.into_iter().find(|c| c.name == "sky130_fd_sc_hd__inv_4").unwrap();
    let arcs = cells::arcs(&cell).unwrap();
    let corner = tt27(vdd);
    let circuit = nldm::fixture_circuit(root(), "pincap.sp", "pincap", &models, &cell, "tt", vdd, &h, 1).unwrap();
    let (d, mut pool) = pool("pincap-inv4", 1);
    let e = InEdge::Fall;
    let first = nldm::pincap_job("inv_4/fall".into(), &cell, "A", &BTreeMap::new(), e, slew, load, &corner, &lv, &arcs).unwrap();
    let values = |job: fermata_check::ngspice::job::Job, pool: &mut Pool| match pool.run(vec![PoolJob { circuit: circuit.clone(), job, cost: 1.0 }]).pop().unwrap() {
        Outcome::Ok { result, .. } => result.values,
        Outcome::Failed(f) => panic!("job {} failed: {} {:?}", f.id, f.error, f.log),
    };
    let v1 = values(first.clone(), &mut pool);
    let moved = nldm::moved_outputs("A", &BTreeMap::new(), e, &arcs);
    let t_out = nldm::first_output_crossing(&v1, &moved).unwrap().unwrap();
    let (to_threshold, over_swing) = pin_caps(&v1, e, &lv).unwrap();
    let v2 = values(nldm::pincap_charge_job(&first, t_out).unwrap(), &mut pool);
    let project = pin_cap_to_output(v2["charge_output"], e, &lv, slew, t_out - EDGE_START).unwrap();
    pool.shutdown();

    // The same edge on its own deck: the driver waveform's points as a PWL, Y's rising crossing
    // of 50 %, the charge up to it and A at that time by ngspice's .meas
    let tu = h.time_unit_s().unwrap();
    let pts = h.driver_waveform.points_at(slew / tu).unwrap();
    let pwl: Vec<String> = pts.iter().map(|(t, s)| format!("{:e} {:e}", EDGE_START + t * tu, vdd * (1.0 - s))).collect();
    let deck = format!(
        "inv_4 A falling\n.lib \"{}\" tt\n.include \"{}\"\n.temp 27\nvpwr vpwr 0 {vdd}\nvgnd vgnd 0 0\nva a 0 PWL(0 {vdd} {})\nxdut a vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__inv_4\ncl y 0 {load:e}\n.control\ntran 1e-12 5e-9 0 1e-12\nmeas tran ty when v(y)={} rise=1\nmeas tran q integ i(va) from={EDGE_START:e} to=ty\nmeas tran va_at find v(a) at=ty\nprint ty q va_at\n.endc\n.end\n",
        models.display(),
        root().join("cells/sky130_fd_sc_hd__inv_4.spice").display(),
        pwl.join(" "),
        vdd / 2.0
    );
    std::fs::create_dir_all(&d).unwrap();
    std::fs::write(d.join(".spiceinit"), "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n").unwrap();
    std::fs::write(d.join("fall.sp"), deck).unwrap();
    let run = Command::new("ngspice").arg("-b").arg("fall.sp").current_dir(&d).output().expect("ngspice is not on PATH");
    let log = format!("{}\n{}", String::from_utf8_lossy(&run.stdout), String::from_utf8_lossy(&run.stderr));
    assert!(run.status.success(), "ngspice -b fall.sp: {}\n{log}", run.status);
    let get = |n: &str| -> f64 {
        log.lines()
            .find_map(|l| l.trim().strip_prefix(&format!("{n} = ")).and_then(|x| x.trim().parse().ok()))
            .unwrap_or_else(|| panic!("no {n} in\n{log}"))
    };
    let plain = get("q") / (vdd - get("va_at"));
    let _ = std::fs::remove_dir_all(&d);
    eprintln!(
        "inv_4 A fall at 1.5 ns into 16.78 fF: {:.4} fF (project, crossing {:.2} ps), {:.4} fF (plain, {:.2} ps); {:.4} fF to the input threshold, {:.4} fF over the swing",
        project * 1e15,
        t_out * 1e12,
        plain * 1e15,
        get("ty") * 1e12,
        to_threshold * 1e15,
        over_swing * 1e15
    );
    assert!((t_out - get("ty")).abs() < 2e-12, "{t_out:e} against {:e}", get("ty"));
    assert!((project - plain).abs() < 5e-3 * plain, "{project:e} against {plain:e}");
    // The receiver's Miller charge arrives after the input threshold: the figure lies between
    assert!(to_threshold < project && project < over_swing, "{to_threshold:e} {project:e} {over_swing:e}");
}
