use grip_rail::size::startup::{
    StartupCorner, check_hold, check_inrush, check_release, check_sink_off, full_load_level, release_level,
};

fn corner(name: &str, level: f64, release: f64) -> StartupCorner {
    StartupCorner {
        corner: name.into(),
        vin_v: 2.2,
        full_load_level_v: Some(level),
        release_v: release,
        least_held_a: 6e-3,
        least_held_at_v: 1.0,
        inrush_a: 30e-3,
        sink_in_band_a: 1e-12,
        runs: Vec::new(),
    }
}

// LEVELS FROM A SWEEP

#[test]
fn the_full_load_level_is_where_the_load_stays_carried_not_the_first_crossing() {
    // 5 mA is first reached at 1.0 V, lost again at 1.2 V and held from 1.3 V on
    let points =
        [(0.9, 1e-3, 0.0), (1.0, 6e-3, 0.0), (1.1, 6e-3, 0.0), (1.2, 4e-3, 0.0), (1.3, 6e-3, 0.0), (1.4, 7e-3, 0.0)];
    let level = full_load_level(&points, 5e-3).unwrap();
    assert!((level - 1.25).abs() < 1e-9, "{level}");
    let never = [(0.9, 1e-3, 0.0), (1.0, 2e-3, 0.0)];
    assert!(full_load_level(&never, 5e-3).is_err());
    assert!(full_load_level(&[(0.9, 1e-3, 0.0)], 5e-3).is_err());
}

#[test]
fn the_release_is_where_the_sink_stays_under_and_a_sink_that_stays_on_never_releases() {
    let points = [(1.2, 0.0, 1e-3), (1.3, 0.0, 0.5e-3), (1.4, 0.0, 0.1e-3), (1.5, 0.0, 1e-6)];
    let level = release_level(&points, 0.25e-3).unwrap();
    assert!((level - 1.3625).abs() < 1e-9, "{level}");
    let stuck = [(1.2, 0.0, 1e-3), (1.8, 0.0, 0.4e-3)];
    assert_eq!(release_level(&stuck, 0.25e-3).unwrap(), f64::INFINITY);
    assert!(check_release(&[corner("stuck", 1.2, f64::INFINITY)], 1.746, 0.1).is_err());
}

// THE RELEASE WINDOW

#[test]
fn a_release_just_inside_its_window_passes_and_just_outside_is_refused() {
    assert!(check_release(&[corner("tt", 1.2, 1.301)], 1.746, 0.1).is_ok());
    let low = check_release(&[corner("tt", 1.2, 1.299)], 1.746, 0.1).unwrap_err().to_string();
    assert!(low.contains("below the level at which the loop carries the full load"), "{low}");
    assert!(check_release(&[corner("tt", 1.2, 1.645)], 1.746, 0.1).is_ok());
    let high = check_release(&[corner("tt", 1.2, 1.647)], 1.746, 0.1).unwrap_err().to_string();
    assert!(high.contains("too near the band's bottom"), "{high}");
    assert!(check_release(&[corner("tt", 1.2, f64::NAN)], 1.746, 0.1).is_err());
}

#[test]
fn the_worse_of_two_missing_corners_is_named_in_either_order() {
    let (near, far) = (corner("near", 1.2, 1.28), corner("far", 1.2, 1.22));
    for corners in [[near.clone(), far.clone()], [far.clone(), near.clone()]] {
        let miss = check_release(&corners, 1.746, 0.1).unwrap_err().to_string();
        assert!(miss.starts_with("far"), "{miss}");
    }
}

// HOLD, INRUSH AND THE SINK IN REGULATION

#[test]
fn hold_inrush_and_sink_are_refused_just_past_their_bounds() {
    let mut c = corner("tt", 1.2, 1.4);
    assert!(check_hold(std::slice::from_ref(&c), 5e-3).is_ok());
    c.least_held_a = 4.99e-3;
    assert!(check_hold(std::slice::from_ref(&c), 5e-3).is_err());

    let mut c = corner("ff", 1.2, 1.4);
    c.inrush_a = 49.9e-3;
    assert!(check_inrush(std::slice::from_ref(&c), 50e-3).is_ok());
    c.inrush_a = 50.1e-3;
    assert!(check_inrush(std::slice::from_ref(&c), 50e-3).is_err());

    let mut c = corner("ss", 1.2, 1.4);
    c.sink_in_band_a = 3.9e-9;
    assert!(check_sink_off(std::slice::from_ref(&c), 4e-9).is_ok());
    c.sink_in_band_a = 4.1e-9;
    assert!(check_sink_off(std::slice::from_ref(&c), 4e-9).is_err());
    c.sink_in_band_a = f64::NAN;
    assert!(check_sink_off(std::slice::from_ref(&c), 4e-9).is_err());
}

// NETLIST

#[test]
fn the_detector_resistor_is_drawn_in_its_own_kind_and_the_inverter_drives_the_hold_switch() {
    use grip_rail::core::Segments;
    use grip_rail::ota::Mos;
    use grip_rail::startup::{StartupDevices, startup_netlist};

    let nmos = |w, l| Mos::new("sg13_hv_nmos", w, l);
    let chain = |count, length_um| Segments { count, length_um, width_um: 0.5 };
    let devices = StartupDevices {
        detector_nmos: nmos(0.3, 39.0),
        detector_resistor: chain(3, 40.0),
        detector_resistor_kind: "rppd".into(),
        inverter_pmos: Mos::new("sg13_hv_pmos", 0.5, 1.0),
        inverter_nmos: nmos(0.3, 2.0),
        hold_switch: nmos(0.3, 1.0),
        pull_up_resistor: chain(2, 50.0),
        sink: nmos(10.0, 1.0),
        sink_resistor: chain(1, 1.2),
    };
    let mut deck = String::new();
    startup_netlist(&mut deck, &devices, "rhigh");
    let lines: Vec<&str> = deck.lines().collect();
    let has = |start: &str| lines.iter().any(|l| l.starts_with(start));

    // The 39 um detector is past the PCell's 10 um, so it is a stack of four segments from sdet to ground
    assert!(has("xmsd sdet vout msd_n1 0 sg13_hv_nmos w=0.3u l=9.75u"), "{deck}");
    assert!(has("xmsd_4 msd_n3 vout 0 0 sg13_hv_nmos w=0.3u l=9.75u"), "{deck}");
    assert!(has("xmsip sinv sdet vout vout sg13_hv_pmos") && has("xmsin sinv sdet 0 0"), "{deck}");
    assert!(has("xmsh hold sinv 0 0") && has("xmsk sk hold ssk 0"), "{deck}");
    assert!(has("Vpull vin pu 0") && has("Vsink pg sk 0"), "{deck}");
    assert_eq!(lines.iter().filter(|l| l.starts_with("xrsd_") && l.contains(" rppd ")).count(), 3, "{deck}");
    assert!(lines.iter().filter(|l| l.starts_with("xrpu_") || l.starts_with("xrsk_")).all(|l| l.contains(" rhigh ")));
    assert!(has("xrsd_0 vout ") && lines.iter().any(|l| l.starts_with("xrsd_2 ") && l.contains(" sdet ")), "{deck}");
}
