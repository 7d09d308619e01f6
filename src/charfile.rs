//! The files of build/char/, in SI units

use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::Path;

/// One timing arc: related_pin to output, in one sensitising side state.
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct ArcTables {
    pub related_pin: String,
    pub output: String,
    /// Liberty's timing_sense: positive_unate, negative_unate or non_unate.
    pub timing_sense: String,
    /// Side inputs at their sensitising level, e.g. {"B": false} for a NOR2 arc from A.
    pub side_state: BTreeMap<String, bool>,
    /// input_net_transition (s)
    pub index_1: Vec<f64>,
    /// total_output_net_capacitance (F)
    pub index_2: Vec<f64>,
    /// values[i][j] at index_1[i], index_2[j] (s). A table on three axes holds Liberty's own rows:
    /// row i * index_2.len() + j gives the values at index_3. A latch arc has one input edge, so
    /// the two tables of the other output edge are empty.
    pub cell_rise: Vec<Vec<f64>>,
    pub cell_fall: Vec<Vec<f64>>,
    pub rise_transition: Vec<Vec<f64>>,
    pub fall_transition: Vec<Vec<f64>>,
    pub between_points: BetweenPoints,
    /// Liberty's timing_type: combinational, preset or clear
    #[serde(default = "combinational")]
    pub timing_type: String,
    /// For a latch arc through both gates: the output that switches first, whose load is index_3
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub related_output_pin: Option<String>,
    /// related_out_total_output_net_capacitance (F); empty for a table on two axes
    #[serde(default, skip_serializing_if = "Vec::is_empty")]
    pub index_3: Vec<f64>,
}

fn combinational() -> String {
    "combinational".into()
}

/// A latch input's min_pulse_width: the least width at which related_output_pin reaches 90 % of
/// its swing within 1.1 t_pn, rounded up to 1 ps, with the grid's largest load and with its first
/// load on both outputs
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct PulseWidth {
    pub related_pin: String,
    pub related_output_pin: String,
    /// A high pulse (rise_constraint) or a low one (fall_constraint)
    pub high: bool,
    /// Width between the pulse's two threshold crossings (s)
    pub width: f64,
    /// related_pin_transition, the grid's slowest slew (s), and the load on each output (F) of the
    /// search that gave the width
    pub slew: f64,
    pub load: f64,
    /// Input threshold to related_output_pin's 90 % level under a held input at that load (s)
    pub t_pn: f64,
    pub bisection_steps: u32,
    /// 0.7 times width, and the share of its swing that related_output_pin ends at there; the
    /// latch must not set
    pub short_width: f64,
    pub short_end_share: f64,
    /// The search with the grid's largest load on both outputs: the load (F), t_pn and width (s)
    pub largest_load: f64,
    pub largest_t_pn: f64,
    pub largest_width: f64,
    /// The grid's first load (F), t_pn there, and when related_output_pin reached 90 % there under
    /// largest_width (none if never)
    pub first_load: f64,
    pub first_t_pn: f64,
    pub first_reach: Option<f64>,
    /// Every search of the input, at the grid's slowest and fastest slews: the width written is
    /// the widest
    #[serde(default)]
    pub searches: Vec<PulseSearchWidth>,
}

/// One min_pulse_width search's slew, the load of its width, t_pn there and the width (s, F)
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct PulseSearchWidth {
    pub slew: f64,
    pub load: f64,
    pub t_pn: f64,
    pub width: f64,
}

/// An arc measured but left out of the written library, with its measured error
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct ArcLeftOut {
    pub related_pin: String,
    pub output: String,
    pub reason: String,
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq, Default)]
pub struct BetweenPoints {
    pub rounds: u32,
    pub points_checked: u32,
    /// error / max(pct * |sim|, ps), so 1.0 is at the limit
    pub worst_ratio: f64,
    pub worst_table: String,
    pub worst_slew: f64,
    pub worst_load: f64,
    /// The load on a latch's other output there (F)
    #[serde(default)]
    pub worst_related_load: f64,
    pub worst_sim: f64,
    pub worst_interp: f64,
    pub added_index_1: Vec<f64>,
    pub added_index_2: Vec<f64>,
    #[serde(default, skip_serializing_if = "Vec::is_empty")]
    pub added_index_3: Vec<f64>,
    pub passed: bool,
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct PinCap {
    /// The largest of the edge's charges up to the first output crossing (PinSpread's rise and
    /// fall) at the slew `slew` over every load of the spread (nldm::written_pin_cap) (F)
    pub rise_capacitance: f64,
    pub fall_capacitance: f64,
    /// Taken at this slew (s)
    pub slew: f64,
    /// The figures over every slew of the grid at two loads
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub spread: Option<PinSpread>,
}

/// A pin's capacitance over the grid's slews at a few output loads. Tables are [load][slew] (F).
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct PinSpread {
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    /// The charge up to the first output crossing over the swing covered by then (up to the input
    /// threshold where the edge moves no output)
    pub rise: Vec<Vec<f64>>,
    pub fall: Vec<Vec<f64>>,
    /// The charge up to the input threshold over that part of the swing
    pub rise_to_threshold: Vec<Vec<f64>>,
    pub fall_to_threshold: Vec<Vec<f64>>,
    /// Charge over the whole swing in the same runs
    pub rise_over_swing: Vec<Vec<f64>>,
    pub fall_over_swing: Vec<Vec<f64>>,
    pub least_rise: f64,
    pub largest_rise: f64,
    pub least_fall: f64,
    pub largest_fall: f64,
    /// Least and largest ratio of a point's figure, either of the two, to its charge over swing,
    /// either edge
    pub least_ratio: f64,
    pub largest_ratio: f64,
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct RunInfo {
    pub command: String,
    pub fermata_build_id: String,
    pub ngspice_version: String,
    pub started_utc: String,
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct CellChar {
    pub cell: String,
    pub corner: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
    pub run: RunInfo,
    pub pins: BTreeMap<String, PinCap>,
    pub arcs: Vec<ArcTables>,
    /// Cache keys of every job behind these figures
    pub cache_keys: Vec<String>,
    /// The current-source model's figures, where the CSM step ran
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub csm: Option<CsmFigures>,
    /// The paper's gate parameters, where the cell is a latch's gate
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub gate: Option<GateFigures>,
    /// A latch's min_pulse_width on each input
    #[serde(default, skip_serializing_if = "Vec::is_empty")]
    pub pulse_widths: Vec<PulseWidth>,
    /// Arcs that `arcs` holds no tables for, because they were left out
    #[serde(default, skip_serializing_if = "Vec::is_empty")]
    pub arcs_left_out: Vec<ArcLeftOut>,
    /// A latch's transistor-level study (latch.rs)
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub latch: Option<LatchStudy>,
    /// A latch built from its gate's models, against the transistor latch
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub model_latch: Option<ModelLatch>,
}

/// The latch built from its gate's written models at one corner (build/csm/CORNER/LATCH.sp), run
/// through the transistor study's passes, and its errors against the transistor latch (%, s)
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq, Default)]
pub struct ModelLatch {
    /// Where build/csm/CORNER/LATCH.sp is written
    pub written: bool,
    /// Why it is not: its gate's model left out, a study that failed or a figure that missed, with
    /// both errors
    pub left_out: Option<String>,
    /// The model latch's own study, where it ran
    pub study: Option<LatchStudy>,
    /// 100 |rate - transistor rate| / transistor rate, and the same for the frequency where the
    /// transistor latch oscillates
    pub rate_error_pct: Option<f64>,
    pub frequency_error_pct: Option<f64>,
    /// Whether the model latch's oscillates is the transistor latch's
    pub oscillation_agrees: Option<bool>,
    /// The larger of the rate error and the frequency error (where it counts), each over 5 %
    pub worst_share: Option<f64>,
    /// Seconds of its runs spent reading the tables (its read job's analysis, an operating point,
    /// once a run) and of the runs' whole analyses, cached runs as their entries give them
    pub setup_seconds: Option<f64>,
    pub analysis_seconds: f64,
}

/// One run of decks/latch.sp at input timing δ (s)
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq, Default)]
pub struct LatchRun {
    pub delta: f64,
    /// The sign of V_Q - V_QN once it exceeded 100 mV; none where it had not by the limit
    pub q_high: Option<bool>,
    /// Both outputs in their logic regions before the limit (runs that go on to resolution)
    pub resolved: bool,
    /// From the first input's crossing to the moving output's last entry into its region (s)
    pub t_p: Option<f64>,
    /// Crossings of V_m by V_Q with the hysteresis, from release to the run's end
    pub crossings: Option<u32>,
    pub oscillates: Option<bool>,
    /// From the rising crossings (Hz), where it oscillates
    pub frequency: Option<f64>,
    /// The run's cache key
    pub key: String,
}

/// A t_p point at δ0 + side 10^-exponent s
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq, Default)]
pub struct LatchPoint {
    pub side: i8,
    pub exponent: i32,
    pub run: LatchRun,
}

/// A point left out of the fit: it moved by more than 1 % between the last two halvings (none:
/// it has a t_p in one and not in the other)
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq, Default)]
pub struct MovedPoint {
    pub side: i8,
    pub exponent: i32,
    pub moved: Option<f64>,
}

/// Another flip than the one at δ0: where the winner changes between two t_p points of one side
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq, Default)]
pub struct Flip {
    pub side: i8,
    /// The midpoint of the last bracket (s), the bracket and the bisection's steps
    pub delta: f64,
    pub bracket: (f64, f64),
    pub steps: u32,
    pub runs: Vec<LatchRun>,
}

/// Why a t_p point left the fit: it resolved to the other side's winner, beyond another flip, or
/// its offset lies within a decade of the distance to another flip
#[derive(Debug, Clone, Copy, Serialize, Deserialize, PartialEq)]
pub enum FlipReason {
    Beyond,
    Near,
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct FlipLeftOut {
    pub side: i8,
    pub exponent: i32,
    pub reason: FlipReason,
    /// The flip it is beyond or near (s)
    pub flip: f64,
}

/// One pass of the study at one largest timestep
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq, Default)]
pub struct LatchHalving {
    pub tmax: f64,
    /// t_p at δ = -200 ps and +200 ps, and those runs
    pub t_pn: [Option<f64>; 2],
    pub nominal: Vec<LatchRun>,
    /// The bisection's first bracket, δ = ±0.1 ps, whose calls differ by symmetry
    #[serde(default)]
    pub start: Vec<LatchRun>,
    pub delta0: Option<f64>,
    /// The last bracket, the bisection's steps, and the midpoint that had not split by the limit
    pub bracket: Option<(f64, f64)>,
    pub bisection_steps: u32,
    pub unresolved_at: Option<f64>,
    pub bisection_runs: Vec<LatchRun>,
    pub points: Vec<LatchPoint>,
    /// Offsets below and above δ0 of the critical input timing's edges (s), and their runs
    pub cit_edges: [Option<f64>; 2],
    pub cit_runs: Vec<LatchRun>,
    /// τ_m of this halving alone, over its points inside the critical input timing
    pub tau_m: Option<f64>,
    /// Other flips found among the t_p points, and the points that leave the fit for them
    #[serde(default)]
    pub flips: Vec<Flip>,
    #[serde(default)]
    pub flip_left_out: Vec<FlipLeftOut>,
}

/// The pole analysis at the latch's DC metastable point (V, 1/s, s)
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq, Default)]
pub struct LatchPole {
    /// The operating point that pz started from, against the gate's V_m
    pub v_q: f64,
    pub v_qn: f64,
    /// Every pole that pz returned, (real, imaginary); its search may stop short of the full list
    pub poles: Vec<(f64, f64)>,
    /// The largest positive real pole and 1/λ, and the complex pairs with a positive real part
    pub lambda: Option<f64>,
    pub tau_pole: Option<f64>,
    pub growing_pairs: Vec<(f64, f64)>,
    /// 100 (τ_m - 1/λ) / (1/λ), where the latch does not ring and both exist
    pub difference_pct: Option<f64>,
    /// Why the check failed: the operating point off the metastable point, or no positive real
    /// pole where the latch does not ring
    pub failure: Option<String>,
    pub key: String,
}

/// The transistor-level latch study of one latch at one corner (s, Hz)
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq, Default)]
pub struct LatchStudy {
    /// The latch's gate and its V_m (from decks/transfer.sp), the level of the crossings
    pub gate: String,
    pub v_m: Option<f64>,
    pub halvings: Vec<LatchHalving>,
    /// From the last halving, and δ0's change from each halving to the next
    pub delta0: Option<f64>,
    pub delta0_drift: Vec<f64>,
    pub t_pn: [Option<f64>; 2],
    /// The critical input timing as an interval of δ
    pub cit: Option<(f64, f64)>,
    /// τ_m below and above δ0 with their point counts, τ_m (their mean) and the rate 1/τ_m
    pub tau_sides: Option<(f64, f64)>,
    pub fit_points: (usize, usize),
    pub tau_m: Option<f64>,
    pub rate: Option<f64>,
    /// (τ_m - τ_m before) / τ_m before, over the same points, between the last two halvings
    pub tau_change: Option<f64>,
    pub converged: bool,
    pub numerically_unresolved: Vec<MovedPoint>,
    /// The last halving's other flips (s) and the points that left its fit for them
    #[serde(default)]
    pub other_flips: Vec<f64>,
    #[serde(default)]
    pub flip_left_out: Vec<FlipLeftOut>,
    /// The pole at the metastable point, a second simulation of τ_m
    #[serde(default)]
    pub pole: Option<LatchPole>,
    /// Whether most of the points inside the critical input timing oscillate: (oscillating, all)
    pub oscillates: Option<bool>,
    pub oscillation_runs: (usize, usize),
    pub frequency: Option<f64>,
    /// Why a figure is missing
    pub failure: Option<String>,
    /// Every run's cache key, the transfer's first
    pub cache_keys: Vec<String>,
    /// Runs and their seconds of analysis, cached runs not counted
    pub runs: u32,
    pub analysis_seconds: f64,
}

/// A latch gate's parameters at one corner (V, s, 1/s), each with the runs that made it
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq, Default)]
pub struct GateFigures {
    /// The input driven, and the other input's level
    pub feedback: String,
    pub idle_level: f64,
    /// From decks/transfer.sp: V_m = F(V_L, V_m), G = -dF/dV there, the last sweep step and rounds
    pub v_m: Option<f64>,
    pub g_transfer: Option<f64>,
    pub transfer_step: Option<f64>,
    pub transfer_rounds: u32,
    pub transfer_runs: Vec<String>,
    /// From the stage tables at the chain's own fixed point V_m_csm: the product of the stage gains,
    /// and each stage's (V_in, V_out, gain)
    pub v_m_csm: Option<f64>,
    pub g_csm: Option<f64>,
    pub csm_stages: Vec<(f64, f64, f64)>,
    pub csm_runs: Vec<String>,
    /// 100 |G_csm - G_transfer| / G_transfer, and whether it holds the bound
    pub g_error_pct: Option<f64>,
    pub g_agrees: Option<bool>,
    /// From decks/step.sp: times from the input's 50 % crossing to 28.3 % and 63.2 % of the output
    /// swing, for the output rising and falling
    pub t28_rise: Option<f64>,
    pub t63_rise: Option<f64>,
    pub t28_fall: Option<f64>,
    pub t63_fall: Option<f64>,
    /// RC and tau averaged over rise and fall
    pub rc: Option<f64>,
    pub tau: Option<f64>,
    pub step_runs: Vec<String>,
    /// alpha, region, G_c, frequency and resolution rate; only where both G agree
    pub prediction: Option<crate::gate::Prediction>,
    /// Why a figure is missing: a failed run, or G outside the bound
    pub failure: Option<String>,
}

/// What the CSM step measured for one (cell, corner)
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq, Default)]
pub struct CsmFigures {
    /// build/csm/CORNER/CELL.sp where it was written
    pub written: bool,
    /// The measured error or failed job that left the model out
    pub left_out: Option<String>,
    /// Each stage input's switching point: (stage, input, V), where I_out(V, V) = 0
    pub switching_points: Vec<(usize, String, f64)>,
    /// Worst share of the capacitance bound over the direct check points, and its entry
    pub capacitance_worst_share: Option<f64>,
    pub capacitance_worst: Option<String>,
    /// The worst share and entry over the grid points alone, and over the in-use points alone
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub capacitance_worst_grid: Option<String>,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub capacitance_worst_in_use: Option<String>,
    pub capacitance_points: usize,
    /// Worst share of the delay and slew bound over the unseen points, and its point
    pub playback_worst_share: Option<f64>,
    pub playback_worst: Option<String>,
    /// The worst delay and the worst transition on their own
    #[serde(default)]
    pub playback_worst_delay: Option<String>,
    #[serde(default)]
    pub playback_worst_transition: Option<String>,
    pub playback_points: usize,
    /// Cache keys of the extraction, check and playback jobs
    pub cache_keys: Vec<String>,
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct LeftOut {
    pub cell: String,
    /// Measured error or failed job
    pub reason: String,
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct Manifest {
    pub corner: String,
    pub run: RunInfo,
    /// The source tree's hash (tree::hash) when the run started
    pub source_tree: String,
    /// Cells with a build/lib/CORNER/cells/CELL.lib
    pub written: Vec<String>,
    pub left_out: Vec<LeftOut>,
    /// Cells with a build/csm/CORNER/CELL.sp
    #[serde(default)]
    pub csm_written: Vec<String>,
    #[serde(default)]
    pub csm_left_out: Vec<LeftOut>,
    /// Arcs of written cells that their cell files leave out
    #[serde(default)]
    pub arcs_left_out: Vec<ManifestArc>,
    /// Latches with a build/csm/CORNER/LATCH.sp, and those left out with both errors
    #[serde(default)]
    pub model_latch_written: Vec<String>,
    #[serde(default)]
    pub model_latch_left_out: Vec<LeftOut>,
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct ManifestArc {
    pub cell: String,
    pub related_pin: String,
    pub output: String,
    pub reason: String,
}

/// Writes through a temporary name and a rename, so that no reader sees half a file.
pub fn write_atomic(path: &Path, text: &str) -> Result<(), String> {
    let dir = path.parent().ok_or_else(|| format!("{}: no parent folder", path.display()))?;
    std::fs::create_dir_all(dir).map_err(|e| format!("{}: {e}", dir.display()))?;
    let tmp = dir.join(format!(
        ".{}.tmp{}",
        path.file_name().and_then(|s| s.to_str()).unwrap_or("out"),
        std::process::id()
    ));
    std::fs::write(&tmp, text).map_err(|e| format!("{}: {e}", tmp.display()))?;
    std::fs::rename(&tmp, path).map_err(|e| format!("{}: {e}", path.display()))
}
