// The cells under check: each LEF macro with its GDS cell where one exists.

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use dicla_geom::flat::{polygon_rects, read_library, FlatCell};
use dicla_geom::rect::um;
use dicla_geom::{Layer, PinUse, Rect};
use lef21::{LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefPinUse, LefShape};

use crate::error::{fail, CheckError};

/// A cell's drawn layers, flattened, with its outline from the template's outline layers.
#[derive(Debug, Clone, Default, PartialEq, Eq)]
pub struct CellGds {
    pub file: PathBuf,
    /// None when no outline layer of the template is drawn
    pub outline: Option<Rect>,
    pub layers: BTreeMap<Layer, Vec<Rect>>,
    /// Texts on the label purposes, with their points
    pub labels: Vec<(Layer, String, i64, i64)>,
}

impl CellGds {
    pub fn rects(&self, layer: Layer) -> &[Rect] {
        self.layers.get(&layer).map(|v| v.as_slice()).unwrap_or(&[])
    }
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct LefPinView {
    pub name: String,
    pub usage: PinUse,
    pub shapes: Vec<(String, Rect)>,
}

/// A LEF macro in nanometres. Values off the nanometre are rounded, and every
/// value off the manufacturing grid is listed in `off_grid`.
#[derive(Debug, Clone, Default, PartialEq, Eq)]
pub struct CellLef {
    pub file: PathBuf,
    pub width: i64,
    pub height: i64,
    pub pins: Vec<LefPinView>,
    pub obstructions: Vec<(String, Rect)>,
    pub off_grid: Vec<String>,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Cell {
    pub name: String,
    pub lef: CellLef,
    /// None when no GDS file holds the cell
    pub gds: Option<CellGds>,
}

#[derive(Debug, Clone, Default, PartialEq, Eq)]
pub struct Library {
    pub cells: Vec<Cell>,
}

impl Library {
    /// Every macro of the LEF files, in file order, each with the GDS cell of its
    /// name. `only` keeps the named cells, each of which must exist.
    pub fn load(
        outline_layers: &[(i16, i16)],
        grid: i64,
        gds_files: &[PathBuf],
        lef_files: &[PathBuf],
        only: &[String],
    ) -> Result<Library, CheckError> {
        if lef_files.is_empty() {
            return Err(fail(Path::new("(command line)"), None, "no LEF file given"));
        }
        let mut drawn: BTreeMap<String, (PathBuf, FlatCell)> = BTreeMap::new();
        for file in gds_files {
            for cell in read_library(file)? {
                // a hierarchical file carries copies of its subcells, which must agree
                if let Some((first, earlier)) = drawn.get(&cell.name) {
                    if *earlier == cell {
                        continue;
                    }
                    return Err(fail(
                        file,
                        Some(format!("cell {}", cell.name)),
                        format!("the cell differs from the one in {}", first.display()),
                    ));
                }
                drawn.insert(cell.name.clone(), (file.clone(), cell));
            }
        }

        let mut cells: Vec<Cell> = Vec::new();
        for file in lef_files {
            for (name, lef) in read_lef(file, grid)? {
                if let Some(other) = cells.iter().find(|cell| cell.name == name) {
                    return Err(fail(
                        file,
                        Some(format!("macro {name}")),
                        format!("the macro is also in {}", other.lef.file.display()),
                    ));
                }
                let gds = drawn
                    .get(&name)
                    .map(|(path, flat)| cell_gds(path, flat, outline_layers));
                cells.push(Cell { name, lef, gds });
            }
        }

        if !only.is_empty() {
            if let Some(missing) = only.iter().find(|name| !cells.iter().any(|c| &c.name == *name)) {
                return Err(fail(
                    &lef_files[0],
                    None,
                    format!("no LEF file given holds a macro named {missing}"),
                ));
            }
            cells.retain(|cell| only.contains(&cell.name));
        }
        Ok(Library { cells })
    }
}

pub(crate) fn cell_gds(file: &Path, flat: &FlatCell, outline_layers: &[(i16, i16)]) -> CellGds {
    let outline = outline_layers.iter().find_map(|layer| {
        let rects = flat.rects(*layer);
        rects.iter().copied().reduce(|a, b| a.union(&b))
    });
    let mut layers: BTreeMap<Layer, Vec<Rect>> = BTreeMap::new();
    for ((number, datatype), rects) in &flat.shapes {
        if let Some(layer) = Layer::from_gds(*number, *datatype) {
            layers.entry(layer).or_default().extend(rects.iter().copied());
        }
    }
    let labels = flat
        .labels
        .iter()
        .filter_map(|((number, datatype), text, x, y)| {
            Layer::from_gds(*number, *datatype).map(|layer| (layer, text.clone(), *x, *y))
        })
        .collect();
    CellGds {
        file: file.to_path_buf(),
        outline,
        layers,
        labels,
    }
}

/// Reads the macros of one LEF file. dicla_geom's reader refuses a value off
/// the nanometre, which the grid check must report instead, so this one reads
/// lef21's decimals itself.
pub fn read_lef(file: &Path, grid: i64) -> Result<Vec<(String, CellLef)>, CheckError> {
    std::fs::File::open(file).map_err(|error| fail(file, None, format!("cannot read: {error}")))?;
    let library = LefLibrary::open(file).map_err(|error| fail(file, None, format!("not a LEF file: {error}")))?;
    library
        .macros
        .iter()
        .map(|cell| {
            read_macro(file, cell, grid)
                .map(|lef| (cell.name.clone(), lef))
                .map_err(|message| fail(file, Some(format!("macro {}", cell.name)), message))
        })
        .collect()
}

struct Reader {
    grid: i64,
    off_grid: Vec<String>,
}

impl Reader {
    /// Microns to nanometres, rounded half up; a value off the grid is noted with `what`.
    fn nm(&mut self, value: LefDecimal, what: &str) -> Result<i64, String> {
        let (mantissa, scale) = (value.mantissa(), value.scale());
        let out_of_range = || format!("{what} {value} is out of range");
        let (nm, exact) = if scale <= 3 {
            let nm = mantissa.checked_mul(10i128.pow(3 - scale)).ok_or_else(out_of_range)?;
            (nm, true)
        } else {
            let divisor = 10i128.checked_pow(scale - 3).ok_or_else(out_of_range)?;
            ((2 * mantissa + divisor).div_euclid(2 * divisor), mantissa % divisor == 0)
        };
        let nm = i64::try_from(nm).map_err(|_| out_of_range())?;
        if !exact || nm.rem_euclid(self.grid) != 0 {
            self.off_grid.push(format!("{what} {value} is off the {} um grid", um(self.grid)));
        }
        Ok(nm)
    }

    fn rects(&mut self, groups: &[LefLayerGeometries], owner: &str) -> Result<Vec<(String, Rect)>, String> {
        let mut shapes = Vec::new();
        for group in groups {
            let layer = group.layer_name.clone();
            if !group.vias.is_empty() {
                return Err(format!("{owner} places a VIA on {layer}, which the checks do not read"));
            }
            for geometry in &group.geometries {
                let what = format!("{owner} {layer}");
                match geometry {
                    LefGeometry::Shape(LefShape::Rect(a, b)) => {
                        let rect = Rect::new(
                            self.nm(a.x, &what)?,
                            self.nm(a.y, &what)?,
                            self.nm(b.x, &what)?,
                            self.nm(b.y, &what)?,
                        );
                        shapes.push((layer.clone(), rect));
                    }
                    LefGeometry::Shape(LefShape::Polygon(points)) => {
                        let mut corners = Vec::new();
                        for point in points {
                            corners.push((self.nm(point.x, &what)?, self.nm(point.y, &what)?));
                        }
                        let rects = polygon_rects(&corners)
                            .ok_or_else(|| format!("{owner} has a POLYGON on {layer} that is not Manhattan"))?;
                        shapes.extend(rects.into_iter().map(|rect| (layer.clone(), rect)));
                    }
                    _ => return Err(format!("{owner} has a PATH or ITERATE on {layer}, which the checks do not read")),
                }
            }
        }
        Ok(shapes)
    }
}

fn read_macro(file: &Path, cell: &LefMacro, grid: i64) -> Result<CellLef, String> {
    let mut reader = Reader {
        grid,
        off_grid: Vec::new(),
    };
    let (width, height) = cell.size.as_ref().ok_or("no SIZE")?;
    let width = reader.nm(*width, "SIZE width")?;
    let height = reader.nm(*height, "SIZE height")?;
    if let Some(origin) = &cell.origin {
        if !origin.x.is_zero() || !origin.y.is_zero() {
            return Err(format!("ORIGIN {origin} is not 0 0"));
        }
    }

    let mut pins = Vec::new();
    for pin in &cell.pins {
        let usage = match &pin.use_ {
            Some(LefPinUse::Power) => PinUse::Power,
            Some(LefPinUse::Ground) => PinUse::Ground,
            _ => PinUse::Signal,
        };
        let owner = format!("pin {}", pin.name);
        let mut shapes = Vec::new();
        for port in &pin.ports {
            shapes.extend(reader.rects(&port.layers, &owner)?);
        }
        pins.push(LefPinView {
            name: pin.name.clone(),
            usage,
            shapes,
        });
    }
    let obstructions = reader.rects(&cell.obs, "OBS")?;

    Ok(CellLef {
        file: file.to_path_buf(),
        width,
        height,
        pins,
        obstructions,
        off_grid: reader.off_grid,
    })
}
