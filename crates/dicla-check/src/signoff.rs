// signoff's items from its report.json, one outcome a cell and check. LEF
// against GDS is signoff's check; the kit only reads its verdict.

use std::path::Path;

use serde_json::Value;

use crate::error::{fail, CheckError};
use crate::report::Outcome;

/// The lef items of a cell are named CELL or CELL/part; the rebuilt items are
/// the committed files, named DIR/CELL.EXT.
fn item_cell(check: &str, item: &str) -> String {
    match check {
        "rebuilt" => Path::new(item)
            .file_stem()
            .map(|stem| stem.to_string_lossy().into_owned())
            .unwrap_or_default(),
        _ => item.split('/').next().unwrap_or_default().to_string(),
    }
}

/// Reads `checks` from the report, with one outcome for each cell and check.
/// A report that cannot be read, or lacks one of the checks, is an error.
pub fn read(path: &Path, cells: &[&str], checks: &[&str]) -> Result<(Vec<Outcome>, String), CheckError> {
    let text = std::fs::read_to_string(path).map_err(|error| fail(path, None, format!("cannot read: {error}")))?;
    let report: Value = serde_json::from_str(&text).map_err(|error| {
        fail(path, Some(format!("line {}", error.line())), format!("not JSON: {error}"))
    })?;
    let field = |value: &Value, key: &str, place: &str| -> Result<String, CheckError> {
        value
            .get(key)
            .and_then(Value::as_str)
            .map(str::to_string)
            .ok_or_else(|| fail(path, Some(place.to_string()), format!("no text field '{key}'")))
    };
    let version = field(&report, "version", "top level")?;
    let verdict = field(&report, "verdict", "top level")?;

    let mut outcomes = Vec::new();
    for check in checks {
        let place = format!("checks.{check}");
        let section = report
            .get("checks")
            .and_then(|all| all.get(*check))
            .ok_or_else(|| fail(path, Some(place.clone()), "the report has no such check"))?;
        let items = section
            .get("items")
            .and_then(Value::as_array)
            .ok_or_else(|| fail(path, Some(place.clone()), "the check has no item list"))?;

        let mut read_items = Vec::new();
        for (index, item) in items.iter().enumerate() {
            let item_place = format!("{place}.items[{index}]");
            let name = field(item, "name", &item_place)?;
            let status = field(item, "status", &item_place)?;
            let said = field(item, "text", &item_place)?;
            let pending = item.get("pending").and_then(Value::as_str).map(str::to_string);
            read_items.push((item_cell(check, &name), name, status, said, pending));
        }

        for cell in cells {
            let mine: Vec<_> = read_items.iter().filter(|item| item.0 == *cell).collect();
            let outcome = if mine.is_empty() {
                Outcome::fail(cell, check, vec![format!("signoff's report has no {check} item for this cell")])
            } else {
                let failed: Vec<String> = mine
                    .iter()
                    .filter(|item| item.2 != "pass")
                    .map(|(_, name, status, said, pending)| match pending {
                        Some(reason) => format!("{name}: {status}: {said} (pending: {reason})"),
                        None => format!("{name}: {status}: {said}"),
                    })
                    .collect();
                if failed.is_empty() {
                    let said: Vec<&str> = mine.iter().map(|item| item.3.as_str()).collect();
                    Outcome::pass(cell, check, said.join("; "))
                } else {
                    Outcome::fail(cell, check, failed)
                }
            };
            outcomes.push(Outcome {
                by: "signoff".to_string(),
                ..outcome
            });
        }
    }
    let note = format!(
        "{} items from {} (signoff {version}, verdict {verdict}); LEF against GDS is signoff's lef check, not the kit's",
        checks.join(" and "),
        path.display()
    );
    Ok((outcomes, note))
}
