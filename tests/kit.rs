use std::path::{Path, PathBuf};
use std::process::Command;

use praxsize::cells::{Mos, Pair, Polarity};
use praxsize::kit::layers::{Layer, Purpose};
use praxsize::kit::{Kit, Round, KIT_NAME};
use praxsize::views::CellViews;

mod folders;
use folders::snapshot;

fn pdk_root() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").expect("tests need PDK_ROOT"))
}

fn cases() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases")
}

#[test]
fn opens_the_kit_and_reads_layers_and_rules() {
    let kit = Kit::open_at(&pdk_root(), KIT_NAME).unwrap();
    assert_eq!(kit.layer(Layer::Activ, Purpose::Drawing).unwrap(), (1, 0));
    assert_eq!(kit.layer(Layer::Metal1, Purpose::Text).unwrap(), (8, 25));
    assert_eq!(kit.layer(Layer::TopMetal1, Purpose::Pin).unwrap(), (126, 2));
    assert_eq!(kit.nm("M1_b").unwrap(), 180);
    assert_eq!(kit.grid(), 5);
    // a layer with no pin purpose in the table
    assert!(kit.layer(Layer::Cont, Purpose::Pin).is_err());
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

/// Emits a design case into a fresh folder; it must fail, name the case and `expected`, and write nothing.
fn emit_refuses(case: &str, expected: &str) {
    let out = tempfile::tempdir().unwrap();
    let build = out.path().join("build");
    let design = cases().join("design").join(case);
    let result = praxsize(&["emit", "--design", design.to_str().unwrap(), "--out", build.to_str().unwrap()]);
    let stderr = String::from_utf8_lossy(&result.stderr);
    assert!(!result.status.success(), "{case} was accepted");
    assert!(stderr.contains(case) && stderr.contains(expected), "{case}: {stderr}");
    assert!(!build.exists(), "{case} left files behind");
}

#[test]
fn emit_refuses_garbled_design_files_and_writes_nothing() {
    for case in ["garbled.toml", "wrong_polarity.toml", "missing.toml", "cap_without_roles.toml", "cap_same_roles.toml"] {
        emit_refuses(case, "");
    }
}

#[test]
fn emit_refuses_an_unknown_kind_and_a_block_without_its_device() {
    emit_refuses("unknown_kind.toml", "unknown variant `inductor`");
    emit_refuses("twin_before_device.toml", "device = \"mos_n\" is not a cell listed before it");
    emit_refuses("twin_of_pair.toml", "device pair_n has no port d");
}

#[test]
fn emit_refuses_a_stack_of_a_later_cell_or_of_a_cell_without_risers() {
    let cases = [
        ("stack_before_child.toml", "pair_stack", "upper = \"pair_n\" is not a cell listed before it"),
        ("stack_of_cap_array.toml", "cap_on_pair", "port cint_top of cap_small has a TopMetal2 pin"),
        ("stack_without_upper.toml", "stack", "missing field `upper`"),
    ];
    for (case, entry, reason) in cases {
        emit_refuses(case, entry);
        emit_refuses(case, reason);
    }
}

/// A kit folder whose layer table is the kit's own with one line edited; the other files are links.
fn kit_with_layer_table(folder: &Path, from: &str, to: &str) -> PathBuf {
    let source = pdk_root().join(KIT_NAME);
    let tech = folder.join(KIT_NAME).join("libs.tech/klayout/tech");
    std::fs::create_dir_all(tech.join("drc/rule_decks")).unwrap();
    let table = std::fs::read_to_string(source.join("libs.tech/klayout/tech/sg13g2.lyp")).unwrap();
    assert!(table.contains(from), "{from} is not in the kit's layer table");
    std::fs::write(tech.join("sg13g2.lyp"), table.replace(from, to)).unwrap();
    for file in ["sg13g2.map", "drc/rule_decks/sg13g2_tech_default.json"] {
        std::os::unix::fs::symlink(source.join("libs.tech/klayout/tech").join(file), tech.join(file)).unwrap();
    }
    tech.join("sg13g2.lyp")
}

#[test]
fn a_layer_table_without_a_drawn_layer_is_refused_at_open() {
    let folder = tempfile::tempdir().unwrap();
    let table = kit_with_layer_table(folder.path(), "<name>Vmim.drawing</name>", "<name>Vmim.gone</name>");
    let error = format!("{:#}", Kit::open_at(folder.path(), KIT_NAME).unwrap_err());
    assert!(error.contains("Vmim.drawing is missing") && error.contains(table.to_str().unwrap()), "{error}");

    let folder = tempfile::tempdir().unwrap();
    kit_with_layer_table(folder.path(), "<name>Metal3.text</name>", "<name>Metal3.gone</name>");
    let error = format!("{:#}", Kit::open_at(folder.path(), KIT_NAME).unwrap_err());
    assert!(error.contains("Metal3.text is missing"), "{error}");

    // the unedited table opens
    let folder = tempfile::tempdir().unwrap();
    kit_with_layer_table(folder.path(), "<name>Vmim.drawing</name>", "<name>Vmim.drawing</name>");
    assert!(Kit::open_at(folder.path(), KIT_NAME).is_ok());
}

#[test]
fn snapping_rounds_down_or_up_onto_the_grid_on_both_sides_of_zero() {
    let kit = kit();
    let cases = [(7, 5, 10), (5, 5, 5), (-3, -5, 0), (-5, -5, -5), (0, 0, 0), (-7, -10, -5)];
    for (value, down, up) in cases {
        assert_eq!(kit.snap(value, Round::Down), down, "{value} down");
        assert_eq!(kit.snap(value, Round::Up), up, "{value} up");
    }
}

fn kit() -> Kit {
    Kit::open_at(&pdk_root(), KIT_NAME).unwrap()
}

/// The kit's own rule file with one entry changed, or removed when `value` is None.
fn rule_copy(kit: &Kit, folder: &Path, key: &str, value: Option<serde_json::Value>) -> PathBuf {
    let original = kit.root.join("libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json");
    let mut rules: serde_json::Value = serde_json::from_str(&std::fs::read_to_string(original).unwrap()).unwrap();
    let table = rules["drc_rules"].as_object_mut().unwrap();
    match value {
        Some(value) => table.insert(key.to_string(), value),
        None => table.remove(key),
    };
    let path = folder.join("edited_rules.json");
    std::fs::write(&path, rules.to_string()).unwrap();
    path
}

/// Errors from drawing a single device and a pair with the given kit.
fn drawing_errors(kit: &Kit) -> Vec<(&'static str, String)> {
    let mos = Mos { name: "m".into(), polarity: Polarity::N, w: 6_000, l: 500, fingers: 2, dummies: true };
    let pair = Pair { name: "pair".into(), polarity: Polarity::P, w: 10_000, l: 1_000, fingers: 4, rows: 1 };
    let results = [("mos", mos.layout(kit).map(|_| ())), ("pair", pair.layout(kit).map(|_| ()))];
    results.into_iter().map(|(cell, result)| (cell, result.err().map(|e| format!("{e:#}")).unwrap_or_default())).collect()
}

#[test]
fn refuses_a_rule_that_is_zero_or_negative_and_names_the_file_read() {
    let kit = kit();
    for value in [-0.16, 0.0] {
        let folder = tempfile::tempdir().unwrap();
        let path = rule_copy(&kit, folder.path(), "Cnt_b", Some(serde_json::json!(value)));
        let edited = kit.clone().with_rule_file(&path).unwrap();
        for (cell, error) in drawing_errors(&edited) {
            assert!(error.contains("Cnt_b") && error.contains(path.to_str().unwrap()), "Cnt_b = {value}, {cell}: '{error}'");
        }
    }
}

#[test]
fn refuses_a_grid_that_is_not_positive() {
    let kit = kit();
    for value in [0.0, -0.005] {
        let folder = tempfile::tempdir().unwrap();
        let path = rule_copy(&kit, folder.path(), "grid", Some(serde_json::json!(value)));
        let error = format!("{:#}", kit.clone().with_rule_file(&path).unwrap_err());
        assert!(error.contains("grid") && error.contains(path.to_str().unwrap()), "grid = {value}: {error}");
    }
}

#[test]
fn a_rule_given_as_text_is_malformed_and_an_absent_one_missing() {
    let kit = kit();
    let folder = tempfile::tempdir().unwrap();
    let path = rule_copy(&kit, folder.path(), "Cnt_b", Some(serde_json::json!("No value")));
    let edited = kit.clone().with_rule_file(&path).unwrap();
    for (cell, error) in drawing_errors(&edited) {
        let named = error.contains("Cnt_b") && error.contains("No value") && error.contains(path.to_str().unwrap());
        assert!(named && error.contains("malformed") && !error.contains("missing"), "{cell}: '{error}'");
    }

    let path = rule_copy(&kit, folder.path(), "Cnt_b", None);
    let edited = kit.clone().with_rule_file(&path).unwrap();
    for (cell, error) in drawing_errors(&edited) {
        let named = error.contains("Cnt_b") && error.contains(path.to_str().unwrap());
        assert!(named && error.contains("missing") && !error.contains("malformed"), "{cell}: '{error}'");
    }
}

#[test]
fn emit_refuses_a_design_without_cells_and_writes_nothing() {
    for case in ["empty.toml", "comments_only.toml"] {
        emit_refuses(case, "lists no cells");
    }
}

fn two_devices(first_w_um: f64) -> String {
    format!(
        "[[cell]]\nkind = \"mos\"\nname = \"first\"\npolarity = \"n\"\nw_um = {first_w_um:.1}\nl_um = 0.5\nfingers = 2\n\n\
         [[cell]]\nkind = \"mos\"\nname = \"second\"\npolarity = \"p\"\nw_um = 4.0\nl_um = 0.5\nfingers = 2\n"
    )
}

#[test]
fn emit_replaces_every_view_or_none() {
    let folder = tempfile::tempdir().unwrap();
    let design = folder.path().join("design.toml");
    let out = folder.path().join("out");
    let emit = || praxsize(&["emit", "--design", design.to_str().unwrap(), "--out", out.to_str().unwrap()]);
    std::fs::write(&design, two_devices(4.0)).unwrap();
    assert!(emit().status.success());
    let before = snapshot(&out);
    assert_eq!(before.len(), 6);

    // a target that cannot be replaced, found only after the first cell would have been written
    let blocked = out.join("lef/second.lef");
    std::fs::remove_file(&blocked).unwrap();
    std::fs::create_dir(&blocked).unwrap();
    std::fs::write(&design, two_devices(6.0)).unwrap();
    let result = emit();
    let stderr = String::from_utf8_lossy(&result.stderr);
    assert!(!result.status.success(), "a blocked target was accepted");
    assert!(stderr.contains("second.lef"), "{stderr}");
    assert!(blocked.is_dir() && std::fs::read_dir(&blocked).unwrap().next().is_none());
    let kept: Vec<_> = before.iter().filter(|(path, _)| !path.ends_with("second.lef")).cloned().collect();
    let now = snapshot(&out);
    let paths = |files: &[(PathBuf, Vec<u8>)]| files.iter().map(|(path, _)| path.clone()).collect::<Vec<_>>();
    assert_eq!(paths(&now), paths(&kept), "files were added or removed");
    for ((path, bytes), (_, earlier)) in now.iter().zip(&kept) {
        assert!(bytes == earlier, "{} changed", path.display());
    }
    assert!(!out.join(".staging").exists());

    // once the target is free again every view is replaced, and nothing else is left
    std::fs::remove_dir(&blocked).unwrap();
    assert!(emit().status.success());
    let after = snapshot(&out);
    assert_eq!(paths(&after), paths(&before));
    assert!(after.iter().zip(&before).any(|((_, new), (_, old))| new != old), "the wider device changed no view");
}

#[test]
fn emit_names_the_entry_and_field_of_a_bad_size() {
    let expectations = [
        ("length_off_grid.toml", ["mos m1", "l_um = 0.5004", "off the 5 nm grid"]),
        ("width_off_grid.toml", ["pair p1", "w_um = 10.0025", "off the 5 nm grid"]),
        ("unit_off_grid.toml", ["cap_array c1", "unit_um = 5.8004", "off the 5 nm grid"]),
        ("narrow_width.toml", ["mos m1", "w_um = 0.4", "minimum of 0.15 um (Act_a)"]),
        ("short_length.toml", ["mos m1", "l_um = 0.4", "minimum of 0.45 um"]),
        ("duplicate_name.toml", ["twin", "named twice", "mos and pair"]),
    ];
    let kit = kit();
    for (case, expected) in expectations {
        let design = cases().join("design").join(case);
        let error = praxsize::blocks::read_design(&kit, &design).err().unwrap_or_else(|| panic!("{case} was read"));
        let error = format!("{error:#}");
        for text in expected.iter().chain([&case]) {
            assert!(error.contains(text), "{case}: '{text}' not in '{error}'");
        }

        let out = tempfile::tempdir().unwrap();
        let build = out.path().join("build");
        let result = praxsize(&["emit", "--design", design.to_str().unwrap(), "--out", build.to_str().unwrap()]);
        let stderr = String::from_utf8_lossy(&result.stderr);
        assert!(!result.status.success(), "{case} was accepted");
        for text in expected.iter().chain([&case]) {
            assert!(stderr.contains(text), "{case}: '{text}' not in '{stderr}'");
        }
        assert!(!build.exists(), "{case} left files behind");
    }
}
