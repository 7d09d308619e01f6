//! `fermata-check char`: every cell at every corner through the session pool. Jobs join one
//! growing batch as results come in: an arc's heavier loads follow its lightest, so that their
//! largest step can follow the transitions already measured, and an arc whose grid is complete runs
//! its between-points check, which may add points. Each (cell, corner) is written only when every
//! job passed, and each corner's manifest last.

use crate::cells::{self, ArcSpec, Cell};
use crate::charfile::{write_atomic, ArcTables, CellChar, LeftOut, Manifest, PinCap, RunInfo};
use crate::corners::{Corner, LimitsFile};
use crate::kit;
use crate::lef;
use crate::liberty;
use crate::ngspice::cache::{Cache, BUILD_ID};
use crate::ngspice::pool::{cpu_seconds_children, Circuit, Outcome, Pool, PoolJob};
use crate::nldm::{self, ArcGrid, InEdge, Levels, COPIES};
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

/// One (cell, corner) through the run.
struct Unit {
    cell: usize,
    corner: Corner,
    arcs: Vec<ArcGrid>,
    pins: BTreeMap<String, BTreeMap<InEdge, f64>>,
    pin_at: (f64, f64),
    keys: Vec<String>,
    failures: Vec<String>,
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

pub fn char_paths(build: &Path, corner: &str, cell: &str) -> [PathBuf; 3] {
    [
        build.join("char").join(corner).join(format!("{cell}.json")),
        build.join("lib").join(corner).join("cells").join(format!("{cell}.lib")),
        build.join("csm").join(corner).join(format!("{cell}.sp")),
    ]
}

/// What every command that simulates reads first: limits, cells, the kit's header and models.
pub struct Setup {
    pub limits: LimitsFile,
    pub lib: cells::Library,
    pub kit_text: String,
    pub header: kit::KitHeader,
    pub models: PathBuf,
    pub tu: f64,
    pub cu: f64,
}

impl Setup {
    pub fn read(root: &Path) -> Result<Setup, String> {
        let limits = LimitsFile::read(&root.join("signoff/fermata.limits.toml"))?;
        let lib = cells::load_library(root)?;
        let pdk = pdk_root()?;
        let kit_path = kit::kit_liberty_path(&limits.kit, &pdk)?;
        let kit_text = std::fs::read_to_string(&kit_path).map_err(|e| format!("{}: {e}", kit_path.display()))?;
        let header = kit::read_header(&kit_text).map_err(|e| format!("{}: {e}", kit_path.display()))?;
        let models = models_path(&limits.kit, &pdk)?;
        let tu = header.time_unit_s()?;
        let cu = header.cap_unit_f()?;
        Ok(Setup { limits, lib, kit_text, header, models, tu, cu })
    }

    pub fn cell(&self, name: &str) -> Result<&Cell, String> {
        self.lib.cells.iter().find(|c| c.name == name).ok_or_else(|| format!("cell '{name}' is not in cells/library.toml"))
    }
}

pub fn run(o: &Options) -> Result<i32, String> {
    let t_start = std::time::Instant::now();
    let su = Setup::read(&o.root)?;
    let (limits, header, models, tu, cu, kit_text) = (&su.limits, &su.header, &su.models, su.tu, su.cu, &su.kit_text);
    let corners = limits.select(&o.corners)?;
    let chosen: Vec<&Cell> = if o.cells.is_empty() {
        su.lib.cells.iter().collect()
    } else {
        o.cells.iter().map(|n| su.cell(n)).collect::<Result<_, _>>()?
    };

    let cache = if o.cache { Some(Cache::new(o.build.join("cache"))) } else { None };
    let mut pool = Pool::new(o.jobs, &o.build.join("run"), cache)?;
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
        }
    }

    // One circuit a cell, process and fixture
    let mut circuits: BTreeMap<(String, String, &str), Circuit> = BTreeMap::new();
    let mut units: Vec<Unit> = vec![];
    let mut arc_specs: Vec<Vec<ArcSpec>> = vec![];
    let mut devices: Vec<usize> = vec![];
    let mut areas: Vec<Option<f64>> = vec![];
    for (ci, cell) in chosen.iter().enumerate() {
        let specs = cells::arcs(cell)?;
        devices.push(nldm::device_count(&o.root.join(&cell.netlist))?);
        areas.push(lef::cell_area(&o.root, &cell.name, &cell.netlist, &pdk_root()?)?);
        let (g1, g2) = kit::read_grid(kit_text, &cell.grid).map_err(|e| format!("{}: grid {}: {e}", cell.name, cell.grid))?;
        let slews: Vec<f64> = g1.iter().map(|x| x * tu).collect();
        let loads: Vec<f64> = g2.iter().map(|x| x * cu).collect();
        for c in &corners {
            for (kind, tpl, copies) in [("arc", "arc.sp", COPIES), ("pincap", "pincap.sp", 1)] {
                let key = (cell.name.clone(), c.process.clone(), kind);
                if !circuits.contains_key(&key) {
                    let vdd = limits.process_vdd(&c.process)?;
                    let circ = nldm::fixture_circuit(&o.root, tpl, kind, models, cell, &c.process, vdd, header, copies)?;
                    circuits.insert(key, circ);
                }
            }
            units.push(Unit {
                cell: ci,
                corner: c.clone(),
                arcs: specs.iter().map(|s| ArcGrid::new(s.clone(), slews.clone(), loads.clone())).collect(),
                pins: BTreeMap::new(),
                pin_at: (slews[slews.len() / 2], loads[loads.len() / 2]),
                keys: vec![],
                failures: vec![],
            });
        }
        arc_specs.push(specs);
    }
    eprintln!(
        "char: {} cells at {} corners, {} circuits, {} workers",
        chosen.len(),
        corners.len(),
        circuits.len(),
        o.jobs
    );

    // Result destinations, one a job in the order the jobs join the batch
    enum Dest {
        Arc { unit: usize, arc: usize, e: InEdge, slew: f64, loads: Vec<f64> },
        Pin { unit: usize, pin: String, e: InEdge },
    }

    // An arc's next jobs: the chunks its grid can run now, each at the step its lighter loads allow
    let arc_jobs = |u: &mut Unit, ui: usize, ai: usize| -> Result<Vec<(PoolJob, Dest)>, String> {
        let cell = chosen[u.cell];
        let lv = Levels { vdd: u.corner.vdd, h: header };
        let arc_c = &circuits[&(cell.name.clone(), u.corner.process.clone(), "arc")];
        let g = &mut u.arcs[ai];
        let mut jobs = vec![];
        for (s, chunk) in g.next_chunks() {
            g.start(s, &chunk);
            for e in [InEdge::Rise, InEdge::Fall] {
                let id = format!(
                    "{}/{}/{}-{}/{}/slew={:.4e}/loads={:.4e}..{:.4e}",
                    u.corner.name,
                    cell.name,
                    g.spec.related_pin,
                    g.spec.output,
                    e.name(),
                    s,
                    chunk[0],
                    chunk[chunk.len() - 1]
                );
                let tmax = nldm::tmax(g.lighter_transition(s, e, chunk[0]));
                let job = nldm::arc_job(id, cell, &g.spec, e, s, &chunk, tmax, &u.corner, &lv)?;
                let cost = nldm::JOB_SECONDS_PER_DEVICE * devices[u.cell] as f64;
                jobs.push((PoolJob { circuit: arc_c.clone(), job, cost }, Dest::Arc { unit: ui, arc: ai, e, slew: s, loads: chunk.clone() }));
            }
        }
        Ok(jobs)
    };

    // First jobs: the lightest loads of every arc and slew, and the pin capacitances
    let mut batch: Vec<PoolJob> = vec![];
    let mut dest: Vec<Dest> = vec![];
    for ui in 0..units.len() {
        let cell = chosen[units[ui].cell];
        for ai in 0..units[ui].arcs.len() {
            for (pj, d) in arc_jobs(&mut units[ui], ui, ai)? {
                batch.push(pj);
                dest.push(d);
            }
        }
        let u = &units[ui];
        let lv = Levels { vdd: u.corner.vdd, h: header };
        let pc = &circuits[&(cell.name.clone(), u.corner.process.clone(), "pincap")];
        for pin in cell.inputs() {
            let spec = arc_specs[u.cell].iter().find(|a| a.related_pin == pin).ok_or_else(|| format!("{}: input {pin} has no arc", cell.name))?;
            for e in [InEdge::Rise, InEdge::Fall] {
                let id = format!("{}/{}/{pin}/pincap/{}", u.corner.name, cell.name, e.name());
                let job = nldm::pincap_job(id, cell, pin, &spec.side_state, e, u.pin_at.0, u.pin_at.1, &u.corner, &lv, &arc_specs[u.cell])?;
                let cost = nldm::JOB_SECONDS_PER_DEVICE * devices[u.cell] as f64 / COPIES as f64;
                batch.push(PoolJob { circuit: pc.clone(), job, cost });
                dest.push(Dest::Pin { unit: ui, pin: pin.to_string(), e });
            }
        }
    }
    eprintln!("char: {} first jobs; more join as results come in", batch.len());

    // Arc points measured, one (slew, load, input edge) each
    let mut points_measured = 0u64;
    let on_outcome = |i: usize, out: &Outcome| -> Vec<PoolJob> {
        let ui = match &dest[i] {
            Dest::Arc { unit, .. } | Dest::Pin { unit, .. } => *unit,
        };
        match out {
            Outcome::Failed(f) => {
                let mut msg = format!("{}: {}", f.id, f.error);
                if !f.log.is_empty() {
                    msg.push_str(&format!("\n    commands: {}\n    log: {}", f.commands.join("; "), f.log.join("\n         ")));
                }
                units[ui].failures.push(msg);
            }
            Outcome::Ok { result, key, .. } => {
                units[ui].keys.push(key.clone());
                match &dest[i] {
                    Dest::Arc { unit, arc, e, slew, loads } => {
                        points_measured += loads.len() as u64;
                        for (k, l) in loads.iter().enumerate() {
                            let dl = result.values.get(&format!("delay_{}", k + 1));
                            let sl = result.values.get(&format!("slew_{}", k + 1));
                            match (dl, sl) {
                                (Some(&dl), Some(&sl)) => units[*unit].arcs[*arc].record(*slew, *l, *e, dl, sl / header.slew_derate_from_library),
                                _ => units[*unit].failures.push(format!("{}: a measurement is missing from its result", result.id)),
                            }
                        }
                    }
                    Dest::Pin { unit, pin, e } => match result.values.get("charge").map(|q| nldm::pin_cap_from_charge(*q, *e, units[*unit].corner.vdd)) {
                        Some(Ok(c)) => {
                            units[*unit].pins.entry(pin.clone()).or_default().insert(*e, c);
                        }
                        Some(Err(err)) => units[*unit].failures.push(format!("{}: {err}", result.id)),
                        None => units[*unit].failures.push(format!("{}: no charge in its result", result.id)),
                    },
                }
            }
        }
        // A failed unit runs nothing more; an arc with its grid complete runs its check
        let Dest::Arc { arc: ai, .. } = dest[i] else { return vec![] };
        if !units[ui].failures.is_empty() {
            return vec![];
        }
        // A check that adds only points already measured leaves the grid idle: check it again
        loop {
            let g = &mut units[ui].arcs[ai];
            if g.done {
                return vec![];
            }
            if g.idle() {
                let round = g.round;
                g.round += 1;
                if let Err(e) = g.check(&limits.limits, round) {
                    let msg = format!("between-points check of {}-{}: {e}", g.spec.related_pin, g.spec.output);
                    units[ui].failures.push(msg);
                    return vec![];
                }
                if g.done {
                    return vec![];
                }
            }
            match arc_jobs(&mut units[ui], ui, ai) {
                Ok(jobs) if jobs.is_empty() && units[ui].arcs[ai].idle() => continue,
                Ok(jobs) => {
                    let mut out = vec![];
                    for (pj, d) in jobs {
                        out.push(pj);
                        dest.push(d);
                    }
                    return out;
                }
                Err(e) => {
                    units[ui].failures.push(e);
                    return vec![];
                }
            }
        }
    };
    pool.run_growing(batch, on_outcome);
    pool.shutdown();

    // Outputs
    let mut manifests: BTreeMap<String, Manifest> = corners
        .iter()
        .map(|c| (c.name.clone(), Manifest { corner: c.name.clone(), run: run_info.clone(), written: vec![], left_out: vec![] }))
        .collect();
    let mut failed_jobs: Vec<String> = vec![];
    for u in &units {
        let cell = chosen[u.cell];
        let m = manifests.get_mut(&u.corner.name).unwrap();
        let mut failures = u.failures.clone();
        for g in u.arcs.iter().filter(|g| !g.done && u.failures.is_empty()) {
            failures.push(format!("{} at {}: arc {}-{} ended with its grid unfinished", cell.name, u.corner.name, g.spec.related_pin, g.spec.output));
        }
        if !failures.is_empty() {
            failed_jobs.extend(failures.iter().cloned());
            m.left_out.push(LeftOut { cell: cell.name.clone(), reason: format!("{} failed jobs; first: {}", failures.len(), failures[0].lines().next().unwrap_or("")) });
            continue;
        }
        let misses: Vec<String> = u
            .arcs
            .iter()
            .filter(|g| !g.bp.passed)
            .map(|g| {
                format!(
                    "{}-{} {} misses between points by {:.2} times the bound at slew {:.4} ns, load {:.5} pF: table {:.2} ps, ngspice {:.2} ps",
                    g.spec.related_pin,
                    g.spec.output,
                    g.bp.worst_table,
                    g.bp.worst_ratio,
                    g.bp.worst_slew * 1e9,
                    g.bp.worst_load * 1e12,
                    g.bp.worst_interp * 1e12,
                    g.bp.worst_sim * 1e12
                )
            })
            .collect();
        if !misses.is_empty() {
            m.left_out.push(LeftOut { cell: cell.name.clone(), reason: misses.join("; ") });
            continue;
        }
        let ch = cell_char(cell, u, &run_info)?;
        let [json, libp, _] = char_paths(&o.build, &u.corner.name, &cell.name);
        write_atomic(&json, &serde_json::to_string_pretty(&ch).map_err(|e| e.to_string())?)?;
        let text = liberty::write_cell_library(header, &u.corner, cell, &ch, areas[u.cell])?;
        write_atomic(&libp, &text)?;
        m.written.push(cell.name.clone());
    }
    for (name, m) in &manifests {
        write_atomic(&o.build.join("char").join(name).join("manifest.json"), &serde_json::to_string_pretty(m).map_err(|e| e.to_string())?)?;
    }

    let cpu = cpu_seconds_children();
    let st = &pool.stats;
    let wall = t_start.elapsed().as_secs_f64();
    let base = st.analysis_seconds + st.load_seconds;
    // The budget's measure: one load a circuit at this run's mean load time
    let one_load_each = if st.loads > 0 { st.load_seconds / st.loads as f64 * circuits.len() as f64 } else { 0.0 };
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
        "circuits": circuits.len(),
        "overhead_ratio_one_load_a_circuit": overhead_budget,
        "jobs_run": st.jobs_run,
        "jobs_cached": st.jobs_cached,
        "jobs_failed": st.jobs_failed,
        "workers_started": st.workers_started,
        "worker_deaths": st.worker_deaths,
        "rounds": units.iter().flat_map(|u| u.arcs.iter().map(|g| g.round)).max().unwrap_or(0),
        "points": points_measured,
    });
    let stats_path = o.build.join("char").join("run_stats.json");
    write_atomic(&stats_path, &serde_json::to_string_pretty(&stats).unwrap())?;
    eprintln!(
        "char: {:.1} s wall, {:.1} core-minutes of workers; {} loads ({:.1} s) for {} circuits, analyses {:.1} s; worker CPU over analyses and loads {:.2}, over analyses and one load a circuit {:.2}; jobs {} run, {} cached, {} failed",
        wall,
        cpu / 60.0,
        st.loads,
        st.load_seconds,
        circuits.len(),
        st.analysis_seconds,
        overhead,
        overhead_budget,
        st.jobs_run,
        st.jobs_cached,
        st.jobs_failed
    );
    for (name, m) in &manifests {
        for l in &m.left_out {
            eprintln!("char: {} at {name} left out: {}", l.cell, l.reason);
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

fn cell_char(cell: &Cell, u: &Unit, run: &RunInfo) -> Result<CellChar, String> {
    let mut pins = BTreeMap::new();
    for p in cell.inputs() {
        let m = u.pins.get(p).ok_or_else(|| format!("{}: no pin capacitance of {p}", cell.name))?;
        let r = *m.get(&InEdge::Rise).ok_or_else(|| format!("{}: no rise capacitance of {p}", cell.name))?;
        let f = *m.get(&InEdge::Fall).ok_or_else(|| format!("{}: no fall capacitance of {p}", cell.name))?;
        pins.insert(p.to_string(), PinCap { rise_capacitance: r, fall_capacitance: f, slew: u.pin_at.0, load: u.pin_at.1 });
    }
    let mut arcs = vec![];
    for g in &u.arcs {
        let mut t: BTreeMap<&str, Vec<Vec<f64>>> = BTreeMap::new();
        for e in [InEdge::Rise, InEdge::Fall] {
            let (d, s) = nldm::table_names(&g.spec, e);
            t.insert(d, g.table(e, false)?.values);
            t.insert(s, g.table(e, true)?.values);
        }
        let take = |n: &str| t.get(n).cloned().ok_or_else(|| format!("{}: arc {}-{} has no {n}", cell.name, g.spec.related_pin, g.spec.output));
        arcs.push(ArcTables {
            related_pin: g.spec.related_pin.clone(),
            output: g.spec.output.clone(),
            timing_sense: g.spec.sense.liberty_name().to_string(),
            side_state: g.spec.side_state.clone(),
            index_1: g.slews.clone(),
            index_2: g.loads.clone(),
            cell_rise: take("cell_rise")?,
            cell_fall: take("cell_fall")?,
            rise_transition: take("rise_transition")?,
            fall_transition: take("fall_transition")?,
            between_points: g.bp.clone(),
        });
    }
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
    })
}

