//! Characterisation of one configuration

use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};

use crate::case::{Case, Class, Column, Configuration, Corner};
use crate::deck::{self, BranchPlan, Deck, Fixture, FixtureEdges, Models, OffDeck, OffPlan, Pinout, Plan, Sweep, SweepPlan};
use crate::ibis::{self, Tmm};
use crate::ngspice::Job;
use crate::parse::{self, into_buffer, Data};
use crate::table::{self, corner_tables, CornerTables, Curve, Sweeps, CURRENT_FLOOR};
use crate::terminal::{terminals, Terminals};
use crate::waveform::{self, Edge};

/// Settle band of an edge, as a share of its swing.
pub const SETTLE_FRACTION: f64 = 0.005;
/// Largest distance of a written waveform's last point from its DC value, in percent of the swing.
pub const ENDPOINT_LIMIT_PCT: f64 = 2.0;
/// Largest clamp-split error, in percent.
pub const CLAMP_SPLIT_LIMIT_PCT: f64 = 1.0;
/// Rows of every written table.
pub const MAX_ROWS: usize = 100;
/// Charge below which a reduction error is taken relative to this value, in coulombs.
pub const CHARGE_FLOOR: f64 = 1e-15;

/// One edge of one fixture at one corner.
#[derive(Debug, Clone)]
pub struct EdgeRun {
    pub edge: Edge,
    pub vddio: Vec<f64>,
    /// DC pad voltage before and after the edge, from the corner's I-V sweeps.
    pub v_start: f64,
    pub v_final: f64,
    pub settle: f64,
}

impl EdgeRun {
    pub fn swing(&self) -> f64 {
        self.v_final - self.v_start
    }
}

#[derive(Debug, Clone)]
pub struct FixtureRun {
    pub fixture: Fixture,
    pub rising: Option<EdgeRun>,
    pub falling: Option<EdgeRun>,
}

/// Pad capacitance with the driver off, split by the terminal that returns it.
#[derive(Debug, Clone, Copy)]
pub struct Capacitance {
    pub total: f64,
    pub power: f64,
    pub ground: f64,
}

impl Capacitance {
    /// The terminal shares must add up to the pad's capacitance within 1%.
    pub fn closed(total: f64, power: f64, ground: f64) -> Result<Capacitance> {
        if !(total > 0.0) || ((power + ground) - total).abs() > 0.01 * total {
            bail!(
                "pad capacitance {:.4e} F does not close over the terminals ({:.4e} F to VDDIO and {:.4e} F to ground)",
                total, power, ground
            );
        }
        Ok(Capacitance { total, power, ground })
    }
}

/// Capacitance of the pad and its terminal shares from one AC point.
fn ac_capacitance(data: &Data, frequency: f64, pinout: &Pinout) -> Result<Capacitance> {
    let omega = 2.0 * std::f64::consts::PI * frequency;
    let imaginary = |name: &str| -> Result<f64> {
        let (_, imag) = data.complex(name)?;
        imag.first().copied().with_context(|| format!("{} holds no AC point", data.path.display()))
    };
    let pad = into_buffer(imaginary("i(vpad)")?) / omega;
    let mut power = 0.0;
    let mut ground = 0.0;
    for (source, role) in pinout.sources() {
        let share = -into_buffer(imaginary(&format!("i({})", source))?) / omega;
        match role {
            deck::Role::Vddio => power += share,
            _ => ground += share,
        }
    }
    Capacitance::closed(pad, power, ground)
}

/// Part of one return of the pad's capacitance that sits behind a resistance, from its loss at a
/// high frequency.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Branch {
    pub capacitance: f64,
    pub resistance: f64,
}

impl Branch {
    /// Solve one series R-C branch beside a direct capacitance, from the capacitance `low` at a low
    /// frequency and the admittance `conductance` + j w `high` at `frequency`.
    pub fn fit(low: f64, high: f64, conductance: f64, frequency: f64) -> Result<Branch> {
        if !(low.is_finite() && high.is_finite() && conductance.is_finite() && frequency.is_finite() && frequency > 0.0) {
            bail!("the pad admittance holds a value that is not finite");
        }
        if !(conductance > 0.0) {
            bail!("the conductance at {:.4e} Hz is {:.4e} S, so it shows no loss", frequency, conductance);
        }
        if !(high > 0.0 && high < low) {
            bail!("the capacitance at {:.4e} Hz is {:.4e} F, not between 0 and its {:.4e} F at the low frequency", frequency, high, low);
        }
        let omega = 2.0 * std::f64::consts::PI * frequency;
        let a = omega * (low - high) / conductance;
        let branch = conductance / omega * (1.0 + a * a) / a;
        if !(branch > 0.0 && branch < low) {
            bail!("the branch holds {:.4e} F of the {:.4e} F", branch, low);
        }
        Ok(Branch { capacitance: branch, resistance: a / (omega * branch) })
    }
}

/// Conductance and capacitance of the pad charge's return through VDDIO and through every other
/// terminal, at one AC point.
fn rail_admittance(data: &Data, frequency: f64, pinout: &Pinout) -> Result<[(f64, f64); 2]> {
    let omega = 2.0 * std::f64::consts::PI * frequency;
    let mut rails = [(0.0, 0.0); 2];
    for (source, role) in pinout.sources() {
        let (real, imag) = data.complex(&format!("i({})", source))?;
        let first = |values: &[f64]| values.first().copied().with_context(|| format!("{} holds no AC point", data.path.display()));
        let rail = if role == deck::Role::Vddio { 0 } else { 1 };
        rails[rail].0 -= into_buffer(first(&real)?);
        rails[rail].1 -= into_buffer(first(&imag)?) / omega;
    }
    Ok(rails)
}

/// Lossy branches of the pad charge's VDDIO and ground returns.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct RailBranches {
    pub vddio: Branch,
    pub ground: Branch,
}

impl RailBranches {
    /// Fit each return's branch from its admittance at the low and the high frequency; the low
    /// frequency's conductance is static and is taken off first.
    pub fn fit(low: [(f64, f64); 2], high: [(f64, f64); 2], frequency: f64) -> Result<RailBranches> {
        let one = |rail: usize, name: &str| {
            Branch::fit(low[rail].1, high[rail].1, high[rail].0 - low[rail].0, frequency).with_context(|| format!("the pad charge's {name} return"))
        };
        Ok(RailBranches { vddio: one(0, "VDDIO")?, ground: one(1, "ground")? })
    }
}

/// Charge that the pad draws from VDDIO and from ground, from 0 V up, with the capacitance it was integrated from.
#[derive(Debug, Clone)]
pub struct PadCharge {
    pub v: Vec<f64>,
    pub capacitance: Vec<Capacitance>,
    pub vddio: Vec<f64>,
    pub ground: Vec<f64>,
}

impl PadCharge {
    /// Integrate the terminal shares over pad voltage by the trapezoid rule, from the first bias at 0 V.
    pub fn integrate(points: &[(f64, Capacitance)]) -> Result<PadCharge> {
        if points.len() < 2 {
            bail!("the pad charge needs at least two biases, not {}", points.len());
        }
        if points[0].0 != 0.0 {
            bail!("the pad charge starts at {} V, not at 0 V", points[0].0);
        }
        let mut charge = PadCharge { v: vec![0.0], capacitance: vec![points[0].1], vddio: vec![0.0], ground: vec![0.0] };
        for pair in points.windows(2) {
            let ((v0, c0), (v1, c1)) = (pair[0], pair[1]);
            if !(v1 > v0) {
                bail!("pad charge biases must rise: {} V follows {} V", v1, v0);
            }
            let vddio = charge.vddio[charge.vddio.len() - 1] + 0.5 * (c0.power + c1.power) * (v1 - v0);
            let ground = charge.ground[charge.ground.len() - 1] + 0.5 * (c0.ground + c1.ground) * (v1 - v0);
            charge.v.push(v1);
            charge.capacitance.push(c1);
            charge.vddio.push(vddio);
            charge.ground.push(ground);
        }
        Ok(charge)
    }
}

/// An edge must begin within 2% of its swing of the DC level it leaves.
pub fn check_edge_start(first: f64, v_start: f64, v_final: f64) -> Result<()> {
    if (first - v_start).abs() > ENDPOINT_LIMIT_PCT / 100.0 * (v_final - v_start).abs() {
        bail!("the edge starts at {} V, not at its DC level of {} V", first, v_start);
    }
    Ok(())
}

/// Vinl and Vinh of the model: the lowest falling and the highest rising threshold.
pub fn worst_thresholds(rising: [f64; 3], falling: [f64; 3]) -> (f64, f64) {
    let vinh = rising.iter().copied().fold(f64::NEG_INFINITY, f64::max);
    let vinl = falling.iter().copied().fold(f64::INFINITY, f64::min);
    (vinl, vinh)
}

/// Driver current below which a side counts as off, in amperes.
pub const OFF_CURRENT: f64 = 1e-6;
/// Largest rail-to-pad resistance of a strong driver side, in ohms.
pub const STRONG_RESISTANCE: f64 = 500.0;

/// What one side of the driver does into the pin-check fixture.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Drive {
    Off,
    Weak,
    Strong,
}

/// One side of the driver at its pin-check operating point.
#[derive(Debug, Clone, Copy)]
pub struct Side {
    /// Pad voltage with the fixture attached.
    pub level: f64,
    /// Pad current less the high-impedance current at that level, positive in the sense the side drives.
    pub current: f64,
    /// Voltage from the side's rail to the pad over that current, in ohms.
    pub resistance: f64,
}

impl Side {
    pub fn new(level: f64, current: f64, rail_to_pad: f64) -> Side {
        Side { level, current, resistance: rail_to_pad / current }
    }

    pub fn drive(&self) -> Result<Drive> {
        if !(self.level.is_finite() && self.current.is_finite()) {
            bail!("pad level {} V and driver current {} A are not numbers", self.level, self.current);
        }
        if self.current.abs() < OFF_CURRENT {
            return Ok(Drive::Off);
        }
        if self.current < 0.0 {
            bail!("the driver current is {:.4e} A, against the sense of its rail", self.current);
        }
        Ok(if self.resistance <= STRONG_RESISTANCE { Drive::Strong } else { Drive::Weak })
    }
}

/// The pull-up with data high into R_fixture to ground, and the pull-down with data low into R_fixture to Vcc.
#[derive(Debug, Clone, Copy)]
pub struct PinFigures {
    pub pullup: Side,
    pub pulldown: Side,
}

/// Pull-up and pull-down that a class must show at its pins.
pub fn expected_drive(class: Class) -> (Drive, Drive) {
    match class {
        Class::PushPull => (Drive::Strong, Drive::Strong),
        Class::WeakPullup => (Drive::Weak, Drive::Strong),
        Class::OpenDrain => (Drive::Off, Drive::Strong),
        Class::InputOnly => (Drive::Off, Drive::Off),
    }
}

/// Refuse a configuration whose pins do not drive as its class says.
pub fn check_pins(class: Class, figures: &PinFigures) -> Result<()> {
    let (up, down) = expected_drive(class);
    for (name, side, expected) in [("pull-up", figures.pullup, up), ("pull-down", figures.pulldown, down)] {
        let found = side.drive().with_context(|| format!("pin check, {}", name))?;
        if found != expected {
            bail!(
                "pin check: the {} is {:?} ({:.4e} A at {:.4} V, {:.4e} ohm), but class {} needs it {:?}",
                name, found, side.current, side.level, side.resistance, class, expected
            );
        }
    }
    Ok(())
}

/// Weak pull-up resistance from an I-V table: Vcc over the current with the pad at 0 V.
pub fn pullup_resistance(tables: &CornerTables) -> Option<f64> {
    tables.pullup.as_ref().map(|pullup| tables.vcc / -pullup.at(tables.vcc))
}

/// Everything measured in one session.
#[derive(Debug, Clone)]
pub struct CornerRun {
    pub corner: Corner,
    pub sweeps: Sweeps,
    pub tables: CornerTables,
    pub pins: PinFigures,
    pub fixtures: Vec<FixtureRun>,
    pub capacitance: Capacitance,
    pub branch: RailBranches,
    pub charge: PadCharge,
    /// Pad voltage where IN rises and where it falls.
    pub rising_threshold: f64,
    pub falling_threshold: f64,
    /// Largest sum of currents into the cell over every sweep row, in amperes.
    pub balance: f64,
    /// Largest current at any terminal over the sweeps, for scale.
    pub largest_current: f64,
    /// Wall time of each step of the session, from ngspice's own clock in its log.
    pub step_times: Vec<(String, f64)>,
    /// Largest difference of this configuration's driver-off point from the shared one, as a share of its limit.
    pub driver_off_agreement: f64,
    /// Terminal currents of the output-low sweep, for the sign tests.
    pub low_terminals: Option<Terminals>,
    pub hiz_terminals: Terminals,
}

/// Session folder of one configuration at one corner.
pub fn run_folder(build: &Path, configuration: &str, corner: &str) -> PathBuf {
    build.join("runs").join(configuration).join(corner)
}

/// Deck and ngspice job of one session.
pub fn session(
    case: &Case,
    configuration: &Configuration,
    corner: &Corner,
    models: &Models,
    netlist: &Path,
    pinout: &Pinout,
    folder: &Path,
) -> Result<(Deck, Job)> {
    let deck = deck::session(case, configuration, corner, models, netlist, pinout)?;
    let job = Job {
        name: format!("{}/{}", configuration.name, corner.name),
        folder: folder.to_path_buf(),
        deck: deck.text.clone(),
        outputs: deck.plan.outputs(),
    };
    Ok((deck, job))
}

/// Deck and ngspice job of the driver-off session of one corner.
pub fn off_session(case: &Case, corner: &Corner, models: &Models, netlist: &Path, pinout: &Pinout, folder: &Path) -> Result<(OffDeck, Job)> {
    let deck = deck::driver_off_session(case, corner, models, netlist, pinout)?;
    let job = Job {
        name: format!("{}/{}", crate::case::DRIVER_OFF, corner.name),
        folder: folder.to_path_buf(),
        deck: deck.text.clone(),
        outputs: deck.plan.outputs(),
    };
    Ok((deck, job))
}

fn read(folder: &Path, file: &str) -> Result<Data> {
    parse::read_wrdata(&folder.join(file))
}

/// Pad current of a sweep, moved onto another pad-voltage axis.
fn onto(axis: &[f64], v: &[f64], current: &[f64]) -> Vec<f64> {
    axis.iter().map(|&at| table::interp(v, current, at)).collect()
}

/// The segment of a fixture run from one input edge to `until`, with t = 0 at the edge.
fn segment(t: &[f64], v: &[f64], i: &[f64], from: f64, until: f64) -> Result<(Edge, Vec<f64>)> {
    // A run that stops a rounding error short of its stop time still covers it
    let slack = 1e-9 * until.abs();
    if t.first().map_or(true, |first| *first > from) || t.last().map_or(true, |last| *last < until - slack) {
        bail!("the run does not cover {} s to {} s", from, until);
    }
    let mut times = vec![0.0];
    let mut volts = vec![table::interp(t, v, from)];
    let mut amps = vec![table::interp(t, i, from)];
    for index in 0..t.len() {
        if t[index] > from && t[index] <= until {
            if t[index] - from <= *times.last().unwrap() {
                continue;
            }
            times.push(t[index] - from);
            volts.push(v[index]);
            amps.push(i[index]);
        }
    }
    Ok((Edge { t: times, v: volts }, amps))
}

/// First time that `v` crosses `level` in the given sense within [from, until].
fn crossing(t: &[f64], v: &[f64], level: f64, rising: bool, from: f64, until: f64) -> Option<f64> {
    for index in 1..t.len() {
        if t[index] < from || t[index - 1] > until {
            continue;
        }
        let (before, after) = (v[index - 1] - level, v[index] - level);
        let crossed = if rising { before < 0.0 && after >= 0.0 } else { before > 0.0 && after <= 0.0 };
        if crossed {
            let share = before / (before - after);
            return Some(t[index - 1] + share * (t[index] - t[index - 1]));
        }
    }
    None
}

/// Total pad current of a driven state as an IBIS simulator adds its tables.
pub fn state_current(tables: &CornerTables, high: bool, v: &[f64]) -> Result<Vec<f64>> {
    let vcc = tables.vcc;
    let driver = if high { tables.pullup.as_ref() } else { tables.pulldown.as_ref() };
    Ok(v.iter()
        .map(|&at| {
            let drive = match (driver, high) {
                (Some(curve), true) => curve.at(vcc - at),
                (Some(curve), false) => curve.at(at),
                (None, _) => 0.0,
            };
            drive + tables.gnd_clamp.at(at) + tables.power_clamp.at(vcc - at)
        })
        .collect())
}

/// Read and check every result of one configuration's session, with its corner's driver-off results.
pub fn analyse(configuration: &Configuration, corner: &Corner, plan: &Plan, pinout: &Pinout, folder: &Path, off: &OffRun) -> Result<CornerRun> {
    let context = || format!("configuration {} at corner {} in {}", configuration.name, corner.name, folder.display());
    analyse_inner(configuration.class, corner, plan, pinout, folder, off).with_context(context)
}

/// Everything measured in the driver-off session of one corner.
#[derive(Debug, Clone)]
pub struct OffRun {
    pub corner: Corner,
    pub sweep: SweepRun,
    pub capacitance: Capacitance,
    pub branch: BranchPoint,
    pub charge: PadCharge,
    pub rising_threshold: f64,
    pub falling_threshold: f64,
    pub step_times: Vec<(String, f64)>,
}

/// Read and check every result of the driver-off session of one corner.
pub fn analyse_off(corner: &Corner, plan: &OffPlan, pinout: &Pinout, folder: &Path) -> Result<OffRun> {
    let context = || format!("the driver-off session at corner {} in {}", corner.name, folder.display());
    analyse_off_inner(corner, plan, pinout, folder).with_context(context)
}

fn analyse_off_inner(corner: &Corner, plan: &OffPlan, pinout: &Pinout, folder: &Path) -> Result<OffRun> {
    let vcc = plan.vcc;
    let sweep = read_sweeps(&plan.sweep, pinout, folder)?;

    // C_comp about the planned bias
    let bias = read(folder, &plan.ccomp_bias_file)?;
    let v_bias = bias.column("v(pad)")?.first().copied().context("the C_comp operating point holds no row")?;
    if (v_bias - vcc / 2.0).abs() > 1e-3 {
        bail!("the C_comp analysis ran with the pad at {} V, not at Vcc/2 = {} V", v_bias, vcc / 2.0);
    }
    let capacitance = ac_capacitance(&read(folder, &plan.ccomp_file)?, plan.ccomp_frequency, pinout)?;
    let branch = read_branch(&plan.branch, pinout, folder)?;

    // Pad charge, integrated from the capacitance at each bias
    let mut charge = Vec::new();
    for (v_bias, file) in &plan.charge {
        let share = ac_capacitance(&read(folder, file)?, plan.ccomp_frequency, pinout).with_context(|| format!("pad charge at {} V", v_bias))?;
        charge.push((*v_bias, share));
    }
    let charge = PadCharge::integrate(&charge)?;

    // Input thresholds
    let data = read(folder, &plan.thresholds_file)?;
    let (top, hold, bottom, stop) = plan.threshold_times();
    parse::check_transient(&data, stop)?;
    let t = data.column("time")?;
    let pad = data.column("v(pad)")?;
    if pad.first().map_or(true, |first| first.abs() > 1e-3) {
        bail!("the threshold ramp does not start with the pad at 0 V");
    }
    let input = data.column(&format!("v({})", pinout.input_node()?))?;
    let level = plan.vccd / 2.0;
    let up = crossing(t, input, level, true, 0.0, top).context("IN never rose through VCCD/2 while the pad ramped up")?;
    let down = crossing(t, input, level, false, hold, bottom).context("IN never fell through VCCD/2 while the pad ramped down")?;
    let rising_threshold = table::interp(t, pad, up);
    let falling_threshold = table::interp(t, pad, down);

    let step_times = step_times(&folder.join(crate::ngspice::LOG), &plan.step_names())?;
    Ok(OffRun { corner: corner.clone(), sweep, capacitance, branch, charge, rising_threshold, falling_threshold, step_times })
}

/// The pad with the driver off at the branch bias: terminal currents and the admittance of each return at two frequencies.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct BranchPoint {
    pub v_bias: f64,
    /// Pad, VDDIO, VSSIO and core-rail currents into the buffer, in amperes.
    pub currents: [f64; 4],
    /// Conductance and capacitance of the VDDIO and the ground return at the low and at the high frequency.
    pub low: [(f64, f64); 2],
    pub high: [(f64, f64); 2],
    pub low_frequency: f64,
    pub high_frequency: f64,
}

fn read_branch(plan: &BranchPlan, pinout: &Pinout, folder: &Path) -> Result<BranchPoint> {
    let data = read(folder, &plan.op_file)?;
    if data.rows() != 1 {
        bail!("{}/{} holds {} rows, not one operating point", folder.display(), plan.op_file, data.rows());
    }
    let level = data.column("v(pad)")?[0];
    if (level - plan.v_bias).abs() > 1e-3 {
        bail!("the pad branch ran with the pad at {} V, not at {} V", level, plan.v_bias);
    }
    let currents = terminals(&data, pinout)?;
    Ok(BranchPoint {
        v_bias: plan.v_bias,
        currents: [currents.pad[0], currents.vddio[0], currents.vssio[0], currents.core[0]],
        low: rail_admittance(&read(folder, &plan.low_file)?, plan.low_frequency, pinout)?,
        high: rail_admittance(&read(folder, &plan.high_file)?, plan.high_frequency, pinout)?,
        low_frequency: plan.low_frequency,
        high_frequency: plan.high_frequency,
    })
}

/// Largest share by which a configuration's driver-off point may differ from the shared one.
pub const DRIVER_OFF_SHARE: f64 = 1e-3;
/// Floor of that difference, in amperes: 10 nA, far below the 0.1 mA floor of the clamp split.
pub const DRIVER_OFF_FLOOR: f64 = 1e-8;

/// A configuration's own driver-off point must match the shared session's: its terminal currents
/// and its admittance at the low frequency, each within 0.1% or 10 nA. The high frequency is left
/// out, because the drive-mode pins move it by up to 1% and each configuration fits its own branch
/// from it. Returns the largest difference as a share of its limit.
pub fn check_driver_off(own: &BranchPoint, shared: &BranchPoint) -> Result<f64> {
    if (own.v_bias - shared.v_bias).abs() > 1e-9 || (own.low_frequency - shared.low_frequency).abs() > 1e-3 {
        bail!("the driver-off points were taken at {} V and {} Hz against {} V and {} Hz", own.v_bias, own.low_frequency, shared.v_bias, shared.low_frequency);
    }
    let omega = 2.0 * std::f64::consts::PI * shared.low_frequency;
    let mut pairs: Vec<(String, f64, f64)> = ["pad", "VDDIO", "VSSIO", "core-rail"]
        .iter()
        .zip(own.currents.iter().zip(shared.currents.iter()))
        .map(|(name, (mine, theirs))| (format!("{} current", name), *mine, *theirs))
        .collect();
    for (rail, name) in [(0, "VDDIO"), (1, "ground")] {
        pairs.push((format!("{} return's conductance current", name), own.low[rail].0, shared.low[rail].0));
        pairs.push((format!("{} return's capacitive current", name), omega * own.low[rail].1, omega * shared.low[rail].1));
    }
    let mut worst: f64 = 0.0;
    for (name, mine, theirs) in pairs {
        let share = driver_off_share(mine, theirs).with_context(|| format!("the {} with the driver off at {} V", name, own.v_bias))?;
        worst = worst.max(share);
    }
    Ok(worst)
}

/// The difference of a configuration's current from the driver-off session's, as a share of its
/// limit of 0.1% or 10 nA; past the limit, or not a number, it fails.
fn driver_off_share(mine: f64, theirs: f64) -> Result<f64> {
    if !(mine.is_finite() && theirs.is_finite()) {
        bail!("{} A against {} A in the driver-off session", mine, theirs);
    }
    let limit = (DRIVER_OFF_SHARE * theirs.abs()).max(DRIVER_OFF_FLOOR);
    if (mine - theirs).abs() > limit {
        bail!(
            "{:.6e} A against {:.6e} A in the driver-off session, more than {:.3e} A apart, so this configuration's pins change what the driver-off session measures",
            mine, theirs, limit
        );
    }
    Ok((mine - theirs).abs() / limit)
}

/// Read the pin-check operating points against the high-impedance sweep.
pub fn read_pins(plan: &Plan, sweeps: &Sweeps, folder: &Path) -> Result<PinFigures> {
    let side = |file: &str| -> Result<(f64, f64)> {
        let data = read(folder, file)?;
        if data.rows() != 1 {
            bail!("{}/{} holds {} rows, not one operating point", folder.display(), file, data.rows());
        }
        let level = data.column("v(pad)")?[0];
        let pad = into_buffer(data.column("i(vpad)")?[0]);
        Ok((level, pad - table::interp(&sweeps.v, &sweeps.hiz, level)))
    };
    let (high, into_high) = side(&plan.pins.high_file)?;
    let (low, into_low) = side(&plan.pins.low_file)?;
    Ok(PinFigures { pullup: Side::new(high, -into_high, plan.vcc - high), pulldown: Side::new(low, into_low, low) })
}

/// Pad and IN voltages at the two pin-check operating points.
pub fn read_receiver(plan: &Plan, pinout: &Pinout, folder: &Path) -> Result<[(f64, f64); 2]> {
    let input = format!("v({})", pinout.input_node()?);
    let point = |file: &str| -> Result<(f64, f64)> {
        let data = read(folder, file)?;
        if data.rows() != 1 {
            bail!("{}/{} holds {} rows, not one operating point", folder.display(), file, data.rows());
        }
        Ok((data.column("v(pad)")?[0], data.column(&input)?[0]))
    };
    Ok([point(&plan.pins.high_file)?, point(&plan.pins.low_file)?])
}

/// How far outside the input thresholds a pad level must lie before IN is held to it, in volts.
pub const RECEIVER_MARGIN: f64 = 0.05;

/// The input receiver must follow the pad in every configuration, as the driver-off session's
/// thresholds say: IN high (above 0.9 VCCD) with the pad 50 mV above the rising threshold, and
/// low (below 0.1 VCCD) with the pad 50 mV below the falling one. A level between is not judged.
pub fn check_receiver(points: &[(f64, f64)], rising: f64, falling: f64, vccd: f64) -> Result<()> {
    for (pad, input) in points {
        if !(pad.is_finite() && input.is_finite()) {
            bail!("the pin check reads the pad at {} V and IN at {} V", pad, input);
        }
        if *pad > rising + RECEIVER_MARGIN && *input < 0.9 * vccd {
            bail!("IN reads {:.4} V with the pad at {:.4} V, above the rising threshold of {:.4} V, so this configuration's pins disable or move the input receiver", input, pad, rising);
        }
        if *pad < falling - RECEIVER_MARGIN && *input > 0.1 * vccd {
            bail!("IN reads {:.4} V with the pad at {:.4} V, below the falling threshold of {:.4} V, so this configuration's pins disable or move the input receiver", input, pad, falling);
        }
    }
    Ok(())
}

/// The I-V sweeps of one session, read and checked.
#[derive(Debug, Clone)]
pub struct SweepRun {
    pub sweeps: Sweeps,
    /// Largest sum of currents into the cell over every sweep row, in amperes.
    pub balance: f64,
    /// Largest current at any terminal over the sweeps, for scale.
    pub largest_current: f64,
    pub low_terminals: Option<Terminals>,
    pub hiz_terminals: Terminals,
}

/// The sweep files of one session, each read and checked.
struct SweepFiles {
    low: Option<(Vec<f64>, Terminals)>,
    high: Option<(Vec<f64>, Terminals)>,
    hiz: Option<(Vec<f64>, Terminals)>,
    balance: f64,
    largest: f64,
}

fn read_sweep_files(plan: &SweepPlan, pinout: &Pinout, folder: &Path) -> Result<SweepFiles> {
    let mut files = SweepFiles { low: None, high: None, hiz: None, balance: 0.0, largest: 0.0 };
    for sweep in &plan.sweeps {
        let data = read(folder, &plan.file(*sweep))?;
        parse::check_sweep(&data, "v(pad)", &plan.grid.points)?;
        let v = data.column("v(pad)")?.to_vec();
        let currents = terminals(&data, pinout)?;
        for (row, sum) in currents.balance().iter().enumerate() {
            files.balance = files.balance.max(sum.abs());
            for value in [currents.pad[row], currents.vddio[row], currents.vssio[row], currents.core[row]] {
                files.largest = files.largest.max(value.abs());
            }
        }
        match sweep {
            Sweep::Low => files.low = Some((v, currents)),
            Sweep::High => files.high = Some((v, currents)),
            Sweep::HighImpedance => files.hiz = Some((v, currents)),
        }
    }
    Ok(files)
}

fn combine(files: SweepFiles, vcc: f64, v: Vec<f64>, hiz_terminals: Terminals, balance: f64, largest: f64) -> SweepRun {
    let sweeps = Sweeps {
        vcc,
        hiz: hiz_terminals.pad.clone(),
        hiz_vddio: hiz_terminals.vddio.clone(),
        low: files.low.as_ref().map(|(axis, currents)| onto(&v, axis, &currents.pad)),
        high: files.high.as_ref().map(|(axis, currents)| onto(&v, axis, &currents.pad)),
        v,
    };
    SweepRun { sweeps, balance, largest_current: largest, low_terminals: files.low.map(|(_, currents)| currents), hiz_terminals }
}

/// One sweep's state, pad voltages and pad currents into the buffer.
pub type PadSweep = (Sweep, Vec<f64>, Vec<f64>);

/// Pad voltage and pad current into the buffer of every sweep of a plan, each held to its grid.
pub fn read_pad_sweeps(plan: &SweepPlan, pinout: &Pinout, folder: &Path) -> Result<Vec<PadSweep>> {
    let files = read_sweep_files(plan, pinout, folder)?;
    let found = [(Sweep::Low, files.low), (Sweep::High, files.high), (Sweep::HighImpedance, files.hiz)];
    Ok(found.into_iter().filter_map(|(sweep, file)| file.map(|(v, terminals)| (sweep, v, terminals.pad))).collect())
}

/// Read every sweep of a plan that holds the high-impedance sweep: one row per point of its grid, each within 1 mV.
pub fn read_sweeps(plan: &SweepPlan, pinout: &Pinout, folder: &Path) -> Result<SweepRun> {
    let mut files = read_sweep_files(plan, pinout, folder)?;
    let (v, hiz_terminals) = files.hiz.take().context("the session wrote no high-impedance sweep")?;
    let (balance, largest) = (files.balance, files.largest);
    Ok(combine(files, plan.vcc, v, hiz_terminals, balance, largest))
}

/// Read a configuration's driven sweeps onto the axis of its corner's high-impedance sweep, after
/// holding its own high-impedance sweep to that one; returns the sweeps and the largest difference
/// as a share of its limit.
pub fn read_driven(plan: &SweepPlan, pinout: &Pinout, folder: &Path, off: &SweepRun) -> Result<(SweepRun, f64)> {
    let mut files = read_sweep_files(plan, pinout, folder)?;
    let (v, own) = files.hiz.take().context("the session wrote no high-impedance sweep")?;
    let agreement = check_driver_off_sweep(&v, &own, &off.sweeps.v, &off.hiz_terminals).context("the high-impedance sweep")?;
    let (balance, largest) = (files.balance.max(off.balance), files.largest.max(off.largest_current));
    Ok((combine(files, plan.vcc, off.sweeps.v.clone(), off.hiz_terminals.clone(), balance, largest), agreement))
}

/// A configuration's high-impedance sweep must match the driver-off session's at every point: pad,
/// VDDIO, VSSIO and core-rail currents, each within 0.1% or 10 nA, on the same pad axis. Returns the
/// largest difference as a share of its limit.
pub fn check_driver_off_sweep(v: &[f64], own: &Terminals, shared_v: &[f64], shared: &Terminals) -> Result<f64> {
    if v.len() != shared_v.len() || own.pad.len() != v.len() || shared.pad.len() != shared_v.len() {
        bail!("the sweep holds {} points against {} in the driver-off session", v.len(), shared_v.len());
    }
    let mut worst: f64 = 0.0;
    for row in 0..v.len() {
        if (v[row] - shared_v[row]).abs() > 1e-6 {
            bail!("point {} lies at {} V against {} V in the driver-off session", row + 1, v[row], shared_v[row]);
        }
        for (name, mine, theirs) in [
            ("pad", own.pad[row], shared.pad[row]),
            ("VDDIO", own.vddio[row], shared.vddio[row]),
            ("VSSIO", own.vssio[row], shared.vssio[row]),
            ("core-rail", own.core[row], shared.core[row]),
        ] {
            let share = driver_off_share(mine, theirs).with_context(|| format!("the {} current at {:.4} V", name, v[row]))?;
            worst = worst.max(share);
        }
    }
    Ok(worst)
}

fn analyse_inner(class: Class, corner: &Corner, plan: &Plan, pinout: &Pinout, folder: &Path, off: &OffRun) -> Result<CornerRun> {
    // I-V sweeps, trusted once the pins drive as the class says
    if (off.sweep.sweeps.vcc - plan.vcc).abs() > 1e-9 {
        bail!("the driver-off session ran at Vcc = {} V, this session at {} V", off.sweep.sweeps.vcc, plan.vcc);
    }
    let (SweepRun { sweeps, balance, largest_current, low_terminals, hiz_terminals }, sweep_agreement) = read_driven(&plan.sweep, pinout, folder, &off.sweep)?;
    let pins = read_pins(plan, &sweeps, folder)?;
    check_pins(class, &pins)?;
    check_receiver(&read_receiver(plan, pinout, folder)?, off.rising_threshold, off.falling_threshold, plan.vccd)?;
    let tables = corner_tables(&sweeps)?;

    // V-t waveforms
    let mut fixtures = Vec::new();
    for fixture in &plan.fixtures {
        let data = read(folder, &fixture.file)?;
        let timing = plan.edges;
        let stop = if fixture.edges == FixtureEdges::Both { timing.stop() } else { timing.one_edge_stop() };
        parse::check_transient(&data, stop)?;
        let t = data.column("time")?;
        let pad = data.column("v(pad)")?;
        let currents = terminals(&data, pinout)?;
        let v_low = table::load_line(&sweeps.v, &state_current(&tables, false, &sweeps.v)?, fixture.r, fixture.v)
            .with_context(|| format!("output-low DC level on the {} fixture", fixture.name))?;
        let v_high = table::load_line(&sweeps.v, &state_current(&tables, true, &sweeps.v)?, fixture.r, fixture.v)
            .with_context(|| format!("output-high DC level on the {} fixture", fixture.name))?;
        let edge = |from: f64, until: f64, v_start: f64, v_final: f64, name: &str| -> Result<EdgeRun> {
            let (edge, vddio) = segment(t, pad, &currents.vddio, from, until)?;
            check_edge_start(edge.v[0], v_start, v_final).with_context(|| format!("{} edge on the {} fixture", name, fixture.name))?;
            let settle = waveform::settle_time(&edge, v_final, v_final - v_start, SETTLE_FRACTION).with_context(|| {
                format!(
                    "{} edge on the {} fixture did not settle within 0.5% of its swing in {} steps of {} s",
                    name, fixture.name, (timing.window / timing.max_step).round(), timing.max_step
                )
            })?;
            Ok(EdgeRun { edge, vddio, v_start, v_final, settle })
        };
        let (rising, falling) = match fixture.edges {
            FixtureEdges::Both => (
                Some(edge(timing.rise_at(), timing.fall_start(), v_low, v_high, "rising")?),
                Some(edge(timing.fall_at(), timing.stop(), v_high, v_low, "falling")?),
            ),
            FixtureEdges::Rising => (Some(edge(timing.rise_at(), timing.one_edge_stop(), v_low, v_high, "rising")?), None),
            FixtureEdges::Falling => (None, Some(edge(timing.rise_at(), timing.one_edge_stop(), v_high, v_low, "falling")?)),
        };
        fixtures.push(FixtureRun { fixture: fixture.clone(), rising, falling });
    }

    // This configuration's pins must leave the driver-off results unchanged; its own branch comes from its own high frequency
    let point = read_branch(&plan.branch, pinout, folder)?;
    let driver_off_agreement = check_driver_off(&point, &off.branch)?.max(sweep_agreement);
    let branch = RailBranches::fit(point.low, point.high, point.high_frequency).context("pad branch")?;

    let step_times = step_times(&folder.join(crate::ngspice::LOG), &plan.step_names())?;

    Ok(CornerRun {
        step_times,
        driver_off_agreement,
        corner: corner.clone(),
        sweeps,
        tables,
        pins,
        fixtures,
        capacitance: off.capacitance,
        branch,
        charge: off.charge.clone(),
        rising_threshold: off.rising_threshold,
        falling_threshold: off.falling_threshold,
        balance,
        largest_current,
        low_terminals,
        hiz_terminals,
    })
}

/// Split ngspice's elapsed-time prints into load time and one time per analysis.
fn step_times(log: &Path, names: &[String]) -> Result<Vec<(String, f64)>> {
    let text = std::fs::read_to_string(log).with_context(|| format!("cannot read {}", log.display()))?;
    let marks: Vec<f64> = text
        .lines()
        .filter_map(|line| line.trim().strip_prefix("Total elapsed time (seconds) ="))
        .map(|value| value.trim().parse::<f64>())
        .collect::<std::result::Result<_, _>>()
        .with_context(|| format!("{}: an elapsed-time line does not parse", log.display()))?;
    if marks.len() != names.len() {
        bail!("{} holds {} elapsed-time lines for {} steps", log.display(), marks.len(), names.len());
    }
    let mut times = Vec::new();
    let mut previous = 0.0;
    for (name, mark) in names.iter().zip(marks) {
        times.push((name.clone(), mark - previous));
        previous = mark;
    }
    Ok(times)
}

/// Figures of a written model, per column.
#[derive(Debug, Clone, Default)]
pub struct Figures {
    pub clamp_split_pct: [f64; 3],
    /// (table, column) worst distance of a waveform's last point from its DC value.
    pub endpoint_pct: Vec<(String, [f64; 3])>,
    pub iv_reduction_pct: Vec<(String, [f64; 3])>,
    pub waveform_reduction_pct: Vec<(String, [f64; 3])>,
    /// (waveform, column) worst reduction error of its [Composite Current].
    pub composite_reduction_pct: Vec<(String, [f64; 3])>,
}

impl Figures {
    /// A model is written only within the endpoint and clamp-split limits.
    pub fn check_limits(&self, configuration: &str) -> Result<()> {
        if self.worst_endpoint() > ENDPOINT_LIMIT_PCT {
            bail!("configuration {}: a waveform ends {:.2}% of its swing from its DC level, over the {}% limit", configuration, self.worst_endpoint(), ENDPOINT_LIMIT_PCT);
        }
        if self.worst_clamp_split() > CLAMP_SPLIT_LIMIT_PCT {
            bail!("configuration {}: the clamp tables miss the high-impedance sweep by {:.2}%, over the {}% limit", configuration, self.worst_clamp_split(), CLAMP_SPLIT_LIMIT_PCT);
        }
        Ok(())
    }

    pub fn worst_endpoint(&self) -> f64 {
        self.endpoint_pct.iter().flat_map(|(_, values)| values.iter().copied()).fold(0.0, f64::max)
    }

    pub fn worst_clamp_split(&self) -> f64 {
        self.clamp_split_pct.iter().copied().fold(0.0, f64::max)
    }
}

fn iv_table(merged: &table::Merged) -> ibis::IvTable {
    ibis::IvTable {
        v: merged.x.clone(),
        typ: merged.columns[0].clone(),
        min: merged.columns[1].clone(),
        max: merged.columns[2].clone(),
    }
}

fn tmm(values: [f64; 3]) -> Tmm {
    Tmm { typ: values[0], min: values[1], max: values[2] }
}

/// The written tables of one column as curves on the written axis.
struct WrittenColumn {
    vcc: f64,
    pulldown: Option<Curve>,
    pullup: Option<Curve>,
    gnd_clamp: Curve,
    power_clamp: Curve,
}

impl WrittenColumn {
    fn tables(&self) -> CornerTables {
        CornerTables {
            vcc: self.vcc,
            pulldown: self.pulldown.clone(),
            pullup: self.pullup.clone(),
            gnd_clamp: self.gnd_clamp.clone(),
            power_clamp: self.power_clamp.clone(),
            rail: self.gnd_clamp.clone(),
        }
    }
}

/// Build the IBIS model of one configuration from its three corners, in typ, min, max order.
pub fn model(case: &Case, configuration: &Configuration, runs: [&CornerRun; 3], package: &ibis::Package, notes: Vec<String>) -> Result<(ibis::File, Figures)> {
    let mut figures = Figures::default();

    // I-V tables on one axis
    let pick = |get: &dyn Fn(&CornerRun) -> Option<Curve>| -> Result<Option<[Curve; 3]>> {
        let curves: Vec<Option<Curve>> = runs.iter().map(|run| get(run)).collect();
        match curves.iter().filter(|curve| curve.is_some()).count() {
            0 => Ok(None),
            3 => Ok(Some([curves[0].clone().unwrap(), curves[1].clone().unwrap(), curves[2].clone().unwrap()])),
            count => bail!("only {} of the three corners hold this table", count),
        }
    };
    let mut merged_tables = Vec::new();
    let names = ["[Pulldown]", "[Pullup]", "[GND Clamp]", "[POWER Clamp]", "rail current"];
    let getters: [&dyn Fn(&CornerRun) -> Option<Curve>; 5] = [
        &|run| run.tables.pulldown.clone(),
        &|run| run.tables.pullup.clone(),
        &|run| Some(run.tables.gnd_clamp.clone()),
        &|run| Some(run.tables.power_clamp.clone()),
        &|run| Some(run.tables.rail.clone()),
    ];
    for (name, get) in names.iter().zip(getters.iter()) {
        let merged = match pick(*get).with_context(|| format!("configuration {} {}", configuration.name, name))? {
            Some(curves) => {
                let merged = table::merge([&curves[0], &curves[1], &curves[2]], MAX_ROWS, CURRENT_FLOOR)
                    .with_context(|| format!("configuration {} {}", configuration.name, name))?;
                figures.iv_reduction_pct.push((name.to_string(), merged.worst_pct));
                Some(merged)
            }
            None => None,
        };
        merged_tables.push(merged);
    }
    let [pulldown, pullup, gnd_clamp, power_clamp, rail]: [Option<table::Merged>; 5] =
        merged_tables.try_into().map_err(|_| anyhow::anyhow!("five tables expected"))?;
    let gnd_clamp = gnd_clamp.context("no [GND Clamp]")?;
    let power_clamp = power_clamp.context("no [POWER Clamp]")?;

    // Written columns as curves
    let written: Vec<WrittenColumn> = (0..3)
        .map(|column| -> Result<WrittenColumn> {
            let curve = |merged: &table::Merged| Curve::new(merged.x.clone(), merged.columns[column].clone());
            Ok(WrittenColumn {
                vcc: runs[column].corner.vddio,
                pulldown: pulldown.as_ref().map(curve).transpose()?,
                pullup: pullup.as_ref().map(curve).transpose()?,
                gnd_clamp: curve(&gnd_clamp)?,
                power_clamp: curve(&power_clamp)?,
            })
        })
        .collect::<Result<_>>()?;

    // Clamp split as a simulator adds the written tables
    for column in 0..3 {
        let run = runs[column];
        figures.clamp_split_pct[column] = table::clamp_split_error_pct(
            (&gnd_clamp.x, &gnd_clamp.columns[column]),
            (&power_clamp.x, &power_clamp.columns[column]),
            run.corner.vddio,
            &run.sweeps.v,
            &run.sweeps.hiz,
            CURRENT_FLOOR,
        )?;
    }

    // Waveforms, each column ending where the slowest corner has settled
    let mut rising = Vec::new();
    let mut falling = Vec::new();
    let fixture_count = runs[0].fixtures.len();
    let required: &[&str] = match configuration.class {
        Class::PushPull => &["gnd", "vcc", "gnd_light", "vcc_light"],
        Class::WeakPullup => &["gnd", "vcc", "vcc_light"],
        Class::OpenDrain => &["vcc", "vcc_light"],
        Class::InputOnly => &[],
    };
    for run in &runs {
        let names: Vec<&str> = run.fixtures.iter().map(|fixture| fixture.fixture.name.as_str()).collect();
        if names != required {
            bail!("configuration {} at {} has waveforms into {:?}, but its class needs {:?}", configuration.name, run.corner.name, names, required);
        }
    }
    for run in &runs {
        if run.fixtures.len() != fixture_count {
            bail!("configuration {}: corner {} holds {} fixtures, not {}", configuration.name, run.corner.name, run.fixtures.len(), fixture_count);
        }
    }
    for index in 0..fixture_count {
        let fixture = &runs[0].fixtures[index].fixture;
        let v_fixture = tmm([0, 1, 2].map(|column| runs[column].fixtures[index].fixture.v));
        for rising_edge in [true, false] {
            // A lighter fixture holds only the edge on which its turning-on device works against it
            let edges: Vec<&EdgeRun> = runs
                .iter()
                .filter_map(|run| if rising_edge { run.fixtures[index].rising.as_ref() } else { run.fixtures[index].falling.as_ref() })
                .collect();
            if edges.is_empty() {
                continue;
            }
            if edges.len() != 3 {
                bail!("configuration {}: the {} fixture holds its {} edge at {} of 3 corners", configuration.name, fixture.name, if rising_edge { "rising" } else { "falling" }, edges.len());
            }
            // Both fixtures of an edge end together, where the slowest has settled, because the
            // switching coefficients are solved from the two at once
            let t_end = runs
                .iter()
                .flat_map(|run| run.fixtures.iter().filter_map(move |fixture| if rising_edge { fixture.rising.as_ref() } else { fixture.falling.as_ref() }).map(|edge| edge.settle))
                .fold(0.0, f64::max);
            let swings = [edges[0].swing(), edges[1].swing(), edges[2].swing()];
            let currents = [edges[0].vddio.as_slice(), edges[1].vddio.as_slice(), edges[2].vddio.as_slice()];
            let both = waveform::reduce_with_current([&edges[0].edge, &edges[1].edge, &edges[2].edge], currents, t_end, swings, MAX_ROWS)?;
            let reduced = &both.voltage;
            let label = format!("{} into {} ohm to {}", if rising_edge { "[Rising Waveform]" } else { "[Falling Waveform]" }, fixture.r, fixture.name);

            // Last point against the DC level of the written I-V tables
            let mut endpoint = [0.0; 3];
            for column in 0..3 {
                let run = runs[column];
                let tables = written[column].tables();
                let state = state_current(&tables, rising_edge, &run.sweeps.v)?;
                let target = table::load_line(&run.sweeps.v, &state, fixture.r, run.fixtures[index].fixture.v)?;
                endpoint[column] = waveform::endpoint_error_pct(&reduced.t, &reduced.columns[column], target, swings[column]);
            }
            figures.endpoint_pct.push((label.clone(), endpoint));
            figures.waveform_reduction_pct.push((label.clone(), reduced.worst_pct));
            figures.composite_reduction_pct.push((label, both.current_worst_pct));
            let table = ibis::Waveform {
                r_fixture: fixture.r,
                v_fixture,
                t: reduced.t.clone(),
                typ: reduced.columns[0].clone(),
                min: reduced.columns[1].clone(),
                max: reduced.columns[2].clone(),
                composite: Some(ibis::Current { typ: both.current[0].clone(), min: both.current[1].clone(), max: both.current[2].clone() }),
            };
            if rising_edge {
                rising.push(table);
            } else {
                falling.push(table);
            }
        }
    }

    // [Ramp] from the 50 ohm waveforms: rising to ground, falling to Vcc
    let ramp = if fixture_count > 0 {
        let find = |name: &str, run: &CornerRun| run.fixtures.iter().position(|fixture| fixture.fixture.name == name);
        let rise_fixture = if find("gnd", runs[0]).is_some() { "gnd" } else { "vcc" };
        let mut dv_rise = [0.0; 3];
        let mut dt_rise = [0.0; 3];
        let mut dv_fall = [0.0; 3];
        let mut dt_fall = [0.0; 3];
        for column in 0..3 {
            let run = runs[column];
            let rise = run.fixtures[find(rise_fixture, run).context("no fixture for the rising [Ramp]")?].rising.as_ref().context("the [Ramp] fixture has no rising edge")?;
            let fall = run.fixtures[find("vcc", run).context("no Vcc fixture for the falling [Ramp]")?].falling.as_ref().context("the [Ramp] fixture has no falling edge")?;
            let up = waveform::ramp(&rise.edge, rise.v_start, rise.v_final)?;
            let down = waveform::ramp(&fall.edge, fall.v_start, fall.v_final)?;
            dv_rise[column] = up.dv;
            dt_rise[column] = up.dt;
            dv_fall[column] = down.dv;
            dt_fall[column] = down.dt;
        }
        Some(ibis::Ramp { dv_rise: tmm(dv_rise), dt_rise: tmm(dt_rise), dv_fall: tmm(dv_fall), dt_fall: tmm(dt_fall), r_load: deck::R_FIXTURE })
    } else {
        None
    };

    // Pad charge of each corner on one axis
    let mut charge_table = |get: &dyn Fn(&PadCharge) -> &Vec<f64>, name: &str| -> Result<ibis::IvTable> {
        let curves: Vec<Curve> = runs.iter().map(|run| Curve::new(run.charge.v.clone(), get(&run.charge).clone())).collect::<Result<_>>()?;
        let merged = table::merge([&curves[0], &curves[1], &curves[2]], MAX_ROWS, CHARGE_FLOOR).with_context(|| format!("configuration {} {}", configuration.name, name))?;
        figures.iv_reduction_pct.push((name.to_string(), merged.worst_pct));
        Ok(iv_table(&merged))
    };
    let pad_charge = ibis::PadCharge { vddio: charge_table(&|charge| &charge.vddio, "pad charge to VDDIO")?, ground: charge_table(&|charge| &charge.ground, "pad charge to ground")? };

    // Thresholds: the worst corner of each
    let (vinl, vinh) = worst_thresholds(runs.map(|run| run.rising_threshold), runs.map(|run| run.falling_threshold));

    let enable = if configuration.class == Class::InputOnly { None } else { Some("Active-Low".to_string()) };
    let model = ibis::Model {
        name: configuration.name.clone(),
        model_type: configuration.model_type.clone(),
        polarity: "Non-Inverting".to_string(),
        enable,
        vinl: Some(vinl),
        vinh: Some(vinh),
        c_comp: tmm(runs.map(|run| run.capacitance.total)),
        c_comp_power_clamp: Some(tmm(runs.map(|run| run.capacitance.power))),
        c_comp_gnd_clamp: Some(tmm(runs.map(|run| run.capacitance.ground))),
        temperature: tmm(runs.map(|run| run.corner.temp)),
        voltage: tmm(runs.map(|run| run.corner.vddio)),
        pulldown: pulldown.as_ref().map(iv_table),
        pullup: pullup.as_ref().map(iv_table),
        gnd_clamp: Some(iv_table(&gnd_clamp)),
        power_clamp: Some(iv_table(&power_clamp)),
        rail_current: rail.as_ref().map(iv_table),
        pad_charge: Some(pad_charge),
        pad_branch: Some(ibis::PadBranch {
            vddio_capacitance: tmm(runs.map(|run| run.branch.vddio.capacitance)),
            vddio_resistance: tmm(runs.map(|run| run.branch.vddio.resistance)),
            ground_capacitance: tmm(runs.map(|run| run.branch.ground.capacitance)),
            ground_resistance: tmm(runs.map(|run| run.branch.ground.resistance)),
        }),
        ramp,
        rising,
        falling,
    };
    let file = ibis::File {
        file_name: format!("{}.ibs", configuration.name),
        file_rev: env!("CARGO_PKG_VERSION").to_string(),
        source: format!("efferent-drive {} from ngspice runs of the kit netlist", env!("CARGO_PKG_VERSION")),
        notes,
        component: case.cell.clone(),
        manufacturer: "SkyWater sky130 open PDK (cell), efferent-drive (model)".to_string(),
        package: ibis::Package { r: package.r, l: package.l, c: package.c },
        pins: vec![
            ibis::Pin { name: "PAD".to_string(), signal: "PAD".to_string(), model: configuration.name.clone() },
            ibis::Pin { name: "VDDIO".to_string(), signal: "VDDIO".to_string(), model: "POWER".to_string() },
            ibis::Pin { name: "VSSIO".to_string(), signal: "VSSIO".to_string(), model: "GND".to_string() },
        ],
        model,
    };
    Ok((file, figures))
}

/// Corner runs in typ, min, max order, refusing a configuration that lacks one.
pub fn columns<'a>(case: &Case, configuration: &str, runs: &'a [CornerRun]) -> Result<[&'a CornerRun; 3]> {
    let mut ordered = Vec::new();
    for column in [Column::Typ, Column::Min, Column::Max] {
        let corner = case.corner_of(column);
        match runs.iter().find(|run| run.corner.name == corner.name) {
            Some(run) => ordered.push(run),
            None => bail!(
                "configuration {} lacks corner {} (IBIS column {:?}), so no model is written for it",
                configuration, corner.name, column
            ),
        }
    }
    Ok([ordered[0], ordered[1], ordered[2]])
}

#[cfg(test)]
mod tests {
    use super::*;

    /// A high-impedance sweep file of the grid's rows less `missing`, from -Vcc to `last`, with or without the pad current.
    fn sweep_folder(name: &str, missing: usize, last: f64, with_current: bool) -> (PathBuf, SweepPlan) {
        let folder = std::env::temp_dir().join(format!("efferent-read-sweeps-{}-{}", name, std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let vcc = 3.3;
        let case = Case::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/gpiov2.toml")).unwrap();
        let grid = deck::SweepGrid::new(vcc, &case.simulation).unwrap();
        let mut text = String::from(if with_current { "v-sweep v(pad) i(vpad)\n" } else { "v-sweep v(pad)\n" });
        let rows = grid.points.len() - missing;
        for index in 0..rows {
            let v = if index + 1 == rows { last } else { grid.points[index] };
            let current = if with_current { format!(" {:e}", -1e-3 * v) } else { String::new() };
            text.push_str(&format!("{:e} {:e}{}\n", v, v, current));
        }
        let plan = SweepPlan { vcc, grid, sweeps: vec![Sweep::HighImpedance], prefix: "sweep" };
        std::fs::write(folder.join(plan.file(Sweep::HighImpedance)), text).unwrap();
        (folder, plan)
    }

    #[test]
    fn sweeps_are_read_whole_or_refused() {
        let pinout = Pinout { ports: Vec::new(), pad_net: None };

        eprintln!("read sweeps: every row of the grid, ending at 2Vcc, gives the pad current into the buffer");
        let (folder, plan) = sweep_folder("whole", 0, 6.6, true);
        let run = read_sweeps(&plan, &pinout, &folder).unwrap();
        let rows = plan.grid.points.len();
        assert_eq!(run.sweeps.v.len(), rows);
        assert!((run.sweeps.hiz[rows - 1] - 6.6e-3).abs() < 1e-12);

        eprintln!("read sweeps: a row short, an end 2 mV short, a missing current column and a missing file fail");
        let (folder, plan) = sweep_folder("short", 1, 6.6, true);
        assert!(format!("{:#}", read_sweeps(&plan, &pinout, &folder).unwrap_err()).contains(&format!("exactly {}", rows)));
        let (folder, plan) = sweep_folder("end", 0, 6.598, true);
        assert!(format!("{:#}", read_sweeps(&plan, &pinout, &folder).unwrap_err()).contains("ends at"));
        let (folder, plan) = sweep_folder("column", 0, 6.6, false);
        assert!(format!("{:#}", read_sweeps(&plan, &pinout, &folder).unwrap_err()).contains("i(vpad)"));
        std::fs::remove_file(folder.join(plan.file(Sweep::HighImpedance))).unwrap();
        assert!(format!("{:#}", read_sweeps(&plan, &pinout, &folder).unwrap_err()).contains("sweep_hiz.txt"));

        eprintln!("read sweeps: a plan without the high-impedance sweep fails");
        let empty = SweepPlan { sweeps: Vec::new(), ..plan };
        assert!(format!("{:#}", read_sweeps(&empty, &pinout, &folder).unwrap_err()).contains("high-impedance"));
    }

    fn figures(endpoint: [f64; 3], split: [f64; 3]) -> Figures {
        Figures {
            clamp_split_pct: split,
            endpoint_pct: vec![("a".into(), [0.1, 0.1, 0.1]), ("b".into(), endpoint)],
            iv_reduction_pct: Vec::new(),
            waveform_reduction_pct: Vec::new(),
            composite_reduction_pct: Vec::new(),
        }
    }

    #[test]
    fn limits_just_past_and_within() {
        eprintln!("limits: endpoint 2.01% fails and 1.99% passes in every column; split 1.01% fails and 0.99% passes");
        for position in 0..3 {
            let mut endpoint = [0.5, 0.3, 0.2];
            endpoint[position] = 2.01;
            assert!(figures(endpoint, [0.0; 3]).check_limits("c").is_err());
            endpoint[position] = 1.99;
            figures(endpoint, [0.0; 3]).check_limits("c").unwrap();
            let mut split = [0.2, 0.1, 0.3];
            split[position] = 1.01;
            assert!(figures([0.1; 3], split).check_limits("c").is_err());
            split[position] = 0.99;
            figures([0.1; 3], split).check_limits("c").unwrap();
        }
    }

    #[test]
    fn worst_figures_in_every_position() {
        eprintln!("limits: the worst endpoint and split are found wherever they stand");
        for position in 0..3 {
            let mut values = [0.4, 0.2, 0.3];
            values[position] = 0.9;
            assert_eq!(figures(values, values).worst_endpoint(), 0.9);
            assert_eq!(figures(values, values).worst_clamp_split(), 0.9);
        }
    }

    #[test]
    fn branch_fit_by_hand() {
        eprintln!("branch: 568.7 fF at 10 MHz, 416.7 fF and 2.45 mS at 2.5 GHz give 312.1 fF behind 198.8 ohm (worked by hand)");
        let branch = Branch::fit(568.7e-15, 416.7e-15, 2.45e-3, 2.5e9).unwrap();
        assert!((branch.capacitance - 312.1e-15).abs() < 0.2e-15, "{:?}", branch);
        assert!((branch.resistance - 198.8).abs() < 0.2, "{:?}", branch);

        eprintln!("branch: a known branch beside a direct capacitance is recovered from its own admittance");
        let (direct, inner, resistance, frequency) = (250e-15, 300e-15, 220.0, 2.5e9);
        let omega = 2.0 * std::f64::consts::PI * frequency;
        let a = omega * resistance * inner;
        let conductance = omega * inner * a / (1.0 + a * a);
        let high = direct + inner / (1.0 + a * a);
        let branch = Branch::fit(direct + inner, high, conductance, frequency).unwrap();
        assert!((branch.capacitance - inner).abs() < 1e-24 && (branch.resistance - resistance).abs() < 1e-6, "{:?}", branch);
    }

    #[test]
    fn branch_fit_refuses_what_shows_no_branch() {
        eprintln!("branch: no loss, a capacitance that grows with frequency or reaches zero, and a value that is not finite are refused");
        for (low, high, conductance, words) in [
            (568.7e-15, 416.7e-15, 0.0, "shows no loss"),
            (568.7e-15, 416.7e-15, -1e-6, "shows no loss"),
            (568.7e-15, 568.7e-15, 2.45e-3, "not between"),
            (568.7e-15, 600e-15, 2.45e-3, "not between"),
            (568.7e-15, 0.0, 2.45e-3, "not between"),
            (568.7e-15, f64::NAN, 2.45e-3, "not finite"),
        ] {
            let error = Branch::fit(low, high, conductance, 2.5e9).unwrap_err().to_string();
            assert!(error.contains(words), "{error}");
        }
        eprintln!("branch: a loss that needs a branch larger than the pad is refused");
        let error = Branch::fit(568.7e-15, 1e-18, 2.45e-3, 2.5e9).unwrap_err().to_string();
        assert!(error.contains("branch holds"), "{error}");
        eprintln!("branch: just inside the capacitance limit, with a little loss, the fit holds");
        let branch = Branch::fit(568.7e-15, 568.6e-15, 1e-9, 2.5e9).unwrap();
        assert!(branch.capacitance > 0.0 && branch.capacitance < 568.7e-15 && branch.resistance > 0.0, "{branch:?}");
    }

    #[test]
    fn rail_branches_each_from_their_own_return() {
        eprintln!("branch: each return's branch from its own admittance, the static conductance taken off first, rails kept apart");
        let (low_frequency, high_frequency) = (1e7, 2.5e9);
        let admittance = |direct: f64, branch: f64, resistance: f64, conductance: f64, frequency: f64| {
            let omega = 2.0 * std::f64::consts::PI * frequency;
            let x = omega * resistance * branch;
            (conductance + omega * branch * x / (1.0 + x * x), direct + branch / (1.0 + x * x))
        };
        let rails = [(150e-15, 50e-15, 2200.0, 3e-6), (200e-15, 280e-15, 230.0, 1e-7)];
        let low = rails.map(|(direct, branch, resistance, conductance)| admittance(direct, branch, resistance, conductance, low_frequency));
        let high = rails.map(|(direct, branch, resistance, conductance)| admittance(direct, branch, resistance, conductance, high_frequency));
        let fitted = RailBranches::fit(low, high, high_frequency).unwrap();
        for (found, (_, branch, resistance, _)) in [fitted.vddio, fitted.ground].into_iter().zip(rails) {
            eprintln!("  {:.2} fF behind {:.1} ohm against {:.2} fF behind {:.1} ohm", found.capacitance * 1e15, found.resistance, branch * 1e15, resistance);
            assert!((found.capacitance - branch).abs() < 1e-3 * branch && (found.resistance - resistance).abs() < 1e-3 * resistance);
        }

        eprintln!("branch: a ground return whose conductance does not grow with frequency shows no loss, and says which return");
        let mut flat = high;
        flat[1].0 = low[1].0;
        let error = format!("{:#}", RailBranches::fit(low, flat, high_frequency).unwrap_err());
        assert!(error.contains("ground return") && error.contains("shows no loss"), "{error}");
    }

    #[test]
    fn thresholds_take_the_worst_corner() {
        eprintln!("thresholds: Vinh is the highest rising and Vinl the lowest falling threshold, in every order");
        assert_eq!(worst_thresholds([1.9, 1.7, 2.0], [1.3, 1.2, 1.4]), (1.2, 2.0));
        assert_eq!(worst_thresholds([2.0, 1.9, 1.7], [1.4, 1.3, 1.2]), (1.2, 2.0));
        assert_eq!(worst_thresholds([1.7, 2.0, 1.9], [1.2, 1.4, 1.3]), (1.2, 2.0));
    }

    #[test]
    fn capacitance_must_close() {
        eprintln!("capacitance: shares 1.1% short fail, 0.9% short pass, a negative total fails");
        Capacitance::closed(1e-12, 0.4e-12, 0.591e-12).unwrap();
        assert!(Capacitance::closed(1e-12, 0.4e-12, 0.589e-12).is_err());
        assert!(Capacitance::closed(1e-12, 0.4e-12, 0.611e-12).is_err());
        assert!(Capacitance::closed(-1e-12, -0.4e-12, -0.6e-12).is_err());
        assert!(Capacitance::closed(f64::NAN, 0.4e-12, 0.6e-12).is_err());
    }

    #[test]
    fn driver_sides_just_past_each_limit() {
        eprintln!("pins: 0.99 uA is off and 1.01 uA is not; 500 ohm is strong and 501 ohm weak; a reversed or garbled side fails");
        assert_eq!(Side { level: 0.0, current: 0.99e-6, resistance: 3.3e6 }.drive().unwrap(), Drive::Off);
        assert_eq!(Side { level: 0.0, current: -0.99e-6, resistance: -3.3e6 }.drive().unwrap(), Drive::Off);
        assert_eq!(Side { level: 0.0, current: 1.01e-6, resistance: 3.3e6 }.drive().unwrap(), Drive::Weak);
        assert_eq!(Side::new(3.0, 0.3 / 500.0, 0.3).drive().unwrap(), Drive::Strong);
        assert_eq!(Side::new(3.0, 0.3 / 501.0, 0.3).drive().unwrap(), Drive::Weak);
        assert!(Side::new(0.1, -2e-6, 3.2).drive().is_err());
        assert!(Side::new(f64::NAN, 1e-3, 3.2).drive().is_err());
    }

    #[test]
    fn pins_must_drive_as_the_class_says() {
        eprintln!("pins: each class passes with its own sides and fails with another's");
        let strong = Side::new(2.5, 2.5 / 50.0, 0.8);
        let weak = Side::new(0.034, 0.034 / 50.0, 3.266);
        let off = Side::new(1e-7, 2e-9, 3.3);
        let sides = [(Class::PushPull, strong, strong), (Class::WeakPullup, weak, strong), (Class::OpenDrain, off, strong), (Class::InputOnly, off, off)];
        for (class, pullup, pulldown) in sides {
            check_pins(class, &PinFigures { pullup, pulldown }).unwrap();
            for (other, other_up, other_down) in sides {
                if other != class {
                    let error = format!("{:#}", check_pins(class, &PinFigures { pullup: other_up, pulldown: other_down }).unwrap_err());
                    assert!(error.contains("pull-"), "{} with {} sides: {}", class, other, error);
                }
            }
        }
    }

    #[test]
    fn pin_check_files_read_whole_or_refused() {
        eprintln!("pins: one row per operating point less the high-impedance current; two rows, a missing column and a missing file fail");
        let folder = std::env::temp_dir().join(format!("efferent-pins-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let case = Case::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/gpiov2.toml")).unwrap();
        let configuration = case.configuration("weak_pullup").unwrap();
        let corner = case.corner("tt").unwrap();
        let v = deck::SweepGrid::new(3.3, &case.simulation).unwrap().points;
        let sweeps = Sweeps { vcc: 3.3, hiz: v.iter().map(|v| 1e-6 * v).collect(), hiz_vddio: vec![0.0; v.len()], low: None, high: None, v };
        let plan = deck::session(&case, configuration, corner, &Models::Header(PathBuf::from("/h.sp")), Path::new("/n.sp"), &ports_pinout(&case)).unwrap().plan;

        // Pull-up: 34 mV into 50 ohm sources 0.68 mA, and 34 nA of it is high-impedance current
        std::fs::write(folder.join(&plan.pins.high_file), "v(pad) i(vpad)\n3.4e-2 6.8e-4\n").unwrap();
        std::fs::write(folder.join(&plan.pins.low_file), "v(pad) i(vpad)\n0.7 -4.0e-2\n").unwrap();
        let pins = read_pins(&plan, &sweeps, &folder).unwrap();
        assert!((pins.pullup.current - (6.8e-4 + 3.4e-8)).abs() < 1e-12, "{:?}", pins.pullup);
        assert!((pins.pullup.resistance - (3.3 - 0.034) / (6.8e-4 + 3.4e-8)).abs() < 1e-6);
        assert!((pins.pulldown.current - (4.0e-2 - 0.7e-6)).abs() < 1e-12, "{:?}", pins.pulldown);
        assert_eq!(pins.pullup.drive().unwrap(), Drive::Weak);
        assert_eq!(pins.pulldown.drive().unwrap(), Drive::Strong);

        eprintln!("pins: the pad and IN voltages of both points; a file without IN fails");
        assert!(format!("{:#}", read_receiver(&plan, &ports_pinout(&case), &folder).unwrap_err()).contains("v(n_in)"));
        std::fs::write(folder.join(&plan.pins.high_file), "v(pad) v(n_in) i(vpad)\n3.4e-2 0 6.8e-4\n").unwrap();
        std::fs::write(folder.join(&plan.pins.low_file), "v(pad) v(n_in) i(vpad)\n0.7 1e-3 -4.0e-2\n").unwrap();
        assert_eq!(read_receiver(&plan, &ports_pinout(&case), &folder).unwrap(), [(3.4e-2, 0.0), (0.7, 1e-3)]);

        std::fs::write(folder.join(&plan.pins.low_file), "v(pad) i(vpad)\n0.7 4.0e-2\n0.8 4.1e-2\n").unwrap();
        assert!(format!("{:#}", read_pins(&plan, &sweeps, &folder).unwrap_err()).contains("2 rows"));
        std::fs::write(folder.join(&plan.pins.low_file), "v(pad)\n0.7\n").unwrap();
        assert!(format!("{:#}", read_pins(&plan, &sweeps, &folder).unwrap_err()).contains("i(vpad)"));
        std::fs::remove_file(folder.join(&plan.pins.low_file)).unwrap();
        assert!(format!("{:#}", read_pins(&plan, &sweeps, &folder).unwrap_err()).contains(&plan.pins.low_file));
    }

    #[test]
    fn receiver_follows_the_pad_outside_its_band() {
        eprintln!("receiver: IN must be high 50 mV above the rising threshold and low 50 mV below the falling one; between them anything goes");
        let (rising, falling, vccd) = (1.91, 1.30, 1.8);
        assert!(check_receiver(&[(3.2, 1.8), (0.4, 0.0)], rising, falling, vccd).is_ok());
        assert!(check_receiver(&[(1.6, 0.9), (1.95, 0.0), (1.26, 1.8)], rising, falling, vccd).is_ok(), "inside the band and its margins");
        for (points, passes) in [
            ([(1.961, 1.63)], true),
            ([(1.961, 1.61)], false),
            ([(1.249, 0.17)], true),
            ([(1.249, 0.19)], false),
        ] {
            assert_eq!(check_receiver(&points, rising, falling, vccd).is_ok(), passes, "{:?}", points);
        }
        eprintln!("receiver: a stuck IN fails whichever point shows it, and a NaN fails");
        assert!(check_receiver(&[(3.2, 0.0), (0.4, 0.0)], rising, falling, vccd).is_err());
        assert!(check_receiver(&[(0.4, 0.0), (3.2, 0.0)], rising, falling, vccd).is_err());
        assert!(check_receiver(&[(0.4, f64::NAN)], rising, falling, vccd).is_err());
    }

    #[test]
    fn pullup_resistance_by_hand() {
        eprintln!("figures: a 5 kohm pull-up read off its table");
        let x: Vec<f64> = (0..=33).map(|index| index as f64 * 0.1).collect();
        let pullup = Curve::new(x.clone(), x.iter().map(|v| -v / 5000.0).collect()).unwrap();
        let flat = Curve::new(x.clone(), vec![0.0; x.len()]).unwrap();
        let tables = CornerTables { vcc: 3.3, pulldown: None, pullup: Some(pullup), gnd_clamp: flat.clone(), power_clamp: flat.clone(), rail: flat };
        assert!((pullup_resistance(&tables).unwrap() - 5000.0).abs() < 1e-6);
        assert!(pullup_resistance(&CornerTables { pullup: None, ..tables }).is_none());
    }

    fn ports_pinout(case: &Case) -> Pinout {
        let pins = &case.pins;
        let mut ports = vec![pins.pad.clone(), pins.slow.clone(), pins.output_enable_n.clone(), pins.data.clone(), pins.input.clone()];
        for list in [&pins.vddio, &pins.vssio, &pins.core, &pins.at_vddio, &pins.at_vccd, &pins.low, &pins.drive_mode, &pins.open] {
            ports.extend(list.iter().cloned());
        }
        Pinout::new(case, &ports).unwrap()
    }

    #[test]
    fn segment_covers_its_window_within_rounding() {
        eprintln!("segment: a run that ends 1e-21 s short of its stop covers it, one that ends 1 ps short does not");
        let t = [0.0, 0.5e-6, 1.001e-6];
        let v = [0.0, 1.0, 1.0];
        let stop = 1e-9 + 2.0 * (2e-9 * 250.0);
        assert!(stop > 1.001e-6);
        let (edge, _) = segment(&t, &v, &v, 0.1e-6, stop).unwrap();
        assert_eq!(edge.t.len(), 3);
        assert!(segment(&t, &v, &v, 0.1e-6, 1.001e-6 + 1e-12).is_err());
        assert!(segment(&t, &v, &v, -1e-9, 1.0e-6).is_err());
    }

    #[test]
    fn driver_off_points_must_agree() {
        eprintln!("driver off: a configuration's point passes within 0.1% or 10 nA of the shared one, and fails just past either, in both senses");
        let shared = BranchPoint {
            v_bias: 2.64,
            currents: [-2e-12, 3.7e-4, -3.69e-4, 1.2e-6],
            low: [(1e-6, 0.2e-12), (2e-6, 0.35e-12)],
            high: [(4e-4, 0.15e-12), (2e-3, 0.3e-12)],
            low_frequency: 1e7,
            high_frequency: 2.5e9,
        };
        assert_eq!(check_driver_off(&shared, &shared).unwrap(), 0.0);

        // VDDIO current: 0.1% of 0.37 mA is 0.37 uA
        for (factor, passes) in [(1.0009, true), (0.9991, true), (1.0011, false), (0.9989, false)] {
            let mut own = shared;
            own.currents[1] *= factor;
            assert_eq!(check_driver_off(&own, &shared).is_ok(), passes, "VDDIO times {}", factor);
        }

        // Pad current: the 10 nA floor
        for (offset, passes) in [(0.99e-8, true), (-0.99e-8, true), (1.01e-8, false), (-1.01e-8, false)] {
            let mut own = shared;
            own.currents[0] += offset;
            assert_eq!(check_driver_off(&own, &shared).is_ok(), passes, "pad current off by {}", offset);
        }

        // Capacitive current of a return at 10 MHz, about 13 uA for 0.2 pF
        for (factor, passes) in [(1.0009, true), (1.0011, false)] {
            let mut own = shared;
            own.low[0].1 *= factor;
            assert_eq!(check_driver_off(&own, &shared).is_ok(), passes, "VDDIO return's capacitance times {}", factor);
        }
        let mut own = shared;
        own.low[1].1 *= 1.2;
        assert!(format!("{:#}", check_driver_off(&own, &shared).unwrap_err()).contains("ground return's capacitive current"));

        eprintln!("driver off: the high frequency is not compared; another bias, a NaN and an infinity fail");
        let mut own = shared;
        own.high[1].1 *= 1.5;
        assert!(check_driver_off(&own, &shared).is_ok());
        let mut own = shared;
        own.v_bias = 2.65;
        assert!(check_driver_off(&own, &shared).is_err());
        let mut own = shared;
        own.currents[2] = f64::NAN;
        assert!(check_driver_off(&own, &shared).is_err());
        let mut own = shared;
        own.low[0].0 = f64::INFINITY;
        assert!(check_driver_off(&own, &shared).is_err());
    }

    #[test]
    fn driver_off_sweeps_must_agree_at_every_point() {
        eprintln!("driver off: a configuration's disabled sweep passes within 0.1% or 10 nA of the shared one at every point, and fails just past either at the first or the last point");
        let v: Vec<f64> = (0..5).map(|index| -3.3 + 2.475 * index as f64).collect();
        let shared = Terminals {
            pad: vec![3.29, 1e-9, 2e-12, 1e-9, -0.35],
            vddio: vec![1e-6, 3.7e-4, 3.7e-4, 1e-6, 0.36],
            vssio: vec![-3.29, -3.7e-4, -3.7e-4, -1e-6, -1e-5],
            core: vec![1e-7; 5],
            control: vec![0.0; 5],
        };
        assert_eq!(check_driver_off_sweep(&v, &shared, &v, &shared).unwrap(), 0.0);
        for row in [0, 4] {
            for (factor, passes) in [(1.0009, true), (0.9991, true), (1.0011, false), (0.9989, false)] {
                let mut own = shared.clone();
                own.vddio[row] = 0.36 * factor;
                let mut base = shared.clone();
                base.vddio[row] = 0.36;
                assert_eq!(check_driver_off_sweep(&v, &own, &v, &base).is_ok(), passes, "row {} times {}", row, factor);
            }
        }
        for (offset, passes) in [(0.99e-8, true), (1.01e-8, false)] {
            let mut own = shared.clone();
            own.pad[2] += offset;
            assert_eq!(check_driver_off_sweep(&v, &own, &v, &shared).is_ok(), passes, "pad off by {}", offset);
        }
        let mut own = shared.clone();
        own.core[3] = 2e-7;
        assert!(format!("{:#}", check_driver_off_sweep(&v, &own, &v, &shared).unwrap_err()).contains("core-rail"));

        eprintln!("driver off: another axis, a shorter sweep and a NaN fail");
        let moved: Vec<f64> = v.iter().map(|value| value + 1e-3).collect();
        assert!(check_driver_off_sweep(&moved, &shared, &v, &shared).is_err());
        let mut short = shared.clone();
        short.pad.pop();
        assert!(check_driver_off_sweep(&v[..4], &short, &v, &shared).is_err());
        let mut own = shared.clone();
        own.vssio[1] = f64::NAN;
        assert!(check_driver_off_sweep(&v, &own, &v, &shared).is_err());
    }

    #[test]
    fn pad_charge_integrates_by_hand() {
        eprintln!("pad charge: 200 fF then 400 fF to VDDIO over 1 V steps gives 0.2 and 0.5 pC by hand; a start away from 0 V, a falling bias and one bias fail");
        let share = |power: f64, ground: f64| Capacitance { total: power + ground, power, ground };
        let points = [(0.0, share(200e-15, 300e-15)), (1.0, share(200e-15, 300e-15)), (2.0, share(400e-15, 100e-15))];
        let charge = PadCharge::integrate(&points).unwrap();
        assert_eq!(charge.v, vec![0.0, 1.0, 2.0]);
        assert!((charge.vddio[1] - 200e-15).abs() < 1e-27 && (charge.vddio[2] - 500e-15).abs() < 1e-27);
        assert!((charge.ground[2] - 500e-15).abs() < 1e-27);
        assert!(PadCharge::integrate(&points[1..]).is_err());
        assert!(PadCharge::integrate(&[points[0], points[2], points[1]]).is_err());
        assert!(PadCharge::integrate(&points[..1]).is_err());
    }

    #[test]
    fn edge_must_start_at_its_level() {
        eprintln!("edges: a start 2.1% of the swing away fails, 1.9% passes, on rising and falling edges");
        check_edge_start(0.019, 0.0, 1.0).unwrap();
        assert!(check_edge_start(0.021, 0.0, 1.0).is_err());
        check_edge_start(0.981, 1.0, 0.0).unwrap();
        assert!(check_edge_start(0.979, 1.0, 0.0).is_err());
    }
}
