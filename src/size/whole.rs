use super::{Inputs, Runner};
use crate::error::{Error, Result};
use crate::spec::Corner;
use crate::spice::{Run, figure, figures};
use crate::whole_loop::{
    NODESET_FILE, Output, Point, Regulator, SATURATED, Seed, hold_netlist, netlist, op_control, op_figures, read_seed,
    seed_control,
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

/// The most that the first solve's hold may carry at its last step, one 10 uV step under the crossing: the load
/// and 2 mA. At the steepest corner found (ss_wcs, -40 C, 2.2 V, 120 A/V) a step is worth 1.2 mA, and the
/// held circuit's false solution there pushed 8.6 mA over the load.
pub const SEED_SPARE_A: f64 = 2e-3;

pub fn seed_bound_a(output: Output) -> f64 {
    match output {
        Output::Load { current_a, .. } => current_a + SEED_SPARE_A,
        Output::Held { .. } => f64::INFINITY,
    }
}

/// Refuses a seed whose hold does not push current into VOUT, or pushes more than its bound, because then its
/// nodes are not those of the step under the crossing.
pub fn check_seed(held_a: f64, bound_a: f64, folder: &Path) -> Result<()> {
    if !(held_a > 0.0 && held_a <= bound_a) {
        return Err(Error::in_file(
            folder,
            format!(
                "the first solve's hold carries {held_a:.3e} A at its last step, not between 0 and {bound_a:.3e} A"
            ),
        ));
    }
    Ok(())
}

/// How far the free operating point's VOUT may lie from the seed's. From the seed's own nodes Newton lands within
/// a few microvolts; a different DC state of the regulator lies tens of millivolts or more away.
pub const SEED_AGREEMENT_V: f64 = 100e-6;

/// Refuses a free operating point that left the seed's VOUT.
pub fn check_agreement(vout_v: f64, seed_v: f64, folder: &Path) -> Result<()> {
    if !((vout_v - seed_v).abs() <= SEED_AGREEMENT_V) {
        return Err(Error::in_file(
            folder,
            format!("the operating point has VOUT at {vout_v:.6} V, not at the first solve's {seed_v:.6} V"),
        ));
    }
    Ok(())
}

/// The seed of every job with a load: a sweep of VOUT held by a source, ending one step under where the source's
/// current first falls through zero, inside the band, with that current checked. Jobs whose VOUT is held already need none.
fn seeds(inputs: &Inputs, runner: &Runner, regulator: &Regulator, jobs: &[Job]) -> Result<Vec<Option<Seed>>> {
    let band = (inputs.limits.vout_min(), inputs.limits.vout_max());
    let loaded: Vec<&Job> = jobs.iter().filter(|job| matches!(job.point.output, Output::Load { .. })).collect();
    let runs: Vec<Run> = loaded
        .iter()
        .map(|job| {
            let deck = netlist("First solve with VOUT held", regulator, &job.point, job.probe)
                + &hold_netlist(inputs.spec.output.target_vout_v)
                + &seed_control(band, inputs.spec.output.target_vout_v);
            Run::new(runner.folder(&format!("{}_seed", job.name)), deck)
        })
        .collect();
    let found = runner.all(&runs, |run, _| {
        let path = run.folder.join(NODESET_FILE);
        let text = fs::read_to_string(&path).map_err(|e| Error::in_file(&path, e.to_string()))?;
        read_seed(&text, &path)
    })?;
    for ((seed, run), job) in found.iter().zip(&runs).zip(&loaded) {
        check_seed(seed.held_a, seed_bound_a(job.point.output), &run.folder)?;
    }
    let mut found = found.into_iter();
    Ok(jobs.iter().map(|job| matches!(job.point.output, Output::Load { .. }).then(|| found.next()).flatten()).collect())
}

/// Every job, those with a load from the nodes of their seed. A plain operating point of the whole regulator at
/// tt, 27 C, 3.6 V, 5 mA was still in ngspice's source stepping after two minutes, so none is tried. A VOUT held
/// through an inductor for the operating point was tried and left: at ff_bcs, 27 C, 2.2 V each AC run's operating
/// point went through source stepping for 16 s, and the loop gain of one of them was 38 dB where the others had
/// 91 dB. From the seed's nodes, the free point converged without stepping and gave the same 91 dB, and so it did
/// at 26 of the loop sweep's 30 points. At the four points with hbt_bcs at 85 C it did not: Newton went to NaN even
/// from the nodes of a converged solution, ngspice's stepping ended in a low state, and with hbt_typ at the same
/// point it converged at once. Each AC run starts Newton from the same nodes, and the printed VOUT must stay within
/// `SEED_AGREEMENT_V` of the seed's, so those points fail.
pub fn solve_all<T: Send + Clone>(
    inputs: &Inputs,
    runner: &Runner,
    regulator: &Regulator,
    jobs: &[Job],
    read: impl Fn(&Run, String) -> Result<(T, f64)> + Sync,
) -> Result<Vec<Solved<T>>> {
    let seeds = seeds(inputs, runner, regulator, jobs)?;
    let mut runs = Vec::new();
    for (job, seed) in jobs.iter().zip(&seeds) {
        let mut deck = netlist("Whole regulator", regulator, &job.point, job.probe);
        if let Some(seed) = seed {
            deck.push_str(&seed.nodesets);
        }
        runs.push(Run::new(runner.folder(&job.name), deck + &job.control));
    }
    let values = runner.all(&runs, |run, log| read(run, log))?;

    let band = (inputs.limits.vout_min(), inputs.limits.vout_max());
    let mut solved = Vec::new();
    for (((value, vout), run), seed) in values.into_iter().zip(&runs).zip(&seeds) {
        if !(band.0..=band.1).contains(&vout) {
            return Err(Error::in_file(
                &run.folder,
                format!("the operating point puts VOUT at {vout:.4} V, outside {:.3} to {:.3} V", band.0, band.1),
            ));
        }
        if let Some(seed) = seed {
            check_agreement(vout, seed.vout_v, &run.folder)?;
        }
        solved.push(Solved { value, run: runner.name(&run.folder), seeded: seed.is_some() });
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

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_seed_that_pushes_nothing_or_past_its_bound_fails() {
        let folder = Path::new("t");
        let bound = seed_bound_a(Output::Load { current_a: 5e-3, esr_ohm: 0.01 });
        assert!((bound - 7e-3).abs() < 1e-15);
        assert!(check_seed(6.99e-3, bound, folder).is_ok());
        assert!(check_seed(7.01e-3, bound, folder).is_err());
        assert!(check_seed(1e-9, bound, folder).is_ok());
        assert!(check_seed(-1e-9, bound, folder).is_err());
        assert!(check_seed(f64::NAN, bound, folder).is_err());
    }

    #[test]
    fn an_operating_point_off_the_seed_fails_on_either_side() {
        let folder = Path::new("t");
        assert!(check_agreement(1.80109, 1.8, folder).is_err());
        assert!(check_agreement(1.8, 1.80011, folder).is_err());
        assert!(check_agreement(1.80009, 1.8, folder).is_ok());
        assert!(check_agreement(1.8, 1.80009, folder).is_ok());
        assert!(check_agreement(f64::NAN, 1.8, folder).is_err());
    }
}
