use super::whole::{Job, Operating, operating_figures, point, read_operating, solve_free};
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

/// The operating point and the margins of every ESR and Cc of one loop run. `solve_free` has set aside a run in
/// which any operating point left Newton alone.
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

/// How far the loop gain at the sweep's first frequency may differ between the AC runs of one point.
pub const SAME_GAIN_DB: f64 = 0.1;

/// Every AC run solves its own operating point, and neither the ESR nor Cc moves it, so the loop gain at the first
/// frequency (1 Hz, far under the ESR zero and Cc's lead) must be the same in every AC run of a point. A run whose
/// operating point landed elsewhere gave 38 dB where the others gave 91 dB, while the six Cc values of one run at
/// tt, 27 C agreed within 1e-6 dB. The gains come in the order of `loop_file`, Cc running fastest.
pub fn check_same_operating_point(first_gains_db: &[f64], cc_count: usize, folder: &Path) -> Result<()> {
    if cc_count == 0 || first_gains_db.is_empty() || first_gains_db.len() % cc_count != 0 {
        return Err(Error::in_file(folder, "the loop files do not cover every ESR at every Cc"));
    }
    let first = first_gains_db[0];
    for (index, gain) in first_gains_db.iter().enumerate() {
        if !((gain - first).abs() <= SAME_GAIN_DB) {
            return Err(Error::in_file(
                folder,
                format!(
                    "{} starts at {gain:.2} dB and {} at {first:.2} dB: the AC runs did not share one operating point",
                    loop_file(index),
                    loop_file(0)
                ),
            ));
        }
    }
    Ok(())
}

/// The loop gain by the probe on the wire to MP2's gate at every point, for every ESR and Cc value, one run a
/// point. The points come back in the order of the ESR values, each over every point. A point whose operating point
/// does not solve from its seed by Newton alone has no run and comes back in the second list, named with the reason.
pub fn sweep(
    inputs: &Inputs,
    runner: &Runner,
    regulator: &Regulator,
    label: &str,
    points: &[(Corner, f64)],
    (load_a, esr_values_ohm): (f64, &[f64]),
    cc_values_farad: &[f64],
) -> Result<(Vec<LoopPoint>, Vec<String>)> {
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
    let solved = solve_free(inputs, runner, regulator, &jobs, |run, log| {
        read_point(run, &log, count * esr_values_ohm.len(), count)
    })?;
    let mut found = Vec::new();
    let mut unsolved = Vec::new();
    for (e, esr) in esr_values_ohm.iter().enumerate() {
        for ((corner, vin), solved) in points.iter().zip(&solved) {
            let solved = match solved {
                Ok(solved) => solved,
                Err(reason) => {
                    let at = format!(
                        "{}, {} C, {vin} V, {:.3} mA, {esr} ohm",
                        corner.name,
                        corner.temperature_c,
                        load_a * 1e3
                    );
                    unsolved.push(format!("{at} ({reason})"));
                    continue;
                }
            };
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
    Ok((found, unsolved))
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

/// The misses of the checks at the chosen Cc: for each load and ESR in the order found, the worst point and the
/// count of points under the floor, where any is. A point without a crossing counts as under it.
pub fn check_points(checks: &[LoopPoint], floor_deg: f64) -> Vec<String> {
    let mut groups: Vec<(f64, f64)> = Vec::new();
    for p in checks {
        if !groups.contains(&(p.load_a, p.esr_ohm)) {
            groups.push((p.load_a, p.esr_ohm));
        }
    }
    let mut misses = Vec::new();
    for (load, esr) in groups {
        let points: Vec<&LoopPoint> = checks.iter().filter(|p| (p.load_a, p.esr_ohm) == (load, esr)).collect();
        let under = points.iter().filter(|p| !(p.margin_deg(0) >= floor_deg)).count();
        let worst =
            points.iter().min_by(|a, b| a.margin_deg(0).total_cmp(&b.margin_deg(0))).expect("a group has a point");
        if under > 0 {
            misses.push(format!(
                "phase margin: at {:.3} mA and {esr} ohm the chosen Cc leaves {:.1} degrees at {}, under the {floor_deg:.0} \
                 degrees kept for extraction at {under} of {} points",
                load * 1e3,
                worst.margin_deg(0),
                worst.label(),
                points.len()
            ));
        }
    }
    misses
}

#[cfg(test)]
mod tests {
    use super::*;

    fn checked(corner: &str, load_a: f64, margin_deg: Option<f64>) -> LoopPoint {
        let operating =
            Operating { vout_v: 1.8, vctrl_v: 1.0, pass_gate_v: 1.0, vin_a: 5e-3, sink_a: 0.0, saturation: Vec::new() };
        let margins =
            margin_deg.map(|m| Margins { phase_margin_deg: m, unity_gain_hz: 1e5, gain_margin_db: None, crossings: 1 });
        LoopPoint {
            corner: corner.into(),
            temperature_c: 27,
            vin_v: 2.2,
            load_a,
            esr_ohm: 0.01,
            operating,
            margins: vec![margins],
            run: String::new(),
            seeded: true,
        }
    }

    #[test]
    fn a_check_just_under_the_floor_misses_and_one_at_it_does_not() {
        assert!(check_points(&[checked("tt", 10e-6, Some(55.0))], 55.0).is_empty());
        let misses = check_points(&[checked("tt", 10e-6, Some(54.9))], 55.0);
        assert_eq!(misses.len(), 1);
        assert!(misses[0].contains("54.9 degrees at tt, 27 C, 2.2 V") && misses[0].contains("1 of 1"), "{misses:?}");
    }

    #[test]
    fn a_check_names_its_worst_point_in_either_order_and_counts_a_missing_crossing() {
        let (low, high) = (checked("ss_wcs", 10e-6, Some(28.1)), checked("tt", 10e-6, Some(40.0)));
        for points in [[low.clone(), high.clone()], [high, low]] {
            let misses = check_points(&points, 55.0);
            assert!(misses[0].contains("28.1 degrees at ss_wcs") && misses[0].contains("2 of 2"), "{misses:?}");
        }
        let misses = check_points(&[checked("tt", 5e-3, Some(60.0)), checked("ff_bcs", 5e-3, None)], 55.0);
        assert!(misses[0].contains("at ff_bcs") && misses[0].contains("1 of 2"), "{misses:?}");
    }
}
