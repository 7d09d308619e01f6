//! Grids as the table files of the XSPICE table2D and table3D code models

use super::grid::Grid;

/// Messages of table2D and table3D that mean a table did not load. table2D goes on after them with
/// its output never set, so a run whose log holds one of them must be taken as failed.
pub const LOAD_ERRORS: &[&str] = &[
    "cannot open file",
    "cannot get length of file",
    "Error reading data file",
    "Not enough numbers",
    "Too many numbers",
    "Not enough data in file",
    "exceeds table limits",
];

/// The first table load error in an ngspice log
pub fn load_error(log: &str) -> Option<&str> {
    log.lines().find(|line| LOAD_ERRORS.iter().any(|e| line.contains(e)))
}

fn row(values: &[f64]) -> String {
    values.iter().map(|v| format!("{v:e}")).collect::<Vec<_>>().join(" ")
}

impl Grid {
    /// The table file of a 2-axis grid (table2D) or a 3-axis grid (table3D). Values are written in
    /// their shortest form that reads back to the same double.
    pub fn to_xspice(&self, title: &str) -> Result<String, String> {
        if !(2..=3).contains(&self.axes.len()) {
            return Err(format!("xspice table: {} axes, 2 or 3 allowed", self.axes.len()));
        }
        let check = Grid::new(self.axes.clone(), self.values.clone())?;
        let mut out = String::new();
        for line in title.lines() {
            out.push_str(&format!("* {line}\n"));
        }
        for axis in &check.axes {
            out.push_str(&format!("{}\n", axis.len()));
        }
        for axis in &check.axes {
            out.push_str(&row(axis));
            out.push('\n');
        }
        let width = check.axes[0].len();
        for chunk in check.values.chunks(width) {
            out.push_str(&row(chunk));
            out.push('\n');
        }
        Ok(out)
    }

    /// Reads a table file as `to_xspice` writes it: comment lines start with '*' in the first
    /// column, blank lines are skipped and every other line must hold exactly its numbers. A third
    /// count line (a single integer) makes it a table3D file.
    pub fn from_xspice(text: &str) -> Result<Grid, String> {
        let mut lines = text
            .lines()
            .enumerate()
            .map(|(i, l)| (i + 1, l))
            .filter(|(_, l)| !l.starts_with('*') && !l.is_empty())
            .peekable();
        let mut counts = vec![count(lines.next(), "x")?, count(lines.next(), "y")?];
        let third_is_count = lines.peek().is_some_and(|(_, l)| {
            let mut tokens = l.split_whitespace();
            tokens.next().is_some_and(|t| t.parse::<usize>().is_ok()) && tokens.next().is_none()
        });
        if third_is_count {
            counts.push(count(lines.next(), "z")?);
        }

        let mut axes = vec![];
        for (name, &c) in ["x", "y", "z"].iter().zip(&counts) {
            axes.push(numbers(lines.next(), &format!("{name} axis"), c)?);
        }
        let rows: usize = counts[1..].iter().product();
        let mut values = Vec::with_capacity(rows * counts[0]);
        for r in 0..rows {
            values.extend(numbers(lines.next(), &format!("row {}", r + 1), counts[0])?);
        }
        if let Some((n, _)) = lines.next() {
            return Err(format!("xspice table: line {n}: more rows than the {rows} the counts give"));
        }
        Grid::new(axes, values)
    }
}

fn count(line: Option<(usize, &str)>, what: &str) -> Result<usize, String> {
    let (n, line) = line.ok_or_else(|| format!("xspice table: no {what} count line"))?;
    let c: usize = line.trim().parse().map_err(|_| format!("xspice table: line {n}: {what} count '{line}' is not a whole number"))?;
    if c < 2 {
        return Err(format!("xspice table: line {n}: {what} count {c}, at least 2 needed"));
    }
    Ok(c)
}

fn numbers(line: Option<(usize, &str)>, what: &str, expected: usize) -> Result<Vec<f64>, String> {
    let (n, line) = line.ok_or_else(|| format!("xspice table: file ends before the {what}"))?;
    let values = line
        .split_whitespace()
        .map(|t| t.parse::<f64>().ok().filter(|v| v.is_finite()))
        .collect::<Option<Vec<f64>>>()
        .ok_or_else(|| format!("xspice table: line {n}: {what} has a garbled number"))?;
    if values.len() != expected {
        return Err(format!("xspice table: line {n}: {what} has {} numbers, {expected} expected", values.len()));
    }
    Ok(values)
}

#[cfg(test)]
mod tests {
    use super::*;

    // Values that need all 17 digits, and a negative zero
    fn awkward(axes: Vec<Vec<f64>>) -> Grid {
        let n: usize = axes.iter().map(|a| a.len()).product();
        let values = (0..n).map(|i| if i == 1 { -0.0 } else { (i as f64 * 0.1 + 1.0 / 3.0) * 1.1e-15 }).collect();
        Grid::new(axes, values).unwrap()
    }

    fn two() -> Grid {
        awkward(vec![vec![-0.2, 0.1, 0.35, 1.0 / 3.0 + 1.0], vec![-0.2, 0.9, 2.0]])
    }

    fn three() -> Grid {
        awkward(vec![vec![-0.2, 0.7, 2.0], vec![0.0, 0.3, 0.6, 0.9], vec![-0.25, 2.05]])
    }

    fn same_bits(a: &Grid, b: &Grid) -> bool {
        let bits = |g: &Grid| (g.axes.iter().flatten().chain(&g.values).map(|v| v.to_bits()).collect::<Vec<_>>(), g.axes.iter().map(|a| a.len()).collect::<Vec<_>>());
        bits(a) == bits(b)
    }

    #[test]
    fn round_trip_is_bit_for_bit() {
        for g in [two(), three()] {
            let text = g.to_xspice("s0 A\ncurrent into Y").unwrap();
            assert!(text.starts_with("* s0 A\n* current into Y\n"));
            let back = Grid::from_xspice(&text).unwrap();
            assert!(same_bits(&g, &back), "{text}");
        }
    }

    #[test]
    fn layout_is_x_fastest_with_the_counts_first() {
        let g = Grid::new(vec![vec![0.0, 1.0, 2.0], vec![5.0, 6.0]], vec![1.0, 2.0, 3.0, 4.0, 5.0, 6.0]).unwrap();
        assert_eq!(g.to_xspice("t").unwrap(), "* t\n3\n2\n0e0 1e0 2e0\n5e0 6e0\n1e0 2e0 3e0\n4e0 5e0 6e0\n");
        let g3 = Grid::new(vec![vec![0.0, 1.0], vec![0.0, 1.0], vec![0.0, 1.0]], (1..=8).map(f64::from).collect()).unwrap();
        let text = g3.to_xspice("t").unwrap();
        assert_eq!(text.lines().skip(1).take(3).collect::<Vec<_>>(), ["2", "2", "2"]);
        assert_eq!(text.lines().nth(8), Some("3e0 4e0"));
    }

    #[test]
    fn one_axis_is_refused() {
        let g = Grid::new(vec![vec![0.0, 1.0]], vec![1.0, 2.0]).unwrap();
        assert!(g.to_xspice("t").is_err());
    }

    fn fails_at(text: &str, line: usize) {
        let e = Grid::from_xspice(text).unwrap_err();
        assert!(e.contains(&format!("line {line}:")), "{e}");
    }

    #[test]
    fn garbled_and_truncated_files_fail_with_the_line() {
        let text = two().to_xspice("t").unwrap();
        let lines: Vec<&str> = text.lines().collect();
        let with = |n: usize, new: &str| {
            let mut l = lines.clone();
            l[n - 1] = new;
            l.join("\n")
        };

        // a garbled number, a short row and a long row
        fails_at(&with(6, &lines[5].replacen('e', "x", 1)), 6);
        fails_at(&with(7, lines[6].rsplit_once(' ').unwrap().0), 7);
        fails_at(&with(8, &format!("{} 1e0", lines[7])), 8);
        fails_at(&with(3, "1e0 2e0 3e0 4e0"), 3);
        fails_at(&with(2, "x"), 2);
        fails_at(&with(4, "-2e-1 1e-1 3.5e-1 1e0 inf"), 4);
        fails_at(&with(4, "-2e-1 1e-1 NaN 1e0"), 4);
        fails_at(&format!("{text}1e0 2e0 3e0 4e0\n"), lines.len() + 1);

        // a missing row, and a file cut off inside a row
        let cut = lines[..lines.len() - 1].join("\n");
        assert!(Grid::from_xspice(&cut).unwrap_err().contains("ends before the row 3"));
        let partial = &text[..text.trim_end().rfind(' ').unwrap()];
        fails_at(partial, lines.len());
        assert!(Grid::from_xspice("").is_err());
        assert!(Grid::from_xspice("* only a title\n").is_err());

        // a decreasing axis reads but is no grid
        assert!(Grid::from_xspice(&with(5, "2e0 9e-1 -2e-1")).is_err());
    }

    #[test]
    fn three_axis_file_cut_off_fails() {
        let text = three().to_xspice("t").unwrap();
        let lines: Vec<&str> = text.lines().collect();
        assert!(Grid::from_xspice(&lines[..lines.len() - 2].join("\n")).is_err());
        let mut long = lines.clone();
        long.insert(9, lines[8]);
        fails_at(&long.join("\n"), lines.len() + 1);
    }

    #[test]
    fn load_errors_are_found_in_a_log() {
        assert_eq!(load_error("Circuit: t\ncannot open file s0/x.tbl\nNo. of Data Rows : 1"), Some("cannot open file s0/x.tbl"));
        assert_eq!(load_error("Not enough numbers in y row no. 3."), Some("Not enough numbers in y row no. 3."));
        assert_eq!(load_error("Circuit: t\nDoing analysis at TEMP = 27.000000"), None);
    }
}
