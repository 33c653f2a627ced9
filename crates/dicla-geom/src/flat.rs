// Whole GDS libraries, flattened to rectangles on raw layer numbers, for the
// checks. The kit's cells are drawn with polygons, flush paths (the hd rails)
// and, in one cell, references, so all of these are read here; only
// Manhattan geometry is accepted.

use std::collections::BTreeMap;
use std::path::Path;

use gds21::{GdsArrayRef, GdsElement, GdsPoint, GdsStrans, GdsStruct};

use crate::gds::open_library;
use crate::{GeomError, Rect};

/// GDS layer and datatype.
pub type GdsLayer = (i16, i16);

/// One cell with its references flattened.
#[derive(Debug, Clone, Default, PartialEq, Eq)]
pub struct FlatCell {
    pub name: String,
    pub shapes: BTreeMap<GdsLayer, Vec<Rect>>,
    pub labels: Vec<(GdsLayer, String, i64, i64)>,
}

impl FlatCell {
    pub fn rects(&self, layer: GdsLayer) -> &[Rect] {
        self.shapes.get(&layer).map(|v| v.as_slice()).unwrap_or(&[])
    }
}

/// Reads every cell of a GDS file. A cell whose geometry cannot be read
/// (an angled edge, a rotation off 90 degrees, a missing reference) is an
/// error naming the cell.
pub fn read_library(path: &Path) -> Result<Vec<FlatCell>, GeomError> {
    let fail = |message: String| GeomError::new(path, message);

    let library = open_library(path)?;

    let by_name: BTreeMap<&str, &GdsStruct> =
        library.structs.iter().map(|cell| (cell.name.as_str(), cell)).collect();
    let mut cells = Vec::new();
    for cell in &library.structs {
        let mut flat = FlatCell {
            name: cell.name.clone(),
            ..Default::default()
        };
        flatten(&by_name, cell, &Transform::IDENTITY, 0, &mut flat)
            .map_err(|message| fail(format!("cell {}: {message}", cell.name)))?;
        cells.push(flat);
    }
    Ok(cells)
}

// Reference depth past which a library is taken to be cyclic
const MAX_DEPTH: usize = 32;

fn flatten(
    by_name: &BTreeMap<&str, &GdsStruct>,
    cell: &GdsStruct,
    transform: &Transform,
    depth: usize,
    out: &mut FlatCell,
) -> Result<(), String> {
    if depth > MAX_DEPTH {
        return Err(format!("references nest deeper than {MAX_DEPTH} levels at {}", cell.name));
    }
    for element in &cell.elems {
        match element {
            GdsElement::GdsBoundary(boundary) => {
                let points = points(&boundary.xy);
                let rects = polygon_rects(&points).ok_or_else(|| {
                    format!("boundary on {}/{} has an edge that is not Manhattan", boundary.layer, boundary.datatype)
                })?;
                push(out, (boundary.layer, boundary.datatype), rects, transform);
            }
            GdsElement::GdsBox(gds_box) => {
                let points = points(&gds_box.xy);
                let rects = polygon_rects(&points)
                    .ok_or_else(|| format!("box on {}/{} is not a rectangle", gds_box.layer, gds_box.boxtype))?;
                push(out, (gds_box.layer, gds_box.boxtype), rects, transform);
            }
            GdsElement::GdsPath(path) => {
                let layer = (path.layer, path.datatype);
                let rects = path_rects(
                    &points(&path.xy),
                    path.width.unwrap_or(0).into(),
                    path.path_type.unwrap_or(0),
                    path.begin_extn.unwrap_or(0).into(),
                    path.end_extn.unwrap_or(0).into(),
                )
                .map_err(|message| format!("path on {}/{}: {message}", layer.0, layer.1))?;
                push(out, layer, rects, transform);
            }
            GdsElement::GdsTextElem(text) => {
                let (x, y) = transform.apply(text.xy.x.into(), text.xy.y.into());
                out.labels.push(((text.layer, text.texttype), text.string.clone(), x, y));
            }
            GdsElement::GdsStructRef(reference) => {
                let child = lookup(by_name, &reference.name)?;
                let local = Transform::from_strans(reference.strans.as_ref(), reference.xy.x.into(), reference.xy.y.into())?;
                flatten(by_name, child, &transform.then(&local), depth + 1, out)?;
            }
            GdsElement::GdsArrayRef(array) => {
                let child = lookup(by_name, &array.name)?;
                for (x, y) in array_origins(array)? {
                    let local = Transform::from_strans(array.strans.as_ref(), x, y)?;
                    flatten(by_name, child, &transform.then(&local), depth + 1, out)?;
                }
            }
            GdsElement::GdsNode(_) => {}
        }
    }
    Ok(())
}

/// The origin of every element of an array reference, row by row.
pub(crate) fn array_origins(array: &GdsArrayRef) -> Result<Vec<(i64, i64)>, String> {
    let (cols, rows) = (i64::from(array.cols), i64::from(array.rows));
    if cols <= 0 || rows <= 0 {
        return Err(format!("array of {} has {cols} by {rows} elements", array.name));
    }
    let origin = (i64::from(array.xy[0].x), i64::from(array.xy[0].y));
    let column = ((i64::from(array.xy[1].x) - origin.0) / cols, (i64::from(array.xy[1].y) - origin.1) / cols);
    let row = ((i64::from(array.xy[2].x) - origin.0) / rows, (i64::from(array.xy[2].y) - origin.1) / rows);
    let mut origins = Vec::new();
    for r in 0..rows {
        for c in 0..cols {
            origins.push((origin.0 + c * column.0 + r * row.0, origin.1 + c * column.1 + r * row.1));
        }
    }
    Ok(origins)
}

fn lookup<'a>(by_name: &BTreeMap<&str, &'a GdsStruct>, name: &str) -> Result<&'a GdsStruct, String> {
    by_name
        .get(name)
        .copied()
        .ok_or_else(|| format!("references cell {name}, which the library does not hold"))
}

fn points(xy: &[GdsPoint]) -> Vec<(i64, i64)> {
    xy.iter().map(|p| (i64::from(p.x), i64::from(p.y))).collect()
}

fn push(out: &mut FlatCell, layer: GdsLayer, rects: Vec<Rect>, transform: &Transform) {
    let list = out.shapes.entry(layer).or_default();
    list.extend(rects.iter().map(|rect| transform.rect(rect)));
}

/// Splits a Manhattan polygon into rectangles, slab by slab between its
/// vertex heights, by even-odd filling. None when an edge is angled.
pub fn polygon_rects(points: &[(i64, i64)]) -> Option<Vec<Rect>> {
    let mut corners = points.to_vec();
    if corners.len() > 1 && corners.first() == corners.last() {
        corners.pop();
    }
    if corners.len() < 4 {
        return None;
    }

    let mut verticals = Vec::new();
    for i in 0..corners.len() {
        let (a, b) = (corners[i], corners[(i + 1) % corners.len()]);
        match (a.0 == b.0, a.1 == b.1) {
            (true, false) => verticals.push((a.0, a.1.min(b.1), a.1.max(b.1))),
            (false, true) | (true, true) => {}
            (false, false) => return None,
        }
    }

    let mut heights: Vec<i64> = corners.iter().map(|c| c.1).collect();
    heights.sort_unstable();
    heights.dedup();
    let mut rects = Vec::new();
    for pair in heights.windows(2) {
        let (y0, y1) = (pair[0], pair[1]);
        let mut xs: Vec<i64> = verticals
            .iter()
            .filter(|(_, low, high)| *low <= y0 && y1 <= *high)
            .map(|(x, _, _)| *x)
            .collect();
        xs.sort_unstable();
        for span in xs.chunks(2) {
            if let [x0, x1] = span {
                if x0 < x1 {
                    rects.push(Rect::new(*x0, y0, *x1, y1));
                }
            }
        }
    }
    Some(rects)
}

/// Rectangles of a Manhattan path. Inner vertices are extended by half the
/// width, which fills a square bend exactly; the ends follow the path type
/// (0 flush, 2 half the width, 4 the given extensions). Round ends are refused.
pub fn path_rects(
    points: &[(i64, i64)],
    width: i64,
    path_type: i16,
    begin_extension: i64,
    end_extension: i64,
) -> Result<Vec<Rect>, String> {
    if width <= 0 {
        return Err(format!("width {width} is not positive"));
    }
    if points.len() < 2 {
        return Err("fewer than two points".to_string());
    }
    let half = width / 2;
    let (begin, end) = match path_type {
        0 => (0, 0),
        2 => (half, half),
        4 => (begin_extension, end_extension),
        other => return Err(format!("path type {other} is not supported")),
    };

    let last = points.len() - 2;
    let mut rects = Vec::new();
    for (i, pair) in points.windows(2).enumerate() {
        let (a, b) = (pair[0], pair[1]);
        let start = if i == 0 { begin } else { half };
        let stop = if i == last { end } else { half };
        let rect = if a.1 == b.1 && a.0 != b.0 {
            let (low, high) = if a.0 < b.0 { (a.0 - start, b.0 + stop) } else { (b.0 - stop, a.0 + start) };
            Rect::new(low, a.1 - half, high, a.1 + width - half)
        } else if a.0 == b.0 && a.1 != b.1 {
            let (low, high) = if a.1 < b.1 { (a.1 - start, b.1 + stop) } else { (b.1 - stop, a.1 + start) };
            Rect::new(a.0 - half, low, a.0 + width - half, high)
        } else {
            return Err(format!("segment ({}, {}) to ({}, {}) is not Manhattan", a.0, a.1, b.0, b.1));
        };
        rects.push(rect);
    }
    Ok(rects)
}

/// Reflection about x, then a rotation by a multiple of 90 degrees, then a shift.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub(crate) struct Transform {
    pub(crate) reflect: bool,
    pub(crate) quarter_turns: u8,
    dx: i64,
    dy: i64,
}

impl Transform {
    const IDENTITY: Transform = Transform {
        reflect: false,
        quarter_turns: 0,
        dx: 0,
        dy: 0,
    };

    pub(crate) fn from_strans(strans: Option<&GdsStrans>, dx: i64, dy: i64) -> Result<Transform, String> {
        let Some(strans) = strans else {
            return Ok(Transform { dx, dy, ..Transform::IDENTITY });
        };
        if let Some(mag) = strans.mag {
            if (mag - 1.0).abs() > 1e-12 {
                return Err(format!("a reference magnified by {mag} is not supported"));
            }
        }
        if strans.abs_mag || strans.abs_angle {
            return Err("absolute magnification or angle is not supported".to_string());
        }
        let angle = strans.angle.unwrap_or(0.0);
        let turns = angle / 90.0;
        if (turns - turns.round()).abs() > 1e-9 {
            return Err(format!("a reference turned by {angle} degrees is not supported"));
        }
        Ok(Transform {
            reflect: strans.reflected,
            quarter_turns: (turns.round() as i64).rem_euclid(4) as u8,
            dx,
            dy,
        })
    }

    fn apply(&self, x: i64, y: i64) -> (i64, i64) {
        let y = if self.reflect { -y } else { y };
        let (x, y) = match self.quarter_turns {
            0 => (x, y),
            1 => (-y, x),
            2 => (-x, -y),
            _ => (y, -x),
        };
        (x + self.dx, y + self.dy)
    }

    fn rect(&self, rect: &Rect) -> Rect {
        let (x0, y0) = self.apply(rect.x0, rect.y0);
        let (x1, y1) = self.apply(rect.x1, rect.y1);
        Rect::new(x0, y0, x1, y1)
    }

    /// The transform that applies `inner` first and then this one.
    fn then(&self, inner: &Transform) -> Transform {
        let (dx, dy) = self.apply(inner.dx, inner.dy);
        // a reflection turns later rotations the other way
        let turns = if self.reflect {
            (i16::from(self.quarter_turns) - i16::from(inner.quarter_turns)).rem_euclid(4)
        } else {
            (i16::from(self.quarter_turns) + i16::from(inner.quarter_turns)).rem_euclid(4)
        };
        Transform {
            reflect: self.reflect ^ inner.reflect,
            quarter_turns: turns as u8,
            dx,
            dy,
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn l_shape_splits_into_two_slabs() {
        let points = [(0, 0), (30, 0), (30, 10), (10, 10), (10, 20), (0, 20)];
        let rects = polygon_rects(&points).unwrap();
        assert_eq!(rects, vec![Rect::new(0, 0, 30, 10), Rect::new(0, 10, 10, 20)]);
        assert!(polygon_rects(&[(0, 0), (10, 5), (0, 10), (0, 0)]).is_none());
    }

    #[test]
    fn bent_flush_path_fills_its_corner() {
        let rects = path_rects(&[(0, 0), (100, 0), (100, 100)], 20, 0, 0, 0).unwrap();
        assert_eq!(rects, vec![Rect::new(0, -10, 110, 10), Rect::new(90, -10, 110, 100)]);
        let extended = path_rects(&[(0, 0), (100, 0)], 20, 2, 0, 0).unwrap();
        assert_eq!(extended, vec![Rect::new(-10, -10, 110, 10)]);
        assert!(path_rects(&[(0, 0), (100, 0)], 20, 1, 0, 0).is_err());
    }

    #[test]
    fn composed_transforms_match_step_by_step() {
        let outer = Transform { reflect: true, quarter_turns: 1, dx: 5, dy: 7 };
        let inner = Transform { reflect: false, quarter_turns: 1, dx: 11, dy: -3 };
        let both = outer.then(&inner);
        for (x, y) in [(0, 0), (10, 0), (3, 17), (-8, 4)] {
            let (ix, iy) = inner.apply(x, y);
            assert_eq!(both.apply(x, y), outer.apply(ix, iy));
        }
    }
}
