//! The two thick-oxide device types, shared by every cell that draws devices or ties.

use anyhow::Result;
use serde::Deserialize;

use crate::kit::Kit;
use crate::views::{Nm, Port};

/// Read from a design file as "n" or "p".
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, Deserialize)]
#[serde(rename_all = "lowercase")]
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

    /// The body supply as a port: ground for n, power for p.
    pub fn body_port(self) -> Port {
        match self {
            Polarity::N => Port::ground(self.body()),
            Polarity::P => Port::power(self.body()),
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
