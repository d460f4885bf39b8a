use crate::error::{Error, Result};
use crate::spec::Corner;
use crate::spice::{Run, figure, figures};
use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::Path;

// ARRAY

pub const NPN_UNIT: &str = "npn13G2 Nx=1 le=0.9u we=0.07u";
pub const TEMPERATURES_C: [i32; 3] = [-40, 27, 85];

/// Q3:Q4:Q1:Q2 = kM:NkM:NM:NM, with Q3 and Q4 at k i each, Q1 at N i and Q2 at i.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct CoreArray {
    pub ratio: u32,
    pub ota_factor: u32,
    pub units: u32,
}

impl CoreArray {
    /// Instances of Q3, Q4, Q1 and Q2.
    pub fn counts(&self) -> [u32; 4] {
        let (n, k, m) = (self.ratio, self.ota_factor, self.units);
        [k * m, n * k * m, n * m, n * m]
    }

    /// The tiler's ratio for the whole core, Q3:Q4:Q1:Q2 in units of M.
    pub fn tile_ratio(&self) -> [u32; 4] {
        let (n, k) = (self.ratio, self.ota_factor);
        [k, n * k, n, n]
    }
}

pub fn temperature_label(temperature_c: i32) -> String {
    if temperature_c < 0 { format!("m{}", -temperature_c) } else { temperature_c.to_string() }
}

// RESISTORS

/// One resistor of the divider as equal segments in series, all at the unit width.
#[derive(Debug, Clone, Copy, PartialEq, serde::Serialize, serde::Deserialize)]
pub struct Segments {
    pub count: u32,
    pub length_um: f64,
    pub width_um: f64,
}

impl Segments {
    pub fn total_length_um(&self) -> f64 {
        f64::from(self.count) * self.length_um
    }
}

/// Resistance of one straight segment at 27 C, typical: a head term plus a slope in length.
#[derive(Debug, Clone, Copy, PartialEq, serde::Serialize, serde::Deserialize)]
pub struct ResistorFit {
    pub head_ohm: f64,
    pub ohm_per_um: f64,
}

pub const FIT_LENGTHS_UM: [f64; 2] = [20.0, 80.0];

impl ResistorFit {
    pub fn from_points(short_ohm: f64, long_ohm: f64) -> Result<ResistorFit> {
        let slope = (long_ohm - short_ohm) / (FIT_LENGTHS_UM[1] - FIT_LENGTHS_UM[0]);
        if !(slope.is_finite() && slope > 0.0) {
            return Err(Error::new(format!(
                "the resistor fit gives {short_ohm} ohm at {} um and {long_ohm} ohm at {} um",
                FIT_LENGTHS_UM[0], FIT_LENGTHS_UM[1]
            )));
        }
        Ok(ResistorFit { head_ohm: short_ohm - slope * FIT_LENGTHS_UM[0], ohm_per_um: slope })
    }

    /// Fewest equal segments no longer than the longest allowed, each on the 5 nm grid.
    pub fn segments(&self, ohm: f64, width_um: f64, longest_um: f64) -> Result<Segments> {
        let mut count = 1u32;
        loop {
            let length = (ohm / f64::from(count) - self.head_ohm) / self.ohm_per_um;
            if length <= 0.0 {
                return Err(Error::new(format!("{ohm:.0} ohm cannot be made of {count} segments")));
            }
            if count > 1000 {
                return Err(Error::new(format!("{ohm:.4e} ohm needs more than 1000 segments")));
            }
            if length <= longest_um {
                let length = (length * 200.0).round() / 200.0;
                return Ok(Segments { count, length_um: length, width_um });
            }
            count += 1;
        }
    }

    pub fn ohm(&self, segments: &Segments) -> f64 {
        f64::from(segments.count) * (self.head_ohm + self.ohm_per_um * segments.length_um)
    }
}

pub fn resistor_fit_deck(kind: &str, width_um: f64) -> String {
    let mut deck = format!(
        "Resistance of one {kind} segment at {width_um} um wide, two lengths\n\
         .lib cornerRES.lib res_typ\n\
         .temp 27\n\n"
    );
    for (index, length) in FIT_LENGTHS_UM.iter().enumerate() {
        writeln!(deck, "Vr{index} r{index} 0 1\nxr{index} r{index} 0 0 {kind} w={width_um}u l={length}u").unwrap();
    }
    deck.push_str(
        "\n.control\nop\nlet r_short_ohm = -1/i(Vr0)\nlet r_long_ohm = -1/i(Vr1)\nprint r_short_ohm r_long_ohm\n.endc\n.end\n",
    );
    deck
}

pub fn read_resistor_fit(log: &str, folder: &Path) -> Result<ResistorFit> {
    let found = figures(log, folder)?;
    ResistorFit::from_points(figure(&found, "r_short_ohm", folder)?, figure(&found, "r_long_ohm", folder)?)
        .map_err(|e| Error::in_file(folder, e.message))
}

// CORE DECK

/// The three resistors of the divider.
#[derive(Debug, Clone, Copy, PartialEq, serde::Serialize, serde::Deserialize)]
pub struct Divider {
    pub r1: Segments,
    pub r2: Segments,
    pub r3: Segments,
}

/// What the core deck simulates: one corner, the array, the divider and, for a mismatch sample, its seed.
#[derive(Debug, Clone)]
pub struct CoreDeck {
    pub corner: Corner,
    pub array: CoreArray,
    pub divider: Divider,
    pub kind: String,
    pub target_vout_v: f64,
    pub collector_drop_v: f64,
    pub temperatures_c: Vec<i32>,
    pub seed: Option<u32>,
}

/// A resistor as its segments in series, named NAME_INDEX, with inner nodes NAME_INDEX.
pub fn segment_chain(deck: &mut String, name: &str, from: &str, to: &str, kind: &str, segments: &Segments) {
    for index in 0..segments.count {
        let a = if index == 0 { from.to_string() } else { format!("{name}_{index}") };
        let b = if index + 1 == segments.count { to.to_string() } else { format!("{name}_{}", index + 1) };
        writeln!(deck, "x{name}_{index} {a} {b} 0 {kind} w={}u l={}u", segments.width_um, segments.length_um).unwrap();
    }
}

/// Divider and array of the core, with ammeters in the divider and the collectors of Q3 and Q4 on the given nodes.
pub fn core_netlist(deck: &mut String, array: &CoreArray, divider: &Divider, kind: &str, collectors: (&str, &str)) {
    deck.push_str("\n* DIVIDER\nVr1 vout r1 0\nVr2 e r2 0\nVr3 vb r3 0\n");
    segment_chain(deck, "r1", "r1", "vb", kind, &divider.r1);
    segment_chain(deck, "r2", "r2", "0", kind, &divider.r2);
    segment_chain(deck, "r3", "r3", "0", kind, &divider.r3);

    deck.push_str("\n* ARRAY\n");
    let [q3, q4, q1, q2] = array.counts();
    for (name, count, c, e) in
        [("q3", q3, collectors.0, "0"), ("q4", q4, collectors.1, "e"), ("q1", q1, "vb", "0"), ("q2", q2, "vb", "e")]
    {
        for index in 1..=count {
            writeln!(deck, "x{name}_{index} {c} vb {e} 0 {NPN_UNIT}").unwrap();
        }
    }
    deck.push('\n');
}

/// The core with an ideal balance: a behavioural source sets VOUT so that Q3 and Q4 carry equal currents. It is a
/// sizing aid, never a signed-off block.
pub fn core_deck(core: &CoreDeck) -> String {
    let corner = &core.corner;
    let mismatch = if core.seed.is_some() { "_mismatch" } else { "" };
    let mut deck = format!(
        "Self-referenced core with an ideal balance of Q3 and Q4, corner {}\n\
         .lib cornerHBT.lib hbt_{}{mismatch}\n\
         .lib cornerRES.lib res_{}{mismatch}\n",
        corner.name, corner.hbt, corner.res
    );
    if let Some(seed) = core.seed {
        writeln!(deck, ".options seed={seed}").unwrap();
    }

    deck.push_str("\n* BALANCE\n");
    writeln!(deck, "Bout vout 0 V = {} + 1e9*(i(Vc4) - i(Vc3))", core.target_vout_v).unwrap();
    // Held apart from VOUT, so that a low VOUT cannot saturate Q3 and Q4 into a false balance at zero current
    writeln!(deck, "Vcol col 0 {}", core.target_vout_v - core.collector_drop_v).unwrap();
    deck.push_str("Vc3 col c3 0\nVc4 col c4 0\n");

    core_netlist(&mut deck, &core.array, &core.divider, &core.kind, ("c3", "c4"));
    let [q3, q4, q1, _] = core.array.counts();

    deck.push_str("\n.control\n");
    for temperature in &core.temperatures_c {
        let t = temperature_label(*temperature);
        writeln!(deck, "option temp={temperature}\nop").unwrap();
        for (name, expression) in [
            ("vout", "v(vout)".to_string()),
            ("vb", "v(vb)".to_string()),
            ("ve", "v(e)".to_string()),
            ("vcol", "v(col)".to_string()),
            ("ir1", "i(Vr1)".to_string()),
            ("ir2", "i(Vr2)".to_string()),
            ("ir3", "i(Vr3)".to_string()),
            ("ic3", "i(Vc3)".to_string()),
            ("ic4", "i(Vc4)".to_string()),
            ("cvb", vb_capacitance(&core.array)),
            ("cc3", collector_capacitance("q3", q3)),
            ("cc4", collector_capacitance("q4", q4)),
            ("gm1", format!("{q1}*@q.xq1_1.qnpn13g2[gm]")),
        ] {
            writeln!(deck, "let {name}_{t} = {expression}").unwrap();
        }
        let names: Vec<String> =
            ["vout", "vb", "ve", "vcol", "ir1", "ir2", "ir3", "ic3", "ic4", "cvb", "cc3", "cc4", "gm1"]
                .iter()
                .map(|n| format!("{n}_{t}"))
                .collect();
        writeln!(deck, "print {}", names.join(" ")).unwrap();

        // One instance of each device
        let mut units = Vec::new();
        for device in UNIT_DEVICES {
            for terminal in ["ic", "ib"] {
                let name = format!("{terminal}_{device}_{t}");
                writeln!(deck, "let {name} = @q.x{device}_1.qnpn13g2[{terminal}]").unwrap();
                units.push(name);
            }
        }
        writeln!(deck, "print {}", units.join(" ")).unwrap();
    }
    deck.push_str(".endc\n.end\n");
    deck
}

fn unit_capacitance(device: &str, parts: &[&str]) -> String {
    parts.iter().map(|p| format!("@q.x{device}_1.qnpn13g2[{p}]")).collect::<Vec<_>>().join("+")
}

/// Capacitance on VB: each unit's base-emitter junction, and its base-collector or collector-substrate junction
/// wherever the collector is not VB itself.
fn vb_capacitance(array: &CoreArray) -> String {
    let [q3, q4, q1, q2] = array.counts();
    format!(
        "{q1}*({})+{q2}*({})+{q3}*({})+{q4}*({})",
        unit_capacitance("q1", &["cbe", "cbcp"]),
        unit_capacitance("q2", &["cbe", "cbcp"]),
        unit_capacitance("q3", &["cbe", "cbc", "cbep"]),
        unit_capacitance("q4", &["cbe", "cbc", "cbep"]),
    )
}

/// Collector capacitance of a device: base-collector, extrinsic base-collector and collector-substrate.
fn collector_capacitance(device: &str, count: u32) -> String {
    format!("{count}*({})", unit_capacitance(device, &["cbc", "cbep", "cbcp"]))
}

/// Devices in the order of the array's counts, Q3:Q4:Q1:Q2.
const UNIT_DEVICES: [&str; 4] = ["q3", "q4", "q1", "q2"];

/// One temperature of a core run.
#[derive(Debug, Clone, Copy, PartialEq, serde::Serialize, serde::Deserialize)]
pub struct CorePoint {
    pub temperature_c: i32,
    pub vout_v: f64,
    pub vb_v: f64,
    pub ve_v: f64,
    pub collector_v: f64,
    pub r1_a: f64,
    pub r2_a: f64,
    pub r3_a: f64,
    pub q3_a: f64,
    pub q4_a: f64,
    pub vb_farad: f64,
    pub q3_collector_farad: f64,
    pub q4_collector_farad: f64,
    pub q1_gm_s: f64,
    pub unit_collector_a: [f64; 4], // one instance each of Q3, Q4, Q1 and Q2
    pub unit_base_a: [f64; 4],
}

impl CorePoint {
    /// Current gain of one instance of Q3, Q4, Q1 or Q2, by its index in the array's counts.
    pub fn unit_beta(&self, index: usize) -> f64 {
        self.unit_collector_a[index] / self.unit_base_a[index]
    }

    /// Current that the core draws from R1 at VB: the collectors of Q1 and Q2 and every base.
    pub fn core_a(&self) -> f64 {
        self.r1_a - self.r3_a
    }

    pub fn r2_ohm(&self) -> f64 {
        self.ve_v / self.r2_a
    }
}

pub fn read_core_points(log: &str, folder: &Path, temperatures_c: &[i32]) -> Result<Vec<CorePoint>> {
    let found = figures(log, folder)?;
    temperatures_c
        .iter()
        .map(|&temperature| {
            let t = temperature_label(temperature);
            let get = |name: &str| figure(&found, &format!("{name}_{t}"), folder);
            let unit = |terminal: &str| -> Result<[f64; 4]> {
                let mut values = [0.0; 4];
                for (value, device) in values.iter_mut().zip(UNIT_DEVICES) {
                    *value = figure(&found, &format!("{terminal}_{device}_{t}"), folder)?;
                }
                Ok(values)
            };
            Ok(CorePoint {
                temperature_c: temperature,
                vout_v: get("vout")?,
                vb_v: get("vb")?,
                ve_v: get("ve")?,
                collector_v: get("vcol")?,
                r1_a: get("ir1")?,
                r2_a: get("ir2")?,
                r3_a: get("ir3")?,
                q3_a: get("ic3")?,
                q4_a: get("ic4")?,
                vb_farad: get("cvb")?,
                q3_collector_farad: get("cc3")?,
                q4_collector_farad: get("cc4")?,
                q1_gm_s: get("gm1")?,
                unit_collector_a: unit("ic")?,
                unit_base_a: unit("ib")?,
            })
        })
        .collect()
}

pub fn core_run(folder: &Path, core: &CoreDeck) -> Run {
    Run::new(folder.to_path_buf(), core_deck(core))
}

// RESISTOR SOLVE

/// VB and the core's current at one temperature, with R2 relative to its value at 27 C.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct SolvePoint {
    pub temperature_c: f64,
    pub vb_v: f64,
    pub core_a: f64,
    pub resistance_ratio: f64,
}

/// R1/R3 and R1/R2 that put VOUT on the target at 27 C with the least spread over the points.
#[derive(Debug, Clone, Copy, PartialEq, serde::Serialize, serde::Deserialize)]
pub struct Ratios {
    pub r1_over_r3: f64,
    pub r1_over_r2: f64,
    pub spread_v: f64,
}

/// VOUT(T) = VB(T)(1 + R1/R3) + R1(T) I(T), with R1(T) = (R1/R2) R2(27 C) rho(T). The VOUT at 27 C fixes R1/R2 for
/// each R1/R3, so every point is a line in u = 1 + R1/R3, and the least spread lies where two lines cross.
pub fn solve_ratios(points: &[SolvePoint], target_v: f64, r2_at_27_ohm: f64) -> Result<Ratios> {
    let reference = points
        .iter()
        .find(|p| (p.temperature_c - 27.0).abs() < 1e-9)
        .ok_or_else(|| Error::option("points", "the solve needs a point at 27 C"))?;
    if points.len() < 2 {
        return Err(Error::option("points", "the solve needs at least two temperatures"));
    }
    for point in points {
        let values = [point.vb_v, point.core_a, point.resistance_ratio];
        if values.iter().any(|v| !(v.is_finite() && *v > 0.0)) {
            return Err(Error::option(
                "points",
                format!("a point at {} C is not positive and finite", point.temperature_c),
            ));
        }
    }
    if !(r2_at_27_ohm.is_finite() && r2_at_27_ohm > 0.0 && target_v.is_finite() && target_v > 0.0) {
        return Err(Error::option("r2_at_27_ohm", "R2 and the target must be positive"));
    }

    let drop = |p: &SolvePoint| r2_at_27_ohm * p.resistance_ratio * p.core_a;
    let x27 = drop(reference);
    // VOUT(T) = slope * u + offset
    let lines: Vec<(f64, f64)> =
        points.iter().map(|p| (p.vb_v - reference.vb_v * drop(p) / x27, target_v * drop(p) / x27)).collect();
    let spread = |u: f64| {
        let values: Vec<f64> = lines.iter().map(|(s, o)| s * u + o).collect();
        values.iter().cloned().fold(f64::MIN, f64::max) - values.iter().cloned().fold(f64::MAX, f64::min)
    };

    let mut best: Option<(f64, f64)> = None;
    for (i, a) in lines.iter().enumerate() {
        for b in &lines[i + 1..] {
            if (a.0 - b.0).abs() < 1e-15 {
                continue;
            }
            let u = (b.1 - a.1) / (a.0 - b.0);
            let r1_over_r2 = (target_v - u * reference.vb_v) / x27;
            if u <= 1.0 || r1_over_r2 <= 0.0 {
                continue;
            }
            let value = spread(u);
            if best.is_none_or(|(_, s)| value < s) {
                best = Some((u, value));
            }
        }
    }
    let (u, spread_v) = best.ok_or_else(|| {
        Error::option("points", "no positive R1/R3 and R1/R2 put VOUT on the target with a bounded spread")
    })?;
    Ok(Ratios { r1_over_r3: u - 1.0, r1_over_r2: (target_v - u * reference.vb_v) / x27, spread_v })
}

pub fn solve_points(points: &[CorePoint]) -> Result<(Vec<SolvePoint>, f64)> {
    let reference =
        points.iter().find(|p| p.temperature_c == 27).ok_or_else(|| Error::new("the core run has no point at 27 C"))?;
    let r2 = reference.r2_ohm();
    Ok((
        points
            .iter()
            .map(|p| SolvePoint {
                temperature_c: f64::from(p.temperature_c),
                vb_v: p.vb_v,
                core_a: p.core_a(),
                resistance_ratio: p.r2_ohm() / r2,
            })
            .collect(),
        r2,
    ))
}

pub fn by_temperature(points: &[CorePoint]) -> BTreeMap<i32, CorePoint> {
    points.iter().map(|p| (p.temperature_c, *p)).collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_fit_gives_the_fewest_segments_within_the_longest() {
        // 300 ohm of head and 3000 ohm/um: 600 kohm is one 199.9 um segment or four of 49.9 um
        let fit = ResistorFit::from_points(300.0 + 3000.0 * 20.0, 300.0 + 3000.0 * 80.0).unwrap();
        assert!((fit.head_ohm - 300.0).abs() < 1e-6 && (fit.ohm_per_um - 3000.0).abs() < 1e-9);
        let segments = fit.segments(600e3, 0.5, 50.0).unwrap();
        assert_eq!(segments.count, 4);
        assert!((segments.length_um - 49.9).abs() < 1e-9, "{segments:?}");
        assert!((fit.ohm(&segments) - 600e3).abs() < 1.0);
        assert_eq!(fit.segments(600e3, 0.5, 49.89).unwrap().count, 5);
    }

    #[test]
    fn the_fit_refuses_what_no_resistor_does() {
        assert!(ResistorFit::from_points(2e5, 1e5).is_err(), "falling with length");
        assert!(ResistorFit::from_points(f64::NAN, 1e5).is_err());
        let fit = ResistorFit::from_points(60300.0, 240300.0).unwrap();
        assert!(fit.segments(100.0, 0.5, 50.0).is_err(), "below one head");
        assert!(fit.segments(1e12, 0.5, 50.0).is_err(), "more than 1000 segments");
    }
}
