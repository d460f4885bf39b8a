use super::compensation::{self, LoopPoint};
use super::digest::{self, Parts};
use super::ecm::{self, CentringStep};
use super::whole::point;
use super::{
    Around, Attempt, BiasModel, ESR_OHM, Inputs, OtaParts, Request, Runner, cc_values, ota, ota_at, pass,
    pass_and_startup, size_front, startup, totals,
};
use crate::error::{Error, Result};
use crate::files::read_text;
use crate::ota::Mos;
use crate::whole_loop::{Output, Regulator, netlist};
use serde::{Deserialize, Serialize};
use std::path::Path;

// THE RECORD

/// What the search chose, with the digest of what it simulated and its worst loop point at the chosen Cc. The sizing
/// reads it back from `spec/ldo_search.toml`.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Record {
    pub digest: String,
    pub cc_pf: f64,
    pub pmos_mirror_step: usize, // 0 keeps the first mirrors' length, 1 the next tabulated length down, and so on
    pub gate_shift_v: f64,       // MN1's gate target moved by the centring
    pub worst: WorstPoint,
}

impl Record {
    pub fn cc_farad(&self) -> f64 {
        self.cc_pf * 1e-12
    }
}

/// A loop point at the full load and the least ESR, with its margin at the chosen Cc.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct WorstPoint {
    pub corner: String,
    pub temperature_c: i32,
    pub vin_v: f64,
    pub margin_deg: f64,
}

impl WorstPoint {
    pub fn label(&self) -> String {
        format!("{}, {} C, {} V", self.corner, self.temperature_c, self.vin_v)
    }

    fn is(&self, p: &LoopPoint) -> bool {
        p.corner == self.corner && p.temperature_c == self.temperature_c && p.vin_v == self.vin_v
    }
}

const MAKE_SEARCH: &str = "run `make search`";

pub fn read_record(path: &Path) -> Result<Record> {
    let text = std::fs::read_to_string(path)
        .map_err(|e| Error::in_file(path, format!("cannot read the search's choices ({e}); {MAKE_SEARCH}")))?;
    let record: Record = toml::from_str(&text)
        .map_err(|e| Error::in_file(path, format!("not a search record ({}); {MAKE_SEARCH}", e.message())))?;
    if !(record.cc_pf > 0.0 && record.gate_shift_v.is_finite() && record.worst.margin_deg.is_finite()) {
        return Err(Error::in_file(path, format!("holds a Cc, gate shift or margin that is no figure; {MAKE_SEARCH}")));
    }
    Ok(record)
}

/// The line of `doc/search.md` that carries the digest.
pub const DIGEST_LINE: &str = "Digest of what the search simulated: ";

/// Refuses a search report whose digest is not the record's, or that carries none.
pub fn check_report(path: &Path, record: &Record) -> Result<()> {
    let text = read_text(path)?;
    let found: Vec<&str> =
        text.lines().filter_map(|l| l.strip_prefix(DIGEST_LINE)).map(|d| d.trim_matches('`')).collect();
    match found[..] {
        [digest] if digest == record.digest => Ok(()),
        [digest] => Err(Error::in_file(
            path,
            format!("carries the digest {digest}, not the search record's {}; {MAKE_SEARCH}", record.digest),
        )),
        _ => Err(Error::in_file(path, format!("carries {} digest lines, not one; {MAKE_SEARCH}", found.len()))),
    }
}

/// The digest of everything that a search simulates: the spec, the limits, the tables, the kit's files, ngspice's
/// release and the whole regulator's netlist with the choices applied, at tt, 27 C and the full load.
pub fn digest_of(request: &Request, inputs: &Inputs, kit: &Path, regulator: &Regulator) -> Result<String> {
    let mut parts = Parts::new();
    parts.file("spec", &request.spec_path)?;
    parts.file("limits", &request.limits_path)?;
    digest::tables(&mut parts, &request.tables)?;
    digest::kit(&mut parts, kit)?;
    parts.text("ngspice", &digest::ngspice_version()?);
    let full_load = inputs.limits.load_range_a()?.1;
    let tt = inputs.check("tt", 27)?;
    let at = point(tt, tt.vdd_v, Output::Load { current_a: full_load, esr_ohm: ESR_OHM[0] });
    parts.text("netlist", &netlist("Whole regulator", regulator, &at, true));
    Ok(parts.digest())
}

/// Refuses a sizing whose circuit or inputs are not those that the search simulated.
pub fn check_digest(found: &str, record: &Record, path: &Path) -> Result<()> {
    if found != record.digest {
        return Err(Error::in_file(
            path,
            format!(
                "was searched on other inputs or another circuit (digest {}, where this sizing gives {found}); \
                 {MAKE_SEARCH}",
                record.digest
            ),
        ));
    }
    Ok(())
}

/// How far the sizing's margin at the search's worst point may lie from the recorded one.
pub const RERUN_TOLERANCE_DEG: f64 = 1.0;

/// The margin at the search's worst point among the sizing's own loop points at the full load and the least ESR,
/// refused where that point has no margin or lies more than the tolerance from the record.
pub fn check_rerun(worst: &WorstPoint, points: &[LoopPoint], path: &Path) -> Result<f64> {
    let found = points
        .iter()
        .find(|p| worst.is(p) && p.esr_ohm == ESR_OHM[0])
        .ok_or_else(|| Error::in_file(path, format!("the search's worst point {} has no loop run", worst.label())))?;
    let margin = found.margin_deg(0);
    if !((margin - worst.margin_deg).abs() <= RERUN_TOLERANCE_DEG) {
        return Err(Error::in_file(
            path,
            format!(
                "the search's worst point {} gives {margin:.2} degrees in `{}`, against the {:.2} recorded; \
                 {MAKE_SEARCH}",
                worst.label(),
                found.run,
                worst.margin_deg
            ),
        ));
    }
    Ok(margin)
}

// THE SEARCH

/// The search's choices and the sweeps behind them.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct Search {
    pub command: String,
    pub record: Record,
    pub cc_values_farad: Vec<f64>,
    pub floor_deg: f64,
    pub steps: Vec<StepRecord>,
    pub sweep: Vec<LoopPoint>,       // the last sweep: full load, least ESR, every Cc
    pub centring: Vec<CentringStep>, // one row a sweep of the centring of MN1's gate
    pub least_load: Vec<LoopPoint>,  // both ESR values, every Cc, at the chosen mirrors and gate
    pub unsolved: Vec<String>,       // points of the last sweep and of the least load without an operating point
    pub misses: Vec<String>,
}

/// A mirror area that was tried, and what its sweep gave.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct StepRecord {
    pub pmos: Mos,
    pub nmos: Mos,
    pub area_ratio: f64, // gate area against the first mirrors
    pub worst_deg: f64,
    pub cc_farad: f64,
    pub worst_at: String,
    pub unsolved: usize, // points of the sweep without an operating point
}

/// The loop at the full load and the least ESR at every point, for every Cc value, and the Cc with the largest
/// worst-case margin over the points that solved.
fn sweep_loop(inputs: &Inputs, runner: &Runner, around: &Around, attempt: &mut Attempt) -> Result<()> {
    let regulator = around.regulator(inputs, &attempt.bias, 1e-12);
    let full_load = inputs.limits.load_range_a()?.1;
    let values = cc_values(inputs);
    let points = compensation::sweep_points(inputs)?;
    (attempt.sweep, attempt.unsolved) =
        compensation::sweep(inputs, runner, &regulator, "loop", &points, (full_load, &ESR_OHM[..1]), &values)?;
    (attempt.cc_index, attempt.worst_deg, attempt.worst_at) = compensation::choose(&attempt.sweep, values.len())?;
    Ok(())
}

fn floor_miss(inputs: &Inputs, attempt: &Attempt) -> Option<String> {
    let floor = inputs.spec.compensation.phase_margin_floor_deg;
    compensation::check_floor(attempt.worst_deg, &attempt.worst_at, floor).err().map(|e| e.message)
}

/// Steps the PMOS mirrors' area down, with the same W/L, until the Cc sweep's worst margin reaches the floor. Where no
/// step reaches it, the step with the largest worst margin is kept and the miss is returned with it.
fn compensate(
    inputs: &Inputs,
    runner: &Runner,
    parts: OtaParts,
    around: &Around,
    first: Attempt,
) -> Result<(Attempt, Vec<StepRecord>, Option<String>)> {
    let values = cc_values(inputs);
    let first_area = first.mirrors.pmos.area_um2() + first.mirrors.nmos.area_um2();
    let first_mirrors = first.mirrors.clone();
    let mut records = Vec::new();
    let mut best: Option<Attempt> = None;
    let mut next = Some(first);
    let mut step = 0;
    while let Some(mut attempt) = next.take() {
        sweep_loop(inputs, runner, around, &mut attempt)?;
        records.push(StepRecord {
            pmos: attempt.mirrors.pmos.clone(),
            nmos: attempt.mirrors.nmos.clone(),
            area_ratio: (attempt.mirrors.pmos.area_um2() + attempt.mirrors.nmos.area_um2()) / first_area,
            worst_deg: attempt.worst_deg,
            cc_farad: values[attempt.cc_index],
            worst_at: attempt.worst_at.clone(),
            unsolved: attempt.unsolved.len(),
        });
        if floor_miss(inputs, &attempt).is_none() {
            return Ok((attempt, records, None));
        }
        if best.as_ref().is_none_or(|b| attempt.worst_deg > b.worst_deg) {
            best = Some(attempt);
        }
        step += 1;
        if let Some(mirrors) = ota::stepped_mirrors(inputs, &first_mirrors, parts.2, step)? {
            next = Some(ota_at(inputs, runner, parts, mirrors, step)?);
        }
    }
    let best = best.expect("one step was swept");
    let miss = floor_miss(inputs, &best).map(|m| format!("{m}, at every mirror length down to the shortest table"));
    Ok((best, records, miss))
}

/// The pass device and the start-up sized again on the chosen mirrors, which move VCTRL's ceiling and so MP2's
/// current at the floor. Where either comes out different, the loop is swept again with them and its miss found
/// again.
fn resize_on_chosen(
    inputs: &Inputs,
    runner: &Runner,
    (array, voltage, ecm): (&super::ArrayChoice, &super::OutputVoltage, &ecm::EcmDesign),
    (pass, startup): (pass::PassDesign, startup::StartupDesign),
    (chosen, loop_miss): (&mut Attempt, &mut Option<String>),
) -> Result<(pass::PassDesign, startup::StartupDesign)> {
    let (resized, restarted) = pass_and_startup(inputs, runner, (array, voltage), chosen, ecm)?;
    if resized.devices != pass.devices || restarted.devices != startup.devices {
        let around = Around { array, voltage, ecm, pass: &resized, startup: &restarted };
        sweep_loop(inputs, runner, &around, chosen)?;
        *loop_miss = floor_miss(inputs, chosen);
    }
    Ok((resized, restarted))
}

/// Least move of MN1's gate that is worth sizing the blocks after it again, and the most steps that the centring
/// takes. A step removes about 0.7 of the gap between MN4's and MN1's margins (D32 of the design review).
const GATE_SHIFT_STEP_V: f64 = 0.01;
const CENTRING_STEPS: usize = 3;

/// MN1's gate sized again until MN4's and MN1's least margins over the loop's operating points come out equal within
/// a step, because the tables leave out MN1's body effect and MP1's share of the load at the least VIN. Each step
/// sizes the pass device and the start-up again on the new gate and sweeps the loop again.
fn centre_gate(
    inputs: &Inputs,
    runner: &Runner,
    (array, voltage): (&super::ArrayChoice, &super::OutputVoltage),
    (mut ecm, mut pass, mut startup): (ecm::EcmDesign, pass::PassDesign, startup::StartupDesign),
    (chosen, loop_miss): (&mut Attempt, &mut Option<String>),
) -> Result<(ecm::EcmDesign, pass::PassDesign, startup::StartupDesign)> {
    let mut steps = Vec::new();
    for _ in 0..=CENTRING_STEPS {
        let margins = totals::saturation_margins(&chosen.sweep, inputs.spec.ecm.saturation_margin_v)?;
        let (shift, least) = ecm::centring_shift(&margins)?;
        steps.push(CentringStep { shift_v: ecm.gate_shift_v, mn4_margin_v: least[0], mn1_margin_v: least[1] });
        if shift.abs() < GATE_SHIFT_STEP_V || steps.len() > CENTRING_STEPS {
            break;
        }
        let centred = ecm::size_ecm(inputs, voltage, runner, ecm.gate_shift_v + shift)?;
        if centred.devices == ecm.devices {
            break;
        }
        (pass, startup) = pass_and_startup(inputs, runner, (array, voltage), chosen, &centred)?;
        let around = Around { array, voltage, ecm: &centred, pass: &pass, startup: &startup };
        sweep_loop(inputs, runner, &around, chosen)?;
        *loop_miss = floor_miss(inputs, chosen);
        ecm = centred;
    }
    ecm.centring = steps;
    Ok((ecm, pass, startup))
}

/// The point of the sweep where the margin at one Cc is least, refused where that point's loop has no crossing,
/// because then the sizing has no margin to find again.
fn worst_point(points: &[LoopPoint], index: usize) -> Result<WorstPoint> {
    let worst = points
        .iter()
        .min_by(|a, b| a.margin_deg(index).total_cmp(&b.margin_deg(index)))
        .ok_or_else(|| Error::new("the last sweep has no point that solved"))?;
    if !worst.margin_deg(index).is_finite() {
        return Err(Error::in_file(
            Path::new(&worst.run),
            format!("the loop at {} has no margin at the chosen Cc, so there is nothing to size", worst.label()),
        ));
    }
    Ok(WorstPoint {
        corner: worst.corner.clone(),
        temperature_c: worst.temperature_c,
        vin_v: worst.vin_v,
        margin_deg: worst.margin_deg(index),
    })
}

/// The design search: the blocks sized on the OTA's first mirrors, the loop swept over Cc with the PMOS mirrors
/// stepped down, the pass device and the start-up sized again on the chosen mirrors, MN1's gate centred on the
/// loop's operating points, and the least load at every Cc with what was chosen.
pub fn search_ldo(request: &Request, kit: &Path) -> Result<Search> {
    let inputs = Inputs::read(request, kit)?;
    let runner = Runner { request, kit };
    let front = size_front(&inputs, &runner)?;
    let model = BiasModel::new(&inputs, &front.voltage, &front.mc)?;
    let (array, voltage) = (&front.array, &front.voltage);
    let parts = (array, voltage, &model, &front.lead);
    let first = ota_at(&inputs, &runner, parts, ota::mirrors(&inputs, &front.core_mismatch, &model)?, 0)?;

    let ecm = ecm::size_ecm(&inputs, voltage, &runner, 0.0)?;
    let (pass, startup) = pass_and_startup(&inputs, &runner, (array, voltage), &first, &ecm)?;
    let around = Around { array, voltage, ecm: &ecm, pass: &pass, startup: &startup };
    let (mut chosen, steps, mut loop_miss) = compensate(&inputs, &runner, parts, &around, first)?;
    let (pass, startup) = if chosen.step == 0 {
        (pass, startup)
    } else {
        resize_on_chosen(&inputs, &runner, (array, voltage, &ecm), (pass, startup), (&mut chosen, &mut loop_miss))?
    };
    let (ecm, pass, startup) =
        centre_gate(&inputs, &runner, (array, voltage), (ecm, pass, startup), (&mut chosen, &mut loop_miss))?;

    let values = cc_values(&inputs);
    let around = Around { array, voltage, ecm: &ecm, pass: &pass, startup: &startup };
    let regulator = around.regulator(&inputs, &chosen.bias, values[chosen.cc_index]);
    let least = inputs.limits.load_range_a()?.0;
    let points = compensation::sweep_points(&inputs)?;
    let (least_load, least_unsolved) =
        compensation::sweep(&inputs, &runner, &regulator, "grid", &points, (least, &ESR_OHM), &values)?;

    let record = Record {
        digest: digest_of(request, &inputs, kit, &regulator)?,
        cc_pf: inputs.spec.compensation.cc_values_pf[chosen.cc_index],
        pmos_mirror_step: chosen.step,
        gate_shift_v: ecm.gate_shift_v,
        worst: worst_point(&chosen.sweep, chosen.cc_index)?,
    };
    let unsolved: Vec<String> = chosen.unsolved.iter().chain(&least_unsolved).cloned().collect();
    let mut misses: Vec<String> = loop_miss.into_iter().collect();
    let at_chosen: Vec<LoopPoint> =
        least_load.iter().map(|p| LoopPoint { margins: vec![p.margins[chosen.cc_index]], ..p.clone() }).collect();
    misses.extend(compensation::check_points(&at_chosen, inputs.spec.compensation.phase_margin_floor_deg));
    misses.extend(unsolved.iter().map(|at| format!("phase margin: not known at {at}")));
    Ok(Search {
        command: format!("{} --search", request.command),
        record,
        cc_values_farad: values,
        floor_deg: inputs.spec.compensation.phase_margin_floor_deg,
        steps,
        sweep: chosen.sweep,
        centring: ecm.centring,
        least_load,
        unsolved,
        misses,
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::size::whole::Operating;
    use crate::whole_loop::Margins;

    fn record() -> Record {
        Record {
            digest: "ab12".into(),
            cc_pf: 3.2,
            pmos_mirror_step: 0,
            gate_shift_v: 0.0123,
            worst: WorstPoint { corner: "ss_wcs".into(), temperature_c: -40, vin_v: 3.6, margin_deg: 69.9 },
        }
    }

    fn loop_point(corner: &str, esr_ohm: f64, margin_deg: Option<f64>) -> LoopPoint {
        let operating =
            Operating { vout_v: 1.8, vctrl_v: 1.0, pass_gate_v: 1.0, vin_a: 5e-3, sink_a: 0.0, saturation: Vec::new() };
        LoopPoint {
            corner: corner.into(),
            temperature_c: -40,
            vin_v: 3.6,
            load_a: 5e-3,
            esr_ohm,
            operating,
            margins: vec![margin_deg.map(|m| Margins {
                phase_margin_deg: m,
                unity_gain_hz: 8e4,
                gain_margin_db: None,
                crossings: 1,
            })],
            run: format!("loop_{corner}_m40_36"),
            seeded: true,
        }
    }

    #[test]
    fn a_worst_point_without_a_crossing_is_refused_in_either_order() {
        let (open, closed) = (loop_point("ss_wcs", 0.01, None), loop_point("tt", 0.01, Some(60.0)));
        for points in [[open.clone(), closed.clone()], [closed.clone(), open.clone()]] {
            assert!(worst_point(&points, 0).is_err());
        }
        let low = loop_point("ss_wcs", 0.01, Some(55.0));
        for points in [[low.clone(), closed.clone()], [closed, low]] {
            assert_eq!(worst_point(&points, 0).unwrap().corner, "ss_wcs");
        }
        assert!(worst_point(&[], 0).is_err());
    }

    #[test]
    fn a_rerun_just_past_a_degree_either_way_is_refused() {
        let worst = record().worst;
        let path = Path::new("spec/ldo_search.toml");
        for margin in [68.95, 70.85] {
            let points = [loop_point("tt", 0.01, Some(40.0)), loop_point("ss_wcs", 0.01, Some(margin))];
            assert_eq!(check_rerun(&worst, &points, path).unwrap(), margin);
        }
        for margin in [68.85, 70.95] {
            let error = check_rerun(&worst, &[loop_point("ss_wcs", 0.01, Some(margin))], path).unwrap_err();
            assert!(error.message.contains("make search"), "{error}");
        }
    }

    #[test]
    fn a_rerun_without_a_margin_or_a_run_at_the_worst_point_is_refused() {
        let (worst, path) = (record().worst, Path::new("s"));
        assert!(check_rerun(&worst, &[loop_point("ss_wcs", 0.01, None)], path).is_err());
        assert!(check_rerun(&worst, &[loop_point("ss_wcs", 0.5, Some(69.9))], path).is_err(), "another ESR");
        assert!(check_rerun(&worst, &[loop_point("tt", 0.01, Some(69.9))], path).is_err());
        assert!(check_rerun(&worst, &[], path).is_err());
    }

    #[test]
    fn another_digest_is_refused_naming_the_search() {
        let path = Path::new("spec/ldo_search.toml");
        assert!(check_digest("ab12", &record(), path).is_ok());
        let error = check_digest("ab13", &record(), path).unwrap_err();
        assert!(error.message.contains("make search") && error.message.contains("ab13"), "{error}");
    }

    #[test]
    fn the_record_is_read_back_and_a_missing_garbled_or_extra_key_fails() {
        let folder = tempfile::tempdir().unwrap();
        let path = folder.path().join("ldo_search.toml");
        let text = toml::to_string(&record()).unwrap();
        std::fs::write(&path, &text).unwrap();
        assert_eq!(read_record(&path).unwrap(), record());
        for broken in [
            text.replace("cc_pf = 3.2\n", ""),
            text.replace("cc_pf = 3.2", "cc_pf = \"3.2\""),
            text.replace("cc_pf = 3.2", "cc_pf = 0.0"),
            text.replace("cc_pf = 3.2", "cc_pf = 3.2\nmirror_step = 1"),
            text.replace("margin_deg = 69.9", "margin_deg = nan"),
        ] {
            std::fs::write(&path, &broken).unwrap();
            let error = read_record(&path).unwrap_err();
            assert!(error.message.contains("make search"), "{error}");
        }
        assert!(read_record(&folder.path().join("missing.toml")).is_err());
    }

    #[test]
    fn a_report_with_another_digest_or_none_is_refused() {
        let folder = tempfile::tempdir().unwrap();
        let path = folder.path().join("search.md");
        let report = |digests: &[&str]| {
            let lines: Vec<String> = digests.iter().map(|d| format!("{DIGEST_LINE}`{d}`")).collect();
            std::fs::write(&path, format!("# Search\n\n{}\n", lines.join("\n\n"))).unwrap();
        };
        report(&["ab12"]);
        assert!(check_report(&path, &record()).is_ok());
        report(&["ab13"]);
        assert!(check_report(&path, &record()).is_err());
        report(&[]);
        assert!(check_report(&path, &record()).is_err());
        report(&["ab12", "ab12"]);
        assert!(check_report(&path, &record()).is_err());
        assert!(check_report(&folder.path().join("missing.md"), &record()).is_err());
    }
}
