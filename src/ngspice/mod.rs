//! The ngspice layer
pub mod cache;
pub mod ffi;
pub mod job;
pub mod pool;
pub mod session;
pub mod trials;
pub mod worker;
