mod common;

use std::path::{Path, PathBuf};

use common::{save, scratch};
use dicla_geom::flat::read_library;
use dicla_geom::gds::write_gds;
use dicla_geom::place::{read_placements, write_placed, Orient, Placement};
use dicla_geom::{GeomError, Layer, Layout, Rect, Shape};
use gds21::{GdsArrayRef, GdsBoundary, GdsElement, GdsPoint, GdsStrans, GdsStructRef};

const MARK: Rect = Rect {
    x0: 100,
    y0: 200,
    x1: 300,
    y1: 700,
};

fn assert_names(error: GeomError, path: &Path, words: &str) {
    let text = error.to_string();
    assert!(text.contains(&path.display().to_string()), "{text}");
    assert!(text.contains(words), "{text}");
}

fn cell_file(folder: &Path, name: &str, layer: Layer, rect: Rect) -> PathBuf {
    let layout = Layout {
        name: name.to_string(),
        width: 920,
        height: 2720,
        site: "qr16".to_string(),
        shapes: vec![Shape {
            layer,
            rect,
            net: None,
        }],
        ..Default::default()
    };
    let path = folder.join(format!("{name}-{}.gds", rect.x0));
    write_gds(&layout, &path).unwrap();
    path
}

fn place(cell: &str, x: i64, y: i64, orient: Orient) -> Placement {
    Placement {
        cell: cell.to_string(),
        x,
        y,
        orient,
    }
}

/// Where a rectangle of a cell lands when the cell is placed at (x, y).
fn landed(rect: Rect, x: i64, y: i64, orient: Orient) -> Rect {
    match orient {
        Orient::R0 => Rect::new(x + rect.x0, y + rect.y0, x + rect.x1, y + rect.y1),
        Orient::MX => Rect::new(x + rect.x0, y - rect.y1, x + rect.x1, y - rect.y0),
        Orient::MY => Rect::new(x - rect.x1, y + rect.y0, x - rect.x0, y + rect.y1),
        Orient::R180 => Rect::new(x - rect.x1, y - rect.y1, x - rect.x0, y - rect.y0),
    }
}

fn leaf() -> GdsElement {
    GdsBoundary {
        layer: 68,
        datatype: 20,
        xy: GdsPoint::vec(&[(0, 0), (100, 0), (100, 100), (0, 100), (0, 0)]),
        ..Default::default()
    }
    .into()
}

fn strans(reflected: bool, angle: f64) -> Option<GdsStrans> {
    Some(GdsStrans {
        reflected,
        angle: Some(angle),
        ..Default::default()
    })
}

#[test]
fn row_in_all_orientations_reads_back_and_flattens() {
    let folder = scratch("place-row");
    let alpha = cell_file(&folder, "alpha", Layer::Met1, MARK);
    let beta = cell_file(&folder, "beta", Layer::Li1, Rect::new(50, 50, 870, 2670));
    let alpha_again = folder.join("alpha-again.gds");
    std::fs::copy(&alpha, &alpha_again).unwrap();

    let mut placements = Vec::new();
    for (i, orient) in Orient::ALL.into_iter().enumerate() {
        let x = 2000 * i as i64;
        placements.push(place("alpha", x, 0, orient));
        placements.push(place("beta", x + 1000, 5440, orient));
    }
    let path = folder.join("row.gds");
    write_placed(&path, "row", &[alpha, beta, alpha_again], &placements).unwrap();

    assert_eq!(
        read_placements(&path, None).unwrap(),
        ("row".to_string(), placements.clone())
    );
    assert_eq!(read_placements(&path, Some("row")).unwrap().1, placements);

    let cells = read_library(&path).unwrap();
    let row = cells.iter().find(|cell| cell.name == "row").unwrap();
    let mut expected: Vec<Rect> = placements
        .iter()
        .filter(|placement| placement.cell == "alpha")
        .map(|placement| landed(MARK, placement.x, placement.y, placement.orient))
        .collect();
    expected.sort();
    let mut met1 = row.rects(Layer::Met1.gds()).to_vec();
    met1.sort();
    assert_eq!(met1, expected);

    // the checks place rectangles without flattening
    for placement in &placements {
        assert_eq!(placement.place(&MARK), landed(MARK, placement.x, placement.y, placement.orient));
    }
}

#[test]
fn two_writes_are_identical() {
    let folder = scratch("place-twice");
    let alpha = cell_file(&folder, "alpha", Layer::Met1, MARK);
    let placements = [
        place("alpha", 0, 0, Orient::R0),
        place("alpha", 920, 0, Orient::MY),
    ];
    let (first, second) = (folder.join("first.gds"), folder.join("second.gds"));
    write_placed(&first, "row", &[alpha.clone()], &placements).unwrap();
    std::thread::sleep(std::time::Duration::from_millis(1100));
    write_placed(&second, "row", &[alpha], &placements).unwrap();
    assert_eq!(
        std::fs::read(&first).unwrap(),
        std::fs::read(&second).unwrap()
    );
}

#[test]
fn missing_and_conflicting_cells_are_errors() {
    let folder = scratch("place-missing");
    let alpha = cell_file(&folder, "alpha", Layer::Met1, MARK);
    let other_alpha = cell_file(&folder, "alpha", Layer::Met1, Rect::new(0, 0, 50, 50));
    let path = folder.join("row.gds");

    let ghost = [
        place("alpha", 0, 0, Orient::R0),
        place("ghost", 920, 0, Orient::R0),
    ];
    let error = write_placed(&path, "row", &[alpha.clone()], &ghost).unwrap_err();
    assert_names(
        error,
        &path,
        "placement 1 names cell ghost, which no source holds",
    );

    let error = write_placed(&path, "row", &[alpha.clone(), other_alpha], &ghost[..1]).unwrap_err();
    assert_names(error, &alpha, "cell alpha is drawn differently in");
}

#[test]
fn array_reference_expands_row_by_row() {
    let path = scratch("place-array").join("array.gds");
    let array = GdsArrayRef {
        name: "leaf".to_string(),
        xy: [
            GdsPoint::new(0, 100),
            GdsPoint::new(300, 100),
            GdsPoint::new(0, 300),
        ],
        cols: 3,
        rows: 2,
        strans: strans(true, 0.0),
        ..Default::default()
    };
    save(
        &path,
        &[("leaf", vec![leaf()]), ("top", vec![array.into()])],
    );

    let (top, placements) = read_placements(&path, None).unwrap();
    assert_eq!(top, "top");
    let expected: Vec<Placement> = [
        (0, 100),
        (100, 100),
        (200, 100),
        (0, 200),
        (100, 200),
        (200, 200),
    ]
    .into_iter()
    .map(|(x, y)| place("leaf", x, y, Orient::MX))
    .collect();
    assert_eq!(placements, expected);
}

#[test]
fn unreadable_rows_are_errors() {
    let folder = scratch("place-errors");

    let two_tops = folder.join("two-tops.gds");
    save(&two_tops, &[("one", vec![leaf()]), ("two", vec![leaf()])]);
    assert_names(
        read_placements(&two_tops, None).unwrap_err(),
        &two_tops,
        "2 top cells (one, two)",
    );
    assert_eq!(
        read_placements(&two_tops, Some("two")).unwrap(),
        ("two".to_string(), vec![])
    );
    assert_names(
        read_placements(&two_tops, Some("three")).unwrap_err(),
        &two_tops,
        "no cell named three",
    );

    let turned = folder.join("turned.gds");
    let reference = GdsStructRef {
        name: "leaf".to_string(),
        xy: GdsPoint::new(1000, 2000),
        strans: strans(false, 90.0),
        ..Default::default()
    };
    save(
        &turned,
        &[("leaf", vec![leaf()]), ("top", vec![reference.into()])],
    );
    let error = read_placements(&turned, None).unwrap_err();
    assert_names(
        error,
        &turned,
        "cell top: reference to leaf at (1000, 2000) is turned by 90 degrees",
    );

    let garbled = folder.join("garbled.gds");
    std::fs::write(&garbled, b"not a stream file at all").unwrap();
    assert_names(
        read_placements(&garbled, None).unwrap_err(),
        &garbled,
        "not a GDS file",
    );
    let error = write_placed(&folder.join("row.gds"), "row", &[garbled.clone()], &[]).unwrap_err();
    assert_names(error, &garbled, "not a GDS file");
}
