//! The hand model on the two-stage Miller op-amp of the lecture slides, against its ngspice bench.

use std::path::PathBuf;

use praxsize::gmid::{table, Corner, Tables};
use praxsize::kit::{Kit, KIT_NAME};
use praxsize::sizing::miller::{self, MillerDesign};

mod folders;
use folders::snapshot;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

#[test]
fn hand_model_predictions_against_the_bench_at_tt_and_ss_125() {
    let kit = Kit::open_at(&PathBuf::from(std::env::var("PDK_ROOT").expect("tests need PDK_ROOT")), KIT_NAME).unwrap();
    let dir = root().join("build/tables");
    assert!(table::path(&dir, praxsize::cells::Polarity::P, Corner::Ss, 125).exists(), "no tables in {}; run make tables first", dir.display());
    let tables = Tables::open(&dir, &kit).unwrap();
    let case = root().join("tests/cases/miller_opamp");
    let design = MillerDesign::read(&case.join("design.toml")).unwrap();
    let sizing = miller::size(&tables, &design).unwrap();
    let folder = tempfile::tempdir().unwrap();
    let points = [(Corner::Tt, 27), (Corner::Ss, 125)];
    let rows = miller::compare(&tables, &kit, &case.join("miller_opamp.sp"), &sizing, &points, folder.path(), "ngspice").unwrap();
    print!("{}", miller::table(&rows));

    // tolerances that a factor of 2, a lost pole or a swapped sign would break
    for row in &rows {
        let (predicted, measured) = (row.prediction.gm_id, row.measured);
        let corner = format!("{} {} C", row.corner.name(), row.temp_c);
        let ratio = predicted.unity_gain_hz / measured.unity_gain_hz;
        assert!((ratio - 1.0).abs() < 0.15, "{corner}: unity-gain frequency {ratio}");
        let ratio = predicted.slew_v_per_us / measured.slew_v_per_us;
        assert!((ratio - 1.0).abs() < 0.20, "{corner}: slew rate {ratio}");
        assert!((predicted.dc_gain_db - measured.dc_gain_db).abs() < 2.0, "{corner}: DC gain {predicted:?} {measured:?}");
        assert!((predicted.phase_margin_deg - measured.phase_margin_deg).abs() < 8.0, "{corner}: phase margin {predicted:?} {measured:?}");
    }

    // the slow corner at 125 C must lose bandwidth in the bench and in the prediction alike
    assert!(rows[1].measured.unity_gain_hz < rows[0].measured.unity_gain_hz);
    assert!(rows[1].prediction.gm_id.unity_gain_hz < rows[0].prediction.gm_id.unity_gain_hz);
}

#[test]
fn a_garbled_miller_design_is_refused_by_name() {
    let folder = tempfile::tempdir().unwrap();
    let good = std::fs::read_to_string(root().join("tests/cases/miller_opamp/design.toml")).unwrap();
    let cases = [
        ("negative.toml", good.replace("load_pf = 2.0", "load_pf = -2.0"), "load_pf"),
        ("corner.toml", good.replace("corner = \"tt\"", "corner = \"nocorner\""), "corner"),
        ("missing.toml", good.replace("vcm = 1.2\n", ""), "vcm"),
        ("above.toml", good.replace("vcm = 1.2", "vcm = 3.4"), "vcm"),
    ];
    for (name, text, words) in cases {
        let path = folder.path().join(name);
        std::fs::write(&path, text).unwrap();
        let error = format!("{:#}", MillerDesign::read(&path).unwrap_err());
        assert!(error.contains(name) && error.contains(words), "{error}");
    }
}

/// The design case with one line changed; the line must be there.
fn edited(from: &str, to: &str) -> String {
    let good = std::fs::read_to_string(root().join("tests/cases/miller_opamp/design.toml")).unwrap();
    assert!(good.contains(from), "{from}");
    good.replacen(from, to, 1)
}

#[test]
fn every_number_of_the_miller_design_has_a_range() {
    let folder = tempfile::tempdir().unwrap();
    let read = |name: &str, text: String| {
        let path = folder.path().join(name);
        std::fs::write(&path, text).unwrap();
        MillerDesign::read(&path).map(|_| ()).map_err(|error| format!("{error:#}"))
    };

    // every number at its ceiling is read
    let ceilings = [
        ("unity_gain_mhz = 20.0", "unity_gain_mhz = 1000.0"),
        ("vdd = 3.3", "vdd = 3.6"),
        ("cc_ratio = 0.3", "cc_ratio = 10.0"),
        ("second_stage_ratio = 10.0", "second_stage_ratio = 100.0"),
        ("input = 12.0", "input = 50.0"),
        ("input = 1.0", "input = 10.0"),
        ("temp_c = 27", "temp_c = -40"),
    ];
    let mut text = edited("load_pf = 2.0", "load_pf = 100.0");
    for (from, to) in ceilings {
        text = text.replacen(from, to, 1);
    }
    read("ceilings.toml", text).unwrap();

    let past = [
        ("load_pf = 2.0", "load_pf = 1e6", "load_pf = 1000000 must be above 0 and at most 100 pF"),
        ("load_pf = 2.0", "load_pf = 100.001", "load_pf = 100.001"),
        ("unity_gain_mhz = 20.0", "unity_gain_mhz = 1000.5", "unity_gain_mhz = 1000.5 must be above 0 and at most 1000 MHz"),
        ("unity_gain_mhz = 20.0", "unity_gain_mhz = 0.0", "unity_gain_mhz = 0 must be above 0"),
        ("vdd = 3.3", "vdd = 3.65", "vdd = 3.65 must be above 0 and at most 3.6 V"),
        ("vcm = 1.2", "vcm = -1.2", "vcm = -1.2 must be above 0"),
        ("cc_ratio = 0.3", "cc_ratio = 10.5", "cc_ratio = 10.5"),
        ("second_stage_ratio = 10.0", "second_stage_ratio = 101.0", "second_stage_ratio = 101"),
        ("input = 12.0", "input = 50.5", "gm_id.input = 50.5 must be above 0 and at most 50 /V"),
        ("source = 8.0", "source = -8.0", "gm_id.source = -8"),
        ("input = 1.0", "input = 10.5", "l_um.input = 10.5 must be above 0 and at most 10 um"),
        ("source = 1.0", "source = inf", "l_um.source = inf"),
        ("temp_c = 27", "temp_c = 30", "temp_c: temperature 30 C is not tabled"),
    ];
    for (from, to, expected) in past {
        let error = read("past.toml", edited(from, to)).unwrap_err();
        assert!(error.contains("past.toml") && error.contains(expected), "{to}: '{expected}' not in '{error}'");
    }
}

fn praxsize(args: &[&str]) -> std::process::Output {
    std::process::Command::new(env!("CARGO_BIN_EXE_praxsize")).args(args).current_dir(root()).output().unwrap()
}

fn tables_present() {
    let dir = root().join("build/tables");
    assert!(table::path(&dir, praxsize::cells::Polarity::P, Corner::Ss, 125).exists(), "no tables in {}; run make tables first", dir.display());
}

#[test]
fn a_device_past_the_width_limit_is_refused_and_nothing_written() {
    tables_present();
    let folder = tempfile::tempdir().unwrap();
    let out = folder.path().join("out");
    for (load, expected) in [("1e6", "load_pf = 1000000 must be above 0"), ("50.0", "um wide, above the 1000 um limit of one device")] {
        let design = folder.path().join("design.toml");
        std::fs::write(&design, edited("load_pf = 2.0", &format!("load_pf = {load}"))).unwrap();
        let result = praxsize(&["miller", "--design", design.to_str().unwrap(), "--out", out.to_str().unwrap()]);
        let stderr = String::from_utf8_lossy(&result.stderr);
        assert!(!result.status.success(), "load_pf = {load} was sized");
        assert!(stderr.contains(&format!("design file {}", design.display())) && stderr.contains(expected), "{stderr}");
        assert!(!out.exists(), "load_pf = {load} left {}", out.display());
    }
}

#[test]
fn a_missing_or_unreadable_bench_stops_miller_before_it_writes() {
    let folder = tempfile::tempdir().unwrap();
    let out = folder.path().join("out");
    let design = root().join("tests/cases/miller_opamp/design.toml");
    let missing = folder.path().join("missing.sp");
    let unreadable = folder.path().join("folder.sp");
    std::fs::create_dir(&unreadable).unwrap();
    for (deck, expected) in [(&missing, "bench deck"), (&unreadable, "cannot read bench deck")] {
        let result = praxsize(&["miller", "--design", design.to_str().unwrap(), "--bench", deck.to_str().unwrap(), "--out", out.to_str().unwrap()]);
        let stderr = String::from_utf8_lossy(&result.stderr);
        assert!(!result.status.success(), "{} was taken", deck.display());
        assert!(stderr.contains(expected) && stderr.contains(deck.to_str().unwrap()), "{stderr}");
        assert!(!out.exists(), "{} left {}", deck.display(), out.display());
    }
}

#[test]
fn a_bench_that_fails_leaves_the_earlier_run_as_it_was() {
    tables_present();
    let folder = tempfile::tempdir().unwrap();
    let out = folder.path().join("out");
    let case = root().join("tests/cases/miller_opamp");
    let run = |design: &std::path::Path, deck: &str| {
        praxsize(&["miller", "--design", design.to_str().unwrap(), "--bench", case.join(deck).to_str().unwrap(), "--out", out.to_str().unwrap()])
    };

    let result = run(&case.join("design.toml"), "miller_opamp.sp");
    assert!(result.status.success(), "{}", String::from_utf8_lossy(&result.stderr));
    let before = snapshot(&out);
    let names: Vec<String> = before.iter().map(|(path, _)| path.display().to_string()).collect();
    for name in ["sizing.param", "tt_27/ngspice.log", "ss_125/ngspice.log"] {
        assert!(names.iter().any(|found| found == name), "{name} not in {names:?}");
    }
    assert!(!out.join(".staging").exists());

    // a wider sizing whose bench prints nothing
    let design = folder.path().join("design.toml");
    std::fs::write(&design, edited("load_pf = 2.0", "load_pf = 3.0")).unwrap();
    let result = run(&design, "no_results.sp");
    let stderr = String::from_utf8_lossy(&result.stderr);
    assert!(!result.status.success(), "a bench without results was taken");
    assert!(stderr.contains("no_results.sp"), "{stderr}");
    assert!(snapshot(&out) == before, "the earlier run changed");
    assert!(!out.join(".staging").exists());
}
