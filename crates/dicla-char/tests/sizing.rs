use dicla_char::sizing::{pick, Figures, Measured, Reach, Window, NEEDED};

fn point(name: &str, delay: f64, energy: f64) -> Measured {
    Measured { name: name.into(), delay_fo4_ps: delay, energy_fo4_fj: energy, complete: true, reachable: true }
}

// our fa_2 at 406 ps and 39 fJ, the kit's adder slower
fn references() -> Vec<Measured> {
    vec![point("fa_2", 406.0, 39.0), point("kit", 460.0, 41.7)]
}

fn chosen(points: &[Measured], margin: f64) -> (String, bool) {
    let references = references();
    let choice = pick(points, &references, &references[0], margin).unwrap();
    (points[choice.index].name.clone(), choice.met)
}

fn in_both_orders(a: &Measured, b: &Measured, margin: f64) -> (String, bool) {
    let forward = chosen(&[a.clone(), b.clone()], margin);
    assert_eq!(forward, chosen(&[b.clone(), a.clone()], margin));
    forward
}

const TEXT: &str = "arcs_fo4 = 36\narcs_58f = 36\ndelay_fo4_ps = 380.5\ndelay_58f_ps = 700\n\
energy_sr_fo4_fj = 30.1\nenergy_sr_58f_fj = 90.2\nstatic_sr_nw = 120.5\n";

#[test]
fn least_energy_among_those_meeting_the_delay() {
    let thrifty = point("thrifty", 380.0, 28.0);
    let fast = point("fast", 300.0, 34.0);
    assert_eq!(in_both_orders(&thrifty, &fast, 0.05), ("thrifty".into(), true));
}

#[test]
fn equal_energy_goes_to_the_faster_point() {
    let slow = point("slow", 380.0, 30.0);
    let fast = point("fast", 350.0, 30.0);
    assert_eq!(in_both_orders(&slow, &fast, 0.0), ("fast".into(), true));
}

#[test]
fn only_the_margin_decides_between_two_points() {
    // 380 ps meets 406 ps bare but not with 10% added
    let thrifty = point("thrifty", 380.0, 28.0);
    let fast = point("fast", 360.0, 34.0);
    assert_eq!(in_both_orders(&thrifty, &fast, 0.0), ("thrifty".into(), true));
    assert_eq!(in_both_orders(&thrifty, &fast, 0.10), ("fast".into(), true));
}

#[test]
fn just_inside_and_just_past_the_limit() {
    let margin = 0.10;
    let inside = point("inside", 369.0, 30.0);
    let past = point("past", 369.1, 25.0);
    assert!(inside.delay_fo4_ps * (1.0 + margin) < 406.0);
    assert!(past.delay_fo4_ps * (1.0 + margin) > 406.0);
    assert_eq!(in_both_orders(&inside, &past, margin), ("inside".into(), true));

    // equal to the fastest reference is not shorter
    let equal = point("equal", 406.0, 20.0);
    assert_eq!(chosen(&[equal], 0.0), ("equal".into(), false));
}

#[test]
fn the_fastest_reference_sets_the_limit_in_either_order() {
    let candidate = point("a", 430.0, 30.0);
    let fast_kit = [point("fa_2", 470.0, 39.0), point("kit", 440.0, 41.7)];
    let swapped = [fast_kit[1].clone(), fast_kit[0].clone()];
    for references in [&fast_kit[..], &swapped[..]] {
        let baseline = references.iter().find(|r| r.name == "fa_2").unwrap();
        let choice = pick(std::slice::from_ref(&candidate), references, baseline, 0.0).unwrap();
        assert!(choice.met);
        assert_eq!((choice.fastest.as_str(), choice.limit_ps), ("kit", 440.0));
    }
}

#[test]
fn fastest_below_the_baseline_energy_when_none_meets() {
    let slow = point("slow", 520.0, 25.0);
    let fast = point("fast", 450.0, 35.0);
    let costly = point("costly", 410.0, 39.5);
    let (name, met) = in_both_orders(&slow, &fast, 0.05);
    assert_eq!((name.as_str(), met), ("fast", false));
    assert_eq!(in_both_orders(&fast, &costly, 0.05), ("fast".into(), false));

    // the miss carries both figures
    let references = references();
    let choice = pick(&[slow, fast], &references, &references[0], 0.05).unwrap();
    assert_eq!(choice.limit_ps, 406.0);
    assert!((choice.padded_ps - 472.5).abs() < 1e-9);
}

#[test]
fn no_point_meets_either_rule() {
    let references = references();
    let costly = point("costly", 500.0, 39.0);
    let result = pick(&[costly], &references, &references[0], 0.05);
    assert!(result.unwrap_err().contains("none of 1 points"));
}

#[test]
fn unreachable_or_incomplete_points_are_passed_over() {
    let mut far = point("far", 300.0, 20.0);
    far.reachable = false;
    let mut partial = point("partial", 300.0, 20.0);
    partial.complete = false;
    let near = point("near", 390.0, 30.0);
    assert_eq!(in_both_orders(&far, &near, 0.0), ("near".into(), true));
    assert_eq!(in_both_orders(&partial, &near, 0.0), ("near".into(), true));
}

#[test]
fn margin_must_be_a_number_above_minus_one() {
    let references = references();
    let a = point("a", 300.0, 20.0);
    for margin in [-1.0, f64::NAN, f64::INFINITY] {
        assert!(pick(std::slice::from_ref(&a), &references, &references[0], margin).is_err());
    }
}

#[test]
fn reach_bounds_both_rails() {
    let reach = Reach { least_vs2: 0.2, greatest_vd2: 1.6 };
    assert!(reach.reaches(0.2, 1.6));
    assert!(!reach.reaches(0.199, 1.6));
    assert!(!reach.reaches(0.2, 1.601));
}

#[test]
fn figures_are_read_with_their_names() {
    let figures = Figures::parse("w1/figures.txt", TEXT, &NEEDED).unwrap();
    assert_eq!(figures.get("delay_fo4_ps").unwrap(), 380.5);
    let measured = Measured::new("w1", &figures, true).unwrap();
    assert!(measured.complete);
    let partial = TEXT.replace("arcs_58f = 36", "arcs_58f = 35");
    assert!(!Measured::new("w1", &Figures::parse("f", &partial, &NEEDED).unwrap(), true).unwrap().complete);
}

#[test]
fn a_missing_figure_fails_with_the_file_and_the_name() {
    for name in NEEDED {
        let text: String =
            TEXT.lines().filter(|l| !l.starts_with(&format!("{name} "))).map(|l| format!("{l}\n")).collect();
        let error = Figures::parse("build/window/search/w1/figures.txt", &text, &NEEDED).unwrap_err();
        assert_eq!(error, format!("build/window/search/w1/figures.txt: no figure {name}"));
    }
    let cut: String = TEXT.lines().take(3).map(|l| format!("{l}\n")).collect();
    let error = Figures::parse("w1/figures.txt", &cut, &NEEDED).unwrap_err();
    assert_eq!(error, "w1/figures.txt: no figure delay_58f_ps");
    assert!(Figures::parse("empty.txt", "", &NEEDED).unwrap_err().contains("empty.txt: no figure arcs_fo4"));
}

#[test]
fn a_garbled_or_repeated_figure_fails() {
    let garbled = TEXT.replace("static_sr_nw = 120.5", "static_sr_nw = 1.2.5");
    let error = Figures::parse("f.txt", &garbled, &NEEDED).unwrap_err();
    assert!(error.starts_with("f.txt:7: garbled figure"), "{error}");
    let empty = TEXT.replace("delay_58f_ps = 700", "delay_58f_ps = ");
    assert!(Figures::parse("f.txt", &empty, &NEEDED).unwrap_err().contains("garbled"));
    let repeated = format!("{TEXT}delay_fo4_ps = 1\n");
    assert!(Figures::parse("f.txt", &repeated, &NEEDED).unwrap_err().contains("delay_fo4_ps is printed twice"));
    // notes and miss lines carry no " = " and are passed over
    let noted = format!("# a note\nMISS arcs_58f: step 3 (B=0 CIN=1) never settled\n{TEXT}");
    assert!(Figures::parse("f.txt", &noted, &NEEDED).is_ok());
}

#[test]
fn a_points_file_cut_short_fails_with_the_file_and_the_column() {
    let good = "# name vs2 vd2 wbp wbn wp mp wn mn order\nw1 0.3 1.4 0.84 0.65 0.75 1 0.42 1 cin_out\n";
    let windows = Window::parse_list("windows.txt", good).unwrap();
    assert_eq!((windows[0].vs2, windows[0].vd2, windows[0].column("wbn")), (0.3, 1.4, "0.65"));

    let short = "w1 0.3 1.4 0.84 0.65 0.75 1 0.42 1\n";
    assert_eq!(Window::parse_list("windows.txt", short).unwrap_err(), "windows.txt:1: no column order");
    let shorter = "w1 0.3\n";
    assert_eq!(Window::parse_list("windows.txt", shorter).unwrap_err(), "windows.txt:1: no column vd2");
    let long = "w1 0.3 1.4 0.84 0.65 0.75 1 0.42 1 cin_out 18\n";
    assert!(Window::parse_list("windows.txt", long).unwrap_err().starts_with("windows.txt:1: 11 fields"));
    let garbled = "w1 0.3 1.4x 0.84 0.65 0.75 1 0.42 1 cin_out\n";
    assert!(Window::parse_list("windows.txt", garbled).unwrap_err().contains("vd2 1.4x is not a number"));
    let swapped = "w1 1.4 0.3 0.84 0.65 0.75 1 0.42 1 cin_out\n";
    assert!(Window::parse_list("windows.txt", swapped).unwrap_err().contains("not below"));
    let twice = format!("{good}{good}");
    assert!(Window::parse_list("windows.txt", &twice).unwrap_err().contains("listed twice"));
    assert!(Window::parse_list("windows.txt", "# only a comment\n").unwrap_err().contains("no points"));
}

#[test]
fn reach_needs_both_bounds() {
    let figures = Figures::parse("reach.txt", "vs2_least = 0.12\nvd2_greatest = 1.8\n", &[]).unwrap();
    assert_eq!(Reach::from_figures(&figures).unwrap(), Reach { least_vs2: 0.12, greatest_vd2: 1.8 });
    let figures = Figures::parse("reach.txt", "vs2_least = 0.12\n", &[]).unwrap();
    assert_eq!(Reach::from_figures(&figures).unwrap_err(), "reach.txt: no figure vd2_greatest");
}
