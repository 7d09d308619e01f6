//! `fermata-check char`: every cell at every corner through the session pool. The steps' jobs
//! join one growing batch, and each step may add jobs as its results come in. Each (cell, corner)
//! output is written only when every job behind it passed, and each corner's manifest last.

use crate::cells::{self, Cell};
use crate::charfile::{write_atomic, CsmFigures, LeftOut, Manifest, RunInfo};
use crate::corners::Locked;
use crate::csm;
use crate::kit;
use crate::liberty;
use crate::ngspice::cache::{Cache, BUILD_ID};
use crate::ngspice::pool::{cpu_seconds_children, Outcome, Pool, PoolJob};
use crate::corners::Corner;
use crate::steps::capacitance::CapacitanceStep;
use crate::steps::csm::CsmStep;
use crate::steps::gate::GateStep;
use crate::steps::latch::LatchStudyStep;
use crate::steps::playback::PlaybackStep;
use crate::steps::nldm::{NldmStep, Written};
use crate::steps::{Ctx, Step};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

pub struct Options {
    pub root: PathBuf,
    pub build: PathBuf,
    pub corners: Vec<String>,
    pub cells: Vec<String>,
    pub jobs: usize,
    pub cache: bool,
    pub command: String,
}

/// The kit's device models for a kit name: sky130 through libs.tech/combined.
pub fn models_path(kit: &str, pdk_root: &Path) -> Result<PathBuf, String> {
    match kit {
        "sky130hd" => {
            let p = pdk_root.join("sky130A/libs.tech/combined/sky130.lib.spice");
            if p.is_file() {
                Ok(p)
            } else {
                Err(format!("the kit's models are missing: {}", p.display()))
            }
        }
        other => Err(format!("kit '{other}' is not known to fermata-check (known: sky130hd)")),
    }
}

pub fn pdk_root() -> Result<PathBuf, String> {
    std::env::var("PDK_ROOT").ok().filter(|s| !s.is_empty()).map(PathBuf::from).ok_or_else(|| "PDK_ROOT is not set: the kit is read from $PDK_ROOT".to_string())
}

fn utc_now() -> String {
    let out = std::process::Command::new("date").args(["-u", "+%Y-%m-%dT%H:%M:%SZ"]).output();
    out.ok().map(|o| String::from_utf8_lossy(&o.stdout).trim().to_string()).unwrap_or_default()
}

fn remove_if_present(p: &Path) -> Result<(), String> {
    match std::fs::remove_file(p) {
        Ok(()) => Ok(()),
        Err(e) if e.kind() == std::io::ErrorKind::NotFound => Ok(()),
        Err(e) => Err(format!("{}: {e}", p.display())),
    }
}

/// A model's subcircuit and its folder of tables
fn remove_model(csm_root: &Path, corner: &str, cell: &str) -> Result<(), String> {
    remove_if_present(&csm_root.join(corner).join(format!("{cell}.sp")))?;
    let dir = csm_root.join(corner).join(cell);
    match std::fs::remove_dir_all(&dir) {
        Ok(()) => Ok(()),
        Err(e) if e.kind() == std::io::ErrorKind::NotFound => Ok(()),
        Err(e) => Err(format!("{}: {e}", dir.display())),
    }
}

pub fn char_paths(build: &Path, corner: &str, cell: &str) -> [PathBuf; 3] {
    [
        build.join("char").join(corner).join(format!("{cell}.json")),
        build.join("lib").join(corner).join("cells").join(format!("{cell}.lib")),
        build.join("csm").join(corner).join(format!("{cell}.sp")),
    ]
}

/// What every command that simulates reads first: limits and corners, cells, the kit's header
/// and models.
pub struct Setup {
    pub limits: Locked,
    pub lib: cells::Library,
    pub kit_text: String,
    pub header: kit::KitHeader,
    pub models: PathBuf,
    pub tu: f64,
    pub cu: f64,
}

impl Setup {
    pub fn read(root: &Path) -> Result<Setup, String> {
        let limits = Locked::read(root)?;
        let lib = cells::load_library(root)?;
        let pdk = pdk_root()?;
        let kit_path = kit::kit_liberty_path(&limits.kit, &pdk)?;
        let kit_text = std::fs::read_to_string(&kit_path).map_err(|e| format!("{}: {e}", kit_path.display()))?;
        let mut header = kit::read_header(&kit_text).map_err(|e| format!("{}: {e}", kit_path.display()))?;
        header.driver_waveform = crate::driver::Shape::read(root)?.waveform(&header.driver_waveform);
        let models = models_path(&limits.kit, &pdk)?;
        let tu = header.time_unit_s()?;
        let cu = header.cap_unit_f()?;
        Ok(Setup { limits, lib, kit_text, header, models, tu, cu })
    }

    pub fn cell(&self, name: &str) -> Result<&Cell, String> {
        self.lib.cells.iter().find(|c| c.name == name).ok_or_else(|| format!("cell '{name}' is not in cells/library.toml"))
    }
}

/// Jobs and analysis seconds of one step in a run
#[derive(Debug, Clone, Default, serde::Serialize)]
pub struct StepStats {
    pub jobs_run: u32,
    pub jobs_cached: u32,
    pub jobs_failed: u32,
    /// Of the jobs run, not those taken from the cache
    pub analysis_seconds: f64,
}

/// Runs the steps' jobs in one growing batch, each outcome to the step that asked for it, and
/// returns each step's figures by name.
pub fn run_phase(pool: &mut Pool, steps: &mut [&mut dyn Step]) -> Result<BTreeMap<String, StepStats>, String> {
    let mut batch: Vec<PoolJob> = vec![];
    let mut owner: Vec<(usize, u64)> = vec![];
    for (si, st) in steps.iter_mut().enumerate() {
        let jobs = st.first_jobs().map_err(|e| format!("{}: {e}", st.name()))?;
        eprintln!("char: {} first jobs of {}", jobs.len(), st.name());
        for (pj, tag) in jobs {
            batch.push(pj);
            owner.push((si, tag));
        }
    }
    let mut stats: Vec<StepStats> = vec![StepStats::default(); steps.len()];
    pool.run_growing(batch, |i, out| {
        let (si, tag) = owner[i];
        let st = &mut stats[si];
        match out {
            Outcome::Ok { cached: true, .. } => st.jobs_cached += 1,
            Outcome::Ok { result, .. } => {
                st.jobs_run += 1;
                st.analysis_seconds += result.analysis_seconds;
            }
            Outcome::Failed(_) => st.jobs_failed += 1,
        }
        let more = steps[si].outcome(tag, out);
        let mut jobs = vec![];
        for (pj, t) in more {
            jobs.push(pj);
            owner.push((si, t));
        }
        jobs
    });
    Ok(steps.iter().map(|st| st.name().to_string()).zip(stats).collect())
}

pub fn run(o: &Options) -> Result<i32, String> {
    let t_start = std::time::Instant::now();
    let su = Setup::read(&o.root)?;
    let corners = su.limits.select(&o.corners)?;
    let tree = crate::tree::hash(&o.root)?;
    let chosen: Vec<&Cell> = if o.cells.is_empty() {
        su.lib.cells.iter().collect()
    } else {
        o.cells.iter().map(|n| su.cell(n)).collect::<Result<_, _>>()?
    };

    let cache = if o.cache { Some(Cache::new(o.build.join("cache"))) } else { None };
    let mut pool = Pool::new(o.jobs, &o.build.join("run"), cache)?;
    let csm_root = o.build.join("csm");
    std::fs::create_dir_all(&csm_root).map_err(|e| format!("{}: {e}", csm_root.display()))?;
    pool.set_input_dir(&csm_root.canonicalize().map_err(|e| format!("{}: {e}", csm_root.display()))?);
    let run_info = RunInfo {
        command: o.command.clone(),
        fermata_build_id: BUILD_ID.to_string(),
        ngspice_version: pool.ngspice_version.clone(),
        started_utc: utc_now(),
    };

    // Old outputs and manifests go first, so that a run that stops leaves nothing to merge.
    for c in &corners {
        remove_if_present(&o.build.join("char").join(&c.name).join("manifest.json"))?;
        for cell in &chosen {
            for p in char_paths(&o.build, &c.name, &cell.name) {
                remove_if_present(&p)?;
            }
            remove_model(&o.build.join("csm"), &c.name, &cell.name)?;
        }
    }

    // A latch has Liberty of its own; its models are its gate's.
    let ctx = Ctx { root: &o.root, build: &o.build, setup: &su, corners: &corners, cells: &chosen, run: &run_info };
    let gate_cells: Vec<&Cell> = chosen.iter().copied().filter(|c| c.kind == crate::cells::Kind::Combinational).collect();
    let in_chosen: Vec<usize> = gate_cells.iter().map(|g| chosen.iter().position(|c| c.name == g.name).unwrap()).collect();
    let gate_ctx = Ctx { cells: &gate_cells, ..ctx };
    let mut nldm_step = NldmStep::new(&ctx)?;
    let mut csm_step = CsmStep::new(&gate_ctx)?;
    let mut gate_step = GateStep::new(&gate_ctx)?;
    let mut latch_step = LatchStudyStep::new(&ctx)?;
    let circuits = nldm_step.circuits() + csm_step.circuits() + gate_step.circuits() + latch_step.circuits();
    eprintln!("char: {} cells at {} corners, {} circuits, {} workers", chosen.len(), corners.len(), circuits, o.jobs);
    let mut step_stats = run_phase(&mut pool, &mut [&mut latch_step, &mut nldm_step, &mut csm_step, &mut gate_step])?;

    // Models
    let mut failed_jobs: Vec<String> = csm_step.failures();
    let (studies, study_failures) = latch_step.finish();
    failed_jobs.extend(study_failures);
    let studies: BTreeMap<(String, String), crate::charfile::LatchStudy> = studies.into_iter().map(|(ci, c, s)| ((c.name, chosen[ci].name.clone()), s)).collect();
    let mut figures: BTreeMap<(String, String), CsmFigures> = BTreeMap::new();
    let header = vec![
        format!("Generated by fermata-check ({}); do not edit.", o.command),
        format!("Made from the ngspice runs of fermata-check char, build {BUILD_ID}, {}; their cache keys are in build/char/CORNER/CELL.json.", run_info.ngspice_version),
    ];
    for (ci, corner, m) in csm_step.models() {
        let cell = gate_cells[ci];
        let mut f = CsmFigures::default();
        match m {
            Ok((model, vms, keys)) => {
                f.switching_points = vms;
                f.cache_keys = keys;
                match csm::writer::write(&model, &csm_root, &header) {
                    Ok(_) => f.written = true,
                    Err(e) => {
                        failed_jobs.push(format!("{} at {}: CSM writer: {e}", cell.name, corner.name));
                        f.left_out = Some(format!("the writer failed: {e}"));
                    }
                }
            }
            Err(e) => f.left_out = Some(e),
        }
        figures.insert((corner.name.clone(), cell.name.clone()), f);
    }

    // Gate parameters. A model whose G misses the transfer's is left out.
    let mut gates: BTreeMap<(String, String), crate::charfile::GateFigures> = BTreeMap::new();
    for (ci, corner, g) in gate_step.finish(&csm_step) {
        let cell = gate_cells[ci];
        if let Some(e) = &g.failure {
            if g.g_agrees == Some(false) {
                if let Some(f) = figures.get_mut(&(corner.name.clone(), cell.name.clone())) {
                    f.left_out.get_or_insert(e.clone());
                }
            } else {
                failed_jobs.push(format!("{} at {}: gate parameters: {e}", cell.name, corner.name));
            }
        }
        gates.insert((corner.name.clone(), cell.name.clone()), g);
    }

    // Checks of the written models that are still kept: capacitances and playback
    let written: Vec<(usize, Corner)> = gate_cells
        .iter()
        .enumerate()
        .flat_map(|(ci, cell)| corners.iter().filter(|c| figures.get(&(c.name.clone(), cell.name.clone())).is_some_and(|f| f.written && f.left_out.is_none())).map(move |c| (ci, c.clone())))
        .collect();
    let mut cap_step = CapacitanceStep::new(&gate_ctx, &csm_root, &written)?;
    let transition = |ci: usize, corner: &str, pin: &str, e: crate::nldm::InEdge, slew: f64, load: f64| nldm_step.transition(in_chosen[ci], corner, pin, e, slew, load);
    let mut playback_step = PlaybackStep::new(&gate_ctx, &csm_root, &written, &transition)?;

    // Model latches: where the gate's model is kept so far and the transistor latch has its V_m,
    // LATCH.sp is written and studied beside the gates' checks; it stays only where it passes.
    let mut model_latches: BTreeMap<(String, String), crate::charfile::ModelLatch> = BTreeMap::new();
    let mut model_units = vec![];
    let latch_header = vec![
        format!("Generated by fermata-check ({}); do not edit.", o.command),
        format!("Made from the ngspice runs of fermata-check char, build {BUILD_ID}, {}: the gate's model beside it, and the model latch's study, whose cache keys are in build/char/CORNER/CELL.json.", run_info.ngspice_version),
    ];
    for (ci, cell) in chosen.iter().enumerate() {
        let Some(g) = &cell.latch else { continue };
        for c in &corners {
            let key = (c.name.clone(), cell.name.clone());
            let gate_figures = figures.get(&(c.name.clone(), g.gate.clone()));
            let gate_kept = gate_figures.is_some_and(|f| f.written && f.left_out.is_none());
            let transistor = studies.get(&key);
            let mut m = crate::charfile::ModelLatch::default();
            if !gate_kept {
                let why = gate_figures.and_then(|f| f.left_out.clone()).unwrap_or_else(|| "its model was not made in this run".into());
                m.left_out = Some(format!("the model of its gate {} is left out: {why}", g.gate));
            } else if let Some(t) = transistor.filter(|t| t.v_m.is_some()) {
                let gate = su.cell(&g.gate)?;
                match crate::csm::latch_model::write(cell, gate, &c.name, &csm_root, &latch_header) {
                    Ok(file) => {
                        let circuit = crate::steps::latch::model_latch_circuit(&o.root, cell, &c.name, c.vdd, &file.path, &file.subckt, &file.state_nodes, &csm_root)?;
                        model_units.push((ci, c.clone(), circuit, file.state_nodes, t));
                    }
                    Err(e) => {
                        failed_jobs.push(format!("{} at {}: model latch writer: {e}", cell.name, c.name));
                        m.left_out = Some(format!("the writer failed: {e}"));
                    }
                }
            } else {
                m.left_out = Some("the transistor latch's study has no V_m".into());
            }
            model_latches.insert(key, m);
        }
    }
    let mut model_step = LatchStudyStep::for_models(&chosen, model_units)?;
    let circuits = circuits + playback_step.circuits() + model_step.circuits();
    step_stats.extend(run_phase(&mut pool, &mut [&mut model_step, &mut cap_step, &mut playback_step])?);
    let circuits = circuits + cap_step.circuits();
    pool.shutdown();
    let setups = model_step.setups();
    let (model_studies, model_failures) = model_step.finish();
    failed_jobs.extend(model_failures);
    for c in cap_step.results() {
        let (cell, corner) = (gate_cells[c.cell], &c.corner);
        let f = figures.get_mut(&(corner.name.clone(), cell.name.clone())).unwrap();
        f.capacitance_points = c.points;
        f.cache_keys.extend(c.keys);
        let entry = |g: &crate::csm::capcheck::CapGate| format!("dQ_{}/dV_{} at {}: model {:.4} fF, transistor {:.4} fF", g.row, g.column, g.point, g.model * 1e15, g.direct * 1e15);
        match c.result {
            Ok(figures) => {
                let g = &figures.worst;
                f.capacitance_worst_share = Some(g.worst_share);
                let what = entry(g);
                if !g.passed {
                    f.left_out.get_or_insert(format!("capacitance misses by {:.2} times the bound, {what}", g.worst_share));
                }
                f.capacitance_worst = Some(what);
                f.capacitance_worst_grid = Some(format!("{:.3} ({})", figures.grid.worst_share, entry(&figures.grid)));
                f.capacitance_worst_in_use = figures.in_use.as_ref().map(|g| format!("{:.3} ({})", g.worst_share, entry(g)));
            }
            Err(e) => {
                failed_jobs.push(format!("{} at {}: capacitance check: {e}", cell.name, corner.name));
                f.left_out.get_or_insert(format!("the capacitance check failed: {}", e.lines().next().unwrap_or("")));
            }
        }
    }
    for c in playback_step.results() {
        let (cell, corner) = (gate_cells[c.cell], &c.corner);
        let f = figures.get_mut(&(corner.name.clone(), cell.name.clone())).unwrap();
        f.playback_points = c.points;
        f.cache_keys.extend(c.keys);
        match c.result {
            Ok(sm) => {
                f.playback_worst_share = Some(sm.worst.share);
                f.playback_worst = Some(sm.describe());
                f.playback_worst_delay = Some(sm.worst_delay.describe());
                f.playback_worst_transition = Some(sm.worst_transition.describe());
                if !sm.passed {
                    f.left_out.get_or_insert(format!("playback misses: {}", sm.describe()));
                }
            }
            Err(e) => {
                failed_jobs.push(format!("{} at {}: playback: {e}", cell.name, corner.name));
                f.left_out.get_or_insert(format!("playback failed: {}", e.lines().next().unwrap_or("")));
            }
        }
    }
    for ((corner, cell), f) in figures.iter_mut() {
        f.cache_keys.sort();
        f.cache_keys.dedup();
        if f.written && f.left_out.is_some() {
            remove_model(&csm_root, corner, cell)?;
            f.written = false;
        }
    }

    // Each model latch against its transistor latch, after its gate's checks
    for ((ci, corner, study), (_, _, setup_seconds, job_seconds)) in model_studies.into_iter().zip(setups) {
        let cell = chosen[ci];
        let key = (corner.name.clone(), cell.name.clone());
        let gate = &cell.latch.as_ref().unwrap().gate;
        let m = model_latches.get_mut(&key).unwrap();
        m.analysis_seconds = job_seconds;
        m.setup_seconds = Some(setup_seconds).filter(|x| x.is_finite());
        let gate_left_out = figures[&(corner.name.clone(), gate.clone())].left_out.clone();
        crate::model_latch::decide(m, gate, gate_left_out.as_deref(), &studies[&key], study);
    }
    for ((corner, cell), m) in &model_latches {
        if !m.written {
            crate::csm::latch_model::remove(&csm_root, corner, cell)?;
        }
    }

    // Outputs
    let mut manifests: BTreeMap<String, Manifest> = corners
        .iter()
        .map(|c| (c.name.clone(), Manifest { corner: c.name.clone(), run: run_info.clone(), source_tree: tree.clone(), written: vec![], left_out: vec![], csm_written: vec![], csm_left_out: vec![], arcs_left_out: vec![], model_latch_written: vec![], model_latch_left_out: vec![] }))
        .collect();
    for ((corner, cell), l) in &model_latches {
        let m = manifests.get_mut(corner).unwrap();
        if l.written {
            m.model_latch_written.push(cell.clone());
        } else {
            m.model_latch_left_out.push(LeftOut { cell: cell.clone(), reason: l.left_out.clone().unwrap_or_default() });
        }
    }
    for ((corner, cell), f) in &figures {
        let m = manifests.get_mut(corner).unwrap();
        if f.written {
            m.csm_written.push(cell.clone());
        } else {
            m.csm_left_out.push(LeftOut { cell: cell.clone(), reason: f.left_out.clone().unwrap_or_default() });
        }
    }
    for (ci, corner, w) in nldm_step.finish(&run_info, &mut failed_jobs)? {
        let cell = chosen[ci];
        let m = manifests.get_mut(&corner.name).unwrap();
        match w {
            Written::LeftOut(l) => m.left_out.push(l),
            Written::Cell(mut ch) => {
                ch.csm = figures.get(&(corner.name.clone(), cell.name.clone())).cloned();
                ch.gate = gates.get(&(corner.name.clone(), cell.name.clone())).cloned();
                ch.latch = studies.get(&(corner.name.clone(), cell.name.clone())).cloned();
                ch.model_latch = model_latches.get(&(corner.name.clone(), cell.name.clone())).cloned();
                let [json, libp, _] = char_paths(&o.build, &corner.name, &cell.name);
                write_atomic(&json, &serde_json::to_string_pretty(&ch).map_err(|e| e.to_string())?)?;
                let text = liberty::write_cell_library(&su.header, &corner, cell, &ch, nldm_step.areas[ci])?;
                write_atomic(&libp, &text)?;
                m.written.push(cell.name.clone());
                for a in &ch.arcs_left_out {
                    m.arcs_left_out.push(crate::charfile::ManifestArc { cell: cell.name.clone(), related_pin: a.related_pin.clone(), output: a.output.clone(), reason: a.reason.clone() });
                }
            }
        }
    }
    for (name, m) in &manifests {
        write_atomic(&o.build.join("char").join(name).join("manifest.json"), &serde_json::to_string_pretty(m).map_err(|e| e.to_string())?)?;
    }

    // The model latches' jobs, and their seconds before the first time point: the tables' reading
    // and the operating point
    let model_setup: f64 = model_latches.values().filter_map(|m| m.setup_seconds).sum();
    let model_jobs: f64 = model_latches.values().map(|m| m.analysis_seconds).sum();
    let cpu = cpu_seconds_children();
    let st = &pool.stats;
    let wall = t_start.elapsed().as_secs_f64();
    let base = st.analysis_seconds + st.load_seconds;
    // The budget's measure: one load a circuit at this run's mean load time
    let one_load_each = if st.loads > 0 { st.load_seconds / st.loads as f64 * circuits as f64 } else { 0.0 };
    let budget_base = st.analysis_seconds + one_load_each;
    let ratio = |b: f64| if b > 0.0 { cpu / b } else { 0.0 };
    let (overhead, overhead_budget) = (ratio(base), ratio(budget_base));
    let stats = serde_json::json!({
        "command": o.command,
        "workers": o.jobs,
        "wall_seconds": wall,
        "worker_cpu_seconds": cpu,
        "loads": st.loads,
        "load_seconds": st.load_seconds,
        "analysis_seconds": st.analysis_seconds,
        "overhead_ratio": overhead,
        "circuits": circuits,
        "overhead_ratio_one_load_a_circuit": overhead_budget,
        "jobs_run": st.jobs_run,
        "jobs_cached": st.jobs_cached,
        "jobs_failed": st.jobs_failed,
        "workers_started": st.workers_started,
        "worker_deaths": st.worker_deaths,
        "rounds": nldm_step.rounds(),
        "points": nldm_step.points_measured,
        "steps": step_stats,
        "model_latch_setup_seconds": model_setup,
        "model_latch_job_seconds": model_jobs,
    });
    let stats_path = o.build.join("char").join("run_stats.json");
    write_atomic(&stats_path, &serde_json::to_string_pretty(&stats).unwrap())?;
    eprintln!(
        "char: {:.1} s wall, {:.1} core-minutes of workers; {} loads ({:.1} s) for {} circuits, analyses {:.1} s; worker CPU over analyses and loads {:.2}, over analyses and one load a circuit {:.2}; jobs {} run, {} cached, {} failed",
        wall,
        cpu / 60.0,
        st.loads,
        st.load_seconds,
        circuits,
        st.analysis_seconds,
        overhead,
        overhead_budget,
        st.jobs_run,
        st.jobs_cached,
        st.jobs_failed
    );
    for (name, st) in &step_stats {
        eprintln!("char: step {name}: {} jobs run ({:.1} s of analysis), {} cached, {} failed", st.jobs_run, st.analysis_seconds, st.jobs_cached, st.jobs_failed);
    }
    if model_jobs > 0.0 {
        eprintln!(
            "char: model latches: {model_jobs:.1} s of jobs of trials, {model_setup:.1} s of them before their first time point, reading the tables and solving the operating point ({:.1} %), cached jobs as their entries give them",
            100.0 * model_setup / model_jobs
        );
    }
    for (name, m) in &manifests {
        for l in &m.left_out {
            eprintln!("char: {} at {name} left out: {}", l.cell, l.reason);
        }
        for l in &m.csm_left_out {
            eprintln!("char: the model of {} at {name} left out: {}", l.cell, l.reason);
        }
        for a in &m.arcs_left_out {
            eprintln!("char: arc {}-{} of {} at {name} left out: {}", a.related_pin, a.output, a.cell, a.reason);
        }
        for l in &m.model_latch_left_out {
            eprintln!("char: the model latch of {} at {name} left out: {}", l.cell, l.reason);
        }
    }
    if !failed_jobs.is_empty() {
        eprintln!("char: {} failed jobs:", failed_jobs.len());
        for f in &failed_jobs {
            eprintln!("  {f}");
        }
        return Ok(1);
    }
    Ok(0)
}

/// The transistor-level latch study alone, for the latches chosen (every latch where none is
/// named), written to BUILD/latch/CORNER/CELL.json; char runs the same step with the rest.
pub fn run_study(o: &Options) -> Result<i32, String> {
    let t_start = std::time::Instant::now();
    let su = Setup::read(&o.root)?;
    let corners = su.limits.select(&o.corners)?;
    let chosen: Vec<&Cell> = if o.cells.is_empty() {
        su.lib.cells.iter().filter(|c| c.kind == crate::cells::Kind::Latch).collect()
    } else {
        o.cells.iter().map(|n| su.cell(n)).collect::<Result<_, _>>()?
    };
    if let Some(c) = chosen.iter().find(|c| c.kind != crate::cells::Kind::Latch) {
        return Err(format!("{} is not a latch", c.name));
    }
    let cache = if o.cache { Some(Cache::new(o.build.join("cache"))) } else { None };
    let mut pool = Pool::new(o.jobs, &o.build.join("run"), cache)?;
    let run_info = RunInfo { command: o.command.clone(), fermata_build_id: BUILD_ID.to_string(), ngspice_version: pool.ngspice_version.clone(), started_utc: utc_now() };
    let ctx = Ctx { root: &o.root, build: &o.build, setup: &su, corners: &corners, cells: &chosen, run: &run_info };
    let mut step = LatchStudyStep::new(&ctx)?;
    eprintln!("latch-study: {} latches at {} corners, {} workers", chosen.len(), corners.len(), o.jobs);
    let stats = run_phase(&mut pool, &mut [&mut step])?;
    pool.shutdown();
    let (studies, failures) = step.finish();
    for (ci, corner, st) in studies {
        let path = o.build.join("latch").join(&corner.name).join(format!("{}.json", chosen[ci].name));
        write_atomic(&path, &serde_json::to_string_pretty(&st).map_err(|e| e.to_string())?)?;
        eprintln!("latch-study: {} at {}: {}", chosen[ci].name, corner.name, crate::latch::summary(&st));
    }
    let cpu = cpu_seconds_children();
    for (name, st) in &stats {
        eprintln!("latch-study: step {name}: {} jobs run ({:.1} s of analysis), {} cached, {} failed", st.jobs_run, st.analysis_seconds, st.jobs_cached, st.jobs_failed);
    }
    eprintln!("latch-study: {:.1} s wall, {:.1} core-minutes of workers", t_start.elapsed().as_secs_f64(), cpu / 60.0);
    for f in &failures {
        eprintln!("  {f}");
    }
    Ok(if failures.is_empty() { 0 } else { 1 })
}
