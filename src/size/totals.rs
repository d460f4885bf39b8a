use super::compensation::LoopPoint;
use super::whole::{Job, point, solve_all};
use super::{Inputs, Margin, Runner, run_label};
use crate::core::Segments;
use crate::error::{Error, Result};
use crate::spice::{Run, figure, figures};
use crate::whole_loop::{Output, Regulator, SATURATED};
use serde::{Deserialize, Serialize};
use std::fmt::Write;

// QUIESCENT CURRENT

/// The current from VIN at no load, by item, from one operating point.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct Quiescent {
    pub at: String,
    pub vin_v: f64,
    pub run: String,
    pub seeded: bool,
    pub r1_a: f64,        // R1's branch, from VOUT
    pub ota_a: f64,       // the OTA, Q3 and Q4 and its cascode biases, from VOUT
    pub mn1_bias_a: f64,  // RB and the two diodes, from VOUT
    pub detector_a: f64,  // OVD2, its long NMOS and rppd load, from VOUT
    pub mp1_a: f64,       // the pass mirror's diode
    pub dead_zone_a: f64, // I_off and its reference
    pub buffer_a: f64,    // MC's current through MP3 and MP4 from VIN
    pub pull_up_a: f64,   // OVD1's pull-up resistor, on in regulation
    pub total_a: f64,     // the run's current from VIN
    pub limit_a: f64,
}

impl Quiescent {
    /// Sum of the items: MP2 carries the four items from VOUT.
    pub fn items_a(&self) -> f64 {
        self.r1_a
            + self.ota_a
            + self.mn1_bias_a
            + self.detector_a
            + self.mp1_a
            + self.dead_zone_a
            + self.buffer_a
            + self.pull_up_a
    }
}

/// Drain currents of the devices that draw from VIN, and of the VOUT domain's branches.
fn quiescent_control(nmos: &str, pmos: &str) -> String {
    let mut control = String::from(
        ".control\nop\nlet vout = v(vout)\nlet vin_a = -i(Vin)\nlet r1_a = i(Vr1)\nlet id_mpu = i(Vpull)\nprint vout vin_a r1_a id_mpu\n",
    );
    for (name, model) in [
        ("mp1", pmos),
        ("mp2", pmos),
        ("mo1", pmos),
        ("mo2", pmos),
        ("mp3", pmos),
        ("mp4", pmos),
        ("msd", nmos),
        ("mb1", nmos),
    ] {
        writeln!(control, "let id_{name} = abs(@n.x{name}.n{model}[ids])\nprint id_{name}").unwrap();
    }
    control.push_str(".endc\n.end\n");
    control
}

fn read_quiescent(run: &Run, log: &str) -> Result<([f64; 11], f64)> {
    let found = figures(log, &run.folder)?;
    let get = |name: &str| figure(&found, name, &run.folder);
    let names =
        ["vin_a", "r1_a", "id_mp1", "id_mp2", "id_mo1", "id_mo2", "id_mp3", "id_mp4", "id_mpu", "id_msd", "id_mb1"];
    let mut values = [0.0; 11];
    for (value, name) in values.iter_mut().zip(names) {
        *value = get(name)?;
    }
    Ok((values, get("vout")?))
}

/// The quiescent current at tt, 27 C at tt's VIN and at ff_bcs, 85 C at the greatest VIN, each against the iq row.
pub fn quiescent(inputs: &Inputs, runner: &Runner, regulator: &Regulator) -> Result<Vec<Quiescent>> {
    let limit = inputs.limits.iq.max.ok_or_else(|| Error::new("the iq row has no max"))? * 1e-6;
    let (_, greatest_vin) = inputs.limits.vdd_range_v()?;
    let tt = inputs.check("tt", 27)?.clone();
    let hot = inputs.check("ff_bcs", 85)?.clone();
    let points = [(tt.clone(), tt.vdd_v), (hot, greatest_vin)];
    let control = quiescent_control(&inputs.spec.ota.nmos, &inputs.spec.ota.pmos);
    let jobs: Vec<Job> = points
        .iter()
        .map(|(corner, vin)| Job {
            name: format!("iq_{}", run_label(corner)),
            point: point(corner, *vin, Output::Load { current_a: 0.0, esr_ohm: 10e-3 }),
            probe: false,
            control: control.clone(),
        })
        .collect();
    let solved = solve_all(inputs, runner, regulator, &jobs, |run, log| read_quiescent(run, &log))?;
    Ok(points
        .iter()
        .zip(solved)
        .map(|((corner, vin), s)| {
            let [total, r1, mp1, mp2, mo1, mo2, mp3, mp4, pull_up, detector, mn1_bias] = s.value;
            Quiescent {
                at: format!("{}, {} C", corner.name, corner.temperature_c),
                vin_v: *vin,
                run: s.run,
                seeded: s.seeded,
                r1_a: r1,
                ota_a: mp2 - r1 - mn1_bias - detector,
                mn1_bias_a: mn1_bias,
                detector_a: detector,
                mp1_a: mp1,
                dead_zone_a: mo1 + mo2,
                buffer_a: mp3 + mp4,
                pull_up_a: pull_up,
                total_a: total,
                limit_a: limit,
            }
        })
        .collect())
}

/// Refuses a quiescent current over the iq row, naming the corner. A current that is not a number is refused.
#[allow(clippy::neg_cmp_op_on_partial_ord)]
pub fn check_quiescent(found: &[Quiescent]) -> Result<()> {
    for q in found {
        if !(q.total_a <= q.limit_a) {
            return Err(Error::new(format!(
                "quiescent current: {:.2} uA at {}, VIN {} V, over the iq row's {:.1} uA",
                q.total_a * 1e6,
                q.at,
                q.vin_v,
                q.limit_a * 1e6
            )));
        }
    }
    Ok(())
}

// SATURATION OF THE BUFFER AND THE DEAD ZONE

/// The least margin of each device over the points, and where it lies.
pub fn saturation_margins(sweep: &[LoopPoint], needed: f64) -> Result<Vec<Margin>> {
    let mut margins = Vec::new();
    for (index, (name, _)) in SATURATED.iter().enumerate() {
        let least = sweep
            .iter()
            .filter_map(|p| p.operating.saturation.get(index).map(|(_, vds, vdss)| (p, *vds, *vdss)))
            .min_by(|a, b| (a.1 - a.2).total_cmp(&(b.1 - b.2)))
            .ok_or_else(|| Error::new(format!("no operating point gives {name}'s VDS")))?;
        margins.push(Margin {
            item: name.to_string(),
            corner: format!("{}, {:.3} mA", least.0.label(), least.0.load_a * 1e3),
            value_v: least.1,
            bound_v: least.2,
            margin_v: least.1 - least.2,
            needed_v: needed,
        });
    }
    Ok(margins)
}

// LOAD REGULATION

/// VOUT's fall from the least to the full load at every point where both loads solved, with the ESR of the sweep.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct LoadRegulation {
    pub points: Vec<(String, f64)>, // point and its regulation in V/A, which is mV/mA
    pub worst_v_per_a: f64,
    pub worst_at: String,
    pub limit_v_per_a: f64,
    pub unpaired: usize, // points of the full-load sweep without a least-load partner
}

/// Pairs each full-load point with the least-load point of the same corner, temperature, VIN and ESR. Two loads
/// give only the ends of the load row's sweep, so a bump between them is left to the `load` bench.
pub fn load_regulation(full: &[LoopPoint], least: &[LoopPoint], limit_v_per_a: f64) -> Result<LoadRegulation> {
    let mut points = Vec::new();
    let mut unpaired = 0;
    for f in full {
        let partner = least.iter().find(|l| {
            l.corner == f.corner && l.temperature_c == f.temperature_c && l.vin_v == f.vin_v && l.esr_ohm == f.esr_ohm
        });
        let Some(l) = partner else {
            unpaired += 1;
            continue;
        };
        let span = f.load_a - l.load_a;
        let regulation = (l.operating.vout_v - f.operating.vout_v).abs() / span;
        if !(span > 0.0 && regulation.is_finite()) {
            return Err(Error::new(format!("load regulation at {}: no number from the two loads", f.label())));
        }
        points.push((f.label(), regulation));
    }
    let (worst_at, worst) = points
        .iter()
        .max_by(|a, b| a.1.total_cmp(&b.1))
        .cloned()
        .ok_or_else(|| Error::new("load regulation: no point solved at both loads"))?;
    Ok(LoadRegulation { points, worst_v_per_a: worst, worst_at, limit_v_per_a, unpaired })
}

pub fn check_load_regulation(regulation: &LoadRegulation) -> Result<()> {
    if regulation.worst_v_per_a > regulation.limit_v_per_a {
        return Err(Error::new(format!(
            "load regulation: {:.2} mV/mA at {} from the loop's operating points at both loads, over the row's {:.2}",
            regulation.worst_v_per_a, regulation.worst_at, regulation.limit_v_per_a
        )));
    }
    Ok(())
}

// AREA

/// Drawn area by block, before placement: devices at their gate area times a factor for diffusion and contacts,
/// resistors at their length times the unit width plus one spacing, Cc at the MIM density.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct AreaEstimate {
    pub items: Vec<(String, f64)>,
    pub total_um2: f64,
    pub placed_um2: f64, // total times the placement factor
    pub limit_um2: f64,
}

pub const MOS_AREA_FACTOR: f64 = 3.0;
pub const RESISTOR_SPACING_UM: f64 = 1.0;
pub const MIM_FARAD_PER_UM2: f64 = 1.5e-15;
pub const PLACEMENT_FACTOR: f64 = 1.5;

pub fn resistor_area_um2(segments: &[Segments]) -> f64 {
    segments.iter().map(|s| s.total_length_um() * (s.width_um + RESISTOR_SPACING_UM)).sum()
}

pub fn area(items: Vec<(String, f64)>, limit_um2: f64) -> AreaEstimate {
    let total_um2: f64 = items.iter().map(|(_, a)| a).sum();
    AreaEstimate { items, total_um2, placed_um2: total_um2 * PLACEMENT_FACTOR, limit_um2 }
}
