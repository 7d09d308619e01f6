//! NLDM tables, interpolated as OpenSTA's Table2::findValue does (in f64 where OpenSTA uses float)

// `!(a < b)` also holds for NaN, which is meant.
#![allow(clippy::neg_cmp_op_on_partial_ord)]

/// `values[i][j]` at input slew `index_1[i]` and output load `index_2[j]`
#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

fn check_index(name: &str, index: &[f64]) -> Result<(), String> {
    if index.len() < 2 {
        return Err(format!("table: {name} has {} entries, at least 2 needed", index.len()));
    }
    for (i, &x) in index.iter().enumerate() {
        if !x.is_finite() {
            return Err(format!("table: {name} entry {i} is {x}"));
        }
    }
    for i in 1..index.len() {
        if !(index[i] > index[i - 1]) {
            return Err(format!(
                "table: {name} is not strictly increasing: entry {i} is {} after {}",
                index[i],
                index[i - 1]
            ));
        }
    }
    Ok(())
}

/// The interval OpenSTA's findAxisIndex picks, the first or last one outside the axis.
pub(crate) fn axis_interval(index: &[f64], x: f64) -> usize {
    let n = index.len();
    if x <= index[0] {
        0
    } else if x >= index[n - 1] {
        n - 2
    } else {
        index.partition_point(|&e| e <= x) - 1
    }
}

impl Table {
    /// Both indexes need at least 2 finite, strictly increasing entries, and `values` one finite
    /// entry for each pair.
    pub fn new(index_1: Vec<f64>, index_2: Vec<f64>, values: Vec<Vec<f64>>) -> Result<Table, String> {
        check_index("index_1", &index_1)?;
        check_index("index_2", &index_2)?;
        if values.len() != index_1.len() {
            return Err(format!(
                "table: values has {} rows, index_1 has {} entries",
                values.len(),
                index_1.len()
            ));
        }
        for (i, row) in values.iter().enumerate() {
            if row.len() != index_2.len() {
                return Err(format!(
                    "table: values row {i} has {} entries, index_2 has {}",
                    row.len(),
                    index_2.len()
                ));
            }
            for (j, &y) in row.iter().enumerate() {
                if !y.is_finite() {
                    return Err(format!("table: values[{i}][{j}] is {y}"));
                }
            }
        }
        Ok(Table { index_1, index_2, values })
    }

    /// Bilinear, and linear extrapolation from the edge interval outside the grid, as in OpenSTA.
    pub fn lookup(&self, x1: f64, x2: f64) -> f64 {
        let i = axis_interval(&self.index_1, x1);
        let j = axis_interval(&self.index_2, x2);
        let (x1l, x1u) = (self.index_1[i], self.index_1[i + 1]);
        let (x2l, x2u) = (self.index_2[j], self.index_2[j + 1]);
        let dx1 = (x1 - x1l) / (x1u - x1l);
        let dx2 = (x2 - x2l) / (x2u - x2l);
        let y00 = self.values[i][j];
        let y10 = self.values[i + 1][j];
        let y11 = self.values[i + 1][j + 1];
        let y01 = self.values[i][j + 1];
        (1.0 - dx1) * (1.0 - dx2) * y00
            + dx1 * (1.0 - dx2) * y10
            + dx1 * dx2 * y11
            + (1.0 - dx1) * dx2 * y01
    }

    /// A point outside the grid, edges excepted, is an error.
    pub fn lookup_checked(&self, x1: f64, x2: f64) -> Result<f64, String> {
        for (name, index, x) in [("index_1", &self.index_1, x1), ("index_2", &self.index_2, x2)] {
            let (lo, hi) = (index[0], index[index.len() - 1]);
            if !(x >= lo && x <= hi) {
                return Err(format!("table lookup: {x} is outside {name}, {lo} to {hi}"));
            }
        }
        Ok(self.lookup(x1, x2))
    }
}

/// A table on three axes, index_3 the load on a latch's other output. `values[i][j][k]`
#[derive(Debug, Clone, PartialEq)]
pub struct Table3 {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub index_3: Vec<f64>,
    pub values: Vec<Vec<Vec<f64>>>,
}

impl Table3 {
    pub fn new(index_1: Vec<f64>, index_2: Vec<f64>, index_3: Vec<f64>, values: Vec<Vec<Vec<f64>>>) -> Result<Table3, String> {
        check_index("index_3", &index_3)?;
        let mut planes = vec![];
        for k in 0..index_3.len() {
            let plane: Result<Vec<Vec<f64>>, String> = values
                .iter()
                .enumerate()
                .map(|(i, row)| row.iter().enumerate().map(|(j, v)| v.get(k).copied().ok_or_else(|| format!("table: values[{i}][{j}] has {} entries, index_3 has {}", v.len(), index_3.len()))).collect())
                .collect();
            planes.push(Table::new(index_1.clone(), index_2.clone(), plane?)?);
        }
        if values.iter().flatten().any(|v| v.len() != index_3.len()) {
            return Err(format!("table: a values entry does not have index_3's {} entries", index_3.len()));
        }
        Ok(Table3 { index_1, index_2, index_3, values })
    }

    /// The plane at index_3[k]
    pub fn plane(&self, k: usize) -> Table {
        Table { index_1: self.index_1.clone(), index_2: self.index_2.clone(), values: self.values.iter().map(|r| r.iter().map(|v| v[k]).collect()).collect() }
    }

    /// Trilinear inside the grid; a point outside it, edges excepted, is an error.
    pub fn lookup_checked(&self, x1: f64, x2: f64, x3: f64) -> Result<f64, String> {
        let (lo, hi) = (self.index_3[0], self.index_3[self.index_3.len() - 1]);
        if !(x3 >= lo && x3 <= hi) {
            return Err(format!("table lookup: {x3} is outside index_3, {lo} to {hi}"));
        }
        let k = axis_interval(&self.index_3, x3);
        let d = (x3 - self.index_3[k]) / (self.index_3[k + 1] - self.index_3[k]);
        let a = self.plane(k).lookup_checked(x1, x2)?;
        let b = self.plane(k + 1).lookup_checked(x1, x2)?;
        Ok((1.0 - d) * a + d * b)
    }
}

/// sqrt(a·b) of each neighbouring pair. An entry at or below 0 gives 0 or NaN, which
/// `geometric_midpoints_checked` refuses.
pub fn geometric_midpoints(index: &[f64]) -> Vec<f64> {
    index.windows(2).map(|w| (w[0] * w[1]).sqrt()).collect()
}

pub fn geometric_midpoints_checked(index: &[f64]) -> Result<Vec<f64>, String> {
    check_index("index", index)?;
    if !(index[0] > 0.0) {
        return Err(format!("geometric midpoints: first index entry {} is not > 0", index[0]));
    }
    Ok(geometric_midpoints(index))
}

#[cfg(test)]
mod tests {
    use super::*;

    // index_1 = 1, 2, 4; index_2 = 1, 3, 4;
    // values[i][j] = f(x, y) = 1 + 2x + 3y + 5xy + x^2 (not bilinear in x):
    //   x = 1: 4 + 8y  -> 12, 28, 36
    //   x = 2: 9 + 13y -> 22, 48, 61
    //   x = 4: 25 + 23y -> 48, 94, 117
    fn t3() -> Table {
        Table::new(
            vec![1.0, 2.0, 4.0],
            vec![1.0, 3.0, 4.0],
            vec![vec![12.0, 28.0, 36.0], vec![22.0, 48.0, 61.0], vec![48.0, 94.0, 117.0]],
        )
        .unwrap()
    }

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() < 1e-12
    }

    /// Planes at index_3 = 0, 10, 30: t3, t3 + 50 and 2 t3 + 7, so that every corner differs
    fn cube() -> Table3 {
        let t = t3();
        let values = t.values.iter().map(|r| r.iter().map(|&v| vec![v, v + 50.0, 2.0 * v + 7.0]).collect()).collect();
        Table3::new(t.index_1, t.index_2, vec![0.0, 10.0, 30.0], values).unwrap()
    }

    #[test]
    fn three_axes_off_the_grid_in_the_last_interval_of_each() {
        // (3, 3.5) is the centre of the last cell: (48 + 94 + 117 + 61) / 4 = 80 on the first plane,
        // 130 on the second, 167 on the third; x3 = 25 lies 0.75 of the way from 10 to 30
        let c = cube();
        assert!(close(c.lookup_checked(3.0, 3.5, 25.0).unwrap(), 0.25 * 130.0 + 0.75 * 167.0));
        assert!(close(c.lookup_checked(3.0, 3.5, 10.0).unwrap(), 130.0));
        // first interval of index_3, off the grid in index_1 and index_2 too: 28.375 and 78.375
        assert!(close(c.lookup_checked(1.25, 2.5, 4.0).unwrap(), 0.6 * 28.375 + 0.4 * 78.375));
        assert!(c.lookup_checked(3.0, 3.5, 30.5).unwrap_err().contains("index_3"));
        assert!(c.lookup_checked(3.0, 3.5, -0.5).unwrap_err().contains("index_3"));
        assert!(c.lookup_checked(4.5, 3.5, 5.0).unwrap_err().contains("index_1"));
        let mut ragged = c.values.clone();
        ragged[1][2].pop();
        assert!(Table3::new(c.index_1.clone(), c.index_2.clone(), c.index_3.clone(), ragged).unwrap_err().contains("index_3"));
        assert!(Table3::new(c.index_1.clone(), c.index_2.clone(), vec![0.0, 30.0, 10.0], c.values.clone()).is_err());
    }

    #[test]
    fn first_interval_both_axes() {
        // (1.25, 2.5): dx1 = 0.25, dx2 = 0.75; corners 12, 22, 48, 28
        // 0.75*0.25*12 + 0.25*0.25*22 + 0.25*0.75*48 + 0.75*0.75*28
        //   = 2.25 + 1.375 + 9 + 15.75 = 28.375  (f itself gives 28.1875)
        // swapped axes would give 25.375
        assert!(close(t3().lookup(1.25, 2.5), 28.375));
    }

    #[test]
    fn last_interval_both_axes() {
        // (3.5, 3.25): dx1 = 0.75, dx2 = 0.25; corners 48, 94, 117, 61
        // 0.25*0.75*48 + 0.75*0.75*94 + 0.75*0.25*117 + 0.25*0.25*61
        //   = 9 + 52.875 + 21.9375 + 3.8125 = 87.625
        assert!(close(t3().lookup(3.5, 3.25), 87.625));
    }

    #[test]
    fn last_interval_of_one_axis_first_of_the_other() {
        // (3.5, 1.5): dx1 = 0.75, dx2 = 0.25; corners 22, 48, 94, 48
        // 0.25*0.75*22 + 0.75*0.75*48 + 0.75*0.25*94 + 0.25*0.25*48
        //   = 4.125 + 27 + 17.625 + 3 = 51.75
        assert!(close(t3().lookup(3.5, 1.5), 51.75));
        // (1.25, 3.5): dx1 = 0.25, dx2 = 0.5; corners 28, 48, 61, 36
        // 0.75*0.5*28 + 0.25*0.5*48 + 0.25*0.5*61 + 0.75*0.5*36
        //   = 10.5 + 6 + 7.625 + 13.5 = 37.625
        assert!(close(t3().lookup(1.25, 3.5), 37.625));
    }

    #[test]
    fn grid_points_return_grid_values() {
        let t = t3();
        for (i, &x1) in t.index_1.iter().enumerate() {
            for (j, &x2) in t.index_2.iter().enumerate() {
                assert!(close(t.lookup(x1, x2), t.values[i][j]), "({x1}, {x2})");
                assert!(close(t.lookup_checked(x1, x2).unwrap(), t.values[i][j]));
            }
        }
    }

    #[test]
    fn extrapolation_and_checked_lookup() {
        let t = t3();
        // (5, 0): last interval of index_1, dx1 = 1.5; first of index_2, dx2 = -0.5;
        // corners 22, 48, 94, 48
        // (-0.5)(1.5)*22 + (1.5)(1.5)*48 + (1.5)(-0.5)*94 + (-0.5)(-0.5)*48
        //   = -16.5 + 108 - 70.5 + 12 = 33
        assert!(close(t.lookup(5.0, 0.0), 33.0));
        // (0, 0): first intervals, dx1 = -1, dx2 = -0.5; corners 12, 22, 48, 28
        // (2)(1.5)*12 + (-1)(1.5)*22 + (-1)(-0.5)*48 + (2)(-0.5)*28
        //   = 36 - 33 + 24 - 28 = -1
        assert!(close(t.lookup(0.0, 0.0), -1.0));
        let e = t.lookup_checked(5.0, 0.0).unwrap_err();
        assert!(e.contains("index_1"), "{e}");
        // just past each edge of each axis
        assert!(t.lookup_checked(4.0 + 1e-9, 3.0).is_err());
        assert!(t.lookup_checked(1.0 - 1e-9, 3.0).is_err());
        let e = t.lookup_checked(2.0, 4.0 + 1e-9).unwrap_err();
        assert!(e.contains("index_2"), "{e}");
        assert!(t.lookup_checked(2.0, 1.0 - 1e-9).is_err());
        assert!(t.lookup_checked(f64::NAN, 2.0).is_err());
    }

    #[test]
    fn garbled_tables_fail() {
        let rows = || vec![vec![1.0, 2.0], vec![3.0, 4.0]];
        assert!(Table::new(vec![1.0, 2.0], vec![1.0, 2.0], rows()).is_ok());
        let e = Table::new(vec![1.0, 1.0], vec![1.0, 2.0], rows()).unwrap_err();
        assert!(e.contains("index_1") && e.contains("strictly increasing"), "{e}");
        let e = Table::new(vec![1.0, 2.0], vec![2.0, 1.0], rows()).unwrap_err();
        assert!(e.contains("index_2") && e.contains("strictly increasing"), "{e}");
        let e = Table::new(vec![1.0], vec![1.0, 2.0], vec![vec![1.0, 2.0]]).unwrap_err();
        assert!(e.contains("index_1 has 1 entries"), "{e}");
        let e = Table::new(vec![1.0, 2.0], vec![1.0, 2.0], vec![vec![1.0, 2.0], vec![3.0]]).unwrap_err();
        assert!(e.contains("row 1 has 1 entries"), "{e}");
        let e = Table::new(vec![1.0, 2.0], vec![1.0, 2.0], vec![vec![1.0, 2.0]]).unwrap_err();
        assert!(e.contains("1 rows"), "{e}");
        let e = Table::new(vec![1.0, 2.0], vec![1.0, 2.0], vec![vec![1.0, 2.0], vec![f64::NAN, 4.0]]).unwrap_err();
        assert!(e.contains("values[1][0]"), "{e}");
        let e = Table::new(vec![1.0, f64::NAN], vec![1.0, 2.0], rows()).unwrap_err();
        assert!(e.contains("index_1 entry 1"), "{e}");
    }

    #[test]
    fn geometric_midpoints_hand_values() {
        // sqrt(1*4) = 2, sqrt(4*9) = 6
        let m = geometric_midpoints(&[1.0, 4.0, 9.0]);
        assert_eq!(m.len(), 2);
        assert!(close(m[0], 2.0) && close(m[1], 6.0));
        assert!(geometric_midpoints_checked(&[0.0, 4.0]).is_err());
        assert!(geometric_midpoints_checked(&[4.0, 1.0]).is_err());
        assert!(geometric_midpoints_checked(&[1.0]).is_err());
        assert!(close(geometric_midpoints_checked(&[0.01, 0.04]).unwrap()[0], 0.02));
    }
}
