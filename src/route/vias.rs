//! Cuts between layers: arrays of contacts or vias filling a region, single cuts, metal landings
//! and stacks of vias from one metal up to another.

use anyhow::{bail, Result};

use crate::geom::{Nm, Rect};
use crate::kit::layers::{Cut, Metal};
use crate::kit::Kit;
use crate::views::Shape;

/// Square cuts of one layer at a given space.
#[derive(Debug, Clone, Copy)]
pub struct CutArray<'k> {
    kit: &'k Kit,
    pub cut: Cut,
    pub size: Nm,
    pub space: Nm,
}

impl<'k> CutArray<'k> {
    /// Cuts of the kit's size at its least space.
    pub fn new(kit: &'k Kit, cut: Cut) -> Result<CutArray<'k>> {
        Ok(CutArray { kit, cut, size: kit.nm(cut.size_rule())?, space: kit.nm(cut.space_rule())? })
    }

    /// The same cuts further apart, as large arrays need (Vn.b1); a closer space is refused.
    pub fn spaced(self, space: Nm) -> Result<CutArray<'k>> {
        let least = self.kit.nm(self.cut.space_rule())?;
        if space < least {
            bail!("{} cuts {space} nm apart are closer than the {least} nm the kit allows", self.cut.layer().name());
        }
        Ok(CutArray { space, ..self })
    }

    /// As many cuts as fit in `region`, centred in it, the first one snapped down onto the grid; none if none fits.
    pub fn fill(&self, region: Rect) -> Vec<Rect> {
        let pitch = self.size + self.space;
        let count = |length: Nm| ((length + self.space) / pitch).max(0);
        let (across, along) = (count(region.width()), count(region.height()));
        let start = |origin: Nm, length: Nm, n: Nm| self.kit.snap_down(origin + (length - (n * pitch - self.space)) / 2);
        let x0 = start(region.x0, region.width(), across);
        let y0 = start(region.y0, region.height(), along);
        let mut cuts = Vec::new();
        for i in 0..across {
            for j in 0..along {
                let (x, y) = (x0 + i * pitch, y0 + j * pitch);
                cuts.push(Rect::new(x, y, x + self.size, y + self.size));
            }
        }
        cuts
    }

    /// As `fill`, but at least one cut must fit.
    pub fn fill_some(&self, region: Rect) -> Result<Vec<Rect>> {
        let cuts = self.fill(region);
        if cuts.is_empty() {
            bail!("{}: no cut fits in {region:?}", self.cut.layer().name());
        }
        Ok(cuts)
    }

    /// One cut centred on a point, its corner snapped down onto the grid.
    pub fn one(&self, cx: Nm, cy: Nm) -> Rect {
        let (x0, y0) = (self.kit.snap_down(cx - self.size / 2), self.kit.snap_down(cy - self.size / 2));
        Rect::new(x0, y0, x0 + self.size, y0 + self.size)
    }

    /// Enclosure of one cut on every side by the metal below it or by the metal above it.
    pub fn enclosure(&self, from_below: bool) -> Result<Nm> {
        let rule = if from_below {
            match self.cut.lower_enclosure_rule() {
                Some(rule) => rule,
                None => bail!("{} has no metal below it", self.cut.layer().name()),
            }
        } else {
            self.cut.upper_enclosure_rule()
        };
        self.kit.nm(rule)
    }

    /// Side of the metal square that encloses one cut from below or from above.
    pub fn enclosed(&self, from_below: bool) -> Result<Nm> {
        Ok(self.size + 2 * self.enclosure(from_below)?)
    }
}

/// Side of a square landing on `metal` that holds the cuts arriving from below and leaving above,
/// at least the metal's width and, where the kit has one, its least area.
pub fn landing(kit: &Kit, metal: Metal, below: Option<Cut>, above: Option<Cut>) -> Result<Nm> {
    let mut side = kit.nm(metal.width_rule())?;
    if let Some(cut) = below {
        side = side.max(CutArray::new(kit, cut)?.enclosed(false)?);
    }
    if let Some(cut) = above {
        side = side.max(CutArray::new(kit, cut)?.enclosed(true)?);
    }
    if let Some(rule) = metal.area_rule() {
        let area = kit.rule(rule)? * 1e6;
        side = side.max(area.sqrt().ceil() as Nm);
    }
    Ok(kit.snap_up(side))
}

/// A stack of single cuts from `from` up to `to` centred on a point, with a square landing on every
/// metal in between. The two end metals are the caller's. Returns the cuts and landings, bottom up.
pub fn via_stack(kit: &Kit, from: Metal, to: Metal, cx: Nm, cy: Nm) -> Result<Vec<Shape>> {
    if from >= to {
        bail!("a via stack runs upward, not from {} to {}", from.name(), to.name());
    }
    let mut shapes = Vec::new();
    let mut metal = from;
    while metal < to {
        let Some(cut) = Cut::above(metal) else {
            bail!("no cut above {}", metal.name());
        };
        shapes.push(Shape { layer: cut.layer(), rect: CutArray::new(kit, cut)?.one(cx, cy) });
        let upper = cut.upper();
        if upper != to {
            let side = landing(kit, upper, Some(cut), Cut::above(upper))?;
            let (x0, y0) = (kit.snap_down(cx - side / 2), kit.snap_down(cy - side / 2));
            shapes.push(Shape { layer: upper.layer(), rect: Rect::new(x0, y0, x0 + side, y0 + side) });
        }
        metal = upper;
    }
    Ok(shapes)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::layers::Layer;

    use crate::kit::test_kit as kit;

    #[test]
    fn a_contact_column_is_centred_and_on_the_grid() {
        let kit = kit();
        let cuts = CutArray::new(&kit, Cut::Cont).unwrap();
        // 160 nm contacts at 180 nm: a 1000 nm column holds (1000 + 180) / 340 = 3, using 840 nm
        let column = cuts.fill(Rect::new(0, 0, 160, 1000));
        assert_eq!(column.len(), 3);
        assert_eq!(column[0], Rect::new(0, 80, 160, 240));
        assert_eq!(column[2].y1, 920);
        for cut in &column {
            assert_eq!(cut.y0.rem_euclid(kit.grid()), 0);
        }
    }

    #[test]
    fn a_region_just_too_small_for_a_cut_holds_none() {
        let kit = kit();
        let cuts = CutArray::new(&kit, Cut::Via2).unwrap();
        assert!(cuts.fill(Rect::new(0, 0, 185, 190)).is_empty());
        assert!(cuts.fill_some(Rect::new(0, 0, 185, 190)).is_err());
        assert_eq!(cuts.fill(Rect::new(0, 0, 190, 190)).len(), 1);
        // two fit across once the region holds two cuts and one space
        assert_eq!(cuts.fill(Rect::new(0, 0, 600, 190)).len(), 2);
        assert_eq!(cuts.fill(Rect::new(0, 0, 595, 190)).len(), 1);
    }

    #[test]
    fn the_large_array_space_is_kept_and_a_closer_one_refused() {
        let kit = kit();
        let cuts = CutArray::new(&kit, Cut::Via4).unwrap();
        assert!(cuts.spaced(200).is_err());
        let wide = cuts.spaced(kit.nm("Vn_b1").unwrap()).unwrap();
        let array = wide.fill(Rect::new(0, 0, 1000, 1000));
        assert_eq!(array.len(), 4);
        assert_eq!(array[2].x0 - array[0].x1, 290);
    }

    #[test]
    fn a_stack_from_metal5_to_topmetal2_lands_on_topmetal1() {
        let kit = kit();
        let shapes = via_stack(&kit, Metal::Metal5, Metal::TopMetal2, 10_000, 10_000).unwrap();
        // TopVia2 needs 0.5 um of TopMetal1 all round: 0.9 + 1.0 = 1.9 um, more than TM1.a (1.64 um)
        let expected = [
            (Layer::TopVia1, Rect::centred(10_000, 10_000, 420, 420)),
            (Layer::TopMetal1, Rect::centred(10_000, 10_000, 1_900, 1_900)),
            (Layer::TopVia2, Rect::centred(10_000, 10_000, 900, 900)),
        ];
        let found: Vec<(Layer, Rect)> = shapes.iter().map(|shape| (shape.layer, shape.rect)).collect();
        assert_eq!(found, expected);
        assert!(via_stack(&kit, Metal::Metal3, Metal::Metal3, 0, 0).is_err());
        assert!(via_stack(&kit, Metal::Metal4, Metal::Metal2, 0, 0).is_err());
    }

    #[test]
    fn a_metal2_landing_keeps_the_least_area() {
        let kit = kit();
        // Via1 and Via2 need 0.29 um, but Mn.d (0.144 um2) needs 0.38 um
        assert_eq!(landing(&kit, Metal::Metal2, Some(Cut::Via1), Some(Cut::Via2)).unwrap(), 380);
    }
}
