use std::fmt;
use std::path::{Path, PathBuf};

/// A file the crate could not read, with the line where reading stopped.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct TechError {
    pub file: PathBuf,
    pub line: Option<usize>,
    pub message: String,
}

impl fmt::Display for TechError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self.line {
            Some(line) => write!(f, "{}:{}: {}", self.file.display(), line, self.message),
            None => write!(f, "{}: {}", self.file.display(), self.message),
        }
    }
}

impl std::error::Error for TechError {}

/// The whole text of a file the crate reads.
pub(crate) fn read_text(path: &Path) -> Result<String, TechError> {
    std::fs::read_to_string(path).map_err(|e| TechError {
        file: path.to_path_buf(),
        line: None,
        message: format!("cannot read: {e}"),
    })
}
