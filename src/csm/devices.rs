//! Device groups of a stacked stage: the devices of its netlist that share a gate and channel
//! nodes, and the axes their capacitance tables run over. A device's charge changes branch where
//! its source and drain exchange, so each group's axes put that line on a grid line of their own
//! (the channel's difference, or the node against its rail) and sample it 10 mV either side and
//! never on it.

use super::Coordinate;

/// Offsets either side of a line where a channel's source and drain exchange, finest near it
pub fn line_offsets(span: f64) -> Vec<f64> {
    let blocks = [(0.01, 0.05, 0.01), (0.05, 0.2, 0.025), (0.2, 0.6, 0.05), (0.6, 1.0, 0.1), (1.0, span, 0.2)];
    let mut positive = vec![];
    for (lo, hi, step) in blocks {
        if lo >= span {
            break;
        }
        positive = crate::steps::csm::union(&positive, &crate::steps::csm::axis(lo, hi.min(span), step));
    }
    let mut all: Vec<f64> = positive.iter().rev().map(|x| -x).collect();
    all.extend(positive);
    all
}

/// An axis from lo to hi with its points at `line` plus the offsets, the ends included
pub fn line_axis(line: f64, lo: f64, hi: f64) -> Vec<f64> {
    let span = (line - lo).max(hi - line);
    let inside: Vec<f64> = line_offsets(span).into_iter().map(|x| line + x).filter(|x| *x > lo + 1e-9 && *x < hi - 1e-9).collect();
    crate::steps::csm::union(&[lo, hi], &inside)
}

/// One group: its devices' netlist lines, its gate and its two channel nodes as the netlist names
/// them
#[derive(Debug, Clone, PartialEq)]
pub struct DeviceGroup {
    pub label: String,
    pub gate: String,
    pub channel: [String; 2],
    pub lines: Vec<String>,
}

/// The rail a channel node is tied to, if it is a supply port
pub fn rail(node: &str, vdd: f64) -> Option<f64> {
    match node.to_ascii_uppercase().as_str() {
        "VPWR" => Some(vdd),
        "VGND" => Some(0.0),
        _ => None,
    }
}

impl DeviceGroup {
    /// The group's matrix nodes (gate, then stack and output where its channel touches them) and
    /// what each table axis reads
    pub fn nodes(&self, stack: &str, output: &str) -> Result<(Vec<String>, Vec<Coordinate>), String> {
        let touches = |n: &str| self.channel.iter().any(|c| c.eq_ignore_ascii_case(n));
        let mut nodes = vec![self.gate.clone()];
        let mut coordinates = vec![Coordinate::Node(self.gate.clone())];
        match (touches(stack), touches(output)) {
            (true, true) => {
                nodes.extend([stack.to_string(), output.to_string()]);
                coordinates.extend([Coordinate::Difference(stack.to_string(), output.to_string()), Coordinate::Node(output.to_string())]);
            }
            (true, false) | (false, true) => {
                let n = if touches(stack) { stack } else { output };
                if !self.channel.iter().any(|c| rail(c, 1.0).is_some()) {
                    return Err(format!("device group {}: channel {} {} holds no rail", self.label, self.channel[0], self.channel[1]));
                }
                nodes.push(n.to_string());
                coordinates.push(Coordinate::Node(n.to_string()));
            }
            (false, false) => return Err(format!("device group {}: channel {} {} touches neither {stack} nor {output}", self.label, self.channel[0], self.channel[1])),
        }
        Ok((nodes, coordinates))
    }

    /// The rail of a channel that runs from a node to a supply
    pub fn channel_rail(&self, vdd: f64) -> Option<f64> {
        self.channel.iter().find_map(|c| rail(c, vdd))
    }
}

/// The devices of `subckt` in `text`, grouped by gate and channel nodes in netlist order. Every
/// gate must be an input and every channel node the stack, the output or a rail.
pub fn device_groups(text: &str, subckt: &str, inputs: &[String], stack: &str, output: &str) -> Result<Vec<DeviceGroup>, String> {
    let mut groups: Vec<DeviceGroup> = vec![];
    let mut inside = false;
    let mut found = false;
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let Some(head) = words.first().map(|w| w.to_ascii_lowercase()) else { continue };
        if head == ".subckt" && words.get(1).is_some_and(|n| n.eq_ignore_ascii_case(subckt)) {
            inside = true;
            found = true;
            continue;
        }
        if !inside || head.starts_with('*') {
            continue;
        }
        if head == ".ends" {
            inside = false;
            continue;
        }
        if head.starts_with('+') {
            return Err(format!("{subckt}: continued device lines are not read ({line})"));
        }
        if !(head.starts_with('x') || head.starts_with('m')) {
            return Err(format!("{subckt}: '{line}' is no device"));
        }
        if words.len() < 6 {
            return Err(format!("{subckt}: device {} has {} words, drain gate source body and model needed", words[0], words.len()));
        }
        let (drain, gate, source) = (words[1], words[2], words[3]);
        let Some(gate) = inputs.iter().find(|i| i.eq_ignore_ascii_case(gate)) else {
            return Err(format!("{subckt}: device {} has its gate on {gate}, not on an input", words[0]));
        };
        for n in [drain, source] {
            if !(n.eq_ignore_ascii_case(stack) || n.eq_ignore_ascii_case(output) || rail(n, 1.0).is_some()) {
                return Err(format!("{subckt}: device {} has a channel node {n} that is no stack, output or rail", words[0]));
            }
        }
        let mut channel = [drain.to_string(), source.to_string()];
        channel.sort_by_key(|c| c.to_ascii_lowercase());
        let same = |g: &DeviceGroup| g.gate == *gate && g.channel.iter().zip(&channel).all(|(a, b)| a.eq_ignore_ascii_case(b));
        match groups.iter_mut().find(|g| same(g)) {
            Some(g) => g.lines.push(line.trim().to_string()),
            None => groups.push(DeviceGroup {
                label: format!("{}_{}_{}", gate, channel[0], channel[1]).to_ascii_lowercase(),
                gate: gate.clone(),
                channel,
                lines: vec![line.trim().to_string()],
            }),
        }
    }
    if !found {
        return Err(format!("no .subckt {subckt}"));
    }
    if groups.is_empty() {
        return Err(format!("{subckt} has no devices"));
    }
    Ok(groups)
}

/// Whether a point of a (difference, output) plane is a corner of a cell that holds a point with
/// the stack node inside [lo, hi]; no lookup with both nodes in range reads any other point.
pub fn reached(difference: &[f64], output: &[f64], i: usize, j: usize, lo: f64, hi: f64) -> bool {
    let cells = |n: usize, k: usize| [k.checked_sub(1), if k + 1 < n { Some(k) } else { None }];
    for a in cells(difference.len(), i).into_iter().flatten() {
        for b in cells(output.len(), j).into_iter().flatten() {
            let least = difference[a] + output[b];
            let most = difference[a + 1] + output[b + 1];
            if least <= hi + 1e-9 && most >= lo - 1e-9 {
                return true;
            }
        }
    }
    false
}

#[cfg(test)]
mod tests {
    use super::*;

    fn nor2() -> String {
        std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/cells/sky130_fd_sc_hd__nor2_1.spice")).unwrap()
    }

    fn inputs() -> Vec<String> {
        vec!["A".into(), "B".into()]
    }

    #[test]
    fn nor2_groups_by_gate_and_channel() {
        let g = device_groups(&nor2(), "sky130_fd_sc_hd__nor2_1", &inputs(), "stack", "Y").unwrap();
        let labels: Vec<&str> = g.iter().map(|x| x.label.as_str()).collect();
        assert_eq!(labels, ["a_stack_vpwr", "b_stack_y", "a_vgnd_y", "b_vgnd_y"]);
        let (nodes, coordinates) = g[1].nodes("stack", "Y").unwrap();
        assert_eq!(nodes, ["B", "stack", "Y"]);
        assert_eq!(coordinates[1], Coordinate::Difference("stack".into(), "Y".into()));
        let (nodes, coordinates) = g[0].nodes("stack", "Y").unwrap();
        assert_eq!((nodes.len(), &coordinates[1]), (2, &Coordinate::Node("stack".into())));
        assert_eq!(g[0].channel_rail(1.8), Some(1.8));
        assert_eq!(g[2].channel_rail(1.8), Some(0.0));
    }

    #[test]
    fn nand2_fingers_share_a_group() {
        let text = std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/cells/sky130_fd_sc_hd__nand2_2.spice")).unwrap();
        let g = device_groups(&text, "sky130_fd_sc_hd__nand2_2", &inputs(), "stack", "Y").unwrap();
        assert_eq!(g.len(), 4);
        assert!(g.iter().all(|x| x.lines.len() == 2));
        assert_eq!((g[0].label.as_str(), g[1].label.as_str()), ("a_stack_y", "b_stack_vgnd"));
    }

    #[test]
    fn a_netlist_out_of_reach_fails() {
        let text = nor2();
        assert!(device_groups(&text, "nokit_nor2", &inputs(), "stack", "Y").unwrap_err().contains("no .subckt"));
        let side = text.replace("XMPB Y B stack", "XMPB Y n9 stack");
        assert!(device_groups(&side, "sky130_fd_sc_hd__nor2_1", &inputs(), "stack", "Y").unwrap_err().contains("gate on n9"));
        let inner = text.replace("XMPA stack A VPWR", "XMPA n7 A VPWR");
        assert!(device_groups(&inner, "sky130_fd_sc_hd__nor2_1", &inputs(), "stack", "Y").unwrap_err().contains("channel node n7"));
        let short = text.replace("XMNB Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15", "XMNB Y B VGND");
        assert!(device_groups(&short, "sky130_fd_sc_hd__nor2_1", &inputs(), "stack", "Y").unwrap_err().contains("words"));
    }

    #[test]
    fn line_axes_step_over_the_line() {
        let a = line_axis(1.8, -0.2, 2.0);
        assert!(!a.iter().any(|x| (x - 1.8).abs() < 1e-9));
        assert!(a.iter().any(|x| (x - 1.79).abs() < 1e-9) && a.iter().any(|x| (x - 1.81).abs() < 1e-9));
        assert_eq!((a[0], *a.last().unwrap()), (-0.2, 2.0));
        assert!(a.windows(2).all(|w| w[1] > w[0] && w[1] - w[0] <= 0.2 + 1e-9));
        let d = line_axis(0.0, -2.2, 2.2);
        assert_eq!(d.len() % 2, 0);
        for (x, y) in d.iter().zip(d.iter().rev()) {
            assert!((x + y).abs() < 1e-9);
        }
        let steps: Vec<f64> = d.windows(2).map(|w| w[1] - w[0]).collect();
        assert!((steps[d.len() / 2 - 1] - 0.02).abs() < 1e-9 && (steps[d.len() / 2] - 0.01).abs() < 1e-9);
    }

    #[test]
    fn reach_keeps_the_band_and_one_cell_past_it() {
        let d = [-1.0, 0.0, 1.0, 2.0];
        let y = [0.0, 0.5, 1.0];
        // stack = d + y within [0, 1]
        assert!(reached(&d, &y, 1, 0, 0.0, 1.0));
        assert!(reached(&d, &y, 2, 1, 0.0, 1.0));
        assert!(reached(&d, &y, 3, 0, 0.0, 1.0));
        assert!(!reached(&d, &y, 3, 2, 0.0, 1.0));
        assert!(!reached(&d, &y, 0, 0, 0.6, 1.0));
    }
}
