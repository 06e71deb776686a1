//! Thick-oxide MOS devices: a row of gate fingers on one diffusion strip, and the single device built on it.

use std::collections::{HashMap, HashSet};

use anyhow::{bail, Result};

use crate::kit::layers::{Cut, Layer, Metal};
use crate::kit::Kit;
use crate::route::{Axis, CutArray, Tracks};
use crate::views::{microns, CellViews, Device, Layout, Nm, Port, Rect};

use super::edge;
use super::guard_ring::GuardRing;
use super::polarity::Polarity;

/// Which side of the strip a gate finger is contacted on.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub enum GateContact {
    Above,
    Below,
}

/// Rule values that place fingers, contacts and straps, all in nm.
#[derive(Debug, Clone)]
pub struct RowRules {
    pub contact: Nm,
    pub contact_space: Nm,
    pub activ_enclosure: Nm,
    pub contact_to_gate: Nm,
    pub poly_enclosure: Nm,
    pub endcap: Nm,
    pub metal1_space: Nm,
    pub metal1_endcap: Nm,
    pub via1: Nm,
    pub via1_enclosure: Nm,
    pub metal2_width: Nm,
    pub metal2_space: Nm,
    pub metal2_endcap: Nm,
    pub source_extension: Nm,
}

impl RowRules {
    pub fn from_kit(kit: &Kit) -> Result<RowRules> {
        Ok(RowRules {
            contact: kit.nm("Cnt_a")?,
            contact_space: kit.nm("Cnt_b")?,
            activ_enclosure: kit.nm("Cnt_c")?,
            contact_to_gate: kit.nm("Cnt_f")?,
            poly_enclosure: kit.nm("Cnt_d")?,
            endcap: kit.nm("Gat_c")?,
            metal1_space: kit.nm("M1_b")?,
            metal1_endcap: kit.nm("M1_c1")?,
            via1: kit.nm("V1_a")?,
            via1_enclosure: kit.nm("V1_c")?,
            metal2_width: kit.nm("Mn_a")?,
            metal2_space: kit.nm("Mn_b")?,
            metal2_endcap: kit.nm("Vn_c1")?,
            source_extension: kit.nm("Act_c")?,
        })
    }

    /// Width of a source or drain between two gates.
    pub fn inner_diffusion(&self) -> Nm {
        2 * self.contact_to_gate + self.contact
    }

    /// Width of the diffusion beyond the outermost gate.
    pub fn end_diffusion(&self) -> Nm {
        (self.activ_enclosure + self.contact + self.contact_to_gate).max(self.source_extension)
    }

    /// Width of the Metal1 strap over a contact column; it also lands a Via1.
    pub fn column_width(&self) -> Nm {
        (self.contact + 2 * self.metal1_endcap).max(self.via1 + 2 * self.via1_enclosure)
    }

    /// Gap between the diffusion edge and the gate contact, set by the Metal1 space to the columns.
    pub fn gate_contact_gap(&self) -> Nm {
        self.metal1_space - self.activ_enclosure + self.metal1_endcap
    }

    pub fn metal2_pitch(&self) -> Nm {
        self.metal2_width + self.metal2_space
    }
}

/// One diffusion strip: `gates.len()` fingers between `gates.len() + 1` diffusions, each on a named net.
#[derive(Debug, Clone)]
pub struct FingerRow {
    pub finger_width: Nm,
    pub length: Nm,
    pub gates: Vec<(String, GateContact)>,
    pub diffusions: Vec<String>,
    /// Metal2 track order from the bottom up; nets left out follow in the order they appear.
    pub tracks: Vec<String>,
}

/// What a drawn row offers to the cell that routes it.
#[derive(Debug, Clone)]
pub struct DrawnRow {
    pub activ: Rect,
    /// Metal1 column over each diffusion.
    pub columns: Vec<Rect>,
    /// Metal1 pad over each gate contact.
    pub gate_pads: Vec<Rect>,
    /// Gate poly of each finger, heads included.
    pub gates: Vec<Rect>,
}

/// Named nets from plain names.
pub fn nets(names: &[&str]) -> Vec<String> {
    names.iter().map(|name| name.to_string()).collect()
}

impl FingerRow {
    pub fn draw(&self, kit: &Kit, layout: &mut Layout) -> Result<DrawnRow> {
        if self.diffusions.len() != self.gates.len() + 1 {
            bail!("a row of {} gates needs {} diffusions", self.gates.len(), self.gates.len() + 1);
        }
        let r = &RowRules::from_kit(kit)?;
        let contacts = CutArray::new(kit, Cut::Cont)?;
        if self.length < r.contact + 2 * r.poly_enclosure {
            bail!("gate length {} nm is too short to hold a gate contact", self.length);
        }
        let end = r.end_diffusion();
        let inner = r.inner_diffusion();
        let fingers = self.gates.len() as Nm;
        let total = 2 * end + fingers * self.length + (fingers - 1) * inner;
        let w = self.finger_width;
        let activ = Rect::new(0, 0, total, w);
        layout.add(Layer::Activ, activ);

        // source and drain contacts with their Metal1 columns
        let mut columns = Vec::new();
        for index in 0..self.diffusions.len() {
            let x0 = if index == 0 {
                r.activ_enclosure
            } else {
                end + index as Nm * self.length + (index as Nm - 1) * inner + r.contact_to_gate
            };
            let cuts = contacts.fill(Rect::new(x0, r.activ_enclosure, x0 + r.contact, w - r.activ_enclosure));
            let (Some(first), Some(last)) = (cuts.first(), cuts.last()) else {
                bail!("finger width {w} nm cannot hold a contact");
            };
            let (y0, y1) = (first.y0, last.y1);
            for cut in &cuts {
                layout.add(Layer::Cont, *cut);
            }
            let cx = x0 + r.contact / 2;
            let column = Rect::new(
                cx - r.column_width() / 2,
                y0 - r.metal1_endcap,
                cx - r.column_width() / 2 + r.column_width(),
                y1 + r.metal1_endcap,
            );
            layout.add(Layer::Metal1, column);
            columns.push(column);
        }

        // gate fingers, each with its own contact head
        let gap = r.gate_contact_gap().max(0);
        let head = gap + r.contact + r.poly_enclosure;
        let mut gates = Vec::new();
        let mut gate_pads = Vec::new();
        for (index, (_, side)) in self.gates.iter().enumerate() {
            let x0 = end + index as Nm * (self.length + inner);
            let x1 = x0 + self.length;
            let poly = match side {
                GateContact::Above => Rect::new(x0, -r.endcap, x1, w + head),
                GateContact::Below => Rect::new(x0, -head, x1, w + r.endcap),
            };
            layout.add(Layer::GatPoly, poly);
            gates.push(poly);
            let cx = (x0 + x1) / 2;
            let cy = match side {
                GateContact::Above => w + gap + r.contact / 2,
                GateContact::Below => -gap - r.contact / 2,
            };
            let contact = contacts.one(cx, cy);
            layout.add(Layer::Cont, contact);
            let pad = contact.grow_xy(r.metal1_endcap, 0);
            layout.add(Layer::Metal1, pad);
            gate_pads.push(pad);
        }
        Ok(DrawnRow { activ, columns, gate_pads, gates })
    }
}

/// Implants, well and thick-oxide marker around the devices of one polarity.
pub fn device_layers(kit: &Kit, polarity: Polarity, activ: Rect, layout: &mut Layout) -> Result<Rect> {
    let oxide = activ.grow_xy(kit.nm("TGO_a")?, kit.nm("TGO_c")?);
    layout.add(Layer::ThickGateOx, oxide);
    if polarity == Polarity::P {
        let gate_enclosure = kit.nm("pSD_i1")?;
        let implant = activ.grow_xy((gate_enclosure - RowRules::from_kit(kit)?.end_diffusion()).max(kit.nm("pSD_c")?), gate_enclosure);
        layout.add(Layer::PSd, implant);
        return Ok(oxide.union(&implant));
    }
    Ok(oxide)
}

/// Keep-out around a device region before its guard ring starts.
pub fn ring_clearance(kit: &Kit) -> Result<Nm> {
    Ok(kit.nm("TGO_c")? + kit.nm("TGO_b")?)
}

/// One thick-oxide transistor with optional end dummies, inside a tie ring.
#[derive(Debug, Clone)]
pub struct Mos {
    pub name: String,
    pub polarity: Polarity,
    /// Total width over all fingers.
    pub w: Nm,
    pub l: Nm,
    pub fingers: u32,
    pub dummies: bool,
}

/// Width of one finger of a device of total width `w`, after the kit's grid, length and width checks.
/// One thick-oxide device line with its body on the polarity's supply; `w` is over all fingers.
pub fn device_line(polarity: Polarity, name: String, [d, g, s]: [&str; 3], w: Nm, l: Nm, fingers: u32) -> Device {
    Device {
        name,
        nets: vec![d.to_string(), g.to_string(), s.to_string(), polarity.body().to_string()],
        model: polarity.model().to_string(),
        params: vec![
            ("w".to_string(), microns(w)),
            ("l".to_string(), microns(l)),
            ("ng".to_string(), fingers.to_string()),
            ("m".to_string(), "1".to_string()),
        ],
    }
}

pub fn finger_width(kit: &Kit, name: &str, polarity: Polarity, w: Nm, l: Nm, fingers: u32) -> Result<Nm> {
    if fingers == 0 {
        bail!("{name}: a device needs at least one finger");
    }
    let grid = kit.grid();
    if l.rem_euclid(grid) != 0 {
        bail!("{name}: L = {l} nm is off the {grid} nm grid");
    }
    let shortest = polarity.min_length(kit)?;
    if l < shortest {
        bail!("{name}: L = {l} nm is below the kit minimum of {shortest} nm for {}", polarity.model());
    }
    let finger = w / fingers as Nm;
    if finger * fingers as Nm != w || finger.rem_euclid(grid) != 0 {
        bail!("{name}: W = {w} nm does not split into {fingers} fingers on the {grid} nm grid");
    }
    let narrowest = kit.nm("Act_a")?;
    if finger < narrowest {
        bail!("{name}: W = {w} nm gives {finger} nm fingers, below the kit minimum of {narrowest} nm (Act_a)");
    }
    Ok(finger)
}

impl Mos {
    fn check(&self, kit: &Kit) -> Result<Nm> {
        finger_width(kit, &self.name, self.polarity, self.w, self.l, self.fingers)
    }
}

impl CellViews for Mos {
    fn cell_name(&self) -> String {
        self.name.clone()
    }

    /// Drain out, gate in, source both ways, and the body supply.
    fn ports(&self) -> Result<Vec<Port>> {
        Ok(vec![Port::output("d"), Port::input("g"), Port::inout("s"), self.polarity.body_port()])
    }

    fn devices(&self, kit: &Kit) -> Result<Vec<Device>> {
        self.check(kit)?;
        let body = self.polarity.body();
        let mut devices = vec![Device {
            name: "XM1".into(),
            nets: vec!["d".into(), "g".into(), "s".into(), body.into()],
            model: self.polarity.model().into(),
            params: vec![
                ("w".into(), microns(self.w)),
                ("l".into(), microns(self.l)),
                ("ng".into(), self.fingers.to_string()),
                ("m".into(), "1".into()),
            ],
        }];
        if self.dummies {
            // Each dummy shares its inner diffusion with the device, and an odd finger count ends on a
            // drain. Both diffusions of a dummy sit on that net and its gate on the off rail, so it
            // never conducts.
            let right = if self.fingers % 2 == 1 { "d" } else { "s" };
            for (index, net) in ["s", right].iter().enumerate() {
                devices.push(Device {
                    name: format!("XMD{}", index + 1),
                    nets: vec![net.to_string(), body.into(), net.to_string(), body.into()],
                    model: self.polarity.model().into(),
                    params: vec![
                        ("w".into(), microns(self.w / self.fingers as Nm)),
                        ("l".into(), microns(self.l)),
                        ("ng".into(), "1".into()),
                        ("m".into(), "1".into()),
                    ],
                });
            }
        }
        Ok(devices)
    }

    fn layout(&self, kit: &Kit) -> Result<Layout> {
        let finger = self.check(kit)?;
        let body = self.polarity.body();
        let mut gates = Vec::new();
        let mut diffusions = Vec::new();
        if self.dummies {
            gates.push((body, GateContact::Above));
            diffusions.push("s");
        }
        diffusions.push("s");
        for index in 0..self.fingers {
            gates.push(("g", GateContact::Above));
            diffusions.push(if index % 2 == 0 { "d" } else { "s" });
        }
        if self.dummies {
            let neighbour = *diffusions.last().unwrap();
            gates.push((body, GateContact::Above));
            diffusions.push(neighbour);
        }
        let row = FingerRow {
            finger_width: finger,
            length: self.l,
            gates: gates.into_iter().map(|(net, side)| (net.to_string(), side)).collect(),
            diffusions: nets(&diffusions),
            tracks: Vec::new(),
        };
        let mut layout = Layout::default();
        let routed = route_row_with_rail(kit, &row, body, &mut layout)?;
        let activ = routed.drawn.activ;
        let ties = routed.ties.clone();

        // the gate leaves at the south edge, source and drain at the north edge
        let (left, right) = (riser_tracks(kit)?.at(activ.x0), riser_tracks(kit)?.at(activ.x1));
        let risers = [
            Riser::new("g", left.centre(-2), Edge::South),
            Riser::new("s", left.centre(-1), Edge::North),
            Riser::new("d", right.centre(1), Edge::North),
        ];
        let cores = draw_risers(kit, &[(routed, 0)], &risers, &mut layout)?;
        let extent = cores.iter().fold(layout.bbox().unwrap_or(activ), |extent, core| extent.union(core));

        let region = device_layers(kit, self.polarity, activ, &mut layout)?;
        let inner = region.union(&activ.grow(ring_clearance(kit)?)).union(&extent.grow(kit.nm("M1_b")? + kit.nm("Cnt_c")?));
        let ring = GuardRing { polarity: self.polarity, inner, net: body.into() };
        let outline = ring.boundary(kit)?;
        layout.add(Layer::PrBoundary, outline);
        finish_risers(&risers, &cores, outline, &mut layout);
        ring.draw(kit, &mut layout)?;

        tie_dummies(kit, &ring, &ties, &mut layout)?;
        Ok(layout)
    }
}

/// Runs each dummy gate pad left unstrapped by `route_row_with_rail` straight on Metal1 into the
/// side of the tie ring it faces.
pub fn tie_dummies(kit: &Kit, ring: &GuardRing, ties: &[(GateContact, Rect)], layout: &mut Layout) -> Result<()> {
    let [bottom, top, _, _] = ring.sides(kit)?;
    for (side, pad) in ties {
        let tie = match side {
            GateContact::Above => Rect::new(pad.x0, pad.y0, pad.x1, top.y1),
            GateContact::Below => Rect::new(pad.x0, bottom.y0, pad.x1, pad.y1),
        };
        layout.add(Layer::Metal1, tie);
    }
    Ok(())
}

/// A routed row: the drawn row, its Metal2 bus per diffusion net and its Metal1 strap per gate net and
/// side, and the gate pads of dummies tied off to a rail, which the caller joins to its tie ring.
#[derive(Debug, Clone)]
pub struct RoutedRow {
    pub drawn: DrawnRow,
    pub buses: Vec<(String, Rect)>,
    pub straps: Vec<(String, GateContact, Rect)>,
    pub ties: Vec<(GateContact, Rect)>,
}

/// Draws a row and joins it: a Metal2 bus per diffusion net over the strip, a Metal1 strap per gate net
/// on each side, and dummy gates (gate net equal to a diffusion net) tied to their outer diffusion.
/// Pins are left to the caller, which brings the nets out on risers.
pub fn route_row(kit: &Kit, row: &FingerRow, layout: &mut Layout) -> Result<RoutedRow> {
    route(kit, row, None, layout)
}

/// As `route_row`, but a gate on `rail` is a dummy whose gate is held off by the rail: its pad is left
/// unstrapped in `RoutedRow::ties`, for the caller to run to the tie ring.
pub fn route_row_with_rail(kit: &Kit, row: &FingerRow, rail: &str, layout: &mut Layout) -> Result<RoutedRow> {
    route(kit, row, Some(rail), layout)
}

fn route(kit: &Kit, row: &FingerRow, rail: Option<&str>, layout: &mut Layout) -> Result<RoutedRow> {
    let r = RowRules::from_kit(kit)?;
    let drawn = row.draw(kit, layout)?;
    let last = row.diffusions.len() - 1;
    let via1 = CutArray::new(kit, Cut::Via1)?;

    // Columns of each diffusion net, gathered in one pass, so a long row is routed in linear time.
    let mut columns_of: HashMap<&str, Vec<usize>> = HashMap::new();
    for (index, net) in row.diffusions.iter().enumerate() {
        columns_of.entry(net.as_str()).or_default().push(index);
    }
    if let Some(rail) = rail.filter(|rail| columns_of.contains_key(rail)) {
        bail!("rail {rail} is also a diffusion net of the row");
    }

    // Metal2 buses, one track per diffusion net, centred on the strip; a net named twice in the
    // track order (a source shield between drains) gets a bus on each of its tracks
    let mut bus_nets: Vec<&str> = row.tracks.iter().map(String::as_str).filter(|net| columns_of.contains_key(net)).collect();
    let mut seen: HashSet<&str> = bus_nets.iter().copied().collect();
    for net in &row.diffusions {
        if seen.insert(net.as_str()) {
            bus_nets.push(net);
        }
    }
    let column = &drawn.columns[0];
    let tracks = Tracks::new(kit, Metal::Metal2, Axis::Horizontal)?;
    let needed = (bus_nets.len() as Nm - 1) * tracks.pitch + r.via1 + 2 * r.metal1_endcap;
    if needed > column.height() {
        bail!("finger width {} nm is too narrow for {} Metal2 tracks", row.finger_width, bus_nets.len());
    }
    let tracks = tracks.centred(kit, column.centre().1, bus_nets.len());
    // a bus over one column still needs the Metal2 minimum area
    let shortest = kit.snap_up((kit.rule("Mn_d")? * 1e6).ceil() as Nm / r.metal2_width + 1);
    let mut buses = Vec::new();
    for (track, net) in bus_nets.iter().enumerate() {
        let cy = tracks.centre(track as i64);
        let mut x0 = Nm::MAX;
        let mut x1 = Nm::MIN;
        for &index in &columns_of[net] {
            let (cx, _) = drawn.columns[index].centre();
            layout.add(Layer::Via1, via1.one(cx, cy));
            x0 = x0.min(cx - r.via1 / 2 - r.metal2_endcap);
            x1 = x1.max(cx + r.via1 / 2 + r.metal2_endcap);
        }
        if x1 - x0 < shortest {
            let grow = kit.snap_up((shortest - (x1 - x0) + 1) / 2);
            x0 -= grow;
            x1 += grow;
        }
        let bus = tracks.line(track as i64, x0, x1);
        layout.add(Layer::Metal2, bus);
        buses.push((net.to_string(), bus));
    }

    // gate straps per net and side; dummies tie to their outer diffusion or are left to the rail
    let mut straps: Vec<(String, GateContact, Rect)> = Vec::new();
    let mut strap_of: HashMap<(&str, GateContact), usize> = HashMap::new();
    let mut ties = Vec::new();
    for (index, (net, side)) in row.gates.iter().enumerate() {
        let pad = drawn.gate_pads[index];
        let on_rail = rail == Some(net.as_str());
        if on_rail || columns_of.contains_key(net.as_str()) {
            let outer = if index == 0 { 0 } else if index == row.gates.len() - 1 { last } else {
                bail!("dummy gate {index} on {net} is not at an end of the row");
            };
            if on_rail {
                ties.push((*side, pad));
                continue;
            }
            if row.diffusions[outer] != *net {
                bail!("dummy gate {index} on {net} sits beside a diffusion on {}", row.diffusions[outer]);
            }
            let column = drawn.columns[outer];
            let (y0, y1) = match side {
                GateContact::Above => (column.y0, pad.y1),
                GateContact::Below => (pad.y0, column.y1),
            };
            layout.add(Layer::Metal1, Rect::new(column.x0, y0, column.x1, y1));
            layout.add(Layer::Metal1, pad.union(&Rect::new(column.x0, pad.y0, column.x1, pad.y1)));
            continue;
        }
        match strap_of.get(&(net.as_str(), *side)) {
            Some(&found) => straps[found].2 = straps[found].2.union(&pad),
            None => {
                strap_of.insert((net.as_str(), *side), straps.len());
                straps.push((net.clone(), *side, pad));
            }
        }
    }
    // A strap over one pad is shorter than the Metal1 minimum area allows, even with the Via1
    // landing a riser adds, so it grows along the row about its gate.
    let least = (kit.rule("M1_d")? * 1e6).ceil() as Nm;
    for (_, _, strap) in &mut straps {
        if strap.width() * strap.height() < least {
            let grow = kit.snap_up((least / strap.height() + 1 - strap.width() + 1) / 2);
            *strap = strap.grow_xy(grow, 0);
        }
    }
    for (_, _, strap) in &straps {
        layout.add(Layer::Metal1, *strap);
    }
    Ok(RoutedRow { drawn, buses, straps, ties })
}

/// The cell edge a riser runs to.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Edge {
    North,
    South,
}

/// A vertical Metal3 line that gathers one net of the placed rows and becomes its pin.
#[derive(Debug, Clone)]
pub struct Riser {
    pub net: String,
    /// Centre line.
    pub x: Nm,
    pub edge: Edge,
}

impl Riser {
    pub fn new(net: &str, x: Nm, edge: Edge) -> Riser {
        Riser { net: net.to_string(), x, edge }
    }
}

/// Vertical Metal3 tracks for risers. Their pitch is a Via2 landing (Vn.a and two end enclosures) plus
/// both the plain and the wide-line metal space (Mn.b and Mn.e), 0.74 um against the least Metal3
/// pitch of 0.41 um; it is the pitch the risers were first drawn with (748d35d), kept so the five
/// cells keep their geometry.
pub fn riser_tracks(kit: &Kit) -> Result<Tracks> {
    let landing = CutArray::new(kit, Cut::Via2)?.enclosed(true)?;
    let pitch = kit.snap_up(landing + kit.nm("Mn_b")? + kit.nm("Mn_e")?);
    Tracks::new(kit, Metal::Metal3, Axis::Vertical)?.with_pitch(pitch)
}

/// The part of each riser between its lowest and highest via, and the room a riser's end keeps from
/// the outline once `finish_risers` runs it to its edge.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Spans {
    pub lines: Vec<Rect>,
    pub margin: Nm,
}

impl Spans {
    /// Spans whose ends will keep the Metal3 edge margin.
    pub fn new(kit: &Kit, lines: Vec<Rect>) -> Result<Spans> {
        Ok(Spans { lines, margin: edge::margin(kit, Layer::Metal3)? })
    }
}

impl std::ops::Deref for Spans {
    type Target = [Rect];

    fn deref(&self) -> &[Rect] {
        &self.lines
    }
}

/// Joins every bus and gate strap of the placed rows to the riser of its net: a bus runs on in
/// Metal2 to its riser, a strap climbs to Metal2 at the end facing its riser. Returns the part of
/// each riser between its lowest and highest via; every riser gets the same span, so risers placed
/// as mirror images keep equal length.
pub fn draw_risers(kit: &Kit, rows: &[(RoutedRow, Nm)], risers: &[Riser], layout: &mut Layout) -> Result<Spans> {
    let via2 = CutArray::new(kit, Cut::Via2)?;
    let via1 = CutArray::new(kit, Cut::Via1)?;
    let (via, endcap) = (via2.size, kit.nm("Vn_c1")?);
    let tracks = riser_tracks(kit)?;
    let width = kit.nm("Mn_a")?;
    let enclosure = kit.nm("V1_c")?;
    let cap = kit.nm("V1_c1")?;
    let landing = kit.snap_up(via1.enclosed(true)?.max(via1.enclosed(false)?));
    let mut levels = Vec::new();
    for riser in risers {
        let x = riser.x;
        let mut found = false;
        for (routed, offset) in rows {
            for (_, bus) in routed.buses.iter().filter(|(net, _)| *net == riser.net) {
                let bus = bus.shift(0, *offset);
                let cy = kit.snap_down(bus.centre().1);
                layout.add(Layer::Metal2, Rect::new(bus.x0.min(x - via / 2 - endcap), bus.y0, bus.x1.max(x + via / 2 + endcap), bus.y1));
                layout.add(Layer::Via2, via2.one(x, cy));
                levels.push(cy);
                found = true;
            }
            for (_, side, strap) in routed.straps.iter().filter(|(net, _, _)| *net == riser.net) {
                // A dummy tie may sit beyond the strap's end, so the strap climbs inside its own
                // span; the landing grows only away from the diffusion to keep the column space.
                let strap = strap.shift(0, *offset);
                let xv = if x < strap.centre().0 { strap.x0 + landing / 2 } else { strap.x1 - landing / 2 };
                let (y0, y1, cy) = match side {
                    GateContact::Above => (strap.y0, strap.y0 + enclosure + via1.size + cap, strap.y0 + enclosure + via1.size / 2),
                    GateContact::Below => (strap.y1 - enclosure - via1.size - cap, strap.y1, strap.y1 - enclosure - via1.size / 2),
                };
                let cy = kit.snap_down(cy);
                layout.add(Layer::Metal1, Rect::new(xv - landing / 2, y0, xv + landing / 2, y1));
                layout.add(Layer::Via1, via1.one(xv, cy));
                let (x0, x1) = if x < xv { (x - via / 2 - endcap, xv + via1.size / 2 + endcap) } else { (xv - via1.size / 2 - endcap, x + via / 2 + endcap) };
                layout.add(Layer::Metal2, Rect::new(x0, cy - width / 2, x1, cy - width / 2 + width));
                layout.add(Layer::Via2, via2.one(x, cy));
                levels.push(cy);
                found = true;
            }
        }
        if !found {
            bail!("riser at x = {x} nm meets no bus or strap of net {}", riser.net);
        }
    }
    let low = levels.iter().min().copied().unwrap_or(0) - via / 2 - endcap;
    let high = levels.iter().max().copied().unwrap_or(0) + via / 2 + endcap;
    Spans::new(kit, risers.iter().map(|riser| tracks.at(riser.x).line(0, low, high)).collect())
}

/// Runs each riser from its span toward its edge of the outline and makes it the pin of its net. The
/// riser stops at the Metal3 edge margin, so a neighbour's riser end across the edge keeps its space
/// in any alignment; a block that joins two cells bridges the gap.
pub fn finish_risers(risers: &[Riser], cores: &Spans, outline: Rect, layout: &mut Layout) {
    for (riser, core) in risers.iter().zip(cores.iter()) {
        let line = match riser.edge {
            Edge::North => Rect::new(core.x0, core.y0, core.x1, outline.y1 - cores.margin),
            Edge::South => Rect::new(core.x0, outline.y0 + cores.margin, core.x1, core.y1),
        };
        layout.add(Layer::Metal3, line);
        layout.pin(&riser.net, Metal::Metal3, line);
    }
}
