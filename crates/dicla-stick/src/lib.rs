//! Stick sources and the compiler that turns them into GDS and LEF.

mod compile;
mod stick;

pub use compile::{compile, CompileError, Compiled, Device};
pub use stick::{parse, Direction, PinSpec, ProfileKind, RowSpec, Stick, StickError};
