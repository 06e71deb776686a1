//! Numbers on the command line: a negative value is read as a number and refused by its range, by name.

use std::process::Command;

fn praxsize(args: &[&str]) -> (bool, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_praxsize")).args(args).current_dir(env!("CARGO_MANIFEST_DIR")).output().unwrap();
    (output.status.success(), String::from_utf8_lossy(&output.stderr).into_owned())
}

fn refused(args: &[&str], expected: &str) {
    let (passed, stderr) = praxsize(args);
    assert!(!passed, "{args:?} was taken");
    assert!(!stderr.contains("unexpected argument"), "{args:?} read a number as a flag: {stderr}");
    assert!(stderr.contains(expected), "{args:?}: '{expected}' not in '{stderr}'");
}

/// The arguments with each option of `change` set to its value, in place or added at the end.
fn with<'a>(base: &[&'a str], change: &[&'a str]) -> Vec<&'a str> {
    let mut args = base.to_vec();
    for pair in change.chunks(2) {
        match args.iter().position(|arg| *arg == pair[0]) {
            Some(at) => args[at + 1] = pair[1],
            None => args.extend_from_slice(pair),
        }
    }
    args
}

#[test]
fn gain_req_refuses_negative_and_out_of_range_values_by_option() {
    let base = ["gain-req", "--gain", "4", "--beta", "0.2", "--bits", "10"];
    let cases = [
        ("--gain", "-4", "--gain = -4: a closed-loop gain must be at least 1"),
        ("--gain", "0.99", "--gain = 0.99: a closed-loop gain must be at least 1"),
        ("--beta", "-0.2", "--beta = -0.2: a feedback factor must be above 0 and at most 1"),
        ("--beta", "-2e-1", "--beta = -0.2: a feedback factor must be above 0 and at most 1"),
        ("--beta", "1.01", "--beta = 1.01: a feedback factor must be above 0"),
        ("--bits", "-10", "--bits = -10 must lie between 1 and 128"),
        ("--bits", "129", "--bits = 129 must lie between 1 and 128"),
    ];
    for (option, value, expected) in cases {
        refused(&with(&base, &[option, value]), expected);
    }
}

#[test]
fn lookup_refuses_negative_and_out_of_range_biases_by_option() {
    let base = ["lookup", "--device", "nmos", "--tables", "no_tables_needed", "--l-um", "1", "--vds", "0.6", "--gm-id", "12"];
    let cases: [(&[&str], &str); 8] = [
        (&["--vds", "-0.6"], "--vds = -0.6 V lies outside the tables, which run from 0.05 to 3.6 V"),
        (&["--vds", "-6e-1"], "--vds = -0.6 V lies outside the tables"),
        (&["--vds", "3.7"], "--vds = 3.7 V lies outside the tables"),
        (&["--vsb", "-0.1"], "--vsb = -0.1 V lies outside the tables, which run from 0 to"),
        (&["--l-um", "-1"], "--l-um = -1 um lies outside the tables, which run from 0.45 to 10 um"),
        (&["--l-um", "10.5"], "--l-um = 10.5 um lies outside the tables"),
        (&["--gm-id", "-12"], "--gm-id = -12 must be positive"),
        (&["--temp", "-41"], "--temp: temperature -41 C is not tabled"),
    ];
    for (change, expected) in cases {
        refused(&with(&base, change), expected);
    }

    // without --gm-id, the other two biases
    let base = ["lookup", "--device", "pmos", "--tables", "no_tables_needed", "--l-um", "1", "--vds", "0.6"];
    for (change, expected) in [(["--vgs", "-0.5"], "--vgs = -0.5 V lies outside the tables, which run from 0 to 3.6 V"), (["--id-per-um", "-1e-6"], "--id-per-um = -0.000001 must be positive")] {
        refused(&with(&base, &change), expected);
    }
}

#[test]
fn tables_refuses_a_negative_worker_count_and_an_untabled_temperature() {
    let folder = tempfile::tempdir().unwrap();
    let out = folder.path().join("tables");
    refused(&["tables", "--out", out.to_str().unwrap(), "-j", "-2"], "--jobs = -2 must be at least 1");
    refused(&["tables", "--out", out.to_str().unwrap(), "--jobs", "0"], "--jobs = 0 must be at least 1");
    refused(&["tables", "--out", out.to_str().unwrap(), "-j", "1", "--temp", "-50"], "--temp: temperature -50 C is not tabled");
    assert!(!out.exists());
}
