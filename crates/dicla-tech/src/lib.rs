//! The row template and the PDK design rules that the stick compiler and the checks read.

mod error;
mod raw;
mod techfile;
mod template;

pub use error::TechError;
pub use techfile::*;
pub use template::*;
