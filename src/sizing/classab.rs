//! The fully differential class-AB op-amp, sized by gm/ID from the tables. Complementary input pairs
//! fold into cascodes, a floating class-AB pair sits between the two gate nodes of each push-pull
//! output, Cc returns from each output to both cascode sources, and one error amplifier compares the
//! averaged outputs with vcm and steers the floating current sources of both fold nodes.

use std::collections::BTreeMap;
use std::f64::consts::PI;
use std::path::{Path, PathBuf};

use anyhow::{bail, ensure, Context, Result};
use serde::{Deserialize, Serialize};

use crate::cells::Polarity;
use crate::gmid::{Bias, Corner, Point, Tables};
use crate::kit::Kit;

use super::biquad::{self, Biquad};
use super::hand::{Cascode, CommonMode, Margins, NonDominant, Path as LoopPath, TwoStage};

/// gm/ID in 1/V of each role; the current mirrors take theirs from the bias diodes.
#[derive(Debug, Clone, Copy, Deserialize, Serialize)]
#[serde(deny_unknown_fields)]
pub struct GmId {
    pub input: f64,
    pub cascode: f64,
    pub class_ab: f64,
    pub output: f64,
    pub mirror: f64,
    pub cmfb: f64,
    pub cascode_bias: f64,
    /// The fold sources and their inverting amplifiers' diode loads.
    pub fold: f64,
}

/// Gate length in um of each role.
#[derive(Debug, Clone, Copy, Deserialize, Serialize)]
#[serde(deny_unknown_fields)]
pub struct Lengths {
    pub input: f64,
    pub cascode: f64,
    pub class_ab: f64,
    pub output_n: f64,
    pub output_p: f64,
    pub mirror: f64,
    /// The fold sources and their diode loads, whose gate lines are inside the common-mode loop.
    pub fold: f64,
    /// The static floating current source of the fold sources' inverting amplifiers.
    pub float: f64,
    /// The dynamic device and its diode, driven by the error amplifier.
    pub steer: f64,
    pub cmfb: f64,
    pub cascode_bias: f64,
    pub switch_n: f64,
    pub switch_p: f64,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Design {
    /// The biquad's capacitor arrays, relative to the design file.
    pub biquad: PathBuf,
    pub clock_mhz: f64,
    /// Time the output has to settle inside one phase.
    pub amplify_ns: f64,
    pub accuracy: f64,
    /// Differential output step.
    pub step_v: f64,
    pub load_pf: f64,
    pub vdd_min: f64,
    pub vdd_max: f64,
    pub swing_vpp: f64,
    pub gain_db: f64,
    pub gain_margin_db: f64,
    pub ibias_ua: f64,
    pub phase_margin_deg: f64,
    pub q_max: f64,
    /// Least VDS - VDSsat of any device at the headroom corner.
    pub headroom_mv: f64,
    /// Quiescent current, reference included, at the fast corner.
    pub supply_ua: f64,
    /// Current of each cascode bias stack.
    pub cascode_bias_ua: f64,
    /// Branch current of the folded cascode over half a tail.
    pub branch_ratio: f64,
    /// Share of each fold node's current that the common-mode loop steers.
    pub cmfb_share: f64,
    /// Fold source over its inverting amplifier's diode load, in fingers.
    pub fold_ratio: u32,
    /// Least common-mode phase margin of the hand model over the biquad's networks.
    pub cm_phase_margin_deg: f64,
    /// Once the amplifier idles, the hold gates bring each output from the edge of its swing to within
    /// `hold_error_mv` of vcm in this time, and the output devices' leakage moves it by no more.
    pub hold_ns: f64,
    pub hold_error_mv: f64,
    /// Averaging resistor over the output resistance.
    pub averaging_ratio: f64,
    pub resistor_w_um: f64,
    pub resistor_segment_um: f64,
    pub cap_unit_um: f64,
    /// Units of each sense capacitor, split 2:1 in its array, and their side.
    pub sense_units: u32,
    pub sense_unit_um: f64,
    pub gm_id: GmId,
    pub l_um: Lengths,
}

/// Units of Cc per side that a common-centroid array can hold, split 2:1 between the pmos and the
/// nmos cascode source.
pub const CC_UNITS: [u32; 6] = [6, 9, 12, 15, 18, 24];

/// Where each figure is sized.
pub const SPEED: (Corner, f64, i32) = (Corner::Ss, 0.0, 125);
pub const STABILITY: (Corner, f64, i32) = (Corner::Ff, 1.0, -40);
pub const HEADROOM: (Corner, f64, i32) = (Corner::Ss, 0.0, -40);
pub const AVERAGING: (Corner, f64, i32) = (Corner::Ff, 0.0, 125);
/// The hold gates conduct least at the slow corner, and the output devices leak most at the fast one.
pub const HOLD: (Corner, f64, i32) = (Corner::Ss, 0.0, 125);
pub const LEAKAGE: (Corner, f64, i32) = (Corner::Ff, 1.0, 125);

impl Design {
    pub fn read(path: &Path) -> Result<Design> {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read design file {}", path.display()))?;
        ensure!(!text.trim().is_empty(), "design file {} is empty", path.display());
        let design: Design = toml::from_str(&text).with_context(|| format!("design file {} is not valid", path.display()))?;
        design.check().with_context(|| format!("design file {}", path.display()))?;
        Ok(design)
    }

    pub fn check(&self) -> Result<()> {
        let g = &self.gm_id;
        let l = &self.l_um;
        let positive = [
            ("clock_mhz", self.clock_mhz),
            ("amplify_ns", self.amplify_ns),
            ("accuracy", self.accuracy),
            ("step_v", self.step_v),
            ("load_pf", self.load_pf),
            ("vdd_min", self.vdd_min),
            ("vdd_max", self.vdd_max),
            ("swing_vpp", self.swing_vpp),
            ("gain_db", self.gain_db),
            ("ibias_ua", self.ibias_ua),
            ("phase_margin_deg", self.phase_margin_deg),
            ("q_max", self.q_max),
            ("headroom_mv", self.headroom_mv),
            ("supply_ua", self.supply_ua),
            ("cascode_bias_ua", self.cascode_bias_ua),
            ("branch_ratio", self.branch_ratio),
            ("cmfb_share", self.cmfb_share),
            ("averaging_ratio", self.averaging_ratio),
            ("resistor_w_um", self.resistor_w_um),
            ("resistor_segment_um", self.resistor_segment_um),
            ("cap_unit_um", self.cap_unit_um),
            ("sense_unit_um", self.sense_unit_um),
            ("gm_id.input", g.input),
            ("gm_id.cascode", g.cascode),
            ("gm_id.class_ab", g.class_ab),
            ("gm_id.output", g.output),
            ("gm_id.mirror", g.mirror),
            ("gm_id.cmfb", g.cmfb),
            ("gm_id.cascode_bias", g.cascode_bias),
            ("gm_id.fold", g.fold),
            ("cm_phase_margin_deg", self.cm_phase_margin_deg),
            ("hold_ns", self.hold_ns),
            ("hold_error_mv", self.hold_error_mv),
            ("l_um.input", l.input),
            ("l_um.cascode", l.cascode),
            ("l_um.class_ab", l.class_ab),
            ("l_um.output_n", l.output_n),
            ("l_um.output_p", l.output_p),
            ("l_um.mirror", l.mirror),
            ("l_um.steer", l.steer),
            ("l_um.fold", l.fold),
            ("l_um.float", l.float),
            ("l_um.cmfb", l.cmfb),
            ("l_um.cascode_bias", l.cascode_bias),
            ("l_um.switch_n", l.switch_n),
            ("l_um.switch_p", l.switch_p),
        ];
        for (name, value) in &positive {
            ensure!(value.is_finite() && *value > 0.0, "{name} = {value} must be positive");
        }
        ensure!(self.gain_margin_db.is_finite() && self.gain_margin_db >= 0.0, "gain_margin_db = {} must not be negative", self.gain_margin_db);
        ensure!(self.vdd_min < self.vdd_max, "vdd_min = {} must lie below vdd_max = {}", self.vdd_min, self.vdd_max);
        ensure!(self.accuracy < 0.5, "accuracy = {} is a fraction of the step, below 0.5", self.accuracy);
        ensure!(self.sense_units >= 6 && self.sense_units % 3 == 0, "sense_units = {} must be a multiple of 3 from 6 up", self.sense_units);
        ensure!(self.cmfb_share < 1.0, "cmfb_share = {} must lie below 1", self.cmfb_share);
        ensure!(matches!(self.fold_ratio, 1 | 2 | 4), "fold_ratio = {} must be 1, 2 or 4, since each fold source is drawn in fingers of four", self.fold_ratio);
        ensure!(self.amplify_ns < 500.0 / self.clock_mhz, "amplify_ns = {} does not fit in half a {} MHz period", self.amplify_ns, self.clock_mhz);
        ensure!(self.swing_vpp / 2.0 < self.vdd_min, "swing_vpp = {} does not fit in vdd_min = {}", self.swing_vpp, self.vdd_min);
        ensure!(
            self.hold_error_mv * 1e-3 < self.swing_vpp / 4.0,
            "hold_error_mv = {} must lie inside each output's swing of {} V",
            self.hold_error_mv,
            self.swing_vpp / 4.0
        );
        for (name, value) in positive.iter().filter(|(name, _)| name.starts_with("gm_id.")) {
            ensure!(*value < 30.0, "{name} = {value} lies beyond weak inversion (30 /V at most)");
        }
        Ok(())
    }

    fn vdd(&self, at: f64) -> f64 {
        self.vdd_min + at * (self.vdd_max - self.vdd_min)
    }
}

/// One sized device as the report lists it.
#[derive(Debug, Clone, Serialize)]
pub struct Device {
    pub name: String,
    pub cell: String,
    pub polarity: String,
    pub w_um: f64,
    pub l_um: f64,
    pub fingers: u32,
    pub m: u32,
    pub current_ua: f64,
}

#[derive(Debug, Clone, Serialize)]
pub struct Capacitor {
    pub name: String,
    pub cell: String,
    pub units: u32,
    pub unit_um: f64,
    pub typical_pf: f64,
}

#[derive(Debug, Clone, Serialize)]
pub struct Resistor {
    pub name: String,
    pub cell: String,
    pub w_um: f64,
    pub segment_um: f64,
    pub segments: u32,
    pub typical_kohm: f64,
}

/// A predicted figure and the conditions it was sized at.
#[derive(Debug, Clone, Serialize)]
pub struct Figure {
    pub name: String,
    pub value: f64,
    pub unit: String,
    pub corner: String,
}

/// Every bias current of the amplifier, in uA.
#[derive(Debug, Clone, Serialize)]
pub struct Currents {
    pub ibias: f64,
    pub tail: f64,
    pub branch: f64,
    pub fold: f64,
    /// Each inverting amplifier's diode load, static and dynamic parts together.
    pub load: f64,
    /// The static floating current source.
    pub floating: f64,
    pub error_amplifier: f64,
    pub output: f64,
    pub replica_p: f64,
    pub replica_n: f64,
    pub cascode_bias: f64,
}

#[derive(Debug, Clone, Serialize)]
pub struct Report {
    pub design: String,
    pub feedback_low: f64,
    pub feedback_high: f64,
    pub load_pf: f64,
    /// Output load at `cap_bcs`, where the loop is sized.
    pub load_bcs_pf: f64,
    pub input_pf: f64,
    pub cc_units: u32,
    pub pmos_pair_body: String,
    pub currents: Currents,
    pub figure: Vec<Figure>,
    /// Every branch's current where the supply current is sized and at the typical corner.
    pub branch_table: Vec<BranchTable>,
    pub device: Vec<Device>,
    pub capacitor: Vec<Capacitor>,
    pub resistor: Vec<Resistor>,
}

/// One cell in the design-file form that `praxsize emit` reads.
#[derive(Debug, Clone, Serialize)]
#[serde(tag = "kind", rename_all = "snake_case")]
pub enum CellEntry {
    Mos { name: String, polarity: String, w_um: f64, l_um: f64, fingers: u32, dummies: bool },
    Pair { name: String, polarity: String, w_um: f64, l_um: f64, fingers: u32, rows: u32 },
    Mirror { name: String, polarity: String, l_um: f64, finger_um: f64, fingers: Vec<u32>, diode: bool },
    Resistor { name: String, w_um: f64, l_um: f64, segments: u32 },
    CapArray { name: String, units: Vec<u32>, roles: Vec<String>, unit_um: f64 },
    Schematic { name: String, ports: Vec<String>, instance: Vec<InstanceEntry> },
}

#[derive(Debug, Clone, Serialize)]
pub struct InstanceEntry {
    pub name: String,
    pub cell: String,
    pub nets: BTreeMap<String, String>,
}

#[derive(Debug, Clone, Serialize)]
pub struct Cells {
    pub cell: Vec<CellEntry>,
}

/// The ports of the amplifier, in order.
pub const PORTS: [&str; 12] = ["inp", "inn", "outp", "outn", "senp", "senn", "vcm", "ibias", "en", "pd", "vdd", "vss"];

pub struct Sizing {
    pub report: Report,
    pub cells: Cells,
    /// Small-signal values at tt, 3.3 V (within the supply range), 27 C, mid-swing, for checks against the simulator.
    pub small_tt: Small,
    /// The same at the corner where the loop is sized.
    pub small_stable: Small,
    /// The same at ff, 2.7 V, 125 C, where the common-mode loop is sized, and its common-mode values.
    pub small_hot: Small,
    pub common_hot: CommonSmall,
    /// Compensation capacitance at cap_typ in F.
    pub cc_f_typical: f64,
}

fn polarity_name(polarity: Polarity) -> String {
    match polarity {
        Polarity::N => "n".into(),
        Polarity::P => "p".into(),
    }
}

/// Rounds a width to the 5 nm grid, in um.
fn on_grid(um: f64) -> f64 {
    (um * 200.0).round() / 200.0
}

/// Finger width and count for a drawn width: fingers of 5 to 10 um, or one 5 um finger.
fn split(name: &str, w_um: f64) -> Result<(f64, u32)> {
    ensure!(w_um.is_finite() && w_um > 0.0, "{name}: width comes out {w_um} um");
    let w_um = w_um.max(super::MIN_FINGER_UM);
    let fingers = super::fingers(name, w_um)?;
    Ok((on_grid(w_um / fingers as f64), fingers))
}

/// A table lookup with the label of the device and corner in its error.
struct Look<'t> {
    tables: &'t Tables,
    corner: Corner,
    temp_c: i32,
}

impl Look<'_> {
    fn at(&self, name: &str, polarity: Polarity, l_um: f64, vds: f64, vsb: f64, bias: Bias) -> Result<Point> {
        self.tables.lookup(polarity, self.corner, self.temp_c, l_um, vds, vsb, bias).with_context(|| format!("{name} at {}, {} C", self.corner.name(), self.temp_c))
    }

    /// VGS of a device carrying `current` in `w_um`, with its drain `vds` and body `vsb` from the source.
    fn vgs(&self, name: &str, polarity: Polarity, l_um: f64, w_um: f64, current: f64, vds: f64, vsb: f64) -> Result<Point> {
        self.at(name, polarity, l_um, vds, vsb, Bias::IdPerUm(current / w_um))
    }

    /// A diode-connected device: VDS equals VGS.
    fn diode(&self, name: &str, polarity: Polarity, l_um: f64, w_um: f64, current: f64, vsb: f64) -> Result<Point> {
        let mut vds = 0.9;
        for _ in 0..30 {
            let point = self.vgs(name, polarity, l_um, w_um, current, vds, vsb)?;
            if (point.vgs - vds).abs() < 1e-5 {
                return Ok(point);
            }
            vds = point.vgs;
        }
        bail!("{name}: the diode voltage does not settle at {}, {} C", self.corner.name(), self.temp_c)
    }
}

/// A sized Mos-cell device: total width, finger width and count.
#[derive(Debug, Clone, Copy)]
struct Sized {
    polarity: Polarity,
    l_um: f64,
    finger_um: f64,
    fingers: u32,
}

impl Sized {
    fn w(&self) -> f64 {
        self.finger_um * self.fingers as f64
    }
}

/// Everything the predictions need, fixed by the sizing.
#[derive(Debug, Clone)]
struct Plan {
    ibias: f64,
    tail: f64,
    branch: f64,
    fold: f64,
    load: f64,
    floating: f64,
    error: f64,
    output: f64,
    replica_p: f64,
    replica_n: f64,
    replica_fingers_p: u32,
    replica_fingers_n: u32,
    cascode_bias: f64,
    input_n: Sized,
    input_p: Sized,
    tail_n: Sized,
    tail_p: Sized,
    fold_n: Sized,
    fold_p: Sized,
    load_n: Sized,
    load_p: Sized,
    float_n: Sized,
    float_p: Sized,
    dynamic: Sized,
    cascode_dynamic: Sized,
    cascode_reference: Sized,
    cascode_n: Sized,
    cascode_p: Sized,
    ab_n: Sized,
    ab_p: Sized,
    output_n: Sized,
    output_p: Sized,
    error_pair: Sized,
    error_tail: Sized,
    bias_n: Sized,
    bias_p: Sized,
    cbias_n: Sized,
    cbias_p: Sized,
    hold_n: Sized,
    hold_p: Sized,
    pmos_body_at_source: bool,
    cc_units: u32,
    cc_f_typical: f64,
    resistor_ohm_typical: f64,
}

/// Small-signal values of the amplifier at one corner.
#[derive(Debug, Clone, Copy)]
pub struct Small {
    pub gm1: f64,
    pub r1: f64,
    pub c1: f64,
    pub gm2: f64,
    pub rout: f64,
    pub c2_device: f64,
    pub gmc: f64,
    pub cx: f64,
    pub input_f: f64,
}

/// A loop figure that misses its target names the target, the corner and the best figure.
pub fn check_q(q: f64, limit: f64, corner: &str) -> Result<()> {
    ensure!(q <= limit, "Q of the non-dominant pole pair is {q:.3} at {corner}, above the target of {limit}");
    Ok(())
}

pub fn check_headroom(margins: &[(String, f64)], limit_v: f64, corner: &str) -> Result<(String, f64)> {
    let (name, least) = crate::gmid::lookup::extreme(margins.iter().map(|(name, value)| (name.clone(), *value)), crate::gmid::lookup::Sense::Least)
        .context("no headroom to judge")?;
    ensure!(
        least >= limit_v - 1e-12,
        "headroom: {name} keeps {:.0} mV above VDSsat at {corner}, short of the target of {:.0} mV by {:.0} mV",
        least * 1e3,
        limit_v * 1e3,
        (limit_v - least) * 1e3
    );
    Ok((name, least))
}

/// Settling of a step of `step_v` per side to `accuracy`, slewing first where the step is larger than
/// the slew rate times the loop time constant.
pub fn settling_s(step_v: f64, accuracy: f64, slew_v_per_s: f64, tau_s: f64) -> f64 {
    let linear_range = slew_v_per_s * tau_s;
    if step_v <= linear_range {
        return tau_s * (1.0 / accuracy).ln();
    }
    (step_v - linear_range) / slew_v_per_s + tau_s * (linear_range / (accuracy * step_v)).ln()
}

fn corner_label(at: (Corner, f64, i32), design: &Design, extra: &str) -> String {
    format!("{}, {} V, {} C{extra}", at.0.name(), design.vdd(at.1), at.2)
}

pub fn size(kit: &Kit, tables: &Tables, design: &Design, design_path: &Path, ngspice: &str, work: &Path, progress: &mut dyn FnMut(&str)) -> Result<Sizing> {
    design.check()?;
    let biquad = Biquad::read(&design.biquad)?;
    let wcs = biquad::area_scale(kit, "cap_wcs")?;
    let bcs = biquad::area_scale(kit, "cap_bcs")?;
    progress(&format!("biquad: {} arrays, {} integrators, MIM scale {wcs:.2} (cap_wcs) and {bcs:.2} (cap_bcs)", biquad.arrays.len(), biquad.integrators.len()));

    let nominal = Look { tables, corner: Corner::Tt, temp_c: 27 };
    let vdd_nominal = 3.3_f64.clamp(design.vdd_min, design.vdd_max);
    let ibias = design.ibias_ua * 1e-6;
    let g = design.gm_id;
    let l = design.l_um;

    // bias diodes at their gm/ID, two fingers or more so the mirrors step by half the reference
    let mirror_finger = |name: &str, polarity: Polarity| -> Result<(f64, u32)> {
        let point = nominal.at(name, polarity, l.mirror, 0.9, 0.0, Bias::GmId(g.mirror))?;
        let w = ibias / point.id_per_um;
        let fingers = ((w / 10.0).ceil() as u32).max(4).next_multiple_of(2);
        Ok((on_grid((w / fingers as f64).clamp(super::MIN_FINGER_UM, 10.0)), fingers))
    };
    let (finger_bn, diode_bn) = mirror_finger("bias_n diode", Polarity::N)?;
    let (finger_bp, diode_bp) = mirror_finger("bias_p diode", Polarity::P)?;
    let step_n = ibias / diode_bn as f64;
    let step_p = ibias / diode_bp as f64;
    // the mirrors place their fingers in pairs
    let step = 2.0 * step_n.max(step_p);
    progress(&format!("bias mirrors: {diode_bn} fingers of {finger_bn} um (nmos) and {diode_bp} of {finger_bp} um (pmos), L = {} um", l.mirror));

    // feedback factors need the input capacitance, which needs the pair's width
    let unit = biquad::unit_capacitance(design.cap_unit_um, 1.0);
    let load_f = design.load_pf * 1e-12;
    let speed = Look { tables, corner: SPEED.0, temp_c: SPEED.2 };
    let stable = Look { tables, corner: STABILITY.0, temp_c: STABILITY.2 };
    let mut input_f = 0.1e-12;
    let mut best: Option<(Plan, f64, f64, f64, f64)> = None;
    let mut tried = Vec::new();
    let mut closest: Option<(f64, String)> = None;
    for _ in 0..3 {
        let factors = biquad.factors(input_f, 1.0);
        let beta_low = factors.iter().map(|f| f.beta).fold(f64::INFINITY, f64::min);
        let beta_high = factors.iter().map(|f| f.beta).fold(0.0, f64::max);
        let load_wcs = biquad.output_load(input_f, load_f, wcs);
        progress(&format!("feedback factors {:.3} to {:.3} with {:.0} fF of input; output load {:.2} pF at cap_wcs", beta_low, beta_high, input_f * 1e15, load_wcs * 1e12));

        best = None;
        tried.clear();
        'search: for cc_units in CC_UNITS {
            let cc_wcs = biquad::unit_capacitance(design.cap_unit_um, wcs) * cc_units as f64;
            // tail current from settling at the slow corner
            let mut tail = step * 2.0;
            let plan_tail = loop {
                let input_n = pair_device(&nominal, "input_n", Polarity::N, l.input, tail / 2.0, g.input, 1.5, 0.5)?;
                let input_p = pair_device(&nominal, "input_p", Polarity::P, l.input, tail / 2.0, g.input, 1.5, 0.5)?;
                let gm_n = speed.vgs("input_n", Polarity::N, l.input, input_n.w(), tail / 2.0, 1.2, 0.45)?.gm_id * tail / 2.0;
                let gm_p = speed.vgs("input_p", Polarity::P, l.input, input_p.w(), tail / 2.0, 1.2, 0.4)?.gm_id * tail / 2.0;
                let unity = (gm_n + gm_p) / (2.0 * PI * cc_wcs);
                let slew = tail / cc_wcs;
                let settle = settling_s(design.step_v / 2.0, design.accuracy, slew, 1.0 / (2.0 * PI * beta_low * unity));
                if settle <= design.amplify_ns * 1e-9 {
                    break Some((tail, input_n, input_p, unity, slew, settle));
                }
                tail += step;
                if tail > design.supply_ua * 1e-6 / 4.0 {
                    break None;
                }
            };
            let Some((tail, input_n, input_p, unity, slew, settle)) = plan_tail else {
                tried.push(format!("{cc_units} units of Cc: no tail below a quarter of the supply current settles in time"));
                continue;
            };

            // output current from the phase margin and Q at the fast corner
            let mut output = 2.0 * step;
            while output <= design.supply_ua * 1e-6 / 2.0 {
                let plan = plan(design, &nominal, ibias, step, tail, output, input_n, input_p, cc_units, unit, (finger_bn, diode_bn), (finger_bp, diode_bp))?;
                let at_stability = operating(&stable, design, &plan, design.vdd(STABILITY.1), corner_label(STABILITY, design, ""))?;
                if at_stability.supply * 1e6 > design.supply_ua {
                    tried.push(format!("{cc_units} units of Cc, tail {:.0} uA: the output stage reaches the supply target of {} uA first", tail * 1e6, design.supply_ua));
                    break;
                }
                let small = small_signal_with(design, &stable, &plan, design.vdd(STABILITY.1), at_stability.output)?;
                let (margins, q) = least_margin(&biquad, &small, input_f, load_f, bcs, plan.cc_f_typical * bcs)?;
                if margins.phase_margin_deg >= design.phase_margin_deg && q <= design.q_max {
                    best = Some((plan, unity, slew, settle, margins.phase_margin_deg));
                    break 'search;
                }
                let label = format!("{cc_units} units of Cc, tail {:.0} uA, output {:.0} uA: phase margin {:.1} deg, Q {:.2}", tail * 1e6, plan.output * 1e6, margins.phase_margin_deg, q);
                if q <= design.q_max && closest.as_ref().map_or(true, |(pm, _)| margins.phase_margin_deg > *pm) {
                    closest = Some((margins.phase_margin_deg, label.clone()));
                }
                tried.push(label);
                output += step;
            }
        }
        let Some((plan, ..)) = &best else { break };
        let input = nominal.vgs("input_n", Polarity::N, l.input, plan.input_n.w(), plan.tail / 2.0, 1.5, 0.5)?.cgg_per_um * plan.input_n.w()
            + nominal.vgs("input_p", Polarity::P, l.input, plan.input_p.w(), plan.tail / 2.0, 1.5, 0.5)?.cgg_per_um * plan.input_p.w();
        if (input - input_f).abs() < 0.02 * input_f {
            input_f = input;
            break;
        }
        input_f = input;
    }
    let Some((mut plan, unity, slew, settle, phase_margin)) = best else {
        let best = closest.map(|(_, label)| label).or_else(|| tried.last().cloned()).unwrap_or_else(|| "no size tried".into());
        bail!(
            "phase margin of {} deg with Q at most {} at {} in every network of the biquad is reached by no size up to 24 units of Cc within the supply target; the best was {best}",
            design.phase_margin_deg,
            design.q_max,
            corner_label(STABILITY, design, "")
        );
    };
    progress(&format!(
        "speed at {}: {} units of Cc, tails {:.0} uA, unity-gain frequency {:.1} MHz, slew {:.1} V/us, settling {:.1} ns",
        corner_label(SPEED, design, ", cap_wcs"),
        plan.cc_units,
        plan.tail * 1e6,
        unity * 1e-6,
        slew * 1e-6,
        settle * 1e9
    ));

    // headroom, with the pmos pair's well on vdd unless that starves its tail
    let mut margins = headroom(design, tables, &plan, false)?;
    let corner = corner_label(HEADROOM, design, &format!(", vcm {:.2} V", design.vdd(HEADROOM.1) / 2.0));
    let tail_p_margin = margins.iter().find(|(name, _)| name == "tail_p").map(|(_, v)| *v).unwrap_or(0.0);
    if tail_p_margin < design.headroom_mv * 1e-3 {
        plan.pmos_body_at_source = true;
        margins = headroom(design, tables, &plan, true)?;
    }
    let (tightest, least) = check_headroom(&margins, design.headroom_mv * 1e-3, &corner)?;
    progress(&format!("headroom at {corner}: least VDS - VDSsat {:.0} mV ({tightest}); pmos pair well on {}", least * 1e3, if plan.pmos_body_at_source { "its source" } else { "vdd" }));

    // averaging resistors where rhigh is lowest
    let averaging = Look { tables, corner: AVERAGING.0, temp_c: AVERAGING.2 };
    let hot = small_signal(design, &averaging, &plan, design.vdd(AVERAGING.1))?;
    let needed = design.averaging_ratio * hot.rout;
    let rhigh = RhighLine::measure(kit, ngspice, work, design.resistor_w_um, design.resistor_segment_um)?;
    let segments = ((needed - 1e-9) / rhigh.bcs_hot_ohm).ceil().max(2.0) as u32;
    let segments = segments + segments % 2;
    plan.resistor_ohm_typical = segments as f64 * rhigh.typical_ohm;
    let resistor_hot = segments as f64 * rhigh.bcs_hot_ohm;
    let averaging_loss_db = 20.0 * (1.0 + hot.rout / resistor_hot).log10();
    progress(&format!(
        "averaging resistors: {segments} segments of {} um, {:.0} kohm typical, {:.0} kohm at {} (res_bcs) against {:.0} kohm of output resistance, {:.2} dB of gain",
        design.resistor_segment_um,
        plan.resistor_ohm_typical * 1e-3,
        resistor_hot * 1e-3,
        corner_label(AVERAGING, design, ""),
        hot.rout * 1e-3,
        averaging_loss_db
    ));

    // hold gates for the heaviest output load
    let hold_load = biquad.output_load(input_f, load_f, wcs) + plan.cc_f_typical * wcs;
    let hold = size_hold(tables, design, &mut plan, hold_load)?;
    progress(&format!(
        "hold gates: {} um a device, {:.2} kohm at {}, {:.1} ns into {:.1} mV against {:.2} pF; leakage {:.3} nA at {}",
        plan.hold_n.w(),
        hold.ohm * 1e-3,
        corner_label(HOLD, design, ""),
        hold.settle_s * 1e9,
        design.hold_error_mv,
        hold.load_f * 1e12,
        hold.leak_a * 1e9,
        corner_label(LEAKAGE, design, "")
    ));

    // predictions
    let mut figure = Vec::new();
    let mut push = |name: &str, value: f64, unit: &str, corner: String| figure.push(Figure { name: name.into(), value, unit: unit.into(), corner });
    let speed_corner = corner_label(SPEED, design, ", cap_wcs, lowest feedback factor");
    push("unity_gain_mhz", unity * 1e-6, "MHz", speed_corner.clone());
    push("slew_v_per_us", slew * 1e-6, "V/us", speed_corner.clone());
    push("settling_ns", settle * 1e9, "ns", speed_corner);
    let stable_corner = corner_label(STABILITY, design, ", cap_bcs, least of the biquad's networks");
    let small = small_signal(design, &stable, &plan, design.vdd(STABILITY.1))?;
    let load_bcs = biquad.output_load(input_f, load_f, bcs);
    let factors = biquad.factors(input_f, 1.0);
    let beta_low = factors.iter().map(|f| f.beta).fold(f64::INFINITY, f64::min);
    let beta_high = factors.iter().map(|f| f.beta).fold(0.0, f64::max);
    let (margins_least, q) = least_margin(&biquad, &small, input_f, load_f, bcs, plan.cc_f_typical * bcs)?;
    push("phase_margin_deg", phase_margin, "deg", stable_corner.clone());
    push("loop_unity_mhz", margins_least.unity_hz * 1e-6, "MHz", stable_corner.clone());
    if let Some(gain_margin) = margins_least.gain_margin_db {
        push("gain_margin_db", gain_margin, "dB", stable_corner.clone());
    }
    check_q(q, design.q_max, &stable_corner)?;
    push("pole_pair_q", q, "", stable_corner);
    let hot_corner = corner_label(AVERAGING, design, ", cap_bcs, res_bcs, least of the biquad's networks");
    // each averaging resistor's capacitance to the substrate splits between its ends, so the averaged
    // node carries about one resistor's whole
    let common_hot = common_small(design, &averaging, &plan, design.vdd(AVERAGING.1), resistor_hot, segments as f64 * rhigh.bcs_hot_farad, bcs)?;
    let common_margins = least_common_margin(&biquad, &hot, &common_hot, load_f, bcs, plan.cc_f_typical * bcs)?;
    push("cm_phase_margin_deg", common_margins.phase_margin_deg, "deg", hot_corner.clone());
    push("cm_loop_unity_mhz", common_margins.unity_hz * 1e-6, "MHz", hot_corner.clone());
    ensure!(
        common_margins.phase_margin_deg >= design.cm_phase_margin_deg,
        "common-mode phase margin {:.1} deg at {hot_corner} falls short of the target of {} deg",
        common_margins.phase_margin_deg,
        design.cm_phase_margin_deg
    );
    push("headroom_mv", least * 1e3, "mV", format!("{corner} ({tightest})"));
    push("hold_kohm", hold.ohm * 1e-3, "kohm", corner_label(HOLD, design, ", output at vcm"));
    push("hold_settle_ns", hold.settle_s * 1e9, "ns", corner_label(HOLD, design, &format!(", from {} V to {} mV", design.swing_vpp / 4.0, design.hold_error_mv)));
    push("hold_leak_mv", hold.leak_a * hold.ohm * 1e3, "mV", corner_label(LEAKAGE, design, ", leakage with the slow corner's resistance"));
    push("averaging_loss_db", averaging_loss_db, "dB", corner_label(AVERAGING, design, ", res_bcs"));
    let mut small_tt = None;
    for (at, label) in [((Corner::Tt, -1.0, 27), "tt"), (AVERAGING, "hot")] {
        let look = Look { tables, corner: at.0, temp_c: at.2 };
        let vdd = if at.1 < 0.0 { vdd_nominal } else { design.vdd(at.1) };
        let small = small_signal(design, &look, &plan, vdd)?;
        if label == "tt" {
            small_tt = Some(small);
        }
        let resistor = if label == "tt" { plan.resistor_ohm_typical } else { resistor_hot };
        let r2 = 1.0 / (1.0 / small.rout + 1.0 / resistor);
        let gain = 20.0 * (small.gm1 * small.r1 * small.gm2 * r2).log10();
        let corner = format!("{}, {vdd} V, {} C, mid-swing", at.0.name(), at.2);
        push("dc_gain_db", gain, "dB", corner);
    }
    let fast = operating(&stable, design, &plan, design.vdd(STABILITY.1), corner_label(STABILITY, design, ""))?;
    let typical = operating(&nominal, design, &plan, vdd_nominal, format!("tt, {vdd_nominal} V, 27 C"))?;
    let quiescent = fast.supply;
    push("quiescent_ua", quiescent * 1e6, "uA", corner_label(STABILITY, design, ", reference included"));
    push("quiescent_ua", typical.supply * 1e6, "uA", format!("tt, {vdd_nominal} V, 27 C, reference included"));
    ensure!(
        quiescent * 1e6 <= design.supply_ua,
        "quiescent current {:.0} uA at {} exceeds the target of {} uA",
        quiescent * 1e6,
        corner_label(STABILITY, design, ""),
        design.supply_ua
    );
    let gain_tt = figure.iter().find(|f| f.name == "dc_gain_db").map(|f| f.value).unwrap_or(0.0);
    let gain_hot = figure.iter().rev().find(|f| f.name == "dc_gain_db").map(|f| f.value).unwrap_or(0.0);
    let least_gain = gain_tt.min(gain_hot);
    ensure!(
        least_gain >= design.gain_db + design.gain_margin_db,
        "DC gain {least_gain:.1} dB falls short of {} dB with {} dB of margin",
        design.gain_db,
        design.gain_margin_db
    );
    progress(&format!("loop at {}: phase margin {phase_margin:.1} deg, Q {q:.2}; DC gain {gain_tt:.1} dB (tt) and {gain_hot:.1} dB (ff, 125 C); quiescent {:.0} uA", corner_label(STABILITY, design, ""), quiescent * 1e6));

    let (report_devices, cells) = netlist(design, &plan)?;
    let report = Report {
        design: design_path.display().to_string(),
        feedback_low: beta_low,
        feedback_high: beta_high,
        load_pf: biquad.output_load(input_f, load_f, wcs) * 1e12,
        load_bcs_pf: load_bcs * 1e12,
        input_pf: input_f * 1e12,
        cc_units: plan.cc_units,
        pmos_pair_body: if plan.pmos_body_at_source { "source".into() } else { "vdd".into() },
        currents: Currents {
            ibias: plan.ibias * 1e6,
            tail: plan.tail * 1e6,
            branch: plan.branch * 1e6,
            fold: plan.fold * 1e6,
            load: plan.load * 1e6,
            floating: plan.floating * 1e6,
            error_amplifier: plan.error * 1e6,
            output: plan.output * 1e6,
            replica_p: plan.replica_p * 1e6,
            replica_n: plan.replica_n * 1e6,
            cascode_bias: plan.cascode_bias * 1e6,
        },
        figure,
        branch_table: vec![fast.table, typical.table],
        device: report_devices.0,
        capacitor: report_devices.1,
        resistor: vec![Resistor {
            name: "rsense".into(),
            cell: "res_cm".into(),
            w_um: design.resistor_w_um,
            segment_um: design.resistor_segment_um,
            segments,
            typical_kohm: plan.resistor_ohm_typical * 1e-3,
        }],
    };
    let mut cells = cells;
    for entry in &mut cells.cell {
        if let CellEntry::Resistor { segments: count, .. } = entry {
            *count = segments;
        }
    }
    let small_tt = small_tt.expect("the tt corner is the first of the loop above");
    Ok(Sizing { report, cells, small_tt, small_stable: small, small_hot: hot, common_hot, cc_f_typical: plan.cc_f_typical })
}

/// The hold gates as sized: on-resistance of both devices together, and what it is judged against.
#[derive(Debug, Clone, Copy)]
pub struct Hold {
    pub ohm: f64,
    pub load_f: f64,
    pub settle_s: f64,
    pub leak_a: f64,
}

/// The most fingers a hold device may take before the sizing gives up.
const HOLD_FINGERS_MAX: u32 = 64;

/// Conductance per um at zero VDS of a switch that ties an output at `vcm` to `vcm`, with its gate on
/// the rail that turns it on and its body on its own rail. ID/VDS falls about linearly with VDS in the
/// triode region, so the tables' two lowest VDS extrapolate it to zero.
fn switch_siemens_per_um(look: &Look, name: &str, polarity: Polarity, l_um: f64, vdd: f64, vcm: f64) -> Result<f64> {
    let (low, step) = (crate::gmid::table::VDS_LOW.0, crate::gmid::table::VDS_LOW.2);
    let (vgs, vsb) = match polarity {
        Polarity::N => (vdd - vcm, vcm),
        Polarity::P => (vcm, vdd - vcm),
    };
    let chord = |vds: f64| -> Result<f64> { Ok(look.at(name, polarity, l_um, vds, vsb, Bias::Vgs(vgs))?.id_per_um / vds) };
    let (first, second) = (chord(low)?, chord(low + step)?);
    Ok(first + (first - second) * low / step)
}

/// Sizes the hold transmission gate between each output and vcm: the fewest 5 um fingers a device
/// that bring an output from the edge of its swing to within `hold_error_mv` in `hold_ns`, and hold it
/// there against the output devices' leakage.
fn size_hold(tables: &Tables, design: &Design, plan: &mut Plan, load_f: f64) -> Result<Hold> {
    let l = &design.l_um;
    let slow = Look { tables, corner: HOLD.0, temp_c: HOLD.2 };
    let vdd = design.vdd(HOLD.1);
    let per_finger = super::MIN_FINGER_UM
        * (switch_siemens_per_um(&slow, "hold_n", Polarity::N, l.switch_n, vdd, vdd / 2.0)?
            + switch_siemens_per_um(&slow, "hold_p", Polarity::P, l.switch_p, vdd, vdd / 2.0)?);
    ensure!(per_finger.is_finite() && per_finger > 0.0, "hold gates: the tables give no on-conductance at {}", corner_label(HOLD, design, ""));

    // drains of the off output devices, and their leakage with half the supply across them
    let leaky = Look { tables, corner: LEAKAGE.0, temp_c: LEAKAGE.2 };
    let vdd_fast = design.vdd(LEAKAGE.1);
    let mut leak_a: f64 = 0.0;
    let mut drain_f = 0.0;
    for (name, device) in [("output_n", &plan.output_n), ("output_p", &plan.output_p)] {
        let off = leaky.at(name, device.polarity, device.l_um, vdd_fast / 2.0, 0.0, Bias::Vgs(0.0))?;
        leak_a = leak_a.max(off.id_per_um * device.w());
        let held = slow.at(name, device.polarity, device.l_um, vdd / 2.0, 0.0, Bias::Vgs(0.0))?;
        drain_f += (held.cdd_per_um - held.cgd_per_um) * device.w();
    }
    let load_f = load_f + drain_f;

    let swing = design.swing_vpp / 4.0;
    let error = design.hold_error_mv * 1e-3;
    for fingers in 1..=HOLD_FINGERS_MAX {
        let ohm = 1.0 / (per_finger * fingers as f64);
        let settle_s = ohm * load_f * (swing / error).ln();
        if settle_s <= design.hold_ns * 1e-9 && leak_a * ohm <= error {
            plan.hold_n.fingers = fingers;
            plan.hold_p.fingers = fingers;
            return Ok(Hold { ohm, load_f, settle_s, leak_a });
        }
    }
    let ohm = 1.0 / (per_finger * HOLD_FINGERS_MAX as f64);
    bail!(
        "hold gates: {HOLD_FINGERS_MAX} fingers a device reach {:.1} mV in {:.1} ns against {:.2} pF and leave {:.2} mV of leakage drop, \
         short of hold_ns = {} or hold_error_mv = {}",
        design.hold_error_mv,
        ohm * load_f * (swing / error).ln() * 1e9,
        load_f * 1e12,
        leak_a * ohm * 1e3,
        design.hold_ns,
        design.hold_error_mv
    )
}

/// A pair device: at least four fingers of 5 um, a multiple of four (eight in two rows).
fn pair_device(look: &Look, name: &str, polarity: Polarity, l_um: f64, current: f64, gm_id: f64, vds: f64, vsb: f64) -> Result<Sized> {
    let point = look.at(name, polarity, l_um, vds, vsb, Bias::GmId(gm_id))?;
    let w = current / point.id_per_um;
    let mut fingers = ((w / 10.0).ceil() as u32).max(4);
    fingers = if fingers <= 8 { fingers.div_ceil(4) * 4 } else { fingers.div_ceil(8) * 8 };
    let finger_um = on_grid((w / fingers as f64).max(super::MIN_FINGER_UM));
    Ok(Sized { polarity, l_um, finger_um, fingers })
}

fn device_at(look: &Look, name: &str, polarity: Polarity, l_um: f64, current: f64, gm_id: f64, vds: f64, vsb: f64) -> Result<Sized> {
    let point = look.at(name, polarity, l_um, vds, vsb, Bias::GmId(gm_id))?;
    let (finger_um, fingers) = split(name, current / point.id_per_um)?;
    Ok(Sized { polarity, l_um, finger_um, fingers })
}

#[allow(clippy::too_many_arguments)]
fn plan(
    design: &Design,
    nominal: &Look,
    ibias: f64,
    step: f64,
    tail: f64,
    output: f64,
    input_n: Sized,
    input_p: Sized,
    cc_units: u32,
    unit: f64,
    bias_n: (f64, u32),
    bias_p: (f64, u32),
) -> Result<Plan> {
    let g = design.gm_id;
    let l = design.l_um;
    let branch = (design.branch_ratio * tail / 2.0 / step).round().max(2.0) * step;
    let fold = branch + tail / 2.0;
    let mirror = |polarity: Polarity, (finger, diode): (f64, u32)| Sized { polarity, l_um: l.mirror, finger_um: finger, fingers: diode };
    let bias_n = mirror(Polarity::N, bias_n);
    let bias_p = mirror(Polarity::P, bias_p);
    let per_finger_n = ibias / bias_n.fingers as f64;
    let per_finger_p = ibias / bias_p.fingers as f64;
    let copies = |base: Sized, current: f64, per_finger: f64| Sized { fingers: (((current / per_finger / 2.0).round() as u32).max(1)) * 2, ..base };

    // fold sources as matched pairs, each inverting amplifier's diode a quarter of one side or so
    let ratio = design.fold_ratio;
    let fold_p = pair_device(nominal, "fold_p", Polarity::P, l.fold, fold, g.fold, 0.45, 0.0)?;
    let fold_n = pair_device(nominal, "fold_n", Polarity::N, l.fold, fold, g.fold, 0.45, 0.0)?;
    let load_p = Sized { fingers: fold_p.fingers / ratio, ..fold_p };
    let load_n = Sized { fingers: fold_n.fingers / ratio, ..fold_n };
    // the error amplifier steers its tail between the two diode loads, one half each when balanced
    let error = (2.0 * design.cmfb_share * fold / ratio as f64 / (2.0 * per_finger_p)).round().max(1.0) * 2.0 * per_finger_p;
    let dynamic = {
        let point = nominal.at("dynamic", Polarity::N, l.steer, 0.6, 0.0, Bias::GmId(g.mirror))?;
        Sized { polarity: Polarity::N, l_um: l.steer, finger_um: on_grid((error / 4.0 / point.id_per_um).clamp(super::MIN_FINGER_UM, 10.0)), fingers: 2 }
    };
    let cascode = |polarity: Polarity, current: f64| device_at(nominal, "cascode", polarity, l.cascode, current, g.cascode, 0.5, 0.4);
    let cascode_dynamic = cascode(Polarity::N, error / 2.0)?;
    let cascode_reference = cascode(Polarity::N, ibias)?;

    // class-AB pair and replicas; the output's finger is the replica's, so the ratio is a finger count
    let ab_current = branch / 2.0;
    let ab_n = device_at(nominal, "class_ab_n", Polarity::N, l.class_ab, ab_current, g.class_ab, 1.0, 0.9)?;
    let ab_p = device_at(nominal, "class_ab_p", Polarity::P, l.class_ab, ab_current, g.class_ab, 1.0, 0.9)?;
    let out_finger = |name: &str, polarity: Polarity, l_um: f64| -> Result<(f64, f64, u32)> {
        let point = nominal.at(name, polarity, l_um, 1.2, 0.0, Bias::GmId(g.output))?;
        // replica current that fills one finger of at least 5 um at the output's density
        let per_um = point.id_per_um;
        let replicas = (super::MIN_FINGER_UM * per_um / ab_current).ceil().max(1.0);
        let width = replicas * ab_current / per_um;
        let fingers = (width / 10.0).ceil();
        Ok((on_grid(width / fingers), replicas * ab_current, fingers as u32))
    };
    let (finger_on, replica_n, replica_fingers_n) = out_finger("output_n", Polarity::N, l.output_n)?;
    let (finger_op, replica_p, replica_fingers_p) = out_finger("output_p", Polarity::P, l.output_p)?;
    // each output finger carries more than a replica finger, with half the supply across it
    let vdd_nominal = 3.3_f64.clamp(design.vdd_min, design.vdd_max);
    let replica_n_sized = Sized { polarity: Polarity::N, l_um: l.output_n, finger_um: finger_on, fingers: replica_fingers_n };
    let replica_p_sized = Sized { polarity: Polarity::P, l_um: l.output_p, finger_um: finger_op, fingers: replica_fingers_p };
    let per_replica_n = mirrored(nominal, "output_n", &replica_n_sized, replica_n, &replica_n_sized, vdd_nominal / 2.0)?;
    let per_replica_p = mirrored(nominal, "output_p", &replica_p_sized, replica_p, &replica_p_sized, vdd_nominal / 2.0)?;
    let output_n = Sized { fingers: ((output / per_replica_n).round() as u32).max(1) * replica_fingers_n, ..replica_n_sized };
    let output_n_current = output_n.fingers as f64 / replica_fingers_n as f64 * per_replica_n;
    let output_p = Sized { fingers: ((output_n_current / per_replica_p).round() as u32).max(1) * replica_fingers_p, ..replica_p_sized };
    let output_p_current = output_p.fingers as f64 / replica_fingers_p as f64 * per_replica_p;

    let cascode_n = device_at(nominal, "cascode_n", Polarity::N, l.cascode, branch, g.cascode, 0.5, 0.4)?;
    let cascode_p = device_at(nominal, "cascode_p", Polarity::P, l.cascode, branch, g.cascode, 0.5, 0.4)?;
    let cascode_bias = (design.cascode_bias_ua * 1e-6 / step).round().max(1.0) * step;
    let cbias_n = device_at(nominal, "cascode_bias_n", Polarity::N, l.cascode_bias, cascode_bias, g.cascode_bias, 0.7, 0.0)?;
    let cbias_p = device_at(nominal, "cascode_bias_p", Polarity::P, l.cascode_bias, cascode_bias, g.cascode_bias, 0.7, 0.0)?;
    let error_pair = pair_device(nominal, "error_pair", Polarity::P, l.cmfb, error / 2.0, g.cmfb, 1.2, 0.4)?;
    let float = Sized { polarity: Polarity::N, l_um: l.float, finger_um: super::MIN_FINGER_UM, fingers: 1 };

    let mut plan = Plan {
        ibias,
        tail,
        branch,
        fold,
        load: 0.0,
        floating: 0.0,
        error,
        output: (output_n_current + output_p_current) / 2.0,
        replica_fingers_n,
        replica_fingers_p,
        replica_p,
        replica_n,
        cascode_bias,
        input_n,
        input_p,
        tail_n: copies(bias_n, tail, per_finger_n),
        tail_p: copies(bias_p, tail, per_finger_p),
        fold_n,
        fold_p,
        load_n,
        load_p,
        float_n: float,
        float_p: Sized { polarity: Polarity::P, ..float },
        dynamic,
        cascode_dynamic,
        cascode_reference,
        cascode_n,
        cascode_p,
        ab_n,
        ab_p,
        output_n,
        output_p,
        error_pair,
        error_tail: copies(bias_p, error, per_finger_p),
        bias_n,
        bias_p,
        cbias_n,
        cbias_p,
        hold_n: Sized { polarity: Polarity::N, l_um: l.switch_n, finger_um: super::MIN_FINGER_UM, fingers: 1 },
        hold_p: Sized { polarity: Polarity::P, l_um: l.switch_p, finger_um: super::MIN_FINGER_UM, fingers: 1 },
        pmos_body_at_source: false,
        cc_units,
        cc_f_typical: cc_units as f64 * unit,
        resistor_ohm_typical: 0.0,
    };
    size_floating(nominal, design, &mut plan, vdd_nominal)?;
    Ok(plan)
}

/// Gate lines of the class-AB pairs and the cascodes, from their replica and bias stacks.
#[derive(Debug, Clone, Copy)]
struct Lines {
    vabp: f64,
    vabn: f64,
    vbpc: f64,
    vbnc: f64,
}

#[allow(clippy::too_many_arguments)]
fn lines(look: &Look, design: &Design, plan: &Plan, vdd: f64, replica_p: f64, replica_n: f64, cascode_p: f64, cascode_n: f64) -> Result<Lines> {
    let l = &design.l_um;
    let replica_p_sized = Sized { fingers: plan.replica_fingers_p, ..plan.output_p };
    let replica_n_sized = Sized { fingers: plan.replica_fingers_n, ..plan.output_n };
    let count_p = (plan.replica_p / (plan.branch / 2.0)).round().max(1.0);
    let count_n = (plan.replica_n / (plan.branch / 2.0)).round().max(1.0);
    let rep_p = look.diode("replica_p", Polarity::P, l.output_p, replica_p_sized.w(), replica_p, 0.0)?;
    let rep_ab_p = look.diode("replica_ab_p", Polarity::P, l.class_ab, plan.ab_p.w(), replica_p / count_p, rep_p.vgs)?;
    let rep_n = look.diode("replica_n", Polarity::N, l.output_n, replica_n_sized.w(), replica_n, 0.0)?;
    let rep_ab_n = look.diode("replica_ab_n", Polarity::N, l.class_ab, plan.ab_n.w(), replica_n / count_n, rep_n.vgs)?;
    let cbias_p1 = look.diode("cascode_bias_p", Polarity::P, l.cascode_bias, plan.cbias_p.w(), cascode_p, 0.0)?;
    let cbias_p2 = look.diode("cascode_bias_p", Polarity::P, l.cascode_bias, plan.cbias_p.w(), cascode_p, cbias_p1.vgs)?;
    let cbias_n1 = look.diode("cascode_bias_n", Polarity::N, l.cascode_bias, plan.cbias_n.w(), cascode_n, 0.0)?;
    let cbias_n2 = look.diode("cascode_bias_n", Polarity::N, l.cascode_bias, plan.cbias_n.w(), cascode_n, cbias_n1.vgs)?;
    Ok(Lines {
        vabp: vdd - rep_p.vgs - rep_ab_p.vgs,
        vabn: rep_n.vgs + rep_ab_n.vgs,
        vbpc: vdd - cbias_p1.vgs - cbias_p2.vgs,
        vbnc: cbias_n1.vgs + cbias_n2.vgs,
    })
}

/// Fold node voltages, each one cascode VGS from its cascode's gate line.
fn fold_nodes(look: &Look, design: &Design, plan: &Plan, lines: &Lines, vdd: f64, branch: f64) -> Result<(f64, f64)> {
    let l = &design.l_um;
    let (mut fold_p, mut fold_n): (f64, f64) = (vdd - 0.45, 0.45);
    for _ in 0..40 {
        let p = look.vgs("cascode_p", Polarity::P, l.cascode, plan.cascode_p.w(), branch, 0.5, (vdd - fold_p).max(0.0))?;
        let n = look.vgs("cascode_n", Polarity::N, l.cascode, plan.cascode_n.w(), branch, 0.5, fold_n.max(0.0))?;
        let (next_p, next_n) = ((lines.vbpc + p.vgs).min(vdd - 0.05), (lines.vbnc - n.vgs).max(0.05));
        let moved = (next_p - fold_p).abs() + (next_n - fold_n).abs();
        (fold_p, fold_n) = (next_p, next_n);
        if moved < 1e-6 {
            break;
        }
    }
    Ok((fold_p, fold_n))
}

/// The static floating source and the diode loads at one corner, given the dynamic currents into
/// each diode: the load currents and the gate lines of the fold sources.
struct Inverting {
    load_p: f64,
    load_n: f64,
    float_p: f64,
    float_n: f64,
    vfp: f64,
    vfn: f64,
}

fn inverting(look: &Look, design: &Design, plan: &Plan, lines: &Lines, vdd: f64, dynamic_p: f64, dynamic_n: f64) -> Result<Inverting> {
    let l = &design.l_um;
    // what the floating pair passes with `floating` through both diode loads
    let pass = |floating: f64| -> Result<Inverting> {
        let load_p = look.diode("load_p", Polarity::P, l.fold, plan.load_p.w(), floating + dynamic_p, 0.0)?;
        let load_n = look.diode("load_n", Polarity::N, l.fold, plan.load_n.w(), floating + dynamic_n, 0.0)?;
        let (vfp, vfn) = (vdd - load_p.vgs, load_n.vgs);
        let across = (vfp - vfn).max(0.05);
        let float_p = look.at("float_p", Polarity::P, plan.float_p.l_um, across, (vdd - vfp).max(0.0), Bias::Vgs((vfp - lines.vabp).max(0.0)))?.id_per_um * plan.float_p.w();
        let float_n = look.at("float_n", Polarity::N, plan.float_n.l_um, across, vfn.max(0.0), Bias::Vgs((lines.vabn - vfn).max(0.0)))?.id_per_um * plan.float_n.w();
        Ok(Inverting { load_p: floating + dynamic_p, load_n: floating + dynamic_n, float_p, float_n, vfp, vfn })
    };
    // more current through the loads leaves less across the pair, so the excess falls as it rises
    let excess = |floating: f64| -> Result<f64> {
        let at = pass(floating)?;
        Ok(at.float_p + at.float_n - floating)
    };
    let (mut low, mut high) = (1e-9, 1e-6);
    let (mut excess_low, mut excess_high) = (excess(low)?, excess(high)?);
    while excess_high > 0.0 {
        ensure!(high < 1e-2, "the floating source of the fold sources passes more than 10 mA at {}, {} C", look.corner.name(), look.temp_c);
        (low, excess_low) = (high, excess_high);
        high *= 2.0;
        excess_high = excess(high)?;
    }
    ensure!(excess_low >= 0.0, "the floating source of the fold sources passes nothing at {}, {} C", look.corner.name(), look.temp_c);
    let floating = falling_root((low, excess_low), (high, excess_high), excess)
        .with_context(|| format!("the floating source of the fold sources at {}, {} C", look.corner.name(), look.temp_c))?;
    pass(floating)
}

/// Root of a function that falls through zero between `low` and `high`, each given with its value, by
/// false position that halves the stale end's weight so both ends move.
fn falling_root(low: (f64, f64), high: (f64, f64), value_at: impl Fn(f64) -> Result<f64>) -> Result<f64> {
    let ((mut low, mut value_low), (mut high, mut value_high)) = (low, high);
    ensure!(value_low >= 0.0 && value_high <= 0.0, "no root between {low:e} ({value_low:e}) and {high:e} ({value_high:e})");
    let mut stale = 0;
    for _ in 0..60 {
        let next = if value_low > value_high { high - value_high * (high - low) / (value_high - value_low) } else { 0.5 * (low + high) };
        let value = value_at(next)?;
        if value.abs() < 1e-12 || high - low < 1e-13 {
            return Ok(next);
        }
        if value > 0.0 {
            (low, value_low) = (next, value);
            if stale == 1 {
                value_high /= 2.0;
            }
            stale = 1;
        } else {
            (high, value_high) = (next, value);
            if stale == -1 {
                value_low /= 2.0;
            }
            stale = -1;
        }
    }
    bail!("no root found in 60 steps between {low:e} and {high:e}")
}

/// Sizes the floating source for the fold current at the nominal corner: the diode loads carry the
/// fold current over the ratio, corrected for the fold sources' lower VDS, and the nmos device of the
/// floating pair carries what the pmos one, at its least size, leaves.
fn size_floating(look: &Look, design: &Design, plan: &mut Plan, vdd: f64) -> Result<()> {
    let l = design.l_um;
    let lines = lines(look, design, plan, vdd, plan.replica_p, plan.replica_n, plan.cascode_bias, plan.cascode_bias)?;
    let (fold_p_node, _) = fold_nodes(look, design, plan, &lines, vdd, plan.branch)?;
    let half = plan.error / 2.0;
    let mut load = plan.fold / design.fold_ratio as f64;
    for _ in 0..40 {
        let diode = look.diode("load_p", Polarity::P, l.fold, plan.load_p.w(), load, 0.0)?;
        let source = look.at("fold_p", Polarity::P, l.fold, vdd - fold_p_node, 0.0, Bias::Vgs(diode.vgs))?.id_per_um * plan.fold_p.w();
        let next = load * plan.fold / source;
        if (next - load).abs() < 1e-11 {
            break;
        }
        load = next;
    }
    let floating = load - half;
    ensure!(floating > 0.0, "the floating source would carry {:.1} uA: the error amplifier's half current {:.1} uA exceeds the diode load's {:.1} uA; lower cmfb_share", floating * 1e6, half * 1e6, load * 1e6);

    let load_p = look.diode("load_p", Polarity::P, l.fold, plan.load_p.w(), load, 0.0)?;
    let load_n = look.diode("load_n", Polarity::N, l.fold, plan.load_n.w(), load, 0.0)?;
    let (vfp, vfn) = (vdd - load_p.vgs, load_n.vgs);
    let across = vfp - vfn;
    // the shortest length from l_um.float on whose least width does not carry too much
    let mut tried = Vec::new();
    for l_um in FLOAT_LENGTHS_UM.iter().copied().filter(|&length| length >= l.float - 1e-9) {
        let float_p = look.at("float_p", Polarity::P, l_um, across, vdd - vfp, Bias::Vgs((vfp - lines.vabp).max(0.0)))?.id_per_um * super::MIN_FINGER_UM;
        let density_n = look.at("float_n", Polarity::N, l_um, across, vfn, Bias::Vgs(lines.vabn - vfn))?.id_per_um;
        let width_n = (floating - float_p) / density_n;
        if width_n >= super::MIN_FINGER_UM - 1e-9 {
            let (finger_um, fingers) = split("float_n", width_n)?;
            plan.float_p = Sized { l_um, ..plan.float_p };
            plan.float_n = Sized { finger_um, fingers, l_um, ..plan.float_n };
            plan.load = load;
            plan.floating = floating;
            return Ok(());
        }
        tried.push(format!("{width_n:.2} um at {l_um} um"));
    }
    bail!(
        "float_n: {:.1} uA of the floating source needs less than one {} um finger at every length tried ({})",
        floating * 1e6,
        super::MIN_FINGER_UM,
        tried.join(", ")
    )
}

/// Lengths the floating source may take, from the tables' grid.
const FLOAT_LENGTHS_UM: [f64; 7] = [0.5, 0.85, 1.2, 1.7, 2.45, 3.5, 4.95];


/// Small-signal values at a corner; the output resistance is the output devices' alone.
fn small_signal(design: &Design, look: &Look, plan: &Plan, vdd: f64) -> Result<Small> {
    let output = operating(look, design, plan, vdd, String::new())?.output;
    small_signal_with(design, look, plan, vdd, output)
}

/// The same with each output's quiescent current already solved.
fn small_signal_with(design: &Design, look: &Look, plan: &Plan, vdd: f64, output: f64) -> Result<Small> {
    let vcm = vdd / 2.0;
    let half = plan.tail / 2.0;
    let l = &design.l_um;
    let input_n = look.vgs("input_n", Polarity::N, l.input, plan.input_n.w(), half, vdd - 0.5 - (vcm - 0.9), vcm - 0.9)?;
    let input_p = look.vgs("input_p", Polarity::P, l.input, plan.input_p.w(), half, vcm + 0.9 - 0.4, 0.0_f64.max(vdd - vcm - 0.9))?;
    let fold_p = look.vgs("fold_p", Polarity::P, l.fold, plan.fold_p.w(), plan.fold, 0.45, 0.0)?;
    let fold_n = look.vgs("fold_n", Polarity::N, l.fold, plan.fold_n.w(), plan.fold, 0.45, 0.0)?;
    let cascode_p = look.vgs("cascode_p", Polarity::P, l.cascode, plan.cascode_p.w(), plan.branch, 0.45, 0.45)?;
    let cascode_n = look.vgs("cascode_n", Polarity::N, l.cascode, plan.cascode_n.w(), plan.branch, 0.45, 0.45)?;
    let ab_p = look.vgs("class_ab_p", Polarity::P, l.class_ab, plan.ab_p.w(), plan.branch / 2.0, 1.0, 0.9)?;
    let ab_n = look.vgs("class_ab_n", Polarity::N, l.class_ab, plan.ab_n.w(), plan.branch / 2.0, 1.0, 0.9)?;
    let output_p = look.vgs("output_p", Polarity::P, l.output_p, plan.output_p.w(), output, vdd - vcm, 0.0)?;
    let output_n = look.vgs("output_n", Polarity::N, l.output_n, plan.output_n.w(), output, vcm, 0.0)?;

    let gm1 = input_n.gm_id * half + input_p.gm_id * half;
    // each cascode sees its fold node: the fold source and the pair's drain
    let below_p = fold_p.gds_id * plan.fold + input_n.gds_id * half;
    let below_n = fold_n.gds_id * plan.fold + input_p.gds_id * half;
    let up = (cascode_p.gm_id / cascode_p.gds_id) / below_p;
    let down = (cascode_n.gm_id / cascode_n.gds_id) / below_n;
    let r1 = 1.0 / (1.0 / up + 1.0 / down);
    let gm2 = output_n.gm_id * output + output_p.gm_id * output;
    let rout = 1.0 / (output_n.gds_id * output + output_p.gds_id * output);
    let gate = |p: &Point, w: f64| (p.cgg_per_um - p.cgd_per_um) * w;
    let drain = |p: &Point, w: f64| (p.cdd_per_um - p.cgd_per_um) * w;
    // Each class-AB device has its drain on one gate node and its source on the other. The source
    // side counts its gate-source part and a junction taken equal to the drain's.
    let source = |p: &Point, w: f64| gate(p, w) + drain(p, w);
    let c1 = gate(&output_p, plan.output_p.w())
        + gate(&output_n, plan.output_n.w())
        + cascode_p.cdd_per_um * plan.cascode_p.w()
        + cascode_n.cdd_per_um * plan.cascode_n.w()
        + ab_p.cdd_per_um * plan.ab_p.w()
        + ab_n.cdd_per_um * plan.ab_n.w()
        + source(&ab_p, plan.ab_p.w())
        + source(&ab_n, plan.ab_n.w());
    // each output also carries its sense capacitor, whose far side is the common-mode node
    let sense = design.sense_units as f64 * biquad::unit_capacitance(design.sense_unit_um, 1.0);
    let c2_device = drain(&output_p, plan.output_p.w()) + drain(&output_n, plan.output_n.w()) + sense;
    let gmc = cascode_p.gm_id * plan.branch + cascode_n.gm_id * plan.branch;
    let cx = gate(&cascode_p, plan.cascode_p.w())
        + gate(&cascode_n, plan.cascode_n.w())
        + fold_p.cdd_per_um * plan.fold_p.w()
        + fold_n.cdd_per_um * plan.fold_n.w()
        + input_n.cdd_per_um * plan.input_n.w()
        + input_p.cdd_per_um * plan.input_p.w();
    let input_f = input_n.cgg_per_um * plan.input_n.w() + input_p.cgg_per_um * plan.input_p.w();
    // The output devices' gate-drain capacitance, a plain Miller path from node 1 to the output,
    // is left out: the two-stage model holds one compensation path only.
    Ok(Small { gm1, r1, c1, gm2, rout, c2_device, gmc, cx, input_f })
}

pub fn stage_of(small: &Small, load_f: f64, cc_f: f64) -> TwoStage {
    TwoStage {
        gm1: small.gm1,
        r1: small.r1,
        c1: small.c1,
        gm2: small.gm2,
        r2: small.rout,
        c2: load_f + small.c2_device,
        cc: cc_f,
        cascode: Some(Cascode { gmc: small.gmc, cx: small.cx }),
    }
}

/// The common-mode loop's own values at a corner: the error amplifier, the three ways its currents
/// reach the fold nodes and the sense network. The stage and the load come from the network.
#[derive(Debug, Clone)]
pub struct CommonSmall {
    pub gm_error: f64,
    pub paths: Vec<LoopPath>,
    pub r_sense: f64,
    pub c_sense: f64,
    pub c_average: f64,
}

/// Small-signal values of the common-mode loop. The pmos path runs from the error amplifier's second
/// output through the dynamic device's diode, its cascode and the pmos diode load's gate line; the
/// nmos path from its first output straight into the nmos diode load's gate line. The floating source
/// couples the two lines: a fall on the nmos line opens the nmos floating device, whose current also
/// passes the pmos diode load, so a third path runs through both lines.
fn common_small(design: &Design, look: &Look, plan: &Plan, vdd: f64, r_sense: f64, c_resistor: f64, cap_scale: f64) -> Result<CommonSmall> {
    let l = &design.l_um;
    let operating = operating(look, design, plan, vdd, String::new())?;
    let current = |name: &str| operating.table.branch.iter().find(|branch| branch.name == name).map(|branch| branch.current_ua * 1e-6).with_context(|| format!("no branch {name}"));
    let (load_p_current, load_n_current) = (current("diode load, pmos (load_p)")?, current("diode load, nmos (load_n)")?);
    let (fold_p_current, fold_n_current) = (current("fold source, pmos, each")?, current("fold source, nmos, each")?);
    let (float_current, right) = (current("floating source, nmos (float_n)")?, current("error amplifier into dyn_n diode")?);
    let left = current("error amplifier into load_n")?;

    let load_p = look.diode("load_p", Polarity::P, l.fold, plan.load_p.w(), load_p_current, 0.0)?;
    let load_n = look.diode("load_n", Polarity::N, l.fold, plan.load_n.w(), load_n_current, 0.0)?;
    let fold_p = look.vgs("fold_p", Polarity::P, l.fold, plan.fold_p.w(), fold_p_current, 0.45, 0.0)?;
    let fold_n = look.vgs("fold_n", Polarity::N, l.fold, plan.fold_n.w(), fold_n_current, 0.45, 0.0)?;
    let across = vdd - load_p.vgs - load_n.vgs;
    let float_n = look.vgs("float_n", Polarity::N, plan.float_n.l_um, plan.float_n.w(), float_current.max(1e-9), across, load_n.vgs)?;
    let xe = look.diode("dynamic", Polarity::N, l.steer, plan.dynamic.w(), right, 0.0)?;
    let cascode = look.vgs("cascode_dynamic", Polarity::N, plan.cascode_dynamic.l_um, plan.cascode_dynamic.w(), right, 0.5, 0.3)?;
    let error_a = look.vgs("error_pair", Polarity::P, l.cmfb, plan.error_pair.w(), left, 1.0, 0.4)?;
    let error_b = look.vgs("error_pair", Polarity::P, l.cmfb, plan.error_pair.w(), right, 1.0, 0.4)?;

    let gm = |point: &Point, current: f64| point.gm_id * current;
    let (gm_load_p, gm_load_n) = (gm(&load_p, load_p_current), gm(&load_n, load_n_current));
    let (gm_fold_p, gm_fold_n) = (gm(&fold_p, fold_p_current), gm(&fold_n, fold_n_current));
    let gm_float = gm(&float_n, float_current);
    let drain = |point: &Point, w: f64| point.cdd_per_um * w;
    let gate = |point: &Point, w: f64| point.cgg_per_um * w;
    let c_vfp = gate(&load_p, plan.load_p.w()) + drain(&load_p, plan.load_p.w()) + 2.0 * gate(&fold_p, plan.fold_p.w()) + drain(&float_n, plan.float_n.w()) + drain(&cascode, plan.cascode_dynamic.w());
    let c_vfn = gate(&load_n, plan.load_n.w()) + drain(&load_n, plan.load_n.w()) + 2.0 * gate(&fold_n, plan.fold_n.w()) + gate(&float_n, plan.float_n.w()) + drain(&error_a, plan.error_pair.w());
    let c_xe = 2.0 * gate(&xe, plan.dynamic.w()) + drain(&xe, plan.dynamic.w()) + drain(&error_b, plan.error_pair.w());
    let c_cascode = gate(&cascode, plan.cascode_dynamic.w()) + drain(&xe, plan.dynamic.w());
    let hz = |gm: f64, c: f64| gm / (2.0 * PI * c);
    let pole_vfp = hz(gm_load_p, c_vfp);
    let pole_vfn = hz(gm_load_n + gm_float, c_vfn);
    let pole_xe = hz(gm(&xe, right), c_xe);
    let pole_cascode = hz(gm(&cascode, right), c_cascode);
    let paths = vec![
        LoopPath { gain: gm_fold_p / gm_load_p, poles_hz: vec![pole_xe, pole_cascode, pole_vfp] },
        LoopPath { gain: gm_fold_n / (gm_load_n + gm_float), poles_hz: vec![pole_vfn] },
        LoopPath { gain: gm_fold_p / gm_load_p * gm_float / (gm_load_n + gm_float), poles_hz: vec![pole_vfn, pole_vfp] },
    ];
    let error = look.vgs("error_pair", Polarity::P, l.cmfb, plan.error_pair.w(), plan.error / 2.0, 1.0, 0.4)?;
    Ok(CommonSmall {
        gm_error: error.gm_id * plan.error / 2.0,
        paths,
        r_sense,
        c_sense: design.sense_units as f64 * biquad::unit_capacitance(design.sense_unit_um, cap_scale),
        c_average: gate(&error_a, plan.error_pair.w()) + c_resistor,
    })
}

/// The common-mode loop in every network of the biquad: the margins of the network with the least
/// phase margin.
pub fn least_common_margin(biquad: &Biquad, small: &Small, common: &CommonSmall, load_f: f64, area_scale: f64, cc_f: f64) -> Result<Margins> {
    let mut least: Option<Margins> = None;
    for load in biquad.loads(small.input_f, load_f, area_scale) {
        let model = CommonMode {
            stage: stage_of(small, load, cc_f),
            gm_error: common.gm_error,
            paths: common.paths.clone(),
            r_sense: common.r_sense,
            c_sense: common.c_sense,
            c_average: common.c_average,
        };
        let margins = model.margins()?;
        if least.map_or(true, |worst| margins.phase_margin_deg < worst.phase_margin_deg) {
            least = Some(margins);
        }
    }
    least.context("the biquad lists no feedback network")
}

/// The loop in every network of the biquad, each with its own feedback factor and load: the margins
/// of the network with the least phase margin, and the highest Q of the pole pair among them.
fn least_margin(biquad: &Biquad, small: &Small, input_f: f64, load_f: f64, area_scale: f64, cc_f: f64) -> Result<(Margins, f64)> {
    let mut least: Option<Margins> = None;
    let mut highest_q: f64 = 0.0;
    for (factor, load) in biquad.factors(input_f, area_scale).iter().zip(biquad.loads(input_f, load_f, area_scale)) {
        let stage = stage_of(small, load, cc_f);
        let margins = stage.loop_margins(factor.beta)?;
        let q = match stage.non_dominant() {
            NonDominant::Pair { q, .. } => q,
            NonDominant::Real { .. } => 0.5,
        };
        highest_q = highest_q.max(q);
        if least.map_or(true, |worst| margins.phase_margin_deg < worst.phase_margin_deg) {
            least = Some(margins);
        }
    }
    let least = least.context("the biquad lists no feedback network")?;
    Ok((least, highest_q))
}

/// Current of a device at the VGS that its diode-connected replica takes for `replica_current`, with
/// `vds` across it.
fn mirrored(look: &Look, name: &str, replica: &Sized, replica_current: f64, device: &Sized, vds: f64) -> Result<f64> {
    let diode = look.diode(name, replica.polarity, replica.l_um, replica.w(), replica_current, 0.0)?;
    let point = look.at(name, device.polarity, device.l_um, vds, 0.0, Bias::Vgs(diode.vgs))?;
    Ok(point.id_per_um * device.w())
}

/// The start-up pull-up: one finger of the pmos cascode bias stack's devices, placed as a stack of two
/// under the same gates.
fn start_pull_up(plan: &Plan) -> Sized {
    Sized { fingers: 1, ..plan.cbias_p }
}

/// The start-up pull-up's current for a given current of the pmos cascode bias stack.
fn start_current(plan: &Plan, cascode_p: f64) -> f64 {
    cascode_p * start_pull_up(plan).fingers as f64 / plan.cbias_p.fingers as f64
}

/// Fingers of the bias mirror outputs that feed the replica stacks, an even count.
fn replica_feed(plan: &Plan, polarity: Polarity) -> u32 {
    let (current, base) = match polarity {
        Polarity::N => (plan.replica_p, plan.bias_n),
        Polarity::P => (plan.replica_n, plan.bias_p),
    };
    2 * ((current / (plan.ibias / base.fingers as f64) / 2.0).round() as u32).max(1)
}

/// Fingers of the bias mirror outputs that feed the cascode bias stacks.
fn cascode_feed(plan: &Plan, polarity: Polarity) -> u32 {
    let base = match polarity {
        Polarity::N => plan.bias_n,
        Polarity::P => plan.bias_p,
    };
    2 * ((plan.cascode_bias / (plan.ibias / base.fingers as f64) / 2.0).round() as u32).max(1)
}

/// One branch of the amplifier at its operating point.
#[derive(Debug, Clone, Serialize)]
pub struct Branch {
    pub name: String,
    pub current_ua: f64,
    /// Whether the branch draws its current from vdd, so it counts in the supply current.
    pub from_vdd: bool,
}

/// Every branch current at one corner, the input pairs at vcm and the outputs at mid-supply.
#[derive(Debug, Clone, Serialize)]
pub struct BranchTable {
    pub corner: String,
    pub supply_ua: f64,
    /// Output common mode against vcm from the error amplifier's imbalance.
    pub cm_offset_mv: f64,
    pub branch: Vec<Branch>,
}

#[derive(Debug, Clone)]
struct Operating {
    output: f64,
    supply: f64,
    table: BranchTable,
}

/// Solves the bias network, the common-mode loop's balance and the class-AB loop at one corner from
/// the tables. Every mirror output is taken at its own VDS, so the supply's pull on each shows.
fn operating(look: &Look, design: &Design, plan: &Plan, vdd: f64, label: String) -> Result<Operating> {
    let l = &design.l_um;
    let vcm = vdd / 2.0;
    let half_tail = plan.tail / 2.0;
    let at = |name: &str, sized: &Sized, vgs: f64, vds: f64, vsb: f64| -> Result<f64> {
        Ok(look.at(name, sized.polarity, sized.l_um, vds.max(0.02), vsb.max(0.0), Bias::Vgs(vgs.max(0.0)))?.id_per_um * sized.w())
    };
    let with = |base: &Sized, fingers: u32| Sized { fingers, ..*base };

    // input pair sources at vcm
    let mut tail_node_n = vcm - 0.8;
    let mut tail_node_p = vcm + 0.8;
    for _ in 0..20 {
        let n = look.vgs("input_n", Polarity::N, l.input, plan.input_n.w(), half_tail, 1.0, tail_node_n.max(0.0))?;
        let vsb_p = if plan.pmos_body_at_source { 0.0 } else { (vdd - tail_node_p).max(0.0) };
        let p = look.vgs("input_p", Polarity::P, l.input, plan.input_p.w(), half_tail, 1.0, vsb_p)?;
        tail_node_n = (vcm - n.vgs).max(0.05);
        tail_node_p = (vcm + p.vgs).min(vdd - 0.05);
    }

    // bias mirrors and the stacks they feed, iterated since each feed's VDS hangs on the stack it feeds
    let bias_n = look.diode("bias_n", Polarity::N, l.mirror, plan.bias_n.w(), plan.ibias, 0.0)?;
    let (mut replica_p, mut replica_n) = (plan.replica_p, plan.replica_n);
    let (mut cascode_p, mut cascode_n) = (plan.cascode_bias, plan.cascode_bias);
    let mut reference = plan.ibias;
    let mut lines_now = lines(look, design, plan, vdd, replica_p, replica_n, cascode_p, cascode_n)?;
    let mut bias_p_vgs = 0.0;
    for _ in 0..6 {
        let cascode = look.vgs("cascode_reference", Polarity::N, plan.cascode_reference.l_um, plan.cascode_reference.w(), reference, 0.5, 0.3)?;
        let below = lines_now.vbnc - cascode.vgs;
        reference = at("bias_n feed_p", &with(&plan.bias_n, plan.bias_n.fingers), bias_n.vgs, below, 0.0)?;
        replica_p = at("bias_n replica_p", &with(&plan.bias_n, replica_feed(plan, Polarity::N)), bias_n.vgs, lines_now.vabp, 0.0)?;
        cascode_p = at("bias_n cascode_bias_p", &with(&plan.bias_n, cascode_feed(plan, Polarity::N)), bias_n.vgs, lines_now.vbpc, 0.0)?;
        let bias_p = look.diode("bias_p", Polarity::P, l.mirror, plan.bias_p.w(), reference, 0.0)?;
        bias_p_vgs = bias_p.vgs;
        replica_n = at("bias_p replica_n", &with(&plan.bias_p, replica_feed(plan, Polarity::P)), bias_p.vgs, vdd - lines_now.vabn, 0.0)?;
        cascode_n = at("bias_p cascode_bias_n", &with(&plan.bias_p, cascode_feed(plan, Polarity::P)), bias_p.vgs, vdd - lines_now.vbnc, 0.0)?;
        lines_now = lines(look, design, plan, vdd, replica_p, replica_n, cascode_p, cascode_n)?;
    }
    let lines_now = lines_now;
    let tail_n = at("tail_n", &plan.tail_n, bias_n.vgs, tail_node_n, 0.0)?;
    let tail_p = at("tail_p", &plan.tail_p, bias_p_vgs, vdd - tail_node_p, 0.0)?;
    let error_pair = look.vgs("error_pair", Polarity::P, l.cmfb, plan.error_pair.w(), plan.error / 2.0, 1.0, 0.4)?;
    let error = at("error_tail", &plan.error_tail, bias_p_vgs, vdd - vcm - error_pair.vgs, 0.0)?;

    // the common-mode loop splits the error current so that both fold nodes pass the same branch current
    let (fold_node_p, fold_node_n) = fold_nodes(look, design, plan, &lines_now, vdd, plan.branch)?;
    let balance = |left: f64| -> Result<(f64, f64, Inverting)> {
        let right = error - left;
        // the dynamic device copies its diode one to one under its cascode
        let source = inverting(look, design, plan, &lines_now, vdd, right, left)?;
        let vsg_p = vdd - source.vfp;
        let top = at("fold_p", &plan.fold_p, vsg_p, vdd - fold_node_p, 0.0)? - tail_n / 2.0;
        let bottom = at("fold_n", &plan.fold_n, source.vfn, fold_node_n, 0.0)? - tail_p / 2.0;
        Ok((top, bottom, source))
    };
    let (low, high) = (0.0, error);
    let (top_low, bottom_low, _) = balance(low)?;
    let (top_high, bottom_high, _) = balance(high)?;
    ensure!(
        top_low >= bottom_low && top_high <= bottom_high,
        "the common-mode loop cannot balance the fold currents at {label}: the top branch ranges {:.1} to {:.1} uA against {:.1} to {:.1} uA at the bottom",
        top_high * 1e6,
        top_low * 1e6,
        bottom_low * 1e6,
        bottom_high * 1e6
    );
    // the top branch's excess falls as the first output takes more
    let excess = |left: f64| -> Result<f64> {
        let (top, bottom, _) = balance(left)?;
        Ok(top - bottom)
    };
    let left = falling_root((low, top_low - bottom_low), (high, top_high - bottom_high), excess).with_context(|| format!("the common-mode balance at {label}"))?;
    let (branch, _, source) = balance(left)?;
    let right = error - left;
    let gm_error = error_pair.gm_id * plan.error / 2.0;
    let cm_offset = -(left - right) / gm_error;
    let fold_p = branch + tail_n / 2.0;
    let fold_n = branch + tail_p / 2.0;

    // class-AB loop: both outputs carry one current, and the pair between the gate nodes the branch
    let output_n_at = |bottom: f64| at("output_n", &plan.output_n, bottom, vcm, 0.0);
    let output_p_at = |top: f64| at("output_p", &plan.output_p, vdd - top, vdd - vcm, 0.0);
    let top_for = |current: f64| -> Result<f64> {
        let (mut low, mut high) = (vcm, vdd);
        for _ in 0..36 {
            let middle = 0.5 * (low + high);
            if output_p_at(middle)? > current {
                low = middle;
            } else {
                high = middle;
            }
        }
        Ok(0.5 * (low + high))
    };
    let pair = |bottom: f64| -> Result<(f64, f64, f64)> {
        let output = output_n_at(bottom)?;
        let top = top_for(output)?;
        let across = (top - bottom).max(0.02);
        let ab_p = at("class_ab_p", &plan.ab_p, top - lines_now.vabp, across, vdd - top)?;
        let ab_n = at("class_ab_n", &plan.ab_n, lines_now.vabn - bottom, across, bottom)?;
        Ok((ab_p + ab_n, output, ab_p))
    };
    let (mut low, mut high) = (0.1, vcm);
    for _ in 0..36 {
        let middle = 0.5 * (low + high);
        if pair(middle)?.0 > branch {
            low = middle;
        } else {
            high = middle;
        }
    }
    let (_, output, ab_p) = pair(0.5 * (low + high))?;

    let table = vec![
        ("reference into ibias", plan.ibias, true),
        ("pmos reference (bias_p diode)", reference, true),
        ("nmos tail", tail_n, false),
        ("pmos tail", tail_p, true),
        ("fold source, pmos, each", fold_p, true),
        ("fold source, nmos, each", fold_n, false),
        ("branch through the cascodes, each", branch, false),
        ("class-AB pmos, each", ab_p, false),
        ("class-AB nmos, each", branch - ab_p, false),
        ("output, each", output, true),
        ("diode load, pmos (load_p)", source.load_p, true),
        ("diode load, nmos (load_n)", source.load_n, false),
        ("floating source, pmos (float_p)", source.float_p, false),
        ("floating source, nmos (float_n)", source.float_n, false),
        ("error amplifier tail", error, true),
        ("error amplifier into load_n", left, false),
        ("error amplifier into dyn_n diode", right, false),
        ("replica stack, pmos", replica_p, true),
        ("replica stack, nmos", replica_n, true),
        ("cascode bias stack, pmos", cascode_p, true),
        ("cascode bias stack, nmos", cascode_n, true),
        ("start-up pull-up (start_p), through the sense switch", start_current(plan, cascode_p), true),
    ];
    // the pmos fold sources and outputs come in two
    let mut supply = 0.0;
    for (name, current, from_vdd) in &table {
        if *from_vdd {
            supply += current * if name.ends_with(", each") { 2.0 } else { 1.0 };
        }
    }
    Ok(Operating {
        output,
        supply,
        table: BranchTable {
            corner: label,
            supply_ua: supply * 1e6,
            cm_offset_mv: cm_offset * 1e3,
            branch: table.into_iter().map(|(name, current, from_vdd)| Branch { name: name.into(), current_ua: current * 1e6, from_vdd }).collect(),
        },
    })
}

/// VDS - VDSsat of every device that carries signal or bias, at the headroom corner.
fn headroom(design: &Design, tables: &Tables, plan: &Plan, pmos_body_at_source: bool) -> Result<Vec<(String, f64)>> {
    let look = Look { tables, corner: HEADROOM.0, temp_c: HEADROOM.2 };
    let vdd = design.vdd(HEADROOM.1);
    let vcm = vdd / 2.0;
    let l = &design.l_um;
    let half = plan.tail / 2.0;
    let swing = design.swing_vpp / 4.0;
    let mut margins = Vec::new();

    // output gate nodes from the output devices, then the cascode stacks
    let output_p = look.diode("output_p", Polarity::P, l.output_p, plan.output_p.w(), plan.output, 0.0)?;
    let output_n = look.diode("output_n", Polarity::N, l.output_n, plan.output_n.w(), plan.output, 0.0)?;
    let top = vdd - output_p.vgs;
    let bottom = output_n.vgs;
    let cbias_p1 = look.diode("cascode_bias_p", Polarity::P, l.cascode_bias, plan.cbias_p.w(), plan.cascode_bias, 0.0)?;
    let cbias_p2 = look.diode("cascode_bias_p", Polarity::P, l.cascode_bias, plan.cbias_p.w(), plan.cascode_bias, cbias_p1.vgs)?;
    let gate_p = vdd - cbias_p1.vgs - cbias_p2.vgs;
    let cbias_n1 = look.diode("cascode_bias_n", Polarity::N, l.cascode_bias, plan.cbias_n.w(), plan.cascode_bias, 0.0)?;
    let cbias_n2 = look.diode("cascode_bias_n", Polarity::N, l.cascode_bias, plan.cbias_n.w(), plan.cascode_bias, cbias_n1.vgs)?;
    let gate_n = cbias_n1.vgs + cbias_n2.vgs;
    let mut fold_p = vdd - 0.4;
    let mut fold_n = 0.4;
    let mut cascode_p = None;
    let mut cascode_n = None;
    for _ in 0..40 {
        let p = look.vgs("cascode_p", Polarity::P, l.cascode, plan.cascode_p.w(), plan.branch, (fold_p - top).max(0.05), vdd - fold_p)?;
        let n = look.vgs("cascode_n", Polarity::N, l.cascode, plan.cascode_n.w(), plan.branch, (bottom - fold_n).max(0.05), fold_n)?;
        let (next_p, next_n) = (gate_p + p.vgs, gate_n - n.vgs);
        let moved = (next_p - fold_p).abs() + (next_n - fold_n).abs();
        fold_p = next_p.min(vdd - 0.05);
        fold_n = next_n.max(0.05);
        cascode_p = Some(p);
        cascode_n = Some(n);
        if moved < 1e-5 {
            break;
        }
    }
    let (cascode_p, cascode_n) = (cascode_p.unwrap(), cascode_n.unwrap());
    margins.push(("cascode_p".to_string(), fold_p - top - cascode_p.vdsat));
    margins.push(("cascode_n".to_string(), bottom - fold_n - cascode_n.vdsat));
    let source_p = look.vgs("fold_p", Polarity::P, l.fold, plan.fold_p.w(), plan.fold, vdd - fold_p, 0.0)?;
    let source_n = look.vgs("fold_n", Polarity::N, l.fold, plan.fold_n.w(), plan.fold, fold_n, 0.0)?;
    margins.push(("fold_p".to_string(), vdd - fold_p - source_p.vdsat));
    margins.push(("fold_n".to_string(), fold_n - source_n.vdsat));

    // the dynamic device under its cascode, which hangs from the pmos diode load's gate line
    let load_p = look.diode("load_p", Polarity::P, l.fold, plan.load_p.w(), plan.load, 0.0)?;
    let load_n = look.diode("load_n", Polarity::N, l.fold, plan.load_n.w(), plan.load, 0.0)?;
    let cascode_dynamic = look.vgs("cascode_dynamic", Polarity::N, plan.cascode_dynamic.l_um, plan.cascode_dynamic.w(), plan.error / 2.0, 0.5, 0.3)?;
    let below = gate_n - cascode_dynamic.vgs;
    let dynamic = look.vgs("dynamic", Polarity::N, l.steer, plan.dynamic.w(), plan.error / 2.0, below, 0.0)?;
    margins.push(("dynamic".to_string(), below - dynamic.vdsat));
    margins.push(("cascode_dynamic".to_string(), vdd - load_p.vgs - below - cascode_dynamic.vdsat));

    // class-AB pair between the gate nodes
    let ab_p = look.vgs("class_ab_p", Polarity::P, l.class_ab, plan.ab_p.w(), plan.branch / 2.0, top - bottom, 0.0_f64.max(vdd - top))?;
    let ab_n = look.vgs("class_ab_n", Polarity::N, l.class_ab, plan.ab_n.w(), plan.branch / 2.0, top - bottom, bottom)?;
    margins.push(("class_ab_p".to_string(), top - bottom - ab_p.vdsat));
    margins.push(("class_ab_n".to_string(), top - bottom - ab_n.vdsat));

    // input pairs and tails at vcm
    let mut tail_n = 0.4;
    let mut input_n = None;
    for _ in 0..40 {
        let point = look.vgs("input_n", Polarity::N, l.input, plan.input_n.w(), half, (fold_p - tail_n).max(0.05), tail_n)?;
        let next = vcm - point.vgs;
        input_n = Some(point);
        if (next - tail_n).abs() < 1e-5 {
            break;
        }
        tail_n = next.max(0.05);
    }
    let input_n = input_n.unwrap();
    let mut tail_p = vdd - 0.4;
    let mut input_p = None;
    for _ in 0..40 {
        let vsb = if pmos_body_at_source { 0.0 } else { vdd - tail_p };
        let point = look.vgs("input_p", Polarity::P, l.input, plan.input_p.w(), half, (tail_p - fold_n).max(0.05), vsb)?;
        let next = vcm + point.vgs;
        input_p = Some(point);
        if (next - tail_p).abs() < 1e-5 {
            break;
        }
        tail_p = next.min(vdd - 0.05);
    }
    let input_p = input_p.unwrap();
    margins.push(("input_n".to_string(), fold_p - tail_n - input_n.vdsat));
    margins.push(("input_p".to_string(), tail_p - fold_n - input_p.vdsat));
    let tail_n_point = look.vgs("tail_n", Polarity::N, l.mirror, plan.tail_n.w(), plan.tail, tail_n, 0.0)?;
    let tail_p_point = look.vgs("tail_p", Polarity::P, l.mirror, plan.tail_p.w(), plan.tail, vdd - tail_p, 0.0)?;
    margins.push(("tail_n".to_string(), tail_n - tail_n_point.vdsat));
    margins.push(("tail_p".to_string(), vdd - tail_p - tail_p_point.vdsat));

    // error amplifier at vcm, and the outputs at both ends of the swing
    let error = look.vgs("error_pair", Polarity::P, l.cmfb, plan.error_pair.w(), plan.error / 2.0, 1.0, 0.4)?;
    let error_tail = look.vgs("error_tail", Polarity::P, l.mirror, plan.error_tail.w(), plan.error, vdd - vcm - error.vgs, 0.0)?;
    margins.push(("error_tail".to_string(), vdd - vcm - error.vgs - error_tail.vdsat));
    // one error device drains into the nmos diode load, the other into the dynamic device's diode
    let xe = look.diode("dynamic", Polarity::N, l.steer, plan.dynamic.w(), plan.error / 2.0, 0.0)?;
    margins.push(("error_pair_a".to_string(), vcm + error.vgs - load_n.vgs - error.vdsat));
    margins.push(("error_pair_b".to_string(), vcm + error.vgs - xe.vgs - error.vdsat));
    margins.push(("output_p".to_string(), vdd - vcm - swing - output_p.vdsat));
    margins.push(("output_n".to_string(), vcm - swing - output_n.vdsat));
    Ok(margins)
}

/// Resistance of one `rhigh` segment, measured in ngspice at the typical corner and where it is
/// lowest (res_bcs, 125 C).
struct RhighLine {
    typical_ohm: f64,
    bcs_hot_ohm: f64,
    /// Capacitance of one segment to the substrate, both ends together, where rhigh is lowest.
    bcs_hot_farad: f64,
}

impl RhighLine {
    fn measure(kit: &Kit, ngspice: &str, work: &Path, w_um: f64, l_um: f64) -> Result<RhighLine> {
        std::fs::create_dir_all(work).with_context(|| format!("cannot create {}", work.display()))?;
        kit.write_spiceinit(work)?;
        let mut values = Vec::new();
        let mut capacitance = 0.0;
        for (section, temp_c) in [("res_typ", 27), ("res_bcs", 125)] {
            let deck = format!(
                "* one rhigh segment at {section}, {temp_c} C (written by praxsize size)\n.lib cornerRES.lib {section}\n.temp {temp_c}\nx1 a 0 0 rhigh w={w_um}u l={l_um}u b=0 m=1\nv1 a 0 dc 1\nx2 c c 0 rhigh w={w_um}u l={l_um}u b=0 m=1\nv2 c 0 dc 0 ac 1\n.control\nop\nlet r = -1 / i(v1)\necho \"result $&r\"\nac lin 1 1meg 1meg\nlet c = abs(imag(i(v2))) / (2 * pi * 1e6)\necho \"capacitance $&c\"\n.endc\n.end\n"
            );
            let path = work.join(format!("rhigh_{section}.sp"));
            std::fs::write(&path, deck).with_context(|| format!("cannot write {}", path.display()))?;
            let mut command = std::process::Command::new(ngspice);
            crate::gmid::run::end_with_parent(&mut command);
            let output = command
                .args(["-b", path.file_name().unwrap().to_str().unwrap()])
                .current_dir(work)
                .env("PDK", "ihp-sg13g2")
                .env("OMP_NUM_THREADS", "1")
                .stdin(std::process::Stdio::null())
                .output()
                .with_context(|| format!("cannot start {ngspice}"))?;
            let text = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
            let log = work.join(format!("rhigh_{section}.log"));
            std::fs::write(&log, &text)?;
            ensure!(output.status.success(), "ngspice failed on {} ({}); see {}", path.display(), output.status, log.display());
            let read = |prefix: &str| -> Result<f64> {
                text.lines()
                    .filter_map(|line| line.trim().strip_prefix(prefix))
                    .next()
                    .with_context(|| format!("no {}in {}", prefix, log.display()))?
                    .trim()
                    .parse::<f64>()
                    .with_context(|| format!("the {}in {} is not a number", prefix, log.display()))
            };
            let value = read("result ")?;
            ensure!(value.is_finite() && value > 0.0, "{}: rhigh measures {value} ohm", log.display());
            values.push(value);
            capacitance = read("capacitance ")?;
            ensure!(capacitance.is_finite() && capacitance > 0.0, "{}: rhigh measures {capacitance} F to the substrate", log.display());
        }
        Ok(RhighLine { typical_ohm: values[0], bcs_hot_ohm: values[1], bcs_hot_farad: capacitance })
    }
}

/// The cells and the schematic of the amplifier, and the devices and capacitors of the report.
fn netlist(design: &Design, plan: &Plan) -> Result<((Vec<Device>, Vec<Capacitor>), Cells)> {
    let mut cells = Vec::new();
    let mut devices = Vec::new();
    let mut instances: Vec<InstanceEntry> = Vec::new();
    let l = &design.l_um;

    let mut mos = |cells: &mut Vec<CellEntry>, name: &str, sized: &Sized, current: f64, dummies: bool| {
        cells.push(CellEntry::Mos {
            name: name.into(),
            polarity: polarity_name(sized.polarity),
            w_um: on_grid(sized.w()),
            l_um: sized.l_um,
            fingers: sized.fingers,
            dummies,
        });
        devices.push(Device { name: name.into(), cell: name.into(), polarity: polarity_name(sized.polarity), w_um: on_grid(sized.w()), l_um: sized.l_um, fingers: sized.fingers, m: 1, current_ua: current * 1e6 });
    };
    let mut place = |name: &str, cell: &str, nets: &[(&str, &str)]| {
        instances.push(InstanceEntry { name: name.into(), cell: cell.into(), nets: nets.iter().map(|(p, n)| (p.to_string(), n.to_string())).collect() });
    };

    // single devices, each cell placed once per side
    mos(&mut cells, "casc_p", &plan.cascode_p, plan.branch, false);
    mos(&mut cells, "casc_n", &plan.cascode_n, plan.branch, false);
    mos(&mut cells, "ab_p", &plan.ab_p, plan.branch / 2.0, false);
    mos(&mut cells, "ab_n", &plan.ab_n, plan.branch / 2.0, false);
    mos(&mut cells, "out_p", &plan.output_p, plan.output, true);
    mos(&mut cells, "out_n", &plan.output_n, plan.output, true);
    mos(&mut cells, "rep_p", &Sized { fingers: plan.replica_fingers_p, ..plan.output_p }, plan.replica_p, true);
    mos(&mut cells, "rep_n", &Sized { fingers: plan.replica_fingers_n, ..plan.output_n }, plan.replica_n, true);
    mos(&mut cells, "cbias_p", &plan.cbias_p, plan.cascode_bias, false);
    mos(&mut cells, "cbias_n", &plan.cbias_n, plan.cascode_bias, false);
    mos(&mut cells, "load_p", &plan.load_p, plan.load, true);
    mos(&mut cells, "load_n", &plan.load_n, plan.load, true);
    mos(&mut cells, "float_p", &plan.float_p, 0.0, false);
    mos(&mut cells, "float_n", &plan.float_n, plan.floating, false);
    mos(&mut cells, "casc_dyn", &plan.cascode_dynamic, plan.error / 2.0, false);
    mos(&mut cells, "casc_ref", &plan.cascode_reference, plan.ibias, false);
    mos(&mut cells, "start_p", &start_pull_up(plan), start_current(plan, plan.cascode_bias), false);
    let switch_n = Sized { polarity: Polarity::N, l_um: l.switch_n, finger_um: super::MIN_FINGER_UM, fingers: 1 };
    let switch_p = Sized { polarity: Polarity::P, l_um: l.switch_p, finger_um: super::MIN_FINGER_UM, fingers: 1 };
    mos(&mut cells, "sw_n", &switch_n, 0.0, false);
    mos(&mut cells, "sw_p", &switch_p, 0.0, false);
    mos(&mut cells, "hold_n", &plan.hold_n, 0.0, false);
    mos(&mut cells, "hold_p", &plan.hold_p, 0.0, false);

    for (side, out, fold_p, fold_n, top, bottom) in [("l", "outp", "fpl", "fnl", "gpl", "gnl"), ("r", "outn", "fpr", "fnr", "gpr", "gnr")] {
        place(&format!("Xcasc_p_{side}"), "casc_p", &[("d", top), ("g", "vbpc"), ("s", fold_p), ("vdd", "vdd")]);
        place(&format!("Xcasc_n_{side}"), "casc_n", &[("d", bottom), ("g", "vbnc"), ("s", fold_n), ("vss", "vss")]);
        place(&format!("Xab_p_{side}"), "ab_p", &[("d", bottom), ("g", "vabp"), ("s", top), ("vdd", "vdd")]);
        place(&format!("Xab_n_{side}"), "ab_n", &[("d", top), ("g", "vabn"), ("s", bottom), ("vss", "vss")]);
        place(&format!("Xout_p_{side}"), "out_p", &[("d", out), ("g", top), ("s", "vdd"), ("vdd", "vdd")]);
        place(&format!("Xout_n_{side}"), "out_n", &[("d", out), ("g", bottom), ("s", "vss"), ("vss", "vss")]);
        // idle and power-down: both output gates to the rails that turn them off, the output to vcm
        place(&format!("Xidle_p_{side}"), "sw_p", &[("d", top), ("g", "offb"), ("s", "vdd"), ("vdd", "vdd")]);
        place(&format!("Xidle_n_{side}"), "sw_n", &[("d", bottom), ("g", "off"), ("s", "vss"), ("vss", "vss")]);
        place(&format!("Xhold_n_{side}"), "hold_n", &[("d", out), ("g", "off"), ("s", "vcm"), ("vss", "vss")]);
        place(&format!("Xhold_p_{side}"), "hold_p", &[("d", out), ("g", "offb"), ("s", "vcm"), ("vdd", "vdd")]);
    }
    // the class-AB lines follow the output gates, so no class-AB device conducts between them
    place("Xidle_abp", "sw_p", &[("d", "vabp"), ("g", "offb"), ("s", "vdd"), ("vdd", "vdd")]);
    place("Xidle_abn", "sw_n", &[("d", "vabn"), ("g", "off"), ("s", "vss"), ("vss", "vss")]);

    // off = en low or pd high
    place("Xinv_n_pd", "sw_n", &[("d", "pdb"), ("g", "pd"), ("s", "vss"), ("vss", "vss")]);
    place("Xinv_p_pd", "sw_p", &[("d", "pdb"), ("g", "pd"), ("s", "vdd"), ("vdd", "vdd")]);
    place("Xnand_p_en", "sw_p", &[("d", "off"), ("g", "en"), ("s", "vdd"), ("vdd", "vdd")]);
    place("Xnand_p_pd", "sw_p", &[("d", "off"), ("g", "pdb"), ("s", "vdd"), ("vdd", "vdd")]);
    place("Xnand_n_en", "sw_n", &[("d", "off"), ("g", "en"), ("s", "offs"), ("vss", "vss")]);
    place("Xnand_n_pd", "sw_n", &[("d", "offs"), ("g", "pdb"), ("s", "vss"), ("vss", "vss")]);
    place("Xinv_n_off", "sw_n", &[("d", "offb"), ("g", "off"), ("s", "vss"), ("vss", "vss")]);
    place("Xinv_p_off", "sw_p", &[("d", "offb"), ("g", "off"), ("s", "vdd"), ("vdd", "vdd")]);

    // power-down: the reference and every bias line to the rail that turns its devices off
    place("Xkill_n", "sw_n", &[("d", "ibias"), ("g", "pd"), ("s", "vss"), ("vss", "vss")]);
    place("Xkill_p", "sw_p", &[("d", "vbp"), ("g", "pdb"), ("s", "vdd"), ("vdd", "vdd")]);
    place("Xkill_cp", "sw_p", &[("d", "vbpc"), ("g", "pdb"), ("s", "vdd"), ("vdd", "vdd")]);
    place("Xkill_cn", "sw_n", &[("d", "vbnc"), ("g", "pd"), ("s", "vss"), ("vss", "vss")]);
    place("Xkill_xe", "sw_n", &[("d", "xe"), ("g", "pd"), ("s", "vss"), ("vss", "vss")]);
    place("Xkill_st", "sw_n", &[("d", "start"), ("g", "pd"), ("s", "vss"), ("vss", "vss")]);

    // start-up of the vbp and vbnc loop, whose other state carries no current: a copy of the pmos
    // cascode bias stack, fed by the reference alone, pulls the start line up, and a switch from vbp
    // to the reference's own output (vbpf) beside casc_ref lets the reference into the bias_p diode
    // until vbnc turns the sense switch on and pulls the start line down. Whatever the start switch
    // passes is the reference's current, so vbp carries the reference with it on or off.
    place("Xstart_p1", "start_p", &[("d", "startm"), ("g", "cp"), ("s", "vdd"), ("vdd", "vdd")]);
    place("Xstart_p2", "start_p", &[("d", "start"), ("g", "vbpc"), ("s", "startm"), ("vdd", "vdd")]);
    place("Xstart_sense", "sw_n", &[("d", "start"), ("g", "vbnc"), ("s", "vss"), ("vss", "vss")]);
    place("Xstart_sw", "sw_n", &[("d", "vbp"), ("g", "start"), ("s", "vbpf"), ("vss", "vss")]);

    // class-AB replica stacks and cascode bias stacks
    let replicas_p = (plan.replica_p / (plan.branch / 2.0)).round() as u32;
    let replicas_n = (plan.replica_n / (plan.branch / 2.0)).round() as u32;
    place("Xrep_p", "rep_p", &[("d", "np"), ("g", "np"), ("s", "vdd"), ("vdd", "vdd")]);
    for index in 0..replicas_p {
        place(&format!("Xrep_ab_p{index}"), "ab_p", &[("d", "vabp"), ("g", "vabp"), ("s", "np"), ("vdd", "vdd")]);
    }
    place("Xrep_n", "rep_n", &[("d", "nn"), ("g", "nn"), ("s", "vss"), ("vss", "vss")]);
    for index in 0..replicas_n {
        place(&format!("Xrep_ab_n{index}"), "ab_n", &[("d", "vabn"), ("g", "vabn"), ("s", "nn"), ("vss", "vss")]);
    }
    place("Xcbias_p1", "cbias_p", &[("d", "cp"), ("g", "cp"), ("s", "vdd"), ("vdd", "vdd")]);
    place("Xcbias_p2", "cbias_p", &[("d", "vbpc"), ("g", "vbpc"), ("s", "cp"), ("vdd", "vdd")]);
    place("Xcbias_n1", "cbias_n", &[("d", "cn"), ("g", "cn"), ("s", "vss"), ("vss", "vss")]);
    place("Xcbias_n2", "cbias_n", &[("d", "vbnc"), ("g", "vbnc"), ("s", "cn"), ("vss", "vss")]);

    // mirrors: the diode first, outputs in order
    let mut mirror = |cells: &mut Vec<CellEntry>, name: &str, base: &Sized, fingers: Vec<(u32, &str, f64)>, diode: bool| {
        cells.push(CellEntry::Mirror {
            name: name.into(),
            polarity: polarity_name(base.polarity),
            l_um: base.l_um,
            finger_um: base.finger_um,
            fingers: fingers.iter().map(|(count, _, _)| *count).collect(),
            diode,
        });
        for (count, role, current) in &fingers {
            devices.push(Device {
                name: format!("{name}.{role}"),
                cell: name.into(),
                polarity: polarity_name(base.polarity),
                w_um: on_grid(base.finger_um * *count as f64),
                l_um: base.l_um,
                fingers: *count,
                m: 1,
                current_ua: current * 1e6,
            });
        }
    };
    let b = plan.ibias;
    mirror(&mut cells, "bias_n", &plan.bias_n, vec![(plan.bias_n.fingers, "diode", b), (plan.tail_n.fingers, "tail", plan.tail), (plan.bias_n.fingers, "feed_p", b), (replica_feed(plan, Polarity::N), "replica_p", plan.replica_p), (cascode_feed(plan, Polarity::N), "cascode_bias_p", plan.cascode_bias)], true);
    mirror(&mut cells, "bias_p", &plan.bias_p, vec![(plan.bias_p.fingers, "diode", b), (plan.tail_p.fingers, "tail", plan.tail), (replica_feed(plan, Polarity::P), "replica_n", plan.replica_n), (cascode_feed(plan, Polarity::P), "cascode_bias_n", plan.cascode_bias), (plan.error_tail.fingers, "error_tail", plan.error)], true);
    // the dynamic device: the error amplifier's second output mirrored onto the pmos diode load
    mirror(&mut cells, "dyn_n", &plan.dynamic, vec![(plan.dynamic.fingers, "diode", plan.error / 2.0), (plan.dynamic.fingers, "dynamic", plan.error / 2.0)], true);
    place("Xbias_n", "bias_n", &[("g", "ibias"), ("d1", "tailn"), ("d2", "vbpf"), ("d3", "vabp"), ("d4", "vbpc"), ("s", "vss"), ("vss", "vss")]);
    place("Xcasc_ref", "casc_ref", &[("d", "vbp"), ("g", "vbnc"), ("s", "vbpf"), ("vss", "vss")]);
    place("Xbias_p", "bias_p", &[("g", "vbp"), ("d1", "tailp"), ("d2", "vabn"), ("d3", "vbnc"), ("d4", "es"), ("s", "vdd"), ("vdd", "vdd")]);
    place("Xdyn_n", "dyn_n", &[("g", "xe"), ("d1", "dynd"), ("s", "vss"), ("vss", "vss")]);
    place("Xcasc_dyn", "casc_dyn", &[("d", "vfp"), ("g", "vbnc"), ("s", "dynd"), ("vss", "vss")]);

    // inverting amplifiers at the fold sources' gate lines: diode loads, the static floating source
    // between them and the dynamic currents from the error amplifier
    place("Xload_p", "load_p", &[("d", "vfp"), ("g", "vfp"), ("s", "vdd"), ("vdd", "vdd")]);
    place("Xload_n", "load_n", &[("d", "vfn"), ("g", "vfn"), ("s", "vss"), ("vss", "vss")]);
    place("Xfloat_p", "float_p", &[("d", "vfn"), ("g", "vabp"), ("s", "vfp"), ("vdd", "vdd")]);
    place("Xfloat_n", "float_n", &[("d", "vfp"), ("g", "vabn"), ("s", "vfn"), ("vss", "vss")]);
    place("Xkill_fp", "sw_p", &[("d", "vfp"), ("g", "pdb"), ("s", "vdd"), ("vdd", "vdd")]);
    place("Xkill_fn", "sw_n", &[("d", "vfn"), ("g", "pd"), ("s", "vss"), ("vss", "vss")]);

    // input pairs and the error amplifier
    let mut pair = |cells: &mut Vec<CellEntry>, name: &str, sized: &Sized, current: f64| {
        let rows = if sized.fingers > 8 { 2 } else { 1 };
        cells.push(CellEntry::Pair { name: name.into(), polarity: polarity_name(sized.polarity), w_um: on_grid(sized.w()), l_um: sized.l_um, fingers: sized.fingers, rows });
        for side in ["a", "b"] {
            devices.push(Device { name: format!("{name}.{side}"), cell: name.into(), polarity: polarity_name(sized.polarity), w_um: on_grid(sized.w()), l_um: sized.l_um, fingers: sized.fingers, m: 1, current_ua: current * 1e6 });
        }
    };
    pair(&mut cells, "in_n", &plan.input_n, plan.tail / 2.0);
    pair(&mut cells, "in_p", &plan.input_p, plan.tail / 2.0);
    pair(&mut cells, "err_p", &plan.error_pair, plan.error / 2.0);
    pair(&mut cells, "fold_p", &plan.fold_p, plan.fold);
    pair(&mut cells, "fold_n", &plan.fold_n, plan.fold);
    let well = if plan.pmos_body_at_source { "tailp" } else { "vdd" };
    place("Xin_n", "in_n", &[("ga", "inp"), ("gb", "inn"), ("da", "fpl"), ("db", "fpr"), ("s", "tailn"), ("vss", "vss")]);
    place("Xin_p", "in_p", &[("ga", "inp"), ("gb", "inn"), ("da", "fnl"), ("db", "fnr"), ("s", "tailp"), ("vdd", well)]);
    place("Xerr", "err_p", &[("ga", "vavg"), ("gb", "vrep"), ("da", "vfn"), ("db", "xe"), ("s", "es"), ("vdd", "vdd")]);
    place("Xfold_p", "fold_p", &[("ga", "vfp"), ("gb", "vfp"), ("da", "fpl"), ("db", "fpr"), ("s", "vdd"), ("vdd", "vdd")]);
    place("Xfold_n", "fold_n", &[("ga", "vfn"), ("gb", "vfn"), ("da", "fnl"), ("db", "fnr"), ("s", "vss"), ("vss", "vss")]);

    // compensation from each output to both cascode sources, and the common-mode sense
    let cc_third = plan.cc_units / 3;
    cells.push(CellEntry::CapArray { name: "cap_cc".into(), units: vec![2 * cc_third, cc_third], roles: vec!["ccp".into(), "ccn".into()], unit_um: design.cap_unit_um });
    place("Xcc_l", "cap_cc", &[("ccp_top", "fpl"), ("ccp_bot", "outp"), ("ccn_top", "fnl"), ("ccn_bot", "outp"), ("vss", "vss")]);
    place("Xcc_r", "cap_cc", &[("ccp_top", "fpr"), ("ccp_bot", "outn"), ("ccn_top", "fnr"), ("ccn_bot", "outn"), ("vss", "vss")]);
    // each sense capacitor is one whole array, both of its capacitors in parallel
    let sense_units = design.sense_units;
    cells.push(CellEntry::CapArray { name: "cap_cm".into(), units: vec![2 * sense_units / 3, sense_units / 3], roles: vec!["csa".into(), "csb".into()], unit_um: design.sense_unit_um });
    for (side, sense) in [("p", "senp"), ("n", "senn")] {
        place(&format!("Xcs_{side}"), "cap_cm", &[("csa_top", "vavg"), ("csa_bot", sense), ("csb_top", "vavg"), ("csb_bot", sense), ("vss", "vss")]);
    }
    cells.push(CellEntry::Resistor { name: "res_cm".into(), w_um: design.resistor_w_um, l_um: design.resistor_segment_um, segments: 0 });
    place("Xrs_p", "res_cm", &[("a", "senp"), ("b", "vavg"), ("vss", "vss")]);
    place("Xrs_n", "res_cm", &[("a", "senn"), ("b", "vavg"), ("vss", "vss")]);
    // vcm reaches the error pair through a copy of the sense network, so a step of vcm meets the same
    // lag on both inputs and the outputs follow it without the sense network's slow tail
    for side in ["a", "b"] {
        place(&format!("Xcr_{side}"), "cap_cm", &[("csa_top", "vrep"), ("csa_bot", "vcm"), ("csb_top", "vrep"), ("csb_bot", "vcm"), ("vss", "vss")]);
        place(&format!("Xrr_{side}"), "res_cm", &[("a", "vcm"), ("b", "vrep"), ("vss", "vss")]);
    }

    let capacitors = vec![
        Capacitor { name: "cc".into(), cell: "cap_cc".into(), units: plan.cc_units, unit_um: design.cap_unit_um, typical_pf: plan.cc_f_typical * 1e12 },
        Capacitor { name: "csense".into(), cell: "cap_cm".into(), units: sense_units, unit_um: design.sense_unit_um, typical_pf: sense_units as f64 * biquad::unit_capacitance(design.sense_unit_um, 1.0) * 1e12 },
    ];
    cells.push(CellEntry::Schematic { name: "classab_opamp".into(), ports: PORTS.iter().map(|p| p.to_string()).collect(), instance: instances });
    Ok(((devices, capacitors), Cells { cell: cells }))
}

/// Writes the report and the cells beside it, both or neither.
pub fn write(sizing: &Sizing, design: &Path, out: &Path) -> Result<Vec<PathBuf>> {
    let source = design.display();
    let report = format!(
        "# Generated by praxsize size from {source}; do not edit.\n{}",
        toml::to_string(&sizing.report).context("the sizing report cannot be written as TOML")?
    );
    let cells = format!(
        "# Generated by praxsize size from {source}: the amplifier's cells and schematic, read by praxsize emit.\n{}",
        toml::to_string(&sizing.cells).context("the amplifier's cells cannot be written as TOML")?
    );
    let mut staging = crate::views::Staging::new(out)?;
    crate::views::write_atomically(&staging.path("classab_opamp.toml"), report.as_bytes())?;
    crate::views::write_atomically(&staging.path("classab_opamp.cells.toml"), cells.as_bytes())?;
    staging.commit()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn q_just_above_its_limit_is_refused() {
        assert!(check_q(0.7, 0.7, "ff").is_ok());
        let error = check_q(0.7001, 0.7, "ff, 3.6 V, -40 C").unwrap_err().to_string();
        assert!(error.contains("0.700 at ff, 3.6 V, -40 C") && error.contains("target of 0.7"), "{error}");
    }

    #[test]
    fn a_gm_id_at_the_weak_inversion_bound_is_refused() {
        let text = std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/design/classab_opamp.toml")).unwrap();
        let with = |value: &str| toml::from_str::<Design>(&text.replace("cmfb = 9.0", &format!("cmfb = {value}"))).unwrap();
        assert!(with("29.9").check().is_ok());
        let error = with("30.0").check().unwrap_err().to_string();
        assert!(error.contains("gm_id.cmfb = 30"), "{error}");
        assert!(with("-1.0").check().unwrap_err().to_string().contains("gm_id.cmfb = -1 must be positive"));
    }

    #[test]
    fn sense_units_must_split_two_to_one() {
        let text = std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/design/classab_opamp.toml")).unwrap();
        let with = |units: u32| toml::from_str::<Design>(&text.replace("sense_units = 6", &format!("sense_units = {units}"))).unwrap();
        assert!(with(6).check().is_ok() && with(9).check().is_ok());
        for units in [3, 5, 7] {
            assert!(with(units).check().unwrap_err().to_string().contains(&format!("sense_units = {units}")));
        }
    }

    /// Two integrators whose four networks differ in feedback factor and load. The lightest feedback
    /// with the heaviest load, the first integrator's hold phase, has the least margin.
    const UNEQUAL: &str = r#"
[[cell]]
kind = "cap_array"
name = "a"
units = [16, 5]
roles = ["ca", "c1"]
unit_um = 5.8

[[cell]]
kind = "cap_array"
name = "b"
units = [12, 4]
roles = ["cb", "c2"]
unit_um = 5.8
"#;
    const FIRST: &str = "[[integrator]]\nname = \"first\"\nfeedback = \"ca\"\ntransfer = [\"c1\"]\nhold = []\noutput = [\"c2\"]\nhold_output = [\"cb\"]\n";
    const SECOND: &str = "[[integrator]]\nname = \"second\"\nfeedback = \"cb\"\ntransfer = [\"c1\", \"c2\"]\nhold = [\"c2\"]\noutput = []\nhold_output = []\n";

    fn small() -> Small {
        Small { gm1: 0.4e-3, r1: 2e8, c1: 0.3e-12, gm2: 1.5e-3, rout: 1e5, c2_device: 0.1e-12, gmc: 1.4e-3, cx: 0.4e-12, input_f: 0.15e-12 }
    }

    #[test]
    fn the_least_margin_of_the_networks_in_either_order() {
        let small = small();
        let (load_f, cc_f) = (1e-12, 0.6e-12);

        // each network alone from its units: feedback, rest of the virtual ground, output
        let unit = biquad::unit_capacitance(5.8, 1.0);
        let alone = |feedback: f64, ground: f64, output: f64| {
            let ground = ground * unit + small.input_f;
            let beta = feedback * unit / (feedback * unit + ground);
            let load = feedback * unit * ground / (feedback * unit + ground) + output * unit + load_f;
            let stage = stage_of(&small, load, cc_f);
            let q = match stage.non_dominant() {
                NonDominant::Pair { q, .. } => q,
                NonDominant::Real { .. } => 0.5,
            };
            (stage.loop_margins(beta).unwrap(), q)
        };
        let networks = [("first transfer", alone(16.0, 5.0, 4.0)), ("first hold", alone(16.0, 0.0, 12.0)), ("second transfer", alone(12.0, 9.0, 0.0)), ("second hold", alone(12.0, 4.0, 0.0))];
        let margins: Vec<f64> = networks.iter().map(|(_, (margins, _))| margins.phase_margin_deg).collect();
        let qs: Vec<f64> = networks.iter().map(|(_, (_, q))| *q).collect();

        // unequal margins and Q, the least margin in the first hold phase and neither first nor last in one order
        let mut sorted = margins.clone();
        sorted.sort_by(f64::total_cmp);
        assert!(sorted.windows(2).all(|pair| pair[1] - pair[0] > 0.5), "{margins:?}");
        assert_eq!(sorted[0], margins[1]);
        let mut sorted_q = qs.clone();
        sorted_q.sort_by(f64::total_cmp);
        assert!(sorted_q.windows(2).all(|pair| pair[1] - pair[0] > 1e-3), "{qs:?}");
        let highest_q = sorted_q[3];

        for order in [format!("{UNEQUAL}{FIRST}{SECOND}"), format!("{UNEQUAL}{SECOND}{FIRST}")] {
            let biquad = Biquad::parse(&order).unwrap();
            let (least, q) = least_margin(&biquad, &small, small.input_f, load_f, 1.0, cc_f).unwrap();
            let expected = networks[1].1 .0;
            assert!((least.phase_margin_deg - expected.phase_margin_deg).abs() < 1e-9 && (least.unity_hz / expected.unity_hz - 1.0).abs() < 1e-9, "{least:?} against {expected:?}");
            assert!((q - highest_q).abs() < 1e-12, "Q {q} against {highest_q}");
        }
    }

    #[test]
    fn a_network_past_the_loop_gain_limit_or_none_at_all_is_refused() {
        let biquad = Biquad::parse(&format!("{UNEQUAL}{FIRST}{SECOND}")).unwrap();
        let swapped = Biquad::parse(&format!("{UNEQUAL}{SECOND}{FIRST}")).unwrap();

        // the second transfer phase has the lowest feedback factor; its loop gain just below and just above 1
        let unit = biquad::unit_capacitance(5.8, 1.0);
        let base = small();
        let beta = 12.0 * unit / (21.0 * unit + base.input_f);
        let with_gain = |loop_gain: f64| Small { r1: loop_gain / (beta * base.gm1 * base.gm2 * base.rout), ..base };
        for order in [&biquad, &swapped] {
            let short = with_gain(0.999);
            let error = least_margin(order, &short, short.input_f, 1e-12, 1.0, 0.6e-12).unwrap_err().to_string();
            assert!(error.contains("never reaches unity"), "{error}");
            let enough = with_gain(1.001);
            assert!(least_margin(order, &enough, enough.input_f, 1e-12, 1.0, 0.6e-12).is_ok());
        }

        // no network, or a garbled transconductance
        let empty = Biquad { integrators: Vec::new(), ..biquad.clone() };
        let error = least_margin(&empty, &base, base.input_f, 1e-12, 1.0, 0.6e-12).unwrap_err().to_string();
        assert!(error.contains("lists no feedback network"), "{error}");
        let garbled = Small { gm1: f64::NAN, ..base };
        let error = least_margin(&biquad, &garbled, garbled.input_f, 1e-12, 1.0, 0.6e-12).unwrap_err().to_string();
        assert!(error.contains("gm1 = NaN"), "{error}");
    }

    #[test]
    fn the_fold_ratio_and_the_new_targets_are_checked() {
        let text = std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/design/classab_opamp.toml")).unwrap();
        let with = |from: &str, to: &str| toml::from_str::<Design>(&text.replace(from, to)).unwrap();
        assert!(with("fold_ratio = 4", "fold_ratio = 2").check().is_ok());
        for ratio in [0, 3, 8] {
            let error = with("fold_ratio = 4", &format!("fold_ratio = {ratio}")).check().unwrap_err().to_string();
            assert!(error.contains(&format!("fold_ratio = {ratio}")), "{error}");
        }
        assert!(with("cascode_bias_ua = 5.0", "cascode_bias_ua = 0.0").check().unwrap_err().to_string().contains("cascode_bias_ua"));
        assert!(with("cm_phase_margin_deg = 60.0", "cm_phase_margin_deg = -1.0").check().unwrap_err().to_string().contains("cm_phase_margin_deg"));
        assert!(with("float = 1.0", "float = 0.0").check().unwrap_err().to_string().contains("l_um.float"));
    }

    #[test]
    fn the_least_common_margin_of_the_networks_in_either_order() {
        let small = small();
        let common = CommonSmall {
            gm_error: 60e-6,
            paths: vec![LoopPath { gain: 4.0, poles_hz: vec![300e6, 200e6] }, LoopPath { gain: 3.0, poles_hz: vec![250e6] }],
            r_sense: 700e3,
            c_sense: 0.11e-12,
            c_average: 0.13e-12,
        };
        let one = Biquad::parse(&format!("{UNEQUAL}{FIRST}{SECOND}")).unwrap();
        let other = Biquad::parse(&format!("{UNEQUAL}{SECOND}{FIRST}")).unwrap();
        let first = least_common_margin(&one, &small, &common, 1e-12, 1.0, 0.6e-12).unwrap();
        let second = least_common_margin(&other, &small, &common, 1e-12, 1.0, 0.6e-12).unwrap();
        assert_eq!(first, second);

        // each load alone: the least must be the smallest of them, and the loads must differ
        let margins: Vec<f64> = one
            .loads(small.input_f, 1e-12, 1.0)
            .into_iter()
            .map(|load| {
                let model = CommonMode { stage: stage_of(&small, load, 0.6e-12), gm_error: common.gm_error, paths: common.paths.clone(), r_sense: common.r_sense, c_sense: common.c_sense, c_average: common.c_average };
                model.margins().unwrap().phase_margin_deg
            })
            .collect();
        let least = margins.iter().copied().fold(f64::INFINITY, f64::min);
        let most = margins.iter().copied().fold(0.0, f64::max);
        assert!(most - least > 1.0, "{margins:?}");
        assert_eq!(first.phase_margin_deg, least);
        // a loop that never reaches unity fails rather than reading as a margin
        let weak = CommonSmall { gm_error: 1e-15, ..common.clone() };
        assert!(least_common_margin(&one, &small, &weak, 1e-12, 1.0, 0.6e-12).is_err());
    }

    #[test]
    fn the_falling_root_is_found_and_a_rising_or_failing_function_is_refused() {
        let line = |x: f64| -> Result<f64> { Ok(1.0 - x) };
        assert!((falling_root((0.0, 1.0), (3.0, -2.0), line).unwrap() - 1.0).abs() < 1e-9);
        // a steep curve near one end still converges
        let steep = |x: f64| -> Result<f64> { Ok((-50.0 * (x - 0.1)).exp() - 1.0) };
        let root = falling_root((0.0, steep(0.0).unwrap()), (2.0, steep(2.0).unwrap()), steep).unwrap();
        assert!((root - 0.1).abs() < 1e-9, "{root}");
        let rising = |x: f64| -> Result<f64> { Ok(x - 1.0) };
        assert!(falling_root((0.0, -1.0), (3.0, 2.0), rising).unwrap_err().to_string().contains("no root"));
        let failing = |_: f64| -> Result<f64> { bail!("lookup out of range") };
        assert!(falling_root((0.0, 1.0), (3.0, -2.0), failing).unwrap_err().to_string().contains("out of range"));
    }

    #[test]
    fn headroom_takes_the_least_margin_in_either_order() {
        let a = ("tail_n".to_string(), 0.12);
        let b = ("cascode_p".to_string(), 0.08);
        for margins in [vec![a.clone(), b.clone()], vec![b.clone(), a.clone()]] {
            assert_eq!(check_headroom(&margins, 0.05, "ss").unwrap(), ("cascode_p".to_string(), 0.08));
        }
        let error = check_headroom(&[a, b], 0.09, "ss, 2.7 V, -40 C").unwrap_err().to_string();
        assert!(error.contains("cascode_p keeps 80 mV") && error.contains("by 10 mV"), "{error}");
        assert!(check_headroom(&[], 0.05, "ss").is_err());
    }

    #[test]
    fn settling_slews_only_beyond_the_linear_range() {
        let tau = 4e-9;
        // small step: linear only
        assert!((settling_s(0.01, 1e-3, 100e6, tau) - tau * 1000f64.ln()).abs() < 1e-15);
        // 0.5 V at 50 V/us: 0.3 V of slewing in 6 ns, then 0.2 V down to 0.5 mV
        let t = settling_s(0.5, 1e-3, 50e6, tau);
        assert!((t - (6e-9 + tau * 400f64.ln())).abs() < 1e-13, "{t}");
    }
}
