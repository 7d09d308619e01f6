//! NLDM Liberty of one cell at one corner, a whole library holding one cell, written from what
//! `fermata-check char` measured; an RS latch adds its latch group, its preset and clear arcs and
//! the min_pulse_width of its inputs. Units, thresholds, slew derate and the driver waveform are
//! the kit header's, operating conditions the corner's. Each table writes its own indices and
//! names the template of its shape (del_1_8_10 for 8 slews by 10 loads), as ABC needs.

use crate::charfile::{ArcTables, CellChar, PulseWidth};
use crate::{cells::Cell, corners::Corner, kit::KitHeader};
use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write;

pub fn library_name(corner: &Corner) -> String {
    format!("fermata_{}", corner.name)
}

/// A number with 10 significant digits, without trailing zeros and, in the range a library
/// uses, without an exponent: 1e-11 s in ns is "0.01".
pub fn fmt_num(x: f64) -> String {
    if x == 0.0 {
        return "0".into();
    }
    let s = format!("{:.9e}", x);
    let (mant, exp) = s.split_once('e').unwrap();
    let exp: i32 = exp.parse().unwrap();
    let neg = mant.starts_with('-');
    let digits: String = mant.chars().filter(|c| c.is_ascii_digit()).collect();
    if !(-15..=15).contains(&exp) {
        let m = mant.trim_end_matches('0').trim_end_matches('.');
        return format!("{m}e{exp}");
    }
    let mut out = if exp < 0 {
        format!("0.{}{}", "0".repeat((-exp - 1) as usize), digits)
    } else {
        let point = (exp + 1) as usize;
        if point >= digits.len() {
            format!("{}{}", digits, "0".repeat(point - digits.len()))
        } else {
            format!("{}.{}", &digits[..point], &digits[point..])
        }
    };
    if out.contains('.') {
        out = out.trim_end_matches('0').trim_end_matches('.').to_string();
    }
    if neg {
        out.insert(0, '-');
    }
    out
}

fn num_list(xs: &[f64]) -> String {
    xs.iter().map(|&x| fmt_num(x)).collect::<Vec<_>>().join(", ")
}

/// A name that stands in quotes in Liberty and in a file name: letters, digits and '_'.
fn plain_name(what: &str, s: &str) -> Result<(), String> {
    if !s.is_empty() && s.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
        Ok(())
    } else {
        Err(format!("{what} '{s}' is not a plain name (letters, digits, _)"))
    }
}

/// One line of the leading comment: no newline, no end of comment.
fn comment_text(s: &str) -> String {
    s.replace("*/", "* /").replace(['\n', '\r'], " ")
}

/// The side state as a Liberty expression ("!B", "A & !B") and as an SDF condition.
fn when_and_sdf(side: &BTreeMap<String, bool>) -> (String, String) {
    let when = side
        .iter()
        .map(|(p, &v)| if v { p.clone() } else { format!("!{p}") })
        .collect::<Vec<_>>()
        .join(" & ");
    let sdf = side
        .iter()
        .map(|(p, &v)| format!("{p} == 1'b{}", if v { 1 } else { 0 }))
        .collect::<Vec<_>>()
        .join(" && ");
    (when, sdf)
}

struct Units {
    time_s: f64,
    cap_f: f64,
    volt_v: f64,
}

fn check_indexes(what: &str, arc: &ArcTables) -> Result<(), String> {
    for (iname, ix) in [("index_1", &arc.index_1), ("index_2", &arc.index_2)] {
        if ix.is_empty() {
            return Err(format!("{what}: {iname} is empty"));
        }
        if ix.iter().any(|x| !x.is_finite() || *x <= 0.0) || !ix.windows(2).all(|p| p[0] < p[1]) {
            return Err(format!("{what}: {iname} is not positive and increasing"));
        }
    }
    // index_3, the related output's load, may start at 0
    let ix = &arc.index_3;
    if ix.iter().any(|x| !x.is_finite() || *x < 0.0) || !ix.windows(2).all(|p| p[0] < p[1]) {
        return Err(format!("{what}: index_3 is not non-negative and increasing"));
    }
    Ok(())
}

/// An output's max_capacitance and max_transition in library units: the largest load (index_2)
/// and slew (index_1) of the arcs into it.
fn output_limits(cell: &str, output: &str, arcs: &[&ArcTables], u: &Units) -> Result<(f64, f64), String> {
    let mut load = 0.0f64;
    let mut slew = 0.0f64;
    for a in arcs {
        check_indexes(&format!("cell {cell}: max_capacitance and max_transition of {output}: arc from {}", a.related_pin), a)?;
        load = load.max(a.index_2[a.index_2.len() - 1]);
        slew = slew.max(a.index_1[a.index_1.len() - 1]);
    }
    if !(load > 0.0 && slew > 0.0) {
        return Err(format!("cell {cell}: output pin {output} has no characterised load or slew"));
    }
    Ok((load / u.cap_f, slew / u.time_s))
}

/// One table in library units
struct Table {
    index_1: Vec<f64>,
    index_2: Vec<f64>,
    index_3: Vec<f64>,
    values: Vec<Vec<f64>>,
}

/// One table in library units, checked against its indexes. A table on three axes has a row for
/// each index_1, index_2 pair, index_2 fastest, holding its values over index_3.
fn table(cell: &str, arc: &ArcTables, name: &str, values: &[Vec<f64>], u: &Units) -> Result<Table, String> {
    let what = format!(
        "cell {cell}: {name} of {} to {}{}",
        arc.related_pin,
        arc.output,
        if arc.side_state.is_empty() || arc.timing_type != "combinational" {
            String::new()
        } else {
            format!(" when {}", when_and_sdf(&arc.side_state).0)
        }
    );
    check_indexes(&what, arc)?;
    let (rows, rows_over, row_len, row_over) = if arc.index_3.is_empty() {
        (arc.index_1.len(), "index_1", arc.index_2.len(), "index_2")
    } else {
        (arc.index_1.len() * arc.index_2.len(), "index_1 by index_2", arc.index_3.len(), "index_3")
    };
    if values.len() != rows {
        return Err(format!("{what}: {} rows for {rows} {rows_over} entries", values.len()));
    }
    for (i, r) in values.iter().enumerate() {
        if r.len() != row_len {
            return Err(format!("{what}: row {i} has {} values for {row_len} {row_over} entries (ragged)", r.len()));
        }
        if r.iter().any(|x| !x.is_finite()) {
            return Err(format!("{what}: row {i} holds a value that is not a number"));
        }
    }
    Ok(Table {
        index_1: arc.index_1.iter().map(|x| x / u.time_s).collect(),
        index_2: arc.index_2.iter().map(|x| x / u.cap_f).collect(),
        index_3: arc.index_3.iter().map(|x| x / u.cap_f).collect(),
        values: values.iter().map(|r| r.iter().map(|x| x / u.time_s).collect()).collect(),
    })
}

/// The template of a table of n1 slews by n2 loads, named as the kit names its del_1_7_7, and by
/// n3 related output loads where there is a third axis (del_1_7_7_3).
fn template_name(shape: &[usize]) -> String {
    let counts: Vec<String> = shape.iter().map(|n| n.to_string()).collect();
    format!("del_1_{}", counts.join("_"))
}

/// The template of a min_pulse_width table: one related_pin_transition
const PULSE_TEMPLATE: &str = "mpw_1";

/// The arc's tables by name. A preset arc only raises its output and a clear arc only lowers it,
/// so a latch arc fills the pair of its output edge and leaves the other pair empty.
fn arc_tables(a: &ArcTables) -> [(&'static str, &Vec<Vec<f64>>, bool); 4] {
    let rises = a.timing_type != "clear";
    let falls = a.timing_type != "preset";
    [
        ("cell_rise", &a.cell_rise, rises),
        ("cell_fall", &a.cell_fall, falls),
        ("rise_transition", &a.rise_transition, rises),
        ("fall_transition", &a.fall_transition, falls),
    ]
}

/// A latch input's pulse width, checked against the cell
fn check_pulse_width(cell: &Cell, p: &PulseWidth) -> Result<(), String> {
    let what = format!("cell {}: min_pulse_width of {}", cell.name, p.related_pin);
    if !cell.inputs().contains(&p.related_pin.as_str()) {
        return Err(format!("{what}: {} is not an input", p.related_pin));
    }
    if !cell.outputs().contains(&p.related_output_pin.as_str()) {
        return Err(format!("{what}: related_output_pin {} is not an output", p.related_output_pin));
    }
    for (field, x) in [("width", p.width), ("slew", p.slew)] {
        if !(x.is_finite() && x > 0.0) {
            return Err(format!("{what}: {field} {x} s is not positive"));
        }
    }
    let latch = cell.latch.as_ref().ok_or_else(|| format!("{what}: the cell is not a latch"))?;
    let asserted = latch.asserted(&p.related_pin).ok_or_else(|| format!("{what}: {} is neither preset nor clear", p.related_pin))?;
    if p.high != asserted {
        let level = |high: bool| if high { "high" } else { "low" };
        return Err(format!("{what}: a {} pulse, but {} is asserted {}", level(p.high), p.related_pin, level(asserted)));
    }
    Ok(())
}

/// A whole Liberty library holding one cell, at one corner; `area` is the drawn area in um^2
/// (lef::cell_area), written when known. tcl/merge_lib.tcl relies on the layout: the header is
/// every line before the one that starts with `    cell (`, it ends with the cell's table
/// templates (each from `    lu_table_template (` to `    }`), and the file ends with `}`.
pub fn write_cell_library(
    h: &KitHeader,
    corner: &Corner,
    cell: &Cell,
    ch: &CellChar,
    area: Option<f64>,
) -> Result<String, String> {
    let u = Units { time_s: h.time_unit_s()?, cap_f: h.cap_unit_f()?, volt_v: h.voltage_unit_v()? };
    let name = &cell.name;
    plain_name("cell", name)?;
    plain_name("corner", &corner.name)?;
    if &ch.cell != name {
        return Err(format!("cell {name}: its characterisation is of cell {}", ch.cell));
    }
    if ch.corner != corner.name {
        return Err(format!("cell {name}: characterised at corner {}, written at {}", ch.corner, corner.name));
    }
    let inputs = cell.inputs();
    let outputs = cell.outputs();
    for p in &cell.pins {
        plain_name(&format!("cell {name}: pin"), &p.name)?;
    }
    for p in &inputs {
        if !ch.pins.contains_key(*p) {
            return Err(format!("cell {name}: input pin {p} has no capacitance in the characterisation"));
        }
    }
    for p in ch.pins.keys() {
        if !inputs.contains(&p.as_str()) {
            return Err(format!("cell {name}: the characterisation has a capacitance of {p}, which is not an input"));
        }
    }
    let specs = crate::cells::arcs(cell)?;
    for a in &ch.arcs {
        if !inputs.contains(&a.related_pin.as_str()) {
            return Err(format!("cell {name}: an arc from {}, which is not an input", a.related_pin));
        }
        if !outputs.contains(&a.output.as_str()) {
            return Err(format!("cell {name}: an arc to {}, which is not an output", a.output));
        }
        if !["positive_unate", "negative_unate", "non_unate"].contains(&a.timing_sense.as_str()) {
            return Err(format!(
                "cell {name}: arc {} to {}: timing_sense '{}' is not Liberty's",
                a.related_pin, a.output, a.timing_sense
            ));
        }
        for s in a.side_state.keys() {
            if s == &a.related_pin || s == &a.output || !cell.pins.iter().any(|p| &p.name == s) {
                return Err(format!(
                    "cell {name}: arc {} to {}: side state names {s}, which is not a side pin",
                    a.related_pin, a.output
                ));
            }
        }
        let spec = specs
            .iter()
            .find(|x| x.related_pin == a.related_pin && x.output == a.output && x.side_state == a.side_state)
            .ok_or_else(|| format!("cell {name}: arc {} to {} in side state {:?} does not follow from the function", a.related_pin, a.output, a.side_state))?;
        if spec.sense.liberty_name() != a.timing_sense {
            return Err(format!(
                "cell {name}: arc {} to {}: timing_sense '{}', but the function gives '{}'",
                a.related_pin,
                a.output,
                a.timing_sense,
                spec.sense.liberty_name()
            ));
        }
        let label = format!("cell {name}: arc {} to {}", a.related_pin, a.output);
        if spec.timing_type.liberty_name() != a.timing_type {
            return Err(format!("{label}: timing_type '{}', but the cell gives '{}'", a.timing_type, spec.timing_type.liberty_name()));
        }
        let related_output = spec.latch.as_ref().and_then(|l| l.related_output.as_ref());
        if a.related_output_pin.as_ref() != related_output {
            let pin_or_none = |p: Option<&String>| p.map_or("none", |p| p.as_str()).to_string();
            return Err(format!(
                "{label}: related_output_pin {}, but the cell gives {}",
                pin_or_none(a.related_output_pin.as_ref()),
                pin_or_none(related_output)
            ));
        }
        if a.index_3.is_empty() != related_output.is_none() {
            return Err(match related_output {
                Some(o) => format!("{label}: no index_3, though the load of related_output_pin {o} lies inside the arc"),
                None => format!("{label}: an index_3, but no related_output_pin whose load it is"),
            });
        }
        for (tname, values, filled) in arc_tables(a) {
            if values.is_empty() && filled {
                return Err(format!("{label}: {tname} is empty"));
            }
            if !values.is_empty() && !filled {
                return Err(format!("{label}: a {} arc, but it holds {tname}", a.timing_type));
            }
        }
    }
    for l in &ch.arcs_left_out {
        let label = format!("cell {name}: left-out arc {} to {}", l.related_pin, l.output);
        if !specs.iter().any(|x| x.related_pin == l.related_pin && x.output == l.output) {
            return Err(format!("{label} does not follow from the cell"));
        }
        if ch.arcs.iter().any(|a| a.related_pin == l.related_pin && a.output == l.output) {
            return Err(format!("{label} is also written"));
        }
        if ch.arcs_left_out.iter().filter(|x| x.related_pin == l.related_pin && x.output == l.output).count() > 1 {
            return Err(format!("{label} stands twice"));
        }
    }
    let mut pulses: BTreeMap<&str, &PulseWidth> = BTreeMap::new();
    for p in &ch.pulse_widths {
        check_pulse_width(cell, p)?;
        if pulses.insert(p.related_pin.as_str(), p).is_some() {
            return Err(format!("cell {name}: min_pulse_width of {} stands twice", p.related_pin));
        }
    }
    if let Some(g) = &cell.latch {
        for (o, f) in [(&g.q, "IQ"), (&g.qn, "IQN")] {
            let func = cell.function_text.get(o.as_str()).map_or("", |x| x.as_str());
            if func != f {
                return Err(format!("cell {name}: latch output pin {o} has function {func:?}, not {f}"));
            }
        }
        for (field, v) in [("preset", &g.preset), ("clear", &g.clear)] {
            if v.is_empty() || v.contains('"') {
                return Err(format!("cell {name}: latch {field} {v:?} is not a Liberty expression"));
            }
        }
        for (field, v) in [("clear_preset_var1", &g.clear_preset_var1), ("clear_preset_var2", &g.clear_preset_var2)] {
            if !["L", "H", "N", "T", "X"].contains(&v.as_str()) {
                return Err(format!("cell {name}: latch {field} {v:?} is none of L, H, N, T, X"));
            }
        }
    }
    // Side states of each (input, output) pair: one writes no `when`, several write one each.
    let mut states: BTreeMap<(&str, &str), Vec<&BTreeMap<String, bool>>> = BTreeMap::new();
    for a in &ch.arcs {
        let v = states.entry((a.related_pin.as_str(), a.output.as_str())).or_default();
        if v.contains(&&a.side_state) {
            return Err(format!(
                "cell {name}: arc {} to {} stands twice in one side state",
                a.related_pin, a.output
            ));
        }
        v.push(&a.side_state);
    }

    let mut c = String::new();
    let mut shapes = BTreeSet::new();
    writeln!(c, "    cell (\"{name}\") {{").unwrap();
    // The run is named inside the cell group, which the merge keeps for each cell.
    writeln!(c, "        /* Characterised by `{}`, fermata build {}, {} */", comment_text(&ch.run.command), comment_text(&ch.run.fermata_build_id), comment_text(&ch.run.ngspice_version)).unwrap();
    for l in &ch.arcs_left_out {
        writeln!(c, "        /* Arc {} to {} left out: {} */", l.related_pin, l.output, comment_text(&l.reason)).unwrap();
    }
    if let Some(a) = area {
        if !(a.is_finite() && a > 0.0) {
            return Err(format!("cell {name}: area {a} um^2 is not an area"));
        }
        writeln!(c, "        area : {};", fmt_num(a)).unwrap();
    }
    writeln!(c, "        driver_waveform_fall : \"{}\";", h.driver_waveform.name).unwrap();
    writeln!(c, "        driver_waveform_rise : \"{}\";", h.driver_waveform.name).unwrap();
    if let Some(g) = &cell.latch {
        writeln!(c, "        latch (\"IQ\", \"IQN\") {{").unwrap();
        writeln!(c, "            clear : \"{}\";", g.clear).unwrap();
        writeln!(c, "            clear_preset_var1 : \"{}\";", g.clear_preset_var1).unwrap();
        writeln!(c, "            clear_preset_var2 : \"{}\";", g.clear_preset_var2).unwrap();
        writeln!(c, "            preset : \"{}\";", g.preset).unwrap();
        writeln!(c, "        }}").unwrap();
    }
    for (pg, ty, extra) in [
        ("VGND", "primary_ground", "related_bias_pin : \"VNB\""),
        ("VNB", "pwell", "physical_connection : \"device_layer\""),
        ("VPB", "nwell", "physical_connection : \"device_layer\""),
        ("VPWR", "primary_power", "related_bias_pin : \"VPB\""),
    ] {
        writeln!(c, "        pg_pin (\"{pg}\") {{").unwrap();
        writeln!(c, "            pg_type : \"{ty}\";").unwrap();
        writeln!(c, "            {extra};").unwrap();
        writeln!(c, "            voltage_name : \"{pg}\";").unwrap();
        writeln!(c, "        }}").unwrap();
    }
    for p in &inputs {
        let pc = &ch.pins[*p];
        for (n, x) in [("rise_capacitance", pc.rise_capacitance), ("fall_capacitance", pc.fall_capacitance)] {
            if !(x.is_finite() && x > 0.0) {
                return Err(format!("cell {name}: pin {p}: {n} {x} F is not a capacitance"));
            }
        }
        let rise = pc.rise_capacitance / u.cap_f;
        let fall = pc.fall_capacitance / u.cap_f;
        writeln!(c, "        pin (\"{p}\") {{").unwrap();
        writeln!(c, "            capacitance : {};", fmt_num(rise.max(fall))).unwrap();
        writeln!(c, "            direction : \"input\";").unwrap();
        writeln!(c, "            fall_capacitance : {};", fmt_num(fall)).unwrap();
        writeln!(c, "            related_ground_pin : \"VGND\";").unwrap();
        writeln!(c, "            related_power_pin : \"VPWR\";").unwrap();
        writeln!(c, "            rise_capacitance : {};", fmt_num(rise)).unwrap();
        if let Some(pw) = pulses.get(p) {
            writeln!(c, "            timing () {{").unwrap();
            writeln!(c, "                related_output_pin : \"{}\";", pw.related_output_pin).unwrap();
            writeln!(c, "                related_pin : \"{p}\";").unwrap();
            writeln!(c, "                timing_type : \"min_pulse_width\";").unwrap();
            let constraint = if pw.high { "rise_constraint" } else { "fall_constraint" };
            writeln!(c, "                {constraint} (\"{PULSE_TEMPLATE}\") {{").unwrap();
            writeln!(c, "                    index_1 (\"{}\");", fmt_num(pw.slew / u.time_s)).unwrap();
            writeln!(c, "                    values (\"{}\");", fmt_num(pw.width / u.time_s)).unwrap();
            writeln!(c, "                }}").unwrap();
            writeln!(c, "            }}").unwrap();
        }
        writeln!(c, "        }}").unwrap();
    }
    for o in &outputs {
        let func = cell
            .function_text
            .get(*o)
            .ok_or_else(|| format!("cell {name}: output pin {o} has no function"))?;
        if func.contains('"') {
            return Err(format!("cell {name}: output pin {o}: function {func} holds a quote"));
        }
        let arcs: Vec<&ArcTables> = ch.arcs.iter().filter(|a| a.output == *o).collect();
        if arcs.is_empty() {
            return Err(format!("cell {name}: output pin {o} has no timing arc"));
        }
        let (max_capacitance, max_transition) = output_limits(name, o, &arcs, &u)?;
        writeln!(c, "        pin (\"{o}\") {{").unwrap();
        writeln!(c, "            direction : \"output\";").unwrap();
        writeln!(c, "            function : \"{func}\";").unwrap();
        writeln!(c, "            max_capacitance : {};", fmt_num(max_capacitance)).unwrap();
        writeln!(c, "            max_transition : {};", fmt_num(max_transition)).unwrap();
        writeln!(c, "            related_ground_pin : \"VGND\";").unwrap();
        writeln!(c, "            related_power_pin : \"VPWR\";").unwrap();
        for a in arcs {
            writeln!(c, "            timing () {{").unwrap();
            if let Some(o) = &a.related_output_pin {
                writeln!(c, "                related_output_pin : \"{o}\";").unwrap();
            }
            writeln!(c, "                related_pin : \"{}\";", a.related_pin).unwrap();
            if states[&(a.related_pin.as_str(), a.output.as_str())].len() > 1 {
                if a.side_state.is_empty() {
                    return Err(format!(
                        "cell {name}: arc {} to {} has several side states, one of them empty",
                        a.related_pin, a.output
                    ));
                }
                let (when, sdf) = when_and_sdf(&a.side_state);
                writeln!(c, "                sdf_cond : \"{sdf}\";").unwrap();
                writeln!(c, "                when : \"{when}\";").unwrap();
            }
            writeln!(c, "                timing_sense : \"{}\";", a.timing_sense).unwrap();
            writeln!(c, "                timing_type : \"{}\";", a.timing_type).unwrap();
            for (tname, values, _) in arc_tables(a) {
                if values.is_empty() {
                    continue;
                }
                let t = table(name, a, tname, values, &u)?;
                let mut shape = vec![t.index_1.len(), t.index_2.len()];
                if !t.index_3.is_empty() {
                    shape.push(t.index_3.len());
                }
                writeln!(c, "                {tname} (\"{}\") {{", template_name(&shape)).unwrap();
                writeln!(c, "                    index_1 (\"{}\");", num_list(&t.index_1)).unwrap();
                writeln!(c, "                    index_2 (\"{}\");", num_list(&t.index_2)).unwrap();
                if !t.index_3.is_empty() {
                    writeln!(c, "                    index_3 (\"{}\");", num_list(&t.index_3)).unwrap();
                }
                shapes.insert(shape);
                let rows: Vec<String> = t.values.iter().map(|r| format!("\"{}\"", num_list(r))).collect();
                writeln!(c, "                    values ({});", rows.join(", \\\n                        ")).unwrap();
                writeln!(c, "                }}").unwrap();
            }
            writeln!(c, "            }}").unwrap();
        }
        writeln!(c, "        }}").unwrap();
    }
    writeln!(c, "    }}").unwrap();

    let mut s = String::new();
    writeln!(s, "/* Generated by `fermata-check char` from its ngspice runs; do not edit. Each cell names its run.").unwrap();
    writeln!(s, " * corner: {}, {} V, {} C */", corner.name, fmt_num(corner.vdd), fmt_num(corner.temp)).unwrap();
    writeln!(s, "library (\"{}\") {{", library_name(corner)).unwrap();
    writeln!(s, "    delay_model : \"table_lookup\";").unwrap();
    writeln!(s, "    time_unit : \"{}\";", h.time_unit).unwrap();
    writeln!(s, "    voltage_unit : \"{}\";", h.voltage_unit).unwrap();
    writeln!(s, "    current_unit : \"{}\";", h.current_unit).unwrap();
    writeln!(s, "    pulling_resistance_unit : \"{}\";", h.pulling_resistance_unit).unwrap();
    writeln!(s, "    leakage_power_unit : \"{}\";", h.leakage_power_unit).unwrap();
    writeln!(
        s,
        "    capacitive_load_unit ({}, \"{}\");",
        fmt_num(h.capacitive_load_unit.0),
        h.capacitive_load_unit.1
    )
    .unwrap();
    for (n, x) in [
        ("input_threshold_pct_rise", h.input_threshold_pct_rise),
        ("input_threshold_pct_fall", h.input_threshold_pct_fall),
        ("output_threshold_pct_rise", h.output_threshold_pct_rise),
        ("output_threshold_pct_fall", h.output_threshold_pct_fall),
        ("slew_lower_threshold_pct_rise", h.slew_lower_threshold_pct_rise),
        ("slew_lower_threshold_pct_fall", h.slew_lower_threshold_pct_fall),
        ("slew_upper_threshold_pct_rise", h.slew_upper_threshold_pct_rise),
        ("slew_upper_threshold_pct_fall", h.slew_upper_threshold_pct_fall),
        ("slew_derate_from_library", h.slew_derate_from_library),
    ] {
        writeln!(s, "    {n} : {};", fmt_num(x)).unwrap();
    }
    let vdd = fmt_num(corner.vdd / u.volt_v);
    let temp = fmt_num(corner.temp);
    writeln!(s, "    nom_process : 1;").unwrap();
    writeln!(s, "    nom_temperature : {temp};").unwrap();
    writeln!(s, "    nom_voltage : {vdd};").unwrap();
    writeln!(s, "    operating_conditions (\"{}\") {{", corner.name).unwrap();
    writeln!(s, "        process : 1;").unwrap();
    writeln!(s, "        temperature : {temp};").unwrap();
    writeln!(s, "        tree_type : \"balanced_tree\";").unwrap();
    writeln!(s, "        voltage : {vdd};").unwrap();
    writeln!(s, "    }}").unwrap();
    writeln!(s, "    default_operating_conditions : \"{}\";", corner.name).unwrap();
    for (pg, v) in [("VGND", "0"), ("VNB", "0"), ("VPB", vdd.as_str()), ("VPWR", vdd.as_str())] {
        writeln!(s, "    voltage_map (\"{pg}\", {v});").unwrap();
    }
    let dw = &h.driver_waveform;
    // The template's name is ours; its variables are those the kit's waveform template has.
    writeln!(s, "    lu_table_template (\"driver_waveform_template\") {{").unwrap();
    writeln!(s, "        variable_1 : \"input_net_transition\";").unwrap();
    writeln!(s, "        variable_2 : \"normalized_voltage\";").unwrap();
    writeln!(s, "        index_1 (\"{}\");", num_list(&dw.index_1)).unwrap();
    writeln!(s, "        index_2 (\"{}\");", num_list(&dw.index_2)).unwrap();
    writeln!(s, "    }}").unwrap();
    writeln!(s, "    normalized_driver_waveform (\"driver_waveform_template\") {{").unwrap();
    writeln!(s, "        driver_waveform_name : \"{}\";", dw.name).unwrap();
    writeln!(s, "        index_1 (\"{}\");", num_list(&dw.index_1)).unwrap();
    writeln!(s, "        index_2 (\"{}\");", num_list(&dw.index_2)).unwrap();
    let rows: Vec<String> = dw.values.iter().map(|r| format!("\"{}\"", num_list(r))).collect();
    writeln!(s, "        values ({});", rows.join(", \\\n            ")).unwrap();
    writeln!(s, "    }}").unwrap();
    // The indexes of a template only give its shape: every table writes its own.
    for shape in shapes {
        let count = |n: usize| (1..=n).map(|i| i.to_string()).collect::<Vec<_>>().join(", ");
        writeln!(s, "    lu_table_template (\"{}\") {{", template_name(&shape)).unwrap();
        writeln!(s, "        variable_1 : \"input_net_transition\";").unwrap();
        writeln!(s, "        variable_2 : \"total_output_net_capacitance\";").unwrap();
        if shape.len() == 3 {
            writeln!(s, "        variable_3 : \"related_out_total_output_net_capacitance\";").unwrap();
        }
        for (k, n) in shape.iter().enumerate() {
            writeln!(s, "        index_{} (\"{}\");", k + 1, count(*n)).unwrap();
        }
        writeln!(s, "    }}").unwrap();
    }
    if !pulses.is_empty() {
        writeln!(s, "    lu_table_template (\"{PULSE_TEMPLATE}\") {{").unwrap();
        writeln!(s, "        variable_1 : \"related_pin_transition\";").unwrap();
        writeln!(s, "        index_1 (\"1\");").unwrap();
        writeln!(s, "    }}").unwrap();
    }
    s.push_str(&c);
    // tcl/merge_lib.tcl relies on this last line: `}` and a newline closes the library.
    s.push_str("}\n");
    Ok(s)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cells::{Direction, Kind, Pin, TimingType};
    use crate::charfile::{ArcLeftOut, BetweenPoints, PinCap, RunInfo};
    use crate::kit::{kit_liberty_path, parse_library, read_header, LibGroup, LibItem};
    use std::path::PathBuf;
    use std::process::Command;

    fn header() -> KitHeader {
        let root = PathBuf::from(std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into()));
        let p = kit_liberty_path("sky130hd", &root).unwrap();
        read_header(&std::fs::read_to_string(p).unwrap()).unwrap()
    }

    fn corner() -> Corner {
        Corner { name: "tt_027C_1v80".into(), process: "tt".into(), vdd: 1.8, temp: 27.0 }
    }

    /// The only place that builds a Cell by hand.
    fn cell(name: &str, inputs: &[&str], out: &str, func: &str) -> Cell {
        let mut pins: Vec<Pin> = inputs.iter().map(|p| Pin { name: p.to_string(), direction: Direction::Input }).collect();
        pins.push(Pin { name: out.into(), direction: Direction::Output });
        Cell {
            name: name.into(),
            netlist: PathBuf::from(format!("cells/{name}.spice")),
            kind: Kind::Combinational,
            pins,
            functions: BTreeMap::from([(out.to_string(), crate::cells::parse_function(func).unwrap())]),
            function_text: BTreeMap::from([(out.to_string(), func.to_string())]),
            grid: "sky130_fd_sc_hd__inv_1".into(),
            stages: vec![],
            feedback: None,
            latch: None,
        }
    }

    /// A 2 by 3 table whose entries all differ; `base` sets it apart from the other tables (s).
    fn grid(base: f64) -> Vec<Vec<f64>> {
        (0..2).map(|i| (0..3).map(|j| base + (i * 3 + j) as f64 * 1e-12).collect()).collect()
    }

    fn arc(from: &str, side: &[(&str, bool)]) -> ArcTables {
        ArcTables {
            related_pin: from.into(),
            output: "Y".into(),
            timing_sense: "negative_unate".into(),
            side_state: side.iter().map(|(p, v)| (p.to_string(), *v)).collect(),
            index_1: vec![1e-11, 1e-10],
            index_2: vec![5e-16, 2e-15, 8e-15],
            cell_rise: grid(20e-12),
            cell_fall: grid(30e-12),
            rise_transition: grid(40e-12),
            fall_transition: grid(50e-12),
            between_points: BetweenPoints::default(),
            timing_type: "combinational".into(),
            related_output_pin: None,
            index_3: vec![],
        }
    }

    fn pincap(rise: f64, fall: f64) -> PinCap {
        PinCap { rise_capacitance: rise, fall_capacitance: fall, slew: 1e-10, spread: None }
    }

    fn char_of(cell: &str, pins: &[(&str, PinCap)], arcs: Vec<ArcTables>) -> CellChar {
        CellChar {
            cell: cell.into(),
            corner: "tt_027C_1v80".into(),
            process: "tt".into(),
            vdd: 1.8,
            temp: 27.0,
            run: RunInfo {
                command: "fermata-check char --corners tt_027C_1v80".into(),
                fermata_build_id: "abc123".into(),
                ngspice_version: "ngspice-44".into(),
                started_utc: "2025-01-01T00:00:00Z".into(),
            },
            pins: pins.iter().map(|(p, c)| (p.to_string(), c.clone())).collect(),
            arcs,
            cache_keys: vec![],
            csm: None,
            gate: None,
            pulse_widths: vec![],
            arcs_left_out: vec![],
            latch: None,
            model_latch: None,
        }
    }

    fn inverter() -> (Cell, CellChar) {
        let c = cell("sky130_fd_sc_hd__inv_1", &["A"], "Y", "(!A)");
        let ch = char_of(&c.name, &[("A", pincap(2.4e-15, 2.2e-15))], vec![arc("A", &[])]);
        (c, ch)
    }

    fn cell_group(lib: &LibGroup) -> &LibGroup {
        lib.groups("cell").next().unwrap()
    }

    fn pin<'a>(c: &'a LibGroup, name: &str) -> &'a LibGroup {
        c.groups("pin").find(|p| p.args[0] == name).unwrap()
    }

    fn nums(s: &str) -> Vec<f64> {
        s.split(',').map(|x| x.trim().parse().unwrap()).collect()
    }

    fn table_of<'a>(t: &'a LibGroup, name: &str) -> (Vec<f64>, Vec<f64>, Vec<Vec<f64>>) {
        let g = t.groups(name).next().unwrap();
        let i1 = nums(&g.complex("index_1").unwrap().unwrap()[0]);
        let i2 = nums(&g.complex("index_2").unwrap().unwrap()[0]);
        let v = g.complex("values").unwrap().unwrap().iter().map(|r| nums(r)).collect();
        (i1, i2, v)
    }

    /// Every table names a template of its own shape, and each template stands once.
    fn check_templates(lib: &LibGroup) -> Vec<String> {
        let templates: Vec<&LibGroup> = lib.groups("lu_table_template").filter(|t| t.args[0] != "driver_waveform_template").collect();
        let names: Vec<String> = templates.iter().map(|t| t.args[0].clone()).collect();
        // del_1_7_7_3 as ("del", [1, 7, 7, 3])
        let key = |n: &String| -> (String, Vec<usize>) {
            let mut w = n.split('_');
            (w.next().unwrap().to_string(), w.map(|x| x.parse::<usize>().unwrap()).collect())
        };
        assert!(names.windows(2).all(|p| key(&p[0]) < key(&p[1])), "templates stand once, by shape: {names:?}");
        for t in &templates {
            let (kind, counts) = key(&t.args[0]);
            let variables: &[&str] = match (kind.as_str(), counts.len()) {
                ("del", 3) => &["input_net_transition", "total_output_net_capacitance"],
                ("del", 4) => &["input_net_transition", "total_output_net_capacitance", "related_out_total_output_net_capacitance"],
                ("mpw", 1) => &["related_pin_transition"],
                _ => panic!("template {}", t.args[0]),
            };
            for k in 1..=3 {
                assert_eq!(t.simple(&format!("variable_{k}")).unwrap(), variables.get(k - 1).copied(), "{} variable_{k}", t.args[0]);
            }
        }
        let mut used = BTreeSet::new();
        for c in lib.groups("cell") {
            for p in c.groups("pin") {
                for t in p.groups("timing") {
                    for name in ["cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_constraint", "fall_constraint"] {
                        let Some(g) = t.groups(name).next() else { continue };
                        let tpl = templates.iter().find(|x| x.args[0] == g.args[0]).unwrap_or_else(|| panic!("no template {}", g.args[0]));
                        for ix in ["index_1", "index_2", "index_3"] {
                            let n = |x: &LibGroup| x.complex(ix).unwrap().map(|v| nums(&v[0]).len());
                            assert_eq!(n(tpl), n(g), "{} {ix}", g.args[0]);
                        }
                        used.insert(g.args[0].clone());
                    }
                }
            }
        }
        assert_eq!(used.into_iter().collect::<Vec<_>>(), names, "every template is used");
        names
    }

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-9 * b.abs().max(1e-30)
    }

    #[test]
    fn numbers_have_10_significant_digits() {
        assert_eq!(fmt_num(1e-11 / 1e-9), "0.01");
        assert_eq!(fmt_num(2e-15 / 1e-12), "0.002");
        assert_eq!(fmt_num(1.0), "1");
        assert_eq!(fmt_num(27.0), "27");
        assert_eq!(fmt_num(-40.0), "-40");
        assert_eq!(fmt_num(0.0), "0");
        assert_eq!(fmt_num(1.23456789012345), "1.23456789");
        assert_eq!(fmt_num(0.012345678951), "0.01234567895");
        assert_eq!(fmt_num(1234567.891234), "1234567.891");
        assert_eq!(fmt_num(1e-20), "1e-20");
    }

    #[test]
    fn inverter_names_units_and_edges() {
        let (c, ch) = inverter();
        let text = write_cell_library(&header(), &corner(), &c, &ch, None).unwrap();
        assert!(text.starts_with("/* Generated by `fermata-check char`"));
        assert!(text.contains("fermata-check char --corners tt_027C_1v80") && text.contains("abc123") && text.contains("ngspice-44"));
        assert!(text.contains("library (\"fermata_tt_027C_1v80\") {"));
        assert_eq!(text.lines().filter(|l| l.starts_with("    cell (")).count(), 1);
        assert!(text.contains("\n    cell (\"sky130_fd_sc_hd__inv_1\") {\n"));
        assert!(text.ends_with("\n}\n"));
        assert!(!text.contains("area"));
        assert_eq!(text.matches("lu_table_template (\"del_").count(), 1);

        let lib = parse_library(&text).unwrap();
        assert_eq!(lib.simple("time_unit").unwrap(), Some("1ns"));
        assert_eq!(lib.complex("capacitive_load_unit").unwrap().unwrap(), &["1".to_string(), "pf".to_string()]);
        assert_eq!(lib.simple("slew_upper_threshold_pct_fall").unwrap(), Some("80"));
        assert_eq!(lib.simple("nom_temperature").unwrap(), Some("27"));
        assert_eq!(lib.simple("nom_voltage").unwrap(), Some("1.8"));
        let oc = lib.groups("operating_conditions").next().unwrap();
        assert_eq!(oc.args[0], "tt_027C_1v80");
        assert_eq!(oc.simple("temperature").unwrap(), Some("27"));
        let dw = lib.groups("normalized_driver_waveform").next().unwrap();
        assert_eq!(dw.simple("driver_waveform_name").unwrap(), Some("ramp"));
        assert_eq!(dw.complex("values").unwrap().unwrap()[5], "0, 0.41666667, 0.83333333");

        let cg = cell_group(&lib);
        let a = pin(cg, "A");
        assert_eq!(a.simple("rise_capacitance").unwrap(), Some("0.0024"));
        assert_eq!(a.simple("fall_capacitance").unwrap(), Some("0.0022"));
        assert_eq!(a.simple("capacitance").unwrap(), Some("0.0024"));
        let y = pin(cg, "Y");
        assert_eq!(y.simple("function").unwrap(), Some("(!A)"));
        assert_eq!(y.simple("max_capacitance").unwrap(), Some("0.008"));
        assert_eq!(y.simple("max_transition").unwrap(), Some("0.1"));
        assert_eq!(a.simple("max_capacitance").unwrap(), None);
        let timings: Vec<&LibGroup> = y.groups("timing").collect();
        assert_eq!(timings.len(), 1);
        let t = timings[0];
        assert_eq!(t.simple("when").unwrap(), None);
        assert_eq!(t.simple("timing_sense").unwrap(), Some("negative_unate"));
        // Units: 1e-11 s is 0.01 ns, 2e-15 F is 0.002 pF.
        let (i1, i2, v) = table_of(t, "cell_rise");
        assert_eq!(i1, vec![0.01, 0.1]);
        assert_eq!(i2, vec![0.0005, 0.002, 0.008]);
        // Each table from its own field, rise and fall not swapped, rows by index_1.
        for (name, base) in [("cell_rise", 20e-12), ("cell_fall", 30e-12), ("rise_transition", 40e-12), ("fall_transition", 50e-12)] {
            let (_, _, v) = table_of(t, name);
            for i in 0..2 {
                for j in 0..3 {
                    let want = (base + (i * 3 + j) as f64 * 1e-12) / 1e-9;
                    assert!(close(v[i][j], want), "{name}[{i}][{j}] {} != {want}", v[i][j]);
                }
            }
        }
        assert!(close(v[1][0], 0.023));
    }

    fn run_sta_and_yosys(text: &str, tag: &str) {
        let dir = std::env::temp_dir().join(format!("fermata_liberty_{tag}_{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let lib = dir.join("cell.lib");
        std::fs::write(&lib, text).unwrap();
        let tcl = dir.join("read.tcl");
        std::fs::write(&tcl, format!("read_liberty {}\n", lib.display())).unwrap();
        let out = Command::new("sta").args(["-no_init", "-no_splash", "-exit"]).arg(&tcl).output().expect("sta runs");
        let all = format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr));
        assert!(out.status.success(), "sta: {all}");
        assert!(!all.contains("Warning") && !all.contains("Error"), "sta: {all}");
        // Yosys takes a latch group only with enable and data_in: its functional read must be told
        // to leave the RS latches out, while -lib reads them as black boxes.
        let lib = lib.display();
        let out = Command::new("yosys")
            .args(["-q", "-p", &format!("read_liberty -lib {lib}; design -reset; read_liberty -ignore_miss_data_latch {lib}")])
            .output()
            .expect("yosys runs");
        let all = format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr));
        assert!(out.status.success(), "yosys: {all}");
        assert!(!all.contains("ERROR") && !all.contains("Warning"), "yosys: {all}");
        std::fs::remove_dir_all(&dir).unwrap();
    }

    /// ABC's own Liberty reader, which `abc -liberty` uses. It takes no library of one cell class.
    fn run_abc(text: &str, tag: &str) -> String {
        let dir = std::env::temp_dir().join(format!("fermata_liberty_abc_{tag}_{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let lib = dir.join("cells.lib");
        std::fs::write(&lib, text).unwrap();
        let out = Command::new("yosys-abc")
            .args(["-c", &format!("read_lib -v {}; print_lib", lib.display())])
            .env("TMPDIR", "/tmp")
            .env("TERM", "xterm")
            .output()
            .expect("yosys-abc runs");
        let all = format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr));
        assert!(out.status.success(), "yosys-abc: {all}");
        // The library has no buffer by design, so ABC's note of it is expected.
        let rest = all
            .replace("Warnings: genlib library reader cannot detect the buffer gate.\n", "")
            .replace("Some parts of the supergate-based technology mapper may not work correctly.\n", "");
        assert!(!rest.contains("Warning") && !rest.contains("Error") && !rest.contains("cannot"), "yosys-abc: {all}");
        assert!(all.contains("Library \"fermata_"), "yosys-abc: {all}");
        std::fs::remove_dir_all(&dir).unwrap();
        all
    }

    #[test]
    fn capacitance_is_the_larger_of_rise_and_fall() {
        let (c, mut ch) = inverter();
        for (rise, fall) in [(2.4e-15, 2.2e-15), (2.2e-15, 2.4e-15)] {
            ch.pins.insert("A".into(), pincap(rise, fall));
            let text = write_cell_library(&header(), &corner(), &c, &ch, None).unwrap();
            let lib = parse_library(&text).unwrap();
            let a = pin(cell_group(&lib), "A");
            assert_eq!(a.simple("capacitance").unwrap(), Some("0.0024"), "rise {rise:e}, fall {fall:e}");
            assert_eq!(a.simple("rise_capacitance").unwrap(), Some(fmt_num(rise / 1e-12).as_str()));
            assert_eq!(a.simple("fall_capacitance").unwrap(), Some(fmt_num(fall / 1e-12).as_str()));
        }
        for bad in [f64::NAN, 0.0, -2.2e-15] {
            ch.pins.insert("A".into(), pincap(2.4e-15, bad));
            let e = write_cell_library(&header(), &corner(), &c, &ch, None).unwrap_err();
            assert!(e.contains("pin A") && e.contains("fall_capacitance"), "{e}");
        }
    }

    #[test]
    fn output_limits_are_the_largest_characterised_load_and_slew() {
        // Arc B carries an added load point and the heavier last load, arc A the slower last
        // slew; then the other way round.
        let c = cell("sky130_fd_sc_hd__nand2_2", &["A", "B"], "Y", "(!A) | (!B)");
        let widen = |a: &mut ArcTables| {
            a.index_2 = vec![5e-16, 1e-15, 2e-15, 1.6e-14];
            for t in [&mut a.cell_rise, &mut a.cell_fall, &mut a.rise_transition, &mut a.fall_transition] {
                for r in t.iter_mut() {
                    r.insert(1, r[0] + 0.5e-12);
                }
            }
        };
        let slow = |a: &mut ArcTables| a.index_1 = vec![1e-11, 1.5e-9];
        for heavy_first in [false, true] {
            let mut a = arc("A", &[("B", true)]);
            let mut b = arc("B", &[("A", true)]);
            if heavy_first {
                widen(&mut a);
                slow(&mut b);
            } else {
                widen(&mut b);
                slow(&mut a);
            }
            let ch = char_of(&c.name, &[("A", pincap(2e-15, 3e-15)), ("B", pincap(3e-15, 2e-15))], vec![a, b]);
            let text = write_cell_library(&header(), &corner(), &c, &ch, None).unwrap();
            let lib = parse_library(&text).unwrap();
            let y = pin(cell_group(&lib), "Y");
            assert_eq!(y.simple("max_capacitance").unwrap(), Some("0.016"), "heavy first {heavy_first}");
            assert_eq!(y.simple("max_transition").unwrap(), Some("1.5"), "heavy first {heavy_first}");
            // As the kit places them: after function, before the supply pins
            let block = &text[text.find("pin (\"Y\")").unwrap()..text.find("timing ()").unwrap()];
            let names: Vec<&str> = block.lines().skip(1).filter_map(|l| l.trim().split(" :").next()).filter(|n| !n.is_empty()).collect();
            assert_eq!(names, ["direction", "function", "max_capacitance", "max_transition", "related_ground_pin", "related_power_pin"]);
            assert_eq!(text.matches("max_capacitance :").count(), 1);
            run_sta_and_yosys(&text, &format!("limits_{heavy_first}"));
        }

        // A garbled or missing index fails, naming the output's limits
        let (c, ch) = inverter();
        for (which, bad) in [("index_2", vec![5e-16, 2e-15, f64::NAN]), ("index_2", vec![]), ("index_1", vec![1e-11, f64::INFINITY])] {
            let mut g = ch.clone();
            if which == "index_1" {
                g.arcs[0].index_1 = bad;
            } else {
                g.arcs[0].index_2 = bad;
            }
            let e = write_cell_library(&header(), &corner(), &c, &g, None).unwrap_err();
            assert!(e.contains("max_capacitance") && e.contains(which), "{e}");
        }
    }

    #[test]
    fn opensta_and_yosys_read_the_inverter() {
        let (c, ch) = inverter();
        run_sta_and_yosys(&write_cell_library(&header(), &corner(), &c, &ch, None).unwrap(), "inv");
    }

    #[test]
    fn two_side_states_write_two_timing_groups_with_when() {
        let c = cell("t_xor2", &["A", "B"], "Y", "(A&!B) | (!A&B)");
        let mut b1 = arc("B", &[("A", true)]);
        b1.cell_rise = grid(60e-12);
        let mut b2 = arc("B", &[("A", false)]);
        b2.timing_sense = "positive_unate".into();
        let arcs = vec![arc("A", &[("B", true)]), b1, b2];
        let ch = char_of(&c.name, &[("A", pincap(2e-15, 3e-15)), ("B", pincap(3e-15, 2e-15))], arcs);
        let text = write_cell_library(&header(), &corner(), &c, &ch, None).unwrap();
        let lib = parse_library(&text).unwrap();
        let y = pin(cell_group(&lib), "Y");
        let t: Vec<&LibGroup> = y.groups("timing").collect();
        assert_eq!(t.len(), 3);
        // A has one side state: no when.
        assert_eq!(t[0].simple("when").unwrap(), None);
        assert_eq!(t[1].simple("when").unwrap(), Some("A"));
        assert_eq!(t[1].simple("sdf_cond").unwrap(), Some("A == 1'b1"));
        assert_eq!(t[2].simple("when").unwrap(), Some("!A"));
        assert_eq!(t[2].simple("sdf_cond").unwrap(), Some("A == 1'b0"));
        // Each side state's own tables.
        assert!(close(table_of(t[1], "cell_rise").2[0][0], 0.06));
        assert!(close(table_of(t[2], "cell_rise").2[0][0], 0.02));
        run_sta_and_yosys(&text, "xor");
    }

    #[test]
    fn refined_tables_keep_their_own_indexes() {
        let (c, mut ch) = inverter();
        let a = &mut ch.arcs[0];
        a.index_1 = vec![1e-11, 3e-11, 1e-10];
        for t in [&mut a.cell_rise, &mut a.cell_fall, &mut a.rise_transition, &mut a.fall_transition] {
            t.insert(1, vec![25e-12, 26e-12, 27e-12]);
        }
        let text = write_cell_library(&header(), &corner(), &c, &ch, None).unwrap();
        assert!(text.contains("lu_table_template (\"del_1_3_3\")"));
        assert!(text.contains("index_1 (\"0.01, 0.03, 0.1\")"));
        assert_eq!(check_templates(&parse_library(&text).unwrap()), ["del_1_3_3"]);
        run_sta_and_yosys(&text, "refined");
    }

    #[test]
    fn tables_of_two_shapes_name_two_templates() {
        let c = cell("sky130_fd_sc_hd__nand2_2", &["A", "B"], "Y", "(!A) | (!B)");
        let mut b = arc("B", &[("A", true)]);
        b.index_2 = vec![5e-16, 1e-15, 2e-15, 8e-15];
        for t in [&mut b.cell_rise, &mut b.cell_fall, &mut b.rise_transition, &mut b.fall_transition] {
            for r in t.iter_mut() {
                r.insert(1, r[0] + 0.5e-12);
            }
        }
        let ch = char_of(&c.name, &[("A", pincap(2e-15, 3e-15)), ("B", pincap(3e-15, 2e-15))], vec![arc("A", &[("B", true)]), b]);
        let text = write_cell_library(&header(), &corner(), &c, &ch, None).unwrap();
        let lib = parse_library(&text).unwrap();
        assert_eq!(check_templates(&lib), ["del_1_2_3", "del_1_2_4"]);
        let t: Vec<&LibGroup> = pin(cell_group(&lib), "Y").groups("timing").collect();
        assert_eq!(t[0].groups("cell_rise").next().unwrap().args[0], "del_1_2_3");
        assert_eq!(t[1].groups("fall_transition").next().unwrap().args[0], "del_1_2_4");
        let tpl = lib.groups("lu_table_template").find(|g| g.args[0] == "del_1_2_4").unwrap();
        assert_eq!(tpl.complex("index_1").unwrap().unwrap()[0], "1, 2");
        assert_eq!(tpl.complex("index_2").unwrap().unwrap()[0], "1, 2, 3, 4");
        // The templates close the header, right before the cell.
        let at = text.find("\n    cell (").unwrap();
        assert!(text[..at].ends_with("lu_table_template (\"del_1_2_4\") {\n        variable_1 : \"input_net_transition\";\n        variable_2 : \"total_output_net_capacitance\";\n        index_1 (\"1, 2\");\n        index_2 (\"1, 2, 3, 4\");\n    }"), "{}", &text[..at]);
        run_sta_and_yosys(&text, "shapes");

        // ABC takes a library of three cell classes or more.
        let (inv, ch1) = inverter();
        let (nor, ch2) = nor2();
        let merged = merge(
            "shapes",
            &[
                (&inv.name, write_cell_library(&header(), &corner(), &inv, &ch1, Some(3.7536)).unwrap()),
                (&c.name, text),
                (&nor.name, write_cell_library(&header(), &corner(), &nor, &ch2, None).unwrap()),
            ],
        );
        assert_eq!(check_templates(&parse_library(&merged).unwrap()), ["del_1_2_3", "del_1_2_4", "del_1_3_3"]);
        run_sta_and_yosys(&merged, "shapes_merged");
        let abc = run_abc(&merged, "shapes");
        assert!(abc.contains("sky130_fd_sc_hd__inv_1") && abc.contains("A =    3.75"), "{abc}");
    }

    #[test]
    fn area_is_written_when_known() {
        let (c, ch) = inverter();
        let text = write_cell_library(&header(), &corner(), &c, &ch, Some(1.38 * 2.72)).unwrap();
        let lib = parse_library(&text).unwrap();
        assert_eq!(cell_group(&lib).simple("area").unwrap(), Some("3.7536"));
        assert_eq!(text.matches("area :").count(), 1);
        run_sta_and_yosys(&text, "area");
        let none = write_cell_library(&header(), &corner(), &c, &ch, None).unwrap();
        assert_eq!(none, write_cell_library(&header(), &corner(), &c, &ch, None).unwrap());
        assert_eq!(cell_group(&parse_library(&none).unwrap()).simple("area").unwrap(), None);
        for bad in [0.0, -3.7536, f64::NAN, f64::INFINITY] {
            let e = write_cell_library(&header(), &corner(), &c, &ch, Some(bad)).unwrap_err();
            assert!(e.contains("sky130_fd_sc_hd__inv_1") && e.contains("area"), "{e}");
        }
    }

    #[test]
    fn missing_or_garbled_input_fails_naming_it() {
        let h = header();
        let (c, ch) = inverter();
        // A sense against the function, and an arc the function does not give
        let mut bad = ch.clone();
        bad.arcs[0].timing_sense = "positive_unate".into();
        let e = write_cell_library(&h, &corner(), &c, &bad, None).unwrap_err();
        assert!(e.contains("timing_sense 'positive_unate'") && e.contains("'negative_unate'"), "{e}");
        let (n, mut bad) = nor2();
        bad.arcs[1].side_state.insert("A".into(), true);
        let e = write_cell_library(&h, &corner(), &n, &bad, None).unwrap_err();
        assert!(e.contains("does not follow from the function"), "{e}");
        // No capacitance of A.
        let mut bad = ch.clone();
        bad.pins.clear();
        let e = write_cell_library(&h, &corner(), &c, &bad, None).unwrap_err();
        assert!(e.contains("sky130_fd_sc_hd__inv_1") && e.contains("pin A"), "{e}");
        // A ragged table: row 1 one value short.
        let mut bad = ch.clone();
        bad.arcs[0].fall_transition[1].pop();
        let e = write_cell_library(&h, &corner(), &c, &bad, None).unwrap_err();
        assert!(e.contains("sky130_fd_sc_hd__inv_1") && e.contains("fall_transition") && e.contains("ragged"), "{e}");
        // One row too many for index_1.
        let mut bad = ch.clone();
        bad.arcs[0].cell_fall.push(vec![1e-12; 3]);
        let e = write_cell_library(&h, &corner(), &c, &bad, None).unwrap_err();
        assert!(e.contains("cell_fall") && e.contains("3 rows"), "{e}");
        // An index that goes back.
        let mut bad = ch.clone();
        bad.arcs[0].index_2 = vec![5e-16, 2e-15, 1e-15];
        assert!(write_cell_library(&h, &corner(), &c, &bad, None).unwrap_err().contains("index_2"));
        // An output with no arc.
        let mut bad = ch.clone();
        bad.arcs.clear();
        let e = write_cell_library(&h, &corner(), &c, &bad, None).unwrap_err();
        assert!(e.contains("output pin Y") && e.contains("no timing arc"), "{e}");
        // A NaN in a table.
        let mut bad = ch.clone();
        bad.arcs[0].cell_rise[0][2] = f64::NAN;
        assert!(write_cell_library(&h, &corner(), &c, &bad, None).unwrap_err().contains("cell_rise"));
        // Characterised at another corner.
        let mut bad = ch.clone();
        bad.corner = "ss_n40C_1v60".into();
        assert!(write_cell_library(&h, &corner(), &c, &bad, None).unwrap_err().contains("ss_n40C_1v60"));
        // A capacitance of a pin that is not an input.
        let mut bad = ch.clone();
        bad.pins.insert("Y".into(), pincap(1e-15, 1e-15));
        assert!(write_cell_library(&h, &corner(), &c, &bad, None).unwrap_err().contains("Y"));
        // An unknown time unit in the header.
        let mut hb = h.clone();
        hb.time_unit = "1xs".into();
        assert!(write_cell_library(&hb, &corner(), &c, &ch, None).unwrap_err().contains("time_unit"));
    }

    #[test]
    fn the_corner_sets_operating_conditions_and_supplies() {
        let (c, mut ch) = inverter();
        let ss = Corner { name: "ss_n40C_1v60".into(), process: "ss".into(), vdd: 1.6, temp: -40.0 };
        ch.corner = ss.name.clone();
        let text = write_cell_library(&header(), &ss, &c, &ch, None).unwrap();
        let lib = parse_library(&text).unwrap();
        assert_eq!(lib.args[0], "fermata_ss_n40C_1v60");
        assert_eq!(lib.simple("nom_temperature").unwrap(), Some("-40"));
        assert_eq!(lib.simple("default_operating_conditions").unwrap(), Some("ss_n40C_1v60"));
        let maps: Vec<(String, String)> = lib
            .items
            .iter()
            .filter_map(|i| match i {
                LibItem::Complex { name, args, .. } if name == "voltage_map" => Some((args[0].clone(), args[1].clone())),
                _ => None,
            })
            .collect();
        for (pg, v) in [("VPWR", "1.6"), ("VPB", "1.6"), ("VGND", "0"), ("VNB", "0")] {
            assert!(maps.contains(&(pg.to_string(), v.to_string())), "{pg}: {maps:?}");
        }
    }

    const TREE: &str = "00112233445566778899aabbccddeeff00112233445566778899aabbccddeeff";

    /// Cell files (name, text) merged by tcl/merge_lib.tcl, as `make lib` does.
    fn merge(tag: &str, files: &[(&str, String)]) -> String {
        let build = std::env::temp_dir().join(format!("fermata_liberty_merge_{tag}_{}", std::process::id())).join("build");
        let cells = build.join("lib/tt_027C_1v80/cells");
        std::fs::create_dir_all(&cells).unwrap();
        std::fs::create_dir_all(build.join("char/tt_027C_1v80")).unwrap();
        for (name, text) in files {
            std::fs::write(cells.join(format!("{name}.lib")), text).unwrap();
        }
        let written: Vec<String> = files.iter().map(|(n, _)| format!("\"{n}\"")).collect();
        std::fs::write(
            build.join("char/tt_027C_1v80/manifest.json"),
            format!("{{\"corner\": \"tt_027C_1v80\", \"source_tree\": \"{TREE}\", \"written\": [{}]}}", written.join(", ")),
        )
        .unwrap();
        let script = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("tcl/merge_lib.tcl");
        let out = Command::new("tclsh").arg(script).arg(&build).args(["tt_027C_1v80", TREE]).output().unwrap();
        assert!(out.status.success(), "{}", String::from_utf8_lossy(&out.stderr));
        let merged = std::fs::read_to_string(build.join("lib/tt_027C_1v80/fermata_tt_027C_1v80.lib")).unwrap();
        std::fs::remove_dir_all(build.parent().unwrap()).unwrap();
        merged
    }

    /// A NOR2 whose B arc has a third slew.
    fn nor2() -> (Cell, CellChar) {
        let c = cell("sky130_fd_sc_hd__nor2_1", &["A", "B"], "Y", "(!A&!B)");
        let mut b = arc("B", &[("A", false)]);
        b.index_1 = vec![1e-11, 3e-11, 1e-10];
        for t in [&mut b.cell_rise, &mut b.cell_fall, &mut b.rise_transition, &mut b.fall_transition] {
            t.insert(1, vec![25e-12, 26e-12, 27e-12]);
        }
        let ch = char_of(&c.name, &[("A", pincap(2e-15, 3e-15)), ("B", pincap(3e-15, 2e-15))], vec![arc("A", &[("B", false)]), b]);
        (c, ch)
    }

    #[test]
    fn two_cells_merge_by_make_lib_and_opensta_reads_the_merge() {
        let h = header();
        let (inv, ch1) = inverter();
        let (nor, ch2) = nor2();
        let merged = merge(
            "two",
            &[
                (&inv.name, write_cell_library(&h, &corner(), &inv, &ch1, None).unwrap()),
                (&nor.name, write_cell_library(&h, &corner(), &nor, &ch2, Some(3.7536)).unwrap()),
            ],
        );
        let lib = parse_library(&merged).unwrap();
        assert_eq!(lib.groups("cell").count(), 2);
        // NOR2: one side state an arc, so no when.
        let nor_y = pin(lib.groups("cell").nth(1).unwrap(), "Y");
        assert!(nor_y.groups("timing").all(|t| t.simple("when").unwrap().is_none()));
        // The union of both cells' templates, each once.
        assert_eq!(check_templates(&lib), ["del_1_2_3", "del_1_3_3"]);
        assert_eq!(lib.groups("cell").nth(1).unwrap().simple("area").unwrap(), Some("3.7536"));
        run_sta_and_yosys(&merged, "merged");
    }

    /// A latch of cells/library.toml
    fn latch(name: &str) -> Cell {
        let root = std::path::Path::new(env!("CARGO_MANIFEST_DIR"));
        crate::cells::load_library(root).unwrap().cells.into_iter().find(|c| c.name == name).unwrap()
    }

    /// A 2 by 3 by 2 table in Liberty's rows, entries all differing, from `base` (s)
    fn grid3(base: f64) -> Vec<Vec<f64>> {
        (0..6).map(|row| (0..2).map(|k| base + (row * 2 + k) as f64 * 1e-12).collect()).collect()
    }

    /// index_3 of the arcs through both gates: no related load, then 10 fF
    const RELATED_LOADS: [f64; 2] = [0.0, 1e-14];

    /// The latch's four arcs, 100 ps apart, each with the delay and transition of its output edge
    /// (transition 50 ps above delay), and a pulse width on each input at its asserted level:
    /// 150 ps on the first input, related to Q, and 160 ps on the second, related to QN.
    fn latch_char(c: &Cell) -> CellChar {
        let g = c.latch.as_ref().unwrap();
        let mut arcs = vec![];
        for (k, s) in crate::cells::arcs(c).unwrap().into_iter().enumerate() {
            let mut a = arc(&s.related_pin, &[]);
            a.output = s.output.clone();
            a.side_state = s.side_state.clone();
            a.timing_sense = s.sense.liberty_name().into();
            a.timing_type = s.timing_type.liberty_name().into();
            a.related_output_pin = s.latch.unwrap().related_output;
            let base = 20e-12 + k as f64 * 100e-12;
            let (delay, transition) = match a.related_output_pin {
                Some(_) => (grid3(base), grid3(base + 50e-12)),
                None => (grid(base), grid(base + 50e-12)),
            };
            if a.related_output_pin.is_some() {
                a.index_3 = RELATED_LOADS.to_vec();
            }
            (a.cell_rise, a.cell_fall, a.rise_transition, a.fall_transition) = match s.timing_type {
                TimingType::Preset => (delay, vec![], transition, vec![]),
                _ => (vec![], delay, vec![], transition),
            };
            arcs.push(a);
        }
        let inputs = c.inputs();
        let mut ch = char_of(&c.name, &[(inputs[0], pincap(2e-15, 3e-15)), (inputs[1], pincap(3e-15, 2e-15))], arcs);
        for (k, (input, output)) in inputs.iter().zip([&g.q, &g.qn]).enumerate() {
            ch.pulse_widths.push(PulseWidth {
                related_pin: input.to_string(),
                related_output_pin: output.clone(),
                high: g.asserted(input).unwrap(),
                width: 150e-12 + k as f64 * 10e-12,
                slew: 1e-10,
                load: 2e-15,
                t_pn: 100e-12,
                bisection_steps: 8,
                short_width: 105e-12,
                short_end_share: 0.2,
                largest_load: 2e-15,
                largest_t_pn: 100e-12,
                largest_width: 150e-12 + k as f64 * 10e-12,
                first_load: 5e-16,
                first_t_pn: 60e-12,
                first_reach: Some(50e-12),
                searches: vec![],
            });
        }
        ch
    }

    /// related_output_pin, related_pin, timing_sense, timing_type and when of a timing group, and
    /// the tables it holds
    fn timing_of(t: &LibGroup) -> (Vec<Option<&str>>, Vec<&str>) {
        let attrs = ["related_output_pin", "related_pin", "timing_sense", "timing_type", "when"].map(|a| t.simple(a).unwrap());
        let tables = t.items.iter().filter_map(|i| if let LibItem::Group(g) = i { Some(g.name.as_str()) } else { None }).collect();
        (attrs.to_vec(), tables)
    }

    /// The latch group's attributes, in the order written
    fn latch_group(c: &LibGroup) -> Vec<(String, String)> {
        let g = c.groups("latch").next().unwrap();
        assert_eq!(g.args, ["IQ", "IQN"]);
        g.items.iter().map(|i| if let LibItem::Simple { name, value, .. } = i { (name.clone(), value.clone()) } else { panic!("{i:?}") }).collect()
    }

    /// The one min_pulse_width group of an input: related_output_pin, constraint, index_1, values
    fn pulse_of<'a>(c: &'a LibGroup, input: &str) -> (&'a str, &'a str, &'a str, &'a str) {
        let t: Vec<&LibGroup> = pin(c, input).groups("timing").collect();
        assert_eq!(t.len(), 1);
        assert_eq!(t[0].simple("related_pin").unwrap(), Some(input));
        assert_eq!(t[0].simple("timing_type").unwrap(), Some("min_pulse_width"));
        let g = t[0].items.iter().find_map(|i| if let LibItem::Group(g) = i { Some(g) } else { None }).unwrap();
        assert_eq!(g.args, ["mpw_1"]);
        assert_eq!(g.complex("index_2").unwrap(), None);
        let index_1 = &g.complex("index_1").unwrap().unwrap()[0];
        let values = &g.complex("values").unwrap().unwrap()[0];
        (t[0].simple("related_output_pin").unwrap().unwrap(), g.name.as_str(), index_1.as_str(), values.as_str())
    }

    #[test]
    fn sr_nor_latch_writes_its_group_preset_and_clear_arcs_and_pulse_widths() {
        let c = latch("fermata__srnor_1");
        let mut ch = latch_char(&c);
        // R to QN, the second arc through both gates, is left out.
        let left = ch.arcs.remove(3);
        let reason = "delay 7.2 % off at an unseen point */ beyond 5 %\nat 1.5 ns, 0.17 pF";
        ch.arcs_left_out.push(ArcLeftOut { related_pin: left.related_pin, output: left.output, reason: reason.into() });
        let text = write_cell_library(&header(), &corner(), &c, &ch, None).unwrap();
        assert!(text.contains("\n        /* Arc R to QN left out: delay 7.2 % off at an unseen point * / beyond 5 % at 1.5 ns, 0.17 pF */\n"), "{text}");
        let lib = parse_library(&text).unwrap();
        let cg = cell_group(&lib);
        let s = |x: &str| x.to_string();
        assert_eq!(latch_group(cg), [(s("clear"), s("R")), (s("clear_preset_var1"), s("L")), (s("clear_preset_var2"), s("L")), (s("preset"), s("S"))]);
        assert_eq!(pin(cg, "Q").simple("function").unwrap(), Some("IQ"));
        assert_eq!(pin(cg, "QN").simple("function").unwrap(), Some("IQN"));

        // S to Q runs through both gates, QN's load its third axis; no arc writes a when.
        let q: Vec<&LibGroup> = pin(cg, "Q").groups("timing").collect();
        let qn: Vec<&LibGroup> = pin(cg, "QN").groups("timing").collect();
        assert_eq!((q.len(), qn.len()), (2, 1));
        assert_eq!(timing_of(q[0]), (vec![Some("QN"), Some("S"), Some("positive_unate"), Some("preset"), None], vec!["cell_rise", "rise_transition"]));
        assert_eq!(timing_of(q[1]), (vec![None, Some("R"), Some("negative_unate"), Some("clear"), None], vec!["cell_fall", "fall_transition"]));
        assert_eq!(timing_of(qn[0]), (vec![None, Some("S"), Some("negative_unate"), Some("clear"), None], vec!["cell_fall", "fall_transition"]));

        // Liberty's rows: index_2 fastest, values over index_3 (0 and 10 fF, 0.01 pF)
        let g = q[0].groups("rise_transition").next().unwrap();
        assert_eq!(g.args, ["del_1_2_3_2"]);
        assert_eq!(nums(&g.complex("index_3").unwrap().unwrap()[0]), [0.0, 0.01]);
        let rows: Vec<Vec<f64>> = g.complex("values").unwrap().unwrap().iter().map(|r| nums(r)).collect();
        assert_eq!(rows.len(), 6);
        for (i, j, k) in [(0, 0, 1), (0, 2, 0), (1, 0, 1), (1, 2, 1)] {
            let want = (70e-12 + ((i * 3 + j) * 2 + k) as f64 * 1e-12) / 1e-9;
            assert!(close(rows[i * 3 + j][k], want), "rise_transition [{i}][{j}][{k}] {} != {want}", rows[i * 3 + j][k]);
        }
        assert_eq!(q[1].groups("cell_fall").next().unwrap().args, ["del_1_2_3"]);
        assert!(close(table_of(q[1], "cell_fall").2[1][2], 0.125));
        assert_eq!(pin(cg, "Q").simple("max_capacitance").unwrap(), Some("0.008"));

        assert_eq!(pulse_of(cg, "S"), ("Q", "rise_constraint", "0.1", "0.15"));
        assert_eq!(pulse_of(cg, "R"), ("QN", "rise_constraint", "0.1", "0.16"));
        assert_eq!(check_templates(&lib), ["del_1_2_3", "del_1_2_3_2", "mpw_1"]);
        run_sta_and_yosys(&text, "srnor");
    }

    #[test]
    fn sr_nand_latch_is_preset_and_cleared_by_low_inputs() {
        let c = latch("fermata__srnand_1");
        let text = write_cell_library(&header(), &corner(), &c, &latch_char(&c), None).unwrap();
        let lib = parse_library(&text).unwrap();
        let cg = cell_group(&lib);
        let s = |x: &str| x.to_string();
        assert_eq!(latch_group(cg), [(s("clear"), s("!R_N")), (s("clear_preset_var1"), s("H")), (s("clear_preset_var2"), s("H")), (s("preset"), s("!S_N"))]);
        // S_N low sets Q through its own gate; R_N low clears Q after QN has risen.
        let q: Vec<&LibGroup> = pin(cg, "Q").groups("timing").collect();
        assert_eq!(timing_of(q[0]), (vec![None, Some("S_N"), Some("negative_unate"), Some("preset"), None], vec!["cell_rise", "rise_transition"]));
        assert_eq!(timing_of(q[1]), (vec![Some("QN"), Some("R_N"), Some("positive_unate"), Some("clear"), None], vec!["cell_fall", "fall_transition"]));
        assert_eq!(q[1].groups("cell_fall").next().unwrap().args, ["del_1_2_3_2"]);
        assert_eq!(pulse_of(cg, "S_N"), ("Q", "fall_constraint", "0.1", "0.15"));
        assert_eq!(pulse_of(cg, "R_N"), ("QN", "fall_constraint", "0.1", "0.16"));
        assert!(!text.contains("left out"));
        assert_eq!(check_templates(&lib), ["del_1_2_3", "del_1_2_3_2", "mpw_1"]);
        run_sta_and_yosys(&text, "srnand");
    }

    /// The error of writing fermata__srnor_1 with `bad`, which names the cell and each of `words`
    fn srnor_fails(bad: impl Fn(&mut CellChar), words: &[&str]) {
        let c = latch("fermata__srnor_1");
        let mut ch = latch_char(&c);
        bad(&mut ch);
        let e = write_cell_library(&header(), &corner(), &c, &ch, None).unwrap_err();
        assert!(e.contains("fermata__srnor_1") && words.iter().all(|w| e.contains(w)), "{e}");
    }

    #[test]
    fn a_latch_arc_with_garbled_tables_fails() {
        // S to Q: a row short of index_1 by index_2, and a row one value short of index_3
        srnor_fails(|ch| _ = ch.arcs[0].cell_rise.pop(), &["cell_rise of S to Q", "5 rows for 6 index_1 by index_2"]);
        srnor_fails(|ch| _ = ch.arcs[0].rise_transition[5].pop(), &["rise_transition", "row 5", "index_3", "ragged"]);
        // The tables of the other edge, or of both
        let swap = |ch: &mut CellChar| {
            let a = &mut ch.arcs[0];
            (a.cell_rise, a.cell_fall, a.rise_transition, a.fall_transition) = (vec![], a.cell_rise.clone(), vec![], a.rise_transition.clone());
        };
        srnor_fails(swap, &["arc S to Q", "cell_rise is empty"]);
        srnor_fails(|ch| ch.arcs[1].cell_rise = grid(20e-12), &["arc R to Q", "a clear arc, but it holds cell_rise"]);
        // timing_type and related_output_pin against the cell
        srnor_fails(|ch| ch.arcs[0].timing_type = "clear".into(), &["arc S to Q", "timing_type 'clear'", "'preset'"]);
        srnor_fails(|ch| ch.arcs[1].timing_type = "combinational".into(), &["arc R to Q", "timing_type 'combinational'", "'clear'"]);
        srnor_fails(|ch| ch.arcs[0].related_output_pin = Some("Q".into()), &["arc S to Q", "related_output_pin Q, but the cell gives QN"]);
        srnor_fails(|ch| ch.arcs[0].index_3.clear(), &["arc S to Q", "no index_3"]);
        // index_3 need not start at 0, but may not go below it or back
        let c = latch("fermata__srnor_1");
        let mut good = latch_char(&c);
        good.arcs[0].index_3 = vec![1e-18, 1e-14];
        write_cell_library(&header(), &corner(), &c, &good, None).unwrap();
        for bad_index in [vec![-1e-18, 1e-14], vec![1e-14, 0.0], vec![0.0, f64::NAN]] {
            srnor_fails(|ch| ch.arcs[0].index_3 = bad_index.clone(), &["of Q: arc from S", "index_3 is not non-negative and increasing"]);
        }
    }

    #[test]
    fn a_garbled_pulse_width_fails() {
        srnor_fails(|ch| ch.pulse_widths[0].related_pin = "Q".into(), &["min_pulse_width of Q", "not an input"]);
        srnor_fails(|ch| ch.pulse_widths[0].related_output_pin = "R".into(), &["min_pulse_width of S", "related_output_pin R is not an output"]);
        srnor_fails(|ch| ch.pulse_widths[1].width = 0.0, &["min_pulse_width of R", "width 0 s is not positive"]);
        srnor_fails(|ch| ch.pulse_widths[1].width = f64::NAN, &["min_pulse_width of R", "width NaN s"]);
        srnor_fails(|ch| ch.pulse_widths[1].slew = 0.0, &["min_pulse_width of R", "slew 0 s is not positive"]);
        srnor_fails(|ch| ch.pulse_widths[1].high = false, &["min_pulse_width of R", "a low pulse, but R is asserted high"]);
        srnor_fails(|ch| ch.pulse_widths[1].related_pin = "S".into(), &["min_pulse_width of S stands twice"]);
    }

    #[test]
    fn a_left_out_arc_is_one_of_the_cell_and_not_written() {
        let left = |pin: &str, output: &str| ArcLeftOut { related_pin: pin.into(), output: output.into(), reason: "delay error".into() };
        srnor_fails(|ch| ch.arcs_left_out.push(left("S", "Q")), &["left-out arc S to Q is also written"]);
        srnor_fails(
            |ch| {
                ch.arcs.remove(3);
                ch.arcs_left_out.push(left("R", "R"));
            },
            &["left-out arc R to R does not follow from the cell"],
        );
        srnor_fails(
            |ch| {
                ch.arcs.remove(3);
                ch.arcs_left_out.extend([left("R", "QN"), left("R", "QN")]);
            },
            &["left-out arc R to QN stands twice"],
        );
    }

    #[test]
    fn a_gate_arc_has_all_four_tables_and_no_third_axis() {
        let (c, ch) = inverter();
        let mut bad = ch.clone();
        bad.arcs[0].fall_transition.clear();
        let e = write_cell_library(&header(), &corner(), &c, &bad, None).unwrap_err();
        assert!(e.contains("arc A to Y: fall_transition is empty"), "{e}");
        let mut bad = ch.clone();
        bad.arcs[0].index_3 = RELATED_LOADS.to_vec();
        let e = write_cell_library(&header(), &corner(), &c, &bad, None).unwrap_err();
        assert!(e.contains("arc A to Y: an index_3, but no related_output_pin"), "{e}");
        let mut bad = ch.clone();
        bad.arcs[0].timing_type = "preset".into();
        let e = write_cell_library(&header(), &corner(), &c, &bad, None).unwrap_err();
        assert!(e.contains("timing_type 'preset', but the cell gives 'combinational'"), "{e}");
        let mut bad = ch.clone();
        bad.pulse_widths = latch_char(&latch("fermata__srnor_1")).pulse_widths;
        bad.pulse_widths.truncate(1);
        bad.pulse_widths[0].related_pin = "A".into();
        bad.pulse_widths[0].related_output_pin = "Y".into();
        let e = write_cell_library(&header(), &corner(), &c, &bad, None).unwrap_err();
        assert!(e.contains("min_pulse_width of A: the cell is not a latch"), "{e}");
    }

    /// Bilinear in the last interval of index_1 and index_2, at index_3's first entry (s)
    fn last_interval_delay(a: &ArcTables, table: &[Vec<f64>], slew: f64, load: f64) -> f64 {
        let (n1, n2) = (a.index_1.len(), a.index_2.len());
        let at = |i: usize, j: usize| if a.index_3.is_empty() { table[i][j] } else { table[i * n2 + j][0] };
        let x = (slew - a.index_1[n1 - 2]) / (a.index_1[n1 - 1] - a.index_1[n1 - 2]);
        let y = (load - a.index_2[n2 - 2]) / (a.index_2[n2 - 1] - a.index_2[n2 - 2]);
        assert!(x > 0.0 && x < 1.0 && y > 0.0 && y < 1.0, "off the grid, inside its last interval");
        let (lo, hi) = ((1.0 - y) * at(n1 - 2, n2 - 2) + y * at(n1 - 2, n2 - 1), (1.0 - y) * at(n1 - 1, n2 - 2) + y * at(n1 - 1, n2 - 1));
        (1.0 - x) * lo + x * hi
    }

    /// The three latches of cells/library.toml with the three gates ABC needs, each cell written
    /// on its own and merged by tcl/merge_lib.tcl
    fn latches_merged(tag: &str) -> (Vec<(Cell, CellChar)>, String) {
        let names = ["fermata__srnor_1", "fermata__srnand_1", "fermata__srnor2b_1"];
        let latches: Vec<(Cell, CellChar)> = names
            .iter()
            .map(|n| {
                let c = latch(n);
                let ch = latch_char(&c);
                (c, ch)
            })
            .collect();
        let nand = cell("sky130_fd_sc_hd__nand2_2", &["A", "B"], "Y", "(!A) | (!B)");
        let nand_char = char_of(&nand.name, &[("A", pincap(2e-15, 3e-15)), ("B", pincap(3e-15, 2e-15))], vec![arc("A", &[("B", true)]), arc("B", &[("A", true)])]);
        let mut cells: Vec<(Cell, CellChar)> = latches.clone();
        cells.extend([inverter(), nor2(), (nand, nand_char)]);
        let files: Vec<(&str, String)> = cells.iter().map(|(c, ch)| (c.name.as_str(), write_cell_library(&header(), &corner(), c, ch, None).unwrap())).collect();
        (latches, merge(tag, &files))
    }

    #[test]
    fn latches_merge_with_gates_and_abc_leaves_them_out() {
        let (_, merged) = latches_merged("abc");
        let lib = parse_library(&merged).unwrap();
        assert_eq!(lib.groups("cell").count(), 6);
        assert_eq!(check_templates(&lib), ["del_1_2_3", "del_1_2_3_2", "del_1_3_3", "mpw_1"]);
        run_sta_and_yosys(&merged, "latches_merged");
        let abc = run_abc(&merged, "latches");
        assert!(abc.contains("has 3 cells in 3 classes"), "{abc}");
    }

    #[test]
    fn opensta_times_set_to_q_at_no_related_load_whatever_the_qn_load() {
        let (cells, merged) = latches_merged("sta");
        let dir = std::env::temp_dir().join(format!("fermata_liberty_sta_latch_{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let lib_file = dir.join("latches.lib");
        std::fs::write(&lib_file, &merged).unwrap();
        let netlist = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/sta_latch/latches.v");
        // Set to Q of each latch: S rises (S_N falls), at 70 ps into 5 fF, QN's load none or 50 fF.
        // OpenSTA leaves preset and clear arcs out of its paths unless told. OpenSTA 3.1.0 reads
        // the third axis but looks it up at no related load, so QN's load does not show.
        let (slew, load) = (70e-12, 5e-15);
        let mut tcl = format!("read_liberty {}\nread_verilog {}\nlink_design latches\nset sta_preset_clear_arcs_enabled 1\n", lib_file.display(), netlist.display());
        let paths = [("s_nor", "q_nor", "qn_nor", "rise"), ("s_n_nand", "q_nand", "qn_nand", "fall"), ("s_nor2b", "q_nor2b", "qn_nor2b", "rise")];
        for qn_load in [0.0, 5e-14] {
            for (input, q, qn, edge) in paths {
                writeln!(tcl, "set_input_transition {} [get_ports {input}]", slew / 1e-9).unwrap();
                writeln!(tcl, "set_load {} [get_ports {q}]\nset_load {} [get_ports {qn}]", load / 1e-12, qn_load / 1e-12).unwrap();
                writeln!(tcl, "report_checks -unconstrained -{edge}_from [get_ports {input}] -to [get_ports {q}] -digits 6").unwrap();
            }
        }
        let script = dir.join("time.tcl");
        std::fs::write(&script, tcl).unwrap();
        let out = Command::new("sta").args(["-no_init", "-no_splash", "-exit"]).arg(&script).output().expect("sta runs");
        let all = format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr));
        std::fs::remove_dir_all(&dir).unwrap();
        assert!(out.status.success() && !all.contains("Warning") && !all.contains("Error"), "sta: {all}");
        let arrivals: Vec<f64> = all
            .lines()
            .filter(|l| l.trim_end().ends_with("data arrival time"))
            .map(|l| l.split_whitespace().next().unwrap().parse::<f64>().unwrap() * 1e-9)
            .collect();
        assert_eq!(arrivals.len(), 6, "sta: {all}");
        for (k, (c, ch)) in cells.iter().enumerate() {
            let a = ch.arcs.iter().find(|a| a.related_pin == c.inputs()[0] && a.output == "Q").unwrap();
            let want = last_interval_delay(a, &a.cell_rise, slew, load);
            for got in [arrivals[k], arrivals[k + 3]] {
                assert!((got - want).abs() < 2e-15, "{}: {got:e} s, table {want:e} s\n{all}", c.name);
            }
        }
    }
}
