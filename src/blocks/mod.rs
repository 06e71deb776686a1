//! Blocks and the design file that lists the cells to emit.

use std::collections::HashMap;
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};
use serde::Deserialize;

use crate::cells::cap_array::CapArray;
use crate::cells::{Mos, Pair, Polarity};
use crate::kit::Kit;
use crate::views::{self, CellViews, Nm, Staging};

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

/// A size in um as nm. A size finer than the grid is refused rather than rounded.
fn size(kit: &Kit, entry: &str, field: &str, um: f64) -> Result<Nm> {
    let grid = kit.grid();
    let steps = um * 1000.0 / grid as f64;
    // the tolerance only absorbs the binary form of decimal sizes such as 5.8
    if !steps.is_finite() || (steps - steps.round()).abs() > 1e-6 {
        bail!("{entry}: {field} = {um} is off the {grid} nm grid");
    }
    if steps.round() < 1.0 {
        bail!("{entry}: {field} = {um} must be positive");
    }
    Ok(steps.round() as Nm * grid)
}

/// Width and length of a device entry, checked against the kit minimums.
fn device_size(kit: &Kit, entry: &str, polarity: Polarity, w_um: f64, l_um: f64, fingers: u32) -> Result<(Nm, Nm)> {
    let w = size(kit, entry, "w_um", w_um)?;
    let l = size(kit, entry, "l_um", l_um)?;
    let shortest = polarity.min_length(kit)?;
    if l < shortest {
        bail!("{entry}: l_um = {l_um} is below the kit minimum of {} um for {}", shortest as f64 / 1000.0, polarity.model());
    }
    let narrowest = kit.nm("Act_a")?;
    if fingers == 1 && w < narrowest {
        bail!("{entry}: w_um = {w_um} is below the kit minimum of {} um (Act_a)", narrowest as f64 / 1000.0);
    }
    if fingers > 1 && w < narrowest * fingers as Nm {
        bail!(
            "{entry}: w_um = {w_um} over {fingers} fingers leaves each finger below the kit minimum of {} um (Act_a)",
            narrowest as f64 / 1000.0
        );
    }
    Ok((w, l))
}

/// The polarity of an entry and the body supply its tie ring carries (true for ground).
fn polarity(entry: &str, text: &str) -> Result<(Polarity, Vec<(&'static str, bool)>)> {
    let polarity = match text {
        "n" => Polarity::N,
        "p" => Polarity::P,
        other => bail!("{entry}: polarity must be \"n\" or \"p\", not \"{other}\""),
    };
    Ok((polarity, vec![(polarity.body(), polarity == Polarity::N)]))
}

/// A cell to emit, with the ports that are supplies (true for ground).
pub struct Emitted {
    pub cell: Box<dyn CellViews>,
    pub supplies: Vec<(&'static str, bool)>,
}

pub fn read_design(kit: &Kit, path: &Path) -> Result<Vec<Emitted>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read design file {}", path.display()))?;
    let design: DesignFile =
        toml::from_str(&text).with_context(|| format!("design file {} is not valid", path.display()))?;
    if design.mos.is_empty() && design.pair.is_empty() && design.cap_array.is_empty() {
        bail!("design file {} lists no cells", path.display());
    }
    cells(kit, &design).with_context(|| format!("design file {}", path.display()))
}

fn cells(kit: &Kit, design: &DesignFile) -> Result<Vec<Emitted>> {
    // names first, so a repeated name is reported before any size
    let entries = design.mos.iter().map(|entry| ("mos", &entry.name));
    let entries = entries.chain(design.pair.iter().map(|entry| ("pair", &entry.name)));
    let entries = entries.chain(design.cap_array.iter().map(|entry| ("cap_array", &entry.name)));
    let mut kinds: HashMap<&String, &str> = HashMap::new();
    for (kind, name) in entries {
        if let Some(first) = kinds.insert(name, kind) {
            bail!("cell {name} is named twice ({first} and {kind})");
        }
    }

    let mut cells: Vec<Emitted> = Vec::new();
    for entry in &design.mos {
        let label = format!("mos {}", entry.name);
        let (polarity, supplies) = polarity(&label, &entry.polarity)?;
        let (w, l) = device_size(kit, &label, polarity, entry.w_um, entry.l_um, entry.fingers)?;
        let mos = Mos { name: entry.name.clone(), polarity, w, l, fingers: entry.fingers, dummies: entry.dummies };
        cells.push(Emitted { cell: Box::new(mos), supplies });
    }
    for entry in &design.pair {
        let label = format!("pair {}", entry.name);
        let (polarity, supplies) = polarity(&label, &entry.polarity)?;
        let (w, l) = device_size(kit, &label, polarity, entry.w_um, entry.l_um, entry.fingers)?;
        let pair = Pair { name: entry.name.clone(), polarity, w, l, fingers: entry.fingers, rows: entry.rows };
        cells.push(Emitted { cell: Box::new(pair), supplies });
    }
    for entry in &design.cap_array {
        let unit = size(kit, &format!("cap_array {}", entry.name), "unit_um", entry.unit_um)?;
        let cell = CapArray { name: entry.name.clone(), units: entry.units.clone(), roles: entry.roles.clone(), unit };
        cell.ports()?;
        cells.push(Emitted { cell: Box::new(cell), supplies: vec![("vss", true)] });
    }
    Ok(cells)
}

/// Writes the netlist, GDS and LEF of every cell. Every cell is checked whole and every view written
/// into a staging folder before any view in `out` is replaced, so a failed run leaves the earlier views.
pub fn emit(kit: &Kit, design: &Path, out: &Path) -> Result<Vec<PathBuf>> {
    let cells = read_design(kit, design)?;
    let mut prepared = Vec::new();
    for emitted in &cells {
        let name = emitted.cell.cell_name();
        let netlist = emitted.cell.netlist(kit).with_context(|| format!("netlist of {name}"))?;
        let mut layout = emitted.cell.layout(kit).with_context(|| format!("layout of {name}"))?;
        layout.normalise();
        layout.check_grid(kit.grid()).with_context(|| format!("layout of {name}"))?;
        prepared.push((name, netlist, layout, &emitted.supplies));
    }

    let mut staging = Staging::new(out)?;
    for (name, netlist, layout, supplies) in prepared {
        views::spice::write(&netlist, &staging.path(format!("spice/{name}.spice")))?;
        views::gds::write(kit, &name, &layout, &staging.path(format!("gds/{name}.gds")))?;
        views::lef::write(&name, &layout, supplies, &staging.path(format!("lef/{name}.lef")))?;
    }
    staging.commit()
}
