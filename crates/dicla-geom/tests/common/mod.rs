#![allow(dead_code)]

use std::path::{Path, PathBuf};

use gds21::{GdsElement, GdsLibrary, GdsStruct, GdsUnits};

use dicla_geom::{Direction, Label, Layer, Layout, Pin, PinUse, Rect, Shape};

pub fn case(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
        .join("../../tests/cases/geom")
        .join(name)
}

/// Writes cells of raw GDS elements, in a 1 nm database unit, as one library.
pub fn save(path: &Path, cells: &[(&str, Vec<GdsElement>)]) {
    let mut library = GdsLibrary::new("other");
    library.units = GdsUnits::new(1e-3, 1e-9);
    for (name, elements) in cells {
        let mut cell = GdsStruct::new(*name);
        cell.elems.extend(elements.iter().cloned());
        library.structs.push(cell);
    }
    library.save(path).unwrap();
}

/// A fresh scratch folder for one test.
pub fn scratch(test: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("dicla-geom-{}-{test}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn pin(net: &str, direction: Direction, usage: PinUse, shapes: &[(Layer, Rect)]) -> Pin {
    Pin {
        net: net.to_string(),
        direction,
        usage,
        shapes: shapes.to_vec(),
    }
}

fn shape(layer: Layer, rect: Rect, net: Option<&str>) -> Shape {
    Shape {
        layer,
        rect,
        net: net.map(str::to_string),
    }
}

/// A made-up cell four qr16 sites wide (1.84 by 5.44 um) with the template's
/// met1 rails and straps, two li1 signal pins and some device layers.
pub fn sample() -> Layout {
    let vs1 = Rect::new(0, -240, 1840, 240);
    let vd1 = Rect::new(0, 5200, 1840, 5680);
    let vs2 = Rect::new(0, 380, 1840, 640);
    let vd2 = Rect::new(0, 1060, 1840, 1320);
    let a = Rect::new(145, 2765, 315, 3435);
    let y = Rect::new(1525, 1785, 1695, 4445);
    Layout {
        name: "geom_sample_qr".to_string(),
        width: 1840,
        height: 5440,
        site: "qr16".to_string(),
        shapes: vec![
            shape(Layer::Nwell, Rect::new(-190, 3700, 2030, 5630), Some("Vd1")),
            shape(Layer::Nwell, Rect::new(-190, 1225, 2030, 2430), Some("Vd2")),
            shape(Layer::Diff, Rect::new(355, 4200, 1485, 4850), None),
            shape(Layer::Poly, Rect::new(765, 1100, 915, 5000), Some("A")),
            shape(Layer::Li1, a, Some("A")),
            shape(Layer::Li1, y, Some("Y")),
            shape(Layer::Mcon, Rect::new(145, -85, 315, 85), Some("Vs1")),
            shape(Layer::Met1, vs1, Some("Vs1")),
            shape(Layer::Met1, vd1, Some("Vd1")),
            shape(Layer::Met1, vs2, Some("Vs2")),
            shape(Layer::Met1, vd2, Some("Vd2")),
            shape(Layer::Li1Pin, a, Some("A")),
            shape(Layer::Met1Pin, vs1, Some("Vs1")),
        ],
        labels: vec![
            Label {
                layer: Layer::Li1Label,
                text: "A".to_string(),
                x: 230,
                y: 3100,
            },
            Label {
                layer: Layer::Li1Label,
                text: "Y".to_string(),
                x: 1610,
                y: 3100,
            },
            Label {
                layer: Layer::Met1Label,
                text: "Vs1".to_string(),
                x: 920,
                y: 0,
            },
            Label {
                layer: Layer::Met1Label,
                text: "Vd1".to_string(),
                x: 920,
                y: 5440,
            },
            Label {
                layer: Layer::NwellLabel,
                text: "Vd2".to_string(),
                x: 920,
                y: 1800,
            },
        ],
        pins: vec![
            pin("A", Direction::Input, PinUse::Signal, &[(Layer::Li1, a)]),
            pin("Y", Direction::Output, PinUse::Signal, &[(Layer::Li1, y)]),
            pin(
                "Vd1",
                Direction::Inout,
                PinUse::Power,
                &[(Layer::Met1, vd1)],
            ),
            pin(
                "Vs1",
                Direction::Inout,
                PinUse::Ground,
                &[(Layer::Met1, vs1)],
            ),
            pin(
                "Vd2",
                Direction::Inout,
                PinUse::Power,
                &[(Layer::Met1, vd2)],
            ),
            pin(
                "Vs2",
                Direction::Inout,
                PinUse::Ground,
                &[(Layer::Met1, vs2)],
            ),
        ],
        obstructions: vec![
            (Layer::Li1, Rect::new(0, -85, 1840, 85)),
            (Layer::Met1, Rect::new(0, 2000, 1840, 2400)),
            (Layer::Li1, Rect::new(0, 5355, 1840, 5525)),
            (Layer::Li1, Rect::new(600, 1200, 1100, 4000)),
        ],
    }
}
