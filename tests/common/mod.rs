//! Stage extraction at tt_027C_1v80 through the built binary's workers, for the CSM tests

use fermata_check::char::{run_phase, Setup};
use fermata_check::charfile::RunInfo;
use fermata_check::csm::CellModel;
use fermata_check::ngspice::pool::Pool;
use fermata_check::steps::csm::CsmStep;
use fermata_check::steps::Ctx;
use std::path::{Path, PathBuf};

/// Each named cell's model (every cell of the root's library when none is named), by cell name
pub fn extract(root: &Path, work: &Path, names: &[&str]) -> Vec<(String, CellModel)> {
    std::env::set_var("PDK_ROOT", std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into()));
    let su = Setup::read(root).unwrap();
    let corners = su.limits.select(&["tt_027C_1v80".to_string()]).unwrap();
    let cells: Vec<&fermata_check::cells::Cell> =
        if names.is_empty() { su.lib.cells.iter().collect() } else { names.iter().map(|n| su.cell(n).unwrap()).collect() };
    let run = RunInfo { command: "test".into(), fermata_build_id: "test".into(), ngspice_version: String::new(), started_utc: String::new() };
    let ctx = Ctx { root, build: work, setup: &su, corners: &corners, cells: &cells, run: &run };
    let mut step = CsmStep::new(&ctx).unwrap();
    let mut pool = Pool::with_executable(4, &work.join("run"), None, PathBuf::from(env!("CARGO_BIN_EXE_fermata-check"))).unwrap();
    run_phase(&mut pool, &mut [&mut step]).unwrap();
    pool.shutdown();
    assert!(step.failures().is_empty(), "{:?}", step.failures());
    step.models().into_iter().map(|(ci, _, m)| (cells[ci].name.clone(), m.unwrap().0)).collect()
}
