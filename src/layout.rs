use crate::error::{Error, Result};
use crate::files::{read_text, write_atomic};
use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsStructRef, GdsTextElem, GdsUnits};
use serde::Deserialize;
use std::collections::BTreeSet;
use std::path::Path;

// LAYERS

pub type Layer = (i16, i16);

pub const ACTIV: Layer = (1, 0);
pub const PSD: Layer = (14, 0);
pub const CONT: Layer = (6, 0);
pub const METAL1: Layer = (8, 0);
pub const VIA1: Layer = (19, 0);
pub const METAL2: Layer = (10, 0);
pub const VIA2: Layer = (29, 0);
pub const METAL3: Layer = (30, 0);
pub const VIA3: Layer = (49, 0);
pub const METAL4: Layer = (50, 0);
pub const VIA4: Layer = (66, 0);
pub const METAL5: Layer = (67, 0);
pub const LABEL: Layer = (63, 0); // kit's general text layer, used by its PCells

pub const PIN_DATATYPE: i16 = 2;
pub const TEXT_DATATYPE: i16 = 25;

/// Metal layers in stack order, each with the via that leads up from it.
pub const STACK: [(Layer, Option<Layer>); 5] =
    [(METAL1, Some(VIA1)), (METAL2, Some(VIA2)), (METAL3, Some(VIA3)), (METAL4, Some(VIA4)), (METAL5, None)];

// Contacts of a guard ring sit at most this far apart along the ring, corner to corner.
// Cnt_a (0.16 um) plus Cnt_b (0.18 um) would allow 0.34 um; 0.4 um leaves room for the 5 nm grid.
pub const RING_CONTACT_PITCH_NM: i64 = 400;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        Rect { x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) }
    }

    pub fn centred(x: i64, y: i64, width: i64, height: i64) -> Rect {
        Rect::new(x - width / 2, y - height / 2, x - width / 2 + width, y - height / 2 + height)
    }

    pub fn from_array(a: [i64; 4]) -> Rect {
        Rect::new(a[0], a[1], a[2], a[3])
    }

    pub fn shifted(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn centre(&self) -> (i64, i64) {
        ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(self.x0.min(other.x0), self.y0.min(other.y0), self.x1.max(other.x1), self.y1.max(other.y1))
    }

    /// True when the two share area, not merely an edge.
    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x0.max(other.x0) < self.x1.min(other.x1) && self.y0.max(other.y0) < self.y1.min(other.y1)
    }

    /// True when the two share area or a stretch of edge, as metal on one layer connects.
    pub fn touches(&self, other: &Rect) -> bool {
        let across = self.x1.min(other.x1) - self.x0.max(other.x0);
        let up = self.y1.min(other.y1) - self.y0.max(other.y0);
        across >= 0 && up >= 0 && (across > 0 || up > 0)
    }

    pub fn holds(&self, x: i64, y: i64) -> bool {
        x >= self.x0 && x <= self.x1 && y >= self.y0 && y <= self.y1
    }

    /// The rectangle a closed boundary draws, or None for any other outline.
    pub fn from_points(points: &[GdsPoint]) -> Option<Rect> {
        let mut corners: Vec<(i64, i64)> = points.iter().map(|p| (p.x as i64, p.y as i64)).collect();
        if corners.len() == 5 && corners[0] == corners[4] {
            corners.pop();
        }
        if corners.len() != 4 {
            return None;
        }
        let xs: BTreeSet<i64> = corners.iter().map(|c| c.0).collect();
        let ys: BTreeSet<i64> = corners.iter().map(|c| c.1).collect();
        if xs.len() != 2 || ys.len() != 2 {
            return None;
        }
        // Each step along the outline must change exactly one coordinate
        let square = (0..4).all(|k| {
            let (a, b) = (corners[k], corners[(k + 1) % 4]);
            (a.0 == b.0) != (a.1 == b.1)
        });
        let (x0, x1) = (*xs.first().unwrap(), *xs.last().unwrap());
        let (y0, y1) = (*ys.first().unwrap(), *ys.last().unwrap());
        square.then(|| Rect::new(x0, y0, x1, y1))
    }
}

// DEVICE CELLS

/// A kit PCell variant as `layout/devices.py` wrote it.
#[derive(Debug, Clone, Deserialize)]
pub struct DeviceCell {
    pub name: String,
    pub bbox_nm: [i64; 4],
    pub pins: Vec<DevicePin>,
}

#[derive(Debug, Clone, PartialEq, Deserialize)]
pub struct DevicePin {
    pub name: String,
    pub layer: i16,
    pub datatype: i16,
    pub box_nm: [i64; 4],
}

impl DeviceCell {
    pub fn read(path: &Path) -> Result<DeviceCell> {
        let text = read_text(path)?;
        serde_json::from_str(&text).map_err(|e| Error::in_file(path, format!("garbled device description: {e}")))
    }

    pub fn bbox(&self) -> Rect {
        Rect::from_array(self.bbox_nm)
    }

    /// Pins as drawn in a device cell, each pin box named by the one label inside it.
    pub fn read_pins(cell: &GdsStruct) -> std::result::Result<Vec<DevicePin>, String> {
        let metals: BTreeSet<i16> = STACK.iter().map(|(metal, _)| metal.0).collect();
        let mut boxes = Vec::new();
        let mut labels = Vec::new();
        for element in &cell.elems {
            match element {
                GdsElement::GdsBoundary(b) if b.datatype == PIN_DATATYPE && metals.contains(&b.layer) => {
                    let shape = Rect::from_points(&b.xy)
                        .ok_or_else(|| format!("{}: pin shape on layer {} is not a rectangle", cell.name, b.layer))?;
                    boxes.push((b.layer, shape));
                }
                GdsElement::GdsBox(b) if b.boxtype == PIN_DATATYPE && metals.contains(&b.layer) => {
                    boxes.push((b.layer, Rect::from_points(&b.xy).ok_or("degenerate pin box")?));
                }
                GdsElement::GdsTextElem(t) => {
                    let general = (t.layer, t.texttype) == LABEL;
                    let own = metals.contains(&t.layer) && t.texttype == TEXT_DATATYPE;
                    if general || own {
                        labels.push((if general { None } else { Some(t.layer) }, t));
                    }
                }
                _ => {}
            }
        }
        if boxes.is_empty() {
            return Err(format!("{}: no pin shapes", cell.name));
        }
        let mut pins = Vec::new();
        for (layer, shape) in boxes {
            let names: BTreeSet<&str> = labels
                .iter()
                .filter(|(metal, t)| metal.is_none_or(|m| m == layer) && shape.holds(t.xy.x as i64, t.xy.y as i64))
                .map(|(_, t)| t.string.as_str())
                .collect();
            let name = match names.len() {
                1 => names.first().unwrap().to_string(),
                0 => return Err(format!("{}: pin box {shape:?} on layer {layer} holds no label", cell.name)),
                _ => return Err(format!("{}: pin box {shape:?} on layer {layer} holds labels {names:?}", cell.name)),
            };
            pins.push(DevicePin {
                name,
                layer,
                datatype: PIN_DATATYPE,
                box_nm: [shape.x0, shape.y0, shape.x1, shape.y1],
            });
        }
        pins.sort_by(|a, b| (a.layer, &a.name, a.box_nm).cmp(&(b.layer, &b.name, b.box_nm)));
        Ok(pins)
    }

    pub fn pin(&self, name: &str, path: &Path) -> Result<(&DevicePin, Rect)> {
        let pin = self
            .pins
            .iter()
            .find(|p| p.name == name)
            .ok_or_else(|| Error::at_key(path, "pins", format!("device {} has no pin {name}", self.name)))?;
        Ok((pin, Rect::from_array(pin.box_nm)))
    }
}

// CELL BUILDER

pub struct CellBuilder {
    pub cell: GdsStruct,
}

impl CellBuilder {
    pub fn new(name: &str) -> CellBuilder {
        CellBuilder { cell: GdsStruct::new(name) }
    }

    pub fn rect(&mut self, layer: Layer, r: Rect) {
        let points = [(r.x0, r.y0), (r.x1, r.y0), (r.x1, r.y1), (r.x0, r.y1), (r.x0, r.y0)];
        self.cell.elems.push(GdsElement::GdsBoundary(GdsBoundary {
            layer: layer.0,
            datatype: layer.1,
            xy: points.iter().map(|(x, y)| GdsPoint::new(*x as i32, *y as i32)).collect(),
            ..Default::default()
        }));
    }

    pub fn text(&mut self, layer: i16, x: i64, y: i64, string: &str) {
        self.cell.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: string.to_string(),
            layer,
            texttype: TEXT_DATATYPE,
            xy: GdsPoint::new(x as i32, y as i32),
            ..Default::default()
        }));
    }

    /// A port is drawn as a shape on the metal's pin datatype with its label at the centre.
    pub fn port(&mut self, metal: Layer, r: Rect, name: &str) {
        self.rect((metal.0, PIN_DATATYPE), r);
        let (x, y) = r.centre();
        self.text(metal.0, x, y, name);
    }

    pub fn instance(&mut self, name: &str, x: i64, y: i64) {
        self.cell.elems.push(GdsElement::GdsStructRef(GdsStructRef {
            name: name.to_string(),
            xy: GdsPoint::new(x as i32, y as i32),
            ..Default::default()
        }));
    }
}

pub fn library(cells: Vec<GdsStruct>) -> GdsLibrary {
    let mut library = GdsLibrary::new("grip_rail");
    library.units = GdsUnits::new(1e-3, 1e-9);
    library.structs = cells;
    library
}

pub fn write_library(library: &GdsLibrary, path: &Path) -> Result<()> {
    let mut bytes = Vec::new();
    library.write(&mut bytes).map_err(|e| Error::in_file(path, format!("cannot encode GDS: {e}")))?;
    write_atomic(path, &bytes)
}

pub fn read_library(path: &Path) -> Result<GdsLibrary> {
    if !path.exists() {
        return Err(Error::in_file(path, "no such GDS file"));
    }
    GdsLibrary::open(path).map_err(|e| Error::in_file(path, format!("not a readable GDS file: {e}")))
}
