use crate::error::{Error, Result};
use crate::layout::{
    ACTIV, CONT, DeviceCell, DevicePin, Layer, METAL1, PSD, RING_CONTACT_PITCH_NM, Rect, STACK, TEXT_DATATYPE,
    read_library,
};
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
struct Unit {
    x: i64,
    y: i64,
    role: String, // device read from the wiring, or UNREAD
}

/// Role of a unit whose wiring could not be read.
const UNREAD: &str = "unread";

fn um(nm: f64) -> String {
    format!("{:.3}", nm / 1000.0)
}

fn at(x: i64, y: i64) -> String {
    format!("({}, {}) um", um(x as f64), um(y as f64))
}

fn near(points: &[gds21::GdsPoint]) -> String {
    points.first().map_or("an empty outline".to_string(), |p| at(p.x as i64, p.y as i64))
}

/// The top cell is the one cell that no other cell references.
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

    // Pins of each unit variant, from its cell in the same file
    let mut pins = BTreeMap::new();
    for variant in &placement.variants {
        let cell =
            library.structs.iter().find(|s| s.name == variant.name).ok_or_else(|| {
                Error::in_file(gds_path, format!("no cell {} for the record's variant", variant.name))
            })?;
        pins.insert(variant.name.clone(), DeviceCell::read_pins(cell).map_err(|e| Error::in_file(gds_path, e))?);
    }
    let cell = library.structs.iter().find(|s| s.name == top).unwrap();
    Ok(check_cell(cell, &placement, &pins))
}

/// Holds a cell to its pattern. `pins` gives the pins of each unit variant in the variant's own coordinates.
pub fn check_cell(cell: &GdsStruct, placement: &Placement, pins: &BTreeMap<String, Vec<DevicePin>>) -> Report {
    let variants: BTreeSet<&str> = placement.variants.iter().map(|v| v.name.as_str()).collect();
    let mut instances = Vec::new();
    let mut odd = Vec::new();
    for element in &cell.elems {
        match element {
            GdsElement::GdsStructRef(r) if variants.contains(r.name.as_str()) => {
                let (x, y) = (r.xy.x as i64, r.xy.y as i64);
                if let Some(strans) = &r.strans {
                    if strans.reflected || strans.angle.unwrap_or(0.0) != 0.0 {
                        odd.push(format!("turned unit at {}", at(x, y)));
                    }
                    if let Some(mag) = strans.mag.filter(|m| *m != 1.0) {
                        odd.push(format!("unit at {} scaled by {mag}", at(x, y)));
                    }
                }
                instances.push((r.name.as_str(), x, y));
            }
            GdsElement::GdsArrayRef(r) if variants.contains(r.name.as_str()) => {
                odd.push(format!("arrayed reference to {}", r.name));
            }
            _ => {}
        }
    }

    // Unit pins take part in the nets, so a stray shape across two pins joins them
    let mut pin_shapes = Vec::new();
    for (variant, x, y) in &instances {
        for pin in pins.get(*variant).into_iter().flatten() {
            pin_shapes.push(((pin.layer, 0), Rect::from_array(pin.box_nm).shifted(*x, *y)));
        }
    }
    let mut nets = Nets::read(cell, &pin_shapes);

    let (devices, units) = device_rule(&mut nets, placement, pins, &instances);
    let mut lines = vec![sites_rule(&units, placement, &odd), devices];
    lines.push(centroid_rule(&units, placement));
    lines.push(neighbour_rule(&units, placement));
    lines.push(ring_rule(cell, &units, &mut nets, &placement.ground));
    lines.push(ring_contact_rule(cell, &units));
    Report { cell: placement.cell.clone(), lines }
}

// DEVICES

/// Routing shapes of the top cell joined into nets, each net named by the port labels on it.
struct Nets {
    shapes: Vec<(Layer, Rect)>, // the pins given to read() first, then the cell's own shapes
    pin_count: usize,
    root: Vec<usize>,
    names: BTreeMap<usize, BTreeSet<String>>,
}

type NetRead = std::result::Result<Nets, Vec<String>>;

impl Nets {
    fn read(cell: &GdsStruct, pins: &[(Layer, Rect)]) -> NetRead {
        let layers: Vec<Layer> = STACK.iter().flat_map(|(metal, via)| std::iter::once(*metal).chain(*via)).collect();
        let mut shapes = pins.to_vec();
        let mut unread = Vec::new();
        for layer in &layers {
            shapes.extend(rects_on(cell, *layer, &mut unread).into_iter().map(|rect| (*layer, rect)));
        }
        for element in &cell.elems {
            if let GdsElement::GdsPath(p) = element
                && layers.contains(&(p.layer, p.datatype))
            {
                unread.push(format!("a path on layer {}/{} (only rectangles are traced)", p.layer, p.datatype));
            }
        }
        if !unread.is_empty() {
            return Err(unread);
        }

        let mut root: Vec<usize> = (0..shapes.len()).collect();
        let joined = |a: &(Layer, Rect), b: &(Layer, Rect)| {
            if a.0 == b.0 {
                a.1.touches(&b.1)
            } else {
                (via_joins(a.0, b.0) || via_joins(b.0, a.0)) && a.1.overlaps(&b.1)
            }
        };
        let mut order: Vec<usize> = (0..shapes.len()).collect();
        order.sort_by_key(|&k| shapes[k].1.x0);
        for (position, &a) in order.iter().enumerate() {
            for &b in &order[position + 1..] {
                if shapes[b].1.x0 > shapes[a].1.x1 {
                    break;
                }
                if joined(&shapes[a], &shapes[b]) {
                    let (ra, rb) = (find(&mut root, a), find(&mut root, b));
                    root[ra] = rb;
                }
            }
        }

        let mut names: BTreeMap<usize, BTreeSet<String>> = BTreeMap::new();
        let mut stray = Vec::new();
        for element in &cell.elems {
            let GdsElement::GdsTextElem(text) = element else { continue };
            let metal = (text.layer, 0);
            if text.texttype != TEXT_DATATYPE || !layers.contains(&metal) {
                continue;
            }
            let (x, y) = (text.xy.x as i64, text.xy.y as i64);
            match (0..shapes.len()).find(|&k| shapes[k].0 == metal && shapes[k].1.holds(x, y)) {
                Some(k) => {
                    let r = find(&mut root, k);
                    names.entry(r).or_default().insert(text.string.clone());
                }
                None => stray.push(format!("label {} at {} lies on no shape of its layer", text.string, at(x, y))),
            }
        }
        if !stray.is_empty() {
            return Err(stray);
        }
        Ok(Nets { shapes, pin_count: pins.len(), root, names })
    }

    /// Port labels on the net of one shape.
    fn names_of(&mut self, shape: usize) -> BTreeSet<String> {
        let r = find(&mut self.root, shape);
        self.names.get(&r).cloned().unwrap_or_default()
    }

    /// Shapes of the cell itself on `layer`, leaving out the unit pins.
    fn drawn_on(&self, layer: Layer) -> Vec<usize> {
        (self.pin_count..self.shapes.len()).filter(|&k| self.shapes[k].0 == layer).collect()
    }
}

/// True when `via` connects down to `metal` or up to it.
fn via_joins(via: Layer, metal: Layer) -> bool {
    STACK.iter().enumerate().any(|(k, (below, up))| {
        *up == Some(via) && (metal == *below || STACK.get(k + 1).is_some_and(|(above, _)| *above == metal))
    })
}

fn find(root: &mut [usize], mut k: usize) -> usize {
    while root[k] != k {
        root[k] = root[root[k]];
        k = root[k];
    }
    k
}

/// Reads each unit's device from the nets its pins reach and compares it with the record.
fn device_rule(
    nets: &mut NetRead,
    placement: &Placement,
    pins: &BTreeMap<String, Vec<DevicePin>>,
    instances: &[(&str, i64, i64)],
) -> (RuleLine, Vec<Unit>) {
    let recorded: BTreeMap<(i64, i64), &str> =
        placement.sites.iter().map(|s| ((s.x_nm, s.y_nm), s.device.as_str())).collect();
    let unread = |x: i64, y: i64| Unit { x, y, role: UNREAD.to_string() };
    let nets = match nets {
        Ok(nets) => nets,
        Err(misses) => {
            let units = instances.iter().map(|(_, x, y)| unread(*x, *y)).collect();
            return (RuleLine::from_misses("devices", misses, String::new()), units);
        }
    };

    let mut misses = Vec::new();
    let mut units = Vec::new();
    let mut next_pin = 0;
    for (variant, x, y) in instances {
        let Some(variant_pins) = pins.get(*variant) else {
            misses.push(format!("no pins known for variant {variant}"));
            units.push(unread(*x, *y));
            continue;
        };
        let mut wiring = BTreeMap::new();
        let mut readable = true;
        for pin in variant_pins {
            let reached = nets.names_of(next_pin);
            next_pin += 1;
            match reached.len() {
                1 => {
                    wiring.insert(pin.name.clone(), reached.into_iter().next().unwrap());
                }
                0 => {
                    misses.push(format!("pin {} of the unit at {} reaches no port", pin.name, at(*x, *y)));
                    readable = false;
                }
                _ => {
                    let list: Vec<String> = reached.into_iter().collect();
                    misses.push(format!(
                        "pin {} of the unit at {} reaches {}",
                        pin.name,
                        at(*x, *y),
                        list.join(" and ")
                    ));
                    readable = false;
                }
            }
        }
        if !readable {
            units.push(unread(*x, *y));
            continue;
        }

        let grounded = wiring.values().all(|net| *net == placement.ground);
        let matches: Vec<&str> = placement
            .devices
            .iter()
            .filter(|d| !d.terminals.is_empty() && d.terminals.iter().all(|(pin, net)| wiring.get(pin) == Some(net)))
            .map(|d| d.name.as_str())
            .collect();
        let role = match (grounded, matches.as_slice()) {
            (true, []) => DUMMY.to_string(),
            (false, [one]) => one.to_string(),
            _ => {
                let text: Vec<String> = wiring.iter().map(|(pin, net)| format!("{pin}={net}")).collect();
                let what = if matches.is_empty() { "no device".to_string() } else { matches.join(" and ") };
                misses.push(format!(
                    "unit at {} is wired {}, which is {what} of the record",
                    at(*x, *y),
                    text.join(" ")
                ));
                units.push(unread(*x, *y));
                continue;
            }
        };
        if let Some(placed) = recorded.get(&(*x, *y))
            && *placed != role
        {
            misses.push(format!("unit at {} is wired as {role}, the record places {placed} there", at(*x, *y)));
        }
        units.push(Unit { x: *x, y: *y, role });
    }
    let clean = format!("every unit is wired as the record places it ({} units)", units.len());
    (RuleLine::from_misses("devices", &misses, clean), units)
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

/// Top-cell rectangles on one layer, with a miss for any other outline.
fn rects_on(cell: &GdsStruct, layer: Layer, misses: &mut Vec<String>) -> Vec<Rect> {
    let mut rects = Vec::new();
    for element in &cell.elems {
        let points = match element {
            GdsElement::GdsBoundary(b) if (b.layer, b.datatype) == layer => &b.xy[..],
            GdsElement::GdsBox(b) if (b.layer, b.boxtype) == layer => &b.xy[..],
            _ => continue,
        };
        match Rect::from_points(points) {
            Some(rect) => rects.push(rect),
            None => misses.push(format!(
                "a shape on layer {}/{} near {} is not a rectangle",
                layer.0,
                layer.1,
                near(points)
            )),
        }
    }
    rects
}

/// Each drawn layer of the ring must enclose every unit on its own, the Activ must lie under pSD, and the
/// Metal1 must reach the ground port.
fn ring_rule(cell: &GdsStruct, units: &[Unit], nets: &mut NetRead, ground: &str) -> RuleLine {
    if units.is_empty() {
        return RuleLine { rule: "ring", pass: false, detail: "no units to enclose".into() };
    }
    let mut misses = Vec::new();
    let mut drawn = BTreeMap::new();
    for (layer, name) in [(ACTIV, "Activ"), (PSD, "pSD"), (METAL1, "Metal1")] {
        let rects = rects_on(cell, layer, &mut misses);
        if rects.is_empty() {
            misses.push(format!("no {name} ring in the top cell"));
            continue;
        }
        let (open, covered) = enclosure(&rects, units);
        if let Some(first) = open.first() {
            misses.push(format!(
                "{name} open, {} units reachable from outside, first at {}",
                open.len(),
                at(first.x, first.y)
            ));
        }
        for unit in covered {
            misses.push(format!("{name} of the ring runs over the unit at {}", at(unit.x, unit.y)));
        }
        drawn.insert(name, rects);
    }

    // p+ all round, tied to ground
    if let (Some(activ), Some(implant)) = (drawn.get("Activ"), drawn.get("pSD"))
        && let Some((x, y)) = uncovered(activ, implant)
    {
        misses.push(format!("ring Activ at {} lies outside pSD", at(x, y)));
    }
    match nets {
        Ok(nets) => {
            let mut reached = BTreeSet::new();
            for shape in nets.drawn_on(METAL1) {
                reached.extend(nets.names_of(shape));
            }
            if reached.len() != 1 || !reached.contains(ground) {
                let list: Vec<String> = reached.into_iter().collect();
                let what = if list.is_empty() { "no port".to_string() } else { list.join(" and ") };
                misses.push(format!("ring Metal1 reaches {what}, not {ground} alone"));
            }
        }
        Err(_) => misses.push("the ring's net could not be read (see devices)".into()),
    }
    let clean = format!("closed on Activ, pSD and Metal1 around all {} units, p+ and tied to {ground}", units.len());
    RuleLine::from_misses("ring", &misses, clean)
}

/// Flood fill from outside over a grid compressed to the rectangle edges. Units that the fill reaches lie outside
/// the ring or behind a gap in it, and units whose centre lies on a rectangle are covered by it.
fn enclosure<'a>(rects: &[Rect], units: &'a [Unit]) -> (Vec<&'a Unit>, Vec<&'a Unit>) {
    let mut xs: Vec<i64> = rects.iter().flat_map(|r| [r.x0, r.x1]).chain(units.iter().map(|u| u.x)).collect();
    let mut ys: Vec<i64> = rects.iter().flat_map(|r| [r.y0, r.y1]).chain(units.iter().map(|u| u.y)).collect();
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
    let mut wall = vec![vec![false; rows]; columns];
    for (i, column) in wall.iter_mut().enumerate() {
        for (j, cell) in column.iter_mut().enumerate() {
            let (x, y) = (coordinate(&xs, i), coordinate(&ys, j));
            *cell = rects.iter().any(|r| x >= r.x0 as f64 && x <= r.x1 as f64 && y >= r.y0 as f64 && y <= r.y1 as f64);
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
    let cell_of = |u: &Unit| (2 * xs.binary_search(&u.x).unwrap(), 2 * ys.binary_search(&u.y).unwrap());
    let open = units.iter().filter(|u| reached[cell_of(u).0][cell_of(u).1]).collect();
    let covered = units.iter().filter(|u| wall[cell_of(u).0][cell_of(u).1]).collect();
    (open, covered)
}

/// A point of `area` that none of `cover` covers, found on a grid compressed to the edges of both.
fn uncovered(area: &[Rect], cover: &[Rect]) -> Option<(i64, i64)> {
    let mut xs: Vec<i64> = area.iter().chain(cover).flat_map(|r| [r.x0, r.x1]).collect();
    let mut ys: Vec<i64> = area.iter().chain(cover).flat_map(|r| [r.y0, r.y1]).collect();
    xs.sort();
    xs.dedup();
    ys.sort();
    ys.dedup();
    for column in xs.windows(2) {
        for row in ys.windows(2) {
            // Twice the coordinates, so the middle of a cell stays an integer
            let (x, y) = (column[0] + column[1], row[0] + row[1]);
            let on = |r: &Rect| x > 2 * r.x0 && x < 2 * r.x1 && y > 2 * r.y0 && y < 2 * r.y1;
            if area.iter().any(on) && !cover.iter().any(on) {
                return Some((x / 2, y / 2));
            }
        }
    }
    None
}

/// Ring contacts lie on one rectangular line around the units, no further apart along it than the ring's pitch,
/// and each lies wholly on the ring's Activ, pSD and Metal1.
fn ring_contact_rule(cell: &GdsStruct, units: &[Unit]) -> RuleLine {
    let rule = "ring contacts";
    let mut misses = Vec::new();
    let contacts = rects_on(cell, CONT, &mut misses);
    let centres: Vec<(i64, i64)> = contacts.iter().map(Rect::centre).collect();

    // Every contact must land on the ring's diffusion, implant and metal
    for (layer, name) in [(ACTIV, "Activ"), (PSD, "pSD"), (METAL1, "Metal1")] {
        let cover = rects_on(cell, layer, &mut Vec::new());
        for contact in &contacts {
            if uncovered(std::slice::from_ref(contact), &cover).is_some() {
                let (x, y) = contact.centre();
                misses.push(format!("contact at {} is not wholly on {name}", at(x, y)));
            }
        }
    }
    if centres.len() < 4 {
        misses.push(format!("{} contacts in the top cell, a ring needs at least four", centres.len()));
        return RuleLine::from_misses(rule, &misses, String::new());
    }

    // Distance along the line, counter-clockwise from its lower left corner
    let x0 = centres.iter().map(|c| c.0).min().unwrap();
    let x1 = centres.iter().map(|c| c.0).max().unwrap();
    let y0 = centres.iter().map(|c| c.1).min().unwrap();
    let y1 = centres.iter().map(|c| c.1).max().unwrap();
    let (width, height) = (x1 - x0, y1 - y0);
    let mut along = Vec::new();
    for &(x, y) in &centres {
        let distance = if y == y0 {
            x - x0
        } else if x == x1 {
            width + y - y0
        } else if y == y1 {
            width + height + x1 - x
        } else if x == x0 {
            2 * width + height + y1 - y
        } else {
            misses.push(format!("contact at {} lies off the ring's contact line", at(x, y)));
            continue;
        };
        along.push((distance, (x, y)));
    }
    along.sort();
    along.dedup_by_key(|(distance, _)| *distance);
    let perimeter = 2 * (width + height);
    for k in 0..along.len() {
        let (from, start) = along[k];
        let (to, end) = along[(k + 1) % along.len()];
        let gap = if k + 1 == along.len() { to + perimeter - from } else { to - from };
        if gap > RING_CONTACT_PITCH_NM {
            misses.push(format!(
                "gap of {} um between the contacts at {} and {}",
                um(gap as f64),
                at(start.0, start.1),
                at(end.0, end.1)
            ));
        }
    }
    for unit in units.iter().filter(|u| !(u.x > x0 && u.x < x1 && u.y > y0 && u.y < y1)) {
        misses.push(format!("unit at {} lies outside the ring's contact line", at(unit.x, unit.y)));
    }
    let clean =
        format!("{} contacts, none more than {} um from the next", centres.len(), um(RING_CONTACT_PITCH_NM as f64));
    RuleLine::from_misses(rule, &misses, clean)
}
