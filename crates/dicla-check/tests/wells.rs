mod common;

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use common::*;
use dicla_check::rows::{check_rows, plan_rows};
use dicla_check::{wells, Outcome};
use dicla_geom::place::{write_placed, Orient, Placement};
use dicla_geom::{Layer, Layout, Rect, Shape};
use dicla_tech::Template;

const NWELL_2A: i64 = 1270;

fn check_cell(template: &Template, folder: &str, layout: &Layout) -> Outcome {
    let folder = scratch(folder);
    let (gds, lef) = write(&folder, layout);
    let library = load(template, &[gds], &[lef]);
    let cell = &library.cells[0];
    wells::check_cell(template, &cell.name, cell.gds.as_ref(), cell.lef.width)
}

fn drop_labels(layout: &mut Layout, layer: Layer) {
    layout.labels.retain(|label| label.layer != layer);
}

#[test]
fn tap_cell_ties_both_wells_and_the_substrate() {
    let template = qr16();
    let outcome = check_cell(&template, "wells-tap", &tap_cell(&template));
    assert_pass(&outcome);
    assert!(outcome.reason.contains("3 taps tied"), "{outcome:#?}");
}

#[test]
fn tapped_wells_need_no_labels() {
    let template = qr16();
    let mut layout = tap_cell(&template);
    drop_labels(&mut layout, Layer::NwellLabel);
    drop_labels(&mut layout, Layer::SubstrateLabel);
    assert_pass(&check_cell(&template, "wells-tap-bare", &layout));
}

#[test]
fn labelled_core_cell_passes() {
    let template = qr16();
    assert_pass(&check_cell(&template, "wells-core", &clean(&template, "core_qr_1")));
}

#[test]
fn well_with_no_label_and_no_tap_fails() {
    let template = qr16();
    let mut layout = clean(&template, "bare_qr_1");
    drop_labels(&mut layout, Layer::NwellLabel);
    let outcome = check_cell(&template, "wells-bare", &layout);
    assert_miss(&outcome, "bare_qr_1", &["buffer well", "no label of Vd2 and no tap"]);
    assert_miss(&outcome, "bare_qr_1", &["logic well", "no label of Vd1"]);
}

#[test]
fn well_labelled_with_the_other_net_fails() {
    let template = qr16();
    let mut layout = clean(&template, "swapped_qr_1");
    for label in layout.labels.iter_mut().filter(|l| l.layer == Layer::NwellLabel) {
        label.text = if label.text == "Vd2" { "Vd1".to_string() } else { "Vd2".to_string() };
    }
    let outcome = check_cell(&template, "wells-swapped", &layout);
    assert_miss(&outcome, "swapped_qr_1", &["buffer well", "carries label Vd1, expected Vd2"]);
}

#[test]
fn tap_tied_to_the_wrong_strap_fails() {
    let template = qr16();
    let mut layout = cell(&template, "tap_1", 3, &template.tap);
    tie(&mut layout, template.column_x(2), BUFFER_TAP, template.track_y(1));
    tie(&mut layout, TAP_X, LOGIC_TAP, template.height);
    tie(&mut layout, TAP_X, SUBSTRATE_TAP, 0);
    let outcome = check_cell(&template, "wells-wrong-strap", &layout);
    assert_miss(&outcome, "tap_1", &["n-tap at (1.15, 1.91) in the buffer well reaches Vs2, expected Vd2"]);
    assert_miss(&outcome, "tap_1", &["ties no tap in the buffer well to Vd2"]);
}

#[test]
fn tap_shorting_two_supplies_fails() {
    let template = qr16();
    let mut layout = cell(&template, "tap_1", 3, &template.tap);
    let x = template.column_x(2);
    tie(&mut layout, x, BUFFER_TAP, template.track_y(3));
    add(&mut layout, Layer::Li1, Rect::new(x - 85, template.track_y(1), x + 85, template.track_y(3)));
    add(&mut layout, Layer::Mcon, Rect::centred(x, template.track_y(1), 170, 170));
    let outcome = check_cell(&template, "wells-short", &layout);
    assert_miss(&outcome, "tap_1", &["in the buffer well reaches Vd2 and Vs2"]);
}

#[test]
fn floating_tap_fails() {
    let template = qr16();
    let mut layout = clean(&template, "float_qr_1");
    add(&mut layout, Layer::Tap, Rect::new(TAP_X - 85, BUFFER_TAP.0, TAP_X + 85, BUFFER_TAP.1));
    let outcome = check_cell(&template, "wells-float", &layout);
    assert_miss(&outcome, "float_qr_1", &["n-tap", "reaches no rail, strap or label"]);
}

#[test]
fn tap_cell_without_its_logic_tap_fails() {
    let template = qr16();
    let mut layout = cell(&template, "tap_1", 2, &template.tap);
    tie(&mut layout, TAP_X, BUFFER_TAP, template.track_y(3));
    tie(&mut layout, TAP_X, SUBSTRATE_TAP, 0);
    let outcome = check_cell(&template, "wells-no-logic-tap", &layout);
    assert_miss(&outcome, "tap_1", &["the tap cell ties no tap in the logic well to Vd1"]);
}

#[test]
fn merged_wells_fail() {
    let template = qr16();
    let mut layout = clean(&template, "merged_qr_1");
    add(&mut layout, Layer::Nwell, Rect::new(0, 2430, 920, 3700));
    let outcome = check_cell(&template, "wells-merged", &layout);
    assert_miss(&outcome, "merged_qr_1", &["n-well at x -0.19 to 1.11, y 1.225 to 5.63, labelled Vd1 and Vd2 lies in no well"]);
}

#[test]
fn substrate_label_in_a_well_fails() {
    let template = qr16();
    let mut layout = clean(&template, "sublabel_qr_1");
    for label in layout.labels.iter_mut().filter(|l| l.layer == Layer::SubstrateLabel) {
        label.y = 4000;
    }
    let outcome = check_cell(&template, "wells-sublabel", &layout);
    assert_miss(&outcome, "sublabel_qr_1", &["the substrate label Vs1 at (0.23, 4) lies in an n-well"]);
}

// template wells against nwell.2a

fn template_with(from: &str, to: &str) -> Template {
    let path = qr16_path();
    let text = std::fs::read_to_string(&path).unwrap();
    assert!(text.contains(from), "qr16 holds no '{from}'");
    Template::parse(&path, &text.replacen(from, to, 1)).unwrap()
}

#[test]
fn wells_at_nwell_2a_pass() {
    let outcome = wells::check_template(&qr16(), NWELL_2A);
    assert_pass(&outcome);
    assert!(outcome.reason.contains("least spacing of wells of different nets 1.27 um"), "{outcome:#?}");
}

#[test]
fn wells_5_nm_closer_than_nwell_2a_fail() {
    let template = template_with("y = [3.70, 5.63]", "y = [3.695, 5.63]");
    let outcome = wells::check_template(&template, NWELL_2A);
    assert_miss(&outcome, "template qr16", &["the buffer well (Vd2) and the logic well (Vd1) are 1.265 um apart, under nwell.2a of 1.27 um"]);
}

#[test]
fn wells_of_different_nets_that_meet_fail() {
    let template = template_with("y = [3.70, 5.63]", "y = [2.43, 5.63]");
    let outcome = wells::check_template(&template, NWELL_2A);
    assert_miss(&outcome, "template qr16", &["meet, though their nets differ"]);
}

#[test]
fn wells_of_one_net_across_rows_keep_nwell_2a_or_merge() {
    // mirrored wells are an even number of grid steps apart, so 1.26 um is the nearest miss
    let at_rule = template_with("y = [1.225, 2.43]", "y = [0.635, 2.43]");
    assert_pass(&wells::check_template(&at_rule, NWELL_2A));
    let template = template_with("y = [1.225, 2.43]", "y = [0.63, 2.43]");
    let outcome = wells::check_template(&template, NWELL_2A);
    assert_miss(&outcome, "template qr16", &["the buffer well (Vd2) and the buffer well of the row below (Vd2) are 1.26 um apart"]);
}

// rows

/// A cell `width` nm wide with the template's supplies, labelled wells and no taps.
fn filler(template: &Template, name: &str, width: i64) -> Layout {
    let mut layout = clean(template, name);
    layout.width = width;
    layout.pins.clear();
    let shapes: Vec<Shape> = layout
        .shapes
        .iter()
        .filter(|s| matches!(s.layer, Layer::Met1 | Layer::Nwell))
        .map(|s| {
            let mut s = s.clone();
            s.rect.x1 = if s.layer == Layer::Nwell { width + template.overhang } else { width };
            s
        })
        .collect();
    layout.shapes = shapes;
    layout
}

struct Parts {
    folder: PathBuf,
    gds: Vec<PathBuf>,
}

/// GDS files of the tap cell and of fillers of the given widths, named fill_WIDTH.
fn parts(template: &Template, test: &str, widths: &[i64]) -> Parts {
    let folder = scratch(test);
    let mut gds = vec![write(&folder, &tap_cell(template)).0];
    for width in widths {
        gds.push(write(&folder, &filler(template, &format!("fill_{width}"), *width)).0);
    }
    Parts { folder, gds }
}

const TAP_WIDTH: i64 = 920;

/// Places a row of named cells left to right from x = 0, widths read from
/// their names ("tap" is the tap cell).
fn row_of(names: &[&str], y: i64, orient: Orient) -> Vec<Placement> {
    let mut x = 0;
    let mut placements = Vec::new();
    for name in names {
        let (cell, width) = match *name {
            "tap" => ("tap_1".to_string(), TAP_WIDTH),
            other => (other.to_string(), other.trim_start_matches("fill_").parse::<i64>().unwrap()),
        };
        placements.push(Placement { cell, x, y, orient });
        x += width;
    }
    placements
}

fn check_placed(template: &Template, parts: &Parts, placements: &[Placement]) -> Vec<Outcome> {
    let file = parts.folder.join("row.gds");
    write_placed(&file, "row", &parts.gds, placements).unwrap();
    check_rows(template, &file, None).unwrap()
}

fn one_row(template: &Template, test: &str, names: &[&str]) -> Outcome {
    let widths: Vec<i64> = names
        .iter()
        .filter(|n| **n != "tap")
        .map(|n| n.trim_start_matches("fill_").parse().unwrap())
        .collect();
    let parts = parts(template, test, &widths);
    let mut outcomes = check_placed(template, &parts, &row_of(names, 0, Orient::R0));
    assert_eq!(outcomes.len(), 1);
    outcomes.remove(0)
}

// tap centres: a tap cell at x puts its taps at x + 0.69, and its right edge at x + 0.92

#[test]
fn taps_14_um_apart_pass() {
    let outcome = one_row(&qr16(), "row-14000", &["tap", "fill_13080", "tap"]);
    assert_pass(&outcome);
    assert!(outcome.reason.contains("widest tap gap 14 um"), "{outcome:#?}");
}

#[test]
fn taps_14_005_um_apart_fail() {
    let outcome = one_row(&qr16(), "row-14005", &["tap", "fill_13085", "tap"]);
    assert_miss(&outcome, "row row 0", &["buffer well: taps 14.005 um apart (x 0.69 to 14.695)"]);
    assert_miss(&outcome, "row row 0", &["logic well: taps 14.005 um apart"]);
    assert_miss(&outcome, "row row 0", &["substrate: taps 14.005 um apart"]);
}

#[test]
fn left_end_7_um_from_a_tap_passes() {
    assert_pass(&one_row(&qr16(), "row-left-7000", &["fill_6310", "tap"]));
}

#[test]
fn left_end_7_005_um_from_a_tap_fails() {
    let outcome = one_row(&qr16(), "row-left-7005", &["fill_6315", "tap"]);
    assert_miss(&outcome, "row row 0", &["the left end is 7.005 um from its nearest tap"]);
}

#[test]
fn right_end_7_um_from_a_tap_passes() {
    assert_pass(&one_row(&qr16(), "row-right-7000", &["tap", "fill_6770"]));
}

#[test]
fn right_end_7_005_um_from_a_tap_fails() {
    let outcome = one_row(&qr16(), "row-right-7005", &["tap", "fill_6775"]);
    assert_miss(&outcome, "row row 0", &["the right end is 7.005 um from its nearest tap"]);
}

#[test]
fn widest_gap_is_named_in_either_order() {
    let template = qr16();
    let first = one_row(&template, "row-order-a", &["tap", "fill_9080", "tap", "fill_12080", "tap"]);
    let second = one_row(&template, "row-order-b", &["tap", "fill_12080", "tap", "fill_9080", "tap"]);
    assert_pass(&first);
    assert_pass(&second);
    assert!(first.reason.contains("widest tap gap 13 um (buffer well, x 10.69 to 23.69)"), "{first:#?}");
    assert!(second.reason.contains("widest tap gap 13 um (buffer well, x 0.69 to 13.69)"), "{second:#?}");
}

#[test]
fn worst_gap_misses_come_in_either_order() {
    let template = qr16();
    let first = one_row(&template, "row-worst-a", &["tap", "fill_13085", "tap", "fill_14080", "tap"]);
    let second = one_row(&template, "row-worst-b", &["tap", "fill_14080", "tap", "fill_13085", "tap"]);
    for outcome in [&first, &second] {
        assert_miss(outcome, "row row 0", &["buffer well: taps 15 um apart"]);
        assert_miss(outcome, "row row 0", &["buffer well: taps 14.005 um apart"]);
    }
}

#[test]
fn flipped_rows_pass_and_share_the_logic_well() {
    let template = qr16();
    let parts = parts(&template, "row-flipped", &[6000]);
    let mut placements = row_of(&["tap", "fill_6000", "tap"], 0, Orient::R0);
    placements.extend(row_of(&["tap", "fill_6000", "tap"], 2 * template.height, Orient::MX));
    let outcomes = check_placed(&template, &parts, &placements);
    assert_eq!(outcomes.len(), 2);
    for outcome in &outcomes {
        assert_pass(outcome);
    }
}

#[test]
fn well_piece_with_no_tap_fails() {
    let template = qr16();
    let parts = parts(&template, "row-piece", &[6000, 3000]);
    let mut placements = row_of(&["tap", "fill_6000"], 0, Orient::R0);
    placements.push(Placement { cell: "fill_3000".to_string(), x: 10000, y: 0, orient: Orient::R0 });
    let outcomes = check_placed(&template, &parts, &placements);
    assert_miss(&outcomes[0], "row row 0", &["no cell from x 6.92 to 10"]);
    assert_miss(&outcomes[0], "row row 0", &["the buffer well at x 9.81 to 13.19", "holds no tap of Vd2"]);
}

#[test]
fn cell_with_merged_wells_fails_in_a_row() {
    let template = qr16();
    let folder = scratch("row-merged");
    let mut merged = filler(&template, "fill_2000", 2000);
    add(&mut merged, Layer::Nwell, Rect::new(0, 2430, 2000, 3700));
    let gds = vec![write(&folder, &tap_cell(&template)).0, write(&folder, &merged).0];
    let parts = Parts { folder, gds };
    let outcomes = check_placed(&template, &parts, &row_of(&["tap", "fill_2000", "tap"], 0, Orient::R0));
    assert_miss(&outcomes[0], "row row 0", &["lies in no well of any row"]);
}

fn widths(template: &Template, cells: &[(&str, i64)]) -> BTreeMap<String, i64> {
    let mut map: BTreeMap<String, i64> = cells.iter().map(|(n, w)| (n.to_string(), *w)).collect();
    map.insert(template.tap_cell.clone().unwrap(), TAP_WIDTH);
    map
}

#[test]
fn planned_rows_keep_the_pitch_and_ends() {
    let template = qr16();
    let cells: Vec<String> = ["fill_8280", "fill_1840", "fill_8280", "fill_8280", "fill_1840"].map(String::from).to_vec();
    let placements = plan_rows(&template, &widths(&template, &[("fill_8280", 8280), ("fill_1840", 1840)]), &cells, 2).unwrap();
    let parts = parts(&template, "row-planned", &[8280, 1840]);
    let outcomes = check_placed(&template, &parts, &placements);
    assert_eq!(outcomes.len(), 2);
    for outcome in &outcomes {
        assert_pass(outcome);
    }
    assert!(placements.iter().filter(|p| p.y == 2 * template.height).all(|p| p.orient == Orient::MX));
}

#[test]
fn tap_removed_from_a_planned_row_fails() {
    let template = qr16();
    let cells: Vec<String> = ["fill_8280"; 4].map(String::from).to_vec();
    let mut placements = plan_rows(&template, &widths(&template, &[("fill_8280", 8280)]), &cells, 1).unwrap();
    let taps: Vec<usize> = (0..placements.len()).filter(|&i| placements[i].cell == "tap_1").collect();
    assert!(taps.len() >= 3, "{placements:#?}");
    placements.remove(taps[1]);
    let parts = parts(&template, "row-tap-removed", &[8280]);
    let outcomes = check_placed(&template, &parts, &placements);
    assert_miss(&outcomes[0], "row row 0", &["buffer well: taps", "over the template's pitch of 14 um"]);
}

#[test]
fn plan_refuses_a_cell_with_no_lef() {
    let template = qr16();
    let error = plan_rows(&template, &widths(&template, &[]), &["nothing_1".to_string()], 1).unwrap_err();
    assert!(error.contains("nothing_1"), "{error}");
}

#[test]
fn row_file_that_cannot_be_read_fails() {
    let template = qr16();
    let error = check_rows(&template, &case("garbled-gds.txt"), None).unwrap_err();
    assert_eq!(error.file, case("garbled-gds.txt"));
    let missing = Path::new("/nonexistent/row.gds");
    assert!(check_rows(&template, missing, None).is_err());
}

#[test]
fn furthest_end_is_named_in_either_order() {
    let template = qr16();
    let first = one_row(&template, "row-ends-a", &["fill_2000", "tap", "fill_5000"]);
    let second = one_row(&template, "row-ends-b", &["fill_5000", "tap", "fill_2000"]);
    assert!(first.reason.contains("furthest end 5.23 um (buffer well, right end)"), "{first:#?}");
    assert!(second.reason.contains("furthest end 5.69 um (buffer well, left end)"), "{second:#?}");
}

#[test]
fn least_well_spacing_does_not_follow_the_file_order() {
    let buffer = "[[well]]\nname = \"buffer\"\nnet = \"Vd2\"\ny = [1.225, 2.43]\n";
    let logic = "[[well]]\nname = \"logic\"\nnet = \"Vd1\"\ny = [3.70, 5.63]\n";
    let template = template_with(&format!("{buffer}\n{logic}"), &format!("{logic}\n{buffer}"));
    assert_eq!(template.wells[0].name, "logic");
    let outcome = wells::check_template(&template, NWELL_2A);
    assert_pass(&outcome);
    assert!(outcome.reason.contains("1.27 um, the logic well (Vd1) and the buffer well (Vd2)"), "{outcome:#?}");
}
