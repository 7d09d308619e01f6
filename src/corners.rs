//! Corners and limits from the two locked files, read as one list: the limits file's three kit
//! corners first, then the corners file's six. A signoff configuration judges the corners of the
//! locked files it includes, and `configuration_corners` reads them from it.

use serde::Deserialize;
use std::path::{Path, PathBuf};

pub const LIMITS_FILE: &str = "signoff/fermata.limits.toml";
pub const CORNERS_FILE: &str = "signoff/fermata.corners.toml";
pub const PROJECT_FILE: &str = "signoff/fermata.project.toml";

#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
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

/// An accuracy row of the specification; its bench lives in the project's configuration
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

/// The six corners where the kit ships no tables
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CornersFile {
    #[serde(rename = "corner")]
    pub corners: Vec<Corner>,
}

/// The locked specification: the limits file with the corners file's corners after its own
#[derive(Debug, Clone)]
pub struct Locked {
    pub kind: String,
    pub kit: String,
    pub limits: Limits,
    pub corners: Vec<Corner>,
    /// The limits file's corners, where the kit ships tables and CI judges every cell
    pub kit_corners: Vec<String>,
    pub specs: Vec<SpecRow>,
}

/// A [[spec]] row by name, from the locked limits file or from the project's file, where a row
/// stands until it joins the lock. A row in neither, or in both, is an error.
pub fn spec_row(root: &Path, name: &str) -> Result<SpecRow, String> {
    let mut found: Vec<SpecRow> = LimitsFile::read(&root.join(LIMITS_FILE))?.specs.into_iter().filter(|s| s.name == name).collect();
    let path = root.join(PROJECT_FILE);
    let text = std::fs::read_to_string(&path).map_err(|e| format!("{}: {e}", path.display()))?;
    let table: toml::Table = toml::from_str(&text).map_err(|e| format!("{}: {e}", path.display()))?;
    if let Some(rows) = table.get("spec") {
        let rows: Vec<SpecRow> = rows.clone().try_into().map_err(|e| format!("{}: [[spec]]: {e}", path.display()))?;
        found.extend(rows.into_iter().filter(|s| s.name == name));
    }
    match found.len() {
        1 => Ok(found.remove(0)),
        0 => Err(format!("no [[spec]] row {name} in {LIMITS_FILE} or {PROJECT_FILE}")),
        _ => Err(format!("[[spec]] row {name} stands {} times", found.len())),
    }
}

fn read_text(path: &Path) -> Result<String, String> {
    std::fs::read_to_string(path).map_err(|e| format!("{}: cannot read it: {e}", path.display()))
}

/// Process and supply of each corner, and no name twice
fn check_corners(corners: &[Corner]) -> Result<(), String> {
    if corners.is_empty() {
        return Err("no [[corner]]".into());
    }
    for c in corners {
        if !["tt", "ss", "ff"].contains(&c.process.as_str()) {
            return Err(format!("corner {}: process '{}' is not tt, ss or ff", c.name, c.process));
        }
        if !(c.vdd > 0.5 && c.vdd < 5.0) {
            return Err(format!("corner {}: vdd {} V is not a supply", c.name, c.vdd));
        }
    }
    for (i, c) in corners.iter().enumerate() {
        if corners[..i].iter().any(|d| d.name == c.name) {
            return Err(format!("corner {} stands twice", c.name));
        }
    }
    Ok(())
}

/// No corner in both locked files
fn apart(kit: &[Corner], others: &[Corner]) -> Result<(), String> {
    match others.iter().find(|c| kit.iter().any(|k| k.name == c.name)) {
        Some(c) => Err(format!("corner {} stands in both {LIMITS_FILE} and {CORNERS_FILE}", c.name)),
        None => Ok(()),
    }
}

impl LimitsFile {
    pub fn read(path: &Path) -> Result<LimitsFile, String> {
        Self::parse(&read_text(path)?).map_err(|e| format!("{}: {e}", path.display()))
    }

    pub fn parse(text: &str) -> Result<LimitsFile, String> {
        let f: LimitsFile = toml::from_str(text).map_err(|e| format!("does not parse: {e}"))?;
        check_corners(&f.corners)?;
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
}

impl CornersFile {
    pub fn read(path: &Path) -> Result<CornersFile, String> {
        Self::parse(&read_text(path)?).map_err(|e| format!("{}: {e}", path.display()))
    }

    pub fn parse(text: &str) -> Result<CornersFile, String> {
        let f: CornersFile = toml::from_str(text).map_err(|e| format!("does not parse: {e}"))?;
        check_corners(&f.corners)?;
        Ok(f)
    }
}

impl Locked {
    /// Both locked files under the project root
    pub fn read(root: &Path) -> Result<Locked, String> {
        let limits = LimitsFile::read(&root.join(LIMITS_FILE))?;
        let others = CornersFile::read(&root.join(CORNERS_FILE))?;
        Self::join(limits, others)
    }

    pub fn join(limits: LimitsFile, others: CornersFile) -> Result<Locked, String> {
        apart(&limits.corners, &others.corners)?;
        let kit_corners = limits.corners.iter().map(|c| c.name.clone()).collect();
        let mut corners = limits.corners;
        corners.extend(others.corners);
        Ok(Locked { kind: limits.kind, kit: limits.kit, limits: limits.limits, corners, kit_corners, specs: limits.specs })
    }

    pub fn names(&self) -> Vec<String> {
        self.corners.iter().map(|c| c.name.clone()).collect()
    }

    pub fn is_kit_corner(&self, name: &str) -> bool {
        self.kit_corners.iter().any(|k| k == name)
    }

    /// The names of `select`
    pub fn select_names(&self, only: &[String]) -> Result<Vec<String>, String> {
        Ok(self.select(only)?.into_iter().map(|c| c.name).collect())
    }

    /// All corners when `only` is empty. An unknown name is an error.
    pub fn select(&self, only: &[String]) -> Result<Vec<Corner>, String> {
        if only.is_empty() {
            return Ok(self.corners.clone());
        }
        only.iter()
            .map(|n| self.corners.iter().find(|c| &c.name == n).cloned().ok_or_else(|| format!("corner '{n}' is not in {LIMITS_FILE} or {CORNERS_FILE}")))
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

/// A configuration file and the files it includes, depth first, each once
fn gather(root: &Path, path: &Path, parents: &mut Vec<PathBuf>, files: &mut Vec<(PathBuf, String, toml::Table)>) -> Result<(), String> {
    let full = root.join(path);
    let text = read_text(&full)?;
    let key = full.canonicalize().map_err(|e| format!("{}: {e}", full.display()))?;
    if parents.contains(&key) {
        return Err(format!("{} includes itself", path.display()));
    }
    if files.iter().any(|(k, _, _)| *k == key) {
        return Ok(());
    }
    let table: toml::Table = toml::from_str(&text).map_err(|e| format!("{}: does not parse: {e}", path.display()))?;
    let included: Vec<String> = match table.get("include") {
        None => vec![],
        Some(toml::Value::String(s)) => vec![s.clone()],
        Some(toml::Value::Array(a)) => a
            .iter()
            .map(|v| v.as_str().map(str::to_string).ok_or_else(|| format!("{}: include holds something other than a path", path.display())))
            .collect::<Result<_, _>>()?,
        Some(_) => return Err(format!("{}: include is neither a path nor a list of paths", path.display())),
    };
    files.push((key.clone(), text, table));
    parents.push(key);
    for other in included {
        gather(root, Path::new(&other), parents, files)?;
    }
    parents.pop();
    Ok(())
}

/// The corners that a signoff configuration judges, in the locked order: those that the locked
/// files it includes define. The configuration must give each of them a lib and may name no other.
pub fn configuration_corners(root: &Path, config: &Path) -> Result<Vec<String>, String> {
    let mut files = vec![];
    gather(root, config, &mut vec![], &mut files)?;
    let locked_path = |name: &str| root.join(name).canonicalize().ok();
    let (limits_path, corners_path) = (locked_path(LIMITS_FILE), locked_path(CORNERS_FILE));

    let mut kit = vec![];
    let mut others = vec![];
    let mut given: Vec<(String, String, bool)> = vec![];
    for (path, text, table) in &files {
        if Some(path) == limits_path.as_ref() {
            kit = LimitsFile::parse(text).map_err(|e| format!("{LIMITS_FILE}: {e}"))?.corners;
            continue;
        }
        if Some(path) == corners_path.as_ref() {
            others = CornersFile::parse(text).map_err(|e| format!("{CORNERS_FILE}: {e}"))?.corners;
            continue;
        }
        let Some(corners) = table.get("corner") else { continue };
        let corners = corners.as_array().ok_or_else(|| format!("{}: corner is not a list of [[corner]] tables", path.display()))?;
        for c in corners {
            let name = c.get("name").and_then(|n| n.as_str()).ok_or_else(|| format!("{}: a [[corner]] has no name", path.display()))?;
            let has_lib = match c.get("lib") {
                Some(toml::Value::String(s)) => !s.is_empty(),
                Some(toml::Value::Array(a)) => !a.is_empty() && a.iter().all(|v| v.as_str().is_some_and(|s| !s.is_empty())),
                _ => false,
            };
            given.push((name.to_string(), path.display().to_string(), has_lib));
        }
    }
    if kit.is_empty() && others.is_empty() {
        return Err(format!("{} includes neither {LIMITS_FILE} nor {CORNERS_FILE}", config.display()));
    }
    apart(&kit, &others)?;

    let defined: Vec<String> = kit.iter().chain(&others).map(|c| c.name.clone()).collect();
    if let Some((name, file, _)) = given.iter().find(|(n, _, _)| !defined.contains(n)) {
        return Err(format!("{file}: corner {name} is not defined by a locked file that {} includes", config.display()));
    }
    for name in &defined {
        if !given.iter().any(|(n, _, lib)| n == name && *lib) {
            return Err(format!("{}: corner {name} has no lib", config.display()));
        }
    }
    Ok(defined)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn root() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
    }

    /// A project root holding the locked copies and the given files
    fn scratch(tag: &str, files: &[(&str, &str)]) -> PathBuf {
        let d = std::env::temp_dir().join(format!("fermata-corners-{tag}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&d);
        std::fs::create_dir_all(d.join("signoff")).unwrap();
        for f in [LIMITS_FILE, CORNERS_FILE] {
            std::fs::copy(root().join(f), d.join(f)).unwrap();
        }
        for (name, text) in files {
            std::fs::write(d.join(name), text).unwrap();
        }
        d
    }

    fn libs(names: &[&str]) -> String {
        names.iter().map(|n| format!("[[corner]]\nname = \"{n}\"\nlib = [\"build/lib/{n}/fermata_{n}.lib\"]\n")).collect()
    }

    const KIT: [&str; 3] = ["tt_027C_1v80", "ss_n40C_1v60", "ff_n40C_1v95"];
    const OTHERS: [&str; 6] = ["tt_n40C_1v80", "tt_125C_1v80", "ss_027C_1v60", "ss_125C_1v60", "ff_027C_1v95", "ff_125C_1v95"];

    #[test]
    fn reads_both_locked_copies_as_one_list() {
        let f = Locked::read(&root()).unwrap();
        assert_eq!(f.names(), KIT.iter().chain(&OTHERS).map(|s| s.to_string()).collect::<Vec<_>>());
        assert_eq!(f.kit_corners, KIT.map(String::from));
        assert!(f.is_kit_corner("ss_n40C_1v60") && !f.is_kit_corner("ss_125C_1v60"));
        assert_eq!(f.kit, "sky130hd");
        assert_eq!(f.select(&["tt_027C_1v80".into()]).unwrap()[0].temp, 27.0);
        assert_eq!(f.select(&["ff_125C_1v95".into()]).unwrap()[0].temp, 125.0);
        assert_eq!(f.process_vdd("ss").unwrap(), 1.60);
        let e = f.select(&["nokit".into()]).unwrap_err();
        assert!(e.contains("nokit") && e.contains(LIMITS_FILE) && e.contains(CORNERS_FILE), "{e}");
        let g = f.specs.iter().find(|s| s.name == "gain_sky130_fd_sc_hd__nor2_1").unwrap();
        assert_eq!(g.max, Some(1.5));
    }

    #[test]
    fn the_timed_path_row_stands_once() {
        assert_eq!(spec_row(&root(), "timed_path_error_pct").unwrap().max, Some(10.0));
        assert!(spec_row(&root(), "nokit").unwrap_err().contains("no [[spec]] row"));
    }

    const HEAD: &str = "kind=\"models\"\nkit=\"sky130hd\"\n[limits]\narc_error_pct=5\narc_error_ps=2\nreference_plain_pct=25\n[[corner]]\nname=\"x\"\nprocess=\"tt\"\nvdd=1.8\ntemp=27\n";
    const OTHER: &str = "[[corner]]\nname=\"y\"\nprocess=\"ss\"\nvdd=1.6\ntemp=125\n";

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
        assert!(LimitsFile::parse(&HEAD.replace("\"tt\"", "\"qq\"")).unwrap_err().contains("process"));
        assert!(CornersFile::parse("[[corner]]\nname=").is_err());
        assert!(CornersFile::parse("").unwrap_err().contains("corner"));
        assert!(CornersFile::parse(&format!("{OTHER}lib=\"x.lib\"\n")).unwrap_err().contains("lib"));
        assert!(CornersFile::parse(&format!("kind=\"models\"\n{OTHER}")).unwrap_err().contains("kind"));
        assert!(CornersFile::parse(&OTHER.replace("1.6", "0.5")).unwrap_err().contains("supply"));
        assert!(CornersFile::parse(&format!("{OTHER}{OTHER}")).unwrap_err().contains("twice"));
    }

    #[test]
    fn a_name_in_both_files_or_a_missing_file_fails() {
        let limits = LimitsFile::parse(HEAD).unwrap();
        let joined = Locked::join(limits.clone(), CornersFile::parse(OTHER).unwrap()).unwrap();
        assert_eq!(joined.names(), ["x", "y"]);
        assert_eq!(joined.kit_corners, ["x"]);
        let e = Locked::join(limits, CornersFile::parse(&OTHER.replace("\"y\"", "\"x\"")).unwrap()).unwrap_err();
        assert!(e.contains("corner x stands in both"), "{e}");

        let d = scratch("missing", &[]);
        std::fs::remove_file(d.join(CORNERS_FILE)).unwrap();
        assert!(Locked::read(&d).unwrap_err().contains(CORNERS_FILE));
        std::fs::write(d.join(CORNERS_FILE), "[[corner]\n").unwrap();
        assert!(Locked::read(&d).unwrap_err().contains(CORNERS_FILE));
        std::fs::remove_dir_all(&d).ok();
    }

    #[test]
    fn the_configurations_judge_three_and_nine_corners() {
        let ci = configuration_corners(&root(), Path::new("signoff/fermata-ci.toml")).unwrap();
        assert_eq!(ci, KIT);
        let all = configuration_corners(&root(), Path::new("signoff/fermata.toml")).unwrap();
        assert_eq!(all, KIT.iter().chain(&OTHERS).map(|s| s.to_string()).collect::<Vec<_>>());
    }

    #[test]
    fn a_configuration_corner_without_a_lib_or_unlocked_fails() {
        let include = format!("include = [\"{LIMITS_FILE}\"]\n");
        let d = scratch(
            "config",
            &[
                ("ok.toml", &format!("{include}{}", libs(&KIT))),
                ("short.toml", &format!("{include}{}", libs(&KIT[..2]))),
                ("nolib.toml", &format!("{include}{}[[corner]]\nname = \"ff_n40C_1v95\"\n", libs(&KIT[..2]))),
                ("nokit.toml", &format!("{include}{}{}", libs(&KIT), libs(&["nokit"]))),
                ("other.toml", &format!("{include}{}", libs(&["tt_027C_1v80", "ss_n40C_1v60", "ff_n40C_1v95", "ss_125C_1v60"]))),
                ("none.toml", &libs(&KIT)),
                ("nested.toml", "include = \"ok.toml\"\n"),
                ("loop.toml", "include = \"loop.toml\"\n"),
            ],
        );
        let corners = |f: &str| configuration_corners(&d, Path::new(f));
        assert_eq!(corners("ok.toml").unwrap(), KIT);
        assert_eq!(corners("nested.toml").unwrap(), KIT);
        for (f, says) in [
            ("short.toml", "corner ff_n40C_1v95 has no lib"),
            ("nolib.toml", "corner ff_n40C_1v95 has no lib"),
            ("nokit.toml", "corner nokit is not defined"),
            ("other.toml", "corner ss_125C_1v60 is not defined"),
            ("none.toml", "includes neither"),
            ("loop.toml", "includes itself"),
            ("absent.toml", "absent.toml"),
        ] {
            let e = corners(f).unwrap_err();
            assert!(e.contains(says), "{f}: {e}");
        }
        std::fs::remove_dir_all(&d).ok();
    }

    #[test]
    fn a_corner_list_from_a_garbled_locked_file_fails() {
        let config = format!("include = [\"{LIMITS_FILE}\", \"{CORNERS_FILE}\"]\n{}", libs(&KIT.iter().chain(&OTHERS).copied().collect::<Vec<_>>()));
        let d = scratch("garbled", &[("all.toml", &config)]);
        assert_eq!(configuration_corners(&d, Path::new("all.toml")).unwrap().len(), 9);
        let text = std::fs::read_to_string(d.join(CORNERS_FILE)).unwrap();
        std::fs::write(d.join(CORNERS_FILE), text.replacen("temp = 125", "temp = ", 1)).unwrap();
        let e = configuration_corners(&d, Path::new("all.toml")).unwrap_err();
        assert!(e.starts_with(CORNERS_FILE) && e.contains("does not parse"), "{e}");
        std::fs::write(d.join(CORNERS_FILE), text.replacen("process = \"tt\"", "process = \"tt\"\nmodel = \"x\"", 1)).unwrap();
        assert!(configuration_corners(&d, Path::new("all.toml")).unwrap_err().contains("model"));
        std::fs::remove_file(d.join(LIMITS_FILE)).unwrap();
        assert!(configuration_corners(&d, Path::new("all.toml")).unwrap_err().contains(LIMITS_FILE));
        std::fs::remove_dir_all(&d).ok();
    }
}
