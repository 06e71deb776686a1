//! SG13G2 layer numbers and rule values, read from the kit at run time.

pub mod layers;

use std::collections::HashMap;
use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, Context, Result};

use self::layers::{Layer, Metal, Purpose};

pub const KIT_NAME: &str = "ihp-sg13g2";

const LAYER_PROPERTIES: &str = "libs.tech/klayout/tech/sg13g2.lyp";
const STREAM_MAP: &str = "libs.tech/klayout/tech/sg13g2.map";
const RULE_VALUES: &str = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json";
const SPICEINIT: &str = "libs.tech/ngspice/.spiceinit";

/// The kit under `$PDK_ROOT`, for the unit tests of every module.
#[cfg(test)]
pub(crate) fn test_kit() -> Kit {
    Kit::open(KIT_NAME).expect("the kit opens under $PDK_ROOT")
}

/// Which way a value off the grid goes.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Round {
    Down,
    Up,
}

/// A GDS layer and datatype pair.
pub type GdsLayer = (i16, i16);

/// An entry of the rule file. The kit holds a few entries as text ("No value").
#[derive(Debug, Clone)]
enum RuleValue {
    Number(f64),
    Text(String),
}

#[derive(Debug, Clone)]
pub struct Kit {
    pub name: String,
    pub root: PathBuf,
    layers: HashMap<String, GdsLayer>,
    rules: HashMap<String, RuleValue>,
    rule_file: PathBuf,
    grid: i64,
}

impl Kit {
    /// Opens the named kit under `$PDK_ROOT`.
    pub fn open(name: &str) -> Result<Kit> {
        let pdk_root = std::env::var_os("PDK_ROOT")
            .filter(|value| !value.is_empty())
            .ok_or_else(|| anyhow!("PDK_ROOT is not set; it must name the folder that holds {KIT_NAME}"))?;
        Kit::open_at(Path::new(&pdk_root), name)
    }

    /// Opens the named kit under an explicit root folder.
    pub fn open_at(pdk_root: &Path, name: &str) -> Result<Kit> {
        if name != KIT_NAME {
            bail!("unknown kit '{name}': praxsize supports only {KIT_NAME}");
        }
        let root = pdk_root.join(name);
        if !root.is_dir() {
            bail!("kit folder {} does not exist", root.display());
        }
        let layers = read_layer_properties(&root.join(LAYER_PROPERTIES))?;
        check_stream_map(&root.join(STREAM_MAP), &layers)?;
        check_typed_layers(&root.join(LAYER_PROPERTIES), &layers)?;
        let rule_file = root.join(RULE_VALUES);
        let rules = read_rule_values(&rule_file)?;
        let mut kit = Kit { name: name.to_string(), root, layers, rules, rule_file, grid: 0 };
        kit.grid = kit.nm("grid")?;
        Ok(kit)
    }

    /// Replaces the rule values with those of another file (tests use edited copies).
    pub fn with_rule_file(mut self, path: &Path) -> Result<Kit> {
        self.rules = read_rule_values(path)?;
        self.rule_file = path.to_path_buf();
        // the new grid is read unrounded, not snapped to the old one
        self.grid = 0;
        self.grid = self.nm("grid")?;
        Ok(self)
    }

    /// GDS numbers of a layer and purpose; the kit was checked at open to hold every one that is drawn.
    pub fn layer(&self, layer: Layer, purpose: Purpose) -> Result<GdsLayer> {
        let name = format!("{}.{}", layer.name(), purpose.name());
        self.layers
            .get(&name)
            .copied()
            .ok_or_else(|| anyhow!("layer {name} is not in {}", self.root.join(LAYER_PROPERTIES).display()))
    }

    /// A rule value in micrometres. Every rule the cells read is a width, space, extension or area,
    /// so zero and negative values are refused along with text and absent keys.
    pub fn rule(&self, key: &str) -> Result<f64> {
        let file = self.rule_file.display();
        match self.rules.get(key) {
            None => bail!("rule {key} is missing from {file}"),
            Some(RuleValue::Text(text)) => bail!("rule {key} in {file} is malformed: '{text}' is not a number"),
            Some(RuleValue::Number(value)) if !(value.is_finite() && *value > 0.0) => {
                bail!("rule {key} in {file} is {value}, but it must be positive")
            }
            Some(RuleValue::Number(value)) => Ok(*value),
        }
    }

    /// A rule value in nanometres, rounded up to the manufacturing grid.
    pub fn nm(&self, key: &str) -> Result<i64> {
        let value = self.rule(key)?;
        let nm = (value * 1000.0).round() as i64;
        if nm <= 0 {
            bail!("rule {key} in {} is {value} um, less than one nm", self.rule_file.display());
        }
        Ok(if self.grid > 0 { self.snap_up(nm) } else { nm })
    }

    pub fn grid(&self) -> i64 {
        self.grid
    }

    /// A length or coordinate on the kit's grid, rounded the given way. Every cell snaps through this.
    pub fn snap(&self, nm: i64, round: Round) -> i64 {
        let grid = self.grid.max(1);
        match round {
            Round::Down => nm.div_euclid(grid) * grid,
            Round::Up => (nm + grid - 1).div_euclid(grid) * grid,
        }
    }

    pub fn snap_up(&self, nm: i64) -> i64 {
        self.snap(nm, Round::Up)
    }

    pub fn snap_down(&self, nm: i64) -> i64 {
        self.snap(nm, Round::Down)
    }

    /// Copies the kit's .spiceinit into a folder where ngspice will run.
    pub fn write_spiceinit(&self, folder: &Path) -> Result<()> {
        let source = self.root.join(SPICEINIT);
        let text = std::fs::read_to_string(&source).with_context(|| format!("cannot read {}", source.display()))?;
        // ngspice's device loop takes two OpenMP threads unless num_threads is set before the
        // netlist is read, whatever OMP_NUM_THREADS says, so the copy gets one more line
        let target = folder.join(".spiceinit");
        std::fs::write(&target, format!("{text}\nset num_threads=1\n")).with_context(|| format!("cannot write {}", target.display()))
    }

    pub fn model_library(&self, file: &str) -> PathBuf {
        self.root.join("libs.tech/ngspice/models").join(file)
    }
}

fn read_layer_properties(path: &Path) -> Result<HashMap<String, GdsLayer>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read layer table {}", path.display()))?;
    let mut layers = HashMap::new();
    for block in text.split("<properties>").skip(1) {
        let name = tag(block, "name");
        let source = tag(block, "source");
        if let (Some(name), Some(source)) = (name, source) {
            if name.is_empty() {
                continue;
            }
            let numbers = parse_source(source)
                .ok_or_else(|| anyhow!("{}: layer {name} has an unreadable source '{source}'", path.display()))?;
            layers.entry(name.to_string()).or_insert(numbers);
        }
    }
    if layers.is_empty() {
        bail!("{}: no layers found", path.display());
    }
    Ok(layers)
}

/// Every typed layer must be in the layer table as drawn, and every metal also as pin and label.
fn check_typed_layers(path: &Path, layers: &HashMap<String, GdsLayer>) -> Result<()> {
    let drawn = Layer::ALL.iter().map(|layer| (layer.name(), Purpose::Drawing));
    let pins = Metal::ALL.iter().flat_map(|metal| [(metal.name(), Purpose::Pin), (metal.name(), Purpose::Text)]);
    for (name, purpose) in drawn.chain(pins) {
        let key = format!("{name}.{}", purpose.name());
        if !layers.contains_key(&key) {
            bail!("{}: layer {key} is missing", path.display());
        }
    }
    Ok(())
}

fn tag<'a>(block: &'a str, name: &str) -> Option<&'a str> {
    let open = format!("<{name}>");
    let close = format!("</{name}>");
    let start = block.find(&open)? + open.len();
    let end = block[start..].find(&close)? + start;
    Some(block[start..end].trim())
}

fn parse_source(source: &str) -> Option<GdsLayer> {
    let (layer, datatype) = source.split_once('/')?;
    let datatype = datatype.split('@').next()?;
    Some((layer.trim().parse().ok()?, datatype.trim().parse().ok()?))
}

/// The stream map holds the metal, pin and label layers; each must agree with the layer table.
fn check_stream_map(path: &Path, layers: &HashMap<String, GdsLayer>) -> Result<()> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read stream map {}", path.display()))?;
    let mut checked = 0;
    for (number, line) in text.lines().enumerate() {
        let line = line.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() != 4 {
            bail!("{}:{}: expected four columns, found '{line}'", path.display(), number + 1);
        }
        let numbers: (i16, i16) = match (words[2].parse(), words[3].parse()) {
            (Ok(layer), Ok(datatype)) => (layer, datatype),
            _ => bail!("{}:{}: unreadable layer numbers in '{line}'", path.display(), number + 1),
        };
        let purpose = match words[1] {
            "NET,SPNET,PIN,LEFPIN,VIA" => "drawing",
            "PIN,LEFPIN" => "pin",
            _ => continue,
        };
        let name = format!("{}.{purpose}", words[0]);
        if let Some(known) = layers.get(&name) {
            if *known != numbers {
                bail!("{}:{}: {name} is {:?} here but {:?} in the layer table", path.display(), number + 1, numbers, known);
            }
            checked += 1;
        }
    }
    if checked == 0 {
        bail!("{}: no metal layer matched the layer table", path.display());
    }
    Ok(())
}

fn read_rule_values(path: &Path) -> Result<HashMap<String, RuleValue>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read rule file {}", path.display()))?;
    let value: serde_json::Value =
        serde_json::from_str(&text).with_context(|| format!("rule file {} is not valid JSON", path.display()))?;
    let table = value
        .get("drc_rules")
        .and_then(|rules| rules.as_object())
        .ok_or_else(|| anyhow!("rule file {} has no drc_rules table", path.display()))?;
    let mut rules = HashMap::new();
    for (key, value) in table {
        let value = match value {
            serde_json::Value::String(text) => RuleValue::Text(text.clone()),
            other => other.as_f64().map(RuleValue::Number).unwrap_or_else(|| RuleValue::Text(other.to_string())),
        };
        rules.insert(key.clone(), value);
    }
    if !rules.values().any(|value| matches!(value, RuleValue::Number(_))) {
        bail!("rule file {} holds no numeric rules", path.display());
    }
    Ok(rules)
}
