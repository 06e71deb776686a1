//! Sizing: the gain requirement, the textbook hand model and the amplifiers sized from the tables.

pub mod biquad;
pub mod classab;
pub mod gain;
pub mod hand;
pub mod miller;

use anyhow::{ensure, Result};

use crate::gmid::table::WIDTH_UM;

/// Narrowest finger a sized device is drawn in. The tables are swept in 10 um fingers, and the kit's
/// models stay within 4% of their current per um down to 5 um; a 1 um finger of the nmos carries up
/// to 1.48 times as much.
pub const MIN_FINGER_UM: f64 = 5.0;

/// Fingers of a sized device, each as wide as the swept one or narrower, never below 5 um.
pub fn fingers(name: &str, w_um: f64) -> Result<u32> {
    ensure!(w_um.is_finite() && w_um > 0.0, "{name}: w_um comes out {w_um} um");
    let count = (w_um / WIDTH_UM).ceil().max(1.0);
    let finger = w_um / count;
    ensure!(
        finger >= MIN_FINGER_UM - 1e-9,
        "{name}: w_um = {w_um} um would be drawn in a finger narrower than {MIN_FINGER_UM} um, where the \
         tables no longer hold (the kit gives narrow fingers up to 1.48 times the current per um); \
         raise its current or its length"
    );
    ensure!(count <= f64::from(u32::MAX), "{name}: w_um = {w_um} um needs more fingers than can be counted");
    Ok(count as u32)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn fingers_between_five_and_ten_microns() {
        assert_eq!(fingers("q1", 5.0).unwrap(), 1);
        assert_eq!(fingers("q1", 10.0).unwrap(), 1);
        assert_eq!(fingers("q1", 10.01).unwrap(), 2);
        assert_eq!(fingers("q1", 122.24).unwrap(), 13);
        let error = fingers("q3", 4.99).unwrap_err().to_string();
        assert!(error.contains("q3: w_um = 4.99 um") && error.contains("narrower than 5 um"), "{error}");
        assert!(fingers("q3", 0.0).is_err());
        assert!(fingers("q3", f64::NAN).is_err());
    }
}
