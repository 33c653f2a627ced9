//! The row template that the stick compiler and the checks both read.

mod raw;
mod template;

pub use template::*;
