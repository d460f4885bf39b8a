use crate::error::{Error, Result};
use crate::files::{read_text, write_atomic};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::Path;

pub const DUMMY: &str = "dummy";

#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Pattern {
    Centroid,
    Row,
}

impl Pattern {
    pub fn parse(text: &str) -> Result<Pattern> {
        match text {
            "centroid" => Ok(Pattern::Centroid),
            "row" => Ok(Pattern::Row),
            other => Err(Error::option("--pattern", format!("unknown pattern '{other}' (known: centroid, row)"))),
        }
    }
}

/// One PCell variant, named by its parameters so that merged cells never collide.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Variant {
    pub name: String,
    pub pcell: String,
    pub params: BTreeMap<String, serde_json::Value>,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Device {
    pub name: String,
    pub units: u32,
    /// Net of each device terminal, in the variant's pin names (C, B, E for npn13G2)
    pub terminals: BTreeMap<String, String>,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Site {
    pub row: u32,
    pub col: u32,
    pub device: String,
    pub variant: String,
    pub orientation: String,
    pub x_nm: i64,
    pub y_nm: i64,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Placement {
    pub cell: String,
    pub command: String,
    pub pattern: Pattern,
    pub ratio: Vec<u32>,
    pub units: u32,
    pub dummies: u32,
    pub rows: u32,
    pub cols: u32,
    pub pitch_x_nm: i64,
    pub pitch_y_nm: i64,
    /// Net of the substrate, the guard ring and every dummy terminal
    pub ground: String,
    pub devices: Vec<Device>,
    pub variants: Vec<Variant>,
    pub sites: Vec<Site>,
}

impl Placement {
    pub fn read(path: &Path) -> Result<Placement> {
        let text = read_text(path)?;
        let value: serde_json::Value =
            serde_json::from_str(&text).map_err(|e| Error::in_file(path, format!("not a placement record: {e}")))?;
        if let Some(pattern) = value.get("pattern").and_then(|p| p.as_str())
            && Pattern::parse(pattern).is_err()
        {
            return Err(Error::at_key(path, "pattern", format!("unknown pattern '{pattern}' (known: centroid, row)")));
        }
        serde_json::from_value(value).map_err(|e| Error::in_file(path, format!("garbled placement record: {e}")))
    }

    pub fn write(&self, path: &Path) -> Result<()> {
        let mut text = serde_json::to_string_pretty(self).map_err(|e| Error::new(e.to_string()))?;
        text.push('\n');
        write_atomic(path, text.as_bytes())
    }

    pub fn variant(&self, name: &str) -> Option<&Variant> {
        self.variants.iter().find(|v| v.name == name)
    }

    /// Every net of the cell in port order, device by device and ground last.
    pub fn ports(&self, pin_order: &[&str]) -> Vec<String> {
        let mut ports = Vec::new();
        for device in &self.devices {
            for pin in pin_order {
                if let Some(net) = device.terminals.get(*pin)
                    && !ports.contains(net)
                {
                    ports.push(net.clone());
                }
            }
        }
        if !ports.contains(&self.ground) {
            ports.push(self.ground.clone());
        }
        ports
    }
}

// RATIO AND NAMES

pub fn parse_ratio(text: &str) -> Result<Vec<u32>> {
    let parts: Vec<&str> = text.split(':').collect();
    if parts.len() < 2 {
        return Err(Error::option(
            "--ratio",
            format!("'{text}' is not a ratio of two or more positive integers (for example 1:8)"),
        ));
    }
    parts
        .iter()
        .map(|part| match part.trim().parse::<u32>() {
            Ok(value) if value > 0 => Ok(value),
            _ => Err(Error::option("--ratio", format!("'{text}' is not a ratio of positive integers: '{part}'"))),
        })
        .collect()
}

/// Names of the core's bipolars in the order of the ratio (Q3:Q4:Q1:Q2).
pub fn default_device_names(count: usize) -> Vec<String> {
    match count {
        2 => vec!["Q3".into(), "Q4".into()],
        4 => vec!["Q3".into(), "Q4".into(), "Q1".into(), "Q2".into()],
        _ => (1..=count).map(|i| format!("Q{i}")).collect(),
    }
}

// CENTROID ARRAY

/// Sites of the active array before the dummy ring is added, with the device of each site.
#[derive(Debug, Clone, PartialEq)]
pub struct Grid {
    pub rows: u32,
    pub cols: u32,
    pub cells: Vec<Vec<Option<usize>>>,
}

pub fn centroid_grid(counts: &[u32], pitch_x: i64, pitch_y: i64, dummies: u32) -> Result<Grid> {
    let total: u32 = counts.iter().sum();
    let odd: Vec<usize> = (0..counts.len()).filter(|&i| counts[i] % 2 == 1).collect();
    if odd.len() > 1 {
        return Err(Error::option(
            "--ratio",
            format!("a centroid array cannot be centred: {} devices have an odd unit count", odd.len()),
        ));
    }
    let (rows, cols) = choose_grid(total, !odd.is_empty(), pitch_x, pitch_y, dummies);
    let centre_row = (rows as f64 - 1.0) / 2.0;
    let centre_col = (cols as f64 - 1.0) / 2.0;
    let mut cells = vec![vec![None; cols as usize]; rows as usize];

    if let Some(&device) = odd.first() {
        cells[(rows / 2) as usize][(cols / 2) as usize] = Some(device);
    }

    // Point-symmetric pairs, nearest the centre first
    let mut pairs = Vec::new();
    for row in 0..rows {
        for col in 0..cols {
            let mirror = (rows - 1 - row, cols - 1 - col);
            if (row, col) < mirror {
                let dy = (row as f64 - centre_row) * pitch_y as f64;
                let dx = (col as f64 - centre_col) * pitch_x as f64;
                pairs.push(((dx * dx + dy * dy).round() as i64, row, col, mirror));
            }
        }
    }
    pairs.sort();

    let wanted: Vec<u32> = counts.iter().map(|c| c / 2).collect();
    let mut given = vec![0u32; counts.len()];
    for (_, row, col, (mirror_row, mirror_col)) in pairs {
        let next = (0..counts.len()).filter(|&i| given[i] < wanted[i]).max_by(|&a, &b| {
            let left = (wanted[a] - given[a]) as u64 * wanted[b] as u64;
            let right = (wanted[b] - given[b]) as u64 * wanted[a] as u64;
            left.cmp(&right).then(b.cmp(&a))
        });
        let Some(device) = next else { break };
        given[device] += 1;
        cells[row as usize][col as usize] = Some(device);
        cells[mirror_row as usize][mirror_col as usize] = Some(device);
    }
    Ok(Grid { rows, cols, cells })
}

/// Grid of least area with its dummy ring, and of those the squarest. A device with an odd count needs a centre site.
fn choose_grid(total: u32, needs_centre: bool, pitch_x: i64, pitch_y: i64, dummies: u32) -> (u32, u32) {
    let mut best: Option<((i64, i64), u32, u32)> = None;
    for rows in 1..=total {
        let mut cols = total.div_ceil(rows);
        if needs_centre {
            if rows % 2 == 0 {
                continue;
            }
            if cols % 2 == 0 {
                cols += 1;
            }
        }
        let width = (cols + 2 * dummies) as i64 * pitch_x;
        let height = (rows + 2 * dummies) as i64 * pitch_y;
        let key = (width * height, (width - height).abs());
        if best.as_ref().is_none_or(|(best_key, _, _)| key < *best_key) {
            best = Some((key, rows, cols));
        }
    }
    let (_, rows, cols) = best.expect("at least one grid");
    (rows, cols)
}

pub struct ArrayRequest<'a> {
    pub cell: &'a str,
    pub command: &'a str,
    pub ratio: &'a [u32],
    pub units: u32,
    pub dummies: u32,
    pub names: &'a [String],
    pub variant: Variant,
    pub pitch_x_nm: i64,
    pub pitch_y_nm: i64,
    pub pins: &'a [&'a str],
    pub ground: &'a str,
}

pub fn centroid_placement(request: &ArrayRequest) -> Result<Placement> {
    if request.units == 0 {
        return Err(Error::option("--units", "must be at least 1"));
    }
    if request.names.len() != request.ratio.len() {
        return Err(Error::option(
            "--devices",
            format!("{} names for a ratio of {} devices", request.names.len(), request.ratio.len()),
        ));
    }
    let counts: Vec<u32> = request.ratio.iter().map(|r| r * request.units).collect();
    let grid = centroid_grid(&counts, request.pitch_x_nm, request.pitch_y_nm, request.dummies)?;
    let rows = grid.rows + 2 * request.dummies;
    let cols = grid.cols + 2 * request.dummies;

    let mut sites = Vec::new();
    for row in 0..rows {
        for col in 0..cols {
            let inner_row = row.checked_sub(request.dummies).filter(|r| *r < grid.rows);
            let inner_col = col.checked_sub(request.dummies).filter(|c| *c < grid.cols);
            let device = match (inner_row, inner_col) {
                (Some(r), Some(c)) => grid.cells[r as usize][c as usize],
                _ => None,
            };
            sites.push(Site {
                row,
                col,
                device: device.map(|d| request.names[d].clone()).unwrap_or_else(|| DUMMY.to_string()),
                variant: request.variant.name.clone(),
                orientation: "R0".into(),
                x_nm: col as i64 * request.pitch_x_nm,
                y_nm: row as i64 * request.pitch_y_nm,
            });
        }
    }

    let devices = request
        .names
        .iter()
        .zip(&counts)
        .map(|(name, count)| {
            let suffix = name.trim_start_matches(|c: char| c.is_ascii_alphabetic());
            let terminals = request.pins.iter().map(|pin| (pin.to_string(), format!("{pin}{suffix}"))).collect();
            Device { name: name.clone(), units: *count, terminals }
        })
        .collect();

    Ok(Placement {
        cell: request.cell.to_string(),
        command: request.command.to_string(),
        pattern: Pattern::Centroid,
        ratio: request.ratio.to_vec(),
        units: request.units,
        dummies: request.dummies,
        rows,
        cols,
        pitch_x_nm: request.pitch_x_nm,
        pitch_y_nm: request.pitch_y_nm,
        ground: request.ground.to_string(),
        devices,
        variants: vec![request.variant.clone()],
        sites,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn picture(grid: &Grid) -> Vec<String> {
        grid.cells
            .iter()
            .rev()
            .map(|row| row.iter().map(|c| c.map(|d| char::from(b'A' + d as u8)).unwrap_or('.')).collect())
            .collect()
    }

    #[test]
    fn ptat_pair_is_one_in_the_middle_of_eight() {
        let grid = centroid_grid(&[1, 8], 6700, 7110, 1).unwrap();
        assert_eq!(picture(&grid), vec!["BBB", "BAB", "BBB"]);
    }

    #[test]
    fn one_to_four_keeps_a_centre() {
        let grid = centroid_grid(&[1, 4], 6700, 7110, 1).unwrap();
        let flat: String = picture(&grid).concat();
        assert_eq!(flat.matches('A').count(), 1);
        assert_eq!(flat.matches('B').count(), 4);
        assert_eq!(grid.cells[(grid.rows / 2) as usize][(grid.cols / 2) as usize], Some(0));
    }

    #[test]
    fn two_units_per_ratio_step_is_point_symmetric() {
        let grid = centroid_grid(&[2, 16], 6700, 7110, 1).unwrap();
        for row in 0..grid.rows as usize {
            for col in 0..grid.cols as usize {
                let mirror = &grid.cells[grid.rows as usize - 1 - row][grid.cols as usize - 1 - col];
                assert_eq!(&grid.cells[row][col], mirror);
            }
        }
        let flat: Vec<_> = grid.cells.concat();
        assert_eq!(flat.iter().filter(|c| **c == Some(0)).count(), 2);
        assert_eq!(flat.iter().filter(|c| **c == Some(1)).count(), 16);
    }

    #[test]
    fn two_odd_counts_cannot_be_centred() {
        let error = centroid_grid(&[1, 3], 6700, 7110, 1).unwrap_err();
        assert!(error.to_string().contains("cannot be centred"));
    }

    #[test]
    fn ratios_must_be_positive_integers() {
        assert_eq!(parse_ratio("1:8").unwrap(), vec![1, 8]);
        assert_eq!(parse_ratio("1:8:8:8").unwrap(), vec![1, 8, 8, 8]);
        for bad in ["8", "1:0", "1:-8", "1:x", "1.5:8", ""] {
            assert!(parse_ratio(bad).is_err(), "{bad}");
        }
    }
}
