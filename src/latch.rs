//! The transistor-level latch study (architecture, Metastability: transistor-level latch runs), the
//! part that decides: which runs come next, how a run is read, the bisection on δ for δ0, the
//! edges of the critical input timing, the fit of τ_m and the convergence over halvings of the
//! largest timestep. steps/latch.rs turns its runs into jobs on decks/latch.sp.
//!
//! δ is positive when R lags S. Both inputs are held active and released; the input released last
//! wins, so the two ends of δ = ±200 ps resolve to opposite states.

// `!(a < b)` also holds for NaN, which is meant.
#![allow(clippy::neg_cmp_op_on_partial_ord)]

use crate::charfile::{Flip, FlipLeftOut, FlipReason, LatchHalving, LatchPoint, LatchPole, LatchRun, LatchStudy};
use crate::measure::Edge;
use crate::ngspice::job::{Measure, Split, Stop};
use serde::{Deserialize, Serialize};

/// Each input edge (s)
pub const EDGE: f64 = 5e-12;
/// The first input's edge starts here (s); the DC point before it holds both inputs active.
pub const RELEASE: f64 = 50e-12;
/// |δ| of the nominal runs, t_pn (s)
pub const NOMINAL_DELTA: f64 = 200e-12;
/// |δ| of the bisection's first bracket (s). Both gates are equal, so the runs at ±δ are mirror
/// images and their calls differ; from ±200 ps the bisection could close on a flip other than the
/// one at the centre.
pub const START_DELTA: f64 = 0.1e-12;
/// A run is called by the sign of V_Q - V_QN once it exceeds this (V).
pub const SPLIT: f64 = 0.1;
/// An output has entered its logic region at this share of VDD from the rail it left
pub const REGION_SHARE: f64 = 0.9;
/// A split, or a resolution, counts once it has held without a break this long (s). Two outputs
/// that ring in common mode slightly out of phase meet either condition for less than half a
/// period in each cycle; the slowest ringing is the buffered NOR latch's near 3.05 GHz at
/// ss_n40C_1v60 (half a period 164 ps; `fermata-check latch-study` of 2026-12-21 03:22 UTC), and
/// the hold is half as long again.
pub const HOLD: f64 = 250e-12;
/// The largest timestep of the first pass, and how often it is halved at most
pub const FIRST_TMAX: f64 = 2e-12;
pub const MAX_HALVINGS: usize = 3;
/// Simulated time after the last input edge: sized from Δ = 1e-19 s at the slowest latch and corner
/// with a margin (the buffered NOR latch at ss_n40C_1v60, t_p near 15 ns at 1e-19 s).
pub const LIMIT: f64 = 25e-9;
/// The bisection ends at this bracket width (s) or step count.
pub const BISECT_WIDTH: f64 = 1e-18;
pub const BISECT_STEPS: u32 = 60;
/// Another flip is bisected to this share of its first bracket
pub const FLIP_SHARE: f64 = 1e-3;
/// A point whose offset lies within this factor either side of the distance to another flip
/// leaves the fit.
pub const FLIP_DECADE: f64 = 10.0;
/// The pole at the metastable point: the operating point within this of V_m and of the other
/// output (V), and τ_m within this share of 1/λ
pub const POLE_LANDING: f64 = 1e-3;
pub const POLE_AGREE: f64 = 0.02;
/// t_p points at δ0 ± 10^-k s
pub const OFFSET_EXPONENTS: [i32; 7] = [11, 12, 13, 14, 15, 16, 17];
/// The critical input timing: t_p above this share of t_pn
pub const CIT_FACTOR: f64 = 1.1;
/// Each edge of the critical input timing is sought between these offsets from δ0 (s), by
/// bisection on the logarithm, to this ratio of the bracket's ends.
pub const CIT_INNER: f64 = 1e-17;
pub const CIT_OUTER: f64 = 200e-12;
pub const CIT_RATIO: f64 = 1.01;
/// τ_m and the t_p points must agree within this share between the last two halvings.
pub const AGREE: f64 = 0.01;
/// Points a side the fit needs
pub const MIN_FIT_POINTS: usize = 4;
/// Crossings of V_m: the hysteresis as a share of VDD, and how many make an oscillation
pub const HYSTERESIS_SHARE: f64 = 0.05;
pub const OSCILLATION_CROSSINGS: u32 = 3;

/// What a run is for: Call runs halt once V_Q and V_QN are SPLIT apart and give only the winner;
/// Full runs go on until both outputs are in their logic regions and give t_p and the crossings.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
pub enum RunKind {
    Call,
    Full,
}

/// The stop condition of a run on outputs `q` and `qn`: SPLIT apart, and for a Full run each in its
/// logic region, held for HOLD. The output that leads must have moved SPLIT from the rail both
/// start at (0 V in a NOR latch, VDD in a NAND latch): an input edge that pushes an output past its
/// rail by coupling is no split.
pub fn split(q: &str, qn: &str, nand: bool, vdd: f64, kind: RunKind) -> Split {
    let leader = if nand { (Edge::Fall, vdd - SPLIT) } else { (Edge::Rise, SPLIT) };
    let rails = (kind == RunKind::Full).then_some(((1.0 - REGION_SHARE) * vdd, REGION_SHARE * vdd));
    Split { a: q.to_string(), b: qn.to_string(), difference: SPLIT, leader, rails, hold: HOLD }
}

/// The sign of V_Q - V_QN where the two are split as a call run's stop condition counts it
pub fn called(q: f64, qn: f64, nand: bool, vdd: f64) -> Option<bool> {
    split("q", "qn", nand, vdd, RunKind::Call).holds(q, qn).then_some(q > qn)
}

/// The release times (t_s, t_r) of the set and reset inputs for δ
pub fn release_times(delta: f64) -> (f64, f64) {
    (RELEASE + (-delta).max(0.0), RELEASE + delta.max(0.0))
}

/// Where the first input edge (a half cosine from RELEASE) reaches the paper's reference level: a
/// falling NOR input at 0.1 VDD, a rising NAND input at 0.9 VDD, each 90 % of its swing, which
/// the cosine makes at acos(1 - 2 0.9) / pi of the edge.
pub fn first_input_crossing() -> f64 {
    RELEASE + EDGE * (1.0 - 2.0 * REGION_SHARE).acos() / std::f64::consts::PI
}

/// Edges that start within GRID_SPAN of the first are sampled at GRID_STEP (s): sampled at the
/// largest step alone, a 5 ps edge moved t_p at equal offsets by 1.3 % between 0.5 and 0.125 ps
/// (fermata__srnor_1 at ss_027C_1v60, 10 fs from δ0, plain ngspice), and by 0.04 % with these.
pub const GRID_STEP: f64 = 0.05e-12;
pub const GRID_SPAN: f64 = 20e-12;

/// The breakpoint grid of decks/latch.sp as PWL pairs, a corner at every step
pub fn grid_pwl() -> String {
    grid_pwl_at(0.0)
}

/// The same grid for a run whose edges start RELEASE after `origin`
pub fn grid_pwl_at(origin: f64) -> String {
    let n = ((EDGE + GRID_SPAN) / GRID_STEP).round() as usize;
    let mut pairs = vec!["0 0".to_string()];
    for k in 0..=n {
        pairs.push(format!("{:e} {}", origin + RELEASE + k as f64 * GRID_STEP, (k + 1) % 2));
    }
    pairs.join(" ")
}

/// The runs' end, the same for every δ: the latest edge's end plus the limit. An end that moved
/// with δ would leave ngspice a last step of |δ| less a round time, far below its least step.
pub fn end_time() -> f64 {
    RELEASE + NOMINAL_DELTA + EDGE + LIMIT
}

/// A run's values as the job's measures give them: q_end and qn_end always; for a Full run q_in
/// and qn_in (where each output last entered the region it moves to), crossings and period (of V_Q
/// about V_m). t_p is from the first input's crossing, first_input_crossing.
pub fn read_run(kind: RunKind, delta: f64, nand: bool, vdd: f64, values: &std::collections::BTreeMap<String, f64>, key: &str) -> Result<LatchRun, String> {
    let get = |n: &str| values.get(n).copied().ok_or_else(|| format!("latch run at delta {delta:e} s: no value {n}"));
    let (q, qn, met) = (get("q_end")?, get("qn_end")?, get("stop_met")?);
    if !(q.is_finite() && qn.is_finite()) || !(met == 0.0 || met == 1.0) {
        return Err(format!("latch run at delta {delta:e} s: outputs {q} and {qn} V, stop met {met}"));
    }
    let met = met == 1.0;
    // Where the stop was met the outputs are still apart at the run's end, since the halt comes a
    // few steps later; where it was not, the end is the limit and calls nothing.
    let q_high = if met {
        Some(called(q, qn, nand, vdd).ok_or_else(|| format!("latch run at delta {delta:e} s: the stop was met, but it ends with outputs {q} and {qn} V"))?)
    } else {
        None
    };
    let mut run = LatchRun { delta, q_high, resolved: false, t_p: None, crossings: None, oscillates: None, frequency: None, key: key.to_string() };
    if kind == RunKind::Call {
        return Ok(run);
    }
    run.resolved = met;
    let crossings = get("crossings")?;
    if !(crossings >= 0.0 && crossings.fract() == 0.0) {
        return Err(format!("latch run at delta {delta:e} s: {crossings} crossings"));
    }
    let n = crossings as u32;
    run.crossings = Some(n);
    // Counted between release and the run's end, which is resolution or the limit
    run.oscillates = Some(n >= OSCILLATION_CROSSINGS);
    if n >= OSCILLATION_CROSSINGS {
        if let Some(p) = values.get("period") {
            if !(*p > 0.0) {
                return Err(format!("latch run at delta {delta:e} s: rising period {p} s"));
            }
            run.frequency = Some(1.0 / p);
        }
    }
    if run.resolved {
        // The output that moves: the one that ends high in a NOR latch, low in a NAND latch
        let q_moves = q_high.unwrap() != nand;
        let name = if q_moves { "q_in" } else { "qn_in" };
        let t_out = get(name)?;
        run.t_p = Some(t_out - first_input_crossing());
    }
    Ok(run)
}

/// The stop condition and measures of a run on outputs `q` and `qn`, with `v_m` the level of the
/// crossings. A Full run measures each output's last entry into the region it moves to (90 %
/// rising, 10 % falling for a NAND latch) and V_Q's crossings of `v_m` with the hysteresis; the
/// first input's crossing is the edge's own (first_input_crossing).
pub fn run_spec(q: &str, qn: &str, nand: bool, vdd: f64, v_m: f64, kind: RunKind) -> (Stop, Vec<Measure>) {
    let (lo, hi) = ((1.0 - REGION_SHARE) * vdd, REGION_SHARE * vdd);
    let (q, qn) = (format!("v({q})"), format!("v({qn})"));
    let stop = Stop { after: 0.0, reach: vec![], split: Some(split(&q, &qn, nand, vdd, kind)), end_is_limit: true };
    let mut measures = vec![Measure::Last { name: "q_end".into(), vec: q.clone() }, Measure::Last { name: "qn_end".into(), vec: qn.clone() }];
    if kind == RunKind::Full {
        let (out_edge, out_level) = if nand { (Edge::Fall, lo) } else { (Edge::Rise, hi) };
        let h = HYSTERESIS_SHARE * vdd;
        measures.extend([
            Measure::LastReach { name: "q_in".into(), vec: q.clone(), edge: out_edge, level: out_level, after: RELEASE },
            Measure::LastReach { name: "qn_in".into(), vec: qn, edge: out_edge, level: out_level, after: RELEASE },
            Measure::Crossings { name: "crossings".into(), vec: q.clone(), level: v_m, hysteresis: h, after: RELEASE },
            Measure::RisingPeriod { name: "period".into(), vec: q, level: v_m, hysteresis: h, after: RELEASE },
        ]);
    }
    (stop, measures)
}

/// What a run of a pass is for
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub enum Purpose {
    /// t_pn at -NOMINAL_DELTA (0) and +NOMINAL_DELTA (1)
    Nominal(usize),
    Start,
    Bisect,
    Point(i8, i32),
    /// A bisection for the pass's i-th other flip
    Flip(usize),
    /// An edge search of the critical input timing (0 below δ0, 1 above) at its offset
    Cit(usize, f64),
}

impl Purpose {
    /// Runs of one group follow only from runs of the same group once the bisection is done, so a
    /// pass's groups can run apart: the nominal runs and the bisection, the t_p points and the
    /// other flips among them, and each edge search of the critical input timing.
    pub fn group(&self) -> usize {
        match self {
            Purpose::Nominal(_) | Purpose::Start | Purpose::Bisect => 0,
            Purpose::Point(..) | Purpose::Flip(_) => 1,
            Purpose::Cit(si, _) => 2 + si,
        }
    }

    pub fn kind(&self) -> RunKind {
        match self {
            Purpose::Start | Purpose::Bisect | Purpose::Flip(_) => RunKind::Call,
            _ => RunKind::Full,
        }
    }

    /// For job names and logs
    pub fn label(&self) -> String {
        match *self {
            Purpose::Nominal(_) => "nominal".into(),
            Purpose::Start => "start".into(),
            Purpose::Bisect => "bisect".into(),
            Purpose::Point(s, k) => format!("point{}{k}", if s < 0 { "-" } else { "+" }),
            Purpose::Flip(i) => format!("flip{i}"),
            Purpose::Cit(s, _) => format!("cit{s}"),
        }
    }
}

/// A run that a pass asks for
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct Request {
    pub purpose: Purpose,
    pub delta: f64,
}

/// A bisection for another flip between two t_p points of one side
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
struct FlipSearch {
    side: i8,
    bisection: Bisection,
    runs: Vec<LatchRun>,
}

/// One pass at one largest timestep: the nominal runs at ±NOMINAL_DELTA, the bisection for δ0
/// from ±START_DELTA, then the t_p points and both edges of the critical input timing, then a
/// bisection for each other flip among the points. It says which runs come next from the runs
/// so far, in whatever order they come back, so that the transistor study can run them at once
/// on many workers and the model latch one after another in one transient.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Pass {
    h: LatchHalving,
    bisection: Option<Bisection>,
    cit: [EdgeSearch; 2],
    cit_started: bool,
    cit_done: [bool; 2],
    points_due: usize,
    /// None until every point is in
    flips: Option<Vec<FlipSearch>>,
}

impl Pass {
    pub fn new(tmax: f64) -> Pass {
        Pass {
            h: LatchHalving { tmax, ..Default::default() },
            bisection: None,
            cit: [EdgeSearch::new(), EdgeSearch::new()],
            cit_started: false,
            cit_done: [false; 2],
            points_due: 0,
            flips: None,
        }
    }

    pub fn tmax(&self) -> f64 {
        self.h.tmax
    }

    /// The nominal runs for t_pn and the bisection's first bracket
    pub fn first(&self) -> Vec<Request> {
        vec![
            Request { purpose: Purpose::Nominal(0), delta: -NOMINAL_DELTA },
            Request { purpose: Purpose::Nominal(1), delta: NOMINAL_DELTA },
            Request { purpose: Purpose::Start, delta: -START_DELTA },
            Request { purpose: Purpose::Start, delta: START_DELTA },
        ]
    }

    /// A run back, and the runs that follow from it
    pub fn take(&mut self, purpose: Purpose, run: LatchRun) -> Result<Vec<Request>, String> {
        match purpose {
            Purpose::Nominal(si) => {
                if !run.resolved {
                    return Err(format!("the nominal run at {:e} s did not resolve by the limit", run.delta));
                }
                self.h.t_pn[si] = run.t_p;
                self.h.nominal.push(run);
                Ok(self.start_cit())
            }
            Purpose::Start => {
                self.h.start.push(run);
                let [a, b] = self.h.start.as_slice() else { return Ok(vec![]) };
                // Ends that agree mean that the latch's runs are not mirror images to 0.1 ps.
                let bisection = Bisection::new(a, b)?;
                let mid = bisection.next();
                self.bisection = Some(bisection);
                Ok(match mid {
                    Some(m) => vec![Request { purpose: Purpose::Bisect, delta: m }],
                    None => self.after_bisection(),
                })
            }
            Purpose::Bisect => {
                let b = self.bisection.as_mut().ok_or("a bisection run before the bisection started")?;
                b.take(&run)?;
                let next = b.next();
                self.h.bisection_runs.push(run);
                Ok(match next {
                    Some(m) => vec![Request { purpose: Purpose::Bisect, delta: m }],
                    None => self.after_bisection(),
                })
            }
            Purpose::Point(side, exponent) => {
                self.h.points.push(LatchPoint { side, exponent, run });
                self.points_due = self.points_due.checked_sub(1).ok_or("a t_p point that was not asked for")?;
                if self.points_due > 0 {
                    return Ok(vec![]);
                }
                self.start_flips()
            }
            Purpose::Flip(i) => {
                let f = self.flips.as_mut().and_then(|f| f.get_mut(i)).ok_or("a run for a flip that is not sought")?;
                f.bisection.take(&run)?;
                f.runs.push(run);
                Ok(f.bisection.next().map(|m| Request { purpose: Purpose::Flip(i), delta: m }).into_iter().collect())
            }
            Purpose::Cit(si, x) => {
                let t_pn = self.h.t_pn[si].ok_or("no t_pn")?;
                self.cit[si].take(x, if run.resolved { run.t_p } else { None }, t_pn);
                self.h.cit_runs.push(run);
                match self.cit[si].next() {
                    Some(x) => {
                        let d0 = self.h.delta0.ok_or("no delta0")?;
                        Ok(vec![Request { purpose: Purpose::Cit(si, x), delta: d0 + cit_sign(si) * x }])
                    }
                    None => {
                        self.cit_done[si] = true;
                        Ok(vec![])
                    }
                }
            }
        }
    }

    /// After the bisection: the t_p points, and the edge searches once t_pn is in
    fn after_bisection(&mut self) -> Vec<Request> {
        let b = self.bisection.as_ref().unwrap();
        let d0 = b.delta0();
        self.h.delta0 = Some(d0);
        self.h.bracket = Some(b.bracket());
        self.h.bisection_steps = b.steps;
        self.h.unresolved_at = b.unresolved_at;
        self.points_due = 2 * OFFSET_EXPONENTS.len();
        let mut out = vec![];
        for side in [-1i8, 1] {
            for k in OFFSET_EXPONENTS {
                out.push(Request { purpose: Purpose::Point(side, k), delta: d0 + side as f64 * 10f64.powi(-k) });
            }
        }
        out.extend(self.start_cit());
        out
    }

    /// The first run of each edge search, once δ0 and both t_pn are in
    fn start_cit(&mut self) -> Vec<Request> {
        if self.cit_started || self.h.delta0.is_none() || self.h.t_pn.iter().any(|t| t.is_none()) {
            return vec![];
        }
        self.cit_started = true;
        let d0 = self.h.delta0.unwrap();
        (0..2)
            .map(|si| {
                let x = self.cit[si].next().expect("a new edge search has a first offset");
                Request { purpose: Purpose::Cit(si, x), delta: d0 + cit_sign(si) * x }
            })
            .collect()
    }

    /// Once every point is in: a bisection for each other flip among them
    fn start_flips(&mut self) -> Result<Vec<Request>, String> {
        let mut searches = vec![];
        for (side, inner, outer) in flip_brackets(&self.h)? {
            let goal = BISECT_WIDTH.max(FLIP_SHARE * (outer.delta - inner.delta).abs());
            let bisection = Bisection::to_width(&inner, &outer, goal).map_err(|e| format!("another flip: {e}"))?;
            searches.push(FlipSearch { side, bisection, runs: vec![] });
        }
        let out = searches.iter().enumerate().filter_map(|(i, f)| Some(Request { purpose: Purpose::Flip(i), delta: f.bisection.next()? })).collect();
        self.flips = Some(searches);
        Ok(out)
    }

    /// Every point, flip and edge is in.
    pub fn done(&self) -> bool {
        self.points_due == 0 && self.flips.as_ref().is_some_and(|f| f.iter().all(|s| s.bisection.done())) && self.cit_done.iter().all(|d| *d)
    }

    /// The halving: the points that leave its fit for other flips, and its own τ_m
    pub fn finish(mut self) -> LatchHalving {
        self.h.cit_edges = [Some(self.cit[0].edge()), Some(self.cit[1].edge())];
        self.h.points.sort_by_key(|q| (q.side, q.exponent));
        self.h.flips = self
            .flips
            .take()
            .unwrap_or_default()
            .into_iter()
            .map(|f| Flip { side: f.side, delta: f.bisection.delta0(), bracket: f.bisection.bracket(), steps: f.bisection.steps, runs: f.runs })
            .collect();
        self.h.flips.sort_by(|a, b| a.delta.total_cmp(&b.delta));
        let deltas: Vec<f64> = self.h.flips.iter().map(|f| f.delta).collect();
        self.h.flip_left_out = flip_left_out(&self.h, &deltas);
        let out = self.h.flip_left_out.clone();
        self.h.tau_m = fit_sides(&self.h, &|side, k| !out.iter().any(|l| l.side == side && l.exponent == k)).ok().map(|f| 0.5 * (f[0].0 + f[1].0));
        self.h
    }
}

fn cit_sign(si: usize) -> f64 {
    if si == 0 {
        -1.0
    } else {
        1.0
    }
}

/// Bisection on δ between two runs that resolved to opposite states
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Bisection {
    /// (δ, Q high) at each end, lo < hi
    lo: (f64, bool),
    hi: (f64, bool),
    pub steps: u32,
    /// The midpoint that had not split by the limit, which ended the bisection
    pub unresolved_at: Option<f64>,
    /// Done at this bracket width (s)
    pub goal: f64,
}

impl Bisection {
    pub fn new(a: &LatchRun, b: &LatchRun) -> Result<Bisection, String> {
        Self::to_width(a, b, BISECT_WIDTH)
    }

    pub fn to_width(a: &LatchRun, b: &LatchRun, goal: f64) -> Result<Bisection, String> {
        let (lo, hi) = if a.delta < b.delta { (a, b) } else { (b, a) };
        let (Some(sl), Some(sh)) = (lo.q_high, hi.q_high) else {
            return Err(format!("bisection: a bracket end did not split by {SPLIT} V (delta {:e} s: {:?}, {:e} s: {:?})", lo.delta, lo.q_high, hi.delta, hi.q_high));
        };
        if sl == sh || lo.delta == hi.delta {
            return Err(format!(
                "bisection: both ends of the bracket [{:e}, {:e}] s resolve with Q {}",
                lo.delta,
                hi.delta,
                if sl { "high" } else { "low" }
            ));
        }
        Ok(Bisection { lo: (lo.delta, sl), hi: (hi.delta, sh), steps: 0, unresolved_at: None, goal })
    }

    pub fn width(&self) -> f64 {
        self.hi.0 - self.lo.0
    }

    /// Done at the width, the step count, an unsplit midpoint, or where the midpoint can no longer
    /// be told from an end in floating point
    pub fn done(&self) -> bool {
        let mid = 0.5 * (self.lo.0 + self.hi.0);
        self.unresolved_at.is_some() || self.width() <= self.goal || self.steps >= BISECT_STEPS || !(self.lo.0 < mid && mid < self.hi.0)
    }

    /// The next midpoint, none once done
    pub fn next(&self) -> Option<f64> {
        if self.done() {
            return None;
        }
        Some(0.5 * (self.lo.0 + self.hi.0))
    }

    pub fn take(&mut self, run: &LatchRun) -> Result<(), String> {
        let mid = 0.5 * (self.lo.0 + self.hi.0);
        if run.delta != mid {
            return Err(format!("bisection: a run at {:e} s, the midpoint is {mid:e} s", run.delta));
        }
        self.steps += 1;
        match run.q_high {
            None => self.unresolved_at = Some(mid),
            Some(s) if s == self.lo.1 => self.lo.0 = mid,
            Some(_) => self.hi.0 = mid,
        }
        Ok(())
    }

    pub fn delta0(&self) -> f64 {
        0.5 * (self.lo.0 + self.hi.0)
    }

    pub fn bracket(&self) -> (f64, f64) {
        (self.lo.0, self.hi.0)
    }

    /// Whether Q ends high below and above the flip
    pub fn winners(&self) -> (bool, bool) {
        (self.lo.1, self.hi.1)
    }
}

/// The winner on each side of δ0 (below, above), from the bisection's first bracket
pub fn side_winners(h: &LatchHalving) -> Option<[bool; 2]> {
    let below = h.start.iter().find(|r| r.delta < 0.0)?.q_high?;
    let above = h.start.iter().find(|r| r.delta > 0.0)?.q_high?;
    Some([below, above])
}

/// Where the winner changes between neighbouring t_p points of one side, from δ0 outward: each
/// change marks another flip between the two runs, (side, inner run, outer run). The innermost
/// reference is the bracket's end on that side. Points that did not resolve call nothing and are
/// passed over.
pub fn flip_brackets(h: &LatchHalving) -> Result<Vec<(i8, LatchRun, LatchRun)>, String> {
    let winners = side_winners(h).ok_or("no winner on one side of the first bracket")?;
    let (lo, hi) = h.bracket.ok_or("no bracket about delta0")?;
    let mut out = vec![];
    for side in [-1i8, 1] {
        let si = side_index(side);
        let end = LatchRun { delta: if side < 0 { lo } else { hi }, q_high: Some(winners[si]), resolved: true, ..Default::default() };
        let mut points: Vec<&LatchRun> = h.points.iter().filter(|p| p.side == side).map(|p| &p.run).filter(|r| r.q_high.is_some()).collect();
        let d0 = h.delta0.ok_or("no delta0")?;
        points.sort_by(|a, b| (a.delta - d0).abs().total_cmp(&(b.delta - d0).abs()));
        let mut inner = end;
        for r in points {
            if r.q_high != inner.q_high {
                out.push((side, inner.clone(), r.clone()));
            }
            inner = r.clone();
        }
    }
    Ok(out)
}

/// The t_p points that leave the fit for other flips (δ of each): a point that resolved to the
/// other side's winner is beyond one, and a point whose offset lies within FLIP_DECADE either side
/// of the distance from δ0 to one is near it.
pub fn flip_left_out(h: &LatchHalving, flips: &[f64]) -> Vec<FlipLeftOut> {
    let (Some(winners), Some(d0)) = (side_winners(h), h.delta0) else { return vec![] };
    // The flip whose distance from δ0 is nearest the offset on a logarithmic scale, one on the
    // point's own side first where two are as near. Mirror flips lie a few fs apart in distance
    // once δ0 is off 0 by as much, so distances within 0.1 % count as equal.
    let closest = |offset: f64, side: i8, among: &mut dyn Iterator<Item = f64>| {
        let far = |f: f64| ((f - d0).abs() / offset).ln().abs();
        let other_side = |f: f64| (f - d0) * side as f64 <= 0.0;
        among.min_by(|&a, &b| {
            if (far(a) - far(b)).abs() <= 1e-3 && other_side(a) != other_side(b) {
                other_side(a).cmp(&other_side(b))
            } else {
                far(a).total_cmp(&far(b))
            }
        })
    };
    let mut out = vec![];
    for p in &h.points {
        let offset = (p.run.delta - d0).abs();
        if p.run.resolved && p.run.q_high.is_some_and(|w| w != winners[side_index(p.side)]) {
            let inside = flips.iter().copied().filter(|f| (f - d0) * p.side as f64 > 0.0 && (f - d0).abs() < offset);
            if let Some(f) = inside.max_by(|a, b| (a - d0).abs().total_cmp(&(b - d0).abs())).or_else(|| closest(offset, p.side, &mut flips.iter().copied())) {
                out.push(FlipLeftOut { side: p.side, exponent: p.exponent, reason: FlipReason::Beyond, flip: f });
                continue;
            }
        }
        let mut near = flips.iter().copied().filter(|f| {
            let distance = (f - d0).abs();
            offset >= distance / FLIP_DECADE && offset <= distance * FLIP_DECADE
        });
        if let Some(f) = closest(offset, p.side, &mut near) {
            out.push(FlipLeftOut { side: p.side, exponent: p.exponent, reason: FlipReason::Near, flip: f });
        }
    }
    out
}

/// The complex poles with a positive real part, one of each conjugate pair, as (real, |imaginary|)
fn growing_pairs(poles: &[(f64, f64)]) -> Vec<(f64, f64)> {
    let mut out: Vec<(f64, f64)> = vec![];
    for &(re, im) in poles {
        if re > 0.0 && im.abs() > 1e-9 * re && !out.iter().any(|p| *p == (re, im.abs())) {
            out.push((re, im.abs()));
        }
    }
    out
}

/// The pole check from pz's operating point and poles: the operating point must be the metastable
/// point, and where the latch does not ring there must be a positive real pole λ, with τ_m within
/// POLE_AGREE of 1/λ. A latch that rings, or whose study has not decided whether it rings, is
/// reported and not judged, because pz's list may be cut short. (the figures, why the study
/// fails where τ_m misses 1/λ)
pub fn judge_pole(v_q: f64, v_qn: f64, poles: &[(f64, f64)], v_m: f64, oscillates: Option<bool>, tau_m: Option<f64>, key: &str) -> (LatchPole, Option<String>) {
    let real = |p: &(f64, f64)| p.1.abs() <= 1e-9 * p.0.abs();
    let lambda = poles.iter().filter(|p| real(p) && p.0 > 0.0).map(|p| p.0).max_by(f64::total_cmp);
    let mut pole = LatchPole {
        v_q,
        v_qn,
        poles: poles.to_vec(),
        lambda,
        tau_pole: lambda.map(|l| 1.0 / l),
        growing_pairs: growing_pairs(poles),
        difference_pct: None,
        failure: None,
        key: key.to_string(),
    };
    if !((v_q - v_qn).abs() < POLE_LANDING && (v_q - v_m).abs() < POLE_LANDING) {
        pole.failure = Some(format!(
            "the operating point V_Q {v_q:.6} V, V_QN {v_qn:.6} V is not the metastable point at V_m {v_m:.6} V (each within {:.0} mV)",
            POLE_LANDING * 1e3
        ));
        return (pole, None);
    }
    if oscillates != Some(false) {
        return (pole, None);
    }
    let Some(tau_pole) = pole.tau_pole else {
        pole.failure = Some(format!("no positive real pole among the {} that pz returned, and the latch does not ring", poles.len()));
        return (pole, None);
    };
    let Some(tau) = tau_m else { return (pole, None) };
    let difference = (tau - tau_pole) / tau_pole;
    pole.difference_pct = Some(100.0 * difference);
    let miss = (!(difference.abs() <= POLE_AGREE)).then(|| {
        format!("tau_m {:.2} ps against 1/lambda {:.2} ps at the metastable point, {:+.2} % (at most {:.0} %)", tau * 1e12, tau_pole * 1e12, 100.0 * difference, 100.0 * POLE_AGREE)
    });
    (pole, miss)
}

/// One edge of the critical input timing, by bisection on ln(offset) between an offset inside
/// (t_p above CIT_FACTOR t_pn) and one outside
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct EdgeSearch {
    pub inside: f64,
    pub outside: f64,
    pub steps: u32,
}

impl EdgeSearch {
    pub fn new() -> EdgeSearch {
        EdgeSearch { inside: CIT_INNER, outside: CIT_OUTER, steps: 0 }
    }

    pub fn next(&self) -> Option<f64> {
        if self.outside / self.inside <= CIT_RATIO {
            return None;
        }
        Some((self.inside * self.outside).sqrt())
    }

    /// A run at `offset` whose t_p (none: unresolved at the limit) is held against t_pn
    pub fn take(&mut self, offset: f64, t_p: Option<f64>, t_pn: f64) {
        self.steps += 1;
        let inside = match t_p {
            Some(t) => t > CIT_FACTOR * t_pn,
            None => true,
        };
        if inside {
            self.inside = offset;
        } else {
            self.outside = offset;
        }
    }

    pub fn edge(&self) -> f64 {
        (self.inside * self.outside).sqrt()
    }
}

impl Default for EdgeSearch {
    fn default() -> Self {
        Self::new()
    }
}

/// τ by least squares of t_p against ln(offset): t_p = t0 - τ ln(offset). (τ, t0)
pub fn fit_tau(points: &[(f64, f64)]) -> Result<(f64, f64), String> {
    if points.len() < MIN_FIT_POINTS {
        return Err(format!("{} points, at least {MIN_FIT_POINTS} needed", points.len()));
    }
    for (x, y) in points {
        if !(*x > 0.0 && x.is_finite() && y.is_finite()) {
            return Err(format!("a point at offset {x:e} s with t_p {y:e} s"));
        }
    }
    let n = points.len() as f64;
    let xs: Vec<f64> = points.iter().map(|p| p.0.ln()).collect();
    let mx = xs.iter().sum::<f64>() / n;
    let my = points.iter().map(|p| p.1).sum::<f64>() / n;
    let sxx: f64 = xs.iter().map(|x| (x - mx).powi(2)).sum();
    if !(sxx > 0.0) {
        return Err("every point at one offset".into());
    }
    let sxy: f64 = xs.iter().zip(points).map(|(x, p)| (x - mx) * (p.1 - my)).sum();
    let slope = sxy / sxx;
    Ok((-slope, my - slope * mx))
}

/// The points of one side from the largest offset inward, less those at the outer end that are not
/// yet on the logarithmic line: the outermost point goes while the fit without it differs by more
/// than AGREE, down to MIN_FIT_POINTS. Near the edge of the critical input timing t_p grows faster
/// than τ_m ln(1/offset) (fermata__srnor_1 at tt_027C_1v80: 134 ps from 1e-11 to 1e-12 s against
/// 65 to 67 ps a decade nearer δ0), which made τ_m 12 % high.
pub fn log_linear_tail(mut points: Vec<(f64, f64)>) -> Result<Vec<(f64, f64)>, String> {
    points.sort_by(|a, b| b.0.total_cmp(&a.0));
    while points.len() > MIN_FIT_POINTS {
        let (with, _) = fit_tau(&points)?;
        let (without, _) = fit_tau(&points[1..])?;
        if (with - without).abs() <= AGREE * without.abs() {
            break;
        }
        points.remove(0);
    }
    Ok(points)
}

/// Side index: 0 for δ below δ0 (R first), 1 above
pub fn side_index(side: i8) -> usize {
    if side < 0 {
        0
    } else {
        1
    }
}

/// The fit of one halving over the points inside its critical input timing that `keep` allows.
/// (τ below δ0, τ above δ0), each with its point count, or why it fails.
pub fn fit_sides(h: &LatchHalving, keep: &dyn Fn(i8, i32) -> bool) -> Result<[(f64, usize); 2], String> {
    let mut out = [(0.0, 0); 2];
    for side in [-1i8, 1] {
        let si = side_index(side);
        let t_pn = h.t_pn[si].ok_or("no t_pn")?;
        let pts: Vec<(f64, f64)> = h
            .points
            .iter()
            .filter(|p| p.side == side && keep(p.side, p.exponent))
            .filter_map(|p| p.run.t_p.map(|t| (10f64.powi(-p.exponent), t)))
            .filter(|(_, t)| *t > CIT_FACTOR * t_pn)
            .collect();
        let name = if side < 0 { "below" } else { "above" };
        let pts = log_linear_tail(pts).map_err(|e| format!("tau_m {name} delta0: {e}"))?;
        let (tau, _) = fit_tau(&pts).map_err(|e| format!("tau_m {name} delta0: {e}"))?;
        if !(tau > 0.0) {
            return Err(format!("tau_m {name} delta0 is {tau:e} s: t_p does not grow towards delta0"));
        }
        out[si] = (tau, pts.len());
    }
    Ok(out)
}

/// The points of `cur` whose t_p moved by more than AGREE from `prev` at the same offset, or that
/// resolved in one and not in the other: (side, exponent, share moved; none where one has no t_p)
pub fn moved_points(prev: &LatchHalving, cur: &LatchHalving) -> Vec<(i8, i32, Option<f64>)> {
    let mut out = vec![];
    for p in &cur.points {
        let q = prev.points.iter().find(|q| q.side == p.side && q.exponent == p.exponent);
        let share = match (q.and_then(|q| q.run.t_p), p.run.t_p) {
            (Some(a), Some(b)) => Some((b - a).abs() / a.abs()),
            _ => None,
        };
        if share.is_none_or(|s| !(s <= AGREE)) {
            out.push((p.side, p.exponent, share));
        }
    }
    out
}

/// The study's figures from its halvings in order: δ0 and its drift, τ_m from the last halving
/// over the points that did not move since the one before, whether τ_m agrees between the two,
/// the oscillation and the critical input timing. `failure` is set where a figure is missing.
pub fn conclude(s: &mut LatchStudy) {
    s.failure = None;
    s.delta0_drift = s.halvings.windows(2).filter_map(|w| Some(w[1].delta0? - w[0].delta0?)).collect();
    let Some(last) = s.halvings.last() else {
        s.failure = Some("no halving ran".into());
        return;
    };
    s.delta0 = last.delta0;
    s.t_pn = last.t_pn;
    s.cit = match (last.delta0, last.cit_edges) {
        (Some(d), [Some(a), Some(b)]) => Some((d - a, d + b)),
        _ => None,
    };
    let n = s.halvings.len();
    let moved = if n >= 2 { moved_points(&s.halvings[n - 2], last) } else { vec![] };
    s.numerically_unresolved = moved.iter().map(|(side, k, share)| crate::charfile::MovedPoint { side: *side, exponent: *k, moved: *share }).collect();
    s.other_flips = last.flips.iter().map(|f| f.delta).collect();
    s.flip_left_out = last.flip_left_out.clone();
    // A point near another flip in either of the two halvings leaves both fits
    let near_flip: Vec<(i8, i32)> = s.halvings[n.saturating_sub(2)..].iter().flat_map(|h| h.flip_left_out.iter().map(|l| (l.side, l.exponent))).collect();
    let keep = |side: i8, k: i32| !moved.iter().any(|m| m.0 == side && m.1 == k) && !near_flip.contains(&(side, k));
    let fit = fit_sides(last, &keep);
    match &fit {
        Ok([(a, na), (b, nb)]) => {
            s.tau_sides = Some((*a, *b));
            s.fit_points = (*na, *nb);
            let tau = 0.5 * (a + b);
            s.tau_m = Some(tau);
            s.rate = Some(1.0 / tau);
        }
        Err(e) => {
            s.tau_sides = None;
            s.tau_m = None;
            s.rate = None;
            s.failure = Some(e.clone());
        }
    }
    s.converged = false;
    if n >= 2 {
        let prev = fit_sides(&s.halvings[n - 2], &keep);
        if let (Ok(p), Ok(c)) = (&prev, &fit) {
            let (tp, tc) = (0.5 * (p[0].0 + p[1].0), 0.5 * (c[0].0 + c[1].0));
            s.tau_change = Some((tc - tp) / tp);
            s.converged = ((tc - tp) / tp).abs() <= AGREE;
        }
    }
    if s.failure.is_none() && !s.converged {
        s.failure = Some(match s.tau_change {
            Some(c) => format!("tau_m moved by {:.2} % between the last two halvings (at most {:.0} %)", 100.0 * c, 100.0 * AGREE),
            None => "tau_m has no earlier halving to agree with".into(),
        });
    }
    // Oscillation over the points inside the critical input timing that did not move
    let inside: Vec<&LatchRun> = last
        .points
        .iter()
        .filter(|p| keep(p.side, p.exponent))
        .filter(|p| match (p.run.t_p, last.t_pn[side_index(p.side)]) {
            (Some(t), Some(n)) => t > CIT_FACTOR * n,
            _ => false,
        })
        .map(|p| &p.run)
        .collect();
    let osc: Vec<&LatchRun> = inside.iter().copied().filter(|r| r.oscillates == Some(true)).collect();
    s.oscillation_runs = (osc.len(), inside.len());
    s.oscillates = if inside.is_empty() { None } else { Some(2 * osc.len() > inside.len()) };
    let mut f: Vec<f64> = osc.iter().filter_map(|r| r.frequency).collect();
    f.sort_by(|a, b| a.total_cmp(b));
    s.frequency = if s.oscillates == Some(true) && !f.is_empty() { Some(median(&f)) } else { None };
}

fn median(sorted: &[f64]) -> f64 {
    let n = sorted.len();
    if n % 2 == 1 {
        sorted[n / 2]
    } else {
        0.5 * (sorted[n / 2 - 1] + sorted[n / 2])
    }
}

/// Whether another halving is due after the halvings so far
pub fn another_halving(s: &LatchStudy) -> bool {
    s.halvings.len() < 1 + MAX_HALVINGS && !s.converged
}

/// One line of a study's figures (ps, GHz, 1/ns)
pub fn summary(s: &LatchStudy) -> String {
    let ps = |x: Option<f64>| x.map(|v| format!("{:.4}", v * 1e12)).unwrap_or_else(|| "-".into());
    let mut t = format!(
        "{} halvings, delta0 {} ps (drift {}), t_pn {}/{} ps, tau_m {} ps ({}/{}, {} and {} points), rate {} /ns, CIT {}, oscillates {} ({} of {}), f {} GHz",
        s.halvings.len(),
        ps(s.delta0),
        s.delta0_drift.iter().map(|d| format!("{:.4}", d * 1e12)).collect::<Vec<_>>().join(" "),
        ps(s.t_pn[0]),
        ps(s.t_pn[1]),
        ps(s.tau_m),
        ps(s.tau_sides.map(|t| t.0)),
        ps(s.tau_sides.map(|t| t.1)),
        s.fit_points.0,
        s.fit_points.1,
        s.rate.map(|r| format!("{:.3}", r * 1e-9)).unwrap_or_else(|| "-".into()),
        s.cit.map(|(a, b)| format!("[{:.4}, {:.4}] ps", a * 1e12, b * 1e12)).unwrap_or_else(|| "-".into()),
        match s.oscillates {
            Some(true) => "yes",
            Some(false) => "no",
            None => "-",
        },
        s.oscillation_runs.0,
        s.oscillation_runs.1,
        s.frequency.map(|f| format!("{:.3}", f * 1e-9)).unwrap_or_else(|| "-".into()),
    );
    if let Some(p) = &s.pole {
        t.push_str(&format!(", 1/lambda {} ps", ps(p.tau_pole)));
    }
    if !s.other_flips.is_empty() {
        t.push_str(&format!(", other flips at {} ps, {} points left out", s.other_flips.iter().map(|d| format!("{:+.4}", d * 1e12)).collect::<Vec<_>>().join(" "), s.flip_left_out.len()));
    }
    if let Some(e) = &s.failure {
        t.push_str(&format!("; no figure: {e}"));
    }
    t
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::charfile::LatchPoint;
    use std::collections::BTreeMap;

    /// A latch whose winner flips at δ0 and whose t_p is t0 + τ ln(1e-11 / |δ - δ0|) near it
    fn modelled(delta: f64, kind: RunKind, d0: f64, tau: f64) -> LatchRun {
        let x = (delta - d0).abs().max(1e-22);
        let t_p = 100e-12 + tau * (1e-11 / x).ln().max(0.0);
        let mut r = LatchRun { delta, q_high: Some(delta > d0), ..Default::default() };
        if kind == RunKind::Full {
            r.resolved = true;
            r.t_p = Some(t_p);
            r.crossings = Some(1);
            r.oscillates = Some(false);
        }
        r
    }

    // A pass driven to its end one run at a time, the order the model latch's runs come back in,
    // and the same pass with every run of a round back at once in reverse order: the same halving
    #[test]
    fn a_pass_gives_its_halving_in_any_order_of_runs() {
        let (d0, tau) = (3e-16, 30e-12);
        let mut halvings = vec![];
        for reverse in [false, true] {
            let mut pass = Pass::new(1e-12);
            let mut queue: Vec<Request> = pass.first();
            let mut runs = 0;
            while !queue.is_empty() {
                let round: Vec<Request> = if reverse { queue.drain(..).rev().collect() } else { vec![queue.remove(0)] };
                for r in round {
                    runs += 1;
                    queue.extend(pass.take(r.purpose, modelled(r.delta, r.purpose.kind(), d0, tau)).unwrap());
                }
                assert!(runs < 500);
            }
            assert!(pass.done());
            let h = pass.finish();
            assert!((h.delta0.unwrap() - d0).abs() <= BISECT_WIDTH, "{:?}", h.delta0);
            assert!((h.tau_m.unwrap() - tau).abs() < 1e-3 * tau, "{:?}", h.tau_m);
            assert_eq!(h.points.len(), 14);
            assert!(h.flips.is_empty() && h.cit_edges.iter().all(|e| e.is_some()));
            halvings.push(h);
        }
        assert_eq!(halvings[0].delta0, halvings[1].delta0);
        assert_eq!(halvings[0].points.iter().map(|p| p.run.t_p).collect::<Vec<_>>(), halvings[1].points.iter().map(|p| p.run.t_p).collect::<Vec<_>>());
    }

    // Start runs whose winners agree end the pass: the flip is not within 0.1 ps of the centre.
    #[test]
    fn a_pass_whose_start_runs_agree_fails() {
        let mut pass = Pass::new(1e-12);
        let d0 = 0.3e-12;
        assert!(pass.take(Purpose::Start, modelled(-START_DELTA, RunKind::Call, d0, 30e-12)).unwrap().is_empty());
        let e = pass.take(Purpose::Start, modelled(START_DELTA, RunKind::Call, d0, 30e-12)).unwrap_err();
        assert!(e.contains("both ends of the bracket") && e.contains("resolve with Q low"), "{e}");
        let mut nominal = modelled(-NOMINAL_DELTA, RunKind::Full, 0.0, 30e-12);
        nominal.resolved = false;
        assert!(Pass::new(1e-12).take(Purpose::Nominal(0), nominal).unwrap_err().contains("did not resolve"));
    }

    fn run(delta: f64, q_high: Option<bool>) -> LatchRun {
        LatchRun { delta, q_high, resolved: q_high.is_some(), t_p: None, crossings: None, oscillates: None, frequency: None, key: String::new() }
    }

    // A latch whose winner flips at 3.3 ps: the bisection closes on it from ±200 ps.
    #[test]
    fn bisection_closes_on_the_flip() {
        let flip = 3.3e-12;
        let mut b = Bisection::new(&run(200e-12, Some(false)), &run(-200e-12, Some(true))).unwrap();
        while let Some(d) = b.next() {
            b.take(&run(d, Some(d < flip))).unwrap();
        }
        assert!(b.width() <= BISECT_WIDTH, "{b:?}");
        assert!((b.delta0() - flip).abs() < 1e-18);
        assert!(b.steps < BISECT_STEPS && b.unresolved_at.is_none());
        // A run at the wrong point is refused
        let mut c = Bisection::new(&run(-1e-12, Some(true)), &run(1e-12, Some(false))).unwrap();
        assert!(c.take(&run(0.5e-12, Some(true))).is_err());
    }

    #[test]
    fn a_bracket_whose_ends_agree_fails() {
        let e = Bisection::new(&run(-200e-12, Some(true)), &run(200e-12, Some(true))).unwrap_err();
        assert!(e.contains("both ends"), "{e}");
        assert!(Bisection::new(&run(-200e-12, None), &run(200e-12, Some(true))).unwrap_err().contains("did not split"));
    }

    // A midpoint that has not split ends the bisection at the last bracket whose midpoints resolved.
    #[test]
    fn an_unsplit_midpoint_ends_the_bisection() {
        let mut b = Bisection::new(&run(-4e-12, Some(true)), &run(4e-12, Some(false))).unwrap();
        b.take(&run(0.0, Some(true))).unwrap();
        b.take(&run(2e-12, None)).unwrap();
        assert!(b.done() && b.next().is_none());
        assert_eq!(b.bracket(), (0.0, 4e-12));
        assert_eq!(b.unresolved_at, Some(2e-12));
    }

    #[test]
    fn the_bisection_stops_at_its_step_count() {
        // 60 steps from a bracket of 2 s about 0 end at 1.7e-18 s, short of 1e-18 s
        let mut b = Bisection::new(&run(-1.0, Some(true)), &run(1.0, Some(false))).unwrap();
        while let Some(d) = b.next() {
            b.take(&run(d, Some(d < 0.0))).unwrap();
        }
        assert_eq!(b.steps, BISECT_STEPS);
        assert!(b.width() > BISECT_WIDTH && b.width() < 2.0 * BISECT_WIDTH);
    }

    // Synthetic t_p = t0 - τ ln|δ| with noise of ±0.5 % of τ: the fit recovers τ within 0.5 %.
    #[test]
    fn the_fit_recovers_tau_from_noisy_points() {
        let (tau, t0) = (700e-12, -20e-9);
        let noise = [0.004, -0.005, 0.002, 0.005, -0.003, -0.001, 0.003];
        let pts: Vec<(f64, f64)> = OFFSET_EXPONENTS.iter().zip(noise).map(|(k, n)| {
            let x = 10f64.powi(-k);
            (x, t0 - tau * x.ln() + n * tau)
        }).collect();
        let (t, _) = fit_tau(&pts).unwrap();
        assert!((t - tau).abs() / tau < 0.005, "{t:e}");
        assert!(fit_tau(&pts[..3]).unwrap_err().contains("at least 4"));
        assert!(fit_tau(&[(1e-12, 1.0), (1e-12, 2.0), (1e-12, 3.0), (1e-12, 4.0)]).is_err());
        assert!(fit_tau(&[(0.0, 1.0), (1e-12, 2.0), (1e-13, 3.0), (1e-14, 4.0)]).is_err());
    }

    // An edge of the critical input timing at 2.5 ps: t_p = t_pn + τ ln(2.5 ps / offset) inside.
    #[test]
    fn the_edge_search_finds_where_t_p_passes_the_share() {
        let (t_pn, tau, edge) = (300e-12, 50e-12, 2.5e-12);
        // t_p = 1.1 t_pn at the edge
        let tp = |x: f64| t_pn * CIT_FACTOR + tau * (edge / x).ln();
        let mut s = EdgeSearch::new();
        while let Some(x) = s.next() {
            s.take(x, Some(tp(x)), t_pn);
        }
        assert!((s.edge() / edge - 1.0).abs() < 0.006, "{}", s.edge());
        assert!(s.steps <= 12);
        // An unresolved run counts as inside
        let mut u = EdgeSearch::new();
        let x = u.next().unwrap();
        u.take(x, None, t_pn);
        assert_eq!(u.inside, x);
    }

    fn values(pairs: &[(&str, f64)]) -> BTreeMap<String, f64> {
        pairs.iter().map(|(k, v)| (k.to_string(), *v)).collect()
    }

    // A NOR latch's run: QN wins and rises, so t_p is to QN's entry; a NAND latch's: the output
    // that ends low moves.
    #[test]
    fn a_run_reads_its_winner_and_t_p() {
        let v = values(&[("stop_met", 1.0), ("q_end", 0.01), ("qn_end", 1.79), ("q_in", 1e-9), ("qn_in", 300e-12), ("crossings", 1.0)]);
        let r = read_run(RunKind::Full, 1e-12, false, 1.8, &v, "k").unwrap();
        assert_eq!(r.q_high, Some(false));
        // The input at 90 % of its swing: 50 ps + 5 ps acos(-0.8) / pi = 53.97584 ps
        assert!(r.resolved && (r.t_p.unwrap() - (300e-12 - 53.97584e-12)).abs() < 1e-17, "{:?}", r.t_p);
        assert_eq!(r.oscillates, Some(false));
        let r = read_run(RunKind::Full, 1e-12, true, 1.8, &v, "k").unwrap();
        assert!((r.t_p.unwrap() - (1e-9 - 53.97584e-12)).abs() < 1e-17);
        // Not resolved at the limit: a run that is apart there calls nothing and has no t_p
        let w = values(&[("stop_met", 0.0), ("q_end", 0.9), ("qn_end", 0.6), ("crossings", 0.0)]);
        let r = read_run(RunKind::Full, 1e-12, false, 1.8, &w, "k").unwrap();
        assert_eq!((r.q_high, r.resolved, r.t_p), (None, false, None));
        let r = read_run(RunKind::Call, 1e-12, false, 1.8, &values(&[("stop_met", 0.0), ("q_end", 0.8), ("qn_end", 0.1)]), "k").unwrap();
        assert_eq!(r.q_high, None);
        // Met, and just past the split either way
        let r = read_run(RunKind::Call, 0.0, false, 1.8, &values(&[("stop_met", 1.0), ("q_end", 0.9001), ("qn_end", 0.8)]), "k").unwrap();
        assert_eq!(r.q_high, Some(true));
        let r = read_run(RunKind::Call, 0.0, false, 1.8, &values(&[("stop_met", 1.0), ("q_end", 0.8), ("qn_end", 0.9001)]), "k").unwrap();
        assert_eq!(r.q_high, Some(false));
        // Met but not apart at the end, an output pushed below its rail, a missing or garbled value
        assert!(read_run(RunKind::Call, 0.0, false, 1.8, &values(&[("stop_met", 1.0), ("q_end", 0.8), ("qn_end", 0.75)]), "k").unwrap_err().contains("stop was met"));
        assert!(read_run(RunKind::Call, 0.0, false, 1.8, &values(&[("stop_met", 1.0), ("q_end", 0.05), ("qn_end", -0.3)]), "k").is_err());
        assert!(read_run(RunKind::Call, 0.0, false, 1.8, &values(&[("stop_met", 1.0), ("q_end", 0.8)]), "k").unwrap_err().contains("qn_end"));
        assert!(read_run(RunKind::Call, 0.0, false, 1.8, &values(&[("q_end", 0.8), ("qn_end", 0.1)]), "k").unwrap_err().contains("stop_met"));
        assert!(read_run(RunKind::Call, 0.0, false, 1.8, &values(&[("stop_met", 0.5), ("q_end", 0.8), ("qn_end", 0.1)]), "k").is_err());
        assert!(read_run(RunKind::Full, 0.0, false, 1.8, &values(&[("stop_met", 1.0), ("q_end", 0.0), ("qn_end", 1.8)]), "k").unwrap_err().contains("crossings"));
        // Three crossings oscillate, and the frequency is from the rising period
        let o = values(&[("stop_met", 1.0), ("q_end", 1.8), ("qn_end", 0.0), ("q_in", 1e-9), ("crossings", 3.0), ("period", 200e-12)]);
        let r = read_run(RunKind::Full, 0.0, false, 1.8, &o, "k").unwrap();
        assert_eq!(r.oscillates, Some(true));
        assert!((r.frequency.unwrap() - 5e9).abs() < 1.0);
        let o2 = values(&[("stop_met", 1.0), ("q_end", 1.8), ("qn_end", 0.0), ("q_in", 1e-9), ("crossings", 2.0), ("period", 200e-12)]);
        let r = read_run(RunKind::Full, 0.0, false, 1.8, &o2, "k").unwrap();
        assert_eq!((r.oscillates, r.frequency), (Some(false), None));
    }

    fn halving(tmax: f64, delta0: f64, tau: f64, t_pn: f64, bump: f64) -> LatchHalving {
        let mut points = vec![];
        for side in [-1i8, 1] {
            for k in OFFSET_EXPONENTS {
                let x = 10f64.powi(-k);
                let mut r = run(delta0 + side as f64 * x, Some(side < 0));
                // Inside the critical timing for every point: t_p = t_pn + τ ln(1e-10 / x)
                let extra = if k == 17 { bump } else { 0.0 };
                r.t_p = Some(t_pn + tau * (1e-10 / x).ln() + extra);
                r.crossings = Some(1);
                r.oscillates = Some(false);
                points.push(LatchPoint { side, exponent: k, run: r });
            }
        }
        LatchHalving { tmax, delta0: Some(delta0), t_pn: [Some(t_pn), Some(t_pn)], points, cit_edges: [Some(1e-11), Some(1e-11)], ..Default::default() }
    }

    // Two halvings with τ 1 % apart converge; 1.2 % apart do not; a point that moved is left out.
    // With t_pn = 5 ns each point moves by less than 1 % when τ moves by 1.2 %: t_p at 1e-17 s is
    // 5 ns + 700 ps ln 1e7 = 16.28 ns and moves by 8.5 ps ln 1e7 = 137 ps, 0.84 %.
    #[test]
    fn convergence_is_judged_on_tau_and_equal_offsets() {
        let mut s = LatchStudy { halvings: vec![halving(2e-12, 4e-12, 700e-12, 5e-9, 0.0), halving(1e-12, 3e-12, 707e-12, 5e-9, 0.0)], ..Default::default() };
        conclude(&mut s);
        assert!(s.converged, "{:?}", s.failure);
        assert!(s.numerically_unresolved.is_empty());
        assert!((s.tau_m.unwrap() - 707e-12).abs() < 1e-15);
        assert!(s.delta0_drift.len() == 1 && (s.delta0_drift[0] + 1e-12).abs() < 1e-24);
        let mut t = LatchStudy { halvings: vec![halving(2e-12, 4e-12, 700e-12, 5e-9, 0.0), halving(1e-12, 3e-12, 708.5e-12, 5e-9, 0.0)], ..Default::default() };
        conclude(&mut t);
        assert!(t.numerically_unresolved.is_empty());
        assert!(!t.converged && t.failure.as_ref().unwrap().contains("moved by 1.21 %"), "{:?}", t.failure);
        assert!(another_halving(&t));
        // A point that moved by 3.7 % is left out of both fits and named
        let mut u = LatchStudy { halvings: vec![halving(2e-12, 4e-12, 700e-12, 5e-9, 0.0), halving(1e-12, 3e-12, 700e-12, 5e-9, 600e-12)], ..Default::default() };
        conclude(&mut u);
        assert!(u.converged, "{:?}", u.failure);
        assert_eq!(u.numerically_unresolved.len(), 2);
        assert_eq!(u.fit_points, (6, 6));
        assert!((u.tau_m.unwrap() - 700e-12).abs() < 1e-15);
        assert!(!another_halving(&u));
        // The critical input timing is δ0 less the lower edge to δ0 plus the upper
        let (a, b) = u.cit.unwrap();
        assert!((a - (3e-12 - 1e-11)).abs() < 1e-24 && (b - (3e-12 + 1e-11)).abs() < 1e-24);
    }

    // Fewer than four points a side inside the critical timing fails τ_m; the halving limit holds.
    #[test]
    fn too_few_points_inside_fail_tau() {
        let mut h = halving(2e-12, 0.0, 700e-12, 500e-12, 0.0);
        // Only three points above δ0 exceed 1.1 t_pn
        for p in h.points.iter_mut().filter(|p| p.side > 0 && p.exponent < 15) {
            p.run.t_p = Some(500e-12);
        }
        let mut s = LatchStudy { halvings: vec![h.clone(), h], ..Default::default() };
        conclude(&mut s);
        assert!(s.tau_m.is_none() && s.failure.as_ref().unwrap().contains("above delta0: 3 points"), "{:?}", s.failure);
        let full = LatchStudy { halvings: vec![LatchHalving::default(); 1 + MAX_HALVINGS], ..Default::default() };
        assert!(!another_halving(&full));
    }

    // Oscillation is decided by most of the inside points, and a latch that does not oscillate has
    // no frequency.
    #[test]
    fn oscillation_takes_most_points_and_the_median_frequency() {
        let mut h = halving(1e-12, 0.0, 700e-12, 500e-12, 0.0);
        for (i, p) in h.points.iter_mut().enumerate() {
            if i < 8 {
                p.run.oscillates = Some(true);
                p.run.frequency = Some(3e9 + i as f64 * 1e8);
            }
        }
        let mut s = LatchStudy { halvings: vec![h.clone(), h.clone()], ..Default::default() };
        conclude(&mut s);
        assert_eq!(s.oscillates, Some(true));
        assert_eq!(s.oscillation_runs, (8, 14));
        assert!((s.frequency.unwrap() - 3.35e9).abs() < 1.0);
        for p in h.points.iter_mut().skip(6) {
            p.run.oscillates = Some(false);
        }
        let mut t = LatchStudy { halvings: vec![h.clone(), h], ..Default::default() };
        conclude(&mut t);
        assert_eq!((t.oscillates, t.frequency), (Some(false), None));
    }

    #[test]
    fn the_grid_covers_both_close_edges_in_rising_steps() {
        let g: Vec<f64> = grid_pwl().split_whitespace().step_by(2).map(|t| t.parse().unwrap()).collect();
        assert_eq!(g.len(), 2 + 500);
        assert_eq!(g[1], RELEASE);
        assert!((g[g.len() - 1] - (RELEASE + EDGE + GRID_SPAN)).abs() < 1e-21);
        assert!(g.windows(2).all(|w| w[1] - w[0] > 0.99 * GRID_STEP || w[0] == 0.0));
    }

    // t_p = t0 + 30 ps ln(1/x) near δ0, with 70 ps and 30 ps more at the two outer offsets
    #[test]
    fn the_fit_leaves_out_outer_points_off_the_line() {
        let tau = 30e-12;
        let pts: Vec<(f64, f64)> = OFFSET_EXPONENTS
            .iter()
            .map(|k| {
                let x = 10f64.powi(-k);
                let extra = match k {
                    11 => -100e-12,
                    12 => -30e-12,
                    _ => 0.0,
                };
                (x, 1e-9 - tau * x.ln() + extra)
            })
            .collect();
        let kept = log_linear_tail(pts.clone()).unwrap();
        assert_eq!(kept.len(), 5);
        assert!((fit_tau(&kept).unwrap().0 - tau).abs() < 1e-18);
        assert!(fit_tau(&pts).unwrap().0 > 1.1 * tau);
        // Points on the line stay, and four are never cut further
        let line: Vec<(f64, f64)> = pts.iter().map(|(x, _)| (*x, 1e-9 - tau * x.ln())).collect();
        assert_eq!(log_linear_tail(line.clone()).unwrap().len(), 7);
        assert_eq!(log_linear_tail(pts[..4].to_vec()).unwrap().len(), 4);
    }

    /// A halving about δ0 = 0 whose first bracket calls Q high below and low above, with t_p points
    /// at the given offsets of the side above, each with its winner
    fn flipped(points: &[(f64, bool)]) -> LatchHalving {
        let start = vec![run(-START_DELTA, Some(true)), run(START_DELTA, Some(false))];
        let points = points
            .iter()
            .enumerate()
            .map(|(i, (x, q))| {
                let mut r = run(*x, Some(*q));
                r.t_p = Some(1e-9);
                LatchPoint { side: 1, exponent: 11 + i as i32, run: r }
            })
            .collect();
        LatchHalving { start, delta0: Some(0.0), bracket: Some((-1e-19, 1e-19)), points, ..Default::default() }
    }

    // A flip at 2 ps above δ0: the point at 3 ps resolves to the other winner and is beyond it, and
    // the two points between it and δ0 bracket it
    #[test]
    fn a_point_beyond_another_flip_brackets_it_and_leaves_the_fit() {
        let h = flipped(&[(1e-13, false), (1e-12, false), (3e-12, true)]);
        let b = flip_brackets(&h).unwrap();
        assert_eq!(b.len(), 1);
        assert_eq!((b[0].0, b[0].1.delta, b[0].2.delta), (1, 1e-12, 3e-12));
        let mut search = Bisection::to_width(&b[0].1, &b[0].2, FLIP_SHARE * 2e-12).unwrap();
        while let Some(d) = search.next() {
            search.take(&run(d, Some(d > 2e-12))).unwrap();
        }
        assert!((search.delta0() - 2e-12).abs() < 2e-15 && search.steps <= 11, "{search:?}");
        let out = flip_left_out(&h, &[2e-12]);
        // 1e-13 s is a twentieth of the distance and stays; 1e-12 s is near; 3e-12 s is beyond
        assert_eq!(out.len(), 2, "{out:?}");
        assert_eq!((out[0].exponent, out[0].reason), (12, FlipReason::Near));
        assert_eq!((out[1].exponent, out[1].reason, out[1].flip), (13, FlipReason::Beyond, 2e-12));
        // The side's own winner all the way out: no flip
        assert!(flip_brackets(&flipped(&[(1e-13, false), (1e-12, false)])).unwrap().is_empty());
        // A point that did not resolve is passed over
        let mut u = flipped(&[(1e-13, false), (1e-12, false), (3e-12, true)]);
        u.points[1].run.q_high = None;
        assert_eq!(flip_brackets(&u).unwrap()[0].1.delta, 1e-13);
    }

    // Offsets at 0.09, 0.11, 9 and 11 times the distance to a flip below δ0 at -1 ps, each
    // resolving to its own side's winner: 0.11 and 9 leave the fit, 0.09 and 11 stay.
    #[test]
    fn points_within_a_decade_of_another_flip_leave_the_fit() {
        let d = 1e-12;
        let h = flipped(&[(0.09 * d, false), (0.11 * d, false), (9.0 * d, false), (11.0 * d, false)]);
        let out = flip_left_out(&h, &[-d]);
        let kept: Vec<i32> = (11..15).filter(|k| !out.iter().any(|l| l.exponent == *k)).collect();
        assert_eq!(kept, [11, 14], "{out:?}");
        assert!(out.iter().all(|l| l.reason == FlipReason::Near && l.flip == -d));
        // Of two flips, a point is named with the one whose distance is nearer its offset, and of
        // two mirror flips with the one on its own side, in either order
        for flips in [[-d, 5e-15], [5e-15, -d]] {
            let out = flip_left_out(&h, &flips);
            assert_eq!(out.iter().find(|l| l.exponent == 12).unwrap().flip, -d, "{out:?}");
        }
        for flips in [[-d, d], [d, -d]] {
            let out = flip_left_out(&h, &flips);
            assert!(out.iter().all(|l| l.flip == d), "{out:?}");
        }
        // δ0 a tenth of a femtosecond off 0, so that the mirror flips' distances differ
        let mut off = h.clone();
        off.delta0 = Some(1e-16);
        for flips in [[-d, d], [d, -d]] {
            let out = flip_left_out(&off, &flips);
            assert!(out.iter().all(|l| l.flip == d), "{out:?}");
        }
    }

    // The bisection starts from ±0.1 ps, and ends that call alike fail.
    #[test]
    fn the_first_bracket_is_a_tenth_of_a_picosecond_about_the_centre() {
        let b = Bisection::new(&run(-START_DELTA, Some(true)), &run(START_DELTA, Some(false))).unwrap();
        assert_eq!(b.bracket(), (-START_DELTA, START_DELTA));
        assert_eq!(b.winners(), (true, false));
        let e = Bisection::new(&run(-START_DELTA, Some(false)), &run(START_DELTA, Some(false))).unwrap_err();
        assert!(e.contains("both ends") && e.contains("-1e-13"), "{e}");
        assert_eq!(side_winners(&flipped(&[])), Some([true, false]));
        assert_eq!(side_winners(&LatchHalving::default()), None);
    }

    const V_M: f64 = 0.7858;
    const POLES: [(f64, f64); 4] = [(-4.87e13, 0.0), (-1.6e11, 0.0), (3.4948e10, 0.0), (-8.06e10, 0.0)];

    // 1/λ = 28.614 ps: τ_m 1.9 % above agrees, 2.1 % above and below miss.
    #[test]
    fn the_pole_rule_holds_tau_within_two_percent() {
        let tau = 1.0 / 3.4948e10;
        let (p, miss) = judge_pole(V_M, V_M, &POLES, V_M, Some(false), Some(1.019 * tau), "k");
        assert!(miss.is_none() && p.failure.is_none(), "{miss:?}");
        assert!((p.tau_pole.unwrap() - 28.614e-12).abs() < 1e-15 && (p.difference_pct.unwrap() - 1.9).abs() < 1e-9);
        for share in [1.021, 0.979] {
            let (p, miss) = judge_pole(V_M, V_M, &POLES, V_M, Some(false), Some(share * tau), "k");
            assert!(p.failure.is_none());
            assert!(miss.unwrap().contains("1/lambda 28.61 ps"));
        }
        // Of two positive real poles the larger is λ, in either order
        for two in [[(3.4948e10, 0.0), (1e9, 0.0)], [(1e9, 0.0), (3.4948e10, 0.0)]] {
            assert_eq!(judge_pole(V_M, V_M, &two, V_M, Some(false), Some(tau), "k").0.lambda, Some(3.4948e10));
        }
    }

    #[test]
    fn a_latch_that_rings_is_reported_whatever_its_poles() {
        for poles in [&POLES[..], &[(2.69e10, 3.97e10), (2.69e10, -3.97e10), (4.06e10, 0.0)][..], &[(-1e11, 0.0)][..], &[][..]] {
            let (p, miss) = judge_pole(V_M, V_M, poles, V_M, Some(true), Some(273e-12), "k");
            assert!(p.failure.is_none() && miss.is_none() && p.difference_pct.is_none(), "{poles:?}");
        }
        let (p, _) = judge_pole(V_M, V_M, &[(2.69e10, 3.97e10), (2.69e10, -3.97e10), (4.06e10, 0.0)], V_M, Some(true), None, "k");
        assert_eq!(p.growing_pairs, [(2.69e10, 3.97e10)]);
        assert!((p.tau_pole.unwrap() - 24.63e-12).abs() < 0.01e-12);
    }

    #[test]
    fn no_positive_real_pole_where_the_latch_does_not_ring_fails() {
        let stable = [(-4.87e13, 0.0), (-1.6e11, 0.0), (2.0e10, 1e10), (2.0e10, -1e10)];
        let (p, miss) = judge_pole(V_M, V_M, &stable, V_M, Some(false), Some(28e-12), "k");
        assert!(p.failure.unwrap().contains("no positive real pole") && miss.is_none());
        let (p, _) = judge_pole(V_M, V_M, &[], V_M, Some(false), Some(28e-12), "k");
        assert!(p.failure.unwrap().contains("among the 0"));
    }

    // The operating point 2 mV off V_m, or the outputs 2 mV apart, is no metastable point; 0.9 mV is.
    #[test]
    fn an_operating_point_off_v_m_fails() {
        let tau = 1.0 / 3.4948e10;
        for (q, qn) in [(V_M + 2e-3, V_M + 2e-3), (V_M, V_M + 2e-3), (V_M - 2e-3, V_M - 2e-3)] {
            let (p, _) = judge_pole(q, qn, &POLES, V_M, Some(true), Some(tau), "k");
            assert!(p.failure.unwrap().contains("not the metastable point"), "{q} {qn}");
        }
        let (p, miss) = judge_pole(V_M + 0.9e-3, V_M + 0.9e-3, &POLES, V_M, Some(false), Some(tau), "k");
        assert!(p.failure.is_none() && miss.is_none());
        assert!(judge_pole(f64::NAN, V_M, &POLES, V_M, Some(false), Some(tau), "k").0.failure.is_some());
    }

    #[test]
    fn release_times_follow_the_sign_of_delta() {
        assert_eq!(release_times(2e-12), (RELEASE, RELEASE + 2e-12));
        assert_eq!(release_times(-2e-12), (RELEASE + 2e-12, RELEASE));
        assert_eq!(end_time(), RELEASE + NOMINAL_DELTA + EDGE + LIMIT);
    }
}
