//! Op-amp DC gain needed for the static gain error of a closed-loop stage.

use std::fmt;

use anyhow::{bail, Result};

/// Least op-amp DC gain for one stage, with the figures it was asked for.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct GainRequirement {
    pub closed_loop_gain: f64,
    pub feedback_factor: f64,
    pub bits: u32,
    /// Least DC gain in V/V.
    pub gain: f64,
    pub gain_db: f64,
}

/// Least op-amp DC gain A that keeps the static gain error of a stage with closed-loop gain G and feedback
/// factor beta within one part in 2^bits.
///
/// A finite A scales the stage gain by A beta / (1 + A beta), so the relative error is 1 / (1 + A beta) and we
/// require A >= (2^bits - 1) / beta. We keep this exact form rather than the usual 1 / (A beta) <= 2^-bits,
/// which asks for 2^bits / beta, because the exact form is what a switched-capacitor bench measures. At the
/// returned gain the error is exactly 2^-bits. For the MDAC1 of "A 12 bit 50 MS/s CMOS Nyquist A/D Converter
/// With a Fully Differential Class-AB Switched Op-Amp", section IV-C (G = 4, beta = 1/5, 10 bits), this gives
/// 5115 (74.18 dB) against 5120 (74.19 dB), and both print as the paper's 74.2 dB.
pub fn gain_requirement(closed_loop_gain: f64, feedback_factor: f64, bits: u32) -> Result<GainRequirement> {
    if feedback_factor.is_nan() || feedback_factor <= 0.0 || feedback_factor > 1.0 {
        bail!("feedback factor must be in (0, 1], got {feedback_factor}");
    }
    if closed_loop_gain.is_nan() || closed_loop_gain < 1.0 {
        bail!("closed-loop gain must be at least 1, got {closed_loop_gain}");
    }
    if bits < 1 {
        bail!("bits must be at least 1, got {bits}");
    }

    // A few ulp of slack, so that G = 1/beta computed in floating point (3 and 1/3) is still accepted.
    if closed_loop_gain * feedback_factor > 1.0 + 4.0 * f64::EPSILON {
        bail!(
            "closed-loop gain {closed_loop_gain} is above 1/beta = {}: a feedback network of factor \
             {feedback_factor} cannot give it",
            1.0 / feedback_factor
        );
    }

    let gain = (2f64.powf(f64::from(bits)) - 1.0) / feedback_factor;
    if !gain.is_finite() {
        bail!("gain requirement for {bits} bits at feedback factor {feedback_factor} overflows a 64-bit float");
    }

    Ok(GainRequirement { closed_loop_gain, feedback_factor, bits, gain, gain_db: 20.0 * gain.log10() })
}

impl fmt::Display for GainRequirement {
    /// The line that `praxsize gain-req` prints.
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        // Round A up so the printed figure is always enough. The 1e-12 keeps float noise in
        // (2^bits - 1)/beta, such as 5115.000000000001, from adding one.
        let least = (self.gain * (1.0 - 1e-12)).ceil();
        let plural = if self.bits == 1 { "" } else { "s" };
        write!(
            f,
            "gain requirement: {:.1} dB (A >= {least:.0}, closed-loop gain {}, feedback factor {}, {} bit{plural})",
            self.gain_db, self.closed_loop_gain, self.feedback_factor, self.bits
        )
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn refusal(closed_loop_gain: f64, feedback_factor: f64, bits: u32) -> String {
        gain_requirement(closed_loop_gain, feedback_factor, bits).unwrap_err().to_string()
    }

    #[test]
    fn paper_mdac1_needs_74_2_db() {
        let required = gain_requirement(4.0, 0.2, 10).unwrap();
        assert!((required.gain - 5115.0).abs() < 1e-9, "{}", required.gain);
        assert!((required.gain_db - 20.0 * 5115f64.log10()).abs() < 1e-9, "{}", required.gain_db);
        assert_eq!(format!("{:.1}", required.gain_db), "74.2");
    }

    #[test]
    fn error_at_the_required_gain_is_one_part_in_2_to_the_bits() {
        for (closed_loop_gain, feedback_factor, bits) in [(4.0, 0.2, 10), (2.0, 0.5, 12), (1.0, 1.0, 6)] {
            let required = gain_requirement(closed_loop_gain, feedback_factor, bits).unwrap();
            let error = 1.0 / (1.0 + required.gain * feedback_factor);
            assert!((error * 2f64.powi(bits as i32) - 1.0).abs() < 1e-12, "{error}");
        }
    }

    #[test]
    fn feedback_factor_limits() {
        assert_eq!(gain_requirement(1.0, 1.0, 10).unwrap().gain, 1023.0);
        assert!(refusal(1.0, 1.0000001, 10).contains("feedback factor"));

        let tiny = gain_requirement(4.0, 1e-12, 10).unwrap();
        assert!((tiny.gain / 1.023e15 - 1.0).abs() < 1e-12, "{}", tiny.gain);
        assert!(refusal(4.0, 0.0, 10).contains("feedback factor"));

        assert!(refusal(4.0, -0.2, 10).contains("feedback factor"));
        assert!(refusal(4.0, f64::NAN, 10).contains("feedback factor"));
    }

    #[test]
    fn closed_loop_gain_limits() {
        assert!(gain_requirement(1.0, 0.2, 10).is_ok());
        assert!(refusal(0.9999, 0.2, 10).contains("closed-loop gain"));
        assert!(refusal(f64::NAN, 0.2, 10).contains("closed-loop gain"));
    }

    #[test]
    fn bits_limits() {
        assert_eq!(gain_requirement(1.0, 1.0, 1).unwrap().gain, 1.0);
        assert!(refusal(1.0, 1.0, 0).contains("bits"));
    }

    #[test]
    fn gain_above_one_over_beta_is_refused() {
        assert!(gain_requirement(5.0, 0.2, 10).is_ok());
        assert!(gain_requirement(3.0, 1.0 / 3.0, 10).is_ok());
        let error = refusal(5.0001, 0.2, 10);
        assert!(error.contains("closed-loop gain 5.0001") && error.contains("feedback network"), "{error}");
        assert!(refusal(f64::INFINITY, 0.2, 10).contains("feedback network"));
    }

    #[test]
    fn overflow_is_refused() {
        assert!(gain_requirement(1.0, 1.0, 1023).unwrap().gain.is_finite());
        assert!(refusal(1.0, 1.0, 1024).contains("overflows"));
    }

    #[test]
    fn printed_line() {
        let line = gain_requirement(4.0, 0.2, 10).unwrap().to_string();
        assert_eq!(line, "gain requirement: 74.2 dB (A >= 5115, closed-loop gain 4, feedback factor 0.2, 10 bits)");

        let line = gain_requirement(1.0, 1.0, 1).unwrap().to_string();
        assert_eq!(line, "gain requirement: 0.0 dB (A >= 1, closed-loop gain 1, feedback factor 1, 1 bit)");

        // 1023 / 0.3 is 3410 in exact arithmetic
        let line = gain_requirement(2.0, 0.3, 10).unwrap().to_string();
        assert!(line.contains("A >= 3410,"), "{line}");
    }
}
