//! The source tree's hash, which each manifest records, so that no reader takes a corner that
//! another tree wrote. It covers the code, decks, cells and writers, path and content.

use sha2::{Digest, Sha256};
use std::path::Path;

/// The folders and files it covers, relative to the project root
pub const PARTS: &[&str] = &["src", "decks", "cells", "tcl", "build.rs", "Cargo.toml", "Cargo.lock", "Makefile"];

fn walk(root: &Path, dir: &Path, files: &mut Vec<String>) -> Result<(), String> {
    let entries = std::fs::read_dir(dir).map_err(|e| format!("{}: {e}", dir.display()))?;
    for entry in entries {
        let path = entry.map_err(|e| format!("{}: {e}", dir.display()))?.path();
        let meta = std::fs::metadata(&path).map_err(|e| format!("{}: {e}", path.display()))?;
        if meta.is_dir() {
            walk(root, &path, files)?;
        } else if meta.is_file() {
            let relative = path.strip_prefix(root).map_err(|e| format!("{}: {e}", path.display()))?;
            let name = relative.to_str().ok_or_else(|| format!("{}: the name is not UTF-8", path.display()))?;
            files.push(name.to_string());
        }
    }
    Ok(())
}

/// sha256 over every file of PARTS in path order, each as its path, a NUL, its length and its bytes
pub fn hash(root: &Path) -> Result<String, String> {
    let mut files = vec![];
    for part in PARTS {
        let path = root.join(part);
        let meta = std::fs::metadata(&path).map_err(|e| format!("{}: {e} (the source tree's hash covers it)", path.display()))?;
        if meta.is_dir() {
            walk(root, &path, &mut files)?;
        } else {
            files.push(part.to_string());
        }
    }
    files.sort();

    let mut h = Sha256::new();
    for name in &files {
        let path = root.join(name);
        let bytes = std::fs::read(&path).map_err(|e| format!("{}: {e}", path.display()))?;
        h.update(name.as_bytes());
        h.update([0]);
        h.update((bytes.len() as u64).to_le_bytes());
        h.update(&bytes);
    }
    Ok(h.finalize().iter().map(|b| format!("{b:02x}")).collect())
}

/// Refuses a corner whose manifest records another source tree, or none
pub fn check_corner(build: &Path, corner: &str, tree: &str) -> Result<(), String> {
    let path = build.join("char").join(corner).join("manifest.json");
    let text = std::fs::read_to_string(&path).map_err(|e| format!("corner {corner}: {}: {e}", path.display()))?;
    let manifest: serde_json::Value = serde_json::from_str(&text).map_err(|e| format!("corner {corner}: {} does not parse: {e}", path.display()))?;
    if manifest.get("corner").and_then(|c| c.as_str()) != Some(corner) {
        return Err(format!("corner {corner}: {} is not the manifest of corner {corner}", path.display()));
    }
    match manifest.get("source_tree") {
        Some(serde_json::Value::String(s)) if s == tree => Ok(()),
        Some(serde_json::Value::String(s)) => Err(format!(
            "corner {corner}: {} was written by source tree {s}, not by this tree {tree}; run make char for this corner again",
            path.display()
        )),
        Some(_) => Err(format!("corner {corner}: {}: source_tree is not a string", path.display())),
        None => Err(format!("corner {corner}: {} holds no source_tree, so the tree that wrote it is unknown; run make char for this corner again", path.display())),
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    fn scratch(tag: &str) -> PathBuf {
        let d = std::env::temp_dir().join(format!("fermata-tree-{tag}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&d);
        for dir in ["src/sub", "decks", "cells", "tcl"] {
            std::fs::create_dir_all(d.join(dir)).unwrap();
        }
        for (f, text) in [("src/lib.rs", "a"), ("src/sub/x.rs", "b"), ("decks/arc.sp", "c"), ("cells/inv.spice", "d"), ("tcl/m.tcl", "e")] {
            std::fs::write(d.join(f), text).unwrap();
        }
        for f in ["build.rs", "Cargo.toml", "Cargo.lock", "Makefile"] {
            std::fs::write(d.join(f), f).unwrap();
        }
        d
    }

    #[test]
    fn every_covered_change_moves_the_hash() {
        let d = scratch("moves");
        let first = hash(&d).unwrap();
        assert_eq!(first.len(), 64);
        assert_eq!(hash(&d).unwrap(), first);

        // Outside the tree
        std::fs::create_dir_all(d.join("build/char")).unwrap();
        std::fs::write(d.join("build/char/x.json"), "{}").unwrap();
        std::fs::write(d.join("README.md"), "x").unwrap();
        assert_eq!(hash(&d).unwrap(), first);

        let mut seen = vec![first];
        let mut changed = |f: &str, text: &str| {
            std::fs::write(d.join(f), text).unwrap();
            let h = hash(&d).unwrap();
            assert!(!seen.contains(&h), "{f}");
            seen.push(h);
        };
        changed("src/sub/x.rs", "b2");
        changed("cells/inv.spice", "d ");
        changed("Makefile", "Makefile\n");
        changed("tcl/new.tcl", "");
        changed("decks/arc.sp", "");

        // A file moved with its content, and bytes moved between two files
        let before = hash(&d).unwrap();
        std::fs::rename(d.join("tcl/new.tcl"), d.join("tcl/old.tcl")).unwrap();
        assert_ne!(hash(&d).unwrap(), before);
        std::fs::write(d.join("src/lib.rs"), "ab").unwrap();
        std::fs::write(d.join("src/sub/x.rs"), "").unwrap();
        let joined = hash(&d).unwrap();
        std::fs::write(d.join("src/lib.rs"), "a").unwrap();
        std::fs::write(d.join("src/sub/x.rs"), "b").unwrap();
        assert_ne!(hash(&d).unwrap(), joined);
        std::fs::remove_dir_all(&d).ok();
    }

    #[test]
    fn a_missing_part_fails_naming_it() {
        let d = scratch("missing");
        std::fs::remove_file(d.join("Cargo.lock")).unwrap();
        assert!(hash(&d).unwrap_err().contains("Cargo.lock"));
        std::fs::write(d.join("Cargo.lock"), "").unwrap();
        std::fs::remove_dir_all(d.join("tcl")).unwrap();
        assert!(hash(&d).unwrap_err().contains("tcl"));
        std::fs::remove_dir_all(&d).ok();
    }

    #[test]
    fn a_corner_of_another_tree_is_refused() {
        let d = scratch("corner");
        let dir = d.join("char/tt_027C_1v80");
        std::fs::create_dir_all(&dir).unwrap();
        let manifest = dir.join("manifest.json");
        let write = |text: &str| std::fs::write(&manifest, text).unwrap();
        let check = || check_corner(&d, "tt_027C_1v80", "aaa");

        write(r#"{"corner": "tt_027C_1v80", "source_tree": "aaa"}"#);
        assert!(check().is_ok());
        write(r#"{"corner": "tt_027C_1v80", "source_tree": "bbb"}"#);
        let e = check().unwrap_err();
        assert!(e.contains("corner tt_027C_1v80") && e.contains("was written by source tree bbb, not by this tree aaa"), "{e}");
        write(r#"{"corner": "tt_027C_1v80", "written": []}"#);
        assert!(check().unwrap_err().contains("holds no source_tree"));
        write(r#"{"corner": "tt_027C_1v80", "source_tree": 7}"#);
        assert!(check().unwrap_err().contains("not a string"));
        write(r#"{"corner": "ss_n40C_1v60", "source_tree": "aaa"}"#);
        assert!(check().unwrap_err().contains("not the manifest of corner tt_027C_1v80"));
        write(r#"{"corner": "tt_027C_1v80", "source_tree": "#);
        assert!(check().unwrap_err().contains("does not parse"));
        std::fs::remove_file(&manifest).unwrap();
        assert!(check().unwrap_err().contains("manifest.json"));
        std::fs::remove_dir_all(&d).ok();
    }
}
