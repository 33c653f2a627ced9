mod common;

use std::path::{Path, PathBuf};

use common::{save, scratch};
use dicla_geom::flat::{read_library, FlatCell};
use dicla_geom::Rect;
use gds21::{GdsBoundary, GdsElement, GdsPath, GdsPoint, GdsStrans, GdsStructRef};

const MET1: (i16, i16) = (68, 20);

fn saved(test: &str, cells: &[(&str, Vec<GdsElement>)]) -> PathBuf {
    let path = scratch(test).join("flat.gds");
    save(&path, cells);
    path
}

fn polygon(points: &[(i32, i32)]) -> GdsElement {
    GdsBoundary { layer: MET1.0, datatype: MET1.1, xy: GdsPoint::vec(points), ..Default::default() }.into()
}

fn path(points: &[(i32, i32)], width: i32, path_type: i16) -> GdsElement {
    GdsPath {
        layer: MET1.0,
        datatype: MET1.1,
        xy: GdsPoint::vec(points),
        width: Some(width),
        path_type: Some(path_type),
        ..Default::default()
    }
    .into()
}

fn reference(name: &str, x: i32, y: i32, reflected: bool, angle: f64) -> GdsElement {
    let strans = GdsStrans { reflected, angle: Some(angle), ..Default::default() };
    GdsStructRef { name: name.to_string(), xy: GdsPoint::new(x, y), strans: Some(strans), ..Default::default() }.into()
}

fn cell<'a>(cells: &'a [FlatCell], name: &str) -> &'a FlatCell {
    cells.iter().find(|c| c.name == name).unwrap()
}

fn sorted(rects: &[Rect]) -> Vec<Rect> {
    let mut rects = rects.to_vec();
    rects.sort();
    rects
}

fn assert_error(path: &Path, words: &str) {
    let said = read_library(path).unwrap_err().to_string();
    assert!(said.contains(&path.display().to_string()), "{said}");
    assert!(said.contains(words), "{said}");
}

#[test]
fn l_shaped_polygon_becomes_two_rectangles() {
    let l = polygon(&[(0, 0), (300, 0), (300, 100), (100, 100), (100, 200), (0, 200), (0, 0)]);
    let cells = read_library(&saved("flat-l", &[("ell", vec![l])])).unwrap();
    let expected = vec![Rect::new(0, 0, 300, 100), Rect::new(0, 100, 100, 200)];
    assert_eq!(sorted(cell(&cells, "ell").rects(MET1)), expected);
}

#[test]
fn flush_and_extended_paths() {
    let flush = path(&[(0, 0), (1000, 0)], 480, 0);
    let extended = path(&[(0, 2000), (0, 1000)], 200, 2);
    let cells = read_library(&saved("flat-paths", &[("paths", vec![flush, extended])])).unwrap();
    let expected = vec![Rect::new(-100, 900, 100, 2100), Rect::new(0, -240, 1000, 240)];
    assert_eq!(sorted(cell(&cells, "paths").rects(MET1)), expected);
}

#[test]
fn references_land_where_their_transform_puts_them() {
    let leaf = polygon(&[(10, 20), (110, 20), (110, 70), (10, 70), (10, 20)]);
    let parent = vec![reference("leaf", 1000, 2000, true, 90.0), reference("leaf", 5000, 0, false, 90.0)];
    let cells = read_library(&saved("flat-references", &[("leaf", vec![leaf]), ("parent", parent)])).unwrap();

    // Reflected about x and turned a quarter, (x, y) lands on (y, x). Turned
    // only, it lands on (-y, x).
    let reflected_turned = Rect::new(1020, 2010, 1070, 2110);
    let turned = Rect::new(4930, 10, 4980, 110);
    assert_eq!(sorted(cell(&cells, "parent").rects(MET1)), sorted(&[reflected_turned, turned]));
    assert_eq!(cell(&cells, "leaf").rects(MET1), [Rect::new(10, 20, 110, 70)]);
}

#[test]
fn angled_polygon_names_its_cell() {
    let angled = polygon(&[(0, 0), (100, 0), (150, 100), (0, 100), (0, 0)]);
    let path = saved("flat-angled", &[("slanted", vec![angled])]);
    assert_error(&path, "cell slanted: boundary on 68/20 has an edge that is not Manhattan");
}

#[test]
fn reference_to_a_missing_cell_is_an_error() {
    let path = saved("flat-missing", &[("parent", vec![reference("ghost", 0, 0, false, 0.0)])]);
    assert_error(&path, "cell parent: references cell ghost, which the library does not hold");
}

#[test]
fn cyclic_references_are_an_error() {
    let cells = [
        ("ping", vec![reference("pong", 0, 0, false, 0.0)]),
        ("pong", vec![reference("ping", 0, 0, false, 0.0)]),
    ];
    assert_error(&saved("flat-cycle", &cells), "references nest deeper than 32 levels");
}
