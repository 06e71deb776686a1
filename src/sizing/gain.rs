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
    /// Least integer DC gain, exact for the decimal value of the feedback factor.
    pub least_gain: u128,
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
///
/// `gain` and `gain_db` are floating point. `least_gain` is the least integer A, computed in 128-bit integers
/// from beta as written in decimal: the shortest decimal that reads back as the given float, so 0.2 is taken
/// as exactly 1/5 and 0.3 as 3/10. With beta = p/q in lowest terms, (2^bits - 1) q must fit in a u128, or
/// the request is refused. That allows up to 128 bits at beta 1, 125 bits at beta 0.2 and 124 bits at
/// beta 0.3, and refuses any beta with more than 38 decimal places, such as 1e-40.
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

    let Some(least_gain) = exact_least_gain(feedback_factor, bits) else {
        bail!(
            "gain requirement for {bits} bits at feedback factor {feedback_factor} is beyond what is computed \
             exactly (128-bit integers)"
        );
    };

    // Finite whenever the exact figure fits, as u128::MAX is far below f64::MAX.
    let gain = (2f64.powf(f64::from(bits)) - 1.0) / feedback_factor;

    Ok(GainRequirement { closed_loop_gain, feedback_factor, bits, gain, gain_db: 20.0 * gain.log10(), least_gain })
}

/// ceil((2^bits - 1) / beta) with beta read from its decimal form, or None past u128.
fn exact_least_gain(feedback_factor: f64, bits: u32) -> Option<u128> {
    // beta = numerator / denominator
    let decimal = feedback_factor.to_string();
    let (whole, fraction) = decimal.split_once('.').unwrap_or((&decimal, ""));
    let digits = format!("{whole}{fraction}");
    let mut numerator: u128 = digits.trim_start_matches('0').parse().ok()?;
    let mut denominator = 10u128.checked_pow(u32::try_from(fraction.len()).ok()?)?;

    // lowest terms
    let (mut a, mut b) = (numerator, denominator);
    while b != 0 {
        (a, b) = (b, a % b);
    }
    numerator /= a;
    denominator /= a;

    // ceil((2^bits - 1) denominator / numerator)
    let full_scale = u128::MAX >> 128u32.checked_sub(bits)?;
    Some(full_scale.checked_mul(denominator)?.div_ceil(numerator))
}

impl fmt::Display for GainRequirement {
    /// The line that `praxsize gain-req` prints.
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        let plural = if self.bits == 1 { "" } else { "s" };
        write!(
            f,
            "gain requirement: {:.1} dB (A >= {}, closed-loop gain {}, feedback factor {}, {} bit{plural})",
            self.gain_db, self.least_gain, self.closed_loop_gain, self.feedback_factor, self.bits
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
        assert_eq!(tiny.least_gain, 1_023_000_000_000_000);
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
    fn exact_range_ends_where_u128_does() {
        assert_eq!(gain_requirement(1.0, 1.0, 128).unwrap().least_gain, u128::MAX);
        assert_eq!(gain_requirement(4.0, 0.2, 125).unwrap().least_gain, (u128::MAX >> 3) * 5);
        assert_eq!(gain_requirement(2.0, 0.3, 124).unwrap().least_gain, (u128::MAX >> 4) / 3 * 10);

        for (closed_loop_gain, feedback_factor, bits) in [(1.0, 1.0, 129), (4.0, 0.2, 126), (2.0, 0.3, 125)] {
            let error = refusal(closed_loop_gain, feedback_factor, bits);
            assert!(error.contains(&format!("{bits} bits at feedback factor {feedback_factor}")), "{error}");
            assert!(error.contains("beyond what is computed exactly"), "{error}");
        }
        assert!(refusal(1.0, 1.0, u32::MAX).contains("beyond what is computed exactly"));
    }

    #[test]
    fn beta_with_too_many_decimal_places_is_refused() {
        assert_eq!(gain_requirement(4.0, 1e-38, 1).unwrap().least_gain, 10u128.pow(38));
        assert!(refusal(4.0, 1e-39, 1).contains("feedback factor 0.000000000000000000000000000000000000001"));
        assert!(refusal(4.0, f64::MIN_POSITIVE, 1).contains("beyond what is computed exactly"));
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

    #[test]
    fn forty_bits_prints_the_exact_figure() {
        let line = gain_requirement(4.0, 0.2, 40).unwrap().to_string();
        assert!(line.contains("A >= 5497558138875,"), "{line}");
    }

    #[test]
    fn quotient_a_hair_above_an_integer_rounds_up() {
        assert_eq!(2999999999999999u128 * 3410 + 3410, 1023 * 10u128.pow(16));
        let line = gain_requirement(2.0, 0.2999999999999999, 10).unwrap().to_string();
        assert!(line.contains("A >= 3411,"), "{line}");
    }
}
