mod common;

use std::path::Path;

use common::{case, sample, scratch};
use dicla_geom::gds::{read_gds, read_gds_cell, write_gds};
use dicla_geom::{GeomError, Layer, Rect, Shape};
use gds21::{GdsBoundary, GdsLibrary, GdsPoint, GdsStruct, GdsStructRef, GdsTextElem, GdsUnits};

fn assert_names(error: GeomError, path: &Path, words: &str) {
    let text = error.to_string();
    assert!(text.contains(&path.display().to_string()), "{text}");
    assert!(text.contains(words), "{text}");
}

/// A library in our units with the given cells, each holding an outline and `elements`.
fn save(path: &Path, cells: &[(&str, Vec<gds21::GdsElement>)]) {
    let mut library = GdsLibrary::new("other");
    library.units = GdsUnits::new(1e-3, 1e-9);
    for (name, elements) in cells {
        let mut cell = GdsStruct::new(*name);
        cell.elems.push(polygon(
            235,
            4,
            &[(0, 0), (460, 0), (460, 5440), (0, 5440), (0, 0)],
        ));
        cell.elems.extend(elements.iter().cloned());
        library.structs.push(cell);
    }
    library.save(path).unwrap();
}

fn polygon(layer: i16, datatype: i16, points: &[(i32, i32)]) -> gds21::GdsElement {
    GdsBoundary {
        layer,
        datatype,
        xy: GdsPoint::vec(points),
        ..Default::default()
    }
    .into()
}

#[test]
fn round_trip_keeps_shapes_and_labels() {
    let folder = scratch("gds-round-trip");
    let path = folder.join("sample.gds");
    let layout = sample();
    write_gds(&layout, &path).unwrap();
    let back = read_gds(&path).unwrap();

    assert_eq!(back.name, layout.name);
    assert_eq!((back.width, back.height), (1840, 5440));
    let expected: Vec<Shape> = layout
        .shapes
        .iter()
        .map(|shape| Shape {
            net: None,
            ..shape.clone()
        })
        .collect();
    assert_eq!(back.shapes, expected);
    assert_eq!(back.labels, layout.labels);
    assert!(back.pins.is_empty() && back.obstructions.is_empty());
    assert_eq!(read_gds_cell(&path, "geom_sample_qr").unwrap(), back);
}

#[test]
fn two_writes_are_identical() {
    let folder = scratch("gds-twice");
    let (first, second) = (folder.join("first.gds"), folder.join("second.gds"));
    write_gds(&sample(), &first).unwrap();
    std::thread::sleep(std::time::Duration::from_millis(1100));
    write_gds(&sample(), &second).unwrap();
    assert_eq!(
        std::fs::read(&first).unwrap(),
        std::fs::read(&second).unwrap()
    );
}

#[test]
fn zero_area_shape_is_refused() {
    let folder = scratch("gds-zero-area");
    let path = folder.join("flat.gds");
    let mut layout = sample();
    layout.shapes.push(Shape {
        layer: Layer::Met1,
        rect: Rect::new(0, 100, 1840, 100),
        net: None,
    });
    assert_names(write_gds(&layout, &path).unwrap_err(), &path, "has no area");

    layout.shapes.last_mut().unwrap().rect = Rect::new(0, 100, 1840, 101);
    write_gds(&layout, &path).unwrap();
}

#[test]
fn rectangles_in_any_winding_are_read() {
    let folder = scratch("gds-winding");
    let path = folder.join("winding.gds");
    let clockwise = polygon(68, 20, &[(0, 0), (0, 480), (460, 480), (460, 0), (0, 0)]);
    let open = polygon(67, 20, &[(460, 480), (0, 480), (0, 0), (460, 0)]);
    save(&path, &[("winding", vec![clockwise, open])]);
    let back = read_gds(&path).unwrap();
    let rect = Rect::new(0, 0, 460, 480);
    assert_eq!(
        back.shapes[0],
        Shape {
            layer: Layer::Met1,
            rect,
            net: None
        }
    );
    assert_eq!(
        back.shapes[1],
        Shape {
            layer: Layer::Li1,
            rect,
            net: None
        }
    );
}

#[test]
fn non_rectangles_are_errors() {
    let folder = scratch("gds-polygon");
    let shapes = [
        (
            "ell",
            vec![
                (0, 0),
                (460, 0),
                (460, 200),
                (200, 200),
                (200, 480),
                (0, 480),
                (0, 0),
            ],
        ),
        (
            "diagonal",
            vec![(0, 0), (460, 0), (500, 480), (0, 480), (0, 0)],
        ),
        ("sliver", vec![(0, 0), (200, 0), (460, 0), (0, 0)]),
    ];
    for (name, points) in shapes {
        let path = folder.join(format!("{name}.gds"));
        save(&path, &[(name, vec![polygon(68, 20, &points)])]);
        assert_names(read_gds(&path).unwrap_err(), &path, "is not a rectangle");
    }
}

#[test]
fn unknown_layers_are_errors() {
    let folder = scratch("gds-layers");
    let path = folder.join("boundary.gds");
    save(
        &path,
        &[(
            "odd",
            vec![polygon(68, 21, &[(0, 0), (10, 0), (10, 10), (0, 10)])],
        )],
    );
    assert_names(read_gds(&path).unwrap_err(), &path, "layer 68/21");

    let path = folder.join("text.gds");
    let text = GdsTextElem {
        string: "A".to_string(),
        layer: 67,
        texttype: 6,
        xy: GdsPoint::new(10, 10),
        ..Default::default()
    };
    save(&path, &[("odd", vec![text.into()])]);
    assert_names(read_gds(&path).unwrap_err(), &path, "layer 67/6");
}

#[test]
fn top_cell_is_found_or_named() {
    let folder = scratch("gds-cells");
    let path = folder.join("two.gds");
    save(&path, &[("left", vec![]), ("right", vec![])]);
    assert_names(
        read_gds(&path).unwrap_err(),
        &path,
        "2 top cells (left, right)",
    );
    assert_eq!(read_gds_cell(&path, "right").unwrap().name, "right");
    assert_names(
        read_gds_cell(&path, "middle").unwrap_err(),
        &path,
        "no cell named middle",
    );

    let path = folder.join("nested.gds");
    let reference = GdsStructRef {
        name: "leaf".to_string(),
        xy: GdsPoint::new(0, 0),
        ..Default::default()
    };
    save(&path, &[("leaf", vec![]), ("top", vec![reference.into()])]);
    assert_names(
        read_gds(&path).unwrap_err(),
        &path,
        "unsupported element cell reference",
    );
    assert_eq!(read_gds_cell(&path, "leaf").unwrap().width, 460);
}

#[test]
fn outline_is_required_at_origin() {
    let folder = scratch("gds-outline");
    let path = folder.join("none.gds");
    let mut library = GdsLibrary::new("other");
    let mut cell = GdsStruct::new("bare");
    cell.elems
        .push(polygon(68, 20, &[(0, 0), (10, 0), (10, 10), (0, 10)]));
    library.structs.push(cell);
    library.save(&path).unwrap();
    assert_names(read_gds(&path).unwrap_err(), &path, "has no outline");

    let path = folder.join("shifted.gds");
    library.structs[0]
        .elems
        .push(polygon(235, 4, &[(0, 5), (460, 5), (460, 5445), (0, 5445)]));
    library.save(&path).unwrap();
    assert_names(
        read_gds(&path).unwrap_err(),
        &path,
        "does not start at the origin",
    );
}

#[test]
fn other_database_unit_is_an_error() {
    let folder = scratch("gds-units");
    let path = folder.join("angstrom.gds");
    let mut layout = sample();
    layout.shapes.clear();
    write_gds(&layout, &path).unwrap();
    let mut library = GdsLibrary::open(&path).unwrap();
    library.units = GdsUnits::new(1e-4, 1e-10);
    library.save(&path).unwrap();
    assert_names(read_gds(&path).unwrap_err(), &path, "database unit");
}

#[test]
fn missing_and_garbled_files_are_errors() {
    let missing = case("missing.gds");
    assert_names(read_gds(&missing).unwrap_err(), &missing, "cannot read");

    // a GDS cut off part way, written here because no GDS is ever committed
    let folder = scratch("gds-text");
    let whole = folder.join("whole.gds");
    write_gds(&sample(), &whole).unwrap();
    let bytes = std::fs::read(&whole).unwrap();
    let garbled = folder.join("garbled.gds");
    std::fs::write(&garbled, &bytes[..bytes.len() * 2 / 3 + 1]).unwrap();
    assert_names(read_gds(&garbled).unwrap_err(), &garbled, "not a GDS file");

    let text = folder.join("text.gds");
    std::fs::write(&text, "MACRO not_gds\n").unwrap();
    assert_names(read_gds(&text).unwrap_err(), &text, "not a GDS file");
}
