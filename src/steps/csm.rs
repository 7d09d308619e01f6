//! Current-source model extraction. Every stage cell that a chosen cell uses is swept once a corner
//! on decks/iv.sp: DC sweeps give the static currents into the output and the stack node, and AC
//! at each bias point the small-signal capacitance matrix. Each cell's model is then its chain of
//! stage models, written as a generated ngspice subcircuit.

use super::{failure_text, Ctx, Step, Tagged};
use crate::cells::{Cell, SUPPLY_PORTS};
use crate::corners::Corner;
use crate::csm::grid::Grid;
use crate::csm::stages::{stage_refs, StageKind, StageRef};
use crate::csm::devices::{device_groups, line_axis, reached, DeviceGroup};
use crate::csm::{CellModel, Coordinate, DeviceTables, InputTables, StageModel};
use crate::deck;
use crate::ngspice::job::{Job, Measure, Sweep, TEMP_NODE};
use crate::ngspice::pool::{Circuit, Outcome, PoolJob};
use std::collections::BTreeMap;
use std::path::Path;

/// Sweeps run this far past each rail, since fast edges overshoot
pub const MARGIN: f64 = 0.2;
pub const FINE: f64 = 0.01;
pub const COARSE: f64 = 0.05;
/// The fine step covers the switching point this far either side
pub const WINDOW: f64 = 0.1;
/// The free-stack table's finest step, over the input within GAIN_WINDOW_IN of the switching point
/// and the output within GAIN_WINDOW_OUT of it: the latch's G is a ratio of two slopes there, and
/// the multilinear slopes of the 10 mV table missed the transfer's G by up to 1.8 %.
pub const GAIN_STEP: f64 = 0.001;
pub const GAIN_WINDOW_IN: f64 = 0.025;
pub const GAIN_WINDOW_OUT: f64 = 0.1;
pub const CAP_STEP: f64 = 0.1;
/// The capacitance step of a stage without a stack (an inverter). At CAP_STEP its capacitances
/// missed the transistor's by up to 15 % between the points near the rails, where a latch that
/// rings from rail to rail spends much of each cycle, and the buffered NOR latch built from the
/// models resolved 6 % fast at ss_n40C_1v60 (674.1 ps against 716.5 ps; 715.5 ps with its first
/// inverter's tables at 0.05 V, plain ngspice).
pub const CAP_INVERTER_STEP: f64 = 0.05;
/// The gate and node step of a device group that runs over two axes
pub const CAP_GROUP_STEP: f64 = 0.05;
pub const AC_FREQUENCY: f64 = 1e6;

/// Points from `lo` to `hi` at most `step` apart, both ends included
pub fn axis(lo: f64, hi: f64, step: f64) -> Vec<f64> {
    let n = ((hi - lo) / step - 1e-6).ceil().max(1.0) as usize;
    (0..=n).map(|k| round_nv(lo + (hi - lo) * k as f64 / n as f64)).collect()
}

/// To the nanovolt, so that equal points of two sweeps compare equal
fn round_nv(x: f64) -> f64 {
    (x * 1e9).round() / 1e9
}

pub fn union(a: &[f64], b: &[f64]) -> Vec<f64> {
    let mut v: Vec<f64> = a.iter().chain(b).map(|x| round_nv(*x)).collect();
    v.sort_by(|x, y| x.partial_cmp(y).unwrap());
    v.dedup();
    v
}

/// Points of a DC sweep from lo to hi by step, which must divide the range
fn sweep_count(lo: f64, hi: f64, step: f64) -> Result<usize, String> {
    let n = (hi - lo) / step;
    if (n - n.round()).abs() > 1e-6 {
        return Err(format!("a DC sweep from {lo} to {hi} V by {step} V does not end on its last point"));
    }
    Ok(n.round() as usize + 1)
}

/// The switching point along V_in = V_out of a current table over (V_in, V_out): where the
/// current into the output changes sign from pulling up to pulling down.
pub fn switching_point(g: &Grid) -> Result<f64, String> {
    if g.axes.len() != 2 || g.axes[0] != g.axes[1] {
        return Err("switching point: the table must run over equal input and output axes".into());
    }
    let a = &g.axes[0];
    let n = a.len();
    let diag: Vec<f64> = (0..n).map(|k| g.values[k + n * k]).collect();
    let mut found = None;
    for k in 1..n {
        if diag[k - 1] > 0.0 && diag[k] <= 0.0 {
            if found.is_some() {
                return Err("switching point: the output current changes sign more than once along V_in = V_out".into());
            }
            found = Some(a[k - 1] + (a[k] - a[k - 1]) * diag[k - 1] / (diag[k - 1] - diag[k]));
        }
    }
    found.ok_or_else(|| "switching point: the output current does not change sign along V_in = V_out".to_string())
}

/// The 10 mV table over (V_in, V_out) with the fine blocks' values, `fine` joined in the order of
/// free_fine_job's sweeps (input fastest), on the union of both axes. Every point of the union is in
/// one block at least; where two hold it they must agree.
pub fn refine(coarse: &Grid, fin: &[f64], fout: &[f64], fine: &[f64]) -> Result<Grid, String> {
    let (cin, cout) = (&coarse.axes[0], &coarse.axes[1]);
    let blocks: [(&[f64], &[f64]); 3] = [(fin, cout), (cin, fout), (fin, fout)];
    let want: usize = blocks.iter().map(|(a, b)| a.len() * b.len()).sum();
    if fine.len() != want {
        return Err(format!("the fine free-stack sweeps hold {} points, {want} expected", fine.len()));
    }
    let ain = union(cin, fin);
    let aout = union(cout, fout);
    let mut values: Vec<Option<f64>> = vec![None; ain.len() * aout.len()];
    let place = |values: &mut Vec<Option<f64>>, x: f64, y: f64, v: f64| -> Result<(), String> {
        let i = ain.iter().position(|a| (a - x).abs() < 1e-9).ok_or_else(|| format!("{x} V is not on the input axis"))?;
        let j = aout.iter().position(|a| (a - y).abs() < 1e-9).ok_or_else(|| format!("{y} V is not on the output axis"))?;
        let slot = &mut values[i + ain.len() * j];
        if let Some(old) = *slot {
            // Each sweep starts its Newton iterations from its own last point, so the stack node of
            // a stacked stage settles a little differently.
            if (old - v).abs() > 1e-4 * old.abs().max(v.abs()) + 1e-12 {
                return Err(format!("two sweeps disagree at ({x}, {y}) V: {old:e} and {v:e} A"));
            }
        }
        *slot = Some(v);
        Ok(())
    };
    for (j, y) in cout.iter().enumerate() {
        for (i, x) in cin.iter().enumerate() {
            place(&mut values, *x, *y, coarse.values[i + cin.len() * j])?;
        }
    }
    let mut k = 0;
    for (a, b) in blocks {
        for y in b {
            for x in a {
                place(&mut values, *x, *y, fine[k])?;
                k += 1;
            }
        }
    }
    let values: Vec<f64> = values.into_iter().collect::<Option<Vec<f64>>>().ok_or("a point of the joined table has no value")?;
    Grid::new(vec![ain, aout], values)
}

fn node(pin: &str) -> String {
    pin.to_ascii_lowercase()
}

/// The admittance of every pair of `roles`: y_N_C is the current into node N of the copy whose AC
/// source sits on node C, copies numbered from 1 in the order of `all`
fn ac_measures(roles: &[String], all: &[String]) -> Vec<Measure> {
    let copy = |n: &str| all.iter().position(|x| x == n).unwrap() + 1;
    let mut measures = vec![];
    for n in roles {
        for c in roles {
            measures.push(Measure::Vector { name: format!("y_{n}_{c}"), vec: format!("i(vi{}_{n})", copy(c)), imaginary: true });
        }
    }
    measures
}

/// Fills decks/iv.sp for one stage cell: one copy for DC, or one copy a node with the AC source on
/// that node for the capacitance matrix. "dcstack" is the free-stack copy of "iv2" that also saves
/// the stack node's voltage.
pub fn iv_circuit(root: &Path, models: &Path, cell: &Cell, kind: StageKind, process: &str, vdd: f64, fixture: &str) -> Result<Circuit, String> {
    stage_circuit(root, models, cell, kind, process, vdd, fixture, None)
}

/// The AC fixture of one device group of a stacked stage: the stage cell's ports and nodes, with
/// the group's devices alone inside it
pub fn group_circuit(root: &Path, models: &Path, cell: &Cell, kind: StageKind, process: &str, vdd: f64, group: &DeviceGroup) -> Result<Circuit, String> {
    stage_circuit(root, models, cell, kind, process, vdd, "ac", Some(group))
}

#[allow(clippy::too_many_arguments)]
fn stage_circuit(root: &Path, models: &Path, cell: &Cell, kind: StageKind, process: &str, vdd: f64, fixture: &str, group: Option<&DeviceGroup>) -> Result<Circuit, String> {
    let t = deck::read_template(root, "iv.sp")?;
    let inputs: Vec<String> = cell.inputs().iter().map(|p| node(p)).collect();
    let output = node(cell.outputs()[0]);
    if fixture == "dcstack" && kind.stack().is_none() {
        return Err(format!("{}: a {} stage has no stack node to save", cell.name, kind.name()));
    }
    let with_stack = !matches!(fixture, "iv2" | "dcstack") && kind.stack().is_some();
    let mut nodes = inputs.clone();
    if with_stack {
        nodes.push("stack".into());
    }
    nodes.push(output.clone());
    let copies = if fixture == "ac" { nodes.len() } else { 1 };
    let mut v = deck::cell_values(root, models, &cell.name, &cell.netlist, process, vdd)?;
    v.single.insert("copies", copies.to_string());
    v.blocks.insert("bias", nodes.iter().map(|n| [("node", n.clone())].into_iter().collect()).collect());
    let ports = |k: usize| {
        let mut p: Vec<String> = inputs.iter().map(|i| format!("n{k}_{i}")).collect();
        p.extend(SUPPLY_PORTS.iter().map(|s| s.to_ascii_lowercase()));
        p.push(format!("n{k}_{output}"));
        p.join(" ")
    };
    v.blocks.insert("copy", (1..=copies).map(|k| [("k", k.to_string()), ("ports", ports(k))].into_iter().collect()).collect());
    match group {
        None => {
            v.blocks.insert("include", vec![BTreeMap::new()]);
            v.blocks.insert("device", vec![]);
        }
        Some(g) => {
            let mut pins: Vec<String> = cell.inputs().iter().map(|p| p.to_string()).collect();
            pins.extend(SUPPLY_PORTS.iter().map(|s| s.to_string()));
            pins.push(cell.outputs()[0].to_string());
            let subckt = format!(".subckt {} {}\n{}\n.ends {}", cell.name, pins.join(" "), g.lines.join("\n"), cell.name);
            v.blocks.insert("include", vec![]);
            v.blocks.insert("device", vec![[("group", g.label.clone()), ("subckt", subckt)].into_iter().collect()]);
        }
    }
    let mut probes = vec![];
    let mut saves = vec![];
    for k in 1..=copies {
        for (ni, n) in nodes.iter().enumerate() {
            let stage_node = if n == "stack" { format!("x{k}.stack") } else { format!("n{k}_{n}") };
            let ac = if fixture == "ac" && ni + 1 == k { "1" } else { "0" };
            probes.push([("k", k.to_string()), ("node", n.clone()), ("stage_node", stage_node), ("ac", ac.to_string())].into_iter().collect());
            saves.push(format!("i(vi{k}_{n})"));
        }
    }
    v.blocks.insert("probe", probes);
    if fixture == "dcstack" {
        saves.push("v(x1.stack)".into());
    }
    saves.push(TEMP_NODE.to_string());
    v.single.insert("saves", saves.join(" "));
    let text = deck::fill_blocks(&t, &v).map_err(|e| format!("decks/iv.sp: {e}"))?;
    let name = match group {
        None => format!("{}/{process}/{fixture}", cell.name),
        Some(g) => format!("{}/{process}/{fixture}-{}", cell.name, g.label),
    };
    Circuit::new(&name, &text, root)
}

/// The jobs' raw vectors of one stage input
#[derive(Default)]
struct InputRuns {
    free: Option<Grid>,
    free_keys: Vec<String>,
    vm: Option<f64>,
    /// Axes of the current table: input, stack, output; and the two output sweeps
    iv_axes: Option<(Vec<f64>, Vec<f64>, Vec<f64>, Vec<f64>, Vec<f64>)>,
    iv: BTreeMap<usize, (Vec<f64>, Vec<f64>)>,
    cap_axes: (Vec<f64>, Vec<f64>),
    ac: BTreeMap<usize, BTreeMap<String, Vec<f64>>>,
}

/// The AC runs of one device group of a stacked stage
struct GroupRuns {
    group: DeviceGroup,
    /// Matrix nodes as the stage cell names them: the gate, then the stack and output nodes
    nodes: Vec<String>,
    coordinates: Vec<Coordinate>,
    axes: Vec<Vec<f64>>,
    /// The grid point of each sweep of a job, over the axes after the gate's
    swept: Vec<usize>,
    ac: BTreeMap<usize, BTreeMap<String, Vec<f64>>>,
}

/// One stage cell at one corner
struct StageUnit {
    cell: usize,
    kind: StageKind,
    corner: Corner,
    inputs: Vec<String>,
    output: String,
    runs: BTreeMap<String, InputRuns>,
    groups: Vec<GroupRuns>,
    outstanding: usize,
    keys: Vec<String>,
    failures: Vec<String>,
    model: Option<StageModel>,
}

enum Dest {
    Free { unit: usize, input: String },
    FreeFine { unit: usize, input: String },
    Iv { unit: usize, input: String, index: usize },
    Ac { unit: usize, input: String, index: usize },
    Group { unit: usize, group: usize, index: usize },
}

impl Dest {
    fn unit(&self) -> usize {
        match self {
            Dest::Free { unit, .. } | Dest::FreeFine { unit, .. } | Dest::Iv { unit, .. } | Dest::Ac { unit, .. } | Dest::Group { unit, .. } => *unit,
        }
    }
}

pub struct CsmStep<'a> {
    cells: &'a [&'a Cell],
    lib: &'a [Cell],
    /// Stage refs of each chosen cell
    refs: Vec<Vec<StageRef>>,
    circuits: BTreeMap<(String, String, String), Circuit>,
    /// The device groups of each stacked stage cell
    groups: BTreeMap<String, Vec<DeviceGroup>>,
    units: Vec<StageUnit>,
    dest: Vec<Dest>,
}

impl<'a> CsmStep<'a> {
    pub fn new(ctx: &Ctx<'a>) -> Result<CsmStep<'a>, String> {
        let su = ctx.setup;
        let mut refs = vec![];
        let mut stage_cells: Vec<(String, StageKind)> = vec![];
        for cell in ctx.cells {
            let r = stage_refs(ctx.root, cell, &su.lib)?;
            for s in &r {
                if !stage_cells.iter().any(|(n, _)| n == &s.cell) {
                    stage_cells.push((s.cell.clone(), s.kind));
                }
            }
            refs.push(r);
        }
        let mut step = CsmStep { cells: ctx.cells, lib: &su.lib.cells, refs, circuits: BTreeMap::new(), groups: BTreeMap::new(), units: vec![], dest: vec![] };
        for (name, kind) in stage_cells {
            let ci = su.lib.cells.iter().position(|c| c.name == name).unwrap();
            let cell = &su.lib.cells[ci];
            if let Some(stack) = kind.stack() {
                let text = std::fs::read_to_string(ctx.root.join(&cell.netlist)).map_err(|e| format!("{}: {e}", cell.netlist.display()))?;
                let inputs: Vec<String> = cell.inputs().iter().map(|p| p.to_string()).collect();
                step.groups.insert(name.clone(), device_groups(&text, &name, &inputs, stack, cell.outputs()[0])?);
            }
            for c in ctx.corners {
                let vdd = su.limits.process_vdd(&c.process)?;
                let fixtures: &[&'static str] = if kind.stack().is_some() { &["iv2", "iv3"] } else { &["iv2", "ac"] };
                for f in fixtures {
                    let key = (name.clone(), c.process.clone(), f.to_string());
                    if !step.circuits.contains_key(&key) {
                        step.circuits.insert(key, iv_circuit(ctx.root, &su.models, cell, kind, &c.process, vdd, f)?);
                    }
                }
                for g in step.groups.get(&name).into_iter().flatten() {
                    let key = (name.clone(), c.process.clone(), format!("ac-{}", g.label));
                    if !step.circuits.contains_key(&key) {
                        step.circuits.insert(key, group_circuit(ctx.root, &su.models, cell, kind, &c.process, vdd, g)?);
                    }
                }
                step.units.push(StageUnit {
                    cell: ci,
                    kind,
                    corner: c.clone(),
                    inputs: cell.inputs().iter().map(|p| p.to_string()).collect(),
                    output: cell.outputs()[0].to_string(),
                    runs: BTreeMap::new(),
                    groups: vec![],
                    outstanding: 0,
                    keys: vec![],
                    failures: vec![],
                    model: None,
                });
            }
        }
        Ok(step)
    }

    fn circuit(&self, ui: usize, fixture: &str) -> Circuit {
        let u = &self.units[ui];
        self.circuits[&(self.lib[u.cell].name.clone(), u.corner.process.clone(), fixture.to_string())].clone()
    }

    fn idle_alters(&self, ui: usize, input: &str) -> Vec<String> {
        let u = &self.units[ui];
        u.inputs.iter().filter(|p| p.as_str() != input).map(|p| format!("alter v{} dc={:e}", node(p), u.kind.idle(u.corner.vdd))).collect()
    }

    fn push(&mut self, d: Dest, job: Job, fixture: &str, cost: f64) -> Tagged {
        let ui = d.unit();
        self.units[ui].outstanding += 1;
        let circuit = self.circuit(ui, fixture);
        self.dest.push(d);
        (PoolJob { circuit, job, cost }, (self.dest.len() - 1) as u64)
    }

    fn job(&self, ui: usize, id: String, alters: Vec<String>, sweeps: Vec<Sweep>, measures: Vec<Measure>) -> Job {
        let u = &self.units[ui];
        Job { trials: None, id: format!("{}/{}/csm/{id}", u.corner.name, self.lib[u.cell].name), temp: u.corner.temp, alterparams: vec![], alters, analysis: "op".into(), stop: None, measures, sweeps }
    }

    fn free_job(&mut self, ui: usize, input: &str) -> Result<Tagged, String> {
        let u = &self.units[ui];
        let (lo, hi) = (-MARGIN, u.corner.vdd + MARGIN);
        sweep_count(lo, hi, FINE)?;
        let (i, o) = (node(input), node(&u.output));
        let sweep = Sweep { alters: vec![], analysis: format!("dc v{i} {lo:e} {hi:e} {FINE:e} v{o} {lo:e} {hi:e} {FINE:e}") };
        let measures = vec![Measure::Vector { name: "i_out".into(), vec: format!("i(vi1_{o})"), imaginary: false }];
        let job = self.job(ui, format!("iv2/{input}"), self.idle_alters(ui, input), vec![sweep], measures);
        Ok(self.push(Dest::Free { unit: ui, input: input.to_string() }, job, "iv2", 2.0))
    }

    /// The fine window's axes about the switching point, on the 1 mV grid so that they meet the
    /// 10 mV axis at its own points
    fn gain_axes(&self, ui: usize, input: &str) -> Result<(Vec<f64>, Vec<f64>), String> {
        let u = &self.units[ui];
        let (lo, hi) = (-MARGIN, u.corner.vdd + MARGIN);
        let vm = u.runs[input].vm.ok_or("no switching point")?;
        let centre = (vm / GAIN_STEP).round() * GAIN_STEP;
        let window = |w: f64| -> Result<Vec<f64>, String> {
            let (a, b) = (round_nv((centre - w).max(lo)), round_nv((centre + w).min(hi)));
            sweep_count(a, b, GAIN_STEP)?;
            Ok(axis(a, b, GAIN_STEP))
        };
        Ok((window(GAIN_WINDOW_IN)?, window(GAIN_WINDOW_OUT)?))
    }

    /// The blocks of the free-stack table that the 10 mV sweep lacks: fine input by 10 mV output,
    /// 10 mV input by fine output, and fine by fine
    fn free_fine_job(&mut self, ui: usize, input: &str) -> Result<Tagged, String> {
        let u = &self.units[ui];
        let (lo, hi) = (-MARGIN, u.corner.vdd + MARGIN);
        let (fin, fout) = self.gain_axes(ui, input)?;
        let (i, o) = (node(input), node(&u.output));
        let (a, b) = (fin[0], fin[fin.len() - 1]);
        let (c, d) = (fout[0], fout[fout.len() - 1]);
        let sweeps = vec![
            Sweep { alters: vec![], analysis: format!("dc v{i} {a:e} {b:e} {GAIN_STEP:e} v{o} {lo:e} {hi:e} {FINE:e}") },
            Sweep { alters: vec![], analysis: format!("dc v{i} {lo:e} {hi:e} {FINE:e} v{o} {c:e} {d:e} {GAIN_STEP:e}") },
            Sweep { alters: vec![], analysis: format!("dc v{i} {a:e} {b:e} {GAIN_STEP:e} v{o} {c:e} {d:e} {GAIN_STEP:e}") },
        ];
        let measures = vec![Measure::Vector { name: "i_out".into(), vec: format!("i(vi1_{o})"), imaginary: false }];
        let job = self.job(ui, format!("iv2fine/{input}"), self.idle_alters(ui, input), sweeps, measures);
        Ok(self.push(Dest::FreeFine { unit: ui, input: input.to_string() }, job, "iv2", 2.0))
    }

    fn iv_jobs(&mut self, ui: usize, input: &str) -> Result<Vec<Tagged>, String> {
        let u = &self.units[ui];
        let vdd = u.corner.vdd;
        let (lo, hi) = (-MARGIN, vdd + MARGIN);
        let vm = u.runs[input].vm.ok_or("no switching point")?;
        let centre = (vm / FINE).round() * FINE;
        let (wlo, whi) = (round_nv((centre - WINDOW).max(lo)), round_nv((centre + WINDOW).min(hi)));
        sweep_count(lo, hi, COARSE)?;
        let coarse = axis(lo, hi, COARSE);
        let fine = axis(wlo, whi, FINE);
        sweep_count(wlo, whi, FINE)?;
        let outer = union(&coarse, &fine);
        let (i, o) = (node(input), node(&u.output));
        let sweeps = vec![
            Sweep { alters: vec![], analysis: format!("dc v{o} {lo:e} {hi:e} {COARSE:e} vstack {lo:e} {hi:e} {COARSE:e}") },
            Sweep { alters: vec![], analysis: format!("dc v{o} {wlo:e} {whi:e} {FINE:e} vstack {lo:e} {hi:e} {COARSE:e}") },
        ];
        let measures = vec![
            Measure::Vector { name: "i_out".into(), vec: format!("i(vi1_{o})"), imaginary: false },
            Measure::Vector { name: "i_stack".into(), vec: "i(vi1_stack)".into(), imaginary: false },
        ];
        let idle = self.idle_alters(ui, input);
        let mut jobs = vec![];
        for (k, x) in outer.iter().enumerate() {
            let mut alters = idle.clone();
            alters.push(format!("alter v{i} dc={x:e}"));
            let job = self.job(ui, format!("iv3/{input}/{k}"), alters, sweeps.clone(), measures.clone());
            jobs.push(self.push(Dest::Iv { unit: ui, input: input.to_string(), index: k }, job, "iv3", 0.2));
        }
        let r = self.units[ui].runs.get_mut(input).unwrap();
        r.iv_axes = Some((outer.clone(), coarse.clone(), outer, coarse, fine));
        Ok(jobs)
    }

    /// The AC jobs of an inverter stage's input: a job an input bias, a sweep an output bias
    fn ac_jobs(&mut self, ui: usize, input: &str) -> Vec<Tagged> {
        let u = &self.units[ui];
        let (lo, hi) = (-MARGIN, u.corner.vdd + MARGIN);
        let vk = axis(lo, hi, CAP_INVERTER_STEP);
        let vout = axis(lo, hi, CAP_INVERTER_STEP);
        let o = node(&u.output);
        let measures = ac_measures(&[node(input), o.clone()], &[node(input), o.clone()]);
        let sweeps: Vec<Sweep> = vout.iter().map(|y| Sweep { alters: vec![format!("alter v{o} dc={y:e}")], analysis: format!("ac lin 1 {AC_FREQUENCY:e} {AC_FREQUENCY:e}") }).collect();
        let idle = self.idle_alters(ui, input);
        let cost = sweeps.len() as f64 * 0.003;
        let mut jobs = vec![];
        for (k, x) in vk.iter().enumerate() {
            let mut alters = idle.clone();
            alters.push(format!("alter v{} dc={x:e}", node(input)));
            let job = self.job(ui, format!("ac/{input}/{k}"), alters, sweeps.clone(), measures.clone());
            jobs.push(self.push(Dest::Ac { unit: ui, input: input.to_string(), index: k }, job, "ac", cost));
        }
        self.units[ui].runs.entry(input.to_string()).or_default().cap_axes = (vk, vout);
        jobs
    }

    /// The AC jobs of one device group: a job a gate bias, a sweep a point of the other axes. A
    /// group over the stack node and the output runs over their difference and the output, and its
    /// points whose stack node lies far outside the range that no lookup reaches are not run.
    fn group_jobs(&mut self, ui: usize, index: usize) -> Result<Vec<Tagged>, String> {
        let u = &self.units[ui];
        let cell = &self.lib[u.cell];
        let vdd = u.corner.vdd;
        let (lo, hi) = (-MARGIN, vdd + MARGIN);
        let group = self.groups[&cell.name][index].clone();
        let stack = u.kind.stack().ok_or("a device group of a stage without a stack")?;
        let (nodes, coordinates) = group.nodes(stack, &u.output)?;
        let idle = u.kind.idle(vdd);
        let (gate_axis, mut axes, mut points) = if nodes.len() == 3 {
            let difference = line_axis(0.0, lo - hi, hi - lo);
            let output = axis(lo, hi, CAP_STEP);
            let o = node(&u.output);
            let mut points = vec![];
            for (j, y) in output.iter().enumerate() {
                for (i, d) in difference.iter().enumerate() {
                    if reached(&difference, &output, i, j, lo, hi) {
                        points.push((i + difference.len() * j, vec![format!("alter vstack dc={:e}", round_nv(y + d)), format!("alter v{o} dc={y:e}")]));
                    }
                }
            }
            (union(&axis(lo, hi, CAP_STEP), &[idle]), vec![difference, output], points)
        } else {
            let rail = group.channel_rail(vdd).ok_or_else(|| format!("device group {} has no rail", group.label))?;
            let along = line_axis(rail, lo, hi);
            let n = node(&nodes[1]);
            let points = along.iter().enumerate().map(|(i, x)| (i, vec![format!("alter v{n} dc={x:e}")])).collect();
            (union(&axis(lo, hi, CAP_GROUP_STEP), &[idle]), vec![along], points)
        };
        axes.insert(0, gate_axis.clone());

        let roles: Vec<String> = nodes.iter().map(|n| node(n)).collect();
        let mut all: Vec<String> = u.inputs.iter().map(|p| node(p)).collect();
        all.push("stack".into());
        all.push(node(&u.output));
        let measures = ac_measures(&roles, &all);
        let sweeps: Vec<Sweep> = points.iter_mut().map(|(_, alters)| Sweep { alters: std::mem::take(alters), analysis: format!("ac lin 1 {AC_FREQUENCY:e} {AC_FREQUENCY:e}") }).collect();
        let swept: Vec<usize> = points.iter().map(|(p, _)| *p).collect();
        let others: Vec<String> = u.inputs.iter().filter(|p| !p.eq_ignore_ascii_case(&group.gate)).map(|p| format!("alter v{} dc={idle:e}", node(p))).collect();
        let cost = sweeps.len() as f64 * 0.003;
        let fixture = format!("ac-{}", group.label);
        let mut jobs = vec![];
        for (k, x) in gate_axis.iter().enumerate() {
            let mut alters = others.clone();
            alters.push(format!("alter v{} dc={x:e}", node(&group.gate)));
            let job = self.job(ui, format!("ac/{}/{k}", group.label), alters, sweeps.clone(), measures.clone());
            jobs.push(self.push(Dest::Group { unit: ui, group: index, index: k }, job, &fixture, cost));
        }
        self.units[ui].groups.push(GroupRuns { group, nodes, coordinates, axes, swept, ac: BTreeMap::new() });
        Ok(jobs)
    }

    /// The capacitance of one device group from its runs. A point that was not run takes the value
    /// of the nearest point run along the difference axis, since no lookup reaches it.
    fn assemble_group(&self, runs: &GroupRuns) -> Result<DeviceTables, String> {
        let omega = 2.0 * std::f64::consts::PI * AC_FREQUENCY;
        let shape: Vec<usize> = runs.axes.iter().map(|a| a.len()).collect();
        let (ng, rest) = (shape[0], shape[1..].iter().product::<usize>());
        let first = shape[1];
        let roles: Vec<String> = runs.nodes.iter().map(|n| node(n)).collect();
        let mut caps = vec![];
        for n in &roles {
            let mut row = vec![];
            for c in &roles {
                let name = format!("y_{n}_{c}");
                let mut values: Vec<Option<f64>> = vec![None; ng * rest];
                for k in 0..ng {
                    let y = runs.ac.get(&k).and_then(|m| m.get(&name)).ok_or_else(|| format!("group {}: no AC sweep {k} of {name}", runs.group.label))?;
                    if y.len() != runs.swept.len() {
                        return Err(format!("group {}: AC sweep {k} of {name} holds {} points, {} expected", runs.group.label, y.len(), runs.swept.len()));
                    }
                    for (p, im) in runs.swept.iter().zip(y) {
                        values[k + ng * p] = Some(-im / omega);
                    }
                }
                let mut full = vec![0.0; ng * rest];
                for k in 0..ng {
                    for p in 0..rest {
                        let (i, j) = (p % first, p / first);
                        let nearest = (0..first).filter(|q| values[k + ng * (q + first * j)].is_some()).min_by(|a, b| a.abs_diff(i).cmp(&b.abs_diff(i)));
                        let q = nearest.ok_or_else(|| format!("group {}: no point run at output index {j}", runs.group.label))?;
                        full[k + ng * p] = values[k + ng * (q + first * j)].unwrap();
                    }
                }
                row.push(Grid::new(runs.axes.clone(), full)?);
            }
            caps.push(row);
        }
        Ok(DeviceTables { label: runs.group.label.clone(), nodes: runs.nodes.clone(), coordinates: runs.coordinates.clone(), caps })
    }

    /// Tables of one stage unit from its runs
    fn assemble(&self, ui: usize) -> Result<StageModel, String> {
        let u = &self.units[ui];
        let stacked = u.kind.stack().is_some();
        let omega = 2.0 * std::f64::consts::PI * AC_FREQUENCY;
        let o = node(&u.output);
        let mut per_input = vec![];
        for input in &u.inputs {
            let r = &u.runs[input];
            let i = node(input);
            let mut nodes = vec![input.clone()];
            let mut roles = vec![i.clone()];
            if stacked {
                nodes.push("stack".into());
                roles.push("stack".into());
            }
            nodes.push(u.output.clone());
            roles.push(o.clone());

            // Currents
            let currents = if stacked {
                let (vk, _, vout, coarse, fine) = r.iv_axes.clone().ok_or("no current sweeps")?;
                let vint = coarse.clone();
                let (nk, ni, no) = (vk.len(), vint.len(), vout.len());
                let mut i_out = vec![0.0; nk * ni * no];
                let mut i_stack = vec![0.0; nk * ni * no];
                for a in 0..nk {
                    let (vo, vs) = r.iv.get(&a).ok_or_else(|| format!("input {input}: no current sweep {a}"))?;
                    let want = coarse.len() * ni + fine.len() * ni;
                    if vo.len() != want || vs.len() != want {
                        return Err(format!("input {input}: current sweep {a} holds {} points, {want} expected", vo.len()));
                    }
                    for (part, outs, offset) in [(0, &coarse, 0usize), (1, &fine, coarse.len() * ni)] {
                        let _ = part;
                        for b in 0..ni {
                            for (c, y) in outs.iter().enumerate() {
                                let l = vout.iter().position(|v| v == y).unwrap();
                                let src = offset + c + outs.len() * b;
                                let dst = a + nk * (b + ni * l);
                                i_out[dst] = vo[src];
                                i_stack[dst] = vs[src];
                            }
                        }
                    }
                }
                let axes = vec![vk.clone(), vint.clone(), vout.clone()];
                vec![(u.output.clone(), Grid::new(axes.clone(), i_out)?), ("stack".to_string(), Grid::new(axes, i_stack)?)]
            } else {
                vec![(u.output.clone(), r.free.clone().ok_or("no current table")?)]
            };

            // Capacitances of an inverter stage; a stacked stage's are its device groups'
            let (vk, vout) = r.cap_axes.clone();
            let axes = vec![vk.clone(), vout.clone()];
            let per_job = vout.len();
            let mut caps = vec![];
            for n in roles.iter().filter(|_| !stacked) {
                let mut row = vec![];
                for c in &roles {
                    let name = format!("y_{n}_{c}");
                    let mut values = vec![0.0; vk.len() * per_job];
                    for a in 0..vk.len() {
                        let y = r.ac.get(&a).and_then(|m| m.get(&name)).ok_or_else(|| format!("input {input}: no AC sweep {a} of {name}"))?;
                        if y.len() != per_job {
                            return Err(format!("input {input}: AC sweep {a} of {name} holds {} points, {per_job} expected", y.len()));
                        }
                        for (p, im) in y.iter().enumerate() {
                            // The probe's current flows out of the stage
                            values[a + vk.len() * p] = -im / omega;
                        }
                    }
                    row.push(Grid::new(axes.clone(), values)?);
                }
                caps.push(row);
            }
            per_input.push(InputTables { input: Some(input.clone()), nodes, currents, caps });
        }

        // The idle stage: the first input's tables at its idle level
        let idle_tables = if stacked {
            let first = &per_input[0];
            let level = u.kind.idle(u.corner.vdd);
            let slice = |g: &Grid| -> Result<Grid, String> {
                let a = g.axes[0].iter().position(|x| (x - level).abs() < 1e-9).ok_or_else(|| format!("the idle level {level} V is not on the input axis"))?;
                let n0 = g.axes[0].len();
                let rest: usize = g.values.len() / n0;
                Grid::new(g.axes[1..].to_vec(), (0..rest).map(|p| g.values[a + n0 * p]).collect())
            };
            let currents = first.currents.iter().map(|(n, g)| Ok((n.clone(), slice(g)?))).collect::<Result<Vec<_>, String>>()?;
            let caps = first.caps.iter().skip(1).map(|row| row[1..].iter().map(slice).collect::<Result<Vec<_>, _>>()).collect::<Result<Vec<_>, _>>()?;
            Some(InputTables { input: None, nodes: first.nodes[1..].to_vec(), currents, caps })
        } else {
            None
        };
        Ok(StageModel {
            kind: u.kind.name().to_string(),
            inputs: u.inputs.clone(),
            output: u.output.clone(),
            stack: if stacked { Some("stack".into()) } else { None },
            idle: u.inputs.iter().map(|p| (p.clone(), u.kind.idle(u.corner.vdd))).collect(),
            per_input,
            idle_tables,
            devices: u.groups.iter().map(|g| self.assemble_group(g)).collect::<Result<_, _>>()?,
        })
    }

    /// Each chosen cell's model at each corner, or why it has none; with the switching points and
    /// the cache keys of its stages' runs.
    pub fn models(&mut self) -> Vec<(usize, Corner, Result<(CellModel, Vec<(usize, String, f64)>, Vec<String>), String>)> {
        for ui in 0..self.units.len() {
            if self.units[ui].failures.is_empty() && self.units[ui].outstanding == 0 {
                match self.assemble(ui) {
                    Ok(m) => self.units[ui].model = Some(m),
                    Err(e) => {
                        let msg = format!("{} at {}: {e}", self.lib[self.units[ui].cell].name, self.units[ui].corner.name);
                        self.units[ui].failures.push(msg);
                    }
                }
            } else if self.units[ui].failures.is_empty() {
                let u = &self.units[ui];
                let msg = format!("{} at {}: {} jobs never finished", self.lib[u.cell].name, u.corner.name, u.outstanding);
                self.units[ui].failures.push(msg);
            }
        }
        let mut out = vec![];
        for (ci, cell) in self.cells.iter().enumerate() {
            let corners: Vec<Corner> = self.units.iter().map(|u| u.corner.clone()).fold(vec![], |mut v, c| {
                if !v.iter().any(|x: &Corner| x.name == c.name) {
                    v.push(c);
                }
                v
            });
            for corner in corners {
                out.push((ci, corner.clone(), self.cell_model(cell, ci, &corner)));
            }
        }
        out
    }

    /// The static output current tables over (V_in, V_out), the stack node at its DC value, along
    /// the chain of stages from the cell's input `pin` to its output, the other inputs idle; with
    /// the cache keys of their sweeps.
    pub fn dc_chain(&self, ci: usize, corner: &str, pin: &str) -> Result<(Vec<Grid>, Vec<String>), String> {
        let mut grids = vec![];
        let mut keys = vec![];
        let mut node = pin.to_string();
        for (si, r) in self.refs[ci].iter().enumerate() {
            let Some((stage_pin, _)) = r.inputs.iter().find(|(_, n)| *n == node) else {
                return Err(format!("stage {si} ({}) is not driven by {node}", r.cell));
            };
            let u = self
                .units
                .iter()
                .find(|u| self.lib[u.cell].name == r.cell && u.corner.name == corner)
                .ok_or_else(|| format!("no stage unit of {} at {corner}", r.cell))?;
            let runs = u.runs.get(stage_pin).ok_or_else(|| format!("stage {si} ({}): no runs of input {stage_pin}", r.cell))?;
            let Some(g) = &runs.free else {
                return Err(format!("stage {si} ({}): no current table of input {stage_pin}", r.cell));
            };
            grids.push(g.clone());
            keys.extend(runs.free_keys.iter().cloned());
            node = r.output.1.clone();
        }
        let cell = self.cells[ci];
        if node != cell.outputs()[0] {
            return Err(format!("{}: the chain from {pin} ends at {node}, not at the output", cell.name));
        }
        Ok((grids, keys))
    }

    pub fn failures(&self) -> Vec<String> {
        self.units.iter().flat_map(|u| u.failures.iter().cloned()).collect()
    }

    fn cell_model(&self, cell: &Cell, ci: usize, corner: &Corner) -> Result<(CellModel, Vec<(usize, String, f64)>, Vec<String>), String> {
        let mut stages = vec![];
        let mut vms = vec![];
        let mut keys = vec![];
        for (si, r) in self.refs[ci].iter().enumerate() {
            let u = self
                .units
                .iter()
                .find(|u| self.lib[u.cell].name == r.cell && u.corner.name == corner.name)
                .ok_or_else(|| format!("no stage unit of {} at {}", r.cell, corner.name))?;
            if !u.failures.is_empty() {
                return Err(format!("stage {} ({}): {}", si, r.cell, u.failures[0].lines().next().unwrap_or("")));
            }
            let m = u.model.as_ref().ok_or_else(|| format!("stage {si} ({}) has no model", r.cell))?;
            // The stack node gets its stage's number, so that stages never share one
            let stack = crate::steps::capacitance::stack_name(si);
            let rename = |p: &str| -> String {
                if let Some((_, n)) = r.inputs.iter().find(|(sp, _)| sp == p) {
                    n.clone()
                } else if r.output.0 == p {
                    r.output.1.clone()
                } else if p == "stack" {
                    stack.clone()
                } else {
                    p.to_string()
                }
            };
            let mut m = m.clone();
            m.inputs = m.inputs.iter().map(|p| rename(p)).collect();
            m.output = rename(&m.output);
            m.stack = m.stack.as_deref().map(rename);
            m.idle = m.idle.iter().map(|(p, v)| (rename(p), *v)).collect();
            for d in m.devices.iter_mut() {
                d.nodes = d.nodes.iter().map(|p| rename(p)).collect();
                for c in d.coordinates.iter_mut() {
                    *c = match c {
                        Coordinate::Node(n) => Coordinate::Node(rename(n)),
                        Coordinate::Difference(a, b) => Coordinate::Difference(rename(a), rename(b)),
                    };
                }
            }
            for t in m.per_input.iter_mut().chain(m.idle_tables.iter_mut()) {
                t.input = t.input.as_ref().map(|p| rename(p));
                t.nodes = t.nodes.iter().map(|p| rename(p)).collect();
                for (n, _) in t.currents.iter_mut() {
                    *n = rename(n);
                }
            }
            for (input, runs) in &u.runs {
                if let Some(vm) = runs.vm {
                    vms.push((si, rename(input), vm));
                }
            }
            keys.extend(u.keys.iter().cloned());
            stages.push(m);
        }
        let mut ports: Vec<String> = cell.inputs().iter().map(|p| p.to_string()).collect();
        ports.extend(SUPPLY_PORTS.iter().map(|s| s.to_string()));
        ports.extend(cell.outputs().iter().map(|p| p.to_string()));
        keys.sort();
        keys.dedup();
        Ok((CellModel { cell: cell.name.clone(), corner: corner.name.clone(), vdd: corner.vdd, ports, stages }, vms, keys))
    }
}

impl Step for CsmStep<'_> {
    fn name(&self) -> &'static str {
        "csm"
    }

    fn circuits(&self) -> usize {
        self.circuits.len()
    }

    fn first_jobs(&mut self) -> Result<Vec<Tagged>, String> {
        let mut jobs = vec![];
        for ui in 0..self.units.len() {
            let stacked = self.units[ui].kind.stack().is_some();
            for input in self.units[ui].inputs.clone() {
                self.units[ui].runs.entry(input.clone()).or_default();
                jobs.push(self.free_job(ui, &input)?);
                if !stacked {
                    jobs.extend(self.ac_jobs(ui, &input));
                }
            }
            let groups = self.groups.get(&self.lib[self.units[ui].cell].name).map_or(0, |g| g.len());
            for g in 0..groups {
                jobs.extend(self.group_jobs(ui, g)?);
            }
        }
        Ok(jobs)
    }

    fn outcome(&mut self, tag: u64, out: &Outcome) -> Vec<Tagged> {
        let d = match &self.dest[tag as usize] {
            Dest::Free { unit, input } => Dest::Free { unit: *unit, input: input.clone() },
            Dest::FreeFine { unit, input } => Dest::FreeFine { unit: *unit, input: input.clone() },
            Dest::Iv { unit, input, index } => Dest::Iv { unit: *unit, input: input.clone(), index: *index },
            Dest::Ac { unit, input, index } => Dest::Ac { unit: *unit, input: input.clone(), index: *index },
            Dest::Group { unit, group, index } => Dest::Group { unit: *unit, group: *group, index: *index },
        };
        let ui = d.unit();
        self.units[ui].outstanding -= 1;
        let result = match out {
            Outcome::Failed(_) => {
                self.units[ui].failures.push(failure_text(out).unwrap_or_default());
                return vec![];
            }
            Outcome::Ok { result, key, .. } => {
                self.units[ui].keys.push(key.clone());
                result
            }
        };
        if !self.units[ui].failures.is_empty() {
            return vec![];
        }
        let key = match out {
            Outcome::Ok { key, .. } => key.clone(),
            Outcome::Failed(_) => unreachable!(),
        };
        let vec_of = |name: &str| result.vectors.get(name).cloned().ok_or_else(|| format!("{}: no vector {name} in its result", result.id));
        let r: Result<Vec<Tagged>, String> = (|| match &d {
            Dest::Free { input, .. } => {
                let input = input.clone();
                let u = &self.units[ui];
                let a = axis(-MARGIN, u.corner.vdd + MARGIN, FINE);
                let g = Grid::new(vec![a.clone(), a], vec_of("i_out")?)?;
                let vm = switching_point(&g).map_err(|e| format!("{}: {e}", result.id))?;
                let stacked = u.kind.stack().is_some();
                let runs = self.units[ui].runs.get_mut(&input).unwrap();
                runs.free = Some(g);
                runs.free_keys.push(key);
                runs.vm = Some(vm);
                let mut jobs = vec![self.free_fine_job(ui, &input)?];
                if stacked {
                    jobs.extend(self.iv_jobs(ui, &input)?);
                }
                Ok(jobs)
            }
            Dest::FreeFine { input, .. } => {
                let input = input.clone();
                let (fin, fout) = self.gain_axes(ui, &input)?;
                let runs = self.units[ui].runs.get_mut(&input).unwrap();
                let coarse = runs.free.clone().ok_or("no 10 mV free-stack table")?;
                let g = refine(&coarse, &fin, &fout, &vec_of("i_out")?).map_err(|e| format!("{}: {e}", result.id))?;
                runs.free = Some(g);
                runs.free_keys.push(key);
                Ok(vec![])
            }
            Dest::Iv { input, index, .. } => {
                let (input, index) = (input.clone(), *index);
                let v = (vec_of("i_out")?, vec_of("i_stack")?);
                self.units[ui].runs.get_mut(&input).unwrap().iv.insert(index, v);
                Ok(vec![])
            }
            Dest::Ac { input, index, .. } => {
                let (input, index) = (input.clone(), *index);
                self.units[ui].runs.get_mut(&input).unwrap().ac.insert(index, result.vectors.clone());
                Ok(vec![])
            }
            Dest::Group { group, index, .. } => {
                let (group, index) = (*group, *index);
                self.units[ui].groups[group].ac.insert(index, result.vectors.clone());
                Ok(vec![])
            }
        })();
        match r {
            Ok(j) => j,
            Err(e) => {
                self.units[ui].failures.push(e);
                vec![]
            }
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    // A plane sampled at 0.1 V, then at 0.05 V in a window of each axis: the joined table is the
    // plane at every point of the union
    #[test]
    fn refine_joins_the_fine_blocks() {
        let f = |x: f64, y: f64| 1e-4 * x - 3e-5 * y + 2e-6 * x * y;
        let cin = axis(0.0, 0.4, 0.1);
        let cout = axis(0.0, 0.3, 0.1);
        let mut cv = vec![];
        for y in &cout {
            for x in &cin {
                cv.push(f(*x, *y));
            }
        }
        let coarse = Grid::new(vec![cin.clone(), cout.clone()], cv).unwrap();
        let (fin, fout) = (axis(0.1, 0.2, 0.05), axis(0.2, 0.3, 0.05));
        let mut fine = vec![];
        for (a, b) in [(&fin, &cout), (&cin, &fout), (&fin, &fout)] {
            for y in b {
                for x in a {
                    fine.push(f(*x, *y));
                }
            }
        }
        let g = refine(&coarse, &fin, &fout, &fine).unwrap();
        assert_eq!((g.axes[0].len(), g.axes[1].len()), (6, 5));
        for (j, y) in g.axes[1].iter().enumerate() {
            for (i, x) in g.axes[0].iter().enumerate() {
                assert!((g.values[i + 6 * j] - f(*x, *y)).abs() < 1e-15);
            }
        }
        assert!(refine(&coarse, &fin, &fout, &fine[1..]).unwrap_err().contains("points"));
        let mut off = fine.clone();
        // the first fine point sits on the 10 mV sweep's (0.1, 0.0)
        off[0] *= 1.01;
        assert!(refine(&coarse, &fin, &fout, &off).unwrap_err().contains("disagree"));
    }

    #[test]
    fn axes_end_on_both_rails_and_join() {
        let a = axis(-0.2, 2.15, 0.1);
        assert_eq!((a[0], *a.last().unwrap()), (-0.2, 2.15));
        assert!(a.windows(2).all(|w| w[1] - w[0] <= 0.1 + 1e-12));
        assert_eq!(axis(-0.2, 2.0, 0.05).len(), 45);
        let u = union(&axis(-0.2, 2.0, 0.05), &axis(0.7, 0.9, 0.01));
        assert_eq!(u.len(), 45 + 21 - 5);
        assert!(sweep_count(-0.2, 2.15, 0.05).is_ok());
        assert!(sweep_count(-0.2, 2.15, 0.1).is_err());
    }

    // A stage whose output current is (V_m - V_out) + 2 (V_m - V_in) on a grid
    fn stage(vm: f64) -> Grid {
        let a = axis(-0.2, 2.0, 0.05);
        let mut v = vec![];
        for y in &a {
            for x in &a {
                v.push((vm - y) + 2.0 * (vm - x));
            }
        }
        Grid::new(vec![a.clone(), a], v).unwrap()
    }

    #[test]
    fn switching_point_between_grid_points() {
        assert!((switching_point(&stage(0.8237)).unwrap() - 0.8237).abs() < 1e-9);
        assert!((switching_point(&stage(0.1)).unwrap() - 0.1).abs() < 1e-9);
    }

    #[test]
    fn switching_point_fails_without_one_crossing() {
        let mut g = stage(5.0);
        assert!(switching_point(&g).is_err());
        g.values.iter_mut().for_each(|v| *v = -*v);
        assert!(switching_point(&g).is_err());
        let a = axis(0.0, 1.5, 0.5);
        let mut v = vec![0.0; 16];
        for (k, d) in [1.0, -1.0, 1.0, -1.0].iter().enumerate() {
            v[k + 4 * k] = *d;
        }
        let g = Grid::new(vec![a.clone(), a], v).unwrap();
        assert!(switching_point(&g).unwrap_err().contains("more than once"));
    }
}
