use std::fmt;
use std::path::{Path, PathBuf};

#[derive(Debug, Clone)]
pub struct Error {
    pub file: Option<PathBuf>,
    pub key: Option<String>,
    pub message: String,
}

pub type Result<T> = std::result::Result<T, Error>;

impl Error {
    pub fn new(message: impl Into<String>) -> Self {
        Error { file: None, key: None, message: message.into() }
    }

    pub fn in_file(file: &Path, message: impl Into<String>) -> Self {
        Error { file: Some(file.to_path_buf()), key: None, message: message.into() }
    }

    pub fn at_key(file: &Path, key: &str, message: impl Into<String>) -> Self {
        Error { file: Some(file.to_path_buf()), key: Some(key.to_string()), message: message.into() }
    }

    pub fn option(key: &str, message: impl Into<String>) -> Self {
        Error { file: None, key: Some(key.to_string()), message: message.into() }
    }
}

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match (&self.file, &self.key) {
            (Some(file), Some(key)) => write!(f, "{}: {}: {}", file.display(), key, self.message),
            (Some(file), None) => write!(f, "{}: {}", file.display(), self.message),
            (None, Some(key)) => write!(f, "{}: {}", key, self.message),
            (None, None) => write!(f, "{}", self.message),
        }
    }
}

impl std::error::Error for Error {}
