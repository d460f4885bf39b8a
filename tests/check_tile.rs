use gds21::{GdsElement, GdsStrans, GdsStruct};
use grip_rail::check::{Report, check_cell, check_tile};
use grip_rail::layout::{
    ACTIV, CONT, CellBuilder, DeviceCell, DevicePin, LABEL, Layer, METAL1, METAL2, METAL3, PSD, Rect, VIA1, VIA2, VIA3,
    library, write_library,
};
use grip_rail::npn;
use grip_rail::place::{DUMMY, Device, Pattern, Placement, Site};
use std::collections::BTreeMap;
use std::path::Path;

mod common;
use common::{device_struct, unit};

// FIXTURES

fn npn_pins() -> BTreeMap<String, Vec<DevicePin>> {
    let unit = unit();
    BTreeMap::from([(unit.name.clone(), unit.pins)])
}

fn ptat(ratio: &[u32]) -> Placement {
    let names = vec!["Q3".to_string(), "Q4".to_string()];
    npn::placement("npn_ptat", "test", ratio, 1, 1, &names).unwrap()
}

fn draw(placement: &Placement) -> GdsStruct {
    npn::draw(placement, &unit(), Path::new("npn_unit.json")).unwrap().cell
}

fn check(cell: &GdsStruct, placement: &Placement) -> Report {
    check_cell(cell, placement, &npn_pins())
}

fn site(col: i64, row: i64) -> (i64, i64) {
    (col * npn::PITCH_X, row * npn::PITCH_Y)
}

fn rect_of(element: &GdsElement) -> Option<(Layer, Rect)> {
    match element {
        GdsElement::GdsBoundary(b) => Rect::from_points(&b.xy).map(|r| ((b.layer, b.datatype), r)),
        _ => None,
    }
}

/// True for a strap shape (Via1 up to Via3) that lies inside the outline of the unit at `at`.
fn strap_of(layer: Layer, r: &Rect, at: (i64, i64)) -> bool {
    let o = unit().bbox().shifted(at.0, at.1);
    [VIA1, METAL2, VIA2, METAL3, VIA3].contains(&layer) && r.x0 >= o.x0 && r.x1 <= o.x1 && r.y0 >= o.y0 && r.y1 <= o.y1
}

/// Two units trade places with their straps. The row lines stay where they are.
fn swap_units(cell: &GdsStruct, a: (i64, i64), b: (i64, i64)) -> GdsStruct {
    let mut swapped = cell.clone();
    for element in swapped.elems.iter_mut() {
        let Some((layer, r)) = rect_of(element) else { continue };
        let shift = if strap_of(layer, &r, a) {
            (b.0 - a.0, b.1 - a.1)
        } else if strap_of(layer, &r, b) {
            (a.0 - b.0, a.1 - b.1)
        } else {
            continue;
        };
        if let GdsElement::GdsBoundary(boundary) = element {
            for point in boundary.xy.iter_mut() {
                point.x += shift.0 as i32;
                point.y += shift.1 as i32;
            }
        }
    }
    swapped
}

fn with_unit_strans(cell: &GdsStruct, at: (i64, i64), strans: GdsStrans) -> GdsStruct {
    let mut cell = cell.clone();
    for element in cell.elems.iter_mut() {
        if let GdsElement::GdsStructRef(r) = element
            && (r.xy.x as i64, r.xy.y as i64) == at
        {
            r.strans = Some(strans.clone());
        }
    }
    cell
}

fn ring_contacts(cell: &GdsStruct) -> Vec<(usize, (i64, i64))> {
    cell.elems
        .iter()
        .enumerate()
        .filter_map(|(k, e)| rect_of(e).filter(|(layer, _)| *layer == CONT).map(|(_, r)| (k, r.centre())))
        .collect()
}

fn without_elements(cell: &GdsStruct, remove: &[usize]) -> GdsStruct {
    let mut cell = cell.clone();
    let mut k = 0;
    cell.elems.retain(|_| {
        k += 1;
        !remove.contains(&(k - 1))
    });
    cell
}

/// Index of the ring's left side (a tall rectangle) or bottom side (a wide one) on one layer.
fn ring_side(cell: &GdsStruct, layer: Layer, left: bool) -> usize {
    let sides =
        cell.elems.iter().enumerate().filter_map(|(k, e)| rect_of(e).filter(|(l, _)| *l == layer).map(|(_, r)| (k, r)));
    let chosen = if left {
        sides.filter(|(_, r)| r.y1 - r.y0 > r.x1 - r.x0).min_by_key(|(_, r)| r.x0)
    } else {
        sides.filter(|(_, r)| r.x1 - r.x0 > r.y1 - r.y0).min_by_key(|(_, r)| r.y0)
    };
    chosen.unwrap().0
}

fn shifted_element(cell: &GdsStruct, index: usize, dx: i32, dy: i32) -> GdsStruct {
    let mut cell = cell.clone();
    if let GdsElement::GdsBoundary(b) = &mut cell.elems[index] {
        b.xy.iter_mut().for_each(|p| {
            p.x += dx;
            p.y += dy;
        });
    }
    cell
}

fn with_rect(cell: &GdsStruct, layer: Layer, shape: Rect) -> GdsStruct {
    let mut builder = CellBuilder { cell: cell.clone() };
    builder.rect(layer, shape);
    builder.cell
}

/// One row of interdigitated fingers with a dummy at each end, inside a guard ring. Each finger's drain pin
/// (Metal2) is strapped up to a Metal3 line of its net, which carries the net's label.
fn finger_row(devices: &[&str]) -> (Placement, GdsStruct, BTreeMap<String, Vec<DevicePin>>) {
    let pitch = 1000;
    let net = |device: &str| match device {
        "MP1" => "D1",
        "MP2" => "D2",
        _ => "GND",
    };
    let line_y = |net: &str| match net {
        "D1" => 1000,
        "D2" => 1600,
        _ => -1000,
    };
    let sites: Vec<Site> = devices
        .iter()
        .enumerate()
        .map(|(col, device)| Site {
            row: 0,
            col: col as u32,
            device: device.to_string(),
            variant: "finger".into(),
            orientation: "R0".into(),
            x_nm: col as i64 * pitch,
            y_nm: 0,
        })
        .collect();
    let mut counts = BTreeMap::<String, u32>::new();
    for device in devices.iter().filter(|d| **d != DUMMY) {
        *counts.entry(device.to_string()).or_default() += 1;
    }
    let placement = Placement {
        cell: "pass".into(),
        command: "test".into(),
        pattern: Pattern::Row,
        ratio: vec![1, 4],
        units: 1,
        dummies: 1,
        rows: 1,
        cols: devices.len() as u32,
        pitch_x_nm: pitch,
        pitch_y_nm: 4000,
        ground: "GND".into(),
        devices: counts
            .into_iter()
            .map(|(name, units)| {
                let terminals = BTreeMap::from([("D".to_string(), net(&name).to_string())]);
                Device { name, units, terminals }
            })
            .collect(),
        variants: vec![grip_rail::place::Variant {
            name: "finger".into(),
            pcell: "pmosHV".into(),
            params: BTreeMap::new(),
        }],
        sites,
    };
    let width = (devices.len() as i64 - 1) * pitch;
    let mut cell = CellBuilder::new("pass");
    for site in &placement.sites {
        cell.instance("finger", site.x_nm, site.y_nm);
        let y = line_y(net(&site.device));
        cell.rect(METAL2, Rect::new(site.x_nm - 100, y.min(-100) - 100, site.x_nm + 100, y.max(100) + 100));
        cell.rect(VIA2, Rect::centred(site.x_nm, y, 190, 190));
    }
    for name in ["D1", "D2", "GND"] {
        let y = line_y(name);
        cell.rect(METAL3, Rect::new(-400, y - 150, width + 400, y + 150));
        cell.text(METAL3.0, -300, y, name);
    }
    npn::guard_ring(&mut cell, Rect::new(-1500, -2500, width + 1500, 2500)).unwrap();

    // Ground line down onto the ring's Metal1
    cell.rect(VIA2, Rect::centred(-300, line_y("GND"), 190, 190));
    cell.rect(METAL2, Rect::new(-400, -2900, -200, line_y("GND") + 100));
    cell.rect(VIA1, Rect::centred(-300, -2800, 190, 190));
    let pins = BTreeMap::from([(
        "finger".to_string(),
        vec![DevicePin { name: "D".into(), layer: METAL2.0, datatype: 2, box_nm: [-100, -100, 100, 100] }],
    )]);
    (placement, cell.cell, pins)
}

fn without_units_at(cell: &GdsStruct, x: i64) -> GdsStruct {
    let mut cell = cell.clone();
    cell.elems.retain(|e| !matches!(e, GdsElement::GdsStructRef(r) if r.xy.x as i64 == x));
    cell
}

fn failed(report: &Report) -> Vec<&str> {
    report.lines.iter().filter(|l| !l.pass).map(|l| l.rule).collect()
}

// CENTROID ARRAYS

#[test]
fn clean_centroid_array_passes() {
    let placement = ptat(&[1, 8]);
    let report = check(&draw(&placement), &placement);
    assert!(report.passed(), "{:?}", report.lines);
    assert_eq!(report.lines.len(), 6);
}

#[test]
fn removed_dummy_column_fails_neighbours() {
    let mut placement = ptat(&[1, 8]);
    let last = (placement.cols as i64 - 1) * placement.pitch_x_nm;
    let cell = without_units_at(&draw(&placement), last);

    // Dropped from the layout alone, the record still lists the column
    let report = check(&cell, &placement);
    assert_eq!(failed(&report), vec!["sites", "centroid", "neighbours"]);

    // Dropped by the tiler itself, so record and layout agree
    placement.sites.retain(|s| s.x_nm != last);
    let report = check(&cell, &placement);
    assert!(failed(&report).contains(&"neighbours"));
    assert!(report.line("neighbours").detail.starts_with("3 misses"), "{}", report.line("neighbours"));
}

#[test]
fn swap_within_the_centre_row_fails() {
    let placement = ptat(&[1, 8]);
    let cell = swap_units(&draw(&placement), site(2, 2), site(1, 2));
    let report = check(&cell, &placement);
    assert_eq!(failed(&report), vec!["devices", "centroid"]);
    let devices = report.line("devices");
    assert!(devices.detail.starts_with("2 misses"), "{devices}");
    assert!(devices.detail.contains("(6.700, 14.220) um is wired as Q3, the record places Q4 there"), "{devices}");
    let centroid = report.line("centroid");
    assert!(centroid.detail.starts_with("worst Q3 off the array centre by 6.700 um"), "{centroid}");
}

#[test]
fn swap_across_rows_fails() {
    let placement = ptat(&[1, 8]);
    let cell = swap_units(&draw(&placement), site(2, 2), site(2, 1));
    let report = check(&cell, &placement);
    assert_eq!(failed(&report), vec!["devices", "centroid"]);
    let devices = report.line("devices");
    assert!(devices.detail.contains("of the unit at (13.400, 7.110) um reaches no port"), "{devices}");
    assert!(report.line("centroid").detail.contains("no units of Q3"), "{}", report.line("centroid"));
}

#[test]
fn unit_wired_to_no_device_fails() {
    // The centre Q3 takes the emitter strap of the Q4 to its left, so it is wired C3, B3 and E4
    let placement = ptat(&[1, 8]);
    let clean = draw(&placement);
    let (centre, left) = (site(2, 2), site(1, 2));
    let emitter_strap =
        |r: &Rect, unit: (i64, i64)| r.centre().0 == unit.0 && (r.centre().1 - unit.1).abs() < npn::PITCH_Y / 2;
    let mut cell = clean.clone();
    cell.elems
        .retain(|e| !matches!(rect_of(e), Some((l, r)) if [METAL3, VIA3].contains(&l) && emitter_strap(&r, centre)));
    let borrowed: Vec<GdsElement> = clean
        .elems
        .iter()
        .filter(|e| matches!(rect_of(e), Some((l, r)) if [METAL3, VIA3].contains(&l) && emitter_strap(&r, left)))
        .cloned()
        .collect();
    assert_eq!(borrowed.len(), 2);
    for mut element in borrowed {
        if let GdsElement::GdsBoundary(b) = &mut element {
            b.xy.iter_mut().for_each(|p| p.x += npn::PITCH_X as i32);
        }
        cell.elems.push(element);
    }
    let report = check(&cell, &placement);
    let devices = report.line("devices");
    assert!(devices.detail.contains("(13.400, 14.220) um is wired B=B3 C=C3 E=E4, which is no device"), "{devices}");
    assert!(report.line("centroid").detail.contains("no units of Q3"), "{}", report.line("centroid"));
}

#[test]
fn stray_metal_across_two_pins_fails() {
    let placement = ptat(&[1, 8]);
    let clean = draw(&placement);
    let (x, y) = site(2, 2);

    // Metal1 from the centre unit's base pin up to its collector pin
    let cell = with_rect(&clean, METAL1, Rect::new(x - 150, y - 1200, x + 150, y + 1200));
    let devices = check(&cell, &placement).line("devices").clone();
    assert!(devices.detail.contains("reaches B3 and C3"), "{devices}");

    // Metal2 from the centre unit's emitter plate to the emitter of the Q4 on its left
    let cell = with_rect(&clean, METAL2, Rect::new(x - npn::PITCH_X, y, x, y + 200));
    let devices = check(&cell, &placement).line("devices").clone();
    assert!(devices.detail.contains("reaches E3 and E4"), "{devices}");
}

#[test]
fn scaled_unit_is_refused() {
    let placement = ptat(&[1, 8]);
    let clean = draw(&placement);
    for mag in [0.9, 2.0, 1.0] {
        let strans = GdsStrans { mag: Some(mag), ..Default::default() };
        let report = check(&with_unit_strans(&clean, site(2, 2), strans), &placement);
        let sites = report.line("sites");
        assert_eq!(sites.pass, mag == 1.0, "{sites}");
        if mag != 1.0 {
            assert!(sites.detail.contains(&format!("(13.400, 14.220) um scaled by {mag}")), "{sites}");
        }
    }
}

#[test]
fn turned_or_mirrored_unit_is_refused() {
    let placement = ptat(&[1, 8]);
    let clean = draw(&placement);
    for strans in
        [GdsStrans { angle: Some(180.0), ..Default::default() }, GdsStrans { reflected: true, ..Default::default() }]
    {
        let report = check(&with_unit_strans(&clean, site(1, 1), strans), &placement);
        assert!(report.line("sites").detail.contains("turned unit at (6.700, 7.110) um"), "{}", report.line("sites"));
    }
}

#[test]
fn routing_that_cannot_be_traced_fails() {
    let placement = ptat(&[1, 8]);
    let clean = draw(&placement);

    // A label beside its trunk names no net
    let mut cell = clean.clone();
    for element in cell.elems.iter_mut() {
        if let GdsElement::GdsTextElem(text) = element {
            text.xy.x += 5000;
        }
    }
    let report = check(&cell, &placement);
    assert!(report.line("devices").detail.contains("lies on no shape of its layer"), "{}", report.line("devices"));

    // A strap drawn as an L-shaped polygon is not read as a rectangle
    let mut cell = clean.clone();
    let strap = cell.elems.iter().position(|e| matches!(rect_of(e), Some((layer, _)) if layer == METAL3)).unwrap();
    if let GdsElement::GdsBoundary(b) = &mut cell.elems[strap] {
        let (x0, y0, x1, y1) = (b.xy[0].x, b.xy[0].y, b.xy[2].x, b.xy[2].y);
        b.xy = [
            (x0, y0),
            (x1, y0),
            (x1, y1),
            ((x0 + x1) / 2, y1),
            ((x0 + x1) / 2, (y0 + y1) / 2),
            (x0, (y0 + y1) / 2),
            (x0, y0),
        ]
        .iter()
        .map(|(x, y)| gds21::GdsPoint::new(*x, *y))
        .collect();
    }
    let report = check(&cell, &placement);
    assert!(report.line("devices").detail.contains("not a rectangle"), "{}", report.line("devices"));

    // No pins known for the unit's variant
    let report = check_cell(&clean, &placement, &BTreeMap::new());
    assert!(report.line("devices").detail.contains("no pins known"), "{}", report.line("devices"));
}

// GUARD RING

#[test]
fn each_ring_layer_with_a_side_removed_fails() {
    let placement = ptat(&[1, 8]);
    let clean = draw(&placement);
    for (layer, name) in [(ACTIV, "Activ"), (PSD, "pSD"), (METAL1, "Metal1")] {
        let side = clean.elems.iter().position(|e| matches!(rect_of(e), Some((l, _)) if l == layer)).unwrap();
        let report = check(&without_elements(&clean, &[side]), &placement);
        let ring = report.line("ring");
        assert!(!ring.pass && ring.detail.contains(&format!("{name} open")), "{ring}");
        assert!(failed(&report).iter().all(|rule| rule.starts_with("ring")), "{name}: {:?}", failed(&report));
    }

    // Contacts of the left side, corners included
    let contacts = ring_contacts(&clean);
    let left = contacts.iter().map(|(_, c)| c.0).min().unwrap();
    let side: Vec<usize> = contacts.iter().filter(|(_, c)| c.0 == left).map(|(k, _)| *k).collect();
    let report = check(&without_elements(&clean, &side), &placement);
    assert_eq!(failed(&report), vec!["ring contacts"]);
}

#[test]
fn ring_cut_off_from_ground_fails() {
    let placement = ptat(&[1, 8]);
    let clean = draw(&placement);
    let lowest_via = clean
        .elems
        .iter()
        .enumerate()
        .filter_map(|(k, e)| rect_of(e).filter(|(l, _)| *l == VIA1).map(|(_, r)| (k, r)))
        .min_by_key(|(_, r)| r.y0)
        .unwrap()
        .0;
    let report = check(&without_elements(&clean, &[lowest_via]), &placement);
    assert_eq!(failed(&report), vec!["ring"]);
    assert!(
        report.line("ring").detail.contains("ring Metal1 reaches no port, not GND alone"),
        "{}",
        report.line("ring")
    );
}

#[test]
fn ring_layers_that_slide_off_the_contacts_or_the_units_fail() {
    let placement = ptat(&[1, 8]);
    let clean = draw(&placement);

    // Left Metal1 side 1 um inward, still closed with the top and bottom sides
    let report = check(&shifted_element(&clean, ring_side(&clean, METAL1, true), 1000, 0), &placement);
    assert_eq!(failed(&report), vec!["ring contacts"]);
    assert!(
        report.line("ring contacts").detail.contains("is not wholly on Metal1"),
        "{}",
        report.line("ring contacts")
    );

    // Bottom pSD side 1.2 um up, so part of the ring's Activ is n+
    let report = check(&shifted_element(&clean, ring_side(&clean, PSD, false), 0, 1200), &placement);
    assert!(report.line("ring").detail.contains("lies outside pSD"), "{}", report.line("ring"));

    // Left Activ side 4.4 um inward, over the dummy column
    let report = check(&shifted_element(&clean, ring_side(&clean, ACTIV, true), 4400, 0), &placement);
    assert!(
        report.line("ring").detail.contains("Activ of the ring runs over the unit at (0.000,"),
        "{}",
        report.line("ring")
    );
}

#[test]
fn missing_ring_fails() {
    let placement = ptat(&[1, 8]);
    let mut cell = draw(&placement);
    cell.elems.retain(|e| !matches!(e, GdsElement::GdsBoundary(b) if (b.layer, b.datatype) == ACTIV));
    let report = check(&cell, &placement);
    assert_eq!(failed(&report), vec!["ring", "ring contacts"]);
    assert!(report.line("ring").detail.contains("no Activ ring"), "{}", report.line("ring"));
}

#[test]
fn one_ring_contact_removed_fails_with_its_place() {
    let placement = ptat(&[1, 8]);
    let clean = draw(&placement);
    let contacts = ring_contacts(&clean);
    let bottom = contacts.iter().map(|(_, c)| c.1).min().unwrap();
    let mut row: Vec<&(usize, (i64, i64))> = contacts.iter().filter(|(_, c)| c.1 == bottom).collect();
    row.sort_by_key(|(_, c)| c.0);
    let gone = row[10].0;
    let report = check(&without_elements(&clean, &[gone]), &placement);
    assert_eq!(failed(&report), vec!["ring contacts"]);
    let line = report.line("ring contacts");
    let place = |x: i64| format!("({:.3}, {:.3}) um", x as f64 / 1000.0, bottom as f64 / 1000.0);
    let gap = format!(
        "gap of {:.3} um between the contacts at {} and {}",
        (row[11].1.0 - row[9].1.0) as f64 / 1000.0,
        place(row[9].1.0),
        place(row[11].1.0)
    );
    assert!(line.detail.starts_with(&format!("1 misses, first: {gap}")), "{line}");
}

#[test]
fn ring_contact_moved_just_past_the_pitch_fails() {
    let (placement, cell, pins) = finger_row(&[DUMMY, "MP2", "MP1", "MP2", DUMMY]);
    assert!(check_cell(&cell, &placement, &pins).passed());
    let contacts = ring_contacts(&cell);
    let bottom = contacts.iter().map(|(_, c)| c.1).min().unwrap();
    let mut row: Vec<&(usize, (i64, i64))> = contacts.iter().filter(|(_, c)| c.1 == bottom).collect();
    row.sort_by_key(|(_, c)| c.0);
    assert_eq!(row[2].1.0 - row[1].1.0, 400, "the case needs a gap of exactly one pitch");
    for shift in [5, -5] {
        let mut moved = cell.clone();
        if let GdsElement::GdsBoundary(b) = &mut moved.elems[row[2].0] {
            b.xy.iter_mut().for_each(|p| p.x += shift);
        }
        let line = check_cell(&moved, &placement, &pins).line("ring contacts").clone();
        assert!(!line.pass && line.detail.contains("gap of 0.405 um"), "{shift}: {line}");
    }
}

// CENTROID LIMIT

/// Left column of the inner 3 x 3 to one device (3 units), the rest to the other (6 units).
fn split(placement: &Placement, left: &str, rest: &str) -> Placement {
    let mut placement = placement.clone();
    for site in placement.sites.iter_mut().filter(|s| s.device != DUMMY) {
        site.device = if site.col == 1 { left.into() } else { rest.into() };
    }
    for device in placement.devices.iter_mut() {
        device.units = if device.name == left { 3 } else { 6 };
    }
    placement
}

#[test]
fn worst_centroid_miss_is_named_in_both_orders() {
    for (left, rest) in [("Q3", "Q4"), ("Q4", "Q3")] {
        let placement = split(&ptat(&[1, 8]), left, rest);
        let report = check(&draw(&placement), &placement);
        let line = report.line("centroid");
        assert!(!line.pass);
        assert!(line.detail.starts_with(&format!("worst {left} off the array centre by 6.700 um")), "{line}");
    }
}

#[test]
fn centroid_miss_just_past_one_grid_step_fails() {
    let placement = ptat(&[1, 8]);
    let mut cell = draw(&placement);
    let centre = site(2, 2);
    for shift in [5, 10] {
        // The unit moves with its straps, so its wiring still reads
        let mut moved = cell.clone();
        let mut record = placement.clone();
        for element in moved.elems.iter_mut() {
            match element {
                GdsElement::GdsStructRef(r) if (r.xy.x as i64, r.xy.y as i64) == centre => r.xy.x += shift as i32,
                GdsElement::GdsBoundary(b)
                    if Rect::from_points(&b.xy).is_some_and(|r| strap_of((b.layer, b.datatype), &r, centre)) =>
                {
                    b.xy.iter_mut().for_each(|p| p.x += shift as i32);
                }
                _ => {}
            }
        }
        for site in record.sites.iter_mut().filter(|s| (s.x_nm, s.y_nm) == centre) {
            site.x_nm += shift;
        }
        let report = check(&moved, &record);
        assert!(report.line("devices").pass, "{}", report.line("devices"));
        let line = report.line("centroid").clone();
        assert_eq!(line.pass, shift == 5, "{line}");
    }
    cell.elems.clear();
    assert!(!check(&cell, &placement).passed());
}

// FINGER ROWS

#[test]
fn clean_row_passes() {
    let (placement, cell, pins) = finger_row(&[DUMMY, "MP2", "MP2", "MP1", "MP2", "MP2", DUMMY]);
    let report = check_cell(&cell, &placement, &pins);
    assert!(report.passed(), "{:?}", report.lines);
}

#[test]
fn removed_end_dummy_of_row_fails() {
    let (mut placement, cell, pins) = finger_row(&[DUMMY, "MP2", "MP2", "MP1", "MP2", "MP2", DUMMY]);
    let cell = without_units_at(&cell, 6000);
    placement.sites.retain(|s| s.x_nm != 6000);
    let report = check_cell(&cell, &placement, &pins);
    assert!(failed(&report).contains(&"neighbours"));
    assert!(report.line("neighbours").detail.contains("has none right"), "{}", report.line("neighbours"));
}

#[test]
fn row_centroid_limit_is_one_finger_pitch() {
    let (placement, cell, pins) = finger_row(&[DUMMY, "MP1", "MP2", "MP2", "MP2", "MP2", DUMMY]);
    let line = check_cell(&cell, &placement, &pins).line("centroid").clone();
    assert!(!line.pass && line.detail.starts_with("worst MP1 off the array centre by 2.000 um"), "{line}");
    let (mut placement, mut cell, pins) = finger_row(&[DUMMY, "MP2", "MP1", "MP2", "MP2", "MP2", DUMMY]);
    let line = check_cell(&cell, &placement, &pins).line("centroid").clone();
    assert!(line.pass, "{line}");

    // MP1 and its strap moved 5 nm further out, just past the limit
    for element in cell.elems.iter_mut() {
        match element {
            GdsElement::GdsStructRef(r) if r.xy.x == 2000 => r.xy.x -= 5,
            GdsElement::GdsBoundary(b) if b.xy[0].x == 1900 && b.layer == METAL2.0 => {
                b.xy.iter_mut().for_each(|p| p.x -= 5);
            }
            _ => {}
        }
    }
    placement.sites.iter_mut().filter(|s| s.x_nm == 2000).for_each(|s| s.x_nm -= 5);
    let report = check_cell(&cell, &placement, &pins);
    assert!(report.line("devices").pass, "{}", report.line("devices"));
    let line = report.line("centroid").clone();
    assert!(!line.pass && line.detail.starts_with("worst MP1 off the array centre by 1.005 um"), "{line}");
}

// FILES

fn write_case(folder: &Path, placement: &Placement, cells: Vec<GdsStruct>) -> (std::path::PathBuf, std::path::PathBuf) {
    let gds = folder.join("npn_ptat.gds");
    let record = folder.join("npn_ptat.json");
    write_library(&library(cells), &gds).unwrap();
    placement.write(&record).unwrap();
    (gds, record)
}

#[test]
fn pins_are_read_from_the_device_cell() {
    assert_eq!(DeviceCell::read_pins(&device_struct()).unwrap(), unit().pins);

    let mut unlabelled = device_struct();
    unlabelled.elems.retain(|e| !matches!(e, GdsElement::GdsTextElem(t) if t.string == "E"));
    assert!(DeviceCell::read_pins(&unlabelled).unwrap_err().contains("holds no label"));

    let mut doubled = device_struct();
    doubled.elems.push(GdsElement::GdsTextElem(gds21::GdsTextElem {
        string: "X".into(),
        layer: LABEL.0,
        texttype: LABEL.1,
        xy: gds21::GdsPoint::new(0, 0),
        ..Default::default()
    }));
    assert!(DeviceCell::read_pins(&doubled).unwrap_err().contains("holds labels"));
}

#[test]
fn clean_files_pass_through_check_tile() {
    let folder = tempfile::tempdir().unwrap();
    let placement = ptat(&[1, 8]);
    let (gds, record) = write_case(folder.path(), &placement, vec![draw(&placement), device_struct()]);
    let report = check_tile(&gds, Some(&record)).unwrap();
    assert!(report.passed(), "{:?}", report.lines);
}

#[test]
fn unknown_pattern_is_refused() {
    let folder = tempfile::tempdir().unwrap();
    let placement = ptat(&[1, 8]);
    let (gds, record) = write_case(folder.path(), &placement, vec![draw(&placement), device_struct()]);
    let text = std::fs::read_to_string(&record).unwrap().replace("\"centroid\"", "\"spiral\"");
    std::fs::write(&record, text).unwrap();
    let error = check_tile(&gds, Some(&record)).unwrap_err().to_string();
    assert!(error.contains("pattern") && error.contains("spiral"), "{error}");
}

#[test]
fn missing_or_garbled_inputs_are_refused() {
    let folder = tempfile::tempdir().unwrap();
    let placement = ptat(&[1, 8]);

    // No device cell beside the top cell
    let (gds, record) = write_case(folder.path(), &placement, vec![draw(&placement)]);
    let error = check_tile(&gds, Some(&record)).unwrap_err().to_string();
    assert!(error.contains("no cell npn13g2_le0p9u_we0p07u"), "{error}");

    let (gds, record) = write_case(folder.path(), &placement, vec![draw(&placement), device_struct()]);
    let missing = folder.path().join("nothing.gds");
    assert!(check_tile(&missing, Some(&record)).unwrap_err().to_string().contains("nothing.gds"));

    let garbled = folder.path().join("garbled.gds");
    std::fs::write(&garbled, b"\x00\x06\x00\x02\x00\x03not a stream").unwrap();
    assert!(check_tile(&garbled, Some(&record)).is_err());

    let truncated = folder.path().join("truncated.gds");
    let bytes = std::fs::read(&gds).unwrap();
    std::fs::write(&truncated, &bytes[..bytes.len() / 2]).unwrap();
    assert!(check_tile(&truncated, Some(&record)).is_err());

    std::fs::write(&record, "{\"cell\": \"npn_ptat\", \"pattern\": \"centroid\"").unwrap();
    assert!(check_tile(&gds, Some(&record)).unwrap_err().to_string().contains("npn_ptat.json"));

    std::fs::remove_file(&record).unwrap();
    assert!(check_tile(&gds, Some(&record)).is_err());
}
