//! GDS view through gds21: a structure per cell, each child written once and placed by structure
//! references, pins as shapes and text on their metal.

use std::collections::HashMap;
use std::path::Path;

use anyhow::{anyhow, Result};
use gds21::{
    GdsBoundary, GdsDateTime, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct, GdsStructRef, GdsTextElem,
};

use super::{Cell, Rect};
use crate::kit::layers::{Layer, Purpose};
use crate::kit::Kit;

fn structure(kit: &Kit, cell: &Cell) -> Result<GdsStruct> {
    let mut structure = GdsStruct::new(&cell.name);
    // the kit looks a layer up by its name, once per layer rather than once per shape
    let mut numbers: HashMap<Layer, (i16, i16)> = HashMap::new();
    for shape in &cell.layout.shapes {
        let (layer, datatype) = match numbers.get(&shape.layer) {
            Some(&found) => found,
            None => *numbers.entry(shape.layer).or_insert(kit.layer(shape.layer, Purpose::Drawing)?),
        };
        structure.elems.push(boundary(layer, datatype, &shape.rect)?);
    }
    for pin in &cell.layout.pins {
        let (layer, datatype) = kit.layer(pin.metal.layer(), Purpose::Pin)?;
        structure.elems.push(boundary(layer, datatype, &pin.rect)?);
        let (layer, texttype) = kit.layer(pin.metal.layer(), Purpose::Text)?;
        let (x, y) = pin.rect.centre();
        structure.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: pin.name.clone(),
            layer,
            texttype,
            xy: GdsPoint::new(coordinate(x)?, coordinate(y)?),
            ..Default::default()
        }));
    }
    for instance in &cell.instances {
        let t = instance.transform;
        let strans = (t.reflect || t.turns != 0).then(|| GdsStrans {
            reflected: t.reflect,
            angle: (t.turns != 0).then(|| t.degrees()),
            ..Default::default()
        });
        structure.elems.push(GdsElement::GdsStructRef(GdsStructRef {
            name: instance.cell.name.clone(),
            xy: GdsPoint::new(coordinate(t.dx)?, coordinate(t.dy)?),
            strans,
            ..Default::default()
        }));
    }
    Ok(structure)
}

pub fn library(kit: &Kit, cell: &Cell) -> Result<GdsLibrary> {
    let mut library = GdsLibrary::new("praxsize");
    for each in cell.hierarchy() {
        library.structs.push(structure(kit, each)?);
    }
    // Fixed dates keep a rebuilt file equal to the last one.
    library.set_all_dates(GdsDateTime::from(&[126i16, 1, 1, 0, 0, 0]));
    Ok(library)
}

pub fn write(kit: &Kit, cell: &Cell, path: &Path) -> Result<()> {
    let library = library(kit, cell)?;
    let mut bytes = Vec::new();
    library.write(&mut bytes).map_err(|error| anyhow!("cannot encode GDS of {}: {error:?}", cell.name))?;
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
