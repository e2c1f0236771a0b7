//! Invariants on real output of the strong push-pull configuration

use std::path::{Path, PathBuf};
use std::sync::OnceLock;

use efferent_drive::case::{Case, PackageFile};
use efferent_drive::characterise::{self, CLAMP_SPLIT_LIMIT_PCT, ENDPOINT_LIMIT_PCT};
use efferent_drive::deck::{self, Models, Pinout};
use efferent_drive::job::{self, Netlist, Options, Session, Written};
use efferent_drive::ngspice::{self, Job};
use efferent_drive::parse::{self, into_buffer};
use efferent_drive::table;

const CONFIGURATION: &str = "strong_fast";

struct Real {
    case: Case,
    netlist: Netlist,
    pinout: Pinout,
    options: Options,
    sessions: Vec<Session>,
    written: Written,
}

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// Characterise strong_fast at every corner once for all tests; runs come from the shared cache when they can.
fn real() -> &'static Real {
    static REAL: OnceLock<Real> = OnceLock::new();
    REAL.get_or_init(|| {
        eprintln!("real: characterising {} at every corner (cached runs are reused)", CONFIGURATION);
        let case = Case::load(&root().join("tests/cases/gpiov2.toml")).expect("case file");
        let build = root().join("target/real");
        let mut options = Options::new(&build, None);
        options.cache = root().join("build/cache");
        let netlist = job::prepare(&case, &build).expect("prepared netlist");
        let pinout = Pinout::new(&case, &netlist.ports).expect("pinout");
        let models = Models::Kit { library: case.models_path().expect("models") };
        let corners: Vec<String> = case.corners.iter().map(|corner| corner.name.clone()).collect();
        let folder = build.clone();
        let folder_of = move |configuration: &str, corner: &str| characterise::run_folder(&folder, configuration, corner);
        let (sessions, failures) =
            job::characterise(&case, &[CONFIGURATION.to_string()], &corners, &models, &netlist.path, &pinout, &options, &folder_of)
                .expect("sessions");
        assert!(failures.is_empty(), "sessions failed: {:?}", failures);
        let package = PackageFile::load(&case.package_path()).expect("package");
        let mine: Vec<&Session> = sessions.iter().collect();
        let notes = job::notes(&case, &netlist, &mine, "ngspice", &package);
        let written = job::write_model(&case, CONFIGURATION, &sessions, notes, &package, &build.join("ibis")).expect("model");
        Real { case, netlist, pinout, options, sessions, written }
    })
}

fn session(corner: &str) -> &'static Session {
    real().sessions.iter().find(|session| session.corner == corner).expect("session")
}

#[test]
fn sweeps_run_from_minus_vcc_to_two_vcc() {
    eprintln!("real: every sweep runs from -Vcc to 2Vcc in 100 points");
    for session in &real().sessions {
        let vcc = session.run.corner.vddio;
        let v = &session.run.sweeps.v;
        assert_eq!(v.len(), 100, "{}", session.corner);
        assert!((v[0] + vcc).abs() < 1e-3, "{}: first point {}", session.corner, v[0]);
        assert!((v[99] - 2.0 * vcc).abs() < 1e-3, "{}: last point {}", session.corner, v[99]);
    }
}

#[test]
fn pullup_and_power_clamp_against_vcc_minus_vout() {
    eprintln!("real: [Pullup] and [POWER Clamp] are tabled against Vcc - Vout");
    for session in &real().sessions {
        let run = &session.run;
        let vcc = run.corner.vddio;
        let pullup = run.tables.pullup.as_ref().expect("pullup");
        let high = run.sweeps.high.as_ref().expect("high sweep");
        for (index, &v) in run.sweeps.v.iter().enumerate().step_by(11) {
            let expected = high[index] - run.sweeps.hiz[index];
            assert!((pullup.at(vcc - v) - expected).abs() <= 1e-9 + 1e-6 * expected.abs(), "{} at {} V", session.corner, v);
            let clamp = if v > vcc / 2.0 { run.sweeps.hiz[index] } else { 0.0 };
            assert!((run.tables.power_clamp.at(vcc - v) - clamp).abs() <= 1e-9 + 1e-6 * clamp.abs());
        }

        // The pullup sources current with the pad low and none with the pad at Vcc
        assert!(pullup.at(vcc) < -1e-3, "{}: pullup at Vout = 0 is {}", session.corner, pullup.at(vcc));
        assert!(pullup.at(0.0).abs() < 0.01 * pullup.at(vcc).abs(), "{}: pullup at Vout = Vcc is {}", session.corner, pullup.at(0.0));
    }
}

#[test]
fn clamp_current_is_removed_from_the_drivers() {
    eprintln!("real: clamp current is removed from [Pulldown] and [Pullup]");
    for session in &real().sessions {
        let run = &session.run;
        let vcc = run.corner.vddio;
        let low = run.sweeps.low.as_ref().expect("low sweep");
        let pulldown = run.tables.pulldown.as_ref().expect("pulldown");

        // At -Vcc nearly all of the output-low current is ground clamp
        let raw = low[0];
        let table = pulldown.y[0];
        assert!((pulldown.x[0] + vcc).abs() < 1e-3);
        assert!(raw < -1.0, "{}: output-low current at -Vcc is {}", session.corner, raw);
        assert!(table.abs() < 0.2 * raw.abs(), "{}: [Pulldown] at -Vcc is {} of {}", session.corner, table, raw);
        assert!((table - (raw - run.sweeps.hiz[0])).abs() < 1e-12 + 1e-9 * raw.abs());
    }
}

#[test]
fn currents_are_positive_into_the_buffer() {
    eprintln!("real: VSSIO current while the pulldown sinks, and the GND clamp at -1 V, are negative");
    let run = &session("tt").run;
    let low = run.low_terminals.as_ref().expect("low terminals");
    let index = run.sweeps.v.iter().position(|v| *v > 1.0).expect("a point above 1 V");
    assert!(low.pad[index] > 1e-3, "pad current into the buffer while it sinks: {}", low.pad[index]);
    assert!(low.vssio[index] < -1e-3, "VSSIO current while the pulldown sinks: {}", low.vssio[index]);
    let clamp = run.tables.gnd_clamp.at(-1.0);
    assert!(clamp < -1e-3, "GND clamp at -1 V: {}", clamp);
    let written = real().written.file.model.gnd_clamp.as_ref().expect("written GND clamp");
    assert!(table::interp(&written.v, &written.typ, -1.0) < -1e-3);
}

#[test]
fn current_balance_closes_over_every_pin() {
    eprintln!("real: pad, VDDIO, ground, core and control currents sum to zero");
    for session in &real().sessions {
        let run = &session.run;
        let bound = 1e-6 + 1e-6 * run.largest_current;
        assert!(run.balance < bound, "{}: worst balance {} A over a largest current of {} A", session.corner, run.balance, run.largest_current);
    }
}

#[test]
fn tables_hold_at_most_100_rows() {
    eprintln!("real: no written curve has more than 100 rows");
    let model = &real().written.file.model;
    for table in [&model.pulldown, &model.pullup, &model.gnd_clamp, &model.power_clamp, &model.rail_current].into_iter().flatten() {
        assert!(table.v.len() <= 100 && table.v.len() >= 2);
    }
    for waveform in model.rising.iter().chain(model.falling.iter()) {
        assert!(waveform.t.len() <= 100);
    }
}

#[test]
fn waveforms_into_fifty_ohm_to_ground_and_to_vcc() {
    eprintln!("real: rising and falling waveforms into 50 ohm to ground and to Vcc");
    let case = &real().case;
    let model = &real().written.file.model;
    for waveforms in [&model.rising, &model.falling] {
        assert_eq!(waveforms.len(), 2);
        let mut fixtures: Vec<[f64; 3]> = waveforms.iter().map(|w| [w.v_fixture.typ, w.v_fixture.min, w.v_fixture.max]).collect();
        fixtures.sort_by(|a, b| a[0].partial_cmp(&b[0]).unwrap());
        assert_eq!(fixtures[0], [0.0, 0.0, 0.0]);
        let vcc = [case.corners[0].vddio, case.corners[1].vddio, case.corners[2].vddio];
        assert_eq!(fixtures[1], vcc);
        assert!(waveforms.iter().all(|w| w.r_fixture == 50.0));
    }
}

#[test]
fn waveform_ends_lie_within_two_percent() {
    eprintln!("real: every written waveform ends within 2% of the swing of its I-V load-line level");
    let figures = &real().written.figures;
    assert_eq!(figures.endpoint_pct.len(), 4);
    for (name, values) in &figures.endpoint_pct {
        eprintln!("  {}: {:?}", name, values);
        assert!(values.iter().all(|value| *value <= ENDPOINT_LIMIT_PCT), "{}: {:?}", name, values);
    }
}

#[test]
fn clamp_tables_reproduce_the_high_impedance_sweep() {
    eprintln!("real: [GND Clamp] plus [POWER Clamp] reproduce the high-impedance sweep within 1%");
    let figures = &real().written.figures;
    eprintln!("  split error: {:?}", figures.clamp_split_pct);
    assert!(figures.clamp_split_pct.iter().all(|value| *value <= CLAMP_SPLIT_LIMIT_PCT));
}

#[test]
fn ramp_matches_a_hand_calculation() {
    eprintln!("real: [Ramp] against 20% and 80% crossings read off the raw waveform");
    let session = session("tt");
    let ramp = real().written.file.model.ramp.as_ref().expect("ramp");
    let plan_timing = {
        let case = &real().case;
        let window = case.simulation.edge_max_step * f64::from(case.simulation.edge_window_steps);
        (case.simulation.data_delay + case.simulation.data_transition / 2.0, window)
    };
    for (fixture, rising) in [("gnd", true), ("vcc", false)] {
        let found = session.run.fixtures.iter().find(|run| run.fixture.name == fixture).expect("fixture");
        let edge = if rising { &found.rising } else { &found.falling };
        let data = parse::read_wrdata(&session.outcome.folder.join(&found.fixture.file)).expect("waveform file");
        let t = data.column("time").unwrap();
        let v = data.column("v(pad)").unwrap();
        let start = if rising { plan_timing.0 } else { plan_timing.0 + plan_timing.1 };
        let low = edge.v_start + 0.2 * (edge.v_final - edge.v_start);
        let high = edge.v_start + 0.8 * (edge.v_final - edge.v_start);
        let cross = |level: f64| -> f64 {
            for index in 1..t.len() {
                if t[index] <= start {
                    continue;
                }
                let (a, b) = (v[index - 1] - level, v[index] - level);
                if a * b <= 0.0 && a != b {
                    return t[index - 1] + (t[index] - t[index - 1]) * a / (a - b);
                }
            }
            panic!("no crossing of {} V", level);
        };
        let dt = cross(high) - cross(low);
        let dv = 0.6 * (edge.v_final - edge.v_start).abs();
        let (written_dv, written_dt) = if rising { (ramp.dv_rise.typ, ramp.dt_rise.typ) } else { (ramp.dv_fall.typ, ramp.dt_fall.typ) };
        eprintln!("  {} edge: hand {:.4} V in {:.4e} s, written {:.4} V in {:.4e} s", fixture, dv, dt, written_dv, written_dt);
        assert!((written_dv - dv).abs() < 0.02 * dv);
        assert!((written_dt - dt).abs() < 0.02 * dt);
    }
}

fn operating_point(corner: &str, name: &str, pad: f64, data_level: f64, enable_level: f64) -> f64 {
    let real = real();
    let case = &real.case;
    let corner = case.corner(corner).unwrap();
    let configuration = case.configuration(CONFIGURATION).unwrap();
    let models = Models::Kit { library: case.models_path().unwrap() };
    let deck = deck::operating_point(case, configuration, corner, &models, &real.netlist.path, &real.pinout, pad, data_level, enable_level, "op.txt").unwrap();
    let folder = root().join("target/real/op").join(&corner.name).join(name);
    let job = Job { name: format!("op/{}/{}", corner.name, name), folder, deck, outputs: vec!["op.txt".into()] };
    let outcome = ngspice::run_all(&[job], 1, &real.options.cache).unwrap().remove(0).unwrap();
    let data = parse::read_wrdata(&outcome.folder.join("op.txt")).unwrap();
    into_buffer(data.column("i(vpad)").unwrap()[0])
}

#[test]
fn driver_tables_match_single_operating_points() {
    eprintln!("real: one [Pulldown] and one [Pullup] entry against operating points at tt");
    let corner = real().case.corner("tt").unwrap().clone();
    let pad = 1.0;
    let low = operating_point("tt", "low", pad, 0.0, 0.0);
    let high = operating_point("tt", "high", pad, corner.vccd, 0.0);
    let hiz = operating_point("tt", "hiz", pad, 0.0, corner.vccd);
    let model = &real().written.file.model;
    let pulldown = model.pulldown.as_ref().unwrap();
    let pullup = model.pullup.as_ref().unwrap();
    let table_low = table::interp(&pulldown.v, &pulldown.typ, pad);
    let table_high = table::interp(&pullup.v, &pullup.typ, corner.vddio - pad);
    eprintln!("  [Pulldown] at {} V: op {:.6e} A, table {:.6e} A", pad, low - hiz, table_low);
    eprintln!("  [Pullup] at Vcc - {} V: op {:.6e} A, table {:.6e} A", pad, high - hiz, table_high);
    assert!(((low - hiz) - table_low).abs() < 0.01 * table_low.abs());
    assert!(((high - hiz) - table_high).abs() < 0.01 * table_high.abs());
}

#[test]
fn output_high_at_ss_matches_an_operating_point_within_twenty_microamperes() {
    eprintln!("real: output high at ss, pad at 4.05 V: an operating point against [Pullup] plus the clamp tables");
    let real = real();
    let corner = real.case.corner("ss").unwrap().clone();
    let pad = 4.05;
    let run = &session("ss").run;
    let index = run.sweeps.v.iter().position(|v| (v - pad).abs() < 1e-3).expect("4.05 V is a point of the ss sweep");
    let op = operating_point("ss", "high", pad, corner.vccd, 0.0);

    // Tables of the ss column at a point of its own sweep, so no reduction or interpolation enters
    let tables = &run.tables;
    let summed = tables.pullup.as_ref().unwrap().at(corner.vddio - pad) + tables.gnd_clamp.at(pad) + tables.power_clamp.at(corner.vddio - pad);
    eprintln!("  sweep row {}: {:.6} V; op {:.6e} A, [Pullup] + clamps {:.6e} A, apart {:.2} uA", index, run.sweeps.v[index], op, summed, (op - summed).abs() * 1e6);
    assert!((op - summed).abs() < 20e-6, "op {} A against tables {} A", op, summed);

    // The written min column adds its reduction error, which the report gives
    let model = &real.written.file.model;
    let written = |table: &efferent_drive::ibis::IvTable, at: f64| table::interp(&table.v, &table.min, at);
    let written_sum = written(model.pullup.as_ref().unwrap(), corner.vddio - pad)
        + written(model.gnd_clamp.as_ref().unwrap(), pad)
        + written(model.power_clamp.as_ref().unwrap(), corner.vddio - pad);
    eprintln!("  written min column: {:.6e} A, apart {:.2} uA", written_sum, (op - written_sum).abs() * 1e6);
}

#[test]
fn c_comp_matches_a_charge_measurement() {
    eprintln!("real: C_comp from the AC run against dQ/dV of a 10 mV pad step at tt");
    let real = real();
    let case = &real.case;
    let corner = case.corner("tt").unwrap();
    let configuration = case.configuration(CONFIGURATION).unwrap();
    let models = Models::Kit { library: case.models_path().unwrap() };
    let bias = corner.vddio / 2.0;
    let step = 0.01;
    let deck = deck::operating_point(case, configuration, corner, &models, &real.netlist.path, &real.pinout, bias, 0.0, corner.vccd, "step.txt").unwrap();
    let deck = deck
        .replace(&format!("vpad fixture 0 dc {}", deck::number(bias)), &format!("vpad fixture 0 dc {} pwl(0 {} 1n {} 2n {})", deck::number(bias), bias, bias, bias + step))
        .replace("\nop\n", "\ntran 10p 60n 0 50p\n");
    assert!(deck.contains("pwl(") && deck.contains("tran 10p"));
    let job = Job { name: "op/step".into(), folder: root().join("target/real/op/step"), deck, outputs: vec!["step.txt".into()] };
    let outcome = ngspice::run_all(&[job], 1, &real.options.cache).unwrap().remove(0).unwrap();
    let data = parse::read_wrdata(&outcome.folder.join("step.txt")).unwrap();
    let t = data.column("time").unwrap();
    let current: Vec<f64> = data.column("i(vpad)").unwrap().iter().map(|value| into_buffer(*value)).collect();

    // Charge over the step, less the DC current after it
    let settled = *current.last().unwrap();
    let mut charge = 0.0;
    for index in 1..t.len() {
        if t[index] <= 1e-9 {
            continue;
        }
        charge += 0.5 * (current[index] + current[index - 1] - 2.0 * settled) * (t[index] - t[index - 1]);
    }
    let measured = charge / step;
    let written = session("tt").run.capacitance.total;
    eprintln!("  dQ/dV {:.4e} F, C_comp {:.4e} F", measured, written);
    assert!((measured - written).abs() < 0.1 * written);
}

#[test]
fn a_missing_corner_is_refused_by_name() {
    eprintln!("real: a configuration without its ss run gets no model");
    let runs: Vec<_> = real().sessions.iter().filter(|session| session.corner != "ss").map(|session| session.run.clone()).collect();
    let error = match characterise::columns(&real().case, CONFIGURATION, &runs) {
        Ok(_) => panic!("a model without ss was accepted"),
        Err(error) => format!("{:#}", error),
    };
    assert!(error.contains("ss") && error.contains(CONFIGURATION), "{}", error);
}

#[test]
fn later_steps_rerun_with_every_run_cached() {
    eprintln!("real: a second call reuses every run and writes the model again");
    let real = real();
    let folder = root().join("target/real-again");
    if folder.exists() {
        std::fs::remove_dir_all(&folder).unwrap();
    }
    let corners: Vec<String> = real.case.corners.iter().map(|corner| corner.name.clone()).collect();
    let models = Models::Kit { library: real.case.models_path().unwrap() };
    let runs = folder.clone();
    let folder_of = move |configuration: &str, corner: &str| characterise::run_folder(&runs, configuration, corner);
    let (sessions, failures) =
        job::characterise(&real.case, &[CONFIGURATION.to_string()], &corners, &models, &real.netlist.path, &real.pinout, &real.options, &folder_of).unwrap();
    assert!(failures.is_empty());
    assert!(sessions.iter().all(|session| session.outcome.cached), "a run was simulated again");
    let package = PackageFile::load(&real.case.package_path()).unwrap();
    let written = job::write_model(&real.case, CONFIGURATION, &sessions, Vec::new(), &package, &folder).unwrap();
    assert!(written.path.is_file());
    assert_eq!(written.file.model.pulldown.as_ref().unwrap().typ, real.written.file.model.pulldown.as_ref().unwrap().typ);
}

#[test]
fn peer_reader_agrees_with_the_written_model() {
    eprintln!("real: ecdtools reads the written model and agrees with the writer");
    let python = std::env::var("PEER_PYTHON").expect("PEER_PYTHON must name the Python of the peer reader's venv");
    let path: &Path = &real().written.path;
    let status = std::process::Command::new(python)
        .arg(root().join("scripts/peer_ibis.py"))
        .arg(path)
        .status()
        .expect("peer reader starts");
    assert!(status.success());
}

#[test]
fn garbled_cached_result_stops_the_configuration() {
    eprintln!("real: a garbled result in a cached run stops strong_fast and leaves build/ibis empty");
    let real = real();
    let project = std::env::temp_dir().join(format!("efferent-garbled-{}", std::process::id()));
    if project.exists() {
        std::fs::remove_dir_all(&project).unwrap();
    }
    std::fs::create_dir_all(project.join("tests/cases")).unwrap();
    for file in ["gpiov2.toml", "package.toml"] {
        std::fs::copy(root().join("tests/cases").join(file), project.join("tests/cases").join(file)).unwrap();
    }

    // Copy the cache entries of the three sessions and garble one row of the tt sweep
    for session in &real.sessions {
        let from = real.options.cache.join(&session.outcome.key);
        let to = project.join("build/cache").join(&session.outcome.key);
        std::fs::create_dir_all(&to).unwrap();
        for entry in std::fs::read_dir(&from).unwrap() {
            let entry = entry.unwrap();
            std::fs::copy(entry.path(), to.join(entry.file_name())).unwrap();
        }
        if session.corner == "tt" {
            let path = to.join("sweep_low.txt");
            let text = std::fs::read_to_string(&path).unwrap();
            let mut lines: Vec<String> = text.lines().map(str::to_string).collect();
            lines[40] = lines[40].replacen("e", "x", 1);
            std::fs::write(&path, lines.join("\n")).unwrap();
        }
    }
    let output = std::process::Command::new(env!("CARGO_BIN_EXE_efferent-drive"))
        .args(["run", "--sample"])
        .current_dir(&project)
        .output()
        .unwrap();
    let message = String::from_utf8_lossy(&output.stderr);
    eprintln!("{}", message);
    assert!(!output.status.success());
    assert!(message.contains("reused from the cache"), "the runs were not taken from the cache");
    assert!(message.contains("sweep_low.txt:41"), "the error does not name the file and line");
    let ibis = project.join("build/ibis");
    assert!(!ibis.exists() || std::fs::read_dir(&ibis).unwrap().count() == 0);
}

#[test]
fn push_pull_without_its_ground_fixture_is_refused() {
    eprintln!("real: a push-pull model whose runs lack the 50 ohm to ground waveforms is refused");
    let real = real();
    let mut runs: Vec<_> = real.sessions.iter().map(|session| session.run.clone()).collect();
    for run in &mut runs {
        run.fixtures.retain(|fixture| fixture.fixture.name != "gnd");
    }
    let ordered = characterise::columns(&real.case, CONFIGURATION, &runs).unwrap();
    let package = PackageFile::load(&real.case.package_path()).unwrap().columns();
    let error = match characterise::model(&real.case, real.case.configuration(CONFIGURATION).unwrap(), ordered, &package, Vec::new()) {
        Ok(_) => panic!("a push-pull model without its ground fixture was accepted"),
        Err(error) => format!("{:#}", error),
    };
    assert!(error.contains("gnd"), "{}", error);
}
