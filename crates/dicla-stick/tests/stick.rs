use std::path::Path;

use dicla_stick::{parse, Direction, ProfileKind, Stick, StickError};

const BASE: &str = "\
# inverter
cell case_cell
template qr16
width 3

row n      1 0.65 : Vs1 A Y
row plogic 1 1.00 : Vd1 A Y

pin A input  0 7 8
pin Y output 2 7 8
";

fn read(text: &str) -> Result<Stick, StickError> {
    parse(Path::new("case.stick"), text)
}

/// The base with one line added at its end, which must fail on that line.
fn garbled(line: &str, words: &str) {
    let text = format!("{BASE}{line}\n");
    let error = read(&text).expect_err(line);
    assert_eq!(error.file, Path::new("case.stick"), "{line}");
    let number = BASE.lines().count() + 1;
    assert_eq!(error.line, number, "{line}: {error}");
    assert!(error.message.contains(words), "{line}: {error}");
    assert!(
        error
            .to_string()
            .starts_with(&format!("case.stick:{number}: ")),
        "{error}"
    );
}

fn row_nets(row: &str) -> Vec<String> {
    let stick = read(&format!("{BASE}{row}\n")).unwrap();
    stick.rows.last().unwrap().nets.clone()
}

#[test]
fn reads_base() {
    let stick = read(BASE).unwrap();
    assert_eq!(
        (stick.cell.as_str(), stick.template.as_str(), stick.width),
        ("case_cell", "qr16", 3)
    );
    assert_eq!(stick.profile, ProfileKind::Core);
    assert_eq!(stick.rows.len(), 2);
    assert_eq!(
        (stick.rows[1].line, stick.rows[1].band.as_str()),
        (7, "plogic")
    );
    assert_eq!((stick.rows[1].start, stick.rows[1].width), (1, 1000));
    assert_eq!(stick.rows[0].nets, ["Vs1", "A", "Y"]);
    let y = &stick.pins[1];
    assert_eq!(
        (y.line, y.net.as_str(), y.direction),
        (10, "Y", Direction::Output)
    );
    assert_eq!((y.column, y.tracks), (2, (7, 8)));
}

#[test]
fn unknown_keyword() {
    garbled("colour red", "unknown keyword 'colour'");
}

#[test]
fn row_without_colon() {
    garbled("row n 1 0.65 Vs1 A Y B Vs1", "a row reads");
}

#[test]
fn row_ending_on_gate() {
    garbled(
        "row n 1 0.65 : Vs1 A Y B",
        "begin and end with a diffusion net",
    );
}

#[test]
fn finger_count_zero() {
    garbled("row n 1 0.65 : Vs1 A*0 Y", "finger count");
}

#[test]
fn finger_count_not_a_number() {
    garbled("row n 1 0.65 : Vs1 A*x Y", "finger count");
}

#[test]
fn pin_direction() {
    garbled("pin B inout 1 9 10", "direction 'inout'");
}

#[test]
fn width_twice() {
    garbled("width 4", "'width' given twice");
}

#[test]
fn no_cell_line() {
    let text = BASE.replace("cell case_cell\n", "");
    let error = read(&text).unwrap_err();
    assert_eq!(error.file, Path::new("case.stick"));
    assert_eq!(error.line, 0);
    assert!(error.message.contains("'cell'"), "{error}");
}

#[test]
fn missing_file() {
    let path = Path::new("/nonexistent/dicla/none.stick");
    let error = Stick::load(path).unwrap_err();
    assert_eq!(error.file, path);
    assert!(error.to_string().contains("none.stick"), "{error}");
}

#[test]
fn fingers_alternate() {
    assert_eq!(
        row_nets("row n 1 0.65 : S G*3 D"),
        ["S", "G", "D", "G", "S", "G", "D"]
    );
    assert_eq!(
        row_nets("row n 1 0.65 : S G*2 D"),
        ["S", "G", "D", "G", "S"]
    );
    assert_eq!(row_nets("row n 1 0.65 : S G*1 D"), ["S", "G", "D"]);
}
