use super::{Inputs, Margin, Runner, output_voltage::OutputVoltage};
use crate::ecm::{self, EcmDevices};
use crate::error::{Error, Result};
use crate::ota::Mos;
use crate::spice::Run;
use serde::{Deserialize, Serialize};

/// The buffer's devices and how MN1's gate bias was chosen.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct EcmDesign {
    pub devices: EcmDevices,
    pub full_load_a: f64,       // MN4 and MN1 at the full load, I_off included
    pub gate_target_v: f64,     // MN1's gate at ss, 85 C: its VGS at the full load, MN4's VDsat and twice the margin
    pub gate_shift_v: f64,      // added to the target to centre the gate between MN4's and MN1's margins in the loop
    pub gate_hot_v: f64,        // what the bias diode gives at ss, 85 C with RB's current there
    pub gate_v: f64,            // and at tt, 27 C
    pub gate_cold_v: f64,       // and at ss, -40 C
    pub bias_resistor_ohm: f64, // RB at tt, 27 C
    pub runs: [String; 3],      // the diode runs at ss, 85 C, tt, 27 C and ss, -40 C
    pub centring: Vec<CentringStep>,
}

/// Lengths of the candidate bias diodes: first, last and step. Past 10 um each is drawn as a stack.
const DIODE_LENGTHS_UM: (f64, f64, f64) = (1.0, 200.0, 1.0);

/// MN1's gate sits on one long diode in strong inversion, a little above its zero-temperature-coefficient density,
/// so that the gate rises slowly with temperature where two short diodes in weak inversion fell about 150 mV (D16
/// of the design review). MN4's need is greatest at ss, 85 C, so the diode's length puts the gate there at MN1's
/// VGS, MN4's saturation voltage and twice the margin at the full load, the second margin standing for MN1's body
/// effect, which the tables leave out. The diode runs with RB's current at that corner.
fn bias_diode(
    inputs: &Inputs,
    voltage: &OutputVoltage,
    runner: &Runner,
    target_v: f64,
) -> Result<(Mos, [f64; 3], [String; 3])> {
    let ecm = &inputs.spec.ecm;
    let (first, last, step) = DIODE_LENGTHS_UM;
    let count = ((last - first) / step).round() as usize + 1;
    let candidates: Vec<Mos> = (0..count)
        .map(|index| Mos::new(&inputs.spec.ota.nmos, ecm.bias_diode_width_um, first + index as f64 * step))
        .collect();
    let nominal = voltage.nominal()?.r2_ohm();
    let mut runs = Vec::new();
    for (corner, process, temperature) in [("ss_wcs", "ss", 85), ("tt", "tt", 27), ("ss_bcs", "ss", -40)] {
        // RB follows the sheet resistance of the corner
        let current = ecm.bias_current_a * nominal / voltage.point_at(corner, temperature)?.r2_ohm();
        let label = format!("{process}_{}", crate::core::temperature_label(temperature));
        let deck = ecm::diode_deck(&candidates, process, temperature, current);
        runs.push(Run::new(runner.folder(&format!("bias_diode_{label}")), deck));
    }
    let gates = runner.all(&runs, |run, log| ecm::read_diode(&log, &run.folder, count))?;
    let chosen = (0..count)
        .min_by(|a, b| (gates[0][*a] - target_v).abs().total_cmp(&(gates[0][*b] - target_v).abs()))
        .expect("at least one candidate");
    if chosen == 0 || chosen == count - 1 {
        return Err(Error::at_key(
            &inputs.spec_path,
            "ecm.bias_diode_width_um",
            format!("no diode length from {first} to {last} um puts MN1's gate at {target_v:.3} V at ss, 85 C"),
        ));
    }
    let names = runs.iter().map(|run| runner.name(&run.folder)).collect::<Vec<_>>();
    Ok((
        candidates[chosen].clone(),
        [gates[0][chosen], gates[1][chosen], gates[2][chosen]],
        [names[0].clone(), names[1].clone(), names[2].clone()],
    ))
}

/// MC, the two mirrors and MN1 are the spec's, MN1's gate diode is found by its runs for the target moved by
/// `shift_v`, and RB drops the rest of the target VOUT at the bias current at tt, 27 C.
pub fn size_ecm(inputs: &Inputs, voltage: &OutputVoltage, runner: &Runner, shift_v: f64) -> Result<EcmDesign> {
    let (spec, tables) = (&inputs.spec, &inputs.tables);
    let ecm = &spec.ecm;
    let (nmos, pmos) = (&spec.ota.nmos, &spec.ota.pmos);
    let mp3 = Mos::new(pmos, ecm.pmos_unit_width_um, ecm.pmos_unit_length_um);
    let mn3 = Mos::new(nmos, ecm.nmos_unit_width_um, ecm.nmos_unit_length_um);
    let mn4 = Mos::units(&mn3, ecm.nmos_ratio);
    let mn1 = Mos::new(nmos, ecm.cascode_width_um, ecm.cascode_length_um);

    let [_, mc_full] = inputs.mc_currents_a()?;
    let full = mc_full * f64::from(ecm.pmos_ratio * ecm.nmos_ratio);
    let hot = |m: &Mos, current: f64| tables.point(&m.model, m.width_um, m.length_um, "ss", 85, current);
    let target = hot(&mn1, full)?.vgs_v + hot(&mn4, full)?.vdsat_v + 2.0 * ecm.saturation_margin_v;
    let (bias_diode, [gate_hot, gate, gate_cold], runs) = bias_diode(inputs, voltage, runner, target + shift_v)?;

    let headroom = spec.output.target_vout_v - gate;
    if headroom <= 0.0 {
        return Err(Error::at_key(
            &inputs.spec_path,
            "ecm.bias_current_a",
            format!("MN1's gate bias needs {gate:.3} V, above the target VOUT"),
        ));
    }
    let bias_resistor_ohm = headroom / ecm.bias_current_a;
    let bias_resistor = inputs.segments("RB (MN1's gate bias)", &voltage.fit, bias_resistor_ohm)?;

    let devices = EcmDevices {
        mc: Mos::new(nmos, ecm.mc_width_um, ecm.mc_length_um),
        mp4: Mos::units(&mp3, ecm.pmos_ratio),
        mp3,
        mn3,
        mn4,
        mn1,
        bias_diode,
        bias_resistor,
    };
    Ok(EcmDesign {
        devices,
        full_load_a: full,
        gate_target_v: target,
        gate_shift_v: shift_v,
        gate_hot_v: gate_hot,
        gate_v: gate,
        gate_cold_v: gate_cold,
        bias_resistor_ohm,
        runs,
        centring: Vec::new(),
    })
}

/// One step of the centring of MN1's gate: the target's shift that the loop ran with, and MN4's and MN1's least
/// margins over its operating points.
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct CentringStep {
    pub shift_v: f64,
    pub mn4_margin_v: f64,
    pub mn1_margin_v: f64,
}

/// How far MN1's gate should move so that MN4's and MN1's least margins over the loop's operating points come out
/// equal, with those two margins: the gate lifts MN4's drain and lowers MN1's by about as much as it moves.
pub fn centring_shift(saturation: &[Margin]) -> Result<(f64, [f64; 2])> {
    let least = |name: &str| {
        saturation
            .iter()
            .find(|m| m.item == name)
            .map(|m| m.margin_v)
            .filter(|m| m.is_finite())
            .ok_or_else(|| Error::new(format!("no saturation margin of {name} to centre MN1's gate on")))
    };
    let (mn4, mn1) = (least("mn4")?, least("mn1")?);
    Ok((0.5 * (mn1 - mn4), [mn4, mn1]))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn margin(item: &str, margin_v: f64) -> Margin {
        Margin {
            item: item.into(),
            corner: "ss_wcs, 85 C, 2.2 V".into(),
            value_v: 0.5,
            bound_v: 0.4,
            margin_v,
            needed_v: 0.1,
        }
    }

    #[test]
    fn the_gate_moves_half_the_gap_towards_the_smaller_margin() {
        let (shift, least) = centring_shift(&[margin("mc", 0.3), margin("mn4", 0.006), margin("mn1", 0.275)]).unwrap();
        assert!((shift - 0.1345).abs() < 1e-12 && least == [0.006, 0.275], "{shift} {least:?}");
        // The other way round the gate comes down
        let (shift, _) = centring_shift(&[margin("mn1", 0.006), margin("mn4", 0.275)]).unwrap();
        assert!((shift + 0.1345).abs() < 1e-12, "{shift}");
    }

    #[test]
    fn a_missing_or_broken_margin_gives_no_shift() {
        assert!(centring_shift(&[margin("mn4", 0.1)]).is_err());
        assert!(centring_shift(&[margin("mn1", 0.1)]).is_err());
        assert!(centring_shift(&[margin("mn4", f64::NAN), margin("mn1", 0.1)]).is_err());
        assert!(centring_shift(&[]).is_err());
    }
}
