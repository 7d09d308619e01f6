//! NLDM measurement: the arc and pin-capacitance fixtures (decks/arc.sp, decks/pincap.sp), their
//! jobs, and the between-points check that adds grid points where linear interpolation misses.

use crate::cells::{ArcSpec, Cell};
use crate::charfile::{BetweenPoints, PinSpread};
use crate::corners::{Corner, Limits};
use crate::deck;
use crate::kit::KitHeader;
use crate::measure::Edge;
use crate::ngspice::job::{Job, Measure, Stop};
use crate::ngspice::pool::Circuit;
use crate::steps::gate::Kit;
use crate::table::{geometric_midpoints, Table, Table3};
use std::collections::BTreeMap;
use std::path::Path;

/// DUT copies in one arc transient, one load each: the kit grid's 7 loads.
pub const COPIES: usize = 7;
/// Rounds of the between-points check after the first; then a (cell, corner) that still misses is left out.
pub const MAX_ROUNDS: u32 = 3;
/// The between-points check holds midpoints to this share of the arc limit (4 % or 1.6 ps of
/// 5 % or 2 ps), because the project's runs and signoff's own differ by up to about 1 % at grid points.
pub const DESIGN_SHARE: f64 = 0.8;
/// The input edge starts here, after a flat start from the DC operating point.
pub const EDGE_START: f64 = 20e-12;
/// A latch starts in the state its other input leaves: that input is asserted at the operating
/// point, released from RELEASE_AT over RELEASE_RAMP, and the arc's edge starts at LATCH_EDGE_START.
pub const LATCH_EDGE_START: f64 = 220e-12;
pub const RELEASE_AT: f64 = 20e-12;
pub const RELEASE_RAMP: f64 = 20e-12;
/// A pulse job with no pulse holds its input this long (s)
pub const NO_PULSE: f64 = 1.0;
/// Time allowed after the input edge for the outputs to settle; with the largest step it bounds
/// the step count.
pub const SETTLE_LIMIT: f64 = 200e-9;
/// The largest time step is never below this.
pub const TMAX_FLOOR: f64 = 1e-12;
/// Steps a job's fastest output edge gets at least: the largest step is the 20 to 80 % transition
/// measured at the same slew and input edge on the next lighter load, over this count. An output
/// edge slows as its load grows, so that transition is a lower bound for every load of the job.
pub const STEPS_PER_TRANSITION: f64 = 20.0;
/// A run halts once each measured output is within this share of the swing of its final rail.
pub const SETTLED_PCT: f64 = 1.0;

/// Scheduling estimate of an arc job's seconds a device of the cell (7 copies), from the full run
/// of the twins on this machine (2026-12-19: 0.17 s a job for inv_1's 2 devices, 0.4 s for inv_4's 8).
pub const JOB_SECONDS_PER_DEVICE: f64 = 0.05;

/// Devices of a cell's netlist: its element lines (X or M), an instance of a subcircuit that the
/// netlist includes counting that subcircuit's devices.
pub fn device_count(netlist: &Path) -> Result<usize, String> {
    device_count_within(netlist, 0)
}

fn device_count_within(netlist: &Path, depth: u32) -> Result<usize, String> {
    if depth > 8 {
        return Err(format!("{}: includes nest deeper than 8", netlist.display()));
    }
    let text = std::fs::read_to_string(netlist).map_err(|e| format!("{}: {e}", netlist.display()))?;
    let dir = netlist.parent().unwrap_or(Path::new("."));
    let mut included: BTreeMap<String, usize> = BTreeMap::new();
    for l in text.lines().map(|l| l.trim()) {
        let w: Vec<&str> = l.split_whitespace().collect();
        if w.len() >= 2 && w[0].eq_ignore_ascii_case(".include") {
            let path = dir.join(w[1].trim_matches(|c| c == '"' || c == '\''));
            let sub = std::fs::read_to_string(&path).map_err(|e| format!("{}: {e}", path.display()))?;
            let name = sub
                .lines()
                .map(|l| l.split_whitespace().collect::<Vec<_>>())
                .find(|w| w.len() >= 2 && w[0].eq_ignore_ascii_case(".subckt"))
                .map(|w| w[1].to_ascii_lowercase())
                .ok_or_else(|| format!("{}: no .subckt", path.display()))?;
            included.insert(name, device_count_within(&path, depth + 1)?);
        }
    }
    let mut n = 0;
    for l in text.lines().map(|l| l.trim_start()) {
        if matches!(l.chars().next(), Some('x' | 'X' | 'm' | 'M')) {
            let last = l.split_whitespace().filter(|w| !w.contains('=')).last().unwrap_or("").to_ascii_lowercase();
            n += included.get(&last).copied().unwrap_or(1);
        }
    }
    if n == 0 {
        return Err(format!("{}: no device", netlist.display()));
    }
    Ok(n)
}

/// The edges of one arc job: the driven input rises or falls.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum InEdge {
    Rise,
    Fall,
}

impl InEdge {
    pub fn name(&self) -> &'static str {
        match self {
            InEdge::Rise => "in_rise",
            InEdge::Fall => "in_fall",
        }
    }
    pub fn edge(&self) -> Edge {
        match self {
            InEdge::Rise => Edge::Rise,
            InEdge::Fall => Edge::Fall,
        }
    }
}

/// The output edge an input edge gives on an arc.
pub fn out_edge(arc: &ArcSpec, e: InEdge) -> Edge {
    match (e, arc.input_rise_gives_output_rise) {
        (InEdge::Rise, true) | (InEdge::Fall, false) => Edge::Rise,
        _ => Edge::Fall,
    }
}

pub fn edge_start(cell: &Cell) -> f64 {
    if cell.latch.is_some() {
        LATCH_EDGE_START
    } else {
        EDGE_START
    }
}

fn node(pin: &str) -> String {
    pin.to_ascii_lowercase()
}

fn out_node(pin: &str, k: usize) -> String {
    format!("{}_{k}", pin.to_ascii_lowercase())
}

/// The SPICE number format used in decks and commands.
pub fn num(x: f64) -> String {
    format!("{x:e}")
}

/// The breakpoints of an input's ramp after t_edge plus `delay` (a parameter expression, or none):
/// the driver waveform's times tw0.. and its shares of the swing from v0_PIN to v1_PIN.
pub fn input_pwl(waveform: &[f64], pin: &str, delay: &str) -> String {
    waveform
        .iter()
        .enumerate()
        .map(|(k, share)| format!("{{t_edge+{delay}tw{k}}} {{v0_{pin}+(v1_{pin}-v0_{pin})*{share}}}"))
        .collect::<Vec<_>>()
        .join(" ")
}

/// Fills a fixture template for one cell at one process, on the kit's models.
#[allow(clippy::too_many_arguments)]
pub fn fixture_circuit(
    root: &Path,
    template: &str,
    kind: &str,
    models: &Path,
    cell: &Cell,
    process: &str,
    vdd: f64,
    header: &KitHeader,
    copies: usize,
) -> Result<Circuit, String> {
    fixture_circuit_on(root, template, kind, Kit::Models { path: models, process }, cell, &cell.netlist, process, vdd, header, copies)
}

/// Fills a fixture template for one cell at one process, on the models and netlist given: the
/// kit's, or signoff's header and netlist in a bench.
#[allow(clippy::too_many_arguments)]
pub fn fixture_circuit_on(
    root: &Path,
    template: &str,
    kind: &str,
    kit: Kit,
    cell: &Cell,
    netlist: &Path,
    process: &str,
    vdd: f64,
    header: &KitHeader,
    copies: usize,
) -> Result<Circuit, String> {
    let t = deck::read_template(root, template)?;
    let npts = header.driver_waveform.index_2.clone();
    // The models go in through a block of their own, so the shared value is dropped.
    let mut v = deck::cell_values(root, Path::new(""), &cell.name, netlist, process, vdd)?;
    v.single.remove("models");
    kit.fill(&mut v);
    v.single.insert("t_edge", num(edge_start(cell)));
    v.single.insert("edge_params", (0..npts.len()).map(|k| format!("tw{k}=0")).collect::<Vec<_>>().join(" "));
    if template == "arc.sp" {
        v.single.insert("copies", copies.to_string());
    }
    let inputs = cell.inputs();
    let outputs = cell.outputs();
    v.blocks.insert(
        "input",
        inputs
            .iter()
            .map(|p| {
                let n = node(p);
                let pwl = input_pwl(&npts, &n, "");
                let (start, release) = if cell.latch.is_some() {
                    (format!("{{vr_{n}}} {} {{vr_{n}}} {} {{v0_{n}}}", num(RELEASE_AT), num(RELEASE_AT + RELEASE_RAMP)), format!(" vr_{n}=0"))
                } else {
                    (format!("{{v0_{n}}}"), String::new())
                };
                let ret = if template == "pincap.sp" && cell.latch.is_some() { format!("{n}_return") } else { "0".to_string() };
                [("pin", n), ("pwl", pwl), ("start", start), ("release", release), ("return", ret)].into_iter().collect()
            })
            .collect(),
    );
    // A latch's pulse: a second source in series holds the same edge, delayed by pw_PIN and inverted
    if template == "pincap.sp" {
        let pulses = if cell.latch.is_some() {
            inputs
                .iter()
                .map(|p| {
                    let n = node(p);
                    let pwl = npts.iter().enumerate().map(|(k, share)| format!("{{t_edge+pw_{n}+tw{k}}} {{(v0_{n}-v1_{n})*{share}}}")).collect::<Vec<_>>().join(" ");
                    [("pin", n), ("pulse_pwl", pwl)].into_iter().collect()
                })
                .collect()
        } else {
            vec![]
        };
        v.blocks.insert("pulse", pulses);
    }
    let ports = |k: usize| {
        let mut p: Vec<String> = inputs.iter().map(|i| node(i)).collect();
        p.extend(crate::cells::SUPPLY_PORTS.iter().map(|s| s.to_ascii_lowercase()));
        p.extend(outputs.iter().map(|o| out_node(o, k)));
        p.join(" ")
    };
    let mut saves: Vec<String> = inputs.iter().map(|i| node(i)).collect();
    let mut loads = vec![];
    if template == "arc.sp" {
        v.blocks.insert("copy", (1..=copies).map(|k| [("k", k.to_string()), ("ports", ports(k))].into_iter().collect()).collect());
        for k in 1..=copies {
            for o in &outputs {
                loads.push(out_node(o, k));
            }
        }
    } else {
        v.single.insert("ports", ports(1));
        for o in &outputs {
            loads.push(out_node(o, 1));
        }
        saves.extend(inputs.iter().map(|i| format!("i(vpin_{})", node(i))));
    }
    saves.extend(loads.iter().cloned());
    saves.push(crate::ngspice::job::TEMP_NODE.to_string());
    v.blocks.insert("load", loads.iter().map(|n| [("node", n.clone()), ("load", "1e-15".to_string())].into_iter().collect()).collect());
    v.single.insert("saves", saves.join(" "));
    let text = deck::fill_blocks(&t, &v).map_err(|e| format!("decks/{template}: {e}"))?;
    Circuit::new(&format!("{}/{process}/{kind}", cell.name), &text, root)
}

/// Threshold levels in volts, from the library's percentages.
pub struct Levels<'a> {
    pub vdd: f64,
    pub h: &'a KitHeader,
}

impl Levels<'_> {
    pub fn input(&self, e: Edge) -> f64 {
        self.vdd
            * match e {
                Edge::Rise => self.h.input_threshold_pct_rise,
                Edge::Fall => self.h.input_threshold_pct_fall,
            }
            / 100.0
    }
    pub fn output(&self, e: Edge) -> f64 {
        self.vdd
            * match e {
                Edge::Rise => self.h.output_threshold_pct_rise,
                Edge::Fall => self.h.output_threshold_pct_fall,
            }
            / 100.0
    }
    /// The part of the swing from the starting rail to the input threshold (V)
    pub fn input_span(&self, e: Edge) -> f64 {
        match e {
            Edge::Rise => self.input(e),
            Edge::Fall => self.vdd - self.input(e),
        }
    }
    pub fn slew(&self, e: Edge) -> (f64, f64) {
        let (lo, hi) = match e {
            Edge::Rise => (self.h.slew_lower_threshold_pct_rise, self.h.slew_upper_threshold_pct_rise),
            Edge::Fall => (self.h.slew_lower_threshold_pct_fall, self.h.slew_upper_threshold_pct_fall),
        };
        (self.vdd * lo / 100.0, self.vdd * hi / 100.0)
    }
    /// The level at which an output counts as settled on its final rail.
    pub fn settled(&self, e: Edge) -> f64 {
        match e {
            Edge::Rise => self.vdd * (1.0 - SETTLED_PCT / 100.0),
            Edge::Fall => self.vdd * SETTLED_PCT / 100.0,
        }
    }

    /// Delay from `from` to `to` (at the library's input and output thresholds) and the slew of
    /// `to`, named NAME_SUFFIX
    pub fn delay_and_slew(&self, suffix: &str, from: &str, ie: Edge, to: &str, oe: Edge) -> [Measure; 2] {
        let (lower, upper) = self.slew(oe);
        [
            Measure::Delay {
                name: format!("delay_{suffix}"),
                from: from.to_string(),
                from_edge: ie,
                from_level: self.input(ie),
                to: to.to_string(),
                to_edge: oe,
                to_level: self.output(oe),
                after: 0.0,
            },
            Measure::Slew { name: format!("slew_{suffix}"), vec: to.to_string(), edge: oe, lower, upper, after: 0.0 },
        ]
    }
}

/// The input edge's waveform at a transition (s): alterparams tw_k and the time it ends (s).
pub fn edge_params(h: &KitHeader, slew: f64) -> Result<(Vec<(String, f64)>, f64), String> {
    let tu = h.time_unit_s()?;
    let pts = h.driver_waveform.points_at(slew / tu)?;
    if pts.len() != h.driver_waveform.index_2.len() {
        return Err("the driver waveform gave a different number of points".into());
    }
    let mut v = vec![];
    let mut end: f64 = 0.0;
    for (k, (t, _)) in pts.iter().enumerate() {
        v.push((format!("tw{k}"), t * tu));
        end = end.max(t * tu);
    }
    Ok((v, end))
}

/// Input levels of one edge: the driven pin goes v0 to v1, side pins hold their level.
/// Input levels of one edge: the driven pin goes v0 to v1, side pins hold their level. A latch's
/// inputs also start at vr: the released pin at its asserted level, every other at v0.
pub fn input_params(cell: &Cell, driven: &str, e: InEdge, side: &BTreeMap<String, bool>, released: Option<(&str, bool)>, vdd: f64) -> Result<Vec<(String, f64)>, String> {
    let level = |l: bool| if l { vdd } else { 0.0 };
    let mut v = vec![];
    for p in cell.inputs() {
        let n = node(p);
        let (a, b) = if p == driven {
            match e {
                InEdge::Rise => (0.0, vdd),
                InEdge::Fall => (vdd, 0.0),
            }
        } else {
            let l = *side.get(p).ok_or_else(|| format!("{}: input {p} has no side level for the arc from {driven}", cell.name))?;
            (level(l), level(l))
        };
        v.push((format!("v0_{n}"), a));
        v.push((format!("v1_{n}"), b));
        if cell.latch.is_some() {
            let start = match released {
                Some((r, l)) if r == p => level(l),
                _ => a,
            };
            v.push((format!("vr_{n}"), start));
        }
    }
    if let (Some((r, _)), None) = (released, &cell.latch) {
        return Err(format!("{}: input {r} is released, but the cell is not a latch", cell.name));
    }
    Ok(v)
}

fn released(arc: &ArcSpec) -> Option<(&str, bool)> {
    arc.latch.as_ref().map(|l| (l.released.as_str(), l.released_level))
}

/// The largest step of a job from the transition measured on the next lighter load, if any.
pub fn tmax(lighter_transition: Option<f64>) -> f64 {
    lighter_transition.map_or(TMAX_FLOOR, |t| (t / STEPS_PER_TRANSITION).max(TMAX_FLOOR))
}

fn analysis(start: f64, edge_end: f64, tmax: f64) -> String {
    format!("tran {} {} 0 {}", num(tmax), num(start + edge_end + SETTLE_LIMIT), num(tmax))
}

/// One arc job: one input edge at one slew, up to COPIES loads (the rest of the copies repeat the
/// last load and are not measured), at the largest step `tmax`. A latch's other output carries
/// `related` in every copy, or where that is none, the same load as the arc's output, as signoff's
/// arcs check loads a two-axis latch arc.
#[allow(clippy::too_many_arguments)]
pub fn arc_job(id: String, cell: &Cell, arc: &ArcSpec, e: InEdge, slew: f64, loads: &[f64], related: Option<f64>, tmax: f64, corner: &Corner, lv: &Levels) -> Result<Job, String> {
    if loads.is_empty() || loads.len() > COPIES {
        return Err(format!("{id}: {} loads for {COPIES} copies", loads.len()));
    }
    if !arc_edges(arc).contains(&e) {
        return Err(format!("{id}: the arc has no {} edge", e.name()));
    }
    let (mut ap, end) = edge_params(lv.h, slew)?;
    ap.extend(input_params(cell, &arc.related_pin, e, &arc.side_state, released(arc), corner.vdd)?);
    for k in 1..=COPIES {
        let l = loads[(k - 1).min(loads.len() - 1)];
        for o in cell.outputs() {
            ap.push((format!("cl_{}", out_node(o, k)), if o == arc.output { l } else { related.unwrap_or(l) }));
        }
    }
    let oe = out_edge(arc, e);
    let ie = e.edge();
    let inn = node(&arc.related_pin);
    let mut measures = vec![];
    let mut reach = vec![];
    for k in 1..=loads.len() {
        let y = out_node(&arc.output, k);
        measures.extend(lv.delay_and_slew(&k.to_string(), &inn, ie, &y, oe));
        reach.push((y, oe, lv.settled(oe)));
    }
    let start = edge_start(cell);
    Ok(Job { trials: None,
        id,
        temp: corner.temp,
        alterparams: ap,
        alters: vec![],
        analysis: analysis(start, end, tmax),
        stop: Some(Stop::on_reach(start + end, reach)),
        measures,
        sweeps: vec![],
    })
}

/// The time from the edge's start at which a driven input crosses its input threshold (s): the
/// driver waveform at this transition (s) is linear between its points, and the deck's source
/// follows it exactly.
pub fn threshold_time(h: &KitHeader, slew: f64, e: InEdge) -> Result<f64, String> {
    let tu = h.time_unit_s()?;
    let pts = h.driver_waveform.points_at(slew / tu)?;
    let share = match e {
        InEdge::Rise => h.input_threshold_pct_rise / 100.0,
        InEdge::Fall => 1.0 - h.input_threshold_pct_fall / 100.0,
    };
    if !(share > 0.0 && share < 1.0) {
        return Err(format!("the {} input threshold lies at {share} of the swing, not inside it", e.name()));
    }
    for w in pts.windows(2) {
        let ((t0, v0), (t1, v1)) = (w[0], w[1]);
        if v0 <= share && share <= v1 && v0 < v1 {
            return Ok((t0 + (share - v0) / (v1 - v0) * (t1 - t0)) * tu);
        }
    }
    Err(format!("driver waveform {}: the {} input threshold ({share} of the swing) lies outside its points", h.driver_waveform.name, e.name()))
}

/// One pin-capacitance job: the pin's edge, the charge its source delivers up to the input
/// threshold crossing (charge_threshold) and until the outputs settle (charge), and the time at
/// which each output that the edge moves crosses its output threshold (cross_NODE). A latch
/// input's asserting edge starts from the state its other input leaves; its other edge moves no
/// output. pincap_charge_job runs the same edge again for the charge up to the first crossing.
#[allow(clippy::too_many_arguments)]
pub fn pincap_job(id: String, cell: &Cell, pin: &str, side: &BTreeMap<String, bool>, e: InEdge, slew: f64, load: f64, corner: &Corner, lv: &Levels, arcs: &[ArcSpec]) -> Result<Job, String> {
    let (mut ap, end) = edge_params(lv.h, slew)?;
    let start = edge_start(cell);
    let crossing = start + threshold_time(lv.h, slew, e)?;
    let mut reach = vec![];
    let mut release = None;
    for a in arcs.iter().filter(|a| a.related_pin == pin && &a.side_state == side) {
        if arc_moves(a, e) {
            if let Some(l) = &a.latch {
                release = Some((l.released.as_str(), l.released_level));
            }
            reach.push((out_node(&a.output, 1), out_edge(a, e), lv.settled(out_edge(a, e))));
        } else {
            // Held where the asserted pin left it
            let held = if a.input_rise_gives_output_rise == (e == InEdge::Rise) { Edge::Fall } else { Edge::Rise };
            reach.push((out_node(&a.output, 1), held, lv.settled(held)));
        }
    }
    if reach.is_empty() {
        return Err(format!("{}: pin {pin} moves no output in its side state", cell.name));
    }
    ap.extend(input_params(cell, pin, e, side, release, corner.vdd)?);
    ap.extend(no_pulse(cell));
    for o in cell.outputs() {
        ap.push((format!("cl_{}", out_node(o, 1)), load));
    }
    let source = format!("i(vpin_{})", node(pin));
    let mut measures = vec![
        Measure::Integral { name: "charge".into(), vec: source.clone(), t0: start, t1: None },
        Measure::Integral { name: "charge_threshold".into(), vec: source, t0: start, t1: Some(crossing) },
    ];
    for (out, oe) in moved_outputs(pin, side, e, arcs) {
        measures.push(Measure::Reach { name: format!("cross_{out}"), vec: out, edge: oe, level: lv.output(oe), after: start, required: true });
    }
    Ok(Job { trials: None,
        id,
        temp: corner.temp,
        alterparams: ap,
        alters: vec![],
        analysis: analysis(start, end, TMAX_FLOOR),
        stop: Some(Stop::on_reach(start + end, reach)),
        measures,
        sweeps: vec![],
    })
}

/// Whether an arc's output moves on this input edge: every arc of a gate, and a latch arc on its
/// asserting edge only
fn arc_moves(a: &ArcSpec, e: InEdge) -> bool {
    a.latch.is_none() || arc_edges(a).contains(&e)
}

/// The output nodes that a pin's edge moves in its side state, each with its edge, from the pin's
/// arcs (arc_moves)
pub fn moved_outputs(pin: &str, side: &BTreeMap<String, bool>, e: InEdge, arcs: &[ArcSpec]) -> Vec<(String, Edge)> {
    let mut out: Vec<(String, Edge)> = vec![];
    for a in arcs.iter().filter(|a| a.related_pin == pin && &a.side_state == side && arc_moves(a, e)) {
        let n = out_node(&a.output, 1);
        if !out.iter().any(|(o, _)| o == &n) {
            out.push((n, out_edge(a, e)));
        }
    }
    out
}

/// The time (s) at which the first of the moved outputs crossed its output threshold in a
/// pin-capacitance job's values; None where the edge moves no output. A crossing missing from the
/// values, or one that is not a finite time, fails.
pub fn first_output_crossing(values: &BTreeMap<String, f64>, moved: &[(String, Edge)]) -> Result<Option<f64>, String> {
    let mut first: Option<f64> = None;
    for (out, _) in moved {
        let t = values.get(&format!("cross_{out}")).copied().ok_or_else(|| format!("no cross_{out} in its result"))?;
        if !t.is_finite() {
            return Err(format!("cross_{out} is {t}"));
        }
        first = Some(first.map_or(t, |f| f.min(t)));
    }
    Ok(first)
}

/// The same edge run again for the charge that the pin's source delivers from the edge's start up
/// to `t_out` (s), the first output's threshold crossing that the job measured (charge_output)
pub fn pincap_charge_job(job: &Job, t_out: f64) -> Result<Job, String> {
    let (vec, t0) = job
        .measures
        .iter()
        .find_map(|m| match m {
            Measure::Integral { name, vec, t0, .. } if name == "charge" => Some((vec.clone(), *t0)),
            _ => None,
        })
        .ok_or_else(|| format!("{}: not a pin-capacitance job", job.id))?;
    if !(t_out > t0) || !t_out.is_finite() {
        return Err(format!("{}: the output crossed at {t_out:e} s, not after the edge's start at {t0:e} s", job.id));
    }
    let mut j = job.clone();
    j.id = format!("{}/to_output", job.id);
    j.measures = vec![Measure::Integral { name: "charge_output".into(), vec, t0, t1: Some(t_out) }];
    Ok(j)
}

/// The share of its swing that a driven input has covered `t` seconds after its edge's start: the
/// driver waveform at this transition (s), linear between its points, 0 before its first point
/// and its last share after its last, as the deck's source follows it.
pub fn swing_share_at(h: &KitHeader, slew: f64, t: f64) -> Result<f64, String> {
    let tu = h.time_unit_s()?;
    if !t.is_finite() {
        return Err(format!("time {t} s"));
    }
    let pts: Vec<(f64, f64)> = h.driver_waveform.points_at(slew / tu)?.into_iter().map(|(x, v)| (x * tu, v)).collect();
    let (first, last) = (pts[0], pts[pts.len() - 1]);
    if t < first.0 {
        return Ok(0.0);
    }
    if t >= last.0 {
        return Ok(last.1);
    }
    for w in pts.windows(2) {
        let ((t0, v0), (t1, v1)) = (w[0], w[1]);
        if t0 <= t && t <= t1 {
            return Ok(if t1 > t0 { v0 + (t - t0) / (t1 - t0) * (v1 - v0) } else { v1 });
        }
    }
    Err(format!("driver waveform {}: {t:e} s lies between none of its points", h.driver_waveform.name))
}

/// The figure of an edge that moves an output up to its crossing (F): the charge up to the first
/// output's threshold crossing, `since_start` seconds after the edge's start, over the part of
/// the swing that the input has covered by then
pub fn pin_cap_to_output(charge: f64, e: InEdge, lv: &Levels, slew: f64, since_start: f64) -> Result<f64, String> {
    let share = swing_share_at(lv.h, slew, since_start)?;
    if !(share > 0.0) {
        return Err(format!("the output crossed {since_start:e} s after the edge's start, before the input moved"));
    }
    pin_cap_from_charge(charge, e, share * lv.vdd)
}

/// A latch's pulse sources held off
fn no_pulse(cell: &Cell) -> Vec<(String, f64)> {
    if cell.latch.is_none() {
        return vec![];
    }
    cell.inputs().iter().map(|p| (format!("pw_{}", node(p)), NO_PULSE)).collect()
}

/// Where a latch input's edge, held, would cross its threshold: the reference of t_pn, also for a
/// pulse too short to reach the threshold (s)
pub fn pulse_reference(cell: &Cell, h: &KitHeader, slew: f64, e: InEdge) -> Result<f64, String> {
    Ok(edge_start(cell) + threshold_time(h, slew, e)?)
}

/// The output a latch input's pulse sets, rising: Q for the preset input, QN for the clear input
pub fn pulse_output(cell: &Cell, pin: &str) -> Result<String, String> {
    let g = cell.latch.as_ref().ok_or_else(|| format!("{}: not a latch", cell.name))?;
    if pin == g.preset_pin {
        Ok(g.q.clone())
    } else if pin == g.clear_pin {
        Ok(g.qn.clone())
    } else {
        Err(format!("{}: {pin} is not a latch input", cell.name))
    }
}

/// What a pulse job looks for
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum PulseRun {
    /// The input held: t_pn
    Held,
    /// A pulse of this width (s), run until 1.2 t_pn after the input's threshold crossing
    Width { width: f64, t_pn: f64 },
    /// A pulse of this width, run 20 t_pn past its end, for the level the output settles at
    Settle { width: f64, t_pn: f64 },
}

/// Bisection steps of a pulse width search, at most
pub const MAX_PULSE_STEPS: u32 = 24;
/// Resolution of the width, and its rounding (s)
pub const PULSE_RESOLUTION: f64 = 1e-12;
/// The set output must reach 90 % within this multiple of t_pn
pub const PULSE_T_PN_SHARE: f64 = 1.1;
/// A pulse this share of the width must leave the latch unset
pub const PULSE_SHORT_SHARE: f64 = 0.7;
/// After the short pulse the set output must end within this share of the swing of its starting
/// rail; ending within it of the other rail means the latch set, and between the two is undecided
pub const PULSE_END_SHARE: f64 = 0.1;

/// Whether a pulse set the latch, from the share of its swing that the set output ends at: within
/// PULSE_END_SHARE of the rail it rises to, or of the rail it started on; between the two is
/// undecided and fails.
pub fn pulse_sets(end_share: f64) -> Result<bool, String> {
    if !end_share.is_finite() {
        return Err(format!("the set output ends at {end_share} of the swing"));
    }
    if end_share >= 1.0 - PULSE_END_SHARE {
        Ok(true)
    } else if end_share <= PULSE_END_SHARE {
        Ok(false)
    } else {
        Err(format!("the set output ends at {end_share:.3} of the swing: undecided"))
    }
}

/// One latch input's min_pulse_width search: t_pn under a held input, then bisection on the width
/// between lo (fails) and hi (passes), the rounded width run to confirm it, and the short pulse.
#[derive(Debug, Clone)]
pub struct PulseSearch {
    pub slew: f64,
    pub load: f64,
    pub t_pn: Option<f64>,
    pub lo: f64,
    pub hi: f64,
    pub steps: u32,
    pub width: Option<f64>,
    pub short_width: Option<f64>,
}

#[derive(Debug, Clone, PartialEq)]
pub enum PulseStep {
    Run(PulseRun),
    Done { short_sets: bool },
}

impl PulseSearch {
    pub fn new(slew: f64, load: f64) -> PulseSearch {
        PulseSearch { slew, load, t_pn: None, lo: 0.0, hi: 0.0, steps: 0, width: None, short_width: None }
    }

    /// The next run after `run`, given when the set output first reached 90 % (from the reference
    /// crossing, none if never), the share of the swing it ended at, the time from the edge's start
    /// to the reference crossing, and the time the edge takes.
    pub fn next(&mut self, run: PulseRun, reached: Option<f64>, end_share: f64, before: f64, edge: f64) -> Result<PulseStep, String> {
        match run {
            PulseRun::Held => {
                let t_pn = reached.ok_or("the set output never reaches 90 % under a held input")?;
                if !(t_pn > 0.0 && t_pn.is_finite()) {
                    return Err(format!("t_pn {t_pn:e} s is not a delay"));
                }
                // Past this width the pulse ends after the window closes, as a held input does
                self.t_pn = Some(t_pn);
                self.lo = 0.0;
                self.hi = before + PULSE_T_PN_SHARE * t_pn + edge;
            }
            PulseRun::Width { width, t_pn } => {
                let pass = reached.is_some_and(|t| t <= PULSE_T_PN_SHARE * t_pn);
                if self.width.is_some() {
                    if !pass {
                        return Err(format!("the rounded width {:.1} ps fails where {:.3} ps passed", width * 1e12, self.hi * 1e12));
                    }
                    self.short_width = Some(PULSE_SHORT_SHARE * width);
                    return Ok(PulseStep::Run(PulseRun::Settle { width: PULSE_SHORT_SHARE * width, t_pn }));
                }
                self.steps += 1;
                if pass {
                    self.hi = width;
                } else {
                    self.lo = width;
                }
            }
            PulseRun::Settle { width, .. } => {
                if self.short_width != Some(width) {
                    return Err("a short pulse ran out of turn".into());
                }
                let short_sets = pulse_sets(end_share).map_err(|e| format!("after a pulse of {:.1} ps {e}", width * 1e12))?;
                return Ok(PulseStep::Done { short_sets });
            }
        }
        let t_pn = self.t_pn.ok_or("a pulse ran before t_pn was known")?;
        if self.hi - self.lo > PULSE_RESOLUTION && self.steps < MAX_PULSE_STEPS {
            return Ok(PulseStep::Run(PulseRun::Width { width: 0.5 * (self.lo + self.hi), t_pn }));
        }
        if self.hi - self.lo > PULSE_RESOLUTION {
            return Err(format!("no width within {} ps after {MAX_PULSE_STEPS} steps ({:e} to {:e} s)", PULSE_RESOLUTION * 1e12, self.lo, self.hi));
        }
        let width = (self.hi / PULSE_RESOLUTION).ceil() * PULSE_RESOLUTION;
        self.width = Some(width);
        Ok(PulseStep::Run(PulseRun::Width { width, t_pn }))
    }
}

/// The end of the grid's loads that a pulse run carries on both outputs
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum PulseLoad {
    First,
    Largest,
}

/// A latch input's min_pulse_width at both ends of the grid's loads. STA holds a design to the width
/// at any load up to max_capacitance, and a heavier load slows the latch's own loop, so the search
/// runs with the largest load on both outputs. Its width is then tried at the first load, and
/// where it misses 1.1 t_pn there (a latch whose outputs sit behind inverters sets sooner under a
/// heavier load) a second search runs at the first load. The width written is the search's that
/// passes at both, and its short pulse runs at that search's load.
#[derive(Debug, Clone)]
pub struct PulseLoads {
    pub largest: PulseSearch,
    pub first: PulseSearch,
    /// The first load's search's next run after its held input, kept until it is needed
    first_next: Option<PulseRun>,
    /// The largest load's short pulse, kept until its width has been tried at the first load
    short: Option<PulseRun>,
    /// When related_output_pin reached 90 % at the first load under the largest load's width
    pub trial: Option<Option<f64>>,
    pub chosen: Option<PulseLoad>,
}

#[derive(Debug, Clone, PartialEq)]
pub enum PulseLoadsStep {
    Run(Vec<(PulseLoad, PulseRun)>),
    Done { at: PulseLoad, short_sets: bool },
}

impl PulseLoads {
    pub fn new(slew: f64, first_load: f64, largest_load: f64) -> PulseLoads {
        PulseLoads { largest: PulseSearch::new(slew, largest_load), first: PulseSearch::new(slew, first_load), first_next: None, short: None, trial: None, chosen: None }
    }

    /// The held input at both loads
    pub fn start(&self) -> Vec<(PulseLoad, PulseRun)> {
        vec![(PulseLoad::Largest, PulseRun::Held), (PulseLoad::First, PulseRun::Held)]
    }

    pub fn search(&self, at: PulseLoad) -> &PulseSearch {
        match at {
            PulseLoad::First => &self.first,
            PulseLoad::Largest => &self.largest,
        }
    }

    /// The runs after one outcome at `at`, as PulseSearch::next takes it
    pub fn next(&mut self, at: PulseLoad, run: PulseRun, reached: Option<f64>, end_share: f64, before: f64, edge: f64) -> Result<PulseLoadsStep, String> {
        let searching_first = self.trial.is_some() && self.chosen != Some(PulseLoad::Largest);
        let what = |x: PulseStep| format!("{x:?} out of turn");
        match (at, run) {
            (PulseLoad::First, PulseRun::Held) => {
                self.first_next = match self.first.next(run, reached, end_share, before, edge)? {
                    PulseStep::Run(r) => Some(r),
                    other => return Err(what(other)),
                };
                Ok(PulseLoadsStep::Run(self.trial_run().into_iter().collect()))
            }
            (PulseLoad::Largest, PulseRun::Settle { .. }) => match self.largest.next(run, reached, end_share, before, edge)? {
                PulseStep::Done { short_sets } => Ok(PulseLoadsStep::Done { at, short_sets }),
                other => Err(what(other)),
            },
            (PulseLoad::Largest, _) => match self.largest.next(run, reached, end_share, before, edge)? {
                PulseStep::Run(r @ PulseRun::Settle { .. }) => {
                    self.short = Some(r);
                    Ok(PulseLoadsStep::Run(self.trial_run().into_iter().collect()))
                }
                PulseStep::Run(r) => Ok(PulseLoadsStep::Run(vec![(at, r)])),
                other => Err(what(other)),
            },
            (PulseLoad::First, PulseRun::Width { .. }) if self.trial.is_none() => {
                let t_pn = self.first.t_pn.ok_or("the trial ran before t_pn at the first load was known")?;
                self.trial = Some(reached);
                if reached.is_some_and(|t| t <= PULSE_T_PN_SHARE * t_pn) {
                    self.chosen = Some(PulseLoad::Largest);
                    let short = self.short.take().ok_or("no short pulse at the largest load")?;
                    return Ok(PulseLoadsStep::Run(vec![(PulseLoad::Largest, short)]));
                }
                let r = self.first_next.take().ok_or("no search at the first load")?;
                Ok(PulseLoadsStep::Run(vec![(at, r)]))
            }
            (PulseLoad::First, _) if searching_first => match self.first.next(run, reached, end_share, before, edge)? {
                PulseStep::Run(r) => Ok(PulseLoadsStep::Run(vec![(at, r)])),
                PulseStep::Done { short_sets } => {
                    let (first, largest) = (self.first.width.unwrap_or(f64::NAN), self.largest.width.unwrap_or(f64::NAN));
                    if !(first > largest) {
                        return Err(format!("the first load's width {:.1} ps is not above {:.1} ps, the largest load's, which missed there", first * 1e12, largest * 1e12));
                    }
                    self.chosen = Some(PulseLoad::First);
                    Ok(PulseLoadsStep::Done { at, short_sets })
                }
            },
            (PulseLoad::First, _) => Err(format!("{run:?} at the first load out of turn")),
        }
    }

    /// The largest load's width at the first load, once both it and t_pn there are known
    fn trial_run(&self) -> Option<(PulseLoad, PulseRun)> {
        let (Some(_), Some(width), Some(t_pn), None) = (&self.short, self.largest.width, self.first.t_pn, self.trial) else {
            return None;
        };
        Some((PulseLoad::First, PulseRun::Width { width, t_pn }))
    }
}

/// A latch input's pulse on the pin-capacitance fixture, from the state the other input leaves:
/// measures the time the set output first reaches 90 % ("reach", absent when it never does) and its
/// last value ("last"). Times count from the edge's start, at pulse_reference().
#[allow(clippy::too_many_arguments)]
pub fn pulse_job(id: String, cell: &Cell, pin: &str, run: PulseRun, slew: f64, load: f64, corner: &Corner, lv: &Levels, arcs: &[ArcSpec]) -> Result<Job, String> {
    let arc = arcs.iter().find(|a| a.related_pin == pin && a.latch.is_some()).ok_or_else(|| format!("{}: {pin} has no latch arc", cell.name))?;
    let e = arc_edges(arc)[0];
    let output = pulse_output(cell, pin)?;
    let (mut ap, end) = edge_params(lv.h, slew)?;
    ap.extend(input_params(cell, pin, e, &arc.side_state, released(arc), corner.vdd)?);
    let start = edge_start(cell);
    let crossing = threshold_time(lv.h, slew, e)?;
    let (width, stop_at, stop) = match run {
        PulseRun::Held => (NO_PULSE, start + end + SETTLE_LIMIT, Some(Stop::on_reach(start + end, vec![(out_node(&output, 1), Edge::Rise, lv.settled(Edge::Rise))]))),
        PulseRun::Width { width, t_pn } => (width, start + crossing + 1.2 * t_pn, None),
        PulseRun::Settle { width, t_pn } => (width, start + width + end + 20.0 * t_pn, None),
    };
    if !(width > 0.0 && width.is_finite()) {
        return Err(format!("{id}: pulse width {width:e} s"));
    }
    for p in cell.inputs() {
        ap.push((format!("pw_{}", node(p)), if p == pin { width } else { NO_PULSE }));
    }
    for o in cell.outputs() {
        ap.push((format!("cl_{}", out_node(o, 1)), load));
    }
    let y = out_node(&output, 1);
    Ok(Job { trials: None,
        id,
        temp: corner.temp,
        alterparams: ap,
        alters: vec![],
        analysis: format!("tran {} {} 0 {}", num(TMAX_FLOOR), num(stop_at), num(TMAX_FLOOR)),
        stop,
        measures: vec![
            Measure::Reach { name: "reach".into(), vec: y.clone(), edge: Edge::Rise, level: 0.9 * corner.vdd, after: start, required: false },
            Measure::Last { name: "last".into(), vec: y },
        ],
        sweeps: vec![],
    })
}

/// Capacitance from the integral of the driving source's current over the part of an edge that
/// moves the pin by `span` volts: ngspice's source current flows into its + node, so a rising
/// input draws a negative integral.
pub fn pin_cap_from_charge(integral: f64, e: InEdge, span: f64) -> Result<f64, String> {
    let q = match e {
        InEdge::Rise => -integral,
        InEdge::Fall => integral,
    };
    if !(q > 0.0) {
        return Err(format!("the {} charge is {q:e} C: not positive", e.name()));
    }
    if !(span > 0.0) || !span.is_finite() {
        return Err(format!("the {} span is {span} V: not positive", e.name()));
    }
    Ok(q / span)
}

/// A pin-capacitance job's two figures (F): the charge up to the input threshold over that part of
/// the swing, the only figure of an edge that moves no output, and the charge over the whole
/// swing.
pub fn pin_caps(values: &BTreeMap<String, f64>, e: InEdge, lv: &Levels) -> Result<(f64, f64), String> {
    let get = |n: &str| values.get(n).copied().ok_or_else(|| format!("no {n} in its result"));
    let to_threshold = pin_cap_from_charge(get("charge_threshold")?, e, lv.input_span(e.edge()))?;
    let over_swing = pin_cap_from_charge(get("charge")?, e, lv.vdd)?;
    Ok((to_threshold, over_swing))
}

/// A pin edge's figures at one point (F): the charge up to the input threshold over that part of
/// the swing, the charge up to the first output crossing over the swing covered by then (the
/// threshold figure again where the edge moves no output), and the charge over the whole swing
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct PinPoint {
    pub to_threshold: f64,
    pub to_output: f64,
    pub over_swing: f64,
}

/// Each measured (slew, load, input edge) of a pin
pub type PinPoints = BTreeMap<(Pt, InEdge), PinPoint>;

/// A pin's capacitance over `slews` at each of `loads`, with its least and largest for each edge
/// over both figures; a point missing or not a capacitance fails.
pub fn pin_spread(slews: &[f64], loads: &[f64], points: &PinPoints) -> Result<PinSpread, String> {
    if slews.is_empty() || loads.is_empty() {
        return Err("the spread has no slew or no load".into());
    }
    let table = |e: InEdge, which: fn(&PinPoint) -> f64| -> Result<Vec<Vec<f64>>, String> {
        let mut rows = vec![];
        for &l in loads {
            let mut r = vec![];
            for &s in slews {
                let p = points.get(&(pt(s, l), e)).ok_or_else(|| format!("no {} run at slew {s:e}, load {l:e}", e.name()))?;
                let x = which(p);
                if !(x.is_finite() && x > 0.0) {
                    return Err(format!("{} at slew {s:e}, load {l:e}: {x} F is not a capacitance", e.name()));
                }
                r.push(x);
            }
            rows.push(r);
        }
        Ok(rows)
    };
    let (rise, fall) = (table(InEdge::Rise, |p| p.to_output)?, table(InEdge::Fall, |p| p.to_output)?);
    let (rise_to_threshold, fall_to_threshold) = (table(InEdge::Rise, |p| p.to_threshold)?, table(InEdge::Fall, |p| p.to_threshold)?);
    let (rise_over_swing, fall_over_swing) = (table(InEdge::Rise, |p| p.over_swing)?, table(InEdge::Fall, |p| p.over_swing)?);
    let least = |a: &[Vec<f64>], b: &[Vec<f64>]| a.iter().chain(b).flatten().fold(f64::INFINITY, |x, &y| x.min(y));
    let largest = |a: &[Vec<f64>], b: &[Vec<f64>]| a.iter().chain(b).flatten().fold(f64::NEG_INFINITY, |x, &y| x.max(y));
    let mut ratios = vec![];
    for (c, t, q) in [(&rise, &rise_to_threshold, &rise_over_swing), (&fall, &fall_to_threshold, &fall_over_swing)] {
        for (row, qrow) in c.iter().chain(t.iter()).zip(q.iter().chain(q.iter())) {
            ratios.extend(row.iter().zip(qrow).map(|(a, b)| a / b));
        }
    }
    Ok(PinSpread {
        slews: slews.to_vec(),
        loads: loads.to_vec(),
        least_rise: least(&rise, &rise_to_threshold),
        largest_rise: largest(&rise, &rise_to_threshold),
        least_fall: least(&fall, &fall_to_threshold),
        largest_fall: largest(&fall, &fall_to_threshold),
        least_ratio: ratios.iter().fold(f64::INFINITY, |x, &y| x.min(y)),
        largest_ratio: ratios.iter().fold(f64::NEG_INFINITY, |x, &y| x.max(y)),
        rise,
        fall,
        rise_to_threshold,
        fall_to_threshold,
        rise_over_swing,
        fall_over_swing,
    })
}

/// The written capacitance of a pin edge (F): the largest of its charges up to the first output
/// crossing over the swing covered (PinSpread's rise or fall table) at the spread's slew `slew`,
/// over every load of the spread. Every path but one that ends on the net runs on through the
/// receivers, and there the receiver's charge up to its output crossing sets both the driver's
/// delay and the net's edge that the receiver is timed on; the largest of it errs on the safe
/// side, so that OpenSTA reads such paths slow rather than fast. A receiver that switches before
/// the net's threshold takes more by then than this figure, which is the class of the Timed path
/// notes.
pub fn written_pin_cap(spread: &PinSpread, slew: f64, e: InEdge) -> Result<f64, String> {
    let i = spread.slews.iter().position(|&s| s == slew).ok_or_else(|| format!("slew {slew:e} s is not in the spread"))?;
    let to_output = match e {
        InEdge::Rise => &spread.rise,
        InEdge::Fall => &spread.fall,
    };
    let mut largest = f64::NEG_INFINITY;
    for row in to_output {
        let x = *row.get(i).ok_or_else(|| format!("a {} row of the spread has no slew {slew:e} s", e.name()))?;
        if !(x.is_finite() && x > 0.0) {
            return Err(format!("{} at slew {slew:e} s: {x} F is not a capacitance", e.name()));
        }
        largest = largest.max(x);
    }
    if !largest.is_finite() {
        return Err(format!("the spread holds no {} figure", e.name()));
    }
    Ok(largest)
}

/// Key of a grid value: its bits, exact since every value is computed the same way.
pub type Pt = (u64, u64);
pub fn pt(s: f64, l: f64) -> Pt {
    (s.to_bits(), l.to_bits())
}

/// The measured figures at a point: delay and transition for each input edge of the arc.
#[derive(Debug, Clone, Default)]
pub struct PointVals {
    pub delay: BTreeMap<InEdge, f64>,
    pub slew: BTreeMap<InEdge, f64>,
}

/// Key of a grid point (slew, load, load on a latch's other output): the values' bits, exact since
/// every value is computed the same way.
pub type Pt3 = (u64, u64, u64);
fn pt3(s: f64, l: f64, r: f64) -> Pt3 {
    (s.to_bits(), l.to_bits(), r.to_bits())
}

/// A grid cell's worst check figure: (ratio, table, slew, load, related load, sim, interp)
type Worst = (f64, String, f64, f64, f64, f64, f64);

/// The state of one arc's grid through the rounds. A gate's arc has two axes and both input edges.
/// A latch arc has its asserting edge only; an arc through one gate holds the other output at one
/// load, and an arc through both gates takes that load as a third axis (index_3), from 0.
#[derive(Debug, Clone)]
pub struct ArcGrid {
    pub spec: ArcSpec,
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    /// index_3; for an arc of two axes one entry, 0, since a gate has no other output and a latch's
    /// other output carries the arc's own load
    pub related: Vec<f64>,
    pub three_axis: bool,
    pub edges: Vec<InEdge>,
    pub points: BTreeMap<Pt3, PointVals>,
    checked: BTreeMap<(Pt3, Pt3), Worst>,
    pub bp: BetweenPoints,
    pub done: bool,
    /// Rounds of the between-points check run so far.
    pub round: u32,
    /// Points whose jobs are running.
    in_flight: std::collections::BTreeSet<Pt3>,
    /// A three-axis grid first runs its grid points at the first and last related load only, to
    /// see whether OpenSTA's reading of it can stand; this is set once that has passed.
    pub screened: bool,
    /// Why the arc is left out of the written cell, with its measured error
    pub left_out: Option<String>,
}

pub fn union_sorted(a: &[f64], b: &[f64]) -> Vec<f64> {
    let mut v: Vec<f64> = a.iter().chain(b.iter()).cloned().collect();
    v.sort_by(|x, y| x.partial_cmp(y).unwrap());
    v.dedup();
    v
}

fn arithmetic_midpoints(index: &[f64]) -> Vec<f64> {
    index.windows(2).map(|w| 0.5 * (w[0] + w[1])).collect()
}

/// The Liberty table an input edge fills: (delay table, transition table) names.
pub fn table_names(arc: &ArcSpec, e: InEdge) -> (&'static str, &'static str) {
    match out_edge(arc, e) {
        Edge::Rise => ("cell_rise", "rise_transition"),
        Edge::Fall => ("cell_fall", "fall_transition"),
    }
}

/// The input edges an arc runs: a latch arc has its asserting edge only.
pub fn arc_edges(arc: &ArcSpec) -> Vec<InEdge> {
    match &arc.latch {
        Some(l) if l.edge_rises => vec![InEdge::Rise],
        Some(_) => vec![InEdge::Fall],
        None => vec![InEdge::Rise, InEdge::Fall],
    }
}

impl ArcGrid {
    /// A gate's arc
    pub fn new(spec: ArcSpec, slews: Vec<f64>, loads: Vec<f64>) -> ArcGrid {
        ArcGrid::with_related(spec, slews, loads, vec![0.0], false)
    }

    pub fn with_related(spec: ArcSpec, slews: Vec<f64>, loads: Vec<f64>, related: Vec<f64>, three_axis: bool) -> ArcGrid {
        let edges = arc_edges(&spec);
        ArcGrid { spec, slews, loads, related, three_axis, edges, points: BTreeMap::new(), checked: BTreeMap::new(), bp: BetweenPoints::default(), done: false, round: 0, in_flight: Default::default(), screened: !three_axis, left_out: None }
    }

    /// Points this round needs, by (slew, related load): the grid and its midpoints in slew and load
    /// on every index_3 plane, and index_3's midpoints at the grid's slews and loads, less those
    /// measured or running.
    pub fn needed(&self) -> BTreeMap<(u64, u64), Vec<f64>> {
        let s_all = union_sorted(&self.slews, &geometric_midpoints(&self.slews));
        let l_all = union_sorted(&self.loads, &geometric_midpoints(&self.loads));
        let mut want: Vec<(f64, f64, f64)> = vec![];
        if !self.screened {
            for r in [self.related[0], self.related[self.related.len() - 1]] {
                want.push((self.slews[0], self.loads[0], r));
            }
        }
        for &r in self.related.iter().filter(|_| self.screened) {
            for &s in &s_all {
                for &l in &l_all {
                    want.push((s, l, r));
                }
            }
        }
        if self.three_axis && self.screened {
            for r in arithmetic_midpoints(&self.related) {
                for &s in &self.slews {
                    for &l in &self.loads {
                        want.push((s, l, r));
                    }
                }
            }
        }
        let mut m: BTreeMap<(u64, u64), Vec<f64>> = BTreeMap::new();
        for (s, l, r) in want {
            if !self.measured(s, l, r) && !self.in_flight.contains(&pt3(s, l, r)) {
                m.entry((s.to_bits(), r.to_bits())).or_default().push(l);
            }
        }
        m
    }

    fn measured(&self, s: f64, l: f64, r: f64) -> bool {
        self.points.get(&pt3(s, l, r)).map_or(false, |p| self.edges.iter().all(|e| p.delay.contains_key(e) && p.slew.contains_key(e)))
    }

    /// No point needed and none running: the grid is ready for its check.
    pub fn idle(&self) -> bool {
        self.in_flight.is_empty() && self.needed().is_empty()
    }

    /// Marks a job's points as running.
    pub fn start(&mut self, s: f64, r: f64, loads: &[f64]) {
        for &l in loads {
            self.in_flight.insert(pt3(s, l, r));
        }
    }

    /// The next jobs of each (slew, related load) row still short of points, up to COPIES loads
    /// each, lightest first. A row with nothing measured yet gets only its lightest job, and nothing
    /// while that runs, so that the heavier jobs can take their step from its transitions. That
    /// job waits for the next faster slew's run on its lightest load, which bounds its step.
    pub fn next_chunks(&self) -> Vec<(f64, f64, Vec<f64>)> {
        let mut out = vec![];
        let needed = self.needed();
        let mut slews: Vec<f64> = self.points.keys().map(|k| f64::from_bits(k.0)).chain(needed.keys().map(|k| f64::from_bits(k.0))).collect();
        slews.sort_by(|a, b| a.partial_cmp(b).unwrap());
        slews.dedup();
        for ((sb, rb), ls) in &needed {
            let (sb, rb, mut ls) = (*sb, *rb, ls.clone());
            let (s, r) = (f64::from_bits(sb), f64::from_bits(rb));
            let row_measured = self.points.keys().any(|k| k.0 == sb && k.2 == rb && self.measured(s, f64::from_bits(k.1), r));
            let row_running = self.in_flight.iter().any(|k| k.0 == sb && k.2 == rb);
            if !row_measured && row_running {
                continue;
            }
            ls.sort_by(|a, b| a.partial_cmp(b).unwrap());
            if !row_measured {
                if let Some(&faster) = slews.iter().filter(|&&x| x < s).last() {
                    let known = self.measured(faster, ls[0], r);
                    let coming = self.in_flight.contains(&pt3(faster, ls[0], r)) || needed.get(&(faster.to_bits(), rb)).is_some_and(|x| x.contains(&ls[0]));
                    if !known && coming {
                        continue;
                    }
                }
            }
            for chunk in ls.chunks(COPIES).take(if row_measured { usize::MAX } else { 1 }) {
                out.push((s, r, chunk.to_vec()));
            }
        }
        out
    }

    /// A lower bound on the output transition of a job at slew `s` whose lightest load is `load`:
    /// the transition on the heaviest lighter load at the same slew, or else the one at the next
    /// faster slew on the same load, which a slower input edge does not make faster.
    pub fn lighter_transition(&self, s: f64, r: f64, e: InEdge, load: f64) -> Option<f64> {
        let at = |sb: u64, keep: &dyn Fn(f64) -> bool| {
            self.points
                .iter()
                .filter(|(k, _)| k.0 == sb && k.2 == r.to_bits() && keep(f64::from_bits(k.1)))
                .filter_map(|(k, p)| p.slew.get(&e).map(|t| (f64::from_bits(k.1), *t)))
                .max_by(|a, b| a.0.partial_cmp(&b.0).unwrap())
                .map(|(_, t)| t)
        };
        if let Some(t) = at(s.to_bits(), &|l| l < load) {
            return Some(t);
        }
        let faster = self.points.keys().map(|k| f64::from_bits(k.0)).filter(|&x| x < s).fold(None, |m: Option<f64>, x| Some(m.map_or(x, |m| m.max(x))))?;
        at(faster.to_bits(), &|l| l == load)
    }

    pub fn record(&mut self, s: f64, l: f64, r: f64, e: InEdge, delay: f64, slew: f64) {
        let p = self.points.entry(pt3(s, l, r)).or_default();
        p.delay.insert(e, delay);
        p.slew.insert(e, slew);
        if self.measured(s, l, r) {
            self.in_flight.remove(&pt3(s, l, r));
        }
    }

    fn value(&self, s: f64, l: f64, r: f64, e: InEdge, transition: bool) -> Result<f64, String> {
        let p = self.points.get(&pt3(s, l, r)).ok_or_else(|| format!("no run at slew {s:e}, load {l:e}, related load {r:e}"))?;
        let m = if transition { &p.slew } else { &p.delay };
        m.get(&e).copied().ok_or_else(|| format!("no {} run at slew {s:e}, load {l:e}, related load {r:e}", e.name()))
    }

    /// One plane of an input edge's delay or transition, at related load `r`
    pub fn plane(&self, e: InEdge, transition: bool, r: f64) -> Result<Table, String> {
        let mut rows = vec![];
        for &s in &self.slews {
            let mut row = vec![];
            for &l in &self.loads {
                row.push(self.value(s, l, r, e, transition)?);
            }
            rows.push(row);
        }
        Table::new(self.slews.clone(), self.loads.clone(), rows)
    }

    /// The grid table of one input edge's delay or transition, on two axes
    pub fn table(&self, e: InEdge, transition: bool) -> Result<Table, String> {
        if self.three_axis {
            return Err(format!("arc {}-{} has three axes", self.spec.related_pin, self.spec.output));
        }
        self.plane(e, transition, self.related[0])
    }

    /// The same on three axes
    pub fn table3(&self, e: InEdge, transition: bool) -> Result<Table3, String> {
        let planes: Vec<Table> = self.related.iter().map(|&r| self.plane(e, transition, r)).collect::<Result<_, _>>()?;
        let values = (0..self.slews.len()).map(|i| (0..self.loads.len()).map(|j| planes.iter().map(|p| p.values[i][j]).collect()).collect()).collect();
        Table3::new(self.slews.clone(), self.loads.clone(), self.related.clone(), values)
    }

    /// Runs the between-points check on the cells of the grid not checked before. Returns true
    /// when the arc passes; otherwise it adds the midpoints that missed to the grid, or, past
    /// MAX_ROUNDS, leaves the arc failed with its worst miss.
    pub fn check(&mut self, limits: &Limits, round: u32) -> Result<bool, String> {
        let bound = |sim: f64| DESIGN_SHARE * (limits.arc_error_pct / 100.0 * sim.abs()).max(limits.arc_error_ps * 1e-12);
        let mut add_s: Vec<f64> = vec![];
        let mut add_l: Vec<f64> = vec![];
        let mut add_r: Vec<f64> = vec![];
        let mut tables = vec![];
        for &e in &self.edges {
            for tr in [false, true] {
                let (d, t) = table_names(&self.spec, e);
                let t3 = if self.three_axis { Some(self.table3(e, tr)?) } else { None };
                tables.push((e, tr, if tr { t } else { d }, t3));
            }
        }
        let planes = planes_of(&self.related, self.three_axis);
        for i in 0..self.slews.len() - 1 {
            for j in 0..self.loads.len() - 1 {
                for &(r0, r1) in &planes {
                    let (s0, s1, l0, l1) = (self.slews[i], self.slews[i + 1], self.loads[j], self.loads[j + 1]);
                    let key = (pt3(s0, l0, r0), pt3(s1, l1, r1));
                    if self.checked.contains_key(&key) {
                        continue;
                    }
                    let sm = (s0 * s1).sqrt();
                    let lm = (l0 * l1).sqrt();
                    let rm = 0.5 * (r0 + r1);
                    // Each point with the axis its miss names: 0 slew, 1 load, 2 both (centre), 3 related load
                    let mut points: Vec<(f64, f64, f64, u8)> = vec![];
                    let faces: &[f64] = if self.three_axis { &[r0, r1] } else { &[r0] };
                    for &r in faces {
                        points.extend([(sm, l0, r, 0), (sm, l1, r, 0), (s0, lm, r, 1), (s1, lm, r, 1), (sm, lm, r, 2)]);
                    }
                    if self.three_axis {
                        points.extend([(s0, l0, rm, 3), (s0, l1, rm, 3), (s1, l0, rm, 3), (s1, l1, rm, 3)]);
                    }
                    let mut miss = [false; 4];
                    let mut worst: Worst = (-1.0, String::new(), 0.0, 0.0, 0.0, 0.0, 0.0);
                    for (e, tr, name, t3) in &tables {
                        for &(s, l, r, axis) in &points {
                            let sim = self.value(s, l, r, *e, *tr)?;
                            let interp = match t3 {
                                Some(t) => t.lookup_checked(s, l, r)?,
                                None => self.plane(*e, *tr, r)?.lookup_checked(s, l)?,
                            };
                            let ratio = (interp - sim).abs() / bound(sim);
                            self.bp.points_checked += 1;
                            if ratio > worst.0 {
                                worst = (ratio, name.to_string(), s, l, r, sim, interp);
                            }
                            if ratio > 1.0 {
                                miss[axis as usize] = true;
                            }
                        }
                    }
                    // An edge midpoint that misses names its axis; a miss at the centre alone splits both.
                    let centre_only = miss[2] && !miss[0] && !miss[1];
                    if miss[0] || centre_only {
                        add_s.push(sm);
                    }
                    if miss[1] || centre_only {
                        add_l.push(lm);
                    }
                    if miss[3] {
                        add_r.push(rm);
                    }
                    self.checked.insert(key, worst);
                }
            }
        }
        self.bp.rounds = round + 1;
        let refine = !(add_s.is_empty() && add_l.is_empty() && add_r.is_empty());
        if refine && round < MAX_ROUNDS {
            self.bp.added_index_1 = union_sorted(&self.bp.added_index_1, &add_s);
            self.bp.added_index_2 = union_sorted(&self.bp.added_index_2, &add_l);
            self.bp.added_index_3 = union_sorted(&self.bp.added_index_3, &add_r);
            self.slews = union_sorted(&self.slews, &add_s);
            self.loads = union_sorted(&self.loads, &add_l);
            self.related = union_sorted(&self.related, &add_r);
            return Ok(false);
        }
        // The worst figure over the cells of the final grid (split cells no longer count).
        let mut worst: Option<&Worst> = None;
        for i in 0..self.slews.len() - 1 {
            for j in 0..self.loads.len() - 1 {
                for &(r0, r1) in &planes_of(&self.related, self.three_axis) {
                    let key = (pt3(self.slews[i], self.loads[j], r0), pt3(self.slews[i + 1], self.loads[j + 1], r1));
                    let w = self.checked.get(&key).ok_or("a cell of the final grid was not checked")?;
                    if worst.map_or(true, |x| w.0 > x.0) {
                        worst = Some(w);
                    }
                }
            }
        }
        let w = worst.ok_or("the grid has no cell")?.clone();
        self.bp.worst_ratio = w.0;
        self.bp.worst_table = w.1;
        self.bp.worst_slew = w.2;
        self.bp.worst_load = w.3;
        self.bp.worst_related_load = w.4;
        self.bp.worst_sim = w.5;
        self.bp.worst_interp = w.6;
        self.bp.passed = !refine;
        self.done = true;
        Ok(self.bp.passed)
    }
}

fn planes_of(related: &[f64], three_axis: bool) -> Vec<(f64, f64)> {
    if three_axis {
        related.windows(2).map(|w| (w[0], w[1])).collect()
    } else {
        vec![(related[0], related[0])]
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn input_ramp_breakpoints_with_and_without_a_delay() {
        let w = [0.0, 0.5, 1.0];
        assert_eq!(input_pwl(&w, "a", ""), "{t_edge+tw0} {v0_a+(v1_a-v0_a)*0} {t_edge+tw1} {v0_a+(v1_a-v0_a)*0.5} {t_edge+tw2} {v0_a+(v1_a-v0_a)*1}");
        assert!(input_pwl(&w, "b", "td_b+").starts_with("{t_edge+td_b+tw0} {v0_b+(v1_b-v0_b)*0}"));
    }
    use crate::cells::Sense;

    fn limits() -> Limits {
        Limits { arc_error_pct: 5.0, arc_error_ps: 2.0, reference_plain_pct: 25.0 }
    }

    fn inv_arc() -> ArcSpec {
        ArcSpec { related_pin: "A".into(), output: "Y".into(), sense: Sense::NegativeUnate, side_state: BTreeMap::new(), input_rise_gives_output_rise: false, timing_type: crate::cells::TimingType::Combinational, latch: None }
    }

    fn fill(g: &mut ArcGrid, f: &dyn Fn(f64, f64) -> f64) {
        fill3(g, &|s, l, _| f(s, l));
    }

    fn fill3(g: &mut ArcGrid, f: &dyn Fn(f64, f64, f64) -> f64) {
        for ((sb, rb), ls) in g.needed() {
            let (s, r) = (f64::from_bits(sb), f64::from_bits(rb));
            for l in ls {
                for e in g.edges.clone() {
                    g.record(s, l, r, e, f(s, l, r), 2.0 * f(s, l, r));
                }
            }
        }
    }

    #[test]
    fn input_rise_of_an_inverter_fills_cell_fall() {
        assert_eq!(table_names(&inv_arc(), InEdge::Rise), ("cell_fall", "fall_transition"));
        assert_eq!(table_names(&inv_arc(), InEdge::Fall), ("cell_rise", "rise_transition"));
        let mut buf = inv_arc();
        buf.input_rise_gives_output_rise = true;
        assert_eq!(table_names(&buf, InEdge::Rise), ("cell_rise", "rise_transition"));
    }

    #[test]
    fn a_bilinear_surface_passes_in_one_round() {
        let mut g = ArcGrid::new(inv_arc(), vec![1e-11, 3e-11, 9e-11], vec![1e-15, 4e-15, 1.6e-14]);
        let f = |s: f64, l: f64| 1e-11 + 0.3 * s + 2000.0 * l + 1e13 * s * l;
        fill(&mut g, &f);
        assert!(g.check(&limits(), 0).unwrap());
        assert!(g.bp.passed && g.bp.worst_ratio < 1e-6);
    }

    #[test]
    fn between_points_design_target() {
        // Delay quadratic in slew: at the slew midpoint the chord misses by (s1 - sm)(sm - s0) k.
        // Pick k so that the miss is just past, then just inside, the 4 % design target.
        let slews = vec![1e-10, 4e-10];
        let loads = vec![1e-15, 2e-15];
        let sm: f64 = (1e-10f64 * 4e-10).sqrt(); // 2e-10
        let base = 1e-9;
        for (k, expect_pass) in [(0.0420 * base / ((4e-10 - sm) * (sm - 1e-10)), false), (0.0414 * base / ((4e-10 - sm) * (sm - 1e-10)), true)] {
            let mut g = ArcGrid::new(inv_arc(), slews.clone(), loads.clone());
            // f = base - k (s - s0)(s - s1): zero bend at the grid, the miss at sm is k (s1-sm)(sm-s0).
            let f = move |s: f64, _l: f64| base + k * (s - 1e-10) * (4e-10 - s);
            fill(&mut g, &f);
            let passed = g.check(&limits(), 0).unwrap();
            // Simulated base(1 + 0.0420) or base(1 + 0.0414) at sm: ratios 1.0077 and 0.9940.
            assert_eq!(passed, expect_pass, "k = {k}");
            if !expect_pass {
                assert_eq!(g.slews, vec![1e-10, sm, 4e-10]);
                assert_eq!(g.loads, loads);
            }
        }
    }

    #[test]
    fn between_points_design_target_in_picoseconds() {
        // A 20 ps transition (twice the delay here), where 1.6 ps is the larger bound: a load bend of
        // 1.61 ps in it misses, 1.59 ps passes.
        let slews = vec![1e-10, 4e-10];
        let loads = vec![1e-15, 4e-15];
        let lm: f64 = 2e-15;
        for (miss, expect_pass) in [(0.805e-12, false), (0.795e-12, true)] {
            let k = miss / ((4e-15 - lm) * (lm - 1e-15));
            let mut g = ArcGrid::new(inv_arc(), slews.clone(), loads.clone());
            let f = move |_s: f64, l: f64| 1e-11 + k * (l - 1e-15) * (4e-15 - l);
            fill(&mut g, &f);
            assert_eq!(g.check(&limits(), 0).unwrap(), expect_pass, "miss {miss:e}");
            if !expect_pass {
                assert_eq!(g.loads, vec![1e-15, lm, 4e-15]);
                assert_eq!(g.slews, slews);
            }
        }
    }

    #[test]
    fn a_miss_that_stays_leaves_the_arc_failed_after_the_last_round() {
        let mut g = ArcGrid::new(inv_arc(), vec![1e-10, 4e-10], vec![1e-15, 2e-15]);
        // A steep exponential in slew: three halvings of the interval still miss.
        let f = |s: f64, _l: f64| 1e-9 * ((s - 1e-10) / 1e-11).exp();
        let mut round = 0;
        loop {
            fill(&mut g, &f);
            if g.check(&limits(), round).unwrap() || g.done {
                break;
            }
            round += 1;
        }
        assert!(g.done && !g.bp.passed);
        assert!(g.bp.worst_ratio > 1.0);
        assert_eq!(g.bp.rounds, MAX_ROUNDS + 1);
    }

    #[test]
    fn the_worst_miss_is_the_larger_whichever_interval_holds_it() {
        // Two slew intervals, each with a bend inside the bound; the larger bend is put first in
        // one run and second in the other, and the reported worst must follow it.
        let slews = vec![1e-10, 2e-10, 4e-10];
        for (k1, k2) in [(3e7, 1e7), (1e7, 3e7)] {
            let mut g = ArcGrid::new(inv_arc(), slews.clone(), vec![1e-15, 2e-15]);
            let f = move |s: f64, _l: f64| {
                1e-9 + if s <= 2e-10 { k1 * (s - 1e-10) * (2e-10 - s) } else { k2 * (s - 2e-10) * (4e-10 - s) / 4.0 }
            };
            fill(&mut g, &f);
            assert!(g.check(&limits(), 0).unwrap());
            let first = g.bp.worst_slew < 2e-10;
            assert_eq!(first, k1 > k2, "k1 {k1}, k2 {k2}: worst at slew {:e}", g.bp.worst_slew);
        }
    }

    #[test]
    fn step_follows_job_loads() {
        // No lighter load measured: the floor; a transition just past and just short of twenty floors
        assert_eq!(tmax(None), TMAX_FLOOR);
        assert_eq!(tmax(Some(20.2e-12)), 20.2e-12 / STEPS_PER_TRANSITION);
        assert_eq!(tmax(Some(19.8e-12)), TMAX_FLOOR);
        assert_eq!(tmax(Some(0.0)), TMAX_FLOOR);

        // The transition of the heaviest lighter load at the same slew and edge, whichever order
        // the loads were recorded in
        for order in [[1e-15, 2e-15, 4e-15], [4e-15, 2e-15, 1e-15]] {
            let mut g = ArcGrid::new(inv_arc(), vec![1e-10, 4e-10], vec![1e-15, 2e-15, 4e-15, 8e-15]);
            for l in order {
                g.record(1e-10, l, 0.0, InEdge::Rise, 1e-11, 1e-11 * l / 1e-15);
                g.record(1e-10, l, 0.0, InEdge::Fall, 1e-11, 5e-12 * l / 1e-15);
                g.record(4e-10, l, 0.0, InEdge::Rise, 1e-11, 9e-9);
            }
            assert_eq!(g.lighter_transition(1e-10, 0.0, InEdge::Rise, 8e-15), Some(4e-11));
            assert_eq!(g.lighter_transition(1e-10, 0.0, InEdge::Fall, 8e-15), Some(2e-11));
            assert_eq!(g.lighter_transition(1e-10, 0.0, InEdge::Rise, 4e-15), Some(2e-11));
            assert_eq!(g.lighter_transition(1e-10, 0.0, InEdge::Rise, 1e-15), None);
            assert_eq!(g.lighter_transition(4e-10, 0.0, InEdge::Fall, 8e-15), None);
            assert_eq!(g.lighter_transition(2e-10, 0.0, InEdge::Rise, 8e-15), None);
        }
    }

    #[test]
    fn jobs_take_the_lightest_needed_loads_first() {
        let loads: Vec<f64> = (0..7).map(|k| 1e-15 * 2f64.powi(k)).collect();
        let mut g = ArcGrid::new(inv_arc(), vec![1e-10, 4e-10], loads.clone());
        // Slews 1e-10, 2e-10 and 4e-10 with the midpoint; 13 loads a slew. Only the fastest row
        // starts, with its 7 lightest loads.
        let first = g.next_chunks();
        assert_eq!(first.len(), 1);
        let (s0, _, c) = &first[0];
        assert_eq!((*s0, c.len(), c[0]), (1e-10, COPIES, 1e-15));
        assert!(c.windows(2).all(|w| w[0] < w[1]));
        // Nothing more while it runs, or while one edge of it is still out
        g.start(1e-10, 0.0, c);
        assert!(g.next_chunks().is_empty() && !g.idle());
        for &l in c {
            g.record(1e-10, l, 0.0, InEdge::Rise, 1e-11, 1e-11);
        }
        assert!(g.next_chunks().is_empty());
        for &l in c {
            g.record(1e-10, l, 0.0, InEdge::Fall, 1e-11, 1e-11);
        }
        // Then the rest of that row, 6 loads, and the next slower row's lightest job, whose step
        // the faster row's transition on the same load bounds
        let second = g.next_chunks();
        let rows: Vec<(f64, usize, f64)> = second.iter().map(|(s, _, c)| (*s, c.len(), c[0])).collect();
        let sm = (1e-10f64 * 4e-10).sqrt();
        assert_eq!(rows, vec![(1e-10, 6, (c[COPIES - 1] * 2.0 * c[COPIES - 1]).sqrt()), (sm, COPIES, 1e-15)]);
        assert_eq!(g.lighter_transition(sm, 0.0, InEdge::Rise, 1e-15), Some(1e-11));
        assert_eq!(g.lighter_transition(4e-10, 0.0, InEdge::Rise, 2e-15), Some(1e-11));
        assert_eq!(g.lighter_transition(4e-10, 0.0, InEdge::Rise, 3e-15), None);
        assert_eq!(g.lighter_transition(1e-10, 0.0, InEdge::Rise, 1e-15), None);

        // A measured row with 8 loads still needed runs them all in one pass, 7 and 1
        let mut h = ArcGrid::new(inv_arc(), vec![1e-10, 4e-10], vec![1e-15, 2e-15]);
        h.record(1e-10, 1e-15, 0.0, InEdge::Rise, 1e-11, 1e-11);
        h.record(1e-10, 1e-15, 0.0, InEdge::Fall, 1e-11, 1e-11);
        h.loads = (0..9).map(|k| 1e-15 * 2f64.powf(k as f64 / 4.0)).collect();
        h.slews = vec![1e-10];
        let rows = h.next_chunks();
        let sizes: Vec<usize> = rows.iter().map(|(_, _, c)| c.len()).collect();
        assert!(rows.iter().all(|(s, _, _)| *s == 1e-10));
        assert!(sizes.iter().sum::<usize>() > COPIES && sizes.len() >= 2, "{sizes:?}");
    }

    /// A latch whose set output reaches 90 % at t_pn for a pulse of at least `pass`, later for one
    /// of at least `late`, and never for a shorter one
    fn run_search(pass: f64, late: f64, t_pn: f64) -> (PulseSearch, u32) {
        let mut p = PulseSearch::new(1.5e-9, 5e-16);
        let mut run = match p.next(PulseRun::Held, Some(t_pn), 1.0, 2e-10, 1e-9).unwrap() {
            PulseStep::Run(r) => r,
            other => panic!("{other:?}"),
        };
        let mut runs = 1;
        loop {
            let (reached, end) = match run {
                PulseRun::Width { width, .. } | PulseRun::Settle { width, .. } if width >= pass => (Some(t_pn), 1.0),
                PulseRun::Width { width, .. } | PulseRun::Settle { width, .. } if width >= late => (Some(1.2 * t_pn), 1.0),
                _ => (None, 0.0),
            };
            runs += 1;
            match p.next(run, reached, end, 2e-10, 1e-9).unwrap() {
                PulseStep::Run(r) => run = r,
                PulseStep::Done { short_sets } => {
                    assert!(!short_sets);
                    return (p, runs);
                }
            }
        }
    }

    #[test]
    fn pulse_width_bisects_to_the_next_whole_picosecond() {
        let (p, runs) = run_search(300.5e-12, 250e-12, 150e-12);
        let w = p.width.unwrap();
        assert!(w >= 300.5e-12 && w < 302.5e-12, "{w:e}");
        assert!(((w / 1e-12).round() - w / 1e-12).abs() < 1e-6);
        assert!((p.short_width.unwrap() - 0.7 * w).abs() < 1e-18);
        assert!(p.steps <= MAX_PULSE_STEPS && runs == p.steps + 3, "{runs} runs, {} steps", p.steps);
    }

    // A pulse's end share decides at 10 and 90 % of the swing, and between them fails
    #[test]
    fn the_end_share_decides_at_ten_and_ninety_percent() {
        assert_eq!(pulse_sets(0.9).unwrap(), true);
        assert_eq!(pulse_sets(0.9001).unwrap(), true);
        assert!(pulse_sets(0.8999).unwrap_err().contains("undecided"));
        assert_eq!(pulse_sets(0.1).unwrap(), false);
        assert!(pulse_sets(0.1001).unwrap_err().contains("undecided"));
        assert_eq!(pulse_sets(-0.002).unwrap(), false);
        assert!(pulse_sets(f64::NAN).is_err());
    }

    #[test]
    fn pulse_width_limits() {
        let t_pn = 100e-12;
        let fresh = || {
            let mut p = PulseSearch::new(1.5e-9, 5e-16);
            p.next(PulseRun::Held, Some(t_pn), 1.0, 2e-10, 1e-9).unwrap();
            p
        };
        // Reaching 90 % at exactly 1.1 t_pn passes, just after it fails
        for (reached, pass) in [(1.1 * t_pn, true), (1.1 * t_pn * (1.0 + 1e-9), false), (0.5 * t_pn, true)] {
            let mut p = fresh();
            let hi = p.hi;
            p.next(PulseRun::Width { width: 0.5 * hi, t_pn }, Some(reached), 1.0, 2e-10, 1e-9).unwrap();
            assert_eq!(p.hi == 0.5 * hi, pass, "reached {reached:e}");
            assert_eq!(p.lo == 0.5 * hi, !pass);
        }
        // The held run must reach 90 %, at a positive time
        let mut p = PulseSearch::new(1.5e-9, 5e-16);
        assert!(p.next(PulseRun::Held, None, 0.0, 2e-10, 1e-9).unwrap_err().contains("never"));
        assert!(p.next(PulseRun::Held, Some(-1e-12), 1.0, 2e-10, 1e-9).is_err());
        // The short pulse: ends within 10 % of its starting rail, or sets, or is undecided
        let short = |end: f64| {
            let (mut p, _) = run_search(300.5e-12, 250e-12, 150e-12);
            let width = p.short_width.unwrap();
            p.next(PulseRun::Settle { width, t_pn }, None, end, 2e-10, 1e-9)
        };
        assert_eq!(short(0.1).unwrap(), PulseStep::Done { short_sets: false });
        assert!(short(0.1001).unwrap_err().contains("undecided"));
        assert!(short(0.8999).unwrap_err().contains("undecided"));
        assert_eq!(short(0.9).unwrap(), PulseStep::Done { short_sets: true });
        assert!(short(f64::NAN).is_err());
        // A rounded width that fails after its bisection passed is an error
        let mut p = fresh();
        p.width = Some(301e-12);
        assert!(p.next(PulseRun::Width { width: 301e-12, t_pn }, None, 0.0, 2e-10, 1e-9).unwrap_err().contains("rounded"));
        // A search that cannot close within its step count fails
        let mut p = PulseSearch::new(1.5e-9, 5e-16);
        let mut run = match p.next(PulseRun::Held, Some(t_pn), 1.0, 2e-10, 1.0).unwrap() {
            PulseStep::Run(r) => r,
            other => panic!("{other:?}"),
        };
        let err = loop {
            match p.next(run, Some(t_pn), 1.0, 2e-10, 1.0) {
                Ok(PulseStep::Run(r)) => run = r,
                Ok(other) => panic!("{other:?}"),
                Err(e) => break e,
            }
        };
        assert!(err.contains("steps") && p.steps == MAX_PULSE_STEPS, "{err}");
    }

    /// A latch model for PulseLoads: at each load the least width that reaches 90 % within t_pn,
    /// and t_pn; the runs come back in the order given, the held runs swapped when `first_late`
    fn run_loads(first: (f64, f64), largest: (f64, f64), first_late: bool) -> Result<(PulseLoads, PulseLoad, u32), String> {
        let mut p = PulseLoads::new(1.5e-9, 5e-16, 8.6e-14);
        let mut queue = p.start();
        if first_late {
            queue.reverse();
        }
        let mut runs = 0;
        while let Some((at, run)) = queue.first().copied() {
            queue.remove(0);
            runs += 1;
            let (pass, t_pn) = if at == PulseLoad::First { first } else { largest };
            let (reached, end) = match run {
                PulseRun::Held => (Some(t_pn), 1.0),
                PulseRun::Width { width, .. } | PulseRun::Settle { width, .. } if width >= pass => (Some(t_pn), 1.0),
                _ => (None, 0.0),
            };
            match p.next(at, run, reached, end, 2e-10, 1e-9)? {
                PulseLoadsStep::Run(more) => queue.extend(more),
                PulseLoadsStep::Done { at, short_sets } => {
                    assert!(!short_sets && queue.is_empty());
                    return Ok((p, at, runs));
                }
            }
        }
        Err("the runs ran out before the search ended".into())
    }

    #[test]
    fn the_largest_load_gives_the_width_where_it_passes_at_the_first() {
        for first_late in [false, true] {
            let (p, at, runs) = run_loads((1494.2e-12, 232e-12), (1926.4e-12, 4042e-12), first_late).unwrap();
            assert_eq!((at, p.chosen), (PulseLoad::Largest, Some(PulseLoad::Largest)));
            assert_eq!(p.largest.width, Some(1927e-12));
            assert_eq!(p.first.width, None);
            assert_eq!(p.trial, Some(Some(232e-12)));
            assert!((p.largest.short_width.unwrap() - 0.7 * 1927e-12).abs() < 1e-18);
            // two held runs, the bisection, the rounded width, the trial and the short pulse
            assert_eq!(runs, 2 + p.largest.steps + 1 + 1 + 1, "first late {first_late}");
        }
    }

    #[test]
    fn the_first_load_searches_where_the_largest_width_misses_there() {
        for first_late in [false, true] {
            let (p, at, _) = run_loads((1460.2e-12, 297e-12), (1121.3e-12, 3389e-12), first_late).unwrap();
            assert_eq!((at, p.chosen), (PulseLoad::First, Some(PulseLoad::First)));
            assert_eq!((p.largest.width, p.first.width), (Some(1122e-12), Some(1461e-12)));
            assert_eq!(p.trial, Some(None));
            assert!(p.largest.short_width.is_none() || p.largest.short_width == Some(0.7 * 1122e-12));
            assert!((p.first.short_width.unwrap() - 0.7 * 1461e-12).abs() < 1e-18);
        }
    }

    #[test]
    fn the_trial_passes_at_exactly_its_limit() {
        let t_pn = 232e-12;
        for (reach, passes) in [(1.1 * t_pn, true), (1.1 * t_pn * (1.0 + 1e-9), false)] {
            let mut p = PulseLoads::new(1.5e-9, 5e-16, 8.6e-14);
            p.next(PulseLoad::First, PulseRun::Held, Some(t_pn), 1.0, 2e-10, 1e-9).unwrap();
            p.largest.width = Some(1927e-12);
            p.short = Some(PulseRun::Settle { width: 0.7 * 1927e-12, t_pn: 4e-9 });
            let trial = p.trial_run().unwrap();
            assert_eq!(trial, (PulseLoad::First, PulseRun::Width { width: 1927e-12, t_pn }));
            let step = p.next(trial.0, trial.1, Some(reach), 1.0, 2e-10, 1e-9).unwrap();
            let PulseLoadsStep::Run(next) = step else { panic!("{step:?}") };
            assert_eq!(next[0].0 == PulseLoad::Largest, passes, "{reach:e}: {next:?}");
        }
    }

    #[test]
    fn a_first_width_not_above_the_largest_fails() {
        // The largest load's width misses at the first load, yet the first load's search ends below it
        let mut p = PulseLoads::new(1.5e-9, 5e-16, 8.6e-14);
        p.next(PulseLoad::First, PulseRun::Held, Some(232e-12), 1.0, 2e-10, 1e-9).unwrap();
        p.largest.width = Some(1500e-12);
        p.short = Some(PulseRun::Settle { width: 1050e-12, t_pn: 4e-9 });
        let (at, run) = p.trial_run().unwrap();
        p.next(at, run, None, 0.0, 2e-10, 1e-9).unwrap();
        p.first.width = Some(1400e-12);
        p.first.short_width = Some(980e-12);
        let e = p.next(PulseLoad::First, PulseRun::Settle { width: 980e-12, t_pn: 232e-12 }, None, 0.0, 2e-10, 1e-9).unwrap_err();
        assert!(e.contains("1400.0 ps is not above 1500.0 ps"), "{e}");
        // A run at the first load before the trial is out of turn
        let mut p = PulseLoads::new(1.5e-9, 5e-16, 8.6e-14);
        assert!(p.next(PulseLoad::First, PulseRun::Settle { width: 1e-9, t_pn: 2e-10 }, None, 0.0, 2e-10, 1e-9).unwrap_err().contains("out of turn"));
    }

    fn srnor() -> (Cell, Vec<ArcSpec>) {
        let lib = crate::cells::load_library(Path::new(env!("CARGO_MANIFEST_DIR"))).unwrap();
        let c = lib.cells.into_iter().find(|c| c.name == "fermata__srnor_1").unwrap();
        let a = crate::cells::arcs(&c).unwrap();
        (c, a)
    }

    #[test]
    fn a_three_axis_grid_screens_two_points_then_checks_index_3() {
        let (_, arcs) = srnor();
        let s_q = arcs.iter().find(|a| a.related_pin == "S" && a.output == "Q").unwrap().clone();
        let mut g = ArcGrid::with_related(s_q, vec![1e-11, 1e-10], vec![1e-15, 1e-14], vec![0.0, 1e-13], true);
        assert_eq!(g.edges, vec![InEdge::Rise]);
        let screen: Vec<_> = g.needed().into_iter().collect();
        assert_eq!(screen.len(), 2);
        assert!(screen.iter().all(|((s, _), ls)| f64::from_bits(*s) == 1e-11 && ls == &vec![1e-15]));
        g.screened = true;
        // Linear in the related load: passes in one round with index_3 as it is
        let f = |s: f64, l: f64, r: f64| 1e-10 + 0.3 * s + 2000.0 * l + 1000.0 * r;
        fill3(&mut g, &f);
        assert!(g.check(&limits(), 0).unwrap(), "{:?}", g.bp);
        assert_eq!(g.related, vec![0.0, 1e-13]);
        // The related load's midpoints are run at the grid's own slews and loads only
        assert!(g.points.contains_key(&pt3(1e-11, 1e-15, 5e-14)) && !g.points.contains_key(&pt3((1e-11f64 * 1e-10).sqrt(), 1e-15, 5e-14)));
        let t = g.table3(InEdge::Rise, false).unwrap();
        assert!((t.lookup_checked(1e-11, 1e-15, 5e-14).unwrap() - f(1e-11, 1e-15, 5e-14)).abs() < 1e-18);
    }

    #[test]
    fn a_bend_in_the_related_load_adds_its_midpoint() {
        let (_, arcs) = srnor();
        let s_q = arcs.iter().find(|a| a.related_pin == "S" && a.output == "Q").unwrap().clone();
        // A bend of 4.2 % at the middle of index_3 misses the 4 % design target, 4.1 % does not
        for (bend, pass) in [(0.042, false), (0.041, true)] {
            let mut g = ArcGrid::with_related(s_q.clone(), vec![1e-11, 1e-10], vec![1e-15, 1e-14], vec![0.0, 1e-13], true);
            g.screened = true;
            let f = move |_s: f64, _l: f64, r: f64| 1e-9 * (1.0 + 4.0 * bend * (r / 1e-13) * (1.0 - r / 1e-13)) * (1.0 + r / 1e-13);
            fill3(&mut g, &f);
            assert_eq!(g.check(&limits(), 0).unwrap(), pass, "bend {bend}");
            assert_eq!(g.related.len(), if pass { 2 } else { 3 });
            assert_eq!(g.slews.len(), 2);
        }
    }

    #[test]
    fn latch_jobs_start_from_the_state_the_other_input_leaves() {
        let (cell, arcs) = srnor();
        let h = kit_header();
        let lv = Levels { vdd: 1.8, h: &h };
        let corner = Corner { name: "tt_027C_1v80".into(), process: "tt".into(), vdd: 1.8, temp: 27.0 };
        let s_q = arcs.iter().find(|a| a.related_pin == "S" && a.output == "Q").unwrap();
        let job = arc_job("j".into(), &cell, s_q, InEdge::Rise, 1e-10, &[1e-15, 2e-15], Some(3e-14), 1e-12, &corner, &lv).unwrap();
        let ap: BTreeMap<&str, f64> = job.alterparams.iter().map(|(n, v)| (n.as_str(), *v)).collect();
        assert_eq!((ap["v0_s"], ap["v1_s"], ap["vr_s"]), (0.0, 1.8, 0.0));
        assert_eq!((ap["v0_r"], ap["v1_r"], ap["vr_r"]), (0.0, 0.0, 1.8));
        assert_eq!((ap["cl_q_1"], ap["cl_q_2"], ap["cl_q_7"], ap["cl_qn_1"], ap["cl_qn_7"]), (1e-15, 2e-15, 2e-15, 3e-14, 3e-14));
        assert!(job.stop.as_ref().unwrap().after > LATCH_EDGE_START);
        assert!(arc_job("j".into(), &cell, s_q, InEdge::Fall, 1e-10, &[1e-15], None, 1e-12, &corner, &lv).unwrap_err().contains("no in_fall edge"));
        // An arc through one gate loads the other output as its own
        let s_qn = arcs.iter().find(|a| a.related_pin == "S" && a.output == "QN").unwrap();
        let job = arc_job("j".into(), &cell, s_qn, InEdge::Rise, 1e-10, &[1e-15, 2e-15], None, 1e-12, &corner, &lv).unwrap();
        let ap: BTreeMap<&str, f64> = job.alterparams.iter().map(|(n, v)| (n.as_str(), *v)).collect();
        assert_eq!((ap["cl_qn_1"], ap["cl_q_1"], ap["cl_qn_2"], ap["cl_q_2"], ap["cl_q_7"]), (1e-15, 1e-15, 2e-15, 2e-15, 2e-15));
        // S falling from the set state moves nothing: Q and QN are held where S left them
        let side = s_q.side_state.clone();
        let fall = pincap_job("p".into(), &cell, "S", &side, InEdge::Fall, 1e-10, 1e-15, &corner, &lv, &arcs).unwrap();
        let reach: Vec<(String, Edge)> = fall.stop.unwrap().reach.into_iter().map(|(n, e, _)| (n, e)).collect();
        assert_eq!(reach, vec![("q_1".to_string(), Edge::Rise), ("qn_1".to_string(), Edge::Fall)]);
        let ap: BTreeMap<String, f64> = fall.alterparams.into_iter().collect();
        assert_eq!((ap["vr_s"], ap["vr_r"], ap["pw_s"], ap["pw_r"]), (1.8, 0.0, NO_PULSE, NO_PULSE));
        let rise = pincap_job("p".into(), &cell, "S", &side, InEdge::Rise, 1e-10, 1e-15, &corner, &lv, &arcs).unwrap();
        let ap: BTreeMap<String, f64> = rise.alterparams.into_iter().collect();
        assert_eq!((ap["vr_s"], ap["vr_r"]), (0.0, 1.8));
        // A pulse on R sets QN; the pulse source of S stays off
        let pulse = pulse_job("u".into(), &cell, "R", PulseRun::Width { width: 3e-10, t_pn: 1e-10 }, 1.5e-9, 5e-16, &corner, &lv, &arcs).unwrap();
        let ap: BTreeMap<String, f64> = pulse.alterparams.iter().cloned().collect();
        assert_eq!((ap["pw_r"], ap["pw_s"], ap["vr_s"], ap["v1_r"]), (3e-10, NO_PULSE, 1.8, 1.8));
        assert!(pulse.stop.is_none());
        assert!(pulse.measures.iter().any(|m| matches!(m, Measure::Reach { vec, required: false, .. } if vec == "qn_1")));
        assert!(pulse_job("u".into(), &cell, "R", PulseRun::Width { width: 0.0, t_pn: 1e-10 }, 1.5e-9, 5e-16, &corner, &lv, &arcs).is_err());
    }

    #[test]
    fn gate_decks_hold_no_latch_sources() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let h = kit_header();
        let models = crate::char::models_path("sky130hd", Path::new(&std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into()))).unwrap();
        let inv = inv_1();
        let (latch, _) = srnor();
        for tpl in ["arc.sp", "pincap.sp"] {
            let kind = tpl.trim_end_matches(".sp");
            let gate = fixture_circuit(root, tpl, kind, &models, &inv, "tt", 1.8, &h, COPIES).unwrap().lines.join("\n");
            assert!(gate.contains("vpin_a a 0 PWL(0 {v0_a} {t_edge+tw0}") && !gate.contains("vr_") && !gate.contains("vpulse"), "{tpl}");
            let sr = fixture_circuit(root, tpl, kind, &models, &latch, "tt", 1.8, &h, COPIES).unwrap().lines.join("\n");
            assert!(sr.contains("PWL(0 {vr_s} 2e-11 {vr_s} 4e-11 {v0_s} {t_edge+tw0}"), "{tpl}");
            assert_eq!(sr.contains("vpulse_s s_return 0 PWL(0 0 {t_edge+pw_s+tw0}"), tpl == "pincap.sp");
        }
    }

    #[test]
    fn devices_are_counted_from_the_netlists() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        assert_eq!(device_count(&root.join("cells/sky130_fd_sc_hd__inv_1.spice")).unwrap(), 2);
        assert_eq!(device_count(&root.join("cells/sky130_fd_sc_hd__inv_4.spice")).unwrap(), 8);
        assert_eq!(device_count(&root.join("cells/sky130_fd_sc_hd__nand2_2.spice")).unwrap(), 8);
        assert_eq!(device_count(&root.join("cells/fermata__nor2b_1.spice")).unwrap(), 8);
        assert!(device_count(&root.join("cells/nothere.spice")).is_err());
    }

    #[test]
    fn pin_cap_sign_is_checked() {
        assert!((pin_cap_from_charge(-1.8e-15, InEdge::Rise, 1.8).unwrap() - 1e-15).abs() < 1e-24);
        assert!((pin_cap_from_charge(1.8e-15, InEdge::Fall, 1.8).unwrap() - 1e-15).abs() < 1e-24);
        assert!(pin_cap_from_charge(1.8e-15, InEdge::Rise, 1.8).is_err());
        assert!(pin_cap_from_charge(-1.8e-15, InEdge::Fall, 1.8).is_err());
        // Half the swing: 0.9 fC over 0.9 V
        assert!((pin_cap_from_charge(-0.9e-15, InEdge::Rise, 0.9).unwrap() - 1e-15).abs() < 1e-24);
        for span in [0.0, -0.9, f64::NAN] {
            assert!(pin_cap_from_charge(-0.9e-15, InEdge::Rise, span).is_err(), "span {span}");
        }
        assert!(pin_cap_from_charge(f64::NAN, InEdge::Fall, 0.9).is_err());
    }

    fn kit_header() -> KitHeader {
        let root = std::path::PathBuf::from(std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into()));
        let p = crate::kit::kit_liberty_path("sky130hd", &root).unwrap();
        crate::kit::read_header(&std::fs::read_to_string(p).unwrap()).unwrap()
    }

    fn inv_1() -> Cell {
        let lib = crate::cells::load_library(Path::new(env!("CARGO_MANIFEST_DIR"))).unwrap();
        lib.cells.into_iter().find(|c| c.name == "sky130_fd_sc_hd__inv_1").unwrap()
    }

    fn corner() -> Corner {
        Corner { name: "tt_027C_1v80".into(), process: "tt".into(), vdd: 1.8, temp: 27.0 }
    }

    #[test]
    fn the_input_threshold_crossing_on_the_driver_waveform() {
        // The kit's ramp runs 0 to 100 % in slew / 0.6 (its values carry 8 decimals of a ns): at
        // 0.5 ns, 50 % is reached 0.41667 ns in.
        let h = kit_header();
        assert_eq!((h.input_threshold_pct_rise, h.input_threshold_pct_fall), (50.0, 50.0));
        for e in [InEdge::Rise, InEdge::Fall] {
            let t = threshold_time(&h, 0.5e-9, e).unwrap();
            assert!((t - 0.5e-9 / 0.6 / 2.0).abs() < 1e-16, "{}: {t:e}", e.name());
        }
        // Off the waveform's index_1: 0.2 ns gives a ramp of 0.33333 ns.
        let t = threshold_time(&h, 0.2e-9, InEdge::Rise).unwrap();
        assert!((t - 0.2e-9 / 0.6 / 2.0).abs() < 1e-16, "{t:e}");

        // At 30 % a rising input is 0.3 of its way, a falling one 0.7: the edges must not swap.
        let mut low = h.clone();
        low.input_threshold_pct_rise = 30.0;
        low.input_threshold_pct_fall = 30.0;
        let ramp = 0.5e-9 / 0.6;
        let rise = threshold_time(&low, 0.5e-9, InEdge::Rise).unwrap();
        let fall = threshold_time(&low, 0.5e-9, InEdge::Fall).unwrap();
        assert!((rise - 0.3 * ramp).abs() < 1e-16 && (fall - 0.7 * ramp).abs() < 1e-16, "{rise:e} {fall:e}");
        let lv = Levels { vdd: 1.8, h: &low };
        assert!((lv.input_span(Edge::Rise) - 0.54).abs() < 1e-12 && (lv.input_span(Edge::Fall) - 1.26).abs() < 1e-12);

        // A threshold on a rail, past it, or a waveform that never reaches it; just inside passes
        for pct in [0.0, 100.0, 120.0, f64::NAN] {
            let mut bad = h.clone();
            bad.input_threshold_pct_rise = pct;
            assert!(threshold_time(&bad, 0.5e-9, InEdge::Rise).is_err(), "{pct} %");
            assert!(threshold_time(&bad, 0.5e-9, InEdge::Fall).is_ok());
        }
        for pct in [0.1, 99.9] {
            let mut near = h.clone();
            near.input_threshold_pct_fall = pct;
            let t = threshold_time(&near, 0.5e-9, InEdge::Fall).unwrap();
            assert!((t - (1.0 - pct / 100.0) * ramp).abs() < 1e-16, "{pct} %: {t:e}");
        }
        let mut short = h.clone();
        short.driver_waveform.index_2 = vec![0.0, 0.2, 0.4];
        let e = threshold_time(&short, 0.5e-9, InEdge::Rise).unwrap_err();
        assert!(e.contains("outside its points"), "{e}");
        assert!(threshold_time(&h, 0.0, InEdge::Rise).is_err());
    }

    #[test]
    fn the_receiver_charge_ends_at_the_threshold_crossing() {
        let h = kit_header();
        let lv = Levels { vdd: 1.8, h: &h };
        let cell = inv_1();
        let arcs = crate::cells::arcs(&cell).unwrap();
        for (e, slew) in [(InEdge::Rise, 0.5e-9), (InEdge::Fall, 0.2e-9)] {
            let job = pincap_job("p".into(), &cell, "A", &BTreeMap::new(), e, slew, 7.27e-15, &corner(), &lv, &arcs).unwrap();
            let ends: BTreeMap<&str, (f64, Option<f64>)> = job
                .measures
                .iter()
                .filter_map(|m| match m {
                    Measure::Integral { name, vec, t0, t1 } => {
                        assert_eq!(vec, "i(vpin_a)");
                        Some((name.as_str(), (*t0, *t1)))
                    }
                    Measure::Reach { .. } => None,
                    _ => panic!("{m:?}"),
                })
                .collect();
            assert_eq!(ends.len(), 2);
            let crossing = EDGE_START + slew / 0.6 / 2.0;
            let (t0, t1) = ends["charge_threshold"];
            assert_eq!(t0, EDGE_START);
            assert!((t1.unwrap() - crossing).abs() < 1e-16, "{}: {:e} against {crossing:e}", e.name(), t1.unwrap());
            // The whole swing ends where the outputs settled, after the edge is over.
            assert_eq!(ends["charge"], (EDGE_START, None));
            let stop = job.stop.as_ref().unwrap();
            assert!(stop.after > t1.unwrap() && (stop.after - (EDGE_START + slew / 0.6)).abs() < 1e-16);
            assert!(job.alterparams.contains(&("cl_y_1".to_string(), 7.27e-15)));
        }
    }

    #[test]
    fn the_edge_crosses_at_each_moved_output_on_its_own_edge() {
        let h = kit_header();
        let lv = Levels { vdd: 1.8, h: &h };
        let cell = inv_1();
        let arcs = crate::cells::arcs(&cell).unwrap();
        // An inverter's output moves against its input, and is timed at the output threshold
        for (e, oe) in [(InEdge::Rise, Edge::Fall), (InEdge::Fall, Edge::Rise)] {
            assert_eq!(moved_outputs("A", &BTreeMap::new(), e, &arcs), vec![("y_1".to_string(), oe)]);
            let job = pincap_job("p".into(), &cell, "A", &BTreeMap::new(), e, 1.5e-9, 7.27e-15, &corner(), &lv, &arcs).unwrap();
            let cross: Vec<&Measure> = job.measures.iter().filter(|m| matches!(m, Measure::Reach { .. })).collect();
            assert_eq!(cross.len(), 1);
            match cross[0] {
                Measure::Reach { name, vec, edge, level, after, required } => {
                    assert_eq!((name.as_str(), vec.as_str(), *edge, *after, *required), ("cross_y_1", "y_1", oe, EDGE_START, true));
                    assert!((level - lv.output(oe)).abs() < 1e-12 && (level - 0.9).abs() < 1e-12);
                }
                m => panic!("{m:?}"),
            }
        }
        // A latch's asserting edge moves both outputs, its releasing edge none
        let (latch, latch_arcs) = srnor();
        let side = latch_arcs.iter().find(|a| a.related_pin == "S").unwrap().side_state.clone();
        let set = moved_outputs("S", &side, InEdge::Rise, &latch_arcs);
        assert_eq!(set.len(), 2, "{set:?}");
        assert!(set.contains(&("q_1".to_string(), Edge::Rise)) && set.contains(&("qn_1".to_string(), Edge::Fall)), "{set:?}");
        assert!(moved_outputs("S", &side, InEdge::Fall, &latch_arcs).is_empty());
        let job = pincap_job("p".into(), &latch, "S", &side, InEdge::Fall, 1.5e-9, 7.27e-15, &corner(), &lv, &latch_arcs).unwrap();
        assert!(!job.measures.iter().any(|m| matches!(m, Measure::Reach { .. })));
    }

    #[test]
    fn the_first_crossing_is_the_earliest_in_either_order() {
        let moved = vec![("q_1".to_string(), Edge::Rise), ("qn_1".to_string(), Edge::Fall)];
        for (q, qn) in [(3e-10, 2e-10), (2e-10, 3e-10)] {
            let v = BTreeMap::from([("cross_q_1".to_string(), q), ("cross_qn_1".to_string(), qn)]);
            assert_eq!(first_output_crossing(&v, &moved).unwrap(), Some(2e-10));
        }
        assert_eq!(first_output_crossing(&BTreeMap::new(), &[]).unwrap(), None);
        let missing = BTreeMap::from([("cross_q_1".to_string(), 3e-10)]);
        assert!(first_output_crossing(&missing, &moved).unwrap_err().contains("cross_qn_1"));
        let garbled = BTreeMap::from([("cross_q_1".to_string(), 3e-10), ("cross_qn_1".to_string(), f64::NAN)]);
        assert!(first_output_crossing(&garbled, &moved).is_err());
    }

    #[test]
    fn the_second_run_integrates_up_to_the_crossing() {
        let h = kit_header();
        let lv = Levels { vdd: 1.8, h: &h };
        let cell = inv_1();
        let arcs = crate::cells::arcs(&cell).unwrap();
        let job = pincap_job("p".into(), &cell, "A", &BTreeMap::new(), InEdge::Fall, 1.5e-9, 7.27e-15, &corner(), &lv, &arcs).unwrap();
        let second = pincap_charge_job(&job, 1.2e-9).unwrap();
        assert_eq!(second.id, "p/to_output");
        assert_eq!(second.measures, vec![Measure::Integral { name: "charge_output".into(), vec: "i(vpin_a)".into(), t0: EDGE_START, t1: Some(1.2e-9) }]);
        // The same circuit, edge and stop
        assert_eq!((&second.alterparams, &second.analysis, &second.stop), (&job.alterparams, &job.analysis, &job.stop));
        assert!(pincap_charge_job(&job, EDGE_START).is_err());
        assert!(pincap_charge_job(&job, f64::NAN).is_err());
        let mut other = job.clone();
        other.measures.retain(|m| m.name() != "charge");
        assert!(pincap_charge_job(&other, 1.2e-9).unwrap_err().contains("not a pin-capacitance job"));
    }

    #[test]
    fn the_swing_covered_by_a_time_on_the_driver_waveform() {
        // The kit's ramp runs 0 to 100 % in slew / 0.6
        let h = kit_header();
        let ramp = 0.5e-9 / 0.6;
        assert_eq!(swing_share_at(&h, 0.5e-9, -1e-12).unwrap(), 0.0);
        for share in [0.1, 0.25, 0.5, 0.9] {
            let s = swing_share_at(&h, 0.5e-9, share * ramp).unwrap();
            assert!((s - share).abs() < 1e-6, "{share}: {s}");
        }
        assert_eq!(swing_share_at(&h, 0.5e-9, 2.0 * ramp).unwrap(), 1.0);
        assert!(swing_share_at(&h, 0.5e-9, f64::NAN).is_err());
        assert!(swing_share_at(&h, 0.0, 1e-10).is_err());
    }

    #[test]
    fn the_charge_to_the_output_over_the_swing_covered_by_then() {
        // 1.5 fF with the input a quarter of the way at 1.8 V: 0.675 fC, drawn negative on a rise
        let h = kit_header();
        let lv = Levels { vdd: 1.8, h: &h };
        let ramp = 0.5e-9 / 0.6;
        let q = 1.5e-15 * 0.25 * 1.8;
        let c = pin_cap_to_output(q, InEdge::Fall, &lv, 0.5e-9, 0.25 * ramp).unwrap();
        assert!((c - 1.5e-15).abs() < 1e-20, "{c:e}");
        let c = pin_cap_to_output(-q, InEdge::Rise, &lv, 0.5e-9, 0.25 * ramp).unwrap();
        assert!((c - 1.5e-15).abs() < 1e-20, "{c:e}");
        // Divided by the whole swing, or by half of it, it is off by a factor of 4 or 2
        let c = pin_cap_to_output(q, InEdge::Fall, &lv, 0.5e-9, 0.5 * ramp).unwrap();
        assert!((c - 0.75e-15).abs() < 1e-20, "{c:e}");
        // Past the edge's end the whole swing
        let c = pin_cap_to_output(1.5e-15 * 1.8, InEdge::Fall, &lv, 0.5e-9, 3.0 * ramp).unwrap();
        assert!((c - 1.5e-15).abs() < 1e-20, "{c:e}");
        assert!(pin_cap_to_output(q, InEdge::Rise, &lv, 0.5e-9, 0.25 * ramp).is_err());
        assert!(pin_cap_to_output(q, InEdge::Fall, &lv, 0.5e-9, -1e-12).unwrap_err().contains("before the input moved"));
        assert!(pin_cap_to_output(f64::NAN, InEdge::Fall, &lv, 0.5e-9, 0.25 * ramp).is_err());
    }

    #[test]
    fn a_linear_capacitor_gives_the_same_capacitance_by_both_rules() {
        // 1.5 fF: 1.35 fC up to 50 % of 1.8 V, 2.7 fC over the swing; a rising edge draws a
        // negative integral.
        let h = kit_header();
        let lv = Levels { vdd: 1.8, h: &h };
        let values = |q_threshold: f64, q: f64| BTreeMap::from([("charge_threshold".to_string(), q_threshold), ("charge".to_string(), q)]);
        let (c, q) = pin_caps(&values(-1.35e-15, -2.7e-15), InEdge::Rise, &lv).unwrap();
        assert!((c - 1.5e-15).abs() < 1e-27 && (q - 1.5e-15).abs() < 1e-27, "{c:e} {q:e}");
        let (c, q) = pin_caps(&values(1.35e-15, 2.7e-15), InEdge::Fall, &lv).unwrap();
        assert!((c - 1.5e-15).abs() < 1e-27 && (q - 1.5e-15).abs() < 1e-27, "{c:e} {q:e}");
        // The charge to the end of the run taken for the threshold's: twice the capacitance
        let (c, _) = pin_caps(&values(-2.7e-15, -2.7e-15), InEdge::Rise, &lv).unwrap();
        assert!((c - 3.0e-15).abs() < 1e-27);
        // A swapped edge draws a charge of the wrong sign
        assert!(pin_caps(&values(-1.35e-15, -2.7e-15), InEdge::Fall, &lv).is_err());
        assert!(pin_caps(&values(1.35e-15, 2.7e-15), InEdge::Rise, &lv).is_err());
        // At 30 % the falling edge divides by 1.26 V, the rising one by 0.54 V.
        let mut low = h.clone();
        low.input_threshold_pct_rise = 30.0;
        low.input_threshold_pct_fall = 30.0;
        let lv30 = Levels { vdd: 1.8, h: &low };
        let (c, _) = pin_caps(&values(1.26 * 1.5e-15, 2.7e-15), InEdge::Fall, &lv30).unwrap();
        assert!((c - 1.5e-15).abs() < 1e-24, "{c:e}");
        let (c, _) = pin_caps(&values(-0.54 * 1.5e-15, -2.7e-15), InEdge::Rise, &lv30).unwrap();
        assert!((c - 1.5e-15).abs() < 1e-24, "{c:e}");
        // A missing or garbled charge
        let mut missing = values(-1.35e-15, -2.7e-15);
        missing.remove("charge_threshold");
        assert!(pin_caps(&missing, InEdge::Rise, &lv).unwrap_err().contains("charge_threshold"));
        let mut missing = values(-1.35e-15, -2.7e-15);
        missing.remove("charge");
        assert!(pin_caps(&missing, InEdge::Rise, &lv).is_err());
        assert!(pin_caps(&values(f64::NAN, -2.7e-15), InEdge::Rise, &lv).is_err());
    }

    #[test]
    fn the_spread_takes_the_least_and_largest_in_either_order() {
        let slews = [1e-11, 1e-10, 1e-9];
        let loads = [5e-16, 7e-15];
        let fill = |low_first: bool| {
            let mut m = PinPoints::new();
            for (j, &l) in loads.iter().enumerate() {
                for (i, &s) in slews.iter().enumerate() {
                    let k = (j * 3 + i) as f64;
                    let step = if low_first { k } else { 5.0 - k };
                    let rise = (2.0 + 0.1 * step) * 1e-15;
                    let fall = (1.5 + 0.2 * step) * 1e-15;
                    m.insert((pt(s, l), InEdge::Rise), PinPoint { to_threshold: rise - 0.1e-15, to_output: rise, over_swing: 2.5e-15 });
                    m.insert((pt(s, l), InEdge::Fall), PinPoint { to_threshold: fall, to_output: fall + 0.3e-15, over_swing: 2.5e-15 });
                }
            }
            m
        };
        for low_first in [true, false] {
            let sp = pin_spread(&slews, &loads, &fill(low_first)).unwrap();
            let close = |a: f64, b: f64| (a - b).abs() < 1e-24;
            assert!(close(sp.least_rise, 1.9e-15) && close(sp.largest_rise, 2.5e-15), "{sp:?}");
            assert!(close(sp.least_fall, 1.5e-15) && close(sp.largest_fall, 2.8e-15), "{sp:?}");
            assert!((sp.least_ratio - 0.6).abs() < 1e-12 && (sp.largest_ratio - 1.12).abs() < 1e-12, "{sp:?}");
            let first = if low_first { 2.0e-15 } else { 2.5e-15 };
            assert!(close(sp.rise[0][0], first) && close(sp.rise_to_threshold[0][0], first - 0.1e-15) && sp.rise.len() == 2 && sp.rise[1].len() == 3);
            assert!(close(sp.rise_over_swing[1][2], 2.5e-15));
        }
        // A missing point or a garbled value fails
        let mut m = fill(true);
        m.remove(&(pt(1e-9, 7e-15), InEdge::Fall));
        assert!(pin_spread(&slews, &loads, &m).unwrap_err().contains("in_fall"));
        for garble in [
            PinPoint { to_threshold: 2e-15, to_output: f64::NAN, over_swing: 2.5e-15 },
            PinPoint { to_threshold: -2e-15, to_output: 2e-15, over_swing: 2.5e-15 },
            PinPoint { to_threshold: 2e-15, to_output: 2e-15, over_swing: 0.0 },
        ] {
            let mut m = fill(true);
            m.insert((pt(1e-10, 5e-16), InEdge::Rise), garble);
            assert!(pin_spread(&slews, &loads, &m).unwrap_err().contains("is not a capacitance"), "{garble:?}");
        }
        assert!(pin_spread(&[], &loads, &fill(true)).is_err());
    }

    // inv_4 A at tt_027C_1v80 under a 1.5 ns edge, the spread's figures in fF from build/char of
    // the nine-corner make of 2026-12-23 12:02 UTC at commit 13d96b3: rising, up to the output
    // crossing 8.931 at 0.5 fF and 8.727 at 16.78 fF, up to the threshold 9.719 and 8.423; the
    // written rise_capacitance is the larger crossing figure, 8.931. Falling, 7.586 and 7.542 up to
    // the crossing, 6.636 and 6.622 up to the threshold: 7.586. The threshold's figures and the
    // fast slew's column do not count.
    #[test]
    fn the_written_figure_is_the_largest_crossing_figure_at_its_slew() {
        let slews = [1e-11, 1.5e-9];
        let f = 1e-15;
        let spread = |swap: bool| {
            let mut m = PinPoints::new();
            let rows = [(5e-16, (9.719, 8.931), (6.636, 7.586)), (16.78e-15, (8.423, 8.727), (6.622, 7.542))];
            for (j, (l, r, fl)) in rows.iter().enumerate() {
                let (l, r, fl) = if swap { (*l, rows[1 - j].1, rows[1 - j].2) } else { (*l, *r, *fl) };
                // the fast slew's figures lie above the slow one's and must not count
                m.insert((pt(slews[0], l), InEdge::Rise), PinPoint { to_threshold: 12.0 * f, to_output: 11.0 * f, over_swing: 8.23 * f });
                m.insert((pt(slews[0], l), InEdge::Fall), PinPoint { to_threshold: 12.0 * f, to_output: 11.0 * f, over_swing: 8.23 * f });
                m.insert((pt(slews[1], l), InEdge::Rise), PinPoint { to_threshold: r.0 * f, to_output: r.1 * f, over_swing: 8.23 * f });
                m.insert((pt(slews[1], l), InEdge::Fall), PinPoint { to_threshold: fl.0 * f, to_output: fl.1 * f, over_swing: 8.23 * f });
            }
            pin_spread(&slews, &[5e-16, 16.78e-15], &m).unwrap()
        };
        // The larger crossing figure, whichever load holds it
        for swap in [false, true] {
            let sp = spread(swap);
            assert!((written_pin_cap(&sp, 1.5e-9, InEdge::Rise).unwrap() / f - 8.931).abs() < 1e-9);
            assert!((written_pin_cap(&sp, 1.5e-9, InEdge::Fall).unwrap() / f - 7.586).abs() < 1e-9);
            assert!((written_pin_cap(&sp, 1e-11, InEdge::Rise).unwrap() / f - 11.0).abs() < 1e-9);
        }
        // A threshold figure above every crossing figure does not count; a crossing figure just
        // above the other load's does
        let mut sp = spread(false);
        sp.rise_to_threshold[1][1] = 20.0 * f;
        assert!((written_pin_cap(&sp, 1.5e-9, InEdge::Rise).unwrap() / f - 8.931).abs() < 1e-9);
        sp.rise[1][1] = 8.932 * f;
        assert!((written_pin_cap(&sp, 1.5e-9, InEdge::Rise).unwrap() / f - 8.932).abs() < 1e-9);
        // A slew off the spread, a short row or a garbled figure fails
        assert!(written_pin_cap(&sp, 1e-9, InEdge::Rise).unwrap_err().contains("not in the spread"));
        let mut short = spread(false);
        short.fall[0].pop();
        assert!(written_pin_cap(&short, 1.5e-9, InEdge::Fall).unwrap_err().contains("has no slew"));
        let mut garbled = spread(false);
        garbled.fall[0][1] = f64::NAN;
        assert!(written_pin_cap(&garbled, 1.5e-9, InEdge::Fall).unwrap_err().contains("not a capacitance"));
        let mut negative = spread(false);
        negative.rise[1][1] = -1.0 * f;
        assert!(written_pin_cap(&negative, 1.5e-9, InEdge::Rise).unwrap_err().contains("not a capacitance"));
    }
}
