use dicla_tech::{sky130a_tech_path, TechError, TechFile};
use std::path::{Path, PathBuf};

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases/tech").join(name)
}

fn text(name: &str) -> String {
    std::fs::read_to_string(case(name)).unwrap()
}

fn line_of(text: &str, needle: &str) -> usize {
    text.lines().position(|l| l.contains(needle)).unwrap() + 1
}

fn nwell_spacing(text: &str) -> Result<i64, TechError> {
    TechFile::parse(Path::new("case.tech"), text)?.spacing("nwell.2a")
}

#[test]
fn reads_sky130a() {
    let path = sky130a_tech_path();
    let tech = TechFile::load(&path).unwrap_or_else(|e| panic!("{e}"));
    assert_eq!(tech.spacing("nwell.2a").unwrap(), 1270);
    assert_eq!(tech.width("nwell.1").unwrap(), 840);
}

#[test]
fn reads_case() {
    let tech = TechFile::load(&case("nwell.tech")).unwrap();
    assert_eq!(tech.spacing("nwell.2a").unwrap(), 1270);
    assert_eq!(tech.width("nwell.1").unwrap(), 840);
    assert!(tech.spacing("nwell.1").is_err());
    assert!(tech.spacing("nwell.8").is_err());
}

#[test]
fn drc_scalefactor_is_applied() {
    let tech = TechFile::load(&case("coarse.tech")).unwrap();
    assert_eq!(tech.spacing("nwell.2a").unwrap(), 1270);
    assert_eq!(tech.width("nwell.1").unwrap(), 840);
}

#[test]
fn missing_rule_is_named() {
    let tech = TechFile::load(&case("no_rule.tech")).unwrap();
    let err = tech.spacing("nwell.2a").unwrap_err();
    assert!(err.message.contains("nwell.2a"), "{err}");
    assert_eq!(err.line, Some(line_of(&text("no_rule.tech"), "drc")), "{err}");
}

#[test]
fn garbled_value_names_its_line() {
    let tech = TechFile::load(&case("garbled.tech")).unwrap();
    let err = tech.spacing("nwell.2a").unwrap_err();
    assert!(err.message.contains("1.27um"), "{err}");
    assert_eq!(err.line, Some(line_of(&text("garbled.tech"), "1.27um")), "{err}");
}

#[test]
fn no_drc_section() {
    let err = TechFile::load(&case("no_drc.tech")).unwrap_err();
    assert!(err.message.contains("no drc section"), "{err}");
}

#[test]
fn missing_file_is_named() {
    let path = case("absent.tech");
    let err = TechFile::load(&path).unwrap_err();
    assert_eq!(err.file, path);
    assert!(err.to_string().contains("absent.tech"), "{err}");
}

#[test]
fn scalefactors_must_be_readable() {
    let good = text("nwell.tech");

    let missing = good.replace(" scalefactor 10\n", "");
    let err = nwell_spacing(&missing).unwrap_err();
    assert!(err.message.contains("scalefactor"), "{err}");
    assert_eq!(err.line, Some(line_of(&missing, "spacing allnwell")), "{err}");

    let garbled = good.replace(" scalefactor 10\n", " scalefactor ten\n");
    let err = nwell_spacing(&garbled).unwrap_err();
    assert_eq!(err.line, Some(line_of(&garbled, "scalefactor ten")), "{err}");

    let odd_unit = good.replace("10 nanometers", "10 microns");
    let err = nwell_spacing(&odd_unit).unwrap_err();
    assert_eq!(err.line, Some(line_of(&odd_unit, "microns")), "{err}");
}

#[test]
fn fraction_of_a_nanometre_is_refused() {
    let fine = text("nwell.tech").replace(" scalefactor 10\n", " scalefactor 1000\n");
    let err = nwell_spacing(&fine).unwrap_err();
    assert!(err.message.contains("12.7 nm"), "{err}");
}
