use crate::equations::thermal_voltage;
use crate::error::{Error, Result};
use crate::files::{read_text, write_all_atomic};
use crate::spice::{self, Run, execute_all, model_folder, number_rows};
use std::f64::consts::PI;
use std::fmt::Write;
use std::fs;
use std::path::{Path, PathBuf};

// DEVICES AND CORNERS

pub struct Device {
    pub name: &'static str,
    pub polarity: f64, // +1 for NMOS, -1 for PMOS
    pub min_length_nm: i64,
}

/// Thick-oxide devices of the kit. The model card's valid range starts at L = 0.45 um (nmos) and 0.40 um (pmos).
pub const DEVICES: [Device; 2] = [
    Device { name: "sg13_hv_nmos", polarity: 1.0, min_length_nm: 450 },
    Device { name: "sg13_hv_pmos", polarity: -1.0, min_length_nm: 400 },
];
pub const MAX_LENGTH_NM: i64 = 10_000;
pub const GRID_NM: i64 = 5;
const MODEL_FILE: &str = "sg13g2_moshv_mod.lib";

pub const WIDTH_UM: f64 = 10.0;
pub const VDS_V: f64 = 0.9;
pub const VGS_STOP_V: f64 = 1.8;
pub const VGS_STEP_V: f64 = 0.01;
pub const POINTS: usize = 181;

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Corner {
    pub process: &'static str,
    pub temperature_c: i32,
}

/// tt, ss and ff at the three temperatures of the locked rows, so that the sizer can judge every corner at each of
/// them, and the skewed corners at 27 C.
pub const CORNERS: [Corner; 11] = [
    Corner { process: "tt", temperature_c: 27 },
    Corner { process: "ss", temperature_c: -40 },
    Corner { process: "ss", temperature_c: 85 },
    Corner { process: "ff", temperature_c: -40 },
    Corner { process: "ff", temperature_c: 85 },
    Corner { process: "sf", temperature_c: 27 },
    Corner { process: "fs", temperature_c: 27 },
    Corner { process: "tt", temperature_c: -40 },
    Corner { process: "tt", temperature_c: 85 },
    Corner { process: "ss", temperature_c: 27 },
    Corner { process: "ff", temperature_c: 27 },
];

impl Corner {
    /// `ss_85`, `ss_m40`: a name that is safe in a file name.
    pub fn label(&self) -> String {
        if self.temperature_c < 0 {
            format!("{}_m{}", self.process, -self.temperature_c)
        } else {
            format!("{}_{}", self.process, self.temperature_c)
        }
    }
}

pub fn device(name: &str) -> Result<&'static Device> {
    DEVICES.iter().find(|d| d.name == name).ok_or_else(|| {
        let known: Vec<&str> = DEVICES.iter().map(|d| d.name).collect();
        Error::option(
            "--dev",
            format!("{name} is not a thick-oxide MOS device of {} (known: {})", spice::KIT, known.join(", ")),
        )
    })
}

/// The kit's model file must still define the subcircuit, so that a renamed device fails here and not in a run.
pub fn check_kit_has(device: &Device, kit: &Path) -> Result<()> {
    let path = model_folder(kit).join(MODEL_FILE);
    let text = read_text(&path)?;
    let opening = format!(".subckt {} ", device.name);
    if !text.lines().any(|line| line.trim_start().to_ascii_lowercase().starts_with(&opening)) {
        return Err(Error::in_file(&path, format!("defines no subcircuit {}", device.name)));
    }
    Ok(())
}

// LENGTHS

/// A length in SPICE notation (0.45u, 450n, 4.5e-7), on the kit's 5 nm grid.
pub fn parse_length(text: &str, device: &Device) -> Result<i64> {
    let trimmed = text.trim();
    let (number, scale) = match trimmed.to_ascii_lowercase().chars().last() {
        Some('u') => (&trimmed[..trimmed.len() - 1], 1e3),
        Some('n') => (&trimmed[..trimmed.len() - 1], 1.0),
        _ => (trimmed, 1e9),
    };
    let value: f64 = number
        .parse()
        .ok()
        .filter(|v: &f64| v.is_finite())
        .ok_or_else(|| Error::option("--l", format!("'{text}' is not a length (for example 0.45u)")))?;
    let nm = value * scale;
    let rounded = nm.round() as i64;
    if (nm - rounded as f64).abs() > 1e-6 || rounded % GRID_NM != 0 {
        return Err(Error::option("--l", format!("'{text}' is not on the kit's {GRID_NM} nm grid")));
    }
    if rounded < device.min_length_nm {
        return Err(Error::option(
            "--l",
            format!("'{text}' is below the minimum length of {}, {}", device.name, length_text(device.min_length_nm)),
        ));
    }
    if rounded > MAX_LENGTH_NM {
        return Err(Error::option(
            "--l",
            format!("'{text}' is above the model's range, {}", length_text(MAX_LENGTH_NM)),
        ));
    }
    Ok(rounded)
}

pub fn parse_lengths(text: &str, device: &Device) -> Result<Vec<i64>> {
    let mut lengths = Vec::new();
    for part in text.split(',') {
        let length = parse_length(part, device)?;
        if lengths.contains(&length) {
            return Err(Error::option("--l", format!("'{}' is named twice", part.trim())));
        }
        lengths.push(length);
    }
    Ok(lengths)
}

/// 450 nm as `0.45u`.
pub fn length_text(nm: i64) -> String {
    let text = format!("{:.3}", nm as f64 / 1000.0);
    format!("{}u", text.trim_end_matches('0').trim_end_matches('.'))
}

/// 450 nm as `l0p45u`.
pub fn length_label(nm: i64) -> String {
    format!("l{}", length_text(nm).replace('.', "p"))
}

pub fn table_name(length_nm: i64, corner: &Corner) -> String {
    format!("{}_{}.csv", length_label(length_nm), corner.label())
}

// SWEEP DECK

const SWEEP_FILE: &str = "sweep.txt";

fn probes(device: &Device) -> Vec<String> {
    ["ids", "gm", "gds", "cgg", "cgsol", "cgdol"].iter().map(|name| format!("@n.xm.n{}[{name}]", device.name)).collect()
}

/// Title line, models, temperature and the one instance of a deck, with the drain at |VDS| = 0.9 V.
fn bench(title: &str, device: &Device, length_nm: i64, corner: &Corner, gate: &str) -> String {
    format!(
        "{title} {name}, W {WIDTH_UM} um, L {length}, corner {process} at {temperature} C\n\
         .lib cornerMOShv.lib mos_{process}\n\
         .temp {temperature}\n\
         \n\
         Vd d 0 {vds}\n\
         Vg g 0 {gate}\n\
         xm d g 0 0 {name} w={WIDTH_UM}u l={length} ng=1\n",
        process = corner.process,
        temperature = corner.temperature_c,
        vds = device.polarity * VDS_V,
        name = device.name,
        length = length_text(length_nm),
    )
}

/// One device, one length, one corner: |VGS| from 0 to 1.8 V at |VDS| = 0.9 V and VBS = 0.
pub fn sweep_deck(device: &Device, length_nm: i64, corner: &Corner) -> String {
    let probes = probes(device).join(" ");
    format!(
        "{bench}\n\
         .control\n\
         set wr_singlescale\n\
         set wr_vecnames\n\
         option numdgt=8\n\
         save {probes}\n\
         dc Vg 0 {stop} {step}\n\
         wrdata {SWEEP_FILE} {probes}\n\
         .endc\n\
         .end\n",
        bench = bench("gm/ID sweep of", device, length_nm, corner, "0"),
        stop = device.polarity * VGS_STOP_V,
        step = device.polarity * VGS_STEP_V,
    )
}

// TABLES

pub const COLUMNS: [&str; 5] = ["vgs_v", "id_per_w_a_per_m", "gm_per_id_per_v", "gm_per_gds", "ft_hz"];

#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub vgs_v: f64,
    pub id_per_w_a_per_m: f64,
    pub gm_per_id_per_v: f64,
    pub gm_per_gds: f64,
    pub ft_hz: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    pub command: String,
    pub device: String,
    pub length_um: f64,
    pub width_um: f64,
    pub process: String,
    pub temperature_c: f64,
    pub vds_v: f64,
    pub rows: Vec<Row>,
}

/// Reads the sweep that the deck wrote. fT takes Cgg as the intrinsic cgg plus both overlap capacitances.
pub fn parse_sweep(path: &Path, width_m: f64) -> Result<Vec<Row>> {
    let text = read_text(path)?;
    let (header, body) = text.split_once('\n').unwrap_or((&text, ""));
    let header: Vec<&str> = header.split_whitespace().collect();
    if header.len() != 7 {
        return Err(Error::in_file(path, format!("expected 7 columns in the header, found {}", header.len())));
    }
    let mut rows = Vec::new();
    for (number, values) in number_rows(body, 2, path)? {
        let [vgs, ids, gm, gds, cgg, cgsol, cgdol] = values.as_slice() else {
            return Err(Error::in_file(path, format!("line {number} has {} columns, not 7", values.len())));
        };
        let (ids, gm, gds) = (ids.abs(), gm.abs(), gds.abs());
        let gate = cgg + cgsol + cgdol;
        if ids <= 0.0 || gm <= 0.0 || gds <= 0.0 || gate <= 0.0 || values.iter().any(|v| !v.is_finite()) {
            return Err(Error::in_file(path, format!("line {number} has a zero or negative figure: {values:?}")));
        }
        rows.push(Row {
            vgs_v: vgs.abs(),
            id_per_w_a_per_m: ids / width_m,
            gm_per_id_per_v: gm / ids,
            gm_per_gds: gm / gds,
            ft_hz: gm / (2.0 * PI * gate),
        });
    }
    if rows.len() != POINTS {
        return Err(Error::in_file(path, format!("{} points, not {POINTS}", rows.len())));
    }
    Ok(rows)
}

impl Table {
    pub fn row_at(&self, vgs_v: f64) -> Option<&Row> {
        self.rows.iter().find(|r| (r.vgs_v - vgs_v).abs() < 1e-6)
    }

    pub fn to_csv(&self) -> String {
        let mut text = String::new();
        writeln!(text, "# generated by `{}`, do not edit", self.command).unwrap();
        writeln!(
            text,
            "# device={} l_um={} w_um={} ng=1 corner={} temperature_c={} vds_v={} vbs_v=0",
            self.device, self.length_um, self.width_um, self.process, self.temperature_c, self.vds_v
        )
        .unwrap();
        writeln!(text, "{}", COLUMNS.join(",")).unwrap();
        for row in &self.rows {
            writeln!(
                text,
                "{:.2},{:.5e},{:.5e},{:.5e},{:.5e}",
                row.vgs_v, row.id_per_w_a_per_m, row.gm_per_id_per_v, row.gm_per_gds, row.ft_hz
            )
            .unwrap();
        }
        text
    }

    /// Reads a table and holds it to what a table of a real device must obey.
    pub fn read(path: &Path) -> Result<Table> {
        let text = read_text(path)?;
        let mut lines = text.lines().enumerate();

        let command = match lines.next() {
            Some((_, line)) if line.starts_with("# generated by `") => {
                line.trim_start_matches("# generated by `").split('`').next().unwrap_or("").to_string()
            }
            _ => return Err(Error::at_key(path, "line 1", "does not name the command that wrote the table")),
        };
        let settings = match lines.next() {
            Some((_, line)) if line.starts_with("# ") => line[2..].to_string(),
            _ => return Err(Error::at_key(path, "line 2", "is not the settings line")),
        };
        let setting = |key: &str| -> Result<String> {
            settings
                .split_whitespace()
                .find_map(|pair| pair.strip_prefix(&format!("{key}=")).map(str::to_string))
                .ok_or_else(|| Error::at_key(path, "line 2", format!("has no {key}")))
        };
        let number = |key: &str| -> Result<f64> {
            let value = setting(key)?;
            value
                .parse::<f64>()
                .ok()
                .filter(|v| v.is_finite())
                .ok_or_else(|| Error::at_key(path, "line 2", format!("{key}={value} is not a number")))
        };
        let mut table = Table {
            command,
            device: setting("device")?,
            length_um: number("l_um")?,
            width_um: number("w_um")?,
            process: setting("corner")?,
            temperature_c: number("temperature_c")?,
            vds_v: number("vds_v")?,
            rows: Vec::new(),
        };

        let header: Vec<&str> = match lines.next() {
            Some((_, line)) => line.split(',').map(str::trim).collect(),
            None => return Err(Error::at_key(path, "line 3", "no column header")),
        };
        for column in COLUMNS {
            if !header.contains(&column) {
                return Err(Error::at_key(path, "line 3", format!("has no column {column}")));
            }
        }
        if header.len() != COLUMNS.len() {
            return Err(Error::at_key(path, "line 3", format!("has {} columns, not {}", header.len(), COLUMNS.len())));
        }
        let position = |name: &str| header.iter().position(|h| *h == name).unwrap();

        for (index, line) in lines {
            let key = format!("line {}", index + 1);
            let fields: Vec<&str> = line.split(',').map(str::trim).collect();
            if fields.len() != COLUMNS.len() {
                return Err(Error::at_key(path, &key, format!("has {} fields, not {}", fields.len(), COLUMNS.len())));
            }
            let value = |name: &str| -> Result<f64> {
                let field = fields[position(name)];
                field
                    .parse::<f64>()
                    .ok()
                    .filter(|v| v.is_finite())
                    .ok_or_else(|| Error::at_key(path, &key, format!("{name} '{field}' is not a number")))
            };
            table.rows.push(Row {
                vgs_v: value("vgs_v")?,
                id_per_w_a_per_m: value("id_per_w_a_per_m")?,
                gm_per_id_per_v: value("gm_per_id_per_v")?,
                gm_per_gds: value("gm_per_gds")?,
                ft_hz: value("ft_hz")?,
            });
        }
        table.hold(path)?;
        Ok(table)
    }

    /// At least two rows, |VGS| and ID/W rising, every figure positive, gm/ID never above 1/VT.
    pub fn hold(&self, path: &Path) -> Result<()> {
        if self.rows.len() < 2 {
            return Err(Error::in_file(path, format!("{} rows, too few for a table", self.rows.len())));
        }
        let bound = 1.0 / thermal_voltage(self.temperature_c).map_err(|e| Error::in_file(path, e.to_string()))?;
        for (index, row) in self.rows.iter().enumerate() {
            let key = format!("line {}", index + 4);
            if row.id_per_w_a_per_m <= 0.0 || row.gm_per_id_per_v <= 0.0 || row.gm_per_gds <= 0.0 || row.ft_hz <= 0.0 {
                return Err(Error::at_key(path, &key, "has a zero or negative figure"));
            }
            if row.gm_per_id_per_v > bound {
                return Err(Error::at_key(
                    path,
                    &key,
                    format!(
                        "gm/ID {} /V at |VGS| {} V is above 1/VT = {:.4} /V at {} C, which no MOS device reaches",
                        row.gm_per_id_per_v, row.vgs_v, bound, self.temperature_c
                    ),
                ));
            }
            if index > 0 {
                let before = &self.rows[index - 1];
                if row.vgs_v <= before.vgs_v {
                    return Err(Error::at_key(path, &key, format!("|VGS| {} V does not rise", row.vgs_v)));
                }
                if row.id_per_w_a_per_m <= before.id_per_w_a_per_m {
                    return Err(Error::at_key(path, &key, format!("ID/W does not rise at |VGS| {} V", row.vgs_v)));
                }
            }
        }
        Ok(())
    }
}

// THE GMID COMMAND

pub struct Request<'a> {
    pub device: &'a Device,
    pub lengths_nm: Vec<i64>,
    pub out: PathBuf,
    pub work: PathBuf,
    pub jobs: usize,
}

pub fn command_text(device: &Device, lengths_nm: &[i64]) -> String {
    let lengths: Vec<String> = lengths_nm.iter().map(|l| length_text(*l)).collect();
    format!("grip-rail gmid --dev {} --l {}", device.name, lengths.join(","))
}

/// Runs every length at every corner and writes the tables only when every run has succeeded.
pub fn generate(request: &Request, kit: &Path) -> Result<Vec<PathBuf>> {
    check_kit_has(request.device, kit)?;
    let command = command_text(request.device, &request.lengths_nm);
    let mut runs = Vec::new();
    let mut plan = Vec::new();
    for &length in &request.lengths_nm {
        for corner in &CORNERS {
            let name = table_name(length, corner);
            let folder = request.work.join(request.device.name).join(name.trim_end_matches(".csv"));
            runs.push(Run::new(folder, sweep_deck(request.device, length, corner)));
            plan.push((length, *corner, name));
        }
    }

    let width_m = WIDTH_UM * 1e-6;
    let results = execute_all(&runs, request.jobs, kit, |run, _| parse_sweep(&run.folder.join(SWEEP_FILE), width_m));
    let mut tables = Vec::new();
    let mut failures = Vec::new();
    for (result, (length, corner, name)) in results.into_iter().zip(plan) {
        match result {
            Ok(rows) => tables.push((
                name,
                Table {
                    command: command.clone(),
                    device: request.device.name.to_string(),
                    length_um: length as f64 / 1000.0,
                    width_um: WIDTH_UM,
                    process: corner.process.to_string(),
                    temperature_c: f64::from(corner.temperature_c),
                    vds_v: VDS_V,
                    rows,
                },
            )),
            Err(error) => failures.push(error.to_string()),
        }
    }
    if !failures.is_empty() {
        return Err(Error::new(format!(
            "{} of {} runs failed, so no table was written:\n  {}",
            failures.len(),
            runs.len(),
            failures.join("\n  ")
        )));
    }
    for (name, table) in &tables {
        table.hold(Path::new(name))?;
    }
    let folder = request.out.join(request.device.name);
    let files: Vec<(PathBuf, String)> =
        tables.iter().map(|(name, table)| (folder.join(name), table.to_csv())).collect();
    write_all_atomic(&files)?;
    Ok(files.into_iter().map(|(path, _)| path).collect())
}

// SECOND OPINION

pub const OPINION_LENGTH_NM: i64 = 450;
pub const OPINION_CORNER: Corner = Corner { process: "tt", temperature_c: 27 };
pub const OPINION_VGS_V: f64 = 0.9;
pub const CURRENT_TOLERANCE: f64 = 0.01;
pub const FT_TOLERANCE: f64 = 0.10;
const AC_FREQUENCY_HZ: f64 = 1e3;

const GM_STEP_V: f64 = 0.005;

/// ID from an operating point, gm as the slope of the drain current over +/-5 mV, and Cgg from the gate current
/// of a 1 kHz AC run, so that neither gm nor Cgg comes from the model's own operating-point values. The tight
/// tolerances keep the solver's error in the difference of two currents well under the 1 % limit.
pub fn opinion_deck(device: &Device) -> String {
    let sign = device.polarity;
    format!(
        "{bench}\
         .options reltol=1e-7 abstol=1e-16 vntol=1e-10\n\
         \n\
         .control\n\
         op\n\
         let id = abs(i(Vd))\n\
         print id\n\
         dc Vg {low} {high} {step}\n\
         let current = i(Vd)\n\
         let gm = abs(current[2] - current[0]) / {span}\n\
         print gm\n\
         ac lin 1 {AC_FREQUENCY_HZ} {AC_FREQUENCY_HZ}\n\
         let cgg = abs(imag(i(Vg))) / (2 * pi * {AC_FREQUENCY_HZ})\n\
         print cgg\n\
         .endc\n\
         .end\n",
        bench = bench(
            "Second opinion on the gm/ID table of",
            device,
            OPINION_LENGTH_NM,
            &OPINION_CORNER,
            &format!("dc {} ac 1", sign * OPINION_VGS_V)
        ),
        low = sign * (OPINION_VGS_V - GM_STEP_V),
        high = sign * (OPINION_VGS_V + GM_STEP_V),
        step = sign * GM_STEP_V,
        span = 2.0 * GM_STEP_V,
    )
}

#[derive(Debug, Clone, PartialEq)]
pub struct Opinion {
    pub id_a: f64,
    pub gm_s: f64,
    pub cgg_f: f64,
}

impl Opinion {
    pub fn ft_hz(&self) -> f64 {
        self.gm_s / (2.0 * PI * self.cgg_f)
    }
}

pub fn relative_error(value: f64, reference: f64) -> f64 {
    (value - reference).abs() / reference.abs()
}

/// One line a figure, `PASS` or `FAIL`, comparing the table's row at |VGS| = 0.9 V with the second opinion.
pub fn compare(table: &Table, opinion: &Opinion, name: &str) -> Vec<(bool, String)> {
    let Some(row) = table.row_at(OPINION_VGS_V) else {
        return vec![(false, format!("{name}: no row at |VGS| = {OPINION_VGS_V} V"))];
    };
    let id_a = row.id_per_w_a_per_m * table.width_um * 1e-6;
    let gm_s = row.gm_per_id_per_v * id_a;
    let figures = [
        ("id", id_a, opinion.id_a, CURRENT_TOLERANCE, "A"),
        ("gm", gm_s, opinion.gm_s, CURRENT_TOLERANCE, "S"),
        ("ft", row.ft_hz, opinion.ft_hz(), FT_TOLERANCE, "Hz"),
    ];
    figures
        .iter()
        .map(|(figure, table_value, second, tolerance, unit)| {
            let error = relative_error(*table_value, *second);
            let passed = error.is_finite() && error <= *tolerance;
            let verdict = if passed { "PASS" } else { "FAIL" };
            (
                passed,
                format!(
                    "{verdict} {name} {figure}: table {table_value:.5e} {unit}, second opinion {second:.5e} {unit}, \
                     {:.2} % (limit {:.0} %)",
                    error * 100.0,
                    tolerance * 100.0
                ),
            )
        })
        .collect()
}

pub struct CheckReport {
    pub lines: Vec<(bool, String)>,
}

impl CheckReport {
    pub fn passed(&self) -> bool {
        !self.lines.is_empty() && self.lines.iter().all(|(passed, _)| *passed)
    }
}

/// Reads every table under `folder` and runs the second opinion for each device whose tables are there.
pub fn check_tables(folder: &Path, work: &Path, kit: Option<&Path>) -> Result<CheckReport> {
    let mut lines = Vec::new();
    let mut devices = Vec::new();
    for device in &DEVICES {
        let device_folder = folder.join(device.name);
        if !device_folder.is_dir() {
            continue;
        }
        devices.push(device);
        let mut paths: Vec<PathBuf> = fs::read_dir(&device_folder)
            .map_err(|e| Error::in_file(&device_folder, format!("cannot read: {e}")))?
            .filter_map(|entry| entry.ok().map(|e| e.path()))
            .filter(|path| path.extension().is_some_and(|e| e == "csv"))
            .collect();
        paths.sort();
        if paths.is_empty() {
            lines.push((false, format!("FAIL {}: no tables", device_folder.display())));
        }
        for path in paths {
            match Table::read(&path) {
                Ok(table) => lines.push((true, format!("PASS {} reads ({} rows)", path.display(), table.rows.len()))),
                Err(error) => lines.push((false, format!("FAIL {error}"))),
            }
        }
    }
    if devices.is_empty() {
        return Err(Error::in_file(folder, "holds no table folder of a known device"));
    }

    let kit = match kit {
        Some(kit) => kit.to_path_buf(),
        None => spice::kit_root()?,
    };
    for device in devices {
        let path = folder.join(device.name).join(table_name(OPINION_LENGTH_NM, &OPINION_CORNER));
        let name = format!("{}/{}", device.name, table_name(OPINION_LENGTH_NM, &OPINION_CORNER));
        let table = match Table::read(&path) {
            Ok(table) => table,
            Err(error) => {
                lines.push((false, format!("FAIL second opinion has no table to compare: {error}")));
                continue;
            }
        };
        let run = Run::new(work.join(device.name), opinion_deck(device));
        let opinion = run.execute(&kit).and_then(|log| {
            let figures = spice::figures(&log, &run.folder)?;
            Ok(Opinion {
                id_a: spice::figure(&figures, "id", &run.folder)?,
                gm_s: spice::figure(&figures, "gm", &run.folder)?,
                cgg_f: spice::figure(&figures, "cgg", &run.folder)?,
            })
        });
        match opinion {
            Ok(opinion) => lines.extend(compare(&table, &opinion, &name)),
            Err(error) => lines.push((false, format!("FAIL second opinion of {name}: {error}"))),
        }
    }
    Ok(CheckReport { lines })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn nmos() -> &'static Device {
        device("sg13_hv_nmos").unwrap()
    }

    #[test]
    fn lengths_parse_in_spice_notation() {
        assert_eq!(parse_length("0.45u", nmos()).unwrap(), 450);
        assert_eq!(parse_length("450n", nmos()).unwrap(), 450);
        assert_eq!(parse_length("2e-6", nmos()).unwrap(), 2000);
        assert_eq!(parse_length("10u", nmos()).unwrap(), 10_000);
        assert_eq!(parse_lengths("0.45u,1u,2u", nmos()).unwrap(), vec![450, 1000, 2000]);
        assert_eq!(length_label(450), "l0p45u");
        assert_eq!(length_label(1000), "l1u");
        assert_eq!(length_label(1500), "l1p5u");
    }

    #[test]
    fn lengths_off_the_kit_are_refused() {
        for text in ["0.44u", "0.4u", "10.005u", "0.452u", "abc", "", "1uu", "nanu"] {
            let error = parse_length(text, nmos()).unwrap_err().to_string();
            assert!(error.starts_with("--l:"), "{text}: {error}");
        }
        assert_eq!(parse_length("0.4u", device("sg13_hv_pmos").unwrap()).unwrap(), 400);
        assert!(parse_length("0.395u", device("sg13_hv_pmos").unwrap()).is_err());
        assert!(parse_lengths("1u,1000n", nmos()).is_err());
    }

    #[test]
    fn unknown_device_is_refused_by_name() {
        let error = device("nokit_nmos").err().unwrap().to_string();
        assert!(error.contains("--dev") && error.contains("nokit_nmos"), "{error}");
    }

    #[test]
    fn corner_labels_are_file_safe() {
        let labels: Vec<String> = CORNERS.iter().map(Corner::label).collect();
        assert_eq!(
            labels,
            ["tt_27", "ss_m40", "ss_85", "ff_m40", "ff_85", "sf_27", "fs_27", "tt_m40", "tt_85", "ss_27", "ff_27"]
        );
    }

    #[test]
    fn pmos_deck_sweeps_negative() {
        let deck = sweep_deck(device("sg13_hv_pmos").unwrap(), 400, &CORNERS[2]);
        assert!(deck.contains("Vd d 0 -0.9"), "{deck}");
        assert!(deck.contains("dc Vg 0 -1.8 -0.01"), "{deck}");
        assert!(deck.contains(".lib cornerMOShv.lib mos_ss"));
        assert!(deck.contains(".temp 85"));
        assert!(deck.contains("l=0.4u"));
    }

    fn table(gm_per_id: f64) -> Table {
        let rows = (0..3)
            .map(|i| Row {
                vgs_v: 0.8 + 0.1 * f64::from(i),
                id_per_w_a_per_m: 10.0 * f64::from(i + 1),
                gm_per_id_per_v: gm_per_id,
                gm_per_gds: 50.0,
                ft_hz: 1e9,
            })
            .collect();
        Table {
            command: "test".into(),
            device: "sg13_hv_nmos".into(),
            length_um: 0.45,
            width_um: 10.0,
            process: "tt".into(),
            temperature_c: 27.0,
            vds_v: 0.9,
            rows,
        }
    }

    #[test]
    fn written_table_reads_back_equal() {
        let folder = tempfile::tempdir().unwrap();
        let path = folder.path().join("t.csv");
        let written = table(10.0);
        fs::write(&path, written.to_csv()).unwrap();
        assert_eq!(Table::read(&path).unwrap(), written);
    }

    #[test]
    fn second_opinion_limits_are_one_and_ten_percent() {
        let table = table(10.0);
        let id = 20.0 * 10e-6;
        let gm = 10.0 * id;
        let cgg = gm / (2.0 * PI * 1e9);
        let verdicts = |opinion: Opinion| -> Vec<bool> {
            compare(&table, &opinion, "t").into_iter().map(|(passed, _)| passed).collect()
        };
        assert_eq!(verdicts(Opinion { id_a: id, gm_s: gm, cgg_f: cgg }), [true, true, true]);
        assert_eq!(verdicts(Opinion { id_a: id * 1.0098, gm_s: gm, cgg_f: cgg }), [true, true, true]);
        assert_eq!(verdicts(Opinion { id_a: id * 1.0102, gm_s: gm, cgg_f: cgg }), [false, true, true]);
        assert_eq!(verdicts(Opinion { id_a: id / 1.0102, gm_s: gm, cgg_f: cgg }), [false, true, true]);
        assert_eq!(verdicts(Opinion { id_a: id, gm_s: gm * 1.0102, cgg_f: cgg * 1.0102 }), [true, false, true]);
        assert_eq!(verdicts(Opinion { id_a: id, gm_s: gm, cgg_f: cgg * 1.098 }), [true, true, true]);
        assert_eq!(verdicts(Opinion { id_a: id, gm_s: gm, cgg_f: cgg / 1.108 }), [true, true, true]);
        assert_eq!(verdicts(Opinion { id_a: id, gm_s: gm, cgg_f: cgg * 1.102 }), [true, true, false]);
        assert_eq!(verdicts(Opinion { id_a: id, gm_s: gm, cgg_f: cgg / 1.112 }), [true, true, false]);
        assert_eq!(verdicts(Opinion { id_a: id, gm_s: gm, cgg_f: 0.0 }), [true, true, false]);
    }

    fn sweep(lines: &[&str]) -> Result<Vec<Row>> {
        let folder = tempfile::tempdir().unwrap();
        let path = folder.path().join(SWEEP_FILE);
        let mut text = " v-sweep ids gm gds cgg cgsol cgdol\n".to_string();
        for line in lines {
            text.push_str(line);
            text.push('\n');
        }
        fs::write(&path, text).unwrap();
        parse_sweep(&path, 10e-6)
    }

    #[test]
    fn unparsable_sweeps_are_refused() {
        let good = " 9.0e-01 1.14e-04 7.84e-04 2.01e-05 1.12e-14 4.07e-15 3.92e-15";
        let rows = vec![good; POINTS];
        let parsed = sweep(&rows).unwrap();
        assert!((parsed[0].id_per_w_a_per_m - 11.4).abs() < 1e-9);
        assert!((parsed[0].ft_hz - 7.84e-4 / (2.0 * PI * 1.919e-14)).abs() < 1.0);

        let short = vec![good; POINTS - 1];
        assert!(sweep(&short).unwrap_err().to_string().contains("180 points"));
        let mut garbled = rows.clone();
        garbled[7] = " 9.0e-01 1.14e-04 nonsense 2.01e-05 1.12e-14 4.07e-15 3.92e-15";
        assert!(sweep(&garbled).unwrap_err().to_string().contains("line 9 does not parse"));
        let mut dead = rows.clone();
        dead[0] = " 0.0 0.0 7.84e-04 2.01e-05 1.12e-14 4.07e-15 3.92e-15";
        assert!(sweep(&dead).unwrap_err().to_string().contains("zero or negative"));
        let mut narrow = rows;
        narrow[3] = " 9.0e-01 1.14e-04 7.84e-04";
        assert!(sweep(&narrow).unwrap_err().to_string().contains("3 columns"));
    }

    #[test]
    fn missing_row_fails_the_comparison() {
        let mut table = table(10.0);
        table.rows.retain(|r| (r.vgs_v - 0.9).abs() > 1e-6);
        let lines = compare(&table, &Opinion { id_a: 1.0, gm_s: 1.0, cgg_f: 1.0 }, "t");
        assert!(!lines[0].0 && lines[0].1.contains("no row"));
    }
}
