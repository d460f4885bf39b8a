use grip_rail::gmid::Table;
use grip_rail::size::pass::{
    FloorPoint, MAX_FINGERS, check_floors, gate_for_current, hot_floor, pass_fingers, read_gate_sweep, round_up,
    table_current,
};
use grip_rail::spice::{Run, kit_root, number_rows};
use std::fmt::Write;
use std::fs;
use std::path::{Path, PathBuf};

// FIGURES OF THE STAGE'S RUN ON THE COMMITTED SPEC (target/pass_stage)

const VIN_V: f64 = 2.064;
const HELD_VOUT_V: f64 = 1.764;
const NEEDED_A: f64 = 5e-3 + 6.287e-6;
const HOT_FLOOR_AT_40_V: f64 = 0.5202913; // MP1 at 2 fingers, the first round
const HOT_FLOOR_AT_60_V: f64 = 0.6867343; // MP1 at 3 fingers, the chosen count
const CHOSEN_FINGERS: u32 = 60;

fn floor(corner: &str, temperature_c: i32, floor_v: f64, need_v: f64) -> FloorPoint {
    FloorPoint {
        corner: corner.into(),
        temperature_c,
        floor_v,
        vctrl_v: 1.6,
        pass_a: 7e-3,
        need_v,
        margin_v: need_v - floor_v,
        run: String::new(),
        seeded: false,
        need_run: String::new(),
    }
}

// FLOOR MARGIN

#[test]
fn a_floor_99_mv_under_its_need_is_refused_with_its_point() {
    let points = [floor("ss_wcs", -40, 0.5, 0.85), floor("ss_wcs", 85, 0.701, 0.8)];
    let message = check_floors(&points, 0.1).unwrap_err().to_string();
    assert!(message.contains("ss_wcs, 85 C"), "{message}");
    assert!(message.contains("0.701 V") && message.contains("0.800 V"), "{message}");
    assert!(message.contains("99 mV"), "{message}");
}

#[test]
fn a_floor_101_mv_under_its_need_passes() {
    let points = [floor("ss_wcs", -40, 0.5, 0.85), floor("ss_bcs", 85, 0.699, 0.8)];
    check_floors(&points, 0.1).unwrap();
}

#[test]
fn of_two_short_floors_the_worse_is_named_in_either_order() {
    let shallow = floor("ss_wcs", 85, 0.71, 0.8);
    let deep = floor("ss_bcs", -40, 0.75, 0.8);
    for points in [[shallow.clone(), deep.clone()], [deep.clone(), shallow.clone()]] {
        let message = check_floors(&points, 0.1).unwrap_err().to_string();
        assert!(message.contains("ss_bcs, -40 C") && message.contains("50 mV"), "{message}");
    }
}

#[test]
fn a_floor_that_is_not_a_number_is_refused() {
    let points = [floor("ss_wcs", 27, f64::NAN, 0.85), floor("ss_wcs", 85, 0.6, 0.85)];
    let message = check_floors(&points, 0.1).unwrap_err().to_string();
    assert!(message.contains("ss_wcs, 27 C"), "{message}");
    assert!(check_floors(&[floor("ss_wcs", 27, 0.5, f64::NAN)], 0.1).is_err());
    assert!(check_floors(&[], 0.1).is_err());
}

#[test]
fn the_hot_floor_is_the_greater_at_85_c_in_either_order() {
    let low = floor("ss_wcs", 85, 0.68, 0.86);
    let high = floor("ss_bcs", 85, 0.69, 0.86);
    let colder = floor("ss_wcs", 27, 0.75, 0.85);
    assert_eq!(hot_floor(&[low.clone(), high.clone(), colder.clone()]).unwrap(), 0.69);
    assert_eq!(hot_floor(&[colder.clone(), high, low.clone()]).unwrap(), 0.69);
    assert!(hot_floor(std::slice::from_ref(&colder)).is_err(), "no point at 85 C");
    assert!(hot_floor(&[low, floor("ss_bcs", 85, f64::NAN, 0.86)]).is_err());
}

// FINGER COUNT

// Currents in powers of two, so that the count comes out exact
const FINGER_A: f64 = 1.0 / 8192.0;
const FORTY_A: f64 = 1.0 / 256.0; // 1.25 x this over FINGER_A is 40 fingers

#[test]
fn an_exact_multiple_of_the_mirror_stays() {
    assert_eq!(pass_fingers(FORTY_A, FINGER_A, 1.25, 20).unwrap(), 40);
    assert_eq!(pass_fingers(10.0 * FORTY_A, FINGER_A, 1.25, 20).unwrap(), MAX_FINGERS);
}

#[test]
fn a_count_just_above_a_multiple_rounds_up_to_the_next() {
    assert_eq!(pass_fingers(FORTY_A * 1.001, FINGER_A, 1.25, 20).unwrap(), 60);
    assert_eq!(pass_fingers(FORTY_A * 0.999, FINGER_A, 1.25, 20).unwrap(), 40);
    assert_eq!(round_up(41, 20), 60);
    assert_eq!(round_up(40, 20), 40);
}

#[test]
fn a_count_over_400_fingers_is_refused() {
    let message = pass_fingers(10.0 * FORTY_A * 1.001, FINGER_A, 1.25, 20).unwrap_err().to_string();
    assert!(message.contains("cannot meet dropout at ss and 85 C"), "{message}");

    // 391 fingers pass the bare bound but round up to 420 with a 1:30 mirror
    let message = pass_fingers(9.775 * FORTY_A, FINGER_A, 1.25, 30).unwrap_err().to_string();
    assert!(message.contains("420"), "{message}");
}

#[test]
fn a_finger_current_that_is_not_a_number_is_refused() {
    assert!(pass_fingers(FORTY_A, f64::NAN, 1.25, 20).is_err());
    assert!(pass_fingers(FORTY_A, 0.0, 1.25, 20).is_err());
    assert!(pass_fingers(f64::INFINITY, FINGER_A, 1.25, 20).is_err());
    assert!(pass_fingers(FORTY_A, FINGER_A, 1.25, 0).is_err());
}

// THE NEED FROM A GATE SWEEP

fn sweep(name: &str) -> (String, PathBuf) {
    let path = PathBuf::from("tests/cases/pass").join(name);
    let text = fs::read_to_string(&path).unwrap();
    (text.lines().filter(|l| !l.starts_with('#')).collect::<Vec<_>>().join("\n"), path)
}

#[test]
fn the_need_lies_between_the_two_sweep_points_around_the_current() {
    let (text, path) = sweep("need_ss_wcs_85.txt");
    let points = read_gate_sweep(&text, &path).unwrap();
    let need = gate_for_current(&points, NEEDED_A).unwrap();

    // Between 0.862 V (5.01558 mA) and 0.864 V (4.98884 mA), by hand
    let by_hand = 0.862 + 0.002 * (5.01557768e-3 - NEEDED_A) / (5.01557768e-3 - 4.98883990e-3);
    assert!((need - by_hand).abs() < 1e-9, "{need} against {by_hand}");
    assert!((need - 0.8626950).abs() < 1e-6, "the stage's run read {need}");
}

#[test]
fn a_sweep_that_never_carries_the_current_fails() {
    let (text, path) = sweep("need_ss_wcs_85.txt");
    let points = read_gate_sweep(&text, &path).unwrap();
    assert!(gate_for_current(&points, 20e-3).is_err(), "never reaches 20 mA");
    assert!(gate_for_current(&points, 1e-3).is_err(), "never falls to 1 mA");
    let mut falling = points.clone();
    falling.reverse();
    assert!(gate_for_current(&falling, NEEDED_A).is_err());
    assert!(gate_for_current(&[(0.8, f64::NAN), (0.9, 4e-3)], NEEDED_A).is_err());
    assert!(gate_for_current(&points[..1], NEEDED_A).is_err());
}

#[test]
fn a_garbled_gate_sweep_fails() {
    let (text, path) = sweep("need_garbled.txt");
    assert!(read_gate_sweep(&text, &path).is_err());
    assert!(read_gate_sweep("0.86 5e-3 1\n", &path).is_err());
}

#[test]
fn the_table_current_is_read_at_its_rows_and_not_past_them() {
    let table = Table::read(Path::new("tests/cases/gmid/sg13_hv_pmos/l0p45u_ss_85.csv")).unwrap();
    let row = table.rows.iter().find(|r| (r.vgs_v - 1.0).abs() < 1e-9).unwrap();
    let current = table_current(&table, 1.0, 10.0).unwrap();
    assert!((current / (row.id_per_w_a_per_m * 10e-6) - 1.0).abs() < 1e-9, "{current}");
    let last = table.rows.last().unwrap().vgs_v;
    assert!(table_current(&table, last + 0.01, 10.0).is_none());
}

// SECOND OPINIONS

/// The kit under PDK_ROOT. A test that needs it fails when it is missing, never skips.
fn kit() -> PathBuf {
    kit_root().unwrap_or_else(|e| panic!("no kit: {e}"))
}

fn printed(log: &str, name: &str) -> f64 {
    let line = log.lines().find_map(|l| l.strip_prefix(&format!("{name} = "))).unwrap_or_else(|| panic!("{log}"));
    line.trim().parse().unwrap()
}

/// MP2 whole with its gate at the hot floor, the drain stepped down from VIN: the |VDS| at which it first carries the
/// needed current.
fn vds_for_need(fingers: u32, gate_v: f64) -> f64 {
    let folder = tempfile::tempdir().unwrap();
    let deck = format!(
        "MP2 at {fingers} fingers, ss at 85 C\n.lib cornerMOShv.lib mos_ss\n.temp 85\n\
         Vs s 0 {VIN_V}\nVg g 0 {gate_v}\nVd d 0 {VIN_V}\n\
         xmp2 d g s s sg13_hv_pmos w={}u l=0.45u ng={fingers}\n\
         .control\ndc Vd {VIN_V} 1.5 -0.001\nlet drain_a = i(Vd)\nwrdata drain.txt drain_a\n.endc\n.end\n",
        10 * fingers
    );
    let run = Run::new(folder.path().join("mp2"), deck);
    run.execute(&kit()).unwrap();
    let path = run.folder.join("drain.txt");
    let rows = number_rows(&fs::read_to_string(&path).unwrap(), 1, &path).unwrap();
    let (drain_v, _) = rows
        .iter()
        .map(|(_, v)| (v[0], v[1]))
        .find(|(_, current)| *current >= NEEDED_A)
        .unwrap_or_else(|| panic!("{fingers} fingers never carry {NEEDED_A} A"));
    VIN_V - drain_v
}

#[test]
fn mp2_carries_the_need_within_the_dropout_at_the_hot_floor() {
    for (fingers, gate_v) in [(40, HOT_FLOOR_AT_40_V), (CHOSEN_FINGERS, HOT_FLOOR_AT_60_V)] {
        let vds = vds_for_need(fingers, gate_v);
        eprintln!("{fingers} fingers, gate at {gate_v} V: {NEEDED_A:.4e} A at |VDS| {:.0} mV", vds * 1e3);
        assert!(vds <= 0.3, "{fingers} fingers need {vds} V");
    }
}

/// The buffer's stack as `size_ecm` sized it, MP1 at 3 fingers and the ideal VCTRL that the floor run printed.
fn ecm_floor(temperature_c: i32, vctrl_v: f64) -> f64 {
    let mut deck = format!(
        "ECM stack and MP1 at the floor, ss_wcs at {temperature_c} C\n.lib cornerMOShv.lib mos_ss\n\
         .lib cornerRES.lib res_wcs\n.temp {temperature_c}\n\
         Vin vin 0 {VIN_V}\nVout vout 0 {HELD_VOUT_V}\nVctrl vctrl 0 {vctrl_v}\n\
         xmc ec vctrl 0 0 sg13_hv_nmos w=0.3u l=1u ng=1\n\
         xmp3 ec ec vin vin sg13_hv_pmos w=2u l=1u ng=1\n\
         xmp4 e3 ec vin vin sg13_hv_pmos w=10u l=1u ng=5\n\
         xmn3 e3 e3 0 0 sg13_hv_nmos w=4u l=1u ng=1\n\
         xmn4 d4 e3 0 0 sg13_hv_nmos w=40u l=1u ng=10\n\
         xmn1 pg vbc d4 0 sg13_hv_nmos w=40u l=0.45u ng=4\n\
         xmb1 vbc vbc bm 0 sg13_hv_nmos w=0.4u l=1u ng=1\n\
         xmb2 bm bm 0 0 sg13_hv_nmos w=0.4u l=1u ng=1\n\
         xmp1 pg pg vin vin sg13_hv_pmos w=30u l=0.45u ng=3\n"
    );

    // RB: 14 segments of rhigh, 46.6 um by 0.5 um
    for index in 0..14 {
        let from = if index == 0 { "vout".to_string() } else { format!("rb{index}") };
        let to = if index == 13 { "vbc".to_string() } else { format!("rb{}", index + 1) };
        writeln!(deck, "xrb{index} {from} {to} 0 rhigh w=0.5u l=46.6u").unwrap();
    }
    deck.push_str(".control\nop\nlet floor_v = v(pg)\nprint floor_v\n.endc\n.end\n");

    let folder = tempfile::tempdir().unwrap();
    let log = Run::new(folder.path().join("ecm"), deck).execute(&kit()).unwrap();
    printed(&log, "floor_v")
}

#[test]
fn the_ecm_stack_alone_gives_the_whole_regulators_floor() {
    // Floor and VCTRL of pass_floor_1_ss_wcs_85 and pass_floor_1_ss_wcs_m40
    for (temperature_c, vctrl_v, whole_v) in [(85, 1.635007, 0.6867343), (-40, 1.691422, 0.5060572)] {
        let alone = ecm_floor(temperature_c, vctrl_v);
        eprintln!("ss_wcs, {temperature_c} C: stack alone {alone:.4} V, whole regulator {whole_v:.4} V");
        assert!((alone - whole_v).abs() < 20e-3, "{temperature_c} C: {alone} against {whole_v}");
    }
}
