use crate::error::{Error, Result};
use crate::spice::model_folder;
use std::path::Path;

// Mismatch figures are read from the kit's model files, never typed here.

pub const HBT_MISMATCH_FILE: &str = "sg13g2_hbt_mod_mismatch.lib";
pub const MOS_MISMATCH_FILE: &str = "sg13g2_moshv_mismatch.lib";
pub const MOS_MISMATCH_MODEL_FILE: &str = "sg13g2_moshv_mod_mismatch.lib";
pub const RESISTOR_MISMATCH_FILE: &str = "resistors_mod_mismatch.lib";

/// The kit's model files carry Latin-1 in their comments (a degree sign), so bytes that are not UTF-8 are replaced.
fn read_text(path: &Path) -> Result<String> {
    let bytes = std::fs::read(path).map_err(|e| Error::in_file(path, format!("cannot read: {e}")))?;
    Ok(String::from_utf8_lossy(&bytes).into_owned())
}

/// Lines of one `.subckt NAME` block, up to its `.ends`.
fn subckt_block<'a>(text: &'a str, name: &str, path: &Path) -> Result<Vec<&'a str>> {
    let mut lines = text.lines().skip_while(|line| {
        let mut words = line.split_whitespace();
        !(words.next().is_some_and(|w| w.eq_ignore_ascii_case(".subckt"))
            && words.next().is_some_and(|w| w.eq_ignore_ascii_case(name)))
    });
    let first = lines.next().ok_or_else(|| Error::in_file(path, format!("no .subckt {name}")))?;
    let mut block = vec![first];
    for line in lines {
        block.push(line);
        if line.trim_start().to_ascii_lowercase().starts_with(".ends") {
            return Ok(block);
        }
    }
    Err(Error::in_file(path, format!(".subckt {name} has no .ends")))
}

/// `agauss(nominal, deviation, sigmas)` as its three argument texts.
fn agauss_arguments(text: &str) -> Option<[String; 3]> {
    let start = text.find("agauss(")? + "agauss(".len();
    let mut depth = 0;
    let mut arguments = Vec::new();
    let mut current = String::new();
    for c in text[start..].chars() {
        match c {
            '(' => {
                depth += 1;
                current.push(c);
            }
            ')' if depth == 0 => {
                arguments.push(current.trim().to_string());
                break;
            }
            ')' => {
                depth -= 1;
                current.push(c);
            }
            ',' if depth == 0 => {
                arguments.push(std::mem::take(&mut current).trim().to_string());
            }
            _ => current.push(c),
        }
    }
    arguments.try_into().ok()
}

/// The third argument the kit gives agauss: one sigma when mm_ok is 1, none otherwise.
fn one_sigma_when_enabled(sigmas: &str) -> bool {
    sigmas.replace(' ', "") == "(mm_ok!=1?0:1)"
}

/// Relative one-sigma scatter of one npn13G2 instance's area, which scales IS, from the four-terminal subcircuit.
pub fn npn_area_sigma(kit: &Path) -> Result<f64> {
    let path = model_folder(kit).join(HBT_MISMATCH_FILE);
    let text = read_text(&path)?;
    let block = subckt_block(&text, "npn13G2", &path)?;
    let line = block
        .iter()
        .find(|l| l.replace(' ', "").to_ascii_lowercase().starts_with(".paramqarea="))
        .ok_or_else(|| Error::at_key(&path, "npn13G2.qarea", "the subcircuit sets no qarea"))?;
    let [nominal, deviation, sigmas] = agauss_arguments(line).ok_or_else(|| {
        Error::at_key(&path, "npn13G2.qarea", format!("not an agauss of three arguments: '{}'", line.trim()))
    })?;
    let parse = |text: &str| -> Result<f64> {
        text.parse::<f64>().map_err(|_| {
            Error::at_key(&path, "npn13G2.qarea", format!("'{text}' is not a number in '{}'", line.trim()))
        })
    };
    let (nominal, deviation) = (parse(&nominal)?, parse(&deviation)?);
    if !one_sigma_when_enabled(&sigmas) || nominal <= 0.0 || deviation <= 0.0 {
        return Err(Error::at_key(&path, "npn13G2.qarea", format!("unexpected form '{}'", line.trim())));
    }
    Ok(deviation / nominal)
}

/// Pelgrom and edge terms of one thick-oxide MOS device.
#[derive(Debug, Clone, Copy, PartialEq, serde::Serialize, serde::Deserialize)]
pub struct MosMismatch {
    pub avt_v_um: f64, // sigma of VT times sqrt(W L / um2)
    pub abeta_um: f64, // relative sigma of the current factor times sqrt(W L / um2)
    pub width_m: f64,  // absolute sigma of W
    pub length_m: f64, // absolute sigma of L
}

impl MosMismatch {
    /// Relative one-sigma current error of one device at the given gm/ID.
    pub fn current_sigma(&self, width_um: f64, length_um: f64, gm_per_id: f64) -> f64 {
        let area = width_um * length_um;
        let vt = gm_per_id * self.avt_v_um / area.sqrt();
        let beta = self.abeta_um / area.sqrt();
        let width = self.width_m / (width_um * 1e-6);
        let length = self.length_m / (length_um * 1e-6);
        (vt * vt + beta * beta + width * width + length * length).sqrt()
    }
}

pub fn mos_mismatch(kit: &Path, device: &str) -> Result<MosMismatch> {
    let folder = model_folder(kit);
    let model = device.replace("sg13_", "sg13g2_");

    // The model file must scale delvto and factuo by 1/sqrt(m l w) for the values below to be Pelgrom terms
    let model_path = folder.join(MOS_MISMATCH_MODEL_FILE);
    let model_text = read_text(&model_path)?;
    let block = subckt_block(&model_text, device, &model_path)?.join("\n").replace(' ', "");
    for term in ["delvto", "factuo"] {
        let form = format!("{model}_{term}_mm/sqrt(m*l*w*1e12)");
        if !block.contains(&form) {
            return Err(Error::at_key(&model_path, &format!("{device}.{term}"), format!("no term of the form {form}")));
        }
    }

    let path = folder.join(MOS_MISMATCH_FILE);
    let text = read_text(&path)?;
    let parameter = |suffix: &str| -> Result<f64> {
        let name = format!("{model}_{suffix}");
        text.lines()
            .filter_map(|line| {
                let mut words = line.split_whitespace();
                (words.next()? == ".param").then_some(())?;
                let rest: String = words.collect::<Vec<_>>().join("");
                let (key, value) = rest.split_once('=')?;
                (key == name).then(|| value.to_string())
            })
            .next()
            .ok_or_else(|| Error::at_key(&path, &name, "not set"))?
            .parse::<f64>()
            .map_err(|_| Error::at_key(&path, &name, "is not a number"))
    };
    Ok(MosMismatch {
        avt_v_um: parameter("delvto_mm")?,
        abeta_um: parameter("factuo_mm")?,
        width_m: parameter("dw_mm")?,
        length_m: parameter("dl_mm")?,
    })
}

/// Sheet-resistance scatter of a kit resistor, as a relative sigma over one um2, and its width loss.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct ResistorMismatch {
    pub sheet_sigma_um: f64,
    pub width_loss_um: f64,
}

impl ResistorMismatch {
    pub fn relative_sigma(&self, width_um: f64, length_um: f64) -> f64 {
        self.sheet_sigma_um / ((width_um - self.width_loss_um) * length_um).sqrt()
    }
}

pub fn resistor_mismatch(kit: &Path, kind: &str) -> Result<ResistorMismatch> {
    let path = model_folder(kit).join(RESISTOR_MISMATCH_FILE);
    let text = read_text(&path)?;
    let block = subckt_block(&text, kind, &path)?;
    let value = |name: &str| -> Result<String> {
        block
            .iter()
            .find_map(|line| {
                let line = line.trim_start_matches(['+', '.']).trim();
                let line = line.strip_prefix("param").unwrap_or(line).trim();
                line.split_whitespace().find_map(|word| word.strip_prefix(&format!("{name}=")).map(str::to_string))
            })
            .ok_or_else(|| Error::at_key(&path, &format!("{kind}.{name}"), "not set"))
    };
    let percent: f64 =
        value("smm_rsh")?.parse().map_err(|_| Error::at_key(&path, &format!("{kind}.smm_rsh"), "is not a number"))?;
    let weff = value("weff")?;
    let loss = weff.strip_prefix("w-").and_then(|v| v.parse::<f64>().ok()).ok_or_else(|| {
        Error::at_key(&path, &format!("{kind}.weff"), format!("'{weff}' is not of the form w-number"))
    })?;
    Ok(ResistorMismatch { sheet_sigma_um: percent / 100.0, width_loss_um: loss * 1e6 })
}

/// The model's stated valid range of VBE and VCE, from the comment block of the npn13G2 model.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct NpnRange {
    pub vbe_min_v: f64,
    pub vbe_max_v: f64,
    pub vce_min_v: f64,
    pub vce_max_v: f64,
}

pub const HBT_MODEL_FILE: &str = "sg13g2_hbt_mod.lib";

fn bracketed_range(line: &str, name: &str) -> Option<(f64, f64)> {
    let marker = format!("{name} :(");
    let rest = &line[line.find(&marker)? + marker.len()..];
    let (low, rest) = rest.split_once('-')?;
    let high = rest.split(')').next()?;
    Some((low.trim().parse().ok()?, high.trim().parse().ok()?))
}

pub fn npn_valid_range(kit: &Path) -> Result<NpnRange> {
    let path = model_folder(kit).join(HBT_MODEL_FILE);
    let text = read_text(&path)?;
    let line = text
        .lines()
        .skip_while(|l| !l.contains("Valid range for model"))
        .nth(1)
        .ok_or_else(|| Error::at_key(&path, "Valid range for model", "the model states no valid range"))?;
    let read = |name: &str| {
        bracketed_range(line, name).ok_or_else(|| {
            Error::at_key(&path, "Valid range for model", format!("no {name} range in '{}'", line.trim()))
        })
    };
    let (vbe_min_v, vbe_max_v) = read("vbe")?;
    let (vce_min_v, vce_max_v) = read("vce")?;
    Ok(NpnRange { vbe_min_v, vbe_max_v, vce_min_v, vce_max_v })
}

// EMISSION COEFFICIENT

pub const HBT_CORNER_FILE: &str = "cornerHBT.lib";

/// Lines of one `.LIB NAME` section of a corner file, up to its `.ENDL`.
fn library_section<'a>(text: &'a str, name: &str, path: &Path) -> Result<Vec<&'a str>> {
    let mut lines = text.lines().skip_while(|line| {
        let words: Vec<&str> = line.split_whitespace().collect();
        !(words.len() == 2 && words[0].eq_ignore_ascii_case(".lib") && words[1].eq_ignore_ascii_case(name))
    });
    lines.next().ok_or_else(|| Error::at_key(path, name, format!("the file has no section .LIB {name}")))?;
    let mut section = Vec::new();
    for line in lines {
        if line.trim_start().to_ascii_lowercase().starts_with(".endl") {
            return Ok(section);
        }
        section.push(line);
    }
    Err(Error::at_key(path, name, format!("section .LIB {name} has no .ENDL")))
}

/// `.param NAME = VALUE` lines of a section, by lower-case name.
fn section_parameters(section: &[&str]) -> Vec<(String, String)> {
    section
        .iter()
        .filter_map(|line| {
            let line = line.trim_start();
            let rest = line.get(6..).filter(|_| line[..6].eq_ignore_ascii_case(".param"))?;
            let (name, value) = rest.split_once('=')?;
            Some((name.trim().to_ascii_lowercase(), value.trim().to_string()))
        })
        .collect()
}

/// Words of a model card, with a quoted or braced expression kept whole and each `=` a word of its own.
fn card_words(card: &str) -> Vec<String> {
    let mut words = Vec::new();
    let mut current = String::new();
    let mut closing = None;
    for c in card.chars() {
        if let Some(end) = closing {
            current.push(c);
            if c == end {
                closing = None;
            }
            continue;
        }
        match c {
            '\'' | '{' => {
                closing = Some(if c == '{' { '}' } else { '\'' });
                current.push(c);
            }
            '=' => {
                words.extend((!current.is_empty()).then(|| std::mem::take(&mut current)));
                words.push("=".to_string());
            }
            c if c.is_whitespace() || c == '(' || c == ')' => {
                words.extend((!current.is_empty()).then(|| std::mem::take(&mut current)));
            }
            _ => current.push(c),
        }
    }
    words.extend((!current.is_empty()).then_some(current));
    words
}

/// The one `.model` card of a subcircuit block as `name = value` pairs, names in lower case.
fn model_card(block: &[&str]) -> std::result::Result<Vec<(String, String)>, String> {
    let is_model = |line: &str| line.trim_start().to_ascii_lowercase().starts_with(".model");
    let starts: Vec<usize> = (0..block.len()).filter(|&index| is_model(block[index])).collect();
    let start = match starts[..] {
        [] => return Err("the subcircuit holds no .model card".to_string()),
        [start] => start,
        _ => return Err(format!("the subcircuit holds {} .model cards", starts.len())),
    };

    // Comment lines may sit between continuation lines, and `;` starts an inline comment
    let mut card = block[start].split(';').next().unwrap_or("").to_string();
    for line in block[start + 1..].iter().map(|line| line.trim()) {
        let text = match line.strip_prefix('+') {
            Some(text) => text,
            None if line.is_empty() || line.starts_with('*') => continue,
            None => break,
        };
        card.push(' ');
        card.push_str(text.split(';').next().unwrap_or(""));
    }

    let words = card_words(&card);
    Ok(words
        .windows(3)
        .filter(|w| w[1] == "=" && w[0] != "=" && w[2] != "=")
        .map(|w| (w[0].to_ascii_lowercase(), w[2].clone()))
        .collect())
}

/// A plain number, or a quoted product of a number and one parameter that the corner section sets.
fn emission_value(value: &str, section: &[(String, String)], section_name: &str) -> std::result::Result<f64, String> {
    if let Ok(number) = value.parse::<f64>() {
        return Ok(number);
    }
    let product = value
        .strip_prefix('\'')
        .and_then(|v| v.strip_suffix('\''))
        .ok_or_else(|| format!("'{value}' is neither a number nor a quoted product"))?;
    let factors: Vec<&str> = product.split('*').map(str::trim).collect();
    let [first, second] = factors[..] else {
        return Err(format!("{value} is not a product of a number and one parameter"));
    };
    let (number, parameter) = match (first.parse::<f64>(), second.parse::<f64>()) {
        (Ok(number), Err(_)) => (number, second),
        (Err(_), Ok(number)) => (number, first),
        _ => return Err(format!("{value} is not a product of a number and one parameter")),
    };
    let setting = section
        .iter()
        .rfind(|(name, _)| name.eq_ignore_ascii_case(parameter))
        .ok_or_else(|| format!("{value} uses {parameter}, which section {section_name} does not set"))?;
    let factor = setting
        .1
        .parse::<f64>()
        .map_err(|_| format!("{value} uses {parameter}, which section {section_name} sets to '{}'", setting.1))?;
    Ok(number * factor)
}

/// Forward emission coefficient of npn13G2 at one HBT corner (typ, bcs, wcs), from the file the corner includes.
pub fn npn_emission_coefficient(kit: &Path, hbt: &str) -> Result<f64> {
    let folder = model_folder(kit);
    let corner_path = folder.join(HBT_CORNER_FILE);
    let corner_text = read_text(&corner_path)?;
    let section_name = format!("hbt_{hbt}");
    let section = library_section(&corner_text, &section_name, &corner_path)?;

    let includes: Vec<&str> = section
        .iter()
        .filter_map(|line| {
            let mut words = line.split_whitespace();
            words.next().filter(|w| w.eq_ignore_ascii_case(".include"))?;
            words.next().map(|w| w.trim_matches(['"', '\'']))
        })
        .collect();
    let [include] = includes[..] else {
        return Err(Error::at_key(
            &corner_path,
            &section_name,
            format!("the section includes {} files, where one model file is expected", includes.len()),
        ));
    };

    let path = folder.join(include);
    let text = read_text(&path)?;
    let block = subckt_block(&text, "npn13G2", &path)?;
    let card = model_card(&block).map_err(|message| Error::at_key(&path, "npn13G2.nf", message))?;
    let values: Vec<&String> = card.iter().filter(|(name, _)| name == "nf").map(|(_, value)| value).collect();
    let value = match values[..] {
        [] => return Err(Error::at_key(&path, "npn13G2.nf", "the model sets no nf")),
        [value] => value,
        _ => return Err(Error::at_key(&path, "npn13G2.nf", "the model sets nf more than once")),
    };
    let nf = emission_value(value, &section_parameters(&section), &section_name)
        .map_err(|message| Error::at_key(&path, "npn13G2.nf", message))?;
    if !(nf.is_finite() && nf > 0.0) {
        return Err(Error::at_key(&path, "npn13G2.nf", format!("{value} gives {nf}")));
    }
    Ok(nf)
}

// RESISTOR PCELL LIMITS

pub const TECH_FILE: &str = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json";

/// Least and greatest segment that the kit's resistor PCell draws.
#[derive(Debug, Clone, Copy, PartialEq, serde::Serialize, serde::Deserialize)]
pub struct ResistorLimits {
    pub min_length_um: f64,
    pub min_width_um: f64,
    pub max_length_um: f64,
    pub max_width_um: f64,
}

/// A PCell length as the tech file writes it (0.96u, 1m), in um. A bare number is in metres.
fn pcell_length_um(text: &str) -> Option<f64> {
    let text = text.trim();
    let (number, scale) = match text.chars().last()? {
        'f' => (&text[..text.len() - 1], 1e-9),
        'p' => (&text[..text.len() - 1], 1e-6),
        'n' => (&text[..text.len() - 1], 1e-3),
        'u' => (&text[..text.len() - 1], 1.0),
        'm' => (&text[..text.len() - 1], 1e3),
        _ => (text, 1e6),
    };
    // Scaling a number written in um by 1.0 keeps 0.96u exactly 0.96
    number.parse::<f64>().ok().map(|v| v * scale).filter(|v| v.is_finite() && *v > 0.0)
}

pub fn resistor_limits(kit: &Path, kind: &str) -> Result<ResistorLimits> {
    let path = kit.join(TECH_FILE);
    let text = read_text(&path)?;
    let tech: serde_json::Value =
        serde_json::from_str(&text).map_err(|e| Error::in_file(&path, format!("not JSON: {e}")))?;
    let pcells = tech.get("pcells").ok_or_else(|| Error::at_key(&path, "pcells", "not set"))?;
    let limit = |suffix: &str| -> Result<f64> {
        let name = format!("{kind}_{suffix}");
        let key = format!("pcells.{name}");
        let value = pcells.get(&name).ok_or_else(|| Error::at_key(&path, &key, "not set"))?;
        let text = value.as_str().ok_or_else(|| Error::at_key(&path, &key, format!("{value} is not a string")))?;
        pcell_length_um(text).ok_or_else(|| Error::at_key(&path, &key, format!("'{text}' is not a length")))
    };
    let limits = ResistorLimits {
        min_length_um: limit("minL")?,
        min_width_um: limit("minW")?,
        max_length_um: limit("maxL")?,
        max_width_um: limit("maxW")?,
    };
    for (least, greatest, key) in [
        (limits.min_length_um, limits.max_length_um, format!("pcells.{kind}_maxL")),
        (limits.min_width_um, limits.max_width_um, format!("pcells.{kind}_maxW")),
    ] {
        if greatest < least {
            return Err(Error::at_key(&path, &key, format!("{greatest} um is under the least, {least} um")));
        }
    }
    Ok(limits)
}

/// Whole nanometres, so that a length computed as 0.96e-6 * 1e6 meets a limit of 0.96 um.
pub(crate) fn nanometres(um: f64) -> i64 {
    (um * 1000.0).round() as i64
}

impl ResistorLimits {
    pub fn check(&self, name: &str, segments: &crate::core::Segments) -> Result<()> {
        let refuse = |quantity: &str, value: f64, relation: &str, limit: f64| {
            Err(Error::new(format!(
                "{name}: a segment {quantity} of {value} um is {relation} the kit's PCell allows, {limit} um"
            )))
        };
        let (length, width) = (nanometres(segments.length_um), nanometres(segments.width_um));
        if length < nanometres(self.min_length_um) {
            return refuse("length", segments.length_um, "under the least length", self.min_length_um);
        }
        if length > nanometres(self.max_length_um) {
            return refuse("length", segments.length_um, "over the greatest length", self.max_length_um);
        }
        if width < nanometres(self.min_width_um) {
            return refuse("width", segments.width_um, "under the least width", self.min_width_um);
        }
        if width > nanometres(self.max_width_um) {
            return refuse("width", segments.width_um, "over the greatest width", self.max_width_um);
        }
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn agauss_arguments_keep_nested_brackets() {
        let [a, b, c] = agauss_arguments(".param qarea='agauss(1, 0.1, (mm_ok != 1 ? 0 : 1))'").unwrap();
        assert_eq!((a.as_str(), b.as_str()), ("1", "0.1"));
        assert!(one_sigma_when_enabled(&c));
        assert!(agauss_arguments(".param qarea='gauss(1, 0.1)'").is_none());
    }

    #[test]
    fn valid_range_is_read_from_the_comment() {
        let line = "* ic: <(0.003*Nx) A  vbe :(0.65 - 0.96) V  vce :(0.4 - 2.0) V";
        assert_eq!(bracketed_range(line, "vbe"), Some((0.65, 0.96)));
        assert_eq!(bracketed_range(line, "vce"), Some((0.4, 2.0)));
        assert_eq!(bracketed_range("* vbe :(0.65 - x) V", "vbe"), None);
    }

    #[test]
    fn subckt_block_stops_at_ends() {
        let text = ".subckt a x\nR1 x 0 1\n.ends\n.subckt b x\nR2 x 0 2\n.ends b\n";
        let block = subckt_block(text, "b", Path::new("t.lib")).unwrap();
        assert_eq!(block, vec![".subckt b x", "R2 x 0 2", ".ends b"]);
        assert!(subckt_block(text, "c", Path::new("t.lib")).is_err());
        assert!(subckt_block(".subckt d x\nR x 0 1\n", "d", Path::new("t.lib")).is_err());
    }

    // EMISSION COEFFICIENT

    const CORNERS: &str = "* header\n.LIB hbt_typ\n.param vbic_is = 1.0\n.param vbic_nf = 0.99\n\
                           .include sg13g2_hbt_mod.lib\n.ENDL hbt_typ\n\n.LIB hbt_bcs\n.param vbic_is = 1.26\n\
                           .include sg13g2_hbt_mod.lib\n.ENDL hbt_bcs\n";

    #[test]
    fn corner_sections_are_read_up_to_endl() {
        let path = Path::new("cornerHBT.lib");
        let section = library_section(CORNERS, "hbt_bcs", path).unwrap();
        assert_eq!(section, vec![".param vbic_is = 1.26", ".include sg13g2_hbt_mod.lib"]);
        let parameters = section_parameters(&library_section(CORNERS, "hbt_typ", path).unwrap());
        assert_eq!(parameters[1], ("vbic_nf".to_string(), "0.99".to_string()));
        let error = library_section(CORNERS, "hbt_wcs", path).unwrap_err();
        assert!(format!("{error}").contains("cornerHBT.lib: hbt_wcs"), "{error}");
        assert!(library_section(".lib cornerHBT.lib hbt_typ\n", "hbt_typ", path).is_err());
        assert!(library_section(".LIB hbt_typ\n.param a = 1\n", "hbt_typ", path).is_err());
    }

    #[test]
    fn model_cards_join_continuation_lines() {
        let block = [
            ".subckt npn13G2 c b e bn",
            "Q1 c b e npn13G2_NX_vbic",
            ".model npn13G2_NX_vbic npn",
            "+ level = 9 is = '4.81E-17*(Nx*0.25) * vbic_is'",
            "* a comment line",
            "+ nfp=1.04 ; inline comment nf = 3",
            "+ nf = 1.018",
            "Rsub s1 bn R = '300+100*Nx'",
            ".ends npn13G2",
        ];
        let card = model_card(&block).unwrap();
        let names: Vec<&str> = card.iter().map(|(name, _)| name.as_str()).collect();
        assert_eq!(names, ["level", "is", "nfp", "nf"]);
        assert_eq!(card[1].1, "'4.81E-17*(Nx*0.25) * vbic_is'");
        assert_eq!(card[3].1, "1.018");
        assert!(model_card(&block[..2]).is_err());
        let twice = [".model a npn", "+ nf = 1", ".model b npn", "+ nf = 2"];
        assert!(model_card(&twice).unwrap_err().contains("2 .model cards"));
    }

    #[test]
    fn emission_values_resolve_one_corner_parameter() {
        let section = vec![("vbic_nf".to_string(), "0.99".to_string()), ("vbic_is".to_string(), "x".to_string())];
        let value = |text: &str| emission_value(text, &section, "hbt_typ");
        assert_eq!(value("1.018"), Ok(1.018));
        assert!((value("'1.018*vbic_nf'").unwrap() - 1.018 * 0.99).abs() < 1e-15);
        assert!((value("'VBIC_NF * 1.018'").unwrap() - 1.018 * 0.99).abs() < 1e-15);
        assert!(value("'1.018*vbic_ne'").unwrap_err().contains("vbic_ne, which section hbt_typ does not set"));
        assert!(value("'1.018*vbic_is'").unwrap_err().contains("sets to 'x'"));
        for refused in ["1.0x8", "'1.018'", "1.018*vbic_nf", "'1.018*(Nx*0.25)*vbic_nf'", "'vbic_nf*vbic_nf'", "''"] {
            assert!(value(refused).is_err(), "{refused}");
        }
    }

    #[test]
    fn emission_coefficient_follows_the_corner_include() {
        let kit = tempfile::tempdir().unwrap();
        let folder = model_folder(kit.path());
        std::fs::create_dir_all(&folder).unwrap();
        std::fs::write(folder.join(HBT_CORNER_FILE), CORNERS).unwrap();
        let model = ".subckt npn13G2_5t c b e bn t\n.model m5 npn\n+ nf = 1.5\n.ends npn13G2_5t\n\
                     .subckt npn13G2 c b e bn\n.model m npn\n+ is = 1e-17 nf = '1.018*vbic_nf'\n.ends npn13G2\n";
        std::fs::write(folder.join(HBT_MODEL_FILE), model).unwrap();
        let nf = npn_emission_coefficient(kit.path(), "typ").unwrap();
        assert!((nf - 1.018 * 0.99).abs() < 1e-15, "{nf}");
        let error = npn_emission_coefficient(kit.path(), "bcs").unwrap_err();
        assert!(format!("{error}").contains("npn13G2.nf: '1.018*vbic_nf' uses vbic_nf"), "{error}");
        let error = npn_emission_coefficient(kit.path(), "wcs").unwrap_err();
        assert!(format!("{error}").contains("cornerHBT.lib: hbt_wcs"), "{error}");
    }

    // RESISTOR PCELL LIMITS

    #[test]
    fn pcell_lengths_read_with_their_suffix() {
        assert_eq!(pcell_length_um("0.96u"), Some(0.96));
        assert_eq!(pcell_length_um("0.50u"), Some(0.5));
        assert_eq!(pcell_length_um("1m"), Some(1000.0));
        assert_eq!(pcell_length_um("500n"), Some(0.5));
        assert!((pcell_length_um("2e-6").unwrap() - 2.0).abs() < 1e-12);
        for refused in ["0.9x6u", "u", "", "-1u", "0u", "1meg"] {
            assert_eq!(pcell_length_um(refused), None, "{refused}");
        }
    }

    #[test]
    fn nanometres_absorb_floating_point_scaling() {
        assert_eq!(nanometres(0.96e-6 * 1e6), 960);
        assert_eq!(nanometres(0.955), 955);
        assert_eq!(nanometres(1000.005), 1_000_005);
    }
}
