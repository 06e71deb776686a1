//! `praxsize tables`: one ngspice process a device, corner and temperature, shared among workers.

use std::collections::HashMap;
use std::fs::{File, OpenOptions, TryLockError};
use std::io::{Read, Write};
use std::os::unix::process::CommandExt;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::sync::atomic::{AtomicBool, Ordering};
use std::sync::Mutex;
use std::time::Instant;

use anyhow::{anyhow, bail, ensure, Context, Result};

use crate::cells::Polarity;
use crate::kit::Kit;

use super::deck;
use super::raw::Plot;
use super::table::{self, Corner, Grid, Header, Table, QUANTITIES, WIDTH_UM};

const MODEL_LIBRARY: &str = "libs.tech/ngspice/models/cornerMOShv.lib";
const MODEL_FILES: [&str; 4] = [
    "libs.tech/ngspice/models/cornerMOShv.lib",
    "libs.tech/ngspice/models/sg13g2_moshv_mod.lib",
    "libs.tech/ngspice/models/sg13g2_moshv_parm.lib",
    "libs.tech/ngspice/osdi/psp103.osdi",
];

#[derive(Debug, Clone)]
pub struct Options {
    pub out: PathBuf,
    pub workers: usize,
    pub ngspice: String,
    pub devices: Vec<Polarity>,
    pub corners: Vec<Corner>,
    pub temperatures: Vec<i32>,
    /// Rebuild even where a matching table exists.
    pub force: bool,
}

impl Options {
    pub fn new(out: &Path) -> Options {
        Options {
            out: out.to_path_buf(),
            workers: default_workers(),
            ngspice: "ngspice".into(),
            devices: vec![Polarity::N, Polarity::P],
            corners: Corner::ALL.to_vec(),
            temperatures: table::TEMPERATURES.to_vec(),
            force: false,
        }
    }
}

/// The cores this process may run on (taskset is honoured).
pub fn default_workers() -> usize {
    std::thread::available_parallelism().map(|count| count.get()).unwrap_or(1)
}

#[derive(Debug, Clone)]
pub struct Job {
    pub device: Polarity,
    pub corner: Corner,
    pub temp_c: i32,
}

impl Job {
    fn label(&self) -> String {
        format!("{} {} {} C", self.device.model(), self.corner.name(), self.temp_c)
    }

    fn folder(&self, out: &Path) -> PathBuf {
        out.join("run").join(format!("{}_{}_{}", self.device.model(), self.corner.name(), table::temperature_tag(self.temp_c)))
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Outcome {
    Built,
    Reused,
}

/// What every table of this kit and simulator must carry in its header.
#[derive(Debug, Clone)]
pub struct Provenance {
    pub kit: String,
    pub model_hash: String,
    pub ngspice: String,
}

impl Provenance {
    pub fn of(kit: &Kit, ngspice: &str) -> Result<Provenance> {
        Ok(Provenance { kit: kit.name.clone(), model_hash: model_hash(kit)?, ngspice: ngspice_version(ngspice)? })
    }

    /// The header that `praxsize tables` writes today for one device, corner and temperature.
    pub fn expected(&self, device: Polarity, corner: Corner, temp_c: i32, grid: &Grid) -> Header {
        let job = Job { device, corner, temp_c };
        self.header(&job, grid, &deck::text(device, corner, temp_c, grid))
    }

    fn header(&self, job: &Job, grid: &Grid, deck: &str) -> Header {
        Header {
            kit: self.kit.clone(),
            model_library: MODEL_LIBRARY.into(),
            model_hash: self.model_hash.clone(),
            ngspice: self.ngspice.clone(),
            deck_hash: format!("{:016x}", super::fnv64(deck.as_bytes())),
            device: job.device.model().into(),
            corner: job.corner,
            temp_c: job.temp_c,
            width_um: WIDTH_UM,
            quantities: QUANTITIES.iter().map(|name| name.to_string()).collect(),
            grid: grid.clone(),
            hash: String::new(),
        }
    }
}

/// Hash of the model files the sweep reads, so a changed kit rebuilds and refuses old tables.
pub fn model_hash(kit: &Kit) -> Result<String> {
    let mut contents = Vec::new();
    for file in MODEL_FILES {
        let path = kit.root.join(file);
        contents.push(std::fs::read(&path).with_context(|| format!("cannot read model file {}", path.display()))?);
    }
    let parts: Vec<&[u8]> = contents.iter().map(Vec::as_slice).collect();
    Ok(format!("{:016x}", super::fnv64_parts(&parts)))
}

/// The version word ngspice prints, such as "ngspice-45".
pub fn ngspice_version(ngspice: &str) -> Result<String> {
    let output = Command::new(ngspice)
        .arg("-v")
        .stdin(Stdio::null())
        .output()
        .with_context(|| format!("cannot start {ngspice}"))?;
    ensure!(output.status.success(), "{ngspice} -v failed ({})", output.status);
    let text = String::from_utf8_lossy(&output.stdout);
    text.split_whitespace()
        .find(|word| word.starts_with("ngspice-"))
        .map(str::to_string)
        .ok_or_else(|| anyhow!("{ngspice} -v printed no ngspice version"))
}

/// Ties a child process to the thread that starts it: the kernel kills the child when that thread
/// ends, so an interrupted praxsize leaves no ngspice behind.
pub fn end_with_parent(command: &mut Command) {
    let parent = std::process::id() as libc::pid_t;
    // SAFETY: prctl and getppid are async-signal-safe, as pre_exec requires
    unsafe {
        command.pre_exec(move || {
            if libc::prctl(libc::PR_SET_PDEATHSIG, libc::SIGKILL) != 0 {
                return Err(std::io::Error::last_os_error());
            }
            // praxsize may have gone between the fork and the prctl
            if libc::getppid() != parent {
                return Err(std::io::Error::other("praxsize ended before ngspice started"));
            }
            Ok(())
        });
    }
}

/// Holds a table folder for one run. The lock is the kernel's, so it goes with the process
/// however the process ends.
fn hold(out: &Path) -> Result<File> {
    std::fs::create_dir_all(out).with_context(|| format!("cannot create {}", out.display()))?;
    let path = out.join(".lock");
    let mut file = OpenOptions::new()
        .read(true)
        .write(true)
        .create(true)
        .truncate(false)
        .open(&path)
        .with_context(|| format!("cannot open {}", path.display()))?;
    match file.try_lock() {
        Ok(()) => {}
        Err(TryLockError::WouldBlock) => {
            let mut holder = String::new();
            let _ = file.read_to_string(&mut holder);
            bail!("table folder {} is held by another praxsize tables run ({}); it is refused until that run ends", out.display(), holder.trim());
        }
        Err(TryLockError::Error(error)) => return Err(error).with_context(|| format!("cannot lock {}", path.display())),
    }
    file.set_len(0)?;
    file.write_all(format!("pid {}\n", std::process::id()).as_bytes())?;
    Ok(file)
}

/// Builds every table asked for; a table whose header matches is reused.
pub fn build(kit: &Kit, options: &Options, mut progress: impl FnMut(&str) + Send) -> Result<Vec<(Job, Outcome)>> {
    ensure!(options.workers >= 1, "at least one worker is needed");
    let _lock = hold(&options.out)?;
    let provenance = Provenance::of(kit, &options.ngspice)?;
    let mut grids = HashMap::new();
    for device in &options.devices {
        grids.insert(*device, Grid::plan(kit, *device)?);
    }
    let mut jobs = Vec::new();
    for device in &options.devices {
        for corner in &options.corners {
            for temp_c in &options.temperatures {
                jobs.push(Job { device: *device, corner: *corner, temp_c: table::parse_temperature(*temp_c)? });
            }
        }
    }
    let total = jobs.len();
    let queue = Mutex::new(jobs.into_iter().rev().collect::<Vec<_>>());
    let done = Mutex::new(Vec::new());
    let failed = AtomicBool::new(false);
    let first_error: Mutex<Option<anyhow::Error>> = Mutex::new(None);
    let progress = Mutex::new(&mut progress);
    let started = Instant::now();

    std::thread::scope(|scope| {
        for _ in 0..options.workers.min(total.max(1)) {
            scope.spawn(|| loop {
                if failed.load(Ordering::SeqCst) {
                    return;
                }
                let Some(job) = queue.lock().unwrap().pop() else { return };
                let grid = &grids[&job.device];
                let begun = Instant::now();
                match run_job(kit, &job, grid, &provenance, options) {
                    Ok(outcome) => {
                        let mut finished = done.lock().unwrap();
                        finished.push((job.clone(), outcome));
                        let word = if outcome == Outcome::Reused { "reused" } else { "built" };
                        (progress.lock().unwrap())(&format!(
                            "tables: {}/{total} {} {word} in {:.1} s ({:.0} s so far)",
                            finished.len(),
                            job.label(),
                            begun.elapsed().as_secs_f64(),
                            started.elapsed().as_secs_f64()
                        ));
                    }
                    Err(error) => {
                        failed.store(true, Ordering::SeqCst);
                        first_error.lock().unwrap().get_or_insert(error);
                        return;
                    }
                }
            });
        }
    });
    if let Some(error) = first_error.into_inner().unwrap() {
        return Err(error);
    }
    Ok(done.into_inner().unwrap())
}

fn run_job(kit: &Kit, job: &Job, grid: &Grid, provenance: &Provenance, options: &Options) -> Result<Outcome> {
    let deck = deck::text(job.device, job.corner, job.temp_c, grid);
    let expected = provenance.header(job, grid, &deck);
    let target = table::path(&options.out, job.device, job.corner, job.temp_c);
    if !options.force && target.exists() {
        if let Ok(existing) = Table::read(&target) {
            let mut header = existing.header.clone();
            header.hash.clear();
            if header == expected {
                return Ok(Outcome::Reused);
            }
        }
    }

    // run folder
    let folder = job.folder(&options.out);
    if folder.exists() {
        std::fs::remove_dir_all(&folder).with_context(|| format!("cannot clear {}", folder.display()))?;
    }
    std::fs::create_dir_all(&folder).with_context(|| format!("cannot create {}", folder.display()))?;
    kit.write_spiceinit(&folder)?;
    std::fs::write(folder.join("sweep.sp"), &deck)?;
    let log_path = folder.join("ngspice.log");
    let log = File::create(&log_path)?;
    let mut command = Command::new(&options.ngspice);
    end_with_parent(&mut command);
    let status = command
        .args(["-b", "sweep.sp"])
        .current_dir(&folder)
        .env("PDK", &provenance.kit)
        .env("OMP_NUM_THREADS", "1")
        .stdin(Stdio::null())
        .stdout(log.try_clone()?)
        .stderr(log)
        .status()
        .with_context(|| format!("cannot start {} for {}", options.ngspice, job.label()))?;
    if !status.success() {
        bail!("ngspice failed on {} ({status}); see {}", job.label(), log_path.display());
    }
    let data = collect(job, grid, &folder).with_context(|| format!("ngspice run of {} is incomplete; see {}", job.label(), log_path.display()))?;
    let table = Table::new(expected, data).with_context(|| format!("table of {}", job.label()))?;
    table.write(&target)?;
    for output in deck::outputs(grid) {
        let _ = std::fs::remove_file(folder.join(output.file));
    }
    let _ = std::fs::remove_file(folder.join(deck::CONSTANTS_FILE));
    Ok(Outcome::Built)
}

/// Strips ngspice's i(...) or v(...) around a saved name.
fn bare(name: &str) -> &str {
    for prefix in ["i(", "v("] {
        if let Some(inner) = name.strip_prefix(prefix).and_then(|rest| rest.strip_suffix(')')) {
            return inner;
        }
    }
    name
}

fn collect(job: &Job, grid: &Grid, folder: &Path) -> Result<Vec<f32>> {
    let (lengths, vsbs, vdss, vgss) = (grid.lengths_um.len(), grid.vsb.len(), grid.vds.len(), grid.vgs.len());
    let quantities = QUANTITIES.len();
    let low = grid.vds.iter().filter(|vds| **vds <= table::VDS_LOW.1 + 1e-9).count();
    let mut data = vec![f32::NAN; grid.values()?];
    let saved = |name: &str| deck::SAVED.iter().position(|quantity| *quantity == name).expect("every quantity is saved");
    let [ids, gm, gds, cgg, cgd, cdd, cgsol, cgdol, cjd, vth, vdsat] =
        ["ids", "gm", "gds", "cgg", "cgd", "cdd", "cgsol", "cgdol", "cjd", "vth", "vdss"].map(saved);
    let constants = Plot::read(&folder.join(deck::CONSTANTS_FILE))?;
    ensure!(constants.points == 1, "{} holds {} points, not one", deck::CONSTANTS_FILE, constants.points);
    let gate_bulk = (0..lengths)
        .map(|length| {
            let name = deck::vector(job.device, length, deck::GATE_BULK);
            let values = constants.column(&name).with_context(|| deck::CONSTANTS_FILE)?;
            ensure!(values[0] >= 0.0, "{}: {name} is {}", deck::CONSTANTS_FILE, values[0]);
            Ok(values[0])
        })
        .collect::<Result<Vec<f64>>>()?;
    let sign = if job.device == Polarity::N { 1.0 } else { -1.0 };
    for output in deck::outputs(grid) {
        let plot = Plot::read(&folder.join(&output.file))?;
        let (first_vds, count) = if output.high { (low, vdss - low) } else { (0, low) };
        ensure!(plot.points == count * vgss, "{} holds {} points, not {}", output.file, plot.points, count * vgss);
        let columns: HashMap<&str, usize> = plot.names.iter().enumerate().map(|(index, name)| (bare(name), index)).collect();
        let column = |name: &str| -> Result<Vec<f64>> {
            let index = *columns.get(name).ok_or_else(|| anyhow!("{} has no vector {name}", output.file))?;
            plot.column(&plot.names[index])
        };

        // the axes ngspice actually swept must be the grid's
        let sweep = plot.column(&plot.names[0])?;
        let drain = column("d")?;
        let body = column("b")?;
        for point in 0..plot.points {
            let (vds_index, vgs_index) = (first_vds + point / vgss, point % vgss);
            let axes = [
                ("VGS", sign * sweep[point], grid.vgs[vgs_index]),
                ("VDS", sign * drain[point], grid.vds[vds_index]),
                ("VSB", -sign * body[point], grid.vsb[output.vsb]),
            ];
            for (axis, swept, planned) in axes {
                ensure!((swept - planned).abs() < 1e-6, "{} point {point}: {axis} is {swept}, the grid has {planned}", output.file);
            }
        }

        for length in 0..lengths {
            let series: Vec<Vec<f64>> =
                deck::SAVED.iter().map(|quantity| column(&deck::vector(job.device, length, quantity))).collect::<Result<_>>()?;
            for point in 0..plot.points {
                let (vds_index, vgs_index) = (first_vds + point / vgss, point % vgss);
                let base = (((length * vsbs + output.vsb) * vdss + vds_index) * vgss + vgs_index) * quantities;
                let per_um = |value: f64| (value / WIDTH_UM) as f32;
                let value = |quantity: usize| series[quantity][point];
                data[base + table::ID] = per_um(value(ids).abs());
                data[base + table::GM] = per_um(value(gm));
                data[base + table::GDS] = per_um(value(gds));
                data[base + table::CGG] = per_um(value(cgg) + value(cgsol) + value(cgdol) + gate_bulk[length]);
                data[base + table::CGD] = per_um(value(cgd) + value(cgdol));
                data[base + table::CDD] = per_um(value(cdd) + value(cgdol) + value(cjd));
                data[base + table::VTH] = value(vth).abs() as f32;
                data[base + table::VDSAT] = value(vdsat).abs() as f32;
            }
        }
    }
    if data.iter().any(|value| value.is_nan()) {
        bail!("some grid points were not swept");
    }
    Ok(data)
}
