//! Sign-off bench

use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};

use crate::case::{Case, Column, PackageFile};
use crate::characterise;
use crate::deck::{self, Models, Pinout, Sweep};
use crate::ibis;
use crate::job::{self, Options};
use crate::ngspice::{self, Job};
use crate::table::{self, CURRENT_FLOOR};

fn variable(name: &str) -> Result<String> {
    std::env::var(name).with_context(|| format!("the environment variable {} is not set; the bench runs under signoff", name))
}

fn number(name: &str) -> Result<f64> {
    let text = variable(name)?;
    text.trim().parse::<f64>().with_context(|| format!("{} = {} is not a number", name, text))
}

/// Ports of `cell` from a netlist file and the files it includes.
pub fn ports(path: &Path, cell: &str) -> Result<Vec<String>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read netlist {}", path.display()))?;
    let folder = path.parent().unwrap_or(Path::new("."));
    let mut joined: Vec<String> = Vec::new();
    for line in text.lines() {
        if let Some(rest) = line.strip_prefix('+') {
            if let Some(last) = joined.last_mut() {
                last.push(' ');
                last.push_str(rest);
                continue;
            }
        }
        joined.push(line.to_string());
    }
    for line in &joined {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() >= 2 && words[0].eq_ignore_ascii_case(".subckt") && words[1] == cell {
            return Ok(words[2..].iter().take_while(|word| !word.contains('=')).map(|word| word.to_string()).collect());
        }
        if words.len() >= 2 && (words[0].eq_ignore_ascii_case(".include") || words[0].eq_ignore_ascii_case(".inc")) {
            let target = words[1].trim_matches('"').trim_matches('\'');
            let target = if Path::new(target).is_absolute() { PathBuf::from(target) } else { folder.join(target) };
            if let Ok(found) = ports(&target, cell) {
                return Ok(found);
            }
        }
    }
    bail!("netlist {} defines no subcircuit {}", path.display(), cell)
}

/// The greatest of some figures; an empty list or a figure that is not a number fails.
pub fn worst(values: &[f64]) -> Result<f64> {
    if let Some(bad) = values.iter().find(|value| !value.is_finite()) {
        bail!("a figure is {}", bad);
    }
    values.iter().copied().reduce(f64::max).context("there is no figure")
}

/// `efferent-drive bench`: the CI sample's models from the main job's runs, judged against fresh high-impedance sweeps at signoff's corner.
pub fn run(case_path: &Path, options: &Options) -> Result<()> {
    let case = Case::load(case_path)?;
    let corner_name = variable("SIGNOFF_CORNER")?;
    let corner = case.corner(&corner_name)?.clone();

    // Signoff's corner must be the case's
    let checks = [
        ("SIGNOFF_VDDIO", number("SIGNOFF_VDDIO")?, corner.vddio),
        ("SIGNOFF_VDD", number("SIGNOFF_VDD")?, corner.vccd),
        ("SIGNOFF_TEMP", number("SIGNOFF_TEMP")?, corner.temp),
    ];
    for (name, given, expected) in checks {
        if (given - expected).abs() > 1e-9 * expected.abs().max(1.0) {
            bail!("{} = {} but corner {} of {} has {}", name, given, corner.name, case_path.display(), expected);
        }
    }
    let process = variable("SIGNOFF_PROCESS")?;
    if process != corner.process.to_string() {
        bail!("SIGNOFF_PROCESS = {} but corner {} has process {}", process, corner.name, corner.process);
    }
    let header = PathBuf::from(variable("SIGNOFF_HEADER")?);
    let netlist = PathBuf::from(variable("SIGNOFF_NETLIST")?);
    let folder = PathBuf::from(variable("SIGNOFF_DIR")?);

    // Models as the main job wrote them, from its cached runs
    let manifest = job::read_manifest(&options.build.join("ibis"), &case)?;
    let same = |path: &Path| path.canonicalize().with_context(|| format!("cannot find {}", path.display()));
    if same(&manifest.case)? != same(case_path)? {
        bail!("the main job's models were made from {}, not {}", manifest.case.display(), case_path.display());
    }
    let chosen = manifest.written.clone();
    eprintln!("bench: models of {} from the main job's runs", chosen.join(", "));
    let package = PackageFile::load(&case.package_path())?;
    let prepared = job::prepare(&case, &options.build)?;
    let pinout = Pinout::new(&case, &prepared.ports)?;
    // Each corner's bench copies the cached runs into a folder of its own, because signoff runs the corners at once
    let main_folder = folder.join("main");
    let folder_of = move |configuration: &str, corner: &str| main_folder.join(configuration).join(corner);
    let all: Vec<String> = case.corners.iter().map(|corner| corner.name.clone()).collect();
    let kit = Models::Kit { library: case.models_path()? };
    let (main, failures) = job::characterise(&case, &chosen, &all, &kit, &prepared.path, &pinout, options, &folder_of)?;
    if let Some((configuration, corner, error)) = failures.first() {
        bail!("main-job run {}/{} failed: {}", configuration, corner, error);
    }

    // Rerun at this corner, from signoff's header and netlist, the one analysis behind a printed figure
    eprintln!("bench: fresh high-impedance sweeps at {} from signoff's header and netlist", corner.name);
    let signoff_ports = ports(&netlist, &case.cell)?;
    let signoff_pinout = Pinout::new(&case, &signoff_ports)?;
    let mut jobs = Vec::new();
    let mut plans = Vec::new();
    for name in &chosen {
        let configuration = case.configuration(name)?;
        let (deck, plan) = deck::sweep_session(&case, configuration, &corner, &Models::Header(header.clone()), &netlist, &signoff_pinout, &[Sweep::HighImpedance])?;
        jobs.push(Job { name: format!("fresh/{}/{}", name, corner.name), folder: folder.join("fresh").join(name), deck, outputs: plan.outputs() });
        plans.push(plan);
    }
    let mut fresh = Vec::new();
    for ((name, plan), outcome) in chosen.iter().zip(&plans).zip(ngspice::run_all(&jobs, options.workers, &options.cache)?) {
        let outcome = outcome.with_context(|| format!("bench run {}/{} failed", name, corner.name))?;
        let run = characterise::read_sweeps(plan, &signoff_pinout, &outcome.folder).with_context(|| format!("bench run {}/{}", name, corner.name))?;
        fresh.push(run.sweeps);
    }

    let column = [Column::Typ, Column::Min, Column::Max]
        .iter()
        .position(|column| case.corner_of(*column).name == corner.name)
        .context("corner has no column")?;
    let mut endpoints = Vec::new();
    let mut splits = Vec::new();
    for (configuration, fresh_sweeps) in chosen.iter().zip(&fresh) {
        let runs: Vec<_> = main.iter().filter(|session| &session.configuration == configuration).map(|session| session.run.clone()).collect();
        let ordered = characterise::columns(&case, configuration, &runs)?;
        let (file, figures) = characterise::model(&case, case.configuration(configuration)?, ordered, &package.columns(), Vec::new())?;
        let these: Vec<f64> = figures.endpoint_pct.iter().map(|(_, values)| values[column]).collect();
        let gnd = file.model.gnd_clamp.as_ref().context("no [GND Clamp]")?;
        let power = file.model.power_clamp.as_ref().context("no [POWER Clamp]")?;
        let pick = |table: &ibis::IvTable| match column {
            0 => table.typ.clone(),
            1 => table.min.clone(),
            _ => table.max.clone(),
        };
        let this_split = table::clamp_split_error_pct(
            (&gnd.v, &pick(gnd)),
            (&power.v, &pick(power)),
            corner.vddio,
            &fresh_sweeps.v,
            &fresh_sweeps.hiz,
            CURRENT_FLOOR,
        )?;
        if these.is_empty() {
            println!("* {} at {}: no waveforms (class {}), clamp split {:.4}%", configuration, corner.name, case.configuration(configuration)?.class, this_split);
        } else {
            let this = worst(&these).with_context(|| format!("{} endpoint", configuration))?;
            println!("* {} at {}: endpoint {:.4}%, clamp split {:.4}%", configuration, corner.name, this, this_split);
        }
        endpoints.extend(these);
        splits.push(this_split);
    }
    let endpoint = worst(&endpoints).context("no written model has a waveform, so the endpoint figure has nothing to judge")?;
    let split = worst(&splits).context("clamp split")?;
    let left: Vec<&str> = case
        .configurations
        .iter()
        .map(|configuration| configuration.name.as_str())
        .filter(|name| !chosen.iter().any(|written| written == name))
        .collect();
    println!("* characterised in this run: {}", chosen.join(", "));
    println!("* not characterised in this run: {}", if left.is_empty() { "none".to_string() } else { left.join(", ") });
    println!("endpoint_pct = {:.4}", endpoint);
    println!("clamp_split_pct = {:.4}", split);
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn worst_figure_in_every_order() {
        eprintln!("bench: the worst figure wherever it stands; an empty list and a NaN fail");
        for values in [[0.3, 0.1, 0.2], [0.1, 0.2, 0.3], [0.2, 0.3, 0.1]] {
            assert_eq!(worst(&values).unwrap(), 0.3);
        }
        assert_eq!(worst(&[-0.5]).unwrap(), -0.5);
        assert!(worst(&[]).is_err());
        assert!(worst(&[0.1, f64::NAN, 0.2]).is_err());
        assert!(worst(&[f64::INFINITY]).is_err());
    }
}
