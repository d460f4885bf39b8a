use gds21::{GdsElement, GdsPoint, GdsStruct, GdsTextElem};
use grip_rail::layout::{CellBuilder, DeviceCell, LABEL, Rect};

/// Outline and pins of the default npn13G2, copied from the output of layout/devices.py
pub const NPN_UNIT: &str = include_str!("../cases/npn13g2_le0p9u_we0p07u.json");

pub fn unit() -> DeviceCell {
    serde_json::from_str(NPN_UNIT).unwrap()
}

/// A stand-in for the device cell that merge.py copies in, holding only the unit's pins and their labels.
pub fn device_struct() -> GdsStruct {
    let unit = unit();
    let mut cell = CellBuilder::new(&unit.name);
    for pin in &unit.pins {
        let shape = Rect::from_array(pin.box_nm);
        cell.rect((pin.layer, pin.datatype), shape);
        let (x, y) = shape.centre();
        cell.cell.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: pin.name.clone(),
            layer: LABEL.0,
            texttype: LABEL.1,
            xy: GdsPoint::new(x as i32, y as i32),
            ..Default::default()
        }));
    }
    cell.cell
}
