//! The transistor-level latch study at every latch and corner, on decks/latch.sp. Each (latch,
//! corner) first finds its gate's V_m by the gate step's transfer search (the same jobs on the same
//! circuit), then runs its passes, the first two (2 and 1 ps) at once and each later one after
//! them, since at least two are needed to judge convergence: the nominal runs at
//! δ = ±200 ps, the bisection for δ0 from them, then the t_p points and the two edges of the
//! critical input timing at once. latch.rs decides what each result means and when to stop.

use super::gate::{idle_level, transfer_circuit, Kit, TransferSearch};
use super::{failure_text, Ctx, Step, Tagged};
use crate::cells::Cell;
use crate::charfile::{LatchHalving, LatchStudy};
use crate::corners::Corner;
use crate::deck;
use crate::latch::{self as study, Purpose, Request, RunKind};
use crate::ngspice::job::{Job, Measure, Sweep};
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
    let text = latch_deck(root, models, cell, corner, process, vdd, loads, None)?;
    Circuit::new(&format!("{}/{corner}/latch", cell.name), &text, root)
}

/// The model latch in decks/latch.sp, for trials in one transient: `netlist` (build/csm/CORNER/
/// LATCH.sp) holds `subckt`, whose state nodes below the latch's instance are `state_nodes`
/// ("q", "xq.stack0"). Its tables are named from `csm_root`; the kit's models are not loaded.
#[allow(clippy::too_many_arguments)]
pub fn model_latch_circuit(root: &Path, cell: &Cell, corner: &str, vdd: f64, netlist: &Path, subckt: &str, state_nodes: &[String], csm_root: &Path) -> Result<Circuit, String> {
    let model = ModelDeck { netlist, subckt, state_nodes };
    let text = latch_deck(root, Path::new(""), cell, corner, "", vdd, &[], Some(&model))?;
    // Without the kit a load takes a small part of a second.
    Ok(Circuit::with_tables(&format!("{}/{corner}/model_latch", cell.name), &text, root, Some(csm_root))?.loading_in(MODEL_LOAD_SECONDS))
}

/// The scheduling estimate of loading a model latch (core-seconds)
pub const MODEL_LOAD_SECONDS: f64 = 0.2;

/// The model latch's netlist, subcircuit and state nodes
struct ModelDeck<'a> {
    netlist: &'a Path,
    subckt: &'a str,
    state_nodes: &'a [String],
}

/// The trials' DC sources in decks/latch.sp: the edge times and the hold's end
pub const SET_SOURCE: &str = "vfermata_ts";
pub const RESET_SOURCE: &str = "vfermata_tr";
pub const HOLD_END_SOURCE: &str = "vfermata_hold_end";
/// The DC source of the time at which the inputs go back to active after a trial
pub const BACK_SOURCE: &str = "vfermata_tb";

/// The vector and hold source of each state node, in the deck's order
pub fn holds(state_nodes: &[String]) -> Vec<(String, String)> {
    state_nodes.iter().enumerate().map(|(i, n)| (format!("v({})", deck_node(n)), format!("vfermata_h{i}"))).collect()
}

/// A state node as the deck names it: inside the latch's instance x1 unless it is one of its nets
fn deck_node(node: &str) -> String {
    if node.contains('.') {
        format!("x1.{node}")
    } else {
        node.to_string()
    }
}

#[allow(clippy::too_many_arguments)]
fn latch_deck(root: &Path, models: &Path, cell: &Cell, corner: &str, process: &str, vdd: f64, loads: &[(&str, f64)], model: Option<&ModelDeck>) -> Result<String, String> {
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
    match model {
        None => {
            v.single.insert("t_s", "t_s".into());
            v.single.insert("t_r", "t_r".into());
            v.single.insert("back", String::new());
            v.blocks.insert("kit", vec![Default::default()]);
            v.blocks.insert("grid", vec![Default::default()]);
            v.blocks.insert("trials", vec![]);
            v.blocks.insert("hold", vec![]);
        }
        Some(m) => {
            if m.state_nodes.is_empty() {
                return Err(format!("{}: the model latch has no state nodes to hold", cell.name));
            }
            v.single.insert("t_s", "v(fermata_ts)".into());
            v.single.insert("t_r", "v(fermata_tr)".into());
            let edge = num(study::EDGE);
            v.single.insert("back", format!(" + ({idle} - {active}) * (time < v(fermata_tb) ? 0 : (time > v(fermata_tb) + {edge} ? 0 : 0.5 + 0.5 * cos({:?} * (time - v(fermata_tb)) / {edge})))", std::f64::consts::PI));
            v.single.insert("netlist", m.netlist.display().to_string());
            v.single.insert("cell", m.subckt.to_string());
            v.blocks.insert("kit", vec![]);
            // The first trial's grid; each later one's is set while the run is halted.
            v.single.insert("grid", study::grid_pwl_at(crate::ngspice::trials::GAP));
            v.blocks.insert("grid", vec![Default::default()]);
            v.blocks.insert("trials", vec![Default::default()]);
            let holds = m
                .state_nodes
                .iter()
                .enumerate()
                .map(|(i, node)| [("index", i.to_string()), ("node", deck_node(node)), ("conductance", num(crate::ngspice::trials::HOLD_CONDUCTANCE))].into_iter().collect())
                .collect();
            v.blocks.insert("hold", holds);
        }
    }
    deck::fill_blocks(&t, &v).map_err(|e| format!("decks/latch.sp: {e}"))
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
    Job { trials: None,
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

/// The job of one run at δ (s) with the largest step `tmax` (s), as latch::run_spec measures it
#[allow(clippy::too_many_arguments)]
pub fn run_job(id: &str, temp: f64, vdd: f64, n: &LatchNodes, v_m: f64, delta: f64, tmax: f64, kind: RunKind) -> Job {
    let (ts, tr) = study::release_times(delta);
    let (stop, measures) = study::run_spec(&n.q, &n.qn, n.nand, vdd, v_m, kind);
    Job { trials: None,
        id: id.to_string(),
        temp,
        alterparams: vec![("t_s".into(), ts), ("t_r".into(), tr)],
        alters: vec![],
        analysis: format!("tran {} {} 0 {}", num(tmax), num(study::end_time()), num(tmax)),
        stop: Some(stop),
        measures,
        sweeps: vec![],
       
    }
}

/// What a run is for: the transfer, the pole, or a run of pass h
#[derive(Debug, Clone, Copy)]
enum Dest {
    Transfer,
    Pole,
    /// A model latch's pass h, all its runs as trials in one transient
    Trials(usize),
    Run(usize, Purpose),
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
    /// The gate's transfer and the pole, for the transistor latch; a model latch takes V_m from
    /// the transistor latch's study and has no pole
    transfer: Option<Circuit>,
    pole: Option<Circuit>,
    search: TransferSearch,
    study: LatchStudy,
    /// Passes under way, and those done but not yet in the study, by index
    passes: std::collections::BTreeMap<usize, study::Pass>,
    done: std::collections::BTreeMap<usize, LatchHalving>,
    failure: Option<String>,
    pole_run: Result<Option<PoleRun>, String>,
    /// A model latch's study that stopped on what its runs gave (a bracket whose ends agree), which
    /// leaves the model latch out and is no failed run; and the transistor latch's δ0 beside it
    miss: Option<String>,
    transistor_delta0: Option<f64>,
    /// A model latch's holds (ngspice/trials.rs), and its jobs' seconds before their first time
    /// point and of their whole analyses, cached jobs as their entries give them
    holds: Vec<(String, String)>,
    setup_seconds: f64,
    job_seconds: f64,
}

pub struct LatchStudyStep<'a> {
    cells: &'a [&'a Cell],
    units: Vec<Unit>,
    /// Each tag's unit, what the run is for and its δ
    dest: Vec<(usize, Dest, f64)>,
    circuits: usize,
    /// "latch" or "model_latch", in job names and the run's statistics
    name: &'static str,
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
                    transfer: Some(transfer),
                    pole: Some(pole),
                    search: TransferSearch::new(vdd),
                    study: s,
                    passes: Default::default(),
                    done: Default::default(),
                    failure: None,
                    pole_run: Ok(None),
                    miss: None,
                    transistor_delta0: None,
                    holds: vec![],
                    setup_seconds: 0.0,
                    job_seconds: 0.0,
                });
            }
        }
        Ok(LatchStudyStep { cells: ctx.cells, units, dest: vec![], circuits: loaded.len(), name: "latch" })
    }

    /// The same study on model latches: each (cell index, corner, circuit from
    /// model_latch_circuit, the transistor latch's study), at V_m of that study
    pub fn for_models(cells: &'a [&'a Cell], models: Vec<(usize, Corner, Circuit, Vec<String>, &LatchStudy)>) -> Result<LatchStudyStep<'a>, String> {
        let mut units = vec![];
        for (ci, corner, latch, state_nodes, transistor) in models {
            let cell = cells[ci];
            let v_m = transistor.v_m.ok_or_else(|| format!("{} at {}: the transistor latch's study has no V_m", cell.name, corner.name))?;
            let study = LatchStudy { gate: transistor.gate.clone(), v_m: Some(v_m), ..Default::default() };
            units.push(Unit {
                cell: ci,
                nodes: LatchNodes::of(cell)?,
                search: TransferSearch::new(corner.vdd),
                corner,
                latch,
                transfer: None,
                pole: None,
                study,
                passes: Default::default(),
                done: Default::default(),
                failure: None,
                pole_run: Ok(None),
                miss: None,
                transistor_delta0: transistor.delta0,
                holds: holds(&state_nodes),
                setup_seconds: 0.0,
                job_seconds: 0.0,
            });
        }
        let circuits = units.len();
        Ok(LatchStudyStep { cells, units, dest: vec![], circuits, name: "model_latch" })
    }

    fn tag(&mut self, ui: usize, d: Dest, delta: f64) -> u64 {
        self.dest.push((ui, d, delta));
        (self.dest.len() - 1) as u64
    }

    fn transfer_job(&mut self, ui: usize) -> Tagged {
        let u = &self.units[ui];
        let id = format!("{}/{}/latch/transfer", u.corner.name, self.cells[u.cell].name);
        let job = u.search.job(&id, u.corner.temp);
        let pj = PoolJob { circuit: u.transfer.clone().expect("a transfer job of a transistor latch"), job, cost: 1.0 };
        (pj, self.tag(ui, Dest::Transfer, f64::NAN))
    }

    fn pole_job(&mut self, ui: usize, v_m: f64) -> Tagged {
        let u = &self.units[ui];
        let id = format!("{}/{}/latch/pole", u.corner.name, self.cells[u.cell].name);
        let pj = PoolJob { circuit: u.pole.clone().expect("a pole job of a transistor latch"), job: pole_job(&id, u.corner.temp, &u.nodes, v_m), cost: 1.0 };
        (pj, self.tag(ui, Dest::Pole, f64::NAN))
    }

    /// A model latch's requests of pass h as one job of trials, from the pass's state now; the job
    /// goes on with every later run of their group
    fn trials_job(&mut self, ui: usize, h: usize, requests: Vec<Request>) -> Tagged {
        let u = &self.units[ui];
        let state = u.passes[&h].clone();
        let tmax = state.tmax();
        let group = requests.first().map_or(0, |r| r.purpose.group());
        let plan = crate::ngspice::trials::Plan {
            program: crate::ngspice::trials::Program::Pass { state: Box::new(state), requests },
            q: u.nodes.q.clone(),
            qn: u.nodes.qn.clone(),
            nand: u.nodes.nand,
            vdd: u.corner.vdd,
            v_m: u.study.v_m.unwrap_or(f64::NAN),
            tmax,
            holds: u.holds.clone(),
            set_source: SET_SOURCE.into(),
            reset_source: RESET_SOURCE.into(),
            hold_end_source: HOLD_END_SOURCE.into(),
            back_source: BACK_SOURCE.into(),
        };
        let job = Job {
            id: format!("{}/{}/{}/h{h}/group{group}", u.corner.name, self.cells[u.cell].name, self.name),
            temp: u.corner.temp,
            alterparams: vec![],
            alters: vec![],
            // The trials end by halting, long before this.
            analysis: format!("tran {} {} 0 {}", num(tmax), num(TRIALS_END), num(tmax)),
            stop: None,
            measures: vec![],
            sweeps: vec![],
            trials: Some(plan),
        };
        // Scheduling only: twenty runs of about 10 ns at 60 us a point
        let cost = 20.0 * 1e-8 / tmax * 6e-5;
        let pj = PoolJob { circuit: u.latch.clone(), job, cost };
        (pj, self.tag(ui, Dest::Trials(h), f64::NAN))
    }

    /// Each model latch's (cell index, corner, seconds of its jobs before their first time point,
    /// seconds of its jobs), cached jobs as their entries give them
    pub fn setups(&self) -> Vec<(usize, String, f64, f64)> {
        self.units.iter().filter(|u| u.transfer.is_none()).map(|u| (u.cell, u.corner.name.clone(), u.setup_seconds, u.job_seconds)).collect()
    }

    fn run(&mut self, ui: usize, h: usize, r: Request) -> Tagged {
        let u = &self.units[ui];
        let tmax = u.passes[&h].tmax();
        let id = format!("{}/{}/{}/h{h}/{}/{:e}", u.corner.name, self.cells[u.cell].name, self.name, r.purpose.label(), r.delta);
        let job = run_job(&id, u.corner.temp, u.corner.vdd, &u.nodes, u.study.v_m.unwrap_or(f64::NAN), r.delta, tmax, r.purpose.kind());
        // Scheduling only: about 10 ns of simulated time at 60 us a point
        let cost = 1e-8 / tmax * 6e-5;
        let pj = PoolJob { circuit: u.latch.clone(), job, cost };
        (pj, self.tag(ui, Dest::Run(h, r.purpose), r.delta))
    }

    /// Pass h at its largest step: its first runs, or for a model latch the job of its trials
    fn start_pass(&mut self, ui: usize, h: usize) -> Vec<Tagged> {
        let pass = study::Pass::new(study::FIRST_TMAX / 2f64.powi(h as i32));
        let first = pass.first();
        self.units[ui].passes.insert(h, pass);
        if self.units[ui].transfer.is_none() {
            return vec![self.trials_job(ui, h, first)];
        }
        first.into_iter().map(|r| self.run(ui, h, r)).collect()
    }

    /// A model latch's job of trials back: its runs, each keyed by the job and its trial, are taken
    /// by the pass in the order they ran, which gives the same requests as in the job; the requests
    /// of other groups that they led to go out as jobs of their own. A pass that its own runs
    /// stopped is a miss.
    fn trials_done(&mut self, ui: usize, h: usize, result: &crate::ngspice::job::JobResult, key: &str) -> Vec<Tagged> {
        let u = &mut self.units[ui];
        u.setup_seconds += result.values.get("setup_seconds").copied().unwrap_or(f64::NAN);
        u.job_seconds += result.analysis_seconds;
        let record = result.record.clone().ok_or("no record").and_then(|r| serde_json::from_value::<crate::ngspice::trials::Record>(r).map_err(|_| "a record that does not parse"));
        let (runs, left) = match record {
            Ok(crate::ngspice::trials::Record::Pass { runs, left }) => (runs, left),
            Ok(crate::ngspice::trials::Record::Stopped(e)) => {
                u.miss.get_or_insert(stopped_pass(h, &e, u.transistor_delta0));
                return vec![];
            }
            _ => return self.fail(ui, format!("{}: the job of trials gave no pass", result.id)),
        };
        let Some(pass) = u.passes.get_mut(&h) else {
            return self.fail(ui, format!("{}: pass {h}, which is not under way", result.id));
        };
        for (purpose, mut run) in runs {
            run.key = format!("{key} {}", run.key);
            if let Err(e) = pass.take(purpose, run) {
                return self.fail(ui, format!("{}: the pass refused a run its job took: {e}", result.id));
            }
        }
        let done = pass.done();
        let mut groups: std::collections::BTreeMap<usize, Vec<Request>> = Default::default();
        for r in left {
            groups.entry(r.purpose.group()).or_default().push(r);
        }
        let mut jobs: Vec<Tagged> = groups.into_values().map(|requests| self.trials_job(ui, h, requests)).collect();
        if done {
            jobs.extend(self.end_pass(ui, h));
        }
        jobs
    }

    fn fail(&mut self, ui: usize, e: String) -> Vec<Tagged> {
        let u = &mut self.units[ui];
        if u.failure.is_none() {
            u.failure = Some(e);
        }
        vec![]
    }

    /// Once a pass is done: it joins the study with the others in order once no pass is under
    /// way, and the next pass starts or the study ends.
    fn end_pass(&mut self, ui: usize, h: usize) -> Vec<Tagged> {
        let u = &mut self.units[ui];
        let pass = u.passes.remove(&h).unwrap();
        match conclude_pass(&mut u.study, &mut u.done, u.passes.is_empty(), h, pass.finish()) {
            Some(next) => self.start_pass(ui, next),
            None => vec![],
        }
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
                failures.push(format!("{name}: {} study: {e}", self.name));
                u.study.failure = Some(e);
            } else if let Some(e) = u.miss {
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
        self.name
    }

    fn circuits(&self) -> usize {
        self.circuits
    }

    fn first_jobs(&mut self) -> Result<Vec<Tagged>, String> {
        let mut jobs = vec![];
        for ui in 0..self.units.len() {
            if self.units[ui].transfer.is_some() {
                jobs.push(self.transfer_job(ui));
            } else {
                jobs.extend(self.start_pass(ui, 0));
                jobs.extend(self.start_pass(ui, 1));
            }
        }
        Ok(jobs)
    }

    fn outcome(&mut self, tag: u64, out: &Outcome) -> Vec<Tagged> {
        let (ui, d, delta) = self.dest[tag as usize];
        if self.units[ui].failure.is_some() || self.units[ui].miss.is_some() {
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
        if let Dest::Trials(h) = d {
            return self.trials_done(ui, h, result, &key);
        }
        let Dest::Run(h, purpose) = d else { unreachable!() };
        let (vdd, nand) = (self.units[ui].corner.vdd, self.units[ui].nodes.nand);
        if !self.units[ui].passes.contains_key(&h) {
            return self.fail(ui, format!("{}: a run of pass {h}, which is not under way", result.id));
        }
        let run = match study::read_run(purpose.kind(), delta, nand, vdd, &result.values, &key) {
            Ok(r) => r,
            Err(e) => return self.fail(ui, format!("{}: {e}", result.id)),
        };
        let pass = self.units[ui].passes.get_mut(&h).unwrap();
        let more = match pass.take(purpose, run) {
            Ok(m) => m,
            Err(e) => return self.fail(ui, e),
        };
        let done = pass.done();
        let mut jobs: Vec<Tagged> = more.into_iter().map(|r| self.run(ui, h, r)).collect();
        if done {
            jobs.extend(self.end_pass(ui, h));
        }
        jobs
    }
}

/// Why a model latch's pass h stopped on its own runs; a first bracket whose ends agree names the
/// transistor latch's δ0, which the model latch's centre flip lies more than START_DELTA from
pub fn stopped_pass(h: usize, reason: &str, transistor_delta0: Option<f64>) -> String {
    match transistor_delta0 {
        Some(d0) if reason.contains("both ends of the bracket") => {
            format!("pass {h}: {reason}; its centre flip lies more than {:.1} ps from delta = 0, the transistor latch's at {:+.4} fs", study::START_DELTA * 1e12, d0 * 1e15)
        }
        _ => format!("pass {h}: {reason}"),
    }
}

/// The end of a model latch's transient of trials, which the trials end long before by halting (s)
pub const TRIALS_END: f64 = 1e-5;

/// A pass's halving joins the study: the halvings done wait in `done` until no pass is under way,
/// then join in order, and the study is concluded. The next pass's index where another halving is
/// due.
pub fn conclude_pass(s: &mut LatchStudy, done: &mut std::collections::BTreeMap<usize, LatchHalving>, none_under_way: bool, h: usize, halving: LatchHalving) -> Option<usize> {
    done.insert(h, halving);
    if !none_under_way {
        return None;
    }
    s.halvings.extend(std::mem::take(done).into_values());
    study::conclude(s);
    study::another_halving(s).then_some(s.halvings.len())
}

#[cfg(test)]
mod tests {
    use super::*;

    // A first bracket whose ends agree names the transistor latch's δ0; another stop is told as it
    // came
    #[test]
    fn a_stopped_pass_names_the_transistor_latch_delta0_where_its_bracket_failed() {
        let bracket = "bisection: both ends of the bracket [-1e-13, 1e-13] s resolve with Q high";
        assert_eq!(
            stopped_pass(1, bracket, Some(-2.7e-15)),
            format!("pass 1: {bracket}; its centre flip lies more than 0.1 ps from delta = 0, the transistor latch's at -2.7000 fs")
        );
        assert_eq!(stopped_pass(0, bracket, None), format!("pass 0: {bracket}"));
        assert_eq!(stopped_pass(2, "the nominal run at 2e-10 s did not resolve by the limit", Some(0.0)), "pass 2: the nominal run at 2e-10 s did not resolve by the limit");
    }
}
