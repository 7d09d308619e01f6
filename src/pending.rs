//! `fermata-check pending`: prints the pending list and refuses an accuracy gate on it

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
        "spec" if ["playback", "unseen", "cap", "latch", "path"].iter().any(|w| item.contains(w)) => {
            Some("playback, capacitance, model latch and timed paths are accuracy gates")
        }
        _ => None,
    }
}

/// Ok(true) when the list holds no accuracy gate
pub fn run(path: &std::path::Path) -> Result<bool, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
    let rows = parse(&text).map_err(|e| format!("{}: {e}", path.display()))?;
    println!("pending ({} rows, {}):", rows.len(), path.display());
    let mut ok = true;
    for r in &rows {
        println!("  {:<58} {}", r.key, r.reason);
        if let Some(why) = accuracy_gate(&r.key) {
            eprintln!("{}:{}: {} stands on the pending list: {why}", path.display(), r.line, r.key);
            ok = false;
        }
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
        for k in ["fermata:reference:tt_027C_1v80/plain", "fermata:arcs:X/tt/delay/A-Y/rise", "fermata:spec:playback_delay", "fermata:spec:model_latch_rate", "fermata:spec:timed_path_delay", "fermata:spec:cap_in"] {
            assert!(accuracy_gate(k).is_some(), "{k}");
        }
        for k in ["plan:csm", "plan:timed-paths", "fermata:liberty:X/tt_027C_1v80/present", "fermata:spec:report", "plan:cell:fermata__srnor_1"] {
            assert!(accuracy_gate(k).is_none(), "{k}");
        }
    }
}
