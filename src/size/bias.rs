use super::ota::{LeadCompensation, McGates, Mirrors, ota_deck};
use super::{Inputs, Runner, SATURATION_MARGIN_V, check_label, output_voltage::OutputVoltage, run_label};
use crate::core::{CorePoint, Segments};
use crate::error::{Error, Result};
use crate::ota::{self, Mos, OtaDevices, read_ota_point};
use crate::spec::Corner;
use crate::spice::Run;
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;

/// The PMOS cascode bias at one corner and VOUT: the current it draws from VOUT, and the mirror drains as a line in
/// the share of its divider.
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct BiasPoint {
    pub current_a: f64,
    pub slope_v: f64,
    pub offset_v: f64,
}

impl BiasPoint {
    pub fn drain_v(&self, share: f64) -> f64 {
        share * self.slope_v + self.offset_v
    }

    /// The share that puts the mirror drains at the given voltage.
    pub fn alpha_for(&self, drain_v: f64) -> f64 {
        (drain_v - self.offset_v) / self.slope_v
    }
}

/// Range of the drop resistor's share that keeps the PMOS mirror and its cascodes saturated, with the corners that
/// bound it.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct Window {
    pub low: f64,
    pub high: f64,
    pub low_at: String,
    pub high_at: String,
}

/// Least opening of a bias window, as a share of the divider: about 12 mV of mirror drain voltage, so that the
/// resistor segments' rounding and the operating point's own spread cannot close it.
pub const WINDOW_OPENING: f64 = 0.01;

impl Window {
    pub fn open(&self) -> bool {
        self.high - self.low >= WINDOW_OPENING
    }
}

// BIAS MODEL
// A divider from VOUT (drop resistor, a diode that replicates the cascode, feed resistor to ground) puts the PMOS
// mirror drains at alpha (VOUT - VGS_diode) + VGS_diode - VGS_cascode, alpha being the drop resistor's share. The
// NMOS mirror has no cascode and needs no bias: its diode sits at its own VGS and its output at VCTRL.

/// A replica of a device at a fraction of the OTA's branch current, at the same current density.
fn scaled(branch_a: f64, model: &str, width_um: f64, length_um: f64, current_a: f64) -> Mos {
    let width = (width_um * current_a / branch_a / ota::WIDTH_STEP_UM).round() * ota::WIDTH_STEP_UM;
    Mos::new(model, width.max(ota::MIN_WIDTH_UM), length_um)
}

/// The PMOS cascode bias by hand, from the gm/ID tables and the core's runs.
pub struct BiasModel<'a> {
    inputs: &'a Inputs,
    voltage: &'a OutputVoltage,
    mc: &'a McGates,
    branch_a: f64,
    pub pmos_diode: Mos,
    pub pmos_divider_ohm: f64,
}

impl<'a> BiasModel<'a> {
    pub fn new(inputs: &'a Inputs, voltage: &'a OutputVoltage, mc: &'a McGates) -> Result<BiasModel<'a>> {
        let ota = &inputs.spec.ota;
        let tt27 = Corner { temperature_c: 27.0, ..inputs.corner("tt")? };
        let branch_a = voltage.nominal()?.q3_a;
        let pmos_diode =
            scaled(branch_a, &ota.pmos, ota.cascode_width_um, ota.cascode_length_um, ota.cascode_bias_current_a);
        let diode = inputs.tables.point(
            &pmos_diode.model,
            pmos_diode.width_um,
            pmos_diode.length_um,
            &tt27.process,
            27,
            ota.cascode_bias_current_a,
        )?;
        let pmos_divider_ohm = (inputs.spec.output.target_vout_v - diode.vgs_v) / ota.cascode_bias_current_a;
        Ok(BiasModel { inputs, voltage, mc, branch_a, pmos_diode, pmos_divider_ohm })
    }

    /// Q3's current at tt, 27 C, which the OTA's branches carry.
    pub fn branch_a(&self) -> f64 {
        self.branch_a
    }

    pub fn cascode(&self, model: &str) -> Mos {
        Mos::new(model, self.inputs.spec.ota.cascode_width_um, self.inputs.spec.ota.cascode_length_um)
    }

    fn vgs_at(&self, m: &Mos, corner: &Corner, current: f64) -> Result<f64> {
        let temperature = corner.temperature_c as i32;
        Ok(self.inputs.tables.point(&m.model, m.width_um, m.length_um, &corner.process, temperature, current)?.vgs_v)
    }

    /// The divider's resistors follow the corner's sheet resistance, as R2 of that corner's core run shows it.
    fn scale(&self, point: &CorePoint) -> f64 {
        point.r2_ohm() / self.voltage.divider_ohm[1]
    }

    pub fn pmos(&self, corner: &Corner, point: &CorePoint, vout: f64) -> Result<BiasPoint> {
        let total = self.pmos_divider_ohm * self.scale(point);
        let mut current = self.inputs.spec.ota.cascode_bias_current_a;
        let mut vgs = 0.0;
        for _ in 0..40 {
            vgs = self.vgs_at(&self.pmos_diode, corner, current)?;
            current = (vout - vgs) / total;
        }
        let cascode_vgs = self.vgs_at(&self.cascode(&self.inputs.spec.ota.pmos), corner, point.q3_a)?;
        Ok(BiasPoint { current_a: current, slope_v: vout - vgs, offset_v: vgs - cascode_vgs })
    }

    /// PMOS mirror drains by the model at the given share, with VOUT at the bottom of its band.
    pub fn predicted(&self, corner: &Corner, point: &CorePoint, ratio: f64) -> Result<f64> {
        Ok(self.pmos(corner, point, self.inputs.limits.vout_min())?.drain_v(ratio))
    }

    /// The highest PMOS mirror drain that keeps the cascodes saturated at one corner: the input cascodes under their
    /// own diode, the cascode into N1 over the NMOS diode, and the output cascode up to MC's full-load gate.
    fn drain_ceiling(&self, mirror: &Mos, nmos_mirror: &Mos, corner: &Corner, branch_a: f64) -> Result<f64> {
        let temperature = corner.temperature_c as i32;
        let tables = &self.inputs.tables;
        let at = |m: &Mos| tables.point(&m.model, m.width_um, m.length_um, &corner.process, temperature, branch_a);
        let (own, own_cascode) = (at(mirror)?, at(&self.cascode(&mirror.model))?);
        let vout = self.inputs.limits.vout_min();
        let full_load = self.mc.at(corner)?[1];
        Ok((own.vgs_v - own_cascode.vdsat_v - SATURATION_MARGIN_V)
            .min(vout - at(nmos_mirror)?.vgs_v - own_cascode.vdsat_v - SATURATION_MARGIN_V)
            .min(vout - full_load - own_cascode.vdsat_v - SATURATION_MARGIN_V))
    }

    /// The shares that keep the PMOS mirror and its cascodes saturated at every corner with VOUT at the bottom of its
    /// band. A mirror width is taken only where this window is open.
    pub fn window(&self, mirror: &Mos, nmos_mirror: &Mos, correction: &BTreeMap<String, f64>) -> Result<Window> {
        let mut window = Window { low: 0.0, high: 1.0, low_at: "the divider".into(), high_at: "the divider".into() };
        for corner in &self.inputs.checks {
            let temperature = corner.temperature_c as i32;
            let point = self.voltage.point_at(&corner.name, temperature)?;
            let own = self.inputs.tables.point(
                &mirror.model,
                mirror.width_um,
                mirror.length_um,
                &corner.process,
                temperature,
                point.q3_a,
            )?;
            let bias = self.pmos(corner, &point, self.inputs.limits.vout_min())?;
            let low = own.vdsat_v + SATURATION_MARGIN_V;
            let high = self.drain_ceiling(mirror, nmos_mirror, corner, point.q3_a)?;
            let error = correction.get(&check_label(corner)).copied().unwrap_or(0.0);
            let (low, high) = (bias.alpha_for(low - error), bias.alpha_for(high - error));
            if low > window.low {
                window.low = low;
                window.low_at = check_label(corner);
            }
            if high < window.high {
                window.high = high;
                window.high_at = check_label(corner);
            }
        }
        Ok(window)
    }

    /// A mirror device at one corner, carrying the corner's branch current.
    fn at_branch(&self, mirror: &Mos, corner: &Corner) -> Result<ota::Point> {
        let temperature = corner.temperature_c as i32;
        let current = self.voltage.point_at(&corner.name, temperature)?.q3_a;
        let (model, width, length) = (&mirror.model, mirror.width_um, mirror.length_um);
        self.inputs.tables.point(model, width, length, &corner.process, temperature, current)
    }

    /// Whether the NMOS mirror's output stays saturated with VCTRL at MC's least-load gate at every corner.
    pub fn nmos_fits(&self, mirror: &Mos) -> Result<bool> {
        for corner in &self.inputs.checks {
            if self.mc.at(corner)?[0] - self.at_branch(mirror, corner)?.vdsat_v < SATURATION_MARGIN_V {
                return Ok(false);
            }
        }
        Ok(true)
    }

    /// Whether a PMOS mirror's diode leaves Q3 and Q4 the model's least VCE with margin at every corner.
    pub fn diode_fits(&self, mirror: &Mos) -> Result<bool> {
        let diode_limit = self.inputs.limits.vout_min() - self.inputs.kit.valid.vce_min_v - SATURATION_MARGIN_V;
        for corner in &self.inputs.checks {
            if self.at_branch(mirror, corner)?.vgs_v > diode_limit {
                return Ok(false);
            }
        }
        Ok(true)
    }

    /// Each resistor of a divider or tap from the unit, and the share that the segments give.
    fn split(&self, names: [&str; 2], share: f64, total: f64) -> Result<(Segments, Segments, f64)> {
        let fit = &self.voltage.fit;
        let low = self.inputs.segments(names[0], fit, share * total)?;
        let high = self.inputs.segments(names[1], fit, (1.0 - share) * total)?;
        let realised = fit.ohm(&low) / (fit.ohm(&low) + fit.ohm(&high));
        Ok((low, high, realised))
    }

    /// The OTA's devices with the PMOS bias share in the middle of its window, given its measured error.
    pub fn devices(&self, mirrors: &Mirrors, correction: &BTreeMap<String, f64>) -> Result<(OtaDevices, f64, Window)> {
        let window = self.window(&mirrors.pmos, &mirrors.nmos, correction)?;
        if !window.open() {
            return Err(Error::new(format!(
                "PMOS cascode bias: no share keeps the mirror saturated (needs {:.3} at {}) and its cascodes saturated \
                 (allows {:.3} at {}) with {SATURATION_MARGIN_V} V each",
                window.low, window.low_at, window.high, window.high_at
            )));
        }
        let (pmos_drop, pmos_feed, alpha) =
            self.split(["PMOS drop", "PMOS feed"], 0.5 * (window.low + window.high), self.pmos_divider_ohm)?;
        let devices = OtaDevices {
            pmos_mirror: mirrors.pmos.clone(),
            nmos_mirror: mirrors.nmos.clone(),
            pmos_cascode: self.cascode(&self.inputs.spec.ota.pmos),
            pmos_bias_diode: self.pmos_diode.clone(),
            pmos_drop,
            pmos_feed,
        };
        Ok((devices, alpha, window))
    }
}

// BIAS DESIGN

/// The OTA's devices and the PMOS cascode bias that was chosen with the model's measured error.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct BiasDesign {
    #[serde(rename = "ota")]
    pub devices: OtaDevices,
    pub bias_ratio: f64,
    pub bias_window: Window,
    pub bias_corrections_v: BTreeMap<String, f64>, // measured PMOS mirror drain less the bias model's
}

/// The tables leave out the body effect and the drains' own spread, so a first operating point of the OTA at every
/// corner measures how far the PMOS mirror drains sit from the model, and the divider is chosen again with that
/// error carried. The mirror widths stay as chosen.
pub fn design(
    inputs: &Inputs,
    model: &BiasModel,
    mirrors: &Mirrors,
    lead: &LeadCompensation,
    runner: &Runner,
) -> Result<BiasDesign> {
    let (first_devices, first_ratio, _) = model.devices(mirrors, &BTreeMap::new())?;
    let mut runs = Vec::new();
    for corner in &inputs.checks {
        let point = model.voltage.point_at(&corner.name, corner.temperature_c as i32)?;
        let [least, full] = model.mc.at(corner)?;
        let folder = runner.folder(&format!("ota_first_{}", run_label(corner)));
        runs.push(Run::new(folder, ota_deck(inputs, corner, &point, &first_devices, 0.5 * (least + full), lead)));
    }
    let points = runner.all(&runs, |run, log| read_ota_point(&log, &run.folder))?;

    let vout_low = inputs.limits.vout_min();
    let mut corrections = BTreeMap::new();
    for (corner, op) in inputs.checks.iter().zip(&points) {
        let point = model.voltage.point_at(&corner.name, corner.temperature_c as i32)?;
        let pmos = model.predicted(corner, &point, first_ratio)?;
        corrections.insert(check_label(corner), vout_low - op.sa1_v - pmos);
    }
    let (devices, bias_ratio, bias_window) = model.devices(mirrors, &corrections)?;
    Ok(BiasDesign { devices, bias_ratio, bias_window, bias_corrections_v: corrections })
}
