use gds21::{GdsElement, GdsStruct};
use grip_rail::check::{Report, check_cell, check_tile};
use grip_rail::layout::{ACTIV, CellBuilder, DeviceCell, Rect, library, write_library};
use grip_rail::npn;
use grip_rail::place::{DUMMY, Device, Pattern, Placement, Site};
use std::collections::BTreeMap;
use std::path::Path;

// FIXTURES

/// Outline and pins of the default npn13G2, copied from the output of layout/devices.py
const NPN_UNIT: &str = include_str!("cases/npn13g2_le0p9u_we0p07u.json");

fn ptat(ratio: &[u32]) -> Placement {
    let names = vec!["Q3".to_string(), "Q4".to_string()];
    npn::placement("npn_ptat", "test", ratio, 1, 1, &names).unwrap()
}

fn draw(placement: &Placement) -> GdsStruct {
    let device: DeviceCell = serde_json::from_str(NPN_UNIT).unwrap();
    npn::draw(placement, &device, Path::new("npn_unit.json")).unwrap().cell
}

/// One row of interdigitated fingers with a dummy at each end, inside a guard ring.
fn finger_row(devices: &[&str]) -> (Placement, GdsStruct) {
    let pitch = 1000;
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
        devices: counts.into_iter().map(|(name, units)| Device { name, units, terminals: BTreeMap::new() }).collect(),
        variants: vec![grip_rail::place::Variant {
            name: "finger".into(),
            pcell: "pmosHV".into(),
            params: BTreeMap::new(),
        }],
        sites,
    };
    let mut cell = CellBuilder::new("pass");
    for site in &placement.sites {
        cell.instance("finger", site.x_nm, site.y_nm);
    }
    npn::guard_ring(&mut cell, Rect::new(-1500, -2500, (devices.len() as i64 - 1) * pitch + 1500, 2500));
    (placement, cell.cell)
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
    let report = check_cell(&draw(&placement), &placement);
    assert!(report.passed(), "{:?}", report.lines);
    assert_eq!(report.lines.len(), 4);
}

#[test]
fn removed_dummy_column_fails_neighbours() {
    let mut placement = ptat(&[1, 8]);
    let last = (placement.cols as i64 - 1) * placement.pitch_x_nm;
    let cell = without_units_at(&draw(&placement), last);

    // Dropped from the layout alone, the record still lists the column
    let report = check_cell(&cell, &placement);
    assert_eq!(failed(&report), vec!["sites", "centroid", "neighbours"]);

    // Dropped by the tiler itself, so record and layout agree
    placement.sites.retain(|s| s.x_nm != last);
    let report = check_cell(&cell, &placement);
    assert!(failed(&report).contains(&"neighbours"));
    assert!(report.line("neighbours").detail.starts_with("3 misses"), "{}", report.line("neighbours"));
}

#[test]
fn open_guard_ring_fails() {
    let placement = ptat(&[1, 8]);
    let mut cell = draw(&placement);
    let side = cell
        .elems
        .iter()
        .position(|e| matches!(e, GdsElement::GdsBoundary(b) if (b.layer, b.datatype) == ACTIV))
        .unwrap();
    cell.elems.remove(side);
    let report = check_cell(&cell, &placement);
    assert_eq!(failed(&report), vec!["ring"]);
}

#[test]
fn missing_ring_fails() {
    let placement = ptat(&[1, 8]);
    let mut cell = draw(&placement);
    cell.elems.retain(|e| !matches!(e, GdsElement::GdsBoundary(b) if (b.layer, b.datatype) == ACTIV));
    assert_eq!(failed(&check_cell(&cell, &placement)), vec!["ring"]);
}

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
    let placement = ptat(&[1, 8]);
    let cell = draw(&placement);
    for (left, rest) in [("Q3", "Q4"), ("Q4", "Q3")] {
        let report = check_cell(&cell, &split(&placement, left, rest));
        let line = report.line("centroid");
        assert!(!line.pass);
        assert!(line.detail.starts_with(&format!("worst {left} off the array centre by 6.700 um")), "{line}");
    }
}

#[test]
fn centroid_miss_just_past_one_grid_step_fails() {
    let placement = ptat(&[1, 8]);
    let mut cell = draw(&placement);
    let centre = (2 * npn::PITCH_X, 2 * npn::PITCH_Y);
    for shift in [5, 10] {
        let mut moved = cell.clone();
        let mut record = placement.clone();
        for element in moved.elems.iter_mut() {
            if let GdsElement::GdsStructRef(r) = element {
                if (r.xy.x as i64, r.xy.y as i64) == centre {
                    r.xy.x += shift as i32;
                }
            }
        }
        for site in record.sites.iter_mut().filter(|s| (s.x_nm, s.y_nm) == centre) {
            site.x_nm += shift;
        }
        let line = check_cell(&moved, &record).line("centroid").clone();
        assert_eq!(line.pass, shift == 5, "{line}");
    }
    cell.elems.clear();
    assert!(!check_cell(&cell, &placement).passed());
}

// FINGER ROWS

#[test]
fn clean_row_passes() {
    let (placement, cell) = finger_row(&[DUMMY, "MP2", "MP2", "MP1", "MP2", "MP2", DUMMY]);
    let report = check_cell(&cell, &placement);
    assert!(report.passed(), "{:?}", report.lines);
}

#[test]
fn removed_end_dummy_of_row_fails() {
    let (mut placement, cell) = finger_row(&[DUMMY, "MP2", "MP2", "MP1", "MP2", "MP2", DUMMY]);
    let cell = without_units_at(&cell, 6000);
    placement.sites.retain(|s| s.x_nm != 6000);
    let report = check_cell(&cell, &placement);
    assert!(failed(&report).contains(&"neighbours"));
    assert!(report.line("neighbours").detail.contains("has none right"), "{}", report.line("neighbours"));
}

#[test]
fn row_centroid_limit_is_one_finger_pitch() {
    let (placement, cell) = finger_row(&[DUMMY, "MP1", "MP2", "MP2", "MP2", "MP2", DUMMY]);
    let line = check_cell(&cell, &placement).line("centroid").clone();
    assert!(!line.pass && line.detail.starts_with("worst MP1 off the array centre by 2.000 um"), "{line}");
    let (mut placement, mut cell) = finger_row(&[DUMMY, "MP2", "MP1", "MP2", "MP2", "MP2", DUMMY]);
    let line = check_cell(&cell, &placement).line("centroid").clone();
    assert!(line.pass, "{line}");

    // MP1 moved 5 nm further out, just past the limit
    for element in cell.elems.iter_mut() {
        if let GdsElement::GdsStructRef(r) = element {
            if r.xy.x == 2000 {
                r.xy.x -= 5;
            }
        }
    }
    placement.sites.iter_mut().filter(|s| s.x_nm == 2000).for_each(|s| s.x_nm -= 5);
    let line = check_cell(&cell, &placement).line("centroid").clone();
    assert!(!line.pass && line.detail.starts_with("worst MP1 off the array centre by 1.005 um"), "{line}");
}

// FILES

fn write_case(folder: &Path, placement: &Placement, cell: GdsStruct) -> (std::path::PathBuf, std::path::PathBuf) {
    let gds = folder.join("npn_ptat.gds");
    let record = folder.join("npn_ptat.json");
    write_library(&library(vec![cell]), &gds).unwrap();
    placement.write(&record).unwrap();
    (gds, record)
}

#[test]
fn clean_files_pass_through_check_tile() {
    let folder = tempfile::tempdir().unwrap();
    let placement = ptat(&[1, 8]);
    let (gds, record) = write_case(folder.path(), &placement, draw(&placement));
    assert!(check_tile(&gds, Some(&record)).unwrap().passed());
}

#[test]
fn unknown_pattern_is_refused() {
    let folder = tempfile::tempdir().unwrap();
    let placement = ptat(&[1, 8]);
    let (gds, record) = write_case(folder.path(), &placement, draw(&placement));
    let text = std::fs::read_to_string(&record).unwrap().replace("\"centroid\"", "\"spiral\"");
    std::fs::write(&record, text).unwrap();
    let error = check_tile(&gds, Some(&record)).unwrap_err().to_string();
    assert!(error.contains("pattern") && error.contains("spiral"), "{error}");
}

#[test]
fn missing_or_garbled_inputs_are_refused() {
    let folder = tempfile::tempdir().unwrap();
    let placement = ptat(&[1, 8]);
    let (gds, record) = write_case(folder.path(), &placement, draw(&placement));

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
