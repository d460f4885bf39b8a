use crate::error::{Error, Result};
use crate::layout::*;
use crate::place::{ArrayRequest, DUMMY, Placement, Variant, centroid_placement};
use std::collections::BTreeMap;
use std::path::Path;

// NPN13G2 UNIT

/// Outline of the default npn13G2 PCell (le = 0.9u). Units abut at this pitch, and the kit's DRC accepts it.
pub const PITCH_X: i64 = 6700;
pub const PITCH_Y: i64 = 7110;
pub const PINS: [&str; 3] = ["C", "B", "E"];

pub fn unit_variant() -> Variant {
    let mut params = BTreeMap::new();
    params.insert("Nx".to_string(), serde_json::json!(1));
    params.insert("le".to_string(), serde_json::json!("0.9u"));
    params.insert("we".to_string(), serde_json::json!("0.07u"));
    Variant { name: "npn13g2_le0p9u_we0p07u".into(), pcell: "npn13G2".into(), params }
}

/// Centroid placement of npn13G2 units, with the substrate and the dummies on GND.
pub fn placement(
    cell: &str,
    command: &str,
    ratio: &[u32],
    units: u32,
    dummies: u32,
    names: &[String],
) -> Result<Placement> {
    centroid_placement(&ArrayRequest {
        cell,
        command,
        ratio,
        units,
        dummies,
        names,
        variant: unit_variant(),
        pitch_x_nm: PITCH_X,
        pitch_y_nm: PITCH_Y,
        pins: &PINS,
        ground: "GND",
    })
}

/// Area of the drawn array with its trunks and guard ring, as `draw` lays it out, in um2.
pub fn footprint_um2(placement: &Placement) -> f64 {
    let nets = placement.ports(&PINS).len() as i64;
    let width = i64::from(placement.cols) * placement.pitch_x_nm
        + TRUNK_GAP
        + LINE_PITCH * (nets - 1)
        + LINE / 2
        + 2 * (RING_GAP + RING);
    let height = i64::from(placement.rows) * placement.pitch_y_nm + 2 * (RING_GAP + RING);
    width as f64 * height as f64 * 1e-6
}

// WIRING RULES
// Each value names the kit rule that bounds it. A test reads the rules from the kit's sg13g2_tech_mod.json.

const GRID: i64 = 5; // grid
const VIA: i64 = 190; // V1_a, Vn_a
const ENCLOSURE: i64 = 50; // V1_c1, Vn_c1, drawn on all four sides
const STRAP: i64 = VIA + 2 * ENCLOSURE; // Metal3 strap and Metal2 pads
const PAD_LENGTH: i64 = 530; // Mn_d, the area of a pad STRAP wide
const LINE: i64 = 300; // Mn_a, Metal4 row lines and Metal3 trunks
const LINE_PITCH: i64 = 800;
const TIGHT_LINE_PITCH: i64 = 520; // Mn_b beside a LINE-wide line, for many nets a row
const TRUNK_GAP: i64 = 1200;
const RING_GAP: i64 = 1000;
const RING: i64 = 600; // Act_a and M1_a, and Cnt_c and M1_c1 around a centred contact
const RING_IMPLANT: i64 = 200; // pSD_c
const CONTACT: i64 = 160; // Cnt_a
const CONTACT_SPACE: i64 = 180; // Cnt_b

/// Strap column of each pin inside the unit, so the three Metal3 straps never meet.
fn strap_x(pin: &str) -> i64 {
    match pin {
        "C" => -600,
        "E" => 0,
        _ => 600,
    }
}

/// Draws the tiled array from its placement record alone, with its straps, row lines, trunks, ring and ports.
pub fn draw(placement: &Placement, device: &DeviceCell, device_path: &Path) -> Result<CellBuilder> {
    let unit = device.bbox();
    if unit.x1 - unit.x0 > placement.pitch_x_nm || unit.y1 - unit.y0 > placement.pitch_y_nm {
        return Err(Error::in_file(
            device_path,
            format!(
                "device {} ({} x {} nm) does not fit the record's pitch ({} x {} nm)",
                device.name,
                unit.x1 - unit.x0,
                unit.y1 - unit.y0,
                placement.pitch_x_nm,
                placement.pitch_y_nm
            ),
        ));
    }
    let nets = placement.ports(&PINS);
    // Row lines centred on the unit, as far apart as the row allows
    let count = nets.len() as i64;
    let room = placement.pitch_y_nm - LINE - TIGHT_LINE_PITCH;
    let line_pitch = if count > 1 { (room / (count - 1) / 10 * 10).min(LINE_PITCH) } else { LINE_PITCH };
    if line_pitch < TIGHT_LINE_PITCH {
        return Err(Error::new(format!("{count} row lines do not fit in one unit row of {} nm", placement.pitch_y_nm)));
    }
    let first_line = snap((unit.y0 + unit.y1) / 2 - line_pitch * (count - 1) / 2);
    let line_y = |net: &str| first_line + line_pitch * nets.iter().position(|n| n == net).unwrap() as i64;

    let mut cell = CellBuilder::new(&placement.cell);
    let mut row_nets: BTreeMap<u32, Vec<String>> = BTreeMap::new();
    let mut array = None::<Rect>;

    // UNITS AND STRAPS
    for site in &placement.sites {
        cell.instance(&site.variant, site.x_nm, site.y_nm);
        let outline = unit.shifted(site.x_nm, site.y_nm);
        array = Some(array.map_or(outline, |a| a.union(&outline)));
        let terminals = if site.device == DUMMY {
            None
        } else {
            Some(
                placement
                    .devices
                    .iter()
                    .find(|d| d.name == site.device)
                    .ok_or_else(|| Error::new(format!("site device {} is not in the record", site.device)))?,
            )
        };
        for pin in PINS {
            let net = match terminals {
                Some(device) => device.terminals[pin].clone(),
                None => placement.ground.clone(),
            };
            let (shape, pin_box) = device.pin(pin, device_path)?;
            strap(&mut cell, shape.layer, pin_box, strap_x(pin), line_y(&net), (site.x_nm, site.y_nm))?;
            let list = row_nets.entry(site.row).or_default();
            if !list.contains(&net) {
                list.push(net);
            }
        }
    }
    let array = array.ok_or_else(|| Error::new("placement record has no sites"))?;

    // ROW LINES AND TRUNKS
    let trunk_x = |net: &str| array.x1 + TRUNK_GAP + LINE_PITCH * nets.iter().position(|n| n == net).unwrap() as i64;
    let row_y = |row: u32| placement.sites.iter().find(|s| s.row == row).map(|s| s.y_nm).unwrap_or(0);
    let mut trunk_span: BTreeMap<String, (i64, i64)> = BTreeMap::new();
    for (row, list) in &row_nets {
        for net in list {
            let y = row_y(*row) + line_y(net);
            let end = trunk_x(net) + LINE / 2;
            cell.rect(METAL4, Rect::new(array.x0, y - LINE / 2, end, y + LINE / 2));
            cell.rect(VIA3, Rect::centred(trunk_x(net), y, VIA, VIA));
            let span = trunk_span.entry(net.clone()).or_insert((y, y));
            span.0 = span.0.min(y);
            span.1 = span.1.max(y);
        }
    }

    // GUARD RING
    let inner = Rect::new(
        array.x0 - RING_GAP,
        array.y0 - RING_GAP,
        trunk_x(&nets[nets.len() - 1]) + LINE / 2 + RING_GAP,
        array.y1 + RING_GAP,
    );
    let ring_centre_y = inner.y0 - RING / 2;
    guard_ring(&mut cell, inner)?;

    // PORTS
    let top = inner.y1 - 400;
    for net in &nets {
        let x = trunk_x(net);
        let (low, _) = trunk_span[net];
        let bottom =
            if *net == placement.ground { ring_centre_y - VIA / 2 - ENCLOSURE } else { low - VIA / 2 - ENCLOSURE };
        cell.rect(METAL3, Rect::new(x - LINE / 2, bottom, x + LINE / 2, top));
        cell.port(METAL3, Rect::new(x - LINE / 2, top - 1000, x + LINE / 2, top), net);
    }

    // Ground trunk down onto the ring's Metal1
    let x = trunk_x(&placement.ground);
    cell.rect(VIA2, Rect::centred(x, ring_centre_y, VIA, VIA));
    cell.rect(METAL2, Rect::centred(x, ring_centre_y, STRAP, PAD_LENGTH));
    cell.rect(VIA1, Rect::centred(x, ring_centre_y, VIA, VIA));
    Ok(cell)
}

/// Via stack from a unit pin up to Metal3, and a Metal3 strap to the row line, all in unit coordinates.
fn strap(cell: &mut CellBuilder, pin_layer: i16, pin: Rect, x: i64, line_y: i64, site: (i64, i64)) -> Result<()> {
    let pin_y = snap(pin.centre().1);
    if x - STRAP / 2 < pin.x0 || x + STRAP / 2 > pin.x1 {
        return Err(Error::new(format!("strap at x = {x} nm leaves its pin")));
    }
    let mut shapes = Vec::new();
    let via2_y = match pin_layer {
        8 => {
            // Metal2 pad runs away from the unit's middle, clear of the emitter plate
            let outward = if pin_y >= 0 { 1 } else { -1 };
            shapes.push((VIA1, Rect::centred(x, pin_y, VIA, VIA)));
            let near = pin_y - outward * (VIA / 2 + 5);
            let far = near + outward * PAD_LENGTH;
            shapes.push((METAL2, Rect::new(x - STRAP / 2, near, x + STRAP / 2, far)));
            far - outward * (ENCLOSURE + VIA / 2)
        }
        10 => pin_y,
        other => return Err(Error::new(format!("no via stack from layer {other}"))),
    };
    let reach = VIA / 2 + ENCLOSURE;
    shapes.push((VIA2, Rect::centred(x, via2_y, VIA, VIA)));
    shapes.push((VIA3, Rect::centred(x, line_y, VIA, VIA)));
    // Short straps are stretched to the Metal3 minimum area
    let stretch = ((PAD_LENGTH - (via2_y - line_y).abs() - 2 * reach).max(0) + 9) / 10 * 5;
    let low = via2_y.min(line_y) - reach - stretch;
    let high = via2_y.max(line_y) + reach + stretch;
    shapes.push((METAL3, Rect::new(x - STRAP / 2, low, x + STRAP / 2, high)));
    for (layer, shape) in shapes {
        cell.rect(layer, shape.shifted(site.0, site.1));
    }
    Ok(())
}

/// Nearest point of the kit's drawing grid.
fn snap(value: i64) -> i64 {
    (value as f64 / GRID as f64).round() as i64 * GRID
}

/// Closed p+ substrate ring around `inner`, with a contact row and Metal1 over it.
pub fn guard_ring(cell: &mut CellBuilder, inner: Rect) -> Result<()> {
    let outer = Rect::new(inner.x0 - RING, inner.y0 - RING, inner.x1 + RING, inner.y1 + RING);
    let sides = [
        Rect::new(outer.x0, outer.y0, outer.x1, inner.y0),
        Rect::new(outer.x0, inner.y1, outer.x1, outer.y1),
        Rect::new(outer.x0, inner.y0, inner.x0, inner.y1),
        Rect::new(inner.x1, inner.y0, outer.x1, inner.y1),
    ];
    for side in sides {
        cell.rect(ACTIV, side);
        cell.rect(METAL1, side);
        cell.rect(
            PSD,
            Rect::new(side.x0 - RING_IMPLANT, side.y0 - RING_IMPLANT, side.x1 + RING_IMPLANT, side.y1 + RING_IMPLANT),
        );
    }

    // Contacts along the centre line, evenly from corner to corner
    let corners = [
        (outer.x0 + RING / 2, outer.y0 + RING / 2),
        (outer.x1 - RING / 2, outer.y0 + RING / 2),
        (outer.x1 - RING / 2, outer.y1 - RING / 2),
        (outer.x0 + RING / 2, outer.y1 - RING / 2),
    ];
    for k in 0..4 {
        let (from, to) = (corners[k], corners[(k + 1) % 4]);
        let length = (to.0 - from.0).abs() + (to.1 - from.1).abs();
        let steps = (length + RING_CONTACT_PITCH_NM - 1) / RING_CONTACT_PITCH_NM;
        if length < (CONTACT + CONTACT_SPACE + GRID) * steps {
            return Err(Error::new(format!("a ring side of {length} nm is too short for its contacts")));
        }
        for step in 0..steps {
            // Floor to the grid, so no step is longer than the pitch
            let offset = length * step / steps / GRID * GRID;
            let x = from.0 + offset * (to.0 - from.0).signum();
            let y = from.1 + offset * (to.1 - from.1).signum();
            cell.rect(CONT, Rect::centred(x, y, CONTACT, CONTACT));
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::spice::kit_root;

    fn kit_rules() -> serde_json::Value {
        let path = kit_root().unwrap().join(crate::kit::TECH_FILE);
        let text = std::fs::read_to_string(&path).unwrap();
        let tech: serde_json::Value = serde_json::from_str(&text).unwrap();
        tech["drc_rules"].clone()
    }

    #[test]
    fn wiring_constants_hold_the_kits_rules() {
        let rules = kit_rules();
        let nm = |name: &str| -> i64 {
            let value = rules[name].as_f64().unwrap_or_else(|| panic!("no rule {name}"));
            (value * 1000.0).round() as i64
        };
        assert_eq!(GRID, nm("grid"));
        assert_eq!(VIA, nm("V1_a"));
        assert_eq!(VIA, nm("Vn_a"));
        assert!(ENCLOSURE >= nm("V1_c1") && ENCLOSURE >= nm("Vn_c1"));
        let area_nm2 = rules["Mn_d"].as_f64().unwrap() * 1e6;
        assert!((STRAP * PAD_LENGTH) as f64 >= area_nm2, "{} nm2", STRAP * PAD_LENGTH);
        assert!(LINE >= nm("Mn_a"));
        assert!(TIGHT_LINE_PITCH - LINE >= nm("Mn_b"));
        assert!(RING >= nm("Act_a") && RING >= nm("M1_a"));
        assert!((RING - CONTACT) / 2 >= nm("Cnt_c") && (RING - CONTACT) / 2 >= nm("M1_c1"));
        assert!(RING_IMPLANT >= nm("pSD_c"));
        assert_eq!(CONTACT, nm("Cnt_a"));
        assert_eq!(CONTACT_SPACE, nm("Cnt_b"));
        const { assert!(RING_CONTACT_PITCH_NM >= CONTACT + CONTACT_SPACE + GRID) };
        for value in [PAD_LENGTH, LINE, LINE_PITCH, TIGHT_LINE_PITCH, TRUNK_GAP, RING_GAP, RING, RING_IMPLANT] {
            assert_eq!(value % GRID, 0, "{value}");
        }
    }

    #[test]
    fn ring_contacts_keep_their_pitch_and_space() {
        let mut cell = CellBuilder::new("ring");
        guard_ring(&mut cell, Rect::new(0, 0, 10_005, 4_130)).unwrap();
        let mut centres: Vec<(i64, i64)> = cell
            .cell
            .elems
            .iter()
            .filter_map(|e| match e {
                gds21::GdsElement::GdsBoundary(b) if (b.layer, b.datatype) == CONT => {
                    Rect::from_points(&b.xy).map(|r| r.centre())
                }
                _ => None,
            })
            .collect();
        centres.sort();
        let bottom: Vec<i64> = centres.iter().filter(|c| c.1 == -300).map(|c| c.0).collect();
        let steps: Vec<i64> = bottom.windows(2).map(|w| w[1] - w[0]).collect();
        assert!(steps.iter().all(|s| *s <= RING_CONTACT_PITCH_NM && *s >= CONTACT + CONTACT_SPACE), "{steps:?}");
        assert_eq!((bottom[0], *bottom.last().unwrap()), (-300, 10_305));

        let mut short = CellBuilder::new("short");
        assert!(guard_ring(&mut short, Rect::new(0, 0, 50, 4_000)).is_err());
    }
}
