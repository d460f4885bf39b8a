use crate::error::{Error, Result};
use std::fs;
use std::path::{Path, PathBuf};

/// Writes through a temporary name in the same folder, so a failed run leaves no partial file.
pub fn write_atomic(path: &Path, bytes: &[u8]) -> Result<()> {
    let folder = path.parent().filter(|p| !p.as_os_str().is_empty()).unwrap_or(Path::new("."));
    fs::create_dir_all(folder).map_err(|e| Error::in_file(folder, format!("cannot create folder: {e}")))?;
    let temporary = temporary_name(path);
    fs::write(&temporary, bytes).map_err(|e| Error::in_file(&temporary, format!("cannot write: {e}")))?;
    fs::rename(&temporary, path).map_err(|e| {
        let _ = fs::remove_file(&temporary);
        Error::in_file(path, format!("cannot rename from {}: {e}", temporary.display()))
    })
}

pub fn temporary_name(path: &Path) -> PathBuf {
    let name = path.file_name().map(|n| n.to_string_lossy().to_string()).unwrap_or_default();
    path.with_file_name(format!(".{name}.tmp{}", std::process::id()))
}

pub fn read_text(path: &Path) -> Result<String> {
    fs::read_to_string(path).map_err(|e| Error::in_file(path, format!("cannot read: {e}")))
}
