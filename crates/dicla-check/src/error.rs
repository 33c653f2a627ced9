use std::fmt;
use std::path::{Path, PathBuf};

use dicla_geom::GeomError;
use dicla_tech::TechError;

/// An input that cannot be read, with its file and the place in it.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct CheckError {
    pub file: PathBuf,
    pub place: Option<String>,
    pub message: String,
}

impl fmt::Display for CheckError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match &self.place {
            Some(place) => write!(f, "{}: {place}: {}", self.file.display(), self.message),
            None => write!(f, "{}: {}", self.file.display(), self.message),
        }
    }
}

impl std::error::Error for CheckError {}

pub fn fail(file: &Path, place: Option<String>, message: impl Into<String>) -> CheckError {
    CheckError {
        file: file.to_path_buf(),
        place,
        message: message.into(),
    }
}

impl From<TechError> for CheckError {
    fn from(error: TechError) -> CheckError {
        CheckError {
            place: error.line.map(|line| format!("line {line}")),
            file: error.file,
            message: error.message,
        }
    }
}

impl From<GeomError> for CheckError {
    fn from(error: GeomError) -> CheckError {
        CheckError {
            file: error.path,
            place: None,
            message: error.message,
        }
    }
}
