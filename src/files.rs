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

/// Writes every file through a temporary name and renames them only once all are written, so a failed
/// write leaves none of them behind.
pub fn write_all_atomic(files: &[(PathBuf, String)]) -> Result<()> {
    let mut staged = Vec::new();
    for (path, text) in files {
        let temporary = temporary_name(path);
        let written = path
            .parent()
            .filter(|p| !p.as_os_str().is_empty())
            .map_or(Ok(()), fs::create_dir_all)
            .and_then(|_| fs::write(&temporary, text));
        if let Err(e) = written {
            for (staged_file, _) in &staged {
                let _ = fs::remove_file(staged_file);
            }
            let _ = fs::remove_file(&temporary);
            return Err(Error::in_file(path, format!("cannot write, so nothing was written: {e}")));
        }
        staged.push((temporary, path));
    }
    for (temporary, path) in staged {
        fs::rename(&temporary, path)
            .map_err(|e| Error::in_file(path, format!("cannot rename from {}: {e}", temporary.display())))?;
    }
    Ok(())
}

pub fn temporary_name(path: &Path) -> PathBuf {
    let name = path.file_name().map(|n| n.to_string_lossy().to_string()).unwrap_or_default();
    path.with_file_name(format!(".{name}.tmp{}", std::process::id()))
}

pub fn read_text(path: &Path) -> Result<String> {
    fs::read_to_string(path).map_err(|e| Error::in_file(path, format!("cannot read: {e}")))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn all_files_or_none() {
        let folder = tempfile::tempdir().unwrap();
        let first = folder.path().join("tables/a.csv");
        let second = folder.path().join("tables/b.csv");
        write_all_atomic(&[(first.clone(), "a".into()), (second.clone(), "b".into())]).unwrap();
        assert_eq!(fs::read_to_string(&second).unwrap(), "b");

        let blocked = folder.path().join("file");
        fs::write(&blocked, "not a folder").unwrap();
        let fresh = folder.path().join("fresh/c.csv");
        let error = write_all_atomic(&[(fresh.clone(), "c".into()), (blocked.join("d.csv"), "d".into())]).unwrap_err();
        assert!(error.to_string().contains("d.csv"), "{error}");
        assert!(!fresh.exists());
        assert_eq!(fs::read_dir(folder.path().join("fresh")).unwrap().count(), 0, "a temporary file was left");
    }
}
