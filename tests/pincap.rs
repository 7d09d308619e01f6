//! The pin-capacitance fixture on a network of linear capacitors, through the built binary's workers
//! (needs PDK_ROOT)

use fermata_check::char::{models_path, pdk_root};
use fermata_check::cells::{self, Cell};
use fermata_check::corners::Corner;
use fermata_check::kit::{kit_liberty_path, read_header, KitHeader};
use fermata_check::nldm::{self, pin_caps, InEdge, Levels, EDGE_START};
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

/// Each edge's (to threshold, over swing) capacitance, under `h`'s thresholds
fn measure(pool: &mut Pool, h: &KitHeader, caps: (f64, f64, f64), slew: f64, load: f64) -> Vec<(InEdge, (f64, f64))> {
    let models = models_path("sky130hd", &pdk_root().unwrap()).unwrap();
    let cell = linear_caps();
    let arcs = cells::arcs(&cell).unwrap();
    let corner = Corner { name: "tt_027C_1v80".into(), process: "tt".into(), vdd: 1.8, temp: 27.0 };
    let lv = Levels { vdd: 1.8, h };
    let circuit = nldm::fixture_circuit(root(), "pincap.sp", "pincap", &models, &cell, "tt", 1.8, h, 1).unwrap();
    let mut batch = vec![];
    for e in [InEdge::Rise, InEdge::Fall] {
        let mut job = nldm::pincap_job(format!("linear/{}", e.name()), &cell, "A", &BTreeMap::new(), e, slew, load, &corner, &lv, &arcs).unwrap();
        // Y follows A through C_m and settles on no rail, so the run ends 50 ps after the edge. Y
        // has no DC path, which rshunt gives it (1 Tohm, whose 2 ms against 2 fF leaves the charge alone).
        job.stop = None;
        job.alters.push("option rshunt=1e12".into());
        job.analysis = format!("tran 1e-12 {:e} 0 1e-12", EDGE_START + slew / 0.6 + 50e-12);
        job.alterparams.extend([("c_in".to_string(), caps.0), ("c_m".to_string(), caps.1), ("c_out".to_string(), caps.2)]);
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
    let d = std::env::temp_dir().join(format!("fermata-pincap-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&d);
    let mut pool = Pool::with_executable(2, &d.join("run"), None, PathBuf::from(env!("CARGO_BIN_EXE_fermata-check"))).unwrap();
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
