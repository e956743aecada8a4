use std::path::PathBuf;
use std::process::ExitCode;

use anyhow::Result;
use clap::{Parser, Subcommand};

use argyle_sizer::design::Design;
use argyle_sizer::layout::{self, gds};
use argyle_sizer::{agree, lef, model, netlist, tables};

#[derive(Parser)]
#[command(name = "argyle-sizer", version, about = "Sizes the line driver and writes its views")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Write one SPICE file a subcircuit from the description and the sizing
    Netlist {
        #[arg(default_value = "designs/line_driver.toml")]
        design: PathBuf,
        #[arg(long, default_value = "build/line_driver/sizing.json")]
        sizing: PathBuf,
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
    /// Draw the cells below line_driver that the row writer knows, from the built netlist
    Cells {
        #[arg(default_value = "designs/line_driver.toml")]
        design: PathBuf,
        #[arg(long, default_value = "build/netlist/line_driver")]
        netlist: PathBuf,
        #[arg(long, default_value = "build/line_driver/sizing.json")]
        sizing: PathBuf,
        #[arg(long, default_value = "build/gds")]
        out: PathBuf,
        #[arg(long, default_value = "layout/pcells.py")]
        script: PathBuf,
    },
    /// Read the output pair back from its GDS: finger and dummy nets and the output line
    CheckLayout {
        #[arg(default_value = "designs/line_driver.toml")]
        design: PathBuf,
        #[arg(long, default_value = "build/gds")]
        gds: PathBuf,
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
    /// Sweep the kit's devices in ngspice at every corner into gm/ID tables
    Tables {
        #[arg(long, default_value = "designs/tables.toml")]
        grid: PathBuf,
        #[arg(long, default_value = "build/tables")]
        out: PathBuf,
        #[arg(long, default_value = "build/tables/run")]
        run: PathBuf,
        /// ngspice runs at once, one thread each
        #[arg(long, default_value_t = 1)]
        jobs: usize,
    },
    /// Size every device of the driver from the description and the tables
    Size {
        #[arg(default_value = "designs/line_driver.toml")]
        design: PathBuf,
        #[arg(long, default_value = "build/tables")]
        tables: PathBuf,
        #[arg(long, default_value = "build/line_driver")]
        out: PathBuf,
    },
    /// Write doc/tables.rst and its charts from the built tables
    Summary {
        #[arg(long, default_value = "designs/tables.toml")]
        grid: PathBuf,
        #[arg(long, default_value = "build/tables")]
        tables: PathBuf,
        #[arg(long, default_value = "build/doc")]
        out: PathBuf,
    },
    /// Set the model's loop crossovers, second poles and closed-loop bandwidths beside those measured by sign-off
    Agree {
        #[arg(long, default_value = "build/signoff/line_driver/spec/values.csv")]
        values: PathBuf,
        #[arg(long, default_value = "build/line_driver/sizing.json")]
        sizing: PathBuf,
        #[arg(long, default_value = "benches")]
        benches: PathBuf,
    },
}

// exit status of a sizing that ran but left targets unmet
const UNMET: u8 = 2;

// exit status of an agreement table that was made and holds misses
const MISSES: u8 = 2;

fn run(cli: Cli) -> Result<ExitCode> {
    match cli.command {
        Command::Netlist { design, sizing, out } => {
            let parsed = Design::load(&design)?;
            let driver = netlist::read_sizing(&sizing)?;
            let source = format!("{} and {}", design.display(), sizing.display());
            for path in netlist::write(&parsed, &driver, &source, &out)? {
                println!("wrote {}", path.display());
            }
            let files = netlist::files(&parsed, &driver, &source)?;
            println!("{} MOS instances, one a finger", netlist::mos_instances(&files));
        }
        Command::Layout { design, out, script } => {
            let parsed = Design::load(&design)?;
            let built = layout::build(&parsed, &script, &out)?;
            for line in &built.report {
                println!("{line}");
            }
            println!("wrote {}", built.gds.display());
        }
        Command::Cells { design, netlist: folder, sizing, out, script } => {
            let parsed = Design::load(&design)?;
            let currents = netlist::read_currents(&sizing)?;
            let built = layout::build_cells(&parsed, &script, &folder, &currents, &out)?;
            for line in &built.report {
                println!("{line}");
            }
            for name in layout::ROW_CELLS {
                println!("wrote {}", out.join(format!("{name}.gds")).display());
            }
        }
        Command::CheckLayout { design, gds: folder } => {
            let parsed = Design::load(&design)?;
            let path = folder.join(format!("{}.gds", parsed.output_pair.cell));
            for line in layout::check(&parsed, &path)? {
                println!("{line}");
            }
        }
        Command::Lef { design, gds: folder, out } => {
            let parsed = Design::load(&design)?;
            let cell = &parsed.output_pair.cell;
            let flat = gds::read_flat(&folder.join(format!("{cell}.gds")), cell)?;
            let path = out.join(format!("{cell}.lef"));
            lef::write(&flat, &netlist::OUTPUT_PAIR_PORTS, &path)?;
            println!("wrote {}", path.display());
        }
        Command::Tables { grid, out, run, jobs } => {
            let parsed = tables::Grid::load(&grid)?;
            let comments = vec![
                format!(
                    "generated by argyle-sizer {} tables from {}",
                    env!("CARGO_PKG_VERSION"),
                    grid.display()
                ),
                tables::kit_stamp()?,
                format!("swept with {}", argyle_sizer::ngspice::version()?),
            ];
            let started = std::time::Instant::now();
            for line in tables::build(&parsed, &out, &run, jobs, &comments)? {
                println!("{line}");
            }
            println!("tables built in {:.1} s with {jobs} jobs", started.elapsed().as_secs_f64());
        }
        Command::Size { design, tables: folder, out } => {
            let parsed = Design::load(&design)?;
            let tables = tables::lookup::Tables::open(&folder)?;
            let sizer = model::sizer::Sizer::new(&parsed, &tables)?;
            let sizing = sizer.size()?;
            let margins = model::sensitivity::node_margins(&sizer, &sizing.driver, &sizing.evaluation)?;
            let rows = model::report::device_rows(
                &sizing.driver,
                &sizing.evaluation.nominal_point,
                parsed.bias.nominal_ua,
            );
            print!("{}", model::report::text(&sizing, &rows, &margins));
            std::fs::create_dir_all(&out)?;
            let path = out.join("sizing.json");
            let file = model::report::SizingFile {
                generator: format!("argyle-sizer {} size", env!("CARGO_PKG_VERSION")),
                description: design.display().to_string(),
                met: sizing.met(),
                devices: rows,
                sizing: &sizing,
                node_margins: &margins,
            };
            std::fs::write(&path, serde_json::to_string_pretty(&file)? + "\n")?;
            println!("wrote {}", path.display());
            let tables_path = out.join("sizing.rst");
            std::fs::write(&tables_path, model::report::rst(&sizing, &file.devices, &margins, &design.display().to_string()))?;
            println!("wrote {}", tables_path.display());
            if !sizing.met() {
                eprintln!("argyle-sizer: the sizing leaves targets unmet, listed above with the best figure reached");
                return Ok(ExitCode::from(UNMET));
            }
        }
        Command::Summary { grid, tables: folder, out } => {
            let parsed = tables::Grid::load(&grid)?;
            for path in tables::summary::write(&parsed, &folder, &grid.display().to_string(), &out)? {
                println!("wrote {}", path.display());
            }
        }
        Command::Agree {
            values,
            sizing,
            benches,
        } => {
            let table = agree::compare(&values, &sizing, &benches)?;
            print!("{}", table.text());
            if table.misses() > 0 {
                eprintln!(
                    "argyle-sizer: {} of {} pairs are more than {:.0} % apart",
                    table.misses(),
                    table.pairs.len(),
                    agree::TOLERANCE * 100.0
                );
                return Ok(ExitCode::from(MISSES));
            }
        }
    }
    Ok(ExitCode::SUCCESS)
}

fn main() -> ExitCode {
    match run(Cli::parse()) {
        Ok(code) => code,
        Err(error) => {
            eprintln!("argyle-sizer: {error:#}");
            ExitCode::FAILURE
        }
    }
}
