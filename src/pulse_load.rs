//! The written min_pulse_width at the largest load the library allows. STA holds a design to a
//! latch input's min_pulse_width at any load up to its outputs' max_capacitance, so a pulse of the
//! written width, built as the library defines it (two superposed edges of its
//! normalized_driver_waveform at the written related_pin_transition, the second inverted and
//! delayed by the width), must set the latch with max_capacitance on both outputs. STA applies a
//! one-point table at every transition, so each width also runs at the fastest and slowest slews of
//! the input's own arcs. The pulse runs on the pin-capacitance fixture (decks/pincap.sp) from the
//! state the other input leaves; a held input first gives t_pn at that load, and the pulse then
//! runs 20 t_pn past its end.

use crate::cells::{self, ArcSpec, Cell};
use crate::corners::Corner;
use crate::kit::{self, KitHeader, LibGroup};
use crate::ngspice::pool::{Circuit, Outcome, Pool, PoolJob};
use crate::nldm::{self, pulse_sets, Levels, PulseRun};
use std::collections::BTreeMap;

/// One point of a latch input's written min_pulse_width, with the outputs' max_capacitance
#[derive(Debug, Clone, PartialEq)]
pub struct WrittenPulse {
    pub cell: String,
    pub pin: String,
    pub related_output_pin: String,
    /// A rise_constraint (high pulse) or a fall_constraint (low pulse)
    pub high: bool,
    /// related_pin_transition and the width (s)
    pub slew: f64,
    pub width: f64,
    /// Each output's max_capacitance (F)
    pub loads: BTreeMap<String, f64>,
}

/// Numbers that must all be positive
fn positive(what: &str, v: Vec<f64>) -> Result<Vec<f64>, String> {
    if v.iter().all(|x| *x > 0.0) {
        Ok(v)
    } else {
        Err(format!("{what}: {v:?} holds a value that is not positive"))
    }
}

/// Every written min_pulse_width point of the latch `cell` in the library `lib`, whose units
/// `h` gives; none where the library does not hold the cell. An input of the cell without exactly
/// one min_pulse_width group, a constraint on the wrong edge, or an output without
/// max_capacitance fails.
pub fn written_pulses(lib: &LibGroup, h: &KitHeader, cell: &Cell) -> Result<Option<Vec<WrittenPulse>>, String> {
    let latch = cell.latch.as_ref().ok_or_else(|| format!("{}: not a latch", cell.name))?;
    let found: Vec<&LibGroup> = lib.groups("cell").filter(|g| g.args.first().map(|a| a.trim_matches('"')) == Some(cell.name.as_str())).collect();
    let g = match found.as_slice() {
        [] => return Ok(None),
        [g] => *g,
        _ => return Err(format!("cell {} stands {} times in the library", cell.name, found.len())),
    };
    let (tu, cu) = (h.time_unit_s()?, h.cap_unit_f()?);
    let pin = |name: &str| -> Result<&LibGroup, String> {
        let ps: Vec<&LibGroup> = g.groups("pin").filter(|p| p.args.first().map(|a| a.trim_matches('"')) == Some(name)).collect();
        match ps.as_slice() {
            [p] => Ok(*p),
            _ => Err(format!("cell {}: pin {name} stands {} times", cell.name, ps.len())),
        }
    };
    let mut loads = BTreeMap::new();
    for o in cell.outputs() {
        let what = format!("cell {}: pin {o}", cell.name);
        let text = pin(o)?.simple("max_capacitance").map_err(|e| format!("{what}: {e}"))?.ok_or_else(|| format!("{what}: no max_capacitance"))?;
        let cap = positive(&what, kit::numbers(&format!("{what}: max_capacitance"), text)?)?;
        let [cap] = cap.as_slice() else {
            return Err(format!("{what}: max_capacitance is not one number"));
        };
        loads.insert(o.to_string(), cap * cu);
    }
    let mut out = vec![];
    for p in cell.inputs() {
        let what = format!("cell {}: min_pulse_width of {p}", cell.name);
        let ts: Vec<&LibGroup> = pin(p)?.groups("timing").filter(|t| t.simple("timing_type").ok().flatten() == Some("min_pulse_width")).collect();
        let [t] = ts.as_slice() else {
            return Err(format!("{what}: {} groups, not one", ts.len()));
        };
        let output = t.simple("related_output_pin").map_err(|e| format!("{what}: {e}"))?.ok_or_else(|| format!("{what}: no related_output_pin"))?;
        if !cell.outputs().contains(&output) {
            return Err(format!("{what}: related_output_pin {output} is not an output"));
        }
        let high = latch.asserted(p).ok_or_else(|| format!("{what}: {p} is neither preset nor clear"))?;
        let (want, other) = if high { ("rise_constraint", "fall_constraint") } else { ("fall_constraint", "rise_constraint") };
        if t.groups(other).next().is_some() {
            return Err(format!("{what}: a {other}, but {p} is asserted {}", if high { "high" } else { "low" }));
        }
        let cs: Vec<&LibGroup> = t.groups(want).collect();
        let [c] = cs.as_slice() else {
            return Err(format!("{what}: {} {want} groups, not one", cs.len()));
        };
        let slews = positive(&what, kit::index_attr(c, "index_1", &what)?)?;
        let widths = positive(&what, kit::index_attr(c, "values", &what)?)?;
        if slews.len() != widths.len() {
            return Err(format!("{what}: {} values on {} points of index_1", widths.len(), slews.len()));
        }
        let mut points: Vec<(f64, f64)> = slews.iter().zip(&widths).map(|(s, w)| (*s, *w)).collect();
        points.sort_by(|a, b| a.0.total_cmp(&b.0));

        // The arcs' slews outside the table take the width of its nearest end
        let (fastest, slowest) = arc_slews(g, p, &what)?;
        let (first, last) = (points[0].1, points[points.len() - 1].1);
        for (slew, width) in [(fastest, first), (slowest, last)] {
            if !points.iter().any(|(s, _)| (s - slew).abs() <= 1e-9 * slew) {
                points.push((slew, width));
            }
        }
        for (s, w) in points {
            out.push(WrittenPulse { cell: cell.name.clone(), pin: p.to_string(), related_output_pin: output.to_string(), high, slew: s * tu, width: w * tu, loads: loads.clone() });
        }
    }
    Ok(Some(out))
}

/// The least and greatest index_1 of the delay and transition tables of the arcs from `pin`, in
/// the library's time unit. A pin with no such table fails.
fn arc_slews(cell: &LibGroup, pin: &str, what: &str) -> Result<(f64, f64), String> {
    let mut slews: Vec<f64> = vec![];
    for o in cell.groups("pin") {
        for t in o.groups("timing") {
            if t.simple("related_pin").map_err(|e| format!("{what}: {e}"))? != Some(pin) || t.simple("timing_type").ok().flatten() == Some("min_pulse_width") {
                continue;
            }
            for table in ["cell_rise", "cell_fall", "rise_transition", "fall_transition"] {
                for g in t.groups(table) {
                    slews.extend(positive(what, kit::index_attr(g, "index_1", what)?)?);
                }
            }
        }
    }
    let least = slews.iter().copied().reduce(f64::min).ok_or_else(|| format!("{what}: no delay or transition table of an arc from {pin}"))?;
    Ok((least, slews.iter().copied().fold(least, f64::max)))
}

/// One pulse's outcome: t_pn at the load (s), and the share of the swing the set output ends at
#[derive(Debug, Clone, PartialEq)]
pub struct PulseAtLoad {
    pub pulse: WrittenPulse,
    pub t_pn: f64,
    pub end_share: f64,
    pub sets: bool,
}

fn run_one(pool: &mut Pool, circuit: &Circuit, job: crate::ngspice::job::Job) -> Result<BTreeMap<String, f64>, String> {
    match pool.run(vec![PoolJob { circuit: circuit.clone(), job, cost: 1.0 }]).first() {
        Some(Outcome::Ok { result, .. }) => Ok(result.values.clone()),
        Some(Outcome::Failed(f)) => Err(format!("{}: {}\n    log: {}", f.id, f.error, f.log.join("\n         "))),
        None => Err("the pool returned no outcome".into()),
    }
}

/// The job of `run` with each output's load set to its own max_capacitance
fn job_at_loads(cell: &Cell, arcs: &[ArcSpec], p: &WrittenPulse, run: PulseRun, corner: &Corner, lv: &Levels, tag: &str) -> Result<crate::ngspice::job::Job, String> {
    let id = format!("{}/{}/{}/pulse-load/{tag}", corner.name, cell.name, p.pin);
    let mut job = nldm::pulse_job(id, cell, &p.pin, run, p.slew, 0.0, corner, lv, arcs)?;
    for (name, value) in job.alterparams.iter_mut() {
        if let Some(o) = cell.outputs().iter().find(|o| *name == format!("cl_{}_1", o.to_ascii_lowercase())) {
            *value = p.loads[*o];
        }
    }
    Ok(job)
}

/// The held run for t_pn, then the pulse of the written width, each at max_capacitance
pub fn run_pulse(pool: &mut Pool, circuit: &Circuit, cell: &Cell, p: &WrittenPulse, corner: &Corner, h: &KitHeader) -> Result<PulseAtLoad, String> {
    let lv = Levels { vdd: corner.vdd, h };
    let arcs = &cells::arcs(cell)?;
    let spec = arcs.iter().find(|a| a.related_pin == p.pin && a.latch.is_some()).ok_or_else(|| format!("{}: {} has no latch arc", cell.name, p.pin))?;
    let reference = nldm::pulse_reference(cell, h, p.slew, nldm::arc_edges(spec)[0])?;
    let held = run_one(pool, circuit, job_at_loads(cell, arcs, p, PulseRun::Held, corner, &lv, "held")?)?;
    let reach = held.get("reach").ok_or_else(|| format!("{} {}: the set output never reaches 90 % under a held input at max_capacitance", cell.name, p.pin))?;
    let t_pn = reach - reference;
    if !(t_pn > 0.0 && t_pn.is_finite()) {
        return Err(format!("{} {}: t_pn {t_pn:e} s is not a delay", cell.name, p.pin));
    }
    let run = PulseRun::Settle { width: p.width, t_pn };
    let values = run_one(pool, circuit, job_at_loads(cell, arcs, p, run, corner, &lv, &format!("width={:.4}ps", p.width * 1e12))?)?;
    let last = values.get("last").ok_or_else(|| format!("{} {}: no last value", cell.name, p.pin))?;
    let end_share = last / corner.vdd;
    let sets = pulse_sets(end_share).map_err(|e| format!("{} {}, a pulse of {:.1} ps: {e}", cell.name, p.pin, p.width * 1e12))?;
    Ok(PulseAtLoad { pulse: p.clone(), t_pn, end_share, sets })
}

/// The bench's lines: one of text for each pulse, then each pulse's end share and the count of
/// pulses that leave the latch unset
pub fn rows(results: &[PulseAtLoad], absent: &[String]) -> String {
    let mut out = String::new();
    for c in absent {
        out.push_str(&format!("{c}: not in the written library\n"));
    }
    for r in results {
        let p = &r.pulse;
        let loads: Vec<String> = p.loads.iter().map(|(o, c)| format!("{o} {:.2} fF", c * 1e15)).collect();
        out.push_str(&format!(
            "{} {}: width {:.1} ps at {:.1} ps, max_capacitance on {}: t_pn {:.1} ps, {} ({:.3} of the swing on {})\n",
            p.cell,
            p.pin,
            p.width * 1e12,
            p.slew * 1e12,
            loads.join(" and "),
            r.t_pn * 1e12,
            if r.sets { "sets" } else { "stays unset" },
            r.end_share,
            p.related_output_pin
        ));
    }
    for r in results {
        out.push_str(&format!("pulse_end_share_{}_{}_{:.0}ps = {:.6}\n", r.pulse.cell, r.pulse.pin, r.pulse.slew * 1e12, r.end_share));
    }
    out.push_str(&format!("pulse_unset_at_max_capacitance = {}\n", results.iter().filter(|r| !r.sets).count()));
    out
}

/// Every latch of `latches` in the written library text at `corner`, its pulses run on `circuit_of`'s
/// circuit for each cell. A library that holds none of them fails: the bench would judge nothing.
pub fn bench(lib_text: &str, latches: &[&Cell], corner: &Corner, pool: &mut Pool, mut circuit_of: impl FnMut(&Cell, &KitHeader) -> Result<Circuit, String>) -> Result<String, String> {
    let h = kit::read_header(lib_text)?;
    let lib = kit::parse_library(lib_text)?;
    let (mut results, mut absent) = (vec![], vec![]);
    for cell in latches {
        let Some(pulses) = written_pulses(&lib, &h, cell)? else {
            absent.push(cell.name.clone());
            continue;
        };
        let circuit = circuit_of(cell, &h)?;
        for p in &pulses {
            eprintln!("pulse-load: {} {} at {}", cell.name, p.pin, corner.name);
            results.push(run_pulse(pool, &circuit, cell, p, corner, &h)?);
        }
    }
    if results.is_empty() {
        return Err(format!("the library at {} holds none of the latches {}", corner.name, latches.iter().map(|c| c.name.as_str()).collect::<Vec<_>>().join(", ")));
    }
    Ok(rows(&results, &absent))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::{kit_liberty_path, parse_library, read_header};
    use std::path::Path;

    fn header() -> KitHeader {
        let root = std::path::PathBuf::from(std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into()));
        read_header(&std::fs::read_to_string(kit_liberty_path("sky130hd", &root).unwrap()).unwrap()).unwrap()
    }

    fn srnor() -> Cell {
        let lib = cells::load_library(Path::new(env!("CARGO_MANIFEST_DIR"))).unwrap();
        lib.cells.into_iter().find(|c| c.name == "fermata__srnor_1").unwrap()
    }

    /// fermata__srnor_1 with a min_pulse_width on S and R and max_capacitance on Q and QN, in ns
    /// and pF; `edit` changes the text before it is read
    fn library(edit: impl Fn(String) -> String) -> String {
        let pin = |p: &str, out: &str, width: &str| {
            format!(
                "pin (\"{p}\") {{ direction : \"input\"; timing () {{ related_output_pin : \"{out}\"; related_pin : \"{p}\"; timing_type : \"min_pulse_width\"; rise_constraint (\"mpw_1\") {{ index_1 (\"1.5\"); values (\"{width}\"); }} }} }}\n"
            )
        };
        let arc = |p: &str, slews: &str| format!("timing () {{ related_pin : \"{p}\"; timing_type : \"preset\"; cell_rise (\"del\") {{ index_1 (\"{slews}\"); values (\"1\"); }} }}");
        let text = format!(
            "library (x) {{\ncell (\"fermata__srnor_1\") {{\n{}{}pin (\"Q\") {{ direction : \"output\"; max_capacitance : 0.08607; {} }}\npin (\"QN\") {{ direction : \"output\"; max_capacitance : 0.05; {} }}\n}}\n}}\n",
            pin("S", "Q", "1.494"),
            pin("R", "QN", "1.5"),
            arc("S", "0.01, 0.5, 1.5"),
            arc("R", "0.3, 2.0, 0.02")
        );
        edit(text)
    }

    fn read(text: &str) -> Result<Option<Vec<WrittenPulse>>, String> {
        written_pulses(&parse_library(text)?, &header(), &srnor())
    }

    // S's arcs end at its written 1.5 ns, R's run past it on both sides
    #[test]
    fn each_input_gives_its_width_at_its_slew_and_its_arcs_ends_with_both_loads() {
        let ps = read(&library(|t| t)).unwrap().unwrap();
        let slews = |pin: &str| ps.iter().filter(|p| p.pin == pin).map(|p| (p.slew * 1e12).round()).collect::<Vec<_>>();
        assert_eq!(slews("S"), [1500.0, 10.0]);
        assert_eq!(slews("R"), [1500.0, 20.0, 2000.0]);
        let s = &ps.iter().find(|p| p.pin == "S").unwrap();
        assert_eq!((s.related_output_pin.as_str(), s.high), ("Q", true));
        assert!((s.width - 1.494e-9).abs() < 1e-18 && (s.slew - 1.5e-9).abs() < 1e-18, "{s:?}");
        assert!((s.loads["Q"] - 86.07e-15).abs() < 1e-21 && (s.loads["QN"] - 50e-15).abs() < 1e-21, "{s:?}");
        assert!(ps.iter().filter(|p| p.pin == "S").all(|p| (p.width - 1.494e-9).abs() < 1e-18));
        let r = &ps.iter().find(|p| p.pin == "R").unwrap();
        assert!((r.width - 1.5e-9).abs() < 1e-18 && r.related_output_pin == "QN");
    }

    // A table written slowest first: the arcs' fastest slew takes the width of its fastest point
    #[test]
    fn the_arcs_ends_take_the_nearest_end_of_the_table() {
        let text = library(|t| t.replacen("index_1 (\"1.5\"); values (\"1.494\")", "index_1 (\"1.5, 0.5\"); values (\"1.6, 1.2\")", 1));
        let ps = read(&text).unwrap().unwrap();
        let at = |slew_ps: f64| ps.iter().find(|p| p.pin == "S" && (p.slew * 1e12 - slew_ps).abs() < 1e-6).map(|p| (p.width * 1e12).round());
        assert_eq!((at(10.0), at(500.0), at(1500.0)), (Some(1200.0), Some(1200.0), Some(1600.0)));
    }

    #[test]
    fn a_library_without_the_cell_gives_none() {
        assert_eq!(read(&library(|t| t.replace("fermata__srnor_1", "fermata__other"))).unwrap(), None);
    }

    #[test]
    fn a_missing_or_garbled_figure_fails() {
        let cases: [(&str, &str, &str); 9] = [
            ("related_pin : \"R\"; timing_type : \"preset\";", "related_pin : \"B\"; timing_type : \"preset\";", "no delay or transition table of an arc from R"),
            ("index_1 (\"0.3, 2.0, 0.02\")", "index_1 (\"0.3, -2.0, 0.02\")", "not positive"),
            ("max_capacitance : 0.05;", "", "pin QN: no max_capacitance"),
            ("max_capacitance : 0.05;", "max_capacitance : x;", "'x' is not a number"),
            ("values (\"1.5\")", "values (\"0\")", "not positive"),
            ("values (\"1.5\")", "values (\"1.5, 2\")", "2 values on 1 points"),
            ("rise_constraint (\"mpw_1\") { index_1 (\"1.5\"); values (\"1.5\"); }", "fall_constraint (\"mpw_1\") { index_1 (\"1.5\"); values (\"1.5\"); }", "a fall_constraint, but R is asserted high"),
            ("timing_type : \"min_pulse_width\"; rise_constraint (\"mpw_1\") { index_1 (\"1.5\"); values (\"1.5\"); }", "timing_type : \"combinational\";", "min_pulse_width of R: 0 groups"),
            ("related_output_pin : \"QN\";", "related_output_pin : \"S\";", "related_output_pin S is not an output"),
        ];
        for (from, to, says) in cases {
            let text = library(|t| t.replacen(from, to, 1));
            assert_ne!(text, library(|t| t), "{from}");
            let e = read(&text).unwrap_err();
            assert!(e.contains(says), "{from}: {e}");
        }
        assert!(parse_library(&library(|t| t.replacen("{", "", 2))).is_err());
    }

    #[test]
    fn rows_count_the_pulses_that_leave_the_latch_unset() {
        let p = read(&library(|t| t)).unwrap().unwrap();
        let at = |k: usize, share: f64| PulseAtLoad { pulse: p[k].clone(), t_pn: 300e-12, end_share: share, sets: pulse_sets(share).unwrap() };
        let text = rows(&[at(0, 0.0), at(1, 1.0), at(2, 1.0)], &["fermata__srnand_1".into()]);
        assert!(text.contains("pulse_unset_at_max_capacitance = 1\n"), "{text}");
        assert!(text.contains("pulse_end_share_fermata__srnor_1_S_1500ps = 0.000000\n") && text.contains("pulse_end_share_fermata__srnor_1_S_10ps = 1.000000\n"), "{text}");
        assert!(text.contains("fermata__srnand_1: not in the written library"), "{text}");
        assert!(text.contains("stays unset") && text.contains("Q 86.07 fF and QN 50.00 fF"), "{text}");
        let text = rows(&[at(0, 1.0), at(2, 0.95)], &[]);
        assert!(text.contains("pulse_unset_at_max_capacitance = 0\n"), "{text}");
    }
}
