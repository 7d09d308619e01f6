//! Writes a cell's current-source model as one ngspice subcircuit and its XSPICE table files.
//! Every table reads clamped copies of its node voltages, so that no input leaves the table. The
//! static currents are table outputs driven into their nodes, and each capacitance, self or cross,
//! a capacitor current on a copy of its node voltage scaled by its table, read through a voltage
//! node in fF.

use super::grid::Grid;
use super::{CellModel, Coordinate, DeviceTables, InputTables, StageModel};
use crate::charfile::write_atomic;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

const GROUND: &str = "VGND";
/// Conductance (S) that draws a state node back into its tables' range
pub const G_EDGE: f64 = 1e-3;
/// Conductance (S) from a stack node to VGND, as ngspice's default gmin
pub const G_MIN: f64 = 1e-12;

/// Writes CSM_ROOT/CORNER/CELL.sp and its tables in CSM_ROOT/CORNER/CELL/, after removing the
/// cell's old tables. The tables are named relative to CSM_ROOT, which ngspice must find in
/// NGSPICE_INPUT_DIR.
pub fn write(model: &CellModel, csm_root: &Path, header: &[String]) -> Result<PathBuf, String> {
    for name in [&model.cell, &model.corner] {
        if !plain(name) {
            return Err(format!("csm writer: '{name}' is no plain name"));
        }
    }
    let table_dir = format!("{}/{}", model.corner, model.cell);
    let (text, tables) = netlist(model, &table_dir, csm_root, header)?;

    // old tables out, new ones in, the netlist last
    let dir = csm_root.join(&model.corner).join(&model.cell);
    if dir.is_dir() {
        let entries = std::fs::read_dir(&dir).map_err(|e| format!("{}: {e}", dir.display()))?;
        for entry in entries {
            let path = entry.map_err(|e| format!("{}: {e}", dir.display()))?.path();
            if path.extension().is_some_and(|x| x == "tbl") {
                std::fs::remove_file(&path).map_err(|e| format!("{}: {e}", path.display()))?;
            }
        }
    }
    for (name, table) in &tables {
        write_atomic(&dir.join(name), table)?;
    }
    let sp = csm_root.join(&model.corner).join(format!("{}.sp", model.cell));
    write_atomic(&sp, &text)?;
    Ok(sp)
}

pub(super) fn plain(name: &str) -> bool {
    !name.is_empty() && name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_')
}

/// The subcircuit's text and its tables as (file name, text)
fn netlist(model: &CellModel, table_dir: &str, csm_root: &Path, header: &[String]) -> Result<(String, Vec<(String, String)>), String> {
    if !model.ports.iter().any(|p| p == GROUND) {
        return Err(format!("csm writer: {} has no {GROUND} port", model.cell));
    }
    if model.stages.is_empty() {
        return Err(format!("csm writer: {} has no stages", model.cell));
    }
    check_nodes(model)?;

    let mut deck = Deck { lines: vec![], tables: vec![], table_dir, title: format!("{} {}", model.cell, model.corner) };
    for (index, stage) in model.stages.iter().enumerate() {
        deck.stage(index, stage)?;
    }

    let mut text = String::new();
    for line in header.iter().flat_map(|h| h.lines()) {
        text.push_str(&format!("* {line}\n"));
    }
    text.push_str(&format!("* Set NGSPICE_INPUT_DIR to {}, the folder the table files are named from.\n\n", csm_root.display()));
    let name = crate::playback::model_name(&model.cell);
    text.push_str(&format!(".subckt {name} {}\n", model.ports.join(" ")));
    for line in &deck.lines {
        text.push_str(line);
        text.push('\n');
    }
    text.push_str(&format!(".ends {name}\n"));
    Ok((text, deck.tables))
}

/// Stage nodes are plain names that never look like the model's own (s0_...), an output or stack
/// node belongs to one stage, and no stage drives the ground port.
fn check_nodes(model: &CellModel) -> Result<(), String> {
    let mut owner: BTreeMap<&str, usize> = BTreeMap::new();
    for (index, stage) in model.stages.iter().enumerate() {
        let nodes = stage.inputs.iter().chain(stage.stack.iter()).chain([&stage.output]);
        for node in nodes {
            let internal = node.strip_prefix('s').is_some_and(|r| r.split('_').next().is_some_and(|d| !d.is_empty() && d.chars().all(|c| c.is_ascii_digit())));
            if !plain(node) || internal || node == GROUND {
                return Err(format!("csm writer: stage {index} node '{node}' cannot be written"));
            }
        }
        for node in stage.stack.iter().chain([&stage.output]) {
            if let Some(other) = owner.insert(node, index) {
                return Err(format!("csm writer: node {node} is driven by stages {other} and {index}"));
            }
        }
        if let Some(stack) = &stage.stack {
            if model.ports.contains(stack) || model.stages.iter().any(|s| s.inputs.contains(stack)) {
                return Err(format!("csm writer: stack node {stack} of stage {index} is not internal"));
            }
        }
    }
    Ok(())
}

/// A set of tables with its weight in the sums: 1 for an input, -(K - 1) for the idle tables
struct Weighted<'a> {
    label: String,
    tables: &'a InputTables,
    weight: f64,
}

struct Deck<'a> {
    lines: Vec<String>,
    tables: Vec<(String, String)>,
    table_dir: &'a str,
    title: String,
}

impl Deck<'_> {
    fn stage(&mut self, index: usize, stage: &StageModel) -> Result<(), String> {
        let prefix = format!("s{index}");
        let sets = weighted(index, stage)?;
        let mut nodes: Vec<&str> = stage.inputs.iter().map(String::as_str).collect();
        nodes.extend(stage.stack.as_deref());
        nodes.push(&stage.output);
        self.lines.push(format!("* stage {index}: {} {} to {}", stage.kind, stage.inputs.join(" "), stage.output));

        // clamped inputs
        let mut clamps = Clamps::default();
        for set in &sets {
            let t = set.tables;
            for grid in t.currents.iter().map(|(_, g)| g).chain(t.caps.iter().flatten()) {
                for (node, axis) in t.nodes.iter().zip(&grid.axes) {
                    clamps.get(&prefix, &Coordinate::Node(node.clone()), axis, &mut self.lines)?;
                }
            }
        }
        for d in &stage.devices {
            for grid in d.caps.iter().flatten() {
                for (coordinate, axis) in d.coordinates.iter().zip(&grid.axes) {
                    clamps.get(&prefix, coordinate, axis, &mut self.lines)?;
                }
            }
        }

        // static currents
        for &node in nodes.iter().skip(stage.inputs.len()) {
            for set in &sets {
                if !set.tables.nodes.iter().any(|n| n == node) {
                    continue;
                }
                let (_, grid) = set.tables.currents.iter().find(|(n, _)| n == node).ok_or_else(|| format!("csm writer: stage {index} {} tables have no current into {node}", set.label))?;
                let name = format!("{prefix}_{}_i_{node}", set.label);
                let inputs = clamps.inputs(&node_coordinates(set.tables), grid);
                let title = format!("{} {prefix} {}\ncurrent into {node} (A) over {}", self.title, set.label, set.tables.nodes.join(" "));
                self.table(&name, &title, grid, &inputs, &format!("%id({GROUND} {node})"), set.weight)?;
            }
        }

        // capacitance tables summed into nodes in fF
        let mut summed: BTreeMap<(&str, &str), String> = BTreeMap::new();
        for &i in &nodes {
            for &j in &nodes {
                let mut terms = vec![];
                let mut parts: Vec<(String, &Grid, Vec<Coordinate>, f64)> = vec![];
                for set in sets.iter().filter(|_| stage.devices.is_empty()) {
                    let at = |n: &str| set.tables.nodes.iter().position(|m| m == n);
                    let (Some(a), Some(b)) = (at(i), at(j)) else { continue };
                    parts.push((set.label.clone(), &set.tables.caps[a][b], node_coordinates(set.tables), set.weight));
                }
                for d in &stage.devices {
                    let at = |n: &str| d.nodes.iter().position(|m| m == n);
                    let (Some(a), Some(b)) = (at(i), at(j)) else { continue };
                    parts.push((d.label.clone(), &d.caps[a][b], d.coordinates.clone(), 1.0));
                }
                for (label, grid, coordinates, weight) in parts {
                    let name = format!("{prefix}_{label}_c_{i}_{j}");
                    let inputs = clamps.inputs(&coordinates, grid);
                    let over: Vec<String> = coordinates.iter().map(coordinate_key).collect();
                    let title = format!("{} {prefix} {label}\nC {i} {j} (F) over {}", self.title, over.join(" "));
                    self.table(&name, &title, grid, &inputs, &format!("%vd({name} {GROUND})"), 1e15 * weight)?;
                    terms.push(format!("v({name},{GROUND})"));
                }
                if terms.is_empty() {
                    continue;
                }
                let sum = format!("{prefix}_c_{i}_{j}");
                self.lines.push(format!("b{sum} {sum} {GROUND} V={}", terms.join("+")));
                summed.insert((i, j), sum);
            }
        }

        // A stack node held only by leakage (both series devices off) gave a singular matrix that
        // no stepping solved (nand2_2 at ff_n40C_1v95), so it gets ngspice's gmin to VGND.
        if let Some(stack) = &stage.stack {
            self.lines.push(format!("r{prefix}_gmin_{stack} {stack} {GROUND} {:e}", 1.0 / G_MIN));
        }

        // A state node past its tables' range is drawn back by G_EDGE, since the clamped tables
        // give it no slope there and the operating point's Newton steps then see a singular matrix.
        for &node in nodes.iter().skip(stage.inputs.len()) {
            let (lo, hi) = clamps.range(node).ok_or_else(|| format!("csm writer: stage {index} has no table over {node}"))?;
            self.lines.push(format!("b{prefix}_edge_{node} {node} {GROUND} I={G_EDGE:e}*(v({node},{GROUND})-max({lo:e},min({hi:e},v({node},{GROUND}))))"));
        }

        // Copies of the node voltages, each on a 1 fF capacitor; self and cross terms
        let copied: std::collections::BTreeSet<&str> = summed.keys().map(|(_, j)| *j).collect();
        for &j in &copied {
            self.lines.extend(copy(&prefix, j));
        }
        for ((i, j), sum) in &summed {
            self.lines.push(term(&prefix, i, j, sum));
        }
        Ok(())
    }

    /// One table instance with its model and file; a one-axis grid is widened to two axes that
    /// both read the same node.
    fn table(&mut self, name: &str, title: &str, grid: &Grid, inputs: &[String], output: &str, gain: f64) -> Result<(), String> {
        let (grid, inputs) = if grid.axes.len() == 1 {
            let axis = grid.axes[0].clone();
            let values = (0..axis.len()).flat_map(|_| grid.values.iter().copied()).collect();
            (Grid::new(vec![axis.clone(), axis], values)?, vec![inputs[0].clone(), inputs[0].clone()])
        } else {
            (grid.clone(), inputs.to_vec())
        };
        let file = format!("{name}.tbl");
        let text = grid.to_xspice(title).map_err(|e| format!("{name}: {e}"))?;
        let kind = if grid.axes.len() == 2 { "table2d" } else { "table3d" };
        let ports: Vec<String> = inputs.iter().map(|n| format!("%vd({n} {GROUND})")).collect();
        self.lines.push(format!("a{name} {} {output} {name}", ports.join(" ")));
        self.lines.push(format!(".model {name} {kind} (offset=0 gain={gain:e} order=2 file=\"{}/{file}\")", self.table_dir));
        self.tables.push((file, text));
        Ok(())
    }
}

/// A copy of node j's voltage on a 1 fF capacitor, whose current is 1e-15 dV_j/dt. This is
/// ngspice's own form of a capacitor C='1e-15*v(sum)', written out with 1 fF in place of 1 F,
/// because the 1 F capacitor's current enters the convergence test in amperes, and a node held
/// only by tables (a stack node, an inner stage output) then cut the timestep to 1e-20 s in a
/// synthetic NOR2 stage and never converged.
fn copy(prefix: &str, j: &str) -> [String; 2] {
    let copy = format!("{prefix}_q_{j}");
    [format!("e{copy} {copy} {GROUND} {GROUND} {j} 1"), format!("c{copy} {copy} {GROUND} 1e-15")]
}

/// The term C_ij dV_j/dt drawn from node i into the stage, the copy's current scaled by the table.
/// The cross terms were ddt() currents once, whose step error grew with the step: the buffered
/// NOR latch built from the models resolved at 245.8 ps at a 0.5 ps step and 268.7 ps at 0.03 ps
/// (tt_027C_1v80, plain ngspice), against 271 to 272 ps from 0.125 ps down in this form.
fn term(prefix: &str, i: &str, j: &str, sum: &str) -> String {
    let name = if i == j { format!("b{prefix}_q_{i}") } else { format!("b{prefix}_m_{i}_{j}") };
    format!("{name} {i} {GROUND} I=i(e{prefix}_q_{j})*v({sum},{GROUND})")
}

/// The tables of each input and, with two inputs or more, the idle tables, after checking that
/// they cover the stage and that every grid runs over its tables' nodes.
fn weighted(index: usize, stage: &StageModel) -> Result<Vec<Weighted<'_>>, String> {
    let count = stage.inputs.len();
    if count == 0 {
        return Err(format!("csm writer: stage {index} has no inputs"));
    }
    if stage.inputs.iter().any(|i| i == "idle") {
        return Err(format!("csm writer: stage {index} has an input named idle"));
    }
    let mut sets = vec![];
    for input in &stage.inputs {
        let mut found = stage.per_input.iter().filter(|t| t.input.as_deref() == Some(input.as_str()));
        let tables = found.next().ok_or_else(|| format!("csm writer: stage {index} has no tables for input {input}"))?;
        if found.next().is_some() {
            return Err(format!("csm writer: stage {index} has two sets of tables for input {input}"));
        }
        if tables.nodes.first() != Some(input) {
            return Err(format!("csm writer: stage {index} tables of {input} do not run over {input} first"));
        }
        sets.push(Weighted { label: input.clone(), tables, weight: 1.0 });
    }
    if stage.per_input.len() != count {
        return Err(format!("csm writer: stage {index} has {} sets of input tables for {count} inputs", stage.per_input.len()));
    }
    if count > 1 {
        let tables = stage.idle_tables.as_ref().ok_or_else(|| format!("csm writer: stage {index} has {count} inputs and no idle tables"))?;
        sets.push(Weighted { label: "idle".into(), tables, weight: -((count - 1) as f64) });
    }

    let states: Vec<&String> = stage.stack.iter().chain([&stage.output]).collect();
    for set in &sets {
        let t = set.tables;
        let inputs = if t.input.is_some() { 1 } else { 0 };
        if t.nodes.len() <= inputs || t.nodes[inputs..].iter().any(|n| !states.contains(&n)) || t.nodes.last() != Some(&stage.output) {
            return Err(format!("csm writer: stage {index} {} tables run over {:?}", set.label, t.nodes));
        }
        let n = t.nodes.len();
        let grids = t.currents.iter().map(|(_, g)| g).chain(t.caps.iter().flatten());
        let rows = if stage.devices.is_empty() { n } else { 0 };
        if t.caps.len() != rows || t.caps.iter().any(|r| r.len() != n) || grids.clone().any(|g| g.axes.len() != n) {
            return Err(format!("csm writer: stage {index} {} tables are not {rows} by {rows} over {n} axes", set.label));
        }
        if let Some((node, _)) = t.currents.iter().find(|(node, _)| !t.nodes[inputs..].contains(node)) {
            return Err(format!("csm writer: stage {index} {} tables give a current into {node}", set.label));
        }
    }
    for d in &stage.devices {
        check_device(index, stage, d)?;
    }
    Ok(sets)
}

/// A device group's nodes are the stage's, its coordinates read them, and its matrix is square over
/// them with one axis a coordinate
fn check_device(index: usize, stage: &StageModel, d: &DeviceTables) -> Result<(), String> {
    let known = |n: &String| stage.inputs.contains(n) || stage.stack.as_ref() == Some(n) || &stage.output == n;
    if !plain(&d.label) || d.nodes.is_empty() || !d.nodes.iter().all(known) {
        return Err(format!("csm writer: stage {index} device group {} runs over {:?}", d.label, d.nodes));
    }
    let read = d.coordinates.iter().all(|c| match c {
        Coordinate::Node(n) => known(n),
        Coordinate::Difference(a, b) => known(a) && known(b) && a != b,
    });
    let n = d.nodes.len();
    if !read || d.coordinates.len() < 2 || d.caps.len() != n || d.caps.iter().any(|r| r.len() != n) || d.caps.iter().flatten().any(|g| g.axes.len() != d.coordinates.len()) {
        return Err(format!("csm writer: stage {index} device group {} is not {n} by {n} over its {} coordinates", d.label, d.coordinates.len()));
    }
    Ok(())
}

fn node_coordinates(t: &InputTables) -> Vec<Coordinate> {
    t.nodes.iter().map(|n| Coordinate::Node(n.clone())).collect()
}


/// Clamped copies of node voltages and their differences, one for each coordinate and axis range
#[derive(Default)]
struct Clamps {
    nodes: BTreeMap<(String, u64, u64), String>,
}

impl Clamps {
    /// The clamps stop 1 uV inside the axis ends, because table2D and table3D compare their input
    /// with the ends as they parsed them, and an input rounded past an end leaves the output stale.
    fn get(&mut self, prefix: &str, coordinate: &Coordinate, axis: &[f64], lines: &mut Vec<String>) -> Result<(), String> {
        let (lo, hi) = (axis[0], axis[axis.len() - 1]);
        let (label, voltage) = match coordinate {
            Coordinate::Node(n) => (n.clone(), format!("v({n},{GROUND})")),
            Coordinate::Difference(a, b) => (format!("{a}_{b}"), format!("v({a},{b})")),
        };
        let key = (coordinate_key(coordinate), lo.to_bits(), hi.to_bits());
        if self.nodes.contains_key(&key) {
            return Ok(());
        }
        let ranges = self.nodes.keys().filter(|(n, _, _)| *n == key.0).count();
        let kind = if matches!(coordinate, Coordinate::Node(_)) { "v" } else { "d" };
        let name = if ranges == 0 { format!("{prefix}_{kind}_{label}") } else { format!("{prefix}_{kind}_{label}_{ranges}") };
        let margin = 1e-6;
        if hi - lo < 1e-3 {
            return Err(format!("csm writer: the {label} axis spans {:e} V", hi - lo));
        }
        lines.push(format!("b{name} {name} {GROUND} V=max({:e},min({:e},{voltage}))", lo + margin, hi - margin));
        self.nodes.insert(key, name);
        Ok(())
    }

    /// The narrowest range any table gives a node
    fn range(&self, node: &str) -> Option<(f64, f64)> {
        let mut r: Option<(f64, f64)> = None;
        for (_, lo, hi) in self.nodes.keys().filter(|(n, _, _)| n == node) {
            let (lo, hi) = (f64::from_bits(*lo), f64::from_bits(*hi));
            r = Some(r.map_or((lo, hi), |(a, b)| (a.max(lo), b.min(hi))));
        }
        r
    }

    fn inputs(&self, coordinates: &[Coordinate], grid: &Grid) -> Vec<String> {
        coordinates.iter().zip(&grid.axes).map(|(c, axis)| self.nodes[&(coordinate_key(c), axis[0].to_bits(), axis[axis.len() - 1].to_bits())].clone()).collect()
    }
}

/// A node's key is its name; a difference's holds a character no node name has
fn coordinate_key(c: &Coordinate) -> String {
    match c {
        Coordinate::Node(n) => n.clone(),
        Coordinate::Difference(a, b) => format!("{a}-{b}"),
    }
}
