//! Textbook small-signal model of the two-stage amplifier, with plain or cascoded Miller compensation.

use std::f64::consts::PI;

use anyhow::{bail, Result};

const TWO_PI: f64 = 2.0 * PI;

/// Slew rate in V/s of a stage that charges `cc_f` farads with `current_a` amperes.
pub fn slew_rate(current_a: f64, cc_f: f64) -> Result<f64> {
    positive("current_a", current_a)?;
    positive("cc_f", cc_f)?;
    Ok(current_a / cc_f)
}

/// The first-stage cascode device that the compensation capacitor returns to.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Cascode {
    /// Transconductance in S.
    pub gmc: f64,
    /// Capacitance of its source node X in F.
    pub cx: f64,
}

/// Small-signal values of both stages. Transconductances are in S, resistances in ohm and
/// capacitances in F. Node 1 is the first-stage output and the output node carries R2 and C2.
///
/// Without `cascode` the capacitor `cc` runs from the output to node 1 (plain Miller). With it,
/// `cc` runs from the output to node X, the source of the cascode, and the input current is
/// injected at X as in a folded first stage.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct TwoStage {
    pub gm1: f64,
    pub r1: f64,
    pub c1: f64,
    pub gm2: f64,
    pub r2: f64,
    pub c2: f64,
    pub cc: f64,
    pub cascode: Option<Cascode>,
}

/// Poles above the dominant one, in Hz (the magnitude of each left-half-plane pole).
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum NonDominant {
    /// Real poles, `p2_hz <= p3_hz`. Plain Miller has only `p2_hz`.
    Real { p2_hz: f64, p3_hz: Option<f64> },
    /// A complex pair with natural frequency `w0_hz` and quality factor `q` (above 0.5).
    Pair { w0_hz: f64, q: f64 },
}

/// Margins of the loop beta * A(s).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Margins {
    pub unity_hz: f64,
    pub phase_margin_deg: f64,
    /// None when the model's phase never reaches -180 degrees.
    pub gain_margin_db: Option<f64>,
}

impl TwoStage {
    pub fn check(&self) -> Result<()> {
        positive("gm1", self.gm1)?;
        positive("r1", self.r1)?;
        positive("c1", self.c1)?;
        positive("gm2", self.gm2)?;
        positive("r2", self.r2)?;
        positive("c2", self.c2)?;
        positive("cc", self.cc)?;
        if let Some(cascode) = self.cascode {
            positive("cascode.gmc", cascode.gmc)?;
            positive("cascode.cx", cascode.cx)?;
        }
        Ok(())
    }

    /// DC gain in V/V.
    pub fn dc_gain(&self) -> f64 {
        self.gm1 * self.r1 * self.gm2 * self.r2
    }

    /// gm1 / Cc, the textbook unity-gain frequency.
    pub fn unity_gain_hz(&self) -> f64 {
        self.gm1 / self.cc / TWO_PI
    }

    /// Coefficients b1 (s), b2 (s^2) and b3 (s^3) of D(s) = 1 + b1 s + b2 s^2 + b3 s^3.
    /// b3 is zero for plain Miller.
    pub fn denominator(&self) -> [f64; 3] {
        let TwoStage { gm2, r1, c1, r2, c2, cc, .. } = *self;
        match self.cascode {
            None => {
                let b1 = r1 * (c1 + cc) + r2 * (c2 + cc) + gm2 * r1 * r2 * cc;
                let b2 = r1 * r2 * (c1 * c2 + cc * (c1 + c2));
                [b1, b2, 0.0]
            }
            Some(Cascode { gmc, cx }) => {
                let c_products = cx * c2 + cx * cc + cc * c2;
                let b1 = r1 * c1 + r2 * (c2 + cc) + (cx + cc) / gmc + gm2 * r1 * r2 * cc;
                let b2 = r1 * r2 * c1 * (c2 + cc) + (r2 * c_products + r1 * c1 * (cx + cc)) / gmc;
                let b3 = r1 * r2 * c1 * c_products / gmc;
                [b1, b2, b3]
            }
        }
    }

    pub fn dominant_pole_hz(&self) -> f64 {
        1.0 / self.denominator()[0] / TWO_PI
    }

    /// Taken from D(s) ~ (1 + b1 s)(1 + (b2/b1) s + (b3/b1) s^2), which holds while the
    /// dominant pole lies well below the others.
    pub fn non_dominant(&self) -> NonDominant {
        let TwoStage { gm2, c1, c2, cc, .. } = *self;
        if self.cascode.is_none() {
            let p2 = gm2 * cc / (c1 * c2 + cc * (c1 + c2));
            return NonDominant::Real { p2_hz: p2 / TWO_PI, p3_hz: None };
        }

        let [b1, b2, b3] = self.denominator();
        let q = (b1 * b3).sqrt() / b2;
        if q > 0.5 {
            return NonDominant::Pair { w0_hz: (b1 / b3).sqrt() / TWO_PI, q };
        }

        // roots of (b3/b1) s^2 + (b2/b1) s + 1, the smaller one as 1 / big because (b - root) / 2a cancels
        let (a, b) = (b3 / b1, b2 / b1);
        let big = (b + (b * b - 4.0 * a).max(0.0).sqrt()) / 2.0;
        NonDominant::Real { p2_hz: 1.0 / big / TWO_PI, p3_hz: Some(big / a / TWO_PI) }
    }

    /// Zeros in Hz, each standing for a factor (1 + s / (2 pi z)) of the numerator, so a
    /// right-half-plane zero is negative. Sorted by magnitude.
    pub fn zeros_hz(&self) -> Vec<f64> {
        let TwoStage { gm2, r1, c1, cc, .. } = *self;
        let Some(Cascode { gmc, .. }) = self.cascode else {
            return vec![-gm2 / cc / TWO_PI];
        };

        // numerator gmc gm2 - s cc / r1 - s^2 cc c1, one zero in each half plane
        let (a, b, c) = (cc * c1, cc / r1, gmc * gm2);
        let root = (b * b + 4.0 * a * c).sqrt();
        let left = (b + root) / (2.0 * a);
        let right = c / (a * left);
        vec![-right / TWO_PI, left / TWO_PI]
    }

    /// Unity crossover, phase margin and gain margin of beta * A(s), taken from the model's
    /// approximate poles and zeros.
    pub fn loop_margins(&self, beta: f64) -> Result<Margins> {
        self.check()?;
        if !(beta > 0.0 && beta <= 1.0) {
            bail!("feedback factor beta = {beta} must lie in (0, 1]");
        }
        let dc_loop_gain = beta * self.dc_gain();
        if dc_loop_gain <= 1.0 {
            bail!("loop gain beta * A0 = {dc_loop_gain:.4} never reaches unity, so the loop has no crossover");
        }

        // grid from well below the dominant pole to well above every other corner
        let corners = self.corners_rad();
        let lowest = corners.iter().copied().fold(f64::INFINITY, f64::min);
        let highest = corners.iter().copied().fold(0.0, f64::max);
        let start = lowest * 1e-3;
        let stop = highest.max(dc_loop_gain * lowest) * 1e3;
        let steps_per_decade = 100.0;
        let steps = ((stop / start).log10() * steps_per_decade).ceil() as usize;
        let mut grid = vec![0.0];
        grid.extend((0..=steps).map(|k| start * 10f64.powf(k as f64 / steps_per_decade)));

        // A high-Q pair can lift the magnitude back above unity, so the highest crossing is
        // taken: the loop is only as good as its last crossover.
        let magnitude = |w: f64| beta * self.response(w).0;
        let Some(last) = (0..grid.len() - 1).rev().find(|&k| magnitude(grid[k]) >= 1.0 && magnitude(grid[k + 1]) < 1.0)
        else {
            bail!("loop gain stays above unity up to {:.3e} Hz", stop / TWO_PI);
        };
        let unity = bisect(grid[last], grid[last + 1], |w| magnitude(w) >= 1.0);
        let phase_margin_deg = 180.0 + self.response(unity).1.to_degrees();

        let lag = |w: f64| self.response(w).1 > -PI;
        let gain_margin_db = (0..grid.len() - 1).find(|&k| lag(grid[k]) && !lag(grid[k + 1])).map(|k| {
            let w180 = bisect(grid[k], grid[k + 1], lag);
            -20.0 * magnitude(w180).log10()
        });

        Ok(Margins { unity_hz: unity / TWO_PI, phase_margin_deg, gain_margin_db })
    }

    /// Magnitude and continuous phase (rad, zero at DC) of A(j w) from the model's poles and zeros.
    pub fn response(&self, w: f64) -> (f64, f64) {
        let mut magnitude = self.dc_gain();
        let mut phase = 0.0;

        let p1 = TWO_PI * self.dominant_pole_hz();
        magnitude /= (1.0 + (w / p1).powi(2)).sqrt();
        phase -= (w / p1).atan();

        match self.non_dominant() {
            NonDominant::Real { p2_hz, p3_hz } => {
                for pole in std::iter::once(p2_hz).chain(p3_hz) {
                    let x = w / (TWO_PI * pole);
                    magnitude /= (1.0 + x * x).sqrt();
                    phase -= x.atan();
                }
            }
            NonDominant::Pair { w0_hz, q } => {
                let x = w / (TWO_PI * w0_hz);
                let (real, imaginary) = (1.0 - x * x, x / q);
                magnitude /= real.hypot(imaginary);
                phase -= imaginary.atan2(real);
            }
        }

        for zero in self.zeros_hz() {
            let x = w / (TWO_PI * zero);
            magnitude *= (1.0 + x * x).sqrt();
            phase += x.atan();
        }
        (magnitude, phase)
    }

    /// Every pole and zero magnitude in rad/s.
    fn corners_rad(&self) -> Vec<f64> {
        let mut corners = vec![self.dominant_pole_hz()];
        match self.non_dominant() {
            NonDominant::Real { p2_hz, p3_hz } => corners.extend(std::iter::once(p2_hz).chain(p3_hz)),
            NonDominant::Pair { w0_hz, .. } => corners.push(w0_hz),
        }
        corners.extend(self.zeros_hz().iter().map(|z| z.abs()));
        corners.iter().map(|hz| TWO_PI * hz).collect()
    }
}

fn positive(name: &str, value: f64) -> Result<()> {
    if !(value.is_finite() && value > 0.0) {
        bail!("{name} = {value} must be finite and positive");
    }
    Ok(())
}

/// Narrows [low, high] onto the point where `inside` turns false, `inside(low)` being true.
fn bisect(mut low: f64, mut high: f64, inside: impl Fn(f64) -> bool) -> f64 {
    for _ in 0..200 {
        let middle = 0.5 * (low + high);
        if inside(middle) {
            low = middle;
        } else {
            high = middle;
        }
        if high - low <= 1e-12 * high {
            break;
        }
    }
    0.5 * (low + high)
}

/// One path of the common-mode loop from the error amplifier to the fold nodes: its DC current gain
/// (fold current per error-amplifier output current) and the poles of the nodes it passes.
#[derive(Debug, Clone, PartialEq)]
pub struct Path {
    pub gain: f64,
    pub poles_hz: Vec<f64>,
}

/// The common-mode loop of a fully differential two-stage amplifier whose common-mode feedback steers
/// the first stage's fold currents. The output common mode is averaged by resistors bypassed by
/// capacitors onto the error amplifier's input, whose transconductance `gm_error` (one device) drives
/// each path, and the paths' fold currents enter the two-stage model at the cascode source as its input
/// current does. `stage.gm1` is ignored.
#[derive(Debug, Clone, PartialEq)]
pub struct CommonMode {
    pub stage: TwoStage,
    pub gm_error: f64,
    pub paths: Vec<Path>,
    /// Averaging resistor from each output, the capacitor across it, and the capacitance of the
    /// averaged node to ground.
    pub r_sense: f64,
    pub c_sense: f64,
    pub c_average: f64,
}

impl CommonMode {
    pub fn check(&self) -> Result<()> {
        positive("gm_error", self.gm_error)?;
        positive("r_sense", self.r_sense)?;
        positive("c_sense", self.c_sense)?;
        if !(self.c_average.is_finite() && self.c_average >= 0.0) {
            bail!("c_average = {} must be finite and not negative", self.c_average);
        }
        if self.paths.is_empty() {
            bail!("the common-mode loop has no path to the fold nodes");
        }
        for path in &self.paths {
            positive("path gain", path.gain)?;
            for &pole in &path.poles_hz {
                positive("path pole", pole)?;
            }
        }
        TwoStage { gm1: 1.0, ..self.stage }.check()
    }

    /// Loop gain at `w` rad/s as (real, imaginary), positive at DC for negative feedback.
    fn loop_gain(&self, w: f64) -> (f64, f64) {
        let stage = TwoStage { gm1: 1.0, ..self.stage };
        let (magnitude, phase) = stage.response(w);
        let mut gain = (magnitude * phase.cos(), magnitude * phase.sin());

        // both resistors and both capacitors in parallel onto the averaged node
        let r = self.r_sense / 2.0;
        let c = 2.0 * self.c_sense;
        gain = multiply(gain, divide((1.0, w * r * c), (1.0, w * r * (c + self.c_average))));

        let mut paths = (0.0, 0.0);
        for path in &self.paths {
            let mut term = (path.gain, 0.0);
            for &pole in &path.poles_hz {
                term = divide(term, (1.0, w / (TWO_PI * pole)));
            }
            paths = (paths.0 + term.0, paths.1 + term.1);
        }
        let gain = multiply(gain, paths);
        (gain.0 * self.gm_error / 2.0, gain.1 * self.gm_error / 2.0)
    }

    /// Crossover, phase margin and gain margin of the loop, read on a fine logarithmic grid.
    pub fn margins(&self) -> Result<Margins> {
        self.check()?;
        let dc = self.loop_gain(0.0).0;
        if dc <= 1.0 {
            bail!("common-mode loop gain {dc:.4} never reaches unity, so the loop has no crossover");
        }
        let stage = TwoStage { gm1: 1.0, ..self.stage };
        let lowest = stage.dominant_pole_hz() * TWO_PI;
        let start = lowest * 1e-2;
        let stop = 1e12 * TWO_PI;
        let steps_per_decade = 200.0;
        let steps = ((stop / start).log10() * steps_per_decade).ceil() as usize;
        let grid: Vec<f64> = (0..=steps).map(|k| start * 10f64.powf(k as f64 / steps_per_decade)).collect();

        // phase unwrapped along the grid from DC
        let mut phases = Vec::with_capacity(grid.len());
        let mut previous = 0.0;
        for &w in &grid {
            let (re, im) = self.loop_gain(w);
            let mut phase = im.atan2(re);
            while phase - previous > PI {
                phase -= 2.0 * PI;
            }
            while phase - previous < -PI {
                phase += 2.0 * PI;
            }
            phases.push(phase);
            previous = phase;
        }
        let magnitude = |w: f64| {
            let (re, im) = self.loop_gain(w);
            re.hypot(im)
        };
        let Some(last) = (0..grid.len() - 1).rev().find(|&k| magnitude(grid[k]) >= 1.0 && magnitude(grid[k + 1]) < 1.0) else {
            bail!("common-mode loop gain stays above unity up to {:.3e} Hz", stop / TWO_PI);
        };
        let unity = bisect(grid[last], grid[last + 1], |w| magnitude(w) >= 1.0);
        let fraction = (unity - grid[last]) / (grid[last + 1] - grid[last]);
        let phase = phases[last] + fraction * (phases[last + 1] - phases[last]);
        let phase_margin_deg = 180.0 + phase.to_degrees();
        let gain_margin_db = (0..grid.len() - 1).find(|&k| phases[k] > -PI && phases[k + 1] <= -PI).map(|k| {
            let fraction = (-PI - phases[k]) / (phases[k + 1] - phases[k]);
            let w180 = grid[k] + fraction * (grid[k + 1] - grid[k]);
            -20.0 * magnitude(w180).log10()
        });
        Ok(Margins { unity_hz: unity / TWO_PI, phase_margin_deg, gain_margin_db })
    }
}

fn multiply(a: (f64, f64), b: (f64, f64)) -> (f64, f64) {
    (a.0 * b.0 - a.1 * b.1, a.0 * b.1 + a.1 * b.0)
}

fn divide(a: (f64, f64), b: (f64, f64)) -> (f64, f64) {
    let norm = b.0 * b.0 + b.1 * b.1;
    ((a.0 * b.0 + a.1 * b.1) / norm, (a.1 * b.0 - a.0 * b.1) / norm)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn close(value: f64, expected: f64, relative: f64) -> bool {
        (value - expected).abs() <= relative * expected.abs()
    }

    macro_rules! assert_close {
        ($value:expr, $expected:expr) => {{
            let (value, expected) = ($value, $expected);
            assert!(close(value, expected, 1e-3), "{} = {value:e}, expected {expected:e}", stringify!($value));
        }};
    }

    fn miller() -> TwoStage {
        TwoStage { gm1: 0.25e-3, r1: 5e6, c1: 0.1e-12, gm2: 1e-3, r2: 0.5e6, c2: 2.4e-12, cc: 0.4e-12, cascode: None }
    }

    fn cascoded(gmc: f64) -> TwoStage {
        TwoStage { cascode: Some(Cascode { gmc, cx: 0.1e-12 }), ..miller() }
    }

    #[test]
    fn slew_rate_is_current_over_cc() {
        // 10 uA / 0.5 pF = 20 V/us
        assert_close!(slew_rate(10e-6, 0.5e-12).unwrap(), 20e6);
        for (current, cc, name) in [(0.0, 1e-12, "current_a"), (1e-6, -1e-12, "cc_f"), (1e-6, f64::NAN, "cc_f")] {
            let error = slew_rate(current, cc).unwrap_err().to_string();
            assert!(error.contains(name), "{error}");
        }
    }

    #[test]
    fn unity_gain_and_dc_gain() {
        // 100 uS / 1 pF = 1e8 rad/s = 15.92 MHz
        let stage = TwoStage { gm1: 100e-6, cc: 1e-12, ..miller() };
        assert_close!(stage.unity_gain_hz(), 15.915e6);

        // 0.25 mS * 5 Mohm * 1 mS * 0.5 Mohm = 1250 * 500 = 625000 (115.9 dB)
        assert_close!(miller().dc_gain(), 625e3);
    }

    #[test]
    fn plain_miller_poles_and_zero() {
        // b1 = 5M * 0.5p + 0.5M * 2.8p + 1m * 5M * 0.5M * 0.4p = 2.5u + 1.4u + 1m = 1.0039 ms
        // p1 = 1 / (2 pi 1.0039 ms) = 158.54 Hz
        let stage = miller();
        assert_close!(stage.denominator()[0], 1.0039e-3);
        assert_close!(stage.dominant_pole_hz(), 158.54);

        // p2 = 1m * 0.4p / (0.1p * 2.4p + 0.4p * 2.5p) = 0.4f / 1.24e-24 = 3.226e8 rad/s = 51.34 MHz
        let NonDominant::Real { p2_hz, p3_hz: None } = stage.non_dominant() else {
            panic!("plain Miller must give one real second pole: {:?}", stage.non_dominant());
        };
        assert_close!(p2_hz, 51.34e6);

        // z = gm2 / cc = 2.5e9 rad/s = 397.9 MHz in the right half plane
        let zeros = stage.zeros_hz();
        assert_eq!(zeros.len(), 1);
        assert_close!(zeros[0], -397.9e6);
    }

    #[test]
    fn cascoded_denominator() {
        // gmc 0.5 mS, cx 0.1 pF, cx c2 + cx cc + cc c2 = 0.24p + 0.04p + 0.96p = 1.24e-24
        // b1 = 0.5u + 1.4u + 0.5p / 0.5m + 1m = 1.001901e-3
        // b2 = 2.5e12 * 0.1p * 2.8p + (0.5M * 1.24e-24 + 0.5u * 0.5p) / 0.5m = 7e-13 + 1.74e-15 = 7.0174e-13
        // b3 = 2.5e12 * 0.1p * 1.24e-24 / 0.5m = 6.2e-22
        let [b1, b2, b3] = cascoded(0.5e-3).denominator();
        assert_close!(b1, 1.001901e-3);
        assert_close!(b2, 7.0174e-13);
        assert_close!(b3, 6.2e-22);
    }

    #[test]
    fn cascoded_pair_above_q_of_0_7() {
        // w0 = sqrt(1.001901e-3 / 6.2e-22) = 1.2712e9 rad/s = 202.3 MHz
        // Q = sqrt(1.001901e-3 * 6.2e-22) / 7.0174e-13 = 7.8815e-13 / 7.0174e-13 = 1.123
        let NonDominant::Pair { w0_hz, q } = cascoded(0.5e-3).non_dominant() else { panic!("expected a pair") };
        assert_close!(w0_hz, 202.3e6);
        assert_close!(q, 1.123);
    }

    #[test]
    fn cascoded_pair_below_q_of_0_7() {
        // gmc 2 mS: b1 = 1.0019e-3, b2 = 7e-13 + 8.7e-19 / 2m = 7.00435e-13, b3 = 3.1e-25 / 2m = 1.55e-22
        // w0 = sqrt(1.0019e-3 / 1.55e-22) = 2.5424e9 rad/s = 404.6 MHz
        // Q = sqrt(1.0019e-3 * 1.55e-22) / 7.00435e-13 = 3.9407e-13 / 7.00435e-13 = 0.5626
        let NonDominant::Pair { w0_hz, q } = cascoded(2e-3).non_dominant() else { panic!("expected a pair") };
        assert_close!(w0_hz, 404.6e6);
        assert_close!(q, 0.5626);
    }

    #[test]
    fn cascoded_real_poles_below_q_of_0_5() {
        // gmc 4 mS: b1 = 1.0019e-3, b2 = 7.002175e-13, b3 = 7.75e-23, so Q = 0.398
        // (b3/b1) s^2 + (b2/b1) s + 1 with b3/b1 = 7.7353e-20 and b2/b1 = 6.98890e-10
        // discriminant 4.8845e-19 - 3.0941e-19 = 1.7903e-19, root 4.2312e-10
        // p2 = (6.9889e-10 - 4.2312e-10) / 1.54706e-19 = 1.7825e9 rad/s = 283.7 MHz
        // p3 = (6.9889e-10 + 4.2312e-10) / 1.54706e-19 = 7.2526e9 rad/s = 1154.3 MHz
        let NonDominant::Real { p2_hz, p3_hz: Some(p3_hz) } = cascoded(4e-3).non_dominant() else {
            panic!("expected two real poles")
        };
        assert_close!(p2_hz, 283.7e6);
        assert_close!(p3_hz, 1154.3e6);
    }

    #[test]
    fn pair_turns_real_at_q_of_one_half() {
        // Q falls as gmc rises and crosses 0.5 between these two (0.5006 and 0.4997)
        let [low, high] = [2.527e-3, 2.536e-3];
        let NonDominant::Pair { q, .. } = cascoded(low).non_dominant() else { panic!("expected a pair") };
        assert!(q > 0.5 && q < 0.501, "{q}");
        let NonDominant::Real { p2_hz, p3_hz: Some(p3_hz) } = cascoded(high).non_dominant() else {
            panic!("expected two real poles")
        };
        assert!(p2_hz < p3_hz && p3_hz < 1.1 * p2_hz, "{p2_hz} {p3_hz}");
    }

    #[test]
    fn real_poles_in_order_close_together_or_far_apart() {
        // poles close together (Q 0.46) and far apart (Q 0.11)
        for gmc in [3e-3, 50e-3] {
            let NonDominant::Real { p2_hz, p3_hz: Some(p3_hz) } = cascoded(gmc).non_dominant() else {
                panic!("expected two real poles at gmc {gmc}")
            };
            assert!(p2_hz < p3_hz, "gmc {gmc}: {p2_hz} {p3_hz}");
        }
    }

    #[test]
    fn cascoded_zeros_one_in_each_half_plane() {
        // roots of 0.4p * 0.1p s^2 + (0.4p / 5M) s - 0.5m * 1m, that is a = 4e-26, b = 8e-20, c = 5e-7
        // root = sqrt(b^2 + 4ac) = 2.82843e-16, s = (-b +- root) / 2a = 3.53453e9 and -3.53653e9 rad/s
        // zeros 562.54 MHz (RHP, reported negative) and 562.86 MHz (LHP)
        let zeros = cascoded(0.5e-3).zeros_hz();
        assert_eq!(zeros.len(), 2);
        assert_close!(zeros[0], -562.54e6);
        assert_close!(zeros[1], 562.86e6);
    }

    #[test]
    fn margins_of_plain_miller() {
        // Cc 1.5 pF: p1 = 42.33 Hz, p2 = 1m * 1.5p / 3.99e-24 = 59.83 MHz, RHP zero 1m / 1.5p = 106.10 MHz
        // |A| = 625000 * (42.33 / f) * sqrt(1 + (f / 106.10M)^2) / sqrt(1 + (f / 59.83M)^2) = 1 at f = 25.07 MHz
        // PM = 180 - 90 - atan(25.07 / 59.83) - atan(25.07 / 106.10) = 90 - 22.73 - 13.29 = 53.98 degrees
        let stage = TwoStage { cc: 1.5e-12, ..miller() };
        let margins = stage.loop_margins(1.0).unwrap();
        assert_close!(margins.unity_hz, 25.07e6);
        assert!((margins.phase_margin_deg - 53.98).abs() < 0.02, "{margins:?}");
        assert!(margins.gain_margin_db.unwrap() > 0.0, "{margins:?}");
    }

    #[test]
    fn beta_at_its_limits() {
        let stage = miller();
        assert!(stage.loop_margins(1.0).is_ok());
        assert!(stage.loop_margins(1e-3).is_ok());
        for beta in [1.0 + 1e-12, 0.0, -0.1, f64::NAN, f64::INFINITY] {
            let error = stage.loop_margins(beta).unwrap_err().to_string();
            assert!(error.contains("beta"), "{beta}: {error}");
        }
    }

    #[test]
    fn loop_that_never_reaches_unity_is_an_error() {
        // A0 = 625000, so beta just above 1 / A0 crosses and beta just below does not
        let stage = miller();
        let margins = stage.loop_margins(1.001 / 625e3).unwrap();
        assert!(margins.unity_hz < stage.dominant_pole_hz(), "{margins:?}");
        let error = stage.loop_margins(0.999 / 625e3).unwrap_err().to_string();
        assert!(error.contains("never reaches unity"), "{error}");
        assert!(stage.loop_margins(f64::MIN_POSITIVE).is_err());
    }

    #[test]
    fn highest_crossing_is_taken() {
        // gmc 10 uS puts a pair with Q of about 7 at 29 MHz, above the 10 MHz first crossover of
        // gm1 = 25 uS, so the peak lifts the loop gain above unity again
        let stage = TwoStage { gm1: 25e-6, ..cascoded(10e-6) };
        let NonDominant::Pair { q, .. } = stage.non_dominant() else { panic!("expected a pair") };
        assert!(q > 5.0, "{q}");
        let margins = stage.loop_margins(1.0).unwrap();
        let w_unity = TWO_PI * margins.unity_hz;
        let above: Vec<f64> = (1..400).map(|k| w_unity * 10f64.powf(k as f64 / 100.0)).collect();
        assert!(above.iter().all(|&w| stage.response(w).0 < 1.0));
        let crossings = (1..2000)
            .map(|k| stage.response(TWO_PI * 10f64.powf(k as f64 / 200.0)).0 >= 1.0)
            .collect::<Vec<_>>()
            .windows(2)
            .filter(|pair| pair[0] != pair[1])
            .count();
        assert!(crossings >= 3, "{crossings} crossings");
    }

    #[test]
    fn refuses_a_bad_field_by_name() {
        let cases: [(&str, TwoStage); 5] = [
            ("gm1", TwoStage { gm1: 0.0, ..miller() }),
            ("r2", TwoStage { r2: f64::INFINITY, ..miller() }),
            ("c1", TwoStage { c1: f64::NAN, ..miller() }),
            ("cascode.gmc", TwoStage { cascode: Some(Cascode { gmc: -1e-3, cx: 0.1e-12 }), ..miller() }),
            ("cascode.cx", TwoStage { cascode: Some(Cascode { gmc: 1e-3, cx: 0.0 }), ..miller() }),
        ];
        for (name, stage) in cases {
            let error = stage.check().unwrap_err().to_string();
            assert!(error.starts_with(name), "{name}: {error}");
            assert!(stage.loop_margins(1.0).is_err());
        }
        assert!(miller().check().is_ok());
        assert!(cascoded(0.5e-3).check().is_ok());
    }

    fn common(paths: Vec<Path>) -> CommonMode {
        CommonMode { stage: cascoded(0.5e-3), gm_error: 100e-6, paths, r_sense: 1e6, c_sense: 0.2e-12, c_average: 0.0 }
    }

    #[test]
    fn common_mode_loop_without_poles_is_the_two_stage_loop() {
        // one path of gain 4 and no averaging loss: gm1 = 4 * 100 uS / 2 = 200 uS at a feedback factor of one
        let loop_margins = common(vec![Path { gain: 4.0, poles_hz: vec![] }]).margins().unwrap();
        let stage = TwoStage { gm1: 200e-6, ..cascoded(0.5e-3) };
        let plain = stage.loop_margins(1.0).unwrap();
        assert!((loop_margins.phase_margin_deg - plain.phase_margin_deg).abs() < 0.05, "{loop_margins:?} {plain:?}");
        assert_close!(loop_margins.unity_hz, plain.unity_hz);

        // two paths of gain 1 and 3 add up to the same loop
        let split = common(vec![Path { gain: 1.0, poles_hz: vec![] }, Path { gain: 3.0, poles_hz: vec![] }]).margins().unwrap();
        assert!((split.phase_margin_deg - loop_margins.phase_margin_deg).abs() < 1e-6);
    }

    #[test]
    fn a_path_pole_at_the_crossover_takes_its_share_of_phase() {
        let bare = common(vec![Path { gain: 4.0, poles_hz: vec![] }]).margins().unwrap();
        // a pole far above the crossover on the whole gain costs about crossover / pole in radians
        let far = 20.0 * bare.unity_hz;
        let one = common(vec![Path { gain: 4.0, poles_hz: vec![far] }]).margins().unwrap();
        let cost = bare.phase_margin_deg - one.phase_margin_deg;
        assert!((cost - (1.0f64 / 20.0).atan().to_degrees()).abs() < 0.3, "{cost}");
        // on a quarter of the gain it costs about a quarter as much, whichever path comes first
        for paths in [
            vec![Path { gain: 1.0, poles_hz: vec![far] }, Path { gain: 3.0, poles_hz: vec![] }],
            vec![Path { gain: 3.0, poles_hz: vec![] }, Path { gain: 1.0, poles_hz: vec![far] }],
        ] {
            let quarter = bare.phase_margin_deg - common(paths).margins().unwrap().phase_margin_deg;
            assert!((quarter - cost / 4.0).abs() < 0.2, "{quarter} against {cost}");
        }
    }

    #[test]
    fn the_averaged_node_capacitance_costs_phase_below_the_crossover() {
        let bare = common(vec![Path { gain: 4.0, poles_hz: vec![] }]).margins().unwrap();
        // equal to both sense capacitors: the gain halves above the zero, which lowers the crossover
        let loaded = CommonMode { c_average: 0.4e-12, ..common(vec![Path { gain: 4.0, poles_hz: vec![] }]) }.margins().unwrap();
        assert!(loaded.unity_hz < 0.75 * bare.unity_hz, "{loaded:?} {bare:?}");
    }

    #[test]
    fn a_common_mode_loop_without_paths_or_with_a_bad_value_is_refused() {
        assert!(common(vec![]).margins().unwrap_err().to_string().contains("no path"));
        let bad = [
            ("path gain", common(vec![Path { gain: -1.0, poles_hz: vec![] }])),
            ("path pole", common(vec![Path { gain: 1.0, poles_hz: vec![0.0] }])),
            ("gm_error", CommonMode { gm_error: f64::NAN, ..common(vec![Path { gain: 1.0, poles_hz: vec![] }]) }),
            ("c_average", CommonMode { c_average: -1e-15, ..common(vec![Path { gain: 1.0, poles_hz: vec![] }]) }),
        ];
        for (name, model) in bad {
            let error = model.margins().unwrap_err().to_string();
            assert!(error.starts_with(name), "{name}: {error}");
        }
        // a loop gain just below one has no crossover; just above it has
        let tiny = |gm_error: f64| CommonMode { gm_error, ..common(vec![Path { gain: 1.0, poles_hz: vec![] }]) };
        let dc = tiny(1.0).loop_gain(0.0).0;
        assert!(tiny(0.999 / dc).margins().is_err());
        assert!(tiny(1.001 / dc).margins().is_ok());
    }
}
