// Rows of placed cells in GDS: a top cell of plain references to cells
// copied from the kit's own GDS files.

use std::collections::{BTreeMap, BTreeSet};
use std::fmt;
use std::path::{Path, PathBuf};

use gds21::{GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct, GdsStructRef, GdsUnits};

use crate::flat::{array_origins, Transform};
use crate::gds::{open_library, pick_cell, DATABASE_UNIT, STAMP};
use crate::{GeomError, Rect};

/// One cell in a row, in nanometres. (x, y) is where the cell's own origin
/// lands after the orientation is applied, as for a GDS reference.
#[derive(Debug, Clone, PartialEq, Eq, Hash)]
pub struct Placement {
    pub cell: String,
    pub x: i64,
    pub y: i64,
    pub orient: Orient,
}

impl Placement {
    /// Where a rectangle drawn in the cell lands once the cell is placed.
    pub fn place(&self, rect: &Rect) -> Rect {
        let (sx, sy) = match self.orient {
            Orient::R0 => (1, 1),
            Orient::MX => (1, -1),
            Orient::MY => (-1, 1),
            Orient::R180 => (-1, -1),
        };
        Rect::new(sx * rect.x0 + self.x, sy * rect.y0 + self.y, sx * rect.x1 + self.x, sy * rect.y1 + self.y)
    }
}

/// Orientations a row can hold, named as in LEF and DEF.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Orient {
    R0,
    /// Mirrored about the x axis
    MX,
    /// Mirrored about the y axis
    MY,
    R180,
}

impl Orient {
    pub const ALL: [Orient; 4] = [Orient::R0, Orient::MX, Orient::MY, Orient::R180];

    fn strans(self) -> Option<GdsStrans> {
        let (reflected, angle) = match self {
            Orient::R0 => return None,
            Orient::MX => (true, None),
            Orient::MY => (true, Some(180.0)),
            Orient::R180 => (false, Some(180.0)),
        };
        Some(GdsStrans {
            reflected,
            angle,
            ..Default::default()
        })
    }

    fn from_transform(transform: &Transform) -> Option<Orient> {
        match (transform.reflect, transform.quarter_turns) {
            (false, 0) => Some(Orient::R0),
            (true, 0) => Some(Orient::MX),
            (true, 2) => Some(Orient::MY),
            (false, 2) => Some(Orient::R180),
            _ => None,
        }
    }
}

impl fmt::Display for Orient {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        let name = match self {
            Orient::R0 => "R0",
            Orient::MX => "MX",
            Orient::MY => "MY",
            Orient::R180 => "R180",
        };
        f.write_str(name)
    }
}

/// The references directly in the top cell, in file order, with each array
/// reference taken row by row. Shapes drawn in the top cell are skipped.
/// With no name given, the file must have exactly one top cell.
pub fn read_placements(
    path: &Path,
    top: Option<&str>,
) -> Result<(String, Vec<Placement>), GeomError> {
    let fail = |message: String| GeomError::new(path, message);

    let library = open_library(path)?;
    let cell = pick_cell(&library, top).map_err(fail)?;
    let in_cell = |message: String| fail(format!("cell {}: {message}", cell.name));

    let mut placements = Vec::new();
    for element in &cell.elems {
        match element {
            GdsElement::GdsStructRef(reference) => {
                let (x, y) = (i64::from(reference.xy.x), i64::from(reference.xy.y));
                let placed =
                    placement(&reference.name, reference.strans.as_ref(), x, y).map_err(in_cell)?;
                placements.push(placed);
            }
            GdsElement::GdsArrayRef(array) => {
                for (x, y) in array_origins(array).map_err(in_cell)? {
                    let placed =
                        placement(&array.name, array.strans.as_ref(), x, y).map_err(in_cell)?;
                    placements.push(placed);
                }
            }
            _ => {}
        }
    }
    Ok((cell.name.clone(), placements))
}

// GDS references carry no instance name, so errors name one by its cell and origin.
fn placement(cell: &str, strans: Option<&GdsStrans>, x: i64, y: i64) -> Result<Placement, String> {
    let which = || format!("reference to {cell} at ({x}, {y})");
    let transform = Transform::from_strans(strans, x, y)
        .map_err(|message| format!("{}: {message}", which()))?;
    let orient = Orient::from_transform(&transform).ok_or_else(|| {
        format!(
            "{} is turned by {} degrees; a row takes only R0, MX, MY and R180",
            which(),
            u16::from(transform.quarter_turns) * 90
        )
    })?;
    Ok(Placement {
        cell: cell.to_string(),
        x,
        y,
        orient,
    })
}

/// Writes a library of one top cell holding a reference per placement, and
/// of the placed cells copied with everything below them from `sources`.
/// A cell found in several sources must be drawn the same in each.
pub fn write_placed(
    path: &Path,
    top: &str,
    sources: &[PathBuf],
    placements: &[Placement],
) -> Result<(), GeomError> {
    let fail = |message: String| GeomError::new(path, message);

    let libraries = sources
        .iter()
        .map(|source| open_library(source))
        .collect::<Result<Vec<_>, _>>()?;
    let mut definitions = Definitions::new();
    for (source, library) in sources.iter().zip(&libraries) {
        for cell in &library.structs {
            definitions
                .entry(cell.name.as_str())
                .or_default()
                .push((source.as_path(), cell));
        }
    }

    // Placed cells and their hierarchy
    let mut copied = Vec::new();
    let mut done = BTreeSet::new();
    for (index, placement) in placements.iter().enumerate() {
        if !definitions.contains_key(placement.cell.as_str()) {
            return Err(fail(format!(
                "placement {index} names cell {}, which no source holds",
                placement.cell
            )));
        }
        copy_cell(
            &definitions,
            &placement.cell,
            &mut Vec::new(),
            &mut done,
            &mut copied,
        )?;
    }
    if done.contains(top) {
        return Err(fail(format!(
            "top cell name {top} is taken by a placed cell or one below it"
        )));
    }

    // Top cell
    let mut cell = GdsStruct::new(top);
    for (index, placement) in placements.iter().enumerate() {
        let xy = point(placement.x, placement.y).ok_or_else(|| {
            fail(format!(
                "placement {index} of {} is out of GDS range",
                placement.cell
            ))
        })?;
        let reference = GdsStructRef {
            name: placement.cell.clone(),
            xy,
            strans: placement.orient.strans(),
            ..Default::default()
        };
        cell.elems.push(reference.into());
    }

    let mut library = GdsLibrary::new("dicla");
    library.units = GdsUnits::new(1e-3, DATABASE_UNIT);
    library.structs = copied;
    library.structs.push(cell);
    library.set_all_dates(&STAMP);
    library
        .save(path)
        .map_err(|error| fail(format!("cannot write GDS: {error}")))
}

/// Every source's drawing of each cell name.
type Definitions<'a> = BTreeMap<&'a str, Vec<(&'a Path, &'a GdsStruct)>>;

// Children go out before their parents.
fn copy_cell(
    definitions: &Definitions,
    name: &str,
    open: &mut Vec<String>,
    done: &mut BTreeSet<String>,
    copied: &mut Vec<GdsStruct>,
) -> Result<(), GeomError> {
    if done.contains(name) {
        return Ok(());
    }
    let drawings = &definitions[name];
    let (source, cell) = drawings[0];
    if let Some((other, _)) = drawings.iter().find(|(_, drawn)| drawn.elems != cell.elems) {
        return Err(GeomError::new(
            source,
            format!("cell {name} is drawn differently in {}", other.display()),
        ));
    }
    if open.iter().any(|above| above == name) {
        return Err(GeomError::new(
            source,
            format!("cell {name} references itself"),
        ));
    }

    open.push(name.to_string());
    for element in &cell.elems {
        let child = match element {
            GdsElement::GdsStructRef(reference) => &reference.name,
            GdsElement::GdsArrayRef(array) => &array.name,
            _ => continue,
        };
        if !definitions.contains_key(child.as_str()) {
            return Err(GeomError::new(
                source,
                format!("cell {name} references cell {child}, which no source holds"),
            ));
        }
        copy_cell(definitions, child, open, done, copied)?;
    }
    open.pop();

    done.insert(name.to_string());
    copied.push(cell.clone());
    Ok(())
}

fn point(x: i64, y: i64) -> Option<GdsPoint> {
    Some(GdsPoint::new(
        i32::try_from(x).ok()?,
        i32::try_from(y).ok()?,
    ))
}
