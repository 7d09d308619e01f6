//! The gate parameters of Kacprzak's RS flip-flop model and what the paper predicts from them.
//! G comes from the fixed point of a swept DC transfer or from a chain of current-source stage
//! tables, RC and tau from two points of the step response. Equations (4), (8a) and (8b) then give
//! the resolution rate, the region on the alpha-G plane and the oscillation frequency.

use crate::csm::grid::Grid;
use crate::table::axis_interval;
use serde::{Deserialize, Serialize};
use std::f64::consts::PI;

/// RC and dead time by the two-point first-order-plus-dead-time construction:
/// RC = 1.5 (t63 - t28), tau = t63 - RC. Fails on a non-finite time or t63 <= t28.
/// tau may come out at or below zero. It is returned as it is, never clamped.
pub fn fopdt(t28: f64, t63: f64) -> Result<(f64, f64), String> {
    if !(t28.is_finite() && t63.is_finite()) {
        return Err(format!("fopdt: t28 = {t28} s and t63 = {t63} s must both be finite"));
    }
    if t63 <= t28 {
        return Err(format!("fopdt: t63 = {t63} s is not later than t28 = {t28} s"));
    }
    let rc = 1.5 * (t63 - t28);
    Ok((rc, t63 - rc))
}

#[derive(Debug, Clone, Copy)]
enum Crossing {
    Between(usize, usize),
    At(usize),
}

#[derive(Debug, Clone, Copy)]
struct SignChange {
    crossing: Crossing,
    falling: bool,
}

/// Sign changes between successive nonzero samples. One zero sample between them is the crossing
/// itself, while two or more leave the crossing undecided, which is an error.
fn sign_changes(samples: &[f64]) -> Result<Vec<SignChange>, String> {
    let mut changes = vec![];
    let mut last: Option<usize> = None;
    for (i, &x) in samples.iter().enumerate() {
        if x == 0.0 {
            continue;
        }
        if let Some(p) = last {
            if (samples[p] > 0.0) != (x > 0.0) {
                let crossing = match i - p - 1 {
                    0 => Crossing::Between(p, i),
                    1 => Crossing::At(p + 1),
                    zeros => return Err(format!("is zero at {zeros} samples in a row ({} to {})", p + 1, i - 1)),
                };
                changes.push(SignChange { crossing, falling: samples[p] > 0.0 });
            }
        }
        last = Some(i);
    }
    Ok(changes)
}

fn quadratic_slope(x: &[f64], y: &[f64], at: f64) -> f64 {
    y[0] * ((at - x[1]) + (at - x[2])) / ((x[0] - x[1]) * (x[0] - x[2]))
        + y[1] * ((at - x[0]) + (at - x[2])) / ((x[1] - x[0]) * (x[1] - x[2]))
        + y[2] * ((at - x[0]) + (at - x[1])) / ((x[2] - x[0]) * (x[2] - x[1]))
}

/// Halves [low, high] until `narrow` holds, keeping the half whose low end has `below` true, and
/// returns the midpoint; more than `limit` halvings fail.
fn bisect(mut low: f64, mut high: f64, limit: usize, narrow: impl Fn(f64, f64) -> bool, mut below: impl FnMut(f64) -> Result<bool, String>) -> Result<f64, String> {
    for _ in 0..limit {
        if narrow(low, high) {
            return Ok(0.5 * (low + high));
        }
        let mid = 0.5 * (low + high);
        if below(mid)? {
            low = mid;
        } else {
            high = mid;
        }
    }
    if narrow(low, high) {
        return Ok(0.5 * (low + high));
    }
    Err(format!("the bracket [{low:e}, {high:e}] is still open after {limit} halvings"))
}

/// The fixed point V_m = F(V_m) of a swept DC transfer and G = -dF/dV there.
/// `v` strictly increasing (not necessarily uniform), `f` the same length, all finite, at least 3 points.
/// F(v) - v must change sign exactly once over the sweep, from positive to negative (an inverting
/// gate). No change, more than one, or a rise through zero is an error. V_m by linear interpolation
/// of F(v) - v in that interval, or the sample itself where F(v) - v is exactly zero there.
/// G as minus the derivative at V_m of the quadratic through the three sweep points nearest V_m
/// (the bracketing pair and the nearer outside neighbour, the three end points at the sweep's ends).
pub fn fixed_point_gain(v: &[f64], f: &[f64]) -> Result<(f64, f64), String> {
    let n = v.len();
    if f.len() != n {
        return Err(format!("fixed point: {n} sweep voltages against {} transfer values", f.len()));
    }
    if n < 3 {
        return Err(format!("fixed point: {n} sweep points, at least 3 needed"));
    }
    if let Some(i) = v.iter().position(|x| !x.is_finite()) {
        return Err(format!("fixed point: sweep voltage {i} is {}", v[i]));
    }
    if let Some(i) = f.iter().position(|x| !x.is_finite()) {
        return Err(format!("fixed point: transfer value {i} is {}", f[i]));
    }
    if let Some(i) = v.windows(2).position(|w| w[1] <= w[0]) {
        return Err(format!("fixed point: sweep voltage {} = {} V does not exceed {} V", i + 1, v[i + 1], v[i]));
    }

    let excess: Vec<f64> = v.iter().zip(f).map(|(v, f)| f - v).collect();
    let changes = sign_changes(&excess).map_err(|e| format!("fixed point: F(v) - v {e}"))?;
    let change = match changes.as_slice() {
        [one] if one.falling => *one,
        [_] => return Err("fixed point: F(v) - v rises through zero, not an inverting transfer".into()),
        [] => return Err("fixed point: F(v) - v does not change sign over the sweep".into()),
        many => return Err(format!("fixed point: F(v) - v changes sign {} times over the sweep", many.len())),
    };

    let (vm, first) = match change.crossing {
        Crossing::Between(lo, hi) => {
            let vm = v[lo] + excess[lo] * (v[hi] - v[lo]) / (excess[lo] - excess[hi]);
            let first = if lo == 0 {
                0
            } else if hi == n - 1 {
                n - 3
            } else if vm - v[lo - 1] <= v[hi + 1] - vm {
                lo - 1
            } else {
                lo
            };
            (vm, first)
        }
        Crossing::At(k) => (v[k], k - 1),
    };
    let slope = quadratic_slope(&v[first..first + 3], &f[first..first + 3], vm);
    Ok((vm, -slope))
}

/// One stage of a current-source model at input voltage v_in: the output voltage where the static
/// output current I(v_in, v_out) of the 2-axis grid (axis 0 input, axis 1 output) is zero, and the
/// stage's gain (dI/dV_in)/(dI/dV_out) there. Both partials are those of the grid's multilinear
/// interpolation within the cell that holds the point. On an output grid line the cell below it is
/// taken, and on an input grid line the cell above it, as the grid's own lookup does.
/// Along the output axis at v_in, I must change sign exactly once between consecutive axis points.
/// The zero is bisected within that interval to 1e-12 V in at most 200 steps. No sign change or
/// more than one, or v_in outside the input axis, is an error. The gain is positive for an
/// inverting stage (both partials of one sign), and a zero dI/dV_out is an error.
pub fn stage_gain(grid: &Grid, v_in: f64) -> Result<(f64, f64), String> {
    if grid.axes.len() != 2 {
        return Err(format!("stage: {} axes, a stage table has 2 (input, output)", grid.axes.len()));
    }
    let inputs = &grid.axes[0];
    let outputs = &grid.axes[1];
    if grid.values.len() != inputs.len() * outputs.len() {
        return Err(format!("stage: {} values for {} points", grid.values.len(), inputs.len() * outputs.len()));
    }
    if !(v_in.is_finite() && v_in >= inputs[0] && v_in <= inputs[inputs.len() - 1]) {
        return Err(format!(
            "stage: input {v_in} V outside the input axis {} to {} V",
            inputs[0],
            inputs[inputs.len() - 1]
        ));
    }

    // Zero of the output current
    let current = |v_out: f64| grid.value(&[v_in, v_out]);
    let samples = outputs.iter().map(|&w| current(w)).collect::<Result<Vec<f64>, String>>()?;
    let changes = sign_changes(&samples).map_err(|e| format!("stage at input {v_in} V: the output current {e}"))?;
    let crossing = match changes.as_slice() {
        [one] => one.crossing,
        [] => return Err(format!("stage at input {v_in} V: the output current never changes sign along the output axis")),
        many => {
            return Err(format!(
                "stage at input {v_in} V: the output current changes sign {} times along the output axis",
                many.len()
            ))
        }
    };
    let v_out = match crossing {
        Crossing::At(j) => outputs[j],
        Crossing::Between(lo, hi) => {
            let positive_below = samples[lo] > 0.0;
            let below = |m: f64| current(m).map(|i| if positive_below { i >= 0.0 } else { i <= 0.0 });
            bisect(outputs[lo], outputs[hi], 200, |a, b| b - a <= 1e-12, below).map_err(|e| format!("stage at input {v_in} V: the output current's zero: {e}"))?
        }
    };

    // Partials within the cell
    let i = axis_interval(inputs, v_in);
    let mut j = axis_interval(outputs, v_out);
    if j > 0 && v_out == outputs[j] {
        j -= 1;
    }
    let n0 = inputs.len();
    let at = |a: usize, b: usize| grid.values[a + n0 * b];
    let (x0, x1) = (inputs[i], inputs[i + 1]);
    let (y0, y1) = (outputs[j], outputs[j + 1]);
    let s = (v_in - x0) / (x1 - x0);
    let t = (v_out - y0) / (y1 - y0);
    let d_in = ((1.0 - t) * (at(i + 1, j) - at(i, j)) + t * (at(i + 1, j + 1) - at(i, j + 1))) / (x1 - x0);
    let d_out = ((1.0 - s) * (at(i, j + 1) - at(i, j)) + s * (at(i + 1, j + 1) - at(i + 1, j))) / (y1 - y0);
    if d_out == 0.0 {
        return Err(format!("stage at input {v_in} V: dI/dV_out is zero at output {v_out} V"));
    }
    Ok((v_out, d_in / d_out))
}

/// One stage's (v_in, v_out, gain)
pub type StagePoint = (f64, f64, f64);

/// Along a chain of stage tables: stage k's output is stage k+1's input. Returns the product of the
/// stage gains and each stage's (v_in, v_out, gain).
pub fn chain_gain(stages: &[&Grid], v_in: f64) -> Result<(f64, Vec<StagePoint>), String> {
    if stages.is_empty() {
        return Err("chain: no stages".into());
    }
    let mut product = 1.0;
    let mut points = Vec::with_capacity(stages.len());
    let mut input = v_in;
    for (k, stage) in stages.iter().enumerate() {
        let (output, gain) = stage_gain(stage, input).map_err(|e| format!("chain stage {k}: {e}"))?;
        points.push((input, output, gain));
        product *= gain;
        input = output;
    }
    Ok((product, points))
}

/// The chain's own fixed point: the input v in [low, high] at which the chain gives v back, by
/// bisection on out(v) - v, which must fall from positive to negative across the bracket; and the
/// chain's gain there. Returns (v, product, each stage's point).
pub fn chain_fixed_point(stages: &[&Grid], low: f64, high: f64) -> Result<(f64, f64, Vec<StagePoint>), String> {
    if !(low.is_finite() && high.is_finite() && low < high) {
        return Err(format!("chain fixed point: [{low}, {high}] V is not a bracket"));
    }
    let excess = |v: f64| -> Result<f64, String> {
        let (_, points) = chain_gain(stages, v)?;
        Ok(points.last().unwrap().1 - v)
    };
    let (ea, eb) = (excess(low)?, excess(high)?);
    if !(ea > 0.0 && eb < 0.0) {
        return Err(format!("chain fixed point: the output less the input is {ea:e} V at {low} V and {eb:e} V at {high} V, no fall through zero"));
    }
    let v = bisect(low, high, 200, |a, b| b - a < 1e-12, |m| Ok(excess(m)? > 0.0)).map_err(|e| format!("chain fixed point: {e}"))?;
    let (g, points) = chain_gain(stages, v)?;
    Ok((v, g, points))
}

/// (8a): 2*omega*tau in (pi, 2*pi) for alpha = RC/tau > 0, by bisection on the bracket (pi, 2pi)
/// (alpha(x) = -(2/(1+cos x)) sin(x)/x, which falls from +inf to 0 across the bracket). Fails on a
/// non-finite or non-positive alpha. Stops when the bracket is below 1e-13 rad, and fails if 200
/// halvings do not get it there.
pub fn two_omega_tau(alpha: f64) -> Result<f64, String> {
    if !(alpha.is_finite() && alpha > 0.0) {
        return Err(format!("(8a): alpha = {alpha}, a finite positive RC/tau needed"));
    }

    // With 1 + cos x = 2 cos²(x/2), (8a) reads -2 tan(x/2)/x, which keeps its precision near pi.
    let alpha_at = |x: f64| -2.0 * (x / 2.0).tan() / x;
    bisect(PI, 2.0 * PI, 200, |a, b| b - a < 1e-13, |m| Ok(alpha_at(m) > alpha)).map_err(|e| format!("(8a): alpha = {alpha}: {e}"))
}

/// (8b): G_c = sqrt(2/(1 + cos x)) at x = 2 omega tau
pub fn critical_gain(x: f64) -> f64 {
    (2.0 / (1.0 + x.cos())).sqrt()
}

/// f = x/(4 pi tau)
pub fn frequency(x: f64, tau: f64) -> f64 {
    x / (4.0 * PI * tau)
}

/// (4): the positive real root Omega of RC*Omega + 1 = G*exp(-Omega*tau) (1/s), unique for G > 1.
/// Ok(None) for G <= 1 (no positive root). Errors: non-finite input, RC <= 0, tau < 0.
/// tau = 0 gives (G-1)/RC. Bisection on [0, (G-1)/RC], where the left side exceeds the right at the
/// top end, to a relative bracket width of 1e-13 within 300 halvings. A bracket whose ends do not
/// differ in sign is an error, and an endpoint is never returned as the root.
pub fn resolution_rate(g: f64, rc: f64, tau: f64) -> Result<Option<f64>, String> {
    if !(g.is_finite() && rc.is_finite() && tau.is_finite()) {
        return Err(format!("resolution rate: G = {g}, RC = {rc} s, tau = {tau} s must all be finite"));
    }
    if rc <= 0.0 {
        return Err(format!("resolution rate: RC = {rc} s, a positive time constant needed"));
    }
    if tau < 0.0 {
        return Err(format!("resolution rate: tau = {tau} s is negative"));
    }
    if g <= 1.0 {
        return Ok(None);
    }
    let top = (g - 1.0) / rc;
    if tau == 0.0 {
        return Ok(Some(top));
    }
    if !top.is_finite() {
        return Err(format!("resolution rate: (G-1)/RC = {top} 1/s with G = {g}, RC = {rc} s"));
    }

    // RC Omega + 1 - G exp(-Omega tau), through expm1 so that the top end keeps its sign for small Omega tau
    let excess = |omega: f64| (rc * omega - (g - 1.0)) - g * (-omega * tau).exp_m1();
    let (at_low, at_high) = (excess(0.0), excess(top));
    if !(at_low < 0.0 && at_high > 0.0) {
        return Err(format!(
            "resolution rate: RC Omega + 1 - G exp(-Omega tau) is {at_low} at 0 and {at_high} at (G-1)/RC, no sign change to bisect"
        ));
    }
    let omega = bisect(0.0, top, 300, |a, b| b - a <= 1e-13 * b, |m| Ok(excess(m) < 0.0)).map_err(|e| format!("resolution rate: G = {g}, RC = {rc} s, tau = {tau} s: {e}"))?;
    Ok(Some(omega))
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
pub enum Region {
    I,
    II,
    III,
}

/// Everything predicted from (G, RC, tau). alpha, 2wt, G_c and f exist only for tau > 0.
/// `region` is I for G <= 1 whatever tau is, II for 1 < G <= G_c and III for G > G_c with tau > 0,
/// and None for G > 1 with tau <= 0 (alpha undefined). `rate` from resolution_rate, None for G <= 1
/// and for tau < 0. `notes` say in plain words why a figure is absent.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Prediction {
    pub alpha: Option<f64>,
    pub two_omega_tau: Option<f64>,
    pub critical_gain: Option<f64>,
    pub frequency: Option<f64>,
    pub region: Option<Region>,
    pub rate: Option<f64>,
    pub notes: Vec<String>,
}

/// Fails on a non-finite input or RC <= 0.
pub fn predict(g: f64, rc: f64, tau: f64) -> Result<Prediction, String> {
    if !(g.is_finite() && rc.is_finite() && tau.is_finite()) {
        return Err(format!("prediction: G = {g}, RC = {rc} s, tau = {tau} s must all be finite"));
    }
    if rc <= 0.0 {
        return Err(format!("prediction: RC = {rc} s, a positive time constant needed"));
    }
    let mut p = Prediction {
        alpha: None,
        two_omega_tau: None,
        critical_gain: None,
        frequency: None,
        region: None,
        rate: None,
        notes: vec![],
    };

    // Oscillation from (8a) and (8b)
    if tau > 0.0 {
        let alpha = rc / tau;
        let x = two_omega_tau(alpha).map_err(|e| format!("prediction: {e}"))?;
        p.alpha = Some(alpha);
        p.two_omega_tau = Some(x);
        p.critical_gain = Some(critical_gain(x));
        p.frequency = Some(frequency(x, tau));
    } else {
        p.notes.push("tau <= 0: alpha undefined, no frequency".into());
    }

    // Region on the alpha-G plane
    p.region = if g <= 1.0 {
        Some(Region::I)
    } else {
        match p.critical_gain {
            Some(gc) if g > gc => Some(Region::III),
            Some(_) => Some(Region::II),
            None => {
                p.notes.push("tau <= 0 with G > 1: no region, G_c needs alpha".into());
                None
            }
        }
    };

    // Resolution rate from (4)
    if g <= 1.0 {
        p.notes.push("G <= 1: no positive root of (4)".into());
    } else if tau < 0.0 {
        p.notes.push("tau < 0: (4) is not solved for a negative delay, no rate".into());
    } else {
        p.rate = resolution_rate(g, rc, tau).map_err(|e| format!("prediction: {e}"))?;
    }
    Ok(p)
}

/// The least resolution rate over corners: (corner, rate). Corners with no rate are skipped, never
/// taken as the least, and None comes back when no corner has one. A rate that is not finite and
/// positive leaves the least undecided, which fails.
pub fn least_rate(rates: &[(String, Option<f64>)]) -> Result<Option<(String, f64)>, String> {
    let mut least: Option<(String, f64)> = None;
    for (corner, rate) in rates {
        let Some(rate) = *rate else { continue };
        if !(rate.is_finite() && rate > 0.0) {
            return Err(format!("least resolution rate: the rate at {corner} is {rate}"));
        }
        let lower = match &least {
            Some((_, l)) => rate < *l,
            None => true,
        };
        if lower {
            least = Some((corner.clone(), rate));
        }
    }
    Ok(least)
}

/// The paper's two examples as "name = value" lines for signoff's bench. The second example's
/// 2wt is printed to be compared with the paper's 4.30 rad, which does not follow from (8a).
pub fn paper_rows() -> Result<String, String> {
    let mut out = String::new();

    // CA3600E flip-flop, RC = 42 ns, tau = 131 ns
    let (alpha, tau) = (0.321, 131e-9);
    let x = two_omega_tau(alpha)?;
    out.push_str(&format!("paper1_alpha = {alpha:.6}\n"));
    out.push_str(&format!("paper1_two_omega_tau = {x:.6}\n"));
    out.push_str(&format!("paper1_critical_gain = {:.6}\n", critical_gain(x)));
    out.push_str(&format!("paper1_frequency_mhz = {:.6}\n", frequency(x, tau) / 1e6));

    // MC14001B flip-flop, RC = 40 ns, tau = 65 ns
    let (alpha, tau) = (0.615, 65e-9);
    let x = two_omega_tau(alpha)?;
    out.push_str(&format!("paper2_alpha = {alpha:.6}\n"));
    out.push_str(&format!("paper2_two_omega_tau = {x:.6}\n"));
    out.push_str(&format!("paper2_frequency_mhz = {:.6}\n", frequency(x, tau) / 1e6));
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn close(a: f64, b: f64, relative: f64) -> bool {
        (a - b).abs() <= relative * b.abs()
    }

    #[test]
    fn paper_first_example() {
        let x = two_omega_tau(0.321).unwrap();
        assert!((x - 4.95).abs() < 0.01 && (x - 4.942).abs() < 0.002, "2wt = {x}");
        let gc = critical_gain(x);
        assert!((gc - 1.27).abs() < 0.01, "G_c = {gc}");
        let f = frequency(x, 131e-9);
        assert!((f - 3.0e6).abs() < 0.05e6, "f = {f}");
    }

    #[test]
    fn paper_second_example_printed_against_its_reading() {
        let x = two_omega_tau(0.615).unwrap();
        eprintln!("alpha 0.615: 2wt = {x:.4} rad against the paper's 4.30, f = {:.4} MHz against 5.26", frequency(x, 65e-9) / 1e6);
        assert!(x > PI && x < 2.0 * PI, "2wt = {x}");
    }

    #[test]
    fn frequency_between_quarter_and_half_of_one_over_tau() {
        let tau = 1e-10;
        let mut previous = 2.0 * PI;
        for alpha in [1e-3, 1e-2, 0.1, 0.321, 1.0, 10.0, 100.0, 1e3] {
            let x = two_omega_tau(alpha).unwrap();
            let f = frequency(x, tau);
            assert!(f > 1.0 / (4.0 * tau) && f < 1.0 / (2.0 * tau), "alpha {alpha}: f = {f}");
            assert!(x < previous, "alpha {alpha}: 2wt = {x} not below {previous}");
            previous = x;
        }
        let f = frequency(two_omega_tau(1e-6).unwrap(), tau);
        assert!(close(f, 1.0 / (2.0 * tau), 1e-4), "alpha 1e-6: f = {f}");
    }

    #[test]
    fn two_omega_tau_refuses_a_bad_alpha() {
        for alpha in [0.0, -0.5, f64::NAN, f64::INFINITY] {
            assert!(two_omega_tau(alpha).is_err(), "alpha {alpha}");
        }
    }

    #[test]
    fn resolution_rate_hand_values() {
        let rate = resolution_rate(3.5, 2e-11, 0.0).expect("resolution rate at tau = 0");
        assert!(close(rate.unwrap(), 2.5 / 2e-11, 1e-12), "resolution rate at tau = 0: {rate:?}");

        let e = std::f64::consts::E;
        let rate = resolution_rate(2.0 * e, 1.0, 1.0).expect("resolution rate at G = 2e");
        assert!((rate.unwrap() - 1.0).abs() < 1e-10, "resolution rate at G = 2e: {rate:?}");

        let g = 1.0 + 1e-9;
        let rate = resolution_rate(g, 1.0, 1.0).expect("resolution rate just above G = 1").unwrap();
        let linear = (g - 1.0) / (1.0 + g);
        assert!(rate > 0.0 && close(rate, linear, 1e-6), "resolution rate just above G = 1: {rate} against {linear}");

        assert_eq!(resolution_rate(1.0, 1.0, 1.0), Ok(None), "resolution rate at G = 1");
        assert_eq!(resolution_rate(1.0 - 1e-9, 1.0, 1.0), Ok(None), "resolution rate just below G = 1");
    }

    #[test]
    fn resolution_rate_refuses_bad_inputs() {
        for (g, rc, tau) in [(2.0, 0.0, 1.0), (2.0, -1.0, 1.0), (2.0, 1.0, -1e-15), (f64::NAN, 1.0, 1.0), (2.0, 1.0, f64::NAN)] {
            assert!(resolution_rate(g, rc, tau).is_err(), "resolution rate at G = {g}, RC = {rc}, tau = {tau}");
        }
    }

    #[test]
    fn fopdt_on_a_first_order_lag() {
        let (rc, dead) = (40e-12, 7e-12);
        let t28 = dead + rc * (1.0 / (1.0 - 0.283_f64)).ln();
        let t63 = dead + rc * (1.0 / (1.0 - 0.632_f64)).ln();
        let (fit_rc, fit_tau) = fopdt(t28, t63).unwrap();
        assert!(close(fit_rc, rc, 0.01) && close(fit_tau, dead, 0.01), "RC = {fit_rc}, tau = {fit_tau}");

        let (late_rc, late_tau) = fopdt(2e-12, 20e-12).unwrap();
        assert!(close(late_rc, 27e-12, 1e-12) && close(late_tau, -7e-12, 1e-9), "RC = {late_rc}, tau = {late_tau}");
        assert!(fopdt(20e-12, 20e-12).is_err() && fopdt(20e-12, 19e-12).is_err());
        assert!(fopdt(f64::NAN, 20e-12).is_err() && fopdt(2e-12, f64::INFINITY).is_err());
    }

    fn sweep(step: f64, transfer: impl Fn(f64) -> f64) -> (Vec<f64>, Vec<f64>) {
        let n = (1.8 / step).round() as usize;
        let v: Vec<f64> = (0..=n).map(|i| i as f64 * step).collect();
        let f = v.iter().map(|&x| transfer(x)).collect();
        (v, f)
    }

    #[test]
    fn fixed_point_of_a_linear_amplifier() {
        let (v, f) = sweep(0.01, |x| 0.9 - 5.0 * (x - 0.8));
        let (vm, g) = fixed_point_gain(&v, &f).unwrap();
        assert!((vm - 4.9 / 6.0).abs() < 1e-12, "V_m = {vm}");
        assert!((g - 5.0).abs() < 1e-9, "G = {g}");
    }

    #[test]
    fn fixed_point_of_a_tanh_transfer() {
        let transfer = |x: f64| 0.9 - 0.9 * (8.0 * (x - 0.8)).tanh();
        let (mut low, mut high) = (0.0, 1.8);
        for _ in 0..100 {
            let mid = 0.5 * (low + high);
            if transfer(mid) > mid {
                low = mid;
            } else {
                high = mid;
            }
        }
        let exact = 0.5 * (low + high);
        let slope = 7.2 / (8.0 * (exact - 0.8)).cosh().powi(2);

        let (v, f) = sweep(0.001, transfer);
        let (vm, g) = fixed_point_gain(&v, &f).unwrap();
        assert!((vm - exact).abs() < 1e-5, "V_m = {vm} against {exact}");
        assert!(close(g, slope, 1e-3), "G = {g} against {slope}");
    }

    #[test]
    fn garbled_sweeps_fail() {
        let v = [0.0, 0.5, 1.0, 1.5, 2.0];
        let rising = [0.1, 0.6, 1.1, 1.6, 2.1];
        let twice = [1.0, 0.0, 1.5, 1.0, 1.5];
        let upward = [2.0, 0.0, 0.0, 2.0, 2.5];
        assert!(fixed_point_gain(&v, &rising).unwrap_err().contains("does not change sign"));
        assert!(fixed_point_gain(&v, &twice).unwrap_err().contains("3 times"));
        assert!(fixed_point_gain(&v, &upward).unwrap_err().contains("2 times"));
        assert!(fixed_point_gain(&[0.0, 1.0, 2.0], &[-0.5, 1.5, 2.5]).unwrap_err().contains("rises"));
        assert!(fixed_point_gain(&v, &[1.0, 0.9, f64::NAN, 0.5, 0.2]).is_err());
        assert!(fixed_point_gain(&v, &[1.0, 0.9, 0.5, 0.2]).is_err());
        assert!(fixed_point_gain(&[0.0, 0.5, 0.5, 1.5, 2.0], &[1.0, 0.9, 0.8, 0.5, 0.2]).is_err());
        assert!(fixed_point_gain(&[0.0, 1.0], &[1.0, 0.0]).is_err());
    }

    // Uneven cells, and a check that no two grid values are equal, so a swapped corner shows.
    fn linear_stage(gm: f64, go: f64, a: f64, b: f64) -> Grid {
        let inputs = vec![0.0, 0.35, 0.66, 0.74, 1.15, 1.8];
        let outputs = vec![0.0, 0.27, 0.58, 0.97, 1.42, 1.8];
        let mut values = vec![];
        for y in &outputs {
            for x in &inputs {
                values.push(-gm * (x - a) - go * (y - b));
            }
        }
        let mut sorted = values.clone();
        sorted.sort_by(|p, q| p.total_cmp(q));
        assert!(sorted.windows(2).all(|w| w[1] - w[0] > 1e-12), "two grid values are equal");
        Grid::new(vec![inputs, outputs], values).unwrap()
    }

    #[test]
    fn stage_gain_of_a_linear_stage() {
        let stage = linear_stage(2e-4, 1e-5, 0.7, 0.9);
        let (v_out, gain) = stage_gain(&stage, 0.713).unwrap();
        assert!((v_out - (0.9 - 20.0 * 0.013)).abs() < 1e-11, "v_out = {v_out}");
        assert!(close(gain, 20.0, 1e-9), "gain = {gain}");
    }

    #[test]
    fn stage_gain_on_an_output_grid_line_takes_the_cell_below() {
        let values = vec![2.0, 1.0, 0.0, -1.0, -6.0, -10.0];
        let stage = Grid::new(vec![vec![0.0, 1.0], vec![0.0, 1.0, 3.0]], values).unwrap();
        assert_eq!(stage_gain(&stage, 0.0), Ok((1.0, 0.5)));
    }

    #[test]
    fn chain_of_two_linear_stages() {
        let first = linear_stage(2e-4, 1e-5, 0.7, 0.9);
        let second = linear_stage(4e-5, 1e-5, 0.6, 0.9);
        let (product, points) = chain_gain(&[&first, &second], 0.713).unwrap();
        assert!(close(product, 80.0, 1e-9), "product = {product}");
        let hand = [(0.713, 0.64, 20.0), (0.64, 0.74, 4.0)];
        for ((v_in, v_out, gain), (h_in, h_out, h_gain)) in points.iter().zip(hand) {
            assert!((v_in - h_in).abs() < 1e-11 && (v_out - h_out).abs() < 1e-11 && close(*gain, h_gain, 1e-9), "{points:?}");
        }
        assert_eq!(points.len(), 2);

        assert!(chain_gain(&[&first, &second], 1.9).is_err());
        assert!(chain_gain(&[&first, &second], -0.01).is_err());
        assert!(chain_gain(&[], 0.713).is_err());
    }

    #[test]
    fn stage_tables_without_one_zero_fail() {
        let never = linear_stage(2e-4, 1e-5, 0.7, 5.0);
        assert!(stage_gain(&never, 0.713).unwrap_err().contains("never changes sign"));

        let twice = Grid::new(vec![vec![0.0, 1.0], vec![0.0, 1.0, 2.0]], vec![1.0, 1.0, -1.0, -1.0, 1.0, 1.0]).unwrap();
        assert!(stage_gain(&twice, 0.5).unwrap_err().contains("2 times"));

        let flat = Grid::new(vec![vec![0.0, 1.0], vec![0.0, 1.0, 2.0, 3.0]], vec![1.0, 1.0, 0.0, 0.0, 0.0, 0.0, -1.0, -1.0]).unwrap();
        assert!(stage_gain(&flat, 0.5).is_err());

        let one_axis = Grid::new(vec![vec![0.0, 1.0]], vec![1.0, -1.0]).unwrap();
        assert!(stage_gain(&one_axis, 0.5).is_err());
    }

    #[test]
    fn least_rate_skips_missing_corners() {
        let rates = |list: &[(&str, Option<f64>)]| list.iter().map(|(c, r)| (c.to_string(), *r)).collect::<Vec<_>>();
        let slow = ("ss", Some(1e9));
        let fast = ("ff", Some(3e10));
        assert_eq!(least_rate(&rates(&[slow, fast])), Ok(Some(("ss".into(), 1e9))));
        assert_eq!(least_rate(&rates(&[fast, slow])), Ok(Some(("ss".into(), 1e9))));
        assert_eq!(least_rate(&rates(&[("tt", None), fast, slow])), Ok(Some(("ss".into(), 1e9))));
        assert_eq!(least_rate(&rates(&[fast, slow, ("tt", None)])), Ok(Some(("ss".into(), 1e9))));
        assert_eq!(least_rate(&rates(&[("tt", None), ("ss", None)])), Ok(None));
        assert_eq!(least_rate(&[]), Ok(None));
        assert!(least_rate(&rates(&[fast, ("tt", Some(f64::NAN)), slow])).unwrap_err().contains("tt"));
        assert!(least_rate(&rates(&[fast, ("tt", Some(-1e9))])).is_err());
    }

    #[test]
    fn regions_on_the_alpha_g_plane() {
        let (rc, tau) = (1e-10, 1e-10);
        let gc = critical_gain(two_omega_tau(1.0).unwrap());
        for (g, region) in [(0.99, Region::I), (1.0, Region::I), (1.0 + 1e-6, Region::II), (0.999 * gc, Region::II), (1.001 * gc, Region::III)] {
            let p = predict(g, rc, tau).unwrap();
            assert_eq!(p.region, Some(region), "G = {g}, G_c = {gc}");
            assert_eq!(p.critical_gain, Some(gc));
        }
        let p = predict(1.5, rc, tau).unwrap();
        assert_eq!(p.rate, resolution_rate(1.5, rc, tau).unwrap());
        assert!(p.rate.is_some() && p.notes.is_empty(), "{p:?}");
        assert_eq!(serde_json::to_string(&[Region::I, Region::II, Region::III]).unwrap(), r#"["I","II","III"]"#);
    }

    #[test]
    fn no_alpha_without_a_positive_tau() {
        let p = predict(2.0, 4e-11, 0.0).unwrap();
        assert_eq!((p.alpha, p.two_omega_tau, p.critical_gain, p.frequency, p.region), (None, None, None, None, None));
        assert!(p.notes.iter().any(|n| n.contains("tau <= 0")), "{:?}", p.notes);
        assert!(close(p.rate.unwrap(), 1.0 / 4e-11, 1e-12), "{p:?}");

        let p = predict(2.0, 4e-11, -3e-12).unwrap();
        assert_eq!((p.alpha, p.frequency, p.region, p.rate), (None, None, None, None));
        assert!(p.notes.iter().any(|n| n.contains("tau < 0")), "{:?}", p.notes);

        let p = predict(0.8, 4e-11, -3e-12).unwrap();
        assert_eq!((p.region, p.rate), (Some(Region::I), None));
        assert!(p.notes.iter().any(|n| n.contains("G <= 1")), "{:?}", p.notes);

        assert!(predict(2.0, 0.0, 1e-11).is_err() && predict(f64::NAN, 4e-11, 1e-11).is_err());
    }

    #[test]
    fn paper_rows_name_every_figure() {
        let rows = paper_rows().unwrap();
        let names: Vec<&str> = rows.lines().map(|l| l.split(" = ").next().unwrap()).collect();
        assert_eq!(
            names,
            [
                "paper1_alpha",
                "paper1_two_omega_tau",
                "paper1_critical_gain",
                "paper1_frequency_mhz",
                "paper2_alpha",
                "paper2_two_omega_tau",
                "paper2_frequency_mhz"
            ]
        );
        for line in rows.lines() {
            let value: f64 = line.split(" = ").nth(1).unwrap().parse().unwrap();
            assert!(value.is_finite() && value > 0.0, "{line}");
        }
        assert!(rows.contains("paper1_two_omega_tau = 4.942"), "{rows}");
    }

    // Two linear stages of gains 20 and 4 about different points: the chain's own fixed point lies
    // where 80 (v - a) equals the offset of the pair, worked out by hand below.
    #[test]
    fn chain_fixed_point_of_two_linear_stages() {
        let axis: Vec<f64> = (0..=36).map(|k| -0.2 + 0.05 * k as f64).collect();
        let stage = |gm: f64, go: f64, a: f64, b: f64| {
            let mut values = vec![];
            for vo in &axis {
                for vi in &axis {
                    values.push(-gm * (vi - a) - go * (vo - b));
                }
            }
            Grid::new(vec![axis.clone(), axis.clone()], values).unwrap()
        };
        // stage 1: out = 0.9 - 20 (v - 0.8); stage 2: out = 0.7 + 4 (u - 0.9) in sign (inverting twice)
        let s1 = stage(2e-4, 1e-5, 0.8, 0.9);
        let s2 = stage(4e-5, 1e-5, 0.9, 0.7);
        // out2 = 0.7 - 4 (out1 - 0.9) = 0.7 + 80 (v - 0.8), which is not inverting, so no fixed point falls
        assert!(chain_fixed_point(&[&s1, &s2], 0.79, 0.81).unwrap_err().contains("no fall"));
        // three stages, the third a plain inverter out = 0.8 - 2 (w - 0.7): out3 = 0.8 - 160 (v - 0.8), so v = 0.8
        let s3 = stage(2e-5, 1e-5, 0.7, 0.8);
        let (v, g, points) = chain_fixed_point(&[&s1, &s2, &s3], 0.799, 0.801).unwrap();
        assert!((v - 0.8).abs() < 1e-9 && (g - 160.0).abs() < 1e-6, "{v} {g} {points:?}");
        assert!((points[2].1 - v).abs() < 1e-9);
        assert!(chain_fixed_point(&[&s1, &s2, &s3], 0.801, 0.799).is_err());
        assert!(chain_fixed_point(&[&s1, &s2, &s3], 0.8005, 0.801).unwrap_err().contains("no fall"));
    }

    // I = 2 - 0.8 x - 1.1 y + 0.3 x y is bilinear, so the table reproduces it exactly and the
    // slopes within a cell carry the cross term: dI/dx = -0.8 + 0.3 y, dI/dy = -1.1 + 0.3 x. The
    // points lie off the grid in both axes, in the first and last input intervals and in the last
    // and a middle output interval; the axes are uneven and no two corners are equal.
    #[test]
    fn stage_gain_carries_the_cross_term_off_the_grid_and_in_the_last_interval() {
        let (xs, ys) = (vec![0.0, 0.5, 1.2, 2.0], vec![0.0, 0.4, 1.0, 1.8]);
        let current = |x: f64, y: f64| 2.0 - 0.8 * x - 1.1 * y + 0.3 * x * y;
        let mut values = vec![];
        for y in &ys {
            for x in &xs {
                values.push(current(*x, *y));
            }
        }
        let stage = Grid::new(vec![xs, ys], values).unwrap();
        for x in [1.6, 1.9, 0.3] {
            let y = (2.0 - 0.8 * x) / (1.1 - 0.3 * x);
            let gain = (-0.8 + 0.3 * y) / (-1.1 + 0.3 * x);
            let (v_out, g) = stage_gain(&stage, x).unwrap();
            assert!((v_out - y).abs() < 1e-10 && close(g, gain, 1e-9), "at {x}: {v_out} {g} against {y} {gain}");
        }
    }

    // 1 halved 3 times is 1/8: a width of 0.1 is met after 4 halvings, not 3
    #[test]
    fn bisect_stops_at_its_width_and_fails_past_its_limit() {
        let root = |m: f64| Ok(m < 0.3);
        assert!((bisect(0.0, 1.0, 4, |a, b| b - a < 0.1, root).unwrap() - 0.28125).abs() < 1e-12);
        assert!(bisect(0.0, 1.0, 3, |a, b| b - a < 0.1, root).unwrap_err().contains("after 3 halvings"));
        assert!(bisect(0.0, 1.0, 9, |a, b| b - a < 0.1, |_| Err("garbled".to_string())).unwrap_err().contains("garbled"));
    }
}
