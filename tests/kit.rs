use std::path::{Path, PathBuf};
use std::process::Command;

use praxsize::kit::{Kit, KIT_NAME};

fn pdk_root() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").expect("tests need PDK_ROOT"))
}

fn cases() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases")
}

#[test]
fn opens_the_kit_and_reads_layers_and_rules() {
    let kit = Kit::open_at(&pdk_root(), KIT_NAME).unwrap();
    assert_eq!(kit.layer("Activ.drawing").unwrap(), (1, 0));
    assert_eq!(kit.layer("Metal1.text").unwrap(), (8, 25));
    assert_eq!(kit.layer("TopMetal1.pin").unwrap(), (126, 2));
    assert_eq!(kit.nm("M1_b").unwrap(), 180);
    assert_eq!(kit.grid(), 5);
    assert!(kit.layer("NoSuchLayer.drawing").is_err());
    let error = kit.nm("No_such_rule").unwrap_err().to_string();
    assert!(error.contains("sg13g2_tech_default.json"), "{error}");
}

#[test]
fn refuses_an_unknown_kit() {
    let error = Kit::open_at(&pdk_root(), "nokit").unwrap_err().to_string();
    assert!(error.contains("nokit"), "{error}");
}

#[test]
fn refuses_a_missing_kit_folder() {
    let empty = tempfile::tempdir().unwrap();
    let error = Kit::open_at(empty.path(), KIT_NAME).unwrap_err().to_string();
    assert!(error.contains(KIT_NAME) && error.contains("does not exist"), "{error}");
}

#[test]
fn refuses_a_garbled_rule_file_and_names_it() {
    let kit = Kit::open_at(&pdk_root(), KIT_NAME).unwrap();
    let path = cases().join("kit/truncated_rules.json");
    let error = format!("{:#}", kit.with_rule_file(&path).unwrap_err());
    assert!(error.contains("truncated_rules.json") && error.contains("not valid JSON"), "{error}");
}

#[test]
fn refuses_a_rule_file_without_its_table() {
    let folder = tempfile::tempdir().unwrap();
    let path = folder.path().join("rules.json");
    std::fs::write(&path, "{\"other\": {}}").unwrap();
    let kit = Kit::open_at(&pdk_root(), KIT_NAME).unwrap();
    let error = format!("{:#}", kit.with_rule_file(&path).unwrap_err());
    assert!(error.contains("rules.json") && error.contains("drc_rules"), "{error}");
}

fn praxsize(args: &[&str]) -> std::process::Output {
    Command::new(env!("CARGO_BIN_EXE_praxsize"))
        .args(args)
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .env("PDK_ROOT", pdk_root())
        .output()
        .unwrap()
}

#[test]
fn emit_stops_without_pdk_root_and_writes_nothing() {
    let out = tempfile::tempdir().unwrap();
    let build = out.path().join("build");
    let result = Command::new(env!("CARGO_BIN_EXE_praxsize"))
        .args(["emit", "--out", build.to_str().unwrap()])
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .env_remove("PDK_ROOT")
        .output()
        .unwrap();
    assert!(!result.status.success());
    assert!(String::from_utf8_lossy(&result.stderr).contains("PDK_ROOT is not set"));
    assert!(!build.exists());
}

#[test]
fn emit_refuses_nokit_and_writes_nothing() {
    let out = tempfile::tempdir().unwrap();
    let build = out.path().join("build");
    let result = praxsize(&["--kit", "nokit", "emit", "--out", build.to_str().unwrap()]);
    assert!(!result.status.success());
    assert!(String::from_utf8_lossy(&result.stderr).contains("unknown kit 'nokit'"));
    assert!(!build.exists());
}

#[test]
fn emit_refuses_garbled_design_files_and_writes_nothing() {
    for case in ["garbled.toml", "wrong_polarity.toml", "missing.toml"] {
        let out = tempfile::tempdir().unwrap();
        let build = out.path().join("build");
        let design = cases().join("design").join(case);
        let result = praxsize(&["emit", "--design", design.to_str().unwrap(), "--out", build.to_str().unwrap()]);
        let stderr = String::from_utf8_lossy(&result.stderr);
        assert!(!result.status.success(), "{case} was accepted");
        assert!(stderr.contains(case), "{case}: {stderr}");
        assert!(!build.exists(), "{case} left files behind");
    }
}
