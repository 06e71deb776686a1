//! Common-centroid array of cap_cmim units with a ring of dummy units.

use anyhow::{bail, Result};

use crate::kit::Kit;
use crate::views::{CellViews, Layout, Netlist, Nm};

#[derive(Debug, Clone)]
pub struct CapArray {
    pub name: String,
    pub units: Vec<u32>,
    pub unit: Nm,
}

impl CapArray {
    pub fn new(name: &str, units: &[u32], unit: Nm) -> CapArray {
        CapArray { name: name.to_string(), units: units.to_vec(), unit }
    }
}

impl CellViews for CapArray {
    fn cell_name(&self) -> String {
        self.name.clone()
    }

    fn netlist(&self, _kit: &Kit) -> Result<Netlist> {
        bail!("{}: the capacitor array is not drawn yet", self.name)
    }

    fn layout(&self, _kit: &Kit) -> Result<Layout> {
        bail!("{}: the capacitor array is not drawn yet", self.name)
    }
}
