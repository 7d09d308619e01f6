//! The transistor side of the timed paths: every path of a corner in one circuit of decks/path.sp,
//! each driven by its own source with the library's driver waveform, and one transient for each
//! slew and input edge with every path that runs that edge switching at once. A path that does not
//! run the edge holds its input where its own edge starts, and each latch starts from the state
//! its arc leaves, set by .nodeset and checked before the edge.

use super::netlist::{Conn, Sink};
use super::PathDef;
use crate::cells::{Library, SUPPLY_PORTS};
use crate::corners::Corner;
use crate::deck;
use crate::kit::KitHeader;
use crate::measure::Edge;
use crate::ngspice::job::{Job, Measure, Stop};
use crate::ngspice::pool::Circuit;
use crate::nldm::{edge_params, num, Levels, EDGE_START, SETTLED_PCT, SETTLE_LIMIT, TMAX_FLOOR};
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

/// The cell netlists of a local run: every cell of the library but those that another cell's file
/// includes. A subcircuit can still come twice (nor2_1 through fermata__srnor_1 and through
/// fermata__nor2b_1), which `subcircuits` takes once.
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

/// One subcircuit as a netlist defines it
struct Subcircuit {
    name: String,
    lines: Vec<String>,
    /// Without comments, continuations joined, spaces single and lower case, as SPICE reads it
    body: Vec<String>,
    at: String,
}

fn is_directive(line: &str, word: &str) -> bool {
    line.split_whitespace().next().is_some_and(|w| w.eq_ignore_ascii_case(word))
}

fn read_subcircuits(file: &Path, depth: usize, out: &mut Vec<Subcircuit>) -> Result<(), String> {
    if depth > 20 {
        return Err(format!("{}: includes nest deeper than 20", file.display()));
    }
    let text = std::fs::read_to_string(file).map_err(|e| format!("{}: {e}", file.display()))?;
    let mut open: Option<Subcircuit> = None;
    for (n, raw) in text.lines().enumerate() {
        let line = raw.trim();
        let at = || format!("{} line {}", file.display(), n + 1);
        if let Some(sub) = open.as_mut() {
            if is_directive(line, ".subckt") {
                return Err(format!("{}: a .subckt inside {}", at(), sub.name));
            }
            sub.lines.push(raw.to_string());
            if is_directive(line, ".ends") {
                if let Some(name) = line.split_whitespace().nth(1) {
                    if !name.eq_ignore_ascii_case(&sub.name) {
                        return Err(format!("{}: .ends {name} closes {}", at(), sub.name));
                    }
                }
                out.push(open.take().unwrap());
                continue;
            }
            if line.is_empty() || line.starts_with('*') {
                continue;
            }
            let words = line.split_whitespace().collect::<Vec<_>>().join(" ").to_ascii_lowercase();
            match words.strip_prefix('+') {
                Some(rest) => match sub.body.last_mut() {
                    Some(last) => {
                        last.push(' ');
                        last.push_str(rest.trim());
                    }
                    None => return Err(format!("{}: a continuation with nothing to continue", at())),
                },
                None => sub.body.push(words),
            }
            continue;
        }
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        if is_directive(line, ".include") || is_directive(line, ".inc") {
            let name = line.split_whitespace().nth(1).ok_or_else(|| format!("{}: .include names no file", at()))?;
            let name = name.trim_matches(|c| c == '"' || c == '\'');
            read_subcircuits(&file.parent().unwrap_or(Path::new(".")).join(name), depth + 1, out)?;
            continue;
        }
        if is_directive(line, ".subckt") {
            let name = line.split_whitespace().nth(1).ok_or_else(|| format!("{}: .subckt names no subcircuit", at()))?;
            let words = line.split_whitespace().collect::<Vec<_>>().join(" ").to_ascii_lowercase();
            open = Some(Subcircuit { name: name.to_string(), lines: vec![raw.to_string()], body: vec![words], at: at() });
            continue;
        }
        return Err(format!("{}: '{line}' is neither a subcircuit nor an include", at()));
    }
    if let Some(sub) = open {
        return Err(format!("{}: subcircuit {} has no .ends", sub.at, sub.name));
    }
    Ok(())
}

/// Every subcircuit of the netlists once, their includes followed. A subcircuit defined twice
/// alike is kept where it first stands. Two that differ fail, since ngspice would keep the first
/// with no more than a warning.
pub fn subcircuits(netlists: &[PathBuf]) -> Result<String, String> {
    let mut all = vec![];
    for n in netlists {
        read_subcircuits(n, 0, &mut all)?;
    }
    let mut kept: Vec<Subcircuit> = vec![];
    for sub in all {
        match kept.iter().find(|k| k.name.eq_ignore_ascii_case(&sub.name)) {
            Some(k) if k.body == sub.body => {}
            Some(k) => return Err(format!("subcircuit {} stands twice and the two differ: {} and {}", sub.name, k.at, sub.at)),
            None => kept.push(sub),
        }
    }
    if kept.is_empty() {
        let files: Vec<String> = netlists.iter().map(|n| n.display().to_string()).collect();
        return Err(format!("no subcircuit in {}", files.join(", ")));
    }
    // File names alone, so that the text and the cache keys do not follow the checkout
    let files: Vec<String> = netlists.iter().map(|n| n.file_name().map_or_else(|| n.display().to_string(), |f| f.to_string_lossy().into_owned())).collect();
    let mut text = format!("* Every subcircuit of {}, each once\n", files.join(", "));
    for k in &kept {
        text.push('\n');
        for l in &k.lines {
            text.push_str(l);
            text.push('\n');
        }
    }
    Ok(text)
}

/// The one circuit of every path given, on one netlist that defines each subcircuit once
#[allow(clippy::too_many_arguments)]
pub fn circuit(root: &Path, kit: Kit, netlist: &Path, paths: &[&PathDef], lib: &Library, header: &KitHeader, process: &str, vdd: f64) -> Result<Circuit, String> {
    let t = deck::read_template(root, "path.sp")?;
    let mut v = deck::Values::default();
    let names: Vec<&str> = paths.iter().map(|p| p.name.as_str()).collect();
    v.single.insert("paths", names.join(", "));
    v.single.insert("process", process.to_string());
    v.single.insert("vdd", format!("{vdd}"));
    v.single.insert("t_edge", num(EDGE_START));
    kit.fill(&mut v);
    let abs = root.join(netlist).canonicalize().map_err(|e| format!("{}: {e}", netlist.display()))?;
    v.blocks.insert("netlist", vec![[("netlist", abs.display().to_string())].into_iter().collect()]);

    let shares = &header.driver_waveform.index_2;
    let mut inputs = vec![];
    let mut instances = vec![];
    let mut resistors = vec![];
    let mut capacitors = vec![];
    let mut nodesets = vec![];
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

        let mut levels = vec![];
        for u in &p.latches {
            let i = p.netlist.instance(&u.instance)?;
            for (output, high) in &u.start {
                let Some((_, Conn::Net(net))) = i.pins.iter().find(|(q, _)| q == output) else {
                    return Err(format!("path {}: {} leaves output {output} unconnected", p.name, u.instance));
                };
                levels.push(format!("v({})={}", net_node(p, net), if *high { format!("{vdd}") } else { "0".to_string() }));
            }
        }
        if !levels.is_empty() {
            nodesets.push([("path", tag.clone()), ("levels", levels.join(" "))].into_iter().collect());
        }
    }
    saves.sort();
    saves.dedup();
    v.blocks.insert("nodeset", nodesets);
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

/// The name of a pin's level before the edge, integrated from the operating point to the edge
pub fn start_name(path: &str, pin: &str) -> String {
    format!("{path}|{pin}|start")
}

/// The job of one slew (each path's `slews[slew_index]`) and input edge: the delay from the input
/// of each path that runs the edge to every pin that moves, at the library's thresholds, and every
/// such pin's level before the edge. The other paths hold their inputs.
pub fn job(paths: &[&PathDef], lib: &Library, header: &KitHeader, corner: &Corner, slew_index: usize, input_rises: bool) -> Result<Job, String> {
    let lv = Levels { vdd: corner.vdd, h: header };
    let ie = if input_rises { Edge::Rise } else { Edge::Fall };
    let mut alterparams = vec![];
    let mut measures = vec![];
    let mut reach = vec![];
    let mut last_end: f64 = 0.0;
    for p in paths {
        let tag = p.name.to_ascii_lowercase();
        let slew = *p.slews.get(slew_index).ok_or_else(|| format!("path {}: no slew {slew_index}", p.name))?;
        let (tw, end) = edge_params(header, slew)?;
        alterparams.extend(tw.into_iter().map(|(k, x)| (format!("{k}_{tag}"), x)));
        let runs = p.edges.contains(&input_rises);
        let (v0, v1) = match (runs, input_rises) {
            (true, true) => (0.0, corner.vdd),
            (true, false) => (corner.vdd, 0.0),
            (false, _) => {
                let rest = if p.input_rests_high() { corner.vdd } else { 0.0 };
                (rest, rest)
            }
        };
        alterparams.push((format!("v0_{tag}"), v0));
        alterparams.push((format!("v1_{tag}"), v1));
        if !runs {
            continue;
        }
        last_end = last_end.max(end);
        let from = net_node(p, &p.input);
        for (pin, high_when_rising) in moving_pins(p, lib)? {
            let rises = high_when_rising == input_rises;
            let oe = if rises { Edge::Rise } else { Edge::Fall };
            let to = pin_node(p, lib, &pin)?;
            let (lower, upper) = lv.slew(oe);
            measures.push(Measure::Integral { name: start_name(&p.name, &pin), vec: to.clone(), t0: 0.0, t1: Some(EDGE_START) });
            measures.push(Measure::Slew { name: slew_name(&p.name, &pin), vec: to.clone(), edge: oe, lower, upper, after: 0.0 });
            if pin == p.input {
                continue;
            }
            let to_level = if is_output_pin(p, lib, &pin)? { lv.output(oe) } else { lv.input(oe) };
            measures.push(Measure::Delay { name: measure_name(&p.name, &pin), from: from.clone(), from_edge: ie, from_level: lv.input(ie), to: to.clone(), to_edge: oe, to_level, after: 0.0 });
            reach.push((to, oe, lv.settled(oe)));
        }
    }
    if measures.is_empty() {
        return Err(format!("no path runs a{} input", if input_rises { " rising" } else { " falling" }));
    }
    reach.sort_by(|a, b| a.0.cmp(&b.0));
    reach.dedup_by(|a, b| a.0 == b.0);
    Ok(Job { trials: None,
        id: format!("{}/paths/slew{slew_index}/{}", corner.name, if input_rises { "rise" } else { "fall" }),
        temp: corner.temp,
        alterparams,
        alters: vec![],
        analysis: format!("tran {} {} 0 {}", num(TMAX_FLOOR), num(EDGE_START + last_end + SETTLE_LIMIT), num(TMAX_FLOOR)),
        stop: Some(Stop::on_reach(EDGE_START + last_end, reach)),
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

/// Every pin of a path that moves must rest on the rail its edge starts from until the edge, within
/// the settling share of the swing: a latch that the operating point left in the other state, or a
/// net between the rails, fails.
pub fn check_starts(values: &BTreeMap<String, f64>, p: &PathDef, lib: &Library, input_rises: bool, vdd: f64) -> Result<(), String> {
    let mut off = vec![];
    for (pin, high_when_rising) in moving_pins(p, lib)? {
        let name = start_name(&p.name, &pin);
        let area = *values.get(&name).ok_or_else(|| format!("path {}: no level of {pin} before the edge ({name})", p.name))?;
        let level = area / EDGE_START;
        let rail = if high_when_rising != input_rises { vdd } else { 0.0 };
        let on_rail = (level - rail).abs() <= vdd * SETTLED_PCT / 100.0;
        if !on_rail {
            off.push(format!("{pin} rests at {level:.4} V, not within {SETTLED_PCT} % of the swing of {rail} V"));
        }
    }
    if off.is_empty() {
        return Ok(());
    }
    let what = if p.latches.is_empty() { "" } else { "; a latch did not start in the state its arc leaves" };
    Err(format!("path {} before the {} input: {}{what}", p.name, if input_rises { "rising" } else { "falling" }, off.join(", ")))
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

#[cfg(test)]
mod tests {
    use super::*;
    use crate::corners::Locked;
    use crate::kit::{kit_liberty_path, read_header};

    fn root() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
    }

    fn scratch(name: &str) -> PathBuf {
        let d = std::env::temp_dir().join(format!("fermata-spice-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&d);
        std::fs::create_dir_all(&d).unwrap();
        d
    }

    fn names(text: &str) -> Vec<String> {
        text.lines().filter(|l| is_directive(l, ".subckt")).map(|l| l.split_whitespace().nth(1).unwrap().to_string()).collect()
    }

    const EVERY_CELL: [&str; 8] = [
        "fermata__nor2b_1",
        "fermata__srnand_1",
        "fermata__srnor2b_1",
        "fermata__srnor_1",
        "sky130_fd_sc_hd__inv_1",
        "sky130_fd_sc_hd__inv_4",
        "sky130_fd_sc_hd__nand2_2",
        "sky130_fd_sc_hd__nor2_1",
    ];

    // signoff's netlist of inv_4, srnand_1, srnor2b_1 and srnor_1 defines nor2_1 twice, alike
    #[test]
    fn signoffs_netlist_gives_each_subcircuit_once() {
        let file = root().join("tests/fixtures/paths/signoff_netlist.spice");
        let given = std::fs::read_to_string(&file).unwrap();
        assert_eq!(names(&given).iter().filter(|n| *n == "sky130_fd_sc_hd__nor2_1").count(), 2);
        let text = subcircuits(&[file]).unwrap();
        assert_eq!(
            names(&text),
            [
                "sky130_fd_sc_hd__inv_4",
                "sky130_fd_sc_hd__nand2_2",
                "fermata__srnand_1",
                "sky130_fd_sc_hd__nor2_1",
                "sky130_fd_sc_hd__inv_1",
                "fermata__nor2b_1",
                "fermata__srnor2b_1",
                "fermata__srnor_1"
            ]
        );
    }

    // The cells' files include each other: nor2_1 comes through srnor_1 and through nor2b_1
    #[test]
    fn the_cells_give_each_subcircuit_once() {
        let lib = crate::cells::load_library(&root()).unwrap();
        let mut got = names(&subcircuits(&local_netlists(&lib).unwrap()).unwrap());
        got.sort();
        assert_eq!(got, EVERY_CELL);
    }

    const R1K: &str = "* one\n.subckt r2 a b\n* first\nr1 a b 1k\n.ends r2\n";

    #[test]
    fn alike_subcircuits_keep_the_first_and_unlike_ones_fail() {
        let d = scratch("twice");
        let (a, b) = (d.join("a.spice"), d.join("b.spice"));
        std::fs::write(&a, R1K).unwrap();
        std::fs::write(&b, "* two\n.SUBCKT R2   a b\nR1 a\n+ b 1K\n.ENDS\n").unwrap();
        for order in [[a.clone(), b.clone()], [b.clone(), a.clone()]] {
            let text = subcircuits(&order).unwrap();
            assert_eq!(names(&text).len(), 1);
        }
        assert!(subcircuits(&[a.clone(), b.clone()]).unwrap().contains("* first\nr1 a b 1k"));
        std::fs::write(&b, R1K.replace("1k", "2k")).unwrap();
        for order in [[a.clone(), b.clone()], [b.clone(), a.clone()]] {
            let e = subcircuits(&order).unwrap_err();
            assert!(e.contains("subcircuit r2 stands twice and the two differ") && e.contains("a.spice line 2") && e.contains("b.spice line 2"), "{e}");
        }
        std::fs::write(&b, format!("{R1K}{}", R1K.replace("1k", "1k m=2"))).unwrap();
        assert!(subcircuits(std::slice::from_ref(&b)).unwrap_err().contains("b.spice line 7"));
        std::fs::remove_dir_all(&d).ok();
    }

    #[test]
    fn includes_are_followed_from_the_including_file() {
        let d = scratch("include");
        std::fs::create_dir_all(d.join("cells")).unwrap();
        std::fs::write(d.join("cells/r.spice"), R1K).unwrap();
        std::fs::write(d.join("top.spice"), "* top\n.include \"cells/r.spice\"\n.subckt r4 a b\nx1 a m r2\nx2 m b r2\n.ends r4\n").unwrap();
        assert_eq!(names(&subcircuits(&[d.join("top.spice")]).unwrap()), ["r2", "r4"]);
        std::fs::write(d.join("top.spice"), ".include cells/none.spice\n").unwrap();
        assert!(subcircuits(&[d.join("top.spice")]).unwrap_err().contains("none.spice"));
        std::fs::write(d.join("top.spice"), ".include top.spice\n").unwrap();
        assert!(subcircuits(&[d.join("top.spice")]).unwrap_err().contains("deeper than 20"));
        std::fs::remove_dir_all(&d).ok();
    }

    #[test]
    fn a_garbled_netlist_fails() {
        let d = scratch("garbled");
        let f = d.join("n.spice");
        for (text, says) in [
            (format!("{R1K}.param w=1\n"), "line 6: '.param w=1' is neither a subcircuit nor an include"),
            (R1K.replace(".ends r2\n", ""), "line 2: subcircuit r2 has no .ends"),
            (R1K.replace("r1 a b 1k", ".subckt r3 a b"), "line 4: a .subckt inside r2"),
            (R1K.replace(".ends r2", ".ends r3"), ".ends r3 closes r2"),
            (R1K.replace(".subckt r2 a b", ".subckt"), "names no subcircuit"),
            ("* nothing here\n".to_string(), "no subcircuit in"),
        ] {
            std::fs::write(&f, &text).unwrap();
            let e = subcircuits(std::slice::from_ref(&f)).unwrap_err();
            assert!(e.contains(says), "{says}: {e}");
        }
        assert!(subcircuits(&[d.join("missing.spice")]).unwrap_err().contains("missing.spice"));
        std::fs::remove_dir_all(&d).ok();
    }

    fn kit_header() -> KitHeader {
        let pdk = PathBuf::from(std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into()));
        read_header(&std::fs::read_to_string(kit_liberty_path("sky130hd", &pdk).unwrap()).unwrap()).unwrap()
    }

    fn corner() -> Corner {
        Locked::read(&root()).unwrap().select(&["tt_027C_1v80".to_string()]).unwrap().remove(0)
    }

    // The nodeset block writes nothing for paths of gates alone, so their deck is as it was
    #[test]
    fn only_a_latch_path_sets_nodes() {
        let lib = crate::cells::load_library(&root()).unwrap();
        let set = super::super::read_set(&root(), &lib).unwrap();
        let d = scratch("deck");
        let netlist = d.join("subcircuits.spice");
        std::fs::write(&netlist, subcircuits(&local_netlists(&lib).unwrap()).unwrap()).unwrap();
        let pdk = PathBuf::from(std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into()));
        let models = crate::char::models_path("sky130hd", &pdk).unwrap();
        let header = kit_header();
        let deck = |paths: &[&PathDef]| circuit(&root(), Kit::Models { path: &models, process: "tt" }, &netlist, paths, &lib, &header, "tt", 1.8).unwrap().lines;
        let gates: Vec<&PathDef> = set.iter().filter(|p| p.latches.is_empty()).collect();
        assert_eq!(gates.len(), 13);
        let lines = deck(&gates);
        assert!(lines.iter().all(|l| !l.starts_with(".nodeset") && !l.contains("each latch")), "{}", lines.join("\n"));
        let latches: Vec<&PathDef> = set.iter().filter(|p| !p.latches.is_empty()).collect();
        let lines = deck(&latches);
        let sets: Vec<&String> = lines.iter().filter(|l| l.starts_with(".nodeset")).collect();
        assert_eq!(sets.len(), 12);
        assert!(sets.contains(&&".nodeset v(srnor2b_s_qn_q4_q)=0 v(srnor2b_s_qn_q4_qn)=1.8".to_string()), "{sets:?}");
        std::fs::remove_dir_all(&d).ok();
    }

    // srnor_s_q_qn1 runs a rising input only, srnand_sn_qn_q1 a falling one, inv_chain both; a path
    // that does not run the edge rests at its deasserted level and is not measured
    #[test]
    fn a_path_rests_through_the_edge_it_does_not_run() {
        let lib = crate::cells::load_library(&root()).unwrap();
        let set = super::super::read_set(&root(), &lib).unwrap();
        let get = |n: &str| set.iter().find(|p| p.name == n).unwrap();
        let paths = [get("srnor_s_q_qn1"), get("srnand_sn_qn_q1"), get("inv_chain")];
        let (header, corner) = (kit_header(), corner());
        let level = |job: &Job, name: &str| job.alterparams.iter().find(|(n, _)| n == name).unwrap().1;
        let measured = |job: &Job, path: &str| job.measures.iter().filter(|m| m.name().starts_with(&format!("{path}|"))).count();
        let rise = job(&paths, &lib, &header, &corner, 0, true).unwrap();
        assert_eq!((level(&rise, "v0_srnor_s_q_qn1"), level(&rise, "v1_srnor_s_q_qn1")), (0.0, 1.8));
        assert_eq!((level(&rise, "v0_srnand_sn_qn_q1"), level(&rise, "v1_srnand_sn_qn_q1")), (1.8, 1.8));
        assert_eq!((measured(&rise, "srnor_s_q_qn1") > 0, measured(&rise, "srnand_sn_qn_q1"), measured(&rise, "inv_chain") > 0), (true, 0, true));
        let fall = job(&paths, &lib, &header, &corner, 1, false).unwrap();
        assert_eq!((level(&fall, "v0_srnor_s_q_qn1"), level(&fall, "v1_srnor_s_q_qn1")), (0.0, 0.0));
        assert_eq!((level(&fall, "v0_srnand_sn_qn_q1"), level(&fall, "v1_srnand_sn_qn_q1")), (1.8, 0.0));
        assert_eq!((measured(&fall, "srnor_s_q_qn1"), measured(&fall, "srnand_sn_qn_q1") > 0), (0, true));
        assert!(fall.stop.as_ref().unwrap().reach.iter().all(|(node, _, _)| !node.starts_with("srnor_s_q_qn1")));
        assert!(rise.measures.iter().any(|m| matches!(m, Measure::Integral { name, t0, t1: Some(t1), .. } if name == "srnor_s_q_qn1|U1/Q|start" && *t0 == 0.0 && *t1 == EDGE_START)));
        assert!(job(&paths[..1], &lib, &header, &corner, 0, false).unwrap_err().contains("no path runs a falling input"));
    }

    // srnor_s_q_qn1 before a rising S: Q low and QN high, the inverters the other way. 1 % of the
    // swing is 18 mV at 1.8 V.
    #[test]
    fn every_moving_pin_must_rest_on_its_starting_rail() {
        let lib = crate::cells::load_library(&root()).unwrap();
        let set = super::super::read_set(&root(), &lib).unwrap();
        let p = set.iter().find(|p| p.name == "srnor_s_q_qn1").unwrap();
        let high = ["U1/QN", "U3/A", "U2/Y", "out"];
        let values = |shift: &[(&str, f64)]| -> BTreeMap<String, f64> {
            moving_pins(p, &lib)
                .unwrap()
                .into_iter()
                .map(|(pin, _)| {
                    let rail = if high.contains(&pin.as_str()) { 1.8 } else { 0.0 };
                    let v = rail + shift.iter().find(|(q, _)| *q == pin).map_or(0.0, |(_, x)| *x);
                    (start_name(&p.name, &pin), v * EDGE_START)
                })
                .collect()
        };
        assert_eq!(moving_pins(p, &lib).unwrap().len(), 10);
        check_starts(&values(&[]), p, &lib, true, 1.8).unwrap();
        check_starts(&values(&[("U1/Q", 0.0179), ("U1/QN", -0.0179)]), p, &lib, true, 1.8).unwrap();
        for shift in [("U1/Q", 0.0181), ("U1/QN", -0.0181), ("y3", 0.0181), ("U1/Q", 1.8)] {
            let e = check_starts(&values(&[shift]), p, &lib, true, 1.8).unwrap_err();
            assert!(e.contains(&format!("{} rests at", shift.0)) && e.contains("did not start in the state its arc leaves"), "{e}");
        }
        let mut missing = values(&[]);
        missing.remove("srnor_s_q_qn1|U1/Q|start");
        assert!(check_starts(&missing, p, &lib, true, 1.8).unwrap_err().contains("no level of U1/Q before the edge"));
        let mut garbled = values(&[]);
        garbled.insert("srnor_s_q_qn1|U1/Q|start".into(), f64::NAN);
        assert!(check_starts(&garbled, p, &lib, true, 1.8).unwrap_err().contains("U1/Q rests at NaN"));

        let gate = set.iter().find(|p| p.name == "rc_slow").unwrap();
        let mut v: BTreeMap<String, f64> = moving_pins(gate, &lib).unwrap().into_iter().map(|(pin, h)| (start_name("rc_slow", &pin), if h { 0.0 } else { 1.8 * EDGE_START })).collect();
        check_starts(&v, gate, &lib, true, 1.8).unwrap();
        assert!(check_starts(&v, gate, &lib, false, 1.8).is_err());
        v.insert("rc_slow|U2/Y|start".into(), 0.9 * EDGE_START);
        let e = check_starts(&v, gate, &lib, true, 1.8).unwrap_err();
        assert!(e.contains("U2/Y rests at 0.9000 V") && !e.contains("latch"), "{e}");
    }
}
