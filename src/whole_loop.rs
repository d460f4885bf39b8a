use crate::core::{CoreArray, Divider, NPN_UNIT, core_netlist};
use crate::ecm::{EcmDevices, ecm_netlist};
use crate::error::{Error, Result};
use crate::ota::{OtaDevices, ota_netlist};
use crate::pass::{PassDevices, pass_netlist};
use crate::spice::{figure, figures, number_rows};
use crate::startup::{StartupDevices, startup_netlist};
use std::fmt::Write;
use std::path::Path;

/// Every device of the regulator, as the sizer's own decks draw it. Cc is a plain capacitor here, so that one run
/// can step it; the netlist of the cells draws it as a cap_cmim.
pub struct Regulator<'a> {
    pub array: CoreArray,
    pub divider: &'a Divider,
    pub ota: &'a OtaDevices,
    pub ecm: &'a EcmDevices,
    pub pass: &'a PassDevices,
    pub startup: Option<&'a StartupDevices>,
    pub kind: &'a str,
    pub cc_farad: f64,
}

/// What sits on VOUT: a constant-current load with C_L and its ESR, or a source that holds VOUT.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Output {
    Load { current_a: f64, esr_ohm: f64 },
    Held { vout_v: f64 },
}

#[derive(Debug, Clone, PartialEq)]
pub struct Point {
    pub process: String,
    pub res: String,
    pub hbt: String,
    pub temperature_c: i32,
    pub vin_v: f64,
    pub output: Output,
}

pub const LOAD_FARAD: f64 = 2.2e-6;

/// Title, corner sections, supplies, output and every block. The npn13G2 units run without the kit's self-heating
/// network (selft=0): a unit dissipates about 2 uW, under 0.03 K at its thermal resistance, while the network's
/// temperature went to NaN at Newton's start and sweeps of a held VOUT jumped between branches at tt, 27 and
/// -40 C. With `probe`, MP2's gate is its own node (pg2), joined to the mirror's gate node through the probe's
/// voltage source Vprobe and fed by its current source Iprobe.
pub fn netlist(title: &str, regulator: &Regulator, point: &Point, probe: bool) -> String {
    let mut deck = format!(
        "{title}, {} at {} C, VIN {} V\n.lib cornerMOShv.lib mos_{}\n.lib cornerRES.lib res_{}\n\
         .lib cornerHBT.lib hbt_{}\n.temp {}\n\n* SUPPLY AND OUTPUT\nVin vin 0 {}\n",
        point.process,
        point.temperature_c,
        point.vin_v,
        point.process,
        point.res,
        point.hbt,
        point.temperature_c,
        point.vin_v
    );
    match point.output {
        Output::Load { current_a, esr_ohm } => {
            writeln!(deck, "Iload vout 0 {current_a:e}\nCload vout esr {LOAD_FARAD:e}\nResr esr 0 {esr_ohm:e}").unwrap()
        }
        Output::Held { vout_v } => writeln!(deck, "Vhold vout 0 {vout_v}").unwrap(),
    }
    writeln!(deck, "Cc n1 vout {:e}", regulator.cc_farad).unwrap();

    let mut core = String::new();
    core_netlist(&mut core, &regulator.array, regulator.divider, regulator.kind, ("da", "db"));
    deck.push_str(&core.replace(NPN_UNIT, &format!("{NPN_UNIT} selft=0")));
    ota_netlist(&mut deck, regulator.ota, regulator.kind);
    ecm_netlist(&mut deck, regulator.ecm, regulator.kind);
    let mp2_gate = if probe { "pg2" } else { "pg" };
    pass_netlist(&mut deck, regulator.pass, mp2_gate);
    if probe {
        deck.push_str("Vprobe pg pg2 dc 0 ac 1\nIprobe 0 pg2 dc 0 ac 0\n");
    }
    if let Some(startup) = regulator.startup {
        startup_netlist(&mut deck, startup, regulator.kind);
    }
    deck
}

/// The source of the first solve, on VOUT at the target; the sweep moves it.
/// Vhold carries the offset from the target, so that the sweeps' bounds, which the control language passes on in six
/// digits, resolve a nanovolt.
pub fn hold_netlist(target_v: f64) -> String {
    format!("* HOLD OF THE FIRST SOLVE\nVbase base 0 {target_v}\nVhold vout base 0\n")
}

pub const HOLD_WINDOW_V: f64 = 1e-3;
pub const HOLD_STEP_V: f64 = 10e-6;

/// The first solve: the regulator with its load and a source on VOUT, swept over the band in 1 mV steps, then in
/// 10 uV steps over 1 mV either side of where the source's current first falls through zero. A last sweep climbs
/// again in the same steps from 1 mV under that crossing and stops one step under it, and writes every vector at
/// full precision for the next run's `.nodeset` lines. A `let` names a vector of the plot in which it runs, so
/// each sweep's bounds are named in its own plot; the control language passes the bounds on in six significant
/// digits, so the stop lies half a step past the last step.
///
/// With VOUT held the loop is open, and from VOUT to the pushed current the gain is 77 to 120 A/V (ff_bcs, 27 C
/// and ss_wcs, -40 C, both 2.2 V). Within ngspice's tolerances the held circuit then has solutions that are not
/// the regulated one: a climb that stopped at the crossing itself ended at ss_wcs, -40 C, 2.2 V with VCTRL at
/// 1.70 V and 8.6 mA pushed, where the sweep before had found 1.17 V and nothing, and the free operating point
/// converged without stepping from the step under it. At every step the source holds VOUT, so the OTA is either
/// driven to a rail or in its narrow linear window, and Newton starts from the step before.
///
/// The climb can still start in a second state of the held circuit. At tt, -40 C, 2.2 V and 10 uA it did, with
/// the core low (VB at 0.34 V against 0.67 V), VCTRL at 1.78 V and 16.4 mA pushed all the way up, and
/// `check_seed` refuses it. A sweep can also jump to such a state at the crossing and lose it, as the fine sweep at
/// ff_wcs, -40 C, 3.6 V and 10 uA did, to 29 mA pushed with VCTRL at 1.77 V. Its first point needed gmin and
/// source stepping and the transient operating point, and fine sweeps started 10 nV to 21 mV lower lost it too.
/// Where the coarse sweep finds no crossing, or the fine sweep loses it, the first solve prints `NO_CROSSING_V`,
/// writes no node voltages, and its seed is refused with the reason.
pub fn seed_control(band: (f64, f64), target_v: f64) -> String {
    // A sweep that starts above zero and ends under it falls through zero, so `meas` is asked only then
    let falls = "if i(Vhold)[0] > 0\nif vecmin(i(Vhold)) < 0\n";
    let fine = format!(
        "let found = {NO_CROSSING_V}\n{falls}meas dc fine when i(Vhold)=0 fall=1\nlet found = fine\nend\nend\n"
    );
    format!(
        ".control\ndc Vhold {} {} 1e-3\nlet found = {NO_CROSSING_V}\n{falls}meas dc coarse when i(Vhold)=0 fall=1\n\
         let low = coarse - {HOLD_WINDOW_V}\nlet high = coarse + {HOLD_WINDOW_V}\n\
         dc Vhold $&low $&high {HOLD_STEP_V}\n{fine}end\nend\nprint found\n\
         if found < {NO_CROSSING_V}\nlet start = found - {HOLD_WINDOW_V}\nlet stop = found - {}\n\
         dc Vhold $&start $&stop {HOLD_STEP_V}\nset numdgt=15\nset wr_vecnames\nset wr_singlescale\n\
         wrdata {NODESET_FILE} all\nend\n.endc\n.end\n",
        band.0 - target_v,
        band.1 - target_v,
        HOLD_STEP_V / 2.0
    )
}

/// What the first solve prints for its crossing when either sweep finds no fall of the source's current through
/// zero. A held sweep that jumps to another state of the circuit near the crossing loses it this way.
pub const NO_CROSSING_V: f64 = 9.0;

/// The crossing that the first solve found, as an offset from the target, or else why it found none. A log without
/// the figure fails.
pub fn read_crossing(log: &str, folder: &Path) -> Result<std::result::Result<f64, String>> {
    let found = figures(log, folder)?;
    let offset = figure(&found, "found", folder)?;
    if offset.abs() < NO_CROSSING_V {
        return Ok(Ok(offset));
    }
    Ok(Err(match figure(&found, "coarse", folder) {
        Ok(coarse) => format!(
            "the fine sweep of the held VOUT lost the crossing that the coarse one found {:.1} mV from the target, \
             which a jump to another state of the held circuit does",
            coarse * 1e3
        ),
        Err(_) => "the held sweep found no fall of the source's current through zero in the band".into(),
    }))
}

pub const NODESET_FILE: &str = "nodes.txt";

/// The last step of the first solve: VOUT, the current that the source carries there and the node voltages as
/// `.nodeset` lines.
#[derive(Debug, Clone, PartialEq)]
pub struct Seed {
    pub vout_v: f64,
    pub held_a: f64,
    pub nodesets: String,
}

/// The last row of `wrdata`'s vectors, with their names on its first line. Device-internal nodes and branch
/// currents (with a `#`), the sweep's scale and the hold's base node are left out of the nodesets; VOUT stays in,
/// since the next run leaves it free. `wrnodev` writes six digits, and from those the held run at tt, 27 C, 2.2 V
/// went through gmin and source stepping at every AC run.
pub fn read_seed(text: &str, path: &Path) -> Result<Seed> {
    let mut rows = text.lines().filter(|line| !line.trim().is_empty());
    let names: Vec<&str> = rows.next().map(|line| line.split_whitespace().collect()).unwrap_or_default();
    let last: Vec<&str> = rows.last().map(|line| line.split_whitespace().collect()).unwrap_or_default();
    if names.is_empty() || last.len() != names.len() {
        return Err(Error::in_file(path, "the first solve wrote no row of node voltages under its names"));
    }
    let mut lines = Vec::new();
    let (mut vout_v, mut held_a) = (None, None);
    for (name, value) in names.iter().zip(&last) {
        let Some(number) = value.parse::<f64>().ok().filter(|v| v.is_finite()) else {
            return Err(Error::in_file(path, format!("{name} = {value} is no number")));
        };
        match *name {
            "vout" => vout_v = Some(number),
            "vhold#branch" => held_a = Some(number),
            _ => {}
        }
        if !name.contains('#') && !["v-sweep", "base"].contains(name) {
            lines.push(format!(".nodeset v({name}) = {value}"));
        }
    }
    match (vout_v, held_a) {
        (Some(vout_v), Some(held_a)) => Ok(Seed { vout_v, held_a, nodesets: lines.join("\n") + "\n" }),
        _ => Err(Error::in_file(path, "the first solve wrote no VOUT or no current of its hold")),
    }
}

/// The hold of a point whose free operating point does not solve: a source at the crossing behind an inductor that
/// is a short for the operating point and open for the loop's AC runs (6e12 ohm at 1 Hz).
pub fn free_hold_netlist(vout_v: f64) -> String {
    format!("* HOLD AT THE CROSSING\nVfree free 0 {vout_v:.15e}\nLhold free vout 1e12\n")
}

pub const HOLD_FIGURE: &str = "let hold_a = i(Vfree)\nprint hold_a\n";

// OPERATING POINT

/// Devices that must stay saturated in regulation, with their kind. The OTA's output devices are read here too,
/// at the loop's own VCTRL, which at the least VIN climbs past MC's full-load gate alone.
pub const SATURATED: [(&str, &str); 8] = [
    ("mc", "nmos"),
    ("mp4", "pmos"),
    ("mn4", "nmos"),
    ("mn1", "nmos"),
    ("mb3", "nmos"),
    ("mo2", "pmos"),
    ("mpbc2", "pmos"),
    ("mna2", "nmos"),
];

/// Figures of an operating point: VOUT, VCTRL, the pass gate, the currents from VIN and in OVD1's sink, and |VDS|
/// and the saturation voltage, taken as 2/(gm/ID) as in the OTA's budget, of every device that must stay saturated.
pub fn op_figures(nmos: &str, pmos: &str) -> String {
    let mut lines =
        String::from("let vout = v(vout)\nlet vctrl = v(vctrl)\nlet pass_gate = v(pg)\nlet vin_a = -i(Vin)\n");
    lines.push_str("print vout vctrl pass_gate vin_a\nlet sink_a = i(Vsink)\nprint sink_a\n");
    for (name, kind) in SATURATED {
        let model = if kind == "nmos" { nmos } else { pmos };
        writeln!(lines, "let vds_{name} = abs(@n.x{name}.n{model}[vds])").unwrap();
        writeln!(lines, "let vdss_{name} = 2*abs(@n.x{name}.n{model}[ids])/@n.x{name}.n{model}[gm]").unwrap();
        writeln!(lines, "print vds_{name} vdss_{name}").unwrap();
    }
    lines
}

// LOOP GAIN

/// The loop gain T on the wire to MP2's gate by the double injection of Tian: a voltage run (Vprobe at 1) and a
/// current run (Iprobe at 1), in plots ac1, ac2 for the first ESR and Cc and so on, Cc running fastest. Tv =
/// -v(pg)/v(pg2) and Ti = -i(Vprobe)/(1 + i(Vprobe)) combine as T = (Tv Ti - 1)/(Tv + Ti + 2). Each pair writes its
/// T as magnitude in dB and phase in degrees. Neither the ESR nor Cc moves the operating point, so one run serves
/// them all.
pub fn loop_control(
    figures: &str,
    esr_values_ohm: &[f64],
    cc_values_farad: &[f64],
    (start_hz, stop_hz, per_decade): (f64, f64, u32),
) -> String {
    let mut control = format!(".control\nop\n{figures}");
    for (e, esr) in esr_values_ohm.iter().enumerate() {
        writeln!(control, "alter Resr = {esr:e}").unwrap();
        for (c, cc) in cc_values_farad.iter().enumerate() {
            let index = e * cc_values_farad.len() + c;
            writeln!(
                control,
                "alter Cc = {cc:e}\nalter @Vprobe[acmag] = 1\nalter @Iprobe[acmag] = 0\n\
                 ac dec {per_decade} {start_hz:e} {stop_hz:e}\nlet tv = -(v(pg2) + 1)/v(pg2)\n\
                 alter @Vprobe[acmag] = 0\nalter @Iprobe[acmag] = 1\n\
                 ac dec {per_decade} {start_hz:e} {stop_hz:e}\nlet ti = -i(Vprobe)/(1 + i(Vprobe))\n\
                 let t = (ac{voltage_plot}.tv*ti - 1)/(ac{voltage_plot}.tv + ti + 2)\nlet tmag = db(t)\n\
                 let tphase = 180/pi*cph(t)\nwrdata {} tmag tphase",
                loop_file(index),
                voltage_plot = 2 * index + 1
            )
            .unwrap();
        }
    }
    control.push_str(".endc\n.end\n");
    control
}

pub fn loop_file(index: usize) -> String {
    format!("loop_{index}.txt")
}

/// The loop gain as frequency, magnitude (dB) and phase (degrees), from `wrdata` columns.
pub fn read_loop(text: &str, path: &Path) -> Result<Vec<(f64, f64, f64)>> {
    paired_rows(text, path, "frequencies", |a, b| (a - b).abs() > 1e-6 * a.abs())
}

/// Two vectors as `wrdata` writes them, each behind its own copy of the scale: the scale and both values of every
/// row, refused where the two copies of the scale lie `apart` or fewer than two rows are found.
fn paired_rows(text: &str, path: &Path, what: &str, apart: fn(f64, f64) -> bool) -> Result<Vec<(f64, f64, f64)>> {
    let mut points = Vec::new();
    for (number, values) in number_rows(text, 1, path)? {
        let [scale, first, again, second] = values.as_slice() else {
            return Err(Error::in_file(path, format!("line {number} has {} columns, not 4", values.len())));
        };
        if apart(*scale, *again) {
            return Err(Error::in_file(path, format!("line {number} pairs two {what}")));
        }
        points.push((*scale, *first, *second));
    }
    if points.len() < 2 {
        return Err(Error::in_file(path, format!("fewer than two {what}")));
    }
    Ok(points)
}

/// Phase margin, gain margin and unity-gain frequency of a loop gain.
#[derive(Debug, Clone, Copy, PartialEq, serde::Serialize, serde::Deserialize)]
pub struct Margins {
    pub phase_margin_deg: f64,
    pub unity_gain_hz: f64,
    pub gain_margin_db: Option<f64>, // none where the phase never reaches -180 degrees above the crossing
    pub crossings: usize,
}

fn interpolate(a: (f64, f64, f64), b: (f64, f64, f64), level: f64, column: fn(&(f64, f64, f64)) -> f64) -> (f64, f64) {
    let t = (level - column(&a)) / (column(&b) - column(&a));
    let frequency = (a.0.ln() + t * (b.0.ln() - a.0.ln())).exp();
    (frequency, t)
}

/// The phase is first shifted by whole turns so that it starts within a half turn of zero, and a loop that then
/// starts more than 135 degrees from zero feeds back with the wrong sign and has no margin. Where the magnitude
/// crosses 0 dB more than once, the least margin over the crossings is taken and the UGF is the last crossing. A
/// loop that starts under 0 dB or never falls under it has no margin.
pub fn margins(points: &[(f64, f64, f64)]) -> Result<Margins> {
    let first = points.first().ok_or_else(|| Error::new("no loop gain points"))?;
    if first.1 <= 0.0 {
        return Err(Error::new(format!("the loop gain starts at {:.1} dB, under 0 dB", first.1)));
    }
    let turns = (first.2 / 360.0).round();
    let start = first.2 - 360.0 * turns;
    if start.abs() > 135.0 {
        return Err(Error::new(format!(
            "the loop gain starts at a phase of {start:.0} degrees, so the loop feeds back with the wrong sign"
        )));
    }
    let shifted: Vec<(f64, f64, f64)> = points.iter().map(|p| (p.0, p.1, p.2 - 360.0 * turns)).collect();

    let mut least: Option<f64> = None;
    let mut unity = None;
    let mut crossings = 0;
    for pair in shifted.windows(2) {
        let (a, b) = (pair[0], pair[1]);
        if (a.1 > 0.0) != (b.1 > 0.0) {
            let (frequency, t) = interpolate(a, b, 0.0, |p| p.1);
            let margin = 180.0 + a.2 + t * (b.2 - a.2);
            least = Some(least.map_or(margin, |m: f64| m.min(margin)));
            unity = Some(frequency);
            crossings += 1;
        }
    }
    let (Some(phase_margin_deg), Some(unity_gain_hz)) = (least, unity) else {
        return Err(Error::new("the loop gain never falls under 0 dB in the sweep"));
    };
    let gain_margin_db = shifted.windows(2).find(|pair| pair[0].2 > -180.0 && pair[1].2 <= -180.0).map(|pair| {
        let (_, t) = interpolate(pair[0], pair[1], -180.0, |p| p.2);
        -(pair[0].1 + t * (pair[1].1 - pair[0].1))
    });
    Ok(Margins { phase_margin_deg, unity_gain_hz, gain_margin_db, crossings })
}

// DC SWEEP OF VOUT

pub const SWEEP_FILE: &str = "sweep.txt";

/// VOUT held by Vhold and swept up from `from` to `to`: what the regulator pushes into the held VOUT (its capability
/// beyond its own VOUT-domain current) and the current in OVD1's sink, when the start-up is in the deck.
pub fn sweep_control(from_v: f64, to_v: f64, step_v: f64, with_startup: bool) -> String {
    let sink = if with_startup { "i(Vsink)" } else { "0*v(vout)" };
    format!(
        ".control\ndc Vhold {from_v} {to_v} {step_v}\nlet pushed_a = i(Vhold)\nlet sink_a = {sink}\n\
         wrdata {SWEEP_FILE} pushed_a sink_a\n.endc\n.end\n"
    )
}

/// VOUT, the current pushed into it and the sink's current at each point of the sweep.
pub fn read_sweep(text: &str, path: &Path) -> Result<Vec<(f64, f64, f64)>> {
    paired_rows(text, path, "sweep points", |a, b| (a - b).abs() > 1e-9)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_first_solve_crossing_is_read_or_refused() {
        let folder = Path::new("seed_run");
        let found = read_crossing("coarse = -1.157e-03\nfine = -1.273e-03\nfound = -1.27303e-03\n", folder).unwrap();
        assert_eq!(found, Ok(-1.27303e-3));
        // Just inside and at the value printed for no crossing
        assert_eq!(read_crossing("found = 8.99\n", folder).unwrap(), Ok(8.99));
        let lost = read_crossing("coarse = 2.9e-03\nfound = 9.000000e+00\n", folder).unwrap().unwrap_err();
        assert!(lost.contains("lost the crossing") && lost.contains("2.9 mV"), "{lost}");
        let none = read_crossing("found = -9.0\n", folder).unwrap().unwrap_err();
        assert!(none.contains("no fall"), "{none}");
        assert!(read_crossing("coarse = 2.9e-03\n", folder).is_err());
        assert!(read_crossing("found = x\n", folder).is_err());
    }

    /// A loop of DC gain `gain` with poles at the given frequencies, sampled 20 points a decade.
    fn poles(gain: f64, poles_hz: &[f64]) -> Vec<(f64, f64, f64)> {
        (0..=160)
            .map(|i| {
                let f = 10f64.powf(i as f64 / 20.0);
                let mut magnitude = 20.0 * gain.log10();
                let mut phase = 0.0;
                for p in poles_hz {
                    magnitude -= 10.0 * (1.0 + (f / p).powi(2)).log10();
                    phase -= (f / p).atan().to_degrees();
                }
                (f, magnitude, phase)
            })
            .collect()
    }

    #[test]
    fn two_poles_give_their_margin() {
        // 100/(1 + s/w)^2 crosses where (f/fp)^2 = 99, at 180 - 2 atan(9.95) = 11.48 degrees
        let found = margins(&poles(100.0, &[1e3, 1e3])).unwrap();
        assert!((found.phase_margin_deg - 11.48).abs() < 0.5, "{found:?}");
        assert!((found.unity_gain_hz / 9.95e3 - 1.0).abs() < 0.02, "{found:?}");
        assert_eq!(found.crossings, 1);
        assert!(found.gain_margin_db.is_none());
    }

    #[test]
    fn margins_just_above_and_under_45_degrees() {
        // One pole at 1 Hz and one at fp, gain 1e4: 45 degrees where fp = fc = 7071 Hz
        let above = margins(&poles(1e4, &[1.0, 7700.0])).unwrap();
        let under = margins(&poles(1e4, &[1.0, 6500.0])).unwrap();
        assert!(above.phase_margin_deg > 45.0 && above.phase_margin_deg < 49.0, "{above:?}");
        assert!(under.phase_margin_deg < 45.0 && under.phase_margin_deg > 41.0, "{under:?}");
    }

    #[test]
    fn a_shifted_phase_is_brought_back_by_whole_turns() {
        let mut points = poles(100.0, &[1e3, 1e3]);
        for p in points.iter_mut() {
            p.2 -= 360.0;
        }
        assert!((margins(&points).unwrap().phase_margin_deg - 11.48).abs() < 0.5);
    }

    #[test]
    fn the_least_margin_of_two_crossings_is_taken_in_either_order() {
        let dip = |low_first: bool| -> Vec<(f64, f64, f64)> {
            // 20 dB, a dip to -10 dB at 10 Hz, back to 10 dB, then down through 0 dB at 1 kHz
            let phases = if low_first { (-150.0, -100.0) } else { (-100.0, -150.0) };
            vec![
                (1.0, 20.0, -10.0),
                (5.0, 5.0, phases.0),
                (10.0, -10.0, phases.0),
                (50.0, 10.0, -90.0),
                (500.0, 5.0, phases.1),
                (1000.0, -5.0, phases.1),
            ]
        };
        for low_first in [true, false] {
            let found = margins(&dip(low_first)).unwrap();
            assert_eq!(found.crossings, 3);
            assert!((found.phase_margin_deg - 30.0).abs() < 1e-9, "{found:?}");
        }
    }

    #[test]
    fn a_loop_of_the_wrong_sign_has_no_margin() {
        // -480 with one pole and with two: the phase starts near 180 degrees
        for poles_hz in [&[10.0][..], &[10.0, 1e3][..]] {
            let mut points = poles(480.0, poles_hz);
            for p in points.iter_mut() {
                p.2 += 180.0;
            }
            assert!(margins(&points).is_err());
        }
    }

    #[test]
    fn a_loop_that_never_crosses_or_starts_under_0_db_has_no_margin() {
        assert!(margins(&poles(100.0, &[1e9])).is_err());
        assert!(margins(&poles(0.5, &[1e3])).is_err());
        assert!(margins(&[]).is_err());
    }

    #[test]
    fn loop_and_sweep_files_must_have_four_columns() {
        let path = Path::new("t");
        assert_eq!(read_loop("1 20 1 -10\n10 0 10 -90\n", path).unwrap().len(), 2);
        assert!(read_loop("1 20 1\n10 0 10\n", path).is_err());
        assert!(read_loop("1 20 2 -10\n10 0 10 -90\n", path).is_err());
        assert!(read_loop("1 x 1 -10\n", path).is_err());
        assert!(read_sweep("0.1 1e-3 0.1 0\n0.2 2e-3 0.2 0\n", path).is_ok());
        assert!(read_sweep("0.1 1e-3 0.1\n", path).is_err());
    }

    #[test]
    fn the_last_row_gives_vout_the_hold_and_nodesets_without_internal_nodes() {
        let path = Path::new("t");
        let seed = "v-sweep base vout n.xm1#DI vhold#branch\n1 1.8 1.801 0.1 1e-3\n2 1.8 1.802 0.2 -2e-9\n";
        let found = read_seed(seed, path).unwrap();
        assert_eq!(found.nodesets, ".nodeset v(vout) = 1.802\n");
        assert_eq!((found.vout_v, found.held_a), (1.802, -2e-9));
        assert!(read_seed("v-sweep vout vhold#branch\n", path).is_err());
        assert!(read_seed("v-sweep vout vhold#branch\n0 1.8 0 0.1\n", path).is_err());
        assert!(read_seed("v-sweep vout vhold#branch\n0 nan 0\n", path).is_err());
        assert!(read_seed("v-sweep vout vhold#branch\n0 volts 0\n", path).is_err());
        assert!(read_seed("v-sweep vout\n0 1.8\n", path).is_err());
        assert!(read_seed("v-sweep vhold#branch\n0 0\n", path).is_err());
    }
}
