// Hand model of the two-stage amplifier against ngspice runs of the same small-signal network.

use std::f64::consts::PI;
use std::path::Path;
use std::process::Command;

use anyhow::{anyhow, bail, Context, Result};
use praxsize::sizing::hand::{Cascode, NonDominant, TwoStage};

const TWO_PI: f64 = 2.0 * PI;

// The limits catch a factor of 2 or a swapped sign and leave room for the approximations only.
// The zeros and the DC gain of the model are exact. The plain Miller second pole is the textbook
// gm2 Cc / (C1 C2 + Cc (C1 + C2)), which drops ((C1 + Cc) / R2 + (C2 + Cc) / R1) from b1 / b2, so it
// comes out 0.39 % (Cc 0.4 pF) and 0.27 % (Cc 1.5 pF) below ngspice. The cascoded poles come from
// D(s) ~ (1 + b1 s)(1 + (b2/b1) s + (b3/b1) s^2), which is off by about p1 / w0, below 1e-5 here.
// The last run agreed to better than 0.4 % on every frequency and Q, 0.06 degrees on phase margin
// and 0.01 dB on gain margin. ngspice echoes six digits, which alone shows as 0.005 % on DC gain.
const FREQUENCY: f64 = 0.10;
const QUALITY: f64 = 0.10;
const DC_GAIN: f64 = 0.01;
const PHASE_DEG: f64 = 3.0;
const GAIN_MARGIN_DB: f64 = 1.0;

const MILLER_DECK: &str = "miller.sp";
const CASCODED_DECK: &str = "cascoded_miller.sp";

#[derive(Debug)]
struct Simulated {
    /// s-plane roots in rad/s as (real, imaginary)
    poles: Vec<(f64, f64)>,
    zeros: Vec<(f64, f64)>,
    dc_gain_db: f64,
    unity_hz: f64,
    unity_phase_deg: f64,
    w180_mag_db: f64,
}

impl Simulated {
    fn dominant_hz(&self) -> f64 {
        let pole = self.real_poles()[0];
        -pole / TWO_PI
    }

    fn real_poles(&self) -> Vec<f64> {
        let mut real: Vec<f64> = self.poles.iter().filter(|(_, im)| *im == 0.0).map(|(re, _)| *re).collect();
        real.sort_by(|a, b| a.abs().total_cmp(&b.abs()));
        real
    }

    /// (w0 in Hz, Q) of the pole with positive imaginary part
    fn pair(&self) -> Option<(f64, f64)> {
        let &(re, im) = self.poles.iter().find(|(_, im)| *im > 0.0)?;
        let w0 = re.hypot(im);
        Some((w0 / TWO_PI, w0 / (-2.0 * re)))
    }

    /// in the model's convention, a factor (1 + s / (2 pi z)), so right-half-plane zeros are negative
    fn zeros_hz(&self) -> Vec<f64> {
        let mut zeros: Vec<f64> = self.zeros.iter().map(|(re, _)| -re / TWO_PI).collect();
        zeros.sort_by(|a, b| a.abs().total_cmp(&b.abs()));
        zeros
    }
}

fn deck_path(deck: &str) -> std::path::PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/hand_model").join(deck)
}

fn params(stage: &TwoStage, beta: f64) -> String {
    let cascode = stage.cascode.unwrap_or(Cascode { gmc: 1.0, cx: 1.0 });
    format!(
        ".param gm1={:e} r1={:e} c1={:e} gm2={:e} r2={:e} c2={:e} cc={:e} gmc={:e} cx={:e} beta={:e}\n",
        stage.gm1, stage.r1, stage.c1, stage.gm2, stage.r2, stage.c2, stage.cc, cascode.gmc, cascode.cx, beta
    )
}

fn simulate(deck: &str, stage: &TwoStage, beta: f64) -> Result<Simulated> {
    let folder = tempfile::tempdir().context("cannot make a temporary folder")?;
    std::fs::copy(deck_path(deck), folder.path().join(deck)).with_context(|| format!("cannot copy deck {deck}"))?;
    std::fs::write(folder.path().join("params.inc"), params(stage, beta))?;

    let output = Command::new("ngspice")
        .args(["-b", deck])
        .current_dir(folder.path())
        .env("OMP_NUM_THREADS", "1")
        .output()
        .with_context(|| format!("cannot start ngspice on {deck}"))?;
    let stdout = String::from_utf8_lossy(&output.stdout);
    if !output.status.success() {
        bail!("ngspice failed on {deck}: {}\n{stdout}", String::from_utf8_lossy(&output.stderr));
    }
    parse(deck, &stdout)
}

fn parse(deck: &str, stdout: &str) -> Result<Simulated> {
    let mut poles = Vec::new();
    let mut zeros = Vec::new();
    let mut results = std::collections::HashMap::new();
    for line in stdout.lines().map(str::trim) {
        if let Some(rest) = line.strip_prefix("result ") {
            let (name, value) = rest.split_once(' ').ok_or_else(|| anyhow!("{deck}: unreadable line '{line}'"))?;
            let value: f64 = value.trim().parse().map_err(|_| anyhow!("{deck}: {name} is not a number in '{line}'"))?;
            results.insert(name.to_string(), value);
        } else if line.starts_with("pole(") || line.starts_with("zero(") {
            let root = line
                .split_once('=')
                .and_then(|(_, value)| value.split_once(','))
                .and_then(|(re, im)| Some((re.trim().parse::<f64>().ok()?, im.trim().parse::<f64>().ok()?)))
                .ok_or_else(|| anyhow!("{deck}: unreadable root '{line}'"))?;
            if line.starts_with("pole(") {
                poles.push(root)
            } else {
                zeros.push(root)
            }
        }
    }
    if poles.is_empty() {
        bail!("{deck}: ngspice printed no poles");
    }
    let take = |name: &str| -> Result<f64> {
        let value = *results.get(name).ok_or_else(|| anyhow!("{deck}: ngspice printed no {name}"))?;
        if !value.is_finite() {
            bail!("{deck}: {name} is {value}");
        }
        Ok(value)
    };
    Ok(Simulated {
        poles,
        zeros,
        dc_gain_db: take("dc_gain_db")?,
        unity_hz: take("unity_hz")?,
        unity_phase_deg: take("unity_phase_deg")?,
        w180_mag_db: take("w180_mag_db")?,
    })
}

/// Collects one line per quantity and the names of those outside their limit.
struct Comparison {
    point: String,
    misses: Vec<String>,
}

impl Comparison {
    fn new(point: &str) -> Comparison {
        println!("\n{point}");
        println!("  {:<22} {:>14} {:>14} {:>10}", "quantity", "model", "ngspice", "difference");
        Comparison { point: point.to_string(), misses: Vec::new() }
    }

    fn relative(&mut self, quantity: &str, model: f64, simulated: f64, limit: f64) {
        let difference = (model - simulated) / simulated;
        println!("  {quantity:<22} {model:>14.5e} {simulated:>14.5e} {:>9.3}%", 100.0 * difference);
        if difference.is_nan() || difference.abs() > limit {
            self.misses.push(format!("{quantity} {model:.4e} against {simulated:.4e}"));
        }
    }

    fn absolute(&mut self, quantity: &str, model: f64, simulated: f64, limit: f64) {
        let difference = model - simulated;
        println!("  {quantity:<22} {model:>14.3} {simulated:>14.3} {difference:>10.3}");
        if difference.is_nan() || difference.abs() > limit {
            self.misses.push(format!("{quantity} {model:.3} against {simulated:.3}"));
        }
    }

    fn note(&self, quantity: &str, model: f64) {
        println!("  {quantity:<22} {model:>14.5e} {:>14} {:>10}", "-", "-");
    }

    fn zeros(&mut self, model: &[f64], simulated: &[f64]) {
        if model.len() != simulated.len() {
            self.misses.push(format!("model has {} zeros, ngspice {}", model.len(), simulated.len()));
            return;
        }
        for (k, (m, s)) in model.iter().zip(simulated).enumerate() {
            self.relative(&format!("zero {} (Hz)", k + 1), *m, *s, FREQUENCY);
        }
    }

    fn margins(&mut self, stage: &TwoStage, simulated: &Simulated) {
        let margins = stage.loop_margins(1.0).unwrap();
        self.relative("DC gain (V/V)", stage.dc_gain(), 10f64.powf(simulated.dc_gain_db / 20.0), DC_GAIN);
        self.note("gm1 / Cc (Hz)", stage.unity_gain_hz());
        self.relative("unity at beta 1 (Hz)", margins.unity_hz, simulated.unity_hz, FREQUENCY);
        self.absolute("phase margin (deg)", margins.phase_margin_deg, 180.0 + simulated.unity_phase_deg, PHASE_DEG);
        match margins.gain_margin_db {
            Some(gain_margin) => self.absolute("gain margin (dB)", gain_margin, -simulated.w180_mag_db, GAIN_MARGIN_DB),
            None => self.misses.push("model phase never reaches -180 degrees".into()),
        }
    }

    fn finish(self) {
        assert!(self.misses.is_empty(), "{}: {}", self.point, self.misses.join("; "));
    }
}

fn miller(cc: f64) -> TwoStage {
    TwoStage { gm1: 0.25e-3, r1: 5e6, c1: 0.1e-12, gm2: 1e-3, r2: 0.5e6, c2: 2.4e-12, cc, cascode: None }
}

fn cascoded(gmc: f64, c1: f64) -> TwoStage {
    TwoStage { c1, cascode: Some(Cascode { gmc, cx: 0.1e-12 }), ..miller(0.4e-12) }
}

fn run(deck: &str, stage: &TwoStage) -> Simulated {
    simulate(deck, stage, 1.0).unwrap_or_else(|error| panic!("{error:#}"))
}

#[test]
fn plain_miller_against_ngspice() {
    // Cc 0.4 pF as in the cascoded points, and 1.5 pF where plain Miller has a usable margin
    for cc in [0.4e-12, 1.5e-12] {
        let stage = miller(cc);
        let simulated = run(MILLER_DECK, &stage);
        let mut comparison = Comparison::new(&format!("plain Miller, Cc {:.1} pF", cc * 1e12));

        let NonDominant::Real { p2_hz, p3_hz: None } = stage.non_dominant() else {
            panic!("plain Miller must have one real second pole")
        };
        let real = simulated.real_poles();
        assert_eq!(real.len(), 2, "{MILLER_DECK}: {:?}", simulated.poles);
        comparison.relative("dominant pole (Hz)", stage.dominant_pole_hz(), simulated.dominant_hz(), FREQUENCY);
        comparison.relative("second pole (Hz)", p2_hz, -real[1] / TWO_PI, FREQUENCY);
        comparison.zeros(&stage.zeros_hz(), &simulated.zeros_hz());
        comparison.margins(&stage, &simulated);
        comparison.finish();
    }
}

#[test]
fn cascoded_pair_against_ngspice() {
    // Q of 1.12 and 1.77, where the pair peaks and its approximation matters most
    for gmc in [0.5e-3, 0.2e-3] {
        let stage = cascoded(gmc, 0.1e-12);
        let simulated = run(CASCODED_DECK, &stage);
        let mut comparison = Comparison::new(&format!("cascoded Miller, gmc {:.1} mS, C1 0.1 pF", gmc * 1e3));

        let NonDominant::Pair { w0_hz, q } = stage.non_dominant() else { panic!("expected a pair at gmc {gmc}") };
        let (sim_w0_hz, sim_q) =
            simulated.pair().unwrap_or_else(|| panic!("{CASCODED_DECK}: no complex pole in {:?}", simulated.poles));
        comparison.relative("dominant pole (Hz)", stage.dominant_pole_hz(), simulated.dominant_hz(), FREQUENCY);
        comparison.relative("pair w0 (Hz)", w0_hz, sim_w0_hz, FREQUENCY);
        comparison.relative("pair Q", q, sim_q, QUALITY);
        comparison.zeros(&stage.zeros_hz(), &simulated.zeros_hz());
        comparison.margins(&stage, &simulated);
        comparison.finish();
    }
}

#[test]
fn cascoded_real_poles_against_ngspice() {
    // C1 is raised to 0.4 pF because with 0.1 pF the pair stays complex for every gmc from 0.1 to
    // 1 mS. Here Q is 0.40 and the poles split into two real ones.
    let stage = cascoded(1e-3, 0.4e-12);
    let simulated = run(CASCODED_DECK, &stage);
    let mut comparison = Comparison::new("cascoded Miller, gmc 1.0 mS, C1 0.4 pF");

    let NonDominant::Real { p2_hz, p3_hz: Some(p3_hz) } = stage.non_dominant() else {
        panic!("expected two real poles")
    };
    let real = simulated.real_poles();
    assert_eq!(real.len(), 3, "{CASCODED_DECK}: {:?}", simulated.poles);
    comparison.relative("dominant pole (Hz)", stage.dominant_pole_hz(), simulated.dominant_hz(), FREQUENCY);
    comparison.relative("second pole (Hz)", p2_hz, -real[1] / TWO_PI, FREQUENCY);
    comparison.relative("third pole (Hz)", p3_hz, -real[2] / TWO_PI, FREQUENCY);
    comparison.zeros(&stage.zeros_hz(), &simulated.zeros_hz());
    comparison.margins(&stage, &simulated);
    comparison.finish();
}

#[test]
fn comparison_catches_a_factor_of_two_and_a_swapped_sign() {
    let mut comparison = Comparison::new("limits");
    comparison.relative("pole doubled", 2e6, 1e6, FREQUENCY);
    comparison.relative("zero sign swapped", -1e8, 1e8, FREQUENCY);
    comparison.relative("Q just outside", 1.0 + 1.01 * QUALITY, 1.0, QUALITY);
    comparison.absolute("phase just outside", 60.0 + 1.01 * PHASE_DEG, 60.0, PHASE_DEG);
    comparison.absolute("phase not a number", f64::NAN, 60.0, PHASE_DEG);
    assert_eq!(comparison.misses.len(), 5, "{:?}", comparison.misses);

    let mut inside = Comparison::new("inside");
    inside.relative("pole just inside", 1.0 + 0.99 * FREQUENCY, 1.0, FREQUENCY);
    inside.absolute("phase just inside", 60.0 - 0.99 * PHASE_DEG, 60.0, PHASE_DEG);
    assert!(inside.misses.is_empty(), "{:?}", inside.misses);
}

const GOOD_OUTPUT: &str = "pole(1) = -2.65961e+02,0.000000e+00
pole(2) = -3.76937e+08,0.000000e+00
zero(1) = 6.666667e+08,0.000000e+00
result dc_gain_db 115.918
result unity_hz 2.50812E+07
result unity_phase_deg -125.988
result w180_mag_db -12.0642
";

#[test]
fn parser_reads_roots_and_results() {
    let simulated = parse(MILLER_DECK, GOOD_OUTPUT).unwrap();
    assert_eq!(simulated.poles.len(), 2);
    assert!((simulated.dominant_hz() - 42.33).abs() < 0.01);
    assert!((simulated.zeros_hz()[0] + 106.1e6).abs() < 0.1e6, "RHP zero must come out negative");
    assert_eq!(simulated.unity_hz, 2.50812e7);
}

#[test]
fn parser_refuses_missing_or_garbled_output_and_names_the_deck() {
    let missing = GOOD_OUTPUT.replace("result unity_hz 2.50812E+07\n", "");
    let garbled = GOOD_OUTPUT.replace("-125.988", "unity_phase_deg");
    let bad_root = GOOD_OUTPUT.replace("6.666667e+08,0.000000e+00", "6.666667e+08");
    let no_poles: String = GOOD_OUTPUT.lines().filter(|line| !line.starts_with("pole")).collect::<Vec<_>>().join("\n");
    for (case, text) in [
        ("missing", missing),
        ("garbled", garbled),
        ("bad root", bad_root),
        ("no poles", no_poles),
        ("empty", String::new()),
    ] {
        let error = parse(MILLER_DECK, &text).unwrap_err().to_string();
        assert!(error.contains(MILLER_DECK), "{case}: {error}");
    }
}

#[test]
fn a_missing_deck_fails_by_name() {
    let error = format!("{:#}", simulate("no_such_deck.sp", &miller(1e-12), 1.0).unwrap_err());
    assert!(error.contains("no_such_deck.sp"), "{error}");
}

#[test]
fn a_deck_whose_measurement_fails_is_refused() {
    // beta so small that the loop never reaches unity, so the crossover measurement finds nothing
    // ngspice still exits with 0 and echoes an empty value
    let error = format!("{:#}", simulate(MILLER_DECK, &miller(1e-12), 1e-9).unwrap_err());
    assert!(error.contains(MILLER_DECK) && error.contains("unity_hz"), "{error}");
}
