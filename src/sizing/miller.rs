//! The two-stage Miller op-amp of the lecture slides (section 9.1), sized by gm/ID from the tables.
//!
//! Q1 and Q2 are the pmos input pair on the tail Q5, Q3 and Q4 the nmos mirror load, Q6 the nmos
//! second stage with Q7 as its current source, and Q8 the diode that IREF biases. Cc runs from the
//! output to node 1, the drain of Q2 and Q4.

use std::f64::consts::PI;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};

use anyhow::{bail, ensure, Context, Result};
use serde::Deserialize;

use crate::blocks::design::limits;
use crate::cells::Polarity;
use crate::gmid::table::{self, LONGEST_UM};
use crate::gmid::{Bias, Corner, Point, Tables};
use crate::kit::Kit;
use crate::views::{write_atomically, Staging};

use super::hand::{self, TwoStage};

/// gm/ID in 1/V or L in um for each role: the input pair, the nmos load with the second stage, the pmos sources.
#[derive(Debug, Clone, Copy, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Roles {
    pub input: f64,
    pub load: f64,
    pub source: f64,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct MillerDesign {
    pub load_pf: f64,
    pub unity_gain_mhz: f64,
    pub vdd: f64,
    pub vcm: f64,
    /// Cc as a share of the load.
    pub cc_ratio: f64,
    /// gm6 over gm1, which sets the second pole against the unity-gain frequency.
    pub second_stage_ratio: f64,
    pub corner: String,
    pub temp_c: i32,
    pub gm_id: Roles,
    pub l_um: Roles,
}

impl MillerDesign {
    pub fn read(path: &Path) -> Result<MillerDesign> {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read design file {}", path.display()))?;
        let design: MillerDesign = toml::from_str(&text).with_context(|| format!("design file {} is not valid", path.display()))?;
        design.check().with_context(|| format!("design file {}", path.display()))?;
        Ok(design)
    }

    /// Every number must lie above zero and at most at its ceiling.
    fn check(&self) -> Result<()> {
        // The tables sweep VDS up to 3.6 V, the most the thick-oxide devices take. No device passes
        // q/kT in gm/ID, which is 50 /V at -40 C. Loads, bandwidths and ratios are those of an op-amp on chip.
        let ranges = [
            ("load_pf", self.load_pf, 100.0, " pF"),
            ("unity_gain_mhz", self.unity_gain_mhz, 1000.0, " MHz"),
            ("vdd", self.vdd, 3.6, " V"),
            ("vcm", self.vcm, 3.6, " V"),
            ("cc_ratio", self.cc_ratio, 10.0, ""),
            ("second_stage_ratio", self.second_stage_ratio, 100.0, ""),
            ("gm_id.input", self.gm_id.input, 50.0, " /V"),
            ("gm_id.load", self.gm_id.load, 50.0, " /V"),
            ("gm_id.source", self.gm_id.source, 50.0, " /V"),
            ("l_um.input", self.l_um.input, LONGEST_UM, " um"),
            ("l_um.load", self.l_um.load, LONGEST_UM, " um"),
            ("l_um.source", self.l_um.source, LONGEST_UM, " um"),
        ];
        for (name, value, ceiling, unit) in ranges {
            ensure!(value.is_finite() && value > 0.0 && value <= ceiling, "{name} = {value} must be above 0 and at most {ceiling}{unit}");
        }
        ensure!(self.vcm < self.vdd, "vcm = {} must lie below vdd = {}", self.vcm, self.vdd);
        table::parse_temperature(self.temp_c).context("temp_c")?;
        Corner::parse(&self.corner).context("corner")?;
        Ok(())
    }
}

#[derive(Debug, Clone)]
pub struct Device {
    pub name: &'static str,
    pub polarity: Polarity,
    pub w_um: f64,
    pub l_um: f64,
    pub fingers: u32,
}

#[derive(Debug, Clone)]
pub struct MillerSizing {
    pub devices: Vec<Device>,
    pub cc_f: f64,
    pub load_f: f64,
    pub iref_a: f64,
    pub vdd: f64,
    pub vcm: f64,
    pub l_um: Roles,
}

impl MillerSizing {
    pub fn device(&self, name: &str) -> &Device {
        self.devices.iter().find(|device| device.name == name).expect("every Miller device is sized")
    }
}

fn device(name: &'static str, polarity: Polarity, w_um: f64, l_um: f64) -> Result<Device> {
    ensure!(w_um.is_finite() && w_um > 0.0, "{name} comes out {w_um} um wide");
    ensure!(
        w_um <= limits::DEVICE_WIDTH_UM,
        "{name} comes out {w_um:.2} um wide, above the {} um limit of one device; its width grows with load_pf, \
         cc_ratio, unity_gain_mhz and second_stage_ratio",
        limits::DEVICE_WIDTH_UM
    );
    let w_um = (w_um * 100.0).round() / 100.0;
    let fingers = super::fingers(name, w_um)?;
    Ok(Device { name, polarity, w_um, l_um, fingers })
}

/// Operating points of the devices that carry signal.
#[derive(Debug, Clone, Copy)]
pub struct Operating {
    pub q1: Point,
    pub q3: Point,
    pub q5: Point,
    pub q6: Point,
    pub q7: Point,
}

/// Solves the bias: Q3's VDS is its own VGS, the pair's source sits a VGS above vcm with its
/// body at vdd, and the output sits at vcm.
fn operating(tables: &Tables, corner: Corner, temp_c: i32, vdd: f64, vcm: f64, l_um: &Roles, bias: [Bias; 5]) -> Result<Operating> {
    let [bias1, bias3, bias5, bias6, bias7] = bias;
    let (mut mirror, mut tail) = (0.8, vcm + 1.0);
    let mut solved = None;
    for _ in 0..50 {
        let q3 = tables.lookup(Polarity::N, corner, temp_c, l_um.load, mirror, 0.0, bias3).context("Q3")?;
        let q1 = tables.lookup(Polarity::P, corner, temp_c, l_um.input, tail - q3.vgs, vdd - tail, bias1).context("Q1")?;
        let moved = (q3.vgs - mirror).abs() + (vcm + q1.vgs - tail).abs();
        mirror = q3.vgs;
        tail = vcm + q1.vgs;
        if moved < 1e-6 {
            solved = Some((q1, q3));
            break;
        }
    }
    let Some((q1, q3)) = solved else {
        bail!("the first-stage bias does not settle at {}, {temp_c} C", corner.name());
    };
    ensure!(tail < vdd, "the input pair's source ({tail:.3} V) lies above vdd at {}, {temp_c} C", corner.name());
    let q5 = tables.lookup(Polarity::P, corner, temp_c, l_um.source, vdd - tail, 0.0, bias5).context("Q5")?;
    let q6 = tables.lookup(Polarity::N, corner, temp_c, l_um.load, vcm, 0.0, bias6).context("Q6")?;
    let q7 = tables.lookup(Polarity::P, corner, temp_c, l_um.source, vdd - vcm, 0.0, bias7).context("Q7")?;
    Ok(Operating { q1, q3, q5, q6, q7 })
}

/// Sizes the op-amp at the design's corner and temperature.
pub fn size(tables: &Tables, design: &MillerDesign) -> Result<MillerSizing> {
    design.check()?;
    let corner = Corner::parse(&design.corner)?;

    // currents from the bandwidth and the second-stage ratio
    let load_f = design.load_pf * 1e-12;
    let cc_f = design.cc_ratio * load_f;
    let gm1 = 2.0 * PI * design.unity_gain_mhz * 1e6 * cc_f;
    let drain1 = gm1 / design.gm_id.input;
    let tail = 2.0 * drain1;
    let gm6 = design.second_stage_ratio * gm1;
    let drain6 = gm6 / design.gm_id.load;

    let bias = [
        Bias::GmId(design.gm_id.input),
        Bias::GmId(design.gm_id.load),
        Bias::GmId(design.gm_id.source),
        Bias::GmId(design.gm_id.load),
        Bias::GmId(design.gm_id.source),
    ];
    let point = operating(tables, corner, design.temp_c, design.vdd, design.vcm, &design.l_um, bias)?;

    // Q6 and Q7 are ratioed copies of Q4 and Q5, which keeps the systematic offset at zero
    let w1 = drain1 / point.q1.id_per_um;
    let w3 = drain1 / point.q3.id_per_um;
    let w5 = tail / point.q5.id_per_um;
    let w6 = w3 * drain6 / drain1;
    let w7 = w5 * drain6 / tail;
    let l = design.l_um;
    let devices = vec![
        device("q1", Polarity::P, w1, l.input)?,
        device("q2", Polarity::P, w1, l.input)?,
        device("q3", Polarity::N, w3, l.load)?,
        device("q4", Polarity::N, w3, l.load)?,
        device("q5", Polarity::P, w5, l.source)?,
        device("q6", Polarity::N, w6, l.load)?,
        device("q7", Polarity::P, w7, l.source)?,
        device("q8", Polarity::P, w5, l.source)?,
    ];
    Ok(MillerSizing { devices, cc_f, load_f, iref_a: tail, vdd: design.vdd, vcm: design.vcm, l_um: l })
}

/// Predicted figures at one corner.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Figures {
    pub unity_gain_hz: f64,
    pub phase_margin_deg: f64,
    pub dc_gain_db: f64,
    pub slew_v_per_us: f64,
}

/// The same hand model fed two ways: with gm from the tables, and with the square law's 2 ID / (VGS - Vth).
#[derive(Debug, Clone, Copy)]
pub struct Prediction {
    pub gm_id: Figures,
    /// None where an input or second-stage device has under 50 mV of overdrive, where the square law does not hold.
    pub square_law: Option<Figures>,
}

/// The small-signal values at a corner, with the mirror currents the sizing gives.
pub fn predict(tables: &Tables, sizing: &MillerSizing, corner: Corner, temp_c: i32) -> Result<Prediction> {
    let width = |name: &str| sizing.device(name).w_um;
    let tail = sizing.iref_a * width("q5") / width("q8");
    let drain1 = tail / 2.0;
    let drain7 = sizing.iref_a * width("q7") / width("q8");
    let bias = [
        Bias::IdPerUm(drain1 / width("q1")),
        Bias::IdPerUm(drain1 / width("q3")),
        Bias::IdPerUm(tail / width("q5")),
        Bias::IdPerUm(drain7 / width("q6")),
        Bias::IdPerUm(drain7 / width("q7")),
    ];
    let point = operating(tables, corner, temp_c, sizing.vdd, sizing.vcm, &sizing.l_um, bias)?;

    let r1 = 1.0 / ((point.q1.gds_id + point.q3.gds_id) * drain1);
    let r2 = 1.0 / ((point.q6.gds_id + point.q7.gds_id) * drain7);
    let gm6 = point.q6.gm_id * drain7;

    // Node 1 holds Q6's gate and the drains of Q2 and Q4, the output the drains of Q6 and Q7 and the
    // load. Q6's gate-drain capacitance bridges the two nodes, so it joins Cc.
    let q6_gate_drain = point.q6.cgd_per_um * width("q6");
    let c1 = point.q6.cgg_per_um * width("q6") - q6_gate_drain + point.q1.cdd_per_um * width("q2") + point.q3.cdd_per_um * width("q4");
    let c2 = sizing.load_f + point.q6.cdd_per_um * width("q6") - q6_gate_drain + point.q7.cdd_per_um * width("q7");
    let cc = sizing.cc_f + q6_gate_drain;
    let slew = hand::slew_rate(tail, sizing.cc_f)?;
    let figures = |gm1: f64, gm2: f64| -> Result<Figures> {
        let stage = TwoStage { gm1, r1, c1, gm2, r2, c2, cc, cascode: None };
        let margins = stage.loop_margins(1.0)?;
        Ok(Figures {
            unity_gain_hz: margins.unity_hz,
            phase_margin_deg: margins.phase_margin_deg,
            dc_gain_db: 20.0 * stage.dc_gain().log10(),
            slew_v_per_us: slew * 1e-6,
        })
    };
    let gm1 = point.q1.gm_id * drain1;
    let gm_id = figures(gm1, gm6)?;
    let overdrive1 = point.q1.vgs - point.q1.vth;
    let overdrive6 = point.q6.vgs - point.q6.vth;
    let square_law = if overdrive1 > 0.05 && overdrive6 > 0.05 {
        Some(figures(2.0 * drain1 / overdrive1, 2.0 * drain7 / overdrive6)?)
    } else {
        None
    };
    Ok(Prediction { gm_id, square_law })
}

/// The .param lines the bench includes.
pub fn params(sizing: &MillerSizing) -> String {
    let mut text = String::from("* sizing of the two-stage Miller op-amp (written by praxsize miller)\n");
    for device in &sizing.devices {
        let _ = writeln!(
            text,
            ".param w_{0}={1}u l_{0}={2}u ng_{0}={3}",
            device.name, device.w_um, device.l_um, device.fingers
        );
    }
    let _ = writeln!(text, ".param cc={:e} cload={:e} iref={:e}", sizing.cc_f, sizing.load_f, sizing.iref_a);
    let _ = writeln!(text, ".param vdd={} vcm={}", sizing.vdd, sizing.vcm);
    text
}

/// What the bench measured.
pub type Measured = Figures;

/// Names the bench prints, each on a line "result NAME VALUE".
const MEASURES: [&str; 5] = ["dc_gain_db", "unity_gain_hz", "phase_margin_deg", "slew_rise_v_per_us", "slew_fall_v_per_us"];

/// Reads the result lines; every measure must be there, once, as a number.
pub fn parse_results(text: &str, deck: &Path) -> Result<Measured> {
    let mut values = [None; MEASURES.len()];
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.first() != Some(&"result") {
            continue;
        }
        ensure!(words.len() == 3, "{}: unreadable result line '{line}'", deck.display());
        let Some(index) = MEASURES.iter().position(|name| *name == words[1]) else {
            bail!("{}: unknown result {}", deck.display(), words[1]);
        };
        let value: f64 = words[2].parse().with_context(|| format!("{}: result {} is '{}'", deck.display(), words[1], words[2]))?;
        ensure!(value.is_finite(), "{}: result {} is {value}", deck.display(), words[1]);
        ensure!(values[index].is_none(), "{}: result {} is printed twice", deck.display(), words[1]);
        values[index] = Some(value);
    }
    let mut found = [0.0; MEASURES.len()];
    for (index, value) in values.iter().enumerate() {
        found[index] = value.with_context(|| format!("{}: no result {}", deck.display(), MEASURES[index]))?;
    }
    Ok(Figures {
        dc_gain_db: found[0],
        unity_gain_hz: found[1],
        phase_margin_deg: found[2],
        // a slew rate is only as fast as its slower edge
        slew_v_per_us: found[3].min(found[4]),
    })
}

/// Runs the bench deck on the sizing at one corner, in its own folder.
pub fn bench(kit: &Kit, deck: &Path, sizing: &MillerSizing, corner: Corner, temp_c: i32, folder: &Path, ngspice: &str) -> Result<Measured> {
    let deck = deck.canonicalize().with_context(|| format!("bench deck {} is missing", deck.display()))?;
    std::fs::create_dir_all(folder).with_context(|| format!("cannot create {}", folder.display()))?;
    kit.write_spiceinit(folder)?;
    std::fs::write(folder.join("sizing.param"), params(sizing))?;
    let top = format!(
        "* two-stage Miller op-amp at {}, {temp_c} C (written by praxsize miller)\n.lib cornerMOShv.lib {}\n.temp {temp_c}\n.include sizing.param\n.include {}\n.end\n",
        corner.name(),
        corner.section(),
        deck.display()
    );
    std::fs::write(folder.join("top.sp"), top)?;
    let mut command = Command::new(ngspice);
    crate::gmid::run::end_with_parent(&mut command);
    let output = command
        .args(["-b", "top.sp"])
        .current_dir(folder)
        .env("PDK", "ihp-sg13g2")
        .env("OMP_NUM_THREADS", "1")
        .stdin(Stdio::null())
        .output()
        .with_context(|| format!("cannot start {ngspice}"))?;
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    let log = folder.join("ngspice.log");
    std::fs::write(&log, &text)?;
    ensure!(output.status.success(), "ngspice failed on {} ({}); see {}", deck.display(), output.status, log.display());
    parse_results(&text, &deck).with_context(|| format!("see {}", log.display()))
}

/// One corner of the comparison: both predictions and the bench.
#[derive(Debug, Clone)]
pub struct Comparison {
    pub corner: Corner,
    pub temp_c: i32,
    pub prediction: Prediction,
    pub measured: Measured,
}

pub fn compare(
    tables: &Tables,
    kit: &Kit,
    deck: &Path,
    sizing: &MillerSizing,
    points: &[(Corner, i32)],
    out: &Path,
    ngspice: &str,
) -> Result<Vec<Comparison>> {
    let mut rows = Vec::new();
    for (corner, temp_c) in points {
        let prediction = predict(tables, sizing, *corner, *temp_c)?;
        let folder: PathBuf = out.join(format!("{}_{}", corner.name(), crate::gmid::table::temperature_tag(*temp_c)));
        let measured = bench(kit, deck, sizing, *corner, *temp_c, &folder, ngspice)?;
        rows.push(Comparison { corner: *corner, temp_c: *temp_c, prediction, measured });
    }
    Ok(rows)
}

/// The bench deck as an absolute path, once it is known to be a file that can be read.
pub fn bench_deck(path: &Path) -> Result<PathBuf> {
    let deck = path.canonicalize().with_context(|| format!("bench deck {} is missing", path.display()))?;
    std::fs::read(&deck).with_context(|| format!("cannot read bench deck {}", path.display()))?;
    Ok(deck)
}

/// Writes the sizing into `out` and, with a bench deck, runs the bench at each point in a folder of its
/// own. Every file is staged and moved into `out` only once the last bench has passed, so a failure
/// leaves the earlier run as it was.
pub fn write(
    tables: &Tables,
    kit: &Kit,
    sizing: &MillerSizing,
    deck: Option<&Path>,
    points: &[(Corner, i32)],
    out: &Path,
    ngspice: &str,
) -> Result<(Vec<PathBuf>, Vec<Comparison>)> {
    let mut staging = Staging::new(out)?;
    let param_file = staging.path("sizing.param");
    write_atomically(&param_file, params(sizing).as_bytes())?;
    let mut rows = Vec::new();
    if let Some(deck) = deck {
        let staged = param_file.parent().context("the staged sizing has no folder")?.to_path_buf();
        rows = compare(tables, kit, deck, sizing, points, &staged, ngspice)?;
        for file in files_under(&staged)? {
            if file != Path::new("sizing.param") {
                staging.path(file);
            }
        }
    }
    Ok((staging.commit()?, rows))
}

/// Every file below a folder, relative to it.
fn files_under(folder: &Path) -> Result<Vec<PathBuf>> {
    let mut files = Vec::new();
    let mut pending = vec![folder.to_path_buf()];
    while let Some(next) = pending.pop() {
        for entry in std::fs::read_dir(&next).with_context(|| format!("cannot list {}", next.display()))? {
            let path = entry?.path();
            if path.is_dir() {
                pending.push(path);
            } else {
                files.push(path.strip_prefix(folder)?.to_path_buf());
            }
        }
    }
    files.sort();
    Ok(files)
}

/// The comparison as a Markdown table.
pub fn table(rows: &[Comparison]) -> String {
    let mut text = String::from("| Corner | Figure | Square law | gm/ID tables | ngspice |\n|---|---|---|---|---|\n");
    for row in rows {
        let corner = format!("{}, {} C", row.corner.name(), row.temp_c);
        let square = row.prediction.square_law;
        let lines: [(&str, fn(&Figures) -> f64); 4] = [
            ("unity-gain frequency (MHz)", |f| f.unity_gain_hz * 1e-6),
            ("phase margin (deg)", |f| f.phase_margin_deg),
            ("DC gain (dB)", |f| f.dc_gain_db),
            ("slew rate (V/us)", |f| f.slew_v_per_us),
        ];
        for (name, value) in lines {
            let square = square.map_or("n/a".to_string(), |figures| format!("{:.2}", value(&figures)));
            let _ = writeln!(
                text,
                "| {corner} | {name} | {square} | {:.2} | {:.2} |",
                value(&row.prediction.gm_id),
                value(&row.measured)
            );
        }
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    const GOOD: &str = "noise\nresult dc_gain_db 80.5\nresult unity_gain_hz 1.9e7\nresult phase_margin_deg 61.2\nresult slew_rise_v_per_us 20.1\nresult slew_fall_v_per_us 19.9\n";

    #[test]
    fn results_are_read_and_the_slower_edge_kept() {
        let figures = parse_results(GOOD, Path::new("bench.sp")).unwrap();
        assert_eq!(figures.dc_gain_db, 80.5);
        assert_eq!(figures.slew_v_per_us, 19.9);
        let swapped = GOOD.replace("20.1", "19.7").replace("19.9", "20.3");
        assert_eq!(parse_results(&swapped, Path::new("bench.sp")).unwrap().slew_v_per_us, 19.7);
    }

    #[test]
    fn missing_garbled_and_doubled_results_fail() {
        let missing = GOOD.replace("result phase_margin_deg 61.2\n", "");
        assert!(parse_results(&missing, Path::new("bench.sp")).unwrap_err().to_string().contains("no result phase_margin_deg"));
        let garbled = GOOD.replace("61.2", "failed");
        assert!(parse_results(&garbled, Path::new("bench.sp")).is_err());
        let doubled = format!("{GOOD}result dc_gain_db 70\n");
        assert!(parse_results(&doubled, Path::new("bench.sp")).unwrap_err().to_string().contains("twice"));
        let empty_value = GOOD.replace("result dc_gain_db 80.5", "result dc_gain_db");
        assert!(parse_results(&empty_value, Path::new("bench.sp")).is_err());
    }
}
