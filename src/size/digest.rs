use crate::error::{Error, Result};
use crate::files::read_text;
use crate::kit::TECH_FILE;
use crate::spice::model_folder;
use sha2::{Digest, Sha256};
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

/// The corner libraries that the sizer's decks name; every file that they include is read too.
pub const CORNER_FILES: [&str; 3] = ["cornerMOShv.lib", "cornerRES.lib", "cornerHBT.lib"];

/// What a search simulated, as labelled parts: the files read, ngspice's version and the whole regulator's netlist.
pub struct Parts {
    parts: Vec<(String, Vec<u8>)>,
}

impl Parts {
    pub fn new() -> Parts {
        Parts { parts: Vec::new() }
    }

    pub fn text(&mut self, label: &str, text: &str) {
        self.parts.push((label.to_string(), text.as_bytes().to_vec()));
    }

    pub fn file(&mut self, label: &str, path: &Path) -> Result<()> {
        let bytes = fs::read(path).map_err(|e| Error::in_file(path, format!("cannot read for the digest: {e}")))?;
        self.parts.push((label.to_string(), bytes));
        Ok(())
    }

    /// SHA-256 over every part in order, each behind its label and length, as hex.
    pub fn digest(&self) -> String {
        let mut hasher = Sha256::new();
        for (label, bytes) in &self.parts {
            hasher.update(format!("{label}\n{}\n", bytes.len()).as_bytes());
            hasher.update(bytes);
        }
        hasher.finalize().iter().map(|b| format!("{b:02x}")).collect()
    }
}

impl Default for Parts {
    fn default() -> Self {
        Parts::new()
    }
}

/// Every gm/ID table under the folder, in path order.
pub fn tables(parts: &mut Parts, folder: &Path) -> Result<()> {
    let mut found = Vec::new();
    let devices = fs::read_dir(folder).map_err(|e| Error::in_file(folder, format!("cannot list the tables: {e}")))?;
    for device in devices.flatten() {
        let Ok(entries) = fs::read_dir(device.path()) else { continue };
        found.extend(entries.flatten().map(|e| e.path()).filter(|p| p.extension().is_some_and(|x| x == "csv")));
    }
    if found.is_empty() {
        return Err(Error::in_file(folder, "holds no gm/ID table"));
    }
    found.sort();
    for path in found {
        let name = path.strip_prefix(folder).unwrap_or(&path).display().to_string();
        parts.file(&format!("table {name}"), &path)?;
    }
    Ok(())
}

/// The model files that an `.include` line of the text names, in the order named.
fn included(text: &str) -> Vec<String> {
    text.lines()
        .filter_map(|line| {
            let mut words = line.split_whitespace();
            words.next().filter(|w| w.eq_ignore_ascii_case(".include"))?;
            words.next().map(|w| w.trim_matches(['"', '\'']).to_string())
        })
        .collect()
}

/// The kit's init file, the OSDI modules that it loads, the corner libraries with every file they include, and the
/// tech file whose resistor limits the sizer reads.
pub fn kit_files(kit: &Path) -> Result<Vec<PathBuf>> {
    let init = kit.join("libs.tech/ngspice/.spiceinit");
    let mut files = vec![init.clone()];
    for line in read_text(&init)?.lines() {
        let mut words = line.split_whitespace();
        if words.next() != Some("osdi") {
            continue;
        }
        let named = words.next().ok_or_else(|| Error::in_file(&init, format!("'{line}' names no module")))?;
        let path = named.trim_matches(['"', '\'']).replace("$PDK_ROOT/$PDK", &kit.display().to_string());
        files.push(PathBuf::from(path));
    }

    let folder = model_folder(kit);
    let mut models: Vec<String> = CORNER_FILES.iter().map(|f| f.to_string()).collect();
    let mut index = 0;
    while let Some(name) = models.get(index).cloned() {
        // The kit's model files are not all UTF-8 (sg13g2_hbt_mod.lib is not), and only their include lines count
        let path = folder.join(&name);
        let bytes = fs::read(&path).map_err(|e| Error::in_file(&path, format!("cannot read: {e}")))?;
        for include in included(&String::from_utf8_lossy(&bytes)) {
            if !models.contains(&include) {
                models.push(include);
            }
        }
        index += 1;
    }
    files.extend(models.iter().map(|name| folder.join(name)));
    files.push(kit.join(TECH_FILE));
    Ok(files)
}

/// Each kit file under its path in the kit.
pub fn kit(parts: &mut Parts, kit: &Path) -> Result<()> {
    for path in kit_files(kit)? {
        let name = path.strip_prefix(kit).unwrap_or(&path).display().to_string();
        parts.file(&format!("kit {name}"), &path)?;
    }
    Ok(())
}

/// The first line of `ngspice --version` that names the release.
pub fn ngspice_version() -> Result<String> {
    let output = Command::new("ngspice")
        .arg("--version")
        .output()
        .map_err(|e| Error::new(format!("cannot start ngspice for its version: {e}")))?;
    let text = String::from_utf8_lossy(&output.stdout);
    text.lines()
        .map(|line| line.trim_matches(['*', ' ']))
        .find(|line| line.starts_with("ngspice-"))
        .map(str::to_string)
        .ok_or_else(|| Error::new("ngspice --version printed no release line"))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_changed_byte_label_or_order_changes_the_digest() {
        let digest = |parts: &[(&str, &str)]| {
            let mut p = Parts::new();
            for (label, text) in parts {
                p.text(label, text);
            }
            p.digest()
        };
        let base = digest(&[("spec", "a = 1"), ("netlist", "xmp2 vout pg vin vin")]);
        assert_eq!(base.len(), 64);
        assert_eq!(base, digest(&[("spec", "a = 1"), ("netlist", "xmp2 vout pg vin vin")]));
        assert_ne!(base, digest(&[("spec", "a = 2"), ("netlist", "xmp2 vout pg vin vin")]));
        assert_ne!(base, digest(&[("netlist", "xmp2 vout pg vin vin"), ("spec", "a = 1")]));
        assert_ne!(base, digest(&[("spec", "a = 1n"), ("netlist", "etlist\nxmp2 vout pg vin vin")]));
    }

    #[test]
    fn includes_are_read_from_every_section() {
        let text = ".LIB mos_tt\n  .include sg13g2_moshv_mod.lib\n.ENDL mos_tt\n.lib mos_ss\n.INCLUDE 'b.lib'\n";
        assert_eq!(included(text), vec!["sg13g2_moshv_mod.lib", "b.lib"]);
    }

    #[test]
    fn a_missing_file_or_table_folder_fails() {
        let folder = tempfile::tempdir().unwrap();
        let mut parts = Parts::new();
        assert!(parts.file("spec", &folder.path().join("missing.toml")).is_err());
        assert!(tables(&mut parts, &folder.path().join("gmid")).is_err());
        fs::create_dir_all(folder.path().join("gmid/sg13_hv_nmos")).unwrap();
        assert!(tables(&mut parts, &folder.path().join("gmid")).is_err(), "a folder without tables");
    }
}
