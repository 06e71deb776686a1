//! The design file: one `[[cell]]` entry per cell, whose `kind` names the struct that draws it.
//! A new cell struct adds one variant to `Entry` and the struct that reads its fields.

use std::collections::HashMap;
use std::path::Path;
use std::sync::Arc;

use anyhow::{bail, ensure, Context, Result};
use serde::Deserialize;

use super::stack::Stack;
use super::twin::Twin;
use crate::cells::cap_array::CapArray;
use crate::cells::{Mirror, Mos, Pair, Polarity, Resistor};
use crate::kit::Kit;
use crate::views::{Cell, Instance, Nm, Port, Transform};

/// Largest sizes a design file may ask for, checked for every entry before any cell is drawn. Each
/// sits far above every cell of the amplifier, and far below a cell whose views take minutes or
/// gigabytes to write.
pub mod limits {
    /// Gate width of one device over all its fingers: nine times the widest sized device (casc_p, 107 um).
    pub const DEVICE_WIDTH_UM: f64 = 1000.0;
    /// Width of one finger. The gate is contacted at one end only, so a longer finger adds gate
    /// resistance, and sized devices use fingers of 5 to 10 um.
    pub const FINGER_WIDTH_UM: f64 = 50.0;
    /// Gate length: ten times the longest gate of the amplifier (2 um) and twice the longest the gm/ID
    /// tables hold.
    pub const LENGTH_UM: f64 = 20.0;
    /// Fingers of one device: the widest device in fingers of the 5 um that sized devices are drawn in.
    pub const FINGERS: u32 = 200;
    /// Fingers of a mirror, all its devices together: nine times the largest of the amplifier (src_p, 44).
    pub const MIRROR_FINGERS: u32 = 400;
    /// Units of both capacitors of an array, dummies aside: 20 pF of 5.8 um units, where the amplifier
    /// uses 21 units at most.
    pub const CAP_UNITS: u32 = 400;
    /// Bars of a resistor in series: eight times the 12 of the sense resistor.
    pub const SEGMENTS: u32 = 100;
    /// Length and width of one resistor bar: five times the 40 um bars of the sense resistor.
    pub const BAR_UM: f64 = 200.0;
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct DesignFile {
    #[serde(default)]
    cell: Vec<toml::Spanned<toml::Table>>,
}

/// An entry as read, with the words that place it in its file.
struct Read {
    entry: Entry,
    /// Design file, line of the entry's `[[cell]]` header, kind and name.
    place: String,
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

/// What every kind of entry does: names its cell, refuses sizes beyond `limits`, and builds the cell from
/// the cells listed before it. Errors name the field alone; the reader puts the file, line and entry before them.
trait Kind {
    fn name(&self) -> &str;

    fn bounds(&self) -> Result<()> {
        Ok(())
    }

    fn build(&self, kit: &Kit, earlier: &HashMap<String, Arc<Cell>>) -> Result<Cell>;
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

    fn bounds(&self) -> Result<()> {
        device_bounds(self.w_um, self.l_um, self.fingers)
    }

    fn build(&self, kit: &Kit, _earlier: &HashMap<String, Arc<Cell>>) -> Result<Cell> {
        let (w, l) = device_size(kit, self.polarity, self.w_um, self.l_um, self.fingers, "w_um")?;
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

    fn bounds(&self) -> Result<()> {
        device_bounds(self.w_um, self.l_um, self.fingers)
    }

    fn build(&self, kit: &Kit, _earlier: &HashMap<String, Arc<Cell>>) -> Result<Cell> {
        let (w, l) = device_size(kit, self.polarity, self.w_um, self.l_um, self.fingers, "w_um")?;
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

    fn bounds(&self) -> Result<()> {
        let total: u64 = self.units.iter().map(|&count| u64::from(count)).sum();
        ensure!(
            total <= u64::from(limits::CAP_UNITS),
            "units = {:?} add up to {total}, above the limit of {} units in one array",
            self.units,
            limits::CAP_UNITS
        );
        Ok(())
    }

    fn build(&self, kit: &Kit, _earlier: &HashMap<String, Arc<Cell>>) -> Result<Cell> {
        let unit = size(kit, "unit_um", self.unit_um)?;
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

    fn build(&self, kit: &Kit, earlier: &HashMap<String, Arc<Cell>>) -> Result<Cell> {
        let Some(device) = earlier.get(&self.device) else {
            bail!("device = \"{}\" is not a cell listed before it", self.device);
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

    fn bounds(&self) -> Result<()> {
        finite("finger_um", self.finger_um)?;
        at_most("finger_um", self.finger_um, limits::FINGER_WIDTH_UM, "one finger")?;
        finite("l_um", self.l_um)?;
        at_most("l_um", self.l_um, limits::LENGTH_UM, "a gate length")?;
        for (index, &count) in self.fingers.iter().enumerate() {
            let field = format!("fingers[{index}]");
            ensure!(count <= limits::FINGERS, "{field} = {count} is above the limit of {} fingers in one device", limits::FINGERS);
            let width = self.finger_um * f64::from(count);
            ensure!(
                width <= limits::DEVICE_WIDTH_UM,
                "{field} = {count} fingers of finger_um = {} make a device {width} um wide, above the {} um limit of one device",
                self.finger_um,
                limits::DEVICE_WIDTH_UM
            );
        }
        let total: u64 = self.fingers.iter().map(|&count| u64::from(count)).sum();
        ensure!(
            total <= u64::from(limits::MIRROR_FINGERS),
            "fingers = {:?} add up to {total}, above the limit of {} fingers in one mirror",
            self.fingers,
            limits::MIRROR_FINGERS
        );
        Ok(())
    }

    fn build(&self, kit: &Kit, _earlier: &HashMap<String, Arc<Cell>>) -> Result<Cell> {
        let (finger, l) = device_size(kit, self.polarity, self.finger_um, self.l_um, 1, "finger_um")?;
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

    fn bounds(&self) -> Result<()> {
        for (field, value) in [("w_um", self.w_um), ("l_um", self.l_um)] {
            finite(field, value)?;
            at_most(field, value, limits::BAR_UM, "one resistor bar")?;
        }
        ensure!(
            self.segments <= limits::SEGMENTS,
            "segments = {} is above the limit of {} bars in one resistor",
            self.segments,
            limits::SEGMENTS
        );
        Ok(())
    }

    fn build(&self, kit: &Kit, _earlier: &HashMap<String, Arc<Cell>>) -> Result<Cell> {
        let w = size(kit, "w_um", self.w_um)?;
        let l = size(kit, "l_um", self.l_um)?;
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

    fn build(&self, kit: &Kit, earlier: &HashMap<String, Arc<Cell>>) -> Result<Cell> {
        let child = |field: &str, cell: &str| -> Result<Arc<Cell>> {
            match earlier.get(cell) {
                Some(child) => Ok(Arc::clone(child)),
                None => bail!("{field} = \"{cell}\" is not a cell listed before it"),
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

    fn build(&self, _kit: &Kit, earlier: &HashMap<String, Arc<Cell>>) -> Result<Cell> {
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
                bail!("instance {} places {}, which is not a cell listed before it", entry.name, entry.cell);
            };
            let connections: Vec<(&str, &str)> = entry.nets.iter().map(|(port, net)| (port.as_str(), net.as_str())).collect();
            instances.push(Instance::new(&entry.name, cell, Transform::IDENTITY, &connections).with_context(|| format!("instance {}", entry.name))?);
        }
        Cell::schematic(&self.name, ports, instances)
    }
}

/// A size in um as nm. A size finer than the grid is refused rather than rounded.
fn size(kit: &Kit, field: &str, um: f64) -> Result<Nm> {
    let grid = kit.grid();
    let steps = um * 1000.0 / grid as f64;
    // the tolerance only absorbs the binary form of decimal sizes such as 5.8
    if !steps.is_finite() || (steps - steps.round()).abs() > 1e-6 {
        bail!("{field} = {um} is off the {grid} nm grid");
    }
    if steps.round() < 1.0 {
        bail!("{field} = {um} must be positive");
    }
    Ok(steps.round() as Nm * grid)
}

/// Width and length of a device entry, checked against the kit minimums; `width` names the width
/// field (`w_um`, or `finger_um` where the entry gives one finger).
fn device_size(kit: &Kit, polarity: Polarity, w_um: f64, l_um: f64, fingers: u32, width: &str) -> Result<(Nm, Nm)> {
    let w = size(kit, width, w_um)?;
    let l = size(kit, "l_um", l_um)?;
    let shortest = polarity.min_length(kit)?;
    if l < shortest {
        bail!("l_um = {l_um} is below the kit minimum of {} um for {}", shortest as f64 / 1000.0, polarity.model());
    }
    let narrowest = kit.nm("Act_a")?;
    if fingers == 1 && w < narrowest {
        bail!("{width} = {w_um} is below the kit minimum of {} um (Act_a)", narrowest as f64 / 1000.0);
    }
    if fingers > 1 && w < narrowest * fingers as Nm {
        bail!(
            "w_um = {w_um} over {fingers} fingers leaves each finger below the kit minimum of {} um (Act_a)",
            narrowest as f64 / 1000.0
        );
    }
    Ok((w, l))
}

/// Size limits of a device entry given by its total width and finger count.
fn device_bounds(w_um: f64, l_um: f64, fingers: u32) -> Result<()> {
    ensure!(fingers <= limits::FINGERS, "fingers = {fingers} is above the limit of {} fingers in one device", limits::FINGERS);
    finite("w_um", w_um)?;
    at_most("w_um", w_um, limits::DEVICE_WIDTH_UM, "one device")?;
    finite("l_um", l_um)?;
    at_most("l_um", l_um, limits::LENGTH_UM, "a gate length")?;
    if fingers > 0 {
        let finger = w_um / f64::from(fingers);
        ensure!(
            finger <= limits::FINGER_WIDTH_UM,
            "w_um = {w_um} in {fingers} fingers makes each finger {finger} um wide, above the {} um limit of one finger",
            limits::FINGER_WIDTH_UM
        );
    }
    Ok(())
}

fn finite(field: &str, value: f64) -> Result<()> {
    ensure!(value.is_finite(), "{field} = {value} is not a size");
    Ok(())
}

fn at_most(field: &str, um: f64, limit: f64, what: &str) -> Result<()> {
    ensure!(um <= limit, "{field} = {um} is above the {limit} um limit of {what}");
    Ok(())
}

/// Reads a design file and builds every cell it lists, in order, each checked whole.
pub fn read_design(kit: &Kit, path: &Path) -> Result<Vec<Arc<Cell>>> {
    read_designs(kit, &[path.to_path_buf()])
}

/// Reads design files in order; a cell may place cells of an earlier file, and no name repeats. Every
/// entry is read and checked against `limits` before the first cell is built.
pub fn read_designs(kit: &Kit, paths: &[std::path::PathBuf]) -> Result<Vec<Arc<Cell>>> {
    let mut files = Vec::new();
    for path in paths {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read design file {}", path.display()))?;
        files.push((path, entries(&text, path)?));
    }

    // names first, so a repeated name is reported before any size
    let mut kinds: HashMap<&str, (&str, &str)> = HashMap::new();
    for (_, entries) in &files {
        for read in entries {
            let (kind, entry) = read.entry.kind();
            if let Some((first, place)) = kinds.insert(entry.name(), (kind, &read.place)) {
                bail!("{}: cell {} is named twice ({first} and {kind}); the first is at {place}", read.place, entry.name());
            }
        }
    }

    for read in files.iter().flat_map(|(_, entries)| entries) {
        read.entry.kind().1.bounds().with_context(|| read.place.clone())?;
    }

    let mut built: HashMap<String, Arc<Cell>> = HashMap::new();
    let mut cells = Vec::new();
    for read in files.iter().flat_map(|(_, entries)| entries) {
        let cell = read.entry.kind().1.build(kit, &built).with_context(|| read.place.clone())?;
        let cell = Arc::new(cell);
        built.insert(cell.name.clone(), Arc::clone(&cell));
        cells.push(cell);
    }
    Ok(cells)
}

/// The entries of one design file. Each `[[cell]]` table is read on its own, so that an error in it
/// names the line of its header and its name rather than the first entry of the file.
fn entries(text: &str, path: &Path) -> Result<Vec<Read>> {
    let design: DesignFile = toml::from_str(text).with_context(|| format!("design file {} is not valid", path.display()))?;
    if design.cell.is_empty() {
        bail!("design file {} lists no cells", path.display());
    }
    let mut entries = Vec::new();
    for spanned in design.cell {
        let line = text[..spanned.span().start].matches('\n').count() + 1;
        let table = spanned.into_inner();
        let word = |key: &str| table.get(key).and_then(toml::Value::as_str).map(str::to_string);
        let mut label = word("kind").unwrap_or_else(|| "cell".to_string());
        if let Some(name) = word("name") {
            label = format!("{label} {name}");
        }
        let place = format!("design file {}, line {line}, {label}", path.display());
        let entry = toml::Value::Table(table).try_into::<Entry>().with_context(|| place.clone())?;
        entries.push(Read { entry, place });
    }
    Ok(entries)
}

#[cfg(test)]
mod tests {
    use super::*;

    const MOS: &str = "[[cell]]\nkind = \"mos\"\nname = \"m\"\npolarity = \"n\"\nw_um = 1.0\nl_um = 0.5\nfingers = 1\n";

    fn read(text: &str) -> Result<Vec<Read>> {
        entries(text, Path::new("cells.toml"))
    }

    #[test]
    fn an_entry_is_read_by_its_kind_and_an_unknown_field_or_kind_is_refused() {
        assert_eq!(read(MOS).unwrap().len(), 1);
        assert!(read(&MOS.replace("fingers = 1", "fingers = 1\nwidth = 2")).is_err());
        assert!(read(&MOS.replace("\"mos\"", "\"moss\"")).is_err());
        assert!(read(&MOS.replace("\"n\"", "\"q\"")).is_err());
        assert!(read(&MOS.replace("kind = \"mos\"\n", "")).is_err());
        let Entry::Mos(entry) = read(MOS).unwrap().remove(0).entry else { panic!("not a mos") };
        assert_eq!(entry.polarity, Polarity::N);
    }

    #[test]
    fn an_error_names_the_line_and_name_of_its_own_entry() {
        let second = MOS.replace("name = \"m\"", "name = \"late\"").replace("fingers = 1", "fingers = 1\nwidth = 2");
        let text = format!("# two devices\n{MOS}\n{second}");
        let error = format!("{:#}", read(&text).err().unwrap());
        assert!(error.starts_with("design file cells.toml, line 10, mos late: unknown field `width`"), "{error}");

        // without a name or a kind, the line alone places it
        let error = format!("{:#}", read(&format!("{MOS}\n[[cell]]\nkind = \"mos\"\n")).err().unwrap());
        assert!(error.starts_with("design file cells.toml, line 9, mos: missing field `name`"), "{error}");
        let error = format!("{:#}", read(&format!("{MOS}\n[[cell]]\nname = \"x\"\n")).err().unwrap());
        assert!(error.starts_with("design file cells.toml, line 9, cell x: missing field `kind`"), "{error}");
    }

    #[test]
    fn sizes_past_each_limit_are_refused_and_those_at_it_accepted() {
        let bounds = |text: &str| read(text).unwrap().remove(0).entry.kind().1.bounds().map_err(|error| error.to_string());
        let mos = |w_um: &str, l_um: &str, fingers: u32| {
            MOS.replace("w_um = 1.0", &format!("w_um = {w_um}")).replace("l_um = 0.5", &format!("l_um = {l_um}")).replace("fingers = 1", &format!("fingers = {fingers}"))
        };
        assert!(bounds(&mos("1000.0", "20.0", 20)).is_ok());
        assert!(bounds(&mos("1000.005", "20.0", 200)).unwrap_err().contains("w_um = 1000.005 is above the 1000 um limit of one device"));
        assert!(bounds(&mos("100.0", "20.005", 2)).unwrap_err().contains("l_um = 20.005 is above the 20 um limit"));
        assert!(bounds(&mos("1000.0", "1.0", 201)).unwrap_err().contains("fingers = 201 is above the limit of 200"));
        assert!(bounds(&mos("50.0", "1.0", 1)).is_ok());
        assert!(bounds(&mos("50.005", "1.0", 1)).unwrap_err().contains("above the 50 um limit of one finger"));
        assert!(bounds(&mos("nan", "1.0", 1)).unwrap_err().contains("w_um = NaN is not a size"));

        let pair = |fingers: u32| format!("[[cell]]\nkind = \"pair\"\nname = \"p\"\npolarity = \"p\"\nw_um = 400.0\nl_um = 1.0\nfingers = {fingers}\n");
        assert!(bounds(&pair(200)).is_ok());
        assert!(bounds(&pair(204)).unwrap_err().contains("fingers = 204 is above the limit of 200"));
        assert!(bounds(&pair(4)).unwrap_err().contains("each finger 100 um wide, above the 50 um limit"));

        let mirror = |finger_um: &str, fingers: &str| {
            format!("[[cell]]\nkind = \"mirror\"\nname = \"mi\"\npolarity = \"n\"\nl_um = 2.0\nfinger_um = {finger_um}\nfingers = {fingers}\ndiode = true\n")
        };
        assert!(bounds(&mirror("5.0", "[200, 200]")).is_ok());
        assert!(bounds(&mirror("5.0", "[200, 202]")).unwrap_err().contains("fingers[1] = 202 is above the limit of 200"));
        assert!(bounds(&mirror("5.0", "[200, 2, 200]")).unwrap_err().contains("add up to 402, above the limit of 400 fingers in one mirror"));
        assert!(bounds(&mirror("5.0", "[2, 200, 200]")).unwrap_err().contains("add up to 402"));
        assert!(bounds(&mirror("50.0", "[2, 20]")).is_ok());
        assert!(bounds(&mirror("50.0", "[22, 2]")).unwrap_err().contains("fingers[0] = 22 fingers of finger_um = 50 make a device 1100 um wide"));
        assert!(bounds(&mirror("50.005", "[2]")).unwrap_err().contains("finger_um = 50.005 is above the 50 um limit of one finger"));

        let cap = |units: &str| format!("[[cell]]\nkind = \"cap_array\"\nname = \"c\"\nunits = {units}\nroles = [\"ca\", \"cb\"]\nunit_um = 5.8\n");
        assert!(bounds(&cap("[398, 2]")).is_ok());
        assert!(bounds(&cap("[399, 2]")).unwrap_err().contains("add up to 401, above the limit of 400 units"));
        assert!(bounds(&cap("[2, 399]")).unwrap_err().contains("add up to 401"));
        assert!(bounds(&cap("[4294967295, 4294967295]")).unwrap_err().contains("add up to 8589934590"));

        let resistor = |w_um: &str, l_um: &str, segments: u32| {
            format!("[[cell]]\nkind = \"resistor\"\nname = \"r\"\nw_um = {w_um}\nl_um = {l_um}\nsegments = {segments}\n")
        };
        assert!(bounds(&resistor("200.0", "200.0", 100)).is_ok());
        assert!(bounds(&resistor("1.0", "200.005", 8)).unwrap_err().contains("l_um = 200.005 is above the 200 um limit of one resistor bar"));
        assert!(bounds(&resistor("200.005", "20.0", 8)).unwrap_err().contains("w_um = 200.005 is above"));
        assert!(bounds(&resistor("1.0", "20.0", 101)).unwrap_err().contains("segments = 101 is above the limit of 100 bars"));
        assert!(bounds(&resistor("1.0", "inf", 8)).unwrap_err().contains("l_um = inf is not a size"));
    }
}
