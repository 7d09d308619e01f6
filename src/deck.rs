//! Deck templates filled from named values

use std::collections::BTreeMap;
use std::path::Path;

/// The values every cell fixture starts from: cell, process, vdd, the kit's models and the netlist
pub fn cell_values<'a>(root: &Path, models: &Path, cell: &str, netlist: &Path, process: &str, vdd: f64) -> Result<Values<'a>, String> {
    let mut v = Values::default();
    v.single.insert("cell", cell.to_string());
    v.single.insert("process", process.to_string());
    v.single.insert("vdd", format!("{vdd}"));
    v.single.insert("models", models.display().to_string());
    let path = root.join(netlist).canonicalize().map_err(|e| format!("{}: {e}", netlist.display()))?;
    v.single.insert("netlist", path.display().to_string());
    Ok(v)
}

pub fn read_template(root: &Path, name: &str) -> Result<String, String> {
    let p = root.join("decks").join(name);
    std::fs::read_to_string(&p).map_err(|e| format!("deck template {}: {e}", p.display()))
}

/// Single placeholders, and blocks of lines between `*@begin NAME` and `*@end NAME` that are written
/// once for each item of `blocks[NAME]`.
#[derive(Debug, Clone, Default)]
pub struct Values<'a> {
    pub single: BTreeMap<&'a str, String>,
    pub blocks: BTreeMap<&'a str, Vec<BTreeMap<&'a str, String>>>,
}

pub fn fill_blocks(template: &str, v: &Values) -> Result<String, String> {
    let mut out = String::new();
    let mut lines = template.lines();
    let mut used_single: BTreeMap<&str, bool> = v.single.keys().map(|k| (*k, false)).collect();
    let mut used_blocks: BTreeMap<&str, bool> = v.blocks.keys().map(|k| (*k, false)).collect();
    let mark = |text: &str, used: &mut BTreeMap<&str, bool>| {
        for k in placeholders(text) {
            if let Some(u) = used.iter_mut().find(|(n, _)| **n == k) {
                *u.1 = true;
            }
        }
    };
    while let Some(line) = lines.next() {
        if let Some(name) = line.trim().strip_prefix("*@begin ") {
            let name = name.trim();
            let mut body = String::new();
            let mut closed = false;
            for l in lines.by_ref() {
                if l.trim() == format!("*@end {name}") {
                    closed = true;
                    break;
                }
                body.push_str(l);
                body.push('\n');
            }
            if !closed {
                return Err(format!("block {name} has no *@end {name}"));
            }
            let items = v.blocks.get(name).ok_or_else(|| format!("block {name} has no values"))?;
            used_blocks.insert(v.blocks.get_key_value(name).unwrap().0, true);
            mark(&body, &mut used_single);
            for item in items {
                let mut m = v.single.clone();
                for (k, x) in item {
                    m.insert(k, x.clone());
                }
                let keep: BTreeMap<&str, String> = m.into_iter().filter(|(k, _)| placeholders(&body).contains(&k.to_string())).collect();
                out.push_str(&fill(&body, &keep)?);
            }
        } else {
            mark(line, &mut used_single);
            let keep: BTreeMap<&str, String> = v.single.iter().filter(|(k, _)| placeholders(line).contains(&k.to_string())).map(|(k, x)| (*k, x.clone())).collect();
            out.push_str(&fill(line, &keep)?);
            out.push('\n');
        }
    }
    if let Some((k, _)) = used_single.iter().find(|(_, u)| !**u) {
        return Err(format!("value {k} fills no placeholder"));
    }
    if let Some((k, _)) = used_blocks.iter().find(|(_, u)| !**u) {
        return Err(format!("block {k} is not in the template"));
    }
    Ok(out)
}

fn placeholders(text: &str) -> Vec<String> {
    let mut v = vec![];
    let mut rest = text;
    while let Some(s) = rest.find("{{") {
        let after = &rest[s + 2..];
        match after.find("}}") {
            Some(e) => {
                v.push(after[..e].trim().to_string());
                rest = &after[e + 2..];
            }
            None => break,
        }
    }
    v
}

/// A placeholder without a value, or a value that no placeholder takes, is an error.
pub fn fill(template: &str, values: &BTreeMap<&str, String>) -> Result<String, String> {
    let mut out = String::with_capacity(template.len() + 256);
    let mut used: BTreeMap<&str, bool> = values.keys().map(|k| (*k, false)).collect();
    let mut rest = template;
    while let Some(start) = rest.find("{{") {
        out.push_str(&rest[..start]);
        let after = &rest[start + 2..];
        let end = after.find("}}").ok_or_else(|| "a {{ placeholder is not closed".to_string())?;
        let name = after[..end].trim();
        if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            return Err(format!("placeholder '{{{{{name}}}}}' is not a name"));
        }
        let v = values.get(name).ok_or_else(|| format!("placeholder {{{{{name}}}}} has no value"))?;
        out.push_str(v);
        used.insert(values.get_key_value(name).unwrap().0, true);
        rest = &after[end + 2..];
    }
    out.push_str(rest);
    if let Some((k, _)) = used.iter().find(|(_, u)| !**u) {
        return Err(format!("value {k} fills no placeholder"));
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn fills_and_fails_on_missing_or_unused() {
        let mut m = BTreeMap::new();
        m.insert("cell", "inv".to_string());
        m.insert("vdd", "1.8".to_string());
        assert_eq!(fill("X1 {{cell}} V={{ vdd }} {x}", &m).unwrap(), "X1 inv V=1.8 {x}");
        assert!(fill("{{cell}} {{load}}", &m).unwrap_err().contains("load"));
        assert!(fill("{{cell}}", &m).unwrap_err().contains("vdd"));
        assert!(fill("{{cell", &m).is_err());
    }

    #[test]
    fn blocks_repeat_and_fail_when_unclosed_or_unused() {
        let mut v = Values::default();
        v.single.insert("cell", "inv".into());
        v.blocks.insert("copy", vec![[("k", "1".to_string())].into_iter().collect(), [("k", "2".to_string())].into_iter().collect()]);
        let t = "* {{cell}}\n*@begin copy\nX{{k}} a y{{k}} {{cell}}\n*@end copy\n.end\n";
        assert_eq!(fill_blocks(t, &v).unwrap(), "* inv\nX1 a y1 inv\nX2 a y2 inv\n.end\n");
        assert!(fill_blocks("*@begin copy\nX{{k}}\n", &v).unwrap_err().contains("no *@end"));
        assert!(fill_blocks("* {{cell}}\n", &v).unwrap_err().contains("copy"));
        let mut w = v.clone();
        w.single.insert("load", "1f".into());
        assert!(fill_blocks(t, &w).unwrap_err().contains("load"));
    }
}
