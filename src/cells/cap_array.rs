//! Common-centroid array of cap_cmim units in a ring of dummy units, every plate inside a grounded Metal5 mesh.

use std::sync::Arc;

use anyhow::{bail, Result};

use crate::cells::edge;
use crate::kit::layers::{Cut, Layer, Metal};
use crate::kit::Kit;
use crate::route::{landing, via_stack, CutArray};
use crate::views::{microns, Cell, CellViews, Device, Instance, Layout, Nm, Pin, Port, Rect, Transform};

#[derive(Debug, Clone)]
pub struct CapArray {
    pub name: String,
    /// Units of A and of B.
    pub units: Vec<u32>,
    /// What A and B are in the circuit ("cint", "cin"); the ports are named after them.
    pub roles: Vec<String>,
    /// Side of one square MIM unit.
    pub unit: Nm,
}

/// What one unit position holds.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Slot {
    A,
    B,
    Dummy,
}

/// A drawn shape and the net it belongs to.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Wire {
    pub net: String,
    pub layer: Layer,
    pub rect: Rect,
}

/// What every unit position holds alike, placed once per position: the MIM on its Metal5 bottom plate, the
/// TopMetal1 pad with its Vmim array, one TopVia2 in the middle and the TopMetal2 strap over the plate.
#[derive(Debug, Clone)]
pub struct CapUnit {
    /// Side of the square MIM.
    pub unit: Nm,
}

/// Net names inside the unit cell, top plate first as the MIM takes them.
pub const UNIT_TOP: &str = "top";
pub const UNIT_BOTTOM: &str = "bot";

impl CellViews for CapUnit {
    /// Named by its side ("cap_unit_5u8"), so arrays of one unit size share one cell.
    fn cell_name(&self) -> String {
        format!("cap_unit_{}", microns(self.unit).trim_end_matches('u').replace('.', "u"))
    }

    fn ports(&self) -> Result<Vec<Port>> {
        Ok(vec![Port::inout(UNIT_TOP), Port::inout(UNIT_BOTTOM)])
    }

    fn devices(&self, _kit: &Kit) -> Result<Vec<Device>> {
        Ok(vec![Device {
            name: "XC".to_string(),
            nets: vec![UNIT_TOP.to_string(), UNIT_BOTTOM.to_string()],
            model: "cap_cmim".to_string(),
            params: vec![
                ("w".to_string(), microns(self.unit)),
                ("l".to_string(), microns(self.unit)),
                ("m".to_string(), "1".to_string()),
            ],
        }])
    }

    /// The strap carries the top plate and the plate itself the bottom plate; both span the whole unit.
    fn layout(&self, kit: &Kit) -> Result<Layout> {
        let g = Geometry::new(kit, self.unit)?;
        let mut layout = Layout::default();
        for wire in g.unit(0, 0)? {
            layout.add(wire.layer, wire.rect);
            match (wire.net.as_str(), wire.layer) {
                (UNIT_TOP, Layer::TopMetal2) => layout.pin(UNIT_TOP, Metal::TopMetal2, wire.rect),
                (UNIT_BOTTOM, Layer::Metal5) => layout.pin(UNIT_BOTTOM, Metal::Metal5, wire.rect),
                _ => {}
            }
        }
        Ok(layout)
    }
}

/// Unit positions as `slots[column][row]`, row 0 at the bottom. B fills the centre column of the core and A the
/// columns on both sides; the outermost A columns hand their corner positions to dummies, and a ring of dummies
/// closes the whole.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Placement {
    pub slots: Vec<Vec<Slot>>,
}

impl Placement {
    pub fn columns(&self) -> usize {
        self.slots.len()
    }

    pub fn rows(&self) -> usize {
        self.slots[0].len()
    }

    pub fn centre(&self) -> usize {
        self.columns() / 2
    }

    pub fn at(&self, column: usize, row: usize) -> Slot {
        self.slots[column][row]
    }

    /// Positions holding `slot`, row by row from the bottom.
    pub fn positions(&self, slot: Slot) -> Vec<(usize, usize)> {
        let mut found = Vec::new();
        for row in 0..self.rows() {
            for column in 0..self.columns() {
                if self.at(column, row) == slot {
                    found.push((column, row));
                }
            }
        }
        found
    }

    /// Rendered map, top row first.
    pub fn map(&self) -> String {
        let mut text = String::new();
        for row in (0..self.rows()).rev() {
            let line: Vec<&str> = (0..self.columns())
                .map(|column| match self.at(column, row) {
                    Slot::A => "A",
                    Slot::B => "B",
                    Slot::Dummy => "d",
                })
                .collect();
            text.push_str(&line.join(" "));
            text.push('\n');
        }
        text
    }
}


impl CapArray {
    pub fn new(name: &str, units: &[u32], roles: &[&str], unit: Nm) -> CapArray {
        CapArray { name: name.to_string(), units: units.to_vec(), roles: roles.iter().map(|r| r.to_string()).collect(), unit }
    }

    fn role(&self, slot: Slot) -> Result<&str> {
        let index = match slot {
            Slot::A => 0,
            Slot::B => 1,
            Slot::Dummy => bail!("{}: dummies have no role", self.name),
        };
        let valid = |role: &str| {
            role.chars().next().is_some_and(|c| c.is_ascii_alphabetic())
                && role.chars().all(|c| c.is_ascii_alphanumeric() || c == '_')
                && role != "vss"
        };
        match &self.roles[..] {
            [a, b] if a != b && valid(a) && valid(b) => Ok(&self.roles[index]),
            _ => bail!(
                "{}: roles must name the two capacitors with distinct identifiers other than vss, not {:?}",
                self.name,
                self.roles
            ),
        }
    }

    /// Top-plate net of A or B, or vss for a dummy.
    pub fn top(&self, slot: Slot) -> Result<String> {
        Ok(match slot {
            Slot::Dummy => "vss".to_string(),
            _ => format!("{}_top", self.role(slot)?),
        })
    }

    /// Bottom-plate net of A or B, or vss for a dummy.
    pub fn bottom(&self, slot: Slot) -> Result<String> {
        Ok(match slot {
            Slot::Dummy => "vss".to_string(),
            _ => format!("{}_bot", self.role(slot)?),
        })
    }


    pub fn placement(&self) -> Result<Placement> {
        let (a, b) = match self.units[..] {
            [a, b] if a > 0 && b > 0 => (a as usize, b as usize),
            _ => bail!("{}: an array holds two capacitors of one unit or more, not {:?}", self.name, self.units),
        };
        if b < 2 {
            bail!("{}: B needs at least two units, so its column can reach its exit lines between units", self.name);
        }
        let height = b;
        let side = a.div_ceil(2 * height);
        let spare = 2 * side * height - a;
        if spare % 4 != 0 {
            bail!(
                "{}: {a} units of A in {} columns of {height} leave {spare} spare positions, which do not split over four corners",
                self.name,
                2 * side
            );
        }
        let corner = spare / 4;
        if corner > 0 && side < 2 {
            bail!("{}: spare corners in the only A column on each side would cut it from its exit line", self.name);
        }
        if height < 2 * corner + 2 {
            bail!("{}: {corner} spare units per corner leave fewer than two A units in the outermost columns", self.name);
        }

        let columns = 2 * side + 3;
        let rows = height + 2;
        let centre = columns / 2;
        let mut slots = vec![vec![Slot::Dummy; rows]; columns];
        for (column, column_slots) in slots.iter_mut().enumerate().take(columns - 1).skip(1) {
            let outermost = column == 1 || column == columns - 2;
            for (row, slot) in column_slots.iter_mut().enumerate().take(rows - 1).skip(1) {
                let spare_corner = outermost && (row <= corner || row > height - corner);
                *slot = if column == centre {
                    Slot::B
                } else if spare_corner {
                    Slot::Dummy
                } else {
                    Slot::A
                };
            }
        }
        Ok(Placement { slots })
    }

    /// Every unit's MIM with what it holds, in the order of `Placement::positions`.
    pub fn units(&self, kit: &Kit) -> Result<Vec<(Slot, Rect)>> {
        let placement = self.placement()?;
        let g = Geometry::new(kit, self.unit)?;
        let mut units = Vec::new();
        for slot in [Slot::A, Slot::B, Slot::Dummy] {
            for (column, row) in placement.positions(slot) {
                units.push((slot, g.mim(column, row)));
            }
        }
        Ok(units)
    }

    /// Bottom plate (the Metal5 under each MIM) of every unit, in the order of `units`.
    pub fn plates(&self, kit: &Kit) -> Result<Vec<(Slot, Rect)>> {
        let g = Geometry::new(kit, self.unit)?;
        Ok(self.units(kit)?.into_iter().map(|(slot, mim)| (slot, mim.grow(g.plate))).collect())
    }

    /// The vertical TopMetal2 lines between columns: column k's right-hand gap carries this top-plate slot.
    fn gap_slot(&self, placement: &Placement, gap: usize) -> Slot {
        let centre = placement.centre();
        let last = placement.columns() - 1;
        let side = (placement.columns() - 3) / 2;
        if gap + 1 == centre || gap == centre {
            Slot::B
        } else if (gap == 0 || gap + 1 == last) && side > 1 {
            Slot::Dummy
        } else {
            Slot::A
        }
    }

    /// Every drawn shape with its net, the unit's shapes at every position included.
    pub fn wiring(&self, kit: &Kit) -> Result<Vec<Wire>> {
        let placement = self.placement()?;
        let g = Geometry::new(kit, self.unit)?;
        let mut wires = Vec::new();
        for column in 0..placement.columns() {
            for row in 0..placement.rows() {
                let slot = placement.at(column, row);
                let (x, y) = g.origin(column, row);
                for wire in g.unit(x, y)? {
                    let net = if wire.net == UNIT_TOP { self.top(slot)? } else { self.bottom(slot)? };
                    wires.push(Wire { net, ..wire });
                }
            }
        }
        wires.extend(self.draw(kit)?.0);
        Ok(wires)
    }

    /// The unit cell and its place at every position, named and ordered as `units` lists them.
    pub fn placements(&self, kit: &Kit) -> Result<Vec<Instance>> {
        let unit = Arc::new(Cell::leaf(kit, &CapUnit { unit: self.unit })?);
        let g = Geometry::new(kit, self.unit)?;
        let mut counts = [0; 3];
        let mut placed = Vec::new();
        for (slot, mim) in self.units(kit)? {
            let (index, letter) = match slot {
                Slot::A => (0, 'A'),
                Slot::B => (1, 'B'),
                Slot::Dummy => (2, 'D'),
            };
            counts[index] += 1;
            // the unit cell starts at its plate's corner
            let plate = mim.grow(g.plate);
            placed.push(Instance::new(
                &format!("XC{letter}{}", counts[index]),
                &unit,
                Transform::translate(plate.x0, plate.y0),
                &[(UNIT_TOP, &self.top(slot)?), (UNIT_BOTTOM, &self.bottom(slot)?)],
            )?);
        }
        Ok(placed)
    }

    /// The shapes the array draws around its units, and the shapes among them that are pins.
    fn draw(&self, kit: &Kit) -> Result<(Vec<Wire>, Vec<Pin>)> {
        let placement = self.placement()?;
        let g = Geometry::new(kit, self.unit)?;
        let top_via2 = CutArray::new(kit, Cut::TopVia2)?;
        let via4s = CutArray::new(kit, Cut::Via4)?.spaced(g.via_space)?;
        let via3s = CutArray::new(kit, Cut::Via3)?.spaced(g.via_space)?;
        let mut wires = Vec::new();
        let mut pins = Vec::new();
        let mut add = |net: &str, layer: Layer, rect: Rect| wires.push(Wire { net: net.to_string(), layer, rect });
        let columns = placement.columns();
        let rows = placement.rows();
        let last = columns - 1;
        let top = rows - 1;
        let vss = "vss";
        let top_net = |column: usize, row: usize| self.top(placement.at(column, row));

        // grounded Metal5 mesh between the plates and a frame around them; the mesh lines are narrow and centred,
        // so the plates keep a wide space to them and little capacitance
        let plates = g.mim(0, 0).union(&g.mim(last, top)).grow(g.plate);
        let inner = plates.grow(g.shield_space);
        let outer = plates.grow(g.shield_space + g.band);
        add(vss, Layer::Metal5, Rect::new(outer.x0, outer.y0, outer.x1, inner.y0));
        add(vss, Layer::Metal5, Rect::new(outer.x0, inner.y1, outer.x1, outer.y1));
        for band in [Rect::new(outer.x0, inner.y0, inner.x0, inner.y1), Rect::new(inner.x1, inner.y0, outer.x1, inner.y1)] {
            add(vss, Layer::Metal5, band);
            pins.push(Pin { name: vss.to_string(), metal: Metal::Metal5, rect: band });
        }
        for gap in 0..last {
            let x0 = g.gap(gap).0 + g.shield_space;
            add(vss, Layer::Metal5, Rect::new(x0, inner.y0, x0 + g.shield, inner.y1));
        }
        for gap in 0..top {
            let y0 = g.gap(gap).0 + g.shield_space;
            add(vss, Layer::Metal5, Rect::new(inner.x0, y0, inner.x1, y0 + g.shield));
        }

        // dummy top plates of the ring rows drop onto the frame through TopMetal1 stacks beyond the array; each
        // stack's TopVia1 stands on a Metal5 landing of its own that joins the frame's band, since the band
        // alone does not cover the whole via where the units are small
        let south = g.stack_centre_below();
        let north = g.span(&placement) - south;
        let top_via1 = CutArray::new(kit, Cut::TopVia1)?;
        let metal5_enclosure = top_via1.enclosure(true)?;
        for column in 0..columns {
            let (cx, _) = g.centre(column, 0);
            for (row, cy) in [(0, south), (top, north)] {
                add(vss, Layer::Metal5, top_via1.one(cx, cy).grow(metal5_enclosure));
                for shape in via_stack(kit, Metal::Metal5, Metal::TopMetal2, cx, cy)? {
                    add(vss, shape.layer, shape.rect);
                }
                let plate = g.mim(column, row).grow(g.plate);
                let reach = top_via2.one(cx, cy).grow(g.cover);
                let (y0, y1) = if row == 0 { (reach.y0, plate.y0) } else { (plate.y1, reach.y1) };
                add(vss, Layer::TopMetal2, Rect::new(cx - g.strap / 2, y0, cx - g.strap / 2 + g.strap, y1));
            }
        }
        let stack_reach = top_via2.one(0, south).grow(g.cover).y0;

        // the units' straps join a like neighbour across the gap
        for column in 0..columns {
            let (cx, _) = g.centre(column, 0);
            let (x0, x1) = (cx - g.strap / 2, cx - g.strap / 2 + g.strap);
            for row in 0..rows {
                if row < top && top_net(column, row)? == top_net(column, row + 1)? {
                    let (y0, y1) = g.gap(row);
                    add(&top_net(column, row)?, Layer::TopMetal2, Rect::new(x0, y0, x1, y1));
                }
            }
        }

        // exit lines in the gaps between columns, outside every plate; A's lines meet in a bar below the array
        let a_bar_y1 = stack_reach - g.strap_space;
        let a_bar_y0 = a_bar_y1 - g.strap;
        let north_edge = g.span(&placement) - stack_reach;
        let mut a_lines = Vec::new();
        for gap in 0..last {
            let slot = self.gap_slot(&placement, gap);
            let (x0, x1) = g.line(gap);

            // jumpers from a column to its gap line wherever the column runs on across a gap row
            let mut jumpers = Vec::new();
            for row in 0..top {
                for column in [gap, gap + 1] {
                    let (here, above) = (placement.at(column, row), placement.at(column, row + 1));
                    if here != slot || above != slot {
                        continue;
                    }
                    let (cx, _) = g.centre(column, 0);
                    let (y0, y1) = g.gap(row);
                    let jumper = if column == gap {
                        Rect::new(cx - g.strap / 2, y0, x1, y1)
                    } else {
                        Rect::new(x0, y0, cx - g.strap / 2 + g.strap, y1)
                    };
                    add(&self.top(slot)?, Layer::TopMetal2, jumper);
                    jumpers.push(jumper);
                }
            }

            // a line ends at its last jumper, the A bar or the north edge, whichever is outermost
            let (Some(lowest), Some(highest)) = (jumpers.iter().map(|j| j.y0).min(), jumpers.iter().map(|j| j.y1).max()) else {
                bail!("{}: the line in gap {gap} meets no column", self.name);
            };
            let (y0, y1) = match slot {
                Slot::Dummy => (lowest, highest),
                Slot::B => (lowest, north_edge),
                Slot::A => (a_bar_y0, north_edge),
            };
            let line = Rect::new(x0, y0, x1, y1);
            add(&self.top(slot)?, Layer::TopMetal2, line);
            if slot != Slot::Dummy {
                pins.push(Pin { name: self.top(slot)?, metal: Metal::TopMetal2, rect: line });
            }
            if slot == Slot::A {
                a_lines.push(line);
            }
        }
        let (Some(first), Some(end)) = (a_lines.first(), a_lines.last()) else {
            bail!("{}: no exit line for A", self.name);
        };
        let a_top_bar = Rect::new(first.x0, a_bar_y0, end.x1, a_bar_y1);
        add(&self.top(Slot::A)?, Layer::TopMetal2, a_top_bar);

        // A signal track ends in the gap above its column's last signal unit; the piece beyond runs on under
        // the dummies on vss, so that every plate keeps the same Metal4 and no plate net reaches under a dummy.
        let last_signal = |column: usize| (0..rows).rev().find(|&row| placement.at(column, row) != Slot::Dummy);
        let split = |row: usize| {
            let (y0, y1) = g.gap(row);
            let middle = g.kit.snap_down((y0 + y1) / 2);
            (middle - g.track_space / 2, middle - g.track_space / 2 + g.track_space)
        };

        // bottom plates: Via4 onto the signal or the dummy Metal4 track of the column; a dummy above the split
        // lands on both
        let centre = placement.centre();
        for column in 0..columns {
            for row in 0..rows {
                let slot = placement.at(column, row);
                let mim = g.mim(column, row);
                let beyond = last_signal(column).is_some_and(|last| row > last);
                let tracks: &[bool] = match (slot, beyond) {
                    (Slot::Dummy, true) => &[true, false],
                    (Slot::Dummy, false) => &[false],
                    _ => &[true],
                };
                for &signal in tracks {
                    let (x0, x1) = g.track(column, signal);
                    for via in via4s.fill_some(Rect::new(x0, mim.y0, x1, mim.y1).grow(-g.endcap))? {
                        add(&self.bottom(slot)?, Layer::Via4, via);
                    }
                }
            }
        }

        // The south edge keeps the margin of A's TopMetal2 bar, and the bottom-plate pins end at their own
        // margins from it: A's Metal3 bar and B's Metal4 exit.
        let band = Rect::new(outer.x0, outer.y0, outer.x1, inner.y0);
        let a_columns: Vec<usize> = (1..last).filter(|&column| column != centre).collect();
        let (Some(&first_a), Some(&last_a)) = (a_columns.first(), a_columns.last()) else {
            bail!("{}: no A column", self.name);
        };
        let south_margin = |layer: Layer, rect: Rect| -> Result<Nm> { Ok(edge::side_margins(kit, layer, rect)?[1]) };
        let floor = a_top_bar.y0 - south_margin(Layer::TopMetal2, a_top_bar)?;
        let (bar_x0, bar_x1) = (g.track(first_a, true).0, g.track(last_a, true).1);
        let bar_y0 = floor + south_margin(Layer::Metal3, Rect::new(bar_x0, floor, bar_x1, floor + g.track))?;
        let a_bar = Rect::new(bar_x0, bar_y0, bar_x1, bar_y0 + g.track);
        if a_bar.y1 + g.track > band.y0 {
            bail!("{}: no room for A's Metal3 risers between its bar and the frame", self.name);
        }
        add(&self.bottom(Slot::A)?, Layer::Metal3, a_bar);
        pins.push(Pin { name: self.bottom(Slot::A)?, metal: Metal::Metal3, rect: a_bar });

        // Metal4 tracks under every unit. Dummy tracks land on the frame. A's tracks drop through Via3 onto
        // Metal3 risers above the bar, so that no A Metal4 comes below the shields beside B's exit.
        for column in 0..columns {
            let ring = column == 0 || column == last;
            for signal in [true, false] {
                let (x0, x1) = g.track(column, signal);
                let slot = if !signal || ring { Slot::Dummy } else if column == centre { Slot::B } else { Slot::A };
                let net = self.bottom(slot)?;
                if slot == Slot::Dummy {
                    // The dummy tracks either side of B's exit run on below the frame and stop at A's Metal3 bar
                    // without crossing it, to shield the two capacitors' exits from each other. The others end
                    // on the frame, where they land.
                    let shield = !signal && (column + 1 == centre || column == centre);
                    let y0 = if shield { a_bar.y1 } else { band.y0 };
                    add(&net, Layer::Metal4, Rect::new(x0, y0, x1, plates.y1));
                } else {
                    // the stub below the frame is B's exit or A's drop onto its riser; the rest runs under the units
                    let exit = if slot == Slot::B {
                        let reach = Rect::new(x0, floor, x1, band.y0);
                        Rect::new(x0, floor + south_margin(Layer::Metal4, reach)?, x1, band.y0)
                    } else {
                        Rect::new(x0, a_bar.y1, x1, band.y0)
                    };
                    add(&net, Layer::Metal4, exit);
                    match last_signal(column) {
                        Some(last) if last < top => {
                            let (end, start) = split(last);
                            add(&net, Layer::Metal4, Rect::new(x0, band.y0, x1, end));
                            add(vss, Layer::Metal4, Rect::new(x0, start, x1, plates.y1));
                        }
                        _ => add(&net, Layer::Metal4, Rect::new(x0, band.y0, x1, plates.y1)),
                    }
                    if slot == Slot::B {
                        pins.push(Pin { name: net.clone(), metal: Metal::Metal4, rect: exit });
                    }
                }
                match slot {
                    Slot::Dummy => {
                        let landing = Rect::new(x0, band.y0, x1, band.y1).grow(-g.endcap);
                        for via in via4s.fill_some(landing)? {
                            add(vss, Layer::Via4, via);
                        }
                    }
                    Slot::A => {
                        let riser = Rect::new(x0, a_bar.y1, x1, a_bar.y1 + g.track);
                        add(&net, Layer::Metal3, riser);
                        for via in via3s.fill_some(riser.grow(-g.endcap))? {
                            add(&net, Layer::Via3, via);
                        }
                    }
                    Slot::B => {}
                }
            }
        }
        Ok((wires, pins))
    }

    /// The cell outline: the least rectangle that every shape keeps its edge margin from.
    pub fn outline(&self, kit: &Kit) -> Result<Rect> {
        let wires = self.wiring(kit)?;
        match edge::least_outline(kit, wires.iter().map(|wire| (wire.layer, wire.rect)))? {
            Some(outline) => Ok(outline),
            None => bail!("{}: nothing drawn", self.name),
        }
    }
}

/// A pin must end exactly at its edge margin on one side of the outline, as the risers of the ring cells do.
fn check_pin(kit: &Kit, cell: &str, pin: &Pin, outline: Rect) -> Result<()> {
    let r = pin.rect;
    let gaps = [r.x0 - outline.x0, r.y0 - outline.y0, outline.x1 - r.x1, outline.y1 - r.y1];
    let margins = edge::side_margins(kit, pin.metal.layer(), r)?;
    if !gaps.into_iter().zip(margins).any(|(gap, margin)| gap == margin) {
        bail!("{cell}: pin {} at {r:?} does not reach the edge margin", pin.name);
    }
    Ok(())
}

/// Rule values and the sizes built on them, in nm.
struct Geometry<'k> {
    kit: &'k Kit,
    unit: Nm,
    pitch: Nm,
    plate: Nm,
    pad_inset: Nm,
    vmim_enclosure: Nm,
    landing: Nm,
    landing_space: Nm,
    landing_to_mim: Nm,
    cover: Nm,
    strap: Nm,
    strap_space: Nm,
    via_space: Nm,
    endcap: Nm,
    track_space: Nm,
    shield: Nm,
    shield_space: Nm,
    band: Nm,
    track: Nm,
}

impl<'k> Geometry<'k> {
    fn new(kit: &'k Kit, unit: Nm) -> Result<Geometry<'k>> {
        let grid = kit.grid();
        if unit % grid != 0 {
            bail!("unit side {unit} nm is off the {grid} nm grid");
        }
        if unit < kit.nm("Mim_a")? {
            bail!("unit side {unit} nm is below the MIM minimum width");
        }
        if (unit as f64 / 1000.0).powi(2) > kit.rule("Mim_g")? {
            bail!("a {unit} nm unit exceeds the largest MIM area of one device");
        }

        let plate = kit.nm("Mim_c")?;
        let pad_inset = kit.nm("Mim_d")?;
        let landing_space = kit.nm("TM1_b")?;
        let metal_space = kit.nm("Mn_e")?;
        let strap = kit.nm("TM2_a")?;
        let strap_space = kit.nm("TM2_b")?;
        let shield = kit.nm("Mn_a")?;

        // pitch: a TopMetal2 line and a Metal5 shield fit between two plates, and a line clears the straps
        let pitch = (unit + kit.nm("Mim_b")?)
            .max(unit + 2 * plate + strap.max(2 * metal_space + shield))
            .max(2 * (strap + strap_space))
            .max(unit - 2 * pad_inset + landing_space);

        let top_via1 = CutArray::new(kit, Cut::TopVia1)?;
        let top_via1_plate = top_via1.enclosure(true)?;
        let vmim_enclosure = CutArray::new(kit, Cut::Vmim)?.enclosure(false)?;
        let top_via2 = CutArray::new(kit, Cut::TopVia2)?;
        let cover = kit.snap_up((strap - top_via2.size + 1) / 2).max(top_via2.enclosure(false)?);
        // the TopMetal1 landing of a ring stack, from Metal5 up to TopMetal2
        let landing = landing(kit, Metal::TopMetal1, Some(Cut::TopVia1), Some(Cut::TopVia2))?;

        // Via3 and Via4 keep the large-array space everywhere, and a Metal4 track holds two of them across
        let via = kit.nm("Vn_a")?;
        let via_space = kit.nm("Vn_b1")?;
        let endcap = kit.nm("Vn_c1")?;
        let track = kit.snap_up(2 * via + via_space + 2 * endcap).max(kit.nm("Mn_a")?);

        let mut g = Geometry {
            kit,
            unit,
            pitch: kit.snap_up(pitch),
            plate,
            pad_inset,
            vmim_enclosure,
            landing,
            landing_space,
            landing_to_mim: kit.nm("Mim_e")?,
            cover,
            strap,
            strap_space,
            via_space,
            endcap,
            track_space: metal_space,
            shield,
            shield_space: 0,
            band: 0,
            track,
        };
        if unit - 2 * pad_inset < top_via2.enclosed(true)? {
            bail!("a {unit} nm unit cannot hold a TopVia2 on its TopMetal1 pad");
        }

        // the frame's outer edge reaches as far out as the Metal5 landings of the ring stacks
        let stack = g.stack_centre_below();
        let reach = -(stack - top_via1.size / 2 - top_via1_plate);
        let (x0, x1) = g.gap(0);
        g.shield_space = kit.snap_down((x1 - x0 - shield) / 2);
        if g.shield_space < metal_space {
            bail!("a {unit} nm unit leaves no room for a shield between its plates");
        }
        g.band = kit.snap_up(reach - plate - g.shield_space).max(shield);
        Ok(g)
    }


    fn origin(&self, column: usize, row: usize) -> (Nm, Nm) {
        (column as Nm * self.pitch, row as Nm * self.pitch)
    }

    fn mim(&self, column: usize, row: usize) -> Rect {
        let (x, y) = self.origin(column, row);
        Rect::new(x, y, x + self.unit, y + self.unit)
    }

    /// The unit drawn with its MIM's corner at (x, y), on the nets `UNIT_TOP` and `UNIT_BOTTOM`.
    fn unit(&self, x: Nm, y: Nm) -> Result<Vec<Wire>> {
        let vmims = CutArray::new(self.kit, Cut::Vmim)?;
        let top_via2 = CutArray::new(self.kit, Cut::TopVia2)?;
        let mim = Rect::new(x, y, x + self.unit, y + self.unit);
        let plate = mim.grow(self.plate);
        let pad = mim.grow(-self.pad_inset);
        let (cx, cy) = (self.kit.snap_down(x + self.unit / 2), self.kit.snap_down(y + self.unit / 2));
        let wire = |net: &str, layer: Layer, rect: Rect| Wire { net: net.to_string(), layer, rect };

        let mut wires = vec![
            wire(UNIT_TOP, Layer::Mim, mim),
            wire(UNIT_BOTTOM, Layer::Metal5, plate),
            wire(UNIT_TOP, Layer::TopMetal1, pad),
        ];
        for via in vmims.fill_some(pad.grow(-self.vmim_enclosure))? {
            wires.push(wire(UNIT_TOP, Layer::Vmim, via));
        }
        wires.push(wire(UNIT_TOP, Layer::TopVia2, top_via2.one(cx, cy)));
        let strap = cx - self.strap / 2;
        wires.push(wire(UNIT_TOP, Layer::TopMetal2, Rect::new(strap, plate.y0, strap + self.strap, plate.y1)));
        Ok(wires)
    }

    fn centre(&self, column: usize, row: usize) -> (Nm, Nm) {
        let (x, y) = self.origin(column, row);
        (self.kit.snap_down(x + self.unit / 2), self.kit.snap_down(y + self.unit / 2))
    }

    /// The free space between plate `index` and the next one, along either axis.
    fn gap(&self, index: usize) -> (Nm, Nm) {
        let (x, _) = self.origin(index, 0);
        (x + self.unit + self.plate, x + self.pitch - self.plate)
    }

    /// A TopMetal2 line centred in the gap right of `column`.
    fn line(&self, column: usize) -> (Nm, Nm) {
        let (x0, x1) = self.gap(column);
        let start = self.kit.snap_down((x0 + x1 - self.strap) / 2);
        (start, start + self.strap)
    }

    /// Height of the MIMs of the whole array, which also gives the point mirror y -> span - y.
    fn span(&self, placement: &Placement) -> Nm {
        (placement.rows() as Nm - 1) * self.pitch + self.unit
    }

    /// Centre of a ring stack below row 0: its TopMetal1 landing keeps clear of the MIM and of the unit pads.
    fn stack_centre_below(&self) -> Nm {
        let landing_top = (-self.landing_to_mim).min(self.pad_inset - self.landing_space);
        self.kit.snap_down(landing_top - self.landing / 2)
    }

    /// The Metal4 track under a column that carries its signal units or its dummies.
    fn track(&self, column: usize, signal: bool) -> (Nm, Nm) {
        let (x, _) = self.origin(column, 0);
        let centre = if signal { self.unit / 4 } else { 3 * self.unit / 4 };
        let x0 = self.kit.snap_down(x + centre - self.track / 2);
        (x0, x0 + self.track)
    }
}

impl CellViews for CapArray {
    fn cell_name(&self) -> String {
        self.name.clone()
    }

    /// Both plates of both capacitors pass signals either way; vss holds the dummies and the shield.
    fn ports(&self) -> Result<Vec<Port>> {
        let plates = [self.top(Slot::A)?, self.bottom(Slot::A)?, self.top(Slot::B)?, self.bottom(Slot::B)?];
        Ok(plates.iter().map(|plate| Port::inout(plate)).chain([Port::ground("vss")]).collect())
    }

    /// The capacitors are the placed units; the array adds no device of its own.
    /// The MIMs belong to the placed unit cells, so the array's own netlist holds none; counts that do
    /// not place and roles that do not name two capacitors are still refused here.
    fn devices(&self, _kit: &Kit) -> Result<Vec<Device>> {
        self.placement()?;
        self.role(Slot::A)?;
        Ok(Vec::new())
    }

    fn instances(&self, kit: &Kit) -> Result<Vec<Instance>> {
        self.placements(kit)
    }

    /// Top plates leave at the north edge, toward the amplifier's input, on TopMetal2; bottom plates leave at
    /// the south edge on Metal3 (A) and Metal4 (B); vss is the Metal5 frame on the west and east edges. Every
    /// pin ends at its edge margin inside the outline.
    fn layout(&self, kit: &Kit) -> Result<Layout> {
        let (wires, pins) = self.draw(kit)?;
        let mut layout = Layout::default();
        for wire in &wires {
            layout.add(wire.layer, wire.rect);
        }
        let outline = self.outline(kit)?;
        layout.add(Layer::PrBoundary, outline);
        for pin in &pins {
            check_pin(kit, &self.name, pin, outline)?;
        }
        layout.pins = pins;
        Ok(layout)
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::views::Cell;

    use crate::kit::test_kit as kit;

    fn cap_int() -> CapArray {
        CapArray::new("cap_int", &[16, 5], &["cint", "cin"], 5800)
    }

    #[test]
    fn both_centroids_sit_at_the_array_centre() {
        let kit = kit();
        let array = cap_int();
        let units = array.units(&kit).unwrap();
        let wires = array.wiring(&kit).unwrap();
        let mut drawn: Vec<Rect> = wires.iter().filter(|wire| wire.layer == Layer::Mim).map(|wire| wire.rect).collect();
        let mut listed: Vec<Rect> = units.iter().map(|(_, rect)| *rect).collect();
        drawn.sort_by_key(|r| (r.x0, r.y0));
        listed.sort_by_key(|r| (r.x0, r.y0));
        assert_eq!(drawn, listed);

        // doubled coordinates keep the centres whole
        let outline = listed.iter().copied().reduce(|a, b| a.union(&b)).unwrap();
        let (cx, cy) = (outline.x0 + outline.x1, outline.y0 + outline.y1);
        for slot in [Slot::A, Slot::B] {
            let members: Vec<&Rect> = units.iter().filter(|(s, _)| *s == slot).map(|(_, r)| r).collect();
            let dx: Nm = members.iter().map(|r| r.x0 + r.x1 - cx).sum();
            let dy: Nm = members.iter().map(|r| r.y0 + r.y1 - cy).sum();
            assert_eq!((dx, dy), (0, 0), "{slot:?} is off centre");
        }
    }

    #[test]
    fn cap_int_keeps_its_map() {
        let expected = "\
d d d d d d d
d d A B A d d
d A A B A A d
d A A B A A d
d A A B A A d
d d A B A d d
d d d d d d d
";
        assert_eq!(cap_int().placement().unwrap().map(), expected);
    }

    #[test]
    fn ring_of_dummies_is_complete() {
        let placement = cap_int().placement().unwrap();
        let (columns, rows) = (placement.columns(), placement.rows());
        for column in 0..columns {
            for row in 0..rows {
                if column == 0 || row == 0 || column == columns - 1 || row == rows - 1 {
                    assert_eq!(placement.at(column, row), Slot::Dummy, "({column}, {row})");
                }
            }
        }
        assert_eq!(placement.positions(Slot::A).len(), 16);
        assert_eq!(placement.positions(Slot::B).len(), 5);
    }

    #[test]
    fn netlist_has_signal_units_top_plate_first_and_dummies_on_vss() {
        let netlist = Cell::leaf(&kit(), &cap_int()).unwrap();
        assert_eq!(netlist.port_names(), ["cint_top", "cint_bot", "cin_top", "cin_bot", "vss"]);
        assert!(netlist.devices.is_empty());
        let with = |nets: [&str; 2]| netlist.instances.iter().filter(|i| i.nets == nets).count();
        assert_eq!(with(["cint_top", "cint_bot"]), 16);
        assert_eq!(with(["cin_top", "cin_bot"]), 5);
        for instance in &netlist.instances {
            assert_eq!(instance.cell.name, "cap_unit_5u8");
            if instance.name.starts_with("XCD") {
                assert_eq!(instance.nets, ["vss", "vss"], "{}", instance.name);
            }
        }
        assert_eq!(netlist.instances.len(), 7 * 7);

        let unit = &netlist.instances[0].cell;
        assert_eq!(unit.port_names(), ["top", "bot"]);
        let [capacitor] = &unit.devices[..] else { panic!("{:?}", unit.devices) };
        assert_eq!((capacitor.model.as_str(), &capacitor.nets[..]), ("cap_cmim", &["top".to_string(), "bot".to_string()][..]));
        assert_eq!(capacitor.params, [("w".into(), "5.8u".into()), ("l".into(), "5.8u".into()), ("m".into(), "1".into())]);
    }

    #[test]
    fn unit_cells_are_named_by_their_side() {
        for (side, name) in [(5800, "cap_unit_5u8"), (3500, "cap_unit_3u5"), (5000, "cap_unit_5"), (5805, "cap_unit_5u805")] {
            assert_eq!(CapUnit { unit: side }.cell_name(), name);
        }
    }

    #[test]
    fn every_shape_sits_on_the_grid() {
        let kit = kit();
        cap_int().layout(&kit).unwrap().check_grid(kit.grid()).unwrap();
    }

    #[test]
    fn a_pin_must_end_exactly_at_its_edge_margin() {
        let kit = kit();
        let outline = Rect::new(0, 0, 20_000, 20_000);
        let pin = |metal: Metal, rect: Rect| Pin { name: "cin_bot".into(), metal, rect };
        // Mn.b 0.21 um gives Metal4 105 nm; a bar 0.77 um tall keeps Mn.e 0.24 um less that on its long side
        for (metal, rect, fits) in [
            (Metal::Metal4, Rect::new(5_000, 105, 5_770, 9_000), true),
            (Metal::Metal4, Rect::new(5_000, 100, 5_770, 9_000), false),
            (Metal::Metal4, Rect::new(5_000, 110, 5_770, 9_000), false),
            (Metal::Metal3, Rect::new(2_000, 135, 18_000, 905), true),
            (Metal::Metal3, Rect::new(2_000, 105, 18_000, 875), false),
            (Metal::TopMetal2, Rect::new(2_000, 9_000, 4_000, 19_000), true),
            (Metal::TopMetal2, Rect::new(2_000, 9_000, 4_000, 19_005), false),
        ] {
            let checked = check_pin(&kit, "cap", &pin(metal, rect), outline);
            assert_eq!(checked.is_ok(), fits, "{metal:?} {rect:?}");
            if let Err(error) = checked {
                assert!(error.to_string().contains("cap: pin cin_bot at"), "{error}");
                assert!(error.to_string().contains("does not reach the edge margin"), "{error}");
            }
        }
    }

    #[test]
    fn unplaceable_counts_are_refused() {
        let kit = kit();
        for units in [&[16, 3][..], &[8, 8], &[16], &[0, 5]] {
            let array = CapArray::new("odd", units, &["cint", "cin"], 5800);
            assert!(array.placement().is_err(), "{units:?}");
            assert!(array.layout(&kit).is_err(), "{units:?}");
            assert!(array.devices(&kit).is_err(), "{units:?}");
        }
    }
}
