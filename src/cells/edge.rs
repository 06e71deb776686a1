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

/// Every shape of `layout` nearer `outline` than its layer's margin, nearest first. Pins are judged
/// by the drawn shapes under them.
pub fn breaches(kit: &Kit, layout: &Layout, outline: Rect) -> Result<Vec<Breach>> {
    let mut found = Vec::new();
    for shape in &layout.shapes {
        if space_rule(shape.layer).is_none() {
            continue;
        }
        let margin = margin(kit, shape.layer)?;
        let r = shape.rect;
        let gap = (r.x0 - outline.x0).min(r.y0 - outline.y0).min(outline.x1 - r.x1).min(outline.y1 - r.y1);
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
