//! Models written from real extractions (nor2_1 and fermata__nor2b_1 at tt_027C_1v80) in plain
//! ngspice: they start and run with no load, and the NOR2 with both inputs high holds its output at
//! 0 V with no more current than the transistor netlist.

mod common;

use fermata_check::csm::writer;
use std::path::{Path, PathBuf};
use std::process::Command;

/// Runs a deck in plain ngspice with NGSPICE_INPUT_DIR at the models' root and returns its output;
/// an error line or a failed run fails.
fn ngspice(deck: &Path, tables: &Path) -> String {
    let out = Command::new("ngspice").arg("-b").arg(deck).env("NGSPICE_INPUT_DIR", tables).output().expect("ngspice is missing");
    let text = format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr));
    assert!(out.status.success(), "ngspice failed:\n{text}");
    for bad in ["rror", "Timestep too small", "cannot open", "Not enough"] {
        assert!(!text.contains(bad), "ngspice printed '{bad}':\n{text}");
    }
    text
}

fn value(text: &str, name: &str) -> f64 {
    let line = text.lines().find(|l| l.split_once('=').is_some_and(|(n, _)| n.trim() == name)).unwrap_or_else(|| panic!("no {name} in:\n{text}"));
    line.split_once('=').unwrap().1.split_whitespace().next().unwrap().parse().unwrap()
}

#[test]
fn written_models_run_unloaded_and_hold_a_nor2_low() {
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let work = std::env::temp_dir().join(format!("fermata-csm-model-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&work);
    let csm_root = work.join("csm");
    std::fs::create_dir_all(&csm_root).unwrap();
    for (_, m) in common::extract(&root, &work, &["sky130_fd_sc_hd__nor2_1", "fermata__nor2b_1"]) {
        writer::write(&m, &csm_root, &["test model".to_string()]).unwrap();
    }
    let nor2 = csm_root.join("tt_027C_1v80/sky130_fd_sc_hd__nor2_1.sp");
    let nor2b = csm_root.join("tt_027C_1v80/fermata__nor2b_1.sp");
    let models = fermata_check::char::models_path("sky130hd", &fermata_check::char::pdk_root().unwrap()).unwrap();

    // The buffered NOR2 with nothing on its output or its inner nodes
    let deck = work.join("unloaded.sp");
    std::fs::write(
        &deck,
        format!(
            "* unloaded buffered NOR2 model\n.include \"{}\"\nvgnd vgnd 0 0\nvpwr vpwr 0 1.8\nva a 0 PWL(0 0 100p 0 150p 1.8 600p 1.8 650p 0)\nvb b 0 0\n\
             xm a b vgnd vgnd vpwr vpwr y fermata__nor2b_1__csm\n.control\ntran 1p 1n\nmeas tran y_low find v(y) at=500p\nmeas tran y_high find v(y) at=990p\n\
             meas tran n2_low find v(xm.n2) at=990p\n.endc\n.end\n",
            nor2b.display()
        ),
    )
    .unwrap();
    let out = ngspice(&deck, &csm_root);
    assert!(value(&out, "y_low") < 0.05 && value(&out, "y_high") > 1.75 && value(&out, "n2_low") < 0.05, "{out}");

    // A = B = VDD with the output held at 0 V: the model against the transistor netlist
    let deck = work.join("both_high.sp");
    std::fs::write(
        &deck,
        format!(
            "* NOR2 with both inputs high\n.lib \"{}\" tt\n.include \"{}\"\n.include \"{}\"\nvgnd vgnd 0 0\nvpwr vpwr 0 1.8\nva a 0 1.8\nvb b 0 1.8\n\
             vym ym 0 0\nvyt yt 0 0\nxm a b vgnd vgnd vpwr vpwr ym sky130_fd_sc_hd__nor2_1__csm\nxt a b vgnd vgnd vpwr vpwr yt sky130_fd_sc_hd__nor2_1\n\
             .control\nop\nprint i(vym) i(vyt)\n.endc\n.end\n",
            models.display(),
            root.join("cells/sky130_fd_sc_hd__nor2_1.spice").display(),
            nor2.display()
        ),
    )
    .unwrap();
    let out = ngspice(&deck, &csm_root);
    let (model, transistor) = (value(&out, "i(vym)"), value(&out, "i(vyt)"));
    eprintln!("NOR2 at A = B = 1.8 V, Y = 0 V: model {model:e} A, transistor {transistor:e} A");
    // The sum of inputs without the stack node would give minus the idle pull-up, about -1e-4 A.
    assert!(model.abs() < 1e-9 && (model - transistor).abs() < 1e-9, "model {model:e} A, transistor {transistor:e} A");
    std::fs::remove_dir_all(&work).ok();
}
