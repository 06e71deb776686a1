//! Ratioed current mirror: the fingers of every device interdigitated in one row (two for a large
//! mirror), in two-finger units around each device's own drain, a tied-off dummy finger at each row
//! end and a tie ring around the whole. The units are placed as a symmetric sequence, so every
//! device's centroid lies on the row centre as far as the unit counts allow. Every net climbs to Metal3
//! risers that mirror each other about the cell's axis: the common gate leaves at the south edge,
//! drains and source at the north edge.

use anyhow::{bail, Result};

use crate::geom::Transform;
use crate::kit::layers::Layer;
use crate::kit::Kit;
use crate::sizing::MIN_FINGER_UM;
use crate::views::{CellViews, Device, Layout, Nm, Port, Rect};

use super::guard_ring::GuardRing;
use super::mos::{
    device_layers, device_line, draw_risers, finish_risers, ring_clearance, riser_tracks, route_row, Edge, FingerRow, GateContact, Riser, RoutedRow,
    RowRules,
};
use super::polarity::Polarity;

#[derive(Debug, Clone)]
pub struct Mirror {
    pub name: String,
    pub polarity: Polarity,
    pub l: Nm,
    /// Width of one finger; every device has the same.
    pub finger: Nm,
    /// Fingers of each device, even, so each device is whole two-finger units.
    pub fingers: Vec<u32>,
    /// Device 0 is diode-connected inside the cell: its drain is the gate net.
    pub diode: bool,
}

/// Most device fingers one row holds. A larger mirror whose devices split evenly between two rows
/// is drawn in two.
pub const ROW_FINGERS: u32 = 16;

const G: &str = "g";
const S: &str = "s";
/// `route_row` reads a gate whose net is also a diffusion net as a dummy, so the diode's drain is
/// routed under this name and joins `g` at the risers.
const DIODE_DRAIN: &str = "g_diode";

/// Drain risers on each side of the rows, from the inside out.
#[derive(Debug, Clone, PartialEq, Eq)]
enum Slot {
    /// Two devices of equal fingers, the first on the left, the second on the right.
    Pair(String, String),
    /// A drain with no partner, on both sides.
    Both(String),
}

impl Mirror {
    /// Refusals that need no kit: the device list.
    fn check_fingers(&self) -> Result<()> {
        let name = &self.name;
        if self.fingers.is_empty() {
            bail!("{name}: fingers is empty; a mirror needs at least one device");
        }
        for (index, &count) in self.fingers.iter().enumerate() {
            if count == 0 {
                bail!("{name}: fingers[{index}] = 0; every device needs at least one finger");
            }
            if count % 2 == 1 {
                bail!(
                    "{name}: fingers[{index}] = {count} is odd; each device is drawn in two-finger units around its own \
                     drain, so that both row ends are source"
                );
            }
        }
        Ok(())
    }

    fn check(&self, kit: &Kit) -> Result<()> {
        self.check_fingers()?;
        let (name, grid) = (&self.name, kit.grid());
        for (field, value) in [("l", self.l), ("finger", self.finger)] {
            if value.rem_euclid(grid) != 0 {
                bail!("{name}: {field} = {value} nm is off the {grid} nm grid");
            }
        }
        let shortest = self.polarity.min_length(kit)?;
        if self.l < shortest {
            bail!("{name}: l = {} nm is below the kit minimum of {shortest} nm for {}", self.l, self.polarity.model());
        }
        let narrowest = kit.nm("Act_a")?;
        if self.finger < narrowest {
            bail!("{name}: finger = {} nm is below the kit minimum of {narrowest} nm (Act_a)", self.finger);
        }
        let sized = (MIN_FINGER_UM * 1000.0).round() as Nm;
        if self.finger < sized {
            bail!(
                "{name}: finger = {} nm is narrower than the {sized} nm that sized devices are drawn in, where the \
                 gm/ID tables no longer hold (sizing::MIN_FINGER_UM)",
                self.finger
            );
        }
        Ok(())
    }

    /// The drain net of one device: `g` for a diode-connected device 0, else `d` and its index.
    pub fn drain(&self, device: usize) -> String {
        if self.diode && device == 0 {
            G.to_string()
        } else {
            format!("d{device}")
        }
    }

    /// Devices whose drain is a port of its own.
    fn drain_ports(&self) -> Vec<usize> {
        (0..self.fingers.len()).filter(|&device| !(self.diode && device == 0)).collect()
    }

    /// Two rows when one would hold more than `ROW_FINGERS` fingers and every device splits into
    /// whole units in both.
    pub fn rows(&self) -> u32 {
        let total: u64 = self.fingers.iter().map(|&count| u64::from(count)).sum();
        if total > u64::from(ROW_FINGERS) && self.fingers.iter().all(|count| count % 4 == 0) {
            2
        } else {
            1
        }
    }

    /// The device of every finger along each row, dummies left out. A row is a symmetric sequence of
    /// two-finger units; the second row, when there is one, is the first reversed, so the two rows
    /// share every device's centroid even where one row alone cannot.
    pub fn sequence(&self) -> Vec<Vec<usize>> {
        let rows = self.rows();
        let units: Vec<u32> = self.fingers.iter().map(|count| count / 2 / rows).collect();
        let first = arrange(&units);
        let mut sequence = vec![first.clone()];
        if rows == 2 {
            sequence.push(first.iter().rev().copied().collect());
        }
        sequence.into_iter().map(|row| row.into_iter().flat_map(|device| [device, device]).collect()).collect()
    }

    /// Drain risers from the inside out: devices of equal fingers pair up in port order as mirror
    /// images, and a drain left without a partner has a riser on each side.
    fn slots(&self) -> Vec<Slot> {
        let ports = self.drain_ports();
        let mut taken = vec![false; ports.len()];
        let mut slots = Vec::new();
        for (index, &device) in ports.iter().enumerate() {
            if taken[index] {
                continue;
            }
            taken[index] = true;
            let partner = (index + 1..ports.len()).find(|&other| !taken[other] && self.fingers[ports[other]] == self.fingers[device]);
            match partner {
                Some(other) => {
                    taken[other] = true;
                    slots.push(Slot::Pair(self.drain(device), self.drain(ports[other])));
                }
                None => slots.push(Slot::Both(self.drain(device))),
            }
        }
        slots
    }

    /// Metal2 track order from the bottom up, the same in both rows. The drains lie symmetric about
    /// the middle track: the left drain of each pair below it and the right one above, the innermost
    /// pair nearest, and a diode's drain and the drains without a partner in the middle. A source
    /// track lies between every two drain tracks, so no two drains run side by side.
    fn tracks(&self) -> Vec<String> {
        let (mut left, mut middle, mut right) = (Vec::new(), Vec::new(), Vec::new());
        if self.diode {
            middle.push(DIODE_DRAIN.to_string());
        }
        for slot in self.slots() {
            match slot {
                Slot::Pair(a, b) => {
                    left.push(a);
                    right.push(b);
                }
                Slot::Both(net) => middle.push(net),
            }
        }
        let drains: Vec<String> = left.into_iter().rev().chain(middle).chain(right).collect();
        let mut tracks = Vec::new();
        for (index, net) in drains.iter().enumerate() {
            if index > 0 {
                tracks.push(S.to_string());
            }
            tracks.push(net.clone());
        }
        if drains.len() == 1 {
            tracks.push(S.to_string());
        }
        tracks
    }

    /// Gates and diffusions of one row. Every gate is contacted on the side facing away from the
    /// other row (below in a single row) and the dummies on the other side.
    pub fn row(&self, row: u32) -> FingerRow {
        let (gate, dummy) = if row == 0 { (GateContact::Below, GateContact::Above) } else { (GateContact::Above, GateContact::Below) };
        let drain = |device: usize| if self.diode && device == 0 { DIODE_DRAIN.to_string() } else { self.drain(device) };
        let mut gates = vec![(S.to_string(), dummy)];
        let mut diffusions = vec![S.to_string(), S.to_string()];
        for unit in self.sequence()[row as usize].chunks(2) {
            gates.push((G.to_string(), gate));
            diffusions.push(drain(unit[0]));
            gates.push((G.to_string(), gate));
            diffusions.push(S.to_string());
        }
        gates.push((S.to_string(), dummy));
        diffusions.push(S.to_string());
        FingerRow { finger_width: self.finger, length: self.l, gates, diffusions, tracks: self.tracks() }
    }

    /// Vertical offset of the second row. The channel between the rows holds only the dummies' gate
    /// heads and their Metal1 ties, which face each other at both row ends.
    pub fn row_pitch(&self, kit: &Kit) -> Result<Nm> {
        let r = RowRules::from_kit(kit)?;
        let head = r.gate_contact_gap() + r.contact + r.poly_enclosure;
        let poly = 2 * head + kit.nm("Gat_b")?.max(kit.nm("Gat_b1")?);
        let metal = 2 * (r.gate_contact_gap() + r.contact) + r.metal1_space;
        Ok(kit.snap_up(self.finger + poly.max(metal)))
    }

    /// Metal3 risers beside the rows, mirror images about the cell's axis. From the outside in:
    /// `g`, `s`, then the drains, the innermost pair first. The gate leaves at the south edge, drains
    /// and source at the north edge.
    pub fn risers(&self, kit: &Kit, activ: Rect) -> Result<Vec<Riser>> {
        let (left, right) = (riser_tracks(kit)?.at(activ.x0), riser_tracks(kit)?.at(activ.x1));
        let mut sides: Vec<(String, String, Edge)> = self
            .slots()
            .into_iter()
            .map(|slot| match slot {
                Slot::Pair(a, b) => (a, b, Edge::North),
                Slot::Both(net) => (net.clone(), net, Edge::North),
            })
            .collect();
        sides.push((S.to_string(), S.to_string(), Edge::North));
        sides.push((G.to_string(), G.to_string(), Edge::South));
        let mut risers = Vec::new();
        for (index, (a, _, edge)) in sides.iter().enumerate().rev() {
            risers.push(Riser::new(a, left.centre(-(index as i64) - 1), *edge));
        }
        for (index, (_, b, edge)) in sides.iter().enumerate() {
            risers.push(Riser::new(b, right.centre(index as i64 + 1), *edge));
        }
        Ok(risers)
    }

    /// Stretches the drain buses of each matched pair to mirror images about the axis at `twice_axis`
    /// / 2. A device whose units lie further out has the longer bus, so without this the pair's
    /// wiring differs by a unit of bus on each side. Returns the stretched buses to draw.
    fn match_buses(&self, routed: &mut RoutedRow, twice_axis: Nm) -> Vec<Rect> {
        let mirror = |r: Rect| Rect::new(twice_axis - r.x1, r.y0, twice_axis - r.x0, r.y1);
        let mut stretched = Vec::new();
        for slot in self.slots() {
            let Slot::Pair(a, b) = slot else { continue };
            let find = |net: &str| routed.buses.iter().position(|(n, _)| n == net);
            let (Some(ia), Some(ib)) = (find(&a), find(&b)) else { continue };
            let (ra, rb) = (routed.buses[ia].1, routed.buses[ib].1);
            let image = mirror(rb);
            let left = Rect::new(ra.x0.min(image.x0), ra.y0, ra.x1.max(image.x1), ra.y1);
            let right = Rect::new(twice_axis - left.x1, rb.y0, twice_axis - left.x0, rb.y1);
            routed.buses[ia].1 = left;
            routed.buses[ib].1 = right;
            stretched.extend([left, right]);
        }
        stretched
    }

    /// Channel of every gate finger with its device, `None` for a dummy, all rows placed.
    pub fn channels(&self, kit: &Kit) -> Result<Vec<(Option<usize>, Rect)>> {
        self.check(kit)?;
        let sequence = self.sequence();
        let mut found = Vec::new();
        for row in 0..self.rows() {
            let offset = row as Nm * self.row_pitch(kit)?;
            let drawn = self.row(row).draw(kit, &mut Layout::default())?;
            let last = drawn.gates.len() - 1;
            for (index, poly) in drawn.gates.iter().enumerate() {
                let device = if index == 0 || index == last { None } else { Some(sequence[row as usize][index - 1]) };
                found.push((device, Rect::new(poly.x0, drawn.activ.y0, poly.x1, drawn.activ.y1).shift(0, offset)));
            }
        }
        Ok(found)
    }
}

/// Units of each device along a row, as symmetric as their counts allow: half of each device's
/// units spread evenly from the row end inwards, the other half as its mirror image, and a
/// device with an odd count keeps one unit in the middle, the device with fewest units nearest
/// the centre.
pub fn arrange(units: &[u32]) -> Vec<usize> {
    let pairs: Vec<u32> = units.iter().map(|count| count / 2).collect();
    let total: u32 = pairs.iter().sum();
    let mut placed = vec![0i64; units.len()];
    let mut half = Vec::new();
    for step in 1..=total {
        // the device furthest behind its even share of the first `step` places
        let device = (0..units.len())
            .filter(|&device| placed[device] < i64::from(pairs[device]))
            .max_by_key(|&device| {
                let (share, total) = (i64::from(pairs[device]), i64::from(total));
                (share * i64::from(step) - placed[device] * total, share, std::cmp::Reverse(device))
            })
            .unwrap();
        placed[device] += 1;
        half.push(device);
    }

    let mut odd: Vec<usize> = (0..units.len()).filter(|&device| units[device] % 2 == 1).collect();
    odd.sort_by_key(|&device| (units[device], device));
    let count = odd.len();
    // places of the middle block from its centre outwards, alternating left and right
    let mut places: Vec<usize> = (0..count).collect();
    places.sort_by_key(|&place| ((2 * place as i64 + 1 - count as i64).abs(), place));
    let mut middle = vec![0; count];
    for (device, place) in odd.into_iter().zip(places) {
        middle[place] = device;
    }
    half.iter().copied().chain(middle).chain(half.iter().rev().copied()).collect()
}

impl CellViews for Mirror {
    fn cell_name(&self) -> String {
        self.name.clone()
    }

    /// The common gate in, each drain with a port of its own out, the common source both ways, and
    /// the body supply.
    fn ports(&self) -> Result<Vec<Port>> {
        self.check_fingers()?;
        let mut ports = vec![Port::input(G)];
        ports.extend(self.drain_ports().into_iter().map(|device| Port::output(&self.drain(device))));
        ports.push(Port::inout(S));
        ports.push(self.polarity.body_port());
        Ok(ports)
    }

    fn devices(&self, kit: &Kit) -> Result<Vec<Device>> {
        self.check(kit)?;
        let device = |name: String, d: &str, g: &str, s: &str, fingers: u32| {
            device_line(self.polarity, name, [d, g, s], self.finger * fingers as Nm, self.l, fingers)
        };
        let mut devices: Vec<Device> =
            self.fingers.iter().enumerate().map(|(index, &count)| device(format!("XM{index}"), &self.drain(index), G, S, count)).collect();
        for row in 0..self.rows() {
            devices.push(device(format!("XMDL{row}"), S, S, S, 1));
            devices.push(device(format!("XMDR{row}"), S, S, S, 1));
        }
        Ok(devices)
    }

    fn layout(&self, kit: &Kit) -> Result<Layout> {
        self.check(kit)?;
        let mut layout = Layout::default();
        let mut routed: Vec<(RoutedRow, Nm)> = Vec::new();
        for row in 0..self.rows() {
            let mut part = Layout::default();
            let mut result = route_row(kit, &self.row(row), &mut part)?;
            for (net, _) in &mut result.buses {
                if net == DIODE_DRAIN {
                    *net = G.to_string();
                }
            }
            let offset = row as Nm * self.row_pitch(kit)?;
            layout.absorb(&part, &Transform::translate(0, offset));
            routed.push((result, offset));
        }
        let activ = routed.iter().map(|(result, offset)| result.drawn.activ.shift(0, *offset)).reduce(|a, b| a.union(&b)).unwrap();
        for (result, offset) in &mut routed {
            for stretched in self.match_buses(result, activ.x0 + activ.x1) {
                layout.add(Layer::Metal2, stretched.shift(0, *offset));
            }
        }
        let risers = self.risers(kit, activ)?;
        let cores = draw_risers(kit, &routed, &risers, &mut layout)?;
        let extent = cores.iter().fold(layout.bbox().unwrap_or(activ), |extent, core| extent.union(core));

        let region = device_layers(kit, self.polarity, activ, &mut layout)?;
        let ring = GuardRing {
            polarity: self.polarity,
            inner: region.union(&activ.grow(ring_clearance(kit)?)).union(&extent.grow(kit.nm("M1_b")? + kit.nm("Cnt_c")?)),
            net: self.polarity.body().to_string(),
        };
        let outline = ring.boundary(kit)?;
        layout.add(Layer::PrBoundary, outline);
        finish_risers(&risers, &cores, outline, &mut layout);
        ring.draw(kit, &mut layout)?;
        Ok(layout)
    }
}
