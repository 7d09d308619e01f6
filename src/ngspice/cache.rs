//! The result cache in build/cache/. A job's measured numbers are stored under the SHA-256 of the
//! expanded circuit, the job's commands, temperature, stop condition and measures, the ngspice
//! version and build, and the hash of the simulation and measurement code that build.rs makes.
//! Every `.include` and `.lib` is replaced by its content and every code model's `file=` by its
//! content's hash, so no path enters the key and an edited netlist or table misses. Comment lines
//! are left out. Waveforms are not cached, and an entry that does not parse is simulated again.

use super::job::{Job, JobResult};
use sha2::{Digest, Sha256};
use std::path::{Path, PathBuf};

pub const BUILD_ID: &str = env!("FERMATA_SIM_BUILD_ID");

pub fn sha256_hex(bytes: &[u8]) -> String {
    let mut h = Sha256::new();
    h.update(bytes);
    h.finalize().iter().map(|b| format!("{b:02x}")).collect()
}

/// Replaces each `.include` and `.lib` by its text, recursively, with paths relative to the
/// including file. A missing file or section is an error naming it.
pub fn expand(text: &str, base: &Path) -> Result<String, String> {
    expand_with_tables(text, base, None)
}

/// The same, where a relative `file=` of a code model starts from `tables` (NGSPICE_INPUT_DIR of
/// the workers), else from the including file.
pub fn expand_with_tables(text: &str, base: &Path, tables: Option<&Path>) -> Result<String, String> {
    let mut out = String::new();
    expand_into(text, base, tables, &mut out, 0)?;
    Ok(out)
}

/// `file="..."` of a line replaced by the hash of the file's content
fn hash_table_files(line: &str, base: &Path, tables: Option<&Path>) -> Result<String, String> {
    let lower = line.to_ascii_lowercase();
    let Some(at) = lower.find("file=") else { return Ok(line.to_string()) };
    let rest = &line[at + 5..];
    let (name, tail) = if let Some(r) = rest.strip_prefix('"') {
        let end = r.find('"').ok_or_else(|| format!("unclosed file= in: {line}"))?;
        (&r[..end], &r[end + 1..])
    } else {
        let end = rest.find(|c: char| c.is_whitespace() || c == ')').unwrap_or(rest.len());
        (&rest[..end], &rest[end..])
    };
    let p = resolve(tables.unwrap_or(base), name);
    let body = std::fs::read(&p).map_err(|e| format!("table file {}: {e}", p.display()))?;
    let inner = hash_table_files(tail, base, tables)?;
    Ok(format!("{}file=sha256:{}{}", &line[..at], sha256_hex(&body), inner))
}

fn unquote(s: &str) -> &str {
    s.trim_matches(|c| c == '"' || c == '\'')
}

fn resolve(base: &Path, name: &str) -> PathBuf {
    let p = Path::new(unquote(name));
    if p.is_absolute() { p.to_path_buf() } else { base.join(p) }
}

/// A relative `.include` or `.lib` path made absolute from `base`
pub fn absolute_include(line: &str, base: &Path) -> String {
    let t = line.trim_start();
    let lower = t.to_ascii_lowercase();
    let words: Vec<&str> = t.split_whitespace().collect();
    let is_inc = (lower.starts_with(".include") || lower.starts_with(".inc ")) && words.len() >= 2;
    let is_lib = lower.starts_with(".lib ") && words.len() >= 3;
    if !(is_inc || is_lib) || Path::new(unquote(words[1])).is_absolute() {
        return line.to_string();
    }
    let p = resolve(base, words[1]);
    let mut w: Vec<String> = words.iter().map(|s| s.to_string()).collect();
    w[1] = format!("\"{}\"", p.display());
    w.join(" ")
}

fn expand_into(text: &str, base: &Path, tables: Option<&Path>, out: &mut String, depth: u32) -> Result<(), String> {
    if depth > 20 {
        return Err("includes nest deeper than 20: a loop?".into());
    }
    for line in text.lines() {
        let t = line.trim_start();
        let lower = t.to_ascii_lowercase();
        let words: Vec<&str> = t.split_whitespace().collect();
        if (lower.starts_with(".include") || lower.starts_with(".inc ")) && words.len() >= 2 {
            let p = resolve(base, words[1]);
            let body = std::fs::read_to_string(&p).map_err(|e| format!("{}: {e}", p.display()))?;
            expand_into(&body, p.parent().unwrap_or(base), tables, out, depth + 1)?;
        } else if lower.starts_with(".lib ") && words.len() >= 3 {
            let p = resolve(base, words[1]);
            let body = std::fs::read_to_string(&p).map_err(|e| format!("{}: {e}", p.display()))?;
            let section = lib_section(&body, words[2]).ok_or_else(|| format!("{}: no section .lib {}", p.display(), words[2]))?;
            expand_into(&section, p.parent().unwrap_or(base), tables, out, depth + 1)?;
        } else if t.starts_with('*') {
            // A comment changes no run, and a generated model's header names the command that wrote it.
        } else if lower.starts_with(".model") && lower.contains("file=") {
            out.push_str(&hash_table_files(line, base, tables)?);
            out.push('\n');
        } else {
            out.push_str(line);
            out.push('\n');
        }
    }
    Ok(())
}

fn lib_section(body: &str, name: &str) -> Option<String> {
    let mut inside = false;
    let mut s = String::new();
    for line in body.lines() {
        let w: Vec<&str> = line.split_whitespace().collect();
        let head = w.first().map(|x| x.to_ascii_lowercase()).unwrap_or_default();
        if !inside && head == ".lib" && w.len() == 2 && w[1].eq_ignore_ascii_case(name) {
            inside = true;
            continue;
        }
        if inside && head == ".endl" {
            return Some(s);
        }
        if inside {
            s.push_str(line);
            s.push('\n');
        }
    }
    None
}

/// Key parts besides the job
#[derive(Debug, Clone)]
pub struct KeyParts {
    pub circuit_sha: String,
    pub ngspice_version: String,
    pub ngspice_build: String,
}

pub fn job_key(k: &KeyParts, job: &Job) -> String {
    let measures = serde_json::to_string(&job.measures).unwrap();
    let stop = serde_json::to_string(&job.stop).unwrap();
    let text = format!(
        "circuit {}\ncommands {:?}\ntemp {}\nmeasures {}\nstop {}\nngspice {}\nbuild {}\nfermata {}\n",
        k.circuit_sha,
        job.commands(),
        job.temp,
        measures,
        stop,
        k.ngspice_version,
        k.ngspice_build,
        BUILD_ID
    );
    sha256_hex(text.as_bytes())
}

pub struct Cache {
    pub dir: PathBuf,
}

impl Cache {
    pub fn new(dir: PathBuf) -> Cache {
        Cache { dir }
    }

    fn path(&self, key: &str) -> PathBuf {
        self.dir.join(&key[..2]).join(format!("{key}.json"))
    }

    /// An entry that does not parse is a miss.
    pub fn get(&self, key: &str) -> Option<JobResult> {
        let text = std::fs::read_to_string(self.path(key)).ok()?;
        serde_json::from_str(&text).ok()
    }

    pub fn put(&self, key: &str, r: &JobResult) -> Result<(), String> {
        let text = serde_json::to_string(r).map_err(|e| e.to_string())?;
        crate::charfile::write_atomic(&self.path(key), &text)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn tmp(name: &str) -> PathBuf {
        let d = std::env::temp_dir().join(format!("fermata-cache-{}-{name}", std::process::id()));
        let _ = std::fs::remove_dir_all(&d);
        std::fs::create_dir_all(&d).unwrap();
        d
    }

    fn job() -> Job {
        Job { trials: None, id: "x".into(), temp: 27.0, alterparams: vec![("slew".into(), 1e-11)], alters: vec![], analysis: "tran 1p 1n".into(), stop: None, measures: vec![], sweeps: vec![] }
    }

    #[test]
    fn expansion_resolves_includes_and_lib_sections_without_paths() {
        let a = tmp("a");
        let b = tmp("b");
        for d in [&a, &b] {
            std::fs::write(d.join("models.lib"), ".lib tt\n.include sub/m.spice\n.endl tt\n.lib ss\nSS LINE\n.endl ss\n").unwrap();
            std::fs::create_dir_all(d.join("sub")).unwrap();
            std::fs::write(d.join("sub/m.spice"), "MODEL LINE\n").unwrap();
            std::fs::write(d.join("cell.spice"), ".subckt c A Y\nX0 A Y w=0.65\n.ends\n").unwrap();
        }
        let deck = |d: &Path| format!("* t\n.lib {}/models.lib tt\n.include cell.spice\n.end\n", d.display());
        let ea = expand(&deck(&a), &a).unwrap();
        let eb = expand(&deck(&b), &b).unwrap();
        assert!(ea.contains("MODEL LINE") && !ea.contains("SS LINE") && ea.contains("X0 A Y w=0.65"));
        // same content, other path
        assert_eq!(sha256_hex(ea.as_bytes()), sha256_hex(eb.as_bytes()));
        // one W changed
        std::fs::write(b.join("cell.spice"), ".subckt c A Y\nX0 A Y w=0.66\n.ends\n").unwrap();
        let eb2 = expand(&deck(&b), &b).unwrap();
        assert_ne!(sha256_hex(ea.as_bytes()), sha256_hex(eb2.as_bytes()));
        // missing file or section
        assert!(expand(".include nothere.spice\n", &a).unwrap_err().contains("nothere.spice"));
        assert!(expand(&format!(".lib {}/models.lib ff\n", a.display()), &a).unwrap_err().contains("ff"));
    }

    #[test]
    fn comments_leave_the_key_alone() {
        let d = Path::new("/");
        let a = expand("* made by fermata-check char --jobs 8\nr1 a b 1k\n", d).unwrap();
        assert_eq!(a, expand("* made by fermata-check char --jobs 2\nr1 a b 1k\n", d).unwrap());
        assert_ne!(a, expand("* made by fermata-check char --jobs 8\nr1 a b 2k\n", d).unwrap());
    }

    #[test]
    fn table_files_enter_the_key_by_content_not_path() {
        let t = std::env::temp_dir().join(format!("fermata-cache-tables-{}", std::process::id()));
        let (a, b) = (t.join("a"), t.join("b"));
        for d in [&a, &b] {
            std::fs::create_dir_all(d.join("tt")).unwrap();
            std::fs::write(d.join("tt/i.tbl"), "* t\n2\n2\n0 1\n0 1\n1 2\n3 4\n").unwrap();
        }
        let deck = ".model t1 table2d (offset=0.0 gain=1.0 order=2 file=\"tt/i.tbl\")\n";
        let ka = expand_with_tables(deck, &t, Some(&a)).unwrap();
        assert_eq!(ka, expand_with_tables(deck, &t, Some(&b)).unwrap());
        assert!(!ka.contains("tt/i.tbl"));
        std::fs::write(b.join("tt/i.tbl"), "* t\n2\n2\n0 1\n0 1\n1 2\n3 4.000001\n").unwrap();
        assert_ne!(ka, expand_with_tables(deck, &t, Some(&b)).unwrap());
        assert!(expand_with_tables(deck, &t, Some(&t)).unwrap_err().contains("i.tbl"));
        std::fs::remove_dir_all(&t).ok();
    }

    #[test]
    fn relative_includes_become_absolute_and_others_stay() {
        let b = Path::new("/x/y");
        assert_eq!(absolute_include(".include cell.spice", b), ".include \"/x/y/cell.spice\"");
        assert_eq!(absolute_include(".lib ../m.lib tt", b), ".lib \"/x/y/../m.lib\" tt");
        assert_eq!(absolute_include(".include \"/abs/c.spice\"", b), ".include \"/abs/c.spice\"");
        assert_eq!(absolute_include("r1 a b 1k", b), "r1 a b 1k");
    }

    #[test]
    fn key_depends_on_every_part() {
        let k = KeyParts { circuit_sha: "c".into(), ngspice_version: "ngspice-45".into(), ngspice_build: "b".into() };
        let j = job();
        let base = job_key(&k, &j);
        let mut j2 = j.clone();
        j2.temp = 125.0;
        assert_ne!(base, job_key(&k, &j2));
        let mut j3 = j.clone();
        j3.alterparams[0].1 = 2e-11;
        assert_ne!(base, job_key(&k, &j3));
        let k2 = KeyParts { ngspice_version: "ngspice-44".into(), ..k.clone() };
        assert_ne!(base, job_key(&k2, &j));
        let k3 = KeyParts { circuit_sha: "d".into(), ..k.clone() };
        assert_ne!(base, job_key(&k3, &j));
        // the id is not part of the key
        let mut j4 = j.clone();
        j4.id = "y".into();
        assert_eq!(base, job_key(&k, &j4));
    }

    #[test]
    fn corrupt_entry_is_a_miss_and_put_then_get_round_trips() {
        let d = tmp("store");
        let c = Cache::new(d.clone());
        let key = sha256_hex(b"k");
        assert!(c.get(&key).is_none());
        let r = JobResult { record: None, id: "x".into(), values: [("d".to_string(), 1.5e-11)].into_iter().collect(), temp_reported: 27.0, analysis_seconds: 0.1, points: 10, vectors: Default::default() };
        c.put(&key, &r).unwrap();
        assert_eq!(c.get(&key).unwrap(), r);
        std::fs::write(d.join(&key[..2]).join(format!("{key}.json")), "{\"id\": \"x\", \"values\": {\"d\": 1.5e-").unwrap();
        assert!(c.get(&key).is_none());
    }

    #[test]
    fn values_come_back_bit_for_bit() {
        // A later job's step is computed from these values, so a last-bit change would change its key
        let d = tmp("bits");
        let c = Cache::new(d);
        let key = sha256_hex(b"bits");
        let xs = [2.0632417726232877e-10, 1.0316208863116438e-11 * 20.0, 2.537281205077207e-10, 4.0809084080184614e-10];
        let r = JobResult { record: None,
            id: "x".into(),
            values: xs.iter().enumerate().map(|(k, x)| (format!("v{k}"), *x)).collect(),
            temp_reported: 27.0,
            analysis_seconds: 0.1,
            points: 10,
            vectors: Default::default(),
        };
        c.put(&key, &r).unwrap();
        let back = c.get(&key).unwrap();
        for (k, x) in xs.iter().enumerate() {
            assert_eq!(back.values[&format!("v{k}")].to_bits(), x.to_bits());
        }
    }
}
