//! SPICE view: one subcircuit per cell, in the form the kit's models take.

use std::fmt::Write as _;
use std::path::Path;

use anyhow::Result;

use super::Netlist;

pub fn text(netlist: &Netlist) -> String {
    let mut out = String::new();
    let _ = writeln!(out, "* {} (written by praxsize emit)", netlist.name);
    let _ = writeln!(out, ".subckt {} {}", netlist.name, netlist.ports.join(" "));
    for device in &netlist.devices {
        let params: Vec<String> = device.params.iter().map(|(key, value)| format!("{key}={value}")).collect();
        let _ = writeln!(out, "{} {} {} {}", device.name, device.nets.join(" "), device.model, params.join(" "));
    }
    let _ = writeln!(out, ".ends {}", netlist.name);
    out
}

pub fn write(netlist: &Netlist, path: &Path) -> Result<()> {
    super::write_atomically(path, text(netlist).as_bytes())
}
