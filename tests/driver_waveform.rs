//! cells/driver_waveform.toml against a fresh run of its generator. Needs PDK_ROOT and libngspice.

use fermata_check::corners::Locked;
use fermata_check::driver::{self, Shape, SHARES};
use fermata_check::kit::{kit_liberty_path, read_grid, read_header};
use fermata_check::ngspice::pool::Pool;
use std::path::PathBuf;

#[test]
fn the_committed_shape_is_what_its_generator_measures() {
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let pdk = PathBuf::from(std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into()));
    let limits = Locked::read(&root).unwrap();
    let corner = limits.select(&[driver::CORNER.to_string()]).unwrap().remove(0);
    let text = std::fs::read_to_string(kit_liberty_path("sky130hd", &pdk).unwrap()).unwrap();
    let header = read_header(&text).unwrap();
    let (slews, _) = read_grid(&text, "sky130_fd_sc_hd__inv_1").unwrap();
    let slew = slews[slews.len() / 2] * header.time_unit_s().unwrap();
    let work = std::env::temp_dir().join(format!("fermata-driver-{}", std::process::id()));
    let mut pool = Pool::with_executable(1, &work.join("run"), None, PathBuf::from(env!("CARGO_BIN_EXE_fermata-check"))).unwrap();
    let models = pdk.join("sky130A/libs.tech/combined/sky130.lib.spice");
    let fresh = driver::measure(&root, &models, &header, &corner, slew, &mut pool).unwrap();
    pool.shutdown();
    let committed = Shape::read(&root).unwrap();
    assert_eq!(committed.input_transition_ns, fresh.input_transition_ns);
    for (k, share) in SHARES.iter().enumerate() {
        assert!((committed.times[k] - fresh.times[k]).abs() < 1e-6, "share {share}: committed {} against {}", committed.times[k], fresh.times[k]);
    }
    // a ramp would put 90 % at 0.667 transitions after 50 %; the measured edge is later
    assert!(fresh.times[11] > 0.7, "{:?}", fresh.times);
    std::fs::remove_dir_all(&work).ok();
}
