//! Thick-oxide MOS devices: a row of gate fingers on one diffusion strip, and the single device built on it.

use anyhow::{bail, Result};

use crate::kit::Kit;
use crate::views::{microns, CellViews, Device, Layout, Netlist, Nm, Rect};

use super::guard_ring::GuardRing;
use super::polarity::Polarity;

/// Which side of the strip a gate finger is contacted on.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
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

/// One diffusion strip: `gates.len()` fingers between `gates.len() + 1` diffusions.
/// Nets are indices into the caller's net list.
#[derive(Debug, Clone)]
pub struct FingerRow {
    pub finger_width: Nm,
    pub length: Nm,
    pub gates: Vec<(usize, GateContact)>,
    pub diffusions: Vec<usize>,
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

impl FingerRow {
    pub fn draw(&self, rules: &RowRules, layout: &mut Layout) -> Result<DrawnRow> {
        if self.diffusions.len() != self.gates.len() + 1 {
            bail!("a row of {} gates needs {} diffusions", self.gates.len(), self.gates.len() + 1);
        }
        let r = rules;
        if self.length < r.contact + 2 * r.poly_enclosure {
            bail!("gate length {} nm is too short to hold a gate contact", self.length);
        }
        let end = r.end_diffusion();
        let inner = r.inner_diffusion();
        let fingers = self.gates.len() as Nm;
        let total = 2 * end + fingers * self.length + (fingers - 1) * inner;
        let w = self.finger_width;
        let activ = Rect::new(0, 0, total, w);
        layout.add("Activ.drawing", activ);

        // source and drain contacts with their Metal1 columns
        let pitch = r.contact + r.contact_space;
        let span = w - 2 * r.activ_enclosure;
        let count = (span + r.contact_space) / pitch;
        if count < 1 {
            bail!("finger width {w} nm cannot hold a contact");
        }
        let used = count * pitch - r.contact_space;
        let first = r.activ_enclosure + (span - used) / 2;
        let first = first - first.rem_euclid(5);
        let mut columns = Vec::new();
        for index in 0..self.diffusions.len() {
            let x0 = if index == 0 {
                r.activ_enclosure
            } else {
                end + index as Nm * self.length + (index as Nm - 1) * inner + r.contact_to_gate
            };
            for k in 0..count {
                let y0 = first + k * pitch;
                layout.add("Cont.drawing", Rect::new(x0, y0, x0 + r.contact, y0 + r.contact));
            }
            let cx = x0 + r.contact / 2;
            let column = Rect::new(
                cx - r.column_width() / 2,
                first - r.metal1_endcap,
                cx - r.column_width() / 2 + r.column_width(),
                first + used + r.metal1_endcap,
            );
            layout.add("Metal1.drawing", column);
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
            layout.add("GatPoly.drawing", poly);
            gates.push(poly);
            let cx = (x0 + x1) / 2;
            let cy = match side {
                GateContact::Above => w + gap + r.contact / 2,
                GateContact::Below => -gap - r.contact / 2,
            };
            let contact = Rect::centred(cx, cy, r.contact, r.contact);
            layout.add("Cont.drawing", contact);
            let pad = contact.grow_xy(r.metal1_endcap, 0);
            layout.add("Metal1.drawing", pad);
            gate_pads.push(pad);
        }
        Ok(DrawnRow { activ, columns, gate_pads, gates })
    }
}

/// Implants, well and thick-oxide marker around the devices of one polarity.
pub fn device_layers(kit: &Kit, polarity: Polarity, activ: Rect, layout: &mut Layout) -> Result<Rect> {
    let oxide = activ.grow_xy(kit.nm("TGO_a")?, kit.nm("TGO_c")?);
    layout.add("ThickGateOx.drawing", oxide);
    if polarity == Polarity::P {
        let gate_enclosure = kit.nm("pSD_i1")?;
        let implant = activ.grow_xy((gate_enclosure - RowRules::from_kit(kit)?.end_diffusion()).max(kit.nm("pSD_c")?), gate_enclosure);
        layout.add("pSD.drawing", implant);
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

    fn netlist(&self, kit: &Kit) -> Result<Netlist> {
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
            // an odd finger count ends on a drain, and the right dummy ties to it
            let right = if self.fingers % 2 == 1 { "d" } else { "s" };
            for (index, net) in ["s", right].iter().enumerate() {
                devices.push(Device {
                    name: format!("XMD{}", index + 1),
                    nets: vec![net.to_string(), net.to_string(), net.to_string(), body.into()],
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
        Ok(Netlist { name: self.name.clone(), ports: vec!["d".into(), "g".into(), "s".into(), body.into()], devices })
    }

    fn layout(&self, kit: &Kit) -> Result<Layout> {
        let finger = self.check(kit)?;
        let (source, drain, gate) = (0, 1, 2);
        let mut gates = Vec::new();
        let mut diffusions = Vec::new();
        if self.dummies {
            gates.push((source, GateContact::Above));
            diffusions.push(source);
        }
        diffusions.push(source);
        for index in 0..self.fingers {
            gates.push((gate, GateContact::Above));
            diffusions.push(if index % 2 == 0 { drain } else { source });
        }
        if self.dummies {
            let neighbour = *diffusions.last().unwrap();
            gates.push((neighbour, GateContact::Above));
            diffusions.push(neighbour);
        }
        let row = FingerRow { finger_width: finger, length: self.l, gates, diffusions };
        let names = ["s", "d", "g"];
        let mut layout = Layout::default();
        let drawn = route_row(kit, &row, &names, &mut layout)?.drawn;
        let region = device_layers(kit, self.polarity, drawn.activ, &mut layout)?;
        let body = self.polarity.body();
        let ring = GuardRing { polarity: self.polarity, inner: region.union(&drawn.activ.grow(ring_clearance(kit)?)), net: body.into() };
        ring.draw(kit, &mut layout)?;
        Ok(layout)
    }
}

/// A routed row: the drawn row, its Metal2 bus per diffusion net and its Metal1 strap per gate net and side.
#[derive(Debug, Clone)]
pub struct RoutedRow {
    pub drawn: DrawnRow,
    pub buses: Vec<(usize, Rect)>,
    pub straps: Vec<(usize, GateContact, Rect)>,
}

/// Draws a row and joins it: a Metal2 bus per diffusion net over the strip, a Metal1 strap per gate net
/// on each side, and dummy gates (gate net equal to a diffusion net) tied to their outer diffusion.
/// `names[i]` labels net i; a net whose name is empty gets no pin.
pub fn route_row(kit: &Kit, row: &FingerRow, names: &[&str], layout: &mut Layout) -> Result<RoutedRow> {
    let r = RowRules::from_kit(kit)?;
    let drawn = row.draw(&r, layout)?;
    let last = row.diffusions.len() - 1;

    // Metal2 buses, one track per diffusion net, centred on the strip
    let mut bus_nets: Vec<usize> = Vec::new();
    for net in &row.diffusions {
        if !bus_nets.contains(net) {
            bus_nets.push(*net);
        }
    }
    let pitch = r.metal2_pitch();
    let column = &drawn.columns[0];
    let needed = (bus_nets.len() as Nm - 1) * pitch + r.via1 + 2 * r.metal1_endcap;
    if needed > column.height() {
        bail!("finger width {} nm is too narrow for {} Metal2 tracks", row.finger_width, bus_nets.len());
    }
    let middle = (column.y0 + column.y1) / 2;
    let base = middle - (bus_nets.len() as Nm - 1) * pitch / 2;
    let base = base - base.rem_euclid(kit.grid());
    let mut buses = Vec::new();
    for (track, net) in bus_nets.iter().enumerate() {
        let cy = base + track as Nm * pitch;
        let mut x0 = Nm::MAX;
        let mut x1 = Nm::MIN;
        for (index, diffusion) in row.diffusions.iter().enumerate() {
            if diffusion == net {
                let (cx, _) = drawn.columns[index].centre();
                layout.add("Via1.drawing", Rect::centred(cx, cy, r.via1, r.via1));
                x0 = x0.min(cx - r.via1 / 2 - r.metal2_endcap);
                x1 = x1.max(cx + r.via1 / 2 + r.metal2_endcap);
            }
        }
        // a bus over one column still needs the Metal2 minimum area
        let shortest = kit.snap_up((kit.rule("Mn_d")? * 1e6).ceil() as Nm / r.metal2_width + 1);
        if x1 - x0 < shortest {
            let grow = kit.snap_up((shortest - (x1 - x0) + 1) / 2);
            x0 -= grow;
            x1 += grow;
        }
        let bus = Rect::new(x0, cy - r.metal2_width / 2, x1, cy - r.metal2_width / 2 + r.metal2_width);
        layout.add("Metal2.drawing", bus);
        buses.push((*net, bus));
        if let Some(name) = names.get(*net).filter(|name| !name.is_empty()) {
            layout.pin(name, "Metal2.drawing", bus);
        }
    }

    // gate straps per net and side; dummies tie to their outer diffusion
    let mut straps: Vec<(usize, GateContact, Rect)> = Vec::new();
    for (index, (net, side)) in row.gates.iter().enumerate() {
        let pad = drawn.gate_pads[index];
        if row.diffusions.contains(net) {
            let outer = if index == 0 { 0 } else if index == row.gates.len() - 1 { last } else {
                bail!("dummy gate {index} is not at an end of the row");
            };
            let column = drawn.columns[outer];
            let (y0, y1) = match side {
                GateContact::Above => (column.y0, pad.y1),
                GateContact::Below => (pad.y0, column.y1),
            };
            layout.add("Metal1.drawing", Rect::new(column.x0, y0, column.x1, y1));
            layout.add("Metal1.drawing", pad.union(&Rect::new(column.x0, pad.y0, column.x1, pad.y1)));
            continue;
        }
        match straps.iter_mut().find(|(n, s, _)| n == net && s == side) {
            Some((_, _, strap)) => *strap = strap.union(&pad),
            None => straps.push((*net, *side, pad)),
        }
    }
    for (net, _, strap) in &straps {
        layout.add("Metal1.drawing", *strap);
        if let Some(name) = names.get(*net).filter(|name| !name.is_empty()) {
            layout.pin(name, "Metal1.drawing", *strap);
        }
    }
    Ok(RoutedRow { drawn, buses, straps })
}
