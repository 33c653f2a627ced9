mod common;

use common::*;
use dicla_check::grid::pin_tracks;
use dicla_check::library::LefPinView;
use dicla_geom::{PinUse, Rect};
use dicla_tech::Template;

#[test]
fn pin_on_two_landing_tracks_passes() {
    let template = qr16();
    let (_, grid) = check(&template, &clean(&template, "two_tracks"));
    assert_pass(&grid);
    assert_eq!(grid.reason, "1 signal pin on tracks, LEF on the 0.005 um grid");
}

#[test]
fn pin_off_its_vertical_track_fails() {
    let template = qr16();
    let mut layout = clean(&template, "pin_off_track");
    move_pin(&mut layout, Rect::new(150, 1785, 320, 2295));
    let (_, grid) = check(&template, &layout);
    assert_miss(
        &grid,
        "pin_off_track",
        &["pin A: no li1 rectangle is centred on a vertical track, the nearest is 0.005 um off"],
    );
}

#[test]
fn pin_on_one_landing_track_fails() {
    let template = qr16();
    let mut layout = clean(&template, "one_track");
    move_pin(&mut layout, pin_rect(&template, 5, 5));
    let (_, grid) = check(&template, &layout);
    assert_miss(
        &grid,
        "one_track",
        &["pin A crosses 1 of the landing tracks 5 to 14 (track 5 on vertical track 0), it needs 2"],
    );
}

#[test]
fn crossings_below_the_landing_tracks_do_not_count() {
    let template = qr16();
    let mut layout = clean(&template, "low_tracks");
    move_pin(&mut layout, pin_rect(&template, 0, 4));
    let (_, grid) = check(&template, &layout);
    assert_miss(&grid, "low_tracks", &["pin A crosses 0 of the landing tracks 5 to 14 (none), it needs 2"]);
}

#[test]
fn lef_coordinate_off_the_grid_fails() {
    let template = qr16();
    for (value, test) in [("2.4475", "lef_off_grid_fine"), ("2.447", "lef_off_grid")] {
        let folder = scratch(test);
        let (gds, lef) = write(&folder, &clean(&template, test));
        edit(&lef, "RECT 0.145 1.785 0.315 2.295", &format!("RECT 0.145 1.785 0.315 {value}"));
        let (_, grid) = check_files(&template, &gds, &lef);
        assert_miss(&grid, test, &[&format!("pin A li1 {value} is off the 0.005 um grid")]);
    }
}

#[test]
fn lef_size_off_the_grid_fails() {
    let template = qr16();
    let folder = scratch("size_off_grid");
    let (gds, lef) = write(&folder, &clean(&template, "size_off_grid"));
    edit(&lef, "SIZE 0.92 BY 5.44", "SIZE 0.922 BY 5.44");
    let (_, grid) = check_files(&template, &gds, &lef);
    assert_miss(&grid, "size_off_grid", &["SIZE width 0.922 is off the 0.005 um grid"]);
}

// unequal pins in both orders

fn pin_of(rects: &[Rect]) -> LefPinView {
    LefPinView {
        name: "A".to_string(),
        usage: PinUse::Signal,
        shapes: rects.iter().map(|r| ("li1".to_string(), *r)).collect(),
    }
}

fn on_column(template: &Template, column: usize, first: usize, last: usize, shift: i64) -> Rect {
    let half_mcon = template.rule("mcon_size") / 2;
    let x = template.column_x(column) + shift;
    Rect::new(x - 85, template.track_y(first) - half_mcon, x + 85, template.track_y(last) + half_mcon)
}

#[test]
fn the_column_with_more_crossings_is_taken_in_either_order() {
    let template = qr16();
    let short = on_column(&template, 0, 5, 5, 0);
    let long = on_column(&template, 1, 5, 7, 0);
    for (rects, column) in [([short, long], 1), ([long, short], 1)] {
        let tracks = pin_tracks(&template, 920, &pin_of(&rects));
        assert_eq!(tracks.column, Some(column));
        assert_eq!(tracks.crossings, vec![5, 6, 7]);
    }
    let long_first = on_column(&template, 0, 5, 7, 0);
    let short_second = on_column(&template, 1, 5, 5, 0);
    for rects in [[long_first, short_second], [short_second, long_first]] {
        assert_eq!(pin_tracks(&template, 920, &pin_of(&rects)).column, Some(0));
    }
}

#[test]
fn the_nearest_rectangle_sets_the_offset_in_either_order() {
    let template = qr16();
    let near = on_column(&template, 0, 5, 6, 5);
    let far = on_column(&template, 1, 5, 6, 15);
    for rects in [[near, far], [far, near]] {
        assert_eq!(pin_tracks(&template, 920, &pin_of(&rects)).off_track_twice, 10);
    }
}
