use grip_rail::equations::{
    Branch, Divider, eq7_vout, gate_pole_hz, lead_capacitance, lead_zero_hz, letter_wiring, mixed_mode_vout,
    our_wiring, output_pole_hz, plain_lead_capacitance, plain_lead_zero_hz, ptat_multiplier, stage_gain,
    thermal_voltage, to_db,
};
use grip_rail::error::Result;
use std::fmt::Debug;

// HELPERS

const LETTER_DIVIDER: Divider = Divider { r1_ohm: 592e3, r2_ohm: 60e3, r3_ohm: 230e3 };
const LOAD_FARAD: f64 = 2.2e-6;
const GATE_FARAD: f64 = 11e-12;

fn assert_relative(value: f64, expected: f64, tolerance: f64) {
    let error = (value - expected).abs() / expected.abs();
    assert!(error < tolerance, "{value} against {expected}: relative error {error:e}");
}

fn assert_refused<T: Debug>(result: Result<T>, argument: &str) {
    let error = result.expect_err("the argument should have been refused");
    let text = format!("{error}");
    assert!(text.contains(argument), "'{text}' does not name {argument}");
}

fn divider(r1_ohm: f64, r2_ohm: f64, r3_ohm: f64) -> Divider {
    Divider { r1_ohm, r2_ohm, r3_ohm }
}

// TABLE I

#[test]
fn output_pole_matches_table_one() {
    assert_relative(output_pole_hz(100.0, LOAD_FARAD).unwrap(), 723.0, 0.005);
    assert_relative(output_pole_hz(100e3, LOAD_FARAD).unwrap(), 0.72, 0.005);
}

#[test]
fn stage_gain_matches_table_one() {
    let heavy = to_db(stage_gain(20.0, 7.7e-3, 100.0).unwrap()).unwrap();
    let light = to_db(stage_gain(20.0, 31e-6, 100e3).unwrap()).unwrap();
    assert!((heavy - 23.0).abs() < 1.0, "{heavy} dB at 100 ohm");
    assert!((light - 35.0).abs() < 1.0, "{light} dB at 100 kohm");
}

#[test]
fn gate_pole_matches_table_one() {
    // gmP1 = 2 pi CP f, with MP1 at 1/20 of 4 V / RL (2 mA and 2 uA), so gm/ID is 3.97 and 23.4 per volt
    let heavy = gate_pole_hz(7.948e-3, GATE_FARAD).unwrap();
    let light = gate_pole_hz(46.72e-6, GATE_FARAD).unwrap();
    assert_relative(heavy, 115e6, 0.005);
    assert_relative(light, 676e3, 0.005);
}

// LEAD COMPENSATION

#[test]
fn gm_ratio_of_one_eighth_cuts_cc_eightfold() {
    let r1 = LETTER_DIVIDER.r1_ohm;
    let zero = 30e3;

    // 1 / (2 pi 592 kohm 30 kHz) = 8.96143 pF, and 8.96143 pF / 8 = 1.12018 pF
    let plain = plain_lead_capacitance(r1, zero).unwrap();
    let reduced = lead_capacitance(r1, zero, 1.0 / 8.0).unwrap();
    assert_relative(plain, 8.96143e-12, 1e-5);
    assert_relative(reduced, plain / 8.0, 1e-12);

    assert_relative(lead_zero_hz(r1, reduced, 1.0 / 8.0).unwrap(), zero, 1e-12);
    assert_relative(plain_lead_zero_hz(r1, plain).unwrap(), zero, 1e-12);

    println!("letter, R1 = 592 kohm, OTA pole 30 kHz: Cc about 4 pF plain, about 0.5 pF with gQ4/gQ1 = 1/8");
    println!("equations: Cc = {:.3} pF plain, {:.3} pF with gQ4/gQ1 = 1/8", plain * 1e12, reduced * 1e12);
}

// OUTPUT VOLTAGE

#[test]
fn eq7_agrees_with_mixed_mode_form() {
    for temperature_c in [27.0, -40.0] {
        let printed = eq7_vout(0.6, &LETTER_DIVIDER, temperature_c).unwrap();
        let general = mixed_mode_vout(0.6, &LETTER_DIVIDER, 4.0, 1.0, 8.0, temperature_c, 0.0).unwrap();
        assert!((printed - general).abs() < 1e-12, "{printed} against {general} at {temperature_c} C");
    }
}

#[test]
fn multiplier_follows_from_wiring() {
    assert_relative(ptat_multiplier(&our_wiring(1, 8).unwrap()).unwrap(), 9.0 / 2.0, 1e-12);
    assert_relative(ptat_multiplier(&our_wiring(4, 8).unwrap()).unwrap(), 9.0 / 5.0, 1e-12);
    assert_relative(ptat_multiplier(&letter_wiring()).unwrap(), 4.0, 1e-12);
}

#[test]
fn eq7_matches_worked_value_for_letter_divider() {
    // 0.6 (1 + 592/230) + 4 (25.864926 mV) ln 8 (592/60) = 2.1443478 + 2.1226989 = 4.2670468 V
    let value = eq7_vout(0.6, &LETTER_DIVIDER, 27.0).unwrap();
    assert!((value - 4.267_046_8).abs() < 1e-6, "{value}");
}

#[test]
fn eq7_moves_when_r1_and_r3_are_swapped() {
    // 0.6 (1 + 230/592) + 4 (25.864926 mV) ln 8 (230/60) = 0.8331081 + 0.8246972 = 1.6578053 V
    let swapped = eq7_vout(0.6, &divider(230e3, 60e3, 592e3), 27.0).unwrap();
    assert!((swapped - 1.657_805_3).abs() < 1e-6, "{swapped}");
    assert!((swapped - 4.267_046_8).abs() > 1.0, "{swapped}");
}

#[test]
fn base_current_adds_its_drop_across_r1() {
    let ideal = mixed_mode_vout(0.6, &LETTER_DIVIDER, 4.5, 1.0, 8.0, 27.0, 0.0).unwrap();
    let loaded = mixed_mode_vout(0.6, &LETTER_DIVIDER, 4.5, 1.0, 8.0, 27.0, 50e-9).unwrap();
    assert!((loaded - ideal - 50e-9 * 592e3).abs() < 1e-12, "{ideal} and {loaded}");
}

#[test]
fn emission_coefficient_scales_the_ptat_term_only() {
    // VB (1 + R1/R3) stays, and 4.5 VT ln 8 R1/R2 grows by nf: 0.6 (1 + 592/230) = 2.1443478 V
    let ideal = mixed_mode_vout(0.6, &LETTER_DIVIDER, 4.5, 1.0, 8.0, 27.0, 0.0).unwrap();
    let real = mixed_mode_vout(0.6, &LETTER_DIVIDER, 4.5, 1.018, 8.0, 27.0, 0.0).unwrap();
    let divider_term = 0.6 * (1.0 + 592.0 / 230.0);
    assert_relative(real - divider_term, 1.018 * (ideal - divider_term), 1e-12);
}

// REFUSALS

#[test]
fn resistance_must_be_positive_and_finite() {
    assert_refused(output_pole_hz(0.0, LOAD_FARAD), "load_ohm");
    assert_refused(stage_gain(20.0, 7.7e-3, -100.0), "load_ohm");
    assert_refused(stage_gain(20.0, 7.7e-3, f64::INFINITY), "load_ohm");
    assert_refused(eq7_vout(0.6, &divider(f64::NAN, 60e3, 230e3), 27.0), "r1_ohm");
    assert_refused(eq7_vout(0.6, &divider(592e3, 0.0, 230e3), 27.0), "r2_ohm");
    assert_refused(mixed_mode_vout(0.6, &divider(592e3, 60e3, -230e3), 4.0, 1.0, 8.0, 27.0, 0.0), "r3_ohm");
    assert_refused(lead_zero_hz(-592e3, 0.5e-12, 0.125), "r1_ohm");
    assert_refused(plain_lead_capacitance(f64::NAN, 30e3), "r1_ohm");
}

#[test]
fn capacitance_must_be_positive_and_finite() {
    assert_refused(output_pole_hz(100.0, 0.0), "load_farad");
    assert_refused(gate_pole_hz(7.948e-3, -11e-12), "gate_farad");
    assert_refused(lead_zero_hz(592e3, f64::NAN, 0.125), "cc_farad");
    assert_refused(plain_lead_zero_hz(592e3, f64::INFINITY), "cc_farad");
}

#[test]
fn base_current_may_be_zero_but_not_negative_or_infinite() {
    assert!(mixed_mode_vout(0.6, &LETTER_DIVIDER, 4.0, 1.0, 8.0, 27.0, 0.0).is_ok());
    assert_refused(mixed_mode_vout(0.6, &LETTER_DIVIDER, 4.0, 1.0, 8.0, 27.0, -1e-9), "base_current_a");
    assert_refused(mixed_mode_vout(0.6, &LETTER_DIVIDER, 4.0, 1.0, 8.0, 27.0, f64::NAN), "base_current_a");
    assert_refused(mixed_mode_vout(0.6, &LETTER_DIVIDER, 4.0, 1.0, 8.0, 27.0, f64::INFINITY), "base_current_a");
}

#[test]
fn transconductance_must_be_positive_and_finite() {
    assert_refused(stage_gain(20.0, 0.0, 100.0), "gm_n4_s");
    assert_refused(gate_pole_hz(-7.948e-3, GATE_FARAD), "gm_p1_s");
    assert_refused(gate_pole_hz(f64::NAN, GATE_FARAD), "gm_p1_s");
    assert_refused(lead_zero_hz(592e3, 0.5e-12, 0.0), "gm_ratio");
    assert_refused(lead_capacitance(592e3, 30e3, -0.125), "gm_ratio");
    assert_refused(lead_capacitance(592e3, 30e3, f64::INFINITY), "gm_ratio");
}

#[test]
fn temperature_must_be_finite_and_above_absolute_zero() {
    assert_refused(thermal_voltage(-273.16), "temperature_c");
    assert_refused(thermal_voltage(f64::NAN), "temperature_c");
    assert_refused(thermal_voltage(f64::INFINITY), "temperature_c");
    assert_refused(eq7_vout(0.6, &LETTER_DIVIDER, -300.0), "temperature_c");
    assert_refused(mixed_mode_vout(0.6, &LETTER_DIVIDER, 4.0, 1.0, 8.0, f64::NEG_INFINITY, 0.0), "temperature_c");
}

#[test]
fn density_ratio_must_exceed_one() {
    for ratio in [1.0, 0.5, 0.0, -8.0, f64::NAN, f64::INFINITY] {
        assert_refused(mixed_mode_vout(0.6, &LETTER_DIVIDER, 4.0, 1.0, ratio, 27.0, 0.0), "density_ratio");
    }
}

#[test]
fn mirror_ratio_must_be_positive_and_finite() {
    for ratio in [0.0, -20.0, f64::NAN, f64::INFINITY] {
        assert_refused(stage_gain(ratio, 7.7e-3, 100.0), "mirror_ratio");
    }
}

#[test]
fn multiplier_must_be_positive_and_finite() {
    for multiplier in [0.0, -4.0, f64::NAN] {
        assert_refused(mixed_mode_vout(0.6, &LETTER_DIVIDER, multiplier, 1.0, 8.0, 27.0, 0.0), "multiplier");
    }
}

#[test]
fn emission_coefficient_must_be_positive_and_finite() {
    for emission in [0.0, -1.018, f64::NAN, f64::INFINITY] {
        assert_refused(mixed_mode_vout(0.6, &LETTER_DIVIDER, 4.5, emission, 8.0, 27.0, 0.0), "emission");
    }
}

#[test]
fn frequency_and_voltage_arguments_are_checked() {
    assert_refused(lead_capacitance(592e3, 0.0, 0.125), "zero_hz");
    assert_refused(plain_lead_capacitance(592e3, f64::NAN), "zero_hz");
    assert_refused(eq7_vout(f64::NAN, &LETTER_DIVIDER, 27.0), "vbe1_v");
    assert_refused(mixed_mode_vout(f64::INFINITY, &LETTER_DIVIDER, 4.0, 1.0, 8.0, 27.0, 0.0), "vb_v");
    assert_refused(to_db(0.0), "ratio");
}

#[test]
fn wiring_must_carry_current_through_both_resistors() {
    assert_refused(ptat_multiplier(&[]), "branches");

    let no_r2 = vec![
        Branch { device: "Q1".into(), units: 8.0, through_r1: true, through_r2: false },
        Branch { device: "Q3".into(), units: 1.0, through_r1: false, through_r2: false },
    ];
    assert_refused(ptat_multiplier(&no_r2), "branches");

    let no_r1 = vec![Branch { device: "Q4".into(), units: 1.0, through_r1: false, through_r2: true }];
    assert_refused(ptat_multiplier(&no_r1), "branches");

    let mut bad_units = letter_wiring();
    bad_units[0].units = 0.0;
    assert_refused(ptat_multiplier(&bad_units), "Q1");
    bad_units[0].units = -3.0;
    assert_refused(ptat_multiplier(&bad_units), "branches");
    bad_units[0].units = f64::NAN;
    assert_refused(ptat_multiplier(&bad_units), "Q1");

    assert_refused(our_wiring(0, 8), "ota_factor");
    assert_refused(our_wiring(4, 1), "ratio");
}
