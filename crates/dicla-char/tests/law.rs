use dicla_char::law::{self, Demand, Devices, Drive, Floor, Floors, Rail, Targets};
use dicla_char::rails::{Curve, Margins, Pair, RailsError};

const VDD: f64 = 1.8;

// ln I = ln(1 pA) + a v - 8 v^2 per um; the buffer pfet gets a steeper
// curve than the other two, so a swapped device shows
fn curve(name: &str, slope: f64) -> Curve {
    let volts: Vec<f64> = (0..=1800).map(|i| i as f64 * 1e-3).collect();
    let amps = volts.iter().map(|v| (1e-12f64.ln() + slope * v - 8.0 * v * v).exp()).collect();
    Curve::new(name, volts, amps).unwrap()
}

fn devices() -> Devices {
    Devices { nfet: curve("nfet_01v8", 30.0), hvt: curve("pfet_01v8_hvt", 30.0), pfet: curve("pfet_01v8", 32.0) }
}

fn margins(vil: f64, vih: f64) -> Margins {
    Margins { vil, vih, low_vector: "000".into(), high_vector: "111".into() }
}

fn fixed(vil: f64, vih: f64) -> impl FnMut(Pair) -> Result<Margins, RailsError> {
    move |_| Ok(margins(vil, vih))
}

// margins with room at every pair
fn ample(pair: Pair) -> Result<Margins, RailsError> {
    Ok(margins(pair.vs2 + 0.45 * pair.swing(), pair.vd2 - 0.45 * pair.swing()))
}

fn floors(targets: Option<Targets>) -> Floors {
    Floors { ratio: 2000.0, margin: 0.13, guard: 0.0, targets }
}

fn ratio_pair() -> Pair {
    let d = devices();
    dicla_char::rails::solve_pair(&d.nfet, &d.hvt, VDD, 2000.0).unwrap().outward()
}

// targets that bind nothing, with one drive set to `amps`
fn targets_with(drive: Drive, amps: f64) -> Targets {
    let mut all = [1e-9; 4];
    all[Drive::ALL.iter().position(|d| *d == drive).unwrap()] = amps;
    Targets::new(all).unwrap()
}

#[test]
fn the_ratio_floor_alone_gives_the_ratio_pair() {
    let d = devices();
    let solved = law::solve(&d, VDD, &floors(None), ample).unwrap();
    assert_eq!(solved.pair, ratio_pair());
    assert_eq!((solved.vs2.floor, solved.vd2.floor), (Floor::Ratio, Floor::Ratio));
    let (nfet, pfet) = d.on_off(VDD, solved.pair).unwrap();
    assert!(nfet >= 2000.0 && pfet >= 2000.0, "{nfet} {pfet}");
    assert!(nfet < 2010.0 && pfet < 2010.0, "{nfet} {pfet}");
    assert!(solved.unmet.is_empty());
}

#[test]
fn a_pair_just_inside_misses_the_ratio() {
    let d = devices();
    let pair = ratio_pair();
    let narrower = Pair { vs2: pair.vs2 + 2e-4, vd2: pair.vd2 };
    assert!(d.on_off(VDD, narrower).unwrap().0 < 2000.0);
    let narrower = Pair { vs2: pair.vs2, vd2: pair.vd2 - 2e-4 };
    assert!(d.on_off(VDD, narrower).unwrap().1 < 2000.0);
}

#[test]
fn a_margin_exactly_at_its_floor_stays_and_just_short_moves_its_rail() {
    let d = devices();
    let pair = ratio_pair();
    let (vil, vih) = (pair.vs2 + 0.13 * pair.swing(), pair.vd2 - 0.13 * pair.swing());
    let solved = law::solve(&d, VDD, &floors(None), fixed(vil, vih)).unwrap();
    assert_eq!(solved.pair, pair);

    // the other margin gets room, because a wider swing lowers its share
    let (roomy_vil, roomy_vih) = (pair.vs2 + 0.3 * pair.swing(), pair.vd2 - 0.3 * pair.swing());
    let solved = law::solve(&d, VDD, &floors(None), fixed(vil - 1e-5, roomy_vih)).unwrap();
    assert_eq!(solved.margin_binds(), vec![Rail::Vs2]);
    assert!(solved.pair.vs2 < pair.vs2);
    let low = solved.margins.low_share(solved.pair);
    assert!(low >= 0.13 - 1e-12 && low < 0.1302, "{low}");

    let solved = law::solve(&d, VDD, &floors(None), fixed(roomy_vil, vih + 1e-5)).unwrap();
    assert_eq!(solved.margin_binds(), vec![Rail::Vd2]);
    assert!(solved.pair.vd2 > pair.vd2);
    let high = solved.margins.high_share(solved.pair);
    assert!(high >= 0.13 - 1e-12 && high < 0.1302, "{high}");
}

#[test]
fn the_guard_band_adds_volts_to_each_margin() {
    let d = devices();
    let pair = ratio_pair();
    let guarded = Floors { guard: 0.05, ..floors(None) };
    let (vil, vih) = (pair.vs2 + 0.13 * pair.swing() + 0.04, pair.vd2 - 0.13 * pair.swing() - 0.04);
    let solved = law::solve(&d, VDD, &guarded, fixed(vil, vih)).unwrap();
    let p = solved.pair;
    assert_eq!((solved.vs2.floor, solved.vd2.floor), (Floor::Margin, Floor::Margin));
    assert!(vil - p.vs2 >= 0.13 * p.swing() + 0.05 - 1e-9, "{p:?}");
    assert!(p.vd2 - vih >= 0.13 * p.swing() + 0.05 - 1e-9, "{p:?}");
    assert!(vil - p.vs2 < 0.13 * p.swing() + 0.0503, "{p:?}");

    // without the guard the same stage keeps the ratio pair
    let solved = law::solve(&d, VDD, &floors(None), fixed(vil, vih)).unwrap();
    assert_eq!(solved.pair, pair);
}

#[test]
fn a_drive_just_past_its_target_moves_its_rail_and_just_short_does_not() {
    let d = devices();
    let pair = ratio_pair();
    for drive in Drive::ALL {
        let current = d.current(drive, VDD, pair).unwrap();

        let solved = law::solve(&d, VDD, &floors(Some(targets_with(drive, current * 0.999))), ample).unwrap();
        assert_eq!(solved.pair, pair, "{drive:?}");

        let solved = law::solve(&d, VDD, &floors(Some(targets_with(drive, current * 1.001))), ample).unwrap();
        let binding = match drive.rail() {
            Rail::Vs2 => {
                assert!(solved.pair.vs2 < pair.vs2 && solved.pair.vd2 <= pair.vd2, "{drive:?} {:?}", solved.pair);
                solved.vs2
            }
            Rail::Vd2 => {
                assert!(solved.pair.vd2 > pair.vd2 && solved.pair.vs2 >= pair.vs2, "{drive:?} {:?}", solved.pair);
                solved.vd2
            }
        };
        assert_eq!(binding.floor, Floor::Drive(drive));
        let reached = d.current(drive, VDD, solved.pair).unwrap();
        assert!(reached >= current * 0.999 * 1.001 && reached < current * 1.003, "{drive:?} {reached} {current}");
    }
}

#[test]
fn a_drive_past_the_sweep_clamps_its_rail_and_is_reported() {
    let d = devices();
    let top = d.hvt.at(VDD).unwrap();
    let solved = law::solve(&d, VDD, &floors(Some(targets_with(Drive::LogicPfet, top * 1.01))), ample).unwrap();
    assert_eq!(solved.pair.vs2, 0.0);
    assert_eq!(solved.unmet.len(), 1);
    assert_eq!((solved.unmet[0].floor, solved.unmet[0].rail), (Floor::Drive(Drive::LogicPfet), Rail::Vs2));

    let top = d.pfet.at(VDD).unwrap();
    let solved = law::solve(&d, VDD, &floors(Some(targets_with(Drive::BufferPfet, top * 1.01))), ample).unwrap();
    assert_eq!(solved.pair.vd2, VDD);
    assert_eq!((solved.unmet[0].floor, solved.unmet[0].rail), (Floor::Drive(Drive::BufferPfet), Rail::Vd2));

    // exactly the top of the sweep is met at the clamp
    let top = d.nfet.at(VDD).unwrap();
    let solved = law::solve(&d, VDD, &floors(Some(targets_with(Drive::LogicNfet, top))), ample).unwrap();
    assert!(solved.unmet.is_empty(), "{:?}", solved.unmet);
}

#[test]
fn a_margin_past_the_outer_rail_is_reported_at_its_clamp() {
    let d = devices();
    let solved = law::solve(&d, VDD, &floors(None), fixed(0.05, 1.0)).unwrap();
    assert_eq!(solved.pair.vs2, 0.0);
    assert!(solved.unmet.iter().any(|u| u.floor == Floor::Margin && u.rail == Rail::Vs2), "{:?}", solved.unmet);

    let solved = law::solve(&d, VDD, &floors(None), fixed(0.8, 1.79)).unwrap();
    assert_eq!(solved.pair.vd2, VDD);
    assert!(solved.unmet.iter().any(|u| u.floor == Floor::Margin && u.rail == Rail::Vd2), "{:?}", solved.unmet);
}

#[test]
fn the_tightest_demand_binds_in_both_orders() {
    let ratio = Demand { floor: Floor::Ratio, volts: 0.5 };
    let margin = Demand { floor: Floor::Margin, volts: 0.4 };
    assert_eq!(law::tightest(Rail::Vs2, &[ratio, margin]).unwrap(), margin);
    assert_eq!(law::tightest(Rail::Vs2, &[margin, ratio]).unwrap(), margin);

    let ratio = Demand { floor: Floor::Ratio, volts: 1.2 };
    let drive = Demand { floor: Floor::Drive(Drive::BufferPfet), volts: 1.3 };
    assert_eq!(law::tightest(Rail::Vd2, &[ratio, drive]).unwrap(), drive);
    assert_eq!(law::tightest(Rail::Vd2, &[drive, ratio]).unwrap(), drive);

    // the first of equal demands stays, and no demand at all fails
    let equal = Demand { floor: Floor::Margin, volts: 1.2 };
    assert_eq!(law::tightest(Rail::Vd2, &[ratio, equal]).unwrap(), ratio);
    assert!(law::tightest(Rail::Vs2, &[]).is_err());
}

#[test]
fn the_law_settles_when_both_margins_start_short() {
    // a higher Vd2 lowers the low unity-gain point, a lower Vs2 raises the high one
    let d = devices();
    let start = ratio_pair();
    let measure = |pair: Pair| Ok(margins(0.70 - 0.1 * (pair.vd2 - 1.144), 1.10 + 0.1 * (0.656 - pair.vs2)));
    let solved = law::solve(&d, VDD, &floors(None), measure).unwrap();
    let p = solved.pair;
    let shares = (solved.margins.low_share(p), solved.margins.high_share(p));
    assert!(shares.0 >= 0.13 - 1e-12 && shares.1 >= 0.13 - 1e-12, "{shares:?}");
    let first = &solved.history[0];
    assert!(first.1 < 0.13 && first.2 < 0.13, "{first:?}");
    assert!(p.vs2 < start.vs2 && p.vd2 > start.vd2 && solved.rounds > 2, "{p:?} {}", solved.rounds);
    assert_eq!(solved.margin_binds(), vec![Rail::Vs2, Rail::Vd2]);
    let again = measure(p).unwrap();
    assert_eq!((again.vil, again.vih), (solved.margins.vil, solved.margins.vih));
}

#[test]
fn a_rail_sent_too_far_by_a_broken_stage_comes_back() {
    // the stage does not restore while Vs2 is high, so its first high
    // unity-gain point asks for far too high a Vd2
    let d = devices();
    let start = ratio_pair();
    let measure = |pair: Pair| Ok(margins(0.6, if pair.vs2 > 0.55 { 1.6 } else { 1.0 }));
    let solved = law::solve(&d, VDD, &floors(None), measure).unwrap();
    assert!(solved.history.iter().any(|(pair, _, _)| pair.vd2 > 1.5), "{:?}", solved.history);
    assert!(solved.pair.vd2 < 1.5 && solved.pair.vs2 < start.vs2, "{:?}", solved.pair);
    assert!(solved.unmet.is_empty());
}

#[test]
fn a_failed_measurement_stops_the_law() {
    let d = devices();
    let error = law::solve(&d, VDD, &floors(None), |_| Err(RailsError("no unity-gain point".into()))).unwrap_err();
    assert!(error.0.contains("no unity-gain"));
}

#[test]
fn floors_out_of_range_fail() {
    let d = devices();
    for bad in [
        Floors { ratio: 1.0, ..floors(None) },
        Floors { margin: 0.5, ..floors(None) },
        Floors { margin: 0.0, ..floors(None) },
        Floors { guard: -1e-3, ..floors(None) },
        Floors { guard: 0.9, ..floors(None) },
    ] {
        assert!(law::solve(&d, VDD, &bad, ample).is_err(), "{bad:?}");
    }
    assert!(Targets::new([1e-5, 0.0, 1e-5, 1e-5]).is_err());
    assert!(Targets::new([1e-5, f64::NAN, 1e-5, 1e-5]).is_err());
}
