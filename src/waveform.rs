// V-t waveform tables and ramp

use anyhow::{bail, Result};

use crate::table::{check_points, gather_within, interp, select_rows, Sample, Track};

/// Relative distance below which two written times may print alike.
const PRINT_RESOLUTION: f64 = 1e-3;
/// Share of a waveform's rows that the pad voltage picks before the VDDIO current takes part, in percent.
const VOLTAGE_SHARE_PCT: usize = 75;

#[derive(Clone, Debug)]
pub struct Edge {
    pub t: Vec<f64>,
    pub v: Vec<f64>,
}

/// First time after which the pad stays within fraction x |swing| of v_final,
/// taken where the waveform last enters the band.
pub fn settle_time(edge: &Edge, v_final: f64, swing: f64, fraction: f64) -> Result<f64> {
    check_points("edge (t, v)", &edge.t, &edge.v)?;
    check_swing("settle time", swing)?;
    if !v_final.is_finite() {
        bail!("settle time: final value {v_final} is not a finite number");
    }
    if !(fraction > 0.0 && fraction < 1.0) {
        bail!("settle time: band fraction {fraction} must lie between 0 and 1");
    }
    let band = fraction * swing.abs();
    let last = edge.v.len() - 1;

    // Find the last sample outside the band
    let outside = (0..=last)
        .rev()
        .find(|&index| (edge.v[index] - v_final).abs() > band);
    let Some(index) = outside else {
        return Ok(edge.t[0]);
    };
    if index == last {
        bail!(
            "settle time: last sample at {} s is {} V, outside {v_final} V +/- {band} V",
            edge.t[last],
            edge.v[last]
        );
    }

    // Interpolate where the band edge is crossed
    let level = if edge.v[index] > v_final {
        v_final + band
    } else {
        v_final - band
    };
    let (t0, t1) = (edge.t[index], edge.t[index + 1]);
    let (v0, v1) = (edge.v[index], edge.v[index + 1]);
    Ok(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
}

#[derive(Clone, Debug)]
pub struct Reduced {
    pub t: Vec<f64>,
    pub columns: [Vec<f64>; 3],
    pub worst_pct: [f64; 3],
}

/// A reduced waveform with the VDDIO current on the same rows.
#[derive(Clone, Debug)]
pub struct ReducedWithCurrent {
    pub voltage: Reduced,
    pub current: [Vec<f64>; 3],
    /// Worst reduction error of each current column, in percent of that column's largest magnitude (floor 0.1 mA).
    pub current_worst_pct: [f64; 3],
}

pub fn reduce(edges: [&Edge; 3], t_end: f64, swings: [f64; 3], max_rows: usize) -> Result<Reduced> {
    Ok(reduce_tracks(edges, None, t_end, swings, max_rows)?.0)
}

/// Reduce three corners' edges and their VDDIO currents to one set of rows, picked where either errs most.
pub fn reduce_with_current(edges: [&Edge; 3], currents: [&[f64]; 3], t_end: f64, swings: [f64; 3], max_rows: usize) -> Result<ReducedWithCurrent> {
    let (voltage, current) = reduce_tracks(edges, Some(currents), t_end, swings, max_rows)?;
    let (current, current_worst_pct) = current.expect("current tracks were given");
    Ok(ReducedWithCurrent { voltage, current, current_worst_pct })
}

/// Current columns and their worst errors, when current tracks were reduced too.
type CurrentColumns = Option<([Vec<f64>; 3], [f64; 3])>;

fn reduce_tracks(edges: [&Edge; 3], currents: Option<[&[f64]; 3]>, t_end: f64, swings: [f64; 3], max_rows: usize) -> Result<(Reduced, CurrentColumns)> {
    if !(t_end.is_finite() && t_end > 0.0) {
        bail!("waveform reduction: t_end = {t_end} must be a positive time");
    }
    if max_rows < 2 {
        bail!("waveform reduction: max_rows = {max_rows}, at least 2 are needed for both ends");
    }
    for (index, (edge, &swing)) in edges.iter().zip(&swings).enumerate() {
        check_points(&format!("waveform column {index} (t, v)"), &edge.t, &edge.v)?;
        check_swing(&format!("waveform column {index}"), swing)?;

        // Require data over the whole window
        let (first, last) = (edge.t[0], edge.t[edge.t.len() - 1]);
        if first > 0.0 {
            bail!(
                "waveform column {index}: first sample at {first} s is after the input edge at 0 s"
            );
        }
        if last < t_end {
            bail!("waveform column {index}: last sample at {last} s is before t_end = {t_end} s");
        }
    }

    // Take every sample inside the window as a candidate
    let inside: Vec<Vec<usize>> = edges
        .iter()
        .map(|edge| {
            (0..edge.t.len())
                .filter(|&index| edge.t[index] >= 0.0 && edge.t[index] <= t_end)
                .collect()
        })
        .collect();
    let own: Vec<Vec<f64>> = edges
        .iter()
        .zip(&inside)
        .map(|(edge, indices)| indices.iter().map(|&index| edge.t[index]).collect())
        .collect();
    // Times closer than a thousandth of their value would print alike with four digits
    let candidates = gather_within(&own, &[0.0, t_end], PRINT_RESOLUTION);

    // Measure in percent of each swing
    let tracks: Vec<Track> = edges
        .iter()
        .zip(&inside)
        .zip(&candidates.groups)
        .zip(&swings)
        .map(|(((edge, indices), groups), &swing)| Track {
            values: candidates
                .x
                .iter()
                .map(|&t| interp(&edge.t, &edge.v, t))
                .collect(),
            samples: indices
                .iter()
                .zip(groups)
                .map(|(&index, &candidate)| Sample {
                    candidate,
                    x: edge.t[index],
                    y: edge.v[index],
                    scale: swing.abs(),
                })
                .collect(),
        })
        .collect();

    // Current tracks in percent of each column's largest magnitude
    let mut tracks = tracks;
    if let Some(currents) = currents {
        for (index, ((edge, indices), groups)) in edges.iter().zip(&inside).zip(&candidates.groups).enumerate() {
            let current = currents[index];
            if current.len() != edge.t.len() {
                bail!("waveform column {index}: {} current samples for {} time points", current.len(), edge.t.len());
            }
            if let Some(bad) = current.iter().find(|value| !value.is_finite()) {
                bail!("waveform column {index}: a current sample is {bad}");
            }
            let scale = indices.iter().map(|&sample| current[sample].abs()).fold(crate::table::CURRENT_FLOOR, f64::max);
            tracks.push(Track {
                values: candidates.x.iter().map(|&t| interp(&edge.t, current, t)).collect(),
                samples: indices
                    .iter()
                    .zip(groups)
                    .map(|(&sample, &candidate)| Sample { candidate, x: edge.t[sample], y: current[sample], scale })
                    .collect(),
            });
        }
    }

    // Rows for the pad voltage first, so that current ringing cannot starve it, then the rest for both
    let voltage_rows = if tracks.len() > 3 { (max_rows * VOLTAGE_SHARE_PCT / 100).max(2) } else { max_rows };
    let first = select_rows(&candidates.x, &candidates.ends, &tracks[..3], voltage_rows);
    let selection = select_rows(&candidates.x, &first.rows, &tracks, max_rows);
    let (t, columns, worst_pct) = selection.picked(&candidates.x, &tracks);
    let current = (tracks.len() == 6).then(|| {
        let column = |index: usize| -> Vec<f64> { selection.rows.iter().map(|&row| tracks[3 + index].values[row]).collect() };
        ([column(0), column(1), column(2)], [selection.worst_pct[3], selection.worst_pct[4], selection.worst_pct[5]])
    });
    Ok((Reduced { t, columns, worst_pct }, current))
}

pub struct Ramp {
    pub dv: f64,
    pub dt: f64,
}

/// 20% to 80% of v_end - v_start at the first crossing of each level. Both
/// dv and dt are magnitudes, as [Ramp] lists them for either edge.
pub fn ramp(edge: &Edge, v_start: f64, v_end: f64) -> Result<Ramp> {
    check_points("ramp edge (t, v)", &edge.t, &edge.v)?;
    if !(v_start.is_finite() && v_end.is_finite()) {
        bail!("ramp: start {v_start} V and end {v_end} V must be finite");
    }
    let swing = v_end - v_start;
    check_swing("ramp", swing)?;

    let t20 = first_crossing(edge, v_start, swing, 0.2)?;
    let t80 = first_crossing(edge, v_start, swing, 0.8)?;
    let dt = t80 - t20;
    if dt <= 0.0 || !dt.is_finite() {
        bail!("ramp: 80% point at {t80} s is not after the 20% point at {t20} s");
    }
    Ok(Ramp {
        dv: 0.6 * swing.abs(),
        dt,
    })
}

// Interpolate the first time the edge reaches a fraction of its swing
fn first_crossing(edge: &Edge, v_start: f64, swing: f64, fraction: f64) -> Result<f64> {
    let level = v_start + fraction * swing;
    let reached = |v: f64| (v - level) * swing.signum() >= 0.0;
    let percent = fraction * 100.0;

    let Some(index) = edge.v.iter().position(|&v| reached(v)) else {
        bail!(
            "ramp: edge never reaches the {percent:.0}% level {level} V of {v_start} to {} V",
            v_start + swing
        );
    };
    if index == 0 {
        if edge.v[0] == level {
            return Ok(edge.t[0]);
        }
        bail!(
            "ramp: edge starts at {} V, already past the {percent:.0}% level {level} V",
            edge.v[0]
        );
    }

    let (t0, t1) = (edge.t[index - 1], edge.t[index]);
    let (v0, v1) = (edge.v[index - 1], edge.v[index]);
    Ok(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
}

/// Distance of the last table value from the DC value in percent of the
/// swing. Returns infinity for input that cannot be measured, so it fails
/// any limit.
pub fn endpoint_error_pct(table_t: &[f64], table_v: &[f64], v_final: f64, swing: f64) -> f64 {
    if table_v.is_empty() || table_t.len() != table_v.len() || swing == 0.0 {
        return f64::INFINITY;
    }
    let error = (table_v[table_v.len() - 1] - v_final).abs() / swing.abs() * 100.0;
    if error.is_finite() {
        error
    } else {
        f64::INFINITY
    }
}

fn check_swing(label: &str, swing: f64) -> Result<()> {
    if !swing.is_finite() || swing == 0.0 {
        bail!("{label}: swing = {swing} V must be a finite, nonzero voltage");
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    const BAND: f64 = 0.005;

    fn close(actual: f64, expected: f64) -> bool {
        (actual - expected).abs() <= 1e-12 * expected.abs().max(1.0)
    }

    fn edge(t: &[f64], v: &[f64]) -> Edge {
        Edge {
            t: t.to_vec(),
            v: v.to_vec(),
        }
    }

    // Exponential rise on a grid that thins out with time
    fn exponential(swing: f64, tau: f64, step: f64, stop: f64) -> Edge {
        let mut t = vec![0.0];
        while t[t.len() - 1] < stop {
            let now = t[t.len() - 1];
            t.push(now + step * (1.0 + now / (4.0 * tau)));
        }
        let v = t
            .iter()
            .map(|&time| swing * (1.0 - (-time / tau).exp()))
            .collect();
        Edge { t, v }
    }

    #[test]
    fn settle_time_rising() {
        eprintln!("settle time: rising edge settles inside the band");
        let rising = edge(
            &[0.0, 1.0, 2.0, 3.0, 4.0, 5.0],
            &[0.0, 2.0, 3.0, 3.2, 3.29, 3.30],
        );
        let time = settle_time(&rising, 3.3, 3.3, BAND).unwrap();
        assert!(close(time, 3.0 + (3.3 - 0.0165 - 3.2) / 0.09), "{time}");
    }

    #[test]
    fn settle_time_band_limit() {
        eprintln!("settle time: last sample just outside the band fails");
        let outside = edge(&[0.0, 1.0, 2.0], &[0.0, 3.0, 3.3 - 0.0166]);
        let error = settle_time(&outside, 3.3, 3.3, BAND)
            .unwrap_err()
            .to_string();
        assert!(error.contains("last sample at 2 s"), "{error}");

        eprintln!("settle time: last sample just inside the band passes");
        let inside = edge(&[0.0, 1.0, 2.0], &[0.0, 3.0, 3.3 - 0.0164]);
        let time = settle_time(&inside, 3.3, 3.3, BAND).unwrap();
        assert!(time > 1.0 && time < 2.0, "{time}");
    }

    #[test]
    fn settle_time_overshoot() {
        eprintln!("settle time: overshoot re-entering the band gives the later time");
        let ringing = edge(&[0.0, 1.0, 2.0, 3.0, 4.0], &[0.0, 2.0, 3.5, 3.31, 3.30]);
        let time = settle_time(&ringing, 3.3, 3.3, BAND).unwrap();
        assert!(close(time, 2.0 + (3.5 - 3.3165) / 0.19), "{time}");
    }

    #[test]
    fn settle_time_falling() {
        eprintln!("settle time: falling edge");
        let falling = edge(&[0.0, 1.0, 2.0, 3.0, 4.0], &[3.3, 1.0, 0.2, 0.01, 0.0]);
        let time = settle_time(&falling, 0.0, -3.3, BAND).unwrap();
        assert!(close(time, 2.0 + (0.2 - 0.0165) / 0.19), "{time}");
    }

    #[test]
    fn settle_time_rejects_bad_inputs() {
        eprintln!("settle time: bad inputs fail");
        let rising = edge(&[0.0, 1.0, 2.0], &[0.0, 3.0, 3.3]);
        assert!(settle_time(&rising, 3.3, 0.0, BAND).is_err());
        assert!(settle_time(&rising, 3.3, 3.3, 0.0).is_err());
        assert!(settle_time(&rising, 3.3, 3.3, 1.0).is_err());
        assert!(settle_time(&rising, f64::NAN, 3.3, BAND).is_err());
        assert!(settle_time(&edge(&[0.0, 1.0, 2.0], &[0.0, 3.3]), 3.3, 3.3, BAND).is_err());
        assert!(settle_time(&edge(&[0.0, 2.0, 1.0], &[0.0, 3.0, 3.3]), 3.3, 3.3, BAND).is_err());
        let error = settle_time(
            &edge(&[0.0, 1.0, 2.0], &[0.0, f64::NAN, 3.3]),
            3.3,
            3.3,
            BAND,
        )
        .unwrap_err()
        .to_string();
        assert!(error.contains("value 1 is NaN"), "{error}");
    }

    #[test]
    fn reduce_keeps_ends_and_row_limit() {
        eprintln!("reduce: three exponential edges on their own grids");
        let edges = [
            exponential(3.30, 1.0e-9, 2.0e-11, 12e-9),
            exponential(2.97, 1.4e-9, 3.0e-11, 12e-9),
            exponential(3.63, 0.8e-9, 1.5e-11, 12e-9),
        ];
        let swings = [3.30, 2.97, 3.63];
        let settle: Vec<f64> = edges
            .iter()
            .zip(&swings)
            .map(|(edge, &swing)| settle_time(edge, swing, swing, BAND).unwrap())
            .collect();
        let t_end = settle.iter().cloned().fold(0.0, f64::max);
        eprintln!("reduce: settle times {settle:?}, t_end {t_end:e}");

        let reduced = reduce([&edges[0], &edges[1], &edges[2]], t_end, swings, 100).unwrap();
        assert_eq!(reduced.t.len(), 100);
        assert_eq!(reduced.t[0], 0.0);
        assert_eq!(reduced.t[99], t_end);
        assert!(reduced.t.windows(2).all(|pair| pair[1] > pair[0]));
        for (column, edge) in reduced.columns.iter().zip(&edges) {
            assert_eq!(column.len(), 100);
            assert_eq!(column[0], 0.0);
            assert!(close(column[99], interp(&edge.t, &edge.v, t_end)));
        }
        eprintln!("reduce: worst errors {:?}", reduced.worst_pct);
        assert!(reduced
            .worst_pct
            .iter()
            .all(|&worst| worst > 0.0 && worst < 0.5));

        eprintln!("reduce: reported error matches an independent measurement");
        for (index, (edge, swing)) in edges.iter().zip(&swings).enumerate() {
            let worst = edge
                .t
                .iter()
                .zip(&edge.v)
                .filter(|(&t, _)| t <= t_end)
                .map(|(&t, &v)| {
                    (interp(&reduced.t, &reduced.columns[index], t) - v).abs() / swing * 100.0
                })
                .fold(0.0, f64::max);
            assert!(close(reduced.worst_pct[index], worst));
        }

        eprintln!("reduce: fewer rows raise the error");
        let coarse = reduce([&edges[0], &edges[1], &edges[2]], t_end, swings, 20).unwrap();
        assert_eq!(coarse.t.len(), 20);
        assert!(coarse
            .worst_pct
            .iter()
            .zip(&reduced.worst_pct)
            .all(|(coarse, fine)| coarse > fine));
    }

    #[test]
    fn reduce_with_current_keeps_the_voltage_rows() {
        eprintln!("reduce with current: a ringing current takes no more than a quarter of the rows, and its worst error is measured");
        let t: Vec<f64> = (0..=400).map(|step| step as f64 * 0.01).collect();
        let v: Vec<f64> = t.iter().map(|&time| 1.0 - (-time / 0.5).exp()).collect();
        let ringing: Vec<f64> = t.iter().enumerate().map(|(index, &time)| 1e-3 * (-time).exp() * if index % 2 == 0 { 1.0 } else { -1.0 }).collect();
        let smooth: Vec<f64> = t.iter().map(|&time| 1e-3 * (-time).exp()).collect();
        let shape = edge(&t, &v);
        let edges = [&shape, &shape, &shape];
        let alone = reduce(edges, 4.0, [1.0; 3], 75).unwrap();
        let both = reduce_with_current(edges, [&ringing, &smooth, &ringing], 4.0, [1.0; 3], 100).unwrap();
        eprintln!("  voltage alone in 75 rows {:.4}%, with the current {:.4}%; current {:?}", alone.worst_pct[0], both.voltage.worst_pct[0], both.current_worst_pct);
        assert!(both.voltage.worst_pct.iter().all(|worst| *worst <= alone.worst_pct[0] + 1e-12));
        assert_eq!(both.current[1].len(), both.voltage.t.len());
        assert!(both.current_worst_pct[0] > both.current_worst_pct[1] && both.current_worst_pct[2] > both.current_worst_pct[1]);

        eprintln!("reduce with current: a current column of the wrong length or holding NaN fails");
        assert!(reduce_with_current(edges, [&ringing[1..], &smooth, &ringing], 4.0, [1.0; 3], 100).is_err());
        let mut broken = smooth.clone();
        broken[7] = f64::NAN;
        assert!(reduce_with_current(edges, [&ringing, &smooth, &broken], 4.0, [1.0; 3], 100).is_err());
    }

    #[test]
    fn reduce_worst_in_every_position() {
        // Midpoint bumps of 0.1, 0.2 and 0.3 V on a 1 V swing
        let bumped = |bump: f64| edge(&[0.0, 1.0, 2.0], &[0.0, 0.5 + bump, 1.0]);
        let bumps = [0.1, 0.2, 0.3];
        let orders = [
            [0, 1, 2],
            [0, 2, 1],
            [1, 0, 2],
            [1, 2, 0],
            [2, 0, 1],
            [2, 1, 0],
        ];
        for order in orders {
            eprintln!("reduce: worst column order {order:?}");
            let edges = order.map(|index| bumped(bumps[index]));
            let reduced = reduce([&edges[0], &edges[1], &edges[2]], 2.0, [1.0; 3], 2).unwrap();
            for position in 0..3 {
                assert!(close(
                    reduced.worst_pct[position],
                    bumps[order[position]] * 100.0
                ));
            }
        }

        eprintln!("reduce: a third row removes the bumps");
        let edges = bumps.map(bumped);
        let reduced = reduce([&edges[0], &edges[1], &edges[2]], 2.0, [1.0; 3], 3).unwrap();
        assert_eq!(reduced.t, vec![0.0, 1.0, 2.0]);
        assert_eq!(reduced.worst_pct, [0.0; 3]);
    }

    #[test]
    fn reduce_rejects_bad_inputs() {
        let full = edge(&[0.0, 1.0, 2.0, 5.0], &[0.0, 2.0, 3.0, 3.3]);
        let short = edge(&[0.0, 1.0, 2.0, 4.9], &[0.0, 2.0, 3.0, 3.3]);

        eprintln!("reduce: an edge shorter than t_end fails");
        let error = reduce([&full, &short, &full], 5.0, [3.3; 3], 100)
            .err()
            .unwrap()
            .to_string();
        assert!(
            error.contains("column 1") && error.contains("before t_end"),
            "{error}"
        );
        assert!(reduce([&full, &full, &full], 5.0, [3.3; 3], 100).is_ok());

        eprintln!("reduce: an edge starting after the input edge fails");
        let late = edge(&[0.1, 1.0, 2.0, 5.0], &[0.0, 2.0, 3.0, 3.3]);
        assert!(reduce([&full, &full, &late], 5.0, [3.3; 3], 100).is_err());

        eprintln!("reduce: bad swings, rows, times and samples fail");
        assert!(reduce([&full, &full, &full], 5.0, [3.3, 0.0, 3.3], 100).is_err());
        assert!(reduce([&full, &full, &full], 5.0, [3.3, 3.3, f64::NAN], 100).is_err());
        assert!(reduce([&full, &full, &full], 5.0, [3.3; 3], 1).is_err());
        assert!(reduce([&full, &full, &full], 0.0, [3.3; 3], 100).is_err());
        let uneven = edge(&[0.0, 1.0, 5.0], &[0.0, 3.3]);
        assert!(reduce([&uneven, &full, &full], 5.0, [3.3; 3], 100).is_err());
        let garbled = edge(&[0.0, 1.0, 5.0], &[0.0, f64::NAN, 3.3]);
        assert!(reduce([&full, &garbled, &full], 5.0, [3.3; 3], 100).is_err());
        let backwards = edge(&[0.0, 3.0, 2.0, 5.0], &[0.0, 2.0, 3.0, 3.3]);
        assert!(reduce([&full, &full, &backwards], 5.0, [3.3; 3], 100).is_err());
    }

    #[test]
    fn ramp_linear_edges() {
        eprintln!("ramp: linear rising edge off the sample grid");
        let t: Vec<f64> = (0..10).map(|k| 1.5 * k as f64).collect();
        let v: Vec<f64> = t.iter().map(|&time| (0.33 * time).min(3.3)).collect();
        let rising = ramp(&Edge { t, v }, 0.0, 3.3).unwrap();
        assert!(
            close(rising.dv, 1.98) && close(rising.dt, 6.0),
            "{} {}",
            rising.dv,
            rising.dt
        );

        eprintln!("ramp: linear falling edge");
        let t: Vec<f64> = (0..10).map(|k| 0.7 * k as f64).collect();
        let v: Vec<f64> = t.iter().map(|&time| (3.3 - 0.5 * time).max(0.0)).collect();
        let falling = ramp(&Edge { t, v }, 3.3, 0.0).unwrap();
        assert!(
            close(falling.dv, 1.98) && close(falling.dt, 5.28 - 1.32),
            "{} {}",
            falling.dv,
            falling.dt
        );
    }

    #[test]
    fn ramp_first_crossing() {
        eprintln!("ramp: ringing past 80% uses the first crossing");
        let ringing = edge(&[0.0, 1.0, 2.0, 3.0, 4.0], &[0.0, 1.0, 3.0, 2.0, 3.3]);
        let result = ramp(&ringing, 0.0, 3.3).unwrap();
        let t20 = 0.66;
        let t80 = 1.0 + (2.64 - 1.0) / 2.0;
        assert!(close(result.dt, t80 - t20), "{}", result.dt);
    }

    #[test]
    fn ramp_rejects_bad_edges() {
        eprintln!("ramp: an edge that never reaches 80% fails");
        let stalled = edge(&[0.0, 1.0, 2.0, 3.0], &[0.0, 1.0, 2.0, 2.63]);
        let error = ramp(&stalled, 0.0, 3.3).err().unwrap().to_string();
        assert!(error.contains("80%"), "{error}");
        let reaching = edge(&[0.0, 1.0, 2.0, 3.0], &[0.0, 1.0, 2.0, 2.65]);
        assert!(ramp(&reaching, 0.0, 3.3).is_ok());

        eprintln!("ramp: an edge already past 20% fails");
        let early = edge(&[0.0, 1.0, 2.0], &[1.0, 2.0, 3.3]);
        assert!(ramp(&early, 0.0, 3.3).is_err());

        eprintln!("ramp: zero swing and garbled edges fail");
        let rising = edge(&[0.0, 1.0, 2.0], &[0.0, 2.0, 3.3]);
        assert!(ramp(&rising, 1.0, 1.0).is_err());
        assert!(ramp(&rising, 0.0, f64::NAN).is_err());
        assert!(ramp(&edge(&[0.0, 1.0, 2.0], &[0.0, 2.0]), 0.0, 3.3).is_err());
        assert!(ramp(&edge(&[0.0, 1.0, 1.0], &[0.0, 2.0, 3.3]), 0.0, 3.3).is_err());
        assert!(ramp(&edge(&[0.0, 1.0, 2.0], &[0.0, f64::NAN, 3.3]), 0.0, 3.3).is_err());
    }

    #[test]
    fn endpoint_error() {
        eprintln!("endpoint error: known value, both swing signs");
        assert!(close(
            endpoint_error_pct(&[0.0, 1.0], &[0.0, 3.267], 3.3, 3.3),
            1.0
        ));
        assert!(close(
            endpoint_error_pct(&[0.0, 1.0], &[3.3, 0.033], 0.0, -3.3),
            1.0
        ));

        eprintln!("endpoint error: unmeasurable input is infinite");
        assert_eq!(endpoint_error_pct(&[], &[], 3.3, 3.3), f64::INFINITY);
        assert_eq!(
            endpoint_error_pct(&[0.0], &[0.0, 1.0], 3.3, 3.3),
            f64::INFINITY
        );
        assert_eq!(
            endpoint_error_pct(&[0.0, 1.0], &[0.0, 3.3], 3.3, 0.0),
            f64::INFINITY
        );
        assert_eq!(
            endpoint_error_pct(&[0.0, 1.0], &[0.0, f64::NAN], 3.3, 3.3),
            f64::INFINITY
        );
    }
}
