//! Jobs on a loaded circuit, and how a worker runs them

// `!(a < b)` also holds for NaN, which is meant.
#![allow(clippy::neg_cmp_op_on_partial_ord)]

use super::session::{RunEnd, Session};
use crate::measure::{self, Edge};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;

/// Every deck template carries `temper` on this node.
pub const TEMP_NODE: &str = "fermata_temp";

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub enum Measure {
    /// Both crossings searched from `after` (s)
    Delay { name: String, from: String, from_edge: Edge, from_level: f64, to: String, to_edge: Edge, to_level: f64, after: f64 },
    Slew { name: String, vec: String, edge: Edge, lower: f64, upper: f64, after: f64 },
    /// A source current gives a charge. Without t1 the integral ends where the stop condition held,
    /// because the halt lands a few steps later at a point that depends on thread timing.
    Integral { name: String, vec: String, t0: f64, t1: Option<f64> },
    /// Every value of a vector of each sweep, joined in sweep order, into JobResult::vectors.
    /// An AC vector gives its imaginary part where `imaginary` is set, else its real part.
    Vector { name: String, vec: String, imaginary: bool },
    /// The first crossing of `level` in the direction of `edge` after `after` (s). Where it is not
    /// required, a wave that never crosses gives no value, and no failure.
    Reach { name: String, vec: String, edge: Edge, level: f64, after: f64, required: bool },
    /// The vector's last value
    Last { name: String, vec: String },
    /// The last crossing of `level` in the direction of `edge` after `after` (s): where a wave
    /// enters a region and stays in it. A wave that never crosses gives no value.
    LastReach { name: String, vec: String, edge: Edge, level: f64, after: f64 },
    /// How many times the vector crosses `level` after `after`, each crossing counted once the
    /// wave has passed `level` by `hysteresis` on the other side (measure::hysteresis_crossings)
    Crossings { name: String, vec: String, level: f64, hysteresis: f64, after: f64 },
    /// The mean period of the rising crossings of the same kind; no value with fewer than two
    RisingPeriod { name: String, vec: String, level: f64, hysteresis: f64, after: f64 },
    /// Every pole(k) of a pole-zero sweep's plot in the order of k, as the vectors NAME_re and
    /// NAME_im of JobResult::vectors; both are empty where the plot holds no pole
    Poles { name: String },
}

/// A further analysis on the same reset circuit, after its alters (DC sweeps and AC points)
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct Sweep {
    pub alters: Vec<String>,
    pub analysis: String,
}

/// Halts a run once time has passed `after` and every vector has reached its level (at or above
/// for Rise), and `split` holds where it is given. A run that reaches its end time first fails,
/// unless `end_is_limit`: then it ends there unhalted, and its value `stop_met` is 1 where the
/// condition was met and 0 where it was not.
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct Stop {
    pub after: f64,
    pub reach: Vec<(String, Edge, f64)>,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub split: Option<Split>,
    #[serde(default, skip_serializing_if = "std::ops::Not::not")]
    pub end_is_limit: bool,
}

/// Two vectors apart: |a - b| above `difference`, the one that leads in the direction of `leader`
/// (the higher for Rise, the lower for Fall) past its level, and, where `rails` = (low, high) is
/// given, one of them at or above high while the other is at or below low (a latch that has
/// resolved), all of it without a break for `hold` (s). The leader's level keeps an output that an
/// input edge pushes past its starting rail from counting as a split, and the hold keeps outputs
/// that ring in common mode, slightly out of phase, from counting at one instant of a cycle.
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct Split {
    pub a: String,
    pub b: String,
    pub difference: f64,
    pub leader: (Edge, f64),
    pub rails: Option<(f64, f64)>,
    pub hold: f64,
}

impl Split {
    pub fn holds(&self, a: f64, b: f64) -> bool {
        if !((a - b).abs() > self.difference) {
            return false;
        }
        let led = match self.leader {
            (Edge::Rise, level) => a.max(b) >= level,
            (Edge::Fall, level) => a.min(b) <= level,
        };
        if !led {
            return false;
        }
        match self.rails {
            None => true,
            Some((lo, hi)) => (a >= hi && b <= lo) || (b >= hi && a <= lo),
        }
    }
}

impl Stop {
    /// Halts once every vector has reached its level after `after`
    pub fn on_reach(after: f64, reach: Vec<(String, Edge, f64)>) -> Stop {
        Stop { after, reach, split: None, end_is_limit: false }
    }
}

impl Measure {
    pub fn name(&self) -> &str {
        match self {
            Measure::Delay { name, .. } | Measure::Slew { name, .. } | Measure::Integral { name, .. } | Measure::Vector { name, .. } => name,
            Measure::Reach { name, .. } | Measure::Last { name, .. } | Measure::LastReach { name, .. } => name,
            Measure::Crossings { name, .. } | Measure::RisingPeriod { name, .. } | Measure::Poles { name } => name,
        }
    }
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct Job {
    /// For logs, e.g. "tt_027C_1v80/sky130_fd_sc_hd__inv_1/arc/s3/c0"
    pub id: String,
    pub temp: f64,
    /// Sent before the reset
    pub alterparams: Vec<(String, f64)>,
    /// Sent after the reset and the temperature
    pub alters: Vec<String>,
    /// e.g. "tran 1e-12 2e-8"
    pub analysis: String,
    pub stop: Option<Stop>,
    pub measures: Vec<Measure>,
    /// Run after the analysis, in order; Vector measures read each of them
    #[serde(default)]
    pub sweeps: Vec<Sweep>,
    /// Trials in one transient in place of one run (ngspice/trials.rs): `analysis` starts the
    /// transient and the plan chooses each trial from the ones before
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub trials: Option<super::trials::Plan>,
}

impl Job {
    /// The commands in order, as the cache key holds them. `reset` drops `option temp` and every
    /// `alter`, so both are sent again after it.
    pub fn commands(&self) -> Vec<String> {
        let mut c: Vec<String> = self.alterparams.iter().map(|(n, v)| format!("alterparam {n}={v:e}")).collect();
        c.push("reset".into());
        c.push(format!("option temp={}", self.temp));
        c.extend(self.alters.iter().cloned());
        c.push(self.analysis.clone());
        for sw in &self.sweeps {
            c.extend(sw.alters.iter().cloned());
            c.push(sw.analysis.clone());
        }
        if let Some(plan) = &self.trials {
            c.push(format!("trials {} {}", super::trials::TRIALS_BUILD_ID, serde_json::to_string(plan).unwrap()));
        }
        c
    }

    /// The commands up to and including the main analysis
    fn main_commands(&self) -> usize {
        self.alterparams.len() + 3 + self.alters.len()
    }
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct JobResult {
    pub id: String,
    pub values: BTreeMap<String, f64>,
    /// Read from TEMP_NODE
    pub temp_reported: f64,
    pub analysis_seconds: f64,
    pub points: u64,
    #[serde(default, skip_serializing_if = "BTreeMap::is_empty")]
    pub vectors: BTreeMap<String, Vec<f64>>,
    /// What a job of trials gives back besides its values
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub record: Option<serde_json::Value>,
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct JobFailure {
    pub id: String,
    pub error: String,
    pub commands: Vec<String>,
    pub log: Vec<String>,
}

pub fn run_job(s: &Session, job: &Job) -> Result<JobResult, JobFailure> {
    if let Some(plan) = &job.trials {
        return super::trials::run(s, job, plan);
    }
    let commands = job.commands();
    let fail = |e: String, s: &Session| JobFailure { id: job.id.clone(), error: e, commands: commands.clone(), log: s.take_log() };
    s.take_log();
    // Old plots are dropped so that a worker's memory does not grow with its jobs.
    if let Err(e) = s.command("destroy all") {
        return Err(fail(e, s));
    }
    let last = job.main_commands() - 1;
    for c in &commands[..last] {
        if let Err(e) = s.command(c) {
            return Err(fail(e, s));
        }
    }
    let t0 = std::time::Instant::now();
    let met_at: std::sync::Arc<std::sync::Mutex<Option<f64>>> = Default::default();
    s.set_watcher(job.stop.clone().map(|st| watcher(st, met_at.clone())));
    let run = s.run_background(&commands[last]);
    s.set_watcher(None);
    // The condition may first hold at the last step, so a run that met it passes unhalted.
    let met = met_at.lock().unwrap().is_some();
    let points = match run {
        Ok((RunEnd::Halted, p)) => p,
        Ok((RunEnd::Finished, p)) if job.stop.as_ref().is_none_or(|st| st.end_is_limit) || met => p,
        Ok((RunEnd::Finished, p)) => {
            return Err(fail(format!("not settled by the end of '{}' ({p} time points): the stop condition {:?} was not met", commands[last], job.stop), s))
        }
        Err(e) => return Err(fail(e, s)),
    };
    let temp = match s.vector(TEMP_NODE) {
        Ok(v) => *v.last().unwrap(),
        Err(e) => return Err(fail(format!("no temperature reported: {e}"), s)),
    };
    if (temp - job.temp).abs() > 1e-9 {
        return Err(fail(format!("ran at {temp} C, the job asked for {} C", job.temp), s));
    }
    let mut vecs: BTreeMap<String, Vec<f64>> = BTreeMap::new();
    let mut get = |name: &str| -> Result<Vec<f64>, String> {
        if let Some(v) = vecs.get(name) {
            return Ok(v.clone());
        }
        let v = s.vector(name).map_err(|e| format!("{e} (it holds: {})", s.vector_names().join(" ")))?;
        vecs.insert(name.to_string(), v.clone());
        Ok(v)
    };
    // An operating point has no time vector, and its values are read with Last
    let needs_time = job.measures.iter().any(|m| !matches!(m, Measure::Vector { .. } | Measure::Poles { .. } | Measure::Last { .. }));
    let time = if needs_time {
        match get("time") {
            Ok(t) => t,
            Err(e) => return Err(fail(e, s)),
        }
    } else {
        vec![]
    };
    let mut values = BTreeMap::new();
    if job.stop.as_ref().is_some_and(|st| st.end_is_limit) {
        values.insert("stop_met".to_string(), if met { 1.0 } else { 0.0 });
    }
    let stop_time = *met_at.lock().unwrap();
    match take_measures(&job.measures, &time, &mut get, job.stop.is_some(), stop_time) {
        Ok(v) => values.extend(v),
        Err(e) => return Err(fail(e, s)),
    }

    // Sweeps
    let mut vectors: BTreeMap<String, Vec<f64>> = BTreeMap::new();
    let mut points = points;
    for sw in &job.sweeps {
        for c in &sw.alters {
            if let Err(e) = s.command(c) {
                return Err(fail(e, s));
            }
        }
        match s.run_background(&sw.analysis) {
            Ok((_, p)) => points += p,
            Err(e) => return Err(fail(e, s)),
        }
        for m in &job.measures {
            if let Measure::Vector { name, vec, imaginary } = m {
                let v = if *imaginary { s.vector_imaginary(vec) } else { s.vector(vec) };
                match v {
                    Ok(v) => vectors.entry(name.clone()).or_default().extend(v),
                    Err(e) => return Err(fail(format!("measurement {name} after '{}': {e}", sw.analysis), s)),
                }
            }
            if let Measure::Poles { name } = m {
                match poles(s) {
                    Ok((re, im)) => {
                        vectors.entry(format!("{name}_re")).or_default().extend(re);
                        vectors.entry(format!("{name}_im")).or_default().extend(im);
                    }
                    Err(e) => return Err(fail(format!("measurement {name} after '{}': {e}", sw.analysis), s)),
                }
            }
        }
        if let Err(e) = s.command("destroy all") {
            return Err(fail(e, s));
        }
    }
    let analysis_seconds = t0.elapsed().as_secs_f64();
    s.take_log();
    Ok(JobResult { id: job.id.clone(), values, temp_reported: temp, analysis_seconds, points, vectors, record: None })
}

/// The scalar measures of a run over `time`, each vector read through `get`. `stop_time` is where
/// the stop condition first held, which an Integral without t1 ends at where the job has a stop.
pub(super) fn take_measures(measures: &[Measure], time: &[f64], get: &mut dyn FnMut(&str) -> Result<Vec<f64>, String>, has_stop: bool, stop_time: Option<f64>) -> Result<BTreeMap<String, f64>, String> {
    let mut values = BTreeMap::new();
    for m in measures.iter().filter(|m| !matches!(m, Measure::Vector { .. } | Measure::Poles { .. })) {
        let r = (|| -> Result<f64, String> {
            match m {
                Measure::Delay { from, from_edge, from_level, to, to_edge, to_level, after, .. } => {
                    let a = get(from)?;
                    let b = get(to)?;
                    measure::delay(time, &a, *from_edge, *from_level, &b, *to_edge, *to_level, *after)
                }
                Measure::Slew { vec, edge, lower, upper, after, .. } => {
                    measure::slew(time, &get(vec)?, *edge, *lower, *upper, *after)
                }
                Measure::Integral { vec, t0, t1, .. } => {
                    let end = match (t1, has_stop) {
                        (Some(t), _) => *t,
                        (None, true) => stop_time.ok_or("the stop condition's time was not recorded")?,
                        (None, false) => *time.last().unwrap(),
                    };
                    measure::integral(time, &get(vec)?, *t0, end)
                }
                Measure::Reach { vec, edge, level, after, required, .. } => {
                    let v = get(vec)?;
                    measure::check_wave(time, &v)?;
                    match measure::crossing(time, &v, *level, *edge, *after) {
                        Ok(t) => Ok(t),
                        Err(_) if !*required && level.is_finite() && after.is_finite() => Ok(f64::NAN),
                        Err(e) => Err(e),
                    }
                }
                Measure::Last { vec, .. } => get(vec)?.last().copied().ok_or_else(|| "empty vector".to_string()),
                Measure::LastReach { vec, edge, level, after, .. } => {
                    let v = get(vec)?;
                    measure::check_wave(time, &v)?;
                    Ok(measure::last_crossing(time, &v, *level, *edge, *after)?.unwrap_or(f64::NAN))
                }
                Measure::Crossings { vec, level, hysteresis, after, .. } => {
                    let v = get(vec)?;
                    Ok(measure::hysteresis_crossings(time, &v, *level, *hysteresis, *after)?.len() as f64)
                }
                Measure::RisingPeriod { vec, level, hysteresis, after, .. } => {
                    let v = get(vec)?;
                    let c = measure::hysteresis_crossings(time, &v, *level, *hysteresis, *after)?;
                    Ok(measure::rising_period(&c).unwrap_or(f64::NAN))
                }
                Measure::Vector { .. } | Measure::Poles { .. } => unreachable!(),
            }
        })();
        match r {
            // A crossing that need not exist and does not
            Ok(x) if x.is_nan() && matches!(m, Measure::Reach { required: false, .. } | Measure::LastReach { .. } | Measure::RisingPeriod { .. }) => {}
            Ok(x) => {
                values.insert(m.name().to_string(), x);
            }
            Err(e) => return Err(format!("measurement {}: {e}", m.name())),
        }
    }
    Ok(values)
}

/// The index k of a vector named pole(k)
fn pole_index(name: &str) -> Option<usize> {
    name.to_ascii_lowercase().strip_prefix("pole(")?.strip_suffix(')')?.parse().ok()
}

/// The real and imaginary parts of the current plot's poles, in the order of k
fn poles(s: &Session) -> Result<(Vec<f64>, Vec<f64>), String> {
    let mut named: Vec<(usize, String)> = s.vector_names().into_iter().filter_map(|n| Some((pole_index(&n)?, n))).collect();
    named.sort();
    let (mut re, mut im) = (vec![], vec![]);
    for (_, n) in &named {
        let r = s.vector(n)?;
        let i = s.vector_imaginary(n)?;
        if r.len() != 1 || i.len() != 1 || !(r[0].is_finite() && i[0].is_finite()) {
            return Err(format!("{n} holds {r:?} + j{i:?}"));
        }
        re.push(r[0]);
        im.push(i[0]);
    }
    Ok((re, im))
}

/// Asks to halt once the stop condition holds, and keeps the time it first held in `met_at`.
pub(super) fn watcher(stop: Stop, met_at: std::sync::Arc<std::sync::Mutex<Option<f64>>>) -> Box<dyn FnMut(&[(String, f64)]) -> bool + Send> {
    let mut reached = vec![false; stop.reach.len()];
    let mut split_since: Option<f64> = None;
    // Where time, each reached vector and the split's two vectors sit in SendData's list
    type Index = (usize, Vec<Option<usize>>, Option<(usize, usize)>);
    let mut index: Option<Index> = None;
    Box::new(move |vals: &[(String, f64)]| {
        let (ti, idx, split_idx) = index.get_or_insert_with(|| {
            let norm = |n: &str| {
                let l = n.to_ascii_lowercase();
                l.strip_prefix("v(").and_then(|x| x.strip_suffix(')')).map(|x| x.to_string()).unwrap_or(l)
            };
            let find = |v: &str| vals.iter().position(|(n, _)| norm(n) == norm(v));
            let ti = find("time").unwrap_or(usize::MAX);
            let idx = stop.reach.iter().map(|(v, _, _)| find(v)).collect();
            // A split on a vector that is not sent never holds, so the run goes to its end.
            let split_idx = stop.split.as_ref().and_then(|s| Some((find(&s.a)?, find(&s.b)?)));
            (ti, idx, split_idx)
        });
        let Some((_, t)) = vals.get(*ti) else { return false };
        if *t < stop.after {
            return false;
        }

        for (k, (_, edge, level)) in stop.reach.iter().enumerate() {
            if let Some(Some(i)) = idx.get(k) {
                let v = vals[*i].1;
                let ok = match edge {
                    Edge::Rise => v >= *level,
                    Edge::Fall => v <= *level,
                };
                reached[k] |= ok;
            }
        }
        let split = match (&stop.split, split_idx) {
            (None, _) => true,
            (Some(sp), Some((ia, ib))) => {
                if sp.holds(vals[*ia].1, vals[*ib].1) {
                    let from = *split_since.get_or_insert(*t);
                    *t - from >= sp.hold
                } else {
                    split_since = None;
                    false
                }
            }
            (Some(_), None) => false,
        };
        let all = reached.iter().all(|r| *r) && split;
        if all {
            let mut m = met_at.lock().unwrap();
            if m.is_none() {
                *m = Some(*t);
            }
        }
        all
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn split(rails: Option<(f64, f64)>, hold: f64) -> Split {
        Split { a: "v(q)".into(), b: "v(qn)".into(), difference: 0.1, leader: (Edge::Rise, 0.1), rails, hold }
    }

    fn at(t: f64, q: f64, qn: f64) -> Vec<(String, f64)> {
        vec![("time".into(), t), ("V(q)".into(), q), ("V(qn)".into(), qn)]
    }

    #[test]
    fn a_split_needs_its_leader_past_the_rail_and_the_rails_where_asked() {
        let s = split(None, 0.0);
        assert!(s.holds(0.2001, 0.1) && s.holds(0.1, 0.2001));
        assert!(!s.holds(0.2, 0.1001));
        // An output pushed 0.3 V below its rail by an input edge
        assert!(!s.holds(0.0, -0.3));
        let r = split(Some((0.18, 1.62)), 0.0);
        assert!(r.holds(1.62, 0.18) && r.holds(0.18, 1.62));
        assert!(!r.holds(1.61, 0.0) && !r.holds(0.19, 1.8));
    }

    #[test]
    fn pole_vectors_are_told_by_name() {
        assert_eq!(pole_index("pole(1)"), Some(1));
        assert_eq!(pole_index("POLE(12)"), Some(12));
        for n in ["zero(1)", "pole", "pole()", "pole(x)", "v(pole(1))"] {
            assert_eq!(pole_index(n), None, "{n}");
        }
    }

    // Outputs that meet the split for 100 ps of each cycle never halt a run with a 240 ps hold.
    #[test]
    fn the_watcher_halts_only_on_a_split_held_for_its_hold() {
        let stop = Stop { after: 0.0, reach: vec![], split: Some(split(None, 240e-12)), end_is_limit: true };
        let met: std::sync::Arc<std::sync::Mutex<Option<f64>>> = Default::default();
        let mut w = watcher(stop, met.clone());
        for k in 0..18 {
            let t = k as f64 * 50e-12;
            let apart = k % 6 < 2;
            assert!(!w(&at(t, if apart { 0.8 } else { 0.6 }, 0.6)), "{k}");
        }
        assert!(met.lock().unwrap().is_none());
        for k in 0..6 {
            let t = 1e-9 + k as f64 * 50e-12;
            assert_eq!(w(&at(t, 1.0, 0.6)), k == 5, "{k}");
        }
        assert!((met.lock().unwrap().unwrap() - 1.25e-9).abs() < 1e-21);
    }
}
