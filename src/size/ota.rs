use super::small_signal::{small_signal, transconductance};
use super::{
    BiasDesign, BiasModel, CoreMismatch, Inputs, Runner, SATURATION_MARGIN_V, array::ArrayChoice,
    output_voltage::OutputVoltage, run_label,
};
use crate::core::CorePoint;
use crate::equations::{lead_capacitance, lead_zero_hz};
use crate::error::{Error, Result};
use crate::kit::MosMismatch;
use crate::ota::{self, Mos, OtaDeck, OtaDevices, OtaPoint, Point, WidthChoice, narrowest_width, read_ota_point};
use crate::spec::Corner;
use crate::spice::Run;
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::f64::consts::TAU;

// MC

/// MC's gate voltage at the least and the full load, at every check.
pub struct McGates {
    gates: Vec<(Corner, [f64; 2])>,
}

impl McGates {
    pub fn at(&self, corner: &Corner) -> Result<[f64; 2]> {
        self.gates
            .iter()
            .find(|(c, _)| c.name == corner.name && c.temperature_c == corner.temperature_c)
            .map(|(_, gates)| *gates)
            .ok_or_else(|| Error::new(format!("no run of MC at {}, {} C", corner.name, corner.temperature_c)))
    }
}

/// Runs of MC alone, diode-connected at its least and full current, give the gate voltages VCTRL must reach.
pub fn mc_gates(inputs: &Inputs, runner: &Runner) -> Result<McGates> {
    let ecm = &inputs.spec.ecm;
    let device = Mos::new(&inputs.spec.ota.nmos, ecm.mc_width_um, ecm.mc_length_um);
    let currents = inputs.mc_currents_a()?;
    let runs: Vec<Run> = inputs
        .checks
        .iter()
        .map(|c| {
            let folder = runner.folder(&format!("mc_{}", run_label(c)));
            Run::new(folder, ota::mc_deck(&device, &c.process, c.temperature_c as i32, currents))
        })
        .collect();
    let gates = runner.all(&runs, |run, log| ota::read_mc(&log, &run.folder))?;
    Ok(McGates { gates: inputs.checks.iter().cloned().zip(gates).collect() })
}

// MIRRORS

/// The OTA's mirror pairs, each at its share of the core's sigma where the bias leaves room for it.
#[derive(Debug, Clone)]
pub struct Mirrors {
    pub pmos: Mos,
    pub nmos: Mos,
    pub choices: [WidthChoice; 2], // PMOS, NMOS
    pub sigma_widths_um: [f64; 2], // what the share alone would need
    pub pair_target: f64,          // relative sigma of one pair
}

fn sigma_of_pair(
    inputs: &Inputs,
    model: &str,
    mismatch: &MosMismatch,
    length_um: f64,
    current_a: f64,
    width_um: f64,
) -> Result<f64> {
    let point = inputs.tables.point(model, width_um, length_um, "tt", 27, current_a)?;
    Ok(2f64.sqrt() * mismatch.current_sigma(width_um, length_um, point.gm_per_id_per_v))
}

/// Each mirror pair is the narrowest width at its length that keeps its share of sigma within a fraction of the
/// core's and leaves its bias window open. The NMOS pair comes first, because the PMOS window reaches into N1. The
/// NMOS pair has no cascode; its output must stay saturated down to MC's least-load gate.
pub fn mirrors(inputs: &Inputs, core: &CoreMismatch, model: &BiasModel) -> Result<Mirrors> {
    let (spec, kit) = (&inputs.spec, &inputs.kit);
    let branch = model.branch_a();
    let q3 = core.sensitivities.q3;
    let pair_target = spec.mismatch.each_mirror_share_of_core_sigma * core.core_sigma_v / q3.abs();
    let empty = BTreeMap::new();

    let nmos_length = spec.ota.nmos_mirror_length_um;
    let nmos_choice = narrowest_width(
        |w| sigma_of_pair(inputs, &spec.ota.nmos, &kit.nmos_mismatch, nmos_length, branch, w),
        |w| model.nmos_fits(&Mos::new(&spec.ota.nmos, w, nmos_length)),
        pair_target,
    )
    .map_err(|e| Error::at_key(&inputs.spec_path, "ota.nmos_mirror_length_um", e.message))?;
    let nmos = Mos::new(&spec.ota.nmos, nmos_choice.width_um, nmos_length);

    let pmos_length = spec.ota.pmos_mirror_length_um;
    let pmos_choice = narrowest_width(
        |w| sigma_of_pair(inputs, &spec.ota.pmos, &kit.pmos_mismatch, pmos_length, branch, w),
        |w| {
            let mirror = Mos::new(&spec.ota.pmos, w, pmos_length);
            Ok(model.diode_fits(&mirror)? && model.window(&mirror, &nmos, &empty)?.open())
        },
        pair_target,
    )
    .map_err(|e| Error::at_key(&inputs.spec_path, "ota.pmos_mirror_length_um", e.message))?;
    let pmos = Mos::new(&spec.ota.pmos, pmos_choice.width_um, pmos_length);

    let sigma_width = |model: &str, mismatch: &MosMismatch, length: f64| -> Result<f64> {
        let sigma = |w| sigma_of_pair(inputs, model, mismatch, length, branch, w);
        Ok(narrowest_width(sigma, |_| Ok(true), pair_target)?.width_um)
    };
    let sigma_widths_um = [
        sigma_width(&spec.ota.pmos, &kit.pmos_mismatch, pmos_length)?,
        sigma_width(&spec.ota.nmos, &kit.nmos_mismatch, nmos_length)?,
    ];
    Ok(Mirrors { pmos, nmos, choices: [pmos_choice, nmos_choice], sigma_widths_um, pair_target })
}

/// The PMOS mirrors at a shorter tabulated length with the same W/L, so that their area falls by the square of the
/// length ratio. The NMOS mirror keeps its length, which sets the OTA's gain against the load row. None where no
/// tabulated length is left.
pub fn stepped_mirrors(inputs: &Inputs, first: &Mirrors, model: &BiasModel, step: usize) -> Result<Option<Mirrors>> {
    if step == 0 {
        return Ok(Some(first.clone()));
    }
    let lengths: Vec<f64> = MIRROR_LENGTHS_UM.iter().cloned().filter(|l| *l < first.pmos.length_um).collect();
    let Some(&length) = lengths.get(step - 1) else { return Ok(None) };
    let kit = &inputs.kit;
    let branch = model.branch_a();
    let shorter = |m: &Mos| {
        let width = (m.width_um * length / m.length_um / ota::WIDTH_STEP_UM).round() * ota::WIDTH_STEP_UM;
        Mos::new(&m.model, width.max(ota::MIN_WIDTH_UM), length)
    };
    let (pmos, nmos) = (shorter(&first.pmos), first.nmos.clone());
    let choice = |device: &Mos, mismatch: &MosMismatch| -> Result<WidthChoice> {
        let sigma = sigma_of_pair(inputs, &device.model, mismatch, length, branch, device.width_um)?;
        Ok(WidthChoice { width_um: device.width_um, sigma, within_target: sigma <= first.pair_target })
    };
    let choices = [choice(&pmos, &kit.pmos_mismatch)?, choice(&nmos, &kit.nmos_mismatch)?];
    Ok(Some(Mirrors { pmos, nmos, choices, ..first.clone() }))
}

/// Lengths of the committed gm/ID tables that a mirror can step down to.
pub const MIRROR_LENGTHS_UM: [f64; 3] = [5.0, 2.0, 1.0];

// FIRST CC

/// A first Cc from Eq. 10, with its zero as printed and in full.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct LeadCompensation {
    pub cc_farad: f64,
    pub zero_eq10_hz: f64,
    pub zero_full_hz: f64,
}

pub fn first_lead(inputs: &Inputs, array: &ArrayChoice, voltage: &OutputVoltage) -> Result<LeadCompensation> {
    let (k, n) = (f64::from(array.ota_factor), f64::from(array.ratio));
    let cc = lead_capacitance(voltage.divider_ohm[0], inputs.spec.ota.first_lead_zero_hz, k / n)?;
    lead_at(array, voltage, cc)
}

/// Where Eq. 10 and the full form put the zero for a given Cc.
pub fn lead_at(array: &ArrayChoice, voltage: &OutputVoltage, cc: f64) -> Result<LeadCompensation> {
    let (k, n) = (f64::from(array.ota_factor), f64::from(array.ratio));
    let r1 = voltage.divider_ohm[0];
    let gm = transconductance(&voltage.nominal()?, array.ratio, array.ota_factor, voltage.divider_ohm, 27.0)?;
    Ok(LeadCompensation { cc_farad: cc, zero_eq10_hz: lead_zero_hz(r1, cc, k / n)?, zero_full_hz: gm / (TAU * cc) })
}

// OTA AT EVERY CORNER

/// The OTA alone at one corner, with VOUT at the bottom of its band and Q3 and Q4 as the core's currents.
pub fn ota_deck(
    inputs: &Inputs,
    corner: &Corner,
    point: &CorePoint,
    devices: &OtaDevices,
    vctrl_v: f64,
    lead: &LeadCompensation,
) -> String {
    ota::ota_deck(
        &OtaDeck {
            title: "OTA of the self-referenced core at its operating point",
            devices,
            kind: &inputs.spec.resistor.kind,
            process: &corner.process,
            res: &corner.res,
            temperature_c: corner.temperature_c as i32,
            vout_v: inputs.limits.vout_min(),
            vctrl_v,
            q3_a: point.q3_a,
            q4_a: point.q4_a,
            q3_collector_farad: point.q3_collector_farad,
            q4_collector_farad: point.q4_collector_farad,
            cc_farad: lead.cc_farad,
        },
        false,
    )
}

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct OtaCorner {
    pub corner: String,
    pub temperature_c: i32,
    pub run: String,
    pub branch_a: f64,
    pub op: OtaPoint,
    pub pmos_mirror: Point,
    pub nmos_mirror: Point,
    pub pmos_cascode: Point,
    pub vout_v: f64,                 // the core's own VOUT at this corner
    pub open: Option<ota::OpenLoop>, // core and OTA with VOUT and VCTRL held, at the corner's own temperature
    pub pmos_drain_v: f64,           // from the operating point
    pub predicted_drain_v: f64,      // by the bias model that chose the divider
    pub bias_current_a: f64,         // the PMOS divider with VOUT on its target
    pub n1_pole_hz: f64,
    pub da_pole_hz: f64,
    pub db_pole_hz: f64,
    pub vb_pole_hz: f64,
    pub vctrl_max_v: f64,
    pub vctrl_min_v: f64,
}

/// What the tables and the bias model say at one corner, before its run.
struct CornerPlan {
    corner: Corner,
    point: CorePoint,
    devices: [Point; 3], // PMOS and NMOS mirror, PMOS cascode
    predicted: f64,
    bias_current: f64,
    vctrl_v: f64, // midway between the output's limits
}

fn plan(
    inputs: &Inputs,
    voltage: &OutputVoltage,
    model: &BiasModel,
    bias: &BiasDesign,
    corner: &Corner,
) -> Result<CornerPlan> {
    let temperature = corner.temperature_c as i32;
    let point = voltage.point_at(&corner.name, temperature)?;
    let d = &bias.devices;
    let at = |m: &Mos| inputs.tables.point(&m.model, m.width_um, m.length_um, &corner.process, temperature, point.q3_a);
    let devices = [at(&d.pmos_mirror)?, at(&d.nmos_mirror)?, at(&d.pmos_cascode)?];
    let predicted = model.predicted(corner, &point, bias.bias_ratio)?;
    let bias_current = model.pmos(corner, &point, inputs.spec.output.target_vout_v)?.current_a;
    let vout_low = inputs.limits.vout_min();
    let vctrl_max = vout_low - predicted - devices[2].vdsat_v - SATURATION_MARGIN_V;
    let vctrl_min = devices[1].vdsat_v + SATURATION_MARGIN_V;
    Ok(CornerPlan {
        corner: corner.clone(),
        point,
        devices,
        predicted,
        bias_current,
        vctrl_v: 0.5 * (vctrl_max + vctrl_min),
    })
}

/// The real core and the OTA with VOUT and VCTRL held. It is the slowest deck, so it runs at each corner's own
/// temperature only.
fn open_loop_run(
    inputs: &Inputs,
    array: &ArrayChoice,
    voltage: &OutputVoltage,
    bias: &BiasDesign,
    plan: &CornerPlan,
    runner: &Runner,
) -> Run {
    let corner = &plan.corner;
    let open = ota::OpenLoopDeck {
        devices: &bias.devices,
        array: array.core_array(),
        divider: voltage.divider,
        kind: &inputs.spec.resistor.kind,
        process: &corner.process,
        res: &corner.res,
        hbt: &corner.hbt,
        temperature_c: corner.temperature_c as i32,
        vout_v: plan.point.vout_v,
        vctrl_v: plan.vctrl_v,
    };
    Run::new(runner.folder(&format!("open_{}", run_label(corner))), ota::open_loop_deck(&open))
}

/// Margins take the PMOS mirror drains from the kit's operating point, which carries the body effect that the tables
/// leave out.
fn corner_result(
    inputs: &Inputs,
    array: &ArrayChoice,
    voltage: &OutputVoltage,
    lead: &LeadCompensation,
    plan: CornerPlan,
    (op, run, open): (OtaPoint, String, Option<ota::OpenLoop>),
) -> Result<OtaCorner> {
    let CornerPlan { corner, point, devices: [pm, nm, pc], predicted, bias_current, .. } = plan;
    let vout_low = inputs.limits.vout_min();
    let pmos_drain = vout_low - op.sa1_v;
    let (vb, _) =
        small_signal(&point, array.ratio, array.ota_factor, voltage.corner_ohm(&point), corner.temperature_c)?;
    Ok(OtaCorner {
        corner: corner.name.clone(),
        temperature_c: corner.temperature_c as i32,
        run,
        branch_a: point.q3_a,
        op,
        pmos_mirror: pm,
        nmos_mirror: nm,
        pmos_cascode: pc,
        vout_v: vout_low,
        open,
        pmos_drain_v: pmos_drain,
        predicted_drain_v: predicted,
        bias_current_a: bias_current,
        n1_pole_hz: nm.gm_s / (TAU * (op.n1_farad + lead.cc_farad)),
        da_pole_hz: pm.gm_s / (TAU * (op.da_farad + point.q3_collector_farad)),
        db_pole_hz: pm.gm_s / (TAU * (op.db_farad + point.q4_collector_farad)),
        vb_pole_hz: vb / (TAU * point.vb_farad),
        vctrl_max_v: vout_low - pmos_drain - pc.vdsat_v - SATURATION_MARGIN_V,
        vctrl_min_v: nm.vdsat_v + SATURATION_MARGIN_V,
    })
}

/// The sized OTA at every corner and temperature: capacitances from the kit's operating point, gm from the tables,
/// and the systematic offset from the open loop.
pub fn corners(
    inputs: &Inputs,
    array: &ArrayChoice,
    voltage: &OutputVoltage,
    model: &BiasModel,
    bias: &BiasDesign,
    lead: &LeadCompensation,
    runner: &Runner,
) -> Result<Vec<OtaCorner>> {
    let plans =
        inputs.checks.iter().map(|c| plan(inputs, voltage, model, bias, c)).collect::<Result<Vec<CornerPlan>>>()?;
    let ota_runs: Vec<Run> = plans
        .iter()
        .map(|p| {
            let folder = runner.folder(&format!("ota_{}", run_label(&p.corner)));
            Run::new(folder, ota_deck(inputs, &p.corner, &p.point, &bias.devices, p.vctrl_v, lead))
        })
        .collect();
    let mut open_plans = Vec::new();
    for (index, p) in plans.iter().enumerate() {
        if inputs.limits.corner(&p.corner.name)?.temperature_c == p.corner.temperature_c {
            open_plans.push((index, open_loop_run(inputs, array, voltage, bias, p, runner)));
        }
    }

    let points = runner.all(&ota_runs, |run, log| read_ota_point(&log, &run.folder))?;
    let open_runs: Vec<Run> = open_plans.iter().map(|(_, run)| run.clone()).collect();
    let open_points = runner.all(&open_runs, |run, log| ota::read_open_loop(&log, &run.folder))?;
    let mut open_at: Vec<Option<ota::OpenLoop>> = vec![None; plans.len()];
    for ((index, _), open) in open_plans.iter().zip(open_points) {
        open_at[*index] = Some(open);
    }

    plans
        .into_iter()
        .zip(points)
        .zip(&ota_runs)
        .zip(open_at)
        .map(|(((p, op), run), open)| {
            corner_result(inputs, array, voltage, lead, p, (op, runner.name(&run.folder), open))
        })
        .collect()
}
