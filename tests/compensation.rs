use grip_rail::size::compensation::{LoopPoint, check_floor, check_same_operating_point, choose};
use grip_rail::size::totals::{Quiescent, check_load_regulation, check_quiescent, load_regulation, saturation_margins};
use grip_rail::size::whole::Operating;
use grip_rail::whole_loop::Margins;

fn margins(degrees: f64) -> Option<Margins> {
    Some(Margins { phase_margin_deg: degrees, unity_gain_hz: 1e5, gain_margin_db: None, crossings: 1 })
}

fn operating(vds: [f64; 8]) -> Operating {
    let names = ["mc", "mp4", "mn4", "mn1", "mb3", "mo2", "mpbc2", "mna2"];
    Operating {
        vout_v: 1.8,
        vctrl_v: 1.0,
        pass_gate_v: 2.0,
        vin_a: 5e-3,
        sink_a: 0.0,
        saturation: names.iter().zip(vds).map(|(n, v)| (n.to_string(), v, 0.2)).collect(),
    }
}

fn point(corner: &str, by_cc: &[Option<f64>]) -> LoopPoint {
    LoopPoint {
        corner: corner.into(),
        temperature_c: 27,
        vin_v: 2.2,
        load_a: 5e-3,
        esr_ohm: 10e-3,
        operating: operating([0.5; 8]),
        margins: by_cc.iter().map(|m| m.and_then(margins)).collect(),
        run: format!("loop_{corner}"),
        seeded: false,
    }
}

// CC CHOICE

#[test]
fn the_cc_with_the_largest_worst_margin_is_chosen() {
    // Cc 0: worst 40 (b); Cc 1: worst 58 (a); Cc 2: worst 50 (b)
    let points = [point("a", &[Some(60.0), Some(58.0), Some(70.0)]), point("b", &[Some(40.0), Some(65.0), Some(50.0)])];
    let (index, worst, at) = choose(&points, 3).unwrap();
    assert_eq!((index, worst), (1, 58.0));
    assert!(at.starts_with("a,"), "{at}");

    // The same points in the other order
    let swapped = [points[1].clone(), points[0].clone()];
    assert_eq!(choose(&swapped, 3).unwrap().0, 1);
}

#[test]
fn a_cc_without_a_crossing_at_one_point_is_worst_there() {
    let points = [point("a", &[Some(80.0), Some(56.0)]), point("b", &[None, Some(57.0)])];
    let (index, worst, _) = choose(&points, 2).unwrap();
    assert_eq!((index, worst), (1, 56.0));
}

#[test]
fn no_points_or_no_cc_values_are_refused() {
    assert!(choose(&[], 3).is_err());
    assert!(choose(&[point("a", &[Some(60.0)])], 0).is_err());
}

#[test]
fn the_floor_refuses_just_under_and_passes_just_over() {
    let miss = check_floor(54.9, "ss_wcs, -40 C, 3.6 V", 55.0).unwrap_err().to_string();
    assert!(miss.contains("54.9") && miss.contains("ss_wcs, -40 C, 3.6 V"), "{miss}");
    assert!(check_floor(55.1, "tt", 55.0).is_ok());
    assert!(check_floor(f64::NAN, "tt", 55.0).is_err());
}

// QUIESCENT CURRENT

fn quiescent(at: &str, total_a: f64) -> Quiescent {
    Quiescent {
        at: at.into(),
        vin_v: 3.6,
        run: String::new(),
        seeded: false,
        r1_a: 0.0,
        ota_a: 0.0,
        mn1_bias_a: 0.0,
        detector_a: 0.0,
        mp1_a: 0.0,
        dead_zone_a: 0.0,
        buffer_a: 0.0,
        pull_up_a: 0.0,
        total_a,
        limit_a: 12e-6,
    }
}

#[test]
fn a_quiescent_current_just_over_the_row_is_refused_by_its_corner() {
    assert!(check_quiescent(&[quiescent("tt, 27 C", 11.9e-6), quiescent("ff_bcs, 85 C", 11.99e-6)]).is_ok());
    let miss = check_quiescent(&[quiescent("tt, 27 C", 11.9e-6), quiescent("ff_bcs, 85 C", 12.01e-6)]).unwrap_err();
    assert!(miss.to_string().contains("ff_bcs, 85 C"), "{miss}");
    assert!(check_quiescent(&[quiescent("tt, 27 C", f64::NAN)]).is_err());
}

// SATURATION

#[test]
fn the_least_saturation_margin_is_taken_and_refused_under_the_need() {
    let mut low = point("low", &[Some(60.0)]);
    low.operating = operating([0.5, 0.5, 0.299, 0.5, 0.5, 0.5, 0.5, 0.5]);
    let high = point("high", &[Some(60.0)]);
    for points in [vec![low.clone(), high.clone()], vec![high.clone(), low.clone()]] {
        let margins = saturation_margins(&points, 0.1).unwrap();
        let mn4 = margins.iter().find(|m| m.item == "mn4").unwrap();
        assert!(mn4.corner.starts_with("low") && (mn4.margin_v - 0.099).abs() < 1e-9, "{mn4:?}");
    }
    assert!(grip_rail::size::refuse_least("saturation", &saturation_margins(&[low.clone()], 0.1).unwrap()).is_err());
    low.operating = operating([0.5, 0.5, 0.301, 0.5, 0.5, 0.5, 0.5, 0.5]);
    assert!(grip_rail::size::refuse_least("saturation", &saturation_margins(&[low], 0.1).unwrap()).is_ok());
}

#[test]
fn a_point_without_a_device_figure_fails() {
    let mut bare = point("bare", &[Some(60.0)]);
    bare.operating.saturation.clear();
    assert!(saturation_margins(&[bare], 0.1).is_err());
    assert!(saturation_margins(&[], 0.1).is_err());
}

// ONE OPERATING POINT A RUN

#[test]
fn loop_gains_that_differ_at_1_hz_between_any_two_runs_fail_in_either_order() {
    let folder = std::path::Path::new("t");
    // Two ESR values over three Cc values, Cc running fastest
    let same = [91.0, 91.02, 90.95, 91.05, 91.0, 90.98];
    assert!(check_same_operating_point(&same, 3, folder).is_ok());
    for (index, off) in [(4, 0.11), (2, -0.11), (0, 0.11)] {
        let mut apart = same;
        apart[index] = 91.0 + off;
        assert!(check_same_operating_point(&apart, 3, folder).is_err(), "{apart:?}");
    }
    let mut low_first = same;
    low_first[0] = 38.0;
    assert!(check_same_operating_point(&low_first, 3, folder).is_err());
    let mut low_last = same;
    low_last[5] = 38.0;
    assert!(check_same_operating_point(&low_last, 3, folder).is_err());
    // One ESR over the Cc grid, as the search sweeps it
    assert!(check_same_operating_point(&[91.0, 91.0, 38.0], 3, folder).is_err());
    assert!(check_same_operating_point(&same[..5], 3, folder).is_err());
    assert!(check_same_operating_point(&same, 0, folder).is_err());
    assert!(check_same_operating_point(&[], 3, folder).is_err());
    let mut garbled = same;
    garbled[3] = f64::NAN;
    assert!(check_same_operating_point(&garbled, 3, folder).is_err());
}

// LOAD REGULATION

/// A point at one load with its VOUT.
fn loaded(corner: &str, load_a: f64, vout_v: f64) -> LoopPoint {
    let mut p = point(corner, &[Some(60.0)]);
    p.load_a = load_a;
    p.operating.vout_v = vout_v;
    p
}

#[test]
fn load_regulation_takes_the_worst_pair_in_either_order() {
    // 10 mV over 4.99 mA at a, 20 mV at b: 2.004 and 4.008 mV/mA
    let full = [loaded("a", 5e-3, 1.790), loaded("b", 5e-3, 1.780)];
    let least = [loaded("b", 10e-6, 1.800), loaded("a", 10e-6, 1.800)];
    let found = load_regulation(&full, &least, 4.1).unwrap();
    assert!((found.worst_v_per_a - 0.020 / 4.99e-3).abs() < 1e-9, "{found:?}");
    assert!(found.worst_at.starts_with("b,"), "{}", found.worst_at);
    let reversed = [full[1].clone(), full[0].clone()];
    assert!(load_regulation(&reversed, &least, 4.1).unwrap().worst_at.starts_with("b,"));
    assert!(check_load_regulation(&found).is_ok());
}

#[test]
fn load_regulation_just_past_the_row_is_a_miss() {
    // 4.01 mV/mA against 4 and 3.99 against 4
    let least = [loaded("a", 10e-6, 1.800)];
    let over = load_regulation(&[loaded("a", 5e-3, 1.800 - 4.01 * 4.99e-3 * 1e-3 * 1e3)], &least, 4.0).unwrap();
    assert!(check_load_regulation(&over).is_err(), "{over:?}");
    let under = load_regulation(&[loaded("a", 5e-3, 1.800 - 3.99 * 4.99e-3)], &least, 4.0).unwrap();
    assert!(check_load_regulation(&under).is_ok(), "{under:?}");
}

#[test]
fn load_regulation_without_a_pair_or_a_number_fails() {
    let full = [loaded("a", 5e-3, 1.790)];
    assert!(load_regulation(&full, &[loaded("b", 10e-6, 1.8)], 4.0).is_err());
    assert!(load_regulation(&full, &[], 4.0).is_err());
    assert!(load_regulation(&full, &[loaded("a", 10e-6, f64::NAN)], 4.0).is_err());
    assert!(load_regulation(&full, &[loaded("a", 5e-3, 1.8)], 4.0).is_err());
    let found = load_regulation(&full, &[loaded("a", 10e-6, 1.8), loaded("b", 5e-3, 1.8)], 4.0);
    assert!(found.is_ok());
}
