//! Timed paths: OpenSTA on a corner's written library against ngspice on the transistor netlists.
//! The fixed path set of tests/cases/paths/ gives each path's netlist, input slews, port loads and
//! RC wires; the wires go to OpenSTA as SPEF and to ngspice as the same resistors and capacitors.
//! Both sides report the arrival at every pin of the path for a rising and a falling input, and
//! the gate is the worst endpoint error over every path, slew and edge.

pub mod netlist;
pub mod run;
pub mod spef;
pub mod spice;
pub mod sta;

use crate::cells::Library;
use netlist::{Netlist, Nets};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

pub const PATH_SET: &str = "tests/cases/paths/paths.toml";

/// A wire as a ladder: c_ff[0] at the driver, then each resistor with the capacitance at its far
/// end, the last at the sink
#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Wire {
    pub net: String,
    pub r_ohm: Vec<f64>,
    pub c_ff: Vec<f64>,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
struct PathEntry {
    name: String,
    input: String,
    endpoint: String,
    slews_ns: Vec<f64>,
    loads_ff: BTreeMap<String, f64>,
    #[serde(default)]
    wire: Vec<Wire>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct SetFile {
    path: Vec<PathEntry>,
}

#[derive(Debug, Clone)]
pub struct PathDef {
    pub name: String,
    pub verilog: PathBuf,
    pub netlist: Netlist,
    pub input: String,
    pub endpoint: String,
    /// Input transitions (s)
    pub slews: Vec<f64>,
    /// Output port loads (F)
    pub loads: Vec<(String, f64)>,
    pub wires: Vec<Wire>,
    /// Every net's driver (instance, pin) and sinks
    pub nets: Nets,
}

impl PathDef {
    pub fn cells(&self) -> Vec<String> {
        let mut c: Vec<String> = self.netlist.instances.iter().map(|i| i.cell.clone()).collect();
        c.sort();
        c.dedup();
        c
    }

    pub fn wire(&self, net: &str) -> Option<&Wire> {
        self.wires.iter().find(|w| w.net == net)
    }
}

fn outputs_of(lib: &Library) -> impl Fn(&str) -> Result<Vec<String>, String> + '_ {
    move |cell: &str| {
        let c = lib.cells.iter().find(|c| c.name == cell).ok_or_else(|| format!("cell {cell} is not in cells/library.toml"))?;
        Ok(c.outputs().iter().map(|s| s.to_string()).collect())
    }
}

/// Reads the path set and each path's netlist. Every path is checked against the cell set: its
/// cells exist, its one input is an input port, its endpoint and loads name output ports, every
/// output port has a load, and each wire's net has exactly one sink.
pub fn read_set(root: &Path, lib: &Library) -> Result<Vec<PathDef>, String> {
    read_set_file(&root.join(PATH_SET), lib)
}

pub fn read_set_file(file: &Path, lib: &Library) -> Result<Vec<PathDef>, String> {
    let text = std::fs::read_to_string(file).map_err(|e| format!("{}: {e}", file.display()))?;
    let set: SetFile = toml::from_str(&text).map_err(|e| format!("{}: {e}", file.display()))?;
    let dir = file.parent().unwrap();
    let mut out: Vec<PathDef> = vec![];
    for e in set.path {
        let p = entry(dir, lib, e).map_err(|err| format!("{}: {err}", file.display()))?;
        if out.iter().any(|q| q.name == p.name) {
            return Err(format!("{}: path {} stands twice", file.display(), p.name));
        }
        out.push(p);
    }
    if out.is_empty() {
        return Err(format!("{}: no [[path]]", file.display()));
    }
    Ok(out)
}

fn entry(dir: &Path, lib: &Library, e: PathEntry) -> Result<PathDef, String> {
    let name = e.name.clone();
    let verilog = dir.join(format!("{name}.v"));
    let text = std::fs::read_to_string(&verilog).map_err(|err| format!("path {name}: {}: {err}", verilog.display()))?;
    let netlist = Netlist::parse(&text).map_err(|err| format!("path {name}: {}: {err}", verilog.display()))?;
    if netlist.top != name {
        return Err(format!("path {name}: its netlist's module is {}", netlist.top));
    }
    let outputs = outputs_of(lib);
    let nets = netlist.connectivity(&outputs).map_err(|err| format!("path {name}: {err}"))?;
    if netlist.inputs != [e.input.clone()] {
        return Err(format!("path {name}: the input {} must be the netlist's one input port", e.input));
    }
    if !netlist.outputs.contains(&e.endpoint) {
        return Err(format!("path {name}: endpoint {} is not an output port", e.endpoint));
    }
    if e.slews_ns.len() != 2 || e.slews_ns.iter().any(|s| !(*s > 0.0 && s.is_finite())) {
        return Err(format!("path {name}: slews_ns must be two positive transitions"));
    }
    let mut loads = vec![];
    for o in &netlist.outputs {
        let c = *e.loads_ff.get(o).ok_or_else(|| format!("path {name}: output {o} has no load"))?;
        if !(c >= 0.0 && c.is_finite()) {
            return Err(format!("path {name}: load of {o} is {c} fF"));
        }
        loads.push((o.clone(), c * 1e-15));
    }
    if let Some(k) = e.loads_ff.keys().find(|k| !netlist.outputs.contains(k)) {
        return Err(format!("path {name}: load on {k}, which is not an output port"));
    }
    for w in &e.wire {
        let (_, sinks) = nets.get(&w.net).ok_or_else(|| format!("path {name}: wire on net {}, which the netlist lacks", w.net))?;
        if sinks.len() != 1 {
            return Err(format!("path {name}: wire on net {} with {} sinks; a wire takes one", w.net, sinks.len()));
        }
        if w.r_ohm.is_empty() || w.c_ff.len() != w.r_ohm.len() + 1 {
            return Err(format!("path {name}: wire {} needs one more capacitance than resistors", w.net));
        }
        if w.r_ohm.iter().any(|r| !(*r > 0.0 && r.is_finite())) || w.c_ff.iter().any(|c| !(*c >= 0.0 && c.is_finite())) {
            return Err(format!("path {name}: wire {} has a resistance that is not positive or a negative capacitance", w.net));
        }
        if e.wire.iter().filter(|x| x.net == w.net).count() > 1 {
            return Err(format!("path {name}: net {} has two wires", w.net));
        }
    }
    Ok(PathDef { name, verilog, netlist, input: e.input, endpoint: e.endpoint, slews: e.slews_ns.iter().map(|s| s * 1e-9).collect(), loads, wires: e.wire, nets })
}

/// The level of every net for each input level, from the cells' functions
pub fn net_levels(p: &PathDef, lib: &Library, input_high: bool) -> Result<BTreeMap<String, bool>, String> {
    let outputs = outputs_of(lib);
    let eval = |cell: &str, pin: &str, env: &BTreeMap<String, bool>| -> Result<bool, String> {
        let c = lib.cells.iter().find(|c| c.name == cell).ok_or_else(|| format!("cell {cell} is not in cells/library.toml"))?;
        c.functions.get(pin).ok_or_else(|| format!("{cell}: output {pin} has no function"))?.eval(env)
    };
    p.netlist.levels(&p.input, input_high, &eval, &outputs).map_err(|e| format!("path {}: {e}", p.name))
}

/// One pin of a path on both sides
#[derive(Debug, Clone, PartialEq)]
pub struct Arrival {
    /// As OpenSTA names it: "U1/Y", or the port
    pub pin: String,
    pub rises: bool,
    pub sta: f64,
    pub spice: f64,
    /// Transitions at the pin, reported beside the arrivals
    pub sta_slew: f64,
    pub spice_slew: f64,
}

/// One path at one slew and input edge
#[derive(Debug, Clone, PartialEq)]
pub struct PathRun {
    pub path: String,
    pub slew: f64,
    pub input_rises: bool,
    pub arrivals: Vec<Arrival>,
}

/// |STA - ngspice| / ngspice in percent; a reference that is not positive fails
pub fn error_pct(sta: f64, spice: f64) -> Result<f64, String> {
    if !(spice > 0.0 && spice.is_finite() && sta.is_finite()) {
        return Err(format!("arrival {sta:e} s against ngspice's {spice:e} s: not a positive reference"));
    }
    Ok(100.0 * (sta - spice).abs() / spice)
}

/// A stage: from an instance's input pin on the path to its output pin. A stage's delay can be
/// a few picoseconds or below zero (a fast cell under a slow input edge), so stages are graded
/// by their error over the arc bound of the limits (5 % or 2 ps), not in percent.
#[derive(Debug, Clone, PartialEq)]
pub struct StageError {
    pub path: String,
    pub slew: f64,
    pub input_rises: bool,
    pub from: String,
    pub to: String,
    pub sta: f64,
    pub spice: f64,
    /// |STA - ngspice| over the larger of pct of |ngspice| and the floor
    pub share: f64,
}

impl StageError {
    pub fn error_ps(&self) -> f64 {
        (self.sta - self.spice).abs() * 1e12
    }

    /// Against ngspice's delay where that is a positive delay
    pub fn error_pct(&self) -> Option<f64> {
        error_pct(self.sta, self.spice).ok()
    }
}

/// The arc bound of the limits: a percentage of the reference, or a floor in seconds where that is
/// larger
#[derive(Debug, Clone, Copy)]
pub struct Bound {
    pub pct: f64,
    pub floor: f64,
}

impl Bound {
    pub fn share(&self, sta: f64, spice: f64) -> Result<f64, String> {
        if !(sta.is_finite() && spice.is_finite() && self.pct > 0.0 && self.floor > 0.0) {
            return Err(format!("stage delay {sta:e} s against {spice:e} s with bound {} % or {:e} s: not numbers", self.pct, self.floor));
        }
        Ok((sta - spice).abs() / (self.pct / 100.0 * spice.abs()).max(self.floor))
    }
}

impl PathRun {
    pub fn endpoint(&self) -> Result<&Arrival, String> {
        self.arrivals.last().ok_or_else(|| format!("path {}: no arrivals", self.path))
    }

    /// Each cell's delay on the path, input pin to output pin, on both sides
    pub fn stages(&self, bound: Bound) -> Result<Vec<StageError>, String> {
        let mut out = vec![];
        for w in self.arrivals.windows(2) {
            let (a, b) = (&w[0], &w[1]);
            let (Some((ia, _)), Some((ib, _))) = (a.pin.split_once('/'), b.pin.split_once('/')) else { continue };
            if ia != ib {
                continue;
            }
            let (sta, spice) = (b.sta - a.sta, b.spice - a.spice);
            out.push(StageError {
                path: self.path.clone(),
                slew: self.slew,
                input_rises: self.input_rises,
                from: a.pin.clone(),
                to: b.pin.clone(),
                sta,
                spice,
                share: bound.share(sta, spice).map_err(|e| format!("path {} stage {} to {}: {e}", self.path, a.pin, b.pin))?,
            });
        }
        Ok(out)
    }
}

/// The run with the largest endpoint error, and that error. Ties keep the first.
pub fn worst_endpoint(runs: &[PathRun]) -> Result<(&PathRun, f64), String> {
    let mut worst: Option<(&PathRun, f64)> = None;
    for r in runs {
        let e = r.endpoint()?;
        let err = error_pct(e.sta, e.spice).map_err(|x| format!("path {} at {}: {x}", r.path, e.pin))?;
        if worst.is_none_or(|(_, w)| err > w) {
            worst = Some((r, err));
        }
    }
    worst.ok_or_else(|| "no path ran".to_string())
}

/// The stage with the largest error over the bound in every run. Ties keep the first.
pub fn worst_stage(runs: &[PathRun], bound: Bound) -> Result<StageError, String> {
    let mut worst: Option<StageError> = None;
    for r in runs {
        for s in r.stages(bound)? {
            if worst.as_ref().is_none_or(|w| s.share > w.share) {
                worst = Some(s);
            }
        }
    }
    worst.ok_or_else(|| "no stage ran".to_string())
}

#[cfg(test)]
mod tests {
    use super::*;
    use netlist::{Conn, Sink};

    fn root() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
    }

    // Every combinational cell, each input of the two-input cells with its side input tied to the
    // non-controlling level, fan-outs of 1, 2 and 4, inv_1 and inv_4 driving each other both ways,
    // and three or more RC wires of 100 ohm to 10 kohm and 5 to 50 fF
    #[test]
    fn the_path_set_covers_the_design() {
        let lib = crate::cells::load_library(&root()).unwrap();
        let paths = read_set(&root(), &lib).unwrap();
        let mut driven: Vec<(String, String)> = vec![];
        let mut fanouts = std::collections::BTreeSet::new();
        let mut pairs = std::collections::BTreeSet::new();
        let mut wires = 0;
        for p in &paths {
            let low = net_levels(p, &lib, false).unwrap();
            let high = net_levels(p, &lib, true).unwrap();
            for (net, (driver, sinks)) in &p.nets {
                if low[net] == high[net] {
                    continue;
                }
                fanouts.insert(sinks.iter().filter(|s| matches!(s, Sink::Pin { .. })).count());
                for s in sinks {
                    let Sink::Pin { instance, pin } = s else { continue };
                    let i = p.netlist.instance(instance).unwrap();
                    driven.push((i.cell.clone(), pin.clone()));
                    let cell = lib.cells.iter().find(|c| c.name == i.cell).unwrap();
                    for (side, c) in &i.pins {
                        if let Conn::Tie(level) = c {
                            let mut env: BTreeMap<String, bool> = [(side.clone(), *level), (pin.clone(), false)].into_iter().collect();
                            let a = cell.functions["Y"].eval(&env).unwrap();
                            env.insert(pin.clone(), true);
                            assert_ne!(a, cell.functions["Y"].eval(&env).unwrap(), "{} {instance}: the tie on {side} blocks {pin}", p.name);
                        }
                    }
                    if let Some((d, _)) = driver {
                        pairs.insert((p.netlist.instance(d).unwrap().cell.clone(), i.cell.clone()));
                    }
                }
            }
            for w in &p.wires {
                let r: f64 = w.r_ohm.iter().sum();
                let c: f64 = w.c_ff.iter().sum();
                assert!((100.0..=10e3).contains(&r) && (5.0..=50.0).contains(&c), "{} {}: {r} ohm, {c} fF", p.name, w.net);
                wires += 1;
            }
        }
        for cell in &lib.cells {
            for pin in cell.inputs() {
                assert!(driven.contains(&(cell.name.clone(), pin.to_string())), "{} {pin} is on no path", cell.name);
            }
        }
        assert!([1, 2, 4].iter().all(|f| fanouts.contains(f)), "{fanouts:?}");
        for pair in [("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_4"), ("sky130_fd_sc_hd__inv_4", "sky130_fd_sc_hd__inv_1"), ("sky130_fd_sc_hd__inv_4", "sky130_fd_sc_hd__inv_4")] {
            assert!(pairs.contains(&(pair.0.to_string(), pair.1.to_string())), "{pair:?}");
        }
        assert!(wires >= 3, "{wires} wires");
    }

    #[test]
    fn a_garbled_path_set_fails() {
        let lib = crate::cells::load_library(&root()).unwrap();
        let d = std::env::temp_dir().join(format!("fermata-paths-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&d);
        std::fs::create_dir_all(&d).unwrap();
        std::fs::copy(root().join("tests/cases/paths/rc_slow.v"), d.join("rc_slow.v")).unwrap();
        let good = "[[path]]\nname = \"rc_slow\"\ninput = \"in\"\nendpoint = \"out\"\nslews_ns = [0.01, 0.04]\nloads_ff = { out = 5.0 }\n";
        let f = d.join("paths.toml");
        std::fs::write(&f, good).unwrap();
        assert_eq!(read_set_file(&f, &lib).unwrap().len(), 1);
        for (bad, says) in [
            (good.replace("out = 5.0", "y = 5.0"), "has no load"),
            (good.replace("endpoint = \"out\"", "endpoint = \"n1\""), "not an output port"),
            (good.replace("[0.01, 0.04]", "[0.01]"), "two positive"),
            (good.replace("rc_slow", "nosuch"), "nosuch.v"),
            (format!("{good}[[path.wire]]\nnet = \"n1\"\nr_ohm = [100.0]\nc_ff = [5.0]\n"), "one more capacitance"),
            (format!("{good}[[path.wire]]\nnet = \"n7\"\nr_ohm = [100.0]\nc_ff = [5.0, 5.0]\n"), "lacks"),
            (format!("{good}{good}"), "twice"),
            (good.replace("loads_ff", "load_ff"), "load_ff"),
        ] {
            std::fs::write(&f, &bad).unwrap();
            let e = read_set_file(&f, &lib).unwrap_err();
            assert!(e.contains(says), "{says}: {e}");
        }
        std::fs::write(d.join("rc_slow.v"), "module rc_slow (in, out);\ninput in;\noutput out;\nsky130_fd_sc_hd__nosuch U1 (.A(in), .Y(out));\nendmodule\n").unwrap();
        std::fs::write(&f, good).unwrap();
        assert!(read_set_file(&f, &lib).unwrap_err().contains("nosuch"));
        std::fs::remove_dir_all(&d).ok();
    }

    fn run(path: &str, sta: f64, spice: f64) -> PathRun {
        PathRun {
            path: path.into(),
            slew: 1e-11,
            input_rises: true,
            arrivals: vec![
                Arrival { pin: "in".into(), rises: true, sta: 0.0, spice: 0.0, sta_slew: 0.0, spice_slew: 0.0 },
                Arrival { pin: "U1/A".into(), rises: true, sta: 0.0, spice: 0.0, sta_slew: 0.0, spice_slew: 0.0 },
                Arrival { pin: "U1/Y".into(), rises: false, sta, spice, sta_slew: 0.0, spice_slew: 0.0 },
                Arrival { pin: "out".into(), rises: false, sta, spice, sta_slew: 0.0, spice_slew: 0.0 },
            ],
        }
    }

    #[test]
    fn error_is_against_ngspice() {
        assert!((error_pct(110e-12, 100e-12).unwrap() - 10.0).abs() < 1e-9);
        assert!((error_pct(100e-12, 110e-12).unwrap() - 9.090909).abs() < 1e-5);
        assert!(error_pct(1e-12, 0.0).is_err());
        assert!(error_pct(f64::NAN, 1e-12).is_err());
        assert!(error_pct(1e-12, -1e-12).is_err());
    }

    // One path 4 % slow in STA and one 12 % fast: the fast one is the worse, in either order
    #[test]
    fn worst_endpoint_in_both_orders() {
        let a = run("a", 104e-12, 100e-12);
        let b = run("b", 88e-12, 100e-12);
        for runs in [vec![a.clone(), b.clone()], vec![b.clone(), a.clone()]] {
            let (r, e) = worst_endpoint(&runs).unwrap();
            assert_eq!(r.path, "b");
            assert!((e - 12.0).abs() < 1e-9, "{e}");
        }
        assert!(worst_endpoint(&[]).is_err());
        let mut empty = a.clone();
        empty.arrivals.clear();
        assert!(worst_endpoint(&[a, empty]).is_err());
    }

    const BOUND: Bound = Bound { pct: 5.0, floor: 2e-12 };

    #[test]
    fn stages_take_one_instance_each() {
        let mut r = run("a", 104e-12, 100e-12);
        r.arrivals.insert(3, Arrival { pin: "U2/A".into(), rises: false, sta: 110e-12, spice: 105e-12, sta_slew: 0.0, spice_slew: 0.0 });
        r.arrivals.insert(4, Arrival { pin: "U2/Y".into(), rises: true, sta: 140e-12, spice: 125e-12, sta_slew: 0.0, spice_slew: 0.0 });
        let s = r.stages(BOUND).unwrap();
        assert_eq!(s.len(), 2);
        assert_eq!((s[1].from.as_str(), s[1].to.as_str()), ("U2/A", "U2/Y"));
        // 30 ps against 20 ps: 10 ps over the 2 ps floor, 50 %
        assert!((s[1].share - 5.0).abs() < 1e-9 && (s[1].error_pct().unwrap() - 50.0).abs() < 1e-9, "{:?}", s[1]);
        // 104 ps against 100 ps: 4 ps over 5 ps
        assert!((s[0].share - 0.8).abs() < 1e-9, "{:?}", s[0]);
        let other = run("b", 100e-12, 100e-12);
        for runs in [vec![r.clone(), other.clone()], vec![other, r]] {
            let w = worst_stage(&runs, BOUND).unwrap();
            assert_eq!((w.path.as_str(), w.to.as_str()), ("a", "U2/Y"));
        }
    }

    // A stage whose ngspice delay is below zero is graded on the floor and has no percentage
    #[test]
    fn a_negative_stage_delay_is_graded_on_the_floor() {
        let b = Bound { pct: 5.0, floor: 2e-12 };
        assert!((b.share(3e-12, -1e-12).unwrap() - 2.0).abs() < 1e-9);
        assert!((b.share(100e-12, 110e-12).unwrap() - 10.0 / 5.5).abs() < 1e-9);
        assert!((b.share(110e-12, 100e-12).unwrap() - 2.0).abs() < 1e-9);
        assert!(b.share(f64::NAN, 1e-12).is_err());
        let s = StageError { path: "a".into(), slew: 1e-11, input_rises: true, from: "U1/A".into(), to: "U1/Y".into(), sta: 3e-12, spice: -1e-12, share: 2.0 };
        assert_eq!(s.error_pct(), None);
        assert!((s.error_ps() - 4.0).abs() < 1e-9);
    }
}
