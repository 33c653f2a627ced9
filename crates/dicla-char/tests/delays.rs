// The corner-delay bench: its walk, deck, log reader and figures over corners

use dicla_char::arcdeck::{self, Dut, Levels, LOADS};
use dicla_char::arclog::{self, greatest, least, CornerRun, LEVEL_LIMIT_PCT};
use dicla_char::dispersion::{self, spread, Plan};
use dicla_char::verilog::bits;
use dicla_char::walk::{cube_walk, flipped_bit};
use std::collections::{HashMap, HashSet};
use std::path::{Path, PathBuf};

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn case(name: &str) -> PathBuf {
    root().join("tests/cases/corner_delay").join(name)
}

const TT: Levels = Levels { vdd: 1.8, vs2: 0.25, vd2: 1.55 };

fn duts() -> Vec<Dut> {
    let netlists = [root().join("cells/fa_qr_1/fa_qr_1.spice"), root().join("cells/fa_2/fa_2.spice")];
    arcdeck::read_duts(&case("duts.toml"), &root(), &netlists).unwrap()
}

#[test]
fn the_walk_takes_every_input_edge_once() {
    for inputs in 1..=6 {
        let walk = cube_walk(inputs);
        assert_eq!(walk.len(), inputs * (1 << inputs) + 1, "{inputs} inputs");
        assert_eq!((walk[0], walk[walk.len() - 1]), (0, 0));
        let mut edges = HashSet::new();
        for pair in walk.windows(2) {
            assert!(flipped_bit(pair[0], pair[1]).is_some(), "{pair:?} flips one input");
            assert!(edges.insert((pair[0], pair[1])), "{pair:?} taken twice");
        }
        // the probe of the fanout pin needs the first input up, then down
        assert_eq!((walk[1], walk[2]), (1 << (inputs - 1), 0), "{inputs} inputs");
    }
    assert_eq!(cube_walk(3), cube_walk(3));
    assert_eq!(flipped_bit(0, 3), None);
    assert_eq!(flipped_bit(5, 5), None);
    assert_eq!(flipped_bit(4, 6), Some(1));
}

#[test]
fn corner_files() {
    let read = |text: &str| Levels::parse(text, "final.spice");
    let text = std::fs::read_to_string(case("final.spice")).unwrap();
    assert_eq!(read(&text), Ok(TT));
    assert!(read(".param vdd=1.8\n").unwrap_err().0.contains("needs .param vdd, vs2 and vd2"));
    assert!(read(".param vdd=1.8\n.param vs2=0.2x vd2=1.5\n").unwrap_err().0.contains("not a number"));
    assert!(read(".param vdd=1.8 vdd=1.6\n.param vs2=0.2 vd2=1.5\n").unwrap_err().0.contains("twice"));
    assert!(read(".param vdd=1.8\n.param vs2=1.6 vd2=1.5\n").unwrap_err().0.contains("in that order"));
    assert!(read(".param vdd=1.8\n.param vs2=0.2 vd2=1.81\n").unwrap_err().0.contains("in that order"));
}

#[test]
fn cells_and_their_ports() {
    let duts = duts();
    assert_eq!(duts.len(), 2);
    assert_eq!(duts[0].fanout(), "A");
    assert_eq!(duts[0].steps(), 24);
    assert_eq!(duts[1].weight(0), 4);

    // the kit's supply and body names are rails
    let list = root().join("build/test-corner-delay/kit.toml");
    std::fs::create_dir_all(list.parent().unwrap()).unwrap();
    let kit = "[[dut]]\nlabel = \"kit\"\ncell = \"sky130_fd_sc_hd__fa_2\"\nmodel = \"cells/fa_2/fa_2.v\"\nswing = \"full\"\ngroup = \"g\"\n";
    std::fs::write(&list, kit).unwrap();
    let read = arcdeck::read_duts(&list, &root(), &[case("kit_ports.spice")]).unwrap();
    let deck = arcdeck::deck(&[&read[0]], &case("final.spice"), TT, &[case("kit_ports.spice")], 10e-9);
    assert!(deck.contains("Xkit_10f kit_a kit_b kit_cin kit_10f_vs1 kit_10f_vs1 kit_10f_vd1 kit_10f_vd1 kit_10f_cout kit_10f_sum sky130_fd_sc_hd__fa_2"));

    // a cell found in no netlist, or in two, and a wrong group name
    let both = [root().join("cells/fa_qr_1/fa_qr_1.spice"), root().join("cells/fa_qr_1/fa_qr_1.spice")];
    let error = arcdeck::read_duts(&case("duts.toml"), &root(), &both).unwrap_err().0;
    assert!(error.contains("2 netlists define .subckt fa_qr_1"), "{error}");
    let error = arcdeck::read_duts(&case("duts.toml"), &root(), &[case("kit_ports.spice")]).unwrap_err().0;
    assert!(error.contains("0 netlists define .subckt fa_qr_1"), "{error}");
    std::fs::write(&list, kit.replace("group = \"g\"", "group = \"2g\"")).unwrap();
    let error = arcdeck::read_duts(&list, &root(), &[case("kit_ports.spice")]).unwrap_err().0;
    assert!(error.contains("group '2g' is not a name"), "{error}");
    std::fs::write(&list, kit.replace("swing = \"full\"", "swing = \"half\"")).unwrap();
    assert!(arcdeck::read_duts(&list, &root(), &[case("kit_ports.spice")]).is_err());
}

#[test]
fn the_deck_walks_and_loads_each_instance() {
    let duts = duts();
    let refs: Vec<&Dut> = duts.iter().collect();
    let deck = arcdeck::deck(&refs, &case("final.spice"), TT, &[], 10e-9);
    // each input steps 8 times in the 24 steps and is driven between its own rails
    let line = deck.lines().find(|l| l.starts_with("Vqr_a ")).unwrap();
    assert_eq!(line.matches('p').count() - 1, 16, "{line}");
    assert!(
        line.starts_with("Vqr_a qr_a 0 dc 0.25 pwl(0 0.25 10000p 0.25 10100p 1.55 20000p 1.55 20100p 0.25"),
        "{line}"
    );
    assert!(deck.contains("Vfull_a full_a 0 dc 0 pwl(0 0 10000p 0 10100p 1.8"));
    // the probe alters only the fanout-of-four loads, and every walk is read
    assert!(deck.contains("\nCqr_10f_cout qr_10f_cout 0 10f\n"));
    assert_eq!(deck.matches("alter Cqr_fo4_").count(), 2);
    assert_eq!(deck.matches("alter Cqr_10f_").count(), 0);
    assert!(deck.contains("tran 1000p 250000p"));
    for name in ["qr_10f", "qr_fo4", "full_10f", "full_fo4"] {
        assert!(deck.contains(&format!("echo STEP {name} ")), "{name}");
        assert!(deck.contains(&format!("echo CHARGE {name} ")), "{name}");
    }
}

/// A log as the deck prints it, every level on its rail, input crossings at
/// 50 ps and output delays of 100 + k ps, or those in `delays` by step.
fn log(duts: &[Dut], delays: &HashMap<(String, usize), f64>) -> String {
    let mut text = String::from("Circuit: corner-delay bench\n");
    for dut in duts {
        let (low, high) = TT.of(dut.swing);
        text.push_str(&format!("CAP {} {} 5.2e-15\n", dut.label, dut.fanout()));
        let inputs = dut.model.inputs.len();
        let walk = cube_walk(inputs);
        for load in LOADS {
            let name = dut.instance(load);
            for (k, &vector) in walk.iter().enumerate() {
                let tin = if k > 0 { 5e-11 } else { 0.0 };
                text.push_str(&format!("STEP {name} {k} {vector} {} {tin:e}\n", (k > 0) as u8));
                let after = dut.model.outputs_of(&bits(vector, inputs));
                let before = if k > 0 { dut.model.outputs_of(&bits(walk[k - 1], inputs)) } else { after.clone() };
                for (o, output) in dut.model.outputs.iter().enumerate() {
                    let delay = delays.get(&(name.clone(), k)).copied().unwrap_or(1e-10 + k as f64 * 1e-12);
                    let (count, tout) = if before[o] != after[o] { (1, tin + delay) } else { (0, 0.0) };
                    let level = if after[o] { high } else { low };
                    text.push_str(&format!("OUT {name} {k} {output} {count} {tout:e} {level}\n"));
                }
            }
            text.push_str(&format!("CHARGE {name} -1.2e-12 3e-13 -4e-13 2e-13\n"));
            text.push_str(&format!("STATIC {name} 1.5e-10\n"));
        }
    }
    text.push_str("END\n");
    text
}

fn read(text: &str, duts: &[Dut]) -> Result<CornerRun, String> {
    let refs: Vec<&Dut> = duts.iter().collect();
    arclog::read_log(text, "tt.log", "tt", &refs, TT).map_err(|e| e.0)
}

#[test]
fn a_clean_log() {
    let duts = duts();
    let run = read(&log(&duts, &HashMap::new()), &duts).unwrap();
    assert_eq!(run.instances.len(), 4);
    for instance in &run.instances {
        // SUM toggles at all 24 steps and COUT at 12
        assert_eq!(instance.arcs.len(), 36, "{}", instance.label);
        assert!(instance.unmeasured.is_empty() && instance.wrong_levels.is_empty());
        let worst = instance.worst().unwrap();
        assert!((worst.delay - 124e-12).abs() < 1e-16, "{}", worst.delay);
        // Vd1 and Vd2 gave 1.6 pC over 24 steps, counted at 1.8 V
        assert!((instance.energy - 1.8 * 1.6e-12 / 24.0).abs() < 1e-20);
        assert_eq!(instance.static_power, 1.5e-10);
    }
    assert_eq!(run.caps[0], ("qr".to_string(), "A".to_string(), 5.2e-15));
    let arc = run.instance("qr", "10f").unwrap().worst().unwrap();
    // step 24 is 001 to 000
    assert_eq!(arc.describe(), "CIN fall to SUM fall from 001");
}

#[test]
fn the_worst_arc_in_both_orders() {
    let duts = duts();
    for (first, second) in [(900e-12, 800e-12), (800e-12, 900e-12)] {
        let delays = HashMap::from([(("qr_fo4".to_string(), 5), first), (("qr_fo4".to_string(), 9), second)]);
        let run = read(&log(&duts, &delays), &duts).unwrap();
        let worst = run.instance("qr", "fo4").unwrap().worst().unwrap();
        let step = if first > second { 5 } else { 9 };
        assert_eq!(worst.delay, 5e-11 + 900e-12 - 5e-11, "step {step}");
        // step 5 is 110 to 010 and step 9 is 101 to 001, A falling in both
        let from = if step == 5 { "110" } else { "101" };
        assert!(worst.describe().ends_with(&format!("from {from}")), "{}", worst.describe());
        assert!((run.instance("qr", "10f").unwrap().worst().unwrap().delay - 124e-12).abs() < 1e-16);
    }
    assert_eq!(greatest([3.0, 1.0, 2.0], |v| *v), Some(3.0));
    assert_eq!(greatest([1.0, 3.0, 2.0], |v| *v), Some(3.0));
    assert_eq!(least([3.0, 1.0, 2.0], |v| *v), Some(1.0));
    assert_eq!(least([1.0, 3.0, 2.0], |v| *v), Some(1.0));
    assert_eq!(greatest(Vec::<f64>::new(), |v| *v), None);
}

#[test]
fn levels_just_past_and_within_the_limit() {
    let duts = duts();
    let clean = log(&duts, &HashMap::new());
    // step 4 of qr_10f ends at 110, COUT high on the inner swing
    let with_level = |level: f64| {
        let prefix = "OUT qr_10f 4 COUT 1 ";
        let line = clean.lines().find(|l| l.starts_with(prefix)).unwrap();
        let kept: Vec<&str> = line.split_whitespace().take(6).collect();
        assert!(line.ends_with(" 1.55"), "{line}");
        clean.replace(line, &format!("{} {level}", kept.join(" ")))
    };
    for (pct, wrong) in [(LEVEL_LIMIT_PCT + 0.01, true), (LEVEL_LIMIT_PCT - 0.01, false)] {
        let run = read(&with_level(1.55 - pct / 100.0 * 1.3), &duts).unwrap();
        let instance = run.instance("qr", "10f").unwrap();
        assert_eq!(instance.wrong_levels.len(), wrong as usize, "{pct}%");
        // COUT rises into step 4 (010 to 110) and falls out of it (to 010),
        // so both arcs are lost
        assert_eq!(instance.unmeasured.len(), 2 * wrong as usize, "{pct}%");
        assert_eq!(instance.arcs.len(), 36 - 2 * wrong as usize, "{pct}%");
    }
    // a low level just past the limit on the full swing: step 2 is 000
    let line = clean.lines().find(|l| l.starts_with("OUT full_fo4 2 SUM 1 ")).unwrap();
    assert!(line.ends_with(" 0"), "{line}");
    let text = clean.replace(line, &format!("{}{}", line.strip_suffix('0').unwrap(), 1.8 * 0.0501));
    assert_eq!(read(&text, &duts).unwrap().instance("full", "fo4").unwrap().wrong_levels.len(), 1);
}

#[test]
fn broken_logs_fail() {
    let duts = duts();
    let clean = log(&duts, &HashMap::new());
    let cases = [
        ("STEP qr_fo4 7 1 1 5e-11\n", "", "step 7 is missing"),
        ("OUT full_10f 11 COUT", "OUT full_10f 11 SUM", "repeated line"),
        ("STEP qr_10f 4 6 1 5e-11", "STEP qr_10f 4 6 1 5e-1.1", "garbled figure"),
        ("STEP qr_10f 4 6 1 5e-11", "STEP qr_10f 4 6 1", "garbled line"),
        ("STEP qr_10f 4 6 1 5e-11", "STEP qr_10f 4 6 1 nan", "garbled figure"),
        ("STEP qr_10f 4 6 1 5e-11", "STEP qr_10f 4 5 1 5e-11", "where the walk has 6"),
        ("STEP qr_10f 4 6 1 5e-11", "STEP qr_10f 4 6 0 5e-11", "did not cross"),
        ("STATIC qr_10f 1.5e-10\n", "", "no static power"),
        ("CHARGE full_fo4 -1.2e-12 3e-13 -4e-13 2e-13\n", "", "no charge"),
        ("CAP full A 5.2e-15\n", "", "no input capacitance of full"),
        ("CAP full A 5.2e-15", "CAP full B 5.2e-15", "no cell full with fanout pin B"),
        ("CAP full A 5.2e-15", "CAP full A -5.2e-15", "input capacitance of"),
        ("END\n", "", "no END line"),
        ("END\n", "END\nEND\n", "END is printed twice"),
        ("STATIC qr_10f", "STATIC qr_1f", "unknown instance"),
        ("END\n", "Error: measure qvd1 failed\nEND\n", "simulator reported"),
    ];
    for (from, to, says) in cases {
        assert!(clean.contains(from), "{from}");
        let error = read(&clean.replacen(from, to, 1), &duts).unwrap_err();
        assert!(error.contains(says), "{from} -> {to}: {error}");
    }
    // an output crossing before its input is a broken measurement
    let delays = HashMap::from([(("full_10f".to_string(), 7), -6e-11)]);
    let error = read(&log(&duts, &delays), &duts).unwrap_err();
    assert!(error.contains("has a delay of"), "{error}");
}

/// One corner's run with set worst arcs and energies; both loads alike
fn corner(name: &str, worst: &[(&str, f64)], energy: f64) -> CornerRun {
    let duts = duts();
    let mut delays = HashMap::new();
    for (label, delay) in worst {
        for load in LOADS {
            delays.insert((format!("{label}_{load}"), 24), *delay);
        }
    }
    let mut run = read(&log(&duts, &delays), &duts).unwrap();
    run.corner = name.to_string();
    for instance in &mut run.instances {
        instance.energy = energy;
    }
    run
}

fn figure(lines: &[String], name: &str) -> f64 {
    let prefix = format!("{name} = ");
    let found: Vec<&String> = lines.iter().filter(|l| l.starts_with(&prefix)).collect();
    assert_eq!(found.len(), 1, "{name} in {lines:#?}");
    found[0][prefix.len()..].parse().unwrap()
}

#[test]
fn figures_over_corners_in_both_orders() {
    let plan = Plan { reference: "full", judged: &["qr"], hot: "hot", cold: "cold" };
    for swap in [false, true] {
        // hot over cold 1.2 for qr; spreads 3 for qr and 1.5 for full
        let (a, b) = if swap { (0.5e-9, 0.6e-9) } else { (0.6e-9, 0.5e-9) };
        let runs = vec![
            corner("hot", &[("qr", a), ("full", 0.4e-9)], 1e-14),
            corner("cold", &[("qr", b), ("full", 0.4e-9)], 1e-14),
            corner("tt", &[("qr", 0.2e-9), ("full", 0.4e-9)], 1e-14),
            corner("ff", &[("qr", 0.6e-9), ("full", 0.6e-9)], 1e-14),
        ];
        let lines = dispersion::lines(&runs, &plan).unwrap();
        let hot_over_cold = figure(&lines, "hot_over_cold");
        let expected = if swap { 0.5 / 0.6 } else { 1.2 };
        assert!((hot_over_cold - expected).abs() < 1e-6, "{hot_over_cold}");
        assert!((figure(&lines, "qr_over_full") - 1.5).abs() < 1e-6);
        assert!((figure(&lines, "spread_qr") - 3.0).abs() < 1e-6);
        assert!((figure(&lines, "spread_full") - 1.5).abs() < 1e-6);
        assert!((figure(&lines, "spread_qr_over_full") - 2.0).abs() < 1e-6);
        assert!((figure(&lines, "worst_ps_qr_fo4_tt") - 200.0).abs() < 1e-3);
        assert_eq!(figure(&lines, "wrong_levels"), 0.0);
        assert!(lines[0].contains("ideal sources"));
    }
    // figures just past each row's limit print past it: hot over cold
    // 1.0501 against at most 1.05, a cell 1.0001 times the reference and a
    // spread 1.0001 times the reference's against at most 1. fa at 1 ns
    // everywhere but tt (0.5 ns), qr at `hot` ns at hot and `tt` ns at tt.
    let printed = |hot: f64, tt: f64| {
        let runs = vec![
            corner("hot", &[("qr", hot * 1e-9), ("full", 1e-9)], 1e-14),
            corner("cold", &[("qr", 1e-9), ("full", 1e-9)], 1e-14),
            corner("tt", &[("qr", tt * 1e-9), ("full", 0.5e-9)], 1e-14),
        ];
        dispersion::lines(&runs, &plan).unwrap()
    };
    let cases = [
        (1.0501, 0.5, "hot_over_cold = 1.050100"),
        (1.0, 0.50005, "qr_over_full = 1.000100"),
        (1.0, 0.50005, "spread_qr_over_full = 0.9999000"),
        (1.0, 0.49995, "spread_qr_over_full = 1.000100"),
    ];
    for (hot, tt, line) in cases {
        let lines = printed(hot, tt);
        assert!(lines.contains(&line.to_string()), "{line} in {lines:#?}");
    }

    // spread picks both ends whichever order they come in
    assert_eq!(spread(&[("a", 2.0), ("b", 6.0), ("c", 3.0)]), Some((3.0, "b", "a")));
    assert_eq!(spread(&[("b", 6.0), ("a", 2.0), ("c", 3.0)]), Some((3.0, "b", "a")));
    assert_eq!(spread(&[("a", 0.0), ("b", 6.0)]), None);

    // without both ss temperatures there is no ratio, and a missing reference fails
    let runs = vec![corner("tt", &[], 1e-14)];
    let lines = dispersion::lines(&runs, &plan).unwrap();
    assert!(!lines.iter().any(|l| l.starts_with("hot_over_cold")));
    let other = Plan { reference: "kit", judged: &["qr"], hot: "hot", cold: "cold" };
    assert!(dispersion::lines(&runs, &other).unwrap_err().0.contains("no cell kit"));
    assert!(dispersion::lines(&[], &plan).is_err());
}
