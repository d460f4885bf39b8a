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
#[derive(Debug, Clone, Copy, PartialEq, serde::Serialize)]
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
}
