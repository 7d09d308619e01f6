//! signoff's benches, "name = value" a line. `csm` prints the model figures that `make` measured
//! from build/char/CORNER/CELL.json and simulates nothing again; `gain` simulates a gate's transfer
//! again on signoff's own netlist and models; `paper` prints the paper's examples through the solvers.

use crate::charfile::CellChar;
use crate::corners::Locked;
use crate::ngspice::pool::Pool;
use crate::steps::gate::{idle_level, run_transfer, transfer_circuit, Kit};
use std::path::Path;

fn read_char(build: &Path, corner: &str, cell: &str) -> Result<CellChar, String> {
    let p = build.join("char").join(corner).join(format!("{cell}.json"));
    let text = std::fs::read_to_string(&p).map_err(|e| format!("{}: {e}", p.display()))?;
    let ch: CellChar = serde_json::from_str(&text).map_err(|e| format!("{}: {e}", p.display()))?;
    if ch.corner != corner || ch.cell != cell {
        return Err(format!("{}: holds {} at {}", p.display(), ch.cell, ch.corner));
    }
    Ok(ch)
}

/// G of the CSM that char recorded for `cell` at `corner`
pub fn committed_g_csm(build: &Path, corner: &str, cell: &str) -> Result<f64, String> {
    let ch = read_char(build, corner, cell)?;
    let g = ch.gate.ok_or_else(|| format!("{cell} at {corner}: no gate figures in build/char"))?;
    match g.g_csm {
        Some(x) if x.is_finite() && x > 0.0 => Ok(x),
        Some(x) => Err(format!("{cell} at {corner}: the CSM's G is {x}")),
        None => Err(format!("{cell} at {corner}: no CSM G ({})", g.failure.unwrap_or_else(|| "not measured".into()))),
    }
}

/// The rows of the G agreement: the transfer's G simulated here against the CSM's G of build/char
pub fn gain_rows(g_transfer: f64, v_m: f64, g_csm: f64) -> Result<String, String> {
    if !(g_transfer.is_finite() && g_transfer > 0.0 && g_csm.is_finite() && g_csm > 0.0) {
        return Err(format!("G of the transfer {g_transfer} or of the CSM {g_csm} is not a positive number"));
    }
    let err = 100.0 * (g_csm - g_transfer).abs() / g_transfer;
    Ok(format!("v_m = {v_m:.6}\ng_transfer = {g_transfer:.6}\ng_csm = {g_csm:.6}\ng_error_pct = {err:.6}\n"))
}

/// decks/transfer.sp on `netlist` under `header` at the named corner, round by round on one worker
/// in `run_dir`, with no cache, so that every run is fresh
pub fn transfer_gain(root: &Path, corner: &str, cell: &str, header: &Path, netlist: &Path, run_dir: &Path) -> Result<(f64, f64), String> {
    let limits = Locked::read(root)?;
    let c = limits.select(&[corner.to_string()])?.remove(0);
    let lib = crate::cells::load_library(root)?;
    let cell = lib.cells.iter().find(|x| x.name == cell).ok_or_else(|| format!("cell '{cell}' is not in cells/library.toml"))?;
    let idle = idle_level(root, cell, &lib, c.vdd)?;
    let circuit = transfer_circuit(root, Kit::Header(header), cell, netlist, &c.process, c.vdd, idle)?;
    let mut pool = Pool::new(1, run_dir, None)?;
    let result = run_transfer(&mut pool, &circuit, c.vdd, &format!("{}/{}/bench/transfer", c.name, cell.name), c.temp);
    pool.shutdown();
    result.map(|g| (g.g, g.v_m))
}

/// Every latch gate's figures at every corner as a Markdown table, then each gate's least
/// resolution rate over the corners that have one. A gate without a file or without gate figures
/// "- CELL: R per ns at CORNER (no rate at ...)" over the corners' rates
fn least_rate_line(cell: &str, rates: &[(String, Option<f64>)]) -> Result<String, String> {
    let none: Vec<&str> = rates.iter().filter(|(_, r)| r.is_none()).map(|(c, _)| c.as_str()).collect();
    let mut line = match crate::gate::least_rate(rates).map_err(|e| format!("{cell}: {e}"))? {
        Some((c, r)) => format!("- {cell}: {:.3} per ns at {c}", r * 1e-9),
        None => format!("- {cell}: none"),
    };
    if !none.is_empty() {
        line.push_str(&format!(" (no rate at {})", none.join(", ")));
    }
    line.push('\n');
    Ok(line)
}

/// fails; a figure that is missing prints as "none" with its reason below the table.
pub fn gate_table(build: &Path, corners: &[String], cells: &[String]) -> Result<String, String> {
    let mut out = String::from("| gate | corner | V_m (V) | G transfer | G CSM | error (%) | RC (ps) | tau (ps) | alpha | region | G_c | f (GHz) | rate (1/ns) |\n|---|---|---|---|---|---|---|---|---|---|---|---|---|\n");
    let mut notes = vec![];
    let mut least = String::new();
    let show = |x: Option<f64>, scale: f64, digits: usize| x.map_or("none".to_string(), |v| format!("{:.*}", digits, v * scale));
    for cell in cells {
        let mut rates = vec![];
        for corner in corners {
            let ch = read_char(build, corner, cell)?;
            let g = ch.gate.ok_or_else(|| format!("{cell} at {corner}: no gate figures in build/char"))?;
            let p = g.prediction.clone().unwrap_or(crate::gate::Prediction { alpha: None, two_omega_tau: None, critical_gain: None, frequency: None, region: None, rate: None, notes: vec![] });
            let region = p.region.map_or("none".to_string(), |r| format!("{r:?}"));
            out.push_str(&format!(
                "| {cell} | {corner} | {} | {} | {} | {} | {} | {} | {} | {} | {} | {} | {} |\n",
                show(g.v_m, 1.0, 4),
                show(g.g_transfer, 1.0, 2),
                show(g.g_csm, 1.0, 2),
                show(g.g_error_pct, 1.0, 3),
                show(g.rc, 1e12, 2),
                show(g.tau, 1e12, 2),
                show(p.alpha, 1.0, 3),
                region,
                show(p.critical_gain, 1.0, 3),
                show(p.frequency, 1e-9, 2),
                show(p.rate, 1e-9, 2),
            ));
            if let Some(f) = &g.failure {
                notes.push(format!("- {cell} at {corner}: {f}"));
            }
            for n in &p.notes {
                notes.push(format!("- {cell} at {corner}: {n}"));
            }
            rates.push((corner.clone(), p.rate));
        }
        least.push_str(&least_rate_line(cell, &rates)?);
    }
    if !notes.is_empty() {
        out.push_str(&format!("\n{}\n", notes.join("\n")));
    }
    out.push_str(&format!("\nLeast resolution rate over the corners:\n\n{least}"));
    Ok(out)
}

/// Every latch's transistor-level study at every corner as a Markdown table a latch, beside its
/// gate's predictions, then each latch's least resolution rate over the corners that have one. A
/// latch without a study or a gate without figures fails; a study's own failure is a row with
/// "none" where a figure is missing, and a note below the table.
pub fn latch_table(build: &Path, corners: &[String], cells: &[String]) -> Result<String, String> {
    let mut out = String::new();
    let mut least = String::new();
    let show = |x: Option<f64>, scale: f64, digits: usize| x.map_or("none".to_string(), |v| format!("{:.*}", digits, v * scale));
    let difference = |measured: Option<f64>, predicted: Option<f64>| match (measured, predicted) {
        (Some(m), Some(p)) if p != 0.0 => Some(100.0 * (m - p) / p),
        _ => None,
    };
    for cell in cells {
        let mut rows = String::new();
        let mut gates: Vec<String> = vec![];
        let mut notes = vec![];
        let mut rates = vec![];
        for corner in corners {
            let ch = read_char(build, corner, cell).map_err(|e| format!("{cell} at {corner}: {e}"))?;
            let s = ch.latch.ok_or_else(|| format!("{cell} at {corner}: no latch study in build/char"))?;
            let gate = read_char(build, corner, &s.gate).map_err(|e| format!("{cell} at {corner}: its gate {}: {e}", s.gate))?;
            let figures = gate.gate.ok_or_else(|| format!("{cell} at {corner}: its gate {} has no gate figures in build/char", s.gate))?;
            let (predicted_rate, predicted_frequency) = figures.prediction.map_or((None, None), |p| (p.rate, p.frequency));
            if !gates.contains(&s.gate) {
                gates.push(s.gate.clone());
            }

            // Measured figures
            let halvings = format!("{} ({})", s.halvings.len(), show(s.halvings.last().map(|h| h.tmax), 1e12, 3));
            let drift = if s.delta0_drift.is_empty() {
                "none".to_string()
            } else {
                s.delta0_drift.iter().map(|d| format!("{:.4}", d * 1e12)).collect::<Vec<_>>().join(" ")
            };
            let t_pn = format!("{} / {}", show(s.t_pn[0], 1e12, 2), show(s.t_pn[1], 1e12, 2));
            let cit = s.cit.map_or("none".to_string(), |(lo, hi)| format!("[{:.4}, {:.4}]", lo * 1e12, hi * 1e12));
            let oscillates = match s.oscillates {
                Some(o) => format!("{} ({} of {})", if o { "yes" } else { "no" }, s.oscillation_runs.0, s.oscillation_runs.1),
                None => "none".to_string(),
            };
            // A latch that does not oscillate has no frequency, whatever the file holds
            let frequency = s.frequency.filter(|_| s.oscillates == Some(true));

            let pole = s.pole.as_ref();
            rows.push_str(&format!(
                "| {corner} | {halvings} | {} | {drift} | {t_pn} | {cit} | {} | {} | {} | {} | {} | {} | {oscillates} | {} | {} | {} |\n",
                show(s.delta0, 1e12, 4),
                show(s.tau_m, 1e12, 2),
                show(pole.and_then(|p| p.tau_pole), 1e12, 2),
                show(pole.and_then(|p| p.difference_pct), 1.0, 2),
                show(s.rate, 1e-9, 3),
                show(predicted_rate, 1e-9, 3),
                show(difference(s.rate, predicted_rate), 1.0, 2),
                show(frequency, 1e-9, 3),
                show(predicted_frequency, 1e-9, 3),
                show(difference(frequency, predicted_frequency), 1.0, 2),
            ));
            if let Some(f) = &s.failure {
                notes.push(format!("- {cell} at {corner}: {f}"));
            }
            if !s.other_flips.is_empty() || !s.flip_left_out.is_empty() {
                let flips: Vec<String> = s.other_flips.iter().map(|d| format!("{:+.4} ps", d * 1e12)).collect();
                let left: Vec<String> = s
                    .flip_left_out
                    .iter()
                    .map(|l| format!("{}1e-{} s ({} {:+.4} ps)", if l.side < 0 { "-" } else { "+" }, l.exponent, if l.reason == crate::charfile::FlipReason::Beyond { "beyond" } else { "near" }, l.flip * 1e12))
                    .collect();
                notes.push(format!("- {cell} at {corner}: other flips at {}; left out of the fit: {}", if flips.is_empty() { "none".into() } else { flips.join(", ") }, if left.is_empty() { "none".into() } else { left.join(", ") }));
            }
            if let Some(p) = pole {
                if !p.growing_pairs.is_empty() {
                    let pairs: Vec<String> = p.growing_pairs.iter().map(|(re, im)| format!("{re:.3e} ± j{:.3e} per s ({:.3} GHz)", im.abs(), im.abs() / (2.0 * std::f64::consts::PI) * 1e-9)).collect();
                    notes.push(format!("- {cell} at {corner}: poles with a positive real part besides 1/lambda: {}", pairs.join(", ")));
                }
                if let Some(e) = &p.failure {
                    notes.push(format!("- {cell} at {corner}: pole check: {e}"));
                }
            }
            if !s.converged {
                notes.push(format!("- {cell} at {corner}: not converged after {} halvings", s.halvings.len()));
            }
            rates.push((corner.clone(), s.rate));
        }

        // Table and notes
        out.push_str(&format!("## {cell} (gate {})\n\n", gates.join(", ")));
        out.push_str("| corner | halvings (last tmax, ps) | delta0 (ps) | delta0 drift (ps) | t_pn (ps) | CIT (ps) | tau_m (ps) | 1/lambda (ps) | tau_m against 1/lambda (%) | rate (1/ns) | predicted rate (1/ns) | rate difference (%) | oscillates | f (GHz) | predicted f (GHz) | f difference (%) |\n");
        out.push_str("|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n");
        out.push_str(&rows);
        if !notes.is_empty() {
            out.push_str(&format!("\n{}\n", notes.join("\n")));
        }
        out.push('\n');

        // Least rate
        least.push_str(&least_rate_line(cell, &rates)?);
    }
    out.push_str(&format!("Least resolution rate over the corners:\n\n{least}"));
    Ok(out)
}

/// The figures of every cell at one corner. A cell with no file, no model figures or a figure
/// that was never measured fails the command, so signoff never reads a default.
pub fn csm_rows(build: &Path, corner: &str, cells: &[String]) -> Result<String, String> {
    if cells.is_empty() {
        return Err("no cells named".into());
    }
    let mut out = String::new();
    for cell in cells {
        let ch = read_char(build, corner, cell)?;
        let f = ch.csm.ok_or_else(|| format!("{cell} at {corner}: no model figures"))?;
        let share = |x: Option<f64>, what: &str| -> Result<f64, String> {
            let v = x.ok_or_else(|| format!("{cell} at {corner}: no {what} figure ({})", f.left_out.clone().unwrap_or_else(|| "not measured".into())))?;
            if !v.is_finite() {
                return Err(format!("{cell} at {corner}: the {what} figure is {v}"));
            }
            Ok(v)
        };
        let playback = share(f.playback_worst_share, "playback")?;
        let capacitance = share(f.capacitance_worst_share, "capacitance")?;
        if f.playback_points == 0 || f.capacitance_points == 0 {
            return Err(format!("{cell} at {corner}: no unseen points or no capacitance points"));
        }
        out.push_str(&format!("playback_worst_share_{cell} = {playback:.6}\n"));
        out.push_str(&format!("playback_points_{cell} = {}\n", f.playback_points));
        out.push_str(&format!("capacitance_worst_share_{cell} = {capacitance:.6}\n"));
        out.push_str(&format!("capacitance_points_{cell} = {}\n", f.capacitance_points));
    }
    Ok(out)
}

/// Studies with a missing figure whose `study:CELL:CORNER` row is not in the pending list, and such
/// rows under which no study fails: each as a line saying which. A row for a corner outside
/// `corners` is neither required nor refused, since this run did not build that corner.
pub fn study_rows_out_of_step(build: &Path, corners: &[String], cells: &[String], pending: &str) -> Result<Vec<String>, String> {
    let rows = crate::pending::parse(pending)?;
    let listed: Vec<&str> = rows.iter().map(|r| r.key.as_str()).filter(|k| k.starts_with("study:")).collect();
    let mut failing = vec![];
    let mut out = vec![];
    for cell in cells {
        for corner in corners {
            let ch = read_char(build, corner, cell)?;
            let s = ch.latch.ok_or_else(|| format!("{cell} at {corner}: no latch study in build/char"))?;
            let key = format!("study:{cell}:{corner}");
            if let Some(e) = &s.failure {
                if !listed.contains(&key.as_str()) {
                    out.push(format!("{key} is not in the pending list: {e}"));
                }
                failing.push(key);
            }
        }
    }
    for k in listed {
        let corner = k.rsplit(':').next().unwrap_or("");
        if corners.iter().any(|c| c == corner) && !failing.iter().any(|f| f == k) {
            out.push(format!("{k} stands in the pending list, but that study has every figure"));
        }
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::charfile::{CsmFigures, RunInfo};

    fn write(dir: &Path, cell: &str, f: Option<CsmFigures>) {
        let ch = CellChar {
            cell: cell.into(),
            corner: "tt_027C_1v80".into(),
            process: "tt".into(),
            vdd: 1.8,
            temp: 27.0,
            run: RunInfo { command: "t".into(), fermata_build_id: "t".into(), ngspice_version: "t".into(), started_utc: "t".into() },
            pins: Default::default(),
            arcs: vec![],
            cache_keys: vec![],
            csm: f,
            gate: None,
            pulse_widths: vec![],
            arcs_left_out: vec![],
            latch: None,
            model_latch: None,
        };
        let p = dir.join("char/tt_027C_1v80");
        std::fs::create_dir_all(&p).unwrap();
        std::fs::write(p.join(format!("{cell}.json")), serde_json::to_string(&ch).unwrap()).unwrap();
    }

    fn figures(playback: Option<f64>) -> CsmFigures {
        CsmFigures { written: true, playback_worst_share: playback, playback_points: 8, capacitance_worst_share: Some(0.31), capacitance_points: 9, ..Default::default() }
    }

    #[test]
    fn rows_print_every_figure_and_fail_on_a_missing_one() {
        let d = std::env::temp_dir().join(format!("fermata-bench-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&d);
        write(&d, "x", Some(figures(Some(1.2))));
        let rows = csm_rows(&d, "tt_027C_1v80", &["x".into()]).unwrap();
        assert!(rows.contains("playback_worst_share_x = 1.200000\n") && rows.contains("capacitance_points_x = 9\n"), "{rows}");
        write(&d, "y", Some(figures(None)));
        assert!(csm_rows(&d, "tt_027C_1v80", &["x".into(), "y".into()]).unwrap_err().contains("no playback figure"));
        write(&d, "z", None);
        assert!(csm_rows(&d, "tt_027C_1v80", &["z".into()]).unwrap_err().contains("no model figures"));
        assert!(csm_rows(&d, "tt_027C_1v80", &["w".into()]).is_err());
        assert!(csm_rows(&d, "ss_n40C_1v60", &["x".into()]).is_err());
        std::fs::write(d.join("char/tt_027C_1v80/x.json"), "{ garbled").unwrap();
        assert!(csm_rows(&d, "tt_027C_1v80", &["x".into()]).is_err());
        std::fs::remove_dir_all(&d).ok();
    }

    #[test]
    fn gain_rows_give_the_error_of_the_csm_against_the_transfer() {
        let rows = gain_rows(20.0, 0.79, 20.3).unwrap();
        assert!(rows.contains("g_error_pct = 1.500000\n") && rows.contains("g_transfer = 20.000000\n") && rows.contains("g_csm = 20.300000\n"), "{rows}");
        // the transfer is the reference: 19 against 20 is 5 %, 20 against 19 is 5.26 %
        assert!(gain_rows(20.0, 0.79, 19.0).unwrap().contains("g_error_pct = 5.000000\n"));
        assert!(gain_rows(19.0, 0.79, 20.0).unwrap().contains("g_error_pct = 5.263158\n"));
        assert!(gain_rows(0.0, 0.79, 20.0).is_err());
        assert!(gain_rows(20.0, 0.79, f64::NAN).is_err());
    }

    #[test]
    fn committed_g_csm_fails_without_gate_figures() {
        let d = std::env::temp_dir().join(format!("fermata-bench-gain-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&d);
        write(&d, "x", Some(figures(Some(0.5))));
        assert!(committed_g_csm(&d, "tt_027C_1v80", "x").unwrap_err().contains("no gate figures"));
        let p = d.join("char/tt_027C_1v80/x.json");
        let mut ch: CellChar = serde_json::from_str(&std::fs::read_to_string(&p).unwrap()).unwrap();
        ch.gate = Some(crate::charfile::GateFigures { failure: Some("the step job failed".into()), ..Default::default() });
        std::fs::write(&p, serde_json::to_string(&ch).unwrap()).unwrap();
        assert!(committed_g_csm(&d, "tt_027C_1v80", "x").unwrap_err().contains("the step job failed"));
        ch.gate = Some(crate::charfile::GateFigures { g_csm: Some(17.9), ..Default::default() });
        std::fs::write(&p, serde_json::to_string(&ch).unwrap()).unwrap();
        assert_eq!(committed_g_csm(&d, "tt_027C_1v80", "x").unwrap(), 17.9);
        assert!(committed_g_csm(&d, "ss_n40C_1v60", "x").is_err());
        std::fs::remove_dir_all(&d).ok();
    }

    // Corner ss holds the lower rate, and tt has none, which must not be taken as the least
    #[test]
    fn gate_table_names_the_least_rate_and_every_missing_figure() {
        let d = std::env::temp_dir().join(format!("fermata-bench-gates-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&d);
        write(&d, "x", Some(figures(Some(0.5))));
        let corners = ["tt_027C_1v80".to_string()];
        assert!(gate_table(&d, &corners, &["x".into()]).unwrap_err().contains("no gate figures"));
        let p = d.join("char/tt_027C_1v80/x.json");
        let mut ch: CellChar = serde_json::from_str(&std::fs::read_to_string(&p).unwrap()).unwrap();
        ch.gate = Some(crate::charfile::GateFigures { g_transfer: Some(18.0), failure: Some("the step job failed".into()), ..Default::default() });
        std::fs::write(&p, serde_json::to_string(&ch).unwrap()).unwrap();
        let mut other = ch.clone();
        other.corner = "ss_027C_1v60".into();
        let prediction = crate::gate::predict(18.0, 30e-12, 5e-12).unwrap();
        let rate = prediction.rate.unwrap();
        other.gate = Some(crate::charfile::GateFigures { g_transfer: Some(18.0), rc: Some(30e-12), tau: Some(5e-12), prediction: Some(prediction), ..Default::default() });
        std::fs::create_dir_all(d.join("char/ss_027C_1v60")).unwrap();
        std::fs::write(d.join("char/ss_027C_1v60/x.json"), serde_json::to_string(&other).unwrap()).unwrap();
        for order in [["tt_027C_1v80", "ss_027C_1v60"], ["ss_027C_1v60", "tt_027C_1v80"]] {
            let corners: Vec<String> = order.iter().map(|c| c.to_string()).collect();
            let t = gate_table(&d, &corners, &["x".into()]).unwrap();
            assert!(t.contains(&format!("- x: {:.3} per ns at ss_027C_1v60 (no rate at tt_027C_1v80)", rate * 1e-9)), "{t}");
            assert!(t.contains("- x at tt_027C_1v80: the step job failed"), "{t}");
            assert!(t.contains("| x | tt_027C_1v80 | none | 18.00 | none |"), "{t}");
        }
        std::fs::remove_dir_all(&d).ok();
    }

    fn save(dir: &Path, ch: &CellChar) {
        let p = dir.join("char").join(&ch.corner);
        std::fs::create_dir_all(&p).unwrap();
        std::fs::write(p.join(format!("{}.json", ch.cell)), serde_json::to_string(ch).unwrap()).unwrap();
    }

    // Latch x on gate g at three corners: tt holds the lower rate and ff none
    #[test]
    fn latch_table_sets_each_study_beside_its_gate() {
        use crate::charfile::{FlipLeftOut, FlipReason, GateFigures, LatchHalving, LatchPole, LatchStudy};
        let d = std::env::temp_dir().join(format!("fermata-bench-latches-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&d);
        write(&d, "x", None);
        let base: CellChar = serde_json::from_str(&std::fs::read_to_string(d.join("char/tt_027C_1v80/x.json")).unwrap()).unwrap();
        let prediction = crate::gate::Prediction { alpha: None, two_omega_tau: None, critical_gain: None, frequency: Some(5e9), region: None, rate: Some(66.2e9), notes: vec![] };
        let halvings = vec![LatchHalving { tmax: 2e-12, ..Default::default() }, LatchHalving { tmax: 1e-12, ..Default::default() }];
        let study = |rate: Option<f64>, oscillates: bool, frequency: Option<f64>| LatchStudy {
            gate: "g".into(),
            halvings: halvings.clone(),
            delta0: Some(1.23456e-12),
            delta0_drift: vec![2e-15],
            t_pn: [Some(300e-12), Some(310e-12)],
            cit: Some((1.2e-12, 1.3e-12)),
            tau_m: rate.map(|r| 1.0 / r),
            rate,
            converged: rate.is_some(),
            oscillates: Some(oscillates),
            oscillation_runs: (if oscillates { 6 } else { 1 }, 9),
            frequency,
            failure: rate.is_none().then(|| "too few points to fit".to_string()),
            ..Default::default()
        };
        // tt has its pole and another flip; ss rings, with a growing pair
        let mut tt = study(Some(1.368e9), false, None);
        tt.pole = Some(LatchPole { tau_pole: Some(740e-12), difference_pct: Some(-1.2176), ..Default::default() });
        tt.other_flips = vec![-3.8253e-12];
        tt.flip_left_out = vec![FlipLeftOut { side: -1, exponent: 12, reason: FlipReason::Near, flip: -3.8253e-12 }, FlipLeftOut { side: -1, exponent: 11, reason: FlipReason::Beyond, flip: -3.8253e-12 }];
        let mut ss = study(Some(2e9), true, Some(3e9));
        ss.pole = Some(LatchPole { tau_pole: Some(24.6e-12), growing_pairs: vec![(2.69e10, 3.97e10)], ..Default::default() });
        for (corner, s) in [("tt_027C_1v80", tt), ("ss_n40C_1v60", ss), ("ff_n40C_1v95", study(None, false, None))] {
            save(&d, &CellChar { cell: "x".into(), corner: corner.into(), latch: Some(s), ..base.clone() });
            save(&d, &CellChar { cell: "g".into(), corner: corner.into(), gate: Some(GateFigures { prediction: Some(prediction.clone()), ..Default::default() }), ..base.clone() });
        }
        for order in [["tt_027C_1v80", "ss_n40C_1v60", "ff_n40C_1v95"], ["ff_n40C_1v95", "ss_n40C_1v60", "tt_027C_1v80"]] {
            let corners: Vec<String> = order.iter().map(|c| c.to_string()).collect();
            let t = latch_table(&d, &corners, &["x".into()]).unwrap();
            // 100 (1.368 - 66.2) / 66.2 = -97.93 %; no oscillation, so no f and no f difference
            assert!(t.contains("| tt_027C_1v80 | 2 (1.000) | 1.2346 | 0.0020 | 300.00 / 310.00 | [1.2000, 1.3000] | 730.99 | 740.00 | -1.22 | 1.368 | 66.200 | -97.93 | no (1 of 9) | none | 5.000 | none |"), "{t}");
            assert!(t.contains("| 500.00 | 24.60 | none | 2.000 | 66.200 | -96.98 | yes (6 of 9) | 3.000 | 5.000 | -40.00 |"), "{t}");
            assert!(t.contains("| none | none | none | none | 66.200 | none | no (1 of 9) | none | 5.000 | none |"), "{t}");
            assert!(t.contains("- x at tt_027C_1v80: other flips at -3.8253 ps; left out of the fit: -1e-12 s (near -3.8253 ps), -1e-11 s (beyond -3.8253 ps)"), "{t}");
            assert!(t.contains("- x at ss_n40C_1v60: poles with a positive real part besides 1/lambda: 2.690e10 ± j3.970e10 per s (6.318 GHz)"), "{t}");
            assert!(t.contains("- x at ff_n40C_1v95: too few points to fit\n- x at ff_n40C_1v95: not converged after 2 halvings"), "{t}");
            assert!(t.contains("- x: 1.368 per ns at tt_027C_1v80 (no rate at ff_n40C_1v95)"), "{t}");
        }
        // ff_n40C_1v95 has no rate, so its row must stand, and a row under a study with every figure must go
        let all: Vec<String> = ["tt_027C_1v80", "ss_n40C_1v60", "ff_n40C_1v95"].iter().map(|c| c.to_string()).collect();
        assert_eq!(study_rows_out_of_step(&d, &all, &["x".into()], "study:x:ff_n40C_1v95 too few points\n").unwrap(), Vec::<String>::new());
        let e = study_rows_out_of_step(&d, &all, &["x".into()], "plan:x other\n").unwrap();
        assert!(e.len() == 1 && e[0].starts_with("study:x:ff_n40C_1v95 is not in the pending list: too few points"), "{e:?}");
        let e = study_rows_out_of_step(&d, &all, &["x".into()], "study:x:ff_n40C_1v95 r\nstudy:x:tt_027C_1v80 r\n").unwrap();
        assert!(e.len() == 1 && e[0].contains("study:x:tt_027C_1v80 stands"), "{e:?}");
        assert!(study_rows_out_of_step(&d, &all, &["x".into()], "study:x\n").is_err());

        // A row at a corner that the run did not build: ignored by a kit-corner run, and judged by
        // a run that built it, where that study has every figure
        let rows = "study:x:ff_n40C_1v95 r\nstudy:x:ss_125C_1v60 r\n";
        assert_eq!(study_rows_out_of_step(&d, &all, &["x".into()], rows).unwrap(), Vec::<String>::new());
        save(&d, &CellChar { cell: "x".into(), corner: "ss_125C_1v60".into(), latch: Some(study(Some(1.5e9), false, None)), ..base.clone() });
        let nine: Vec<String> = all.iter().cloned().chain(["ss_125C_1v60".to_string()]).collect();
        let e = study_rows_out_of_step(&d, &nine, &["x".into()], rows).unwrap();
        assert!(e.len() == 1 && e[0].contains("study:x:ss_125C_1v60 stands"), "{e:?}");

        let corners = ["tt_027C_1v80".to_string(), "ss_n40C_1v60".to_string()];
        std::fs::remove_file(d.join("char/ss_n40C_1v60/g.json")).unwrap();
        let e = latch_table(&d, &corners, &["x".into()]).unwrap_err();
        assert!(e.contains("x at ss_n40C_1v60: its gate g"), "{e}");
        save(&d, &CellChar { cell: "x".into(), corner: "tt_027C_1v80".into(), latch: None, ..base.clone() });
        assert!(latch_table(&d, &corners, &["x".into()]).unwrap_err().contains("x at tt_027C_1v80: no latch study"));
        std::fs::remove_dir_all(&d).ok();
    }
}
