//! Playback of each written model against its transistor netlist on unseen slew and load points,
//! both cells side by side in decks/playback.sp.

use super::{failure_text, Checked, Ctx, Step, Tagged};
use crate::cells::{self, Cell};
use crate::corners::{Corner, Limits};
use crate::kit::{self, KitHeader};
use crate::ngspice::pool::{Circuit, Outcome, PoolJob};
use crate::nldm::{self, InEdge, Levels};
use crate::playback::{self, Point, Summary};
use std::collections::BTreeMap;
use std::path::Path;

struct Unit {
    cell: usize,
    corner: Corner,
    points: Vec<Point>,
    /// Largest time step of each point's job
    tmax: Vec<f64>,
    circuit: Circuit,
    results: BTreeMap<String, BTreeMap<String, f64>>,
    keys: Vec<String>,
    failures: Vec<String>,
}

pub struct PlaybackStep<'a> {
    cells: &'a [&'a Cell],
    header: &'a KitHeader,
    limits: Limits,
    units: Vec<Unit>,
    dest: Vec<(usize, usize)>,
}

impl<'a> PlaybackStep<'a> {
    /// `written` holds the (cell index, corner) pairs whose model is in build/csm; `transition`
    /// gives the NLDM tables' least output transition of (cell, corner, input, edge, slew, load),
    /// from which each job takes its largest step as an arc job does.
    pub fn new(ctx: &Ctx<'a>, csm_root: &Path, written: &[(usize, Corner)], transition: &dyn Fn(usize, &str, &str, InEdge, f64, f64) -> Option<f64>) -> Result<PlaybackStep<'a>, String> {
        let su = ctx.setup;
        let mut units = vec![];
        for (ci, corner) in written {
            let cell = ctx.cells[*ci];
            let arcs = cells::arcs(cell)?;
            let (g1, g2) = kit::read_grid(&su.kit_text, &cell.grid).map_err(|e| format!("{}: grid {}: {e}", cell.name, cell.grid))?;
            let slews: Vec<f64> = g1.iter().map(|x| x * su.tu).collect();
            let loads: Vec<f64> = g2.iter().map(|x| x * su.cu).collect();
            let points = playback::points(cell, &arcs, (slews[0], slews[slews.len() - 1]), (loads[0], loads[loads.len() - 1]), &slews, &loads)?;
            let model = csm_root.join(&corner.name).join(format!("{}.sp", cell.name));
            let circuit = playback::circuit(ctx.root, &su.models, cell, corner, &su.header, &model, Some(csm_root))?;
            let tmax = points
                .iter()
                .map(|p| {
                    let (pins, e) = playback::moved_inputs(cell, p);
                    let least = pins.iter().filter_map(|pin| transition(*ci, &corner.name, pin, e, p.slew, p.load)).fold(None, |m: Option<f64>, t| Some(m.map_or(t, |x| x.min(t))));
                    nldm::tmax(least)
                })
                .collect();
            units.push(Unit { cell: *ci, corner: corner.clone(), points, tmax, circuit, results: BTreeMap::new(), keys: vec![], failures: vec![] });
        }
        Ok(PlaybackStep { cells: ctx.cells, header: &su.header, limits: su.limits.limits.clone(), units, dest: vec![] })
    }

    /// Each unit's summary over its unseen points, or why there is none
    pub fn results(&self) -> Vec<Checked<Summary>> {
        self.units
            .iter()
            .map(|u| {
                let r = match u.failures.first() {
                    Some(f) => Err(f.clone()),
                    None => playback::summarise(&self.cells[u.cell].name, &u.corner.name, &u.points, &u.results, self.header.slew_derate_from_library, &self.limits),
                };
                Checked { cell: u.cell, corner: u.corner.clone(), points: u.points.len(), keys: u.keys.clone(), result: r }
            })
            .collect()
    }
}

impl Step for PlaybackStep<'_> {
    fn name(&self) -> &'static str {
        "playback"
    }

    fn circuits(&self) -> usize {
        self.units.len()
    }

    fn first_jobs(&mut self) -> Result<Vec<Tagged>, String> {
        let mut jobs = vec![];
        for ui in 0..self.units.len() {
            let u = &self.units[ui];
            let cell = self.cells[u.cell];
            let lv = Levels { vdd: u.corner.vdd, h: self.header };
            for (k, p) in u.points.iter().enumerate() {
                let job = playback::job(&u.corner, cell, p, &lv, u.tmax[k])?;
                self.dest.push((ui, k));
                jobs.push((PoolJob { circuit: u.circuit.clone(), job, cost: 0.5 }, (self.dest.len() - 1) as u64));
            }
        }
        Ok(jobs)
    }

    fn outcome(&mut self, tag: u64, out: &Outcome) -> Vec<Tagged> {
        let (ui, _) = self.dest[tag as usize];
        match out {
            Outcome::Failed(_) => self.units[ui].failures.push(failure_text(out).unwrap_or_default()),
            Outcome::Ok { result, key, .. } => {
                self.units[ui].keys.push(key.clone());
                self.units[ui].results.insert(result.id.clone(), result.values.clone());
            }
        }
        vec![]
    }
}
