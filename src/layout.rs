use crate::error::{Error, Result};
use crate::files::{read_text, write_atomic};
use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsStructRef, GdsTextElem, GdsUnits};
use serde::Deserialize;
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

pub const PIN_DATATYPE: i16 = 2;
pub const TEXT_DATATYPE: i16 = 25;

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
}

// DEVICE CELLS

/// A kit PCell variant as `layout/devices.py` wrote it.
#[derive(Debug, Clone, Deserialize)]
pub struct DeviceCell {
    pub name: String,
    pub bbox_nm: [i64; 4],
    pub pins: Vec<DevicePin>,
}

#[derive(Debug, Clone, Deserialize)]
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

    /// A port: the pin shape on the metal's pin datatype and its label at the centre.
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
