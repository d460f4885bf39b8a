use crate::core::{CoreArray, Divider, Segments, core_netlist, segment_chain, temperature_label};
use crate::error::{Error, Result};
use crate::gmid::{self, Table};
use crate::kit::nanometres;
use crate::spice::{Run, figure, figures, number_rows};
use std::collections::BTreeMap;
use std::f64::consts::TAU;
use std::fmt::Write;
use std::path::{Path, PathBuf};
use std::sync::{Arc, Mutex};

// GM/ID TABLES

/// The committed gm/ID tables, read once each.
pub struct Tables {
    pub folder: PathBuf,
    cache: Mutex<BTreeMap<PathBuf, Arc<Table>>>,
}

impl Tables {
    pub fn new(folder: &Path) -> Tables {
        Tables { folder: folder.to_path_buf(), cache: Mutex::new(BTreeMap::new()) }
    }

    pub fn path(&self, device: &str, length_um: f64, process: &str, temperature_c: i32) -> PathBuf {
        let length_nm = (length_um * 1000.0).round() as i64;
        let temperature = temperature_label(temperature_c);
        self.folder.join(device).join(format!("{}_{process}_{temperature}.csv", gmid::length_label(length_nm)))
    }

    pub fn table(&self, device: &str, length_um: f64, process: &str, temperature_c: i32) -> Result<Arc<Table>> {
        let path = self.path(device, length_um, process, temperature_c);
        if let Some(table) = self.cache.lock().unwrap().get(&path) {
            return Ok(Arc::clone(table));
        }
        if !path.is_file() {
            return Err(Error::in_file(
                &path,
                format!(
                    "no gm/ID table for {device} at L = {length_um} um, {process}, {temperature_c} C (make gmid writes them)"
                ),
            ));
        }
        let table = Table::read(&path)?;
        if table.device != device || (table.length_um - length_um).abs() > 1e-6 {
            return Err(Error::in_file(&path, format!("holds {} at L = {} um", table.device, table.length_um)));
        }
        let table = Arc::new(table);
        self.cache.lock().unwrap().insert(path, Arc::clone(&table));
        Ok(table)
    }

    /// Operating point of a device of the given width carrying the given current.
    pub fn point(
        &self,
        device: &str,
        width_um: f64,
        length_um: f64,
        process: &str,
        temperature_c: i32,
        current_a: f64,
    ) -> Result<Point> {
        let table = self.table(device, length_um, process, temperature_c)?;
        let density = current_a / (width_um * 1e-6);
        interpolate(&table, density)
            .ok_or_else(|| {
                Error::in_file(
                    &self.path(device, length_um, process, temperature_c),
                    format!("ID/W of {density:.4e} A/m ({current_a:.3e} A in {width_um} um) lies outside the table"),
                )
            })
            .map(|row| Point::new(row, current_a))
    }
}

/// A table row at one current density, between two measured rows.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Interpolated {
    pub vgs_v: f64,
    pub gm_per_id_per_v: f64,
    pub gm_per_gds: f64,
    pub ft_hz: f64,
}

/// Linear in the logarithm of ID/W, which follows the exponential below threshold.
pub fn interpolate(table: &Table, id_per_w: f64) -> Option<Interpolated> {
    if !(id_per_w.is_finite() && id_per_w > 0.0) {
        return None;
    }
    let rows = &table.rows;
    let index = rows
        .windows(2)
        .position(|pair| pair[0].id_per_w_a_per_m <= id_per_w && id_per_w <= pair[1].id_per_w_a_per_m)?;
    let (a, b) = (&rows[index], &rows[index + 1]);
    let t = (id_per_w / a.id_per_w_a_per_m).ln() / (b.id_per_w_a_per_m / a.id_per_w_a_per_m).ln();
    let mix = |x: f64, y: f64| x + t * (y - x);
    Some(Interpolated {
        vgs_v: mix(a.vgs_v, b.vgs_v),
        gm_per_id_per_v: mix(a.gm_per_id_per_v, b.gm_per_id_per_v),
        gm_per_gds: mix(a.gm_per_gds, b.gm_per_gds),
        ft_hz: mix(a.ft_hz, b.ft_hz),
    })
}

/// What a device does at its operating point, from the table.
#[derive(Debug, Clone, Copy, PartialEq, serde::Serialize, serde::Deserialize)]
pub struct Point {
    pub current_a: f64,
    pub vgs_v: f64,
    pub gm_per_id_per_v: f64,
    pub gm_s: f64,
    pub gds_s: f64,
    pub gate_farad: f64,
    pub vdsat_v: f64,
}

impl Point {
    fn new(row: Interpolated, current_a: f64) -> Point {
        let gm = row.gm_per_id_per_v * current_a;
        Point {
            current_a,
            vgs_v: row.vgs_v,
            gm_per_id_per_v: row.gm_per_id_per_v,
            gm_s: gm,
            gds_s: gm / row.gm_per_gds,
            gate_farad: gm / (TAU * row.ft_hz),
            vdsat_v: 2.0 / row.gm_per_id_per_v,
        }
    }
}

// DEVICES

#[derive(Debug, Clone, PartialEq, serde::Serialize, serde::Deserialize)]
pub struct Mos {
    pub model: String,
    pub width_um: f64,
    pub length_um: f64,
    pub fingers: u32,
}

pub const MAX_FINGER_UM: f64 = 10.0;
pub const MIN_WIDTH_UM: f64 = 0.3;
pub const WIDTH_STEP_UM: f64 = 0.05;
const WIDEST_UM: f64 = 100.0;

impl Mos {
    pub fn new(model: &str, width_um: f64, length_um: f64) -> Mos {
        let fingers = (width_um / MAX_FINGER_UM).ceil().max(1.0) as u32;
        Mos { model: model.to_string(), width_um, length_um, fingers }
    }

    /// Count repeats of a unit as one device of the unit's fingers, so that both share one finger.
    pub fn units(unit: &Mos, count: u32) -> Mos {
        Mos {
            model: unit.model.clone(),
            width_um: unit.width_um * f64::from(count),
            length_um: unit.length_um,
            fingers: unit.fingers * count,
        }
    }

    pub fn area_um2(&self) -> f64 {
        self.width_um * self.length_um
    }

    /// Segments in series that draw the device: the kit's PCell draws a gate of at most `MAX_LENGTH_UM`.
    pub fn segments(&self) -> u32 {
        (nanometres(self.length_um) as f64 / nanometres(MAX_LENGTH_UM) as f64).ceil().max(1.0) as u32
    }

    /// The device as it is drawn. A gate longer than the PCell's is a stack of equal segments in series with one
    /// gate, the drain's segment keeping the device's name so that its operating point can be read by it.
    pub fn instance(&self, name: &str, d: &str, g: &str, s: &str, b: &str) -> String {
        let count = self.segments();
        let length = round_um(self.length_um / f64::from(count));
        let line = |segment: &str, drain: &str, source: &str| {
            format!(
                "x{segment} {drain} {g} {source} {b} {} w={}u l={length}u ng={}",
                self.model,
                round_um(self.width_um),
                self.fingers
            )
        };
        let node = |k: u32| format!("{name}_n{k}");
        (1..=count)
            .map(|k| {
                let segment = if k == 1 { name.to_string() } else { format!("{name}_{k}") };
                let drain = if k == 1 { d.to_string() } else { node(k - 1) };
                let source = if k == count { s.to_string() } else { node(k) };
                line(&segment, &drain, &source)
            })
            .collect::<Vec<_>>()
            .join("\n")
    }
}

/// The longest gate that the kit's hv PCells draw (nmosHV_maxL and pmosHV_maxL in its tech file).
pub const MAX_LENGTH_UM: f64 = 10.0;

fn round_um(value: f64) -> f64 {
    (value * 1000.0).round() / 1000.0
}

/// A mirror width and the relative sigma of its pair.
#[derive(Debug, Clone, Copy, PartialEq, serde::Serialize, serde::Deserialize)]
pub struct WidthChoice {
    pub width_um: f64,
    pub sigma: f64,
    pub within_target: bool,
}

/// Narrowest width, on a 50 nm step, whose pair stays within the relative sigma and leaves the headroom that `fits`
/// asks for. Where no width does both, the width with headroom and the least sigma is taken, which is smaller than
/// the target would need. A width that falls outside a table is skipped.
pub fn narrowest_width(
    sigma_of: impl Fn(f64) -> Result<f64>,
    fits: impl Fn(f64) -> Result<bool>,
    target: f64,
) -> Result<WidthChoice> {
    let steps = ((WIDEST_UM - MIN_WIDTH_UM) / WIDTH_STEP_UM).round() as usize;
    let mut best: Option<WidthChoice> = None;
    for step in 0..=steps {
        let width = MIN_WIDTH_UM + step as f64 * WIDTH_STEP_UM;
        let width = (width * 100.0).round() / 100.0;
        let Ok(sigma) = sigma_of(width) else { continue };
        if !matches!(fits(width), Ok(true)) {
            continue;
        }
        if sigma <= target {
            return Ok(WidthChoice { width_um: width, sigma, within_target: true });
        }
        if best.is_none_or(|b| sigma < b.sigma) {
            best = Some(WidthChoice { width_um: width, sigma, within_target: false });
        }
    }
    best.ok_or_else(|| Error::new(format!("no width from {MIN_WIDTH_UM} to {WIDEST_UM} um leaves the headroom")))
}

// OTA DECK

/// Sizes of the symmetrical OTA. The PMOS mirrors have wide-swing cascodes, whose gate is biased by a divider from
/// VOUT through a diode that replicates the cascode. The NMOS mirror has none: its output device's own output
/// resistance, set by its length, bounds the OTA's gain from VOUT to VCTRL and with it the pole at VCTRL, which a
/// cascode put under the crossover at the least load (D17 of the design review). Its diode and its output sit at
/// about the same drain voltage at light load, because MC runs at about the mirror's current density.
#[derive(Debug, Clone, PartialEq, serde::Serialize, serde::Deserialize)]
pub struct OtaDevices {
    pub pmos_mirror: Mos,
    pub nmos_mirror: Mos,
    pub pmos_cascode: Mos,
    pub pmos_bias_diode: Mos,
    pub pmos_drop: Segments, // VOUT to the source of the PMOS bias diode
    pub pmos_feed: Segments, // PMOS cascode gate to ground
}

/// Every device of the OTA: name, drain, gate, source, bulk and which size it takes. The PMOS cascodes and their
/// bias diode sit in wells of their own tied to their sources, because the body effect of the kit's hv PMOS at half
/// a volt of source-bulk bias (about 0.3 V on VSG) would close the bias window.
pub fn ota_instances(devices: &OtaDevices) -> Vec<(String, String)> {
    let pm = &devices.pmos_mirror;
    let nm = &devices.nmos_mirror;
    let pc = &devices.pmos_cascode;
    let rows: [(&str, &str, &str, &str, &str, &Mos); 11] = [
        ("mpa1", "sa1", "da", "vout", "vout", pm),
        ("mpac1", "da", "vbp", "sa1", "sa1", pc),
        ("mpa2", "sa2", "da", "vout", "vout", pm),
        ("mpac2", "n1", "vbp", "sa2", "sa2", pc),
        ("mpb1", "sb1", "db", "vout", "vout", pm),
        ("mpbc1", "db", "vbp", "sb1", "sb1", pc),
        ("mpb2", "sb2", "db", "vout", "vout", pm),
        ("mpbc2", "vctrl", "vbp", "sb2", "sb2", pc),
        ("mna1", "n1", "n1", "0", "0", nm),
        ("mna2", "vctrl", "n1", "0", "0", nm),
        ("mpbias", "vbp", "vbp", "pbs", "pbs", &devices.pmos_bias_diode),
    ];
    rows.iter().map(|(name, d, g, s, b, mos)| (name.to_string(), mos.instance(name, d, g, s, b))).collect()
}

/// The OTA's devices and the PMOS cascode bias.
pub fn ota_netlist(deck: &mut String, devices: &OtaDevices, kind: &str) {
    deck.push_str("* OTA\n");
    for (_, line) in ota_instances(devices) {
        writeln!(deck, "{line}").unwrap();
    }
    deck.push_str("\n* CASCODE BIAS\n");
    segment_chain(deck, "rpdrop", "vout", "pbs", kind, &devices.pmos_drop);
    segment_chain(deck, "rpfeed", "vbp", "0", kind, &devices.pmos_feed);
}

/// Node capacitance as the sum of the kit's operating-point capacitances of the terminals on it.
fn node_capacitance(gates: &[&str], drains: &[&str], model_of: &BTreeMap<&str, &str>) -> String {
    let mut terms = Vec::new();
    for gate in gates {
        let device = format!("@n.x{gate}.n{}", model_of[gate]);
        terms.push(format!("{device}[cgg]+{device}[cgsol]+{device}[cgdol]"));
    }
    for drain in drains {
        let device = format!("@n.x{drain}.n{}", model_of[drain]);
        terms.push(format!("{device}[cdd]+{device}[cjd]+{device}[cgdol]"));
    }
    terms.join("+")
}

pub struct OtaDeck<'a> {
    pub title: &'a str,
    pub devices: &'a OtaDevices,
    pub kind: &'a str,
    pub process: &'a str,
    pub res: &'a str,
    pub temperature_c: i32,
    pub vout_v: f64,
    pub vctrl_v: f64,
    pub q3_a: f64,
    pub q4_a: f64,
    pub q3_collector_farad: f64,
    pub q4_collector_farad: f64,
    pub cc_farad: f64,
}

pub const AC_FILE: &str = "n1_ac.txt";

/// The OTA alone: Q3 and Q4 as current sinks with their collector capacitance, VOUT and VCTRL held by sources.
/// `ac` adds a unit current into N1 and writes the impedance there.
pub fn ota_deck(ota: &OtaDeck, ac: bool) -> String {
    let mut deck = format!(
        "{}, {} at {} C\n.lib cornerMOShv.lib mos_{}\n.lib cornerRES.lib res_{}\n.temp {}\n\n",
        ota.title, ota.process, ota.temperature_c, ota.process, ota.res, ota.temperature_c
    );
    writeln!(deck, "* SUPPLIES AND INPUTS\nVout vout 0 {}\nVctrl vctrl 0 {}", ota.vout_v, ota.vctrl_v).unwrap();
    writeln!(deck, "Iq3 da 0 {:e}\nIq4 db 0 {:e}", ota.q3_a, ota.q4_a).unwrap();
    writeln!(deck, "Cq3 da 0 {:e}\nCq4 db 0 {:e}", ota.q3_collector_farad, ota.q4_collector_farad).unwrap();
    writeln!(deck, "Cc n1 vout {:e}", ota.cc_farad).unwrap();
    if ac {
        deck.push_str("Iac 0 n1 dc 0 ac 1\n");
    }

    deck.push('\n');
    ota_netlist(&mut deck, ota.devices, ota.kind);

    let model_of: BTreeMap<&str, &str> = [
        ("mpa1", "pmos"),
        ("mpa2", "pmos"),
        ("mpb1", "pmos"),
        ("mpb2", "pmos"),
        ("mpac1", "pmos"),
        ("mpac2", "pmos"),
        ("mpbc1", "pmos"),
        ("mna1", "nmos"),
        ("mna2", "nmos"),
    ]
    .into_iter()
    .map(|(name, kind)| {
        let model = if kind == "pmos" { &ota.devices.pmos_mirror.model } else { &ota.devices.nmos_mirror.model };
        (name, model.as_str())
    })
    .collect();

    deck.push_str("\n.control\nop\n");
    // mna1's drain is its gate, so its gate-drain charge is counted twice, which errs towards a lower N1 pole
    let n1 = node_capacitance(&["mna1", "mna2"], &["mna1", "mpac2"], &model_of);
    let da = node_capacitance(&["mpa1", "mpa2"], &["mpac1"], &model_of);
    let db = node_capacitance(&["mpb1", "mpb2"], &["mpbc1"], &model_of);
    writeln!(deck, "let c_n1_farad = {n1}").unwrap();
    writeln!(deck, "let c_da_farad = {da}").unwrap();
    writeln!(deck, "let c_db_farad = {db}").unwrap();
    for (name, node) in [("v_n1", "n1"), ("v_da", "da"), ("v_db", "db"), ("v_vbp", "vbp"), ("v_sa1", "sa1")] {
        writeln!(deck, "let {name} = v({node})").unwrap();
    }
    deck.push_str("let supply_a = -i(Vout)\n");
    deck.push_str("print c_n1_farad c_da_farad c_db_farad v_n1 v_da v_db v_vbp v_sa1 supply_a\n");
    let pmos = &ota.devices.pmos_mirror.model;
    let nmos = &ota.devices.nmos_mirror.model;
    for (name, device, model, terms) in [
        ("mirror_up", "mpb2", pmos, &["gds"][..]),
        ("cascode_up", "mpbc2", pmos, &["gm", "gds"][..]),
        ("mirror_down", "mna2", nmos, &["gds"][..]),
    ] {
        for term in terms {
            writeln!(deck, "let {name}_{term} = @n.x{device}.n{model}[{term}]").unwrap();
            writeln!(deck, "print {name}_{term}").unwrap();
        }
    }
    if ac {
        writeln!(deck, "ac dec 50 1k 1g\nlet z_n1 = mag(v(n1))\nwrdata {AC_FILE} z_n1").unwrap();
    }
    deck.push_str(".endc\n.end\n");
    deck
}

/// The core and the OTA together with VOUT and VCTRL held by sources: the OTA's output current, then its change
/// for a step of VOUT and for a step of VCTRL, which give its transconductance and its output resistance.
pub struct OpenLoopDeck<'a> {
    pub devices: &'a OtaDevices,
    pub array: CoreArray,
    pub divider: Divider,
    pub kind: &'a str,
    pub process: &'a str,
    pub res: &'a str,
    pub hbt: &'a str,
    pub temperature_c: i32,
    pub vout_v: f64,
    pub vctrl_v: f64,
}

pub const VOUT_STEP_V: f64 = 1e-3;
pub const VCTRL_STEP_V: f64 = 10e-3;

pub fn open_loop_deck(open: &OpenLoopDeck) -> String {
    let mut deck = format!(
        "Core and OTA with VOUT and VCTRL held, {} at {} C\n.lib cornerMOShv.lib mos_{}\n.lib cornerRES.lib res_{}\n\
         .lib cornerHBT.lib hbt_{}\n.temp {}\n\n",
        open.process, open.temperature_c, open.process, open.res, open.hbt, open.temperature_c
    );
    writeln!(deck, "* SUPPLIES\nVout vout 0 {}\nVctrl vctrl 0 {}", open.vout_v, open.vctrl_v).unwrap();
    core_netlist(&mut deck, &open.array, &open.divider, open.kind, ("da", "db"));
    ota_netlist(&mut deck, open.devices, open.kind);
    // Each op opens a new plot, so the currents are carried over as shell variables
    writeln!(
        deck,
        "\n.control\nop\nlet current = i(Vctrl)\nset base = \"$&current\"\n\
         alter Vout dc = {}\nop\nlet current = i(Vctrl)\nset vout_step = \"$&current\"\n\
         alter Vout dc = {}\nalter Vctrl dc = {}\nop\nlet current = i(Vctrl)\nset vctrl_step = \"$&current\"\n\
         let output_a = $base\nlet vout_step_a = $vout_step - $base\nlet vctrl_step_a = $vctrl_step - $base\n\
         print output_a vout_step_a vctrl_step_a\n.endc\n.end",
        open.vout_v + VOUT_STEP_V,
        open.vout_v,
        open.vctrl_v + VCTRL_STEP_V
    )
    .unwrap();
    deck
}

/// What the open-loop run gives: the OTA's output current at the held VOUT, its transconductance from VOUT (signed,
/// so that output_a / transconductance_s is the VOUT error that the current stands for) and its output resistance.
#[derive(Debug, Clone, Copy, PartialEq, serde::Serialize, serde::Deserialize)]
pub struct OpenLoop {
    pub output_a: f64,
    pub transconductance_s: f64,
    pub output_ohm: f64,
}

impl OpenLoop {
    /// VOUT shift that brings the OTA's output current to zero: its systematic offset at this VCTRL.
    pub fn offset_v(&self) -> f64 {
        -self.output_a / self.transconductance_s
    }
}

pub fn read_open_loop(log: &str, folder: &Path) -> Result<OpenLoop> {
    let found = figures(log, folder)?;
    let output = figure(&found, "output_a", folder)?;
    let vout_step = figure(&found, "vout_step_a", folder)?;
    let vctrl_step = figure(&found, "vctrl_step_a", folder)?;
    if vout_step == 0.0 || vctrl_step == 0.0 {
        return Err(Error::in_file(folder, "the OTA's output current did not move with VOUT or VCTRL"));
    }
    Ok(OpenLoop {
        output_a: output,
        transconductance_s: vout_step / VOUT_STEP_V,
        output_ohm: (VCTRL_STEP_V / vctrl_step).abs(),
    })
}

/// MC alone, diode-connected at its least-load and full-load currents: the gate voltages that VCTRL must reach.
pub fn mc_deck(mc: &Mos, process: &str, temperature_c: i32, currents_a: [f64; 2]) -> String {
    format!(
        "Gate voltage of MC at the least and the full load, {process} at {temperature_c} C\n\
         .lib cornerMOShv.lib mos_{process}\n.temp {temperature_c}\n\n\
         Ileast 0 gleast {:e}\nIfull 0 gfull {:e}\n{}\n{}\n\n\
         .control\nop\nlet gate_least_v = v(gleast)\nlet gate_full_v = v(gfull)\nprint gate_least_v gate_full_v\n.endc\n.end\n",
        currents_a[0],
        currents_a[1],
        mc.instance("mcleast", "gleast", "gleast", "0", "0"),
        mc.instance("mcfull", "gfull", "gfull", "0", "0"),
    )
}

pub fn read_mc(log: &str, folder: &Path) -> Result<[f64; 2]> {
    let found = figures(log, folder)?;
    Ok([figure(&found, "gate_least_v", folder)?, figure(&found, "gate_full_v", folder)?])
}

/// Node capacitances and voltages of one OTA operating point.
#[derive(Debug, Clone, Copy, PartialEq, serde::Serialize, serde::Deserialize)]
pub struct OtaPoint {
    pub n1_farad: f64,
    pub da_farad: f64,
    pub db_farad: f64,
    pub n1_v: f64,
    pub da_v: f64,
    pub db_v: f64,
    pub vbp_v: f64,
    pub sa1_v: f64,
    pub supply_a: f64, // drawn from VOUT, Q3 and Q4 included
    pub up_ohm: f64,   // output resistance of the PMOS cascode branch at VCTRL
    pub down_ohm: f64, // and of the NMOS mirror's output device
}

impl OtaPoint {
    pub fn output_ohm(&self) -> f64 {
        self.up_ohm * self.down_ohm / (self.up_ohm + self.down_ohm)
    }
}

/// Output resistance of a cascoded branch: r_cascode + r_mirror + (gm + gmb) r_cascode r_mirror.
pub fn cascoded_ohm(mirror_gds: f64, cascode_gm: f64, cascode_gds: f64) -> f64 {
    let (mirror, cascode) = (1.0 / mirror_gds, 1.0 / cascode_gds);
    cascode + mirror + cascode_gm * cascode * mirror
}

pub fn read_ota_point(log: &str, folder: &Path) -> Result<OtaPoint> {
    let found = figures(log, folder)?;
    let get = |name: &str| figure(&found, name, folder);
    Ok(OtaPoint {
        n1_farad: get("c_n1_farad")?,
        da_farad: get("c_da_farad")?,
        db_farad: get("c_db_farad")?,
        n1_v: get("v_n1")?,
        da_v: get("v_da")?,
        db_v: get("v_db")?,
        vbp_v: get("v_vbp")?,
        sa1_v: get("v_sa1")?,
        supply_a: get("supply_a")?,
        up_ohm: cascoded_ohm(get("mirror_up_gds")?, get("cascode_up_gm")?, get("cascode_up_gds")?),
        down_ohm: 1.0 / get("mirror_down_gds")?,
    })
}

pub fn ota_run(folder: &Path, ota: &OtaDeck, ac: bool) -> Run {
    Run::new(folder.to_path_buf(), ota_deck(ota, ac))
}

/// First pole of an impedance read from `wrdata` columns (frequency, magnitude): where it falls 3 dB under its
/// value at the lowest frequency.
pub fn pole_from_impedance(text: &str, path: &Path) -> Result<f64> {
    let mut points = Vec::new();
    for (number, values) in number_rows(text, 1, path)? {
        let [frequency, magnitude] = values.as_slice() else {
            return Err(Error::in_file(path, format!("line {number} has {} columns, not 2", values.len())));
        };
        points.push((*frequency, *magnitude));
    }
    let first = points.first().ok_or_else(|| Error::in_file(path, "no points"))?.1;
    let level = first / 2f64.sqrt();
    points
        .windows(2)
        .find(|pair| pair[0].1 >= level && pair[1].1 < level)
        .map(|pair| {
            let ((f0, m0), (f1, m1)) = (pair[0], pair[1]);
            let t = (m0 / level).ln() / (m0 / m1).ln();
            (f0.ln() + t * (f1.ln() - f0.ln())).exp()
        })
        .ok_or_else(|| Error::in_file(path, "the impedance never falls 3 dB under its first value"))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::gmid::Row;

    fn table() -> Table {
        let row = |vgs: f64, id: f64| Row {
            vgs_v: vgs,
            id_per_w_a_per_m: id,
            gm_per_id_per_v: 20.0 - vgs,
            gm_per_gds: 100.0,
            ft_hz: 1e6,
        };
        Table {
            command: String::new(),
            device: "sg13_hv_nmos".into(),
            length_um: 1.0,
            width_um: 10.0,
            process: "tt".into(),
            temperature_c: 27.0,
            vds_v: 0.9,
            rows: vec![row(0.5, 1e-3), row(0.6, 1e-2), row(0.7, 1e-1)],
        }
    }

    #[test]
    fn interpolation_is_linear_in_the_log_of_the_density() {
        let point = interpolate(&table(), 10f64.powf(-2.5)).unwrap();
        assert!((point.vgs_v - 0.55).abs() < 1e-12, "{point:?}");
        assert!((point.gm_per_id_per_v - 19.45).abs() < 1e-12, "{point:?}");
        let point = interpolate(&table(), 10f64.powf(-1.25)).unwrap();
        assert!((point.vgs_v - 0.675).abs() < 1e-12, "{point:?}");
        assert!(interpolate(&table(), 2e-1).is_none());
        assert!(interpolate(&table(), 1e-4).is_none());
        assert!(interpolate(&table(), f64::NAN).is_none());
    }

    #[test]
    fn pole_is_read_where_the_impedance_falls_3_db() {
        let text: String = (0..=60)
            .map(|i| {
                let f = 10f64.powf(3.0 + i as f64 / 10.0);
                format!("{f:e} {:e}\n", 1.0 / (1.0 + (f / 1e5).powi(2)).sqrt())
            })
            .collect();
        let pole = pole_from_impedance(&text, Path::new("t")).unwrap();
        assert!((pole / 1e5 - 1.0).abs() < 0.01, "{pole}");
        assert!(pole_from_impedance("1e3 1\n1e4 0.9\n", Path::new("t")).is_err());
        assert!(pole_from_impedance("1e3 x\n", Path::new("t")).is_err());
        assert!(pole_from_impedance("", Path::new("t")).is_err());
    }

    #[test]
    fn a_gate_past_the_pcell_is_drawn_as_a_stack() {
        let at_limit = Mos::new("sg13_hv_nmos", 0.3, 10.0);
        assert_eq!(at_limit.instance("m", "d", "g", "s", "b"), "xm d g s b sg13_hv_nmos w=0.3u l=10u ng=1");
        let just_past = Mos::new("sg13_hv_nmos", 0.3, 10.005);
        let lines: Vec<String> = just_past.instance("m", "d", "g", "s", "b").lines().map(String::from).collect();
        assert_eq!(
            lines,
            ["xm d g m_n1 b sg13_hv_nmos w=0.3u l=5.003u ng=1", "xm_2 m_n1 g s b sg13_hv_nmos w=0.3u l=5.003u ng=1"]
        );
        let long = Mos::new("sg13_hv_nmos", 0.3, 60.0).instance("mb1", "vbc", "vbc", "0", "0");
        assert_eq!(long.lines().count(), 6);
        assert!(long.lines().all(|l| l.contains(" l=10u ")), "{long}");
        assert!(
            long.starts_with("xmb1 vbc vbc mb1_n1 0 ")
                && long.ends_with("xmb1_6 mb1_n5 vbc 0 0 sg13_hv_nmos w=0.3u l=10u ng=1")
        );
    }

    #[test]
    fn narrowest_width_takes_the_first_width_within_the_target() {
        let sigma = |w: f64| Ok(0.01 / w.sqrt());
        let choice = narrowest_width(sigma, |_| Ok(true), 0.005).unwrap();
        assert!((choice.width_um - 4.0).abs() < 1e-9, "{choice:?}");
        assert!(choice.within_target && choice.sigma <= 0.005);

        // Headroom moves the choice past the first width within the target
        let choice = narrowest_width(sigma, |w| Ok(w >= 6.0), 0.005).unwrap();
        assert!((choice.width_um - 6.0).abs() < 1e-9, "{choice:?}");

        // Out of reach: the width with headroom and the least sigma, marked as over the target
        let choice = narrowest_width(sigma, |w| Ok(w <= 2.0), 0.005).unwrap();
        assert!((choice.width_um - 2.0).abs() < 1e-9 && !choice.within_target, "{choice:?}");
        assert!(narrowest_width(sigma, |_| Ok(false), 0.005).is_err());
    }
}
