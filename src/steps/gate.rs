//! The paper's gate parameters at every latch gate and corner. decks/transfer.sp gives V_m and G by
//! DC sweeps that close in on the fixed point round by round, until halving the step moves G by
//! less than 0.1 %; decks/step.sp gives RC and tau from one fall and one rise of the output. G from
//! the CSM's stage tables and the predictions follow once the extraction is in.

use super::{failure_text, Ctx, Step, Tagged};
use crate::cells::{Cell, SUPPLY_PORTS};
use crate::charfile::GateFigures;
use crate::corners::Corner;
use crate::csm::stages::StageKind;
use crate::deck;
use crate::gate;
use crate::measure::Edge;
use crate::ngspice::job::{Job, Measure, Sweep};
use crate::ngspice::pool::{Circuit, Outcome, Pool, PoolJob};
use crate::nldm::num;
use crate::steps::csm::CsmStep;
use std::path::Path;

/// The first sweep's step over the whole supply range (V)
pub const FIRST_STEP: f64 = 1e-3;
/// Each later round sweeps the last bracket and half its width either side in this many steps
pub const WINDOW_STEPS: usize = 40;
/// Halving the step must move G by less than this share
pub const GAIN_SETTLED: f64 = 1e-3;
pub const MAX_ROUNDS: u32 = 6;
/// The CSM's G against the transfer's (%)
pub const G_AGREEMENT_PCT: f64 = 1.5;

/// Output levels of the two-point construction, as shares of the swing
pub const LEVEL_28: f64 = 0.283;
pub const LEVEL_63: f64 = 0.632;
/// The input step: its edge, when it rises, how long each level is held, and the largest time step
pub const EDGE: f64 = 1e-12;
pub const RISE_AT: f64 = 20e-12;
pub const HOLD: f64 = 3e-9;
pub const STEP_TMAX: f64 = 1e-13;

/// The device models: the kit's through its .lib file and process section, or a header that
/// includes them (signoff's)
#[derive(Debug, Clone, Copy)]
pub enum Kit<'a> {
    Models { path: &'a Path, process: &'a str },
    Header(&'a Path),
}

impl Kit<'_> {
    /// A deck's `models` and `header` blocks: one of them written, the other empty
    pub fn fill(&self, v: &mut deck::Values) {
        match self {
            Kit::Models { path, process } => {
                v.blocks.insert("models", vec![[("models", path.display().to_string()), ("process", process.to_string())].into_iter().collect()]);
                v.blocks.insert("header", vec![]);
            }
            Kit::Header(h) => {
                v.blocks.insert("models", vec![]);
                v.blocks.insert("header", vec![[("header", h.display().to_string())].into_iter().collect()]);
            }
        }
    }
}

/// The level of a gate's other input that lets the feedback input control the output
pub fn idle_level(root: &Path, cell: &Cell, lib: &crate::cells::Library, vdd: f64) -> Result<f64, String> {
    let refs = crate::csm::stages::stage_refs(root, cell, lib)?;
    let first: &StageKind = &refs.first().ok_or_else(|| format!("{}: no stages", cell.name))?.kind;
    Ok(first.idle(vdd))
}

fn ports(cell: &Cell, feedback: &str, input: &str, output: &str) -> String {
    let mut p: Vec<String> = cell.inputs().iter().map(|i| if *i == feedback { input.to_string() } else { "idle".to_string() }).collect();
    p.extend(SUPPLY_PORTS.iter().map(|s| s.to_ascii_lowercase()));
    p.push(output.to_string());
    p.join(" ")
}

/// decks/transfer.sp or decks/step.sp for one gate: the gate driven on its feedback input, its
/// output on the feedback input of a second copy, whose output drives a third, as in the latch.
#[allow(clippy::too_many_arguments)]
pub fn circuit(root: &Path, template: &str, kit: Kit, cell: &Cell, netlist: &Path, process: &str, vdd: f64, idle: f64, extra: &[(&'static str, String)]) -> Result<Circuit, String> {
    let t = deck::read_template(root, template)?;
    let feedback = cell.feedback.as_deref().ok_or_else(|| format!("{}: not a latch's gate (no feedback input)", cell.name))?;
    // The models go in through a block of their own, so the shared value is dropped.
    let mut v = deck::cell_values(root, Path::new(""), &cell.name, netlist, process, vdd)?;
    v.single.remove("models");
    kit.fill(&mut v);
    v.single.insert("idle", format!("{idle:e}"));
    v.single.insert("gate_ports", ports(cell, feedback, "in", "out"));
    v.single.insert("load_ports", ports(cell, feedback, "out", "mid"));
    v.single.insert("next_ports", ports(cell, feedback, "mid", "end"));
    for (k, x) in extra {
        v.single.insert(k, x.clone());
    }
    let text = deck::fill_blocks(&t, &v).map_err(|e| format!("decks/{template}: {e}"))?;
    let name = template.trim_end_matches(".sp");
    Circuit::new(&format!("{}/{process}/{name}", cell.name), &text, root)
}

pub fn transfer_circuit(root: &Path, kit: Kit, cell: &Cell, netlist: &Path, process: &str, vdd: f64, idle: f64) -> Result<Circuit, String> {
    circuit(root, "transfer.sp", kit, cell, netlist, process, vdd, idle, &[])
}

/// The step fixture's input: low, rising at RISE_AT, falling HOLD later, low again for HOLD
pub fn step_circuit(root: &Path, kit: Kit, cell: &Cell, netlist: &Path, process: &str, vdd: f64, idle: f64) -> Result<Circuit, String> {
    let fall_at = RISE_AT + EDGE + HOLD;
    let pwl = [(0.0, 0.0), (RISE_AT, 0.0), (RISE_AT + EDGE, vdd), (fall_at, vdd), (fall_at + EDGE, 0.0)]
        .iter()
        .map(|(t, x)| format!("{} {}", num(*t), num(*x)))
        .collect::<Vec<_>>()
        .join(" ");
    circuit(root, "step.sp", kit, cell, netlist, process, vdd, idle, &[("pwl", pwl), ("edge", num(EDGE))])
}

/// G and V_m of decks/transfer.sp, round by round. Round 0 sweeps the whole supply range; each
/// later round sweeps the bracket that held V_m, widened by half its width either side, at a step
/// and at half that step, until the two give G within GAIN_SETTLED.
#[derive(Debug, Clone)]
pub struct TransferSearch {
    pub vdd: f64,
    pub round: u32,
    window: (f64, f64),
    /// (step, V_m, G) of every sweep so far
    pub history: Vec<(f64, f64, f64)>,
    pub result: Option<TransferGain>,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct TransferGain {
    pub v_m: f64,
    pub g: f64,
    pub step: f64,
    pub rounds: u32,
}

/// The bracket [v_k, v_k+1] of a sweep that holds `x`
fn bracket(v: &[f64], x: f64) -> Result<(f64, f64), String> {
    v.windows(2).find(|w| w[0] <= x && x <= w[1]).map(|w| (w[0], w[1])).ok_or_else(|| format!("V_m {x} V lies outside its own sweep"))
}

/// A job's joined vectors split into its sweeps, where the swept voltage starts again
pub fn split_sweeps(v_in: &[f64], v_out: &[f64]) -> Result<Vec<(Vec<f64>, Vec<f64>)>, String> {
    if v_in.len() != v_out.len() || v_in.is_empty() {
        return Err(format!("transfer: {} input and {} output values", v_in.len(), v_out.len()));
    }
    let mut out: Vec<(Vec<f64>, Vec<f64>)> = vec![(vec![], vec![])];
    for (k, (x, y)) in v_in.iter().zip(v_out).enumerate() {
        if k > 0 && *x <= v_in[k - 1] {
            out.push((vec![], vec![]));
        }
        let last = out.last_mut().unwrap();
        last.0.push(*x);
        last.1.push(*y);
    }
    Ok(out)
}

impl TransferSearch {
    pub fn new(vdd: f64) -> TransferSearch {
        TransferSearch { vdd, round: 0, window: (0.0, vdd), history: vec![], result: None }
    }

    fn step(&self) -> f64 {
        if self.round == 0 {
            FIRST_STEP
        } else {
            (self.window.1 - self.window.0) / WINDOW_STEPS as f64
        }
    }

    /// This round's DC sweeps of the source vin
    pub fn sweeps(&self) -> Vec<Sweep> {
        let (lo, _) = self.window;
        let h = self.step();
        let mut steps = vec![h];
        if self.round > 0 {
            steps.push(h / 2.0);
        }
        steps
            .iter()
            .map(|s| {
                let n = ((self.window.1 - lo) / s).round();
                Sweep { alters: vec![], analysis: format!("dc vin {:e} {:e} {:e}", lo, lo + n * s, s) }
            })
            .collect()
    }

    /// Takes this round's v(in) and v(out); true once G has settled, false where another round is
    /// needed. Past MAX_ROUNDS it fails.
    pub fn take(&mut self, v_in: &[f64], v_out: &[f64]) -> Result<bool, String> {
        let sweeps = split_sweeps(v_in, v_out)?;
        let want = if self.round == 0 { 1 } else { 2 };
        if sweeps.len() != want {
            return Err(format!("transfer round {}: {} sweeps, {want} expected", self.round, sweeps.len()));
        }
        let mut found = vec![];
        for (k, (x, y)) in sweeps.iter().enumerate() {
            let (vm, g) = gate::fixed_point_gain(x, y).map_err(|e| format!("transfer round {}: {e}", self.round))?;
            let h = self.step() / (1 << k) as f64;
            self.history.push((h, vm, g));
            found.push((vm, g, bracket(x, vm)?, h));
        }
        if self.round > 0 {
            let (g1, g2) = (found[0].1, found[1].1);
            if (g1 - g2).abs() < GAIN_SETTLED * g2.abs() {
                let (vm, g, _, h) = found[1];
                self.result = Some(TransferGain { v_m: vm, g, step: h, rounds: self.round + 1 });
                return Ok(true);
            }
        }
        if self.round + 1 >= MAX_ROUNDS {
            let seen: Vec<String> = self.history.iter().map(|(h, _, g)| format!("G {g:.5} at {h:.3e} V")).collect();
            return Err(format!("G did not settle within 0.1 % in {MAX_ROUNDS} rounds: {}", seen.join(", ")));
        }
        let (lo, hi) = found.last().unwrap().2;
        let w = hi - lo;
        self.window = (lo - 0.5 * w, hi + 0.5 * w);
        self.round += 1;
        Ok(false)
    }

    pub fn job(&self, id: &str, temp: f64) -> Job {
        Job { trials: None,
            id: format!("{id}/r{}", self.round),
            temp,
            alterparams: vec![],
            alters: vec![],
            analysis: "op".into(),
            stop: None,
            measures: vec![
                Measure::Vector { name: "v_in".into(), vec: "v(in)".into(), imaginary: false },
                Measure::Vector { name: "v_out".into(), vec: "v(out)".into(), imaginary: false },
            ],
            sweeps: self.sweeps(),
        }
    }
}

/// The whole search on one pool, a job a round, outside `char` (signoff's gain bench, the tests)
pub fn run_transfer(pool: &mut Pool, circuit: &Circuit, vdd: f64, id: &str, temp: f64) -> Result<TransferGain, String> {
    let mut search = TransferSearch::new(vdd);
    loop {
        let job = search.job(id, temp);
        let out = pool.run(vec![PoolJob { circuit: circuit.clone(), job, cost: 1.0 }]);
        let r = match out.first() {
            Some(Outcome::Ok { result, .. }) => result.clone(),
            Some(Outcome::Failed(f)) => return Err(format!("{}: {}\n    log: {}", f.id, f.error, f.log.join("\n         "))),
            None => return Err("the pool returned no outcome".into()),
        };
        let (Some(v_in), Some(v_out)) = (r.vectors.get("v_in"), r.vectors.get("v_out")) else {
            return Err(format!("{}: no v(in) or v(out)", r.id));
        };
        if search.take(v_in, v_out)? {
            return search.result.ok_or_else(|| "the search settled with no result".to_string());
        }
    }
}

/// The step job: the times from each input edge's 50 % crossing to 28.3 % and 63.2 % of the output
/// swing (rail to rail, as a CMOS gate with no DC load settles)
pub fn step_job(id: &str, temp: f64, vdd: f64) -> Job {
    let fall_at = RISE_AT + EDGE + HOLD;
    let end = fall_at + EDGE + HOLD;
    let delay = |name: &str, in_edge: Edge, out_edge: Edge, share: f64, after: f64| {
        let level = match out_edge {
            Edge::Rise => share * vdd,
            Edge::Fall => (1.0 - share) * vdd,
        };
        Measure::Delay { name: name.into(), from: "v(in)".into(), from_edge: in_edge, from_level: vdd / 2.0, to: "v(out)".into(), to_edge: out_edge, to_level: level, after }
    };
    let after_fall = fall_at - HOLD / 2.0;
    Job { trials: None,
        id: id.to_string(),
        temp,
        alterparams: vec![],
        alters: vec![],
        analysis: format!("tran {} {} 0 {}", num(STEP_TMAX), num(end), num(STEP_TMAX)),
        stop: None,
        measures: vec![
            delay("t28_fall", Edge::Rise, Edge::Fall, LEVEL_28, 0.0),
            delay("t63_fall", Edge::Rise, Edge::Fall, LEVEL_63, 0.0),
            delay("t28_rise", Edge::Fall, Edge::Rise, LEVEL_28, after_fall),
            delay("t63_rise", Edge::Fall, Edge::Rise, LEVEL_63, after_fall),
        ],
        sweeps: vec![],
    }
}

/// RC and tau of the step job's times, averaged over rise and fall. Each output edge must be done
/// within half the hold, so that the other input edge cannot have moved it.
pub fn step_figures(f: &mut GateFigures, values: &std::collections::BTreeMap<String, f64>) -> Result<(), String> {
    let get = |n: &str| values.get(n).copied().ok_or_else(|| format!("step: no {n}"));
    let (r28, r63, f28, f63) = (get("t28_rise")?, get("t63_rise")?, get("t28_fall")?, get("t63_fall")?);
    for (n, t) in [("t63_rise", r63), ("t63_fall", f63)] {
        if !(t < HOLD / 2.0) {
            return Err(format!("step: {n} is {t:e} s, not within half the hold ({:e} s)", HOLD / 2.0));
        }
    }
    let (rc_rise, tau_rise) = gate::fopdt(r28, r63).map_err(|e| format!("step, output rising: {e}"))?;
    let (rc_fall, tau_fall) = gate::fopdt(f28, f63).map_err(|e| format!("step, output falling: {e}"))?;
    f.t28_rise = Some(r28);
    f.t63_rise = Some(r63);
    f.t28_fall = Some(f28);
    f.t63_fall = Some(f63);
    f.rc = Some(0.5 * (rc_rise + rc_fall));
    f.tau = Some(0.5 * (tau_rise + tau_fall));
    Ok(())
}

/// The model's own fixed point is sought this far either side of the transfer's V_m
pub const CSM_BRACKET: f64 = 0.02;

/// G of the CSM at its chain's own fixed point, near the transfer's V_m, against the transfer's G,
/// then the predictions where the two agree. Fills `f` and returns why a figure is missing. With a
/// G in the thousands the chain's output at the transfer's V_m lands far from the fixed point, so
/// the model is taken at its own.
pub fn compare_and_predict(f: &mut GateFigures, chain: Result<Vec<crate::csm::grid::Grid>, String>) -> Result<(), String> {
    let (Some(vm), Some(g)) = (f.v_m, f.g_transfer) else {
        return Err("no transfer G".into());
    };
    let grids = chain.map_err(|e| format!("CSM G: {e}"))?;
    let refs: Vec<&crate::csm::grid::Grid> = grids.iter().collect();
    let (vm_csm, g_csm, stages) = gate::chain_fixed_point(&refs, vm - CSM_BRACKET, vm + CSM_BRACKET).map_err(|e| format!("CSM G: {e}"))?;
    f.v_m_csm = Some(vm_csm);
    let err = 100.0 * (g_csm - g).abs() / g.abs();
    f.g_csm = Some(g_csm);
    f.csm_stages = stages;
    f.g_error_pct = Some(err);
    f.g_agrees = Some(err <= G_AGREEMENT_PCT);
    if err > G_AGREEMENT_PCT {
        return Err(format!("G from the CSM's tables {g_csm:.5} misses the transfer's {g:.5} by {err:.3} % (at most {G_AGREEMENT_PCT} %)"));
    }
    let (Some(rc), Some(tau)) = (f.rc, f.tau) else {
        return Err("no RC and tau".into());
    };
    f.prediction = Some(gate::predict(g, rc, tau)?);
    Ok(())
}

struct Unit {
    cell: usize,
    corner: Corner,
    search: TransferSearch,
    figures: GateFigures,
    transfer: Circuit,
    step: Circuit,
    failures: Vec<String>,
}

enum Dest {
    Transfer(usize),
    Step(usize),
}

pub struct GateStep<'a> {
    cells: &'a [&'a Cell],
    units: Vec<Unit>,
    dest: Vec<Dest>,
    circuits: usize,
}

impl<'a> GateStep<'a> {
    /// A unit for every chosen cell that names a feedback input, at every corner
    pub fn new(ctx: &Ctx<'a>) -> Result<GateStep<'a>, String> {
        let su = ctx.setup;
        let mut units = vec![];
        let mut loaded = std::collections::BTreeSet::new();
        for (ci, cell) in ctx.cells.iter().enumerate() {
            let Some(feedback) = cell.feedback.clone() else { continue };
            for c in ctx.corners {
                let vdd = su.limits.process_vdd(&c.process)?;
                let idle = idle_level(ctx.root, cell, &su.lib, vdd)?;
                let kit = Kit::Models { path: &su.models, process: &c.process };
                let transfer = transfer_circuit(ctx.root, kit, cell, &cell.netlist, &c.process, vdd, idle)?;
                let step = step_circuit(ctx.root, kit, cell, &cell.netlist, &c.process, vdd, idle)?;
                loaded.insert(transfer.sha.clone());
                loaded.insert(step.sha.clone());
                let figures = GateFigures { feedback: feedback.clone(), idle_level: idle, ..Default::default() };
                units.push(Unit { cell: ci, corner: c.clone(), search: TransferSearch::new(vdd), figures, transfer, step, failures: vec![] });
            }
        }
        Ok(GateStep { cells: ctx.cells, units, dest: vec![], circuits: loaded.len() })
    }

    fn transfer_job(&mut self, ui: usize) -> Tagged {
        let u = &self.units[ui];
        let id = format!("{}/{}/gate/transfer", u.corner.name, self.cells[u.cell].name);
        let job = u.search.job(&id, u.corner.temp);
        self.dest.push(Dest::Transfer(ui));
        (PoolJob { circuit: u.transfer.clone(), job, cost: 1.0 }, (self.dest.len() - 1) as u64)
    }

    /// Each gate's figures at each corner, with G of the CSM from `csm`'s tables; a failed job or a
    /// G outside the bound is in the figures' failure.
    pub fn finish(self, csm: &CsmStep) -> Vec<(usize, Corner, GateFigures)> {
        let mut out = vec![];
        for u in self.units {
            let mut f = u.figures;
            let failure = if let Some(e) = u.failures.first() {
                Err(e.clone())
            } else {
                let chain = csm.dc_chain(u.cell, &u.corner.name, &f.feedback).map(|(grids, keys)| {
                    f.csm_runs = keys;
                    grids
                });
                compare_and_predict(&mut f, chain)
            };
            f.failure = failure.err();
            out.push((u.cell, u.corner, f));
        }
        out
    }
}

impl Step for GateStep<'_> {
    fn name(&self) -> &'static str {
        "gate"
    }

    fn circuits(&self) -> usize {
        self.circuits
    }

    fn first_jobs(&mut self) -> Result<Vec<Tagged>, String> {
        let mut jobs = vec![];
        for ui in 0..self.units.len() {
            jobs.push(self.transfer_job(ui));
            let u = &self.units[ui];
            let id = format!("{}/{}/gate/step", u.corner.name, self.cells[u.cell].name);
            let job = step_job(&id, u.corner.temp, u.search.vdd);
            self.dest.push(Dest::Step(ui));
            jobs.push((PoolJob { circuit: u.step.clone(), job, cost: 2.0 }, (self.dest.len() - 1) as u64));
        }
        Ok(jobs)
    }

    fn outcome(&mut self, tag: u64, out: &Outcome) -> Vec<Tagged> {
        let (ui, transfer) = match self.dest[tag as usize] {
            Dest::Transfer(ui) => (ui, true),
            Dest::Step(ui) => (ui, false),
        };
        let (result, key) = match out {
            Outcome::Failed(_) => {
                self.units[ui].failures.push(failure_text(out).unwrap_or_default());
                return vec![];
            }
            Outcome::Ok { result, key, .. } => (result, key.clone()),
        };
        let u = &mut self.units[ui];
        if !transfer {
            u.figures.step_runs.push(key);
            if let Err(e) = step_figures(&mut u.figures, &result.values) {
                u.failures.push(format!("{}: {e}", result.id));
            }
            return vec![];
        }
        u.figures.transfer_runs.push(key);
        let vecs = (result.vectors.get("v_in"), result.vectors.get("v_out"));
        let (Some(v_in), Some(v_out)) = vecs else {
            u.failures.push(format!("{}: no v(in) or v(out) in its result", result.id));
            return vec![];
        };
        match u.search.take(v_in, v_out) {
            Ok(true) => {
                let r = u.search.result.unwrap();
                u.figures.v_m = Some(r.v_m);
                u.figures.g_transfer = Some(r.g);
                u.figures.transfer_step = Some(r.step);
                u.figures.transfer_rounds = r.rounds;
                vec![]
            }
            Ok(false) => vec![self.transfer_job(ui)],
            Err(e) => {
                u.failures.push(format!("{}: {e}", result.id));
                vec![]
            }
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn sweeps_split_where_the_input_starts_again() {
        let s = split_sweeps(&[0.0, 0.1, 0.2, 0.0, 0.05, 0.1], &[1.0, 2.0, 3.0, 4.0, 5.0, 6.0]).unwrap();
        assert_eq!(s.len(), 2);
        assert_eq!(s[1], (vec![0.0, 0.05, 0.1], vec![4.0, 5.0, 6.0]));
        assert!(split_sweeps(&[0.0, 0.1], &[1.0]).is_err());
        assert!(split_sweeps(&[], &[]).is_err());
    }

    // A linear gate F(v) = 0.9 - 5 (v - 0.8) reaches its fixed point in round 1, since its G does
    // not depend on the step.
    #[test]
    fn a_linear_transfer_settles_in_the_second_round() {
        let f = |v: f64| 0.9 - 5.0 * (v - 0.8);
        let mut s = TransferSearch::new(1.8);
        let sweep = |s: &TransferSearch| -> (Vec<f64>, Vec<f64>) {
            let mut x = vec![];
            for sw in s.sweeps() {
                let w: Vec<f64> = sw.analysis.split_whitespace().skip(2).map(|t| t.parse().unwrap()).collect();
                let n = ((w[1] - w[0]) / w[2]).round() as usize;
                x.extend((0..=n).map(|k| w[0] + k as f64 * w[2]));
            }
            let y = x.iter().map(|v| f(*v)).collect();
            (x, y)
        };
        let (x, y) = sweep(&s);
        assert_eq!(s.sweeps().len(), 1);
        assert!(!s.take(&x, &y).unwrap());
        assert_eq!(s.sweeps().len(), 2);
        let (x, y) = sweep(&s);
        assert!(s.take(&x, &y).unwrap());
        let r = s.result.unwrap();
        assert!((r.g - 5.0).abs() < 1e-9 && (r.v_m - 4.9 / 6.0).abs() < 1e-12, "{r:?}");
        assert_eq!(r.rounds, 2);
        assert!(r.step < 2.0 * FIRST_STEP / WINDOW_STEPS as f64);
    }

    #[test]
    fn a_transfer_that_never_settles_fails_at_the_round_limit() {
        let mut s = TransferSearch::new(1.8);
        let mut last = Ok(false);
        for r in 0..MAX_ROUNDS {
            // Each sweep reports a G 1 % off the one before
            let x: Vec<f64> = (0..=4).map(|k| 0.7 + 0.05 * k as f64).collect();
            let sweeps = if r == 0 { 1 } else { 2 };
            let mut xs = vec![];
            let mut ys = vec![];
            for k in 0..sweeps {
                let g = 5.0 * (1.0 + 0.01 * (r * 2 + k) as f64);
                xs.extend(x.iter());
                ys.extend(x.iter().map(|v| 0.81 - g * (v - 0.81)));
            }
            last = s.take(&xs, &ys);
            if last.is_err() {
                break;
            }
        }
        assert!(last.unwrap_err().contains("did not settle"));
    }

    #[test]
    fn garbled_transfer_rounds_fail() {
        let mut s = TransferSearch::new(1.8);
        // no crossing of the diagonal
        assert!(s.take(&[0.0, 0.5, 1.0], &[1.8, 1.7, 1.6]).is_err());
        let mut s = TransferSearch::new(1.8);
        // two sweeps where one is due
        assert!(s.take(&[0.0, 1.0, 0.0, 1.0], &[1.8, 0.0, 1.8, 0.0]).unwrap_err().contains("2 sweeps"));
    }

    fn times(r28: f64, r63: f64, f28: f64, f63: f64) -> std::collections::BTreeMap<String, f64> {
        [("t28_rise", r28), ("t63_rise", r63), ("t28_fall", f28), ("t63_fall", f63)].into_iter().map(|(k, v)| (k.to_string(), v)).collect()
    }

    // Rise and fall differ, so a swapped pair or a factor of 2 shows in both RC and tau.
    #[test]
    fn step_figures_average_rise_and_fall() {
        let mut f = GateFigures::default();
        step_figures(&mut f, &times(20e-12, 40e-12, 10e-12, 30e-12)).unwrap();
        // rise: RC 30 ps, tau 10 ps; fall: RC 30 ps, tau 0 ps
        assert!((f.rc.unwrap() - 30e-12).abs() < 1e-18 && (f.tau.unwrap() - 5e-12).abs() < 1e-18, "{f:?}");
        let mut g = GateFigures::default();
        step_figures(&mut g, &times(20e-12, 50e-12, 10e-12, 30e-12)).unwrap();
        // rise: RC 45 ps, tau 5 ps
        assert!((g.rc.unwrap() - 37.5e-12).abs() < 1e-18 && (g.tau.unwrap() - 2.5e-12).abs() < 1e-18, "{g:?}");
        let mut h = GateFigures::default();
        assert!(step_figures(&mut h, &times(20e-12, 2e-9, 10e-12, 30e-12)).unwrap_err().contains("half the hold"));
        let mut v = times(20e-12, 40e-12, 10e-12, 30e-12);
        v.remove("t63_fall");
        assert!(step_figures(&mut h, &v).unwrap_err().contains("t63_fall"));
    }

    #[test]
    fn step_job_levels_follow_the_output_edge() {
        let j = step_job("x", 27.0, 2.0);
        let level = |n: &str| match j.measures.iter().find(|m| m.name() == n).unwrap() {
            Measure::Delay { to_level, to_edge, from_edge, .. } => (*to_level, *to_edge, *from_edge),
            _ => unreachable!(),
        };
        assert_eq!(level("t28_fall"), ((1.0 - LEVEL_28) * 2.0, Edge::Fall, Edge::Rise));
        assert_eq!(level("t63_rise"), (LEVEL_63 * 2.0, Edge::Rise, Edge::Fall));
    }

    // A chain whose G is 20 against a transfer's 20.2 (1 %) agrees; against 20.4 (2 %) it fails
    // before any prediction.
    #[test]
    fn csm_gain_outside_the_bound_stops_the_prediction() {
        let axis: Vec<f64> = (0..=20).map(|k| k as f64 * 0.1).collect();
        let mut values = vec![];
        for vo in &axis {
            for vi in &axis {
                values.push(-2e-4 * (vi - 0.8) - 1e-5 * (vo - 0.9));
            }
        }
        let grid = crate::csm::grid::Grid::new(vec![axis.clone(), axis], values).unwrap();
        let mut f = GateFigures { v_m: Some(0.8), g_transfer: Some(20.2), rc: Some(30e-12), tau: Some(10e-12), ..Default::default() };
        compare_and_predict(&mut f, Ok(vec![grid.clone()])).unwrap();
        assert!(f.g_agrees == Some(true) && f.prediction.is_some());
        let mut f = GateFigures { v_m: Some(0.8), g_transfer: Some(20.4), rc: Some(30e-12), tau: Some(10e-12), ..Default::default() };
        assert!(compare_and_predict(&mut f, Ok(vec![grid])).unwrap_err().contains("misses"));
        assert!(f.g_agrees == Some(false) && f.prediction.is_none());
        let mut f = GateFigures { v_m: Some(0.8), g_transfer: Some(20.0), ..Default::default() };
        assert!(compare_and_predict(&mut f, Err("no table".into())).is_err());
    }
}
