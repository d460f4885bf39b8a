use super::{
    Inputs, Runner, array::ArrayChoice, bias::BiasDesign, check_label, ecm::EcmDesign, output_voltage::OutputVoltage,
    run_label, whole,
};
use crate::core::{ResistorFit, Segments, read_resistor_fit, resistor_fit_deck};
use crate::error::{Error, Result};
use crate::ota::Mos;
use crate::pass::PassDevices;
use crate::spec::Corner;
use crate::spice::Run;
use crate::startup::StartupDevices;
use crate::whole_loop::{Output, Regulator, SWEEP_FILE, netlist, read_sweep, sweep_control};
use serde::{Deserialize, Serialize};
use std::fs;

/// VOUT, the current pushed into the held VOUT and OVD1's sink current, at one point of a sweep.
pub type SweepPoint = (f64, f64, f64);

/// The sink's VGS is read at ff and -40 C, where it is least for a given current.
const SINK_PROCESS: &str = "ff";
const SINK_TEMPERATURE_C: i32 = -40;

/// OVD1's share of the sink current allowed in regulation, against I_off.
pub const SINK_OFF_SHARE: f64 = 0.01;

/// The start-up's devices and what the sweeps of VOUT found with and without it.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct StartupDesign {
    pub devices: StartupDevices,
    pub sink_current_a: f64,           // at the inrush limit, over the mirror ratio
    pub sink_vgs_v: f64,               // at that current, ff, -40 C
    pub sink_vgs_at_table_top: bool,   // the current lies above the table, whose top row's VGS was taken
    pub sink_resistor_wanted_ohm: f64, // from the inrush limit
    pub sink_resistor_ohm: f64,        // as built, at tt, 27 C, at its own width
    pub detector_resistor_ohm: f64,    // as built, at tt, 27 C
    pub full_load_a: f64,
    pub release_threshold_a: f64, // the sink current under which the hold alone no longer carries the full load
    pub release_margin_v: f64,
    pub band_bottom_v: f64,
    pub inrush_limit_a: f64,
    pub sink_off_bound_a: f64,
    pub corners: Vec<StartupCorner>,
    pub mirror_lengths_um: [f64; 2], // the OTA mirrors (PMOS, NMOS) of the sweeps
}

/// One corner's sweeps of VOUT, without and with the start-up.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct StartupCorner {
    pub corner: String,
    pub vin_v: f64,
    pub full_load_level_v: Option<f64>, // least VOUT from which the loop alone pushes the full load up to the band
    pub release_v: f64,                 // least VOUT from which the sink stays under the release threshold
    pub least_held_a: f64,              // least current pushed under the band with the start-up
    pub least_held_at_v: f64,
    pub inrush_a: f64,       // pushed at VOUT = 0 with the start-up
    pub sink_in_band_a: f64, // OVD1's sink at the band's bottom
    pub runs: Vec<String>,   // with the start-up, then the loop alone where it was run
}

// DEVICES

/// R_s sets the sink current with the hold node at VIN, and MP2 carries about the mirror ratio times that.
pub fn sink_resistor_ohm(vin_max_v: f64, sink_vgs_v: f64, mirror_ratio: f64, inrush_limit_a: f64) -> f64 {
    (vin_max_v - sink_vgs_v) * mirror_ratio / inrush_limit_a
}

/// The sink's VGS from the table at no body bias. Above the table the top row is taken. Both give a VGS under the
/// device's own, so R_s comes out larger and the inrush smaller than the limit.
fn sink_vgs(inputs: &Inputs, sink: &Mos, current_a: f64) -> Result<(f64, bool)> {
    let table = inputs.tables.table(&sink.model, sink.length_um, SINK_PROCESS, SINK_TEMPERATURE_C)?;
    let density = current_a / (sink.width_um * 1e-6);
    let top = table.rows.last().ok_or_else(|| Error::new(format!("the gm/ID table of {} is empty", sink.model)))?;
    if density > top.id_per_w_a_per_m {
        return Ok((top.vgs_v, true));
    }
    let point =
        inputs.tables.point(&sink.model, sink.width_um, sink.length_um, SINK_PROCESS, SINK_TEMPERATURE_C, current_a)?;
    Ok((point.vgs_v, false))
}

/// Widest sink resistor tried, in unit widths.
pub const SINK_WIDTH_STEPS: u32 = 10;

/// R_s at the unit width where it fits. A value under one segment of the PCell's least length is built wider, at the
/// narrowest whole multiple of the unit width at which it needs no shorter segment, from a fit at that width. One
/// least-length segment at the unit width would starve the hold at the least VIN.
fn sink_resistor(inputs: &Inputs, runner: &Runner, fit: &ResistorFit, ohm: f64) -> Result<(Segments, f64)> {
    let name = "OVD1 sink resistor";
    let resistor = &inputs.spec.resistor;
    let limits = &inputs.kit.resistor_limits;
    let least = |width_um: f64| Segments { count: 1, length_um: limits.min_length_um, width_um };
    if ohm >= fit.ohm(&least(resistor.unit_width_um)) {
        let segments = inputs.segments(name, fit, ohm)?;
        return Ok((segments, fit.ohm(&segments)));
    }

    let steps: Vec<u32> = (2..=SINK_WIDTH_STEPS).collect();
    let widths: Vec<f64> = steps.iter().map(|&k| f64::from(k) * resistor.unit_width_um).collect();
    let runs: Vec<Run> = steps
        .iter()
        .zip(&widths)
        .map(|(k, &w)| Run::new(runner.folder(&format!("startup_fit_x{k}")), resistor_fit_deck(&resistor.kind, w)))
        .collect();
    let fits = runner.all(&runs, |run, log| read_resistor_fit(&log, &run.folder))?;
    let (width, wide_fit) = widths.iter().zip(&fits).find(|(w, f)| f.ohm(&least(**w)) <= ohm).ok_or_else(|| {
        Error::new(format!(
            "{name}: {ohm:.0} ohm lies under one segment of the least length even at {} um wide",
            widths[widths.len() - 1]
        ))
    })?;
    let segments = wide_fit
        .segments(ohm, *width, resistor.segment_max_length_um)
        .map_err(|e| Error::new(format!("{name}: {}", e.message)))?;
    limits.check(name, &segments)?;
    Ok((segments, wide_fit.ohm(&segments)))
}

/// OVD2's resistor in its own kind, from a fit at the unit width, within that kind's PCell limits. Its typical
/// value at 27 C goes with it.
fn detector_resistor(inputs: &Inputs, runner: &Runner, voltage: &OutputVoltage) -> Result<(Segments, f64)> {
    let name = "OVD2 resistor";
    let (startup, resistor) = (&inputs.spec.startup, &inputs.spec.resistor);
    let kind = &startup.detector_resistor_kind;
    let fit = if *kind == resistor.kind {
        voltage.fit
    } else {
        let run = Run::new(runner.folder("startup_fit_detector"), resistor_fit_deck(kind, resistor.unit_width_um));
        runner.all(std::slice::from_ref(&run), |run, log| read_resistor_fit(&log, &run.folder))?.remove(0)
    };
    let segments = fit
        .segments(startup.detector_resistor_ohm, resistor.unit_width_um, resistor.segment_max_length_um)
        .map_err(|e| Error::new(format!("{name}: {}", e.message)))?;
    crate::kit::resistor_limits(runner.kit, kind)?.check(name, &segments)?;
    Ok((segments, fit.ohm(&segments)))
}

fn devices(
    inputs: &Inputs,
    runner: &Runner,
    voltage: &OutputVoltage,
    (pass, bias): (&PassDevices, &BiasDesign),
) -> Result<(StartupDevices, StartupDesign)> {
    let spec = &inputs.spec;
    let startup = &spec.startup;
    let (nmos, pmos) = (&spec.ota.nmos, &spec.ota.pmos);
    let sink = Mos::new(nmos, startup.sink_width_um, startup.sink_length_um);

    let mirror_ratio = f64::from(pass.mp2_fingers) / f64::from(pass.mp1_fingers);
    let sink_current_a = startup.inrush_limit_a / mirror_ratio;
    let (sink_vgs_v, sink_vgs_at_table_top) = sink_vgs(inputs, &sink, sink_current_a)?;
    let vin_max = inputs.limits.vdd_range_v()?.1;
    let wanted = sink_resistor_ohm(vin_max, sink_vgs_v, mirror_ratio, startup.inrush_limit_a);
    let (sink_resistor, sink_resistor_ohm) = sink_resistor(inputs, runner, &voltage.fit, wanted)?;
    let (detector_resistor, detector_resistor_ohm) = detector_resistor(inputs, runner, voltage)?;
    let pull_up_resistor = inputs.segments("OVD1 pull-up", &voltage.fit, startup.pull_up_resistor_ohm)?;

    let devices = StartupDevices {
        detector_nmos: Mos::new(nmos, startup.detector_nmos_width_um, startup.detector_nmos_length_um),
        detector_resistor,
        detector_resistor_kind: startup.detector_resistor_kind.clone(),
        inverter_pmos: Mos::new(pmos, startup.inverter_pmos_width_um, startup.inverter_pmos_length_um),
        inverter_nmos: Mos::new(nmos, startup.inverter_nmos_width_um, startup.inverter_nmos_length_um),
        hold_switch: Mos::new(nmos, startup.hold_switch_width_um, startup.hold_switch_length_um),
        pull_up_resistor,
        sink,
        sink_resistor,
    };
    let full_load_a = inputs.limits.load_range_a()?.1;
    let design = StartupDesign {
        devices: devices.clone(),
        sink_current_a,
        sink_vgs_v,
        sink_vgs_at_table_top,
        sink_resistor_wanted_ohm: wanted,
        sink_resistor_ohm,
        detector_resistor_ohm,
        full_load_a,
        release_threshold_a: full_load_a / mirror_ratio,
        release_margin_v: startup.release_margin_v,
        band_bottom_v: inputs.limits.vout_min(),
        inrush_limit_a: startup.inrush_limit_a,
        sink_off_bound_a: SINK_OFF_SHARE * spec.ecm.dead_zone_current_a,
        corners: Vec::new(),
        mirror_lengths_um: [bias.devices.pmos_mirror.length_um, bias.devices.nmos_mirror.length_um],
    };
    Ok((devices, design))
}

// SWEEP LEVELS

fn checked(points: &[SweepPoint]) -> Result<()> {
    if points.len() < 2 {
        return Err(Error::new("fewer than two sweep points"));
    }
    if let Some(p) = points.iter().find(|p| !(p.0.is_finite() && p.1.is_finite() && p.2.is_finite())) {
        return Err(Error::new(format!("the sweep point at VOUT {} V holds a value that is not a number", p.0)));
    }
    if let Some(pair) = points.windows(2).find(|pair| pair[1].0 <= pair[0].0) {
        return Err(Error::new(format!("VOUT does not rise from {} V to {} V", pair[0].0, pair[1].0)));
    }
    Ok(())
}

/// Index of the last point that misses, and the VOUT at which the column crosses the threshold after it, linear
/// between the two points. None where every point meets it.
fn last_crossing(
    points: &[SweepPoint],
    column: fn(&SweepPoint) -> f64,
    threshold: f64,
    rising: bool,
) -> Option<(usize, f64)> {
    let meets = |p: &SweepPoint| if rising { column(p) >= threshold } else { column(p) < threshold };
    let last = points.iter().rposition(|p| !meets(p))?;
    let (a, b) = (points[last], *points.get(last + 1)?);
    let t = (threshold - column(&a)) / (column(&b) - column(&a));
    Some((last, a.0 + t * (b.0 - a.0)))
}

/// The least VOUT from which the pushed current stays at or above the load to the last point.
pub fn full_load_level(points: &[SweepPoint], load_a: f64) -> Result<f64> {
    checked(points)?;
    let last = points[points.len() - 1];
    if last.1 < load_a {
        return Err(Error::new(format!(
            "the loop pushes {:.3} mA at VOUT {:.3} V, short of {:.3} mA, so it never carries the full load",
            last.1 * 1e3,
            last.0,
            load_a * 1e3
        )));
    }
    Ok(last_crossing(points, |p| p.1, load_a, true).map_or(points[0].0, |(_, level)| level))
}

/// The least VOUT from which the sink current stays under the threshold to the last point. A sink that never
/// reaches the threshold releases at the first point, because the hold alone never carries the full load. A sink
/// still over the threshold at the sweep's end never releases, which is infinity, so that every check of the release
/// refuses it.
pub fn release_level(points: &[SweepPoint], threshold_a: f64) -> Result<f64> {
    checked(points)?;
    let last = points[points.len() - 1];
    if last.2 >= threshold_a {
        return Ok(f64::INFINITY);
    }
    Ok(last_crossing(points, |p| p.2, threshold_a, false).map_or(points[0].0, |(_, level)| level))
}

/// A column at one VOUT, linear between the two points around it.
pub fn value_at(points: &[SweepPoint], vout_v: f64, column: fn(&SweepPoint) -> f64) -> Result<f64> {
    checked(points)?;
    let pair = points.windows(2).find(|pair| pair[0].0 <= vout_v && vout_v <= pair[1].0).ok_or_else(|| {
        Error::new(format!(
            "the sweep from {} V to {} V does not reach {vout_v} V",
            points[0].0,
            points[points.len() - 1].0
        ))
    })?;
    let t = (vout_v - pair[0].0) / (pair[1].0 - pair[0].0);
    Ok(column(&pair[0]) + t * (column(&pair[1]) - column(&pair[0])))
}

/// The least pushed current at the points under the given VOUT, and where it lies.
pub fn least_pushed_under(points: &[SweepPoint], vout_v: f64) -> Result<(f64, f64)> {
    checked(points)?;
    points
        .iter()
        .filter(|p| p.0 < vout_v)
        .min_by(|a, b| a.1.total_cmp(&b.1))
        .map(|p| (p.1, p.0))
        .ok_or_else(|| Error::new(format!("no sweep point lies under {vout_v} V")))
}

// SWEEPS

/// Every check corner at the least and the greatest VIN, the second without the loop alone.
fn sweep_corners(inputs: &Inputs) -> Result<Vec<(Corner, f64, bool)>> {
    let (least, greatest) = inputs.limits.vdd_range_v()?;
    let mut corners: Vec<(Corner, f64, bool)> = inputs.checks.iter().map(|c| (c.clone(), least, true)).collect();
    corners.extend(inputs.checks.iter().map(|c| (c.clone(), greatest, false)));
    Ok(corners)
}

fn corner_label(corner: &Corner, vin_v: f64) -> String {
    format!("{}, VIN {vin_v} V", check_label(corner))
}

fn folder_name(corner: &Corner, vin_v: f64, with_startup: bool) -> String {
    let side = if with_startup { "with" } else { "without" };
    let vin = format!("{vin_v:.1}").replace('.', "p");
    format!("startup_{side}_{}_vin{vin}", run_label(corner))
}

/// One corner's figures from its sweep with the start-up and, where it was run, the loop's own.
fn corner_figures(
    design: &StartupDesign,
    label: String,
    vin_v: f64,
    without: Option<&[SweepPoint]>,
    with: &[SweepPoint],
    runs: Vec<String>,
) -> Result<StartupCorner> {
    let named = |e: Error| Error::new(format!("{label}: {}", e.message));
    let bottom = design.band_bottom_v;
    let full_load_level_v = match without {
        Some(points) => {
            let under: Vec<SweepPoint> = points.iter().copied().filter(|p| p.0 <= bottom).collect();
            Some(full_load_level(&under, design.full_load_a).map_err(named)?)
        }
        None => None,
    };
    if with.first().is_none_or(|p| p.0.abs() > 1e-9) {
        return Err(named(Error::new("the sweep with the start-up does not start at VOUT = 0")));
    }
    let release_v = release_level(with, design.release_threshold_a).map_err(named)?;
    let (least_held_a, least_held_at_v) = least_pushed_under(with, bottom).map_err(named)?;
    let sink_in_band_a = value_at(with, bottom, |p| p.2).map_err(named)?;
    Ok(StartupCorner {
        corner: label,
        vin_v,
        full_load_level_v,
        release_v,
        least_held_a,
        least_held_at_v,
        inrush_a: with[0].1,
        sink_in_band_a,
        runs,
    })
}

/// DC sweeps of the held VOUT from 0 to the band's top: with the start-up at every corner and VIN, and the loop
/// alone at the least VIN. The loop's full-load level is highest there, because VIN only adds headroom to MP2 and
/// the buffer's PMOS mirror. Cc plays no part in them.
fn sweep(
    inputs: &Inputs,
    runner: &Runner,
    regulator: &Regulator,
    design: &StartupDesign,
) -> Result<Vec<StartupCorner>> {
    let (top, step) = (inputs.limits.vout_max(), inputs.spec.startup.sweep_step_v);
    let mut runs = Vec::new();
    let mut owners = Vec::new();
    for (index, (corner, vin_v, alone)) in sweep_corners(inputs)?.iter().enumerate() {
        let point = whole::point(corner, *vin_v, Output::Held { vout_v: 0.0 });
        let sides: &[bool] = if *alone { &[true, false] } else { &[true] };
        for &with_startup in sides {
            let drawn = Regulator { startup: regulator.startup.filter(|_| with_startup), ..*regulator };
            let deck =
                netlist("Sweep of the held VOUT", &drawn, &point, false) + &sweep_control(0.0, top, step, with_startup);
            runs.push(Run::new(runner.folder(&folder_name(corner, *vin_v, with_startup)), deck));
            owners.push((index, corner_label(corner, *vin_v), *vin_v));
        }
    }
    let sweeps = runner.all(&runs, |run, _| {
        let path = run.folder.join(SWEEP_FILE);
        let text = fs::read_to_string(&path).map_err(|e| Error::in_file(&path, e.to_string()))?;
        read_sweep(&text, &path)
    })?;

    let mut found = Vec::new();
    let mut index = 0;
    while index < runs.len() {
        let (owner, label, vin_v) = owners[index].clone();
        let alone = owners.get(index + 1).is_some_and(|next| next.0 == owner);
        let without = alone.then(|| sweeps[index + 1].as_slice());
        let names: Vec<String> =
            runs[index..index + 1 + usize::from(alone)].iter().map(|r| runner.name(&r.folder)).collect();
        found.push(corner_figures(design, label, vin_v, without, &sweeps[index], names)?);
        index += 1 + usize::from(alone);
    }
    Ok(found)
}

/// The start-up's devices and its sweeps, before any check.
pub fn sweep_startup(
    inputs: &Inputs,
    array: &ArrayChoice,
    voltage: &OutputVoltage,
    bias: &BiasDesign,
    ecm: &EcmDesign,
    pass: &PassDevices,
    runner: &Runner,
) -> Result<StartupDesign> {
    let (devices, mut design) = devices(inputs, runner, voltage, (pass, bias))?;
    let regulator = Regulator {
        array: array.core_array(),
        divider: &voltage.divider,
        ota: &bias.devices,
        ecm: &ecm.devices,
        pass,
        startup: Some(&devices),
        kind: &inputs.spec.resistor.kind,
        cc_farad: inputs.spec.compensation.cc_values_pf[0] * 1e-12,
    };
    design.corners = sweep(inputs, runner, &regulator, &design)?;
    Ok(design)
}

// CHECKS

/// Every check of the start-up, in the order of the hazard: the release, the hold under the band, the inrush and
/// the sink in regulation.
pub fn check_startup(design: &StartupDesign) -> Result<()> {
    let corners = &design.corners;
    check_release(corners, design.band_bottom_v, design.release_margin_v)?;
    check_hold(corners, design.full_load_a)?;
    check_inrush(corners, design.inrush_limit_a)?;
    check_sink_off(corners, design.sink_off_bound_a)
}

/// The corner that falls furthest short, where a shortfall that is not a number counts as the worst.
fn worst(corners: &[StartupCorner], shortfall: impl Fn(&StartupCorner) -> f64) -> Option<(&StartupCorner, f64)> {
    let rank = |value: f64| if value.is_nan() { f64::NEG_INFINITY } else { value };
    corners
        .iter()
        .map(|c| (c, shortfall(c)))
        .filter(|(_, s)| !(*s >= 0.0))
        .min_by(|a, b| rank(a.1).total_cmp(&rank(b.1)))
}

/// The release must lie at least the margin above the loop's full-load level and under the band's bottom.
pub fn check_release(corners: &[StartupCorner], band_bottom_v: f64, margin_v: f64) -> Result<()> {
    let above = |c: &StartupCorner| c.full_load_level_v.map_or(f64::INFINITY, |level| c.release_v - level - margin_v);
    let under = |c: &StartupCorner| band_bottom_v - margin_v - c.release_v;
    let both = |c: &StartupCorner| {
        let (a, u) = (above(c), under(c));
        if a.is_nan() || u.is_nan() { f64::NAN } else { a.min(u) }
    };
    let Some((miss, _)) = worst(corners, both) else { return Ok(()) };
    let what = if above(miss) < 0.0 || above(miss).is_nan() {
        "a start-up release below the level at which the loop carries the full load"
    } else {
        "a start-up release too near the band's bottom"
    };
    let level = miss.full_load_level_v.map_or("not swept".to_string(), |v| format!("{v:.3} V"));
    Err(Error::new(format!(
        "{}: {what}: release {:.3} V, full-load level {level}, band bottom {band_bottom_v:.3} V, with {:.0} mV needed \
         to each",
        miss.corner,
        miss.release_v,
        margin_v * 1e3
    )))
}

/// Refuses the corner with the least margin where that margin is under zero, naming the corner and what missed.
fn refuse_worst(
    corners: &[StartupCorner],
    margin: impl Fn(&StartupCorner) -> f64,
    missed: impl Fn(&StartupCorner) -> String,
) -> Result<()> {
    match worst(corners, margin) {
        Some((miss, _)) => Err(Error::new(format!("{}: {}", miss.corner, missed(miss)))),
        None => Ok(()),
    }
}

/// Under the band the hold and the loop together must push at least the full load, so that no low state exists.
pub fn check_hold(corners: &[StartupCorner], full_load_a: f64) -> Result<()> {
    refuse_worst(
        corners,
        |c| c.least_held_a - full_load_a,
        |c| {
            format!(
                "with the start-up only {:.3} mA is pushed at VOUT {:.3} V, under the full load of {:.3} mA, so a \
                 low state is left",
                c.least_held_a * 1e3,
                c.least_held_at_v,
                full_load_a * 1e3
            )
        },
    )
}

pub fn check_inrush(corners: &[StartupCorner], limit_a: f64) -> Result<()> {
    refuse_worst(
        corners,
        |c| limit_a - c.inrush_a,
        |c| format!("the inrush at VOUT = 0 is {:.2} mA, over the limit of {:.2} mA", c.inrush_a * 1e3, limit_a * 1e3),
    )
}

/// OVD1 must be off in regulation, at the band's bottom where its sink is greatest.
pub fn check_sink_off(corners: &[StartupCorner], bound_a: f64) -> Result<()> {
    refuse_worst(
        corners,
        |c| bound_a - c.sink_in_band_a,
        |c| {
            format!(
                "OVD1's sink still carries {:.2} nA at the band's bottom, over {:.2} nA",
                c.sink_in_band_a * 1e9,
                bound_a * 1e9
            )
        },
    )
}

#[cfg(test)]
mod tests {
    use super::super::{Request, bias, ecm, mismatch, ota, output_voltage};
    use super::*;
    use crate::spice;
    use std::path::Path;

    fn request(spec: &Path, work: &Path) -> Request {
        Request {
            spec_path: spec.to_path_buf(),
            ..Request::committed(Path::new(""), work.to_path_buf(), "startup study")
        }
    }

    /// The stages up to the buffer, a pass device of 2 and 40 fingers, then the start-up's sweeps. The design and
    /// its checks are written to the work folder.
    fn study(spec: &Path, work: &Path) -> (StartupDesign, Result<()>) {
        let kit = spice::kit_root().expect("PDK_ROOT must name the kit");
        let request = request(spec, work);
        let inputs = Inputs::read(&request, &kit).unwrap();
        let runner = Runner { request: &request, kit: &kit };

        let array = super::super::array::size_array(&inputs).unwrap();
        let voltage = output_voltage::solve(&inputs, &array, &runner).unwrap();
        let core_mismatch = mismatch::core_shares(&inputs, &array, &voltage).unwrap();
        let mc = ota::mc_gates(&inputs, &runner).unwrap();
        let model = bias::BiasModel::new(&inputs, &voltage, &mc).unwrap();
        let mirrors = ota::mirrors(&inputs, &core_mismatch, &model).unwrap();
        let lead = ota::first_lead(&inputs, &array, &voltage).unwrap();
        let bias = bias::design(&inputs, &model, &mirrors, &lead, &runner).unwrap();
        let ecm = ecm::size_ecm(&inputs, &voltage, &runner, 0.0).unwrap();

        let finger = Mos::new("sg13_hv_pmos", 10.0, 0.45);
        let pass = PassDevices {
            finger,
            mp1_fingers: 2,
            mp2_fingers: 40,
            dead_zone_sink: Mos::units(&ecm.devices.bias_diode, 2),
            dead_zone_mirror: Mos::new("sg13_hv_pmos", 4.0, 4.0),
        };
        let design = sweep_startup(&inputs, &array, &voltage, &bias, &ecm, &pass, &runner).unwrap();
        let checks = check_startup(&design);
        let verdict = checks.as_ref().map_or_else(|e| e.to_string(), |_| "every check met".into());
        let json = serde_json::to_string_pretty(&design).unwrap();
        fs::write(work.join("startup.json"), format!("{json}\n")).unwrap();
        fs::write(work.join("startup_checks.txt"), format!("{verdict}\n")).unwrap();
        (design, checks)
    }

    // Several minutes of runs, so run by hand: cargo test --release --lib -- --ignored committed_start_up
    #[test]
    #[ignore = "a study of several minutes; its figures go to build/runs/startup_study"]
    fn committed_start_up_meets_its_checks() {
        let (_, checks) = study(Path::new("spec/ldo.toml"), Path::new("build/runs/startup_study"));
        checks.unwrap();
    }
}
