//! Integer-nanometre geometry, and the GDS and LEF views of a cell.

pub mod flat;
pub mod gds;
pub mod layer;
pub mod lef;
pub mod place;
pub mod rect;

use std::fmt;
use std::path::{Path, PathBuf};

pub use layer::Layer;
pub use rect::Rect;

/// One drawn rectangle, with the net it belongs to where known.
#[derive(Debug, Clone, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
    pub net: Option<String>,
}

/// A text label on a layer's label purpose.
#[derive(Debug, Clone, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Label {
    pub layer: Layer,
    pub text: String,
    pub x: i64,
    pub y: i64,
}

/// A LEF pin: its net, direction, use and the rectangles of its port.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Pin {
    pub net: String,
    pub direction: Direction,
    pub usage: PinUse,
    pub shapes: Vec<(Layer, Rect)>,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Inout,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum PinUse {
    Signal,
    Power,
    Ground,
}

/// Everything the compiler draws for one cell.
#[derive(Debug, Clone, Default, PartialEq, Eq)]
pub struct Layout {
    pub name: String,
    /// Cell outline, origin at the lower left corner.
    pub width: i64,
    pub height: i64,
    pub site: String,
    pub shapes: Vec<Shape>,
    pub labels: Vec<Label>,
    pub pins: Vec<Pin>,
    /// LEF obstructions, by layer.
    pub obstructions: Vec<(Layer, Rect)>,
}

/// A failed read or write of a layout file.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct GeomError {
    pub path: PathBuf,
    pub message: String,
}

impl GeomError {
    pub fn new(path: &Path, message: impl Into<String>) -> GeomError {
        GeomError {
            path: path.to_path_buf(),
            message: message.into(),
        }
    }
}

impl fmt::Display for GeomError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "{}: {}", self.path.display(), self.message)
    }
}

impl std::error::Error for GeomError {}
