//! tests/cases/yosys_map.sh (`make yosys-map`) on a library written from the project's cells with
//! made-up tables, which only the mapping reads, and on missing or garbled inputs.
//! Needs PDK_ROOT (the kit's header and LEF), yosys and tclsh.

use fermata_check::cells::{TimingType, arcs, load_library};
use fermata_check::charfile::{ArcTables, BetweenPoints, CellChar, PinCap, RunInfo};
use fermata_check::corners::Corner;
use fermata_check::kit::{kit_liberty_path, read_header};
use fermata_check::lef::cell_area;
use fermata_check::liberty::write_cell_library;
use std::path::{Path, PathBuf};
use std::process::Command;

const CORNER: &str = "tt_027C_1v80";

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn pdk() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into()))
}

/// A 7 by 7 table rising with slew and load, from `base` seconds.
fn table(base: f64) -> Vec<Vec<f64>> {
    (0..7).map(|i| (0..7).map(|j| base + (i as f64) * 4e-12 + (j as f64) * 9e-12).collect()).collect()
}

/// A scratch folder, emptied first and removed on drop.
struct Scratch(PathBuf);

impl Scratch {
    fn new(tag: &str) -> Scratch {
        let d = std::env::temp_dir().join(format!("fermata_yosys_{tag}_{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&d);
        std::fs::create_dir_all(&d).unwrap();
        Scratch(d)
    }
}

impl Drop for Scratch {
    fn drop(&mut self) {
        let _ = std::fs::remove_dir_all(&self.0);
    }
}

/// Every cell of cells/library.toml written at one corner and merged by tcl/merge_lib.tcl.
fn library(build: &Path) -> PathBuf {
    let lib = load_library(&root()).unwrap();
    let text = std::fs::read_to_string(kit_liberty_path("sky130hd", &pdk()).unwrap()).unwrap();
    let header = read_header(&text).unwrap();
    let corner = Corner { name: CORNER.into(), process: "tt".into(), vdd: 1.8, temp: 27.0 };
    let cells = build.join("lib").join(CORNER).join("cells");
    std::fs::create_dir_all(&cells).unwrap();
    std::fs::create_dir_all(build.join("char").join(CORNER)).unwrap();
    let mut written = vec![];
    for (k, cell) in lib.cells.iter().enumerate() {
        let index_1: Vec<f64> = (0..7).map(|i| 1e-11 * 2f64.powi(i)).collect();
        let index_2: Vec<f64> = (0..7).map(|j| 5e-16 * 2.5f64.powi(j)).collect();
        let base = 20e-12 + k as f64 * 3e-12;
        // A latch arc fills the two tables of its output edge; one through both gates has a third
        // axis, whose rows repeat the two-axis table at each related load.
        let arc_tables = arcs(cell)
            .unwrap()
            .into_iter()
            .map(|a| {
                let related_output = a.latch.as_ref().and_then(|l| l.related_output.clone());
                let index_3 = if related_output.is_some() { vec![0.0, 1e-14] } else { vec![] };
                let shaped = |t: Vec<Vec<f64>>| if index_3.is_empty() { t } else { t.into_iter().flatten().map(|v| vec![v, v + 1e-12]).collect() };
                let rises = a.timing_type == TimingType::Preset;
                let keep = |t: Vec<Vec<f64>>, rise: bool| if a.latch.is_some() && rise != rises { vec![] } else { shaped(t) };
                ArcTables {
                    related_pin: a.related_pin,
                    output: a.output,
                    timing_sense: a.sense.liberty_name().into(),
                    side_state: a.side_state,
                    index_1: index_1.clone(),
                    index_2: index_2.clone(),
                    cell_rise: keep(table(base), true),
                    cell_fall: keep(table(base + 2e-12), false),
                    rise_transition: keep(table(base + 5e-12), true),
                    fall_transition: keep(table(base + 4e-12), false),
                    between_points: BetweenPoints::default(),
                    timing_type: a.timing_type.liberty_name().into(),
                    related_output_pin: related_output,
                    index_3,
                }
            })
            .collect();
        let pins = cell
            .inputs()
            .iter()
            .map(|p| (p.to_string(), PinCap { rise_capacitance: 2.3e-15, fall_capacitance: 2.2e-15, slew: 1e-10, spread: None }))
            .collect();
        let ch = CellChar {
            cell: cell.name.clone(),
            corner: CORNER.into(),
            process: "tt".into(),
            vdd: 1.8,
            temp: 27.0,
            run: RunInfo {
                command: "tests/yosys_map.rs".into(),
                fermata_build_id: "test".into(),
                ngspice_version: "none".into(),
                started_utc: String::new(),
            },
            pins,
            arcs: arc_tables,
            cache_keys: vec![],
            csm: None,
            gate: None,
            pulse_widths: vec![],
            arcs_left_out: vec![],
            latch: None,
            model_latch: None,
        };
        let area = cell_area(&root(), &cell.name, &cell.netlist, &pdk()).unwrap();
        let text = write_cell_library(&header, &corner, cell, &ch, area).unwrap();
        std::fs::write(cells.join(format!("{}.lib", cell.name)), text).unwrap();
        written.push(format!("\"{}\"", cell.name));
    }
    let tree = fermata_check::tree::hash(&root()).unwrap();
    std::fs::write(
        build.join("char").join(CORNER).join("manifest.json"),
        format!("{{\"corner\": \"{CORNER}\", \"source_tree\": \"{tree}\", \"written\": [{}]}}", written.join(", ")),
    )
    .unwrap();
    let out = Command::new("tclsh").arg(root().join("tcl/merge_lib.tcl")).arg(build).arg(CORNER).arg(&tree).output().unwrap();
    assert!(out.status.success(), "{}", String::from_utf8_lossy(&out.stderr));
    build.join("lib").join(CORNER).join(format!("fermata_{CORNER}.lib"))
}

/// Exit status and stdout plus stderr of the runner.
fn run(args: &[&Path]) -> (bool, String) {
    let out = Command::new("bash").arg(root().join("tests/cases/yosys_map.sh")).args(args).output().expect("bash runs");
    let text = format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr));
    (out.status.success(), text)
}

fn fails_with(args: &[&Path], words: &[&str]) {
    let (ok, text) = run(args);
    assert!(!ok, "the runner passed: {text}");
    for w in words {
        assert!(text.contains(w), "'{w}' not in: {text}");
    }
}

#[test]
fn the_adder_maps_onto_every_cell_kind_and_proves_equal() {
    let s = Scratch::new("good");
    let lib = library(&s.0.join("build"));
    let (ok, text) = run(&[&lib]);
    assert!(ok, "{text}");
    assert!(text.contains("adder4 maps to") && text.contains("equivalent to its RTL"), "{text}");
    let cells: usize = text.split("maps to ").nth(1).unwrap().split(' ').next().unwrap().parse().unwrap();
    let area: f64 = text.split("area ").nth(1).unwrap().split(' ').next().unwrap().parse().unwrap();
    assert!(cells > 0, "{text}");
    // Every cell of the library has an area of whole kit sites (0.46 by 2.72 um).
    let site = 0.46 * 2.72;
    assert!(area >= cells as f64 * 3.0 * site - 1e-6, "{text}");
    assert!(((area / site) - (area / site).round()).abs() < 1e-3, "{text}");
}

#[test]
fn a_missing_library_fails() {
    let s = Scratch::new("nolib");
    fails_with(&[&s.0.join("fermata_nothere.lib")], &["fermata_nothere.lib", "missing"]);
}

#[test]
fn a_garbled_library_fails() {
    let s = Scratch::new("badlib");
    let lib = library(&s.0.join("build"));
    let text = std::fs::read_to_string(&lib).unwrap();
    let cut = s.0.join("cut.lib");
    std::fs::write(&cut, &text[..text.len() / 2]).unwrap();
    fails_with(&[&cut], &["cut.lib", "yosys failed", "ABC failed"]);
    let nofunc = s.0.join("nofunc.lib");
    std::fs::write(&nofunc, text.replace("function : \"!A\";", "function : \"!Q\";")).unwrap();
    fails_with(&[&nofunc], &["nofunc.lib", "yosys failed"]);
}

#[test]
fn a_garbled_or_sequential_design_fails() {
    let s = Scratch::new("baddesign");
    let lib = library(&s.0.join("build"));
    let rtl = std::fs::read_to_string(root().join("tests/cases/adder4.v")).unwrap();
    let cut = s.0.join("cut.v");
    std::fs::write(&cut, rtl.replace("endmodule", "")).unwrap();
    fails_with(&[&lib, &cut], &["cut.v", "yosys failed", "syntax error"]);
    // An implicit wire, which Yosys warns of.
    let implicit = s.0.join("implicit.v");
    std::fs::write(&implicit, rtl.replace("    assign {cout, sum} = a + b + cin;", "    assign t = a[0];\n    assign {cout, sum} = a + b + cin + t;")).unwrap();
    fails_with(&[&lib, &implicit], &["implicit.v", "yosys warns", "implicitly declared"]);
    // A flip-flop, which no library cell maps.
    let seq = s.0.join("seq.v");
    std::fs::write(
        &seq,
        "module adder4 (input clk, input [3:0] a, input [3:0] b, input cin, output reg [3:0] sum, output reg cout);\n\
         always @(posedge clk) {cout, sum} <= a + b + cin;\nendmodule\n",
    )
    .unwrap();
    fails_with(&[&lib, &seq], &["seq.v", "yosys failed", "t:$*"]);
    fails_with(&[&lib, &s.0.join("nothere.v")], &["nothere.v", "missing"]);
}
