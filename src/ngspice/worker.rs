//! `fermata-check worker`: one libngspice session in a child process, served by JSON lines

use super::job::{run_job, Job, JobFailure, JobResult};
use super::session::Session;
use serde::{Deserialize, Serialize};
use std::io::{BufRead, Write};

/// Starts every answer line, because ngspice prints to stdout too.
pub const PROTO_TAG: &str = "@@fermata ";

#[derive(Debug, Clone, Serialize, Deserialize)]
pub enum Request {
    /// Once a worker
    Load { name: String, lines: Vec<String> },
    Job(Job),
    Quit,
}

#[derive(Debug, Clone, Serialize, Deserialize)]
pub enum Reply {
    Hello { lib_path: String, version: String, xspice: bool, pid: u32 },
    Loaded { seconds: f64 },
    LoadFailed { error: String, log: Vec<String> },
    Done(JobResult),
    Failed(JobFailure),
    Bye { cpu_seconds: f64 },
}

fn send(r: &Reply) {
    let mut out = std::io::stdout().lock();
    let _ = writeln!(out, "{PROTO_TAG}{}", serde_json::to_string(r).unwrap());
    let _ = out.flush();
}

/// User and system CPU seconds of this process
pub fn cpu_seconds_self() -> f64 {
    let mut ru: libc::rusage = unsafe { std::mem::zeroed() };
    unsafe { libc::getrusage(libc::RUSAGE_SELF, &mut ru) };
    ru.ru_utime.tv_sec as f64 + ru.ru_utime.tv_usec as f64 * 1e-6 + ru.ru_stime.tv_sec as f64 + ru.ru_stime.tv_usec as f64 * 1e-6
}

pub fn main() -> i32 {
    let session = match Session::open() {
        Ok(s) => s,
        Err(e) => {
            eprintln!("fermata-check worker: {e}");
            return 2;
        }
    };
    eprintln!(
        "fermata-check worker {}: libngspice {} ({}), XSPICE {}",
        std::process::id(),
        session.info.path,
        session.info.version,
        if session.info.xspice { "built in" } else { "not built in" }
    );
    send(&Reply::Hello {
        lib_path: session.info.path.clone(),
        version: session.info.version.clone(),
        xspice: session.info.xspice,
        pid: std::process::id(),
    });
    let stdin = std::io::stdin();
    let mut loaded = false;
    for line in stdin.lock().lines() {
        let line = match line {
            Ok(l) => l,
            Err(_) => break,
        };
        if line.trim().is_empty() {
            continue;
        }
        let req: Request = match serde_json::from_str(&line) {
            Ok(r) => r,
            Err(e) => {
                eprintln!("fermata-check worker: request does not parse: {e}");
                return 3;
            }
        };
        match req {
            Request::Load { name, lines } => {
                if loaded {
                    send(&Reply::LoadFailed { error: "a worker loads one circuit, once".into(), log: vec![] });
                    continue;
                }
                match session.load(&lines) {
                    Ok(seconds) => {
                        loaded = true;
                        eprintln!("loaded {name} in {seconds:.2} s");
                        session.take_log();
                        send(&Reply::Loaded { seconds });
                    }
                    Err(error) => send(&Reply::LoadFailed { error, log: session.take_log() }),
                }
            }
            Request::Job(job) => {
                if !loaded {
                    send(&Reply::Failed(JobFailure { id: job.id.clone(), error: "no circuit loaded".into(), commands: job.commands(), log: vec![] }));
                    continue;
                }
                eprintln!("job {}", job.id);
                match run_job(&session, &job) {
                    Ok(r) => send(&Reply::Done(r)),
                    Err(f) => send(&Reply::Failed(f)),
                }
                if session.is_dead() {
                    eprintln!("ngspice session is dead; the worker exits");
                    return 4;
                }
            }
            Request::Quit => break,
        }
    }
    send(&Reply::Bye { cpu_seconds: cpu_seconds_self() });
    0
}
