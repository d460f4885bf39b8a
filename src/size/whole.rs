use super::{Inputs, Runner};
use crate::error::{Error, Result};
use crate::spec::Corner;
use crate::spice::{Run, figure, figures};
use crate::whole_loop::{
    Output, Point, Regulator, SATURATED, SEED_FILE, hold_netlist, netlist, nodeset_from_seed, op_control, op_figures,
    seed_control,
};
use serde::Serialize;
use std::fs;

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
#[derive(Debug, Clone, Serialize)]
pub struct Solved<T> {
    pub value: T,
    pub run: String,
    pub seeded: bool,
}

/// Every job with Newton seeded from a first solve in which a conductance holds VOUT at the target and is then
/// released to nothing (`seed_control`). A plain operating point of the whole regulator at tt, 27 C, 3.6 V, 5 mA
/// was still in ngspice's source stepping after two minutes, so no plain attempt is made. With OVD1's static hold
/// the regulated point is meant to be the only DC solution, so the seed only helps the solver reach it. A seeded
/// run that fails or lands outside the band fails the stage.
pub fn solve_all<T: Send + Clone>(
    inputs: &Inputs,
    runner: &Runner,
    regulator: &Regulator,
    jobs: &[Job],
    read: impl Fn(&Run, String) -> Result<(T, f64)> + Sync,
) -> Result<Vec<Solved<T>>> {
    let title = "Whole regulator";
    let band = (inputs.limits.vout_min(), inputs.limits.vout_max());
    let inside = |vout: f64| vout >= band.0 && vout <= band.1;
    let seeds: Vec<Run> = jobs
        .iter()
        .map(|job| {
            let deck = netlist("First solve with VOUT held", regulator, &job.point, job.probe)
                + &hold_netlist(inputs.spec.output.target_vout_v)
                + &seed_control();
            Run::new(runner.folder(&format!("{}_seed", job.name)), deck)
        })
        .collect();
    runner.all(&seeds, |_, _| Ok(()))?;
    let mut seeded_runs = Vec::new();
    for (job, seed) in jobs.iter().zip(&seeds) {
        let path = seed.folder.join(SEED_FILE);
        let text = fs::read_to_string(&path).map_err(|e| Error::in_file(&path, e.to_string()))?;
        let deck = netlist(title, regulator, &job.point, job.probe) + &nodeset_from_seed(&text, &path)? + &job.control;
        seeded_runs.push(Run::new(runner.folder(&format!("{}_seeded", job.name)), deck));
    }
    let seeded = runner.all(&seeded_runs, |run, log| read(run, log))?;

    let mut solved = Vec::new();
    for ((value, vout), run) in seeded.into_iter().zip(&seeded_runs) {
        if !inside(vout) {
            return Err(Error::in_file(
                &run.folder,
                format!(
                    "the seeded operating point puts VOUT at {vout:.4} V, outside {:.3} to {:.3} V",
                    band.0, band.1
                ),
            ));
        }
        solved.push(Solved { value, run: runner.name(&run.folder), seeded: true });
    }
    Ok(solved)
}

/// An operating point of the whole regulator.
#[derive(Debug, Clone, Serialize)]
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
