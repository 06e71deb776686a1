//! Lookups in the built tables (make tables writes them into build/tables), and the table command's failures.

mod built_tables;

use std::path::{Path, PathBuf};
use std::process::Command;

use built_tables::{kit, root, tables};
use praxsize::cells::Polarity;
use praxsize::gmid::run::Provenance;
use praxsize::gmid::table::{self, Corner, Table, GM, ID, QUANTITIES, VGS_STEP};
use praxsize::gmid::{extreme, Bias, Sense, Tables};
use praxsize::kit::KIT_NAME;

fn error_of<T>(result: anyhow::Result<T>) -> String {
    match result {
        Ok(_) => panic!("expected a refusal"),
        Err(error) => format!("{error:#}"),
    }
}

#[test]
fn queries_on_the_grid_edges_pass_and_just_past_them_fail() {
    let tables = tables();
    let look = |device, l: f64, vds: f64, vsb: f64, bias| tables.lookup(device, Corner::Tt, 27, l, vds, vsb, bias);
    let gm_id = Bias::GmId(10.0);

    // the corners of the grid itself
    assert!(look(Polarity::N, 0.45, 0.05, 0.0, gm_id).is_ok());
    assert!(look(Polarity::N, 10.0, 3.6, 1.5, gm_id).is_ok());
    assert!(look(Polarity::P, 0.40, 0.05, 0.0, gm_id).is_ok());
    assert!(look(Polarity::N, 1.0, 1.0, 0.0, Bias::Vgs(3.6)).is_ok());

    // just past each edge
    let cases = [
        (Polarity::N, 0.449, 1.0, 0.0, gm_id, "L = 0.449"),
        (Polarity::P, 0.399, 1.0, 0.0, gm_id, "L = 0.399"),
        (Polarity::N, 10.001, 1.0, 0.0, gm_id, "L = 10.001"),
        (Polarity::N, 1.0, 0.049, 0.0, gm_id, "VDS = 0.049"),
        (Polarity::N, 1.0, 3.601, 0.0, gm_id, "VDS = 3.601"),
        (Polarity::N, 1.0, 1.0, -0.001, gm_id, "VSB = -0.001"),
        (Polarity::N, 1.0, 1.0, 1.501, gm_id, "VSB = 1.501"),
        (Polarity::N, 1.0, 1.0, 0.0, Bias::Vgs(3.601), "VGS = 3.601"),
        (Polarity::N, 1.0, 1.0, 0.0, Bias::Vgs(-0.001), "VGS = -0.001"),
        (Polarity::N, 1.0, 1.0, 0.0, Bias::GmId(60.0), "above the largest"),
        (Polarity::N, 1.0, 1.0, 0.0, Bias::IdPerUm(1.0), "outside what the grid's VGS reaches"),
    ];
    for (device, l, vds, vsb, bias, words) in cases {
        let error = error_of(look(device, l, vds, vsb, bias));
        assert!(error.contains(words), "{words}: {error}");
    }
}

#[test]
fn a_vsb_between_grid_lines_lands_between_their_answers() {
    let tables = tables();
    let at = |vsb: f64| tables.lookup(Polarity::N, Corner::Tt, 27, 1.0, 0.6, vsb, Bias::GmId(15.0)).unwrap();
    let (low, middle, high) = (at(0.25), at(0.35), at(0.5));
    assert!(low.vgs < middle.vgs && middle.vgs < high.vgs, "VGS {} {} {}", low.vgs, middle.vgs, high.vgs);
    assert!(
        low.id_per_um < middle.id_per_um && middle.id_per_um < high.id_per_um,
        "ID/W {} {} {}",
        low.id_per_um,
        middle.id_per_um,
        high.id_per_um
    );
    // 0.35 V is 40% of the way from 0.25 to 0.5 V
    let share = (middle.vgs - low.vgs) / (high.vgs - low.vgs);
    assert!((share - 0.4).abs() < 1e-6, "{share}");
    assert!((middle.gm_id - 15.0).abs() < 1e-6);
}

#[test]
fn the_worst_corner_is_found_in_either_order() {
    let tables = tables();
    let width = |corner: Corner, temp_c: i32| {
        let point = tables.lookup(Polarity::N, corner, temp_c, 1.0, 0.6, 0.0, Bias::GmId(12.0)).unwrap();
        (format!("{} {temp_c}", corner.name()), point.id_per_um)
    };
    let points = [width(Corner::Ss, 125), width(Corner::Ff, -40)];
    assert_ne!(points[0].1, points[1].1);
    let forward = extreme(points.clone(), Sense::Least).unwrap();
    let backward = extreme(points.iter().rev().cloned(), Sense::Least).unwrap();
    assert_eq!(forward, backward);
    let greatest = extreme(points.clone(), Sense::Greatest).unwrap();
    assert_eq!(greatest, extreme(points.iter().rev().cloned(), Sense::Greatest).unwrap());
    assert_ne!(forward.0, greatest.0);
}

fn copy_table(to: &Path) -> PathBuf {
    let from = table::path(&root().join("build/tables"), Polarity::N, Corner::Tt, 27);
    let target = table::path(to, Polarity::N, Corner::Tt, 27);
    std::fs::copy(&from, &target).unwrap_or_else(|error| panic!("cannot copy {}: {error}; run make tables first", from.display()));
    target
}

#[test]
fn truncated_and_garbled_tables_are_refused_by_name() {
    let kit = kit();
    let _ = tables();
    let folder = tempfile::tempdir().unwrap();
    let path = copy_table(folder.path());
    let bytes = std::fs::read(&path).unwrap();

    std::fs::write(&path, &bytes[..bytes.len() / 2]).unwrap();
    let error = error_of(Tables::open(folder.path(), &kit).unwrap().table(Polarity::N, Corner::Tt, 27));
    assert!(error.contains("sg13_hv_nmos_tt_27.gmid") && error.contains("bytes of data"), "{error}");

    let mut garbled = bytes.clone();
    let middle = garbled.len() - 1000;
    garbled[middle] ^= 0x01;
    std::fs::write(&path, &garbled).unwrap();
    let error = error_of(Tables::open(folder.path(), &kit).unwrap().table(Polarity::N, Corner::Tt, 27));
    assert!(error.contains("content hash"), "{error}");

    std::fs::remove_file(&path).unwrap();
    let error = error_of(Tables::open(folder.path(), &kit).unwrap().table(Polarity::N, Corner::Tt, 27));
    assert!(error.contains("missing") && error.contains("praxsize tables"), "{error}");
}

#[test]
fn a_table_of_another_kit_is_refused() {
    let kit = kit();
    let folder = tempfile::tempdir().unwrap();
    let path = copy_table(folder.path());
    let mut table = Table::read(&path).unwrap();
    table.header.kit = "nokit".into();
    Table::new(table.header.clone(), table.data.clone()).unwrap().write(&path).unwrap();
    let error = error_of(Tables::open(folder.path(), &kit).unwrap().table(Polarity::N, Corner::Tt, 27));
    assert!(error.contains("nokit") && error.contains("refused"), "{error}");

    // a stale model library is refused the same way
    table.header.kit = KIT_NAME.into();
    table.header.model_hash = "0000000000000000".into();
    Table::new(table.header, table.data).unwrap().write(&path).unwrap();
    let error = error_of(Tables::open(folder.path(), &kit).unwrap().table(Polarity::N, Corner::Tt, 27));
    assert!(error.contains("model hash"), "{error}");
}

/// Each field that `praxsize tables` writes, edited alone and hashed again as a table of its own, is refused.
#[test]
fn a_table_that_praxsize_tables_would_not_write_so_is_refused() {
    let kit = kit();
    let folder = tempfile::tempdir().unwrap();
    let path = copy_table(folder.path());
    let table = Table::read(&path).unwrap();
    let refusal = |edit: &dyn Fn(&mut Table)| {
        let mut edited = table.clone();
        edit(&mut edited);
        Table::new(edited.header, edited.data).unwrap().write(&path).unwrap();
        error_of(Tables::open(folder.path(), &kit).unwrap().table(Polarity::N, Corner::Tt, 27))
    };

    // one length of the axis moved, as an edit of one byte would
    let error = refusal(&|table| table.header.grid.lengths_um[4] += 0.1);
    assert!(error.contains("refused") && error.contains("its grid differ"), "{error}");
    let error = refusal(&|table| table.header.grid.vsb[1] = 0.3);
    assert!(error.contains("grid"), "{error}");
    let error = refusal(&|table| table.header.width_um = 5.0);
    assert!(error.contains("width"), "{error}");
    let error = refusal(&|table| table.header.deck_hash = "0123456789abcdef".into());
    assert!(error.contains("deck hash"), "{error}");
    let error = refusal(&|table| table.header.ngspice = "ngspice-44".into());
    assert!(error.contains("ngspice version"), "{error}");
    let error = refusal(&|table| table.header.model_library = "cornerMOSlv.lib".into());
    assert!(error.contains("model library"), "{error}");

    // the table as built passes, and fails against another ngspice
    Table::new(table.header.clone(), table.data.clone()).unwrap().write(&path).unwrap();
    assert!(Tables::open(folder.path(), &kit).unwrap().table(Polarity::N, Corner::Tt, 27).is_ok());
    let mut provenance = Provenance::of(&kit, "ngspice").unwrap();
    provenance.ngspice = "ngspice-46".into();
    let error = error_of(Tables::with_provenance(folder.path(), &kit, provenance).unwrap().table(Polarity::N, Corner::Tt, 27));
    assert!(error.contains("ngspice version"), "{error}");
}

#[test]
fn one_byte_of_the_length_axis_changed_is_refused() {
    let kit = kit();
    let folder = tempfile::tempdir().unwrap();
    let path = copy_table(folder.path());
    let bytes = std::fs::read(&path).unwrap();
    let text = String::from_utf8_lossy(&bytes).into_owned();
    let at = text.find("0.85,").expect("the length axis holds 0.85 um") + 2;
    let mut edited = bytes.clone();
    edited[at] = b'9';
    std::fs::write(&path, &edited).unwrap();
    let error = error_of(Tables::open(folder.path(), &kit).unwrap().table(Polarity::N, Corner::Tt, 27));
    assert!(error.contains("content hash"), "{error}");
}

fn praxsize(args: &[&str]) -> std::process::Output {
    Command::new(env!("CARGO_BIN_EXE_praxsize")).args(args).current_dir(root()).output().unwrap()
}

#[test]
fn a_failed_sweep_stops_the_command_with_its_log() {
    let folder = tempfile::tempdir().unwrap();
    let out = folder.path().to_str().unwrap();
    for (script, words) in [("failing_ngspice.sh", "ngspice failed on"), ("silent_ngspice.sh", "is incomplete")] {
        let stand_in = root().join("tests/cases/tables").join(script);
        let output = praxsize(&["tables", "--out", out, "--device", "nmos", "--corner", "ss", "--temp", "125", "--ngspice", stand_in.to_str().unwrap()]);
        let stderr = String::from_utf8_lossy(&output.stderr);
        assert!(!output.status.success(), "{script}: {stderr}");
        assert!(stderr.contains(words) && stderr.contains("ngspice.log"), "{script}: {stderr}");
        assert!(!table::path(folder.path(), Polarity::N, Corner::Ss, 125).exists(), "{script} left a table");
    }
}

#[test]
fn a_matching_table_is_reused_without_a_sweep() {
    let _ = tables();
    let folder = tempfile::tempdir().unwrap();
    copy_table(folder.path());
    let out = folder.path().to_str().unwrap();
    // the stand-in fails every deck, so only reuse can succeed
    let stand_in = root().join("tests/cases/tables/failing_ngspice.sh");
    let args = ["tables", "--out", out, "--device", "nmos", "--corner", "tt", "--temp", "27", "--ngspice", stand_in.to_str().unwrap()];
    let output = praxsize(&args);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(output.status.success() && stderr.contains("reused"), "{stderr}");
    let mut forced = args.to_vec();
    forced.push("--force");
    assert!(!praxsize(&forced).status.success());
}

#[test]
fn gm_matches_the_slope_of_the_current_in_the_same_sweep() {
    let tables = tables();
    for device in [Polarity::N, Polarity::P] {
        let table = tables.table(device, Corner::Tt, 27).unwrap();
        let grid = &table.header.grid;
        // L index 3, VSB 0, VDS 1.2 V, VGS 1.0 V
        let vds = grid.vds.iter().position(|value| (value - 1.2).abs() < 1e-9).unwrap();
        let curve = table.curve(3, 0, vds);
        let k = grid.vgs.iter().position(|value| (value - 1.0).abs() < 1e-9).unwrap();
        let current = |index: usize| f64::from(curve[index * QUANTITIES.len() + ID]);
        let slope = (current(k + 1) - current(k - 1)) / (2.0 * VGS_STEP);
        let gm = f64::from(curve[k * QUANTITIES.len() + GM]);
        println!("{}: gm {gm:.5e} S/um, slope of ID {slope:.5e} S/um, gm/ID {:.3} against {:.3}", device.model(), gm / current(k), slope / current(k));
        assert!(gm > 0.0 && slope > 0.0);
        assert!((gm / slope - 1.0).abs() < 0.02, "{}: gm {gm}, slope {slope}", device.model());
    }
}

#[test]
fn a_garbled_header_is_rebuilt_without_a_panic() {
    let folder = tempfile::tempdir().unwrap();
    let path = copy_table(folder.path());
    let mut table = Table::read(&path).unwrap();
    let axis: Vec<f64> = (0..100_000).map(|index| index as f64).collect();
    table.header.grid = table::Grid { lengths_um: axis.clone(), vgs: axis.clone(), vds: axis.clone(), vsb: axis };
    let header = serde_json::to_vec(&table.header).unwrap();
    let mut bytes = std::fs::read(&path).unwrap()[..16].to_vec();
    bytes.extend_from_slice(&(header.len() as u64).to_le_bytes());
    bytes.extend_from_slice(&header);
    std::fs::write(&path, &bytes).unwrap();
    assert!(format!("{:#}", Table::read(&path).unwrap_err()).contains("garbled"));

    // the stand-in fails every deck, so a rebuild ends in its error and never in a panic
    let stand_in = root().join("tests/cases/tables/failing_ngspice.sh");
    let out = folder.path().to_str().unwrap();
    let output = praxsize(&["tables", "--out", out, "--device", "nmos", "--corner", "tt", "--temp", "27", "--ngspice", stand_in.to_str().unwrap()]);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success() && stderr.contains("ngspice failed on") && !stderr.contains("panicked"), "{stderr}");
}

/// Waits for a condition, a bounded number of times.
fn wait_for(what: &str, mut done: impl FnMut() -> bool) {
    for _ in 0..400 {
        if done() {
            return;
        }
        std::thread::sleep(std::time::Duration::from_millis(25));
    }
    panic!("{what} did not happen");
}

fn running(pid: u32) -> bool {
    match std::fs::read_to_string(format!("/proc/{pid}/stat")) {
        // a zombie has ended, only nobody has reaped it
        Ok(stat) => stat.rsplit(')').next().and_then(|rest| rest.split_whitespace().next()) != Some("Z"),
        Err(_) => false,
    }
}

#[test]
fn an_interrupted_build_takes_its_ngspice_along_and_holds_its_folder_until_then() {
    let folder = tempfile::tempdir().unwrap();
    let out = folder.path().to_str().unwrap();
    let sleeping = root().join("tests/cases/tables/sleeping_ngspice.sh");
    let args = ["tables", "--out", out, "--device", "nmos", "--corner", "tt", "--temp", "27", "--force", "--ngspice", sleeping.to_str().unwrap()];
    let mut first = Command::new(env!("CARGO_BIN_EXE_praxsize"))
        .args(args)
        .current_dir(root())
        .stdout(std::process::Stdio::null())
        .stderr(std::process::Stdio::null())
        .spawn()
        .unwrap();
    let pid_file = folder.path().join("run/sg13_hv_nmos_tt_27/stand_in.pid");
    wait_for("the stand-in's start", || std::fs::read_to_string(&pid_file).is_ok_and(|text| text.ends_with('\n')));
    let stand_in: u32 = std::fs::read_to_string(&pid_file).unwrap().trim().parse().unwrap();
    assert!(running(stand_in));

    // a second run into the same folder is refused and leaves the first run's folder alone
    let output = praxsize(&args);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success() && stderr.contains("held by another praxsize tables run"), "{stderr}");
    assert!(stderr.contains(&format!("pid {}", first.id())), "{stderr}");
    assert!(pid_file.exists() && running(stand_in));

    let status = Command::new("kill").args(["-INT", &first.id().to_string()]).status().unwrap();
    assert!(status.success());
    assert!(!first.wait().unwrap().success());
    wait_for("the stand-in's end", || !running(stand_in));

    // the folder is free again
    let failing = root().join("tests/cases/tables/failing_ngspice.sh");
    let mut again = args;
    again[args.len() - 1] = failing.to_str().unwrap();
    let output = praxsize(&again);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(stderr.contains("ngspice failed on"), "{stderr}");
}

#[test]
fn a_small_gds_over_id_keeps_four_significant_digits() {
    let _ = tables();
    let output = praxsize(&["lookup", "--device", "pmos", "--l-um", "9.3", "--vds", "2.0", "--gm-id", "8"]);
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert!(output.status.success(), "{stdout}{}", String::from_utf8_lossy(&output.stderr));
    let line = stdout.lines().find(|line| line.starts_with("gds/ID")).unwrap_or_else(|| panic!("no gds/ID line: {stdout}"));
    let number = line.split_whitespace().nth(1).unwrap();
    let value: f64 = number.parse().unwrap();
    assert!(value < 0.01, "{line}");
    let digits = number.trim_start_matches(['0', '.']).chars().filter(char::is_ascii_digit).count();
    assert_eq!(digits, 4, "{line}");
}
