use super::{Inputs, Runner};
use crate::error::{Error, Result};
use crate::spec::Corner;
use crate::spice::{Run, figure, figures};
use crate::whole_loop::{
    HOLD_FIGURE, NODESET_FILE, Output, Point, Regulator, SATURATED, Seed, free_hold_netlist, hold_netlist, netlist,
    op_figures, read_crossing, read_seed, seed_control,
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

/// A seed and the VOUT at which its hold's current first falls through zero, from the fine sweep's `meas`.
pub struct Seeded {
    pub seed: Seed,
    pub crossing_v: f64,
}

/// What the first solve gave a job.
enum Seeding {
    Unneeded, // VOUT is held already
    Found(Seeded),
    Refused(Error),
}

impl Seeding {
    fn found(&self) -> Option<&Seeded> {
        match self {
            Seeding::Found(seeded) => Some(seeded),
            _ => None,
        }
    }
}

/// The seed of every job with a load: a sweep of VOUT held by a source, ending one step under where the source's
/// current first falls through zero, inside the band, with that current checked. Jobs whose VOUT is held already
/// need none. A seed whose current misses its bound comes back refused, with the line that refused it.
fn seeds(inputs: &Inputs, runner: &Runner, regulator: &Regulator, jobs: &[Job]) -> Result<Vec<Seeding>> {
    let band = (inputs.limits.vout_min(), inputs.limits.vout_max());
    let target = inputs.spec.output.target_vout_v;
    let loaded: Vec<&Job> = jobs.iter().filter(|job| matches!(job.point.output, Output::Load { .. })).collect();
    let runs: Vec<Run> = loaded
        .iter()
        .map(|job| {
            let deck = netlist("First solve with VOUT held", regulator, &job.point, job.probe)
                + &hold_netlist(target)
                + &seed_control(band, target);
            Run::new(runner.folder(&format!("{}_seed", job.name)), deck)
        })
        .collect();
    let found = runner.all(&runs, |run, log| {
        let offset = match read_crossing(&log, &run.folder)? {
            Ok(offset) => offset,
            Err(reason) => return Ok(Err(reason)),
        };
        let path = run.folder.join(NODESET_FILE);
        let text = fs::read_to_string(&path).map_err(|e| Error::in_file(&path, e.to_string()))?;
        Ok(Ok(Seeded { seed: read_seed(&text, &path)?, crossing_v: target + offset }))
    })?;
    let mut checked = found.into_iter().zip(&runs).zip(&loaded).map(|((seeded, run), job)| {
        let seeded = match seeded {
            Ok(seeded) => seeded,
            Err(reason) => return Seeding::Refused(Error::in_file(&run.folder, reason)),
        };
        match check_seed(seeded.seed.held_a, seed_bound_a(job.point.output), &run.folder) {
            Ok(()) => Seeding::Found(seeded),
            Err(refused) => Seeding::Refused(refused),
        }
    });
    Ok(jobs
        .iter()
        .map(|job| match job.point.output {
            Output::Load { .. } => checked.next().expect("one seed a loaded job"),
            Output::Held { .. } => Seeding::Unneeded,
        })
        .collect())
}

/// Whether ngspice left Newton alone for an operating point: it notes each stepping, and its transient operating
/// point, which keeps the state at the end of 10 us as the point (VOUT at 0.47 V at ff_bcs, 85 C, 2.2 V, with the
/// 2.2 uF still charging) and so is no DC solution.
pub fn needed_help(log: &str) -> bool {
    log.contains("stepping") || log.contains("Transient op")
}

/// The free run asks for Newton alone, so that a point where it fails is given up within seconds and not after
/// stepping that its loop runs could not use. `optran` turns both steppings off, and ngspice has no switch that
/// leaves out its transient operating point, so that runs for 1 ns and its note refuses the run.
const NEWTON_ALONE: &str = "optran 1 0 0 1n 1n 0\n";

/// What the free operating point from a seed's nodes gave: VOUT at the seed's, no solution by Newton alone (or a run
/// that ngspice failed), or a solution away from the seed, which is another DC state and never held.
#[derive(Debug, Clone, PartialEq)]
enum Free {
    Agreed,
    Trapped(String),
    Elsewhere(String),
}

impl Free {
    fn reason(&self) -> String {
        match self {
            Free::Agreed => String::new(),
            Free::Trapped(reason) | Free::Elsewhere(reason) => reason.clone(),
        }
    }
}

/// Whether the free operating point from each seed's nodes lands at the seed's VOUT by Newton alone, from a run of
/// the operating point, each with the reason where it does not.
fn free_points(
    inputs: &Inputs,
    runner: &Runner,
    regulator: &Regulator,
    jobs: &[Job],
    seeds: &[Seeding],
) -> Result<Vec<Free>> {
    let band = (inputs.limits.vout_min(), inputs.limits.vout_max());
    let mut runs = Vec::new();
    for (job, seeding) in jobs.iter().zip(seeds) {
        if let Some(seeded) = seeding.found() {
            let deck = netlist("Free operating point", regulator, &job.point, job.probe)
                + &seeded.seed.nodesets
                + ".control\n"
                + NEWTON_ALONE
                + "op\nlet vout = v(vout)\nprint vout\n.endc\n.end\n";
            runs.push((Run::new(runner.folder(&format!("{}_free", job.name)), deck), seeded.seed.vout_v));
        }
    }
    let decks: Vec<Run> = runs.iter().map(|(run, _)| run.clone()).collect();
    // A run that ngspice fails counts as not agreeing; a held run that replaces it fails on its own if ngspice
    // cannot run at all.
    let vouts = runner.each(&decks, |run, log| {
        if needed_help(&log) {
            return Err(Error::in_file(&run.folder, "Newton alone did not converge"));
        }
        figure(&figures(&log, &run.folder)?, "vout", &run.folder)
    });
    let mut agreed = vouts.into_iter().zip(&runs).map(|(vout, (_, seed_v))| match vout {
        Err(failed) => Free::Trapped(failed.message),
        Ok(vout) if !(band.0..=band.1).contains(&vout) || (vout - seed_v).abs() > SEED_AGREEMENT_V => Free::Elsewhere(
            format!("the free operating point has VOUT at {vout:.6} V, not at the first solve's {seed_v:.6} V"),
        ),
        Ok(_) => Free::Agreed,
    });
    Ok(seeds
        .iter()
        .map(|seeding| match seeding {
            Seeding::Found(_) => agreed.next().expect("one free run a seed"),
            Seeding::Refused(refused) => Free::Trapped(refused.message.clone()),
            Seeding::Unneeded => Free::Agreed,
        })
        .collect())
}

/// The most current that the hold at the crossing may carry at the operating point: a hundredth of the load and
/// 0.1 uA.
pub fn hold_bound_a(output: Output) -> f64 {
    match output {
        Output::Load { current_a, .. } => 0.01 * current_a + 0.1e-6,
        Output::Held { .. } => f64::INFINITY,
    }
}

/// Refuses a hold at the crossing that carries more than its bound, because then the operating point is not the
/// free one.
pub fn check_hold(hold_a: f64, bound_a: f64, folder: &Path) -> Result<()> {
    if !(hold_a.abs() <= bound_a) {
        return Err(Error::in_file(
            folder,
            format!("the hold at the crossing carries {hold_a:.3e} A, over the {bound_a:.3e} A allowed"),
        ));
    }
    Ok(())
}

/// How each job's operating point is reached.
#[derive(Debug, Clone, Copy, PartialEq)]
enum Start {
    Plain,
    Free,
    Alone, // free, with Newton alone asked for in the run itself
    Held(f64),
}

fn deck_of(regulator: &Regulator, job: &Job, seeded: Option<&Seeded>, start: Start) -> Result<String> {
    let mut deck = netlist("Whole regulator", regulator, &job.point, job.probe);
    let Some(seeded) = seeded else { return Ok(deck + &job.control) };
    match start {
        Start::Held(crossing_v) => {
            deck.push_str(&free_hold_netlist(crossing_v));
            for line in seeded.seed.nodesets.lines().filter(|line| !line.starts_with(".nodeset v(vout) ")) {
                deck.push_str(line);
                deck.push('\n');
            }
            let rest = job
                .control
                .strip_prefix(".control\nop\n")
                .ok_or_else(|| Error::new(format!("the control of {} does not open with an op", job.name)))?;
            Ok(deck + ".control\nop\n" + HOLD_FIGURE + rest)
        }
        Start::Alone => {
            let rest = job
                .control
                .strip_prefix(".control\n")
                .ok_or_else(|| Error::new(format!("the control of {} does not open with .control", job.name)))?;
            Ok(deck + &seeded.seed.nodesets + ".control\n" + NEWTON_ALONE + rest)
        }
        _ => Ok(deck + &seeded.seed.nodesets + &job.control),
    }
}

/// Every job of an operating point alone, those with a load from the nodes of their seed. A plain operating point
/// of the whole regulator at tt, 27 C, 3.6 V, 5 mA was still in ngspice's source stepping after two minutes, so
/// none is tried.
///
/// Where Newton alone does not converge from the seed's nodes (every point at ff_bcs and ss_bcs, 85 C, the design
/// review's D15), the point is held at the crossing through a 1e12 H inductor, which is a short for the operating
/// point; the held operating point went through gmin stepping (22 s at ff_bcs, 85 C, 2.2 V) and its hold carried
/// 0.2 uA. Its current must stay under `hold_bound_a`. A held point is slower and, with the loop open, has
/// solutions within ngspice's tolerances that are not the regulated one, so it is the second choice. Every
/// printed VOUT must lie within `SEED_AGREEMENT_V` of the seed's, and a refused seed fails the whole call.
pub fn solve_all<T: Send + Clone>(
    inputs: &Inputs,
    runner: &Runner,
    regulator: &Regulator,
    jobs: &[Job],
    read: impl Fn(&Run, String) -> Result<(T, f64)> + Sync,
) -> Result<Vec<Solved<T>>> {
    let seeds = seeds(inputs, runner, regulator, jobs)?;
    if let Some(Seeding::Refused(refused)) = seeds.iter().find(|s| matches!(s, Seeding::Refused(_))) {
        return Err(refused.clone());
    }
    let free = free_points(inputs, runner, regulator, jobs, &seeds)?;
    let mut starts = Vec::new();
    for ((seeding, free), job) in seeds.iter().zip(&free).zip(jobs) {
        starts.push(match (seeding, free) {
            (Seeding::Found(_), Free::Agreed) => Start::Free,
            (Seeding::Found(seeded), Free::Trapped(_)) => Start::Held(seeded.crossing_v),
            (_, Free::Elsewhere(reason)) => return Err(Error::in_file(&runner.folder(&job.name), reason.clone())),
            _ => Start::Plain,
        });
    }
    let runs = job_runs(runner, regulator, jobs, &seeds, &starts)?;
    let values = runner.all(&runs, |run, log| {
        let at = runs.iter().position(|r| r.folder == run.folder).expect("the run is one of the list");
        let hold = match starts[at] {
            Start::Held(_) => Some(figure(&figures(&log, &run.folder)?, "hold_a", &run.folder)?),
            _ => None,
        };
        let (value, vout) = read(run, log)?;
        Ok((value, vout, hold))
    })?;

    let mut solved = Vec::new();
    for (((value, vout, hold), run), (job, seeding)) in values.into_iter().zip(&runs).zip(jobs.iter().zip(&seeds)) {
        check_point(inputs, vout, seeding.found(), &run.folder)?;
        if let Some(hold_a) = hold {
            check_hold(hold_a, hold_bound_a(job.point.output), &run.folder)?;
        }
        solved.push(Solved { value, run: runner.name(&run.folder), seeded: seeding.found().is_some() });
    }
    Ok(solved)
}

/// A job's result, or why its operating point was not solved.
pub type Outcome<T> = std::result::Result<Solved<T>, String>;

/// Every job whose free operating point solves from its seed by Newton alone, run from the seed's nodes with
/// Newton alone asked for again; a job whose seed is refused, whose free run or own run left Newton alone, or whose
/// VOUT left the seed's comes back with the reason, and no held run is made. This serves the loop's runs: each AC
/// run solves its operating point again, and at ff_bcs, 85 C, 2.2 V, 5 mA a held run's first operating point
/// converged while every AC run after it failed gmin and source stepping and the transient operating point, for 16
/// minutes (the design review's S2). The free run decides first because a loop run whose Newton fails takes about
/// 5 s at each of its operating points.
pub fn solve_free<T: Send + Clone>(
    inputs: &Inputs,
    runner: &Runner,
    regulator: &Regulator,
    jobs: &[Job],
    read: impl Fn(&Run, String) -> Result<(T, f64)> + Sync,
) -> Result<Vec<Outcome<T>>> {
    let seeds = seeds(inputs, runner, regulator, jobs)?;
    let free = free_points(inputs, runner, regulator, jobs, &seeds)?;
    let mut solved: Vec<Outcome<T>> = free.iter().map(|f| Err(f.reason())).collect();
    let solvable: Vec<usize> = (0..jobs.len()).filter(|&i| free[i] == Free::Agreed).collect();
    let mut runs = Vec::new();
    for &index in &solvable {
        let start = if seeds[index].found().is_some() { Start::Alone } else { Start::Plain };
        let deck = deck_of(regulator, &jobs[index], seeds[index].found(), start)?;
        runs.push(Run::new(runner.folder(&jobs[index].name), deck));
    }
    let values = runner.all(&runs, |run, log| {
        if needed_help(&log) {
            return Ok(None);
        }
        read(run, log).map(Some)
    })?;

    for ((value, run), &index) in values.into_iter().zip(&runs).zip(&solvable) {
        let seeded = seeds[index].found();
        solved[index] = match value {
            None => Err("Newton alone did not converge in the loop's own run".into()),
            Some((value, vout)) => match check_point(inputs, vout, seeded, &run.folder) {
                Err(refused) => Err(refused.message),
                Ok(()) => Ok(Solved { value, run: runner.name(&run.folder), seeded: seeded.is_some() }),
            },
        };
    }
    Ok(solved)
}

/// Every job's run from its start.
fn job_runs(
    runner: &Runner,
    regulator: &Regulator,
    jobs: &[Job],
    seeds: &[Seeding],
    starts: &[Start],
) -> Result<Vec<Run>> {
    let mut runs = Vec::new();
    for ((job, seeding), start) in jobs.iter().zip(seeds).zip(starts) {
        let name = if matches!(start, Start::Held(_)) { format!("{}_held", job.name) } else { job.name.clone() };
        runs.push(Run::new(runner.folder(&name), deck_of(regulator, job, seeding.found(), *start)?));
    }
    Ok(runs)
}

/// Refuses an operating point whose VOUT is out of the band or, for a seeded one, away from the seed's.
fn check_point(inputs: &Inputs, vout: f64, seeded: Option<&Seeded>, folder: &Path) -> Result<()> {
    let band = (inputs.limits.vout_min(), inputs.limits.vout_max());
    if !(band.0..=band.1).contains(&vout) {
        return Err(Error::in_file(
            folder,
            format!("the operating point puts VOUT at {vout:.4} V, outside {:.3} to {:.3} V", band.0, band.1),
        ));
    }
    if let Some(seeded) = seeded {
        check_agreement(vout, seeded.seed.vout_v, folder)?;
    }
    Ok(())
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

pub fn operating_figures(inputs: &Inputs) -> String {
    op_figures(&inputs.spec.ota.nmos, &inputs.spec.ota.pmos)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn stepping_or_a_transient_operating_point_is_help() {
        assert!(needed_help("Note: Starting true gmin stepping\n"));
        assert!(needed_help("Note: Starting source stepping\n"));
        assert!(needed_help("Note: Transient op started\nNote: Transient op finished successfully\n"));
        assert!(!needed_help("Doing analysis at TEMP = 85.000000\nvout = 1.800731e+00\n"));
    }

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
    fn a_hold_at_the_crossing_just_past_its_bound_fails_in_either_sign() {
        let folder = Path::new("t");
        let bound = hold_bound_a(Output::Load { current_a: 5e-3, esr_ohm: 0.01 });
        assert!((bound - 50.1e-6).abs() < 1e-12);
        for sign in [1.0, -1.0] {
            assert!(check_hold(sign * 50.0e-6, bound, folder).is_ok());
            assert!(check_hold(sign * 50.2e-6, bound, folder).is_err());
        }
        assert!(check_hold(f64::NAN, bound, folder).is_err());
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
