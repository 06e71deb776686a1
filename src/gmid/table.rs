//! Table files: a JSON header naming where the numbers came from, then the sweep as f32 values.

use std::path::{Path, PathBuf};

use anyhow::{bail, ensure, Context, Result};
use serde::{Deserialize, Serialize};

use crate::cells::Polarity;
use crate::kit::Kit;

const MAGIC: &[u8; 16] = b"praxsize-gmid-2\n";

/// Drawn width of the swept device; every current and capacitance is stored per um of it.
pub const WIDTH_UM: f64 = 10.0;
pub const LONGEST_UM: f64 = 10.0;
pub const LENGTHS: usize = 12;
/// Lengths step by 50 nm from the shortest gate up to here, where the threshold still moves with L.
pub const DENSE_UNTIL_UM: f64 = 0.6;
/// Longest axis a table header may name; a larger one is garbled, not a sweep.
pub const AXIS_POINTS_MAX: usize = 10_000;
pub const TEMPERATURES: [i32; 3] = [-40, 27, 125];

// sweep axes in volts, magnitudes for the pmos
pub const VGS_STEP: f64 = 0.025;
pub const VGS_POINTS: usize = 145;
pub const VDS_LOW: (f64, f64, f64) = (0.05, 0.6, 0.05);
pub const VDS_HIGH: (f64, f64, f64) = (0.8, 3.6, 0.2);
pub const VSB_STEP: f64 = 0.25;
pub const VSB_POINTS: usize = 7;

/// Stored quantities, in this order, for every point. The capacitances are whole: intrinsic charge,
/// overlaps and, at the drain, the junction of a one-finger device (ad = 0.34 um times W).
pub const QUANTITIES: [&str; 8] = ["id_per_um", "gm_per_um", "gds_per_um", "cgg_per_um", "cgd_per_um", "cdd_per_um", "vth", "vdsat"];
pub const ID: usize = 0;
pub const GM: usize = 1;
pub const GDS: usize = 2;
pub const CGG: usize = 3;
pub const CGD: usize = 4;
pub const CDD: usize = 5;
pub const VTH: usize = 6;
pub const VDSAT: usize = 7;

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, Serialize, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Corner {
    Tt,
    Ss,
    Ff,
}

impl Corner {
    pub const ALL: [Corner; 3] = [Corner::Tt, Corner::Ss, Corner::Ff];

    pub fn name(self) -> &'static str {
        match self {
            Corner::Tt => "tt",
            Corner::Ss => "ss",
            Corner::Ff => "ff",
        }
    }

    /// Section of cornerMOShv.lib.
    pub fn section(self) -> String {
        format!("mos_{}", self.name())
    }

    pub fn parse(text: &str) -> Result<Corner> {
        match text {
            "tt" => Ok(Corner::Tt),
            "ss" => Ok(Corner::Ss),
            "ff" => Ok(Corner::Ff),
            other => bail!("corner must be tt, ss or ff, not '{other}'"),
        }
    }
}

pub fn parse_device(text: &str) -> Result<Polarity> {
    match text {
        "nmos" | "n" | "sg13_hv_nmos" => Ok(Polarity::N),
        "pmos" | "p" | "sg13_hv_pmos" => Ok(Polarity::P),
        other => bail!("device must be nmos or pmos, not '{other}'"),
    }
}

pub fn parse_temperature(value: i32) -> Result<i32> {
    ensure!(TEMPERATURES.contains(&value), "temperature {value} C is not tabled; the tables hold -40, 27 and 125 C");
    Ok(value)
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Grid {
    pub lengths_um: Vec<f64>,
    pub vgs: Vec<f64>,
    pub vds: Vec<f64>,
    pub vsb: Vec<f64>,
}

fn steps(first: f64, last: f64, step: f64) -> Vec<f64> {
    let count = ((last - first) / step).round() as usize + 1;
    (0..count).map(|index| round_micro(first + step * index as f64)).collect()
}

fn round_micro(value: f64) -> f64 {
    (value * 1e6).round() / 1e6
}

impl Grid {
    /// The sweep grid. Lengths step by 50 nm from the kit's shortest gate to 0.6 um, where the
    /// threshold bends with L, and are spaced evenly in log from there to 10 um, 12 in all, on 50 nm.
    pub fn plan(kit: &Kit, device: Polarity) -> Result<Grid> {
        let shortest = device.min_length(kit)? as f64;
        let (dense_until, longest) = (DENSE_UNTIL_UM * 1000.0, LONGEST_UM * 1000.0);
        ensure!(shortest > 0.0 && shortest < dense_until, "the kit's shortest {} gate ({shortest} nm) is not below {DENSE_UNTIL_UM} um", device.model());
        let mut lengths_nm: Vec<f64> = (0..).map(|step| shortest + 50.0 * step as f64).take_while(|nm| *nm <= dense_until + 1e-6).collect();
        ensure!(lengths_nm.len() + 2 <= LENGTHS, "the kit's shortest {} gate ({shortest} nm) leaves too few lengths above {DENSE_UNTIL_UM} um", device.model());
        let last_dense = lengths_nm[lengths_nm.len() - 1];
        let rest = LENGTHS - lengths_nm.len();
        let ratio = (longest / last_dense).powf(1.0 / rest as f64);
        for index in 1..=rest {
            let nm = if index == rest { longest } else { (last_dense * ratio.powi(index as i32) / 50.0).round() * 50.0 };
            lengths_nm.push(nm);
        }
        let lengths_um = lengths_nm.iter().map(|nm| round_micro(nm / 1000.0)).collect();
        let mut vds = steps(VDS_LOW.0, VDS_LOW.1, VDS_LOW.2);
        vds.extend(steps(VDS_HIGH.0, VDS_HIGH.1, VDS_HIGH.2));
        Ok(Grid {
            lengths_um,
            vgs: steps(0.0, VGS_STEP * (VGS_POINTS - 1) as f64, VGS_STEP),
            vds,
            vsb: steps(0.0, VSB_STEP * (VSB_POINTS - 1) as f64, VSB_STEP),
        })
    }

    /// Values a table of this grid holds; a grid past the address range is refused.
    pub fn values(&self) -> Result<usize> {
        [self.lengths_um.len(), self.vsb.len(), self.vds.len(), self.vgs.len(), QUANTITIES.len()]
            .iter()
            .try_fold(1usize, |product, count| product.checked_mul(*count))
            .ok_or_else(|| anyhow::anyhow!("its grid holds more values than can be addressed"))
    }

    fn check(&self) -> Result<()> {
        for (name, axis) in [("lengths_um", &self.lengths_um), ("vgs", &self.vgs), ("vds", &self.vds), ("vsb", &self.vsb)] {
            ensure!(axis.len() >= 2, "axis {name} has fewer than two points");
            ensure!(axis.len() <= AXIS_POINTS_MAX, "axis {name} has {} points, more than the {AXIS_POINTS_MAX} a table may hold", axis.len());
            ensure!(axis.iter().all(|value| value.is_finite()), "axis {name} holds a value that is not a number");
            ensure!(axis.windows(2).all(|pair| pair[1] > pair[0]), "axis {name} does not rise");
        }
        Ok(())
    }
}

/// Where a table's numbers came from; a table is reused or looked up only when all of this matches
/// what `praxsize tables` would write today.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Header {
    pub kit: String,
    pub model_library: String,
    pub model_hash: String,
    pub ngspice: String,
    pub deck_hash: String,
    pub device: String,
    pub corner: Corner,
    pub temp_c: i32,
    pub width_um: f64,
    pub quantities: Vec<String>,
    pub grid: Grid,
    /// Hash of this header, with this field empty, and of the data.
    pub hash: String,
}

#[derive(Debug, Clone)]
pub struct Table {
    pub header: Header,
    /// Index order: length, VSB, VDS, VGS, quantity.
    pub data: Vec<f32>,
}

pub fn file_name(device: Polarity, corner: Corner, temp_c: i32) -> String {
    format!("{}_{}_{}.gmid", device.model(), corner.name(), temperature_tag(temp_c))
}

pub fn temperature_tag(temp_c: i32) -> String {
    if temp_c < 0 {
        format!("m{}", -temp_c)
    } else {
        temp_c.to_string()
    }
}

fn data_bytes(data: &[f32]) -> Vec<u8> {
    data.iter().flat_map(|value| value.to_le_bytes()).collect()
}

fn content_hash(header: &Header, data: &[u8]) -> Result<String> {
    let mut bare = header.clone();
    bare.hash.clear();
    let header = serde_json::to_vec(&bare)?;
    Ok(format!("{:016x}", super::fnv64_parts(&[&header, data])))
}

impl Table {
    pub fn new(mut header: Header, data: Vec<f32>) -> Result<Table> {
        header.grid.check()?;
        let values = header.grid.values()?;
        ensure!(data.len() == values, "table holds {} values, its grid needs {values}", data.len());
        header.hash = content_hash(&header, &data_bytes(&data))?;
        let table = Table { header, data };
        table.check_values()?;
        Ok(table)
    }

    pub fn write(&self, path: &Path) -> Result<()> {
        let header = serde_json::to_vec(&self.header)?;
        let mut bytes = Vec::with_capacity(MAGIC.len() + 8 + header.len() + self.data.len() * 4);
        bytes.extend_from_slice(MAGIC);
        bytes.extend_from_slice(&(header.len() as u64).to_le_bytes());
        bytes.extend_from_slice(&header);
        bytes.extend_from_slice(&data_bytes(&self.data));
        crate::views::write_atomically(path, &bytes)
    }

    pub fn read(path: &Path) -> Result<Table> {
        let bytes = std::fs::read(path).with_context(|| format!("cannot read table {}", path.display()))?;
        Table::parse(&bytes).with_context(|| format!("table {} is not readable", path.display()))
    }

    fn parse(bytes: &[u8]) -> Result<Table> {
        ensure!(bytes.len() >= MAGIC.len() + 8 && &bytes[..MAGIC.len()] == MAGIC, "it does not start as a praxsize gm/ID table");
        let length_bytes: [u8; 8] = bytes[MAGIC.len()..MAGIC.len() + 8].try_into()?;
        let header_length = u64::from_le_bytes(length_bytes) as usize;
        let start = MAGIC.len() + 8;
        ensure!(header_length <= bytes.len() - start, "its header is cut short");
        let header: Header = serde_json::from_slice(&bytes[start..start + header_length]).context("its header is garbled")?;
        header.grid.check().context("its header is garbled")?;
        ensure!(
            header.quantities.iter().map(String::as_str).eq(QUANTITIES.iter().copied()),
            "it holds the quantities {:?}, not {:?}",
            header.quantities,
            QUANTITIES
        );
        let body = &bytes[start + header_length..];
        let expected = header.grid.values().context("its header is garbled")?.checked_mul(4).context("its header is garbled")?;
        ensure!(body.len() == expected, "it holds {} bytes of data, its grid needs {expected}", body.len());
        let hash = content_hash(&header, body)?;
        ensure!(hash == header.hash, "its content hash is {hash}, its header says {}", header.hash);
        let data = body.chunks_exact(4).map(|chunk| f32::from_le_bytes([chunk[0], chunk[1], chunk[2], chunk[3]])).collect();
        let table = Table { header, data };
        table.check_values()?;
        Ok(table)
    }

    /// gm and gds may dip below zero where gate-induced drain leakage outweighs the channel (an
    /// off pmos at 125 C); every other quantity is a magnitude.
    fn check_values(&self) -> Result<()> {
        let signed = |index: usize| matches!(index % QUANTITIES.len(), GM | GDS);
        if let Some(index) = self.data.iter().enumerate().position(|(index, value)| !value.is_finite() || (*value < 0.0 && !signed(index))) {
            bail!("value {index} ({}, {}) is negative or not a number", self.data[index], QUANTITIES[index % QUANTITIES.len()]);
        }
        Ok(())
    }

    pub fn dimensions(&self) -> (usize, usize, usize, usize) {
        let grid = &self.header.grid;
        (grid.lengths_um.len(), grid.vsb.len(), grid.vds.len(), grid.vgs.len())
    }

    /// One VGS sweep, VGS points times quantities.
    pub fn curve(&self, length: usize, vsb: usize, vds: usize) -> &[f32] {
        let (_, vsbs, vdss, vgss) = self.dimensions();
        let size = vgss * QUANTITIES.len();
        let start = ((length * vsbs + vsb) * vdss + vds) * size;
        &self.data[start..start + size]
    }
}

/// Path of the table of one device, corner and temperature in a folder.
pub fn path(dir: &Path, device: Polarity, corner: Corner, temp_c: i32) -> PathBuf {
    dir.join(file_name(device, corner, temp_c))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn small_header() -> Header {
        Header {
            kit: "ihp-sg13g2".into(),
            model_library: "cornerMOShv.lib".into(),
            model_hash: "0".into(),
            ngspice: "ngspice-45".into(),
            deck_hash: "0".into(),
            device: "sg13_hv_nmos".into(),
            corner: Corner::Tt,
            temp_c: 27,
            width_um: WIDTH_UM,
            quantities: QUANTITIES.iter().map(|q| q.to_string()).collect(),
            grid: Grid { lengths_um: vec![1.0, 2.0], vgs: vec![0.0, 0.5, 1.0], vds: vec![0.5, 1.0], vsb: vec![0.0, 0.5] },
            hash: String::new(),
        }
    }

    #[test]
    fn a_table_survives_its_file() {
        let folder = tempfile::tempdir().unwrap();
        let data: Vec<f32> = (0..small_header().grid.values().unwrap()).map(|index| index as f32 * 0.5).collect();
        let table = Table::new(small_header(), data.clone()).unwrap();
        let path = folder.path().join("t.gmid");
        table.write(&path).unwrap();
        let read = Table::read(&path).unwrap();
        assert_eq!(read.header, table.header);
        assert_eq!(read.data, data);
        assert_eq!(read.curve(1, 1, 1)[0], data[data.len() - 3 * QUANTITIES.len()]);
    }

    #[test]
    fn truncated_and_garbled_files_are_refused() {
        let folder = tempfile::tempdir().unwrap();
        let data: Vec<f32> = vec![1.0; small_header().grid.values().unwrap()];
        let path = folder.path().join("t.gmid");
        Table::new(small_header(), data).unwrap().write(&path).unwrap();
        let bytes = std::fs::read(&path).unwrap();

        let short = folder.path().join("short.gmid");
        std::fs::write(&short, &bytes[..bytes.len() - 4]).unwrap();
        let error = format!("{:#}", Table::read(&short).unwrap_err());
        assert!(error.contains("short.gmid") && error.contains("bytes of data"), "{error}");

        let mut flipped = bytes.clone();
        let last = flipped.len() - 2;
        flipped[last] ^= 0x40;
        let garbled = folder.path().join("garbled.gmid");
        std::fs::write(&garbled, &flipped).unwrap();
        let error = format!("{:#}", Table::read(&garbled).unwrap_err());
        assert!(error.contains("content hash"), "{error}");

        let mut header = bytes.clone();
        header[MAGIC.len() + 8] = b'[';
        let broken = folder.path().join("header.gmid");
        std::fs::write(&broken, &header).unwrap();
        let error = format!("{:#}", Table::read(&broken).unwrap_err());
        assert!(error.contains("header is garbled"), "{error}");

        let text = folder.path().join("text.gmid");
        std::fs::write(&text, "not a table").unwrap();
        assert!(Table::read(&text).is_err());
        assert!(Table::read(&folder.path().join("missing.gmid")).is_err());
    }

    #[test]
    fn an_edited_header_is_refused() {
        let folder = tempfile::tempdir().unwrap();
        let data: Vec<f32> = vec![1.0; small_header().grid.values().unwrap()];
        let path = folder.path().join("t.gmid");
        Table::new(small_header(), data).unwrap().write(&path).unwrap();
        let bytes = std::fs::read(&path).unwrap();
        let text = String::from_utf8_lossy(&bytes).into_owned();
        let at = text.find("\"lengths_um\":[1.0,2.0]").unwrap() + "\"lengths_um\":[1.0,".len();
        let mut edited = bytes.clone();
        edited[at] = b'3';
        std::fs::write(&path, &edited).unwrap();
        let error = format!("{:#}", Table::read(&path).unwrap_err());
        assert!(error.contains("content hash"), "{error}");
    }

    #[test]
    fn a_header_past_the_address_range_is_garbled() {
        let mut header = small_header();
        let axis: Vec<f64> = (0..100_000).map(|index| index as f64).collect();
        header.grid = Grid { lengths_um: axis.clone(), vgs: axis.clone(), vds: axis.clone(), vsb: axis };
        let json = serde_json::to_vec(&header).unwrap();
        let mut bytes = MAGIC.to_vec();
        bytes.extend_from_slice(&(json.len() as u64).to_le_bytes());
        bytes.extend_from_slice(&json);
        bytes.extend_from_slice(&[0; 64]);
        let error = format!("{:#}", Table::parse(&bytes).unwrap_err());
        assert!(error.contains("garbled") && error.contains("100000 points"), "{error}");

        let huge = Grid { lengths_um: vec![0.0; 1 << 20], vgs: vec![0.0; 1 << 20], vds: vec![0.0; 1 << 20], vsb: vec![0.0; 1 << 20] };
        assert!(huge.values().unwrap_err().to_string().contains("more values than can be addressed"));
    }

    #[test]
    fn only_gm_and_gds_may_be_negative() {
        let mut data: Vec<f32> = vec![1.0; small_header().grid.values().unwrap()];
        data[GM] = -1e-12;
        data[QUANTITIES.len() + GDS] = -1e-12;
        assert!(Table::new(small_header(), data.clone()).is_ok());
        data[QUANTITIES.len() + ID] = -1.0;
        let error = Table::new(small_header(), data).unwrap_err().to_string();
        assert!(error.contains("value 8") && error.contains("id_per_um"), "{error}");
    }

    #[test]
    fn names_of_corners_devices_and_temperatures() {
        assert_eq!(Corner::parse("ss").unwrap().section(), "mos_ss");
        assert!(Corner::parse("sf").is_err());
        assert_eq!(parse_device("pmos").unwrap(), Polarity::P);
        assert!(parse_device("npn").is_err());
        assert!(parse_temperature(26).is_err());
        assert_eq!(file_name(Polarity::N, Corner::Ff, -40), "sg13_hv_nmos_ff_m40.gmid");
    }
}
