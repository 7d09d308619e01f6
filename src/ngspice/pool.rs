//! The pool: one worker process a core (`--jobs`), each in its own run folder build/run/wN/, each
//! loading one circuit once and running jobs on it. Long groups of jobs on one circuit are spread
//! over several workers, longest first; workers stay alive between batches holding their circuit.
//! Cache hits never reach a worker. A worker that dies fails its running job and is replaced.

use super::cache::{job_key, sha256_hex, Cache, KeyParts};
use super::job::{Job, JobFailure, JobResult};
use super::worker::{Reply, Request, PROTO_TAG};
use indicatif::{ProgressBar, ProgressDrawTarget, ProgressStyle};
use std::collections::{BTreeMap, VecDeque};
use std::io::{BufRead, BufReader, IsTerminal, Write};
use std::path::{Path, PathBuf};
use std::process::{Child, ChildStdin, Command, Stdio};
use std::sync::mpsc::{channel, Receiver, RecvTimeoutError, Sender};
use std::time::Duration;

/// The scheduling estimate of one model load, in the same unit as a job's cost (seconds of one
/// core). It only decides how far a group is spread; no limit is set by it.
pub const LOAD_COST_ESTIMATE: f64 = 7.0;
/// A group gets one more worker only while its remaining work a worker exceeds this many loads,
/// so that an extra load costs at most a sixth of the work it takes over (the session overhead
/// budget counts one load a circuit).
pub const SPREAD_LOADS: f64 = 6.0;
/// A circuit whose workers die this many times has its remaining jobs failed.
pub const MAX_WORKER_DEATHS_PER_CIRCUIT: u32 = 3;
/// Jobs between two plain progress lines where stderr is no terminal
pub const LOG_EVERY: usize = 1000;

/// A circuit as loaded: its lines, and the SHA-256 of its full expansion.
#[derive(Debug, Clone)]
pub struct Circuit {
    pub name: String,
    pub lines: Vec<String>,
    pub sha: String,
    /// The scheduling estimate of loading it (core-seconds): LOAD_COST_ESTIMATE where it loads the
    /// kit's models
    pub load_estimate: f64,
}

impl Circuit {
    /// `text` is the filled deck; `base` the folder its relative includes start from.
    /// Relative `.include` and `.lib` paths are made absolute from `base`, since a worker runs in
    /// its own run folder.
    pub fn new(name: &str, text: &str, base: &Path) -> Result<Circuit, String> {
        Circuit::with_tables(name, text, base, None)
    }

    /// A circuit whose code models read table files relative to `tables`, the pool's input folder.
    pub fn with_tables(name: &str, text: &str, base: &Path, tables: Option<&Path>) -> Result<Circuit, String> {
        let expanded = super::cache::expand_with_tables(text, base, tables).map_err(|e| format!("circuit {name}: {e}"))?;
        let lines = text.lines().map(|l| super::cache::absolute_include(l, base)).collect();
        Ok(Circuit { name: name.to_string(), lines, sha: sha256_hex(expanded.as_bytes()), load_estimate: LOAD_COST_ESTIMATE })
    }

    /// The same circuit with a load that costs `seconds`, for a circuit without the kit's models
    pub fn loading_in(mut self, seconds: f64) -> Circuit {
        self.load_estimate = seconds;
        self
    }
}

#[derive(Debug, Clone)]
pub struct PoolJob {
    pub circuit: Circuit,
    pub job: Job,
    /// Estimated cost in core-seconds, for ordering and spreading only.
    pub cost: f64,
}

#[derive(Debug, Clone)]
pub enum Outcome {
    Ok { result: JobResult, key: String, cached: bool },
    Failed(JobFailure),
}

#[derive(Debug, Clone, Default, serde::Serialize)]
pub struct Stats {
    pub loads: u32,
    pub load_seconds: f64,
    pub analysis_seconds: f64,
    pub jobs_run: u32,
    pub jobs_cached: u32,
    pub jobs_failed: u32,
    pub worker_deaths: u32,
    pub workers_started: u32,
}

enum Event {
    Reply(Reply),
    Exited(String),
}

#[derive(Debug, Clone, PartialEq)]
enum State {
    Starting,
    Loading,
    Idle,
    Busy(usize),
}

struct Worker {
    child: Child,
    stdin: ChildStdin,
    circuit: String,
    state: State,
    gen: u64,
    dir: PathBuf,
}

pub struct Pool {
    slots: Vec<Option<Worker>>,
    exe: PathBuf,
    run_dir: PathBuf,
    cache: Option<Cache>,
    pub lib_path: String,
    pub ngspice_version: String,
    pub ngspice_build: String,
    pub xspice: bool,
    tx: Sender<(usize, u64, Event)>,
    rx: Receiver<(usize, u64, Event)>,
    next_gen: u64,
    pub stats: Stats,
    deaths: BTreeMap<String, u32>,
    circuits: BTreeMap<String, Circuit>,
    progress: bool,
    /// Jobs done at the last plain progress line
    logged: usize,
    /// NGSPICE_INPUT_DIR of the workers, where code models find their tables
    input_dir: Option<PathBuf>,
}

impl Pool {
    /// Starts no worker yet; probes the library once for its version (a worker that loads nothing).
    /// Workers are this binary's `worker` command.
    pub fn new(jobs: usize, run_dir: &Path, cache: Option<Cache>) -> Result<Pool, String> {
        let exe = std::env::current_exe().map_err(|e| format!("cannot find the fermata-check binary: {e}"))?;
        Pool::with_executable(jobs, run_dir, cache, exe)
    }

    /// The same, with workers started from `exe` (tests run the built binary).
    pub fn with_executable(jobs: usize, run_dir: &Path, cache: Option<Cache>, exe: PathBuf) -> Result<Pool, String> {
        let (tx, rx) = channel();
        let mut p = Pool {
            slots: (0..jobs.max(1)).map(|_| None).collect(),
            exe,
            run_dir: run_dir.to_path_buf(),
            cache,
            lib_path: String::new(),
            ngspice_version: String::new(),
            ngspice_build: String::new(),
            xspice: false,
            tx,
            rx,
            next_gen: 1,
            stats: Stats::default(),
            deaths: BTreeMap::new(),
            circuits: BTreeMap::new(),
            progress: std::io::stderr().is_terminal(),
            logged: 0,
            input_dir: None,
        };
        p.probe()?;
        Ok(p)
    }

    /// Code models of later circuits read their table files relative to `dir`. Workers already
    /// running keep their folder, so this is set before the circuits that need it.
    pub fn set_input_dir(&mut self, dir: &Path) {
        self.input_dir = Some(dir.to_path_buf());
    }

    /// A worker command in its own run folder: one thread, and HOME there, so that no user
    /// .spiceinit reaches the session.
    fn worker_command(&self, dir: &Path) -> Result<Command, String> {
        std::fs::create_dir_all(dir).map_err(|e| format!("{}: {e}", dir.display()))?;
        let mut c = Command::new(&self.exe);
        c.arg("worker").current_dir(dir).env("OMP_NUM_THREADS", "1").env("HOME", dir);
        if let Some(d) = &self.input_dir {
            c.env("NGSPICE_INPUT_DIR", d);
        }
        Ok(c)
    }

    fn probe(&mut self) -> Result<(), String> {
        let out = self
            .worker_command(&self.run_dir.join("probe"))?
            .stdin(Stdio::null())
            .stdout(Stdio::piped())
            .stderr(Stdio::piped())
            .output()
            .map_err(|e| format!("cannot start a worker: {e}"))?;
        let text = String::from_utf8_lossy(&out.stdout);
        for line in text.lines() {
            if let Some(j) = line.strip_prefix(PROTO_TAG) {
                if let Ok(Reply::Hello { lib_path, version, xspice, .. }) = serde_json::from_str::<Reply>(j) {
                    let bytes = std::fs::read(&lib_path).map_err(|e| format!("{lib_path}: {e}"))?;
                    self.ngspice_build = sha256_hex(&bytes);
                    self.lib_path = lib_path;
                    self.ngspice_version = version;
                    self.xspice = xspice;
                    eprintln!(
                        "libngspice {} ({}, build sha256 {}), XSPICE {}",
                        self.lib_path,
                        self.ngspice_version,
                        &self.ngspice_build[..12],
                        if self.xspice { "built in" } else { "not built in" }
                    );
                    return Ok(());
                }
            }
        }
        Err(format!("the worker did not start: {}", String::from_utf8_lossy(&out.stderr).trim()))
    }

    pub fn key_parts(&self, c: &Circuit) -> KeyParts {
        KeyParts { circuit_sha: c.sha.clone(), ngspice_version: self.ngspice_version.clone(), ngspice_build: self.ngspice_build.clone() }
    }

    fn spawn(&mut self, slot: usize, circuit: &Circuit) -> Result<(), String> {
        let dir = self.run_dir.join(format!("w{slot}"));
        let mut cmd = self.worker_command(&dir)?;
        let log = std::fs::OpenOptions::new().create(true).append(true).open(dir.join("worker.log")).map_err(|e| e.to_string())?;
        let mut child = cmd
            .stdin(Stdio::piped())
            .stdout(Stdio::piped())
            .stderr(Stdio::from(log))
            .spawn()
            .map_err(|e| format!("cannot start a worker: {e}"))?;
        let _ = std::fs::write(dir.join("worker.pid"), format!("{}\n", child.id()));
        let gen = self.next_gen;
        self.next_gen += 1;
        let stdout = child.stdout.take().unwrap();
        let mut stdin = child.stdin.take().unwrap();
        let tx = self.tx.clone();
        std::thread::spawn(move || {
            let reader = BufReader::new(stdout);
            for line in reader.lines() {
                let Ok(line) = line else { break };
                if let Some(j) = line.strip_prefix(PROTO_TAG) {
                    match serde_json::from_str::<Reply>(j) {
                        Ok(r) => {
                            let _ = tx.send((slot, gen, Event::Reply(r)));
                        }
                        Err(e) => {
                            let _ = tx.send((slot, gen, Event::Exited(format!("unparsed reply from the worker: {e}"))));
                            return;
                        }
                    }
                }
            }
            let _ = tx.send((slot, gen, Event::Exited("its output ended".into())));
        });
        let req = Request::Load { name: circuit.name.clone(), lines: circuit.lines.clone() };
        writeln!(stdin, "{}", serde_json::to_string(&req).unwrap()).map_err(|e| format!("worker {slot}: {e}"))?;
        self.stats.workers_started += 1;
        self.slots[slot] = Some(Worker { child, stdin, circuit: circuit.sha.clone(), state: State::Starting, gen, dir });
        Ok(())
    }

    fn retire(&mut self, slot: usize) {
        if let Some(mut w) = self.slots[slot].take() {
            let _ = writeln!(w.stdin, "{}", serde_json::to_string(&Request::Quit).unwrap());
            drop(w.stdin);
            // Reaped in the background so that the pool does not wait for its exit.
            std::thread::spawn(move || {
                let _ = w.child.wait();
            });
        }
    }

    /// Runs a batch; the outcomes come back in the batch's order.
    pub fn run(&mut self, batch: Vec<PoolJob>) -> Vec<Outcome> {
        self.run_growing(batch, |_, _| vec![])
    }

    /// Runs a batch that grows: `more` sees each outcome as it arrives and may return new jobs,
    /// which join the batch, so that no worker waits for the whole batch before the jobs that
    /// follow from its results. Outcomes come back in the order the jobs joined.
    pub fn run_growing(&mut self, batch: Vec<PoolJob>, mut more: impl FnMut(usize, &Outcome) -> Vec<PoolJob>) -> Vec<Outcome> {
        let mut batch: Vec<PoolJob> = batch;
        let mut out: Vec<Option<Outcome>> = vec![];
        let mut delivered: Vec<bool> = vec![];
        let mut keys: Vec<String> = vec![];
        let mut pending: BTreeMap<String, VecDeque<usize>> = BTreeMap::new();
        self.logged = 0;
        let first = std::mem::take(&mut batch);
        self.join(&mut batch, first, &mut out, &mut delivered, &mut keys, &mut pending);
        let mut done = out.iter().filter(|o| o.is_some()).count();
        let bar = self.bar(batch.len());
        self.deliver(&mut batch, &mut out, &mut delivered, &mut keys, &mut pending, &mut done, &mut more);
        bar.set_length(batch.len() as u64);
        self.draw(&bar, done);
        while done < batch.len() {
            self.schedule(&batch, &mut pending);
            // If nothing runs and nothing can start, the remaining jobs fail (no silent hang).
            if self.slots.iter().all(|s| s.is_none()) {
                let stranded: Vec<usize> = pending.values_mut().flat_map(|q| q.drain(..)).collect();
                for i in stranded {
                    self.stats.jobs_failed += 1;
                    out[i] = Some(self.fail(&batch[i].job, "no worker could be started for its circuit".into(), vec![]));
                    done += 1;
                }
                self.deliver(&mut batch, &mut out, &mut delivered, &mut keys, &mut pending, &mut done, &mut more);
                continue;
            }
            let (slot, gen, ev) = match self.rx.recv_timeout(Duration::from_millis(250)) {
                Ok(x) => x,
                Err(RecvTimeoutError::Timeout) => {
                    self.draw(&bar, done);
                    continue;
                }
                Err(RecvTimeoutError::Disconnected) => unreachable!("the pool holds a sender"),
            };
            let current = matches!(&self.slots[slot], Some(w) if w.gen == gen);
            if !current {
                continue;
            }
            match ev {
                Event::Reply(Reply::Hello { version, .. }) => {
                    if version != self.ngspice_version {
                        let msg = format!("worker reports {version}, the probe {}", self.ngspice_version);
                        let sha = self.circuit_of(slot);
                        self.kill_slot(slot);
                        self.fail_circuit(&batch, &mut pending, &mut out, &mut done, &sha, &msg, vec![]);
                    } else if let Some(w) = self.slots[slot].as_mut() {
                        w.state = State::Loading;
                    }
                }
                Event::Reply(Reply::Loaded { seconds }) => {
                    self.stats.loads += 1;
                    self.stats.load_seconds += seconds;
                    if let Some(w) = self.slots[slot].as_mut() {
                        w.state = State::Idle;
                    }
                }
                Event::Reply(Reply::LoadFailed { error, log }) => {
                    let sha = self.slots[slot].as_ref().map(|w| w.circuit.clone()).unwrap_or_default();
                    self.retire(slot);
                    self.fail_circuit(&batch, &mut pending, &mut out, &mut done, &sha, &format!("the circuit did not load: {error}"), log);
                }
                Event::Reply(Reply::Done(r)) => {
                    if let Some(i) = self.take_busy(slot) {
                        if (r.temp_reported - batch[i].job.temp).abs() > 1e-9 {
                            self.stats.jobs_failed += 1;
                            out[i] = Some(self.fail(&batch[i].job, format!("ran at {} C, asked {} C", r.temp_reported, batch[i].job.temp), vec![]));
                        } else {
                            self.stats.jobs_run += 1;
                            self.stats.analysis_seconds += r.analysis_seconds;
                            if let Some(c) = &self.cache {
                                if let Err(e) = c.put(&keys[i], &r) {
                                    eprintln!("warning: cache entry not written: {e}");
                                }
                            }
                            out[i] = Some(Outcome::Ok { result: r, key: keys[i].clone(), cached: false });
                        }
                        done += 1;
                    }
                }
                Event::Reply(Reply::Failed(f)) => {
                    if let Some(i) = self.take_busy(slot) {
                        self.stats.jobs_failed += 1;
                        out[i] = Some(Outcome::Failed(f));
                        done += 1;
                    }
                }
                Event::Reply(Reply::Bye { .. }) => {}
                Event::Exited(why) => {
                    let w = self.slots[slot].take().unwrap();
                    let mut child = w.child;
                    let status = child.wait().map(|s| s.to_string()).unwrap_or_else(|e| e.to_string());
                    let tail = log_tail(&w.dir.join("worker.log"), 20);
                    self.stats.worker_deaths += 1;
                    let d = self.deaths.entry(w.circuit.clone()).or_insert(0);
                    *d += 1;
                    let deaths = *d;
                    if let State::Busy(i) = w.state {
                        self.stats.jobs_failed += 1;
                        out[i] = Some(self.fail(&batch[i].job, format!("the worker died ({why}; {status})"), tail.clone()));
                        done += 1;
                    }
                    if deaths >= MAX_WORKER_DEATHS_PER_CIRCUIT {
                        let msg = format!("{deaths} workers died on this circuit; last: {why}; {status}");
                        self.fail_circuit(&batch, &mut pending, &mut out, &mut done, &w.circuit, &msg, tail);
                    }
                }
            }
            self.deliver(&mut batch, &mut out, &mut delivered, &mut keys, &mut pending, &mut done, &mut more);
            bar.set_length(batch.len() as u64);
            self.draw(&bar, done);
        }
        bar.finish();
        if !bar.is_hidden() {
            eprintln!();
        }
        self.deliver(&mut batch, &mut out, &mut delivered, &mut keys, &mut pending, &mut done, &mut more);
        out.into_iter().map(|o| o.expect("every job has an outcome")).collect()
    }

    /// New jobs join the batch: a cache hit has its outcome at once, the rest wait for a worker,
    /// longest first within their circuit.
    fn join(
        &mut self,
        batch: &mut Vec<PoolJob>,
        jobs: Vec<PoolJob>,
        out: &mut Vec<Option<Outcome>>,
        delivered: &mut Vec<bool>,
        keys: &mut Vec<String>,
        pending: &mut BTreeMap<String, VecDeque<usize>>,
    ) {
        let mut touched: Vec<String> = vec![];
        for pj in jobs {
            let i = batch.len();
            let key = job_key(&self.key_parts(&pj.circuit), &pj.job);
            let mut hit = None;
            if let Some(r) = self.cache.as_ref().and_then(|c| c.get(&key)) {
                if (r.temp_reported - pj.job.temp).abs() <= 1e-9 {
                    self.stats.jobs_cached += 1;
                    hit = Some(Outcome::Ok { result: JobResult { id: pj.job.id.clone(), ..r }, key: key.clone(), cached: true });
                }
            }
            if hit.is_none() {
                self.circuits.entry(pj.circuit.sha.clone()).or_insert_with(|| pj.circuit.clone());
                pending.entry(pj.circuit.sha.clone()).or_default().push_back(i);
                touched.push(pj.circuit.sha.clone());
            }
            out.push(hit);
            delivered.push(false);
            keys.push(key);
            batch.push(pj);
        }
        for sha in touched {
            if let Some(q) = pending.get_mut(&sha) {
                let mut v: Vec<usize> = q.drain(..).collect();
                v.sort_by(|a, b| batch[*b].cost.partial_cmp(&batch[*a].cost).unwrap_or(std::cmp::Ordering::Equal));
                q.extend(v);
            }
        }
    }

    /// Hands every new outcome to `more` (a failure with its deck kept first) and joins the jobs
    /// it returns, until no outcome is left undelivered.
    #[allow(clippy::too_many_arguments)]
    fn deliver(
        &mut self,
        batch: &mut Vec<PoolJob>,
        out: &mut Vec<Option<Outcome>>,
        delivered: &mut Vec<bool>,
        keys: &mut Vec<String>,
        pending: &mut BTreeMap<String, VecDeque<usize>>,
        done: &mut usize,
        more: &mut impl FnMut(usize, &Outcome) -> Vec<PoolJob>,
    ) {
        loop {
            let ready: Vec<usize> = (0..out.len()).filter(|&i| !delivered[i] && out[i].is_some()).collect();
            if ready.is_empty() {
                return;
            }
            for i in ready {
                delivered[i] = true;
                if let Some(Outcome::Failed(f)) = out[i].as_mut() {
                    match self.keep_failure(&batch[i].circuit, f) {
                        Ok(p) => f.error = format!("{} (deck, commands and log in {})", f.error, p.display()),
                        Err(e) => f.error = format!("{} (its deck was not kept: {e})", f.error),
                    }
                }
                let new = more(i, out[i].as_ref().unwrap());
                let before = out.len();
                self.join(batch, new, out, delivered, keys, pending);
                *done += out[before..].iter().filter(|o| o.is_some()).count();
            }
        }
    }

    /// Keeps a failed job's deck, commands and log in build/run/failed/, named by the job.
    fn keep_failure(&self, c: &Circuit, f: &JobFailure) -> Result<PathBuf, String> {
        let name: String = f.id.chars().map(|ch| if ch.is_ascii_alphanumeric() || ch == '.' || ch == '-' { ch } else { '_' }).collect();
        let dir = self.run_dir.join("failed");
        let deck = dir.join(format!("{name}.sp"));
        crate::charfile::write_atomic(&deck, &(c.lines.join("\n") + "\n"))?;
        let text = format!("job {}\nerror: {}\ncommands:\n  {}\nlog:\n  {}\n", f.id, f.error, f.commands.join("\n  "), f.log.join("\n  "));
        crate::charfile::write_atomic(&dir.join(format!("{name}.txt")), &text)?;
        Ok(deck)
    }

    fn circuit_of(&self, slot: usize) -> String {
        self.slots[slot].as_ref().map(|w| w.circuit.clone()).unwrap_or_default()
    }

    fn kill_slot(&mut self, slot: usize) {
        if let Some(mut w) = self.slots[slot].take() {
            let _ = w.child.kill();
            let _ = w.child.wait();
        }
    }

    fn take_busy(&mut self, slot: usize) -> Option<usize> {
        let w = self.slots[slot].as_mut()?;
        if let State::Busy(i) = w.state {
            w.state = State::Idle;
            Some(i)
        } else {
            None
        }
    }

    fn fail(&mut self, job: &Job, error: String, log: Vec<String>) -> Outcome {
        Outcome::Failed(JobFailure { id: job.id.clone(), error, commands: job.commands(), log })
    }

    #[allow(clippy::too_many_arguments)]
    fn fail_circuit(
        &mut self,
        batch: &[PoolJob],
        pending: &mut BTreeMap<String, VecDeque<usize>>,
        out: &mut [Option<Outcome>],
        done: &mut usize,
        sha: &str,
        msg: &str,
        log: Vec<String>,
    ) {
        if let Some(q) = pending.get_mut(sha) {
            for i in q.drain(..) {
                self.stats.jobs_failed += 1;
                out[i] = Some(self.fail(&batch[i].job, msg.to_string(), log.clone()));
                *done += 1;
            }
        }
    }

    fn workers_on(&self, sha: &str) -> usize {
        self.slots.iter().flatten().filter(|w| w.circuit == sha).count()
    }

    fn schedule(&mut self, batch: &[PoolJob], pending: &mut BTreeMap<String, VecDeque<usize>>) {
        // Idle workers take the next job of their circuit.
        for slot in 0..self.slots.len() {
            let Some(w) = self.slots[slot].as_mut() else { continue };
            if w.state != State::Idle {
                continue;
            }
            if let Some(i) = pending.get_mut(&w.circuit).and_then(|q| q.pop_front()) {
                let req = Request::Job(batch[i].job.clone());
                if writeln!(w.stdin, "{}", serde_json::to_string(&req).unwrap()).is_ok() {
                    w.state = State::Busy(i);
                } else {
                    pending.get_mut(&w.circuit).unwrap().push_front(i);
                }
            }
        }
        // Free slots (empty, or idle with nothing left on their circuit) start a worker on a
        // group that has none, the one with the most work, and only then on the group with the
        // most work per worker, where its remaining work is worth another load. A group of short
        // jobs that follow one another (a bisection) would otherwise wait behind every long one.
        loop {
            let free = (0..self.slots.len()).find(|&s| match &self.slots[s] {
                None => true,
                Some(w) => w.state == State::Idle && pending.get(&w.circuit).map_or(true, |q| q.is_empty()),
            });
            let Some(slot) = free else { break };
            let mut best: Option<((bool, f64), String)> = None;
            for (sha, q) in pending.iter() {
                if q.is_empty() {
                    continue;
                }
                let cost: f64 = q.iter().map(|&i| batch[i].cost).sum();
                let on = self.workers_on(sha);
                // A worker that is about to be retired from this slot does not count.
                let on = on - usize::from(matches!(&self.slots[slot], Some(w) if &w.circuit == sha));
                let load = self.circuits.get(sha).map_or(LOAD_COST_ESTIMATE, |c| c.load_estimate);
                let worth = on == 0 || cost / (on as f64 + 1.0) > SPREAD_LOADS * load;
                if !worth {
                    continue;
                }
                let score = (on == 0, cost / (on as f64 + 1.0));
                if best.as_ref().map_or(true, |(b, _)| score.0 > b.0 || (score.0 == b.0 && score.1 > b.1)) {
                    best = Some((score, sha.clone()));
                }
            }
            let Some((_, sha)) = best else { break };
            self.retire(slot);
            let c = self.circuits.get(&sha).unwrap().clone();
            if let Err(e) = self.spawn(slot, &c) {
                eprintln!("{e}");
                break;
            }
        }
    }

    /// The progress line, drawn on stderr when it is a terminal; elsewhere nothing is drawn.
    fn bar(&self, total: usize) -> ProgressBar {
        if !self.progress || total == 0 {
            return ProgressBar::hidden();
        }
        let bar = ProgressBar::with_draw_target(Some(total as u64), ProgressDrawTarget::stderr());
        bar.set_style(ProgressStyle::with_template("[{bar:30}] {pos}/{len} jobs, {msg}").unwrap().progress_chars("#-"));
        bar
    }

    fn draw(&mut self, bar: &ProgressBar, done: usize) {
        if bar.is_hidden() {
            // A log gets a plain line every LOG_EVERY jobs
            if !self.progress && done / LOG_EVERY > self.logged / LOG_EVERY {
                self.logged = done;
                eprintln!("pool: {done} of {} jobs done, {} failed", bar.length().unwrap_or(0), self.stats.jobs_failed);
            }
            return;
        }
        let busy = self.slots.iter().flatten().filter(|w| matches!(w.state, State::Busy(_))).count();
        let loading = self.slots.iter().flatten().filter(|w| matches!(w.state, State::Starting | State::Loading)).count();
        bar.set_message(format!("{} failed, {busy} running, {loading} loading", self.stats.jobs_failed));
        bar.set_position(done as u64);
    }

    /// Ends every worker.
    pub fn shutdown(&mut self) {
        for s in 0..self.slots.len() {
            if let Some(mut w) = self.slots[s].take() {
                let _ = writeln!(w.stdin, "{}", serde_json::to_string(&Request::Quit).unwrap());
                drop(w.stdin);
                let _ = w.child.wait();
            }
        }
    }
}

impl Drop for Pool {
    fn drop(&mut self) {
        self.shutdown();
    }
}

fn log_tail(path: &Path, n: usize) -> Vec<String> {
    let text = std::fs::read_to_string(path).unwrap_or_default();
    let lines: Vec<String> = text.lines().map(|s| s.to_string()).collect();
    lines[lines.len().saturating_sub(n)..].to_vec()
}

/// Child processes' CPU seconds (user and system), of those reaped so far.
pub fn cpu_seconds_children() -> f64 {
    let mut ru: libc::rusage = unsafe { std::mem::zeroed() };
    unsafe { libc::getrusage(libc::RUSAGE_CHILDREN, &mut ru) };
    ru.ru_utime.tv_sec as f64 + ru.ru_utime.tv_usec as f64 * 1e-6 + ru.ru_stime.tv_sec as f64 + ru.ru_stime.tv_usec as f64 * 1e-6
}
