//! SPICE view: one subcircuit per cell, children first and each once, in the form the kit's models take.

use std::fmt::Write as _;
use std::path::Path;

use anyhow::Result;

use super::{Cell, Direction};

/// The subcircuit of one cell without its children.
pub fn subcircuit(cell: &Cell) -> String {
    let mut out = String::new();
    let ports: Vec<&str> = cell.port_names();
    // the direction of every port in the form other netlisters read (I input, O output, B both)
    let info: Vec<String> = cell
        .ports
        .iter()
        .map(|port| {
            let kind = match port.direction {
                Direction::Input => "I",
                Direction::Output => "O",
                Direction::Inout => "B",
            };
            format!("{}:{kind}", port.name)
        })
        .collect();
    let _ = writeln!(out, "*.PININFO {}", info.join(" "));
    let _ = writeln!(out, ".subckt {} {}", cell.name, ports.join(" "));
    for device in &cell.devices {
        let params: Vec<String> = device.params.iter().map(|(key, value)| format!("{key}={value}")).collect();
        let _ = writeln!(out, "{} {} {} {}", device.name, device.nets.join(" "), device.model, params.join(" "));
    }
    for instance in &cell.instances {
        let _ = writeln!(out, "{} {} {}", instance.name, instance.nets.join(" "), instance.cell.name);
    }
    let _ = writeln!(out, ".ends {}", cell.name);
    out
}

/// The whole netlist of a cell: every subcircuit it places, then its own.
pub fn text(cell: &Cell) -> String {
    let mut out = String::new();
    let _ = writeln!(out, "* {} (written by praxsize emit)", cell.name);
    for (index, each) in cell.hierarchy().into_iter().enumerate() {
        if index > 0 {
            out.push('\n');
        }
        out.push_str(&subcircuit(each));
    }
    out
}

pub fn write(cell: &Cell, path: &Path) -> Result<()> {
    super::write_atomically(path, text(cell).as_bytes())
}
