//! CSM extraction on stages of known currents and capacitances, through the built binary's workers

mod common;

use fermata_check::csm::derive;
use std::path::{Path, PathBuf};

fn copy(from: &Path, to: &Path) {
    std::fs::create_dir_all(to.parent().unwrap()).unwrap();
    std::fs::copy(from, to).unwrap_or_else(|e| panic!("{}: {e}", from.display()));
}

/// A project root holding the test stages in place of the library
fn test_root() -> PathBuf {
    let here = Path::new(env!("CARGO_MANIFEST_DIR"));
    let root = std::env::temp_dir().join(format!("fermata-csm-extract-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&root);
    for f in std::fs::read_dir(here.join("tests/cases/csm")).unwrap() {
        let p = f.unwrap().path();
        copy(&p, &root.join("cells").join(p.file_name().unwrap()));
    }
    for f in ["signoff/fermata.limits.toml", "signoff/fermata.corners.toml"] {
        copy(&here.join(f), &root.join(f));
    }
    copy(&here.join("cells/driver_waveform.toml"), &root.join("cells/driver_waveform.toml"));
    copy(&here.join("decks/iv.sp"), &root.join("decks/iv.sp"));
    root
}

#[test]
fn currents_and_capacitances_of_known_stages() {
    let root = test_root();
    let models = common::extract(&root, &root.join("build"), &[]);
    let model = |name: &str| models.iter().find(|(n, _)| n == name).unwrap().1.clone();

    // I into Y = (V_A - V_Y) / 10k - V_Y / 20k, on and off the 10 mV grid
    let r = model("fermata__rstage");
    let t = &r.stages[0].per_input[0];
    assert_eq!(t.nodes, vec!["A", "Y"]);
    let g = &t.currents[0].1;
    for (a, y) in [(1.0, 0.3), (1.005, 0.305), (-0.15, 1.93)] {
        let want = (a - y) / 10e3 - y / 20e3;
        let got = g.value(&[a, y]).unwrap();
        assert!((got - want).abs() < 1e-6 * want.abs().max(1e-6), "I({a}, {y}) = {got}, hand {want}");
    }

    // The matrix of linear capacitors, and C_in, C_m and C_out back from it
    for (name, cg, co) in [("fermata__capstage", 1e-15, 2e-15), ("fermata__capstage_swapped", 2e-15, 1e-15)] {
        let m = model(name);
        let c = &m.stages[0].per_input[0].caps;
        let at = [0.45, 1.23];
        let v = |i: usize, j: usize| c[i][j].value(&at).unwrap();
        let d = derive([[v(0, 0), v(0, 1)], [v(1, 0), v(1, 1)]]);
        let close = |x: f64, want: f64| (x - want).abs() < 0.01 * want;
        assert!(close(d.c_in, cg), "{name}: C_in {}", d.c_in);
        assert!(close(d.c_out, co), "{name}: C_out {}", d.c_out);
        assert!(close(d.c_m_input_side, 0.5e-15) && close(d.c_m_output_side, 0.5e-15), "{name}: C_m {d:?}");
    }
    std::fs::remove_dir_all(&root).ok();
}
