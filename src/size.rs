use crate::core::{
    self, CoreArray, CoreDeck, CorePoint, Divider, ResistorFit, Segments, TEMPERATURES_C, core_run, read_core_points,
    read_resistor_fit, resistor_fit_deck, solve_points, solve_ratios,
};
use crate::equations::{
    Divider as Ohms, lead_capacitance, lead_zero_hz, mixed_mode_vout, our_wiring, ptat_multiplier, thermal_voltage,
};
use crate::error::{Error, Result};
use crate::files::write_all_atomic;
use crate::gmid;
use crate::kit::{self, MosMismatch};
use crate::npn;
use crate::ota::{self, Mos, OtaDeck, OtaDevices, OtaPoint, Point, Tables, narrowest_width, read_ota_point};
use crate::spec::{Corner, LdoSpec, Limits};
use crate::spice::{Run, execute_all};
use serde::Serialize;
use std::collections::BTreeMap;
use std::f64::consts::TAU;
use std::path::{Path, PathBuf};

pub const SATURATION_MARGIN_V: f64 = 0.1;
pub const VCE_MARGIN_V: f64 = 0.1;
pub const MAX_UNITS: u32 = 64;

pub struct Request {
    pub spec_path: PathBuf,
    pub limits_path: PathBuf,
    pub tables: PathBuf,
    pub json: PathBuf,
    pub doc: PathBuf,
    pub work: PathBuf,
    pub jobs: usize,
    pub command: String,
}

/// Everything the sizer decided and every figure behind it. The next steps read the JSON of this.
#[derive(Debug, Clone, Serialize)]
pub struct Sizing {
    pub command: String,
    pub target_vout_v: f64,
    pub array: ArrayChoice,
    pub resistor_kind: String,
    pub fit: ResistorFit,
    pub divider: Divider,
    pub divider_ohm: [f64; 3],
    pub ratios: core::Ratios,
    pub multiplier: f64,
    pub general_form_vout_v: f64,
    pub ptat_current_a: f64,
    pub chosen_current_a: f64,
    pub core: Vec<CornerRun>,
    pub mismatch: SigmaReport,
    pub ota: OtaDevices,
    pub bias_ratio: [f64; 2],
    pub bias_windows: [Window; 2],
    pub bias_corrections_v: [BTreeMap<String, f64>; 2], // measured drain less the bias model's, PMOS and NMOS
    pub cc_farad: f64,
    pub zero_eq10_hz: f64,
    pub zero_full_hz: f64,
    pub ota_corners: Vec<OtaCorner>,
    pub output: OutputBranch,
    pub vce: Vec<Margin>,
    pub saturation: Vec<Margin>,
    pub vbe: Vec<VbeRange>,
    pub vbe_valid_v: [f64; 2],
    pub domain: DomainCurrent,
}

/// Current that VOUT itself supplies at tt, 27 C: the budget from the sizing's own values, and the two runs.
#[derive(Debug, Clone, Serialize)]
pub struct DomainCurrent {
    pub r1_branch_a: f64,
    pub ota_a: f64,
    pub bias_a: f64,
    pub budget_a: f64,
    pub core_run_a: f64,
    pub ota_run_a: f64,
    pub greatest_a: f64, // R1 and the OTA's supply, the greatest over every corner and temperature
    pub greatest_at: String,
}

impl DomainCurrent {
    pub fn simulated_a(&self) -> f64 {
        self.core_run_a + self.ota_run_a
    }
}

#[derive(Debug, Clone, Serialize)]
pub struct ArrayChoice {
    pub ratio: u32,
    pub ota_factor: u32,
    pub units: u32,
    pub dummies: u32,
    pub counts: [u32; 4],
    pub tile_command: String,
    pub rows: u32,
    pub cols: u32,
    pub area_um2: f64,
    pub area_allowed_um2: f64,
}

#[derive(Debug, Clone, Serialize)]
pub struct CornerRun {
    pub corner: String,
    pub run: String,
    pub points: Vec<CorePoint>,
}

#[derive(Debug, Clone, Serialize)]
pub struct Share {
    pub part: String,
    pub count: u32,
    pub relative_sigma: f64,
    pub sensitivity_v: f64,
    pub sigma_v: f64,
}

#[derive(Debug, Clone, Serialize)]
pub struct SigmaReport {
    pub npn_unit_sigma: f64,
    pub mos: [MosMismatch; 2],
    pub resistor_sheet_sigma_um: f64,
    pub shares: Vec<Share>,
    pub core_sigma_v: f64,
    pub mirror_sigma_v: f64,
    pub mirror_target_v: f64,
    pub mirror_choices: [ota::WidthChoice; 2], // PMOS, NMOS
    pub sigma_widths_um: [f64; 2],             // what the share alone would need
    pub total_sigma_v: f64,
    pub mean_v: f64,
    pub band_yield: f64,
    pub limit_v: f64,
    pub by_units: Vec<(u32, f64, f64)>, // M, area um2, core sigma V
}

#[derive(Debug, Clone, Serialize)]
pub struct OtaCorner {
    pub corner: String,
    pub temperature_c: i32,
    pub run: String,
    pub branch_a: f64,
    pub op: OtaPoint,
    pub pmos_mirror: Point,
    pub nmos_mirror: Point,
    pub pmos_cascode: Point,
    pub nmos_cascode: Point,
    pub vout_v: f64,                 // the core's own VOUT at this corner
    pub open: Option<ota::OpenLoop>, // core and OTA with VOUT and VCTRL held, at the corner's own temperature
    pub pmos_drain_v: f64,           // from the operating point
    pub nmos_drain_v: f64,
    pub predicted_drain_v: [f64; 2], // by the bias model that chose the dividers, PMOS and NMOS
    pub bias_current_a: [f64; 2],    // PMOS and NMOS dividers with VOUT on its target
    pub n1_pole_hz: f64,
    pub da_pole_hz: f64,
    pub db_pole_hz: f64,
    pub vb_pole_hz: f64,
    pub vctrl_max_v: f64,
    pub vctrl_min_v: f64,
}

#[derive(Debug, Clone, Serialize)]
pub struct OutputBranch {
    pub swing_v: f64,
    pub vout_allowed_v: f64,
    pub gain_needed: f64,
    pub transconductance_s: f64,
    pub output_ohm: f64,
    pub gain: f64,
    pub vctrl_needed_v: f64,
    pub vctrl_max_v: f64,
}

#[derive(Debug, Clone, Serialize)]
pub struct Margin {
    pub item: String,
    pub corner: String,
    pub value_v: f64,
    pub bound_v: f64,
    pub margin_v: f64,
    pub needed_v: f64,
}

impl Margin {
    pub fn met(&self) -> bool {
        self.margin_v >= self.needed_v
    }
}

#[derive(Debug, Clone, Serialize)]
pub struct VbeRange {
    pub device: String,
    pub least_v: f64,
    pub least_at: String,
    pub greatest_v: f64,
    pub greatest_at: String,
}

// RUNS

fn run_all<T: Send>(
    runs: &[Run],
    request: &Request,
    kit: &Path,
    finish: impl Fn(&Run, String) -> Result<T> + Sync,
) -> Result<Vec<T>> {
    let results = execute_all(runs, request.jobs, kit, finish);
    let mut values = Vec::new();
    let mut failures = Vec::new();
    for result in results {
        match result {
            Ok(value) => values.push(value),
            Err(error) => failures.push(error.to_string()),
        }
    }
    if failures.is_empty() {
        Ok(values)
    } else {
        Err(Error::new(format!(
            "{} of {} runs failed, so nothing was written:\n  {}",
            failures.len(),
            runs.len(),
            failures.join("\n  ")
        )))
    }
}

fn run_name(folder: &Path, request: &Request) -> String {
    folder.strip_prefix(&request.work).unwrap_or(folder).display().to_string()
}

// ARRAY

fn tile_command(array: &CoreArray, dummies: u32) -> String {
    let ratio: Vec<String> = array.tile_ratio().iter().map(u32::to_string).collect();
    format!(
        "grip-rail tile npn --ratio {} --pattern centroid --dummies {dummies} --units {} --name npn_core --devices Q3,Q4,Q1,Q2",
        ratio.join(":"),
        array.units
    )
}

fn footprint(array: &CoreArray, dummies: u32) -> Result<(u32, u32, f64)> {
    let names: Vec<String> = ["Q3", "Q4", "Q1", "Q2"].iter().map(|s| s.to_string()).collect();
    let placement =
        npn::placement("npn_core", &tile_command(array, dummies), &array.tile_ratio(), array.units, dummies, &names)?;
    Ok((placement.rows, placement.cols, npn::footprint_um2(&placement)))
}

/// Most instances per unit whose array fits its share of the area row.
pub fn choose_units(ratio: u32, ota_factor: u32, dummies: u32, allowed_um2: f64) -> Result<(CoreArray, u32, u32, f64)> {
    let mut best = None;
    for units in 1..=MAX_UNITS {
        let array = CoreArray { ratio, ota_factor, units };
        let (rows, cols, area) = footprint(&array, dummies)?;
        if area <= allowed_um2 {
            best = Some((array, rows, cols, area));
        }
    }
    best.ok_or_else(|| {
        Error::option(
            "mismatch.npn_array_share_of_area",
            format!("not even one instance a unit fits in {allowed_um2:.0} um2"),
        )
    })
}

// MISMATCH

/// Standard normal distribution function, Abramowitz and Stegun 7.1.26 (error under 1.5e-7).
pub fn normal_cdf(x: f64) -> f64 {
    let z = x.abs() / 2f64.sqrt();
    let t = 1.0 / (1.0 + 0.3275911 * z);
    let poly = t * (0.254829592 + t * (-0.284496736 + t * (1.421413741 + t * (-1.453152027 + t * 1.061405429))));
    let erf = 1.0 - poly * (-z * z).exp();
    if x >= 0.0 { 0.5 * (1.0 + erf) } else { 0.5 * (1.0 - erf) }
}

/// Sensitivity of VOUT, in volts, to a relative error of each part, from the small-signal picture of the core.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Sensitivities {
    pub q1: f64,
    pub q2: f64,
    pub q3: f64,
    pub q4: f64,
    pub r1: f64,
    pub r2: f64,
    pub r3: f64,
}

/// IS of Q1 against Q3 and Q2 against Q4 sets the mirrored currents, Q4 against Q3 sets VT ln N across R2, and the
/// current of each carries through R1. A mirror error of the OTA acts as Q3's does.
pub fn sensitivities(
    point: &CorePoint,
    ratio: u32,
    ota_factor: u32,
    ohm: [f64; 3],
    temperature_c: f64,
) -> Result<Sensitivities> {
    let vt = thermal_voltage(temperature_c)?;
    let [r1, _, r3] = ohm;
    let n = f64::from(ratio);
    let i = point.q4_a / f64::from(ota_factor);
    let a = r1 / r3;
    let ptat = r1 * point.core_a() + (1.0 + a) * vt;
    Ok(Sensitivities {
        q1: n * i * r1,
        q2: i * r1,
        q3: -((1.0 + a) * vt + n * i * r1 + ptat / n.ln()),
        q4: -i * r1 + ptat / n.ln(),
        r1: point.vout_v - point.vb_v,
        r2: -ptat,
        r3: -a * point.vb_v,
    })
}

// OUTPUT BRANCH

/// Conductance at VB and the OTA's differential transconductance from VB, with Q4 degenerated by R2 with Q2.
fn small_signal(
    point: &CorePoint,
    ratio: u32,
    ota_factor: u32,
    ohm: [f64; 3],
    temperature_c: f64,
) -> Result<(f64, f64)> {
    let vt = thermal_voltage(temperature_c)?;
    let [r1, r2, r3] = ohm;
    let k = f64::from(ota_factor);
    let gm3 = point.q3_a / vt;
    let gm4 = point.q4_a / vt;
    let gm2 = point.q4_a / k / vt;
    let gm1 = f64::from(ratio) * point.q3_a / k / vt;
    let degeneration = 1.0 / (1.0 + r2 * (gm2 + gm4));
    Ok((1.0 / r1 + 1.0 / r3 + gm1 + gm2 * degeneration, gm3 - gm4 * degeneration))
}

/// Small-signal transconductance from VOUT to the OTA's differential current: the transconductance from VB times
/// the share of VOUT that reaches VB.
pub fn transconductance(
    point: &CorePoint,
    ratio: u32,
    ota_factor: u32,
    ohm: [f64; 3],
    temperature_c: f64,
) -> Result<f64> {
    let (vb, differential) = small_signal(point, ratio, ota_factor, ohm, temperature_c)?;
    Ok(differential / (ohm[0] * vb))
}

fn vb_conductance(point: &CorePoint, ratio: u32, ota_factor: u32, ohm: [f64; 3], temperature_c: f64) -> Result<f64> {
    Ok(small_signal(point, ratio, ota_factor, ohm, temperature_c)?.0)
}

// BUDGETS

/// Refuses a gain short of the load row's need, or a VCTRL that cannot reach MC's full-load gate voltage. The
/// comparisons are negated so that a figure that is not a number is refused too.
#[allow(clippy::neg_cmp_op_on_partial_ord)]
pub fn check_output_branch(output: &OutputBranch, hot: &str, cold: &str, vout_low: f64) -> Result<()> {
    if !(output.gain >= output.gain_needed) {
        return Err(Error::new(format!(
            "OTA gain {:.1} from VOUT to VCTRL at {hot} is short of the {:.1} that the load_reg row needs for {:.0} mV of \
             VCTRL swing",
            output.gain,
            output.gain_needed,
            output.swing_v * 1e3
        )));
    }
    if !(output.vctrl_max_v >= output.vctrl_needed_v) {
        return Err(Error::new(format!(
            "VCTRL reaches only {:.3} V at {cold} with VOUT at {vout_low} V, where MC needs {:.3} V for the full load",
            output.vctrl_max_v, output.vctrl_needed_v
        )));
    }
    Ok(())
}

/// Refuses the margin that falls furthest under its need, naming it. A margin that is not a number is a miss.
pub fn refuse_least(kind: &str, margins: &[Margin]) -> Result<()> {
    let shortfall = |m: &Margin| if m.margin_v.is_finite() { m.margin_v - m.needed_v } else { f64::NEG_INFINITY };
    let least = margins.iter().filter(|m| !m.met()).min_by(|a, b| shortfall(a).total_cmp(&shortfall(b)));
    match least {
        None => Ok(()),
        Some(miss) => Err(Error::new(format!(
            "{kind}: {} at {}: {:.3} V against {:.3} V leaves {:.0} mV, under the {:.0} mV needed",
            miss.item,
            miss.corner,
            miss.value_v,
            miss.bound_v,
            miss.margin_v * 1e3,
            miss.needed_v * 1e3
        ))),
    }
}

// THE SIZER

/// One side's cascode bias at one corner and VOUT: the current it draws from VOUT, and the mirror drains as a line
/// in the share of its divider or tap.
#[derive(Debug, Clone, Copy, PartialEq, Serialize)]
pub struct BiasPoint {
    pub current_a: f64,
    pub slope_v: f64,
    pub offset_v: f64,
}

impl BiasPoint {
    pub fn drain_v(&self, share: f64) -> f64 {
        share * self.slope_v + self.offset_v
    }

    /// The share that puts the mirror drains at the given voltage.
    pub fn alpha_for(&self, drain_v: f64) -> f64 {
        (drain_v - self.offset_v) / self.slope_v
    }
}

/// A corner at one of its temperatures as a run folder names it (ss_wcs_m40).
pub fn run_label(corner: &Corner) -> String {
    format!("{}_{}", corner.name, core::temperature_label(corner.temperature_c as i32))
}

/// A corner at one of its temperatures, as the report names it.
pub fn check_label(corner: &Corner) -> String {
    format!("{}, {} C", corner.name, corner.temperature_c)
}

/// Range of the drop resistor's share that keeps a mirror and its cascodes saturated, with the corners that bound it.
#[derive(Debug, Clone, Serialize)]
pub struct Window {
    pub low: f64,
    pub high: f64,
    pub low_at: String,
    pub high_at: String,
}

/// Least opening of a bias window, as a share of the divider: about 12 mV of mirror drain voltage, so that the
/// resistor segments' rounding and the operating point's own spread cannot close it.
pub const WINDOW_OPENING: f64 = 0.01;

impl Window {
    pub fn open(&self) -> bool {
        self.high - self.low >= WINDOW_OPENING
    }
}

fn sigma_of_pair(
    tables: &Tables,
    model: &str,
    mismatch: &MosMismatch,
    length_um: f64,
    current_a: f64,
    width_um: f64,
) -> Result<f64> {
    let point = tables.point(model, width_um, length_um, "tt", 27, current_a)?;
    Ok(2f64.sqrt() * mismatch.current_sigma(width_um, length_um, point.gm_per_id_per_v))
}

fn device_check(spec_path: &Path, key: &str, name: &str, kit: &Path) -> Result<()> {
    let device = gmid::device(name).map_err(|e| Error::at_key(spec_path, key, e.message))?;
    gmid::check_kit_has(device, kit).map_err(|e| Error::at_key(spec_path, key, e.to_string()))
}

pub fn size_ldo(request: &Request, kit: &Path) -> Result<Sizing> {
    let spec = LdoSpec::read(&request.spec_path)?;
    let limits = Limits::read(&request.limits_path)?;
    device_check(&request.spec_path, "ota.pmos", &spec.ota.pmos, kit)?;
    device_check(&request.spec_path, "ota.nmos", &spec.ota.nmos, kit)?;
    if !["rhigh", "rppd"].contains(&spec.resistor.kind.as_str()) {
        return Err(Error::at_key(
            &request.spec_path,
            "resistor.kind",
            format!("{} is not rhigh or rppd", spec.resistor.kind),
        ));
    }
    let tables = Tables::new(&request.tables);
    let tt = limits.corner("tt")?.clone();
    let hot_fast = limits.corner("ff_bcs")?.clone();
    let cold_slow = limits.corner("ss_wcs")?.clone();
    let (ratio, ota_factor, dummies) = (spec.core.ptat_ratio, spec.core.ota_factor, spec.core.dummies);
    let vout_low = limits.vout_min();
    let vout_high = limits.vout_max();

    // Every locked corner at each temperature that its rows run
    let checks: Vec<Corner> = limits
        .corners
        .iter()
        .flat_map(|corner| {
            TEMPERATURES_C.iter().map(move |&t| Corner { temperature_c: f64::from(t), ..corner.clone() })
        })
        .collect();

    // Kit figures, read before any run so that a bad file stops the sizer early
    let npn_sigma = kit::npn_area_sigma(kit)?;
    let pmos_mismatch = kit::mos_mismatch(kit, &spec.ota.pmos)?;
    let nmos_mismatch = kit::mos_mismatch(kit, &spec.ota.nmos)?;
    let resistor_mismatch = kit::resistor_mismatch(kit, &spec.resistor.kind)?;
    let valid = kit::npn_valid_range(kit)?;
    for (model, length) in [
        (&spec.ota.pmos, spec.ota.pmos_mirror_length_um),
        (&spec.ota.nmos, spec.ota.nmos_mirror_length_um),
        (&spec.ota.pmos, spec.ota.cascode_length_um),
        (&spec.ota.nmos, spec.ota.cascode_length_um),
        (&spec.ota.nmos, spec.load_range.mc_length_um),
    ] {
        for corner in &checks {
            tables.table(model, length, &corner.process, corner.temperature_c as i32)?;
        }
    }

    // ARRAY
    let area_allowed = spec.mismatch.npn_array_share_of_area * limits.area.max.expect("checked on reading");
    let (array, rows, cols, area) = choose_units(ratio, ota_factor, dummies, area_allowed)?;
    let choice = ArrayChoice {
        ratio,
        ota_factor,
        units: array.units,
        dummies,
        counts: array.counts(),
        tile_command: tile_command(&array, dummies),
        rows,
        cols,
        area_um2: area,
        area_allowed_um2: area_allowed,
    };

    // RESISTOR UNIT
    let fit_folder = request.work.join("fit");
    let fit_run = Run::new(fit_folder.clone(), resistor_fit_deck(&spec.resistor.kind, spec.resistor.unit_width_um));
    let fit = run_all(&[fit_run], request, kit, |run, log| read_resistor_fit(&log, &run.folder))?.remove(0);
    let segments = |ohm: f64| fit.segments(ohm, spec.resistor.unit_width_um, spec.resistor.segment_max_length_um);

    // OUTPUT VOLTAGE: solve on the core at tt, then every corner
    let vt27 = thermal_voltage(27.0)?;
    let n = f64::from(ratio);
    let i = spec.core.ptat_current_a;
    // R2 carries (1 + k) i with VT ln N across it. R1 and R3 start from VB near 0.6 V and R1/R3 near 0.7, and the
    // solve does not depend on them, because VB and the core's current are set by R2 alone.
    let r2_hand = vt27 * n.ln() / ((1.0 + f64::from(ota_factor)) * i);
    let r1_hand = (spec.output.target_vout_v - 1.7 * 0.6) / ((n + 1.0) * i);
    let first = Divider { r1: segments(r1_hand)?, r2: segments(r2_hand)?, r3: segments(r1_hand / 0.7)? };
    let deck = |corner: &Corner, divider: Divider| CoreDeck {
        corner: corner.clone(),
        array,
        divider,
        kind: spec.resistor.kind.clone(),
        target_vout_v: spec.output.target_vout_v,
        collector_drop_v: spec.core.collector_drop_v,
        temperatures_c: TEMPERATURES_C.to_vec(),
        seed: None,
    };
    let solve_folder = request.work.join("solve_tt");
    let solve = run_all(&[core_run(&solve_folder, &deck(&tt, first))], request, kit, |run, log| {
        read_core_points(&log, &run.folder, &TEMPERATURES_C)
    })?
    .remove(0);
    let (points, r2_at_27) = solve_points(&solve)?;
    let ratios = solve_ratios(&points, spec.output.target_vout_v, r2_at_27)?;
    let r1_ohm = ratios.r1_over_r2 * r2_at_27;
    let divider = Divider { r1: segments(r1_ohm)?, r2: first.r2, r3: segments(r1_ohm / ratios.r1_over_r3)? };
    let ohm = [fit.ohm(&divider.r1), fit.ohm(&divider.r2), fit.ohm(&divider.r3)];

    let corner_runs: Vec<Run> = limits
        .corners
        .iter()
        .map(|c| core_run(&request.work.join(format!("core_{}", c.name)), &deck(c, divider)))
        .collect();
    let core_points =
        run_all(&corner_runs, request, kit, |run, log| read_core_points(&log, &run.folder, &TEMPERATURES_C))?;
    let core: Vec<CornerRun> = limits
        .corners
        .iter()
        .zip(core_points)
        .zip(&corner_runs)
        .map(|((c, points), run)| CornerRun { corner: c.name.clone(), run: run_name(&run.folder, request), points })
        .collect();
    let point_at = |corner: &str, temperature: i32| -> Result<CorePoint> {
        core.iter()
            .find(|c| c.corner == corner)
            .and_then(|c| c.points.iter().find(|p| p.temperature_c == temperature))
            .copied()
            .ok_or_else(|| Error::new(format!("no core point at {corner}, {temperature} C")))
    };
    let nominal = point_at("tt", 27)?;

    let multiplier = ptat_multiplier(&our_wiring(ota_factor, ratio)?)?;
    let base_a = (nominal.core_a() - (n + 1.0) * nominal.q4_a / f64::from(ota_factor)).max(0.0);
    let general_form_vout_v = mixed_mode_vout(
        nominal.vb_v,
        &Ohms { r1_ohm: ohm[0], r2_ohm: ohm[1], r3_ohm: ohm[2] },
        multiplier,
        n,
        27.0,
        base_a,
    )?;

    // MISMATCH
    let s = sensitivities(&nominal, ratio, ota_factor, ohm, 27.0)?;
    let [c3, c4, c1, c2] = array.counts();
    let mut shares = Vec::new();
    for (part, count, sensitivity) in [("Q3", c3, s.q3), ("Q4", c4, s.q4), ("Q1", c1, s.q1), ("Q2", c2, s.q2)] {
        let relative = npn_sigma / f64::from(count).sqrt();
        shares.push(Share {
            part: part.into(),
            count,
            relative_sigma: relative,
            sensitivity_v: sensitivity,
            sigma_v: (relative * sensitivity).abs(),
        });
    }
    for (part, segments, sensitivity) in [("R1", divider.r1, s.r1), ("R2", divider.r2, s.r2), ("R3", divider.r3, s.r3)]
    {
        let relative = resistor_mismatch.relative_sigma(segments.width_um, segments.total_length_um());
        shares.push(Share {
            part: part.into(),
            count: segments.count,
            relative_sigma: relative,
            sensitivity_v: sensitivity,
            sigma_v: (relative * sensitivity).abs(),
        });
    }
    let quadrature = |shares: &[Share]| shares.iter().map(|s| s.sigma_v * s.sigma_v).sum::<f64>().sqrt();
    let core_sigma = quadrature(&shares);

    let mut by_units = Vec::new();
    for units in 1..=array.units.max(8) {
        let candidate = CoreArray { units, ..array };
        let (_, _, area) = footprint(&candidate, dummies)?;
        let scaled: f64 = shares
            .iter()
            .map(|share| {
                let factor = if share.part.starts_with('Q') { f64::from(array.units) / f64::from(units) } else { 1.0 };
                share.sigma_v * share.sigma_v * factor
            })
            .sum::<f64>()
            .sqrt();
        by_units.push((units, area, scaled));
    }

    // OTA MIRRORS, each pair at its share of the core's sigma
    let branch = nominal.q3_a;
    let pair_target = spec.mismatch.each_mirror_share_of_core_sigma * core_sigma / s.q3.abs();
    let mc = &spec.load_range;
    let mc_device = Mos::new(&spec.ota.nmos, mc.mc_width_um, mc.mc_length_um);
    let mc_runs: Vec<Run> = checks
        .iter()
        .map(|c| {
            let temperature = c.temperature_c as i32;
            let folder = request.work.join(format!("mc_{}", run_label(c)));
            let currents = [mc.mc_current_at_min_load_a, mc.mc_current_at_full_load_a];
            Run::new(folder, ota::mc_deck(&mc_device, &c.process, temperature, currents))
        })
        .collect();
    let mc_gates = run_all(&mc_runs, request, kit, |run, log| ota::read_mc(&log, &run.folder))?;
    let mc_gate = |corner: &Corner| -> Result<[f64; 2]> {
        checks
            .iter()
            .zip(&mc_gates)
            .find(|(c, _)| c.name == corner.name && c.temperature_c == corner.temperature_c)
            .map(|(_, gates)| *gates)
            .ok_or_else(|| Error::new(format!("no run of MC at {}, {} C", corner.name, corner.temperature_c)))
    };

    // CASCODE BIAS
    // PMOS: a divider from VOUT (drop resistor, a diode that replicates the cascode, feed resistor to ground) puts the
    // mirror drains at alpha (VOUT - VGS_diode) + VGS_diode - VGS_cascode, alpha being the drop resistor's share.
    // NMOS: a replica stack, a cascode diode on a mirror diode fed from VOUT, with a tap of share gamma across it,
    // puts the drains at gamma (VGS_cascode' + VGS_mirror') - VGS_cascode. They follow the mirror's own VGS over the
    // process corners, which a divider from VOUT cannot do. A mirror width is taken only if some share keeps the
    // mirror and its cascodes saturated at every corner with VOUT at the bottom of its band.
    let cascode = |model: &str| Mos::new(model, spec.ota.cascode_width_um, spec.ota.cascode_length_um);
    let scaled = |model: &str, width_um: f64, length_um: f64, current_a: f64| {
        let width = (width_um * current_a / branch / ota::WIDTH_STEP_UM).round() * ota::WIDTH_STEP_UM;
        Mos::new(model, width.max(ota::MIN_WIDTH_UM), length_um)
    };
    let bias_current = spec.ota.cascode_bias_current_a;
    let (stack_current, tap_current) = (spec.ota.nmos_stack_current_a, spec.ota.nmos_tap_current_a);
    let pmos_diode = scaled(&spec.ota.pmos, spec.ota.cascode_width_um, spec.ota.cascode_length_um, bias_current);
    let stack_cascode = scaled(&spec.ota.nmos, spec.ota.cascode_width_um, spec.ota.cascode_length_um, stack_current);
    let stack_mirror = |mirror: &Mos| scaled(&mirror.model, mirror.width_um, mirror.length_um, stack_current);
    let vgs_at = |m: &Mos, corner: &Corner, current: f64| -> Result<f64> {
        Ok(tables
            .point(&m.model, m.width_um, m.length_um, &corner.process, corner.temperature_c as i32, current)?
            .vgs_v)
    };
    let tt27 = Corner { temperature_c: 27.0, ..tt.clone() };
    let pmos_divider_ohm = (spec.output.target_vout_v - vgs_at(&pmos_diode, &tt27, bias_current)?) / bias_current;
    let stack_v = |mirror: &Mos, corner: &Corner, current: f64| -> Result<f64> {
        Ok(vgs_at(&stack_cascode, corner, current)? + vgs_at(&stack_mirror(mirror), corner, current)?)
    };
    // Feed and tap resistances at tt, 27 C
    let stack_ohm = |mirror: &Mos| -> Result<(f64, f64)> {
        let top = stack_v(mirror, &tt27, stack_current)?;
        Ok(((spec.output.target_vout_v - top) / (stack_current + tap_current), top / tap_current))
    };
    let scale = |point: &CorePoint| point.r2_ohm() / ohm[1];
    let pmos_bias = |corner: &Corner, point: &CorePoint, vout: f64| -> Result<BiasPoint> {
        let total = pmos_divider_ohm * scale(point);
        let mut current = bias_current;
        let mut vgs = 0.0;
        for _ in 0..40 {
            vgs = vgs_at(&pmos_diode, corner, current)?;
            current = (vout - vgs) / total;
        }
        let cascode_vgs = vgs_at(&cascode(&spec.ota.pmos), corner, point.q3_a)?;
        Ok(BiasPoint { current_a: current, slope_v: vout - vgs, offset_v: vgs - cascode_vgs })
    };
    let nmos_bias = |mirror: &Mos, corner: &Corner, point: &CorePoint, vout: f64| -> Result<BiasPoint> {
        let (feed, tap) = stack_ohm(mirror)?;
        let (feed, tap) = (feed * scale(point), tap * scale(point));
        let mut current = stack_current;
        let mut top = 0.0;
        for _ in 0..60 {
            top = stack_v(mirror, corner, current)?;
            let next = ((vout - top) / feed - top / tap).max(1e-3 * stack_current);
            current = 0.5 * (current + next);
        }
        let cascode_vgs = vgs_at(&cascode(&spec.ota.nmos), corner, point.q3_a)?;
        Ok(BiasPoint { current_a: current + top / tap, slope_v: top, offset_v: -cascode_vgs })
    };
    let window = |mirror: &Mos, nmos_mirror: Option<&Mos>, correction: &BTreeMap<String, f64>| -> Result<Window> {
        let mut window = Window { low: 0.0, high: 1.0, low_at: "the divider".into(), high_at: "the divider".into() };
        for corner in &checks {
            let temperature = corner.temperature_c as i32;
            let point = point_at(&corner.name, temperature)?;
            let at =
                |m: &Mos| tables.point(&m.model, m.width_um, m.length_um, &corner.process, temperature, point.q3_a);
            let (own, own_cascode) = (at(mirror)?, at(&cascode(&mirror.model))?);
            let vout = vout_low;
            let bias = match nmos_mirror {
                Some(_) => pmos_bias(corner, &point, vout)?,
                None => nmos_bias(mirror, corner, &point, vout)?,
            };
            let low = own.vdsat_v + SATURATION_MARGIN_V;
            let mut high = own.vgs_v - own_cascode.vdsat_v - SATURATION_MARGIN_V;
            if let Some(n1) = nmos_mirror {
                // Into N1, and up to the VCTRL that MC needs for the full load
                let full_load = mc_gate(corner)?[1];
                high = high.min(vout - at(n1)?.vgs_v - own_cascode.vdsat_v - SATURATION_MARGIN_V);
                high = high.min(vout - full_load - own_cascode.vdsat_v - SATURATION_MARGIN_V);
            } else {
                // Down to the VCTRL of the least load
                let least_load = mc_gate(corner)?[0];
                high = high.min(least_load - own_cascode.vdsat_v - SATURATION_MARGIN_V);
            }
            let error = correction.get(&check_label(corner)).copied().unwrap_or(0.0);
            let (low, high) = (bias.alpha_for(low - error), bias.alpha_for(high - error));
            if low > window.low {
                window.low = low;
                window.low_at = check_label(corner);
            }
            if high < window.high {
                window.high = high;
                window.high_at = check_label(corner);
            }
        }
        Ok(window)
    };
    let diode_limit = vout_low - valid.vce_min_v - SATURATION_MARGIN_V;
    let diode_fits = |mirror: &Mos| -> Result<bool> {
        for corner in &checks {
            let temperature = corner.temperature_c as i32;
            let current = point_at(&corner.name, temperature)?.q3_a;
            if tables
                .point(&mirror.model, mirror.width_um, mirror.length_um, &corner.process, temperature, current)?
                .vgs_v
                > diode_limit
            {
                return Ok(false);
            }
        }
        Ok(true)
    };

    let nmos_length = spec.ota.nmos_mirror_length_um;
    let nmos_choice = narrowest_width(
        |w| sigma_of_pair(&tables, &spec.ota.nmos, &nmos_mismatch, nmos_length, branch, w),
        |w| Ok(window(&Mos::new(&spec.ota.nmos, w, nmos_length), None, &BTreeMap::new())?.open()),
        pair_target,
    )
    .map_err(|e| Error::at_key(&request.spec_path, "ota.nmos_mirror_length_um", e.message))?;
    let nmos_mirror = Mos::new(&spec.ota.nmos, nmos_choice.width_um, nmos_length);
    let pmos_length = spec.ota.pmos_mirror_length_um;
    let pmos_choice = narrowest_width(
        |w| sigma_of_pair(&tables, &spec.ota.pmos, &pmos_mismatch, pmos_length, branch, w),
        |w| {
            let mirror = Mos::new(&spec.ota.pmos, w, pmos_length);
            Ok(diode_fits(&mirror)? && window(&mirror, Some(&nmos_mirror), &BTreeMap::new())?.open())
        },
        pair_target,
    )
    .map_err(|e| Error::at_key(&request.spec_path, "ota.pmos_mirror_length_um", e.message))?;
    let pmos_mirror = Mos::new(&spec.ota.pmos, pmos_choice.width_um, pmos_length);
    let sigma_width = |model: &str, mismatch: &MosMismatch, length: f64| -> Result<f64> {
        let sigma = |w| sigma_of_pair(&tables, model, mismatch, length, branch, w);
        Ok(narrowest_width(sigma, |_| Ok(true), pair_target)?.width_um)
    };
    let sigma_widths = [
        sigma_width(&spec.ota.pmos, &pmos_mismatch, pmos_length)?,
        sigma_width(&spec.ota.nmos, &nmos_mismatch, nmos_length)?,
    ];
    let core_parts = shares.len();
    for (part, relative, count) in [
        ("PMOS mirror A", pmos_choice.sigma, 2),
        ("PMOS mirror B", pmos_choice.sigma, 2),
        ("NMOS mirror", nmos_choice.sigma, 2),
    ] {
        shares.push(Share {
            part: part.into(),
            count,
            relative_sigma: relative,
            sensitivity_v: s.q3,
            sigma_v: (relative * s.q3).abs(),
        });
    }
    let mirror_sigma = quadrature(&shares[core_parts..]);
    let total_sigma = (core_sigma * core_sigma + mirror_sigma * mirror_sigma).sqrt();
    let mean = nominal.vout_v;
    let band_yield =
        normal_cdf((limits.vout_max() - mean) / total_sigma) - normal_cdf((limits.vout_min() - mean) / total_sigma);
    let pmos_cascode = cascode(&spec.ota.pmos);
    let nmos_cascode = cascode(&spec.ota.nmos);

    let design = |corrections: [&BTreeMap<String, f64>; 2]| -> Result<(OtaDevices, [f64; 2], [Window; 2])> {
        let mut shares = Vec::new();
        for (side, window) in [
            ("PMOS", window(&pmos_mirror, Some(&nmos_mirror), corrections[0])?),
            ("NMOS", window(&nmos_mirror, None, corrections[1])?),
        ] {
            if !window.open() {
                return Err(Error::new(format!(
                    "{side} cascode bias: no share keeps the mirror saturated (needs {:.3} at {}) and its cascodes \
                     saturated (allows {:.3} at {}) with {SATURATION_MARGIN_V} V each",
                    window.low, window.low_at, window.high, window.high_at
                )));
            }
            shares.push((0.5 * (window.low + window.high), window));
        }

        // Each resistor of a divider or tap from the unit, and the share that the segments give
        let split = |share: f64, total: f64| -> Result<(Segments, Segments, f64)> {
            let (low, high) = (segments(share * total)?, segments((1.0 - share) * total)?);
            let realised = fit.ohm(&low) / (fit.ohm(&low) + fit.ohm(&high));
            Ok((low, high, realised))
        };
        let (pmos_drop, pmos_feed, alpha) = split(shares[0].0, pmos_divider_ohm)?;
        let (feed, tap) = stack_ohm(&nmos_mirror)?;
        let (nmos_tap_lower, nmos_tap_upper, gamma) = split(shares[1].0, tap)?;
        let devices = OtaDevices {
            pmos_mirror: pmos_mirror.clone(),
            nmos_mirror: nmos_mirror.clone(),
            pmos_cascode: pmos_cascode.clone(),
            nmos_cascode: nmos_cascode.clone(),
            pmos_bias_diode: pmos_diode.clone(),
            nmos_stack_cascode: stack_cascode.clone(),
            nmos_stack_mirror: stack_mirror(&nmos_mirror),
            pmos_drop,
            pmos_feed,
            nmos_feed: segments(feed)?,
            nmos_tap_upper,
            nmos_tap_lower,
        };
        Ok((devices, [alpha, gamma], [shares[0].1.clone(), shares[1].1.clone()]))
    };

    // FIRST CC from Eq. 10 and the zero in full
    let cc = lead_capacitance(ohm[0], spec.ota.first_lead_zero_hz, f64::from(ota_factor) / n)?;
    let zero_eq10_hz = lead_zero_hz(ohm[0], cc, f64::from(ota_factor) / n)?;
    let zero_full_hz = transconductance(&nominal, ratio, ota_factor, ohm, 27.0)? / (TAU * cc);

    // BIAS MODEL'S ERROR: the tables leave out the NMOS cascodes' body effect, so a first operating point of the OTA
    // at every corner measures how far the mirror drains sit from the model, and the dividers are chosen again with
    // that error carried. The mirror widths stay as chosen.
    let predicted = |corner: &Corner, point: &CorePoint, ratio: [f64; 2]| -> Result<[f64; 2]> {
        Ok([
            pmos_bias(corner, point, vout_low)?.drain_v(ratio[0]),
            nmos_bias(&nmos_mirror, corner, point, vout_low)?.drain_v(ratio[1]),
        ])
    };
    let ota_deck = |corner: &Corner, point: &CorePoint, devices: &OtaDevices, vctrl_v: f64| -> String {
        ota::ota_deck(
            &OtaDeck {
                title: "OTA of the self-referenced core at its operating point",
                devices,
                kind: &spec.resistor.kind,
                process: &corner.process,
                res: &corner.res,
                temperature_c: corner.temperature_c as i32,
                vout_v: vout_low,
                vctrl_v,
                q3_a: point.q3_a,
                q4_a: point.q4_a,
                q3_collector_farad: point.q3_collector_farad,
                q4_collector_farad: point.q4_collector_farad,
                cc_farad: cc,
            },
            false,
        )
    };
    let (first_devices, first_ratio, _) = design([&BTreeMap::new(), &BTreeMap::new()])?;
    let mut first_runs = Vec::new();
    for corner in &checks {
        let point = point_at(&corner.name, corner.temperature_c as i32)?;
        let vctrl = 0.5 * (mc_gate(corner)?[0] + mc_gate(corner)?[1]);
        let folder = request.work.join(format!("ota_first_{}", run_label(corner)));
        first_runs.push(Run::new(folder, ota_deck(corner, &point, &first_devices, vctrl)));
    }
    let first_points = run_all(&first_runs, request, kit, |run, log| read_ota_point(&log, &run.folder))?;
    let mut corrections = [BTreeMap::new(), BTreeMap::new()];
    for (corner, op) in checks.iter().zip(&first_points) {
        let point = point_at(&corner.name, corner.temperature_c as i32)?;
        let [pmos, nmos] = predicted(corner, &point, first_ratio)?;
        corrections[0].insert(check_label(corner), vout_low - op.sa1_v - pmos);
        corrections[1].insert(check_label(corner), op.sn1_v - nmos);
    }
    let (devices, bias_ratio, bias_windows) = design([&corrections[0], &corrections[1]])?;

    // OTA AT EVERY CORNER: capacitances from the kit's operating point, gm from the tables
    let mut ota_runs = Vec::new();
    let mut open_runs = Vec::new();
    let mut pending = Vec::new();
    for corner in &checks {
        let temperature = corner.temperature_c as i32;
        let point = point_at(&corner.name, temperature)?;
        let at = |m: &Mos| tables.point(&m.model, m.width_um, m.length_um, &corner.process, temperature, point.q3_a);
        let (pm, nm, pc, nc) = (at(&pmos_mirror)?, at(&nmos_mirror)?, at(&pmos_cascode)?, at(&nmos_cascode)?);
        let [pmos_drain, nmos_drain] = predicted(corner, &point, bias_ratio)?;
        let bias_current = [
            pmos_bias(corner, &point, spec.output.target_vout_v)?.current_a,
            nmos_bias(&nmos_mirror, corner, &point, spec.output.target_vout_v)?.current_a,
        ];
        let vctrl_max = vout_low - pmos_drain - pc.vdsat_v - SATURATION_MARGIN_V;
        let vctrl_min = nmos_drain + nc.vdsat_v + SATURATION_MARGIN_V;
        let folder = request.work.join(format!("ota_{}", run_label(corner)));
        let vctrl_v = 0.5 * (vctrl_max + vctrl_min);
        ota_runs.push(Run::new(folder, ota_deck(corner, &point, &devices, vctrl_v)));
        let open = ota::OpenLoopDeck {
            devices: &devices,
            array,
            divider,
            kind: &spec.resistor.kind,
            process: &corner.process,
            res: &corner.res,
            hbt: &corner.hbt,
            temperature_c: temperature,
            vout_v: point.vout_v,
            vctrl_v,
        };
        // The open loop is the slowest deck, so it runs at each corner's own temperature only
        let own = limits.corner(&corner.name)?.temperature_c == corner.temperature_c;
        if own {
            let folder = request.work.join(format!("open_{}", run_label(corner)));
            open_runs.push((pending.len(), Run::new(folder, ota::open_loop_deck(&open))));
        }
        pending.push((
            corner.clone(),
            point,
            pm,
            nm,
            pc,
            nc,
            pmos_drain,
            nmos_drain,
            bias_current,
            vctrl_max,
            vctrl_min,
        ));
    }
    let ota_points = run_all(&ota_runs, request, kit, |run, log| read_ota_point(&log, &run.folder))?;
    let runs: Vec<Run> = open_runs.iter().map(|(_, run)| run.clone()).collect();
    let open_points = run_all(&runs, request, kit, |run, log| ota::read_open_loop(&log, &run.folder))?;
    let mut open_at: Vec<Option<ota::OpenLoop>> = vec![None; pending.len()];
    for ((index, _), open) in open_runs.iter().zip(open_points) {
        open_at[*index] = Some(open);
    }
    let mut ota_corners = Vec::new();
    for (((item, op), run), open) in pending.into_iter().zip(ota_points).zip(&ota_runs).zip(open_at) {
        let (corner, point, pm, nm, pc, nc, pmos_drain, nmos_drain, bias_current, _, _) = item;
        let temperature = corner.temperature_c as i32;
        let corner_ohm = ohm.map(|r| r * point.r2_ohm() / ohm[1]);

        // Margins take the mirror drains from the kit's operating point, which carries the NMOS cascodes' body
        // effect that the tables leave out. The drains move by the divider's share of a change in VOUT.
        let pmos_drain_op = vout_low - op.sa1_v;
        let nmos_drain_op = op.sn1_v;
        let vctrl_max = vout_low - pmos_drain_op - pc.vdsat_v - SATURATION_MARGIN_V;
        let vctrl_min = nmos_drain_op + nc.vdsat_v + SATURATION_MARGIN_V;
        ota_corners.push(OtaCorner {
            corner: corner.name.clone(),
            temperature_c: temperature,
            run: run_name(&run.folder, request),
            branch_a: point.q3_a,
            op,
            pmos_mirror: pm,
            nmos_mirror: nm,
            pmos_cascode: pc,
            nmos_cascode: nc,
            vout_v: vout_low,
            open,
            pmos_drain_v: pmos_drain_op,
            nmos_drain_v: nmos_drain_op,
            predicted_drain_v: [pmos_drain, nmos_drain],
            bias_current_a: bias_current,
            n1_pole_hz: nm.gm_s / (TAU * (op.n1_farad + cc)),
            da_pole_hz: pm.gm_s / (TAU * (op.da_farad + point.q3_collector_farad)),
            db_pole_hz: pm.gm_s / (TAU * (op.db_farad + point.q4_collector_farad)),
            vb_pole_hz: vb_conductance(&point, ratio, ota_factor, corner_ohm, corner.temperature_c)?
                / (TAU * point.vb_farad),
            vctrl_max_v: vctrl_max,
            vctrl_min_v: vctrl_min,
        });
    }
    let ota_at = |corner: &Corner| {
        ota_corners
            .iter()
            .find(|c| c.corner == corner.name && f64::from(c.temperature_c) == corner.temperature_c)
            .ok_or_else(|| Error::new(format!("no OTA point at {}", check_label(corner))))
    };

    // OUTPUT BRANCH: gain against the load row at ff_bcs, headroom at ss_wcs
    let hot = point_at(&hot_fast.name, hot_fast.temperature_c as i32)?;
    let hot_ota = ota_at(&hot_fast)?;
    let (load_low, load_high) = limits.load_range_a()?;
    let swing = mc_gate(&hot_fast)?[1] - mc_gate(&hot_fast)?[0];
    // mV/mA is V/A
    let vout_allowed = limits.load_reg.max.expect("checked") * (load_high - load_low);
    let hot_ohm = ohm.map(|r| r * hot.r2_ohm() / ohm[1]);
    let gm = transconductance(&hot, ratio, ota_factor, hot_ohm, hot_fast.temperature_c)?;
    // Output conductances come from the kit's operating point, because the tables hold gm/gds at |VDS| = 0.9 V only,
    // far above where the mirror devices sit
    let output_ohm = hot_ota.op.output_ohm();
    let cold_ota = ota_at(&cold_slow)?;
    let output = OutputBranch {
        swing_v: swing,
        vout_allowed_v: vout_allowed,
        gain_needed: swing / vout_allowed,
        transconductance_s: gm,
        output_ohm,
        gain: gm * output_ohm,
        vctrl_needed_v: mc_gate(&cold_slow)?[1],
        vctrl_max_v: cold_ota.vctrl_max_v,
    };
    check_output_branch(&output, &hot_fast.name, &cold_slow.name, vout_low)?;

    // VCE AND VBE
    let vce_limit = limits.npn_vce.max.expect("checked");
    let mut vce = Vec::new();
    let hot_vsg = tables
        .point(
            &spec.ota.pmos,
            pmos_mirror.width_um,
            pmos_mirror.length_um,
            &hot_fast.process,
            hot_fast.temperature_c as i32,
            hot.q3_a,
        )?
        .vgs_v;
    for (device, value) in [
        ("Q3", vout_high - hot_vsg),
        ("Q4", vout_high - hot_vsg - hot.ve_v),
        ("Q1", hot.vb_v),
        ("Q2", hot.vb_v - hot.ve_v),
    ] {
        vce.push(Margin {
            item: format!("{device} VCE at VOUT {vout_high} V, under the npn_vce row"),
            corner: check_label(&hot_fast),
            value_v: value,
            bound_v: vce_limit,
            margin_v: vce_limit - value,
            needed_v: VCE_MARGIN_V,
        });
    }
    for corner in &checks {
        let temperature = corner.temperature_c as i32;
        let point = point_at(&corner.name, temperature)?;
        let vsg = tables
            .point(
                &spec.ota.pmos,
                pmos_mirror.width_um,
                pmos_mirror.length_um,
                &corner.process,
                temperature,
                point.q3_a,
            )?
            .vgs_v;
        for (device, value) in [("Q3", vout_low - vsg), ("Q4", vout_low - vsg - point.ve_v)] {
            vce.push(Margin {
                item: format!("{device} VCE at VOUT {vout_low} V, above the model's least VCE"),
                corner: check_label(corner),
                value_v: value,
                bound_v: valid.vce_min_v,
                margin_v: value - valid.vce_min_v,
                needed_v: 0.0,
            });
        }
    }
    refuse_least("VCE", &vce)?;

    let mut vbe = Vec::new();
    for device in ["Q1", "Q2", "Q3", "Q4"] {
        let mut values = Vec::new();
        for run in &core {
            for p in &run.points {
                let value = if device == "Q1" || device == "Q3" { p.vb_v } else { p.vb_v - p.ve_v };
                values.push((value, format!("{}, {} C", run.corner, p.temperature_c)));
            }
        }
        let least = values.iter().min_by(|a, b| a.0.total_cmp(&b.0)).cloned().expect("points");
        let greatest = values.iter().max_by(|a, b| a.0.total_cmp(&b.0)).cloned().expect("points");
        vbe.push(VbeRange {
            device: device.into(),
            least_v: least.0,
            least_at: least.1,
            greatest_v: greatest.0,
            greatest_at: greatest.1,
        });
    }

    // SATURATION OF EVERY OTA DEVICE at its worst corner
    let mut saturation = Vec::new();
    for c in &ota_corners {
        let (pm, nm, pc, nc) = (&c.pmos_mirror, &c.nmos_mirror, &c.pmos_cascode, &c.nmos_cascode);
        let corner = checks
            .iter()
            .find(|k| k.name == c.corner && k.temperature_c as i32 == c.temperature_c)
            .ok_or_else(|| Error::new(format!("no check at {}, {} C", c.corner, c.temperature_c)))?;
        let [low_vctrl, high_vctrl] = mc_gate(corner)?;
        for (item, vds, vdsat) in [
            ("PMOS mirror devices (mpa1, mpa2, mpb1, mpb2)", c.pmos_drain_v, pm.vdsat_v),
            ("PMOS input cascodes (mpac1, mpbc1)", pm.vgs_v - c.pmos_drain_v, pc.vdsat_v),
            ("PMOS cascode into N1 (mpac2)", c.vout_v - c.pmos_drain_v - nm.vgs_v, pc.vdsat_v),
            ("PMOS output cascode at full-load VCTRL (mpbc2)", c.vout_v - c.pmos_drain_v - high_vctrl, pc.vdsat_v),
            ("NMOS mirror devices (mna1, mna2)", c.nmos_drain_v, nm.vdsat_v),
            ("NMOS input cascode (mnac1)", nm.vgs_v - c.nmos_drain_v, nc.vdsat_v),
            ("NMOS output cascode at least-load VCTRL (mnac2)", low_vctrl - c.nmos_drain_v, nc.vdsat_v),
        ] {
            saturation.push(Margin {
                item: item.into(),
                corner: format!("{}, {} C", c.corner, c.temperature_c),
                value_v: vds,
                bound_v: vdsat,
                margin_v: vds - vdsat,
                needed_v: SATURATION_MARGIN_V,
            });
        }
    }
    refuse_least("saturation", &saturation)?;

    // VOUT-DOMAIN CURRENT at tt: R1 carries VB/R3 and (N + 1) i, the OTA four branches of k i, and two dividers
    let tt_ota = ota_at(&tt)?;
    let mut greatest = (0.0, String::new());
    for c in &ota_corners {
        let point = point_at(&c.corner, c.temperature_c)?;
        if point.r1_a + c.op.supply_a > greatest.0 {
            greatest = (point.r1_a + c.op.supply_a, format!("{}, {} C", c.corner, c.temperature_c));
        }
    }
    let r1_branch = nominal.vb_v / ohm[2] + (n + 1.0) * i;
    let domain = DomainCurrent {
        r1_branch_a: r1_branch,
        ota_a: 4.0 * f64::from(ota_factor) * i,
        bias_a: bias_current + stack_current + tap_current,
        budget_a: r1_branch + 4.0 * f64::from(ota_factor) * i + bias_current + stack_current + tap_current,
        core_run_a: nominal.r1_a,
        ota_run_a: tt_ota.op.supply_a,
        greatest_a: greatest.0,
        greatest_at: greatest.1,
    };

    Ok(Sizing {
        command: request.command.clone(),
        target_vout_v: spec.output.target_vout_v,
        array: choice,
        resistor_kind: spec.resistor.kind.clone(),
        fit,
        divider,
        divider_ohm: ohm,
        ratios,
        multiplier,
        general_form_vout_v,
        ptat_current_a: nominal.q4_a / f64::from(ota_factor),
        chosen_current_a: spec.core.ptat_current_a,
        core,
        mismatch: SigmaReport {
            npn_unit_sigma: npn_sigma,
            mos: [pmos_mismatch, nmos_mismatch],
            resistor_sheet_sigma_um: resistor_mismatch.sheet_sigma_um,
            shares,
            core_sigma_v: core_sigma,
            mirror_sigma_v: mirror_sigma,
            mirror_target_v: pair_target * s.q3.abs(),
            mirror_choices: [pmos_choice, nmos_choice],
            sigma_widths_um: sigma_widths,
            total_sigma_v: total_sigma,
            mean_v: mean,
            band_yield,
            limit_v: limits.vout_sigma.max.expect("checked") * 1e-3,
            by_units,
        },
        ota: devices,
        bias_ratio,
        bias_windows,
        bias_corrections_v: corrections,
        cc_farad: cc,
        zero_eq10_hz,
        zero_full_hz,
        ota_corners,
        output,
        vce,
        saturation,
        vbe,
        vbe_valid_v: [valid.vbe_min_v, valid.vbe_max_v],
        domain,
    })
}

/// Sizes, then writes the JSON and the report together or not at all.
pub fn run(request: &Request, kit: &Path) -> Result<Sizing> {
    let sizing = size_ldo(request, kit)?;
    let json =
        serde_json::to_string_pretty(&sizing).map_err(|e| Error::new(format!("cannot write the sizing: {e}")))?;
    let report = crate::report::sizing_report(&sizing);
    write_all_atomic(&[(request.json.clone(), json + "\n"), (request.doc.clone(), report)])?;
    Ok(sizing)
}
