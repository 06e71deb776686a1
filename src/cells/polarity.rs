//! The two thick-oxide device types, shared by every cell that draws devices or ties.

use anyhow::Result;

use crate::kit::Kit;
use crate::views::Nm;

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub enum Polarity {
    N,
    P,
}

impl Polarity {
    pub fn model(self) -> &'static str {
        match self {
            Polarity::N => "sg13_hv_nmos",
            Polarity::P => "sg13_hv_pmos",
        }
    }

    /// The supply the body ties to through the guard ring.
    pub fn body(self) -> &'static str {
        match self {
            Polarity::N => "vss",
            Polarity::P => "vdd",
        }
    }

    /// The shortest gate the kit allows for this thick-oxide device.
    pub fn min_length(self, kit: &Kit) -> Result<Nm> {
        kit.nm(match self {
            Polarity::N => "Gat_a3",
            Polarity::P => "Gat_a4",
        })
    }
}
