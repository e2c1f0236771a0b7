//! Case file

use std::collections::BTreeSet;
use std::fmt;
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};
use serde::Deserialize;

/// Coldest and hottest temperatures (inclusive) that the kit's device models cover.
pub const MODEL_TEMP_MIN: f64 = -40.0;
pub const MODEL_TEMP_MAX: f64 = 125.0;
/// Run folder name of the driver-off session of each corner.
pub const DRIVER_OFF: &str = "driver_off";

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Case {
    pub cell: String,
    pub kit: String,
    pub netlist: String,
    pub models: String,
    pub package: String,
    pub characterise: Vec<String>,
    pub ci_sample: Vec<String>,
    /// Configuration whose pin levels, with OE_N high, set the driver-off session of each corner.
    pub driver_off: String,
    pub pins: Pins,
    #[serde(rename = "configuration")]
    pub configurations: Vec<Configuration>,
    #[serde(rename = "corner")]
    pub corners: Vec<Corner>,
    pub simulation: Simulation,
    pub proof: Proof,
    #[serde(rename = "load")]
    pub loads: Vec<Load>,

    #[serde(skip)]
    pub path: PathBuf,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Pins {
    pub pad: String,
    pub vddio: Vec<String>,
    pub vssio: Vec<String>,
    pub core: Vec<String>,
    pub at_vddio: Vec<String>,
    pub at_vccd: Vec<String>,
    pub low: Vec<String>,
    pub drive_mode: Vec<String>,
    pub slow: String,
    pub output_enable_n: String,
    pub data: String,
    pub input: String,
    pub open: Vec<String>,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Deserialize)]
pub enum Class {
    #[serde(rename = "push-pull")]
    PushPull,
    #[serde(rename = "weak pull-up")]
    WeakPullup,
    #[serde(rename = "open-drain")]
    OpenDrain,
    #[serde(rename = "input-only")]
    InputOnly,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Configuration {
    pub name: String,
    pub dm: String,
    pub slow: u8,
    pub oe_n: u8,
    pub model_type: String,
    pub class: Class,
    /// Largest time step of this configuration's edges, where it differs from [simulation].
    #[serde(default)]
    pub edge_max_step: Option<f64>,
    /// Window of one edge in largest time steps, where it differs from [simulation].
    #[serde(default)]
    pub edge_window_steps: Option<u32>,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Column {
    Typ,
    Min,
    Max,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Process {
    Tt,
    Ss,
    Ff,
    Sf,
    Fs,
}

impl fmt::Display for Process {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        let name = match self {
            Process::Tt => "tt",
            Process::Ss => "ss",
            Process::Ff => "ff",
            Process::Sf => "sf",
            Process::Fs => "fs",
        };
        f.write_str(name)
    }
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Corner {
    pub name: String,
    pub process: Process,
    pub temp: f64,
    pub vccd: f64,
    pub vddio: f64,
    pub column: Column,
}

impl Corner {
    /// A corner outside the temperature range of the device models.
    pub fn extrapolated(&self) -> bool {
        self.temp < MODEL_TEMP_MIN || self.temp > MODEL_TEMP_MAX
    }

    pub fn extrapolation_note(&self) -> Option<String> {
        self.extrapolated().then(|| {
            format!(
                "corner {} at {} C lies outside the {} C to {} C range of the kit's device models, so its figures are extrapolated",
                self.name, self.temp, MODEL_TEMP_MIN, MODEL_TEMP_MAX
            )
        })
    }
}

/// Counts that bound each analysis of a characterisation session.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Simulation {
    /// Largest time step of an edge, in seconds.
    pub edge_max_step: f64,
    /// Window of one edge, counted in largest time steps.
    pub edge_window_steps: u32,
    /// Start of the first data-pin edge, in seconds.
    pub data_delay: f64,
    /// Rise and fall time of the data pin, in seconds.
    pub data_transition: f64,
    /// Pad ramp time of the threshold runs, in seconds.
    pub threshold_ramp: f64,
    /// Frequency of the C_comp analysis, in hertz.
    pub ccomp_frequency: f64,
    /// Frequency at which the pad's loss is read, in hertz.
    pub branch_frequency: f64,
    /// Pad bias of that reading, as a share of VDDIO.
    pub branch_bias: f64,
    /// Start of each knee window of the I-V sweeps, in volts beyond its rail.
    pub knee_from: f64,
    /// End of each knee window, in volts beyond its rail.
    pub knee_to: f64,
    /// Pad step inside the knee windows, in volts.
    pub knee_step: f64,
}

/// Steps and windows of the proof runs.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Proof {
    /// Largest time step of the fine-step reference run, in seconds.
    pub fine_step: f64,
    /// Largest step and window of each class.
    #[serde(rename = "window")]
    pub windows: Vec<ProofWindow>,
}

/// Largest step and window of one class's proof edges.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ProofWindow {
    pub class: Class,
    /// "rising" or "falling"
    pub edge: String,
    /// Largest time step, in seconds.
    pub max_step: f64,
    /// Window of the edge, counted in largest time steps.
    pub steps: u32,
    /// Time after the data edge that the fine-step reference covers, in seconds.
    pub fine_span: f64,
}

/// A lossless transmission line from the package pin.
#[derive(Debug, Clone, Copy, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Line {
    pub impedance: f64,
    pub delay: f64,
}

/// A board source that drives the pad through `r`, overshooting each rail on its edges.
#[derive(Debug, Clone, Copy, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Overshoot {
    /// Volts past each rail at the peak.
    pub volts: f64,
    /// Time from the start of an edge to the peak, in seconds.
    pub edge: f64,
    /// Time from the peak back to the rail, in seconds.
    pub relax: f64,
}

/// One board load of the proof: an optional line from the pin, then at its end a resistor to a share of VDDIO and a capacitor, or a board source.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Load {
    pub name: String,
    pub classes: Vec<Class>,
    pub about: String,
    #[serde(default)]
    pub line: Option<Line>,
    /// Resistor at the end, in ohms.
    #[serde(default)]
    pub r: Option<f64>,
    /// Level of the resistor's far end, as a share of VDDIO.
    #[serde(default)]
    pub to_vddio: Option<f64>,
    /// Capacitor from the end to ground, in farads.
    #[serde(default)]
    pub c: Option<f64>,
    #[serde(default)]
    pub overshoot: Option<Overshoot>,
}

impl Case {
    pub fn load(path: &Path) -> Result<Case> {
        let text = std::fs::read_to_string(path)
            .with_context(|| format!("cannot read case file {}", path.display()))?;
        let mut case: Case =
            toml::from_str(&text).map_err(|error| anyhow::anyhow!("case file {}: {}", path.display(), error))?;
        case.path = path.to_path_buf();
        case.validate().with_context(|| format!("case file {}", path.display()))?;
        Ok(case)
    }

    fn validate(&self) -> Result<()> {
        if self.configurations.is_empty() {
            bail!("no [[configuration]] is given");
        }
        let mut names = BTreeSet::new();
        for configuration in &self.configurations {
            if !names.insert(configuration.name.as_str()) {
                bail!("configuration {} is given twice", configuration.name);
            }
            configuration.drive_mode()?;
            let (model_type, oe_n) = match configuration.class {
                Class::PushPull | Class::WeakPullup => ("I/O", 0),
                Class::OpenDrain => ("I/O_open_drain", 0),
                Class::InputOnly => ("Input", 1),
            };
            if configuration.model_type != model_type {
                bail!(
                    "configuration {}: class {} writes Model_type {}, not {}",
                    configuration.name, configuration.class, model_type, configuration.model_type
                );
            }
            if configuration.oe_n != oe_n {
                bail!("configuration {}: class {} needs oe_n = {}", configuration.name, configuration.class, oe_n);
            }
            if let Some(step) = configuration.edge_max_step {
                if !(step.is_finite() && step > 0.0) {
                    bail!("configuration {}: edge_max_step = {} is not positive", configuration.name, step);
                }
            }
            if configuration.edge_window_steps == Some(0) {
                bail!("configuration {}: edge_window_steps must be at least 1", configuration.name);
            }
            for (key, value) in [("slow", configuration.slow), ("oe_n", configuration.oe_n)] {
                if value > 1 {
                    bail!("configuration {}: {} = {} is not 0 or 1", configuration.name, key, value);
                }
            }
        }
        for list in [("characterise", &self.characterise), ("ci_sample", &self.ci_sample)] {
            for name in list.1 {
                if !names.contains(name.as_str()) {
                    bail!("{} names configuration {}, which no [[configuration]] defines", list.0, name);
                }
            }
        }
        for name in &self.ci_sample {
            if !self.characterise.contains(name) {
                bail!("ci_sample names {}, which characterise leaves out", name);
            }
        }
        if !names.contains(self.driver_off.as_str()) {
            bail!("driver_off names configuration {}, which no [[configuration]] defines", self.driver_off);
        }
        if names.contains(DRIVER_OFF) {
            bail!("a configuration may not be named {}, which names the driver-off session's run folder", DRIVER_OFF);
        }

        let mut corner_names = BTreeSet::new();
        let mut columns = BTreeSet::new();
        for corner in &self.corners {
            if !corner_names.insert(corner.name.as_str()) {
                bail!("corner {} is given twice", corner.name);
            }
            if !columns.insert(corner.column) {
                bail!("corner {}: column {:?} is taken by another corner", corner.name, corner.column);
            }
            for (key, value) in [("vddio", corner.vddio), ("vccd", corner.vccd)] {
                if !(value.is_finite() && value > 0.0) {
                    bail!("corner {}: {} = {} is not a positive voltage", corner.name, key, value);
                }
            }
            if !corner.temp.is_finite() {
                bail!("corner {}: temp = {} is not a temperature", corner.name, corner.temp);
            }
        }
        if columns.len() != 3 {
            bail!("the corners fill {} of the three IBIS columns typ, min and max", columns.len());
        }

        let simulation = &self.simulation;
        for (key, value) in [
            ("edge_max_step", simulation.edge_max_step),
            ("data_delay", simulation.data_delay),
            ("data_transition", simulation.data_transition),
            ("threshold_ramp", simulation.threshold_ramp),
            ("ccomp_frequency", simulation.ccomp_frequency),
            ("branch_frequency", simulation.branch_frequency),
        ] {
            if !(value.is_finite() && value > 0.0) {
                bail!("[simulation] {} = {} is not positive", key, value);
            }
        }
        if !(simulation.branch_bias > 0.0 && simulation.branch_bias < 1.0) {
            bail!("[simulation] branch_bias = {} must lie between 0 and 1", simulation.branch_bias);
        }
        if !(simulation.branch_frequency > simulation.ccomp_frequency) {
            bail!(
                "[simulation] branch_frequency = {} must lie above ccomp_frequency = {}",
                simulation.branch_frequency,
                simulation.ccomp_frequency
            );
        }
        if simulation.edge_window_steps == 0 {
            bail!("[simulation] edge_window_steps must be at least 1");
        }
        if !(simulation.knee_from.is_finite() && simulation.knee_to.is_finite() && simulation.knee_from > 0.0 && simulation.knee_to > simulation.knee_from) {
            bail!("[simulation] the knee window from {} V to {} V beyond each rail must start above 0 V and end beyond its start", simulation.knee_from, simulation.knee_to);
        }
        if !(simulation.knee_step.is_finite() && simulation.knee_step > 0.0 && simulation.knee_step <= simulation.knee_to - simulation.knee_from) {
            bail!("[simulation] knee_step = {} must be positive and no longer than the knee window", simulation.knee_step);
        }
        self.validate_proof()
    }

    fn validate_proof(&self) -> Result<()> {
        let proof = &self.proof;
        if !(proof.fine_step.is_finite() && proof.fine_step > 0.0) {
            bail!("[proof] fine_step = {} is not positive", proof.fine_step);
        }
        let mut windows = BTreeSet::new();
        for window in &proof.windows {
            if window.edge != "rising" && window.edge != "falling" {
                bail!("[[proof.window]] of class {}: edge = \"{}\" is not \"rising\" or \"falling\"", window.class, window.edge);
            }
            if !windows.insert((window.class.to_string(), window.edge.clone())) {
                bail!("[[proof.window]] gives the {} edge of class {} twice", window.edge, window.class);
            }
            for (key, value) in [("max_step", window.max_step), ("fine_span", window.fine_span)] {
                if !(value.is_finite() && value > 0.0) {
                    bail!("[[proof.window]] {} edge of class {}: {} = {} is not positive", window.edge, window.class, key, value);
                }
            }
            if window.steps == 0 {
                bail!("[[proof.window]] {} edge of class {}: steps must be at least 1", window.edge, window.class);
            }
        }
        let mut names = BTreeSet::new();
        for load in &self.loads {
            if !names.insert(load.name.as_str()) {
                bail!("load {} is given twice", load.name);
            }
            if load.classes.is_empty() {
                bail!("load {} names no class", load.name);
            }
            // A load with a fixture's impedance would be a point the model was fitted on; input-only models have no fixtures
            let impedances = [load.r, load.line.map(|line| line.impedance)];
            let driven = load.classes.iter().any(|class| *class != Class::InputOnly);
            for fixture in [crate::deck::R_FIXTURE, crate::deck::R_LIGHT] {
                if driven && impedances.iter().flatten().any(|ohms| (ohms - fixture).abs() < 1e-9) {
                    bail!("load {} has the {} ohm impedance of a waveform fixture", load.name, fixture);
                }
            }
        }
        for configuration in &self.configurations {
            let class = configuration.class;
            if !self.loads.iter().any(|load| load.classes.contains(&class)) {
                bail!("no [[load]] serves class {} of configuration {}", class, configuration.name);
            }
            for edge in ["rising", "falling"] {
                if !windows.contains(&(class.to_string(), edge.to_string())) {
                    bail!("[[proof.window]] gives no {} edge for class {} of configuration {}", edge, class, configuration.name);
                }
            }
        }
        Ok(())
    }

    pub fn configuration(&self, name: &str) -> Result<&Configuration> {
        self.configurations
            .iter()
            .find(|configuration| configuration.name == name)
            .with_context(|| format!("case file {} defines no configuration {}", self.path.display(), name))
    }

    pub fn corner(&self, name: &str) -> Result<&Corner> {
        self.corners
            .iter()
            .find(|corner| corner.name == name)
            .with_context(|| format!("case file {} defines no corner {}", self.path.display(), name))
    }

    pub fn corner_of(&self, column: Column) -> &Corner {
        self.corners.iter().find(|corner| corner.column == column).expect("validated: every column has a corner")
    }

    /// The folder of the case file, against which its relative paths are read.
    pub fn folder(&self) -> &Path {
        self.path.parent().unwrap_or(Path::new("."))
    }

    pub fn pdk_root() -> Result<PathBuf> {
        match std::env::var_os("PDK_ROOT") {
            Some(value) if !value.is_empty() => Ok(PathBuf::from(value)),
            _ => bail!("the environment variable PDK_ROOT is not set; it must name the folder that holds the process kits"),
        }
    }

    /// Expand `$PDK_ROOT` in a kit path and check that the kit and the file exist.
    pub fn kit_path(&self, value: &str) -> Result<PathBuf> {
        let root = Self::pdk_root()?;
        let kit = root.join(&self.kit);
        if !kit.is_dir() {
            bail!("kit {} is not installed: {} does not exist (PDK_ROOT = {})", self.kit, kit.display(), root.display());
        }
        let expanded = value.replace("$PDK_ROOT", &root.to_string_lossy()).replace("${PDK_ROOT}", &root.to_string_lossy());
        let path = PathBuf::from(expanded);
        if !path.is_file() {
            bail!("kit file {} does not exist (from {} with PDK_ROOT = {})", path.display(), value, root.display());
        }
        Ok(path)
    }

    pub fn netlist_path(&self) -> Result<PathBuf> {
        self.kit_path(&self.netlist)
    }

    pub fn models_path(&self) -> Result<PathBuf> {
        self.kit_path(&self.models)
    }

    pub fn package_path(&self) -> PathBuf {
        self.folder().join(&self.package)
    }
}

impl fmt::Display for Class {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        let name = match self {
            Class::PushPull => "push-pull",
            Class::WeakPullup => "weak pull-up",
            Class::OpenDrain => "open-drain",
            Class::InputOnly => "input-only",
        };
        f.write_str(name)
    }
}

impl Configuration {
    /// Largest time step and window of this configuration's edges, in seconds.
    pub fn edge_steps(&self, simulation: &Simulation) -> (f64, u32) {
        (
            self.edge_max_step.unwrap_or(simulation.edge_max_step),
            self.edge_window_steps.unwrap_or(simulation.edge_window_steps),
        )
    }

    /// DM[2:0] as three levels, DM[2] first.
    pub fn drive_mode(&self) -> Result<[bool; 3]> {
        let bits: Vec<char> = self.dm.chars().collect();
        if bits.len() != 3 || bits.iter().any(|bit| *bit != '0' && *bit != '1') {
            bail!("configuration {}: dm = \"{}\" is not three bits", self.name, self.dm);
        }
        Ok([bits[0] == '1', bits[1] == '1', bits[2] == '1'])
    }

    pub fn drives(&self) -> bool {
        self.oe_n == 0
    }
}

/// Board package of the pad pin, typ, min and max.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PackageFile {
    pub about: String,
    pub pad: PinPackage,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PinPackage {
    pub r: [f64; 3],
    pub l: [f64; 3],
    pub c: [f64; 3],
}

impl PackageFile {
    /// The pad pin's values as the three columns of [Package].
    pub fn columns(&self) -> crate::ibis::Package {
        let tmm = |values: [f64; 3]| crate::ibis::Tmm { typ: values[0], min: values[1], max: values[2] };
        crate::ibis::Package { r: tmm(self.pad.r), l: tmm(self.pad.l), c: tmm(self.pad.c) }
    }

    pub fn load(path: &Path) -> Result<PackageFile> {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read package file {}", path.display()))?;
        let package: PackageFile =
            toml::from_str(&text).map_err(|error| anyhow::anyhow!("package file {}: {}", path.display(), error))?;
        for (key, values) in [("r", package.pad.r), ("l", package.pad.l), ("c", package.pad.c)] {
            if values.iter().any(|value| !(value.is_finite() && *value > 0.0)) {
                bail!("package file {}: pad.{} = {:?} must hold three positive values (typ, min, max)", path.display(), key, values);
            }
        }
        Ok(package)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const GOOD: &str = r#"
cell = "sky130_fd_io__top_gpiov2"
kit = "sky130A"
netlist = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_io/spice/sky130_fd_io.spice"
models = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
package = "package.toml"
characterise = ["strong_fast"]
ci_sample = ["strong_fast"]
driver_off = "strong_fast"

[pins]
pad = "PAD"
vddio = ["VDDIO"]
vssio = ["VSSIO"]
core = ["VCCD"]
at_vddio = []
at_vccd = []
low = []
drive_mode = ["DM[2]", "DM[1]", "DM[0]"]
slow = "SLOW"
output_enable_n = "OE_N"
data = "OUT"
input = "IN"
open = []

[[configuration]]
name = "strong_fast"
dm = "110"
slow = 0
oe_n = 0
model_type = "I/O"
class = "push-pull"

[[corner]]
name = "tt"
process = "tt"
temp = 25.0
vccd = 1.8
vddio = 3.3
column = "typ"

[[corner]]
name = "ss"
process = "ss"
temp = 125.0
vccd = 1.62
vddio = 2.97
column = "min"

[[corner]]
name = "ff"
process = "ff"
temp = -55.0
vccd = 1.98
vddio = 3.63
column = "max"

[simulation]
edge_max_step = 1e-9
edge_window_steps = 300
data_delay = 1e-9
data_transition = 1e-10
threshold_ramp = 2e-6
ccomp_frequency = 1e7
branch_frequency = 2.5e9
branch_bias = 0.8
knee_from = 0.25
knee_to = 1.5
knee_step = 0.01

[proof]
fine_step = 5e-12

[[proof.window]]
class = "push-pull"
edge = "rising"
max_step = 1e-9
steps = 150
fine_span = 5e-9

[[proof.window]]
class = "push-pull"
edge = "falling"
max_step = 1e-9
steps = 150
fine_span = 5e-9

[[load]]
name = "line_open"
classes = ["push-pull"]
about = "65 ohm line of 0.5 ns, far end open with 5 pF"
line = { impedance = 65.0, delay = 0.5e-9 }
c = 5e-12

[[load]]
name = "half_vddio_100"
classes = ["push-pull"]
about = "100 ohm to VDDIO/2"
r = 100.0
to_vddio = 0.5
"#;

    fn load(text: &str) -> Result<Case> {
        let folder = std::env::temp_dir().join(format!("efferent-case-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        // One file per call, because the tests run at once
        static COUNT: std::sync::atomic::AtomicUsize = std::sync::atomic::AtomicUsize::new(0);
        let path = folder.join(format!("case-{}.toml", COUNT.fetch_add(1, std::sync::atomic::Ordering::SeqCst)));
        std::fs::write(&path, text).unwrap();
        Case::load(&path)
    }

    fn message(result: Result<Case>) -> String {
        format!("{:#}", result.expect_err("the case must be refused"))
    }

    #[test]
    fn proof_loads_and_windows_are_checked() {
        eprintln!("case: a load with a fixture's 50 or 120 ohm, a class without a load or a window, a repeated or unknown edge and a zero step are refused; 50.01 and 119.99 ohm pass");
        let fifty = GOOD.replace("r = 100.0", "r = 50.0");
        assert!(message(load(&fifty)).contains("50 ohm impedance"));
        let line = GOOD.replace("impedance = 65.0", "impedance = 50.0");
        assert!(message(load(&line)).contains("line_open has the 50 ohm"));
        let near = GOOD.replace("r = 100.0", "r = 50.01");
        load(&near).unwrap();
        let light = GOOD.replace("r = 100.0", "r = 120.0");
        assert!(message(load(&light)).contains("120 ohm impedance"));
        let light_line = GOOD.replace("impedance = 65.0", "impedance = 120.0");
        assert!(message(load(&light_line)).contains("line_open has the 120 ohm"));
        load(&GOOD.replace("r = 100.0", "r = 119.99")).unwrap();
        let lonely = GOOD.replace("classes = [\"push-pull\"]", "classes = [\"open-drain\"]");
        assert!(message(load(&lonely)).contains("no [[load]] serves class push-pull"));
        let one_edge = GOOD.replacen("edge = \"falling\"", "edge = \"rising\"", 1);
        assert!(message(load(&one_edge)).contains("twice"));
        let sideways = GOOD.replacen("edge = \"falling\"", "edge = \"sideways\"", 1);
        assert!(message(load(&sideways)).contains("sideways"));
        let zero = GOOD.replacen("steps = 150", "steps = 0", 1);
        assert!(message(load(&zero)).contains("steps must be at least 1"));
        let flat = GOOD.replacen("fine_span = 5e-9", "fine_span = 0.0", 1);
        assert!(message(load(&flat)).contains("fine_span"));
        let twice = GOOD.replace("name = \"half_vddio_100\"", "name = \"line_open\"");
        assert!(message(load(&twice)).contains("given twice"));
        let missing = GOOD.replace("[proof]\nfine_step = 5e-12", "");
        assert!(load(&missing).is_err());
    }

    #[test]
    fn tuning_loads_differ_from_fixtures_and_proof_loads() {
        eprintln!("case: no tuning load of tests/cases/tuning_loads.toml has a fixture's impedance or is a proof load's circuit");
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let case = Case::load(&root.join("tests/cases/gpiov2.toml")).unwrap();
        #[derive(Deserialize)]
        struct Tuning {
            load: Vec<Load>,
        }
        let text = std::fs::read_to_string(root.join("tests/cases/tuning_loads.toml")).unwrap();
        let tuning: Tuning = toml::from_str(&text).unwrap();
        assert!(tuning.load.len() >= 2);
        let circuit = |load: &Load| format!("{:?} {:?} {:?} {:?}", load.line.map(|line| (line.impedance, line.delay)), load.r, load.to_vddio, load.c);
        for load in &tuning.load {
            assert!(!case.loads.iter().any(|other| other.name == load.name || circuit(other) == circuit(load)), "{} is a proof load", load.name);
            for ohms in [load.r, load.line.map(|line| line.impedance)].into_iter().flatten() {
                assert!(ohms != crate::deck::R_FIXTURE && ohms != crate::deck::R_LIGHT, "{} has a fixture's {} ohm", load.name, ohms);
            }
        }
    }

    #[test]
    fn proof_loads_of_the_case_file_differ_from_every_fixture() {
        eprintln!("case: no load of a driven class in tests/cases/gpiov2.toml has a fixture's 50 or 200 ohm, and every class has a load and both windows");
        let case = Case::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/gpiov2.toml")).unwrap();
        for load in case.loads.iter().filter(|load| !load.classes.contains(&Class::InputOnly)) {
            for ohms in [load.r, load.line.map(|line| line.impedance)].into_iter().flatten() {
                assert_ne!(ohms, crate::deck::R_FIXTURE, "load {}", load.name);
                assert_ne!(ohms, crate::deck::R_LIGHT, "load {}", load.name);
            }
        }
        assert_eq!(case.loads.len(), 5);
    }

    #[test]
    fn good_case_loads() {
        eprintln!("case: a good case loads");
        let case = load(GOOD).unwrap();
        assert_eq!(case.configuration("strong_fast").unwrap().drive_mode().unwrap(), [true, true, false]);
        assert_eq!(case.corner_of(Column::Min).name, "ss");
    }

    #[test]
    fn branch_frequency_lies_above_the_c_comp_one() {
        eprintln!("case: the branch frequency at or below the C_comp frequency is refused, just above it passes, and a missing one is named");
        for bad in ["1e7", "9.99e6"] {
            let text = GOOD.replace("branch_frequency = 2.5e9", &format!("branch_frequency = {bad}"));
            assert!(message(load(&text)).contains("must lie above ccomp_frequency"), "{bad}");
        }
        load(&GOOD.replace("branch_frequency = 2.5e9", "branch_frequency = 1.0001e7")).unwrap();
        for bad in ["0.0", "1.0"] {
            let text = GOOD.replace("branch_bias = 0.8", &format!("branch_bias = {bad}"));
            assert!(message(load(&text)).contains("must lie between 0 and 1"), "{bad}");
        }
        load(&GOOD.replace("branch_bias = 0.8", "branch_bias = 0.999")).unwrap();
        assert!(message(load(&GOOD.replace("branch_frequency = 2.5e9\n", ""))).contains("branch_frequency"));
    }

    #[test]
    fn knee_window_is_checked() {
        eprintln!("case: a knee window that starts at the rail, ends before its start or holds no step is refused, one just inside passes");
        for (from, to, step) in [("0.0", "1.5", "0.01"), ("0.25", "0.25", "0.01"), ("0.25", "0.2", "0.01"), ("0.25", "1.5", "0.0"), ("0.25", "1.5", "1.2501"), ("nan", "1.5", "0.01")] {
            let text = GOOD.replace("knee_from = 0.25", &format!("knee_from = {from}")).replace("knee_to = 1.5", &format!("knee_to = {to}")).replace("knee_step = 0.01", &format!("knee_step = {step}"));
            assert!(message(load(&text)).contains("knee"), "{from} {to} {step}");
        }
        load(&GOOD.replace("knee_step = 0.01", "knee_step = 1.25")).unwrap();
        load(&GOOD.replace("knee_from = 0.25", "knee_from = 0.001")).unwrap();
        assert!(message(load(&GOOD.replace("knee_step = 0.01\n", ""))).contains("knee_step"));
    }

    #[test]
    fn unknown_key_is_refused() {
        eprintln!("case: an unknown key is refused by name");
        let text = GOOD.replace("ci_sample = [\"strong_fast\"]", "ci_sample = [\"strong_fast\"]\nsweep_points = 50");
        assert!(message(load(&text)).contains("sweep_points"));
    }

    #[test]
    fn driver_off_names_a_configuration() {
        eprintln!("case: driver_off must name a configuration, and no configuration may take the driver-off folder's name");
        assert!(load(GOOD).is_ok());
        let missing = GOOD.replace("driver_off = \"strong_fast\"", "driver_off = \"nokit_mode\"");
        assert!(message(load(&missing)).contains("nokit_mode"));
        let absent = GOOD.replace("driver_off = \"strong_fast\"\n", "");
        assert!(message(load(&absent)).contains("driver_off"));
        let clash = GOOD.replace("name = \"strong_fast\"", "name = \"driver_off\"").replace("[\"strong_fast\"]", "[\"driver_off\"]").replace("driver_off = \"strong_fast\"", "driver_off = \"driver_off\"");
        assert!(message(load(&clash)).contains("run folder"), "{}", message(load(&clash)));
    }

    #[test]
    fn drive_mode_must_be_three_bits() {
        eprintln!("case: DM values that are not three bits");
        for bad in ["11", "1100", "120", "abc"] {
            let text = GOOD.replace("dm = \"110\"", &format!("dm = \"{}\"", bad));
            let text_message = message(load(&text));
            assert!(text_message.contains(bad) && text_message.contains("three bits"), "{}", text_message);
        }
    }

    #[test]
    fn unknown_process_is_refused() {
        eprintln!("case: an unknown process");
        let text = GOOD.replacen("process = \"ss\"", "process = \"xx\"", 1);
        assert!(message(load(&text)).contains("xx"));
    }

    #[test]
    fn vddio_must_be_positive() {
        eprintln!("case: VDDIO of zero and below");
        for bad in ["0.0", "-3.3"] {
            let text = GOOD.replacen("vddio = 3.3\n", &format!("vddio = {}\n", bad), 1);
            let text_message = message(load(&text));
            assert!(text_message.contains("vddio") && text_message.contains("positive"), "{}", text_message);
        }
    }

    #[test]
    fn missing_column_is_refused() {
        eprintln!("case: two corners in one column");
        let text = GOOD.replacen("column = \"max\"", "column = \"min\"", 1);
        assert!(message(load(&text)).contains("column"));
    }

    #[test]
    fn sample_outside_characterise_is_refused() {
        eprintln!("case: a CI sample that the main job leaves out");
        let text = GOOD.replace("characterise = [\"strong_fast\"]", "characterise = []");
        assert!(message(load(&text)).contains("strong_fast"));
    }

    #[test]
    fn extrapolation_limits_are_inclusive() {
        eprintln!("case: -40 C and 125 C are inside the models, -40.1 C and 125.1 C are not");
        let corner = |temp: f64| Corner { name: "c".into(), process: Process::Tt, temp, vccd: 1.8, vddio: 3.3, column: Column::Typ };
        assert!(!corner(-40.0).extrapolated());
        assert!(!corner(125.0).extrapolated());
        assert!(corner(-40.1).extrapolated());
        assert!(corner(125.1).extrapolated());
        assert!(corner(-55.0).extrapolation_note().unwrap().contains("-55"));
    }

    #[test]
    fn class_must_match_model_type_and_output_enable() {
        eprintln!("case: a push-pull Input model, an open-drain I/O model and a push-pull with its driver off are refused");
        let text = GOOD.replacen("model_type = \"I/O\"", "model_type = \"Input\"", 1);
        assert!(message(load(&text)).contains("Model_type I/O"));
        let text = GOOD.replacen("class = \"push-pull\"", "class = \"open-drain\"", 1);
        assert!(message(load(&text)).contains("I/O_open_drain"));
        let text = GOOD.replacen("oe_n = 0", "oe_n = 1", 1);
        assert!(message(load(&text)).contains("oe_n = 0"));
    }

    #[test]
    fn edge_window_of_a_configuration() {
        eprintln!("case: a configuration's own edge window replaces [simulation]'s, and zero steps are refused");
        let case = load(GOOD).unwrap();
        assert_eq!(case.configuration("strong_fast").unwrap().edge_steps(&case.simulation), (1e-9, 300));
        let text = GOOD.replacen("class = \"push-pull\"", "class = \"push-pull\"\nedge_max_step = 2e-9\nedge_window_steps = 200", 1);
        let case = load(&text).unwrap();
        assert_eq!(case.configuration("strong_fast").unwrap().edge_steps(&case.simulation), (2e-9, 200));
        let text = GOOD.replacen("class = \"push-pull\"", "class = \"push-pull\"\nedge_window_steps = 0", 1);
        assert!(message(load(&text)).contains("edge_window_steps"));
        let text = GOOD.replacen("class = \"push-pull\"", "class = \"push-pull\"\nedge_max_step = -1e-9", 1);
        assert!(message(load(&text)).contains("edge_max_step"));
    }

    #[test]
    fn missing_kit_is_named() {
        eprintln!("case: a kit that is not on this machine");
        let text = GOOD.replace("kit = \"sky130A\"", "kit = \"nokit\"");
        let case = load(&text).unwrap();
        let error = format!("{:#}", case.netlist_path().unwrap_err());
        assert!(error.contains("nokit"), "{}", error);
    }
}
