//! fermata-check: characterises the project's cells with libngspice and writes NLDM Liberty.

use fermata_check::{char, ngspice, pending, points};

use std::path::PathBuf;

const USAGE: &str = "usage:
  fermata-check char [--corners C1,C2] [--cells X,Y] [--jobs N] [--no-cache] [--build DIR]
      characterise every cell of cells/library.toml at every corner of signoff/fermata.limits.toml
      (or the subsets named); writes build/char, build/lib/CORNER/cells and the manifests
  fermata-check points FILE [--jobs N] [--no-cache] [--build DIR]
      runs a sample of arc points (TOML, [[point]] cell corner edge slew_ns load_pf) through the pool
      and prints each point's delay and transition as CSV; used by bench/per_point.sh
  fermata-check pending FILE
      prints the pending list; fails when it holds an accuracy gate or a row does not parse
  fermata-check worker
      one libngspice session; started by the pool, not by hand";

fn list(v: &str) -> Vec<String> {
    v.split(',').map(|s| s.trim().to_string()).filter(|s| !s.is_empty()).collect()
}

fn parse_char(args: &[String]) -> Result<char::Options, String> {
    let mut o = char::Options {
        root: std::env::current_dir().map_err(|e| e.to_string())?,
        build: PathBuf::from("build"),
        corners: vec![],
        cells: vec![],
        jobs: std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1),
        cache: true,
        command: format!("fermata-check {}", args.join(" ")),
    };
    let mut i = 1;
    while i < args.len() {
        let a = args[i].as_str();
        let val = |i: usize| args.get(i + 1).cloned().ok_or_else(|| format!("{a} needs a value"));
        match a {
            "--corners" => {
                o.corners = list(&val(i)?);
                i += 1;
            }
            "--cells" => {
                o.cells = list(&val(i)?);
                i += 1;
            }
            "--jobs" => {
                let v = val(i)?;
                o.jobs = v.parse().ok().filter(|n: &usize| *n > 0).ok_or_else(|| format!("--jobs {v}: not a positive count"))?;
                i += 1;
            }
            "--build" => {
                o.build = PathBuf::from(val(i)?);
                i += 1;
            }
            "--no-cache" => o.cache = false,
            other => return Err(format!("unknown option {other}\n{USAGE}")),
        }
        i += 1;
    }
    if o.build.is_relative() {
        o.build = o.root.join(&o.build);
    }
    Ok(o)
}

fn main() {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let code = match args.first().map(|s| s.as_str()) {
        Some("worker") => ngspice::worker::main(),
        Some("pending") => match args.get(1).map(|p| pending::run(std::path::Path::new(p))) {
            Some(Ok(true)) => 0,
            Some(Ok(false)) => 1,
            Some(Err(e)) => {
                eprintln!("fermata-check pending: {e}");
                2
            }
            None => {
                eprintln!("{USAGE}");
                2
            }
        },
        Some("points") => match args.get(1).ok_or_else(|| USAGE.to_string()).and_then(|f| {
            let mut rest = vec!["points".to_string()];
            rest.extend(args[2..].iter().cloned());
            let o = parse_char(&rest)?;
            points::run(&o.root, &o.build, std::path::Path::new(f), o.jobs, o.cache)
        }) {
            Ok(c) => c,
            Err(e) => {
                eprintln!("fermata-check points: {e}");
                2
            }
        },
        Some("char") => match parse_char(&args).and_then(|o| char::run(&o)) {
            Ok(c) => c,
            Err(e) => {
                eprintln!("fermata-check char: {e}");
                2
            }
        },
        _ => {
            eprintln!("{USAGE}");
            2
        }
    };
    std::process::exit(code);
}
