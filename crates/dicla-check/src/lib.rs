//! The kit's own checks of cells against their template: abutment, grid and
//! wells, and the report that joins them with signoff's items.

pub mod abutment;
pub mod connect;
pub mod error;
pub mod grid;
pub mod intervals;
pub mod library;
pub mod report;
pub mod rows;
pub mod signoff;
pub mod wells;

pub use error::CheckError;
pub use library::{Cell, CellGds, CellLef, Library};
pub use report::{Outcome, Report, Status};
