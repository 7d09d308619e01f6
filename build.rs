// Build id of the cache key
use sha2::{Digest, Sha256};

// Simulation and measurement code only, so that a fault planted in a writer reuses cached runs.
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
