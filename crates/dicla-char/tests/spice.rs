use dicla_char::spice::{error_line, question_line, read_reply, Figures, Session, Table};
use std::io::{self, BufReader, Read};
use std::path::{Path, PathBuf};

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases/spice").join(name)
}

/// A fresh folder holding a copy of one deck.
fn scratch(test: &str, deck: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("dicla-spice-{}-{test}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::copy(case(deck), folder.join(deck)).unwrap();
    folder
}

fn transcript(folder: &Path) -> Vec<String> {
    std::fs::read_to_string(folder.join("session.log")).unwrap().lines().map(str::to_string).collect()
}

const GOOD: &str = " v-sweep  v(xdut.cob)  v(xdut.sb)
 0.000e+00  1.8  1.8
 2.000e-03  1.7  1.8
 4.000e-03  1.6  1.8
";

#[test]
fn table_reads_its_columns() {
    let table = Table::parse(GOOD, "good").unwrap();
    assert_eq!(table.column("v(xdut.sb)").unwrap(), &[1.8, 1.8, 1.8]);
    assert_eq!(table.sweep(0.0, 4e-3, 2e-3).unwrap().len(), 3);
}

#[test]
fn table_missing_a_column_fails() {
    let table = Table::parse(GOOD, "good").unwrap();
    assert!(table.column("v(xdut.cout)").is_err());
    let short_row = GOOD.replace(" 4.000e-03  1.6  1.8", " 4.000e-03  1.6");
    let error = Table::parse(&short_row, "short").unwrap_err();
    assert!(error.0.contains("short:4"), "{error}");
}

#[test]
fn table_cut_short_fails() {
    let table = Table::parse(GOOD, "good").unwrap();
    let error = table.sweep(0.0, 6e-3, 2e-3).unwrap_err();
    assert!(error.0.contains("3 points"), "{error}");
    assert!(table.sweep(2e-3, 4e-3, 2e-3).is_err());
}

#[test]
fn table_garbled_or_empty_fails() {
    assert!(Table::parse(&GOOD.replace("1.7", "nan"), "g").is_err());
    assert!(Table::parse(&GOOD.replace("1.7", "1.7x"), "g").is_err());
    assert!(Table::parse("", "g").is_err());
    assert!(Table::parse(" 0.0 1.8\n 0.002 1.7\n", "g").is_err());
    assert!(Table::parse(" v-sweep v(a)\n 0.0 1.8\n", "g").is_err());
}

#[test]
fn error_lines_are_caught() {
    assert!(error_line("Error: no such vector x0.cob"));
    assert!(error_line("dc simulation(s) aborted"));
    assert!(error_line("Fatal error: DC Transfer Function"));
    assert!(!error_line("Note: Dynamic gmin stepping completed"));
}

#[test]
fn figures_keep_notes_and_refuse_garbled_lines() {
    let text = "# note\nvs2 = 0.5392\nno figure here\nvd2 = 1.1135\n";
    let values = Figures::parse("t", text, &["vs2", "vd2"]).unwrap();
    assert_eq!((values.get("vs2").unwrap(), values.get("vd2").unwrap()), (0.5392, 1.1135));
    assert!(Figures::parse("t", &format!("{text}bad line = x\n"), &[]).is_err());
    assert!(Figures::parse("t", &format!("{text}delay ps = 3\n"), &[]).is_err());
    assert!(Figures::parse("t", &format!("{text}vs2 = 0.5\n"), &[]).is_err());
    assert_eq!(Figures::parse("t", text, &["vd2", "swing"]).unwrap_err(), "t: no figure swing");
}

#[test]
fn questions_are_caught() {
    assert!(question_line("Numparam expansion errors: Run Spice anyway? y/n ?"));
    assert!(question_line("Are you sure you want to quit (yes)? "));
    assert!(!question_line("Netlist line no. 2:"));
    assert!(!question_line("Undefined parameter [supply]"));
}

// Hands out its chunks and fails any read after them.
struct Chunks(Vec<&'static [u8]>);

impl Read for Chunks {
    fn read(&mut self, buffer: &mut [u8]) -> io::Result<usize> {
        if self.0.is_empty() {
            return Err(io::Error::other("read past the question"));
        }
        let chunk = self.0.remove(0);
        buffer[..chunk.len()].copy_from_slice(chunk);
        Ok(chunk.len())
    }
}

#[test]
fn open_question_ends_the_read() {
    let mut output = BufReader::new(Chunks(vec![b"ngspice 5 -> quit\nAre you sure", b" you want to quit (yes)? "]));
    let mut raw = Vec::new();
    assert_eq!(read_reply(&mut output, &mut raw).unwrap(), 18);
    assert_eq!(raw, b"ngspice 5 -> quit\n");
    raw.clear();
    read_reply(&mut output, &mut raw).unwrap();
    assert_eq!(raw, b"Are you sure you want to quit (yes)? ");
}

#[test]
fn undefined_parameter_stops_ngspice() {
    let folder = scratch("undefined", "undefined.sp");
    let error = Session::start(&folder, "undefined.sp").err().expect("a deck with an undefined parameter must fail");
    assert!(error.0.contains("undefined parameter supply"), "{error}");
    assert!(error.0.contains("undefined.sp"), "{error}");
    let questions = transcript(&folder).iter().filter(|line| question_line(line)).count();
    assert_eq!(questions, 1);
}

// The stand-in prints 11 lines ahead of its first question and 199 more
// questions after it, so a session that reads on shows up in the count.
#[test]
fn stand_in_question_is_read_once() {
    let folder = scratch("stand-in", "undefined.sp");
    let error = Session::start_with(&case("stand_in_ngspice.sh"), &folder, "undefined.sp")
        .err()
        .expect("the stand-in asks a question, which must fail");
    assert_eq!(
        error.0,
        "ngspice: undefined parameter vtrip (netlist line 2) in undefined.sp, and ngspice asked whether to run anyway"
    );
    let lines = transcript(&folder);
    assert_eq!(lines.len(), 12, "{lines:?}");
    assert!(question_line(&lines[11]));
}

#[test]
fn divider_runs() {
    let folder = scratch("divider", "divider.sp");
    let mut session = Session::start(&folder, "divider.sp").unwrap();
    let lines = session.run(&["op", "print v(out)"]).unwrap();
    // ngspice's own notes hold " = " too, so only the printed line is read
    let printed: Vec<&String> = lines.iter().filter(|line| line.starts_with("v(out)")).collect();
    assert_eq!(printed.len(), 1, "{lines:?}");
    let values = Figures::parse("divider", printed[0], &["v(out)"]).unwrap();
    assert!((values.get("v(out)").unwrap() - 0.9).abs() < 1e-6, "{lines:?}");
    assert!(transcript(&folder).iter().any(|line| line.contains("@@done2@@")));
}
