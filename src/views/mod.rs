//! The three views every cell struct writes: netlist, GDS and LEF, plus the shared geometry.

pub mod gds;
pub mod lef;
pub mod spice;

use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};

/// Nanometres, the database unit of every layout.
pub type Nm = i64;

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub struct Rect {
    pub x0: Nm,
    pub y0: Nm,
    pub x1: Nm,
    pub y1: Nm,
}

impl Rect {
    pub fn new(x0: Nm, y0: Nm, x1: Nm, y1: Nm) -> Rect {
        Rect { x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) }
    }

    pub fn centred(cx: Nm, cy: Nm, width: Nm, height: Nm) -> Rect {
        Rect::new(cx - width / 2, cy - height / 2, cx - width / 2 + width, cy - height / 2 + height)
    }

    pub fn width(&self) -> Nm {
        self.x1 - self.x0
    }

    pub fn height(&self) -> Nm {
        self.y1 - self.y0
    }

    pub fn grow(&self, by: Nm) -> Rect {
        Rect::new(self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)
    }

    pub fn grow_xy(&self, dx: Nm, dy: Nm) -> Rect {
        Rect::new(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(self.x0.min(other.x0), self.y0.min(other.y0), self.x1.max(other.x1), self.y1.max(other.y1))
    }

    pub fn shift(&self, dx: Nm, dy: Nm) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn centre(&self) -> (Nm, Nm) {
        ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }

    /// True when `other` lies wholly inside this rectangle, edges included.
    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && other.x1 <= self.x1 && other.y1 <= self.y1
    }
}

/// A drawn rectangle on a named kit layer such as "Metal1.drawing".
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Shape {
    pub layer: &'static str,
    pub rect: Rect,
}

/// A port: its name, the metal it sits on and the shape that carries it.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Pin {
    pub name: String,
    pub metal: &'static str,
    pub rect: Rect,
}

#[derive(Debug, Clone, Default, PartialEq, Eq)]
pub struct Layout {
    pub shapes: Vec<Shape>,
    pub pins: Vec<Pin>,
}

impl Layout {
    pub fn add(&mut self, layer: &'static str, rect: Rect) {
        self.shapes.push(Shape { layer, rect });
    }

    pub fn pin(&mut self, name: &str, metal: &'static str, rect: Rect) {
        self.pins.push(Pin { name: name.to_string(), metal, rect });
    }

    /// Places another layout into this one, moved by (dx, dy); its pins are dropped.
    pub fn place(&mut self, other: &Layout, dx: Nm, dy: Nm) {
        for shape in &other.shapes {
            self.shapes.push(Shape { layer: shape.layer, rect: shape.rect.shift(dx, dy) });
        }
    }

    /// Places another layout mirrored about the vertical axis x = 0, then moved.
    pub fn place_mirrored(&mut self, other: &Layout, dx: Nm, dy: Nm) {
        for shape in &other.shapes {
            let r = shape.rect;
            self.shapes.push(Shape { layer: shape.layer, rect: Rect::new(-r.x1 + dx, r.y0 + dy, -r.x0 + dx, r.y1 + dy) });
        }
    }

    /// Moves everything so the bounding box starts at the origin, as LEF and GDS both expect.
    pub fn normalise(&mut self) {
        if let Some(bbox) = self.bbox() {
            let (dx, dy) = (-bbox.x0, -bbox.y0);
            for shape in &mut self.shapes {
                shape.rect = shape.rect.shift(dx, dy);
            }
            for pin in &mut self.pins {
                pin.rect = pin.rect.shift(dx, dy);
            }
        }
    }

    pub fn on(&self, layer: &str) -> impl Iterator<Item = &Rect> {
        let layer = layer.to_string();
        self.shapes.iter().filter(move |shape| shape.layer == layer).map(|shape| &shape.rect)
    }

    pub fn bbox(&self) -> Option<Rect> {
        self.shapes.iter().map(|shape| shape.rect).reduce(|a, b| a.union(&b))
    }

    /// Every coordinate must sit on the kit's grid.
    pub fn check_grid(&self, grid: Nm) -> Result<()> {
        let rects = self.shapes.iter().map(|s| (s.layer, s.rect)).chain(self.pins.iter().map(|p| (p.metal, p.rect)));
        for (layer, rect) in rects {
            for value in [rect.x0, rect.y0, rect.x1, rect.y1] {
                if value.rem_euclid(grid) != 0 {
                    bail!("{layer} shape {rect:?} is off the {grid} nm grid");
                }
            }
        }
        Ok(())
    }
}

/// One device line of a netlist.
#[derive(Debug, Clone, PartialEq)]
pub struct Device {
    pub name: String,
    pub nets: Vec<String>,
    pub model: String,
    pub params: Vec<(String, String)>,
}

#[derive(Debug, Clone, PartialEq, Default)]
pub struct Netlist {
    pub name: String,
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
}

/// Formats nanometres as a SPICE length in micrometres ("2.5u").
pub fn microns(nm: Nm) -> String {
    let text = format!("{:.3}", nm as f64 / 1000.0);
    let text = text.trim_end_matches('0').trim_end_matches('.');
    format!("{text}u")
}

/// What every cell struct provides; the three views are written from these two.
pub trait CellViews {
    fn cell_name(&self) -> String;
    fn netlist(&self, kit: &crate::kit::Kit) -> Result<Netlist>;
    fn layout(&self, kit: &crate::kit::Kit) -> Result<Layout>;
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
