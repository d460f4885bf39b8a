use super::output_branch::ota_at;
use super::{
    BiasDesign, Inputs, Margin, McGates, OtaCorner, SATURATION_MARGIN_V, VCE_MARGIN_V, array::ArrayChoice, check_label,
    output_voltage::OutputVoltage, refuse_least,
};
use crate::error::Result;
use serde::{Deserialize, Serialize};

// VCE AND VBE

/// Every npn13G2's VCE under the npn_vce row at the top of the band at ff_bcs, 85 C, and Q3's and Q4's above the
/// model's least at the bottom of the band at every corner.
pub fn vce(inputs: &Inputs, voltage: &OutputVoltage, bias: &BiasDesign) -> Result<Vec<Margin>> {
    let limits = &inputs.limits;
    let (vout_low, vout_high) = (limits.vout_min(), limits.vout_max());
    let vce_limit = limits.npn_vce.max.expect("checked");
    let least = inputs.kit.valid.vce_min_v;
    let mirror = &bias.devices.pmos_mirror;
    let vsg = |process: &str, temperature: i32, current: f64| -> Result<f64> {
        Ok(inputs.tables.point(&mirror.model, mirror.width_um, mirror.length_um, process, temperature, current)?.vgs_v)
    };

    let hot_fast = inputs.corner("ff_bcs")?;
    let hot = voltage.point_at(&hot_fast.name, hot_fast.temperature_c as i32)?;
    let hot_vsg = vsg(&hot_fast.process, hot_fast.temperature_c as i32, hot.q3_a)?;
    let mut vce = Vec::new();
    for (device, value) in [
        ("Q3", vout_high - hot_vsg),
        ("Q4", vout_high - hot_vsg - hot.ve_v),
        ("Q1", hot.vb_v),
        ("Q2", hot.vb_v - hot.ve_v),
    ] {
        vce.push(Margin {
            item: format!("{device} VCE at VOUT {vout_high} V, under the npn_vce row"),
            corner: check_label(&hot_fast),
            value_v: value,
            bound_v: vce_limit,
            margin_v: vce_limit - value,
            needed_v: VCE_MARGIN_V,
        });
    }
    for corner in &inputs.checks {
        let temperature = corner.temperature_c as i32;
        let point = voltage.point_at(&corner.name, temperature)?;
        let vsg = vsg(&corner.process, temperature, point.q3_a)?;
        for (device, value) in [("Q3", vout_low - vsg), ("Q4", vout_low - vsg - point.ve_v)] {
            vce.push(Margin {
                item: format!("{device} VCE at VOUT {vout_low} V, above the model's least VCE"),
                corner: check_label(corner),
                value_v: value,
                bound_v: least,
                margin_v: value - least,
                needed_v: 0.0,
            });
        }
    }
    refuse_least("VCE", &vce)?;
    Ok(vce)
}

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct VbeRange {
    pub device: String,
    pub least_v: f64,
    pub least_at: String,
    pub greatest_v: f64,
    pub greatest_at: String,
}

/// Each device's VBE over the corners, against the model's stated valid range.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct VbeRanges {
    pub vbe: Vec<VbeRange>,
    pub vbe_valid_v: [f64; 2],
}

pub fn vbe(inputs: &Inputs, voltage: &OutputVoltage) -> VbeRanges {
    let mut ranges = Vec::new();
    for device in ["Q1", "Q2", "Q3", "Q4"] {
        let mut values = Vec::new();
        for run in &voltage.core {
            for p in &run.points {
                let value = if device == "Q1" || device == "Q3" { p.vb_v } else { p.vb_v - p.ve_v };
                values.push((value, format!("{}, {} C", run.corner, p.temperature_c)));
            }
        }
        let least = values.iter().min_by(|a, b| a.0.total_cmp(&b.0)).cloned().expect("points");
        let greatest = values.iter().max_by(|a, b| a.0.total_cmp(&b.0)).cloned().expect("points");
        ranges.push(VbeRange {
            device: device.into(),
            least_v: least.0,
            least_at: least.1,
            greatest_v: greatest.0,
            greatest_at: greatest.1,
        });
    }
    let valid = inputs.kit.valid;
    VbeRanges { vbe: ranges, vbe_valid_v: [valid.vbe_min_v, valid.vbe_max_v] }
}

// SATURATION

/// Every OTA device's margin at every corner, with the mirror drains from the operating point and VCTRL at MC's
/// gate for the least and the full load.
pub fn saturation(inputs: &Inputs, corners: &[OtaCorner], mc: &McGates) -> Result<Vec<Margin>> {
    let mut saturation = Vec::new();
    for c in corners {
        let (pm, nm, pc) = (&c.pmos_mirror, &c.nmos_mirror, &c.pmos_cascode);
        let [low_vctrl, high_vctrl] = mc.at(inputs.check(&c.corner, c.temperature_c)?)?;
        for (item, vds, vdsat) in [
            ("PMOS mirror devices (mpa1, mpa2, mpb1, mpb2)", c.pmos_drain_v, pm.vdsat_v),
            ("PMOS input cascodes (mpac1, mpbc1)", pm.vgs_v - c.pmos_drain_v, pc.vdsat_v),
            ("PMOS cascode into N1 (mpac2)", c.vout_v - c.pmos_drain_v - nm.vgs_v, pc.vdsat_v),
            ("PMOS output cascode at full-load VCTRL (mpbc2)", c.vout_v - c.pmos_drain_v - high_vctrl, pc.vdsat_v),
            ("NMOS mirror output at least-load VCTRL (mna2)", low_vctrl, nm.vdsat_v),
        ] {
            saturation.push(Margin {
                item: item.into(),
                corner: format!("{}, {} C", c.corner, c.temperature_c),
                value_v: vds,
                bound_v: vdsat,
                margin_v: vds - vdsat,
                needed_v: SATURATION_MARGIN_V,
            });
        }
    }
    refuse_least("saturation", &saturation)?;
    Ok(saturation)
}

// CURRENT FROM VOUT

/// Current that VOUT itself supplies at tt, 27 C: the budget from the sizing's own values, and the two runs.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct DomainCurrent {
    pub r1_branch_a: f64,
    pub ota_a: f64,
    pub bias_a: f64,
    pub budget_a: f64,
    pub core_run_a: f64,
    pub ota_run_a: f64,
    pub greatest_a: f64, // R1 and the OTA's supply, the greatest over every corner and temperature
    pub greatest_at: String,
}

impl DomainCurrent {
    pub fn simulated_a(&self) -> f64 {
        self.core_run_a + self.ota_run_a
    }
}

/// R1 carries VB/R3 and (N + 1) i, the OTA four branches of k i, and the PMOS divider.
pub fn domain_current(
    inputs: &Inputs,
    array: &ArrayChoice,
    voltage: &OutputVoltage,
    corners: &[OtaCorner],
) -> Result<DomainCurrent> {
    let ota = &inputs.spec.ota;
    let mut greatest = (0.0, String::new());
    for c in corners {
        let point = voltage.point_at(&c.corner, c.temperature_c)?;
        if point.r1_a + c.op.supply_a > greatest.0 {
            greatest = (point.r1_a + c.op.supply_a, format!("{}, {} C", c.corner, c.temperature_c));
        }
    }
    let nominal = voltage.nominal()?;
    let (n, k, i) = (f64::from(array.ratio), f64::from(array.ota_factor), inputs.spec.core.ptat_current_a);
    let bias_current = ota.cascode_bias_current_a;
    let r1_branch = nominal.vb_v / voltage.divider_ohm[2] + (n + 1.0) * i;
    Ok(DomainCurrent {
        r1_branch_a: r1_branch,
        ota_a: 4.0 * k * i,
        bias_a: bias_current,
        budget_a: r1_branch + 4.0 * k * i + bias_current,
        core_run_a: nominal.r1_a,
        ota_run_a: ota_at(corners, &inputs.corner("tt")?)?.op.supply_a,
        greatest_a: greatest.0,
        greatest_at: greatest.1,
    })
}
