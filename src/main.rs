//! fermata-check: characterises the project's cells with libngspice and writes NLDM Liberty.

use clap::{Args, Parser, Subcommand};
use fermata_check::paths::run::{self, Models};
use fermata_check::corners::Locked;
use fermata_check::{cells, char, ngspice, pending, points, tree};
use std::path::{Path, PathBuf};

#[derive(Parser, Debug)]
#[command(name = "fermata-check", about = "Characterises the project's cells with libngspice and writes NLDM Liberty")]
#[command(args_override_self = true)]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand, Debug)]
enum Command {
    /// Characterise every cell of cells/library.toml at every corner of the two locked files (or
    /// the subsets named); writes build/char, build/lib/CORNER/cells and the manifests
    Char {
        /// Corners to run, comma-separated
        #[arg(long, value_name = "C1,C2")]
        corners: Option<String>,
        /// Cells to run, comma-separated
        #[arg(long, value_name = "X,Y")]
        cells: Option<String>,
        #[command(flatten)]
        run: RunArgs,
    },
    /// Run a sample of arc points (TOML, [[point]] cell corner edge slew_ns load_pf) through the
    /// pool and print each point's delay and transition as CSV; used by bench/per_point.sh
    Points {
        file: PathBuf,
        #[command(flatten)]
        run: RunArgs,
    },
    /// Print the pending list; fails when it holds an accuracy gate, a row keyed for configurations
    /// that do not judge its corner, or a row that does not parse. Study rows are judged only at
    /// the corners given
    Pending {
        file: PathBuf,
        /// Corners of this run, comma-separated [default: every corner]
        #[arg(long, value_name = "C1,C2")]
        corners: Option<String>,
    },
    /// Print the corners that a signoff configuration judges, comma-separated: those of the locked
    /// files it includes, each of which it must give a lib
    Corners { config: PathBuf },
    /// Print the hash of the source tree that each manifest records
    TreeHash,
    /// Print figures for signoff's benches, "name = value" a line; fails where a figure is missing.
    /// csm: the model figures that char measured at one corner. gain: one gate's transfer G,
    /// simulated again on $SIGNOFF_NETLIST under $SIGNOFF_HEADER in $SIGNOFF_DIR, against the CSM's
    /// G that char recorded. model-latch: the model latches that char judged at one corner. paper:
    /// the paper's two examples through the solvers. paths: the timed paths at one corner, ngspice
    /// on $SIGNOFF_NETLIST under $SIGNOFF_HEADER, OpenSTA on the corner's merged library.
    /// pulse-load: each latch input's written min_pulse_width with its outputs' max_capacitance,
    /// on $SIGNOFF_NETLIST under $SIGNOFF_HEADER
    Bench {
        /// What to print: csm, gain, model-latch, paper, paths or pulse-load
        what: String,
        /// The corner [default: $SIGNOFF_CORNER]
        #[arg(long)]
        corner: Option<String>,
        /// Cells, comma-separated [default: every cell of cells/library.toml]
        #[arg(long, value_name = "X,Y")]
        cells: Option<String>,
        #[arg(long, value_name = "DIR", default_value = "build")]
        build: PathBuf,
    },
    /// Time the path set of tests/cases/paths at each corner with OpenSTA on build/lib's merged
    /// library and with ngspice on the kit's models and cells/, and print each corner's figures and
    /// tables; work files go to build/paths/CORNER
    Paths {
        /// Corners to run, comma-separated [default: every corner]
        #[arg(long, value_name = "C1,C2")]
        corners: Option<String>,
        /// Also time the kit's own sky130_fd_sc_hd library, at the kit corners only, on each path
        /// whose cells it ships, against the same ngspice runs (build/paths/CORNER/kit.md)
        #[arg(long)]
        kit_library: bool,
        #[command(flatten)]
        run: RunArgs,
    },
    /// Measure the library's normalized_driver_waveform on decks/driver.sp and write
    /// cells/driver_waveform.toml
    DriverWaveform {
        #[command(flatten)]
        run: RunArgs,
    },
    /// Print every latch gate's parameters at each corner from build/char as a Markdown table,
    /// and each gate's least resolution rate
    Gates {
        #[arg(long, value_name = "DIR", default_value = "build")]
        build: PathBuf,
        /// Corners, comma-separated [default: every corner]
        #[arg(long, value_name = "C1,C2")]
        corners: Option<String>,
    },
    /// Print every latch's transistor-level study at each corner from build/char beside its
    /// gate's predictions and its model latch, a Markdown table a latch, and each latch's least
    /// resolution rate; study and csm rows of the pending list are judged only at these corners
    Latches {
        #[arg(long, value_name = "DIR", default_value = "build")]
        build: PathBuf,
        /// Corners, comma-separated [default: every corner]
        #[arg(long, value_name = "C1,C2")]
        corners: Option<String>,
    },
    /// Run the transistor-level latch study alone on the latches named (every latch where none
    /// is) and write BUILD/latch/CORNER/CELL.json; char runs it with the rest into build/char
    LatchStudy {
        /// Corners to run, comma-separated
        #[arg(long, value_name = "C1,C2")]
        corners: Option<String>,
        /// Latches to run, comma-separated
        #[arg(long, value_name = "X,Y")]
        cells: Option<String>,
        #[command(flatten)]
        run: RunArgs,
    },
    /// One libngspice session; started by the pool, not by hand
    Worker,
}

#[derive(Args, Debug)]
struct RunArgs {
    /// Worker processes [default: the number of cores]
    #[arg(long, value_name = "N", value_parser = positive, allow_hyphen_values = true)]
    jobs: Option<usize>,
    /// Run every job, reading and writing no cache entry
    #[arg(long)]
    no_cache: bool,
    /// Output folder, relative to the working directory
    #[arg(long, value_name = "DIR", default_value = "build")]
    build: PathBuf,
}

fn positive(v: &str) -> Result<usize, String> {
    v.parse().ok().filter(|n: &usize| *n > 0).ok_or_else(|| "not a positive count".to_string())
}

fn list(v: Option<&str>) -> Vec<String> {
    v.unwrap_or("").split(',').map(|s| s.trim().to_string()).filter(|s| !s.is_empty()).collect()
}

/// An empty --corners would mean every corner, so it is refused: make passes the list it read.
fn corner_flag(v: Option<&str>) -> Result<Vec<String>, String> {
    let names = list(v);
    if v.is_some() && names.is_empty() {
        return Err("--corners names no corner".into());
    }
    Ok(names)
}

fn options(run: RunArgs, corners: Vec<String>, cells: Vec<String>, command: String) -> Result<char::Options, String> {
    let root = std::env::current_dir().map_err(|e| e.to_string())?;
    Ok(char::Options {
        build: if run.build.is_relative() { root.join(&run.build) } else { run.build },
        root,
        corners,
        cells,
        jobs: run.jobs.unwrap_or_else(|| std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1)),
        cache: !run.no_cache,
        command,
    })
}

fn report(what: &str, r: Result<i32, String>) -> i32 {
    r.unwrap_or_else(|e| {
        eprintln!("fermata-check {what}: {e}");
        2
    })
}

fn signoff_var(name: &str) -> Result<PathBuf, String> {
    std::env::var(name).ok().filter(|s| !s.is_empty()).map(PathBuf::from).ok_or_else(|| format!("{name} is not set: the gain bench runs under signoff"))
}

fn bench(what: &str, corner: Option<String>, cells: Vec<String>, build: &Path) -> Result<i32, String> {
    if what == "paper" {
        print!("{}", fermata_check::gate::paper_rows()?);
        return Ok(0);
    }
    if !["csm", "gain", "paths", "model-latch", "pulse-load"].contains(&what) {
        return Err(format!("unknown bench '{what}' (known: csm, gain, model-latch, paper, paths, pulse-load)"));
    }
    let corner = corner.or_else(|| std::env::var("SIGNOFF_CORNER").ok()).ok_or("no --corner and no SIGNOFF_CORNER")?;
    let root = std::env::current_dir().map_err(|e| e.to_string())?;
    tree::check_corner(build, &corner, &tree::hash(&root)?)?;
    if what == "model-latch" {
        let cells = if cells.is_empty() { cells::load_library(&root)?.cells.into_iter().filter(|c| c.kind == cells::Kind::Latch).map(|c| c.name).collect() } else { cells };
        let pending_file = root.join("signoff/pending");
        let pending = std::fs::read_to_string(&pending_file).map_err(|e| format!("{}: {e}", pending_file.display()))?;
        print!("{}", fermata_check::bench::model_latch_rows(build, &corner, &cells, &pending)?);
        return Ok(0);
    }
    if what == "pulse-load" {
        let (header, netlist) = (signoff_var("SIGNOFF_HEADER")?, signoff_var("SIGNOFF_NETLIST")?);
        let run_dir = signoff_var("SIGNOFF_DIR")?.join("run");
        print!("{}", pulse_load_at(&root, build, &corner, &cells, &header, &netlist, &run_dir)?);
        return Ok(0);
    }
    if what == "paths" {
        let models = Models::Signoff { header: signoff_var("SIGNOFF_HEADER")?, netlist: signoff_var("SIGNOFF_NETLIST")? };
        let run_dir = signoff_var("SIGNOFF_DIR")?.join("run");
        return paths_at(&root, build, &[corner], &models, 1, None, &run_dir, true, false);
    }
    if what == "gain" {
        let [cell] = cells.as_slice() else {
            return Err("the gain bench takes exactly one cell (--cells)".into());
        };
        let (header, netlist) = (signoff_var("SIGNOFF_HEADER")?, signoff_var("SIGNOFF_NETLIST")?);
        let run_dir = signoff_var("SIGNOFF_DIR")?.join("run");
        let g_csm = fermata_check::bench::committed_g_csm(build, &corner, cell)?;
        let (g, v_m) = fermata_check::bench::transfer_gain(&root, &corner, cell, &header, &netlist, &run_dir)?;
        print!("{}", fermata_check::bench::gain_rows(g, v_m, g_csm)?);
        return Ok(0);
    }
    let cells = if cells.is_empty() {
        // A latch's models are its gate's
        cells::load_library(&root)?.cells.into_iter().filter(|c| c.kind == cells::Kind::Combinational).map(|c| c.name).collect()
    } else {
        cells
    };
    print!("{}", fermata_check::bench::csm_rows(build, &corner, &cells)?);
    Ok(0)
}

/// The pulse-load bench at one corner: the corner's merged library, and signoff's netlist with
/// each subcircuit once (as the paths bench reads it) under signoff's header
fn pulse_load_at(root: &Path, build: &Path, corner: &str, cells: &[String], header: &Path, netlist: &Path, run_dir: &Path) -> Result<String, String> {
    let limits = Locked::read(root)?;
    let c = limits.select(&[corner.to_string()])?.remove(0);
    let lib_file = build.join("lib").join(corner).join(format!("fermata_{corner}.lib"));
    let lib_text = std::fs::read_to_string(&lib_file).map_err(|e| format!("{}: {e}", lib_file.display()))?;
    let lib = cells::load_library(root)?;
    let latches: Vec<&cells::Cell> = lib.cells.iter().filter(|x| x.kind == cells::Kind::Latch && (cells.is_empty() || cells.contains(&x.name))).collect();
    if let Some(x) = cells.iter().find(|x| !latches.iter().any(|l| &l.name == *x)) {
        return Err(format!("{x} is not a latch of cells/library.toml"));
    }
    std::fs::create_dir_all(run_dir).map_err(|e| format!("{}: {e}", run_dir.display()))?;
    let subcircuits = run_dir.join("subcircuits.spice");
    std::fs::write(&subcircuits, fermata_check::paths::spice::subcircuits(&[netlist.to_path_buf()])?).map_err(|e| format!("{}: {e}", subcircuits.display()))?;
    let mut pool = ngspice::pool::Pool::new(1, run_dir, None)?;
    let kit = fermata_check::steps::gate::Kit::Header(header);
    let out = fermata_check::pulse_load::bench(&lib_text, &latches, &c, &mut pool, |cell, h| {
        fermata_check::nldm::fixture_circuit_on(root, "pincap.sp", "pincap", kit, cell, &subcircuits, &c.process, c.vdd, h, 1)
    });
    pool.shutdown();
    out
}

/// The timed paths at each corner, one pool for all. A figure that can't be made fails the command.
/// With `kit_library` every corner must be a kit corner, and the kit's library is timed there too.
#[allow(clippy::too_many_arguments)]
fn paths_at(root: &Path, build: &Path, corners: &[String], models: &Models, jobs: usize, cache: Option<ngspice::cache::Cache>, run_dir: &Path, rows: bool, kit_library: bool) -> Result<i32, String> {
    let limits = Locked::read(root)?;
    let mut kit_files = std::collections::BTreeMap::new();
    if kit_library {
        let pdk = char::pdk_root()?;
        for c in limits.select(corners)? {
            if !limits.is_kit_corner(&c.name) {
                return Err(format!("{} is not a kit corner: the kit's library is timed only at {}", c.name, limits.kit_corners.join(", ")));
            }
            kit_files.insert(c.name.clone(), fermata_check::kit::kit_corner_liberty(&limits.kit, &pdk, &c)?);
        }
    }
    let pending_file = root.join("signoff/pending");
    let pending = std::fs::read_to_string(&pending_file).map_err(|e| format!("{}: {e}", pending_file.display()))?;
    let mut pool = ngspice::pool::Pool::new(jobs, run_dir, cache)?;
    let started = fermata_check::ngspice::worker::cpu_seconds_self() + ngspice::pool::cpu_seconds_children();
    let mut failed = false;
    for c in limits.select(corners)? {
        let work = build.join("paths").join(&c.name);
        let bound = fermata_check::paths::Bound { pct: limits.limits.arc_error_pct, floor: limits.limits.arc_error_ps * 1e-12 };
        let out = run::run_corner(root, build, &c, models, &mut pool, &work, kit_files.get(&c.name).map(|p| p.as_path())).and_then(|(r, kit)| {
            let (figures, table) = run::report(&r, &pending, bound)?;
            match kit {
                None => Ok((figures, table)),
                Some(k) => {
                    let kit_table = run::kit_report(&k)?;
                    std::fs::write(work.join("kit.md"), &kit_table).map_err(|e| format!("{}: {e}", work.display()))?;
                    Ok((figures, format!("{table}\n{kit_table}")))
                }
            }
        });
        match out {
            Ok((figures, table)) => {
                eprintln!("{table}");
                std::fs::write(work.join("report.md"), &table).map_err(|e| format!("{}: {e}", work.display()))?;
                if rows {
                    print!("{figures}");
                } else {
                    println!("{}:\n{figures}", c.name);
                }
            }
            Err(e) => {
                eprintln!("paths at {}: {e}", c.name);
                failed = true;
            }
        }
    }
    pool.shutdown();
    let cpu = fermata_check::ngspice::worker::cpu_seconds_self() + ngspice::pool::cpu_seconds_children() - started;
    if rows {
        println!("timed_path_cpu_s = {cpu:.3}");
    } else {
        eprintln!("paths: {cpu:.1} s of CPU");
    }
    Ok(if failed { 1 } else { 0 })
}

/// The kit's ramp drives the stage, so the kit's own header is read here, not the setup's
fn driver_waveform(root: &Path, build: &Path) -> Result<i32, String> {
    use fermata_check::driver;
    let limits = Locked::read(root)?;
    let corner = limits.select(&[driver::CORNER.to_string()])?.remove(0);
    let pdk = char::pdk_root()?;
    let kit_path = fermata_check::kit::kit_liberty_path(&limits.kit, &pdk)?;
    let text = std::fs::read_to_string(&kit_path).map_err(|e| format!("{}: {e}", kit_path.display()))?;
    let header = fermata_check::kit::read_header(&text)?;
    let (slews, _) = fermata_check::kit::read_grid(&text, "sky130_fd_sc_hd__inv_1")?;
    let slew = slews[slews.len() / 2] * header.time_unit_s()?;
    let mut pool = ngspice::pool::Pool::new(1, &build.join("run"), None)?;
    let shape = driver::measure(root, &char::models_path(&limits.kit, &pdk)?, &header, &corner, slew, &mut pool);
    pool.shutdown();
    let shape = shape?;
    let file = root.join(driver::FILE);
    std::fs::write(&file, driver::to_toml(&shape)?).map_err(|e| format!("{}: {e}", file.display()))?;
    eprintln!("driver-waveform: wrote {}", file.display());
    Ok(0)
}

fn gates(build: &Path, corners: &[String]) -> Result<i32, String> {
    let root = std::env::current_dir().map_err(|e| e.to_string())?;
    let corners = Locked::read(&root)?.select_names(corners)?;
    let cells: Vec<String> = cells::load_library(&root)?.cells.into_iter().filter(|c| c.feedback.is_some()).map(|c| c.name).collect();
    print!("{}", fermata_check::bench::gate_table(build, &corners, &cells)?);
    Ok(0)
}

fn latches(build: &Path, corners: &[String]) -> Result<i32, String> {
    let root = std::env::current_dir().map_err(|e| e.to_string())?;
    let corners = Locked::read(&root)?.select_names(corners)?;
    let cells: Vec<String> = cells::load_library(&root)?.cells.into_iter().filter(|c| c.kind == cells::Kind::Latch && c.latch.is_some()).map(|c| c.name).collect();
    print!("{}", fermata_check::bench::latch_table(build, &corners, &cells)?);
    let pending_file = root.join("signoff/pending");
    let pending = std::fs::read_to_string(&pending_file).map_err(|e| format!("{}: {e}", pending_file.display()))?;
    let out_of_step = fermata_check::bench::latch_rows_out_of_step(build, &corners, &cells, &pending)?;
    for l in &out_of_step {
        eprintln!("latches: {l}");
    }
    Ok(if out_of_step.is_empty() { 0 } else { 1 })
}

fn pending_list(file: &Path, corners: &[String]) -> Result<i32, String> {
    let root = std::env::current_dir().map_err(|e| e.to_string())?;
    let locked = Locked::read(&root)?;
    let corners = locked.select_names(corners)?;
    let latches: Vec<String> = cells::load_library(&root)?.cells.into_iter().filter(|c| c.kind == cells::Kind::Latch).map(|c| c.name).collect();
    Ok(if pending::run(file, &locked, &corners, &latches)? { 0 } else { 1 })
}

fn configuration_corners(config: &Path) -> Result<i32, String> {
    let root = std::env::current_dir().map_err(|e| e.to_string())?;
    println!("{}", fermata_check::corners::configuration_corners(&root, config)?.join(","));
    Ok(0)
}

fn tree_hash() -> Result<i32, String> {
    let root = std::env::current_dir().map_err(|e| e.to_string())?;
    println!("{}", tree::hash(&root)?);
    Ok(0)
}

fn main() {
    let words: Vec<String> = std::env::args().skip(1).collect();
    let command = format!("fermata-check {}", words.join(" "));
    let code = match Cli::parse().command {
        Command::Worker => ngspice::worker::main(),
        Command::Pending { file, corners } => report("pending", corner_flag(corners.as_deref()).and_then(|c| pending_list(&file, &c))),
        Command::Corners { config } => report("corners", configuration_corners(&config)),
        Command::TreeHash => report("tree-hash", tree_hash()),
        Command::Points { file, run } => report(
            "points",
            options(run, vec![], vec![], command).and_then(|o| points::run(&o.root, &o.build, Path::new(&file), o.jobs, o.cache)),
        ),
        Command::Gates { build, corners } => report("gates", corner_flag(corners.as_deref()).and_then(|c| gates(&build, &c))),
        Command::Latches { build, corners } => report("latches", corner_flag(corners.as_deref()).and_then(|c| latches(&build, &c))),
        Command::DriverWaveform { run } => report("driver-waveform", options(run, vec![], vec![], command).and_then(|o| driver_waveform(&o.root, &o.build))),
        Command::Paths { corners, kit_library, run } => report(
            "paths",
            corner_flag(corners.as_deref()).and_then(|c| options(run, c, vec![], command)).and_then(|o| {
                let limits = Locked::read(&o.root)?;
                let models = Models::Kit(char::models_path(&limits.kit, &char::pdk_root()?)?);
                let cache = o.cache.then(|| ngspice::cache::Cache::new(o.build.join("cache")));
                let corners = match (o.corners.is_empty(), kit_library) {
                    (false, _) => o.corners.clone(),
                    (true, false) => limits.names(),
                    (true, true) => limits.kit_corners.clone(),
                };
                paths_at(&o.root, &o.build, &corners, &models, o.jobs, cache, &o.build.join("run"), false, kit_library)
            }),
        ),
        Command::Bench { what, corner, cells, build } => report("bench", bench(&what, corner, list(cells.as_deref()), &build)),
        Command::LatchStudy { corners, cells, run } => report(
            "latch-study",
            corner_flag(corners.as_deref()).and_then(|c| options(run, c, list(cells.as_deref()), command)).and_then(|o| char::run_study(&o)),
        ),
        Command::Char { corners, cells, run } => report(
            "char",
            corner_flag(corners.as_deref()).and_then(|c| options(run, c, list(cells.as_deref()), command)).and_then(|o| char::run(&o)),
        ),
    };
    std::process::exit(code);
}

#[cfg(test)]
mod tests {
    use super::*;
    use clap::CommandFactory;

    fn parse(words: &[&str]) -> Result<Command, clap::Error> {
        Cli::try_parse_from(std::iter::once("fermata-check").chain(words.iter().copied())).map(|c| c.command)
    }

    #[test]
    fn definition_is_sound() {
        Cli::command().debug_assert();
    }

    #[test]
    fn char_flags() {
        let Command::Char { corners, cells, run } =
            parse(&["char", "--corners", " a, b,,", "--cells", "x", "--jobs", "3", "--no-cache", "--build", "/tmp/b"]).unwrap()
        else {
            panic!()
        };
        assert_eq!(list(corners.as_deref()), ["a", "b"]);
        assert_eq!(list(cells.as_deref()), ["x"]);
        assert_eq!((run.jobs, run.no_cache, run.build), (Some(3), true, PathBuf::from("/tmp/b")));

        let Command::Char { corners, run, .. } = parse(&["char"]).unwrap() else { panic!() };
        assert!(list(corners.as_deref()).is_empty());
        let o = options(run, vec![], vec![], String::new()).unwrap();
        assert!(o.cache && o.jobs >= 1);
        assert_eq!(o.build, std::env::current_dir().unwrap().join("build"));
    }

    #[test]
    fn last_of_a_repeated_flag_wins() {
        let Command::Char { run, .. } = parse(&["char", "--jobs", "2", "--jobs", "5"]).unwrap() else { panic!() };
        assert_eq!(run.jobs, Some(5));
    }

    #[test]
    fn jobs_must_be_a_positive_count() {
        for bad in ["0", "-1", "x", ""] {
            let e = parse(&["char", "--jobs", bad]).unwrap_err().to_string();
            assert!(e.contains("--jobs") && e.contains("not a positive count"), "{bad}: {e}");
        }
        let Command::Char { run, .. } = parse(&["char", "--jobs", "1"]).unwrap() else { panic!() };
        assert_eq!(run.jobs, Some(1));
    }

    #[test]
    fn points_and_pending() {
        let Command::Points { file, run } = parse(&["points", "bench/sample.toml", "--jobs", "1", "--no-cache", "--build", "build/bench/pool"]).unwrap()
        else {
            panic!()
        };
        assert_eq!(file, PathBuf::from("bench/sample.toml"));
        assert_eq!((run.jobs, run.no_cache), (Some(1), true));
        assert!(parse(&["points"]).is_err());
        assert!(parse(&["points", "f", "--corners", "a"]).is_err());
        assert!(matches!(parse(&["pending", "signoff/pending"]).unwrap(), Command::Pending { .. }));
        assert!(parse(&["pending"]).is_err());
        assert!(matches!(parse(&["worker"]).unwrap(), Command::Worker));
    }

    #[test]
    fn latches_reads_build_and_every_corner_by_default() {
        let Command::Latches { build, corners } = parse(&["latches"]).unwrap() else { panic!() };
        assert_eq!(build, PathBuf::from("build"));
        assert_eq!(corner_flag(corners.as_deref()).unwrap(), Vec::<String>::new());
        let Command::Latches { build, corners } = parse(&["latches", "--build", "/tmp/b", "--corners", "tt_027C_1v80,ss_n40C_1v60"]).unwrap() else { panic!() };
        assert_eq!(build, PathBuf::from("/tmp/b"));
        assert_eq!(corner_flag(corners.as_deref()).unwrap(), ["tt_027C_1v80", "ss_n40C_1v60"]);
    }

    #[test]
    fn an_empty_corner_list_is_refused() {
        for words in [
            &["latches", "--corners", ""][..],
            &["pending", "signoff/pending", "--corners", " ,"],
            &["char", "--corners", ""],
            &["paths", "--corners", " ,"],
            &["latch-study", "--corners", ","],
        ] {
            let corners = match parse(words).unwrap() {
                Command::Latches { corners, .. }
                | Command::Pending { corners, .. }
                | Command::Char { corners, .. }
                | Command::Paths { corners, .. }
                | Command::LatchStudy { corners, .. } => corners,
                _ => panic!(),
            };
            assert!(corner_flag(corners.as_deref()).unwrap_err().contains("names no corner"), "{words:?}");
        }
        let Command::Pending { file, corners } = parse(&["pending", "signoff/pending"]).unwrap() else { panic!() };
        assert_eq!((file, corners), (PathBuf::from("signoff/pending"), None));
        assert!(matches!(parse(&["corners", "signoff/fermata-ci.toml"]).unwrap(), Command::Corners { .. }));
        assert!(parse(&["corners"]).is_err());
        assert!(matches!(parse(&["tree-hash"]).unwrap(), Command::TreeHash));
    }

    #[test]
    fn usage_errors() {
        for words in [&[][..], &["nosuch"], &["char", "--nosuch"], &["char", "--jobs"], &["worker", "x"]] {
            let e = parse(words).unwrap_err();
            assert_eq!(e.exit_code(), 2, "{words:?}");
        }
    }
}
