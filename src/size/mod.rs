mod array;
mod bias;
mod budgets;
pub mod compensation;
pub mod ecm;
mod inputs;
pub mod leakage;
mod mismatch;
mod ota;
mod output_branch;
mod output_voltage;
pub mod pass;
mod small_signal;
pub mod totals;
pub mod whole;

pub use array::{ArrayChoice, MAX_UNITS, choose_units};
pub use bias::{BiasDesign, BiasModel, BiasPoint, WINDOW_OPENING, Window};
pub use budgets::{DomainCurrent, VbeRange, VbeRanges};
pub use inputs::{Inputs, KitFigures};
pub use mismatch::{CoreMismatch, Sensitivities, Share, SigmaReport, normal_cdf, sensitivities};
pub use ota::{LeadCompensation, McGates, Mirrors, OtaCorner};
pub use output_branch::{OutputBranch, check_output_branch};
pub use output_voltage::{CornerRun, OutputVoltage};
pub use small_signal::transconductance;

use crate::core;
use crate::pass::PassDevices;
use crate::startup::StartupDevices;
use crate::error::{Error, Result};
use crate::spec::Corner;
use crate::spice::{Run, execute_all};
use serde::Serialize;
use std::path::{Path, PathBuf};

pub const SATURATION_MARGIN_V: f64 = 0.1;
pub const VCE_MARGIN_V: f64 = 0.1;

pub struct Request {
    pub spec_path: PathBuf,
    pub limits_path: PathBuf,
    pub tables: PathBuf,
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
    #[serde(flatten)]
    pub voltage: OutputVoltage,
    pub mismatch: SigmaReport,
    #[serde(flatten)]
    pub bias: BiasDesign,
    #[serde(flatten)]
    pub lead: LeadCompensation,
    pub ota_corners: Vec<OtaCorner>,
    pub output: OutputBranch,
    pub vce: Vec<Margin>,
    pub saturation: Vec<Margin>,
    #[serde(flatten)]
    pub vbe: VbeRanges,
    pub domain: DomainCurrent,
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

// LABELS

/// A corner at one of its temperatures as a run folder names it (ss_wcs_m40).
pub fn run_label(corner: &Corner) -> String {
    format!("{}_{}", corner.name, core::temperature_label(corner.temperature_c as i32))
}

/// A corner at one of its temperatures, as the report names it.
pub fn check_label(corner: &Corner) -> String {
    format!("{}, {} C", corner.name, corner.temperature_c)
}

// RUNS

/// Where the sizer's runs go, and how many run at once.
pub struct Runner<'a> {
    request: &'a Request,
    kit: &'a Path,
}

impl Runner<'_> {
    pub fn folder(&self, name: &str) -> PathBuf {
        self.request.work.join(name)
    }

    /// A run folder as the report names it, under the work folder.
    pub fn name(&self, folder: &Path) -> String {
        folder.strip_prefix(&self.request.work).unwrap_or(folder).display().to_string()
    }

    /// Every run's own result, in job order.
    pub fn each<T: Send>(&self, runs: &[Run], finish: impl Fn(&Run, String) -> Result<T> + Sync) -> Vec<Result<T>> {
        execute_all(runs, self.request.jobs, self.kit, finish)
    }

    /// Every run, or an error that lists each one that failed.
    pub fn all<T: Send>(&self, runs: &[Run], finish: impl Fn(&Run, String) -> Result<T> + Sync) -> Result<Vec<T>> {
        let results = execute_all(runs, self.request.jobs, self.kit, finish);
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
}

// THE SIZER

/// The OTA at one area of its mirrors, and the parts of the regulator around it, with the loop swept over Cc.
pub struct Attempt {
    pub step: usize,
    pub mirrors: Mirrors,
    pub bias: BiasDesign,
    pub ota_corners: Vec<OtaCorner>,
    pub pass: PassDevices,
    pub startup: StartupDevices,
    pub sweep: Vec<compensation::LoopPoint>,
    pub cc_index: usize,
    pub worst_deg: f64,
    pub worst_at: String,
}

/// A mirror area that was tried, and what it gave.
#[derive(Debug, Clone, Serialize)]
pub struct StepRecord {
    pub pmos: crate::ota::Mos,
    pub nmos: crate::ota::Mos,
    pub worst_deg: Option<f64>,
    pub cc_farad: Option<f64>,
    pub worst_at: String,
}

fn cc_values(inputs: &Inputs) -> Vec<f64> {
    inputs.spec.compensation.cc_values_pf.iter().map(|c| c * 1e-12).collect()
}

#[allow(clippy::too_many_arguments)]
fn attempt(
    inputs: &Inputs,
    runner: &Runner,
    (array, voltage, model, lead): (&ArrayChoice, &OutputVoltage, &BiasModel, &LeadCompensation),
    ecm: &ecm::EcmDesign,
    mirrors: Mirrors,
    step: usize,
) -> Result<Attempt> {
    let bias = bias::design(inputs, model, &mirrors, lead, runner)?;
    let ota_corners = ota::corners(inputs, array, voltage, model, &bias, lead, runner)?;
    let pass = provisional_pass(inputs, ecm);
    let startup = provisional_startup(inputs, voltage)?;
    let regulator = crate::whole_loop::Regulator {
        array: array.core_array(),
        divider: &voltage.divider,
        ota: &bias.devices,
        ecm: &ecm.devices,
        pass: &pass,
        startup: Some(&startup),
        kind: &inputs.spec.resistor.kind,
        cc_farad: lead.cc_farad,
    };
    let full_load = inputs.limits.load_range_a()?.1;
    let values = cc_values(inputs);
    let points = compensation::sweep_points(inputs);
    let sweep = compensation::sweep(inputs, runner, &regulator, "loop", &points, (full_load, 10e-3), &values)?;
    let (cc_index, worst_deg, worst_at) = compensation::choose(&sweep, values.len())?;
    Ok(Attempt { step, mirrors, bias, ota_corners, pass, startup, sweep, cc_index, worst_deg, worst_at })
}

fn provisional_pass(inputs: &Inputs, ecm: &ecm::EcmDesign) -> PassDevices {
    let pmos = &inputs.spec.ota.pmos;
    let spec = &inputs.spec;
    PassDevices {
        finger: crate::ota::Mos::new(pmos, spec.pass.finger_width_um, spec.pass.finger_length_um),
        mp1_fingers: 2,
        mp2_fingers: 40,
        dead_zone_sink: crate::ota::Mos::units(&ecm.devices.bias_diode, 5),
        dead_zone_mirror: crate::ota::Mos::new(
            pmos,
            spec.ecm.dead_zone_mirror_width_um,
            spec.ecm.dead_zone_mirror_length_um,
        ),
    }
}

fn provisional_startup(inputs: &Inputs, voltage: &OutputVoltage) -> Result<StartupDevices> {
    let (s, ota) = (&inputs.spec.startup, &inputs.spec.ota);
    let nmos = crate::ota::Mos::new(&ota.nmos, s.detector_nmos_width_um, s.detector_nmos_length_um);
    Ok(StartupDevices {
        detector_pmos: crate::ota::Mos::new(&ota.pmos, s.detector_pmos_width_um, s.detector_pmos_length_um),
        detector_resistor: inputs.segments("OVD2 chain", &voltage.fit, s.detector_resistor_ohm)?,
        hold_mirror: crate::ota::Mos::units(&nmos, s.hold_mirror_ratio),
        detector_nmos: nmos,
        pull_up: crate::ota::Mos::new(&ota.pmos, s.pull_up_width_um, s.pull_up_length_um),
        sink: crate::ota::Mos::new(&ota.nmos, s.sink_width_um, s.sink_length_um),
        sink_resistor: inputs.segments("OVD1 sink", &voltage.fit, 5000.0)?,
    })
}

/// Steps the OTA mirrors' area down, with the same W/L, until the Cc sweep's worst margin reaches the floor.
fn compensate(
    inputs: &Inputs,
    runner: &Runner,
    parts: (&ArrayChoice, &OutputVoltage, &BiasModel, &LeadCompensation),
    ecm: &ecm::EcmDesign,
    first: &Mirrors,
) -> Result<(Attempt, Vec<StepRecord>)> {
    let floor = inputs.spec.compensation.phase_margin_floor_deg;
    let values = cc_values(inputs);
    let mut records = Vec::new();
    let mut last_miss = String::from("no mirror area was tried");
    for step in 0.. {
        let Some(mirrors) = ota::stepped_mirrors(inputs, first, parts.2, step)? else { break };
        let mut record = StepRecord {
            pmos: mirrors.pmos.clone(),
            nmos: mirrors.nmos.clone(),
            worst_deg: None,
            cc_farad: None,
            worst_at: String::new(),
        };
        let found = attempt(inputs, runner, parts, ecm, mirrors, step)?;
        record.worst_deg = Some(found.worst_deg);
        record.cc_farad = Some(values[found.cc_index]);
        record.worst_at = found.worst_at.clone();
        records.push(record);
        match compensation::check_floor(found.worst_deg, &found.worst_at, floor) {
            Ok(()) => return Ok((found, records)),
            Err(miss) => last_miss = miss.message,
        }
    }
    Err(Error::new(format!("{last_miss}, and no shorter tabulated mirror length is left")))
}

/// The stages in the order of the circuit: the core's array and divider, its mismatch, the OTA and its bias, the
/// buffer, the pass device and the start-up with the loop swept over Cc, and the budgets over all of them.
pub fn size_ldo(request: &Request, kit: &Path) -> Result<Sizing> {
    let inputs = Inputs::read(request, kit)?;
    let runner = Runner { request, kit };

    let array = array::size_array(&inputs)?;
    let voltage = output_voltage::solve(&inputs, &array, &runner)?;
    let core_mismatch = mismatch::core_shares(&inputs, &array, &voltage)?;

    let mc = ota::mc_gates(&inputs, &runner)?;
    let model = BiasModel::new(&inputs, &voltage, &mc)?;
    let first_mirrors = ota::mirrors(&inputs, &core_mismatch, &model)?;
    let lead = ota::first_lead(&inputs, &array, &voltage)?;
    let ecm = ecm::size_ecm(&inputs, &voltage)?;
    let (chosen, steps) = compensate(&inputs, &runner, (&array, &voltage, &model, &lead), &ecm, &first_mirrors)?;
    let mismatch = mismatch::total(&inputs, &voltage, core_mismatch, &chosen.mirrors)?;
    let Attempt { bias, ota_corners, .. } = chosen;

    let output = output_branch::size(&inputs, &array, &voltage, &ota_corners, &mc)?;
    let vce = budgets::vce(&inputs, &voltage, &bias)?;
    let vbe = budgets::vbe(&inputs, &voltage);
    let saturation = budgets::saturation(&inputs, &ota_corners, &mc)?;
    let domain = budgets::domain_current(&inputs, &array, &voltage, &ota_corners)?;
    let _ = steps;

    Ok(Sizing {
        command: request.command.clone(),
        target_vout_v: inputs.spec.output.target_vout_v,
        array,
        voltage,
        mismatch,
        bias,
        lead,
        ota_corners,
        output,
        vce,
        saturation,
        vbe,
        domain,
    })
}
