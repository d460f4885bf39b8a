use grip_rail::core::{NPN_UNIT, Segments};
use grip_rail::equations::thermal_voltage;
use grip_rail::error::{Error, Result};
use grip_rail::kit::{
    HBT_CORNER_FILE, HBT_MODEL_FILE, ResistorLimits, TECH_FILE, npn_emission_coefficient, resistor_limits,
};
use grip_rail::size::digest;
use grip_rail::spice::{Run, kit_root, model_folder, number_rows};
use std::fmt::Debug;
use std::path::{Path, PathBuf};
use tempfile::TempDir;

// HELPERS

/// The kit under PDK_ROOT. A test that needs it fails when it is missing, never skips.
fn kit() -> PathBuf {
    kit_root().unwrap_or_else(|e| panic!("no kit: {e}"))
}

fn assert_refused<T: Debug>(result: Result<T>, names: &[&str]) {
    let error = result.expect_err("the input should have been refused");
    let text = format!("{error}");
    for name in names {
        assert!(text.contains(name), "'{text}' does not name {name}");
    }
}

/// A kit tree holding copies of the given kit files, each passed through its edit.
fn copied_kit(files: &[(&str, &dyn Fn(String) -> String)]) -> TempDir {
    let copy = tempfile::tempdir().unwrap();
    for (file, edit) in files {
        let source = kit().join(file);
        let text = String::from_utf8_lossy(&std::fs::read(&source).unwrap()).into_owned();
        let target = copy.path().join(file);
        std::fs::create_dir_all(target.parent().unwrap()).unwrap();
        std::fs::write(&target, edit(text)).unwrap();
    }
    copy
}

fn hbt_files(edit_model: &dyn Fn(String) -> String) -> TempDir {
    let corner = format!("libs.tech/ngspice/models/{HBT_CORNER_FILE}");
    let model = format!("libs.tech/ngspice/models/{HBT_MODEL_FILE}");
    copied_kit(&[(&corner, &|text| text), (&model, edit_model)])
}

/// Replaces text inside `.subckt npn13G2` only, so that the other devices in the file keep their own nf.
fn edit_npn13g2(text: &str, from: &str, to: &str) -> String {
    let start = text.find(".subckt npn13G2 ").expect("no .subckt npn13G2");
    let end = start + text[start..].find(".ends npn13G2").expect("no .ends npn13G2");
    let block = &text[start..end];
    assert!(block.contains(from), "npn13G2 holds no '{from}'");
    format!("{}{}{}", &text[..start], block.replacen(from, to, 1), &text[end..])
}

fn edit_once(text: &str, from: &str, to: &str) -> String {
    assert_eq!(text.matches(from).count(), 1, "'{from}' is not in the text exactly once");
    text.replacen(from, to, 1)
}

// EMISSION COEFFICIENT

#[test]
fn kit_gives_npn13g2_nf_at_every_corner() {
    for hbt in ["typ", "bcs", "wcs"] {
        let nf = npn_emission_coefficient(&kit(), hbt).unwrap_or_else(|e| panic!("{hbt}: {e}"));
        assert_eq!(nf, 1.018, "{hbt}");
    }
}

#[test]
fn corner_section_scales_a_quoted_nf() {
    let copy = copied_kit(&[
        (&format!("libs.tech/ngspice/models/{HBT_CORNER_FILE}"), &|text| {
            edit_once(&text, ".LIB hbt_wcs\n", ".LIB hbt_wcs\n.param vbic_nf = 1.01\n")
        }),
        (&format!("libs.tech/ngspice/models/{HBT_MODEL_FILE}"), &|text| {
            edit_npn13g2(&text, "+ nf = 1.018", "+ nf = '1.018*vbic_nf'")
        }),
    ]);
    let nf = npn_emission_coefficient(copy.path(), "wcs").unwrap();
    assert!((nf - 1.018 * 1.01).abs() < 1e-12, "{nf}");
    assert_refused(npn_emission_coefficient(copy.path(), "typ"), &[HBT_MODEL_FILE, "npn13G2.nf", "vbic_nf"]);
}

#[test]
fn npn13g2_without_nf_is_refused() {
    let copy = hbt_files(&|text| edit_npn13g2(&text, "+ nf = 1.018\n", ""));
    let path = model_folder(copy.path()).join(HBT_MODEL_FILE);
    assert_refused(npn_emission_coefficient(copy.path(), "typ"), &[&path.display().to_string(), "npn13G2.nf"]);
}

#[test]
fn garbled_nf_is_refused() {
    let copy = hbt_files(&|text| edit_npn13g2(&text, "+ nf = 1.018", "+ nf = 1.0x8"));
    let path = model_folder(copy.path()).join(HBT_MODEL_FILE);
    assert_refused(npn_emission_coefficient(copy.path(), "typ"), &[&path.display().to_string(), "npn13G2.nf", "1.0x8"]);
}

#[test]
fn missing_corner_section_and_kit_are_refused() {
    let path = model_folder(&kit()).join(HBT_CORNER_FILE);
    assert_refused(npn_emission_coefficient(&kit(), "nokit"), &[&path.display().to_string(), "hbt_nokit"]);
    let nowhere = tempfile::tempdir().unwrap();
    let missing = model_folder(&nowhere.path().join("nokit")).join(HBT_CORNER_FILE);
    assert_refused(
        npn_emission_coefficient(&nowhere.path().join("nokit"), "typ"),
        &[&missing.display().to_string(), "cannot read"],
    );
}

// GUMMEL SWEEP

const GUMMEL_FILE: &str = "gummel.txt";

/// Rows of VBE and IC from the sweep's `wrdata` file.
fn read_gummel(path: &Path) -> Result<Vec<(f64, f64)>> {
    let text = std::fs::read_to_string(path).map_err(|e| Error::in_file(path, format!("cannot read: {e}")))?;
    let rows = number_rows(&text, 1, path)?
        .into_iter()
        .map(|(line, values)| match values[..] {
            [vbe, ic] => Ok((vbe, ic)),
            _ => Err(Error::in_file(path, format!("line {line} holds {} numbers, not 2", values.len()))),
        })
        .collect::<Result<Vec<_>>>()?;
    if rows.len() < 2 {
        return Err(Error::in_file(path, "fewer than two sweep points"));
    }
    Ok(rows)
}

/// VBE where IC first rises through `current_a`, interpolated in log(IC) between the two points around it.
fn vbe_at(rows: &[(f64, f64)], current_a: f64, path: &Path) -> Result<f64> {
    let pair = rows
        .windows(2)
        .find(|pair| pair[0].1 < current_a && pair[1].1 >= current_a)
        .ok_or_else(|| Error::in_file(path, format!("the sweep never rises through {current_a:e} A")))?;
    let ((vbe_low, ic_low), (vbe_high, ic_high)) = (pair[0], pair[1]);
    if ic_low <= 0.0 {
        return Err(Error::in_file(path, format!("IC is {ic_low:e} A at {vbe_low} V, next to {current_a:e} A")));
    }
    let share = (current_a.ln() - ic_low.ln()) / (ic_high.ln() - ic_low.ln());
    Ok(vbe_low + share * (vbe_high - vbe_low))
}

fn gummel_deck() -> String {
    format!(
        "Forward Gummel sweep of one npn13G2 unit at 27 C\n\
         .lib cornerHBT.lib hbt_typ\n\
         .temp 27\n\n\
         Vc c 0 0.7\n\
         Vbe b 0 0.6\n\
         X1 c b 0 0 {NPN_UNIT}\n\n\
         .control\n\
         option numdgt=8\n\
         dc Vbe 0.3 0.9 1m\n\
         let ic = -i(Vc)\n\
         wrdata {GUMMEL_FILE} ic\n\
         .endc\n\
         .end\n"
    )
}

#[test]
fn gummel_slope_matches_the_read_nf() {
    let kit = kit();
    let nf = npn_emission_coefficient(&kit, "typ").unwrap();
    let folder = tempfile::tempdir().unwrap();
    let run = Run::new(folder.path().join("gummel"), gummel_deck());
    run.execute(&kit).unwrap();

    let path = run.folder.join(GUMMEL_FILE);
    let rows = read_gummel(&path).unwrap();
    let low = vbe_at(&rows, 1e-9, &path).unwrap();
    let high = vbe_at(&rows, 10e-6, &path).unwrap();
    let measured = (high - low) / 4.0;
    let expected = nf * thermal_voltage(27.0).unwrap() * 10f64.ln();
    let error = (measured - expected).abs() / expected;
    eprintln!("VBE {:.3} mV at 1 nA and {:.3} mV at 10 uA", low * 1e3, high * 1e3);
    eprintln!(
        "VBE per decade {:.3} mV from the sweep, {:.3} mV from nf = {nf} ({:.2} %)",
        measured * 1e3,
        expected * 1e3,
        error * 100.0
    );
    assert!(error < 0.02, "{measured} V against {expected} V per decade");
}

#[test]
fn gummel_reading_finds_the_crossings() {
    let path = Path::new("gummel.txt");
    let rows: Vec<(f64, f64)> = (0..=600)
        .map(|step| 0.3 + f64::from(step) * 1e-3)
        .map(|vbe| (vbe, 1e-12 * 10f64.powf((vbe - 0.3) / 0.06)))
        .collect();
    assert!((vbe_at(&rows, 1e-9, path).unwrap() - 0.48).abs() < 1e-9);
    assert!((vbe_at(&rows, 10e-6, path).unwrap() - 0.72).abs() < 1e-9);
}

#[test]
fn gummel_reading_refuses_bad_files() {
    let folder = tempfile::tempdir().unwrap();
    assert_refused(read_gummel(&folder.path().join("absent.txt")), &["absent.txt", "cannot read"]);

    let garbled = folder.path().join("garbled.txt");
    std::fs::write(&garbled, "0.300 1e-12\n0.301 1.0x8e-12\n").unwrap();
    assert_refused(read_gummel(&garbled), &["garbled.txt", "line 2"]);

    let short = folder.path().join("short.txt");
    std::fs::write(&short, "0.300 1e-12 5\n0.301 2e-12 5\n").unwrap();
    assert_refused(read_gummel(&short), &["short.txt", "line 1 holds 3 numbers"]);
}

#[test]
fn gummel_reading_never_extrapolates() {
    let path = Path::new("gummel.txt");
    let low_sweep = [(0.5, 1e-9), (0.6, 5e-8), (0.7, 9e-6)];
    assert_refused(vbe_at(&low_sweep, 10e-6, path), &["never rises through 1e-5"]);
    let high_sweep = [(0.5, 2e-9), (0.6, 1e-7), (0.7, 1e-5)];
    assert_refused(vbe_at(&high_sweep, 1e-9, path), &["never rises through 1e-9"]);
    let negative = [(0.3, -1e-12), (0.301, 2e-9)];
    assert_refused(vbe_at(&negative, 1e-9, path), &["IC is -1e-12 A"]);
}

// RESISTOR PCELL LIMITS

fn rhigh() -> ResistorLimits {
    resistor_limits(&kit(), "rhigh").unwrap()
}

fn segment(length_um: f64, width_um: f64) -> Segments {
    Segments { count: 4, length_um, width_um }
}

#[test]
fn kit_gives_rhigh_pcell_limits() {
    let limits = rhigh();
    assert_eq!(
        limits,
        ResistorLimits { min_length_um: 0.96, min_width_um: 0.5, max_length_um: 1000.0, max_width_um: 1000.0 }
    );
}

#[test]
fn segments_inside_the_limits_pass() {
    let limits = rhigh();
    for (length, width) in [(0.96, 0.5), (0.96e-6 * 1e6, 0.5e-6 * 1e6), (1000.0, 1000.0), (20.0, 0.5)] {
        limits.check("R2", &segment(length, width)).unwrap_or_else(|e| panic!("{length} x {width}: {e}"));
    }
}

#[test]
fn segments_past_each_limit_are_refused() {
    let limits = rhigh();
    let cases = [
        (0.955, 0.5, "a segment length of 0.955 um is under the least length the kit's PCell allows, 0.96 um"),
        (1000.005, 0.5, "a segment length of 1000.005 um is over the greatest length the kit's PCell allows, 1000 um"),
        (20.0, 0.495, "a segment width of 0.495 um is under the least width the kit's PCell allows, 0.5 um"),
        (20.0, 1000.005, "a segment width of 1000.005 um is over the greatest width the kit's PCell allows, 1000 um"),
    ];
    for (length, width, message) in cases {
        assert_refused(limits.check("PMOS drop", &segment(length, width)), &["PMOS drop: ", message]);
    }
}

fn tech_file(edit: &dyn Fn(String) -> String) -> TempDir {
    copied_kit(&[(TECH_FILE, edit)])
}

#[test]
fn tech_file_without_a_limit_is_refused() {
    let copy = tech_file(&|text| edit_once(&text, "\"rhigh_minL\": \"0.96u\",", ""));
    let path = copy.path().join(TECH_FILE);
    assert_refused(
        resistor_limits(copy.path(), "rhigh"),
        &[&path.display().to_string(), "pcells.rhigh_minL", "not set"],
    );
    resistor_limits(copy.path(), "rppd").unwrap();
}

#[test]
fn garbled_limit_is_refused() {
    let copy = tech_file(&|text| edit_once(&text, "\"rhigh_maxW\": \"1m\",", "\"rhigh_maxW\": \"1xm\","));
    let path = copy.path().join(TECH_FILE);
    assert_refused(resistor_limits(copy.path(), "rhigh"), &[&path.display().to_string(), "pcells.rhigh_maxW", "'1xm'"]);
}

#[test]
fn missing_tech_file_is_refused() {
    let nowhere = tempfile::tempdir().unwrap();
    let kit = nowhere.path().join("nokit");
    assert_refused(resistor_limits(&kit, "rhigh"), &[&kit.join(TECH_FILE).display().to_string(), "cannot read"]);
}

#[test]
fn greatest_width_under_the_least_is_refused() {
    let copy = tech_file(&|text| edit_once(&text, "\"rhigh_maxW\": \"1m\",", "\"rhigh_maxW\": \"0.495u\","));
    let path = copy.path().join(TECH_FILE);
    assert_refused(resistor_limits(copy.path(), "rhigh"), &[&path.display().to_string(), "pcells.rhigh_maxW"]);
    let copy = tech_file(&|text| edit_once(&text, "\"rhigh_maxW\": \"1m\",", "\"rhigh_maxW\": \"0.5u\","));
    assert_eq!(resistor_limits(copy.path(), "rhigh").unwrap().max_width_um, 0.5);
}

// MOS GATE LENGTH

/// The stack length that `Mos::instance` draws is the longest gate of the kit's hv PCells, read from its tech file
/// with the same reader as the resistors' limits.
#[test]
fn the_stacked_gate_is_the_hv_pcells_longest() {
    for pcell in ["nmosHV", "pmosHV"] {
        let limits = resistor_limits(&kit(), pcell).unwrap();
        assert_eq!(limits.max_length_um, grip_rail::ota::MAX_LENGTH_UM, "{pcell}");
    }
}

// FILES OF THE SEARCH'S DIGEST

#[test]
fn the_digest_reads_the_init_file_its_modules_and_every_included_model() {
    let kit = kit();
    let files = digest::kit_files(&kit).unwrap();
    for name in [
        "libs.tech/ngspice/.spiceinit",
        "libs.tech/ngspice/osdi/psp103.osdi",
        "libs.tech/ngspice/models/cornerMOShv.lib",
        "libs.tech/ngspice/models/sg13g2_moshv_mod.lib",
        "libs.tech/ngspice/models/sg13g2_moshv_parm.lib",
        "libs.tech/ngspice/models/cornerRES.lib",
        "libs.tech/ngspice/models/resistors_mod.lib",
        "libs.tech/ngspice/models/cornerHBT.lib",
        "libs.tech/ngspice/models/sg13g2_hbt_mod.lib",
        TECH_FILE,
    ] {
        assert!(files.contains(&kit.join(name)), "{name} is not among {files:?}");
    }
    assert!(!files.contains(&kit.join("libs.tech/ngspice/models/cornerMOSlv.lib")), "a library no deck names");
    let mut parts = digest::Parts::new();
    digest::kit(&mut parts, &kit).unwrap();
    assert_eq!(parts.digest().len(), 64);
}

#[test]
fn a_kit_without_a_file_that_a_corner_library_includes_is_refused() {
    let mut names: Vec<String> = ["psp103", "psp103_nqs", "r3_cmc", "mosvar"]
        .iter()
        .map(|m| format!("libs.tech/ngspice/osdi/{m}.osdi"))
        .collect();
    names.push("libs.tech/ngspice/.spiceinit".into());
    names.extend(digest::CORNER_FILES.iter().map(|f| format!("libs.tech/ngspice/models/{f}")));
    names.push(TECH_FILE.into());
    let same: &dyn Fn(String) -> String = &|text| text;
    let files: Vec<(&str, &dyn Fn(String) -> String)> = names.iter().map(|n| (n.as_str(), same)).collect();
    let partial = copied_kit(&files);
    let mut parts = digest::Parts::new();
    let error = digest::kit(&mut parts, partial.path()).unwrap_err();
    assert!(error.to_string().contains("_mod.lib"), "{error}");
}

#[test]
fn the_digest_names_ngspices_release() {
    let line = digest::ngspice_version().unwrap();
    assert!(line.starts_with("ngspice-") && !line.contains('*'), "{line}");
}
