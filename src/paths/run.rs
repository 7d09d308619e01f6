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
    Ok(PathRun { path: p.name.clone(), slew: sta.slew, input_rises: sta.input_rises, arrivals, outside, class: p.in_class() })
}

/// The kit's own library timed on the paths of the set that hold only cells it ships, against
/// the same ngspice runs as the written library
#[derive(Debug, Clone)]
pub struct KitTiming {
    pub corner: String,
    pub liberty: PathBuf,
    pub runs: Vec<PathRun>,
    /// Paths not timed on it, with why: a cell that it lacks, or a net past its max_capacitance
    pub not_timed: Vec<(String, String)>,
}

/// Whether a Liberty text defines `cell`
fn defines_cell(lib_text: &str, cell: &str) -> bool {
    lib_text.contains(&format!("cell (\"{cell}\")")) || lib_text.contains(&format!("cell ({cell})")) || lib_text.contains(&format!("cell(\"{cell}\")"))
}

/// The kit library's thresholds must be the written library's, since ngspice measures at the
/// latter's
fn same_thresholds(ours: &crate::kit::KitHeader, kit: &crate::kit::KitHeader) -> Result<(), String> {
    let pairs = [
        ("input_threshold_pct_rise", ours.input_threshold_pct_rise, kit.input_threshold_pct_rise),
        ("input_threshold_pct_fall", ours.input_threshold_pct_fall, kit.input_threshold_pct_fall),
        ("output_threshold_pct_rise", ours.output_threshold_pct_rise, kit.output_threshold_pct_rise),
        ("output_threshold_pct_fall", ours.output_threshold_pct_fall, kit.output_threshold_pct_fall),
        ("slew_lower_threshold_pct_rise", ours.slew_lower_threshold_pct_rise, kit.slew_lower_threshold_pct_rise),
        ("slew_lower_threshold_pct_fall", ours.slew_lower_threshold_pct_fall, kit.slew_lower_threshold_pct_fall),
        ("slew_upper_threshold_pct_rise", ours.slew_upper_threshold_pct_rise, kit.slew_upper_threshold_pct_rise),
        ("slew_upper_threshold_pct_fall", ours.slew_upper_threshold_pct_fall, kit.slew_upper_threshold_pct_fall),
    ];
    for (name, a, b) in pairs {
        if a != b {
            return Err(format!("the kit's {name} is {b}, the written library's {a}: ngspice measures at the written library's"));
        }
    }
    Ok(())
}

/// Every path of the set at one corner. Work files (SPEF, SDF, OpenSTA's logs) go to `work`. With
/// `kit_liberty`, the kit's library is timed too on each path whose cells it ships, in work/kit.
pub fn run_corner(root: &Path, build: &Path, corner: &Corner, models: &Models, pool: &mut Pool, work: &Path, kit_liberty: Option<&Path>) -> Result<(CornerPaths, Option<KitTiming>), String> {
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
        if kit_liberty.is_some() {
            return Err(format!("no path runs at {}, so the kit's library has nothing to be timed on", corner.name));
        }
        return Ok((CornerPaths { corner: corner.name.clone(), runs: vec![], skipped }, None));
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

    // The kit's library on the same paths, where it ships every cell
    let mut kit_sta = vec![];
    let mut kit_timing = None;
    if let Some(kl) = kit_liberty {
        let kit_text = std::fs::read_to_string(kl).map_err(|e| format!("{}: {e}", kl.display()))?;
        let kit_header = read_header(&kit_text).map_err(|e| format!("{}: {e}", kl.display()))?;
        same_thresholds(&header, &kit_header).map_err(|e| format!("{}: {e}", kl.display()))?;
        let mut not_timed = vec![];
        for (i, p) in runnable.iter().enumerate() {
            if let Some(c) = p.cells().into_iter().find(|c| !defines_cell(&kit_text, c)) {
                not_timed.push((p.name.clone(), format!("it ships no {c}")));
                continue;
            }
            let spef_path = work.join(format!("{}.spef", p.name));
            let runs = match run_sta(&StaPath {
                liberty: kl,
                verilog: &p.verilog,
                top: &p.netlist.top,
                spef: if p.wires.is_empty() { None } else { Some(&spef_path) },
                input: &p.input,
                endpoint: &p.endpoint,
                loads: &p.loads,
                slews: &p.slews,
                edges: &p.edges,
                work: &work.join("kit").join(&p.name),
            }) {
                Ok(runs) => runs,
                // The path lies outside the kit's own limits, which its tables do not serve
                Err(e) if e.contains("a max_capacitance violation: ") => {
                    let line = e.rsplit("a max_capacitance violation: ").next().unwrap_or("").split_whitespace().collect::<Vec<_>>().join(" ");
                    not_timed.push((p.name.clone(), format!("a net lies past the kit's max_capacitance ({line})")));
                    continue;
                }
                Err(e) => return Err(format!("path {} at {}: OpenSTA on {}: {e}", p.name, corner.name, kl.display())),
            };
            kit_sta.push((i, runs));
        }
        if kit_sta.is_empty() {
            return Err(format!("{}: no path of the set holds only cells that it ships", kl.display()));
        }
        kit_timing = Some((kl.to_path_buf(), kit_header.slew_derate_from_library, not_timed));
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
    let kit = match kit_timing {
        None => None,
        Some((liberty, derate, not_timed)) => {
            let mut kit_runs = vec![];
            for (i, sta) in &kit_sta {
                let p = runnable[*i];
                if sta.len() != 2 * p.edges.len() {
                    return Err(format!("path {}: OpenSTA on the kit's library gave {} runs, {} expected", p.name, sta.len(), 2 * p.edges.len()));
                }
                for s in sta {
                    let k = p.slews.iter().position(|x| (x - s.slew).abs() <= 1e-9 * x).ok_or_else(|| format!("path {}: STA ran at slew {:e} s, which the path lacks", p.name, s.slew))?;
                    let at = keys.iter().position(|key| *key == (k, s.input_rises)).ok_or_else(|| format!("path {}: no ngspice job at slew {k}, input {}", p.name, edge(s.input_rises)))?;
                    kit_runs.push(join(p, &lib, s, &results[at].values, derate).map_err(|e| format!("the kit's library: {e}"))?);
                }
            }
            Some(KitTiming { corner: corner.name.clone(), liberty, runs: kit_runs, not_timed })
        }
    };
    Ok((CornerPaths { corner: corner.name.clone(), runs, skipped }, kit))
}

/// The kit's library on the paths: every endpoint, and the worst in the class and outside it
pub fn kit_report(k: &KitTiming) -> Result<String, String> {
    let mut table = String::new();
    writeln!(table, "The kit's library at {} ({}): endpoint arrival, OpenSTA against the same ngspice runs\n", k.corner, k.liberty.display()).unwrap();
    writeln!(table, "| path | class | slew (ps) | input | endpoint | STA (ps) | ngspice (ps) | error (%) |").unwrap();
    writeln!(table, "|---|---|---|---|---|---|---|---|").unwrap();
    for r in &k.runs {
        let e = r.endpoint()?;
        let mark = if r.outside.is_some() { " (outside the kit's limits)" } else { "" };
        let class = if r.class { "yes" } else { "no" };
        writeln!(table, "| {} | {class} | {:.1} | {} | {} {} | {:.2} | {:.2} | {:+.2}{mark} |", r.path, r.slew * 1e12, edge(r.input_rises), e.pin, edge(e.rises), e.sta * 1e12, e.spice * 1e12, signed_error_pct(e.sta, e.spice)?).unwrap();
    }
    for (path, why) in &k.not_timed {
        writeln!(table, "\npath {path} not timed on the kit's library: {why}").unwrap();
    }
    let (outside_class, class): (Vec<PathRun>, Vec<PathRun>) = k.runs.iter().cloned().partition(|r| !r.class);
    for (name, runs) in [("outside the class", &outside_class), ("in the class", &class)] {
        match worst_endpoint(runs) {
            Ok((w, err)) => writeln!(table, "\nWorst endpoint {name}: {} at {:.1} ps, input {}: {err:.2} %.", w.path, w.slew * 1e12, edge(w.input_rises)).unwrap(),
            Err(e) => return Err(format!("{table}\nthe kit's library at {}, {name}: {e}", k.corner)),
        }
    }
    Ok(table)
}

/// (STA - ngspice) / ngspice in percent, with its sign: positive where OpenSTA reads slow
pub fn signed_error_pct(sta: f64, spice: f64) -> Result<f64, String> {
    let e = super::error_pct(sta, spice)?;
    Ok(if sta < spice { -e } else { e })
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
    writeln!(table, "| path | class | slew (ps) | input | endpoint | STA (ps) | ngspice (ps) | error (%) |").unwrap();
    writeln!(table, "|---|---|---|---|---|---|---|---|").unwrap();
    for r in &c.runs {
        let e = r.endpoint()?;
        let err = super::error_pct(e.sta, e.spice)?;
        let mark = if r.outside.is_some() { " (outside the limits)" } else { "" };
        let class = if r.class { "yes" } else { "no" };
        writeln!(table, "| {} | {class} | {:.1} | {} | {} {} | {:.2} | {:.2} | {:.2}{mark} |", r.path, r.slew * 1e12, edge(r.input_rises), e.pin, edge(e.rises), e.sta * 1e12, e.spice * 1e12, err).unwrap();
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
    let (outside_class, class): (Vec<PathRun>, Vec<PathRun>) = c.runs.iter().cloned().partition(|r| !r.class);
    let (worst, err) = worst_endpoint(&outside_class).map_err(|e| format!("{table}\nat {}, outside the class: {e}", c.corner))?;
    let (class_worst, class_err) = worst_endpoint(&class).map_err(|e| format!("{table}\nat {}, in the class: {e}", c.corner))?;
    let stage = worst_stage(&c.runs, bound)?;
    let pct = stage.error_pct().map_or("no percentage, ngspice's delay is not positive".to_string(), |x| format!("{x:.2} %"));
    writeln!(
        table,
        "\nWorst endpoint outside the class: {} at {:.1} ps, input {}: {:.2} %. Worst endpoint in the class: {} at {:.1} ps, input {}: {:.2} %. Worst stage: {} {} to {} at {:.1} ps, input {}: STA {:.2} ps, ngspice {:.2} ps, {:.2} ps off ({pct}), {:.2} times the arc bound.",
        worst.path,
        worst.slew * 1e12,
        edge(worst.input_rises),
        err,
        class_worst.path,
        class_worst.slew * 1e12,
        edge(class_worst.input_rises),
        class_err,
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
    let mut rows = format!("timed_path_error_pct = {err:.6}\ntimed_path_class_error_pct = {class_err:.6}\ntimed_path_worst_stage_share = {:.6}\ntimed_path_worst_stage_error_ps = {:.6}\n", stage.share, stage.error_ps());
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
            class: false,
        };
        let c = CornerPaths { corner: "ss_n40C_1v60".into(), runs: vec![run("U1/Y"), class_run("fanout8_net_wire", 23e-12, 20e-12)], skipped };
        let bound = Bound { pct: 5.0, floor: 2e-12 };
        let e = report(&c, "plan:x not built\n", bound).unwrap_err();
        assert!(e.contains("path nor2b not run at ss_n40C_1v60: cell fermata__nor2b_1 is left out (A-Y cell_rise misses") && e.contains("no present row"), "{e}");
        let (rows, table) = report(&c, "fermata:liberty:fermata__nor2b_1/ss_n40C_1v60/present misses between points\n", bound).unwrap();
        assert!(rows.contains("timed_path_error_pct = 5.000000\n") && rows.contains("timed_path_class_error_pct = 15.000000\n") && rows.contains("timed_path_skipped = 1\n"), "{rows}");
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
            class: false,
        }
    }

    /// A run of a path in the class whose endpoint reads `sta` against `spice`
    fn class_run(path: &str, sta: f64, spice: f64) -> PathRun {
        let mut r = run_of(path);
        r.class = true;
        let e = r.arrivals.last_mut().unwrap();
        (e.sta, e.spice) = (sta, spice);
        r
    }

    // The paths outside the class and the class are judged apart: each figure is the worst of its
    // own runs, whichever of them is the larger and in either order of the runs, a run outside the
    // limits is not judged, and a corner with no judged run on either side fails
    #[test]
    fn the_class_is_judged_apart_from_the_other_paths() {
        let bound = Bound { pct: 5.0, floor: 2e-12 };
        let figure = |rows: &str, name: &str| -> f64 {
            let line = rows.lines().find(|l| l.starts_with(&format!("{name} = "))).unwrap_or_else(|| panic!("{name}: {rows}"));
            line.split(" = ").nth(1).unwrap().parse().unwrap()
        };
        // inv_chain 5 % slow; the class 15 % slow and 8 % fast
        let mut runs = vec![run_of("inv_chain"), class_run("fanout8_net_wire", 23e-12, 20e-12), class_run("fanout8_net", 18.4e-12, 20e-12)];
        for _ in 0..2 {
            let c = CornerPaths { corner: "tt_027C_1v80".into(), runs: runs.clone(), skipped: vec![] };
            let (rows, table) = report(&c, "", bound).unwrap();
            assert!((figure(&rows, "timed_path_error_pct") - 5.0).abs() < 1e-9, "{rows}");
            assert!((figure(&rows, "timed_path_class_error_pct") - 15.0).abs() < 1e-9, "{rows}");
            assert!(table.contains("| fanout8_net_wire | yes |") && table.contains("| inv_chain | no |"), "{table}");
            assert!(table.contains("Worst endpoint in the class: fanout8_net_wire"), "{table}");
            runs.reverse();
        }
        // A class run that reads worse than any outside it does not move the other figure, and
        // the other way
        let c = CornerPaths { corner: "tt_027C_1v80".into(), runs: vec![class_run("fanout8_net", 20.2e-12, 20e-12), { let mut r = run_of("inv_chain"); r.arrivals.last_mut().unwrap().sta = 30e-12; r }], skipped: vec![] };
        let (rows, _) = report(&c, "", bound).unwrap();
        assert!((figure(&rows, "timed_path_error_pct") - 50.0).abs() < 1e-9 && (figure(&rows, "timed_path_class_error_pct") - 1.0).abs() < 1e-9, "{rows}");
        // The worst class run outside the limits is not judged
        let mut far = class_run("fanout8_net_wire", 40e-12, 20e-12);
        far.outside = Some("U1/Y past max_transition".into());
        let c = CornerPaths { corner: "tt_027C_1v80".into(), runs: vec![run_of("inv_chain"), far.clone(), class_run("fanout8_net", 21e-12, 20e-12)], skipped: vec![] };
        let (rows, _) = report(&c, "", bound).unwrap();
        assert!((figure(&rows, "timed_path_class_error_pct") - 5.0).abs() < 1e-9, "{rows}");
        // No judged run in the class, or none outside it, fails
        let c = CornerPaths { corner: "tt_027C_1v80".into(), runs: vec![run_of("inv_chain"), far], skipped: vec![] };
        assert!(report(&c, "", bound).unwrap_err().contains("in the class: no path ran"));
        let c = CornerPaths { corner: "tt_027C_1v80".into(), runs: vec![class_run("fanout8_net", 21e-12, 20e-12)], skipped: vec![] };
        assert!(report(&c, "", bound).unwrap_err().contains("outside the class: no path ran"));
    }

    // The kit's own tt_025C_1v80 library through OpenSTA, as the kit timing reads it: inv_1 at
    // 40 ps and 6 fF, between the second and third slew and the third and fourth load of its
    // tables. By hand, bilinear in slew and load on the kit's cell_rise and cell_fall (ns):
    // cell_rise 0.0439316 and 0.0783240 at 23.05 ps, 0.0566328 and 0.0903158 at 53.13 ps give
    // 0.064985; cell_fall 0.0299354, 0.0501644, 0.0410519 and 0.0615784 give 0.044537. The values
    // are checked against the file first.
    #[test]
    fn the_kit_library_reads_as_a_hand_lookup() {
        let pdk = PathBuf::from(std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into()));
        let tt = crate::corners::Corner { name: "tt_027C_1v80".into(), process: "tt".into(), vdd: 1.8, temp: 27.0 };
        let liberty = crate::kit::kit_corner_liberty("sky130hd", &pdk, &tt).unwrap();
        let text = std::fs::read_to_string(&liberty).unwrap();
        let at = text.find("cell (\"sky130_fd_sc_hd__inv_1\")").unwrap();
        let cell = &text[at..at + text[at..].find("cell (\"sky130_fd_sc_hd__inv_12\")").unwrap_or(20000)];
        for row in ["\"0.0255253000, 0.0306373000, 0.0439316000, 0.0783240000,", "\"0.0373555000, 0.0435741000, 0.0566328000, 0.0903158000,", "\"0.0188850000, 0.0219910000, 0.0299354000, 0.0501644000,", "\"0.0258174000, 0.0306806000, 0.0410519000, 0.0615784000,"] {
            assert!(cell.contains(row), "{row}");
        }
        let (s0, s1, l0, l1) = (0.0230506, 0.0531329, 0.0035653300, 0.0095206200);
        let (ts, tl) = ((0.04 - s0) / (s1 - s0), (0.006 - l0) / (l1 - l0));
        let bilinear = |a: f64, b: f64, c: f64, d: f64| (a + tl * (b - a)) * (1.0 - ts) + (c + tl * (d - c)) * ts;
        let rise = bilinear(0.0439316, 0.0783240, 0.0566328, 0.0903158) * 1e-9;
        let fall = bilinear(0.0299354, 0.0501644, 0.0410519, 0.0615784) * 1e-9;
        assert!((rise - 64.985e-12).abs() < 5e-15 && (fall - 44.537e-12).abs() < 5e-15, "{rise:e} {fall:e}");

        let dir = std::env::temp_dir().join(format!("fermata-kit-lookup-{}", std::process::id()));
        let verilog = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/sta/one_kit_stage.v");
        let loads = [("out".to_string(), 6e-15)];
        let runs = run_sta(&StaPath { liberty: &liberty, verilog: &verilog, top: "one_kit_stage", spef: None, input: "in", endpoint: "out", loads: &loads, slews: &[4e-11], edges: &[true, false], work: &dir }).unwrap();
        let end = |r: &StaRun| r.points.iter().find(|p| p.pin == "out").unwrap().arrival;
        assert!(runs[0].input_rises && !runs[1].input_rises);
        // Input rising: the output falls on cell_fall
        assert!((end(&runs[0]) - fall).abs() < 1e-3 * fall, "{:e} against {fall:e}", end(&runs[0]));
        assert!((end(&runs[1]) - rise).abs() < 1e-3 * rise, "{:e} against {rise:e}", end(&runs[1]));
        std::fs::remove_dir_all(&dir).ok();
    }

    // The kit library's thresholds must be the written library's; one that differs fails by name
    #[test]
    fn a_kit_library_with_other_thresholds_fails() {
        let pdk = PathBuf::from(std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into()));
        let tt = crate::corners::Corner { name: "tt_027C_1v80".into(), process: "tt".into(), vdd: 1.8, temp: 27.0 };
        let text = std::fs::read_to_string(crate::kit::kit_corner_liberty("sky130hd", &pdk, &tt).unwrap()).unwrap();
        let kit = read_header(&text).unwrap();
        assert!(same_thresholds(&kit, &kit).is_ok());
        let mut other = kit.clone();
        other.slew_upper_threshold_pct_fall = 90.0;
        let e = same_thresholds(&kit, &other).unwrap_err();
        assert!(e.contains("slew_upper_threshold_pct_fall is 90"), "{e}");
        other = kit.clone();
        other.input_threshold_pct_rise = 40.0;
        assert!(same_thresholds(&other, &kit).unwrap_err().contains("input_threshold_pct_rise is 50, the written library's 40"));
        assert!(defines_cell(&text, "sky130_fd_sc_hd__inv_4") && !defines_cell(&text, "fermata__nor2b_1") && !defines_cell(&text, "sky130_fd_sc_hd__inv"));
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

        let c = CornerPaths { corner: "tt_027C_1v80".into(), runs: vec![run_of("inv_chain"), class_run("fanout8_net", 19e-12, 20e-12)], skipped };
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
