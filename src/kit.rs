//! The kit's Liberty: its header (units, thresholds, slew derate, driver waveform) and the index
//! grid of one of its cells, read with the liberty-parser crate. The kit file is about 13 MB, so
//! the readers hand the crate only the header or the one cell group, cut out by counting braces.
//! A missing or garbled field is an error naming the field.

use liberty_parser::ast::{GroupItem, LibertyAst, Value};
use std::borrow::Cow;
use std::path::{Path, PathBuf};

// ---------------------------------------------------------------------------------------------
// Liberty syntax tree

/// One statement inside a Liberty group. A number is the crate's f64 written back in its
/// shortest form, so `50.000000000` reads as "50" and parses to exactly the value of the text.
#[derive(Debug, Clone, PartialEq)]
pub enum LibItem {
    /// `name : value ;` (value without its quotes; `quoted` says whether it had them).
    Simple { name: String, value: String, quoted: bool },
    /// `name (arg, arg) ;`
    Complex { name: String, args: Vec<String> },
    Group(LibGroup),
}

/// `name (args) { items }`
#[derive(Debug, Clone, PartialEq)]
pub struct LibGroup {
    pub name: String,
    pub args: Vec<String>,
    pub items: Vec<LibItem>,
}

impl LibGroup {
    /// Child groups named `name`, in file order.
    pub fn groups<'a>(&'a self, name: &'a str) -> impl Iterator<Item = &'a LibGroup> + 'a {
        self.items.iter().filter_map(move |i| match i {
            LibItem::Group(g) if g.name == name => Some(g),
            _ => None,
        })
    }

    /// The simple attribute `name`: its value. More than one is an error.
    pub fn simple(&self, name: &str) -> Result<Option<&str>, String> {
        let mut found = None;
        for i in &self.items {
            if let LibItem::Simple { name: n, value, .. } = i {
                if n == name {
                    if found.is_some() {
                        return Err(format!("{name} stands twice in {}", self.name));
                    }
                    found = Some(value.as_str());
                }
            }
        }
        Ok(found)
    }

    /// The complex attribute `name`: its arguments. More than one is an error.
    pub fn complex(&self, name: &str) -> Result<Option<&[String]>, String> {
        let mut found = None;
        for i in &self.items {
            if let LibItem::Complex { name: n, args } = i {
                if n == name {
                    if found.is_some() {
                        return Err(format!("{name} stands twice in {}", self.name));
                    }
                    found = Some(args.as_slice());
                }
            }
        }
        Ok(found)
    }

    /// The first group named `name` at any depth below this one, in file order.
    pub fn find_deep(&self, name: &str) -> Option<&LibGroup> {
        for i in &self.items {
            if let LibItem::Group(g) = i {
                if g.name == name {
                    return Some(g);
                }
                if let Some(x) = g.find_deep(name) {
                    return Some(x);
                }
            }
        }
        None
    }
}

// ---------------------------------------------------------------------------------------------
// From the crate's tree

fn value_text(v: Value) -> (String, bool) {
    let join = |x: Vec<f64>| x.iter().map(|f| f.to_string()).collect::<Vec<_>>().join(", ");
    match v {
        Value::String(s) => (s, true),
        Value::FloatGroup(x) => (join(x), true),
        Value::Float(x) => (x.to_string(), false),
        Value::Expression(s) => (s, false),
        Value::Bool(b) => (b.to_string(), false),
    }
}

/// The crate joins a group's arguments into one string, each quoted one in its quotes, so they
/// are split again here.
fn split_args(joined: &str) -> Vec<String> {
    let mut args = Vec::new();
    let mut rest = joined.trim_start();
    while !rest.is_empty() {
        let (arg, tail) = match rest.strip_prefix('"') {
            Some(q) => {
                let end = q.find('"').unwrap_or(q.len());
                (&q[..end], q.get(end + 1..).unwrap_or(""))
            }
            None => {
                let end = rest.find(',').unwrap_or(rest.len());
                (rest[..end].trim_end(), &rest[end..])
            }
        };
        args.push(arg.to_string());
        let tail = tail.trim_start();
        rest = tail.strip_prefix(',').unwrap_or(tail).trim_start();
    }
    args
}

fn group_of(name: String, args: &str, items: Vec<GroupItem>) -> LibGroup {
    let items = items
        .into_iter()
        .filter_map(|i| match i {
            GroupItem::SimpleAttr(name, v) => {
                let (value, quoted) = value_text(v);
                Some(LibItem::Simple { name, value, quoted })
            }
            GroupItem::ComplexAttr(name, vs) => Some(LibItem::Complex { name, args: vs.into_iter().map(|v| value_text(v).0).collect() }),
            GroupItem::Group(kind, args, sub) => Some(LibItem::Group(group_of(kind, &args, sub))),
            GroupItem::Comment(_) => None,
        })
        .collect();
    LibGroup { name, args: split_args(args), items }
}

/// The crate's message lists every enclosing parser with the source line under it. It is cut
/// down to the innermost one: where, and what was expected there, with the innermost named step.
fn syntax_error(full: &str) -> String {
    let mut at: Vec<&str> = Vec::new();
    let mut what = None;
    for l in full.lines() {
        match l.split_once(": at ") {
            Some((n, rest)) if !n.is_empty() && n.bytes().all(|c| c.is_ascii_digit()) && rest.starts_with("line ") => {
                at.push(rest.trim_end_matches(':'))
            }
            _ if what.is_none() && l.starts_with("expected ") => what = Some(l.trim()),
            _ => {}
        }
    }
    let Some(first) = at.first() else { return format!("does not parse: {}", full.lines().next().unwrap_or("")) };
    let step = at.iter().skip(1).find(|a| a.contains(", in ")).filter(|_| !first.contains(", in "));
    match (what, step) {
        (Some(w), Some(s)) => format!("does not parse at {first}: {w} ({s})"),
        (Some(w), None) => format!("does not parse at {first}: {w}"),
        (None, _) => format!("does not parse at {first}"),
    }
}

/// Parse a whole Liberty file: its one library group. The tests read the written libraries back
/// with it.
pub fn parse_library(text: &str) -> Result<LibGroup, String> {
    let ast = LibertyAst::from_string(text).map_err(|e| syntax_error(&e.to_string()))?;
    let mut groups = ast.0.into_iter();
    match (groups.next(), groups.next()) {
        (Some(GroupItem::Group(kind, args, items)), None) if kind == "library" => Ok(group_of(kind, &args, items)),
        (Some(GroupItem::Group(kind, ..)), None) => Err(format!("expected the library group, found {kind}")),
        (None, _) => Err("expected the library group, found none".into()),
        _ => Err("more than one group stands at the top level; one library group is read".into()),
    }
}

// ---------------------------------------------------------------------------------------------
// Cutting the kit file

#[derive(Clone, Copy)]
enum Part<'a> {
    Header,
    Cell(&'a str),
}

/// The bytes of a top-level cell group of the library: an empty range at the first one's start
/// (`Part::Header`), or the whole of the one named. None when there is no such cell.
fn cell_range(text: &str, part: Part) -> Result<Option<(usize, usize)>, String> {
    let b = text.as_bytes();
    let line = |p: usize| b[..p].iter().filter(|&&c| c == b'\n').count() + 1;
    let word = |c: u8| c.is_ascii_alphanumeric() || c == b'_';
    let (mut depth, mut parens, mut p) = (0usize, 0usize, 0usize);
    let mut start = None;
    while p < b.len() {
        match b[p] {
            b'"' => match b[p + 1..].iter().position(|&c| c == b'"') {
                Some(k) => p += 1 + k,
                None => return Err(format!("line {}: a string that is not closed", line(p))),
            },
            b'/' if b.get(p + 1) == Some(&b'*') => match text[p + 2..].find("*/") {
                Some(k) => p += 3 + k,
                None => return Err(format!("line {}: a comment that is not closed", line(p))),
            },
            b'(' => parens += 1,
            b')' => parens = parens.saturating_sub(1),
            b'{' => depth += 1,
            b'}' => {
                depth = depth.checked_sub(1).ok_or_else(|| format!("line {}: a '}}' that closes no group", line(p)))?;
                if let (Some(s), 1) = (start, depth) {
                    return Ok(Some((s, p + 1)));
                }
            }
            b'c' if depth == 1
                && parens == 0
                && start.is_none()
                && b[p..].starts_with(b"cell")
                && (p == 0 || !word(b[p - 1]))
                && !b.get(p + 4).is_some_and(|&c| word(c)) =>
            {
                if let Some(args) = text[p + 4..].trim_start().strip_prefix('(') {
                    let name = args[..args.find(')').unwrap_or(0)].trim().trim_matches('"');
                    match part {
                        Part::Header => return Ok(Some((p, p))),
                        Part::Cell(c) if c == name => start = Some(p),
                        Part::Cell(_) => {}
                    }
                }
            }
            _ => {}
        }
        p += 1;
    }
    match (part, start) {
        (Part::Cell(c), Some(s)) => Err(format!("line {}: cell {c} is not closed (the file ends inside it)", line(s))),
        _ => Ok(None),
    }
}

// ---------------------------------------------------------------------------------------------
// The kit's header

#[derive(Debug, Clone, PartialEq)]
pub struct DriverWaveform {
    pub name: String,
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

impl DriverWaveform {
    /// (time in the library's time unit from the start of the edge, normalized voltage) at this
    /// input transition (library time unit). Each column of `values` is interpolated linearly in
    /// index_1, and extrapolated linearly beyond its ends from the two end points.
    pub fn points_at(&self, slew: f64) -> Result<Vec<(f64, f64)>, String> {
        if !(slew > 0.0) || !slew.is_finite() {
            return Err(format!("driver waveform {}: transition {slew} is not positive", self.name));
        }
        self.check()?;
        let x = &self.index_1;
        let n = x.len();
        let i = if slew <= x[0] {
            0
        } else if slew >= x[n - 1] {
            n - 2
        } else {
            x.windows(2).position(|w| w[0] <= slew && slew <= w[1]).unwrap()
        };
        let f = (slew - x[i]) / (x[i + 1] - x[i]);
        Ok(self
            .index_2
            .iter()
            .enumerate()
            .map(|(j, &v)| (self.values[i][j] + f * (self.values[i + 1][j] - self.values[i][j]), v))
            .collect())
    }

    fn check(&self) -> Result<(), String> {
        let w = format!("normalized_driver_waveform {}", self.name);
        if self.index_1.len() < 2 {
            return Err(format!("{w}: index_1 has fewer than 2 transitions"));
        }
        if self.index_2.len() < 2 {
            return Err(format!("{w}: index_2 has fewer than 2 voltages"));
        }
        if !self.index_1.windows(2).all(|p| p[0] < p[1]) || self.index_1[0] <= 0.0 {
            return Err(format!("{w}: index_1 is not positive and increasing"));
        }
        if !self.index_2.windows(2).all(|p| p[0] < p[1])
            || self.index_2[0] < 0.0
            || *self.index_2.last().unwrap() > 1.0
        {
            return Err(format!("{w}: index_2 is not increasing within 0 to 1"));
        }
        if self.values.len() != self.index_1.len()
            || self.values.iter().any(|r| r.len() != self.index_2.len())
        {
            return Err(format!(
                "{w}: values is not {} rows of {}",
                self.index_1.len(),
                self.index_2.len()
            ));
        }
        if self.values.iter().any(|r| !r.windows(2).all(|p| p[0] <= p[1])) {
            return Err(format!("{w}: a row of values goes back in time"));
        }
        Ok(())
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct KitHeader {
    pub time_unit: String,
    pub voltage_unit: String,
    pub current_unit: String,
    pub pulling_resistance_unit: String,
    pub leakage_power_unit: String,
    pub capacitive_load_unit: (f64, String),
    pub input_threshold_pct_rise: f64,
    pub input_threshold_pct_fall: f64,
    pub output_threshold_pct_rise: f64,
    pub output_threshold_pct_fall: f64,
    pub slew_lower_threshold_pct_rise: f64,
    pub slew_lower_threshold_pct_fall: f64,
    pub slew_upper_threshold_pct_rise: f64,
    pub slew_upper_threshold_pct_fall: f64,
    pub slew_derate_from_library: f64,
    pub driver_waveform: DriverWaveform,
}

/// "1ns", "10ps": the number times the unit's scale, from a closed list of units.
fn unit_scale(field: &str, text: &str, units: &[(&str, f64)]) -> Result<f64, String> {
    let t = text.trim();
    let split = t.find(|c: char| !(c.is_ascii_digit() || c == '.')).unwrap_or(t.len());
    let (num, unit) = t.split_at(split);
    let k: f64 = num
        .parse()
        .map_err(|_| format!("{field} '{text}' does not start with a number"))?;
    if !(k > 0.0) {
        return Err(format!("{field} '{text}' is not positive"));
    }
    units
        .iter()
        .find(|(u, _)| *u == unit)
        .map(|(_, s)| k * s)
        .ok_or_else(|| format!("{field} '{text}': unknown unit '{unit}'"))
}

const TIME_UNITS: &[(&str, f64)] = &[("s", 1.0), ("ms", 1e-3), ("us", 1e-6), ("ns", 1e-9), ("ps", 1e-12), ("fs", 1e-15)];
const VOLTAGE_UNITS: &[(&str, f64)] = &[("V", 1.0), ("mV", 1e-3)];
const CURRENT_UNITS: &[(&str, f64)] = &[("A", 1.0), ("mA", 1e-3), ("uA", 1e-6), ("nA", 1e-9)];
const RESISTANCE_UNITS: &[(&str, f64)] = &[("ohm", 1.0), ("kohm", 1e3), ("Mohm", 1e6)];
const POWER_UNITS: &[(&str, f64)] = &[("W", 1.0), ("mW", 1e-3), ("uW", 1e-6), ("nW", 1e-9), ("pW", 1e-12)];
const CAP_UNITS: &[(&str, f64)] = &[("pf", 1e-12), ("ff", 1e-15)];

impl KitHeader {
    /// Seconds in one library time unit: "1ns" is 1e-9.
    pub fn time_unit_s(&self) -> Result<f64, String> {
        unit_scale("time_unit", &self.time_unit, TIME_UNITS)
    }

    /// Farads in one library capacitive load unit: (1, "pf") is 1e-12.
    pub fn cap_unit_f(&self) -> Result<f64, String> {
        let (k, u) = &self.capacitive_load_unit;
        if !(*k > 0.0) || !k.is_finite() {
            return Err(format!("capacitive_load_unit {k} is not positive"));
        }
        let lower = u.to_ascii_lowercase();
        CAP_UNITS
            .iter()
            .find(|(n, _)| *n == lower)
            .map(|(_, s)| k * s)
            .ok_or_else(|| format!("capacitive_load_unit: unknown unit '{u}'"))
    }

    /// Volts in one library voltage unit: "1V" is 1.
    pub fn voltage_unit_v(&self) -> Result<f64, String> {
        unit_scale("voltage_unit", &self.voltage_unit, VOLTAGE_UNITS)
    }
}

/// The kit's shipped Liberty that the header and grids are read from.
pub fn kit_liberty_path(kit: &str, pdk_root: &Path) -> Result<PathBuf, String> {
    let p = match kit {
        "sky130hd" => pdk_root
            .join("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"),
        _ => return Err(format!("kit '{kit}' is not known: only sky130hd has a Liberty reader here")),
    };
    if !p.is_file() {
        return Err(format!("kit {kit}: {} is missing", p.display()));
    }
    Ok(p)
}

/// The kit's shipped Liberty at a corner: the file of the same process and supply whose
/// temperature lies nearest, within 5 C. sky130_fd_sc_hd ships tt_025C_1v80 for the corner at
/// tt, 1.80 V, 27 C. A corner with no such file fails.
pub fn kit_corner_liberty(kit: &str, pdk_root: &Path, corner: &crate::corners::Corner) -> Result<PathBuf, String> {
    let dir = match kit {
        "sky130hd" => pdk_root.join("sky130A/libs.ref/sky130_fd_sc_hd/lib"),
        _ => return Err(format!("kit '{kit}' is not known: only sky130hd has a Liberty reader here")),
    };
    let prefix = "sky130_fd_sc_hd__";
    let entries = std::fs::read_dir(&dir).map_err(|e| format!("kit {kit}: {}: {e}", dir.display()))?;
    let mut best: Option<(f64, PathBuf)> = None;
    for entry in entries {
        let path = entry.map_err(|e| format!("{}: {e}", dir.display()))?.path();
        let Some(name) = path.file_name().and_then(|n| n.to_str()) else { continue };
        let Some(stem) = name.strip_prefix(prefix).and_then(|n| n.strip_suffix(".lib")) else { continue };
        let [process, temp, vdd] = stem.split('_').collect::<Vec<_>>()[..] else { continue };
        let Some(temp) = temp.strip_suffix('C').and_then(|t| match t.strip_prefix('n') { Some(m) => m.parse::<f64>().ok().map(|x| -x), None => t.parse().ok() }) else { continue };
        let Some(vdd) = vdd.split_once('v').and_then(|(a, b)| format!("{a}.{b}").parse::<f64>().ok()) else { continue };
        if process != corner.process || (vdd - corner.vdd).abs() > 1e-6 {
            continue;
        }
        let off = (temp - corner.temp).abs();
        if best.as_ref().is_none_or(|(b, _)| off < *b) {
            best = Some((off, path));
        }
    }
    match best {
        Some((off, path)) if off <= 5.0 => Ok(path),
        Some((off, path)) => Err(format!("kit {kit}: the nearest Liberty to {} is {}, {off} C away", corner.name, path.display())),
        None => Err(format!("kit {kit}: no Liberty in {} at {} and {} V", dir.display(), corner.process, corner.vdd)),
    }
}

pub(crate) fn numbers(field: &str, text: &str) -> Result<Vec<f64>, String> {
    text.split(',')
        .map(|s| {
            let s = s.trim();
            let x: f64 = s.parse().map_err(|_| format!("{field}: '{s}' is not a number"))?;
            if x.is_finite() {
                Ok(x)
            } else {
                Err(format!("{field}: '{s}' is not a finite number"))
            }
        })
        .collect()
}

/// An index attribute: one string of comma-separated numbers.
pub(crate) fn index_attr(g: &LibGroup, attr: &str, field: &str) -> Result<Vec<f64>, String> {
    let args = g.complex(attr).map_err(|e| format!("{field}: {e}"))?;
    match args {
        Some([one]) => numbers(&format!("{field} {attr}"), one),
        Some(_) => Err(format!("{field}: {attr} is not one list of numbers")),
        None => Err(format!("{field}: {attr} is missing")),
    }
}

/// A values attribute: one string of numbers a row.
fn values_attr(g: &LibGroup, field: &str) -> Result<Vec<Vec<f64>>, String> {
    match g.complex("values").map_err(|e| format!("{field}: {e}"))? {
        Some(rows) if !rows.is_empty() => rows.iter().map(|r| numbers(&format!("{field} values"), r)).collect(),
        Some(_) => Err(format!("{field}: values is empty")),
        None => Err(format!("{field}: values is missing")),
    }
}

fn simple_field<'a>(lib: &'a LibGroup, field: &str) -> Result<&'a str, String> {
    lib.simple(field)?.ok_or_else(|| format!("header field {field} is missing"))
}

fn number_field(lib: &LibGroup, field: &str) -> Result<f64, String> {
    let v = simple_field(lib, field)?;
    let x: f64 = v
        .trim()
        .parse()
        .map_err(|_| format!("header field {field}: '{v}' is not a number"))?;
    if !x.is_finite() {
        return Err(format!("header field {field}: '{v}' is not a finite number"));
    }
    Ok(x)
}

fn pct_field(lib: &LibGroup, field: &str) -> Result<f64, String> {
    let x = number_field(lib, field)?;
    if !(0.0..=100.0).contains(&x) {
        return Err(format!("header field {field}: {x} is not a percentage from 0 to 100"));
    }
    Ok(x)
}

/// The kit's header: the library group's top level before the first `cell (`.
pub fn read_header(text: &str) -> Result<KitHeader, String> {
    // A file the cut cannot follow goes to the crate whole, which then says where it is wrong.
    let header = match cell_range(text, Part::Header) {
        Ok(Some((at, _))) => Cow::Owned(format!("{}}}\n", &text[..at])),
        _ => Cow::Borrowed(text),
    };
    let lib = parse_library(&header)?;
    let unit = |field: &str, units: &[(&str, f64)]| -> Result<String, String> {
        let v = simple_field(&lib, field)?;
        unit_scale(&format!("header field {field}"), v, units)?;
        Ok(v.to_string())
    };
    let time_unit = unit("time_unit", TIME_UNITS)?;
    let voltage_unit = unit("voltage_unit", VOLTAGE_UNITS)?;
    let current_unit = unit("current_unit", CURRENT_UNITS)?;
    let pulling_resistance_unit = unit("pulling_resistance_unit", RESISTANCE_UNITS)?;
    let leakage_power_unit = unit("leakage_power_unit", POWER_UNITS)?;

    let cl = lib
        .complex("capacitive_load_unit")
        .map_err(|e| format!("header field {e}"))?
        .ok_or("header field capacitive_load_unit is missing")?;
    let capacitive_load_unit = match cl {
        [k, u] => {
            let k: f64 = k
                .trim()
                .parse()
                .map_err(|_| format!("header field capacitive_load_unit: '{k}' is not a number"))?;
            (k, u.trim().to_string())
        }
        _ => return Err("header field capacitive_load_unit is not (number, unit)".into()),
    };

    let mut h = KitHeader {
        time_unit,
        voltage_unit,
        current_unit,
        pulling_resistance_unit,
        leakage_power_unit,
        capacitive_load_unit,
        input_threshold_pct_rise: pct_field(&lib, "input_threshold_pct_rise")?,
        input_threshold_pct_fall: pct_field(&lib, "input_threshold_pct_fall")?,
        output_threshold_pct_rise: pct_field(&lib, "output_threshold_pct_rise")?,
        output_threshold_pct_fall: pct_field(&lib, "output_threshold_pct_fall")?,
        slew_lower_threshold_pct_rise: pct_field(&lib, "slew_lower_threshold_pct_rise")?,
        slew_lower_threshold_pct_fall: pct_field(&lib, "slew_lower_threshold_pct_fall")?,
        slew_upper_threshold_pct_rise: pct_field(&lib, "slew_upper_threshold_pct_rise")?,
        slew_upper_threshold_pct_fall: pct_field(&lib, "slew_upper_threshold_pct_fall")?,
        slew_derate_from_library: number_field(&lib, "slew_derate_from_library")?,
        driver_waveform: DriverWaveform { name: String::new(), index_1: vec![], index_2: vec![], values: vec![] },
    };
    h.cap_unit_f().map_err(|e| format!("header field {e}"))?;
    if h.slew_lower_threshold_pct_rise >= h.slew_upper_threshold_pct_rise {
        return Err("header fields slew_lower_threshold_pct_rise and slew_upper_threshold_pct_rise: lower is not below upper".into());
    }
    if h.slew_lower_threshold_pct_fall >= h.slew_upper_threshold_pct_fall {
        return Err("header fields slew_lower_threshold_pct_fall and slew_upper_threshold_pct_fall: lower is not below upper".into());
    }
    if !(h.slew_derate_from_library > 0.0 && h.slew_derate_from_library <= 1.0) {
        return Err(format!(
            "header field slew_derate_from_library: {} is not in (0, 1]",
            h.slew_derate_from_library
        ));
    }

    // The driver waveform: exactly one normalized_driver_waveform group, whose template is an
    // lu_table_template of input_net_transition and normalized_voltage.
    let field = "normalized_driver_waveform";
    let dws: Vec<&LibGroup> = lib.groups(field).collect();
    let g = match dws.as_slice() {
        [g] => *g,
        [] => return Err(format!("header field {field} is missing")),
        _ => return Err(format!("header field {field} stands {} times; one is read", dws.len())),
    };
    let template = g.args.first().ok_or_else(|| format!("header field {field} names no template"))?;
    let t = lib
        .groups("lu_table_template")
        .find(|t| t.args.first() == Some(template))
        .ok_or_else(|| format!("header field {field}: its lu_table_template {template} is missing"))?;
    let var = |v: &str| t.simple(v).ok().flatten().map(|s| s.to_string());
    if var("variable_1").as_deref() != Some("input_net_transition")
        || var("variable_2").as_deref() != Some("normalized_voltage")
    {
        return Err(format!(
            "header field {field}: lu_table_template {template} is not input_net_transition by normalized_voltage"
        ));
    }
    let name = g
        .simple("driver_waveform_name")
        .map_err(|e| format!("header field {field}: {e}"))?
        .ok_or_else(|| format!("header field {field}: driver_waveform_name is missing"))?;
    let dw = DriverWaveform {
        name: name.to_string(),
        index_1: index_attr(g, "index_1", &format!("header field {field}"))?,
        index_2: index_attr(g, "index_2", &format!("header field {field}"))?,
        values: values_attr(g, &format!("header field {field}"))?,
    };
    dw.check().map_err(|e| format!("header field {e}"))?;
    h.driver_waveform = dw;
    Ok(h)
}

/// The index grid of a cell: index_1 (input transitions) and index_2 (loads) of its first
/// cell_rise table, or of its first cell_fall table where it has none (a latch whose arcs are all
/// clear arcs), in library units.
pub fn read_grid(text: &str, cell: &str) -> Result<(Vec<f64>, Vec<f64>), String> {
    let (start, end) = cell_range(text, Part::Cell(cell))?.ok_or_else(|| format!("kit Liberty: cell {cell} is missing"))?;
    // Padded with newlines so that the crate's line numbers are the file's.
    let before = text[..start].bytes().filter(|&c| c == b'\n').count();
    let lib = parse_library(&format!("library (kit) {{{}{}\n}}\n", "\n".repeat(before), &text[start..end]))?;
    let g = lib
        .groups("cell")
        .find(|g| g.args.first().map(|s| s.as_str()) == Some(cell))
        .ok_or_else(|| format!("kit Liberty: cell {cell} is missing"))?;
    let (name, t) = ["cell_rise", "cell_fall"]
        .into_iter()
        .find_map(|n| g.find_deep(n).map(|t| (n, t)))
        .ok_or_else(|| format!("kit Liberty: cell {cell} has no cell_rise or cell_fall table"))?;
    let field = format!("kit Liberty: cell {cell} {name}");
    let i1 = index_attr(t, "index_1", &field)?;
    let i2 = index_attr(t, "index_2", &field)?;
    for (n, ix) in [("index_1", &i1), ("index_2", &i2)] {
        if ix.is_empty() || !ix.windows(2).all(|p| p[0] < p[1]) || ix[0] <= 0.0 {
            return Err(format!("{field}: {n} is not positive and increasing"));
        }
    }
    Ok((i1, i2))
}

#[cfg(test)]
mod tests {
    // Each of the three kit corners finds its own file, tt at 27 C the 25 C one; a corner whose
    // temperature lies 10 C or more from every file, an unknown process, and a made-up kit fail.
    // The nearest file wins in either order of distance.
    #[test]
    fn each_kit_corner_finds_its_shipped_liberty() {
        let pdk = std::path::PathBuf::from(std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into()));
        let corner = |name: &str, process: &str, vdd: f64, temp: f64| crate::corners::Corner { name: name.into(), process: process.into(), vdd, temp };
        for (c, file) in [
            (corner("tt_027C_1v80", "tt", 1.8, 27.0), "sky130_fd_sc_hd__tt_025C_1v80.lib"),
            (corner("ss_n40C_1v60", "ss", 1.6, -40.0), "sky130_fd_sc_hd__ss_n40C_1v60.lib"),
            (corner("ff_n40C_1v95", "ff", 1.95, -40.0), "sky130_fd_sc_hd__ff_n40C_1v95.lib"),
            (corner("tt_097C_1v80", "tt", 1.8, 97.0), "sky130_fd_sc_hd__tt_100C_1v80.lib"),
            (corner("tt_028C_1v80", "tt", 1.8, 28.0), "sky130_fd_sc_hd__tt_025C_1v80.lib"),
        ] {
            let p = super::kit_corner_liberty("sky130hd", &pdk, &c).unwrap();
            assert_eq!(p.file_name().unwrap().to_str().unwrap(), file, "{}", c.name);
        }
        let e = super::kit_corner_liberty("sky130hd", &pdk, &corner("tt_n40C_1v80", "tt", 1.8, -40.0)).unwrap_err();
        assert!(e.contains("tt_025C_1v80") && e.contains("65 C away"), "{e}");
        assert!(super::kit_corner_liberty("sky130hd", &pdk, &corner("tt_125C_1v80", "tt", 1.8, 125.0)).unwrap_err().contains("25 C away"));
        assert!(super::kit_corner_liberty("sky130hd", &pdk, &corner("xx_027C_1v80", "xx", 1.8, 27.0)).unwrap_err().contains("no Liberty"));
        assert!(super::kit_corner_liberty("nokit", &pdk, &corner("tt_027C_1v80", "tt", 1.8, 27.0)).unwrap_err().contains("'nokit' is not known"));
    }

    use super::*;

    fn pdk_root() -> PathBuf {
        PathBuf::from(std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into()))
    }

    fn kit_text() -> String {
        let p = kit_liberty_path("sky130hd", &pdk_root()).unwrap();
        std::fs::read_to_string(p).unwrap()
    }

    /// The kit's header up to the first cell, closed: a small file to cut fields out of.
    fn kit_header_text() -> String {
        let t = kit_text();
        let at = t.find("\n    cell (").unwrap();
        format!("{}\n}}\n", &t[..at])
    }

    #[test]
    fn reads_the_real_kit_header() {
        let h = read_header(&kit_text()).unwrap();
        assert_eq!(h.time_unit, "1ns");
        assert_eq!(h.voltage_unit, "1V");
        assert_eq!(h.current_unit, "1mA");
        assert_eq!(h.pulling_resistance_unit, "1kohm");
        assert_eq!(h.leakage_power_unit, "1nW");
        assert_eq!(h.capacitive_load_unit, (1.0, "pf".to_string()));
        for x in [h.input_threshold_pct_rise, h.input_threshold_pct_fall, h.output_threshold_pct_rise, h.output_threshold_pct_fall] {
            assert_eq!(x, 50.0);
        }
        assert_eq!((h.slew_lower_threshold_pct_rise, h.slew_lower_threshold_pct_fall), (20.0, 20.0));
        assert_eq!((h.slew_upper_threshold_pct_rise, h.slew_upper_threshold_pct_fall), (80.0, 80.0));
        assert_eq!(h.slew_derate_from_library, 1.0);
        assert_eq!(h.driver_waveform.name, "ramp");
        assert_eq!(h.driver_waveform.index_1.len(), 8);
        assert_eq!(h.driver_waveform.index_2, vec![0.0, 0.5, 1.0]);
        assert_eq!(h.time_unit_s().unwrap(), 1e-9);
        assert_eq!(h.cap_unit_f().unwrap(), 1e-12);
    }

    #[test]
    fn reads_inv_1_grid() {
        let (i1, i2) = read_grid(&kit_text(), "sky130_fd_sc_hd__inv_1").unwrap();
        assert_eq!(i1.len(), 7);
        assert_eq!(i2.len(), 7);
        assert_eq!(i1[0], 0.01);
        assert_eq!(*i2.last().unwrap(), 0.181284);
        // A cell far down the file, and a cell that is not there.
        let (j1, _) = read_grid(&kit_text(), "sky130_fd_sc_hd__nand2_2").unwrap();
        assert_eq!(j1.len(), 7);
        let e = read_grid(&kit_text(), "sky130_fd_sc_hd__inv_0").unwrap_err();
        assert!(e.contains("sky130_fd_sc_hd__inv_0"), "{e}");
    }

    #[test]
    fn grid_without_cell_rise_fails() {
        let t = format!("{}", kit_header_text().trim_end().trim_end_matches('}'))
            + "    cell (\"x\") { pin (\"A\") { direction : input; } }\n}\n";
        let e = read_grid(&t, "x").unwrap_err();
        assert!(e.contains("cell x") && e.contains("cell_rise or cell_fall"), "{e}");
        // A cell with clear arcs only takes its grid from cell_fall
        let t = format!("{}", kit_header_text().trim_end().trim_end_matches('}'))
            + r#"    cell ("y") { pin ("Q") { timing () { cell_fall ("t") { index_1 ("0.01, 0.02"); index_2 ("0.001, 0.003"); values ("1, 2", "3, 4"); } } } }"#
            + "\n}\n";
        assert_eq!(read_grid(&t, "y").unwrap(), (vec![0.01, 0.02], vec![0.001, 0.003]));
    }

    #[test]
    fn ramp_reaches_full_swing_at_slew_over_0_6() {
        let h = read_header(&kit_text()).unwrap();
        let dw = &h.driver_waveform;
        // On a grid point: 0.5 ns / 0.6 = 0.8333 ns.
        let p = dw.points_at(0.5).unwrap();
        assert_eq!(p.len(), 3);
        assert_eq!(p[0], (0.0, 0.0));
        assert!((p[1].0 - 0.5 / 1.2).abs() < 1e-7 && p[1].1 == 0.5);
        assert!((p[2].0 - 0.5 / 0.6).abs() < 1e-7 && p[2].1 == 1.0, "{p:?}");
        // Between points, in the last interval, and off the table at both ends.
        for s in [0.3, 1.0, 0.005, 3.0] {
            let p = dw.points_at(s).unwrap();
            assert!((p[2].0 - s / 0.6).abs() < 1e-6, "slew {s}: {p:?}");
        }
        assert!(dw.points_at(0.0).is_err());
        assert!(dw.points_at(-0.1).is_err());
    }

    #[test]
    fn points_interpolate_each_column() {
        // Corners all differ and the columns are not proportional.
        let dw = DriverWaveform {
            name: "w".into(),
            index_1: vec![1.0, 2.0, 4.0],
            index_2: vec![0.0, 0.5, 1.0],
            values: vec![vec![0.0, 1.0, 2.0], vec![0.1, 1.5, 3.0], vec![0.3, 2.0, 7.0]],
        };
        let p = dw.points_at(3.0).unwrap();
        assert!((p[0].0 - 0.2).abs() < 1e-12 && (p[1].0 - 1.75).abs() < 1e-12 && (p[2].0 - 5.0).abs() < 1e-12);
        let p = dw.points_at(0.5).unwrap(); // below index_1: the first interval extended
        assert!((p[1].0 - 0.75).abs() < 1e-12 && (p[2].0 - 1.5).abs() < 1e-12);
        let p = dw.points_at(5.0).unwrap(); // above: the last interval extended
        assert!((p[2].0 - 9.0).abs() < 1e-12);
        let ragged = DriverWaveform { values: vec![vec![0.0, 1.0], vec![0.0, 1.0, 2.0], vec![0.0, 1.0, 2.0]], ..dw };
        assert!(ragged.points_at(1.0).is_err());
    }

    #[test]
    fn each_missing_field_is_named() {
        let base = kit_header_text();
        read_header(&base).unwrap();
        for field in [
            "time_unit",
            "voltage_unit",
            "capacitive_load_unit",
            "input_threshold_pct_rise",
            "output_threshold_pct_fall",
            "slew_lower_threshold_pct_rise",
            "slew_upper_threshold_pct_fall",
            "slew_derate_from_library",
            "driver_waveform_name",
        ] {
            let t: String = base
                .lines()
                .filter(|l| !l.trim_start().starts_with(&format!("{field} ")) && !l.trim_start().starts_with(&format!("{field}(")))
                .map(|l| format!("{l}\n"))
                .collect();
            assert!(t.len() < base.len(), "{field} not cut");
            let e = read_header(&t).unwrap_err();
            assert!(e.contains(field), "{field}: {e}");
        }
        // The whole driver waveform group.
        let at = base.find("    normalized_driver_waveform").unwrap();
        let end = at + base[at..].find("\n    }\n").unwrap() + 7;
        let t = format!("{}{}", &base[..at], &base[end..]);
        let e = read_header(&t).unwrap_err();
        assert!(e.contains("normalized_driver_waveform") && e.contains("missing"), "{e}");
    }

    #[test]
    fn garbled_header_fails() {
        let base = kit_header_text();
        // Truncated inside the driver waveform group.
        let at = base.find("driver_waveform_name").unwrap();
        let e = read_header(&base[..at]).unwrap_err();
        assert!(e.contains("end of input") && e.contains("line 123"), "{e}");
        // A threshold that is not a number.
        let t = base.replace("input_threshold_pct_fall : 50.000000000;", "input_threshold_pct_fall : fifty;");
        let e = read_header(&t).unwrap_err();
        assert!(e.contains("input_threshold_pct_fall") && e.contains("fifty"), "{e}");
        // Just past the limits: 100.1 %, a derate of 1.01.
        let t = base.replace("output_threshold_pct_rise : 50.000000000;", "output_threshold_pct_rise : 100.1;");
        assert!(read_header(&t).unwrap_err().contains("output_threshold_pct_rise"));
        let t = base.replace("slew_derate_from_library : 1.0000000000;", "slew_derate_from_library : 1.01;");
        assert!(read_header(&t).unwrap_err().contains("slew_derate_from_library"));
        // An unknown unit, a ragged waveform row, a string that is not closed.
        let t = base.replace("time_unit : \"1ns\"", "time_unit : \"1ns2\"");
        assert!(read_header(&t).unwrap_err().contains("time_unit"));
        let t = base.replace("\"0.0000000000, 0.4166666700, 0.8333333300\"", "\"0.0000000000, 0.4166666700\"");
        assert!(read_header(&t).unwrap_err().contains("normalized_driver_waveform"));
        let at = base.find("\"1ns").unwrap() + 2;
        let e = read_header(&base[..at]).unwrap_err();
        assert!(e.contains("quoted string"), "{e}");
        // A field standing twice.
        let t = base.replace("time_unit : \"1ns\";", "time_unit : \"1ns\";\n    time_unit : \"1ps\";");
        assert!(read_header(&t).unwrap_err().contains("time_unit stands twice"));
    }

    #[test]
    fn units() {
        let mut h = read_header(&kit_header_text()).unwrap();
        for (t, s) in [("1ns", 1e-9), ("1ps", 1e-12), ("10ps", 1e-11), ("100ps", 1e-10)] {
            h.time_unit = t.into();
            assert!((h.time_unit_s().unwrap() - s).abs() < 1e-24, "{t}");
        }
        for t in ["1ks", "ns", "1 ns", "0ns"] {
            h.time_unit = t.into();
            assert!(h.time_unit_s().is_err(), "{t}");
        }
        for (c, f) in [((1.0, "pf"), 1e-12), ((1.0, "ff"), 1e-15), ((10.0, "ff"), 1e-14)] {
            h.capacitive_load_unit = (c.0, c.1.into());
            assert!((h.cap_unit_f().unwrap() - f).abs() < 1e-27);
        }
        h.capacitive_load_unit = (1.0, "nf".into());
        assert!(h.cap_unit_f().unwrap_err().contains("nf"));
        h.capacitive_load_unit = (0.0, "pf".into());
        assert!(h.cap_unit_f().is_err());
    }

    #[test]
    fn kit_paths() {
        let e = kit_liberty_path("nokit", &pdk_root()).unwrap_err();
        assert!(e.contains("nokit"), "{e}");
        let e = kit_liberty_path("sky130hd", Path::new("/nonexistent/pdk")).unwrap_err();
        assert!(e.contains("/nonexistent/pdk/sky130A/libs.ref"), "{e}");
    }

    #[test]
    fn header_is_fast() {
        let t = kit_text();
        let t0 = std::time::Instant::now();
        read_header(&t).unwrap();
        // Stops at the first cell: a few milliseconds even in a debug build.
        assert!(t0.elapsed().as_millis() < 200, "{:?}", t0.elapsed());
    }

    #[test]
    fn syntax_corner_cases() {
        let t = "library (x) {\n /* a { comment } */ a : \"s\\\n t\" ;\n b ( \"1, 2\", \\\n  \"3, 4\" );\n g (y) { c : 1; }\n}\n";
        let lib = parse_library(t).unwrap();
        // The crate keeps a continued string's line break and drops the next line's indent.
        assert_eq!(lib.simple("a").unwrap(), Some("s\nt"));
        assert_eq!(lib.complex("b").unwrap().unwrap(), &["1, 2".to_string(), "3, 4".to_string()]);
        assert_eq!(lib.groups("g").next().unwrap().simple("c").unwrap(), Some("1"));

        // Numbers come back in their shortest form; group arguments are split again.
        let t = "library (x) {\n n : 50.000000000;\n q : \"0.0100, 1.50\";\n e : top;\n f : true;\n g (\"A\", \"B, C\") { }\n h (x, 1.50) { }\n}\n";
        let lib = parse_library(t).unwrap();
        assert_eq!(lib.simple("n").unwrap(), Some("50"));
        assert_eq!(lib.simple("q").unwrap(), Some("0.01, 1.5"));
        assert_eq!((lib.simple("e").unwrap(), lib.simple("f").unwrap()), (Some("top"), Some("true")));
        assert_eq!(lib.groups("g").next().unwrap().args, ["A", "B, C"]);
        assert_eq!(lib.groups("h").next().unwrap().args, ["x", "1.5"]);

        for bad in [
            "library (x) { a : 1; ",
            "library (x) { /* a : 1; }",
            "library (x) { a 1; }",
            "library (x) { } }",
            "library (x) { } library (y) { }",
            "cell (x) { }",
            "",
            // Accepted by many tools, rejected by the crate: no ';', a comment inside a statement.
            "library (x) {\n a : 1\n}\n",
            "library (x) {\n a : 1 /* c */ ;\n}\n",
        ] {
            assert!(parse_library(bad).is_err(), "{bad}");
        }
        assert!(parse_library("library (x) {\n a : 1;\n b : \"1ns\n}\n").unwrap_err().contains("quoted string"));
    }

    #[test]
    fn cell_cut() {
        let t = "library (x) {\n /* cell (a) { */ s : \"cell (b) {\";\n d (cell, x);\n cell (\"a\") { p (q) { r : 1; } }\n cell(b) { }\n}\n";
        let (a, e) = cell_range(t, Part::Cell("a")).unwrap().unwrap();
        assert_eq!(&t[a..e], "cell (\"a\") { p (q) { r : 1; } }");
        assert_eq!(cell_range(t, Part::Header).unwrap(), Some((a, a)));
        let (s, e) = cell_range(t, Part::Cell("b")).unwrap().unwrap();
        assert_eq!(&t[s..e], "cell(b) { }");
        assert_eq!(cell_range(t, Part::Cell("c")).unwrap(), None);
        assert_eq!(cell_range("library (x) { s : 1; }", Part::Header).unwrap(), None);
        assert!(cell_range("library (x) {\n cell (a) { ", Part::Cell("a")).unwrap_err().contains("line 2: cell a is not closed"));
        assert!(cell_range("library (x) {\n s : \"a", Part::Cell("a")).unwrap_err().contains("line 2: a string"));
        assert!(cell_range("library (x) {\n /* a", Part::Cell("a")).unwrap_err().contains("line 2: a comment"));
        assert!(cell_range("library (x) { } }", Part::Cell("a")).unwrap_err().contains("closes no group"));
    }

    #[test]
    fn grid_errors_name_the_kit_line() {
        let head = kit_header_text();
        let head = head.trim_end().trim_end_matches('}').trim_end();
        let lines = head.lines().count();
        let t = format!("{head}\n    cell (\"x\") {{\n      pin (\"A\") {{ direction : input }}\n    }}\n}}\n");
        let e = read_grid(&t, "x").unwrap_err();
        assert!(e.contains(&format!("line {}", lines + 2)), "{e}");
    }

    #[test]
    fn kit_values_are_the_texts_numbers() {
        // Read with plain text search and str::parse, beside the crate: bit for bit the same.
        let t = kit_text();
        let nums = |s: &str| -> Vec<u64> { s.split(',').map(|x| x.trim().parse::<f64>().unwrap().to_bits()).collect() };
        let quoted = |from: &str, key: &str| -> Vec<String> {
            let at = t.find(from).unwrap();
            let s = &t[at..];
            let s = &s[s.find(key).unwrap() + key.len()..];
            let s = &s[..s.find(')').unwrap()];
            s.split('"').skip(1).step_by(2).map(|x| x.to_string()).collect()
        };
        let bits = |v: &[f64]| -> Vec<u64> { v.iter().map(|x| x.to_bits()).collect() };
        let h = read_header(&t).unwrap();
        let dw = "normalized_driver_waveform (";
        assert_eq!(bits(&h.driver_waveform.index_1), nums(&quoted(dw, "index_1(")[0]));
        assert_eq!(bits(&h.driver_waveform.index_2), nums(&quoted(dw, "index_2(")[0]));
        let rows = quoted(dw, "values(");
        assert_eq!(rows.len(), 8);
        for (r, text) in h.driver_waveform.values.iter().zip(&rows) {
            assert_eq!(bits(r), nums(text));
        }
        for cell in ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_2", "sky130_fd_sc_hd__xor3_4"] {
            let (i1, i2) = read_grid(&t, cell).unwrap();
            let from = format!("cell (\"{cell}\")");
            let at = t.find(&from).unwrap() + t[t.find(&from).unwrap()..].find("cell_rise (").unwrap();
            let rise = &t[at..];
            assert_eq!(bits(&i1), nums(&quoted(rise, "index_1(")[0]), "{cell}");
            assert_eq!(bits(&i2), nums(&quoted(rise, "index_2(")[0]), "{cell}");
        }
    }

    #[test]
    fn grid_is_fast() {
        let t = kit_text();
        let t0 = std::time::Instant::now();
        read_grid(&t, "sky130_fd_sc_hd__xor3_4").unwrap();
        // The last cell of the file: the cut takes about 40 ms in a release build and 0.7 s in a
        // debug build, the whole file through the crate 0.3 to 0.7 s and 5 s.
        let limit = if cfg!(debug_assertions) { 2500 } else { 200 };
        assert!(t0.elapsed().as_millis() < limit, "{:?}", t0.elapsed());
    }

}
