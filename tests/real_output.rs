//! Invariants on real output of the CI sample

use std::collections::BTreeMap;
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
    /// Sessions of every configuration of the CI sample.
    all: Vec<Session>,
    /// Driver-off session of every corner.
    off: Vec<job::OffSession>,
    /// Sessions of strong_fast.
    sessions: Vec<Session>,
    models: BTreeMap<String, Written>,
    written: Written,
    pad_net: efferent_drive::pad_net::PadNet,
}

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// Characterise the CI sample at every corner once for all tests; runs come from the shared cache when they can.
fn real() -> &'static Real {
    static REAL: OnceLock<Real> = OnceLock::new();
    REAL.get_or_init(|| {
        let case = Case::load(&root().join("tests/cases/gpiov2.toml")).expect("case file");
        eprintln!("real: characterising {} at every corner (cached runs are reused)", case.ci_sample.join(", "));
        let build = root().join("target/real");
        let mut options = Options::new(&build, None);
        options.cache = root().join("build/cache");
        let netlist = job::prepare(&case, &build).expect("prepared netlist");
        let pinout = Pinout::new(&case, &netlist.ports).expect("pinout");
        let models = Models::Kit { library: case.models_path().expect("models") };
        let corners: Vec<String> = case.corners.iter().map(|corner| corner.name.clone()).collect();
        let folder = build.clone();
        let folder_of = move |configuration: &str, corner: &str| characterise::run_folder(&folder, configuration, corner);
        eprintln!("real: extracting the pad net, which every run places between the drains and the pad");
        let pad_net = job::pad_net(&case, &options, &pinout).unwrap_or_else(|error| panic!("pad net: {:#}", error));
        let pinout = job::with_pad_net(pinout, &build).expect("pins with the pad net");
        let job::Characterised { sessions: all, off, failures } =
            job::characterise(&case, &case.ci_sample, &corners, &models, &netlist.path, &pinout, &options, &folder_of).expect("sessions");
        assert!(failures.is_empty(), "sessions failed: {:?}", failures);
        let package = PackageFile::load(&case.package_path()).expect("package");
        let mut written = BTreeMap::new();
        for name in &case.ci_sample {
            let mine: Vec<&Session> = all.iter().filter(|session| &session.configuration == name).collect();
            let notes = job::notes(&case, &netlist, &mine, &off, "ngspice", &package, &pad_net);
            let model = job::write_model(&case, name, &all, notes, &package, &build.join("ibis")).unwrap_or_else(|error| panic!("model of {}: {:#}", name, error));
            written.insert(name.clone(), model);
        }
        let sessions = all.iter().filter(|session| session.configuration == CONFIGURATION).cloned().collect();
        let first = written.get(CONFIGURATION).expect("strong_fast is in the CI sample").clone();
        Real { case, netlist, pinout, options, all, off, sessions, models: written, written: first, pad_net }
    })
}

fn model(configuration: &str) -> &'static Written {
    real().models.get(configuration).unwrap_or_else(|| panic!("{} is not in the CI sample", configuration))
}

fn session_of(configuration: &str, corner: &str) -> &'static Session {
    real().all.iter().find(|session| session.configuration == configuration && session.corner == corner).expect("session")
}

fn session(corner: &str) -> &'static Session {
    real().sessions.iter().find(|session| session.corner == corner).expect("session")
}

#[test]
fn sweeps_run_from_minus_vcc_to_two_vcc() {
    eprintln!("real: every sweep runs from -Vcc to 2Vcc on its corner's grid, with 10 mV steps in both knee windows");
    let case = &real().case;
    for session in &real().sessions {
        let vcc = session.run.corner.vddio;
        let v = &session.run.sweeps.v;
        let grid = deck::SweepGrid::new(vcc, &case.simulation).unwrap();
        assert_eq!(v.len(), grid.points.len(), "{}", session.corner);
        assert!(v.iter().zip(&grid.points).all(|(row, point)| (row - point).abs() < 1e-3), "{}", session.corner);
        assert!((v[0] + vcc).abs() < 1e-3, "{}: first point {}", session.corner, v[0]);
        assert!((v[v.len() - 1] - 2.0 * vcc).abs() < 1e-3, "{}: last point {}", session.corner, v[v.len() - 1]);
        let fine = v.windows(2).filter(|pair| (pair[1] - pair[0] - case.simulation.knee_step).abs() < 1e-6).count();
        assert!(fine >= 2 * 120, "{}: {} steps of 10 mV", session.corner, fine);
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
    eprintln!("real: each edge holds 50 ohm to ground and to Vcc first, then the 120 ohm fixture that its turning-on device works against");
    let case = &real().case;
    let model = &real().written.file.model;
    let vcc = [case.corners[0].vddio, case.corners[1].vddio, case.corners[2].vddio];
    for (waveforms, light) in [(&model.rising, [0.0, 0.0, 0.0]), (&model.falling, vcc)] {
        assert_eq!(waveforms.len(), 3);
        let mut fixtures: Vec<[f64; 3]> = waveforms[..2].iter().map(|w| [w.v_fixture.typ, w.v_fixture.min, w.v_fixture.max]).collect();
        fixtures.sort_by(|a, b| a[0].partial_cmp(&b[0]).unwrap());
        assert_eq!(fixtures[0], [0.0, 0.0, 0.0]);
        assert_eq!(fixtures[1], vcc);
        assert!(waveforms[..2].iter().all(|w| w.r_fixture == 50.0));
        assert_eq!(waveforms[2].r_fixture, 120.0);
        assert_eq!([waveforms[2].v_fixture.typ, waveforms[2].v_fixture.min, waveforms[2].v_fixture.max], light);
    }
}

#[test]
fn waveform_ends_lie_within_two_percent() {
    eprintln!("real: every written waveform ends within 2% of the swing of its I-V load-line level");
    let figures = &real().written.figures;
    assert_eq!(figures.endpoint_pct.len(), 6);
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
        let (max_step, steps) = case.configuration(CONFIGURATION).unwrap().edge_steps(&case.simulation);
        let window = max_step * f64::from(steps);
        (case.simulation.data_delay + case.simulation.data_transition / 2.0, window)
    };
    for (fixture, rising) in [("gnd", true), ("vcc", false)] {
        let found = session.run.fixtures.iter().find(|run| run.fixture.name == fixture).expect("fixture");
        let edge = if rising { found.rising.as_ref() } else { found.falling.as_ref() }.expect("edge");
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
    operating_point_of(CONFIGURATION, corner, name, pad, data_level, enable_level)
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
fn every_configuration_agrees_with_the_driver_off_session() {
    eprintln!("real: each configuration's own disabled sweep and branch point against its corner's driver-off session, the worst as a share of the 0.1% or 10 nA limit");
    let real = real();
    assert_eq!(real.off.len(), real.case.corners.len());
    for session in &real.all {
        eprintln!("  {}/{}: {:.4}", session.configuration, session.corner, session.run.driver_off_agreement);
        assert!(session.run.driver_off_agreement <= 1.0);
    }
}

/// dQ/dV of a 10 mV pad step at tt with the pad held by an ideal source, on the given pins.
fn step_capacitance(pinout: &Pinout, name: &str) -> f64 {
    let real = real();
    let case = &real.case;
    let corner = case.corner("tt").unwrap();
    let configuration = case.configuration(CONFIGURATION).unwrap();
    let models = Models::Kit { library: case.models_path().unwrap() };
    let bias = corner.vddio / 2.0;
    let step = 0.01;
    let deck = deck::operating_point(case, configuration, corner, &models, &real.netlist.path, pinout, bias, 0.0, corner.vccd, "step.txt").unwrap();
    let deck = deck
        .replace(&format!("vpad fixture 0 dc {}", deck::number(bias)), &format!("vpad fixture 0 dc {} pwl(0 {} 1n {} 2n {})", deck::number(bias), bias, bias, bias + step))
        .replace("\nop\n", "\ntran 10p 60n 0 50p\n");
    assert!(deck.contains("pwl(") && deck.contains("tran 10p"));
    let job = Job { name: format!("op/{name}"), folder: root().join("target/real/op").join(name), deck, outputs: vec!["step.txt".into()] };
    let outcome = ngspice::run_all(&[job], 1, &real.options.cache).unwrap().remove(0).unwrap();
    let data = parse::read_wrdata(&outcome.folder.join("step.txt")).unwrap();
    let t = data.column("time").unwrap();
    let current: Vec<f64> = data.column("i(vpad)").unwrap().iter().map(|value| into_buffer(*value)).collect();

    // Integrate the charge over the step, less the DC current after it
    let settled = *current.last().unwrap();
    let mut charge = 0.0;
    for index in 1..t.len() {
        if t[index] <= 1e-9 {
            continue;
        }
        charge += 0.5 * (current[index] + current[index - 1] - 2.0 * settled) * (t[index] - t[index - 1]);
    }
    charge / step
}

/// dQ/dV of the pad step with the pad net, run once for the tests that read it. Two tests that run
/// the same deck at once would write the same run folder, so the second waits for the first.
fn step_with_pad_net() -> f64 {
    static STEP: OnceLock<f64> = OnceLock::new();
    *STEP.get_or_init(|| step_capacitance(&real().pinout, "step"))
}

#[test]
fn c_comp_matches_a_charge_measurement() {
    eprintln!("real: C_comp from the AC run against dQ/dV of a 10 mV pad step at tt");
    let measured = step_with_pad_net();
    let written = session("tt").run.capacitance.total;
    eprintln!("  dQ/dV {:.4e} F, C_comp {:.4e} F", measured, written);
    assert!((measured - written).abs() < 0.1 * written);
}

#[test]
fn c_comp_holds_the_pad_net() {
    eprintln!("real: dQ/dV at tt with the pad net and on the bare cell; the difference against Magic's lumped PAD capacitance, and C_comp against the bare cell plus that capacitance");
    let real = real();
    let bare = Pinout { pad_net: None, ..real.pinout.clone() };
    let with = step_with_pad_net();
    let without = step_capacitance(&bare, "step_bare");
    let lumped = real.pad_net.extraction.lumped_total();
    let written = session("tt").run.capacitance.total;
    eprintln!("  dQ/dV {:.4e} F with the pad net, {:.4e} F without, difference {:.4e} F against {:.4e} F lumped; C_comp {:.4e} F", with, without, with - without, lumped, written);
    assert!(((with - without) - lumped).abs() < 0.05 * lumped, "the pad net's share of the step");
    assert!((written - (without + lumped)).abs() < 0.1 * written, "C_comp against the bare cell and the extraction");
    for model in real.models.values() {
        assert!(model.file.notes.iter().any(|note| note.contains("Do not add it again")), "{}: no pad net note", model.configuration);
    }
}

#[test]
fn pad_branch_holds_at_an_unseen_frequency() {
    eprintln!("real: the pad branches fitted at 10 MHz and 2.5 GHz against an AC run at 1.26 GHz, same bias, at tt");
    let real = real();
    let case = &real.case;
    let corner = case.corner("tt").unwrap();
    let configuration = case.configuration(CONFIGURATION).unwrap();
    let models = Models::Kit { library: case.models_path().unwrap() };
    let bias = case.simulation.branch_bias * corner.vddio;
    let frequency = 1.26e9;
    let deck = deck::operating_point(case, configuration, corner, &models, &real.netlist.path, &real.pinout, bias, 0.0, corner.vccd, "ac.txt").unwrap();
    let deck = deck
        .replace(&format!("vpad fixture 0 dc {}", deck::number(bias)), &format!("vpad fixture 0 dc {} ac 1", deck::number(bias)))
        .replace("\nop\n", &format!("\nac lin 1 {frequency:e} {frequency:e}\n"));
    assert!(deck.contains(" ac 1") && deck.contains("ac lin 1"));
    let job = Job { name: "op/branch".into(), folder: root().join("target/real/op/branch"), deck, outputs: vec!["ac.txt".into()] };
    let outcome = ngspice::run_all(&[job], 1, &real.options.cache).unwrap().remove(0).unwrap();
    let data = parse::read_wrdata(&outcome.folder.join("ac.txt")).unwrap();
    let (real_part, imaginary) = data.complex("i(vpad)").unwrap();
    let omega = 2.0 * std::f64::consts::PI * frequency;
    let (measured_g, measured_c) = (into_buffer(real_part[0]), into_buffer(imaginary[0]) / omega);

    // The same admittance from each return's low-frequency point in the session and its branch
    let session = session("tt");
    let low = parse::read_wrdata(&session.outcome.folder.join("branch_low.txt")).unwrap();
    let low_omega = 2.0 * std::f64::consts::PI * case.simulation.ccomp_frequency;
    let mut rails = [(0.0, 0.0); 2];
    for (source, role) in real.pinout.sources() {
        let (re, im) = low.complex(&format!("i({source})")).unwrap();
        let rail = if role == deck::Role::Vddio { 0 } else { 1 };
        rails[rail].0 -= into_buffer(re[0]);
        rails[rail].1 -= into_buffer(im[0]) / low_omega;
    }
    let branches = [session.run.branch.vddio, session.run.branch.ground];
    let (mut model_g, mut model_c) = (0.0, 0.0);
    for ((static_g, total), branch) in rails.iter().zip(branches) {
        let x = omega * branch.resistance * branch.capacitance;
        model_g += static_g + omega * branch.capacitance * x / (1.0 + x * x);
        model_c += total - branch.capacitance + branch.capacitance / (1.0 + x * x);
    }
    eprintln!("  at {:.2} GHz: {:.2} fF and {:.4} mS in ngspice, {:.2} fF and {:.4} mS by the branches", frequency * 1e-9, measured_c * 1e15, measured_g * 1e3, model_c * 1e15, model_g * 1e3);
    assert!((model_c - measured_c).abs() < 0.03 * measured_c, "capacitance {model_c} against {measured_c}");
    assert!((model_g - measured_g).abs() < 0.10 * measured_g, "conductance {model_g} against {measured_g}");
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
    let job::Characterised { sessions, off, failures } =
        job::characterise(&real.case, &[CONFIGURATION.to_string()], &corners, &models, &real.netlist.path, &real.pinout, &real.options, &folder_of).unwrap();
    assert!(failures.is_empty());
    assert!(sessions.iter().all(|session| session.outcome.cached), "a run was simulated again");
    assert!(off.len() == 3 && off.iter().all(|session| session.outcome.cached), "a driver-off run was simulated again");
    let package = PackageFile::load(&real.case.package_path()).unwrap();
    let written = job::write_model(&real.case, CONFIGURATION, &sessions, Vec::new(), &package, &folder).unwrap();
    assert!(written.path.is_file());
    assert_eq!(written.file.model.pulldown.as_ref().unwrap().typ, real.written.file.model.pulldown.as_ref().unwrap().typ);
}

#[test]
fn garbled_cached_result_stops_the_configuration() {
    eprintln!("real: a garbled result in a cached run stops strong_fast, whose model of an earlier run is removed, and the others are written");
    let real = real();
    let project = std::env::temp_dir().join(format!("efferent-garbled-{}", std::process::id()));
    if project.exists() {
        std::fs::remove_dir_all(&project).unwrap();
    }
    std::fs::create_dir_all(project.join("tests/cases")).unwrap();
    for file in ["gpiov2.toml", "package.toml"] {
        std::fs::copy(root().join("tests/cases").join(file), project.join("tests/cases").join(file)).unwrap();
    }

    // Copy the cache entries of the sample's sessions and garble one row of strong_fast's tt sweep
    let keys = real.off.iter().map(|session| (session.outcome.key.clone(), false)).chain(
        real.all.iter().map(|session| (session.outcome.key.clone(), session.configuration == CONFIGURATION && session.corner == "tt")),
    );
    for (key, garble) in keys {
        let from = real.options.cache.join(&key);
        let to = project.join("build/cache").join(&key);
        std::fs::create_dir_all(&to).unwrap();
        for entry in std::fs::read_dir(&from).unwrap() {
            let entry = entry.unwrap();
            std::fs::copy(entry.path(), to.join(entry.file_name())).unwrap();
        }
        if garble {
            let path = to.join("sweep_low.txt");
            let text = std::fs::read_to_string(&path).unwrap();
            let mut lines: Vec<String> = text.lines().map(str::to_string).collect();
            lines[40] = lines[40].replacen("e", "x", 1);
            std::fs::write(&path, lines.join("\n")).unwrap();
        }
    }
    // Copy the pad net's cache entry, because Magic's fresh extractions differ in their last digits
    for entry in std::fs::read_dir(&real.options.cache).unwrap() {
        let entry = entry.unwrap();
        if entry.file_name().to_string_lossy().starts_with("pad_net-") {
            let to = project.join("build/cache").join(entry.file_name());
            std::fs::create_dir_all(&to).unwrap();
            for file in std::fs::read_dir(entry.path()).unwrap() {
                let file = file.unwrap();
                std::fs::copy(file.path(), to.join(file.file_name())).unwrap();
            }
        }
    }

    // A model of an earlier run must not outlive a refusal
    std::fs::create_dir_all(project.join("build/ibis")).unwrap();
    std::fs::write(project.join("build/ibis/strong_fast.ibs"), "[IBIS Ver] 5.1\n").unwrap();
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
    assert!(!ibis.join("strong_fast.ibs").exists());
    let manifest = std::fs::read_to_string(ibis.join("run.toml")).unwrap();
    assert!(!manifest.contains("strong_fast") && manifest.contains("input_only"), "{}", manifest);
    assert!(ibis.join("input_only.ibs").is_file() && ibis.join("open_drain_low.ibs").is_file());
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

#[test]
fn every_configuration_keeps_its_limits() {
    eprintln!("real: every model of the CI sample ends its waveforms within 2% and splits its clamps within 1%");
    for (name, written) in &real().models {
        let figures = &written.figures;
        eprintln!("  {}: worst endpoint {:.3}%, clamp split {:?}", name, figures.worst_endpoint(), figures.clamp_split_pct);
        assert!(figures.worst_endpoint() <= ENDPOINT_LIMIT_PCT, "{}", name);
        assert!(figures.worst_clamp_split() <= CLAMP_SPLIT_LIMIT_PCT, "{}", name);
        let model = &written.file.model;
        for table in [&model.pulldown, &model.pullup, &model.gnd_clamp, &model.power_clamp, &model.rail_current].into_iter().flatten() {
            assert!(table.v.len() <= 100 && table.v.len() >= 2, "{}", name);
        }
        assert!(model.rising.iter().chain(model.falling.iter()).all(|waveform| waveform.t.len() <= 100), "{}", name);
    }
    for session in &real().all {
        let bound = 1e-6 + 1e-6 * session.run.largest_current;
        assert!(session.run.balance < bound, "{}/{}: balance {} A", session.configuration, session.corner, session.run.balance);
    }
}

#[test]
fn open_drain_model_has_no_pullup_and_no_ground_waveform() {
    eprintln!("real: open_drain_low has [Pulldown] and both clamps, no [Pullup], waveforms into 50 ohm to Vcc, and a falling one into 120 ohm to Vcc");
    let written = model("open_drain_low");
    let model = &written.file.model;
    assert_eq!(model.model_type, "I/O_open_drain");
    assert!(model.pullup.is_none() && model.pulldown.is_some() && model.gnd_clamp.is_some() && model.power_clamp.is_some());
    let vcc: Vec<f64> = ["tt", "ss", "ff"].iter().map(|corner| real().case.corner(corner).unwrap().vddio).collect();
    for (waveforms, count) in [(&model.rising, 1), (&model.falling, 2)] {
        assert_eq!(waveforms.len(), count);
        for waveform in waveforms {
            assert_eq!(vec![waveform.v_fixture.typ, waveform.v_fixture.min, waveform.v_fixture.max], vcc);
        }
        assert_eq!(waveforms[0].r_fixture, 50.0);
    }
    assert_eq!(model.falling[1].r_fixture, 120.0);
    let text = std::fs::read_to_string(&written.path).unwrap();
    assert!(!text.contains("[Pullup]"));
    let fixtures: Vec<&str> = text.lines().filter(|line| line.starts_with("V_fixture ")).collect();
    assert_eq!(fixtures.len(), 3, "{:?}", fixtures);
    assert!(fixtures.iter().all(|line| !line.contains(" 0.000")), "{:?}", fixtures);
    assert!(model.ramp.is_some());
}

#[test]
fn open_drain_released_edge_rises_to_vcc() {
    eprintln!("real: the released open-drain pad settles at the clamps' load-line level, within 1 mV of Vcc");
    for corner in ["tt", "ss", "ff"] {
        let run = &session_of("open_drain_low", corner).run;
        let fixture = run.fixtures[0].rising.as_ref().expect("rising edge");
        eprintln!("  {}: low {:.4} V, released {:.5} V, Vcc {} V, settled after {:.3e} s", corner, fixture.v_start, fixture.v_final, run.corner.vddio, fixture.settle);
        assert!((fixture.v_final - run.corner.vddio).abs() < 1e-3);
        assert!(fixture.v_start < 0.5 * run.corner.vddio);
    }
}

fn operating_point_of(configuration: &str, corner: &str, name: &str, pad: f64, data_level: f64, enable_level: f64) -> f64 {
    let real = real();
    let case = &real.case;
    let corner = case.corner(corner).unwrap();
    let models = Models::Kit { library: case.models_path().unwrap() };
    let deck = deck::operating_point(case, case.configuration(configuration).unwrap(), corner, &models, &real.netlist.path, &real.pinout, pad, data_level, enable_level, "op.txt").unwrap();
    let folder = root().join("target/real/op").join(configuration).join(&corner.name).join(name);
    let job = Job { name: format!("op/{}/{}/{}", configuration, corner.name, name), folder, deck, outputs: vec!["op.txt".into()] };
    let outcome = ngspice::run_all(&[job], 1, &real.options.cache).unwrap().remove(0).unwrap();
    let data = parse::read_wrdata(&outcome.folder.join("op.txt")).unwrap();
    into_buffer(data.column("i(vpad)").unwrap()[0])
}

#[test]
fn open_drain_pulldown_matches_an_operating_point() {
    eprintln!("real: one open_drain_low [Pulldown] entry against operating points at tt");
    let corner = real().case.corner("tt").unwrap().clone();
    let pad = 1.0;
    let low = operating_point_of("open_drain_low", "tt", "low", pad, 0.0, 0.0);
    let hiz = operating_point_of("open_drain_low", "tt", "hiz", pad, 0.0, corner.vccd);
    let pulldown = model("open_drain_low").file.model.pulldown.clone().unwrap();
    let table = table::interp(&pulldown.v, &pulldown.typ, pad);
    eprintln!("  [Pulldown] at {} V: op {:.6e} A, table {:.6e} A", pad, low - hiz, table);
    assert!(table > 1e-3);
    assert!(((low - hiz) - table).abs() < 0.01 * table);
}

#[test]
fn weak_pullup_resistance_by_hand_from_its_table() {
    eprintln!("real: the weak pull-up's resistance, by hand from two rows of the written [Pullup], against the report and the pin check");
    let written = model("weak_pullup");
    let pullup = written.file.model.pullup.clone().unwrap();
    for (corner, column) in [("tt", &pullup.typ), ("ss", &pullup.min), ("ff", &pullup.max)] {
        let run = &session_of("weak_pullup", corner).run;
        let vcc = run.corner.vddio;

        // Rows on either side of Vcc - Vout = Vcc, that is the pad at 0 V
        let above = pullup.v.iter().position(|v| *v >= vcc).unwrap();
        let (v1, v2, i1, i2) = (pullup.v[above - 1], pullup.v[above], column[above - 1], column[above]);
        let current = i1 + (vcc - v1) / (v2 - v1) * (i2 - i1);
        let by_hand = vcc / -current;
        let reported = characterise::pullup_resistance(&run.tables).unwrap();
        let pins = run.pins.pullup.resistance;
        eprintln!("  {}: rows {:.4} V {:.4e} A and {:.4} V {:.4e} A give {:.1} ohm; report {:.1} ohm; pin check {:.1} ohm", corner, v1, i1, v2, i2, by_hand, reported, pins);
        assert!((by_hand - reported).abs() < 0.01 * reported);
        assert!((pins - reported).abs() < 0.02 * reported);
        assert!(reported > characterise::STRONG_RESISTANCE);
    }
}

#[test]
fn input_only_model_is_an_input() {
    eprintln!("real: input_only has Model_type Input, both clamps, the rail current, thresholds and no driver table or waveform");
    let model = &model("input_only").file.model;
    assert_eq!(model.model_type, "Input");
    assert!(model.pulldown.is_none() && model.pullup.is_none() && model.ramp.is_none());
    assert!(model.rising.is_empty() && model.falling.is_empty());
    assert!(model.gnd_clamp.is_some() && model.power_clamp.is_some() && model.rail_current.is_some());
    let (vinl, vinh) = (model.vinl.unwrap(), model.vinh.unwrap());
    assert!(vinl < vinh, "Vinl {} and Vinh {}", vinl, vinh);
}

#[test]
fn input_thresholds_match_a_dc_sweep() {
    eprintln!("real: input_only thresholds at tt from the pad ramps against dc sweeps up and down");
    let real = real();
    let case = &real.case;
    let corner = case.corner("tt").unwrap();
    let configuration = case.configuration("input_only").unwrap();
    let models = Models::Kit { library: case.models_path().unwrap() };
    let run = &session_of("input_only", "tt").run;
    let level = corner.vccd / 2.0;
    let mut found = Vec::new();
    for (name, start, stop, step) in [("up", 1.0, 2.3, 0.005), ("down", 2.3, 1.0, -0.005)] {
        let deck = deck::input_sweep_session(case, configuration, corner, &models, &real.netlist.path, &real.pinout, start, stop, step, "input.txt").unwrap();
        let folder = root().join("target/real/input").join(name);
        let job = Job { name: format!("input/{}", name), folder, deck, outputs: vec!["input.txt".into()] };
        let outcome = ngspice::run_all(&[job], 1, &real.options.cache).unwrap().remove(0).unwrap();
        let data = parse::read_wrdata(&outcome.folder.join("input.txt")).unwrap();
        let pad = data.column("v(pad)").unwrap();
        let input = data.column(&format!("v({})", real.pinout.input_node().unwrap())).unwrap();
        assert!((pad[0] - start).abs() < 1e-6 && (pad[pad.len() - 1] - stop).abs() < 1e-6, "the sweep runs from {} to {}", pad[0], pad[pad.len() - 1]);
        let index = (1..pad.len()).find(|&index| (input[index - 1] - level) * (input[index] - level) <= 0.0).expect("IN crosses VCCD/2");
        let share = (level - input[index - 1]) / (input[index] - input[index - 1]);
        found.push(pad[index - 1] + share * (pad[index] - pad[index - 1]));
    }
    eprintln!(
        "  rising: ramp {:.4} V, dc sweep {:.4} V; falling: ramp {:.4} V, dc sweep {:.4} V; hysteresis {:.4} V",
        run.rising_threshold, found[0], run.falling_threshold, found[1], run.rising_threshold - run.falling_threshold
    );
    assert!((run.rising_threshold - found[0]).abs() < 0.015);
    assert!((run.falling_threshold - found[1]).abs() < 0.015);
}

#[test]
fn every_written_model_is_read_by_the_peer() {
    eprintln!("real: ecdtools reads every model of the CI sample and agrees with the writer");
    let python = std::env::var("PEER_PYTHON").expect("PEER_PYTHON must name the Python of the peer reader's venv");
    let paths: Vec<&Path> = real().models.values().map(|written| written.path.as_path()).collect();
    let status = std::process::Command::new(python).arg(root().join("scripts/peer_ibis.py")).args(&paths).status().expect("peer reader starts");
    assert!(status.success());
}

#[test]
fn every_model_reads_back_whole() {
    eprintln!("real: the project's reader reads back every number of every model of the CI sample");
    for (name, written) in &real().models {
        let read = efferent_drive::reader::read(&written.path).unwrap_or_else(|error| panic!("{}: {:#}", name, error));
        let numbers = efferent_drive::reader::agree(&written.file, &read).unwrap();
        eprintln!("  {}: {} numbers agree", name, numbers);
        assert!(numbers > 1000);
        for waveform in written.file.model.rising.iter().chain(&written.file.model.falling) {
            assert_eq!(waveform.composite.as_ref().expect("[Composite Current]").typ.len(), waveform.t.len());
        }
    }
}

#[test]
fn composite_current_at_the_settled_high_level_by_hand() {
    eprintln!("real: VDDIO current at the end of the rising edge into 50 ohm to ground against V/50 plus the rail current, every column");
    let model = &real().written.file.model;
    let waveform = model.rising.iter().find(|waveform| waveform.v_fixture.typ == 0.0).expect("ground fixture");
    let current = waveform.composite.as_ref().unwrap();
    let rail = model.rail_current.as_ref().unwrap();
    let power = model.power_clamp.as_ref().unwrap();
    let last = waveform.t.len() - 1;
    for (column, (v, i, rail_column, power_column)) in [
        (&waveform.typ, &current.typ, &rail.typ, &power.typ),
        (&waveform.min, &current.min, &rail.min, &power.min),
        (&waveform.max, &current.max, &rail.max, &power.max),
    ]
    .into_iter()
    .enumerate()
    {
        let vcc = model.voltage.column(column);
        let pad = v[last];
        let by_hand = pad / 50.0 + table::interp(&rail.v, rail_column, pad) - table::interp(&power.v, power_column, vcc - pad);
        eprintln!("  column {}: pad {:.4} V, written {:.4e} A, V/50 + rail {:.4e} A", column, pad, i[last], by_hand);
        assert!((i[last] - by_hand).abs() < 0.01 * by_hand, "column {}", column);
    }
}

#[test]
fn switching_coefficients_end_at_their_dc_values() {
    eprintln!("real: solved Ku at the end of each rising edge lies within 0.02 of 1, and Kd at the end of each falling edge within 0.02 of 1");
    let coefficients = efferent_drive::playback::coefficients(&real().written.file, false).unwrap();
    for set in &coefficients {
        let last = set.t.len() - 1;
        let (ku, kd) = (set.ku[last], set.kd[last]);
        eprintln!("  {} edge, column {}: Ku {:.4}, Kd {:.4} at {:.3e} s", set.edge.name(), set.column, ku, kd, set.t[last]);
        let (want_ku, want_kd) = set.edge.settled();
        assert!((ku - want_ku).abs() < 0.02 && (kd - want_kd).abs() < 0.02);
    }
}

#[test]
fn fixture_remainders_agree_within_the_push_pull_bound() {
    eprintln!("real: strong_fast's two fixtures leave composite-current remainders that agree within the push-pull current bound");
    let file = &real().written.file;
    let bound = efferent_drive::round_trip::current_bound(efferent_drive::round_trip::largest_typical_current(file).unwrap());
    let mut missed = false;
    for remainder in efferent_drive::playback::remainders(file).unwrap() {
        assert_eq!(remainder.fixtures.len(), 2);
        let (first, second) = (&remainder.fixtures[0], &remainder.fixtures[1]);
        let worst = first.t.iter().zip(&first.current).map(|(&t, &i)| (i - table::interp(&second.t, &second.current, t)).abs()).fold(0.0, f64::max);
        eprintln!("  {} edge, column {}: remainders {:.4e} A apart, bound {:.4e} A", remainder.edge.name(), remainder.column, worst, bound);
        missed |= worst > bound;
    }
    listed_miss("fixture remainders of strong_fast", missed);
}

#[test]
fn pad_charge_matches_a_charge_measurement_at_vddio() {
    eprintln!("real: the VDDIO share of the pad charge at tt, 2/12 of Vcc, from the AC run, by hand from the written table and from a 10 mV step");
    let real = real();
    let case = &real.case;
    let corner = case.corner("tt").unwrap();
    let run = &session("tt").run;

    // Below the input thresholds, where the rail current is flat and a step measures charge alone
    let row = 2;
    let bias = run.charge.v[row];
    let ac = run.charge.capacitance[row].power;
    let charge = real.written.file.model.pad_charge.as_ref().expect("pad charge");
    let above = charge.vddio.v.iter().position(|v| *v > bias + 1e-6).unwrap();
    let below = charge.vddio.v.iter().rposition(|v| *v < bias - 1e-6).unwrap();
    let slope = (charge.vddio.typ[above] - charge.vddio.typ[below]) / (charge.vddio.v[above] - charge.vddio.v[below]);

    let step = 0.01;
    let models = Models::Kit { library: case.models_path().unwrap() };
    let configuration = case.configuration(CONFIGURATION).unwrap();
    let deck = deck::operating_point(case, configuration, corner, &models, &real.netlist.path, &real.pinout, bias, 0.0, corner.vccd, "step.txt").unwrap();
    let deck = deck
        .replace(&format!("vpad fixture 0 dc {}", deck::number(bias)), &format!("vpad fixture 0 dc {} pwl(0 {} 1n {} 2n {})", deck::number(bias), bias, bias, bias + step))
        .replace("\nop\n", "\ntran 10p 60n 0 50p\n");
    assert!(deck.contains("pwl(") && deck.contains("tran 10p"));
    let job = Job { name: "op/step_low".into(), folder: root().join("target/real/op/step_low"), deck, outputs: vec!["step.txt".into()] };
    let outcome = ngspice::run_all(&[job], 1, &real.options.cache).unwrap().remove(0).unwrap();
    let data = parse::read_wrdata(&outcome.folder.join("step.txt")).unwrap();
    let t = data.column("time").unwrap();
    let vddio = efferent_drive::terminal::terminals(&data, &real.pinout).unwrap().vddio;
    let settled = *vddio.last().unwrap();
    let mut from_vddio = 0.0;
    for index in 1..t.len() {
        if t[index] <= 1e-9 {
            continue;
        }
        from_vddio -= 0.5 * (vddio[index] + vddio[index - 1] - 2.0 * settled) * (t[index] - t[index - 1]);
    }
    let measured = from_vddio / step;
    eprintln!("  at {:.3} V: AC {:.4e} F, written table rows {:.4} and {:.4} V give {:.4e} F, step {:.4e} F", bias, ac, charge.vddio.v[below], charge.vddio.v[above], slope, measured);
    assert!((measured - ac).abs() < 0.1 * ac);
    assert!((slope - ac).abs() < 0.1 * ac);
}

/// Play back models written to `folder` and return each configuration's round trip.
fn round_trips_of(models: &[(&str, efferent_drive::ibis::File)], folder: &str) -> Vec<anyhow::Result<job::RoundTrip>> {
    let real = real();
    let build = root().join("target/real").join(folder);
    let mut playbacks = Vec::new();
    for (name, file) in models {
        let mut file = file.clone();
        file.file_name = format!("{}.ibs", name);
        let path = build.join("ibis").join(&file.file_name);
        std::fs::create_dir_all(path.parent().unwrap()).unwrap();
        efferent_drive::ibis::write(&path, &file).unwrap();
        playbacks.push(job::write_playback(&path, None, &build.join("playback")).unwrap());
    }
    let mut options = Options::new(&build, None);
    options.cache = real.options.cache.clone();
    job::round_trips(&playbacks, &options).unwrap()
}

/// A figure that misses its bound must stand in signoff/pending, and a listed figure that is met must leave it.
fn listed_miss(key: &str, missed: bool) {
    let pending = std::fs::read_to_string(root().join("signoff/pending")).unwrap();
    let listed = pending.lines().any(|line| line.contains(key));
    if missed {
        assert!(listed, "{} misses and is not listed in signoff/pending", key);
        eprintln!("  listed miss: {}", key);
    } else {
        assert!(!listed, "{} is met, so signoff/pending must not list it", key);
    }
}

#[test]
fn playback_round_trip_on_its_own_fixtures() {
    eprintln!("real: every playback of the CI sample on its own fixtures: pad within 1% of VDDIO and settled within 0.5% of the load line (RV-4) at every column");
    let models: Vec<(&str, efferent_drive::ibis::File)> = real().models.iter().map(|(name, written)| (name.as_str(), written.file.clone())).collect();
    for trip in round_trips_of(&models, "round_trip") {
        let trip = trip.unwrap();
        trip.check().unwrap_or_else(|error| panic!("{}: {:#}", trip.configuration, error));
        let model = &models.iter().find(|(name, _)| *name == trip.configuration).expect("a model of each trip").1.model;
        if model.rising.is_empty() && model.falling.is_empty() {
            assert!(trip.figures.is_empty());
            eprintln!("  {}: no waveform, so no round trip", trip.configuration);
            continue;
        }
        let (worst, holds) = trip.worst_current().unwrap();
        eprintln!("  {}: worst VDDIO current {:.4e} A against {:.4e} A", trip.configuration, worst, trip.current_bound);
        listed_miss(&format!("round trip VDDIO current of {}", trip.configuration), !holds);
    }
}

#[test]
fn closure_figure_agrees_with_a_second_method() {
    eprintln!("real: strong_fast's closure on its 120 ohm to Vcc table at typ, by the figure code and by resampling both curves on a 0.5 ps grid");
    let file = model(CONFIGURATION).file.clone();
    let trip = round_trips_of(&[(CONFIGURATION, file.clone())], "closure_check").remove(0).unwrap();
    let figure = trip.figures.iter().find(|figure| figure.column == 0 && figure.fixture == "vcc_120").expect("typ closure on 120 ohm to Vcc");
    // The figure judges the table as written, four digits to a value, so read it back from the file
    let written = efferent_drive::reader::read(&model(CONFIGURATION).path).expect("the model reads back");
    let table = written.model.falling.iter().find(|waveform| waveform.r_fixture == 120.0).expect("falling table into 120 ohm");
    assert!(written.model.rising.iter().all(|waveform| !(waveform.r_fixture == 120.0 && waveform.v_fixture.typ > 0.0)), "120 ohm to Vcc has a falling table only");

    // The run's falling edge starts where the deck puts it
    let folder = root().join("target/real/closure_check/round_trip").join(CONFIGURATION).join("typ_vcc_120");
    let deck = std::fs::read_to_string(folder.join("deck.sp")).unwrap();
    let t_fall: f64 = deck.split("t_fall=").nth(1).unwrap().split_whitespace().next().unwrap().parse().unwrap();
    let data = parse::read_wrdata(&folder.join("typ_vcc_120.txt")).unwrap();
    let (t, v) = (data.column("time").unwrap(), data.column("v(pad)").unwrap());
    let end = table.t[table.t.len() - 1];
    let mut worst: f64 = 0.0;
    let mut at = 0.0;
    while at <= end {
        let error = (table::interp(t, v, t_fall + at) - table::interp(&table.t, &table.typ, at)).abs();
        worst = worst.max(error);
        at += 0.5e-12;
    }
    let resampled = 100.0 * worst / file.model.voltage.typ;
    eprintln!("  figure {:.4}% of VDDIO, resampled {:.4}%", figure.voltage_pct, resampled);
    // The figure reads the run at its own time points, the resampling between them as well
    assert!((figure.voltage_pct - resampled).abs() <= 0.05 * figure.voltage_pct, "{} against {}", figure.voltage_pct, resampled);
}

#[test]
fn round_trip_catches_exchanged_fixtures_and_a_flipped_pulldown() {
    eprintln!("real: strong_fast with its 50 ohm waveforms exchanged between the fixtures, and with [Pulldown] negated, fails the round trip");
    let good = real().written.file.clone();
    let mut exchanged = good.clone();
    for waveforms in [&mut exchanged.model.rising, &mut exchanged.model.falling] {
        let (first, second) = (waveforms[0].v_fixture, waveforms[1].v_fixture);
        waveforms[0].v_fixture = second;
        waveforms[1].v_fixture = first;
    }
    let mut flipped = good.clone();
    let pulldown = flipped.model.pulldown.as_mut().unwrap();
    for column in [&mut pulldown.typ, &mut pulldown.min, &mut pulldown.max] {
        for value in column.iter_mut() {
            *value = -*value;
        }
    }
    for (trip, name) in round_trips_of(&[("exchanged", exchanged), ("flipped", flipped)], "faulty").into_iter().zip(["exchanged", "flipped"]) {
        let error = match trip {
            Ok(trip) => match trip.check() {
                Ok(()) => panic!("{}: the round trip passed", name),
                Err(error) => format!("{:#}", error),
            },
            Err(error) => format!("{:#}", error),
        };
        eprintln!("  {}: {}", name, error);
    }
}

/// Columns of a wrdata file by name, read with a plain split rather than the project's parser.
fn columns_by_hand(path: &Path) -> BTreeMap<String, Vec<f64>> {
    let text = std::fs::read_to_string(path).unwrap_or_else(|error| panic!("{}: {}", path.display(), error));
    let mut lines = text.lines();
    let names: Vec<String> = lines.next().expect("header").split_whitespace().map(str::to_string).collect();
    let mut columns: BTreeMap<String, Vec<f64>> = names.iter().map(|name| (name.clone(), Vec::new())).collect();
    for line in lines {
        for (name, word) in names.iter().zip(line.split_whitespace()) {
            columns.get_mut(name).unwrap().push(word.parse().expect("number"));
        }
    }
    columns
}

/// Largest distance of two sampled curves on a uniform 0.5 ps grid.
fn distance_on_a_grid(t1: &[f64], y1: &[f64], t2: &[f64], y2: &[f64]) -> f64 {
    let at = |t: &[f64], y: &[f64], time: f64| -> f64 {
        let index = t.partition_point(|point| *point <= time).clamp(1, t.len() - 1);
        let (a, b) = (index - 1, index);
        if t[b] == t[a] { y[b] } else { y[a] + (y[b] - y[a]) * (time - t[a]) / (t[b] - t[a]) }
    };
    let stop = t1[t1.len() - 1].min(t2[t2.len() - 1]);
    let steps = (stop / 0.5e-12).ceil() as usize;
    (0..=steps).map(|step| step as f64 * stop / steps as f64).map(|time| (at(t1, y1, time) - at(t2, y2, time)).abs()).fold(0.0, f64::max)
}

/// Crossing time of a replayed waveform by ngspice's own `meas`.
fn crossing_by_meas(folder: &Path, name: &str, t: &[f64], v: &[f64], threshold: f64, rising: bool, after: f64) -> f64 {
    let data: String = t.iter().zip(v).map(|(time, value)| format!("{:e} {:e}\n", time, value)).collect();
    std::fs::write(folder.join(format!("{}.txt", name)), data).unwrap();
    let sense = if rising { "rise" } else { "fall" };
    let deck = format!(
        "* replay {name}\na1 %v([x]) replay\n.model replay filesource (file=\"{name}.txt\" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1 timerelative=false amplstep=false)\nr1 x 0 1k\n.control\ntran 0.1p {stop:e} 0 0.2p\nmeas tran crossing when v(x)={threshold:e} {sense}=1 td={after:e}\nprint crossing\n.endc\n.end\n",
        stop = t[t.len() - 1]
    );
    std::fs::write(folder.join(format!("{}.sp", name)), deck).unwrap();
    let output = std::process::Command::new("ngspice").arg("-b").arg(format!("{}.sp", name)).current_dir(folder).output().expect("ngspice");
    let text = String::from_utf8_lossy(&output.stdout).to_string();
    let line = text.lines().find(|line| line.trim_start().starts_with("crossing") && line.contains('=')).unwrap_or_else(|| panic!("no crossing in {}", text));
    line.split('=').nth(1).unwrap().trim().split_whitespace().next().unwrap().parse().unwrap()
}

#[test]
fn proof_figures_agree_with_a_second_method() {
    eprintln!("real: the proof's figures for the playback against the strict playback of strong_fast at tt on 100 ohm to VDDIO/2, against ngspice's meas and a hand calculation from the two result files");
    let real = real();
    let case = &real.case;
    let corner = case.corner("tt").unwrap().clone();
    let folder = root().join("target/real/proof");
    let playback = job::write_playback(&model("strong_fast").path, None, &folder.join("playback")).expect("playback");
    let configuration = case.configuration("strong_fast").unwrap();
    let load = case.loads.iter().find(|load| load.name == "half_vddio_100").expect("load");
    let plan = efferent_drive::proof::plan(case, configuration, &corner, 0, load, None).expect("plan");
    let scratch = folder.join("second");
    std::fs::create_dir_all(&scratch).unwrap();
    for edge in &plan.edges {
        let mut jobs = Vec::new();
        for side in [efferent_drive::proof::Side::Playback, efferent_drive::proof::Side::Strict] {
            let deck = efferent_drive::proof::playback_deck(case, &plan, edge, &playback.path, "strong_fast", side).expect("deck");
            jobs.push(Job { name: format!("second/{}/{}", edge.edge.name(), side.name()), folder: folder.join(format!("{}_{}", side.name(), edge.edge.name())), deck, outputs: vec![edge.file.clone()] });
        }
        let outcomes: Vec<_> = ngspice::run_all(&jobs, 2, &real.options.cache).expect("runs").into_iter().map(|outcome| outcome.expect("run")).collect();
        let reference = efferent_drive::proof::read_playback(&outcomes[0].folder.join(&edge.file), edge.stop).unwrap();
        let other = efferent_drive::proof::read_playback(&outcomes[1].folder.join(&edge.file), edge.stop).unwrap();
        let figures = efferent_drive::proof::compare(&reference, &other, edge, corner.vddio).expect("figures");

        // Pad voltage and VDDIO current on a uniform grid
        let first = columns_by_hand(&outcomes[0].folder.join(&edge.file));
        let second = columns_by_hand(&outcomes[1].folder.join(&edge.file));
        let (t1, v1, t2, v2) = (&first["time"], &first["v(pad)"], &second["time"], &second["v(pad)"]);
        let pad_pct = 100.0 * distance_on_a_grid(t1, v1, t2, v2) / corner.vddio;
        let negate = |values: &Vec<f64>| -> Vec<f64> { values.iter().map(|value| -value).collect() };
        let vddio_error = distance_on_a_grid(t1, &negate(&first["i(vdd)"]), t2, &negate(&second["i(vdd)"]));

        // VSSIO from the balance of the pad and VDDIO currents instead of the VSSIO source
        let balance = |columns: &BTreeMap<String, Vec<f64>>| -> Vec<f64> { columns["i(vpad)"].iter().zip(&columns["i(vdd)"]).map(|(pad, rail)| pad + rail).collect() };
        let vssio_error = distance_on_a_grid(t1, &balance(&first), t2, &balance(&second));

        // Crossings by meas on the replayed pad waveforms
        let rising = edge.edge.name() == "rising";
        let threshold = 0.5 * (v1[0] + v1[v1.len() - 1]);
        let reference_crossing = crossing_by_meas(&scratch, &format!("playback_{}", edge.edge.name()), t1, v1, threshold, rising, edge.at);
        let other_crossing = crossing_by_meas(&scratch, &format!("strict_{}", edge.edge.name()), t2, v2, threshold, rising, edge.at);
        eprintln!(
            "  {}: pad {:.4}% / {:.4}% by hand, crossing error {:.3} ps / {:.3} ps by meas, delay {:.2} ps / {:.2} ps, VDDIO {:.4} / {:.4} mA, VSSIO {:.4} / {:.4} mA",
            edge.edge.name(), figures.pad_pct, pad_pct, 1e12 * figures.crossing_error, 1e12 * (other_crossing - reference_crossing), 1e12 * figures.delay, 1e12 * (reference_crossing - edge.at),
            1e3 * figures.vddio, 1e3 * vddio_error, 1e3 * figures.vssio, 1e3 * vssio_error
        );
        assert!(figures.pad_pct > 0.1, "the two playbacks must differ for the comparison to mean anything");
        assert!((figures.pad_pct - pad_pct).abs() <= 0.02 * pad_pct, "pad");
        assert!((figures.crossing_error - (other_crossing - reference_crossing)).abs() < 0.5e-12, "crossing error");
        assert!((figures.delay - (reference_crossing - edge.at)).abs() < 0.5e-12, "delay");
        assert!((figures.vddio - vddio_error).abs() <= 0.02 * vddio_error.max(1e-6), "VDDIO");
        assert!((figures.vssio - vssio_error).abs() <= 0.02 * vssio_error.max(1e-6), "VSSIO");
    }
}

#[test]
fn pad_net_of_the_kit_layout() {
    eprintln!("real: the kit's PAD net extracted by Magic, reduced to a pi and checked against the drawn geometry; a geometry figure outside its limit must be listed");
    let real = real();
    let (case, options) = (&real.case, &real.options);
    let net = real.pad_net.clone();
    eprintln!("real: the pad net again, its extraction and geometry check from the cache, with the same figures");
    let again = job::pad_net(case, options, &real.pinout).unwrap_or_else(|error| panic!("pad net from the cache: {:#}", error));
    assert!(again.cached);
    assert_eq!((again.pi, again.r_nmos, again.geometry.capacitance), (net.pi, net.r_nmos, net.geometry.capacitance));
    for line in efferent_drive::report::pad_net_lines(&net) {
        eprintln!("  {}", line);
    }
    let network = &net.extraction.network;
    assert_eq!(network.terminal_nodes(efferent_drive::pad_net::NMOS).len(), 56);
    assert_eq!(network.terminal_nodes(efferent_drive::pad_net::PMOS).len(), 56);
    assert!(net.r_both < net.r_nmos && net.r_nmos < net.r_pmos);
    let written = std::fs::read_to_string(root().join("target/real/playback/pad_net.sp")).expect("the pi is written");
    assert!(written.contains(".subckt pad_net DRIVER FAR"));
    let misses = net.geometry_misses();
    for miss in &misses {
        eprintln!("  geometry miss: {}", miss);
    }
    listed_miss("pad net geometry", !misses.is_empty());
}

#[test]
fn unseen_point_agrees_with_an_operating_point() {
    eprintln!("real: the pad current at an unseen knee point, from the bench's appended dc lines and from an operating point in HSPICE mode, and the tables' error there by hand");
    let real = real();
    let case = &real.case;
    let corner = case.corner("tt").unwrap();
    let configuration = case.configuration(&case.driver_off).unwrap();
    let models = Models::Kit { library: case.models_path().unwrap() };
    let plan = deck::SweepPlan::unseen(&case.simulation, corner, &[deck::Sweep::HighImpedance]).unwrap();
    let point = *plan.grid.points.iter().min_by(|a, b| (*a + 0.605).abs().total_cmp(&(*b + 0.605).abs())).unwrap();
    assert!((point + 0.605).abs() < 1e-6, "the window at tt holds -0.605 V as a midpoint, not {point}");

    // Run the bench's sweep and the operating point
    let sweep = deck::sweep_session(case, configuration, corner, &models, &real.netlist.path, &real.pinout, std::slice::from_ref(&plan)).unwrap();
    let op = deck::operating_point(case, configuration, corner, &models, &real.netlist.path, &real.pinout, point, 0.0, corner.vccd, "op.txt").unwrap();
    let jobs = vec![
        Job { name: "unseen/sweep".into(), folder: root().join("target/real/unseen/sweep"), deck: sweep, outputs: plan.outputs() },
        Job { name: "unseen/op".into(), folder: root().join("target/real/unseen/op"), deck: op, outputs: vec!["op.txt".into()] },
    ];
    let mut outcomes = ngspice::run_all(&jobs, 2, &real.options.cache).unwrap().into_iter();
    let swept = outcomes.next().unwrap().unwrap();
    let held = outcomes.next().unwrap().unwrap();
    let sweeps = characterise::read_pad_sweeps(&plan, &real.pinout, &swept.folder).unwrap();
    let (_, v, current) = &sweeps[0];
    let row = v.iter().position(|value| (value - point).abs() < 1e-3).unwrap();
    let data = parse::read_wrdata(&held.folder.join("op.txt")).unwrap();
    let by_op = into_buffer(data.column("i(vpad)").unwrap()[0]);
    eprintln!("  at {:.3} V: {:.4} mA by the dc lines, {:.4} mA by the operating point", point, 1e3 * current[row], 1e3 * by_op);
    assert!((current[row] - by_op).abs() < 1e-3 * by_op.abs(), "{} against {}", current[row], by_op);

    // Read the written typ columns at that point by hand, between the two rows around it
    let file = efferent_drive::reader::read(&model(&case.driver_off).path).unwrap();
    let by_hand = |table: &efferent_drive::ibis::IvTable, at: f64| {
        let upper = table.v.iter().position(|&row| row > at).unwrap();
        let (x0, x1, y0, y1) = (table.v[upper - 1], table.v[upper], table.typ[upper - 1], table.typ[upper]);
        y0 + (y1 - y0) * (at - x0) / (x1 - x0)
    };
    let gnd = file.model.gnd_clamp.as_ref().unwrap();
    let power = file.model.power_clamp.as_ref().unwrap();
    let tables = by_hand(gnd, point) + by_hand(power, corner.vddio - point);
    let hand = 100.0 * (tables - by_op).abs() / by_op.abs().max(table::UNSEEN_FLOOR);
    let state = table::StateTables { gnd: (&gnd.v, &gnd.typ), power: (&power.v, &power.typ), driver: None };
    let (figure, _) = table::state_error_pct(&state, corner.vddio, &[point], &[current[row]], table::UNSEEN_FLOOR).unwrap();
    eprintln!("  tables {:.4} mA: {:.3}% by hand from the operating point, {:.3}% by the bench's figure", 1e3 * tables, hand, figure);
    assert!((hand - figure).abs() < 0.05 + 0.01 * hand, "{hand} against {figure}");
}
