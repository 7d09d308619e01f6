//! The direct check of a stage's capacitance matrix on the transistor netlist (decks/cap.sp).
//! Every stage node is held by a DC source at its bias while one of them is swept in a triangle
//! through its bias and back. The static currents cross the same voltages at the same rate on both
//! legs, so each source's charge on the rising leg less that on the falling leg leaves one column
//! of the matrix. The model's tables, looked up at the same point, must hold each entry.

use super::stages::StageKind;
use super::InputTables;
use crate::corners::Corner;
use crate::deck;
use crate::ngspice::job::{Job, JobResult, Measure, Sweep, TEMP_NODE};
use crate::ngspice::pool::Circuit;
use crate::nldm::num;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// Half the swing of the ramped node (V)
pub const DV: f64 = 25e-3;
/// Slew of the ramped node (V/s). An entry falls with the rate, by about the rate times 0.1 ps over
/// 2 DV (inv_1 at tt, 27 C, mid-rail, 0.1 to 20 V/ns), so the rate is held to about 0.05 % of error.
pub const RATE: f64 = 2.5e8;
/// Flat start after the DC operating point (s)
pub const T_HOLD: f64 = 20e-12;
/// Largest time steps on each leg
pub const STEPS_PER_LEG: f64 = 100.0;
/// An entry holds within this share of the direct figure, or the floor where that is larger.
pub const CAP_ERROR_PCT: f64 = 5.0;
pub const CAP_ERROR_FLOOR: f64 = 0.1e-15;
/// The capacitance tables' bias step (V); check points sit at the centres of its cells.
pub const GRID_STEP: f64 = 0.1;
/// Input and output biases as shares of VDD, before they are moved to a cell centre
pub const BIAS_SHARES: [f64; 3] = [0.27, 0.53, 0.81];

/// A stage as the fixture sees it: the subcircuit instantiated as x1, the stage's nodes, and every
/// node that gets a source, as (node, net from the top level). Sourced nodes outside the stage are
/// held, the stage's other inputs at their idle level and the rest at 0 V.
#[derive(Debug, Clone, PartialEq)]
pub struct StageCell {
    /// "inv", "nor2" or "nand2"
    pub kind: String,
    pub subckt: String,
    pub netlist: PathBuf,
    pub inputs: Vec<String>,
    pub output: String,
    /// The stack node's name among `nets`
    pub stack: Option<String>,
    /// x1's nodes in port order
    pub ports: Vec<String>,
    pub nets: Vec<(String, String)>,
    /// Whether the kit's device models are loaded (a transistor netlist) or not (a CSM)
    pub kit: bool,
}

impl StageCell {
    /// The stage of a kind with the twins' port and node names (A, B, Y, stack). The netlist must
    /// hold the subcircuit and, for a stage with a stack, a device on the stack node, because a
    /// source on a missing node would measure nothing.
    pub fn of_kind(kind: &str, subckt: &str, netlist: &Path) -> Result<StageCell, String> {
        let (inputs, stack): (Vec<&str>, Option<&str>) = match kind {
            "inv" => (vec!["A"], None),
            "nor2" | "nand2" => (vec!["A", "B"], Some("stack")),
            _ => return Err(format!("stage kind {kind:?} is not inv, nor2 or nand2")),
        };
        let text = std::fs::read_to_string(netlist).map_err(|e| format!("{}: {e}", netlist.display()))?;
        let mut body: Option<Vec<String>> = None;
        for line in text.lines() {
            let w: Vec<String> = line.split_whitespace().map(|x| x.to_ascii_lowercase()).collect();
            if w.len() >= 2 && w[0] == ".subckt" && w[1] == subckt.to_ascii_lowercase() {
                let mut ports: Vec<String> = inputs.iter().map(|i| i.to_ascii_lowercase()).collect();
                ports.extend(crate::cells::SUPPLY_PORTS.iter().map(|s| s.to_ascii_lowercase()));
                ports.push("y".into());
                if w[2..] != ports[..] {
                    return Err(format!("{}: {subckt} has ports {}, a {kind} stage needs {}", netlist.display(), w[2..].join(" "), ports.join(" ")));
                }
                body = Some(vec![]);
            } else if w.first().map(|x| x.as_str()) == Some(".ends") {
                if body.is_some() {
                    break;
                }
            } else if let Some(b) = body.as_mut() {
                b.extend(w);
            }
        }
        let body = body.ok_or_else(|| format!("{}: no .subckt {subckt}", netlist.display()))?;
        if let Some(s) = stack {
            if !body.iter().any(|w| w == s) {
                return Err(format!("{}: {subckt} has no node {s}", netlist.display()));
            }
        }
        let mut ports: Vec<String> = inputs.iter().map(|i| i.to_ascii_lowercase()).collect();
        ports.extend(crate::cells::SUPPLY_PORTS.iter().map(|s| s.to_ascii_lowercase()));
        ports.push("y".into());
        let mut nets: Vec<(String, String)> = inputs.iter().map(|i| (i.to_string(), i.to_ascii_lowercase())).collect();
        if let Some(s) = stack {
            nets.push((s.to_string(), format!("x1.{s}")));
        }
        nets.push(("Y".into(), "y".into()));
        Ok(StageCell {
            kind: kind.into(),
            subckt: subckt.into(),
            netlist: netlist.to_path_buf(),
            inputs: inputs.iter().map(|s| s.to_string()).collect(),
            output: "Y".into(),
            stack: stack.map(|s| s.to_string()),
            ports,
            nets,
            kit: true,
        })
    }

    /// A stage inside a cell or its model: `nets` gives every sourced node of the cell (its signal
    /// ports, the nodes between stages, the stack nodes) with its net from the top level.
    #[allow(clippy::too_many_arguments)]
    pub fn in_cell(kind: &str, subckt: &str, netlist: &Path, ports: Vec<String>, inputs: Vec<String>, stack: Option<String>, output: String, nets: Vec<(String, String)>, kit: bool) -> Result<StageCell, String> {
        for n in inputs.iter().chain(stack.iter()).chain([&output]) {
            if !nets.iter().any(|(x, _)| x == n) {
                return Err(format!("{subckt}: stage node {n} has no source"));
            }
        }
        Ok(StageCell { kind: kind.into(), subckt: subckt.into(), netlist: netlist.to_path_buf(), inputs, output, stack, ports, nets, kit })
    }

    /// Level of an input that leaves the output to the others
    pub fn idle(&self, vdd: f64) -> f64 {
        if self.kind == "nand2" {
            vdd
        } else {
            0.0
        }
    }

    /// The rail the stage's series stack hangs from, none for a stage without a stack
    pub fn stack_rail(&self, vdd: f64) -> Option<f64> {
        StageKind::parse(&self.kind).ok().and_then(|k| k.stack_rail(vdd))
    }

    /// Every node that gets a source, as (source suffix, net from the top level)
    fn sources(&self) -> Vec<(String, String)> {
        self.nets.iter().map(|(n, net)| (source(n), net.clone())).collect()
    }

    /// The level of a sourced node that the point does not set
    fn held(&self, node: &str, vdd: f64) -> f64 {
        if self.inputs.iter().any(|i| source(i) == node) {
            self.idle(vdd)
        } else {
            0.0
        }
    }
}

fn source(node: &str) -> String {
    node.to_ascii_lowercase()
}

/// One bias point of one input's matrix, the other inputs idle.
#[derive(Debug, Clone, PartialEq)]
pub struct CheckPoint {
    pub input: String,
    /// (node, V) in the tables' axis order: the input, the stack node where there is one, the output
    pub bias: Vec<(String, f64)>,
    /// The stack node sits at the stage's own DC value for the input and output
    pub in_use: bool,
}

impl CheckPoint {
    pub fn label(&self) -> String {
        let text = self.bias.iter().map(|(n, v)| format!("{n}={v:.3}")).collect::<Vec<_>>().join(" ");
        if self.in_use {
            text + " in use"
        } else {
            text
        }
    }

    pub fn voltages(&self) -> Vec<f64> {
        self.bias.iter().map(|(_, v)| *v).collect()
    }
}

/// The centre of the grid cell that holds `v`
fn cell_centre(v: f64) -> f64 {
    (2.0 * (v / GRID_STEP).floor() + 1.0) / (2.0 / GRID_STEP)
}

/// Three input biases by three output biases for each input of the stage. The stack node sits
/// between the output and the rail its stack hangs from, where its DC value lies.
pub fn check_points(stage: &StageCell, vdd: f64) -> Vec<CheckPoint> {
    let levels: Vec<f64> = BIAS_SHARES.iter().map(|s| cell_centre(s * vdd)).collect();
    let mut points = vec![];
    for input in &stage.inputs {
        for &vin in &levels {
            for &vout in &levels {
                let mut bias = vec![(input.clone(), vin)];
                if let (Some(s), Some(rail)) = (&stage.stack, stage.stack_rail(vdd)) {
                    bias.push((s.clone(), cell_centre(0.5 * (vout + rail))));
                }
                bias.push((stage.output.clone(), vout));
                points.push(CheckPoint { input: input.clone(), bias, in_use: false });
            }
        }
    }
    points
}

/// Output biases of the in-use points as shares of VDD, before they are moved to a cell centre
pub const IN_USE_OUTPUT_SHARES: [f64; 4] = [0.27, 0.53, 0.68, 0.81];
/// How far a stack's DC value may lie outside the span from the output to the stack's rail (V)
pub const STACK_DC_MARGIN: f64 = 0.25;

/// The (input, output) biases of a stacked stage's in-use points, input outer
pub fn in_use_biases(vdd: f64) -> Vec<(f64, f64)> {
    let mut biases = vec![];
    for s in BIAS_SHARES {
        for t in IN_USE_OUTPUT_SHARES {
            biases.push((cell_centre(s * vdd), cell_centre(t * vdd)));
        }
    }
    biases
}

/// The points of a stacked stage where it sits in use: the other inputs idle and the stack node at
/// the value `dc(input, V_in, V_out)` that the stage settles to with its stack free. A DC value that
/// cannot be had, is not finite or lies off the span from the output to the stack's rail by more
/// than STACK_DC_MARGIN fails. An inverter stage has none.
pub fn in_use_points(stage: &StageCell, vdd: f64, dc: &dyn Fn(&str, f64, f64) -> Result<f64, String>) -> Result<Vec<CheckPoint>, String> {
    let Some(stack) = &stage.stack else { return Ok(vec![]) };
    let rail = stage.stack_rail(vdd).ok_or_else(|| format!("{}: a {} stage has no stack rail", stage.subckt, stage.kind))?;
    let mut points = vec![];
    for input in &stage.inputs {
        for (vin, vout) in in_use_biases(vdd) {
            let at = format!("{} {input}={vin:.3} {}={vout:.3}", stage.subckt, stage.output);
            let v = dc(input, vin, vout).map_err(|e| format!("{at}: no stack DC value: {e}"))?;
            let (lo, hi) = (vout.min(rail) - STACK_DC_MARGIN, vout.max(rail) + STACK_DC_MARGIN);
            if !v.is_finite() {
                return Err(format!("{at}: the stack's DC value is {v}"));
            }
            if v < lo || v > hi {
                return Err(format!("{at}: the stack's DC value {v} V lies outside {lo:.3} to {hi:.3} V, the span from the output to the rail widened by {STACK_DC_MARGIN} V"));
            }
            let bias = vec![(input.clone(), vin), (stack.clone(), v), (stage.output.clone(), vout)];
            points.push(CheckPoint { input: input.clone(), bias, in_use: true });
        }
    }
    Ok(points)
}

/// Each input's grid points followed by its in-use points
pub fn stage_points(stage: &StageCell, vdd: f64, dc: &dyn Fn(&str, f64, f64) -> Result<f64, String>) -> Result<Vec<CheckPoint>, String> {
    let grid = check_points(stage, vdd);
    let in_use = in_use_points(stage, vdd, dc)?;
    let mut points = vec![];
    for input in &stage.inputs {
        points.extend(grid.iter().chain(&in_use).filter(|p| &p.input == input).cloned());
    }
    Ok(points)
}

/// The job that finds a stacked stage cell's stack node at each bias, on iv_circuit's "dcstack"
/// fixture: the stage pin `input` and the output held at each (V_in, V_out) in turn by an
/// operating point, the other inputs at `idle` and the stack free.
pub fn stack_dc_job(id: &str, corner: &Corner, inputs: &[String], input: &str, output: &str, idle: f64, biases: &[(f64, f64)]) -> Job {
    let node = |p: &str| p.to_ascii_lowercase();
    let alters = inputs.iter().filter(|p| p.as_str() != input).map(|p| format!("alter v{} dc={idle:e}", node(p))).collect();
    let sweeps = biases
        .iter()
        .map(|(vin, vout)| Sweep { alters: vec![format!("alter v{} dc={vin:e}", node(input)), format!("alter v{} dc={vout:e}", node(output))], analysis: "op".into() })
        .collect();
    Job {
        trials: None,
        id: id.to_string(),
        temp: corner.temp,
        alterparams: vec![],
        alters,
        analysis: "op".into(),
        stop: None,
        measures: vec![Measure::Vector { name: "v_stack".into(), vec: "v(x1.stack)".into(), imaginary: false }],
        sweeps,
    }
}

/// The stack node's value at each of a stack DC job's `count` biases
pub fn stack_dc_values(result: &JobResult, count: usize) -> Result<Vec<f64>, String> {
    let v = result.vectors.get("v_stack").ok_or_else(|| format!("{}: no vector v_stack in its result", result.id))?;
    if v.len() != count {
        return Err(format!("{}: {} stack values for {count} biases", result.id, v.len()));
    }
    if let Some(x) = v.iter().find(|x| !x.is_finite()) {
        return Err(format!("{}: a stack value is {x}", result.id));
    }
    Ok(v.clone())
}

/// Time for the nodes to move from one point's bias to the next (s)
pub const MOVE: f64 = 500e-12;

/// Every point of a stage in one transient. For each point in turn the nodes move to its bias and
/// settle, then each of its nodes in turn steps to bias - DV and is ramped up through its bias to
/// bias + DV and back down at RATE. One run serves every point, because a model's code models read
/// their tables again at the start of every analysis.
#[derive(Debug, Clone, PartialEq)]
pub struct Schedule {
    pub points: Vec<CheckPoint>,
    /// (point, ramped node, start of the rising leg, its end and the start of the falling leg, end)
    pub windows: Vec<(usize, String, f64, f64, f64)>,
    /// Breakpoints (s, V) of each sourced node's source, by source suffix
    pub pwl: BTreeMap<String, Vec<(f64, f64)>>,
    pub end: f64,
}

pub fn schedule(stage: &StageCell, points: &[CheckPoint], vdd: f64) -> Result<Schedule, String> {
    if points.is_empty() {
        return Err(format!("{}: no check point to schedule", stage.subckt));
    }
    let sources = stage.sources();
    let level = |p: &CheckPoint, n: &str| p.bias.iter().find(|(b, _)| source(b) == n).map_or(stage.held(n, vdd), |(_, v)| *v);
    for p in points {
        if p.bias.len() != stage.inputs.len().min(1) + usize::from(stage.stack.is_some()) + 1 || p.bias.iter().any(|(b, _)| !stage.nets.iter().any(|(n, _)| n == b)) {
            return Err(format!("{}: point {} does not give every node of the {} stage", stage.subckt, p.label(), stage.kind));
        }
    }
    let mut pwl: BTreeMap<String, Vec<(f64, f64)>> = sources.iter().map(|(n, _)| (n.clone(), vec![(0.0, level(&points[0], n))])).collect();
    let mark = |t: f64, at: &dyn Fn(&str) -> f64, pwl: &mut BTreeMap<String, Vec<(f64, f64)>>| {
        for (n, v) in pwl.iter_mut() {
            v.push((t, at(n)));
        }
    };
    let leg = 2.0 * DV / RATE;
    let mut t = 0.0;
    let mut windows = vec![];
    for (k, p) in points.iter().enumerate() {
        if k > 0 {
            t += MOVE;
            mark(t, &|n| level(p, n), &mut pwl);
        }
        t += T_HOLD;
        mark(t, &|n| level(p, n), &mut pwl);
        for (ramped, bias) in &p.bias {
            let r = source(ramped);
            let r = r.as_str();
            let at = |offset: f64| move |n: &str| if n == r { bias + offset } else { level(p, n) };
            t += T_HOLD;
            mark(t, &at(-DV), &mut pwl);
            let t0 = t;
            t += leg;
            mark(t, &at(DV), &mut pwl);
            let t1 = t;
            t += leg;
            mark(t, &at(-DV), &mut pwl);
            windows.push((k, ramped.clone(), t0, t1, t));
            t += T_HOLD;
            mark(t, &at(0.0), &mut pwl);
        }
    }
    Ok(Schedule { points: points.to_vec(), windows, pwl, end: t + T_HOLD })
}

/// The fixture of one stage with its schedule in its sources. `tables` is the workers' input
/// folder, where a model's table files are found.
pub fn cap_circuit(root: &Path, models: &Path, stage: &StageCell, sched: &Schedule, process: &str, vdd: f64, tables: Option<&Path>) -> Result<Circuit, String> {
    let t = deck::read_template(root, "cap.sp")?;
    let mut v = deck::cell_values(root, models, &stage.subckt, &stage.netlist, process, vdd)?;
    let sources = stage.sources();
    let mut nodes = vec![];
    for (n, net) in &sources {
        let pairs = sched.pwl.get(n).ok_or_else(|| format!("the schedule has no source {n}"))?;
        // Eight breakpoints a line, continued
        let text: Vec<String> = pairs.chunks(8).map(|c| c.iter().map(|(t, x)| format!("{} {}", num(*t), num(*x))).collect::<Vec<_>>().join(" ")).collect();
        nodes.push([("node", n.clone()), ("net", net.clone()), ("pwl", text.join("\n+ "))].into_iter().collect());
    }
    v.blocks.insert("node", nodes);
    v.blocks.insert("models", if stage.kit { vec![BTreeMap::new()] } else { vec![] });
    v.single.insert("ports", stage.ports.join(" "));
    let mut saves: Vec<String> = sources.iter().map(|(n, _)| format!("i(vnode_{n})")).collect();
    saves.push(TEMP_NODE.to_string());
    v.single.insert("saves", saves.join(" "));
    let text = deck::fill_blocks(&t, &v).map_err(|e| format!("decks/cap.sp: {e}"))?;
    let kind = if stage.kit { "cap" } else { "capm" };
    Circuit::with_tables(&format!("{}/{process}/{kind}", stage.subckt), &text, root, tables)
}

/// The one job of a schedule: every window's charges into every node of its point.
pub fn cap_job(id: &str, sched: &Schedule, corner: &Corner) -> Job {
    let tmax = 2.0 * DV / RATE / STEPS_PER_LEG;
    let mut measures = vec![];
    for (w, (k, _, t0, t1, t2)) in sched.windows.iter().enumerate() {
        for (n, _) in &sched.points[*k].bias {
            let vec = format!("i(vnode_{})", source(n));
            measures.push(Measure::Integral { name: format!("w{w}_q_up_{n}"), vec: vec.clone(), t0: *t0, t1: Some(*t1) });
            measures.push(Measure::Integral { name: format!("w{w}_q_down_{n}"), vec, t0: *t1, t1: Some(*t2) });
        }
    }
    Job { trials: None,
        id: id.to_string(),
        temp: corner.temp,
        alterparams: vec![],
        alters: vec![],
        analysis: format!("tran {} {} 0 {}", num(tmax), num(sched.end), num(tmax)),
        stop: None,
        measures,
        sweeps: vec![],
    }
}

/// The matrix of every point of a schedule from its job's values
pub fn matrices(sched: &Schedule, values: &BTreeMap<String, f64>) -> Result<Vec<DirectMatrix>, String> {
    let mut columns: Vec<Vec<(String, BTreeMap<String, f64>)>> = vec![vec![]; sched.points.len()];
    for (w, (k, ramped, ..)) in sched.windows.iter().enumerate() {
        let prefix = format!("w{w}_");
        let own: BTreeMap<String, f64> = values.iter().filter_map(|(name, x)| name.strip_prefix(&prefix).map(|n| (n.to_string(), *x))).collect();
        columns[*k].push((ramped.clone(), own));
    }
    sched
        .points
        .iter()
        .zip(&columns)
        .map(|(p, c)| {
            let refs: Vec<(String, &BTreeMap<String, f64>)> = c.iter().map(|(r, v)| (r.clone(), v)).collect();
            DirectMatrix::from_columns(p, &refs, DV)
        })
        .collect()
}

/// dQ_i/dV_j from the integrals of node i's source current on the rising and falling legs of a
/// ramp of node j by ±dv. ngspice counts a source's current into its + node, which is out of the
/// stage, so the charge into the stage is the integral's negative.
pub fn entry(up: f64, down: f64, dv: f64) -> f64 {
    -(up - down) / (4.0 * dv)
}

/// One column of the matrix from a job's values, in the point's node order.
pub fn column(values: &BTreeMap<String, f64>, point: &CheckPoint, dv: f64) -> Result<Vec<f64>, String> {
    let mut c = vec![];
    for (n, _) in &point.bias {
        let get = |name: String| -> Result<f64, String> {
            let x = *values.get(&name).ok_or_else(|| format!("no integral {name} at {}", point.label()))?;
            if !x.is_finite() {
                return Err(format!("integral {name} at {} is {x}", point.label()));
            }
            Ok(x)
        };
        c.push(entry(get(format!("q_up_{n}"))?, get(format!("q_down_{n}"))?, dv));
    }
    Ok(c)
}

/// The matrix measured at one point: c[i][j] = dQ_i/dV_j (F) over the point's nodes.
#[derive(Debug, Clone, PartialEq)]
pub struct DirectMatrix {
    pub point: CheckPoint,
    pub c: Vec<Vec<f64>>,
}

impl DirectMatrix {
    /// `columns` holds each ramped node with its job's values; every node is ramped exactly once.
    pub fn from_columns(point: &CheckPoint, columns: &[(String, &BTreeMap<String, f64>)], dv: f64) -> Result<DirectMatrix, String> {
        let n = point.bias.len();
        let mut c = vec![vec![f64::NAN; n]; n];
        let mut seen = vec![false; n];
        for (ramped, values) in columns {
            let j = point.bias.iter().position(|(b, _)| b == ramped).ok_or_else(|| format!("{ramped} is not a node of {}", point.label()))?;
            if seen[j] {
                return Err(format!("{ramped} ramped twice at {}", point.label()));
            }
            seen[j] = true;
            for (i, x) in column(values, point, dv)?.into_iter().enumerate() {
                c[i][j] = x;
            }
        }
        if let Some(j) = seen.iter().position(|s| !s) {
            return Err(format!("{} was not ramped at {}", point.bias[j].0, point.label()));
        }
        Ok(DirectMatrix { point: point.clone(), c })
    }

    /// The 2 by 2 matrix over (input, output) that derive() takes
    pub fn two_by_two(&self) -> Result<[[f64; 2]; 2], String> {
        match self.c.as_slice() {
            [a, b] if a.len() == 2 && b.len() == 2 => Ok([[a[0], a[1]], [b[0], b[1]]]),
            _ => Err(format!("the matrix at {} has {} rows, not 2 by 2", self.point.label(), self.c.len())),
        }
    }
}

/// The worst entry of a comparison, as a share of its bound
#[derive(Debug, Clone, PartialEq)]
pub struct CapGate {
    pub worst_share: f64,
    /// dQ_row/dV_column
    pub row: String,
    pub column: String,
    pub point: String,
    pub direct: f64,
    pub model: f64,
    pub passed: bool,
}

pub fn bound(direct: f64) -> f64 {
    (CAP_ERROR_PCT / 100.0 * direct.abs()).max(CAP_ERROR_FLOOR)
}

/// Holds each entry of `model(point, i, j)` against the direct matrices. No matrix, or a model
/// entry that cannot be had, fails.
pub fn gate(direct: &[DirectMatrix], model: &dyn Fn(&CheckPoint, usize, usize) -> Result<f64, String>) -> Result<CapGate, String> {
    let mut worst: Option<CapGate> = None;
    for d in direct {
        for (i, row) in d.c.iter().enumerate() {
            for (j, &x) in row.iter().enumerate() {
                if !x.is_finite() {
                    return Err(format!("direct entry ({i}, {j}) at {} is {x}", d.point.label()));
                }
                let m = model(&d.point, i, j)?;
                if !m.is_finite() {
                    return Err(format!("model entry ({i}, {j}) at {} is {m}", d.point.label()));
                }
                let share = (m - x).abs() / bound(x);
                if worst.as_ref().map_or(true, |w| share > w.worst_share) {
                    worst = Some(CapGate {
                        worst_share: share,
                        row: d.point.bias[i].0.clone(),
                        column: d.point.bias[j].0.clone(),
                        point: d.point.label(),
                        direct: x,
                        model: m,
                        passed: false,
                    });
                }
            }
        }
    }
    let mut w = worst.ok_or("no direct capacitance matrix to check")?;
    w.passed = w.worst_share <= 1.0;
    Ok(w)
}

/// The model's entries from its tables: those of the point's input, looked up at its voltages.
pub fn table_model(tables: &[InputTables]) -> impl Fn(&CheckPoint, usize, usize) -> Result<f64, String> + '_ {
    move |p: &CheckPoint, i: usize, j: usize| {
        let t = tables
            .iter()
            .find(|t| t.input.as_deref().is_some_and(|x| x.eq_ignore_ascii_case(&p.input)))
            .ok_or_else(|| format!("the model has no tables for input {}", p.input))?;
        if t.nodes.len() != p.bias.len() {
            return Err(format!("the model's tables for {} run over {} nodes, the point has {}", p.input, t.nodes.len(), p.bias.len()));
        }
        let ends = [(0, &t.nodes[0]), (p.bias.len() - 1, &t.nodes[t.nodes.len() - 1])];
        if let Some((k, n)) = ends.iter().find(|(k, n)| !n.eq_ignore_ascii_case(&p.bias[*k].0)) {
            return Err(format!("the model's node {k} is {n}, the point's {}", p.bias[*k].0));
        }
        let g = t.caps.get(i).and_then(|r| r.get(j)).ok_or_else(|| format!("the model for {} has no entry ({i}, {j})", p.input))?;
        g.value(&p.voltages())
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::csm::grid::Grid;

    fn point2() -> CheckPoint {
        CheckPoint { input: "A".into(), bias: vec![("A".into(), 0.45), ("Y".into(), 1.45)], in_use: false }
    }

    fn values(pairs: &[(&str, f64)]) -> BTreeMap<String, f64> {
        pairs.iter().map(|(k, v)| (k.to_string(), *v)).collect()
    }

    fn inv() -> StageCell {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        StageCell::of_kind("inv", "sky130_fd_sc_hd__inv_1", &root.join("cells/sky130_fd_sc_hd__inv_1.spice")).unwrap()
    }

    fn corner() -> Corner {
        Corner { name: "tt_027C_1v80".into(), process: "tt".into(), vdd: 1.8, temp: 27.0 }
    }

    #[test]
    fn entries_from_hand_integrals() {
        // Ramp A by ±25 mV over 200 ps a leg. A draws 10 uA static and C_AA = 2 fF: the up leg
        // takes 2 fF x 50 mV = 0.1 fC in, the down leg gives it back; ngspice counts both out.
        // Y takes 0.6 fF x 50 mV out on the up leg (C_YA = -0.6 fF), against 5 uA static.
        let up_a = 10e-6 * 200e-12 - 0.1e-15;
        let down_a = 10e-6 * 200e-12 + 0.1e-15;
        let up_y = -5e-6 * 200e-12 + 0.03e-15;
        let down_y = -5e-6 * 200e-12 - 0.03e-15;
        let v = values(&[("q_up_A", up_a), ("q_down_A", down_a), ("q_up_Y", up_y), ("q_down_Y", down_y)]);
        let c = column(&v, &point2(), 25e-3).unwrap();
        assert!((c[0] - 2e-15).abs() < 1e-24, "{:e}", c[0]);
        assert!((c[1] + 0.6e-15).abs() < 1e-24, "{:e}", c[1]);
    }

    #[test]
    fn a_missing_or_garbled_integral_fails() {
        let v = values(&[("q_up_A", 1e-15), ("q_down_A", 0.0), ("q_up_Y", 1e-15)]);
        assert!(column(&v, &point2(), 25e-3).unwrap_err().contains("q_down_Y"));
        let v = values(&[("q_up_A", 1e-15), ("q_down_A", 0.0), ("q_up_Y", 1e-15), ("q_down_Y", f64::NAN)]);
        assert!(column(&v, &point2(), 25e-3).unwrap_err().contains("q_down_Y"));
        let full = values(&[("q_up_A", 1e-15), ("q_down_A", 0.0), ("q_up_Y", 1e-15), ("q_down_Y", 0.0)]);
        let p = point2();
        assert!(DirectMatrix::from_columns(&p, &[("A".into(), &full)], 25e-3).unwrap_err().contains("Y was not ramped"));
        assert!(DirectMatrix::from_columns(&p, &[("A".into(), &full), ("A".into(), &full)], 25e-3).unwrap_err().contains("twice"));
        let m = DirectMatrix::from_columns(&p, &[("Y".into(), &full), ("A".into(), &full)], 25e-3).unwrap();
        assert!(m.two_by_two().is_ok());
    }

    fn direct(c: [[f64; 2]; 2]) -> DirectMatrix {
        DirectMatrix { point: point2(), c: c.iter().map(|r| r.to_vec()).collect() }
    }

    fn constant(c: [[f64; 2]; 2]) -> impl Fn(&CheckPoint, usize, usize) -> Result<f64, String> {
        move |_: &CheckPoint, i: usize, j: usize| Ok(c[i][j])
    }

    #[test]
    fn the_gate_holds_5_pct_or_the_floor() {
        let d = [[2e-15, -0.6e-15], [-0.2e-15, 0.5e-15]];
        // 5 % of 2 fF is 0.1 fF: 0.1005 fF off fails, 0.0995 fF passes
        for (off, pass) in [(0.1005e-15, false), (0.0995e-15, true)] {
            let g = gate(&[direct(d)], &constant([[d[0][0] + off, d[0][1]], d[1]])).unwrap();
            assert_eq!(g.passed, pass, "{g:?}");
            assert_eq!((g.row.as_str(), g.column.as_str()), ("A", "A"));
            assert!((g.worst_share - off / 0.1e-15).abs() < 1e-9);
        }
        // The floor rules below 2 fF: 0.2 fF entry 0.101 fF off fails, 0.099 fF passes
        for (off, pass) in [(0.101e-15, false), (0.099e-15, true)] {
            let g = gate(&[direct(d)], &constant([d[0], [d[1][0] - off, d[1][1]]])).unwrap();
            assert_eq!(g.passed, pass, "{g:?}");
            assert_eq!((g.row.as_str(), g.column.as_str()), ("Y", "A"));
        }
    }

    #[test]
    fn the_worst_entry_and_point_are_named_in_either_order() {
        let d = [[2e-15, -0.6e-15], [-0.2e-15, 0.5e-15]];
        // One entry off by 0.05 fF, the other by 0.08 fF, in both placements
        for (a, b) in [(0.05e-15, 0.08e-15), (0.08e-15, 0.05e-15)] {
            let g = gate(&[direct(d)], &constant([[d[0][0], d[0][1] + a], [d[1][0], d[1][1] + b]])).unwrap();
            let expect = if a > b { ("A", "Y") } else { ("Y", "Y") };
            assert_eq!((g.row.as_str(), g.column.as_str()), expect);
            assert!((g.worst_share - 0.8).abs() < 1e-9);
        }
        // The same across two points
        let mut other = direct(d);
        other.point.bias[1].1 = 0.95;
        for first_worse in [true, false] {
            let model = move |p: &CheckPoint, i: usize, j: usize| -> Result<f64, String> {
                let worse = (p.bias[1].1 == 1.45) == first_worse;
                Ok(d[i][j] + if (i, j) == (1, 1) { if worse { 0.09e-15 } else { 0.03e-15 } } else { 0.0 })
            };
            let g = gate(&[direct(d), other.clone()], &model).unwrap();
            assert_eq!(g.point.contains("Y=1.450"), first_worse, "{}", g.point);
        }
    }

    #[test]
    fn no_matrix_or_a_failed_model_entry_fails() {
        assert!(gate(&[], &constant([[0.0; 2]; 2])).is_err());
        let err = |_: &CheckPoint, _: usize, _: usize| -> Result<f64, String> { Err("no table".into()) };
        assert!(gate(&[direct([[1e-15; 2]; 2])], &err).is_err());
        assert!(gate(&[direct([[1e-15, f64::NAN], [1e-15; 2]])], &constant([[1e-15; 2]; 2])).is_err());
    }

    #[test]
    fn tables_are_looked_up_at_the_point() {
        // C_AA = 1 fF + 0.5 fF/V x V_A, the others flat
        let axes = vec![vec![0.0, 1.0, 2.0], vec![0.0, 1.0, 2.0]];
        let flat = |x: f64| Grid::new(axes.clone(), vec![x; 9]).unwrap();
        let mut aa = vec![];
        for _ in 0..3 {
            for a in [0.0, 1.0, 2.0] {
                aa.push(1e-15 + 0.5e-15 * a);
            }
        }
        let t = InputTables {
            input: Some("A".into()),
            nodes: vec!["A".into(), "Y".into()],
            currents: vec![],
            caps: vec![vec![Grid::new(axes.clone(), aa).unwrap(), flat(-0.3e-15)], vec![flat(-0.6e-15), flat(0.5e-15)]],
        };
        let tables = [t];
        let m = table_model(&tables);
        assert!((m(&point2(), 0, 0).unwrap() - 1.225e-15).abs() < 1e-24);
        assert!((m(&point2(), 1, 0).unwrap() + 0.6e-15).abs() < 1e-24);
        let mut b = point2();
        b.input = "B".into();
        assert!(m(&b, 0, 0).is_err());
        let mut swapped = point2();
        swapped.bias.reverse();
        assert!(m(&swapped, 0, 0).is_err());
    }

    #[test]
    fn points_sit_at_cell_centres_off_the_grid() {
        for vdd in [1.6, 1.8, 1.95] {
            for p in check_points(&inv(), vdd) {
                for (_, v) in &p.bias {
                    let r = (v / GRID_STEP).fract();
                    assert!((r - 0.5).abs() < 1e-6, "{v} at {vdd} V");
                    assert!(*v > 0.0 && *v < vdd);
                }
            }
        }
        assert_eq!(check_points(&inv(), 1.8).len(), 9);
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let nor = StageCell::of_kind("nor2", "sky130_fd_sc_hd__nor2_1", &root.join("cells/sky130_fd_sc_hd__nor2_1.spice")).unwrap();
        let p = check_points(&nor, 1.8);
        assert_eq!(p.len(), 18);
        // The NOR stack hangs from VPWR: above its output
        assert!(p.iter().all(|p| p.bias[1].0 == "stack" && p.bias[1].1 > p.bias[2].1));
        let nand = StageCell::of_kind("nand2", "sky130_fd_sc_hd__nand2_2", &root.join("cells/sky130_fd_sc_hd__nand2_2.spice")).unwrap();
        assert!(check_points(&nand, 1.8).iter().all(|p| p.bias[1].1 < p.bias[2].1));
        assert_eq!(nand.idle(1.8), 1.8);
        assert_eq!(nor.idle(1.8), 0.0);
    }

    #[test]
    fn stage_cells_are_checked_against_their_netlists() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let inv = root.join("cells/sky130_fd_sc_hd__inv_1.spice");
        let nor = root.join("cells/sky130_fd_sc_hd__nor2_1.spice");
        assert!(StageCell::of_kind("nor2", "sky130_fd_sc_hd__inv_1", &inv).unwrap_err().contains("ports"));
        assert!(StageCell::of_kind("nor2", "sky130_fd_sc_hd__nor2_2", &nor).unwrap_err().contains("no .subckt"));
        assert!(StageCell::of_kind("xor2", "sky130_fd_sc_hd__nor2_1", &nor).is_err());
        assert!(StageCell::of_kind("inv", "sky130_fd_sc_hd__inv_1", &root.join("cells/nothere.spice")).is_err());
    }

    #[test]
    fn the_schedule_ramps_each_node_once_a_point_and_holds_the_idle_input() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let nor = StageCell::of_kind("nor2", "sky130_fd_sc_hd__nor2_1", &root.join("cells/sky130_fd_sc_hd__nor2_1.spice")).unwrap();
        let points: Vec<CheckPoint> = check_points(&nor, 1.8).into_iter().filter(|p| p.input == "B").take(2).collect();
        let sched = schedule(&nor, &points, 1.8).unwrap();
        let ramped: Vec<(usize, &str)> = sched.windows.iter().map(|(k, n, ..)| (*k, n.as_str())).collect();
        assert_eq!(ramped, [(0, "B"), (0, "stack"), (0, "Y"), (1, "B"), (1, "stack"), (1, "Y")]);
        assert!(sched.pwl["a"].iter().all(|(_, v)| *v == 0.0));
        for (k, n, t0, t1, t2) in &sched.windows {
            let bias = points[*k].bias.iter().find(|(b, _)| b == n).unwrap().1;
            let at = |t: f64| sched.pwl[&source(n)].iter().find(|(x, _)| (*x - t).abs() < 1e-15).unwrap().1;
            assert!((at(*t0) - (bias - DV)).abs() < 1e-12 && (at(*t1) - (bias + DV)).abs() < 1e-12 && (at(*t2) - (bias - DV)).abs() < 1e-12);
            assert!((t1 - t0 - 2.0 * DV / RATE).abs() < 1e-18 && (t2 - t1 - 2.0 * DV / RATE).abs() < 1e-18);
        }
        let job = cap_job("t", &sched, &corner());
        assert_eq!(job.measures.len(), 6 * 3 * 2);
        let short = CheckPoint { input: "A".into(), bias: vec![("A".into(), 0.45), ("Y".into(), 0.45)], in_use: false };
        assert!(schedule(&nor, &[short], 1.8).is_err());
        assert!(schedule(&nor, &[], 1.8).is_err());
    }

    #[test]
    fn matrices_come_back_from_named_window_charges() {
        let inv = inv();
        let p = CheckPoint { input: "A".into(), bias: vec![("A".into(), 0.45), ("Y".into(), 1.45)], in_use: false };
        let sched = schedule(&inv, &[p], 1.8).unwrap();
        let mut values = BTreeMap::new();
        // Ramping A moves 4 DV x 1.5 fF into A and 4 DV x 0.5 fF out of Y between the legs
        for (w, n, q) in [(0, "A", 1.5e-15), (0, "Y", -0.5e-15), (1, "A", -0.7e-15), (1, "Y", 2.7e-15)] {
            values.insert(format!("w{w}_q_up_{n}"), -q * 2.0 * DV + 1e-16);
            values.insert(format!("w{w}_q_down_{n}"), q * 2.0 * DV + 1e-16);
        }
        let m = matrices(&sched, &values).unwrap();
        let c = m[0].two_by_two().unwrap();
        for (x, want) in [(c[0][0], 1.5e-15), (c[1][0], -0.5e-15), (c[0][1], -0.7e-15), (c[1][1], 2.7e-15)] {
            assert!((x - want).abs() < 1e-21, "{x:e} against {want:e}");
        }
        values.remove("w1_q_down_Y");
        assert!(matrices(&sched, &values).is_err());
    }

    #[test]
    fn the_deck_fills_with_a_source_on_every_node() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let nand = StageCell::of_kind("nand2", "sky130_fd_sc_hd__nand2_2", &root.join("cells/sky130_fd_sc_hd__nand2_2.spice")).unwrap();
        let models = crate::char::models_path("sky130hd", &crate::char::pdk_root().unwrap()).unwrap();
        let sched = schedule(&nand, &check_points(&nand, 1.8), 1.8).unwrap();
        let c = cap_circuit(root, &models, &nand, &sched, "tt", 1.8, None).unwrap();
        let text = c.lines.join("\n");
        for l in ["vnode_a a 0 PWL", "vnode_b b 0 PWL", "vnode_stack x1.stack 0 PWL", "vnode_y y 0 PWL", "x1 a b vgnd vnb vpb vpwr y sky130_fd_sc_hd__nand2_2"] {
            assert!(text.contains(l), "{l}");
        }
    }

    fn stacked(kind: &str, cell: &str) -> StageCell {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        StageCell::of_kind(kind, cell, &root.join(format!("cells/{cell}.spice"))).unwrap()
    }

    // A stack halfway between the output and VDD, offset by input so that a swap shows
    fn nor_dc(input: &str, _vin: f64, vout: f64) -> Result<f64, String> {
        Ok(0.5 * (vout + 1.8) + if input == "A" { 0.01 } else { 0.02 })
    }

    #[test]
    fn in_use_points_take_the_stack_from_the_dc_values() {
        let nor = stacked("nor2", "sky130_fd_sc_hd__nor2_1");
        let p = in_use_points(&nor, 1.8, &nor_dc).unwrap();
        assert_eq!(p.len(), 24);
        let mut k = 0;
        for input in ["A", "B"] {
            for vin in [0.45, 0.95, 1.45] {
                for vout in [0.45, 0.95, 1.25, 1.45] {
                    let q = &p[k];
                    assert!(q.in_use && q.input == input, "{q:?}");
                    assert_eq!(q.bias.iter().map(|(n, _)| n.as_str()).collect::<Vec<_>>(), [input, "stack", "Y"]);
                    assert!((q.bias[0].1 - vin).abs() < 1e-12 && (q.bias[2].1 - vout).abs() < 1e-12, "{q:?}");
                    assert_eq!(q.bias[1].1, nor_dc(input, vin, vout).unwrap());
                    assert!(q.label().ends_with(" in use"), "{}", q.label());
                    k += 1;
                }
            }
        }
        assert!(in_use_points(&inv(), 1.8, &nor_dc).unwrap().is_empty());
        // At 1.6 V the output shares are 0.432, 0.848, 1.088 and 1.296 V
        let outs: Vec<f64> = in_use_biases(1.6).iter().take(4).map(|b| b.1).collect();
        assert!(outs.iter().zip([0.45, 0.85, 1.05, 1.25]).all(|(x, w)| (x - w).abs() < 1e-12), "{outs:?}");
    }

    #[test]
    fn each_input_keeps_its_grid_points_ahead_of_its_in_use_points() {
        let nor = stacked("nor2", "sky130_fd_sc_hd__nor2_1");
        let p = stage_points(&nor, 1.8, &nor_dc).unwrap();
        assert_eq!(p.len(), 42);
        let kinds: Vec<(&str, bool)> = p.iter().map(|q| (q.input.as_str(), q.in_use)).collect();
        let mut want = vec![];
        for input in ["A", "B"] {
            want.extend([(input, false); 9]);
            want.extend([(input, true); 12]);
        }
        assert_eq!(kinds, want);
        let grid = check_points(&nor, 1.8);
        assert_eq!(p[..9], grid[..9]);
        assert_eq!(p[21..30], grid[9..]);
        assert_eq!(grid[0].label(), "A=0.450 stack=1.150 Y=0.450");
        assert_eq!(stage_points(&inv(), 1.8, &nor_dc).unwrap(), check_points(&inv(), 1.8));
    }

    #[test]
    fn a_stack_value_that_fails_or_is_off_its_span_fails_the_points() {
        let nor = stacked("nor2", "sky130_fd_sc_hd__nor2_1");
        let failed = |_: &str, _: f64, _: f64| -> Result<f64, String> { Err("job failed".into()) };
        assert!(in_use_points(&nor, 1.8, &failed).unwrap_err().contains("job failed"));
        for bad in [f64::NAN, f64::INFINITY] {
            assert!(in_use_points(&nor, 1.8, &move |_: &str, _: f64, _: f64| Ok(bad)).is_err());
        }
        // A NOR stack lies from the output up to VDD: at Y = 0.45 V from 0.20 to 2.05 V
        let at = |v: f64| move |_: &str, _: f64, vout: f64| Ok(if vout == 0.45 { v } else { 1.7 });
        assert!(in_use_points(&nor, 1.8, &at(0.21)).is_ok() && in_use_points(&nor, 1.8, &at(2.04)).is_ok());
        assert!(in_use_points(&nor, 1.8, &at(0.19)).unwrap_err().contains("outside"));
        assert!(in_use_points(&nor, 1.8, &at(2.06)).unwrap_err().contains("outside"));
        // A NAND stack lies from the output down to 0 V: at Y = 1.45 V from -0.25 to 1.70 V
        let nand = stacked("nand2", "sky130_fd_sc_hd__nand2_2");
        let at = |v: f64| move |_: &str, _: f64, vout: f64| Ok(if vout == 1.45 { v } else { 0.1 });
        assert!(in_use_points(&nand, 1.8, &at(-0.24)).is_ok() && in_use_points(&nand, 1.8, &at(1.69)).is_ok());
        assert!(in_use_points(&nand, 1.8, &at(-0.26)).is_err() && in_use_points(&nand, 1.8, &at(1.71)).is_err());
        assert!(stage_points(&nand, 1.8, &at(1.71)).is_err());
    }

    #[test]
    fn the_stack_dc_job_holds_each_bias_in_turn() {
        let biases = in_use_biases(1.8);
        let inputs = vec!["A".to_string(), "B".to_string()];
        let job = stack_dc_job("t", &corner(), &inputs, "B", "Y", 1.8, &biases);
        assert_eq!(job.alters, ["alter va dc=1.8e0"]);
        assert_eq!(job.sweeps.len(), 12);
        assert_eq!(job.sweeps[5].alters, ["alter vb dc=9.5e-1", "alter vy dc=9.5e-1"]);
        assert!(job.sweeps.iter().all(|s| s.analysis == "op"));
        let result = |v: Vec<f64>| JobResult { id: "t".into(), values: BTreeMap::new(), temp_reported: 27.0, analysis_seconds: 0.0, points: 0, vectors: [("v_stack".to_string(), v)].into_iter().collect(), record: None };
        assert_eq!(stack_dc_values(&result(vec![1.0; 12]), 12).unwrap(), vec![1.0; 12]);
        assert!(stack_dc_values(&result(vec![1.0; 11]), 12).is_err());
        let mut nan = vec![1.0; 12];
        nan[3] = f64::NAN;
        assert!(stack_dc_values(&result(nan), 12).is_err());
        let mut none = result(vec![1.0; 12]);
        none.vectors.clear();
        assert!(stack_dc_values(&none, 12).unwrap_err().contains("v_stack"));
    }
}
