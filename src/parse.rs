// Result and log parsers

use std::cmp::Ordering;
use std::fs;
use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, Context, Result};
use nom::branch::alt;
use nom::bytes::complete::{tag, tag_no_case, take_till, take_till1, take_until, take_while1};
use nom::character::complete::{one_of, space0};
use nom::combinator::{all_consuming, opt};
use nom::multi::many0;
use nom::number::complete::double;
use nom::sequence::{preceded, terminated};
use nom::{IResult, Parser};

const SWEEP_TOLERANCE: f64 = 1e-3;
const TIME_RELATIVE_TOLERANCE: f64 = 1e-6;
const TIME_FLOOR: f64 = 1e-15;

/// Vectors written by one `wrdata` command, one column per header name.
#[derive(Debug, Clone, PartialEq)]
pub struct Data {
    pub path: PathBuf,
    pub names: Vec<String>,
    pub columns: Vec<Vec<f64>>,
}

impl Data {
    pub fn rows(&self) -> usize {
        self.columns.first().map_or(0, Vec::len)
    }

    pub fn column(&self, name: &str) -> Result<&[f64]> {
        let positions = self.positions(name);
        match positions.as_slice() {
            [index] => Ok(&self.columns[*index]),
            [] => bail!(
                "{}: no column named `{}` (header: {})",
                self.path.display(),
                name,
                self.names.join(" ")
            ),
            _ => bail!(
                "{}: column `{}` appears {} times, expected once",
                self.path.display(),
                name,
                positions.len()
            ),
        }
    }

    /// Real and imaginary parts of an AC vector, which `wrdata` writes as two
    /// adjacent columns under one name.
    pub fn complex(&self, name: &str) -> Result<(Vec<f64>, Vec<f64>)> {
        let positions = self.positions(name);
        match positions.as_slice() {
            [real, imaginary] if *imaginary == real + 1 => Ok((
                self.columns[*real].clone(),
                self.columns[*imaginary].clone(),
            )),
            [real, imaginary] => bail!(
                "{}: column `{}` appears at columns {} and {}, which are not adjacent",
                self.path.display(),
                name,
                real + 1,
                imaginary + 1
            ),
            _ => bail!(
                "{}: column `{}` appears {} times, expected a real and an imaginary column",
                self.path.display(),
                name,
                positions.len()
            ),
        }
    }

    fn positions(&self, name: &str) -> Vec<usize> {
        self.names
            .iter()
            .enumerate()
            .filter(|(_, candidate)| candidate.as_str() == name)
            .map(|(index, _)| index)
            .collect()
    }
}

/// Current into the buffer at a pin fed by a source from the pin to ground.
pub fn into_buffer(branch: f64) -> f64 {
    -branch
}

/// Reads a file written by `wrdata` under `wr_singlescale` and `wr_vecnames`.
pub fn read_wrdata(path: &Path) -> Result<Data> {
    let bytes =
        fs::read(path).with_context(|| format!("reading wrdata file {}", path.display()))?;
    let lines = split_lines(&bytes).with_context(|| format!("splitting {}", path.display()))?;

    // Trim blank trailing lines
    let mut count = lines.len();
    while count > 0 && is_blank(lines[count - 1]) {
        count -= 1;
    }
    if count == 0 {
        bail!(
            "{}:1: file is empty, expected a header of vector names",
            path.display()
        );
    }

    // Read the header
    let header = text_line(path, 1, lines[0])?;
    let names: Vec<String> = fields(header)
        .with_context(|| format!("{}:1", path.display()))?
        .into_iter()
        .map(str::to_owned)
        .collect();
    if names.is_empty() {
        bail!(
            "{}:1: header is blank, expected vector names",
            path.display()
        );
    }
    if names
        .iter()
        .all(|name| matches!(number(name), Number::Value(_)))
    {
        bail!(
            "{}:1: header holds only numbers, so wrdata ran without `set wr_vecnames`",
            path.display()
        );
    }
    if count == 1 {
        bail!("{}:1: header only, no data rows follow", path.display());
    }

    // Read the rows
    let mut columns = vec![Vec::with_capacity(count - 1); names.len()];
    for (index, raw) in lines[1..count].iter().enumerate() {
        let line = index + 2;
        let tokens = fields(text_line(path, line, raw)?)
            .with_context(|| format!("{}:{}", path.display(), line))?;
        if tokens.is_empty() {
            bail!("{}:{}: blank line inside the data", path.display(), line);
        }
        if tokens.len() != names.len() {
            bail!(
                "{}:{}: row holds {} numbers but the header has {} names",
                path.display(),
                line,
                tokens.len(),
                names.len()
            );
        }
        for ((token, name), column) in tokens.iter().zip(&names).zip(columns.iter_mut()) {
            match number(token) {
                Number::Value(value) => column.push(value),
                Number::NonFinite => bail!(
                    "{}:{}: non-finite value `{}` in column `{}`",
                    path.display(),
                    line,
                    token,
                    name
                ),
                Number::Garbled => bail!(
                    "{}:{}: `{}` in column `{}` is not a number",
                    path.display(),
                    line,
                    token,
                    name
                ),
            }
        }
    }

    Ok(Data {
        path: path.to_owned(),
        names,
        columns,
    })
}

/// Checks that a DC sweep ran to completion over the planned points: one row per point, in order, each within the sweep tolerance.
pub fn check_sweep(data: &Data, scale: &str, points: &[f64]) -> Result<()> {
    let file = data.path.display();
    if points.is_empty() || points.iter().any(|point| !point.is_finite()) || points.windows(2).any(|pair| pair[1] <= pair[0]) {
        bail!("{file}: sweep of `{scale}` must be planned on rising finite points");
    }
    if data.rows() != points.len() {
        bail!(
            "{file}: sweep holds {} rows, expected exactly {}",
            data.rows(),
            points.len()
        );
    }
    let values = data.column(scale)?;
    let (Some(first), Some(last)) = (values.first(), values.last()) else {
        bail!("{file}: column `{scale}` holds no values");
    };

    // Compare both ends with the planned limits
    let (start, stop) = (points[0], points[points.len() - 1]);
    if !within(*first, start, SWEEP_TOLERANCE) {
        bail!(
            "{file}: `{scale}` starts at {first:e}, more than {SWEEP_TOLERANCE:e} from the planned start {start:e}"
        );
    }
    if !within(*last, stop, SWEEP_TOLERANCE) {
        bail!(
            "{file}: `{scale}` ends at {last:e}, more than {SWEEP_TOLERANCE:e} from the planned stop {stop:e}"
        );
    }

    // Require a strictly rising scale
    for (index, pair) in values.windows(2).enumerate() {
        if pair[1].partial_cmp(&pair[0]) != Some(Ordering::Greater) {
            bail!(
                "{file}:{}: `{scale}` goes from {:e} to {:e}, expected a rising sweep",
                index + 3,
                pair[0],
                pair[1]
            );
        }
    }

    // Hold every row to its planned point
    for (index, (value, point)) in values.iter().zip(points).enumerate() {
        if !within(*value, *point, SWEEP_TOLERANCE) {
            bail!(
                "{file}:{}: `{scale}` is {value:e}, more than {SWEEP_TOLERANCE:e} from the planned point {point:e}",
                index + 2
            );
        }
    }
    Ok(())
}

/// Checks that a transient reached its stop time.
pub fn check_transient(data: &Data, stop: f64) -> Result<()> {
    let file = data.path.display();
    if !(stop.is_finite() && stop > 0.0) {
        bail!("{file}: transient stop time {stop} must be positive and finite");
    }
    let times = data.column("time")?;
    let Some(last) = times.last() else {
        bail!("{file}: column `time` holds no values");
    };

    // Require time never to fall
    for (index, pair) in times.windows(2).enumerate() {
        if !matches!(
            pair[1].partial_cmp(&pair[0]),
            Some(Ordering::Greater | Ordering::Equal)
        ) {
            bail!(
                "{file}:{}: time falls from {:e} to {:e}",
                index + 3,
                pair[0],
                pair[1]
            );
        }
    }

    // Compare the last point with the stop time
    let tolerance = (stop * TIME_RELATIVE_TOLERANCE).max(TIME_FLOOR);
    if !within(*last, stop, tolerance) {
        bail!("{file}: transient ends at {last:e} s, expected {stop:e} s within {tolerance:e} s");
    }
    Ok(())
}

/// Reads an ngspice log (standard output and error together) and fails on the
/// first line that reports a failed analysis, an error or a failed measurement.
pub fn check_log(path: &Path) -> Result<()> {
    let bytes = fs::read(path).with_context(|| format!("reading log {}", path.display()))?;
    let lines = split_lines(&bytes).with_context(|| format!("splitting log {}", path.display()))?;

    let mut circuit = false;
    for (index, line) in lines.iter().enumerate() {
        let fault = log_fault(line).with_context(|| format!("{}:{}", path.display(), index + 1))?;
        if let Some(fault) = fault {
            bail!(
                "{}:{}: {}: {}",
                path.display(),
                index + 1,
                fault,
                String::from_utf8_lossy(line).trim()
            );
        }
        circuit |= starts_with(line, b"Circuit:");
    }

    // Ask for proof that a deck was read
    if lines.iter().all(|line| is_blank(line)) {
        bail!("{}: log is empty", path.display());
    }
    if !circuit {
        bail!(
            "{}: log has no `Circuit:` line, so ngspice read no deck",
            path.display()
        );
    }
    Ok(())
}

fn log_fault(line: &[u8]) -> Result<Option<&'static str>> {
    let fault = if contains(line, b"simulation(s) aborted") {
        Some("simulation aborted")
    } else if contains(line, b"Timestep too small") {
        Some("timestep too small")
    } else if has_word(line, b"Error")? || has_word(line, b"ERROR")? {
        Some("ngspice reported an error")
    } else if failed_measure(line)? {
        Some("measurement failed")
    } else if contains(line, b"no such command available in ngspice") {
        Some("unknown control command")
    } else if contains(line, b"dc value used for op instead of transient time=0 value") {
        Some("a source starts its transient away from its operating point")
    } else {
        None
    };
    Ok(fault)
}

/// False for a NaN on either side, so a garbled value never passes.
fn within(value: f64, target: f64, tolerance: f64) -> bool {
    (value - target).abs() <= tolerance
}

// Line matchers

fn contains(line: &[u8], needle: &'static [u8]) -> bool {
    take_until::<_, _, nom::error::Error<&[u8]>>(needle)(line).is_ok()
}

fn starts_with(line: &[u8], prefix: &'static [u8]) -> bool {
    tag::<_, _, nom::error::Error<&[u8]>>(prefix)(line).is_ok()
}

/// Whole-word match, so `Errors` or `ErrorCount` does not count as `Error`.
fn has_word(line: &[u8], word: &[u8]) -> Result<bool> {
    let is_word = |byte: u8| byte.is_ascii_alphanumeric() || byte == b'_';
    let parsed: IResult<&[u8], Vec<&[u8]>> = all_consuming(many0(alt((
        take_while1(is_word),
        take_while1(move |byte| !is_word(byte)),
    ))))
    .parse(line);
    let (_, runs) = parsed.map_err(|fault| anyhow!("word splitter stopped: {fault}"))?;
    Ok(runs.contains(&word))
}

/// ngspice echoes a failed measurement as `meas tran name ... failed!`, or as
/// `measure 'name'  failed` when the line itself is malformed.
fn failed_measure(line: &[u8]) -> Result<bool> {
    let tokens = byte_fields(line)?;
    let (Some(first), Some(last)) = (tokens.first(), tokens.last()) else {
        return Ok(false);
    };
    let command = [b".meas".as_slice(), b"meas", b".measure", b"measure"]
        .iter()
        .any(|name| first.eq_ignore_ascii_case(name));
    Ok(command && tokens.len() > 1 && (*last == b"failed!" || *last == b"failed"))
}

// Tokenisers

fn split_lines(text: &[u8]) -> Result<Vec<&[u8]>> {
    let parsed: IResult<&[u8], Vec<&[u8]>> =
        many0(terminated(take_till(|byte| byte == b'\n'), tag(&b"\n"[..]))).parse(text);
    let (rest, mut lines) = parsed.map_err(|fault| anyhow!("line splitter stopped: {fault}"))?;
    if !rest.is_empty() {
        lines.push(rest);
    }

    // Strip the carriage return of CRLF endings
    Ok(lines
        .into_iter()
        .map(|line| line.strip_suffix(b"\r").unwrap_or(line))
        .collect())
}

fn byte_fields(line: &[u8]) -> Result<Vec<&[u8]>> {
    let separator = |byte: u8| byte == b' ' || byte == b'\t';
    let parsed: IResult<&[u8], Vec<&[u8]>> = all_consuming(preceded(
        space0,
        many0(terminated(take_till1(separator), space0)),
    ))
    .parse(line);
    let (_, tokens) = parsed.map_err(|fault| anyhow!("field splitter stopped: {fault}"))?;
    Ok(tokens)
}

fn fields(line: &str) -> Result<Vec<&str>> {
    let separator = |symbol: char| symbol == ' ' || symbol == '\t';
    let parsed: IResult<&str, Vec<&str>> = all_consuming(preceded(
        space0,
        many0(terminated(take_till1(separator), space0)),
    ))
    .parse(line);
    let (_, tokens) = parsed.map_err(|fault| anyhow!("field splitter stopped: {fault}"))?;
    Ok(tokens)
}

fn text_line<'a>(path: &Path, line: usize, raw: &'a [u8]) -> Result<&'a str> {
    std::str::from_utf8(raw)
        .map_err(|_| anyhow!("{}:{}: line is not UTF-8 text", path.display(), line))
}

fn is_blank(line: &[u8]) -> bool {
    line.iter().all(|byte| byte.is_ascii_whitespace())
}

enum Number {
    Value(f64),
    NonFinite,
    Garbled,
}

/// glibc prints non-finite values as `inf`, `-inf`, `nan` or `-nan`, and
/// ngspice passes them through to `wrdata`.
fn number(token: &str) -> Number {
    let parsed: IResult<&str, f64> = all_consuming(double).parse(token);
    if let Ok((_, value)) = parsed {
        return if value.is_finite() {
            Number::Value(value)
        } else {
            Number::NonFinite
        };
    }
    let special: IResult<&str, &str> = all_consuming(preceded(
        opt(one_of("+-")),
        alt((
            tag_no_case("nan"),
            tag_no_case("infinity"),
            tag_no_case("inf"),
        )),
    ))
    .parse(token);
    if special.is_ok() {
        Number::NonFinite
    } else {
        Number::Garbled
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::fmt::Debug;
    use std::fs::File;
    use std::io::ErrorKind;
    use std::process::Command;

    // Scratch files

    fn scratch(name: &str) -> PathBuf {
        let dir = std::env::temp_dir().join(format!(
            "efferent-drive-parse-{}-{}",
            std::process::id(),
            name
        ));
        if dir.exists() {
            fs::remove_dir_all(&dir).expect("clearing scratch folder");
        }
        fs::create_dir_all(&dir).expect("creating scratch folder");
        dir
    }

    fn write(dir: &Path, name: &str, text: &str) -> PathBuf {
        let path = dir.join(name);
        fs::write(&path, text).expect("writing test input");
        path
    }

    fn failure<T: Debug>(result: Result<T>) -> String {
        let message = format!("{:#}", result.expect_err("expected a failure"));
        eprintln!("  refused as expected: {message}");
        message
    }

    /// Formats like the `%e` of `wrdata`, sign column included.
    fn spice(value: f64) -> String {
        let text = format!("{value:.8e}");
        let (mantissa, exponent) = text.split_once('e').expect("exponent in {:e} output");
        let exponent: i32 = exponent.parse().expect("integer exponent");
        let sign = if exponent < 0 { '-' } else { '+' };
        let lead = if value < 0.0 { "" } else { " " };
        format!("{lead}{mantissa}e{sign}{:02}", exponent.abs())
    }

    fn wrdata_text(names: &[&str], rows: &[Vec<f64>]) -> String {
        let mut text: String = names.iter().map(|name| format!(" {name:<15}")).collect();
        text.push('\n');
        for row in rows {
            let cells: Vec<String> = row.iter().map(|value| spice(*value)).collect();
            text.push_str(&cells.join(" "));
            text.push_str(" \n");
        }
        text
    }

    fn sweep_rows(start: f64, stop: f64, points: usize) -> Vec<Vec<f64>> {
        (0..points)
            .map(|index| {
                let voltage = start + (stop - start) * index as f64 / (points - 1) as f64;
                vec![voltage, voltage * 0.999, -voltage / 1e3]
            })
            .collect()
    }

    fn planned(start: f64, stop: f64, points: usize) -> Vec<f64> {
        sweep_rows(start, stop, points).iter().map(|row| row[0]).collect()
    }

    fn sweep_file(dir: &Path, name: &str, rows: &[Vec<f64>]) -> Data {
        let path = write(
            dir,
            name,
            &wrdata_text(&["v-sweep", "v(pad)", "i(vpad)"], rows),
        );
        read_wrdata(&path).expect("reading generated sweep")
    }

    fn transient_file(dir: &Path, name: &str, stop: f64, last: f64) -> Data {
        let mut rows: Vec<Vec<f64>> = (0..50)
            .map(|index| vec![stop * index as f64 / 50.0, 0.0])
            .collect();
        rows.push(vec![last, 0.0]);
        let path = write(dir, name, &wrdata_text(&["time", "v(pad)"], &rows));
        read_wrdata(&path).expect("reading generated transient")
    }

    /// Runs a deck in batch mode with standard output and error in one log.
    fn run_ngspice(dir: &Path, name: &str, deck: &str) -> (PathBuf, bool) {
        let deck_path = write(dir, &format!("{name}.sp"), deck);
        let log_path = dir.join(format!("{name}.log"));
        let log = File::create(&log_path).expect("creating log");
        let error = log.try_clone().expect("sharing log handle");
        eprintln!("  running ngspice -b {}", deck_path.display());
        let status = Command::new("ngspice")
            .arg("-b")
            .arg(&deck_path)
            .current_dir(dir)
            .stdout(log)
            .stderr(error)
            .status();
        match status {
            Ok(status) => (log_path, status.success()),
            Err(fault) if fault.kind() == ErrorKind::NotFound => {
                panic!("ngspice is not on PATH, so the ngspice log tests cannot run")
            }
            Err(fault) => panic!("starting ngspice for {}: {fault}", deck_path.display()),
        }
    }

    const HEADER_AND_ROWS: &str = " v-sweep         v(pad)          i(vpad)
-3.30000000e+00 -3.29996710e+00  3.29020132e+00
-3.20000000e+00 -3.19996813e+00  3.15862711e+00
";

    // wrdata reader

    #[test]
    fn wrdata_three_columns() {
        eprintln!("wrdata: three good columns");
        let dir = scratch("wrdata-good");
        let path = write(&dir, "good.dat", &format!("{HEADER_AND_ROWS}\n\n"));
        let data = read_wrdata(&path).expect("good file");
        assert_eq!(data.names, ["v-sweep", "v(pad)", "i(vpad)"]);
        assert_eq!(data.rows(), 2);
        assert_eq!(data.column("v-sweep").unwrap(), [-3.3, -3.2]);
        assert_eq!(data.column("i(vpad)").unwrap(), [3.29020132, 3.15862711]);
        assert_eq!(data.path, path);
    }

    #[test]
    fn wrdata_crlf_endings() {
        eprintln!("wrdata: CRLF line endings");
        let dir = scratch("wrdata-crlf");
        let path = write(&dir, "crlf.dat", &HEADER_AND_ROWS.replace('\n', "\r\n"));
        assert_eq!(read_wrdata(&path).expect("CRLF file").rows(), 2);
    }

    #[test]
    fn wrdata_short_row() {
        eprintln!("wrdata: a row one number short");
        let dir = scratch("wrdata-short");
        let text = HEADER_AND_ROWS.replace("-3.19996813e+00 ", "");
        let path = write(&dir, "short.dat", &text);
        let message = failure(read_wrdata(&path));
        assert!(message.contains("short.dat:3:"), "{message}");
        assert!(
            message.contains("2 numbers") && message.contains("3 names"),
            "{message}"
        );
    }

    #[test]
    fn wrdata_long_row() {
        eprintln!("wrdata: a row one number long");
        let dir = scratch("wrdata-long");
        let text = HEADER_AND_ROWS.replace("3.29020132e+00", "3.29020132e+00  1.00000000e+00");
        let path = write(&dir, "long.dat", &text);
        let message = failure(read_wrdata(&path));
        assert!(message.contains("long.dat:2:"), "{message}");
        assert!(message.contains("4 numbers"), "{message}");
    }

    #[test]
    fn wrdata_garbled_numbers() {
        for garbled in ["1.2.3e+00", "abc", "1.0e", "3.3e+00x", "--1.0"] {
            eprintln!("wrdata: garbled number {garbled}");
            let dir = scratch(&format!("wrdata-garbled-{}", garbled.len()));
            let text = HEADER_AND_ROWS.replace("-3.19996813e+00", garbled);
            let path = write(&dir, "garbled.dat", &text);
            let message = failure(read_wrdata(&path));
            assert!(message.contains("garbled.dat:3:"), "{message}");
            assert!(
                message.contains(garbled) && message.contains("v(pad)"),
                "{message}"
            );
        }
    }

    #[test]
    fn wrdata_non_finite_values() {
        for value in ["nan", "-nan", "inf", "-inf", "1e999"] {
            eprintln!("wrdata: non-finite value {value}");
            let dir = scratch(&format!("wrdata-nan-{}", value.len()));
            let text = HEADER_AND_ROWS.replace("3.15862711e+00", value);
            let path = write(&dir, "nan.dat", &text);
            let message = failure(read_wrdata(&path));
            assert!(message.contains("nan.dat:3:"), "{message}");
            assert!(message.contains("non-finite"), "{message}");
        }
    }

    #[test]
    fn wrdata_empty_and_header_only() {
        eprintln!("wrdata: empty file, blank lines only, header only");
        let dir = scratch("wrdata-empty");
        let empty = write(&dir, "empty.dat", "");
        let message = failure(read_wrdata(&empty));
        assert!(message.contains("empty.dat:1:"), "{message}");
        let blank = write(&dir, "blank.dat", "\n  \n\n");
        assert!(failure(read_wrdata(&blank)).contains("blank.dat:1:"));
        let header = write(&dir, "header.dat", " v-sweep         v(pad)          \n\n");
        let message = failure(read_wrdata(&header));
        assert!(
            message.contains("header.dat:1:") && message.contains("no data rows"),
            "{message}"
        );
    }

    #[test]
    fn wrdata_structure_faults() {
        let dir = scratch("wrdata-structure");

        eprintln!("wrdata: missing file");
        let message = failure(read_wrdata(&dir.join("absent.dat")));
        assert!(message.contains("absent.dat"), "{message}");

        eprintln!("wrdata: blank line between rows");
        let text = HEADER_AND_ROWS.replace("3.29020132e+00\n", "3.29020132e+00\n\n");
        let path = write(&dir, "gap.dat", &text);
        assert!(failure(read_wrdata(&path)).contains("gap.dat:3:"));

        eprintln!("wrdata: blank first line");
        let path = write(&dir, "lead.dat", &format!("\n{HEADER_AND_ROWS}"));
        assert!(failure(read_wrdata(&path)).contains("lead.dat:1:"));

        eprintln!("wrdata: numbers in place of names");
        let path = write(
            &dir,
            "names.dat",
            "-3.30000000e+00 -3.29996710e+00\n 1.0 2.0\n",
        );
        assert!(failure(read_wrdata(&path)).contains("wr_vecnames"));

        eprintln!("wrdata: bytes that are not UTF-8");
        let path = dir.join("bytes.dat");
        let mut bytes = HEADER_AND_ROWS.as_bytes().to_vec();
        bytes.extend_from_slice(b" 1.0\xff 2.0 3.0\n");
        fs::write(&path, bytes).unwrap();
        assert!(failure(read_wrdata(&path)).contains("bytes.dat:4:"));

        eprintln!("wrdata: a name with a space splits the header");
        let path = write(
            &dir,
            "space.dat",
            " v-sweep         v(a)*2 -i(v1)   v(a)-1\n 0.0 0.0 -1.0\n",
        );
        assert!(failure(read_wrdata(&path)).contains("space.dat:2:"));
    }

    #[test]
    fn data_column_lookup() {
        eprintln!("data: column and complex look-ups");
        let data = Data {
            path: PathBuf::from("ac.dat"),
            names: ["frequency", "v(b)", "v(b)", "i(v1)", "x", "i(v1)"]
                .map(String::from)
                .to_vec(),
            columns: vec![
                vec![1.0],
                vec![0.5],
                vec![-0.5],
                vec![2.0],
                vec![9.0],
                vec![3.0],
            ],
        };
        assert_eq!(data.rows(), 1);
        assert_eq!(data.complex("v(b)").unwrap(), (vec![0.5], vec![-0.5]));
        assert_eq!(data.column("frequency").unwrap(), [1.0]);

        let message = failure(data.column("v(nokit)"));
        assert!(
            message.contains("ac.dat") && message.contains("v(nokit)"),
            "{message}"
        );
        let message = failure(data.column("v(b)"));
        assert!(
            message.contains("ac.dat") && message.contains("2 times"),
            "{message}"
        );
        let message = failure(data.complex("frequency"));
        assert!(
            message.contains("ac.dat") && message.contains("1 times"),
            "{message}"
        );
        let message = failure(data.complex("i(v1)"));
        assert!(message.contains("not adjacent"), "{message}");
        assert!(failure(data.complex("v(nokit)")).contains("0 times"));
    }

    // Sweep check

    #[test]
    fn sweep_of_planned_points() {
        eprintln!("sweep: 100 rows from -1.65 V to 3.3 V");
        let dir = scratch("sweep-good");
        let data = sweep_file(&dir, "sweep.dat", &sweep_rows(-1.65, 3.3, 100));
        check_sweep(&data, "v-sweep", &planned(-1.65, 3.3, 100)).expect("planned sweep");
    }

    #[test]
    fn sweep_row_count() {
        let dir = scratch("sweep-count");
        for points in [99, 101] {
            eprintln!("sweep: {points} rows where 100 are planned");
            let data = sweep_file(
                &dir,
                &format!("sweep{points}.dat"),
                &sweep_rows(-1.65, 3.3, points),
            );
            let message = failure(check_sweep(&data, "v-sweep", &planned(-1.65, 3.3, 100)));
            assert!(message.contains(&format!("sweep{points}.dat")), "{message}");
            assert!(
                message.contains(&format!("{points} rows")) && message.contains("100"),
                "{message}"
            );
        }
    }

    #[test]
    fn sweep_last_point() {
        let dir = scratch("sweep-last");
        for (offset, passes) in [
            (-1.1e-3, false),
            (-0.9e-3, true),
            (1.1e-3, false),
            (0.9e-3, true),
        ] {
            eprintln!("sweep: last point {offset:+e} V from stop");
            let mut rows = sweep_rows(-1.65, 3.3, 100);
            rows[99][0] = 3.3 + offset;
            let data = sweep_file(&dir, "last.dat", &rows);
            let result = check_sweep(&data, "v-sweep", &planned(-1.65, 3.3, 100));
            if passes {
                result.expect("inside 1 mV");
            } else {
                let message = failure(result);
                assert!(
                    message.contains("last.dat") && message.contains("ends at"),
                    "{message}"
                );
            }
        }
    }

    #[test]
    fn sweep_first_point() {
        let dir = scratch("sweep-first");
        for (offset, passes) in [
            (1.1e-3, false),
            (-1.1e-3, false),
            (0.9e-3, true),
            (-0.9e-3, true),
        ] {
            eprintln!("sweep: first point {offset:+e} V from start");
            let mut rows = sweep_rows(-1.65, 3.3, 100);
            rows[0][0] = -1.65 + offset;
            let data = sweep_file(&dir, "first.dat", &rows);
            let result = check_sweep(&data, "v-sweep", &planned(-1.65, 3.3, 100));
            if passes {
                result.expect("inside 1 mV");
            } else {
                let message = failure(result);
                assert!(
                    message.contains("first.dat") && message.contains("starts at"),
                    "{message}"
                );
            }
        }
    }

    #[test]
    fn sweep_must_rise() {
        let dir = scratch("sweep-rise");

        eprintln!("sweep: two points out of order");
        let mut rows = sweep_rows(-1.65, 3.3, 100);
        rows.swap(40, 41);
        let data = sweep_file(&dir, "swap.dat", &rows);
        let message = failure(check_sweep(&data, "v-sweep", &planned(-1.65, 3.3, 100)));
        assert!(message.contains("swap.dat:43:"), "{message}");

        eprintln!("sweep: a repeated point");
        let mut rows = sweep_rows(-1.65, 3.3, 100);
        rows[61][0] = rows[60][0];
        let data = sweep_file(&dir, "repeat.dat", &rows);
        assert!(failure(check_sweep(&data, "v-sweep", &planned(-1.65, 3.3, 100))).contains("repeat.dat:63:"));

        eprintln!("sweep: nested sweep restarts the scale");
        let mut rows = sweep_rows(-1.65, 3.3, 50);
        rows.extend(sweep_rows(-1.65, 3.3, 50));
        let data = sweep_file(&dir, "nested.dat", &rows);
        assert!(failure(check_sweep(&data, "v-sweep", &planned(-1.65, 3.3, 100))).contains("nested.dat:52:"));

        eprintln!("sweep: NaN placed in a scale built by hand");
        let mut data = sweep_file(&dir, "hand.dat", &sweep_rows(-1.65, 3.3, 100));
        data.columns[0][99] = f64::NAN;
        assert!(failure(check_sweep(&data, "v-sweep", &planned(-1.65, 3.3, 100))).contains("ends at NaN"));
        data.columns[0][99] = 3.3;
        data.columns[0][50] = f64::NAN;
        assert!(failure(check_sweep(&data, "v-sweep", &planned(-1.65, 3.3, 100))).contains("hand.dat:52:"));

        eprintln!("sweep: missing scale column and reversed limits");
        let data = sweep_file(&dir, "scale.dat", &sweep_rows(-1.65, 3.3, 100));
        assert!(failure(check_sweep(&data, "v(nokit)", &planned(-1.65, 3.3, 100))).contains("v(nokit)"));
        assert!(failure(check_sweep(&data, "v-sweep", &planned(3.3, -1.65, 100))).contains("scale.dat"));
        assert!(failure(check_sweep(&data, "v-sweep", &planned(f64::NAN, 3.3, 100))).contains("scale.dat"));
    }

    #[test]
    fn sweep_rows_on_their_planned_points() {
        let dir = scratch("sweep-points");
        let mut points = planned(-1.65, 3.3, 100);
        points.extend([3.305, 3.31]);
        points.sort_by(f64::total_cmp);
        let rows: Vec<Vec<f64>> = points.iter().map(|&voltage| vec![voltage, voltage * 0.999, -voltage / 1e3]).collect();
        let data = sweep_file(&dir, "uneven.dat", &rows);
        check_sweep(&data, "v-sweep", &points).expect("uneven plan");
        for (offset, passes) in [(1.1e-3, false), (-1.1e-3, false), (0.9e-3, true), (-0.9e-3, true)] {
            eprintln!("sweep: a middle row {offset:+e} V from its planned point");
            let mut moved = points.clone();
            moved[40] += offset;
            let result = check_sweep(&data, "v-sweep", &moved);
            if passes {
                result.expect("inside 1 mV");
            } else {
                let message = failure(result);
                assert!(message.contains("uneven.dat:42:") && message.contains("planned point"), "{message}");
            }
        }

        eprintln!("sweep: a plan that does not rise is refused");
        let mut bent = points.clone();
        bent.swap(10, 11);
        assert!(failure(check_sweep(&data, "v-sweep", &bent)).contains("rising finite points"));
        assert!(failure(check_sweep(&data, "v-sweep", &[])).contains("rising finite points"));
    }

    // Transient check

    #[test]
    fn transient_end_time() {
        let dir = scratch("transient-end");
        let stop = 100e-9;

        eprintln!("transient: ends at its stop");
        check_transient(&transient_file(&dir, "full.dat", stop, stop), stop).expect("full run");

        eprintln!("transient: ends 1 ns early");
        let data = transient_file(&dir, "early.dat", stop, stop - 1e-9);
        let message = failure(check_transient(&data, stop));
        assert!(
            message.contains("early.dat") && message.contains("9.9e-8"),
            "{message}"
        );

        eprintln!("transient: relative limit of 1e-6 on either side");
        for (last, passes) in [
            (stop * (1.0 - 0.9e-6), true),
            (stop * (1.0 - 1.1e-6), false),
            (stop * (1.0 + 0.9e-6), true),
            (stop * (1.0 + 1.1e-6), false),
        ] {
            let result = check_transient(&transient_file(&dir, "relative.dat", stop, last), stop);
            assert_eq!(result.is_ok(), passes, "last time {last:e}");
        }

        eprintln!("transient: 1 fs floor for a short run");
        let short = 100e-12;
        for (last, passes) in [(short - 0.9e-15, true), (short - 1.1e-15, false)] {
            let result = check_transient(&transient_file(&dir, "floor.dat", short, last), short);
            assert_eq!(result.is_ok(), passes, "last time {last:e}");
        }
    }

    #[test]
    fn transient_time_order() {
        let dir = scratch("transient-order");
        let stop = 10e-9;

        eprintln!("transient: repeated time point passes");
        let rows = vec![
            vec![0.0, 0.0],
            vec![1e-9, 0.5],
            vec![1e-9, 0.6],
            vec![stop, 1.0],
        ];
        let path = write(&dir, "repeat.dat", &wrdata_text(&["time", "v(pad)"], &rows));
        check_transient(&read_wrdata(&path).unwrap(), stop).expect("equal times allowed");

        eprintln!("transient: time falls");
        let rows = vec![
            vec![0.0, 0.0],
            vec![2e-9, 0.5],
            vec![1e-9, 0.6],
            vec![stop, 1.0],
        ];
        let path = write(&dir, "fall.dat", &wrdata_text(&["time", "v(pad)"], &rows));
        let message = failure(check_transient(&read_wrdata(&path).unwrap(), stop));
        assert!(
            message.contains("fall.dat:4:") && message.contains("2e-9"),
            "{message}"
        );

        eprintln!("transient: NaN placed in the time column by hand");
        let mut data = read_wrdata(&path).unwrap();
        data.columns[0] = vec![0.0, f64::NAN, stop];
        data.columns[1] = vec![0.0, 0.5, 1.0];
        assert!(failure(check_transient(&data, stop)).contains("fall.dat:3:"));
        data.columns[0] = vec![0.0, 1e-9, f64::NAN];
        let message = failure(check_transient(&data, stop));
        assert!(
            message.contains("fall.dat:4:") && message.contains("NaN"),
            "{message}"
        );

        eprintln!("transient: no time column");
        let data = sweep_file(&dir, "sweep.dat", &sweep_rows(0.0, 1.0, 10));
        assert!(failure(check_transient(&data, stop)).contains("`time`"));
    }

    // Log check, single lines

    /// Lines copied from ngspice-45 logs, each of which must fail.
    const FAILING_LINES: [(&str, &str); 10] = [
        ("dc simulation(s) aborted", "simulation aborted"),
        ("tran simulation(s) aborted", "simulation aborted"),
        (
            "doAnalyses: TRAN:  Timestep too small; time = 4e-09, timestep = 1.25e-24: trouble with dmod-instance d1",
            "timestep too small",
        ),
        ("Error on line 4 or its substitute:", "error"),
        ("Error: Transient op failed, timestep too small", "error"),
        ("ERROR: fatal error in ngspice, exit(1)", "error"),
        (" meas tran tcross when v(a)=2 rise=1 failed!", "measurement failed"),
        ("\tmeasure 'tbad'  failed", "measurement failed"),
        ("wrdta: no such command available in ngspice", "unknown control command"),
        (
            "Note: vramp: dc value used for op instead of transient time=0 value.",
            "away from its operating point",
        ),
    ];

    #[test]
    fn log_failing_lines() {
        let dir = scratch("log-lines");
        for (line, fault) in FAILING_LINES {
            eprintln!("log: {line:?} fails");
            let path = write(&dir, "line.log", &format!("\nCircuit: lines\n\n{line}\n"));
            let message = failure(check_log(&path));
            assert!(
                message.contains("line.log:4:") && message.contains(fault),
                "{message}"
            );
        }
    }

    #[test]
    fn log_passing_lines() {
        let dir = scratch("log-pass");
        for line in [
            "Warning: Model issue on line 4 :",
            "unrecognized parameter (tref) - ignored",
            "Warning: Dynamic gmin stepping failed",
            "Warning from checkvalid: vector tcross is not available or has zero length.",
            " Copies=3 Evals=2 Placeholders=0 Symbols=4 Errors=0",
            "    This may cause subsequent errors.",
            "ErrorCount = 0",
            "v(my_ERROR_node) = 1.0",
            "tgood               =  1.500000e-09",
            " Reference value :  1.00000e-09\r Reference value :  2.00000e-09\r",
        ] {
            eprintln!("log: {line:?} passes");
            let path = write(&dir, "line.log", &format!("\nCircuit: lines\n{line}\n"));
            check_log(&path).expect("harmless line");
        }
    }

    #[test]
    fn log_without_a_run() {
        let dir = scratch("log-empty");

        eprintln!("log: missing file");
        assert!(failure(check_log(&dir.join("absent.log"))).contains("absent.log"));

        eprintln!("log: empty file");
        let path = write(&dir, "empty.log", "\n\n");
        assert!(failure(check_log(&path)).contains("empty.log"));

        eprintln!("log: no Circuit line");
        let path = write(
            &dir,
            "bare.log",
            "\nNote: No compatibility mode selected!\n",
        );
        assert!(failure(check_log(&path)).contains("bare.log"));
    }

    // Real ngspice runs

    const GOOD_DECK: &str = "good sweep and transient
v1 a 0 1
r1 a 0 1k
c1 a 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc v1 -1.65 3.3 0.05
wrdata sweep.dat v(a) i(v1)
tran 10p 7.3n
wrdata tran.dat v(a)
.endc
.end
";

    #[test]
    fn ngspice_good_run() {
        eprintln!("ngspice: good sweep and transient");
        let dir = scratch("ngspice-good");
        let (log, success) = run_ngspice(&dir, "good", GOOD_DECK);
        assert!(success, "ngspice failed, see {}", log.display());
        check_log(&log).expect("good log");
        let sweep = read_wrdata(&dir.join("sweep.dat")).expect("sweep result");
        check_sweep(&sweep, "v-sweep", &planned(-1.65, 3.3, 100)).expect("good sweep");
        let transient = read_wrdata(&dir.join("tran.dat")).expect("transient result");
        check_transient(&transient, 7.3e-9).expect("good transient");
    }

    #[test]
    fn ngspice_model_warning() {
        eprintln!("ngspice: unrecognized model parameter warning passes");
        let dir = scratch("ngspice-warning");
        let deck = "model warning
v1 a 0 1
r1 a 0 rload r=1k
.model rload r tref=30
.control
set num_threads=1
op
print i(v1)
.endc
.end
";
        let (log, _) = run_ngspice(&dir, "warning", deck);
        let text = fs::read_to_string(&log).unwrap();
        assert!(
            text.contains("unrecognized parameter (tref) - ignored"),
            "{text}"
        );
        check_log(&log).expect("warning only");
    }

    #[test]
    fn ngspice_aborted_sweep() {
        eprintln!("ngspice: aborted DC sweep");
        let dir = scratch("ngspice-abort");
        let deck = "aborted dc sweep
v1 a 0 0
d1 a 0 dmod
.model dmod d is=1e-14
.option itl2=2
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc v1 0 100 1
wrdata abort.dat v(a) i(v1)
.endc
.end
";
        let (log, _) = run_ngspice(&dir, "abort", deck);
        let text = fs::read_to_string(&log).unwrap();
        assert!(text.contains("dc simulation(s) aborted"), "{text}");
        assert!(failure(check_log(&log)).contains("abort.log:"));

        eprintln!("ngspice: short file from the aborted sweep");
        let data = read_wrdata(&dir.join("abort.dat")).expect("short but well-formed file");
        let message = failure(check_sweep(&data, "v-sweep", &planned(0.0, 100.0, 101)));
        assert!(message.contains("rows"), "{message}");
    }

    #[test]
    fn ngspice_timestep_too_small() {
        eprintln!("ngspice: timestep too small");
        let dir = scratch("ngspice-timestep");
        let deck = "timestep too small
v1 a 0 pulse(0 1000 1n 1f 1f 1n 2n)
d1 a b dmod
l1 b 0 1p
c1 b 0 1f
.model dmod d is=1e-14 n=0.1
.option itl4=2
.control
set num_threads=1
tran 1p 10n
.endc
.end
";
        let (log, _) = run_ngspice(&dir, "timestep", deck);
        let text = fs::read_to_string(&log).unwrap();
        assert!(text.contains("Timestep too small"), "{text}");
        assert!(failure(check_log(&log)).contains("timestep.log:"));
    }

    #[test]
    fn ngspice_error_line() {
        eprintln!("ngspice: error on a bad netlist line");
        let dir = scratch("ngspice-error");
        let deck = "bad line
v1 a 0 1
r1 a 0 1k
q1 a b
.control
set num_threads=1
op
.endc
.end
";
        let (log, _) = run_ngspice(&dir, "error", deck);
        let message = failure(check_log(&log));
        assert!(
            message.contains("error.log:") && message.contains("error"),
            "{message}"
        );
    }

    #[test]
    fn ngspice_failed_measure() {
        eprintln!("ngspice: meas whose condition never happens");
        let dir = scratch("ngspice-meas");
        let deck = "failed meas
v1 a 0 pulse(0 1 1n 1n 1n 5n 20n)
r1 a 0 1k
.control
set num_threads=1
tran 10p 10n
meas tran tcross when v(a)=2 rise=1
.endc
.end
";
        let (log, success) = run_ngspice(&dir, "meas", deck);
        assert!(success, "ngspice exits 0 after a failed meas");
        let text = fs::read_to_string(&log).unwrap();
        assert!(text.contains("rise=1 failed!"), "{text}");
        assert!(failure(check_log(&log)).contains("meas.log:"));
    }

    #[test]
    fn ngspice_unknown_command() {
        eprintln!("ngspice: misspelt control command");
        let dir = scratch("ngspice-command");
        let deck = "unknown command
v1 a 0 1
r1 a 0 1k
.control
set num_threads=1
op
wrdta out.dat v(a)
.endc
.end
";
        let (log, success) = run_ngspice(&dir, "command", deck);
        assert!(success, "ngspice exits 0 after an unknown command");
        let message = failure(check_log(&log));
        assert!(
            message.contains("command.log:") && message.contains("wrdta"),
            "{message}"
        );
    }

    #[test]
    fn ngspice_non_finite_output() {
        eprintln!("ngspice: wrdata of inf and -nan");
        let dir = scratch("ngspice-nan");
        let deck = "non-finite values
v1 a 0 1
r1 a 0 1k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc v1 0 2 1
let big = v(a)*1e300*1e300
let gap = big - big
wrdata nan.dat big gap
.endc
.end
";
        let (log, _) = run_ngspice(&dir, "nan", deck);
        check_log(&log).expect("ngspice reports nothing for non-finite vectors");
        let message = failure(read_wrdata(&dir.join("nan.dat")));
        assert!(
            message.contains("nan.dat:3:") && message.contains("non-finite"),
            "{message}"
        );
    }

    #[test]
    fn ngspice_ac_pair() {
        eprintln!("ngspice: AC result at the RC corner");
        let dir = scratch("ngspice-ac");
        let deck = "ac pair
v1 in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 1u
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 1 159.154943 159.154943
wrdata ac.dat v(out) i(v1)
.endc
.end
";
        let (log, _) = run_ngspice(&dir, "ac", deck);
        check_log(&log).expect("good AC log");
        let data = read_wrdata(&dir.join("ac.dat")).expect("AC result");
        let (real, imaginary) = data.complex("v(out)").expect("v(out) pair");
        assert!((real[0] - 0.5).abs() < 1e-6, "real part {}", real[0]);
        assert!(
            (imaginary[0] + 0.5).abs() < 1e-6,
            "imaginary part {}",
            imaginary[0]
        );
        assert!(failure(data.column("v(out)")).contains("2 times"));
    }

    #[test]
    fn ngspice_into_buffer_signs() {
        eprintln!("ngspice: current into the load at a sourced pin");
        let dir = scratch("ngspice-sign");
        let deck = "into buffer signs
v1 a 0 1
r1 a 0 1k
vdrive n 0 -1
vsense p n 0
d1 0 p dload
.model dload d is=1e-14 rs=100
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata sign.dat i(v1) i(vsense)
.endc
.end
";
        let (log, success) = run_ngspice(&dir, "sign", deck);
        assert!(success, "ngspice failed, see {}", log.display());
        check_log(&log).expect("good log");
        let data = read_wrdata(&dir.join("sign.dat")).expect("op result");

        // Resistor sinks 1 mA from the source
        let resistor = into_buffer(data.column("i(v1)").unwrap()[0]);
        eprintln!("  into the resistor: {resistor:e} A");
        assert!((resistor - 1e-3).abs() < 1e-9, "{resistor:e}");

        // Diode pulled below ground pushes current out of its pin
        let diode = into_buffer(data.column("i(vsense)").unwrap()[0]);
        eprintln!("  into the diode: {diode:e} A");
        assert!(diode < -1e-3, "{diode:e}");
    }
}
