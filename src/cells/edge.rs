//! Room between a cell's shapes and its outline, so that any two cells can be placed edge to edge.

use anyhow::{bail, Result};

use crate::kit::layers::{Cut, Layer, Metal};
use crate::kit::Kit;
use crate::views::{Layout, Nm, Rect};

/// Rule key of the least space between two shapes of one layer. Layers the kit gives no such rule
/// (nSD, PolyRes and the outline itself) have none.
pub fn space_rule(layer: Layer) -> Option<&'static str> {
    if let Some(metal) = layer.metal() {
        return Some(metal.space_rule());
    }
    let cut = match layer {
        Layer::Cont => Some(Cut::Cont),
        Layer::Via1 => Some(Cut::Via1),
        Layer::Via2 => Some(Cut::Via2),
        Layer::Via3 => Some(Cut::Via3),
        Layer::Via4 => Some(Cut::Via4),
        Layer::TopVia1 => Some(Cut::TopVia1),
        Layer::TopVia2 => Some(Cut::TopVia2),
        Layer::Vmim => Some(Cut::Vmim),
        _ => None,
    };
    if let Some(cut) = cut {
        return Some(cut.space_rule());
    }
    match layer {
        Layer::Activ => Some("Act_b"),
        // poly over diffusion needs Gat.b1, more than the field space Gat.b
        Layer::GatPoly => Some("Gat_b1"),
        Layer::Mim => Some("Mim_b"),
        Layer::PSd => Some("pSD_b"),
        Layer::SalBlock => Some("Sal_b"),
        Layer::ExtBlock => Some("EXTB_b"),
        Layer::NWell => Some("NW_b"),
        Layer::ThickGateOx => Some("TGO_b"),
        _ => None,
    }
}

/// Room a shape of `layer` keeps from the cell outline: half of the layer's least space, rounded up
/// onto the grid. Two cells that both keep it hold the full space across their shared edge, whatever
/// they bring to it.
pub fn margin(kit: &Kit, layer: Layer) -> Result<Nm> {
    let Some(rule) = space_rule(layer) else {
        bail!("{layer} has no space rule to take an edge margin from");
    };
    Ok(kit.snap_up((kit.nm(rule)? + 1) / 2))
}

/// Room a metal keeps from the outline.
pub fn metal_margin(kit: &Kit, metal: Metal) -> Result<Nm> {
    margin(kit, metal.layer())
}

/// Wide-line spaces of a metal as (space, width, run) rule keys. Two lines need the larger space where one
/// of them is wider than the width and they run side by side for longer than the run.
fn wide_rules(metal: Metal) -> &'static [(&'static str, &'static str, &'static str)] {
    match metal {
        Metal::Metal1 => &[("M1_e", "M1_e_w", "M1_e_cr"), ("M1_f", "M1_f_w", "M1_f_cr")],
        // the kit gives TopMetal1 none, and TM2.bR is only recommended
        Metal::TopMetal1 | Metal::TopMetal2 => &[],
        _ => &[("Mn_e", "Mn_e_w", "Mn_e_cr"), ("Mn_f", "Mn_f_w", "Mn_f_cr")],
    }
}

/// Room `rect` of `layer` keeps from the west, south, east and north sides of the outline. A metal line
/// wider than a wide-line rule's width keeps that rule's space less the margin on every side it runs along
/// for longer than the rule's run, because a narrow line across the edge keeps only the margin.
pub fn side_margins(kit: &Kit, layer: Layer, rect: Rect) -> Result<[Nm; 4]> {
    let plain = margin(kit, layer)?;
    let mut sides = [plain; 4];
    let Some(metal) = layer.metal() else {
        return Ok(sides);
    };
    for (space, width, run) in wide_rules(metal) {
        if rect.width().min(rect.height()) <= kit.nm(width)? {
            continue;
        }
        let keep = kit.nm(space)? - plain;
        let along = [rect.height(), rect.width(), rect.height(), rect.width()];
        for (side, length) in sides.iter_mut().zip(along) {
            if length > kit.nm(run)? {
                *side = (*side).max(keep);
            }
        }
    }
    Ok(sides)
}

/// The least outline that every shape keeps its margins from. Shapes of layers without a space rule only
/// have to lie inside it, and the outline itself is left out.
pub fn least_outline(kit: &Kit, shapes: impl IntoIterator<Item = (Layer, Rect)>) -> Result<Option<Rect>> {
    let mut outline: Option<Rect> = None;
    for (layer, r) in shapes {
        if layer == Layer::PrBoundary {
            continue;
        }
        let reach = match space_rule(layer) {
            Some(_) => {
                let [west, south, east, north] = side_margins(kit, layer, r)?;
                Rect::new(r.x0 - west, r.y0 - south, r.x1 + east, r.y1 + north)
            }
            None => r,
        };
        outline = Some(outline.map_or(reach, |o| o.union(&reach)));
    }
    Ok(outline)
}

/// A shape that comes nearer the outline than its layer's margin.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Breach {
    pub layer: Layer,
    pub rect: Rect,
    /// Distance to the nearest side of the outline; negative outside it.
    pub gap: Nm,
    pub margin: Nm,
}

impl std::fmt::Display for Breach {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        let r = self.rect;
        write!(
            f,
            "{} shape ({}, {}) to ({}, {}) nm lies {} nm from the outline, nearer than its {} nm margin",
            self.layer, r.x0, r.y0, r.x1, r.y1, self.gap, self.margin
        )
    }
}

/// Every shape of `layout` nearer a side of `outline` than its margin there, nearest first. Pins are
/// judged by the drawn shapes under them.
pub fn breaches(kit: &Kit, layout: &Layout, outline: Rect) -> Result<Vec<Breach>> {
    let mut found = Vec::new();
    for shape in &layout.shapes {
        if space_rule(shape.layer).is_none() {
            continue;
        }
        let r = shape.rect;
        let gaps = [r.x0 - outline.x0, r.y0 - outline.y0, outline.x1 - r.x1, outline.y1 - r.y1];
        // the side that falls furthest short of its margin
        let sides = gaps.into_iter().zip(side_margins(kit, shape.layer, r)?);
        let Some((gap, margin)) = sides.min_by_key(|&(gap, margin)| (gap - margin, gap)) else {
            continue;
        };
        if gap < margin {
            found.push(Breach { layer: shape.layer, rect: r, gap, margin });
        }
    }
    found.sort_by_key(|breach| (breach.gap, breach.layer, breach.rect));
    Ok(found)
}

#[cfg(test)]
mod tests {
    use super::*;

    use crate::kit::test_kit as kit;

    #[test]
    fn the_margin_is_half_the_space_rounded_up_onto_the_grid() {
        let kit = kit();
        // Mn.b 0.21 um, M1.b 0.18 um, NW.b 0.62 um, Vn.b 0.22 um, Gat.b1 0.25 um
        let expected = [(Layer::Metal3, 105), (Layer::Metal4, 105), (Layer::Metal1, 90), (Layer::NWell, 310), (Layer::Via3, 110), (Layer::GatPoly, 125)];
        for (layer, margin) in expected {
            assert_eq!(super::margin(&kit, layer).unwrap(), margin, "{layer}");
        }
        assert!(super::margin(&kit, Layer::PrBoundary).is_err());
        assert!(super::margin(&kit, Layer::NSd).is_err());
    }

    #[test]
    fn a_shape_one_grid_step_inside_the_margin_is_a_breach() {
        let kit = kit();
        let outline = Rect::new(0, 0, 10_000, 10_000);
        let at = |x0: Nm, y1: Nm| {
            let mut layout = Layout::default();
            layout.add(Layer::Metal3, Rect::new(x0, 2_000, x0 + 200, y1));
            layout.add(Layer::PrBoundary, outline);
            breaches(&kit, &layout, outline).unwrap()
        };
        assert!(at(105, 9_895).is_empty());
        let west = at(100, 9_895);
        assert_eq!(west.len(), 1);
        assert_eq!((west[0].gap, west[0].margin), (100, 105));
        assert_eq!(at(105, 9_900)[0].gap, 100);
        assert_eq!(at(-50, 9_895)[0].gap, -50, "a shape outside the outline");
    }

    #[test]
    fn a_wide_line_keeps_the_wide_space_less_the_margin_along_a_side_it_runs_beside() {
        let kit = kit();
        let sides = |layer: Layer, width: Nm, length: Nm| side_margins(&kit, layer, Rect::new(0, 0, length, width)).unwrap();
        // Mn.e 0.24 um beside lines over 0.39 um wide that run for more than 1 um, less the 105 nm margin
        assert_eq!(sides(Layer::Metal3, 770, 40_000), [105, 135, 105, 135], "a wide bar runs along south and north");
        assert_eq!(sides(Layer::Metal3, 390, 40_000), [105; 4], "exactly Mn.e's width is narrow");
        assert_eq!(sides(Layer::Metal3, 395, 40_000), [105, 135, 105, 135]);
        assert_eq!(sides(Layer::Metal5, 770, 1_000), [105; 4], "exactly Mn.e's run is short");
        assert_eq!(sides(Layer::Metal5, 770, 1_005), [105, 135, 105, 135]);
        assert_eq!(sides(Layer::Metal4, 5_000, 770), [135, 105, 135, 105], "a wide exit meets the south edge end on");
        // Mn.f 0.6 um beside lines over 10 um wide, M1.e 0.22 um over 0.3 um
        assert_eq!(sides(Layer::Metal4, 10_005, 20_000), [495; 4]);
        assert_eq!(sides(Layer::Metal1, 305, 20_000), [90, 130, 90, 130]);
        assert_eq!(sides(Layer::Metal1, 300, 20_000), [90; 4]);
        assert_eq!(sides(Layer::TopMetal2, 6_000, 60_000), [1_000; 4], "no wide-line space on TopMetal2");
        assert_eq!(sides(Layer::Vmim, 5_000, 5_000), [210; 4], "cuts keep the plain margin");
        assert!(side_margins(&kit, Layer::NSd, Rect::new(0, 0, 1_000, 1_000)).is_err());
    }

    #[test]
    fn a_breach_is_reported_on_the_side_that_falls_furthest_short() {
        let kit = kit();
        let outline = Rect::new(0, 0, 50_000, 10_000);
        let at = |west: Nm, south: Nm| {
            let mut layout = Layout::default();
            layout.add(Layer::Metal3, Rect::new(west, south, 30_000, south + 770));
            breaches(&kit, &layout, outline).unwrap()
        };
        assert!(at(105, 135).is_empty());
        // the wide bar's south side misses by 5 nm and its short west end by 3 nm, then the other way round
        let south = at(102, 130);
        assert_eq!((south.len(), south[0].gap, south[0].margin), (1, 130, 135));
        let west = at(100, 132);
        assert_eq!((west.len(), west[0].gap, west[0].margin), (1, 100, 105));
    }

    #[test]
    fn the_least_outline_takes_the_furthest_reach_on_every_side() {
        let kit = kit();
        let wide = (Layer::Metal3, Rect::new(0, 0, 40_000, 770));
        let strap = (Layer::TopMetal2, Rect::new(1_000, 500, 3_000, 8_000));
        let implant = (Layer::NSd, Rect::new(-500, 2_000, 100, 3_000));
        let expected = Rect::new(-500, -500, 40_105, 9_000);
        for shapes in [vec![wide, strap, implant], vec![implant, strap, wide]] {
            let mut all = shapes.clone();
            all.push((Layer::PrBoundary, Rect::new(-9_000, -9_000, 90_000, 90_000)));
            assert_eq!(least_outline(&kit, all).unwrap(), Some(expected));
        }
        assert_eq!(least_outline(&kit, [wide]).unwrap(), Some(Rect::new(-105, -135, 40_105, 905)));
        assert_eq!(least_outline(&kit, []).unwrap(), None);
    }

    #[test]
    fn breaches_come_nearest_first_whatever_the_drawing_order() {
        let kit = kit();
        let outline = Rect::new(0, 0, 10_000, 10_000);
        let (near, nearer) = (Rect::new(100, 2_000, 300, 3_000), Rect::new(4_000, 20, 4_200, 1_000));
        for order in [[near, nearer], [nearer, near]] {
            let mut layout = Layout::default();
            for rect in order {
                layout.add(Layer::Metal3, rect);
            }
            let found = breaches(&kit, &layout, outline).unwrap();
            assert_eq!(found.iter().map(|b| b.rect).collect::<Vec<_>>(), [nearer, near]);
        }
    }
}
