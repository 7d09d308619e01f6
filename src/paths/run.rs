//! One corner's timed paths: the manifest decides which paths can run, OpenSTA times each on the
//! corner's merged library, ngspice runs them all at once on one netlist of every subcircuit, and
//! the two are joined pin by pin.

use super::sta::{run_sta, StaPath, StaRun};
use super::{read_set, spef, spice, worst_endpoint, worst_stage, Arrival, Bound, PathDef, PathRun, PATH_SET};
use crate::cells::Library;
use crate::charfile::Manifest;
use crate::corners::Corner;
use crate::kit::{read_grid, read_header};
use crate::ngspice::pool::{Outcome, Pool, PoolJob};
use crate::steps::gate::Kit;
use std::fmt::Write;
use std::path::{Path, PathBuf};

/// The transistor side's models and netlists
pub enum Models {
    /// The kit's .lib and the project's cells (a local run)
    Kit(PathBuf),
    /// signoff's header and netlist
    Signoff { header: PathBuf, netlist: PathBuf },
}

/// A path that did not run at a corner, and why: a cell left out, or an arc of a written cell
/// ("S-Q") left out
#[derive(Debug, Clone, PartialEq)]
pub struct Skipped {
    pub path: String,
    pub cell: String,
    pub arc: Option<String>,
    pub cause: String,
}

#[derive(Debug, Clone)]
pub struct CornerPaths {
    pub corner: String,
    pub runs: Vec<PathRun>,
    pub skipped: Vec<Skipped>,
}

/// The paths of the set that hold a cell left out at this corner, or time a latch arc that the
/// written cell leaves out, with the cause
pub fn skipped_paths(paths: &[PathDef], manifest: &Manifest) -> Result<Vec<Skipped>, String> {
    let mut out = vec![];
    for p in paths {
        let mut skipped = None;
        for c in p.cells() {
            if let Some(l) = manifest.left_out.iter().find(|l| l.cell == c) {
                skipped = Some(Skipped { path: p.name.clone(), cell: c.clone(), arc: None, cause: l.reason.clone() });
                break;
            }
            if !manifest.written.contains(&c) {
                return Err(format!("path {}: cell {c} is neither written nor left out at {}", p.name, manifest.corner));
            }
        }
        if skipped.is_none() {
            'latches: for u in &p.latches {
                for output in &u.timed {
                    if let Some(a) = manifest.arcs_left_out.iter().find(|a| a.cell == u.cell && a.related_pin == u.pin && a.output == *output) {
                        skipped = Some(Skipped { path: p.name.clone(), cell: u.cell.clone(), arc: Some(format!("{}-{output}", u.pin)), cause: a.reason.clone() });
                        break 'latches;
                    }
                }
            }
        }
        out.extend(skipped);
    }
    Ok(out)
}

/// Whether signoff/pending holds the present row of `cell` at `corner`, by signoff's own key with
/// * allowed in the name and the item
pub fn present_row_pending(pending: &str, cell: &str, corner: &str) -> Result<bool, String> {
    let rows = crate::pending::parse(pending)?;
    let item = format!("{cell}/{corner}/present");
    Ok(rows.iter().any(|r| {
        let parts: Vec<&str> = r.key.splitn(3, ':').collect();
        parts.len() == 3 && glob(parts[0], "fermata") && parts[1] == "liberty" && glob(parts[2], &item)
    }))
}

/// Whether signoff/pending holds the row arc:CELL:RELATED-OUTPUT of a left-out arc, with *
/// allowed in the cell and the arc
pub fn arc_row_pending(pending: &str, cell: &str, arc: &str) -> Result<bool, String> {
    let rows = crate::pending::parse(pending)?;
    Ok(rows.iter().any(|r| {
        let parts: Vec<&str> = r.key.splitn(3, ':').collect();
        parts.len() == 3 && parts[0] == "arc" && glob(parts[1], cell) && glob(parts[2], arc)
    }))
}

fn glob(pattern: &str, text: &str) -> bool {
    match pattern.split_once('*') {
        None => pattern == text,
        Some((head, tail)) => {
            text.starts_with(head) && (0..=text.len() - head.len()).any(|k| text.is_char_boundary(head.len() + k) && glob(tail, &text[head.len() + k..]))
        }
    }
}

/// The slews of a path: the first on the grid of the cell that the input drives, the second
/// strictly between two of its points
fn check_slews(p: &PathDef, lib_text: &str, time_unit: f64) -> Result<(), String> {
    let first = p
        .netlist
        .instances
        .iter()
        .find(|i| i.pins.iter().any(|(_, c)| *c == super::netlist::Conn::Net(p.input.clone())))
        .map(|i| i.cell.clone())
        .ok_or_else(|| format!("path {}: its input drives no cell", p.name))?;
    let (slews, _) = read_grid(lib_text, &first).map_err(|e| format!("path {}: {e}", p.name))?;
    let slews: Vec<f64> = slews.iter().map(|s| s * time_unit).collect();
    let on = |x: f64| slews.iter().any(|s| (s - x).abs() <= 1e-6 * s);
    if !on(p.slews[0]) {
        return Err(format!("path {}: slew {:e} s is not on {first}'s grid", p.name, p.slews[0]));
    }
    if on(p.slews[1]) || p.slews[1] < slews[0] || p.slews[1] > *slews.last().unwrap() {
        return Err(format!("path {}: slew {:e} s is not between two points of {first}'s grid", p.name, p.slews[1]));
    }
    Ok(())
}

/// STA's pins joined with ngspice's arrivals; a pin that ngspice did not measure fails
fn join(p: &PathDef, lib: &Library, sta: &StaRun, values: &std::collections::BTreeMap<String, f64>, slew_derate: f64) -> Result<PathRun, String> {
    let spice = spice::arrivals(values, p);
    let slews = spice::transitions(values, p, slew_derate);
    let moving = spice::moving_pins(p, lib)?;
    let mut arrivals = vec![];
    for pt in &sta.points {
        let (_, high) = moving.iter().find(|(q, _)| *q == pt.pin).ok_or_else(|| format!("path {}: STA's pin {} does not move with the input", p.name, pt.pin))?;
        let rises = *high == sta.input_rises;
        if rises != pt.rises {
            return Err(format!("path {}: OpenSTA has {} {}, the cells' functions and latch arcs {}", p.name, pt.pin, edge(pt.rises), edge(rises)));
        }
        let at = if pt.pin == p.input {
            0.0
        } else {
            *spice.get(&pt.pin).ok_or_else(|| format!("path {}: no ngspice arrival at {}", p.name, pt.pin))?
        };
        let slew = *slews.get(&pt.pin).ok_or_else(|| format!("path {}: no ngspice transition at {}", p.name, pt.pin))?;
        arrivals.push(Arrival { pin: pt.pin.clone(), rises, sta: pt.arrival, spice: at, sta_slew: pt.slew, spice_slew: slew });
    }
    match arrivals.last() {
        Some(a) if a.pin == p.endpoint => {}
        _ => return Err(format!("path {}: STA's path does not end at {}", p.name, p.endpoint)),
    }
    let outside = super::outside_limits(&sta.past_max_transition, &slews).map_err(|e| format!("path {}: {e}", p.name))?;
    Ok(PathRun { path: p.name.clone(), slew: sta.slew, input_rises: sta.input_rises, arrivals, outside })
}

/// Every path of the set at one corner. Work files (SPEF, SDF, OpenSTA's logs) go to `work`.
pub fn run_corner(root: &Path, build: &Path, corner: &Corner, models: &Models, pool: &mut Pool, work: &Path) -> Result<CornerPaths, String> {
    let lib = crate::cells::load_library(root)?;
    let paths = read_set(root, &lib)?;
    let manifest_path = build.join("char").join(&corner.name).join("manifest.json");
    let text = std::fs::read_to_string(&manifest_path).map_err(|e| format!("{}: {e}", manifest_path.display()))?;
    let manifest: Manifest = serde_json::from_str(&text).map_err(|e| format!("{}: {e}", manifest_path.display()))?;
    if manifest.corner != corner.name {
        return Err(format!("{}: holds corner {}", manifest_path.display(), manifest.corner));
    }
    let skipped = skipped_paths(&paths, &manifest)?;
    let runnable: Vec<&PathDef> = paths.iter().filter(|p| !skipped.iter().any(|s| s.path == p.name)).collect();
    if runnable.is_empty() {
        return Ok(CornerPaths { corner: corner.name.clone(), runs: vec![], skipped });
    }

    let liberty = build.join("lib").join(&corner.name).join(format!("fermata_{}.lib", corner.name));
    let lib_text = std::fs::read_to_string(&liberty).map_err(|e| format!("{}: {e}", liberty.display()))?;
    let header = read_header(&lib_text).map_err(|e| format!("{}: {e}", liberty.display()))?;
    let time_unit = header.time_unit_s()?;
    for p in &runnable {
        check_slews(p, &lib_text, time_unit)?;
    }

    std::fs::create_dir_all(work).map_err(|e| format!("{}: {e}", work.display()))?;
    let mut sta_runs = vec![];
    for p in &runnable {
        let spef_path = if p.wires.is_empty() {
            None
        } else {
            let f = work.join(format!("{}.spef", p.name));
            std::fs::write(&f, spef::write(p, PATH_SET)?).map_err(|e| format!("{}: {e}", f.display()))?;
            Some(f)
        };
        let dir = work.join(&p.name);
        let runs = run_sta(&StaPath {
            liberty: &liberty,
            verilog: &p.verilog,
            top: &p.netlist.top,
            spef: spef_path.as_deref(),
            input: &p.input,
            endpoint: &p.endpoint,
            loads: &p.loads,
            slews: &p.slews,
            edges: &p.edges,
            work: &dir,
        })
        .map_err(|e| format!("path {} at {}: OpenSTA: {e}", p.name, corner.name))?;
        sta_runs.push(runs);
    }

    let (kit, netlists) = match models {
        Models::Kit(lib_file) => (Kit::Models { path: lib_file, process: &corner.process }, spice::local_netlists(&lib)?),
        Models::Signoff { header, netlist } => (Kit::Header(header), vec![netlist.clone()]),
    };
    let netlist = work.join("subcircuits.spice");
    std::fs::write(&netlist, spice::subcircuits(&netlists)?).map_err(|e| format!("{}: {e}", netlist.display()))?;
    let circuit = spice::circuit(root, kit, &netlist, &runnable, &lib, &header, &corner.process, corner.vdd)?;
    let mut batch = vec![];
    let mut keys = vec![];
    for k in 0..2 {
        for rises in [true, false] {
            if !runnable.iter().any(|p| p.edges.contains(&rises)) {
                continue;
            }
            let job = spice::job(&runnable, &lib, &header, corner, k, rises)?;
            batch.push(PoolJob { circuit: circuit.clone(), job, cost: 1.0 });
            keys.push((k, rises));
        }
    }
    let outcomes = pool.run(batch);
    let mut results = vec![];
    for o in &outcomes {
        match o {
            Outcome::Ok { result, .. } => results.push(result.clone()),
            Outcome::Failed(f) => return Err(format!("{}: {}\n    log: {}", f.id, f.error, f.log.join("\n         "))),
        }
    }
    if results.len() != keys.len() {
        return Err(format!("{} of {} path jobs returned", results.len(), keys.len()));
    }

    let mut runs = vec![];
    for (p, sta) in runnable.iter().zip(&sta_runs) {
        if sta.len() != 2 * p.edges.len() {
            return Err(format!("path {}: OpenSTA gave {} runs, {} expected", p.name, sta.len(), 2 * p.edges.len()));
        }
        for s in sta {
            let k = p.slews.iter().position(|x| (x - s.slew).abs() <= 1e-9 * x).ok_or_else(|| format!("path {}: STA ran at slew {:e} s, which the path lacks", p.name, s.slew))?;
            let at = keys.iter().position(|key| *key == (k, s.input_rises)).ok_or_else(|| format!("path {}: no ngspice job at slew {k}, input {}", p.name, edge(s.input_rises)))?;
            let r = &results[at];
            spice::check_starts(&r.values, p, &lib, s.input_rises, corner.vdd).map_err(|e| format!("{}: {e}", r.id))?;
            runs.push(join(p, &lib, s, &r.values, header.slew_derate_from_library)?);
        }
    }
    Ok(CornerPaths { corner: corner.name.clone(), runs, skipped })
}

fn edge(rises: bool) -> &'static str {
    if rises {
        "rise"
    } else {
        "fall"
    }
}

/// The figures as "name = value" lines and the tables behind them. A skipped path fails unless
/// its cell's present row, or its arc's row, stands in the pending list.
pub fn report(c: &CornerPaths, pending: &str, bound: Bound) -> Result<(String, String), String> {
    let mut table = String::new();
    writeln!(table, "Timed paths at {}: endpoint arrival, OpenSTA against ngspice\n", c.corner).unwrap();
    writeln!(table, "| path | slew (ps) | input | endpoint | STA (ps) | ngspice (ps) | error (%) |").unwrap();
    writeln!(table, "|---|---|---|---|---|---|---|").unwrap();
    for r in &c.runs {
        let e = r.endpoint()?;
        let err = super::error_pct(e.sta, e.spice)?;
        let mark = if r.outside.is_some() { " (outside the limits)" } else { "" };
        writeln!(table, "| {} | {:.1} | {} | {} {} | {:.2} | {:.2} | {:.2}{mark} |", r.path, r.slew * 1e12, edge(r.input_rises), e.pin, edge(e.rises), e.sta * 1e12, e.spice * 1e12, err).unwrap();
    }
    let outside: Vec<&PathRun> = c.runs.iter().filter(|r| r.outside.is_some()).collect();
    if !outside.is_empty() {
        writeln!(table, "\nRuns outside the library's limits at {}, not judged:\n", c.corner).unwrap();
        for r in &outside {
            writeln!(table, "- {} at {:.1} ps, input {}: {}", r.path, r.slew * 1e12, edge(r.input_rises), r.outside.as_deref().unwrap_or("")).unwrap();
        }
    }
    writeln!(table, "\nStages, cell delay from input pin to output pin:\n").unwrap();
    writeln!(table, "| path | slew (ps) | input | stage | STA (ps) | ngspice (ps) | error (ps) | over the arc bound | output transition, STA against ngspice (ps) |").unwrap();
    writeln!(table, "|---|---|---|---|---|---|---|---|---|").unwrap();
    for r in &c.runs {
        for s in r.stages(bound)? {
            let out = r.arrivals.iter().find(|a| a.pin == s.to).ok_or_else(|| format!("path {}: no pin {}", r.path, s.to))?;
            writeln!(
                table,
                "| {} | {:.1} | {} | {} to {} | {:.2} | {:.2} | {:.2} | {:.2} | {:.2} / {:.2} |",
                r.path,
                r.slew * 1e12,
                edge(r.input_rises),
                s.from,
                s.to,
                s.sta * 1e12,
                s.spice * 1e12,
                s.error_ps(),
                s.share,
                out.sta_slew * 1e12,
                out.spice_slew * 1e12
            )
            .unwrap();
        }
    }
    let mut failures = vec![];
    for s in &c.skipped {
        match &s.arc {
            None => {
                writeln!(table, "\npath {} not run at {}: cell {} is left out ({})", s.path, c.corner, s.cell, s.cause).unwrap();
                if !present_row_pending(pending, &s.cell, &c.corner)? {
                    failures.push(format!("path {} holds {}, left out at {} with no present row in signoff/pending", s.path, s.cell, c.corner));
                }
            }
            Some(arc) => {
                writeln!(table, "\npath {} not run at {}: arc {arc} of {} is left out ({})", s.path, c.corner, s.cell, s.cause).unwrap();
                if !arc_row_pending(pending, &s.cell, arc)? {
                    failures.push(format!("path {} times arc {arc} of {}, left out at {} with no row arc:{}:{arc} in signoff/pending", s.path, s.cell, c.corner, s.cell));
                }
            }
        }
    }
    if !failures.is_empty() {
        return Err(format!("{table}\n{}", failures.join("\n")));
    }
    let (worst, err) = worst_endpoint(&c.runs)?;
    let stage = worst_stage(&c.runs, bound)?;
    let pct = stage.error_pct().map_or("no percentage, ngspice's delay is not positive".to_string(), |x| format!("{x:.2} %"));
    writeln!(
        table,
        "\nWorst endpoint: {} at {:.1} ps, input {}: {:.2} %. Worst stage: {} {} to {} at {:.1} ps, input {}: STA {:.2} ps, ngspice {:.2} ps, {:.2} ps off ({pct}), {:.2} times the arc bound.",
        worst.path,
        worst.slew * 1e12,
        edge(worst.input_rises),
        err,
        stage.path,
        stage.from,
        stage.to,
        stage.slew * 1e12,
        edge(stage.input_rises),
        stage.sta * 1e12,
        stage.spice * 1e12,
        stage.error_ps(),
        stage.share
    )
    .unwrap();
    let mut rows = format!("timed_path_error_pct = {err:.6}\ntimed_path_worst_stage_share = {:.6}\ntimed_path_worst_stage_error_ps = {:.6}\n", stage.share, stage.error_ps());
    if let Some(x) = stage.error_pct() {
        writeln!(rows, "timed_path_worst_stage_error_pct = {x:.6}").unwrap();
    }
    writeln!(rows, "timed_path_runs = {}\ntimed_path_outside_limits = {}\ntimed_path_skipped = {}", c.runs.len(), outside.len(), c.skipped.len()).unwrap();
    Ok((rows, table))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::charfile::{LeftOut, ManifestArc, RunInfo};

    fn manifest(left_out: &[&str]) -> Manifest {
        let all = [
            "sky130_fd_sc_hd__inv_1",
            "sky130_fd_sc_hd__inv_4",
            "sky130_fd_sc_hd__nor2_1",
            "sky130_fd_sc_hd__nand2_2",
            "fermata__nor2b_1",
            "fermata__srnor_1",
            "fermata__srnand_1",
            "fermata__srnor2b_1",
        ];
        Manifest {
            corner: "ss_n40C_1v60".into(),
            run: RunInfo { command: "t".into(), fermata_build_id: "t".into(), ngspice_version: "t".into(), started_utc: "t".into() },
            source_tree: "t".into(),
            written: all.iter().filter(|c| !left_out.contains(c)).map(|c| c.to_string()).collect(),
            left_out: left_out.iter().map(|c| LeftOut { cell: c.to_string(), reason: "A-Y cell_rise misses between points by 1.20 times the bound".into() }).collect(),
            csm_written: vec![],
            csm_left_out: vec![],
            arcs_left_out: vec![],
            model_latch_written: vec![],
            model_latch_left_out: vec![],
        }
    }

    // A cell left out at a corner takes its paths out there; the bench fails unless its present
    // row stands in the pending list
    #[test]
    fn a_left_out_cell_skips_its_paths_and_fails_unless_pending() {
        let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
        let lib = crate::cells::load_library(&root).unwrap();
        let paths = read_set(&root, &lib).unwrap();
        assert!(skipped_paths(&paths, &manifest(&[])).unwrap().is_empty());
        let skipped = skipped_paths(&paths, &manifest(&["fermata__nor2b_1"])).unwrap();
        assert_eq!(skipped.len(), 1);
        assert_eq!((skipped[0].path.as_str(), skipped[0].cell.as_str(), skipped[0].arc.as_deref()), ("nor2b", "fermata__nor2b_1", None));

        let run = |pin: &str| PathRun {
            path: "inv_chain".into(),
            slew: 5e-11,
            input_rises: true,
            arrivals: vec![
                Arrival { pin: "in".into(), rises: true, sta: 0.0, spice: 0.0, sta_slew: 0.0, spice_slew: 0.0 },
                Arrival { pin: "U1/A".into(), rises: true, sta: 0.0, spice: 0.0, sta_slew: 0.0, spice_slew: 0.0 },
                Arrival { pin: pin.into(), rises: false, sta: 21e-12, spice: 20e-12, sta_slew: 0.0, spice_slew: 0.0 },
            ],
            outside: None,
        };
        let c = CornerPaths { corner: "ss_n40C_1v60".into(), runs: vec![run("U1/Y")], skipped };
        let bound = Bound { pct: 5.0, floor: 2e-12 };
        let e = report(&c, "plan:x not built\n", bound).unwrap_err();
        assert!(e.contains("path nor2b not run at ss_n40C_1v60: cell fermata__nor2b_1 is left out (A-Y cell_rise misses") && e.contains("no present row"), "{e}");
        let (rows, table) = report(&c, "fermata:liberty:fermata__nor2b_1/ss_n40C_1v60/present misses between points\n", bound).unwrap();
        assert!(rows.contains("timed_path_error_pct = 5.000000\n") && rows.contains("timed_path_skipped = 1\n"), "{rows}");
        assert!(table.contains("path nor2b not run"), "{table}");

        let mut odd = manifest(&[]);
        odd.written.retain(|c| c != "sky130_fd_sc_hd__inv_4");
        assert!(skipped_paths(&paths, &odd).unwrap_err().contains("neither written nor left out"));
    }

    fn run_of(path: &str) -> PathRun {
        PathRun {
            path: path.into(),
            slew: 5e-11,
            input_rises: true,
            arrivals: vec![
                Arrival { pin: "in".into(), rises: true, sta: 0.0, spice: 0.0, sta_slew: 0.0, spice_slew: 0.0 },
                Arrival { pin: "U1/A".into(), rises: true, sta: 0.0, spice: 0.0, sta_slew: 0.0, spice_slew: 0.0 },
                Arrival { pin: "U1/Y".into(), rises: false, sta: 21e-12, spice: 20e-12, sta_slew: 0.0, spice_slew: 0.0 },
            ],
            outside: None,
        }
    }

    // An arc left out of a written latch takes out the paths that time it, and only those: S to Q
    // of srnor_1 is timed by srnor_s_q_qn1 and srnor_s_q_qn4, not by the paths that end at QN.
    // The bench fails unless the arc's row stands in the pending list.
    #[test]
    fn a_left_out_arc_skips_its_paths_and_fails_unless_pending() {
        let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
        let lib = crate::cells::load_library(&root).unwrap();
        let paths = read_set(&root, &lib).unwrap();
        let mut m = manifest(&[]);
        m.arcs_left_out.push(ManifestArc { cell: "fermata__srnor_1".into(), related_pin: "S".into(), output: "Q".into(), reason: "S-Q cell_rise misses between points by 1.31 times the bound".into() });
        m.arcs_left_out.push(ManifestArc { cell: "fermata__srnand_1".into(), related_pin: "R_N".into(), output: "Q".into(), reason: "R_N-Q left out".into() });
        let skipped = skipped_paths(&paths, &m).unwrap();
        let names: Vec<&str> = skipped.iter().map(|s| s.path.as_str()).collect();
        assert_eq!(names, ["srnor_s_q_qn1", "srnor_s_q_qn4"]);
        assert!(skipped.iter().all(|s| s.cell == "fermata__srnor_1" && s.arc.as_deref() == Some("S-Q")), "{skipped:?}");

        let c = CornerPaths { corner: "tt_027C_1v80".into(), runs: vec![run_of("inv_chain")], skipped };
        let bound = Bound { pct: 5.0, floor: 2e-12 };
        let e = report(&c, "plan:x not built\n", bound).unwrap_err();
        assert!(e.contains("path srnor_s_q_qn1 not run at tt_027C_1v80: arc S-Q of fermata__srnor_1 is left out (S-Q cell_rise misses"), "{e}");
        assert!(e.contains("no row arc:fermata__srnor_1:S-Q in signoff/pending"), "{e}");
        let present = "fermata:liberty:fermata__srnor_1/tt_027C_1v80/present left out\n";
        assert!(report(&c, present, bound).unwrap_err().contains("no row arc:fermata__srnor_1:S-Q"));
        let (rows, table) = report(&c, "arc:fermata__srnor_1:S-Q misses between points\n", bound).unwrap();
        assert!(rows.contains("timed_path_skipped = 2\n"), "{rows}");
        assert!(table.contains("path srnor_s_q_qn4 not run at tt_027C_1v80: arc S-Q of fermata__srnor_1"), "{table}");

        // A left-out cell is named before any arc of it
        let mut both = manifest(&["fermata__srnor_1"]);
        both.arcs_left_out = m.arcs_left_out.clone();
        let skipped = skipped_paths(&paths, &both).unwrap();
        assert_eq!(skipped.len(), 4);
        assert!(skipped.iter().all(|s| s.arc.is_none()), "{skipped:?}");
    }

    #[test]
    fn arc_rows_match_by_cell_and_arc_with_stars() {
        let p = "plan:x not built\narc:fermata__srnor_1:S-Q misses between points\n";
        assert!(arc_row_pending(p, "fermata__srnor_1", "S-Q").unwrap());
        assert!(!arc_row_pending(p, "fermata__srnor_1", "S-QN").unwrap());
        assert!(!arc_row_pending(p, "fermata__srnor2b_1", "S-Q").unwrap());
        assert!(arc_row_pending("arc:fermata__sr*:S-* x\n", "fermata__srnor2b_1", "S-QN").unwrap());
        assert!(!arc_row_pending("arcs:fermata__srnor_1:S-Q x\n", "fermata__srnor_1", "S-Q").unwrap());
        assert!(!arc_row_pending("fermata:liberty:fermata__srnor_1/tt_027C_1v80/present x\n", "fermata__srnor_1", "S-Q").unwrap());
        assert!(arc_row_pending("garbled", "a", "b").is_err());
    }

    #[test]
    fn present_rows_match_by_key_with_stars() {
        let p = "plan:x not built\nfermata:liberty:fermata__nor2b_1/ss_n40C_1v60/present misses between points\n";
        assert!(present_row_pending(p, "fermata__nor2b_1", "ss_n40C_1v60").unwrap());
        assert!(!present_row_pending(p, "fermata__nor2b_1", "tt_027C_1v80").unwrap());
        assert!(!present_row_pending(p, "sky130_fd_sc_hd__inv_1", "ss_n40C_1v60").unwrap());
        let star = "fermata:liberty:fermata__nor2b_1/*/present misses\n";
        assert!(present_row_pending(star, "fermata__nor2b_1", "tt_027C_1v80").unwrap());
        let other = "fermata:arcs:fermata__nor2b_1/tt_027C_1v80/present x\n";
        assert!(!present_row_pending(other, "fermata__nor2b_1", "tt_027C_1v80").unwrap());
        assert!(present_row_pending("garbled", "a", "b").is_err());
    }
}
