//! The pulse-load bench's run against a plain ngspice deck of the same pulse (needs PDK_ROOT and
//! ngspice on PATH)

use fermata_check::char::Setup;
use fermata_check::ngspice::pool::Pool;
use fermata_check::nldm::{self, LATCH_EDGE_START, RELEASE_AT, RELEASE_RAMP};
use fermata_check::pulse_load::{run_pulse, WrittenPulse};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

const CELL: &str = "fermata__srnor_1";
const PORTS: &str = ".subckt fermata__srnor_1 S R VGND VNB VPB VPWR Q QN";

/// Time, S and Q from a wrdata file
fn read_waves(path: &Path) -> Vec<[f64; 3]> {
    let text = std::fs::read_to_string(path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
    let rows: Vec<[f64; 3]> = text
        .lines()
        .map(|l| {
            let v: Vec<f64> = l.split_whitespace().map(|x| x.parse().unwrap()).collect();
            [v[0], v[1], v[2]]
        })
        .collect();
    assert!(rows.len() > 100, "{}: {} samples", path.display(), rows.len());
    rows
}

/// The first rising crossing of `level` in column `col`, between samples
fn rising(rows: &[[f64; 3]], col: usize, level: f64) -> Option<f64> {
    rows.windows(2).find_map(|w| (w[0][col] < level && w[1][col] >= level).then(|| w[0][0] + (level - w[0][col]) / (w[1][col] - w[0][col]) * (w[1][0] - w[0][0])))
}

#[test]
fn a_pulse_at_max_capacitance_agrees_with_a_plain_deck() {
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let su = Setup::read(&root).unwrap();
    let cell = su.cell(CELL).unwrap();
    let corner = su.limits.select(&["tt_027C_1v80".to_string()]).unwrap().remove(0);
    let vdd = corner.vdd;
    let slew = 1.5e-9;
    let work = std::env::temp_dir().join(format!("fermata-pulse-load-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&work);
    std::fs::create_dir_all(&work).unwrap();
    let circuit = nldm::fixture_circuit(&root, "pincap.sp", "pincap", &su.models, cell, &corner.process, vdd, &su.header, 1).unwrap();
    let mut pool = Pool::with_executable(1, &work.join("run"), None, PathBuf::from(env!("CARGO_BIN_EXE_fermata-check"))).unwrap();

    // 1494 ps, the width at 0.5 fF, with 86.07 fF on both outputs and with 40 fF on Q alone
    let cases = [(1494e-12, 86.07e-15, 86.07e-15), (1494e-12, 40e-15, 0.5e-15)];
    let (tw, _) = nldm::edge_params(&su.header, slew).unwrap();
    let shares = &su.header.driver_waveform.index_2;
    let netlist = root.join(&cell.netlist);
    assert!(std::fs::read_to_string(&netlist).unwrap().lines().any(|l| l.trim() == PORTS));
    std::fs::write(work.join(".spiceinit"), "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n").unwrap();
    for (k, (width, q, qn)) in cases.into_iter().enumerate() {
        let p = WrittenPulse { cell: CELL.into(), pin: "S".into(), related_output_pin: "Q".into(), high: true, slew, width, loads: BTreeMap::from([("Q".to_string(), q), ("QN".to_string(), qn)]) };
        let bench = run_pulse(&mut pool, &circuit, cell, &p, &corner, &su.header).unwrap();

        // S as two superposed edges of the driver waveform, the second inverted and delayed by
        // the width; R asserted at the start and released first
        let rise: Vec<String> = tw.iter().zip(shares).map(|((_, t), s)| format!("{:e} {:e}", LATCH_EDGE_START + t, s * vdd)).collect();
        let fall: Vec<String> = tw.iter().zip(shares).map(|((_, t), s)| format!("{:e} {:e}", LATCH_EDGE_START + width + t, -s * vdd)).collect();
        let stop = LATCH_EDGE_START + width + tw.last().unwrap().1 + 20.0 * bench.t_pn;
        let deck = format!(
            "* {CELL} S pulse of {width:e} s, {q:e} F on Q and {qn:e} F on QN
.lib \"{models}\" {process}
.include \"{netlist}\"
.temp {temp}
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
xlatch s r vgnd vgnd vpwr vpwr q qn {CELL}
vr r 0 PWL(0 {vdd} {release:e} {vdd} {released:e} 0)
vs s s2 PWL(0 0 {rise})
vs2 s2 0 PWL(0 0 {fall})
vh h 0 PWL(0 0 {rise})
xheld h r vgnd vgnd vpwr vpwr hq hqn {CELL}
cq q 0 {q:e}
cqn qn 0 {qn:e}
chq hq 0 {q:e}
chqn hqn 0 {qn:e}
.control
set wr_singlescale
tran 1e-12 {stop:e} 0 1e-12
wrdata pulse.txt v(s) v(q)
wrdata held.txt v(h) v(hq)
.endc
.end
",
            models = su.models.display(),
            process = corner.process,
            netlist = netlist.display(),
            temp = corner.temp,
            release = RELEASE_AT,
            released = RELEASE_AT + RELEASE_RAMP,
            rise = rise.join(" "),
            fall = fall.join(" "),
        );
        std::fs::write(work.join("pulse.sp"), deck).unwrap();
        let run = Command::new("ngspice").arg("-b").arg("pulse.sp").current_dir(&work).output().expect("ngspice is not on PATH");
        let log = format!("{}\n{}", String::from_utf8_lossy(&run.stdout), String::from_utf8_lossy(&run.stderr));
        assert!(run.status.success(), "ngspice -b pulse.sp: {}\n{log}", run.status);

        // t_pn: the held input's 50 % crossing to Q's 90 %; the pulse's last value of Q
        let held = read_waves(&work.join("held.txt"));
        let t_pn = rising(&held, 2, 0.9 * vdd).unwrap() - rising(&held, 1, 0.5 * vdd).unwrap();
        let pulse = read_waves(&work.join("pulse.txt"));
        let end_share = pulse.last().unwrap()[2] / vdd;
        eprintln!("case {k}: t_pn {:.2} ps against {:.2} ps plain; end share {:.4} against {:.4} plain", bench.t_pn * 1e12, t_pn * 1e12, bench.end_share, end_share);
        assert!((bench.t_pn - t_pn).abs() < 0.005 * t_pn, "case {k}: t_pn {:e} against {t_pn:e}", bench.t_pn);
        assert!((bench.end_share - end_share).abs() < 0.02, "case {k}: end share {} against {end_share}", bench.end_share);
        assert_eq!(bench.sets, k == 1, "case {k}");
    }
    pool.shutdown();
}
