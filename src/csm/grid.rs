//! A table over one to three node voltages, as the XSPICE table2D and table3D models read it

use serde::{Deserialize, Serialize};

/// `values` holds one entry a point with the first axis fastest: the entry at (i, j, k) is
/// `values[i + n0 * (j + n1 * k)]`, which is the order of an XSPICE table file's rows.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Grid {
    pub axes: Vec<Vec<f64>>,
    pub values: Vec<f64>,
}

impl Grid {
    /// Every axis needs at least 2 finite, strictly increasing entries, and `values` one finite
    /// entry a point.
    pub fn new(axes: Vec<Vec<f64>>, values: Vec<f64>) -> Result<Grid, String> {
        if axes.is_empty() || axes.len() > 3 {
            return Err(format!("grid: {} axes, 1 to 3 allowed", axes.len()));
        }
        for (a, axis) in axes.iter().enumerate() {
            if axis.len() < 2 {
                return Err(format!("grid: axis {a} has {} entries, at least 2 needed", axis.len()));
            }
            for (i, w) in axis.windows(2).enumerate() {
                if !(w[0].is_finite() && w[1].is_finite() && w[1] > w[0]) {
                    return Err(format!("grid: axis {a} is not finite and strictly increasing at entry {}", i + 1));
                }
            }
        }
        let n: usize = axes.iter().map(|a| a.len()).product();
        if values.len() != n {
            return Err(format!("grid: {} values for {n} points", values.len()));
        }
        if let Some(i) = values.iter().position(|v| !v.is_finite()) {
            return Err(format!("grid: value {i} is {}", values[i]));
        }
        Ok(Grid { axes, values })
    }
}

impl Grid {
    /// Multilinear interpolation, as table2D and table3D give their values. A point outside an axis
    /// takes the axis' end, as the model's clamped inputs do.
    pub fn value(&self, at: &[f64]) -> Result<f64, String> {
        if at.len() != self.axes.len() {
            return Err(format!("grid: {} coordinates for {} axes", at.len(), self.axes.len()));
        }
        if let Some(x) = at.iter().find(|x| !x.is_finite()) {
            return Err(format!("grid: coordinate {x} is not finite"));
        }
        let mut base = Vec::with_capacity(at.len());
        let mut frac = Vec::with_capacity(at.len());
        for (axis, &x) in self.axes.iter().zip(at) {
            let x = x.clamp(axis[0], axis[axis.len() - 1]);
            let i = crate::table::axis_interval(axis, x);
            base.push(i);
            frac.push((x - axis[i]) / (axis[i + 1] - axis[i]));
        }
        let mut sum = 0.0;
        for corner in 0..(1usize << at.len()) {
            let mut weight = 1.0;
            let mut index = 0;
            let mut stride = 1;
            for (a, axis) in self.axes.iter().enumerate() {
                let up = (corner >> a) & 1;
                weight *= if up == 1 { frac[a] } else { 1.0 - frac[a] };
                index += (base[a] + up) * stride;
                stride *= axis.len();
            }
            sum += weight * self.values[index];
        }
        Ok(sum)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    // Corners all differ, so a swapped axis or a wrong interval shows.
    fn plane() -> Grid {
        let axes = vec![vec![0.0, 1.0, 3.0], vec![0.0, 2.0, 5.0]];
        let mut values = vec![];
        for y in &axes[1] {
            for x in &axes[0] {
                values.push(1.0 + 2.0 * x + 7.0 * y + 0.5 * x * y);
            }
        }
        Grid::new(axes, values).unwrap()
    }

    #[test]
    fn lookup_off_the_grid_and_in_the_last_interval() {
        let g = plane();
        let f = |x: f64, y: f64| 1.0 + 2.0 * x + 7.0 * y + 0.5 * x * y;
        for (x, y) in [(0.4, 1.3), (2.2, 3.9), (0.7, 4.4), (2.9, 0.6)] {
            assert!((g.value(&[x, y]).unwrap() - f(x, y)).abs() < 1e-12, "{x} {y}");
        }
        assert!((g.value(&[9.0, -1.0]).unwrap() - f(3.0, 0.0)).abs() < 1e-12);
    }

    #[test]
    fn lookup_in_three_axes() {
        let axes = vec![vec![0.0, 1.0], vec![0.0, 1.0, 2.0], vec![-1.0, 1.0]];
        let f = |x: f64, y: f64, z: f64| 3.0 * x - y + 11.0 * z + x * y * z;
        let mut values = vec![];
        for z in &axes[2] {
            for y in &axes[1] {
                for x in &axes[0] {
                    values.push(f(*x, *y, *z));
                }
            }
        }
        let g = Grid::new(axes, values).unwrap();
        for (x, y, z) in [(0.3, 1.7, 0.2), (0.9, 0.1, -0.6)] {
            assert!((g.value(&[x, y, z]).unwrap() - f(x, y, z)).abs() < 1e-12);
        }
    }

    #[test]
    fn garbled_grids_fail() {
        assert!(Grid::new(vec![vec![0.0, 1.0]], vec![1.0]).is_err());
        assert!(Grid::new(vec![vec![1.0, 0.0]], vec![1.0, 2.0]).is_err());
        assert!(Grid::new(vec![vec![0.0, 1.0]], vec![1.0, f64::NAN]).is_err());
        assert!(plane().value(&[0.5]).is_err());
    }
}
