//! Lookups: a bias (gm/ID, VGS or ID/W) at any L, VDS and VSB inside the grid.

use std::cell::RefCell;
use std::collections::HashMap;
use std::path::{Path, PathBuf};
use std::rc::Rc;

use anyhow::{bail, ensure, Context, Result};

use crate::cells::Polarity;
use crate::kit::Kit;

use super::run::Provenance;
use super::table::{self, Corner, Grid, Header, Table, CDD, CGD, CGG, GDS, GM, ID, QUANTITIES, VDSAT, VTH};

/// How the operating point is fixed along the VGS sweep.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Bias {
    GmId(f64),
    Vgs(f64),
    /// Drain current per um of width, in A.
    IdPerUm(f64),
}

/// One operating point; currents, conductances and capacitances per um of width, voltages as magnitudes.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Point {
    pub vgs: f64,
    pub id_per_um: f64,
    pub gm_id: f64,
    pub gds_id: f64,
    pub gm_gds: f64,
    /// gm over 2 pi times the whole gate capacitance.
    pub ft_hz: f64,
    /// Whole gate capacitance, overlaps included, with the other terminals held.
    pub cgg_per_um: f64,
    /// Gate-drain capacitance with its overlap.
    pub cgd_per_um: f64,
    /// Whole drain capacitance with the other terminals held: the gate-drain part, the intrinsic
    /// drain charge and the junction of a one-finger drain. The drain's capacitance to everything
    /// but the gate is `cdd_per_um - cgd_per_um`.
    pub cdd_per_um: f64,
    pub vdsat: f64,
    pub vth: f64,
}

impl Point {
    fn at(curve: &[f32], index: usize) -> Point {
        let value = |quantity: usize| f64::from(curve[index * QUANTITIES.len() + quantity]);
        let (id, gm, gds, cgg) = (value(ID), value(GM), value(GDS), value(CGG));
        Point {
            vgs: 0.0,
            id_per_um: id,
            gm_id: gm / id,
            gds_id: gds / id,
            gm_gds: gm / gds,
            ft_hz: gm / (2.0 * std::f64::consts::PI * cgg),
            cgg_per_um: cgg,
            cgd_per_um: value(CGD),
            cdd_per_um: value(CDD),
            vdsat: value(VDSAT),
            vth: value(VTH),
        }
    }

    /// Weighted sum; current and fT combine in log because they change by decades along VGS. A
    /// weight may be negative where the lengths are weighted by a cubic.
    fn blend(parts: &[(f64, Point)]) -> Point {
        let linear = |field: fn(&Point) -> f64| parts.iter().map(|(weight, point)| weight * field(point)).sum::<f64>();
        let logarithmic = |field: fn(&Point) -> f64| parts.iter().map(|(weight, point)| weight * field(point).ln()).sum::<f64>().exp();
        Point {
            vgs: linear(|p| p.vgs),
            id_per_um: logarithmic(|p| p.id_per_um),
            gm_id: linear(|p| p.gm_id),
            gds_id: linear(|p| p.gds_id),
            gm_gds: linear(|p| p.gm_gds),
            ft_hz: logarithmic(|p| p.ft_hz),
            cgg_per_um: linear(|p| p.cgg_per_um),
            cgd_per_um: linear(|p| p.cgd_per_um),
            cdd_per_um: linear(|p| p.cdd_per_um),
            vdsat: linear(|p| p.vdsat),
            vth: linear(|p| p.vth),
        }
    }

    fn check(&self) -> Result<()> {
        let fields = [
            ("vgs", self.vgs),
            ("id_per_um", self.id_per_um),
            ("gm_id", self.gm_id),
            ("gds_id", self.gds_id),
            ("gm_gds", self.gm_gds),
            ("ft_hz", self.ft_hz),
            ("cgg_per_um", self.cgg_per_um),
            ("cgd_per_um", self.cgd_per_um),
            ("cdd_per_um", self.cdd_per_um),
            ("vdsat", self.vdsat),
            ("vth", self.vth),
        ];
        for (name, value) in fields {
            ensure!(value.is_finite(), "{name} comes out as {value}");
        }
        Ok(())
    }
}

/// Bracketing index and weight of a value on a rising axis; outside the axis is refused.
fn bracket(axis: &[f64], value: f64, name: &str) -> Result<(usize, f64)> {
    let (first, last) = (axis[0], axis[axis.len() - 1]);
    let slack = 1e-9 * (last - first).abs().max(1.0);
    ensure!(
        value.is_finite() && value >= first - slack && value <= last + slack,
        "{name} = {value} is outside the table's grid ({first} to {last})"
    );
    let value = value.clamp(first, last);
    let index = axis.partition_point(|point| *point <= value).clamp(1, axis.len() - 1) - 1;
    let weight = (value - axis[index]) / (axis[index + 1] - axis[index]);
    Ok((index, weight))
}

/// Weights of the lengths around L: a cubic through the four nearest lengths in ln L, or a straight
/// line where the axis has fewer. The threshold bends with L near the shortest gate, and a line
/// between two lengths missed by up to 31% in moderate inversion there.
fn length_weights(axis: &[f64], l_um: f64) -> Result<Vec<(usize, f64)>> {
    let (index, weight) = bracket(axis, l_um, "L")?;
    if axis.len() < 4 {
        return Ok(vec![(index, 1.0 - weight), (index + 1, weight)]);
    }
    let first = index.saturating_sub(1).min(axis.len() - 4);
    let nodes: Vec<usize> = (first..first + 4).collect();
    let at = l_um.clamp(axis[0], axis[axis.len() - 1]).ln();
    let weights = nodes
        .iter()
        .map(|node| {
            let own = axis[*node].ln();
            let share = nodes.iter().filter(|other| *other != node).map(|other| (at - axis[*other].ln()) / (own - axis[*other].ln())).product();
            (*node, share)
        })
        .collect();
    Ok(weights)
}

impl Table {
    /// The operating point on one grid curve.
    fn on_curve(&self, length: usize, vsb: usize, vds: usize, bias: Bias) -> Result<Point> {
        let curve = self.curve(length, vsb, vds);
        let grid = &self.header.grid;
        let count = grid.vgs.len();
        let point = |index: usize| Point::at(curve, index);
        let (index, weight) = match bias {
            Bias::Vgs(vgs) => bracket(&grid.vgs, vgs, "VGS")?,
            Bias::GmId(target) => {
                // gm/ID falls from its weak-inversion peak as VGS rises; only that branch is searched
                let values: Vec<f64> = (0..count).map(|index| point(index).gm_id).collect();
                let peak = (0..count).fold(0, |best, index| if values[index] > values[best] { index } else { best });
                ensure!(target.is_finite() && target > 0.0, "gm/ID = {target} is not a positive number");
                ensure!(
                    target <= values[peak],
                    "gm/ID = {target} /V is above the largest this device reaches ({:.2} /V) at L = {} um, VDS = {} V, VSB = {} V",
                    values[peak],
                    grid.lengths_um[length],
                    grid.vds[vds],
                    grid.vsb[vsb]
                );
                ensure!(
                    target >= values[count - 1],
                    "gm/ID = {target} /V is below the least the grid reaches ({:.2} /V at VGS = {} V)",
                    values[count - 1],
                    grid.vgs[count - 1]
                );
                let index = (peak..count - 1).find(|index| values[index + 1] <= target).unwrap_or(count - 2);
                let span = values[index] - values[index + 1];
                let weight = if span > 0.0 { (values[index] - target) / span } else { 0.0 };
                (index, weight.clamp(0.0, 1.0))
            }
            Bias::IdPerUm(target) => {
                ensure!(target.is_finite() && target > 0.0, "ID/W = {target} A/um is not a positive number");
                // leakage can make the current fall at the bottom of the sweep; only the rising branch above it is searched
                let values: Vec<f64> = (0..count).map(|index| point(index).id_per_um.ln()).collect();
                let start = (0..count - 1).rev().find(|index| values[index + 1] <= values[*index]).map_or(0, |index| index + 1);
                let wanted = target.ln();
                ensure!(start < count - 1, "the current does not rise along VGS");
                ensure!(
                    wanted >= values[start] && wanted <= values[count - 1],
                    "ID/W = {target:e} A/um is outside what the grid's VGS reaches ({:e} to {:e} A/um)",
                    values[start].exp(),
                    values[count - 1].exp()
                );
                let index = (start..count - 1).find(|index| values[index + 1] >= wanted).unwrap_or(count - 2);
                let span = values[index + 1] - values[index];
                let weight = if span > 0.0 { (wanted - values[index]) / span } else { 0.0 };
                (index, weight.clamp(0.0, 1.0))
            }
        };
        let mut below = point(index);
        let mut above = point(index + 1);
        below.vgs = grid.vgs[index];
        above.vgs = grid.vgs[index + 1];
        Ok(Point::blend(&[(1.0 - weight, below), (weight, above)]))
    }

    /// Interpolates between the surrounding curves: a cubic in ln L over four lengths, and lines in
    /// VDS and VSB.
    pub fn lookup(&self, l_um: f64, vds: f64, vsb: f64, bias: Bias) -> Result<Point> {
        let grid = &self.header.grid;
        let lengths = length_weights(&grid.lengths_um, l_um)?;
        let (drain, drain_weight) = bracket(&grid.vds, vds, "VDS")?;
        let (body, body_weight) = bracket(&grid.vsb, vsb, "VSB")?;
        let mut parts = Vec::with_capacity(16);
        for (length, length_share) in lengths {
            for (drain_step, drain_share) in [(0, 1.0 - drain_weight), (1, drain_weight)] {
                for (body_step, body_share) in [(0, 1.0 - body_weight), (1, body_weight)] {
                    let weight = length_share * drain_share * body_share;
                    if weight == 0.0 {
                        continue;
                    }
                    let point = self.on_curve(length, body + body_step, drain + drain_step, bias).with_context(|| {
                        format!(
                            "on the grid curve L = {} um, VDS = {} V, VSB = {} V",
                            grid.lengths_um[length],
                            grid.vds[drain + drain_step],
                            grid.vsb[body + body_step]
                        )
                    })?;
                    parts.push((weight, point));
                }
            }
        }
        let point = Point::blend(&parts);
        point.check()?;
        Ok(point)
    }
}

/// A value with a given number of significant digits, in plain decimals (0.001234, 89.31, 12.00).
pub fn significant(value: f64, digits: usize) -> String {
    if value == 0.0 || !value.is_finite() {
        return format!("{value}");
    }
    let magnitude = value.abs().log10().floor() as i64;
    let decimals = (digits as i64 - 1 - magnitude).max(0) as usize;
    let text = format!("{value:.decimals$}");
    // rounding can carry into a new leading digit (9.9996 to four digits is 10.000)
    let rounded: f64 = text.parse().unwrap_or(value);
    if decimals > 0 && rounded.abs().log10().floor() as i64 > magnitude {
        return format!("{value:.0$}", decimals - 1);
    }
    text
}

/// Whether a worst case is the least or the greatest value.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Sense {
    Least,
    Greatest,
}

/// The candidate with the least or greatest value; the first one wins a tie, and a value that is not a number is refused.
pub fn extreme<T>(candidates: impl IntoIterator<Item = (T, f64)>, sense: Sense) -> Result<(T, f64)> {
    let mut best: Option<(T, f64)> = None;
    for (label, value) in candidates {
        ensure!(value.is_finite(), "a candidate value is {value}");
        let better = match (&best, sense) {
            (None, _) => true,
            (Some((_, current)), Sense::Least) => value < *current,
            (Some((_, current)), Sense::Greatest) => value > *current,
        };
        if better {
            best = Some((label, value));
        }
    }
    best.ok_or_else(|| anyhow::anyhow!("no candidates to choose from"))
}

/// The tables of one kit in a folder, read when first asked for. A table is used only when its
/// header is the one `praxsize tables` would write today.
pub struct Tables {
    dir: PathBuf,
    provenance: Provenance,
    grids: HashMap<Polarity, Grid>,
    loaded: RefCell<HashMap<(Polarity, Corner, i32), Rc<Table>>>,
}

impl Tables {
    /// The tables in `dir`, judged against the kit and the ngspice on PATH.
    pub fn open(dir: &Path, kit: &Kit) -> Result<Tables> {
        Tables::open_with(dir, kit, "ngspice")
    }

    pub fn open_with(dir: &Path, kit: &Kit, ngspice: &str) -> Result<Tables> {
        Tables::with_provenance(dir, kit, Provenance::of(kit, ngspice)?)
    }

    /// Tables judged against a given provenance (tests of foreign tables).
    pub fn with_provenance(dir: &Path, kit: &Kit, provenance: Provenance) -> Result<Tables> {
        let mut grids = HashMap::new();
        for device in [Polarity::N, Polarity::P] {
            grids.insert(device, Grid::plan(kit, device)?);
        }
        Ok(Tables { dir: dir.to_path_buf(), provenance, grids, loaded: RefCell::new(HashMap::new()) })
    }

    pub fn table(&self, device: Polarity, corner: Corner, temp_c: i32) -> Result<Rc<Table>> {
        table::parse_temperature(temp_c)?;
        let key = (device, corner, temp_c);
        if let Some(table) = self.loaded.borrow().get(&key) {
            return Ok(table.clone());
        }
        let path = table::path(&self.dir, device, corner, temp_c);
        if !path.exists() {
            bail!("no table of {} at {}, {temp_c} C: {} is missing (praxsize tables builds it)", device.model(), corner.name(), path.display());
        }
        let table = Table::read(&path)?;
        let expected = self.provenance.expected(device, corner, temp_c, &self.grids[&device]);
        if let Some(reason) = mismatch(&table.header, &expected) {
            bail!("table {} is refused: {reason}; praxsize tables rebuilds it", path.display());
        }
        let table = Rc::new(table);
        self.loaded.borrow_mut().insert(key, table.clone());
        Ok(table)
    }

    pub fn lookup(&self, device: Polarity, corner: Corner, temp_c: i32, l_um: f64, vds: f64, vsb: f64, bias: Bias) -> Result<Point> {
        self.table(device, corner, temp_c)?.lookup(l_um, vds, vsb, bias).with_context(|| {
            format!("lookup of {} at {}, {temp_c} C, L = {l_um} um, VDS = {vds} V, VSB = {vsb} V, {bias:?}", device.model(), corner.name())
        })
    }
}

/// Why a header is not the expected one, naming every field that differs.
fn mismatch(found: &Header, expected: &Header) -> Option<String> {
    if found.kit != expected.kit {
        return Some(format!("it was swept for the kit {}, not {}", found.kit, expected.kit));
    }
    if found.model_hash != expected.model_hash {
        return Some("its model files differ from the kit's (model hash)".to_string());
    }
    if found.device != expected.device || found.corner != expected.corner || found.temp_c != expected.temp_c {
        return Some(format!("it holds {} at {}, {} C", found.device, found.corner.name(), found.temp_c));
    }
    let fields = [
        ("model library", found.model_library != expected.model_library),
        ("ngspice version", found.ngspice != expected.ngspice),
        ("sweep deck (deck hash)", found.deck_hash != expected.deck_hash),
        ("width", found.width_um != expected.width_um),
        ("quantities", found.quantities != expected.quantities),
        ("grid", found.grid != expected.grid),
    ];
    let differing: Vec<&str> = fields.iter().filter(|(_, differs)| *differs).map(|(name, _)| *name).collect();
    (!differing.is_empty()).then(|| format!("its {} differ from what praxsize tables writes now", differing.join(", ")))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn extreme_picks_either_order() {
        let rising = [("tt", 1.0), ("ss", 2.0)];
        let falling = [("ss", 2.0), ("tt", 1.0)];
        assert_eq!(extreme(rising, Sense::Least).unwrap(), ("tt", 1.0));
        assert_eq!(extreme(falling, Sense::Least).unwrap(), ("tt", 1.0));
        assert_eq!(extreme(rising, Sense::Greatest).unwrap(), ("ss", 2.0));
        assert_eq!(extreme(falling, Sense::Greatest).unwrap(), ("ss", 2.0));
        assert!(extreme(Vec::<(&str, f64)>::new(), Sense::Least).is_err());
        assert!(extreme([("tt", 1.0), ("ff", f64::NAN)], Sense::Least).is_err());
    }

    #[test]
    fn significant_digits_at_every_magnitude() {
        assert_eq!(significant(0.0012346, 4), "0.001235");
        assert_eq!(significant(0.1357, 4), "0.1357");
        assert_eq!(significant(89.314, 4), "89.31");
        assert_eq!(significant(12.0, 4), "12.00");
        assert_eq!(significant(1234.6, 4), "1235");
        assert_eq!(significant(-0.00042, 2), "-0.00042");
        assert_eq!(significant(9.9996, 4), "10.00");
        assert_eq!(significant(0.0, 4), "0");
    }

    #[test]
    fn length_weights_reproduce_a_cubic_in_ln_l() {
        let axis = [0.45, 0.5, 0.55, 0.6, 0.85, 1.2];
        let cubic = |l: f64| {
            let x = f64::ln(l);
            1.0 + 2.0 * x - 0.5 * x * x + 0.3 * x * x * x
        };
        for l_um in [0.45, 0.47, 0.575, 0.7, 1.0, 1.2] {
            let weights = length_weights(&axis, l_um).unwrap();
            assert_eq!(weights.len(), 4);
            let sum: f64 = weights.iter().map(|(_, weight)| weight).sum();
            let value: f64 = weights.iter().map(|(index, weight)| weight * cubic(axis[*index])).sum();
            assert!((sum - 1.0).abs() < 1e-12 && (value - cubic(l_um)).abs() < 1e-12, "L = {l_um}: {weights:?}");
        }
        // on a grid length only that length counts
        let weights = length_weights(&axis, 0.85).unwrap();
        assert!(weights.iter().all(|(index, weight)| if *index == 4 { *weight == 1.0 } else { *weight == 0.0 }), "{weights:?}");
        assert_eq!(length_weights(&[1.0, 2.0], 1.5).unwrap(), vec![(0, 0.5), (1, 0.5)]);
        assert!(length_weights(&axis, 1.21).is_err());
    }

    #[test]
    fn bracket_keeps_the_edges_and_refuses_past_them() {
        let axis = [0.0, 0.25, 0.5];
        assert_eq!(bracket(&axis, 0.0, "VSB").unwrap(), (0, 0.0));
        assert_eq!(bracket(&axis, 0.5, "VSB").unwrap(), (1, 1.0));
        let (index, weight) = bracket(&axis, 0.35, "VSB").unwrap();
        assert_eq!(index, 1);
        assert!((weight - 0.4).abs() < 1e-12);
        assert!(bracket(&axis, 0.5001, "VSB").unwrap_err().to_string().contains("VSB = 0.5001"));
        assert!(bracket(&axis, -0.0001, "VSB").is_err());
        assert!(bracket(&axis, f64::NAN, "VSB").is_err());
    }
}
