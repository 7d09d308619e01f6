//! Crossings, delays, slews and integrals on waveforms as ngspice returns them, with time in
//! seconds. ngspice repeats a time point at a breakpoint, so time need only be non-decreasing, and a
//! repeated point is taken as a step: a crossing inside it is placed at that time, and it adds
//! nothing to an integral. A decreasing time, a NaN or a length mismatch is an error.

// `!(a < b)` also holds for NaN, which is meant.
#![allow(clippy::neg_cmp_op_on_partial_ord)]

#[derive(Debug, Clone, Copy, PartialEq, Eq, serde::Serialize, serde::Deserialize)]
pub enum Edge {
    Rise,
    Fall,
}

/// The level of a threshold in percent of the swing, such as input_threshold_pct_rise
pub fn swing_level(v_low: f64, v_high: f64, pct: f64) -> f64 {
    v_low + pct / 100.0 * (v_high - v_low)
}

/// Refuses fewer than 2 points, a non-finite sample, a decreasing time and a zero time span.
pub fn check_wave(t: &[f64], v: &[f64]) -> Result<(), String> {
    if t.len() != v.len() {
        return Err(format!(
            "waveform: time vector has {} points, value vector has {}",
            t.len(),
            v.len()
        ));
    }
    if t.len() < 2 {
        return Err(format!("waveform: {} points, at least 2 needed", t.len()));
    }
    for (i, (&ti, &vi)) in t.iter().zip(v).enumerate() {
        if !ti.is_finite() {
            return Err(format!("waveform: time at index {i} is {ti}"));
        }
        if !vi.is_finite() {
            return Err(format!("waveform: value at index {i} is {vi}"));
        }
    }
    for i in 1..t.len() {
        if t[i] < t[i - 1] {
            return Err(format!(
                "waveform: time decreases at index {i}: {:e} s after {:e} s at index {}",
                t[i],
                t[i - 1],
                i - 1
            ));
        }
    }
    if t[t.len() - 1] == t[0] {
        return Err(format!("waveform: time span is zero (all {} points at {:e} s)", t.len(), t[0]));
    }
    Ok(())
}

fn edge_name(edge: Edge) -> &'static str {
    match edge {
        Edge::Rise => "Rise",
        Edge::Fall => "Fall",
    }
}

/// Linear interpolation inside the waveform. At a repeated time point this gives the value
/// before the step.
fn value_at(t: &[f64], v: &[f64], x: f64) -> f64 {
    let k = t.partition_point(|&ti| ti < x);
    if k == 0 {
        return v[0];
    }
    if k >= t.len() {
        return v[t.len() - 1];
    }
    if t[k] == x {
        return v[k];
    }
    let (t0, t1, v0, v1) = (t[k - 1], t[k], v[k - 1], v[k]);
    v0 + (x - t0) / (t1 - t0) * (v1 - v0)
}

/// First crossing of `level` in the direction `edge` at or after `after`, interpolated between
/// samples. A waveform already past the level at `after` must cross back first, and a sample
/// exactly at the level counts as crossed.
pub fn crossing(t: &[f64], v: &[f64], level: f64, edge: Edge, after: f64) -> Result<f64, String> {
    check_wave(t, v)?;
    if !level.is_finite() {
        return Err(format!("crossing: level is {level}"));
    }
    if !after.is_finite() {
        return Err(format!("crossing: start time `after` is {after}"));
    }
    let n = t.len();
    if let Some(tc) = level_crossings(t, v, level, edge, after).next() {
        return Ok(tc);
    }
    // report the range seen
    let t_end = t[n - 1];
    if after > t_end {
        return Err(format!(
            "no {} crossing of {} V at or after {:e} s: the waveform ends at {:e} s",
            edge_name(edge),
            level,
            after,
            t_end
        ));
    }
    let mut lo = value_at(t, v, after.max(t[0]));
    let mut hi = lo;
    for i in 0..n {
        if t[i] >= after {
            lo = lo.min(v[i]);
            hi = hi.max(v[i]);
        }
    }
    Err(format!(
        "no {} crossing of {} V at or after {:e} s: from there the waveform spans {} V to {} V",
        edge_name(edge),
        level,
        after,
        lo,
        hi
    ))
}

/// t_out - t_in, both crossings searched from `after`. The output is not searched from t_in, so a
/// fast cell under a slow input gives a negative delay, which Liberty allows.
#[allow(clippy::too_many_arguments)]
pub fn delay(
    t: &[f64],
    vin: &[f64],
    in_edge: Edge,
    in_level: f64,
    vout: &[f64],
    out_edge: Edge,
    out_level: f64,
    after: f64,
) -> Result<f64, String> {
    let t_in = crossing(t, vin, in_level, in_edge, after).map_err(|e| format!("delay, input: {e}"))?;
    let t_out = crossing(t, vout, out_level, out_edge, after).map_err(|e| format!("delay, output: {e}"))?;
    Ok(t_out - t_in)
}

/// Time from the edge's first level to its second (lower to upper for Rise), the second searched
/// from the first crossing. It is not scaled by slew_derate_from_library.
pub fn slew(t: &[f64], v: &[f64], edge: Edge, lower: f64, upper: f64, after: f64) -> Result<f64, String> {
    if !(lower < upper) {
        return Err(format!("slew: lower level {lower} V is not below upper level {upper} V"));
    }
    let (first, second) = match edge {
        Edge::Rise => (lower, upper),
        Edge::Fall => (upper, lower),
    };
    let t1 = crossing(t, v, first, edge, after).map_err(|e| format!("slew, first level: {e}"))?;
    let t2 = crossing(t, v, second, edge, t1).map_err(|e| format!("slew, second level: {e}"))?;
    Ok(t2 - t1)
}

/// Trapezoidal integral from `t0` to `t1`, both inside the waveform, interpolated at the bounds.
pub fn integral(t: &[f64], y: &[f64], t0: f64, t1: f64) -> Result<f64, String> {
    check_wave(t, y)?;
    if !t0.is_finite() || !t1.is_finite() {
        return Err(format!("integral: bounds {t0} s and {t1} s are not both finite"));
    }
    if !(t0 < t1) {
        return Err(format!("integral: lower bound {t0:e} s is not below upper bound {t1:e} s"));
    }
    let (ta, tb) = (t[0], t[t.len() - 1]);
    if t0 < ta || t1 > tb {
        return Err(format!(
            "integral: bounds {t0:e} s to {t1:e} s are not inside the waveform's {ta:e} s to {tb:e} s"
        ));
    }
    let mut sum = 0.0;
    for i in 0..t.len() - 1 {
        let (a, b) = (t[i], t[i + 1]);
        if b <= a || b <= t0 || a >= t1 {
            continue;
        }
        let lo = a.max(t0);
        let hi = b.min(t1);
        let at = |x: f64| y[i] + (x - a) / (b - a) * (y[i + 1] - y[i]);
        sum += 0.5 * (at(lo) + at(hi)) * (hi - lo);
    }
    Ok(sum)
}

/// The last crossing of `level` in the direction `edge` at or after `after`: where the wave enters
/// the region past the level and stays in it. None where it never crosses there.
pub fn last_crossing(t: &[f64], v: &[f64], level: f64, edge: Edge, after: f64) -> Result<Option<f64>, String> {
    check_wave(t, v)?;
    if !level.is_finite() || !after.is_finite() {
        return Err(format!("last crossing: level {level}, start time {after}"));
    }
    Ok(level_crossings(t, v, level, edge, after).last())
}

/// Every crossing of `level` in the direction `edge` at or after `after`, interpolated, in order
fn level_crossings<'a>(t: &'a [f64], v: &'a [f64], level: f64, edge: Edge, after: f64) -> impl Iterator<Item = f64> + 'a {
    // pairs ending before `after` are skipped
    let start = t.partition_point(|&ti| ti < after).saturating_sub(1);
    (start..t.len() - 1).filter_map(move |i| {
        let (v0, v1) = (v[i], v[i + 1]);
        let crosses = match edge {
            Edge::Rise => v0 < level && level <= v1,
            Edge::Fall => v0 > level && level >= v1,
        };
        if !crosses {
            return None;
        }
        let dt = t[i + 1] - t[i];
        // v1 != v0 here since the level lies strictly past v0
        let tc = if dt == 0.0 { t[i] } else { t[i] + (level - v0) / (v1 - v0) * dt };
        (tc >= after).then_some(tc)
    })
}

/// The crossings of `level` at or after `after`, with hysteresis: the wave is first placed on one
/// side, by where it lies past `level` by `hysteresis`, and a crossing counts when it next passes
/// `level` by `hysteresis` on the other side. Each crossing is timed where the wave last passed
/// `level` itself before that, interpolated. (time, true for rising) in order.
pub fn hysteresis_crossings(t: &[f64], v: &[f64], level: f64, hysteresis: f64, after: f64) -> Result<Vec<(f64, bool)>, String> {
    check_wave(t, v)?;
    if !level.is_finite() || !after.is_finite() || !(hysteresis > 0.0) || !hysteresis.is_finite() {
        return Err(format!("crossings: level {level}, hysteresis {hysteresis}, start time {after}"));
    }
    let start = t.partition_point(|&ti| ti < after);
    // The side the wave is on: Some(true) above level + h, Some(false) below level - h
    let mut side: Option<bool> = None;
    // The time the wave last passed `level` itself
    let mut at_level: Option<f64> = None;
    let mut out = vec![];
    for i in start..t.len() {
        let x = v[i];
        if i > start {
            let (v0, t0) = (v[i - 1], t[i - 1]);
            if (v0 < level && level <= x) || (v0 > level && level >= x) {
                let dt = t[i] - t0;
                at_level = Some(if dt == 0.0 { t0 } else { t0 + (level - v0) / (x - v0) * dt });
            }
        }
        let now = if x >= level + hysteresis {
            Some(true)
        } else if x <= level - hysteresis {
            Some(false)
        } else {
            None
        };
        match (side, now) {
            (None, Some(s)) => side = Some(s),
            (Some(a), Some(b)) if a != b => {
                out.push((at_level.unwrap_or(t[i]), b));
                side = Some(b);
            }
            _ => {}
        }
    }
    Ok(out)
}

/// The mean period of the rising crossings: (last - first) / (count - 1); None with fewer than two
pub fn rising_period(crossings: &[(f64, bool)]) -> Option<f64> {
    let rising: Vec<f64> = crossings.iter().filter(|c| c.1).map(|c| c.0).collect();
    if rising.len() < 2 {
        return None;
    }
    Some((rising[rising.len() - 1] - rising[0]) / (rising.len() - 1) as f64)
}

#[cfg(test)]
mod tests {
    use super::*;

    const PS: f64 = 1e-12;

    /// 0 to `vdd` from t_start to t_end
    fn ramp(t: &[f64], t_start: f64, t_end: f64, vdd: f64) -> Vec<f64> {
        t.iter()
            .map(|&x| vdd * ((x - t_start) / (t_end - t_start)).clamp(0.0, 1.0))
            .collect()
    }

    #[test]
    fn crossing_on_ramp_between_samples() {
        // 0 to 1.8 V in 100 ps; samples at 30 ps and 70 ps straddle the 50 % point
        let t = [0.0, 30.0 * PS, 70.0 * PS, 100.0 * PS, 200.0 * PS];
        let v = [0.0, 0.54, 1.26, 1.8, 1.8];
        let tc = crossing(&t, &v, 0.9, Edge::Rise, 0.0).unwrap();
        assert!((tc - 50.0 * PS).abs() < 1e-15, "{tc}");
    }

    #[test]
    fn crossing_peak_just_below_and_above_level() {
        let t = [0.0, 50.0 * PS, 100.0 * PS];
        let e = crossing(&t, &[0.0, 0.899, 0.0], 0.9, Edge::Rise, 0.0).unwrap_err();
        assert!(e.contains("0.9 V") && e.contains("Rise") && e.contains("0 V to 0.899 V"), "{e}");
        let tc = crossing(&t, &[0.0, 0.901, 0.0], 0.9, Edge::Rise, 0.0).unwrap();
        assert!((tc - 50.0 * PS * 0.9 / 0.901).abs() < 1e-15, "{tc}");
        // the falling side of the same peak
        let tf = crossing(&t, &[0.0, 0.901, 0.0], 0.9, Edge::Fall, 0.0).unwrap();
        assert!((tf - (50.0 * PS + 50.0 * PS * 0.001 / 0.901)).abs() < 1e-15, "{tf}");
    }

    #[test]
    fn crossing_at_the_after_boundary() {
        // a sample sits exactly on the level at 50 ps
        let t = [0.0, 50.0 * PS, 100.0 * PS];
        let v = [0.0, 0.9, 1.8];
        assert_eq!(crossing(&t, &v, 0.9, Edge::Rise, 50.0 * PS).unwrap(), 50.0 * PS);
        assert_eq!(crossing(&t, &v, 0.9, Edge::Rise, 49.999 * PS).unwrap(), 50.0 * PS);
        assert!(crossing(&t, &v, 0.9, Edge::Rise, 50.001 * PS).is_err());
        // after past the end of the wave
        let e = crossing(&t, &v, 0.9, Edge::Rise, 101.0 * PS).unwrap_err();
        assert!(e.contains("ends at"), "{e}");
    }

    #[test]
    fn crossing_already_past_level_at_after_waits_for_the_next_one() {
        // rises at 10 ps, falls back at 40 ps, rises again at 70 ps
        let t: Vec<f64> = [0.0, 20.0, 30.0, 50.0, 60.0, 80.0].iter().map(|x| x * PS).collect();
        let v = [0.0, 1.8, 1.8, 0.0, 0.0, 1.8];
        let first = crossing(&t, &v, 0.9, Edge::Rise, 0.0).unwrap();
        assert!((first - 10.0 * PS).abs() < 1e-15, "{first}");
        let second = crossing(&t, &v, 0.9, Edge::Rise, 25.0 * PS).unwrap();
        assert!((second - 70.0 * PS).abs() < 1e-15, "{second}");
    }

    #[test]
    fn rise_and_fall_are_not_swapped() {
        let t = [0.0, 100.0 * PS];
        let falling = [1.8, 0.0];
        let e = crossing(&t, &falling, 0.9, Edge::Rise, 0.0).unwrap_err();
        assert!(e.contains("Rise") && e.contains("0 V to 1.8 V"), "{e}");
        let tc = crossing(&t, &falling, 0.9, Edge::Fall, 0.0).unwrap();
        assert!((tc - 50.0 * PS).abs() < 1e-15);
        assert!(crossing(&t, &[0.0, 1.8], 0.9, Edge::Fall, 0.0).is_err());
    }

    #[test]
    fn crossing_inside_a_repeated_time_point() {
        let t = [0.0, 1.0, 1.0, 2.0];
        let v = [0.0, 0.0, 1.8, 1.8];
        assert_eq!(crossing(&t, &v, 0.9, Edge::Rise, 0.0).unwrap(), 1.0);
    }

    fn delay_grid() -> Vec<f64> {
        [0.0, 10.0, 40.0, 73.0, 80.0, 93.0, 110.0, 150.0].iter().map(|x| x * PS).collect()
    }

    #[test]
    fn delay_on_two_ramps() {
        let t = delay_grid();
        // input 0 to 1.8 V from 10 ps to 110 ps: 50 % at 60 ps
        let vin = ramp(&t, 10.0 * PS, 110.0 * PS, 1.8);
        // output 0 to 1.8 V from 73 ps to 93 ps: 50 % at 83 ps
        let vout = ramp(&t, 73.0 * PS, 93.0 * PS, 1.8);
        let d = delay(&t, &vin, Edge::Rise, 0.9, &vout, Edge::Rise, 0.9, 0.0).unwrap();
        assert!((d - 23.0 * PS).abs() < 1e-15, "{d}");
        // the same with a falling output (negative unate)
        let vout_fall: Vec<f64> = vout.iter().map(|x| 1.8 - x).collect();
        let d = delay(&t, &vin, Edge::Rise, 0.9, &vout_fall, Edge::Fall, 0.9, 0.0).unwrap();
        assert!((d - 23.0 * PS).abs() < 1e-15, "{d}");
        // a swapped edge on either side fails
        let e = delay(&t, &vin, Edge::Rise, 0.9, &vout_fall, Edge::Rise, 0.9, 0.0).unwrap_err();
        assert!(e.starts_with("delay, output"), "{e}");
        let e = delay(&t, &vin, Edge::Fall, 0.9, &vout_fall, Edge::Fall, 0.9, 0.0).unwrap_err();
        assert!(e.starts_with("delay, input"), "{e}");
        // inputs and outputs swapped give the opposite sign
        let d = delay(&t, &vout, Edge::Rise, 0.9, &vin, Edge::Rise, 0.9, 0.0).unwrap();
        assert!((d + 23.0 * PS).abs() < 1e-15, "{d}");
    }

    #[test]
    fn negative_delay_is_returned() {
        let t = delay_grid();
        let vin = ramp(&t, 10.0 * PS, 110.0 * PS, 1.8); // 50 % at 60 ps
        let vout = ramp(&t, 40.0 * PS, 80.0 * PS, 1.8); // 50 % at 60 ps: zero delay
        let vout2 = ramp(&t, 10.0 * PS, 80.0 * PS, 1.8); // 50 % at 45 ps
        let d = delay(&t, &vin, Edge::Rise, 0.9, &vout, Edge::Rise, 0.9, 0.0).unwrap();
        assert!(d.abs() < 1e-15, "{d}");
        let d = delay(&t, &vin, Edge::Rise, 0.9, &vout2, Edge::Rise, 0.9, 0.0).unwrap();
        assert!((d + 15.0 * PS).abs() < 1e-15, "{d}");
    }

    #[test]
    fn slew_on_ramps() {
        let t: Vec<f64> = (0..=20).map(|k| k as f64 * 10.0 * PS).collect();
        let lower = swing_level(0.0, 1.8, 20.0);
        let upper = swing_level(0.0, 1.8, 80.0);
        assert!((lower - 0.36).abs() < 1e-15 && (upper - 1.44).abs() < 1e-15);
        let rise = ramp(&t, 20.0 * PS, 120.0 * PS, 1.8);
        let s = slew(&t, &rise, Edge::Rise, lower, upper, 0.0).unwrap();
        assert!((s - 60.0 * PS).abs() < 1e-15, "{s}");
        let fall: Vec<f64> = rise.iter().map(|x| 1.8 - x).collect();
        let s = slew(&t, &fall, Edge::Fall, lower, upper, 0.0).unwrap();
        assert!((s - 60.0 * PS).abs() < 1e-15, "{s}");
        assert!(slew(&t, &fall, Edge::Rise, lower, upper, 0.0).is_err());
        assert!(slew(&t, &rise, Edge::Fall, lower, upper, 0.0).is_err());
        // levels given in the wrong order, and equal
        assert!(slew(&t, &rise, Edge::Rise, upper, lower, 0.0).is_err());
        assert!(slew(&t, &rise, Edge::Rise, 0.9, 0.9, 0.0).is_err());
    }

    #[test]
    fn slew_on_rc_tail() {
        // v = 1.8 V exp(-t/RC), RC = 10 ps: 80 % to 20 % takes RC ln 4 = 13.86294361 ps
        let rc = 10.0 * PS;
        let t: Vec<f64> = (0..=5000).map(|k| k as f64 * rc / 1000.0).collect();
        let v: Vec<f64> = t.iter().map(|x| 1.8 * (-x / rc).exp()).collect();
        let s = slew(&t, &v, Edge::Fall, 0.36, 1.44, 0.0).unwrap();
        let hand = 13.86294361 * PS;
        assert!(((s - hand) / hand).abs() < 1e-3, "{s}");
    }

    #[test]
    fn swing_level_with_offset_low() {
        assert!((swing_level(0.2, 1.2, 50.0) - 0.7).abs() < 1e-15);
        assert!((swing_level(0.2, 1.2, 80.0) - 1.0).abs() < 1e-15);
    }

    #[test]
    fn integral_hand_values() {
        // 2 mA from 10 ps to 60 ps: 0.1 fC
        let t: Vec<f64> = (0..=10).map(|k| k as f64 * 10.0 * PS).collect();
        let i_const = vec![2e-3; t.len()];
        let q = integral(&t, &i_const, 10.0 * PS, 60.0 * PS).unwrap();
        assert!((q - 1e-13).abs() < 1e-27, "{q}");
        // y = 2 t on [0, 4]: from 0.5 to 3.5 the integral is 3.5^2 - 0.5^2 = 12
        let t = [0.0, 1.0, 2.0, 3.0, 4.0];
        let y = [0.0, 2.0, 4.0, 6.0, 8.0];
        assert!((integral(&t, &y, 0.5, 3.5).unwrap() - 12.0).abs() < 1e-12);
        // bounds at the ends are inside; just past them is not
        assert!((integral(&t, &y, 0.0, 4.0).unwrap() - 16.0).abs() < 1e-12);
        assert!(integral(&t, &y, -0.001, 4.0).is_err());
        assert!(integral(&t, &y, 0.0, 4.001).is_err());
        assert!(integral(&t, &y, 2.0, 2.0).is_err());
        assert!(integral(&t, &y, 3.0, 2.0).is_err());
        assert!(integral(&t, &y, f64::NAN, 2.0).is_err());
    }

    #[test]
    fn integral_over_a_repeated_time_point() {
        // a unit step at t = 1
        let t = [0.0, 1.0, 1.0, 2.0];
        let y = [0.0, 0.0, 1.0, 1.0];
        assert!((integral(&t, &y, 0.0, 2.0).unwrap() - 1.0).abs() < 1e-15);
        assert!((integral(&t, &y, 0.5, 1.5).unwrap() - 0.5).abs() < 1e-15);
        assert!((integral(&t, &y, 1.0, 2.0).unwrap() - 1.0).abs() < 1e-15);
        assert!(integral(&t, &y, 0.0, 1.0).unwrap().abs() < 1e-15);
    }

    #[test]
    fn garbled_waves_fail() {
        let e = check_wave(&[], &[]).unwrap_err();
        assert!(e.contains("0 points"), "{e}");
        let e = check_wave(&[0.0], &[1.0]).unwrap_err();
        assert!(e.contains("1 points"), "{e}");
        let e = check_wave(&[0.0, 1.0], &[1.0]).unwrap_err();
        assert!(e.contains("2 points") && e.contains("has 1"), "{e}");
        let e = check_wave(&[0.0, 1.0, 2.0], &[0.0, f64::NAN, 1.0]).unwrap_err();
        assert!(e.contains("value at index 1"), "{e}");
        let e = check_wave(&[0.0, 1.0, f64::INFINITY], &[0.0, 1.0, 1.0]).unwrap_err();
        assert!(e.contains("time at index 2"), "{e}");
        let e = check_wave(&[0.0, 2.0, 1.0], &[0.0, 1.0, 1.0]).unwrap_err();
        assert!(e.contains("decreases at index 2"), "{e}");
        let e = check_wave(&[1.0, 1.0], &[0.0, 1.0]).unwrap_err();
        assert!(e.contains("span is zero"), "{e}");
        // a repeated time point alone is accepted
        assert!(check_wave(&[0.0, 1.0, 1.0, 2.0], &[0.0, 0.0, 1.0, 1.0]).is_ok());
        // each entry point runs the check
        assert!(crossing(&[0.0, 2.0, 1.0], &[0.0, 1.0, 2.0], 0.5, Edge::Rise, 0.0).is_err());
        assert!(slew(&[0.0, 1.0], &[0.0], Edge::Rise, 0.2, 0.8, 0.0).is_err());
        assert!(integral(&[0.0, 1.0], &[0.0, f64::NAN], 0.0, 1.0).is_err());
        assert!(delay(&[], &[], Edge::Rise, 0.5, &[], Edge::Rise, 0.5, 0.0).is_err());
        assert!(crossing(&[0.0, 1.0], &[0.0, 1.0], f64::NAN, Edge::Rise, 0.0).is_err());
    }

    #[test]
    fn last_crossing_takes_the_entry_that_stays() {
        let t = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0];
        let v = [0.0, 1.0, 0.0, 0.5, 1.0, 1.0];
        assert_eq!(last_crossing(&t, &v, 0.9, Edge::Rise, 0.0).unwrap(), Some(3.8));
        assert_eq!(last_crossing(&t, &v, 0.9, Edge::Fall, 0.0).unwrap(), Some(1.1));
        assert_eq!(last_crossing(&t, &v, 1.5, Edge::Rise, 0.0).unwrap(), None);
        assert!(last_crossing(&t, &v[..5], 0.9, Edge::Rise, 0.0).is_err());
    }

    #[test]
    fn crossings_need_the_hysteresis_band_passed() {
        // A wave about 1.0 with swings of 0.05 inside the band of 0.1, then a swing out and back
        let t: Vec<f64> = (0..8).map(|k| k as f64).collect();
        let v = [0.8, 1.05, 0.95, 1.05, 1.2, 0.95, 0.8, 1.3];
        let c = hysteresis_crossings(&t, &v, 1.0, 0.1, 0.0).unwrap();
        // Below at 0; the first pass of 1.1 is at 4, timed at the last crossing of 1.0 (between 2 and 3)
        assert_eq!(c.len(), 3);
        assert!((c[0].0 - 2.5).abs() < 1e-12 && c[0].1);
        assert!((c[1].0 - 4.8).abs() < 1e-12 && !c[1].1);
        assert!((c[2].0 - 6.4).abs() < 1e-12 && c[2].1);
        assert_eq!(rising_period(&c), Some(6.4 - 2.5));
        // Just inside the band: no crossing at all
        let w = [0.91, 1.09, 0.91, 1.09];
        assert!(hysteresis_crossings(&t[..4], &w, 1.0, 0.1, 0.0).unwrap().is_empty());
        assert_eq!(rising_period(&[(1.0, true), (2.0, false)]), None);
        assert!(hysteresis_crossings(&t[..4], &w, 1.0, 0.0, 0.0).is_err());
        assert!(hysteresis_crossings(&t[..4], &w[..3], 1.0, 0.1, 0.0).is_err());
    }
}
