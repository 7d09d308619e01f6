//! The related-load screen of srnor_1's S to Q against a plain deck (needs PDK_ROOT and ngspice on PATH)

use fermata_check::cells;
use fermata_check::char::Setup;
use fermata_check::corners::spec_row;
use fermata_check::kit::read_grid;
use fermata_check::ngspice::pool::{Outcome, Pool, PoolJob};
use fermata_check::nldm::{self, InEdge, Levels, COPIES, LATCH_EDGE_START, RELEASE_AT, RELEASE_RAMP, TMAX_FLOOR};
use std::path::{Path, PathBuf};
use std::process::Command;

const CELL: &str = "fermata__srnor_1";
const PORTS: &str = ".subckt fermata__srnor_1 S R VGND VNB VPB VPWR Q QN";

/// The first rising crossing of `level` in column `col` after `after`, between samples
fn rising(rows: &[Vec<f64>], col: usize, level: f64, after: f64) -> Option<f64> {
    rows.windows(2).find_map(|w| {
        let (t0, v0, t1, v1) = (w[0][0], w[0][col], w[1][0], w[1][col]);
        (t1 > after && v0 < level && v1 >= level).then(|| t0 + (level - v0) / (v1 - v0) * (t1 - t0))
    })
}

/// Time, S and Q from a wrdata file
fn read_waves(path: &Path) -> Vec<Vec<f64>> {
    let text = std::fs::read_to_string(path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
    let rows: Vec<Vec<f64>> = text
        .lines()
        .enumerate()
        .map(|(n, l)| {
            let row: Vec<f64> = l.split_whitespace().map(|x| x.parse().unwrap_or_else(|e| panic!("{} line {}: {x:?}: {e}", path.display(), n + 1))).collect();
            assert_eq!(row.len(), 3, "{} line {}: {} columns, not time, v(s) and v(q)", path.display(), n + 1, row.len());
            row
        })
        .collect();
    assert!(rows.len() > 100, "{}: {} samples", path.display(), rows.len());
    rows
}

#[test]
fn the_s_to_q_screen_holds_in_a_plain_deck() {
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let su = Setup::read(&root).unwrap();
    let cell = su.cell(CELL).unwrap();
    let corner = su.limits.select(&["tt_027C_1v80".to_string()]).unwrap().remove(0);
    let arc = cells::arcs(cell).unwrap().into_iter().find(|a| a.related_pin == "S" && a.output == "Q").unwrap();
    assert_eq!(arc.latch.as_ref().and_then(|l| l.related_output.as_deref()), Some("QN"));
    let limit = spec_row(&root, "timed_path_error_pct").unwrap().max.unwrap();

    // The screen's point: fastest slew, lightest load, 0 and the largest load on QN
    assert_eq!(cell.grid, "sky130_fd_sc_hd__nor2_1");
    let (slews, loads) = read_grid(&su.kit_text, &cell.grid).unwrap();
    let slew = slews[0] * su.tu;
    let load = loads[0] * su.cu;
    let related = [0.0, loads[loads.len() - 1] * su.cu];

    // The fixture, as char runs it
    let lv = Levels { vdd: corner.vdd, h: &su.header };
    let circuit = nldm::fixture_circuit(&root, "arc.sp", "arc", &su.models, cell, &corner.process, corner.vdd, &su.header, COPIES).unwrap();
    let batch = related
        .iter()
        .map(|&r| {
            let job = nldm::arc_job(format!("srnor S-Q related {r:e}"), cell, &arc, InEdge::Rise, slew, &[load], Some(r), TMAX_FLOOR, &corner, &lv).unwrap();
            PoolJob { circuit: circuit.clone(), job, cost: 1.0 }
        })
        .collect();
    let work = std::env::temp_dir().join(format!("fermata-latch-screen-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&work);
    std::fs::create_dir_all(&work).unwrap();
    let mut pool = Pool::with_executable(1, &work.join("run"), None, PathBuf::from(env!("CARGO_BIN_EXE_fermata-check"))).unwrap();
    let out = pool.run(batch);
    pool.shutdown();
    let fixture: Vec<f64> = out
        .iter()
        .map(|o| match o {
            Outcome::Ok { result, .. } => result.values["delay_1"],
            Outcome::Failed(f) => panic!("{}: {}\n{}", f.id, f.error, f.log.join("\n")),
        })
        .collect();

    // The plain deck: one latch, R released as in the fixture, S on the driver waveform
    let netlist = root.join(&cell.netlist);
    let netlist_text = std::fs::read_to_string(&netlist).unwrap();
    assert!(netlist_text.lines().any(|l| l.trim() == PORTS), "{}: no line {PORTS:?}", netlist.display());
    let (tw, _) = nldm::edge_params(&su.header, slew).unwrap();
    let shares = &su.header.driver_waveform.index_2;
    assert_eq!(tw.len(), shares.len());
    let vdd = corner.vdd;
    let s_pwl: Vec<String> = tw.iter().zip(shares).map(|((_, t), s)| format!("{:e} {:e}", LATCH_EDGE_START + t, s * vdd)).collect();
    let deck = format!(
        "* {CELL} S to Q rising, slew {slew:e} s, {load:e} F on Q
.lib \"{models}\" {process}
.include \"{netlist}\"
.temp {temp}
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
xlatch s r vgnd vgnd vpwr vpwr q qn {CELL}
vr r 0 PWL(0 {vdd} {release:e} {vdd} {released:e} 0)
vs s 0 PWL(0 0 {s_pwl})
cq q 0 {load:e}
cqn qn 0 {zero:e}
.control
set wr_singlescale
tran 1e-12 2e-9 0 1e-12
wrdata zero.txt v(s) v(q)
alter cqn = {heavy:e}
tran 1e-12 2e-9 0 1e-12
wrdata heavy.txt v(s) v(q)
.endc
.end
",
        models = su.models.display(),
        process = corner.process,
        netlist = netlist.display(),
        temp = corner.temp,
        release = RELEASE_AT,
        released = RELEASE_AT + RELEASE_RAMP,
        s_pwl = s_pwl.join(" "),
        zero = related[0],
        heavy = related[1],
    );
    std::fs::write(work.join("latch.sp"), deck).unwrap();

    // The worker's kit settings, read by ngspice from the folder it starts in
    std::fs::write(work.join(".spiceinit"), "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n").unwrap();
    let run = Command::new("ngspice").arg("-b").arg("latch.sp").current_dir(&work).output().expect("ngspice is not on PATH");
    let log = format!("{}\n{}", String::from_utf8_lossy(&run.stdout), String::from_utf8_lossy(&run.stderr));
    assert!(run.status.success(), "ngspice -b latch.sp: {}\n{log}", run.status);

    // 50 % of S to 50 % of Q
    let plain: Vec<f64> = ["zero.txt", "heavy.txt"]
        .iter()
        .map(|f| {
            let rows = read_waves(&work.join(f));
            let s = rising(&rows, 1, vdd / 2.0, 0.0).unwrap_or_else(|| panic!("{f}: S never rises\n{log}"));
            let q = rising(&rows, 2, vdd / 2.0, s).unwrap_or_else(|| panic!("{f}: Q never rises after S\n{log}"));
            q - s
        })
        .collect();

    for ((r, f), p) in related.iter().zip(&fixture).zip(&plain) {
        eprintln!("{:.5} fF on QN: fixture {:.2} ps, plain deck {:.2} ps", r * 1e15, f * 1e12, p * 1e12);
        assert!(((f - p) / p).abs() < 0.01, "{r:e} F on QN: fixture {f:e} s, plain deck {p:e} s");
    }
    for (name, d) in [("fixture", &fixture), ("plain deck", &plain)] {
        let share = 100.0 * (d[1] - d[0]).abs() / d[1];
        eprintln!("{name}: the delay at zero on QN is {share:.1} % off, against the timed-path limit of {limit} %");
        assert!(share > limit, "{name}: {share} % against {limit} %");
    }
    std::fs::remove_dir_all(&work).ok();
}
