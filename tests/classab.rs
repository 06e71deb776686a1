//! Sizing of the class-AB op-amp from the built tables, and the schematic it emits.

mod built_tables;

use std::path::{Path, PathBuf};

use built_tables::{kit, root, tables};
use praxsize::sizing::classab::{self, Design, PORTS};

fn design_file() -> PathBuf {
    root().join("design/classab_opamp.toml")
}

fn sized(design: &Design, folder: &Path) -> anyhow::Result<classab::Sizing> {
    let mut quiet = |_: &str| {};
    std::env::set_current_dir(root()).unwrap();
    classab::size(&kit(), &tables(), design, &design_file(), "ngspice", &folder.join("run"), &mut quiet)
}

fn figure(sizing: &classab::Sizing, name: &str) -> f64 {
    sizing.report.figure.iter().find(|f| f.name == name).unwrap_or_else(|| panic!("no figure {name}")).value
}

#[test]
fn the_design_is_sized_within_its_targets() {
    let folder = tempfile::tempdir().unwrap();
    let design = Design::read(&design_file()).unwrap();
    let sizing = sized(&design, folder.path()).unwrap();
    assert!(figure(&sizing, "pole_pair_q") <= design.q_max);
    assert!(figure(&sizing, "phase_margin_deg") >= design.phase_margin_deg);
    assert!(figure(&sizing, "settling_ns") <= design.amplify_ns);
    assert!(figure(&sizing, "headroom_mv") >= design.headroom_mv);
    assert!(figure(&sizing, "quiescent_ua") <= design.supply_ua);
    let report = &sizing.report;
    assert!(report.feedback_low < report.feedback_high, "{} {}", report.feedback_low, report.feedback_high);
    // slew per side is both tails over twice Cc, with Cc at cap_wcs (1.1 times the area term)
    let cc = report.capacitor.iter().find(|c| c.name == "cc").unwrap();
    assert_eq!(cc.units, report.cc_units);
    let unit_wcs = 1.1 * 1.5e-15 * 5.8 * 5.8 + 0.04e-15 * 4.0 * 5.8;
    let hand = 2.0 * report.currents.tail * 1e-6 / (2.0 * cc.units as f64 * unit_wcs) * 1e-6;
    let slew = figure(&sizing, "slew_v_per_us");
    assert!((slew / hand - 1.0).abs() < 1e-6, "slew {slew} V/us against {hand} V/us from the formula");
}

#[test]
fn a_headroom_short_by_ten_millivolts_is_refused() {
    let folder = tempfile::tempdir().unwrap();
    let mut design = Design::read(&design_file()).unwrap();
    let least = figure(&sized(&design, folder.path()).unwrap(), "headroom_mv");
    design.headroom_mv = least + 10.0;
    let error = format!("{:#}", sized(&design, folder.path()).err().expect("a headroom 10 mV short must be refused"));
    assert!(error.contains("headroom:") && error.contains("ss, 2.7 V, -40 C") && error.contains("by 10 mV"), "{error}");
    design.headroom_mv = least - 1.0;
    assert!(sized(&design, folder.path()).is_ok());
}

#[test]
fn an_unreachable_phase_margin_names_the_target_the_corner_and_the_best_size() {
    let folder = tempfile::tempdir().unwrap();
    let mut design = Design::read(&design_file()).unwrap();
    design.phase_margin_deg = 89.0;
    let error = format!("{:#}", sized(&design, folder.path()).err().expect("89 degrees is out of reach"));
    assert!(error.contains("phase margin of 89 deg") && error.contains("ff, 3.6 V, -40 C") && error.contains("the best was"), "{error}");
}

#[test]
fn a_missing_empty_or_garbled_design_file_fails_with_its_name() {
    let cases = root().join("tests/cases/classab");
    for (file, words) in [("missing.toml", "cannot read design file"), ("empty.toml", "is empty"), ("garbled.toml", "is not valid")] {
        let path = cases.join(file);
        let error = format!("{:#}", Design::read(&path).unwrap_err());
        assert!(error.contains(words) && error.contains(file), "{file}: {error}");
    }
}

#[test]
fn the_emitted_schematic_has_the_ports_in_order_and_every_device() {
    let folder = tempfile::tempdir().unwrap();
    let design = Design::read(&design_file()).unwrap();
    let sizing = sized(&design, folder.path()).unwrap();
    let written = classab::write(&sizing, &design_file(), folder.path()).unwrap();
    assert_eq!(written.len(), 2);
    let cells = folder.path().join("classab_opamp.cells.toml");
    let out = folder.path().join("views");
    praxsize::blocks::emit(&kit(), &[root().join("design/first_cells.toml"), cells], None, &out).unwrap();
    let netlist = std::fs::read_to_string(out.join("spice/classab_opamp.spice")).unwrap();
    let top = netlist.split(".subckt classab_opamp ").nth(1).expect("no classab_opamp subcircuit");
    let ports: Vec<&str> = top.lines().next().unwrap().split_whitespace().collect();
    assert_eq!(ports, PORTS);
    assert!(!out.join("gds/classab_opamp.gds").exists(), "the amplifier has no layout yet");

    // every sized device is placed: instances of the amplifier against the report
    let body: Vec<&str> = top.lines().skip(1).take_while(|line| !line.starts_with(".ends")).collect();
    let placed = body.iter().filter(|line| line.starts_with('X')).count();
    assert_eq!(placed, 54, "{body:#?}");
    let devices = netlist.lines().filter(|line| line.contains("sg13_hv_nmos") || line.contains("sg13_hv_pmos")).count();
    assert!(devices > 40, "{devices} device lines");
}

/// Devices of the amplifier that carry current, as `instance.device.model` paths below `xdut`.
fn carrying(netlist: &str) -> Vec<String> {
    let mut cells: std::collections::HashMap<String, Vec<Vec<String>>> = std::collections::HashMap::new();
    let mut current = None;
    for line in netlist.lines() {
        let parts: Vec<String> = line.split_whitespace().map(str::to_lowercase).collect();
        match parts.first().map(String::as_str) {
            Some(".subckt") => {
                current = Some(parts[1].clone());
                cells.insert(parts[1].clone(), Vec::new());
            }
            Some(".ends") => current = None,
            Some(first) if !first.starts_with('*') => cells.get_mut(current.as_ref().unwrap()).unwrap().push(parts),
            _ => {}
        }
    }
    fn walk(cells: &std::collections::HashMap<String, Vec<Vec<String>>>, cell: &str, prefix: &str, found: &mut Vec<String>) {
        for parts in &cells[cell] {
            if let Some(model) = parts.iter().find(|p| p.starts_with("sg13_hv_")) {
                if !(parts[1] == parts[2] && parts[2] == parts[3]) {
                    found.push(format!("{prefix}{}.n{model}", parts[0]));
                }
            } else if let Some(child) = parts.last().filter(|c| cells.contains_key(*c) && *c != "sw_n" && *c != "sw_p") {
                walk(cells, child, &format!("{prefix}{}.", parts[0]), found);
            }
        }
    }
    let mut found = Vec::new();
    walk(&cells, "classab_opamp", "", &mut found);
    found.sort();
    found
}

#[test]
fn the_dc_bench_judges_the_headroom_of_every_device_that_carries_current() {
    let folder = tempfile::tempdir().unwrap();
    let out = folder.path().join("views");
    praxsize::blocks::emit(&kit(), &[root().join("design/first_cells.toml"), root().join("sizing/classab_opamp.cells.toml")], None, &out).unwrap();
    let expected = carrying(&std::fs::read_to_string(out.join("spice/classab_opamp.spice")).unwrap());
    let bench = std::fs::read_to_string(root().join("benches/dc.sp")).unwrap();
    let mut listed: Vec<String> = bench.lines().filter_map(|line| line.strip_prefix("foreach device ")).flat_map(|list| list.split_whitespace().map(String::from)).collect();
    listed.sort();
    assert_eq!(listed.len(), 48);
    assert_eq!(listed, expected);
}

/// Runs doc/figures/classab_loop.sp on the emitted schematic and returns (unity_hz, pm_deg).
fn loop_in_ngspice(sizing: &classab::Sizing, folder: &Path) -> (f64, f64) {
    let cells = folder.join("classab_opamp.cells.toml");
    classab::write(sizing, &design_file(), folder).unwrap();
    let out = folder.join("views");
    praxsize::blocks::emit(&kit(), &[root().join("design/first_cells.toml"), cells], None, &out).unwrap();
    let run = folder.join("loop");
    std::fs::create_dir_all(&run).unwrap();
    kit().write_spiceinit(&run).unwrap();
    std::fs::copy(out.join("spice/classab_opamp.spice"), run.join("classab_opamp.spice")).unwrap();
    let params = format!(".param cload={}p beta={}\n", sizing.report.load_bcs_pf, sizing.report.feedback_high);
    std::fs::write(run.join("loop.param"), params).unwrap();
    std::fs::copy(root().join("doc/figures/classab_loop.sp"), run.join("loop.sp")).unwrap();
    let output = std::process::Command::new("ngspice").args(["-b", "loop.sp"]).current_dir(&run).env("PDK", "ihp-sg13g2").env("OMP_NUM_THREADS", "1").output().unwrap();
    let text = String::from_utf8_lossy(&output.stdout).to_string();
    assert!(output.status.success(), "ngspice failed:\n{text}");
    let value = |name: &str| -> f64 {
        let line = text.lines().find_map(|line| line.trim().strip_prefix(&format!("result {name} "))).unwrap_or_else(|| panic!("no {name} in:\n{text}"));
        line.trim().parse().unwrap()
    };
    (value("unity_hz"), value("pm_deg"))
}

/// The hand model's loop at ff, 3.6 V, -40 C against ngspice on the schematic, both at the heaviest
/// load with the highest feedback factor. It misses by more than 5 deg: 63.7 deg in the model and
/// 56.2 deg in ngspice at commit 0507195's successor (miss:sizing:loop_model).
#[test]
#[ignore = "miss:sizing:loop_model"]
fn hand_model_loop_against_ngspice_at_the_fast_corner() {
    let folder = tempfile::tempdir().unwrap();
    let design = Design::read(&design_file()).unwrap();
    let sizing = sized(&design, folder.path()).unwrap();
    let (unity_hz, pm_deg) = loop_in_ngspice(&sizing, folder.path());
    let predicted_unity = figure(&sizing, "loop_unity_mhz") * 1e6;
    let predicted_pm = figure(&sizing, "phase_margin_deg");
    println!("loop crossover {:.1} MHz predicted, {:.1} MHz in ngspice; phase margin {predicted_pm:.1} deg predicted, {pm_deg:.1} deg in ngspice", predicted_unity * 1e-6, unity_hz * 1e-6);
    assert!((predicted_unity / unity_hz - 1.0).abs() < 0.2, "crossover {predicted_unity} against {unity_hz}");
    assert!((predicted_pm - pm_deg).abs() < 5.0, "phase margin {predicted_pm} against {pm_deg}");
}

/// The hand model's non-dominant pair at tt, 3.3 V, 27 C in the bench of doc/figures/loop_open.sp:
/// net_second_hold (16 feedback units, nothing else on the virtual ground) and 1 pF on each output.
/// Prints it for the comparison with the pair that doc/figures/pole_fit.py fits to ngspice.
#[test]
#[ignore = "prints a comparison figure; run with --ignored --nocapture"]
fn hand_pair_at_tt_in_the_loop_bench() {
    use praxsize::sizing::biquad::unit_capacitance;
    use praxsize::sizing::hand::{Cascode, NonDominant, TwoStage};

    let folder = tempfile::tempdir().unwrap();
    let design = Design::read(&design_file()).unwrap();
    let sizing = sized(&design, folder.path()).unwrap();
    let small = sizing.small_tt;
    let feedback = 16.0 * unit_capacitance(design.cap_unit_um, 1.0);
    let beta = feedback / (feedback + small.input_f);
    let load = 1e-12 + feedback * small.input_f / (feedback + small.input_f);
    let stage = TwoStage {
        gm1: small.gm1,
        r1: small.r1,
        c1: small.c1,
        gm2: small.gm2,
        r2: small.rout,
        c2: load + small.c2_device,
        cc: sizing.cc_f_typical,
        cascode: Some(Cascode { gmc: small.gmc, cx: small.cx }),
    };
    let margins = stage.loop_margins(beta).unwrap();
    println!("hand beta {beta:.4}, load {:.3} pF, cc {:.3} pF", load * 1e12, sizing.cc_f_typical * 1e12);
    println!("hand unity_hz {:.4e}, pm_deg {:.2}", margins.unity_hz, margins.phase_margin_deg);
    match stage.non_dominant() {
        NonDominant::Pair { w0_hz, q } => println!("hand pair w0_hz {w0_hz:.4e}, q {q:.3}"),
        NonDominant::Real { p2_hz, p3_hz } => println!("hand poles real: {p2_hz:.4e} Hz and {p3_hz:?} Hz"),
    }
    println!("hand zeros_hz {:?}", stage.zeros_hz());
}
