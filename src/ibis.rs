// IBIS writer

use std::fs;
use std::io::Write as _;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};

use anyhow::{bail, ensure, Context, Result};
use toml::{Table, Value};

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Tmm {
    pub typ: f64,
    pub min: f64,
    pub max: f64,
}

impl Tmm {
    fn columns(&self) -> [f64; 3] {
        [self.typ, self.min, self.max]
    }

    /// Typ, min or max by index 0, 1 or 2.
    pub fn column(&self, index: usize) -> f64 {
        self.columns()[index]
    }
}

#[derive(Clone, Debug)]
pub struct IvTable {
    pub v: Vec<f64>,
    pub typ: Vec<f64>,
    pub min: Vec<f64>,
    pub max: Vec<f64>,
}

impl IvTable {
    /// One column: 0 for typ, 1 for min, 2 for max.
    pub fn column(&self, index: usize) -> &[f64] {
        match index {
            0 => &self.typ,
            1 => &self.min,
            _ => &self.max,
        }
    }
}

/// VDDIO terminal current on a waveform's time points, positive into the buffer.
#[derive(Clone, Debug)]
pub struct Current {
    pub typ: Vec<f64>,
    pub min: Vec<f64>,
    pub max: Vec<f64>,
}

#[derive(Clone, Debug)]
pub struct Waveform {
    pub r_fixture: f64,
    pub v_fixture: Tmm,
    pub t: Vec<f64>,
    pub typ: Vec<f64>,
    pub min: Vec<f64>,
    pub max: Vec<f64>,
    /// Written as the [Composite Current] that follows the waveform.
    pub composite: Option<Current>,
}

/// Charge that the pad draws from VDDIO and from ground against pad voltage, per corner, in coulombs.
#[derive(Clone, Debug)]
pub struct PadCharge {
    pub vddio: IvTable,
    pub ground: IvTable,
}

/// Capacitance of each return of the pad charge that sits behind a resistance, per corner. The
/// pad charge tables hold it too, so the direct part is the table less this linear part.
#[derive(Clone, Debug)]
pub struct PadBranch {
    /// Branch capacitance to VDDIO, in farads.
    pub vddio_capacitance: Tmm,
    /// Series resistance of that branch, in ohms.
    pub vddio_resistance: Tmm,
    pub ground_capacitance: Tmm,
    pub ground_resistance: Tmm,
}

impl PadBranch {
    /// Rows of the written table: name and value.
    pub fn rows(&self) -> [(&'static str, Tmm); 4] {
        [
            ("c_vddio", self.vddio_capacitance),
            ("r_vddio", self.vddio_resistance),
            ("c_gnd", self.ground_capacitance),
            ("r_gnd", self.ground_resistance),
        ]
    }
}

#[derive(Clone, Debug)]
pub struct Ramp {
    pub dv_rise: Tmm,
    pub dt_rise: Tmm,
    pub dv_fall: Tmm,
    pub dt_fall: Tmm,
    pub r_load: f64,
}

#[derive(Clone, Debug)]
pub struct Model {
    pub name: String,
    /// "I/O", "I/O_open_drain" or "Input"
    pub model_type: String,
    /// "Non-Inverting" or "Inverting"
    pub polarity: String,
    /// "Active-Low" or "Active-High", for the I/O kinds only
    pub enable: Option<String>,
    pub vinl: Option<f64>,
    pub vinh: Option<f64>,
    /// Per corner as measured (typ = tt, min = ss, max = ff). The file gets
    /// the numerically lowest value in min and the highest in max, and the
    /// C_comp_* parts take the same corners as C_comp.
    pub c_comp: Tmm,
    pub c_comp_power_clamp: Option<Tmm>,
    pub c_comp_gnd_clamp: Option<Tmm>,
    /// Written typ, min, max as given, so min holds the slow corner's temperature.
    pub temperature: Tmm,
    pub voltage: Tmm,
    pub pulldown: Option<IvTable>,
    pub pullup: Option<IvTable>,
    pub gnd_clamp: Option<IvTable>,
    pub power_clamp: Option<IvTable>,
    /// Written as comment lines after the clamps, for the playback subcircuit.
    pub rail_current: Option<IvTable>,
    /// Written as comment lines after the rail current, for the playback subcircuit.
    pub pad_charge: Option<PadCharge>,
    /// Written as comment lines after the pad charge, for the playback subcircuit.
    pub pad_branch: Option<PadBranch>,
    pub ramp: Option<Ramp>,
    pub rising: Vec<Waveform>,
    pub falling: Vec<Waveform>,
}

#[derive(Clone, Debug)]
pub struct Package {
    pub r: Tmm,
    pub l: Tmm,
    pub c: Tmm,
}

#[derive(Clone, Debug)]
pub struct Pin {
    pub name: String,
    pub signal: String,
    /// "POWER", "GND" or the model name
    pub model: String,
}

#[derive(Clone, Debug)]
pub struct File {
    pub file_name: String,
    pub file_rev: String,
    pub source: String,
    pub notes: Vec<String>,
    pub component: String,
    pub manufacturer: String,
    pub package: Package,
    pub pins: Vec<Pin>,
    pub model: Model,
}

// [Composite Current] came with IBIS 6.0
const IBIS_VERSION: &str = "6.0";
const MAX_ROWS: usize = 100;
const MAX_WAVEFORMS: usize = 100;
const C_COMP_SPLIT_LIMIT: f64 = 0.005;
const MAX_LINE_LENGTH: usize = 120;
const WRAP_WIDTH: usize = 78;
const MAX_BASENAME_LENGTH: usize = 40;
const MAX_MODEL_NAME_LENGTH: usize = 40;
const MAX_SIGNAL_NAME_LENGTH: usize = 40;
const MAX_PIN_NAME_LENGTH: usize = 5;
pub const COLUMN_NAMES: [&str; 3] = ["typ", "min", "max"];
const RAIL_CURRENT_MARKER: &str = "| [Rail Current]";
const PAD_CHARGE_VDDIO_MARKER: &str = "| [Pad Charge VDDIO]";
const PAD_CHARGE_GND_MARKER: &str = "| [Pad Charge GND]";
const PAD_BRANCH_MARKER: &str = "| [Pad Branch]";

static TEMPORARY_COUNTER: AtomicUsize = AtomicUsize::new(0);

pub fn format_si(value: f64) -> String {
    // Render refuses non-finite numbers first, so this text never reaches a file.
    if !value.is_finite() {
        return format!("{value}");
    }
    if value == 0.0 {
        return "0.000".to_string();
    }

    let sign = if value < 0.0 { "-" } else { "" };
    let (digits, exponent) = four_digits(value.abs());
    let group = exponent.div_euclid(3) * 3;
    match suffix(group) {
        Some(suffix) => {
            let whole = (exponent - group + 1) as usize;
            format!("{sign}{}.{}{suffix}", &digits[..whole], &digits[whole..])
        }
        None => format!("{sign}{}.{}e{exponent}", &digits[..1], &digits[1..]),
    }
}

// Round the shortest decimal form half away from zero, so 1.2345 prints as
// 1.235 the way a reader of the values file would round it by hand.
fn four_digits(magnitude: f64) -> (String, i32) {
    let text = format!("{magnitude:e}");
    let (mantissa, exponent) = text
        .split_once('e')
        .expect("the {:e} form of a finite f64 always has an exponent");
    let mut exponent: i32 = exponent
        .parse()
        .expect("the {:e} form of a finite f64 has an integer exponent");
    let mut digits: Vec<u8> = mantissa
        .bytes()
        .filter(u8::is_ascii_digit)
        .map(|byte| byte - b'0')
        .collect();

    let round_up = digits.len() > 4 && digits[4] >= 5;
    digits.resize(4, 0);
    if round_up {
        let mut position = 4;
        loop {
            if position == 0 {
                digits.insert(0, 1);
                digits.truncate(4);
                exponent += 1;
                break;
            }
            position -= 1;
            if digits[position] == 9 {
                digits[position] = 0;
            } else {
                digits[position] += 1;
                break;
            }
        }
    }

    let text = digits
        .iter()
        .map(|digit| char::from(b'0' + digit))
        .collect();
    (text, exponent)
}

fn suffix(group: i32) -> Option<&'static str> {
    match group {
        12 => Some("T"),
        9 => Some("G"),
        6 => Some("M"),
        3 => Some("k"),
        0 => Some(""),
        -3 => Some("m"),
        -6 => Some("u"),
        -9 => Some("n"),
        -12 => Some("p"),
        -15 => Some("f"),
        _ => None,
    }
}

fn lowest_highest(value: Tmm) -> Tmm {
    let columns = value.columns();
    Tmm {
        typ: value.typ,
        min: columns.iter().copied().fold(f64::INFINITY, f64::min),
        max: columns.iter().copied().fold(f64::NEG_INFINITY, f64::max),
    }
}

// C_comp family as written
struct Capacitance {
    c_comp: Tmm,
    power_clamp: Option<Tmm>,
    gnd_clamp: Option<Tmm>,
}

/// The parts take the corners of the lowest and highest C_comp, so that every written column still sums.
fn written_capacitance(model: &Model) -> Capacitance {
    let columns = model.c_comp.columns();
    let lowest = (0..3).fold(0, |best, index| if columns[index] < columns[best] { index } else { best });
    let highest = (0..3).fold(0, |best, index| if columns[index] > columns[best] { index } else { best });
    let follow = |part: Tmm| {
        let values = part.columns();
        Tmm { typ: part.typ, min: values[lowest], max: values[highest] }
    };
    Capacitance {
        c_comp: lowest_highest(model.c_comp),
        power_clamp: model.c_comp_power_clamp.map(follow),
        gnd_clamp: model.c_comp_gnd_clamp.map(follow),
    }
}

// Checks

fn check_finite(context: &str, value: f64) -> Result<()> {
    ensure!(
        value.is_finite(),
        "{context}: value {value} is not a finite number"
    );
    Ok(())
}

fn check_tmm(context: &str, value: Tmm) -> Result<()> {
    for (name, column) in COLUMN_NAMES.iter().zip(value.columns()) {
        check_finite(&format!("{context} {name}"), column)?;
    }
    Ok(())
}

fn check_positive(context: &str, value: Tmm) -> Result<()> {
    check_tmm(context, value)?;
    for (name, column) in COLUMN_NAMES.iter().zip(value.columns()) {
        ensure!(
            column > 0.0,
            "{context} {name}: value {column} is not positive"
        );
    }
    Ok(())
}

fn check_word(what: &str, text: &str, max_length: usize) -> Result<()> {
    ensure!(!text.is_empty(), "{what} is empty");
    ensure!(
        text.bytes()
            .all(|byte| byte.is_ascii_graphic() && byte != b'|'),
        "{what} {text:?} must be printable ASCII without spaces or '|'"
    );
    ensure!(
        !text.starts_with('['),
        "{what} {text:?} must not start with '['"
    );
    ensure!(
        text.len() <= max_length,
        "{what} {text:?} has {} characters, more than {max_length}",
        text.len()
    );
    Ok(())
}

fn check_text(what: &str, text: &str) -> Result<()> {
    ensure!(
        text.bytes()
            .all(|byte| (b' '..=b'~').contains(&byte) && byte != b'|'),
        "{what} {text:?} must be printable ASCII without tabs or '|' (IBIS reads '|' as a comment)"
    );
    ensure!(
        !text.trim_start().starts_with('['),
        "{what} line {text:?} starts with '[', which IBIS reads as a keyword"
    );
    Ok(())
}

fn check_line(what: &str, text: &str) -> Result<()> {
    ensure!(!text.trim().is_empty(), "{what} is empty");
    check_text(what, text)
}

fn check_file_name(name: &str) -> Result<()> {
    let Some(basename) = name.strip_suffix(".ibs") else {
        bail!("[File Name] {name:?} must end in .ibs");
    };
    ensure!(
        !basename.is_empty(),
        "[File Name] {name:?} has an empty basename"
    );
    ensure!(
        basename.len() <= MAX_BASENAME_LENGTH,
        "[File Name] {name:?} has a basename of {} characters, more than {MAX_BASENAME_LENGTH}",
        basename.len()
    );
    let allowed = |character: char| {
        character.is_ascii_lowercase()
            || character.is_ascii_digit()
            || "_^$~!#%&-{})(@'`".contains(character)
    };
    ensure!(
        basename.chars().all(allowed),
        "[File Name] {name:?} must use lower case letters, digits and _^$~!#%&-{{}})(@'` only"
    );
    Ok(())
}

fn check_table(context: &str, axis_name: &str, axis: &[f64], columns: [&[f64]; 3]) -> Result<()> {
    let rows = axis.len();
    ensure!(
        rows <= MAX_ROWS,
        "{context}: {rows} rows, more than the {MAX_ROWS} a table may hold"
    );
    ensure!(
        rows >= 2,
        "{context}: {rows} row(s), fewer than the 2 a table needs"
    );
    for (name, column) in COLUMN_NAMES.iter().zip(columns) {
        ensure!(
            column.len() == rows,
            "{context}: column {name} has {} rows but the {axis_name} column has {rows}",
            column.len()
        );
    }

    for (row, value) in axis.iter().enumerate() {
        check_finite(&format!("{context} row {} {axis_name}", row + 1), *value)?;
    }
    for (name, column) in COLUMN_NAMES.iter().zip(columns) {
        for (row, value) in column.iter().enumerate() {
            check_finite(&format!("{context} row {} {name}", row + 1), *value)?;
        }
    }

    for (row, pair) in axis.windows(2).enumerate() {
        ensure!(
            pair[1] > pair[0],
            "{context} row {}: {axis_name} {} is not above the previous {}",
            row + 2,
            pair[1],
            pair[0]
        );

        // Rows must stay apart once printed with four digits
        ensure!(
            format_si(pair[1]) != format_si(pair[0]),
            "{context} row {}: {axis_name} {} prints as {}, the same as the previous row's {}",
            row + 2,
            pair[1],
            format_si(pair[1]),
            pair[0]
        );
    }
    Ok(())
}

fn check_iv(model: &str, keyword: &str, table: &IvTable) -> Result<()> {
    let context = format!("model {model:?} {keyword}");
    check_table(
        &context,
        "voltage",
        &table.v,
        [&table.typ, &table.min, &table.max],
    )
}

fn check_waveform(model: &str, keyword: &str, index: usize, waveform: &Waveform) -> Result<()> {
    let context = format!("model {model:?} {keyword} #{}", index + 1);
    check_finite(&format!("{context} R_fixture"), waveform.r_fixture)?;
    ensure!(
        waveform.r_fixture > 0.0,
        "{context}: R_fixture {} is not positive",
        waveform.r_fixture
    );
    check_tmm(&format!("{context} V_fixture"), waveform.v_fixture)?;
    check_table(
        &context,
        "time",
        &waveform.t,
        [&waveform.typ, &waveform.min, &waveform.max],
    )?;
    if let Some(current) = &waveform.composite {
        check_table(
            &format!("{context} [Composite Current]"),
            "time",
            &waveform.t,
            [&current.typ, &current.min, &current.max],
        )?;
    }
    Ok(())
}

fn check_split(context: &str, total: Tmm, power: Option<Tmm>, gnd: Option<Tmm>) -> Result<()> {
    let parts: Vec<Tmm> = power.into_iter().chain(gnd).collect();
    if parts.is_empty() {
        return Ok(());
    }
    for (index, name) in COLUMN_NAMES.iter().enumerate() {
        let expected = total.columns()[index];
        let sum: f64 = parts.iter().map(|part| part.columns()[index]).sum();
        let error = (sum - expected).abs() / expected;
        ensure!(
            error <= C_COMP_SPLIT_LIMIT,
            "{context}: C_comp_power_clamp + C_comp_gnd_clamp = {} differs from C_comp {} \
             by {:.2}% in the {name} column (limit {}%)",
            format_si(sum),
            format_si(expected),
            error * 100.0,
            C_COMP_SPLIT_LIMIT * 100.0
        );
    }
    Ok(())
}

fn check_model(model: &Model) -> Result<()> {
    let name = &model.name;
    check_word("[Model] name", name, MAX_MODEL_NAME_LENGTH)?;
    ensure!(
        !["POWER", "GND", "NC", "NA"].contains(&name.to_ascii_uppercase().as_str()),
        "[Model] name {name:?} is an IBIS reserved word"
    );

    // Check Model_type, Polarity and Enable
    let kind = model.model_type.as_str();
    let io = kind == "I/O";
    let open_drain = kind == "I/O_open_drain";
    let input = kind == "Input";
    ensure!(
        io || open_drain || input,
        "model {name:?} Model_type {kind:?} is not one of I/O, I/O_open_drain, Input"
    );
    ensure!(
        ["Non-Inverting", "Inverting"].contains(&model.polarity.as_str()),
        "model {name:?} Polarity {:?} is not Non-Inverting or Inverting",
        model.polarity
    );
    if let Some(enable) = &model.enable {
        ensure!(
            ["Active-Low", "Active-High"].contains(&enable.as_str()),
            "model {name:?} Enable {enable:?} is not Active-Low or Active-High"
        );
        ensure!(
            !input,
            "model {name:?} Enable {enable:?} is given for an Input model"
        );
    }

    // Check Vinl and Vinh
    match (model.vinl, model.vinh) {
        (Some(vinl), Some(vinh)) => {
            check_finite(&format!("model {name:?} Vinl"), vinl)?;
            check_finite(&format!("model {name:?} Vinh"), vinh)?;
            ensure!(
                vinl < vinh,
                "model {name:?}: Vinl {} is not below Vinh {}",
                format_si(vinl),
                format_si(vinh)
            );
        }
        (vinl, vinh) => bail!(
            "model {name:?} Model_type {kind:?} needs both Vinl and Vinh (Vinl {vinl:?}, Vinh {vinh:?})"
        ),
    }

    // Check C_comp and its split
    let context = format!("model {name:?}");
    check_positive(&format!("{context} C_comp"), model.c_comp)?;
    for (label, part) in [
        ("C_comp_power_clamp", model.c_comp_power_clamp),
        ("C_comp_gnd_clamp", model.c_comp_gnd_clamp),
    ] {
        if let Some(part) = part {
            check_tmm(&format!("{context} {label}"), part)?;
            for (column, value) in COLUMN_NAMES.iter().zip(part.columns()) {
                ensure!(
                    value >= 0.0,
                    "{context} {label} {column}: value {value} is negative"
                );
            }
        }
    }
    check_split(
        &format!("{context} as measured"),
        model.c_comp,
        model.c_comp_power_clamp,
        model.c_comp_gnd_clamp,
    )?;
    let written = written_capacitance(model);
    check_split(
        &format!("{context} as written"),
        written.c_comp,
        written.power_clamp,
        written.gnd_clamp,
    )?;

    // Check the ranges
    check_tmm(&format!("{context} [Temperature Range]"), model.temperature)?;
    check_positive(&format!("{context} [Voltage Range]"), model.voltage)?;

    // Check the tables the model type allows
    if io || open_drain {
        ensure!(
            model.pulldown.is_some(),
            "model {name:?} Model_type {kind:?} has no [Pulldown]"
        );
        ensure!(
            model.ramp.is_some(),
            "model {name:?} Model_type {kind:?} has no [Ramp]"
        );
    }
    if open_drain {
        ensure!(
            model.pullup.is_none(),
            "model {name:?} Model_type {kind:?} must not have a [Pullup]"
        );
    }
    if input {
        ensure!(
            model.pulldown.is_none(),
            "model {name:?} Model_type {kind:?} must not have a [Pulldown]"
        );
        ensure!(
            model.pullup.is_none(),
            "model {name:?} Model_type {kind:?} must not have a [Pullup]"
        );
        ensure!(
            model.ramp.is_none(),
            "model {name:?} Model_type {kind:?} must not have a [Ramp]"
        );
        ensure!(
            model.rising.is_empty() && model.falling.is_empty(),
            "model {name:?} Model_type {kind:?} must not have waveforms ({} rising, {} falling)",
            model.rising.len(),
            model.falling.len()
        );
    }

    // Check the I-V tables
    for (keyword, table) in iv_tables(model) {
        check_iv(name, keyword, table)?;
    }
    if let Some(table) = &model.rail_current {
        check_iv(name, "rail current", table)?;
    }
    if let Some(charge) = &model.pad_charge {
        check_iv(name, "pad charge to VDDIO", &charge.vddio)?;
        check_iv(name, "pad charge to ground", &charge.ground)?;
    }
    if let Some(branch) = &model.pad_branch {
        let Some(charge) = &model.pad_charge else {
            bail!("model {name:?} has a pad branch but no pad charge");
        };
        for (row, value) in branch.rows() {
            for (column, value) in COLUMN_NAMES.iter().zip(columns_of(value)) {
                ensure!(value.is_finite() && value > 0.0, "model {name:?} pad branch {row} {column}: {value} is not positive");
            }
        }
        check_direct_capacitance(name, charge, branch)?;
    }

    // Check the ramp
    if let Some(ramp) = &model.ramp {
        let context = format!("model {name:?} [Ramp]");
        for (label, value) in [
            ("dV/dt_r dV", ramp.dv_rise),
            ("dV/dt_r dt", ramp.dt_rise),
            ("dV/dt_f dV", ramp.dv_fall),
            ("dV/dt_f dt", ramp.dt_fall),
        ] {
            check_positive(&format!("{context} {label}"), value)?;
        }
        check_finite(&format!("{context} R_load"), ramp.r_load)?;
        ensure!(
            ramp.r_load > 0.0,
            "{context}: R_load {} is not positive",
            ramp.r_load
        );
    }

    // Check the waveforms
    for (keyword, waveforms) in [
        ("[Rising Waveform]", &model.rising),
        ("[Falling Waveform]", &model.falling),
    ] {
        ensure!(
            waveforms.len() <= MAX_WAVEFORMS,
            "model {name:?} {keyword}: {} tables, more than the {MAX_WAVEFORMS} a model may hold",
            waveforms.len()
        );
        for (index, waveform) in waveforms.iter().enumerate() {
            check_waveform(name, keyword, index, waveform)?;
        }
    }
    Ok(())
}

fn check_file(file: &File) -> Result<()> {
    check_file_name(&file.file_name)?;
    check_line("[File Rev]", &file.file_rev)?;
    ensure!(!file.source.trim().is_empty(), "[Source] is empty");
    for line in file.source.lines() {
        check_text("[Source]", line)?;
    }
    for note in &file.notes {
        for line in note.lines() {
            check_text("[Notes]", line)?;
        }
    }
    check_line("[Component]", &file.component)?;
    check_line("[Manufacturer]", &file.manufacturer)?;

    // Check the package
    for (label, value) in [
        ("R_pkg", file.package.r),
        ("L_pkg", file.package.l),
        ("C_pkg", file.package.c),
    ] {
        check_tmm(&format!("[Package] {label}"), value)?;
        for (column, number) in COLUMN_NAMES.iter().zip(value.columns()) {
            ensure!(
                number >= 0.0,
                "[Package] {label} {column}: value {number} is negative"
            );
        }
    }

    // Check the pins
    ensure!(!file.pins.is_empty(), "[Pin] lists no pins");
    let mut names: Vec<&str> = Vec::new();
    for pin in &file.pins {
        check_word("[Pin] name", &pin.name, MAX_PIN_NAME_LENGTH)?;
        check_word(
            &format!("[Pin] {} signal_name", pin.name),
            &pin.signal,
            MAX_SIGNAL_NAME_LENGTH,
        )?;
        ensure!(
            ["POWER", "GND"].contains(&pin.model.as_str()) || pin.model == file.model.name,
            "[Pin] {} model_name {:?} is neither POWER, GND nor the model {:?}",
            pin.name,
            pin.model,
            file.model.name
        );
        ensure!(
            !names.contains(&pin.name.as_str()),
            "[Pin] {} is listed twice",
            pin.name
        );
        names.push(&pin.name);
    }
    ensure!(
        file.pins.iter().any(|pin| pin.model == file.model.name),
        "[Pin] lists no pin with the model {:?}",
        file.model.name
    );

    check_model(&file.model)
}

fn iv_tables(model: &Model) -> Vec<(&'static str, &IvTable)> {
    [
        ("[Pulldown]", &model.pulldown),
        ("[Pullup]", &model.pullup),
        ("[GND Clamp]", &model.gnd_clamp),
        ("[POWER Clamp]", &model.power_clamp),
    ]
    .into_iter()
    .filter_map(|(keyword, table)| table.as_ref().map(|table| (keyword, table)))
    .collect()
}

// Rendering

fn wrap(text: &str) -> Vec<String> {
    if text.is_empty() {
        return vec![String::new()];
    }
    let mut lines = Vec::new();
    for paragraph in text.lines() {
        // Keep a word that starts with '[' on the line of the word before it,
        // so no wrapped line can begin like a keyword.
        let mut units: Vec<String> = Vec::new();
        for word in paragraph.split_whitespace() {
            match units.last_mut() {
                Some(last) if word.starts_with('[') => {
                    last.push(' ');
                    last.push_str(word);
                }
                _ => units.push(word.to_string()),
            }
        }

        let mut line = String::new();
        for unit in units {
            if !line.is_empty() && line.len() + 1 + unit.len() > WRAP_WIDTH {
                lines.push(std::mem::take(&mut line));
            }
            if !line.is_empty() {
                line.push(' ');
            }
            line.push_str(&unit);
        }
        lines.push(line);
    }
    lines
}

fn quad(label: &str, value: Tmm) -> String {
    format!(
        "{label:<20}{:>11} {:>11} {:>11}",
        format_si(value.typ),
        format_si(value.min),
        format_si(value.max)
    )
}

fn column_header(first: &str, quantity: &str) -> String {
    format!(
        "|{first:>9} {:>11} {:>11} {:>11}",
        format!("{quantity}(typ)"),
        format!("{quantity}(min)"),
        format!("{quantity}(max)")
    )
}

fn table_row(prefix: &str, axis: f64, typ: f64, min: f64, max: f64) -> String {
    format!(
        "{prefix}{:>9} {:>11} {:>11} {:>11}",
        format_si(axis),
        format_si(typ),
        format_si(min),
        format_si(max)
    )
}

fn push_iv(lines: &mut Vec<String>, keyword: &str, table: &IvTable) {
    lines.push(keyword.to_string());
    lines.push(column_header("voltage", "I"));
    for row in 0..table.v.len() {
        lines.push(table_row(
            " ",
            table.v[row],
            table.typ[row],
            table.min[row],
            table.max[row],
        ));
    }
    lines.push("|".to_string());
}

fn push_rail_current(lines: &mut Vec<String>, table: &IvTable) {
    lines.push("| IBIS has no keyword for the rail current, so its table is kept as".to_string());
    lines.push("| comment lines. The playback subcircuit reads it.".to_string());
    lines.push("|".to_string());
    push_comment_table(lines, RAIL_CURRENT_MARKER, "I", table);
}

fn push_pad_charge(lines: &mut Vec<String>, charge: &PadCharge) {
    lines.push("| IBIS has no keyword for the charge that the pad draws from VDDIO and".to_string());
    lines.push("| from ground, so each corner's charge is kept as comment lines. The".to_string());
    lines.push("| playback subcircuit reads them.".to_string());
    lines.push("|".to_string());
    push_comment_table(lines, PAD_CHARGE_VDDIO_MARKER, "Q", &charge.vddio);
    push_comment_table(lines, PAD_CHARGE_GND_MARKER, "Q", &charge.ground);
}

/// The pad charge less its branches must keep a positive capacitance between every pair of rows.
pub fn check_direct_capacitance(name: &str, charge: &PadCharge, branch: &PadBranch) -> Result<()> {
    for (index, column) in COLUMN_NAMES.iter().enumerate() {
        let (vddio, ground) = (charge.vddio.column(index), charge.ground.column(index));
        let total: Vec<f64> = vddio.iter().zip(ground).map(|(a, b)| a + b).collect();
        let branches = columns_of(branch.vddio_capacitance)[index] + columns_of(branch.ground_capacitance)[index];
        let v = &charge.vddio.v;
        ensure!(charge.ground.v == *v, "model {name:?}: the two pad charge tables have different voltage rows");
        for row in 1..v.len() {
            let capacitance = (total[row] - total[row - 1]) / (v[row] - v[row - 1]);
            ensure!(
                capacitance > branches,
                "model {name:?} pad branch {column}: the branches hold {branches:.4e} F, but the pad charge gives only {capacitance:.4e} F between {} V and {} V",
                v[row - 1],
                v[row]
            );
        }
    }
    Ok(())
}

fn push_pad_branch(lines: &mut Vec<String>, branch: &PadBranch) {
    lines.push("| Above a few hundred megahertz the pad's capacitance is lossy. Of the".to_string());
    lines.push("| pad charge drawn from VDDIO and from ground, the capacitance below".to_string());
    lines.push("| (farads) sits behind the resistance below (ohms). The columns are the".to_string());
    lines.push("| tt, ss and ff corners. The playback subcircuit reads the table.".to_string());
    lines.push("|".to_string());
    lines.push(PAD_BRANCH_MARKER.to_string());
    lines.push(format!("|{:>11} {:>11} {:>11} {:>11}", "quantity", "typ", "min", "max"));
    for (label, value) in branch.rows() {
        lines.push(format!(
            "|{label:>11} {:>11} {:>11} {:>11}",
            format_si(value.typ),
            format_si(value.min),
            format_si(value.max)
        ));
    }
    lines.push("|".to_string());
}

fn columns_of(value: Tmm) -> [f64; 3] {
    [value.typ, value.min, value.max]
}

fn push_comment_table(lines: &mut Vec<String>, marker: &str, quantity: &str, table: &IvTable) {
    lines.push(marker.to_string());
    lines.push(column_header("voltage", quantity));
    for row in 0..table.v.len() {
        lines.push(table_row(
            "|",
            table.v[row],
            table.typ[row],
            table.min[row],
            table.max[row],
        ));
    }
    lines.push("|".to_string());
}

fn ramp_pair(dv: f64, dt: f64) -> String {
    format!("{}/{}", format_si(dv), format_si(dt))
}

fn push_ramp(lines: &mut Vec<String>, ramp: &Ramp) {
    lines.push("[Ramp]".to_string());
    lines.push(format!(
        "| variable {:>19} {:>19} {:>19}",
        "typ", "min", "max"
    ));
    for (label, dv, dt) in [
        ("dV/dt_r", ramp.dv_rise, ramp.dt_rise),
        ("dV/dt_f", ramp.dv_fall, ramp.dt_fall),
    ] {
        lines.push(format!(
            "{label:<10}{:>19} {:>19} {:>19}",
            ramp_pair(dv.typ, dt.typ),
            ramp_pair(dv.min, dt.min),
            ramp_pair(dv.max, dt.max)
        ));
    }
    lines.push(format!("R_load = {}", format_si(ramp.r_load)));
    lines.push("|".to_string());
}

fn push_waveform(lines: &mut Vec<String>, keyword: &str, waveform: &Waveform) {
    lines.push(keyword.to_string());
    lines.push(format!("R_fixture = {}", format_si(waveform.r_fixture)));
    lines.push(format!("V_fixture = {}", format_si(waveform.v_fixture.typ)));
    lines.push(format!(
        "V_fixture_min = {}",
        format_si(waveform.v_fixture.min)
    ));
    lines.push(format!(
        "V_fixture_max = {}",
        format_si(waveform.v_fixture.max)
    ));
    lines.push(column_header("time", "V"));
    for row in 0..waveform.t.len() {
        lines.push(table_row(
            " ",
            waveform.t[row],
            waveform.typ[row],
            waveform.min[row],
            waveform.max[row],
        ));
    }
    lines.push("|".to_string());
    if let Some(current) = &waveform.composite {
        lines.push("[Composite Current]".to_string());
        lines.push(column_header("time", "I"));
        for row in 0..waveform.t.len() {
            lines.push(table_row(" ", waveform.t[row], current.typ[row], current.min[row], current.max[row]));
        }
        lines.push("|".to_string());
    }
}

pub fn render(file: &File) -> Result<String> {
    check_file(file)?;
    let model = &file.model;
    let mut lines: Vec<String> = Vec::new();

    // Write the header
    lines.push(format!("[IBIS Ver] {IBIS_VERSION}"));
    lines.push(format!("[File Name] {}", file.file_name));
    lines.push(format!("[File Rev] {}", file.file_rev));
    lines.push("[Source]".to_string());
    lines.extend(wrap(&file.source));
    if !file.notes.is_empty() {
        lines.push("[Notes]".to_string());
        for note in &file.notes {
            lines.extend(wrap(note));
        }
    }
    lines.push("|".to_string());

    // Write the component
    lines.push(format!("[Component] {}", file.component));
    lines.push(format!("[Manufacturer] {}", file.manufacturer));
    lines.push("[Package]".to_string());
    lines.push(format!(
        "| variable {:>21} {:>11} {:>11}",
        "typ", "min", "max"
    ));
    lines.push(quad("R_pkg", file.package.r));
    lines.push(quad("L_pkg", file.package.l));
    lines.push(quad("C_pkg", file.package.c));
    lines.push("|".to_string());
    lines.push("[Pin]  signal_name      model_name           R_pin  L_pin  C_pin".to_string());
    for pin in &file.pins {
        lines.push(format!(
            "{:<6} {:<16} {:<20} NA     NA     NA",
            pin.name, pin.signal, pin.model
        ));
    }
    lines.push("|".to_string());

    // Write the model and its subparameters
    lines.push(format!("[Model] {}", model.name));
    lines.push(format!("Model_type {}", model.model_type));
    lines.push(format!("Polarity {}", model.polarity));
    if let Some(enable) = &model.enable {
        lines.push(format!("Enable {enable}"));
    }
    if let (Some(vinl), Some(vinh)) = (model.vinl, model.vinh) {
        lines.push(format!("Vinl = {}", format_si(vinl)));
        lines.push(format!("Vinh = {}", format_si(vinh)));
    }
    let capacitance = written_capacitance(model);
    lines.push(format!(
        "| variable {:>21} {:>11} {:>11}",
        "typ", "min", "max"
    ));
    lines.push(quad("C_comp", capacitance.c_comp));
    if let Some(value) = capacitance.power_clamp {
        lines.push(quad("C_comp_power_clamp", value));
    }
    if let Some(value) = capacitance.gnd_clamp {
        lines.push(quad("C_comp_gnd_clamp", value));
    }
    lines.push("|".to_string());
    lines.push(format!(
        "| variable {:>21} {:>11} {:>11}",
        "typ", "min", "max"
    ));
    lines.push(quad("[Temperature Range]", model.temperature));
    lines.push(quad("[Voltage Range]", model.voltage));
    lines.push("|".to_string());

    // Write the I-V tables
    for (keyword, table) in iv_tables(model) {
        push_iv(&mut lines, keyword, table);
    }
    if let Some(table) = &model.rail_current {
        push_rail_current(&mut lines, table);
    }
    if let Some(charge) = &model.pad_charge {
        push_pad_charge(&mut lines, charge);
    }
    if let Some(branch) = &model.pad_branch {
        push_pad_branch(&mut lines, branch);
    }

    // Write the transition data
    if let Some(ramp) = &model.ramp {
        push_ramp(&mut lines, ramp);
    }
    for waveform in &model.rising {
        push_waveform(&mut lines, "[Rising Waveform]", waveform);
    }
    for waveform in &model.falling {
        push_waveform(&mut lines, "[Falling Waveform]", waveform);
    }
    lines.push("[End]".to_string());

    // Check the line length limit
    let text = lines.join("\n") + "\n";
    for (number, line) in text.lines().enumerate() {
        ensure!(
            line.len() <= MAX_LINE_LENGTH,
            "{} line {}: {} characters, more than the {MAX_LINE_LENGTH} IBIS allows ({line:?})",
            file.file_name,
            number + 1,
            line.len()
        );
    }
    Ok(text)
}

// Files

pub(crate) fn write_atomically(path: &Path, text: &str) -> Result<()> {
    let name = path
        .file_name()
        .and_then(|name| name.to_str())
        .with_context(|| format!("{}: the path has no file name", path.display()))?;
    let folder = match path.parent() {
        Some(parent) if !parent.as_os_str().is_empty() => parent.to_path_buf(),
        _ => PathBuf::from("."),
    };
    let serial = TEMPORARY_COUNTER.fetch_add(1, Ordering::Relaxed);
    let temporary = folder.join(format!(".{name}.{}.{serial}.partial", std::process::id()));

    let result = (|| -> Result<()> {
        let mut handle = fs::File::create(&temporary)
            .with_context(|| format!("{}: cannot create", temporary.display()))?;
        handle
            .write_all(text.as_bytes())
            .with_context(|| format!("{}: cannot write", temporary.display()))?;
        handle
            .sync_all()
            .with_context(|| format!("{}: cannot flush to disk", temporary.display()))?;
        fs::rename(&temporary, path).with_context(|| {
            format!(
                "{}: cannot rename to {}",
                temporary.display(),
                path.display()
            )
        })
    })();

    // Remove the partial file after a failure
    if result.is_err() {
        let _ = fs::remove_file(&temporary);
    }
    result
}

pub fn write(path: &Path, file: &File) -> Result<()> {
    let name = path.file_name().and_then(|name| name.to_str());
    ensure!(
        name == Some(file.file_name.as_str()),
        "{}: [File Name] is {:?}, which does not match the file written",
        path.display(),
        file.file_name
    );
    let text = render(file)?;
    write_atomically(path, &text)
}

fn floats(values: &[f64]) -> Value {
    Value::Array(values.iter().map(|value| Value::Float(*value)).collect())
}

fn triple(value: Tmm) -> Value {
    floats(&value.columns())
}

fn text(value: &str) -> Value {
    Value::String(value.to_string())
}

fn iv_values(keyword: &str, table: &IvTable) -> Table {
    let mut entry = Table::new();
    entry.insert("keyword".into(), text(keyword));
    entry.insert("v".into(), floats(&table.v));
    entry.insert("typ".into(), floats(&table.typ));
    entry.insert("min".into(), floats(&table.min));
    entry.insert("max".into(), floats(&table.max));
    entry
}

fn waveform_values(waveform: &Waveform) -> Value {
    let mut entry = Table::new();
    entry.insert("r_fixture".into(), Value::Float(waveform.r_fixture));
    entry.insert("v_fixture".into(), triple(waveform.v_fixture));
    entry.insert("t".into(), floats(&waveform.t));
    entry.insert("typ".into(), floats(&waveform.typ));
    entry.insert("min".into(), floats(&waveform.min));
    entry.insert("max".into(), floats(&waveform.max));
    if let Some(current) = &waveform.composite {
        let mut composite = Table::new();
        composite.insert("typ".into(), floats(&current.typ));
        composite.insert("min".into(), floats(&current.min));
        composite.insert("max".into(), floats(&current.max));
        entry.insert("composite_current".into(), Value::Table(composite));
    }
    Value::Table(entry)
}

fn values(file: &File) -> Table {
    let model = &file.model;
    let mut root = Table::new();

    // Record the header and component
    let mut component = Table::new();
    component.insert("ibis_ver".into(), text(IBIS_VERSION));
    component.insert("file_name".into(), text(&file.file_name));
    component.insert("name".into(), text(&file.component));
    component.insert("manufacturer".into(), text(&file.manufacturer));
    root.insert("component".into(), Value::Table(component));

    let mut package = Table::new();
    package.insert("r".into(), triple(file.package.r));
    package.insert("l".into(), triple(file.package.l));
    package.insert("c".into(), triple(file.package.c));
    root.insert("package".into(), Value::Table(package));

    let pins = file
        .pins
        .iter()
        .map(|pin| {
            let mut entry = Table::new();
            entry.insert("name".into(), text(&pin.name));
            entry.insert("signal".into(), text(&pin.signal));
            entry.insert("model".into(), text(&pin.model));
            Value::Table(entry)
        })
        .collect();
    root.insert("pin".into(), Value::Array(pins));

    // Record the model subparameters as written
    let capacitance = written_capacitance(model);
    let mut section = Table::new();
    section.insert("name".into(), text(&model.name));
    section.insert("model_type".into(), text(&model.model_type));
    section.insert("polarity".into(), text(&model.polarity));
    if let Some(enable) = &model.enable {
        section.insert("enable".into(), text(enable));
    }
    if let (Some(vinl), Some(vinh)) = (model.vinl, model.vinh) {
        section.insert("vinl".into(), Value::Float(vinl));
        section.insert("vinh".into(), Value::Float(vinh));
    }
    section.insert("c_comp".into(), triple(capacitance.c_comp));
    if let Some(value) = capacitance.power_clamp {
        section.insert("c_comp_power_clamp".into(), triple(value));
    }
    if let Some(value) = capacitance.gnd_clamp {
        section.insert("c_comp_gnd_clamp".into(), triple(value));
    }
    section.insert("temperature".into(), triple(model.temperature));
    section.insert("voltage".into(), triple(model.voltage));
    root.insert("model".into(), Value::Table(section));

    // Record the tables
    let tables: Vec<Value> = iv_tables(model)
        .into_iter()
        .map(|(keyword, table)| Value::Table(iv_values(keyword, table)))
        .collect();
    root.insert("iv_table".into(), Value::Array(tables));
    if let Some(table) = &model.rail_current {
        root.insert(
            "rail_current".into(),
            Value::Table(iv_values("rail current", table)),
        );
    }
    if let Some(charge) = &model.pad_charge {
        root.insert("pad_charge_vddio".into(), Value::Table(iv_values("pad charge to VDDIO", &charge.vddio)));
        root.insert("pad_charge_ground".into(), Value::Table(iv_values("pad charge to ground", &charge.ground)));
    }
    if let Some(branch) = &model.pad_branch {
        let mut entry = Table::new();
        for (row, value) in branch.rows() {
            entry.insert(row.into(), triple(value));
        }
        root.insert("pad_branch".into(), Value::Table(entry));
    }
    if let Some(ramp) = &model.ramp {
        let mut entry = Table::new();
        entry.insert("dv_rise".into(), triple(ramp.dv_rise));
        entry.insert("dt_rise".into(), triple(ramp.dt_rise));
        entry.insert("dv_fall".into(), triple(ramp.dv_fall));
        entry.insert("dt_fall".into(), triple(ramp.dt_fall));
        entry.insert("r_load".into(), Value::Float(ramp.r_load));
        root.insert("ramp".into(), Value::Table(entry));
    }
    root.insert(
        "rising_waveform".into(),
        Value::Array(model.rising.iter().map(waveform_values).collect()),
    );
    root.insert(
        "falling_waveform".into(),
        Value::Array(model.falling.iter().map(waveform_values).collect()),
    );
    root
}

pub fn write_values(path: &Path, file: &File) -> Result<()> {
    check_file(file)?;
    let text = toml::to_string(&values(file))
        .with_context(|| format!("{}: cannot encode the values as TOML", path.display()))?;
    write_atomically(path, &text)
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;
    use std::process::Command;

    // Corner scales for typ, min (ss) and max (ff)
    const SCALE: [f64; 3] = [1.0, 0.8, 1.25];
    const SUPPLY: [f64; 3] = [1.8, 1.62, 1.98];

    #[test]
    fn iv_table_column_is_picked_by_index() {
        eprintln!("iv table: columns 0, 1 and 2 are typ, min and max");
        let table = IvTable { v: vec![0.0], typ: vec![1.0], min: vec![2.0], max: vec![3.0] };
        assert_eq!([table.column(0), table.column(1), table.column(2)], [&[1.0][..], &[2.0], &[3.0]]);
    }

    pub(crate) fn tmm(typ: f64, min: f64, max: f64) -> Tmm {
        Tmm { typ, min, max }
    }

    pub(crate) fn sweep(count: usize, start: f64, stop: f64) -> Vec<f64> {
        let step = (stop - start) / (count - 1) as f64;
        (0..count)
            .map(|index| start + step * index as f64)
            .collect()
    }

    pub(crate) fn iv(axis: Vec<f64>, current: impl Fn(f64, usize) -> f64) -> IvTable {
        let column = |corner| axis.iter().map(|&v| current(v, corner)).collect();
        IvTable {
            typ: column(0),
            min: column(1),
            max: column(2),
            v: axis.clone(),
        }
    }

    fn waveform(rows: usize, rising: bool, v_fixture: Tmm) -> Waveform {
        let t = sweep(rows, 0.0, 4e-9);
        let column = |corner: usize| -> Vec<f64> {
            let tau = 0.4e-9 / SCALE[corner];
            let high = SUPPLY[corner] * (0.9 + 0.01 * corner as f64);
            t.iter()
                .map(|&time| {
                    let settled = 1.0 - (-time / tau).exp();
                    if rising {
                        high * settled
                    } else {
                        high * (1.0 - settled)
                    }
                })
                .collect()
        };
        let current = |corner: usize| -> Vec<f64> {
            let tau = 0.4e-9 / SCALE[corner];
            t.iter().map(|&time| 1e-3 * SCALE[corner] + 0.02 * (time / tau) * (-time / tau).exp()).collect()
        };
        Waveform {
            r_fixture: 50.0,
            v_fixture,
            typ: column(0),
            min: column(1),
            max: column(2),
            composite: Some(Current { typ: current(0), min: current(1), max: current(2) }),
            t,
        }
    }

    fn sample_model() -> Model {
        let axis = sweep(28, -1.8, 3.6);
        Model {
            name: "strong_fast".to_string(),
            model_type: "I/O".to_string(),
            polarity: "Non-Inverting".to_string(),
            enable: Some("Active-Low".to_string()),
            vinl: Some(0.62),
            vinh: Some(1.13),
            c_comp: tmm(1.50e-12, 1.62e-12, 1.41e-12),
            c_comp_power_clamp: Some(tmm(0.90e-12, 0.972e-12, 0.846e-12)),
            c_comp_gnd_clamp: Some(tmm(0.60e-12, 0.648e-12, 0.564e-12)),
            temperature: tmm(25.0, 85.0, -40.0),
            voltage: tmm(SUPPLY[0], SUPPLY[1], SUPPLY[2]),
            pulldown: Some(iv(axis.clone(), |v, c| {
                0.031 * SCALE[c] * (v / 0.45).tanh()
            })),
            pullup: Some(iv(axis.clone(), |v, c| {
                -0.027 * SCALE[c] * (v / 0.5).tanh()
            })),
            gnd_clamp: Some(iv(sweep(19, -1.8, 0.0), |v, c| {
                if v == 0.0 {
                    [2.5e-19, 1.5e-19, -3.7e-19][c]
                } else {
                    -1e-9 * SCALE[c] * ((-v) / 0.05).exp()
                }
            })),
            power_clamp: Some(iv(sweep(19, -1.8, 0.0), |v, c| {
                2e-9 * SCALE[c] * ((-v) / 0.06).exp()
            })),
            rail_current: Some(iv(axis, |v, c| {
                1.2e-3 * SCALE[c] + 1e-4 * v * (c as f64 + 1.0)
            })),
            pad_charge: Some(PadCharge {
                vddio: iv(sweep(13, 0.0, 3.6), |v, c| 0.4e-12 * SCALE[c] * v),
                ground: iv(sweep(13, 0.0, 3.6), |v, c| 0.2e-12 * SCALE[c] * v + 1e-14 * v * v),
            }),
            pad_branch: Some(sample_branch()),
            ramp: Some(Ramp {
                dv_rise: tmm(1.08, 0.972, 1.188),
                dt_rise: tmm(350e-12, 480e-12, 260e-12),
                dv_fall: tmm(1.08, 0.972, 1.188),
                dt_fall: tmm(330e-12, 455e-12, 245e-12),
                r_load: 50.0,
            }),
            rising: vec![
                waveform(50, true, tmm(0.0, 0.0, 0.0)),
                waveform(50, true, tmm(SUPPLY[0], SUPPLY[1], SUPPLY[2])),
            ],
            falling: vec![
                waveform(50, false, tmm(0.0, 0.0, 0.0)),
                waveform(50, false, tmm(SUPPLY[0], SUPPLY[1], SUPPLY[2])),
            ],
        }
    }

    pub(crate) fn sample_branch() -> PadBranch {
        PadBranch {
            vddio_capacitance: tmm(42e-15, 40e-15, 45e-15),
            vddio_resistance: tmm(2143.0, 2710.0, 1752.0),
            ground_capacitance: tmm(97e-15, 88e-15, 120e-15),
            ground_resistance: tmm(230.9, 277.1, 203.2),
        }
    }

    pub(crate) fn sample_file() -> File {
        File {
            file_name: "peer_check.ibs".to_string(),
            file_rev: "0.1".to_string(),
            source: "Synthetic three-corner data for the writer tests.".to_string(),
            notes: vec![
                "The typ, min and max columns hold the tt, ss and ff corners. C_comp and its \
                 split hold the lowest value in min and the highest in max, as the [Model] \
                 subparameter rules of the IBIS Quality Specification ask."
                    .to_string(),
                String::new(),
                "Package values apply to every pin.".to_string(),
            ],
            component: "sky130_fd_io__top_gpiov2".to_string(),
            manufacturer: "efferent-drive synthetic test".to_string(),
            package: Package {
                r: tmm(0.12, 0.10, 0.15),
                l: tmm(2.1e-9, 1.8e-9, 2.5e-9),
                c: tmm(0.45e-12, 0.40e-12, 0.52e-12),
            },
            pins: vec![
                Pin {
                    name: "1".to_string(),
                    signal: "PAD".to_string(),
                    model: "strong_fast".to_string(),
                },
                Pin {
                    name: "2".to_string(),
                    signal: "VDDIO".to_string(),
                    model: "POWER".to_string(),
                },
                Pin {
                    name: "3".to_string(),
                    signal: "VSSIO".to_string(),
                    model: "GND".to_string(),
                },
            ],
            model: sample_model(),
        }
    }

    fn expect_error(result: Result<String>, needle: &str) {
        match result {
            Ok(_) => panic!("render passed, expected an error containing {needle:?}"),
            Err(error) => {
                let message = format!("{error:#}");
                eprintln!("  refused as expected: {message}");
                assert!(
                    message.contains(needle),
                    "error {message:?} lacks {needle:?}"
                );
            }
        }
    }

    fn rows_of(count: usize) -> IvTable {
        iv(sweep(count, -1.8, 3.6), |v, c| 1e-3 * v * (c as f64 + 1.0))
    }

    fn model_section(text: &str) -> Vec<&str> {
        let lines: Vec<&str> = text.lines().collect();
        let start = lines
            .iter()
            .position(|line| line.starts_with("[Model]"))
            .expect("[Model] line");
        lines[start..].to_vec()
    }

    fn quad_of<'a>(text: &'a str, label: &str) -> Vec<&'a str> {
        let line = text
            .lines()
            .find(|line| line.split_whitespace().next() == Some(label))
            .unwrap_or_else(|| panic!("no {label} line in the rendered file"));
        line.split_whitespace().collect::<Vec<_>>()[1..].to_vec()
    }

    #[test]
    fn format_si_rounds_to_four_digits() {
        eprintln!("format_si: checking suffixes and rounding");
        let cases = [
            (1234.5, "1.235k"),
            (0.0012345, "1.235m"),
            (-3.3, "-3.300"),
            (0.0, "0.000"),
            (-0.0, "0.000"),
            (5e-19, "5.000e-19"),
            (1e-15, "1.000f"),
            (999.96, "1.000k"),
            (-0.000999996, "-1.000m"),
            (56.7e-9, "56.70n"),
            (123.4, "123.4"),
            (9.9996e-16, "1.000f"),
            (9.9994e-16, "9.999e-16"),
            (999.94e12, "999.9T"),
            (999.96e12, "1.000e15"),
            (2.2e6, "2.200M"),
        ];
        for (value, expected) in cases {
            let text = format_si(value);
            eprintln!("  {value:e} -> {text}");
            assert_eq!(text, expected, "format_si({value:e})");
        }
    }

    #[test]
    fn sample_renders_within_line_limits() {
        eprintln!("render: sample file");
        let text = render(&sample_file()).expect("sample renders");
        for line in text.lines() {
            assert!(
                line.len() < 80,
                "line of {} characters: {line:?}",
                line.len()
            );
        }
        assert!(text.starts_with("[IBIS Ver] 6.0\n"));
        assert!(text.ends_with("[End]\n"));
        assert!(!text.contains("[Date]"));
        assert_eq!(
            text,
            render(&sample_file()).expect("second render"),
            "rerun differs"
        );
    }

    #[test]
    fn keywords_follow_the_writing_order() {
        eprintln!("render: keyword order");
        let text = render(&sample_file()).expect("sample renders");
        let order = [
            "[IBIS Ver]",
            "[File Name]",
            "[File Rev]",
            "[Source]",
            "[Notes]",
            "[Component]",
            "[Manufacturer]",
            "[Package]",
            "[Pin]",
            "[Model]",
            "[Temperature Range]",
            "[Voltage Range]",
            "[Pulldown]",
            "[Pullup]",
            "[GND Clamp]",
            "[POWER Clamp]",
            RAIL_CURRENT_MARKER,
            "[Ramp]",
            "[Rising Waveform]",
            "[Falling Waveform]",
            "[End]",
        ];
        let lines: Vec<&str> = text.lines().collect();
        let starts = |keyword: &str| -> Vec<usize> {
            (0..lines.len())
                .filter(|&index| lines[index].starts_with(keyword))
                .collect()
        };
        let mut last = 0;
        for keyword in order {
            let position = *starts(keyword)
                .first()
                .unwrap_or_else(|| panic!("{keyword} missing"));
            assert!(position >= last, "{keyword} is out of order");
            last = position;
        }
        let rising = starts("[Rising Waveform]");
        let falling = starts("[Falling Waveform]");
        assert_eq!(
            (rising.len(), falling.len()),
            (2, 2),
            "every waveform is written"
        );
        assert!(
            rising[1] < falling[0],
            "rising waveforms come before falling ones"
        );
    }

    #[test]
    fn rail_current_is_all_comment_lines() {
        eprintln!("render: rail current block");
        let text = render(&sample_file()).expect("sample renders");
        let lines: Vec<&str> = text.lines().collect();
        let start = lines
            .iter()
            .position(|line| *line == RAIL_CURRENT_MARKER)
            .expect("marker");
        let block: Vec<&str> = lines[start - 4..]
            .iter()
            .take_while(|line| !line.starts_with('['))
            .copied()
            .collect();
        assert!(block.len() > 28, "block holds the 28 rows and its comments");
        for line in &block {
            assert!(
                line.starts_with('|'),
                "rail current line {line:?} is not a comment"
            );
        }
        assert!(block
            .iter()
            .any(|line| line.contains("IBIS has no keyword")));
        assert!(block
            .iter()
            .any(|line| line.contains("playback subcircuit")));
    }

    #[test]
    fn data_columns_never_hold_na() {
        eprintln!("render: NA only in [Pin]");
        let text = render(&sample_file()).expect("sample renders");
        let mut in_pins = false;
        for line in text.lines() {
            if line.starts_with('[') {
                in_pins = line.starts_with("[Pin]");
            }
            if !in_pins && !line.starts_with('|') {
                assert!(
                    !line
                        .split_whitespace()
                        .any(|word| word.eq_ignore_ascii_case("NA")),
                    "NA in data line {line:?}"
                );
            }
        }
        let pin_line = text
            .lines()
            .find(|line| line.starts_with("1 "))
            .expect("pin 1");
        assert_eq!(
            pin_line.split_whitespace().collect::<Vec<_>>(),
            ["1", "PAD", "strong_fast", "NA", "NA", "NA"]
        );
    }

    #[test]
    fn pad_branch_limits() {
        eprintln!("render: a branch capacitance or resistance of 0 and a branch without the pad charge are refused");
        for (row, needle) in [("c_vddio", "c_vddio min: 0 is not positive"), ("r_gnd", "r_gnd min: 0 is not positive")] {
            let mut file = sample_file();
            let branch = file.model.pad_branch.as_mut().unwrap();
            let slot = if row == "c_vddio" { &mut branch.vddio_capacitance } else { &mut branch.ground_resistance };
            slot.min = 0.0;
            expect_error(render(&file), needle);
        }
        let mut file = sample_file();
        file.model.pad_charge = None;
        expect_error(render(&file), "pad branch but no pad charge");

        eprintln!("render: branches that leave the pad less than no direct capacitance are refused, just below it they pass");
        let file = sample_file();
        let charge = file.model.pad_charge.as_ref().unwrap();
        let least = |index: usize| -> f64 {
            let total = |row: usize| [charge.vddio.typ[row], charge.vddio.min[row], charge.vddio.max[row]][index] + [charge.ground.typ[row], charge.ground.min[row], charge.ground.max[row]][index];
            (1..charge.vddio.v.len()).map(|row| (total(row) - total(row - 1)) / (charge.vddio.v[row] - charge.vddio.v[row - 1])).fold(f64::INFINITY, f64::min)
        };
        let mut over = sample_file();
        let branch = over.model.pad_branch.as_mut().unwrap();
        branch.ground_capacitance.max = least(2) - branch.vddio_capacitance.max;
        expect_error(render(&over), "but the pad charge gives only");
        let mut under = sample_file();
        let branch = under.model.pad_branch.as_mut().unwrap();
        branch.ground_capacitance.max = 0.999 * (least(2) - branch.vddio_capacitance.max);
        let text = render(&under).expect("renders");

        eprintln!("render: the pad branch block is all comment lines");
        let start = text.lines().position(|line| line == PAD_BRANCH_MARKER).expect("marker");
        for line in text.lines().skip(start).take(7) {
            assert!(line.starts_with('|'), "pad branch line {line:?} is not a comment");
        }
    }

    #[test]
    fn table_row_limits() {
        eprintln!("render: I-V table rows 100 passes, 101 fails");
        let mut file = sample_file();
        file.model.pulldown = Some(rows_of(100));
        render(&file).expect("100 rows pass");
        file.model.pulldown = Some(rows_of(101));
        expect_error(render(&file), "[Pulldown]: 101 rows");

        eprintln!("render: waveform rows 100 passes, 101 fails");
        let mut file = sample_file();
        file.model.falling[1] = waveform(100, false, tmm(1.8, 1.62, 1.98));
        render(&file).expect("100 waveform rows pass");
        file.model.falling[1] = waveform(101, false, tmm(1.8, 1.62, 1.98));
        expect_error(render(&file), "[Falling Waveform] #2: 101 rows");

        eprintln!("render: 2 rows pass, 1 row fails");
        let mut file = sample_file();
        file.model.gnd_clamp = Some(rows_of(2));
        render(&file).expect("2 rows pass");
        file.model.gnd_clamp = Some(IvTable {
            v: vec![0.0],
            typ: vec![0.0],
            min: vec![0.0],
            max: vec![0.0],
        });
        expect_error(render(&file), "[GND Clamp]: 1 row(s)");

        eprintln!("render: rail current rows are limited too");
        let mut file = sample_file();
        file.model.rail_current = Some(rows_of(101));
        expect_error(render(&file), "rail current: 101 rows");
    }

    #[test]
    fn rows_that_print_alike_are_refused() {
        eprintln!("render: two time rows that print as the same four digits (171.43n and 171.38n) are refused");
        let mut file = sample_file();
        let waveform = &mut file.model.falling[0];
        waveform.t[10] = 171.38e-9;
        waveform.t[11] = 171.43e-9;
        for row in 12..waveform.t.len() {
            waveform.t[row] = 172e-9 + row as f64 * 1e-9;
        }
        expect_error(render(&file), "prints as 171.4n");
    }

    #[test]
    fn waveform_count_limit() {
        eprintln!("render: 100 rising waveforms pass, 101 fail");
        let mut file = sample_file();
        file.model.rising = (0..100)
            .map(|_| waveform(2, true, tmm(0.0, 0.0, 0.0)))
            .collect();
        render(&file).expect("100 waveforms pass");
        file.model
            .rising
            .push(waveform(2, true, tmm(0.0, 0.0, 0.0)));
        expect_error(render(&file), "101 tables");
    }

    #[test]
    fn garbled_tables_fail() {
        eprintln!("render: unequal columns");
        let mut file = sample_file();
        file.model.pullup.as_mut().expect("pullup").max.pop();
        expect_error(
            render(&file),
            "column max has 27 rows but the voltage column has 28",
        );

        eprintln!("render: non-finite numbers");
        for bad in [f64::NAN, f64::INFINITY, f64::NEG_INFINITY] {
            let mut file = sample_file();
            file.model.power_clamp.as_mut().expect("clamp").min[3] = bad;
            expect_error(render(&file), "[POWER Clamp] row 4 min");
            let mut file = sample_file();
            file.model.rising[0].t[5] = bad;
            expect_error(render(&file), "[Rising Waveform] #1 row 6 time");
            let mut file = sample_file();
            file.model.rising[1].v_fixture.max = bad;
            expect_error(render(&file), "V_fixture max");
        }

        eprintln!("render: voltage axis repeated and descending");
        let mut file = sample_file();
        let table = file.model.pulldown.as_mut().expect("pulldown");
        table.v[10] = table.v[9];
        expect_error(render(&file), "row 11: voltage");
        let mut file = sample_file();
        let table = file.model.pulldown.as_mut().expect("pulldown");
        table.v.swap(3, 4);
        expect_error(render(&file), "row 5: voltage");

        eprintln!("render: time axis descending");
        let mut file = sample_file();
        file.model.falling[0].t.reverse();
        expect_error(render(&file), "[Falling Waveform] #1 row 2: time");
    }

    #[test]
    fn model_type_rules() {
        eprintln!("render: I/O without Vinl, Input without Vinh");
        let mut file = sample_file();
        file.model.vinl = None;
        expect_error(render(&file), "needs both Vinl and Vinh");
        let mut file = input_file();
        render(&file).expect("Input with thresholds passes");
        file.model.vinh = None;
        expect_error(render(&file), "\"Input\" needs both Vinl and Vinh");

        eprintln!("render: I/O and open drain without [Pulldown]");
        let mut file = sample_file();
        file.model.pulldown = None;
        expect_error(render(&file), "has no [Pulldown]");
        let mut file = open_drain_file();
        render(&file).expect("open drain without pullup passes");
        file.model.pulldown = None;
        expect_error(render(&file), "has no [Pulldown]");

        eprintln!("render: open drain with [Pullup] refused");
        let mut file = open_drain_file();
        file.model.pullup = Some(rows_of(10));
        expect_error(render(&file), "\"I/O_open_drain\" must not have a [Pullup]");

        eprintln!("render: Input with waveform or [Ramp] refused");
        let mut file = input_file();
        file.model
            .rising
            .push(waveform(20, true, tmm(0.0, 0.0, 0.0)));
        expect_error(
            render(&file),
            "must not have waveforms (1 rising, 0 falling)",
        );
        let mut file = input_file();
        file.model
            .falling
            .push(waveform(20, false, tmm(0.0, 0.0, 0.0)));
        expect_error(
            render(&file),
            "must not have waveforms (0 rising, 1 falling)",
        );
        let mut file = input_file();
        file.model.ramp = sample_model().ramp;
        expect_error(render(&file), "must not have a [Ramp]");

        eprintln!("render: I/O without [Ramp], unknown Model_type, Vinl above Vinh");
        let mut file = sample_file();
        file.model.ramp = None;
        expect_error(render(&file), "has no [Ramp]");
        let mut file = sample_file();
        file.model.model_type = "3-state".to_string();
        expect_error(render(&file), "Model_type \"3-state\"");
        let mut file = sample_file();
        file.model.vinl = Some(1.2);
        expect_error(render(&file), "Vinl 1.200 is not below Vinh 1.130");
    }

    fn input_file() -> File {
        let mut file = sample_file();
        let model = &mut file.model;
        model.model_type = "Input".to_string();
        model.enable = None;
        model.pulldown = None;
        model.pullup = None;
        model.ramp = None;
        model.rising.clear();
        model.falling.clear();
        file
    }

    fn open_drain_file() -> File {
        let mut file = sample_file();
        file.model.model_type = "I/O_open_drain".to_string();
        file.model.pullup = None;
        file
    }

    #[test]
    fn c_comp_must_be_positive() {
        for bad in [0.0, -1e-12] {
            eprintln!("render: C_comp min of {bad:e}");
            let mut file = sample_file();
            file.model.c_comp.min = bad;
            file.model.c_comp_power_clamp = None;
            file.model.c_comp_gnd_clamp = None;
            expect_error(render(&file), "C_comp min: value");
        }
    }

    #[test]
    fn c_comp_split_limit() {
        for (error, passes) in [
            (0.004, true),
            (-0.004, true),
            (0.006, false),
            (-0.006, false),
        ] {
            eprintln!("render: C_comp split off by {:+.1}%", error * 100.0);
            let mut file = sample_file();
            let gnd = file.model.c_comp_gnd_clamp.as_mut().expect("gnd split");
            gnd.min += 1.62e-12 * error;
            let result = render(&file);
            if passes {
                result.expect("split within 0.5% passes");
            } else {
                expect_error(result, "in the min column (limit 0.5%)");
            }
        }

        eprintln!("render: a lone split part must carry all of C_comp");
        let mut file = sample_file();
        file.model.c_comp_gnd_clamp = None;
        expect_error(render(&file), "differs from C_comp");
        file.model.c_comp_power_clamp = Some(file.model.c_comp);
        render(&file).expect("a lone part equal to C_comp passes");
    }

    #[test]
    fn c_comp_parts_follow_the_corners_of_c_comp() {
        eprintln!("render: split parts whose own order differs take the corners of C_comp");
        let mut file = sample_file();
        file.model.c_comp = tmm(1.5e-12, 1.6e-12, 1.4e-12);
        file.model.c_comp_power_clamp = Some(tmm(0.9e-12, 0.6e-12, 1.0e-12));
        file.model.c_comp_gnd_clamp = Some(tmm(0.6e-12, 1.0e-12, 0.4e-12));
        let text = render(&file).expect("renders");
        assert_eq!(quad_of(&text, "C_comp"), ["1.500p", "1.400p", "1.600p"]);
        assert_eq!(quad_of(&text, "C_comp_power_clamp"), ["900.0f", "1.000p", "600.0f"]);
        assert_eq!(quad_of(&text, "C_comp_gnd_clamp"), ["600.0f", "400.0f", "1.000p"]);

        eprintln!("render: the same with the lowest C_comp in typ");
        file.model.c_comp = tmm(1.3e-12, 1.6e-12, 1.4e-12);
        file.model.c_comp_power_clamp = Some(tmm(0.7e-12, 0.6e-12, 1.0e-12));
        file.model.c_comp_gnd_clamp = Some(tmm(0.6e-12, 1.0e-12, 0.4e-12));
        let text = render(&file).expect("renders");
        assert_eq!(quad_of(&text, "C_comp"), ["1.300p", "1.300p", "1.600p"]);
        assert_eq!(quad_of(&text, "C_comp_power_clamp"), ["700.0f", "700.0f", "600.0f"]);
    }

    #[test]
    fn c_comp_written_lowest_and_highest() {
        eprintln!("render: C_comp with ss highest");
        let text = render(&sample_file()).expect("sample renders");
        assert_eq!(quad_of(&text, "C_comp"), ["1.500p", "1.410p", "1.620p"]);
        assert_eq!(
            quad_of(&text, "C_comp_power_clamp"),
            ["900.0f", "846.0f", "972.0f"]
        );
        assert_eq!(
            quad_of(&text, "C_comp_gnd_clamp"),
            ["600.0f", "564.0f", "648.0f"]
        );

        eprintln!("render: C_comp with ff highest");
        let mut file = sample_file();
        file.model.c_comp = tmm(1.50e-12, 1.41e-12, 1.62e-12);
        file.model.c_comp_power_clamp = Some(tmm(0.90e-12, 0.846e-12, 0.972e-12));
        file.model.c_comp_gnd_clamp = Some(tmm(0.60e-12, 0.564e-12, 0.648e-12));
        let text = render(&file).expect("renders");
        assert_eq!(quad_of(&text, "C_comp"), ["1.500p", "1.410p", "1.620p"]);

        eprintln!("render: C_comp with tt lowest");
        let mut file = sample_file();
        file.model.c_comp = tmm(1.30e-12, 1.62e-12, 1.41e-12);
        file.model.c_comp_power_clamp = None;
        file.model.c_comp_gnd_clamp = None;
        let text = render(&file).expect("renders");
        assert_eq!(quad_of(&text, "C_comp"), ["1.300p", "1.300p", "1.620p"]);

        eprintln!("render: other [Model] data keeps the corner order");
        let text = render(&sample_file()).expect("sample renders");
        let section = model_section(&text).join("\n");
        assert_eq!(
            quad_of(&section, "[Temperature"),
            ["Range]", "25.00", "85.00", "-40.00"]
        );
        assert_eq!(
            quad_of(&section, "[Voltage"),
            ["Range]", "1.800", "1.620", "1.980"]
        );
    }

    #[test]
    fn notes_and_names() {
        eprintln!("render: a note line that starts with '['");
        let mut file = sample_file();
        file.notes.push("[Disclaimer] none".to_string());
        expect_error(render(&file), "starts with '['");
        let mut file = sample_file();
        file.notes
            .push("first line\n  [Copyright] second line".to_string());
        expect_error(render(&file), "starts with '['");

        eprintln!("render: '|' and tabs in notes");
        let mut file = sample_file();
        file.notes.push("a | b".to_string());
        expect_error(render(&file), "[Notes]");
        let mut file = sample_file();
        file.notes.push("a\tb".to_string());
        expect_error(render(&file), "[Notes]");

        eprintln!("render: a '[' word inside a note never opens a wrapped line");
        let mut file = sample_file();
        let filler = "word ".repeat(14);
        file.notes = vec![format!(
            "{filler}abc [Ramp] and [Pullup] text {filler}[Model] end"
        )];
        let text = render(&file).expect("renders");
        let lines: Vec<&str> = text.lines().collect();
        let start = lines
            .iter()
            .position(|line| *line == "[Notes]")
            .expect("[Notes] line");
        let notes: Vec<&str> = lines[start + 1..]
            .iter()
            .take_while(|line| !line.starts_with('|'))
            .copied()
            .collect();
        assert!(notes.len() > 1, "note wraps");
        for line in notes {
            assert!(!line.starts_with('['), "wrapped note line {line:?}");
            assert!(line.len() <= WRAP_WIDTH);
        }

        eprintln!("render: [File Name] rules");
        let mut file = sample_file();
        file.file_name = "Peer_check.ibs".to_string();
        expect_error(render(&file), "lower case");
        file.file_name = "peer_check.txt".to_string();
        expect_error(render(&file), "must end in .ibs");
        file.file_name = format!("{}.ibs", "a".repeat(40));
        render(&file).expect("40-character basename passes");
        file.file_name = format!("{}.ibs", "a".repeat(41));
        expect_error(render(&file), "basename of 41 characters");

        eprintln!("render: [Pin] rules");
        let mut file = sample_file();
        file.pins[1].name = "12345".to_string();
        render(&file).expect("5-character pin name passes");
        file.pins[1].name = "123456".to_string();
        expect_error(render(&file), "more than 5");
        let mut file = sample_file();
        file.pins[0].model = "nokit".to_string();
        expect_error(render(&file), "model_name \"nokit\"");
        let mut file = sample_file();
        file.pins[2].name = "1".to_string();
        expect_error(render(&file), "listed twice");

        eprintln!("render: line length 120 passes, 121 fails");
        let mut file = sample_file();
        file.component = "c".repeat(120 - "[Component] ".len());
        render(&file).expect("120-character line passes");
        file.component.push('c');
        expect_error(render(&file), "121 characters");
    }

    #[test]
    fn write_is_atomic_and_checks_the_name() {
        let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("target/peer/atomic");
        let _ = fs::remove_dir_all(&folder);
        fs::create_dir_all(&folder).expect("create folder");

        eprintln!("write: [File Name] must match the path");
        let file = sample_file();
        let error = write(&folder.join("other.ibs"), &file).expect_err("mismatched name refused");
        eprintln!("  refused as expected: {error:#}");
        assert!(format!("{error:#}").contains("does not match the file written"));

        eprintln!("write: a render error leaves nothing behind");
        let mut bad = sample_file();
        bad.model.pulldown = Some(rows_of(101));
        assert!(write(&folder.join("peer_check.ibs"), &bad).is_err());
        assert!(write_values(&folder.join("peer_check.values.toml"), &bad).is_err());
        assert_eq!(
            fs::read_dir(&folder).expect("list").count(),
            0,
            "folder stays empty"
        );

        eprintln!("write: a missing folder fails and leaves nothing");
        let missing = folder.join("missing/peer_check.ibs");
        assert!(write(&missing, &file).is_err());
        assert!(!missing.exists());

        eprintln!("write: a good file replaces the old one whole");
        let path = folder.join("peer_check.ibs");
        fs::write(&path, "old").expect("seed");
        write(&path, &file).expect("write");
        assert_eq!(
            fs::read_to_string(&path).expect("read"),
            render(&file).expect("render")
        );
        let names: Vec<_> = fs::read_dir(&folder)
            .expect("list")
            .map(|entry| entry.expect("entry").file_name())
            .collect();
        assert_eq!(names, ["peer_check.ibs"], "no partial file remains");
    }

    #[test]
    fn values_hold_unrounded_numbers_in_written_order() {
        eprintln!("write_values: numbers and C_comp order");
        let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("target/peer/values");
        fs::create_dir_all(&folder).expect("create folder");
        let path = folder.join("peer_check.values.toml");
        write_values(&path, &sample_file()).expect("write values");
        let table: Table = fs::read_to_string(&path)
            .expect("read")
            .parse()
            .expect("parse TOML");
        let model = table["model"].as_table().expect("model");
        let c_comp: Vec<f64> = model["c_comp"]
            .as_array()
            .expect("array")
            .iter()
            .map(|v| v.as_float().expect("float"))
            .collect();
        assert_eq!(c_comp, [1.50e-12, 1.41e-12, 1.62e-12]);
        let temperature: Vec<f64> = model["temperature"]
            .as_array()
            .expect("array")
            .iter()
            .map(|v| v.as_float().expect("float"))
            .collect();
        assert_eq!(temperature, [25.0, 85.0, -40.0]);
        let clamp = table["iv_table"].as_array().expect("tables")[2]
            .as_table()
            .expect("table");
        assert_eq!(clamp["keyword"].as_str(), Some("[GND Clamp]"));
        let last = clamp["max"]
            .as_array()
            .expect("array")
            .last()
            .expect("row")
            .as_float();
        assert_eq!(last, Some(-3.7e-19), "values keep every digit");
        assert_eq!(
            table["rising_waveform"]
                .as_array()
                .expect("waveforms")
                .len(),
            2
        );
    }

    // Peer reader

    fn peer_python() -> String {
        match std::env::var("PEER_PYTHON") {
            Ok(python) if !python.is_empty() => python,
            _ => panic!(
                "PEER_PYTHON is not set. Set it to a Python 3.11 with ecdtools 0.7.0 \
                 (for example /tmp/ibis-venv/bin/python) to run the peer-reader test."
            ),
        }
    }

    fn run_peer(python: &str, path: &Path) -> (bool, String) {
        let script = Path::new(env!("CARGO_MANIFEST_DIR")).join("scripts/peer_ibis.py");
        let output = Command::new(python)
            .arg(&script)
            .arg(path)
            .output()
            .unwrap_or_else(|error| panic!("cannot run {python} {}: {error}", script.display()));
        let text = String::from_utf8_lossy(&output.stdout).to_string()
            + &String::from_utf8_lossy(&output.stderr);
        for line in text.lines() {
            eprintln!("  | {line}");
        }
        (output.status.success(), text)
    }

    fn peer_folder(name: &str) -> PathBuf {
        let folder = Path::new(env!("CARGO_MANIFEST_DIR"))
            .join("target/peer")
            .join(name);
        let _ = fs::remove_dir_all(&folder);
        fs::create_dir_all(&folder).expect("create peer folder");
        folder
    }

    fn write_pair(folder: &Path) -> PathBuf {
        let file = sample_file();
        let path = folder.join(&file.file_name);
        write(&path, &file).expect("write .ibs");
        write_values(&folder.join("peer_check.values.toml"), &file).expect("write values");
        path
    }

    #[test]
    fn peer_reader_agrees() {
        let python = peer_python();
        eprintln!("peer: complete I/O model through ecdtools");
        let path = write_pair(&peer_folder("good"));
        let (passed, text) = run_peer(&python, &path);
        assert!(passed, "peer script failed on the writer's own file");
        assert!(text.contains(
            "ecdtools does not read [Composite Current], [ISSO PU], [ISSO PD], [Model Spec]"
        ));
        assert!(text.contains("[Pulldown]: 28 rows, 112 of 112 numbers match"));
        assert!(text.contains("[Falling Waveform] #2: 50 rows, 200 of 200 numbers match"));
        assert!(text.contains("rail current (comment, read by this script): 28 rows, 112 of 112"));
        assert!(text.contains("[Ramp]: 13 of 13 numbers match"));
    }

    #[test]
    fn peer_reader_catches_faults() {
        let python = peer_python();

        eprintln!("peer: one number changed in the .ibs");
        let path = write_pair(&peer_folder("changed"));
        let text = fs::read_to_string(&path).expect("read");
        let changed = text.replacen("Vinh = 1.130", "Vinh = 1.140", 1);
        assert_ne!(text, changed);
        fs::write(&path, changed).expect("rewrite");
        let (passed, output) = run_peer(&python, &path);
        assert!(!passed && output.contains("Vinh"), "changed Vinh passed");

        eprintln!("peer: one table row changed in the .ibs");
        let path = write_pair(&peer_folder("row"));
        let text = fs::read_to_string(&path).expect("read");
        let lines: Vec<&str> = text.lines().collect();
        let start = lines
            .iter()
            .position(|line| *line == "[Pullup]")
            .expect("[Pullup] line");
        let row = lines[start + 5].to_string();
        let mut fields: Vec<String> = row.split_whitespace().map(String::from).collect();
        fields[3] = "1.000".to_string();
        fs::write(&path, text.replacen(&row, &fields.join(" "), 1)).expect("rewrite");
        let (passed, output) = run_peer(&python, &path);
        assert!(
            !passed && output.contains("[Pullup] row 4 max"),
            "changed row passed"
        );

        eprintln!("peer: values file missing");
        let folder = peer_folder("missing");
        let path = write_pair(&folder);
        fs::remove_file(folder.join("peer_check.values.toml")).expect("remove");
        let (passed, output) = run_peer(&python, &path);
        assert!(!passed && output.contains("values file is missing"));

        eprintln!("peer: garbled .ibs");
        let path = write_pair(&peer_folder("garbled"));
        let text = fs::read_to_string(&path).expect("read");
        fs::write(&path, text.replacen("[Model] strong_fast", "[Model]", 1)).expect("rewrite");
        let (passed, _) = run_peer(&python, &path);
        assert!(!passed, "garbled file passed");

        eprintln!("peer: garbled values file");
        let folder = peer_folder("garbled_values");
        let path = write_pair(&folder);
        fs::write(folder.join("peer_check.values.toml"), "[model\nname = ").expect("rewrite");
        let (passed, output) = run_peer(&python, &path);
        assert!(!passed && output.contains("cannot read as TOML"));

        eprintln!("peer: a keyword in the values file that the .ibs lacks");
        let folder = peer_folder("extra");
        let path = write_pair(&folder);
        let text = fs::read_to_string(&path).expect("read");
        let start = text.find("[Ramp]").expect("ramp");
        let end = text.find("[Rising Waveform]").expect("rising");
        fs::write(&path, format!("{}{}", &text[..start], &text[end..])).expect("rewrite");
        let (passed, output) = run_peer(&python, &path);
        assert!(!passed && output.contains("[Ramp]: ecdtools returned nothing"));

        eprintln!("peer: a rail current row cut short");
        let path = write_pair(&peer_folder("rail"));
        let text = fs::read_to_string(&path).expect("read");
        let lines: Vec<&str> = text.lines().collect();
        let start = lines
            .iter()
            .position(|line| *line == RAIL_CURRENT_MARKER)
            .expect("marker");
        let row = lines[start + 4];
        let short = row.rsplit_once(' ').expect("fields").0;
        fs::write(&path, text.replacen(row, short, 1)).expect("rewrite");
        let (passed, output) = run_peer(&python, &path);
        assert!(!passed && output.contains("row 3: 3 fields were read, not 4"));

        eprintln!("peer: no arguments");
        let script = Path::new(env!("CARGO_MANIFEST_DIR")).join("scripts/peer_ibis.py");
        let status = Command::new(&python).arg(&script).status().expect("run");
        assert!(!status.success(), "no arguments passed");
    }
}
