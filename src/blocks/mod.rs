//! Blocks built from placed cells, the design file that lists every cell, and `praxsize emit`.

pub mod design;
pub mod twin;

use std::path::{Path, PathBuf};

use anyhow::Result;

pub use design::{read_design, read_designs};

use crate::kit::Kit;
use crate::views::{self, Staging};

/// Writes the netlist, GDS and LEF of every cell. Every cell is checked whole and every view written
/// into a staging folder before any view in `out` is replaced, so a failed run leaves the earlier views.
pub fn emit(kit: &Kit, designs: &[PathBuf], out: &Path) -> Result<Vec<PathBuf>> {
    let cells = read_designs(kit, designs)?;
    let mut staging = Staging::new(out)?;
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
