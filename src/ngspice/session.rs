//! One libngspice session in this process. ngspice keeps global state, so the callbacks write into
//! one static block and a process holds at most one Session. Commands run in the foreground, and an
//! analysis runs in ngspice's background thread so that a watcher on SendData can halt it once a
//! job's stop condition holds. A line of output that reports an error fails the command or the run.

use super::ffi::{Api, VecValuesAll};
use std::ffi::{CStr, CString};
use std::os::raw::{c_char, c_int, c_void};
use std::sync::atomic::{AtomicBool, AtomicU64, Ordering};
use std::sync::{Condvar, Mutex, OnceLock};
use std::time::{Duration, Instant};

/// Written by the callbacks
struct Shared {
    log: Mutex<Vec<String>>,
    error: AtomicBool,
    /// A singular matrix was reported and no stepping has completed since
    singular: AtomicBool,
    /// ControlledExit was called, so the process must end
    dead: AtomicBool,
    bg_running: Mutex<bool>,
    bg_cv: Condvar,
    /// Accepted time points of the current run
    points: AtomicU64,
    /// May ask to halt the background run
    watcher: Mutex<Option<Box<dyn FnMut(&[(String, f64)]) -> bool + Send>>>,
    halt_wanted: AtomicBool,
    /// Set by the foreground just before it sends bg_halt
    halt_sent: AtomicBool,
}

static SHARED: OnceLock<Shared> = OnceLock::new();

fn shared() -> &'static Shared {
    SHARED.get_or_init(|| Shared {
        log: Mutex::new(Vec::new()),
        error: AtomicBool::new(false),
        singular: AtomicBool::new(false),
        dead: AtomicBool::new(false),
        bg_running: Mutex::new(false),
        bg_cv: Condvar::new(),
        points: AtomicU64::new(0),
        watcher: Mutex::new(None),
        halt_wanted: AtomicBool::new(false),
        halt_sent: AtomicBool::new(false),
    })
}

/// A singular matrix that ngspice goes on to solve by gmin or source stepping or by its transient
/// operating point (an operating point started far from its solution, as a CSM's table-driven nodes
/// are) does not fail the run; one that nothing solves does.
fn singular_state(line: &str) -> Option<bool> {
    let l = line.to_ascii_lowercase();
    if l.contains("singular matrix") {
        Some(true)
    } else if l.contains("stepping completed") || l.contains("op finished successfully") {
        Some(false)
    } else {
        None
    }
}

/// True for an output line that fails the command or run
pub fn is_error_line(line: &str) -> bool {
    let l = line.to_ascii_lowercase();
    let body = l.strip_prefix("stderr ").or_else(|| l.strip_prefix("stdout ")).unwrap_or(&l);
    body.starts_with("error")
        || body.contains(" error:")
        || body.contains("timestep too small")
        || body.contains("simulation(s) aborted")
        || body.contains("cannot recover")
        || body.contains("unknown parameter")
        || body.contains("could not find")
        || body.contains("no such vector")
        || body.contains("not found")
        || body.contains("undefined")
        || crate::csm::xspice::LOAD_ERRORS.iter().any(|e| body.contains(&e.to_ascii_lowercase()))
}

extern "C" fn cb_send_char(s: *mut c_char, _id: c_int, _u: *mut c_void) -> c_int {
    if s.is_null() {
        return 0;
    }
    let line = unsafe { CStr::from_ptr(s) }.to_string_lossy().into_owned();
    let sh = shared();
    if is_error_line(&line) {
        sh.error.store(true, Ordering::SeqCst);
    }
    if let Some(open) = singular_state(&line) {
        sh.singular.store(open, Ordering::SeqCst);
    }
    if let Ok(mut log) = sh.log.lock() {
        log.push(line);
    }
    0
}

extern "C" fn cb_send_stat(_s: *mut c_char, _id: c_int, _u: *mut c_void) -> c_int {
    0
}

extern "C" fn cb_controlled_exit(status: c_int, _imm: bool, quit: bool, _id: c_int, _u: *mut c_void) -> c_int {
    let sh = shared();
    sh.dead.store(true, Ordering::SeqCst);
    if let Ok(mut log) = sh.log.lock() {
        log.push(format!("fermata: ngspice asked to be detached (status {status}, quit {quit})"));
    }
    // A dead background thread would never report its end.
    if let Ok(mut r) = sh.bg_running.lock() {
        *r = false;
        sh.bg_cv.notify_all();
    }
    0
}

extern "C" fn cb_send_data(all: *mut VecValuesAll, count: c_int, _id: c_int, _u: *mut c_void) -> c_int {
    let sh = shared();
    sh.points.fetch_add(1, Ordering::Relaxed);
    let mut guard = match sh.watcher.try_lock() {
        Ok(g) => g,
        Err(_) => return 0,
    };
    if let Some(w) = guard.as_mut() {
        if all.is_null() {
            return 0;
        }
        let all = unsafe { &*all };
        let n = count.min(all.veccount).max(0) as usize;
        let mut vals = Vec::with_capacity(n);
        for i in 0..n {
            let v = unsafe { &**all.vecsa.add(i) };
            let name = unsafe { CStr::from_ptr(v.name) }.to_string_lossy().into_owned();
            vals.push((name, v.creal));
        }
        if w(&vals) && !sh.halt_wanted.swap(true, Ordering::SeqCst) {
            drop(guard);
            hold_for_halt(sh);
        }
    }
    0
}

/// The background thread waits here, at the time point where the watcher asked to halt, until the
/// foreground has sent bg_halt, and a little longer so that ngspice's interrupt flag is set when
/// it returns. The run then halts within a step or two of that point, not a thread-timing number
/// of points later, which a run that goes on after it (trials in one transient) needs.
fn hold_for_halt(sh: &Shared) {
    if let Ok(r) = sh.bg_running.lock() {
        sh.bg_cv.notify_all();
        drop(r);
    }
    let t0 = Instant::now();
    while !sh.halt_sent.load(Ordering::SeqCst) && t0.elapsed() < HALT_WAIT {
        std::thread::sleep(Duration::from_micros(200));
    }
    std::thread::sleep(Duration::from_millis(2));
}

/// The longest the background thread waits for bg_halt; ngspice's bg_halt gives up after 1 s.
const HALT_WAIT: Duration = Duration::from_millis(500);

extern "C" fn cb_send_init_data(_info: *mut c_void, _id: c_int, _u: *mut c_void) -> c_int {
    0
}

extern "C" fn cb_bg_running(not_running: bool, _id: c_int, _u: *mut c_void) -> c_int {
    let sh = shared();
    if let Ok(mut r) = sh.bg_running.lock() {
        *r = !not_running;
        sh.bg_cv.notify_all();
    }
    0
}

#[derive(Debug, Clone)]
pub struct LibInfo {
    pub path: String,
    pub version: String,
    pub xspice: bool,
}

pub struct Session {
    api: Api,
    pub info: LibInfo,
}

enum VectorData<'a> {
    Real(&'a [f64]),
    Complex(&'a [super::ffi::NgComplex]),
}

/// How a background run ended.
#[derive(Debug, Clone, PartialEq)]
pub enum RunEnd {
    Finished,
    Halted,
}

impl Session {
    /// Opens the library with the kit's settings and one thread. ngSpice_nospiceinit crashes in
    /// ngspice 45, so the pool keeps a user's .spiceinit away by setting each worker's HOME.
    pub fn open() -> Result<Session, String> {
        let path = super::ffi::library_path();
        let api = Api::open(&path)?;
        let sh = shared();
        unsafe {
            let rc = (api.init)(
                Some(cb_send_char),
                Some(cb_send_stat),
                Some(cb_controlled_exit),
                Some(cb_send_data),
                Some(cb_send_init_data),
                Some(cb_bg_running),
                std::ptr::null_mut(),
            );
            if rc != 0 {
                return Err(format!("{}: ngSpice_Init returned {rc}", api.path));
            }
        }
        let mut s = Session { info: LibInfo { path: api.path.clone(), version: String::new(), xspice: false }, api };
        s.command("version -f")?;
        let log = s.take_log();
        let version = log
            .iter()
            .filter_map(|l| l.split_once("** ngspice-").map(|(_, v)| format!("ngspice-{}", v.trim())))
            .next()
            .ok_or_else(|| format!("{}: no version line in ngspice's output: {:?}", s.info.path, log))?;
        let xspice = log.iter().any(|l| l.contains("XSPICE extensions included"));
        let mut build: Vec<String> = log
            .iter()
            .filter(|l| l.contains("Creation Date"))
            .map(|x| x.trim_start_matches("stdout ").trim_start_matches("** ").trim().to_string())
            .collect();
        build.dedup();
        s.info.version = format!("{version}; {}", build.join("; "));
        s.info.xspice = xspice;
        // The kit's spinit settings, one thread
        s.command("set ngbehavior=hsa")?;
        s.command("set ng_nomodcheck")?;
        s.command("set num_threads=1")?;
        s.command("set noinit")?;
        sh.error.store(false, Ordering::SeqCst);
        Ok(s)
    }

    pub fn is_dead(&self) -> bool {
        shared().dead.load(Ordering::SeqCst)
    }

    /// Output since the last call
    pub fn take_log(&self) -> Vec<String> {
        std::mem::take(&mut *shared().log.lock().unwrap())
    }

    /// An error line, a non-zero return or a detach fails the command.
    pub fn command(&self, cmd: &str) -> Result<(), String> {
        let sh = shared();
        if self.is_dead() {
            return Err("the ngspice session is dead".into());
        }
        sh.error.store(false, Ordering::SeqCst);
        sh.singular.store(false, Ordering::SeqCst);
        let c = CString::new(cmd).map_err(|_| format!("command holds a NUL byte: {cmd:?}"))?;
        let rc = unsafe { (self.api.command)(c.as_ptr()) };
        if self.is_dead() {
            return Err(format!("ngspice detached during '{cmd}'"));
        }
        if rc != 0 || sh.error.load(Ordering::SeqCst) || sh.singular.load(Ordering::SeqCst) {
            return Err(format!("ngspice failed '{cmd}' (return {rc})"));
        }
        Ok(())
    }

    /// Loads a circuit ending in .end, and returns the seconds it took.
    pub fn load(&self, lines: &[String]) -> Result<f64, String> {
        let t0 = Instant::now();
        let sh = shared();
        sh.error.store(false, Ordering::SeqCst);
        let owned: Vec<CString> = lines
            .iter()
            .map(|l| CString::new(l.as_str()).map_err(|_| "a circuit line holds a NUL byte".to_string()))
            .collect::<Result<_, _>>()?;
        let mut ptrs: Vec<*mut c_char> = owned.iter().map(|c| c.as_ptr() as *mut c_char).collect();
        ptrs.push(std::ptr::null_mut());
        let rc = unsafe { (self.api.circ)(ptrs.as_mut_ptr()) };
        if self.is_dead() {
            return Err("ngspice detached while loading the circuit".into());
        }
        if rc != 0 || sh.error.load(Ordering::SeqCst) {
            return Err(format!("ngspice rejected the circuit (return {rc})"));
        }
        Ok(t0.elapsed().as_secs_f64())
    }

    /// A breakpoint at `time` (s) for the halted or coming analysis, where a time step must land
    pub fn set_breakpoint(&self, time: f64) -> Result<(), String> {
        if self.is_dead() {
            return Err("the ngspice session is dead".into());
        }
        if unsafe { (self.api.set_bkpt)(time) } {
            Ok(())
        } else {
            Err(format!("ngspice refused a breakpoint at {time:e} s"))
        }
    }

    pub fn set_watcher(&self, w: Option<Box<dyn FnMut(&[(String, f64)]) -> bool + Send>>) {
        *shared().watcher.lock().unwrap() = w;
    }

    /// Runs `bg_` + analysis and waits for BGThreadRunning to report its end, sending bg_halt when
    /// the watcher asks.
    pub fn run_background(&self, analysis: &str) -> Result<(RunEnd, u64), String> {
        let sh = shared();
        sh.points.store(0, Ordering::SeqCst);
        sh.halt_wanted.store(false, Ordering::SeqCst);
        sh.halt_sent.store(false, Ordering::SeqCst);
        *sh.bg_running.lock().unwrap() = true;
        self.command(&format!("bg_{analysis}"))?;
        let mut halted = false;
        loop {
            let guard = sh.bg_running.lock().unwrap();
            let (guard, _) = sh.bg_cv.wait_timeout(guard, Duration::from_millis(20)).unwrap();
            let running = *guard;
            drop(guard);
            if self.is_dead() {
                return Err(format!("ngspice detached during '{analysis}'"));
            }
            if !running && !unsafe { (self.api.running)() } {
                break;
            }
            if !halted && sh.halt_wanted.load(Ordering::SeqCst) {
                sh.halt_sent.store(true, Ordering::SeqCst);
                let c = CString::new("bg_halt").unwrap();
                unsafe { (self.api.command)(c.as_ptr()) };
                halted = true;
            }
        }
        let points = sh.points.load(Ordering::SeqCst);
        if sh.error.load(Ordering::SeqCst) {
            return Err(format!("ngspice reported an error during '{analysis}'"));
        }
        if sh.singular.load(Ordering::SeqCst) {
            return Err(format!("ngspice reported a singular matrix during '{analysis}' and no stepping solved it"));
        }
        Ok((if halted { RunEnd::Halted } else { RunEnd::Finished }, points))
    }

    /// The vector's data of the current plot, real or complex
    fn vector_data(&self, name: &str) -> Result<VectorData<'_>, String> {
        let c = CString::new(name).map_err(|_| "vector name holds a NUL byte".to_string())?;
        let p = unsafe { (self.api.get_vec_info)(c.as_ptr()) };
        // ngGet_Vec_Info prints an error line for a missing vector, so the null return decides.
        shared().error.store(false, Ordering::SeqCst);
        if p.is_null() {
            return Err(format!("no vector '{name}' in the current plot"));
        }
        let v = unsafe { &*p };
        if v.v_length <= 0 {
            return Err(format!("vector '{name}' is empty"));
        }
        let n = v.v_length as usize;
        if !v.v_realdata.is_null() {
            return Ok(VectorData::Real(unsafe { std::slice::from_raw_parts(v.v_realdata, n) }));
        }
        if v.v_compdata.is_null() {
            return Err(format!("vector '{name}' holds no data"));
        }
        Ok(VectorData::Complex(unsafe { std::slice::from_raw_parts(v.v_compdata, n) }))
    }

    /// A vector of the current plot, the real part of a complex one
    pub fn vector(&self, name: &str) -> Result<Vec<f64>, String> {
        Ok(match self.vector_data(name)? {
            VectorData::Real(d) => d.to_vec(),
            VectorData::Complex(d) => d.iter().map(|c| c.cx_real).collect(),
        })
    }

    /// The imaginary part of a complex vector of the current plot; a real vector fails.
    pub fn vector_imaginary(&self, name: &str) -> Result<Vec<f64>, String> {
        match self.vector_data(name)? {
            VectorData::Complex(d) => Ok(d.iter().map(|c| c.cx_imag).collect()),
            VectorData::Real(_) => Err(format!("vector '{name}' is not complex")),
        }
    }

    pub fn vector_names(&self) -> Vec<String> {
        unsafe {
            let plot = (self.api.cur_plot)();
            if plot.is_null() {
                return vec![];
            }
            let list = (self.api.all_vecs)(plot);
            let mut out = vec![];
            if list.is_null() {
                return out;
            }
            let mut i = 0;
            loop {
                let p = *list.add(i);
                if p.is_null() {
                    break;
                }
                out.push(CStr::from_ptr(p).to_string_lossy().into_owned());
                i += 1;
            }
            out
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_singular_matrix_stands_until_stepping_completes() {
        let fold = |lines: &[&str]| lines.iter().fold(false, |open, l| singular_state(l).unwrap_or(open));
        assert!(fold(&["stderr Warning: singular matrix:  check node y_m"]));
        assert!(!fold(&["stderr Warning: singular matrix:  check node y_m", "stderr Note: Starting dynamic gmin stepping", "stderr Note: Dynamic gmin stepping completed"]));
        assert!(fold(&["stderr Note: Dynamic gmin stepping completed", "stderr Warning: singular matrix:  check node y"]));
        assert!(!fold(&["stderr Warning: singular matrix:  check node y_m", "stderr Warning: source stepping failed", "stderr Note: Transient op finished successfully"]));
        assert!(!fold(&["stdout Reference value :  0.00000e+00"]));
        assert!(is_error_line("stderr doAnalyses: TRAN:  Timestep too small; time = 3.0327e-13"));
        assert!(!is_error_line("stderr Warning: singular matrix:  check node y_m"));
        // A table that did not load leaves its code model's output unset, so the run fails.
        assert!(is_error_line("stdout Instance: a.x1.ai   Message: cannot open file inv1_iout.tbl"));
        assert!(is_error_line("stdout Message: Not enough numbers in y row no. 3."));
    }
}
