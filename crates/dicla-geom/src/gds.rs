use std::path::Path;

use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};

use crate::{GeomError, Label, Layer, Layout, Rect, Shape};

/// Every date record gets 1970-01-01 00:00:00, so that two writes of one layout are identical.
pub(crate) const STAMP: [i16; 6] = [70, 1, 1, 0, 0, 0];

pub(crate) const DATABASE_UNIT: f64 = 1e-9;

/// Writes the layout as one cell of a library named "dicla": the outline
/// first, then the shapes and labels in the caller's order.
pub fn write_gds(layout: &Layout, path: &Path) -> Result<(), GeomError> {
    let fail = |message: String| GeomError::new(path, message);

    let mut cell = GdsStruct::new(layout.name.as_str());
    let outline = Rect::new(0, 0, layout.width, layout.height);
    cell.elems
        .push(boundary(Layer::Outline, &outline).map_err(fail)?);
    for shape in &layout.shapes {
        cell.elems
            .push(boundary(shape.layer, &shape.rect).map_err(fail)?);
    }
    for label in &layout.labels {
        let (layer, texttype) = label.layer.gds();
        let text = GdsTextElem {
            string: label.text.clone(),
            layer,
            texttype,
            xy: point(label.x, label.y).map_err(fail)?,
            ..Default::default()
        };
        cell.elems.push(text.into());
    }

    let mut library = GdsLibrary::new("dicla");
    library.units = GdsUnits::new(1e-3, DATABASE_UNIT);
    library.structs.push(cell);
    library.set_all_dates(&STAMP);
    library
        .save(path)
        .map_err(|error| fail(format!("cannot write GDS: {error}")))
}

fn boundary(layer: Layer, rect: &Rect) -> Result<GdsElement, String> {
    if rect.area() == 0 {
        return Err(format!("{layer} rectangle {rect} has no area"));
    }
    let (number, datatype) = layer.gds();
    let corners = [
        (rect.x0, rect.y0),
        (rect.x1, rect.y0),
        (rect.x1, rect.y1),
        (rect.x0, rect.y1),
        (rect.x0, rect.y0),
    ];
    let xy = corners
        .iter()
        .map(|&(x, y)| point(x, y))
        .collect::<Result<Vec<_>, _>>()?;
    Ok(GdsBoundary {
        layer: number,
        datatype,
        xy,
        ..Default::default()
    }
    .into())
}

fn point(x: i64, y: i64) -> Result<GdsPoint, String> {
    let fit =
        |v: i64| i32::try_from(v).map_err(|_| format!("coordinate {v} nm is out of GDS range"));
    Ok(GdsPoint::new(fit(x)?, fit(y)?))
}

/// Reads the only top cell of a GDS file.
pub fn read_gds(path: &Path) -> Result<Layout, GeomError> {
    read(path, None)
}

/// Reads the named cell of a GDS file.
pub fn read_gds_cell(path: &Path, cell: &str) -> Result<Layout, GeomError> {
    read(path, Some(cell))
}

/// Rectangular boundaries become shapes with no net and texts become labels.
/// The first outline (235/4) boundary gives the cell size and must start at
/// the origin. Anything else is an error: a layer the kit does not know, a
/// boundary that is not a rectangle, a path, box or cell reference.
fn read(path: &Path, name: Option<&str>) -> Result<Layout, GeomError> {
    let fail = |message: String| GeomError::new(path, message);
    let library = open_library(path)?;
    let cell = pick_cell(&library, name).map_err(fail)?;

    let mut layout = Layout {
        name: cell.name.clone(),
        ..Default::default()
    };
    let mut outline = None;
    for element in &cell.elems {
        let in_cell = |message: String| fail(format!("cell {}: {message}", cell.name));
        match element {
            GdsElement::GdsBoundary(boundary) => {
                let layer = known_layer(boundary.layer, boundary.datatype).map_err(in_cell)?;
                let rect = rectangle(&boundary.xy)
                    .ok_or_else(|| in_cell(format!("boundary on {layer} is not a rectangle")))?;
                if layer == Layer::Outline && outline.is_none() {
                    outline = Some(rect);
                } else {
                    layout.shapes.push(Shape {
                        layer,
                        rect,
                        net: None,
                    });
                }
            }
            GdsElement::GdsTextElem(text) => {
                let layer = known_layer(text.layer, text.texttype).map_err(in_cell)?;
                layout.labels.push(Label {
                    layer,
                    text: text.string.clone(),
                    x: text.xy.x.into(),
                    y: text.xy.y.into(),
                });
            }
            other => return Err(in_cell(format!("unsupported element {}", kind(other)))),
        }
    }

    let outline = outline.ok_or_else(|| fail(format!("cell {} has no outline", cell.name)))?;
    if (outline.x0, outline.y0) != (0, 0) {
        return Err(fail(format!(
            "cell {} outline {outline} does not start at the origin",
            cell.name
        )));
    }
    layout.width = outline.x1;
    layout.height = outline.y1;
    Ok(layout)
}

/// A GDS file in the kit's database unit of 1 nm.
pub(crate) fn open_library(path: &Path) -> Result<GdsLibrary, GeomError> {
    let fail = |message: String| GeomError::new(path, message);

    let bytes = std::fs::read(path).map_err(|error| fail(format!("cannot read: {error}")))?;
    let library =
        GdsLibrary::from_bytes(&bytes).map_err(|error| fail(format!("not a GDS file: {error}")))?;
    let db_unit = library.units.db_unit();
    if (db_unit - DATABASE_UNIT).abs() > 1e-15 {
        return Err(fail(format!("database unit is {db_unit} m, expected 1 nm")));
    }
    Ok(library)
}

/// The named cell, or the only one that no other cell references.
pub(crate) fn pick_cell<'a>(library: &'a GdsLibrary, name: Option<&str>) -> Result<&'a GdsStruct, String> {
    if let Some(name) = name {
        return library
            .structs
            .iter()
            .find(|cell| cell.name == name)
            .ok_or_else(|| format!("no cell named {name}"));
    }

    let referenced: Vec<&str> = library
        .structs
        .iter()
        .flat_map(|cell| &cell.elems)
        .filter_map(|element| match element {
            GdsElement::GdsStructRef(reference) => Some(reference.name.as_str()),
            GdsElement::GdsArrayRef(reference) => Some(reference.name.as_str()),
            _ => None,
        })
        .collect();
    let tops: Vec<&GdsStruct> = library
        .structs
        .iter()
        .filter(|cell| !referenced.contains(&cell.name.as_str()))
        .collect();
    match tops.as_slice() {
        [top] => Ok(top),
        [] => Err("no top cell".to_string()),
        _ => {
            let names: Vec<&str> = tops.iter().map(|cell| cell.name.as_str()).collect();
            Err(format!(
                "{} top cells ({}), name one",
                names.len(),
                names.join(", ")
            ))
        }
    }
}

fn known_layer(layer: i16, datatype: i16) -> Result<Layer, String> {
    Layer::from_gds(layer, datatype)
        .ok_or_else(|| format!("layer {layer}/{datatype} is not a kit layer"))
}

/// A closed or open loop of four axis-parallel edges that alternate between
/// horizontal and vertical.
fn rectangle(points: &[GdsPoint]) -> Option<Rect> {
    let corners = match points {
        [first, .., last] if points.len() == 5 && first == last => &points[..4],
        _ if points.len() == 4 => points,
        _ => return None,
    };
    let horizontal = |i: usize| {
        let (a, b) = (&corners[i], &corners[(i + 1) % 4]);
        match (a.x == b.x, a.y == b.y) {
            (false, true) => Some(true),
            (true, false) => Some(false),
            _ => None,
        }
    };
    let first = horizontal(0)?;
    for i in 1..4 {
        if horizontal(i)? != (first ^ (i % 2 == 1)) {
            return None;
        }
    }
    let (a, c) = (&corners[0], &corners[2]);
    Some(Rect::new(a.x.into(), a.y.into(), c.x.into(), c.y.into()))
}

fn kind(element: &GdsElement) -> &'static str {
    match element {
        GdsElement::GdsBoundary(_) => "boundary",
        GdsElement::GdsPath(_) => "path",
        GdsElement::GdsStructRef(_) => "cell reference",
        GdsElement::GdsArrayRef(_) => "array reference",
        GdsElement::GdsTextElem(_) => "text",
        GdsElement::GdsNode(_) => "node",
        GdsElement::GdsBox(_) => "box",
    }
}
