//! The biquad's capacitor arrays as the amplifier sees them: the feedback factor of each integrator
//! in each clock phase, and the capacitance its output drives.

use std::collections::HashMap;
use std::path::Path;

use anyhow::{bail, ensure, Context, Result};
use serde::Deserialize;

use crate::cells::cap_array::CapArray;
use crate::kit::Kit;

/// Area and edge terms of one `cap_cmim` unit, from the kit's model card.
const AREA_F_PER_UM2: f64 = 1.5e-15;
const EDGE_F_PER_UM: f64 = 40e-18;

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct BiquadFile {
    cell: Vec<ArrayEntry>,
    integrator: Vec<Integrator>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct ArrayEntry {
    kind: String,
    name: String,
    units: Vec<u32>,
    roles: Vec<String>,
    unit_um: f64,
}

/// One integrator: its feedback capacitor, the capacitors on its virtual ground in each phase and
/// the capacitors its output drives while it amplifies.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Integrator {
    pub name: String,
    pub feedback: String,
    /// Capacitors that pass their charge into the virtual ground.
    pub transfer: Vec<String>,
    /// Capacitors left on the virtual ground while the others sample.
    pub hold: Vec<String>,
    /// Capacitors hanging on the output while the charge is passed.
    pub output: Vec<String>,
    /// Capacitors hanging on the output in the other phase.
    #[serde(default)]
    pub hold_output: Vec<String>,
}

#[derive(Debug, Clone)]
pub struct Biquad {
    pub arrays: Vec<CapArray>,
    pub integrators: Vec<Integrator>,
    /// Units of every capacitor, by role.
    pub units: HashMap<String, u32>,
    pub unit_um: f64,
}

/// Feedback factor of one integrator in one phase.
#[derive(Debug, Clone, PartialEq)]
pub struct Factor {
    pub integrator: String,
    pub phase: &'static str,
    pub beta: f64,
}

impl Biquad {
    pub fn read(path: &Path) -> Result<Biquad> {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read biquad file {}", path.display()))?;
        Biquad::parse(&text).with_context(|| format!("biquad file {} is not valid", path.display()))
    }

    pub fn parse(text: &str) -> Result<Biquad> {
        let file: BiquadFile = toml::from_str(text)?;
        ensure!(!file.cell.is_empty(), "it lists no capacitor arrays");
        ensure!(!file.integrator.is_empty(), "it lists no integrators");
        let mut units = HashMap::new();
        let mut arrays = Vec::new();
        let unit_um = file.cell[0].unit_um;
        for entry in &file.cell {
            let label = format!("cell {}", entry.name);
            ensure!(entry.kind == "cap_array", "{label}: kind = \"{}\", only cap_array arrays are read here", entry.kind);
            ensure!(entry.units.len() == 2 && entry.roles.len() == 2, "{label}: an array holds two capacitors, each with a role");
            ensure!(entry.unit_um.is_finite() && entry.unit_um > 0.0, "{label}: unit_um = {} must be positive", entry.unit_um);
            ensure!(entry.unit_um == unit_um, "{label}: unit_um = {} differs from the first array's {unit_um}", entry.unit_um);
            for (role, count) in entry.roles.iter().zip(&entry.units) {
                ensure!(*count > 0 && *count <= 1000, "{label}: {role} has {count} units, not 1 to 1000");
                if units.insert(role.clone(), *count).is_some() {
                    bail!("{label}: capacitor {role} is named twice");
                }
            }
            let roles: Vec<&str> = entry.roles.iter().map(String::as_str).collect();
            arrays.push(CapArray::new(&entry.name, &entry.units, &roles, (entry.unit_um * 1000.0).round() as i64));
        }
        for integrator in &file.integrator {
            let label = format!("integrator {}", integrator.name);
            let named = std::iter::once(&integrator.feedback).chain(&integrator.transfer).chain(&integrator.hold).chain(&integrator.output).chain(&integrator.hold_output);
            for role in named {
                ensure!(units.contains_key(role), "{label}: no array holds a capacitor {role}");
            }
            ensure!(!integrator.transfer.contains(&integrator.feedback), "{label}: {} is its feedback and a transfer capacitor", integrator.feedback);
        }
        Ok(Biquad { arrays, integrators: file.integrator, units, unit_um })
    }

    /// Capacitance of `units` units at a corner whose MIM area term is `area_scale` times typical.
    pub fn capacitance(&self, units: u32, area_scale: f64) -> f64 {
        units as f64 * unit_capacitance(self.unit_um, area_scale)
    }

    fn sum(&self, roles: &[String], area_scale: f64) -> f64 {
        roles.iter().map(|role| self.capacitance(self.units[role], area_scale)).sum()
    }

    /// Every integrator in both phases, with the capacitors on its virtual ground and on its output.
    fn phases(&self) -> impl Iterator<Item = (&Integrator, &'static str, &[String], &[String])> {
        self.integrators.iter().flat_map(|integrator| {
            [("transfer", &integrator.transfer, &integrator.output), ("hold", &integrator.hold, &integrator.hold_output)]
                .map(|(phase, ground, output)| (integrator, phase, ground.as_slice(), output.as_slice()))
        })
    }

    /// Feedback factor of every integrator in both phases, with `input_f` of amplifier input
    /// capacitance on each virtual ground. The MIM corner scales every array alike, so it cancels
    /// except against the amplifier's own capacitance.
    pub fn factors(&self, input_f: f64, area_scale: f64) -> Vec<Factor> {
        self.phases()
            .map(|(integrator, phase, ground, _)| {
                let feedback = self.capacitance(self.units[&integrator.feedback], area_scale);
                let beta = feedback / (feedback + self.sum(ground, area_scale) + input_f);
                Factor { integrator: integrator.name.clone(), phase, beta }
            })
            .collect()
    }

    /// The capacitance each amplifier output drives in each phase, in the order of `factors`: the
    /// feedback capacitor in series with the rest of its virtual ground, what the output charges and the load.
    pub fn loads(&self, input_f: f64, load_f: f64, area_scale: f64) -> Vec<f64> {
        self.phases()
            .map(|(integrator, _, ground, output)| {
                let feedback = self.capacitance(self.units[&integrator.feedback], area_scale);
                let ground = self.sum(ground, area_scale) + input_f;
                feedback * ground / (feedback + ground) + self.sum(output, area_scale) + load_f
            })
            .collect()
    }

    /// The largest capacitance an amplifier output drives while it passes charge: the feedback
    /// capacitor in series with the rest of its virtual ground, the capacitors it charges and the load.
    pub fn output_load(&self, input_f: f64, load_f: f64, area_scale: f64) -> f64 {
        self.phases().zip(self.loads(input_f, load_f, area_scale)).filter(|((_, phase, ..), _)| *phase == "transfer").map(|(_, load)| load).fold(0.0, f64::max)
    }
}

/// Time constant of the resistors that give each bench network its DC path. Each capacitor gets
/// one, so the network divides alike at DC and from a few hundred Hz up.
const NETWORK_TAU_S: f64 = 1e-3;

impl Biquad {
    /// Units on the feedback path, the virtual ground and the output of every integrator in each
    /// phase, in the order of `factors`.
    pub fn networks(&self) -> Vec<Network> {
        let count = |roles: &[String]| roles.iter().map(|role| self.units[role]).sum::<u32>();
        self.phases()
            .map(|(integrator, phase, ground, output)| Network {
                name: format!("net_{}_{phase}", integrator.name),
                feedback: self.units[&integrator.feedback],
                ground: count(ground),
                output: count(output),
            })
            .collect()
    }

    /// The networks as subcircuits `net_INTEGRATOR_PHASE out vg ref` of `cap_cmim` units, each
    /// capacitor with its DC resistor; `ref` is the node the grounded plates return to.
    pub fn networks_spice(&self, source: &str) -> String {
        let unit = format!("w={u}u l={u}u", u = self.unit_um);
        let resistor = |units: u32| NETWORK_TAU_S / self.capacitance(units, 1.0);
        let mut text = format!("* Generated by praxsize emit from {source}; do not edit.\n");
        for network in self.networks() {
            text.push_str(&format!(".subckt {} out vg ref\n", network.name));
            text.push_str(&format!("xfeedback vg out cap_cmim {unit} m={}\n", network.feedback));
            text.push_str(&format!("rfeedback vg out {:.6e}\n", resistor(network.feedback)));
            if network.ground > 0 {
                text.push_str(&format!("xground vg ref cap_cmim {unit} m={}\n", network.ground));
                text.push_str(&format!("rground vg ref {:.6e}\n", resistor(network.ground)));
            }
            if network.output > 0 {
                text.push_str(&format!("xoutput out ref cap_cmim {unit} m={}\n", network.output));
            }
            text.push_str(&format!(".ends {}\n", network.name));
        }
        text
    }
}

/// The capacitors around one amplifier in one phase, in units.
#[derive(Debug, Clone, PartialEq)]
pub struct Network {
    pub name: String,
    pub feedback: u32,
    pub ground: u32,
    pub output: u32,
}

/// One square `cap_cmim` unit of side `side_um`; the kit scales only the area term between corners.
pub fn unit_capacitance(side_um: f64, area_scale: f64) -> f64 {
    area_scale * AREA_F_PER_UM2 * side_um * side_um + EDGE_F_PER_UM * 4.0 * side_um
}

/// The MIM area term of a capacitor corner against the typical one, read from the kit's
/// `cornerCAP.lib` (`cap_carea = 1.1*1.5E-15` in `cap_wcs`).
pub fn area_scale(kit: &Kit, section: &str) -> Result<f64> {
    let path = kit.model_library("cornerCAP.lib");
    let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))?;
    let value = |name: &str| -> Result<f64> {
        let mut inside = false;
        for line in text.lines() {
            let line = line.trim();
            if line.eq_ignore_ascii_case(&format!(".LIB {name}")) {
                inside = true;
            } else if inside && line.to_ascii_uppercase().starts_with(".ENDL") {
                break;
            } else if inside {
                if let Some(expression) = line.strip_prefix(".param cap_carea") {
                    let expression = expression.trim().trim_start_matches('=').trim();
                    return product(expression).with_context(|| format!("{}: cap_carea of {name} is '{expression}'", path.display()));
                }
            }
        }
        bail!("{}: no cap_carea in section {name}", path.display())
    };
    Ok(value(section)? / value("cap_typ")?)
}

/// A product of plain numbers, as the kit writes its corner scales.
fn product(expression: &str) -> Result<f64> {
    let mut value = 1.0;
    for factor in expression.split('*') {
        let factor: f64 = factor.trim().parse().with_context(|| format!("'{factor}' is not a number"))?;
        value *= factor;
    }
    ensure!(value.is_finite() && value > 0.0, "'{expression}' is not a positive number");
    Ok(value)
}

#[cfg(test)]
mod tests {
    use super::*;

    pub const TWO_ARRAYS: &str = r#"
[[cell]]
kind = "cap_array"
name = "a1"
units = [16, 5]
roles = ["ca", "c1"]
unit_um = 5.8

[[cell]]
kind = "cap_array"
name = "a2"
units = [7, 5]
roles = ["c4", "c2"]
unit_um = 5.8

[[integrator]]
name = "first"
feedback = "ca"
transfer = ["c1", "c2"]
hold = []
output = ["c4"]
"#;

    #[test]
    fn factors_of_both_phases_against_a_hand_calculation() {
        let biquad = Biquad::parse(TWO_ARRAYS).unwrap();
        let unit = unit_capacitance(5.8, 1.0);
        assert!((unit - 51.388e-15).abs() < 0.001e-15, "{unit}");
        // 16 units over 16 + 5 + 5 units and 0.1 pF of input; then 16 units over 16 units and 0.1 pF
        let factors = biquad.factors(0.1e-12, 1.0);
        let transfer = 16.0 * unit / (26.0 * unit + 0.1e-12);
        let hold = 16.0 * unit / (16.0 * unit + 0.1e-12);
        assert!((factors[0].beta - transfer).abs() < 1e-12 && (factors[0].beta - 0.5725).abs() < 1e-3, "{factors:?}");
        assert!((factors[1].beta - hold).abs() < 1e-12 && (factors[1].beta - 0.8916).abs() < 1e-3, "{factors:?}");
        assert_eq!((factors[0].phase, factors[1].phase), ("transfer", "hold"));
    }

    #[test]
    fn the_largest_output_load_wins_in_either_order() {
        let second = "\n[[integrator]]\nname = \"second\"\nfeedback = \"c4\"\ntransfer = [\"c2\"]\nhold = []\noutput = [\"ca\"]\n";
        let unit = unit_capacitance(5.8, 1.0);
        // first: 16 in series with 10 units, and 5 units charged; second: 7 in series with 5, and 16 charged
        let first_load = 16.0 * 10.0 / 26.0 * unit + 5.0 * unit;
        let second_load = 7.0 * 5.0 / 12.0 * unit + 16.0 * unit;
        let both = Biquad::parse(&format!("{TWO_ARRAYS}{second}")).unwrap();
        let mut swapped = both.clone();
        swapped.integrators.reverse();
        for biquad in [both, swapped] {
            assert!((biquad.output_load(0.0, 0.0, 1.0) - second_load.max(first_load)).abs() < 1e-18);
            let betas: Vec<f64> = biquad.factors(0.0, 1.0).iter().map(|f| f.beta).collect();
            let near = |value: f64| betas.iter().any(|beta| (beta - value).abs() < 1e-12);
            assert!(near(16.0 / 26.0) && near(7.0 / 12.0) && near(1.0), "{betas:?}");
        }
        assert!(second_load > first_load);
    }

    #[test]
    fn loads_of_both_phases_against_a_hand_calculation() {
        let biquad = Biquad::parse(&TWO_ARRAYS.replace("output = [\"c4\"]", "output = [\"c4\"]\nhold_output = [\"c2\"]")).unwrap();
        let unit = unit_capacitance(5.8, 1.0);
        let input = 0.1e-12;
        let load = 1e-12;
        // transfer: 16 units in series with 10 units and the input, 7 units charged; hold: 16 units in series with the input, 5 charged
        let transfer = 16.0 * unit * (10.0 * unit + input) / (26.0 * unit + input) + 7.0 * unit + load;
        let hold = 16.0 * unit * input / (16.0 * unit + input) + 5.0 * unit + load;
        let loads = biquad.loads(input, load, 1.0);
        assert_eq!(loads.len(), 2);
        assert!((loads[0] - transfer).abs() < 1e-20 && (loads[1] - hold).abs() < 1e-20, "{loads:?}");
        assert!(loads[0] > loads[1]);
    }

    #[test]
    fn networks_list_the_units_of_each_phase() {
        let biquad = Biquad::parse(TWO_ARRAYS).unwrap();
        let networks = biquad.networks();
        assert_eq!(networks[0], Network { name: "net_first_transfer".into(), feedback: 16, ground: 10, output: 7 });
        assert_eq!(networks[1], Network { name: "net_first_hold".into(), feedback: 16, ground: 0, output: 0 });
        let text = biquad.networks_spice("a.toml");
        assert!(text.starts_with("* Generated by praxsize emit from a.toml"));
        let hold = text.split(".subckt net_first_hold out vg ref\n").nth(1).unwrap().split(".ends").next().unwrap();
        assert!(hold.contains("xfeedback vg out cap_cmim w=5.8u l=5.8u m=16") && !hold.contains("xground") && !hold.contains("xoutput"), "{hold}");
        // the DC resistors divide as the capacitors do
        let resistor = |name: &str| -> f64 { text.lines().find(|line| line.starts_with(name)).unwrap().split_whitespace().last().unwrap().parse().unwrap() };
        assert!((resistor("rfeedback") / resistor("rground") - 10.0 / 16.0).abs() < 1e-6);
    }

    #[test]
    fn a_missing_capacitor_or_a_double_name_is_refused() {
        let error = Biquad::parse(&TWO_ARRAYS.replace("output = [\"c4\"]", "output = [\"c9\"]")).unwrap_err().to_string();
        assert!(error.contains("no array holds a capacitor c9"), "{error}");
        assert!(Biquad::parse(&TWO_ARRAYS.replace("[\"c4\", \"c2\"]", "[\"c4\", \"c1\"]")).is_err());
        assert!(Biquad::parse(&TWO_ARRAYS.replace("units = [7, 5]", "units = [7]")).is_err());
        assert!(Biquad::parse("").is_err());
        assert!(Biquad::parse("[[cell]\n").is_err());
    }

    #[test]
    fn corner_scales_are_products() {
        assert!((product("1.1*1.5E-15").unwrap() - 1.65e-15).abs() < 1e-27);
        assert!(product("1.1*x").is_err());
        assert!(product("-1").is_err());
    }
}
