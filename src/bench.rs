//! Sign-off bench

use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};

use crate::case::{Case, Class, Column, Corner, PackageFile};
use crate::characterise;
use crate::deck::{self, Models, Pinout, Sweep};
use crate::job::{self, Options};
use crate::ngspice::{self, Job};
use crate::proof;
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

/// Signoff's corner, header, netlist and run folder, checked against the case.
pub struct SignoffCorner {
    pub corner: Corner,
    pub header: PathBuf,
    pub netlist: PathBuf,
    pub folder: PathBuf,
}

/// Read signoff's corner from the environment; it must be one of the case's corners.
pub fn signoff_corner(case: &Case, case_path: &Path) -> Result<SignoffCorner> {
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

    Ok(SignoffCorner { corner, header, netlist, folder })
}

/// `efferent-drive bench`: the CI sample's models from the main job's runs, judged against fresh high-impedance sweeps at signoff's corner.
pub fn run(case_path: &Path, options: &Options) -> Result<()> {
    let case = Case::load(case_path)?;
    let SignoffCorner { corner, header, netlist, folder } = signoff_corner(&case, case_path)?;

    // Models as the main job wrote them, from its cached runs
    let manifest = job::read_manifest(&options.build.join("ibis"), &case)?;
    let same = |path: &Path| path.canonicalize().with_context(|| format!("cannot find {}", path.display()));
    if same(&manifest.case)? != same(case_path)? {
        bail!("the main job's models were made from {}, not {}", manifest.case.display(), case_path.display());
    }
    let chosen = manifest.all();
    eprintln!("bench: models of {} from the main job's runs", chosen.join(", "));
    let package = PackageFile::load(&case.package_path())?;
    let prepared = job::prepare(&case, &options.build)?;
    let pinout = job::with_pad_net(Pinout::new(&case, &prepared.ports)?, &options.build)?;
    // Each corner's bench copies the cached runs into a folder of its own, because signoff runs the corners at once
    let main_folder = folder.join("main");
    let folder_of = move |configuration: &str, corner: &str| main_folder.join(configuration).join(corner);
    let all: Vec<String> = case.corners.iter().map(|corner| corner.name.clone()).collect();
    let kit = Models::Kit { library: case.models_path()? };
    let job::Characterised { sessions: main, failures, .. } = job::characterise(&case, &chosen, &all, &kit, &prepared.path, &pinout, options, &folder_of)?;
    if let Some((configuration, corner, error)) = failures.first() {
        bail!("main-job run {}/{} failed: {}", configuration, corner, error);
    }

    // Rerun at this corner, from signoff's header and netlist, the analyses behind the printed figures: the
    // high-impedance sweep, which the driver-off session runs once for every configuration, and every state's
    // sweep at the midpoints of the tables' grid
    eprintln!("bench: fresh high-impedance sweep and unseen points at {} from signoff's header and netlist", corner.name);
    let signoff_ports = ports(&netlist, &case.cell)?;
    let signoff_pinout = job::with_pad_net(Pinout::new(&case, &signoff_ports)?, &options.build)?;
    let signoff_models = Models::Header(header.clone());
    let off_configuration = case.configuration(&case.driver_off)?;
    let plan = deck::SweepPlan::tables(&case.simulation, &corner, &[Sweep::HighImpedance])?;
    let off_unseen = deck::SweepPlan::unseen(&case.simulation, &corner, &[Sweep::HighImpedance])?;
    let deck = deck::sweep_session(&case, off_configuration, &corner, &signoff_models, &netlist, &signoff_pinout, &[plan.clone(), off_unseen.clone()])?;
    let mut fresh_jobs = vec![Job {
        name: format!("fresh/{}/{}", crate::case::DRIVER_OFF, corner.name),
        folder: folder.join("fresh").join(crate::case::DRIVER_OFF),
        deck,
        outputs: plan.outputs().into_iter().chain(off_unseen.outputs()).collect(),
    }];
    let mut unseen_plans = Vec::new();
    for name in &chosen {
        let configuration = case.configuration(name)?;
        let driven: Vec<Sweep> = Sweep::of(configuration).into_iter().filter(|sweep| *sweep != Sweep::HighImpedance).collect();
        if driven.is_empty() {
            continue;
        }
        let unseen = deck::SweepPlan::unseen(&case.simulation, &corner, &driven)?;
        let deck = deck::sweep_session(&case, configuration, &corner, &signoff_models, &netlist, &signoff_pinout, std::slice::from_ref(&unseen))?;
        fresh_jobs.push(Job { name: format!("unseen/{}/{}", name, corner.name), folder: folder.join("unseen").join(name), deck, outputs: unseen.outputs() });
        unseen_plans.push((name.clone(), unseen));
    }
    let mut outcomes = ngspice::run_all(&fresh_jobs, options.workers, &options.cache)?.into_iter();
    let off_outcome = outcomes.next().context("no outcome of the fresh sweep")?.with_context(|| format!("bench run of the high-impedance sweep at {} failed", corner.name))?;
    let fresh_sweeps = characterise::read_sweeps(&plan, &signoff_pinout, &off_outcome.folder).with_context(|| format!("bench run of the high-impedance sweep at {}", corner.name))?.sweeps;
    let mut unseen_sweeps = characterise::read_pad_sweeps(&off_unseen, &signoff_pinout, &off_outcome.folder).with_context(|| format!("bench's unseen points of the high-impedance sweep at {}", corner.name))?;
    let mut driven_sweeps = Vec::new();
    for ((name, plan), outcome) in unseen_plans.iter().zip(outcomes) {
        let outcome = outcome.with_context(|| format!("bench run of {}'s unseen points at {} failed", name, corner.name))?;
        let sweeps = characterise::read_pad_sweeps(plan, &signoff_pinout, &outcome.folder).with_context(|| format!("bench's unseen points of {} at {}", name, corner.name))?;
        driven_sweeps.push((name.clone(), sweeps));
    }
    let (_, off_v, off_current) = unseen_sweeps.pop().context("the fresh session wrote no unseen points")?;

    let column = [Column::Typ, Column::Min, Column::Max]
        .iter()
        .position(|column| case.corner_of(*column).name == corner.name)
        .context("corner has no column")?;
    let mut endpoints = Vec::new();
    let mut splits = Vec::new();
    for configuration in &chosen {
        let runs: Vec<_> = main.iter().filter(|session| &session.configuration == configuration).map(|session| session.run.clone()).collect();
        let ordered = characterise::columns(&case, configuration, &runs)?;
        let (file, figures) = characterise::model(&case, case.configuration(configuration)?, ordered, &package.columns(), Vec::new())?;
        let these: Vec<f64> = figures.endpoint_pct.iter().map(|(_, values)| values[column]).collect();
        let gnd = file.model.gnd_clamp.as_ref().context("no [GND Clamp]")?;
        let power = file.model.power_clamp.as_ref().context("no [POWER Clamp]")?;
        let this_split = table::clamp_split_error_pct(
            (&gnd.v, gnd.column(column)),
            (&power.v, power.column(column)),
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

    // Unseen points: every state of every model, its tables added as an IBIS simulator adds them
    let mut unseen_errors = Vec::new();
    for name in &chosen {
        let file = crate::reader::read(&manifest.model(&options.build.join("ibis"), name))?;
        let model = &file.model;
        let gnd = model.gnd_clamp.as_ref().context("no [GND Clamp]")?;
        let power = model.power_clamp.as_ref().context("no [POWER Clamp]")?;
        let mut states: Vec<(Sweep, &[f64], &[f64])> = vec![(Sweep::HighImpedance, &off_v, &off_current)];
        if let Some((_, sweeps)) = driven_sweeps.iter().find(|(driven, _)| driven == name) {
            states.extend(sweeps.iter().map(|(sweep, v, current)| (*sweep, &v[..], &current[..])));
        }
        for (sweep, v, current) in states {
            let driver = match sweep {
                Sweep::HighImpedance => None,
                Sweep::Low => {
                    let table = model.pulldown.as_ref().with_context(|| format!("{} has no [Pulldown]", name))?;
                    Some(table::Driver::Pulldown(&table.v, table.column(column)))
                }
                Sweep::High => {
                    let table = model.pullup.as_ref().with_context(|| format!("{} has no [Pullup]", name))?;
                    Some(table::Driver::Pullup(&table.v, table.column(column)))
                }
            };
            let tables = table::StateTables { gnd: (&gnd.v, gnd.column(column)), power: (&power.v, power.column(column)), driver };
            let (error, at) = table::state_error_pct(&tables, corner.vddio, v, current, table::UNSEEN_FLOOR)
                .with_context(|| format!("unseen points of {} {} at {}", name, sweep.label(), corner.name))?;
            println!("* {} at {}: {} tables at {} unseen points, worst {:.3}% at {:.3} V", name, corner.name, sweep.label(), v.len(), error, at);
            unseen_errors.push(error);
        }
    }

    // Closure: every written fixture table played back on its own fixture at this corner's column (RV-11)
    let ibis_folder = options.build.join("ibis");
    let mut closure_jobs = Vec::new();
    let mut closure_runs = Vec::new();
    for name in &chosen {
        let playback = job::write_playback(&manifest.model(&ibis_folder, name), None, &folder.join("closure").join("playback"))?;
        for (job, run) in crate::round_trip::plan(&playback.file, &playback.path, &folder.join("closure").join(name))? {
            if run.column == column {
                closure_jobs.push(job);
                closure_runs.push((name.clone(), playback.file.clone(), run));
            }
        }
    }
    let mut closures = Vec::new();
    let mut closure_failures = Vec::new();
    for ((name, file, run), outcome) in closure_runs.iter().zip(ngspice::run_all(&closure_jobs, options.workers, &options.cache)?) {
        match outcome.and_then(|outcome| crate::round_trip::figure(file, run, &outcome.folder)) {
            Ok(figure) => {
                println!("* {} at {}: closure on {} ohm to {} V, pad {:.4}% of VDDIO", name, corner.name, run.r_fixture, run.v_fixture, figure.voltage_pct);
                closures.push(figure.voltage_pct);
            }
            Err(error) => closure_failures.push(format!("{} on {} ohm to {} V: {:#}", name, run.r_fixture, run.v_fixture, error)),
        }
    }
    if let Some(failure) = closure_failures.first() {
        bail!("closure run failed: {}", failure);
    }

    let endpoint = worst(&endpoints).context("no written model has a waveform, so the endpoint figure has nothing to judge")?;
    let closure = worst(&closures).context("no written model has a waveform, so the closure figure has nothing to judge")?;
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
    println!("closure_pct = {:.4}", closure);
    println!("iv_unseen_pct = {:.4}", worst(&unseen_errors).context("no model's tables were held to unseen points")?);
    Ok(())
}

/// `efferent-drive prove`: the transistor pad and the playback of every written model on the proof loads at signoff's corner.
pub fn prove(case_path: &Path, options: &Options) -> Result<()> {
    let case = Case::load(case_path)?;
    let SignoffCorner { corner, header, netlist, folder } = signoff_corner(&case, case_path)?;

    // Models as the main job wrote them, each played back from its file alone
    let ibis_folder = options.build.join("ibis");
    let manifest = job::read_manifest(&ibis_folder, &case)?;
    let same = |path: &Path| path.canonicalize().with_context(|| format!("cannot find {}", path.display()));
    if same(&manifest.case)? != same(case_path)? {
        bail!("the main job's models were made from {}, not {}", manifest.case.display(), case_path.display());
    }
    let mut playbacks = Vec::new();
    for name in manifest.all() {
        let playback = job::write_playback(&manifest.model(&ibis_folder, &name), None, &folder.join("playback"))?;
        playbacks.push((name, playback.path));
    }
    let package = PackageFile::load(&case.package_path())?.columns();
    let pinout = job::with_pad_net(Pinout::new(&case, &ports(&netlist, &case.cell)?)?, &options.build)?;
    let setup = proof::Setup {
        case: &case,
        corner: &corner,
        models: Models::Header(header),
        netlist,
        pinout,
        package,
        playbacks,
        folder: folder.join("runs"),
    };
    let fine = corner.column == Column::Typ;
    eprintln!(
        "prove: {} at {} on the proof loads{}",
        manifest.all().join(", "),
        corner.name,
        if fine { ", with the fine-step reference of each class" } else { "" }
    );
    let outcome = proof::run(&setup, fine, options)?;

    // Every line first, so that a failed run still shows what did run
    for row in &outcome.rows {
        let figures = &row.figures;
        println!(
            "* {} at {} on {}, {} edge, {}: pad {:.3}%, crossing {:.3}% ({:.1} ps of {:.1} ps{}), VDDIO {:.4} mA, VSSIO {:.4} mA",
            row.configuration,
            row.corner,
            row.load,
            figures.edge.name(),
            row.side.name(),
            figures.pad_pct,
            figures.crossing_pct,
            1e12 * figures.crossing_error,
            1e12 * figures.delay,
            if figures.crossed { "" } else { ", never crossed: the window's end stands in" },
            1e3 * figures.vddio,
            1e3 * figures.vssio
        );
    }
    for row in &outcome.step {
        let figures = &row.figures;
        let crossing = if figures.crossing_error.is_finite() {
            format!("crossing {:.2} ps", 1e12 * figures.crossing_error)
        } else {
            format!("crossing after the fine run's end ({:.1} ns after the input edge)", 1e9 * figures.delay)
        };
        println!(
            "* step error of {} at {} on {}, {} edge, against {} ps steps over its first {:.1} ns: pad {:.3}%, {}, VDDIO {:.4} mA, VSSIO {:.4} mA",
            row.configuration,
            row.corner,
            row.load,
            figures.edge.name(),
            1e12 * case.proof.fine_step,
            1e9 * case.proof.windows.iter().find(|window| window.class == row.class && window.edge == figures.edge.name()).map_or(f64::NAN, |window| window.fine_span),
            figures.pad_pct,
            crossing,
            1e3 * figures.vddio,
            1e3 * figures.vssio
        );
    }
    let report = proof::write_report(&options.build.join("report").join("proof"), &corner, &outcome)?;
    eprintln!("prove: report {}", report.display());
    if !outcome.failures.is_empty() {
        for failure in &outcome.failures {
            eprintln!("error: {}", failure);
        }
        bail!("{} proof runs failed", outcome.failures.len());
    }

    // Every configuration must have a figure on every load and edge
    for name in &manifest.all() {
        let configuration = case.configuration(name)?;
        let expected = 2 * 2 * proof::loads_of(&case, configuration.class).len();
        let found = outcome.rows.iter().filter(|row| &row.configuration == name).count();
        if found != expected {
            bail!("{} has {} proof figures at {} where its loads and edges give {}", name, found, corner.name, expected);
        }
    }

    // One figure per class and quantity, the written models' apart from those left out
    let mut classes: Vec<Class> = Vec::new();
    for name in manifest.all() {
        let class = case.configuration(&name)?.class;
        if !classes.contains(&class) {
            classes.push(class);
        }
    }
    for class in &classes {
        if !outcome.rows.iter().any(|row| row.class == *class && manifest.written.contains(&row.configuration)) {
            println!("* {}: no written configuration, so no gating figure", class);
        }
        for (name, value) in proof::class_figures(&outcome.rows, *class, &manifest.written, &manifest.left_out)? {
            println!("{} = {:.4}", name, value);
        }
    }
    for name in &manifest.left_out {
        for side in [proof::Side::Playback, proof::Side::Strict] {
            let worst = proof::worst(outcome.rows.iter().filter(|row| &row.configuration == name && row.side == side))?;
            println!(
                "* left out by signoff/pending, {} at {}, {}: pad {:.3}%, crossing {:.3}%, VDDIO {:.4} mA, VSSIO {:.4} mA",
                name,
                corner.name,
                side.name(),
                worst.pad_pct,
                worst.crossing_pct,
                1e3 * worst.vddio,
                1e3 * worst.vssio
            );
        }
    }
    let left: Vec<&str> = case
        .configurations
        .iter()
        .map(|configuration| configuration.name.as_str())
        .filter(|name| !manifest.all().iter().any(|known| known == name))
        .collect();
    println!("* proved in this run: {}", manifest.written.join(", "));
    println!("* measured and left out: {}", if manifest.left_out.is_empty() { "none".to_string() } else { manifest.left_out.join(", ") });
    println!("* not characterised in this run: {}", if left.is_empty() { "none".to_string() } else { left.join(", ") });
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
