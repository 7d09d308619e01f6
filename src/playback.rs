//! Model playback: the transistor cell and its current-source model side by side in one transient
//! (decks/playback.sp), each on its own copy of the input sources and its own load, at slew and load
//! points drawn off the index grid. Every point's delay and transition of the model are held to the
//! arc limit against the transistor cell's, and the worst share of that bound over a (cell, corner)
//! is its playback figure.

use crate::cells::{ArcSpec, Cell};
use crate::corners::{Corner, Limits};
use crate::deck;
use crate::kit::KitHeader;
use crate::measure::Edge;
use crate::ngspice::job::{Job, Stop, TEMP_NODE};
use crate::ngspice::pool::Circuit;
use crate::nldm::{self, num, InEdge, Levels, EDGE_START, SETTLE_LIMIT, TMAX_FLOOR};
use std::collections::BTreeMap;
use std::path::Path;

/// Points drawn for each arc and input edge
pub const POINTS_PER_EDGE: usize = 4;
/// Points drawn for each case of two inputs switching
pub const POINTS_PER_BOTH: usize = 2;
/// Every draw starts from this seed mixed with the name of its case, so that adding a cell or an
/// arc moves no other point.
pub const SEED: u64 = 0x0f3a_2c81_5d94_b6e7;
/// A draw closer than this share of the axis' span (in log) to a grid line is drawn again.
pub const GRID_CLEARANCE: f64 = 0.02;
/// Draws allowed for one point
pub const MAX_DRAWS: usize = 1000;
/// The model's subcircuit carries the cell's name with this suffix in the playback deck, because
/// both are included in one circuit.
pub const MODEL_SUFFIX: &str = "__csm";

pub fn model_name(cell: &str) -> String {
    format!("{cell}{MODEL_SUFFIX}")
}

// Seeded draws

struct SplitMix(u64);

impl SplitMix {
    fn next(&mut self) -> u64 {
        self.0 = self.0.wrapping_add(0x9e37_79b9_7f4a_7c15);
        let mut z = self.0;
        z = (z ^ (z >> 30)).wrapping_mul(0xbf58_476d_1ce4_e5b9);
        z = (z ^ (z >> 27)).wrapping_mul(0x94d0_49bb_1331_11eb);
        z ^ (z >> 31)
    }

    /// Uniform in [0, 1)
    fn unit(&mut self) -> f64 {
        (self.next() >> 11) as f64 / (1u64 << 53) as f64
    }
}

fn fnv1a(text: &str) -> u64 {
    let mut h: u64 = 0xcbf2_9ce4_8422_2325;
    for b in text.bytes() {
        h ^= b as u64;
        h = h.wrapping_mul(0x0100_0000_01b3);
    }
    h
}

fn check_axis(name: &str, range: (f64, f64), lines: &[f64]) -> Result<(), String> {
    if !(range.0 > 0.0 && range.1 > range.0 && range.1.is_finite()) {
        return Err(format!("{name} range {:e} to {:e} is not positive and increasing", range.0, range.1));
    }
    if let Some(x) = lines.iter().find(|x| !(**x > 0.0 && x.is_finite())) {
        return Err(format!("{name} grid line {x:e} is not positive"));
    }
    Ok(())
}

fn clear_of(x: f64, range: (f64, f64), lines: &[f64]) -> bool {
    let gap = GRID_CLEARANCE * (range.1 / range.0).ln();
    lines.iter().all(|g| (x / g).ln().abs() >= gap)
}

/// `n` (slew, load) pairs for the case named `key`, log-uniform over the two ranges and clear of
/// every grid line of either axis. The same key always gives the same pairs.
pub fn draw(key: &str, n: usize, slew_range: (f64, f64), load_range: (f64, f64), slew_lines: &[f64], load_lines: &[f64]) -> Result<Vec<(f64, f64)>, String> {
    check_axis("slew", slew_range, slew_lines)?;
    check_axis("load", load_range, load_lines)?;
    let mut rng = SplitMix(SEED ^ fnv1a(key));
    let log_uniform = |rng: &mut SplitMix, r: (f64, f64)| r.0 * (r.1 / r.0).powf(rng.unit());
    let mut out = vec![];
    for k in 0..n {
        let mut found = None;
        for _ in 0..MAX_DRAWS {
            let s = log_uniform(&mut rng, slew_range);
            let l = log_uniform(&mut rng, load_range);
            if clear_of(s, slew_range, slew_lines) && clear_of(l, load_range, load_lines) {
                found = Some((s, l));
                break;
            }
        }
        out.push(found.ok_or_else(|| format!("{key}: point {k} found no slew and load clear of the grid in {MAX_DRAWS} draws"))?);
    }
    Ok(out)
}

// Cases and points

/// What moves in one playback run
#[derive(Debug, Clone, PartialEq)]
pub enum Stimulus {
    /// One input edge of an arc, the other inputs in its side state
    Arc { arc: ArcSpec, edge: InEdge },
    /// Both inputs of a two-input gate move the same way, the second half a slew after the first
    /// when `skewed`.
    Both { edge: InEdge, skewed: bool },
}

#[derive(Debug, Clone, PartialEq)]
pub struct Point {
    /// "A_rise", "AB_fall_skew"
    pub case: String,
    pub index: usize,
    pub stimulus: Stimulus,
    pub slew: f64,
    pub load: f64,
}

impl Point {
    pub fn id(&self, corner: &str, cell: &str) -> String {
        format!("{corner}/{cell}/playback/{}/p{}", self.case, self.index)
    }
}

fn edge_word(e: InEdge) -> &'static str {
    match e {
        InEdge::Rise => "rise",
        InEdge::Fall => "fall",
    }
}

/// The case name of an arc's edge: its pin and edge, then the output where the cell has more than
/// one, then the side state where the pin has more than one arc to that output.
pub fn arc_case(cell: &Cell, arcs: &[ArcSpec], arc: &ArcSpec, e: InEdge) -> String {
    let mut name = format!("{}_{}", arc.related_pin, edge_word(e));
    if cell.outputs().len() > 1 {
        name.push_str(&format!("_to_{}", arc.output));
    }
    if arcs.iter().filter(|a| a.related_pin == arc.related_pin && a.output == arc.output).count() > 1 {
        for (pin, level) in &arc.side_state {
            name.push_str(&format!("_{pin}{}", u8::from(*level)));
        }
    }
    name
}

/// The two inputs of a NOR2 or NAND2 gate (by its first stage), or None for any other cell.
pub fn two_input_gate(cell: &Cell) -> Option<(String, String)> {
    let inputs = cell.inputs();
    let kind = cell.stages.first().map(|s| s.as_str());
    if inputs.len() == 2 && cell.outputs().len() == 1 && matches!(kind, Some("nor2" | "nand2")) {
        Some((inputs[0].to_string(), inputs[1].to_string()))
    } else {
        None
    }
}

/// Playback points of a cell: POINTS_PER_EDGE for each arc and input edge, and for a NOR2 or NAND2
/// gate POINTS_PER_BOTH for each edge of both inputs together and skewed. Ranges are the kit grid's
/// first to last slew and load (s, F); the grid lines are every index value the tables hold.
pub fn points(cell: &Cell, arcs: &[ArcSpec], slew_range: (f64, f64), load_range: (f64, f64), slew_lines: &[f64], load_lines: &[f64]) -> Result<Vec<Point>, String> {
    let mut out = vec![];
    let mut add = |case: String, stimulus: Stimulus, n: usize| -> Result<(), String> {
        if out.iter().any(|p: &Point| p.case == case) {
            return Err(format!("{}: playback case {case} stands twice", cell.name));
        }
        let pairs = draw(&format!("{}/{case}", cell.name), n, slew_range, load_range, slew_lines, load_lines)?;
        for (index, (slew, load)) in pairs.into_iter().enumerate() {
            out.push(Point { case: case.clone(), index, stimulus: stimulus.clone(), slew, load });
        }
        Ok(())
    };
    for arc in arcs {
        for e in [InEdge::Rise, InEdge::Fall] {
            add(arc_case(cell, arcs, arc, e), Stimulus::Arc { arc: arc.clone(), edge: e }, POINTS_PER_EDGE)?;
        }
    }
    if let Some((a, b)) = two_input_gate(cell) {
        for e in [InEdge::Rise, InEdge::Fall] {
            for skewed in [false, true] {
                let case = format!("{a}{b}_{}{}", edge_word(e), if skewed { "_skew" } else { "" });
                add(case, Stimulus::Both { edge: e, skewed }, POINTS_PER_BOTH)?;
            }
        }
    }
    Ok(out)
}

// Deck and jobs

fn node(pin: &str, side: &str) -> String {
    format!("{}_{side}", pin.to_ascii_lowercase())
}

/// The filled deck of one cell at one corner; `csm` is the model file, build/csm/CORNER/CELL.sp,
/// whose subcircuit is named as model_name() gives.
pub fn deck(root: &Path, models: &Path, cell: &Cell, corner: &Corner, header: &KitHeader, csm: &Path) -> Result<String, String> {
    let t = deck::read_template(root, "playback.sp")?;
    let npts = header.driver_waveform.index_2.clone();
    let inputs = cell.inputs();
    let outputs = cell.outputs();
    let mut v = deck::cell_values(root, models, &cell.name, &cell.netlist, &corner.process, corner.vdd)?;
    v.single.insert("model", model_name(&cell.name));
    v.single.insert("corner", corner.name.clone());
    v.single.insert("csm", csm.display().to_string());
    v.single.insert("t_edge", num(EDGE_START));
    v.single.insert("edge_params", (0..npts.len()).map(|k| format!("tw{k}=0")).collect::<Vec<_>>().join(" "));
    v.blocks.insert(
        "input",
        inputs
            .iter()
            .map(|p| {
                let n = p.to_ascii_lowercase();
                let pwl = nldm::input_pwl(&npts, &n, &format!("td_{n}+"));
                [("pin", n), ("pwl", pwl)].into_iter().collect()
            })
            .collect(),
    );
    let ports = |side: &str| {
        let mut p: Vec<String> = inputs.iter().map(|i| node(i, side)).collect();
        p.extend(crate::cells::SUPPLY_PORTS.iter().map(|s| s.to_ascii_lowercase()));
        p.extend(outputs.iter().map(|o| node(o, side)));
        p.join(" ")
    };
    v.single.insert("ports_t", ports("t"));
    v.single.insert("ports_m", ports("m"));
    v.blocks.insert("load", outputs.iter().map(|o| [("pin", o.to_ascii_lowercase())].into_iter().collect()).collect());
    let mut saves = vec![];
    for side in ["t", "m"] {
        saves.extend(inputs.iter().chain(outputs.iter()).map(|p| node(p, side)));
    }
    saves.push(TEMP_NODE.to_string());
    v.single.insert("saves", saves.join(" "));
    deck::fill_blocks(&t, &v).map_err(|e| format!("decks/playback.sp: {e}"))
}

/// The playback circuit of one cell at one corner. The model file must exist, since the circuit's
/// key holds its content; `tables` is the workers' input folder, where its table files are found.
pub fn circuit(root: &Path, models: &Path, cell: &Cell, corner: &Corner, header: &KitHeader, csm: &Path, tables: Option<&Path>) -> Result<Circuit, String> {
    let text = deck(root, models, cell, corner, header, csm)?;
    Circuit::with_tables(&format!("{}/{}/playback", cell.name, corner.name), &text, root, tables)
}

/// Input levels by pin
type State = BTreeMap<String, bool>;

/// The input levels before a case's edges and after them
fn states(cell: &Cell, p: &Point) -> Result<(State, State), String> {
    let mut before = BTreeMap::new();
    let mut after = BTreeMap::new();
    match &p.stimulus {
        Stimulus::Arc { arc, edge } => {
            for pin in cell.inputs() {
                let (x, y) = if pin == arc.related_pin {
                    (*edge == InEdge::Fall, *edge == InEdge::Rise)
                } else {
                    let l = *arc.side_state.get(pin).ok_or_else(|| format!("{}: input {pin} has no side level for the arc from {}", cell.name, arc.related_pin))?;
                    (l, l)
                };
                before.insert(pin.to_string(), x);
                after.insert(pin.to_string(), y);
            }
        }
        Stimulus::Both { edge, .. } => {
            for pin in cell.inputs() {
                before.insert(pin.to_string(), *edge == InEdge::Fall);
                after.insert(pin.to_string(), *edge == InEdge::Rise);
            }
        }
    }
    Ok((before, after))
}

/// The input pins a case moves and its input edge, for an estimate of its output transition
pub fn moved_inputs(cell: &Cell, p: &Point) -> (Vec<String>, InEdge) {
    match &p.stimulus {
        Stimulus::Arc { arc, edge } => (vec![arc.related_pin.clone()], *edge),
        Stimulus::Both { edge, .. } => (cell.inputs().iter().map(|i| i.to_string()).collect(), *edge),
    }
}

/// The input a case's delay is measured from, and the output and its edge. With both inputs
/// moving, the delay runs from the first input where its edge alone decides the output (a NOR2's
/// rise, a NAND2's fall), and otherwise from the second, which releases the output.
pub fn measured_pins(cell: &Cell, p: &Point) -> Result<(String, String, Edge), String> {
    let (before, after) = states(cell, p)?;
    let (input, output) = match &p.stimulus {
        Stimulus::Arc { arc, .. } => (arc.related_pin.clone(), arc.output.clone()),
        Stimulus::Both { .. } => {
            let (a, b) = two_input_gate(cell).ok_or_else(|| format!("{}: two switching inputs on a cell that is no NOR2 or NAND2", cell.name))?;
            let y = cell.outputs()[0].to_string();
            let f = cell.functions.get(&y).ok_or_else(|| format!("{}: output {y} has no function", cell.name))?;
            let mut first_only = before.clone();
            first_only.insert(a.clone(), after[&a]);
            (if f.eval(&first_only)? == f.eval(&after)? { a } else { b }, y)
        }
    };
    let f = cell.functions.get(&output).ok_or_else(|| format!("{}: output {output} has no function", cell.name))?;
    let (y0, y1) = (f.eval(&before)?, f.eval(&after)?);
    if y0 == y1 {
        return Err(format!("{}: case {} does not move {output}", cell.name, p.case));
    }
    Ok((input, output, if y1 { Edge::Rise } else { Edge::Fall }))
}

fn in_edge(p: &Point) -> InEdge {
    match &p.stimulus {
        Stimulus::Arc { edge, .. } | Stimulus::Both { edge, .. } => *edge,
    }
}

/// One playback job: delay and transition of the transistor cell (delay_t, slew_t) and of the
/// model (delay_m, slew_m) at one point, at the largest time step `tmax`.
pub fn job(corner: &Corner, cell: &Cell, p: &Point, lv: &Levels, tmax: f64) -> Result<Job, String> {
    let id = p.id(&corner.name, &cell.name);
    let (mut ap, end) = nldm::edge_params(lv.h, p.slew).map_err(|e| format!("{id}: {e}"))?;
    let e = in_edge(p);
    let mut skew = 0.0;
    match &p.stimulus {
        Stimulus::Arc { arc, .. } => {
            ap.extend(nldm::input_params(cell, &arc.related_pin, e, &arc.side_state, None, corner.vdd)?);
            for pin in cell.inputs() {
                ap.push((format!("td_{}", pin.to_ascii_lowercase()), 0.0));
            }
        }
        Stimulus::Both { skewed, .. } => {
            let (a, b) = two_input_gate(cell).ok_or_else(|| format!("{id}: two switching inputs on a cell that is no NOR2 or NAND2"))?;
            let (v0, v1) = match e {
                InEdge::Rise => (0.0, corner.vdd),
                InEdge::Fall => (corner.vdd, 0.0),
            };
            if *skewed {
                skew = p.slew / 2.0;
            }
            for (pin, td) in [(a, 0.0), (b, skew)] {
                let n = pin.to_ascii_lowercase();
                ap.push((format!("v0_{n}"), v0));
                ap.push((format!("v1_{n}"), v1));
                ap.push((format!("td_{n}"), td));
            }
        }
    }
    for o in cell.outputs() {
        ap.push((format!("cl_{}", o.to_ascii_lowercase()), p.load));
    }

    let (input, output, oe) = measured_pins(cell, p)?;
    let ie = e.edge();
    let mut measures = vec![];
    let mut reach = vec![];
    for side in ["t", "m"] {
        let y = node(&output, side);
        measures.extend(lv.delay_and_slew(side, &node(&input, side), ie, &y, oe));
        reach.push((y, oe, lv.settled(oe)));
    }
    let stop_at = EDGE_START + skew + end + SETTLE_LIMIT;
    Ok(Job { trials: None,
        id,
        temp: corner.temp,
        alterparams: ap,
        alters: vec![],
        analysis: format!("tran {} {} 0 {}", num(TMAX_FLOOR), num(stop_at), num(tmax.max(TMAX_FLOOR))),
        stop: Some(Stop::on_reach(EDGE_START + skew + end, reach)),
        measures,
        sweeps: vec![],
    })
}

// Errors against the bound

/// The share of the arc bound, max(arc_error_pct of |transistor|, arc_error_ps), that the model's
/// error takes.
pub fn share(transistor: f64, model: f64, limits: &Limits) -> f64 {
    let bound = (limits.arc_error_pct / 100.0 * transistor.abs()).max(limits.arc_error_ps * 1e-12);
    (model - transistor).abs() / bound
}

/// One point's figures (s): transitions over slew_derate_from_library, as the tables hold them.
#[derive(Debug, Clone, PartialEq)]
pub struct PointResult {
    pub point: Point,
    pub delay_transistor: f64,
    pub delay_model: f64,
    pub transition_transistor: f64,
    pub transition_model: f64,
}

/// A point's figures from its job's measured values; a missing or non-finite value is an error.
pub fn point_result(p: &Point, id: &str, values: &BTreeMap<String, f64>, slew_derate: f64) -> Result<PointResult, String> {
    let get = |name: &str| -> Result<f64, String> {
        match values.get(name) {
            Some(x) if x.is_finite() => Ok(*x),
            Some(x) => Err(format!("{id}: measurement {name} is {x}")),
            None => Err(format!("{id}: measurement {name} is missing")),
        }
    };
    Ok(PointResult {
        point: p.clone(),
        delay_transistor: get("delay_t")?,
        delay_model: get("delay_m")?,
        transition_transistor: get("slew_t")? / slew_derate,
        transition_model: get("slew_m")? / slew_derate,
    })
}

/// The worst figure of a (cell, corner) and where it stands
#[derive(Debug, Clone, PartialEq)]
pub struct Worst {
    pub share: f64,
    pub case: String,
    pub index: usize,
    /// "delay" or "transition"
    pub figure: &'static str,
    pub slew: f64,
    pub load: f64,
    pub transistor: f64,
    pub model: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Summary {
    pub cell: String,
    pub corner: String,
    pub points: usize,
    pub worst: Worst,
    /// The worst of each figure alone
    pub worst_delay: Worst,
    pub worst_transition: Worst,
    pub passed: bool,
}

impl Worst {
    pub fn describe(&self) -> String {
        format!(
            "{} {:.3} of the bound at {}/p{}, slew {:.4e} s, load {:.4e} F: transistor {:.4e} s, model {:.4e} s",
            self.figure, self.share, self.case, self.index, self.slew, self.load, self.transistor, self.model
        )
    }
}

impl Summary {
    pub fn describe(&self) -> String {
        let w = &self.worst;
        format!(
            "{}/{}: {} playback points, worst {:.3} of the bound ({} at {}/p{}, slew {:.4e} s, load {:.4e} F: transistor {:.4e} s, model {:.4e} s){}",
            self.corner,
            self.cell,
            self.points,
            w.share,
            w.figure,
            w.case,
            w.index,
            w.slew,
            w.load,
            w.transistor,
            w.model,
            if self.passed { "" } else { ": fails" }
        )
    }
}

/// The playback figure of a cell at a corner from its jobs' values, keyed by job id. Every point
/// must have its result and every result its four measurements; the worst share over both figures
/// of every point passes at or below 1.
pub fn summarise(cell: &str, corner: &str, points: &[Point], results: &BTreeMap<String, BTreeMap<String, f64>>, slew_derate: f64, limits: &Limits) -> Result<Summary, String> {
    let mut worst: Option<Worst> = None;
    let mut by_figure: [Option<Worst>; 2] = [None, None];
    for p in points {
        let id = p.id(corner, cell);
        let values = results.get(&id).ok_or_else(|| format!("{id}: no result"))?;
        let r = point_result(p, &id, values, slew_derate)?;
        for (k, (figure, t, m)) in [("delay", r.delay_transistor, r.delay_model), ("transition", r.transition_transistor, r.transition_model)].into_iter().enumerate() {
            let s = share(t, m, limits);
            if !s.is_finite() {
                return Err(format!("{id}: the {figure} share is {s}"));
            }
            let here = Worst { share: s, case: p.case.clone(), index: p.index, figure, slew: p.slew, load: p.load, transistor: t, model: m };
            if by_figure[k].as_ref().is_none_or(|w| s > w.share) {
                by_figure[k] = Some(here.clone());
            }
            if worst.as_ref().is_none_or(|w| s > w.share) {
                worst = Some(here);
            }
        }
    }
    let worst = worst.ok_or_else(|| format!("{corner}/{cell}: no playback point"))?;
    let [Some(worst_delay), Some(worst_transition)] = by_figure else { return Err(format!("{corner}/{cell}: no playback point")) };
    Ok(Summary { cell: cell.to_string(), corner: corner.to_string(), points: points.len(), passed: worst.share <= 1.0, worst, worst_delay, worst_transition })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::ngspice::job::Measure;
    use crate::cells::Sense;
    use crate::char::Setup;
    use std::path::PathBuf;

    fn limits() -> Limits {
        Limits { arc_error_pct: 5.0, arc_error_ps: 2.0, reference_plain_pct: 25.0 }
    }

    /// A geometric grid of seven lines, 10 ps to 1.5 ns and 0.5 fF to 0.2 pF
    fn grid() -> (Vec<f64>, Vec<f64>) {
        let axis = |lo: f64, hi: f64| (0..7).map(|k| lo * (hi / lo).powf(k as f64 / 6.0)).collect::<Vec<f64>>();
        (axis(1e-11, 1.5e-9), axis(5e-16, 2e-13))
    }

    fn ends(v: &[f64]) -> (f64, f64) {
        (v[0], v[v.len() - 1])
    }

    fn setup() -> (PathBuf, Setup, Corner) {
        let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
        let su = Setup::read(&root).unwrap();
        let corner = su.limits.select(&["tt_027C_1v80".to_string()]).unwrap().remove(0);
        (root, su, corner)
    }

    #[test]
    fn draws_repeat_stay_inside_and_keep_off_the_grid() {
        let (s, l) = grid();
        let a = draw("inv/A_rise", 200, ends(&s), ends(&l), &s, &l).unwrap();
        assert_eq!(a, draw("inv/A_rise", 200, ends(&s), ends(&l), &s, &l).unwrap());
        assert_ne!(a, draw("inv/A_fall", 200, ends(&s), ends(&l), &s, &l).unwrap());
        let (gs, gl) = (GRID_CLEARANCE * (s[6] / s[0]).ln(), GRID_CLEARANCE * (l[6] / l[0]).ln());
        for (x, y) in &a {
            assert!(*x > s[0] && *x < s[6] && *y > l[0] && *y < l[6], "{x:e} {y:e}");
            assert!(s.iter().all(|g| (x / g).ln().abs() >= gs), "slew {x:e} on a grid line");
            assert!(l.iter().all(|g| (y / g).ln().abs() >= gl), "load {y:e} on a grid line");
        }

        // The first points of a longer draw are the shorter draw
        assert_eq!(a[..4], draw("inv/A_rise", 4, ends(&s), ends(&l), &s, &l).unwrap()[..]);
    }

    #[test]
    fn draws_are_log_uniform() {
        // Only the range ends as grid lines: eight equal bins in log over the clear span
        let r = (1e-11, 1e-9);
        let pairs = draw("uniformity", 4000, r, r, &[r.0, r.1], &[r.0, r.1]).unwrap();
        for axis in [0, 1] {
            let mut bins = [0usize; 8];
            for p in &pairs {
                let x = if axis == 0 { p.0 } else { p.1 };
                let u = ((x / r.0).ln() / (r.1 / r.0).ln() - GRID_CLEARANCE) / (1.0 - 2.0 * GRID_CLEARANCE);
                assert!((0.0..1.0).contains(&u), "{x:e}");
                bins[(u * 8.0) as usize] += 1;
            }
            // 500 expected a bin, standard deviation about 21
            assert!(bins.iter().all(|&b| (425..=575).contains(&b)), "axis {axis}: {bins:?}");
        }
    }

    #[test]
    fn a_garbled_range_or_a_grid_that_leaves_no_room_fails() {
        let (s, l) = grid();
        assert!(draw("k", 1, (1e-9, 1e-11), ends(&l), &s, &l).unwrap_err().contains("slew range"));
        assert!(draw("k", 1, ends(&s), (0.0, 1e-13), &s, &l).unwrap_err().contains("load range"));
        assert!(draw("k", 1, ends(&s), ends(&l), &[1e-11, f64::NAN], &l).unwrap_err().contains("grid line"));
        // Lines every 3 % of the span in log leave no gap of 4 %
        let dense: Vec<f64> = (0..=34).map(|k| 1e-11 * 100f64.powf(k as f64 / 34.0)).collect();
        assert!(draw("k", 1, (1e-11, 1e-9), ends(&l), &dense, &l).unwrap_err().contains("draws"));
    }

    #[test]
    fn inverter_and_nor2_points() {
        let (_, su, _) = setup();
        let (s, l) = grid();
        let inv = su.cell("sky130_fd_sc_hd__inv_1").unwrap();
        let arcs = crate::cells::arcs(inv).unwrap();
        let p = points(inv, &arcs, ends(&s), ends(&l), &s, &l).unwrap();
        assert_eq!(p.len(), 2 * POINTS_PER_EDGE);
        assert_eq!(p[0].id("tt_027C_1v80", &inv.name), "tt_027C_1v80/sky130_fd_sc_hd__inv_1/playback/A_rise/p0");
        assert_eq!(p.last().unwrap().case, "A_fall");

        let nor = su.cell("sky130_fd_sc_hd__nor2_1").unwrap();
        let arcs = crate::cells::arcs(nor).unwrap();
        let p = points(nor, &arcs, ends(&s), ends(&l), &s, &l).unwrap();
        assert_eq!(p.len(), 4 * POINTS_PER_EDGE + 4 * POINTS_PER_BOTH);
        let cases: std::collections::BTreeSet<&str> = p.iter().map(|x| x.case.as_str()).collect();
        for c in ["A_rise", "A_fall", "B_rise", "B_fall", "AB_rise", "AB_fall", "AB_rise_skew", "AB_fall_skew"] {
            assert!(cases.contains(c), "{c} missing from {cases:?}");
        }
        assert!(two_input_gate(inv).is_none());
    }

    #[test]
    fn two_switching_inputs_measure_from_the_deciding_input() {
        let (_, su, _) = setup();
        let both = |edge| Point { case: "AB".into(), index: 0, stimulus: Stimulus::Both { edge, skewed: true }, slew: 1e-10, load: 1e-15 };
        let nor = su.cell("sky130_fd_sc_hd__nor2_1").unwrap();
        assert_eq!(measured_pins(nor, &both(InEdge::Rise)).unwrap(), ("A".into(), "Y".into(), Edge::Fall));
        assert_eq!(measured_pins(nor, &both(InEdge::Fall)).unwrap(), ("B".into(), "Y".into(), Edge::Rise));
        let nand = su.cell("sky130_fd_sc_hd__nand2_2").unwrap();
        assert_eq!(measured_pins(nand, &both(InEdge::Rise)).unwrap(), ("B".into(), "Y".into(), Edge::Fall));
        assert_eq!(measured_pins(nand, &both(InEdge::Fall)).unwrap(), ("A".into(), "Y".into(), Edge::Rise));
        let inv = su.cell("sky130_fd_sc_hd__inv_1").unwrap();
        assert!(measured_pins(inv, &both(InEdge::Rise)).is_err());
    }

    fn check_deck(text: &str) {
        assert!(text.starts_with("* fermata-check playback fixture"), "{text}");
        assert!(!text.contains("{{") && !text.contains("}}") && !text.contains("*@"), "{text}");
    }

    #[test]
    fn inverter_deck_fills_and_its_jobs_name_its_nodes() {
        let (root, su, corner) = setup();
        let inv = su.cell("sky130_fd_sc_hd__inv_1").unwrap();
        let csm = Path::new("build/csm/tt_027C_1v80/sky130_fd_sc_hd__inv_1.sp");
        let text = deck(&root, &su.models, inv, &corner, &su.header, csm).unwrap();
        check_deck(&text);
        // The input follows the library's driver waveform, one breakpoint a share of the swing
        let shares = &su.header.driver_waveform.index_2;
        let pwl: Vec<String> = shares.iter().enumerate().map(|(k, x)| format!("{{t_edge+td_a+tw{k}}} {{v0_a+(v1_a-v0_a)*{x}}}")).collect();
        let source_t = format!("vpin_a_t a_t 0 PWL(0 {{v0_a}} {})", pwl.join(" "));
        let source_m = format!("vpin_a_m a_m 0 PWL(0 {{v0_a}} {})", pwl.join(" "));
        for line in [
            ".include \"build/csm/tt_027C_1v80/sky130_fd_sc_hd__inv_1.sp\"",
            "xt a_t vgnd vnb vpb vpwr y_t sky130_fd_sc_hd__inv_1",
            "xm a_m vgnd vnb vpb vpwr y_m sky130_fd_sc_hd__inv_1__csm",
            source_t.as_str(),
            source_m.as_str(),
            "cl_y_t y_t 0 {cl_y}",
            "cl_y_m y_m 0 {cl_y}",
            "bfermata_temp fermata_temp 0 V=temper",
            ".save a_t y_t a_m y_m fermata_temp",
        ] {
            assert!(text.lines().any(|l| l == line), "no line {line:?} in\n{text}");
        }

        let arcs = crate::cells::arcs(inv).unwrap();
        let (s, l) = grid();
        let lv = Levels { vdd: corner.vdd, h: &su.header };
        for p in points(inv, &arcs, ends(&s), ends(&l), &s, &l).unwrap() {
            let j = job(&corner, inv, &p, &lv, nldm::TMAX_FLOOR).unwrap();
            let params: BTreeMap<&str, f64> = j.alterparams.iter().map(|(n, v)| (n.as_str(), *v)).collect();
            for name in ["tw0", "tw1", "tw2", "v0_a", "v1_a", "td_a", "cl_y"] {
                assert!(text.contains(&format!("{{{name}}}")) || text.contains(&format!("+{name}}}")) || text.contains(&format!("{name}=")), "{name} is not in the deck");
                assert!(params.contains_key(name), "{}: no {name}", j.id);
            }
            assert_eq!(params["cl_y"], p.load);
            assert_eq!(params["v1_a"], if p.case == "A_rise" { corner.vdd } else { 0.0 });
            // The waveform's 20 to 80 % span is the point's slew
            let at = |share: f64| shares.iter().position(|x| (x - share).abs() < 1e-12).map(|k| params[format!("tw{k}").as_str()]).unwrap();
            assert!((at(0.8) - at(0.2) - p.slew).abs() < 1e-6 * p.slew, "{}", j.id);
            let names: Vec<&str> = j.measures.iter().map(|m| m.name()).collect();
            assert_eq!(names, ["delay_t", "slew_t", "delay_m", "slew_m"]);
            match &j.measures[2] {
                Measure::Delay { from, to, from_level, .. } => {
                    assert_eq!((from.as_str(), to.as_str()), ("a_m", "y_m"));
                    assert!((from_level - corner.vdd / 2.0).abs() < 1e-12);
                }
                m => panic!("{m:?}"),
            }
        }
    }

    #[test]
    fn nor2_deck_fills_and_a_skewed_job_delays_b_by_half_the_slew() {
        let (root, su, corner) = setup();
        let nor = su.cell("sky130_fd_sc_hd__nor2_1").unwrap();
        let text = deck(&root, &su.models, nor, &corner, &su.header, Path::new("build/csm/tt_027C_1v80/sky130_fd_sc_hd__nor2_1.sp")).unwrap();
        check_deck(&text);
        for line in ["xt a_t b_t vgnd vnb vpb vpwr y_t sky130_fd_sc_hd__nor2_1", "xm a_m b_m vgnd vnb vpb vpwr y_m sky130_fd_sc_hd__nor2_1__csm", ".param v0_b=0 v1_b=0 td_b=0"] {
            assert!(text.lines().any(|l| l == line), "no line {line:?} in\n{text}");
        }

        let arcs = crate::cells::arcs(nor).unwrap();
        let (s, l) = grid();
        let lv = Levels { vdd: corner.vdd, h: &su.header };
        let pts = points(nor, &arcs, ends(&s), ends(&l), &s, &l).unwrap();
        let skewed = pts.iter().find(|p| p.case == "AB_fall_skew").unwrap();
        let j = job(&corner, nor, skewed, &lv, nldm::TMAX_FLOOR).unwrap();
        assert_eq!(j.id, "tt_027C_1v80/sky130_fd_sc_hd__nor2_1/playback/AB_fall_skew/p0");
        let params: BTreeMap<&str, f64> = j.alterparams.iter().map(|(n, v)| (n.as_str(), *v)).collect();
        assert_eq!((params["v0_a"], params["v1_a"], params["td_a"]), (corner.vdd, 0.0, 0.0));
        assert_eq!((params["v0_b"], params["v1_b"], params["td_b"]), (corner.vdd, 0.0, skewed.slew / 2.0));
        assert!(j.stop.as_ref().unwrap().after > EDGE_START + skewed.slew / 2.0);
        match &j.measures[0] {
            Measure::Delay { from, from_edge, to_edge, .. } => assert_eq!((from.as_str(), *from_edge, *to_edge), ("b_t", Edge::Fall, Edge::Rise)),
            m => panic!("{m:?}"),
        }

        // The arc from A holds B at 0 and starts B's source at 0
        let a_rise = pts.iter().find(|p| p.case == "A_rise").unwrap();
        let j = job(&corner, nor, a_rise, &lv, nldm::TMAX_FLOOR).unwrap();
        let params: BTreeMap<&str, f64> = j.alterparams.iter().map(|(n, v)| (n.as_str(), *v)).collect();
        assert_eq!((params["v0_b"], params["v1_b"], params["td_b"]), (0.0, 0.0, 0.0));
    }

    #[test]
    fn a_missing_csm_fails_the_circuit() {
        let (root, su, corner) = setup();
        let inv = su.cell("sky130_fd_sc_hd__inv_1").unwrap();
        assert!(circuit(&root, &su.models, inv, &corner, &su.header, Path::new("build/csm/nokit/none.sp"), None).is_err());
    }

    #[test]
    fn the_share_is_of_the_larger_bound_in_both_orders() {
        // 100 ps: 5 % is 5 ps; 20 ps: 2 ps is the larger
        assert!((share(100e-12, 104e-12, &limits()) - 0.8).abs() < 1e-9);
        assert!((share(104e-12, 100e-12, &limits()) - 4.0 / 5.2).abs() < 1e-9);
        assert!((share(20e-12, 21e-12, &limits()) - 0.5).abs() < 1e-9);
        assert!((share(21e-12, 20e-12, &limits()) - 0.5).abs() < 1e-9);
    }

    fn inv_points() -> Vec<Point> {
        let arc = ArcSpec { related_pin: "A".into(), output: "Y".into(), sense: Sense::NegativeUnate, side_state: BTreeMap::new(), input_rise_gives_output_rise: false, timing_type: crate::cells::TimingType::Combinational, latch: None };
        (0..3).map(|k| Point { case: "A_rise".into(), index: k, stimulus: Stimulus::Arc { arc: arc.clone(), edge: InEdge::Rise }, slew: 1e-10 * (k + 1) as f64, load: 1e-15 }).collect()
    }

    fn values(d: (f64, f64), s: (f64, f64)) -> BTreeMap<String, f64> {
        [("delay_t", d.0), ("delay_m", d.1), ("slew_t", s.0), ("slew_m", s.1)].into_iter().map(|(k, v)| (k.to_string(), v)).collect()
    }

    fn results(v: Vec<BTreeMap<String, f64>>) -> BTreeMap<String, BTreeMap<String, f64>> {
        inv_points().iter().zip(v).map(|(p, x)| (p.id("c", "inv"), x)).collect()
    }

    #[test]
    fn the_worst_point_is_named_whichever_order() {
        let pts = inv_points();
        let small = values((100e-12, 101e-12), (50e-12, 50e-12));
        let large = values((100e-12, 100e-12), (50e-12, 53e-12)); // 3 ps against 2.5 ps
        for (order, worst_at) in [([small.clone(), large.clone(), small.clone()], 1), ([large.clone(), small.clone(), small.clone()], 0), ([small.clone(), small.clone(), large.clone()], 2)] {
            let s = summarise("inv", "c", &pts, &results(order.to_vec()), 1.0, &limits()).unwrap();
            assert_eq!(s.worst.index, worst_at);
            assert_eq!(s.worst.figure, "transition");
            assert!((s.worst.share - 1.2).abs() < 1e-9 && !s.passed, "{}", s.describe());
            assert_eq!(s.points, 3);
        }
    }

    #[test]
    fn just_past_the_bound_fails_and_just_inside_passes() {
        let pts = inv_points();
        // 200 ps: the bound is 10 ps
        for (model, pass) in [(210.01e-12, false), (209.99e-12, true), (189.99e-12, false), (190.01e-12, true)] {
            let v = vec![values((200e-12, model), (50e-12, 50e-12)); 3];
            let s = summarise("inv", "c", &pts, &results(v), 1.0, &limits()).unwrap();
            assert_eq!(s.passed, pass, "model {model:e}: {}", s.describe());
            assert_eq!(s.worst.figure, "delay");
        }
        // The derate divides both transitions: 2 ps on 40 ps measured is 4 ps on 80 ps, inside 4 ps
        let v = vec![values((200e-12, 200e-12), (40e-12, 42e-12)); 3];
        let s = summarise("inv", "c", &pts, &results(v), 0.5, &limits()).unwrap();
        assert!((s.worst.share - 1.0).abs() < 1e-9 && s.passed);
    }

    #[test]
    fn a_missing_measure_or_point_fails() {
        let pts = inv_points();
        let mut v = vec![values((100e-12, 100e-12), (50e-12, 50e-12)); 3];
        v[1].remove("slew_m");
        assert!(summarise("inv", "c", &pts, &results(v.clone()), 1.0, &limits()).unwrap_err().contains("slew_m is missing"));
        v[1] = values((100e-12, f64::NAN), (50e-12, 50e-12));
        assert!(summarise("inv", "c", &pts, &results(v.clone()), 1.0, &limits()).unwrap_err().contains("delay_m is NaN"));
        let mut r = results(vec![values((100e-12, 100e-12), (50e-12, 50e-12)); 3]);
        r.remove(&pts[2].id("c", "inv"));
        assert!(summarise("inv", "c", &pts, &r, 1.0, &limits()).unwrap_err().contains("p2: no result"));
        assert!(summarise("inv", "c", &[], &BTreeMap::new(), 1.0, &limits()).unwrap_err().contains("no playback point"));
    }

    #[test]
    fn each_figure_keeps_its_own_worst_point() {
        let pts = inv_points();
        // Delay worst at p1, transition worst at p2, then the same with the points swapped
        for (d, t) in [(1, 2), (2, 1)] {
            let mut v = vec![values((100e-12, 100e-12), (50e-12, 50e-12)); 3];
            v[d] = values((100e-12, 103e-12), (50e-12, 50e-12));
            v[t] = values((100e-12, 100e-12), (50e-12, 51e-12));
            let sm = summarise("inv", "c", &pts, &results(v), 1.0, &limits()).unwrap();
            assert_eq!((sm.worst_delay.index, sm.worst_delay.figure), (d, "delay"));
            assert_eq!((sm.worst_transition.index, sm.worst_transition.figure), (t, "transition"));
            assert_eq!(sm.worst.index, d);
        }
    }
}
