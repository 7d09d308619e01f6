//! `fermata-check pending`: prints the pending list and refuses an accuracy gate on it, or a row
//! keyed for configurations that do not judge its corner

use crate::corners::{Locked, CORNERS_FILE, LIMITS_FILE};
use std::path::Path;

/// The names of the two configurations: every corner, and the kit corners that CI judges
pub const NINE_CORNERS: &str = "fermata";
pub const KIT_CORNERS: &str = "fermata-ci";

#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub line: usize,
    pub key: String,
    pub reason: String,
}

pub fn parse(text: &str) -> Result<Vec<Row>, String> {
    let mut rows = vec![];
    for (i, l) in text.lines().enumerate() {
        let t = l.trim();
        if t.is_empty() || t.starts_with('#') {
            continue;
        }
        let (key, reason) = t.split_once(char::is_whitespace).ok_or_else(|| format!("line {}: a row needs a key and a reason: {t}", i + 1))?;
        let reason = reason.trim();
        if key.split(':').count() < 2 || key.split(':').any(|p| p.is_empty()) {
            return Err(format!("line {}: key '{key}' is not NAME:CHECK or NAME:CHECK:ITEM", i + 1));
        }
        if reason.is_empty() {
            return Err(format!("line {}: row {key} has no reason", i + 1));
        }
        rows.push(Row { line: i + 1, key: key.to_string(), reason: reason.to_string() });
    }
    Ok(rows)
}

/// Why a key is an accuracy gate, if it is one
pub fn accuracy_gate(key: &str) -> Option<&'static str> {
    let parts: Vec<&str> = key.splitn(3, ':').collect();
    let check = parts.get(1).copied().unwrap_or("");
    let item = parts.get(2).copied().unwrap_or("").to_ascii_lowercase();
    match check {
        "reference" => Some("the kit median (reference) is an accuracy gate"),
        "arcs" => Some("a missed delay or slew (arcs) can't be pending: leave the cell or arc out and list it as present"),
        "spec" if ["playback", "unseen", "cap", "model_latch", "timed_path"].iter().any(|w| item.starts_with(w)) => {
            Some("playback, capacitance, model latch and timed paths are accuracy gates")
        }
        _ => None,
    }
}

/// Whether a key's NAME (with * allowed) names a configuration
fn covers(pattern: &str, name: &str) -> bool {
    let parts: Vec<&str> = pattern.split('*').collect();
    if parts.len() == 1 {
        return pattern == name;
    }
    let (first, last) = (parts[0], parts[parts.len() - 1]);
    if name.len() < first.len() + last.len() || !name.starts_with(first) || !name.ends_with(last) {
        return false;
    }
    let mut rest = &name[first.len()..name.len() - last.len()];
    for middle in &parts[1..parts.len() - 1] {
        match rest.find(middle) {
            Some(at) => rest = &rest[at + middle.len()..],
            None => return false,
        }
    }
    true
}

/// Why a row that signoff judges is keyed for the wrong configurations, if it is: an item at a kit
/// corner is judged by both (fermata*:), an item at another corner by signoff/fermata.toml alone
/// (fermata:)
pub fn corner_misfit(key: &str, locked: &Locked) -> Option<String> {
    let mut parts = key.splitn(3, ':');
    let (name, item) = (parts.next().unwrap_or(""), parts.nth(1).unwrap_or(""));
    let (nine, ci) = (covers(name, NINE_CORNERS), covers(name, KIT_CORNERS));
    if !nine && !ci {
        return None;
    }
    for token in item.split(|ch: char| !(ch.is_ascii_alphanumeric() || ch == '_')) {
        if !locked.corners.iter().any(|c| c.name == token) {
            continue;
        }
        if locked.is_kit_corner(token) && !(nine && ci) {
            return Some(format!("{token} is a kit corner, which both configurations judge, so the row is keyed {NINE_CORNERS}*:"));
        }
        if !locked.is_kit_corner(token) && (!nine || ci) {
            return Some(format!("{token} is judged only by the nine-corner configuration, so the row is keyed {NINE_CORNERS}:"));
        }
    }
    None
}

/// Ok(true) when the list holds no accuracy gate and every row fits its corners. A study row
/// (study:CELL:CORNER) or a model latch row (csm:CELL:CORNER) is judged only at the corners given,
/// and must name a latch there.
pub fn run(path: &Path, locked: &Locked, corners: &[String], latches: &[String]) -> Result<bool, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
    let rows = parse(&text).map_err(|e| format!("{}: {e}", path.display()))?;
    println!("pending ({} rows, {}):", rows.len(), path.display());
    let mut ok = true;
    let mut fail = |r: &Row, why: String| {
        eprintln!("{}:{}: {} {why}", path.display(), r.line, r.key);
        ok = false;
    };
    for r in &rows {
        if let Some(why) = accuracy_gate(&r.key) {
            fail(r, format!("stands on the pending list: {why}"));
        }
        if let Some(why) = corner_misfit(&r.key, locked) {
            fail(r, format!("does not fit its corner: {why}"));
        }
        let Some((kind, item)) = ["study", "csm"].into_iter().find_map(|kind| Some((kind, r.key.strip_prefix(kind)?.strip_prefix(':')?))) else {
            println!("  {:<58} {}", r.key, r.reason);
            continue;
        };
        let (cell, corner) = item.split_once(':').unwrap_or((item, ""));
        if !locked.corners.iter().any(|c| c.name == corner) {
            fail(r, format!("names no corner of {LIMITS_FILE} or {CORNERS_FILE} (a {kind} row is {kind}:CELL:CORNER)"));
        } else if !corners.iter().any(|c| c == corner) {
            println!("  {:<58} (not judged in this run) {}", r.key, r.reason);
            continue;
        } else if !latches.iter().any(|l| l == cell) {
            fail(r, format!("names {cell}, which is not a latch of cells/library.toml"));
        }
        println!("  {:<58} {}", r.key, r.reason);
    }
    Ok(ok)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn rows_parse_and_garbled_rows_fail() {
        let r = parse("# comment\n\nplan:csm   the current-source models are not built\nfermata:liberty:X/tt/present  left out: 5.3 %\n").unwrap();
        assert_eq!(r.len(), 2);
        assert_eq!(r[1].key, "fermata:liberty:X/tt/present");
        assert!(parse("plan:csm\n").unwrap_err().contains("reason"));
        assert!(parse("plancsm not a key\n").unwrap_err().contains("NAME:CHECK"));
        assert!(parse("plan::x reason\n").is_err());
    }

    #[test]
    fn accuracy_gates_are_named_and_plans_and_absences_are_not() {
        for k in ["fermata:reference:tt_027C_1v80/plain", "fermata:arcs:X/tt/delay/A-Y/rise", "fermata:spec:playback_delay", "fermata:spec:model_latch_rate", "fermata:spec:timed_path_delay", "fermata:spec:timed_path_class_error_pct", "fermata:spec:cap_in"] {
            assert!(accuracy_gate(k).is_some(), "{k}");
        }
        for k in ["plan:csm", "plan:timed-paths", "fermata:liberty:X/tt_027C_1v80/present", "fermata:spec:report", "plan:cell:fermata__srnor_1", "fermata*:spec:pulse_unset_at_max_capacitance"] {
            assert!(accuracy_gate(k).is_none(), "{k}");
        }
    }

    fn locked() -> Locked {
        Locked::read(Path::new(env!("CARGO_MANIFEST_DIR"))).unwrap()
    }

    #[test]
    fn covers_reads_a_star_anywhere() {
        for (pattern, name, want) in [
            ("fermata", "fermata", true),
            ("fermata", "fermata-ci", false),
            ("fermata-ci", "fermata", false),
            ("fermata*", "fermata", true),
            ("fermata*", "fermata-ci", true),
            ("*", "fermata-ci", true),
            ("*-ci", "fermata", false),
            ("f*a*ci", "fermata-ci", true),
            ("fermata*ci*", "fermata", false),
            ("plan", "fermata", false),
        ] {
            assert_eq!(covers(pattern, name), want, "{pattern} {name}");
        }
    }

    #[test]
    fn each_key_fits_the_configurations_that_judge_its_corner() {
        let l = locked();
        for k in [
            "fermata*:liberty:fermata__nor2b_1/ss_n40C_1v60/present",
            "fermata:liberty:fermata__nor2b_1/ss_125C_1v60/present",
            "fermata:liberty:*/tt_n40C_1v80/present",
            "fermata*:faults:nor2-long-pmos-g",
            "fermata:spec:report",
            "study:fermata__srnor_1:ss_125C_1v60",
            "plan:release:sg13g2",
        ] {
            assert_eq!(corner_misfit(k, &l), None, "{k}");
        }
        for (k, says) in [
            ("fermata*:liberty:fermata__nor2b_1/ss_125C_1v60/present", "keyed fermata:"),
            ("*:liberty:fermata__nor2b_1/ff_027C_1v95/present", "keyed fermata:"),
            ("fermata-ci:liberty:fermata__nor2b_1/ss_125C_1v60/present", "keyed fermata:"),
            ("fermata:liberty:fermata__nor2b_1/ss_n40C_1v60/present", "keyed fermata*:"),
            ("fermata-ci:reference:tt_027C_1v80/plain", "keyed fermata*:"),
        ] {
            let e = corner_misfit(k, &l).unwrap_or_else(|| panic!("{k}"));
            assert!(e.contains(says), "{k}: {e}");
        }
    }

    fn list(tag: &str, text: &str) -> std::path::PathBuf {
        let d = std::env::temp_dir().join(format!("fermata-pending-{}", std::process::id()));
        std::fs::create_dir_all(&d).unwrap();
        let p = d.join(tag);
        std::fs::write(&p, text).unwrap();
        p
    }

    #[test]
    fn a_study_row_is_judged_only_at_the_corners_of_the_run() {
        let l = locked();
        let latches = ["fermata__srnor_1".to_string()];
        let kit = l.kit_corners.clone();
        let nine = l.names();

        // inv_1 is no latch: a kit-corner run leaves the row at ss_125C_1v60 alone, and the
        // nine-corner run fails on it
        let p = list("study", "study:fermata__srnor_1:ss_n40C_1v60  too few points\nstudy:sky130_fd_sc_hd__inv_1:ss_125C_1v60  too few points\n");
        assert!(run(&p, &l, &kit, &latches).unwrap());
        assert!(!run(&p, &l, &nine, &latches).unwrap());
        let p = list("study-kit", "study:sky130_fd_sc_hd__inv_1:ss_n40C_1v60  too few points\n");
        assert!(!run(&p, &l, &kit, &latches).unwrap());

        for text in ["study:fermata__srnor_1:nokit  r\n", "study:fermata__srnor_1  r\n"] {
            let p = list("study-corner", text);
            assert!(!run(&p, &l, &nine, &latches).unwrap(), "{text}");
        }
        let p = list("misfit", "fermata*:liberty:fermata__nor2b_1/ss_125C_1v60/present  left out\n");
        assert!(!run(&p, &l, &kit, &latches).unwrap());
        assert!(run(&list("empty", ""), &l, &kit, &latches).unwrap());
        std::fs::remove_file(&p).ok();
        assert!(run(&p, &l, &kit, &latches).is_err());
        std::fs::remove_dir_all(p.parent().unwrap()).ok();
    }

    // The same rules as a study row's, on the model latch's own key
    #[test]
    fn a_model_latch_row_is_judged_only_at_the_corners_of_the_run() {
        let l = locked();
        let latches = ["fermata__srnor_1".to_string(), "fermata__srnand_1".to_string()];
        let d = std::env::temp_dir().join(format!("fermata-pending-csm-{}", std::process::id()));
        std::fs::create_dir_all(&d).unwrap();
        let check = |text: &str, corners: &[String]| {
            let p = d.join("pending");
            std::fs::write(&p, text).unwrap();
            run(&p, &l, corners, &latches).unwrap()
        };
        let (kit, nine) = (l.kit_corners.clone(), l.names());

        let rows = "csm:fermata__srnor_1:ss_n40C_1v60  rate 6.1 % off\ncsm:fermata__srnand_1:*  its gate's model is left out\n";
        assert!(!check(rows, &kit));
        assert!(check("csm:fermata__srnor_1:ss_n40C_1v60  rate 6.1 % off\n", &kit));
        assert!(check("csm:fermata__srnand_1:ff_125C_1v95  r\ncsm:sky130_fd_sc_hd__nor2_1:ss_125C_1v60  r\n", &kit));
        assert!(!check("csm:sky130_fd_sc_hd__nor2_1:ss_125C_1v60  r\n", &nine));
        for text in ["csm:fermata__srnor_1:nokit  r\n", "csm:fermata__srnor_1  r\n", "csm:fermata__srnor_1:tt_027C_1v80:Q  r\n"] {
            assert!(!check(text, &nine), "{text}");
        }
        // a model latch is no accuracy gate on its own key; its spec rows are
        assert!(accuracy_gate("csm:fermata__srnor_1:tt_027C_1v80").is_none());
        assert!(accuracy_gate("fermata*:spec:model_latch_worst_share").is_some());
        std::fs::remove_dir_all(&d).ok();
    }
}
