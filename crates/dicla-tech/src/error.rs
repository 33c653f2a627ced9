use std::fmt;
use std::path::PathBuf;

/// A file the crate could not read, with the line where reading stopped.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct TechError {
    pub file: PathBuf,
    pub line: Option<usize>,
    pub message: String,
}

/// The template reader's errors are the crate's one error type.
pub type TemplateError = TechError;

impl fmt::Display for TechError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self.line {
            Some(line) => write!(f, "{}:{}: {}", self.file.display(), line, self.message),
            None => write!(f, "{}: {}", self.file.display(), self.message),
        }
    }
}

impl std::error::Error for TechError {}
