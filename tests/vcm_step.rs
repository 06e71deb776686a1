//! The output common mode after a 10 mV step on vcm, in the biquad's hold network (benches/vcm_step.sp).

mod amplifier;
mod built_tables;

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use amplifier::{ngspice_at, Corner, FAST, SLOW, TYPICAL};
use built_tables::{kit, root, tables};
use praxsize::sizing::classab::{self, Design};

/// Sizes the amplifier from the design file and emits it with the biquad's networks into `folder/views`.
fn sized_views(folder: &Path) -> PathBuf {
    let design_file = root().join("design/classab_opamp.toml");
    let design = Design::read(&design_file).unwrap();
    let mut quiet = |_: &str| {};
    std::env::set_current_dir(root()).unwrap();
    let sizing = classab::size(&kit(), &tables(), &design, &design_file, "ngspice", &folder.join("run"), &mut quiet).unwrap();
    classab::write(&sizing, &design_file, folder).unwrap();
    let out = folder.join("views");
    let biquad = root().join("design/sc_biquad.toml");
    praxsize::blocks::emit(&kit(), &[folder.join("classab_opamp.cells.toml")], Some(&biquad), &out).unwrap();
    out
}

fn bench() -> String {
    std::fs::read_to_string(root().join("benches/vcm_step.sp")).unwrap()
}

/// What one run of the bench read.
struct Run {
    figures: BTreeMap<String, f64>,
    within: bool,
    seconds: f64,
}

/// Runs the deck `bench` in `run` after the corner's lines and the amplifier, then
/// benches/vcm_step_figures.py on its output.
fn step_bench(corner: &Corner, views: &Path, run: &Path, bench: &str) -> Run {
    let body = bench.split_once('\n').unwrap().1.replace("$ROOT/build/benches", &views.join("benches").display().to_string());
    let start = std::time::Instant::now();
    ngspice_at(corner, views, run, &body);
    let seconds = start.elapsed().as_secs_f64();

    // the script exits 1 for a residual above its limit and 2 for a run it cannot read
    let figures = std::process::Command::new("python3").arg(root().join("benches/vcm_step_figures.py")).arg(run).output().unwrap();
    let code = figures.status.code();
    assert!(code == Some(0) || code == Some(1), "vcm_step_figures failed: {}", String::from_utf8_lossy(&figures.stderr));
    let printed = String::from_utf8_lossy(&figures.stdout).lines().filter_map(|line| line.split_once(" = ")).map(|(name, value)| (name.to_string(), value.trim().parse().unwrap())).collect();
    Run { figures: printed, within: code == Some(0), seconds }
}

/// The bench and its script at tt, 3.3 V, 27 C: the output common mode follows the step within 2%,
/// whatever its residual.
#[test]
fn the_output_common_mode_follows_a_vcm_step_in_the_hold_network() {
    let folder = tempfile::tempdir().unwrap();
    let views = sized_views(folder.path());
    let run = step_bench(&TYPICAL, &views, &folder.path().join("tt"), &bench());
    println!("tt, 3.3 V, 27 C: {:?} in {:.1} s", run.figures, run.seconds);
    let (step, moved) = (run.figures["vcm_step_mv"], run.figures["cm_move_mv"]);
    assert!((step - 10.0).abs() < 1e-3, "the bench stepped vcm by {step} mV");
    assert!((moved / step - 1.0).abs() < 0.02, "the output common mode moved {moved} mV for {step} mV");
}

/// The residual 40 ns after the step, as a fraction of the output's move, at the slow hot and the
/// fast cold corner.
#[test]
fn the_output_common_mode_settles_within_ten_percent_forty_nanoseconds_after_a_vcm_step() {
    let folder = tempfile::tempdir().unwrap();
    let views = sized_views(folder.path());
    let mut held = Vec::new();
    for (label, corner) in [("ss, 2.7 V, 125 C", SLOW), ("ff, 3.6 V, -40 C", FAST)] {
        let run = step_bench(&corner, &views, &folder.path().join(corner.0), &bench());
        let figures = &run.figures;
        println!("{label}: residual {:.4}, peak {:.3} of the move, move {:.4} mV, {:.1} s", figures["residual_40ns"], figures["cm_peak_ratio"], figures["cm_move_mv"], run.seconds);
        held.push((label, figures["residual_40ns"], run.within));
    }
    for (label, residual, within) in held {
        assert!(within, "{label}: residual {residual:.4} 40 ns after the step, above 0.10");
    }
}

/// The bench against the same deck with 10 ps steps from start to end, at both corners. The
/// residuals must agree within 0.005, a twentieth of the limit.
#[test]
#[ignore = "the fine runs take about five minutes each"]
fn the_bench_reads_the_residual_of_a_fine_step_run() {
    let folder = tempfile::tempdir().unwrap();
    let views = sized_views(folder.path());
    let coarse = bench();
    let line = coarse.lines().find(|line| line.starts_with("tran ")).expect("the bench has a tran line");
    let fine = coarse.replace(line, "tran 0.01n 1.02u 0 0.01n");
    for (label, corner) in [("ss, 2.7 V, 125 C", SLOW), ("ff, 3.6 V, -40 C", FAST)] {
        let bench_run = step_bench(&corner, &views, &folder.path().join(format!("{}_bench", corner.0)), &coarse);
        let fine_run = step_bench(&corner, &views, &folder.path().join(format!("{}_fine", corner.0)), &fine);
        let (read, reference) = (bench_run.figures["residual_40ns"], fine_run.figures["residual_40ns"]);
        println!("{label}: residual {read:.5} in {:.1} s ({line}), {reference:.5} in {:.1} s with 10 ps steps", bench_run.seconds, fine_run.seconds);
        assert!((read - reference).abs() < 0.005, "{label}: {read} against {reference}");
    }
}
