//! Blocks and the design file that lists the cells to emit.

use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};
use serde::Deserialize;

use crate::cells::cap_array::CapArray;
use crate::cells::{Mos, Pair, Polarity};
use crate::kit::Kit;
use crate::views::{self, CellViews, Nm};

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct DesignFile {
    #[serde(default)]
    pub mos: Vec<MosEntry>,
    #[serde(default)]
    pub pair: Vec<PairEntry>,
    #[serde(default)]
    pub cap_array: Vec<CapArrayEntry>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct MosEntry {
    pub name: String,
    pub polarity: String,
    pub w_um: f64,
    pub l_um: f64,
    pub fingers: u32,
    #[serde(default)]
    pub dummies: bool,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PairEntry {
    pub name: String,
    pub polarity: String,
    pub w_um: f64,
    pub l_um: f64,
    pub fingers: u32,
    #[serde(default = "one_row")]
    pub rows: u32,
}

fn one_row() -> u32 {
    1
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CapArrayEntry {
    pub name: String,
    pub units: Vec<u32>,
    pub roles: Vec<String>,
    pub unit_um: f64,
}

pub fn to_nm(um: f64) -> Nm {
    (um * 1000.0).round() as Nm
}

/// The polarity of an entry and the body supply its tie ring carries (true for ground).
fn polarity(path: &Path, kind: &str, name: &str, text: &str) -> Result<(Polarity, Vec<(&'static str, bool)>)> {
    let polarity = match text {
        "n" => Polarity::N,
        "p" => Polarity::P,
        other => bail!("{}: {kind} {name}: polarity must be \"n\" or \"p\", not \"{other}\"", path.display()),
    };
    Ok((polarity, vec![(polarity.body(), polarity == Polarity::N)]))
}

/// A cell to emit, with the ports that are supplies (true for ground).
pub struct Emitted {
    pub cell: Box<dyn CellViews>,
    pub supplies: Vec<(&'static str, bool)>,
}

pub fn read_design(path: &Path) -> Result<Vec<Emitted>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read design file {}", path.display()))?;
    let design: DesignFile =
        toml::from_str(&text).with_context(|| format!("design file {} is not valid", path.display()))?;
    let mut cells: Vec<Emitted> = Vec::new();
    for entry in &design.mos {
        let (polarity, supplies) = polarity(path, "mos", &entry.name, &entry.polarity)?;
        cells.push(Emitted {
            cell: Box::new(Mos {
                name: entry.name.clone(),
                polarity,
                w: to_nm(entry.w_um),
                l: to_nm(entry.l_um),
                fingers: entry.fingers,
                dummies: entry.dummies,
            }),
            supplies,
        });
    }
    for entry in &design.pair {
        let (polarity, supplies) = polarity(path, "pair", &entry.name, &entry.polarity)?;
        cells.push(Emitted {
            cell: Box::new(Pair {
                name: entry.name.clone(),
                polarity,
                w: to_nm(entry.w_um),
                l: to_nm(entry.l_um),
                fingers: entry.fingers,
                rows: entry.rows,
            }),
            supplies,
        });
    }
    for entry in &design.cap_array {
        cells.push(Emitted {
            cell: Box::new(CapArray {
                name: entry.name.clone(),
                units: entry.units.clone(),
                roles: entry.roles.clone(),
                unit: to_nm(entry.unit_um),
            }),
            supplies: vec![("vss", true)],
        });
    }
    let mut names: Vec<String> = cells.iter().map(|c| c.cell.cell_name()).collect();
    names.sort();
    if names.windows(2).any(|pair| pair[0] == pair[1]) {
        bail!("design file {} names a cell twice", path.display());
    }
    Ok(cells)
}

/// Writes the netlist, GDS and LEF of every cell; each cell is checked whole before any file is written.
pub fn emit(kit: &Kit, design: &Path, out: &Path) -> Result<Vec<PathBuf>> {
    let cells = read_design(design)?;
    let mut prepared = Vec::new();
    for emitted in &cells {
        let name = emitted.cell.cell_name();
        let netlist = emitted.cell.netlist(kit).with_context(|| format!("netlist of {name}"))?;
        let mut layout = emitted.cell.layout(kit).with_context(|| format!("layout of {name}"))?;
        layout.normalise();
        layout.check_grid(kit.grid()).with_context(|| format!("layout of {name}"))?;
        prepared.push((name, netlist, layout, &emitted.supplies));
    }
    let mut written = Vec::new();
    for (name, netlist, layout, supplies) in prepared {
        let spice = out.join("spice").join(format!("{name}.spice"));
        let gds = out.join("gds").join(format!("{name}.gds"));
        let lef = out.join("lef").join(format!("{name}.lef"));
        views::spice::write(&netlist, &spice)?;
        views::gds::write(kit, &name, &layout, &gds)?;
        views::lef::write(&name, &layout, supplies, &lef)?;
        written.extend([spice, gds, lef]);
    }
    Ok(written)
}
