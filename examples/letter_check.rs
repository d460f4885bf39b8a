use grip_rail::equations::{
    Divider, eq7_vout, lead_capacitance, letter_wiring, mixed_mode_vout, output_pole_hz, plain_lead_capacitance,
    ptat_multiplier, stage_gain, thermal_voltage, to_db,
};
use grip_rail::error::Result;
use grip_rail::kit;
use grip_rail::spice::{self, Run};
use std::path::Path;
use std::process::ExitCode;

// THE LETTER'S NUMBERS

const MIRROR_RATIO: f64 = 20.0;
const LOAD_FARAD: f64 = 2.2e-6;
const GATE_FARAD: f64 = 11e-12;
const DIVIDER: Divider = Divider { r1_ohm: 592e3, r2_ohm: 60e3, r3_ohm: 230e3 };
const OTA_POLE_HZ: f64 = 30e3;
const GM_RATIO: f64 = 1.0 / 8.0;
const VOUT_V: f64 = 4.0;
const TEMPERATURE_C: f64 = 27.0;
const Q3_CURRENT_A: f64 = 0.69e-6; // Table II

/// Load resistance, gmN4 and the letter's gain, output pole and gate pole (Table I).
const TABLE_ONE: [(f64, f64, f64, f64, f64); 2] =
    [(100.0, 7.7e-3, 23.0, 723.0, 115e6), (100e3, 31e-6, 35.0, 0.7, 676e3)];

fn main() -> ExitCode {
    match report() {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("letter_check: {error}");
            ExitCode::FAILURE
        }
    }
}

fn report() -> Result<()> {
    // TABLE I
    println!("## Table I\n");
    println!(
        "| R_L | gmN4 | Gain, letter | Gain, Eq. 1 | p_out, letter | p_out | gmP1 that p_gate implies | gm/ID of MP1 |"
    );
    println!("|---|---|---|---|---|---|---|---|");
    for (load, gm_n4, gain_db, pole_out, pole_gate) in TABLE_ONE {
        let gain = to_db(stage_gain(MIRROR_RATIO, gm_n4, load)?)?;
        let output = output_pole_hz(load, LOAD_FARAD)?;

        // The letter gives no gmP1, so it is taken from its own gate pole. MP1 carries 1/20 of VOUT / R_L.
        let gm_p1 = pole_gate * std::f64::consts::TAU * GATE_FARAD;
        let mp1_current = VOUT_V / load / MIRROR_RATIO;
        println!(
            "| {load} ohm | {:.3} mS | {gain_db} dB | {gain:.2} dB | {pole_out} Hz | {output:.4} Hz | {:.4} mS | {:.1} /V |",
            gm_n4 * 1e3,
            gm_p1 * 1e3,
            gm_p1 / mp1_current
        );
    }

    // LEAD COMPENSATION
    let plain = plain_lead_capacitance(DIVIDER.r1_ohm, OTA_POLE_HZ)?;
    let reduced = lead_capacitance(DIVIDER.r1_ohm, OTA_POLE_HZ, GM_RATIO)?;
    println!("\n## Lead capacitor for a 30 kHz zero with R1 = 592 kohm\n");
    println!("| Lead | Letter | Equations |");
    println!("|---|---|---|");
    println!("| Across R1 (Fig. 4) | about 4 pF | {:.3} pF |", plain * 1e12);
    println!("| On node N1, gQ4/gQ1 = 1/8 (Eq. 10) | about 0.5 pF | {:.3} pF |", reduced * 1e12);
    println!("| Ratio | 8 | {:.6} |", plain / reduced);

    // EQ. 7 WITH A SIMULATED VBE
    let deck_path = Path::new(env!("CARGO_MANIFEST_DIR")).join("studies/letter_vbe.sp");
    let deck = std::fs::read_to_string(&deck_path)
        .map_err(|e| grip_rail::error::Error::in_file(&deck_path, format!("cannot read: {e}")))?;
    let run = Run::new("build/runs/letter_vbe".into(), deck);
    let kit = spice::kit_root()?;
    let log = run.execute(&kit)?;
    let vbe1 = spice::figure(&spice::figures(&log, &run.folder)?, "vbe1", &run.folder)?;

    let vout = eq7_vout(vbe1, &DIVIDER, TEMPERATURE_C)?;
    let nf = kit::npn_emission_coefficient(&kit, "typ")?;
    let multiplier = ptat_multiplier(&letter_wiring())?;
    let vout_nf = mixed_mode_vout(vbe1, &DIVIDER, multiplier, nf, 8.0, TEMPERATURE_C, 0.0)?;
    let ptat = eq7_vout(0.0, &DIVIDER, TEMPERATURE_C)?;
    let needed = (VOUT_V - ptat) / (1.0 + DIVIDER.r1_ohm / DIVIDER.r3_ohm);
    let branch = thermal_voltage(TEMPERATURE_C)? * 8f64.ln() / DIVIDER.r2_ohm;
    let r1_current = vbe1 / DIVIDER.r3_ohm + multiplier * branch;
    println!("\n## Eq. 7 with the letter's resistors and the VBE of one npn13G2 unit\n");
    println!("| Figure | Value |");
    println!("|---|---|");
    println!("| Collector current of one Q1 unit (Table II, I_Q3) | {:.2} uA |", Q3_CURRENT_A * 1e6);
    println!("| VBE1, npn13G2 unit at tt, 27 C | {:.4} V |", vbe1);
    println!("| VOUT from Eq. 7 | {vout:.4} V |");
    println!("| VOUT in the letter | {VOUT_V} V |");
    println!("| Difference | {:+.1} % |", (vout / VOUT_V - 1.0) * 100.0);
    println!("| VBE1 that Eq. 7 needs for 4 V | {needed:.4} V |");
    println!("| I_R2 = VT ln 8 / R2 (Eq. 4) | {:.3} uA |", branch * 1e6);
    println!("| I_R1 from Eq. 7's terms | {:.2} uA |", r1_current * 1e6);
    println!("| I_R1 in Table II | 5.5 uA |");
    println!("| npn13G2's forward emission coefficient nf (hbt_typ) | {nf} |");
    println!("| VOUT from Eq. 7 with nf VT in place of VT | {vout_nf:.4} V |");
    Ok(())
}
