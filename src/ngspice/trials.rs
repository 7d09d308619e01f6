//! Trials in one transient: runs of a latch pass, or a list of runs, one after another on one
//! loaded circuit, so that a code model reads its table files once a job and not once a run. After
//! each trial the run is halted, the next trial's edge times are set by `alter` of DC sources, its
//! breakpoint grid through ngSpice_SetBkpt, and it goes on with `resume`. Between trials the inputs
//! go back to active by the edge's half cosine and every state node is held at its value in the
//! first trial's operating point, so that each trial starts from the state the first one started
//! from, whatever the last winner was.

use super::job::{take_measures, watcher, Job, JobFailure, JobResult, TEMP_NODE};
use super::session::{RunEnd, Session};
use crate::charfile::LatchRun;
use crate::latch::{self, Purpose, Request, RunKind};
use serde::{Deserialize, Serialize};
use std::collections::{BTreeMap, VecDeque};

pub const TRIALS_BUILD_ID: &str = env!("FERMATA_TRIALS_BUILD_ID");

/// From a trial's end (its stop met, or its limit) to the next trial's origin, its t = 0 (s). The
/// hold runs from the halt to the origin's RELEASE, where the first edge may start.
pub const GAP: f64 = 200e-12;
/// The hold's conductance (S): about 1 ps with the few fF of a state node
pub const HOLD_CONDUCTANCE: f64 = 1e-3;
/// Trials a job runs at most
pub const MAX_TRIALS: usize = 400;
/// A breakpoint this long after each halt (s), where the holds switch on, so that the integrator
/// starts again from a small step of first order
pub const RESUME_STEP: f64 = 1e-14;

/// What the trials run: requests of a pass in the state given, with every later run of the same
/// group that follows from them, or the listed runs in order
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub enum Program {
    Pass { state: Box<latch::Pass>, requests: Vec<Request> },
    Runs(Vec<(f64, RunKind)>),
}

/// The latch and deck a job of trials runs on
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct Plan {
    pub program: Program,
    pub q: String,
    pub qn: String,
    pub nand: bool,
    pub vdd: f64,
    /// The level of the crossings
    pub v_m: f64,
    pub tmax: f64,
    /// Each held state node's vector and the DC source that its hold reads
    pub holds: Vec<(String, String)>,
    /// The DC sources of the edge times, of the hold's end and of the inputs' way back to active
    pub set_source: String,
    pub reset_source: String,
    pub hold_end_source: String,
    pub back_source: String,
}

/// What a job of trials gives back in JobResult::record
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub enum Record {
    /// The pass's runs in the order they were taken, and the requests of other groups that
    /// followed from them, not run
    Pass { runs: Vec<(Purpose, LatchRun)>, left: Vec<Request> },
    Runs(Vec<LatchRun>),
    /// A pass that its own runs stopped (a first bracket whose ends agree), with the reason
    Stopped(String),
}

/// The breakpoints of a trial whose origin is `origin`: the transistor deck's grid (latch::grid_pwl),
/// moved
pub fn grid_at(origin: f64) -> Vec<f64> {
    let n = ((latch::EDGE + latch::GRID_SPAN) / latch::GRID_STEP).round() as usize;
    (0..=n).map(|k| origin + latch::RELEASE + k as f64 * latch::GRID_STEP).collect()
}

/// The breakpoints set while the run is halted at `halted_at` before a trial whose origin is
/// `origin`: one RESUME_STEP after the halt, then the trial's grid
pub fn resume_breakpoints(halted_at: f64, origin: f64) -> Vec<f64> {
    std::iter::once(halted_at + RESUME_STEP).chain(grid_at(origin)).collect()
}

pub fn run(s: &Session, job: &Job, plan: &Plan) -> Result<JobResult, JobFailure> {
    let commands = job.commands();
    let fail = |e: String, s: &Session| JobFailure { id: job.id.clone(), error: e, commands: commands.clone(), log: s.take_log() };
    s.take_log();
    if let Err(e) = s.command("destroy all") {
        return Err(fail(e, s));
    }
    // Everything before the analysis, as a single run sends it
    for c in commands.iter().take(job.alterparams.len() + 2 + job.alters.len()) {
        if let Err(e) = s.command(c) {
            return Err(fail(e, s));
        }
    }

    let (mut pass, mut queue): (Option<latch::Pass>, VecDeque<Request>) = match &plan.program {
        Program::Pass { state, requests } => (Some((**state).clone()), requests.iter().copied().collect()),
        Program::Runs(list) => (None, list.iter().map(|(d, k)| Request { purpose: if *k == RunKind::Call { Purpose::Start } else { Purpose::Nominal(0) }, delta: *d }).collect()),
    };
    let mut listed: Vec<LatchRun> = vec![];
    let mut taken: Vec<(Purpose, LatchRun)> = vec![];
    let mut left: Vec<Request> = vec![];
    let t0 = std::time::Instant::now();
    let mut setup_seconds = None;
    // The first trial waits GAP at the DC point too, where the deck's grid starts, so that every
    // trial meets its edges after time steps of the same size.
    let mut origin = GAP;
    let mut trials = 0usize;
    let mut points = 0u64;
    let mut stopped = None;
    let mut halted_at = 0.0;

    while let Some(req) = queue.pop_front() {
        trials += 1;
        if trials > MAX_TRIALS {
            return Err(fail(format!("more than {MAX_TRIALS} trials"), s));
        }
        let kind = req.purpose.kind();

        // The trial's edge times, hold and grid
        let (ts, tr) = latch::release_times(req.delta);
        let mut alters = vec![format!("alter {} dc = {:e}", plan.set_source, origin + ts), format!("alter {} dc = {:e}", plan.reset_source, origin + tr)];
        if trials > 1 {
            alters.push(format!("alter {} dc = {:e}", plan.hold_end_source, origin + latch::RELEASE));
            alters.push(format!("alter {} dc = {:e}", plan.back_source, halted_at));
        }
        for c in &alters {
            if let Err(e) = s.command(c) {
                return Err(fail(format!("trial {trials}: {e}"), s));
            }
        }
        // The first trial's grid is the deck's: breakpoints set before an analysis starts are lost.
        if trials > 1 {
            for t in resume_breakpoints(halted_at, origin) {
                if let Err(e) = s.set_breakpoint(t) {
                    return Err(fail(format!("trial {trials}: {e}"), s));
                }
            }
        }

        // Its stop: the split after its origin, or its limit
        let (mut stop, measures) = latch::run_spec(&plan.q, &plan.qn, plan.nand, plan.vdd, plan.v_m, kind);
        stop.after = origin;
        let limit = origin + latch::end_time();
        let met_at: std::sync::Arc<std::sync::Mutex<Option<f64>>> = Default::default();
        let mut inner = watcher(stop, met_at.clone());
        let started = std::time::Instant::now();
        let first_point: std::sync::Arc<std::sync::Mutex<Option<f64>>> = Default::default();
        let first = first_point.clone();
        s.set_watcher(Some(Box::new(move |vals: &[(String, f64)]| {
            first.lock().unwrap().get_or_insert(started.elapsed().as_secs_f64());
            let time = vals.iter().find(|(n, _)| n.eq_ignore_ascii_case("time")).map(|v| v.1);
            inner(vals) || time.is_some_and(|t| t >= limit)
        })));
        let run = s.run_background(if trials == 1 { &job.analysis } else { "resume" });
        s.set_watcher(None);
        if trials == 1 {
            setup_seconds = *first_point.lock().unwrap();
        }
        match run {
            Ok((RunEnd::Halted, p)) => points += p,
            Ok((RunEnd::Finished, _)) => return Err(fail(format!("trial {trials}: the transient ended before the trial did"), s)),
            Err(e) => return Err(fail(format!("trial {trials}: {e}"), s)),
        }

        // The trial's own stretch of the run, its times from its origin
        let time_all = match s.vector("time") {
            Ok(t) => t,
            Err(e) => return Err(fail(e, s)),
        };
        let k0 = time_all.partition_point(|t| *t < origin);
        let time: Vec<f64> = time_all[k0..].iter().map(|t| t - origin).collect();
        let mut get = |name: &str| -> Result<Vec<f64>, String> {
            let v = s.vector(name).map_err(|e| format!("{e} (it holds: {})", s.vector_names().join(" ")))?;
            if v.len() != time_all.len() {
                return Err(format!("{name} holds {} points, time {}", v.len(), time_all.len()));
            }
            Ok(v[k0..].to_vec())
        };
        let met = *met_at.lock().unwrap();
        let mut values = BTreeMap::from([("stop_met".to_string(), if met.is_some() { 1.0 } else { 0.0 })]);
        match take_measures(&measures, &time, &mut get, true, met.map(|t| t - origin)) {
            Ok(v) => values.extend(v),
            Err(e) => return Err(fail(format!("trial {trials} at delta {:e} s: {e}", req.delta), s)),
        }
        let run = match latch::read_run(kind, req.delta, plan.nand, plan.vdd, &values, &format!("trial {trials}")) {
            Ok(r) => r,
            Err(e) => return Err(fail(format!("trial {trials}: {e}"), s)),
        };

        // The holds take the first trial's operating point
        if trials == 1 {
            for (vector, source) in &plan.holds {
                let v = match s.vector(vector) {
                    Ok(v) => v[0],
                    Err(e) => return Err(fail(e, s)),
                };
                if let Err(e) = s.command(&format!("alter {source} dc = {v:e}")) {
                    return Err(fail(e, s));
                }
            }
        }

        // The next origin, from where the trial ended; a halt past it would start the next trial
        // late
        let end = met.unwrap_or(limit);
        halted_at = *time_all.last().unwrap();
        origin = end + GAP;
        if halted_at > origin {
            return Err(fail(format!("trial {trials} halted at {halted_at:e} s, {:e} s after its end", halted_at - end), s));
        }

        match pass.as_mut() {
            Some(p) => match p.take(req.purpose, run.clone()) {
                Ok(more) => {
                    taken.push((req.purpose, run));
                    for m in more {
                        if m.purpose.group() == req.purpose.group() {
                            queue.push_back(m);
                        } else {
                            left.push(m);
                        }
                    }
                }
                Err(e) => {
                    stopped = Some(e);
                    break;
                }
            },
            None => listed.push(run),
        }
    }

    let temp = match s.vector(TEMP_NODE) {
        Ok(v) => *v.last().unwrap(),
        Err(e) => return Err(fail(format!("no temperature reported: {e}"), s)),
    };
    if (temp - job.temp).abs() > 1e-9 {
        return Err(fail(format!("ran at {temp} C, the job asked for {} C", job.temp), s));
    }
    let record = match (stopped, pass) {
        (Some(e), _) => Record::Stopped(e),
        (None, Some(_)) => Record::Pass { runs: taken, left },
        (None, None) => Record::Runs(listed),
    };
    let analysis_seconds = t0.elapsed().as_secs_f64();
    let Some(setup) = setup_seconds else {
        return Err(fail("the first trial sent no time point".into(), s));
    };
    let values = BTreeMap::from([("setup_seconds".to_string(), setup), ("trials".to_string(), trials as f64)]);
    s.take_log();
    Ok(JobResult { id: job.id.clone(), values, temp_reported: temp, analysis_seconds, points, vectors: BTreeMap::new(), record: Some(serde_json::to_value(&record).unwrap()) })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_grid_moves_with_the_origin() {
        let at0 = grid_at(0.0);
        let pairs: Vec<f64> = latch::grid_pwl().split_whitespace().map(|x| x.parse().unwrap()).collect();
        // the deck's PWL: the pair at 0 s, then a corner at each grid time
        let corners: Vec<f64> = pairs[2..].chunks(2).map(|c| c[0]).collect();
        assert_eq!(at0.len(), corners.len());
        for (a, b) in at0.iter().zip(&corners) {
            assert!((a - b).abs() < 1e-24, "{a} {b}");
        }
        let at = grid_at(3e-9);
        assert!((at[0] - (3e-9 + latch::RELEASE)).abs() < 1e-24);
        assert!((at[at.len() - 1] - at[0] - (latch::EDGE + latch::GRID_SPAN)).abs() < 1e-22);
    }

    #[test]
    fn a_resume_steps_in_just_after_the_halt() {
        let (halted_at, origin) = (2.5e-9, 2.7e-9);
        let b = resume_breakpoints(halted_at, origin);
        assert_eq!(b[0], halted_at + 1e-14);
        assert_eq!(b[1..], grid_at(origin)[..]);
        assert!(b.windows(2).all(|w| w[1] > w[0]));
    }
}
