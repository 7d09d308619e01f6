//! Drawn cell areas. A kit cell's area is its LEF macro's SIZE W BY H; a cell built only of other
//! cells' instances has the sum of their areas; any other cell has none.

use std::path::{Path, PathBuf};

pub const KIT_PREFIX: &str = "sky130_fd_sc_hd__";

/// Deeper nesting than this is taken for a loop of netlists.
const MAX_DEPTH: usize = 16;

pub fn kit_lef_path(pdk_root: &Path) -> PathBuf {
    pdk_root.join("sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef")
}

/// SIZE W BY H of MACRO `name` in LEF text, in microns.
pub fn macro_size(text: &str, name: &str) -> Result<(f64, f64), String> {
    let mut lines = text.lines().enumerate();
    let start = lines
        .by_ref()
        .find(|(_, l)| l.split_whitespace().eq(["MACRO", name]))
        .ok_or_else(|| format!("no MACRO {name}"))?
        .0;
    let mut size = None;
    for (i, line) in lines {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["END", n] if *n == name => {
                return size.ok_or_else(|| format!("MACRO {name} (line {}) has no field SIZE", start + 1));
            }
            ["MACRO", ..] => break,
            ["SIZE", ..] => {
                let parsed = match words.as_slice() {
                    ["SIZE", w, "BY", h, ";"] => w.parse::<f64>().ok().zip(h.parse::<f64>().ok()),
                    _ => None,
                };
                match parsed {
                    Some((w, h)) if w.is_finite() && h.is_finite() && w > 0.0 && h > 0.0 && size.is_none() => {
                        size = Some((w, h))
                    }
                    _ => {
                        return Err(format!(
                            "MACRO {name}: field SIZE at line {} reads '{}', not one SIZE W BY H ; of positive microns",
                            i + 1,
                            line.trim()
                        ))
                    }
                }
            }
            _ => {}
        }
    }
    Err(format!("MACRO {name} (line {}) has no END {name}", start + 1))
}

/// A kit cell's area from the kit's LEF, in um^2.
fn kit_area(name: &str, pdk_root: &Path) -> Result<f64, String> {
    let path = kit_lef_path(pdk_root);
    let text = std::fs::read_to_string(&path).map_err(|e| format!("the kit's LEF {}: cannot read: {e}", path.display()))?;
    let (w, h) = macro_size(&text, name).map_err(|e| format!("the kit's LEF {}: {e}", path.display()))?;
    Ok(w * h)
}

/// The subcircuit names of the instances in `.subckt cell`, or None when its body holds anything
/// but subcircuit instances.
fn instances(netlist: &Path, cell: &str) -> Result<Option<Vec<String>>, String> {
    let file = netlist.display();
    let text = std::fs::read_to_string(netlist).map_err(|e| format!("{cell}: netlist {file}: cannot read: {e}"))?;
    let mut lines: Vec<String> = vec![];
    for raw in text.lines() {
        let t = raw.split(';').next().unwrap_or("").trim();
        if t.is_empty() || t.starts_with('*') {
            continue;
        }
        match (t.strip_prefix('+'), lines.last_mut()) {
            (Some(rest), Some(last)) => {
                last.push(' ');
                last.push_str(rest);
            }
            _ => lines.push(t.to_string()),
        }
    }

    let opens = |l: &String| {
        let mut w = l.split_whitespace();
        w.next().is_some_and(|k| k.eq_ignore_ascii_case(".subckt")) && w.next() == Some(cell)
    };
    let start = lines.iter().position(opens).ok_or_else(|| format!("{cell}: netlist {file} has no .subckt {cell}"))?;
    let mut names = vec![];
    for l in &lines[start + 1..] {
        let words: Vec<&str> = l.split_whitespace().collect();
        if words[0].eq_ignore_ascii_case(".ends") {
            return Ok(if names.is_empty() { None } else { Some(names) });
        }
        if !words[0].starts_with(['x', 'X']) {
            return Ok(None);
        }
        match words.iter().rev().find(|w| !w.contains('=')) {
            Some(sub) if words.len() > 2 => names.push(sub.to_string()),
            _ => return Err(format!("{cell}: netlist {file}: instance line '{l}' names no subcircuit")),
        }
    }
    Err(format!("{cell}: netlist {file}: .subckt {cell} has no .ends"))
}

/// The drawn area of a cell in um^2: a kit cell's from the kit's LEF, a cell built only of
/// instances of kit cells and of root/cells/NAME.spice cells the sum of theirs, else None.
pub fn cell_area(root: &Path, cell: &str, netlist: &Path, pdk_root: &Path) -> Result<Option<f64>, String> {
    area_at(root, cell, netlist, pdk_root, 0)
}

fn area_at(root: &Path, cell: &str, netlist: &Path, pdk_root: &Path, depth: usize) -> Result<Option<f64>, String> {
    if cell.starts_with(KIT_PREFIX) {
        return kit_area(cell, pdk_root).map(Some);
    }
    if depth >= MAX_DEPTH {
        return Err(format!("{cell}: instances nest more than {MAX_DEPTH} deep in {}", netlist.display()));
    }
    let Some(subs) = instances(netlist, cell)? else {
        return Ok(None);
    };
    let mut sum = 0.0;
    for sub in subs {
        let path = root.join("cells").join(format!("{sub}.spice"));
        if !sub.starts_with(KIT_PREFIX) && !path.is_file() {
            return Ok(None);
        }
        match area_at(root, &sub, &path, pdk_root, depth + 1)? {
            Some(a) => sum += a,
            None => return Ok(None),
        }
    }
    Ok(Some(sum))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn pdk() -> PathBuf {
        PathBuf::from(std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into()))
    }

    fn root() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
    }

    /// A scratch folder, emptied first.
    fn scratch(tag: &str) -> PathBuf {
        let d = std::env::temp_dir().join(format!("fermata_lef_{tag}_{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&d);
        std::fs::create_dir_all(d.join("cells")).unwrap();
        d
    }

    const LEF: &str = "VERSION 5.7 ;\nSITE unithd\n  SIZE 0.460 BY 2.720 ;\nEND unithd\n\
        MACRO sky130_fd_sc_hd__inv_1\n  CLASS CORE ;\n  SIZE 1.380 BY 2.720 ;\n  PIN A\n  END A\nEND sky130_fd_sc_hd__inv_1\n\
        MACRO sky130_fd_sc_hd__inv_4\n  SIZE 2.760 BY 2.720 ;\nEND sky130_fd_sc_hd__inv_4\nEND LIBRARY\n";

    #[test]
    fn inv_1_from_the_kit_lef_is_its_size_product() {
        let a = cell_area(&root(), "sky130_fd_sc_hd__inv_1", &root().join("cells/sky130_fd_sc_hd__inv_1.spice"), &pdk()).unwrap().unwrap();
        assert_eq!(a, 1.38 * 2.72);
        assert!((a - 3.7536).abs() < 1e-12);
    }

    #[test]
    fn nor2b_is_its_nor2_1_and_two_inv_1() {
        let nor2b = root().join("cells/fermata__nor2b_1.spice");
        let a = cell_area(&root(), "fermata__nor2b_1", &nor2b, &pdk()).unwrap().unwrap();
        let kit = |n: &str| macro_size(&std::fs::read_to_string(kit_lef_path(&pdk())).unwrap(), n).unwrap();
        let ((w1, h1), (w2, h2)) = (kit("sky130_fd_sc_hd__nor2_1"), kit("sky130_fd_sc_hd__inv_1"));
        assert_eq!(a, w1 * h1 + 2.0 * w2 * h2);
        assert!((a - 11.2608).abs() < 1e-12);
    }

    #[test]
    fn sizes_read_from_lef_text() {
        assert_eq!(macro_size(LEF, "sky130_fd_sc_hd__inv_1").unwrap(), (1.38, 2.72));
        assert_eq!(macro_size(LEF, "sky130_fd_sc_hd__inv_4").unwrap(), (2.76, 2.72));
    }

    #[test]
    fn missing_macro_or_garbled_size_fails() {
        let e = macro_size(LEF, "sky130_fd_sc_hd__nand2_1").unwrap_err();
        assert!(e.contains("no MACRO sky130_fd_sc_hd__nand2_1"), "{e}");
        for bad in ["SIZE 1.380 BY ;", "SIZE 1.380 2.720 ;", "SIZE 1.380 BY 2.72x ;", "SIZE 0 BY 2.720 ;", "SIZE 1.380 BY 2.720"] {
            let text = LEF.replace("SIZE 1.380 BY 2.720 ;", bad);
            let e = macro_size(&text, "sky130_fd_sc_hd__inv_1").unwrap_err();
            assert!(e.contains("field SIZE") && e.contains("line 7"), "{bad}: {e}");
        }
        let two = LEF.replace("  SIZE 1.380 BY 2.720 ;\n", "  SIZE 1.380 BY 2.720 ;\n  SIZE 1.380 BY 2.720 ;\n");
        assert!(macro_size(&two, "sky130_fd_sc_hd__inv_1").unwrap_err().contains("field SIZE"));
        let none = LEF.replace("  SIZE 1.380 BY 2.720 ;\n", "");
        assert!(macro_size(&none, "sky130_fd_sc_hd__inv_1").unwrap_err().contains("no field SIZE"));
        let open = LEF.replace("END sky130_fd_sc_hd__inv_1\n", "");
        assert!(macro_size(&open, "sky130_fd_sc_hd__inv_1").unwrap_err().contains("no END"));
    }

    #[test]
    fn missing_or_garbled_lef_fails_naming_the_file() {
        let d = scratch("badlef");
        let netlist = d.join("cells/sky130_fd_sc_hd__inv_1.spice");
        let e = cell_area(&d, "sky130_fd_sc_hd__inv_1", &netlist, &d).unwrap_err();
        assert!(e.contains("sky130_fd_sc_hd.lef") && e.contains("cannot read"), "{e}");
        let lef = kit_lef_path(&d);
        std::fs::create_dir_all(lef.parent().unwrap()).unwrap();
        std::fs::write(&lef, LEF.replace("SIZE 1.380 BY 2.720 ;", "SIZE 1.380 BY two ;")).unwrap();
        let e = cell_area(&d, "sky130_fd_sc_hd__inv_1", &netlist, &d).unwrap_err();
        assert!(e.contains(&lef.display().to_string()) && e.contains("field SIZE"), "{e}");
        let e = cell_area(&d, "sky130_fd_sc_hd__nand2_1", &netlist, &d).unwrap_err();
        assert!(e.contains(&lef.display().to_string()) && e.contains("no MACRO"), "{e}");
        std::fs::remove_dir_all(&d).unwrap();
    }

    #[test]
    fn composed_cells_sum_and_others_have_none() {
        let d = scratch("composed");
        let lef = kit_lef_path(&d);
        std::fs::create_dir_all(lef.parent().unwrap()).unwrap();
        std::fs::write(&lef, LEF).unwrap();
        let write = |name: &str, body: &str| {
            let p = d.join("cells").join(format!("{name}.spice"));
            std::fs::write(&p, format!("* {name}\n.subckt {name} A VGND VNB VPB VPWR Y\n{body}.ends {name}\n")).unwrap();
            p
        };
        let mosfets = "XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\nXMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15\n";
        let own = write("fermata__inv_1", mosfets);
        assert_eq!(cell_area(&d, "fermata__inv_1", &own, &d).unwrap(), None);

        // Kit cells, a continued line, and a cell of our own that is built of kit cells.
        let pair = write("fermata__buf_1", "X1 A VGND VNB VPB VPWR n sky130_fd_sc_hd__inv_1\nX2 n VGND VNB VPB VPWR\n+ Y sky130_fd_sc_hd__inv_4\n");
        assert_eq!(cell_area(&d, "fermata__buf_1", &pair, &d).unwrap(), Some(1.38 * 2.72 + 2.76 * 2.72));
        let nested = write("fermata__buf_2", "X1 A VGND VNB VPB VPWR n fermata__buf_1\nX2 n VGND VNB VPB VPWR Y sky130_fd_sc_hd__inv_1\n");
        assert_eq!(cell_area(&d, "fermata__buf_2", &nested, &d).unwrap(), Some(2.0 * 1.38 * 2.72 + 2.76 * 2.72));

        // An instance of a transistor-level cell, a device beside the instances, an unknown subcircuit.
        let with_own = write("fermata__x_1", "X1 A VGND VNB VPB VPWR n fermata__inv_1\nX2 n VGND VNB VPB VPWR Y sky130_fd_sc_hd__inv_1\n");
        assert_eq!(cell_area(&d, "fermata__x_1", &with_own, &d).unwrap(), None);
        let mixed = write("fermata__x_2", &format!("X1 A VGND VNB VPB VPWR Y sky130_fd_sc_hd__inv_1\n{mosfets}"));
        assert_eq!(cell_area(&d, "fermata__x_2", &mixed, &d).unwrap(), None);
        let unknown = write("fermata__x_3", "X1 A VGND VNB VPB VPWR Y nothere_1\n");
        assert_eq!(cell_area(&d, "fermata__x_3", &unknown, &d).unwrap(), None);

        // A kit cell the LEF lacks, a netlist without its subcircuit, a loop.
        let lacking = write("fermata__x_4", "X1 A VGND VNB VPB VPWR Y sky130_fd_sc_hd__nand2_1\n");
        assert!(cell_area(&d, "fermata__x_4", &lacking, &d).unwrap_err().contains("no MACRO sky130_fd_sc_hd__nand2_1"));
        let e = cell_area(&d, "fermata__x_5", &lacking, &d).unwrap_err();
        assert!(e.contains("no .subckt fermata__x_5") && e.contains("fermata__x_4.spice"), "{e}");
        let looped = write("fermata__x_6", "X1 A VGND VNB VPB VPWR Y fermata__x_6\n");
        assert!(cell_area(&d, "fermata__x_6", &looped, &d).unwrap_err().contains("nest"));
        std::fs::remove_dir_all(&d).unwrap();
    }
}
