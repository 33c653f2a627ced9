mod common;

use std::path::{Path, PathBuf};

use common::*;
use dicla_check::{abutment, CheckError, Library};
use dicla_tech::Template;

fn assert_names(error: CheckError, path: &Path, words: &str) {
    let text = error.to_string();
    assert_eq!(error.file, path, "{text}");
    assert!(text.contains(&path.display().to_string()), "{text}");
    assert!(text.contains(words), "{text}");
}

fn load_error(gds: &[PathBuf], lef: &[PathBuf], only: &[&str]) -> CheckError {
    let template = qr16();
    let only: Vec<String> = only.iter().map(|name| name.to_string()).collect();
    Library::load(&template.outline, template.grid, gds, lef, &only).unwrap_err()
}

#[test]
fn missing_template_is_named() {
    let path = scratch("missing_template").join("none.toml");
    let error = CheckError::from(Template::load(&path).unwrap_err());
    assert_names(error, &path, "cannot read");
}

#[test]
fn garbled_template_is_named() {
    let path = scratch("garbled_template").join("garbled.toml");
    let text = std::fs::read_to_string(qr16_path()).unwrap();
    std::fs::write(&path, text.replacen("height = 5.44", "height = 5.4.4", 1)).unwrap();
    let error = CheckError::from(Template::load(&path).unwrap_err());
    assert_eq!(error.place.as_deref(), Some("line 10"), "{error}");
    assert_names(error, &path, "line 10");
}

#[test]
fn missing_gds_is_named() {
    let template = qr16();
    let folder = scratch("missing_gds");
    let (_, lef) = write(&folder, &clean(&template, "missing_gds"));
    let path = folder.join("none.gds");
    assert_names(load_error(&[path.clone()], &[lef], &[]), &path, "cannot read");
}

#[test]
fn garbled_gds_is_named() {
    let template = qr16();
    let folder = scratch("garbled_gds");
    let (_, lef) = write(&folder, &clean(&template, "garbled_gds"));
    let path = case("garbled-gds.txt");
    assert_names(load_error(&[path.clone()], &[lef], &[]), &path, "not a GDS file");
}

#[test]
fn missing_lef_is_named() {
    let template = qr16();
    let folder = scratch("missing_lef");
    let (gds, _) = write(&folder, &clean(&template, "missing_lef"));
    let path = folder.join("none.lef");
    assert_names(load_error(&[gds], &[path.clone()], &[]), &path, "cannot read");
}

#[test]
fn garbled_lef_is_named() {
    let template = qr16();
    let folder = scratch("garbled_lef");
    let (gds, _) = write(&folder, &clean(&template, "garbled_lef"));
    let path = case("garbled.lef");
    assert_names(load_error(&[gds], &[path.clone()], &[]), &path, "not a LEF file");
}

#[test]
fn macro_without_gds_cell_is_a_failure() {
    let template = qr16();
    let folder = scratch("no_gds_cell");
    let (gds, _) = write(&folder, &clean(&template, "drawn_qr_1"));
    let (_, lef) = write(&folder, &clean(&template, "undrawn_qr_1"));
    let library = load(&template, &[gds], &[lef]);
    let cell = &library.cells[0];
    assert_eq!(cell.name, "undrawn_qr_1");
    assert!(cell.gds.is_none());
    let outcome = abutment::check_cell(&template, &cell.name, cell.gds.as_ref());
    assert_miss(&outcome, "undrawn_qr_1", &["no GDS file given holds this cell"]);
}

#[test]
fn cell_in_no_lef_is_named() {
    let template = qr16();
    let folder = scratch("unknown_cell");
    let (gds, lef) = write(&folder, &clean(&template, "known_qr_1"));
    let error = load_error(&[gds], &[lef.clone()], &["unknown_qr_1"]);
    assert_names(error, &lef, "no LEF file given holds a macro named unknown_qr_1");
}
