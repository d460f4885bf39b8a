use grip_rail::core::Segments;
use grip_rail::ecm::EcmDevices;
use grip_rail::ota::{Mos, OtaPoint, Point};
use grip_rail::pass::PassDevices;
use grip_rail::size::OtaCorner;
use grip_rail::size::leakage::{LeakageDeck, Leakages, check_leakage, leakage_deck, lowest_vctrl, read_leakage};
use grip_rail::spice::{self, Run};
use std::path::Path;

// Figures of the sizing report (its run leakage_ff_bcs_85): the lowest VCTRL at ff_bcs, 85 C, and MN1's bias diode
// and RB
const VCTRL_LOW_V: f64 = 0.112;
const BIAS_DIODE_LENGTH_UM: f64 = 60.0;
const RB_SEGMENTS: Segments = Segments { count: 8, length_um: 45.485, width_um: 0.5 };
const VIN_V: f64 = 3.6;
const VOUT_V: f64 = 1.8;

fn ecm_devices() -> EcmDevices {
    let (nmos, pmos) = ("sg13_hv_nmos", "sg13_hv_pmos");
    let mp3 = Mos::new(pmos, 2.0, 1.0);
    let mn3 = Mos::new(nmos, 4.0, 1.0);
    EcmDevices {
        mc: Mos::new(nmos, 0.3, 1.0),
        mp4: Mos::units(&mp3, 5),
        mn4: Mos::units(&mn3, 10),
        mp3,
        mn3,
        mn1: Mos::new(nmos, 40.0, 0.45),
        bias_diode: Mos::new(nmos, 0.3, BIAS_DIODE_LENGTH_UM),
        bias_resistor: RB_SEGMENTS,
    }
}

fn pass_devices(ecm: &EcmDevices) -> PassDevices {
    PassDevices {
        finger: Mos::new("sg13_hv_pmos", 10.0, 0.45),
        mp1_fingers: 2,
        mp2_fingers: 40,
        dead_zone_sink: Mos::units(&ecm.bias_diode, 2),
        dead_zone_mirror: Mos::new("sg13_hv_pmos", 4.0, 4.0),
    }
}

// THE MARGIN

#[test]
fn a_margin_just_under_three_is_refused_and_just_over_passes() {
    let leakage = 1e-7;
    let miss = check_leakage(leakage, 2.99 * leakage, 3.0).unwrap_err().to_string();
    assert!(miss.contains("I_off 2.9900e-7 A") && miss.contains("1.0000e-7 A"), "{miss}");
    assert!(check_leakage(leakage, 3.01 * leakage, 3.0).is_ok());
}

#[test]
fn a_dead_zone_current_that_is_no_number_or_zero_is_refused() {
    assert!(check_leakage(1e-7, f64::NAN, 3.0).is_err());
    assert!(check_leakage(1e-7, 0.0, 3.0).is_err());
    assert!(check_leakage(0.0, 0.0, 3.0).is_err());
    assert!(check_leakage(1e-7, -1e-6, 3.0).is_err());
}

#[test]
fn a_negative_or_missing_leakage_is_refused() {
    assert!(check_leakage(-1e-9, 1e-6, 3.0).is_err());
    assert!(check_leakage(f64::NAN, 1e-6, 3.0).is_err());
    assert!(check_leakage(f64::INFINITY, 1e-6, 3.0).is_err());
    assert!(check_leakage(1e-9, 1e-6, f64::NAN).is_err());
}

#[test]
fn each_leakage_takes_the_gain_that_follows_it() {
    let leakages = Leakages { mc_a: 1.0, mp4_a: 10.0, mn4_a: 100.0, dead_zone_a: 0.0 };
    assert_eq!(leakages.into_pass_gate(5.0, 10.0), 1.0 * 50.0 + 10.0 * 10.0 + 100.0);
    assert_eq!(leakages.into_pass_gate(10.0, 5.0), 1.0 * 50.0 + 10.0 * 5.0 + 100.0);
}

// THE LOWEST VCTRL

fn point(vdsat_v: f64) -> Point {
    Point {
        current_a: 1e-6,
        vgs_v: 0.5,
        gm_per_id_per_v: 2.0 / vdsat_v,
        gm_s: 0.0,
        gds_s: 0.0,
        gate_farad: 0.0,
        vdsat_v,
    }
}

fn ota_corner(corner: &str, temperature_c: i32, vdsat_v: f64) -> OtaCorner {
    let op = OtaPoint {
        n1_farad: 0.0,
        da_farad: 0.0,
        db_farad: 0.0,
        n1_v: 0.0,
        da_v: 0.0,
        db_v: 0.0,
        vbp_v: 0.0,
        sa1_v: 0.0,
        supply_a: 0.0,
        up_ohm: 1.0,
        down_ohm: 1.0,
    };
    OtaCorner {
        corner: corner.into(),
        temperature_c,
        run: String::new(),
        branch_a: 1e-6,
        op,
        pmos_mirror: point(0.1),
        nmos_mirror: point(vdsat_v),
        pmos_cascode: point(0.1),
        vout_v: 1.746,
        open: None,
        pmos_drain_v: 0.0,
        predicted_drain_v: 0.0,
        bias_current_a: 0.0,
        n1_pole_hz: 0.0,
        da_pole_hz: 0.0,
        db_pole_hz: 0.0,
        vb_pole_hz: 0.0,
        vctrl_max_v: 0.0,
        vctrl_min_v: 0.0,
    }
}

#[test]
fn the_lowest_vctrl_is_the_nmos_mirror_vdsat_of_its_own_corner() {
    let corners = [ota_corner("ff_bcs", 27, 0.05), ota_corner("ff_bcs", 85, 0.08)];
    assert!((lowest_vctrl(&corners, "ff_bcs", 85).unwrap() - 0.08).abs() < 1e-12);
    let reversed = [corners[1].clone(), corners[0].clone()];
    assert!((lowest_vctrl(&reversed, "ff_bcs", 85).unwrap() - 0.08).abs() < 1e-12);
    assert!((lowest_vctrl(&reversed, "ff_bcs", 27).unwrap() - 0.05).abs() < 1e-12);
}

#[test]
fn a_missing_or_broken_ota_corner_is_refused() {
    let corners = [ota_corner("ff_bcs", 27, 0.05)];
    assert!(lowest_vctrl(&corners, "ff_bcs", 85).is_err());
    assert!(lowest_vctrl(&[], "ff_bcs", 85).is_err());
    assert!(lowest_vctrl(&[ota_corner("ff_bcs", 85, f64::NAN)], "ff_bcs", 85).is_err());
}

// THE DECK'S READER

#[test]
fn a_garbled_or_missing_figure_fails_the_reader() {
    let folder = Path::new("leakage_run");
    let whole = "mc_a = 1e-9\nmp4_a = 1e-10\nmn4_a = 5e-11\ndead_zone_a = 2e-6\n";
    let read = read_leakage(whole, folder).unwrap();
    assert_eq!(read, Leakages { mc_a: 1e-9, mp4_a: 1e-10, mn4_a: 5e-11, dead_zone_a: 2e-6 });

    assert!(read_leakage("mc_a = 1e-9\nmp4_a = 1e-10\nmn4_a = 5e-11\n", folder).is_err());
    assert!(read_leakage(&whole.replace("2e-6", "2e-6x"), folder).is_err());
    assert!(read_leakage(&whole.replace("mn4_a = 5e-11", "mn4_a = nan"), folder).is_err());
    assert!(read_leakage(&whole.replace("mc_a = 1e-9", "mc_a = -1e-9"), folder).is_err());
    assert!(read_leakage(&format!("{whole}mc_a = 1e-9\n"), folder).is_err());
    assert!(read_leakage("", folder).is_err());
}

/// The leakage deck at ff, 85 C with VCTRL at its lowest.
fn ff_hot<'a>(ecm: &'a EcmDevices, pass: &'a PassDevices) -> LeakageDeck<'a> {
    LeakageDeck {
        process: "ff",
        res: "bcs",
        temperature_c: 85,
        vin_v: VIN_V,
        vctrl_v: VCTRL_LOW_V,
        vout_v: VOUT_V,
        ecm: &ecm,
        pass: &pass,
        kind: "rhigh",
    }
}

#[test]
fn the_deck_holds_mo2s_drain_a_volt_under_vin_at_the_corner() {
    let ecm = ecm_devices();
    let pass = pass_devices(&ecm);
    let deck = leakage_deck(&ff_hot(&ecm, &pass));
    for line in [".lib cornerMOShv.lib mos_ff", ".temp 85", "Voff doff 0 2.6", "Vmn4 dn4 0 1.8", "Vctrl vctrl 0 0.112"]
    {
        assert!(deck.lines().any(|l| l == line), "no line '{line}' in\n{deck}");
    }
}

// SECOND OPINION

fn kit() -> std::path::PathBuf {
    spice::kit_root().expect("PDK_ROOT must name the kit")
}

/// The buffer as it is wired, MC into MP3, MP4 into MN3, with MN4's drain held at VOUT.
fn chained_deck(ecm: &EcmDevices) -> String {
    format!(
        "MC, the ECM mirrors and MN4 chained, ff at 85 C\n.lib cornerMOShv.lib mos_ff\n.temp 85\n\n\
         Vin vin 0 {VIN_V}\nVctrl vctrl 0 {VCTRL_LOW_V}\nVmn4 dn4 0 {VOUT_V}\n{}\n{}\n{}\n{}\n{}\n\n\
         .control\nop\nlet mn4_a = -i(Vmn4)\nprint mn4_a\n.endc\n.end\n",
        ecm.mc.instance("mc", "ec", "vctrl", "0", "0"),
        ecm.mp3.instance("mp3", "ec", "ec", "vin", "vin"),
        ecm.mp4.instance("mp4", "e3", "ec", "vin", "vin"),
        ecm.mn3.instance("mn3", "e3", "e3", "0", "0"),
        ecm.mn4.instance("mn4", "dn4", "e3", "0", "0"),
    )
}

#[test]
fn the_budgets_leakage_agrees_with_the_chained_buffer_within_a_factor_of_two() {
    let folder = tempfile::tempdir().unwrap();
    let kit = kit();
    let ecm = ecm_devices();
    let pass = pass_devices(&ecm);

    let budget_deck = leakage_deck(&ff_hot(&ecm, &pass));
    let budget_run = Run::new(folder.path().join("budget"), budget_deck);
    let leakages = read_leakage(&budget_run.execute(&kit).unwrap(), &budget_run.folder).unwrap();
    let budget = leakages.into_pass_gate(5.0, 10.0);

    let chained = Run::new(folder.path().join("chained"), chained_deck(&ecm));
    let log = chained.execute(&kit).unwrap();
    let found = spice::figures(&log, &chained.folder).unwrap();
    let mn4 = spice::figure(&found, "mn4_a", &chained.folder).unwrap();

    assert!(mn4 > 0.5 * budget && mn4 < 2.0 * budget, "chained MN4 {mn4:e} A against a budget of {budget:e} A");
    assert!(leakages.dead_zone_a > 3.0 * budget, "{leakages:?}");
}
