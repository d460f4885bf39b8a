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
    pub mirrors: Mirrors,
    pub bias: BiasDesign,
    pub ota_corners: Vec<OtaCorner>,
    pub sweep: Vec<compensation::LoopPoint>,
    pub unsolved: Vec<String>, // points of the sweep whose operating point did not solve
    pub cc_index: usize,
    pub worst_deg: f64,
    pub worst_at: String,
}

/// A mirror area that was tried, and what its sweep gave.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct StepRecord {
    pub pmos: crate::ota::Mos,
    pub nmos: crate::ota::Mos,
    pub area_ratio: f64, // gate area against the first mirrors
    pub worst_deg: f64,
    pub cc_farad: f64,
    pub worst_at: String,
    pub unsolved: usize, // points of the sweep without an operating point
}

/// The compensation that was chosen, the sweep behind it and the points checked at it.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct LoopDesign {
    pub cc_farad: f64,
    pub cc_values_farad: Vec<f64>,
    pub floor_deg: f64,
    pub steps: Vec<StepRecord>,
    pub worst_deg: f64,
    pub worst_at: String,
    pub zero: LeadCompensation,
    pub sweep: Vec<compensation::LoopPoint>,
    pub checks: Vec<compensation::LoopPoint>, // 10 uA and the largest ESR, at the chosen Cc
    pub least_load: Vec<compensation::LoopPoint>, // 10 uA at both ESR values, at every Cc
    pub unsolved: Vec<String>,                // points of the sweep and the checks whose operating point did not solve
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

type Parts<'a> = (&'a ArrayChoice, &'a OutputVoltage, &'a BiasModel<'a>, &'a LeadCompensation);

/// The OTA's bias and its operating points at every corner for one set of mirrors.
fn ota_at(inputs: &Inputs, runner: &Runner, parts: Parts, mirrors: Mirrors) -> Result<Attempt> {
    let (array, voltage, model, lead) = parts;
    let bias = bias::design(inputs, model, &mirrors, lead, runner)?;
    let ota_corners = ota::corners(inputs, array, voltage, model, &bias, lead, runner)?;
    Ok(Attempt {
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

/// The loop at the full load and the least ESR at every point, for every Cc value, and the Cc with the largest
/// worst-case margin over the points that solved.
fn sweep_loop(inputs: &Inputs, runner: &Runner, around: &Around, attempt: &mut Attempt) -> Result<()> {
    let regulator = around.regulator(inputs, &attempt.bias, 1e-12);
    let full_load = inputs.limits.load_range_a()?.1;
    let values = cc_values(inputs);
    let points = compensation::sweep_points(inputs)?;
    (attempt.sweep, attempt.unsolved) =
        compensation::sweep(inputs, runner, &regulator, "loop", &points, (full_load, &ESR_OHM[..1]), &values)?;
    (attempt.cc_index, attempt.worst_deg, attempt.worst_at) = compensation::choose(&attempt.sweep, values.len())?;
    Ok(())
}

/// Steps the PMOS mirrors' area down, with the same W/L, until the Cc sweep's worst margin reaches the floor. Where no
/// step reaches it, the step with the largest worst margin is kept and the miss is returned with it.
fn compensate(
    inputs: &Inputs,
    runner: &Runner,
    parts: Parts,
    around: &Around,
    first: Attempt,
) -> Result<(Attempt, Vec<StepRecord>, Option<String>)> {
    let floor = inputs.spec.compensation.phase_margin_floor_deg;
    let values = cc_values(inputs);
    let first_area = first.mirrors.pmos.area_um2() + first.mirrors.nmos.area_um2();
    let first_mirrors = first.mirrors.clone();
    let mut records = Vec::new();
    let mut best: Option<Attempt> = None;
    let mut next = Some(first);
    let mut step = 0;
    while let Some(mut attempt) = next.take() {
        sweep_loop(inputs, runner, around, &mut attempt)?;
        records.push(StepRecord {
            pmos: attempt.mirrors.pmos.clone(),
            nmos: attempt.mirrors.nmos.clone(),
            area_ratio: (attempt.mirrors.pmos.area_um2() + attempt.mirrors.nmos.area_um2()) / first_area,
            worst_deg: attempt.worst_deg,
            cc_farad: values[attempt.cc_index],
            worst_at: attempt.worst_at.clone(),
            unsolved: attempt.unsolved.len(),
        });
        if compensation::check_floor(attempt.worst_deg, &attempt.worst_at, floor).is_ok() {
            return Ok((attempt, records, None));
        }
        if best.as_ref().is_none_or(|b| attempt.worst_deg > b.worst_deg) {
            best = Some(attempt);
        }
        step += 1;
        if let Some(mirrors) = ota::stepped_mirrors(inputs, &first_mirrors, parts.2, step)? {
            next = Some(ota_at(inputs, runner, parts, mirrors)?);
        }
    }
    let best = best.expect("one step was swept");
    let miss = compensation::check_floor(best.worst_deg, &best.worst_at, floor)
        .err()
        .map(|e| format!("{}, at every mirror length down to the shortest table", e.message));
    Ok((best, records, miss))
}

/// The pass device and the start-up sized again on the chosen mirrors, which move VCTRL's ceiling and so MP2's
/// current at the floor. Where either comes out different, the loop is swept again with them and its miss found
/// again.
fn resize_on_chosen(
    inputs: &Inputs,
    runner: &Runner,
    (array, voltage, ecm): (&ArrayChoice, &OutputVoltage, &ecm::EcmDesign),
    (pass, startup): (pass::PassDesign, startup::StartupDesign),
    (chosen, loop_miss): (&mut Attempt, &mut Option<String>),
) -> Result<(pass::PassDesign, startup::StartupDesign)> {
    let domain = budgets::domain_current(inputs, array, voltage, &chosen.ota_corners)?;
    let resized = pass::size_pass(inputs, array, voltage, &chosen.bias, ecm, domain.greatest_a, runner)?;
    let restarted = startup::sweep_startup(inputs, array, voltage, &chosen.bias, ecm, &resized.devices, runner)?;
    if resized.devices != pass.devices || restarted.devices != startup.devices {
        let around = Around { array, voltage, ecm, pass: &resized, startup: &restarted };
        sweep_loop(inputs, runner, &around, chosen)?;
        let floor = inputs.spec.compensation.phase_margin_floor_deg;
        *loop_miss = compensation::check_floor(chosen.worst_deg, &chosen.worst_at, floor).err().map(|e| e.message);
    }
    Ok((resized, restarted))
}

/// Least move of MN1's gate that is worth sizing the blocks after it again, and the most steps that the centring
/// takes. A step removes about 0.7 of the gap between MN4's and MN1's margins (D32 of the design review).
const GATE_SHIFT_STEP_V: f64 = 0.01;
const CENTRING_STEPS: usize = 3;

/// MN1's gate sized again until MN4's and MN1's least margins over the loop's operating points come out equal within
/// a step, because the tables leave out MN1's body effect and MP1's share of the load at the least VIN. Each step
/// sizes the pass device and the start-up again on the new gate and sweeps the loop again.
fn centre_gate(
    inputs: &Inputs,
    runner: &Runner,
    (array, voltage): (&ArrayChoice, &OutputVoltage),
    (mut ecm, mut pass, mut startup): (ecm::EcmDesign, pass::PassDesign, startup::StartupDesign),
    (chosen, loop_miss): (&mut Attempt, &mut Option<String>),
) -> Result<(ecm::EcmDesign, pass::PassDesign, startup::StartupDesign)> {
    let mut steps = Vec::new();
    for _ in 0..=CENTRING_STEPS {
        let margins = totals::saturation_margins(&chosen.sweep, inputs.spec.ecm.saturation_margin_v)?;
        let (shift, least) = ecm::centring_shift(&margins)?;
        steps.push(ecm::CentringStep { shift_v: ecm.gate_shift_v, mn4_margin_v: least[0], mn1_margin_v: least[1] });
        if shift.abs() < GATE_SHIFT_STEP_V || steps.len() > CENTRING_STEPS {
            break;
        }
        let centred = ecm::size_ecm(inputs, voltage, runner, ecm.gate_shift_v + shift)?;
        if centred.devices == ecm.devices {
            break;
        }
        let domain = budgets::domain_current(inputs, array, voltage, &chosen.ota_corners)?;
        pass = pass::size_pass(inputs, array, voltage, &chosen.bias, &centred, domain.greatest_a, runner)?;
        startup = startup::sweep_startup(inputs, array, voltage, &chosen.bias, &centred, &pass.devices, runner)?;
        let around = Around { array, voltage, ecm: &centred, pass: &pass, startup: &startup };
        sweep_loop(inputs, runner, &around, chosen)?;
        let floor = inputs.spec.compensation.phase_margin_floor_deg;
        *loop_miss = compensation::check_floor(chosen.worst_deg, &chosen.worst_at, floor).err().map(|e| e.message);
        ecm = centred;
    }
    ecm.centring = steps;
    Ok((ecm, pass, startup))
}

/// The checks at the chosen Cc, the least load over every Cc value, and the points whose operating point did not
/// solve.
struct Checks {
    checks: Vec<compensation::LoopPoint>, // the least load at both ESR values, the full load at the largest
    least_load: Vec<compensation::LoopPoint>, // both ESR values, every Cc value
    unsolved: Vec<String>,
}

/// The least load at both ESR values and every Cc value, and the full load at the largest ESR at the chosen Cc, at
/// every point. The least load runs the whole grid because the two loads pull Cc opposite ways.
fn loop_checks(inputs: &Inputs, runner: &Runner, regulator: &Regulator, chosen: usize) -> Result<Checks> {
    let (least_load, full_load) = inputs.limits.load_range_a()?;
    let points = compensation::sweep_points(inputs)?;
    let values = cc_values(inputs);
    let (least, mut unsolved) =
        compensation::sweep(inputs, runner, regulator, "check", &points, (least_load, &ESR_OHM), &values)?;
    let (esr, esr_unsolved) = compensation::sweep(
        inputs,
        runner,
        regulator,
        "check_esr",
        &points,
        (full_load, &ESR_OHM[1..]),
        &[regulator.cc_farad],
    )?;
    let mut checks: Vec<compensation::LoopPoint> =
        least.iter().map(|p| compensation::LoopPoint { margins: vec![p.margins[chosen]], ..p.clone() }).collect();
    checks.extend(esr);
    unsolved.extend(esr_unsolved);
    Ok(Checks { checks, least_load: least, unsolved })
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

/// The chosen Cc with its sweep, steps and checks, as the report shows them.
fn loop_design(
    inputs: &Inputs,
    front: &Front,
    chosen: &Attempt,
    steps: Vec<StepRecord>,
    (checks, least_load, unsolved): (Vec<compensation::LoopPoint>, Vec<compensation::LoopPoint>, Vec<String>),
) -> Result<LoopDesign> {
    let cc = cc_values(inputs)[chosen.cc_index];
    Ok(LoopDesign {
        cc_farad: cc,
        cc_values_farad: cc_values(inputs),
        floor_deg: inputs.spec.compensation.phase_margin_floor_deg,
        steps,
        worst_deg: chosen.worst_deg,
        worst_at: chosen.worst_at.clone(),
        zero: ota::lead_at(&front.array, &front.voltage, cc)?,
        sweep: chosen.sweep.clone(),
        checks,
        least_load,
        unsolved,
    })
}

/// Every budget that the design misses, each as the line that its check refused with, and every loop point that
/// has no operating point, because its margin is then not known.
fn misses(
    startup: &startup::StartupDesign,
    loop_miss: Option<String>,
    unsolved: &[String],
    budgets: &Budgets,
    floor_deg: f64,
) -> Vec<String> {
    let mut misses: Vec<String> = [
        startup::check_startup(startup).err().map(|e| e.message),
        loop_miss,
        totals::check_quiescent(&budgets.quiescent).err().map(|e| e.message),
        refuse_least("saturation of the buffer, the dead zone and the OTA's output", &budgets.buffer_saturation)
            .err()
            .map(|e| e.message),
        totals::check_load_regulation(&budgets.load_regulation).err().map(|e| e.message),
    ]
    .into_iter()
    .flatten()
    .collect();
    misses.extend(compensation::check_points(&budgets.checks, floor_deg));
    misses.extend(unsolved.iter().map(|at| format!("phase margin: not known at {at}")));
    misses
}

/// The whole regulator's budgets at the chosen Cc.
struct Budgets {
    checks: Vec<compensation::LoopPoint>,
    least_load: Vec<compensation::LoopPoint>,
    unsolved: Vec<String>, // points of the checks without an operating point
    quiescent: Vec<totals::Quiescent>,
    buffer_saturation: Vec<Margin>,
    load_regulation: totals::LoadRegulation,
    leakage: leakage::LeakageBudget,
    area: totals::AreaEstimate,
}

fn budgets(inputs: &Inputs, runner: &Runner, front: &Front, around: &Around, chosen: &Attempt) -> Result<Budgets> {
    let cc = cc_values(inputs)[chosen.cc_index];
    let regulator = around.regulator(inputs, &chosen.bias, cc);
    let Checks { checks, least_load, unsolved } = loop_checks(inputs, runner, &regulator, chosen.cc_index)?;
    let load_limit = inputs.limits.load_reg.max.ok_or_else(|| Error::new("the load_reg row has no max"))?;
    // The OTA's output sits lowest at the least load, so those points count too
    let both_loads: Vec<_> = chosen.sweep.iter().chain(&least_load).cloned().collect();
    Ok(Budgets {
        checks,
        load_regulation: totals::load_regulation(&chosen.sweep, &least_load, load_limit)?,
        buffer_saturation: totals::saturation_margins(&both_loads, inputs.spec.ecm.saturation_margin_v)?,
        least_load,
        unsolved,
        quiescent: totals::quiescent(inputs, runner, &regulator)?,
        leakage: leakage::no_load_floor(
            inputs,
            &front.voltage,
            &chosen.ota_corners,
            around.ecm,
            &around.pass.devices,
            runner,
        )?,
        area: area_items(inputs, (&front.array, &front.voltage, &chosen.bias), around, cc),
    })
}

/// The stages in the order of the circuit: the core's array and divider, its mismatch, the OTA and its bias, the
/// buffer, the pass device and the start-up, the loop swept over Cc with the mirrors stepped down, and the budgets
/// over all of them. The pass device and the start-up are sized on the OTA's first mirrors; a step keeps the
/// mirrors' W/L and moves only their area.
pub fn size_ldo(request: &Request, kit: &Path) -> Result<Sizing> {
    let inputs = Inputs::read(request, kit)?;
    let runner = Runner { request, kit };
    let front = size_front(&inputs, &runner)?;
    let model = BiasModel::new(&inputs, &front.voltage, &front.mc)?;
    let Front { array, voltage, core_mismatch, lead, .. } = &front;
    let parts = (array, voltage, &model, lead);
    let first = ota_at(&inputs, &runner, parts, ota::mirrors(&inputs, core_mismatch, &model)?)?;

    let first_domain = budgets::domain_current(&inputs, array, voltage, &first.ota_corners)?;
    let ecm = ecm::size_ecm(&inputs, voltage, &runner, 0.0)?;
    let pass = pass::size_pass(&inputs, array, voltage, &first.bias, &ecm, first_domain.greatest_a, &runner)?;
    let startup = startup::sweep_startup(&inputs, array, voltage, &first.bias, &ecm, &pass.devices, &runner)?;
    let first_mirrors = first.mirrors.clone();
    let around = Around { array, voltage, ecm: &ecm, pass: &pass, startup: &startup };
    let (mut chosen, steps, mut loop_miss) = compensate(&inputs, &runner, parts, &around, first)?;
    let (pass, startup) = if chosen.mirrors.pmos == first_mirrors.pmos && chosen.mirrors.nmos == first_mirrors.nmos {
        (pass, startup)
    } else {
        resize_on_chosen(&inputs, &runner, (array, voltage, &ecm), (pass, startup), (&mut chosen, &mut loop_miss))?
    };
    let (ecm, pass, startup) =
        centre_gate(&inputs, &runner, (array, voltage), (ecm, pass, startup), (&mut chosen, &mut loop_miss))?;
    let around = Around { array, voltage, ecm: &ecm, pass: &pass, startup: &startup };
    let budgets = budgets(&inputs, &runner, &front, &around, &chosen)?;
    let unsolved: Vec<String> = chosen.unsolved.iter().chain(&budgets.unsolved).cloned().collect();
    let misses = misses(&startup, loop_miss, &unsolved, &budgets, inputs.spec.compensation.phase_margin_floor_deg);

    let looped = loop_design(&inputs, &front, &chosen, steps, (budgets.checks, budgets.least_load, unsolved))?;
    let mismatch = mismatch::total(&inputs, voltage, front.core_mismatch.clone(), &chosen.mirrors)?;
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
