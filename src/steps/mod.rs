//! The steps of `fermata-check char`. A step turns each (cell, corner) into jobs, takes their
//! outcomes as they arrive (and may add jobs), and afterwards writes its outputs. char.rs only
//! schedules the steps' jobs in one growing batch a phase, caches and writes the manifests.

pub mod capacitance;
pub mod csm;
pub mod gate;
pub mod latch;
pub mod nldm;
pub mod playback;

use crate::cells::Cell;
use crate::char::Setup;
use crate::charfile::RunInfo;
use crate::corners::Corner;
use crate::ngspice::pool::{Outcome, PoolJob};
use std::path::Path;

/// What every step reads
pub struct Ctx<'a> {
    pub root: &'a Path,
    pub build: &'a Path,
    pub setup: &'a Setup,
    pub corners: &'a [Corner],
    pub cells: &'a [&'a Cell],
    pub run: &'a RunInfo,
}

/// A check's outcome for one (cell, corner): its points, the cache keys of its jobs and its figure
/// or why there is none
pub struct Checked<T> {
    pub cell: usize,
    pub corner: Corner,
    pub points: usize,
    pub keys: Vec<String>,
    pub result: Result<T, String>,
}

/// A job and the step's own tag for its outcome
pub type Tagged = (PoolJob, u64);

pub trait Step {
    fn name(&self) -> &'static str;
    /// Circuits the step loads, for the run's statistics
    fn circuits(&self) -> usize;
    fn first_jobs(&mut self) -> Result<Vec<Tagged>, String>;
    fn outcome(&mut self, tag: u64, out: &Outcome) -> Vec<Tagged>;
}

/// The failure text of a job, with its commands and log
pub fn failure_text(out: &Outcome) -> Option<String> {
    let Outcome::Failed(f) = out else { return None };
    let mut msg = format!("{}: {}", f.id, f.error);
    if !f.log.is_empty() {
        msg.push_str(&format!("\n    commands: {}\n    log: {}", f.commands.join("; "), f.log.join("\n         ")));
    }
    Some(msg)
}
