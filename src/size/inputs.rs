use super::Request;
use crate::core::{ResistorFit, Segments, TEMPERATURES_C};
use crate::error::{Error, Result};
use crate::gmid;
use crate::kit::{self, MosMismatch, NpnRange, ResistorLimits, ResistorMismatch};
use crate::ota::Tables;
use crate::spec::{Corner, LdoSpec, Limits};
use std::path::{Path, PathBuf};

/// Figures read from the kit's model files, never typed here.
pub struct KitFigures {
    pub npn_sigma: f64,
    pub pmos_mismatch: MosMismatch,
    pub nmos_mismatch: MosMismatch,
    pub resistor_mismatch: ResistorMismatch,
    pub valid: NpnRange,
    pub emission: Vec<(String, f64)>, // npn13G2's forward emission coefficient at each HBT corner of the limits
    pub resistor_limits: ResistorLimits, // of the resistor's PCell
}

impl KitFigures {
    /// The emission coefficient at a corner's HBT section.
    pub fn emission_at(&self, corner: &Corner) -> Result<f64> {
        self.emission
            .iter()
            .find(|(hbt, _)| *hbt == corner.hbt)
            .map(|(_, nf)| *nf)
            .ok_or_else(|| Error::new(format!("no emission coefficient read at hbt_{}", corner.hbt)))
    }
}

/// What every stage starts from: the design choices, the locked limits, the kit's figures and the gm/ID tables.
pub struct Inputs {
    pub spec_path: PathBuf,
    pub spec: LdoSpec,
    pub limits: Limits,
    pub tables: Tables,
    pub kit: KitFigures,
    pub checks: Vec<Corner>, // every locked corner at each temperature that its rows run
}

fn device_check(spec_path: &Path, key: &str, name: &str, kit: &Path) -> Result<()> {
    let device = gmid::device(name).map_err(|e| Error::at_key(spec_path, key, e.message))?;
    gmid::check_kit_has(device, kit).map_err(|e| Error::at_key(spec_path, key, e.to_string()))
}

impl Inputs {
    /// Reads and checks everything before any run, so that a bad file stops the sizer early.
    pub fn read(request: &Request, kit: &Path) -> Result<Inputs> {
        let spec = LdoSpec::read(&request.spec_path)?;
        let limits = Limits::read(&request.limits_path)?;
        device_check(&request.spec_path, "ota.pmos", &spec.ota.pmos, kit)?;
        device_check(&request.spec_path, "ota.nmos", &spec.ota.nmos, kit)?;
        if !["rhigh", "rppd"].contains(&spec.resistor.kind.as_str()) {
            return Err(Error::at_key(
                &request.spec_path,
                "resistor.kind",
                format!("{} is not rhigh or rppd", spec.resistor.kind),
            ));
        }
        for name in ["tt", "ff_bcs", "ss_wcs"] {
            limits.corner(name)?;
        }
        let checks: Vec<Corner> = limits
            .corners
            .iter()
            .flat_map(|corner| {
                TEMPERATURES_C.iter().map(move |&t| Corner { temperature_c: f64::from(t), ..corner.clone() })
            })
            .collect();

        let mut emission: Vec<(String, f64)> = Vec::new();
        for corner in &limits.corners {
            if !emission.iter().any(|(hbt, _)| *hbt == corner.hbt) {
                emission.push((corner.hbt.clone(), kit::npn_emission_coefficient(kit, &corner.hbt)?));
            }
        }
        let figures = KitFigures {
            npn_sigma: kit::npn_area_sigma(kit)?,
            pmos_mismatch: kit::mos_mismatch(kit, &spec.ota.pmos)?,
            nmos_mismatch: kit::mos_mismatch(kit, &spec.ota.nmos)?,
            resistor_mismatch: kit::resistor_mismatch(kit, &spec.resistor.kind)?,
            valid: kit::npn_valid_range(kit)?,
            emission,
            resistor_limits: kit::resistor_limits(kit, &spec.resistor.kind)?,
        };

        let tables = Tables::new(&request.tables);
        for (model, length) in [
            (&spec.ota.pmos, spec.ota.pmos_mirror_length_um),
            (&spec.ota.nmos, spec.ota.nmos_mirror_length_um),
            (&spec.ota.pmos, spec.ota.cascode_length_um),
            (&spec.ota.nmos, spec.ota.cascode_length_um),
            (&spec.ota.nmos, spec.ecm.mc_length_um),
        ] {
            for corner in &checks {
                tables.table(model, length, &corner.process, corner.temperature_c as i32)?;
            }
        }
        Ok(Inputs { spec_path: request.spec_path.clone(), spec, limits, tables, kit: figures, checks })
    }

    /// A locked corner at its own temperature.
    pub fn corner(&self, name: &str) -> Result<Corner> {
        Ok(self.limits.corner(name)?.clone())
    }

    /// The same locked corner at one of the temperatures of `checks`.
    pub fn check(&self, name: &str, temperature_c: i32) -> Result<&Corner> {
        self.checks
            .iter()
            .find(|c| c.name == name && c.temperature_c as i32 == temperature_c)
            .ok_or_else(|| Error::new(format!("no check at {name}, {temperature_c} C")))
    }

    /// MC's current with no load, where MN4 carries the dead-zone current alone, and at the full load, where it
    /// also carries MP1's share of the load.
    pub fn mc_currents_a(&self) -> Result<[f64; 2]> {
        let ecm = &self.spec.ecm;
        let gain = f64::from(ecm.pmos_ratio * ecm.nmos_ratio);
        let (_, full_load) = self.limits.load_range_a()?;
        let full = full_load / f64::from(self.spec.pass.mirror_ratio) + ecm.dead_zone_current_a;
        Ok([ecm.dead_zone_current_a / gain, full / gain])
    }

    /// A resistor of the given value as equal segments of the unit, each within the kit PCell's limits.
    pub fn segments(&self, name: &str, fit: &ResistorFit, ohm: f64) -> Result<Segments> {
        let resistor = &self.spec.resistor;
        let segments = fit
            .segments(ohm, resistor.unit_width_um, resistor.segment_max_length_um)
            .map_err(|e| Error::new(format!("{name}: {}", e.message)))?;
        self.kit.resistor_limits.check(name, &segments)?;
        Ok(segments)
    }
}
