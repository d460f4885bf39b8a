mod array;
mod bias;
mod budgets;
pub mod compensation;
pub mod digest;
pub mod ecm;
mod inputs;
pub mod leakage;
mod mismatch;
mod ota;
mod output_branch;
mod output_voltage;
pub mod pass;
pub mod search;
mod small_signal;
pub mod startup;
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
use crate::error::{Error, Result};
use crate::spec::Corner;
use crate::spice::{Run, execute_all};
use crate::whole_loop::Regulator;
use serde::{Deserialize, Serialize};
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
    pub search_path: PathBuf, // the search's choices, spec/ldo_search.toml
    pub search_doc: PathBuf,  // its report, doc/search.md
}

impl Request {
    /// The committed spec, limits, tables and search under `root`, with runs on every core.
    pub fn committed(root: &Path, work: PathBuf, command: &str) -> Request {
        Request {
            spec_path: root.join("spec/ldo.toml"),
            limits_path: root.join("signoff/ldo.limits.toml"),
            tables: root.join("tests/cases/gmid"),
            work,
            jobs: crate::spice::default_jobs(),
            command: command.to_string(),
            search_path: root.join("spec/ldo_search.toml"),
            search_doc: root.join("doc/search.md"),
        }
    }
}

/// Everything the sizer decided and every figure behind it. The next steps read the JSON of this.
#[derive(Debug, Clone, Serialize, Deserialize)]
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
    pub ecm: ecm::EcmDesign,
    pub pass: pass::PassDesign,
    pub startup: startup::StartupDesign,
    pub misses: Vec<String>, // every budget of the whole regulator that the design misses
    #[serde(rename = "loop")]
    pub looped: LoopDesign,
    pub quiescent: Vec<totals::Quiescent>,
    pub buffer_saturation: Vec<Margin>,
    pub load_regulation: totals::LoadRegulation,
    pub leakage: leakage::LeakageBudget,
    pub area: totals::AreaEstimate,
}

#[derive(Debug, Clone, Serialize, Deserialize)]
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

/// The OTA at one area of its mirrors, with the loop swept over Cc.
pub struct Attempt {
    pub step: usize, // of the PMOS mirrors down from the first length
    pub mirrors: Mirrors,
    pub bias: BiasDesign,
    pub ota_corners: Vec<OtaCorner>,
    pub sweep: Vec<compensation::LoopPoint>,
    pub unsolved: Vec<String>, // points of the sweep whose operating point did not solve
    pub cc_index: usize,
    pub worst_deg: f64,
    pub worst_at: String,
}

/// The compensation that the search chose, and the sizing's own loop runs at it.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct LoopDesign {
    pub cc_farad: f64,
    pub floor_deg: f64,
    pub search: search::Record,
    pub rerun_deg: f64, // the margin at the search's worst point in this sizing's run
    pub zero: LeadCompensation,
    pub full_load: Vec<compensation::LoopPoint>,  // both ESR values
    pub least_load: Vec<compensation::LoopPoint>, // both ESR values
    pub unsolved: Vec<String>,                    // points of both loads whose operating point did not solve
}

impl LoopDesign {
    /// The points at one load and ESR.
    pub fn at(&self, full: bool, esr_ohm: f64) -> Vec<&compensation::LoopPoint> {
        let points = if full { &self.full_load } else { &self.least_load };
        points.iter().filter(|p| p.esr_ohm == esr_ohm).collect()
    }
}

/// The blocks around the OTA, sized once with the OTA's first mirrors.
pub struct Around<'a> {
    pub array: &'a ArrayChoice,
    pub voltage: &'a OutputVoltage,
    pub ecm: &'a ecm::EcmDesign,
    pub pass: &'a pass::PassDesign,
    pub startup: &'a startup::StartupDesign,
}

impl Around<'_> {
    pub fn regulator<'a>(&'a self, inputs: &'a Inputs, bias: &'a BiasDesign, cc_farad: f64) -> Regulator<'a> {
        Regulator {
            array: self.array.core_array(),
            divider: &self.voltage.divider,
            ota: &bias.devices,
            ecm: &self.ecm.devices,
            pass: &self.pass.devices,
            startup: Some(&self.startup.devices),
            kind: &inputs.spec.resistor.kind,
            cc_farad,
        }
    }
}

fn cc_values(inputs: &Inputs) -> Vec<f64> {
    inputs.spec.compensation.cc_values_pf.iter().map(|c| c * 1e-12).collect()
}

/// The least and the largest ESR of the pm row's points. The Cc is chosen at the least.
pub const ESR_OHM: [f64; 2] = [10e-3, 0.5];

pub type OtaParts<'a> = (&'a ArrayChoice, &'a OutputVoltage, &'a BiasModel<'a>, &'a LeadCompensation);

/// The OTA's bias and its operating points at every corner for one set of mirrors.
fn ota_at(inputs: &Inputs, runner: &Runner, parts: OtaParts, mirrors: Mirrors, step: usize) -> Result<Attempt> {
    let (array, voltage, model, lead) = parts;
    let bias = bias::design(inputs, model, &mirrors, lead, runner)?;
    let ota_corners = ota::corners(inputs, array, voltage, model, &bias, lead, runner)?;
    Ok(Attempt {
        step,
        mirrors,
        bias,
        ota_corners,
        sweep: Vec::new(),
        unsolved: Vec::new(),
        cc_index: 0,
        worst_deg: f64::NAN,
        worst_at: String::new(),
    })
}

/// The pass device and the start-up on one OTA and buffer, as both the search and the sizing size them, so that the
/// sizing draws exactly the devices that the search ended with.
fn pass_and_startup(
    inputs: &Inputs,
    runner: &Runner,
    (array, voltage): (&ArrayChoice, &OutputVoltage),
    ota: &Attempt,
    ecm: &ecm::EcmDesign,
) -> Result<(pass::PassDesign, startup::StartupDesign)> {
    let domain = budgets::domain_current(inputs, array, voltage, &ota.ota_corners)?;
    let pass = pass::size_pass(inputs, array, voltage, &ota.bias, ecm, domain.greatest_a, runner)?;
    let startup = startup::sweep_startup(inputs, array, voltage, &ota.bias, ecm, &pass.devices, runner)?;
    Ok((pass, startup))
}

/// The loop at the chosen Cc at every point, at the full and the least load and both ESR values, one run a point and
/// load, and the points whose operating point did not solve.
fn loop_runs(
    inputs: &Inputs,
    runner: &Runner,
    regulator: &Regulator,
) -> Result<(Vec<compensation::LoopPoint>, Vec<compensation::LoopPoint>, Vec<String>)> {
    let (least, full) = inputs.limits.load_range_a()?;
    let points = compensation::sweep_points(inputs)?;
    let cc = [regulator.cc_farad];
    let (full_load, mut unsolved) =
        compensation::sweep(inputs, runner, regulator, "loop", &points, (full, &ESR_OHM), &cc)?;
    let (least_load, least_unsolved) =
        compensation::sweep(inputs, runner, regulator, "check", &points, (least, &ESR_OHM), &cc)?;
    unsolved.extend(least_unsolved);
    Ok((full_load, least_load, unsolved))
}

/// The blocks' drawn areas, for the area estimate.
fn area_items(
    inputs: &Inputs,
    s: (&ArrayChoice, &OutputVoltage, &BiasDesign),
    around: &Around,
    cc: f64,
) -> totals::AreaEstimate {
    let (array, voltage, bias) = s;
    let mos =
        |devices: &[&crate::ota::Mos]| devices.iter().map(|m| m.area_um2()).sum::<f64>() * totals::MOS_AREA_FACTOR;
    let o = &bias.devices;
    let (e, p, u) = (&around.ecm.devices, &around.pass.devices, &around.startup.devices);
    let divider = [voltage.divider.r1, voltage.divider.r2, voltage.divider.r3];
    let ota_resistors = [o.pmos_drop, o.pmos_feed];
    let items = vec![
        ("npn array with ring".to_string(), array.area_um2),
        ("R1 to R3".to_string(), totals::resistor_area_um2(&divider)),
        (
            "OTA devices".to_string(),
            mos(&[
                &o.pmos_mirror,
                &o.pmos_mirror,
                &o.pmos_mirror,
                &o.pmos_mirror,
                &o.nmos_mirror,
                &o.nmos_mirror,
                &o.pmos_cascode,
                &o.pmos_cascode,
                &o.pmos_cascode,
                &o.pmos_cascode,
                &o.pmos_bias_diode,
            ]),
        ),
        ("OTA bias resistors".to_string(), totals::resistor_area_um2(&ota_resistors)),
        ("Cc".to_string(), cc / totals::MIM_FARAD_PER_UM2),
        (
            "ECM and MN1 with its bias".to_string(),
            mos(&[&e.mc, &e.mp3, &e.mp4, &e.mn3, &e.mn4, &e.mn1, &e.bias_diode])
                + totals::resistor_area_um2(&[e.bias_resistor]),
        ),
        (
            "MP1, MP2 and the dead zone".to_string(),
            mos(&[&p.mp1(), &p.mp2(), &p.dead_zone_sink, &p.dead_zone_mirror, &p.dead_zone_mirror]),
        ),
        (
            "Start-up".to_string(),
            mos(&[&u.detector_nmos, &u.inverter_pmos, &u.inverter_nmos, &u.hold_switch, &u.sink])
                + totals::resistor_area_um2(&[u.detector_resistor, u.pull_up_resistor, u.sink_resistor]),
        ),
    ];
    let limit = inputs.limits.area.max.expect("checked on reading");
    totals::area(items, limit)
}

/// The core's array and divider, its mismatch and the OTA at its first mirrors.
struct Front {
    array: ArrayChoice,
    voltage: OutputVoltage,
    core_mismatch: CoreMismatch,
    mc: McGates,
    lead: LeadCompensation,
}

fn size_front(inputs: &Inputs, runner: &Runner) -> Result<Front> {
    let array = array::size_array(inputs)?;
    let voltage = output_voltage::solve(inputs, &array, runner)?;
    let core_mismatch = mismatch::core_shares(inputs, &array, &voltage)?;
    let mc = ota::mc_gates(inputs, runner)?;
    let lead = ota::first_lead(inputs, &array, &voltage)?;
    Ok(Front { array, voltage, core_mismatch, mc, lead })
}

/// Every budget that the design misses, each as the line that its check refused with, and every loop point that
/// has no operating point, because its margin is then not known.
fn misses(startup: &startup::StartupDesign, looped: &LoopDesign, budgets: &Budgets) -> Vec<String> {
    let mut misses: Vec<String> = [
        startup::check_startup(startup).err().map(|e| e.message),
        totals::check_quiescent(&budgets.quiescent).err().map(|e| e.message),
        refuse_least("saturation of the buffer, the dead zone and the OTA's output", &budgets.buffer_saturation)
            .err()
            .map(|e| e.message),
        totals::check_load_regulation(&budgets.load_regulation).err().map(|e| e.message),
    ]
    .into_iter()
    .flatten()
    .collect();
    let points: Vec<_> = looped.full_load.iter().chain(&looped.least_load).cloned().collect();
    misses.extend(compensation::check_points(&points, looped.floor_deg));
    misses.extend(looped.unsolved.iter().map(|at| format!("phase margin: not known at {at}")));
    misses
}

/// The whole regulator's budgets at the chosen Cc.
struct Budgets {
    quiescent: Vec<totals::Quiescent>,
    buffer_saturation: Vec<Margin>,
    load_regulation: totals::LoadRegulation,
    leakage: leakage::LeakageBudget,
    area: totals::AreaEstimate,
}

fn budgets(
    inputs: &Inputs,
    runner: &Runner,
    (front, around, chosen): (&Front, &Around, &Attempt),
    (regulator, looped): (&Regulator, &LoopDesign),
) -> Result<Budgets> {
    let load_limit = inputs.limits.load_reg.max.ok_or_else(|| Error::new("the load_reg row has no max"))?;
    // Neither ESR moves the operating point, so the least ESR's points stand for both. The OTA's output sits lowest
    // at the least load, so those points count too.
    let full: Vec<_> = looped.at(true, ESR_OHM[0]).into_iter().cloned().collect();
    let least: Vec<_> = looped.at(false, ESR_OHM[0]).into_iter().cloned().collect();
    let both_loads: Vec<_> = full.iter().chain(&least).cloned().collect();
    Ok(Budgets {
        load_regulation: totals::load_regulation(&full, &least, load_limit)?,
        buffer_saturation: totals::saturation_margins(&both_loads, inputs.spec.ecm.saturation_margin_v)?,
        quiescent: totals::quiescent(inputs, runner, regulator)?,
        leakage: leakage::no_load_floor(
            inputs,
            &front.voltage,
            &chosen.ota_corners,
            around.ecm,
            &around.pass.devices,
            runner,
        )?,
        area: area_items(inputs, (&front.array, &front.voltage, &chosen.bias), around, regulator.cc_farad),
    })
}

/// The OTA at the search's mirror step, and the buffer, the pass device and the start-up on it with MN1's gate where
/// the search centred it.
fn size_chosen(
    inputs: &Inputs,
    runner: &Runner,
    front: &Front,
    record: &search::Record,
    search_path: &Path,
) -> Result<(Attempt, ecm::EcmDesign, pass::PassDesign, startup::StartupDesign)> {
    let Front { array, voltage, core_mismatch, lead, .. } = front;
    let model = BiasModel::new(inputs, voltage, &front.mc)?;
    let parts = (array, voltage, &model, lead);
    let first = ota::mirrors(inputs, core_mismatch, &model)?;
    let step = record.pmos_mirror_step;
    let mirrors = ota::stepped_mirrors(inputs, &first, &model, step)?.ok_or_else(|| {
        Error::at_key(search_path, "pmos_mirror_step", format!("{step} is past the shortest table; run `make search`"))
    })?;
    let chosen = ota_at(inputs, runner, parts, mirrors, step)?;
    let ecm = ecm::size_ecm(inputs, voltage, runner, record.gate_shift_v)?;
    let (pass, startup) = pass_and_startup(inputs, runner, (array, voltage), &chosen, &ecm)?;
    Ok((chosen, ecm, pass, startup))
}

/// The stages in the order of the circuit: the core's array and divider, its mismatch, the OTA and its bias at the
/// search's mirror step, the buffer with MN1's gate where the search centred it, the pass device and the start-up,
/// the loop at the search's Cc, and the budgets over all of them. The search's record is refused before any loop run
/// when its digest is not this circuit's, and after them when its worst point's margin is not found again.
pub fn size_ldo(request: &Request, kit: &Path) -> Result<Sizing> {
    let inputs = Inputs::read(request, kit)?;
    let record = search::read_record(&request.search_path)?;
    search::check_report(&request.search_doc, &record)?;
    let runner = Runner { request, kit };
    let front = size_front(&inputs, &runner)?;
    let (chosen, ecm, pass, startup) = size_chosen(&inputs, &runner, &front, &record, &request.search_path)?;
    let around = Around { array: &front.array, voltage: &front.voltage, ecm: &ecm, pass: &pass, startup: &startup };
    let regulator = around.regulator(&inputs, &chosen.bias, record.cc_farad());
    search::check_digest(&search::digest_of(request, &inputs, kit, &regulator)?, &record, &request.search_path)?;

    let (full_load, least_load, unsolved) = loop_runs(&inputs, &runner, &regulator)?;
    let rerun_deg = search::check_rerun(&record.worst, &full_load, &request.search_path)?;
    let looped = LoopDesign {
        cc_farad: record.cc_farad(),
        floor_deg: inputs.spec.compensation.phase_margin_floor_deg,
        zero: ota::lead_at(&front.array, &front.voltage, record.cc_farad())?,
        search: record,
        rerun_deg,
        full_load,
        least_load,
        unsolved,
    };
    let budgets = budgets(&inputs, &runner, (&front, &around, &chosen), (&regulator, &looped))?;
    let misses = misses(&startup, &looped, &budgets);
    let mismatch = mismatch::total(&inputs, &front.voltage, front.core_mismatch.clone(), &chosen.mirrors)?;
    let Attempt { bias, ota_corners, .. } = chosen;
    let Front { array, voltage, mc, lead, .. } = front;
    Ok(Sizing {
        command: request.command.clone(),
        target_vout_v: inputs.spec.output.target_vout_v,
        output: output_branch::size(&inputs, &array, &voltage, &ota_corners, &mc)?,
        vce: budgets::vce(&inputs, &voltage, &bias)?,
        vbe: budgets::vbe(&inputs, &voltage),
        saturation: budgets::saturation(&inputs, &ota_corners, &mc)?,
        domain: budgets::domain_current(&inputs, &array, &voltage, &ota_corners)?,
        array,
        voltage,
        mismatch,
        bias,
        lead,
        ota_corners,
        ecm,
        pass,
        startup,
        misses,
        looped,
        quiescent: budgets.quiescent,
        buffer_saturation: budgets.buffer_saturation,
        load_regulation: budgets.load_regulation,
        leakage: budgets.leakage,
        area: budgets.area,
    })
}
