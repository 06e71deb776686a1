//! Reader for ngspice's binary raw files of real data (one plot a file).

use std::path::Path;

use anyhow::{bail, ensure, Context, Result};

#[derive(Debug, Clone)]
pub struct Plot {
    pub names: Vec<String>,
    pub points: usize,
    /// Point after point, every variable of a point together.
    pub values: Vec<f64>,
}

impl Plot {
    pub fn read(path: &Path) -> Result<Plot> {
        let bytes = std::fs::read(path).with_context(|| format!("cannot read raw file {}", path.display()))?;
        Plot::parse(&bytes).with_context(|| format!("raw file {} is not readable", path.display()))
    }

    pub fn parse(bytes: &[u8]) -> Result<Plot> {
        const MARK: &[u8] = b"Binary:\n";
        let Some(start) = bytes.windows(MARK.len()).position(|window| window == MARK) else {
            bail!("it has no binary section");
        };
        let header = std::str::from_utf8(&bytes[..start]).context("its header is not text")?;
        let mut variables = None;
        let mut points = None;
        let mut flags = None;
        let mut names = Vec::new();
        let mut listing = false;
        for line in header.lines() {
            if listing {
                let words: Vec<&str> = line.split_whitespace().collect();
                ensure!(words.len() >= 2, "variable line '{line}' is unreadable");
                ensure!(words[0].parse::<usize>().ok() == Some(names.len()), "variable line '{line}' is out of order");
                names.push(words[1].to_string());
                continue;
            }
            if let Some(value) = line.strip_prefix("No. Variables:") {
                variables = Some(value.trim().parse::<usize>().context("unreadable variable count")?);
            } else if let Some(value) = line.strip_prefix("No. Points:") {
                points = Some(value.trim().parse::<usize>().context("unreadable point count")?);
            } else if let Some(value) = line.strip_prefix("Flags:") {
                flags = Some(value.trim().to_string());
            } else if line.starts_with("Variables:") {
                listing = true;
            }
        }
        let (Some(variables), Some(points)) = (variables, points) else {
            bail!("its header lacks the variable or point count");
        };
        ensure!(flags.as_deref() == Some("real"), "it holds {} data, not real", flags.as_deref().unwrap_or("unflagged"));
        ensure!(names.len() == variables, "it lists {} variables, its header says {variables}", names.len());
        let body = &bytes[start + MARK.len()..];
        let expected = variables * points * 8;
        ensure!(body.len() == expected, "it holds {} bytes of data, {variables} variables at {points} points need {expected}", body.len());
        let values: Vec<f64> = body
            .chunks_exact(8)
            .map(|chunk| f64::from_le_bytes(chunk.try_into().expect("chunks of eight")))
            .collect();
        if let Some(index) = values.iter().position(|value| !value.is_finite()) {
            bail!("value {index} is not a number");
        }
        Ok(Plot { names, points, values })
    }

    pub fn column(&self, name: &str) -> Result<Vec<f64>> {
        let Some(index) = self.names.iter().position(|candidate| candidate == name) else {
            bail!("it has no vector {name}");
        };
        let stride = self.names.len();
        Ok((0..self.points).map(|point| self.values[point * stride + index]).collect())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn raw(points: usize, values: &[f64], flags: &str) -> Vec<u8> {
        let mut bytes = format!(
            "Title: t\nPlotname: DC transfer characteristic\nFlags: {flags}\nNo. Variables: 2\nNo. Points: {points}\nVariables:\n\t0\tv(v-sweep)\tvoltage\n\t1\ti(@n.xm0.nsg13_hv_nmos[ids])\tcurrent\nBinary:\n"
        )
        .into_bytes();
        for value in values {
            bytes.extend_from_slice(&value.to_le_bytes());
        }
        bytes
    }

    #[test]
    fn reads_columns_by_name() {
        let plot = Plot::parse(&raw(2, &[0.0, 1e-9, 0.025, 2e-9], "real")).unwrap();
        assert_eq!(plot.column("v(v-sweep)").unwrap(), vec![0.0, 0.025]);
        assert_eq!(plot.column("i(@n.xm0.nsg13_hv_nmos[ids])").unwrap(), vec![1e-9, 2e-9]);
        assert!(plot.column("v(d)").is_err());
    }

    #[test]
    fn short_complex_and_unmarked_files_are_refused() {
        assert!(Plot::parse(&raw(2, &[0.0, 1e-9, 0.025], "real")).unwrap_err().to_string().contains("bytes of data"));
        assert!(Plot::parse(&raw(1, &[0.0, 1.0], "complex")).unwrap_err().to_string().contains("complex"));
        assert!(Plot::parse(b"Title: t\n").unwrap_err().to_string().contains("no binary section"));
        assert!(Plot::parse(&raw(1, &[0.0, f64::NAN], "real")).unwrap_err().to_string().contains("not a number"));
    }
}
