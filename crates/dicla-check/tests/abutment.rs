mod common;

use std::path::Path;

use common::*;
use dicla_check::abutment::{check_template, nearest, side_misses, Side};
use dicla_check::Status;
use dicla_geom::{Layer, Rect};
use dicla_tech::Template;

#[test]
fn clean_core_cell_passes() {
    let template = qr16();
    let (abutment, grid) = check(&template, &clean(&template, "clean_core"));
    assert_pass(&abutment);
    assert_eq!(abutment.reason, "sides show the template's profiles (left core, right core)");
    assert_pass(&grid);
}

#[test]
fn tap_cell_passes_against_the_tap_profile() {
    let template = qr16();
    let (abutment, _) = check(&template, &cell(&template, "tap_profile", 1, &template.tap));
    assert_pass(&abutment);
    assert_eq!(abutment.reason, "sides show the template's profiles (left tap, right tap)");
}

// straps

#[test]
fn strap_moved_up_fails() {
    let template = qr16();
    let mut layout = clean(&template, "strap_up");
    swap(&mut layout, Layer::Met1, Rect::new(0, 380, 920, 640), &[Rect::new(0, 385, 920, 645)]);
    let (abutment, _) = check(&template, &layout);
    assert_miss(&abutment, "strap_up", &["left side, met1 at the side: expected 0.38 to 0.64, found 0.385 to 0.645"]);
    assert_miss(&abutment, "strap_up", &["right side, met1 at the side: expected 0.38 to 0.64, found 0.385 to 0.645"]);
}

#[test]
fn strap_moved_down_fails() {
    let template = qr16();
    let mut layout = clean(&template, "strap_down");
    swap(&mut layout, Layer::Met1, Rect::new(0, 1060, 920, 1320), &[Rect::new(0, 1055, 920, 1315)]);
    let (abutment, _) = check(&template, &layout);
    assert_miss(&abutment, "strap_down", &["left side, met1 at the side: expected 1.06 to 1.32, found 1.055 to 1.315"]);
    assert_miss(&abutment, "strap_down", &["Vd2 strap on met1 from 1.06 to 1.32 is not drawn over the whole width"]);
}

// wells and implants

#[test]
fn well_edge_off_its_line_fails() {
    let template = qr16();
    let mut layout = clean(&template, "well_edge");
    swap(&mut layout, Layer::Nwell, Rect::new(-190, 1225, 1110, 2430), &[Rect::new(-190, 1230, 1110, 2430)]);
    let (abutment, _) = check(&template, &layout);
    assert_miss(
        &abutment,
        "well_edge",
        &["left side, nwell 0.19 um outside the side: expected 1.225 to 2.43, found 1.23 to 2.43 (nearest profile: core)"],
    );
}

#[test]
fn implant_edge_off_its_line_fails() {
    let template = qr16();
    let mut layout = clean(&template, "implant_edge");
    swap(&mut layout, Layer::Nsdm, Rect::new(0, -190, 920, 1065), &[Rect::new(0, -190, 920, 1070)]);
    let (abutment, _) = check(&template, &layout);
    assert_miss(&abutment, "implant_edge", &["left side, nsdm at the side: expected -0.19 to 1.065, found -0.19 to 1.07"]);
}

#[test]
fn well_past_the_overhang_fails() {
    let template = qr16();
    let mut layout = clean(&template, "well_reach");
    swap(&mut layout, Layer::Nwell, Rect::new(-190, 1225, 1110, 2430), &[Rect::new(-195, 1225, 1110, 2430)]);
    let (abutment, _) = check(&template, &layout);
    assert_miss(&abutment, "well_reach", &["left side, nwell: reaches 0.195 um past the side, where the template allows 0.19"]);
    assert_no_miss(&abutment, "right side");
}

#[test]
fn only_the_right_side_wrong_names_the_right_side() {
    let template = qr16();
    let mut layout = clean(&template, "right_only");
    let halves = [Rect::new(0, 1280, 460, 2430), Rect::new(460, 1285, 920, 2430)];
    swap(&mut layout, Layer::Psdm, Rect::new(0, 1280, 920, 2430), &halves);
    let (abutment, _) = check(&template, &layout);
    assert_miss(&abutment, "right_only", &["right side, psdm at the side: expected 1.28 to 2.43, found 1.285 to 2.43"]);
    assert_no_miss(&abutment, "left side");
}

#[test]
fn core_left_and_tap_right_meet_one_profile_each() {
    let template = qr16();
    let mut layout = clean(&template, "core_tap");
    layout.shapes.retain(|s| ![Layer::Nsdm, Layer::Psdm, Layer::Hvtp].contains(&s.layer));
    layout.shapes.extend(implants(&template.core, 0, 460));
    layout.shapes.extend(implants(&template.tap, 460, 920));
    let folder = scratch("core_tap");
    let (gds, lef) = write(&folder, &layout);
    let library = load(&template, &[gds.clone()], &[lef.clone()]);
    let drawn = library.cells[0].gds.as_ref().unwrap();

    assert_eq!(side_misses(&template, drawn, 920, Side::Left, &template.core), Vec::<String>::new());
    assert_eq!(side_misses(&template, drawn, 920, Side::Right, &template.tap), Vec::<String>::new());
    assert!(!side_misses(&template, drawn, 920, Side::Right, &template.core).is_empty());

    // The core hvtp crosses the top edge over the left half only, which the
    // edge rule refuses, so the cell as a whole fails on that alone.
    let (abutment, _) = check_files(&template, &gds, &lef);
    assert_eq!(
        abutment.misses,
        ["hvtp crosses the top edge over x = 0 to 0.46, not the whole width 0 to 0.92"],
        "{abutment:#?}"
    );
}

// edges and rails

#[test]
fn piece_across_the_top_edge_fails() {
    let template = qr16();
    let mut layout = clean(&template, "top_edge");
    add(&mut layout, Layer::Poly, Rect::new(300, 5000, 450, 5500));
    let (abutment, _) = check(&template, &layout);
    assert_miss(&abutment, "top_edge", &["poly crosses the top edge over x = 0.3 to 0.45, not the whole width 0 to 0.92"]);
}

#[test]
fn mcon_off_the_bottom_edge_centre_fails() {
    let template = qr16();
    let mut layout = clean(&template, "mcon_centre");
    swap(&mut layout, Layer::Mcon, Rect::new(145, -85, 315, 85), &[Rect::new(145, -80, 315, 90)]);
    let (abutment, _) = check(&template, &layout);
    assert_miss(&abutment, "mcon_centre", &["mcon (0.145 -0.08) (0.315 0.09) crosses the bottom edge off the edge's centre line"]);
}

#[test]
fn mcon_off_its_vertical_track_fails() {
    let template = qr16();
    let mut layout = clean(&template, "mcon_track");
    swap(&mut layout, Layer::Mcon, Rect::new(605, 5355, 775, 5525), &[Rect::new(600, 5355, 770, 5525)]);
    let (abutment, _) = check(&template, &layout);
    assert_miss(&abutment, "mcon_track", &["mcon (0.6 5.355) (0.77 5.525) crosses the top edge off a vertical track"]);
}

#[test]
fn rail_broken_in_the_middle_fails() {
    let template = qr16();
    let mut layout = clean(&template, "rail_broken");
    let pieces = [Rect::new(0, -240, 400, 240), Rect::new(500, -240, 920, 240)];
    swap(&mut layout, Layer::Met1, Rect::new(0, -240, 920, 240), &pieces);
    let (abutment, _) = check(&template, &layout);
    assert_miss(&abutment, "rail_broken", &["Vs1 rail on met1 from -0.24 to 0.24 is not drawn over the whole width, the first gap is at x = 0.4"]);
}

// nearest profile

#[test]
fn nearest_takes_fewer_misses_and_the_first_on_a_tie() {
    let fewer_second = [("core", vec![1, 2]), ("tap", vec![1])];
    assert_eq!(nearest(&fewer_second), ("tap", &[1][..]));
    let fewer_first = [("core", vec![1]), ("tap", vec![1, 2])];
    assert_eq!(nearest(&fewer_first), ("core", &[1][..]));
    let tie = [("core", vec![1]), ("tap", vec![2])];
    assert_eq!(nearest(&tie), ("core", &[1][..]));
}

// the template's own profiles

fn template_with(from: &str, to: &str) -> Template {
    let text = std::fs::read_to_string(qr16_path()).unwrap();
    assert!(text.contains(from), "qr16.toml holds no '{from}'");
    Template::parse(Path::new("edited.toml"), &text.replacen(from, to, 1)).unwrap()
}

#[test]
fn qr16_profiles_agree() {
    let outcome = check_template(&qr16());
    assert_eq!(outcome.status, Status::Pass, "{outcome:#?}");
    assert_eq!(outcome.cell, "template qr16");
}

#[test]
fn nsdm_over_psdm_in_a_profile_fails() {
    let template = template_with("nsdm = [[-0.19, 1.065]]", "nsdm = [[-0.19, 1.30]]");
    let outcome = check_template(&template);
    assert_miss(&outcome, "template qr16", &["core: nsdm -0.19 to 1.3 overlaps psdm 1.28 to 2.43"]);
}

#[test]
fn tap_well_off_the_core_line_fails() {
    let template = template_with(
        "[profile.tap]\nnwell = [[1.225, 2.43], [3.70, 5.63]]",
        "[profile.tap]\nnwell = [[1.225, 2.43], [3.75, 5.63]]",
    );
    let outcome = check_template(&template);
    assert_miss(&outcome, "template qr16", &["core beside tap: nwell 3.7 to 5.63 meets nwell 3.75 to 5.63 on other lines"]);
}

// One band may be listed as two touching intervals. Either the reader refuses
// that, or a cell drawn to the template must pass against it.
#[test]
fn cell_drawn_to_touching_profile_intervals_passes() {
    let text = std::fs::read_to_string(qr16_path()).unwrap();
    let from = "psdm = [[1.28, 2.43], [3.70, 5.63]]\nhvtp";
    assert!(text.contains(from));
    let edited = text.replacen(from, "psdm = [[1.28, 2.0], [2.0, 2.43], [3.70, 5.63]]\nhvtp", 1);
    if let Ok(template) = Template::parse(Path::new("touching.toml"), &edited) {
        let (abutment, _) = check(&template, &clean(&template, "touching_psdm"));
        assert_pass(&abutment);
    }
}
