use std::path::PathBuf;
use std::process::ExitCode;

use anyhow::{bail, ensure, Context};
use clap::{Parser, Subcommand};
use praxsize::cells::Polarity;
use praxsize::gmid::lookup::significant;
use praxsize::gmid::{self, table, Bias, Tables};
use praxsize::kit::{Kit, KIT_NAME};
use praxsize::sizing::classab;
use praxsize::sizing::gain::gain_requirement;
use praxsize::sizing::miller::{self, MillerDesign};

#[derive(Parser)]
#[command(name = "praxsize", about = "gm/ID sizing and typed cell views on IHP SG13G2")]
struct Cli {
    /// Process kit under $PDK_ROOT
    #[arg(long, default_value = KIT_NAME, global = true)]
    kit: String,
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Write the netlist, GDS and LEF of every cell in a design file
    Emit {
        /// Design files, read in order; a later file may place cells of an earlier one
        #[arg(long, default_value = "design/first_cells.toml")]
        design: Vec<PathBuf>,
        /// The biquad's arrays, for the feedback networks of the benches
        #[arg(long)]
        biquad: Option<PathBuf>,
        #[arg(long, default_value = "build")]
        out: PathBuf,
    },
    /// Size the class-AB op-amp from the tables and write its devices, figures and cells
    Size {
        #[arg(long, default_value = "design/classab_opamp.toml")]
        design: PathBuf,
        #[arg(long, default_value = "build/tables")]
        tables: PathBuf,
        #[arg(long, default_value = "build/sizing")]
        out: PathBuf,
        #[arg(long, default_value = "ngspice")]
        ngspice: String,
    },
    /// Sweep the thick-oxide devices in ngspice and write the gm/ID tables
    Tables {
        #[arg(long, default_value = "build/tables")]
        out: PathBuf,
        /// Workers, each running one ngspice process (default: the cores this process may use)
        #[arg(short = 'j', long, allow_negative_numbers = true)]
        jobs: Option<i64>,
        #[arg(long, default_value = "ngspice")]
        ngspice: String,
        /// Only these devices (nmos, pmos)
        #[arg(long = "device")]
        devices: Vec<String>,
        /// Only these corners (tt, ss, ff)
        #[arg(long = "corner")]
        corners: Vec<String>,
        /// Only these temperatures in C (-40, 27, 125)
        #[arg(long = "temp", allow_negative_numbers = true)]
        temperatures: Vec<i32>,
        /// Sweep again even where a matching table exists
        #[arg(long)]
        force: bool,
    },
    /// Look up one operating point in the tables
    Lookup {
        #[arg(long, default_value = "build/tables")]
        tables: PathBuf,
        #[arg(long)]
        device: String,
        #[arg(long, default_value = "tt")]
        corner: String,
        #[arg(long, default_value_t = 27, allow_negative_numbers = true)]
        temp: i32,
        #[arg(long, allow_hyphen_values = true)]
        l_um: f64,
        #[arg(long, allow_hyphen_values = true)]
        vds: f64,
        #[arg(long, default_value_t = 0.0, allow_hyphen_values = true)]
        vsb: f64,
        #[arg(long, allow_hyphen_values = true)]
        gm_id: Option<f64>,
        #[arg(long, allow_hyphen_values = true)]
        vgs: Option<f64>,
        /// Drain current per um of width, in A
        #[arg(long, allow_hyphen_values = true)]
        id_per_um: Option<f64>,
        /// The ngspice whose version the tables must name
        #[arg(long, default_value = "ngspice")]
        ngspice: String,
    },
    /// Print the least op-amp DC gain for a closed-loop gain, feedback factor and accuracy
    GainReq {
        #[arg(long, allow_hyphen_values = true)]
        gain: f64,
        #[arg(long, allow_hyphen_values = true)]
        beta: f64,
        #[arg(long, allow_negative_numbers = true)]
        bits: i64,
    },
    /// Size the two-stage Miller op-amp from the tables and compare the hand model with ngspice
    Miller {
        #[arg(long)]
        design: PathBuf,
        #[arg(long, default_value = "build/tables")]
        tables: PathBuf,
        #[arg(long, default_value = "build/miller")]
        out: PathBuf,
        /// Bench deck to run at tt, 27 C and ss, 125 C
        #[arg(long)]
        bench: Option<PathBuf>,
        #[arg(long, default_value = "ngspice")]
        ngspice: String,
    },
}

fn run(cli: Cli) -> anyhow::Result<()> {
    // the gain requirement is arithmetic and needs no kit
    if let Command::GainReq { gain, beta, bits } = cli.command {
        ensure!(gain.is_finite() && gain >= 1.0, "--gain = {gain}: a closed-loop gain must be at least 1");
        ensure!(beta.is_finite() && beta > 0.0 && beta <= 1.0, "--beta = {beta}: a feedback factor must be above 0 and at most 1");
        ensure!((1..=128).contains(&bits), "--bits = {bits} must lie between 1 and 128");
        println!("{}", gain_requirement(gain, beta, bits as u32)?);
        return Ok(());
    }
    let kit = Kit::open(&cli.kit)?;
    match cli.command {
        Command::Emit { design, biquad, out } => {
            let written = praxsize::blocks::emit(&kit, &design, biquad.as_deref(), &out)?;
            for path in written {
                println!("wrote {}", path.display());
            }
        }
        Command::Tables { out, jobs, ngspice, devices, corners, temperatures, force } => {
            for temperature in &temperatures {
                table::parse_temperature(*temperature).context("--temp")?;
            }
            let mut options = gmid::run::Options::new(&out);
            if let Some(jobs) = jobs {
                ensure!(jobs >= 1, "--jobs = {jobs} must be at least 1");
                options.workers = usize::try_from(jobs)?;
            }
            options.ngspice = ngspice;
            options.force = force;
            if !devices.is_empty() {
                options.devices = devices.iter().map(|text| table::parse_device(text)).collect::<anyhow::Result<_>>()?;
            }
            if !corners.is_empty() {
                options.corners = corners.iter().map(|text| gmid::Corner::parse(text)).collect::<anyhow::Result<_>>()?;
            }
            if !temperatures.is_empty() {
                options.temperatures = temperatures;
            }
            eprintln!("tables: {} workers, into {}", options.workers, out.display());
            let done = gmid::run::build(&kit, &options, |line| eprintln!("{line}"))?;
            println!("tables: {} ready in {}", done.len(), out.display());
        }
        Command::Lookup { tables, device, corner, temp, l_um, vds, vsb, gm_id, vgs, id_per_um, ngspice } => {
            let bias = match (gm_id, vgs, id_per_um) {
                (Some(value), None, None) => Bias::GmId(value),
                (None, Some(value), None) => Bias::Vgs(value),
                (None, None, Some(value)) => Bias::IdPerUm(value),
                _ => bail!("give exactly one of --gm-id, --vgs and --id-per-um"),
            };
            let device = table::parse_device(&device)?;
            let corner = gmid::Corner::parse(&corner)?;
            table::parse_temperature(temp).context("--temp")?;
            let grid = table::Grid::plan(&kit, device)?;
            on_axis("--l-um", l_um, &grid.lengths_um, "um")?;
            on_axis("--vds", vds, &grid.vds, "V")?;
            on_axis("--vsb", vsb, &grid.vsb, "V")?;
            match bias {
                Bias::GmId(value) => positive("--gm-id", value)?,
                Bias::Vgs(value) => on_axis("--vgs", value, &grid.vgs, "V")?,
                Bias::IdPerUm(value) => positive("--id-per-um", value)?,
            }
            let point = Tables::open_with(&tables, &kit, &ngspice)?.lookup(device, corner, temp, l_um, vds, vsb, bias)?;
            println!("device   {} at {}, {temp} C", device.model(), corner.name());
            println!("L        {l_um} um, VDS {vds} V, VSB {vsb} V");
            println!("VGS      {:.4} V", point.vgs);
            println!("ID/W     {:.4e} A/um", point.id_per_um);
            println!("gm/ID    {} /V", significant(point.gm_id, 4));
            println!("gds/ID   {} /V", significant(point.gds_id, 4));
            println!("gm/gds   {}", significant(point.gm_gds, 4));
            println!("fT       {:.4e} Hz", point.ft_hz);
            println!("Cgg/W    {} fF/um", significant(point.cgg_per_um * 1e15, 4));
            println!("Cgd/W    {} fF/um", significant(point.cgd_per_um * 1e15, 4));
            println!("Cdd/W    {} fF/um", significant(point.cdd_per_um * 1e15, 4));
            println!("VDSsat   {:.4} V", point.vdsat);
            println!("Vth      {:.4} V", point.vth);
        }
        Command::Size { design, tables, out, ngspice } => {
            let started = std::time::Instant::now();
            let parsed = classab::Design::read(&design)?;
            let tables = Tables::open_with(&tables, &kit, &ngspice)?;
            let mut progress = |line: &str| println!("size: {line}");
            let sizing = classab::size(&kit, &tables, &parsed, &design, &ngspice, &out.join("run"), &mut progress)?;
            let written = classab::write(&sizing, &design, &out)?;
            for path in written {
                println!("wrote {}", path.display());
            }
            println!("size: done in {:.1} s", started.elapsed().as_secs_f64());
        }
        Command::GainReq { .. } => unreachable!("answered before the kit is opened"),
        Command::Miller { design: path, tables, out, bench, ngspice } => {
            // every input is read before anything is sized or written
            let design = MillerDesign::read(&path)?;
            let deck = bench.as_deref().map(miller::bench_deck).transpose()?;
            let tables = Tables::open_with(&tables, &kit, &ngspice)?;
            let points = [(gmid::Corner::Tt, 27), (gmid::Corner::Ss, 125)];
            if deck.is_some() {
                for (corner, temp_c) in points {
                    for device in [Polarity::N, Polarity::P] {
                        tables.table(device, corner, temp_c)?;
                    }
                }
            }

            let sizing = miller::size(&tables, &design).with_context(|| format!("design file {}", path.display()))?;
            for device in &sizing.devices {
                println!("{}  W = {} um  L = {} um  ng = {}", device.name, device.w_um, device.l_um, device.fingers);
            }
            println!("Cc = {:.3} pF, IREF = {:.3} uA", sizing.cc_f * 1e12, sizing.iref_a * 1e6);
            let (written, rows) = miller::write(&tables, &kit, &sizing, deck.as_deref(), &points, &out, &ngspice)?;
            for file in written {
                println!("wrote {}", file.display());
            }
            if deck.is_some() {
                print!("{}", miller::table(&rows));
            }
        }
    }
    Ok(())
}

fn positive(option: &str, value: f64) -> anyhow::Result<()> {
    ensure!(value.is_finite() && value > 0.0, "{option} = {value} must be positive");
    Ok(())
}

/// A value that the tables must hold: from the first to the last point of the axis, with the slack
/// the lookup allows for an end point summed in floating point.
fn on_axis(option: &str, value: f64, axis: &[f64], unit: &str) -> anyhow::Result<()> {
    let (first, last) = (axis[0], axis[axis.len() - 1]);
    let slack = 1e-9 * (last - first).abs().max(1.0);
    let round = |end: f64| (end * 1e6).round() / 1e6;
    ensure!(
        value.is_finite() && value >= first - slack && value <= last + slack,
        "{option} = {value} {unit} lies outside the tables, which run from {} to {} {unit}",
        round(first),
        round(last)
    );
    Ok(())
}

fn main() -> ExitCode {
    match run(Cli::parse()) {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("praxsize: {error:#}");
            ExitCode::FAILURE
        }
    }
}
