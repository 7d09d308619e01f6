//! `fermata-check bench csm`: the model figures that `make` measured, as signoff's benches read
//! them ("name = value" a line), from build/char/CORNER/CELL.json. Nothing is simulated again.

use crate::charfile::CellChar;
use std::path::Path;

/// The figures of every cell at one corner. A cell with no file, no model figures or a figure
/// that was never measured fails the command, so signoff never reads a default.
pub fn csm_rows(build: &Path, corner: &str, cells: &[String]) -> Result<String, String> {
    if cells.is_empty() {
        return Err("no cells named".into());
    }
    let mut out = String::new();
    for cell in cells {
        let p = build.join("char").join(corner).join(format!("{cell}.json"));
        let text = std::fs::read_to_string(&p).map_err(|e| format!("{}: {e}", p.display()))?;
        let ch: CellChar = serde_json::from_str(&text).map_err(|e| format!("{}: {e}", p.display()))?;
        if ch.corner != corner || &ch.cell != cell {
            return Err(format!("{}: holds {} at {}", p.display(), ch.cell, ch.corner));
        }
        let f = ch.csm.ok_or_else(|| format!("{}: no model figures", p.display()))?;
        let share = |x: Option<f64>, what: &str| -> Result<f64, String> {
            let v = x.ok_or_else(|| format!("{cell} at {corner}: no {what} figure ({})", f.left_out.clone().unwrap_or_else(|| "not measured".into())))?;
            if !v.is_finite() {
                return Err(format!("{cell} at {corner}: the {what} figure is {v}"));
            }
            Ok(v)
        };
        let playback = share(f.playback_worst_share, "playback")?;
        let capacitance = share(f.capacitance_worst_share, "capacitance")?;
        if f.playback_points == 0 || f.capacitance_points == 0 {
            return Err(format!("{cell} at {corner}: no unseen points or no capacitance points"));
        }
        out.push_str(&format!("playback_worst_share_{cell} = {playback:.6}\n"));
        out.push_str(&format!("playback_points_{cell} = {}\n", f.playback_points));
        out.push_str(&format!("capacitance_worst_share_{cell} = {capacitance:.6}\n"));
        out.push_str(&format!("capacitance_points_{cell} = {}\n", f.capacitance_points));
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::charfile::{CsmFigures, RunInfo};

    fn write(dir: &Path, cell: &str, f: Option<CsmFigures>) {
        let ch = CellChar {
            cell: cell.into(),
            corner: "tt_027C_1v80".into(),
            process: "tt".into(),
            vdd: 1.8,
            temp: 27.0,
            run: RunInfo { command: "t".into(), fermata_build_id: "t".into(), ngspice_version: "t".into(), started_utc: "t".into() },
            pins: Default::default(),
            arcs: vec![],
            cache_keys: vec![],
            csm: f,
        };
        let p = dir.join("char/tt_027C_1v80");
        std::fs::create_dir_all(&p).unwrap();
        std::fs::write(p.join(format!("{cell}.json")), serde_json::to_string(&ch).unwrap()).unwrap();
    }

    fn figures(playback: Option<f64>) -> CsmFigures {
        CsmFigures { written: true, playback_worst_share: playback, playback_points: 8, capacitance_worst_share: Some(0.31), capacitance_points: 9, ..Default::default() }
    }

    #[test]
    fn rows_print_every_figure_and_fail_on_a_missing_one() {
        let d = std::env::temp_dir().join(format!("fermata-bench-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&d);
        write(&d, "x", Some(figures(Some(1.2))));
        let rows = csm_rows(&d, "tt_027C_1v80", &["x".into()]).unwrap();
        assert!(rows.contains("playback_worst_share_x = 1.200000\n") && rows.contains("capacitance_points_x = 9\n"), "{rows}");
        write(&d, "y", Some(figures(None)));
        assert!(csm_rows(&d, "tt_027C_1v80", &["x".into(), "y".into()]).unwrap_err().contains("no playback figure"));
        write(&d, "z", None);
        assert!(csm_rows(&d, "tt_027C_1v80", &["z".into()]).unwrap_err().contains("no model figures"));
        assert!(csm_rows(&d, "tt_027C_1v80", &["w".into()]).is_err());
        assert!(csm_rows(&d, "ss_n40C_1v60", &["x".into()]).is_err());
        std::fs::write(d.join("char/tt_027C_1v80/x.json"), "{ garbled").unwrap();
        assert!(csm_rows(&d, "tt_027C_1v80", &["x".into()]).is_err());
        std::fs::remove_dir_all(&d).ok();
    }
}
