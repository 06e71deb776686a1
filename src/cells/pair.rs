//! Common-centroid differential pair: ABBA units of two fingers around a shared source, a dummy
//! finger at each end and a tie ring around the whole.

use anyhow::{bail, Result};

use crate::kit::Kit;
use crate::views::{microns, CellViews, Device, Layout, Netlist, Nm};

use super::guard_ring::GuardRing;
use super::mos::{device_layers, ring_clearance, route_row, FingerRow, GateContact, Polarity};

#[derive(Debug, Clone)]
pub struct Pair {
    pub name: String,
    pub polarity: Polarity,
    /// Width of each device over all its fingers.
    pub w: Nm,
    pub l: Nm,
    /// Fingers of each device; a multiple of four, so both devices share one centroid.
    pub fingers: u32,
}

pub const PORTS: [&str; 5] = ["ga", "gb", "da", "db", "s"];

impl Pair {
    pub fn body(&self) -> &'static str {
        match self.polarity {
            Polarity::N => "vss",
            Polarity::P => "vdd",
        }
    }

    fn finger_width(&self, kit: &Kit) -> Result<Nm> {
        if self.fingers == 0 || self.fingers % 4 != 0 {
            bail!("{}: {} fingers per device do not form ABBA units; use a multiple of 4", self.name, self.fingers);
        }
        if self.l < self.polarity.min_length(kit)? {
            bail!("{}: L = {} nm is below the kit's minimum for {}", self.name, self.l, self.polarity.model());
        }
        let finger = self.w / self.fingers as Nm;
        if finger * self.fingers as Nm != self.w || finger % kit.grid() != 0 {
            bail!("{}: W = {} nm does not split into {} fingers on the grid", self.name, self.w, self.fingers);
        }
        Ok(finger)
    }

    /// The order of two-finger units along the row: A B B A, repeated.
    pub fn units(&self) -> Vec<char> {
        (0..self.fingers).map(|unit| if (unit % 4 == 0) || (unit % 4 == 3) { 'A' } else { 'B' }).collect()
    }

    /// Gates and diffusions of the row, with nets indexed as in PORTS.
    pub fn row(&self, finger: Nm) -> FingerRow {
        let (ga, gb, da, db, s) = (0, 1, 2, 3, 4);
        let mut gates = vec![(s, GateContact::Above)];
        let mut diffusions = vec![s, s];
        for unit in self.units() {
            let (gate, drain, side) = if unit == 'A' { (ga, da, GateContact::Above) } else { (gb, db, GateContact::Below) };
            gates.push((gate, side));
            diffusions.push(drain);
            gates.push((gate, side));
            diffusions.push(s);
        }
        gates.push((s, GateContact::Above));
        diffusions.push(s);
        FingerRow { finger_width: finger, length: self.l, gates, diffusions }
    }
}

impl CellViews for Pair {
    fn cell_name(&self) -> String {
        self.name.clone()
    }

    fn netlist(&self, kit: &Kit) -> Result<Netlist> {
        let finger = self.finger_width(kit)?;
        let body = self.body();
        let model = self.polarity.model();
        let size = |w: Nm, fingers: u32| {
            vec![
                ("w".to_string(), microns(w)),
                ("l".to_string(), microns(self.l)),
                ("ng".to_string(), fingers.to_string()),
                ("m".to_string(), "1".to_string()),
            ]
        };
        let device = |name: &str, d: &str, g: &str, s: &str, w: Nm, fingers: u32| Device {
            name: name.to_string(),
            nets: vec![d.to_string(), g.to_string(), s.to_string(), body.to_string()],
            model: model.to_string(),
            params: size(w, fingers),
        };
        Ok(Netlist {
            name: self.name.clone(),
            ports: PORTS.iter().map(|p| p.to_string()).chain([body.to_string()]).collect(),
            devices: vec![
                device("XMA", "da", "ga", "s", self.w, self.fingers),
                device("XMB", "db", "gb", "s", self.w, self.fingers),
                device("XMDL", "s", "s", "s", finger, 1),
                device("XMDR", "s", "s", "s", finger, 1),
            ],
        })
    }

    fn layout(&self, kit: &Kit) -> Result<Layout> {
        let finger = self.finger_width(kit)?;
        let row = self.row(finger);
        let mut layout = Layout::default();
        let drawn = route_row(kit, &row, &PORTS, &mut layout)?;
        let region = device_layers(kit, self.polarity, drawn.activ, &mut layout)?;
        let ring = GuardRing {
            polarity: self.polarity,
            inner: region.union(&drawn.activ.grow(ring_clearance(kit)?)),
            net: self.body().to_string(),
        };
        ring.draw(kit, &mut layout)?;
        Ok(layout)
    }
}
