//! `fermata-check points`: a sample of arc points run as `char` groups them, printed as CSV

use crate::char::Setup;
use crate::ngspice::cache::Cache;
use crate::ngspice::pool::{cpu_seconds_children, Outcome, Pool, PoolJob};
use crate::nldm::{self, InEdge, Levels, COPIES};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::Path;

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Point {
    pub cell: String,
    pub corner: String,
    /// "rise" or "fall"
    pub edge: String,
    pub slew_ns: f64,
    pub load_pf: f64,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct Sample {
    point: Vec<Point>,
}

pub fn parse(text: &str) -> Result<Vec<Point>, String> {
    let s: Sample = toml::from_str(text).map_err(|e| format!("does not parse: {e}"))?;
    for (i, p) in s.point.iter().enumerate() {
        if p.edge != "rise" && p.edge != "fall" {
            return Err(format!("point {}: edge '{}' is not rise or fall", i + 1, p.edge));
        }
        if !(p.slew_ns > 0.0 && p.load_pf > 0.0) {
            return Err(format!("point {}: slew and load must be positive", i + 1));
        }
    }
    if s.point.is_empty() {
        return Err("no [[point]]".into());
    }
    Ok(s.point)
}

/// The time step and the largest step of a transient "tran TSTEP TSTOP TSTART TMAX".
pub fn tran_steps(analysis: &str) -> Result<(f64, f64), String> {
    let words: Vec<&str> = analysis.split_whitespace().collect();
    let number = |k: usize| words.get(k).and_then(|w| w.parse::<f64>().ok()).filter(|v| v.is_finite() && *v > 0.0);
    match (words.first(), words.len(), number(1), number(4)) {
        (Some(&"tran"), 5, Some(step), Some(max)) => Ok((step, max)),
        _ => Err(format!("analysis '{analysis}' is not 'tran TSTEP TSTOP TSTART TMAX' with positive steps")),
    }
}

pub fn run(root: &Path, build: &Path, file: &Path, jobs: usize, cache: bool) -> Result<i32, String> {
    let text = std::fs::read_to_string(file).map_err(|e| format!("{}: {e}", file.display()))?;
    let points = parse(&text).map_err(|e| format!("{}: {e}", file.display()))?;
    let su = Setup::read(root)?;
    let t0 = std::time::Instant::now();
    let mut pool = Pool::new(jobs, &build.join("run"), if cache { Some(Cache::new(build.join("cache"))) } else { None })?;
    // Loads by cell, corner, edge and slew
    let mut groups: BTreeMap<(String, String, String, u64), Vec<f64>> = BTreeMap::new();
    for p in &points {
        let slew = p.slew_ns * 1e-9;
        groups.entry((p.cell.clone(), p.corner.clone(), p.edge.clone(), slew.to_bits())).or_default().push(p.load_pf * 1e-12);
    }
    let mut circuits = BTreeMap::new();
    let mut batch = vec![];
    let mut dest = vec![];
    for ((cell_name, corner_name, edge, sb), mut loads) in groups {
        let cell = su.cell(&cell_name)?;
        let corner = su.limits.select(&[corner_name.clone()])?.remove(0);
        let spec = crate::cells::arcs(cell)?.into_iter().next().ok_or_else(|| format!("{cell_name} has no arc"))?;
        let key = (cell_name.clone(), corner.process.clone());
        if !circuits.contains_key(&key) {
            let vdd = su.limits.process_vdd(&corner.process)?;
            circuits.insert(key.clone(), nldm::fixture_circuit(root, "arc.sp", "arc", &su.models, cell, &corner.process, vdd, &su.header, COPIES)?);
        }
        let e = if edge == "rise" { InEdge::Rise } else { InEdge::Fall };
        let lv = Levels { vdd: corner.vdd, h: &su.header };
        let slew = f64::from_bits(sb);
        loads.sort_by(|a, b| a.partial_cmp(b).unwrap());
        for chunk in loads.chunks(COPIES) {
            let id = format!("{corner_name}/{cell_name}/{}/slew={slew:.4e}", e.name());
            let job = nldm::arc_job(id, cell, &spec, e, slew, chunk, None, nldm::TMAX_FLOOR, &corner, &lv)?;
            let steps = tran_steps(&job.analysis).map_err(|e| format!("{}: {e}", job.id))?;
            batch.push(PoolJob { circuit: circuits[&key].clone(), job, cost: 1.0 });
            dest.push((cell_name.clone(), corner.clone(), edge.clone(), slew, chunk.to_vec(), steps));
        }
    }
    let n_jobs = batch.len();
    let outcomes = pool.run(batch);
    pool.shutdown();
    let wall = t0.elapsed().as_secs_f64();
    let mut failed = 0;
    println!("cell,corner,process,vdd,temp,input_edge,slew_ns,load_pf,delay_ps,transition_ps,tstep_s,tmax_s");
    for ((cell, corner, edge, slew, loads, (tstep, tmax)), out) in dest.into_iter().zip(outcomes) {
        match out {
            Outcome::Ok { result, .. } => {
                for (k, l) in loads.iter().enumerate() {
                    let d = result.values.get(&format!("delay_{}", k + 1));
                    let s = result.values.get(&format!("slew_{}", k + 1));
                    match (d, s) {
                        (Some(d), Some(s)) => {
                            println!(
                                "{cell},{},{},{},{},{edge},{},{},{:.4},{:.4},{tstep:e},{tmax:e}",
                                corner.name,
                                corner.process,
                                corner.vdd,
                                corner.temp,
                                slew * 1e9,
                                l * 1e12,
                                d * 1e12,
                                s * 1e12 / su.header.slew_derate_from_library
                            )
                        }
                        _ => {
                            failed += 1;
                            eprintln!("{}: a measurement is missing", result.id);
                        }
                    }
                }
            }
            Outcome::Failed(f) => {
                failed += 1;
                eprintln!("{}: {}", f.id, f.error);
            }
        }
    }
    let st = &pool.stats;
    eprintln!(
        "points: {} points in {n_jobs} transients; {:.2} s wall, {:.2} s worker CPU, {} loads ({:.2} s), analyses {:.2} s, {} cached",
        points.len(),
        wall,
        cpu_seconds_children(),
        st.loads,
        st.load_seconds,
        st.analysis_seconds,
        st.jobs_cached
    );
    Ok(if failed > 0 { 1 } else { 0 })
}

#[cfg(test)]
mod tests {
    #[test]
    fn sample_parses_and_bad_points_fail() {
        let ok = "[[point]]\ncell='x'\ncorner='tt_027C_1v80'\nedge='rise'\nslew_ns=0.01\nload_pf=0.001\n";
        assert_eq!(super::parse(ok).unwrap().len(), 1);
        assert!(super::parse(&ok.replace("'rise'", "'up'")).unwrap_err().contains("edge"));
        assert!(super::parse(&ok.replace("0.001", "0")).is_err());
        assert!(super::parse(&ok.replace("slew_ns", "slew")).is_err());
        assert!(super::parse("").is_err());
    }

    #[test]
    fn tran_steps_read_and_bad_analyses_fail() {
        assert_eq!(super::tran_steps("tran 2e-12 3.2e-7 0 5e-12").unwrap(), (2e-12, 5e-12));
        assert!(super::tran_steps("tran 2e-12 3.2e-7 0").is_err());
        assert!(super::tran_steps("tran 2e-12 3.2e-7 0 5e-12 uic").is_err());
        assert!(super::tran_steps("tran 2e-12 3.2e-7 0 5p").is_err());
        assert!(super::tran_steps("tran 0 3.2e-7 0 5e-12").is_err());
        assert!(super::tran_steps("ac dec 10 1 1e9").is_err());
        assert!(super::tran_steps("").is_err());
    }
}
