//! The design file: one `[[cell]]` entry per cell, whose `kind` names the struct that draws it.
//! A new cell struct adds one variant to `Entry` and the struct that reads its fields.

use std::collections::HashMap;
use std::path::Path;
use std::sync::Arc;

use anyhow::{bail, Context, Result};
use serde::Deserialize;

use super::stack::Stack;
use super::twin::Twin;
use crate::cells::cap_array::CapArray;
use crate::cells::{Mirror, Mos, Pair, Polarity, Resistor};
use crate::kit::Kit;
use crate::views::{Cell, Instance, Nm, Port, Transform};

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct DesignFile {
    #[serde(default)]
    cell: Vec<Entry>,
}

/// One cell of the design, by kind.
#[derive(Debug, Deserialize)]
#[serde(tag = "kind", rename_all = "snake_case")]
pub enum Entry {
    Mos(MosEntry),
    Pair(PairEntry),
    CapArray(CapArrayEntry),
    Twin(TwinEntry),
    Mirror(MirrorEntry),
    Resistor(ResistorEntry),
    Stack(StackEntry),
    Schematic(SchematicEntry),
}

/// What every kind of entry does: names its cell and builds it from the cells listed before it.
trait Kind {
    fn name(&self) -> &str;
    fn build(&self, kit: &Kit, label: &str, earlier: &HashMap<String, Arc<Cell>>) -> Result<Cell>;
}

impl Entry {
    fn kind(&self) -> (&'static str, &dyn Kind) {
        match self {
            Entry::Mos(entry) => ("mos", entry),
            Entry::Pair(entry) => ("pair", entry),
            Entry::CapArray(entry) => ("cap_array", entry),
            Entry::Twin(entry) => ("twin", entry),
            Entry::Mirror(entry) => ("mirror", entry),
            Entry::Resistor(entry) => ("resistor", entry),
            Entry::Stack(entry) => ("stack", entry),
            Entry::Schematic(entry) => ("schematic", entry),
        }
    }
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct MosEntry {
    pub name: String,
    pub polarity: Polarity,
    pub w_um: f64,
    pub l_um: f64,
    pub fingers: u32,
    #[serde(default)]
    pub dummies: bool,
}

impl Kind for MosEntry {
    fn name(&self) -> &str {
        &self.name
    }

    fn build(&self, kit: &Kit, label: &str, _earlier: &HashMap<String, Arc<Cell>>) -> Result<Cell> {
        let (w, l) = device_size(kit, label, self.polarity, self.w_um, self.l_um, self.fingers, "w_um")?;
        let mos = Mos { name: self.name.clone(), polarity: self.polarity, w, l, fingers: self.fingers, dummies: self.dummies };
        Cell::leaf(kit, &mos)
    }
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PairEntry {
    pub name: String,
    pub polarity: Polarity,
    pub w_um: f64,
    pub l_um: f64,
    pub fingers: u32,
    #[serde(default = "one_row")]
    pub rows: u32,
}

fn one_row() -> u32 {
    1
}

impl Kind for PairEntry {
    fn name(&self) -> &str {
        &self.name
    }

    fn build(&self, kit: &Kit, label: &str, _earlier: &HashMap<String, Arc<Cell>>) -> Result<Cell> {
        let (w, l) = device_size(kit, label, self.polarity, self.w_um, self.l_um, self.fingers, "w_um")?;
        let pair = Pair { name: self.name.clone(), polarity: self.polarity, w, l, fingers: self.fingers, rows: self.rows };
        Cell::leaf(kit, &pair)
    }
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CapArrayEntry {
    pub name: String,
    pub units: Vec<u32>,
    pub roles: Vec<String>,
    pub unit_um: f64,
}

impl Kind for CapArrayEntry {
    fn name(&self) -> &str {
        &self.name
    }

    fn build(&self, kit: &Kit, label: &str, _earlier: &HashMap<String, Arc<Cell>>) -> Result<Cell> {
        let unit = size(kit, label, "unit_um", self.unit_um)?;
        let cell = CapArray { name: self.name.clone(), units: self.units.clone(), roles: self.roles.clone(), unit };
        Cell::leaf(kit, &cell)
    }
}

/// Two placements of a device cell listed earlier, the second mirrored, with their gates joined.
#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct TwinEntry {
    pub name: String,
    pub device: String,
}

impl Kind for TwinEntry {
    fn name(&self) -> &str {
        &self.name
    }

    fn build(&self, kit: &Kit, label: &str, earlier: &HashMap<String, Arc<Cell>>) -> Result<Cell> {
        let Some(device) = earlier.get(&self.device) else {
            bail!("{label}: device = \"{}\" is not a cell listed before it", self.device);
        };
        Twin { name: self.name.clone(), device: Arc::clone(device) }.build(kit)
    }
}

/// A current mirror: devices of equal finger width and length sharing gate and source.
#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct MirrorEntry {
    pub name: String,
    pub polarity: Polarity,
    pub l_um: f64,
    /// Width of one finger.
    pub finger_um: f64,
    /// Fingers of each device.
    pub fingers: Vec<u32>,
    /// Device 0 is diode-connected.
    pub diode: bool,
}

impl Kind for MirrorEntry {
    fn name(&self) -> &str {
        &self.name
    }

    fn build(&self, kit: &Kit, label: &str, _earlier: &HashMap<String, Arc<Cell>>) -> Result<Cell> {
        let (finger, l) = device_size(kit, label, self.polarity, self.finger_um, self.l_um, 1, "finger_um")?;
        let mirror = Mirror { name: self.name.clone(), polarity: self.polarity, l, finger, fingers: self.fingers.clone(), diode: self.diode };
        Cell::leaf(kit, &mirror)
    }
}

/// An rhigh of straight bars in series.
#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ResistorEntry {
    pub name: String,
    pub w_um: f64,
    pub l_um: f64,
    pub segments: u32,
}

impl Kind for ResistorEntry {
    fn name(&self) -> &str {
        &self.name
    }

    fn build(&self, kit: &Kit, label: &str, _earlier: &HashMap<String, Arc<Cell>>) -> Result<Cell> {
        let w = size(kit, label, "w_um", self.w_um)?;
        let l = size(kit, label, "l_um", self.l_um)?;
        let resistor = Resistor { name: self.name.clone(), w, l, segments: self.segments };
        Cell::leaf(kit, &resistor)
    }
}

/// Two cells listed earlier, the upper one placed on the lower one with their west edges aligned.
#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct StackEntry {
    pub name: String,
    pub lower: String,
    pub upper: String,
}

impl Kind for StackEntry {
    fn name(&self) -> &str {
        &self.name
    }

    fn build(&self, kit: &Kit, label: &str, earlier: &HashMap<String, Arc<Cell>>) -> Result<Cell> {
        let child = |field: &str, cell: &str| -> Result<Arc<Cell>> {
            match earlier.get(cell) {
                Some(child) => Ok(Arc::clone(child)),
                None => bail!("{label}: {field} = \"{cell}\" is not a cell listed before it"),
            }
        };
        Stack { name: self.name.clone(), lower: child("lower", &self.lower)?, upper: child("upper", &self.upper)? }.build(kit)
    }
}

/// A block that places earlier cells in its netlist, before it has a layout.
#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct SchematicEntry {
    pub name: String,
    pub ports: Vec<String>,
    pub instance: Vec<InstanceEntry>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct InstanceEntry {
    pub name: String,
    pub cell: String,
    pub nets: std::collections::BTreeMap<String, String>,
}

impl Kind for SchematicEntry {
    fn name(&self) -> &str {
        &self.name
    }

    fn build(&self, _kit: &Kit, label: &str, earlier: &HashMap<String, Arc<Cell>>) -> Result<Cell> {
        let ports = self
            .ports
            .iter()
            .map(|name| match name.as_str() {
                "vdd" => Port::power(name),
                "vss" => Port::ground(name),
                _ if name.starts_with("out") => Port::output(name),
                _ => Port::input(name),
            })
            .collect();
        let mut instances = Vec::new();
        for entry in &self.instance {
            let Some(cell) = earlier.get(&entry.cell) else {
                bail!("{label}: instance {} places {}, which is not a cell listed before it", entry.name, entry.cell);
            };
            let connections: Vec<(&str, &str)> = entry.nets.iter().map(|(port, net)| (port.as_str(), net.as_str())).collect();
            instances.push(Instance::new(&entry.name, cell, Transform::IDENTITY, &connections).with_context(|| format!("{label}: instance {}", entry.name))?);
        }
        Cell::schematic(&self.name, ports, instances)
    }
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

/// Width and length of a device entry, checked against the kit minimums; `width` names the width
/// field (`w_um`, or `finger_um` where the entry gives one finger).
fn device_size(kit: &Kit, entry: &str, polarity: Polarity, w_um: f64, l_um: f64, fingers: u32, width: &str) -> Result<(Nm, Nm)> {
    let w = size(kit, entry, width, w_um)?;
    let l = size(kit, entry, "l_um", l_um)?;
    let shortest = polarity.min_length(kit)?;
    if l < shortest {
        bail!("{entry}: l_um = {l_um} is below the kit minimum of {} um for {}", shortest as f64 / 1000.0, polarity.model());
    }
    let narrowest = kit.nm("Act_a")?;
    if fingers == 1 && w < narrowest {
        bail!("{entry}: {width} = {w_um} is below the kit minimum of {} um (Act_a)", narrowest as f64 / 1000.0);
    }
    if fingers > 1 && w < narrowest * fingers as Nm {
        bail!(
            "{entry}: w_um = {w_um} over {fingers} fingers leaves each finger below the kit minimum of {} um (Act_a)",
            narrowest as f64 / 1000.0
        );
    }
    Ok((w, l))
}

/// Reads a design file and builds every cell it lists, in order, each checked whole.
pub fn read_design(kit: &Kit, path: &Path) -> Result<Vec<Arc<Cell>>> {
    read_designs(kit, &[path.to_path_buf()])
}

/// Reads design files in order; a cell may place cells of an earlier file, and no name repeats.
pub fn read_designs(kit: &Kit, paths: &[std::path::PathBuf]) -> Result<Vec<Arc<Cell>>> {
    let mut files = Vec::new();
    for path in paths {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read design file {}", path.display()))?;
        let design: DesignFile =
            toml::from_str(&text).with_context(|| format!("design file {} is not valid", path.display()))?;
        if design.cell.is_empty() {
            bail!("design file {} lists no cells", path.display());
        }
        files.push((path, design));
    }

    // names first, so a repeated name is reported before any size
    let mut kinds: HashMap<&str, &str> = HashMap::new();
    for (path, design) in &files {
        for entry in &design.cell {
            let (kind, entry) = entry.kind();
            if let Some(first) = kinds.insert(entry.name(), kind) {
                bail!("design file {}: cell {} is named twice ({first} and {kind})", path.display(), entry.name());
            }
        }
    }

    let mut built: HashMap<String, Arc<Cell>> = HashMap::new();
    let mut cells = Vec::new();
    for (path, design) in &files {
        for entry in &design.cell {
            let (kind, entry) = entry.kind();
            let label = format!("{kind} {}", entry.name());
            let cell = entry.build(kit, &label, &built).with_context(|| label.clone()).with_context(|| format!("design file {}", path.display()))?;
            let cell = Arc::new(cell);
            built.insert(cell.name.clone(), Arc::clone(&cell));
            cells.push(cell);
        }
    }
    Ok(cells)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn an_entry_is_read_by_its_kind_and_an_unknown_field_or_kind_is_refused() {
        let read = |text: &str| toml::from_str::<DesignFile>(text).map(|design| design.cell.len());
        let mos = "[[cell]]\nkind = \"mos\"\nname = \"m\"\npolarity = \"n\"\nw_um = 1.0\nl_um = 0.5\nfingers = 1\n";
        assert_eq!(read(mos).unwrap(), 1);
        assert!(read(&mos.replace("fingers = 1", "fingers = 1\nwidth = 2")).is_err());
        assert!(read(&mos.replace("\"mos\"", "\"moss\"")).is_err());
        assert!(read(&mos.replace("\"n\"", "\"q\"")).is_err());
        assert!(read(&mos.replace("kind = \"mos\"\n", "")).is_err());
        let Entry::Mos(entry) = toml::from_str::<DesignFile>(mos).unwrap().cell.remove(0) else { panic!("not a mos") };
        assert_eq!(entry.polarity, Polarity::N);
    }
}
