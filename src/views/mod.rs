//! The three views every cell struct writes: netlist, GDS and LEF, plus the shared geometry.

pub mod cell;
pub mod gds;
pub mod lef;
pub mod spice;

use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};

pub use crate::geom::{Nm, Rect, Transform};
pub use cell::{Cell, Device, Direction, Instance, Port, Use};

use crate::kit::layers::{Layer, Metal};

/// A drawn rectangle on one of the kit's layers.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
}

/// A pin: the port it belongs to, the metal it sits on and the shape that carries it.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Pin {
    pub name: String,
    pub metal: Metal,
    pub rect: Rect,
}

/// The shapes and pins one cell draws itself; children placed as instances are held by `Cell`.
#[derive(Debug, Clone, Default, PartialEq, Eq)]
pub struct Layout {
    pub shapes: Vec<Shape>,
    pub pins: Vec<Pin>,
}

impl Layout {
    pub fn add(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push(Shape { layer, rect });
    }

    pub fn pin(&mut self, name: &str, metal: Metal, rect: Rect) {
        self.pins.push(Pin { name: name.to_string(), metal, rect });
    }

    /// Copies every shape and pin of another layout into this one, placed by `transform`.
    pub fn absorb(&mut self, other: &Layout, transform: &Transform) {
        for shape in &other.shapes {
            self.shapes.push(Shape { layer: shape.layer, rect: transform.rect(&shape.rect) });
        }
        for pin in &other.pins {
            self.pins.push(Pin { name: pin.name.clone(), metal: pin.metal, rect: transform.rect(&pin.rect) });
        }
    }

    pub fn on(&self, layer: Layer) -> impl Iterator<Item = &Rect> {
        self.shapes.iter().filter(move |shape| shape.layer == layer).map(|shape| &shape.rect)
    }

    pub fn bbox(&self) -> Option<Rect> {
        self.shapes.iter().map(|shape| shape.rect).reduce(|a, b| a.union(&b))
    }

    /// Every coordinate must sit on the kit's grid.
    pub fn check_grid(&self, grid: Nm) -> Result<()> {
        let rects = self.shapes.iter().map(|s| (s.layer, s.rect)).chain(self.pins.iter().map(|p| (p.metal.layer(), p.rect)));
        for (layer, rect) in rects {
            for value in [rect.x0, rect.y0, rect.x1, rect.y1] {
                if value.rem_euclid(grid) != 0 {
                    bail!("{} shape {rect:?} is off the {grid} nm grid", layer.name());
                }
            }
        }
        Ok(())
    }
}

/// Formats nanometres as a SPICE length in micrometres ("2.5u").
pub fn microns(nm: Nm) -> String {
    let text = format!("{:.3}", nm as f64 / 1000.0);
    let text = text.trim_end_matches('0').trim_end_matches('.');
    format!("{text}u")
}

/// What every drawn cell struct provides. Its ports are declared once, and `Cell::leaf` ties the
/// subcircuit line, the layout pins and the LEF pins to them.
pub trait CellViews {
    fn cell_name(&self) -> String;
    fn ports(&self) -> Result<Vec<Port>>;
    fn devices(&self, kit: &crate::kit::Kit) -> Result<Vec<Device>>;
    fn layout(&self, kit: &crate::kit::Kit) -> Result<Layout>;

    /// Child cells the struct places beside what it draws itself, in the same frame as its layout.
    fn instances(&self, _kit: &crate::kit::Kit) -> Result<Vec<Instance>> {
        Ok(Vec::new())
    }
}

/// Writes a file through a temporary neighbour, so a failed run leaves no half-written view.
pub fn write_atomically(path: &Path, bytes: &[u8]) -> Result<()> {
    if let Some(parent) = path.parent() {
        std::fs::create_dir_all(parent).with_context(|| format!("cannot create {}", parent.display()))?;
    }
    let temporary = path.with_extension(format!(
        "{}.partial",
        path.extension().and_then(|e| e.to_str()).unwrap_or("out")
    ));
    std::fs::write(&temporary, bytes).with_context(|| format!("cannot write {}", temporary.display()))?;
    std::fs::rename(&temporary, path).with_context(|| format!("cannot move {} into place", temporary.display()))?;
    Ok(())
}

/// Views of one run, written under `out/.staging` and moved into `out` together.
pub struct Staging {
    out: PathBuf,
    folder: PathBuf,
    targets: Vec<PathBuf>,
    created_out: bool,
    keep: bool,
}

impl Staging {
    pub fn new(out: &Path) -> Result<Staging> {
        let created_out = !out.exists();
        let folder = out.join(".staging");
        // a killed run can leave its staging folder behind
        remove(&folder)?;
        std::fs::create_dir_all(&folder).with_context(|| format!("cannot create {}", folder.display()))?;
        Ok(Staging { out: out.to_path_buf(), folder, targets: Vec::new(), created_out, keep: false })
    }

    /// Where the view that belongs at `relative` inside the output folder is written first.
    pub fn path(&mut self, relative: impl Into<PathBuf>) -> PathBuf {
        let relative = relative.into();
        let staged = self.folder.join("new").join(&relative);
        self.targets.push(relative);
        staged
    }

    /// Moves every staged view into place, once every target is known to be replaceable.
    pub fn commit(mut self) -> Result<Vec<PathBuf>> {
        for relative in &self.targets {
            let target = self.out.join(relative);
            if let Some(parent) = target.parent().filter(|parent| parent.exists()) {
                if !parent.is_dir() {
                    bail!("cannot write {}: {} is not a folder", target.display(), parent.display());
                }
            }
            match std::fs::symlink_metadata(&target) {
                Ok(found) if !found.file_type().is_file() => {
                    bail!("cannot replace {}: it is not a regular file", target.display())
                }
                Ok(_) => {}
                Err(error) if error.kind() == std::io::ErrorKind::NotFound => {}
                Err(error) => return Err(error).with_context(|| format!("cannot inspect {}", target.display())),
            }
        }
        for relative in &self.targets {
            if let Some(parent) = self.out.join(relative).parent() {
                std::fs::create_dir_all(parent).with_context(|| format!("cannot create {}", parent.display()))?;
            }
        }

        // Each earlier view is set aside under .staging/old until every new one is in place, so a
        // move that fails part-way can still be undone.
        let mut moved: Vec<(PathBuf, Option<PathBuf>)> = Vec::new();
        for relative in &self.targets {
            if let Err(error) = self.replace(relative, &mut moved) {
                if restore(&moved) {
                    return Err(error);
                }
                self.keep = true;
                let kept = self.folder.join("old");
                return Err(error.context(format!("some earlier views could not be put back and are kept in {}", kept.display())));
            }
        }
        self.created_out = false;
        Ok(moved.into_iter().map(|(target, _)| target).collect())
    }

    /// Sets the view at `relative` aside, if there is one, and moves the new one in its place.
    fn replace(&self, relative: &Path, moved: &mut Vec<(PathBuf, Option<PathBuf>)>) -> Result<()> {
        let target = self.out.join(relative);
        let staged = self.folder.join("new").join(relative);
        let mut earlier = None;
        if target.exists() {
            let aside = self.folder.join("old").join(relative);
            if let Some(parent) = aside.parent() {
                std::fs::create_dir_all(parent).with_context(|| format!("cannot create {}", parent.display()))?;
            }
            std::fs::rename(&target, &aside).with_context(|| format!("cannot move {} aside", target.display()))?;
            earlier = Some(aside);
        }
        moved.push((target.clone(), earlier));
        std::fs::rename(&staged, &target).with_context(|| format!("cannot move {} into place", staged.display()))
    }
}

/// Puts the earlier views back and removes new ones that had none; false if any could not be undone.
fn restore(moved: &[(PathBuf, Option<PathBuf>)]) -> bool {
    let mut restored = true;
    for (target, earlier) in moved.iter().rev() {
        let undone = match earlier {
            Some(aside) => std::fs::rename(aside, target),
            None => match std::fs::remove_file(target) {
                Err(error) if error.kind() == std::io::ErrorKind::NotFound => Ok(()),
                other => other,
            },
        };
        restored &= undone.is_ok();
    }
    restored
}

impl Drop for Staging {
    fn drop(&mut self) {
        if self.keep {
            return;
        }
        let _ = remove(&self.folder);
        if self.created_out {
            // removes the output folder only if the failed run left it empty
            let _ = std::fs::remove_dir(&self.out);
        }
    }
}

fn remove(path: &Path) -> Result<()> {
    let result = match std::fs::symlink_metadata(path) {
        Ok(found) if found.is_dir() => std::fs::remove_dir_all(path),
        Ok(_) => std::fs::remove_file(path),
        Err(_) => return Ok(()),
    };
    result.with_context(|| format!("cannot remove {}", path.display()))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_move_that_fails_part_way_puts_the_earlier_views_back() {
        let out = tempfile::tempdir().unwrap();
        std::fs::create_dir(out.path().join("lef")).unwrap();
        std::fs::write(out.path().join("lef/first.lef"), "earlier").unwrap();
        let mut staging = Staging::new(out.path()).unwrap();
        write_atomically(&staging.path("lef/first.lef"), b"new").unwrap();
        write_atomically(&staging.path("gds/first.gds"), b"new").unwrap();
        let lost = staging.path("lef/second.lef");
        write_atomically(&lost, b"new").unwrap();
        std::fs::remove_file(&lost).unwrap();

        let error = format!("{:#}", staging.commit().unwrap_err());
        assert!(error.contains("second.lef"), "{error}");
        assert_eq!(std::fs::read_to_string(out.path().join("lef/first.lef")).unwrap(), "earlier");
        assert!(!out.path().join("gds/first.gds").exists());
        assert!(!out.path().join(".staging").exists());
    }
}
