use clap::{Parser, Subcommand};
use grip_rail::check;
use grip_rail::error::{Error, Result};
use grip_rail::files::write_atomic;
use grip_rail::gmid;
use grip_rail::layout::{DeviceCell, library, write_library};
use grip_rail::netlist;
use grip_rail::npn;
use grip_rail::place::{Pattern, Placement, default_device_names, parse_ratio};
use grip_rail::spice;
use grip_rail::{report, size};
use std::path::PathBuf;
use std::process::ExitCode;

#[derive(Parser)]
#[command(name = "grip-rail", about = "Sizing tool and array compiler for microwatt regulators on IHP SG13G2")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Tile a device array and write its placement record
    Tile {
        #[command(subcommand)]
        kind: TileKind,
    },
    /// Write the raw GDS cell of a placement record (device cells come from the merge)
    Gds {
        cell: String,
        #[arg(long, default_value = "build/place")]
        place: PathBuf,
        #[arg(long, default_value = "build/devices")]
        devices: PathBuf,
        #[arg(long, default_value = "build/cells")]
        out: PathBuf,
    },
    /// Write the SPICE subcircuit of a placement record
    Netlist {
        cell: String,
        #[arg(long, default_value = "build/place")]
        place: PathBuf,
        #[arg(long, default_value = "build/netlist")]
        out: PathBuf,
    },
    /// gm/ID, gm/gds and fT tables of a thick-oxide MOS device at every sizing corner
    Gmid {
        #[arg(long)]
        dev: String,
        /// Channel lengths, comma separated (0.45u,1u,2u)
        #[arg(long)]
        l: String,
        #[arg(long, default_value = "tests/cases/gmid")]
        out: PathBuf,
        /// Parent of the run folders, one a deck
        #[arg(long, default_value = "build/runs/gmid")]
        work: PathBuf,
        /// Parallel ngspice runs (default: the cores)
        #[arg(long)]
        jobs: Option<usize>,
    },
    /// Size a block from its design choices and the locked limits
    Size {
        #[command(subcommand)]
        kind: SizeKind,
    },
    /// Own checks on built views
    Check {
        #[command(subcommand)]
        kind: CheckKind,
    },
}

#[derive(Subcommand)]
enum TileKind {
    /// Common-centroid npn13G2 array, one instance a unit
    Npn {
        #[arg(long)]
        ratio: String,
        #[arg(long, default_value = "centroid")]
        pattern: String,
        #[arg(long, default_value_t = 1, allow_negative_numbers = true)]
        dummies: i64,
        /// Instances per ratio unit
        #[arg(long, default_value_t = 1, allow_negative_numbers = true)]
        units: i64,
        #[arg(long, default_value = "npn_ptat")]
        name: String,
        /// Device names in ratio order (default Q3,Q4 or Q3,Q4,Q1,Q2)
        #[arg(long, value_delimiter = ',')]
        devices: Option<Vec<String>>,
        #[arg(long, default_value = "build/place")]
        out: PathBuf,
    },
}

#[derive(Subcommand)]
enum SizeKind {
    /// Every device of the regulator: npn_core, sref_ota, ecm, pass and startup, with Cc and the budgets
    Ldo {
        #[arg(long, default_value = "spec/ldo.toml")]
        spec: PathBuf,
        #[arg(long, default_value = "signoff/ldo.limits.toml")]
        limits: PathBuf,
        #[arg(long, default_value = "tests/cases/gmid")]
        tables: PathBuf,
        #[arg(long, default_value = "build/sizing/ldo.json")]
        json: PathBuf,
        #[arg(long, default_value = "doc/sizing.md")]
        doc: PathBuf,
        /// Choose Cc, the OTA mirrors' step and MN1's gate target over the whole loop, and write them with their report
        #[arg(long)]
        search: bool,
        /// The search's choices, which the sizing reads
        #[arg(long, default_value = "spec/ldo_search.toml")]
        search_file: PathBuf,
        /// The search's report
        #[arg(long, default_value = "doc/search.md")]
        search_doc: PathBuf,
        /// Parent of the run folders, one a deck (default build/runs/size, or build/runs/search with --search)
        #[arg(long)]
        work: Option<PathBuf>,
        /// Parallel ngspice runs (default: the cores)
        #[arg(long)]
        jobs: Option<usize>,
    },
}

#[derive(Subcommand)]
enum CheckKind {
    /// The tiler's own rule on a built cell (sites, devices, centroid, neighbours, guard ring)
    Tile {
        gds: PathBuf,
        /// Placement record (default build/place/TOP.json)
        #[arg(long)]
        place: Option<PathBuf>,
    },
    /// Reads every gm/ID table and compares one row of each device with a separate ngspice run
    Gmid {
        tables: PathBuf,
        #[arg(long, default_value = "build/runs/gmid-check")]
        work: PathBuf,
    },
}

fn main() -> ExitCode {
    let cli = Cli::parse();
    match run(cli.command) {
        Ok(code) => code,
        Err(error) => {
            eprintln!("grip-rail: {error}");
            ExitCode::FAILURE
        }
    }
}

fn run(command: Command) -> Result<ExitCode> {
    match command {
        Command::Tile { kind: TileKind::Npn { ratio, pattern, dummies, units, name, devices, out } } => {
            let ratio = parse_ratio(&ratio)?;
            if Pattern::parse(&pattern)? != Pattern::Centroid {
                return Err(Error::option("--pattern", format!("npn arrays are tiled as centroid, not {pattern}")));
            }
            if dummies < 0 {
                return Err(Error::option("--dummies", format!("{dummies} is below 0")));
            }
            if units < 1 {
                return Err(Error::option("--units", format!("{units} is below 1")));
            }
            let names = devices.unwrap_or_else(|| default_device_names(ratio.len()));
            let text: Vec<String> = ratio.iter().map(u32::to_string).collect();
            let command = format!(
                "grip-rail tile npn --ratio {} --pattern centroid --dummies {dummies} --units {units} --name {name}",
                text.join(":")
            );
            let placement = npn::placement(&name, &command, &ratio, units as u32, dummies as u32, &names)?;
            placement.write(&out.join(format!("{name}.json")))?;
            Ok(ExitCode::SUCCESS)
        }
        Command::Gds { cell, place, devices, out } => {
            let placement = Placement::read(&place.join(format!("{cell}.json")))?;
            let [variant] = placement.variants.as_slice() else {
                return Err(Error::new(format!("{cell}: the npn array takes exactly one device variant")));
            };
            let device_path = devices.join(format!("{}.json", variant.name));
            let device = DeviceCell::read(&device_path)?;
            let drawn = npn::draw(&placement, &device, &device_path)?;
            write_library(&library(vec![drawn.cell]), &out.join(format!("{cell}.gds")))?;
            Ok(ExitCode::SUCCESS)
        }
        Command::Netlist { cell, place, out } => {
            let record = place.join(format!("{cell}.json"));
            let placement = Placement::read(&record)?;
            let text = netlist::subcircuit(&placement, &npn::PINS, &record.display().to_string())?;
            write_atomic(&out.join(format!("{cell}.spice")), text.as_bytes())?;
            Ok(ExitCode::SUCCESS)
        }
        Command::Gmid { dev, l, out, work, jobs } => {
            let device = gmid::device(&dev)?;
            let lengths_nm = gmid::parse_lengths(&l, device)?;
            let jobs = jobs.unwrap_or_else(spice::default_jobs);
            if jobs == 0 {
                return Err(Error::option("--jobs", "must be 1 or more"));
            }
            let kit = spice::kit_root()?;
            let request = gmid::Request { device, lengths_nm, out, work, jobs };
            for path in gmid::generate(&request, &kit)? {
                println!("wrote {}", path.display());
            }
            Ok(ExitCode::SUCCESS)
        }
        Command::Size {
            kind: SizeKind::Ldo { spec, limits, tables, json, doc, search, search_file, search_doc, work, jobs },
        } => {
            let jobs = jobs.unwrap_or_else(spice::default_jobs);
            if jobs == 0 {
                return Err(Error::option("--jobs", "must be 1 or more"));
            }
            let kit = spice::kit_root()?;
            let work =
                work.unwrap_or_else(|| PathBuf::from(if search { "build/runs/search" } else { "build/runs/size" }));
            let request = size::Request {
                command: format!("grip-rail size ldo --spec {}", spec.display()),
                spec_path: spec,
                limits_path: limits,
                tables,
                work,
                jobs,
                search_path: search_file,
                search_doc,
            };
            if search {
                let found = size::search::search_ldo(&request, &kit)?;
                report::search::write(&found, &request.search_path, &request.search_doc)?;
                println!("wrote {} and {}", request.search_path.display(), request.search_doc.display());
                println!("{}", report::search::summary(&found));
            } else {
                let sizing = size::size_ldo(&request, &kit)?;
                report::write(&sizing, &json, &doc)?;
                println!("wrote {} and {}", json.display(), doc.display());
                println!("{}", report::summary(&sizing));
            }
            Ok(ExitCode::SUCCESS)
        }
        Command::Check { kind: CheckKind::Gmid { tables, work } } => {
            let report = gmid::check_tables(&tables, &work, None)?;
            for (_, line) in &report.lines {
                println!("{line}");
            }
            let verdict = if report.passed() { "meet" } else { "miss" };
            println!("{} {verdict} the table rules and the second opinion", tables.display());
            Ok(if report.passed() { ExitCode::SUCCESS } else { ExitCode::FAILURE })
        }
        Command::Check { kind: CheckKind::Tile { gds, place } } => {
            let report = check::check_tile(&gds, place.as_deref())?;
            for line in &report.lines {
                println!("{line}");
            }
            println!(
                "{} {}",
                report.cell,
                if report.passed() { "meets the tiler's rule" } else { "misses the tiler's rule" }
            );
            Ok(if report.passed() { ExitCode::SUCCESS } else { ExitCode::FAILURE })
        }
    }
}
