//! Two cells placed one on the other with their west edges aligned. The pins that meet at the seam
//! between them are brought out on Metal4 to the nearer of the block's west and east edges, so every
//! pin of the block lies on one of its own edges.

use std::sync::Arc;

use anyhow::{bail, Result};

use crate::cells::edge;
use crate::geom::{Rect, Transform};
use crate::kit::layers::{Cut, Layer, Metal};
use crate::kit::Kit;
use crate::route::{Axis, CutArray, Tracks};
use crate::views::{Cell, Instance, Layout, Nm, Pin, Port, Use};

#[derive(Debug, Clone)]
pub struct Stack {
    pub name: String,
    /// The cell at the bottom.
    pub lower: Arc<Cell>,
    /// The cell placed on it.
    pub upper: Arc<Cell>,
}

/// The edge of its own cell that a signal pin leaves at.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Side {
    North,
    South,
}

/// One placed child: its instance, its outline in the block and its signal pins by edge.
struct Placed {
    instance: Instance,
    outline: Rect,
    pins: Vec<(Pin, Side)>,
}

impl Stack {
    /// The block's name for a child's port: a signal takes the child's name in front, so the pins say
    /// which cell they belong to, and a supply keeps its own.
    fn net(child: &Cell, port: &Port) -> String {
        if port.use_ == Use::Signal {
            format!("{}_{}", child.name, port.name)
        } else {
            port.name.clone()
        }
    }

    /// Places a child and sorts its signal pins by edge. A child must keep the edge margin on every
    /// layer, and every signal pin must be a Metal3 riser that stops at the margin of its north or
    /// south edge, which is what the ring cells draw.
    fn place(&self, kit: &Kit, child: &Arc<Cell>, at: (Nm, Nm), instance: &str) -> Result<Placed> {
        let (name, cell) = (&self.name, &child.name);
        let Some(extent) = child.bbox().filter(|_| child.drawn) else {
            bail!("{name}: {cell} has no layout to place");
        };
        let transform = Transform::translate(at.0 - extent.x0, at.1 - extent.y0);
        let connections: Vec<(String, String)> = child.ports.iter().map(|port| (port.name.clone(), Stack::net(child, port))).collect();
        let connections: Vec<(&str, &str)> = connections.iter().map(|(port, net)| (port.as_str(), net.as_str())).collect();
        let instance = Instance::new(instance, child, transform, &connections)?;

        let margin = edge::metal_margin(kit, Metal::Metal3)?;
        let mut pins = Vec::new();
        for port in child.ports.iter().filter(|port| port.use_ == Use::Signal) {
            for pin in child.layout.pins.iter().filter(|pin| pin.name == port.name) {
                let r = pin.rect;
                let side = if r.y1 == extent.y1 - margin {
                    Side::North
                } else if r.y0 == extent.y0 + margin {
                    Side::South
                } else {
                    bail!(
                        "{name}: port {} of {cell} has a {} pin at ({}, {}) to ({}, {}) nm, where the block expects a Metal3 \
                         riser that stops {margin} nm inside the north or south edge",
                        port.name,
                        pin.metal.name(),
                        r.x0,
                        r.y0,
                        r.x1,
                        r.y1
                    );
                };
                if pin.metal != Metal::Metal3 {
                    bail!("{name}: port {} of {cell} has its pin on {}, where the block expects a Metal3 riser", port.name, pin.metal.name());
                }
                pins.push((Pin { name: Stack::net(child, port), metal: pin.metal, rect: transform.rect(&r) }, side));
            }
        }
        let flat = child.flatten();
        if let Some(breach) = edge::breaches(kit, &flat, extent)?.first() {
            bail!("{name}: {cell} does not keep the edge margin: {breach}");
        }
        if flat.on(Layer::Metal4).chain(flat.on(Layer::Via3)).next().is_some() {
            bail!("{name}: {cell} draws on Metal4 or Via3, where the block runs the pins of the seam");
        }
        Ok(Placed { instance, outline: transform.rect(&extent), pins })
    }

    pub fn build(&self, kit: &Kit) -> Result<Cell> {
        let name = &self.name;
        let lower = self.place(kit, &self.lower, (0, 0), "XL")?;
        let upper = self.place(kit, &self.upper, (lower.outline.x0, lower.outline.y1), "XU")?;
        let outline = lower.outline.union(&upper.outline);
        let mut layout = Layout::default();
        layout.add(Layer::PrBoundary, outline);

        // pins away from the seam stay where the children put them
        for (placed, outer) in [(&lower, Side::South), (&upper, Side::North)] {
            for (pin, side) in &placed.pins {
                if *side == outer {
                    layout.pin(&pin.name, pin.metal, pin.rect);
                }
            }
        }

        // Each pin at the seam climbs to Metal4 near its end and runs to the nearer side edge. Every
        // pin of one cell and side gets a track of its own, so a line crosses the other risers without
        // a via. The tracks start one pitch in from the seam on either side, because exits of the two
        // cells running side by side at the least space unbalance the upper cell's halves
        // (doc/pair_layout.md).
        let via3 = CutArray::new(kit, Cut::Via3)?;
        let metal4 = Tracks::new(kit, Metal::Metal4, Axis::Horizontal)?;
        let (endcap, edge_margin) = (kit.nm("Vn_c1")?, edge::metal_margin(kit, Metal::Metal4)?);
        let reach = endcap + via3.size / 2;
        let shortest = kit.snap_up((kit.rule("Mn_d")? * 1e6).ceil() as Nm / metal4.width + 1);
        let mut levels: [Vec<Nm>; 2] = [Vec::new(), Vec::new()];
        for (index, (placed, inward)) in [(&lower, -1), (&upper, 1)].into_iter().enumerate() {
            let seam: Vec<&Pin> = placed.pins.iter().filter(|(_, side)| (*side == Side::North) == (inward < 0)).map(|(pin, _)| pin).collect();
            let middle = placed.outline.x0 + placed.outline.x1;
            for west in [true, false] {
                let mut own: Vec<&Pin> = seam.iter().copied().filter(|pin| (pin.rect.x0 + pin.rect.x1 < middle) == west).collect();
                own.sort_by_key(|pin| if west { pin.rect.x0 } else { -pin.rect.x1 });
                for (track, pin) in own.iter().enumerate() {
                    let end = if inward < 0 { pin.rect.y1 } else { pin.rect.y0 };
                    let cy = end + inward * (reach + (track as Nm + 1) * metal4.pitch);
                    if cy - reach < pin.rect.y0 || cy + reach > pin.rect.y1 {
                        bail!("{name}: pin {} is too short to hold its Via3 on track {track}", pin.name);
                    }
                    levels[index].push(cy);
                    let cx = (pin.rect.x0 + pin.rect.x1) / 2;
                    layout.add(Layer::Via3, via3.one(cx, cy));
                    let (x0, x1) = if west {
                        (outline.x0 + edge_margin, (cx + reach).max(outline.x0 + edge_margin + shortest))
                    } else {
                        ((cx - reach).min(outline.x1 - edge_margin - shortest), outline.x1 - edge_margin)
                    };
                    let line = metal4.at(cy).line(0, x0, x1);
                    layout.add(Layer::Metal4, line);
                    layout.pin(&pin.name, Metal::Metal4, line);
                }
            }
        }
        if let (Some(below), Some(above)) = (levels[0].iter().max(), levels[1].iter().min()) {
            if above - below < metal4.pitch {
                bail!("{name}: the Metal4 tracks on either side of the seam are closer than the Metal4 pitch");
            }
        }

        // the rings keep their own supplies; two rings on one net would need a join the block does not draw
        let mut ports: Vec<Port> = Vec::new();
        let mut supplies: Vec<Port> = Vec::new();
        for placed in [&lower, &upper] {
            let child = &placed.instance.cell;
            for port in &child.ports {
                let net = Stack::net(child, port);
                if port.use_ == Use::Signal {
                    ports.push(port.renamed(&net));
                    continue;
                }
                if supplies.iter().any(|supply| supply.name == net) {
                    bail!("{name}: {} and {} both have the supply {net}, and the block does not join their rings", self.lower.name, self.upper.name);
                }
                supplies.push(port.clone());
                for pin in placed.instance.pins(&port.name) {
                    layout.pin(&net, pin.metal, pin.rect);
                }
            }
        }
        ports.extend(supplies);
        Cell::new(kit, name, ports, Vec::new(), vec![lower.instance, upper.instance], layout)
    }
}
