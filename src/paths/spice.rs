//! The transistor side of the timed paths: every path of a corner in one circuit of decks/path.sp,
//! each driven by its own source with the library's driver waveform, and one transient for each
//! slew and input edge with every path switching at once.

use super::netlist::{Conn, Sink};
use super::PathDef;
use crate::cells::{Library, SUPPLY_PORTS};
use crate::corners::Corner;
use crate::deck;
use crate::kit::KitHeader;
use crate::measure::Edge;
use crate::ngspice::job::{Job, Measure, Stop};
use crate::ngspice::pool::Circuit;
use crate::nldm::{edge_params, num, Levels, EDGE_START, SETTLE_LIMIT, TMAX_FLOOR};
use crate::steps::gate::Kit;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// The SPICE node of a net's driver end, or of the whole net where it has no wire
fn net_node(p: &PathDef, net: &str) -> String {
    format!("{}_{}", p.name, net).to_ascii_lowercase()
}

/// A wire's nodes, driver end first and sink end last
fn wire_nodes(p: &PathDef, net: &str, resistors: usize) -> Vec<String> {
    let mut n = vec![net_node(p, net)];
    n.extend((1..resistors).map(|k| format!("{}_w{k}", net_node(p, net))));
    n.push(format!("{}_end", net_node(p, net)));
    n
}

/// The node where a net meets its sink: its wire's far end, or the net itself
fn sink_node(p: &PathDef, net: &str) -> String {
    match p.wire(net) {
        Some(w) => wire_nodes(p, net, w.r_ohm.len()).pop().unwrap(),
        None => net_node(p, net),
    }
}

/// The node of a pin as OpenSTA names it: "U1/Y", "U2/A" or a port
pub fn pin_node(p: &PathDef, lib: &Library, pin: &str) -> Result<String, String> {
    if let Some((inst, name)) = pin.split_once('/') {
        let i = p.netlist.instance(inst)?;
        let Some((_, Conn::Net(net))) = i.pins.iter().find(|(q, _)| q == name) else {
            return Err(format!("path {}: pin {pin} is not on a net", p.name));
        };
        let cell = lib.cells.iter().find(|c| c.name == i.cell).ok_or_else(|| format!("cell {} is not in cells/library.toml", i.cell))?;
        return Ok(if cell.outputs().contains(&name) { net_node(p, net) } else { sink_node(p, net) });
    }
    if p.netlist.inputs.iter().any(|x| x == pin) {
        return Ok(net_node(p, pin));
    }
    if p.netlist.outputs.iter().any(|x| x == pin) {
        return Ok(sink_node(p, pin));
    }
    Err(format!("path {}: no pin {pin}", p.name))
}

/// Every pin of a path that moves when its input does, as OpenSTA names it, with its edge for a
/// rising input
pub fn moving_pins(p: &PathDef, lib: &Library) -> Result<Vec<(String, bool)>, String> {
    let low = super::net_levels(p, lib, false)?;
    let high = super::net_levels(p, lib, true)?;
    let mut pins = vec![];
    for (net, (driver, sinks)) in &p.nets {
        let (Some(a), Some(b)) = (low.get(net), high.get(net)) else {
            return Err(format!("path {}: net {net} has no level", p.name));
        };
        if a == b {
            continue;
        }
        match driver {
            Some((inst, pin)) => pins.push((format!("{inst}/{pin}"), *b)),
            None => pins.push((net.clone(), *b)),
        }
        for s in sinks {
            match s {
                Sink::Pin { instance, pin } => pins.push((format!("{instance}/{pin}"), *b)),
                Sink::Port(port) => pins.push((port.clone(), *b)),
            }
        }
    }
    Ok(pins)
}

/// The cell netlists to include for a local run: every cell of the library except those that
/// another cell's file already includes, so that no subcircuit is defined twice
pub fn local_netlists(lib: &Library) -> Result<Vec<PathBuf>, String> {
    let mut included = vec![];
    for c in &lib.cells {
        let text = std::fs::read_to_string(&c.netlist).map_err(|e| format!("{}: {e}", c.netlist.display()))?;
        for l in text.lines() {
            if let Some(f) = l.trim().strip_prefix(".include") {
                let f = f.trim().trim_matches('"');
                included.push(c.netlist.parent().unwrap().join(f));
            }
        }
    }
    Ok(lib.cells.iter().map(|c| c.netlist.clone()).filter(|n| !included.contains(n)).collect())
}

/// The one circuit of every path given
#[allow(clippy::too_many_arguments)]
pub fn circuit(root: &Path, kit: Kit, netlists: &[PathBuf], paths: &[&PathDef], lib: &Library, header: &KitHeader, process: &str, vdd: f64) -> Result<Circuit, String> {
    let t = deck::read_template(root, "path.sp")?;
    let mut v = deck::Values::default();
    let names: Vec<&str> = paths.iter().map(|p| p.name.as_str()).collect();
    v.single.insert("paths", names.join(", "));
    v.single.insert("process", process.to_string());
    v.single.insert("vdd", format!("{vdd}"));
    v.single.insert("t_edge", num(EDGE_START));
    kit.fill(&mut v);
    let mut files = vec![];
    for n in netlists {
        let abs = root.join(n).canonicalize().map_err(|e| format!("{}: {e}", n.display()))?;
        files.push([("netlist", abs.display().to_string())].into_iter().collect());
    }
    v.blocks.insert("netlist", files);

    let shares = &header.driver_waveform.index_2;
    let mut inputs = vec![];
    let mut instances = vec![];
    let mut resistors = vec![];
    let mut capacitors = vec![];
    let mut saves = vec![crate::ngspice::job::TEMP_NODE.to_string()];
    for p in paths {
        let tag = p.name.to_ascii_lowercase();
        let pwl: Vec<String> = shares.iter().enumerate().map(|(k, s)| format!("{{t_edge+tw{k}_{tag}}} {{v0_{tag}+(v1_{tag}-v0_{tag})*{s}}}")).collect();
        let params: Vec<String> = (0..shares.len()).map(|k| format!("tw{k}_{tag}=0")).collect();
        inputs.push([("path", tag.clone()), ("node", net_node(p, &p.input)), ("pwl", pwl.join(" ")), ("edge_params", params.join(" "))].into_iter().collect());

        for i in &p.netlist.instances {
            let cell = lib.cells.iter().find(|c| c.name == i.cell).ok_or_else(|| format!("path {}: cell {} is not in cells/library.toml", p.name, i.cell))?;
            let mut ports = vec![];
            for pin in cell.inputs() {
                let (_, c) = i.pins.iter().find(|(q, _)| q == pin).ok_or_else(|| format!("path {}: {} leaves input {pin} open", p.name, i.name))?;
                ports.push(match c {
                    Conn::Tie(false) => "vgnd".to_string(),
                    Conn::Tie(true) => "vpwr".to_string(),
                    Conn::Net(n) => sink_node(p, n),
                });
            }
            ports.extend(SUPPLY_PORTS.iter().map(|s| s.to_ascii_lowercase()));
            for pin in cell.outputs() {
                match i.pins.iter().find(|(q, _)| q == pin) {
                    Some((_, Conn::Net(n))) => ports.push(net_node(p, n)),
                    _ => return Err(format!("path {}: {} leaves output {pin} unconnected", p.name, i.name)),
                }
            }
            if i.pins.len() != cell.inputs().len() + cell.outputs().len() {
                return Err(format!("path {}: {} connects a pin that {} lacks", p.name, i.name, cell.name));
            }
            instances.push([("name", format!("{tag}_{}", i.name.to_ascii_lowercase())), ("ports", ports.join(" ")), ("cell", cell.name.clone())].into_iter().collect());
        }

        for w in &p.wires {
            let nodes = wire_nodes(p, &w.net, w.r_ohm.len());
            for (k, r) in w.r_ohm.iter().enumerate() {
                resistors.push([("name", format!("{}_{k}", nodes[0])), ("a", nodes[k].clone()), ("b", nodes[k + 1].clone()), ("value", num(*r))].into_iter().collect());
            }
            for (k, c) in w.c_ff.iter().enumerate().filter(|(_, c)| **c > 0.0) {
                capacitors.push([("name", format!("{}_{k}", nodes[0])), ("a", nodes[k].clone()), ("value", num(c * 1e-15))].into_iter().collect());
            }
        }
        for (port, c) in &p.loads {
            if *c > 0.0 {
                capacitors.push([("name", format!("{tag}_load_{}", port.to_ascii_lowercase())), ("a", sink_node(p, port)), ("value", num(*c))].into_iter().collect());
            }
        }
        for (pin, _) in moving_pins(p, lib)? {
            saves.push(format!("v({})", pin_node(p, lib, &pin)?));
        }
    }
    saves.sort();
    saves.dedup();
    v.blocks.insert("input", inputs);
    v.blocks.insert("instance", instances);
    v.blocks.insert("resistor", resistors);
    v.blocks.insert("capacitor", capacitors);
    v.single.insert("saves", saves.join(" "));
    let text = deck::fill_blocks(&t, &v).map_err(|e| format!("decks/path.sp: {e}"))?;
    Circuit::new(&format!("paths/{process}"), &text, root)
}

/// A measure's name: the path and the pin
pub fn measure_name(path: &str, pin: &str) -> String {
    format!("{path}|{pin}")
}

/// The name of a pin's transition measure
pub fn slew_name(path: &str, pin: &str) -> String {
    format!("{path}|{pin}|slew")
}

/// The job of one slew (each path's `slews[slew_index]`) and input edge: the delay from each
/// path's input to every pin that moves, at the library's thresholds
pub fn job(paths: &[&PathDef], lib: &Library, header: &KitHeader, corner: &Corner, slew_index: usize, input_rises: bool) -> Result<Job, String> {
    let lv = Levels { vdd: corner.vdd, h: header };
    let (v0, v1) = if input_rises { (0.0, corner.vdd) } else { (corner.vdd, 0.0) };
    let ie = if input_rises { Edge::Rise } else { Edge::Fall };
    let mut alterparams = vec![];
    let mut measures = vec![];
    let mut reach = vec![];
    let mut last_end: f64 = 0.0;
    for p in paths {
        let tag = p.name.to_ascii_lowercase();
        let slew = *p.slews.get(slew_index).ok_or_else(|| format!("path {}: no slew {slew_index}", p.name))?;
        let (tw, end) = edge_params(header, slew)?;
        last_end = last_end.max(end);
        alterparams.extend(tw.into_iter().map(|(k, x)| (format!("{k}_{tag}"), x)));
        alterparams.push((format!("v0_{tag}"), v0));
        alterparams.push((format!("v1_{tag}"), v1));
        let from = net_node(p, &p.input);
        for (pin, high_when_rising) in moving_pins(p, lib)? {
            let rises = high_when_rising == input_rises;
            let oe = if rises { Edge::Rise } else { Edge::Fall };
            let to = pin_node(p, lib, &pin)?;
            let (lower, upper) = lv.slew(oe);
            measures.push(Measure::Slew { name: slew_name(&p.name, &pin), vec: to.clone(), edge: oe, lower, upper, after: 0.0 });
            if pin == p.input {
                continue;
            }
            let to_level = if is_output_pin(p, lib, &pin)? { lv.output(oe) } else { lv.input(oe) };
            measures.push(Measure::Delay { name: measure_name(&p.name, &pin), from: from.clone(), from_edge: ie, from_level: lv.input(ie), to: to.clone(), to_edge: oe, to_level, after: 0.0 });
            reach.push((to, oe, lv.settled(oe)));
        }
    }
    reach.sort_by(|a, b| a.0.cmp(&b.0));
    reach.dedup_by(|a, b| a.0 == b.0);
    Ok(Job {
        id: format!("{}/paths/slew{slew_index}/{}", corner.name, if input_rises { "rise" } else { "fall" }),
        temp: corner.temp,
        alterparams,
        alters: vec![],
        analysis: format!("tran {} {} 0 {}", num(TMAX_FLOOR), num(EDGE_START + last_end + SETTLE_LIMIT), num(TMAX_FLOOR)),
        stop: Some(Stop { after: EDGE_START + last_end, reach }),
        measures,
        sweeps: vec![],
    })
}

/// A cell output pin, or an output port at the end of the path
fn is_output_pin(p: &PathDef, lib: &Library, pin: &str) -> Result<bool, String> {
    match pin.split_once('/') {
        Some((inst, name)) => {
            let i = p.netlist.instance(inst)?;
            let cell = lib.cells.iter().find(|c| c.name == i.cell).ok_or_else(|| format!("cell {} is not in cells/library.toml", i.cell))?;
            Ok(cell.outputs().contains(&name))
        }
        None => Ok(p.netlist.outputs.iter().any(|o| o == pin)),
    }
}

/// Each path's arrivals of one job: pin to arrival (s)
pub fn arrivals(values: &BTreeMap<String, f64>, p: &PathDef) -> BTreeMap<String, f64> {
    let prefix = format!("{}|", p.name);
    values.iter().filter_map(|(k, x)| k.strip_prefix(&prefix).filter(|pin| !pin.contains('|')).map(|pin| (pin.to_string(), *x))).collect()
}

/// Each path's transitions of one job (20 to 80 %, over slew_derate_from_library): pin to
/// transition (s)
pub fn transitions(values: &BTreeMap<String, f64>, p: &PathDef, slew_derate: f64) -> BTreeMap<String, f64> {
    let prefix = format!("{}|", p.name);
    values.iter().filter_map(|(k, x)| k.strip_prefix(&prefix).and_then(|pin| pin.strip_suffix("|slew")).map(|pin| (pin.to_string(), *x / slew_derate))).collect()
}
