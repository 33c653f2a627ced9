use dicla_char::spice::{error_line, figures, Table};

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
fn figures_skip_other_lines() {
    let text = "# note\nvs2 = 0.5392\nbad line = x\ndelay ps = 3\nvd2 = 1.1135\n";
    assert_eq!(figures(text), vec![("vs2".to_string(), 0.5392), ("vd2".to_string(), 1.1135)]);
}
