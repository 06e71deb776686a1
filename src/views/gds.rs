//! GDS view through gds21: one flat structure per cell, pins as shapes and text on the metal.

use std::path::Path;

use anyhow::{anyhow, Result};
use gds21::{GdsBoundary, GdsDateTime, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem};

use super::{Layout, Rect};
use crate::kit::Kit;

pub fn library(kit: &Kit, name: &str, layout: &Layout) -> Result<GdsLibrary> {
    let mut structure = GdsStruct::new(name);
    for shape in &layout.shapes {
        let (layer, datatype) = kit.layer(shape.layer)?;
        structure.elems.push(boundary(layer, datatype, &shape.rect)?);
    }
    for pin in &layout.pins {
        let metal = pin.metal.trim_end_matches(".drawing");
        let (layer, datatype) = kit.layer(&format!("{metal}.pin"))?;
        structure.elems.push(boundary(layer, datatype, &pin.rect)?);
        let (layer, texttype) = kit.layer(&format!("{metal}.text"))?;
        let (x, y) = pin.rect.centre();
        structure.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: pin.name.clone(),
            layer,
            texttype,
            xy: GdsPoint::new(coordinate(x)?, coordinate(y)?),
            ..Default::default()
        }));
    }
    let mut library = GdsLibrary::new("praxsize");
    library.structs.push(structure);
    // Fixed dates keep a rebuilt file equal to the last one.
    library.set_all_dates(GdsDateTime::from(&[126i16, 1, 1, 0, 0, 0]));
    Ok(library)
}

pub fn write(kit: &Kit, name: &str, layout: &Layout, path: &Path) -> Result<()> {
    let library = library(kit, name, layout)?;
    let mut bytes = Vec::new();
    library.write(&mut bytes).map_err(|error| anyhow!("cannot encode GDS of {name}: {error:?}"))?;
    super::write_atomically(path, &bytes)
}

fn boundary(layer: i16, datatype: i16, rect: &Rect) -> Result<GdsElement> {
    let (x0, y0, x1, y1) = (coordinate(rect.x0)?, coordinate(rect.y0)?, coordinate(rect.x1)?, coordinate(rect.y1)?);
    Ok(GdsElement::GdsBoundary(GdsBoundary {
        layer,
        datatype,
        xy: GdsPoint::vec(&[(x0, y0), (x1, y0), (x1, y1), (x0, y1), (x0, y0)]),
        ..Default::default()
    }))
}

fn coordinate(value: i64) -> Result<i32> {
    i32::try_from(value).map_err(|_| anyhow!("coordinate {value} nm does not fit in GDS"))
}
