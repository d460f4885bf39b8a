use super::{Inputs, Runner, array::ArrayChoice};
use crate::core::{
    CoreDeck, CorePoint, Divider, Ratios, ResistorFit, TEMPERATURES_C, core_run, read_core_points, read_resistor_fit,
    resistor_fit_deck, solve_points, solve_ratios,
};
use crate::equations::{Divider as Ohms, mixed_mode_vout, our_wiring, ptat_multiplier, thermal_voltage};
use crate::error::{Error, Result};
use crate::spec::Corner;
use crate::spice::Run;
use serde::{Deserialize, Serialize};

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct CornerRun {
    pub corner: String,
    pub run: String,
    pub points: Vec<CorePoint>,
}

/// The divider that puts VOUT on its target, and the core with it at every locked corner.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct OutputVoltage {
    pub resistor_kind: String,
    pub fit: ResistorFit,
    pub divider: Divider,
    pub divider_ohm: [f64; 3],
    pub ratios: Ratios,
    pub multiplier: f64,
    pub emission_coefficients: Vec<(String, f64)>, // npn13G2's nf at each HBT corner
    pub general_form_vout_v: f64,                  // with nf at tt
    pub ideal_form_vout_v: f64,                    // with nf = 1
    pub emission_drop_v: f64,                      // nf VT ln N at tt, 27 C
    pub ptat_current_a: f64,
    pub chosen_current_a: f64,
    pub core: Vec<CornerRun>,
}

fn point_in(core: &[CornerRun], corner: &str, temperature_c: i32) -> Result<CorePoint> {
    core.iter()
        .find(|c| c.corner == corner)
        .and_then(|c| c.points.iter().find(|p| p.temperature_c == temperature_c))
        .copied()
        .ok_or_else(|| Error::new(format!("no core point at {corner}, {temperature_c} C")))
}

impl OutputVoltage {
    pub fn point_at(&self, corner: &str, temperature_c: i32) -> Result<CorePoint> {
        point_in(&self.core, corner, temperature_c)
    }

    /// The core at tt, 27 C.
    pub fn nominal(&self) -> Result<CorePoint> {
        self.point_at("tt", 27)
    }

    /// R1, R2 and R3 at a corner's sheet resistance, scaled by R2 as that corner's run measured it.
    pub fn corner_ohm(&self, point: &CorePoint) -> [f64; 3] {
        let ohm = self.divider_ohm;
        ohm.map(|r| r * point.r2_ohm() / ohm[1])
    }
}

fn core_deck(inputs: &Inputs, array: &ArrayChoice, corner: &Corner, divider: Divider) -> CoreDeck {
    CoreDeck {
        corner: corner.clone(),
        array: array.core_array(),
        divider,
        kind: inputs.spec.resistor.kind.clone(),
        target_vout_v: inputs.spec.output.target_vout_v,
        collector_drop_v: inputs.spec.core.collector_drop_v,
        temperatures_c: TEMPERATURES_C.to_vec(),
        seed: None,
    }
}

/// One segment of the resistor unit at two lengths.
fn fit_resistor(inputs: &Inputs, runner: &Runner) -> Result<ResistorFit> {
    let resistor = &inputs.spec.resistor;
    let run = Run::new(runner.folder("fit"), resistor_fit_deck(&resistor.kind, resistor.unit_width_um));
    Ok(runner.all(&[run], |run, log| read_resistor_fit(&log, &run.folder))?.remove(0))
}

/// R1/R3 and R1/R2 for the target with the least spread, from the core at tt with R2 set by hand for i.
fn solve_divider(
    inputs: &Inputs,
    array: &ArrayChoice,
    fit: &ResistorFit,
    runner: &Runner,
) -> Result<(Divider, Ratios)> {
    let spec = &inputs.spec;
    let vt27 = thermal_voltage(27.0)?;
    let n = f64::from(array.ratio);
    let i = spec.core.ptat_current_a;

    // R2 carries (1 + k) i with VT ln N across it. R1 and R3 start from VB near 0.6 V and R1/R3 near 0.7, and the
    // solve does not depend on them, because VB and the core's current are set by R2 alone.
    let r2_hand = vt27 * n.ln() / ((1.0 + f64::from(array.ota_factor)) * i);
    let r1_hand = (spec.output.target_vout_v - 1.7 * 0.6) / ((n + 1.0) * i);
    let first = Divider {
        r1: inputs.segments("R1", fit, r1_hand)?,
        r2: inputs.segments("R2", fit, r2_hand)?,
        r3: inputs.segments("R3", fit, r1_hand / 0.7)?,
    };
    let tt = inputs.corner("tt")?;
    let run = core_run(&runner.folder("solve_tt"), &core_deck(inputs, array, &tt, first));
    let solve = runner.all(&[run], |run, log| read_core_points(&log, &run.folder, &TEMPERATURES_C))?.remove(0);

    let (points, r2_at_27) = solve_points(&solve)?;
    let ratios = solve_ratios(&points, spec.output.target_vout_v, r2_at_27)?;
    let r1_ohm = ratios.r1_over_r2 * r2_at_27;
    let divider = Divider {
        r1: inputs.segments("R1", fit, r1_ohm)?,
        r2: first.r2,
        r3: inputs.segments("R3", fit, r1_ohm / ratios.r1_over_r3)?,
    };
    Ok((divider, ratios))
}

/// The core with the solved divider at every locked corner and three temperatures.
fn corner_runs(inputs: &Inputs, array: &ArrayChoice, divider: Divider, runner: &Runner) -> Result<Vec<CornerRun>> {
    let corners = &inputs.limits.corners;
    let runs: Vec<Run> = corners
        .iter()
        .map(|c| core_run(&runner.folder(&format!("core_{}", c.name)), &core_deck(inputs, array, c, divider)))
        .collect();
    let points = runner.all(&runs, |run, log| read_core_points(&log, &run.folder, &TEMPERATURES_C))?;
    Ok(corners
        .iter()
        .zip(points)
        .zip(&runs)
        .map(|((c, points), run)| CornerRun { corner: c.name.clone(), run: runner.name(&run.folder), points })
        .collect())
}

/// The output voltage: the resistor unit, the divider solved at tt, the core at every corner and the equation core's
/// general form of Eq. 7 beside the deck.
pub fn solve(inputs: &Inputs, array: &ArrayChoice, runner: &Runner) -> Result<OutputVoltage> {
    let fit = fit_resistor(inputs, runner)?;
    let (divider, ratios) = solve_divider(inputs, array, &fit, runner)?;
    let ohm = [fit.ohm(&divider.r1), fit.ohm(&divider.r2), fit.ohm(&divider.r3)];
    let core = corner_runs(inputs, array, divider, runner)?;

    let nominal = point_in(&core, "tt", 27)?;
    let (n, k) = (f64::from(array.ratio), f64::from(array.ota_factor));
    let multiplier = ptat_multiplier(&our_wiring(array.ota_factor, array.ratio)?)?;
    let base_a = (nominal.core_a() - (n + 1.0) * nominal.q4_a / k).max(0.0);
    let ohms = Ohms { r1_ohm: ohm[0], r2_ohm: ohm[1], r3_ohm: ohm[2] };
    let form = |emission: f64| mixed_mode_vout(nominal.vb_v, &ohms, multiplier, emission, n, 27.0, base_a);
    let emission = inputs.kit.emission_at(&inputs.corner("tt")?)?;
    Ok(OutputVoltage {
        resistor_kind: inputs.spec.resistor.kind.clone(),
        fit,
        divider,
        divider_ohm: ohm,
        ratios,
        multiplier,
        emission_coefficients: inputs.kit.emission.clone(),
        general_form_vout_v: form(emission)?,
        ideal_form_vout_v: form(1.0)?,
        emission_drop_v: emission * thermal_voltage(27.0)? * n.ln(),
        ptat_current_a: nominal.q4_a / k,
        chosen_current_a: inputs.spec.core.ptat_current_a,
        core,
    })
}
