//! The command line of the built binary: usage errors, help and exit codes (no ngspice run).

use std::process::{Command, Output};

fn run(args: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_fermata-check")).args(args).output().unwrap()
}

fn stderr(o: &Output) -> String {
    String::from_utf8_lossy(&o.stderr).into_owned()
}

#[test]
fn usage_errors_exit_2_with_a_message() {
    for (args, says) in [
        (&[][..], "Usage"),
        (&["nosuch"], "nosuch"),
        (&["char", "--nosuch"], "--nosuch"),
        (&["char", "--jobs"], "--jobs"),
        (&["char", "--jobs", "0"], "not a positive count"),
        (&["points"], "FILE"),
        (&["pending"], "FILE"),
    ] {
        let o = run(args);
        assert_eq!(o.status.code(), Some(2), "{args:?}");
        assert!(stderr(&o).contains(says), "{args:?}: {}", stderr(&o));
    }
}

#[test]
fn help_exits_0() {
    let o = run(&["char", "--help"]);
    assert_eq!(o.status.code(), Some(0));
    let out = String::from_utf8_lossy(&o.stdout);
    for flag in ["--corners", "--cells", "--jobs", "--no-cache", "--build"] {
        assert!(out.contains(flag), "{flag}: {out}");
    }
}

#[test]
fn pending_exit_codes() {
    let dir = std::env::temp_dir().join(format!("fermata-cli-{}", std::process::id()));
    std::fs::create_dir_all(&dir).unwrap();
    let plan = dir.join("plan");
    std::fs::write(&plan, "plan:csm  the current-source models are not built\n").unwrap();
    let gate = dir.join("gate");
    std::fs::write(&gate, "fermata:reference:tt_027C_1v80/plain  not met\n").unwrap();
    let garbled = dir.join("garbled");
    std::fs::write(&garbled, "plancsm not a key\n").unwrap();

    assert_eq!(run(&["pending", plan.to_str().unwrap()]).status.code(), Some(0));
    assert_eq!(run(&["pending", gate.to_str().unwrap()]).status.code(), Some(1));
    for p in [garbled, dir.join("missing")] {
        let o = run(&["pending", p.to_str().unwrap()]);
        assert_eq!(o.status.code(), Some(2), "{}", p.display());
        assert!(stderr(&o).starts_with("fermata-check pending: "), "{}", stderr(&o));
    }
    let _ = std::fs::remove_dir_all(&dir);
}

#[test]
fn points_reports_a_missing_file() {
    let o = run(&["points", "/nonexistent/sample.toml", "--jobs", "1", "--no-cache", "--build", "/nonexistent/build"]);
    assert_eq!(o.status.code(), Some(2));
    assert!(stderr(&o).starts_with("fermata-check points: "), "{}", stderr(&o));
}

#[test]
fn corners_prints_the_corners_that_a_configuration_judges() {
    let o = run(&["corners", "signoff/fermata-ci.toml"]);
    assert_eq!(o.status.code(), Some(0), "{}", stderr(&o));
    assert_eq!(String::from_utf8_lossy(&o.stdout), "tt_027C_1v80,ss_n40C_1v60,ff_n40C_1v95\n");
    let o = run(&["corners", "signoff/fermata.toml"]);
    assert_eq!(String::from_utf8_lossy(&o.stdout).trim().split(',').count(), 9);

    // The limits file names no lib, and a missing configuration can't be read
    for (config, says) in [("signoff/fermata.limits.toml", "has no lib"), ("signoff/nokit.toml", "nokit.toml")] {
        let o = run(&["corners", config]);
        assert_eq!(o.status.code(), Some(2), "{config}");
        assert!(o.stdout.is_empty() && stderr(&o).starts_with("fermata-check corners: ") && stderr(&o).contains(says), "{config}: {}", stderr(&o));
    }
}

#[test]
fn a_bench_refuses_a_corner_of_another_tree_before_it_prints() {
    let hash = run(&["tree-hash"]);
    assert_eq!(hash.status.code(), Some(0));
    let tree = String::from_utf8(hash.stdout).unwrap().trim().to_string();
    assert_eq!(tree.len(), 64);

    let build = std::env::temp_dir().join(format!("fermata-cli-stale-{}", std::process::id()));
    let dir = build.join("char/tt_027C_1v80");
    std::fs::create_dir_all(&dir).unwrap();
    let other = "0".repeat(64);
    let manifest = |source_tree: &str| {
        std::fs::write(dir.join("manifest.json"), format!("{{\"corner\": \"tt_027C_1v80\", {source_tree}\"written\": [], \"left_out\": []}}")).unwrap();
    };
    let bench = |what: &str| {
        let mut words = vec!["bench", what, "--corner", "tt_027C_1v80", "--build", build.to_str().unwrap()];
        if what == "gain" {
            words.extend(["--cells", "sky130_fd_sc_hd__nor2_1"]);
        }
        run(&words)
    };

    manifest(&format!("\"source_tree\": \"{other}\", "));
    for what in ["csm", "gain", "paths", "model-latch"] {
        let o = bench(what);
        assert_eq!(o.status.code(), Some(2), "{what}");
        assert!(o.stdout.is_empty(), "{what}");
        let e = stderr(&o);
        assert!(e.contains("corner tt_027C_1v80") && e.contains(&format!("was written by source tree {other}, not by this tree {tree}")), "{what}: {e}");
    }
    manifest("");
    assert!(stderr(&bench("csm")).contains("holds no source_tree"));
    std::fs::remove_file(dir.join("manifest.json")).unwrap();
    assert!(stderr(&bench("csm")).contains("manifest.json"));

    // This tree's corner passes the check and fails later, on the missing cell files
    manifest(&format!("\"source_tree\": \"{tree}\", "));
    let e = stderr(&bench("csm"));
    assert!(!e.contains("source tree") && e.contains("sky130_fd_sc_hd__inv_1.json"), "{e}");
    std::fs::remove_dir_all(&build).ok();
}

// A scratch build of this tree at tt_027C_1v80 holding every latch of cells/library.toml, the
// last one left out with its figures; signoff/pending holds no csm row for it, so it is judged
#[test]
fn the_model_latch_bench_prints_its_figures_and_fails_without_them() {
    use fermata_check::charfile::{CellChar, LatchStudy, LeftOut, Manifest, ModelLatch, RunInfo};
    let root = std::path::PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let latches: Vec<String> = fermata_check::cells::load_library(&root).unwrap().cells.into_iter().filter(|c| c.kind == fermata_check::cells::Kind::Latch).map(|c| c.name).collect();
    assert!(latches.len() >= 2, "{latches:?}");
    let corner = "tt_027C_1v80";
    let build = std::env::temp_dir().join(format!("fermata-cli-model-latch-{}", std::process::id()));
    let dir = build.join("char").join(corner);
    let _ = std::fs::remove_dir_all(&build);
    std::fs::create_dir_all(&dir).unwrap();

    let run_info = RunInfo { command: "t".into(), fermata_build_id: "t".into(), ngspice_version: "t".into(), started_utc: "t".into() };
    let tree = String::from_utf8(run(&["tree-hash"]).stdout).unwrap().trim().to_string();
    let mut manifest = Manifest {
        corner: corner.into(),
        run: run_info.clone(),
        source_tree: tree,
        written: latches.clone(),
        left_out: vec![],
        csm_written: vec![],
        csm_left_out: vec![],
        arcs_left_out: vec![],
        model_latch_written: vec![],
        model_latch_left_out: vec![],
    };
    let cause = "rate 0.0108 per ns against 0.0100 per ns, 8.00 % off (limit 5 %)";
    for (k, cell) in latches.iter().enumerate() {
        let last = k + 1 == latches.len();
        let rate_error = if last { 8.0 } else { 1.0 + k as f64 };
        let model = ModelLatch {
            written: !last,
            left_out: last.then(|| cause.to_string()),
            rate_error_pct: Some(rate_error),
            oscillation_agrees: Some(true),
            worst_share: Some(rate_error / 5.0),
            ..Default::default()
        };
        if last {
            manifest.model_latch_left_out.push(LeftOut { cell: cell.clone(), reason: cause.into() });
        } else {
            manifest.model_latch_written.push(cell.clone());
        }
        let ch = CellChar {
            cell: cell.clone(),
            corner: corner.into(),
            process: "tt".into(),
            vdd: 1.8,
            temp: 27.0,
            run: run_info.clone(),
            pins: Default::default(),
            arcs: vec![],
            cache_keys: vec![],
            csm: None,
            gate: None,
            pulse_widths: vec![],
            arcs_left_out: vec![],
            latch: Some(LatchStudy { gate: "g".into(), rate: Some(1e10), oscillates: Some(false), ..Default::default() }),
            model_latch: Some(model),
        };
        std::fs::write(dir.join(format!("{cell}.json")), serde_json::to_string(&ch).unwrap()).unwrap();
    }
    std::fs::write(dir.join("manifest.json"), serde_json::to_string(&manifest).unwrap()).unwrap();

    let bench = |env_corner: bool| {
        let mut c = Command::new(env!("CARGO_BIN_EXE_fermata-check"));
        c.args(["bench", "model-latch", "--build", build.to_str().unwrap()]);
        if env_corner {
            c.env("SIGNOFF_CORNER", corner);
        } else {
            c.env_remove("SIGNOFF_CORNER").args(["--corner", corner]);
        }
        c.output().unwrap()
    };
    for env_corner in [true, false] {
        let o = bench(env_corner);
        assert_eq!(o.status.code(), Some(0), "{}", stderr(&o));
        let out = String::from_utf8_lossy(&o.stdout).into_owned();
        let last = latches.last().unwrap();
        assert!(out.contains(&format!("model latch {last} left out at {corner} with no csm:{last}:{corner} row in signoff/pending, judged on its figures: {cause}\n")), "{out}");
        assert!(out.ends_with("model_latch_worst_share = 1.600000\nmodel_latch_oscillation_mismatches = 0\n"), "{out}");
    }

    // The first latch's file gone: no figure, and a non-zero exit
    std::fs::remove_file(dir.join(format!("{}.json", latches[0]))).unwrap();
    let o = bench(true);
    assert_eq!(o.status.code(), Some(2));
    assert!(o.stdout.is_empty() && stderr(&o).starts_with("fermata-check bench: ") && stderr(&o).contains(&latches[0]), "{}", stderr(&o));
    std::fs::remove_dir_all(&build).ok();
}
