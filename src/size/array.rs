use super::Inputs;
use crate::core::CoreArray;
use crate::error::{Error, Result};
use crate::npn;
use serde::{Deserialize, Serialize};

pub const MAX_UNITS: u32 = 64;

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct ArrayChoice {
    pub ratio: u32,
    pub ota_factor: u32,
    pub units: u32,
    pub dummies: u32,
    pub counts: [u32; 4],
    pub tile_command: String,
    pub rows: u32,
    pub cols: u32,
    pub area_um2: f64,
    pub area_allowed_um2: f64,
}

impl ArrayChoice {
    pub fn core_array(&self) -> CoreArray {
        CoreArray { ratio: self.ratio, ota_factor: self.ota_factor, units: self.units }
    }
}

fn tile_command(array: &CoreArray, dummies: u32) -> String {
    let ratio: Vec<String> = array.tile_ratio().iter().map(u32::to_string).collect();
    format!(
        "grip-rail tile npn --ratio {} --pattern centroid --dummies {dummies} --units {} --name npn_core --devices Q3,Q4,Q1,Q2",
        ratio.join(":"),
        array.units
    )
}

/// Rows, columns and area of the core array as the tiler would draw it.
pub fn footprint(array: &CoreArray, dummies: u32) -> Result<(u32, u32, f64)> {
    let names: Vec<String> = ["Q3", "Q4", "Q1", "Q2"].iter().map(|s| s.to_string()).collect();
    let placement =
        npn::placement("npn_core", &tile_command(array, dummies), &array.tile_ratio(), array.units, dummies, &names)?;
    Ok((placement.rows, placement.cols, npn::footprint_um2(&placement)))
}

/// Most instances per unit whose array fits its share of the area row.
pub fn choose_units(ratio: u32, ota_factor: u32, dummies: u32, allowed_um2: f64) -> Result<(CoreArray, u32, u32, f64)> {
    let mut best = None;
    for units in 1..=MAX_UNITS {
        let array = CoreArray { ratio, ota_factor, units };
        let (rows, cols, area) = footprint(&array, dummies)?;
        if area <= allowed_um2 {
            best = Some((array, rows, cols, area));
        }
    }
    best.ok_or_else(|| {
        Error::option(
            "mismatch.npn_array_share_of_area",
            format!("not even one instance a unit fits in {allowed_um2:.0} um2"),
        )
    })
}

/// The npn array: M from the share of the area row that the spec gives it.
pub fn size_array(inputs: &Inputs) -> Result<ArrayChoice> {
    let core = &inputs.spec.core;
    let area_allowed =
        inputs.spec.mismatch.npn_array_share_of_area * inputs.limits.area.max.expect("checked on reading");
    let (array, rows, cols, area) = choose_units(core.ptat_ratio, core.ota_factor, core.dummies, area_allowed)?;
    Ok(ArrayChoice {
        ratio: core.ptat_ratio,
        ota_factor: core.ota_factor,
        units: array.units,
        dummies: core.dummies,
        counts: array.counts(),
        tile_command: tile_command(&array, core.dummies),
        rows,
        cols,
        area_um2: area,
        area_allowed_um2: area_allowed,
    })
}
