//! The capacitance check of each written model. Both the transistor cell and its model sit in
//! decks/cap.sp with every node held by a source, and at fixed points of each stage one node at a
//! time is ramped, which gives the matrix over the stage's nodes on each side. Every entry of the
//! model's matrix must hold the transistor's within 5 % or 0.1 fF.

use super::{failure_text, Checked, Ctx, Step, Tagged};
use crate::cells::{Cell, SUPPLY_PORTS};
use crate::corners::Corner;
use crate::csm::capcheck::{cap_circuit, cap_job, check_points, gate, matrices, schedule, CapGate, CheckPoint, DirectMatrix, Schedule, StageCell};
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

struct Unit {
    cell: usize,
    corner: Corner,
    /// Each stage's schedule and its circuits on both sides
    stages: Vec<(Schedule, Circuit, Circuit)>,
    measured: BTreeMap<(Side, usize), Vec<DirectMatrix>>,
    keys: Vec<String>,
    failures: Vec<String>,
}

pub struct CapacitanceStep<'a> {
    cells: &'a [&'a Cell],
    circuits: usize,
    units: Vec<Unit>,
    dest: Vec<(usize, Side, usize)>,
}

impl<'a> CapacitanceStep<'a> {
    /// `written` holds the (cell index, corner) pairs whose model is in build/csm.
    pub fn new(ctx: &Ctx<'a>, csm_root: &Path, written: &[(usize, Corner)]) -> Result<CapacitanceStep<'a>, String> {
        let su = ctx.setup;
        let mut transistor: BTreeMap<(String, String, usize), Circuit> = BTreeMap::new();
        let mut units = vec![];
        let mut circuits = 0;
        for (ci, corner) in written {
            let cell = ctx.cells[*ci];
            let refs = stage_refs(ctx.root, cell, &su.lib)?;
            let model: PathBuf = csm_root.join(&corner.name).join(format!("{}.sp", cell.name));
            let mut stages = vec![];
            for s in 0..refs.len() {
                let t = stage_fixture(ctx.root, cell, &refs, s, None)?;
                let m = stage_fixture(ctx.root, cell, &refs, s, Some(&model))?;
                let sched = schedule(&t, &check_points(&t, corner.vdd), corner.vdd)?;
                let key = (cell.name.clone(), corner.process.clone(), s);
                if !transistor.contains_key(&key) {
                    transistor.insert(key.clone(), cap_circuit(ctx.root, &su.models, &t, &sched, &corner.process, corner.vdd, None)?);
                    circuits += 1;
                }
                let mc = cap_circuit(ctx.root, &su.models, &m, &sched, &corner.name, corner.vdd, Some(csm_root))?;
                circuits += 1;
                stages.push((sched, transistor[&key].clone(), mc));
            }
            units.push(Unit { cell: *ci, corner: corner.clone(), stages, measured: BTreeMap::new(), keys: vec![], failures: vec![] });
        }
        Ok(CapacitanceStep { cells: ctx.cells, circuits, units, dest: vec![] })
    }

    /// The worst entry of each unit's model against its transistor netlist, or why there is none
    pub fn results(&self) -> Vec<Checked<CapGate>> {
        let mut out = vec![];
        for u in &self.units {
            let points = u.stages.iter().map(|(sc, _, _)| sc.points.len()).sum();
            let r = (|| {
                if let Some(f) = u.failures.first() {
                    return Err(f.clone());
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
                gate(&direct, &|p: &CheckPoint, i: usize, j: usize| {
                    let s = stage_of.get(&p.label()).ok_or("point of no stage")?;
                    let m = model.get(&format!("{s}/{}", p.label())).ok_or_else(|| format!("no model matrix at {}", p.label()))?;
                    Ok(m.c[i][j])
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

    fn circuits(&self) -> usize {
        self.circuits
    }

    fn first_jobs(&mut self) -> Result<Vec<Tagged>, String> {
        let mut jobs = vec![];
        for ui in 0..self.units.len() {
            let u = &self.units[ui];
            let cell = self.cells[u.cell];
            for (s, (sched, tc, mc)) in u.stages.iter().enumerate() {
                for (side, circuit, name) in [(Side::Transistor, tc, "transistor"), (Side::Model, mc, "model")] {
                    let id = format!("{}/{}/capacitance/{name}/stage{s}", u.corner.name, cell.name);
                    let job = cap_job(&id, sched, &u.corner);
                    self.dest.push((ui, side, s));
                    let cost = sched.end * 1e9 * if side == Side::Model { 0.5 } else { 0.05 };
                    jobs.push((PoolJob { circuit: circuit.clone(), job, cost }, (self.dest.len() - 1) as u64));
                }
            }
        }
        Ok(jobs)
    }

    fn outcome(&mut self, tag: u64, out: &Outcome) -> Vec<Tagged> {
        let (ui, side, s) = self.dest[tag as usize];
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
