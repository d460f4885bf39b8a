use crate::error::{Error, Result};
use std::f64::consts::TAU;

// PHYSICAL CONSTANTS

pub const BOLTZMANN: f64 = 1.380649e-23; // J/K, exact in the SI
pub const CHARGE: f64 = 1.602176634e-19; // C, exact in the SI
pub const ZERO_CELSIUS: f64 = 273.15; // K

// ARGUMENT CHECKS

fn positive(key: &str, value: f64, what: &str) -> Result<f64> {
    if value.is_finite() && value > 0.0 {
        Ok(value)
    } else {
        Err(Error::option(key, format!("{what} must be positive and finite, not {value}")))
    }
}

fn finite(key: &str, value: f64, what: &str) -> Result<f64> {
    if value.is_finite() { Ok(value) } else { Err(Error::option(key, format!("{what} must be finite, not {value}"))) }
}

fn kelvin(temperature_c: f64) -> Result<f64> {
    let kelvin = temperature_c + ZERO_CELSIUS;
    if !temperature_c.is_finite() || kelvin < 0.0 {
        return Err(Error::option(
            "temperature_c",
            format!("a temperature must be finite and not below absolute zero (-273.15 C), not {temperature_c} C"),
        ));
    }
    Ok(kelvin)
}

pub fn thermal_voltage(temperature_c: f64) -> Result<f64> {
    Ok(BOLTZMANN * kelvin(temperature_c)? / CHARGE)
}

// BUFFER AND POWER STAGE

/// DC gain from VCTRL to VOUT through the ECM buffer and the pass device, in V/V (letter, Eq. 1).
pub fn stage_gain(mirror_ratio: f64, gm_n4_s: f64, load_ohm: f64) -> Result<f64> {
    let mirror_ratio = positive("mirror_ratio", mirror_ratio, "a mirror ratio")?;
    let gm_n4 = positive("gm_n4_s", gm_n4_s, "a transconductance")?;
    let load = positive("load_ohm", load_ohm, "a resistance")?;
    Ok(mirror_ratio * gm_n4 * load)
}

pub fn to_db(ratio: f64) -> Result<f64> {
    let ratio = positive("ratio", ratio, "a magnitude ratio")?;
    Ok(20.0 * ratio.log10())
}

pub fn output_pole_hz(load_ohm: f64, load_farad: f64) -> Result<f64> {
    let load = positive("load_ohm", load_ohm, "a resistance")?;
    let capacitance = positive("load_farad", load_farad, "a capacitance")?;
    Ok(1.0 / (TAU * load * capacitance))
}

/// Mirror pole at the gate of MP2, set by the diode MP1 and the parasitic capacitance of the gate node.
pub fn gate_pole_hz(gm_p1_s: f64, gate_farad: f64) -> Result<f64> {
    let gm_p1 = positive("gm_p1_s", gm_p1_s, "a transconductance")?;
    let capacitance = positive("gate_farad", gate_farad, "a capacitance")?;
    Ok(gm_p1 / (TAU * capacitance))
}

// OUTPUT VOLTAGE

/// R1 runs from VOUT to VB and R3 from VB to ground. R2 sets the PTAT current from the emitter of Q2.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Divider {
    pub r1_ohm: f64,
    pub r2_ohm: f64,
    pub r3_ohm: f64,
}

impl Divider {
    fn check(&self) -> Result<()> {
        positive("r1_ohm", self.r1_ohm, "a resistance")?;
        positive("r2_ohm", self.r2_ohm, "a resistance")?;
        positive("r3_ohm", self.r3_ohm, "a resistance")?;
        Ok(())
    }
}

/// VOUT as printed in the letter's Eq. 7. It holds only for the letter's own current split.
pub fn eq7_vout(vbe1_v: f64, divider: &Divider, temperature_c: f64) -> Result<f64> {
    let vbe1 = finite("vbe1_v", vbe1_v, "a voltage")?;
    divider.check()?;
    let vt = thermal_voltage(temperature_c)?;
    let Divider { r1_ohm: r1, r2_ohm: r2, r3_ohm: r3 } = *divider;
    Ok(vbe1 * (1.0 + r1 / r3) + 4.0 * vt * 8f64.ln() * (r1 / r2))
}

/// One collector current of the core, in units of the PTAT branch current i.
#[derive(Debug, Clone, PartialEq)]
pub struct Branch {
    pub device: String,
    pub units: f64,
    pub through_r1: bool, // collector current returns through R1
    pub through_r2: bool, // emitter current flows through R2
}

impl Branch {
    fn new(device: &str, units: f64, through_r1: bool, through_r2: bool) -> Branch {
        Branch { device: device.to_string(), units, through_r1, through_r2 }
    }
}

/// Current in R1 over current in R2, by KCL over the wiring.
pub fn ptat_multiplier(branches: &[Branch]) -> Result<f64> {
    if branches.is_empty() {
        return Err(Error::option("branches", "the wiring has no branches"));
    }

    let mut through_r1 = 0.0;
    let mut through_r2 = 0.0;
    for branch in branches {
        if !(branch.units.is_finite() && branch.units > 0.0) {
            return Err(Error::option(
                "branches",
                format!(
                    "{} carries {} units, but a unit count must be positive and finite",
                    branch.device, branch.units
                ),
            ));
        }
        if branch.through_r1 {
            through_r1 += branch.units;
        }
        if branch.through_r2 {
            through_r2 += branch.units;
        }
    }

    if through_r2 == 0.0 {
        return Err(Error::option("branches", "no branch flows through R2, so the PTAT current has no reference"));
    }
    if through_r1 == 0.0 {
        return Err(Error::option("branches", "no branch returns through R1, so the output has no PTAT term"));
    }
    Ok(through_r1 / through_r2)
}

/// Our core with Q3 and Q4 built from ota_factor times the units, so they carry ota_factor i each. Q1 has ratio
/// times the units of Q3 at Q3's density, and Q2 the units of Q4 at one unit of current.
pub fn our_wiring(ota_factor: u32, ratio: u32) -> Result<Vec<Branch>> {
    if ota_factor == 0 {
        return Err(Error::option("ota_factor", "the OTA factor must be 1 or more, not 0"));
    }
    if ratio < 2 {
        return Err(Error::option("ratio", format!("a PTAT ratio must be 2 or more, not {ratio}")));
    }
    let ota = f64::from(ota_factor);
    Ok(vec![
        Branch::new("Q1", f64::from(ratio), true, false),
        Branch::new("Q2", 1.0, true, true),
        Branch::new("Q3", ota, false, false),
        Branch::new("Q4", ota, false, true),
    ])
}

/// The letter's core as its Eq. 5 and Eq. 7 count it. Eq. 7 takes I_R2 as I_C2, so Q3 and Q4 do not appear.
pub fn letter_wiring() -> Vec<Branch> {
    vec![Branch::new("Q1", 3.0, true, false), Branch::new("Q2", 1.0, true, true)]
}

/// VOUT of the mixed-mode core for any wiring.
///
/// The PTAT term is multiplier * emission * VT ln(density_ratio) * R1/R2, where emission is the forward emission
/// coefficient of the bipolar model (1 for an ideal junction). The base current is the sum of the core's base
/// currents that R1 carries. It may be exactly zero for ideal devices, but never negative.
pub fn mixed_mode_vout(
    vb_v: f64,
    divider: &Divider,
    multiplier: f64,
    emission: f64,
    density_ratio: f64,
    temperature_c: f64,
    base_current_a: f64,
) -> Result<f64> {
    let vb = finite("vb_v", vb_v, "a voltage")?;
    divider.check()?;
    let multiplier = positive("multiplier", multiplier, "a PTAT multiplier")?;
    let emission = positive("emission", emission, "an emission coefficient")?;
    if !(density_ratio.is_finite() && density_ratio > 1.0) {
        return Err(Error::option(
            "density_ratio",
            format!("a current-density ratio must be finite and above 1, not {density_ratio}"),
        ));
    }
    if !(base_current_a.is_finite() && base_current_a >= 0.0) {
        return Err(Error::option(
            "base_current_a",
            format!("a base current must be zero or positive and finite, not {base_current_a}"),
        ));
    }
    let vt = thermal_voltage(temperature_c)?;

    let Divider { r1_ohm: r1, r2_ohm: r2, r3_ohm: r3 } = *divider;
    Ok(vb * (1.0 + r1 / r3) + multiplier * emission * vt * density_ratio.ln() * (r1 / r2) + base_current_a * r1)
}

// LEAD COMPENSATION

/// LHP zero of Cc on the OTA's internal node (letter, Eq. 10). gm_ratio is gQ4/gQ1.
pub fn lead_zero_hz(r1_ohm: f64, cc_farad: f64, gm_ratio: f64) -> Result<f64> {
    let r1 = positive("r1_ohm", r1_ohm, "a resistance")?;
    let cc = positive("cc_farad", cc_farad, "a capacitance")?;
    let gm_ratio = positive("gm_ratio", gm_ratio, "a transconductance ratio")?;
    Ok(gm_ratio / (TAU * r1 * cc))
}

/// Cc that puts the zero of Eq. 10 at zero_hz.
pub fn lead_capacitance(r1_ohm: f64, zero_hz: f64, gm_ratio: f64) -> Result<f64> {
    let r1 = positive("r1_ohm", r1_ohm, "a resistance")?;
    let zero = positive("zero_hz", zero_hz, "a frequency")?;
    let gm_ratio = positive("gm_ratio", gm_ratio, "a transconductance ratio")?;
    Ok(gm_ratio / (TAU * r1 * zero))
}

/// Zero of Cc placed across R1, the upper member of the divider (letter, Fig. 4).
pub fn plain_lead_zero_hz(r1_ohm: f64, cc_farad: f64) -> Result<f64> {
    let r1 = positive("r1_ohm", r1_ohm, "a resistance")?;
    let cc = positive("cc_farad", cc_farad, "a capacitance")?;
    Ok(1.0 / (TAU * r1 * cc))
}

pub fn plain_lead_capacitance(r1_ohm: f64, zero_hz: f64) -> Result<f64> {
    let r1 = positive("r1_ohm", r1_ohm, "a resistance")?;
    let zero = positive("zero_hz", zero_hz, "a frequency")?;
    Ok(1.0 / (TAU * r1 * zero))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn thermal_voltage_is_25_86_mv_at_27_c() {
        let value = thermal_voltage(27.0).unwrap();
        assert!((value - 25.864926e-3).abs() < 1e-9, "{value}");
    }

    #[test]
    fn thermal_voltage_is_23_54_mv_at_0_c() {
        let value = thermal_voltage(0.0).unwrap();
        assert!((value - 23.538246e-3).abs() < 1e-9, "{value}");
    }

    #[test]
    fn thermal_voltage_refuses_below_absolute_zero() {
        let error = thermal_voltage(-273.16).unwrap_err();
        assert!(format!("{error}").contains("temperature_c"), "{error}");
    }
}
