//! sharedspice.h of ngspice 45, declared here, and the library it describes

use libloading::Library;
use std::os::raw::{c_char, c_int, c_short, c_void};

#[repr(C)]
pub struct NgComplex {
    pub cx_real: f64,
    pub cx_imag: f64,
}

#[repr(C)]
pub struct VectorInfo {
    pub v_name: *mut c_char,
    pub v_type: c_int,
    pub v_flags: c_short,
    pub v_realdata: *mut f64,
    pub v_compdata: *mut NgComplex,
    pub v_length: c_int,
}

#[repr(C)]
pub struct VecValues {
    pub name: *mut c_char,
    pub creal: f64,
    pub cimag: f64,
    pub is_scale: bool,
    pub is_complex: bool,
}

#[repr(C)]
pub struct VecValuesAll {
    pub veccount: c_int,
    pub vecindex: c_int,
    pub vecsa: *mut *mut VecValues,
}

/// SendChar: every line ngspice prints, prefixed "stdout " or "stderr ".
pub type SendChar = extern "C" fn(*mut c_char, c_int, *mut c_void) -> c_int;
/// SendStat: the progress string of an analysis.
pub type SendStat = extern "C" fn(*mut c_char, c_int, *mut c_void) -> c_int;
/// ControlledExit(status, immediate, quit, id, user): ngspice cannot go on.
pub type ControlledExit = extern "C" fn(c_int, bool, bool, c_int, *mut c_void) -> c_int;
/// SendData: the values of every vector at one accepted time point.
pub type SendData = extern "C" fn(*mut VecValuesAll, c_int, c_int, *mut c_void) -> c_int;
/// SendInitData: vector names before a run
pub type SendInitData = extern "C" fn(*mut c_void, c_int, *mut c_void) -> c_int;
/// BGThreadRunning(not_running, id, user): the background thread started (false) or ended (true).
pub type BgThreadRunning = extern "C" fn(bool, c_int, *mut c_void) -> c_int;

type InitFn = unsafe extern "C" fn(
    Option<SendChar>,
    Option<SendStat>,
    Option<ControlledExit>,
    Option<SendData>,
    Option<SendInitData>,
    Option<BgThreadRunning>,
    *mut c_void,
) -> c_int;
type CommandFn = unsafe extern "C" fn(*const c_char) -> c_int;
type CircFn = unsafe extern "C" fn(*mut *mut c_char) -> c_int;
type VecInfoFn = unsafe extern "C" fn(*const c_char) -> *mut VectorInfo;
type CurPlotFn = unsafe extern "C" fn() -> *mut c_char;
type AllVecsFn = unsafe extern "C" fn(*const c_char) -> *mut *mut c_char;
type RunningFn = unsafe extern "C" fn() -> bool;
type SetBkptFn = unsafe extern "C" fn(f64) -> bool;

pub struct Api {
    _lib: Library,
    pub path: String,
    pub init: InitFn,
    pub command: CommandFn,
    pub circ: CircFn,
    pub get_vec_info: VecInfoFn,
    pub cur_plot: CurPlotFn,
    pub all_vecs: AllVecsFn,
    pub running: RunningFn,
    pub set_bkpt: SetBkptFn,
}

/// NGSPICE_LIB if set, else libngspice.so.0
pub fn library_path() -> String {
    std::env::var("NGSPICE_LIB").ok().filter(|s| !s.is_empty()).unwrap_or_else(|| "libngspice.so.0".to_string())
}

impl Api {
    pub fn open(path: &str) -> Result<Api, String> {
        // SAFETY: loading a shared library runs its initialisers; libngspice's are plain C.
        let lib = unsafe { Library::new(path) }
            .map_err(|e| format!("cannot open the ngspice shared library '{path}': {e} (set NGSPICE_LIB to its path)"))?;
        let resolved = resolved_path(path).unwrap_or_else(|| path.to_string());
        macro_rules! sym {
            ($name:literal, $t:ty) => {{
                let s: libloading::Symbol<$t> = unsafe { lib.get($name) }.map_err(|e| {
                    format!("{resolved}: symbol {} missing: {e}", String::from_utf8_lossy(&$name[..$name.len() - 1]))
                })?;
                *s
            }};
        }
        let init = sym!(b"ngSpice_Init\0", InitFn);
        let command = sym!(b"ngSpice_Command\0", CommandFn);
        let circ = sym!(b"ngSpice_Circ\0", CircFn);
        let get_vec_info = sym!(b"ngGet_Vec_Info\0", VecInfoFn);
        let cur_plot = sym!(b"ngSpice_CurPlot\0", CurPlotFn);
        let all_vecs = sym!(b"ngSpice_AllVecs\0", AllVecsFn);
        let running = sym!(b"ngSpice_running\0", RunningFn);
        let set_bkpt = sym!(b"ngSpice_SetBkpt\0", SetBkptFn);
        Ok(Api { _lib: lib, path: resolved, init, command, circ, get_vec_info, cur_plot, all_vecs, running, set_bkpt })
    }
}

/// Where the loader found an opened library, from /proc/self/maps
fn resolved_path(name: &str) -> Option<String> {
    let base = std::path::Path::new(name).file_name()?.to_str()?.to_string();
    let maps = std::fs::read_to_string("/proc/self/maps").ok()?;
    maps.lines()
        .filter_map(|l| l.split_whitespace().nth(5))
        .find(|p| p.ends_with(&base) || p.contains(&format!("/{base}")))
        .map(|s| s.to_string())
}
