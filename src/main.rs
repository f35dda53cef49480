use std::path::PathBuf;
use std::process::ExitCode;

use anyhow::Result;
use clap::{Parser, Subcommand};

use kitlock::tile::{self, TileArgs};
use kitlock::{codetime, figures, runtimes, sizing, SizeArgs};

#[derive(Parser)]
#[command(
    name = "kitlock",
    version,
    about = "Sizes DLL-locked delay-line TDCs on sky130A and ihp-sg13g2"
)]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// size the line and loop of a specification on one kit
    Size {
        /// kit name, as in kits/NAME.toml
        #[arg(long)]
        kit: String,
        /// specification file
        #[arg(long)]
        spec: PathBuf,
        /// output folder [default: build/KIT]
        #[arg(long)]
        out: Option<PathBuf>,
        /// parallel ngspice runs [default: the number of cores]
        #[arg(long, value_parser = clap::value_parser!(u32).range(1..))]
        jobs: Option<u32>,
    },
    /// print the time that a thermometer count measures
    Time {
        /// number of set elements
        #[arg(long)]
        count: u64,
        /// time of one element in ps
        #[arg(long, required_unless_present = "period_ns", conflicts_with_all = ["period_ns", "stages"])]
        lsb_ps: Option<f64>,
        /// locked line delay in ns
        #[arg(long, requires = "stages")]
        period_ns: Option<f64>,
        /// stages of the locked line
        #[arg(long, requires = "period_ns")]
        stages: Option<u64>,
        /// codes a stage, with a locked line
        #[arg(long, default_value_t = 1, requires = "period_ns")]
        interpolation: u64,
    },
    /// netlist and tile the line from the leaf cells, with its LEF
    Tile {
        /// measuring stages
        #[arg(long)]
        stages: usize,
        /// codes a stage: 1, or 2 with interpolation pairs
        #[arg(long)]
        interp: usize,
        /// dummy cells at each end
        #[arg(long)]
        dummies: usize,
        /// output folder that holds the leaf GDS, e.g. build/sky130A
        #[arg(short = 'o', long = "out")]
        out: PathBuf,
        /// kit name [default: the output folder's name]
        #[arg(long)]
        kit: Option<String>,
    },
    /// print the line figures from the crossing times of the line bench
    Figures {
        /// crossing times as the line bench writes them
        file: PathBuf,
        /// rescale the code times to a line delay of one period first
        #[arg(long)]
        rescale: bool,
    },
    /// print the wall time and core-minutes of every bench and corner of a sign-off run
    Runtimes {
        /// sign-off's result folder, e.g. build/signoff/tof64_sky130
        results: PathBuf,
    },
}

fn time(
    count: u64,
    lsb_ps: Option<f64>,
    line: Option<(f64, u64)>,
    interpolation: u64,
) -> Result<f64> {
    match (lsb_ps, line) {
        (Some(lsb), _) => codetime::measured_ps(count, lsb),
        (None, Some((period_ns, stages))) => {
            let elements = stages.checked_mul(interpolation).ok_or_else(|| {
                anyhow::anyhow!("{stages} stages times {interpolation} is too many codes")
            })?;
            codetime::line_measured_ps(count, period_ns * 1000.0, elements)
        }
        (None, None) => anyhow::bail!("give --lsb-ps, or --period-ns with --stages"),
    }
}

fn run(cli: Cli) -> Result<()> {
    match cli.command {
        Command::Size {
            kit,
            spec,
            out,
            jobs,
        } => {
            let args = SizeArgs {
                kit,
                spec,
                out,
                jobs: jobs.map(|jobs| jobs as usize),
                root: std::env::current_dir()?,
            };
            sizing::run(&args)
        }
        Command::Time {
            count,
            lsb_ps,
            period_ns,
            stages,
            interpolation,
        } => {
            let line = period_ns.zip(stages);
            let picoseconds = time(count, lsb_ps, line, interpolation)?;
            println!("{picoseconds:.3} ps ({:.6} ns)", picoseconds / 1000.0);
            Ok(())
        }
        Command::Tile {
            stages,
            interp,
            dummies,
            out,
            kit,
        } => tile::run(&TileArgs {
            stages,
            interp,
            dummies,
            out,
            kit,
            root: std::env::current_dir()?,
        }),
        Command::Figures { file, rescale } => {
            print!("{}", figures::run(&file, rescale)?);
            Ok(())
        }
        Command::Runtimes { results } => {
            print!("{}", runtimes::report(&results)?);
            Ok(())
        }
    }
}

fn main() -> ExitCode {
    let cli = Cli::parse();
    match run(cli) {
        Ok(()) => ExitCode::SUCCESS,
        Err(err) => {
            eprintln!("kitlock: {err:#}");
            ExitCode::from(1)
        }
    }
}
