//! A cell's channel-connected stages and the stage cells they instantiate

use crate::cells::{Cell, Library, SUPPLY_PORTS};
use std::path::Path;

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum StageKind {
    Inv,
    Nor2,
    Nand2,
}

impl StageKind {
    pub fn parse(s: &str) -> Result<StageKind, String> {
        match s {
            "inv" => Ok(StageKind::Inv),
            "nor2" => Ok(StageKind::Nor2),
            "nand2" => Ok(StageKind::Nand2),
            other => Err(format!("stage kind '{other}' has no current-source model (known: inv, nor2, nand2)")),
        }
    }

    pub fn name(&self) -> &'static str {
        match self {
            StageKind::Inv => "inv",
            StageKind::Nor2 => "nor2",
            StageKind::Nand2 => "nand2",
        }
    }

    pub fn inputs(&self) -> usize {
        match self {
            StageKind::Inv => 1,
            StageKind::Nor2 | StageKind::Nand2 => 2,
        }
    }

    /// The series stack's inner node in the stage cell's netlist
    pub fn stack(&self) -> Option<&'static str> {
        match self {
            StageKind::Inv => None,
            StageKind::Nor2 | StageKind::Nand2 => Some("stack"),
        }
    }

    /// The supply rail that the series stack hangs from (VDD for the NOR2 pull-up, 0 for the NAND2
    /// pull-down)
    pub fn stack_rail(&self, vdd: f64) -> Option<f64> {
        match self {
            StageKind::Inv => None,
            StageKind::Nor2 => Some(vdd),
            StageKind::Nand2 => Some(0.0),
        }
    }

    /// The level of an input that lets the others control the output
    pub fn idle(&self, vdd: f64) -> f64 {
        match self {
            StageKind::Nand2 => vdd,
            StageKind::Inv | StageKind::Nor2 => 0.0,
        }
    }
}

/// One stage of a cell: the stage cell it is, and the cell's nodes on the stage's pins
#[derive(Debug, Clone, PartialEq)]
pub struct StageRef {
    pub kind: StageKind,
    pub cell: String,
    /// The instance in the cell's netlist; none where the cell is its own stage
    pub instance: Option<String>,
    /// (stage cell pin, cell node)
    pub inputs: Vec<(String, String)>,
    pub output: (String, String),
}

/// A cell of one stage is its own stage cell; a cell that instantiates cells of the library is
/// the chain of those instances, in netlist order, which must match library.toml's stages.
pub fn stage_refs(root: &Path, cell: &Cell, lib: &Library) -> Result<Vec<StageRef>, String> {
    let text = std::fs::read_to_string(root.join(&cell.netlist)).map_err(|e| format!("{}: {e}", cell.netlist.display()))?;
    let mut instances: Vec<Vec<String>> = vec![];
    let mut inside = false;
    for line in text.lines() {
        let words: Vec<String> = line.split_whitespace().map(|w| w.to_string()).collect();
        let Some(head) = words.first().map(|w| w.to_ascii_lowercase()) else { continue };
        if head == ".subckt" && words.get(1).is_some_and(|n| n.eq_ignore_ascii_case(&cell.name)) {
            inside = true;
        } else if head == ".ends" {
            inside = false;
        } else if inside && head.starts_with('x') {
            let target = words.last().unwrap();
            if lib.cells.iter().any(|c| c.name.eq_ignore_ascii_case(target)) {
                instances.push(words);
            }
        }
    }
    let kinds: Vec<StageKind> = cell.stages.iter().map(|s| StageKind::parse(s)).collect::<Result<_, _>>().map_err(|e| format!("{}: {e}", cell.name))?;
    if instances.is_empty() {
        if kinds.len() != 1 {
            return Err(format!("{}: library.toml gives {} stages, the netlist instantiates no cell of the library", cell.name, kinds.len()));
        }
        let stage = stage_of(cell, kinds[0], None, cell.inputs().iter().map(|p| p.to_string()).collect(), cell.outputs()[0].to_string())?;
        return Ok(vec![stage]);
    }
    if instances.len() != kinds.len() {
        return Err(format!("{}: library.toml gives {} stages, the netlist instantiates {} cells", cell.name, kinds.len(), instances.len()));
    }
    let mut out = vec![];
    for (words, kind) in instances.iter().zip(kinds) {
        let target = words.last().unwrap();
        let sc = lib.cells.iter().find(|c| c.name.eq_ignore_ascii_case(target)).unwrap();
        let nodes = &words[1..words.len() - 1];
        let ins = sc.inputs();
        let outs = sc.outputs();
        if nodes.len() != ins.len() + SUPPLY_PORTS.len() + outs.len() || outs.len() != 1 {
            return Err(format!("{}: instance {} has {} nodes for {}'s ports", cell.name, words[0], nodes.len(), sc.name));
        }
        let inputs: Vec<String> = nodes[..ins.len()].to_vec();
        let output = nodes[nodes.len() - 1].clone();
        out.push(stage_of(sc, kind, Some(words[0].clone()), inputs, output)?);
    }
    Ok(out)
}

fn stage_of(sc: &Cell, kind: StageKind, instance: Option<String>, inputs: Vec<String>, output: String) -> Result<StageRef, String> {
    let ins = sc.inputs();
    if ins.len() != kind.inputs() {
        return Err(format!("{}: a {} stage has {} inputs, the cell {}", sc.name, kind.name(), kind.inputs(), ins.len()));
    }
    Ok(StageRef {
        kind,
        cell: sc.name.clone(),
        instance,
        inputs: ins.iter().map(|p| p.to_string()).zip(inputs).collect(),
        output: (sc.outputs()[0].to_string(), output),
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn buffered_nor2_is_three_stages_and_a_twin_one() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let lib = crate::cells::load_library(root).unwrap();
        let find = |n: &str| lib.cells.iter().find(|c| c.name == n).unwrap();
        let s = stage_refs(root, find("fermata__nor2b_1"), &lib).unwrap();
        assert_eq!(s.len(), 3);
        assert_eq!((s[0].kind, s[0].cell.as_str()), (StageKind::Nor2, "sky130_fd_sc_hd__nor2_1"));
        assert_eq!(s[0].output, ("Y".to_string(), "n1".to_string()));
        assert_eq!(s[1].inputs, vec![("A".to_string(), "n1".to_string())]);
        assert_eq!(s[2].output.1, "Y");
        let t = stage_refs(root, find("sky130_fd_sc_hd__nand2_2"), &lib).unwrap();
        assert_eq!((t.len(), t[0].kind, t[0].inputs.len()), (1, StageKind::Nand2, 2));
        assert!(StageKind::parse("xor2").is_err());
    }
}
