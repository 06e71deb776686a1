//! Common-centroid array of cap_cmim units with a ring of dummy units.

use anyhow::{bail, Result};

use crate::kit::Kit;
use crate::views::{microns, CellViews, Device, Layout, Netlist, Nm, Rect};

#[derive(Debug, Clone)]
pub struct CapArray {
    pub name: String,
    /// Units of A and of B.
    pub units: Vec<u32>,
    /// Side of one square MIM unit.
    pub unit: Nm,
}

pub const PORTS: [&str; 5] = ["a_top", "a_bot", "b_top", "b_bot", "vss"];

/// What one unit position holds.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Slot {
    A,
    B,
    Dummy,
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

    /// The signal a core column carries: B in the centre, A elsewhere.
    fn signal(&self, column: usize) -> Slot {
        if column == self.centre() {
            Slot::B
        } else {
            Slot::A
        }
    }

    /// A columns whose strap reaches down to the A bar; the others hang off their inner neighbour.
    fn reaches_bar(&self, column: usize) -> bool {
        self.at(column, 1) == Slot::A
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
    pub fn new(name: &str, units: &[u32], unit: Nm) -> CapArray {
        CapArray { name: name.to_string(), units: units.to_vec(), unit }
    }

    pub fn placement(&self) -> Result<Placement> {
        let (a, b) = match self.units[..] {
            [a, b] if a > 0 && b > 0 => (a as usize, b as usize),
            _ => bail!("{}: an array holds two capacitors of one unit or more, not {:?}", self.name, self.units),
        };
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
            bail!("{}: spare corners in the only A column on each side would cut it from the A bar", self.name);
        }
        if 2 * corner >= height {
            bail!("{}: {corner} spare units per corner leave no A unit in the outermost columns", self.name);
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
}

/// Rule values and the sizes built on them, in nm.
struct Geometry {
    grid: Nm,
    unit: Nm,
    pitch: Nm,
    plate: Nm,
    pad_inset: Nm,
    vmim: Nm,
    vmim_space: Nm,
    vmim_enclosure: Nm,
    top_via1: Nm,
    top_via1_plate: Nm,
    landing: Nm,
    landing_space: Nm,
    landing_to_mim: Nm,
    top_via2: Nm,
    top_via2_pad: Nm,
    cover: Nm,
    strap: Nm,
    strap_space: Nm,
    via: Nm,
    via_space: Nm,
    endcap: Nm,
    metal_space: Nm,
    track: Nm,
}

impl Geometry {
    fn new(kit: &Kit, unit: Nm) -> Result<Geometry> {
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

        // pitch: MIM space, wide Metal5 space between plates, TopMetal1 space between pads
        let plate = kit.nm("Mim_c")?;
        let pad_inset = kit.nm("Mim_d")?;
        let landing_space = kit.nm("TM1_b")?;
        let metal_space = kit.nm("Mn_e")?;
        let pitch =
            (unit + kit.nm("Mim_b")?).max(unit + 2 * plate + metal_space).max(unit - 2 * pad_inset + landing_space);

        let top_via1 = kit.nm("TV1_a")?;
        let vmim_enclosure = kit.nm("TV1_d")?;
        let top_via2 = kit.nm("TV2_a")?;
        let top_via2_pad = kit.nm("TV2_c")?;
        let strap = kit.nm("TM2_a")?;
        let cover = kit.snap_up((strap - top_via2 + 1) / 2).max(kit.nm("TV2_d")?);
        let landing = kit.nm("TM1_a")?.max(top_via2 + 2 * top_via2_pad).max(top_via1 + 2 * vmim_enclosure);

        // Via3 and Via4 keep the large-array space everywhere, and a Metal4 track holds two of them across.
        let via = kit.nm("Vn_a")?;
        let via_space = kit.nm("Vn_b1")?;
        let endcap = kit.nm("Vn_c1")?;
        let track = kit.snap_up(2 * via + via_space + 2 * endcap).max(kit.nm("Mn_a")?);

        let mut g = Geometry {
            grid,
            unit,
            pitch,
            plate,
            pad_inset,
            vmim: top_via1,
            vmim_space: kit.nm("TV1_b")?,
            vmim_enclosure,
            top_via1,
            top_via1_plate: kit.nm("TV1_c")?,
            landing,
            landing_space,
            landing_to_mim: kit.nm("Mim_e")?,
            top_via2,
            top_via2_pad,
            cover,
            strap,
            strap_space: kit.nm("TM2_b")?,
            via,
            via_space,
            endcap,
            metal_space,
            track,
        };
        if g.window_high() < g.window_low() {
            bail!("a {unit} nm unit cannot hold a TopVia2 on its TopMetal1 pad");
        }

        // small units also need the rows apart far enough for the A bar between the ring and the core
        let bar = g.ring_top() + 2 * g.strap_space + g.strap - (g.window_middle() - g.cover);
        g.pitch = kit.snap_up(g.pitch.max(bar));
        Ok(g)
    }

    fn snap(&self, value: Nm) -> Nm {
        value - value.rem_euclid(self.grid)
    }

    fn square(&self, cx: Nm, cy: Nm, side: Nm) -> Rect {
        let (x0, y0) = (self.snap(cx - side / 2), self.snap(cy - side / 2));
        Rect::new(x0, y0, x0 + side, y0 + side)
    }

    fn origin(&self, column: usize, row: usize) -> (Nm, Nm) {
        (column as Nm * self.pitch, row as Nm * self.pitch)
    }

    fn mim(&self, column: usize, row: usize) -> Rect {
        let (x, y) = self.origin(column, row);
        Rect::new(x, y, x + self.unit, y + self.unit)
    }

    /// Lowest, middle and highest offset of a TopVia2 corner inside its unit.
    fn window_low(&self) -> Nm {
        self.pad_inset + self.top_via2_pad
    }

    fn window_middle(&self) -> Nm {
        self.snap((self.unit - self.top_via2) / 2)
    }

    fn window_high(&self) -> Nm {
        self.unit - self.window_low() - self.top_via2
    }

    /// Top edge of the dummy TopMetal2 along the bottom ring, over the row's own origin.
    fn ring_top(&self) -> Nm {
        self.window_low() + self.top_via2 + self.cover
    }

    /// Height of the MIMs of the whole array, which also gives the point mirror y -> span - y.
    fn span(&self, placement: &Placement) -> Nm {
        (placement.rows() as Nm - 1) * self.pitch + self.unit
    }

    /// Left edge of a TopMetal2 line centred on the gap right of `column`.
    fn gap_line(&self, column: usize) -> Nm {
        let (x, _) = self.origin(column, 0);
        self.snap(x + self.unit + (self.pitch - self.unit) / 2 - self.strap / 2)
    }

    /// The TopVia2 of a unit. Ring vias sit towards the outside, clear of the signal bars, and the two dummies
    /// beside each exit line keep theirs away from it.
    fn top_via(&self, placement: &Placement, column: usize, row: usize) -> Rect {
        let (low, middle, high) = (self.window_low(), self.window_middle(), self.window_high());
        let centre = placement.centre();
        let top = placement.rows() - 1;
        let dx = match row {
            0 if column + 1 == centre => low,
            0 if column == centre => high,
            r if r == top && column == centre => low,
            r if r == top && column == centre + 1 => high,
            _ => middle,
        };
        let dy = if row == 0 {
            low
        } else if row == top {
            high
        } else {
            middle
        };
        let (x, y) = self.origin(column, row);
        Rect::new(x + dx, y + dy, x + dx + self.top_via2, y + dy + self.top_via2)
    }

    fn top_cover(&self, placement: &Placement, column: usize, row: usize) -> Rect {
        self.top_via(placement, column, row).grow(self.cover)
    }

    /// The Metal4 track under a column that carries its signal units or its dummies.
    fn track(&self, column: usize, signal: bool) -> (Nm, Nm) {
        let (x, _) = self.origin(column, 0);
        let centre = if signal { self.unit / 4 } else { 3 * self.unit / 4 };
        let x0 = self.snap(x + centre - self.track / 2);
        (x0, x0 + self.track)
    }
}

/// Fills `region` with a centred array of square vias; fails if not even one fits.
fn via_array(layout: &mut Layout, layer: &'static str, region: Rect, size: Nm, space: Nm, grid: Nm) -> Result<()> {
    let count = |length: Nm| ((length + space) / (size + space)).max(0);
    let (across, along) = (count(region.width()), count(region.height()));
    if across < 1 || along < 1 {
        bail!("{layer}: no via fits in {region:?}");
    }
    let start = |origin: Nm, length: Nm, n: Nm| {
        let first = origin + (length - n * (size + space) + space) / 2;
        first - first.rem_euclid(grid)
    };
    let x0 = start(region.x0, region.width(), across);
    let y0 = start(region.y0, region.height(), along);
    for i in 0..across {
        for j in 0..along {
            let x = x0 + i * (size + space);
            let y = y0 + j * (size + space);
            layout.add(layer, Rect::new(x, y, x + size, y + size));
        }
    }
    Ok(())
}

impl CellViews for CapArray {
    fn cell_name(&self) -> String {
        self.name.clone()
    }

    fn netlist(&self, kit: &Kit) -> Result<Netlist> {
        let units = self.units(kit)?;
        let size = vec![
            ("w".to_string(), microns(self.unit)),
            ("l".to_string(), microns(self.unit)),
            ("m".to_string(), "1".to_string()),
        ];
        let mut counts = [0; 3];
        let mut devices = Vec::new();
        for (slot, _) in units {
            let (index, letter, top, bottom) = match slot {
                Slot::A => (0, 'A', "a_top", "a_bot"),
                Slot::B => (1, 'B', "b_top", "b_bot"),
                Slot::Dummy => (2, 'D', "vss", "vss"),
            };
            counts[index] += 1;
            devices.push(Device {
                name: format!("XC{letter}{}", counts[index]),
                nets: vec![top.to_string(), bottom.to_string()],
                model: "cap_cmim".to_string(),
                params: size.clone(),
            });
        }
        Ok(Netlist { name: self.name.clone(), ports: PORTS.iter().map(|p| p.to_string()).collect(), devices })
    }

    fn layout(&self, kit: &Kit) -> Result<Layout> {
        let placement = self.placement()?;
        let g = Geometry::new(kit, self.unit)?;
        let mut layout = Layout::default();
        let columns = placement.columns();
        let rows = placement.rows();
        let centre = placement.centre();
        let last = columns - 1;
        let top = rows - 1;
        let span = g.span(&placement);

        // units: MIM on its own Metal5 plate, TopMetal1 pad with Vmim, one TopVia2. The pad must stay inside its
        // MIM (MIM.e checks TopMetal1 against every MIM edge), so each top plate leaves upwards through TopVia2.
        for column in 0..columns {
            for row in 0..rows {
                let mim = g.mim(column, row);
                layout.add("MIM.drawing", mim);
                layout.add("Metal5.drawing", mim.grow(g.plate));
                let pad = mim.grow(-g.pad_inset);
                layout.add("TopMetal1.drawing", pad);
                via_array(&mut layout, "Vmim.drawing", pad.grow(-g.vmim_enclosure), g.vmim, g.vmim_space, g.grid)?;
                layout.add("TopVia2.drawing", g.top_via(&placement, column, row));
            }
        }

        // vss stacks below both ring columns, each dropping one half of the dummy TopMetal2 onto its corner plate
        let landing_y1 = (-g.landing_to_mim).min(g.pad_inset - g.landing_space);
        let mut stack_covers = Vec::new();
        let mut bottom = -g.plate;
        for column in [0, last] {
            let (x, _) = g.origin(column, 0);
            let x0 = g.snap(x + g.unit / 2 - g.landing / 2);
            let landing = Rect::new(x0, landing_y1 - g.landing, x0 + g.landing, landing_y1);
            let (cx, cy) = landing.centre();
            let via2 = g.square(cx, cy, g.top_via2);
            let via1 = g.square(cx, cy, g.top_via1);
            let stub = via1.grow(g.top_via1_plate);
            layout.add("TopMetal1.drawing", landing);
            layout.add("TopVia2.drawing", via2);
            layout.add("TopVia1.drawing", via1);
            layout.add("Metal5.drawing", Rect::new(stub.x0, stub.y0, stub.x1, 0));
            stack_covers.push((column, via2.grow(g.cover)));
            bottom = bottom.min(via2.grow(g.cover).y0).min(landing.y0);
        }
        let top_edge = span - bottom;

        // A bar between the bottom ring and the core, B bar its mirror image at the top
        let lowest = g.ring_top() + g.strap_space;
        let highest = g.pitch + g.window_middle() - g.cover - g.strap_space;
        if highest - lowest < g.strap {
            bail!("{}: no room for the A bar between the ring and the core at a {} nm pitch", self.name, g.pitch);
        }
        let bar_y0 = g.snap((lowest + highest - g.strap) / 2);
        let bar_columns: Vec<usize> = (1..last).filter(|&c| c != centre && placement.reaches_bar(c)).collect();
        let (Some(&left), Some(&right)) = (bar_columns.first(), bar_columns.last()) else {
            bail!("{}: no A column reaches the A bar", self.name);
        };
        let a_bar = Rect::new(
            g.top_cover(&placement, left, 1).x0,
            bar_y0,
            g.top_cover(&placement, right, 1).x1,
            bar_y0 + g.strap,
        );
        let a_exit_x = g.gap_line(centre - 1);
        let b_exit_x = g.gap_line(centre);
        let b_bar = Rect::new(
            g.top_cover(&placement, centre, top - 1).x0,
            span - a_bar.y1,
            b_exit_x + g.strap,
            span - a_bar.y0,
        );
        layout.add("TopMetal2.drawing", a_bar);
        layout.add("TopMetal2.drawing", b_bar);

        // exit lines and top-plate pins
        let a_exit = Rect::new(a_exit_x, bottom, a_exit_x + g.strap, a_bar.y1);
        let b_exit = Rect::new(b_exit_x, b_bar.y0, b_exit_x + g.strap, top_edge);
        layout.add("TopMetal2.drawing", a_exit);
        layout.add("TopMetal2.drawing", b_exit);
        layout.pin("a_top", "TopMetal2.drawing", Rect::new(a_exit.x0, bottom, a_exit.x1, -g.plate));
        layout.pin("b_top", "TopMetal2.drawing", Rect::new(b_exit.x0, span + g.plate, b_exit.x1, top_edge));

        // signal straps; the outermost A columns, short of the bar, hang off their inner neighbours
        for column in 1..last {
            let signal = placement.signal(column);
            let Some(mut strap) = (0..rows)
                .filter(|&row| placement.at(column, row) == signal)
                .map(|row| g.top_cover(&placement, column, row))
                .reduce(|a, b| a.union(&b))
            else {
                continue;
            };
            if signal == Slot::B {
                strap = strap.union(&Rect::new(strap.x0, strap.y0, strap.x1, b_bar.y1));
            } else if placement.reaches_bar(column) {
                strap = strap.union(&Rect::new(strap.x0, a_bar.y0, strap.x1, strap.y1));
            } else {
                let inner = if column < centre { column + 1 } else { column - 1 };
                for row in (1..top).filter(|&row| placement.at(column, row) == Slot::A) {
                    let jumper = g.top_cover(&placement, column, row).union(&g.top_cover(&placement, inner, row));
                    layout.add("TopMetal2.drawing", jumper);
                }
            }
            layout.add("TopMetal2.drawing", strap);
        }

        // dummy top plates: ring columns down to their stacks, ring rows split by the exit lines, spare corners
        for (column, cover) in &stack_covers {
            let strap = (0..rows).map(|row| g.top_cover(&placement, *column, row)).fold(*cover, |a, b| a.union(&b));
            layout.add("TopMetal2.drawing", strap);
        }
        for (row, split) in [(0, centre - 1), (top, centre)] {
            for (from, to) in [(0, split), (split + 1, last)] {
                let segment = (from..=to)
                    .map(|column| g.top_cover(&placement, column, row))
                    .reduce(|a, b| a.union(&b))
                    .expect("a ring segment spans at least one column");
                layout.add("TopMetal2.drawing", segment);
            }
        }
        for (column, row) in placement.positions(Slot::Dummy) {
            if column == 0 || column == last || row == 0 || row == top {
                continue;
            }
            let side = if column < centre { 0 } else { last };
            let piece = g.top_cover(&placement, column, row).union(&g.top_cover(&placement, side, row));
            layout.add("TopMetal2.drawing", piece);
        }

        // bottom plates: Via4 onto the signal or the dummy Metal4 track of the column
        for column in 0..columns {
            for row in 0..rows {
                let (x0, x1) = g.track(column, placement.at(column, row) != Slot::Dummy);
                let mim = g.mim(column, row);
                let region = Rect::new(x0, mim.y0, x1, mim.y1).grow(-g.endcap);
                via_array(&mut layout, "Via4.drawing", region, g.via, g.via_space, g.grid)?;
            }
        }

        // Metal4 tracks: A drops onto a Metal3 bar below the array, the dummies run on to a Metal4 bar below that
        let a_bottom_y = (-g.plate - g.track, -g.plate);
        let vss_y = (a_bottom_y.0 - g.metal_space - g.track, a_bottom_y.0 - g.metal_space);
        let mut a_bottom: Option<Rect> = None;
        for column in 0..columns {
            let (x0, x1) = g.track(column, false);
            layout.add("Metal4.drawing", Rect::new(x0, vss_y.0, x1, g.mim(column, top).y1));
            if column == 0 || column == last {
                continue;
            }
            let signal = placement.signal(column);
            let signal_rows: Vec<usize> = (0..rows).filter(|&row| placement.at(column, row) == signal).collect();
            let (Some(&low), Some(&high)) = (signal_rows.first(), signal_rows.last()) else {
                continue;
            };
            let (x0, x1) = g.track(column, true);
            if signal == Slot::B {
                layout.add("Metal4.drawing", Rect::new(x0, g.mim(column, low).y0, x1, top_edge));
                layout.pin("b_bot", "Metal4.drawing", Rect::new(x0, span + g.plate, x1, top_edge));
                continue;
            }
            layout.add("Metal4.drawing", Rect::new(x0, a_bottom_y.0, x1, g.mim(column, high).y1));
            let landing = Rect::new(x0, a_bottom_y.0, x1, a_bottom_y.1);
            via_array(&mut layout, "Via3.drawing", landing.grow(-g.endcap), g.via, g.via_space, g.grid)?;
            a_bottom = Some(a_bottom.map_or(landing, |bar| bar.union(&landing)));
        }
        let Some(a_bottom) = a_bottom else {
            bail!("{}: no A column", self.name);
        };
        layout.add("Metal3.drawing", a_bottom);
        layout.pin("a_bot", "Metal3.drawing", a_bottom);
        let vss_bar = Rect::new(g.track(0, false).0, vss_y.0, g.track(last, false).1, vss_y.1);
        layout.add("Metal4.drawing", vss_bar);
        layout.pin("vss", "Metal4.drawing", vss_bar);
        Ok(layout)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn kit() -> Kit {
        Kit::open("ihp-sg13g2").expect("the kit opens under $PDK_ROOT")
    }

    fn cap_int() -> CapArray {
        CapArray::new("cap_int", &[16, 5], 5800)
    }

    #[test]
    fn both_centroids_sit_at_the_array_centre() {
        let kit = kit();
        let array = cap_int();
        let units = array.units(&kit).unwrap();
        let layout = array.layout(&kit).unwrap();
        let mut drawn: Vec<Rect> = layout.on("MIM.drawing").copied().collect();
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
        let netlist = cap_int().netlist(&kit()).unwrap();
        assert_eq!(netlist.ports, PORTS);
        let with = |nets: [&str; 2]| netlist.devices.iter().filter(|d| d.nets == nets).count();
        assert_eq!(with(["a_top", "a_bot"]), 16);
        assert_eq!(with(["b_top", "b_bot"]), 5);
        for device in &netlist.devices {
            assert_eq!(device.model, "cap_cmim");
            if device.name.starts_with("XCD") {
                assert_eq!(device.nets, ["vss", "vss"], "{}", device.name);
            }
        }
        assert_eq!(netlist.devices.len(), 7 * 7);
    }

    #[test]
    fn every_shape_sits_on_the_grid() {
        let kit = kit();
        cap_int().layout(&kit).unwrap().check_grid(kit.grid()).unwrap();
    }

    #[test]
    fn unplaceable_counts_are_refused() {
        let kit = kit();
        for units in [&[16, 3][..], &[8, 8], &[16], &[0, 5]] {
            let array = CapArray::new("odd", units, 5800);
            assert!(array.placement().is_err(), "{units:?}");
            assert!(array.layout(&kit).is_err(), "{units:?}");
            assert!(array.netlist(&kit).is_err(), "{units:?}");
        }
    }
}
