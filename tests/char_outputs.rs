//! A failed cell's outputs on a copy of the project (needs PDK_ROOT)

use std::path::{Path, PathBuf};
use std::process::Command;

fn copy_tree(from: &Path, to: &Path) {
    std::fs::create_dir_all(to).unwrap();
    for e in std::fs::read_dir(from).unwrap().flatten() {
        let p = e.path();
        if p.is_dir() {
            copy_tree(&p, &to.join(e.file_name()));
        } else {
            std::fs::copy(&p, to.join(e.file_name())).unwrap();
        }
    }
}

#[test]
fn a_cell_whose_jobs_fail_leaves_no_file_to_merge() {
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let t = std::env::temp_dir().join(format!("fermata-failed-cell-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&t);
    for d in ["cells", "decks", "tcl", "src"] {
        copy_tree(&root.join(d), &t.join(d));
    }
    for f in ["signoff/fermata.limits.toml", "signoff/fermata.corners.toml", "build.rs", "Cargo.toml", "Cargo.lock", "Makefile"] {
        std::fs::create_dir_all(t.join(f).parent().unwrap()).unwrap();
        std::fs::copy(root.join(f), t.join(f)).unwrap();
    }
    // inv_1 with a device model the kit lacks
    let net = t.join("cells/sky130_fd_sc_hd__inv_1.spice");
    let text = std::fs::read_to_string(&net).unwrap().replace("sky130_fd_pr__nfet_01v8 ", "sky130_fd_pr__nfet_01v8_nokit ");
    assert!(text.contains("_nokit"), "the netlist's nfet line was not found");
    std::fs::write(&net, text).unwrap();

    // outputs of an earlier run
    let corner = "tt_027C_1v80";
    let cell = "sky130_fd_sc_hd__inv_1";
    let build = t.join("build");
    let json = build.join("char").join(corner).join(format!("{cell}.json"));
    let lib = build.join("lib").join(corner).join("cells").join(format!("{cell}.lib"));
    let manifest = build.join("char").join(corner).join("manifest.json");
    for p in [&json, &lib, &manifest] {
        std::fs::create_dir_all(p.parent().unwrap()).unwrap();
    }
    std::fs::write(&json, "{}").unwrap();
    std::fs::write(&lib, "library (\"old\") {\n    cell (\"sky130_fd_sc_hd__inv_1\") {\n    }\n}\n").unwrap();
    std::fs::write(&manifest, format!("{{\"corner\": \"{corner}\", \"written\": [\"{cell}\"], \"left_out\": []}}")).unwrap();

    let out = Command::new(env!("CARGO_BIN_EXE_fermata-check"))
        .args(["char", "--corners", corner, "--cells", cell, "--jobs", "1", "--no-cache"])
        .current_dir(&t)
        .output()
        .unwrap();
    let err = String::from_utf8_lossy(&out.stderr);
    assert_eq!(out.status.code(), Some(1), "{err}");
    assert!(err.contains("failed jobs") && err.contains("did not load"), "{err}");
    assert!(!json.exists() && !lib.exists(), "a stale output of the failed cell is left");
    let m: serde_json::Value = serde_json::from_str(&std::fs::read_to_string(&manifest).unwrap()).unwrap();
    assert_eq!(m["written"].as_array().unwrap().len(), 0);
    assert_eq!(m["left_out"][0]["cell"], cell);
    let hash = Command::new(env!("CARGO_BIN_EXE_fermata-check")).arg("tree-hash").current_dir(&t).output().unwrap();
    let tree = String::from_utf8(hash.stdout).unwrap().trim().to_string();
    assert_eq!(m["source_tree"], tree.as_str());

    let merged = build.join("lib").join(corner).join(format!("fermata_{corner}.lib"));
    std::fs::write(&merged, "stale").unwrap();
    let mg = Command::new("tclsh").args(["tcl/merge_lib.tcl", "build", corner, &tree]).current_dir(&t).output().unwrap();
    assert!(mg.status.success(), "{}", String::from_utf8_lossy(&mg.stderr));
    assert!(!merged.exists(), "make lib left a library holding the failed cell");
    let _ = std::fs::remove_dir_all(&t);
}
