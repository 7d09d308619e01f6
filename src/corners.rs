//! Corners and limits from the locked signoff/fermata.limits.toml

use serde::Deserialize;
use std::path::Path;

#[derive(Debug, Clone, Deserialize, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
}

#[derive(Debug, Clone, Deserialize, PartialEq)]
pub struct Limits {
    pub arc_error_pct: f64,
    pub arc_error_ps: f64,
    pub reference_plain_pct: f64,
}

/// An accuracy row of the specification; its bench lives in signoff/fermata.toml
#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct SpecRow {
    pub name: String,
    pub figure: String,
    pub min: Option<f64>,
    pub max: Option<f64>,
    pub unit: Option<String>,
    pub about: Option<String>,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct LimitsFile {
    pub kind: String,
    pub kit: String,
    pub limits: Limits,
    #[serde(rename = "corner")]
    pub corners: Vec<Corner>,
    #[serde(rename = "spec", default)]
    pub specs: Vec<SpecRow>,
}

/// A [[spec]] row by name, from the locked limits file or from signoff/fermata.toml, where a row
/// stands until it joins the lock. A row in neither, or in both, is an error.
pub fn spec_row(root: &Path, name: &str) -> Result<SpecRow, String> {
    let mut found: Vec<SpecRow> = LimitsFile::read(&root.join("signoff/fermata.limits.toml"))?.specs.into_iter().filter(|s| s.name == name).collect();
    let path = root.join("signoff/fermata.toml");
    let text = std::fs::read_to_string(&path).map_err(|e| format!("{}: {e}", path.display()))?;
    let table: toml::Table = toml::from_str(&text).map_err(|e| format!("{}: {e}", path.display()))?;
    if let Some(rows) = table.get("spec") {
        let rows: Vec<SpecRow> = rows.clone().try_into().map_err(|e| format!("{}: [[spec]]: {e}", path.display()))?;
        found.extend(rows.into_iter().filter(|s| s.name == name));
    }
    match found.len() {
        1 => Ok(found.remove(0)),
        0 => Err(format!("no [[spec]] row {name} in signoff/fermata.limits.toml or signoff/fermata.toml")),
        _ => Err(format!("[[spec]] row {name} stands {} times", found.len())),
    }
}

impl LimitsFile {
    pub fn read(path: &Path) -> Result<LimitsFile, String> {
        let text = std::fs::read_to_string(path)
            .map_err(|e| format!("{}: cannot read the limits file: {e}", path.display()))?;
        Self::parse(&text).map_err(|e| format!("{}: {e}", path.display()))
    }

    pub fn parse(text: &str) -> Result<LimitsFile, String> {
        let f: LimitsFile = toml::from_str(text).map_err(|e| format!("does not parse: {e}"))?;
        if f.corners.is_empty() {
            return Err("no [[corner]]".into());
        }
        for c in &f.corners {
            if !["tt", "ss", "ff"].contains(&c.process.as_str()) {
                return Err(format!("corner {}: process '{}' is not tt, ss or ff", c.name, c.process));
            }
            if !(c.vdd > 0.5 && c.vdd < 5.0) {
                return Err(format!("corner {}: vdd {} V is not a supply", c.name, c.vdd));
            }
        }
        let mut names: Vec<&str> = f.corners.iter().map(|c| c.name.as_str()).collect();
        names.sort();
        names.dedup();
        if names.len() != f.corners.len() {
            return Err("a corner name stands twice".into());
        }
        for s in &f.specs {
            if s.min.is_none() && s.max.is_none() {
                return Err(format!("spec {}: neither min nor max", s.name));
            }
        }
        let mut rows: Vec<&str> = f.specs.iter().map(|s| s.name.as_str()).collect();
        rows.sort();
        rows.dedup();
        if rows.len() != f.specs.len() {
            return Err("a spec row stands twice".into());
        }
        Ok(f)
    }

    /// All corners when `only` is empty. An unknown name is an error.
    pub fn select(&self, only: &[String]) -> Result<Vec<Corner>, String> {
        if only.is_empty() {
            return Ok(self.corners.clone());
        }
        only.iter()
            .map(|n| {
                self.corners.iter().find(|c| &c.name == n).cloned()
                    .ok_or_else(|| format!("corner '{n}' is not in signoff/fermata.limits.toml"))
            })
            .collect()
    }

    /// A process must have one supply at every temperature, because one circuit serves it.
    pub fn process_vdd(&self, process: &str) -> Result<f64, String> {
        let v: Vec<f64> = self.corners.iter().filter(|c| c.process == process).map(|c| c.vdd).collect();
        match v.first() {
            None => Err(format!("no corner at process {process}")),
            Some(&x) if v.iter().all(|&y| y == x) => Ok(x),
            Some(_) => Err(format!("process {process} has corners at different voltages")),
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn reads_the_locked_copy() {
        let f = LimitsFile::read(Path::new("signoff/fermata.limits.toml")).unwrap();
        assert_eq!(f.corners.len(), 9);
        assert_eq!(f.kit, "sky130hd");
        let tt = f.select(&["tt_027C_1v80".into()]).unwrap();
        assert_eq!(tt[0].temp, 27.0);
        assert_eq!(f.process_vdd("ss").unwrap(), 1.60);
        assert!(f.select(&["tt_999C_1v80".into()]).is_err());
        let g = f.specs.iter().find(|s| s.name == "gain_sky130_fd_sc_hd__nor2_1").unwrap();
        assert_eq!(g.max, Some(1.5));
    }

    const HEAD: &str = "kind=\"models\"\nkit=\"sky130hd\"\n[limits]\narc_error_pct=5\narc_error_ps=2\nreference_plain_pct=25\n[[corner]]\nname=\"x\"\nprocess=\"tt\"\nvdd=1.8\ntemp=27\n";

    #[test]
    fn spec_rows_need_a_bound_and_a_name_of_their_own() {
        let row = "[[spec]]\nname=\"a\"\nfigure=\"b.c\"\nmax=1\n";
        assert_eq!(LimitsFile::parse(&format!("{HEAD}{row}")).unwrap().specs.len(), 1);
        assert!(LimitsFile::parse(&format!("{HEAD}{row}{row}")).unwrap_err().contains("twice"));
        let open = "[[spec]]\nname=\"a\"\nfigure=\"b.c\"\n";
        assert!(LimitsFile::parse(&format!("{HEAD}{open}")).unwrap_err().contains("neither"));
        let odd = "[[spec]]\nname=\"a\"\nfigure=\"b.c\"\nmax=1\nmaxx=2\n";
        assert!(LimitsFile::parse(&format!("{HEAD}{odd}")).is_err());
    }

    #[test]
    fn garbled_or_unknown_fails() {
        assert!(LimitsFile::parse("kind = ").is_err());
        let t = "kind=\"models\"\nkit=\"sky130hd\"\n[limits]\narc_error_pct=5\narc_error_ps=2\nreference_plain_pct=25\n[[corner]]\nname=\"x\"\nprocess=\"qq\"\nvdd=1.8\ntemp=27\n";
        assert!(LimitsFile::parse(t).unwrap_err().contains("process"));
    }
}
