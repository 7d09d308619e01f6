//! OpenSTA on one timed path. A driver script sets the path's files, ports, loads, slews and input
//! edges and sources tcl/paths.tcl in a fresh `sta`, which reports the path for each input edge at
//! each slew, as JSON and as text, and writes each slew's delays as SDF. The two reports must
//! agree pin by pin, each SDF is read back by another fresh `sta`, and any warning or error on the
//! way fails the run.

use serde_json::Value;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};

const PATHS_TCL: &str = include_str!("../../tcl/paths.tcl");
const RUN_LIST: &str = "runs.txt";

// Report rounding
// The JSON report prints four significant digits whatever -digits says, and the text report six
// decimals of the library's time unit, so the two agree within half a unit of each.
const JSON_ROUNDING: f64 = 5e-4;
const TEXT_ROUNDING: f64 = 5e-7;

pub struct StaPath<'a> {
    pub liberty: &'a Path,
    pub verilog: &'a Path,
    pub top: &'a str,
    pub spef: Option<&'a Path>,
    pub input: &'a str,
    pub endpoint: &'a str,
    /// Output port and its load (F)
    pub loads: &'a [(String, f64)],
    /// Input transitions (s)
    pub slews: &'a [f64],
    /// The input edges reported at each slew, rising first: true for a rising input
    pub edges: &'a [bool],
    /// Takes the driver script, the logs, the reports and the SDF
    pub work: &'a Path,
}

/// One pin of a reported path, with its edge, arrival (s) and slew (s)
#[derive(Debug, Clone, PartialEq)]
pub struct StaPoint {
    /// As OpenSTA names it: "U1/Y", or the port
    pub pin: String,
    pub rises: bool,
    pub arrival: f64,
    pub slew: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct StaRun {
    pub slew: f64,
    pub input_rises: bool,
    pub points: Vec<StaPoint>,
    /// The pins past max_transition at this slew
    pub past_max_transition: Vec<SlewViolator>,
}

/// A pin whose transition OpenSTA reports past its max_transition: the limit and the transition (s)
#[derive(Debug, Clone, PartialEq)]
pub struct SlewViolator {
    pub pin: String,
    pub limit: f64,
    pub slew: f64,
}

/// The max_slew violators of a `report_check_types -max_slew -max_capacitance -violators` report,
/// in library time units scaled by `time_unit`. A max_capacitance violator, or a line that is not
/// part of the report's layout, fails.
pub fn read_violators(report: &str, time_unit: f64) -> Result<Vec<SlewViolator>, String> {
    let mut out = vec![];
    let mut section = None;
    for line in report.lines() {
        let t = line.trim();
        let words: Vec<&str> = t.split_whitespace().collect();
        match words.as_slice() {
            [] => {}
            ["max", "slew"] => section = Some(true),
            ["max", "capacitance"] => section = Some(false),
            ["Pin", "Limit", "Slew" | "Cap", "Slack"] => {}
            _ if t.chars().all(|c| c == '-') => {}
            [pin, limit, value, _slack, "(VIOLATED)"] => {
                let number = |w: &str| w.parse::<f64>().map_err(|_| format!("'{w}' is not a number in '{t}'"));
                match section {
                    Some(true) => out.push(SlewViolator { pin: pin.to_string(), limit: number(limit)? * time_unit, slew: number(value)? * time_unit }),
                    Some(false) => return Err(format!("a max_capacitance violation: {t}")),
                    None => return Err(format!("'{t}' stands before any section")),
                }
            }
            _ => return Err(format!("unparsed line '{t}'")),
        }
    }
    Ok(out)
}

/// The path through OpenSTA at every slew and edge, rising input first. Logs, reports and SDF stay
/// in `work`: sta.log, TOP_slewN_rise.json and .txt, TOP_slewN.sdf and sdf_read_TOP_slewN.log.
pub fn run_sta(path: &StaPath) -> Result<Vec<StaRun>, String> {
    if path.slews.is_empty() || path.slews.iter().any(|s| !(*s > 0.0 && s.is_finite())) {
        return Err(format!("{}: input slews must be positive, got {:?}", path.top, path.slews));
    }
    if !matches!(path.edges, [true] | [false] | [true, false]) {
        return Err(format!("{}: input edges must be rise, fall or rise then fall, got {:?}", path.top, path.edges));
    }
    if let Some((port, c)) = path.loads.iter().find(|(_, c)| !(*c >= 0.0 && c.is_finite())) {
        return Err(format!("{}: load on {port} is {c:e} F", path.top));
    }
    let liberty = existing(path.liberty, "liberty")?;
    let verilog = existing(path.verilog, "netlist")?;
    let spef = path.spef.map(|s| existing(s, "SPEF")).transpose()?;

    fs::create_dir_all(path.work).map_err(|e| format!("{}: {e}", path.work.display()))?;
    let work = existing(path.work, "work folder")?;
    let run_list = work.join(RUN_LIST);
    if run_list.exists() {
        fs::remove_file(&run_list).map_err(|e| format!("{}: {e}", run_list.display()))?;
    }
    let tcl = work.join("paths.tcl");
    write(&tcl, PATHS_TCL)?;

    // Driver
    let mut loads = Vec::new();
    for (port, c) in path.loads {
        loads.push(format!("{} {c:e}", tcl_word(port)?));
    }
    let slews: Vec<String> = path.slews.iter().map(|s| format!("{s:e}")).collect();
    let edges: Vec<&str> = path.edges.iter().map(|r| if *r { "rise" } else { "fall" }).collect();
    let driver = [
        format!("set liberty_file {}", tcl_word(&liberty.to_string_lossy())?),
        format!("set verilog_file {}", tcl_word(&verilog.to_string_lossy())?),
        format!("set top_module {}", tcl_word(path.top)?),
        format!("set spef_file {}", tcl_word(&spef.map(|s| s.to_string_lossy().into_owned()).unwrap_or_default())?),
        format!("set input_port {}", tcl_word(path.input)?),
        format!("set endpoint_port {}", tcl_word(path.endpoint)?),
        format!("set port_loads {{{}}}", loads.join(" ")),
        format!("set input_slews {{{}}}", slews.join(" ")),
        format!("set input_edges {{{}}}", edges.join(" ")),
        format!("set run_list {RUN_LIST}"),
        format!("source {}", tcl_word(&tcl.to_string_lossy())?),
    ];
    let script = work.join("sta_run.tcl");
    write(&script, &(driver.join("\n") + "\n"))?;
    run_script(&script, &work, &work.join("sta.log"))?;

    let list = read_text(&run_list)?;
    let list = read_run_list(&list, path.slews, path.edges).map_err(|e| format!("{}: {e}", run_list.display()))?;

    // Reports
    let mut runs = Vec::new();
    for report in &list.reports {
        let json_file = work.join(&report.json);
        let text_file = work.join(&report.text);
        let json = read_text(&json_file)?;
        let text = read_text(&text_file)?;
        for (file, body) in [(&json_file, &json), (&text_file, &text)] {
            let flagged = flagged_lines(body);
            if !flagged.is_empty() {
                return Err(format!("{}:\n{}", file.display(), flagged.join("\n")));
            }
        }
        let points = path_points(&json, &text, path.input, path.endpoint, list.time_unit)
            .map_err(|e| format!("{} and {}: {e}", json_file.display(), text_file.display()))?;
        check_start(&points[0], report).map_err(|e| format!("{}: {e}", text_file.display()))?;
        runs.push(StaRun { slew: report.slew, input_rises: report.input_rises, points, past_max_transition: vec![] });
    }

    // Design rules
    for (file, slew) in list.limits.iter().zip(path.slews) {
        let report = read_text(&work.join(file))?;
        let violators = read_violators(&report, list.time_unit).map_err(|e| format!("{}: {e}", work.join(file).display()))?;
        for r in runs.iter_mut().filter(|r| r.slew == *slew) {
            r.past_max_transition = violators.clone();
        }
    }

    for sdf in &list.sdfs {
        read_back_sdf(&liberty, &verilog, path.top, &work.join(sdf), &work)?;
    }
    Ok(runs)
}

/// A fresh `sta` reads the library, the netlist and the SDF, and every delay of the design must be
/// annotated. Its script and log go to `work` as sdf_read_STEM.tcl and .log.
pub fn read_back_sdf(liberty: &Path, verilog: &Path, top: &str, sdf: &Path, work: &Path) -> Result<(), String> {
    let sdf = existing(sdf, "SDF")?;
    let stem = sdf.file_stem().map(|s| s.to_string_lossy().into_owned()).unwrap_or_default();
    let script = work.join(format!("sdf_read_{stem}.tcl"));
    let log = work.join(format!("sdf_read_{stem}.log"));
    let text = [
        format!("read_liberty {}", tcl_word(&existing(liberty, "liberty")?.to_string_lossy())?),
        format!("read_verilog {}", tcl_word(&existing(verilog, "netlist")?.to_string_lossy())?),
        format!("link_design {}", tcl_word(top)?),
        format!("read_sdf {}", tcl_word(&sdf.to_string_lossy())?),
        "report_annotated_delay".to_string(),
    ];
    write(&script, &(text.join("\n") + "\n"))?;
    let out = run_script(&script, work, &log)?;
    annotation_complete(&out).map_err(|e| format!("{}: {e} (log {})", sdf.display(), log.display()))
}

/// The path starts on the asked edge with the asked transition
fn check_start(first: &StaPoint, report: &Report) -> Result<(), String> {
    if first.rises != report.input_rises {
        return Err(format!("{} starts {}, asked {}", first.pin, edge_name(first.rises), edge_name(report.input_rises)));
    }
    if (first.slew - report.slew).abs() > JSON_ROUNDING * report.slew {
        return Err(format!("{} has slew {:e} s, set_input_transition asked {:e} s", first.pin, first.slew, report.slew));
    }
    Ok(())
}

fn edge_name(rises: bool) -> &'static str {
    if rises {
        "rising"
    } else {
        "falling"
    }
}

fn existing(file: &Path, what: &str) -> Result<PathBuf, String> {
    file.canonicalize().map_err(|e| format!("{what} {}: {e}", file.display()))
}

fn read_text(file: &Path) -> Result<String, String> {
    fs::read_to_string(file).map_err(|e| format!("{}: {e}", file.display()))
}

fn write(file: &Path, text: &str) -> Result<(), String> {
    fs::write(file, text).map_err(|e| format!("{}: {e}", file.display()))
}

/// A braced Tcl word. Braces and backslashes would change its meaning, so they are refused.
fn tcl_word(s: &str) -> Result<String, String> {
    if s.contains(['{', '}', '\\', '\n', '\r']) {
        return Err(format!("'{s}' holds a brace, backslash or line break, which the Tcl driver cannot take"));
    }
    Ok(format!("{{{s}}}"))
}

fn find_on_path(tool: &str) -> Result<PathBuf, String> {
    use std::os::unix::fs::PermissionsExt;
    let dirs = std::env::var_os("PATH").unwrap_or_default();
    std::env::split_paths(&dirs)
        .map(|d| d.join(tool))
        .find(|f| f.metadata().is_ok_and(|m| m.is_file() && m.permissions().mode() & 0o111 != 0))
        .ok_or_else(|| format!("{tool} is not on PATH; OpenSTA is needed for the timed paths"))
}

fn flagged_lines(text: &str) -> Vec<&str> {
    text.lines().filter(|l| l.contains("Warning") || l.contains("Error")).collect()
}

/// Runs `sta` on a script from `dir`, stdout and stderr into `log`, and gives the log back
fn run_script(script: &Path, dir: &Path, log: &Path) -> Result<String, String> {
    let sta = find_on_path("sta")?;
    let out = fs::File::create(log).map_err(|e| format!("{}: {e}", log.display()))?;
    let err = out.try_clone().map_err(|e| format!("{}: {e}", log.display()))?;
    let mut child = Command::new(&sta)
        .args(["-no_init", "-no_splash", "-exit"])
        .arg(script)
        .current_dir(dir)
        .stdin(Stdio::null())
        .stdout(out)
        .stderr(err)
        .spawn()
        .map_err(|e| format!("{}: {e}", sta.display()))?;

    let status = child.wait().map_err(|e| format!("sta on {}: {e}", script.display()))?;

    let text = read_text(log)?;
    let flagged = flagged_lines(&text);
    if !flagged.is_empty() {
        return Err(format!("sta on {} (log {}):\n{}", script.display(), log.display(), flagged.join("\n")));
    }
    if !status.success() {
        let lines: Vec<&str> = text.lines().collect();
        let tail = &lines[lines.len().saturating_sub(5)..];
        return Err(format!("sta on {} exited with {status} (log {}):\n{}", script.display(), log.display(), tail.join("\n")));
    }
    Ok(text)
}

#[derive(Debug, PartialEq)]
struct Report {
    slew: f64,
    input_rises: bool,
    json: String,
    text: String,
}

#[derive(Debug, PartialEq)]
struct RunList {
    time_unit: f64,
    reports: Vec<Report>,
    sdfs: Vec<String>,
    /// Each slew's report of max_slew and max_capacitance violators
    limits: Vec<String>,
}

/// The run list that paths.tcl writes: the units line, then for each slew a report for each of
/// `edges` in order, one limit report and one SDF, in the order the slews were given
fn read_run_list(text: &str, slews: &[f64], edges: &[bool]) -> Result<RunList, String> {
    let mut time_unit = None;
    let mut reports = Vec::new();
    let mut sdfs: Vec<(f64, String)> = Vec::new();
    let mut limits: Vec<(f64, String)> = Vec::new();
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let number = |w: &str| w.parse::<f64>().map_err(|_| format!("'{w}' is not a number in '{line}'"));
        match words.as_slice() {
            ["units", time, _cap] if time_unit.is_none() && reports.is_empty() => time_unit = Some(number(time)?),
            ["path", slew, edge @ ("rise" | "fall"), json, text] => reports.push(Report {
                slew: number(slew)?,
                input_rises: *edge == "rise",
                json: json.to_string(),
                text: text.to_string(),
            }),
            ["sdf", slew, file] => sdfs.push((number(slew)?, file.to_string())),
            ["limits", slew, file] => limits.push((number(slew)?, file.to_string())),
            _ => return Err(format!("unparsed line '{line}'")),
        }
    }
    let time_unit = time_unit.filter(|u| *u > 0.0 && u.is_finite()).ok_or("no units line with a positive time unit")?;

    let names: Vec<&str> = edges.iter().map(|r| edge_name(*r)).collect();
    if edges.is_empty() || reports.len() != edges.len() * slews.len() || sdfs.len() != slews.len() || limits.len() != slews.len() {
        return Err(format!(
            "{} reports, {} SDF files and {} limit reports for {} slews; each slew needs a report for each edge ({}), one SDF and one limit report",
            reports.len(),
            sdfs.len(),
            limits.len(),
            slews.len(),
            names.join(", ")
        ));
    }
    for (k, &slew) in slews.iter().enumerate() {
        let got = &reports[edges.len() * k..edges.len() * (k + 1)];
        if got.iter().zip(edges).any(|(r, e)| r.slew != slew || r.input_rises != *e) {
            return Err(format!("slew {k} ({slew:e} s) needs a {} report in that order, got {got:?}", names.join(" then a ")));
        }
        if sdfs[k].0 != slew || limits[k].0 != slew {
            return Err(format!("SDF {} at {:e} s and limit report {} at {:e} s, slew {k} is {slew:e} s", sdfs[k].1, sdfs[k].0, limits[k].1, limits[k].0));
        }
    }
    Ok(RunList { time_unit, reports, sdfs: sdfs.into_iter().map(|(_, f)| f).collect(), limits: limits.into_iter().map(|(_, f)| f).collect() })
}

/// Pin, arrival and slew (s) of the one path of a JSON report, from `input` to `endpoint`
fn json_points(text: &str, input: &str, endpoint: &str) -> Result<Vec<(String, f64, f64)>, String> {
    let report: Value = serde_json::from_str(text).map_err(|e| format!("JSON report does not parse: {e}"))?;
    let checks = report["checks"].as_array().ok_or("JSON report has no checks list")?;
    let check = match checks.as_slice() {
        [] => return Err("JSON report holds no path".to_string()),
        [one] => one,
        more => return Err(format!("JSON report holds {} paths, one expected", more.len())),
    };
    for (key, port) in [("startpoint", input), ("endpoint", endpoint)] {
        if check[key].as_str() != Some(port) {
            return Err(format!("path {key} is {}, not the port {port}", check[key]));
        }
    }

    let steps = check["source_path"].as_array().ok_or("path has no source_path")?;
    let mut points = Vec::new();
    for step in steps {
        let pin = step["pin"].as_str().ok_or_else(|| format!("path step without a pin: {step}"))?;
        let figure = |key: &str| step[key].as_f64().filter(|x| x.is_finite()).ok_or_else(|| format!("{pin}: no {key}"));
        points.push((pin.to_string(), figure("arrival")?, figure("slew")?));
    }
    let first = points.first().map(|p| p.0.as_str());
    let last = points.last().map(|p| p.0.as_str());
    if first != Some(input) || last != Some(endpoint) {
        return Err(format!("path runs from {first:?} to {last:?}, not from {input} to {endpoint}"));
    }
    Ok(points)
}

/// Pin, edge, arrival and slew (in the library's time unit) of a text report made with
/// -fields {input_pins slew}. A line that is none of the report's known lines fails.
fn text_points(text: &str) -> Result<Vec<(String, bool, f64, f64)>, String> {
    let mut points = Vec::new();
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let known = words.is_empty()
            || ["Startpoint:", "Endpoint:", "Path Group:", "Path Type:", "(Path is unconstrained)"].iter().any(|h| line.starts_with(h))
            || words == ["Slew", "Delay", "Time", "Description"]
            || words.ends_with(&["data", "arrival", "time"])
            || line.chars().all(|c| c == '-');
        if known {
            continue;
        }
        if line.trim() == "No paths found." {
            return Err("text report holds no path".to_string());
        }
        let figures = |w: &[&str]| w.iter().map(|x| x.parse::<f64>()).collect::<Result<Vec<f64>, _>>();
        match words.as_slice() {
            [_, _, edge @ ("^" | "v"), "input", "external", "delay"] if figures(&words[..2]).is_ok() => {
                if points.is_empty() {
                    continue;
                }
                return Err(format!("'{edge} input external delay' after the first pin: '{line}'"));
            }
            [slew, delay, time, edge @ ("^" | "v"), pin, owner] if owner.starts_with('(') && owner.ends_with(')') => {
                let values = figures(&[slew, delay, time]).map_err(|_| format!("unparsed line '{line}'"))?;
                points.push((pin.to_string(), *edge == "^", values[2], values[0]));
            }
            _ => return Err(format!("unparsed line '{line}'")),
        }
    }
    if points.is_empty() {
        return Err("text report holds no path".to_string());
    }
    Ok(points)
}

/// The path from both reports, pin by pin. Figures are the text report's in seconds, which must
/// agree with the JSON's within the rounding of each.
fn path_points(json: &str, text: &str, input: &str, endpoint: &str, time_unit: f64) -> Result<Vec<StaPoint>, String> {
    let from_json = json_points(json, input, endpoint)?;
    let from_text = text_points(text)?;
    let pins = |v: Vec<&str>| v.join(" ");
    if from_json.len() != from_text.len() || from_json.iter().zip(&from_text).any(|(j, t)| j.0 != t.0) {
        return Err(format!(
            "JSON report pins [{}] differ from the text report's [{}]",
            pins(from_json.iter().map(|p| p.0.as_str()).collect()),
            pins(from_text.iter().map(|p| p.0.as_str()).collect())
        ));
    }

    let mut points = Vec::new();
    for ((pin, json_arrival, json_slew), (_, rises, time, slew)) in from_json.into_iter().zip(from_text) {
        let (arrival, slew) = (time * time_unit, slew * time_unit);
        for (what, in_json, in_text) in [("arrival", json_arrival, arrival), ("slew", json_slew, slew)] {
            let bound = (JSON_ROUNDING * in_json.abs() + TEXT_ROUNDING * time_unit) * (1.0 + 1e-9);
            if (in_json - in_text).abs() > bound {
                return Err(format!("{pin}: {what} {in_text:e} s in the text report, {in_json:e} s in the JSON"));
            }
        }
        points.push(StaPoint { pin, rises, arrival, slew });
    }
    Ok(points)
}

/// The totals line of report_annotated_delay must show every delay annotated
fn annotation_complete(log: &str) -> Result<(), String> {
    let totals = log
        .lines()
        .rev()
        .find_map(|line| {
            let counts: Vec<u64> = line.split_whitespace().map(|w| w.parse()).collect::<Result<_, _>>().ok()?;
            (counts.len() == 3).then_some(counts)
        })
        .ok_or("report_annotated_delay printed no totals")?;
    if totals[0] == 0 || totals[2] != 0 || totals[1] != totals[0] {
        return Err(format!("{} of {} delays annotated, {} not", totals[1], totals[0], totals[2]));
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    const VIOLATORS: &str = "max slew

Pin                                      Limit      Slew     Slack
------------------------------------------------------------------
L2/Y                                    1.5000    3.8172   -2.3172 (VIOLATED)
U1/Y                                    1.5000    2.0757   -0.5757 (VIOLATED)

";

    // As OpenSTA 3.1.0 printed them for fanout16_inv1 at ss_n40C_1v60 with 200 fF on y2
    #[test]
    fn violators_are_read_and_a_capacitance_one_fails() {
        let v = read_violators(VIOLATORS, 1e-9).unwrap();
        assert_eq!(v.len(), 2);
        assert_eq!(v[1].pin, "U1/Y");
        assert!((v[1].limit - 1.5e-9).abs() < 1e-18 && (v[1].slew - 2.0757e-9).abs() < 1e-18, "{v:?}");
        assert!(read_violators("", 1e-9).unwrap().is_empty());
        let cap = format!("{VIOLATORS}max capacitance\n\nPin    Limit    Cap    Slack\n-----\nL2/Y    0.1813    0.2000   -0.0187 (VIOLATED)\n");
        assert!(read_violators(&cap, 1e-9).unwrap_err().contains("max_capacitance violation: L2/Y"));
        assert!(read_violators(&VIOLATORS.replace("3.8172", "x"), 1e-9).unwrap_err().contains("'x' is not a number"));
        assert!(read_violators(&VIOLATORS.replace("max slew", "max fanout"), 1e-9).unwrap_err().contains("unparsed"));
        assert!(read_violators("U1/Y 1.5 2.0 -0.5 (VIOLATED)\n", 1e-9).unwrap_err().contains("before any section"));
    }

    const BOTH: [bool; 2] = [true, false];

    fn cases() -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/sta")
    }

    fn work(name: &str) -> PathBuf {
        let d = std::env::temp_dir().join(format!("fermata-sta-{name}-{}", std::process::id()));
        let _ = fs::remove_dir_all(&d);
        d
    }

    fn one_stage(liberty: &str, load: f64, slew: f64, work: &Path) -> Vec<StaRun> {
        let dir = cases();
        let loads = [("out".to_string(), load)];
        let slews = [slew];
        let p = StaPath {
            liberty: &dir.join(liberty),
            verilog: &dir.join("one_stage.v"),
            top: "one_stage",
            spef: None,
            input: "in",
            endpoint: "out",
            loads: &loads,
            slews: &slews,
            edges: &BOTH,
            work,
        };
        run_sta(&p).unwrap()
    }

    fn rc_path(spef: Option<&Path>, verilog: &str, work: &Path) -> Result<Vec<StaRun>, String> {
        let dir = cases();
        let loads = [("out".to_string(), 5e-15)];
        let slews = [3e-11, 1e-10];
        let p = StaPath {
            liberty: &dir.join("case_lib.lib"),
            verilog: &dir.join(verilog),
            top: verilog.trim_end_matches(".v"),
            spef,
            input: "in",
            endpoint: "out",
            loads: &loads,
            slews: &slews,
            edges: &BOTH,
            work,
        };
        run_sta(&p)
    }

    fn assert_close(what: &str, got: f64, want: f64) {
        assert!((got - want).abs() < 1e-15, "{what}: {got:e} s, hand lookup {want:e} s");
    }

    fn endpoint_of(run: &StaRun) -> &StaPoint {
        run.points.last().unwrap()
    }

    // Grid 0.01, 0.05, 0.2 ns by 1, 10, 50 fF. At 0.02 ns and 6.4 fF the weights are 0.25 along
    // the slew and 0.6 along the load, so 0.3 c00 + 0.45 c01 + 0.1 c10 + 0.15 c11:
    // cell_fall 0.3*0.020 + 0.45*0.050 + 0.1*0.030 + 0.15*0.064 = 0.0411 ns,
    // fall_transition 0.3*0.015 + 0.45*0.055 + 0.1*0.027 + 0.15*0.068 = 0.04215 ns,
    // cell_rise 0.3*0.031 + 0.45*0.083 + 0.1*0.043 + 0.15*0.099 = 0.0658 ns,
    // rise_transition 0.3*0.024 + 0.45*0.090 + 0.1*0.036 + 0.15*0.104 = 0.0669 ns.
    #[test]
    fn one_stage_matches_a_hand_lookup_off_the_grid() {
        let runs = one_stage("case_lib.lib", 6.4e-15, 2e-11, &work("first"));
        assert_eq!(runs.len(), 2);
        let pins: Vec<&str> = runs[0].points.iter().map(|p| p.pin.as_str()).collect();
        assert_eq!(pins, ["in", "U1/A", "U1/Y", "out"]);

        let (rise, fall) = (&runs[0], &runs[1]);
        assert!(rise.input_rises && !fall.input_rises);
        assert!(rise.points[0].rises && !endpoint_of(rise).rises);
        assert_close("cell_fall", endpoint_of(rise).arrival, 0.0411e-9);
        assert_close("fall_transition", endpoint_of(rise).slew, 0.04215e-9);
        assert!(!fall.points[0].rises && endpoint_of(fall).rises);
        assert_close("cell_rise", endpoint_of(fall).arrival, 0.0658e-9);
        assert_close("rise_transition", endpoint_of(fall).slew, 0.0669e-9);
    }

    // At 0.14 ns and 20 fF, in the last interval of both axes, the weights are 0.6 and 0.25, so
    // 0.3 c11 + 0.1 c12 + 0.45 c21 + 0.15 c22:
    // cell_fall 0.3*0.064 + 0.1*0.170 + 0.45*0.100 + 0.15*0.220 = 0.1142 ns,
    // fall_transition 0.3*0.068 + 0.1*0.250 + 0.45*0.110 + 0.15*0.310 = 0.1414 ns,
    // cell_rise 0.3*0.099 + 0.1*0.285 + 0.45*0.146 + 0.15*0.340 = 0.1749 ns,
    // rise_transition 0.3*0.104 + 0.1*0.400 + 0.45*0.150 + 0.15*0.460 = 0.2077 ns.
    #[test]
    fn one_stage_matches_a_hand_lookup_in_the_last_interval() {
        let runs = one_stage("case_lib.lib", 2e-14, 1.4e-10, &work("last"));
        let (rise, fall) = (&runs[0], &runs[1]);
        assert_close("cell_fall", endpoint_of(rise).arrival, 0.1142e-9);
        assert_close("fall_transition", endpoint_of(rise).slew, 0.1414e-9);
        assert_close("cell_rise", endpoint_of(fall).arrival, 0.1749e-9);
        assert_close("rise_transition", endpoint_of(fall).slew, 0.2077e-9);
    }

    // The same cell written in ps and fF: loads and slews follow the library's units
    #[test]
    fn a_library_in_ps_and_ff_gives_the_same_lookup() {
        let runs = one_stage("case_lib_ps_ff.lib", 6.4e-15, 2e-11, &work("ps_ff"));
        assert_close("cell_fall", endpoint_of(&runs[0]).arrival, 41.1e-12);
        assert_close("rise_transition", endpoint_of(&runs[1]).slew, 66.9e-12);
    }

    // One kilohm into 6 fF of wire and the receiver's 2 fF: Elmore gives 8 ps
    #[test]
    fn a_wire_delays_the_receiver_and_its_sdf_reads_back() {
        let dir = work("wire");
        let runs = rc_path(Some(&cases().join("rc_path.spef")), "rc_path.v", &dir).unwrap();
        assert_eq!(runs.len(), 4);
        for run in &runs {
            let at = |pin: &str| run.points.iter().find(|p| p.pin == pin).unwrap().arrival;
            let wire = at("U2/A") - at("U1/Y");
            assert!(wire > 0.0 && (wire - 8e-12).abs() < 0.03 * 8e-12, "wire delay {wire:e} s at {:e} s", run.slew);
        }

        let liberty = cases().join("case_lib.lib");
        let verilog = cases().join("rc_path.v");
        for sdf in ["rc_path_slew0.sdf", "rc_path_slew1.sdf"] {
            read_back_sdf(&liberty, &verilog, "rc_path", &dir.join(sdf), &dir).unwrap();
            assert!(dir.join(format!("sdf_read_{}.log", sdf.trim_end_matches(".sdf"))).exists());
        }
        let sdf = read_text(&dir.join("rc_path_slew0.sdf")).unwrap();
        write(&dir.join("garbled.sdf"), &sdf[..sdf.len() / 2]).unwrap();
        let e = read_back_sdf(&liberty, &verilog, "rc_path", &dir.join("garbled.sdf"), &dir).unwrap_err();
        assert!(e.contains("Error") && e.contains("garbled.sdf") && e.contains("syntax error"), "{e}");
    }

    #[test]
    fn a_missing_spef_fails() {
        let e = rc_path(Some(&cases().join("no_such.spef")), "rc_path.v", &work("nospef")).unwrap_err();
        assert!(e.contains("no_such.spef"), "{e}");
    }

    #[test]
    fn a_garbled_spef_fails() {
        let e = rc_path(Some(&cases().join("rc_path_garbled.spef")), "rc_path.v", &work("garbled")).unwrap_err();
        assert!(e.contains("syntax error"), "{e}");
    }

    #[test]
    fn a_spef_net_the_netlist_lacks_fails_with_the_warning() {
        let e = rc_path(Some(&cases().join("rc_path_unknown_net.spef")), "rc_path.v", &work("unknown")).unwrap_err();
        assert!(e.contains("Warning") && e.contains("net n9 not found"), "{e}");
    }

    // case_lib's max_capacitance is 0.05 pF
    #[test]
    fn a_load_past_max_capacitance_fails() {
        let dir = cases();
        let slews = [2e-11];
        for (load, fails) in [(0.049e-12, false), (0.051e-12, true)] {
            let loads = [("out".to_string(), load)];
            let p = StaPath { liberty: &dir.join("case_lib.lib"), verilog: &dir.join("one_stage.v"), top: "one_stage", spef: None, input: "in", endpoint: "out", loads: &loads, slews: &slews, edges: &BOTH, work: &work(&format!("maxcap{fails}")) };
            match run_sta(&p) {
                Ok(_) => assert!(!fails, "{load:e} F passed"),
                Err(e) => assert!(fails && e.contains("max_capacitance") && e.contains("VIOLATED"), "{load:e} F: {e}"),
            }
        }
    }

    #[test]
    fn a_cell_the_library_lacks_fails() {
        let e = rc_path(None, "missing_cell.v", &work("nocell")).unwrap_err();
        assert!(e.contains("Warning") && e.contains("case_nand"), "{e}");
    }

    #[test]
    fn a_script_exiting_non_zero_fails() {
        let dir = work("exit");
        fs::create_dir_all(&dir).unwrap();
        let script = dir.join("exit.tcl");
        write(&script, "puts leaving\nexit 3\n").unwrap();
        let e = run_script(&script, &dir, &dir.join("exit.log")).unwrap_err();
        assert!(e.contains("exited with") && e.contains("leaving"), "{e}");
    }

    #[test]
    fn a_tool_not_on_path_fails() {
        let e = find_on_path("fermata-no-such-tool").unwrap_err();
        assert!(e.contains("not on PATH"), "{e}");
        assert!(find_on_path("sta").is_ok());
    }

    #[test]
    fn a_word_with_a_brace_is_refused() {
        assert_eq!(tcl_word("/tmp/a b.lib").unwrap(), "{/tmp/a b.lib}");
        assert!(tcl_word("a}b").is_err());
        assert!(tcl_word("a\\b").is_err());
    }

    const RUNS: &str = "units 1e-09 1e-12\n\
        path 2e-11 rise t_slew0_rise.json t_slew0_rise.txt\n\
        path 2e-11 fall t_slew0_fall.json t_slew0_fall.txt\n\
        sdf 2e-11 t_slew0.sdf\n\
        limits 2e-11 t_slew0_limits.txt\n\
        path 1.4e-10 rise t_slew1_rise.json t_slew1_rise.txt\n\
        path 1.4e-10 fall t_slew1_fall.json t_slew1_fall.txt\n\
        sdf 1.4e-10 t_slew1.sdf\n\
        limits 1.4e-10 t_slew1_limits.txt\n";

    #[test]
    fn run_list_takes_two_reports_and_one_sdf_a_slew() {
        let list = read_run_list(RUNS, &[2e-11, 1.4e-10], &BOTH).unwrap();
        assert_eq!(list.time_unit, 1e-9);
        assert_eq!(list.reports.len(), 4);
        assert_eq!(list.reports[3].json, "t_slew1_fall.json");
        assert_eq!(list.sdfs, ["t_slew0.sdf", "t_slew1.sdf"]);
        assert_eq!(list.limits, ["t_slew0_limits.txt", "t_slew1_limits.txt"]);
        let no_limits = RUNS.replace("limits 1.4e-10 t_slew1_limits.txt\n", "");
        assert!(read_run_list(&no_limits, &[2e-11, 1.4e-10], &BOTH).unwrap_err().contains("1 limit reports"));

        assert!(read_run_list(RUNS, &[2e-11], &BOTH).unwrap_err().contains("for 1 slews"));
        assert!(read_run_list(RUNS, &[2e-11, 1.4e-10, 3e-10], &BOTH).unwrap_err().contains("for 3 slews"));
        assert!(read_run_list(RUNS, &[2e-11, 1.5e-10], &BOTH).unwrap_err().contains("slew 1"));
        let one_short = RUNS.replace("path 1.4e-10 fall t_slew1_fall.json t_slew1_fall.txt\n", "");
        assert!(read_run_list(&one_short, &[2e-11, 1.4e-10], &BOTH).unwrap_err().contains("3 reports"));
        let swapped = RUNS.replace("2e-11 rise", "2e-11 RISE").replace("2e-11 fall", "2e-11 rise").replace("2e-11 RISE", "2e-11 fall");
        assert!(read_run_list(&swapped, &[2e-11, 1.4e-10], &BOTH).unwrap_err().contains("rising then a falling"));
        assert!(read_run_list(&RUNS.replace("units 1e-09 1e-12\n", ""), &[2e-11, 1.4e-10], &BOTH).unwrap_err().contains("units"));
        assert!(read_run_list(&(RUNS.to_string() + "path 2e-11\n"), &[2e-11, 1.4e-10], &BOTH).unwrap_err().contains("unparsed"));
        assert!(read_run_list("", &[2e-11], &BOTH).is_err());
    }

    // A path through a latch reports its one edge at each slew
    #[test]
    fn run_list_takes_the_edges_asked() {
        let rising = RUNS.replace("path 2e-11 fall t_slew0_fall.json t_slew0_fall.txt\n", "").replace("path 1.4e-10 fall t_slew1_fall.json t_slew1_fall.txt\n", "");
        let list = read_run_list(&rising, &[2e-11, 1.4e-10], &[true]).unwrap();
        assert_eq!(list.reports.len(), 2);
        assert!(list.reports.iter().all(|r| r.input_rises));
        assert!(read_run_list(&rising, &[2e-11, 1.4e-10], &[false]).unwrap_err().contains("needs a falling report"));
        assert!(read_run_list(&rising, &[2e-11, 1.4e-10], &BOTH).unwrap_err().contains("2 reports"));
        assert!(read_run_list(RUNS, &[2e-11, 1.4e-10], &[true]).unwrap_err().contains("4 reports"));
        assert!(read_run_list(&rising, &[2e-11, 1.4e-10], &[]).is_err());
    }

    fn latch_path(edges: &[bool], qn_load: f64, work: &Path) -> Result<Vec<StaRun>, String> {
        let dir = cases();
        let loads = [("out".to_string(), 6.4e-15), ("qn".to_string(), qn_load)];
        let slews = [2e-11];
        let p = StaPath { liberty: &dir.join("case_latch.lib"), verilog: &dir.join("latch_path.v"), top: "latch_path", spef: None, input: "in", endpoint: "out", loads: &loads, slews: &slews, edges, work };
        run_sta(&p)
    }

    // S to Q of the case latch at 0.02 ns and 6.4 fF reads 0.0658 ns and 0.0669 ns of transition
    // at no load on QN, and 0.1 ns more at 0.02 pF. OpenSTA 3.1.0 takes the first whatever QN
    // carries.
    #[test]
    fn a_latch_arc_is_looked_up_at_no_load_on_the_other_output() {
        for qn_load in [1e-15, 2e-14] {
            let runs = latch_path(&[true], qn_load, &work(&format!("latch{qn_load:e}"))).unwrap();
            assert_eq!(runs.len(), 1);
            let pins: Vec<&str> = runs[0].points.iter().map(|p| p.pin.as_str()).collect();
            assert_eq!(pins, ["in", "U1/S", "U1/Q", "out"]);
            assert!(runs[0].points.iter().all(|p| p.rises));
            assert_close("cell_rise", endpoint_of(&runs[0]).arrival, 0.0658e-9);
            assert_close("rise_transition", endpoint_of(&runs[0]).slew, 0.0669e-9);
        }
    }

    // A latch has no arc on its input's other edge
    #[test]
    fn a_latch_path_on_the_other_edge_finds_no_path() {
        let e = latch_path(&[false], 1e-15, &work("latchfall")).unwrap_err();
        assert!(e.contains("no path"), "{e}");
        for edges in [&[][..], &[false, true][..], &[true, true][..]] {
            assert!(latch_path(edges, 1e-15, &work("latchedges")).unwrap_err().contains("input edges must be"), "{edges:?}");
        }
    }

    const JSON: &str = r#"{"checks": [
{
  "type": "unconstrained",
  "startpoint": "in",
  "endpoint": "out",
  "source_path": [
    {"pin": "in", "arrival": 0.000e+00, "capacitance": 2.000e-15, "slew": 2.000e-11},
    {"instance": "U1", "pin": "U1/A", "net": "in", "arrival": 0.000e+00, "slew": 2.000e-11},
    {"instance": "U1", "pin": "U1/Y", "net": "out", "arrival": 4.110e-11, "capacitance": 6.400e-15, "slew": 4.215e-11},
    {"pin": "out", "arrival": 4.110e-11, "slew": 4.215e-11}
  ]
}
]
}"#;

    const TEXT: &str = "Startpoint: in (input port)
Endpoint: out (output port)
Path Group: unconstrained
Path Type: max

       Slew       Delay        Time   Description
----------------------------------------------------------------------------
               0.000000    0.000000 ^ input external delay
   0.020000    0.000000    0.000000 ^ in (in)
   0.020000    0.000000    0.000000 ^ U1/A (case_inv)
   0.042150    0.041100    0.041100 v U1/Y (case_inv)
   0.042150    0.000000    0.041100 v out (out)
                           0.041100   data arrival time
----------------------------------------------------------------------------
(Path is unconstrained)
";

    #[test]
    fn reports_give_pins_edges_and_seconds() {
        let points = path_points(JSON, TEXT, "in", "out", 1e-9).unwrap();
        assert_eq!(points.len(), 4);
        assert_eq!(points[2], StaPoint { pin: "U1/Y".into(), rises: false, arrival: 0.041100 * 1e-9, slew: 0.042150 * 1e-9 });
        assert!(points[0].rises && points[1].rises && !points[3].rises);
    }

    #[test]
    fn a_report_without_the_named_path_fails() {
        let e = json_points(r#"{"checks": [
]
}"#, "in", "out")
        .unwrap_err();
        assert!(e.contains("no path"), "{e}");
        assert!(json_points(&JSON[..JSON.len() / 2], "in", "out").unwrap_err().contains("does not parse"));
        assert!(json_points(JSON, "a", "out").unwrap_err().contains("startpoint"));
        assert!(json_points(JSON, "in", "y2").unwrap_err().contains("endpoint"));
        assert!(json_points(&JSON.replace("\"arrival\": 4.110e-11, \"capacitance\"", "\"capacitance\""), "in", "out").unwrap_err().contains("U1/Y: no arrival"));
        let two = JSON.replace("}\n]\n}", "},\n{}\n]\n}");
        assert!(json_points(&two, "in", "out").unwrap_err().contains("2 paths"));
        assert!(text_points("No paths found.\n").unwrap_err().contains("no path"));
        assert!(text_points("").unwrap_err().contains("no path"));
    }

    // 5e-4 of a 20 ps transition is 10 fs
    #[test]
    fn a_path_must_start_on_the_asked_edge_and_transition() {
        let report = Report { slew: 2e-11, input_rises: true, json: String::new(), text: String::new() };
        let start = |rises: bool, slew: f64| StaPoint { pin: "in".into(), rises, arrival: 0.0, slew };
        assert!(check_start(&start(true, 2e-11 + 0.99e-14), &report).is_ok());
        assert!(check_start(&start(true, 2e-11 - 1.01e-14), &report).unwrap_err().contains("set_input_transition asked"));
        assert!(check_start(&start(true, 2e-14), &report).is_err());
        assert!(check_start(&start(false, 2e-11), &report).unwrap_err().contains("starts falling, asked rising"));
    }

    #[test]
    fn an_unknown_text_line_fails() {
        let extra = TEXT.replace("(Path is unconstrained)", "(Path is unconstrained)\nslack (MET)");
        assert!(text_points(&extra).unwrap_err().contains("unparsed line 'slack (MET)'"));
        let cap_column = TEXT.replace("   0.042150    0.041100    0.041100 v U1/Y", "   0.006400    0.042150    0.041100    0.041100 v U1/Y");
        assert!(text_points(&cap_column).unwrap_err().contains("unparsed line"));
        let late_delay = TEXT.replace("(Path is unconstrained)", "               0.000000    0.000000 ^ input external delay");
        assert!(text_points(&late_delay).unwrap_err().contains("after the first pin"));
    }

    // The JSON's 4.110e-11 s bounds the text's arrival to 4.110e-11 s plus or minus
    // 5e-4 * 4.110e-11 + 5e-7 * 1e-9 = 2.1055e-14 s, that is 0.041100 ns plus or minus 0.0000211 ns.
    #[test]
    fn reports_that_disagree_past_their_rounding_fail() {
        let inside = TEXT.replace("0.041100 v U1/Y", "0.041121 v U1/Y");
        assert!(path_points(JSON, &inside, "in", "out", 1e-9).is_ok());
        let past = TEXT.replace("0.041100 v U1/Y", "0.041122 v U1/Y");
        assert!(path_points(JSON, &past, "in", "out", 1e-9).unwrap_err().contains("U1/Y: arrival"));
        let slow = TEXT.replace("   0.042150    0.041100    0.041100 v U1/Y", "   0.042172    0.041100    0.041100 v U1/Y");
        assert!(path_points(JSON, &slow, "in", "out", 1e-9).unwrap_err().contains("U1/Y: slew"));
        assert!(path_points(JSON, TEXT, "in", "out", 1e-12).unwrap_err().contains("in: slew"));
        let renamed = TEXT.replace("v U1/Y (case_inv)", "v U2/Y (case_inv)");
        assert!(path_points(JSON, &renamed, "in", "out", 1e-9).unwrap_err().contains("differ"));
    }

    #[test]
    fn every_delay_must_be_annotated() {
        let full = "Delay type   Total    Annotated   Annotated\n---\ncell arcs   6   6   0\n---\n   12   12   0\n";
        assert!(annotation_complete(full).is_ok());
        assert!(annotation_complete(&full.replace("12   12   0", "12   11   1")).unwrap_err().contains("11 of 12"));
        assert!(annotation_complete(&full.replace("12   12   0", "0   0   0")).is_err());
        assert!(annotation_complete("cell arcs\n").unwrap_err().contains("no totals"));
    }

    // Sample library: inv_1 into four inv_4, one of which drives a nor2_1 (B tied to 1'b0)
    // through a 400 ohm wire with 5 fF at each end
    #[test]
    fn sample_library_fanout_path() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let dir = cases();
        let loads = [("out".to_string(), 5e-15)];
        let slews = [2e-11, 1e-10];
        let p = StaPath {
            liberty: &root.join("reports/fermata_tt_027C_1v80.lib"),
            verilog: &dir.join("sample_fanout.v"),
            top: "sample_fanout",
            spef: Some(&dir.join("sample_fanout.spef")),
            input: "in",
            endpoint: "out",
            loads: &loads,
            slews: &slews,
            edges: &BOTH,
            work: &work("sample"),
        };
        let runs = run_sta(&p).unwrap();
        for run in &runs {
            let line: Vec<String> = run.points.iter().map(|q| format!("{} {} {:.2} ps (slew {:.2} ps)", q.pin, if q.rises { "^" } else { "v" }, q.arrival * 1e12, q.slew * 1e12)).collect();
            println!("slew {:.0} ps, input {}: {}", run.slew * 1e12, edge_name(run.input_rises), line.join(", "));
            let pins: Vec<&str> = run.points.iter().map(|q| q.pin.as_str()).collect();
            assert_eq!(pins, ["in", "U1/A", "U1/Y", "U2/A", "U2/Y", "U6/A", "U6/Y", "out"]);
            let edges: Vec<bool> = run.points.iter().map(|q| q.rises).collect();
            let r = run.input_rises;
            assert_eq!(edges, [r, r, !r, !r, r, r, !r, !r]);
            assert!(run.points.windows(2).all(|w| w[1].arrival >= w[0].arrival));
            assert!(run.points[5].arrival > run.points[4].arrival);
        }
    }
}
