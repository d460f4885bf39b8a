use super::{Inputs, Runner};
use crate::error::{Error, Result};
use crate::spec::Corner;
use crate::spice::{Run, figure, figures};
use crate::whole_loop::{
    HOLD_FIGURE, NODESET_FILE, Output, Point, Regulator, SATURATED, SEED_FILE, free_hold_netlist, free_vout,
    hold_netlist, netlist, nodeset_lines, op_control, op_figures, seed_control,
};
use serde::{Deserialize, Serialize};
use std::fs;
use std::path::Path;

/// A point of the whole regulator at one corner and temperature.
pub fn point(corner: &Corner, vin_v: f64, output: Output) -> Point {
    Point {
        process: corner.process.clone(),
        res: corner.res.clone(),
        hbt: corner.hbt.clone(),
        temperature_c: corner.temperature_c as i32,
        vin_v,
        output,
    }
}

/// One deck of the whole regulator: its run folder's name, its point, whether it carries the loop probe, and its
/// control block.
pub struct Job {
    pub name: String,
    pub point: Point,
    pub probe: bool,
    pub control: String,
}

/// What a run gave, and whether its operating point was seeded.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct Solved<T> {
    pub value: T,
    pub run: String,
    pub seeded: bool,
}

/// The most current that the hold at the free VOUT may carry at the operating point: a hundredth of the load and
/// 0.1 uA.
pub fn hold_bound_a(output: Output) -> f64 {
    match output {
        Output::Load { current_a, .. } => 0.01 * current_a + 0.1e-6,
        Output::Held { .. } => f64::INFINITY,
    }
}

/// Refuses a hold that carries more than its bound, because then the operating point is not the free one.
pub fn check_hold(hold_a: f64, bound_a: f64, folder: &Path) -> Result<()> {
    if !(hold_a.abs() <= bound_a) {
        return Err(Error::in_file(
            folder,
            format!("the hold at the free VOUT carries {hold_a:.3e} A, over the {bound_a:.3e} A allowed"),
        ));
    }
    Ok(())
}

/// The free VOUT and the node voltages of the held regulator there.
type Seed = (f64, String);

/// The seed of every job with a load: a sweep of VOUT held by a source, and from it the VOUT where the source
/// carries nothing, inside the band. Jobs whose VOUT is held already need none.
fn free_vouts(inputs: &Inputs, runner: &Runner, regulator: &Regulator, jobs: &[Job]) -> Result<Vec<Option<Seed>>> {
    let band = (inputs.limits.vout_min(), inputs.limits.vout_max());
    let loaded: Vec<&Job> = jobs.iter().filter(|job| matches!(job.point.output, Output::Load { .. })).collect();
    let seeds: Vec<Run> = loaded
        .iter()
        .map(|job| {
            let deck = netlist("First solve with VOUT held", regulator, &job.point, job.probe)
                + &hold_netlist(inputs.spec.output.target_vout_v)
                + &seed_control(band, inputs.spec.output.target_vout_v);
            Run::new(runner.folder(&format!("{}_seed", job.name)), deck)
        })
        .collect();
    let mut found = runner
        .all(&seeds, |run, _| {
            let read = |name: &str| {
                let path = run.folder.join(name);
                fs::read_to_string(&path)
                    .map(|text| (text, path.clone()))
                    .map_err(|e| Error::in_file(&path, e.to_string()))
            };
            let (held, held_path) = read(SEED_FILE)?;
            let (nodes, nodes_path) = read(NODESET_FILE)?;
            Ok((free_vout(&held, &held_path, inputs.spec.output.target_vout_v)?, nodeset_lines(&nodes, &nodes_path)?))
        })?
        .into_iter();
    Ok(jobs.iter().map(|job| matches!(job.point.output, Output::Load { .. }).then(|| found.next()).flatten()).collect())
}

/// Every job, those with a load held at their free VOUT by `free_hold_netlist`. A plain operating point of the whole
/// regulator at tt, 27 C, 3.6 V, 5 mA was still in ngspice's source stepping after two minutes, so none is tried.
/// With OVD1's static hold the regulated point is meant to be the only DC solution, so the hold only helps the
/// solver reach it; its current at the operating point is held under `hold_bound_a`.
pub fn solve_all<T: Send + Clone>(
    inputs: &Inputs,
    runner: &Runner,
    regulator: &Regulator,
    jobs: &[Job],
    read: impl Fn(&Run, String) -> Result<(T, f64)> + Sync,
) -> Result<Vec<Solved<T>>> {
    let vouts = free_vouts(inputs, runner, regulator, jobs)?;
    let mut runs = Vec::new();
    for (job, vout) in jobs.iter().zip(&vouts) {
        let mut deck = netlist("Whole regulator", regulator, &job.point, job.probe);
        let mut control = job.control.clone();
        if let Some((vout, nodesets)) = vout {
            deck.push_str(&free_hold_netlist(*vout));
            deck.push_str(nodesets);
            control = control
                .strip_prefix(".control\nop\n")
                .map(|rest| format!(".control\nop\n{HOLD_FIGURE}{rest}"))
                .ok_or_else(|| Error::new(format!("the control of {} does not open with an op", job.name)))?;
        }
        runs.push(Run::new(runner.folder(&format!("{}_held", job.name)), deck + &control));
    }
    let held: Vec<bool> = vouts.iter().map(Option::is_some).collect();
    let values = runner.all(&runs, |run, log| {
        let (value, vout) = read(run, log.clone())?;
        let index = runs.iter().position(|r| r.folder == run.folder).expect("the run is one of the list");
        let hold = if held[index] { Some(figure(&figures(&log, &run.folder)?, "hold_a", &run.folder)?) } else { None };
        Ok((value, vout, hold))
    })?;

    let band = (inputs.limits.vout_min(), inputs.limits.vout_max());
    let mut solved = Vec::new();
    for (((value, vout, hold), run), job) in values.into_iter().zip(&runs).zip(jobs) {
        if !(band.0..=band.1).contains(&vout) {
            return Err(Error::in_file(
                &run.folder,
                format!("the operating point puts VOUT at {vout:.4} V, outside {:.3} to {:.3} V", band.0, band.1),
            ));
        }
        if let Some(hold_a) = hold {
            check_hold(hold_a, hold_bound_a(job.point.output), &run.folder)?;
        }
        solved.push(Solved { value, run: runner.name(&run.folder), seeded: hold.is_some() });
    }
    Ok(solved)
}

/// An operating point of the whole regulator.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct Operating {
    pub vout_v: f64,
    pub vctrl_v: f64,
    pub pass_gate_v: f64,
    pub vin_a: f64,
    pub sink_a: f64,
    pub saturation: Vec<(String, f64, f64)>, // device, |VDS|, VDsat
}

pub fn read_operating(run: &Run, log: &str) -> Result<(Operating, f64)> {
    let found = figures(log, &run.folder)?;
    let get = |name: &str| figure(&found, name, &run.folder);
    let mut saturation = Vec::new();
    for (name, _) in SATURATED {
        saturation.push((name.to_string(), get(&format!("vds_{name}"))?, get(&format!("vdss_{name}"))?));
    }
    let op = Operating {
        vout_v: get("vout")?,
        vctrl_v: get("vctrl")?,
        pass_gate_v: get("pass_gate")?,
        vin_a: get("vin_a")?,
        sink_a: get("sink_a")?,
        saturation,
    };
    let vout = op.vout_v;
    Ok((op, vout))
}

/// The control block of a plain operating point with the figures `read_operating` takes.
pub fn operating_control(inputs: &Inputs) -> String {
    op_control(&operating_figures(inputs))
}

pub fn operating_figures(inputs: &Inputs) -> String {
    op_figures(&inputs.spec.ota.nmos, &inputs.spec.ota.pmos)
}
