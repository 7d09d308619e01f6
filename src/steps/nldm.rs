//! NLDM tables and pin capacitances. Jobs run lightest loads first: an arc's heavier loads follow
//! as results come in, so that their largest step can follow the transitions already measured, and
//! an arc whose grid is complete runs its between-points check, which may add points.

use super::{failure_text, Ctx, Step, Tagged};
use crate::cells::{self, ArcSpec, Cell};
use crate::charfile::{ArcTables, CellChar, LeftOut, PinCap, RunInfo};
use crate::corners::{Corner, Limits};
use crate::kit::{self, KitHeader};
use crate::lef;
use crate::ngspice::pool::{Circuit, Outcome, PoolJob};
use crate::nldm::{self, ArcGrid, InEdge, Levels, PinPoints, COPIES};
use std::collections::BTreeMap;

/// One (cell, corner) through the run
pub struct Unit {
    pub cell: usize,
    pub corner: Corner,
    pub arcs: Vec<ArcGrid>,
    pins: BTreeMap<String, PinPoints>,
    /// The slew and load of the written pin capacitance, and the slews and loads of its spread
    pin_at: (f64, f64),
    spread_slews: Vec<f64>,
    spread_loads: Vec<f64>,
    keys: Vec<String>,
    pub failures: Vec<String>,
}

enum Dest {
    Arc { unit: usize, arc: usize, e: InEdge, slew: f64, loads: Vec<f64> },
    Pin { unit: usize, pin: String, e: InEdge, slew: f64, load: f64 },
}

pub struct NldmStep<'a> {
    cells: &'a [&'a Cell],
    header: &'a KitHeader,
    limits: Limits,
    circuits: BTreeMap<(String, String, &'static str), Circuit>,
    pub units: Vec<Unit>,
    arc_specs: Vec<Vec<ArcSpec>>,
    devices: Vec<usize>,
    pub areas: Vec<Option<f64>>,
    dest: Vec<Dest>,
    /// Arc points measured, one (slew, load, input edge) each
    pub points_measured: u64,
}

/// A Liberty cell file's outcome for one (cell, corner)
pub enum Written {
    Cell(Box<CellChar>),
    LeftOut(LeftOut),
}

impl<'a> NldmStep<'a> {
    pub fn new(ctx: &Ctx<'a>) -> Result<NldmStep<'a>, String>
    where
        'a: 'a,
    {
        let su = ctx.setup;
        let (tu, cu) = (su.tu, su.cu);
        let mut s = NldmStep {
            cells: ctx.cells,
            header: &su.header,
            limits: su.limits.limits.clone(),
            circuits: BTreeMap::new(),
            units: vec![],
            arc_specs: vec![],
            devices: vec![],
            areas: vec![],
            dest: vec![],
            points_measured: 0,
        };
        let pdk = crate::char::pdk_root()?;
        for (ci, cell) in ctx.cells.iter().enumerate() {
            let specs = cells::arcs(cell)?;
            s.devices.push(nldm::device_count(&ctx.root.join(&cell.netlist))?);
            s.areas.push(lef::cell_area(ctx.root, &cell.name, &cell.netlist, &pdk)?);
            let (g1, g2) = kit::read_grid(&su.kit_text, &cell.grid).map_err(|e| format!("{}: grid {}: {e}", cell.name, cell.grid))?;
            let slews: Vec<f64> = g1.iter().map(|x| x * tu).collect();
            let loads: Vec<f64> = g2.iter().map(|x| x * cu).collect();
            for c in ctx.corners {
                for (kind, tpl, copies) in [("arc", "arc.sp", COPIES), ("pincap", "pincap.sp", 1)] {
                    let key = (cell.name.clone(), c.process.clone(), kind);
                    if !s.circuits.contains_key(&key) {
                        let vdd = su.limits.process_vdd(&c.process)?;
                        let circ = nldm::fixture_circuit(ctx.root, tpl, kind, &su.models, cell, &c.process, vdd, &su.header, copies)?;
                        s.circuits.insert(key, circ);
                    }
                }
                s.units.push(Unit {
                    cell: ci,
                    corner: c.clone(),
                    arcs: specs.iter().map(|sp| ArcGrid::new(sp.clone(), slews.clone(), loads.clone())).collect(),
                    pins: BTreeMap::new(),
                    pin_at: (slews[slews.len() / 2], loads[loads.len() / 2]),
                    spread_slews: slews.clone(),
                    spread_loads: nldm::union_sorted(&[loads[0]], &[loads[loads.len() / 2]]),
                    keys: vec![],
                    failures: vec![],
                });
            }
            s.arc_specs.push(specs);
        }
        Ok(s)
    }

    /// An arc's next jobs: the chunks its grid can run now, each at the step its lighter loads allow
    fn arc_jobs(&mut self, ui: usize, ai: usize) -> Result<Vec<Tagged>, String> {
        let u = &mut self.units[ui];
        let cell = self.cells[u.cell];
        let lv = Levels { vdd: u.corner.vdd, h: self.header };
        let arc_c = &self.circuits[&(cell.name.clone(), u.corner.process.clone(), "arc")];
        let g = &mut u.arcs[ai];
        let mut jobs = vec![];
        for (s, chunk) in g.next_chunks() {
            g.start(s, &chunk);
            for e in [InEdge::Rise, InEdge::Fall] {
                let id = format!(
                    "{}/{}/{}-{}/{}/slew={:.4e}/loads={:.4e}..{:.4e}",
                    u.corner.name,
                    cell.name,
                    g.spec.related_pin,
                    g.spec.output,
                    e.name(),
                    s,
                    chunk[0],
                    chunk[chunk.len() - 1]
                );
                let tmax = nldm::tmax(g.lighter_transition(s, e, chunk[0]));
                let job = nldm::arc_job(id, cell, &g.spec, e, s, &chunk, tmax, &u.corner, &lv)?;
                let cost = nldm::JOB_SECONDS_PER_DEVICE * self.devices[u.cell] as f64;
                self.dest.push(Dest::Arc { unit: ui, arc: ai, e, slew: s, loads: chunk.clone() });
                jobs.push((PoolJob { circuit: arc_c.clone(), job, cost }, (self.dest.len() - 1) as u64));
            }
        }
        Ok(jobs)
    }

    /// The Liberty figures of each (cell, corner), or why it is left out; failed jobs go to `failed`.
    pub fn finish(&self, run: &RunInfo, failed: &mut Vec<String>) -> Result<Vec<(usize, Corner, Written)>, String> {
        let mut out = vec![];
        for u in &self.units {
            let cell = self.cells[u.cell];
            let mut failures = u.failures.clone();
            for g in u.arcs.iter().filter(|g| !g.done && u.failures.is_empty()) {
                failures.push(format!("{} at {}: arc {}-{} ended with its grid unfinished", cell.name, u.corner.name, g.spec.related_pin, g.spec.output));
            }
            if !failures.is_empty() {
                failed.extend(failures.iter().cloned());
                let reason = format!("{} failed jobs; first: {}", failures.len(), failures[0].lines().next().unwrap_or(""));
                out.push((u.cell, u.corner.clone(), Written::LeftOut(LeftOut { cell: cell.name.clone(), reason })));
                continue;
            }
            let misses: Vec<String> = u
                .arcs
                .iter()
                .filter(|g| !g.bp.passed)
                .map(|g| {
                    format!(
                        "{}-{} {} misses between points by {:.2} times the bound at slew {:.4} ns, load {:.5} pF: table {:.2} ps, ngspice {:.2} ps",
                        g.spec.related_pin,
                        g.spec.output,
                        g.bp.worst_table,
                        g.bp.worst_ratio,
                        g.bp.worst_slew * 1e9,
                        g.bp.worst_load * 1e12,
                        g.bp.worst_interp * 1e12,
                        g.bp.worst_sim * 1e12
                    )
                })
                .collect();
            if !misses.is_empty() {
                out.push((u.cell, u.corner.clone(), Written::LeftOut(LeftOut { cell: cell.name.clone(), reason: misses.join("; ") })));
                continue;
            }
            out.push((u.cell, u.corner.clone(), Written::Cell(Box::new(cell_char(cell, u, run)?))));
        }
        Ok(out)
    }

    /// The least output transition that the measured tables of `pin`'s arcs give at (slew, load),
    /// for another step's largest time step; none where a table is incomplete.
    pub fn transition(&self, ci: usize, corner: &str, pin: &str, e: InEdge, slew: f64, load: f64) -> Option<f64> {
        let u = self.units.iter().find(|u| u.cell == ci && u.corner.name == corner)?;
        let mut least: Option<f64> = None;
        for g in u.arcs.iter().filter(|g| g.spec.related_pin == pin) {
            let t = g.table(e, true).ok()?.lookup_checked(slew, load).ok()?;
            least = Some(least.map_or(t, |x: f64| x.min(t)));
        }
        least
    }

    pub fn rounds(&self) -> u32 {
        self.units.iter().flat_map(|u| u.arcs.iter().map(|g| g.round)).max().unwrap_or(0)
    }
}

impl Step for NldmStep<'_> {
    fn name(&self) -> &'static str {
        "nldm"
    }

    fn circuits(&self) -> usize {
        self.circuits.len()
    }

    /// The lightest loads of every arc and slew, and the pin capacitances at every point of their
    /// spread, the written point among them
    fn first_jobs(&mut self) -> Result<Vec<Tagged>, String> {
        let mut batch = vec![];
        for ui in 0..self.units.len() {
            for ai in 0..self.units[ui].arcs.len() {
                batch.extend(self.arc_jobs(ui, ai)?);
            }
            let u = &self.units[ui];
            let cell = self.cells[u.cell];
            let lv = Levels { vdd: u.corner.vdd, h: self.header };
            let pc = &self.circuits[&(cell.name.clone(), u.corner.process.clone(), "pincap")];
            // The written point is the grid's middle slew and load, so it is one of the spread's
            let points: Vec<nldm::Pt> = u.spread_slews.iter().flat_map(|&s| u.spread_loads.iter().map(move |&l| nldm::pt(s, l))).collect();
            for pin in cell.inputs() {
                let spec = self.arc_specs[u.cell].iter().find(|a| a.related_pin == pin).ok_or_else(|| format!("{}: input {pin} has no arc", cell.name))?;
                for &(sb, lb) in &points {
                    let (slew, load) = (f64::from_bits(sb), f64::from_bits(lb));
                    for e in [InEdge::Rise, InEdge::Fall] {
                        let id = format!("{}/{}/{pin}/pincap/{}/slew={slew:.4e}/load={load:.4e}", u.corner.name, cell.name, e.name());
                        let job = nldm::pincap_job(id, cell, pin, &spec.side_state, e, slew, load, &u.corner, &lv, &self.arc_specs[u.cell])?;
                        let cost = nldm::JOB_SECONDS_PER_DEVICE * self.devices[u.cell] as f64 / COPIES as f64;
                        self.dest.push(Dest::Pin { unit: ui, pin: pin.to_string(), e, slew, load });
                        batch.push((PoolJob { circuit: pc.clone(), job, cost }, (self.dest.len() - 1) as u64));
                    }
                }
            }
        }
        Ok(batch)
    }

    fn outcome(&mut self, tag: u64, out: &Outcome) -> Vec<Tagged> {
        let i = tag as usize;
        let ui = match &self.dest[i] {
            Dest::Arc { unit, .. } | Dest::Pin { unit, .. } => *unit,
        };
        let slew_derate = self.header.slew_derate_from_library;
        match out {
            Outcome::Failed(_) => self.units[ui].failures.push(failure_text(out).unwrap_or_default()),
            Outcome::Ok { result, key, .. } => {
                self.units[ui].keys.push(key.clone());
                match &self.dest[i] {
                    Dest::Arc { unit, arc, e, slew, loads } => {
                        self.points_measured += loads.len() as u64;
                        for (k, l) in loads.iter().enumerate() {
                            let dl = result.values.get(&format!("delay_{}", k + 1));
                            let sl = result.values.get(&format!("slew_{}", k + 1));
                            match (dl, sl) {
                                (Some(&dl), Some(&sl)) => self.units[*unit].arcs[*arc].record(*slew, *l, *e, dl, sl / slew_derate),
                                _ => self.units[*unit].failures.push(format!("{}: a measurement is missing from its result", result.id)),
                            }
                        }
                    }
                    Dest::Pin { unit, pin, e, slew, load } => {
                        let lv = Levels { vdd: self.units[*unit].corner.vdd, h: self.header };
                        match nldm::pin_caps(&result.values, *e, &lv) {
                            Ok(c) => {
                                let (unit, pin, key) = (*unit, pin.clone(), (nldm::pt(*slew, *load), *e));
                                self.units[unit].pins.entry(pin).or_default().insert(key, c);
                            }
                            Err(err) => self.units[*unit].failures.push(format!("{}: {err}", result.id)),
                        }
                    }
                }
            }
        }

        // A failed unit runs nothing more; an arc with its grid complete runs its check
        let Dest::Arc { arc: ai, .. } = self.dest[i] else { return vec![] };
        if !self.units[ui].failures.is_empty() {
            return vec![];
        }
        // A check that adds only points already measured leaves the grid idle: check it again
        loop {
            let limits = self.limits.clone();
            let g = &mut self.units[ui].arcs[ai];
            if g.done {
                return vec![];
            }
            if g.idle() {
                let round = g.round;
                g.round += 1;
                if let Err(e) = g.check(&limits, round) {
                    let msg = format!("between-points check of {}-{}: {e}", g.spec.related_pin, g.spec.output);
                    self.units[ui].failures.push(msg);
                    return vec![];
                }
                if g.done {
                    return vec![];
                }
            }
            match self.arc_jobs(ui, ai) {
                Ok(jobs) if jobs.is_empty() && self.units[ui].arcs[ai].idle() => continue,
                Ok(jobs) => return jobs,
                Err(e) => {
                    self.units[ui].failures.push(e);
                    return vec![];
                }
            }
        }
    }
}

fn cell_char(cell: &Cell, u: &Unit, run: &RunInfo) -> Result<CellChar, String> {
    let mut pins = BTreeMap::new();
    for p in cell.inputs() {
        let m = u.pins.get(p).ok_or_else(|| format!("{}: no pin capacitance of {p}", cell.name))?;
        let at = nldm::pt(u.pin_at.0, u.pin_at.1);
        let r = m.get(&(at, InEdge::Rise)).ok_or_else(|| format!("{}: no rise capacitance of {p}", cell.name))?.0;
        let f = m.get(&(at, InEdge::Fall)).ok_or_else(|| format!("{}: no fall capacitance of {p}", cell.name))?.0;
        let spread = nldm::pin_spread(&u.spread_slews, &u.spread_loads, m).map_err(|e| format!("{}: pin {p}: {e}", cell.name))?;
        pins.insert(p.to_string(), PinCap { rise_capacitance: r, fall_capacitance: f, slew: u.pin_at.0, load: u.pin_at.1, spread: Some(spread) });
    }
    let mut arcs = vec![];
    for g in &u.arcs {
        let mut t: BTreeMap<&str, Vec<Vec<f64>>> = BTreeMap::new();
        for e in [InEdge::Rise, InEdge::Fall] {
            let (d, s) = nldm::table_names(&g.spec, e);
            t.insert(d, g.table(e, false)?.values);
            t.insert(s, g.table(e, true)?.values);
        }
        let take = |n: &str| t.get(n).cloned().ok_or_else(|| format!("{}: arc {}-{} has no {n}", cell.name, g.spec.related_pin, g.spec.output));
        arcs.push(ArcTables {
            related_pin: g.spec.related_pin.clone(),
            output: g.spec.output.clone(),
            timing_sense: g.spec.sense.liberty_name().to_string(),
            side_state: g.spec.side_state.clone(),
            index_1: g.slews.clone(),
            index_2: g.loads.clone(),
            cell_rise: take("cell_rise")?,
            cell_fall: take("cell_fall")?,
            rise_transition: take("rise_transition")?,
            fall_transition: take("fall_transition")?,
            between_points: g.bp.clone(),
            timing_type: g.spec.timing_type.liberty_name().to_string(),
            related_output_pin: None,
            index_3: vec![],
        });
    }
    let mut keys = u.keys.clone();
    keys.sort();
    keys.dedup();
    Ok(CellChar {
        cell: cell.name.clone(),
        corner: u.corner.name.clone(),
        process: u.corner.process.clone(),
        vdd: u.corner.vdd,
        temp: u.corner.temp,
        run: run.clone(),
        pins,
        arcs,
        cache_keys: keys,
        csm: None,
        gate: None,
        pulse_widths: vec![],
        arcs_left_out: vec![],
    })
}
