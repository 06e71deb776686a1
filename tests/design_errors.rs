//! Design-file errors by entry, and the size limits that stop a cell before anything is drawn.

use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::time::{Duration, Instant};

use praxsize::blocks::read_design;
use praxsize::kit::{Kit, KIT_NAME};

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn kit() -> Kit {
    Kit::open_at(&PathBuf::from(std::env::var("PDK_ROOT").expect("tests need PDK_ROOT")), KIT_NAME).unwrap()
}

fn refusal(path: &Path) -> String {
    let error = read_design(&kit(), path).err().unwrap_or_else(|| panic!("{} was read", path.display()));
    format!("{error:#}")
}

/// Line (from 1) of every header `[[cell]]` and of every `[[cell.instance]]`, each with the line,
/// kind and name of the `[[cell]]` it belongs to.
fn headers(text: &str) -> Vec<(usize, usize, String, String)> {
    let lines: Vec<&str> = text.lines().collect();
    let value = |from: usize, key: &str| {
        let prefix = format!("{key} = \"");
        lines[from..].iter().find_map(|line| line.strip_prefix(&prefix)).map(|rest| rest.trim_end_matches('"').to_string()).unwrap()
    };
    let mut found = Vec::new();
    let mut owner = (0, String::new(), String::new());
    for (index, line) in lines.iter().enumerate() {
        match line.trim() {
            "[[cell]]" => {
                owner = (index + 1, value(index, "kind"), value(index, "name"));
                found.push((index + 1, owner.0, owner.1.clone(), owner.2.clone()));
            }
            "[[cell.instance]]" => found.push((index + 1, owner.0, owner.1.clone(), owner.2.clone())),
            _ => {}
        }
    }
    found
}

#[test]
fn an_unknown_field_is_reported_at_its_own_entry_for_every_kind() {
    let folder = tempfile::tempdir().unwrap();
    let mut kinds = Vec::new();
    for file in ["design/first_cells.toml", "sizing/classab_opamp.cells.toml"] {
        let text = std::fs::read_to_string(root().join(file)).unwrap();
        let path = folder.path().join(Path::new(file).file_name().unwrap());
        for (header, owner, kind, name) in headers(&text) {
            let mut lines: Vec<&str> = text.lines().collect();
            lines.insert(header, "bogus = 1");
            std::fs::write(&path, lines.join("\n")).unwrap();
            let expected = format!("design file {}, line {owner}, {kind} {name}: unknown field `bogus`", path.display());
            let error = refusal(&path);
            assert!(error.contains(&expected), "{file} line {header}: '{expected}' not in '{error}'");
            kinds.push(kind);
        }
    }
    kinds.sort();
    kinds.dedup();
    assert_eq!(kinds, ["cap_array", "mirror", "mos", "pair", "resistor", "schematic", "stack", "twin"]);
}

#[test]
fn the_case_of_the_issue_names_pair_n_at_line_24() {
    let folder = tempfile::tempdir().unwrap();
    let text = std::fs::read_to_string(root().join("design/first_cells.toml")).unwrap();
    let path = folder.path().join("first_cells.toml");
    std::fs::write(&path, text.replace("fingers = 8\nrows = 2\n", "fingers = 8\nrows = 2\nwidth_um = 3.0\n")).unwrap();
    let error = refusal(&path);
    assert!(error.contains("line 24, pair pair_n: unknown field `width_um`"), "{error}");
}

#[test]
fn a_wrong_kind_or_value_names_its_entry() {
    let folder = tempfile::tempdir().unwrap();
    let text = std::fs::read_to_string(root().join("design/first_cells.toml")).unwrap();
    let path = folder.path().join("first_cells.toml");
    let cases = [
        ("kind = \"mirror\"", "kind = \"miror\"", "line 43, miror mirror_n: unknown variant `miror`"),
        ("polarity = \"p\"\nw_um = 6.0", "polarity = \"x\"\nw_um = 6.0", "line 14, mos mos_p: unknown variant `x`"),
        ("segments = 8", "segments = \"eight\"", "line 67, resistor res_eight: invalid type: string \"eight\""),
        ("units = [16, 5]", "units = [16, -5]", "line 53, cap_array cap_int: invalid value: integer `-5`"),
    ];
    for (from, to, expected) in cases {
        assert!(text.contains(from), "{from}");
        std::fs::write(&path, text.replacen(from, to, 1)).unwrap();
        let error = refusal(&path);
        assert!(error.contains(expected), "'{expected}' not in '{error}'");
    }
}

#[test]
fn a_build_error_names_the_entry_and_its_line() {
    let folder = tempfile::tempdir().unwrap();
    let text = std::fs::read_to_string(root().join("design/first_cells.toml")).unwrap();
    let path = folder.path().join("first_cells.toml");
    let cases = [
        ("finger_um = 5.0", "finger_um = 5.002", "line 43, mirror mirror_n: finger_um = 5.002 is off the 5 nm grid"),
        ("l_um = 1.0\nfingers = 8\nrows = 2\n\n# a 1:2", "l_um = 0.3\nfingers = 8\nrows = 2\n\n# a 1:2", "line 33, pair pair_p: l_um = 0.3 is below the kit minimum"),
        ("device = \"mos_n\"", "device = \"mos_x\"", "line 61, twin twin_n: device = \"mos_x\" is not a cell listed before it"),
    ];
    for (from, to, expected) in cases {
        assert!(text.contains(from), "{from}");
        std::fs::write(&path, text.replacen(from, to, 1)).unwrap();
        let error = refusal(&path);
        assert!(error.contains(expected), "'{expected}' not in '{error}'");
        // the entry is named once, not again by the field's own message
        let entry = expected.split(": ").next().unwrap().split(", ").nth(1).unwrap();
        assert_eq!(error.matches(&format!("{entry}:")).count(), 1, "{error}");
    }

    let error = refusal(&root().join("tests/cases/design/unknown_child.toml"));
    assert!(error.contains("unknown_child.toml, line 10, schematic switches: instance Xoff places sw_x"), "{error}");
}

/// Every file under a folder with its bytes.
fn snapshot(folder: &Path) -> Vec<(PathBuf, Vec<u8>)> {
    let mut files = Vec::new();
    let mut pending = vec![folder.to_path_buf()];
    while let Some(next) = pending.pop() {
        for entry in std::fs::read_dir(&next).unwrap() {
            let path = entry.unwrap().path();
            if path.is_dir() {
                pending.push(path);
            } else {
                files.push((path.strip_prefix(folder).unwrap().to_path_buf(), std::fs::read(&path).unwrap()));
            }
        }
    }
    files.sort();
    files
}

/// Runs emit on a design case and stops it if it is still running after a few seconds, so a case that
/// runs away is a failure and not a hung test. Returns the exit status, stderr and the time taken.
fn emit_with_deadline(design: &Path, out: &Path) -> (bool, String, Duration) {
    let started = Instant::now();
    let mut child = Command::new(env!("CARGO_BIN_EXE_praxsize"))
        .args(["emit", "--design", design.to_str().unwrap(), "--out", out.to_str().unwrap()])
        .current_dir(root())
        .stdout(Stdio::null())
        .stderr(Stdio::piped())
        .spawn()
        .unwrap();
    loop {
        if let Some(status) = child.try_wait().unwrap() {
            let mut stderr = String::new();
            std::io::Read::read_to_string(child.stderr.as_mut().unwrap(), &mut stderr).unwrap();
            return (status.success(), stderr, started.elapsed());
        }
        if started.elapsed() > Duration::from_secs(3) {
            child.kill().unwrap();
            child.wait().unwrap();
            panic!("emit of {} was still running after 3 s", design.display());
        }
        std::thread::sleep(Duration::from_millis(10));
    }
}

#[test]
fn sizes_past_the_limits_are_refused_at_once_and_nothing_is_written() {
    let cases = [
        ("over_width.toml", "line 10, mos wide: w_um = 10000 is above the 1000 um limit of one device"),
        ("over_length.toml", "line 10, pair long: l_um = 1000 is above the 20 um limit of a gate length"),
        ("over_fingers.toml", "line 10, mos comb: fingers = 100000 is above the limit of 200 fingers"),
        ("over_units.toml", "line 10, cap_array cap_big: units = [100000, 2] add up to 100002, above the limit of 400 units"),
    ];
    for (case, expected) in cases {
        let design = root().join("tests/cases/design").join(case);

        // into a fresh folder: nothing is created
        let folder = tempfile::tempdir().unwrap();
        let out = folder.path().join("build");
        let (passed, stderr, took) = emit_with_deadline(&design, &out);
        assert!(!passed, "{case} was accepted");
        assert!(stderr.contains(&format!("design file {}, {expected}", design.display())), "{case}: {stderr}");
        assert!(took < Duration::from_secs(1), "{case} took {took:?}");
        assert!(!out.exists(), "{case} left {}", out.display());

        // over earlier views: they stay as they were and no staging folder is left
        std::fs::create_dir_all(out.join("gds")).unwrap();
        std::fs::write(out.join("gds/small.gds"), "earlier").unwrap();
        let before = snapshot(&out);
        let (passed, _, _) = emit_with_deadline(&design, &out);
        assert!(!passed, "{case} was accepted");
        assert_eq!(snapshot(&out), before, "{case} changed the earlier views");
        assert!(!out.join(".staging").exists());
    }
}
