mod common;

use std::path::PathBuf;

use common::*;
use dicla_check::{signoff, CheckError, Outcome, Status};

const GOOD: &str = r#"{
  "version": "0.3",
  "verdict": "pass",
  "checks": {
    "lef": {"items": [
      {"name": "fa_qr_1/cover", "status": "pass", "text": "pins cover their GDS shapes", "pending": "optional"},
      {"name": "fa_qr_1/size", "status": "pass", "text": "SIZE matches the outline"},
      {"name": "lsr_1/cover", "status": "fail", "text": "pin A misses li1 at (0.23 2.04)"}
    ]},
    "rebuilt": {"items": [
      {"name": "lef/fa_qr_1.lef", "status": "pass", "text": "rebuilt file matches the committed one"},
      {"name": "gds/fa_qr_1.gds", "status": "pass", "text": "rebuilt file matches the committed one"}
    ]}
  }
}"#;

fn report(test: &str, text: &str) -> PathBuf {
    let path = scratch(test).join("report.json");
    std::fs::write(&path, text).unwrap();
    path
}

fn read(test: &str, text: &str, cells: &[&str], checks: &[&str]) -> Result<Vec<Outcome>, CheckError> {
    signoff::read(&report(test, text), cells, checks).map(|(outcomes, _)| outcomes)
}

fn read_error(test: &str, text: &str, words: &str) {
    let path = report(test, text);
    let error = signoff::read(&path, &["fa_qr_1"], &["lef"]).unwrap_err();
    let said = error.to_string();
    assert_eq!(error.file, path, "{said}");
    assert!(said.contains(words), "{said}");
}

#[test]
fn good_report_passes() {
    let outcomes = read("signoff_good", GOOD, &["fa_qr_1"], &["lef", "rebuilt"]).unwrap();
    assert_eq!(outcomes.len(), 2);
    for (outcome, check) in outcomes.iter().zip(["lef", "rebuilt"]) {
        assert_eq!((outcome.cell.as_str(), outcome.check.as_str()), ("fa_qr_1", check));
        assert_eq!((outcome.by.as_str(), outcome.status), ("signoff", Status::Pass), "{outcome:#?}");
    }
    assert_eq!(outcomes[0].reason, "pins cover their GDS shapes; SIZE matches the outline");
}

#[test]
fn failing_lef_item_fails_with_its_text() {
    let outcomes = read("signoff_fail", GOOD, &["lsr_1"], &["lef"]).unwrap();
    assert_miss(&outcomes[0], "lsr_1", &["lsr_1/cover: fail: pin A misses li1 at (0.23 2.04)"]);
}

#[test]
fn cell_with_no_item_fails() {
    let outcomes = read("signoff_no_item", GOOD, &["cmp42_qr_1"], &["lef"]).unwrap();
    assert_miss(&outcomes[0], "cmp42_qr_1", &["signoff's report has no lef item for this cell"]);
}

#[test]
fn report_without_lef_section_is_an_error() {
    let text = r#"{"version": "0.3", "verdict": "pass", "checks": {"drc": {"items": []}}}"#;
    read_error("signoff_no_lef", text, "checks.lef");
}

#[test]
fn garbled_json_is_an_error() {
    read_error("signoff_garbled", &GOOD[..GOOD.len() / 2], "not JSON");
}

#[test]
fn item_without_status_is_an_error() {
    let text = GOOD.replacen(r#""status": "pass", "#, "", 1);
    read_error("signoff_no_status", &text, "checks.lef.items[0]: no text field 'status'");
}
