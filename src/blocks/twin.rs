//! Two placements of one device cell side by side, the right one mirrored about the vertical axis so
//! the two drains face each other, with a shared gate: the gate pins meet in a Metal3 bar below the
//! pair, which is the block's gate pin at its south edge, and the two tie rings are joined in Metal1.

use std::sync::Arc;

use anyhow::{bail, Result};

use crate::cells::edge;
use crate::geom::{Rect, Transform};
use crate::kit::layers::{Layer, Metal};
use crate::kit::Kit;
use crate::route::{Axis, Tracks};
use crate::views::{Cell, Instance, Layout, Pin, Port, Use};

#[derive(Debug, Clone)]
pub struct Twin {
    pub name: String,
    /// A device cell with ports d, g and s and one supply, its gate pin on Metal3 at its south edge.
    pub device: Arc<Cell>,
}

/// The one pin of `port` an instance has, on the metal expected.
fn only_pin(instance: &Instance, port: &str, metal: Metal) -> Result<Pin> {
    match &instance.pins(port)[..] {
        [pin] if pin.metal == metal => Ok(pin.clone()),
        pins => bail!(
            "{}: port {port} of {} needs one pin on {}, not {}",
            instance.name,
            instance.cell.name,
            metal.name(),
            pins.len()
        ),
    }
}

impl Twin {
    /// The device's drain, gate, source and supply ports; anything else is refused.
    fn device_ports(&self) -> Result<[Port; 4]> {
        let device = &self.device;
        let mut signals = Vec::new();
        for name in ["d", "g", "s"] {
            match device.port(name) {
                Some(port) => signals.push(port.clone()),
                None => bail!("{}: device {} has no port {name}", self.name, device.name),
            }
        }
        let supplies: Vec<&Port> = device.ports.iter().filter(|port| port.use_ != Use::Signal).collect();
        match (&signals[..], &supplies[..]) {
            ([d, g, s], [body]) if device.ports.len() == 4 => Ok([d.clone(), g.clone(), s.clone(), (*body).clone()]),
            _ => bail!("{}: device {} must have ports d, g, s and one supply, not {:?}", self.name, device.name, device.port_names()),
        }
    }

    pub fn build(&self, kit: &Kit) -> Result<Cell> {
        let [d, g, s, body] = self.device_ports()?;
        let device = &self.device;
        let Some(extent) = device.bbox() else {
            bail!("{}: device {} draws nothing", self.name, device.name);
        };
        let b = body.name.as_str();
        let left = Instance::new("XA", device, Transform::IDENTITY, &[("d", "da"), ("g", "g"), ("s", "sa"), (b, b)])?;
        let right = Instance::new("XB", device, Transform::mirror_y(2 * extent.x1, 0), &[("d", "db"), ("g", "g"), ("s", "sb"), (b, b)])?;

        let mut layout = Layout::default();
        // The gate bar runs below both cells and reaches up over the end of each gate pin. The cells
        // keep half a Metal3 space inside their outline, so the bar keeps the other half below it.
        let margin = edge::metal_margin(kit, Metal::Metal3)?;
        let gates = [only_pin(&left, "g", Metal::Metal3)?, only_pin(&right, "g", Metal::Metal3)?];
        for gate in &gates {
            if gate.rect.y0 > extent.y0 + margin {
                bail!("{}: the gate pin of {} does not reach its south edge", self.name, device.name);
            }
        }
        let tracks = Tracks::new(kit, Metal::Metal3, Axis::Horizontal)?;
        let top = extent.y0 - (tracks.space - margin);
        let bar = Rect::new(gates[0].rect.x0, top - tracks.width, gates[1].rect.x1, top);
        layout.add(Layer::Metal3, bar);
        for gate in &gates {
            layout.add(Layer::Metal3, Rect::new(gate.rect.x0, bar.y0, gate.rect.x1, gate.rect.y0 + tracks.width));
        }
        layout.pin("g", Metal::Metal3, bar);

        // the two rings' supply sides face each other across the gap between the cells
        let rings = [only_pin(&left, b, Metal::Metal1)?, only_pin(&right, b, Metal::Metal1)?];
        let (a, c) = (rings[0].rect, rings[1].rect);
        if (a.y0, a.y1) != (c.y0, c.y1) {
            bail!("{}: the {b} pins of the two placements are not level", self.name);
        }
        let bridge = Rect::new(a.x1 - a.height(), a.y0, c.x0 + c.height(), a.y1);
        layout.add(Layer::Metal1, bridge);
        for rect in [a, bridge, c] {
            layout.pin(b, Metal::Metal1, rect);
        }

        // the drains and sources keep their pins at the north edge under the block's names
        for (instance, suffix) in [(&left, "a"), (&right, "b")] {
            for port in ["d", "s"] {
                for pin in instance.pins(port) {
                    layout.pin(&format!("{port}{suffix}"), pin.metal, pin.rect);
                }
            }
        }
        let below = Rect::new(bar.x0, bar.y0 - margin, bar.x1, bar.y1);
        let whole = [left.bbox(), right.bbox()].into_iter().flatten().fold(below, |whole, part| whole.union(&part));
        layout.add(Layer::PrBoundary, whole);

        let ports = vec![d.renamed("da"), d.renamed("db"), g, s.renamed("sa"), s.renamed("sb"), body];
        Cell::new(kit, &self.name, ports, Vec::new(), vec![left, right], layout)
    }
}
