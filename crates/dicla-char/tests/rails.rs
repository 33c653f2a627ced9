use dicla_char::rails::{self, Curve, Pair, Widths};

// ln I = ln(1 pA) + 30 v - 8 v^2, which rises up to 1.875 V; with the same
// curve for both types the 1:R pair is centred on vdd / 2 and its swing is
// ln(R) / (30 - 8 vdd)
fn curve(name: &str, end: f64) -> Curve {
    let steps = (end / 1e-3).round() as usize;
    let volts: Vec<f64> = (0..=steps).map(|i| i as f64 * 1e-3).collect();
    let amps = volts.iter().map(|v| (1e-12f64.ln() + 30.0 * v - 8.0 * v * v).exp()).collect();
    Curve::new(name, volts, amps).unwrap()
}

#[test]
fn crossing_inside_the_sweep() {
    let c = curve("n", 1.8);
    let v = c.crossing(c.at(0.9).unwrap()).unwrap();
    assert!((v - 0.9).abs() < 1e-9, "{v}");
}

#[test]
fn crossing_just_past_the_top_fails() {
    let c = curve("n", 1.8);
    let top = c.at(1.8).unwrap();
    assert!(c.crossing(top * (1.0 - 1e-9)).is_ok());
    let error = c.crossing(top * (1.0 + 1e-6)).unwrap_err();
    assert!(error.0.contains("ends at"), "{error}");
}

#[test]
fn crossing_just_past_the_floor_fails() {
    let c = curve("n", 1.8);
    let floor = 100.0 * c.at(0.0).unwrap();
    assert!(c.crossing(floor * (1.0 + 1e-6)).is_ok());
    let error = c.crossing(floor * (1.0 - 1e-6)).unwrap_err();
    assert!(error.0.contains("leakage floor"), "{error}");
}

#[test]
fn reach_past_the_top_is_none() {
    let c = curve("n", 1.8);
    let top = c.at(1.8).unwrap();
    assert!(c.reach(top * (1.0 - 1e-9)).unwrap().is_some());
    assert_eq!(c.reach(top * (1.0 + 1e-6)).unwrap(), None);
    assert!(c.reach(1e-13).is_err());
}

#[test]
fn reading_past_the_sweep_fails() {
    let c = curve("n", 1.0);
    assert!(c.at(1.0).is_ok());
    assert!(c.at(1.0005).is_err());
    assert!(c.at(-0.0005).is_err());
}

#[test]
fn pair_matches_the_closed_form() {
    let (n, p) = (curve("n", 1.8), curve("p", 1.8));
    let pair = rails::solve_pair(&n, &p, 1.8, 150.0).unwrap();
    let swing = 150f64.ln() / (30.0 - 8.0 * 1.8);
    assert!((pair.swing() - swing).abs() < 1e-5, "{pair:?}");
    assert!((pair.vs2 + pair.vd2 - 1.8).abs() < 1e-5, "{pair:?}");
    let (nfet, pfet) = rails::on_off(&n, &p, 1.8, pair).unwrap();
    assert!((nfet / 150.0 - 1.0).abs() < 1e-4 && (pfet / 150.0 - 1.0).abs() < 1e-4, "{nfet} {pfet}");
}

#[test]
fn pair_past_the_sweep_fails() {
    // the on level near 1.06 V lies past a sweep cut at 1.0 V
    let (n, p) = (curve("n", 1.0), curve("p", 1.8));
    assert!(rails::solve_pair(&n, &p, 1.8, 150.0).is_err());
    // a ratio whose off level falls into the leakage floor
    let (n, p) = (curve("n", 1.8), curve("p", 1.8));
    let error = rails::solve_pair(&n, &p, 1.8, 1e9).unwrap_err();
    assert!(error.0.contains("leakage floor"), "{error}");
}

#[test]
fn curve_that_falls_above_the_floor_fails() {
    let volts = vec![0.0, 0.1, 0.2, 0.3];
    let amps = vec![1e-12, 1e-9, 0.9e-9, 1e-8];
    assert!(Curve::new("n", volts.clone(), amps).is_err());
    assert!(Curve::new("n", volts.clone(), vec![1e-12, 1e-9, 0.0, 1e-8]).is_err());
    assert!(Curve::new("n", volts, vec![1e-12, 1e-9]).is_err());
}

#[test]
fn fight_margins_follow_their_definition() {
    let (n, p) = (curve("n", 1.8), curve("p", 1.8));
    let pair = Pair { vs2: 0.6, vd2: 1.1 };
    let widths = Widths { pullup: 2.0, pulldown: 0.65 };
    let (up, down) = rails::fight(&n, &p, 1.8, pair, widths).unwrap();
    let expected_up = (2.0 * p.at(1.2).unwrap() / 3.0) / (3.0 * 0.65 * n.at(0.6).unwrap());
    let expected_down = (0.65 * n.at(1.1).unwrap() / 3.0) / (3.0 * 2.0 * p.at(0.7).unwrap());
    assert!((up / expected_up - 1.0).abs() < 1e-12 && (down / expected_down - 1.0).abs() < 1e-12);
}

fn transfer(centre: f64, gain: f64, falling: bool) -> (Vec<f64>, Vec<f64>) {
    let x: Vec<f64> = (0..=900).map(|i| i as f64 * 2e-3).collect();
    let y = x
        .iter()
        .map(|v| {
            let s = 0.9 * (1.0 - (gain * (v - centre) / 0.9).tanh());
            if falling { 1.8 - s } else { s }
        })
        .collect();
    (x, y)
}

#[test]
fn unity_gain_of_a_known_transfer() {
    // y = 0.9 (1 - tanh(g (x - c) / 0.9)) has slope -g sech^2(...), so the
    // slope is one where cosh^2(g (x - c) / 0.9) = g
    let (x, y) = transfer(0.8, 10.0, false);
    let expected = 0.8 - 0.9 * (10f64.sqrt()).acosh() / 10.0;
    let rising = rails::unity_gain_rising(&x, &[&y]).unwrap();
    assert!((rising - expected).abs() < 1e-3, "{rising} against {expected}");
    let falling = rails::unity_gain_falling(&x, &[&y]).unwrap();
    assert!((falling - (1.6 - expected)).abs() < 1e-3, "{falling}");
}

#[test]
fn unity_gain_takes_the_first_output_in_both_orders() {
    let (x, early) = transfer(0.7, 10.0, false);
    let (_, late) = transfer(0.9, 10.0, true);
    let a = rails::unity_gain_rising(&x, &[&early, &late]).unwrap();
    let b = rails::unity_gain_rising(&x, &[&late, &early]).unwrap();
    assert_eq!(a, b);
    assert!(a < 0.7, "{a}");
    let a = rails::unity_gain_falling(&x, &[&early, &late]).unwrap();
    let b = rails::unity_gain_falling(&x, &[&late, &early]).unwrap();
    assert_eq!(a, b);
    assert!(a > 0.9, "{a}");
}

#[test]
fn unity_gain_missing_or_garbled_fails() {
    let (x, flat) = transfer(0.8, 0.5, false);
    assert!(rails::unity_gain_rising(&x, &[&flat]).is_err());
    let (_, y) = transfer(0.8, 10.0, false);
    assert!(rails::unity_gain_rising(&x[..100], &[&y]).is_err());
    assert!(rails::unity_gain_rising(&x, &[]).is_err());
}

#[test]
fn final_deck_carries_header_and_pair() {
    let corner = dicla_char::Corner::named("ss_cold").unwrap();
    let header = corner.header("/pdk");
    let deck = dicla_char::sweep::final_deck(&header, Pair { vs2: 0.57214, vd2: 0.9361 });
    let lines: Vec<&str> = deck.lines().collect();
    assert!(lines.contains(&".lib /pdk/sky130A/libs.tech/combined/sky130.lib.spice ss"), "{deck}");
    assert!(lines.contains(&".temp -40"), "{deck}");
    assert!(lines.contains(&".param vdd=1.6"), "{deck}");
    assert_eq!(lines.last(), Some(&".param vs2=0.572140 vd2=0.936100"));
}
