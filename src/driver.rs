//! The library's normalized_driver_waveform, measured: the output edge of an inv_1 twin at a
//! fan-out of four (one inv_4 input), driven by the kit's ramp at inv_1's middle grid transition at
//! tt_027C_1v80. Each edge is normalized by its own 20 to 80 % transition and centred on its 50 %
//! crossing, the rising and falling shapes are averaged, and the shape is scaled to every index_1
//! transition of the kit's waveform. `fermata-check driver-waveform` writes cells/driver_waveform.toml,
//! which char reads in place of the kit's ramp.

use crate::corners::Corner;
use crate::deck;
use crate::kit::{DriverWaveform, KitHeader};
use crate::measure::Edge;
use crate::ngspice::job::{Job, Measure};
use crate::ngspice::pool::{Circuit, Outcome, Pool, PoolJob};
use crate::nldm::{edge_params, num, EDGE_START, TMAX_FLOOR};
use serde::{Deserialize, Serialize};
use std::path::Path;

pub const FILE: &str = "cells/driver_waveform.toml";
pub const NAME: &str = "fermata_fo4";
pub const CORNER: &str = "tt_027C_1v80";
/// Shares of the swing where the edge is sampled. The end points are taken at 0.5 % and 99.5 %,
/// since a real edge only approaches its rails.
pub const SHARES: [f64; 15] = [0.0, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98, 1.0];
pub const END_SHARE: f64 = 0.005;
/// Each edge of the input is held this long, so that the output settles before the next
pub const HOLD: f64 = 3e-9;

/// The committed waveform: times from the 50 % crossing in units of the 20 to 80 % transition
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Shape {
    pub generated: String,
    pub corner: String,
    pub input_transition_ns: f64,
    pub shares: Vec<f64>,
    pub times: Vec<f64>,
    pub rise: Vec<f64>,
    pub fall: Vec<f64>,
}

impl Shape {
    pub fn read(root: &Path) -> Result<Shape, String> {
        let p = root.join(FILE);
        let text = std::fs::read_to_string(&p).map_err(|e| format!("{}: {e}", p.display()))?;
        let s: Shape = toml::from_str(&text).map_err(|e| format!("{}: {e}", p.display()))?;
        s.check().map_err(|e| format!("{}: {e}", p.display()))?;
        Ok(s)
    }

    pub fn check(&self) -> Result<(), String> {
        if self.shares != SHARES {
            return Err(format!("shares {:?} are not {:?}", self.shares, SHARES));
        }
        for (name, t) in [("times", &self.times), ("rise", &self.rise), ("fall", &self.fall)] {
            if t.len() != SHARES.len() || t.iter().any(|x| !x.is_finite()) || !t.windows(2).all(|w| w[0] < w[1]) {
                return Err(format!("{name} are not {} increasing times", SHARES.len()));
            }
            let at = |share: f64| t[SHARES.iter().position(|s| *s == share).unwrap()];
            let span = at(0.8) - at(0.2);
            if (span - 1.0).abs() > 1e-6 || at(0.5).abs() > 1e-9 {
                return Err(format!("{name}: 20 to 80 % spans {span} transitions and 50 % lies at {}; 1 and 0 expected", at(0.5)));
            }
        }
        Ok(())
    }

    /// The waveform at the kit waveform's transitions (library time unit): each row the shape's
    /// times from its start, times the transition
    pub fn waveform(&self, kit: &DriverWaveform) -> DriverWaveform {
        let start = self.times[0];
        DriverWaveform {
            name: NAME.to_string(),
            index_1: kit.index_1.clone(),
            index_2: SHARES.to_vec(),
            values: kit.index_1.iter().map(|s| self.times.iter().map(|t| (t - start) * s).collect()).collect(),
        }
    }
}

/// The shape of one output edge from its crossing times at SHARES (the first and last at the
/// end shares): times from 50 % over the 20 to 80 % transition
pub fn normalize(crossings: &[f64]) -> Result<Vec<f64>, String> {
    if crossings.len() != SHARES.len() || crossings.iter().any(|x| !x.is_finite()) || !crossings.windows(2).all(|w| w[0] < w[1]) {
        return Err(format!("{} crossing times, not {} increasing ones", crossings.len(), SHARES.len()));
    }
    let at = |share: f64| crossings[SHARES.iter().position(|s| *s == share).unwrap()];
    let slew = at(0.8) - at(0.2);
    let mid = at(0.5);
    Ok(crossings.iter().map(|t| (t - mid) / slew).collect())
}

fn level(share: f64) -> f64 {
    if share == 0.0 {
        END_SHARE
    } else if share == 1.0 {
        1.0 - END_SHARE
    } else {
        share
    }
}

/// The one job: the output's crossing of every share, for the falling output (input rising) and
/// then the rising one, from the input's 50 % crossing
pub fn job(corner: &Corner) -> Job {
    let mut measures = vec![];
    for (k, share) in SHARES.iter().enumerate() {
        let s = level(*share);
        measures.push(Measure::Delay { name: format!("fall_{k}"), from: "in".into(), from_edge: Edge::Rise, from_level: corner.vdd / 2.0, to: "edge".into(), to_edge: Edge::Fall, to_level: (1.0 - s) * corner.vdd, after: 0.0 });
        measures.push(Measure::Delay { name: format!("rise_{k}"), from: "in".into(), from_edge: Edge::Fall, from_level: corner.vdd / 2.0, to: "edge".into(), to_edge: Edge::Rise, to_level: s * corner.vdd, after: EDGE_START + HOLD });
    }
    Job { trials: None,
        id: format!("{}/driver_waveform", corner.name),
        temp: corner.temp,
        alterparams: vec![],
        alters: vec![],
        analysis: format!("tran {} {} 0 {}", num(TMAX_FLOOR / 10.0), num(EDGE_START + 2.0 * HOLD), num(TMAX_FLOOR / 10.0)),
        stop: None,
        measures,
        sweeps: vec![],
    }
}

/// decks/driver.sp with the kit's ramp at `slew` (s)
pub fn circuit(root: &Path, models: &Path, header: &KitHeader, corner: &Corner, slew: f64) -> Result<Circuit, String> {
    let t = deck::read_template(root, "driver.sp")?;
    let (tw, _) = edge_params(header, slew)?;
    let shares = &header.driver_waveform.index_2;
    let mut pwl = vec![(0.0, 0.0)];
    for ((_, t), s) in tw.iter().zip(shares) {
        pwl.push((EDGE_START + t, s * corner.vdd));
    }
    for ((_, t), s) in tw.iter().zip(shares) {
        pwl.push((EDGE_START + HOLD + t, (1.0 - s) * corner.vdd));
    }
    let mut v = deck::Values::default();
    v.single.insert("process", corner.process.clone());
    v.single.insert("vdd", format!("{}", corner.vdd));
    v.single.insert("models", models.display().to_string());
    for (key, cell) in [("inv_1", "sky130_fd_sc_hd__inv_1"), ("inv_4", "sky130_fd_sc_hd__inv_4")] {
        let p = root.join("cells").join(format!("{cell}.spice"));
        v.single.insert(key, p.canonicalize().map_err(|e| format!("{}: {e}", p.display()))?.display().to_string());
    }
    v.single.insert("pwl", pwl.iter().map(|(t, x)| format!("{} {}", num(*t), num(*x))).collect::<Vec<_>>().join(" "));
    let text = deck::fill_blocks(&t, &v).map_err(|e| format!("decks/driver.sp: {e}"))?;
    Circuit::new(&format!("driver/{}", corner.process), &text, root)
}

/// Runs the stage once at `slew` (s) on its input and returns the shape
pub fn measure(root: &Path, models: &Path, header: &KitHeader, corner: &Corner, slew: f64, pool: &mut Pool) -> Result<Shape, String> {
    let c = circuit(root, models, header, corner, slew)?;
    let out = pool.run(vec![PoolJob { circuit: c, job: job(corner), cost: 1.0 }]);
    let values = match out.first() {
        Some(Outcome::Ok { result, .. }) => result.values.clone(),
        Some(Outcome::Failed(f)) => return Err(format!("{}: {}\n    log: {}", f.id, f.error, f.log.join("\n         "))),
        None => return Err("the pool returned no outcome".into()),
    };
    let edge = |name: &str| -> Result<Vec<f64>, String> {
        let t: Result<Vec<f64>, String> = (0..SHARES.len()).map(|k| values.get(&format!("{name}_{k}")).copied().ok_or_else(|| format!("no {name}_{k}"))).collect();
        normalize(&t?).map_err(|e| format!("{name} edge: {e}"))
    };
    let (rise, fall) = (edge("rise")?, edge("fall")?);
    let times = rise.iter().zip(&fall).map(|(a, b)| 0.5 * (a + b)).collect();
    let s = Shape {
        generated: format!("by `fermata-check driver-waveform` from decks/driver.sp at {}; renew with it, never by hand", corner.name),
        corner: corner.name.clone(),
        input_transition_ns: slew * 1e9,
        shares: SHARES.to_vec(),
        times,
        rise,
        fall,
    };
    s.check()?;
    Ok(s)
}

pub fn to_toml(s: &Shape) -> Result<String, String> {
    let body = toml::to_string(s).map_err(|e| e.to_string())?;
    Ok(format!("# The library's normalized_driver_waveform {NAME}: times from the 50 % crossing in 20 to 80 % transitions at each\n# share of the swing. Generated; see `generated`.\n{body}"))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn ramp_crossings(t0: f64, full: f64) -> Vec<f64> {
        SHARES.iter().map(|s| t0 + level(*s) * full).collect()
    }

    // A linear edge of 100 ps from 0 to 100 %: 20 to 80 % is 60 ps, and 5 % lies 0.75 transitions
    // before 50 %
    #[test]
    fn a_ramp_normalizes_to_its_own_transition() {
        let t = normalize(&ramp_crossings(1e-9, 100e-12)).unwrap();
        let at = |share: f64| t[SHARES.iter().position(|s| *s == share).unwrap()];
        assert!((at(0.8) - at(0.2) - 1.0).abs() < 1e-12);
        assert!(at(0.5).abs() < 1e-12);
        assert!((at(0.05) + 0.75).abs() < 1e-9, "{}", at(0.05));
        assert!((at(1.0) - 0.495 / 0.6).abs() < 1e-9, "{}", at(1.0));
        let mut bad = ramp_crossings(0.0, 1e-10);
        bad.swap(3, 4);
        assert!(normalize(&bad).is_err());
        assert!(normalize(&bad[1..]).is_err());
    }

    #[test]
    fn the_shape_scales_to_every_transition() {
        let t = normalize(&ramp_crossings(0.0, 100e-12)).unwrap();
        let s = Shape { generated: "t".into(), corner: "c".into(), input_transition_ns: 0.1, shares: SHARES.to_vec(), times: t.clone(), rise: t.clone(), fall: t };
        s.check().unwrap();
        let kit = DriverWaveform { name: "ramp".into(), index_1: vec![0.01, 0.1], index_2: vec![0.0, 1.0], values: vec![vec![0.0, 0.0167], vec![0.0, 0.167]] };
        let w = s.waveform(&kit);
        assert_eq!(w.name, NAME);
        // 20 to 80 % of the scaled waveform is the row's transition
        for (row, slew) in w.values.iter().zip(&w.index_1) {
            let at = |share: f64| row[SHARES.iter().position(|x| *x == share).unwrap()];
            assert!((at(0.8) - at(0.2) - slew).abs() < 1e-12 && row[0] == 0.0);
        }
        let pts = w.points_at(0.1).unwrap();
        assert_eq!(pts.len(), SHARES.len());
        let mut wrong = s.clone();
        wrong.times[10] += 0.1;
        assert!(wrong.check().unwrap_err().contains("20 to 80"));
        let mut short = s.clone();
        short.fall.pop();
        assert!(short.check().is_err());
    }

    #[test]
    fn the_committed_shape_reads() {
        let s = Shape::read(Path::new(env!("CARGO_MANIFEST_DIR"))).unwrap();
        assert_eq!(s.corner, CORNER);
        // a real edge has a longer tail than the ramp, which reaches 100 % 0.83 transitions after 50 %
        assert!(s.times[SHARES.len() - 1] > 0.9, "{:?}", s.times);
    }
}
