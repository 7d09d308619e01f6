//! NLDM tables and pin capacitances. Jobs run lightest loads first: an arc's heavier loads follow
//! as results come in, so that their largest step can follow the transitions already measured, and
//! an arc whose grid is complete runs its between-points check, which may add points.

use super::{failure_text, Ctx, Step, Tagged};
use crate::cells::{self, ArcSpec, Cell};
use crate::charfile::{ArcLeftOut, ArcTables, CellChar, LeftOut, PinCap, PulseSearchWidth, PulseWidth, RunInfo};
use crate::corners::{Corner, Limits};
use crate::kit::{self, KitHeader};
use crate::lef;
use crate::ngspice::pool::{Circuit, Outcome, PoolJob};
use crate::nldm::{self, pulse_sets, ArcGrid, InEdge, Levels, PinPoint, PinPoints, PulseLoad, PulseLoads, PulseLoadsStep, PulseRun, COPIES, PULSE_SHORT_SHARE};
use std::collections::BTreeMap;

/// One (cell, corner) through the run
pub struct Unit {
    pub cell: usize,
    pub corner: Corner,
    pub arcs: Vec<ArcGrid>,
    pins: BTreeMap<String, PinPoints>,
    /// The slew of the written pin capacitance, and the slews and loads of its spread
    pin_slew: f64,
    spread_slews: Vec<f64>,
    spread_loads: Vec<f64>,
    /// A latch input's min_pulse_width searches, at the grid's slowest and fastest slews
    pulses: BTreeMap<(String, PulseSlew), Pulse>,
    keys: Vec<String>,
    pub failures: Vec<String>,
    /// Measured figures that leave the cell out
    misses: Vec<String>,
}

/// One latch input's search, with the result once it has run
struct Pulse {
    search: PulseLoads,
    result: Option<PulseWidth>,
}

/// The end of the grid's slews a min_pulse_width search runs at. STA applies the width at every
/// transition, and the slowest edge is not always the worst: behind the buffered NOR latch's
/// inverters a fast edge needs the wider pulse under a heavy load.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum PulseSlew {
    Slowest,
    Fastest,
}

enum Dest {
    Arc { unit: usize, arc: usize, e: InEdge, slew: f64, related: f64, loads: Vec<f64> },
    /// A pin's edge; `to_output` holds the first output crossing (s) and the figures of the run
    /// that measured it, for the second run's charge up to that crossing
    Pin { unit: usize, pin: String, e: InEdge, slew: f64, load: f64, to_output: Option<(f64, PinPoint)> },
    Pulse { unit: usize, pin: (String, PulseSlew), at: PulseLoad, run: PulseRun },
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
    /// The timed-path limit (%), against which a latch arc through both gates is held as OpenSTA
    /// looks it up
    path_limit_pct: Option<f64>,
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
            path_limit_pct: None,
        };
        if ctx.cells.iter().any(|c| c.latch.is_some()) {
            let row = crate::corners::spec_row(ctx.root, "timed_path_error_pct")?;
            s.path_limit_pct = Some(row.max.ok_or("[[spec]] timed_path_error_pct has no max")?);
        }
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
                // A latch's other output carries the arc's own load, or for an arc through both
                // gates the third axis, from 0 to the grid's largest load.
                let grid = |sp: &ArcSpec| match &sp.latch {
                    Some(l) if l.related_output.is_some() => ArcGrid::with_related(sp.clone(), slews.clone(), loads.clone(), vec![0.0, loads[loads.len() - 1]], true),
                    _ => ArcGrid::new(sp.clone(), slews.clone(), loads.clone()),
                };
                let pulses = if cell.latch.is_some() {
                    let ends = [(PulseSlew::Slowest, slews[slews.len() - 1]), (PulseSlew::Fastest, slews[0])];
                    cell.inputs()
                        .iter()
                        .flat_map(|p| ends.map(|(end, slew)| ((p.to_string(), end), Pulse { search: PulseLoads::new(slew, loads[0], loads[loads.len() - 1]), result: None })))
                        .collect()
                } else {
                    BTreeMap::new()
                };
                s.units.push(Unit {
                    cell: ci,
                    corner: c.clone(),
                    arcs: specs.iter().map(grid).collect(),
                    pulses,
                    misses: vec![],
                    pins: BTreeMap::new(),
                    // A net whose load is mostly receiver pins, where their figure counts, has a
                    // slow edge, and a receiver's Miller charge grows with its input's slew.
                    pin_slew: slews[slews.len() - 1],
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
        for (s, r, chunk) in g.next_chunks() {
            g.start(s, r, &chunk);
            for e in g.edges.clone() {
                let related = if g.three_axis { format!("/related={r:.4e}") } else { String::new() };
                let id = format!(
                    "{}/{}/{}-{}/{}/slew={:.4e}{related}/loads={:.4e}..{:.4e}",
                    u.corner.name,
                    cell.name,
                    g.spec.related_pin,
                    g.spec.output,
                    e.name(),
                    s,
                    chunk[0],
                    chunk[chunk.len() - 1]
                );
                let tmax = nldm::tmax(g.lighter_transition(s, r, e, chunk[0]));
                let job = nldm::arc_job(id, cell, &g.spec, e, s, &chunk, if g.three_axis { Some(r) } else { None }, tmax, &u.corner, &lv)?;
                let cost = nldm::JOB_SECONDS_PER_DEVICE * self.devices[u.cell] as f64;
                self.dest.push(Dest::Arc { unit: ui, arc: ai, e, slew: s, related: r, loads: chunk.clone() });
                jobs.push((PoolJob { circuit: arc_c.clone(), job, cost }, (self.dest.len() - 1) as u64));
            }
        }
        Ok(jobs)
    }

    fn pulse_job(&mut self, ui: usize, key: &(String, PulseSlew), at: PulseLoad, run: PulseRun) -> Result<Tagged, String> {
        let u = &self.units[ui];
        let cell = self.cells[u.cell];
        let pin = key.0.as_str();
        let p = u.pulses[key].search.search(at);
        let lv = Levels { vdd: u.corner.vdd, h: self.header };
        let what = match run {
            PulseRun::Held => "held".to_string(),
            PulseRun::Width { width, .. } => format!("width={:.4}ps", width * 1e12),
            PulseRun::Settle { width, .. } => format!("settle/width={:.4}ps", width * 1e12),
        };
        let id = format!("{}/{}/{pin}/pulse/{what}/slew={:.4e}/load={:.4e}", u.corner.name, cell.name, p.slew, p.load);
        let job = nldm::pulse_job(id, cell, pin, run, p.slew, p.load, &u.corner, &lv, &self.arc_specs[u.cell])?;
        let pc = &self.circuits[&(cell.name.clone(), u.corner.process.clone(), "pincap")];
        let cost = nldm::JOB_SECONDS_PER_DEVICE * self.devices[u.cell] as f64 / COPIES as f64;
        self.dest.push(Dest::Pulse { unit: ui, pin: key.clone(), at, run });
        Ok((PoolJob { circuit: pc.clone(), job, cost }, (self.dest.len() - 1) as u64))
    }

    /// The next pulse jobs of a search after one outcome
    fn pulse_next(&mut self, ui: usize, key: &(String, PulseSlew), at: PulseLoad, run: PulseRun, values: &BTreeMap<String, f64>) -> Result<Vec<(PulseLoad, PulseRun)>, String> {
        let cell = self.cells[self.units[ui].cell];
        let vdd = self.units[ui].corner.vdd;
        let pin = key.0.as_str();
        let slew = self.units[ui].pulses[key].search.largest.slew;
        let end = nldm::edge_params(self.header, slew)?.1;
        let spec = self.arc_specs[self.units[ui].cell].iter().find(|a| a.related_pin == pin).ok_or("no arc")?;
        let reference = nldm::pulse_reference(cell, self.header, slew, nldm::arc_edges(spec)[0])?;
        let last = *values.get("last").ok_or("no last value in its result")?;
        let reached = values.get("reach").map(|t| t - reference);
        let before = reference - nldm::edge_start(cell);
        let p = self.units[ui].pulses.get_mut(key).unwrap();
        match p.search.next(at, run, reached, last / vdd, before, end)? {
            PulseLoadsStep::Run(next) => Ok(next),
            PulseLoadsStep::Done { at, .. } => {
                let (l, f) = (&p.search.largest, &p.search.first);
                let chosen = p.search.search(at);
                let (width, short) = (chosen.width.ok_or("no width")?, chosen.short_width.ok_or("no short pulse")?);
                let result = PulseWidth {
                    related_pin: pin.to_string(),
                    related_output_pin: nldm::pulse_output(cell, pin)?,
                    high: cell.latch.as_ref().unwrap().asserted(pin).unwrap(),
                    width,
                    slew: chosen.slew,
                    load: chosen.load,
                    t_pn: chosen.t_pn.ok_or("no t_pn")?,
                    bisection_steps: chosen.steps,
                    short_width: short,
                    short_end_share: last / vdd,
                    largest_load: l.load,
                    largest_t_pn: l.t_pn.ok_or("no t_pn at the largest load")?,
                    largest_width: l.width.ok_or("no width at the largest load")?,
                    first_load: f.load,
                    first_t_pn: f.t_pn.ok_or("no t_pn at the first load")?,
                    first_reach: p.search.trial.ok_or("the largest load's width was not tried at the first load")?,
                    searches: vec![],
                };
                p.result = Some(result);
                Ok(vec![])
            }
        }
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
            for ((pin, end), p) in u.pulses.iter().filter(|(_, p)| p.result.is_none() && u.failures.is_empty() && u.misses.is_empty()) {
                let steps = (p.search.largest.steps, p.search.first.steps);
                failures.push(format!("{} at {}: the min_pulse_width search of {pin} at the {end:?} slew ended unfinished after {} steps at the largest load and {} at the first", cell.name, u.corner.name, steps.0, steps.1));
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
                .filter(|g| !g.bp.passed && g.left_out.is_none())
                .map(|g| {
                    format!(
                        "{}-{} {} misses between points by {:.2} times the bound at slew {:.4} ns, load {:.5} pF{}: table {:.2} ps, ngspice {:.2} ps",
                        g.spec.related_pin,
                        g.spec.output,
                        g.bp.worst_table,
                        g.bp.worst_ratio,
                        g.bp.worst_slew * 1e9,
                        g.bp.worst_load * 1e12,
                        if g.three_axis { format!(" and {:.5} pF on the other output (index_3 {:?} pF)", g.bp.worst_related_load * 1e12, g.related.iter().map(|r| r * 1e12).collect::<Vec<_>>()) } else { String::new() },
                        g.bp.worst_interp * 1e12,
                        g.bp.worst_sim * 1e12
                    )
                })
                .collect();
            let mut misses: Vec<String> = misses.into_iter().chain(u.misses.iter().cloned()).collect();
            // A search left unfinished by a miss leaves the cell out already
            if failures.is_empty() && u.pulses.values().all(|p| p.result.is_some()) {
                for p in widest(&u.pulses)? {
                    if pulse_sets(p.short_end_share)? {
                        misses.push(format!("min_pulse_width of {}: a pulse of {:.1} ps, {PULSE_SHORT_SHARE} times {:.0} ps, still sets the latch with {:.2} fF on both outputs", p.related_pin, p.short_width * 1e12, p.width * 1e12, p.load * 1e15));
                    }
                }
            }
            if !misses.is_empty() {
                out.push((u.cell, u.corner.clone(), Written::LeftOut(LeftOut { cell: cell.name.clone(), reason: misses.join("; ") })));
                continue;
            }
            out.push((u.cell, u.corner.clone(), Written::Cell(Box::new(cell_char(cell, u, run, self.path_limit_pct)?))));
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
    /// spread, whose slowest slew gives the written figure
    fn first_jobs(&mut self) -> Result<Vec<Tagged>, String> {
        let mut batch = vec![];
        for ui in 0..self.units.len() {
            for ai in 0..self.units[ui].arcs.len() {
                batch.extend(self.arc_jobs(ui, ai)?);
            }
            let pulse_keys: Vec<(String, PulseSlew)> = self.units[ui].pulses.keys().cloned().collect();
            for key in pulse_keys {
                for (at, run) in self.units[ui].pulses[&key].search.start() {
                    batch.push(self.pulse_job(ui, &key, at, run)?);
                }
            }
            let u = &self.units[ui];
            let cell = self.cells[u.cell];
            // The written figure is taken from the spread at its slowest slew
            let points: Vec<nldm::Pt> = u.spread_slews.iter().flat_map(|&s| u.spread_loads.iter().map(move |&l| nldm::pt(s, l))).collect();
            for pin in cell.inputs() {
                for &(sb, lb) in &points {
                    let (slew, load) = (f64::from_bits(sb), f64::from_bits(lb));
                    for e in [InEdge::Rise, InEdge::Fall] {
                        batch.push(self.pin_job(ui, pin, e, slew, load, None)?);
                    }
                }
            }
        }
        Ok(batch)
    }

    fn outcome(&mut self, tag: u64, out: &Outcome) -> Vec<Tagged> {
        let i = tag as usize;
        let ui = match &self.dest[i] {
            Dest::Arc { unit, .. } | Dest::Pin { unit, .. } | Dest::Pulse { unit, .. } => *unit,
        };
        let slew_derate = self.header.slew_derate_from_library;
        match out {
            Outcome::Failed(_) => self.units[ui].failures.push(failure_text(out).unwrap_or_default()),
            Outcome::Ok { result, key, .. } => {
                self.units[ui].keys.push(key.clone());
                match &self.dest[i] {
                    Dest::Pulse { unit, pin, at, run } => {
                        let (unit, pin, at, run) = (*unit, pin.clone(), *at, *run);
                        if !self.units[unit].failures.is_empty() {
                            return vec![];
                        }
                        let next = self.pulse_next(unit, &pin, at, run, &result.values).and_then(|n| n.into_iter().map(|(at, r)| self.pulse_job(unit, &pin, at, r)).collect::<Result<Vec<_>, _>>());
                        return match next {
                            Ok(jobs) => jobs,
                            Err(e) => {
                                self.units[unit].failures.push(format!("{}: {e}", result.id));
                                vec![]
                            }
                        };
                    }
                    Dest::Arc { unit, arc, e, slew, related, loads } => {
                        self.points_measured += loads.len() as u64;
                        for (k, l) in loads.iter().enumerate() {
                            let dl = result.values.get(&format!("delay_{}", k + 1));
                            let sl = result.values.get(&format!("slew_{}", k + 1));
                            match (dl, sl) {
                                (Some(&dl), Some(&sl)) => self.units[*unit].arcs[*arc].record(*slew, *l, *related, *e, dl, sl / slew_derate),
                                _ => self.units[*unit].failures.push(format!("{}: a measurement is missing from its result", result.id)),
                            }
                        }
                    }
                    Dest::Pin { unit, pin, e, slew, load, to_output } => {
                        let (unit, pin, e, slew, load, to_output) = (*unit, pin.clone(), *e, *slew, *load, *to_output);
                        let next = match self.pin_outcome(unit, &pin, e, slew, to_output, &result.values) {
                            Ok(PinNext::Written(c)) => {
                                self.units[unit].pins.entry(pin).or_default().insert((nldm::pt(slew, load), e), c);
                                Ok(None)
                            }
                            // The first run of an edge that moves an output: the charge up to its crossing next
                            Ok(PinNext::ToOutput(t_out, first)) => self.pin_job(unit, &pin, e, slew, load, Some((t_out, first))).map(Some),
                            Err(err) => Err(err),
                        };
                        match next {
                            Ok(Some(job)) => return vec![job],
                            Ok(None) => {}
                            Err(err) => self.units[unit].failures.push(format!("{}: {err}", result.id)),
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
            if g.idle() && !g.screened {
                let screen = self.path_limit_pct.ok_or("no timed-path limit for a latch arc".to_string()).and_then(|limit| opensta_screen(g, limit));
                match screen {
                    Ok(Some(reason)) => {
                        g.left_out = Some(reason);
                        g.done = true;
                        return vec![];
                    }
                    Ok(None) => g.screened = true,
                    Err(e) => {
                        let msg = format!("OpenSTA's reading of {}-{}: {e}", g.spec.related_pin, g.spec.output);
                        self.units[ui].failures.push(msg);
                        return vec![];
                    }
                }
            } else if g.idle() {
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

impl NldmStep<'_> {
    /// A pin's edge at one point: its first run, or with `to_output` its run for the charge up to
    /// the first output crossing
    fn pin_job(&mut self, ui: usize, pin: &str, e: InEdge, slew: f64, load: f64, to_output: Option<(f64, PinPoint)>) -> Result<Tagged, String> {
        let u = &self.units[ui];
        let cell = self.cells[u.cell];
        let lv = Levels { vdd: u.corner.vdd, h: self.header };
        let pc = self.circuits[&(cell.name.clone(), u.corner.process.clone(), "pincap")].clone();
        let spec = self.arc_specs[u.cell].iter().find(|a| a.related_pin == pin).ok_or_else(|| format!("{}: input {pin} has no arc", cell.name))?;
        let id = format!("{}/{}/{pin}/pincap/{}/slew={slew:.4e}/load={load:.4e}", u.corner.name, cell.name, e.name());
        let first = nldm::pincap_job(id, cell, pin, &spec.side_state, e, slew, load, &u.corner, &lv, &self.arc_specs[u.cell])?;
        let job = match to_output {
            None => first,
            Some((t_out, _)) => nldm::pincap_charge_job(&first, t_out)?,
        };
        let cost = nldm::JOB_SECONDS_PER_DEVICE * self.devices[u.cell] as f64 / COPIES as f64;
        self.dest.push(Dest::Pin { unit: ui, pin: pin.to_string(), e, slew, load, to_output });
        Ok((PoolJob { circuit: pc, job, cost }, (self.dest.len() - 1) as u64))
    }

    /// What a pin run gives: the point's figures, or, from the first run of an edge that moves an
    /// output, the first crossing (s) for the second run. On an edge that moves no output the
    /// figure up to the first crossing is the one up to the input threshold.
    fn pin_outcome(&self, ui: usize, pin: &str, e: InEdge, slew: f64, to_output: Option<(f64, PinPoint)>, values: &BTreeMap<String, f64>) -> Result<PinNext, String> {
        let u = &self.units[ui];
        let lv = Levels { vdd: u.corner.vdd, h: self.header };
        if let Some((t_out, first)) = to_output {
            let q = values.get("charge_output").copied().ok_or("no charge_output in its result")?;
            let start = nldm::edge_start(self.cells[u.cell]);
            return Ok(PinNext::Written(PinPoint { to_output: nldm::pin_cap_to_output(q, e, &lv, slew, t_out - start)?, ..first }));
        }
        let specs = &self.arc_specs[u.cell];
        let spec = specs.iter().find(|a| a.related_pin == pin).ok_or_else(|| format!("input {pin} has no arc"))?;
        let (to_threshold, over_swing) = nldm::pin_caps(values, e, &lv)?;
        let first = PinPoint { to_threshold, to_output: to_threshold, over_swing };
        match nldm::first_output_crossing(values, &nldm::moved_outputs(pin, &spec.side_state, e, specs))? {
            Some(t_out) => Ok(PinNext::ToOutput(t_out, first)),
            None => Ok(PinNext::Written(first)),
        }
    }
}

/// What a pin-capacitance run leaves to do
enum PinNext {
    /// The point's figures
    Written(PinPoint),
    /// The first output crossing (s) and the first run's figures, for the second run
    ToOutput(f64, PinPoint),
}

fn cell_char(cell: &Cell, u: &Unit, run: &RunInfo, path_limit_pct: Option<f64>) -> Result<CellChar, String> {
    let mut pins = BTreeMap::new();
    for p in cell.inputs() {
        let m = u.pins.get(p).ok_or_else(|| format!("{}: no pin capacitance of {p}", cell.name))?;
        let spread = nldm::pin_spread(&u.spread_slews, &u.spread_loads, m).map_err(|e| format!("{}: pin {p}: {e}", cell.name))?;
        let r = nldm::written_pin_cap(&spread, u.pin_slew, InEdge::Rise).map_err(|e| format!("{}: pin {p}: {e}", cell.name))?;
        let f = nldm::written_pin_cap(&spread, u.pin_slew, InEdge::Fall).map_err(|e| format!("{}: pin {p}: {e}", cell.name))?;
        pins.insert(p.to_string(), PinCap { rise_capacitance: r, fall_capacitance: f, slew: u.pin_slew, spread: Some(spread) });
    }
    let mut arcs = vec![];
    let mut arcs_left_out = vec![];
    for g in &u.arcs {
        if let Some(reason) = &g.left_out {
            arcs_left_out.push(ArcLeftOut { related_pin: g.spec.related_pin.clone(), output: g.spec.output.clone(), reason: reason.clone() });
            continue;
        }
        let mut t: BTreeMap<&str, Vec<Vec<f64>>> = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"].into_iter().map(|n| (n, vec![])).collect();
        for &e in &g.edges {
            let (d, s) = nldm::table_names(&g.spec, e);
            if g.three_axis {
                let rows = |t3: crate::table::Table3| t3.values.into_iter().flatten().collect::<Vec<Vec<f64>>>();
                t.insert(d, rows(g.table3(e, false)?));
                t.insert(s, rows(g.table3(e, true)?));
            } else {
                t.insert(d, g.table(e, false)?.values);
                t.insert(s, g.table(e, true)?.values);
            }
        }
        if g.three_axis {
            let limit = path_limit_pct.ok_or("no timed-path limit for a latch arc")?;
            if let Some(reason) = opensta_miss(g, limit)? {
                arcs_left_out.push(ArcLeftOut { related_pin: g.spec.related_pin.clone(), output: g.spec.output.clone(), reason });
                continue;
            }
        }
        arcs.push(ArcTables {
            related_pin: g.spec.related_pin.clone(),
            output: g.spec.output.clone(),
            timing_sense: g.spec.sense.liberty_name().to_string(),
            side_state: g.spec.side_state.clone(),
            index_1: g.slews.clone(),
            index_2: g.loads.clone(),
            cell_rise: t.remove("cell_rise").unwrap(),
            cell_fall: t.remove("cell_fall").unwrap(),
            rise_transition: t.remove("rise_transition").unwrap(),
            fall_transition: t.remove("fall_transition").unwrap(),
            between_points: g.bp.clone(),
            timing_type: g.spec.timing_type.liberty_name().to_string(),
            related_output_pin: g.spec.latch.as_ref().and_then(|l| l.related_output.clone()),
            index_3: if g.three_axis { g.related.clone() } else { vec![] },
        });
    }
    let pulse_widths = widest(&u.pulses).map_err(|e| format!("{}: {e}", cell.name))?;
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
        pulse_widths,
        arcs_left_out,
        latch: None,
        model_latch: None,
    })
}

/// Each input's width from its searches at both ends of the slews: the widest, with every search's
/// slew and width beside it. It is written at the slowest slew, as the one point of a table that
/// STA applies at every transition, since signoff holds the written width to the cell's own at
/// that point and a width that a fast edge needs at max_capacitance lies far over it there.
fn widest(pulses: &BTreeMap<(String, PulseSlew), Pulse>) -> Result<Vec<PulseWidth>, String> {
    let mut out: Vec<PulseWidth> = vec![];
    for ((pin, end), p) in pulses {
        let r = p.result.clone().ok_or_else(|| format!("no min_pulse_width of {pin} at the {end:?} slew"))?;
        let search = PulseSearchWidth { slew: r.slew, load: r.load, t_pn: r.t_pn, width: r.width };
        match out.iter_mut().find(|w| w.related_pin == *pin) {
            Some(w) => {
                let mut searches = std::mem::take(&mut w.searches);
                searches.push(search);
                if r.width > w.width {
                    *w = r;
                }
                w.searches = searches;
            }
            None => out.push(PulseWidth { searches: vec![search], ..r }),
        }
    }
    for w in out.iter_mut() {
        w.slew = w.searches.iter().map(|x| x.slew).fold(w.slew, f64::max);
    }
    Ok(out)
}

/// The screen of a three-axis arc before its grid: its fastest slew and lightest load at zero and
/// at the largest related load. Where OpenSTA's reading at zero misses the timed-path limit there,
/// the arc is left out with that figure, and the rest of its grid is not run.
pub fn opensta_screen(g: &ArcGrid, limit_pct: f64) -> Result<Option<String>, String> {
    let (s, l) = (g.slews[0], g.loads[0]);
    let (r0, r1) = (g.related[0], g.related[g.related.len() - 1]);
    if r0 != 0.0 {
        return Err(format!("index_3 starts at {r0:e}, not 0"));
    }
    let other = g.spec.latch.as_ref().and_then(|l| l.related_output.clone()).unwrap_or_default();
    let mut worst: Option<(f64, String)> = None;
    for &e in &g.edges {
        let (d, t) = nldm::table_names(&g.spec, e);
        let p0 = g.points.get(&(s.to_bits(), l.to_bits(), r0.to_bits())).ok_or("no run at zero related load")?;
        let p1 = g.points.get(&(s.to_bits(), l.to_bits(), r1.to_bits())).ok_or("no run at the largest related load")?;
        for (name, a, b) in [(d, p0.delay.get(&e), p1.delay.get(&e)), (t, p0.slew.get(&e), p1.slew.get(&e))] {
            let (Some(&a), Some(&b)) = (a, b) else { return Err(format!("no {} run of {name}", e.name())) };
            let share = 100.0 * (b - a).abs() / b.abs();
            if worst.as_ref().map_or(true, |w| share > w.0) {
                let what = format!(
                    "{name} at slew {:.4} ns, load {:.5} pF: {:.2} ps with {:.5} pF on {other}, {:.2} ps at zero, {share:.1} % against the timed-path limit of {limit_pct} %",
                    s * 1e9,
                    l * 1e12,
                    b * 1e12,
                    r1 * 1e12,
                    a * 1e12
                );
                worst = Some((share, what));
            }
        }
    }
    let (share, what) = worst.ok_or("the arc has no edge")?;
    Ok(if share > limit_pct { Some(format!("OpenSTA times it at zero related load: {what}")) } else { None })
}

/// OpenSTA 3.1.0 looks a three-axis table up at zero related load whatever the other output
/// carries. Over the grid and every related load up to the largest characterised, the delay or
/// transition it then reads must stay within the timed-path limit of the table's value; the worst
/// miss, if any, is the arc's reason to be left out.
pub fn opensta_miss(g: &ArcGrid, limit_pct: f64) -> Result<Option<String>, String> {
    let mut worst: Option<(f64, String)> = None;
    for &e in &g.edges {
        for tr in [false, true] {
            let t = g.table3(e, tr)?;
            if t.index_3[0] != 0.0 {
                return Err(format!("arc {}-{}: index_3 starts at {:e}, not 0", g.spec.related_pin, g.spec.output, t.index_3[0]));
            }
            let (d, s) = nldm::table_names(&g.spec, e);
            for (i, row) in t.values.iter().enumerate() {
                for (j, v) in row.iter().enumerate() {
                    for k in 1..v.len() {
                        let share = 100.0 * (v[k] - v[0]).abs() / v[k].abs();
                        if worst.as_ref().map_or(true, |w| share > w.0) {
                            let what = format!(
                                "{} at slew {:.4} ns, load {:.5} pF and {:.5} pF on {}: {:.2} ps, {:.2} ps at zero, {share:.1} % against the timed-path limit of {limit_pct} %",
                                if tr { s } else { d },
                                t.index_1[i] * 1e9,
                                t.index_2[j] * 1e12,
                                t.index_3[k] * 1e12,
                                g.spec.latch.as_ref().and_then(|l| l.related_output.clone()).unwrap_or_default(),
                                v[k] * 1e12,
                                v[0] * 1e12
                            );
                            worst = Some((share, what));
                        }
                    }
                }
            }
        }
    }
    let (share, what) = worst.ok_or("the arc's table has one related load")?;
    Ok(if share > limit_pct { Some(format!("OpenSTA times it at zero related load: {what}")) } else { None })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn searched(pin: &str, slew: f64, width: f64) -> Pulse {
        let mut search = PulseLoads::new(slew, 1e-15, 1e-13);
        search.largest.width = Some(width);
        let result = PulseWidth {
            related_pin: pin.into(),
            related_output_pin: "Q".into(),
            high: true,
            width,
            slew,
            load: 1e-13,
            t_pn: 300e-12,
            bisection_steps: 10,
            short_width: 0.7 * width,
            short_end_share: 0.0,
            largest_load: 1e-13,
            largest_t_pn: 300e-12,
            largest_width: width,
            first_load: 1e-15,
            first_t_pn: 200e-12,
            first_reach: Some(250e-12),
            searches: vec![],
        };
        Pulse { search, result: Some(result) }
    }

    // The fast edge's width wider on S, the slow edge's on R
    #[test]
    fn the_widest_search_of_each_input_is_written() {
        let mut pulses = BTreeMap::new();
        pulses.insert(("S".to_string(), PulseSlew::Slowest), searched("S", 1.5e-9, 1586e-12));
        pulses.insert(("S".to_string(), PulseSlew::Fastest), searched("S", 1e-11, 1689e-12));
        pulses.insert(("R".to_string(), PulseSlew::Slowest), searched("R", 1.5e-9, 1610e-12));
        pulses.insert(("R".to_string(), PulseSlew::Fastest), searched("R", 1e-11, 1607e-12));
        let w = widest(&pulses).unwrap();
        let s = w.iter().find(|p| p.related_pin == "S").unwrap();
        assert_eq!((s.width, s.slew), (1689e-12, 1.5e-9));
        let r = w.iter().find(|p| p.related_pin == "R").unwrap();
        assert_eq!((r.width, r.slew), (1610e-12, 1.5e-9));
        for p in &w {
            let mut slews: Vec<f64> = p.searches.iter().map(|x| x.slew).collect();
            slews.sort_by(f64::total_cmp);
            assert_eq!(slews, [1e-11, 1.5e-9], "{p:?}");
        }
        pulses.get_mut(&("R".to_string(), PulseSlew::Fastest)).unwrap().result = None;
        assert!(widest(&pulses).unwrap_err().contains("R at the Fastest slew"));
    }

    fn s_to_q() -> ArcGrid {
        let lib = crate::cells::load_library(std::path::Path::new(env!("CARGO_MANIFEST_DIR"))).unwrap();
        let c = lib.cells.iter().find(|c| c.name == "fermata__srnor_1").unwrap();
        let spec = cells::arcs(c).unwrap().into_iter().find(|a| a.related_pin == "S" && a.output == "Q").unwrap();
        ArcGrid::with_related(spec, vec![1e-11, 1e-10], vec![1e-15, 1e-14], vec![0.0, 1e-13], true)
    }

    #[test]
    fn opensta_screen_holds_the_related_load_to_the_path_limit() {
        // 90 ps at zero against 100 ps at the largest related load is 10 %: a shade slower at zero
        // is inside the limit and a shade faster past it, whether the delay or the transition moves.
        for (zero, zero_slew, left_out) in [(90.001e-12, 50e-12, false), (89.99e-12, 50e-12, true), (95e-12, 44.99e-12, true), (95e-12, 45.001e-12, false)] {
            let mut g = s_to_q();
            g.record(1e-11, 1e-15, 0.0, InEdge::Rise, zero, zero_slew);
            g.record(1e-11, 1e-15, 1e-13, InEdge::Rise, 100e-12, 50e-12);
            let miss = opensta_screen(&g, 10.0).unwrap();
            assert_eq!(miss.is_some(), left_out, "{zero:e} {zero_slew:e}: {miss:?}");
            if let Some(m) = miss {
                assert!(m.contains(if zero_slew < 45e-12 { "rise_transition" } else { "cell_rise" }) && m.contains("on QN"), "{m}");
            }
        }
        let mut g = s_to_q();
        g.record(1e-11, 1e-15, 0.0, InEdge::Rise, 90e-12, 50e-12);
        assert!(opensta_screen(&g, 10.0).unwrap_err().contains("largest related load"));
        let mut g = s_to_q();
        g.related = vec![1e-15, 1e-13];
        assert!(opensta_screen(&g, 10.0).unwrap_err().contains("not 0"));
    }
}
