//! Characterisation decks

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{bail, Result};

use crate::case::{Case, Class, Configuration, Corner, Simulation};

const SESSION: &str = include_str!("../decks/session.sp");
const SWEEP: &str = include_str!("../decks/sweep.sp");
const EDGES: &str = include_str!("../decks/edges.sp");
const CCOMP: &str = include_str!("../decks/ccomp.sp");
const BRANCH: &str = include_str!("../decks/branch.sp");
const CHARGE: &str = include_str!("../decks/charge.sp");
/// Pad biases of the charge runs, in twelfths of Vcc from 0 to Vcc.
pub const CHARGE_STEPS: usize = 12;
const THRESHOLDS: &str = include_str!("../decks/thresholds.sp");
const OPERATING_POINT: &str = include_str!("../decks/op.sp");
const PINS: &str = include_str!("../decks/pins.sp");
const INPUT_SWEEP: &str = include_str!("../decks/input_sweep.sp");

/// Points of the coarse grid of every I-V sweep.
pub const SWEEP_POINTS: usize = 100;
/// Series resistance of the pad source while the pad is swept, in ohms.
pub const SWEEP_SERIES: f64 = 1e-5;
/// Fixture resistance of the V-t waveforms and [Ramp], in ohms.
pub const R_FIXTURE: f64 = 50.0;
/// Node of the cell's pad port when the pad net lies between it and the pad node.
pub const DRAINS: &str = "drains";
/// Resistance of the lighter fixture, on which the pad swings further than on 50 ohm while the
/// output stage's slow part turns on (design review RV-7 to RV-10). Its waveform follows the two
/// 50 ohm tables in the file.
pub const R_LIGHT: f64 = 120.0;

/// Where the device models come from.
#[derive(Debug, Clone)]
pub enum Models {
    /// A section of the kit's model library, with the corner's temperature.
    Kit { library: PathBuf },
    /// A header that already holds the models and the temperature (signoff's).
    Header(PathBuf),
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Role {
    Pad,
    Vddio,
    Vssio,
    Core,
    AtVddio,
    AtVccd,
    Low,
    DriveMode(usize),
    Slow,
    OutputEnable,
    Data,
    Input,
    Open,
}

/// Every port of the cell with its role, node and source.
#[derive(Debug, Clone)]
pub struct Pinout {
    pub ports: Vec<(String, Role)>,
    /// The pad net's subcircuit from the drains to the bond pad and its instance, which every
    /// deck places between the cell's pad port and the pad node; none on the bare cell.
    pub pad_net: Option<String>,
}

impl Pinout {
    pub fn new(case: &Case, ports: &[String]) -> Result<Pinout> {
        let pins = &case.pins;
        let mut roles: BTreeMap<String, Role> = BTreeMap::new();
        let mut assign = |name: &str, role: Role| -> Result<()> {
            if let Some(previous) = roles.insert(name.to_string(), role) {
                bail!("pin {} has two roles in [pins] ({:?} and {:?})", name, previous, role);
            }
            Ok(())
        };
        for (names, role) in [
            (std::slice::from_ref(&pins.pad), Role::Pad),
            (&pins.vddio[..], Role::Vddio),
            (&pins.vssio[..], Role::Vssio),
            (&pins.core[..], Role::Core),
            (&pins.at_vddio[..], Role::AtVddio),
            (&pins.at_vccd[..], Role::AtVccd),
            (&pins.low[..], Role::Low),
            (std::slice::from_ref(&pins.slow), Role::Slow),
            (std::slice::from_ref(&pins.output_enable_n), Role::OutputEnable),
            (std::slice::from_ref(&pins.data), Role::Data),
            (std::slice::from_ref(&pins.input), Role::Input),
            (&pins.open[..], Role::Open),
        ] {
            for name in names {
                assign(name, role)?;
            }
        }
        if pins.drive_mode.len() != 3 {
            bail!("[pins] drive_mode must name three pins, DM[2] first; it names {}", pins.drive_mode.len());
        }
        for (bit, name) in pins.drive_mode.iter().enumerate() {
            assign(name, Role::DriveMode(bit))?;
        }

        let mut ordered = Vec::new();
        for port in ports {
            match roles.remove(port) {
                Some(role) => ordered.push((port.clone(), role)),
                None => bail!("port {} of {} has no role in [pins]", port, case.cell),
            }
        }
        if let Some(name) = roles.keys().next() {
            bail!("[pins] names {}, which is not a port of {}", name, case.cell);
        }
        Ok(Pinout { ports: ordered, pad_net: None })
    }

    /// The same pins with the pad net between the cell's pad port and the pad node. Every
    /// supply port of the subcircuit must be a pin that the decks drive.
    pub fn with_pad_net(mut self, text: String) -> Result<Pinout> {
        let supplies = crate::pad_net::check_subcircuit(&text)?;
        let mut nodes = Vec::new();
        for port in &supplies {
            let role = self.ports.iter().find(|(name, _)| name == port).map(|(_, role)| *role);
            match role {
                Some(role) if !matches!(role, Role::Pad | Role::Input | Role::Open) => nodes.push(self.node(port, role)),
                _ => bail!("the pad net couples to {port}, which is not a driven pin of the cell"),
            }
        }
        self.pad_net = Some(format!("{}\nxpad_net {DRAINS} pad {} {}", text.trim_end(), nodes.join(" "), crate::pad_net::SUBCIRCUIT));
        Ok(self)
    }

    /// Ports that the decks drive from a source, in port order.
    pub fn driven_ports(&self) -> Vec<String> {
        self.ports.iter().filter(|(_, role)| !matches!(role, Role::Pad | Role::Input | Role::Open)).map(|(port, _)| port.clone()).collect()
    }

    /// Lines that place the pad net, or none for the bare cell.
    pub(crate) fn pad_net_lines(&self) -> String {
        self.pad_net.clone().unwrap_or_default()
    }

    pub fn node(&self, port: &str, role: Role) -> String {
        match role {
            Role::Pad => "pad".to_string(),
            _ => format!("n_{}", sanitise(port)),
        }
    }

    /// Voltage sources, one per driven pin, as (source name, role).
    pub fn sources(&self) -> Vec<(String, Role)> {
        self.ports
            .iter()
            .filter(|(_, role)| !matches!(role, Role::Pad | Role::Input | Role::Open))
            .map(|(port, role)| (source_name(port), *role))
            .collect()
    }

    pub fn source_of(&self, role: Role) -> Result<String> {
        self.ports
            .iter()
            .find(|(_, candidate)| *candidate == role)
            .map(|(port, _)| source_name(port))
            .ok_or_else(|| anyhow::anyhow!("no pin has the role {:?}", role))
    }

    pub fn input_node(&self) -> Result<String> {
        let (port, role) = self
            .ports
            .iter()
            .find(|(_, role)| *role == Role::Input)
            .ok_or_else(|| anyhow::anyhow!("no pin has the input role"))?;
        Ok(self.node(port, *role))
    }

    /// Branch currents written with every result: the pad source, then every pin source.
    pub fn current_vectors(&self) -> Vec<String> {
        let mut vectors = vec!["i(vpad)".to_string()];
        vectors.extend(self.sources().into_iter().map(|(name, _)| format!("i({})", name)));
        vectors
    }
}

fn sanitise(name: &str) -> String {
    let mut text: String = name
        .to_ascii_lowercase()
        .chars()
        .map(|c| if c.is_ascii_alphanumeric() { c } else { '_' })
        .collect();
    while text.ends_with('_') {
        text.pop();
    }
    text
}

fn source_name(port: &str) -> String {
    format!("v{}", sanitise(port))
}

fn threshold_times(ramp: f64) -> (f64, f64, f64, f64) {
    (ramp, 1.1 * ramp, 2.1 * ramp, 2.2 * ramp)
}

/// One I-V sweep of the pad, by the state of the driver.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Sweep {
    Low,
    High,
    HighImpedance,
}

impl Sweep {
    pub fn label(self) -> &'static str {
        match self {
            Sweep::Low => "output low",
            Sweep::High => "output high",
            Sweep::HighImpedance => "high-impedance",
        }
    }

    pub fn tag(self) -> &'static str {
        match self {
            Sweep::Low => "low",
            Sweep::High => "high",
            Sweep::HighImpedance => "hiz",
        }
    }

    /// Sweeps of a configuration's session, in the order they run. Its high-impedance sweep is held
    /// to the driver-off session's over the whole range, whose tables every model takes.
    pub fn of(configuration: &Configuration) -> Vec<Sweep> {
        match (configuration.drives(), configuration.class) {
            (false, _) => vec![Sweep::HighImpedance],
            (true, Class::OpenDrain) => vec![Sweep::Low, Sweep::HighImpedance],
            (true, _) => vec![Sweep::Low, Sweep::High, Sweep::HighImpedance],
        }
    }
}

/// Pad points of one corner's I-V sweeps, rising from -Vcc to 2Vcc: 99 equal steps, with the finer
/// steps of a knee window beyond each rail in place of the coarse points there.
#[derive(Debug, Clone, PartialEq)]
pub struct SweepGrid {
    pub points: Vec<f64>,
}

/// A stretch of equal steps of a grid, run as one `dc` line.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct DcLine {
    pub start: f64,
    pub step: f64,
    pub count: usize,
}

// Steps that differ by less than this share one dc line, in volts
const STEP_TOLERANCE: f64 = 1e-9;

impl DcLine {
    /// Stop value of the line. ngspice drops the last point when rounding leaves the stop a hair past the final step, so the stop lies half a step beyond it.
    pub fn stop(&self) -> f64 {
        self.start + (self.count as f64 - 0.5) * self.step
    }
}

impl SweepGrid {
    pub fn new(vcc: f64, simulation: &Simulation) -> Result<SweepGrid> {
        if !(vcc.is_finite() && vcc > 0.0) {
            bail!("a sweep grid needs a positive Vcc, not {}", vcc);
        }
        let (from, to, fine) = (simulation.knee_from, simulation.knee_to, simulation.knee_step);
        if !(from > 0.0 && to > from && to.is_finite() && fine > 0.0 && fine <= to - from) {
            bail!("a knee window from {} V to {} V in steps of {} V holds no step", from, to, fine);
        }

        // Coarse points, less those within a fine step of a window
        let step = 3.0 * vcc / (SWEEP_POINTS as f64 - 1.0);
        let windows = [(-to, -from), (vcc + from, vcc + to)];
        let near = |point: f64| windows.iter().any(|&(low, high)| point > low - fine && point < high + fine);
        let mut points: Vec<f64> = (0..SWEEP_POINTS)
            .map(|index| if index + 1 == SWEEP_POINTS { 2.0 * vcc } else { -vcc + index as f64 * step })
            .filter(|&point| point == -vcc || point == 2.0 * vcc || !near(point))
            .collect();

        // Fine points of each window, inside the sweep's ends
        let count = ((to - from) / fine + STEP_TOLERANCE / fine).floor() as usize + 1;
        for (low, _) in windows {
            points.extend((0..count).map(|index| low + index as f64 * fine).filter(|&point| point > -vcc + fine && point < 2.0 * vcc - fine));
        }
        points.sort_by(f64::total_cmp);
        Ok(SweepGrid { points })
    }

    pub fn first(&self) -> f64 {
        self.points[0]
    }

    pub fn last(&self) -> f64 {
        self.points[self.points.len() - 1]
    }

    /// Midpoints of neighbouring points: pad voltages that no table row comes from.
    pub fn midpoints(&self) -> Result<SweepGrid> {
        if self.points.len() < 2 {
            bail!("a sweep grid of {} points has no midpoint", self.points.len());
        }
        Ok(SweepGrid { points: self.points.windows(2).map(|pair| (pair[0] + pair[1]) / 2.0).collect() })
    }

    /// The grid as `dc` lines of equal steps, in order.
    pub fn dc_lines(&self) -> Vec<DcLine> {
        let mut lines = Vec::new();
        let mut index = 0;
        while index < self.points.len() {
            let start = self.points[index];
            if index + 1 == self.points.len() {
                lines.push(DcLine { start, step: 1.0, count: 1 });
                break;
            }
            let step = self.points[index + 1] - start;
            let mut count = 2;
            while index + count < self.points.len() && (self.points[index + count] - self.points[index + count - 1] - step).abs() < STEP_TOLERANCE {
                count += 1;
            }
            lines.push(DcLine { start, step, count });
            index += count;
        }
        lines
    }
}

/// The sweeps of one session, on one grid.
#[derive(Debug, Clone)]
pub struct SweepPlan {
    pub vcc: f64,
    pub grid: SweepGrid,
    pub sweeps: Vec<Sweep>,
    /// Result files are named `<prefix>_<sweep>.txt`
    pub prefix: &'static str,
}

impl SweepPlan {
    /// Sweeps that the tables are made from.
    pub fn tables(simulation: &Simulation, corner: &Corner, sweeps: &[Sweep]) -> Result<SweepPlan> {
        Ok(SweepPlan { vcc: corner.vddio, grid: SweepGrid::new(corner.vddio, simulation)?, sweeps: sweeps.to_vec(), prefix: "sweep" })
    }

    /// Sweeps at the midpoints of the tables' grid, which the bench holds the written tables to.
    pub fn unseen(simulation: &Simulation, corner: &Corner, sweeps: &[Sweep]) -> Result<SweepPlan> {
        let grid = SweepGrid::new(corner.vddio, simulation)?.midpoints()?;
        Ok(SweepPlan { vcc: corner.vddio, grid, sweeps: sweeps.to_vec(), prefix: "unseen" })
    }

    pub fn file(&self, sweep: Sweep) -> String {
        format!("{}_{}.txt", self.prefix, sweep.tag())
    }

    pub fn outputs(&self) -> Vec<String> {
        self.sweeps.iter().map(|&sweep| self.file(sweep)).collect()
    }
}

/// Timing of one fixture run that holds a rising and then a falling edge.
#[derive(Debug, Clone, Copy)]
pub struct EdgeTiming {
    pub delay: f64,
    pub transition: f64,
    pub window: f64,
    pub max_step: f64,
}

impl EdgeTiming {
    /// Input edge (data pin at half swing) of the rising edge.
    pub fn rise_at(&self) -> f64 {
        self.delay + self.transition / 2.0
    }

    /// Input edge of the falling edge.
    pub fn fall_at(&self) -> f64 {
        self.delay + self.window + self.transition / 2.0
    }

    /// Start of the falling data edge, which ends the rising window.
    pub fn fall_start(&self) -> f64 {
        self.delay + self.window
    }

    pub fn stop(&self) -> f64 {
        self.delay + 2.0 * self.window
    }

    /// End of a run that holds one edge, from the data pin's first switch.
    pub fn one_edge_stop(&self) -> f64 {
        self.delay + self.window
    }
}

/// Edges that a fixture run holds: both (rising, then falling), or one alone from the start.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum FixtureEdges {
    Both,
    Rising,
    Falling,
}

/// One fixture of the V-t waveforms.
#[derive(Debug, Clone)]
pub struct Fixture {
    pub name: String,
    pub r: f64,
    pub v: f64,
    pub file: String,
    pub edges: FixtureEdges,
}

/// Operating points that show what the configuration's pins do: data high into R_fixture to ground, data low into R_fixture to Vcc.
#[derive(Debug, Clone)]
pub struct PinCheck {
    pub r: f64,
    pub high_file: String,
    pub low_file: String,
}

/// The pad admittance with the driver off at the branch bias: its operating point and two frequencies.
#[derive(Debug, Clone)]
pub struct BranchPlan {
    pub v_bias: f64,
    pub op_file: String,
    pub low_file: String,
    pub high_file: String,
    pub low_frequency: f64,
    pub high_frequency: f64,
}

impl BranchPlan {
    fn outputs(&self) -> Vec<String> {
        vec![self.op_file.clone(), self.low_file.clone(), self.high_file.clone()]
    }
}

/// What one configuration's session runs and where each result lands.
#[derive(Debug, Clone)]
pub struct Plan {
    pub vcc: f64,
    pub vccd: f64,
    pub sweep: SweepPlan,
    pub pins: PinCheck,
    pub fixtures: Vec<Fixture>,
    pub edges: EdgeTiming,
    pub branch: BranchPlan,
}

/// What the driver-off session of one corner runs and where each result lands.
#[derive(Debug, Clone)]
pub struct OffPlan {
    pub vcc: f64,
    pub vccd: f64,
    pub sweep: SweepPlan,
    pub ccomp_file: String,
    pub ccomp_bias_file: String,
    pub ccomp_frequency: f64,
    pub branch: BranchPlan,
    /// Pad bias and result file of each charge run.
    pub charge: Vec<(f64, String)>,
    pub thresholds_file: String,
    pub threshold_ramp: f64,
}

impl Plan {
    pub fn outputs(&self) -> Vec<String> {
        let mut files = self.sweep.outputs();
        files.push(self.pins.high_file.clone());
        files.push(self.pins.low_file.clone());
        files.extend(self.fixtures.iter().map(|fixture| fixture.file.clone()));
        files.extend(self.branch.outputs());
        files
    }

    /// Step names in the order of the session's elapsed-time lines.
    pub fn step_names(&self) -> Vec<String> {
        let mut names = vec!["load".to_string()];
        names.extend(self.sweep.sweeps.iter().map(|sweep| format!("{} sweep", sweep.label())));
        names.push("pin check".to_string());
        names.extend(self.fixtures.iter().map(|fixture| format!("edges into {} ohm to {}", fixture.r, fixture.name)));
        names.push("pad branch".to_string());
        names
    }
}

impl OffPlan {
    pub fn outputs(&self) -> Vec<String> {
        let mut files = self.sweep.outputs();
        files.push(self.ccomp_file.clone());
        files.push(self.ccomp_bias_file.clone());
        files.extend(self.branch.outputs());
        files.extend(self.charge.iter().map(|(_, file)| file.clone()));
        files.push(self.thresholds_file.clone());
        files
    }

    /// Step names in the order of the session's elapsed-time lines.
    pub fn step_names(&self) -> Vec<String> {
        let mut names = vec!["load".to_string()];
        names.extend(self.sweep.sweeps.iter().map(|sweep| format!("{} sweep", sweep.label())));
        names.push("C_comp".to_string());
        names.push("pad branch".to_string());
        names.extend(self.charge.iter().map(|(v_bias, _)| format!("pad charge at {:.3} V", v_bias)));
        names.push("thresholds".to_string());
        names
    }

    /// Times of the threshold ramp: top of the rise, end of the hold, end of the fall, stop.
    pub fn threshold_times(&self) -> (f64, f64, f64, f64) {
        threshold_times(self.threshold_ramp)
    }
}

pub struct Deck {
    pub text: String,
    pub plan: Plan,
}

pub struct OffDeck {
    pub text: String,
    pub plan: OffPlan,
}

pub(crate) fn fill(template: &str, values: &[(&str, String)]) -> Result<String> {
    let mut text = template.to_string();
    for (key, value) in values {
        let pattern = format!("{{{}}}", key);
        if !text.contains(&pattern) {
            bail!("deck template has no field {}", pattern);
        }
        text = text.replace(&pattern, value);
    }
    if let Some(start) = text.find('{') {
        let rest = &text[start..];
        let end = rest.find('}').map(|index| index + 1).unwrap_or(rest.len());
        bail!("deck template field {} is not filled", &rest[..end]);
    }
    Ok(text)
}

pub fn number(value: f64) -> String {
    format!("{:.10e}", value)
}

pub(crate) fn models_lines(models: &Models, corner: &Corner) -> String {
    match models {
        Models::Kit { library } => format!(".lib \"{}\" {}\n.temp {}", library.display(), corner.process, corner.temp),
        Models::Header(header) => format!(".include \"{}\"", header.display()),
    }
}

/// Port list of the cell instance and one source line per driven pin.
pub(crate) fn cell_lines(configuration: &Configuration, corner: &Corner, pinout: &Pinout, data_level: f64, enable_level: f64) -> Result<(String, String)> {
    let (vcc, vccd) = (corner.vddio, corner.vccd);
    let drive_mode = configuration.drive_mode()?;
    let ports: Vec<String> = pinout
        .ports
        .iter()
        .map(|(port, role)| if *role == Role::Pad && pinout.pad_net.is_some() { DRAINS.to_string() } else { pinout.node(port, *role) })
        .collect();
    let mut sources = Vec::new();
    for (port, role) in &pinout.ports {
        let node = pinout.node(port, *role);
        let name = source_name(port);
        let level = match role {
            Role::Pad | Role::Input | Role::Open => continue,
            Role::Vddio | Role::AtVddio => vcc,
            Role::Core | Role::AtVccd => vccd,
            Role::Vssio | Role::Low => 0.0,
            Role::DriveMode(bit) => {
                if drive_mode[*bit] {
                    vccd
                } else {
                    0.0
                }
            }
            Role::Slow => f64::from(configuration.slow) * vccd,
            Role::OutputEnable => enable_level,
            Role::Data => {
                sources.push(format!("{} {} 0 dc {} pulse({} {} 0 1n 1n 1 2)", name, node, number(data_level), number(data_level), number(data_level)));
                continue;
            }
        };
        sources.push(format!("{} {} 0 dc {}", name, node, number(level)));
    }
    Ok((ports.join(" "), sources.join("\n")))
}

/// A deck that solves one operating point with the pad held at `pad` and writes every current.
#[allow(clippy::too_many_arguments)]
pub fn operating_point(
    case: &Case,
    configuration: &Configuration,
    corner: &Corner,
    models: &Models,
    netlist: &Path,
    pinout: &Pinout,
    pad: f64,
    data_level: f64,
    enable_level: f64,
    file: &str,
) -> Result<String> {
    let (ports, sources) = cell_lines(configuration, corner, pinout, data_level, enable_level)?;
    fill(
        OPERATING_POINT,
        &[
            ("label", format!("{} at {}, pad at {} V", configuration.name, corner.name, pad)),
            ("models", models_lines(models, corner)),
            ("netlist", netlist.display().to_string()),
            ("pad", number(pad)),
            ("ports", ports),
            ("pad_net", pinout.pad_net_lines()),
            ("cell", case.cell.clone()),
            ("sources", sources),
            ("file", file.to_string()),
            ("currents", pinout.current_vectors().join(" ")),
        ],
    )
}

/// The `dc` lines of one sweep over a grid, one per stretch of equal steps. Every line after the
/// first appends its rows to the same file without a header, so the file reads as one sweep.
fn dc_lines(grid: &SweepGrid, file: &str, vectors: &str) -> String {
    let lines = grid.dc_lines();
    let mut text = Vec::new();
    for (index, line) in lines.iter().enumerate() {
        if index == 1 {
            text.push("set appendwrite\nunset wr_vecnames".to_string());
        }
        text.push(format!("dc vpad {} {} {}\nwrdata {} v(pad) {}", number(line.start), number(line.stop()), number(line.step), file, vectors));
    }
    if lines.len() > 1 {
        text.push("set wr_vecnames\nunset appendwrite".to_string());
    }
    text.join("\n")
}

/// The dc sweeps of a session, in the order given.
fn sweep_steps(configuration: &Configuration, corner: &Corner, pinout: &Pinout, plan: &SweepPlan) -> Result<Vec<String>> {
    let vccd = corner.vccd;
    let data = pinout.source_of(Role::Data)?;
    let enable = pinout.source_of(Role::OutputEnable)?;
    let currents = pinout.current_vectors().join(" ");
    let mut steps = Vec::new();
    for &sweep in &plan.sweeps {
        let (data_level, enable_level) = match sweep {
            Sweep::Low => (0.0, 0.0),
            Sweep::High => (vccd, 0.0),
            Sweep::HighImpedance => (0.0, vccd),
        };
        if sweep != Sweep::HighImpedance && !configuration.drives() {
            bail!("configuration {} has no driver, so it has no {} sweep", configuration.name, sweep.label());
        }

        steps.push(fill(
            SWEEP,
            &[
                ("label", sweep.label().to_string()),
                ("data", data.clone()),
                ("data_level", number(data_level)),
                ("enable", enable.clone()),
                ("enable_level", number(enable_level)),
                ("dc", dc_lines(&plan.grid, &plan.file(sweep), &currents)),
            ],
        )?);
    }
    Ok(steps)
}

/// Session text around the sweeps and the other analyses.
#[allow(clippy::too_many_arguments)]
fn session_text(
    case: &Case,
    configuration: &Configuration,
    label: &str,
    corner: &Corner,
    models: &Models,
    netlist: &Path,
    pinout: &Pinout,
    sweeps: &[String],
    analyses: &[String],
) -> Result<String> {
    let (ports, sources) = cell_lines(configuration, corner, pinout, 0.0, f64::from(configuration.oe_n) * corner.vccd)?;
    fill(
        SESSION,
        &[
            ("configuration", label.to_string()),
            ("corner", corner.name.clone()),
            ("models", models_lines(models, corner)),
            ("netlist", netlist.display().to_string()),
            ("ports", ports),
            ("cell", case.cell.clone()),
            ("pad_net", pinout.pad_net_lines()),
            ("sources", sources),
            ("init", crate::ngspice::INIT.to_string()),
            ("sweeps", sweeps.join("\n")),
            ("analyses", analyses.join("\n")),
        ],
    )
}

/// A session that runs only the given sweeps, for checks that read nothing else.
pub fn sweep_session(
    case: &Case,
    configuration: &Configuration,
    corner: &Corner,
    models: &Models,
    netlist: &Path,
    pinout: &Pinout,
    plans: &[SweepPlan],
) -> Result<String> {
    let mut sweeps = Vec::new();
    for plan in plans {
        sweeps.extend(sweep_steps(configuration, corner, pinout, plan)?);
    }
    session_text(case, configuration, &configuration.name, corner, models, netlist, pinout, &sweeps, &[])
}

/// A session that sweeps the pad from `start` to `stop` with the driver off and writes the pad and IN voltages.
#[allow(clippy::too_many_arguments)]
pub fn input_sweep_session(
    case: &Case,
    configuration: &Configuration,
    corner: &Corner,
    models: &Models,
    netlist: &Path,
    pinout: &Pinout,
    start: f64,
    stop: f64,
    step: f64,
    file: &str,
) -> Result<String> {
    if !(step != 0.0 && (stop - start) / step > 0.0) {
        bail!("a pad sweep from {} V to {} V cannot take steps of {} V", start, stop, step);
    }
    // Half a step past the stop, so that ngspice keeps the last point
    let sweep = fill(
        INPUT_SWEEP,
        &[
            ("start", number(start)),
            ("stop", number(stop + step / 2.0)),
            ("step", number(step)),
            ("enable", pinout.source_of(Role::OutputEnable)?),
            ("enable_level", number(corner.vccd)),
            ("file", file.to_string()),
            ("input", pinout.input_node()?),
        ],
    )?;
    session_text(case, configuration, &configuration.name, corner, models, netlist, pinout, &[sweep], &[])
}

/// Build the session deck of one configuration at one corner: its driven sweeps, pin check, fixture edges and pad branch.
pub fn session(
    case: &Case,
    configuration: &Configuration,
    corner: &Corner,
    models: &Models,
    netlist: &Path,
    pinout: &Pinout,
) -> Result<Deck> {
    let vcc = corner.vddio;
    let vccd = corner.vccd;
    let sweep = SweepPlan::tables(&case.simulation, corner, &Sweep::of(configuration))?;
    let sweeps = sweep_steps(configuration, corner, pinout, &sweep)?;

    // Transient and AC analyses
    let data = pinout.source_of(Role::Data)?;
    let enable = pinout.source_of(Role::OutputEnable)?;
    let current_list = pinout.current_vectors().join(" ");
    let enable_driver = if configuration.drives() { 0.0 } else { vccd };
    let mut analyses = Vec::new();

    // Pins as the configuration sets them, before any table is trusted
    let pins = PinCheck { r: R_FIXTURE, high_file: "pins_high.txt".to_string(), low_file: "pins_low.txt".to_string() };
    analyses.push(fill(
        PINS,
        &[
            ("r_fixture", number(pins.r)),
            ("vcc", number(vcc)),
            ("enable", enable.clone()),
            ("enable_level", number(enable_driver)),
            ("data", data.clone()),
            ("vccd", number(vccd)),
            ("high_file", pins.high_file.clone()),
            ("low_file", pins.low_file.clone()),
            ("input", pinout.input_node()?),
            ("currents", current_list.clone()),
        ],
    )?);

    let simulation = &case.simulation;
    let (max_step, window_steps) = configuration.edge_steps(simulation);
    let edges = EdgeTiming {
        delay: simulation.data_delay,
        transition: simulation.data_transition,
        window: max_step * f64::from(window_steps),
        max_step,
    };
    let mut fixtures = Vec::new();
    if configuration.drives() {
        let mut kinds = vec![("vcc", R_FIXTURE, vcc, FixtureEdges::Both)];
        if configuration.class != Class::OpenDrain {
            kinds.insert(0, ("gnd", R_FIXTURE, 0.0, FixtureEdges::Both));
        }
        // The lighter fixtures, where the turning-on device has a slow stage that the pad's swing
        // pulls back: the strong pullup on a rising edge, the strong pulldown on a falling one
        if configuration.class == Class::PushPull {
            kinds.push(("gnd_light", R_LIGHT, 0.0, FixtureEdges::Rising));
        }
        kinds.push(("vcc_light", R_LIGHT, vcc, FixtureEdges::Falling));
        for (name, r_fixture, level, which) in kinds {
            let (first, second) = if which == FixtureEdges::Falling { (vccd, 0.0) } else { (0.0, vccd) };
            let stop = if which == FixtureEdges::Both { edges.stop() } else { edges.one_edge_stop() };
            let file = format!("edges_{}.txt", name);
            analyses.push(fill(
                EDGES,
                &[
                    ("r_fixture", number(r_fixture)),
                    ("v_fixture", number(level)),
                    ("enable", enable.clone()),
                    ("enable_level", number(enable_driver)),
                    ("data", data.clone()),
                    ("first", number(first)),
                    ("second", number(second)),
                    ("delay", number(edges.delay)),
                    ("transition", number(edges.transition)),
                    ("width", number(edges.window - edges.transition)),
                    ("period", number(4.0 * edges.window)),
                    ("step", number(edges.transition / 2.0)),
                    ("stop", number(stop)),
                    ("max_step", number(edges.max_step)),
                    ("file", file.clone()),
                    ("currents", current_list.clone()),
                ],
            )?);
            fixtures.push(Fixture { name: name.to_string(), r: r_fixture, v: level, file, edges: which });
        }
    }

    // The pad branch differs between configurations at its high frequency, so each session runs its own
    let (text, branch) = branch_step(case, corner, pinout)?;
    analyses.push(text);

    let text = session_text(case, configuration, &configuration.name, corner, models, netlist, pinout, &sweeps, &analyses)?;
    Ok(Deck { text, plan: Plan { vcc, vccd, sweep, pins, fixtures, edges, branch } })
}

/// Pad admittance with the driver off at the branch bias, above the input receiver's band.
fn branch_step(case: &Case, corner: &Corner, pinout: &Pinout) -> Result<(String, BranchPlan)> {
    let simulation = &case.simulation;
    let plan = BranchPlan {
        v_bias: simulation.branch_bias * corner.vddio,
        op_file: "branch_op.txt".to_string(),
        low_file: "branch_low.txt".to_string(),
        high_file: "branch_high.txt".to_string(),
        low_frequency: simulation.ccomp_frequency,
        high_frequency: simulation.branch_frequency,
    };
    let text = fill(
        BRANCH,
        &[
            ("v_bias", number(plan.v_bias)),
            ("enable", pinout.source_of(Role::OutputEnable)?),
            ("enable_level", number(corner.vccd)),
            ("data", pinout.source_of(Role::Data)?),
            ("op_file", plan.op_file.clone()),
            ("low_frequency", number(plan.low_frequency)),
            ("high_frequency", number(plan.high_frequency)),
            ("low_file", plan.low_file.clone()),
            ("high_file", plan.high_file.clone()),
            ("currents", pinout.current_vectors().join(" ")),
        ],
    )?;
    Ok((text, plan))
}

/// Build the driver-off session of one corner: the high-impedance sweep, C_comp, the pad branch, the pad charge and the input thresholds.
///
/// It takes the pin levels of the case's `driver_off` configuration with OE_N high. Every
/// configuration's model takes these results, and its own session checks at the branch bias that
/// its pins leave them unchanged.
pub fn driver_off_session(case: &Case, corner: &Corner, models: &Models, netlist: &Path, pinout: &Pinout) -> Result<OffDeck> {
    let configuration = case.configuration(&case.driver_off)?;
    let vcc = corner.vddio;
    let vccd = corner.vccd;
    let sweep = SweepPlan::tables(&case.simulation, corner, &[Sweep::HighImpedance])?;
    let sweeps = sweep_steps(configuration, corner, pinout, &sweep)?;
    let data = pinout.source_of(Role::Data)?;
    let enable = pinout.source_of(Role::OutputEnable)?;
    let current_list = pinout.current_vectors().join(" ");
    let simulation = &case.simulation;
    let mut analyses = Vec::new();

    // C_comp at Vcc/2
    let ccomp_file = "ccomp.txt".to_string();
    let ccomp_bias_file = "ccomp_bias.txt".to_string();
    analyses.push(fill(
        CCOMP,
        &[
            ("v_bias", number(vcc / 2.0)),
            ("enable", enable.clone()),
            ("enable_level", number(vccd)),
            ("data", data.clone()),
            ("frequency", number(simulation.ccomp_frequency)),
            ("file", ccomp_file.clone()),
            ("bias_file", ccomp_bias_file.clone()),
            ("currents", current_list.clone()),
        ],
    )?);

    // Pad branch, the reference that each configuration's own is held to
    let (text, branch) = branch_step(case, corner, pinout)?;
    analyses.push(text);

    // Pad charge from the driver-off capacitance at biases across 0 to Vcc
    let mut charge = Vec::new();
    for step in 0..=CHARGE_STEPS {
        let v_bias = vcc * step as f64 / CHARGE_STEPS as f64;
        let file = format!("charge_{:02}.txt", step);
        analyses.push(fill(
            CHARGE,
            &[
                ("v_bias", number(v_bias)),
                ("enable", enable.clone()),
                ("enable_level", number(vccd)),
                ("data", data.clone()),
                ("frequency", number(simulation.ccomp_frequency)),
                ("file", file.clone()),
                ("currents", current_list.clone()),
            ],
        )?);
        charge.push((v_bias, file));
    }

    // Input thresholds from slow pad ramps
    let thresholds_file = "thresholds.txt".to_string();
    let ramp = simulation.threshold_ramp;
    let (top, hold, bottom, threshold_stop) = threshold_times(ramp);
    analyses.push(fill(
        THRESHOLDS,
        &[
            ("top", number(top)),
            ("vcc", number(vcc)),
            ("hold", number(hold)),
            ("bottom", number(bottom)),
            ("enable", enable.clone()),
            ("enable_level", number(vccd)),
            ("data", data.clone()),
            ("step", number(ramp / 1000.0)),
            ("stop", number(threshold_stop)),
            ("max_step", number(ramp / 200.0)),
            ("file", thresholds_file.clone()),
            ("input", pinout.input_node()?),
        ],
    )?);

    let label = format!("driver off, with the pins of {}", configuration.name);
    let text = session_text(case, configuration, &label, corner, models, netlist, pinout, &sweeps, &analyses)?;
    Ok(OffDeck {
        text,
        plan: OffPlan {
            vcc,
            vccd,
            sweep,
            ccomp_file,
            ccomp_bias_file,
            ccomp_frequency: simulation.ccomp_frequency,
            branch,
            charge,
            thresholds_file,
            threshold_ramp: ramp,
        },
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn case() -> Case {
        Case::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/gpiov2.toml")).unwrap()
    }

    fn ports(case: &Case) -> Vec<String> {
        let pins = &case.pins;
        let mut ports = vec![pins.pad.clone(), pins.slow.clone(), pins.output_enable_n.clone(), pins.data.clone(), pins.input.clone()];
        for list in [&pins.vddio, &pins.vssio, &pins.core, &pins.at_vddio, &pins.at_vccd, &pins.low, &pins.drive_mode, &pins.open] {
            ports.extend(list.iter().cloned());
        }
        ports
    }

    #[test]
    fn every_port_takes_one_role() {
        eprintln!("pinout: the case's pins cover the ports once each");
        let case = case();
        let pinout = Pinout::new(&case, &ports(&case)).unwrap();
        assert_eq!(pinout.source_of(Role::Data).unwrap(), "vout");
        assert_eq!(pinout.sources().iter().filter(|(_, role)| *role == Role::Vddio).count(), 4);

        eprintln!("pinout: a port without a role fails");
        let mut extra = ports(&case);
        extra.push("VREF_SENSE".into());
        assert!(format!("{:#}", Pinout::new(&case, &extra).unwrap_err()).contains("VREF_SENSE"));

        eprintln!("pinout: a role on a pin that is not a port fails");
        let missing: Vec<String> = ports(&case).into_iter().filter(|port| port != "VSWITCH").collect();
        assert!(format!("{:#}", Pinout::new(&case, &missing).unwrap_err()).contains("VSWITCH"));

        eprintln!("pinout: a pin with two roles fails");
        let mut twice = case.clone();
        twice.pins.low.push("VDDA".into());
        assert!(format!("{:#}", Pinout::new(&twice, &ports(&case)).unwrap_err()).contains("VDDA"));
    }

    #[test]
    fn pad_net_sits_between_the_drains_and_the_pad() {
        let case = case();
        let corner = case.corner("tt").unwrap();
        let configuration = case.configuration("strong_fast").unwrap();
        let models = Models::Header(PathBuf::from("/nowhere/header.sp"));
        let pi = ".subckt pad_net DRIVER FAR VDDIO VSSIO VCCHIB\nR1 DRIVER FAR 0.39\nCnear_VSSIO DRIVER VSSIO 14f\nCfar_VDDIO FAR VDDIO 200f\nCfar_VSSIO FAR VSSIO 380f\nCfar_VCCHIB FAR VCCHIB 30f\n.ends pad_net\n";

        eprintln!("deck: without a pad net the cell's pad port is the pad node");
        let bare = Pinout::new(&case, &ports(&case)).unwrap();
        let deck = session(&case, configuration, corner, &models, Path::new("/nowhere/pad.sp"), &bare).unwrap().text;
        let instance = |text: &str| text.lines().find(|line| line.starts_with("xdut ")).unwrap().to_string();
        assert!(instance(&deck).split_whitespace().any(|node| node == "pad") && !deck.contains("xpad_net"));

        eprintln!("deck: with it the cell's pad port is on the drains, and the pi runs from there to the pad with its ports on the supply nodes");
        let pinout = Pinout::new(&case, &ports(&case)).unwrap().with_pad_net(pi.to_string()).unwrap();
        for text in [
            session(&case, configuration, corner, &models, Path::new("/nowhere/pad.sp"), &pinout).unwrap().text,
            operating_point(&case, configuration, corner, &models, Path::new("/nowhere/pad.sp"), &pinout, 1.0, 0.0, 0.0, "op.txt").unwrap(),
        ] {
            let nodes: Vec<String> = instance(&text).split_whitespace().map(str::to_string).collect();
            assert!(nodes.contains(&DRAINS.to_string()) && !nodes.contains(&"pad".to_string()), "{nodes:?}");
            assert!(text.contains(".subckt pad_net DRIVER FAR VDDIO VSSIO VCCHIB"));
            assert!(text.lines().any(|line| line == "xpad_net drains pad n_vddio n_vssio n_vcchib pad_net"), "{text}");
        }

        eprintln!("deck: a pi that couples to a pin the decks do not drive is refused");
        let open = pi.replace("VCCHIB", "AMUXBUS_A");
        let error = format!("{:#}", Pinout::new(&case, &ports(&case)).unwrap().with_pad_net(open).unwrap_err());
        assert!(error.contains("AMUXBUS_A, which is not a driven pin"), "{error}");
    }

    /// Pad values of a resistor swept over a grid by the session's own `dc` lines.
    fn ngspice_sweep(name: &str, grid: &SweepGrid) -> crate::parse::Data {
        let folder = std::env::temp_dir().join(format!("efferent-grid-{}-{}", name, std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let deck = format!("* grid\nvpad pad 0 dc 0\nr1 pad 0 1k\n.control\nset wr_singlescale\nset wr_vecnames\n{}\n.endc\n.end\n", dc_lines(grid, "sweep.txt", "i(vpad)"));
        std::fs::write(folder.join("deck.sp"), deck).unwrap();
        let status = std::process::Command::new("ngspice")
            .args(["-b", "deck.sp"])
            .current_dir(&folder)
            .stdout(std::process::Stdio::null())
            .stderr(std::process::Stdio::null())
            .status()
            .expect("ngspice must be on PATH for this test");
        assert!(status.success());
        crate::parse::read_wrdata(&folder.join("sweep.txt")).unwrap()
    }

    #[test]
    fn sweep_grid_runs_in_ngspice_at_every_corner() {
        let case = case();
        for corner in &case.corners {
            let vcc = corner.vddio;
            let simulation = &case.simulation;
            let grid = SweepGrid::new(vcc, simulation).unwrap();
            eprintln!("sweep grid: {} (Vcc {} V), {} points in ngspice", corner.name, vcc, grid.points.len());
            assert_eq!((grid.first(), grid.last()), (-vcc, 2.0 * vcc));
            assert!(grid.points.windows(2).all(|pair| pair[1] - pair[0] > simulation.knee_step - 1e-9));
            for (low, high) in [(-simulation.knee_to, -simulation.knee_from), (vcc + simulation.knee_from, vcc + simulation.knee_to)] {
                let inside: Vec<f64> = grid.points.iter().copied().filter(|&point| point > low - 1e-9 && point < high + 1e-9).collect();
                assert_eq!(inside.len(), 126, "{} window {}..{}", corner.name, low, high);
                assert!(inside.windows(2).all(|pair| (pair[1] - pair[0] - simulation.knee_step).abs() < 1e-9));
            }
            let coarse = 3.0 * vcc / 99.0;
            assert!(grid.points.windows(2).all(|pair| pair[1] - pair[0] < coarse + 1e-9), "no step is longer than the coarse one");
            assert_eq!(grid.dc_lines().len(), 5, "coarse, window, coarse, window, coarse");
            let data = ngspice_sweep(&corner.name, &grid);
            crate::parse::check_sweep(&data, "v(pad)", &grid.points).unwrap();

            eprintln!("sweep grid: every dc line at {} starts below 0 V or above Vcc, outside the input receiver's band", corner.name);
            let unseen = grid.midpoints().unwrap();
            for line in grid.dc_lines().iter().chain(&unseen.dc_lines()) {
                assert!(line.start < 0.0 || line.start > vcc, "{} starts a dc line at {} V", corner.name, line.start);
            }

            eprintln!("sweep grid: {} unseen points at {}, each between two grid points, in ngspice", unseen.points.len(), corner.name);
            assert_eq!(unseen.points.len(), grid.points.len() - 1);
            assert!(unseen.points.iter().zip(grid.points.windows(2)).all(|(point, pair)| pair[0] < *point && *point < pair[1]));
            let data = ngspice_sweep(&format!("{}-unseen", corner.name), &unseen);
            crate::parse::check_sweep(&data, "v(pad)", &unseen.points).unwrap();
            let current = data.column("i(vpad)").unwrap();
            assert!(unseen.points.iter().zip(current).all(|(v, i)| (i + v / 1e3).abs() < 1e-9), "the appended rows carry their own currents");
        }

        eprintln!("sweep grid: an uneven grid runs as three dc lines and reads back as one sweep");
        let uneven = SweepGrid { points: vec![-1.0, -0.9, -0.8, -0.75, -0.7, -0.65, 1.0] };
        let lines = uneven.dc_lines();
        assert_eq!(lines.len(), 3);
        assert_eq!((lines[0].count, lines[1].count, lines[2].count), (3, 3, 1));
        assert!((lines[1].step - 0.05).abs() < 1e-12 && lines[2].start == 1.0);
        let data = ngspice_sweep("uneven", &uneven);
        crate::parse::check_sweep(&data, "v(pad)", &uneven.points).unwrap();

        eprintln!("sweep grid: a sweep with one row past its plan is refused");
        let data = ngspice_sweep("long", &SweepGrid { points: vec![-1.0, -0.9, -0.8, -0.7] });
        assert!(format!("{:#}", crate::parse::check_sweep(&data, "v(pad)", &[-1.0, -0.9, -0.8]).unwrap_err()).contains("4 rows"));

        eprintln!("sweep grid: no Vcc, and a grid of one point, are refused");
        let simulation = &case.simulation;
        assert!(SweepGrid::new(0.0, simulation).is_err() && SweepGrid::new(f64::NAN, simulation).is_err());
        assert!(SweepGrid { points: vec![0.1] }.midpoints().is_err());

        eprintln!("sweep grid: a knee window at the rail, ending at its start or without end, or a step just longer than the window, is refused; a step of the whole window passes");
        let window = |from: f64, to: f64, step: f64| SweepGrid::new(3.3, &Simulation { knee_from: from, knee_to: to, knee_step: step, ..simulation.clone() });
        for (from, to, step) in [(0.0, 1.5, 0.01), (0.25, 0.25, 0.01), (0.25, f64::INFINITY, 0.01), (0.25, 1.5, 0.0), (0.25, 1.5, 1.2501), (f64::NAN, 1.5, 0.01)] {
            assert!(format!("{:#}", window(from, to, step).unwrap_err()).contains("knee window"), "{from} {to} {step}");
        }
        let whole = window(0.25, 1.5, 1.25).unwrap();
        assert!(whole.points.contains(&-0.25) && whole.points.contains(&-1.5), "both ends of the window are points");

        eprintln!("sweep grid: a window that reaches past -Vcc keeps its points inside the sweep's ends");
        let small = SweepGrid::new(1.2, simulation).unwrap();
        assert_eq!((small.first(), small.last()), (-1.2, 2.4));
        assert!(small.points.windows(2).all(|pair| pair[1] - pair[0] > simulation.knee_step - 1e-9));
    }

    #[test]
    fn mode_switch_takes_effect_and_is_undone() {
        eprintln!("deck: ngspice leaves HSPICE mode at the session's switch and returns to it after the sweeps");
        let folder = std::env::temp_dir().join(format!("efferent-mode-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        std::fs::write(folder.join(crate::ngspice::INIT), crate::ngspice::SPICEINIT).unwrap();

        // Take the switch lines from the session template, between the rusage and the sweeps
        let control = SESSION.split(".control\n").nth(1).unwrap();
        let switch: Vec<&str> = control
            .lines()
            .skip_while(|line| !line.starts_with("unset ngbehavior"))
            .take_while(|line| !line.contains("{sweeps}"))
            .collect();
        let restore = control.lines().find(|line| line.starts_with("source ")).unwrap();
        assert_eq!(switch.len(), 2, "{:?}", switch);

        // A negative base to a fractional power reads pow(x, round(y)) in HSPICE mode and pow(|x|, y) out of it
        let deck = format!(
            "* mode switch\nv1 a 0 dc -2\nb1 c 0 v=v(a)^2.4\nr1 c 0 1k\n.control\nop\nprint v(c)\n{}\nop\nprint v(c)\n{}\nop\nprint v(c)\n.endc\n.end\n",
            switch.join("\n"),
            restore
        )
        .replace("{init}", crate::ngspice::INIT);
        std::fs::write(folder.join("deck.sp"), deck).unwrap();
        let output = std::process::Command::new("ngspice").args(["-b", "deck.sp"]).current_dir(&folder).output().expect("ngspice must be on PATH for this test");
        let text = String::from_utf8_lossy(&output.stdout);
        let values: Vec<f64> = text.lines().filter_map(|line| line.trim().strip_prefix("v(c) = ")).map(|value| value.trim().parse().unwrap()).collect();
        eprintln!("  v(c) before, during and after the switch: {:?}", values);
        assert_eq!(values.len(), 3, "{}", text);
        assert!((values[0] - 4.0).abs() < 1e-9);
        assert!((values[1] - 2f64.powf(2.4)).abs() < 1e-5);
        assert!((values[2] - 4.0).abs() < 1e-9);
    }

    #[test]
    fn sweeps_follow_the_class() {
        eprintln!("sweeps: push-pull has three, open-drain no output-high, input-only the disabled sweep alone, which each session holds to the driver-off session's");
        let case = case();
        let of = |name: &str| Sweep::of(case.configuration(name).unwrap());
        assert_eq!(of("strong_fast"), vec![Sweep::Low, Sweep::High, Sweep::HighImpedance]);
        assert_eq!(of("weak_pullup"), vec![Sweep::Low, Sweep::High, Sweep::HighImpedance]);
        assert_eq!(of("open_drain_low"), vec![Sweep::Low, Sweep::HighImpedance]);
        assert_eq!(of("input_only"), vec![Sweep::HighImpedance]);
    }

    #[test]
    fn driver_off_session_holds_what_every_configuration_shares() {
        eprintln!("deck: the driver-off session sweeps the pad with OE_N high, then runs C_comp, the branch, 13 charge points and the threshold ramps, with the driver_off configuration's pins");
        let case = case();
        let pinout = Pinout::new(&case, &ports(&case)).unwrap();
        let corner = case.corner("ff").unwrap();
        let models = Models::Header(PathBuf::from("/nowhere/header.sp"));
        let deck = driver_off_session(&case, corner, &models, Path::new("/nowhere/pad.sp"), &pinout).unwrap();
        assert_eq!(deck.plan.sweep.sweeps, vec![Sweep::HighImpedance]);
        assert_eq!(deck.plan.charge.len(), CHARGE_STEPS + 1);
        assert!((deck.plan.branch.v_bias - case.simulation.branch_bias * corner.vddio).abs() < 1e-12);
        assert!(deck.text.starts_with(&format!("* efferent-drive characterisation: driver off, with the pins of {} at ff", case.driver_off)));
        assert_eq!(deck.text.matches("\ndc vpad ").count(), 5, "coarse, window, coarse, window, coarse");
        assert_eq!(deck.text.matches("\nac lin 1 ").count(), 1 + 2 + CHARGE_STEPS + 1);
        assert_eq!(deck.text.matches("\ntran ").count(), 1);
        let outputs = deck.plan.outputs();
        for file in ["sweep_hiz.txt", "ccomp.txt", "branch_op.txt", "charge_12.txt", "thresholds.txt"] {
            assert!(outputs.contains(&file.to_string()), "{} is not among {:?}", file, outputs);
        }
        assert_eq!(deck.plan.step_names().len(), 1 + 1 + 1 + 1 + CHARGE_STEPS + 1 + 1);

        eprintln!("deck: input_only's pins (DM 001) set every level of the driver-off session, with OE_N high");
        let dm = |text: &str, bit: usize| text.lines().find(|line| line.starts_with(&format!("vdm_{} ", bit))).unwrap().to_string();
        let own = session(&case, case.configuration(&case.driver_off).unwrap(), corner, &models, Path::new("/nowhere/pad.sp"), &pinout).unwrap();
        for bit in 0..3 {
            assert_eq!(dm(&deck.text, bit), dm(&own.text, bit));
        }
        assert!(deck.text.lines().any(|line| line == format!("voe_n n_oe_n 0 dc {}", number(corner.vccd))), "OE_N is not high");

        eprintln!("deck: a configuration's session has no C_comp, charge or threshold run, and its own disabled sweep and branch with an operating point");
        let strong = session(&case, case.configuration("strong_fast").unwrap(), corner, &models, Path::new("/nowhere/pad.sp"), &pinout).unwrap();
        assert!(!strong.text.contains("* pad capacitance") && !strong.text.contains("* pad charge") && !strong.text.contains("* input thresholds"));
        assert_eq!(strong.text.matches("* pad branch").count(), 1);
        assert_eq!(strong.plan.branch.op_file, "branch_op.txt");
        assert!(strong.plan.outputs().contains(&"sweep_hiz.txt".to_string()));
    }

    #[test]
    fn sweep_session_runs_only_its_sweeps() {
        eprintln!("deck: a sweep session holds its dc sweeps between the mode switches and no transient or AC analysis");
        let case = case();
        let pinout = Pinout::new(&case, &ports(&case)).unwrap();
        let corner = case.corner("ss").unwrap();
        let models = Models::Header(PathBuf::from("/nowhere/header.sp"));
        let plan = SweepPlan::tables(&case.simulation, corner, &[Sweep::HighImpedance]).unwrap();
        let text = sweep_session(&case, case.configuration("strong_fast").unwrap(), corner, &models, Path::new("/nowhere/pad.sp"), &pinout, std::slice::from_ref(&plan)).unwrap();
        assert_eq!(plan.outputs(), vec!["sweep_hiz.txt".to_string()]);
        assert_eq!(text.matches("\ndc vpad ").count(), 5);
        assert_eq!(text.matches("\nset appendwrite\nunset wr_vecnames\n").count(), 1);
        assert!(text.find("\nset wr_vecnames\nunset appendwrite\n").unwrap() > text.rfind("\nwrdata sweep_hiz.txt").unwrap());
        assert!(!text.contains("\ntran ") && !text.contains("\nac "));
        let off = text.find("unset ngbehavior").unwrap();
        let sweep = text.find("\ndc vpad ").unwrap();
        let sources: Vec<usize> = text.match_indices("source .spiceinit").map(|(index, _)| index).collect();
        assert_eq!(sources.len(), 2);
        assert!(off < sources[0] && sources[0] < sweep && sweep < sources[1]);

        eprintln!("deck: a configuration's session and the driver-off session put every dc sweep before the mode is restored, and every other analysis after it");
        let deck = session(&case, case.configuration("strong_fast").unwrap(), corner, &models, Path::new("/nowhere/pad.sp"), &pinout).unwrap();
        let off = driver_off_session(&case, corner, &models, Path::new("/nowhere/pad.sp"), &pinout).unwrap();
        for (text, sweeps, analyses) in [(&deck.text, 3, vec!["\ntran ", "\nac ", "\nop\n"]), (&off.text, 1, vec!["\ntran ", "\nac ", "\nop\n"])] {
            let restore = text.rfind("source .spiceinit").unwrap();
            assert_eq!(text.matches("\ndc vpad ").count(), 5 * sweeps);
            assert!(text.rfind("\ndc vpad ").unwrap() < restore);
            for analysis in analyses {
                let first = text.find(analysis).unwrap_or_else(|| panic!("the session has no {:?}", analysis));
                assert!(first > restore, "{:?} runs before HSPICE mode is restored", analysis);
            }
        }

        eprintln!("deck: input-only has no output-low sweep");
        let low = SweepPlan::unseen(&case.simulation, corner, &[Sweep::Low]).unwrap();
        assert_eq!(low.outputs(), vec!["unseen_low.txt".to_string()]);
        assert!(sweep_session(&case, case.configuration("input_only").unwrap(), corner, &models, Path::new("/n.sp"), &pinout, &[low]).is_err());
    }

    #[test]
    fn fixtures_follow_the_class_and_lighter_ones_hold_one_edge() {
        eprintln!("deck: push-pull runs 50 ohm to ground and to Vcc with both edges, then 120 ohm to ground rising and to Vcc falling, each for one window; weak pull-up and open-drain add 120 ohm to Vcc; input-only has none");
        let case = case();
        let pinout = Pinout::new(&case, &ports(&case)).unwrap();
        let corner = case.corner("tt").unwrap();
        let models = Models::Header(PathBuf::from("/nowhere/header.sp"));
        let deck_of = |name: &str| session(&case, case.configuration(name).unwrap(), corner, &models, Path::new("/nowhere/pad.sp"), &pinout).unwrap();
        let summary = |deck: &Deck| -> Vec<(String, f64, f64, FixtureEdges)> {
            deck.plan.fixtures.iter().map(|fixture| (fixture.name.clone(), fixture.r, fixture.v, fixture.edges)).collect()
        };
        let strong = deck_of("strong_fast");
        assert_eq!(
            summary(&strong),
            vec![
                ("gnd".to_string(), R_FIXTURE, 0.0, FixtureEdges::Both),
                ("vcc".to_string(), R_FIXTURE, 3.3, FixtureEdges::Both),
                ("gnd_light".to_string(), R_LIGHT, 0.0, FixtureEdges::Rising),
                ("vcc_light".to_string(), R_LIGHT, 3.3, FixtureEdges::Falling),
            ]
        );
        let timing = strong.plan.edges;
        let block = |name: &str| {
            let start = strong.text.find(&format!("* edges into {} ohm to {} V", number(R_LIGHT), number(if name == "gnd" { 0.0 } else { 3.3 }))).unwrap();
            strong.text[start..start + strong.text[start..].find("rusage").unwrap()].to_string()
        };
        let rising = block("gnd");
        assert!(rising.contains(&format!("tran {} {} ", number(timing.transition / 2.0), number(timing.one_edge_stop()))), "{}", rising);
        assert!(rising.contains(&format!("dc = {}\n", number(0.0))) && rising.contains(&format!("[ {} {} ", number(0.0), number(corner.vccd))));
        let falling = block("vcc");
        assert!(falling.contains(&format!("tran {} {} ", number(timing.transition / 2.0), number(timing.one_edge_stop()))), "{}", falling);
        assert!(falling.contains(&format!("[ {} {} ", number(corner.vccd), number(0.0))), "{}", falling);
        let names = |name: &str| summary(&deck_of(name)).into_iter().map(|item| item.0).collect::<Vec<_>>();
        assert_eq!(names("weak_pullup"), vec!["gnd", "vcc", "vcc_light"]);
        assert_eq!(names("open_drain_low"), vec!["vcc", "vcc_light"]);
        assert!(names("input_only").is_empty());
    }

    #[test]
    fn unfilled_template_field_fails() {
        eprintln!("deck: a template field left unfilled, or filled but absent, fails");
        assert!(fill("* {a} {b}", &[("a", "1".into())]).is_err());
        assert!(fill("* {a}", &[("a", "1".into()), ("c", "2".into())]).is_err());
        assert_eq!(fill("* {a}", &[("a", "1".into())]).unwrap(), "* 1");
    }
}
