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

// What a job of trials in one transient runs besides, so that only those jobs miss when it changes
const TRIAL_SOURCES: &[&str] = &["src/ngspice/trials.rs", "src/latch.rs"];

fn id_of(sources: &[&str]) -> String {
    let mut h = Sha256::new();
    for f in sources {
        println!("cargo:rerun-if-changed={f}");
        let text = std::fs::read(f).unwrap_or_else(|e| panic!("{f}: {e}"));
        h.update(f.as_bytes());
        h.update(&text);
    }
    h.finalize().iter().take(8).map(|b| format!("{b:02x}")).collect()
}

fn main() {
    println!("cargo:rustc-env=FERMATA_SIM_BUILD_ID=sim-{}", id_of(SIM_SOURCES));
    println!("cargo:rustc-env=FERMATA_TRIALS_BUILD_ID=trials-{}", id_of(TRIAL_SOURCES));
}
