//! The ngspice layer: FFI, session, worker, job runner, pool and cache (architecture, Sessions).
pub mod cache;
pub mod ffi;
pub mod job;
pub mod pool;
pub mod session;
pub mod worker;
