//! The capacitance check of each written model. Both the transistor cell and its model sit in
//! decks/cap.sp with every node held by a source, and at fixed points of each stage one node at a
//! time is ramped, which gives the matrix over the stage's nodes on each side. Every entry of the
//! model's matrix must hold the transistor's within 5 % or 0.1 fF. A stacked stage is held at its
//! in-use points too, where the stack node sits at the value its stage cell settles to, so the
//! stage cells' stack DC runs go first and a unit's checks follow once its values are in.

use super::csm::iv_circuit;
use super::{failure_text, Checked, Ctx, Step, Tagged};
use crate::cells::{Cell, SUPPLY_PORTS};
use crate::corners::Corner;
use crate::csm::capcheck::{cap_circuit, cap_job, gate, in_use_biases, matrices, schedule, stack_dc_job, stack_dc_values, stage_points, CapGate, CheckPoint, DirectMatrix, Schedule, StageCell};
use crate::csm::stages::{stage_refs, StageRef};
use crate::ngspice::pool::{Circuit, Outcome, PoolJob};
use crate::playback::model_name;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// The stack node of stage `s` as the fixtures and the model name it
pub fn stack_name(s: usize) -> String {
    format!("stack{s}")
}

/// Every node of a cell that the fixture sources: the signal ports, the nodes between stages and
/// each stage's stack node, as (node, net); `stack_net` gives a stage's stack net on its side.
pub fn cell_nets(cell: &Cell, refs: &[StageRef], stack_net: &dyn Fn(usize, &StageRef) -> String) -> Vec<(String, String)> {
    let mut nets: Vec<(String, String)> = cell.inputs().iter().chain(cell.outputs().iter()).map(|p| (p.to_string(), p.to_ascii_lowercase())).collect();
    for r in refs {
        for n in r.inputs.iter().map(|(_, n)| n).chain([&r.output.1]) {
            if !nets.iter().any(|(x, _)| x == n) {
                nets.push((n.clone(), format!("x1.{}", n.to_ascii_lowercase())));
            }
        }
    }
    for (s, r) in refs.iter().enumerate() {
        if r.kind.stack().is_some() {
            nets.push((stack_name(s), stack_net(s, r)));
        }
    }
    nets
}

fn ports(cell: &Cell) -> Vec<String> {
    let mut p: Vec<String> = cell.inputs().iter().map(|x| x.to_ascii_lowercase()).collect();
    p.extend(SUPPLY_PORTS.iter().map(|s| s.to_ascii_lowercase()));
    p.extend(cell.outputs().iter().map(|x| x.to_ascii_lowercase()));
    p
}

/// The fixture of stage `s` of a cell, on the transistor netlist (`model` none) or on its model
fn stage_fixture(root: &Path, cell: &Cell, refs: &[StageRef], s: usize, model: Option<&Path>) -> Result<StageCell, String> {
    let r = &refs[s];
    let nets = match model {
        None => cell_nets(cell, refs, &|_, r: &StageRef| match &r.instance {
            Some(i) => format!("x1.{}.{}", i.to_ascii_lowercase(), r.kind.stack().unwrap()),
            None => format!("x1.{}", r.kind.stack().unwrap()),
        }),
        Some(_) => cell_nets(cell, refs, &|s, _| format!("x1.{}", stack_name(s))),
    };
    let (subckt, netlist, kit) = match model {
        None => (cell.name.clone(), root.join(&cell.netlist), true),
        Some(p) => (model_name(&cell.name), p.to_path_buf(), false),
    };
    StageCell::in_cell(
        r.kind.name(),
        &subckt,
        &netlist,
        ports(cell),
        r.inputs.iter().map(|(_, n)| n.clone()).collect(),
        r.kind.stack().map(|_| stack_name(s)),
        r.output.1.clone(),
        nets,
        kit,
    )
}

#[derive(Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Debug)]
enum Side {
    Transistor,
    Model,
}

/// A stack DC run: (stage cell, corner, stage pin)
type DcKey = (String, String, String);

struct Unit {
    cell: usize,
    corner: Corner,
    refs: Vec<StageRef>,
    /// Each stage's fixture on the transistor netlist and on the model
    fixtures: Vec<(StageCell, StageCell)>,
    /// The stack DC runs that its in-use points wait for
    needs: Vec<DcKey>,
    /// Each stage's schedule and its circuits on both sides, once every DC value is in
    stages: Vec<(Schedule, Circuit, Circuit)>,
    measured: BTreeMap<(Side, usize), Vec<DirectMatrix>>,
    keys: Vec<String>,
    failures: Vec<String>,
}

enum Dest {
    Dc(DcKey),
    Cap { unit: usize, side: Side, stage: usize },
}

/// The worst entry over all of a unit's points, and over its grid and its in-use points apart
pub struct CapFigures {
    pub worst: CapGate,
    pub grid: CapGate,
    pub in_use: Option<CapGate>,
}

pub struct CapacitanceStep<'a> {
    cells: &'a [&'a Cell],
    root: &'a Path,
    models: PathBuf,
    csm_root: PathBuf,
    circuits: usize,
    dc_jobs: Vec<(DcKey, PoolJob)>,
    stack_dc: BTreeMap<DcKey, Vec<f64>>,
    /// Transistor circuits by (cell, process or corner, stage)
    transistor: BTreeMap<(String, String, usize), Circuit>,
    units: Vec<Unit>,
    dest: Vec<Dest>,
}

impl<'a> CapacitanceStep<'a> {
    /// `written` holds the (cell index, corner) pairs whose model is in build/csm.
    pub fn new(ctx: &Ctx<'a>, csm_root: &Path, written: &[(usize, Corner)]) -> Result<CapacitanceStep<'a>, String> {
        let su = ctx.setup;
        let mut units = vec![];
        let mut dc_circuits: BTreeMap<(String, String), Circuit> = BTreeMap::new();
        let mut dc_jobs: Vec<(DcKey, PoolJob)> = vec![];
        for (ci, corner) in written {
            let cell = ctx.cells[*ci];
            let refs = stage_refs(ctx.root, cell, &su.lib)?;
            let model: PathBuf = csm_root.join(&corner.name).join(format!("{}.sp", cell.name));
            let mut fixtures = vec![];
            let mut needs = vec![];
            for (s, r) in refs.iter().enumerate() {
                fixtures.push((stage_fixture(ctx.root, cell, &refs, s, None)?, stage_fixture(ctx.root, cell, &refs, s, Some(&model))?));
                if r.kind.stack().is_none() {
                    continue;
                }

                // Stack DC runs of the stage cell alone, shared by every cell that uses it
                let stage_cell = su.lib.cells.iter().find(|c| c.name == r.cell).ok_or_else(|| format!("{}: stage cell {} is not in the library", cell.name, r.cell))?;
                let pins: Vec<String> = stage_cell.inputs().iter().map(|p| p.to_string()).collect();
                for (pin, _) in &r.inputs {
                    let key = (r.cell.clone(), corner.name.clone(), pin.clone());
                    needs.push(key.clone());
                    if dc_jobs.iter().any(|(k, _)| *k == key) {
                        continue;
                    }
                    let ckey = (r.cell.clone(), corner.process.clone());
                    if !dc_circuits.contains_key(&ckey) {
                        dc_circuits.insert(ckey.clone(), iv_circuit(ctx.root, &su.models, stage_cell, r.kind, &corner.process, corner.vdd, "dcstack")?);
                    }
                    let id = format!("{}/{}/capacitance/dcstack/{pin}", corner.name, r.cell);
                    let job = stack_dc_job(&id, corner, &pins, pin, stage_cell.outputs()[0], r.kind.idle(corner.vdd), &in_use_biases(corner.vdd));
                    dc_jobs.push((key, PoolJob { circuit: dc_circuits[&ckey].clone(), job, cost: 0.05 }));
                }
            }
            units.push(Unit { cell: *ci, corner: corner.clone(), refs, fixtures, needs, stages: vec![], measured: BTreeMap::new(), keys: vec![], failures: vec![] });
        }
        Ok(CapacitanceStep {
            cells: ctx.cells,
            root: ctx.root,
            models: su.models.clone(),
            csm_root: csm_root.to_path_buf(),
            circuits: dc_circuits.len(),
            dc_jobs,
            stack_dc: BTreeMap::new(),
            transistor: BTreeMap::new(),
            units,
            dest: vec![],
        })
    }

    /// The stack's DC value of stage `s` of a unit for the point's input (a cell node) and biases
    fn stack_value(&self, ui: usize, s: usize, input: &str, vin: f64, vout: f64) -> Result<f64, String> {
        let u = &self.units[ui];
        let r = &u.refs[s];
        let (pin, _) = r.inputs.iter().find(|(_, n)| n == input).ok_or_else(|| format!("stage {s} ({}) has no input on {input}", r.cell))?;
        let key = (r.cell.clone(), u.corner.name.clone(), pin.clone());
        let values = self.stack_dc.get(&key).ok_or_else(|| format!("no stack DC run of {} input {pin} at {}", r.cell, u.corner.name))?;
        let k = in_use_biases(u.corner.vdd).iter().position(|b| *b == (vin, vout)).ok_or_else(|| format!("({vin}, {vout}) V is not an in-use bias"))?;
        values.get(k).copied().ok_or_else(|| format!("the stack DC run of {} input {pin} has no value {k}", r.cell))
    }

    /// Schedules and circuits of every stage of a unit whose DC values are all in, and its jobs
    fn build(&mut self, ui: usize) -> Result<Vec<Tagged>, String> {
        let corner = self.units[ui].corner.clone();
        let cell = self.cells[self.units[ui].cell];
        let mut stages = vec![];
        for s in 0..self.units[ui].fixtures.len() {
            let (t, m) = self.units[ui].fixtures[s].clone();
            let points = stage_points(&t, corner.vdd, &|input: &str, vin: f64, vout: f64| self.stack_value(ui, s, input, vin, vout))?;
            let sched = schedule(&t, &points, corner.vdd)?;

            // The in-use points follow the corner's temperature, so a stacked stage's fixture is the corner's own.
            let key = (cell.name.clone(), if t.stack.is_some() { corner.name.clone() } else { corner.process.clone() }, s);
            if !self.transistor.contains_key(&key) {
                let mut c = cap_circuit(self.root, &self.models, &t, &sched, &corner.process, corner.vdd, None)?;
                c.name = format!("{}/{}/cap", t.subckt, key.1);
                self.transistor.insert(key.clone(), c);
                self.circuits += 1;
            }
            let mc = cap_circuit(self.root, &self.models, &m, &sched, &corner.name, corner.vdd, Some(&self.csm_root))?;
            self.circuits += 1;
            stages.push((sched, self.transistor[&key].clone(), mc));
        }
        self.units[ui].stages = stages;

        let mut jobs = vec![];
        let u = &self.units[ui];
        for (s, (sched, tc, mc)) in u.stages.iter().enumerate() {
            for (side, circuit, name) in [(Side::Transistor, tc, "transistor"), (Side::Model, mc, "model")] {
                let id = format!("{}/{}/capacitance/{name}/stage{s}", corner.name, cell.name);
                let job = cap_job(&id, sched, &corner);
                self.dest.push(Dest::Cap { unit: ui, side, stage: s });
                let cost = sched.end * 1e9 * if side == Side::Model { 0.5 } else { 0.05 };
                jobs.push((PoolJob { circuit: circuit.clone(), job, cost }, (self.dest.len() - 1) as u64));
            }
        }
        Ok(jobs)
    }

    /// Builds a unit whose DC values are all in and that has no failure yet
    fn build_if_ready(&mut self, ui: usize) -> Vec<Tagged> {
        let u = &self.units[ui];
        if !u.failures.is_empty() || !u.stages.is_empty() || !u.needs.iter().all(|k| self.stack_dc.contains_key(k)) {
            return vec![];
        }
        match self.build(ui) {
            Ok(jobs) => jobs,
            Err(e) => {
                let msg = format!("{} at {}: {e}", self.cells[self.units[ui].cell].name, self.units[ui].corner.name);
                self.units[ui].failures.push(msg);
                vec![]
            }
        }
    }

    /// The worst entry of each unit's model against its transistor netlist, or why there is none
    pub fn results(&self) -> Vec<Checked<CapFigures>> {
        let mut out = vec![];
        for u in &self.units {
            let points = u.stages.iter().map(|(sc, _, _)| sc.points.len()).sum();
            let r = (|| {
                if let Some(f) = u.failures.first() {
                    return Err(f.clone());
                }
                if u.stages.len() != u.fixtures.len() {
                    let missing = u.needs.iter().filter(|k| !self.stack_dc.contains_key(*k)).count();
                    return Err(format!("the check was never scheduled: {missing} stack DC runs gave no values"));
                }
                let mut direct = vec![];
                let mut model: BTreeMap<String, DirectMatrix> = BTreeMap::new();
                let mut stage_of: BTreeMap<String, usize> = BTreeMap::new();
                for s in 0..u.stages.len() {
                    let t = u.measured.get(&(Side::Transistor, s)).ok_or_else(|| format!("stage {s}: no transistor run"))?;
                    let m = u.measured.get(&(Side::Model, s)).ok_or_else(|| format!("stage {s}: no model run"))?;
                    for d in m {
                        model.insert(format!("{s}/{}", d.point.label()), d.clone());
                    }
                    for d in t {
                        stage_of.insert(d.point.label(), s);
                        direct.push(d.clone());
                    }
                }
                let lookup = |p: &CheckPoint, i: usize, j: usize| -> Result<f64, String> {
                    let s = stage_of.get(&p.label()).ok_or("point of no stage")?;
                    let m = model.get(&format!("{s}/{}", p.label())).ok_or_else(|| format!("no model matrix at {}", p.label()))?;
                    Ok(m.c[i][j])
                };
                let (in_use, grid): (Vec<DirectMatrix>, Vec<DirectMatrix>) = direct.iter().cloned().partition(|d| d.point.in_use);
                Ok(CapFigures {
                    worst: gate(&direct, &lookup)?,
                    grid: gate(&grid, &lookup)?,
                    in_use: if in_use.is_empty() { None } else { Some(gate(&in_use, &lookup)?) },
                })
            })();
            out.push(Checked { cell: u.cell, corner: u.corner.clone(), points, keys: u.keys.clone(), result: r });
        }
        out
    }
}

impl Step for CapacitanceStep<'_> {
    fn name(&self) -> &'static str {
        "capacitance"
    }

    /// Counted as they are made, so it is whole only after the step's phase
    fn circuits(&self) -> usize {
        self.circuits
    }

    fn first_jobs(&mut self) -> Result<Vec<Tagged>, String> {
        let mut jobs = vec![];
        for (key, job) in std::mem::take(&mut self.dc_jobs) {
            self.dest.push(Dest::Dc(key));
            jobs.push((job, (self.dest.len() - 1) as u64));
        }
        for ui in 0..self.units.len() {
            jobs.extend(self.build_if_ready(ui));
        }
        Ok(jobs)
    }

    fn outcome(&mut self, tag: u64, out: &Outcome) -> Vec<Tagged> {
        match &self.dest[tag as usize] {
            Dest::Dc(key) => {
                let key = key.clone();
                let waiting: Vec<usize> = (0..self.units.len()).filter(|ui| self.units[*ui].needs.contains(&key)).collect();
                let Some(&first) = waiting.first() else { return vec![] };
                let values = match out {
                    Outcome::Failed(_) => Err(failure_text(out).unwrap_or_default()),
                    Outcome::Ok { result, key: cache_key, .. } => {
                        for ui in &waiting {
                            self.units[*ui].keys.push(cache_key.clone());
                        }
                        stack_dc_values(result, in_use_biases(self.units[first].corner.vdd).len())
                    }
                };
                match values {
                    Ok(v) => {
                        self.stack_dc.insert(key, v);
                        waiting.into_iter().flat_map(|ui| self.build_if_ready(ui)).collect()
                    }
                    Err(e) => {
                        for ui in waiting {
                            self.units[ui].failures.push(format!("stack DC run of {} input {} at {}: {e}", key.0, key.2, key.1));
                        }
                        vec![]
                    }
                }
            }
            Dest::Cap { unit, side, stage } => {
                let (ui, side, s) = (*unit, *side, *stage);
                match out {
                    Outcome::Failed(_) => self.units[ui].failures.push(failure_text(out).unwrap_or_default()),
                    Outcome::Ok { result, key, .. } => {
                        self.units[ui].keys.push(key.clone());
                        match matrices(&self.units[ui].stages[s].0, &result.values) {
                            Ok(m) => {
                                self.units[ui].measured.insert((side, s), m);
                            }
                            Err(e) => self.units[ui].failures.push(format!("{}: {e}", result.id)),
                        }
                    }
                }
                vec![]
            }
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::char::Setup;
    use crate::charfile::RunInfo;
    use crate::ngspice::job::{JobFailure, JobResult};

    const CORNER: &str = "tt_027C_1v80";

    /// A folder of stand-in models, enough to fill the model side's fixtures
    fn models(name: &str, cells: &[&str]) -> PathBuf {
        let d = std::env::temp_dir().join(format!("fermata-capstep-{}-{name}", std::process::id()));
        let _ = std::fs::remove_dir_all(&d);
        std::fs::create_dir_all(d.join(CORNER)).unwrap();
        for c in cells {
            let text = format!(".subckt {} a b vgnd vnb vpb vpwr y\n.ends\n", model_name(c));
            std::fs::write(d.join(CORNER).join(format!("{c}.sp")), text).unwrap();
        }
        d
    }

    fn ok(id: &str, v_stack: Vec<f64>) -> Outcome {
        let vectors = [("v_stack".to_string(), v_stack)].into_iter().collect();
        Outcome::Ok { result: JobResult { id: id.into(), values: BTreeMap::new(), temp_reported: 27.0, analysis_seconds: 0.0, points: 0, vectors, record: None }, key: format!("key {id}"), cached: false }
    }

    /// Runs `f` on a step over the named cells at tt_027C_1v80
    fn with_step(name: &str, names: &[&str], f: &dyn Fn(&mut CapacitanceStep)) {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let su = Setup::read(root).unwrap();
        let corners = su.limits.select(&[CORNER.to_string()]).unwrap();
        let cells: Vec<&Cell> = names.iter().map(|n| su.cell(n).unwrap()).collect();
        let run = RunInfo { command: "test".into(), fermata_build_id: "test".into(), ngspice_version: String::new(), started_utc: String::new() };
        let csm_root = models(name, names);
        let ctx = Ctx { root, build: &csm_root, setup: &su, corners: &corners, cells: &cells, run: &run };
        let written: Vec<(usize, Corner)> = (0..cells.len()).map(|ci| (ci, corners[0].clone())).collect();
        let mut step = CapacitanceStep::new(&ctx, &csm_root, &written).unwrap();
        f(&mut step);
        std::fs::remove_dir_all(&csm_root).unwrap();
    }

    /// The tags of the stack DC jobs by stage pin, and the other jobs
    fn split(jobs: &[Tagged]) -> (BTreeMap<String, u64>, usize) {
        let dc: BTreeMap<String, u64> = jobs.iter().filter(|(j, _)| j.job.id.contains("/dcstack/")).map(|(j, t)| (j.job.id.rsplit('/').next().unwrap().to_string(), *t)).collect();
        (dc.clone(), jobs.len() - dc.len())
    }

    #[test]
    fn checks_wait_for_the_shared_stack_runs_and_take_each_input_own() {
        with_step("shared", &["sky130_fd_sc_hd__nor2_1", "fermata__nor2b_1"], &|step| {
            let jobs = step.first_jobs().unwrap();
            let (dc, others) = split(&jobs);
            assert_eq!((dc.len(), others), (2, 0), "{:?}", jobs.iter().map(|(j, _)| &j.job.id).collect::<Vec<_>>());
            assert_eq!(step.circuits(), 1);

            // A's stack values climb from 1.6 V by 1 mV a bias, B's from 1.7 V
            let values = |base: f64| (0..12).map(|k| base + 1e-3 * k as f64).collect::<Vec<f64>>();
            assert!(step.outcome(dc["A"], &ok("a", values(1.6))).is_empty());
            let more = step.outcome(dc["B"], &ok("b", values(1.7)));
            assert_eq!(more.len(), 2 + 3 * 2);
            assert_eq!(step.circuits(), 1 + 2 + 6);

            let u = &step.units[0];
            let points = &u.stages[0].0.points;
            assert_eq!(points.len(), 42);
            for (input, base, from) in [("A", 1.6, 9), ("B", 1.7, 30)] {
                for k in 0..12 {
                    let p = &points[from + k];
                    assert!(p.in_use && p.input == input);
                    assert!((p.bias[1].1 - (base + 1e-3 * k as f64)).abs() < 1e-12, "{}", p.label());
                }
            }
            assert_eq!(step.units[1].stages.iter().map(|s| s.0.points.len()).collect::<Vec<_>>(), [42, 9, 9]);
            assert!(step.units.iter().all(|u| u.keys == ["key a", "key b"]));
        });
    }

    #[test]
    fn a_failed_or_garbled_stack_run_fails_its_units() {
        with_step("failed", &["sky130_fd_sc_hd__nand2_2"], &|step| {
            let (dc, _) = split(&step.first_jobs().unwrap());
            let failure = Outcome::Failed(JobFailure { id: "b".into(), error: "no convergence".into(), commands: vec![], log: vec![] });
            assert!(step.outcome(dc["B"], &failure).is_empty());
            assert!(step.outcome(dc["A"], &ok("a", vec![0.1; 12])).is_empty());
            let r = step.results();
            let e = r[0].result.as_ref().err().unwrap();
            assert!(e.contains("stack DC run") && e.contains("no convergence"), "{e}");
            assert_eq!(step.circuits(), 1);
        });
        // A NAND2 stack at 1.9 V, above its output and VDD alike
        with_step("outside", &["sky130_fd_sc_hd__nand2_2"], &|step| {
            let (dc, _) = split(&step.first_jobs().unwrap());
            assert!(step.outcome(dc["A"], &ok("a", vec![0.1; 12])).is_empty());
            assert!(step.outcome(dc["B"], &ok("b", vec![1.9; 12])).is_empty());
            assert!(step.results()[0].result.as_ref().err().unwrap().contains("outside"));
        });
        with_step("short", &["sky130_fd_sc_hd__nand2_2"], &|step| {
            let (dc, _) = split(&step.first_jobs().unwrap());
            assert!(step.outcome(dc["A"], &ok("a", vec![0.1; 11])).is_empty());
            assert!(step.outcome(dc["B"], &ok("b", vec![0.1; 12])).is_empty());
            assert!(step.results()[0].result.as_ref().err().unwrap().contains("11 stack values"));
        });
        // Without its DC values a unit is never checked, and says so
        with_step("unrun", &["sky130_fd_sc_hd__nand2_2"], &|step| {
            step.first_jobs().unwrap();
            assert!(step.results()[0].result.as_ref().err().unwrap().contains("never scheduled"));
        });
    }

    #[test]
    fn an_inverter_is_checked_at_once_on_its_grid() {
        with_step("inverter", &["sky130_fd_sc_hd__inv_1"], &|step| {
            let jobs = step.first_jobs().unwrap();
            assert_eq!(split(&jobs), (BTreeMap::new(), 2));
            assert!(step.units[0].stages[0].0.points.iter().all(|p| !p.in_use));
            assert_eq!(step.circuits(), 2);
        });
    }
}
