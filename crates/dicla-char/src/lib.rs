//! ngspice runs and the figures drawn from them: the inner-rail solver now,
//! the characteriser later.

pub mod corner;
pub mod rails;
pub mod sizing;
pub mod spice;
pub mod sweep;

pub use corner::Corner;
pub use rails::{Margins, Pair, RailsError};
