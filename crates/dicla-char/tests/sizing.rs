use dicla_char::sizing::{pick, Point};

fn sized(name: &str, delay: f64, energy: f64, margins: bool, sites: u32) -> Point {
    let text = format!(
        "delay_10f_ps = {delay}\ndelay_fo4_ps = {delay}\nenergy_sr_fo4_fj = {energy}\nmargins_met = {}\nsites = {sites}\n",
        u8::from(margins)
    );
    Point::parse(name, &text).unwrap()
}

fn point(name: &str, delay: f64, energy: f64, margins: bool) -> Point {
    sized(name, delay, energy, margins, 18)
}

fn chosen(points: &[Point], kit: &Point) -> (String, bool) {
    let choice = pick(points, kit, 24.0).unwrap();
    (points[choice.index].name.clone(), choice.meets_target)
}

#[test]
fn the_point_meeting_the_target_wins_in_both_orders() {
    let kit = point("kit", 450.0, 40.0, true);
    let slow_thrifty = point("a", 500.0, 20.0, true);
    let fast = point("b", 400.0, 30.0, true);
    assert_eq!(chosen(&[slow_thrifty.clone(), fast.clone()], &kit), ("b".into(), true));
    assert_eq!(chosen(&[fast, slow_thrifty], &kit), ("b".into(), true));
}

#[test]
fn least_energy_among_those_meeting_in_both_orders() {
    let kit = point("kit", 450.0, 40.0, true);
    let a = point("a", 400.0, 20.0, true);
    let b = point("b", 300.0, 30.0, true);
    assert_eq!(chosen(&[a.clone(), b.clone()], &kit), ("a".into(), true));
    assert_eq!(chosen(&[b, a], &kit), ("a".into(), true));
}

#[test]
fn least_energy_delay_when_none_meets_in_both_orders() {
    let kit = point("kit", 450.0, 40.0, true);
    let a = point("a", 600.0, 20.0, true);
    let b = point("b", 500.0, 30.0, true);
    assert_eq!(chosen(&[a.clone(), b.clone()], &kit), ("a".into(), false));
    assert_eq!(chosen(&[b, a], &kit), ("a".into(), false));
}

#[test]
fn equal_delay_meets_and_one_part_in_a_thousand_slower_does_not() {
    let kit = point("kit", 1000.0, 40.0, true);
    for (first, second) in [(20.0, 30.0), (30.0, 20.0)] {
        let equal = point("equal", 1000.0, first, true);
        let slower = point("slower", 1001.0, second, true);
        assert!(equal.meets_target(&kit));
        assert!(!slower.meets_target(&kit));
        assert_eq!(chosen(&[slower.clone(), equal.clone()], &kit), ("equal".into(), true));
    }
    // equal energy is not less energy
    assert!(!point("same", 900.0, 40.0, true).meets_target(&kit));
}

#[test]
fn points_missing_the_margins_are_passed_over() {
    let kit = point("kit", 450.0, 40.0, true);
    let best = point("a", 300.0, 10.0, false);
    let other = point("b", 400.0, 30.0, true);
    assert_eq!(chosen(&[best.clone(), other], &kit), ("b".into(), true));
    assert!(pick(&[best], &kit, 24.0).is_err());
}

#[test]
fn missing_or_repeated_figures_fail() {
    assert!(Point::parse("x", "delay_10f_ps = 1\ndelay_fo4_ps = 2\n").is_err());
    assert!(Point::parse("x", "delay_10f_ps = 1\ndelay_fo4_ps = 2\nenergy_sr_fo4_fj = 3\ndelay_fo4_ps = 4\n").is_err());
    assert!(Point::parse("x", "").is_err());
}

#[test]
fn points_wider_than_the_limit_are_passed_over() {
    let kit = point("kit", 450.0, 40.0, true);
    let wide = sized("wide", 300.0, 10.0, true, 25);
    let limit = sized("limit", 400.0, 30.0, true, 24);
    assert_eq!(chosen(&[wide.clone(), limit.clone()], &kit), ("limit".into(), true));
    assert_eq!(chosen(&[limit, wide], &kit), ("limit".into(), true));
    let no_width = Point::parse("u", "delay_10f_ps = 1\ndelay_fo4_ps = 2\nenergy_sr_fo4_fj = 3\nmargins_met = 1\n").unwrap();
    assert!(pick(&[no_width], &kit, 24.0).is_err());
}
