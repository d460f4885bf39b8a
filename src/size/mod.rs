mod array;
mod bias;
mod budgets;
pub mod ecm;
mod inputs;
mod mismatch;
mod ota;
mod output_branch;
mod output_voltage;
mod small_signal;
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

/// The stages in the order of the circuit: the core's array and divider, its mismatch, the OTA and its bias, the
/// output branch and the budgets that hold over all of them.
pub fn size_ldo(request: &Request, kit: &Path) -> Result<Sizing> {
    let inputs = Inputs::read(request, kit)?;
    let runner = Runner { request, kit };

    let array = array::size_array(&inputs)?;
    let voltage = output_voltage::solve(&inputs, &array, &runner)?;
    let core_mismatch = mismatch::core_shares(&inputs, &array, &voltage)?;

    let mc = ota::mc_gates(&inputs, &runner)?;
    let model = BiasModel::new(&inputs, &voltage, &mc)?;
    let mirrors = ota::mirrors(&inputs, &core_mismatch, &model)?;
    let mismatch = mismatch::total(&inputs, &voltage, core_mismatch, &mirrors)?;
    let lead = ota::first_lead(&inputs, &array, &voltage)?;
    let bias = bias::design(&inputs, &model, &mirrors, &lead, &runner)?;
    let ota_corners = ota::corners(&inputs, &array, &voltage, &model, &bias, &lead, &runner)?;

    let output = output_branch::size(&inputs, &array, &voltage, &ota_corners, &mc)?;
    let vce = budgets::vce(&inputs, &voltage, &bias)?;
    let vbe = budgets::vbe(&inputs, &voltage);
    let saturation = budgets::saturation(&inputs, &ota_corners, &mc)?;
    let domain = budgets::domain_current(&inputs, &array, &voltage, &ota_corners)?;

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
