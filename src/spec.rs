use crate::error::{Error, Result};
use crate::files::read_text;
use serde::Deserialize;
use std::path::{Path, PathBuf};

// DESIGN CHOICES

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct LdoSpec {
    pub output: Output,
    pub core: Core,
    pub resistor: Resistor,
    pub ota: Ota,
    pub mismatch: Mismatch,
    pub ecm: Ecm,
    pub pass: Pass,
    pub startup: Startup,
    pub compensation: Compensation,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Output {
    pub target_vout_v: f64,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Core {
    pub ptat_current_a: f64,
    pub ptat_ratio: u32,
    pub ota_factor: u32,
    pub dummies: u32,
    pub collector_drop_v: f64, // Q3 and Q4 collectors below VOUT in the core deck
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Resistor {
    pub kind: String,
    pub unit_width_um: f64,
    pub segment_max_length_um: f64,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Ota {
    pub pmos: String,
    pub nmos: String,
    pub pmos_mirror_length_um: f64,
    pub nmos_mirror_length_um: f64,
    pub cascode_length_um: f64,
    pub cascode_width_um: f64,
    pub cascode_bias_current_a: f64,
    pub first_lead_zero_hz: f64,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Mismatch {
    pub each_mirror_share_of_core_sigma: f64,
    pub npn_array_share_of_area: f64,
}

/// The buffer: MC, the PMOS mirror from VIN (MP3 and MP4 in units of MP3), the NMOS mirror (MN3 and MN4 in units
/// of MN3), the cascode MN1 with its gate bias from VOUT, and the dead-zone current into the pass gate.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Ecm {
    pub mc_width_um: f64,
    pub mc_length_um: f64,
    pub pmos_unit_width_um: f64,
    pub pmos_unit_length_um: f64,
    pub pmos_ratio: u32,
    pub nmos_unit_width_um: f64,
    pub nmos_unit_length_um: f64,
    pub nmos_ratio: u32,
    pub cascode_width_um: f64,
    pub cascode_length_um: f64,
    pub bias_current_a: f64,
    pub bias_diode_width_um: f64,
    pub dead_zone_current_a: f64,
    pub dead_zone_mirror_width_um: f64,
    pub dead_zone_mirror_length_um: f64,
    pub leakage_margin: f64,
    pub saturation_margin_v: f64,
}

/// MP1 and MP2 from one unit finger, and the margin on MP2's width at the hot floor.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Pass {
    pub finger_width_um: f64,
    pub finger_length_um: f64,
    pub mirror_ratio: u32,
    pub drive_margin: f64,
    pub floor_margin_v: f64,
}

/// OVD2 (a long NMOS from VOUT with its resistor load, and an inverter) and OVD1 (a resistor pull-up from VIN on the
/// hold node, the switch that pulls it down and the sink on the pass gate).
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Startup {
    pub detector_nmos_width_um: f64,
    pub detector_nmos_length_um: f64,
    pub detector_resistor_ohm: f64,
    pub detector_resistor_kind: String,
    pub inverter_pmos_width_um: f64,
    pub inverter_pmos_length_um: f64,
    pub inverter_nmos_width_um: f64,
    pub inverter_nmos_length_um: f64,
    pub hold_switch_width_um: f64,
    pub hold_switch_length_um: f64,
    pub pull_up_resistor_ohm: f64,
    pub sink_width_um: f64,
    pub sink_length_um: f64,
    pub inrush_limit_a: f64,
    pub release_margin_v: f64,
    pub sweep_step_v: f64,
}

/// The Cc values of the loop sweep and the least worst-case phase margin that the sweep must reach.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Compensation {
    pub cc_values_pf: Vec<f64>,
    pub phase_margin_floor_deg: f64,
    pub sweep_start_hz: f64,
    pub sweep_stop_hz: f64,
    pub points_per_decade: u32,
}

impl LdoSpec {
    pub fn read(path: &Path) -> Result<LdoSpec> {
        let text = read_text(path)?;
        let spec: LdoSpec = toml::from_str(&text).map_err(|e| Error::in_file(path, toml_message(&e)))?;
        spec.check(path)?;
        Ok(spec)
    }

    fn check(&self, path: &Path) -> Result<()> {
        let positive = |key: &str, value: f64| -> Result<()> {
            if value.is_finite() && value > 0.0 {
                Ok(())
            } else {
                Err(Error::at_key(path, key, format!("must be positive and finite, not {value}")))
            }
        };
        let fraction = |key: &str, value: f64| -> Result<()> {
            if value.is_finite() && value > 0.0 && value <= 1.0 {
                Ok(())
            } else {
                Err(Error::at_key(path, key, format!("must lie above 0 and at most 1, not {value}")))
            }
        };
        positive("output.target_vout_v", self.output.target_vout_v)?;
        positive("core.ptat_current_a", self.core.ptat_current_a)?;
        positive("core.collector_drop_v", self.core.collector_drop_v)?;
        if self.core.ptat_ratio < 2 {
            return Err(Error::at_key(
                path,
                "core.ptat_ratio",
                format!("must be 2 or more, not {}", self.core.ptat_ratio),
            ));
        }
        if self.core.ota_factor < 1 {
            return Err(Error::at_key(path, "core.ota_factor", "must be 1 or more, not 0"));
        }
        positive("resistor.unit_width_um", self.resistor.unit_width_um)?;
        positive("resistor.segment_max_length_um", self.resistor.segment_max_length_um)?;
        positive("ota.pmos_mirror_length_um", self.ota.pmos_mirror_length_um)?;
        positive("ota.nmos_mirror_length_um", self.ota.nmos_mirror_length_um)?;
        positive("ota.cascode_length_um", self.ota.cascode_length_um)?;
        positive("ota.cascode_width_um", self.ota.cascode_width_um)?;
        positive("ota.cascode_bias_current_a", self.ota.cascode_bias_current_a)?;
        positive("ota.first_lead_zero_hz", self.ota.first_lead_zero_hz)?;
        fraction("mismatch.each_mirror_share_of_core_sigma", self.mismatch.each_mirror_share_of_core_sigma)?;
        fraction("mismatch.npn_array_share_of_area", self.mismatch.npn_array_share_of_area)?;
        let ecm = &self.ecm;
        for (key, value) in [
            ("ecm.mc_width_um", ecm.mc_width_um),
            ("ecm.mc_length_um", ecm.mc_length_um),
            ("ecm.pmos_unit_width_um", ecm.pmos_unit_width_um),
            ("ecm.pmos_unit_length_um", ecm.pmos_unit_length_um),
            ("ecm.nmos_unit_width_um", ecm.nmos_unit_width_um),
            ("ecm.nmos_unit_length_um", ecm.nmos_unit_length_um),
            ("ecm.cascode_width_um", ecm.cascode_width_um),
            ("ecm.cascode_length_um", ecm.cascode_length_um),
            ("ecm.bias_current_a", ecm.bias_current_a),
            ("ecm.bias_diode_width_um", ecm.bias_diode_width_um),
            ("ecm.dead_zone_current_a", ecm.dead_zone_current_a),
            ("ecm.dead_zone_mirror_width_um", ecm.dead_zone_mirror_width_um),
            ("ecm.dead_zone_mirror_length_um", ecm.dead_zone_mirror_length_um),
            ("ecm.leakage_margin", ecm.leakage_margin),
            ("ecm.saturation_margin_v", ecm.saturation_margin_v),
            ("pass.finger_width_um", self.pass.finger_width_um),
            ("pass.finger_length_um", self.pass.finger_length_um),
            ("pass.drive_margin", self.pass.drive_margin),
            ("pass.floor_margin_v", self.pass.floor_margin_v),
            ("startup.detector_nmos_width_um", self.startup.detector_nmos_width_um),
            ("startup.detector_nmos_length_um", self.startup.detector_nmos_length_um),
            ("startup.detector_resistor_ohm", self.startup.detector_resistor_ohm),
            ("startup.inverter_pmos_width_um", self.startup.inverter_pmos_width_um),
            ("startup.inverter_pmos_length_um", self.startup.inverter_pmos_length_um),
            ("startup.inverter_nmos_width_um", self.startup.inverter_nmos_width_um),
            ("startup.inverter_nmos_length_um", self.startup.inverter_nmos_length_um),
            ("startup.hold_switch_width_um", self.startup.hold_switch_width_um),
            ("startup.hold_switch_length_um", self.startup.hold_switch_length_um),
            ("startup.pull_up_resistor_ohm", self.startup.pull_up_resistor_ohm),
            ("startup.sink_width_um", self.startup.sink_width_um),
            ("startup.sink_length_um", self.startup.sink_length_um),
            ("startup.inrush_limit_a", self.startup.inrush_limit_a),
            ("startup.release_margin_v", self.startup.release_margin_v),
            ("startup.sweep_step_v", self.startup.sweep_step_v),
            ("compensation.phase_margin_floor_deg", self.compensation.phase_margin_floor_deg),
            ("compensation.sweep_start_hz", self.compensation.sweep_start_hz),
            ("compensation.sweep_stop_hz", self.compensation.sweep_stop_hz),
        ] {
            positive(key, value)?;
        }
        for (key, value) in [
            ("ecm.pmos_ratio", ecm.pmos_ratio),
            ("ecm.nmos_ratio", ecm.nmos_ratio),
            ("pass.mirror_ratio", self.pass.mirror_ratio),
            ("compensation.points_per_decade", self.compensation.points_per_decade),
        ] {
            if value < 1 {
                return Err(Error::at_key(path, key, "must be 1 or more, not 0"));
            }
        }
        let kind = &self.startup.detector_resistor_kind;
        if !["rhigh", "rppd"].contains(&kind.as_str()) {
            return Err(Error::at_key(path, "startup.detector_resistor_kind", format!("{kind} is not rhigh or rppd")));
        }
        let values = &self.compensation.cc_values_pf;
        if values.is_empty() || values.iter().any(|c| !(c.is_finite() && *c > 0.0)) {
            return Err(Error::at_key(path, "compensation.cc_values_pf", "must be positive values, at least one"));
        }
        if self.compensation.sweep_stop_hz <= self.compensation.sweep_start_hz {
            return Err(Error::at_key(path, "compensation.sweep_stop_hz", "must lie above the start"));
        }
        Ok(())
    }
}

fn toml_message(error: &toml::de::Error) -> String {
    error.to_string().lines().filter(|l| !l.trim().is_empty()).collect::<Vec<_>>().join(" ")
}

// LOCKED LIMITS

/// A corner of the locked specification, with its passives and bipolars at typical where it names none.
#[derive(Debug, Clone, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub res: String,
    pub hbt: String,
    pub vdd_v: f64,
    pub temperature_c: f64,
}

impl Corner {
    pub fn mos_section(&self) -> String {
        format!("mos_{}", self.process)
    }
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Band {
    pub min: Option<f64>,
    pub max: Option<f64>,
}

#[derive(Debug, Clone)]
pub struct Limits {
    pub path: PathBuf,
    pub corners: Vec<Corner>,
    pub vout: Band,
    pub npn_vce: Band,
    pub iq: Band,
    pub load_reg: Band,
    pub vout_sigma: Band,
    pub area: Band,
    pub dropout: Band, // mV
    pub pm: Band,      // degrees
    pub vout_loads: Vec<String>,
    pub vout_vdds: Vec<f64>,
}

/// A load current as the limits write it (10u, 5m, 0), in amperes.
pub fn parse_current(text: &str) -> Option<f64> {
    let text = text.trim();
    let (number, scale) = match text.chars().last()? {
        'm' => (&text[..text.len() - 1], 1e-3),
        'u' => (&text[..text.len() - 1], 1e-6),
        'n' => (&text[..text.len() - 1], 1e-9),
        _ => (text, 1.0),
    };
    number.parse::<f64>().ok().filter(|v| v.is_finite() && *v >= 0.0).map(|v| v * scale)
}

impl Limits {
    pub fn read(path: &Path) -> Result<Limits> {
        let text = read_text(path)?;
        let table: toml::Table = toml::from_str(&text).map_err(|e| Error::in_file(path, toml_message(&e)))?;

        let corners = table
            .get("corner")
            .and_then(|c| c.as_array())
            .ok_or_else(|| Error::at_key(path, "corner", "the limits name no corners"))?
            .iter()
            .enumerate()
            .map(|(index, corner)| read_corner(path, index, corner))
            .collect::<Result<Vec<_>>>()?;

        let rows =
            table.get("spec").and_then(|s| s.as_array()).ok_or_else(|| Error::at_key(path, "spec", "no rows"))?;
        let band = |name: &str| -> Result<Band> {
            let row = rows
                .iter()
                .find(|r| r.get("name").and_then(|n| n.as_str()) == Some(name))
                .ok_or_else(|| Error::at_key(path, &format!("spec.{name}"), "the row is missing"))?;
            let bound = |key: &str| -> Result<Option<f64>> {
                match row.get(key) {
                    None => Ok(None),
                    Some(value) => value
                        .as_float()
                        .or_else(|| value.as_integer().map(|v| v as f64))
                        .map(Some)
                        .ok_or_else(|| Error::at_key(path, &format!("spec.{name}.{key}"), "is not a number")),
                }
            };
            let band = Band { min: bound("min")?, max: bound("max")? };
            if band.min.is_none() && band.max.is_none() {
                return Err(Error::at_key(path, &format!("spec.{name}"), "has neither min nor max"));
            }
            Ok(band)
        };
        let limits = Limits {
            path: path.to_path_buf(),
            corners,
            vout: band("vout")?,
            npn_vce: band("npn_vce")?,
            iq: band("iq")?,
            load_reg: band("load_reg")?,
            vout_sigma: band("vout_sigma")?,
            area: band("area")?,
            dropout: band("dropout")?,
            pm: band("pm")?,
            vout_loads: Vec::new(),
            vout_vdds: Vec::new(),
        };
        let mut limits = limits;
        let vout_row =
            rows.iter().find(|r| r.get("name").and_then(|n| n.as_str()) == Some("vout")).expect("read above");
        limits.vout_loads = vout_row
            .get("at")
            .and_then(|a| a.get("iload"))
            .and_then(|l| l.as_array())
            .ok_or_else(|| Error::at_key(path, "spec.vout.at.iload", "the vout row names no loads"))?
            .iter()
            .map(|v| {
                v.as_str()
                    .map(str::to_string)
                    .ok_or_else(|| Error::at_key(path, "spec.vout.at.iload", "a load is not a string"))
            })
            .collect::<Result<_>>()?;
        limits.vout_vdds = vout_row
            .get("at")
            .and_then(|a| a.get("vdd"))
            .and_then(|l| l.as_array())
            .ok_or_else(|| Error::at_key(path, "spec.vout.at.vdd", "the vout row names no supplies"))?
            .iter()
            .map(|v| {
                v.as_float()
                    .or_else(|| v.as_integer().map(|i| i as f64))
                    .ok_or_else(|| Error::at_key(path, "spec.vout.at.vdd", "a supply is not a number"))
            })
            .collect::<Result<_>>()?;
        if limits.pm.min.is_none() {
            return Err(Error::at_key(path, "spec.pm", "needs min"));
        }
        for (row, band, needs) in [
            ("vout", limits.vout, "min and max"),
            ("npn_vce", limits.npn_vce, "max"),
            ("load_reg", limits.load_reg, "max"),
            ("vout_sigma", limits.vout_sigma, "max"),
            ("area", limits.area, "max"),
            ("dropout", limits.dropout, "max"),
        ] {
            if band.max.is_none() || (needs == "min and max" && band.min.is_none()) {
                return Err(Error::at_key(path, &format!("spec.{row}"), format!("needs {needs}")));
            }
        }
        Ok(limits)
    }

    pub fn corner(&self, name: &str) -> Result<&Corner> {
        self.corners
            .iter()
            .find(|c| c.name == name)
            .ok_or_else(|| Error::at_key(&self.path, "corner", format!("the limits have no corner {name}")))
    }

    /// Least and greatest load of the vout row, in amperes.
    pub fn load_range_a(&self) -> Result<(f64, f64)> {
        let loads = self
            .vout_loads
            .iter()
            .map(|text| {
                parse_current(text).ok_or_else(|| {
                    Error::at_key(&self.path, "spec.vout.at.iload", format!("'{text}' is not a current"))
                })
            })
            .collect::<Result<Vec<f64>>>()?;
        let least = loads.iter().cloned().fold(f64::MAX, f64::min);
        let greatest = loads.iter().cloned().fold(f64::MIN, f64::max);
        if loads.len() < 2 || least >= greatest {
            return Err(Error::at_key(&self.path, "spec.vout.at.iload", "needs two different loads"));
        }
        Ok((least, greatest))
    }

    pub fn vout_min(&self) -> f64 {
        self.vout.min.expect("checked on reading")
    }

    pub fn vout_max(&self) -> f64 {
        self.vout.max.expect("checked on reading")
    }

    /// The dropout row's bound, in volts.
    pub fn dropout_v(&self) -> f64 {
        self.dropout.max.expect("checked on reading") * 1e-3
    }

    /// Least and greatest VIN of the vout row.
    pub fn vdd_range_v(&self) -> Result<(f64, f64)> {
        let least = self.vout_vdds.iter().cloned().fold(f64::MAX, f64::min);
        let greatest = self.vout_vdds.iter().cloned().fold(f64::MIN, f64::max);
        if self.vout_vdds.len() < 2 || least >= greatest {
            return Err(Error::at_key(&self.path, "spec.vout.at.vdd", "needs two different supplies"));
        }
        Ok((least, greatest))
    }
}

fn read_corner(path: &Path, index: usize, corner: &toml::Value) -> Result<Corner> {
    let key = |name: &str| format!("corner[{index}].{name}");
    let text = |name: &str, default: Option<&str>| -> Result<String> {
        match corner.get(name) {
            Some(value) => {
                value.as_str().map(str::to_string).ok_or_else(|| Error::at_key(path, &key(name), "is not a string"))
            }
            None => default.map(str::to_string).ok_or_else(|| Error::at_key(path, &key(name), "is missing")),
        }
    };
    let number = |name: &str| -> Result<f64> {
        let value = corner.get(name).ok_or_else(|| Error::at_key(path, &key(name), "is missing"))?;
        value
            .as_float()
            .or_else(|| value.as_integer().map(|v| v as f64))
            .ok_or_else(|| Error::at_key(path, &key(name), "is not a number"))
    };
    let corner = Corner {
        name: text("name", None)?,
        process: text("process", None)?,
        res: text("res", Some("typ"))?,
        hbt: text("hbt", Some("typ"))?,
        vdd_v: number("vdd")?,
        temperature_c: number("temp")?,
    };
    if !["tt", "ss", "ff", "sf", "fs"].contains(&corner.process.as_str()) {
        return Err(Error::at_key(path, &key("process"), format!("{} is no MOS corner of the kit", corner.process)));
    }
    for (name, value) in [("res", &corner.res), ("hbt", &corner.hbt)] {
        if !["typ", "wcs", "bcs"].contains(&value.as_str()) {
            return Err(Error::at_key(path, &key(name), format!("{value} is not typ, wcs or bcs")));
        }
    }
    Ok(corner)
}

#[cfg(test)]
mod tests {
    use super::*;

    const LIMITS: &str = "signoff/ldo.limits.toml";

    #[test]
    fn load_currents_read_with_their_suffix() {
        let close = |text: &str, value: f64| (parse_current(text).unwrap() - value).abs() < value * 1e-12;
        assert!(close("10u", 10e-6) && close("5m", 5e-3) && close("20n", 20e-9));
        assert_eq!(parse_current("0"), Some(0.0));
        assert_eq!(parse_current("1k"), None);
        assert_eq!(parse_current("-1m"), None);
        assert_eq!(parse_current(""), None);
    }

    #[test]
    fn the_locked_limits_read() {
        let limits = Limits::read(Path::new(LIMITS)).unwrap();
        assert_eq!(limits.corners.len(), 5);
        let tt = limits.corner("tt").unwrap();
        assert_eq!((tt.res.as_str(), tt.hbt.as_str(), tt.temperature_c), ("typ", "typ", 27.0));
        assert_eq!((limits.vout_min(), limits.vout_max()), (1.746, 1.854));
        let (least, greatest) = limits.load_range_a().unwrap();
        assert!((least - 10e-6).abs() < 1e-15 && (greatest - 5e-3).abs() < 1e-15);
        assert!(limits.corner("nokit").is_err());
    }

    fn refused(edit: impl Fn(&str) -> String) -> String {
        let folder = tempfile::tempdir().unwrap();
        let path = folder.path().join("limits.toml");
        std::fs::write(&path, edit(&std::fs::read_to_string(LIMITS).unwrap())).unwrap();
        Limits::read(&path).unwrap_err().to_string()
    }

    #[test]
    fn limits_without_a_row_or_with_a_bad_corner_are_refused() {
        let missing = refused(|s| s.replace("name = \"npn_vce\"", "name = \"npn_vce_old\""));
        assert!(missing.contains("spec.npn_vce"), "{missing}");
        let corner = refused(|s| s.replacen("process = \"tt\"", "process = \"nokit\"", 1));
        assert!(corner.contains("corner[0].process"), "{corner}");
        let bound = refused(|s| s.replacen("max = 1.854", "max = \"high\"", 1));
        assert!(bound.contains("spec.vout.max"), "{bound}");
    }
}
