//! The hand model on the two-stage Miller op-amp of the lecture slides, against its ngspice bench.

use std::path::PathBuf;

use praxsize::gmid::{table, Corner, Tables};
use praxsize::kit::{Kit, KIT_NAME};
use praxsize::sizing::miller::{self, MillerDesign};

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
