//! A cell as the three writers see it: its declared ports, its devices, the child cells it places and
//! the shapes and pins it draws itself. Every view is written from one `Cell`, and a cell whose
//! layout lacks a pin for a declared port, or labels a pin no port declares, is refused here.

use std::collections::{BTreeMap, HashSet};
use std::sync::Arc;

use anyhow::{bail, Context, Result};

use super::{CellViews, Layout, Pin, Shape};
use crate::geom::{Nm, Rect, Transform};
use crate::kit::Kit;

/// Which way a signal passes a port, as LEF says it.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub enum Direction {
    Input,
    Output,
    Inout,
}

/// What a port carries, as LEF says it.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub enum Use {
    Signal,
    Power,
    Ground,
}

#[derive(Debug, Clone, PartialEq, Eq, Hash)]
pub struct Port {
    pub name: String,
    pub direction: Direction,
    pub use_: Use,
}

impl Port {
    pub fn input(name: &str) -> Port {
        Port { name: name.to_string(), direction: Direction::Input, use_: Use::Signal }
    }

    pub fn output(name: &str) -> Port {
        Port { name: name.to_string(), direction: Direction::Output, use_: Use::Signal }
    }

    pub fn inout(name: &str) -> Port {
        Port { name: name.to_string(), direction: Direction::Inout, use_: Use::Signal }
    }

    pub fn power(name: &str) -> Port {
        Port { name: name.to_string(), direction: Direction::Inout, use_: Use::Power }
    }

    pub fn ground(name: &str) -> Port {
        Port { name: name.to_string(), direction: Direction::Inout, use_: Use::Ground }
    }

    /// The same port under another name, as a block passes a child's port up.
    pub fn renamed(&self, name: &str) -> Port {
        Port { name: name.to_string(), ..self.clone() }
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

/// A child cell placed in a parent: its transform in the layout and its nets, in the child's port
/// order, in the netlist.
#[derive(Debug, Clone, PartialEq)]
pub struct Instance {
    pub name: String,
    pub cell: Arc<Cell>,
    pub transform: Transform,
    pub nets: Vec<String>,
}

impl Instance {
    /// Places `cell`; `connections` gives the parent net of every port of the child, each once.
    pub fn new(name: &str, cell: &Arc<Cell>, transform: Transform, connections: &[(&str, &str)]) -> Result<Instance> {
        let rest = name.strip_prefix('X').unwrap_or("");
        if rest.is_empty() || !rest.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            bail!("instance name {name} must be X followed by a name");
        }
        let mut nets = Vec::new();
        for port in &cell.ports {
            let found: Vec<&str> = connections.iter().filter(|(p, _)| *p == port.name).map(|(_, net)| *net).collect();
            match found[..] {
                [net] if identifier(net) => nets.push(net.to_string()),
                [net] => bail!("{name}: net '{net}' on port {} is not a name", port.name),
                [] => bail!("{name}: port {} of {} is not connected", port.name, cell.name),
                _ => bail!("{name}: port {} of {} is connected twice", port.name, cell.name),
            }
        }
        for (port, _) in connections {
            if cell.port(port).is_none() {
                bail!("{name}: {} has no port {port}", cell.name);
            }
        }
        Ok(Instance { name: name.to_string(), cell: Arc::clone(cell), transform, nets })
    }

    /// The parent net on one of the child's ports.
    pub fn net(&self, port: &str) -> Option<&str> {
        let index = self.cell.ports.iter().position(|p| p.name == port)?;
        Some(&self.nets[index])
    }

    /// The child's pins of one port, placed into the parent.
    pub fn pins(&self, port: &str) -> Vec<Pin> {
        self.cell
            .layout
            .pins
            .iter()
            .filter(|pin| pin.name == port)
            .map(|pin| Pin { name: pin.name.clone(), metal: pin.metal, rect: self.transform.rect(&pin.rect) })
            .collect()
    }

    /// The child's extent in the parent.
    pub fn bbox(&self) -> Option<Rect> {
        self.cell.bbox().map(|bbox| self.transform.rect(&bbox))
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Cell {
    pub name: String,
    pub ports: Vec<Port>,
    pub devices: Vec<Device>,
    pub instances: Vec<Instance>,
    /// What this cell draws itself, moved so that the whole cell starts at the origin.
    pub layout: Layout,
    /// False for a block that has a schematic and no layout yet; only its netlist is written.
    pub drawn: bool,
}

impl Cell {
    /// A cell drawn by one struct, with the child cells that struct places.
    pub fn leaf(kit: &Kit, view: &dyn CellViews) -> Result<Cell> {
        let name = view.cell_name();
        let ports = view.ports().with_context(|| format!("ports of {name}"))?;
        let devices = view.devices(kit).with_context(|| format!("netlist of {name}"))?;
        let layout = view.layout(kit).with_context(|| format!("layout of {name}"))?;
        let instances = view.instances(kit).with_context(|| format!("placements of {name}"))?;
        Cell::new(kit, &name, ports, devices, instances, layout)
    }

    /// Checks a cell whole and moves it to the origin, as LEF and GDS both expect.
    pub fn new(kit: &Kit, name: &str, ports: Vec<Port>, devices: Vec<Device>, instances: Vec<Instance>, layout: Layout) -> Result<Cell> {
        if !identifier(name) {
            bail!("cell name '{name}' is not a name");
        }
        let mut cell = Cell { name: name.to_string(), ports, devices, instances, layout, drawn: true };
        cell.check_ports()?;
        cell.check_names()?;
        cell.check_children()?;
        let Some(bbox) = cell.bbox() else {
            bail!("cell {name} draws nothing");
        };
        cell.shift(-bbox.x0, -bbox.y0);
        cell.layout.check_grid(kit.grid()).with_context(|| format!("layout of {name}"))?;
        for instance in &cell.instances {
            let t = instance.transform;
            if t.dx.rem_euclid(kit.grid()) != 0 || t.dy.rem_euclid(kit.grid()) != 0 {
                bail!("{name}: instance {} is placed off the {} nm grid at ({}, {})", instance.name, kit.grid(), t.dx, t.dy);
            }
        }
        Ok(cell)
    }

    /// A block placed in the netlist only, before its layout exists: ports and names are checked,
    /// pins and placement are not.
    pub fn schematic(name: &str, ports: Vec<Port>, instances: Vec<Instance>) -> Result<Cell> {
        if !identifier(name) {
            bail!("cell name '{name}' is not a name");
        }
        let cell = Cell { name: name.to_string(), ports, devices: Vec::new(), instances, layout: Layout::default(), drawn: false };
        let mut seen = HashSet::new();
        for port in &cell.ports {
            if !identifier(&port.name) || !seen.insert(port.name.as_str()) {
                bail!("{name}: port '{}' is not a name or is declared twice", port.name);
            }
        }
        if cell.instances.is_empty() {
            bail!("{name}: a schematic places at least one cell");
        }
        cell.check_names()?;
        cell.check_children()?;
        Ok(cell)
    }

    fn check_ports(&self) -> Result<()> {
        let mut seen = HashSet::new();
        for port in &self.ports {
            if !identifier(&port.name) {
                bail!("{}: port '{}' is not a name", self.name, port.name);
            }
            if !seen.insert(port.name.as_str()) {
                bail!("{}: port {} is declared twice", self.name, port.name);
            }
            if !self.layout.pins.iter().any(|pin| pin.name == port.name) {
                bail!("{}: port {} has no pin in the layout", self.name, port.name);
            }
        }
        if self.ports.is_empty() {
            bail!("{}: a cell needs at least one port", self.name);
        }
        for pin in &self.layout.pins {
            if !seen.contains(pin.name.as_str()) {
                bail!("{}: pin {} belongs to no declared port", self.name, pin.name);
            }
        }
        Ok(())
    }

    fn check_names(&self) -> Result<()> {
        let mut seen = HashSet::new();
        let names = self.devices.iter().map(|d| &d.name).chain(self.instances.iter().map(|i| &i.name));
        for name in names {
            if !seen.insert(name.to_lowercase()) {
                bail!("{}: element {name} appears twice in the netlist", self.name);
            }
        }
        Ok(())
    }

    /// Two different child cells may not share a name, since each is written once.
    fn check_children(&self) -> Result<()> {
        let mut by_name: BTreeMap<&str, &Cell> = BTreeMap::new();
        for cell in self.every_cell() {
            if let Some(other) = by_name.insert(&cell.name, cell) {
                if !std::ptr::eq(other, cell) && other != cell {
                    bail!("{}: two different cells are both named {}", self.name, cell.name);
                }
            }
        }
        Ok(())
    }

    fn shift(&mut self, dx: Nm, dy: Nm) {
        for shape in &mut self.layout.shapes {
            shape.rect = shape.rect.shift(dx, dy);
        }
        for pin in &mut self.layout.pins {
            pin.rect = pin.rect.shift(dx, dy);
        }
        for instance in &mut self.instances {
            instance.transform = instance.transform.shifted(dx, dy);
        }
    }

    pub fn port(&self, name: &str) -> Option<&Port> {
        self.ports.iter().find(|port| port.name == name)
    }

    pub fn port_names(&self) -> Vec<&str> {
        self.ports.iter().map(|port| port.name.as_str()).collect()
    }

    /// The extent of everything drawn, children included.
    pub fn bbox(&self) -> Option<Rect> {
        let own = self.layout.bbox();
        self.instances.iter().filter_map(Instance::bbox).chain(own).reduce(|a, b| a.union(&b))
    }

    /// Every shape of every level placed into this cell, with this cell's own pins.
    pub fn flatten(&self) -> Layout {
        let mut flat = Layout { shapes: Vec::new(), pins: self.layout.pins.clone() };
        self.collect(&Transform::IDENTITY, &mut flat.shapes);
        flat
    }

    fn collect(&self, transform: &Transform, shapes: &mut Vec<Shape>) {
        for shape in &self.layout.shapes {
            shapes.push(Shape { layer: shape.layer, rect: transform.rect(&shape.rect) });
        }
        for instance in &self.instances {
            instance.cell.collect(&transform.after(&instance.transform), shapes);
        }
    }

    /// This cell and every cell below it, each once by name, children before their parents.
    pub fn hierarchy(&self) -> Vec<&Cell> {
        let mut order: Vec<&Cell> = Vec::new();
        self.visit(&mut order);
        let mut seen = HashSet::new();
        order.retain(|cell| seen.insert(cell.name.clone()));
        order
    }

    /// Every cell below this one in every placement, children before their parents.
    fn every_cell(&self) -> Vec<&Cell> {
        let mut order: Vec<&Cell> = Vec::new();
        self.visit(&mut order);
        order
    }

    fn visit<'a>(&'a self, order: &mut Vec<&'a Cell>) {
        for instance in &self.instances {
            instance.cell.visit(order);
        }
        order.push(self);
    }
}

/// A name a netlist, a GDS structure and a LEF macro all take: a letter, then letters, digits or '_'.
pub fn identifier(name: &str) -> bool {
    name.chars().next().is_some_and(|c| c.is_ascii_alphabetic()) && name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_')
}
