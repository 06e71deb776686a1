use std::path::PathBuf;
use std::process::ExitCode;

use clap::{Parser, Subcommand};
use praxsize::kit::{Kit, KIT_NAME};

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
        #[arg(long, default_value = "design/first_cells.toml")]
        design: PathBuf,
        #[arg(long, default_value = "build")]
        out: PathBuf,
    },
}

fn run(cli: Cli) -> anyhow::Result<()> {
    let kit = Kit::open(&cli.kit)?;
    match cli.command {
        Command::Emit { design, out } => {
            let written = praxsize::blocks::emit(&kit, &design, &out)?;
            for path in written {
                println!("wrote {}", path.display());
            }
        }
    }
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
