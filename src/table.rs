// I-V tables and corner merge

use anyhow::{bail, Result};

pub const CURRENT_FLOOR: f64 = 1e-4;

// Points closer than this fraction of the overall span share one row.
const MERGE_TOLERANCE: f64 = 1e-6;

#[derive(Clone, Debug)]
pub struct Curve {
    pub x: Vec<f64>,
    pub y: Vec<f64>,
}

impl Curve {
    pub fn new(x: Vec<f64>, y: Vec<f64>) -> Result<Curve> {
        check_points("curve", &x, &y)?;
        Ok(Curve { x, y })
    }

    pub fn at(&self, x: f64) -> f64 {
        interp(&self.x, &self.y, x)
    }
}

/// Linear interpolation, extended past either end with the slope of the
/// two outermost points. Returns NaN for empty or mismatched inputs.
pub fn interp(x: &[f64], y: &[f64], at: f64) -> f64 {
    if x.is_empty() || x.len() != y.len() {
        return f64::NAN;
    }
    if x.len() == 1 {
        return y[0];
    }

    // Find the interval, clamped to the outer two
    let above = x.partition_point(|&point| point <= at);
    let index = above.saturating_sub(1).min(x.len() - 2);

    // Return grid values exactly
    if at == x[index] {
        return y[index];
    }
    if at == x[index + 1] {
        return y[index + 1];
    }

    let slope = (y[index + 1] - y[index]) / (x[index + 1] - x[index]);
    y[index] + slope * (at - x[index])
}

#[derive(Clone, Debug)]
pub struct Sweeps {
    pub vcc: f64,
    pub v: Vec<f64>,
    pub hiz: Vec<f64>,
    pub hiz_vddio: Vec<f64>,
    pub low: Option<Vec<f64>>,
    pub high: Option<Vec<f64>>,
}

#[derive(Clone, Debug)]
pub struct CornerTables {
    pub vcc: f64,
    pub pulldown: Option<Curve>,
    pub pullup: Option<Curve>,
    pub gnd_clamp: Curve,
    pub power_clamp: Curve,
    pub rail: Curve,
}

pub fn corner_tables(sweeps: &Sweeps) -> Result<CornerTables> {
    let vcc = sweeps.vcc;
    if !(vcc.is_finite() && vcc > 0.0) {
        bail!("sweeps: vcc = {vcc} must be a positive number");
    }
    let v = &sweeps.v;
    check_points("high-impedance sweep (v, hiz)", v, &sweeps.hiz)?;
    check_same_length("high-impedance VDDIO current", &sweeps.hiz_vddio, v.len())?;
    if let Some(low) = &sweeps.low {
        check_same_length("output-low sweep", low, v.len())?;
    }
    if let Some(high) = &sweeps.high {
        check_same_length("output-high sweep", high, v.len())?;
    }

    // Require the full -Vcc to 2Vcc range
    let slack = 1e-3 * vcc;
    let (first, last) = (v[0], v[v.len() - 1]);
    if first > -vcc + slack || last < 2.0 * vcc - slack {
        bail!(
            "sweeps: pad voltage runs from {first} to {last} V, which does not cover -Vcc = {} to 2Vcc = {} V",
            -vcc,
            2.0 * vcc
        );
    }

    // Subtract the high-impedance current
    let pulldown = match &sweeps.low {
        Some(low) => {
            let y = low
                .iter()
                .zip(&sweeps.hiz)
                .map(|(on, off)| on - off)
                .collect();
            Some(Curve::new(v.clone(), y).map_err(|error| error.context("pulldown table"))?)
        }
        None => None,
    };
    let pullup = match &sweeps.high {
        Some(high) => {
            let y: Vec<f64> = high
                .iter()
                .zip(&sweeps.hiz)
                .map(|(on, off)| on - off)
                .collect();
            Some(against_vcc("pullup table", vcc, v, &y)?)
        }
        None => None,
    };

    // Split the high-impedance current at Vcc/2
    let split = vcc / 2.0;
    let gnd_part: Vec<f64> = v
        .iter()
        .zip(&sweeps.hiz)
        .map(|(&pad, &current)| if pad <= split { current } else { 0.0 })
        .collect();
    let power_part: Vec<f64> = v
        .iter()
        .zip(&sweeps.hiz)
        .map(|(&pad, &current)| if pad > split { current } else { 0.0 })
        .collect();
    let gnd_clamp =
        Curve::new(v.clone(), gnd_part).map_err(|error| error.context("GND clamp table"))?;
    let power_clamp = against_vcc("POWER clamp table", vcc, v, &power_part)?;

    // Add back the power clamp current that leaves through VDDIO
    let rail_current = sweeps
        .hiz_vddio
        .iter()
        .zip(&power_part)
        .map(|(vddio, clamp)| vddio + clamp)
        .collect();
    let rail =
        Curve::new(v.clone(), rail_current).map_err(|error| error.context("rail current table"))?;

    Ok(CornerTables {
        vcc,
        pulldown,
        pullup,
        gnd_clamp,
        power_clamp,
        rail,
    })
}

// Re-table a pad-voltage curve against Vcc - Vout, ascending
fn against_vcc(label: &str, vcc: f64, v: &[f64], y: &[f64]) -> Result<Curve> {
    let x = v.iter().rev().map(|pad| vcc - pad).collect();
    let y = y.iter().rev().copied().collect();
    Curve::new(x, y).map_err(|error| error.context(label.to_string()))
}

#[derive(Clone, Debug)]
pub struct Merged {
    pub x: Vec<f64>,
    pub columns: [Vec<f64>; 3],
    pub worst_pct: [f64; 3],
}

pub fn merge(curves: [&Curve; 3], max_rows: usize, floor: f64) -> Result<Merged> {
    check_floor(floor)?;
    for (index, curve) in curves.iter().enumerate() {
        check_points(&format!("merge column {index}"), &curve.x, &curve.y)?;
    }

    // Gather candidate rows, starting from every range end
    let own: Vec<Vec<f64>> = curves.iter().map(|curve| curve.x.clone()).collect();
    let ends: Vec<f64> = curves
        .iter()
        .flat_map(|curve| [curve.x[0], curve.x[curve.x.len() - 1]])
        .collect();
    let candidates = gather(&own, &ends);
    if candidates.ends.len() > max_rows {
        bail!(
            "merge: max_rows = {max_rows} is fewer than the {} range ends of the three columns",
            candidates.ends.len()
        );
    }

    // Sample each column on every candidate
    let tracks: Vec<Track> = curves
        .iter()
        .zip(&candidates.groups)
        .map(|(curve, groups)| Track {
            values: candidates.x.iter().map(|&x| curve.at(x)).collect(),
            samples: curve
                .x
                .iter()
                .zip(&curve.y)
                .zip(groups)
                .map(|((&x, &y), &candidate)| Sample {
                    candidate,
                    x,
                    y,
                    scale: y.abs().max(floor),
                })
                .collect(),
        })
        .collect();

    let (x, columns, worst_pct) = select_rows(&candidates.x, &candidates.ends, &tracks, max_rows).picked(&candidates.x, &tracks);
    Ok(Merged { x, columns, worst_pct })
}

pub fn clamp_split_error_pct(
    gnd: (&[f64], &[f64]),
    power: (&[f64], &[f64]),
    vcc: f64,
    v: &[f64],
    hiz: &[f64],
    floor: f64,
) -> Result<f64> {
    check_points("GND clamp table", gnd.0, gnd.1)?;
    check_points("POWER clamp table", power.0, power.1)?;
    check_points("high-impedance sweep (v, hiz)", v, hiz)?;
    check_floor(floor)?;
    if !vcc.is_finite() {
        bail!("clamp split check: vcc = {vcc} is not a finite number");
    }

    // Add the clamps as a simulator would
    let mut worst: f64 = 0.0;
    for (&pad, &current) in v.iter().zip(hiz) {
        let model = interp(gnd.0, gnd.1, pad) + interp(power.0, power.1, vcc - pad);
        let error = (model - current).abs() / current.abs().max(floor) * 100.0;
        if !error.is_finite() {
            bail!("clamp split check: error at {pad} V is {error}");
        }
        worst = worst.max(error);
    }
    Ok(worst)
}

/// Current below which the check at unseen points takes the transistor's current as this much, so
/// that its 5% bound is never tighter than the 0.1 mA current floor.
pub const UNSEEN_FLOOR: f64 = 2e-3;

/// The written tables of one column that an IBIS simulator adds for one state of the driver.
pub struct StateTables<'a> {
    pub gnd: (&'a [f64], &'a [f64]),
    pub power: (&'a [f64], &'a [f64]),
    pub driver: Option<Driver<'a>>,
}

/// The driver's table of a driven state: [Pulldown] against Vout, [Pullup] against Vcc - Vout.
pub enum Driver<'a> {
    Pulldown(&'a [f64], &'a [f64]),
    Pullup(&'a [f64], &'a [f64]),
}

impl StateTables<'_> {
    /// Pad current into the buffer at `pad`, read by linear interpolation.
    pub fn current(&self, vcc: f64, pad: f64) -> f64 {
        let clamps = interp(self.gnd.0, self.gnd.1, pad) + interp(self.power.0, self.power.1, vcc - pad);
        match &self.driver {
            None => clamps,
            Some(Driver::Pulldown(v, i)) => clamps + interp(v, i, pad),
            Some(Driver::Pullup(v, i)) => clamps + interp(v, i, vcc - pad),
        }
    }
}

/// Worst error of a state's tables against transistor points, in percent of the transistor's
/// current taken as at least `floor`, and the pad voltage where it lies.
pub fn state_error_pct(tables: &StateTables, vcc: f64, v: &[f64], current: &[f64], floor: f64) -> Result<(f64, f64)> {
    check_points("GND clamp table", tables.gnd.0, tables.gnd.1)?;
    check_points("POWER clamp table", tables.power.0, tables.power.1)?;
    match &tables.driver {
        Some(Driver::Pulldown(x, y)) => check_points("pulldown table", x, y)?,
        Some(Driver::Pullup(x, y)) => check_points("pullup table", x, y)?,
        None => {}
    }
    if v.len() == 1 && current.len() == 1 {
        check_finite("transistor point", &[v[0], current[0]])?;
    } else {
        check_points("transistor points (v, current)", v, current)?;
    }
    check_floor(floor)?;
    if !(vcc.is_finite() && vcc > 0.0) {
        bail!("state check: vcc = {vcc} must be a positive number");
    }

    // Compare at every point, keeping the first of equal errors
    let mut worst: Option<(f64, f64)> = None;
    for (&pad, &transistor) in v.iter().zip(current) {
        let error = (tables.current(vcc, pad) - transistor).abs() / transistor.abs().max(floor) * 100.0;
        if !error.is_finite() {
            bail!("state check: error at {pad} V is {error}");
        }
        if worst.is_none_or(|(largest, _)| error > largest) {
            worst = Some((error, pad));
        }
    }
    worst.ok_or_else(|| anyhow::anyhow!("state check: no transistor point"))
}

pub fn load_line(v: &[f64], current: &[f64], r_fixture: f64, v_fixture: f64) -> Result<f64> {
    check_points("load line buffer current", v, current)?;
    if !(r_fixture.is_finite() && r_fixture > 0.0) {
        bail!("load line: r_fixture = {r_fixture} must be a positive number");
    }
    if !v_fixture.is_finite() {
        bail!("load line: v_fixture = {v_fixture} is not a finite number");
    }

    // Compare buffer current with fixture current into the pad
    let excess: Vec<f64> = v
        .iter()
        .zip(current)
        .map(|(&pad, &buffer)| buffer - (v_fixture - pad) / r_fixture)
        .collect();

    // Collect zeros on samples and sign changes between them
    let mut crossings = Vec::new();
    for index in 0..v.len() {
        if excess[index] == 0.0 {
            crossings.push(v[index]);
        }
        if index + 1 < v.len() && excess[index] * excess[index + 1] < 0.0 {
            let (left, right) = (excess[index], excess[index + 1]);
            crossings.push(v[index] + left * (v[index + 1] - v[index]) / (left - right));
        }
    }

    if crossings.len() != 1 {
        bail!(
            "load line: {} crossings of the {r_fixture} ohm line to {v_fixture} V between {} and {} V, exactly one is needed",
            crossings.len(),
            v[0],
            v[v.len() - 1]
        );
    }
    Ok(crossings[0])
}

// Row selection shared with the waveform tables

pub(crate) struct Sample {
    pub candidate: usize,
    pub x: f64,
    pub y: f64,
    pub scale: f64,
}

pub(crate) struct Track {
    pub values: Vec<f64>,
    pub samples: Vec<Sample>,
}

pub(crate) struct Candidates {
    pub x: Vec<f64>,
    pub ends: Vec<usize>,
    pub groups: Vec<Vec<usize>>,
}

pub(crate) struct Selection {
    pub rows: Vec<usize>,
    pub worst_pct: Vec<f64>,
}

/// Axis, three columns and worst errors of the picked rows.
pub(crate) type Picked = (Vec<f64>, [Vec<f64>; 3], [f64; 3]);

impl Selection {
    pub(crate) fn picked(&self, axis: &[f64], tracks: &[Track]) -> Picked {
        let column = |index: usize| -> Vec<f64> { self.rows.iter().map(|&row| tracks[index].values[row]).collect() };
        (
            self.rows.iter().map(|&row| axis[row]).collect(),
            [column(0), column(1), column(2)],
            [self.worst_pct[0], self.worst_pct[1], self.worst_pct[2]],
        )
    }
}

/// Sorts the union of every track's own points and the ends into candidate
/// rows. Points closer than a millionth of the span share one candidate,
/// because they would print as one value. An end is preferred as the value of
/// its group, so the ends are written as swept.
pub(crate) fn gather(own: &[Vec<f64>], ends: &[f64]) -> Candidates {
    gather_within(own, ends, 0.0)
}

/// As `gather`, and points closer than `relative` of their own magnitude also share a candidate.
pub(crate) fn gather_within(own: &[Vec<f64>], ends: &[f64], relative: f64) -> Candidates {
    let mut entries: Vec<(f64, Option<(usize, usize)>)> = ends.iter().map(|&x| (x, None)).collect();
    for (track, points) in own.iter().enumerate() {
        entries.extend(
            points
                .iter()
                .enumerate()
                .map(|(index, &x)| (x, Some((track, index)))),
        );
    }
    entries.sort_by(|a, b| a.0.total_cmp(&b.0));

    let low = entries.first().map_or(0.0, |entry| entry.0);
    let high = entries.last().map_or(0.0, |entry| entry.0);
    let tolerance = MERGE_TOLERANCE * (high - low);

    let mut x: Vec<f64> = Vec::new();
    let mut end_rows = Vec::new();
    let mut rep_is_end: Vec<bool> = Vec::new();
    let mut group_start = f64::NEG_INFINITY;
    let mut groups: Vec<Vec<usize>> = own.iter().map(|points| vec![0; points.len()]).collect();
    for (value, owner) in entries {
        // Open a group or join the current one
        if x.is_empty() || value - group_start > tolerance.max(relative * group_start.abs()) {
            x.push(value);
            rep_is_end.push(owner.is_none());
            group_start = value;
        } else if owner.is_none() && !rep_is_end[x.len() - 1] {
            let last = x.len() - 1;
            x[last] = value;
            rep_is_end[last] = true;
        }

        let group = x.len() - 1;
        match owner {
            Some((track, index)) => groups[track][index] = group,
            None => end_rows.push(group),
        }
    }
    end_rows.dedup();

    Candidates {
        x,
        ends: end_rows,
        groups,
    }
}

/// Adds, one at a time, the candidate where the largest error lies until
/// max_rows are chosen, no candidate is left or every track is exact.
pub(crate) fn select_rows(
    candidates: &[f64],
    initial: &[usize],
    tracks: &[Track],
    max_rows: usize,
) -> Selection {
    let mut chosen = vec![false; candidates.len()];
    for &row in initial {
        chosen[row] = true;
    }

    loop {
        let rows: Vec<usize> = (0..candidates.len()).filter(|&row| chosen[row]).collect();
        let x: Vec<f64> = rows.iter().map(|&row| candidates[row]).collect();

        // Measure every track at its own points
        let mut worst_pct = vec![0.0; tracks.len()];
        let mut pick: Option<(f64, usize)> = None;
        for (track, worst) in tracks.iter().zip(worst_pct.iter_mut()) {
            let y: Vec<f64> = rows.iter().map(|&row| track.values[row]).collect();
            for sample in &track.samples {
                // Report an unmeasurable point as infinite so it fails any limit
                let error = (interp(&x, &y, sample.x) - sample.y).abs() / sample.scale * 100.0;
                let error = if error.is_nan() { f64::INFINITY } else { error };
                if error > *worst {
                    *worst = error;
                }
                if !chosen[sample.candidate] && error > pick.map_or(0.0, |(best, _)| best) {
                    pick = Some((error, sample.candidate));
                }
            }
        }

        // Stop at the row limit or when nothing is left to gain
        match pick {
            Some((_, row)) if rows.len() < max_rows => chosen[row] = true,
            _ => return Selection { rows, worst_pct },
        }
    }
}

// Input checks

pub(crate) fn check_finite(label: &str, values: &[f64]) -> Result<()> {
    if let Some((index, value)) = values
        .iter()
        .enumerate()
        .find(|(_, value)| !value.is_finite())
    {
        bail!("{label}: value {index} is {value}, not a finite number");
    }
    Ok(())
}

pub(crate) fn check_points(label: &str, x: &[f64], y: &[f64]) -> Result<()> {
    if x.len() != y.len() {
        bail!("{label}: {} axis points but {} values", x.len(), y.len());
    }
    if x.len() < 2 {
        bail!("{label}: {} points, at least 2 are needed", x.len());
    }
    check_finite(&format!("{label} axis"), x)?;
    check_finite(&format!("{label} values"), y)?;
    if let Some(index) = (1..x.len()).find(|&index| x[index] <= x[index - 1]) {
        bail!(
            "{label}: axis is not ascending at point {index} ({} after {})",
            x[index],
            x[index - 1]
        );
    }
    Ok(())
}

fn check_same_length(label: &str, values: &[f64], expected: usize) -> Result<()> {
    if values.len() != expected {
        bail!(
            "{label}: {} values for {expected} sweep points",
            values.len()
        );
    }
    check_finite(label, values)
}

fn check_floor(floor: f64) -> Result<()> {
    if !(floor.is_finite() && floor > 0.0) {
        bail!("current floor = {floor} must be a positive number");
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    const LIMIT_PCT: f64 = 1.0;

    fn close(actual: f64, expected: f64) -> bool {
        (actual - expected).abs() <= 1e-12 * expected.abs().max(1.0)
    }

    fn sweep_axis(vcc: f64) -> Vec<f64> {
        (0..100)
            .map(|k| -vcc + k as f64 * 3.0 * vcc / 99.0)
            .collect()
    }

    // Clamp diodes to both rails, a little leakage
    fn hiz_current(vcc: f64, pad: f64) -> f64 {
        let below = (-pad).max(0.0);
        let above = (pad - vcc).max(0.0);
        -0.02 * below * below + 0.03 * above * above + 1e-9 * pad
    }

    fn synthetic(vcc: f64) -> Sweeps {
        let v = sweep_axis(vcc);
        let hiz: Vec<f64> = v.iter().map(|&pad| hiz_current(vcc, pad)).collect();
        let hiz_vddio = v
            .iter()
            .zip(&hiz)
            .map(|(&pad, &current)| if pad > vcc { -current + 2e-6 } else { 2e-6 })
            .collect();
        let low = v
            .iter()
            .zip(&hiz)
            .map(|(&pad, &current)| 0.04 * (pad / 0.8).tanh() + current)
            .collect();
        let high = v
            .iter()
            .zip(&hiz)
            .map(|(&pad, &current)| -0.035 * ((vcc - pad) / 0.9).tanh() + current)
            .collect();
        Sweeps {
            vcc,
            v,
            hiz,
            hiz_vddio,
            low: Some(low),
            high: Some(high),
        }
    }

    #[test]
    fn interp_inside_and_beyond() {
        eprintln!("interp: off grid, on grid, last interval, both ends");
        let x = [0.0, 1.0, 3.0, 4.5];
        let y = [2.0, -1.0, 5.0, 11.0];
        assert!(close(interp(&x, &y, 2.5), 3.5));
        assert_eq!(interp(&x, &y, 1.0), -1.0);
        assert_eq!(interp(&x, &y, 4.5), 11.0);
        assert!(close(interp(&x, &y, 4.0), 9.0));
        assert!(close(interp(&x, &y, -1.0), 5.0));
        assert!(close(interp(&x, &y, 5.5), 15.0));

        eprintln!("interp: empty and mismatched inputs give NaN");
        assert!(interp(&[], &[], 1.0).is_nan());
        assert!(interp(&x, &y[..3], 1.0).is_nan());
    }

    #[test]
    fn curve_rejects_bad_points() {
        eprintln!("curve: bad inputs fail");
        let error = Curve::new(vec![0.0, 1.0, 2.0], vec![1.0, 2.0])
            .unwrap_err()
            .to_string();
        assert!(error.contains("3 axis points but 2 values"), "{error}");
        let error = Curve::new(vec![0.0, 1.0], vec![1.0, f64::NAN])
            .unwrap_err()
            .to_string();
        assert!(error.contains("value 1 is NaN"), "{error}");
        let error = Curve::new(vec![0.0, 2.0, 1.0], vec![1.0, 2.0, 3.0])
            .unwrap_err()
            .to_string();
        assert!(error.contains("not ascending at point 2"), "{error}");
        assert!(Curve::new(vec![0.0, 0.0], vec![1.0, 2.0]).is_err());
        assert!(Curve::new(vec![0.0], vec![1.0]).is_err());
        assert!(Curve::new(vec![0.0, 1.0], vec![1.0, 2.0]).is_ok());
    }

    fn three_curves() -> [Curve; 3] {
        [
            Curve::new(
                vec![-3.0, -1.0, 0.5, 2.0, 4.0],
                vec![-0.30, -0.05, 0.02, 0.09, 0.20],
            )
            .unwrap(),
            Curve::new(
                vec![-2.5, -0.5, 1.0, 3.0, 4.5],
                vec![-0.25, -0.04, 0.03, 0.12, 0.17],
            )
            .unwrap(),
            Curve::new(
                vec![-3.5, -1.5, 0.0, 2.5, 5.0],
                vec![-0.40, -0.10, 0.01, 0.15, 0.31],
            )
            .unwrap(),
        ]
    }

    #[test]
    fn merge_keeps_ends_and_extrapolates() {
        eprintln!("merge: six rows hold exactly the six range ends");
        let [a, b, c] = three_curves();
        let merged = merge([&a, &b, &c], 6, CURRENT_FLOOR).unwrap();
        assert_eq!(merged.x, vec![-3.5, -3.0, -2.5, 4.0, 4.5, 5.0]);

        eprintln!("merge: off-grid rows and last intervals");
        assert!(close(merged.columns[0][2], -0.2375));
        assert!(close(merged.columns[1][3], 0.12 + 1.0 * 0.05 / 1.5));
        assert!(close(merged.columns[2][4], 0.15 + 2.0 * 0.16 / 2.5));
        assert_eq!(merged.columns[0][1], -0.30);
        assert_eq!(merged.columns[2][5], 0.31);

        eprintln!("merge: extrapolation uses each column's own outer slope");
        assert!(close(merged.columns[0][0], -0.30 - 0.5 * 0.125));
        assert!(close(merged.columns[0][5], 0.20 + 1.0 * 0.055));
        assert!(close(merged.columns[1][0], -0.25 - 1.0 * 0.21 / 2.0));
        assert!(close(merged.columns[1][5], 0.17 + 0.5 * 0.05 / 1.5));

        eprintln!("merge: one row short of the ends fails");
        let error = merge([&a, &b, &c], 5, CURRENT_FLOOR)
            .err()
            .unwrap()
            .to_string();
        assert!(error.contains("max_rows = 5"), "{error}");
    }

    #[test]
    fn merge_adds_rows_where_error_is_largest() {
        eprintln!("merge: greedy rows from the union of own points");
        let [a, b, c] = three_curves();
        let merged = merge([&a, &b, &c], 9, CURRENT_FLOOR).unwrap();
        assert_eq!(merged.x.len(), 9);
        for curve in [&a, &b, &c] {
            assert!(merged.x.contains(&curve.x[0]) && merged.x.contains(&curve.x[4]));
        }

        eprintln!("merge: reported error matches an independent measurement");
        for (index, curve) in [&a, &b, &c].iter().enumerate() {
            let worst = curve
                .x
                .iter()
                .zip(&curve.y)
                .map(|(&x, &y)| {
                    (interp(&merged.x, &merged.columns[index], x) - y).abs()
                        / y.abs().max(CURRENT_FLOOR)
                        * 100.0
                })
                .fold(0.0, f64::max);
            assert!(
                close(merged.worst_pct[index], worst),
                "{index}: {} vs {worst}",
                merged.worst_pct[index]
            );
        }

        eprintln!("merge: every own point as a row is exact");
        let merged = merge([&a, &b, &c], 100, CURRENT_FLOOR).unwrap();
        assert!(merged.x.len() <= 15);
        assert_eq!(merged.worst_pct, [0.0; 3]);
    }

    #[test]
    fn merge_never_exceeds_row_limit() {
        eprintln!("merge: three 100-point sweeps into 100 rows");
        let curves: Vec<Curve> = [3.30, 2.97, 3.63]
            .iter()
            .map(|&vcc| {
                let x = sweep_axis(vcc);
                let y = x
                    .iter()
                    .map(|&pad| 0.04 * (pad / (0.25 * vcc)).tanh() + hiz_current(vcc, pad))
                    .collect();
                Curve::new(x, y).unwrap()
            })
            .collect();
        let merged = merge([&curves[0], &curves[1], &curves[2]], 100, CURRENT_FLOOR).unwrap();
        assert_eq!(merged.x.len(), 100);
        for column in &merged.columns {
            assert_eq!(column.len(), 100);
        }
        assert!(merged.x.windows(2).all(|pair| pair[1] > pair[0]));
        eprintln!("merge: worst errors {:?}", merged.worst_pct);
        assert!(merged.worst_pct.iter().all(|&worst| worst < LIMIT_PCT));

        eprintln!("merge: 99 rows also respected");
        let merged = merge([&curves[0], &curves[1], &curves[2]], 99, CURRENT_FLOOR).unwrap();
        assert_eq!(merged.x.len(), 99);
    }

    #[test]
    fn merge_joins_nearly_equal_points() {
        eprintln!("merge: points a rounding error apart share a row");
        let a = Curve::new(vec![-1.0, 4.4e-16, 1.0], vec![1.0, 3.0, 2.0]).unwrap();
        let b = Curve::new(vec![-1.0, -2.2e-16, 1.0], vec![1.5, 3.5, 2.5]).unwrap();
        let c = Curve::new(vec![-1.0, 0.0, 1.0], vec![0.5, 2.5, 1.5]).unwrap();
        let merged = merge([&a, &b, &c], 100, CURRENT_FLOOR).unwrap();
        assert_eq!(merged.x.len(), 3);
        assert!(merged.worst_pct.iter().all(|&worst| worst < 1e-9));
    }

    #[test]
    fn merge_worst_in_every_position() {
        // Bumps of 0.1, 0.2 and 0.3 on a level of 1 leave 1/11, 1/6 and 3/13
        let bumped =
            |bump: f64| Curve::new(vec![0.0, 1.0, 2.0], vec![1.0, 1.0 + bump, 1.0]).unwrap();
        let expected = |bump: f64| bump / (1.0 + bump) * 100.0;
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
            eprintln!("merge: worst column order {order:?}");
            let curves = order.map(|index| bumped(bumps[index]));
            let merged = merge([&curves[0], &curves[1], &curves[2]], 2, CURRENT_FLOOR).unwrap();
            for position in 0..3 {
                assert!(close(
                    merged.worst_pct[position],
                    expected(bumps[order[position]])
                ));
            }
            let worst_position = order.iter().position(|&index| index == 2).unwrap();
            let largest = merged.worst_pct.iter().cloned().fold(0.0, f64::max);
            assert_eq!(merged.worst_pct[worst_position], largest);
        }
    }

    #[test]
    fn merge_rejects_bad_inputs() {
        eprintln!("merge: bad floor and bad curves fail");
        let [a, b, c] = three_curves();
        assert!(merge([&a, &b, &c], 100, 0.0).is_err());
        assert!(merge([&a, &b, &c], 100, -1e-4).is_err());
        assert!(merge([&a, &b, &c], 100, f64::NAN).is_err());
        let short = Curve {
            x: vec![0.0, 1.0, 2.0],
            y: vec![1.0, 2.0],
        };
        let error = merge([&a, &short, &c], 100, CURRENT_FLOOR)
            .err()
            .unwrap()
            .to_string();
        assert!(error.contains("merge column 1"), "{error}");
        let garbled = Curve {
            x: vec![0.0, f64::NAN],
            y: vec![1.0, 2.0],
        };
        assert!(merge([&garbled, &b, &c], 100, CURRENT_FLOOR).is_err());
        let descending = Curve {
            x: vec![1.0, 0.0],
            y: vec![1.0, 2.0],
        };
        assert!(merge([&a, &b, &descending], 100, CURRENT_FLOOR).is_err());
    }

    #[test]
    fn corner_tables_subtract_and_split() {
        eprintln!("corner tables: synthetic tt sweep");
        let vcc = 3.3;
        let sweeps = synthetic(vcc);
        let tables = corner_tables(&sweeps).unwrap();
        let n = sweeps.v.len();
        let low = sweeps.low.as_ref().unwrap();
        let high = sweeps.high.as_ref().unwrap();

        eprintln!("corner tables: pulldown subtracts the high-impedance current");
        let pulldown = tables.pulldown.as_ref().unwrap();
        assert_eq!(pulldown.x, sweeps.v);
        for ((table, on), off) in pulldown.y.iter().zip(low).zip(&sweeps.hiz) {
            assert_eq!(*table, on - off);
        }

        eprintln!("corner tables: pullup against Vcc - Vout, ascending");
        let pullup = tables.pullup.as_ref().unwrap();
        assert!(pullup.x.windows(2).all(|pair| pair[1] > pair[0]));
        assert!(close(pullup.x[0], -vcc) && close(pullup.x[n - 1], 2.0 * vcc));
        for (k, (on, off)) in high.iter().zip(&sweeps.hiz).enumerate() {
            let row = n - 1 - k;
            assert_eq!(pullup.x[row], vcc - sweeps.v[k]);
            assert_eq!(pullup.y[row], on - off);
        }

        eprintln!("corner tables: clamps split at Vcc/2");
        let power = &tables.power_clamp;
        assert!(power.x.windows(2).all(|pair| pair[1] > pair[0]));
        for k in 0..n {
            let row = n - 1 - k;
            assert_eq!(power.x[row], vcc - sweeps.v[k]);
            if sweeps.v[k] > vcc / 2.0 {
                assert_eq!(power.y[row], sweeps.hiz[k]);
                assert_eq!(tables.gnd_clamp.y[k], 0.0);
            } else {
                assert_eq!(power.y[row], 0.0);
                assert_eq!(tables.gnd_clamp.y[k], sweeps.hiz[k]);
            }
        }

        eprintln!("corner tables: rail current removes the power clamp");
        for k in 0..n {
            let part = if sweeps.v[k] > vcc / 2.0 {
                sweeps.hiz[k]
            } else {
                0.0
            };
            assert_eq!(tables.rail.y[k], sweeps.hiz_vddio[k] + part);
        }
        let last = n - 1;
        assert!(
            (tables.rail.y[last] - 2e-6).abs() < 1e-12,
            "{}",
            tables.rail.y[last]
        );
    }

    #[test]
    fn corner_tables_without_drivers() {
        eprintln!("corner tables: input-only configuration");
        let mut sweeps = synthetic(2.97);
        sweeps.low = None;
        sweeps.high = None;
        let tables = corner_tables(&sweeps).unwrap();
        assert!(tables.pulldown.is_none() && tables.pullup.is_none());
    }

    #[test]
    fn corner_tables_reject_bad_sweeps() {
        eprintln!("corner tables: bad sweeps fail");
        let mut sweeps = synthetic(3.3);
        sweeps.hiz.pop();
        assert!(corner_tables(&sweeps).is_err());

        let mut sweeps = synthetic(3.3);
        sweeps.hiz_vddio.pop();
        let error = corner_tables(&sweeps).err().unwrap().to_string();
        assert!(error.contains("VDDIO"), "{error}");

        let mut sweeps = synthetic(3.3);
        sweeps.low.as_mut().unwrap()[7] = f64::NAN;
        let error = corner_tables(&sweeps).err().unwrap().to_string();
        assert!(
            error.contains("output-low") && error.contains("value 7"),
            "{error}"
        );

        let mut sweeps = synthetic(3.3);
        sweeps.high.as_mut().unwrap().push(0.0);
        assert!(corner_tables(&sweeps).is_err());

        let mut sweeps = synthetic(3.3);
        sweeps.v.swap(10, 11);
        assert!(corner_tables(&sweeps).is_err());

        let mut sweeps = synthetic(3.3);
        sweeps.vcc = 0.0;
        assert!(corner_tables(&sweeps).is_err());

        eprintln!("corner tables: a sweep short of 2Vcc fails");
        let mut sweeps = synthetic(3.3);
        let n = sweeps.v.len();
        sweeps.v[n - 1] = 6.59;
        let error = corner_tables(&sweeps).err().unwrap().to_string();
        assert!(error.contains("does not cover"), "{error}");
        sweeps.v[n - 1] = 6.598;
        assert!(corner_tables(&sweeps).is_ok());
    }

    fn split_check(tables: &CornerTables, sweeps: &Sweeps) -> Result<f64> {
        clamp_split_error_pct(
            (&tables.gnd_clamp.x, &tables.gnd_clamp.y),
            (&tables.power_clamp.x, &tables.power_clamp.y),
            sweeps.vcc,
            &sweeps.v,
            &sweeps.hiz,
            CURRENT_FLOOR,
        )
    }

    #[test]
    fn clamp_split_reproduces_sweep() {
        eprintln!("clamp split: split tables add back exactly");
        let sweeps = synthetic(3.63);
        let mut tables = corner_tables(&sweeps).unwrap();
        assert_eq!(split_check(&tables, &sweeps).unwrap(), 0.0);

        eprintln!("clamp split: double counting above Vcc/2 is caught");
        let saved = tables.gnd_clamp.y.clone();
        tables.gnd_clamp.y = sweeps.hiz.clone();
        let error = split_check(&tables, &sweeps).unwrap();
        eprintln!("clamp split: double counting gives {error:.1}%");
        assert!(error > 50.0);

        eprintln!("clamp split: just past and just under 1%");
        let current = sweeps.hiz[0];
        assert!(current.abs() > 10.0 * CURRENT_FLOOR);
        tables.gnd_clamp.y = saved.clone();
        tables.gnd_clamp.y[0] = current * 1.0101;
        assert!(split_check(&tables, &sweeps).unwrap() > LIMIT_PCT);
        tables.gnd_clamp.y[0] = current * 1.0099;
        assert!(split_check(&tables, &sweeps).unwrap() < LIMIT_PCT);
    }

    #[test]
    fn clamp_split_floor_both_ways() {
        let vcc = 2.0;
        let v = vec![-2.0, -1.0, 0.0, 0.5, 1.5, 3.0, 4.0];
        let power = (vec![-2.0, 0.5, 1.5], vec![0.0, 0.0, 0.0]);

        eprintln!("clamp split: current below the floor is scaled by the floor");
        let hiz = vec![0.0, 0.0, 1e-6, 0.0, 0.0, 0.0, 0.0];
        let gnd = (v.clone(), vec![0.0, 0.0, 1e-6 + 0.5e-6, 0.0, 0.0, 0.0, 0.0]);
        let error = clamp_split_error_pct(
            (&gnd.0, &gnd.1),
            (&power.0, &power.1),
            vcc,
            &v,
            &hiz,
            CURRENT_FLOOR,
        )
        .unwrap();
        assert!(close(error, 0.5), "{error}");

        eprintln!("clamp split: current above the floor is scaled by itself");
        let hiz = vec![0.0, 0.0, 1e-2, 0.0, 0.0, 0.0, 0.0];
        let gnd = (v.clone(), vec![0.0, 0.0, 1e-2 + 5e-5, 0.0, 0.0, 0.0, 0.0]);
        let error = clamp_split_error_pct(
            (&gnd.0, &gnd.1),
            (&power.0, &power.1),
            vcc,
            &v,
            &hiz,
            CURRENT_FLOOR,
        )
        .unwrap();
        assert!((error - 0.5).abs() < 1e-9, "{error}");
    }

    #[test]
    fn state_error_by_hand() {
        let gnd = (vec![-2.0, -1.0, 0.0, 2.0], vec![-0.2, -0.05, 0.0, 0.0]);
        let power = (vec![-2.0, 0.0, 2.0], vec![0.3, 0.0, 0.0]);
        let pulldown = (vec![-1.0, 0.0, 1.0, 2.0], vec![-0.01, 0.0, 0.01, 0.012]);
        let pullup = (vec![-2.0, -1.0, 0.0, 1.0], vec![-0.04, -0.02, 0.0, 0.01]);

        eprintln!("state check: output low at -0.5 V adds -25 mA of GND clamp and -5 mA of pulldown against -31.5 mA");
        let low = StateTables { gnd: (&gnd.0, &gnd.1), power: (&power.0, &power.1), driver: Some(Driver::Pulldown(&pulldown.0, &pulldown.1)) };
        let (error, at) = state_error_pct(&low, 1.0, &[-0.5], &[-0.0315], UNSEEN_FLOOR).unwrap();
        assert!((error - 100.0 * 0.0015 / 0.0315).abs() < 1e-9 && at == -0.5, "{error}");

        eprintln!("state check: output high at 2 V reads the POWER clamp and the pullup at Vcc - V = -1 V");
        let high = StateTables { gnd: (&gnd.0, &gnd.1), power: (&power.0, &power.1), driver: Some(Driver::Pullup(&pullup.0, &pullup.1)) };
        let (error, _) = state_error_pct(&high, 1.0, &[2.0], &[0.1], UNSEEN_FLOOR).unwrap();
        assert!((error - 30.0).abs() < 1e-9, "{error}");

        eprintln!("state check: driver off adds the two clamps alone");
        let off = StateTables { gnd: (&gnd.0, &gnd.1), power: (&power.0, &power.1), driver: None };
        assert!((off.current(1.0, 2.0) - 0.15).abs() < 1e-12 && (off.current(1.0, -1.5) + 0.125).abs() < 1e-12);
    }

    #[test]
    fn state_error_floor_and_worst() {
        let x = vec![-1.0, 0.0];
        let zero = vec![0.0, 0.0];
        let flat = |current: f64| vec![current, current];

        eprintln!("state check: 0.1 mA off at 1.8 mA is taken against the 2 mA floor, at 2.1 mA against itself");
        let below = flat(-1.9e-3);
        let tables = StateTables { gnd: (&x, &below), power: (&x, &zero), driver: None };
        let (error, _) = state_error_pct(&tables, 1.0, &[-0.5], &[-1.8e-3], UNSEEN_FLOOR).unwrap();
        assert!((error - 5.0).abs() < 1e-9, "{error}");
        let above = flat(-2.2e-3);
        let tables = StateTables { gnd: (&x, &above), power: (&x, &zero), driver: None };
        let (error, _) = state_error_pct(&tables, 1.0, &[-0.5], &[-2.1e-3], UNSEEN_FLOOR).unwrap();
        assert!((error - 100.0 / 21.0).abs() < 1e-9, "{error}");

        eprintln!("state check: the larger error wins in either order, with its own pad voltage");
        let level = flat(-0.05);
        let tables = StateTables { gnd: (&x, &level), power: (&x, &zero), driver: None };
        let (first, at_first) = state_error_pct(&tables, 1.0, &[-0.5, 2.0], &[-0.04, -0.06], UNSEEN_FLOOR).unwrap();
        let (second, at_second) = state_error_pct(&tables, 1.0, &[-0.5, 2.0], &[-0.06, -0.04], UNSEEN_FLOOR).unwrap();
        assert!((first - 25.0).abs() < 1e-9 && (second - 25.0).abs() < 1e-9, "{first} {second}");
        assert_eq!((at_first, at_second), (-0.5, 2.0));
    }

    #[test]
    fn state_error_rejects_bad_inputs() {
        let x = vec![-1.0, 0.0];
        let y = vec![-1e-3, 0.0];
        let tables = StateTables { gnd: (&x, &y), power: (&x, &y), driver: None };
        for (label, v, current, vcc, floor) in [
            ("no point", vec![], vec![], 1.0, UNSEEN_FLOOR),
            ("one current short", vec![-0.5, 2.0], vec![-1e-3], 1.0, UNSEEN_FLOOR),
            ("a current that is not a number", vec![-0.5, 2.0], vec![f64::NAN, 1e-3], 1.0, UNSEEN_FLOOR),
            ("points out of order", vec![2.0, -0.5], vec![1e-3, -1e-3], 1.0, UNSEEN_FLOOR),
            ("no Vcc", vec![-0.5, 2.0], vec![-1e-3, 1e-3], f64::NAN, UNSEEN_FLOOR),
            ("no floor", vec![-0.5, 2.0], vec![-1e-3, 1e-3], 1.0, 0.0),
        ] {
            eprintln!("state check: {label} fails");
            assert!(state_error_pct(&tables, vcc, &v, &current, floor).is_err(), "{label}");
        }

        eprintln!("state check: a driver table that does not rise fails");
        let bent = vec![0.0, -1.0];
        let tables = StateTables { gnd: (&x, &y), power: (&x, &y), driver: Some(Driver::Pullup(&bent, &y)) };
        assert!(format!("{:#}", state_error_pct(&tables, 1.0, &[-0.5], &[-1e-3], UNSEEN_FLOOR).unwrap_err()).contains("pullup table"));
    }

    #[test]
    fn clamp_split_rejects_bad_inputs() {
        eprintln!("clamp split: bad inputs fail");
        let sweeps = synthetic(3.3);
        let tables = corner_tables(&sweeps).unwrap();
        let gnd = (&tables.gnd_clamp.x[..], &tables.gnd_clamp.y[..]);
        let power = (&tables.power_clamp.x[..], &tables.power_clamp.y[..]);
        assert!(
            clamp_split_error_pct(gnd, power, 3.3, &sweeps.v, &sweeps.hiz[1..], CURRENT_FLOOR)
                .is_err()
        );
        assert!(clamp_split_error_pct(gnd, power, 3.3, &sweeps.v, &sweeps.hiz, 0.0).is_err());
        assert!(
            clamp_split_error_pct(gnd, power, f64::NAN, &sweeps.v, &sweeps.hiz, CURRENT_FLOOR)
                .is_err()
        );
        let mut hiz = sweeps.hiz.clone();
        hiz[3] = f64::NAN;
        assert!(clamp_split_error_pct(gnd, power, 3.3, &sweeps.v, &hiz, CURRENT_FLOOR).is_err());
        let reversed: Vec<f64> = tables.gnd_clamp.x.iter().rev().copied().collect();
        assert!(clamp_split_error_pct(
            (&reversed, gnd.1),
            power,
            3.3,
            &sweeps.v,
            &sweeps.hiz,
            CURRENT_FLOOR
        )
        .is_err());
        assert!(clamp_split_error_pct(
            gnd,
            (power.0, &power.1[1..]),
            3.3,
            &sweeps.v,
            &sweeps.hiz,
            CURRENT_FLOOR
        )
        .is_err());
    }

    #[test]
    fn load_line_known_answer() {
        eprintln!("load line: 30 ohm buffer against 50 ohm to 3.3 V");
        let v = sweep_axis(3.3);
        let current: Vec<f64> = v.iter().map(|pad| pad / 30.0).collect();
        let pad = load_line(&v, &current, 50.0, 3.3).unwrap();
        assert!((pad - 1.2375).abs() < 1e-12, "{pad}");

        eprintln!("load line: crossing exactly on a sample counts once");
        let v = [-1.0, 0.0, 1.0, 2.0, 3.0];
        let current: Vec<f64> = v.iter().map(|pad| pad / 50.0).collect();
        assert_eq!(load_line(&v, &current, 50.0, 2.0).unwrap(), 1.0);
    }

    #[test]
    fn load_line_needs_one_crossing() {
        let v = sweep_axis(3.3);

        eprintln!("load line: no crossing fails");
        let current = vec![1.0; v.len()];
        let error = load_line(&v, &current, 50.0, 3.3).unwrap_err().to_string();
        assert!(error.contains("0 crossings"), "{error}");

        eprintln!("load line: two crossings fail");
        let current: Vec<f64> = v
            .iter()
            .map(|&pad| (3.3 - pad) / 50.0 + 0.01 * (pad * pad - 2.0 * pad))
            .collect();
        let error = load_line(&v, &current, 50.0, 3.3).unwrap_err().to_string();
        assert!(error.contains("2 crossings"), "{error}");
    }

    #[test]
    fn load_line_rejects_bad_inputs() {
        eprintln!("load line: bad inputs fail");
        let v = sweep_axis(3.3);
        let current: Vec<f64> = v.iter().map(|pad| pad / 30.0).collect();
        assert!(load_line(&v, &current[1..], 50.0, 3.3).is_err());
        assert!(load_line(&v, &current, 0.0, 3.3).is_err());
        assert!(load_line(&v, &current, 50.0, f64::INFINITY).is_err());
        let mut garbled = current.clone();
        garbled[50] = f64::NAN;
        assert!(load_line(&v, &garbled, 50.0, 3.3).is_err());
        let mut shuffled = v.clone();
        shuffled.swap(4, 5);
        assert!(load_line(&shuffled, &current, 50.0, 3.3).is_err());
    }
}
