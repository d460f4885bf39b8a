use super::{Inputs, output_voltage::OutputVoltage};
use crate::ecm::EcmDevices;
use crate::error::{Error, Result};
use crate::ota::{MIN_WIDTH_UM, Mos, WIDTH_STEP_UM};
use serde::{Deserialize, Serialize};

/// The buffer's devices and how MN1's gate bias was chosen.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct EcmDesign {
    pub devices: EcmDevices,
    pub full_load_a: f64,       // MN4 and MN1 at the full load, I_off included
    pub gate_target_v: f64,     // MN1's gate at tt, 27 C: its VGS at the full load, MN4's VDsat and the margin
    pub gate_v: f64,            // what the two bias diodes give at tt, 27 C
    pub bias_resistor_ohm: f64, // RB at tt, 27 C
}

/// MC, the two mirrors and MN1 are the spec's. The two bias diodes take the width that puts MN1's gate nearest to
/// MN1's VGS plus MN4's saturation voltage and twice the margin at the full load, at tt, 27 C, so that MN4 keeps its
/// margin over the corners. RB drops the rest of the target VOUT at the bias current.
pub fn size_ecm(inputs: &Inputs, voltage: &OutputVoltage) -> Result<EcmDesign> {
    let (spec, tables) = (&inputs.spec, &inputs.tables);
    let ecm = &spec.ecm;
    let (nmos, pmos) = (&spec.ota.nmos, &spec.ota.pmos);
    let mp3 = Mos::new(pmos, ecm.pmos_unit_width_um, ecm.pmos_unit_length_um);
    let mn3 = Mos::new(nmos, ecm.nmos_unit_width_um, ecm.nmos_unit_length_um);
    let mn4 = Mos::units(&mn3, ecm.nmos_ratio);
    let mn1 = Mos::new(nmos, ecm.cascode_width_um, ecm.cascode_length_um);

    let [_, mc_full] = inputs.mc_currents_a()?;
    let full = mc_full * f64::from(ecm.pmos_ratio * ecm.nmos_ratio);
    let at = |m: &Mos, current: f64| tables.point(&m.model, m.width_um, m.length_um, "tt", 27, current);
    let target = at(&mn1, full)?.vgs_v + at(&mn4, full)?.vdsat_v + 2.0 * ecm.saturation_margin_v;

    let mut best: Option<(Mos, f64)> = None;
    let steps = ((40.0 - MIN_WIDTH_UM) / WIDTH_STEP_UM).round() as usize;
    for step in 0..=steps {
        let width = ((MIN_WIDTH_UM + step as f64 * WIDTH_STEP_UM) * 100.0).round() / 100.0;
        let diode = Mos::new(nmos, width, ecm.bias_diode_length_um);
        let Ok(point) = at(&diode, ecm.bias_current_a) else { continue };
        let gate = 2.0 * point.vgs_v;
        if best.as_ref().is_none_or(|(_, g)| (gate - target).abs() < (g - target).abs()) {
            best = Some((diode, gate));
        }
    }
    let (bias_diode, gate) = best.ok_or_else(|| {
        Error::at_key(&inputs.spec_path, "ecm.bias_diode_length_um", "no diode width lies inside the gm/ID table")
    })?;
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
    Ok(EcmDesign { devices, full_load_a: full, gate_target_v: target, gate_v: gate, bias_resistor_ohm })
}
