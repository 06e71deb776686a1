use std::path::{Path, PathBuf};
use std::process::Command;

use anyhow::{bail, Context, Result};
use praxsize::sizing::gain::gain_requirement;

const PARAM_FILE: &str = "amp_gain.param";

fn deck() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/gain_requirement/sc_gain4.sp")
}

#[derive(Debug)]
struct Transfer {
    static_error: f64,
    settle_drift: f64,
}

/// Runs a copy of the deck in a temporary folder with `amp_gain` from `param`, or without the file.
fn simulate(deck: &Path, param: Option<&str>) -> Result<Transfer> {
    let name = deck.file_name().context("deck path has no file name")?.to_string_lossy().into_owned();
    let folder = tempfile::tempdir()?;
    std::fs::copy(deck, folder.path().join(&name)).with_context(|| format!("cannot copy deck {name}"))?;
    if let Some(param) = param {
        std::fs::write(folder.path().join(PARAM_FILE), param)?;
    }

    let run = Command::new("ngspice")
        .args(["-b", &name])
        .current_dir(folder.path())
        .env("OMP_NUM_THREADS", "1")
        .output()
        .with_context(|| format!("cannot start ngspice on {name}"))?;
    let stdout = String::from_utf8_lossy(&run.stdout);
    if !run.status.success() {
        bail!("ngspice failed on {name} ({}):\n{}{stdout}", run.status, String::from_utf8_lossy(&run.stderr));
    }

    Ok(Transfer {
        static_error: measured(&stdout, "static_error", &name)?,
        settle_drift: measured(&stdout, "settle_drift", &name)?,
    })
}

fn simulate_at(amp_gain: f64) -> Transfer {
    simulate(&deck(), Some(&format!(".param amp_gain = {amp_gain}\n"))).unwrap_or_else(|error| panic!("{error:#}"))
}

/// Value of a `.meas` result line such as `static_error = 9.76564e-04`.
fn measured(output: &str, key: &str, deck: &str) -> Result<f64> {
    let line = output
        .lines()
        .find(|line| line.split_whitespace().next() == Some(key))
        .with_context(|| format!("{deck}: no {key} line in the ngspice output"))?;
    let value = line.split_once('=').map(|(_, value)| value.trim()).unwrap_or("");
    value.parse().with_context(|| format!("{deck}: {key} is not a number in '{}'", line.trim()))
}

fn assert_settled(transfer: &Transfer) {
    assert!(
        transfer.settle_drift < 0.01 * transfer.static_error,
        "output still moving: drift {:e} against error {:e}",
        transfer.settle_drift,
        transfer.static_error
    );
}

// comparison with ngspice

#[test]
fn error_at_the_required_gain_is_one_lsb() {
    let required = gain_requirement(4.0, 0.2, 10).unwrap();
    let transfer = simulate_at(required.gain);
    println!("A = {}: static error {:e}, drift {:e}", required.gain, transfer.static_error, transfer.settle_drift);

    assert_settled(&transfer);
    let lsb = 2f64.powi(-10);
    assert!((transfer.static_error / lsb - 1.0).abs() <= 0.05, "error {:e} against {lsb:e}", transfer.static_error);
}

#[test]
fn error_at_ten_times_the_gain_is_ten_times_smaller() {
    let required = gain_requirement(4.0, 0.2, 10).unwrap();
    let amp_gain = 10.0 * required.gain;
    let transfer = simulate_at(amp_gain);
    println!("A = {amp_gain}: static error {:e}, drift {:e}", transfer.static_error, transfer.settle_drift);

    assert_settled(&transfer);
    let tenth = 2f64.powi(-10) / 10.0;
    assert!((transfer.static_error / tenth - 1.0).abs() <= 0.05, "error {:e} against {tenth:e}", transfer.static_error);
}

// failed runs and bad output

#[test]
fn missing_param_file_fails_and_names_the_deck() {
    let error = format!("{:#}", simulate(&deck(), None).unwrap_err());
    assert!(error.contains("ngspice failed on sc_gain4.sp"), "{error}");
}

#[test]
fn garbled_param_file_fails_and_names_the_deck() {
    let error = format!("{:#}", simulate(&deck(), Some(".param amp_gain = \n")).unwrap_err());
    assert!(error.contains("ngspice failed on sc_gain4.sp"), "{error}");
}

#[test]
fn missing_deck_fails_and_names_it() {
    let error = format!("{:#}", simulate(Path::new("no_such_deck.sp"), Some("")).unwrap_err());
    assert!(error.contains("no_such_deck.sp"), "{error}");
}

#[test]
fn reads_a_measurement_line() {
    let output = "vout_end            =  7.992187e-01\nstatic_error        =  9.76564e-04\n";
    assert_eq!(measured(output, "static_error", "deck.sp").unwrap(), 9.76564e-4);
}

#[test]
fn missing_measurement_line_fails_and_names_the_deck() {
    let error = measured("vout_end =  7.992187e-01\n", "static_error", "deck.sp").unwrap_err().to_string();
    assert!(error.contains("deck.sp") && error.contains("no static_error line"), "{error}");
}

#[test]
fn garbled_measurement_fails_and_names_the_deck() {
    for output in ["static_error = failed\n", "static_error\n", "static_error = 9.7e-04 V\n"] {
        let error = measured(output, "static_error", "deck.sp").unwrap_err().to_string();
        assert!(error.contains("deck.sp") && error.contains("not a number"), "{error}");
    }
}

#[test]
fn the_command_prints_the_paper_figure_and_refuses_a_bad_beta() {
    let run = |beta: &str| {
        Command::new(env!("CARGO_BIN_EXE_praxsize"))
            .args(["gain-req", "--gain", "4", "--beta", beta, "--bits", "10"])
            .env_remove("PDK_ROOT")
            .output()
            .unwrap()
    };
    let output = run("0.2");
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert!(output.status.success() && stdout.starts_with("gain requirement: 74.2 dB (A >= 5115"), "{stdout}");
    let output = run("1.5");
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success() && stderr.contains("feedback factor"), "{stderr}");
}
