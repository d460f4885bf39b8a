use super::{Inputs, Mirrors, array::ArrayChoice, array::footprint, output_voltage::OutputVoltage};
use crate::core::{CoreArray, CorePoint};
use crate::equations::thermal_voltage;
use crate::error::Result;
use crate::kit::MosMismatch;
use crate::ota::WidthChoice;
use serde::{Deserialize, Serialize};

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct Share {
    pub part: String,
    pub count: u32,
    pub relative_sigma: f64,
    pub sensitivity_v: f64,
    pub sigma_v: f64,
}

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct SigmaReport {
    pub npn_unit_sigma: f64,
    pub mos: [MosMismatch; 2],
    pub resistor_sheet_sigma_um: f64,
    pub shares: Vec<Share>,
    pub core_sigma_v: f64,
    pub mirror_sigma_v: f64,
    pub mirror_target_v: f64,
    pub mirror_choices: [WidthChoice; 2], // PMOS, NMOS
    pub sigma_widths_um: [f64; 2],        // what the share alone would need
    pub total_sigma_v: f64,
    pub mean_v: f64,
    pub band_yield: f64,
    pub limit_v: f64,
    pub by_units: Vec<(u32, f64, f64)>, // M, area um2, core sigma V
}

/// Standard normal distribution function, Abramowitz and Stegun 7.1.26 (error under 1.5e-7).
pub fn normal_cdf(x: f64) -> f64 {
    let z = x.abs() / 2f64.sqrt();
    let t = 1.0 / (1.0 + 0.3275911 * z);
    let poly = t * (0.254829592 + t * (-0.284496736 + t * (1.421413741 + t * (-1.453152027 + t * 1.061405429))));
    let erf = 1.0 - poly * (-z * z).exp();
    if x >= 0.0 { 0.5 * (1.0 + erf) } else { 0.5 * (1.0 - erf) }
}

/// Sensitivity of VOUT, in volts, to a relative error of each part, from the small-signal picture of the core.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Sensitivities {
    pub q1: f64,
    pub q2: f64,
    pub q3: f64,
    pub q4: f64,
    pub r1: f64,
    pub r2: f64,
    pub r3: f64,
}

/// IS of Q1 against Q3 and Q2 against Q4 sets the mirrored currents, Q4 against Q3 sets VT ln N across R2, and the
/// current of each carries through R1. A mirror error of the OTA acts as Q3's does.
pub fn sensitivities(
    point: &CorePoint,
    ratio: u32,
    ota_factor: u32,
    ohm: [f64; 3],
    temperature_c: f64,
) -> Result<Sensitivities> {
    let vt = thermal_voltage(temperature_c)?;
    let [r1, _, r3] = ohm;
    let n = f64::from(ratio);
    let i = point.q4_a / f64::from(ota_factor);
    let a = r1 / r3;
    let ptat = r1 * point.core_a() + (1.0 + a) * vt;
    Ok(Sensitivities {
        q1: n * i * r1,
        q2: i * r1,
        q3: -((1.0 + a) * vt + n * i * r1 + ptat / n.ln()),
        q4: -i * r1 + ptat / n.ln(),
        r1: point.vout_v - point.vb_v,
        r2: -ptat,
        r3: -a * point.vb_v,
    })
}

/// The core's own sigma of VOUT, part by part, and how it falls with M.
#[derive(Debug, Clone)]
pub struct CoreMismatch {
    pub sensitivities: Sensitivities,
    pub shares: Vec<Share>,
    pub core_sigma_v: f64,
    pub by_units: Vec<(u32, f64, f64)>, // M, area um2, core sigma V
}

fn quadrature(shares: &[Share]) -> f64 {
    shares.iter().map(|s| s.sigma_v * s.sigma_v).sum::<f64>().sqrt()
}

fn share(part: &str, count: u32, relative: f64, sensitivity: f64) -> Share {
    Share {
        part: part.into(),
        count,
        relative_sigma: relative,
        sensitivity_v: sensitivity,
        sigma_v: (relative * sensitivity).abs(),
    }
}

/// The core's sigma at the M chosen, and at every M up to 8 with the same sensitivities.
fn by_units(array: &ArrayChoice, shares: &[Share]) -> Result<Vec<(u32, f64, f64)>> {
    let mut rows = Vec::new();
    for units in 1..=array.units.max(8) {
        let candidate = CoreArray { units, ..array.core_array() };
        let (_, _, area) = footprint(&candidate, array.dummies)?;
        let scaled: f64 = shares
            .iter()
            .map(|share| {
                let factor = if share.part.starts_with('Q') { f64::from(array.units) / f64::from(units) } else { 1.0 };
                share.sigma_v * share.sigma_v * factor
            })
            .sum::<f64>()
            .sqrt();
        rows.push((units, area, scaled));
    }
    Ok(rows)
}

/// The core's share: each npn13G2 device from the kit's area scatter, each resistor from its sheet scatter.
pub fn core_shares(inputs: &Inputs, array: &ArrayChoice, voltage: &OutputVoltage) -> Result<CoreMismatch> {
    let nominal = voltage.nominal()?;
    let divider = &voltage.divider;
    let s = sensitivities(&nominal, array.ratio, array.ota_factor, voltage.divider_ohm, 27.0)?;
    let [c3, c4, c1, c2] = array.counts;
    let mut shares = Vec::new();
    for (part, count, sensitivity) in [("Q3", c3, s.q3), ("Q4", c4, s.q4), ("Q1", c1, s.q1), ("Q2", c2, s.q2)] {
        shares.push(share(part, count, inputs.kit.npn_sigma / f64::from(count).sqrt(), sensitivity));
    }
    for (part, segments, sensitivity) in [("R1", divider.r1, s.r1), ("R2", divider.r2, s.r2), ("R3", divider.r3, s.r3)]
    {
        let relative = inputs.kit.resistor_mismatch.relative_sigma(segments.width_um, segments.total_length_um());
        shares.push(share(part, segments.count, relative, sensitivity));
    }
    Ok(CoreMismatch {
        sensitivities: s,
        core_sigma_v: quadrature(&shares),
        by_units: by_units(array, &shares)?,
        shares,
    })
}

/// The whole sigma of VOUT: the core and the three OTA mirror pairs in quadrature, and the share of untrimmed parts
/// that land inside the band.
pub fn total(inputs: &Inputs, voltage: &OutputVoltage, core: CoreMismatch, mirrors: &Mirrors) -> Result<SigmaReport> {
    let limits = &inputs.limits;
    let q3 = core.sensitivities.q3;
    let [pmos, nmos] = mirrors.choices;
    let mut shares = core.shares;
    let core_parts = shares.len();
    for (part, relative) in [("PMOS mirror A", pmos.sigma), ("PMOS mirror B", pmos.sigma), ("NMOS mirror", nmos.sigma)]
    {
        shares.push(share(part, 2, relative, q3));
    }
    let mirror_sigma = quadrature(&shares[core_parts..]);
    let core_sigma = core.core_sigma_v;
    let total_sigma = (core_sigma * core_sigma + mirror_sigma * mirror_sigma).sqrt();
    let mean = voltage.nominal()?.vout_v;
    let band_yield =
        normal_cdf((limits.vout_max() - mean) / total_sigma) - normal_cdf((limits.vout_min() - mean) / total_sigma);
    Ok(SigmaReport {
        npn_unit_sigma: inputs.kit.npn_sigma,
        mos: [inputs.kit.pmos_mismatch, inputs.kit.nmos_mismatch],
        resistor_sheet_sigma_um: inputs.kit.resistor_mismatch.sheet_sigma_um,
        shares,
        core_sigma_v: core_sigma,
        mirror_sigma_v: mirror_sigma,
        mirror_target_v: mirrors.pair_target * q3.abs(),
        mirror_choices: mirrors.choices,
        sigma_widths_um: mirrors.sigma_widths_um,
        total_sigma_v: total_sigma,
        mean_v: mean,
        band_yield,
        limit_v: limits.vout_sigma.max.expect("checked") * 1e-3,
        by_units: core.by_units,
    })
}
