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
