use super::small_signal::transconductance;
use super::{Inputs, McGates, OtaCorner, array::ArrayChoice, output_voltage::OutputVoltage};
use crate::error::{Error, Result};
use crate::spec::Corner;
use serde::{Deserialize, Serialize};

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct OutputBranch {
    pub swing_v: f64,
    pub vout_allowed_v: f64,
    pub gain_needed: f64,
    pub transconductance_s: f64,
    pub output_ohm: f64,
    pub gain: f64,
    pub vctrl_needed_v: f64,
    pub vctrl_max_v: f64,
}

/// Refuses a gain short of the load row's need, or a VCTRL that cannot reach MC's full-load gate voltage. The
/// comparisons are negated so that a figure that is not a number is refused too.
#[allow(clippy::neg_cmp_op_on_partial_ord)]
pub fn check_output_branch(output: &OutputBranch, hot: &str, cold: &str, vout_low: f64) -> Result<()> {
    if !(output.gain >= output.gain_needed) {
        return Err(Error::new(format!(
            "OTA gain {:.1} from VOUT to VCTRL at {hot} is short of the {:.1} that the load_reg row needs for {:.0} mV of \
             VCTRL swing",
            output.gain,
            output.gain_needed,
            output.swing_v * 1e3
        )));
    }
    if !(output.vctrl_max_v >= output.vctrl_needed_v) {
        return Err(Error::new(format!(
            "VCTRL reaches only {:.3} V at {cold} with VOUT at {vout_low} V, where MC needs {:.3} V for the full load",
            output.vctrl_max_v, output.vctrl_needed_v
        )));
    }
    Ok(())
}

pub(super) fn ota_at<'a>(corners: &'a [OtaCorner], corner: &Corner) -> Result<&'a OtaCorner> {
    corners
        .iter()
        .find(|c| c.corner == corner.name && f64::from(c.temperature_c) == corner.temperature_c)
        .ok_or_else(|| Error::new(format!("no OTA point at {}", super::check_label(corner))))
}

/// Gain against the load row at ff_bcs, where the output resistance is lowest, and headroom at ss_wcs.
pub fn size(
    inputs: &Inputs,
    array: &ArrayChoice,
    voltage: &OutputVoltage,
    corners: &[OtaCorner],
    mc: &McGates,
) -> Result<OutputBranch> {
    let limits = &inputs.limits;
    let (hot_fast, cold_slow) = (inputs.corner("ff_bcs")?, inputs.corner("ss_wcs")?);
    let hot = voltage.point_at(&hot_fast.name, hot_fast.temperature_c as i32)?;
    let (load_low, load_high) = limits.load_range_a()?;
    let [least_gate, full_gate] = mc.at(&hot_fast)?;
    let swing = full_gate - least_gate;
    // mV/mA is V/A
    let vout_allowed = limits.load_reg.max.expect("checked") * (load_high - load_low);
    let gm = transconductance(&hot, array.ratio, array.ota_factor, voltage.corner_ohm(&hot), hot_fast.temperature_c)?;
    // Output conductances come from the kit's operating point, because the tables hold gm/gds at |VDS| = 0.9 V only,
    // far above where the mirror devices sit
    let output_ohm = ota_at(corners, &hot_fast)?.op.output_ohm();
    let output = OutputBranch {
        swing_v: swing,
        vout_allowed_v: vout_allowed,
        gain_needed: swing / vout_allowed,
        transconductance_s: gm,
        output_ohm,
        gain: gm * output_ohm,
        vctrl_needed_v: mc.at(&cold_slow)?[1],
        vctrl_max_v: ota_at(corners, &cold_slow)?.vctrl_max_v,
    };
    check_output_branch(&output, &hot_fast.name, &cold_slow.name, limits.vout_min())?;
    Ok(output)
}
