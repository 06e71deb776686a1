//! The kit's layers as types: every drawn layer, the routing metals and the cuts between them. A misspelt
//! layer fails to compile; the kit checks at open that its layer table holds every one of them.

/// A drawn layer, by the name the kit's layer table gives it.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Layer {
    Activ,
    GatPoly,
    Cont,
    Metal1,
    Via1,
    Metal2,
    Via2,
    Metal3,
    Via3,
    Metal4,
    Via4,
    Metal5,
    TopVia1,
    TopMetal1,
    TopVia2,
    TopMetal2,
    Vmim,
    Mim,
    PSd,
    NSd,
    PolyRes,
    SalBlock,
    ExtBlock,
    NWell,
    ThickGateOx,
    PrBoundary,
}

impl Layer {
    pub const ALL: [Layer; 26] = [
        Layer::Activ,
        Layer::GatPoly,
        Layer::Cont,
        Layer::Metal1,
        Layer::Via1,
        Layer::Metal2,
        Layer::Via2,
        Layer::Metal3,
        Layer::Via3,
        Layer::Metal4,
        Layer::Via4,
        Layer::Metal5,
        Layer::TopVia1,
        Layer::TopMetal1,
        Layer::TopVia2,
        Layer::TopMetal2,
        Layer::Vmim,
        Layer::Mim,
        Layer::PSd,
        Layer::NSd,
        Layer::PolyRes,
        Layer::SalBlock,
        Layer::ExtBlock,
        Layer::NWell,
        Layer::ThickGateOx,
        Layer::PrBoundary,
    ];

    /// The name in the kit's layer table.
    pub fn name(self) -> &'static str {
        match self {
            Layer::Activ => "Activ",
            Layer::GatPoly => "GatPoly",
            Layer::Cont => "Cont",
            Layer::Metal1 => "Metal1",
            Layer::Via1 => "Via1",
            Layer::Metal2 => "Metal2",
            Layer::Via2 => "Via2",
            Layer::Metal3 => "Metal3",
            Layer::Via3 => "Via3",
            Layer::Metal4 => "Metal4",
            Layer::Via4 => "Via4",
            Layer::Metal5 => "Metal5",
            Layer::TopVia1 => "TopVia1",
            Layer::TopMetal1 => "TopMetal1",
            Layer::TopVia2 => "TopVia2",
            Layer::TopMetal2 => "TopMetal2",
            Layer::Vmim => "Vmim",
            Layer::Mim => "MIM",
            Layer::PSd => "pSD",
            Layer::NSd => "nSD",
            Layer::PolyRes => "PolyRes",
            Layer::SalBlock => "SalBlock",
            Layer::ExtBlock => "EXTBlock",
            Layer::NWell => "NWell",
            Layer::ThickGateOx => "ThickGateOx",
            Layer::PrBoundary => "prBoundary",
        }
    }

    /// The routing metal this layer is, if it is one.
    pub fn metal(self) -> Option<Metal> {
        Metal::ALL.into_iter().find(|metal| metal.layer() == self)
    }
}

impl std::fmt::Display for Layer {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        f.write_str(self.name())
    }
}

/// What a shape on a layer is: drawn geometry, a pin shape or a label.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub enum Purpose {
    Drawing,
    Pin,
    Text,
}

impl Purpose {
    pub fn name(self) -> &'static str {
        match self {
            Purpose::Drawing => "drawing",
            Purpose::Pin => "pin",
            Purpose::Text => "text",
        }
    }
}

/// A routing metal, the only layers a pin may sit on.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Metal {
    Metal1,
    Metal2,
    Metal3,
    Metal4,
    Metal5,
    TopMetal1,
    TopMetal2,
}

impl Metal {
    pub const ALL: [Metal; 7] = [Metal::Metal1, Metal::Metal2, Metal::Metal3, Metal::Metal4, Metal::Metal5, Metal::TopMetal1, Metal::TopMetal2];

    pub fn layer(self) -> Layer {
        match self {
            Metal::Metal1 => Layer::Metal1,
            Metal::Metal2 => Layer::Metal2,
            Metal::Metal3 => Layer::Metal3,
            Metal::Metal4 => Layer::Metal4,
            Metal::Metal5 => Layer::Metal5,
            Metal::TopMetal1 => Layer::TopMetal1,
            Metal::TopMetal2 => Layer::TopMetal2,
        }
    }

    pub fn name(self) -> &'static str {
        self.layer().name()
    }

    /// Rule keys of the least width and the least space.
    pub fn width_rule(self) -> &'static str {
        match self {
            Metal::Metal1 => "M1_a",
            Metal::TopMetal1 => "TM1_a",
            Metal::TopMetal2 => "TM2_a",
            _ => "Mn_a",
        }
    }

    /// Rule key of the least area, where the kit has one.
    pub fn area_rule(self) -> Option<&'static str> {
        match self {
            Metal::Metal1 => Some("M1_d"),
            Metal::TopMetal1 | Metal::TopMetal2 => None,
            _ => Some("Mn_d"),
        }
    }

    pub fn space_rule(self) -> &'static str {
        match self {
            Metal::Metal1 => "M1_b",
            Metal::TopMetal1 => "TM1_b",
            Metal::TopMetal2 => "TM2_b",
            _ => "Mn_b",
        }
    }
}

/// A cut layer: contacts, vias and the MIM's top via.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub enum Cut {
    Cont,
    Via1,
    Via2,
    Via3,
    Via4,
    TopVia1,
    TopVia2,
    Vmim,
}

impl Cut {
    pub fn layer(self) -> Layer {
        match self {
            Cut::Cont => Layer::Cont,
            Cut::Via1 => Layer::Via1,
            Cut::Via2 => Layer::Via2,
            Cut::Via3 => Layer::Via3,
            Cut::Via4 => Layer::Via4,
            Cut::TopVia1 => Layer::TopVia1,
            Cut::TopVia2 => Layer::TopVia2,
            Cut::Vmim => Layer::Vmim,
        }
    }

    /// The cut that joins `lower` to the metal above it.
    pub fn above(lower: Metal) -> Option<Cut> {
        match lower {
            Metal::Metal1 => Some(Cut::Via1),
            Metal::Metal2 => Some(Cut::Via2),
            Metal::Metal3 => Some(Cut::Via3),
            Metal::Metal4 => Some(Cut::Via4),
            Metal::Metal5 => Some(Cut::TopVia1),
            Metal::TopMetal1 => Some(Cut::TopVia2),
            Metal::TopMetal2 => None,
        }
    }

    /// The metal under the cut; a contact sits on diffusion or poly and a Vmim on the MIM.
    pub fn lower(self) -> Option<Metal> {
        match self {
            Cut::Cont | Cut::Vmim => None,
            Cut::Via1 => Some(Metal::Metal1),
            Cut::Via2 => Some(Metal::Metal2),
            Cut::Via3 => Some(Metal::Metal3),
            Cut::Via4 => Some(Metal::Metal4),
            Cut::TopVia1 => Some(Metal::Metal5),
            Cut::TopVia2 => Some(Metal::TopMetal1),
        }
    }

    pub fn upper(self) -> Metal {
        match self {
            Cut::Cont => Metal::Metal1,
            Cut::Via1 => Metal::Metal2,
            Cut::Via2 => Metal::Metal3,
            Cut::Via3 => Metal::Metal4,
            Cut::Via4 => Metal::Metal5,
            Cut::TopVia1 | Cut::Vmim => Metal::TopMetal1,
            Cut::TopVia2 => Metal::TopMetal2,
        }
    }

    /// Rule keys of the cut's side and of the least space between two cuts.
    pub fn size_rule(self) -> &'static str {
        match self {
            Cut::Cont => "Cnt_a",
            Cut::Via1 => "V1_a",
            Cut::Via2 | Cut::Via3 | Cut::Via4 => "Vn_a",
            Cut::TopVia1 | Cut::Vmim => "TV1_a",
            Cut::TopVia2 => "TV2_a",
        }
    }

    pub fn space_rule(self) -> &'static str {
        match self {
            Cut::Cont => "Cnt_b",
            Cut::Via1 => "V1_b",
            Cut::Via2 | Cut::Via3 | Cut::Via4 => "Vn_b",
            Cut::TopVia1 | Cut::Vmim => "TV1_b",
            Cut::TopVia2 => "TV2_b",
        }
    }

    /// Rule keys of the enclosure on every side by the metal below and by the metal above. Where the
    /// kit has a larger end enclosure (V1.c1, Vn.c1, M1.c1), that one is taken on all four sides. The
    /// rule file has no key for the end enclosure by the metal above a via (M2.c1 to M5.c1, 0.05 um in
    /// the kit's maximal deck), so Vn.c1, of the same value, stands for it.
    pub fn lower_enclosure_rule(self) -> Option<&'static str> {
        match self {
            Cut::Cont | Cut::Vmim => None,
            Cut::Via1 => Some("V1_c1"),
            Cut::Via2 | Cut::Via3 | Cut::Via4 => Some("Vn_c1"),
            Cut::TopVia1 => Some("TV1_c"),
            Cut::TopVia2 => Some("TV2_c"),
        }
    }

    pub fn upper_enclosure_rule(self) -> &'static str {
        match self {
            Cut::Cont => "M1_c1",
            Cut::Via1 | Cut::Via2 | Cut::Via3 | Cut::Via4 => "Vn_c1",
            Cut::TopVia1 | Cut::Vmim => "TV1_d",
            Cut::TopVia2 => "TV2_d",
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn every_metal_has_its_cut_above_and_the_cut_joins_it_to_the_next() {
        for pair in Metal::ALL.windows(2) {
            let cut = Cut::above(pair[0]).unwrap();
            assert_eq!((cut.lower(), cut.upper()), (Some(pair[0]), pair[1]));
        }
        assert_eq!(Cut::above(Metal::TopMetal2), None);
    }

    #[test]
    fn metals_are_layers_and_other_layers_are_not_metals() {
        for metal in Metal::ALL {
            assert_eq!(metal.layer().metal(), Some(metal));
        }
        assert_eq!(Layer::Via1.metal(), None);
        assert_eq!(Layer::ALL.iter().filter(|layer| layer.metal().is_some()).count(), Metal::ALL.len());
    }
}
