//! rhigh resistor of straight bars in series, a dummy bar at each end, inside a ptap ring.

use anyhow::{bail, Result};

use crate::kit::layers::{Cut, Layer, Metal};
use crate::kit::Kit;
use crate::route::{Axis, CutArray, Tracks};
use crate::views::{microns, CellViews, Device, Layout, Nm, Port, Rect};

use super::guard_ring::GuardRing;
use super::mos::{finish_risers, Edge, Riser, Spans};
use super::polarity::Polarity;

pub const MODEL: &str = "rhigh";

const A: &str = "a";
const B: &str = "b";
const VSS: &str = "vss";

#[derive(Debug, Clone)]
pub struct Resistor {
    pub name: String,
    pub w: Nm,
    /// Body length of one segment, between its two heads.
    pub l: Nm,
    /// Straight bars in series.
    pub segments: u32,
}

/// Rule values that draw one bar, all in nm.
#[derive(Debug, Clone)]
pub struct BarRules {
    pub min_width: Nm,
    pub min_length: Nm,
    pub space: Nm,
    pub implant_enclosure: Nm,
    pub block_enclosure: Nm,
    pub salicide_extension: Nm,
    /// SalBlock edge to contact, both least and greatest (Rhi.d).
    pub contact_gap: Nm,
    pub contact: Nm,
    pub poly_enclosure: Nm,
    pub metal1_endcap: Nm,
}

impl BarRules {
    pub fn from_kit(kit: &Kit) -> Result<BarRules> {
        Ok(BarRules {
            min_width: kit.nm("Rhi_a")?,
            min_length: kit.nm("Rhi_f")?,
            space: kit.nm("Gat_b")?,
            implant_enclosure: kit.nm("Rhi_c")?,
            block_enclosure: kit.nm("Rhi_e")?,
            salicide_extension: kit.nm("Sal_c")?,
            contact_gap: kit.nm("Rhi_d")?,
            contact: kit.nm("Cnt_a")?,
            poly_enclosure: kit.nm("Cnt_d")?,
            metal1_endcap: kit.nm("M1_c1")?,
        })
    }

    /// GatPoly beyond the body at each end: the SalBlock gap, one contact row and its poly enclosure.
    pub fn head(&self) -> Nm {
        self.contact_gap + self.contact + self.poly_enclosure
    }
}

/// One drawn bar: its body and the Metal1 pad over the contacts of each head.
#[derive(Debug, Clone, Copy)]
pub struct Bar {
    pub body: Rect,
    pub south: Rect,
    pub north: Rect,
}

impl Resistor {
    fn check(&self, kit: &Kit) -> Result<BarRules> {
        let name = &self.name;
        if self.segments == 0 {
            bail!("{name}: segments = 0, but a resistor needs at least one segment");
        }
        let grid = kit.grid();
        for (field, value) in [("w", self.w), ("l", self.l)] {
            if value.rem_euclid(grid) != 0 {
                bail!("{name}: {field} = {value} nm is off the {grid} nm grid");
            }
        }
        let rules = BarRules::from_kit(kit)?;
        if self.w < rules.min_width {
            bail!("{name}: w = {} nm is below the kit minimum of {} nm for {MODEL} (Rhi.a)", self.w, rules.min_width);
        }
        if self.l < rules.min_length {
            bail!("{name}: l = {} nm is below the kit minimum of {} nm for {MODEL} (Rhi.f)", self.l, rules.min_length);
        }
        Ok(rules)
    }

    /// Nets along the chain: `a`, the inner joins `n1` and on, then `b`.
    pub fn nodes(&self) -> Vec<String> {
        let mut nodes = vec![A.to_string()];
        nodes.extend((1..self.segments).map(|index| format!("n{index}")));
        nodes.push(B.to_string());
        nodes
    }

    /// Draws one bar with its left edge at `x0`: the body on PolyRes from y = 0 to l, and a GatPoly
    /// head at each end holding one row of contacts under a Metal1 pad.
    fn bar(&self, kit: &Kit, rules: &BarRules, x0: Nm, layout: &mut Layout) -> Result<Bar> {
        let contacts = CutArray::new(kit, Cut::Cont)?;
        let via1 = CutArray::new(kit, Cut::Via1)?;
        let (x1, head) = (x0 + self.w, rules.head());
        let body = Rect::new(x0, 0, x1, self.l);
        layout.add(Layer::PolyRes, body);

        // pads are tall enough to land a Via1 and wide enough for the Metal1 area
        let half_height = kit.snap_up((rules.contact / 2 + rules.metal1_endcap).max(via1.enclosed(true)? / 2));
        let least_width = kit.snap_up((kit.rule("M1_d")? * 1e6 / (2 * half_height) as f64).ceil() as Nm);
        let mut pads = Vec::new();
        for (poly, row) in [
            (Rect::new(x0, -head, x1, 0), -rules.contact_gap - rules.contact),
            (Rect::new(x0, self.l, x1, self.l + head), self.l + rules.contact_gap),
        ] {
            layout.add(Layer::GatPoly, poly);
            let region = Rect::new(x0 + rules.poly_enclosure, row, x1 - rules.poly_enclosure, row + rules.contact);
            let cuts = contacts.fill_some(region)?;
            for cut in &cuts {
                layout.add(Layer::Cont, *cut);
            }
            let span = cuts[cuts.len() - 1].x1 - cuts[0].x0 + 2 * rules.metal1_endcap;
            let width = span.max(via1.enclosed(true)?).max(least_width);
            let left = kit.snap_down((x0 + x1 - width) / 2);
            let cy = row + rules.contact / 2;
            let pad = Rect::new(left, cy - half_height, left + width, cy + half_height);
            layout.add(Layer::Metal1, pad);
            pads.push(pad);
        }
        Ok(Bar { body, south: pads[0], north: pads[1] })
    }

    /// Every bar from left to right, a dummy at each end, with the SalBlock, implants and EXTBlock
    /// over them. Returns the bars and the implant outline.
    pub fn bars(&self, kit: &Kit, layout: &mut Layout) -> Result<(Vec<Bar>, Rect)> {
        let rules = self.check(kit)?;
        let pitch = self.w + rules.space;
        let mut bars = Vec::new();
        for index in 0..self.segments as Nm + 2 {
            bars.push(self.bar(kit, &rules, index * pitch, layout)?);
        }
        let (first, last) = (bars[0].body, bars[bars.len() - 1].body);

        // SalBlock over the bodies alone, which puts each contact row Rhi.d from its edge
        layout.add(Layer::SalBlock, Rect::new(first.x0 - rules.salicide_extension, 0, last.x1 + rules.salicide_extension, self.l));

        // pSD and nSD must be identical (Rhi.b), and EXTBlock takes the same shape
        let reach = rules.implant_enclosure.max(rules.block_enclosure);
        let poly = Rect::new(first.x0, -rules.head(), last.x1, self.l + rules.head());
        let implant = poly.grow_xy(reach.max(rules.salicide_extension), reach);
        for layer in [Layer::PSd, Layer::NSd, Layer::ExtBlock] {
            layout.add(layer, implant);
        }
        Ok((bars, implant))
    }

    /// The pad of the head where `b` leaves: north after an odd number of segments, south after an even.
    fn b_end(&self, bars: &[Bar]) -> (Rect, Edge) {
        let bar = bars[self.segments as usize];
        if self.segments % 2 == 1 {
            (bar.north, Edge::North)
        } else {
            (bar.south, Edge::South)
        }
    }
}

/// Climbs from a head pad to the riser over the neighbouring dummy: Via1 on the pad, a Metal2 jog and a
/// Via2 onto Metal3. Returns the riser's span around its via.
fn climb(kit: &Kit, riser: &Riser, pad: Rect, layout: &mut Layout) -> Result<Rect> {
    let via1 = CutArray::new(kit, Cut::Via1)?;
    let via2 = CutArray::new(kit, Cut::Via2)?;
    let endcap = kit.nm("Vn_c1")?;
    let width = kit.nm(Metal::Metal2.width_rule())?;
    let (cx, cy) = (kit.snap_down(pad.centre().0), pad.centre().1);
    let lower = via1.one(cx, cy);
    let upper = via2.one(riser.x, cy);
    layout.add(Layer::Via1, lower);
    layout.add(Layer::Via2, upper);
    let low = kit.snap_down(cy - width / 2);
    layout.add(Layer::Metal2, Rect::new(lower.x0.min(upper.x0) - endcap, low, lower.x1.max(upper.x1) + endcap, low + width));
    let line = Tracks::new(kit, Metal::Metal3, Axis::Vertical)?.at(riser.x);
    Ok(line.line(0, upper.y0 - endcap, upper.y1 + endcap))
}

impl CellViews for Resistor {
    fn cell_name(&self) -> String {
        self.name.clone()
    }

    fn ports(&self) -> Result<Vec<Port>> {
        Ok(vec![Port::inout(A), Port::inout(B), Port::ground(VSS)])
    }

    /// One rhigh per segment, straight (b = 0), so the model adds both heads of every segment.
    /// The dummies have both ends on vss, which LVS drops.
    fn devices(&self, kit: &Kit) -> Result<Vec<Device>> {
        self.check(kit)?;
        let bar = |name: String, from: &str, to: &str| Device {
            name,
            nets: vec![from.to_string(), to.to_string(), VSS.to_string()],
            model: MODEL.to_string(),
            params: vec![
                ("w".to_string(), microns(self.w)),
                ("l".to_string(), microns(self.l)),
                ("b".to_string(), "0".to_string()),
                ("m".to_string(), "1".to_string()),
            ],
        };
        let nodes = self.nodes();
        let mut devices: Vec<Device> =
            nodes.windows(2).enumerate().map(|(index, ends)| bar(format!("XR{}", index + 1), &ends[0], &ends[1])).collect();
        for index in 1..=2 {
            devices.push(bar(format!("XRD{index}"), VSS, VSS));
        }
        Ok(devices)
    }

    fn layout(&self, kit: &Kit) -> Result<Layout> {
        let mut layout = Layout::default();
        let (bars, implant) = self.bars(kit, &mut layout)?;
        let last = bars.len() - 1;

        // joins at alternate ends, 1 to 2 at the north, 2 to 3 at the south
        for segment in 1..self.segments as usize {
            let (left, right) = (bars[segment], bars[segment + 1]);
            let join = if segment % 2 == 1 { left.north.union(&right.north) } else { left.south.union(&right.south) };
            layout.add(Layer::Metal1, join);
        }

        // a rises over the left dummy and leaves south, b over the right dummy toward the end where it stops
        let (b_pad, b_edge) = self.b_end(&bars);
        let over = |bar: &Bar| kit.snap_down(bar.body.centre().0);
        let risers = [Riser::new(A, over(&bars[0]), Edge::South), Riser::new(B, over(&bars[last]), b_edge)];
        let mut lines = Vec::new();
        for (riser, pad) in risers.iter().zip([bars[1].south, b_pad]) {
            lines.push(climb(kit, riser, pad, &mut layout)?);
        }
        let cores = Spans::new(kit, lines)?;

        // the ring's pSD keeps pSD.b and EXTB.c from the resistor's implants
        let extent = cores.iter().fold(layout.bbox().unwrap_or(implant), |extent, core| extent.union(core));
        let clearance = kit.nm("pSD_b")?.max(kit.nm("EXTB_c")?) + kit.nm("pSD_c1")?;
        let inner = implant.grow(clearance).union(&extent.grow(kit.nm("M1_b")? + kit.nm("Cnt_c")?));
        let ring = GuardRing { polarity: Polarity::N, inner, net: VSS.to_string() };
        let outline = ring.boundary(kit)?;
        layout.add(Layer::PrBoundary, outline);

        // dummy heads tie outward to the ring
        for pad in [bars[0].south, bars[0].north] {
            layout.add(Layer::Metal1, Rect::new(inner.x0, pad.y0, pad.x1, pad.y1));
        }
        for pad in [bars[last].south, bars[last].north] {
            layout.add(Layer::Metal1, Rect::new(pad.x0, pad.y0, inner.x1, pad.y1));
        }
        finish_risers(&risers, &cores, outline, &mut layout);
        ring.draw(kit, &mut layout)?;
        Ok(layout)
    }
}
