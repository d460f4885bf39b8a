use grip_rail::spice::{Run, kit_root};
use grip_rail::whole_loop::{loop_control, loop_file, margins, read_loop};
use std::fs;
use std::path::PathBuf;

fn kit() -> PathBuf {
    kit_root().unwrap_or_else(|e| panic!("no kit: {e}"))
}

/// A stand-in loop with the regulator's probe names: an inverting gain of 100 at pg2 and two RC poles back to pg.
/// The source side of the break has 1 kohm and the gate side 1 Mohm, so a plain voltage ratio would be loaded.
fn stand_in(pole_farad: f64) -> String {
    format!(
        "Two-pole stand-in of the regulator's loop\n\
         E1 o 0 pg2 0 -100\nR1 o o2 1k\nC1 o2 0 {pole_farad:e}\nE2 o3 0 o2 0 1\nR2 o3 pg 1k\nC2 pg 0 {pole_farad:e}\n\
         Vprobe pg pg2 dc 0 ac 1\nIprobe 0 pg2 dc 0 ac 0\nRin pg2 0 1meg\nCc cx 0 1p\nRcx cx 0 1\nResr cx 0 1\n"
    )
}

fn margins_of(deck: String, name: &str, values: &[f64]) -> Vec<Option<f64>> {
    let root = tempfile::tempdir().unwrap();
    let run = Run::new(root.path().join(name), deck);
    run.execute(&kit()).unwrap_or_else(|e| panic!("{e}"));
    (0..values.len())
        .map(|index| {
            let path = run.folder.join(loop_file(index));
            let text = fs::read_to_string(&path).unwrap();
            margins(&read_loop(&text, &path).unwrap()).ok().map(|m| m.phase_margin_deg)
        })
        .collect()
}

#[test]
fn the_probe_gives_a_two_pole_loop_its_hand_margin() {
    // 100/(1 + s/w)^2 with the poles of 1 kohm and 1 nF (159 kHz), about 1/(1 + 1e-3) of the gain lost to the
    // 1 Mohm load: (f/fp)^2 = 99 at the crossing, so the margin is 180 - 2 atan(9.95) = 11.48 degrees
    let control = loop_control("let vout = v(pg)\nprint vout\n", &[1.0], &[1e-12, 2e-12], (1e3, 1e8, 20));
    let found = margins_of(stand_in(1e-9) + &control, "two_pole", &[1e-12, 2e-12]);
    for margin in found {
        let margin = margin.expect("the stand-in crosses 0 dB");
        assert!((margin - 11.48).abs() < 1.0, "{margin}");
    }
}

#[test]
fn a_stand_in_that_never_crosses_has_no_margin() {
    // A gain of 0.5 around the loop starts under 0 dB
    let deck = stand_in(1e-9).replace("E1 o 0 pg2 0 -100", "E1 o 0 pg2 0 -0.5");
    let control = loop_control("let vout = v(pg)\nprint vout\n", &[1.0], &[1e-12], (1e3, 1e8, 20));
    assert_eq!(margins_of(deck + &control, "never", &[1e-12]), vec![None]);
}

#[test]
fn a_deck_that_cannot_run_fails() {
    let control = loop_control("let vout = v(nowhere)\nprint vout\n", &[1.0], &[1e-12], (1e3, 1e8, 20));
    let root = tempfile::tempdir().unwrap();
    let run = Run::new(root.path().join("broken"), stand_in(1e-9).replace("Vprobe", "Vmissing") + &control);
    assert!(run.execute(&kit()).is_err());
}
