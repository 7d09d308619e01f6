// The fermata-check build id in every cache key: the SHA-256 of the simulation and measurement code
// (the session, the worker, the job runner and the measurements). Writers, solvers and reports are
// not in it, so a fault planted there reuses the cached simulations (second review, case 5).
use sha2::{Digest, Sha256};

const SIM_SOURCES: &[&str] = &[
    "src/ngspice/ffi.rs",
    "src/ngspice/session.rs",
    "src/ngspice/job.rs",
    "src/ngspice/worker.rs",
    "src/measure.rs",
];

fn main() {
    let mut h = Sha256::new();
    for f in SIM_SOURCES {
        println!("cargo:rerun-if-changed={f}");
        let text = std::fs::read(f).unwrap_or_else(|e| panic!("{f}: {e}"));
        h.update(f.as_bytes());
        h.update(&text);
    }
    let id: String = h.finalize().iter().take(8).map(|b| format!("{b:02x}")).collect();
    println!("cargo:rustc-env=FERMATA_SIM_BUILD_ID=sim-{id}");
}
