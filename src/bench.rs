//! signoff's benches, "name = value" a line. `csm` prints the model figures that `make` measured
//! from build/char/CORNER/CELL.json and simulates nothing again, and so does `model-latch` for the
//! latches built from those models; `gain` simulates a gate's transfer again on signoff's own
//! netlist and models; `paper` prints the paper's examples through the solvers.

use crate::charfile::{CellChar, LatchStudy, Manifest, ModelLatch};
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
/// gate's predictions and its model latch, then each latch's least resolution rate over the
/// corners that have one. A latch without a study or a gate without figures fails; a study's own
/// failure is a row with "none" where a figure is missing, and a note below the table. So is a
/// model latch left out, or none at all, since a run that built no models still has its study.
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

            // Model latch
            let model = ch.model_latch.as_ref();
            let model_study = model.and_then(|m| m.study.as_ref());
            let model_oscillates = match model_study.and_then(|m| m.oscillates.map(|o| (o, m.oscillation_runs))) {
                Some((o, (oscillating, all))) => format!("{} ({oscillating} of {all})", if o { "yes" } else { "no" }),
                None => "none".to_string(),
            };
            let model_columns = format!(
                "{} | {} | {} | {model_oscillates} | {} | {} | {}",
                show(model_study.and_then(|m| m.tau_m), 1e12, 2),
                show(model_study.and_then(|m| m.rate), 1e-9, 3),
                show(model.and_then(|m| m.rate_error_pct), 1.0, 2),
                show(model_study.and_then(|m| m.frequency.filter(|_| m.oscillates == Some(true))), 1e-9, 3),
                show(model.and_then(|m| m.frequency_error_pct), 1.0, 2),
                match model {
                    Some(m) if m.written => "written",
                    Some(_) => "left out",
                    None => "none",
                },
            );

            let pole = s.pole.as_ref();
            rows.push_str(&format!(
                "| {corner} | {halvings} | {} | {drift} | {t_pn} | {cit} | {} | {} | {} | {} | {} | {} | {oscillates} | {} | {} | {} | {model_columns} |\n",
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
            match model {
                None => notes.push(format!("- {cell} at {corner}: no model latch in build/char")),
                Some(m) => {
                    if let Some(cause) = m.left_out.as_deref().filter(|_| !m.written) {
                        notes.push(format!("- {cell} at {corner}: model latch left out: {cause}"));
                    }
                    if let Some(ms) = model_study {
                        let model_cit = ms.cit.map_or("none".to_string(), |(lo, hi)| format!("[{:.4}, {:.4}]", lo * 1e12, hi * 1e12));
                        notes.push(format!(
                            "- {cell} at {corner}: model latch against transistor latch (ps): delta0 {} against {}, t_pn {} / {} against {t_pn}, CIT {model_cit} against {cit}",
                            show(ms.delta0, 1e12, 4),
                            show(s.delta0, 1e12, 4),
                            show(ms.t_pn[0], 1e12, 2),
                            show(ms.t_pn[1], 1e12, 2),
                        ));
                        if let Some(f) = &ms.failure {
                            notes.push(format!("- {cell} at {corner}: model latch study: {f}"));
                        }
                    }
                }
            }
            rates.push((corner.clone(), s.rate));
        }

        // Table and notes
        out.push_str(&format!("## {cell} (gate {})\n\n", gates.join(", ")));
        out.push_str("| corner | halvings (last tmax, ps) | delta0 (ps) | delta0 drift (ps) | t_pn (ps) | CIT (ps) | tau_m (ps) | 1/lambda (ps) | tau_m against 1/lambda (%) | rate (1/ns) | predicted rate (1/ns) | rate difference (%) | oscillates | f (GHz) | predicted f (GHz) | f difference (%) | model tau_m (ps) | model rate (1/ns) | model rate error (%) | model oscillates | model f (GHz) | model f error (%) | model latch |\n");
        out.push_str(&format!("|{}\n", "---|".repeat(23)));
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

/// Studies with a missing figure whose `study:CELL:CORNER` row is not in the pending list, model
/// latches left out whose `csm:CELL:CORNER` row is not, and such rows under which nothing is
/// missing or left out: each as a line saying which. A row for a corner outside `corners` is
/// neither required nor refused, since this run did not build that corner, and neither is a csm
/// row where build/char holds no model latch.
pub fn latch_rows_out_of_step(build: &Path, corners: &[String], cells: &[String], pending: &str) -> Result<Vec<String>, String> {
    let rows = crate::pending::parse(pending)?;
    let listed = |prefix: &str| -> Vec<String> { rows.iter().map(|r| r.key.clone()).filter(|k| k.starts_with(prefix)).collect() };
    let (studies, models) = (listed("study:"), listed("csm:"));
    let mut failing = vec![];
    let mut written = vec![];
    let mut out = vec![];
    for cell in cells {
        for corner in corners {
            let ch = read_char(build, corner, cell)?;
            let s = ch.latch.ok_or_else(|| format!("{cell} at {corner}: no latch study in build/char"))?;
            let key = format!("study:{cell}:{corner}");
            if let Some(e) = &s.failure {
                if !studies.contains(&key) {
                    out.push(format!("{key} is not in the pending list: {e}"));
                }
                failing.push(key);
            }

            let Some(m) = &ch.model_latch else { continue };
            let key = model_latch_key(cell, corner);
            if m.written {
                written.push(key);
            } else if !models.contains(&key) {
                let file = build.join("char").join(corner).join(format!("{cell}.json"));
                out.push(format!("{key} is not in the pending list: the model latch is left out ({})", first_line(m.left_out.as_deref().unwrap_or(""), &file.display().to_string())));
            }
        }
    }

    let built = |k: &str| corners.iter().any(|c| c == k.rsplit(':').next().unwrap_or(""));
    for k in studies.iter().filter(|k| built(k) && !failing.contains(k)) {
        out.push(format!("{k} stands in the pending list, but that study has every figure"));
    }
    for k in models.iter().filter(|k| built(k) && written.contains(k)) {
        out.push(format!("{k} stands in the pending list, but that model latch is written"));
    }
    Ok(out)
}

/// The pending row of a latch's model latch at one corner
pub fn model_latch_key(cell: &str, corner: &str) -> String {
    format!("csm:{cell}:{corner}")
}

fn read_manifest(build: &Path, corner: &str) -> Result<Manifest, String> {
    let p = build.join("char").join(corner).join("manifest.json");
    let text = std::fs::read_to_string(&p).map_err(|e| format!("{}: {e}", p.display()))?;
    let m: Manifest = serde_json::from_str(&text).map_err(|e| format!("{}: {e}", p.display()))?;
    if m.corner != corner {
        return Err(format!("{}: is the manifest of {}", p.display(), m.corner));
    }
    Ok(m)
}

/// A model latch's figures as the bench counts them
#[derive(Debug, Clone, PartialEq)]
pub struct ModelLatchFigures {
    pub rate_error_pct: f64,
    /// Only where the transistor latch oscillates
    pub frequency_error_pct: Option<f64>,
    pub oscillation_agrees: bool,
    pub worst_share: f64,
}

/// The figures of a model latch's record, none where it holds none. The frequency error counts only
/// where the transistor latch oscillates. A record that holds some figures and not others, or whose
/// worst share is not its larger counted error over the limit, fails.
pub fn model_latch_figures(cell: &str, corner: &str, transistor: Option<&LatchStudy>, m: &ModelLatch) -> Result<Option<ModelLatchFigures>, String> {
    let (rate_error_pct, oscillation_agrees, recorded) = match (m.rate_error_pct, m.oscillation_agrees, m.worst_share) {
        (None, None, None) => return Ok(None),
        (Some(r), Some(a), Some(w)) => (r, a, w),
        _ => return Err(format!("{cell} at {corner}: the model latch's record holds some of its figures and not the others")),
    };
    let number = |x: f64, what: &str| if x.is_finite() && x >= 0.0 { Ok(x) } else { Err(format!("{cell} at {corner}: the model latch's {what} is {x}")) };
    let rate_error_pct = number(rate_error_pct, "rate error")?;
    let recorded = number(recorded, "worst share")?;

    let t = transistor.ok_or_else(|| format!("{cell} at {corner}: the model latch has figures, but build/char holds no transistor latch study"))?;
    let oscillates = t.oscillates.ok_or_else(|| format!("{cell} at {corner}: the transistor latch has no oscillates, so the model latch's frequency error can't be counted or left out"))?;
    let frequency_error_pct = if oscillates && oscillation_agrees {
        let f = m.frequency_error_pct.ok_or_else(|| format!("{cell} at {corner}: both latches oscillate and the model latch's record holds no frequency error"))?;
        Some(number(f, "frequency error")?)
    } else {
        None
    };

    let worst_share = crate::model_latch::worst_share(rate_error_pct, frequency_error_pct);
    if (worst_share - recorded).abs() > 1e-9 * worst_share.max(1.0) {
        return Err(format!("{cell} at {corner}: the model latch's record gives a worst share of {recorded}, and its errors give {worst_share}"));
    }
    Ok(Some(ModelLatchFigures { rate_error_pct, frequency_error_pct, oscillation_agrees, worst_share }))
}

// signoff reads any line of a bench's output that opens with "name =" as a figure, and takes
// ngspice's error phrases anywhere in it for a failed run. So a cause is printed as its first line,
// without the commands and log of a failed job that may follow.
fn first_line(text: &str, file: &str) -> String {
    let mut lines = text.trim().lines();
    let first = lines.next().unwrap_or("no cause recorded").trim().to_string();
    if lines.next().is_some() {
        format!("{first} (more in {file})")
    } else {
        first
    }
}

/// The model latch bench at one corner: the largest worst share and the count of oscillation
/// mismatches over the latches judged there, and a line of text for each latch left out.
///
/// A written model latch is judged. A left-out one is not judged where its csm:CELL:CORNER row
/// stands in `pending`; without its row it is judged on the figures it has, and one with none
/// fails. A missing or garbled file, a record that disagrees with the manifest, a written model
/// latch with no figures, or a corner where no latch is judged fails.
pub fn model_latch_rows(build: &Path, corner: &str, cells: &[String], pending: &str) -> Result<String, String> {
    if cells.is_empty() {
        return Err("no latches named".into());
    }
    let rows = crate::pending::parse(pending)?;
    let manifest = read_manifest(build, corner)?;
    let mut out = String::new();
    let mut judged: Vec<(&String, ModelLatchFigures)> = vec![];
    let mut failures = vec![];
    for cell in cells {
        let ch = read_char(build, corner, cell)?;
        let m = ch.model_latch.as_ref().ok_or_else(|| format!("{cell} at {corner}: no model latch in build/char"))?;
        let listed_written = manifest.model_latch_written.contains(cell);
        let listed_left_out = manifest.model_latch_left_out.iter().find(|l| &l.cell == cell);
        if m.written != listed_written || m.written == listed_left_out.is_some() {
            return Err(format!(
                "{cell} at {corner}: its file says the model latch is {}, and the manifest lists it {}",
                if m.written { "written" } else { "left out" },
                match (listed_written, listed_left_out.is_some()) {
                    (true, true) => "both written and left out",
                    (true, false) => "written",
                    (false, true) => "left out",
                    (false, false) => "neither written nor left out",
                }
            ));
        }
        if m.written && m.left_out.is_some() {
            return Err(format!("{cell} at {corner}: the model latch is written with a cause to leave it out"));
        }
        let figures = model_latch_figures(cell, corner, ch.latch.as_ref(), m)?;

        if m.written {
            let f = figures.ok_or_else(|| format!("{cell} at {corner}: the model latch is written with no figures"))?;
            judged.push((cell, f));
            continue;
        }
        let file = build.join("char").join(corner).join(format!("{cell}.json"));
        let cause = first_line(m.left_out.as_deref().or(listed_left_out.map(|l| l.reason.as_str())).unwrap_or(""), &file.display().to_string());
        let key = model_latch_key(cell, corner);
        if rows.iter().any(|r| r.key == key) {
            out.push_str(&format!("model latch {cell} left out at {corner}, not judged under {key}: {cause}\n"));
        } else if let Some(f) = figures {
            out.push_str(&format!("model latch {cell} left out at {corner} with no {key} row in signoff/pending, judged on its figures: {cause}\n"));
            judged.push((cell, f));
        } else {
            out.push_str(&format!("model latch {cell} left out at {corner} with no figures: {cause}\n"));
            failures.push(format!("{cell} at {corner}: the model latch is left out with no figures and no {key} row in signoff/pending: {cause}"));
        }
    }
    if !failures.is_empty() {
        return Err(format!("{out}{}", failures.join("\n")));
    }

    let worst = judged.iter().reduce(|w, j| if j.1.worst_share > w.1.worst_share { j } else { w });
    let Some((cell, f)) = worst else {
        return Err(format!("{out}no latch is judged at {corner}"));
    };
    let frequency = f.frequency_error_pct.map_or("not counted".to_string(), |x| format!("{x:.3} % off"));
    out.push_str(&format!("model latch worst share at {corner}: {cell}, rate {:.3} % off, frequency {frequency}\n", f.rate_error_pct));
    let mismatches = judged.iter().filter(|j| !j.1.oscillation_agrees).count();
    out.push_str(&format!("model_latch_worst_share = {:.6}\nmodel_latch_oscillation_mismatches = {mismatches}\n", f.worst_share));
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
        assert_eq!(latch_rows_out_of_step(&d, &all, &["x".into()], "study:x:ff_n40C_1v95 too few points\n").unwrap(), Vec::<String>::new());
        let e = latch_rows_out_of_step(&d, &all, &["x".into()], "plan:x other\n").unwrap();
        assert!(e.len() == 1 && e[0].starts_with("study:x:ff_n40C_1v95 is not in the pending list: too few points"), "{e:?}");
        let e = latch_rows_out_of_step(&d, &all, &["x".into()], "study:x:ff_n40C_1v95 r\nstudy:x:tt_027C_1v80 r\n").unwrap();
        assert!(e.len() == 1 && e[0].contains("study:x:tt_027C_1v80 stands"), "{e:?}");
        assert!(latch_rows_out_of_step(&d, &all, &["x".into()], "study:x\n").is_err());

        // A row at a corner that the run did not build: ignored by a kit-corner run, and judged by
        // a run that built it, where that study has every figure
        let rows = "study:x:ff_n40C_1v95 r\nstudy:x:ss_125C_1v60 r\n";
        assert_eq!(latch_rows_out_of_step(&d, &all, &["x".into()], rows).unwrap(), Vec::<String>::new());
        save(&d, &CellChar { cell: "x".into(), corner: "ss_125C_1v60".into(), latch: Some(study(Some(1.5e9), false, None)), ..base.clone() });
        let nine: Vec<String> = all.iter().cloned().chain(["ss_125C_1v60".to_string()]).collect();
        let e = latch_rows_out_of_step(&d, &nine, &["x".into()], rows).unwrap();
        assert!(e.len() == 1 && e[0].contains("study:x:ss_125C_1v60 stands"), "{e:?}");

        let corners = ["tt_027C_1v80".to_string(), "ss_n40C_1v60".to_string()];
        std::fs::remove_file(d.join("char/ss_n40C_1v60/g.json")).unwrap();
        let e = latch_table(&d, &corners, &["x".into()]).unwrap_err();
        assert!(e.contains("x at ss_n40C_1v60: its gate g"), "{e}");
        save(&d, &CellChar { cell: "x".into(), corner: "tt_027C_1v80".into(), latch: None, ..base.clone() });
        assert!(latch_table(&d, &corners, &["x".into()]).unwrap_err().contains("x at tt_027C_1v80: no latch study"));
        std::fs::remove_dir_all(&d).ok();
    }

    fn scratch(tag: &str) -> std::path::PathBuf {
        let d = std::env::temp_dir().join(format!("fermata-bench-{tag}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&d);
        d
    }

    fn blank(cell: &str, corner: &str) -> CellChar {
        CellChar {
            cell: cell.into(),
            corner: corner.into(),
            process: "tt".into(),
            vdd: 1.8,
            temp: 27.0,
            run: RunInfo { command: "t".into(), fermata_build_id: "t".into(), ngspice_version: "t".into(), started_utc: "t".into() },
            pins: Default::default(),
            arcs: vec![],
            cache_keys: vec![],
            csm: None,
            gate: None,
            pulse_widths: vec![],
            arcs_left_out: vec![],
            latch: None,
            model_latch: None,
        }
    }

    fn transistor(oscillates: bool) -> LatchStudy {
        LatchStudy { gate: "g".into(), rate: Some(1e10), tau_m: Some(1e-10), oscillates: Some(oscillates), frequency: oscillates.then_some(5e9), ..Default::default() }
    }

    /// A model latch's record as char writes it, its worst share counting the frequency error only
    /// where `counted`
    fn record(rate_error: f64, frequency_error: Option<f64>, agrees: bool, counted: bool) -> ModelLatch {
        let share = rate_error.max(frequency_error.filter(|_| counted).unwrap_or(0.0)) / crate::model_latch::LIMIT_PCT;
        ModelLatch {
            written: true,
            study: Some(LatchStudy { gate: "g".into(), rate: Some(1e10 * (1.0 + rate_error / 100.0)), oscillates: Some(true), ..Default::default() }),
            rate_error_pct: Some(rate_error),
            frequency_error_pct: frequency_error,
            oscillation_agrees: Some(agrees),
            worst_share: Some(share),
            ..Default::default()
        }
    }

    fn left_out(mut m: ModelLatch, cause: &str) -> ModelLatch {
        m.written = false;
        m.left_out = Some(cause.into());
        m
    }

    /// Each latch's file at `corner` over a transistor latch that oscillates or not, and a manifest
    /// that lists each model latch as its file says
    fn latches_at(d: &Path, corner: &str, oscillates: bool, latches: &[(&str, Option<ModelLatch>)]) {
        let mut manifest = Manifest {
            corner: corner.into(),
            run: blank("m", corner).run,
            source_tree: "t".into(),
            written: vec![],
            left_out: vec![],
            csm_written: vec![],
            csm_left_out: vec![],
            arcs_left_out: vec![],
            model_latch_written: vec![],
            model_latch_left_out: vec![],
        };
        for (cell, m) in latches {
            save(d, &CellChar { latch: Some(transistor(oscillates)), model_latch: m.clone(), ..blank(cell, corner) });
            match m {
                Some(m) if m.written => manifest.model_latch_written.push(cell.to_string()),
                Some(m) => manifest.model_latch_left_out.push(crate::charfile::LeftOut { cell: cell.to_string(), reason: m.left_out.clone().unwrap_or_default() }),
                None => {}
            }
        }
        std::fs::write(d.join("char").join(corner).join("manifest.json"), serde_json::to_string(&manifest).unwrap()).unwrap();
    }

    fn names(cells: &[&str]) -> Vec<String> {
        cells.iter().map(|c| c.to_string()).collect()
    }

    const TT: &str = "tt_027C_1v80";
    const SS: &str = "ss_n40C_1v60";

    // At tt the transistor latches oscillate, and the larger share comes from a frequency error; at
    // ss they do not, so a frequency error in the record does not count
    #[test]
    fn the_model_latch_bench_takes_the_largest_share_where_the_frequency_counts() {
        let d = scratch("model-worst");
        for (a, b, worst) in [((2.0, 4.5), (3.0, 1.0), "a"), ((3.0, 1.0), (2.0, 4.5), "b")] {
            latches_at(&d, TT, true, &[("a", Some(record(a.0, Some(a.1), true, true))), ("b", Some(record(b.0, Some(b.1), true, true)))]);
            for order in [["a", "b"], ["b", "a"]] {
                let out = model_latch_rows(&d, TT, &names(&order), "").unwrap();
                assert!(out.contains("model_latch_worst_share = 0.900000\nmodel_latch_oscillation_mismatches = 0\n"), "{out}");
                assert!(out.contains(&format!("model latch worst share at {TT}: {worst}, rate 2.000 % off, frequency 4.500 % off\n")), "{out}");
            }
        }
        for (a, b, worst) in [((2.0, 9.0), (3.0, 1.0), "b"), ((3.0, 1.0), (2.0, 9.0), "a")] {
            latches_at(&d, SS, false, &[("a", Some(record(a.0, Some(a.1), true, false))), ("b", Some(record(b.0, Some(b.1), true, false)))]);
            for order in [["a", "b"], ["b", "a"]] {
                let out = model_latch_rows(&d, SS, &names(&order), "").unwrap();
                assert!(out.contains("model_latch_worst_share = 0.600000\n"), "{out}");
                assert!(out.contains(&format!("model latch worst share at {SS}: {worst}, rate 3.000 % off, frequency not counted\n")), "{out}");
            }
        }
        // a share that counts the frequency at ss is not the record's errors
        latches_at(&d, SS, false, &[("a", Some(record(2.0, Some(9.0), true, true)))]);
        assert!(model_latch_rows(&d, SS, &names(&["a"]), "").unwrap_err().contains("a worst share of 1.8, and its errors give 0.4"));
        std::fs::remove_dir_all(&d).ok();
    }

    #[test]
    fn an_oscillation_mismatch_is_counted() {
        let d = scratch("model-mismatch");
        let apart = record(1.0, None, false, true);
        latches_at(&d, TT, true, &[("a", Some(record(1.0, Some(1.0), true, true))), ("b", Some(apart.clone()))]);
        let out = model_latch_rows(&d, TT, &names(&["a", "b"]), "").unwrap();
        assert!(out.contains("model_latch_worst_share = 0.200000\nmodel_latch_oscillation_mismatches = 1\n"), "{out}");
        latches_at(&d, TT, true, &[("a", Some(apart.clone())), ("b", Some(apart.clone()))]);
        assert!(model_latch_rows(&d, TT, &names(&["a", "b"]), "").unwrap().contains("model_latch_oscillation_mismatches = 2\n"));

        // a mismatch left out under its row is not counted; without its row it is
        let cause = "the model latch does not oscillate and the transistor latch does (limit 5 %)";
        latches_at(&d, TT, true, &[("a", Some(record(1.0, Some(1.0), true, true))), ("b", Some(left_out(apart, cause)))]);
        let out = model_latch_rows(&d, TT, &names(&["a", "b"]), "csm:b:tt_027C_1v80 does not oscillate\n").unwrap();
        assert!(out.contains("model_latch_oscillation_mismatches = 0\n") && out.contains(&format!("not judged under csm:b:tt_027C_1v80: {cause}\n")), "{out}");
        assert!(model_latch_rows(&d, TT, &names(&["a", "b"]), "").unwrap().contains("model_latch_oscillation_mismatches = 1\n"));
        std::fs::remove_dir_all(&d).ok();
    }

    // b's gate's model is left out, so its model latch was never built and has no figures; c's
    // model latch missed its rate and has them
    #[test]
    fn a_left_out_model_latch_is_judged_unless_its_row_stands() {
        let d = scratch("model-left-out");
        let gate = "its gate sky130_fd_sc_hd__nor2_1 has no written model: capacitance 1.3 times the bound";
        let no_model = ModelLatch { written: false, left_out: Some(gate.into()), ..Default::default() };
        latches_at(&d, TT, true, &[("a", Some(record(2.0, Some(1.0), true, true))), ("b", Some(no_model))]);
        let out = model_latch_rows(&d, TT, &names(&["a", "b"]), "csm:b:tt_027C_1v80 gate model left out\n").unwrap();
        assert!(out.contains(&format!("model latch b left out at {TT}, not judged under csm:b:tt_027C_1v80: {gate}\n")), "{out}");
        assert!(out.contains("model_latch_worst_share = 0.400000\n"), "{out}");
        for pending in ["plan:model-latch not built\n", "csm:b:ss_n40C_1v60 gate model left out\n", "csm:a:tt_027C_1v80 r\n"] {
            let e = model_latch_rows(&d, TT, &names(&["a", "b"]), pending).unwrap_err();
            assert!(e.contains(&format!("b at {TT}: the model latch is left out with no figures and no csm:b:tt_027C_1v80 row in signoff/pending: {gate}")), "{pending}: {e}");
        }

        let miss = "rate 0.0107 per ns against 0.0100 per ns, 7.00 % off (limit 5 %)";
        latches_at(&d, TT, true, &[("a", Some(record(2.0, Some(1.0), true, true))), ("c", Some(left_out(record(7.0, Some(3.0), true, true), miss)))]);
        let out = model_latch_rows(&d, TT, &names(&["a", "c"]), "").unwrap();
        assert!(out.contains(&format!("model latch c left out at {TT} with no csm:c:tt_027C_1v80 row in signoff/pending, judged on its figures: {miss}\n")), "{out}");
        assert!(out.contains("model_latch_worst_share = 1.400000\n") && out.contains("worst share at tt_027C_1v80: c,"), "{out}");
        let out = model_latch_rows(&d, TT, &names(&["a", "c"]), "csm:c:tt_027C_1v80 rate 7 % off\n").unwrap();
        assert!(out.contains("model_latch_worst_share = 0.400000\n"), "{out}");

        // every latch left out under its row: no figure at all
        let e = model_latch_rows(&d, TT, &names(&["c"]), "csm:c:tt_027C_1v80 rate 7 % off\n").unwrap_err();
        assert!(e.contains("no latch is judged at tt_027C_1v80"), "{e}");
        std::fs::remove_dir_all(&d).ok();
    }

    // No line but the figures' reads as "name = number", and no ngspice log line of a failed job
    // comes through, whatever the cause holds
    #[test]
    fn a_left_out_line_is_no_figure() {
        let d = scratch("model-line");
        let cause = "latch/tt/model/nominal: ngspice stopped\n    commands: tran 1p 2n\nrate = 3\n    log: doAnalyses: TRAN:  Timestep too small";
        latches_at(&d, TT, true, &[("a", Some(record(2.0, Some(1.0), true, true))), ("b", Some(ModelLatch { written: false, left_out: Some(cause.into()), ..Default::default() }))]);
        let out = model_latch_rows(&d, TT, &names(&["a", "b"]), "csm:b:tt_027C_1v80 study failed\n").unwrap();
        let figures: Vec<&str> = out.lines().filter(|l| l.split_once(" = ").is_some_and(|(name, _)| !name.contains(' '))).collect();
        assert_eq!(figures, ["model_latch_worst_share = 0.400000", "model_latch_oscillation_mismatches = 0"], "{out}");
        let more = format!(": latch/tt/model/nominal: ngspice stopped (more in {})\n", d.join("char/tt_027C_1v80/b.json").display());
        assert!(out.contains(&more) && !out.contains("Timestep"), "{out}");
        std::fs::remove_dir_all(&d).ok();
    }

    #[test]
    fn the_model_latch_bench_fails_on_a_missing_or_garbled_input() {
        let d = scratch("model-garbled");
        let good = || Some(record(2.0, Some(1.0), true, true));
        let fails = |says: &str| {
            let e = model_latch_rows(&d, TT, &names(&["a", "b"]), "").unwrap_err();
            assert!(e.contains(says), "{says}: {e}");
        };
        latches_at(&d, TT, true, &[("a", good()), ("b", good())]);
        assert!(model_latch_rows(&d, TT, &names(&["a", "b"]), "").is_ok());
        assert!(model_latch_rows(&d, TT, &[], "").unwrap_err().contains("no latches named"));
        assert!(model_latch_rows(&d, TT, &names(&["a", "b"]), "garbled").is_err());
        assert!(model_latch_rows(&d, SS, &names(&["a", "b"]), "").is_err());

        // the files
        std::fs::remove_file(d.join("char/tt_027C_1v80/b.json")).unwrap();
        fails("b.json");
        std::fs::write(d.join("char/tt_027C_1v80/b.json"), "{ garbled").unwrap();
        fails("b.json");
        latches_at(&d, TT, true, &[("a", good()), ("b", None)]);
        fails("b at tt_027C_1v80: no model latch in build/char");
        latches_at(&d, TT, true, &[("a", good()), ("b", good())]);
        save(&d, &CellChar { model_latch: good(), ..blank("b", TT) });
        fails("b at tt_027C_1v80: the model latch has figures, but build/char holds no transistor latch study");

        // the manifest
        latches_at(&d, TT, true, &[("a", good()), ("b", good())]);
        let manifest = d.join("char/tt_027C_1v80/manifest.json");
        let text = std::fs::read_to_string(&manifest).unwrap();
        std::fs::write(&manifest, text.replace("\"model_latch_written\":[\"a\",\"b\"]", "\"model_latch_written\":[\"a\"]")).unwrap();
        fails("b at tt_027C_1v80: its file says the model latch is written, and the manifest lists it neither written nor left out");
        std::fs::write(&manifest, text.replace("\"model_latch_left_out\":[]", "\"model_latch_left_out\":[{\"cell\":\"b\",\"reason\":\"r\"}]")).unwrap();
        fails("and the manifest lists it both written and left out");
        std::fs::write(&manifest, text.replace(TT, SS)).unwrap();
        fails("is the manifest of ss_n40C_1v60");
        std::fs::write(&manifest, &text[..text.len() / 2]).unwrap();
        fails("manifest.json");
        std::fs::remove_file(&manifest).unwrap();
        fails("manifest.json");

        // the record
        let mut m = record(2.0, Some(1.0), true, true);
        m.worst_share = None;
        latches_at(&d, TT, true, &[("a", good()), ("b", Some(m))]);
        fails("b at tt_027C_1v80: the model latch's record holds some of its figures and not the others");
        let none = ModelLatch { written: true, ..Default::default() };
        latches_at(&d, TT, true, &[("a", good()), ("b", Some(none))]);
        fails("b at tt_027C_1v80: the model latch is written with no figures");
        latches_at(&d, TT, true, &[("a", good()), ("b", Some(record(2.0, None, true, true)))]);
        fails("both latches oscillate and the model latch's record holds no frequency error");
        latches_at(&d, TT, true, &[("a", good()), ("b", Some(record(f64::NAN, Some(1.0), true, true)))]);
        fails("b at tt_027C_1v80: the model latch's");
        let mut m = record(2.0, Some(1.0), true, true);
        m.left_out = Some("r".into());
        latches_at(&d, TT, true, &[("a", good()), ("b", Some(m))]);
        fails("written with a cause to leave it out");

        // the worst share against its errors: just past the tolerance, and within it
        for (off, holds) in [(2e-9, false), (5e-10, true)] {
            let mut m = record(2.0, Some(1.0), true, true);
            m.worst_share = Some(0.4 + off);
            latches_at(&d, TT, true, &[("a", good()), ("b", Some(m))]);
            assert_eq!(model_latch_rows(&d, TT, &names(&["a", "b"]), "").is_ok(), holds, "{off}");
        }
        std::fs::remove_dir_all(&d).ok();
    }

    // x's model latch is written at tt, left out at ss, and not built at ff
    #[test]
    fn a_csm_row_stands_where_the_model_latch_is_left_out_and_only_there() {
        let d = scratch("model-rows");
        let cause = "rate 7.00 % off (limit 5 %)";
        latches_at(&d, TT, true, &[("x", Some(record(2.0, Some(1.0), true, true)))]);
        latches_at(&d, SS, true, &[("x", Some(left_out(record(7.0, Some(1.0), true, true), cause)))]);
        latches_at(&d, "ff_n40C_1v95", true, &[("x", None)]);
        let built = names(&[TT, SS, "ff_n40C_1v95"]);
        let check = |corners: &[String], pending: &str| latch_rows_out_of_step(&d, corners, &names(&["x"]), pending).unwrap();

        assert_eq!(check(&built, "csm:x:ss_n40C_1v60 rate 7 % off\n"), Vec::<String>::new());
        assert_eq!(check(&built, ""), [format!("csm:x:ss_n40C_1v60 is not in the pending list: the model latch is left out ({cause})")]);
        assert_eq!(check(&built, "study:x:ss_n40C_1v60 r\n").len(), 2);
        assert_eq!(check(&built, "csm:x:ss_n40C_1v60 r\ncsm:x:tt_027C_1v80 r\n"), ["csm:x:tt_027C_1v80 stands in the pending list, but that model latch is written"]);
        assert_eq!(check(&built, "csm:x:ss_n40C_1v60 r\ncsm:x:ff_n40C_1v95 r\n"), Vec::<String>::new());
        assert_eq!(check(&names(&[TT]), ""), Vec::<String>::new());

        // a row at a corner that the run did not build, neither required nor refused until it does
        let rows = "csm:x:ss_n40C_1v60 r\ncsm:x:ss_125C_1v60 r\n";
        assert_eq!(check(&built, rows), Vec::<String>::new());
        latches_at(&d, "ss_125C_1v60", true, &[("x", Some(record(2.0, Some(1.0), true, true)))]);
        let nine: Vec<String> = built.iter().cloned().chain(["ss_125C_1v60".to_string()]).collect();
        assert_eq!(check(&nine, rows), ["csm:x:ss_125C_1v60 stands in the pending list, but that model latch is written"]);
        assert!(latch_rows_out_of_step(&d, &built, &names(&["x"]), "csm:x\n").is_err());
        std::fs::remove_dir_all(&d).ok();
    }

    // x on gate g: its model latch written at tt, left out with a failed study at ss, and not built
    // at ff
    #[test]
    fn latch_table_sets_the_model_latch_beside_the_transistor_latch() {
        use crate::charfile::GateFigures;
        let d = scratch("model-table");
        let mut written = record(2.0, Some(4.0), true, true);
        written.study = Some(LatchStudy {
            gate: "g".into(),
            delta0: Some(1.5e-12),
            t_pn: [Some(305e-12), Some(315e-12)],
            cit: Some((1.4e-12, 1.6e-12)),
            tau_m: Some(98.04e-12),
            rate: Some(1.02e10),
            oscillates: Some(true),
            oscillation_runs: (7, 9),
            frequency: Some(5.2e9),
            ..Default::default()
        });
        let failed = ModelLatch {
            written: false,
            left_out: Some("the model latch has no rate (too few points to fit)".into()),
            study: Some(LatchStudy { gate: "g".into(), failure: Some("too few points to fit".into()), ..Default::default() }),
            ..Default::default()
        };
        for (corner, m) in [(TT, Some(written)), (SS, Some(failed)), ("ff_n40C_1v95", None)] {
            let t = LatchStudy { delta0: Some(1.2e-12), t_pn: [Some(300e-12), Some(310e-12)], cit: Some((1.2e-12, 1.3e-12)), converged: true, ..transistor(true) };
            save(&d, &CellChar { latch: Some(t), model_latch: m, ..blank("x", corner) });
            save(&d, &CellChar { gate: Some(GateFigures::default()), ..blank("g", corner) });
        }
        let t = latch_table(&d, &names(&[TT, SS, "ff_n40C_1v95"]), &names(&["x"])).unwrap();
        assert!(t.contains("| model tau_m (ps) | model rate (1/ns) | model rate error (%) | model oscillates | model f (GHz) | model f error (%) | model latch |\n"), "{t}");
        assert!(t.contains(&format!("|{}\n", "---|".repeat(23))), "{t}");
        assert!(t.contains("| 98.04 | 10.200 | 2.00 | yes (7 of 9) | 5.200 | 4.00 | written |\n"), "{t}");
        assert!(t.contains("| none | none | none | none | none | none | left out |\n"), "{t}");
        assert!(t.contains("| none | none | none | none | none | none | none |\n"), "{t}");
        assert!(t.contains("- x at tt_027C_1v80: model latch against transistor latch (ps): delta0 1.5000 against 1.2000, t_pn 305.00 / 315.00 against 300.00 / 310.00, CIT [1.4000, 1.6000] against [1.2000, 1.3000]\n"), "{t}");
        assert!(t.contains("- x at ss_n40C_1v60: model latch left out: the model latch has no rate (too few points to fit)\n"), "{t}");
        assert!(t.contains("- x at ss_n40C_1v60: model latch against transistor latch (ps): delta0 none against 1.2000, t_pn none / none against 300.00 / 310.00, CIT none against [1.2000, 1.3000]\n"), "{t}");
        assert!(t.contains("- x at ss_n40C_1v60: model latch study: too few points to fit"), "{t}");
        assert!(t.contains("- x at ff_n40C_1v95: no model latch in build/char"), "{t}");
        std::fs::remove_dir_all(&d).ok();
    }
}
