use super::whole::{Job, Operating, operating_figures, point, read_operating, solve_all};
use super::{Inputs, Runner, run_label};
use crate::error::{Error, Result};
use crate::spec::Corner;
use crate::spice::Run;
use crate::whole_loop::{Margins, Output, Regulator, loop_control, loop_file, margins, read_loop};
use serde::{Deserialize, Serialize};
use std::fs;
use std::path::Path;

/// The loop gain at one point for each Cc of the sweep. A Cc whose loop never crosses 0 dB has no margin.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct LoopPoint {
    pub corner: String,
    pub temperature_c: i32,
    pub vin_v: f64,
    pub load_a: f64,
    pub esr_ohm: f64,
    pub operating: Operating,
    pub margins: Vec<Option<Margins>>,
    pub run: String,
    pub seeded: bool,
}

impl LoopPoint {
    pub fn label(&self) -> String {
        format!("{}, {} C, {} V", self.corner, self.temperature_c, self.vin_v)
    }

    /// The phase margin at one Cc, or minus infinity where the loop has none.
    pub fn margin_deg(&self, index: usize) -> f64 {
        self.margins.get(index).copied().flatten().map_or(f64::NEG_INFINITY, |m| m.phase_margin_deg)
    }
}

/// Every locked corner at -40, 27 and 85 C, each at the least and the greatest VIN of the vout row: 30 points.
pub fn sweep_points(inputs: &Inputs) -> Result<Vec<(Corner, f64)>> {
    let (least, greatest) = inputs.limits.vdd_range_v()?;
    Ok([least, greatest].iter().flat_map(|&vin| inputs.checks.iter().map(move |c| (c.clone(), vin))).collect())
}

type Found = (Vec<Option<Margins>>, Operating);

fn read_point(run: &Run, log: &str, count: usize, cc_count: usize) -> Result<(Found, f64)> {
    let (operating, vout) = read_operating(run, log)?;
    let mut found = Vec::new();
    let mut first_gains = Vec::new();
    for index in 0..count {
        let path = run.folder.join(loop_file(index));
        let text = fs::read_to_string(&path).map_err(|e| Error::in_file(&path, e.to_string()))?;
        let points = read_loop(&text, &path)?;
        first_gains.push(points[0].1);
        found.push(margins(&points).ok());
    }
    check_same_operating_point(&first_gains, cc_count, &run.folder)?;
    Ok(((found, operating), vout))
}

/// How far the loop gain at the sweep's first frequency may differ between the ESR values at one Cc.
pub const SAME_GAIN_DB: f64 = 0.1;

/// Every AC run solves its own operating point, and neither the ESR nor Cc moves it, so at one Cc the loop gain at
/// the first frequency (1 Hz, far under the ESR zero) must be the same for every ESR. A run whose operating point
/// landed elsewhere gave 38 dB where the others gave 91 dB. The gains come in the order of `loop_file`, Cc running
/// fastest.
pub fn check_same_operating_point(first_gains_db: &[f64], cc_count: usize, folder: &Path) -> Result<()> {
    if cc_count == 0 || first_gains_db.len() % cc_count != 0 {
        return Err(Error::in_file(folder, "the loop files do not cover every ESR at every Cc"));
    }
    for (index, gain) in first_gains_db.iter().enumerate() {
        let first = first_gains_db[index % cc_count];
        if !((gain - first).abs() <= SAME_GAIN_DB) {
            return Err(Error::in_file(
                folder,
                format!(
                    "{} starts at {gain:.2} dB and {} at {first:.2} dB: the AC runs did not share one operating point",
                    loop_file(index),
                    loop_file(index % cc_count)
                ),
            ));
        }
    }
    Ok(())
}

/// The loop gain by the probe on the wire to MP2's gate at every point, for every ESR and Cc value, one run a
/// point. The points come back in the order of the ESR values, each over every point.
pub fn sweep(
    inputs: &Inputs,
    runner: &Runner,
    regulator: &Regulator,
    label: &str,
    points: &[(Corner, f64)],
    (load_a, esr_values_ohm): (f64, &[f64]),
    cc_values_farad: &[f64],
) -> Result<Vec<LoopPoint>> {
    let compensation = &inputs.spec.compensation;
    let frequencies = (compensation.sweep_start_hz, compensation.sweep_stop_hz, compensation.points_per_decade);
    let control = loop_control(&operating_figures(inputs), esr_values_ohm, cc_values_farad, frequencies);
    let first_esr = *esr_values_ohm.first().ok_or_else(|| Error::new("no ESR value to sweep"))?;
    let jobs: Vec<Job> = points
        .iter()
        .map(|(corner, vin)| Job {
            name: format!("{label}_{}_{}", run_label(corner), (vin * 10.0).round() as i32),
            point: point(corner, *vin, Output::Load { current_a: load_a, esr_ohm: first_esr }),
            probe: true,
            control: control.clone(),
        })
        .collect();
    let count = cc_values_farad.len();
    let solved = solve_all(inputs, runner, regulator, &jobs, |run, log| {
        read_point(run, &log, count * esr_values_ohm.len(), count)
    })?;
    let mut found = Vec::new();
    for (e, esr) in esr_values_ohm.iter().enumerate() {
        for ((corner, vin), solved) in points.iter().zip(&solved) {
            found.push(LoopPoint {
                corner: corner.name.clone(),
                temperature_c: corner.temperature_c as i32,
                vin_v: *vin,
                load_a,
                esr_ohm: *esr,
                operating: solved.value.1.clone(),
                margins: solved.value.0[e * count..(e + 1) * count].to_vec(),
                run: solved.run.clone(),
                seeded: solved.seeded,
            });
        }
    }
    Ok(found)
}

/// The Cc with the largest worst-case margin over the points, its worst margin and where that lies. Of two Cc
/// values with the same worst margin the smaller is kept.
pub fn choose(points: &[LoopPoint], count: usize) -> Result<(usize, f64, String)> {
    if points.is_empty() || count == 0 {
        return Err(Error::new("no loop points or no Cc values to choose from"));
    }
    let mut best: Option<(usize, f64, String)> = None;
    for index in 0..count {
        let worst = points
            .iter()
            .min_by(|a, b| a.margin_deg(index).total_cmp(&b.margin_deg(index)))
            .expect("points is not empty");
        let margin = worst.margin_deg(index);
        if best.as_ref().is_none_or(|(_, m, _)| margin > *m) {
            best = Some((index, margin, worst.label()));
        }
    }
    Ok(best.expect("count is not zero"))
}

/// Refuses a worst-case margin under the floor, naming where it lies. A margin that is not a number is refused.
#[allow(clippy::neg_cmp_op_on_partial_ord)]
pub fn check_floor(worst_deg: f64, at: &str, floor_deg: f64) -> Result<()> {
    if !(worst_deg >= floor_deg) {
        return Err(Error::new(format!(
            "phase margin: the Cc sweep's worst case is {worst_deg:.1} degrees at {at}, under the {floor_deg:.0} \
             degrees kept for extraction"
        )));
    }
    Ok(())
}
