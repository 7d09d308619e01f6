//! The latch built from its gate's models against the transistor latch: the gate on rate,
//! oscillation and frequency at one latch and corner.

use crate::charfile::{LatchStudy, ModelLatch};

/// The rate and the frequency must each lie within this share (%) of the transistor latch's.
pub const LIMIT_PCT: f64 = 5.0;

/// The model latch's errors against the transistor latch, and why it misses where it does
#[derive(Debug, Clone, PartialEq)]
pub struct Judged {
    pub rate_error_pct: f64,
    /// Only where the transistor latch oscillates and the model latch gives a frequency
    pub frequency_error_pct: Option<f64>,
    pub oscillation_agrees: bool,
    /// The larger of the rate error and the frequency error where it counts, over LIMIT_PCT
    pub worst_share: f64,
    pub miss: Option<String>,
}

fn error_pct(model: f64, transistor: f64) -> f64 {
    100.0 * (model - transistor).abs() / transistor
}

/// The larger of the rate error and the frequency error where it counts (%), over LIMIT_PCT
pub fn worst_share(rate_error_pct: f64, frequency_error_pct: Option<f64>) -> f64 {
    rate_error_pct.max(frequency_error_pct.unwrap_or(0.0)) / LIMIT_PCT
}

/// Judges `model` against `transistor`. A figure missing from either study fails: no figure is
/// taken for the other's, and no error is set to zero.
pub fn judge(transistor: &LatchStudy, model: &LatchStudy) -> Result<Judged, String> {
    let rate = |s: &LatchStudy, who: &str| match s.rate {
        Some(r) if r.is_finite() && r > 0.0 => Ok(r),
        Some(r) => Err(format!("the {who} latch's rate is {r}")),
        None => Err(format!("the {who} latch has no rate ({})", s.failure.clone().unwrap_or_else(|| "not measured".into()))),
    };
    let oscillates = |s: &LatchStudy, who: &str| s.oscillates.ok_or_else(|| format!("the {who} latch has no oscillates ({})", s.failure.clone().unwrap_or_else(|| "not measured".into())));
    let (rate_t, rate_m) = (rate(transistor, "transistor")?, rate(model, "model")?);
    let (osc_t, osc_m) = (oscillates(transistor, "transistor")?, oscillates(model, "model")?);
    let rate_error_pct = error_pct(rate_m, rate_t);
    let oscillation_agrees = osc_t == osc_m;

    // The frequency counts where the transistor latch oscillates; a model latch that does not
    // oscillates there is a mismatch, and has no frequency to compare.
    let frequency_error_pct = if osc_t && osc_m {
        let f_t = transistor.frequency.filter(|f| f.is_finite() && *f > 0.0).ok_or("the transistor latch oscillates with no frequency")?;
        let f_m = model.frequency.filter(|f| f.is_finite() && *f > 0.0).ok_or("the model latch oscillates with no frequency")?;
        Some(error_pct(f_m, f_t))
    } else {
        None
    };
    let worst_share = worst_share(rate_error_pct, frequency_error_pct);

    let mut causes = vec![];
    if !oscillation_agrees {
        causes.push(format!("the model latch {} and the transistor latch {}", if osc_m { "oscillates" } else { "does not oscillate" }, if osc_t { "does" } else { "does not" }));
    }
    if rate_error_pct > LIMIT_PCT {
        causes.push(format!("rate {:.4} per ns against {:.4} per ns, {rate_error_pct:.2} % off", rate_m * 1e-9, rate_t * 1e-9));
    }
    if let Some(e) = frequency_error_pct.filter(|e| *e > LIMIT_PCT) {
        causes.push(format!("frequency {:.4} GHz against {:.4} GHz, {e:.2} % off", model.frequency.unwrap() * 1e-9, transistor.frequency.unwrap() * 1e-9));
    }
    let miss = (!causes.is_empty()).then(|| format!("{} (limit {LIMIT_PCT} %)", causes.join("; ")));
    Ok(Judged { rate_error_pct, frequency_error_pct, oscillation_agrees, worst_share, miss })
}

/// The model latch's figures and whether it is written, from its gate's model (left out with its
/// reason, or kept), its own study and the transistor latch's. Where the gate's model is left out,
/// so is the latch's, with the gate's error, whatever its own study gave.
pub fn decide(m: &mut ModelLatch, gate: &str, gate_left_out: Option<&str>, transistor: &LatchStudy, study: LatchStudy) {
    let judged = judge(transistor, &study);
    if let Ok(j) = &judged {
        m.rate_error_pct = Some(j.rate_error_pct);
        m.frequency_error_pct = j.frequency_error_pct;
        m.oscillation_agrees = Some(j.oscillation_agrees);
        m.worst_share = Some(j.worst_share);
    }
    m.left_out = if let Some(why) = gate_left_out {
        Some(format!("the model of its gate {gate} is left out: {why}"))
    } else if let Some(e) = &study.failure {
        Some(format!("the model latch's study has no figure: {e}"))
    } else {
        match judged {
            Ok(j) => j.miss,
            Err(e) => Some(e),
        }
    };
    m.written = m.left_out.is_none();
    m.study = Some(study);
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_latch_is_written_only_where_its_gate_and_its_own_figures_pass() {
        let t = study(Some(1e10), Some(false), None);
        let mut m = ModelLatch::default();
        decide(&mut m, "g", None, &t, study(Some(1.01e10), Some(false), None));
        assert!(m.written && m.left_out.is_none() && (m.worst_share.unwrap() - 0.2).abs() < 1e-9, "{m:?}");

        // its gate's model left out after the study: the latch goes too, with the gate's error, and
        // keeps its own figures
        let mut m = ModelLatch::default();
        decide(&mut m, "g", Some("playback misses by 1.20 times the bound"), &t, study(Some(1.01e10), Some(false), None));
        assert!(!m.written && m.left_out.as_deref() == Some("the model of its gate g is left out: playback misses by 1.20 times the bound") && m.worst_share.is_some(), "{m:?}");

        let mut m = ModelLatch::default();
        decide(&mut m, "g", None, &t, study(Some(1.2e10), Some(false), None));
        assert!(!m.written && m.left_out.as_deref().unwrap().contains("20.00 % off"), "{m:?}");

        let mut failed = study(None, Some(false), None);
        failed.failure = Some("bisection: both ends of the bracket resolve with Q high".into());
        let mut m = ModelLatch::default();
        decide(&mut m, "g", None, &t, failed);
        assert!(!m.written && m.left_out.as_deref().unwrap().starts_with("the model latch's study has no figure: bisection") && m.worst_share.is_none(), "{m:?}");
    }

    fn study(rate: Option<f64>, oscillates: Option<bool>, frequency: Option<f64>) -> LatchStudy {
        LatchStudy { rate, tau_m: rate.map(|r| 1.0 / r), oscillates, frequency, ..Default::default() }
    }

    #[test]
    fn a_rate_just_past_the_limit_misses() {
        let t = study(Some(1e10), Some(false), None);
        let j = judge(&t, &study(Some(1.049e10), Some(false), None)).unwrap();
        assert!(j.miss.is_none() && (j.worst_share - 0.98).abs() < 1e-9, "{j:?}");
        let j = judge(&t, &study(Some(0.949e10), Some(false), None)).unwrap();
        assert!(j.miss.as_deref().unwrap().contains("5.10 % off") && (j.worst_share - 1.02).abs() < 1e-9, "{j:?}");
        // the transistor latch is the reference: 1.05 against 1 is 5 %, 1 against 1.05 is 4.76 %
        assert!((judge(&study(Some(1.05e10), Some(false), None), &t).unwrap().rate_error_pct - 4.7619).abs() < 1e-3);
    }

    // The larger of the two errors, in either order; the frequency counts only where the transistor
    // latch oscillates
    #[test]
    fn the_worst_share_takes_the_larger_error_where_it_counts() {
        let t = study(Some(1e10), Some(true), Some(5e9));
        let a = judge(&t, &study(Some(1.02e10), Some(true), Some(5.2e9))).unwrap();
        let b = judge(&t, &study(Some(1.04e10), Some(true), Some(5.1e9))).unwrap();
        assert!((a.worst_share - 0.8).abs() < 1e-9 && (b.worst_share - 0.8).abs() < 1e-9, "{a:?} {b:?}");
        assert!((a.frequency_error_pct.unwrap() - 4.0).abs() < 1e-9);
        let j = judge(&t, &study(Some(1.0e10), Some(true), Some(5.3e9))).unwrap();
        assert!(j.miss.as_deref().unwrap().starts_with("frequency 5.3000 GHz against 5.0000 GHz, 6.00 % off"), "{j:?}");
        // no oscillation in the transistor latch: a frequency in the model's file does not count
        let j = judge(&study(Some(1e10), Some(false), None), &study(Some(1.02e10), Some(false), Some(9e9))).unwrap();
        assert!(j.frequency_error_pct.is_none() && (j.worst_share - 0.4).abs() < 1e-9 && j.miss.is_none(), "{j:?}");
    }

    #[test]
    fn an_oscillation_mismatch_misses_either_way() {
        let j = judge(&study(Some(1e10), Some(true), Some(5e9)), &study(Some(1e10), Some(false), None)).unwrap();
        assert!(!j.oscillation_agrees && j.frequency_error_pct.is_none() && j.miss.as_deref().unwrap().contains("does not oscillate and the transistor latch does"), "{j:?}");
        let j = judge(&study(Some(1e10), Some(false), None), &study(Some(1e10), Some(true), Some(5e9))).unwrap();
        assert!(!j.oscillation_agrees && j.miss.as_deref().unwrap().contains("oscillates and the transistor latch does not"), "{j:?}");
    }

    #[test]
    fn a_missing_figure_fails() {
        let t = study(Some(1e10), Some(false), None);
        let mut m = study(None, Some(false), None);
        m.failure = Some("too few points to fit".into());
        assert!(judge(&t, &m).unwrap_err().contains("model latch has no rate (too few points to fit)"));
        assert!(judge(&t, &study(Some(1e10), None, None)).is_err());
        assert!(judge(&study(Some(f64::NAN), Some(false), None), &t).is_err());
        assert!(judge(&study(Some(1e10), Some(true), None), &study(Some(1e10), Some(true), Some(5e9))).is_err());
    }
}
