//! A closed ring of tie diffusion with contacts and Metal1: ptap in the substrate, ntap inside an NWell.

use anyhow::{bail, Result};

use crate::kit::layers::{Cut, Layer, Metal};
use crate::kit::Kit;
use crate::route::CutArray;
use crate::views::{CellViews, Device, Layout, Nm, Port, Rect};

use super::polarity::Polarity;

#[derive(Debug, Clone)]
pub struct GuardRing {
    /// The devices it guards: ptap for N, ntap for P.
    pub polarity: Polarity,
    /// The free area inside the ring.
    pub inner: Rect,
    pub net: String,
}

impl GuardRing {
    pub fn width(kit: &Kit) -> Result<Nm> {
        Ok(kit.nm("Cnt_a")? + 2 * kit.nm("Cnt_c")?)
    }

    /// The four sides of the ring's diffusion, the top and bottom ones running across the corners.
    pub fn sides(&self, kit: &Kit) -> Result<[Rect; 4]> {
        let width = GuardRing::width(kit)?;
        let i = self.inner;
        let o = i.grow(width);
        Ok([
            Rect::new(o.x0, o.y0, o.x1, i.y0),
            Rect::new(o.x0, i.y1, o.x1, o.y1),
            Rect::new(o.x0, i.y0, i.x0, i.y1),
            Rect::new(i.x1, i.y0, o.x1, i.y1),
        ])
    }

    /// The outer edge of everything the ring draws, well included.
    pub fn outline(&self, kit: &Kit) -> Result<Rect> {
        let outer = self.inner.grow(GuardRing::width(kit)?);
        Ok(match self.polarity {
            Polarity::N => outer.grow(kit.nm("pSD_c1")?),
            Polarity::P => outer.grow(kit.nm("NW_e")?),
        })
    }

    /// Room between the ring's outermost layer and the cell outline. Each cell keeps half of every
    /// space that its ring layers need from a neighbour's ring layers, so any two ring cells of
    /// either polarity can be placed edge to edge.
    pub fn margin(kit: &Kit, polarity: Polarity) -> Result<Nm> {
        let half = |key: &str| -> Result<Nm> { Ok(kit.snap_up((kit.nm(key)? + 1) / 2)) };
        let (outer, tie_inset, tie_rules) = match polarity {
            // pSD outermost; the ptap Activ and its Metal1 sit pSD.c1 further in
            Polarity::N => (half("pSD_b")?.max(half("pSD_d1")?), kit.nm("pSD_c1")?, [half("NW_f")?, half("Act_b")?, half("M1_b")?]),
            // NWell outermost; the ntap Activ and its Metal1 sit NW.e further in
            Polarity::P => (half("NW_b")?.max(half("NW_f")?), kit.nm("NW_e")?, [half("pSD_d1")?, half("Act_b")?, half("M1_b")?]),
        };
        Ok(tie_rules.iter().fold(outer, |margin, rule| margin.max(rule - tie_inset)))
    }

    /// The cell outline around a ring: its outer layers grown by the margin.
    pub fn boundary(&self, kit: &Kit) -> Result<Rect> {
        Ok(self.outline(kit)?.grow(GuardRing::margin(kit, self.polarity)?))
    }

    pub fn draw(&self, kit: &Kit, layout: &mut Layout) -> Result<Rect> {
        let width = GuardRing::width(kit)?;
        let contacts = CutArray::new(kit, Cut::Cont)?;
        let (contact, space) = (contacts.size, contacts.space);
        let enclosure = kit.nm("Cnt_c")?;
        if self.inner.width() < contact || self.inner.height() < contact {
            bail!("guard ring inner area {:?} is too small", self.inner);
        }
        let sides = self.sides(kit)?;
        for side in &sides {
            layout.add(Layer::Activ, *side);
            layout.add(Layer::Metal1, *side);
        }

        // contacts along each side, the corners held by the horizontal sides; the vertical sides keep
        // a contact space from the corners' contacts
        for (index, side) in sides.iter().enumerate() {
            let region = if index < 2 {
                Rect::new(side.x0 + enclosure, side.y0 + enclosure, side.x1 - enclosure, side.y0 + enclosure + contact)
            } else {
                Rect::new(side.x0 + enclosure, side.y0 + space, side.x0 + enclosure + contact, side.y1 - space)
            };
            for cut in contacts.fill(region) {
                layout.add(Layer::Cont, cut);
            }
        }

        let outer = self.inner.grow(width);
        match self.polarity {
            Polarity::N => {
                let enclosure = kit.nm("pSD_c1")?;
                for side in &sides {
                    layout.add(Layer::PSd, side.grow(enclosure));
                }
            }
            Polarity::P => {
                layout.add(Layer::NWell, outer.grow(kit.nm("NW_e")?));
            }
        }
        layout.pin(&self.net, Metal::Metal1, sides[0]);
        Ok(outer)
    }
}

impl CellViews for GuardRing {
    fn cell_name(&self) -> String {
        format!("guard_ring_{}", if self.polarity == Polarity::N { "ptap" } else { "ntap" })
    }

    /// The ring's supply: ground around n devices, power around p devices.
    fn ports(&self) -> Result<Vec<Port>> {
        Ok(vec![match self.polarity {
            Polarity::N => Port::ground(&self.net),
            Polarity::P => Port::power(&self.net),
        }])
    }

    fn devices(&self, _kit: &Kit) -> Result<Vec<Device>> {
        Ok(Vec::new())
    }

    fn layout(&self, kit: &Kit) -> Result<Layout> {
        let mut layout = Layout::default();
        layout.add(Layer::PrBoundary, self.boundary(kit)?);
        self.draw(kit, &mut layout)?;
        Ok(layout)
    }
}
