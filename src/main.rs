use std::path::PathBuf;
use std::process::ExitCode;

use anyhow::Result;
use clap::{Parser, Subcommand};

use argyle_sizer::design::Design;
use argyle_sizer::layout::{self, gds};
use argyle_sizer::{lef, netlist};

#[derive(Parser)]
#[command(name = "argyle-sizer", version, about = "Sizes the line driver and writes its views")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Write one SPICE file a subcircuit
    Netlist {
        #[arg(default_value = "designs/line_driver.toml")]
        design: PathBuf,
        #[arg(long, default_value = "build/netlist/line_driver")]
        out: PathBuf,
    },
    /// Draw the devices from the kit's PCells and assemble the GDS
    Layout {
        #[arg(default_value = "designs/line_driver.toml")]
        design: PathBuf,
        #[arg(long, default_value = "build/gds")]
        out: PathBuf,
        #[arg(long, default_value = "layout/pcells.py")]
        script: PathBuf,
    },
    /// Write the LEF abstract of a built GDS
    Lef {
        #[arg(default_value = "designs/line_driver.toml")]
        design: PathBuf,
        #[arg(long, default_value = "build/gds")]
        gds: PathBuf,
        #[arg(long, default_value = "build/lef")]
        out: PathBuf,
    },
}

fn run(cli: Cli) -> Result<()> {
    match cli.command {
        Command::Netlist { design, out } => {
            let parsed = Design::load(&design)?;
            for path in netlist::write(&parsed, &design.display().to_string(), &out)? {
                println!("wrote {}", path.display());
            }
        }
        Command::Layout { design, out, script } => {
            let parsed = Design::load(&design)?;
            let built = layout::build(&parsed, &script, &out)?;
            for line in &built.report {
                println!("{line}");
            }
            println!("wrote {}", built.gds.display());
        }
        Command::Lef { design, gds: folder, out } => {
            let parsed = Design::load(&design)?;
            let cell = &parsed.output_pair.cell;
            let flat = gds::read_flat(&folder.join(format!("{cell}.gds")), cell)?;
            let path = out.join(format!("{cell}.lef"));
            lef::write(&flat, &netlist::OUTPUT_PAIR_PORTS, &path)?;
            println!("wrote {}", path.display());
        }
    }
    Ok(())
}

fn main() -> ExitCode {
    match run(Cli::parse()) {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("argyle-sizer: {error:#}");
            ExitCode::FAILURE
        }
    }
}
