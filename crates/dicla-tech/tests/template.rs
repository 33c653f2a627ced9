use dicla_tech::Template;
use std::path::{Path, PathBuf};

fn qr16() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../../templates/qr16.toml")
}

fn text() -> String {
    std::fs::read_to_string(qr16()).unwrap()
}

fn parse(text: &str) -> Result<Template, dicla_tech::TechError> {
    Template::parse(Path::new("case.toml"), text)
}

fn line_of(text: &str, needle: &str) -> usize {
    text.lines().position(|l| l.contains(needle)).unwrap() + 1
}

#[test]
fn reads_qr16() {
    let template = Template::load(&qr16()).unwrap();
    assert_eq!(template.site_width, 460);
    assert_eq!(template.height, 5440);
    assert_eq!(template.track_y(15), 5270);
    assert_eq!(template.column_x(2), 1150);
    let vd2 = template.rail("Vd2").unwrap();
    assert_eq!((vd2.y0, vd2.y1, vd2.track), (1060, 1320, Some(3)));
    let vs2 = template.rail("Vs2").unwrap();
    assert_eq!((vs2.y0, vs2.y1), (380, 640));
    assert_eq!(template.rule("li1_min_area"), 56100);
    assert_eq!(template.supply_nets(), ["Vs1", "Vd1", "Vs2", "Vd2"]);
}

#[test]
fn missing_key_names_file_and_line() {
    let broken = text().replace("pitch = 14.0\n", "");
    let err = parse(&broken).unwrap_err();
    assert_eq!(err.file, Path::new("case.toml"));
    assert!(err.message.contains("pitch"), "{err}");
    assert_eq!(err.line, Some(line_of(&broken, "[taps]")), "{err}");
}

#[test]
fn garbled_key_names_its_line() {
    let broken = text().replace("anchor = \"top\"", "anchr = \"top\"");
    let err = parse(&broken).unwrap_err();
    assert!(err.message.contains("anchr"), "{err}");
    assert_eq!(err.line, Some(line_of(&broken, "anchr")), "{err}");
}

#[test]
fn garbled_value_names_its_line() {
    let broken = text().replace("width = 0.26\n", "width = \"wide\"\n");
    let err = parse(&broken).unwrap_err();
    assert_eq!(err.line, Some(line_of(&broken, "\"wide\"")), "{err}");
}

#[test]
fn garbled_syntax_names_its_line() {
    let broken = text().replace("[site]", "[site");
    let err = parse(&broken).unwrap_err();
    assert_eq!(err.line, Some(line_of(&broken, "[site")), "{err}");
}

#[test]
fn off_grid_value_fails() {
    let broken = text().replace("y = [1.225, 2.43]", "y = [1.227, 2.43]");
    let err = parse(&broken).unwrap_err();
    assert!(err.message.contains("off the 0.005 um grid"), "{err}");
    assert_eq!(err.line, Some(line_of(&broken, "1.227")), "{err}");
}

#[test]
fn missing_rule_fails() {
    let broken = text().replace("mcon_space = 0.19\n", "");
    let err = parse(&broken).unwrap_err();
    assert!(err.message.contains("mcon_space"), "{err}");
}

#[test]
fn unknown_rule_fails() {
    let broken = text().replace("mcon_space = 0.19\n", "mcon_space = 0.19\nmcon_spacing = 0.19\n");
    let err = parse(&broken).unwrap_err();
    assert!(err.message.contains("mcon_spacing"), "{err}");
}

#[test]
fn strap_on_missing_track_fails() {
    let broken = text().replace("track = 3\n", "track = 16\n");
    let err = parse(&broken).unwrap_err();
    assert!(err.message.contains("track 16"), "{err}");
}

#[test]
fn missing_file_fails() {
    let err = Template::load(Path::new("no/such/template.toml")).unwrap_err();
    assert!(err.message.contains("cannot read"), "{err}");
}

#[test]
fn outline_layers_default_to_the_prboundary_of_qr16() {
    assert_eq!(Template::load(&qr16()).unwrap().outline, vec![(235, 4)]);
    let named = text().replace("grid = 0.005\n", "grid = 0.005\noutline = [[81, 4], [236, 0]]\n");
    assert_eq!(parse(&named).unwrap().outline, vec![(81, 4), (236, 0)]);
}

#[test]
fn empty_outline_list_fails() {
    let broken = text().replace("grid = 0.005\n", "grid = 0.005\noutline = []\n");
    let err = parse(&broken).unwrap_err();
    assert!(err.message.contains("outline"), "{err}");
    assert_eq!(err.line, Some(line_of(&broken, "outline = []")), "{err}");
}

#[test]
fn reads_the_kit_template() {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../templates/sky130_fd_sc_hd.toml");
    let template = Template::load(&path).unwrap();
    assert_eq!((template.site_width, template.height), (460, 2720));
    assert_eq!(template.outline, vec![(81, 4), (236, 0)]);
    assert!(template.bands.is_empty());
    assert_eq!(template.supply_nets(), ["VGND", "VPWR"]);
}

#[test]
fn distance_to_the_nearest_vertical_track() {
    let template = Template::load(&qr16()).unwrap();
    assert_eq!(template.off_column_twice(2 * 230), 0);
    assert_eq!(template.off_column_twice(2 * 235), 10);
    assert_eq!(template.off_column_twice(2 * 685), 10);
    assert_eq!(template.off_column_twice(2 * 230 + 1), 1);
}
