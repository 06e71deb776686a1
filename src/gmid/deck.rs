//! The sweep deck of one device, corner and temperature: every length at once, VSB unrolled.

use std::fmt::Write as _;

use crate::cells::Polarity;

use super::table::{Corner, Grid, VDS_HIGH, VDS_LOW, VGS_STEP, WIDTH_UM};

/// Operating-point values saved for every device at every point, as the PSP model names them. PSP's
/// `cgg`, `cgd` and `cdd` hold the intrinsic charge only; the overlaps and the drain junction are
/// reported apart and added back when the table is written.
pub const SAVED: [&str; 11] = ["ids", "gm", "gds", "cgg", "cgd", "cdd", "cgsol", "cgdol", "cjd", "vth", "vdss"];

/// The gate-bulk overlap, a constant of each device, written once from an operating point. Each
/// saved vector costs about 0.07 s of a 13 s run.
pub const GATE_BULK: &str = "lp_cgbov";
pub const CONSTANTS_FILE: &str = "constants.raw";

/// One dc plot written by the deck: the VSB index, whether it holds the high VDS range, and its file.
#[derive(Debug, Clone)]
pub struct Output {
    pub vsb: usize,
    pub high: bool,
    pub file: String,
}

pub fn outputs(grid: &Grid) -> Vec<Output> {
    let mut outputs = Vec::new();
    for vsb in 0..grid.vsb.len() {
        for high in [false, true] {
            let range = if high { "high" } else { "low" };
            outputs.push(Output { vsb, high, file: format!("vsb{vsb}_{range}.raw") });
        }
    }
    outputs
}

/// The name ngspice gives a saved quantity of device `index`.
pub fn vector(device: Polarity, index: usize, quantity: &str) -> String {
    format!("@n.xm{index}.n{}[{quantity}]", device.model())
}

pub fn text(device: Polarity, corner: Corner, temp_c: i32, grid: &Grid) -> String {
    // the pmos is swept with source at ground and negative gate and drain
    let sign = match device {
        Polarity::N => 1.0,
        Polarity::P => -1.0,
    };
    let volts = |value: f64| format!("{}", sign * value);
    let vgs_last = VGS_STEP * (grid.vgs.len() - 1) as f64;
    let mut deck = String::new();
    let _ = writeln!(deck, "* gm/ID sweep of {} at {}, {temp_c} C (written by praxsize tables)", device.model(), corner.section());
    let _ = writeln!(deck, ".lib cornerMOShv.lib {}", corner.section());
    let _ = writeln!(deck, ".temp {temp_c}");
    let _ = writeln!(deck, "vd d 0 0");
    let _ = writeln!(deck, "vg g 0 0");
    let _ = writeln!(deck, "vb b 0 0");
    for (index, length) in grid.lengths_um.iter().enumerate() {
        let _ = writeln!(deck, "xm{index} d g 0 b {} w={WIDTH_UM}u l={length}u ng=1", device.model());
    }
    let mut saves = vec!["v(d)".to_string(), "v(b)".to_string()];
    for index in 0..grid.lengths_um.len() {
        for quantity in SAVED {
            saves.push(vector(device, index, quantity));
        }
    }
    let _ = writeln!(deck, ".save {}", saves.join(" "));
    let _ = writeln!(deck, ".control");
    let _ = writeln!(deck, "set filetype=binary");
    let constants: Vec<String> = (0..grid.lengths_um.len()).map(|index| vector(device, index, GATE_BULK)).collect();
    let _ = writeln!(deck, "op");
    let _ = writeln!(deck, "write {CONSTANTS_FILE} {}", constants.join(" "));
    for output in outputs(grid) {
        if !output.high {
            // body reverse-biased by VSB: below the nmos source, above the pmos source
            let _ = writeln!(deck, "alter vb dc = {}", -sign * grid.vsb[output.vsb]);
        }
        let (first, last, step) = if output.high { VDS_HIGH } else { VDS_LOW };
        let _ = writeln!(
            deck,
            "dc vg 0 {} {} vd {} {} {}",
            volts(vgs_last),
            volts(VGS_STEP),
            volts(first),
            volts(last),
            volts(step)
        );
        let _ = writeln!(deck, "write {}", output.file);
    }
    let _ = writeln!(deck, ".endc");
    let _ = writeln!(deck, ".end");
    deck
}
