//! Timed paths: OpenSTA on a corner's written library against ngspice on the transistor netlists.
//! The fixed path set of tests/cases/paths/ gives each path's netlist, input slews, port loads and
//! RC wires; the wires go to OpenSTA as SPEF and to ngspice as the same resistors and capacitors.
//! Both sides report the arrival at every pin of the path for each input edge it runs (a path
//! through an RS latch runs only the latch's asserting edge), and the gate is the worst endpoint
//! error over every path, slew and edge.

pub mod netlist;
pub mod run;
pub mod spef;
pub mod spice;
pub mod sta;

use crate::cells::{Cell, Kind, Library};
use netlist::{Conn, Instance, Netlist, Nets, Sink};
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
    #[serde(default)]
    edges: Option<Vec<String>>,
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
    /// The input edges the path runs, a rising one first where both run: true for a rising input
    pub edges: Vec<bool>,
    /// Every RS latch on the path
    pub latches: Vec<LatchUse>,
}

/// An RS latch on a path: the input it takes from the path, whose one arc edge is the asserting
/// one, with the other input tied deasserted
#[derive(Debug, Clone, PartialEq)]
pub struct LatchUse {
    pub instance: String,
    pub cell: String,
    pub pin: String,
    pub edge_rises: bool,
    /// Each output and its level before the asserting edge: the state that the arcs from `pin`
    /// leave from
    pub start: Vec<(String, bool)>,
    /// The outputs that lead to the path's endpoint, whose arcs from `pin` the path times
    pub timed: Vec<String>,
}

impl LatchUse {
    /// An output's level with `pin` at `level`: set where asserted, else held at the start
    fn level(&self, output: &str, level: bool) -> Result<bool, String> {
        let (_, before) = self.start.iter().find(|(o, _)| o == output).ok_or_else(|| format!("{}: {} has no output {output}", self.instance, self.cell))?;
        Ok(if level == self.edge_rises { !before } else { *before })
    }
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

    pub fn latch(&self, instance: &str) -> Option<&LatchUse> {
        self.latches.iter().find(|u| u.instance == instance)
    }

    /// Whether the path lies in the class that the Timed path notes state: its endpoint is an
    /// output port on a net that also drives a cell input. By the net's threshold those receivers
    /// have taken a charge that depends on their own load, which one NLDM pin capacitance cannot
    /// follow.
    pub fn in_class(&self) -> bool {
        self.nets.values().any(|(_, sinks)| sinks.contains(&Sink::Port(self.endpoint.clone())) && sinks.iter().any(|s| matches!(s, Sink::Pin { .. })))
    }

    /// The level the input rests at while the path does not run: where its first edge starts
    pub fn input_rests_high(&self) -> bool {
        !self.edges[0]
    }

    /// Whether `net` leads to the endpoint through cells and ports
    fn reaches_endpoint(&self, net: &str, seen: &mut Vec<String>) -> bool {
        if seen.iter().any(|n| n == net) {
            return false;
        }
        seen.push(net.to_string());
        let Some((_, sinks)) = self.nets.get(net) else { return false };
        for s in sinks {
            match s {
                Sink::Port(port) if *port == self.endpoint => return true,
                Sink::Port(_) => {}
                Sink::Pin { instance, .. } => {
                    let driven: Vec<String> = self.nets.iter().filter(|(_, (d, _))| d.as_ref().is_some_and(|(i, _)| i == instance)).map(|(n, _)| n.clone()).collect();
                    if driven.iter().any(|n| self.reaches_endpoint(n, seen)) {
                        return true;
                    }
                }
            }
        }
        false
    }
}

fn edge_word(rises: bool) -> &'static str {
    if rises {
        "rise"
    } else {
        "fall"
    }
}

/// A latch instance on a path: one input on a net, the other tied to its deasserted level, and
/// the starting state from the cell's arcs
fn latch_use(i: &Instance, cell: &Cell) -> Result<LatchUse, String> {
    let on_nets: Vec<&str> = cell.inputs().into_iter().filter(|pin| i.pins.iter().any(|(q, c)| q == pin && matches!(c, Conn::Net(_)))).collect();
    let [pin] = on_nets.as_slice() else {
        return Err(format!("{} ({}) takes {} inputs from nets; a latch on a path takes one and ties the other deasserted", i.name, cell.name, on_nets.len()));
    };
    let arcs: Vec<crate::cells::ArcSpec> = crate::cells::arcs(cell)?.into_iter().filter(|a| a.related_pin == *pin).collect();
    let mut start = vec![];
    let mut edge_rises = None;
    for a in &arcs {
        let l = a.latch.as_ref().ok_or_else(|| format!("{}: arc {}-{} is no latch arc", cell.name, a.related_pin, a.output))?;
        let deasserted = !l.released_level;
        match i.pins.iter().find(|(q, _)| *q == l.released) {
            Some((_, Conn::Tie(level))) if *level == deasserted => {}
            _ => return Err(format!("{} ({}): {} must be tied to 1'b{}, its deasserted level", i.name, cell.name, l.released, u8::from(deasserted))),
        }
        let output_rises = a.input_rise_gives_output_rise == l.edge_rises;
        start.push((a.output.clone(), !output_rises));
        edge_rises = Some(l.edge_rises);
    }
    let edge_rises = edge_rises.ok_or_else(|| format!("{}: no arc from {pin}", cell.name))?;
    Ok(LatchUse { instance: i.name.clone(), cell: cell.name.clone(), pin: pin.to_string(), edge_rises, start, timed: vec![] })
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

    // Latches and edges
    let mut latches = vec![];
    for i in &netlist.instances {
        let cell = lib.cells.iter().find(|c| c.name == i.cell).ok_or_else(|| format!("path {name}: cell {} is not in cells/library.toml", i.cell))?;
        if cell.kind == Kind::Latch {
            latches.push(latch_use(i, cell).map_err(|err| format!("path {name}: {err}"))?);
        }
    }
    let edges = match (&e.edges, latches.first()) {
        (None, None) => vec![true, false],
        (None, Some(u)) => return Err(format!("path {name} runs through latch {} ({}) and must name its input edges", u.instance, u.cell)),
        (Some(words), _) => {
            let mut edges = vec![];
            for w in words {
                let rises = match w.as_str() {
                    "rise" => true,
                    "fall" => false,
                    other => return Err(format!("path {name}: edge '{other}' is neither rise nor fall")),
                };
                if edges.contains(&rises) {
                    return Err(format!("path {name}: edge {w} stands twice"));
                }
                edges.push(rises);
            }
            if edges.is_empty() {
                return Err(format!("path {name}: edges is empty"));
            }
            edges.sort_by_key(|rises| !rises);
            edges
        }
    };
    let mut p = PathDef { name, verilog, netlist, input: e.input, endpoint: e.endpoint, slews: e.slews_ns.iter().map(|s| s * 1e-9).collect(), loads, wires: e.wire, nets, edges, latches };
    for k in 0..p.latches.len() {
        let u = &p.latches[k];
        let mut timed = vec![];
        for (output, _) in &u.start {
            let i = p.netlist.instance(&u.instance)?;
            if let Some((_, Conn::Net(net))) = i.pins.iter().find(|(q, _)| q == output) {
                if p.reaches_endpoint(net, &mut vec![]) {
                    timed.push(output.clone());
                }
            }
        }
        if timed.is_empty() {
            return Err(format!("path {}: no output of latch {} leads to endpoint {}", p.name, u.instance, p.endpoint));
        }
        p.latches[k].timed = timed;
    }
    check_latch_edges(&p, lib)?;
    Ok(p)
}

/// The edge that reaches each latch on the path must be its asserting edge, for every edge the
/// path runs
fn check_latch_edges(p: &PathDef, lib: &Library) -> Result<(), String> {
    if p.latches.is_empty() {
        return Ok(());
    }
    let low = net_levels(p, lib, false)?;
    let high = net_levels(p, lib, true)?;
    for u in &p.latches {
        let i = p.netlist.instance(&u.instance)?;
        let Some((_, Conn::Net(net))) = i.pins.iter().find(|(q, _)| *q == u.pin) else {
            return Err(format!("path {}: {}/{} is on no net", p.name, u.instance, u.pin));
        };
        if low[net] == high[net] {
            return Err(format!("path {}: {}/{} does not move with the input", p.name, u.instance, u.pin));
        }
        for &rises in &p.edges {
            let pin_rises = if rises { high[net] } else { low[net] };
            if pin_rises != u.edge_rises {
                return Err(format!(
                    "path {}: an input {} reaches {}/{} of {} as a {}, but its asserting edge is a {}; name only edges that assert every latch",
                    p.name,
                    edge_word(rises),
                    u.instance,
                    u.pin,
                    u.cell,
                    edge_word(pin_rises),
                    edge_word(u.edge_rises)
                ));
            }
        }
    }
    Ok(())
}

/// The level of every net for each input level, from the cells' functions, and for a latch from
/// its arcs: set while its input is asserted, else held in the state its arcs leave from
pub fn net_levels(p: &PathDef, lib: &Library, input_high: bool) -> Result<BTreeMap<String, bool>, String> {
    let outputs = outputs_of(lib);
    let eval = |i: &Instance, pin: &str, env: &BTreeMap<String, bool>| -> Result<bool, String> {
        if let Some(u) = p.latch(&i.name) {
            let level = *env.get(&u.pin).ok_or_else(|| format!("{}/{} has no level", i.name, u.pin))?;
            return u.level(pin, level);
        }
        let cell = &i.cell;
        let c = lib.cells.iter().find(|c| c.name == *cell).ok_or_else(|| format!("cell {cell} is not in cells/library.toml"))?;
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
    /// Why the run lies outside the library's limits, where it does; such a run is not judged
    pub outside: Option<String>,
    /// Whether the path lies in the class of the Timed path notes (PathDef::in_class), which is
    /// judged on a bound of its own
    pub class: bool,
}

/// Why a run lies outside the library's limits, if it does: a pin that OpenSTA reports past its
/// max_transition and whose transition in ngspice (`spice_slews`, by the library's measure) lies
/// past it too. A pin past the limit in OpenSTA alone stays judged, because there the design is
/// inside the characterised range and only OpenSTA's transition is off.
pub fn outside_limits(violators: &[sta::SlewViolator], spice_slews: &BTreeMap<String, f64>) -> Result<Option<String>, String> {
    let mut past = vec![];
    for v in violators {
        let spice = *spice_slews.get(&v.pin).ok_or_else(|| format!("OpenSTA reports {} past max_transition, and ngspice has no transition there", v.pin))?;
        if spice > v.limit {
            past.push(format!("{} past max_transition {:.4} ns: {:.4} ns in OpenSTA, {:.4} ns in ngspice", v.pin, v.limit * 1e9, v.slew * 1e9, spice * 1e9));
        }
    }
    Ok((!past.is_empty()).then(|| past.join("; ")))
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

/// The run with the largest endpoint error, and that error, over the runs inside the library's
/// limits. Ties keep the first.
pub fn worst_endpoint(runs: &[PathRun]) -> Result<(&PathRun, f64), String> {
    let mut worst: Option<(&PathRun, f64)> = None;
    for r in runs.iter().filter(|r| r.outside.is_none()) {
        let e = r.endpoint()?;
        let err = error_pct(e.sta, e.spice).map_err(|x| format!("path {} at {}: {x}", r.path, e.pin))?;
        if worst.is_none_or(|(_, w)| err > w) {
            worst = Some((r, err));
        }
    }
    worst.ok_or_else(|| "no path ran".to_string())
}

/// The stage with the largest error over the bound in every run inside the library's limits. Ties
/// keep the first.
pub fn worst_stage(runs: &[PathRun], bound: Bound) -> Result<StageError, String> {
    let mut worst: Option<StageError> = None;
    for r in runs.iter().filter(|r| r.outside.is_none()) {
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
    // non-controlling level, fan-outs of 1, 2 and 4, inv_1 into 4, 12 and 16 inv_4 inputs, and
    // into 16 with 15 of their outputs open, the endpoint on an inv_1's own net into 8 inv_4 inputs
    // with their outputs open and into 16 with each into one inv_1, inv_1 and inv_4 driving each other both ways,
    // three or more RC wires of 100 ohm to 10 kohm and 5 to 50 fF, and each latch's set input
    // through its arc of both gates and its arc of one, each with the other output into one inv_1
    // input and into four
    #[test]
    fn the_path_set_covers_the_design() {
        let lib = crate::cells::load_library(&root()).unwrap();
        let paths = read_set(&root(), &lib).unwrap();
        let mut driven: Vec<(String, String)> = vec![];
        let mut fanouts = std::collections::BTreeSet::new();
        let mut inv1_into_inv4 = std::collections::BTreeSet::new();
        let mut inv1_open = std::collections::BTreeSet::new();
        let mut inv1_endpoint = std::collections::BTreeSet::new();
        let mut inv1_endpoint_wired = std::collections::BTreeSet::new();
        let mut pairs = std::collections::BTreeSet::new();
        let mut latch_arcs = std::collections::BTreeSet::new();
        let mut wires = 0;
        for p in &paths {
            let low = net_levels(p, &lib, false).unwrap();
            let high = net_levels(p, &lib, true).unwrap();
            for (net, (driver, sinks)) in &p.nets {
                if low[net] == high[net] {
                    continue;
                }
                fanouts.insert(sinks.iter().filter(|s| matches!(s, Sink::Pin { .. })).count());
                let cell_of = |i: &str| p.netlist.instance(i).unwrap().cell.clone();
                if let Some((d, _)) = driver {
                    let inv4 = sinks.iter().filter(|s| matches!(s, Sink::Pin { instance, .. } if cell_of(instance) == "sky130_fd_sc_hd__inv_4")).count();
                    if cell_of(d) == "sky130_fd_sc_hd__inv_1" && inv4 == sinks.len() {
                        inv1_into_inv4.insert(inv4);
                        // Receivers whose output drives nothing: no pin and no port
                        let open = sinks
                            .iter()
                            .filter(|s| match s {
                                Sink::Pin { instance, .. } => match p.netlist.instance(instance).unwrap().pins.iter().find(|(q, _)| q == "Y") {
                                    Some((_, Conn::Net(y))) => p.nets.get(y).is_none_or(|(_, s)| s.is_empty()),
                                    _ => false,
                                },
                                _ => false,
                            })
                            .count();
                        inv1_open.insert((inv4, open));
                    }
                    // The endpoint port on a net that also drives inputs
                    if cell_of(d) == "sky130_fd_sc_hd__inv_1" && sinks.contains(&Sink::Port(p.endpoint.clone())) && inv4 == sinks.len() - 1 {
                        let loaded = sinks.iter().filter(|s| matches!(s, Sink::Pin { instance, .. } if p.netlist.instance(instance).unwrap().pins.iter().any(|(q, c)| q == "Y" && matches!(c, Conn::Net(y) if p.nets.get(y).is_some_and(|(_, s)| !s.is_empty()))))).count();
                        inv1_endpoint.insert((inv4, loaded));
                        let wired = sinks.iter().filter(|s| matches!(s, Sink::Pin { instance, .. } if p.netlist.instance(instance).unwrap().pins.iter().any(|(q, c)| q == "Y" && matches!(c, Conn::Net(y) if p.wire(y).is_some())))).count();
                        inv1_endpoint_wired.insert((inv4, wired));
                    }
                }
                for s in sinks {
                    let Sink::Pin { instance, pin } = s else { continue };
                    let i = p.netlist.instance(instance).unwrap();
                    driven.push((i.cell.clone(), pin.clone()));
                    let cell = lib.cells.iter().find(|c| c.name == i.cell).unwrap();
                    if cell.kind == Kind::Latch {
                        continue;
                    }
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
            for u in &p.latches {
                assert_eq!(p.edges, [u.edge_rises], "{}", p.name);
                let i = p.netlist.instance(&u.instance).unwrap();
                for output in &u.timed {
                    let (other, _) = u.start.iter().find(|(o, _)| o != output).unwrap();
                    let Some((_, Conn::Net(net))) = i.pins.iter().find(|(q, _)| q == other) else { panic!("{} {other}", p.name) };
                    let receivers = p.nets[net].1.iter().filter(|s| matches!(s, Sink::Pin { .. })).count();
                    latch_arcs.insert((u.cell.clone(), u.pin.clone(), output.clone(), receivers));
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
            let inputs = match &cell.latch {
                Some(g) => vec![g.preset_pin.as_str()],
                None => cell.inputs(),
            };
            for pin in inputs {
                assert!(driven.contains(&(cell.name.clone(), pin.to_string())), "{} {pin} is on no path", cell.name);
            }
            let Some(g) = &cell.latch else { continue };
            let from_set: Vec<crate::cells::ArcSpec> = crate::cells::arcs(cell).unwrap().into_iter().filter(|a| a.related_pin == g.preset_pin).collect();
            assert_eq!(from_set.iter().filter(|a| a.latch.as_ref().unwrap().related_output.is_some()).count(), 1, "{}", cell.name);
            for a in &from_set {
                for receivers in [1, 4] {
                    assert!(latch_arcs.contains(&(cell.name.clone(), a.related_pin.clone(), a.output.clone(), receivers)), "{} {}-{} with {receivers} inv_1 on the other output is on no path", cell.name, a.related_pin, a.output);
                }
            }
        }
        assert!([1, 2, 4].iter().all(|f| fanouts.contains(f)), "{fanouts:?}");
        assert!([4, 12, 16].iter().all(|f| inv1_into_inv4.contains(f)), "inv_1 into inv_4 inputs: {inv1_into_inv4:?}");
        assert!(inv1_open.contains(&(16, 15)), "inv_1 into 16 inv_4 inputs with 15 of their outputs open: {inv1_open:?}");
        assert!(inv1_endpoint.contains(&(8, 0)) && inv1_endpoint.contains(&(16, 16)), "the endpoint on an inv_1's net into 8 inv_4 inputs with their outputs open and into 16 with each loaded: {inv1_endpoint:?}");
        assert!(inv1_endpoint_wired.contains(&(8, 8)) && inv1_endpoint_wired.contains(&(12, 12)), "the endpoint on an inv_1's net into 8 and into 12 inv_4 inputs, each inv_4 into a wire: {inv1_endpoint_wired:?}");
        for pair in [("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_4"), ("sky130_fd_sc_hd__inv_4", "sky130_fd_sc_hd__inv_1"), ("sky130_fd_sc_hd__inv_4", "sky130_fd_sc_hd__inv_4")] {
            assert!(pairs.contains(&(pair.0.to_string(), pair.1.to_string())), "{pair:?}");
        }
        assert!(wires >= 3, "{wires} wires");
    }

    // The class is the paths whose endpoint port's net also drives a cell input: the five that
    // end on a receivers' net, and no path whose endpoint drives only its port
    #[test]
    fn the_class_is_the_endpoints_on_nets_that_drive_inputs() {
        let lib = crate::cells::load_library(&root()).unwrap();
        let paths = read_set(&root(), &lib).unwrap();
        let mut class: Vec<&str> = paths.iter().filter(|p| p.in_class()).map(|p| p.name.as_str()).collect();
        class.sort();
        assert_eq!(class, ["fanout12_net_wire", "fanout16_net", "fanout16_open", "fanout8_net", "fanout8_net_wire"]);
        for p in paths.iter().filter(|p| !p.in_class()) {
            let (_, sinks) = p.nets.values().find(|(_, s)| s.contains(&Sink::Port(p.endpoint.clone()))).unwrap();
            assert!(sinks.iter().all(|s| matches!(s, Sink::Port(_))), "{}", p.name);
        }
    }

    fn scratch(name: &str) -> PathBuf {
        let d = std::env::temp_dir().join(format!("fermata-paths-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&d);
        std::fs::create_dir_all(&d).unwrap();
        d
    }

    const LATCH_PATH: &str = "[[path]]\nname = \"srnor_s_q_qn1\"\ninput = \"in\"\nendpoint = \"out\"\nslews_ns = [0.0531329, 0.09]\nloads_ff = { out = 5.0, y3 = 5.0 }\nedges = [\"rise\"]\n";

    // S to Q of srnor_1 starts with Q low and QN high, and QN falls on the way to Q
    #[test]
    fn a_latch_path_takes_its_state_and_edge_from_the_arcs() {
        let lib = crate::cells::load_library(&root()).unwrap();
        let paths = read_set(&root(), &lib).unwrap();
        let get = |n: &str| paths.iter().find(|p| p.name == n).unwrap();
        let both = get("srnor_s_q_qn1");
        assert_eq!(both.edges, [true]);
        assert_eq!(both.latches.len(), 1);
        let u = &both.latches[0];
        assert_eq!((u.instance.as_str(), u.pin.as_str(), u.edge_rises), ("U1", "S", true));
        assert_eq!(u.start, [("Q".to_string(), false), ("QN".to_string(), true)]);
        assert_eq!(u.timed, ["Q"]);
        assert_eq!(get("srnor_s_qn_q4").latches[0].timed, ["QN"]);
        let low = net_levels(both, &lib, false).unwrap();
        let high = net_levels(both, &lib, true).unwrap();
        assert_eq!((low["q"], low["qn"], low["out"], low["y3"]), (false, true, true, false));
        assert_eq!((high["q"], high["qn"], high["out"], high["y3"]), (true, false, false, true));

        // S_N falls: QN starts high and falls through both gates, after Q rises
        let nand = get("srnand_sn_qn_q4");
        assert_eq!(nand.edges, [false]);
        assert!(nand.input_rests_high());
        let u = &nand.latches[0];
        assert_eq!((u.pin.as_str(), u.edge_rises), ("S_N", false));
        assert_eq!(u.start, [("Q".to_string(), false), ("QN".to_string(), true)]);
        assert_eq!(u.timed, ["QN"]);
        let rest = net_levels(nand, &lib, true).unwrap();
        let set = net_levels(nand, &lib, false).unwrap();
        assert_eq!((rest["q"], rest["qn"], set["q"], set["qn"]), (false, true, true, false));

        let gate = get("inv_chain");
        assert_eq!(gate.edges, [true, false]);
        assert!(gate.latches.is_empty());
    }

    #[test]
    fn a_latch_path_must_name_only_its_asserting_edge_and_tie_its_reset() {
        let lib = crate::cells::load_library(&root()).unwrap();
        let d = scratch("latch");
        let v = std::fs::read_to_string(root().join("tests/cases/paths/srnor_s_q_qn1.v")).unwrap();
        std::fs::write(d.join("srnor_s_q_qn1.v"), &v).unwrap();
        let f = d.join("paths.toml");
        std::fs::write(&f, LATCH_PATH).unwrap();
        assert_eq!(read_set_file(&f, &lib).unwrap()[0].edges, [true]);
        for (bad, says) in [
            (LATCH_PATH.replace("edges = [\"rise\"]\n", ""), "must name its input edges"),
            (LATCH_PATH.replace("[\"rise\"]", "[\"fall\"]"), "asserting edge is a rise"),
            (LATCH_PATH.replace("[\"rise\"]", "[\"rise\", \"fall\"]"), "an input fall reaches U1/S"),
            (LATCH_PATH.replace("[\"rise\"]", "[\"fall\", \"rise\"]"), "an input fall reaches U1/S"),
            (LATCH_PATH.replace("[\"rise\"]", "[\"rise\", \"rise\"]"), "stands twice"),
            (LATCH_PATH.replace("[\"rise\"]", "[\"up\"]"), "neither rise nor fall"),
            (LATCH_PATH.replace("[\"rise\"]", "[]"), "edges is empty"),
        ] {
            std::fs::write(&f, &bad).unwrap();
            let e = read_set_file(&f, &lib).unwrap_err();
            assert!(e.contains(says), "{says}: {e}");
        }
        std::fs::write(&f, LATCH_PATH).unwrap();
        for (netlist, says) in [
            (v.replace(".R(1'b0)", ".R(1'b1)"), "R must be tied to 1'b0"),
            (v.replace(".R(1'b0)", ".R(in)"), "takes 2 inputs from nets"),
            (v.replace(".S(in)", ".S(1'b0)").replace("sky130_fd_sc_hd__inv_1 U2 (.A(q)", "sky130_fd_sc_hd__inv_1 U2 (.A(in)"), "takes 0 inputs from nets"),
            (v.replace("(.A(q), .Y(out))", "(.A(in), .Y(out))"), "no output of latch U1 leads to endpoint out"),
        ] {
            std::fs::write(d.join("srnor_s_q_qn1.v"), &netlist).unwrap();
            let e = read_set_file(&f, &lib).unwrap_err();
            assert!(e.contains(says), "{says}: {e}");
        }

        // An inverter ahead of the latch turns the edge: only a falling input asserts S
        let inverted = v.replace(".S(in)", ".S(sn)").replace("wire q, qn;", "wire q, qn, sn;").replace("  fermata__srnor_1", "  sky130_fd_sc_hd__inv_1 U7 (.A(in), .Y(sn));\n  fermata__srnor_1");
        std::fs::write(d.join("srnor_s_q_qn1.v"), &inverted).unwrap();
        assert!(read_set_file(&f, &lib).unwrap_err().contains("an input rise reaches U1/S of fermata__srnor_1 as a fall"));
        std::fs::write(&f, LATCH_PATH.replace("[\"rise\"]", "[\"fall\"]")).unwrap();
        let p = read_set_file(&f, &lib).unwrap().remove(0);
        assert_eq!(p.edges, [false]);
        assert!(p.input_rests_high());
        std::fs::remove_dir_all(&d).ok();
    }

    // A gate-only path may name its edges too, and runs rising first
    #[test]
    fn a_gate_path_takes_edges_in_either_order() {
        let lib = crate::cells::load_library(&root()).unwrap();
        let d = scratch("edges");
        std::fs::copy(root().join("tests/cases/paths/rc_slow.v"), d.join("rc_slow.v")).unwrap();
        let f = d.join("paths.toml");
        let good = "[[path]]\nname = \"rc_slow\"\ninput = \"in\"\nendpoint = \"out\"\nslews_ns = [0.01, 0.04]\nloads_ff = { out = 5.0 }\n";
        for (edges, want) in [("", vec![true, false]), ("edges = [\"fall\", \"rise\"]\n", vec![true, false]), ("edges = [\"fall\"]\n", vec![false])] {
            std::fs::write(&f, format!("{good}{edges}")).unwrap();
            assert_eq!(read_set_file(&f, &lib).unwrap()[0].edges, want, "{edges}");
        }
        std::fs::remove_dir_all(&d).ok();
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
            outside: None,
            class: false,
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

    // A run outside the library's limits is not judged, whichever side of the judged one it stands
    #[test]
    fn a_run_outside_the_limits_is_not_judged() {
        let judged = run("a", 104e-12, 100e-12);
        let mut outside = run("b", 70e-12, 100e-12);
        outside.outside = Some("U1/Y past max_transition".into());
        for runs in [vec![judged.clone(), outside.clone()], vec![outside.clone(), judged.clone()]] {
            let (r, e) = worst_endpoint(&runs).unwrap();
            assert_eq!(r.path, "a");
            assert!((e - 4.0).abs() < 1e-9);
            assert_eq!(worst_stage(&runs, BOUND).unwrap().path, "a");
        }
        assert!(worst_endpoint(&[outside]).unwrap_err().contains("no path ran"));
    }

    // Outside only where OpenSTA and ngspice both put the pin past max_transition; just at the
    // limit in ngspice stays inside
    #[test]
    fn outside_the_limits_needs_ngspice_past_the_limit_too() {
        let v = |pin: &str| sta::SlewViolator { pin: pin.into(), limit: 1.5e-9, slew: 1.56e-9 };
        let spice = |x: f64| BTreeMap::from([("U1/Y".to_string(), x), ("R1/Y".to_string(), 0.1e-9)]);
        let why = outside_limits(&[v("U1/Y")], &spice(1.62e-9)).unwrap().unwrap();
        assert!(why.contains("U1/Y past max_transition 1.5000 ns: 1.5600 ns in OpenSTA, 1.6200 ns in ngspice"), "{why}");
        assert_eq!(outside_limits(&[v("U1/Y")], &spice(1.5e-9)).unwrap(), None);
        assert_eq!(outside_limits(&[v("U1/Y")], &spice(1.49e-9)).unwrap(), None);
        assert_eq!(outside_limits(&[], &spice(2e-9)).unwrap(), None);
        assert!(outside_limits(&[v("R9/Y")], &spice(1.62e-9)).unwrap_err().contains("R9/Y"));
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
