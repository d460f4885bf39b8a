use super::ecm::EcmDesign;
use super::whole::{Job, point, solve_all};
use super::{ArrayChoice, BiasDesign, Inputs, OutputVoltage, Runner, run_label};
use crate::error::{Error, Result};
use crate::gmid::Table;
use crate::ota::Mos;
use crate::pass::PassDevices;
use crate::spec::Corner;
use crate::spice::{Run, figure, figures, number_rows};
use crate::whole_loop::{Output, Regulator};
use serde::{Deserialize, Serialize};
use std::fmt::Write;
use std::fs;
use std::path::Path;

pub const START_FINGERS: u32 = 40;
pub const MAX_FINGERS: u32 = 400;
pub const ROUNDS: usize = 3;
pub const HELD_SHARE: f64 = 0.98; // of the target, where the dropout bench reads
pub const FLOOR_CORNERS: [&str; 2] = ["ss_wcs", "ss_bcs"];
pub const FLOOR_TEMPERATURES_C: [i32; 3] = [-40, 27, 85];
const HOT_C: i32 = 85;
const CC_FARAD: f64 = 1e-12;
const GATE_STEP_V: f64 = 0.002;
pub const NEED_FILE: &str = "need.txt";

/// The pass gate at one ss corner with VOUT held 2 % low, and the gate that the needed current asks for there.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct FloorPoint {
    pub corner: String,
    pub temperature_c: i32,
    pub floor_v: f64,
    pub vctrl_v: f64,
    pub pass_a: f64, // MP2's current at the floor
    pub need_v: f64,
    pub margin_v: f64,
    pub run: String,
    pub seeded: bool,
    pub need_run: String,
}

impl FloorPoint {
    pub fn label(&self) -> String {
        format!("{}, {} C", self.corner, self.temperature_c)
    }
}

/// One round of the finger count: the floor that MP1 gave, one finger's current at the hot floor and the count
/// that follows.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct FingerRound {
    pub mp1_fingers: u32,
    pub hot_floor_v: f64,
    pub vgs_v: f64,
    pub finger_a: f64,               // at |VDS| = dropout, from the run
    pub table_finger_a: Option<f64>, // the gm/ID table at |VDS| 0.9 V; none past its last |VGS|
    pub fingers: u32,
    pub finger_run: String,
}

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct PassDesign {
    pub devices: PassDevices,
    pub vin_v: f64,
    pub held_vout_v: f64,
    pub dropout_v: f64,
    pub needed_a: f64, // the full load and the greatest VOUT-domain current
    pub drive_margin: f64,
    pub rounds: Vec<FingerRound>,
    pub floors: Vec<FloorPoint>,
    pub mirror_lengths_um: [f64; 2], // the OTA mirrors (PMOS, NMOS) of the floor runs
}

// PURE CHECKS

/// Multiple of `step` at or above `count`.
pub fn round_up(count: u32, step: u32) -> u32 {
    count.div_ceil(step.max(1)) * step.max(1)
}

/// MP2's fingers: the drive margin on the needed current over one finger's, rounded up to whole MP1 fingers.
pub fn pass_fingers(needed_a: f64, finger_a: f64, drive_margin: f64, ratio: u32) -> Result<u32> {
    let valid = |x: f64| x.is_finite() && x > 0.0;
    if !(valid(needed_a) && valid(finger_a) && valid(drive_margin)) || ratio == 0 {
        return Err(Error::new(format!(
            "pass fingers: needed {needed_a:e} A, one finger {finger_a:e} A, margin {drive_margin}, ratio {ratio}"
        )));
    }
    let bare = (drive_margin * needed_a / finger_a).ceil();
    if bare > f64::from(MAX_FINGERS) {
        return Err(Error::new(format!(
            "cannot meet dropout at ss and 85 C: {bare} fingers for {:.2} mA at {:.1} uA a finger, over {MAX_FINGERS}",
            needed_a * 1e3,
            finger_a * 1e6
        )));
    }
    let fingers = round_up(bare as u32, ratio);
    if fingers > MAX_FINGERS {
        return Err(Error::new(format!(
            "cannot meet dropout at ss and 85 C: {bare} fingers round up to {fingers}, over {MAX_FINGERS}"
        )));
    }
    Ok(fingers)
}

/// Refuses the point whose floor lies least under its need, when that is under `margin_v`. A floor or need that is
/// not a number is a miss, and so is an empty list.
pub fn check_floors(points: &[FloorPoint], margin_v: f64) -> Result<()> {
    if points.is_empty() {
        return Err(Error::new("pass gate floor: no points to check"));
    }
    let gap = |p: &FloorPoint| {
        let gap = p.need_v - p.floor_v;
        if gap.is_finite() { gap } else { f64::NEG_INFINITY }
    };
    let worst = points.iter().min_by(|a, b| gap(a).total_cmp(&gap(b))).expect("not empty");
    if gap(worst) >= margin_v {
        return Ok(());
    }
    Err(Error::new(format!(
        "pass gate floor at {}: {:.3} V against a need of {:.3} V leaves {:.0} mV, under the {:.0} mV needed",
        worst.label(),
        worst.floor_v,
        worst.need_v,
        (worst.need_v - worst.floor_v) * 1e3,
        margin_v * 1e3
    )))
}

/// The greatest floor at 85 C.
pub fn hot_floor(points: &[FloorPoint]) -> Result<f64> {
    let hot: Vec<f64> = points.iter().filter(|p| p.temperature_c == HOT_C).map(|p| p.floor_v).collect();
    if hot.is_empty() || hot.iter().any(|v| !v.is_finite()) {
        return Err(Error::new(format!("pass gate floor: no usable floor at {HOT_C} C in {hot:?}")));
    }
    Ok(hot.into_iter().fold(f64::MIN, f64::max))
}

/// The gate voltage at which a sweep of rising gate voltage, with falling current, passes `needed_a`.
pub fn gate_for_current(points: &[(f64, f64)], needed_a: f64) -> Result<f64> {
    if points.len() < 2 || points.iter().any(|(g, i)| !g.is_finite() || !i.is_finite()) {
        return Err(Error::new(format!("gate sweep: {} points, or one that is not a number", points.len())));
    }
    if points.windows(2).any(|pair| pair[1].0 <= pair[0].0) {
        return Err(Error::new("gate sweep: the gate voltage does not rise"));
    }
    let crossing = points.windows(2).find(|pair| pair[0].1 >= needed_a && pair[1].1 < needed_a);
    let Some(pair) = crossing else {
        return Err(Error::new(format!(
            "gate sweep: the current never falls through {:.3} mA (from {:.3} to {:.3} mA)",
            needed_a * 1e3,
            points[0].1 * 1e3,
            points[points.len() - 1].1 * 1e3
        )));
    };
    let ((g0, i0), (g1, i1)) = (pair[0], pair[1]);
    Ok(g0 + (needed_a - i0) / (i1 - i0) * (g1 - g0))
}

/// ID of a device of `width_um` at |VGS| from a table's rows, linear in the logarithm of ID/W.
pub fn table_current(table: &Table, vgs_v: f64, width_um: f64) -> Option<f64> {
    let rows = &table.rows;
    let index = rows.windows(2).position(|pair| pair[0].vgs_v <= vgs_v && vgs_v <= pair[1].vgs_v)?;
    let (a, b) = (&rows[index], &rows[index + 1]);
    let t = (vgs_v - a.vgs_v) / (b.vgs_v - a.vgs_v);
    let density = (a.id_per_w_a_per_m.ln() + t * (b.id_per_w_a_per_m / a.id_per_w_a_per_m).ln()).exp();
    Some(density * width_um * 1e-6)
}

// DECKS

/// The pass gate, VCTRL and MP2's current at a plain operating point with VOUT held.
pub fn floor_control(pmos: &str) -> String {
    format!(
        ".control\nop\nlet vout = v(vout)\nlet floor_v = v(pg)\nlet vctrl_v = v(vctrl)\n\
         let pass_a = abs(@n.xmp2.n{pmos}[ids])\nprint vout floor_v vctrl_v pass_a\n.endc\n.end\n"
    )
}

/// A PMOS from VIN with its drain `drop_v` under VIN through the ammeter Vd. With `sweep`, the gate runs from 0 to
/// VIN and the drain current is written out; otherwise one operating point prints it.
pub fn pmos_deck(title: &str, device: &Mos, process: &str, temperature_c: i32, bias: [f64; 3], sweep: bool) -> String {
    let [vin_v, drop_v, gate_v] = bias;
    let mut deck = format!(
        "{title}, {process} at {temperature_c} C\n.lib cornerMOShv.lib mos_{process}\n.temp {temperature_c}\n\n\
         Vs s 0 {vin_v}\nVd d 0 {}\nVg g 0 {gate_v}\n{}\n\n.control\n",
        vin_v - drop_v,
        device.instance("mp", "d", "g", "s", "s")
    );
    if sweep {
        writeln!(deck, "dc Vg 0 {vin_v} {GATE_STEP_V}\nlet drain_a = i(Vd)\nwrdata {NEED_FILE} drain_a").unwrap();
    } else {
        deck.push_str("op\nlet drain_a = i(Vd)\nprint drain_a\n");
    }
    deck.push_str(".endc\n.end\n");
    deck
}

/// Gate voltage and drain current, as `wrdata` writes them.
pub fn read_gate_sweep(text: &str, path: &Path) -> Result<Vec<(f64, f64)>> {
    number_rows(text, 1, path)?
        .into_iter()
        .map(|(number, values)| match values.as_slice() {
            [gate, current] => Ok((*gate, *current)),
            _ => Err(Error::in_file(path, format!("line {number} has {} columns, not 2", values.len()))),
        })
        .collect()
}

// STAGE

/// The fixed parts of every floor deck.
struct Floors<'a> {
    inputs: &'a Inputs,
    array: &'a ArrayChoice,
    voltage: &'a OutputVoltage,
    bias: &'a BiasDesign,
    ecm: &'a EcmDesign,
    runner: &'a Runner<'a>,
    vin_v: f64,
    held_v: f64,
}

impl Floors<'_> {
    fn corners(&self) -> Result<Vec<&Corner>> {
        let mut corners = Vec::new();
        for name in FLOOR_CORNERS {
            for t in FLOOR_TEMPERATURES_C {
                corners.push(self.inputs.check(name, t)?);
            }
        }
        Ok(corners)
    }

    /// The floor at every ss point with the given devices; the needs are filled in later.
    fn run(&self, devices: &PassDevices, round: usize) -> Result<Vec<FloorPoint>> {
        let regulator = Regulator {
            array: self.array.core_array(),
            divider: &self.voltage.divider,
            ota: &self.bias.devices,
            ecm: &self.ecm.devices,
            pass: devices,
            startup: None,
            kind: &self.inputs.spec.resistor.kind,
            cc_farad: CC_FARAD,
        };
        let control = floor_control(&devices.finger.model);
        let corners = self.corners()?;
        let jobs: Vec<Job> = corners
            .iter()
            .map(|corner| Job {
                name: format!("pass_floor_{round}_{}", run_label(corner)),
                point: point(corner, self.vin_v, Output::Held { vout_v: self.held_v }),
                probe: false,
                control: control.clone(),
            })
            .collect();
        let solved = solve_all(self.inputs, self.runner, &regulator, &jobs, |run, log| {
            let found = figures(&log, &run.folder)?;
            let get = |name: &str| figure(&found, name, &run.folder);
            Ok(([get("floor_v")?, get("vctrl_v")?, get("pass_a")?], get("vout")?))
        })?;
        Ok(corners
            .iter()
            .zip(solved)
            .map(|(corner, s)| FloorPoint {
                corner: corner.name.clone(),
                temperature_c: corner.temperature_c as i32,
                floor_v: s.value[0],
                vctrl_v: s.value[1],
                pass_a: s.value[2],
                need_v: f64::NAN,
                margin_v: f64::NAN,
                run: s.run,
                seeded: s.seeded,
                need_run: String::new(),
            })
            .collect())
    }

    /// One finger at ss, 85 C with its gate at the hot floor and |VDS| at the dropout, and the count it gives.
    fn fingers(
        &self,
        devices: &PassDevices,
        floors: &[FloorPoint],
        needed_a: f64,
        round: usize,
    ) -> Result<FingerRound> {
        let (inputs, finger) = (self.inputs, &devices.finger);
        let hot = hot_floor(floors)?;
        let process = &inputs.check(FLOOR_CORNERS[0], HOT_C)?.process;
        let bias = [self.vin_v, inputs.limits.dropout_v(), hot];
        let deck = pmos_deck("One pass finger at the hot floor", finger, process, HOT_C, bias, false);
        let run = Run::new(self.runner.folder(&format!("pass_finger_{round}")), deck);
        let finger_a = self
            .runner
            .all(std::slice::from_ref(&run), |run, log| figure(&figures(&log, &run.folder)?, "drain_a", &run.folder))?
            [0];
        let table = inputs.tables.table(&finger.model, finger.length_um, process, HOT_C)?;
        let vgs_v = self.vin_v - hot;
        let pass = &inputs.spec.pass;
        Ok(FingerRound {
            mp1_fingers: devices.mp1_fingers,
            hot_floor_v: hot,
            vgs_v,
            finger_a,
            table_finger_a: table_current(&table, vgs_v, finger.width_um),
            fingers: pass_fingers(needed_a, finger_a, pass.drive_margin, pass.mirror_ratio)?,
            finger_run: self.runner.name(&run.folder),
        })
    }

    /// MP2 whole at each floor point: the gate that carries the needed current, and the margin to the floor.
    fn needs(&self, mp2: &Mos, floors: &mut [FloorPoint], needed_a: f64) -> Result<()> {
        let corners = self.corners()?;
        let bias = [self.vin_v, self.inputs.limits.dropout_v(), 0.0];
        let runs: Vec<Run> = corners
            .iter()
            .map(|c| {
                let deck = pmos_deck("Gate that MP2 needs", mp2, &c.process, c.temperature_c as i32, bias, true);
                Run::new(self.runner.folder(&format!("pass_need_{}", run_label(c))), deck)
            })
            .collect();
        let needs = self.runner.all(&runs, |run, _| {
            let path = run.folder.join(NEED_FILE);
            let text = fs::read_to_string(&path).map_err(|e| Error::in_file(&path, e.to_string()))?;
            gate_for_current(&read_gate_sweep(&text, &path)?, needed_a).map_err(|e| Error::in_file(&path, e.message))
        })?;
        for ((floor, need), run) in floors.iter_mut().zip(needs).zip(&runs) {
            floor.need_v = need;
            floor.margin_v = need - floor.floor_v;
            floor.need_run = self.runner.name(&run.folder);
        }
        Ok(())
    }
}

/// MB3 at MB1's density for I_off, and the PMOS mirror that carries it.
fn dead_zone(inputs: &Inputs, ecm: &EcmDesign) -> (Mos, Mos) {
    let spec = &inputs.spec.ecm;
    let units = (spec.dead_zone_current_a / spec.bias_current_a).round().max(1.0) as u32;
    let sink = Mos::units(&ecm.devices.bias_diode, units);
    let mirror = Mos::new(&inputs.spec.ota.pmos, spec.dead_zone_mirror_width_um, spec.dead_zone_mirror_length_um);
    (sink, mirror)
}

/// MP1 sets the floor and the floor sets the fingers, so the floor is run again with each new MP1 until the count
/// repeats.
fn settle(
    floors: &Floors,
    finger: Mos,
    dead_zone: (Mos, Mos),
    needed_a: f64,
) -> Result<(PassDevices, Vec<FingerRound>, Vec<FloorPoint>)> {
    let ratio = floors.inputs.spec.pass.mirror_ratio;
    let start = round_up(START_FINGERS, ratio);
    let mut rounds: Vec<FingerRound> = Vec::new();
    let mut mp2_fingers = start;
    for round in 0..ROUNDS {
        let devices = PassDevices {
            finger: finger.clone(),
            mp1_fingers: mp2_fingers / ratio,
            mp2_fingers,
            dead_zone_sink: dead_zone.0.clone(),
            dead_zone_mirror: dead_zone.1.clone(),
        };
        let points = floors.run(&devices, round)?;
        let next = floors.fingers(&devices, &points, needed_a, round)?;
        let settled = next.fingers == mp2_fingers;
        mp2_fingers = next.fingers;
        rounds.push(next);
        if settled {
            return Ok((devices, rounds, points));
        }
    }
    let counts: Vec<String> = rounds.iter().map(|r| r.fingers.to_string()).collect();
    Err(Error::new(format!(
        "pass fingers did not settle in {ROUNDS} rounds of the floor: {start}, then {}",
        counts.join(", ")
    )))
}

/// The fingers at the hot floor, then at every floor point the gate that the needed current asks for, against the
/// floor.
pub fn size_pass(
    inputs: &Inputs,
    array: &ArrayChoice,
    voltage: &OutputVoltage,
    bias: &BiasDesign,
    ecm: &EcmDesign,
    domain_a: f64,
    runner: &Runner,
) -> Result<PassDesign> {
    let pass = &inputs.spec.pass;
    let held_vout_v = HELD_SHARE * inputs.spec.output.target_vout_v;
    let dropout_v = inputs.limits.dropout_v();
    let vin_v = held_vout_v + dropout_v;
    let needed_a = inputs.limits.load_range_a()?.1 + domain_a;
    let floors = Floors { inputs, array, voltage, bias, ecm, runner, vin_v, held_v: held_vout_v };

    let finger = Mos::new(&inputs.spec.ota.pmos, pass.finger_width_um, pass.finger_length_um);
    let (devices, rounds, mut points) = settle(&floors, finger, dead_zone(inputs, ecm), needed_a)?;
    floors.needs(&devices.mp2(), &mut points, needed_a)?;
    check_floors(&points, pass.floor_margin_v)?;
    Ok(PassDesign {
        devices,
        vin_v,
        held_vout_v,
        dropout_v,
        needed_a,
        drive_margin: pass.drive_margin,
        rounds,
        floors: points,
        mirror_lengths_um: [bias.devices.pmos_mirror.length_um, bias.devices.nmos_mirror.length_um],
    })
}

#[cfg(test)]
mod tests {
    use super::super::{Request, Runner, ecm::size_ecm, size_ldo};
    use super::*;
    use crate::spice::kit_root;
    use std::path::PathBuf;

    /// The stages up to the ECM, then this one, on the committed spec. It takes several minutes, so it runs on
    /// request: cargo test --release --lib size::pass -- --ignored. The runs and both designs as JSON stay under
    /// target/pass_stage.
    #[test]
    #[ignore = "several minutes of ngspice; run on request"]
    fn pass_stage_on_the_committed_spec() {
        let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
        let work = root.join("target/pass_stage");
        let request = Request::committed(&root, work.join("runs"), "size pass stage");
        let kit = kit_root().unwrap();
        let sizing = size_ldo(&request, &kit).unwrap_or_else(|e| panic!("{e}"));
        let inputs = Inputs::read(&request, &kit).unwrap();
        let runner = Runner { request: &request, kit: &kit };
        let ecm = size_ecm(&inputs, &sizing.voltage, &runner, 0.0).unwrap_or_else(|e| panic!("{e}"));
        let domain_a = sizing.domain.greatest_a;
        let design = size_pass(&inputs, &sizing.array, &sizing.voltage, &sizing.bias, &ecm, domain_a, &runner);
        fs::write(work.join("ecm.json"), serde_json::to_string_pretty(&ecm).unwrap()).unwrap();
        let design = design.unwrap_or_else(|e| panic!("{e}"));
        fs::write(work.join("pass.json"), serde_json::to_string_pretty(&design).unwrap()).unwrap();
        eprintln!("{}", serde_json::to_string_pretty(&design).unwrap());
    }
}
