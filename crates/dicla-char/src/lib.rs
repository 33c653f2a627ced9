//! ngspice runs and the figures drawn from them: the inner-rail solver, the
//! levels and corner-delay benches now, the characteriser later.

pub mod arcdeck;
pub mod arclog;
pub mod cells;
pub mod corner;
pub mod dispersion;
pub mod error;
pub mod figures;
pub mod law;
pub mod levels;
pub mod margins;
pub mod rails;
pub mod sizing;
pub mod spice;
pub mod sweep;
pub mod targets;
pub mod testbench;
pub mod verilog;
pub mod walk;

pub use corner::Corner;
pub use rails::{Margins, Pair, RailsError};
