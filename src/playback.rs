//! Playback subcircuit

use std::fmt::Write as _;

use anyhow::{bail, ensure, Context, Result};

use crate::ibis::{File, IvTable, Model, Package, Tmm, Waveform};

use crate::ibis::COLUMN_NAMES;

/// Seconds between a time table's ends and its flat guard rows.
const GUARD: f64 = 1.0;

/// Two fixture rows whose angle has a sine below this are taken as parallel.
const SINGULAR: f64 = 1e-9;

/// Values per continuation line of a pwl() table.
const PAIRS_PER_LINE: usize = 4;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Edge {
    Rising,
    Falling,
}

impl Edge {
    pub fn name(self) -> &'static str {
        match self {
            Edge::Rising => "rising",
            Edge::Falling => "falling",
        }
    }

    /// Ku and Kd once the edge has settled.
    pub fn settled(self) -> (f64, f64) {
        match self {
            Edge::Rising => (1.0, 0.0),
            Edge::Falling => (0.0, 1.0),
        }
    }

    fn waveforms(self, model: &Model) -> &[Waveform] {
        match self {
            Edge::Rising => &model.rising,
            Edge::Falling => &model.falling,
        }
    }

    fn suffix(self) -> &'static str {
        match self {
            Edge::Rising => "rise",
            Edge::Falling => "fall",
        }
    }
}

/// Ku and Kd of one edge and column, solved on the union of the fixtures' time points.
#[derive(Clone, Debug)]
pub struct Coefficients {
    pub edge: Edge,
    pub column: usize,
    pub t: Vec<f64>,
    pub ku: Vec<f64>,
    pub kd: Vec<f64>,
}

impl Coefficients {
    /// Ku rows as the subcircuit holds them, guard rows included.
    pub fn ku_rows(&self) -> Vec<(f64, f64)> {
        settled_rows(&self.t, &self.ku, self.edge.settled().0)
    }

    /// Kd rows as the subcircuit holds them, guard rows included.
    pub fn kd_rows(&self) -> Vec<(f64, f64)> {
        settled_rows(&self.t, &self.kd, self.edge.settled().1)
    }
}

/// The turning-on coefficient of one edge and column on the classic fixture that shows it and on a
/// lighter fixture, each with that fixture's pad swing since the edge, on one set of time points.
/// The playback blends the two by the pad's own swing, which is how the output stage's slow part
/// follows the pad (its gate is pulled back by the pad through the gate-drain capacitance).
#[derive(Clone, Debug)]
pub struct Follow {
    pub edge: Edge,
    pub column: usize,
    pub t: Vec<f64>,
    pub k_classic: Vec<f64>,
    pub swing_classic: Vec<f64>,
    pub k_light: Vec<f64>,
    pub swing_light: Vec<f64>,
}

impl Follow {
    fn settled(&self) -> f64 {
        match self.edge {
            Edge::Rising => self.edge.settled().0,
            Edge::Falling => self.edge.settled().1,
        }
    }

    pub fn classic_rows(&self) -> Vec<(f64, f64)> {
        settled_rows(&self.t, &self.k_classic, self.settled())
    }

    pub fn light_rows(&self) -> Vec<(f64, f64)> {
        settled_rows(&self.t, &self.k_light, self.settled())
    }

    /// Swing rows, each held at its last value.
    pub fn swing_rows(&self, light: bool) -> Vec<(f64, f64)> {
        let values = if light { &self.swing_light } else { &self.swing_classic };
        settled_rows(&self.t, values, *values.last().unwrap_or(&0.0))
    }

    /// The coefficient that the playback uses at pad swing `swing` and time `time`.
    pub fn at(&self, time: f64, swing: f64) -> f64 {
        let classic = inside(&self.t, &self.k_classic, time);
        let light = inside(&self.t, &self.k_light, time);
        classic + (light - classic) * weight(swing, inside(&self.t, &self.swing_classic, time), inside(&self.t, &self.swing_light, time))
    }
}

/// Pad swings closer than this, in volts, leave the classic coefficient alone.
pub const SWING_APART: f64 = 0.001;

/// Weight of the lighter fixture's coefficient at pad swing `swing`, where the classic fixture has
/// swung `classic` and the lighter one `light`: 0 at the classic swing, 1 at the light one, held
/// within those two.
pub fn weight(swing: f64, classic: f64, light: f64) -> f64 {
    let apart = light - classic;
    if apart.abs() < SWING_APART {
        0.0
    } else {
        ((swing - classic) / apart).clamp(0.0, 1.0)
    }
}

/// The VDDIO current that the tables leave unexplained on one fixture, on its own time points.
#[derive(Clone, Debug)]
pub struct FixtureRemainder {
    pub r_fixture: f64,
    pub v_fixture: f64,
    pub t: Vec<f64>,
    pub current: Vec<f64>,
}

/// Remainders of one edge and column on one set of rows: each fixture's own, their mean, and the
/// two sides that the playback blends by where its pad lies between the two fixtures' pads.
#[derive(Clone, Debug)]
pub struct Remainder {
    pub edge: Edge,
    pub column: usize,
    pub fixtures: Vec<FixtureRemainder>,
    pub t: Vec<f64>,
    pub mean: Vec<f64>,
    /// Remainder of the first and the last fixture on `t`, each held past its own span; the same
    /// fixture twice where the edge has one.
    pub sides: [Vec<f64>; 2],
    /// Pad voltage of the same two fixtures on `t`.
    pub pads: [Vec<f64>; 2],
}

/// Fixture pads closer than this, in volts, give each side half the remainder.
pub const PADS_APART: f64 = 0.001;

impl Remainder {
    /// Mean rows as the subcircuit holds them, guard rows included.
    pub fn rows(&self) -> Vec<(f64, f64)> {
        settled_rows(&self.t, &self.mean, 0.0)
    }

    /// Rows of one side's remainder, ending at zero, or of its pad voltage, held at its last value,
    /// guard rows included. The static VDDIO current belongs to the I-V and rail tables, and a
    /// table can end before its current has settled (open_drain_low's release, WR-53), so a
    /// remainder held at its last row would go on drawing that current after every edge.
    pub fn side_rows(&self, side: usize, pad: bool) -> Vec<(f64, f64)> {
        if pad {
            let values = &self.pads[side];
            settled_rows(&self.t, values, *values.last().unwrap_or(&0.0))
        } else {
            settled_rows(&self.t, &self.sides[side], 0.0)
        }
    }

    /// The remainder that the playback draws at `time` with its pad at `pad`: the two sides read
    /// at `time` and joined by a straight line in pad voltage between the two fixtures' pads,
    /// held at the nearer side beyond them.
    pub fn at(&self, time: f64, pad: f64) -> f64 {
        let [a, b] = [0, 1].map(|side| inside(&self.t, &self.sides[side], time));
        let [pad_a, pad_b] = [0, 1].map(|side| inside(&self.t, &self.pads[side], time));
        a + (b - a) * pad_weight(pad, pad_a, pad_b)
    }
}

/// Weight of the second side at pad voltage `pad` between the fixtures' pads `pad_a` and `pad_b`:
/// 0 at `pad_a`, 1 at `pad_b`, held beyond them, and one half where they lie within `PADS_APART`.
pub fn pad_weight(pad: f64, pad_a: f64, pad_b: f64) -> f64 {
    let apart = pad_b - pad_a;
    if apart.abs() < PADS_APART {
        0.5
    } else {
        ((pad - pad_a) / apart).clamp(0.0, 1.0)
    }
}

pub fn buffer_name(model: &str, strict: bool) -> String {
    if strict {
        format!("{model}_buffer_strict")
    } else {
        format!("{model}_buffer")
    }
}

pub fn package_name(model: &str) -> String {
    format!("{model}_package")
}

/// The buffer and the package of the file's model, the package taken from [Package].
pub fn subcircuit(file: &File, strict: bool) -> Result<String> {
    let mut text = buffer(file, strict)?;
    text.push('\n');
    text.push_str(&package(&file.model.name, &file.package)?);
    Ok(text)
}

/// The buffer subcircuit alone.
pub fn buffer(file: &File, strict: bool) -> Result<String> {
    let coefficients = coefficients(file, strict)?;
    let remainders = if strict { Vec::new() } else { remainders(file)? };
    let follows = if strict { Vec::new() } else { follows(file)? };
    render_buffer(&file.model, strict, &coefficients, &remainders, &follows)
}

/// The turning-on coefficients on the lighter fixtures of every edge and column that has one,
/// rising edge first. An edge has one for every column or for none.
pub fn follows(file: &File) -> Result<Vec<Follow>> {
    let model = &file.model;
    let mut all = Vec::new();
    for edge in edges(model)? {
        let mut found = Vec::new();
        for index in 0..3 {
            let column = Column::new(model, index, false)?;
            let solution = solve(model, &column, edge)?;
            found.push(follow(model, &column, &solution)?);
        }
        let count = found.iter().filter(|item| item.is_some()).count();
        ensure!(
            count == 0 || count == 3,
            "model {:?} {} edge: a lighter fixture in {count} of 3 columns",
            model.name,
            edge.name()
        );
        all.extend(found.into_iter().flatten());
    }
    Ok(all)
}

/// Ku and Kd of every edge and column, rising edge first.
pub fn coefficients(file: &File, strict: bool) -> Result<Vec<Coefficients>> {
    let model = &file.model;
    let mut all = Vec::new();
    for edge in edges(model)? {
        for index in 0..3 {
            let column = Column::new(model, index, strict)?;
            let solution = solve(model, &column, edge)?;
            all.push(Coefficients {
                edge,
                column: index,
                t: solution.t,
                ku: solution.ku,
                kd: solution.kd,
            });
        }
    }
    Ok(all)
}

/// Both fixtures' remainders and their mean for every edge and column, rising edge first.
pub fn remainders(file: &File) -> Result<Vec<Remainder>> {
    remainders_with(file, 1.0)
}

/// Remainders with the displacement term scaled by `displacement` (1 as defined, -1 flipped).
fn remainders_with(file: &File, displacement: f64) -> Result<Vec<Remainder>> {
    let model = &file.model;
    let mut all = Vec::new();
    for edge in edges(model)? {
        for index in 0..3 {
            let column = Column::new(model, index, false)?;
            let solution = solve(model, &column, edge)?;
            all.push(remainder(model, &column, &solution, displacement)?);
        }
    }
    Ok(all)
}

/// R_pkg and L_pkg in series from DIE to PIN, and C_pkg from PIN to VSSIO.
pub fn package(model: &str, package: &Package) -> Result<String> {
    for (label, value) in [("R_pkg", package.r), ("L_pkg", package.l), ("C_pkg", package.c)] {
        for (name, number) in COLUMN_NAMES.iter().zip(columns(value)) {
            ensure!(
                number.is_finite() && number >= 0.0,
                "package of model {model:?}: {label} {name} is {number}, not a finite value of zero or more"
            );
        }
    }

    let mut text = String::new();
    let _ = writeln!(text, "* Package of the pad pin of {model}");
    let _ = writeln!(text, ".subckt {} DIE PIN VSSIO column=0", package_name(model));
    text.push_str(SELECTORS);
    for (name, value) in [("r_pkg", package.r), ("l_pkg", package.l), ("c_pkg", package.c)] {
        let _ = writeln!(text, ".param {name}={{{}}}", selected_value(value));
    }
    text.push_str("Rpkg DIE mid {r_pkg}\n");
    text.push_str("Lpkg mid PIN {l_pkg}\n");
    text.push_str("Cpkg PIN VSSIO {c_pkg}\n");
    let _ = writeln!(text, ".ends {}", package_name(model));
    Ok(text)
}

// Column tables

/// Linear interpolation that carries the end slopes past both ends, as ngspice's pwl() does.
#[derive(Clone, Debug)]
struct Curve {
    x: Vec<f64>,
    y: Vec<f64>,
}

impl Curve {
    fn new(context: &str, x: &[f64], y: &[f64]) -> Result<Curve> {
        ensure!(
            x.len() >= 2,
            "{context}: {} rows, fewer than the 2 a table needs",
            x.len()
        );
        ensure!(
            x.len() == y.len(),
            "{context}: {} axis values against {} values",
            x.len(),
            y.len()
        );
        for pair in x.windows(2) {
            ensure!(
                pair[1] > pair[0],
                "{context}: axis value {} does not rise above {}",
                pair[1],
                pair[0]
            );
        }
        Ok(Curve {
            x: x.to_vec(),
            y: y.to_vec(),
        })
    }

    fn segment(&self, at: f64) -> usize {
        let count = self.x.partition_point(|&x| x <= at);
        count.saturating_sub(1).min(self.x.len() - 2)
    }

    fn slope(&self, at: f64) -> f64 {
        let i = self.segment(at);
        (self.y[i + 1] - self.y[i]) / (self.x[i + 1] - self.x[i])
    }

    fn at(&self, at: f64) -> f64 {
        let i = self.segment(at);
        self.y[i] + self.slope(at) * (at - self.x[i])
    }
}

/// Pieces into which the playback cuts each interval of a pad-charge table.
pub const CHARGE_PIECES: usize = 8;

/// One column of a pad-charge table as the playback and its solver read it: the written charges
/// joined by a monotone cubic (Fritsch and Carlson, with Fritsch and Butland's weights and the
/// end secants as end slopes), sampled `CHARGE_PIECES` times per interval. The charge passes
/// through every written row, and the capacitance, its slope, no longer steps at each row by the
/// whole difference of the neighbouring intervals' secants: a playback whose pad crosses a row a
/// fraction of a picosecond before the fixture's did draws a fraction of that difference, not the
/// whole of it.
fn charge_rows(context: &str, v: &[f64], q: &[f64]) -> Result<Vec<(f64, f64)>> {
    let n = v.len();
    ensure!(n >= 2 && q.len() == n, "{context}: {} voltages and {} charges", n, q.len());
    ensure!(v.windows(2).all(|pair| pair[1] > pair[0]), "{context}: the voltage axis does not rise");
    ensure!(v.iter().chain(q).all(|value| value.is_finite()), "{context}: a value is not finite");
    let h: Vec<f64> = v.windows(2).map(|pair| pair[1] - pair[0]).collect();
    let d: Vec<f64> = (0..n - 1).map(|k| (q[k + 1] - q[k]) / h[k]).collect();
    let mut m = vec![0.0; n];
    m[0] = d[0];
    m[n - 1] = d[n - 2];
    for k in 1..n - 1 {
        if d[k - 1] * d[k] > 0.0 {
            let w1 = 2.0 * h[k] + h[k - 1];
            let w2 = h[k] + 2.0 * h[k - 1];
            m[k] = (w1 + w2) / (w1 / d[k - 1] + w2 / d[k]);
        }
    }
    let mut rows = Vec::with_capacity((n - 1) * CHARGE_PIECES + 1);
    for k in 0..n - 1 {
        for piece in 0..CHARGE_PIECES {
            let s = piece as f64 / CHARGE_PIECES as f64;
            let (s2, s3) = (s * s, s * s * s);
            let value = (2.0 * s3 - 3.0 * s2 + 1.0) * q[k]
                + (s3 - 2.0 * s2 + s) * h[k] * m[k]
                + (-2.0 * s3 + 3.0 * s2) * q[k + 1]
                + (s3 - s2) * h[k] * m[k + 1];
            rows.push((v[k] + s * h[k], value));
        }
    }
    rows.push((v[n - 1], q[n - 1]));
    Ok(rows)
}

fn columns(value: Tmm) -> [f64; 3] {
    [value.typ, value.min, value.max]
}

/// One column's tables as the solver and the remainder read them.
struct Column {
    index: usize,
    vcc: f64,
    pulldown: Option<Curve>,
    pullup: Option<Curve>,
    gnd_clamp: Option<Curve>,
    power_clamp: Option<Curve>,
    rail: Option<Curve>,
    charge_vddio: Option<Curve>,
    charge_ground: Option<Curve>,
    /// Capacitance of the pad charge's VDDIO and ground returns behind their branch resistances,
    /// and those resistances.
    branch: Option<[(f64, f64); 2]>,
    c_comp: f64,
    strict: bool,
}

impl Column {
    fn new(model: &Model, index: usize, strict: bool) -> Result<Column> {
        let name = COLUMN_NAMES[index];
        let curve = |label: &str, table: Option<&IvTable>| -> Result<Option<Curve>> {
            table
                .map(|table| {
                    Curve::new(
                        &format!("model {:?} {label} {name}", model.name),
                        &table.v,
                        table.column(index),
                    )
                })
                .transpose()
        };
        let charge_curve = |label: &str, table: &IvTable| -> Result<Option<Curve>> {
            let context = format!("model {:?} {label} {name}", model.name);
            let rows = charge_rows(&context, &table.v, table.column(index))?;
            let (x, y): (Vec<f64>, Vec<f64>) = rows.into_iter().unzip();
            Curve::new(&context, &x, &y).map(Some)
        };
        let (charge_vddio, charge_ground) = match &model.pad_charge {
            Some(charge) => (
                charge_curve("pad charge to VDDIO", &charge.vddio)?,
                charge_curve("pad charge to ground", &charge.ground)?,
            ),
            None if strict => (None, None),
            None => bail!(
                "model {:?} has no pad charge, which the playback needs for its pad capacitance \
                 (the strict variant uses C_comp instead)",
                model.name
            ),
        };
        let vcc = columns(model.voltage)[index];
        ensure!(
            vcc.is_finite() && vcc > 0.0,
            "model {:?} [Voltage Range] {name} is {vcc}",
            model.name
        );
        Ok(Column {
            index,
            vcc,
            pulldown: curve("[Pulldown]", model.pulldown.as_ref())?,
            pullup: curve("[Pullup]", model.pullup.as_ref())?,
            gnd_clamp: curve("[GND Clamp]", model.gnd_clamp.as_ref())?,
            power_clamp: curve("[POWER Clamp]", model.power_clamp.as_ref())?,
            rail: curve("rail current", model.rail_current.as_ref())?,
            charge_vddio,
            charge_ground,
            branch: match (&model.pad_branch, strict) {
                (Some(branch), false) => Some([
                    (columns(branch.vddio_capacitance)[index], columns(branch.vddio_resistance)[index]),
                    (columns(branch.ground_capacitance)[index], columns(branch.ground_resistance)[index]),
                ]),
                _ => None,
            },
            c_comp: columns(written_c_comp(model.c_comp))[index],
            strict,
        })
    }

    fn name(&self) -> &'static str {
        COLUMN_NAMES[self.index]
    }

    fn pullup(&self, v: f64) -> f64 {
        self.pullup.as_ref().map_or(0.0, |curve| curve.at(self.vcc - v))
    }

    fn pulldown(&self, v: f64) -> f64 {
        self.pulldown.as_ref().map_or(0.0, |curve| curve.at(v))
    }

    fn gnd_clamp(&self, v: f64) -> f64 {
        self.gnd_clamp.as_ref().map_or(0.0, |curve| curve.at(v))
    }

    fn power_clamp(&self, v: f64) -> f64 {
        self.power_clamp.as_ref().map_or(0.0, |curve| curve.at(self.vcc - v))
    }

    fn rail(&self, v: f64) -> f64 {
        self.rail.as_ref().map_or(0.0, |curve| curve.at(v))
    }

    fn vddio_capacitance(&self, v: f64) -> f64 {
        self.charge_vddio.as_ref().map_or(0.0, |curve| curve.slope(v))
    }

    fn ground_capacitance(&self, v: f64) -> f64 {
        self.charge_ground.as_ref().map_or(0.0, |curve| curve.slope(v))
    }

    fn capacitance(&self, v: f64) -> f64 {
        if self.strict {
            return self.c_comp;
        }
        self.vddio_capacitance(v) + self.charge_ground.as_ref().map_or(0.0, |curve| curve.slope(v))
    }
}

/// C_comp as the file holds it: min and max are the lowest and highest corner values.
fn written_c_comp(value: Tmm) -> Tmm {
    let all = columns(value);
    Tmm {
        typ: value.typ,
        min: all.iter().copied().fold(f64::INFINITY, f64::min),
        max: all.iter().copied().fold(f64::NEG_INFINITY, f64::max),
    }
}

// Solver

/// One fixture's waveform in one column, on its own time points.
struct Trace {
    r: f64,
    v_fixture: f64,
    t: Vec<f64>,
    v: Vec<f64>,
    slope: Vec<f64>,
    composite: Option<Vec<f64>>,
    branch: Option<BranchCurrent>,
}

/// Inner nodes of the pad's lossy branches along a fixture waveform, at the waveform's own points.
struct BranchCurrent {
    t: Vec<f64>,
    v: Vec<f64>,
    branches: [(f64, f64); 2],
    inner: Vec<[f64; 2]>,
}

impl BranchCurrent {
    /// Integrate each branch's inner node along the waveform's piecewise-linear pad voltage, from
    /// rest at its first value.
    fn new(branches: [(f64, f64); 2], t: &[f64], v: &[f64]) -> BranchCurrent {
        let mut inner = vec![[v[0]; 2]];
        for k in 1..t.len() {
            let slope = (v[k] - v[k - 1]) / (t[k] - t[k - 1]);
            inner.push(advance(branches, inner[k - 1], v[k - 1], slope, t[k] - t[k - 1]));
        }
        BranchCurrent { t: t.to_vec(), v: v.to_vec(), branches, inner }
    }

    /// Branch current in all and to VDDIO at one time. The pad holds its first value before the
    /// waveform and its last one after it, where the branches go on settling.
    fn at(&self, time: f64) -> (f64, f64) {
        let last = self.t.len() - 1;
        let (index, slope) = if time <= self.t[0] {
            return (0.0, 0.0);
        } else if time >= self.t[last] {
            (last, 0.0)
        } else {
            let index = self.t.partition_point(|&point| point <= time) - 1;
            (index, (self.v[index + 1] - self.v[index]) / (self.t[index + 1] - self.t[index]))
        };
        let span = time - self.t[index];
        let inner = advance(self.branches, self.inner[index], self.v[index], slope, span);
        let pad = self.v[index] + slope * span;
        let currents = [0, 1].map(|rail| (pad - inner[rail]) / self.branches[rail].1);
        (currents[0] + currents[1], currents[0])
    }
}

/// Inner nodes of the branches after `span` of a pad voltage that starts at `start` and moves at
/// `slope`, solved exactly for each branch's time constant.
fn advance(branches: [(f64, f64); 2], inner: [f64; 2], start: f64, slope: f64, span: f64) -> [f64; 2] {
    [0, 1].map(|rail| {
        let tau = branches[rail].0 * branches[rail].1;
        start + slope * (span - tau) + (inner[rail] - start + slope * tau) * (-span / tau).exp()
    })
}

impl Trace {
    fn new(waveform: &Waveform, column: &Column) -> Trace {
        let index = column.index;
        let v = match index {
            0 => waveform.typ.clone(),
            1 => waveform.min.clone(),
            _ => waveform.max.clone(),
        };
        let composite = waveform.composite.as_ref().map(|current| match index {
            0 => current.typ.clone(),
            1 => current.min.clone(),
            _ => current.max.clone(),
        });
        let branch = match column.branch {
            Some(branches) if waveform.t.len() >= 2 && waveform.t.len() == v.len() && waveform.t.windows(2).all(|pair| pair[1] > pair[0]) => {
                Some(BranchCurrent::new(branches, &waveform.t, &v))
            }
            _ => None,
        };
        Trace {
            r: waveform.r_fixture,
            v_fixture: columns(waveform.v_fixture)[index],
            slope: centred_slope(&waveform.t, &v),
            t: waveform.t.clone(),
            v,
            composite,
            branch,
        }
    }

    /// Current that the pad's capacitance draws at one time, in all and from VDDIO: the direct
    /// part from the pad's slope and the branch part from its integration.
    fn charge_current(&self, column: &Column, time: f64) -> (f64, f64) {
        let (v, slope) = self.at(time);
        match (&self.branch, column.branch) {
            (Some(branch), Some([(vddio_branch, _), (ground_branch, _)])) => {
                let (total, vddio) = branch.at(time);
                let direct_vddio = (column.vddio_capacitance(v) - vddio_branch) * slope;
                let direct_ground = (column.ground_capacitance(v) - ground_branch) * slope;
                (direct_vddio + direct_ground + total, direct_vddio + vddio)
            }
            _ => (column.capacitance(v) * slope, column.vddio_capacitance(v) * slope),
        }
    }

    fn label(&self) -> String {
        format!("fixture {} ohm to {} V", self.r, self.v_fixture)
    }

    fn covers(&self, time: f64) -> bool {
        time >= self.t[0] && time <= self.t[self.t.len() - 1]
    }

    /// Pad voltage and its slope, held flat outside the waveform's own span.
    fn at(&self, time: f64) -> (f64, f64) {
        let last = self.t.len() - 1;
        if time < self.t[0] {
            (self.v[0], 0.0)
        } else if time > self.t[last] {
            (self.v[last], 0.0)
        } else {
            (inside(&self.t, &self.v, time), inside(&self.t, &self.slope, time))
        }
    }
}

/// Three-point derivative, exact for a parabola on uneven steps, one-sided at the ends.
fn centred_slope(t: &[f64], v: &[f64]) -> Vec<f64> {
    let n = t.len();
    if n < 2 {
        return vec![f64::NAN; n];
    }
    (0..n)
        .map(|i| {
            if i == 0 {
                (v[1] - v[0]) / (t[1] - t[0])
            } else if i == n - 1 {
                (v[n - 1] - v[n - 2]) / (t[n - 1] - t[n - 2])
            } else {
                let before = t[i] - t[i - 1];
                let after = t[i + 1] - t[i];
                (before * before * (v[i + 1] - v[i]) + after * after * (v[i] - v[i - 1]))
                    / (before * after * (before + after))
            }
        })
        .collect()
}

/// Linear interpolation inside a table's span.
fn inside(t: &[f64], y: &[f64], at: f64) -> f64 {
    let count = t.partition_point(|&x| x <= at);
    let i = count.saturating_sub(1).min(t.len() - 2);
    y[i] + (y[i + 1] - y[i]) * (at - t[i]) / (t[i + 1] - t[i])
}

struct Solution {
    edge: Edge,
    t: Vec<f64>,
    ku: Vec<f64>,
    kd: Vec<f64>,
    traces: Vec<Trace>,
}

fn edges(model: &Model) -> Result<Vec<Edge>> {
    match model.model_type.as_str() {
        "Input" => Ok(Vec::new()),
        "I/O" | "I/O_open_drain" => Ok(vec![Edge::Rising, Edge::Falling]),
        other => bail!(
            "model {:?}: the playback has no rule for Model_type {other:?}",
            model.name
        ),
    }
}

/// A trace that the solver can read: rising time, matching lengths, a positive fixture resistance.
fn check_trace(context: &str, trace: &Trace) -> Result<()> {
    ensure!(
        trace.t.len() >= 2 && trace.t.len() == trace.v.len(),
        "{context}: {} has {} time points and {} voltages",
        trace.label(),
        trace.t.len(),
        trace.v.len()
    );
    ensure!(
        trace.t.windows(2).all(|pair| pair[1] > pair[0]),
        "{context}: {} time does not rise",
        trace.label()
    );
    ensure!(
        trace.r.is_finite() && trace.r > 0.0,
        "{context}: R_fixture {} is not positive",
        trace.r
    );
    if let Some(composite) = &trace.composite {
        ensure!(
            composite.len() == trace.t.len(),
            "{context}: {} has {} composite current rows for {} time points",
            trace.label(),
            composite.len(),
            trace.t.len()
        );
    }
    Ok(())
}

fn solve(model: &Model, column: &Column, edge: Edge) -> Result<Solution> {
    let open_drain = model.model_type == "I/O_open_drain";
    let all = edge.waveforms(model);
    let context = format!("model {:?} {} edge, {} column", model.name, edge.name(), column.name());

    // Check the fixtures: the classic pair comes first, as the writer puts the two 50 ohm tables
    let wanted = if open_drain { 1 } else { 2 };
    ensure!(
        all.len() >= wanted,
        "{context}: {} waveforms, where Model_type {} needs {wanted}",
        all.len(),
        model.model_type
    );
    let waveforms = &all[..wanted];
    let traces: Vec<Trace> = waveforms
        .iter()
        .map(|waveform| Trace::new(waveform, column))
        .collect();
    for trace in &traces {
        check_trace(&context, trace)?;
    }
    if open_drain {
        ensure!(
            (traces[0].v_fixture - column.vcc).abs() <= 1e-6 * column.vcc,
            "{context}: the open-drain waveform's fixture is at {} V, not at Vcc {} V",
            traces[0].v_fixture,
            column.vcc
        );
    } else {
        ensure!(
            traces[0].r != traces[1].r || traces[0].v_fixture != traces[1].v_fixture,
            "{context}: both waveforms use the same fixture"
        );
    }

    // Take the union of the time points
    // Hold the shorter waveform at its last value up to the longer one's end. Each table ends once
    // its own edge has settled, and one fixture's edge can settle 40 times later than the other's.
    let mut t: Vec<f64> = traces.iter().flat_map(|trace| trace.t.iter().copied()).collect();
    t.sort_by(f64::total_cmp);
    let tolerance = 1e-12 * (t[t.len() - 1] - t[0]);
    t.dedup_by(|later, earlier| *later - *earlier <= tolerance);

    // Solve the fixture equations at every point
    let mut ku = Vec::with_capacity(t.len());
    let mut kd = Vec::with_capacity(t.len());
    for &time in &t {
        let rows: Vec<[f64; 3]> = traces
            .iter()
            .map(|trace| {
                let (v, _) = trace.at(time);
                let delivered = (trace.v_fixture - v) / trace.r;
                let fixed = column.gnd_clamp(v) + column.power_clamp(v) + trace.charge_current(column, time).0;
                [column.pullup(v), column.pulldown(v), delivered - fixed]
            })
            .collect();
        let at = format!("{context}, t = {time:e} s");
        ensure!(
            rows.iter().flatten().all(|value| value.is_finite()),
            "{at}: the fixture equations hold a value that is not finite"
        );
        let (up, down) = if open_drain {
            let [_, b, r] = rows[0];
            let scale = column
                .pulldown
                .as_ref()
                .map_or(0.0, |curve| curve.y.iter().fold(0.0, |m: f64, y| m.max(y.abs())));
            ensure!(
                b.abs() > SINGULAR * scale,
                "{at}: the pulldown carries no current, so Kd is singular"
            );
            (0.0, r / b)
        } else {
            let [a1, b1, r1] = rows[0];
            let [a2, b2, r2] = rows[1];
            let determinant = a1 * b2 - a2 * b1;
            let scale = a1.hypot(b1) * a2.hypot(b2);
            ensure!(
                determinant.abs() > SINGULAR * scale,
                "{at}: the two fixture equations are singular (determinant {determinant:e})"
            );
            ((r1 * b2 - r2 * b1) / determinant, (a1 * r2 - a2 * r1) / determinant)
        };
        ensure!(
            up.is_finite() && down.is_finite(),
            "{at}: Ku {up} or Kd {down} is not finite"
        );
        ku.push(up);
        kd.push(down);
    }
    Ok(Solution {
        edge,
        t,
        ku,
        kd,
        traces,
    })
}

/// The fixture of an edge on which the turning-on device works against the fixture: the one to
/// Vcc on a falling edge and the one to ground on a rising edge.
fn observes(edge: Edge, trace: &Trace) -> bool {
    match edge {
        Edge::Falling => trace.v_fixture > 0.0,
        Edge::Rising => trace.v_fixture == 0.0,
    }
}

/// Swing of a trace from its first sample, on the given time points, held flat outside its span.
fn swing(trace: &Trace, t: &[f64]) -> Vec<f64> {
    t.iter().map(|&time| trace.at(time).0 - trace.v[0]).collect()
}

/// The turning-on coefficient on the lighter fixture of an edge, solved with the classic pair's
/// turning-off coefficient, beside the classic one. None when the file has no lighter fixture
/// for the edge.
fn follow(model: &Model, column: &Column, solution: &Solution) -> Result<Option<Follow>> {
    let edge = solution.edge;
    let open_drain = model.model_type == "I/O_open_drain";
    if open_drain && edge == Edge::Rising {
        // The open-drain pulldown turns off on a rising edge, and nothing turns on
        return Ok(None);
    }
    let context = format!("model {:?} {} edge, {} column", model.name, edge.name(), column.name());
    let pair = if open_drain { 1 } else { 2 };
    let extra: Vec<Trace> = edge.waveforms(model)[pair..]
        .iter()
        .map(|waveform| Trace::new(waveform, column))
        .filter(|trace| observes(edge, trace))
        .collect();
    let Some(light) = extra.into_iter().next() else {
        return Ok(None);
    };
    check_trace(&context, &light)?;
    let reference = solution
        .traces
        .iter()
        .find(|trace| observes(edge, trace))
        .with_context(|| format!("{context}: the classic pair has no fixture that shows the turning-on device"))?;
    ensure!(
        light.r > reference.r,
        "{context}: the {} is not lighter than the classic {}",
        light.label(),
        reference.label()
    );

    // Solve the lighter fixture's equation for the turning-on coefficient
    let mut t: Vec<f64> = solution.t.iter().chain(light.t.iter()).copied().collect();
    t.sort_by(f64::total_cmp);
    let tolerance = 1e-12 * (t[t.len() - 1] - t[0]);
    t.dedup_by(|later, earlier| *later - *earlier <= tolerance);
    let held = |values: &[f64], time: f64| {
        let last = solution.t.len() - 1;
        if time <= solution.t[0] {
            values[0]
        } else if time >= solution.t[last] {
            values[last]
        } else {
            inside(&solution.t, values, time)
        }
    };
    let mut k_classic = Vec::with_capacity(t.len());
    let mut k_light = Vec::with_capacity(t.len());
    for &time in &t {
        let (v, _) = light.at(time);
        let delivered = (light.v_fixture - v) / light.r;
        let fixed = column.gnd_clamp(v) + column.power_clamp(v) + light.charge_current(column, time).0;
        let ku = held(&solution.ku, time);
        let kd = held(&solution.kd, time);
        let (on, off_current, device, scale) = match edge {
            Edge::Falling => (kd, ku * column.pullup(v), column.pulldown(v), column.pulldown.as_ref()),
            Edge::Rising => (ku, kd * column.pulldown(v), column.pullup(v), column.pullup.as_ref()),
        };
        let largest = scale.map_or(0.0, |curve| curve.y.iter().fold(0.0, |m: f64, y| m.max(y.abs())));
        let at = format!("{context}, t = {time:e} s");
        ensure!(
            device.abs() > SINGULAR * largest,
            "{at}: the turning-on device carries no current on the {}",
            light.label()
        );
        let value = (delivered - fixed - off_current) / device;
        ensure!(value.is_finite(), "{at}: the coefficient on the {} is not finite", light.label());
        k_classic.push(on);
        k_light.push(value);
    }
    Ok(Some(Follow {
        edge,
        column: column.index,
        swing_classic: swing(reference, &t),
        swing_light: swing(&light, &t),
        t,
        k_classic,
        k_light,
    }))
}

fn remainder(model: &Model, column: &Column, solution: &Solution, displacement: f64) -> Result<Remainder> {
    let context = format!(
        "model {:?} {} edge, {} column",
        model.name,
        solution.edge.name(),
        column.name()
    );

    // The VDDIO current that the tables explain on one fixture at one time
    let modelled = |trace: &Trace, time: f64| -> f64 {
        let (v, _) = trace.at(time);
        let ku = inside(&solution.t, &solution.ku, time);
        -ku * column.pullup(v) - column.power_clamp(v) + column.rail(v) - displacement * trace.charge_current(column, time).1
    };

    // The classic fixtures, and an open-drain edge's lighter fixture, whose Kd the classic one
    // fixes alone: its remainder then comes from its own run, and its pad from its own waveform
    let mut traces: Vec<&Trace> = solution.traces.iter().collect();
    let lighter: Vec<Trace> = if model.model_type == "I/O_open_drain" {
        solution.edge.waveforms(model)[solution.traces.len()..].iter().map(|waveform| Trace::new(waveform, column)).collect()
    } else {
        Vec::new()
    };
    for trace in &lighter {
        check_trace(&context, trace)?;
        traces.push(trace);
    }
    ensure!(
        (1..=2).contains(&traces.len()),
        "{context}: {} fixtures, where the remainder joins one or two",
        traces.len()
    );

    // Rows where every fixture's explained current is straight between them, so that the
    // playback, which evaluates the tables at each of its own time points, adds back what the
    // remainder takes off
    let mut t = solution.t.clone();
    for trace in &lighter {
        t.extend(trace.t.iter().copied());
    }
    t.sort_by(f64::total_cmp);
    let tolerance = 1e-12 * (t[t.len() - 1] - t[0]);
    t.dedup_by(|later, earlier| *later - *earlier <= tolerance);
    let t = dense_rows(&t, |time| traces.iter().filter(|trace| trace.covers(time)).map(|trace| modelled(trace, time)).collect());

    let mut fixtures = Vec::new();
    for trace in &traces {
        let composite = trace
            .composite
            .as_ref()
            .with_context(|| format!("{context}: {} has no [Composite Current]", trace.label()))?;
        let own: Vec<f64> = t.iter().copied().filter(|&time| trace.covers(time)).collect();
        let current = own
            .iter()
            .map(|&time| {
                let value = inside(&trace.t, composite, time) - modelled(trace, time);
                ensure!(
                    value.is_finite(),
                    "{context}, t = {time:e} s: the remainder on {} is not finite",
                    trace.label()
                );
                Ok(value)
            })
            .collect::<Result<Vec<_>>>()?;
        fixtures.push(FixtureRemainder {
            r_fixture: trace.r,
            v_fixture: trace.v_fixture,
            t: own,
            current,
        });
    }

    // Average the fixtures whose own span holds each row
    let mean = t
        .iter()
        .map(|&time| {
            let values: Vec<f64> = fixtures
                .iter()
                .zip(&traces)
                .filter(|(_, trace)| trace.covers(time))
                .map(|(fixture, _)| inside(&fixture.t, &fixture.current, time))
                .collect();
            values.iter().sum::<f64>() / values.len() as f64
        })
        .collect();

    // The first and the last fixture, each held past its own span
    let ends = [0, fixtures.len() - 1];
    let sides = ends.map(|k| {
        let fixture = &fixtures[k];
        let last = fixture.t.len() - 1;
        t.iter()
            .map(|&time| {
                if time <= fixture.t[0] {
                    fixture.current[0]
                } else if time >= fixture.t[last] {
                    fixture.current[last]
                } else {
                    inside(&fixture.t, &fixture.current, time)
                }
            })
            .collect()
    });
    let pads = ends.map(|k| t.iter().map(|&time| traces[k].at(time).0).collect());
    Ok(Remainder {
        edge: solution.edge,
        column: column.index,
        fixtures,
        t,
        mean,
        sides,
        pads,
    })
}

/// Largest departure, in amperes, of a fixture's explained VDDIO current from a straight line
/// between two remainder rows: a tenth of the smallest class current bound.
pub const REMAINDER_TOLERANCE: f64 = 10e-6;
/// Most halvings of one interval between the waveforms' own rows.
pub const REMAINDER_HALVINGS: usize = 6;

/// The rows `t` with each interval halved, up to `REMAINDER_HALVINGS` times, while any value of
/// `values` at its midpoint departs from the straight line between its ends by more than
/// `REMAINDER_TOLERANCE`. `values` gives one value per fixture that covers a time; a fixture that
/// covers the midpoint but not both ends is read as departing.
fn dense_rows(t: &[f64], values: impl Fn(f64) -> Vec<f64>) -> Vec<f64> {
    fn split(a: (f64, Vec<f64>), b: (f64, Vec<f64>), depth: usize, values: &dyn Fn(f64) -> Vec<f64>, out: &mut Vec<f64>) {
        if depth < REMAINDER_HALVINGS {
            let time = 0.5 * (a.0 + b.0);
            let middle = values(time);
            let straight = middle.len() == a.1.len()
                && middle.len() == b.1.len()
                && middle.iter().zip(&a.1).zip(&b.1).all(|((m, x), y)| (m - 0.5 * (x + y)).abs() <= REMAINDER_TOLERANCE);
            if !straight {
                let half = (time, middle);
                split(a, half.clone(), depth + 1, values, out);
                out.push(half.0);
                split(half, b, depth + 1, values, out);
            }
        }
    }
    let mut out = Vec::with_capacity(t.len());
    if let Some(&first) = t.first() {
        out.push(first);
    }
    for pair in t.windows(2) {
        split((pair[0], values(pair[0])), (pair[1], values(pair[1])), 0, &values, &mut out);
        out.push(pair[1]);
    }
    out
}

/// Time table rows: the last takes the settled value and a flat guard row lies beyond each end.
fn settled_rows(t: &[f64], values: &[f64], settled: f64) -> Vec<(f64, f64)> {
    let n = t.len();
    let mut rows = Vec::with_capacity(n + 2);
    rows.push((t[0] - GUARD, values[0]));
    rows.extend(t.iter().copied().zip(values.iter().copied()));
    rows[n].1 = settled;
    rows.push((t[n - 1] + GUARD, settled));
    rows
}

// Deck text

/// Selectors set by `column`, because `{column==1}` reads 0 inside a B-source expression.
const SELECTORS: &str = ".param s0={column==0 ? 1 : 0} s1={column==1 ? 1 : 0} s2={column==2 ? 1 : 0}\n";

fn number(value: f64) -> String {
    format!("{value:.10e}")
}

fn selected_value(value: Tmm) -> String {
    format!(
        "s0*{} + s1*{} + s2*{}",
        number(value.typ),
        number(value.min),
        number(value.max)
    )
}

/// Continuation lines of `{s0}*pwl(argument, ...) + {s1}*pwl(...) + {s2}*pwl(...)`.
fn selected_pwl(argument: &str, tables: [Vec<(f64, f64)>; 3]) -> Vec<String> {
    let mut lines = Vec::new();
    for (index, rows) in tables.iter().enumerate() {
        lines.push(format!("+ {{s{index}}}*pwl({argument},"));
        let chunks: Vec<&[(f64, f64)]> = rows.chunks(PAIRS_PER_LINE).collect();
        for (position, chunk) in chunks.iter().enumerate() {
            let pairs: Vec<String> = chunk
                .iter()
                .map(|(x, y)| format!("{}, {}", number(*x), number(*y)))
                .collect();
            let tail = match (position + 1 == chunks.len(), index == 2) {
                (false, _) => ",",
                (true, false) => ") +",
                (true, true) => ")",
            };
            lines.push(format!("+ {}{tail}", pairs.join(", ")));
        }
    }
    lines
}

fn iv_rows(table: &IvTable) -> [Vec<(f64, f64)>; 3] {
    [0, 1, 2].map(|index| {
        table
            .v
            .iter()
            .copied()
            .zip(table.column(index).iter().copied())
            .collect()
    })
}

fn source(lines: &mut Vec<String>, head: String, body: Vec<String>, tail: &str) {
    lines.push(head);
    lines.extend(body);
    if !tail.is_empty() {
        lines.push(format!("+ {tail}"));
    }
}

/// The turning-on coefficient of an edge that has a lighter fixture: the classic and the lighter
/// fixture's tables, blended by the pad's swing since the edge.
fn follow_tables(lines: &mut Vec<String>, node: &str, edge: Edge, follows: &[&Follow]) {
    let suffix = edge.suffix();
    let tables = |rows: &dyn Fn(&Follow) -> Vec<(f64, f64)>| -> [Vec<(f64, f64)>; 3] {
        [0, 1, 2].map(|index| rows(follows[index]))
    };
    let argument = format!("time-{{t_{suffix}}}");
    lines.push(format!(
        "* Pad swing since the {} edge, from t_{suffix}: the sensing capacitor's current charges 1 pF",
        edge.name()
    ));
    lines.push(format!("Eswing_copy_{suffix} swing_copy_{suffix} 0 PAD VSSIO 1"));
    lines.push(format!("Cswing_sense_{suffix} swing_copy_{suffix} swing_sense_{suffix} 1p"));
    lines.push(format!("Vswing_sense_{suffix} swing_sense_{suffix} 0 0"));
    lines.push(format!(
        "Bswing_{suffix} 0 swing_{suffix} i = (time > {{t_{suffix}}} ? 1 : 0) * i(Vswing_sense_{suffix})"
    ));
    lines.push(format!("Cswing_{suffix} swing_{suffix} 0 1p"));
    lines.push(format!("Rswing_{suffix} swing_{suffix} 0 1e15"));
    for (part, rows) in [
        ("classic", tables(&|item: &Follow| item.classic_rows())),
        ("light", tables(&|item: &Follow| item.light_rows())),
        ("swing_classic", tables(&|item: &Follow| item.swing_rows(false))),
        ("swing_light", tables(&|item: &Follow| item.swing_rows(true))),
    ] {
        let label = if part.starts_with("swing") { part.to_string() } else { format!("{node}_{part}") };
        source(lines, format!("B{label}_{suffix} {label}_{suffix} 0 v ="), selected_pwl(&argument, rows), "");
    }
    let apart = format!("(V(swing_light_{suffix})-V(swing_classic_{suffix}))");
    lines.push(format!(
        "Bweight_{suffix} weight_{suffix} 0 v = abs({apart}) < {SWING_APART} ? 0 : \
max(0, min(1, (V(swing_{suffix})-V(swing_classic_{suffix}))/(abs({apart}) < {SWING_APART} ? 1 : {apart})))"
    ));
    lines.push(format!(
        "B{node}_{suffix} {node}_{suffix} 0 v = V({node}_classic_{suffix}) + \
(V({node}_light_{suffix})-V({node}_classic_{suffix}))*V(weight_{suffix})"
    ));
}

/// Rising and falling tables of one quantity, and a node that takes the falling one from t_fall. The
/// turning-on coefficient is blended where the edge has a lighter fixture.
fn coefficient_tables(
    lines: &mut Vec<String>,
    node: &str,
    rows: impl Fn(Edge, usize) -> Result<Vec<(f64, f64)>>,
    follows: &[Follow],
) -> Result<()> {
    for edge in [Edge::Rising, Edge::Falling] {
        let turning_on = matches!((node, edge), ("ku", Edge::Rising) | ("kd", Edge::Falling));
        let found: Vec<&Follow> = follows.iter().filter(|item| item.edge == edge).collect();
        if turning_on && found.len() == 3 {
            let mut ordered = found.clone();
            ordered.sort_by_key(|item| item.column);
            follow_tables(lines, node, edge, &ordered);
            continue;
        }
        let suffix = edge.suffix();
        source(
            lines,
            format!("B{node}_{suffix} {node}_{suffix} 0 v ="),
            selected_pwl(
                &format!("time-{{t_{suffix}}}"),
                [rows(edge, 0)?, rows(edge, 1)?, rows(edge, 2)?],
            ),
            "",
        );
    }
    lines.push(format!(
        "B{node} {node} 0 v = time < {{t_fall}} ? V({node}_rise) : V({node}_fall)"
    ));
    Ok(())
}

fn render_buffer(
    model: &Model,
    strict: bool,
    coefficients: &[Coefficients],
    remainders: &[Remainder],
    follows: &[Follow],
) -> Result<String> {
    let name = buffer_name(&model.name, strict);
    let (Some(vinl), Some(vinh)) = (model.vinl, model.vinh) else {
        bail!("model {:?} needs Vinl and Vinh for the IN output", model.name);
    };
    let open_drain = model.model_type == "I/O_open_drain";
    let mut lines: Vec<String> = Vec::new();

    // Write the header
    lines.push(format!("* Playback of IBIS model {}", model.name));
    if strict {
        lines.push("* Strict variant: IBIS tables and C_comp only. C_comp min and max are the".to_string());
        lines.push("* lowest and highest corner values as written, not the ss and ff values.".to_string());
    }
    lines.push(format!(
        ".subckt {name} PAD VDDIO VSSIO IN column=0 t_rise=1n t_fall=101n"
    ));
    lines.push(SELECTORS.trim_end().to_string());
    lines.push(format!(".param vmid={}", number(0.5 * (vinl + vinh))));

    // Write Ku and Kd of each edge
    let driven = !edges(model)?.is_empty();
    let coefficient = |edge: Edge, index: usize| {
        coefficients
            .iter()
            .find(|item| item.edge == edge && item.column == index)
            .with_context(|| format!("model {:?}: no coefficients for the {} edge", model.name, edge.name()))
    };
    if driven && !open_drain {
        lines.push("* Ku against time".to_string());
        coefficient_tables(&mut lines, "ku", |edge, index| Ok(coefficient(edge, index)?.ku_rows()), follows)?;
    }
    if driven {
        lines.push("* Kd against time".to_string());
        coefficient_tables(&mut lines, "kd", |edge, index| Ok(coefficient(edge, index)?.kd_rows()), follows)?;
    }

    // Write the driver tables
    if driven && !open_drain {
        let table = model.pullup.as_ref().context("an I/O model needs a [Pullup]")?;
        lines.push("* Pullup, referred to VDDIO".to_string());
        source(
            &mut lines,
            "Bpullup VDDIO PAD i = -V(ku)*(".to_string(),
            selected_pwl("V(VDDIO,PAD)", iv_rows(table)),
            ")",
        );
    }
    if driven {
        let table = model.pulldown.as_ref().context("a driver model needs a [Pulldown]")?;
        lines.push("* Pulldown".to_string());
        source(
            &mut lines,
            "Bpulldown PAD VSSIO i = V(kd)*(".to_string(),
            selected_pwl("V(PAD,VSSIO)", iv_rows(table)),
            ")",
        );
    }

    // Write the clamps
    if let Some(table) = &model.gnd_clamp {
        lines.push("* GND clamp".to_string());
        source(
            &mut lines,
            "Bgnd_clamp PAD VSSIO i =".to_string(),
            selected_pwl("V(PAD,VSSIO)", iv_rows(table)),
            "",
        );
    }
    if let Some(table) = &model.power_clamp {
        lines.push("* POWER clamp, referred to VDDIO".to_string());
        source(
            &mut lines,
            "Bpower_clamp PAD VDDIO i =".to_string(),
            selected_pwl("V(VDDIO,PAD)", iv_rows(table)),
            "",
        );
    }

    // Write the pad capacitance
    if strict {
        lines.push(format!(
            ".param c_comp={{{}}}",
            selected_value(written_c_comp(model.c_comp))
        ));
        lines.push("Ccomp PAD VSSIO {c_comp}".to_string());
    } else {
        let charge = model
            .pad_charge
            .as_ref()
            .with_context(|| format!("model {:?} has no pad charge", model.name))?;
        // Drive 1 pF from each charge, in pC, and copy its current with an F source. ngspice's ddt()
        // works from past time points only and diverges once the step is shorter than the pad's RC.
        lines.push("* Pad charge drawn from VDDIO and from ground".to_string());
        for (part, rail, table, branch) in [
            ("vddio", "VDDIO", &charge.vddio, model.pad_branch.as_ref().map(|branch| branch.vddio_capacitance)),
            ("ground", "VSSIO", &charge.ground, model.pad_branch.as_ref().map(|branch| branch.ground_capacitance)),
        ] {
            // The branch's capacitance leaves the direct charge
            let context = format!("model {:?} pad charge to {rail}", model.name);
            let mut rows = [
                charge_rows(&context, &table.v, &table.typ)?,
                charge_rows(&context, &table.v, &table.min)?,
                charge_rows(&context, &table.v, &table.max)?,
            ];
            if let Some(capacitance) = branch {
                for (index, column) in rows.iter_mut().enumerate() {
                    let linear = columns(capacitance)[index];
                    for (v, charge) in column.iter_mut() {
                        *charge -= linear * *v;
                    }
                }
            }
            source(
                &mut lines,
                format!("Bcharge_{part} charge_{part} 0 v = 1e12*("),
                selected_pwl("V(PAD,VSSIO)", rows),
                ")",
            );
            lines.push(format!("Vcharge_{part} charge_{part} charge_{part}_c 0"));
            lines.push(format!("Ccharge_{part} charge_{part}_c 0 1p"));
            lines.push(format!("Fcharge_{part} PAD {rail} Vcharge_{part} 1"));
        }
        if let Some(branch) = &model.pad_branch {
            lines.push("* Lossy part of each return, behind its resistance".to_string());
            lines.push(format!(
                ".param c_vddio={{{}}} r_vddio={{{}}} c_ground={{{}}} r_ground={{{}}}",
                selected_value(branch.vddio_capacitance),
                selected_value(branch.vddio_resistance),
                selected_value(branch.ground_capacitance),
                selected_value(branch.ground_resistance)
            ));
            for (part, rail) in [("vddio", "VDDIO"), ("ground", "VSSIO")] {
                lines.push(format!("Rbranch_{part} PAD branch_{part} {{r_{part}}}"));
                lines.push(format!("Cbranch_{part} branch_{part} {rail} {{c_{part}}}"));
            }
        }
    }

    // Write the rail current and the remainder
    if !strict {
        let table = model
            .rail_current
            .as_ref()
            .with_context(|| format!("model {:?} has no rail current", model.name))?;
        lines.push("* Static VDDIO current".to_string());
        source(
            &mut lines,
            "Brail VDDIO VSSIO i =".to_string(),
            selected_pwl("V(PAD,VSSIO)", iv_rows(table)),
            "",
        );
    }
    if !strict && driven {
        lines.push("* VDDIO current that the tables leave unexplained on two fixtures, with their pads,".to_string());
        lines.push("* joined by a straight line in pad voltage between the two pads".to_string());
        let found = |edge: Edge, index: usize| {
            remainders
                .iter()
                .find(|item| item.edge == edge && item.column == index)
                .with_context(|| format!("model {:?}: no remainder for the {} edge", model.name, edge.name()))
        };
        for (node, side, pad) in [
            ("remainder_a", 0, false),
            ("remainder_b", 1, false),
            ("remainder_pad_a", 0, true),
            ("remainder_pad_b", 1, true),
        ] {
            coefficient_tables(&mut lines, node, |edge, index| Ok(found(edge, index)?.side_rows(side, pad)), &[])?;
        }
        let apart = "(V(remainder_pad_b)-V(remainder_pad_a))";
        lines.push(format!(
            "Bremainder_weight remainder_weight 0 v = abs({apart}) < {PADS_APART} ? 0.5 : \
max(0, min(1, (V(PAD,VSSIO)-V(remainder_pad_a))/(abs({apart}) < {PADS_APART} ? 1 : {apart})))"
        ));
        lines.push(
            "Bvddio_remainder VDDIO VSSIO i = V(remainder_a) + (V(remainder_b)-V(remainder_a))*V(remainder_weight)".to_string(),
        );
    }

    // Write the input threshold
    lines.push("* IN switches at the midpoint of Vinl and Vinh, with no hysteresis".to_string());
    lines.push("Bin IN VSSIO v = V(PAD,VSSIO) > {vmid} ? 1 : 0".to_string());
    lines.push(format!(".ends {name}"));
    Ok(lines.join("\n") + "\n")
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::ibis::{Current, PadBranch, PadCharge, Pin};
    use std::fs;
    use std::path::PathBuf;
    use std::process::Command;

    const VCC: [f64; 3] = [3.3, 2.97, 3.63];
    const R_PULLDOWN: [f64; 3] = [50.0, 70.0, 35.0];
    const R_PULLUP: [f64; 3] = [55.0, 75.0, 40.0];
    const C_VDDIO: [f64; 3] = [0.6e-12, 0.55e-12, 0.7e-12];
    const C_GROUND: [f64; 3] = [0.4e-12, 0.35e-12, 0.45e-12];
    const SPEED: [f64; 3] = [1.0, 1.3, 0.8];
    const PULSE: [f64; 3] = [4e-3, 3e-3, 5e-3];
    const STEP: f64 = 0.05e-12;
    const WINDOW: f64 = 4.5e-9;
    const R_FIXTURE: f64 = 50.0;

    // Synthetic model

    fn tmm(values: [f64; 3]) -> Tmm {
        Tmm {
            typ: values[0],
            min: values[1],
            max: values[2],
        }
    }

    fn table(axis: &[f64], value: impl Fn(usize, f64) -> f64) -> IvTable {
        let column = |index: usize| axis.iter().map(|&v| value(index, v)).collect();
        IvTable {
            v: axis.to_vec(),
            typ: column(0),
            min: column(1),
            max: column(2),
        }
    }

    fn axis(from: f64, to: f64, step: f64) -> Vec<f64> {
        let count = ((to - from) / step).round() as usize;
        (0..=count).map(|i| from + step * i as f64).collect()
    }

    fn smoothstep(t: f64, start: f64, end: f64) -> f64 {
        let x = ((t - start) / (end - start)).clamp(0.0, 1.0);
        x * x * x * (x * (6.0 * x - 15.0) + 10.0)
    }

    /// Known Ku and Kd of one edge and column.
    fn known(edge: Edge, index: usize, open_drain: bool, t: f64) -> (f64, f64) {
        let scale = SPEED[index] * 1e-9;
        let on = smoothstep(t, 0.5 * scale, 2.5 * scale);
        let off = 1.0 - smoothstep(t, 0.3 * scale, 2.0 * scale);
        let (ku, kd) = match edge {
            Edge::Rising => (on, off),
            Edge::Falling => (off, on),
        };
        if open_drain {
            (0.0, kd)
        } else {
            (ku, kd)
        }
    }

    fn pulse(edge: Edge, index: usize, t: f64) -> f64 {
        let centre = if edge == Edge::Rising { 0.6e-9 } else { 0.7e-9 } * SPEED[index];
        let width = 0.15e-9 * SPEED[index];
        PULSE[index] * (-((t - centre) / width).powi(2)).exp()
    }

    fn synthetic_model(open_drain: bool, nonlinear_charge: bool) -> Model {
        let iv_axis = axis(-4.0, 8.0, 0.5);
        let charge_axis = axis(-4.0, 8.0, 0.25);
        // Make the capacitance rise by 30% (VDDIO) and 50% (ground) from 0 V to Vcc
        let bend = if nonlinear_charge { 1.0 } else { 0.0 };
        let charge = PadCharge {
            vddio: table(&charge_axis, |i, v| C_VDDIO[i] * (v + 0.15 * bend * v * v / VCC[i])),
            ground: table(&charge_axis, |i, v| C_GROUND[i] * (v + 0.25 * bend * v * v / VCC[i])),
        };
        let at_half = |i: usize| (C_VDDIO[i] * (1.0 + 0.15 * bend), C_GROUND[i] * (1.0 + 0.25 * bend));
        Model {
            name: "synthetic".to_string(),
            model_type: if open_drain { "I/O_open_drain" } else { "I/O" }.to_string(),
            polarity: "Non-Inverting".to_string(),
            enable: Some("Active-Low".to_string()),
            vinl: Some(1.2),
            vinh: Some(1.8),
            c_comp: tmm([0, 1, 2].map(|i| at_half(i).0 + at_half(i).1)),
            c_comp_power_clamp: Some(tmm([0, 1, 2].map(|i| at_half(i).0))),
            c_comp_gnd_clamp: Some(tmm([0, 1, 2].map(|i| at_half(i).1))),
            temperature: tmm([25.0, 125.0, -55.0]),
            voltage: tmm(VCC),
            pulldown: Some(table(&iv_axis, |i, v| v / R_PULLDOWN[i])),
            pullup: if open_drain {
                None
            } else {
                Some(table(&iv_axis, |i, x| -x / R_PULLUP[i]))
            },
            gnd_clamp: Some(table(&iv_axis, |i, v| {
                1e-9 * v + if v < -0.6 { (v + 0.6) / (5.0 + i as f64) } else { 0.0 }
            })),
            power_clamp: Some(table(&iv_axis, |i, x| {
                2e-9 * x + if x < -0.6 { (-x - 0.6) / (6.0 + i as f64) } else { 0.0 }
            })),
            rail_current: Some(table(&iv_axis, |i, v| (2e-4 + 3e-5 * v) * [1.0, 0.8, 1.25][i])),
            pad_charge: Some(charge),
            pad_branch: None,
            ramp: None,
            rising: Vec::new(),
            falling: Vec::new(),
        }
    }

    /// Turn a synthetic model into an input: no driver, no waveforms.
    fn as_input(model: &mut Model) {
        model.model_type = "Input".to_string();
        model.enable = None;
        model.pullup = None;
        model.pulldown = None;
        model.rising.clear();
        model.falling.clear();
    }

    /// Pad current of the tables and the VDDIO current they draw, at one time.
    fn currents(column: &Column, edge: Edge, open_drain: bool, t: f64, v: f64) -> (f64, f64) {
        let (ku, kd) = known(edge, column.index, open_drain, t);
        let pad = ku * column.pullup(v) + kd * column.pulldown(v) + column.gnd_clamp(v) + column.power_clamp(v);
        let vddio = -ku * column.pullup(v) - column.power_clamp(v) + column.rail(v);
        (pad, vddio)
    }

    /// Pad voltage and the pad branches' inner nodes on one fixture, integrated by RK4 from the DC
    /// level at t = 0. Without branches the inner nodes stay where they start.
    fn integrate(column: &Column, edge: Edge, open_drain: bool, v_fixture: f64, steps: usize) -> Vec<[f64; 3]> {
        let derivative = |t: f64, state: [f64; 3]| -> [f64; 3] {
            let [v, inner_vddio, inner_ground] = state;
            let (pad, _) = currents(column, edge, open_drain, t, v);
            let left = (v_fixture - v) / R_FIXTURE - pad;
            match column.branch {
                Some([(c_vddio, r_vddio), (c_ground, r_ground)]) => {
                    let (to_vddio, to_ground) = ((v - inner_vddio) / r_vddio, (v - inner_ground) / r_ground);
                    let direct = column.capacitance(v) - c_vddio - c_ground;
                    [(left - to_vddio - to_ground) / direct, to_vddio / c_vddio, to_ground / c_ground]
                }
                None => [left / column.capacitance(v), 0.0, 0.0],
            }
        };
        let (mut low, mut high) = (-4.0, 8.0);
        for _ in 0..200 {
            let middle = 0.5 * (low + high);
            let (pad, _) = currents(column, edge, open_drain, 0.0, middle);
            if (v_fixture - middle) / R_FIXTURE - pad > 0.0 {
                low = middle;
            } else {
                high = middle;
            }
        }
        let start = 0.5 * (low + high);
        let mut state = [start; 3];
        let mut trace = Vec::with_capacity(steps + 1);
        trace.push(state);
        let add = |a: [f64; 3], b: [f64; 3], scale: f64| [a[0] + scale * b[0], a[1] + scale * b[1], a[2] + scale * b[2]];
        for n in 0..steps {
            let t = n as f64 * STEP;
            let k1 = derivative(t, state);
            let k2 = derivative(t + 0.5 * STEP, add(state, k1, 0.5 * STEP));
            let k3 = derivative(t + 0.5 * STEP, add(state, k2, 0.5 * STEP));
            let k4 = derivative(t + STEP, add(state, k3, STEP));
            for i in 0..3 {
                state[i] += STEP / 6.0 * (k1[i] + 2.0 * k2[i] + 2.0 * k3[i] + k4[i]);
            }
            trace.push(state);
        }
        trace
    }

    /// VDDIO's share of the pad charge current at one time of an integrated fixture run.
    fn displacement(column: &Column, v_fixture: f64, pad: f64, state: [f64; 3]) -> f64 {
        let [v, inner_vddio, inner_ground] = state;
        let left = (v_fixture - v) / R_FIXTURE - pad;
        match column.branch {
            Some([(c_vddio, r_vddio), (c_ground, r_ground)]) => {
                let (to_vddio, to_ground) = ((v - inner_vddio) / r_vddio, (v - inner_ground) / r_ground);
                let slope = (left - to_vddio - to_ground) / (column.capacitance(v) - c_vddio - c_ground);
                (column.vddio_capacitance(v) - c_vddio) * slope + to_vddio
            }
            None => column.vddio_capacitance(v) * left / column.capacitance(v),
        }
    }

    /// Sample indices every `every` steps, the last step included.
    fn samples(every: usize, steps: usize) -> Vec<usize> {
        let mut indices: Vec<usize> = (0..=steps).step_by(every).collect();
        if *indices.last().unwrap() != steps {
            indices.push(steps);
        }
        indices
    }

    /// A file with the model's waveforms and composite currents filled in. `every` holds the
    /// sample spacing in integration steps for the fixture to ground and the one to Vcc.
    fn synthetic(open_drain: bool, nonlinear_charge: bool, every: (usize, usize)) -> File {
        synthetic_from(synthetic_model(open_drain, nonlinear_charge), open_drain, every)
    }

    fn synthetic_from(mut model: Model, open_drain: bool, every: (usize, usize)) -> File {
        let steps = (WINDOW / STEP).round() as usize;
        let fixtures: Vec<([f64; 3], usize)> = if open_drain {
            vec![(VCC, every.1)]
        } else {
            vec![([0.0; 3], every.0), (VCC, every.1)]
        };
        for edge in [Edge::Rising, Edge::Falling] {
            let mut waveforms = Vec::new();
            for (v_fixture, spacing) in &fixtures {
                let indices = samples(*spacing, steps);
                let t: Vec<f64> = indices.iter().map(|&n| n as f64 * STEP).collect();
                let mut voltages: [Vec<f64>; 3] = Default::default();
                let mut composite: [Vec<f64>; 3] = Default::default();
                for index in 0..3 {
                    let column = Column::new(&model, index, false).expect("synthetic column");
                    let trace = integrate(&column, edge, open_drain, v_fixture[index], steps);
                    for (&n, &time) in indices.iter().zip(&t) {
                        let state = trace[n];
                        let v = state[0];
                        let (pad, vddio) = currents(&column, edge, open_drain, time, v);
                        voltages[index].push(v);
                        composite[index].push(pulse(edge, index, time) + vddio - displacement(&column, v_fixture[index], pad, state));
                    }
                }
                let [typ, min, max] = voltages;
                let [current_typ, current_min, current_max] = composite;
                waveforms.push(Waveform {
                    r_fixture: R_FIXTURE,
                    v_fixture: tmm(*v_fixture),
                    t,
                    typ,
                    min,
                    max,
                    composite: Some(Current {
                        typ: current_typ,
                        min: current_min,
                        max: current_max,
                    }),
                });
            }
            match edge {
                Edge::Rising => model.rising = waveforms,
                Edge::Falling => model.falling = waveforms,
            }
        }
        File {
            file_name: "synthetic.ibs".to_string(),
            file_rev: "0".to_string(),
            source: "synthetic".to_string(),
            notes: Vec::new(),
            component: "synthetic".to_string(),
            manufacturer: "synthetic".to_string(),
            package: Package {
                r: tmm([0.2, 0.15, 0.3]),
                l: tmm([3e-9, 2e-9, 4e-9]),
                c: tmm([0.5e-12, 0.4e-12, 0.7e-12]),
            },
            pins: vec![Pin {
                name: "PAD".to_string(),
                signal: "PAD".to_string(),
                model: "synthetic".to_string(),
            }],
            model,
        }
    }

    // ngspice

    fn scratch(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("efferent-playback-{}-{name}", std::process::id()));
        let _ = fs::remove_dir_all(&folder);
        fs::create_dir_all(&folder).expect("create scratch folder");
        folder
    }

    /// Run a deck whose control block writes `out.txt` and return its columns by name.
    fn ngspice(name: &str, deck: &str) -> Vec<(String, Vec<f64>)> {
        ngspice_with(name, deck, None)
    }

    fn ngspice_with(name: &str, deck: &str, spiceinit: Option<&str>) -> Vec<(String, Vec<f64>)> {
        let folder = scratch(name);
        fs::write(folder.join("deck.sp"), deck).expect("write deck");
        if let Some(text) = spiceinit {
            fs::write(folder.join(".spiceinit"), text).expect("write .spiceinit");
        }
        let output = Command::new("ngspice")
            .args(["-b", "deck.sp"])
            .current_dir(&folder)
            .output()
            .expect("ngspice is on PATH");
        let log = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
        assert!(output.status.success(), "ngspice failed on {name}:\n{log}");
        for line in log.lines() {
            let lower = line.to_ascii_lowercase();
            assert!(
                !lower.contains("error") && !lower.contains("warning"),
                "ngspice on {name}: {line}"
            );
        }
        let text =
            fs::read_to_string(folder.join("out.txt")).unwrap_or_else(|_| panic!("{name} wrote no out.txt:\n{log}"));
        let mut lines = text.lines();
        let names: Vec<String> = lines
            .next()
            .expect("header")
            .split_whitespace()
            .map(str::to_string)
            .collect();
        let mut columns: Vec<(String, Vec<f64>)> = names.into_iter().map(|name| (name, Vec::new())).collect();
        for line in lines {
            for (column, field) in columns.iter_mut().zip(line.split_whitespace()) {
                column.1.push(field.parse().expect("number"));
            }
        }
        let _ = fs::remove_dir_all(&folder);
        columns
    }

    fn column_of<'a>(columns: &'a [(String, Vec<f64>)], name: &str) -> &'a [f64] {
        &columns
            .iter()
            .find(|(found, _)| found == name)
            .unwrap_or_else(|| panic!("no column {name}"))
            .1
    }

    fn expect_error<T>(result: Result<T>, words: &[&str]) {
        let error = match result {
            Ok(_) => panic!("expected an error naming {words:?}"),
            Err(error) => format!("{error:#}"),
        };
        eprintln!("  refused as expected: {error}");
        for word in words {
            assert!(error.contains(word), "error {error:?} does not name {word:?}");
        }
    }

    // Lighter fixture

    /// The synthetic push-pull file with a falling waveform into 200 ohm to Vcc appended, made
    /// from the Vcc table with its fixture resistance changed and its swing 30% larger, so that
    /// its swing and its solved coefficient differ from the classic ones.
    fn with_light(every: (usize, usize)) -> File {
        let mut file = synthetic(false, false, every);
        let mut light = file.model.falling[1].clone();
        light.r_fixture = 200.0;
        // The pad swings 30% further on the lighter fixture
        for values in [&mut light.typ, &mut light.min, &mut light.max] {
            let start = values[0];
            values.iter_mut().for_each(|v| *v = start + 1.3 * (*v - start));
        }
        file.model.falling.push(light);
        file
    }

    #[test]
    fn weight_holds_within_the_two_swings() {
        eprintln!("follow: weight 0 at the classic swing, 1 at the light one, held outside, in both orders; swings less than 1 mV apart leave the classic coefficient");
        for (classic, light) in [(-1.0, -2.0), (-2.0, -1.0), (1.0, 2.5), (2.5, 1.0)] {
            assert_eq!(weight(classic, classic, light), 0.0);
            assert_eq!(weight(light, classic, light), 1.0);
            let middle = 0.5 * (classic + light);
            assert!((weight(middle, classic, light) - 0.5).abs() < 1e-12);
            let beyond_light = light + 0.01 * (light - classic);
            let before_classic = classic - 0.01 * (light - classic);
            assert_eq!(weight(beyond_light, classic, light), 1.0);
            assert_eq!(weight(before_classic, classic, light), 0.0);
        }
        assert_eq!(weight(-0.5, 0.0, -0.99 * SWING_APART), 0.0);
        let just = weight(-0.5 * 1.01 * SWING_APART, 0.0, -1.01 * SWING_APART);
        assert!((just - 0.5).abs() < 1e-9, "{just}");
    }

    #[test]
    fn blend_by_hand_off_the_grid() {
        eprintln!("follow: at 1.5 ns and -2.0 V of swing, off both grids and in the last interval, the blend is 0.6 by hand");
        let follow = Follow {
            edge: Edge::Falling,
            column: 0,
            t: vec![0.0, 1e-9, 2e-9],
            k_classic: vec![0.0, 0.4, 1.0],
            swing_classic: vec![0.0, -1.0, -2.0],
            k_light: vec![0.0, 0.2, 0.8],
            swing_light: vec![0.0, -2.0, -3.0],
        };
        // classic 0.7 at -1.5 V, light 0.5 at -2.5 V; -2.0 V lies half way: 0.6
        assert!((follow.at(1.5e-9, -2.0) - 0.6).abs() < 1e-12);
        assert!((follow.at(1.5e-9, -3.0) - 0.5).abs() < 1e-12);
        assert!((follow.at(1.5e-9, 0.0) - 0.7).abs() < 1e-12);
        // At 0.5 ns: classic 0.2 at -0.5 V, light 0.1 at -1.0 V; -0.75 V gives 0.15
        assert!((follow.at(0.5e-9, -0.75) - 0.15).abs() < 1e-12);
    }

    #[test]
    fn light_fixture_solved_and_checked() {
        eprintln!("follow: a file with only the two 50 ohm tables has no blend; a 200 ohm table to Vcc gives one per column, and the light coefficient satisfies its own fixture's equation");
        let plain = synthetic(false, false, (10, 13));
        assert!(follows(&plain).expect("no lighter fixture").is_empty());
        assert!(!buffer(&plain, false).expect("buffer").contains("swing"));
        let file = with_light((10, 13));
        let found = follows(&file).expect("follow");
        assert_eq!(found.len(), 3);
        for item in &found {
            assert_eq!(item.edge, Edge::Falling);
            let column = Column::new(&file.model, item.column, false).unwrap();
            let light = Trace::new(&file.model.falling[2], &Column::new(&file.model, item.column, false).expect("column"));
            let mut worst: f64 = 0.0;
            for (i, &t) in item.t.iter().enumerate() {
                let (v, slope) = light.at(t);
                let (ku, _) = known(Edge::Falling, item.column, false, t);
                let pad = ku * column.pullup(v) + item.k_light[i] * column.pulldown(v) + column.gnd_clamp(v) + column.power_clamp(v);
                let balance = (light.v_fixture - v) / 200.0 - pad - column.capacitance(v) * slope;
                worst = worst.max(balance.abs());
            }
            eprintln!("  {} column: {} points, worst fixture current balance {worst:.2e} A", COLUMN_NAMES[item.column], item.t.len());
            assert!(worst < 1e-6);
            assert!(item.k_light.iter().zip(&item.k_classic).any(|(a, b)| (a - b).abs() > 1e-3));
        }
        let text = buffer(&file, false).expect("buffer");
        assert!(text.contains("Bweight_fall") && !text.contains("Bweight_rise"));
        assert!(!buffer(&file, true).expect("strict").contains("swing"), "the strict variant keeps the classic pair");

        eprintln!("follow: a light table that is not lighter, one whose time does not rise, and one short of composite rows are refused");
        let mut heavy = file.clone();
        heavy.model.falling[2].r_fixture = 30.0;
        expect_error(follows(&heavy), &["not lighter"]);
        let mut backwards = file.clone();
        backwards.model.falling[2].t.swap(3, 4);
        expect_error(follows(&backwards), &["time does not rise"]);
        let mut short = file.clone();
        short.model.falling[2].composite.as_mut().unwrap().typ.pop();
        expect_error(follows(&short), &["composite current rows"]);
    }

    #[test]
    fn blend_in_ngspice_matches_the_rust_one() {
        eprintln!("follow: the subcircuit's Kd, with the pad forced down a ramp, matches Follow::at at three times (second simulation)");
        let file = with_light((300, 370));
        let found = follows(&file).expect("follow");
        let item = found.iter().find(|item| item.column == 0).unwrap();
        let subcircuit = buffer(&file, false).expect("buffer");
        let t_fall = 1e-9;
        // The pad falls from 3.3 V to 0.3 V from 0.5 ns to 3 ns after the edge, between the two fixtures' swings
        let deck = format!(
            "* follow blend\n{subcircuit}\nvdd vddio 0 dc 3.3\nvss vssio 0 dc 0\n\
vpad pad 0 pwl(0 3.3 {a} 3.3 {b} 0.3 1 0.3)\n\
xbuffer pad vddio vssio in synthetic_buffer column=0 t_rise=-1m t_fall={t_fall}\n\
.control\nset wr_singlescale\nset wr_vecnames\ntran 1p 5n 0 5p\nwrdata out.txt v(pad) v(xbuffer.kd)\n.endc\n.end\n",
            a = t_fall + 0.5e-9,
            b = t_fall + 3e-9
        );
        let columns = ngspice("follow_blend", &deck);
        let time = column_of(&columns, "time");
        let pad = column_of(&columns, "v(pad)");
        let kd = column_of(&columns, "v(xbuffer.kd)");
        for after in [1.2e-9, 2.0e-9, 2.7e-9] {
            let at = t_fall + after;
            let simulated = inside(time, kd, at);
            let swing = inside(time, pad, at) - 3.3;
            let expected = item.at(after, swing);
            let (classic, light) = (inside(&item.t, &item.k_classic, after), inside(&item.t, &item.k_light, after));
            eprintln!("  {:.1} ns after the edge: swing {swing:.3} V, Kd {simulated:.5} in ngspice, {expected:.5} by Follow::at, between {classic:.5} and {light:.5}", after * 1e9);
            assert!((simulated - expected).abs() < 2e-3);
        }
    }


    // Pad branch

    const C_BRANCH: [[f64; 3]; 2] = [[0.3e-12, 0.25e-12, 0.35e-12], [0.15e-12, 0.14e-12, 0.2e-12]];
    const R_BRANCH: [[f64; 3]; 2] = [[200.0, 230.0, 190.0], [310.0, 260.0, 330.0]];

    fn with_branch(model: &mut Model) {
        model.pad_branch = Some(PadBranch {
            vddio_capacitance: tmm(C_BRANCH[0]),
            vddio_resistance: tmm(R_BRANCH[0]),
            ground_capacitance: tmm(C_BRANCH[1]),
            ground_resistance: tmm(R_BRANCH[1]),
        });
    }

    /// A ramp of the pad from 0 V to 3.3 V in 0.5 ns from 0.2 ns, then held, as a waveform.
    fn ramp_waveform() -> Waveform {
        let t: Vec<f64> = (0..=40).map(|k| k as f64 * 0.05e-9).collect();
        let v: Vec<f64> = t.iter().map(|&time| 3.3 * ((time - 0.2e-9) / 0.5e-9).clamp(0.0, 1.0)).collect();
        Waveform { r_fixture: 1e6, v_fixture: tmm([0.0; 3]), t, typ: v.clone(), min: v.clone(), max: v, composite: None }
    }

    #[test]
    fn branch_current_matches_a_closed_form() {
        eprintln!("branch: inner nodes along a ramp and a hold against the closed form, every column");
        let mut model = synthetic_model(false, false);
        with_branch(&mut model);
        let waveform = ramp_waveform();
        for index in 0..3 {
            let column = Column::new(&model, index, false).expect("column");
            let trace = Trace::new(&waveform, &column);
            let rate = 3.3 / 0.5e-9;
            let branch_current = |rail: usize, time: f64| {
                let tau = R_BRANCH[rail][index] * C_BRANCH[rail][index];
                let during = |s: f64| rate * s - rate * tau * (1.0 - (-s / tau).exp());
                let inner = if time <= 0.2e-9 {
                    0.0
                } else if time <= 0.7e-9 {
                    during(time - 0.2e-9)
                } else {
                    3.3 - (3.3 - during(0.5e-9)) * (-(time - 0.7e-9) / tau).exp()
                };
                let pad = 3.3 * ((time - 0.2e-9) / 0.5e-9_f64).clamp(0.0, 1.0);
                (pad - inner) / R_BRANCH[rail][index]
            };
            // Off the grid, during the ramp, at its corner and on the hold
            for time in [0.3e-9, 0.55e-9, 0.7e-9, 0.8e-9, 1.2e-9] {
                let (vddio, ground) = (branch_current(0, time), branch_current(1, time));
                let (found, found_vddio) = trace.branch.as_ref().expect("branch").at(time);
                eprintln!("  {} column, {:.2} ns: {:.5} mA by integration, {:.5} mA closed form", COLUMN_NAMES[index], time * 1e9, found * 1e3, (vddio + ground) * 1e3);
                assert!((found - vddio - ground).abs() < 1e-3 * (vddio + ground).abs().max(1e-4), "{found} against {}", vddio + ground);
                assert!((found_vddio - vddio).abs() < 1e-3 * vddio.abs().max(1e-4), "{found_vddio} against {vddio}");
            }
            let branch = trace.branch.as_ref().expect("branch");

            // In the last interval of a waveform cut while the branches still charge
            let mut cut = waveform.clone();
            for values in [&mut cut.t, &mut cut.typ, &mut cut.min, &mut cut.max] {
                values.truncate(18);
            }
            let short = Trace::new(&cut, &column);
            let time = 0.84e-9;
            let expected = branch_current(0, time) + branch_current(1, time);
            let (found, _) = short.branch.as_ref().expect("branch").at(time);
            eprintln!("  {} column, last interval at {:.2} ns: {:.5} mA by integration, {:.5} mA closed form", COLUMN_NAMES[index], time * 1e9, found * 1e3, expected * 1e3);
            assert!(expected > 1e-4 && (found - expected).abs() < 1e-3 * expected, "{found} against {expected}");

            // Past the cut the pad holds, and the branches go on settling towards it
            let after = 0.9e-9;
            let expected = branch_current(0, after) + branch_current(1, after);
            let (found, _) = short.branch.as_ref().expect("branch").at(after);
            assert!((found - expected).abs() < 1e-3 * expected, "{found} against {expected} past the cut");
            assert_eq!(branch.at(-1e-9), (0.0, 0.0), "before its start the branch carries nothing");
        }
    }

    #[test]
    fn solver_recovers_known_coefficients_with_a_pad_branch() {
        eprintln!("solver: Ku and Kd recovered on fixtures integrated with the pad branch in place, every column and edge");
        let mut model = synthetic_model(false, true);
        with_branch(&mut model);
        let file = synthetic_from(model, false, (10, 13));
        let solved = coefficients(&file, false).expect("solve");
        let mut worst_with: f64 = 0.0;
        for item in &solved {
            let mut worst: f64 = 0.0;
            for (i, &t) in item.t.iter().enumerate() {
                let (ku, kd) = known(item.edge, item.column, false, t);
                worst = worst.max((item.ku[i] - ku).abs()).max((item.kd[i] - kd).abs());
            }
            eprintln!("  {} edge, {} column: worst error {worst:.2e}", item.edge.name(), COLUMN_NAMES[item.column]);
            assert!(worst < 1e-3, "worst error {worst:e}");
            worst_with = worst_with.max(worst);
        }

        eprintln!("solver: the same fixtures solved without the branch are off by far more");
        let mut plain = file.clone();
        plain.model.pad_branch = None;
        let solved = coefficients(&plain, false).expect("solve");
        let worst = solved
            .iter()
            .flat_map(|item| item.t.iter().enumerate().map(move |(i, &t)| {
                let (ku, kd) = known(item.edge, item.column, false, t);
                (item.ku[i] - ku).abs().max((item.kd[i] - kd).abs())
            }))
            .fold(0.0, f64::max);
        eprintln!("  worst error without the branch {worst:.2e}, against {worst_with:.2e} with it");
        assert!(worst > 3.0 * worst_with);
    }

    #[test]
    fn pad_branch_in_ngspice_matches_the_rust_one() {
        eprintln!("branch: pad current of the subcircuit on a forced ramp against the Rust integration, every column (second simulation)");
        let mut file = synthetic(false, true, (600, 700));
        with_branch(&mut file.model);
        as_input(&mut file.model);
        let subcircuit = buffer(&file, false).expect("buffer");
        assert!(subcircuit.contains("Rbranch_vddio PAD branch_vddio") && subcircuit.contains("Cbranch_ground branch_ground VSSIO"));
        assert!(!buffer(&file, true).expect("strict").contains("branch"), "the strict variant holds the branch");
        let waveform = ramp_waveform();
        for index in 0..3 {
            let deck = format!(
                "* pad branch\n{subcircuit}\nvdd vddio 0 dc {vcc}\nvss vssio 0 dc 0\nvpad pad 0 pwl(0 0 0.2n 0 0.7n 3.3 2n 3.3)\n\
xbuffer pad vddio vssio in synthetic_buffer column={index}\n\
.control\nset wr_singlescale\nset wr_vecnames\ntran 0.1p 2n 0 0.1p\nwrdata out.txt v(pad) i(vpad)\n.endc\n.end\n",
                vcc = VCC[index]
            );
            let columns = ngspice(&format!("branch_{index}"), &deck);
            let time = column_of(&columns, "time");
            let current = column_of(&columns, "i(vpad)");
            let column = Column::new(&file.model, index, false).expect("column");
            let trace = Trace::new(&waveform, &column);
            // Away from the ramp's corners, where the table's own slope is an average
            for at in [0.3e-9, 0.45e-9, 0.6e-9, 0.9e-9, 1.2e-9] {
                let (v, _) = trace.at(at);
                let expected = column.gnd_clamp(v) + column.power_clamp(v) + trace.charge_current(&column, at).0;
                let simulated = -inside(time, current, at);
                eprintln!("  {} column, {:.2} ns: pad current {:.5} mA in ngspice, {:.5} mA by the tables", COLUMN_NAMES[index], at * 1e9, simulated * 1e3, expected * 1e3);
                assert!((simulated - expected).abs() < 5e-3 * expected.abs().max(1e-4), "{simulated} against {expected}");
            }
        }
    }

    // Solver

    #[test]
    fn solver_recovers_known_coefficients() {
        for open_drain in [false, true] {
            let kind = if open_drain {
                "open-drain, Kd alone"
            } else {
                "push-pull"
            };
            eprintln!("solver: {kind} Ku and Kd recovered within 1e-6 on uneven time points");
            let file = synthetic(open_drain, false, (10, 13));
            let solved = coefficients(&file, false).expect("solve");
            assert_eq!(solved.len(), 6);
            for item in &solved {
                let mut worst: f64 = 0.0;
                for (i, &t) in item.t.iter().enumerate() {
                    let (ku, kd) = known(item.edge, item.column, open_drain, t);
                    worst = worst.max((item.ku[i] - ku).abs()).max((item.kd[i] - kd).abs());
                }
                eprintln!(
                    "  {} edge, {} column: {} points, worst error {worst:.2e}",
                    item.edge.name(),
                    COLUMN_NAMES[item.column],
                    item.t.len()
                );
                assert!(worst < 1e-6, "worst error {worst:e}");
                if open_drain {
                    assert!(item.ku.iter().all(|&ku| ku == 0.0));
                }
            }
        }

        eprintln!("solver: a waveform that ends early is held at its last value");
        let mut file = synthetic(false, false, (10, 13));
        let short = &mut file.model.rising[1];
        let keep = short.t.iter().filter(|&&t| t <= 4.0e-9).count();
        for values in [&mut short.t, &mut short.typ, &mut short.min, &mut short.max] {
            values.truncate(keep);
        }
        let composite = short.composite.as_mut().expect("composite");
        for values in [&mut composite.typ, &mut composite.min, &mut composite.max] {
            values.truncate(keep);
        }
        let solved = coefficients(&file, false).expect("solve");
        let found = remainders(&file).expect("remainders");
        for (item, remainder) in solved.iter().zip(&found).filter(|(item, _)| item.edge == Edge::Rising) {
            let mut worst: f64 = 0.0;
            let mut held = 0;
            for (i, &t) in item.t.iter().enumerate() {
                let (ku, kd) = known(item.edge, item.column, false, t);
                worst = worst.max((item.ku[i] - ku).abs()).max((item.kd[i] - kd).abs());
                held += usize::from(t > 4.0e-9);
            }
            let pulse_error = remainder.t.iter().zip(&remainder.mean).fold(0.0_f64, |m, (t, current)| {
                m.max((current - pulse(item.edge, item.column, *t)).abs())
            });
            eprintln!("  {} column: {held} points past the end, worst error {worst:.2e}, remainder {pulse_error:.2e} A from the pulse", COLUMN_NAMES[item.column]);
            assert!(held > 10 && worst < 1e-6 && pulse_error < 1e-6);
            // The short fixture's remainder ends with its waveform
            let short = &remainder.fixtures[1].t;
            assert!(short.len() >= keep && short[short.len() - 1] == file.model.rising[1].t[keep - 1]);
        }
    }

    #[test]
    fn remainders_recover_the_pre_driver_pulse() {
        eprintln!("remainder: both fixtures recover the pulse within 1e-9 A");
        let file = synthetic(false, false, (4, 4));
        let found = remainders(&file).expect("remainders");
        for item in &found {
            assert_eq!(item.fixtures.len(), 2);
            let mut worst: f64 = 0.0;
            for fixture in &item.fixtures {
                for (t, current) in fixture.t.iter().zip(&fixture.current) {
                    worst = worst.max((current - pulse(item.edge, item.column, *t)).abs());
                }
            }
            let apart = item.fixtures[0]
                .current
                .iter()
                .zip(&item.fixtures[1].current)
                .fold(0.0_f64, |m, (a, b)| m.max((a - b).abs()));
            eprintln!(
                "  {} edge, {} column: worst {worst:.2e} A from the pulse, fixtures {apart:.2e} A apart",
                item.edge.name(),
                COLUMN_NAMES[item.column]
            );
            assert!(worst < 1e-9 && apart < 1e-9);
            let mean = item.t.iter().zip(&item.mean).fold(0.0_f64, |m, (t, current)| {
                m.max((current - pulse(item.edge, item.column, *t)).abs())
            });
            assert!(mean < 1e-9, "mean remainder {mean:e} from the pulse");
        }

        eprintln!("remainder: a flipped displacement term misses the pulse and splits the fixtures");
        let flipped = remainders_with(&file, -1.0).expect("flipped remainders");
        for item in &flipped {
            let worst = item.fixtures[0]
                .t
                .iter()
                .zip(&item.fixtures[0].current)
                .fold(0.0_f64, |m, (t, current)| {
                    m.max((current - pulse(item.edge, item.column, *t)).abs())
                });
            let apart = item.fixtures[0]
                .current
                .iter()
                .zip(&item.fixtures[1].current)
                .fold(0.0_f64, |m, (a, b)| m.max((a - b).abs()));
            eprintln!(
                "  {} edge, {} column: worst {worst:.2e} A, fixtures {apart:.2e} A apart",
                item.edge.name(),
                COLUMN_NAMES[item.column]
            );
            assert!(worst > 1e-5 && apart > 1e-5);
        }

        eprintln!("remainder: open-drain takes the fixture to Vcc alone");
        let file = synthetic(true, false, (4, 4));
        for item in remainders(&file).expect("open-drain remainders") {
            assert_eq!(item.fixtures.len(), 1);
            let worst = item.t.iter().zip(&item.mean).fold(0.0_f64, |m, (t, current)| {
                m.max((current - pulse(item.edge, item.column, *t)).abs())
            });
            assert!(worst < 1e-9, "open-drain remainder {worst:e} from the pulse");
        }
    }

    #[test]
    fn remainder_rows_halve_where_the_explained_current_bends() {
        eprintln!("remainder rows: a straight current keeps the rows; a bend 1% past the tolerance at a midpoint halves, 1% inside does not; a step halves to the limit; a fixture that leaves mid-interval halves");
        let t = [0.0, 1e-9, 2e-9];
        assert_eq!(dense_rows(&t, |time| vec![3e-3 + 2e6 * time, -1e-3]), t.to_vec());
        // A kink at 0.5 ns: the midpoint of the first interval lies 0.25 k ns below the straight line
        for (factor, halves) in [(1.01, true), (0.99, false)] {
            let k = factor * REMAINDER_TOLERANCE / 0.25e-9;
            let rows = dense_rows(&t, |time| vec![k * (time - 0.5e-9).max(0.0)]);
            eprintln!("  departure {:.2} of the tolerance: {} rows", factor, rows.len());
            assert_eq!(rows.len() > t.len(), halves, "{:?}", rows);
            if halves {
                assert!(rows.contains(&0.5e-9));
            }
        }
        // A parabola that six halvings leave bent (its midpoint departure, 1e18 A/s^2 times a
        // quarter of the squared width, is 61 uA at 1/32 ns) stops at the limit: 2^6 pieces per interval
        let rows = dense_rows(&t, |time| vec![1e18 * time * time]);
        assert_eq!(rows.len(), 2 * (1 << REMAINDER_HALVINGS) + 1);
        assert!(rows.windows(2).all(|pair| pair[1] > pair[0]));
        // One fixture covers only up to 1.5 ns
        let rows = dense_rows(&t, |time| if time <= 1.5e-9 { vec![0.0, 0.0] } else { vec![0.0] });
        assert!(rows.len() > t.len() && rows.iter().any(|&x| (x - 1.5e-9).abs() < 1e-21), "{:?}", rows);
        // A value that is not finite never reads as straight
        let rows = dense_rows(&t[..2], |time| vec![if time > 0.0 && time < 1e-9 { f64::NAN } else { 0.0 }]);
        assert_eq!(rows.len(), (1 << REMAINDER_HALVINGS) + 1);
    }

    #[test]
    fn pad_weight_by_hand_and_past_its_limits() {
        eprintln!("remainder blend: the weight by hand, held beyond both pads, in both orders of the pads, one half within 1 mV and the raw weight just past it");
        assert_eq!(pad_weight(1.0, 0.5, 2.5), 0.25);
        assert_eq!(pad_weight(1.0, 2.5, 0.5), 0.75);
        assert_eq!(pad_weight(-1.0, 0.5, 2.5), 0.0);
        assert_eq!(pad_weight(3.0, 0.5, 2.5), 1.0);
        assert_eq!(pad_weight(3.0, 2.5, 0.5), 0.0);
        assert_eq!(pad_weight(-1.0, 2.5, 0.5), 1.0);
        assert_eq!(pad_weight(1.0, 1.0, 1.0 + 0.99 * PADS_APART), 0.5);
        assert_eq!(pad_weight(1.0, 1.0, 1.0 + 1.01 * PADS_APART), 0.0);
        assert_eq!(pad_weight(1.0 + 1.01 * PADS_APART, 1.0, 1.0 + 1.01 * PADS_APART), 1.0);
        // Sides of 1 and 3 mA on pads of 0.5 and 2.5 V give 1.5 mA at 1 V; off the rows in time,
        // in the last interval, the sides and pads are read by straight lines
        let remainder = Remainder {
            edge: Edge::Rising,
            column: 0,
            fixtures: Vec::new(),
            t: vec![0.0, 1e-9, 2e-9],
            mean: vec![0.0; 3],
            sides: [vec![0.0, 1e-3, 2e-3], vec![0.0, 3e-3, 5e-3]],
            pads: [vec![0.0, 0.5, 1.5], vec![0.0, 2.5, 3.5]],
        };
        assert!((remainder.at(1e-9, 1.0) - 1.5e-3).abs() < 1e-15);
        // At 1.5 ns: sides 1.5 and 4 mA, pads 1.0 and 3.0 V; at 2.5 V the weight is 3/4
        assert!((remainder.at(1.5e-9, 2.5) - (1.5e-3 + 0.75 * 2.5e-3)).abs() < 1e-15);
    }

    #[test]
    fn remainder_follows_the_pad_between_two_fixtures_in_ngspice() {
        eprintln!("remainder blend: a VDDIO pulse that scales with the pad voltage, different on the two fixtures, is played back on each within 0.1 mA; the mean of the two misses by more than 1 mA");
        let file = load_dependent(false);
        let found = remainders(&file).expect("remainders");
        let apart = found
            .iter()
            .map(|item| item.sides[0].iter().zip(&item.sides[1]).fold(0.0_f64, |m, (a, b)| m.max((a - b).abs())))
            .fold(0.0, f64::max);
        eprintln!("  fixture remainders up to {apart:.3e} A apart");
        assert!(apart > 2e-3);
        let text = buffer(&file, false).expect("buffer");
        let matches = round_trip("pad_blend", &file, &text, "synthetic_buffer");
        report(&matches, &file, false);
        for item in &matches {
            assert!(item.current < 1e-4, "VDDIO current error {:e} A", item.current);
        }
        let mean: Vec<Remainder> = found
            .iter()
            .map(|item| Remainder {
                sides: [item.mean.clone(), item.mean.clone()],
                ..item.clone()
            })
            .collect();
        let text = render_buffer(&file.model, false, &coefficients(&file, false).expect("coefficients"), &mean, &follows(&file).expect("follows")).expect("mean buffer");
        let worst = round_trip("pad_mean", &file, &text, "synthetic_buffer").iter().map(|item| item.current).fold(0.0, f64::max);
        eprintln!("  with the mean of the two: {worst:.3e} A");
        assert!(worst > 1e-3);
    }

    /// The synthetic file with a VDDIO pulse that scales with the pad voltage on every waveform.
    fn load_dependent(open_drain: bool) -> File {
        let mut file = synthetic(open_drain, true, (600, 700));
        for (edge, waveforms) in [(Edge::Rising, &mut file.model.rising), (Edge::Falling, &mut file.model.falling)] {
            for waveform in waveforms.iter_mut() {
                let t = waveform.t.clone();
                let voltages = [waveform.typ.clone(), waveform.min.clone(), waveform.max.clone()];
                let current = waveform.composite.as_mut().expect("composite");
                for (index, column) in [&mut current.typ, &mut current.min, &mut current.max].into_iter().enumerate() {
                    for (k, value) in column.iter_mut().enumerate() {
                        *value += pulse(edge, index, t[k]) * voltages[index][k] / VCC[index];
                    }
                }
            }
        }
        file
    }

    #[test]
    fn remainder_weight_in_ngspice_matches_the_rust_one() {
        eprintln!("remainder blend: the subcircuit's weight against pad_weight at every time point, on loads beyond both fixtures (held at 0 and 1) and on one-fixture edges (one half)");
        let t_rise = 1e-9;
        let t_fall = t_rise + WINDOW + 1e-9;
        let stop = t_fall + WINDOW + 0.5e-9;
        let read = |rows: &[(f64, f64)], x: f64| -> f64 {
            let (xs, ys): (Vec<f64>, Vec<f64>) = rows.iter().copied().unzip();
            crate::table::interp(&xs, &ys, x)
        };
        for open_drain in [false, true] {
            let file = load_dependent(open_drain);
            let text = buffer(&file, false).expect("buffer");
            let found = remainders(&file).expect("remainders");
            // 25 ohm to ground and to Vcc, beyond both 50 ohm fixtures
            let loads: [(f64, usize); 2] = [(0.0, 0), (1.0, 1)];
            let mut deck = format!("remainder weight\n{text}\n");
            let mut vectors = Vec::new();
            for index in 0..3 {
                for (share, tag) in loads {
                    let name = format!("{index}{tag}");
                    deck += &format!("Vdd{name} vdd{name} 0 {}\n", VCC[index]);
                    deck += &format!("X{name} pad{name} vdd{name} 0 in{name} synthetic_buffer column={index} t_rise={t_rise:e} t_fall={t_fall:e}\n");
                    deck += &format!("Rload{name} pad{name} load{name} 25\nVload{name} load{name} 0 {}\n", share * VCC[index]);
                    vectors.push(format!("v(pad{name})"));
                    vectors.push(format!("v(x{name}.remainder_weight)"));
                }
            }
            deck += &format!(".control\nset wr_singlescale\nset wr_vecnames\ntran 5p {stop:e} 0 5p\nwrdata out.txt {}\n.endc\n.end\n", vectors.join(" "));
            let result = ngspice(if open_drain { "weight_open_drain" } else { "weight_push_pull" }, &deck);
            let time = column_of(&result, "time");
            for index in 0..3 {
                for (_, tag) in loads {
                    let name = format!("{index}{tag}");
                    let pad = column_of(&result, &format!("v(pad{name})"));
                    let weight = column_of(&result, &format!("v(x{name}.remainder_weight)"));
                    let (mut worst, mut held, mut half) = (0.0_f64, 0, 0);
                    for k in 0..time.len() {
                        let (edge, start) = if time[k] < t_fall { (Edge::Rising, t_rise) } else { (Edge::Falling, t_fall) };
                        let item = found.iter().find(|item| item.edge == edge && item.column == index).expect("remainder");
                        let local = time[k] - start;
                        let expected = pad_weight(pad[k], read(&item.side_rows(0, true), local), read(&item.side_rows(1, true), local));
                        worst = worst.max((weight[k] - expected).abs());
                        held += usize::from(expected == 0.0 || expected == 1.0);
                        half += usize::from(expected == 0.5);
                    }
                    eprintln!("  {} column {index}, 25 ohm to {}: weight within {worst:.1e} of the Rust one, {held} points held at an end, {half} at one half", if open_drain { "open-drain" } else { "push-pull" }, if tag == 0 { "ground" } else { "Vcc" });
                    // ngspice reads its pwl() tables in single steps around t_fall, so allow 1e-4
                    assert!(worst < 1e-4);
                    if open_drain {
                        assert!(half > 0);
                    } else {
                        assert!(held > time.len() / 2);
                    }
                }
            }
        }
    }

    #[test]
    fn pad_charge_joined_by_a_monotone_cubic() {
        eprintln!("pad charge: through every written row, by hand at the middle of the first and the last interval, no overshoot at a turn, and refusals");
        // Capacitance 100, 300 and 100 fF on 1 V steps
        let v = [0.0, 1.0, 2.0, 3.0];
        let q = [0.0, 100e-15, 400e-15, 500e-15];
        let rows = charge_rows("test", &v, &q).unwrap();
        assert_eq!(rows.len(), 3 * CHARGE_PIECES + 1);
        for (k, (&x, &y)) in v.iter().zip(&q).enumerate() {
            assert_eq!(rows[k * CHARGE_PIECES], (x, y));
        }
        // End slopes are the end secants (100 fF); inner slopes the harmonic mean with equal
        // weights, 6 / (3/100 + 3/300) = 150 fF. At the middle of an interval the Hermite weights
        // are 1/2, 1/8, 1/2 and -1/8.
        let first = 0.5 * 0.0 + 0.125 * 100e-15 + 0.5 * 100e-15 - 0.125 * 150e-15;
        let last = 0.5 * 400e-15 + 0.125 * 150e-15 + 0.5 * 500e-15 - 0.125 * 100e-15;
        let half = CHARGE_PIECES / 2;
        eprintln!("  at 0.5 V {:.4e} C against {:.4e} by hand, at 2.5 V {:.4e} against {:.4e}", rows[half].1, first, rows[2 * CHARGE_PIECES + half].1, last);
        assert_eq!(rows[half].0, 0.5);
        assert!((rows[half].1 - first).abs() < 1e-24);
        assert_eq!(rows[2 * CHARGE_PIECES + half].0, 2.5);
        assert!((rows[2 * CHARGE_PIECES + half].1 - last).abs() < 1e-24);
        // The capacitance no longer steps by the whole 200 fF at 1 V and 2 V
        let slopes: Vec<f64> = rows.windows(2).map(|pair| (pair[1].1 - pair[0].1) / (pair[1].0 - pair[0].0)).collect();
        let step = slopes.windows(2).fold(0.0_f64, |m, pair| m.max((pair[1] - pair[0]).abs()));
        eprintln!("  largest capacitance step {:.1} fF against 200 fF", step * 1e15);
        assert!(step < 100e-15, "{step:e}");

        // A turn in the charge: no piece leaves the range of its interval's ends
        let q = [0.0, 100e-15, 50e-15, 80e-15];
        let rows = charge_rows("test", &v, &q).unwrap();
        for k in 0..3 {
            let (low, high) = (q[k].min(q[k + 1]), q[k].max(q[k + 1]));
            for piece in &rows[k * CHARGE_PIECES..=(k + 1) * CHARGE_PIECES] {
                assert!(piece.1 >= low - 1e-27 && piece.1 <= high + 1e-27, "{:?} outside {low:e} to {high:e}", piece);
            }
        }

        for (axis, charge, message) in [
            (vec![0.0], vec![0.0], "voltages"),
            (vec![0.0, 1.0], vec![0.0], "voltages"),
            (vec![0.0, 0.0, 1.0], vec![0.0, 1e-15, 2e-15], "does not rise"),
            (vec![0.0, 1.0, 2.0], vec![0.0, f64::NAN, 2e-15], "not finite"),
        ] {
            let error = charge_rows("garbled", &axis, &charge).unwrap_err();
            assert!(format!("{error:#}").contains(message), "{error:#}");
        }
    }

    // Playback in ngspice

    /// Worst pad error as a fraction of the swing, and worst VDDIO current error, of one instance.
    struct Match {
        column: usize,
        fixture: usize,
        edge: Edge,
        voltage: f64,
        current: f64,
    }

    /// Drive every column into every fixture of the file, both edges, and compare with the waveforms.
    fn round_trip(name: &str, file: &File, text: &str, subckt: &str) -> Vec<Match> {
        round_trip_with(name, file, text, subckt, None)
    }

    fn round_trip_with(name: &str, file: &File, text: &str, subckt: &str, spiceinit: Option<&str>) -> Vec<Match> {
        let model = &file.model;
        let t_rise = 1e-9;
        let t_fall = t_rise + WINDOW + 1e-9;
        let stop = t_fall + WINDOW + 0.5e-9;
        let mut deck = format!("playback round trip\n{text}\n");
        let mut vectors = Vec::new();
        for index in 0..3 {
            for (fixture, waveform) in model.rising.iter().enumerate() {
                let tag = format!("{index}{fixture}");
                let vcc = VCC[index];
                let v_fixture = columns(waveform.v_fixture)[index];
                deck += &format!("Vdd{tag} vdd{tag} 0 {vcc}\n");
                deck += &format!(
                    "X{tag} pad{tag} vdd{tag} 0 in{tag} {subckt} column={index} t_rise={t_rise:e} t_fall={t_fall:e}\n"
                );
                deck += &format!("Rfix{tag} pad{tag} fix{tag} {R_FIXTURE}\nVfix{tag} fix{tag} 0 {v_fixture}\n");
                vectors.push(format!("v(pad{tag})"));
                vectors.push(format!("i(vdd{tag})"));
            }
        }
        deck += &format!(
            ".control\nset wr_singlescale\nset wr_vecnames\ntran 2p {stop:e} 0 2p\nwrdata out.txt {}\n.endc\n.end\n",
            vectors.join(" ")
        );
        let result = ngspice_with(name, &deck, spiceinit);
        let time = column_of(&result, "time");

        let mut found = Vec::new();
        for index in 0..3 {
            for fixture in 0..model.rising.len() {
                let tag = format!("{index}{fixture}");
                let pad = column_of(&result, &format!("v(pad{tag})"));
                let supply = column_of(&result, &format!("i(vdd{tag})"));
                for (edge, start, waveforms) in [
                    (Edge::Rising, t_rise, &model.rising),
                    (Edge::Falling, t_fall, &model.falling),
                ] {
                    let waveform = &waveforms[fixture];
                    let voltages = match index {
                        0 => &waveform.typ,
                        1 => &waveform.min,
                        _ => &waveform.max,
                    };
                    let composite = waveform.composite.as_ref().expect("composite");
                    let currents = match index {
                        0 => &composite.typ,
                        1 => &composite.min,
                        _ => &composite.max,
                    };
                    let swing = (voltages[voltages.len() - 1] - voltages[0]).abs();
                    let mut voltage: f64 = 0.0;
                    let mut current: f64 = 0.0;
                    for (i, &t) in waveform.t.iter().enumerate() {
                        let played = inside(time, pad, start + t);
                        voltage = voltage.max((played - voltages[i]).abs() / swing);
                        // Negate the supply current, which ngspice counts into its positive node
                        let drawn = -inside(time, supply, start + t);
                        current = current.max((drawn - currents[i]).abs());
                    }
                    found.push(Match {
                        column: index,
                        fixture,
                        edge,
                        voltage,
                        current,
                    });
                }
            }
        }
        found
    }

    fn report(matches: &[Match], file: &File, strict: bool) {
        for item in matches {
            let waveform = &file.model.rising[item.fixture];
            let current = if strict {
                String::new()
            } else {
                format!(", VDDIO current within {:.3e} A", item.current)
            };
            eprintln!(
                "  {} column, fixture to {} V, {} edge: pad within {:.3}% of the swing{current}",
                COLUMN_NAMES[item.column],
                columns(waveform.v_fixture)[item.column],
                item.edge.name(),
                100.0 * item.voltage,
            );
        }
    }

    #[test]
    fn playback_reproduces_the_waveforms_in_ngspice() {
        eprintln!("round trip: every column into 50 ohm to ground and to Vcc, pad charge tables");
        let file = synthetic(false, true, (600, 700));
        let text = buffer(&file, false).expect("buffer");
        let matches = round_trip("round_trip", &file, &text, "synthetic_buffer");
        report(&matches, &file, false);
        for item in &matches {
            assert!(
                item.voltage < 0.005,
                "pad error {:.3}% of the swing",
                100.0 * item.voltage
            );
            assert!(item.current < 1e-4, "VDDIO current error {:e} A", item.current);
        }

        eprintln!("round trip: the same in HSPICE mode");
        let hspice = round_trip_with(
            "hspice",
            &file,
            &text,
            "synthetic_buffer",
            Some(crate::ngspice::SPICEINIT),
        );
        for (item, plain) in hspice.iter().zip(&matches) {
            assert!((item.voltage - plain.voltage).abs() < 1e-5 && (item.current - plain.current).abs() < 1e-6);
        }

        eprintln!("round trip: open-drain into 50 ohm to Vcc, Kd alone");
        let open_drain = synthetic(true, true, (600, 700));
        let text = buffer(&open_drain, false).expect("open-drain buffer");
        assert!(!text.contains("Bpullup") && !text.contains("Bku"));
        let matches = round_trip("open_drain", &open_drain, &text, "synthetic_buffer");
        report(&matches, &open_drain, false);
        for item in &matches {
            assert!(
                item.voltage < 0.005,
                "pad error {:.3}% of the swing",
                100.0 * item.voltage
            );
            assert!(item.current < 1e-4, "VDDIO current error {:e} A", item.current);
        }

        eprintln!("round trip: VDDIO charge returned to VSSIO misses the composite current");
        let text = buffer(&file, false).expect("buffer");
        let moved = text.replace("Fcharge_vddio PAD VDDIO", "Fcharge_vddio PAD VSSIO");
        assert_ne!(moved, text);
        let matches = round_trip("moved_charge", &file, &moved, "synthetic_buffer");
        let worst = matches.iter().map(|item| item.current).fold(0.0, f64::max);
        let pad = matches.iter().map(|item| item.voltage).fold(0.0, f64::max);
        eprintln!(
            "  pad still within {:.3}% of the swing, VDDIO current off by up to {worst:.3e} A",
            100.0 * pad
        );
        assert!(pad < 0.005 && worst > 1e-3);

        eprintln!("round trip: Ku and Kd exchanged miss the waveforms");
        let solved = coefficients(&file, false).expect("coefficients");
        let exchanged: Vec<Coefficients> = solved
            .iter()
            .map(|item| Coefficients {
                ku: item.kd.clone(),
                kd: item.ku.clone(),
                ..item.clone()
            })
            .collect();
        let found = remainders(&file).expect("remainders");
        let text = render_buffer(&file.model, false, &exchanged, &found, &[]).expect("exchanged buffer");
        let matches = round_trip("exchanged", &file, &text, "synthetic_buffer");
        let closest = matches.iter().map(|item| item.voltage).fold(f64::INFINITY, f64::min);
        eprintln!("  closest instance: {:.1}% of the swing", 100.0 * closest);
        assert!(closest > 0.005);

        eprintln!("round trip: strict variant with constant pad capacitance");
        let file = synthetic(false, false, (600, 700));
        let text = buffer(&file, true).expect("strict buffer");
        assert!(!text.contains("Brail") && !text.contains("remainder") && !text.contains("ddt("));
        let matches = round_trip("strict", &file, &text, "synthetic_buffer_strict");
        report(&matches, &file, true);
        for item in &matches {
            assert!(
                item.voltage < 0.005,
                "pad error {:.3}% of the swing",
                100.0 * item.voltage
            );
        }
    }

    /// Keep the waveform rows from `from` to `to`, so both ends of every table lie mid-edge.
    fn slice(waveform: &Waveform, from: f64, to: f64) -> Waveform {
        let keep: Vec<usize> = (0..waveform.t.len())
            .filter(|&i| waveform.t[i] >= from && waveform.t[i] <= to)
            .collect();
        let take = |values: &[f64]| keep.iter().map(|&i| values[i]).collect::<Vec<f64>>();
        let composite = waveform.composite.as_ref().map(|current| Current {
            typ: take(&current.typ),
            min: take(&current.min),
            max: take(&current.max),
        });
        Waveform {
            r_fixture: waveform.r_fixture,
            v_fixture: waveform.v_fixture,
            t: take(&waveform.t),
            typ: take(&waveform.typ),
            min: take(&waveform.min),
            max: take(&waveform.max),
            composite,
        }
    }

    #[test]
    fn time_tables_settle_and_stay_flat_past_both_ends() {
        let mut file = synthetic(false, true, (600, 700));
        for waveform in file.model.rising.iter_mut().chain(file.model.falling.iter_mut()) {
            *waveform = slice(waveform, 0.8e-9, 1.2e-9);
        }
        let solved = coefficients(&file, false).expect("coefficients");
        let found = remainders(&file).expect("remainders");

        eprintln!("time tables: the last row holds the DC value, not the last solved sample");
        for item in &solved {
            let (ku_settled, kd_settled) = item.edge.settled();
            let last = item.t.len() - 1;
            for (rows, solved_values, settled) in [
                (item.ku_rows(), &item.ku, ku_settled),
                (item.kd_rows(), &item.kd, kd_settled),
            ] {
                assert_eq!(rows.len(), item.t.len() + 2);
                assert_eq!(rows[0], (item.t[0] - GUARD, solved_values[0]));
                assert_eq!(rows[last + 1], (item.t[last], settled));
                assert_eq!(rows[last + 2], (item.t[last] + GUARD, settled));
                assert!(
                    (solved_values[last] - settled).abs() > 0.05,
                    "the sliced edge has not settled, so the rule shows"
                );
                let first_slope = (solved_values[1] - solved_values[0]) / (item.t[1] - item.t[0]);
                assert!(
                    first_slope.abs() * 1e-9 > 1e-3,
                    "the first segment slopes, so a missing guard row shows"
                );
            }
        }

        eprintln!("time tables: ngspice holds every table flat before its first and after its last point");
        let (t_rise, t_fall, stop) = (2e-9, 10e-9, 15e-9);
        let mut deck = format!(
            "time table ends
{}
",
            buffer(&file, false).expect("buffer")
        );
        let mut vectors = Vec::new();
        for index in 0..3 {
            deck += &format!(
                "Vdd{index} vdd{index} 0 {}
",
                VCC[index]
            );
            deck += &format!("X{index} pad{index} vdd{index} 0 in{index} synthetic_buffer column={index} t_rise={t_rise:e} t_fall={t_fall:e}
");
            deck += &format!(
                "Rfix{index} pad{index} 0 {R_FIXTURE}
"
            );
            for node in [
                "ku_rise",
                "kd_rise",
                "ku_fall",
                "kd_fall",
                "remainder_a_rise",
                "remainder_a_fall",
                "remainder_b_rise",
                "remainder_b_fall",
                "remainder_pad_a_rise",
                "remainder_pad_a_fall",
                "remainder_pad_b_rise",
                "remainder_pad_b_fall",
                "ku",
                "kd",
            ] {
                vectors.push(format!("v(x{index}.{node})"));
            }
        }
        deck += &format!(
            ".control\nset wr_singlescale\nset wr_vecnames\ntran 10p {stop:e} 0 10p\nwrdata out.txt {}\n.endc\n.end\n",
            vectors.join(" ")
        );
        let result = ngspice("table_ends", &deck);
        let time = column_of(&result, "time");
        let flat = |node: &str, from: f64, to: f64, expected: f64| {
            let values = column_of(&result, node);
            let mut count = 0;
            for (t, value) in time.iter().zip(values) {
                if *t >= from && *t <= to {
                    count += 1;
                    assert!(
                        (value - expected).abs() <= 1e-9 + 1e-6 * expected.abs(),
                        "{node} at {t:e} s reads {value}, not {expected}"
                    );
                }
            }
            assert!(count > 10, "{node}: only {count} points from {from:e} to {to:e} s");
        };
        for item in &solved {
            let index = item.column;
            let (first, last) = (item.t[0], item.t[item.t.len() - 1]);
            let (start, suffix) = match item.edge {
                Edge::Rising => (t_rise, "rise"),
                Edge::Falling => (t_fall, "fall"),
            };
            let (ku_settled, kd_settled) = item.edge.settled();
            let remainder = found
                .iter()
                .find(|r| r.edge == item.edge && r.column == index)
                .expect("remainder");
            for (node, head, tail) in [
                ("ku", item.ku[0], ku_settled),
                ("kd", item.kd[0], kd_settled),
                ("remainder_a", remainder.sides[0][0], 0.0),
                ("remainder_b", remainder.sides[1][0], 0.0),
                ("remainder_pad_a", remainder.pads[0][0], remainder.pads[0][remainder.t.len() - 1]),
                ("remainder_pad_b", remainder.pads[1][0], remainder.pads[1][remainder.t.len() - 1]),
            ] {
                let name = format!("v(x{index}.{node}_{suffix})");
                flat(&name, 0.0, start + first - 0.05e-9, head);
                flat(&name, start + last + 0.05e-9, stop, tail);
            }
            eprintln!(
                "  {} edge, {} column: flat from 0 to {:.2} ns and from {:.2} to {:.0} ns",
                item.edge.name(),
                COLUMN_NAMES[index],
                1e9 * (start + first),
                1e9 * (start + last),
                1e9 * stop
            );
        }

        eprintln!("time tables: Ku and Kd take the rising edge's tables until t_fall");
        for index in 0..3 {
            let rising = solved
                .iter()
                .find(|c| c.edge == Edge::Rising && c.column == index)
                .expect("rising");
            let last = rising.t[rising.t.len() - 1];
            flat(
                &format!("v(x{index}.ku)"),
                t_rise + last + 0.05e-9,
                t_fall - 0.05e-9,
                1.0,
            );
            flat(
                &format!("v(x{index}.kd)"),
                t_rise + last + 0.05e-9,
                t_fall - 0.05e-9,
                0.0,
            );
            let falling = solved
                .iter()
                .find(|c| c.edge == Edge::Falling && c.column == index)
                .expect("falling");
            let last = falling.t[falling.t.len() - 1];
            flat(&format!("v(x{index}.ku)"), t_fall + last + 0.05e-9, stop, 0.0);
            flat(&format!("v(x{index}.kd)"), t_fall + last + 0.05e-9, stop, 1.0);
        }
    }

    #[test]
    fn column_selects_the_corner_tables() {
        let file = synthetic(false, true, (600, 700));
        let text = buffer(&file, false).expect("buffer");
        let solved = coefficients(&file, false).expect("coefficients");
        let found = remainders(&file).expect("remainders");
        let mut deck = format!("column selection\n{text}\nVsweep sweep 0 0\n");
        let mut vectors = Vec::new();
        for index in 0..3 {
            deck += &format!("Vdd{index} vdd{index} 0 {}\n", VCC[index]);
            deck += &format!("E{index} drive{index} 0 sweep 0 1\nVsense{index} drive{index} pad{index} 0\n");
            deck += &format!("X{index} pad{index} vdd{index} 0 in{index} synthetic_buffer column={index}\n");
            vectors.extend([
                format!("i(vsense{index})"),
                format!("i(vdd{index})"),
                format!("v(in{index})"),
            ]);
        }
        deck += &format!(
            ".control\nset wr_singlescale\nset wr_vecnames\ndc vsweep -5.05 9.05 0.25\nwrdata out.txt {}\n.endc\n.end\n",
            vectors.join(" ")
        );

        for (mode, spiceinit) in [("plain", None), ("HSPICE", Some(crate::ngspice::SPICEINIT))] {
            eprintln!(
                "column: each column's pad and VDDIO currents from -5 V to 9 V, past every table end ({mode} mode)"
            );
            let result = ngspice_with(&format!("column_{mode}"), &deck, spiceinit);
            let pad = column_of(&result, "v-sweep");
            for index in 0..3 {
                let column = Column::new(&file.model, index, false).expect("column");
                let rising = solved
                    .iter()
                    .find(|c| c.edge == Edge::Rising && c.column == index)
                    .expect("rising");
                let remainder = found
                    .iter()
                    .find(|r| r.edge == Edge::Rising && r.column == index)
                    .expect("remainder");
                let (ku, kd) = (rising.ku[0], rising.kd[0]);
                let into_pad = column_of(&result, &format!("i(vsense{index})"));
                let supply = column_of(&result, &format!("i(vdd{index})"));
                let logic = column_of(&result, &format!("v(in{index})"));
                for (k, &v) in pad.iter().enumerate() {
                    let expected =
                        ku * column.pullup(v) + kd * column.pulldown(v) + column.gnd_clamp(v) + column.power_clamp(v);
                    assert!(
                        (into_pad[k] - expected).abs() <= 1e-9 + 1e-6 * expected.abs(),
                        "{} column at {v} V: pad current {} A, expected {expected} A",
                        COLUMN_NAMES[index],
                        into_pad[k]
                    );
                    let vddio = -ku * column.pullup(v) - column.power_clamp(v) + column.rail(v) + remainder.mean[0];
                    assert!(
                        (-supply[k] - vddio).abs() <= 1e-9 + 1e-6 * vddio.abs(),
                        "{} column at {v} V: VDDIO current {} A, expected {vddio} A",
                        COLUMN_NAMES[index],
                        -supply[k]
                    );
                    let high = v > 0.5 * (1.2 + 1.8);
                    assert_eq!(logic[k], if high { 1.0 } else { 0.0 }, "IN at {v} V");
                }

                // Pick the pulldown current at 0.95 V out of the three columns
                let k = pad.iter().position(|&v| (v - 0.95).abs() < 1e-9).expect("0.95 V point");
                let own = into_pad[k];
                let nearest = (0..3)
                    .min_by(|&a, &b| {
                        let distance = |c: usize| (own - 0.95 / R_PULLDOWN[c]).abs();
                        distance(a).total_cmp(&distance(b))
                    })
                    .expect("three columns");
                eprintln!(
                    "  {} column: {:.4} mA at 0.95 V, the pulldown of the {} column",
                    COLUMN_NAMES[index],
                    1e3 * own,
                    COLUMN_NAMES[nearest]
                );
                assert_eq!(nearest, index);
                assert!((own - kd * 0.95 / R_PULLDOWN[index]).abs() < 1e-3 * own);
            }
        }
    }

    #[test]
    fn package_selects_its_column() {
        eprintln!("package: R_pkg, L_pkg and C_pkg of each column from AC currents at 1 GHz");
        let file = synthetic(false, false, (600, 700));
        let text = subcircuit(&file, false).expect("subcircuit");
        assert!(text.contains(".subckt synthetic_buffer PAD VDDIO VSSIO IN column=0 t_rise=1n t_fall=101n"));
        assert!(text.contains(".subckt synthetic_package DIE PIN VSSIO column=0"));
        let mut deck = format!(
            "package selection\n{}\n",
            package("synthetic", &file.package).expect("package")
        );
        let mut vectors = Vec::new();
        for index in 0..3 {
            deck += &format!("Vseries{index} series{index} 0 dc 0 ac 1\nXseries{index} series{index} short{index} 0 synthetic_package column={index}\nVshort{index} short{index} 0 0\n");
            deck += &format!("Vshunt{index} shunt{index} 0 dc 0 ac 1\nXshunt{index} open{index} shunt{index} 0 synthetic_package column={index}\n");
            vectors.extend([format!("r{index}"), format!("l{index}"), format!("c{index}")]);
        }
        let mut control =
            String::from(".control\nset wr_singlescale\nset wr_vecnames\nac lin 1 1g 1g\nlet w = 2*pi*frequency\n");
        for index in 0..3 {
            control += &format!(
                "let z{index} = 1/i(vshort{index})\nlet r{index} = real(z{index})\nlet l{index} = imag(z{index})/w\n"
            );
            control += &format!("let c{index} = imag(-i(vshunt{index}))/w\n");
        }
        deck += &format!("{control}wrdata out.txt {}\n.endc\n.end\n", vectors.join(" "));
        let result = ngspice("package", &deck);
        for index in 0..3 {
            let read = |name: &str| column_of(&result, &format!("{name}{index}"))[0];
            let (r, l, c) = (read("r"), read("l"), read("c"));
            eprintln!(
                "  {} column: R {r:.4} ohm, L {:.4} nH, C {:.4} pF",
                COLUMN_NAMES[index],
                1e9 * l,
                1e12 * c
            );
            let expected = [
                columns(file.package.r)[index],
                columns(file.package.l)[index],
                columns(file.package.c)[index],
            ];
            for (found, wanted) in [r, l, c].into_iter().zip(expected) {
                assert!((found - wanted).abs() < 1e-6 * wanted, "{found} against {wanted}");
            }
        }
    }

    #[test]
    fn input_model_has_no_driver() {
        eprintln!("input: clamps, pad charge, rail current and IN only");
        let mut file = synthetic(false, false, (600, 700));
        as_input(&mut file.model);
        assert!(coefficients(&file, false).expect("coefficients").is_empty());
        for strict in [false, true] {
            let text = buffer(&file, strict).expect("input buffer");
            for absent in ["Bku", "Bkd", "Bpullup", "Bpulldown", "remainder"] {
                assert!(!text.contains(absent), "{absent} in the input buffer");
            }
            for present in ["Bgnd_clamp", "Bpower_clamp", "Bin"] {
                assert!(text.contains(present), "{present} missing from the input buffer");
            }
            assert_eq!(text.contains("Brail"), !strict);
        }
    }

    #[test]
    fn strict_takes_c_comp_as_written() {
        eprintln!("strict: C_comp columns are typ, lowest and highest, as the file holds them");
        let mut file = synthetic(false, false, (600, 700));
        file.model.c_comp = tmm([1.0e-12, 1.2e-12, 0.9e-12]);
        let text = buffer(&file, true).expect("strict buffer");
        assert!(text.contains(".subckt synthetic_buffer_strict PAD VDDIO VSSIO IN column=0 t_rise=1n t_fall=101n"));
        assert!(text.contains(".param c_comp={s0*1.0000000000e-12 + s1*9.0000000000e-13 + s2*1.2000000000e-12}"));
        assert!(text.contains("Ccomp PAD VSSIO {c_comp}"));
    }

    #[test]
    fn refusals_name_the_edge_and_time() {
        let file = synthetic(false, false, (600, 700));

        eprintln!("refusal: both fixtures at one voltage make a singular point");
        let mut singular = file.clone();
        let shared = 4200.0 * STEP;
        let ground = &singular.model.rising[0];
        let index = ground
            .t
            .iter()
            .position(|&t| (t - shared).abs() < 1e-18)
            .expect("shared point");
        let value = ground.typ[index];
        let vcc = &mut singular.model.rising[1];
        let other = vcc
            .t
            .iter()
            .position(|&t| (t - shared).abs() < 1e-18)
            .expect("shared point");
        vcc.typ[other] = value;
        expect_error(
            coefficients(&singular, false),
            &["rising edge", "typ column", "t = 2.1e-10 s", "singular"],
        );

        eprintln!("refusal: a waveform value that is not a number");
        let mut broken = file.clone();
        broken.model.falling[1].max[10] = f64::NAN;
        expect_error(
            coefficients(&broken, false),
            &["falling edge", "max column", "not finite"],
        );
        expect_error(subcircuit(&broken, true), &["falling edge", "not finite"]);

        eprintln!("refusal: a pulldown row that is infinite");
        let mut broken = file.clone();
        broken.model.pulldown.as_mut().unwrap().min[12] = f64::INFINITY;
        expect_error(
            coefficients(&broken, false),
            &["rising edge", "min column", "t = 0e0 s", "not finite"],
        );

        eprintln!("refusal: no pad charge outside the strict variant");
        let mut bare = file.clone();
        bare.model.pad_charge = None;
        expect_error(subcircuit(&bare, false), &["no pad charge"]);
        subcircuit(&bare, true).expect("strict variant needs no pad charge");
    }
}
