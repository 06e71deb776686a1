//! Common-centroid differential pair: ABBA units of two fingers around a shared source, a dummy
//! finger at each row end with its gate on the body net, and a tie ring around the whole. Two rows are
//! cross-coupled, BAAB over ABBA.
//! Both halves reach their pins the same way: each gate and each drain climbs to a Metal3 riser on its
//! own side, and the risers of one half are the mirror image of the other's.

use anyhow::{bail, Result};

use crate::geom::Transform;
use crate::kit::layers::Layer;
use crate::kit::Kit;
use crate::views::{CellViews, Device, Layout, Nm, Port, Rect};

use super::guard_ring::GuardRing;
use super::mos::{
    device_layers, device_line, draw_risers, finish_risers, finger_width, nets, ring_clearance, riser_tracks, route_row_with_rail, Edge, FingerRow, GateContact,
    Riser, RowRules, tie_dummies,
};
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

const GA: &str = "ga";
const GB: &str = "gb";
const DA: &str = "da";
const DB: &str = "db";
const S: &str = "s";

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

    /// Gates and diffusions of one row, on the pair's named nets. Every row contacts its A gates
    /// from above and its B gates from below, so each gate net has one strap between the rows and one
    /// outside them. Dummies sit on `s` with their gates on the body net, and are contacted on the
    /// outer side of their row, facing the nearest side of the ring.
    pub fn row(&self, finger: Nm, row: u32) -> FingerRow {
        let dummy = if self.rows == 2 && row == 0 { GateContact::Below } else { GateContact::Above };
        let body = self.polarity.body();
        let mut gates = vec![(body.to_string(), dummy)];
        let mut diffusions = vec![S, S];
        for unit in self.units(row) {
            let (gate, drain, side) = if unit == 'A' { (GA, DA, GateContact::Above) } else { (GB, DB, GateContact::Below) };
            gates.push((gate.to_string(), side));
            diffusions.push(drain);
            gates.push((gate.to_string(), side));
            diffusions.push(S);
        }
        gates.push((body.to_string(), dummy));
        diffusions.push(S);
        // the source track between the two drain tracks
        FingerRow { finger_width: finger, length: self.l, gates, diffusions: nets(&diffusions), tracks: nets(&[DA, S, DB]) }
    }

    /// Vertical offset of the second row. The lower row's A gate heads face the upper row's B gate
    /// heads, and each of the two straps between them carries a Via1 landing.
    pub fn row_pitch(&self, kit: &Kit, finger: Nm) -> Result<Nm> {
        let r = RowRules::from_kit(kit)?;
        let head = r.gate_contact_gap() + r.contact + r.poly_enclosure;
        let poly = 2 * head + kit.nm("Gat_b")?.max(kit.nm("Gat_b1")?);
        let landing = kit.nm("V1_c")? + r.via1 + kit.nm("V1_c1")? - r.contact;
        let metal = 2 * (r.gate_contact_gap() + r.contact) + landing + r.metal1_space;
        Ok(kit.snap_up(finger + poly.max(metal)))
    }

    /// Metal3 risers beside the rows, as mirror images about the pair's axis: from the outside in
    /// `ga`, `s`, `da` on the left and `gb`, `s`, `db` on the right, so the source lies between each
    /// gate and its drain. Gates leave at the south edge toward the input stage, drains and source at
    /// the north edge toward the cascode.
    pub fn risers(&self, kit: &Kit, activ: Rect) -> Result<[Riser; 6]> {
        let (left, right) = (riser_tracks(kit)?.at(activ.x0), riser_tracks(kit)?.at(activ.x1));
        Ok([
            Riser::new(GA, left.centre(-3), Edge::South),
            Riser::new(S, left.centre(-2), Edge::North),
            Riser::new(DA, left.centre(-1), Edge::North),
            Riser::new(DB, right.centre(1), Edge::North),
            Riser::new(S, right.centre(2), Edge::North),
            Riser::new(GB, right.centre(3), Edge::South),
        ])
    }

    /// Channel of every gate finger as (net, rectangle), both rows placed.
    pub fn channels(&self, kit: &Kit) -> Result<Vec<(String, Rect)>> {
        let finger = self.finger_width(kit)?;
        let mut found = Vec::new();
        for row in 0..self.rows {
            let offset = row as Nm * self.row_pitch(kit, finger)?;
            let fingers = self.row(finger, row);
            let drawn = fingers.draw(kit, &mut Layout::default())?;
            for ((net, _), poly) in fingers.gates.iter().zip(&drawn.gates) {
                let channel = Rect::new(poly.x0, drawn.activ.y0, poly.x1, drawn.activ.y1);
                found.push((net.clone(), channel.shift(0, offset)));
            }
        }
        Ok(found)
    }
}

impl CellViews for Pair {
    fn cell_name(&self) -> String {
        self.name.clone()
    }

    /// Gates in, drains out, the shared source both ways, and the body supply.
    fn ports(&self) -> Result<Vec<Port>> {
        Ok(vec![Port::input(GA), Port::input(GB), Port::output(DA), Port::output(DB), Port::inout(S), self.polarity.body_port()])
    }

    fn devices(&self, kit: &Kit) -> Result<Vec<Device>> {
        let finger = self.finger_width(kit)?;
        let body = self.polarity.body();
        let device = |name: String, d: &str, g: &str, s: &str, w: Nm, fingers: u32| device_line(self.polarity, name, [d, g, s], w, self.l, fingers);
        let mut devices =
            vec![device("XMA".into(), DA, GA, S, self.w, self.fingers), device("XMB".into(), DB, GB, S, self.w, self.fingers)];
        for row in 0..self.rows {
            devices.push(device(format!("XMDL{row}"), S, body, S, finger, 1));
            devices.push(device(format!("XMDR{row}"), S, body, S, finger, 1));
        }
        Ok(devices)
    }

    fn layout(&self, kit: &Kit) -> Result<Layout> {
        let finger = self.finger_width(kit)?;
        let body = self.polarity.body();
        let mut layout = Layout::default();
        let mut routed = Vec::new();
        let mut ties = Vec::new();
        for row in 0..self.rows {
            let mut part = Layout::default();
            let result = route_row_with_rail(kit, &self.row(finger, row), body, &mut part)?;
            let offset = row as Nm * self.row_pitch(kit, finger)?;
            layout.absorb(&part, &Transform::translate(0, offset));
            ties.extend(result.ties.iter().map(|(side, pad)| (*side, pad.shift(0, offset))));
            routed.push((result, offset));
        }
        let activ = routed.iter().map(|(result, offset)| result.drawn.activ.shift(0, *offset)).reduce(|a, b| a.union(&b)).unwrap();
        let risers = self.risers(kit, activ)?;
        let cores = draw_risers(kit, &routed, &risers, &mut layout)?;
        let extent = cores.iter().fold(layout.bbox().unwrap_or(activ), |extent, core| extent.union(core));

        let region = device_layers(kit, self.polarity, activ, &mut layout)?;
        let ring = GuardRing {
            polarity: self.polarity,
            inner: region.union(&activ.grow(ring_clearance(kit)?)).union(&extent.grow(kit.nm("M1_b")? + kit.nm("Cnt_c")?)),
            net: body.to_string(),
        };
        let outline = ring.boundary(kit)?;
        layout.add(Layer::PrBoundary, outline);
        finish_risers(&risers, &cores, outline, &mut layout);
        ring.draw(kit, &mut layout)?;

        tie_dummies(kit, &ring, &ties, &mut layout)?;
        Ok(layout)
    }
}
