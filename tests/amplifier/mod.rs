//! Corners and an ngspice runner for the benches of the sized amplifier, shared by its tests.

// each test file uses its own part of it
#![allow(dead_code)]

use std::path::Path;

use crate::built_tables::kit;

/// Process, resistor and capacitor sections, temperature and supply of one corner.
pub struct Corner(pub &'static str, pub &'static str, pub &'static str, pub i32, pub f64);

pub const FAST: Corner = Corner("mos_ff", "res_bcs", "cap_bcs", -40, 3.6);
pub const TYPICAL: Corner = Corner("mos_tt", "res_typ", "cap_typ", 27, 3.3);
pub const HOT: Corner = Corner("mos_ff", "res_bcs", "cap_bcs", 125, 2.7);
pub const SLOW: Corner = Corner("mos_ss", "res_wcs", "cap_wcs", 125, 2.7);
pub const SLOW_COLD: Corner = Corner("mos_ss", "res_wcs", "cap_wcs", -40, 2.7);
pub const LEAKY: Corner = Corner("mos_ff", "res_bcs", "cap_bcs", 125, 3.6);

/// Runs `body` in `run` after the corner's lines and the amplifier, and returns ngspice's output.
pub fn ngspice_at(corner: &Corner, views: &Path, run: &Path, body: &str) -> String {
    let Corner(mos, res, cap, temp, vdd) = corner;
    std::fs::create_dir_all(run).unwrap();
    kit().write_spiceinit(run).unwrap();
    let header = format!(
        "* {mos}, {vdd} V, {temp} C\n.lib cornerMOShv.lib {mos}\n.lib cornerRES.lib {res}\n.lib cornerCAP.lib {cap}\n.temp {temp}\n.param vdd={vdd} cload=1e-12\n.include {}\n",
        views.join("spice/classab_opamp.spice").display()
    );
    std::fs::write(run.join("deck.sp"), header + body).unwrap();
    let output = std::process::Command::new("ngspice").args(["-b", "deck.sp"]).current_dir(run).env("PDK", "ihp-sg13g2").env("OMP_NUM_THREADS", "1").output().unwrap();
    let text = String::from_utf8_lossy(&output.stdout).to_string();
    assert!(output.status.success(), "ngspice failed:\n{text}");
    text
}
