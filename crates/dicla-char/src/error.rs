// Error types of the rails, levels and corner-delay benches, and their helpers

use crate::spice::SpiceError;
use std::fmt;
use std::path::Path;

#[derive(Debug, Clone, PartialEq)]
pub struct RailsError(pub String);

#[derive(Debug, Clone, PartialEq)]
pub struct LevelsError(pub String);

#[derive(Debug, Clone, PartialEq)]
pub struct DelaysError(pub String);

impl fmt::Display for DelaysError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(&self.0)
    }
}

impl std::error::Error for DelaysError {}

impl From<String> for DelaysError {
    fn from(message: String) -> DelaysError {
        DelaysError(message)
    }
}

impl fmt::Display for RailsError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(&self.0)
    }
}

impl fmt::Display for LevelsError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(&self.0)
    }
}

impl std::error::Error for RailsError {}

impl std::error::Error for LevelsError {}

impl From<String> for RailsError {
    fn from(message: String) -> RailsError {
        RailsError(message)
    }
}

impl From<String> for LevelsError {
    fn from(message: String) -> LevelsError {
        LevelsError(message)
    }
}

impl From<SpiceError> for RailsError {
    fn from(error: SpiceError) -> RailsError {
        RailsError(error.0)
    }
}

impl From<SpiceError> for LevelsError {
    fn from(error: SpiceError) -> LevelsError {
        LevelsError(error.0)
    }
}

impl From<RailsError> for LevelsError {
    fn from(error: RailsError) -> LevelsError {
        LevelsError(error.0)
    }
}

pub(crate) fn fail<T, E: From<String>>(message: String) -> Result<T, E> {
    Err(E::from(message))
}

pub(crate) fn read(path: &Path) -> Result<String, LevelsError> {
    std::fs::read_to_string(path).map_err(|e| LevelsError(format!("{}: {e}", path.display())))
}
