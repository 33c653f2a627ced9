use dicla_char::law::Drive;
use dicla_char::targets::DriveTable;
use dicla_char::Corner;

const GOOD: &str = "window = { vs2 = 0.3, vd2 = 1.45 }

[current_ua]
logic_pfet = 80.0
logic_nfet = 300.0
buffer_pfet = 110.0
buffer_nfet = 320.0

[fa_2_delay_ps]
tt = 400.0
ss_hot = 700.0
ss_cold = 800.0
ff = 300.0
ff_hot = 320.0
fs_hot = 650.0
fs_cold = 660.0
sf_hot = 670.0
sf_cold = 680.0
";

#[test]
fn targets_scale_with_fa_2s_delay() {
    let table = DriveTable::parse(GOOD, "good").unwrap();
    assert_eq!(table.scale("tt").unwrap(), 1.0);
    assert_eq!(table.scale("ss_cold").unwrap(), 0.5);
    let targets = table.targets("ss_cold").unwrap();
    assert!((targets.get(Drive::LogicPfet) - 40e-6).abs() < 1e-12);
    assert!((targets.get(Drive::BufferNfet) - 160e-6).abs() < 1e-12);
    let faster = table.targets("ff").unwrap();
    assert!((faster.get(Drive::LogicNfet) - 400e-6).abs() < 1e-12);
    assert!(table.targets("slow").is_err());
}

#[test]
fn a_missing_corner_or_current_fails() {
    let error = DriveTable::parse(&GOOD.replace("ff_hot = 320.0\n", ""), "cut").unwrap_err();
    assert!(error.0.contains("no corner ff_hot"), "{error}");
    let error = DriveTable::parse(&GOOD.replace("buffer_pfet = 110.0\n", ""), "cut").unwrap_err();
    assert!(error.0.contains("buffer_pfet"), "{error}");
    assert!(DriveTable::parse(&GOOD.replace("window = { vs2 = 0.3, vd2 = 1.45 }\n", ""), "cut").is_err());
}

#[test]
fn a_garbled_or_unknown_entry_fails() {
    assert!(DriveTable::parse(&GOOD.replace("tt = 400.0", "tt = \"fast\""), "g").is_err());
    assert!(DriveTable::parse(&GOOD.replace("tt = 400.0", "tt = -400.0"), "g").is_err());
    assert!(DriveTable::parse(&GOOD.replace("logic_nfet = 300.0", "logic_nfet = 0.0"), "g").is_err());
    assert!(DriveTable::parse(&GOOD.replace("ss_hot", "warm"), "g").is_err());
    assert!(DriveTable::parse(&format!("{GOOD}extra = 1\n"), "g").is_err());
    assert!(DriveTable::parse(&GOOD.replace("vd2 = 1.45", "vd2 = 0.2"), "g").is_err());
    assert!(DriveTable::parse("", "g").is_err());
}

#[test]
fn signoff_corners_are_found_by_process_supply_and_temperature() {
    let cold = Corner::new("ss", "ss", 1.6, -40.0).unwrap();
    assert_eq!(cold.known(), Some("ss_cold"));
    let hot = Corner::new("ff", "ff", 1.95, 100.0).unwrap();
    assert_eq!(hot.known(), Some("ff_hot"));
    assert_eq!(Corner::new("x", "ss", 1.62, -40.0).unwrap().known(), None);
}
