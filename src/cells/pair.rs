//! Common-centroid differential pair: ABBA units of two fingers around a shared source, a dummy
//! finger at each row end and a tie ring around the whole. Two rows are cross-coupled (ABBA over BAAB).

use anyhow::{bail, Result};

use crate::kit::Kit;
use crate::views::{microns, CellViews, Device, Layout, Netlist, Nm, Rect};

use super::guard_ring::GuardRing;
use super::mos::{device_layers, finger_width, ring_clearance, route_row, FingerRow, GateContact, RowRules};
use super::polarity::Polarity;

#[derive(Debug, Clone)]
pub struct Pair {
    pub name: String,
    pub polarity: Polarity,
    /// Width of each device over all its fingers.
    pub w: Nm,
    pub l: Nm,
    /// Fingers of each device; a multiple of four in every row, so both devices share one centroid.
    pub fingers: u32,
    /// One row, or two cross-coupled rows.
    pub rows: u32,
}

pub const PORTS: [&str; 5] = ["ga", "gb", "da", "db", "s"];
const GA: usize = 0;
const GB: usize = 1;
const DA: usize = 2;
const DB: usize = 3;
const S: usize = 4;

impl Pair {
    fn finger_width(&self, kit: &Kit) -> Result<Nm> {
        if !(1..=2).contains(&self.rows) {
            bail!("{}: a pair is drawn in one or two rows, not {}", self.name, self.rows);
        }
        if self.fingers % (4 * self.rows) != 0 {
            bail!(
                "{}: {} fingers per device do not form ABBA units in {} rows; use a multiple of {}",
                self.name,
                self.fingers,
                self.rows,
                4 * self.rows
            );
        }
        finger_width(kit, &self.name, self.polarity, self.w, self.l, self.fingers)
    }

    /// The order of two-finger units along a row: A B B A repeated, and B A A B in the second row.
    pub fn units(&self, row: u32) -> Vec<char> {
        let (first, second) = if row % 2 == 0 { ('A', 'B') } else { ('B', 'A') };
        (0..self.fingers / self.rows).map(|unit| if unit % 4 == 0 || unit % 4 == 3 { first } else { second }).collect()
    }

    /// Gates and diffusions of one row, with nets indexed as in PORTS. The second row is flipped,
    /// so its A gates are contacted from below, facing the first row's; dummies are always contacted
    /// from above, so no two gate heads meet between the rows.
    pub fn row(&self, finger: Nm, row: u32) -> FingerRow {
        let (upper, lower) = if row % 2 == 0 { (GateContact::Above, GateContact::Below) } else { (GateContact::Below, GateContact::Above) };
        let mut gates = vec![(S, GateContact::Above)];
        let mut diffusions = vec![S, S];
        for unit in self.units(row) {
            let (gate, drain, side) = if unit == 'A' { (GA, DA, upper) } else { (GB, DB, lower) };
            gates.push((gate, side));
            diffusions.push(drain);
            gates.push((gate, side));
            diffusions.push(S);
        }
        gates.push((S, GateContact::Above));
        diffusions.push(S);
        FingerRow { finger_width: finger, length: self.l, gates, diffusions }
    }

    /// Vertical offset of the second row: its gate heads and the shared A strap must clear the first row's.
    pub fn row_pitch(&self, kit: &Kit, finger: Nm) -> Result<Nm> {
        let r = RowRules::from_kit(kit)?;
        let head = r.gate_contact_gap() + r.contact + r.poly_enclosure;
        let poly = head + r.endcap + kit.nm("Gat_b1")?;
        let metal = 2 * (r.gate_contact_gap() + r.contact) + r.metal1_space;
        Ok(kit.snap_up(finger + poly.max(metal)))
    }

    /// Channel of every gate finger as (net, rectangle), both rows placed.
    pub fn channels(&self, kit: &Kit) -> Result<Vec<(usize, Rect)>> {
        let finger = self.finger_width(kit)?;
        let r = RowRules::from_kit(kit)?;
        let mut found = Vec::new();
        for row in 0..self.rows {
            let offset = row as Nm * self.row_pitch(kit, finger)?;
            let fingers = self.row(finger, row);
            let drawn = fingers.draw(&r, &mut Layout::default())?;
            for ((net, _), poly) in fingers.gates.iter().zip(&drawn.gates) {
                let channel = Rect::new(poly.x0, drawn.activ.y0, poly.x1, drawn.activ.y1);
                found.push((*net, channel.shift(0, offset)));
            }
        }
        Ok(found)
    }
}

impl CellViews for Pair {
    fn cell_name(&self) -> String {
        self.name.clone()
    }

    fn netlist(&self, kit: &Kit) -> Result<Netlist> {
        let finger = self.finger_width(kit)?;
        let body = self.polarity.body();
        let model = self.polarity.model();
        let device = |name: String, d: &str, g: &str, s: &str, w: Nm, fingers: u32| Device {
            name,
            nets: vec![d.to_string(), g.to_string(), s.to_string(), body.to_string()],
            model: model.to_string(),
            params: vec![
                ("w".to_string(), microns(w)),
                ("l".to_string(), microns(self.l)),
                ("ng".to_string(), fingers.to_string()),
                ("m".to_string(), "1".to_string()),
            ],
        };
        let mut devices =
            vec![device("XMA".into(), "da", "ga", "s", self.w, self.fingers), device("XMB".into(), "db", "gb", "s", self.w, self.fingers)];
        for row in 0..self.rows {
            devices.push(device(format!("XMDL{row}"), "s", "s", "s", finger, 1));
            devices.push(device(format!("XMDR{row}"), "s", "s", "s", finger, 1));
        }
        Ok(Netlist { name: self.name.clone(), ports: PORTS.iter().map(|p| p.to_string()).chain([body.to_string()]).collect(), devices })
    }

    fn layout(&self, kit: &Kit) -> Result<Layout> {
        let finger = self.finger_width(kit)?;
        let mut layout = Layout::default();
        let mut routed = Vec::new();
        for row in 0..self.rows {
            let mut part = Layout::default();
            let result = route_row(kit, &self.row(finger, row), &PORTS, &mut part)?;
            let offset = row as Nm * self.row_pitch(kit, finger)?;
            layout.place(&part, 0, offset);
            for pin in &part.pins {
                layout.pin(&pin.name, pin.metal, pin.rect.shift(0, offset));
            }
            routed.push((result, offset));
        }
        let mut activ = routed[0].0.drawn.activ;
        let mut extent = layout.bbox().unwrap_or(activ);
        if self.rows == 2 {
            activ = activ.union(&routed[1].0.drawn.activ.shift(0, routed[1].1));
            extent = join_rows(kit, &routed, &mut layout)?;
        }
        let region = device_layers(kit, self.polarity, activ, &mut layout)?;
        let ring = GuardRing {
            polarity: self.polarity,
            inner: region.union(&activ.grow(ring_clearance(kit)?)).union(&extent.grow(kit.nm("M1_b")? + kit.nm("Cnt_c")?)),
            net: self.polarity.body().to_string(),
        };
        ring.draw(kit, &mut layout)?;
        Ok(layout)
    }
}

/// Joins two placed rows: one Metal1 strap for the A gates between them, and Metal3 lines at the row
/// ends for the source and drain buses and the two outer B gate straps. Returns the routed extent.
fn join_rows(kit: &Kit, routed: &[(super::mos::RoutedRow, Nm)], layout: &mut Layout) -> Result<Rect> {
    let via = kit.nm("Vn_a")?;
    let via1 = kit.nm("V1_a")?;
    let endcap = kit.nm("Vn_c1")?;
    let width = kit.nm("Mn_a")?;
    let pitch = kit.snap_up(via + 2 * endcap + kit.nm("Mn_b")? + kit.nm("Mn_e")?);
    let strap = |row: usize, net: usize| -> Result<Rect> {
        let (routed, offset) = &routed[row];
        routed
            .straps
            .iter()
            .find(|(n, _, _)| *n == net)
            .map(|(_, _, r)| r.shift(0, *offset))
            .ok_or_else(|| anyhow::anyhow!("row {row} has no strap for gate net {net}"))
    };
    let bus = |row: usize, net: usize| -> Result<Rect> {
        let (routed, offset) = &routed[row];
        routed
            .buses
            .iter()
            .find(|(n, _)| *n == net)
            .map(|(_, r)| r.shift(0, *offset))
            .ok_or_else(|| anyhow::anyhow!("row {row} has no bus for net {net}"))
    };

    // shared A gate strap between the rows
    let lower = strap(0, GA)?;
    let upper = strap(1, GA)?;
    let bridge = Rect::new(upper.x0.max(lower.x0), lower.y0, upper.x1.min(lower.x1), upper.y1);
    layout.add("Metal1.drawing", bridge);

    // Metal3 lines beyond the row ends
    let activ = routed[0].0.drawn.activ;
    let start = kit.snap_up(pitch);
    let lines = [(S, activ.x0 - start), (DA, activ.x0 - start - pitch), (DB, activ.x1 + start), (GB, activ.x1 + start + pitch)];
    let mut extent = layout.bbox().unwrap_or(activ);
    for (net, x) in lines {
        let ends: Vec<Rect> = if net == GB { vec![strap(0, GB)?, strap(1, GB)?] } else { vec![bus(0, net)?, bus(1, net)?] };
        let mut ys = Vec::new();
        for (row, end) in ends.iter().enumerate() {
            let (_, cy) = end.centre();
            let mut cy = cy - cy.rem_euclid(kit.grid());
            if net == GB {
                // The strap is Metal1 and a dummy tie may sit beyond its end, so it climbs to Metal2
                // inside its span; the landing grows only away from the diffusion to keep the column space.
                let enclosure = kit.nm("V1_c")?;
                let cap = kit.nm("V1_c1")?;
                let landing = kit.snap_up(via1 + 2 * cap);
                let xv = end.x1 - landing / 2;
                let (y0, y1) = if row == 0 {
                    (end.y1 - enclosure - via1 - cap, end.y1)
                } else {
                    (end.y0, end.y0 + enclosure + via1 + cap)
                };
                cy = if row == 0 { end.y1 - enclosure - via1 / 2 } else { end.y0 + enclosure + via1 / 2 };
                cy -= cy.rem_euclid(kit.grid());
                layout.add("Metal1.drawing", Rect::new(xv - landing / 2, y0, xv + landing / 2, y1));
                layout.add("Via1.drawing", Rect::centred(xv, cy, via1, via1));
                layout.add("Metal2.drawing", Rect::new(xv - via1 / 2 - endcap, cy - width / 2, x + via / 2 + endcap, cy - width / 2 + width));
            } else {
                layout.add("Metal2.drawing", Rect::new(end.x0.min(x - via / 2 - endcap), end.y0, end.x1.max(x + via / 2 + endcap), end.y1));
            }
            layout.add("Via2.drawing", Rect::centred(x, cy, via, via));
            ys.push(cy);
        }
        let line = Rect::new(x - width / 2, ys[0] - via / 2 - endcap, x - width / 2 + width, ys[1] + via / 2 + endcap);
        layout.add("Metal3.drawing", line);
        extent = extent.union(&line.grow(endcap));
    }
    Ok(extent)
}
