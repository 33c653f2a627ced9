use dicla_char::cells::{self, parse_cells, Swing};
use dicla_char::figures;
use dicla_char::levels::{self, over_limit, pick_greatest, pick_least, Comparison, Effort, Level, Levels, Report};
use dicla_char::margins::{search, unity_point, Axis, Margins, Ramp, Side, Steps, Transfer};
use dicla_char::spice::Table;
use dicla_char::testbench::{self, subckt_ports, Bench, Rails};
use dicla_char::verilog::{self, bits, Model};
use std::path::{Path, PathBuf};

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn case(name: &str) -> PathBuf {
    root().join("tests/cases/levels").join(name)
}

fn model(cell: &str) -> Model {
    Model::read(&root().join(format!("cells/{cell}/{cell}.v"))).unwrap()
}

fn bench(cell: &str) -> Bench {
    let cells = cells::read_cells(&root().join("benches/levels/cells.toml")).unwrap();
    let described = cells::find_cell(&cells, cell, "cells.toml").unwrap();
    Bench::new(described, model(cell), &root().join(format!("cells/{cell}/{cell}.spice"))).unwrap()
}

// the rails of the runs that wrote the tables under tests/cases/levels
const TT: Rails = Rails { vdd: 1.8, vs2: 0.516, vd2: 1.2424 };

#[test]
fn models_of_the_cells() {
    let fa = model("fa_qr_1");
    assert_eq!(fa.inputs, ["A", "B", "CIN"]);
    for index in 0..8 {
        let b = bits(index, 3);
        let ones = b.iter().filter(|&&x| x).count();
        assert_eq!(fa.outputs_of(&b), vec![ones >= 2, ones % 2 == 1], "vector {index}");
    }
    // a 4:2 compressor counts: X1 + X2 + X3 + X4 + CIN = SUM + 2 (COUT + CARRY)
    let cmp = model("cmp42_qr_1");
    assert_eq!(cmp.outputs, ["COUT", "SUM", "CARRY"]);
    for index in 0..32 {
        let b = bits(index, 5);
        let ones = b.iter().filter(|&&x| x).count();
        let out = cmp.outputs_of(&b);
        assert_eq!(out[1] as usize + 2 * (out[0] as usize + out[2] as usize), ones, "vector {index}");
    }
    let lsr = model("lsr_1");
    assert_eq!(lsr.outputs_of(&[false]), [false]);
    assert_eq!(lsr.outputs_of(&[true]), [true]);
}

#[test]
fn vector_bits_put_the_first_input_first() {
    assert_eq!(bits(5, 3), [true, false, true]);
    assert_eq!(verilog::vector_name(6, 3), "110");
    assert_eq!(verilog::vector_name(1, 1), "1");
}

#[test]
fn expressions_bind_as_in_verilog() {
    let text = "module m (A, B, C, Y, Z);\n input A, B, C;\n output Y, Z;\n \
                assign Y = A | B & C ^ ~A ? 1'b0 : (A);\n assign Z = A ? B : C ? A : 1'b1;\nendmodule\n";
    let m = Model::parse(text, "m.v").unwrap();
    for index in 0..8 {
        let [a, b, c] = [0, 1, 2].map(|i| bits(index, 3)[i]);
        let y = if a | ((b & c) ^ !a) { false } else { a };
        let z = if a { b } else if c { a } else { true };
        assert_eq!(m.outputs_of(&[a, b, c]), [y, z], "vector {index}");
    }
}

#[test]
fn an_unreadable_verilog_line_fails_with_file_and_line() {
    let error = Model::read(&case("always.v")).unwrap_err();
    assert!(error.0.contains("always.v:8:"), "{error}");

    let good = "module m (A, Y);\n  input A;\n  output Y;\n  assign Y = A;\nendmodule\n";
    assert!(Model::parse(good, "m.v").is_ok());
    let bad = [
        ("  assign Y = A;\n", "  reg q;\n  assign Y = A;\n", "m.v:4: cannot read the statement 'reg"),
        ("assign Y = A;", "assign Y = A + A;", "m.v:4: cannot read '+'"),
        ("assign Y = A;", "assign Y = A ~^ A;", "m.v:4: expected ';', found '~'"),
        ("assign Y = A;", "assign Y = A & ;", "m.v:4: expected a name"),
        ("assign Y = A;", "assign Y = (A;", "m.v:4: expected ')'"),
        ("assign Y = A;", "assign Y = B;", "m.v:4: B is used but"),
        ("assign Y = A;", "assign Y = A;\n  assign Y = ~A;", "m.v:5: Y is assigned again"),
        ("assign Y = A;", "assign A = Y;", "m.v:4: input A is assigned"),
        ("assign Y = A;", "wire w;", "m.v:4: 'wire w' without"),
        ("assign Y = A;", "assign w = A;", "m.v:4: w is assigned but declared neither"),
        ("assign Y = A;", "wire p = q;\n  wire q = p;\n  assign Y = p;", "depends on itself"),
        ("  assign Y = A;\n", "", "output Y is never assigned"),
        ("endmodule\n", "", "m.v:4: cannot read a statement that starts with the end of the file"),
        ("  input A;\n", "  input A;\n`define X 1\n", "m.v:3: cannot read a statement that starts with a compiler"),
        ("endmodule\n", "endmodule\nassign Y = A;\n", "m.v:6: 'assign' after endmodule"),
        ("module m (A, Y);", "module m (A, Y, Z);", "port Z is declared neither"),
        ("assign Y = A;", "assign Y = 2'b01;", "m.v:4: cannot read the number '2'b01'"),
        ("assign Y = A;", "assign Y = A; /* never closed", "never closed"),
    ];
    for (from, to, expected) in bad {
        let text = good.replacen(from, to, 1);
        assert_ne!(text, good, "{from}");
        let error = Model::parse(&text, "m.v").unwrap_err();
        assert!(error.0.contains(expected), "{to:?}: {error}");
    }
    // comments and directives outside the module are fine
    let commented = format!("`timescale 1ns / 1ps\n// a comment\n/* a\n block */{good}`endcelldefine\n");
    assert!(Model::parse(&commented, "m.v").is_ok());
}

#[test]
fn cell_description_of_the_bench() {
    let cells = cells::read_cells(&root().join("benches/levels/cells.toml")).unwrap();
    let names: Vec<&str> = cells.iter().map(|c| c.name.as_str()).collect();
    assert_eq!(names, ["fa_qr_1", "lsr_1", "cmp42_qr_1"]);
    assert_eq!(cells[1].outputs, [("Y".to_string(), Swing::Outer)]);
    assert_eq!(cells[2].nodes.len(), 14);
    let error = cells::find_cell(&cells, "fa_2", "cells.toml").unwrap_err();
    assert!(error.0.contains("unknown cell 'fa_2'") && error.0.contains("lsr_1"), "{error}");
    for cell in ["fa_qr_1", "lsr_1", "cmp42_qr_1"] {
        bench(cell);
    }
}

#[test]
fn broken_cell_lists_fail_with_file_and_line() {
    let good = "[[cell]]\nname = \"lsr_1\"  # a comment\ninner_inputs = [\"A\"]\nnodes = [\"an\"]\noutputs = { Y = \"outer\" }\n";
    assert_eq!(parse_cells(good, "c.toml").unwrap().len(), 1);
    let bad = [
        ("outputs = { Y = \"outer\" }", "outputs = { Y = \"full\" }", "c.toml:5: unknown variant `full`"),
        ("nodes = [\"an\"]", "probes = [\"an\"]", "c.toml:4: unknown field `probes`"),
        ("nodes = [\"an\"]\n", "", "c.toml:1: missing field `nodes`"),
        ("nodes = [\"an\"]", "nodes = [\"an\", \"an\"]", "c.toml:4: an is listed twice in nodes"),
        ("nodes = [\"an\"]", "nodes = [\"a-n\"]", "c.toml:4: 'a-n' in nodes is not a name"),
        ("nodes = [\"an\"]", "nodes = \"an\"", "c.toml:4: invalid type"),
        ("nodes = [\"an\"]", "nodes = []", "c.toml:2: cell lsr_1 needs at least one node"),
        ("[[cell]]\n", "", "c.toml:1: unknown field `name`"),
        ("name = \"lsr_1\"", "name = lsr_1", "c.toml:2: "),
    ];
    for (from, to, expected) in bad {
        let text = good.replacen(from, to, 1);
        assert_ne!(text, good, "{from}");
        let error = parse_cells(&text, "c.toml").unwrap_err();
        assert!(error.0.contains(expected), "{to:?}: {error}");
    }
    let twice = format!("{good}{good}");
    assert!(parse_cells(&twice, "c.toml").unwrap_err().0.contains("c.toml:7: cell lsr_1 is described twice"));
    let missing = cells::read_cells(&case("none.toml")).unwrap_err();
    assert!(missing.0.contains("none.toml"), "{missing}");
}

#[test]
fn netlist_ports_against_the_model() {
    let ports = subckt_ports(".SUBCKT lsr_1 A Y\n+ Vd1 Vs1 Vd2 Vs2 params: w=1\nX0 a b c d e\n.ends\n", "lsr_1", "n").unwrap();
    assert_eq!(ports, ["A", "Y", "Vd1", "Vs1", "Vd2", "Vs2"]);
    assert!(subckt_ports(".subckt fa_qr_1 A\n", "lsr_1", "n").unwrap_err().0.contains("n: no .subckt lsr_1"));

    let cells = cells::read_cells(&root().join("benches/levels/cells.toml")).unwrap();
    let cell = cells::find_cell(&cells, "lsr_1", "cells.toml").unwrap();
    let missing = Bench::new(cell.clone(), model("lsr_1"), &case("none.spice")).unwrap_err();
    assert!(missing.0.contains("none.spice"), "{missing}");
    let other = Bench::new(cell.clone(), model("lsr_1"), &root().join("cells/fa_qr_1/fa_qr_1.spice")).unwrap_err();
    assert!(other.0.contains("no .subckt lsr_1"), "{other}");
    let wrong_model = Bench::new(cell, model("fa_qr_1"), &root().join("cells/lsr_1/lsr_1.spice")).unwrap_err();
    assert!(wrong_model.0.contains("the Verilog module is fa_qr_1"), "{wrong_model}");
}

#[test]
fn levels_of_a_real_run() {
    let fa = bench("fa_qr_1");
    let table = Table::read(&case("fa_qr_1_ops.txt")).unwrap();
    let levels = levels::output_levels(&table, &fa, TT).unwrap();
    assert_eq!(levels.all.len(), 16);
    assert!(levels.over.is_empty());
    assert_eq!((levels.worst.vector.as_str(), levels.worst.output.as_str()), ("111", "SUM"));
    assert!(levels.worst.pct > 1e-6 && levels.worst.pct < 2e-6, "{}", levels.worst.pct);
}

#[test]
fn an_operating_point_table_missing_a_column_fails() {
    let fa = bench("fa_qr_1");
    let table = Table::read(&case("fa_qr_1_ops_no_sum.txt")).unwrap();
    let error = levels::output_levels(&table, &fa, TT).unwrap_err();
    assert!(error.0.contains("no column v(sum)"), "{error}");
}

#[test]
fn an_operating_point_table_cut_short_fails() {
    let fa = bench("fa_qr_1");
    let table = Table::read(&case("fa_qr_1_ops_cut_short.txt")).unwrap();
    let error = levels::output_levels(&table, &fa, TT).unwrap_err();
    assert!(error.0.contains("holds 6 points") && error.0.contains("expected 8"), "{error}");
}

#[test]
fn a_transfer_cut_short_or_missing_a_node_fails() {
    let table = Table::read(&case("fa_qr_1_low_000_to_700mv.txt")).unwrap();
    let probes = ["v(xdut.cob)".to_string(), "v(xdut.sb)".to_string()];
    // the whole run's sweep reached 1.242 V and found 0.6291795 V
    let error = unity_point(&table, (0.0, 1.242), 2e-3, &probes, false).unwrap_err();
    assert!(error.0.contains("holds 351 points"), "{error}");
    let point = unity_point(&table, (0.0, 0.7), 2e-3, &probes, false).unwrap().unwrap();
    assert!((point - 0.6291795).abs() < 1e-7, "{point}");
    let missing = ["v(xdut.cob)".to_string(), "v(xdut.cout)".to_string()];
    let error = unity_point(&table, (0.0, 0.7), 2e-3, &missing, false).unwrap_err();
    assert!(error.0.contains("no column v(xdut.cout)"), "{error}");
    // below 0.6 V no probe has a slope of one
    let start = Table::parse(
        &std::fs::read_to_string(case("fa_qr_1_low_000_to_700mv.txt")).unwrap().lines().take(302).collect::<Vec<_>>().join("\n"),
        "start",
    )
    .unwrap();
    assert_eq!(unity_point(&start, (0.0, 0.6), 2e-3, &probes, false).unwrap(), None);
}

/// lsr_1's operating points with Y at `volts` for vector 0 and vector 1.
fn lsr_table(volts: [f64; 2]) -> Table {
    Table::parse(
        &format!(" v-sweep v(y) v(xdut.an)\n 0 {:.12e} 1.8\n 1 {:.12e} 0\n", volts[0], volts[1]),
        "lsr",
    )
    .unwrap()
}

/// fa_qr_1's operating points with every output on its rail but SUM of
/// vector 111 at `sum`, on rails 0.5 and 1.5 V.
fn fa_table(sum: f64) -> Table {
    let model = model("fa_qr_1");
    let mut text = String::from(" v-sweep v(cout) v(sum) v(xdut.cob) v(xdut.sb)\n");
    for index in 0..8 {
        let out = model.outputs_of(&bits(index, 3));
        let rail = |bit: bool| if bit { 1.5 } else { 0.5 };
        let s = if index == 7 { sum } else { rail(out[1]) };
        text.push_str(&format!(" {index} {:.15e} {:.15e} 0.9 0.9\n", rail(out[0]), s));
    }
    Table::parse(&text, "fa").unwrap()
}

#[test]
fn worst_level_in_either_order() {
    let lsr = bench("lsr_1");
    let rails = Rails { vdd: 1.8, vs2: 0.5, vd2: 1.3 };
    // vector 0 at 2% and vector 1 at 3% of vdd, then the other way round
    for (volts, vector, pct) in [([0.036, 1.746], "1", 3.0), ([0.054, 1.764], "0", 3.0)] {
        let levels = levels::output_levels(&lsr_table(volts), &lsr, rails).unwrap();
        assert_eq!(levels.worst.vector, vector);
        assert!((levels.worst.pct - pct).abs() < 1e-9, "{}", levels.worst.pct);
    }
    let mut kept = None;
    pick_greatest(&mut kept, 2.0, "first");
    pick_greatest(&mut kept, 3.0, "second");
    assert_eq!(kept, Some((3.0, "second")));
    let mut kept = None;
    pick_greatest(&mut kept, 3.0, "first");
    pick_greatest(&mut kept, 2.0, "second");
    pick_greatest(&mut kept, 3.0, "third");
    assert_eq!(kept, Some((3.0, "first")));
}

#[test]
fn a_level_at_its_limit_is_not_over_and_one_past_it_is() {
    let fa = bench("fa_qr_1");
    let rails = Rails { vdd: 1.8, vs2: 0.5, vd2: 1.5 };
    // SUM of vector 111 should be 1: 5% of the 1 V swing below Vd2
    let at = levels::output_levels(&fa_table(1.45), &fa, rails).unwrap();
    assert!((at.worst.pct - 5.0).abs() < 1e-9, "{}", at.worst.pct);
    assert!(at.over.is_empty(), "{:?}", at.over);
    let past = levels::output_levels(&fa_table(1.45 - 1e-9), &fa, rails).unwrap();
    assert_eq!(past.over.len(), 1);
    assert_eq!((past.over[0].vector.as_str(), past.over[0].output.as_str()), ("111", "SUM"));
    // a wrong value is about 100%
    let wrong = levels::output_levels(&fa_table(0.5), &fa, rails).unwrap();
    assert!((wrong.worst.pct - 100.0).abs() < 1e-9);

    assert!(!over_limit(5.0, Swing::Inner));
    assert!(over_limit(5.0 + 1e-9, Swing::Inner));
    assert!(!over_limit(10.0, Swing::Outer));
    assert!(over_limit(10.0 + 1e-9, Swing::Outer));
    // outer: Y of lsr_1 at exactly 10% of vdd above Vs1, then just past it
    let lsr = bench("lsr_1");
    let at = levels::output_levels(&lsr_table([0.18, 1.8]), &lsr, rails).unwrap();
    assert!(at.over.is_empty() && (at.worst.pct - 10.0).abs() < 1e-9);
    let past = levels::output_levels(&lsr_table([0.18 + 1e-9, 1.8]), &lsr, rails).unwrap();
    assert_eq!(past.over.len(), 1);
}

fn side(point: f64, vector: &str) -> Side {
    Side { point, vector: vector.into(), index: 0 }
}

#[test]
fn least_margin_in_either_order() {
    let rails = Rails { vdd: 1.8, vs2: 0.5, vd2: 1.5 };
    // low margin 15% and high 16%, then 16% and 15%
    let low = Margins::new(side(0.65, "000"), side(1.34, "111"), rails);
    assert!((low.low_pct - 15.0).abs() < 1e-9 && (low.high_pct - 16.0).abs() < 1e-9);
    assert_eq!((low.least().1, low.least().2), ("low", "000"));
    let high = Margins::new(side(0.66, "000"), side(1.35, "111"), rails);
    assert_eq!((high.least().1, high.least().2), ("high", "111"));
    assert!((high.least().0 - 15.0).abs() < 1e-9);

    let mut kept = None;
    pick_least(&mut kept, 16.0, "first");
    pick_least(&mut kept, 15.0, "second");
    assert_eq!(kept, Some((15.0, "second")));
    let mut kept = None;
    pick_least(&mut kept, 15.0, "first");
    pick_least(&mut kept, 16.0, "second");
    pick_least(&mut kept, 15.0, "third");
    assert_eq!(kept, Some((15.0, "first")));
}

fn report(corner: &str, level: f64, low: f64, high: f64) -> Report {
    let rails = Rails { vdd: 1.8, vs2: 0.5, vd2: 1.5 };
    let worst = Level {
        vector: "01".into(),
        output: "SUM".into(),
        expected: true,
        swing: Swing::Inner,
        volts: 1.5 - level / 100.0,
        pct: level,
    };
    Report {
        corner: corner.into(),
        rails,
        inputs: vec!["A".into(), "B".into()],
        levels: Levels { worst: worst.clone(), over: Vec::new(), all: vec![worst] },
        margins: Margins::new(side(0.5 + low / 100.0, "00"), side(1.5 - high / 100.0, "11"), rails),
        steps: Steps::DEFAULT,
        low: Effort { coarse: 3, fine: 1, points: 50 },
        high: Effort { coarse: 3, fine: 2, points: 50 },
        operating_points: 4,
        seconds: 1.0,
    }
}

fn figure(lines: &[String], name: &str) -> f64 {
    let found: Vec<f64> = lines
        .iter()
        .filter_map(|l| l.strip_prefix(&format!("{name} = ")).map(|v| v.parse().unwrap()))
        .collect();
    assert_eq!(found.len(), 1, "{name} in {lines:?}");
    found[0]
}

#[test]
fn summary_over_corners_in_either_order() {
    for (first, second) in [((2.0, 15.0, 30.0), (3.0, 20.0, 25.0)), ((3.0, 20.0, 25.0), (2.0, 15.0, 30.0))] {
        let reports = [report("tt", first.0, first.1, first.2), report("ff", second.0, second.1, second.2)];
        let lines = figures::summary(&reports).unwrap().lines();
        let at = |value: f64, pick: &dyn Fn(&(f64, f64, f64)) -> f64| if pick(&first) == value { "tt" } else { "ff" };
        assert!((figure(&lines, "worst_level_pct") - 3.0).abs() < 1e-9);
        assert!((figure(&lines, "noise_margin_low_pct") - 15.0).abs() < 1e-6);
        assert!((figure(&lines, "noise_margin_high_pct") - 25.0).abs() < 1e-6);
        assert!((figure(&lines, "noise_margin_pct") - 15.0).abs() < 1e-6);
        assert!(lines.contains(&format!("# worst level at {}, vector 01, output SUM", at(3.0, &|r| r.0))));
        assert!(lines.contains(&format!("# least low margin at {}, vector 00", at(15.0, &|r| r.1))));
        assert!(lines.contains(&format!("# least high margin at {}, vector 11", at(25.0, &|r| r.2))));
        assert!(lines.contains(&format!("# least noise margin at {}, vector 00, low side", at(15.0, &|r| r.1))));
    }
}

#[test]
fn corner_figures_carry_the_suffix() {
    let lines = report("ss_cold", 1.0, 14.0, 13.5).lines("_ss_cold");
    for name in ["worst_level_pct", "vil", "vih", "noise_margin_low_pct", "noise_margin_high_pct", "noise_margin_pct"] {
        figure(&lines, &format!("{name}_ss_cold"));
    }
    assert!((figure(&lines, "noise_margin_pct_ss_cold") - 13.5).abs() < 1e-6);
    assert!(lines.contains(&"# ss_cold: least noise margin at vector 11, high side".to_string()));

    // a level past its limit is a comment naming corner, vector, output and level
    let mut over = report("ff", 7.5, 20.0, 30.0);
    over.levels.over = vec![over.levels.worst.clone()];
    let lines = over.lines("");
    let listed = "# over its limit at ff: vector 01, output SUM (expected 1), 1.425000 V, level 7.500000% of the inner swing (limit 5%)";
    assert!(lines.contains(&listed.to_string()), "{lines:?}");
    assert_eq!(report("ff", 7.5, 20.0, 30.0).lines("").iter().filter(|l| l.contains("over its limit")).count(), 0);
}

#[test]
fn numbers_keep_seven_digits() {
    assert_eq!(figures::number(15.580872), "15.58087");
    assert_eq!(figures::number(0.6291795), "0.6291795");
    assert_eq!(figures::number(5.772222e-7), "5.772222e-7");
    assert_eq!(figures::number(-1.4e-6), "-1.400000e-6");
    assert_eq!(figures::number(0.0), "0.000000");
    assert_eq!(figures::number(100.0), "100.0000");
}

#[test]
fn header_parameters() {
    let names = testbench::param_names(
        "* tt\n.param vdd=1.8\n.PARAM vs2=0.516000 vd2 = 1.242400\n+ extra={vdd/2}\n.option seed=1\n.temp 25\n",
    );
    for name in ["vdd", "vs2", "vd2", "extra"] {
        assert!(names.contains(name), "{name} in {names:?}");
    }
    assert!(!names.contains("seed") && !names.contains("1.8"), "{names:?}");
    let bare = testbench::param_names(".lib x.spice tt\n.param vdd=1.8\n* .param vs2=0.5\n");
    assert!(bare.contains("vdd") && !bare.contains("vs2"), "{bare:?}");
}

// Synthetic ramps: each vector's stage node falls from 1.8 V to 0 in a
// logistic step centred at its own distance, 20 mV wide, sampled on the
// ramp's grid. `shift` moves the fine ramps' steps.
fn logistic(centres: &[f64], shift: f64) -> impl FnMut(Ramp) -> Result<Transfer, levels::LevelsError> + '_ {
    move |ramp: Ramp| {
        let count = ((ramp.to - ramp.from) / ramp.step - 1e-6).ceil() as usize;
        let mut distance: Vec<f64> = (0..count).map(|k| ramp.from + k as f64 * ramp.step).collect();
        distance.push(ramp.to);
        let centre = centres[ramp.index] + if ramp.fine { shift } else { 0.0 };
        let node = distance.iter().map(|d| 1.8 / (1.0 + ((d - centre) / 0.02).exp())).collect();
        Ok(Transfer { distance, probes: vec![node] })
    }
}

const CENTRES: [f64; 4] = [0.70, 0.652, 0.6555, 0.80];
const RISING: Axis = Axis { origin: 0.0, falling: false };

fn vectors() -> Vec<(usize, String)> {
    (0..4).map(|v| (v, verilog::vector_name(v, 2))).collect()
}

#[test]
fn coarse_then_fine_equals_fine_only() {
    let fine_only = search(&vectors(), RISING, 1.2, Steps { coarse: 2e-3, fine: 2e-3 }, logistic(&CENTRES, 0.0)).unwrap();
    let both = search(&vectors(), RISING, 1.2, Steps::DEFAULT, logistic(&CENTRES, 0.0)).unwrap();
    assert_eq!(both.side.vector, "01");
    assert_eq!(both.side.vector, fine_only.side.vector);
    assert!((both.side.point - fine_only.side.point).abs() < 1e-12, "{} {}", both.side.point, fine_only.side.point);
    assert_eq!((both.coarse_ramps, both.fine_ramps, fine_only.fine_ramps), (4, 2, 0));
    assert!(both.points * 3 < fine_only.points, "{} and {} points", both.points, fine_only.points);

    // the falling side by distance from vdd
    let falling = Axis { origin: 1.8, falling: true };
    let high = search(&vectors(), falling, 1.2, Steps::DEFAULT, logistic(&CENTRES, 0.0)).unwrap();
    assert!((high.side.point - (1.8 - fine_only.side.point)).abs() < 1e-12);
}

#[test]
fn later_coarse_ramps_stop_four_steps_past_the_best_point() {
    let mut asked = Vec::new();
    let mut inner = logistic(&CENTRES, 0.0);
    search(&vectors(), RISING, 1.2, Steps::DEFAULT, |ramp| {
        asked.push((ramp.index, ramp.from, ramp.to, ramp.fine));
        inner(ramp)
    })
    .unwrap();
    assert_eq!(asked[0], (0, 0.0, 1.2, false));
    // coarse points of vector 0 just below 0.61 V, then of vector 1 just below 0.57 V
    assert!((asked[1].2 - 0.65).abs() < 1e-9 && (asked[2].2 - 0.61).abs() < 1e-9, "{asked:?}");
    // vector 3 switches past its ramp and is no candidate
    assert_eq!(asked.iter().filter(|a| a.3).map(|a| a.0).collect::<Vec<_>>(), [1, 2]);
}

#[test]
fn a_fine_pass_that_disagrees_with_the_coarse_one_fails() {
    let cases = [
        (1.0, "no vector reaches a slope of one on its fine ramp"),
        (0.012, "more than one coarse step apart"),
        (-0.02, "at the start of its fine ramp"),
    ];
    for (shift, expected) in cases {
        let error = search(&vectors(), RISING, 1.2, Steps::DEFAULT, logistic(&CENTRES, shift)).unwrap_err();
        assert!(error.0.contains(expected), "shift {shift}: {error}");
    }
    let flat = |ramp: Ramp| {
        let distance = vec![ramp.from, (ramp.from + ramp.to) / 2.0, ramp.to];
        Ok(Transfer { distance, probes: vec![vec![1.8, 1.8, 1.8]] })
    };
    let error = search(&vectors(), RISING, 1.2, Steps::DEFAULT, flat).unwrap_err();
    assert!(error.0.contains("no vector reaches a slope of one between 0.0000 and 1.2000 V"), "{error}");
}

#[test]
fn equal_points_go_to_the_lower_vector() {
    let centres = [0.7, 0.7, 0.7, 0.7];
    for steps in [Steps::DEFAULT, Steps { coarse: 2e-3, fine: 2e-3 }] {
        let order: Vec<(usize, String)> = [2, 3, 1, 0].iter().map(|&v| (v, verilog::vector_name(v, 2))).collect();
        let found = search(&order, RISING, 1.2, steps, logistic(&centres, 0.0)).unwrap();
        assert_eq!(found.side.vector, "00");
    }
}

/// v(levels_hi) falling from 1.8 V at 2 mV, and a node rising 1.5 times as fast
fn ramp_table(rows: usize, skip: Option<usize>) -> Table {
    let mut text = String::from(" time v(levels_hi) v(xdut.an)\n");
    for k in (0..rows).filter(|&k| Some(k) != skip) {
        let v = 1.8 - 2e-3 * k as f64;
        text.push_str(&format!(" {:.12e} {v:.12e} {:.12e}\n", 1.8 - v, 1.5 * (1.8 - v)));
    }
    Table::parse(&text, "ramp").unwrap()
}

#[test]
fn a_ramp_cut_short_or_with_a_gap_fails() {
    let falling = Axis { origin: 1.8, falling: true };
    let probes = ["v(xdut.an)".to_string()];
    let whole = Transfer::from_table(&ramp_table(51, None), "v(levels_hi)", falling, (0.0, 0.1), 2e-3, &probes).unwrap();
    assert_eq!(whole.len(), 51);
    assert!((whole.distance[50] - 0.1).abs() < 1e-12);
    assert!((whole.first_unity().unwrap() - 1e-3).abs() < 1e-12);

    let short = Transfer::from_table(&ramp_table(40, None), "v(levels_hi)", falling, (0.0, 0.1), 2e-3, &probes);
    assert!(short.unwrap_err().0.contains("expected 1.8 to 1.7 V"));
    let gap = Transfer::from_table(&ramp_table(51, Some(20)), "v(levels_hi)", falling, (0.0, 0.1), 2e-3, &probes);
    assert!(gap.unwrap_err().0.contains("by more than 0.002 V after 1.762"));
    let missing = ["v(xdut.a)".to_string()];
    let error = Transfer::from_table(&ramp_table(51, None), "v(levels_hi)", falling, (0.0, 0.1), 2e-3, &missing);
    assert!(error.unwrap_err().0.contains("no column v(xdut.a)"));
}

#[test]
fn comparison_lines() {
    let comparison = Comparison {
        corner: "ss_cold".into(),
        vector: "001".into(),
        step: 2e-3,
        points: vec![("low", Some(0.6291795), Some(0.6291796)), ("high", None, None)],
    };
    assert_eq!(
        comparison.lines(),
        [
            "# ss_cold: vector 001 on DC sweeps and on ramps at 2 mV",
            "low_dc_ss_cold = 0.6291795",
            "low_ramp_ss_cold = 0.6291796",
            "high_dc_ss_cold = none",
            "high_ramp_ss_cold = none",
        ]
    );
}
