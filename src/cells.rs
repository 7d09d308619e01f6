//! The cell set. Each cell is read from its table in cells/library.toml and from its netlist
//! cells/NAME.spice, whose one `.subckt` lists the inputs, VGND VNB VPB VPWR and the outputs.
//! Netlist names are compared without case, as SPICE reads them, while library.toml's names are
//! kept as written for Liberty. A garbled field or a disagreement between the two files is an error
//! naming the cell and the field, and the timing arcs follow from each output's function.
use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

use serde::Deserialize;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Pin {
    pub name: String,
    pub direction: Direction,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Kind {
    Combinational,
    /// An RS latch of two gates, each output fed back to the other gate's feedback input
    Latch,
}

/// A Liberty boolean function.
#[derive(Debug, Clone, PartialEq)]
pub enum Expr {
    Var(String),
    Const(bool),
    Not(Box<Expr>),
    And(Box<Expr>, Box<Expr>),
    Or(Box<Expr>, Box<Expr>),
    Xor(Box<Expr>, Box<Expr>),
}

/// Liberty's timing_sense.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Sense {
    PositiveUnate,
    NegativeUnate,
    NonUnate,
}

/// Liberty's timing_type of an arc
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum TimingType {
    Combinational,
    Preset,
    Clear,
}

impl TimingType {
    pub fn liberty_name(&self) -> &'static str {
        match self {
            TimingType::Combinational => "combinational",
            TimingType::Preset => "preset",
            TimingType::Clear => "clear",
        }
    }
}

/// A latch's group as Liberty writes it, latch ("IQ", "IQN") { preset clear clear_preset_var1/2 },
/// with the pins it names.
#[derive(Debug, Clone, PartialEq)]
pub struct LatchGroup {
    /// The outputs whose functions are IQ and IQN
    pub q: String,
    pub qn: String,
    /// Liberty expressions, "S" or "!S_N"
    pub preset: String,
    pub clear: String,
    /// "L" or "H": IQ and IQN while preset and clear are both asserted
    pub clear_preset_var1: String,
    pub clear_preset_var2: String,
    pub preset_pin: String,
    pub preset_high: bool,
    pub clear_pin: String,
    pub clear_high: bool,
    /// The gate cell drawn twice
    pub gate: String,
    /// The output that the preset input's own gate drives
    pub preset_drives: String,
}

impl LatchGroup {
    fn preset_forces_qn(&self) -> bool {
        self.preset_drives == self.qn
    }

    /// The asserted level of a latch input
    pub fn asserted(&self, pin: &str) -> Option<bool> {
        if pin == self.preset_pin {
            Some(self.preset_high)
        } else if pin == self.clear_pin {
            Some(self.clear_high)
        } else {
            None
        }
    }
}

/// What a latch arc adds to an arc: its one input edge and the state it starts from.
#[derive(Debug, Clone, PartialEq)]
pub struct LatchArc {
    /// The asserting edge of related_pin rises; the arc has no other edge
    pub edge_rises: bool,
    /// The other input and its asserted level: held from the start, so that the latch starts in
    /// the state this arc leaves, and released before the edge
    pub released: String,
    pub released_level: bool,
    /// For an arc through both gates, the output that switches first: its load lies inside the
    /// arc and is the table's third axis
    pub related_output: Option<String>,
}

impl Sense {
    pub fn liberty_name(&self) -> &'static str {
        match self {
            Sense::PositiveUnate => "positive_unate",
            Sense::NegativeUnate => "negative_unate",
            Sense::NonUnate => "non_unate",
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Cell {
    pub name: String,
    /// root/cells/NAME.spice
    pub netlist: PathBuf,
    pub kind: Kind,
    /// Signal pins: inputs in port order, then outputs in port order.
    pub pins: Vec<Pin>,
    /// Output pin to its parsed function.
    pub functions: BTreeMap<String, Expr>,
    /// Output pin to its function as written in library.toml.
    pub function_text: BTreeMap<String, String>,
    /// The kit cell whose index grid the cell's tables take.
    pub grid: String,
    /// Stage names of the current-source model, input to output.
    pub stages: Vec<String>,
    /// For a latch's gate: the input that its latch drives from the other gate's output
    pub feedback: Option<String>,
    /// For a latch: its group
    pub latch: Option<LatchGroup>,
}

impl Cell {
    pub fn inputs(&self) -> Vec<&str> {
        self.pins.iter().filter(|p| p.direction == Direction::Input).map(|p| p.name.as_str()).collect()
    }
    pub fn outputs(&self) -> Vec<&str> {
        self.pins.iter().filter(|p| p.direction == Direction::Output).map(|p| p.name.as_str()).collect()
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Library {
    pub cells: Vec<Cell>,
}

/// One timing arc: related_pin to output, in one side state of the other
/// inputs that the output's function names.
#[derive(Debug, Clone, PartialEq)]
pub struct ArcSpec {
    pub related_pin: String,
    pub output: String,
    /// PositiveUnate or NegativeUnate in this side state.
    pub sense: Sense,
    /// The function's other inputs at their sensitising values.
    pub side_state: BTreeMap<String, bool>,
    pub input_rise_gives_output_rise: bool,
    pub timing_type: TimingType,
    /// For a latch's arc
    pub latch: Option<LatchArc>,
}

/// Supply and well ports in the kit's order, between inputs and outputs.
pub const SUPPLY_PORTS: [&str; 4] = ["VGND", "VNB", "VPB", "VPWR"];

/// arcs() visits 2^(n-1) side states for each of n inputs, so the count is capped.
pub const MAX_FUNCTION_INPUTS: usize = 16;

/// Every key is required and no other is allowed, but for OPTIONAL_KEYS. A latch takes LATCH_KEYS.
const CELL_KEYS: [&str; 6] = ["name", "kind", "pins", "function", "grid", "stages"];
const OPTIONAL_KEYS: [&str; 1] = ["feedback"];
const LATCH_KEYS: [&str; 6] = ["name", "kind", "pins", "latch", "gate", "grid"];

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RawFile {
    cell: Vec<toml::Table>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RawPin {
    name: String,
    direction: String,
}

fn is_identifier(s: &str) -> bool {
    let mut chars = s.chars();
    match chars.next() {
        Some(c) if c.is_ascii_alphabetic() || c == '_' => {}
        _ => return false,
    }
    chars.all(|c| c.is_ascii_alphanumeric() || c == '_')
}

/// Reads cells/library.toml and every cell's netlist under root.
pub fn load_library(root: &Path) -> Result<Library, String> {
    let path = root.join("cells").join("library.toml");
    let text = std::fs::read_to_string(&path).map_err(|e| format!("{}: cannot read: {e}", path.display()))?;
    let raw: RawFile = toml::from_str(&text).map_err(|e| format!("{}: {e}", path.display()))?;
    if raw.cell.is_empty() {
        return Err(format!("{}: no [[cell]] table", path.display()));
    }
    let mut cells: Vec<Cell> = Vec::new();
    for (i, table) in raw.cell.into_iter().enumerate() {
        let label = match table.get("name") {
            Some(toml::Value::String(s)) => s.clone(),
            _ => format!("[[cell]] number {}", i + 1),
        };
        let cell = read_cell(root, &path, &label, table, &cells)?;
        if cells.iter().any(|c| c.name == cell.name) {
            return Err(format!("{}: field name: cell listed twice in {}", cell.name, path.display()));
        }
        if let Some(other) = cells.iter().find(|c| c.name.eq_ignore_ascii_case(&cell.name)) {
            return Err(format!("{}: field name: differs from cell {} only in case, which SPICE does not tell apart", cell.name, other.name));
        }
        cells.push(cell);
    }
    Ok(Library { cells })
}

fn field<T: serde::de::DeserializeOwned>(table: &toml::Table, label: &str, key: &str) -> Result<T, String> {
    table[key].clone().try_into().map_err(|e: toml::de::Error| format!("{label}: field {key}: {}", e.message().trim()))
}

fn read_cell(root: &Path, path: &Path, label: &str, table: toml::Table, earlier: &[Cell]) -> Result<Cell, String> {
    let kind = match table.get("kind") {
        Some(toml::Value::String(k)) if k == "combinational" => Kind::Combinational,
        Some(toml::Value::String(k)) if k == "latch" => Kind::Latch,
        Some(toml::Value::String(k)) => return Err(format!("{label}: field kind: unknown kind {k:?}; this version reads \"combinational\" and \"latch\"")),
        Some(_) => return Err(format!("{label}: field kind: not a string")),
        None => return Err(format!("{label}: field kind: missing in {}", path.display())),
    };
    let (required, optional): (&[&str], &[&str]) = match kind {
        Kind::Combinational => (&CELL_KEYS, &OPTIONAL_KEYS),
        Kind::Latch => (&LATCH_KEYS, &[]),
    };
    for key in table.keys() {
        if !required.contains(&key.as_str()) && !optional.contains(&key.as_str()) {
            let also = if optional.is_empty() { String::new() } else { format!(", and optionally {}", optional.join(", ")) };
            return Err(format!("{label}: field {key}: unknown key in {}; the keys of a {} cell are {}{also}", path.display(), table["kind"].as_str().unwrap_or(""), required.join(", ")));
        }
    }
    for key in required {
        if !table.contains_key(*key) {
            return Err(format!("{label}: field {key}: missing in {}", path.display()));
        }
    }
    let name: String = field(&table, label, "name")?;
    let raw_pins: Vec<RawPin> = field(&table, label, "pins")?;
    let grid: String = field(&table, label, "grid")?;
    if !is_identifier(&name) {
        return Err(format!("{name:?}: field name: not a cell name ([A-Za-z_][A-Za-z0-9_]*)"));
    }

    // Pins
    let mut pins: Vec<Pin> = Vec::new();
    for p in raw_pins {
        if !is_identifier(&p.name) {
            return Err(format!("{name}: field pins: {:?} is not a pin name", p.name));
        }
        if SUPPLY_PORTS.iter().any(|s| s.eq_ignore_ascii_case(&p.name)) {
            return Err(format!("{name}: field pins: {} is a supply port; pins lists signal pins only", p.name));
        }
        if pins.iter().any(|q| q.name == p.name) {
            return Err(format!("{name}: field pins: pin {} listed twice", p.name));
        }
        if let Some(q) = pins.iter().find(|q| q.name.eq_ignore_ascii_case(&p.name)) {
            return Err(format!("{name}: field pins: pins {} and {} differ only in case, which SPICE does not tell apart", q.name, p.name));
        }
        let direction = match p.direction.as_str() {
            "input" => Direction::Input,
            "output" => Direction::Output,
            other => {
                return Err(format!("{name}: field pins: pin {} has direction {other:?}; give \"input\" or \"output\"", p.name))
            }
        };
        if direction == Direction::Input {
            if let Some(out) = pins.iter().find(|q| q.direction == Direction::Output) {
                return Err(format!(
                    "{name}: field pins: input {} follows output {}; list the inputs first, then the outputs",
                    p.name, out.name
                ));
            }
        }
        pins.push(Pin { name: p.name, direction });
    }
    let inputs: Vec<&str> = pins.iter().filter(|p| p.direction == Direction::Input).map(|p| p.name.as_str()).collect();
    let outputs: Vec<&str> = pins.iter().filter(|p| p.direction == Direction::Output).map(|p| p.name.as_str()).collect();
    if inputs.is_empty() {
        return Err(format!("{name}: field pins: no input"));
    }
    if outputs.is_empty() {
        return Err(format!("{name}: field pins: no output"));
    }

    if kind == Kind::Latch {
        return read_latch(root, &name, &table, pins, grid, earlier);
    }
    let raw_function: BTreeMap<String, String> = field(&table, label, "function")?;
    let stages: Vec<String> = field(&table, label, "stages")?;
    let feedback: Option<String> = if table.contains_key("feedback") { Some(field(&table, label, "feedback")?) } else { None };

    // Functions
    let mut functions = BTreeMap::new();
    for (pin, text) in &raw_function {
        match pins.iter().find(|p| &p.name == pin) {
            None => return Err(format!("{name}: field function: {pin} is not a pin of the cell")),
            Some(p) if p.direction == Direction::Input => {
                return Err(format!("{name}: field function: {pin} is an input; functions are given for outputs"))
            }
            Some(_) => {}
        }
        let expr = parse_function(text).map_err(|e| format!("{name}: field function: {pin} = {text:?}: {e}"))?;
        for v in expr.vars() {
            if !inputs.contains(&v.as_str()) {
                return Err(format!("{name}: field function: {pin} = {text:?}: {v} is not an input pin"));
            }
        }
        functions.insert(pin.clone(), expr);
    }
    for out in &outputs {
        if !functions.contains_key(*out) {
            return Err(format!("{name}: field function: output {out} has no function"));
        }
    }
    for inp in &inputs {
        if !functions.values().any(|f| f.vars().contains(*inp)) {
            return Err(format!("{name}: field function: input {inp} appears in no function"));
        }
    }

    // Grid and stages
    if !is_identifier(&grid) {
        return Err(format!("{name}: field grid: {grid:?} is not a kit cell name"));
    }
    if stages.is_empty() {
        return Err(format!("{name}: field stages: empty"));
    }
    for s in &stages {
        if !is_identifier(s) {
            return Err(format!("{name}: field stages: {s:?} is not a stage name"));
        }
    }

    // The latch's feedback input
    if let Some(f) = &feedback {
        if !inputs.contains(&f.as_str()) {
            return Err(format!("{name}: field feedback: {f} is not an input pin"));
        }
        if inputs.len() != 2 || outputs.len() != 1 {
            return Err(format!("{name}: field feedback: a latch's gate has two inputs and one output"));
        }
    }

    let netlist = root.join("cells").join(format!("{name}.spice"));
    let cell = Cell {
        name: name.clone(),
        netlist,
        kind,
        pins,
        functions,
        function_text: raw_function,
        grid,
        stages,
        feedback,
        latch: None,
    };
    // Every named input must sensitise its output
    arcs(&cell)?;
    check_netlist(&cell)?;
    Ok(cell)
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RawLatch {
    q: String,
    qn: String,
    preset: String,
    clear: String,
    clear_preset_var1: String,
    clear_preset_var2: String,
}

/// An input of a latch's gate that forces its output whatever the other input holds: the level
/// that asserts it and the output it forces.
fn controlling(gate: &Cell, input: &str) -> Option<(bool, bool)> {
    let out = gate.outputs()[0].to_string();
    let f = &gate.functions[&out];
    let other = gate.inputs().into_iter().find(|i| *i != input)?.to_string();
    for level in [false, true] {
        let at = |o: bool| f.eval(&[(input.to_string(), level), (other.clone(), o)].into_iter().collect());
        if let (Ok(a), Ok(b)) = (at(false), at(true)) {
            if a == b {
                return Some((level, a));
            }
        }
    }
    None
}

fn read_latch(root: &Path, name: &str, table: &toml::Table, pins: Vec<Pin>, grid: String, earlier: &[Cell]) -> Result<Cell, String> {
    let raw: RawLatch = field(table, name, "latch")?;
    let gate_name: String = field(table, name, "gate")?;
    let gate = earlier
        .iter()
        .find(|c| c.name == gate_name)
        .ok_or_else(|| format!("{name}: field gate: {gate_name} is not a cell listed before it in cells/library.toml"))?;
    if gate.kind != Kind::Combinational || gate.inputs().len() != 2 || gate.outputs().len() != 1 {
        return Err(format!("{name}: field gate: {gate_name} is not a gate of two inputs and one output"));
    }
    let feedback = gate.feedback.clone().ok_or_else(|| format!("{name}: field gate: {gate_name} names no feedback input"))?;
    if !is_identifier(&grid) {
        return Err(format!("{name}: field grid: {grid:?} is not a kit cell name"));
    }
    let inputs: Vec<String> = pins.iter().filter(|p| p.direction == Direction::Input).map(|p| p.name.clone()).collect();
    let outputs: Vec<String> = pins.iter().filter(|p| p.direction == Direction::Output).map(|p| p.name.clone()).collect();
    if inputs.len() != 2 || outputs.len() != 2 {
        return Err(format!("{name}: field pins: a latch has two inputs and two outputs"));
    }
    for (f, v) in [("q", &raw.q), ("qn", &raw.qn)] {
        if !outputs.contains(v) {
            return Err(format!("{name}: field latch: {f} = {v:?} is not an output pin"));
        }
    }
    if raw.q == raw.qn {
        return Err(format!("{name}: field latch: q and qn are both {}", raw.q));
    }
    let mut cell = Cell {
        name: name.to_string(),
        netlist: root.join("cells").join(format!("{name}.spice")),
        kind: Kind::Latch,
        pins,
        functions: BTreeMap::new(),
        function_text: [(raw.q.clone(), "IQ".to_string()), (raw.qn.clone(), "IQN".to_string())].into_iter().collect(),
        grid,
        stages: vec![],
        feedback: None,
        latch: None,
    };
    check_netlist(&cell)?;

    // The group that the netlist gives
    let drive = latch_instances(&cell, gate, &feedback)?;
    let mut preset: Option<(String, bool)> = None;
    let mut clear: Option<(String, bool)> = None;
    let mut both: BTreeMap<String, bool> = BTreeMap::new();
    let mut preset_drives = String::new();
    for (output, input) in &drive {
        let gate_input = gate.inputs().into_iter().find(|i| *i != feedback).unwrap().to_string();
        let (level, forced) = controlling(gate, &gate_input).ok_or_else(|| format!("{name}: field gate: input {gate_input} of {gate_name} controls no output level"))?;
        both.insert(output.clone(), forced);
        let sets_q = (output == &raw.q) == forced;
        let slot = if sets_q { &mut preset } else { &mut clear };
        if slot.is_some() {
            return Err(format!("{name}: field latch: both inputs {} the latch in the netlist", if sets_q { "set" } else { "clear" }));
        }
        *slot = Some((input.clone(), level));
        if sets_q {
            preset_drives = output.clone();
        }
    }
    let (preset_pin, preset_high) = preset.ok_or_else(|| format!("{name}: field latch: no input sets the latch in the netlist"))?;
    let (clear_pin, clear_high) = clear.ok_or_else(|| format!("{name}: field latch: no input clears the latch in the netlist"))?;
    let expr = |pin: &str, high: bool| if high { pin.to_string() } else { format!("!{pin}") };
    let level = |v: bool| if v { "H" } else { "L" }.to_string();
    let group = LatchGroup {
        q: raw.q.clone(),
        qn: raw.qn.clone(),
        preset: expr(&preset_pin, preset_high),
        clear: expr(&clear_pin, clear_high),
        clear_preset_var1: level(both[&raw.q]),
        clear_preset_var2: level(both[&raw.qn]),
        preset_pin,
        preset_high,
        clear_pin,
        clear_high,
        gate: gate_name,
        preset_drives,
    };
    for (f, given, netlist) in [
        ("preset", &raw.preset, &group.preset),
        ("clear", &raw.clear, &group.clear),
        ("clear_preset_var1", &raw.clear_preset_var1, &group.clear_preset_var1),
        ("clear_preset_var2", &raw.clear_preset_var2, &group.clear_preset_var2),
    ] {
        if given.replace(' ', "") != *netlist {
            return Err(format!("{name}: field latch: {f} = {given:?}, but the netlist gives {netlist:?}"));
        }
    }
    cell.latch = Some(group);
    arcs(&cell)?;
    Ok(cell)
}

/// The latch's two instances of its gate: each output with the latch input its gate takes. Each
/// gate must take the other output on its feedback input and the supplies in order, and the
/// subcircuit must hold nothing else.
fn latch_instances(cell: &Cell, gate: &Cell, feedback: &str) -> Result<Vec<(String, String)>, String> {
    let name = &cell.name;
    let file = cell.netlist.display();
    let text = std::fs::read_to_string(&cell.netlist).map_err(|e| format!("{name}: field netlist: cannot read {file}: {e}"))?;
    let lines = logical_lines(&text);
    let start = lines.iter().position(|(_, l)| l.split_whitespace().next().is_some_and(|w| w.eq_ignore_ascii_case(".subckt"))).unwrap();
    let mut gate_ports: Vec<String> = gate.inputs().iter().map(|s| s.to_string()).collect();
    gate_ports.extend(SUPPLY_PORTS.iter().map(|s| s.to_string()));
    gate_ports.push(gate.outputs()[0].to_string());
    let outputs = cell.outputs();
    let inputs = cell.inputs();
    let mut drive: Vec<(String, String)> = vec![];
    for (n, l) in lines[start + 1..].iter() {
        let words: Vec<&str> = l.split_whitespace().collect();
        if words[0].eq_ignore_ascii_case(".ends") {
            break;
        }
        if !words[0].to_ascii_lowercase().starts_with('x') {
            return Err(format!("{name}: field gate: {file} line {n}: {} is not an instance of {}; a latch draws nothing of its own", words[0], gate.name));
        }
        let sub = words.last().unwrap();
        if !sub.eq_ignore_ascii_case(&gate.name) || words.len() != gate_ports.len() + 2 {
            return Err(format!("{name}: field gate: {file} line {n}: {} is not an instance of {}", words[0], gate.name));
        }
        let nets: BTreeMap<&str, &str> = gate_ports.iter().map(|p| p.as_str()).zip(words[1..words.len() - 1].iter().copied()).collect();
        for s in SUPPLY_PORTS {
            if !nets[s].eq_ignore_ascii_case(s) {
                return Err(format!("{name}: field gate: {file} line {n}: {s} of {} is on {}", words[0], nets[s]));
            }
        }
        let out_net = nets[gate.outputs()[0]];
        let output = outputs.iter().find(|o| o.eq_ignore_ascii_case(out_net)).ok_or_else(|| format!("{name}: field gate: {file} line {n}: {} drives {out_net}, which is not an output", words[0]))?;
        let other = outputs.iter().find(|o| *o != output).unwrap();
        if !nets[feedback].eq_ignore_ascii_case(other) {
            return Err(format!("{name}: field gate: {file} line {n}: {} takes {} on its feedback input {feedback}, not the other output {other}", words[0], nets[feedback]));
        }
        let data = gate.inputs().into_iter().find(|i| *i != feedback).unwrap();
        let input = inputs.iter().find(|i| i.eq_ignore_ascii_case(nets[data])).ok_or_else(|| format!("{name}: field gate: {file} line {n}: {} takes {} on {data}, which is not an input of the latch", words[0], nets[data]))?;
        if drive.iter().any(|(o, i)| o == output || i == input) {
            return Err(format!("{name}: field gate: {file} line {n}: {} drives an output or takes an input that the other gate already does", words[0]));
        }
        drive.push((output.to_string(), input.to_string()));
    }
    if drive.len() != 2 {
        return Err(format!("{name}: field gate: {file} holds {} instances of {}; a latch has two", drive.len(), gate.name));
    }
    Ok(drive)
}

/// Lines without comments, `+` continuations joined.
pub(crate) fn logical_lines(text: &str) -> Vec<(usize, String)> {
    let mut out: Vec<(usize, String)> = Vec::new();
    for (i, raw) in text.lines().enumerate() {
        let mut line = raw;
        // ngspice ends a line at `;` anywhere and at `$` after white space.
        if let Some(k) = line.find(';') {
            line = &line[..k];
        }
        if let Some(k) = line.find(" $").or_else(|| line.find("\t$")) {
            line = &line[..k];
        }
        let t = line.trim();
        if t.is_empty() || t.starts_with('*') || t.starts_with('$') {
            continue;
        }
        if let Some(rest) = t.strip_prefix('+') {
            if let Some(last) = out.last_mut() {
                last.1.push(' ');
                last.1.push_str(rest.trim());
                continue;
            }
        }
        out.push((i + 1, t.to_string()));
    }
    out
}

/// One `.subckt` named as the cell, with the inputs, VGND VNB VPB VPWR and the outputs as ports.
fn check_netlist(cell: &Cell) -> Result<(), String> {
    let name = &cell.name;
    let file = cell.netlist.display();
    let text = std::fs::read_to_string(&cell.netlist)
        .map_err(|e| format!("{name}: field netlist: cannot read {file}: {e}"))?;
    let lines = logical_lines(&text);
    let subckts: Vec<&(usize, String)> =
        lines.iter().filter(|(_, l)| l.split_whitespace().next().is_some_and(|w| w.eq_ignore_ascii_case(".subckt"))).collect();
    let (line_no, line) = match subckts.as_slice() {
        [one] => (one.0, one.1.as_str()),
        [] => return Err(format!("{name}: field netlist: {file} has no .subckt")),
        many => {
            return Err(format!(
                "{name}: field netlist: {file} has {} .subckt lines (at lines {}); one a file",
                many.len(),
                many.iter().map(|(n, _)| n.to_string()).collect::<Vec<_>>().join(", ")
            ))
        }
    };
    let mut words = line.split_whitespace().skip(1);
    let sub_name = words.next().ok_or_else(|| format!("{name}: field netlist: {file} line {line_no}: .subckt without a name"))?;
    if !sub_name.eq_ignore_ascii_case(name) {
        return Err(format!("{name}: field name: {file} line {line_no} defines .subckt {sub_name}, not {name}"));
    }
    let ports: Vec<&str> = words.take_while(|w| !w.contains('=') && !w.eq_ignore_ascii_case("params:")).collect();
    let ends: Vec<&(usize, String)> =
        lines.iter().filter(|(_, l)| l.split_whitespace().next().is_some_and(|w| w.eq_ignore_ascii_case(".ends"))).collect();
    match ends.as_slice() {
        [(n, l)] if *n > line_no => {
            if let Some(end_name) = l.split_whitespace().nth(1) {
                if !end_name.eq_ignore_ascii_case(name) {
                    return Err(format!("{name}: field netlist: {file} line {n}: .ends {end_name}, not {name}"));
                }
            }
        }
        _ => return Err(format!("{name}: field netlist: {file} has no single .ends after its .subckt")),
    }
    let mut expected: Vec<&str> = cell.inputs();
    expected.extend(SUPPLY_PORTS);
    expected.extend(cell.outputs());
    let same = ports.len() == expected.len() && ports.iter().zip(&expected).all(|(p, e)| p.eq_ignore_ascii_case(e));
    if !same {
        return Err(format!(
            "{name}: field pins: netlist {file} ports {}, library.toml gives {}",
            ports.join(" "),
            expected.join(" ")
        ));
    }
    Ok(())
}

// Function parser

/// Liberty operators, tightest first: NOT (`!` prefix, `'` postfix), XOR (`^`), AND (`&`, `*`,
/// juxtaposition), OR (`|`, `+`). Binary operators group left to right, so `A^B&C` is `(A^B)&C`,
/// as in OpenSTA's LibExprParse.yy.
#[derive(Debug, Clone, Copy, PartialEq)]
enum Tok {
    Ident,
    Const(bool),
    Not,
    Prime,
    And(char),
    Or(char),
    Xor,
    LParen,
    RParen,
}

#[derive(Debug, Clone)]
struct Token {
    tok: Tok,
    text: String,
    /// 1-based character position
    pos: usize,
}

fn tokenize(s: &str) -> Result<Vec<Token>, String> {
    let chars: Vec<char> = s.chars().collect();
    let mut out = Vec::new();
    let mut i = 0;
    while i < chars.len() {
        let c = chars[i];
        let pos = i + 1;
        if c.is_whitespace() {
            i += 1;
            continue;
        }
        if c.is_ascii_alphanumeric() || c == '_' {
            let start = i;
            while i < chars.len() && (chars[i].is_ascii_alphanumeric() || chars[i] == '_') {
                i += 1;
            }
            let word: String = chars[start..i].iter().collect();
            let tok = match word.as_str() {
                "0" => Tok::Const(false),
                "1" => Tok::Const(true),
                w if is_identifier(w) => Tok::Ident,
                w => return Err(format!("{w:?} at position {pos} is neither a pin name nor the constant 0 or 1")),
            };
            out.push(Token { tok, text: word, pos });
            continue;
        }
        let tok = match c {
            '!' => Tok::Not,
            '\'' => Tok::Prime,
            '&' | '*' => Tok::And(c),
            '|' | '+' => Tok::Or(c),
            '^' => Tok::Xor,
            '(' => Tok::LParen,
            ')' => Tok::RParen,
            _ => return Err(format!("stray character {c:?} at position {pos}")),
        };
        out.push(Token { tok, text: c.to_string(), pos });
        i += 1;
    }
    Ok(out)
}

struct Parser {
    toks: Vec<Token>,
    at: usize,
}

impl Parser {
    fn peek(&self) -> Option<&Token> {
        self.toks.get(self.at)
    }
    fn starts_operand(t: &Token) -> bool {
        matches!(t.tok, Tok::Ident | Tok::Const(_) | Tok::Not | Tok::LParen)
    }
    fn or(&mut self) -> Result<Expr, String> {
        let mut left = self.and()?;
        while let Some(t) = self.peek() {
            if !matches!(t.tok, Tok::Or(_)) {
                break;
            }
            let op = t.clone();
            self.at += 1;
            let right = self.right_operand(&op, Self::and)?;
            left = Expr::Or(Box::new(left), Box::new(right));
        }
        Ok(left)
    }
    fn and(&mut self) -> Result<Expr, String> {
        let mut left = self.xor()?;
        while let Some(t) = self.peek() {
            let right = if matches!(t.tok, Tok::And(_)) {
                let op = t.clone();
                self.at += 1;
                self.right_operand(&op, Self::xor)?
            } else if Self::starts_operand(t) {
                // juxtaposition is AND
                self.xor()?
            } else {
                break;
            };
            left = Expr::And(Box::new(left), Box::new(right));
        }
        Ok(left)
    }
    fn xor(&mut self) -> Result<Expr, String> {
        let mut left = self.unary()?;
        while let Some(t) = self.peek() {
            if t.tok != Tok::Xor {
                break;
            }
            let op = t.clone();
            self.at += 1;
            let right = self.right_operand(&op, Self::unary)?;
            left = Expr::Xor(Box::new(left), Box::new(right));
        }
        Ok(left)
    }
    fn right_operand(&mut self, op: &Token, next: fn(&mut Self) -> Result<Expr, String>) -> Result<Expr, String> {
        match self.peek() {
            Some(t) if Self::starts_operand(t) => next(self),
            Some(t) => Err(format!(
                "operator '{}' at position {} has no right operand ('{}' at position {} follows it)",
                op.text, op.pos, t.text, t.pos
            )),
            None => Err(format!("operator '{}' at position {} has no right operand (end of string)", op.text, op.pos)),
        }
    }
    fn unary(&mut self) -> Result<Expr, String> {
        if let Some(t) = self.peek() {
            if t.tok == Tok::Not {
                let op = t.clone();
                self.at += 1;
                return match self.peek() {
                    Some(n) if Self::starts_operand(n) => Ok(Expr::Not(Box::new(self.unary()?))),
                    Some(n) => Err(format!("operator '!' at position {} has no operand ('{}' at position {} follows it)", op.pos, n.text, n.pos)),
                    None => Err(format!("operator '!' at position {} has no operand (end of string)", op.pos)),
                };
            }
        }
        let mut e = self.primary()?;
        while let Some(t) = self.peek() {
            if t.tok != Tok::Prime {
                break;
            }
            self.at += 1;
            e = Expr::Not(Box::new(e));
        }
        Ok(e)
    }
    fn primary(&mut self) -> Result<Expr, String> {
        let t = match self.peek() {
            Some(t) => t.clone(),
            None => return Err("an operand is missing at the end of the string".to_string()),
        };
        self.at += 1;
        match t.tok {
            Tok::Ident => Ok(Expr::Var(t.text)),
            Tok::Const(b) => Ok(Expr::Const(b)),
            Tok::LParen => {
                match self.peek() {
                    Some(n) if n.tok == Tok::RParen => return Err(format!("empty parentheses at position {}", t.pos)),
                    None => return Err(format!("unbalanced parentheses: '(' at position {} is never closed", t.pos)),
                    _ => {}
                }
                let e = self.or()?;
                match self.peek() {
                    Some(n) if n.tok == Tok::RParen => {
                        self.at += 1;
                        Ok(e)
                    }
                    Some(n) => Err(format!("'{}' at position {} where ')' closing '(' at position {} is expected", n.text, n.pos, t.pos)),
                    None => Err(format!("unbalanced parentheses: '(' at position {} is never closed", t.pos)),
                }
            }
            Tok::RParen => Err(format!("unbalanced parentheses: ')' at position {} has no '('", t.pos)),
            Tok::Prime => Err(format!("postfix ''' at position {} has no operand", t.pos)),
            Tok::And(_) | Tok::Or(_) | Tok::Xor => Err(format!("operator '{}' at position {} has no left operand", t.text, t.pos)),
            Tok::Not => unreachable!("unary() takes '!'"),
        }
    }
}

/// Parses a Liberty boolean function.
pub fn parse_function(s: &str) -> Result<Expr, String> {
    let toks = tokenize(s)?;
    if toks.is_empty() {
        return Err("empty function".to_string());
    }
    let mut p = Parser { toks, at: 0 };
    let e = p.or()?;
    if let Some(t) = p.peek() {
        return Err(match t.tok {
            Tok::RParen => format!("unbalanced parentheses: ')' at position {} has no '('", t.pos),
            _ => format!("unexpected '{}' at position {}", t.text, t.pos),
        });
    }
    Ok(e)
}

impl Expr {
    /// A variable missing from env is an error.
    pub fn eval(&self, env: &BTreeMap<String, bool>) -> Result<bool, String> {
        Ok(match self {
            Expr::Var(v) => *env.get(v).ok_or_else(|| format!("variable {v} has no value"))?,
            Expr::Const(b) => *b,
            Expr::Not(a) => !a.eval(env)?,
            Expr::And(a, b) => a.eval(env)? & b.eval(env)?,
            Expr::Or(a, b) => a.eval(env)? | b.eval(env)?,
            Expr::Xor(a, b) => a.eval(env)? ^ b.eval(env)?,
        })
    }

    pub fn vars(&self) -> BTreeSet<String> {
        let mut out = BTreeSet::new();
        self.collect_vars(&mut out);
        out
    }

    fn collect_vars(&self, out: &mut BTreeSet<String>) {
        match self {
            Expr::Var(v) => {
                out.insert(v.clone());
            }
            Expr::Const(_) => {}
            Expr::Not(a) => a.collect_vars(out),
            Expr::And(a, b) | Expr::Or(a, b) | Expr::Xor(a, b) => {
                a.collect_vars(out);
                b.collect_vars(out);
            }
        }
    }

    /// Fully parenthesised, e.g. "(!(A|B))", so that no reader's precedence rules matter.
    pub fn to_liberty(&self) -> String {
        let mut s = String::new();
        self.write_liberty(&mut s);
        s
    }

    fn write_liberty(&self, s: &mut String) {
        match self {
            Expr::Var(v) => s.push_str(v),
            Expr::Const(b) => s.push(if *b { '1' } else { '0' }),
            Expr::Not(a) => {
                s.push_str("(!");
                a.write_liberty(s);
                s.push(')');
            }
            Expr::And(a, b) | Expr::Or(a, b) | Expr::Xor(a, b) => {
                let op = match self {
                    Expr::And(..) => '&',
                    Expr::Or(..) => '|',
                    _ => '^',
                };
                s.push('(');
                a.write_liberty(s);
                s.push(op);
                b.write_liberty(s);
                s.push(')');
            }
        }
    }

    /// Variable k of `order` is read from bit k.
    fn compile(&self, order: &[String]) -> Bits {
        match self {
            Expr::Var(v) => Bits::Var(order.iter().position(|o| o == v).expect("order holds every variable of the function")),
            Expr::Const(b) => Bits::Const(*b),
            Expr::Not(a) => Bits::Not(Box::new(a.compile(order))),
            Expr::And(a, b) => Bits::And(Box::new(a.compile(order)), Box::new(b.compile(order))),
            Expr::Or(a, b) => Bits::Or(Box::new(a.compile(order)), Box::new(b.compile(order))),
            Expr::Xor(a, b) => Bits::Xor(Box::new(a.compile(order)), Box::new(b.compile(order))),
        }
    }
}

/// An Expr over bit positions
enum Bits {
    Var(usize),
    Const(bool),
    Not(Box<Bits>),
    And(Box<Bits>, Box<Bits>),
    Or(Box<Bits>, Box<Bits>),
    Xor(Box<Bits>, Box<Bits>),
}

impl Bits {
    fn eval(&self, bits: u64) -> bool {
        match self {
            Bits::Var(k) => bits >> k & 1 == 1,
            Bits::Const(b) => *b,
            Bits::Not(a) => !a.eval(bits),
            Bits::And(a, b) => a.eval(bits) & b.eval(bits),
            Bits::Or(a, b) => a.eval(bits) | b.eval(bits),
            Bits::Xor(a, b) => a.eval(bits) ^ b.eval(bits),
        }
    }
}

// Timing arcs

type SideState = BTreeMap<String, bool>;

/// Every side state that sensitises the output to `input`, with whether the output rises when the
/// input rises. The first side variable runs slowest, 0 before 1.
fn sensitising_states(expr: &Expr, input: &str, side: &[String]) -> Result<Vec<(SideState, bool)>, String> {
    let n = side.len() + 1;
    if n > MAX_FUNCTION_INPUTS {
        return Err(format!("the function names {n} inputs; at most {MAX_FUNCTION_INPUTS}"));
    }
    // Input at bit 0, side variable k at bit side.len() - k
    let mut order: Vec<String> = vec![input.to_string()];
    order.extend(side.iter().rev().cloned());
    let f = expr.compile(&order);
    let mut out = Vec::new();
    for state in 0..(1u64 << side.len()) {
        let f0 = f.eval(state << 1);
        let f1 = f.eval(state << 1 | 1);
        if f0 != f1 {
            let side_state = side.iter().enumerate().map(|(k, v)| (v.clone(), state >> (side.len() - 1 - k) & 1 == 1)).collect();
            out.push((side_state, f1));
        }
    }
    Ok(out)
}

/// timing_sense over every sensitising side state: non_unate when they disagree, an error when
/// there is none.
pub fn timing_sense(expr: &Expr, input: &str) -> Result<Sense, String> {
    let vars = expr.vars();
    if !vars.contains(input) {
        return Err(format!("{} does not name {input}", expr.to_liberty()));
    }
    let side: Vec<String> = vars.into_iter().filter(|v| v != input).collect();
    let states = sensitising_states(expr, input, &side)?;
    let rises = states.iter().any(|(_, r)| *r);
    let falls = states.iter().any(|(_, r)| !*r);
    match (rises, falls) {
        (true, false) => Ok(Sense::PositiveUnate),
        (false, true) => Ok(Sense::NegativeUnate),
        (true, true) => Ok(Sense::NonUnate),
        (false, false) => Err(format!("{}: the output does not depend on {input} in any side state", expr.to_liberty())),
    }
}

/// Arcs in pin order of outputs, then inputs, then side states (first side input slowest, 0 before
/// 1). For a NOR2 the arc from A has B at 0 and is negative_unate.
pub fn arcs(cell: &Cell) -> Result<Vec<ArcSpec>, String> {
    if let Some(g) = &cell.latch {
        return latch_arcs(cell, g);
    }
    let name = &cell.name;
    let inputs = cell.inputs();
    let mut out = Vec::new();
    for output in cell.outputs() {
        let f = cell.functions.get(output).ok_or_else(|| format!("{name}: field function: output {output} has no function"))?;
        let text = cell.function_text.get(output).cloned().unwrap_or_else(|| f.to_liberty());
        let vars = f.vars();
        if let Some(v) = vars.iter().find(|v| !inputs.contains(&v.as_str())) {
            return Err(format!("{name}: field function: {output} = {text:?}: {v} is not an input pin"));
        }
        let named: Vec<&str> = inputs.iter().copied().filter(|i| vars.contains(*i)).collect();
        for input in &named {
            let side: Vec<String> = named.iter().filter(|i| *i != input).map(|i| i.to_string()).collect();
            let states = sensitising_states(f, input, &side).map_err(|e| format!("{name}: field function: {output} = {text:?}: {e}"))?;
            if states.is_empty() {
                return Err(format!(
                    "{name}: field function: {output} = {text:?}: the output does not depend on {input} in any side state"
                ));
            }
            for (side_state, rise) in states {
                out.push(ArcSpec {
                    related_pin: input.to_string(),
                    output: output.to_string(),
                    sense: if rise { Sense::PositiveUnate } else { Sense::NegativeUnate },
                    side_state,
                    input_rise_gives_output_rise: rise,
                    timing_type: TimingType::Combinational,
                    latch: None,
                });
            }
        }
    }
    Ok(out)
}

/// A latch's arcs, in pin order of outputs, then inputs. Asserting an input forces the output of
/// its own gate (one gate); the other output follows through the other gate (two gates), with the
/// first output's load inside the arc. Each arc starts from the state the other input leaves.
fn latch_arcs(cell: &Cell, g: &LatchGroup) -> Result<Vec<ArcSpec>, String> {
    let mut out = vec![];
    for output in cell.outputs() {
        for input in cell.inputs() {
            let high = g.asserted(input).ok_or_else(|| format!("{}: field latch: input {input} is neither preset nor clear", cell.name))?;
            let other = cell.inputs().into_iter().find(|i| *i != input).unwrap().to_string();
            let other_high = g.asserted(&other).unwrap();
            // Setting raises Q and lowers QN
            let sets = input == g.preset_pin;
            let rises = sets == (output == g.q);
            let direct = if (input == g.preset_pin) == g.preset_forces_qn() { &g.qn } else { &g.q };
            let related_output = if output == direct { None } else { Some(direct.clone()) };
            out.push(ArcSpec {
                related_pin: input.to_string(),
                output: output.to_string(),
                sense: if rises == high { Sense::PositiveUnate } else { Sense::NegativeUnate },
                side_state: [(other.clone(), !other_high)].into_iter().collect(),
                input_rise_gives_output_rise: rises == high,
                timing_type: if rises { TimingType::Preset } else { TimingType::Clear },
                latch: Some(LatchArc { edge_rises: high, released: other, released_level: other_high, related_output }),
            });
        }
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::sync::atomic::{AtomicUsize, Ordering};

    fn p(s: &str) -> Expr {
        parse_function(s).unwrap_or_else(|e| panic!("{s:?}: {e}"))
    }
    fn lib(s: &str) -> String {
        p(s).to_liberty()
    }
    fn env(pairs: &[(&str, bool)]) -> BTreeMap<String, bool> {
        pairs.iter().map(|(k, v)| (k.to_string(), *v)).collect()
    }

    #[test]
    fn function_operators() {
        assert_eq!(lib("!A"), "(!A)");
        assert_eq!(lib("A'"), "(!A)");
        assert_eq!(lib("(A|B)'"), "(!(A|B))");
        assert_eq!(lib("!(A|B)"), "(!(A|B))");
        assert_eq!(lib("!(A+B)"), "(!(A|B))");
        assert_eq!(lib("A&B"), "(A&B)");
        assert_eq!(lib("A*B"), "(A&B)");
        assert_eq!(lib("A B"), "(A&B)");
        assert_eq!(lib("A (B)"), "(A&B)");
        assert_eq!(lib("A^B"), "(A^B)");
        assert_eq!(lib("0"), "0");
        assert_eq!(lib("1 & A"), "(1&A)");
        assert_eq!(lib("  S_N1 "), "S_N1");
        assert_eq!(lib("!!A"), "(!(!A))");
        assert_eq!(lib("A''"), "(!(!A))");
    }

    #[test]
    fn function_precedence() {
        // each pair both ways round
        assert_eq!(lib("!A&B"), "((!A)&B)");
        assert_eq!(lib("A&!B"), "(A&(!B))");
        assert_eq!(lib("A&B|C"), "((A&B)|C)");
        assert_eq!(lib("A|B&C"), "(A|(B&C))");
        assert_eq!(lib("A^B&C"), "((A^B)&C)");
        assert_eq!(lib("A&B^C"), "(A&(B^C))");
        assert_eq!(lib("A^B|C"), "((A^B)|C)");
        assert_eq!(lib("A|B^C"), "(A|(B^C))");
        assert_eq!(lib("A B|C"), "((A&B)|C)");
        assert_eq!(lib("A|B C"), "(A|(B&C))");
        assert_eq!(lib("A B'"), "(A&(!B))");
        assert_eq!(lib("A|B|C"), "((A|B)|C)");
        // round trip
        for s in ["A^B&C|!D", "(A+B)' C", "A B ^ C + 0"] {
            assert_eq!(p(&lib(s)), p(s), "{s}");
        }
    }

    #[test]
    fn function_errors() {
        let cases = [
            ("", "empty"),
            ("   ", "empty"),
            ("A &", "operator '&' at position 3 has no right operand"),
            ("& A", "operator '&' at position 1 has no left operand"),
            ("A | | B", "operator '|' at position 3 has no right operand"),
            ("!", "operator '!' at position 1 has no operand"),
            ("(A", "'(' at position 1 is never closed"),
            ("((A|B)", "'(' at position 1 is never closed"),
            ("A)", "')' at position 2 has no '('"),
            ("()", "empty parentheses at position 1"),
            ("' A", "postfix ''' at position 1 has no operand"),
            ("A $ B", "stray character '$' at position 3"),
            ("A[0]", "stray character '[' at position 2"),
            ("2A", "position 1"),
            ("10", "position 1"),
        ];
        for (s, want) in cases {
            let e = parse_function(s).expect_err(s);
            assert!(e.contains(want), "{s:?}: {e}");
        }
    }

    #[test]
    fn eval_and_vars() {
        let f = p("!(A|B) ^ C");
        assert_eq!(f.vars().into_iter().collect::<Vec<_>>(), ["A", "B", "C"]);
        assert!(f.eval(&env(&[("A", false), ("B", false), ("C", false)])).unwrap());
        assert!(!f.eval(&env(&[("A", true), ("B", false), ("C", false)])).unwrap());
        assert!(f.eval(&env(&[("A", true), ("B", false), ("C", true)])).unwrap());
        let e = f.eval(&env(&[("A", false), ("C", false)])).unwrap_err();
        assert!(e.contains("B"), "{e}");
        assert!(p("1").eval(&env(&[])).unwrap());
        assert!(!p("0").eval(&env(&[])).unwrap());
    }

    fn comb(name: &str, inputs: &[&str], function: &str) -> Cell {
        let mut pins: Vec<Pin> = inputs.iter().map(|n| Pin { name: n.to_string(), direction: Direction::Input }).collect();
        pins.push(Pin { name: "Y".into(), direction: Direction::Output });
        Cell {
            name: name.into(),
            netlist: PathBuf::from(format!("{name}.spice")),
            kind: Kind::Combinational,
            pins,
            functions: [("Y".to_string(), p(function))].into(),
            function_text: [("Y".to_string(), function.to_string())].into(),
            grid: name.into(),
            stages: vec!["s".into()],
            feedback: None,
            latch: None,
        }
    }

    type ArcRow = (String, Vec<(String, bool)>, Sense);
    fn arc_list(c: &Cell) -> Vec<ArcRow> {
        arcs(c)
            .unwrap()
            .into_iter()
            .map(|a| {
                assert_eq!(a.output, "Y");
                assert_eq!(a.input_rise_gives_output_rise, a.sense == Sense::PositiveUnate);
                (a.related_pin, a.side_state.into_iter().collect(), a.sense)
            })
            .collect()
    }

    fn s(k: &str, v: bool) -> (String, bool) {
        (k.to_string(), v)
    }

    #[test]
    fn arcs_inv_nor2_nand2() {
        use Sense::*;
        assert_eq!(arc_list(&comb("inv", &["A"], "!A")), vec![("A".into(), vec![], NegativeUnate)]);
        assert_eq!(
            arc_list(&comb("nor2", &["A", "B"], "!(A|B)")),
            vec![("A".into(), vec![s("B", false)], NegativeUnate), ("B".into(), vec![s("A", false)], NegativeUnate)]
        );
        assert_eq!(
            arc_list(&comb("nand2", &["A", "B"], "!(A&B)")),
            vec![("A".into(), vec![s("B", true)], NegativeUnate), ("B".into(), vec![s("A", true)], NegativeUnate)]
        );
        assert_eq!(arc_list(&comb("buf", &["A"], "A")), vec![("A".into(), vec![], PositiveUnate)]);
        assert_eq!(timing_sense(&p("!(A|B)"), "B").unwrap(), NegativeUnate);
        assert_eq!(timing_sense(&p("A&B"), "A").unwrap(), PositiveUnate);
    }

    #[test]
    fn arcs_xor_and_xnor() {
        use Sense::*;
        // XOR, side input 0 then 1
        assert_eq!(
            arc_list(&comb("xor2", &["A", "B"], "A^B")),
            vec![
                ("A".into(), vec![s("B", false)], PositiveUnate),
                ("A".into(), vec![s("B", true)], NegativeUnate),
                ("B".into(), vec![s("A", false)], PositiveUnate),
                ("B".into(), vec![s("A", true)], NegativeUnate),
            ]
        );
        // XNOR, senses swapped
        assert_eq!(
            arc_list(&comb("xnor2", &["A", "B"], "!(A^B)")),
            vec![
                ("A".into(), vec![s("B", false)], NegativeUnate),
                ("A".into(), vec![s("B", true)], PositiveUnate),
                ("B".into(), vec![s("A", false)], NegativeUnate),
                ("B".into(), vec![s("A", true)], PositiveUnate),
            ]
        );
        // non_unate in either order
        assert_eq!(timing_sense(&p("A^B"), "A").unwrap(), NonUnate);
        assert_eq!(timing_sense(&p("!(A^B)"), "A").unwrap(), NonUnate);
    }

    #[test]
    fn arcs_side_state_order_and_pin_order() {
        // pin order, not name order
        let c = comb("ao", &["C", "B", "A"], "A&B|C");
        let a_arcs: Vec<Vec<(String, bool)>> =
            arcs(&c).unwrap().into_iter().filter(|a| a.related_pin == "A").map(|a| a.side_state.into_iter().collect()).collect();
        assert_eq!(a_arcs, vec![vec![s("B", true), s("C", false)]]);
        let pins: Vec<String> = arcs(&c).unwrap().into_iter().map(|a| a.related_pin).collect();
        assert_eq!(pins, ["C", "C", "C", "B", "A"]);
        let c_sides: Vec<Vec<(String, bool)>> =
            arcs(&c).unwrap().into_iter().filter(|a| a.related_pin == "C").map(|a| a.side_state.into_iter().collect()).collect();
        assert_eq!(
            c_sides,
            vec![
                vec![s("A", false), s("B", false)],
                vec![s("A", true), s("B", false)],
                vec![s("A", false), s("B", true)],
            ]
        );
    }

    #[test]
    fn arcs_errors() {
        // input that never sensitises
        let e = arcs(&comb("taut", &["A"], "A|!A")).unwrap_err();
        assert!(e.contains("taut") && e.contains("function") && e.contains("does not depend on A"), "{e}");
        assert!(timing_sense(&p("A|!A"), "A").is_err());
        assert!(timing_sense(&p("A"), "B").is_err());
        // variable that is no input
        let e = arcs(&comb("stray", &["A"], "A&B")).unwrap_err();
        assert!(e.contains("stray") && e.contains("B is not an input"), "{e}");
    }

    #[test]
    fn arcs_input_limit() {
        let names: Vec<String> = (0..=MAX_FUNCTION_INPUTS).map(|k| format!("I{k}")).collect();
        let at = &names[..MAX_FUNCTION_INPUTS];
        let c = comb("and_at", &at.iter().map(String::as_str).collect::<Vec<_>>(), &at.join("&"));
        let a = arcs(&c).unwrap();
        assert_eq!(a.len(), MAX_FUNCTION_INPUTS);
        assert!(a.iter().all(|x| x.side_state.len() == MAX_FUNCTION_INPUTS - 1 && x.side_state.values().all(|v| *v)));
        let c = comb("and_past", &names.iter().map(String::as_str).collect::<Vec<_>>(), &names.join("&"));
        let e = arcs(&c).unwrap_err();
        assert!(e.contains("and_past") && e.contains(&format!("{} inputs", MAX_FUNCTION_INPUTS + 1)), "{e}");
    }

    // Library loading

    #[test]
    fn load_real_library() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let l = load_library(root).unwrap();
        let expected = [
            ("sky130_fd_sc_hd__inv_1", "(!A)", "sky130_fd_sc_hd__inv_1", vec!["inv"]),
            ("sky130_fd_sc_hd__inv_4", "(!A)", "sky130_fd_sc_hd__inv_4", vec!["inv"]),
            ("sky130_fd_sc_hd__nor2_1", "(!(A|B))", "sky130_fd_sc_hd__nor2_1", vec!["nor2"]),
            ("sky130_fd_sc_hd__nand2_2", "(!(A&B))", "sky130_fd_sc_hd__nand2_2", vec!["nand2"]),
            ("fermata__nor2b_1", "(!(A|B))", "sky130_fd_sc_hd__inv_1", vec!["nor2", "inv", "inv"]),
        ];
        let names: Vec<&str> = l.cells.iter().map(|c| c.name.as_str()).collect();
        let latches = ["fermata__srnor_1", "fermata__srnand_1", "fermata__srnor2b_1"];
        assert_eq!(names, expected.iter().map(|e| e.0).chain(latches).collect::<Vec<_>>());
        for (c, (_, function, grid, stages)) in l.cells.iter().zip(&expected) {
            let inputs = if c.name.contains("inv") { vec!["A"] } else { vec!["A", "B"] };
            assert_eq!(c.inputs(), inputs, "{}", c.name);
            assert_eq!(c.outputs(), ["Y"]);
            assert_eq!(c.functions["Y"].to_liberty(), *function);
            assert_eq!(c.grid, *grid);
            assert_eq!(&c.stages, stages);
            assert_eq!(c.netlist, root.join("cells").join(format!("{}.spice", c.name)));
            let a = arcs(c).unwrap();
            assert_eq!(a.len(), inputs.len(), "{}", c.name);
            assert!(a.iter().all(|x| x.sense == Sense::NegativeUnate), "{}", c.name);
        }
    }

    /// (related pin, output, timing_type, sense, edge rises, released pin and level, related output)
    fn latch_arc_rows(c: &Cell) -> Vec<(String, String, &'static str, &'static str, bool, String, bool, Option<String>)> {
        arcs(c)
            .unwrap()
            .into_iter()
            .map(|a| {
                let l = a.latch.unwrap();
                assert_eq!(a.side_state, [(l.released.clone(), !l.released_level)].into_iter().collect());
                (a.related_pin, a.output, a.timing_type.liberty_name(), a.sense.liberty_name(), l.edge_rises, l.released, l.released_level, l.related_output)
            })
            .collect()
    }

    #[test]
    fn latch_groups_and_arcs_follow_from_the_netlists() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let l = load_library(root).unwrap();
        let get = |n: &str| l.cells.iter().find(|c| c.name == n).unwrap();
        let s = |x: &str| x.to_string();
        let nor = get("fermata__srnor_1");
        let g = nor.latch.as_ref().unwrap();
        assert_eq!((g.preset.as_str(), g.clear.as_str(), g.clear_preset_var1.as_str(), g.clear_preset_var2.as_str()), ("S", "R", "L", "L"));
        assert_eq!(nor.inputs(), ["S", "R"]);
        assert_eq!(nor.outputs(), ["Q", "QN"]);
        assert_eq!(nor.function_text["Q"], "IQ");
        // S to Q runs through both gates: QN falls first, then Q rises
        assert_eq!(
            latch_arc_rows(nor),
            vec![
                (s("S"), s("Q"), "preset", "positive_unate", true, s("R"), true, Some(s("QN"))),
                (s("R"), s("Q"), "clear", "negative_unate", true, s("S"), true, None),
                (s("S"), s("QN"), "clear", "negative_unate", true, s("R"), true, None),
                (s("R"), s("QN"), "preset", "positive_unate", true, s("S"), true, Some(s("Q"))),
            ]
        );
        let nand = get("fermata__srnand_1");
        let g = nand.latch.as_ref().unwrap();
        assert_eq!((g.preset.as_str(), g.clear.as_str(), g.clear_preset_var1.as_str(), g.clear_preset_var2.as_str()), ("!S_N", "!R_N", "H", "H"));
        // S_N low sets Q through one gate; QN follows through the second
        assert_eq!(
            latch_arc_rows(nand),
            vec![
                (s("S_N"), s("Q"), "preset", "negative_unate", false, s("R_N"), false, None),
                (s("R_N"), s("Q"), "clear", "positive_unate", false, s("S_N"), false, Some(s("QN"))),
                (s("S_N"), s("QN"), "clear", "positive_unate", false, s("R_N"), false, Some(s("Q"))),
                (s("R_N"), s("QN"), "preset", "negative_unate", false, s("S_N"), false, None),
            ]
        );
        assert_eq!(latch_arc_rows(get("fermata__srnor2b_1")), latch_arc_rows(nor));
        for c in [nor, nand] {
            for a in arcs(c).unwrap() {
                let rises = a.timing_type == TimingType::Preset;
                assert_eq!(rises, a.input_rise_gives_output_rise == a.latch.as_ref().unwrap().edge_rises, "{} {}-{}", c.name, a.related_pin, a.output);
            }
        }
    }

    const LATCH_TOML: &str = r#"
[[cell]]
name = "t_nor2"
kind = "combinational"
pins = [{ name = "A", direction = "input" }, { name = "B", direction = "input" }, { name = "Y", direction = "output" }]
function = { Y = "!(A|B)" }
grid = "sky130_fd_sc_hd__nor2_1"
stages = ["nor2"]
feedback = "B"

[[cell]]
name = "t_sr"
kind = "latch"
pins = [{ name = "S", direction = "input" }, { name = "R", direction = "input" }, { name = "Q", direction = "output" }, { name = "QN", direction = "output" }]
latch = { q = "Q", qn = "QN", preset = "S", clear = "R", clear_preset_var1 = "L", clear_preset_var2 = "L" }
gate = "t_nor2"
grid = "sky130_fd_sc_hd__nor2_1"
"#;
    const SR_NET: &str = "* test\n.subckt t_sr S R VGND VNB VPB VPWR Q QN\nXQ R QN VGND VNB VPB VPWR Q t_nor2\nXQN S Q VGND VNB VPB VPWR QN t_nor2\n.ends t_sr\n";

    #[test]
    fn latch_errors_name_the_cell_and_the_field() {
        let nets = |sr: &str| vec![("t_nor2", NOR2_NET.to_string()), ("t_sr", sr.to_string())];
        let run = |toml: &str, sr: &str, wants: &[&str]| {
            let n = nets(sr);
            let refs: Vec<(&str, &str)> = n.iter().map(|(a, b)| (*a, b.as_str())).collect();
            fails(toml, &refs, wants)
        };
        let n = nets(SR_NET);
        let refs: Vec<(&str, &str)> = n.iter().map(|(a, b)| (*a, b.as_str())).collect();
        assert_eq!(arcs(&Tree::new(LATCH_TOML, &refs).load().unwrap().cells[1]).unwrap().len(), 4);
        let t = |from: &str, to: &str| LATCH_TOML.replace(from, to);
        run(&t("preset = \"S\", clear = \"R\"", "preset = \"R\", clear = \"S\""), SR_NET, &["t_sr", "field latch", "preset", "\"S\""]);
        run(&t("preset = \"S\"", "preset = \"!S\""), SR_NET, &["t_sr", "field latch", "preset"]);
        run(&t("clear_preset_var1 = \"L\"", "clear_preset_var1 = \"H\""), SR_NET, &["t_sr", "field latch", "clear_preset_var1", "\"L\""]);
        run(&t("clear_preset_var2 = \"L\"", "clear_preset_var2 = \"H\""), SR_NET, &["t_sr", "field latch", "clear_preset_var2"]);
        run(&t("qn = \"QN\"", "qn = \"Y\""), SR_NET, &["t_sr", "field latch", "qn"]);
        run(&t("gate = \"t_nor2\"", "gate = \"t_nand\""), SR_NET, &["t_sr", "field gate", "t_nand"]);
        run(&t("feedback = \"B\"\n", ""), SR_NET, &["t_sr", "field gate", "no feedback"]);
        run(&t("gate = \"t_nor2\"\n", ""), SR_NET, &["t_sr", "field gate", "missing"]);
        run(&format!("{LATCH_TOML}stages = [\"nor2\"]\n"), SR_NET, &["t_sr", "field stages", "unknown key"]);
        // the fed-back output on the data input, an instance of another cell, a device of its own
        run(LATCH_TOML, &SR_NET.replace("XQ R QN", "XQ QN R"), &["t_sr", "field gate", "feedback"]);
        run(LATCH_TOML, &SR_NET.replace("QN t_nor2", "QN t_nor3"), &["t_sr", "field gate", "not an instance"]);
        run(LATCH_TOML, &SR_NET.replace(".ends", "C1 Q 0 1f\n.ends"), &["t_sr", "field gate", "draws nothing"]);
        run(LATCH_TOML, &SR_NET.replace("XQN S Q VGND VNB VPB VPWR QN", "XQN S Q VNB VGND VPB VPWR QN"), &["t_sr", "field gate", "VGND"]);
        run(LATCH_TOML, &SR_NET.replace("XQN S Q", "XQN R Q"), &["t_sr", "field gate", "already"]);
    }

    static TREE: AtomicUsize = AtomicUsize::new(0);

    /// Temporary cells/ tree
    struct Tree(PathBuf);
    impl Tree {
        fn new(toml: &str, netlists: &[(&str, &str)]) -> Tree {
            let n = TREE.fetch_add(1, Ordering::SeqCst);
            let root = std::env::temp_dir().join(format!("fermata_cells_test_{}_{n}", std::process::id()));
            let _ = std::fs::remove_dir_all(&root);
            std::fs::create_dir_all(root.join("cells")).unwrap();
            std::fs::write(root.join("cells/library.toml"), toml).unwrap();
            for (name, text) in netlists {
                std::fs::write(root.join("cells").join(format!("{name}.spice")), text).unwrap();
            }
            Tree(root)
        }
        fn load(&self) -> Result<Library, String> {
            load_library(&self.0)
        }
    }
    impl Drop for Tree {
        fn drop(&mut self) {
            let _ = std::fs::remove_dir_all(&self.0);
        }
    }

    const NOR2_TOML: &str = r#"
[[cell]]
name = "t_nor2"
kind = "combinational"
pins = [{ name = "A", direction = "input" }, { name = "B", direction = "input" }, { name = "Y", direction = "output" }]
function = { Y = "!(A|B)" }
grid = "sky130_fd_sc_hd__nor2_1"
stages = ["nor2"]
"#;
    const NOR2_NET: &str = "* test\n.SUBCKT t_nor2 A B\n* comment between\n+ VGND VNB VPB\n+ VPWR Y\nX1 a b c d e\n.ENDS t_nor2\n";

    fn fails(toml: &str, netlists: &[(&str, &str)], wants: &[&str]) {
        let e = Tree::new(toml, netlists).load().unwrap_err();
        for w in wants {
            assert!(e.contains(w), "want {w:?} in: {e}");
        }
    }

    #[test]
    fn load_temp_good() {
        // continuations and upper-case .SUBCKT
        let l = Tree::new(NOR2_TOML, &[("t_nor2", NOR2_NET)]).load().unwrap();
        assert_eq!(l.cells[0].inputs(), ["A", "B"]);
        assert_eq!(l.cells[0].function_text["Y"], "!(A|B)");
        // params after the ports
        let net = ".subckt t_nor2 A B VGND VNB VPB VPWR Y w=1\n.ends\n";
        Tree::new(NOR2_TOML, &[("t_nor2", net)]).load().unwrap();
    }

    #[test]
    fn load_temp_netlist_errors() {
        let swapped = NOR2_NET.replace("VPWR Y", "VPWR Z");
        fails(NOR2_TOML, &[("t_nor2", &swapped)], &["t_nor2", "field pins", "A B VGND VNB VPB VPWR Z", "A B VGND VNB VPB VPWR Y"]);
        let order = ".subckt t_nor2 B A VGND VNB VPB VPWR Y\n.ends\n";
        fails(NOR2_TOML, &[("t_nor2", order)], &["t_nor2", "field pins"]);
        let short = ".subckt t_nor2 A B VGND VNB VPB VPWR\n.ends\n";
        fails(NOR2_TOML, &[("t_nor2", short)], &["t_nor2", "field pins"]);
        let renamed = NOR2_NET.replace(".SUBCKT t_nor2", ".SUBCKT t_nor3").replace(".ENDS t_nor2", ".ENDS t_nor3");
        fails(NOR2_TOML, &[("t_nor2", &renamed)], &["t_nor2", "field name", "t_nor3"]);
        fails(NOR2_TOML, &[], &["t_nor2", "field netlist", "t_nor2.spice"]);
        let two = format!("{NOR2_NET}{NOR2_NET}");
        fails(NOR2_TOML, &[("t_nor2", &two)], &["t_nor2", "field netlist", "2 .subckt"]);
        fails(NOR2_TOML, &[("t_nor2", "* nothing\n")], &["t_nor2", "field netlist", "no .subckt"]);
        let no_ends = ".subckt t_nor2 A B VGND VNB VPB VPWR Y\n";
        fails(NOR2_TOML, &[("t_nor2", no_ends)], &["t_nor2", "field netlist", ".ends"]);
    }

    const INV_TOML: &str = r#"
[[cell]]
name = "t_inv"
kind = "combinational"
pins = [{ name = "A", direction = "input" }, { name = "Y", direction = "output" }]
function = { Y = "!A" }
grid = "sky130_fd_sc_hd__inv_1"
stages = ["inv"]
"#;

    #[test]
    fn netlist_names_compare_without_case() {
        let net = ".subckt T_INV a vgnd vnb vpb vpwr y\nX1 a y vgnd vnb vpb vpwr inv_core\n.ends T_Inv\n";
        let l = Tree::new(INV_TOML, &[("t_inv", net)]).load().unwrap();
        // library.toml's spelling is kept for Liberty
        assert_eq!(l.cells[0].name, "t_inv");
        assert_eq!(l.cells[0].inputs(), ["A"]);
        assert_eq!(l.cells[0].outputs(), ["Y"]);
        let mixed = ".SUBCKT t_nor2 a B Vgnd VNB vpb VPWR y\n.ends\n";
        Tree::new(NOR2_TOML, &[("t_nor2", mixed)]).load().unwrap();
    }

    #[test]
    fn netlist_names_that_differ_beyond_case_fail() {
        let port = ".subckt T_INV b vgnd vnb vpb vpwr y\n.ends\n";
        fails(INV_TOML, &[("t_inv", port)], &["t_inv", "field pins", "b vgnd vnb vpb vpwr y", "A VGND VNB VPB VPWR Y"]);
        let supply = ".subckt t_inv a vgnd vnb vpb vdd y\n.ends\n";
        fails(INV_TOML, &[("t_inv", supply)], &["t_inv", "field pins", "vdd"]);
        let name = ".subckt T_INV2 a vgnd vnb vpb vpwr y\n.ends\n";
        fails(INV_TOML, &[("t_inv", name)], &["t_inv", "field name", "T_INV2"]);
        let ends = ".subckt T_INV a vgnd vnb vpb vpwr y\n.ends t_inv2\n";
        fails(INV_TOML, &[("t_inv", ends)], &["t_inv", "field netlist", ".ends t_inv2"]);
    }

    #[test]
    fn library_names_that_differ_only_in_case_fail() {
        let net = &[("t_nor2", NOR2_NET)];
        let pins = NOR2_TOML.replace("{ name = \"B\", direction = \"input\" }", "{ name = \"a\", direction = \"input\" }");
        fails(&pins, net, &["t_nor2", "field pins", "A and a", "only in case"]);
        let supply = NOR2_TOML.replace("{ name = \"A\", direction = \"input\" }", "{ name = \"vgnd\", direction = \"input\" }");
        fails(&supply, net, &["t_nor2", "field pins", "vgnd", "supply"]);
        let upper = NOR2_TOML.replace("t_nor2", "T_NOR2");
        fails(&format!("{NOR2_TOML}{upper}"), &[("t_nor2", NOR2_NET), ("T_NOR2", NOR2_NET)], &["T_NOR2", "field name", "only in case"]);
    }

    #[test]
    fn load_temp_toml_errors() {
        let net = &[("t_nor2", NOR2_NET)];
        let f = |from: &str, to: &str| NOR2_TOML.replace(from, to);
        fails(&f("!(A|B)", "!(A|"), net, &["t_nor2", "field function", "!(A|"]);
        fails(&f("!(A|B)", "!(A|C)"), net, &["t_nor2", "field function", "C is not an input"]);
        fails(&f("!(A|B)", "!A"), net, &["t_nor2", "field function", "input B appears in no function"]);
        fails(&f("{ Y = \"!(A|B)\" }", "{ Y = \"!(A|B)\", A = \"B\" }"), net, &["t_nor2", "field function", "A is an input"]);
        fails(&f("{ Y = \"!(A|B)\" }", "{ Y = \"!(A|B)\", Q = \"B\" }"), net, &["t_nor2", "field function", "Q is not a pin"]);
        fails(&f("{ Y = \"!(A|B)\" }", "{}"), net, &["t_nor2", "field function", "output Y has no function"]);
        fails(&f("combinational", "latch"), net, &["t_nor2", "field function", "keys of a latch cell"]);
        fails(&f("combinational", "flop"), net, &["t_nor2", "field kind", "flop"]);
        fails(&f("stages = [\"nor2\"]", "stages = [\"nor2\"]\ncolour = \"red\""), net, &["t_nor2", "field colour", "unknown key"]);
        fails(&f("grid = \"sky130_fd_sc_hd__nor2_1\"\n", ""), net, &["t_nor2", "field grid", "missing"]);
        fails(&f("stages = [\"nor2\"]", "stages = []"), net, &["t_nor2", "field stages", "empty"]);
        fails(&f("stages = [\"nor2\"]", "stages = [\"nor2\"]\nfeedback = \"C\""), net, &["t_nor2", "field feedback", "C is not an input"]);
        fails(&f("stages = [\"nor2\"]", "stages = [\"nor2\"]\nfeedback = \"Y\""), net, &["t_nor2", "field feedback", "Y is not an input"]);
        fails(&f("stages = [\"nor2\"]", "stages = [\"nor2\"]\nfeedback = 2"), net, &["t_nor2", "field feedback"]);
        assert_eq!(Tree::new(&f("stages = [\"nor2\"]", "stages = [\"nor2\"]\nfeedback = \"B\""), net).load().unwrap().cells[0].feedback.as_deref(), Some("B"));
        fails(&f("{ name = \"B\", direction = \"input\" }", "{ name = \"A\", direction = \"input\" }"), net, &["t_nor2", "field pins", "A listed twice"]);
        fails(&f("\"input\" }, { name = \"Y\"", "\"inout\" }, { name = \"Y\""), net, &["t_nor2", "field pins", "inout"]);
        fails(&f("{ name = \"A\", direction = \"input\" }", "{ name = \"VGND\", direction = \"input\" }"), net, &["t_nor2", "field pins", "supply"]);
        let late_input = "pins = [{ name = \"A\", direction = \"input\" }, { name = \"Y\", direction = \"output\" }, { name = \"B\", direction = \"input\" }]";
        let toml = NOR2_TOML.lines().map(|l| if l.starts_with("pins") { late_input } else { l }).collect::<Vec<_>>().join("\n");
        fails(&toml, net, &["t_nor2", "field pins", "input B follows output Y"]);
        let pin_key = f("direction = \"input\" }, { name = \"Y\"", "direction = \"input\", cap = 1 }, { name = \"Y\"");
        fails(&pin_key, net, &["t_nor2", "cap"]);
        // one name twice
        fails(&format!("{NOR2_TOML}{NOR2_TOML}"), net, &["t_nor2", "field name", "twice"]);
        // unknown key, empty, garbled, missing
        fails(&format!("version = 1\n{NOR2_TOML}"), net, &["library.toml", "version"]);
        fails("", net, &["library.toml", "cell"]);
        fails("cell = []", net, &["library.toml", "no [[cell]]"]);
        fails("[[cell]\nname = ", net, &["library.toml"]);
        let e = load_library(&std::env::temp_dir().join("fermata_cells_test_no_such_tree")).unwrap_err();
        assert!(e.contains("library.toml") && e.contains("cannot read"), "{e}");
    }
}
