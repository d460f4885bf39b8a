use crate::error::{Error, Result};
use crate::layout::{ACTIV, read_library};
use crate::place::{DUMMY, Pattern, Placement};
use gds21::{GdsElement, GdsLibrary, GdsStruct};
use std::collections::{BTreeMap, BTreeSet, VecDeque};
use std::fmt;
use std::path::{Path, PathBuf};

/// One manufacturing grid step of the kit, the centroid tolerance of a 2-D array.
pub const GRID_NM: i64 = 5;

#[derive(Debug, Clone)]
pub struct RuleLine {
    pub rule: &'static str,
    pub pass: bool,
    pub detail: String,
}

impl RuleLine {
    fn from_misses(rule: &'static str, misses: &[String], clean: String) -> RuleLine {
        let detail = match misses.first() {
            None => clean,
            Some(first) => format!("{} misses, first: {first}", misses.len()),
        };
        RuleLine { rule, pass: misses.is_empty(), detail }
    }
}

impl fmt::Display for RuleLine {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "{} {}: {}", if self.pass { "PASS" } else { "FAIL" }, self.rule, self.detail)
    }
}

#[derive(Debug)]
pub struct Report {
    pub cell: String,
    pub lines: Vec<RuleLine>,
}

impl Report {
    pub fn passed(&self) -> bool {
        self.lines.iter().all(|l| l.pass)
    }

    pub fn line(&self, rule: &str) -> &RuleLine {
        self.lines.iter().find(|l| l.rule == rule).expect("rule line")
    }
}

#[derive(Debug, Clone)]
struct Unit<'a> {
    x: i64,
    y: i64,
    role: &'a str,
}

fn um(nm: f64) -> String {
    format!("{:.3}", nm / 1000.0)
}

/// Top cell of a library: the one cell that no other cell references.
pub fn top_cell(library: &GdsLibrary, path: &Path) -> Result<String> {
    let referenced: BTreeSet<&str> = library
        .structs
        .iter()
        .flat_map(|s| s.elems.iter())
        .filter_map(|e| match e {
            GdsElement::GdsStructRef(r) => Some(r.name.as_str()),
            GdsElement::GdsArrayRef(r) => Some(r.name.as_str()),
            _ => None,
        })
        .collect();
    let tops: Vec<&str> = library.structs.iter().map(|s| s.name.as_str()).filter(|n| !referenced.contains(n)).collect();
    match tops.as_slice() {
        [one] => Ok(one.to_string()),
        [] => Err(Error::in_file(path, "no top cell")),
        many => Err(Error::in_file(path, format!("more than one top cell: {}", many.join(", ")))),
    }
}

pub fn record_path_for(cell: &str) -> PathBuf {
    PathBuf::from("build/place").join(format!("{cell}.json"))
}

pub fn check_tile(gds_path: &Path, record_path: Option<&Path>) -> Result<Report> {
    let library = read_library(gds_path)?;
    let top = top_cell(&library, gds_path)?;
    let record_path = record_path.map(Path::to_path_buf).unwrap_or_else(|| record_path_for(&top));
    let placement = Placement::read(&record_path)?;
    if placement.cell != top {
        return Err(Error::at_key(
            &record_path,
            "cell",
            format!("record is for {}, the GDS top cell is {top}", placement.cell),
        ));
    }
    let cell = library.structs.iter().find(|s| s.name == top).unwrap();
    Ok(check_cell(cell, &placement))
}

pub fn check_cell(cell: &GdsStruct, placement: &Placement) -> Report {
    let variants: BTreeSet<&str> = placement.variants.iter().map(|v| v.name.as_str()).collect();
    let roles: BTreeMap<(i64, i64), &str> =
        placement.sites.iter().map(|s| ((s.x_nm, s.y_nm), s.device.as_str())).collect();
    let mut units = Vec::new();
    let mut odd = Vec::new();
    for element in &cell.elems {
        match element {
            GdsElement::GdsStructRef(r) if variants.contains(r.name.as_str()) => {
                let turned = r.strans.as_ref().is_some_and(|t| t.reflected || t.angle.unwrap_or(0.0) != 0.0);
                if turned {
                    odd.push(format!("turned unit at ({}, {}) um", um(r.xy.x as f64), um(r.xy.y as f64)));
                }
                let (x, y) = (r.xy.x as i64, r.xy.y as i64);
                units.push(Unit { x, y, role: roles.get(&(x, y)).copied().unwrap_or("unplaced") });
            }
            GdsElement::GdsArrayRef(r) if variants.contains(r.name.as_str()) => {
                odd.push(format!("arrayed reference to {}", r.name));
            }
            _ => {}
        }
    }

    let mut lines = vec![sites_rule(&units, placement, &odd)];
    lines.push(centroid_rule(&units, placement));
    lines.push(neighbour_rule(&units, placement));
    lines.push(ring_rule(cell, &units));
    Report { cell: placement.cell.clone(), lines }
}

// SITES

fn sites_rule(units: &[Unit], placement: &Placement, odd: &[String]) -> RuleLine {
    let found: BTreeMap<(i64, i64), usize> = units.iter().fold(BTreeMap::new(), |mut map, u| {
        *map.entry((u.x, u.y)).or_default() += 1;
        map
    });
    let mut misses = odd.to_vec();
    for site in &placement.sites {
        if !found.contains_key(&(site.x_nm, site.y_nm)) {
            misses.push(format!("no unit at site ({}, {}) um", um(site.x_nm as f64), um(site.y_nm as f64)));
        }
    }
    let placed: BTreeSet<(i64, i64)> = placement.sites.iter().map(|s| (s.x_nm, s.y_nm)).collect();
    for ((x, y), count) in &found {
        if !placed.contains(&(*x, *y)) {
            misses.push(format!("unit at ({}, {}) um is not in the record", um(*x as f64), um(*y as f64)));
        }
        if *count > 1 {
            misses.push(format!("{count} units stacked at ({}, {}) um", um(*x as f64), um(*y as f64)));
        }
    }
    if units.is_empty() {
        misses.push("no unit instances in the top cell".into());
    }
    RuleLine::from_misses("sites", &misses, format!("{} units match the record", units.len()))
}

// CENTROID

fn centroid_rule(units: &[Unit], placement: &Placement) -> RuleLine {
    let (limit, name) = match placement.pattern {
        Pattern::Centroid => (GRID_NM as f64, "one grid step"),
        Pattern::Row => (placement.pitch_x_nm as f64, "one finger pitch"),
    };
    if units.is_empty() {
        return RuleLine { rule: "centroid", pass: false, detail: "no units".into() };
    }
    let x0 = units.iter().map(|u| u.x).min().unwrap() as f64;
    let x1 = units.iter().map(|u| u.x).max().unwrap() as f64;
    let y0 = units.iter().map(|u| u.y).min().unwrap() as f64;
    let y1 = units.iter().map(|u| u.y).max().unwrap() as f64;
    let centre = ((x0 + x1) / 2.0, (y0 + y1) / 2.0);

    let mut worst: Option<(f64, String)> = None;
    let mut missing = Vec::new();
    for device in &placement.devices {
        let own: Vec<&Unit> = units.iter().filter(|u| u.role == device.name).collect();
        if own.is_empty() {
            missing.push(device.name.clone());
            continue;
        }
        let cx = own.iter().map(|u| u.x as f64).sum::<f64>() / own.len() as f64;
        let cy = own.iter().map(|u| u.y as f64).sum::<f64>() / own.len() as f64;
        let offset = ((cx - centre.0).powi(2) + (cy - centre.1).powi(2)).sqrt();
        if worst.as_ref().is_none_or(|(w, _)| offset > *w) {
            worst = Some((offset, device.name.clone()));
        }
    }
    if !missing.is_empty() {
        return RuleLine { rule: "centroid", pass: false, detail: format!("no units of {}", missing.join(", ")) };
    }
    let (offset, device) = worst.unwrap();
    RuleLine {
        rule: "centroid",
        pass: offset <= limit,
        detail: format!("worst {device} off the array centre by {} um (limit {name}, {} um)", um(offset), um(limit)),
    }
}

// NEIGHBOURS

fn neighbour_rule(units: &[Unit], placement: &Placement) -> RuleLine {
    let at: BTreeSet<(i64, i64)> = units.iter().map(|u| (u.x, u.y)).collect();
    let (px, py) = (placement.pitch_x_nm, placement.pitch_y_nm);
    let sides: Vec<(&str, i64, i64)> = match placement.pattern {
        Pattern::Centroid => vec![("left", -px, 0), ("right", px, 0), ("below", 0, -py), ("above", 0, py)],
        Pattern::Row => vec![("left", -px, 0), ("right", px, 0)],
    };
    let mut misses = Vec::new();
    for unit in units.iter().filter(|u| u.role != DUMMY) {
        for (side, dx, dy) in &sides {
            if !at.contains(&(unit.x + dx, unit.y + dy)) {
                misses.push(format!(
                    "{} at ({}, {}) um has none {side}",
                    unit.role,
                    um(unit.x as f64),
                    um(unit.y as f64)
                ));
            }
        }
    }
    if placement.pattern == Pattern::Row {
        let mut rows: BTreeMap<i64, Vec<&Unit>> = BTreeMap::new();
        for unit in units {
            rows.entry(unit.y).or_default().push(unit);
        }
        if rows.len() > 1 {
            misses.push(format!("units lie in {} rows, a finger row has one", rows.len()));
        }
        for row in rows.values() {
            let left = row.iter().min_by_key(|u| u.x).unwrap();
            let right = row.iter().max_by_key(|u| u.x).unwrap();
            for (end, unit) in [("left", left), ("right", right)] {
                if unit.role != DUMMY {
                    misses.push(format!("{end} end of the row is {}, not a dummy", unit.role));
                }
            }
        }
    }
    let clean = format!("every active unit has a neighbour on all {} sides", sides.len());
    RuleLine::from_misses("neighbours", &misses, clean)
}

// GUARD RING

/// Flood fill from outside over a grid compressed to the Activ edges: the ring is closed when no unit is reached.
fn ring_rule(cell: &GdsStruct, units: &[Unit]) -> RuleLine {
    let polygons: Vec<Vec<(i64, i64)>> = cell
        .elems
        .iter()
        .filter_map(|e| match e {
            GdsElement::GdsBoundary(b) if (b.layer, b.datatype) == ACTIV => {
                Some(b.xy.iter().map(|p| (p.x as i64, p.y as i64)).collect())
            }
            GdsElement::GdsBox(b) if (b.layer, b.boxtype) == ACTIV => {
                Some(b.xy.iter().map(|p| (p.x as i64, p.y as i64)).collect())
            }
            _ => None,
        })
        .collect();
    if polygons.is_empty() {
        return RuleLine { rule: "ring", pass: false, detail: "no Activ ring in the top cell".into() };
    }
    if units.is_empty() {
        return RuleLine { rule: "ring", pass: false, detail: "no units to enclose".into() };
    }

    let mut xs: Vec<i64> = polygons.iter().flatten().map(|p| p.0).chain(units.iter().map(|u| u.x)).collect();
    let mut ys: Vec<i64> = polygons.iter().flatten().map(|p| p.1).chain(units.iter().map(|u| u.y)).collect();
    let margin = 1000;
    xs.push(xs.iter().min().unwrap() - margin);
    xs.push(xs.iter().max().unwrap() + margin);
    ys.push(ys.iter().min().unwrap() - margin);
    ys.push(ys.iter().max().unwrap() + margin);
    xs.sort();
    xs.dedup();
    ys.sort();
    ys.dedup();

    // Cells are the open intervals between edges, and the edges themselves
    let columns = 2 * xs.len() - 1;
    let rows = 2 * ys.len() - 1;
    let coordinate = |list: &[i64], index: usize| -> f64 {
        if index.is_multiple_of(2) {
            list[index / 2] as f64
        } else {
            (list[index / 2] + list[index / 2 + 1]) as f64 / 2.0
        }
    };
    let blocked = |i: usize, j: usize| {
        let (x, y) = (coordinate(&xs, i), coordinate(&ys, j));
        polygons.iter().any(|p| inside(p, x, y))
    };
    let mut wall = vec![vec![false; rows]; columns];
    for (i, column) in wall.iter_mut().enumerate() {
        for (j, cell) in column.iter_mut().enumerate() {
            *cell = blocked(i, j);
        }
    }
    let mut reached = vec![vec![false; rows]; columns];
    let mut queue = VecDeque::new();
    for i in 0..columns {
        for j in [0, rows - 1] {
            queue.push_back((i, j));
        }
    }
    for j in 0..rows {
        for i in [0, columns - 1] {
            queue.push_back((i, j));
        }
    }
    while let Some((i, j)) = queue.pop_front() {
        if reached[i][j] || wall[i][j] {
            continue;
        }
        reached[i][j] = true;
        if i > 0 {
            queue.push_back((i - 1, j));
        }
        if i + 1 < columns {
            queue.push_back((i + 1, j));
        }
        if j > 0 {
            queue.push_back((i, j - 1));
        }
        if j + 1 < rows {
            queue.push_back((i, j + 1));
        }
    }
    let open: Vec<&Unit> = units
        .iter()
        .filter(|u| {
            let i = 2 * xs.binary_search(&u.x).unwrap();
            let j = 2 * ys.binary_search(&u.y).unwrap();
            reached[i][j]
        })
        .collect();
    RuleLine {
        rule: "ring",
        pass: open.is_empty(),
        detail: if open.is_empty() {
            format!("closed around all {} units", units.len())
        } else {
            format!(
                "open, {} units reachable from outside, first at ({}, {}) um",
                open.len(),
                um(open[0].x as f64),
                um(open[0].y as f64)
            )
        },
    }
}

/// Even-odd test; points on an edge count as inside.
fn inside(polygon: &[(i64, i64)], x: f64, y: f64) -> bool {
    let count = polygon.len();
    let mut result = false;
    for k in 0..count {
        let (ax, ay) = (polygon[k].0 as f64, polygon[k].1 as f64);
        let (bx, by) = (polygon[(k + 1) % count].0 as f64, polygon[(k + 1) % count].1 as f64);
        let on_x = (x - ax) * (by - ay) == (y - ay) * (bx - ax);
        if on_x && x >= ax.min(bx) && x <= ax.max(bx) && y >= ay.min(by) && y <= ay.max(by) {
            return true;
        }
        if (ay > y) != (by > y) && x < ax + (y - ay) * (bx - ax) / (by - ay) {
            result = !result;
        }
    }
    result
}
