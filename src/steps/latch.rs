//! The transistor-level latch study at every latch and corner, on decks/latch.sp. Each (latch,
//! corner) first finds its gate's V_m by the gate step's transfer search (the same jobs on the same
//! circuit), then runs its passes, the first two (2 and 1 ps) at once and each later one after
//! them, since at least two are needed to judge convergence: the nominal runs at
//! δ = ±200 ps, the bisection for δ0 from them, then the t_p points and the two edges of the
//! critical input timing at once. latch.rs decides what each result means and when to stop.

use super::gate::{idle_level, transfer_circuit, Kit, TransferSearch};
use super::{failure_text, Ctx, Step, Tagged};
use crate::cells::Cell;
use crate::charfile::{Flip, LatchHalving, LatchPoint, LatchRun, LatchStudy};
use crate::corners::Corner;
use crate::deck;
use crate::latch::{self as study, Bisection, EdgeSearch, RunKind};
use crate::measure::Edge;
use crate::ngspice::job::{Job, Measure, Stop, Sweep};
use crate::ngspice::pool::{Circuit, Outcome, PoolJob};
use crate::nldm::num;
use std::path::Path;

/// The nodes and levels of one latch in decks/latch.sp
#[derive(Debug, Clone)]
pub struct LatchNodes {
    pub set: String,
    pub reset: String,
    pub q: String,
    pub qn: String,
    /// Inputs active low and outputs that move by falling, as in a NAND latch
    pub nand: bool,
}

impl LatchNodes {
    pub fn of(cell: &Cell) -> Result<LatchNodes, String> {
        let g = cell.latch.as_ref().ok_or_else(|| format!("{}: not a latch", cell.name))?;
        if g.preset_high != g.clear_high {
            return Err(format!("{}: the set and reset inputs are active at different levels", cell.name));
        }
        Ok(LatchNodes { set: g.preset_pin.to_ascii_lowercase(), reset: g.clear_pin.to_ascii_lowercase(), q: g.q.to_ascii_lowercase(), qn: g.qn.to_ascii_lowercase(), nand: !g.preset_high })
    }
}

/// decks/latch.sp filled for one latch at one corner, with an optional load (F) on each output.
/// The corner's name is in the title, so that each corner is a circuit of its own and the pool
/// gives each corner's runs, which mostly follow one another, a worker of their own.
pub fn latch_circuit(root: &Path, models: &Path, cell: &Cell, corner: &str, process: &str, vdd: f64, loads: &[(&str, f64)]) -> Result<Circuit, String> {
    let (n, mut v) = latch_values(root, models, cell, corner, process, vdd)?;
    let t = deck::read_template(root, "latch.sp")?;
    let (active, idle) = if n.nand { (0.0, vdd) } else { (vdd, 0.0) };
    v.single.insert("active", format!("{active}"));
    v.single.insert("idle", format!("{idle}"));
    v.single.insert("release", num(study::RELEASE));
    v.single.insert("edge", num(study::EDGE));
    v.single.insert("pi", format!("{:?}", std::f64::consts::PI));
    v.single.insert("grid", study::grid_pwl());
    v.single.insert("grid_step", num(study::GRID_STEP));
    v.single.insert("grid_span", num(study::GRID_SPAN));
    let mut blocks = vec![];
    for (node, c) in loads {
        let node = node.to_ascii_lowercase();
        if node != n.q && node != n.qn {
            return Err(format!("{}: a load on {node}, which is no output", cell.name));
        }
        if !(*c > 0.0 && c.is_finite()) {
            return Err(format!("{}: a load of {c:e} F on {node}", cell.name));
        }
        blocks.push([("node", node), ("load", num(*c))].into_iter().collect());
    }
    v.blocks.insert("load", blocks);
    let text = deck::fill_blocks(&t, &v).map_err(|e| format!("decks/latch.sp: {e}"))?;
    Circuit::new(&format!("{}/{corner}/latch", cell.name), &text, root)
}

/// decks/pole.sp filled for one latch at one corner: the inputs released, both outputs started at
/// the gate's V_m, which each job sets
pub fn pole_circuit(root: &Path, models: &Path, cell: &Cell, corner: &str, process: &str, vdd: f64) -> Result<Circuit, String> {
    let (n, mut v) = latch_values(root, models, cell, corner, process, vdd)?;
    let t = deck::read_template(root, "pole.sp")?;
    v.single.insert("idle", format!("{}", if n.nand { vdd } else { 0.0 }));
    let text = deck::fill_blocks(&t, &v).map_err(|e| format!("decks/pole.sp: {e}"))?;
    Circuit::new(&format!("{}/{corner}/pole", cell.name), &text, root)
}

/// What both latch decks take: the cell and kit, the corner's name and the latch's nodes
fn latch_values<'v>(root: &Path, models: &Path, cell: &Cell, corner: &str, process: &str, vdd: f64) -> Result<(LatchNodes, deck::Values<'v>), String> {
    let n = LatchNodes::of(cell)?;
    let mut v = deck::cell_values(root, models, &cell.name, &cell.netlist, process, vdd)?;
    v.single.insert("corner", corner.to_string());
    v.single.insert("set", n.set.clone());
    v.single.insert("reset", n.reset.clone());
    v.single.insert("q", n.q.clone());
    v.single.insert("qn", n.qn.clone());
    let mut ports: Vec<String> = cell.inputs().iter().map(|x| x.to_ascii_lowercase()).collect();
    ports.extend(crate::cells::SUPPLY_PORTS.iter().map(|s| s.to_ascii_lowercase()));
    ports.extend(cell.outputs().iter().map(|x| x.to_ascii_lowercase()));
    v.single.insert("ports", ports.join(" "));
    Ok((n, v))
}

/// The operating point from V_m and the poles there. pz with a current input leaves the circuit
/// as it is, so its poles are the latch's own natural frequencies.
pub fn pole_job(id: &str, temp: f64, n: &LatchNodes, v_m: f64) -> Job {
    Job {
        id: id.to_string(),
        temp,
        alterparams: vec![("v_m".into(), v_m)],
        alters: vec![],
        analysis: "op".into(),
        stop: None,
        measures: vec![
            Measure::Last { name: "q_op".into(), vec: format!("v({})", n.q) },
            Measure::Last { name: "qn_op".into(), vec: format!("v({})", n.qn) },
            Measure::Poles { name: "pole".into() },
        ],
        sweeps: vec![Sweep { alters: vec![], analysis: format!("pz {} 0 {} 0 cur pol", n.q, n.qn) }],
    }
}

/// pz's operating point and poles from its job's result
fn read_pole(result: &crate::ngspice::job::JobResult, key: &str) -> Result<PoleRun, String> {
    let get = |n: &str| result.values.get(n).copied().filter(|v| v.is_finite()).ok_or_else(|| format!("{}: no value {n}", result.id));
    let (Some(re), Some(im)) = (result.vectors.get("pole_re"), result.vectors.get("pole_im")) else {
        return Err(format!("{}: no pole list in its result", result.id));
    };
    if re.len() != im.len() {
        return Err(format!("{}: {} real parts and {} imaginary parts", result.id, re.len(), im.len()));
    }
    Ok(PoleRun { v_q: get("q_op")?, v_qn: get("qn_op")?, poles: re.iter().copied().zip(im.iter().copied()).collect(), key: key.to_string() })
}

/// The job of one run at δ (s) with the largest step `tmax` (s). A Full run measures each output's
/// last entry into the region it moves to (90 % rising, 10 % falling for a NAND latch) and V_Q's
/// crossings of `v_m` with the hysteresis; the first input's crossing is the edge's own
/// (latch::first_input_crossing).
#[allow(clippy::too_many_arguments)]
pub fn run_job(id: &str, temp: f64, vdd: f64, n: &LatchNodes, v_m: f64, delta: f64, tmax: f64, kind: RunKind) -> Job {
    let (ts, tr) = study::release_times(delta);
    let (lo, hi) = ((1.0 - study::REGION_SHARE) * vdd, study::REGION_SHARE * vdd);
    let (q, qn) = (format!("v({})", n.q), format!("v({})", n.qn));
    let split = study::split(&q, &qn, n.nand, vdd, kind);
    let mut measures = vec![Measure::Last { name: "q_end".into(), vec: q.clone() }, Measure::Last { name: "qn_end".into(), vec: qn.clone() }];
    if kind == RunKind::Full {
        let (out_edge, out_level) = if n.nand { (Edge::Fall, lo) } else { (Edge::Rise, hi) };
        let h = study::HYSTERESIS_SHARE * vdd;
        measures.extend([
            Measure::LastReach { name: "q_in".into(), vec: q.clone(), edge: out_edge, level: out_level, after: study::RELEASE },
            Measure::LastReach { name: "qn_in".into(), vec: qn, edge: out_edge, level: out_level, after: study::RELEASE },
            Measure::Crossings { name: "crossings".into(), vec: q.clone(), level: v_m, hysteresis: h, after: study::RELEASE },
            Measure::RisingPeriod { name: "period".into(), vec: q, level: v_m, hysteresis: h, after: study::RELEASE },
        ]);
    }
    Job {
        id: id.to_string(),
        temp,
        alterparams: vec![("t_s".into(), ts), ("t_r".into(), tr)],
        alters: vec![],
        analysis: format!("tran {} {} 0 {}", num(tmax), num(study::end_time()), num(tmax)),
        stop: Some(Stop { after: 0.0, reach: vec![], split: Some(split), end_is_limit: true }),
        measures,
        sweeps: vec![],
    }
}

/// What a run is for, with its pass where it has one
#[derive(Debug, Clone, Copy)]
enum Dest {
    Transfer,
    Pole,
    Nominal(usize, usize),
    Start(usize),
    Bisect(usize),
    Point(usize, i8, i32),
    Flip(usize, usize),
    Cit(usize, usize, f64),
}

impl Dest {
    fn pass(&self) -> Option<usize> {
        match *self {
            Dest::Transfer | Dest::Pole => None,
            Dest::Nominal(h, _) | Dest::Start(h) | Dest::Bisect(h) | Dest::Point(h, _, _) | Dest::Flip(h, _) | Dest::Cit(h, _, _) => Some(h),
        }
    }
}

/// A bisection for another flip between two t_p points of one side
struct FlipSearch {
    side: i8,
    bisection: Bisection,
    runs: Vec<LatchRun>,
}

/// The pass at one largest timestep, while it runs
struct Pass {
    h: LatchHalving,
    bisection: Option<Bisection>,
    cit: [EdgeSearch; 2],
    cit_started: bool,
    cit_done: [bool; 2],
    points_due: usize,
    /// None until every point is in
    flips: Option<Vec<FlipSearch>>,
}

impl Pass {
    fn new(tmax: f64) -> Pass {
        Pass {
            h: LatchHalving { tmax, ..Default::default() },
            bisection: None,
            cit: [EdgeSearch::new(), EdgeSearch::new()],
            cit_started: false,
            cit_done: [false; 2],
            points_due: 0,
            flips: None,
        }
    }

    fn flips_done(&self) -> bool {
        self.flips.as_ref().is_some_and(|f| f.iter().all(|s| s.bisection.done()))
    }
}

/// pz's operating point and poles, as its job gave them
struct PoleRun {
    v_q: f64,
    v_qn: f64,
    poles: Vec<(f64, f64)>,
    key: String,
}

struct Unit {
    cell: usize,
    corner: Corner,
    nodes: LatchNodes,
    latch: Circuit,
    transfer: Circuit,
    pole: Circuit,
    search: TransferSearch,
    study: LatchStudy,
    /// Passes under way, and those done but not yet in the study, by index
    passes: std::collections::BTreeMap<usize, Pass>,
    done: std::collections::BTreeMap<usize, LatchHalving>,
    failure: Option<String>,
    pole_run: Result<Option<PoleRun>, String>,
}

pub struct LatchStudyStep<'a> {
    cells: &'a [&'a Cell],
    units: Vec<Unit>,
    /// Each tag's unit, what the run is for and its δ
    dest: Vec<(usize, Dest, f64)>,
    circuits: usize,
}

impl<'a> LatchStudyStep<'a> {
    /// A unit for every chosen latch at every corner
    pub fn new(ctx: &Ctx<'a>) -> Result<LatchStudyStep<'a>, String> {
        let su = ctx.setup;
        let mut units = vec![];
        let mut loaded = std::collections::BTreeSet::new();
        for (ci, cell) in ctx.cells.iter().enumerate() {
            let Some(g) = &cell.latch else { continue };
            let gate = su.cell(&g.gate)?;
            let nodes = LatchNodes::of(cell)?;
            for c in ctx.corners {
                let vdd = su.limits.process_vdd(&c.process)?;
                let idle = idle_level(ctx.root, gate, &su.lib, vdd)?;
                let kit = Kit::Models { path: &su.models, process: &c.process };
                let transfer = transfer_circuit(ctx.root, kit, gate, &gate.netlist, &c.process, vdd, idle)?;
                let latch = latch_circuit(ctx.root, &su.models, cell, &c.name, &c.process, vdd, &[])?;
                let pole = pole_circuit(ctx.root, &su.models, cell, &c.name, &c.process, vdd)?;
                for circuit in [&transfer, &latch, &pole] {
                    loaded.insert(circuit.sha.clone());
                }
                let s = LatchStudy { gate: gate.name.clone(), ..Default::default() };
                units.push(Unit {
                    cell: ci,
                    corner: c.clone(),
                    nodes: nodes.clone(),
                    latch,
                    transfer,
                    pole,
                    search: TransferSearch::new(vdd),
                    study: s,
                    passes: Default::default(),
                    done: Default::default(),
                    failure: None,
                    pole_run: Ok(None),
                });
            }
        }
        Ok(LatchStudyStep { cells: ctx.cells, units, dest: vec![], circuits: loaded.len() })
    }

    fn tag(&mut self, ui: usize, d: Dest, delta: f64) -> u64 {
        self.dest.push((ui, d, delta));
        (self.dest.len() - 1) as u64
    }

    fn transfer_job(&mut self, ui: usize) -> Tagged {
        let u = &self.units[ui];
        let id = format!("{}/{}/latch/transfer", u.corner.name, self.cells[u.cell].name);
        let job = u.search.job(&id, u.corner.temp);
        let pj = PoolJob { circuit: u.transfer.clone(), job, cost: 1.0 };
        (pj, self.tag(ui, Dest::Transfer, f64::NAN))
    }

    fn pole_job(&mut self, ui: usize, v_m: f64) -> Tagged {
        let u = &self.units[ui];
        let id = format!("{}/{}/latch/pole", u.corner.name, self.cells[u.cell].name);
        let pj = PoolJob { circuit: u.pole.clone(), job: pole_job(&id, u.corner.temp, &u.nodes, v_m), cost: 1.0 };
        (pj, self.tag(ui, Dest::Pole, f64::NAN))
    }

    fn run(&mut self, ui: usize, delta: f64, kind: RunKind, d: Dest) -> Tagged {
        let u = &self.units[ui];
        let h = d.pass().expect("a latch run belongs to a pass");
        let tmax = u.passes[&h].h.tmax;
        let what = match d {
            Dest::Nominal(..) => "nominal".to_string(),
            Dest::Start(_) => "start".to_string(),
            Dest::Bisect(_) => "bisect".to_string(),
            Dest::Point(_, s, k) => format!("point{}{k}", if s < 0 { "-" } else { "+" }),
            Dest::Flip(_, i) => format!("flip{i}"),
            Dest::Cit(_, s, _) => format!("cit{s}"),
            Dest::Transfer | Dest::Pole => unreachable!(),
        };
        let id = format!("{}/{}/latch/h{h}/{what}/{delta:e}", u.corner.name, self.cells[u.cell].name);
        let job = run_job(&id, u.corner.temp, u.corner.vdd, &u.nodes, u.study.v_m.unwrap_or(f64::NAN), delta, tmax, kind);
        // Scheduling only: about 10 ns of simulated time at 60 us a point
        let cost = 1e-8 / tmax * 6e-5;
        let pj = PoolJob { circuit: u.latch.clone(), job, cost };
        (pj, self.tag(ui, d, delta))
    }

    /// Pass h at its largest step: the nominal runs for t_pn and the bisection's first bracket
    fn start_pass(&mut self, ui: usize, h: usize) -> Vec<Tagged> {
        let tmax = study::FIRST_TMAX / 2f64.powi(h as i32);
        self.units[ui].passes.insert(h, Pass::new(tmax));
        vec![
            self.run(ui, -study::NOMINAL_DELTA, RunKind::Full, Dest::Nominal(h, 0)),
            self.run(ui, study::NOMINAL_DELTA, RunKind::Full, Dest::Nominal(h, 1)),
            self.run(ui, -study::START_DELTA, RunKind::Call, Dest::Start(h)),
            self.run(ui, study::START_DELTA, RunKind::Call, Dest::Start(h)),
        ]
    }

    fn fail(&mut self, ui: usize, e: String) -> Vec<Tagged> {
        let u = &mut self.units[ui];
        if u.failure.is_none() {
            u.failure = Some(e);
        }
        vec![]
    }

    /// After the bisection: the t_p points, and the edge searches once t_pn is in
    fn after_bisection(&mut self, ui: usize, h: usize) -> Vec<Tagged> {
        let p = self.units[ui].passes.get_mut(&h).unwrap();
        let b = p.bisection.as_ref().unwrap();
        let d0 = b.delta0();
        p.h.delta0 = Some(d0);
        p.h.bracket = Some(b.bracket());
        p.h.bisection_steps = b.steps;
        p.h.unresolved_at = b.unresolved_at;
        p.points_due = 2 * study::OFFSET_EXPONENTS.len();
        let mut jobs = vec![];
        for side in [-1i8, 1] {
            for k in study::OFFSET_EXPONENTS {
                jobs.push(self.run(ui, d0 + side as f64 * 10f64.powi(-k), RunKind::Full, Dest::Point(h, side, k)));
            }
        }
        jobs.extend(self.start_cit(ui, h));
        jobs
    }

    /// The first run of each edge search of the critical input timing, once δ0 and both t_pn are in
    fn start_cit(&mut self, ui: usize, h: usize) -> Vec<Tagged> {
        let p = self.units[ui].passes.get_mut(&h).unwrap();
        if p.cit_started || p.h.delta0.is_none() || p.h.t_pn.iter().any(|t| t.is_none()) {
            return vec![];
        }
        p.cit_started = true;
        let d0 = p.h.delta0.unwrap();
        let firsts = [p.cit[0].next(), p.cit[1].next()];
        let mut jobs = vec![];
        for (si, x) in firsts.iter().enumerate() {
            let x = x.expect("a new edge search has a first offset");
            let sign = if si == 0 { -1.0 } else { 1.0 };
            jobs.push(self.run(ui, d0 + sign * x, RunKind::Full, Dest::Cit(h, si, x)));
        }
        jobs
    }

    /// Once every point is in: a bisection for each other flip among them
    fn start_flips(&mut self, ui: usize, h: usize) -> Vec<Tagged> {
        let p = self.units[ui].passes.get_mut(&h).unwrap();
        let brackets = match study::flip_brackets(&p.h) {
            Ok(b) => b,
            Err(e) => return self.fail(ui, e),
        };
        let mut searches = vec![];
        for (side, inner, outer) in brackets {
            let goal = study::BISECT_WIDTH.max(study::FLIP_SHARE * (outer.delta - inner.delta).abs());
            match Bisection::to_width(&inner, &outer, goal) {
                Ok(b) => searches.push(FlipSearch { side, bisection: b, runs: vec![] }),
                Err(e) => return self.fail(ui, format!("another flip: {e}")),
            }
        }
        let mids: Vec<(usize, f64)> = searches.iter().enumerate().filter_map(|(i, f)| Some((i, f.bisection.next()?))).collect();
        p.flips = Some(searches);
        let mut jobs: Vec<Tagged> = mids.into_iter().map(|(i, m)| self.run(ui, m, RunKind::Call, Dest::Flip(h, i))).collect();
        jobs.extend(self.maybe_end_pass(ui, h));
        jobs
    }

    /// Once a pass's points, flips and both edges are in: the points that leave its fit for other
    /// flips and its own τ_m. Once no pass is under way: the passes done join the study in order,
    /// and the next pass starts or the study ends.
    fn maybe_end_pass(&mut self, ui: usize, h: usize) -> Vec<Tagged> {
        let p = &self.units[ui].passes[&h];
        if p.points_due > 0 || !p.flips_done() || !p.cit_done.iter().all(|d| *d) {
            return vec![];
        }
        let u = &mut self.units[ui];
        let mut pass = u.passes.remove(&h).unwrap();
        pass.h.cit_edges = [Some(pass.cit[0].edge()), Some(pass.cit[1].edge())];
        pass.h.points.sort_by_key(|q| (q.side, q.exponent));
        pass.h.flips = pass
            .flips
            .take()
            .unwrap_or_default()
            .into_iter()
            .map(|f| Flip { side: f.side, delta: f.bisection.delta0(), bracket: f.bisection.bracket(), steps: f.bisection.steps, runs: f.runs })
            .collect();
        pass.h.flips.sort_by(|a, b| a.delta.total_cmp(&b.delta));
        let deltas: Vec<f64> = pass.h.flips.iter().map(|f| f.delta).collect();
        pass.h.flip_left_out = study::flip_left_out(&pass.h, &deltas);
        let out = pass.h.flip_left_out.clone();
        pass.h.tau_m = study::fit_sides(&pass.h, &|side, k| !out.iter().any(|l| l.side == side && l.exponent == k)).ok().map(|f| 0.5 * (f[0].0 + f[1].0));
        u.done.insert(h, pass.h);
        if !u.passes.is_empty() {
            return vec![];
        }
        let done = std::mem::take(&mut u.done);
        u.study.halvings.extend(done.into_values());
        study::conclude(&mut u.study);
        if study::another_halving(&u.study) {
            let next = u.study.halvings.len();
            return self.start_pass(ui, next);
        }
        vec![]
    }

    /// Each latch's study at each corner, with why it has no figures where it has none, and the
    /// failed runs and checks, as char reports failed jobs. A study whose τ_m misses the pole has
    /// that as its failure; a pole check that cannot judge fails.
    pub fn finish(self) -> (Vec<(usize, Corner, LatchStudy)>, Vec<String>) {
        let mut failures = vec![];
        let mut studies = vec![];
        for mut u in self.units {
            let name = format!("{} at {}", self.cells[u.cell].name, u.corner.name);
            if let Some(e) = u.failure {
                failures.push(format!("{name}: latch study: {e}"));
                u.study.failure = Some(e);
            } else if !u.passes.is_empty() {
                u.study.failure = Some("the study stopped in a pass".into());
            }
            match (&u.pole_run, u.study.v_m) {
                (Err(e), _) => failures.push(format!("{name}: latch pole: {e}")),
                (Ok(Some(r)), Some(v_m)) => {
                    let (pole, miss) = study::judge_pole(r.v_q, r.v_qn, &r.poles, v_m, u.study.oscillates, u.study.tau_m, &r.key);
                    if let Some(e) = &pole.failure {
                        failures.push(format!("{name}: latch pole: {e}"));
                    }
                    if let Some(m) = miss {
                        u.study.failure = Some(match u.study.failure.take() {
                            Some(f) => format!("{f}; {m}"),
                            None => m,
                        });
                    }
                    u.study.pole = Some(pole);
                }
                // No V_m, so no pole job ran: the study's own failure says why.
                (Ok(_), _) => {}
            }
            studies.push((u.cell, u.corner, u.study));
        }
        (studies, failures)
    }
}

impl Step for LatchStudyStep<'_> {
    fn name(&self) -> &'static str {
        "latch"
    }

    fn circuits(&self) -> usize {
        self.circuits
    }

    fn first_jobs(&mut self) -> Result<Vec<Tagged>, String> {
        Ok((0..self.units.len()).map(|ui| self.transfer_job(ui)).collect())
    }

    fn outcome(&mut self, tag: u64, out: &Outcome) -> Vec<Tagged> {
        let (ui, d, delta) = self.dest[tag as usize];
        if self.units[ui].failure.is_some() {
            return vec![];
        }
        let (result, key) = match out {
            // A failed pz is the pole check's, and the study goes on.
            Outcome::Failed(_) if matches!(d, Dest::Pole) => {
                self.units[ui].pole_run = Err(failure_text(out).unwrap_or_default());
                return vec![];
            }
            Outcome::Failed(_) => return self.fail(ui, failure_text(out).unwrap_or_default()),
            Outcome::Ok { result, key, cached } => {
                let u = &mut self.units[ui];
                if !cached {
                    u.study.runs += 1;
                    u.study.analysis_seconds += result.analysis_seconds;
                }
                u.study.cache_keys.push(key.clone());
                (result, key.clone())
            }
        };
        if let Dest::Transfer = d {
            let u = &mut self.units[ui];
            let (Some(v_in), Some(v_out)) = (result.vectors.get("v_in"), result.vectors.get("v_out")) else {
                return self.fail(ui, format!("{}: no v(in) or v(out) in its result", result.id));
            };
            return match u.search.take(v_in, v_out) {
                Ok(true) => {
                    let v_m = u.search.result.unwrap().v_m;
                    u.study.v_m = Some(v_m);
                    let mut jobs = vec![self.pole_job(ui, v_m)];
                    jobs.extend(self.start_pass(ui, 0));
                    jobs.extend(self.start_pass(ui, 1));
                    jobs
                }
                Ok(false) => vec![self.transfer_job(ui)],
                Err(e) => self.fail(ui, format!("{}: {e}", result.id)),
            };
        }
        if let Dest::Pole = d {
            self.units[ui].pole_run = read_pole(result, &key).map(Some);
            return vec![];
        }
        let (vdd, nand) = (self.units[ui].corner.vdd, self.units[ui].nodes.nand);
        let h = d.pass().unwrap();
        if !self.units[ui].passes.contains_key(&h) {
            return self.fail(ui, format!("{}: a run of pass {h}, which is not under way", result.id));
        }
        let kind = if matches!(d, Dest::Start(_) | Dest::Bisect(_) | Dest::Flip(..)) { RunKind::Call } else { RunKind::Full };
        let run = match study::read_run(kind, delta, nand, vdd, &result.values, &key) {
            Ok(r) => r,
            Err(e) => return self.fail(ui, format!("{}: {e}", result.id)),
        };
        let p = self.units[ui].passes.get_mut(&h).unwrap();
        match d {
            Dest::Transfer | Dest::Pole => unreachable!(),
            Dest::Nominal(_, si) => {
                if !run.resolved {
                    return self.fail(ui, format!("{}: the nominal run at {:e} s did not resolve by the limit", result.id, run.delta));
                }
                p.h.t_pn[si] = run.t_p;
                p.h.nominal.push(run);
                self.start_cit(ui, h)
            }
            Dest::Start(_) => {
                p.h.start.push(run);
                let [a, b] = p.h.start.as_slice() else { return vec![] };
                // Ends that agree mean that the latch's runs are not mirror images to 0.1 ps.
                match Bisection::new(a, b) {
                    Ok(bis) => {
                        let mid = bis.next();
                        p.bisection = Some(bis);
                        match mid {
                            Some(m) => vec![self.run(ui, m, RunKind::Call, Dest::Bisect(h))],
                            None => self.after_bisection(ui, h),
                        }
                    }
                    Err(e) => self.fail(ui, e),
                }
            }
            Dest::Bisect(_) => {
                let b = p.bisection.as_mut().unwrap();
                if let Err(e) = b.take(&run) {
                    return self.fail(ui, e);
                }
                let next = b.next();
                p.h.bisection_runs.push(run);
                match next {
                    Some(m) => vec![self.run(ui, m, RunKind::Call, Dest::Bisect(h))],
                    None => self.after_bisection(ui, h),
                }
            }
            Dest::Point(_, side, k) => {
                p.h.points.push(LatchPoint { side, exponent: k, run });
                p.points_due -= 1;
                if p.points_due > 0 {
                    return vec![];
                }
                self.start_flips(ui, h)
            }
            Dest::Flip(_, i) => {
                let f = &mut p.flips.as_mut().unwrap()[i];
                if let Err(e) = f.bisection.take(&run) {
                    return self.fail(ui, e);
                }
                f.runs.push(run);
                match f.bisection.next() {
                    Some(m) => vec![self.run(ui, m, RunKind::Call, Dest::Flip(h, i))],
                    None => self.maybe_end_pass(ui, h),
                }
            }
            Dest::Cit(_, si, x) => {
                let Some(t_pn) = p.h.t_pn[si] else { return self.fail(ui, "no t_pn".into()) };
                p.cit[si].take(x, if run.resolved { run.t_p } else { None }, t_pn);
                p.h.cit_runs.push(run);
                match p.cit[si].next() {
                    Some(x) => {
                        let d0 = p.h.delta0.unwrap();
                        let sign = if si == 0 { -1.0 } else { 1.0 };
                        vec![self.run(ui, d0 + sign * x, RunKind::Full, Dest::Cit(h, si, x))]
                    }
                    None => {
                        p.cit_done[si] = true;
                        self.maybe_end_pass(ui, h)
                    }
                }
            }
        }
    }
}
