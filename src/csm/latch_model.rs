//! The model latch: a latch's netlist with each gate instance drawn as its gate's current-source
//! model. CSM_ROOT/CORNER/LATCH.sp holds the subcircuit LATCH__csm and includes the gate's model
//! beside it, whose tables are named from NGSPICE_INPUT_DIR as the writer leaves them.

use super::writer::plain;
use crate::cells::{logical_lines, Cell, Kind};
use crate::charfile::write_atomic;
use crate::playback::model_name;
use std::path::{Path, PathBuf};

#[derive(Debug, Clone, PartialEq)]
pub struct ModelLatchFile {
    /// CSM_ROOT/CORNER/LATCH.sp
    pub path: PathBuf,
    /// LATCH__csm
    pub subckt: String,
    /// The state nodes of both gates' models, lowercase, as a deck that instantiates the latch as
    /// `x1` names them below x1: the latch's own nets for model ports ("q", "qn") and
    /// "xq.stack0", "xqn.n1" for nodes inside the gate models. Sorted, no duplicates.
    pub state_nodes: Vec<String>,
}

/// One gate instance of the latch: its instance name, its nets in port order and its line
struct Instance {
    name: String,
    nets: Vec<String>,
    line: usize,
}

/// Writes CSM_ROOT/CORNER/LATCH.sp from the latch's netlist and the gate's model
/// CSM_ROOT/CORNER/GATE.sp, which must already be written.
pub fn write(latch: &Cell, gate: &Cell, corner: &str, csm_root: &Path, header: &[String]) -> Result<ModelLatchFile, String> {
    for name in [latch.name.as_str(), gate.name.as_str(), corner] {
        if !plain(name) {
            return Err(format!("model latch: '{name}' is no plain name"));
        }
    }
    if latch.kind != Kind::Latch {
        return Err(format!("model latch: {} is not a latch", latch.name));
    }
    if let Some(group) = latch.latch.as_ref().filter(|g| g.gate != gate.name) {
        return Err(format!("model latch: {} is built of {}, not {}", latch.name, group.gate, gate.name));
    }

    let gate_path = csm_root.join(corner).join(format!("{}.sp", gate.name));
    let gate_text = std::fs::read_to_string(&gate_path).map_err(|e| format!("model latch {}: gate model {}: {e}", latch.name, gate_path.display()))?;
    let gate_subckt = model_name(&gate.name);
    let gate_ports = model_ports(&gate_text, &gate_subckt).map_err(|e| format!("model latch {}: {}: {e}", latch.name, gate_path.display()))?;
    let gate_states = state_nodes(&gate_text).map_err(|e| format!("model latch {}: {}: {e}", latch.name, gate_path.display()))?;
    let (ports, instances) = read_netlist(latch, gate)?;

    // state nodes below the latch
    let mut states = vec![];
    for instance in &instances {
        if instance.nets.len() != gate_ports.len() {
            return Err(format!(
                "model latch {}: {} line {}: {} has {} nets, {gate_subckt} has {} ports",
                latch.name,
                latch.netlist.display(),
                instance.line,
                instance.name,
                instance.nets.len(),
                gate_ports.len()
            ));
        }
        for node in &gate_states {
            match gate_ports.iter().position(|p| p.eq_ignore_ascii_case(node)) {
                Some(k) => states.push(instance.nets[k].to_ascii_lowercase()),
                None => states.push(format!("{}.{node}", instance.name.to_ascii_lowercase())),
            }
        }
    }
    states.sort();
    states.dedup();

    // ngspice 45 looks for a relative include in the working folder and in NGSPICE_INPUT_DIR before
    // the including file's folder, so the gate model is named by its absolute path.
    let include = std::path::absolute(&gate_path).map_err(|e| format!("model latch {}: {}: {e}", latch.name, gate_path.display()))?;
    let include = include.to_str().filter(|s| !s.contains(char::is_whitespace) && !s.contains('"')).ok_or_else(|| format!("model latch {}: {} cannot be named in an include", latch.name, include.display()))?;

    let subckt = model_name(&latch.name);
    let mut text = String::new();
    for line in header.iter().flat_map(|h| h.lines()) {
        text.push_str(&format!("* {line}\n"));
    }
    text.push_str(&format!("* Set NGSPICE_INPUT_DIR to {}, the folder the gate model's table files are named from.\n", csm_root.display()));
    text.push_str(&format!(".include \"{include}\"\n\n"));
    text.push_str(&format!(".subckt {subckt} {}\n", ports.join(" ")));
    for instance in &instances {
        text.push_str(&format!("{} {} {gate_subckt}\n", instance.name, instance.nets.join(" ")));
    }
    text.push_str(&format!(".ends {subckt}\n"));

    let path = csm_root.join(corner).join(format!("{}.sp", latch.name));
    write_atomic(&path, &text)?;
    Ok(ModelLatchFile { path, subckt, state_nodes: states })
}

/// Removes CSM_ROOT/CORNER/LATCH.sp where it exists
pub fn remove(csm_root: &Path, corner: &str, latch: &str) -> Result<(), String> {
    for name in [latch, corner] {
        if !plain(name) {
            return Err(format!("model latch: '{name}' is no plain name"));
        }
    }
    let path = csm_root.join(corner).join(format!("{latch}.sp"));
    match std::fs::remove_file(&path) {
        Err(e) if e.kind() != std::io::ErrorKind::NotFound => Err(format!("{}: {e}", path.display())),
        _ => Ok(()),
    }
}

/// The state nodes of a gate model, lowercase and sorted: the node of each edge conductance line
/// `bs<k>_edge_<node> <node> VGND I=...` that the writer gives every stack, stage output and
/// output port.
pub fn state_nodes(gate_model_text: &str) -> Result<Vec<String>, String> {
    let mut nodes = vec![];
    for (n, line) in logical_lines(gate_model_text) {
        let words: Vec<String> = line.split_whitespace().map(str::to_ascii_lowercase).collect();
        let Some(rest) = words[0].strip_prefix("bs") else { continue };
        let Some((stage, node)) = rest.split_once("_edge_") else { continue };
        if stage.is_empty() || !stage.chars().all(|c| c.is_ascii_digit()) {
            continue;
        }
        if node.is_empty() || words.get(1).map(String::as_str) != Some(node) || words.get(2).map(String::as_str) != Some("vgnd") {
            return Err(format!("line {n}: {} does not tie {node} to VGND", words[0]));
        }
        if nodes.iter().any(|m| m == node) {
            return Err(format!("line {n}: a second edge conductance on {node}"));
        }
        nodes.push(node.to_string());
    }
    if nodes.is_empty() {
        return Err("no edge conductance lines (bs<k>_edge_<node>), so no state nodes".into());
    }
    nodes.sort();
    Ok(nodes)
}

/// The ports of `.subckt NAME` in a model's text
fn model_ports(text: &str, name: &str) -> Result<Vec<String>, String> {
    for (_, line) in logical_lines(text) {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words[0].eq_ignore_ascii_case(".subckt") && words.get(1).is_some_and(|w| w.eq_ignore_ascii_case(name)) {
            return Ok(words[2..].iter().map(|w| w.to_string()).collect());
        }
    }
    Err(format!("no .subckt {name}"))
}

/// The latch's `.subckt` ports and its gate instances. The subcircuit holds instances of the gate
/// and nothing else, and the file nothing but includes besides it.
fn read_netlist(latch: &Cell, gate: &Cell) -> Result<(Vec<String>, Vec<Instance>), String> {
    let file = latch.netlist.display();
    let fail = |n: usize, what: String| Err(format!("model latch {}: {file} line {n}: {what}", latch.name));
    let text = std::fs::read_to_string(&latch.netlist).map_err(|e| format!("model latch {}: {file}: {e}", latch.name))?;

    let mut ports: Option<Vec<String>> = None;
    let mut instances = vec![];
    let mut inside = false;
    let mut ended = false;
    for (n, line) in logical_lines(&text) {
        let words: Vec<&str> = line.split_whitespace().collect();
        let head = words[0].to_ascii_lowercase();
        if head == ".subckt" {
            if ports.is_some() {
                return fail(n, "a second .subckt; a latch file holds one".into());
            }
            if !words.get(1).is_some_and(|w| w.eq_ignore_ascii_case(&latch.name)) {
                return fail(n, format!(".subckt {}, not {}", words.get(1).unwrap_or(&""), latch.name));
            }
            ports = Some(words[2..].iter().map(|w| w.to_string()).collect());
            inside = true;
        } else if head == ".ends" {
            if !inside {
                return fail(n, ".ends outside a .subckt".into());
            }
            if words.get(1).is_some_and(|w| !w.eq_ignore_ascii_case(&latch.name)) {
                return fail(n, format!(".ends {}, not {}", words[1], latch.name));
            }
            inside = false;
            ended = true;
        } else if !inside {
            if !head.starts_with(".inc") && !head.starts_with(".lib") {
                return fail(n, format!("{} outside the .subckt", words[0]));
            }
        } else if !head.starts_with('x') {
            return fail(n, format!("{} is not an instance of {}; a model latch draws its gates only", words[0], gate.name));
        } else if words.len() < 3 || !words[words.len() - 1].eq_ignore_ascii_case(&gate.name) {
            return fail(n, format!("{} is not an instance of {}", words[0], gate.name));
        } else {
            let nets = words[1..words.len() - 1].iter().map(|w| w.to_string()).collect();
            instances.push(Instance { name: words[0].to_string(), nets, line: n });
        }
    }

    let ports = ports.ok_or_else(|| format!("model latch {}: {file} has no .subckt", latch.name))?;
    if !ended {
        return Err(format!("model latch {}: {file} has no .ends after its .subckt", latch.name));
    }
    if instances.is_empty() {
        return Err(format!("model latch {}: {file} holds no instance of {}", latch.name, gate.name));
    }
    Ok((ports, instances))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cells::{Direction, LatchGroup, Pin};

    const NOR_MODEL: &str = "* generated\n.subckt syn_nor2__csm A B VGND VNB VPB VPWR Y\n\
        bs0_v_A s0_v_A VGND V=max(-2e-1,min(2e0,v(A,VGND)))\n\
        bs0_edge_stack0 stack0 VGND I=1e-3*(v(stack0,VGND)-max(-2e-1,min(2e0,v(stack0,VGND))))\n\
        bs0_edge_Y Y VGND I=1e-3*(v(Y,VGND)-max(-2e-1,min(2e0,v(Y,VGND))))\n.ends syn_nor2__csm\n";

    // A gate of two stages whose inner output n1 lies between them
    const NAND_MODEL: &str = "* generated\n.subckt syn_nand2__csm A B VGND VNB VPB VPWR Y\n\
        bs0_edge_stack0 stack0 VGND I=1e-3*(v(stack0,VGND)-max(-2e-1,min(2e0,v(stack0,VGND))))\n\
        bs0_edge_n1 n1 VGND I=1e-3*(v(n1,VGND)-max(-2e-1,min(2e0,v(n1,VGND))))\n\
        bs1_edge_Y Y VGND I=1e-3*(v(Y,VGND)-max(-2e-1,min(2e0,v(Y,VGND))))\n.ends syn_nand2__csm\n";

    struct Scratch(PathBuf);

    impl Scratch {
        fn new(tag: &str) -> Scratch {
            let dir = std::env::temp_dir().join(format!("fermata-latch-model-{tag}-{}", std::process::id()));
            let _ = std::fs::remove_dir_all(&dir);
            std::fs::create_dir_all(dir.join("csm/tt_027C_1v80")).unwrap();
            Scratch(dir)
        }

        fn root(&self) -> PathBuf {
            self.0.join("csm")
        }

        fn gate_model(&self, gate: &str, text: &str) {
            std::fs::write(self.root().join(format!("tt_027C_1v80/{gate}.sp")), text).unwrap();
        }

        fn latch(&self, name: &str, gate: &str, netlist: &str) -> Cell {
            let path = self.0.join(format!("{name}.spice"));
            std::fs::write(&path, netlist).unwrap();
            let pin = |name: &str, direction| Pin { name: name.into(), direction };
            let group = LatchGroup {
                q: "Q".into(),
                qn: "QN".into(),
                preset: String::new(),
                clear: String::new(),
                clear_preset_var1: "L".into(),
                clear_preset_var2: "L".into(),
                preset_pin: String::new(),
                preset_high: true,
                clear_pin: String::new(),
                clear_high: true,
                gate: gate.into(),
                preset_drives: "QN".into(),
            };
            Cell {
                name: name.into(),
                netlist: path,
                kind: Kind::Latch,
                pins: vec![pin("S", Direction::Input), pin("R", Direction::Input), pin("Q", Direction::Output), pin("QN", Direction::Output)],
                functions: Default::default(),
                function_text: Default::default(),
                grid: gate.into(),
                stages: vec![],
                feedback: None,
                latch: Some(group),
            }
        }
    }

    impl Drop for Scratch {
        fn drop(&mut self) {
            let _ = std::fs::remove_dir_all(&self.0);
        }
    }

    fn gate(name: &str) -> Cell {
        let pin = |name: &str, direction| Pin { name: name.into(), direction };
        Cell {
            name: name.into(),
            netlist: PathBuf::from(format!("{name}.spice")),
            kind: Kind::Combinational,
            pins: vec![pin("A", Direction::Input), pin("B", Direction::Input), pin("Y", Direction::Output)],
            functions: Default::default(),
            function_text: Default::default(),
            grid: name.into(),
            stages: vec!["nor2".into()],
            feedback: Some("B".into()),
            latch: None,
        }
    }

    fn srnor(gate: &str) -> String {
        format!(
            "* syn_srnor\n.include {gate}.spice\n.subckt syn_srnor S R VGND VNB VPB VPWR Q QN\n\
             XQ R QN VGND VNB VPB VPWR Q {gate}\nXQN S Q VGND VNB VPB VPWR QN {gate}\n.ends syn_srnor\n"
        )
    }

    #[test]
    fn state_nodes_come_from_the_edge_lines() {
        assert_eq!(state_nodes(NAND_MODEL).unwrap(), ["n1", "stack0", "y"]);
        assert!(state_nodes(".subckt g__csm A Y\nbs0_v_A s0_v_A VGND V=v(A)\n.ends\n").unwrap_err().contains("no edge"));
        assert!(state_nodes("bs0_edge_Y n1 VGND I=0\n").is_err());
        assert!(state_nodes("bs0_edge_Y Y VGND I=0\nbs1_edge_Y Y VGND I=0\n").is_err());
    }

    #[test]
    fn nor_latch_is_written_with_its_gate_model() {
        let s = Scratch::new("nor");
        s.gate_model("syn_nor2", NOR_MODEL);
        let latch = s.latch("syn_srnor", "syn_nor2", &srnor("syn_nor2"));
        let written = write(&latch, &gate("syn_nor2"), "tt_027C_1v80", &s.root(), &["generated by a test".into()]).unwrap();
        assert_eq!(written.path, s.root().join("tt_027C_1v80/syn_srnor.sp"));
        assert_eq!(written.subckt, "syn_srnor__csm");
        assert_eq!(written.state_nodes, ["q", "qn", "xq.stack0", "xqn.stack0"]);

        let text = std::fs::read_to_string(&written.path).unwrap();
        let include = format!(".include \"{}\"\n", s.root().join("tt_027C_1v80/syn_nor2.sp").display());
        assert!(text.starts_with("* generated by a test\n* Set NGSPICE_INPUT_DIR to "), "{text}");
        assert!(text.contains(&include), "{text}");
        let body = "\n.subckt syn_srnor__csm S R VGND VNB VPB VPWR Q QN\n\
                    XQ R QN VGND VNB VPB VPWR Q syn_nor2__csm\nXQN S Q VGND VNB VPB VPWR QN syn_nor2__csm\n.ends syn_srnor__csm\n";
        assert!(text.ends_with(body), "{text}");

        remove(&s.root(), "tt_027C_1v80", "syn_srnor").unwrap();
        assert!(!written.path.exists());
        remove(&s.root(), "tt_027C_1v80", "syn_srnor").unwrap();
    }

    // The fed-back output drives each gate's A, so the output sits last as in the NOR latch
    #[test]
    fn nand_latch_maps_outputs_and_inner_nodes() {
        let s = Scratch::new("nand");
        s.gate_model("syn_nand2", NAND_MODEL);
        let netlist = ".subckt syn_srnand S_N R_N VGND VNB VPB VPWR Q QN\n\
                       XQ QN S_N VGND VNB VPB VPWR Q syn_nand2\nXQN Q R_N VGND VNB VPB VPWR QN syn_nand2\n.ends\n";
        let latch = s.latch("syn_srnand", "syn_nand2", netlist);
        let written = write(&latch, &gate("syn_nand2"), "tt_027C_1v80", &s.root(), &[]).unwrap();
        assert_eq!(written.state_nodes, ["q", "qn", "xq.n1", "xq.stack0", "xqn.n1", "xqn.stack0"]);
        let text = std::fs::read_to_string(&written.path).unwrap();
        assert!(text.contains("XQ QN S_N VGND VNB VPB VPWR Q syn_nand2__csm\n"), "{text}");
    }

    #[test]
    fn latch_netlists_other_than_gate_instances_fail() {
        let s = Scratch::new("refused");
        s.gate_model("syn_nor2", NOR_MODEL);
        let nor = gate("syn_nor2");
        let good = srnor("syn_nor2");
        let cases = [
            ("R1 is not an instance", good.replace("XQN S Q", "R1 S Q 1k\nXQN S Q")),
            ("XQN is not an instance", good.replace("VPWR QN syn_nor2", "VPWR QN syn_nand2")),
            ("XQN has 8 nets", good.replace("VPWR QN syn_nor2", "VPWR QN QN syn_nor2")),
            ("XQN has 6 nets", good.replace("XQN S Q VGND", "XQN S VGND")),
            ("holds no instance", ".subckt syn_srnor S R VGND VNB VPB VPWR Q QN\n.ends syn_srnor\n".into()),
            ("has no .subckt", ".include syn_nor2.spice\n".into()),
            ("has no .ends", good.replace(".ends syn_srnor\n", "")),
            ("a second .subckt", good.clone() + ".subckt syn_srnor S R VGND VNB VPB VPWR Q QN\n.ends\n"),
        ];
        for (what, netlist) in cases {
            let latch = s.latch("syn_srnor", "syn_nor2", &netlist);
            let e = write(&latch, &nor, "tt_027C_1v80", &s.root(), &[]).unwrap_err();
            assert!(e.contains(what), "{what}: {e}");
        }
        assert!(!s.root().join("tt_027C_1v80/syn_srnor.sp").exists());
    }

    #[test]
    fn missing_or_garbled_inputs_fail() {
        let s = Scratch::new("missing");
        let latch = s.latch("syn_srnor", "syn_nor2", &srnor("syn_nor2"));
        let e = write(&latch, &gate("syn_nor2"), "tt_027C_1v80", &s.root(), &[]).unwrap_err();
        assert!(e.contains("tt_027C_1v80/syn_nor2.sp"), "{e}");
        s.gate_model("syn_nor2", &NOR_MODEL.replace("bs0_edge_", "bs0_rim_"));
        assert!(write(&latch, &gate("syn_nor2"), "tt_027C_1v80", &s.root(), &[]).is_err());
        s.gate_model("syn_nor2", &NOR_MODEL.replace(".subckt syn_nor2__csm", ".subckt syn_nor2"));
        assert!(write(&latch, &gate("syn_nor2"), "tt_027C_1v80", &s.root(), &[]).is_err());
        s.gate_model("syn_nor2", NOR_MODEL);
        assert!(write(&latch, &gate("syn_nand2"), "tt_027C_1v80", &s.root(), &[]).is_err());
        assert!(write(&latch, &gate("syn_nor2"), "../tt_027C_1v80", &s.root(), &[]).is_err());
        let mut missing = latch.clone();
        missing.netlist = s.0.join("nokit.spice");
        assert!(write(&missing, &gate("syn_nor2"), "tt_027C_1v80", &s.root(), &[]).is_err());
    }
}
