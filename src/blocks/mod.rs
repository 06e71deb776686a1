//! Blocks built from placed cells, the design file that lists every cell, and `praxsize emit`.

pub mod design;
pub mod stack;
pub mod twin;

use std::path::{Path, PathBuf};

use anyhow::Result;

pub use design::{read_design, read_designs};

use crate::kit::Kit;
use crate::sizing::biquad::Biquad;
use crate::views::{self, Staging};

/// Writes the netlist, GDS and LEF of every cell. Every cell is checked whole and every view written
/// into a staging folder before any view in `out` is replaced, so a failed run leaves the earlier views.
pub fn emit(kit: &Kit, designs: &[PathBuf], biquad: Option<&Path>, out: &Path) -> Result<Vec<PathBuf>> {
    let cells = read_designs(kit, designs)?;
    let networks = biquad.map(|path| Biquad::read(path).map(|parsed| parsed.networks_spice(&path.display().to_string()))).transpose()?;
    let mut staging = Staging::new(out)?;
    if let Some(text) = networks {
        crate::views::write_atomically(&staging.path("benches/biquad_networks.spice"), text.as_bytes())?;
    }
    for cell in &cells {
        let name = &cell.name;
        views::spice::write(cell, &staging.path(format!("spice/{name}.spice")))?;
        // a block with a schematic and no layout yet has its netlist alone
        if !cell.drawn {
            continue;
        }
        views::gds::write(kit, cell, &staging.path(format!("gds/{name}.gds")))?;
        views::lef::write(cell, &staging.path(format!("lef/{name}.lef")))?;
    }
    staging.commit()
}
