//! The built tables against direct ngspice runs of the kit's devices, in decks of the tests' own.

mod built_tables;

use std::f64::consts::PI;
use std::path::Path;
use std::process::Command;

use built_tables::{kit, tables};
use praxsize::cells::Polarity;
use praxsize::gmid::raw::Plot;
use praxsize::gmid::table::{self, Corner};
use praxsize::gmid::Bias;
use praxsize::kit::KIT_NAME;

fn sign(device: Polarity) -> f64 {
    match device {
        Polarity::N => 1.0,
        Polarity::P => -1.0,
    }
}

/// Runs a deck in a folder of its own and returns its standard output.
fn run_deck(folder: &Path, name: &str, deck: &str) -> String {
    kit().write_spiceinit(folder).unwrap();
    std::fs::write(folder.join(name), deck).unwrap();
    let output = Command::new("ngspice")
        .args(["-b", name])
        .current_dir(folder)
        .env("PDK", KIT_NAME)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .expect("ngspice must be on PATH");
    let text = String::from_utf8_lossy(&output.stdout).into_owned();
    assert!(output.status.success(), "{name} failed: {text}{}", String::from_utf8_lossy(&output.stderr));
    text
}

/// The numbers on the line that starts with a word.
fn result_line(text: &str, word: &str, count: usize) -> Vec<f64> {
    let line = text.lines().find(|line| line.split_whitespace().next() == Some(word)).unwrap_or_else(|| panic!("no {word} line: {text}"));
    let values: Vec<f64> = line.split_whitespace().skip(1).map(|word| word.parse().unwrap_or_else(|_| panic!("'{line}'"))).collect();
    assert_eq!(values.len(), count, "'{line}'");
    values
}

/// One operating point of a device drawn differently from the swept one: ids, gm, gds, vth and vdss.
fn direct_point(device: Polarity, w_um: f64, fingers: u32, l_um: f64, vgs: f64, vds: f64, vsb: f64) -> [f64; 5] {
    let folder = tempfile::tempdir().unwrap();
    let s = sign(device);
    let name = format!("@n.xm1.n{}", device.model());
    let deck = format!(
        "* direct operating point, W = {w_um} um in {fingers} fingers\n.lib cornerMOShv.lib mos_tt\n.temp 27\nvd d 0 {}\nvg g 0 {}\nvb b 0 {}\nxm1 d g 0 b {} w={w_um}u l={l_um}u ng={fingers}\n.control\nop\necho result $&{name}[ids] $&{name}[gm] $&{name}[gds] $&{name}[vth] $&{name}[vdss]\n.endc\n.end\n",
        s * vds,
        s * vgs,
        -s * vsb,
        device.model()
    );
    let values = result_line(&run_deck(folder.path(), "point.sp", &deck), "result", 5);
    [values[0], values[1], values[2], values[3], values[4]]
}

/// One grid point (the fourth length, VDS 1.2 V, VSB 0.5 V) against a direct operating point at the same
/// VGS, VDS and VSB; each figure must agree within the tolerance.
fn table_against_direct(device: Polarity, vgs: f64, w_um: f64, fingers: u32, tolerance: f64) {
    let tables = tables();
    let l_um = tables.table(device, Corner::Tt, 27).unwrap().header.grid.lengths_um[3];
    let point = tables.lookup(device, Corner::Tt, 27, l_um, 1.2, 0.5, Bias::Vgs(vgs)).unwrap();
    let [ids, gm, gds, vth, vdss] = direct_point(device, w_um, fingers, l_um, vgs, 1.2, 0.5);
    let pairs = [
        ("ID/W", point.id_per_um, ids.abs() / w_um),
        ("gm/ID", point.gm_id, gm / ids.abs()),
        ("gds/ID", point.gds_id, gds / ids.abs()),
        ("Vth", point.vth, vth.abs()),
        ("VDSsat", point.vdsat, vdss.abs()),
    ];
    let mut misses = Vec::new();
    for (name, table_value, direct) in pairs {
        let ratio = table_value / direct;
        println!(
            "{} L = {l_um} um, VGS = {vgs} V, W = {w_um} um in {fingers}: {name} table {table_value:.5e}, direct {direct:.5e}, ratio {ratio:.4}",
            device.model()
        );
        if !((ratio - 1.0).abs() < tolerance) {
            misses.push(format!("{name} table {table_value:.4e} against {direct:.4e}"));
        }
    }
    assert!(misses.is_empty(), "{}: {}", device.model(), misses.join(", "));
}

// Both devices carry more current per drawn um in narrow fingers (the kit's models have a strong
// width dependence), so the 10 um tables do not hold for fingers of 1 um.
#[test]
#[ignore = "miss: tables:narrow_fingers, nmos ID/W of 1 um fingers is 1.40 times the 10 um table's at L = 0.6 um, VGS = 1 V"]
fn nmos_table_point_against_two_one_micron_fingers() {
    table_against_direct(Polarity::N, 1.0, 2.0, 2, 0.10);
}

#[test]
#[ignore = "miss: tables:narrow_fingers, pmos gds/ID of 1 um fingers is 1.22 times the 10 um table's at L = 0.55 um, VGS = 1.2 V"]
fn pmos_table_point_against_two_one_micron_fingers() {
    table_against_direct(Polarity::P, 1.2, 2.0, 2, 0.10);
}

// the same finger width drawn twice over: only normalisation and finger handling can differ
#[test]
fn table_point_against_two_ten_micron_fingers() {
    table_against_direct(Polarity::N, 1.0, 20.0, 2, 0.01);
    table_against_direct(Polarity::P, 1.2, 20.0, 2, 0.01);
}

// The kit's overlap and fringe terms do not grow with the finger count, so a device drawn in
// several 10 um fingers has less gate capacitance per um than the one-finger device of the tables.
#[test]
#[ignore = "miss: tables:finger_count, the nmos gate capacitance of two 10 um fingers is 5.4% below the one-finger table's per um"]
fn gate_capacitance_of_two_ten_micron_fingers() {
    let tables = tables();
    let mut misses = Vec::new();
    for device in [Polarity::N, Polarity::P] {
        let l_um = tables.table(device, Corner::Tt, 27).unwrap().header.grid.lengths_um[3];
        let point = tables.lookup(device, Corner::Tt, 27, l_um, 1.2, 0.5, Bias::Vgs(1.0)).unwrap();
        let ac = ac_point(device, Corner::Tt, 27, l_um, 1.0, 1.2, 0.5, 20.0, 2);
        let ratio = point.cgg_per_um * 20.0 / ac.cgg;
        println!("{} L = {l_um} um, VGS = 1 V, W = 20 um in 2: Cgg table {:.4e}, AC run {:.4e}, ratio {ratio:.4}", device.model(), point.cgg_per_um * 20.0, ac.cgg);
        if (ratio - 1.0).abs() >= 0.03 {
            misses.push(format!("{} Cgg ratio {ratio:.4}", device.model()));
        }
    }
    assert!(misses.is_empty(), "{}", misses.join(", "));
}

/// Capacitances of a device from AC runs at 1 MHz: the gate driven, then the drain.
struct AcPoint {
    gm: f64,
    cgg: f64,
    cgd: f64,
    cdd: f64,
}

#[allow(clippy::too_many_arguments)]
fn ac_point(device: Polarity, corner: Corner, temp_c: i32, l_um: f64, vgs: f64, vds: f64, vsb: f64, w_um: f64, fingers: u32) -> AcPoint {
    let folder = tempfile::tempdir().unwrap();
    let s = sign(device);
    let deck = format!(
        "* gate and drain capacitance from the AC currents\n.lib cornerMOShv.lib {}\n.temp {temp_c}\nvd d 0 dc {} ac 0\nvg g 0 dc {} ac 1\nvb b 0 {}\nxm1 d g 0 b {} w={w_um}u l={l_um}u ng={fingers}\n.control\nac lin 1 1e6 1e6\nlet gm_ac = abs(real(i(vd)))\nlet cgg_ac = abs(imag(i(vg))) / (2 * pi * 1e6)\necho gate $&gm_ac $&cgg_ac\nalter vg ac = 0\nalter vd ac = 1\nac lin 1 1e6 1e6\nlet cdd_ac = abs(imag(i(vd))) / (2 * pi * 1e6)\nlet cgd_ac = abs(imag(i(vg))) / (2 * pi * 1e6)\necho drain $&cgd_ac $&cdd_ac\n.endc\n.end\n",
        corner.section(),
        s * vds,
        s * vgs,
        -s * vsb,
        device.model()
    );
    let text = run_deck(folder.path(), "ac.sp", &deck);
    let (gate, drain) = (result_line(&text, "gate", 2), result_line(&text, "drain", 2));
    AcPoint { gm: gate[0], cgg: gate[1], cgd: drain[0], cdd: drain[1] }
}

/// The shortest gate in weak inversion at ff, where the overlaps are the largest share of the gate
/// and fT was furthest off when the tables kept PSP's intrinsic cgg alone.
#[test]
fn whole_capacitances_against_the_ac_currents_at_the_shortest_gate() {
    let tables = tables();
    for device in [Polarity::N, Polarity::P] {
        let l_um = tables.table(device, Corner::Ff, 27).unwrap().header.grid.lengths_um[0];
        let (vgs, vds) = (0.5, 0.6);
        let point = tables.lookup(device, Corner::Ff, 27, l_um, vds, 0.0, Bias::Vgs(vgs)).unwrap();
        let ac = ac_point(device, Corner::Ff, 27, l_um, vgs, vds, 0.0, table::WIDTH_UM, 1);
        let width = table::WIDTH_UM;
        let gm = point.gm_id * point.id_per_um * width;
        let pairs = [
            ("gm", gm, ac.gm),
            ("Cgg", point.cgg_per_um * width, ac.cgg),
            ("fT", point.ft_hz, ac.gm / (2.0 * PI * ac.cgg)),
            ("Cgd", point.cgd_per_um * width, ac.cgd),
            ("Cdd", point.cdd_per_um * width, ac.cdd),
        ];
        println!("{} ff, 27 C, L = {l_um} um, VGS = {vgs} V, VDS = {vds} V: gm/ID {:.2} /V", device.model(), point.gm_id);
        for (name, table_value, ac_value) in pairs {
            let ratio = table_value / ac_value;
            println!("  {name}: table {table_value:.5e}, AC run {ac_value:.5e}, ratio {ratio:.4}");
            assert!((ratio - 1.0).abs() < 0.03, "{} {name}: table {table_value:e}, AC run {ac_value:e}", device.model());
        }
    }
}

/// Current and gm/ID of one device along a VGS sweep in 1 mV steps.
struct Curve {
    vgs: Vec<f64>,
    id_per_um: Vec<f64>,
    gm_id: Vec<f64>,
}

impl Curve {
    fn index(&self, vgs: f64) -> (usize, f64) {
        let step = self.vgs[1] - self.vgs[0];
        let index = (((vgs - self.vgs[0]) / step).floor() as usize).min(self.vgs.len() - 2);
        (index, (vgs - self.vgs[index]) / step)
    }

    fn id_at_vgs(&self, vgs: f64) -> f64 {
        let (index, weight) = self.index(vgs);
        (self.id_per_um[index].ln() * (1.0 - weight) + self.id_per_um[index + 1].ln() * weight).exp()
    }

    fn gm_id_at_vgs(&self, vgs: f64) -> f64 {
        let (index, weight) = self.index(vgs);
        self.gm_id[index] * (1.0 - weight) + self.gm_id[index + 1] * weight
    }

    /// The current where gm/ID falls through the target above its weak-inversion peak.
    fn id_at_gm_id(&self, target: f64) -> f64 {
        let peak = (0..self.gm_id.len()).fold(0, |best, index| if self.gm_id[index] > self.gm_id[best] { index } else { best });
        let index = (peak..self.gm_id.len() - 1).find(|index| self.gm_id[index + 1] <= target).expect("the sweep reaches the target");
        let weight = (self.gm_id[index] - target) / (self.gm_id[index] - self.gm_id[index + 1]);
        (self.id_per_um[index].ln() * (1.0 - weight) + self.id_per_um[index + 1].ln() * weight).exp()
    }
}

/// Sweeps devices of the given lengths, 10 um in one finger as in the tables, in one deck.
fn direct_curves(device: Polarity, corner: Corner, temp_c: i32, lengths: &[f64], vds: f64, vsb: f64) -> Vec<Curve> {
    let folder = tempfile::tempdir().unwrap();
    let s = sign(device);
    let mut deck = format!(
        "* direct VGS sweeps at VDS = {vds} V, VSB = {vsb} V\n.lib cornerMOShv.lib {}\n.temp {temp_c}\nvd d 0 {}\nvg g 0 0\nvb b 0 {}\n",
        corner.section(),
        s * vds,
        -s * vsb
    );
    let mut saves = Vec::new();
    for (index, l_um) in lengths.iter().enumerate() {
        deck.push_str(&format!("xm{index} d g 0 b {} w=10u l={l_um}u ng=1\n", device.model()));
        for quantity in ["ids", "gm"] {
            saves.push(format!("@n.xm{index}.n{}[{quantity}]", device.model()));
        }
    }
    deck.push_str(&format!(".save {}\n.control\nset filetype=binary\ndc vg 0 {} {}\nwrite curves.raw\n.endc\n.end\n", saves.join(" "), s * 1.6, s * 0.001));
    run_deck(folder.path(), "curves.sp", &deck);
    let plot = Plot::read(&folder.path().join("curves.raw")).unwrap();
    let column = |wanted: &str| {
        let name = plot.names.iter().find(|name| name.contains(wanted)).unwrap_or_else(|| panic!("curves.raw has no {wanted}"));
        plot.column(name).unwrap()
    };
    let vgs: Vec<f64> = plot.column(&plot.names[0]).unwrap().iter().map(|value| s * value).collect();
    (0..lengths.len())
        .map(|index| {
            let ids = column(&format!("xm{index}.n{}[ids]", device.model()));
            let gm = column(&format!("xm{index}.n{}[gm]", device.model()));
            let id_per_um = ids.iter().map(|value| value.abs() / 10.0).collect();
            let gm_id = gm.iter().zip(&ids).map(|(gm, ids)| gm / ids.abs()).collect();
            Curve { vgs: vgs.clone(), id_per_um, gm_id }
        })
        .collect()
}

/// Every length interval at its midpoint, tt, 27 C, VDS 1.2 V: ID/W at gm/ID 8 and 18 within 5% of
/// the direct sweep at the same gm/ID.
#[test]
fn lookups_at_the_middle_of_every_length_interval() {
    let tables = tables();
    let mut misses = Vec::new();
    for device in [Polarity::N, Polarity::P] {
        let lengths = tables.table(device, Corner::Tt, 27).unwrap().header.grid.lengths_um.clone();
        let middles: Vec<f64> = lengths.windows(2).map(|pair| ((pair[0] + pair[1]) / 2.0 * 1e4).round() / 1e4).collect();
        let curves = direct_curves(device, Corner::Tt, 27, &middles, 1.2, 0.0);
        for (l_um, curve) in middles.iter().zip(&curves) {
            for gm_id in [8.0, 18.0] {
                let point = tables.lookup(device, Corner::Tt, 27, *l_um, 1.2, 0.0, Bias::GmId(gm_id)).unwrap();
                let direct = curve.id_at_gm_id(gm_id);
                let ratio = point.id_per_um / direct;
                println!(
                    "{} L = {l_um} um, gm/ID {gm_id}: ID/W table {:.4e}, direct {direct:.4e}, ratio {ratio:.4}; direct gm/ID at the table's VGS {:.3}",
                    device.model(),
                    point.id_per_um,
                    curve.gm_id_at_vgs(point.vgs)
                );
                if (ratio - 1.0).abs() >= 0.05 {
                    misses.push(format!("{} L = {l_um} um, gm/ID {gm_id}: ratio {ratio:.4}", device.model()));
                }
            }
        }
    }
    assert!(misses.is_empty(), "{}", misses.join("; "));
}

/// The three points where a line in L missed by 4.8 to 31%.
#[test]
fn lookups_between_the_shortest_lengths_at_the_cases_that_missed() {
    let tables = tables();

    // nmos tt, 27 C, L 0.525 um, VDS 1.2 V, VGS 0.65 V
    let point = tables.lookup(Polarity::N, Corner::Tt, 27, 0.525, 1.2, 0.0, Bias::Vgs(0.65)).unwrap();
    let direct = direct_curves(Polarity::N, Corner::Tt, 27, &[0.525], 1.2, 0.0).remove(0).id_at_vgs(0.65);
    let nmos_vgs = point.id_per_um / direct;

    // nmos ff, 27 C, L 0.525 um, VDS 2.02 V, VSB 0.61 V, gm/ID 18.66
    let point = tables.lookup(Polarity::N, Corner::Ff, 27, 0.525, 2.02, 0.61, Bias::GmId(18.66)).unwrap();
    let curve = direct_curves(Polarity::N, Corner::Ff, 27, &[0.525], 2.02, 0.61).remove(0);
    let nmos_gm_id = point.id_per_um / curve.id_at_gm_id(18.66);
    let nmos_returned_vgs = point.id_per_um / curve.id_at_vgs(point.vgs);
    let gm_id_found = curve.gm_id_at_vgs(point.vgs);

    // pmos tt, 27 C, L 0.475 um, VDS 1.2 V, VGS 0.75 V
    let point = tables.lookup(Polarity::P, Corner::Tt, 27, 0.475, 1.2, 0.0, Bias::Vgs(0.75)).unwrap();
    let direct = direct_curves(Polarity::P, Corner::Tt, 27, &[0.475], 1.2, 0.0).remove(0).id_at_vgs(0.75);
    let pmos_vgs = point.id_per_um / direct;

    println!(
        "ID/W table over direct: nmos at VGS 0.65 V {nmos_vgs:.4}, nmos at gm/ID 18.66 {nmos_gm_id:.4} and at the table's VGS {nmos_returned_vgs:.4} (direct gm/ID {gm_id_found:.3} there), pmos at VGS 0.75 V {pmos_vgs:.4}"
    );
    let ratios = [
        ("nmos at VGS 0.65 V", nmos_vgs),
        ("nmos at gm/ID 18.66", nmos_gm_id),
        ("nmos at the VGS returned for gm/ID 18.66", nmos_returned_vgs),
        ("pmos at VGS 0.75 V", pmos_vgs),
    ];
    for (name, ratio) in ratios {
        assert!((ratio - 1.0).abs() < 0.05, "{name}: ID/W table over direct {ratio}");
    }
    assert!((gm_id_found / 18.66 - 1.0).abs() < 0.05, "direct gm/ID at the table's VGS is {gm_id_found}");
}
