use serde::Serialize;

#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize)]
pub enum Status {
    #[serde(rename = "PASS")]
    Pass,
    #[serde(rename = "FAIL")]
    Fail,
}

impl Status {
    pub fn text(self) -> &'static str {
        match self {
            Status::Pass => "PASS",
            Status::Fail => "FAIL",
        }
    }
}

/// One cell under one check.
#[derive(Debug, Clone, PartialEq, Eq, Serialize)]
pub struct Outcome {
    pub cell: String,
    pub check: String,
    /// "dicla", or "signoff" for an item read from signoff's report
    pub by: String,
    pub status: Status,
    pub reason: String,
    pub misses: Vec<String>,
}

impl Outcome {
    pub fn pass(cell: &str, check: &str, reason: impl Into<String>) -> Outcome {
        Outcome {
            cell: cell.to_string(),
            check: check.to_string(),
            by: "dicla".to_string(),
            status: Status::Pass,
            reason: reason.into(),
            misses: Vec::new(),
        }
    }

    /// A failure; its reason is the first miss and a count of the others.
    pub fn fail(cell: &str, check: &str, misses: Vec<String>) -> Outcome {
        let reason = match misses.len() {
            0 => "failed with no reason given".to_string(),
            1 => misses[0].clone(),
            n => format!("{} (and {} more)", misses[0], n - 1),
        };
        Outcome {
            cell: cell.to_string(),
            check: check.to_string(),
            by: "dicla".to_string(),
            status: Status::Fail,
            reason,
            misses,
        }
    }
}

#[derive(Debug, Clone, PartialEq, Eq, Serialize)]
pub struct Tally {
    pub check: String,
    pub by: String,
    pub pass: usize,
    pub fail: usize,
}

#[derive(Debug, Clone, PartialEq, Eq, Serialize)]
pub struct Report {
    pub template: String,
    pub cells: usize,
    pub outcomes: Vec<Outcome>,
    pub notes: Vec<String>,
    pub summary: Vec<Tally>,
    pub failures: usize,
}

impl Report {
    pub fn new(template: &str, cells: usize, outcomes: Vec<Outcome>, notes: Vec<String>) -> Report {
        let mut summary: Vec<Tally> = Vec::new();
        for outcome in &outcomes {
            let index = match summary.iter().position(|t| t.check == outcome.check && t.by == outcome.by) {
                Some(index) => index,
                None => {
                    summary.push(Tally {
                        check: outcome.check.clone(),
                        by: outcome.by.clone(),
                        pass: 0,
                        fail: 0,
                    });
                    summary.len() - 1
                }
            };
            match outcome.status {
                Status::Pass => summary[index].pass += 1,
                Status::Fail => summary[index].fail += 1,
            }
        }
        let failures = outcomes.iter().filter(|o| o.status == Status::Fail).count();
        Report {
            template: template.to_string(),
            cells,
            outcomes,
            notes,
            summary,
            failures,
        }
    }

    /// One line a cell and check; a failure lists up to `misses` of its misses
    /// below it, and none when `misses` is 0.
    pub fn text(&self, misses: usize) -> String {
        let cell_width = self.outcomes.iter().map(|o| o.cell.len()).max().unwrap_or(4).max(4);
        let check_width = self.outcomes.iter().map(|o| o.check.len()).max().unwrap_or(5).max(5);
        let mut lines = vec![format!("dicla report: template {}, {} cells", self.template, self.cells)];
        lines.push(format!("{:cell_width$}  {:check_width$}  {:7}  {:6}  reason", "cell", "check", "by", "result"));
        for outcome in &self.outcomes {
            lines.push(format!(
                "{:cell_width$}  {:check_width$}  {:7}  {:6}  {}",
                outcome.cell,
                outcome.check,
                outcome.by,
                outcome.status.text(),
                outcome.reason
            ));
            if outcome.status == Status::Fail && outcome.misses.len() > 1 && misses > 0 {
                for miss in outcome.misses.iter().take(misses) {
                    lines.push(format!("{:cell_width$}    {miss}", ""));
                }
                if outcome.misses.len() > misses {
                    lines.push(format!("{:cell_width$}    and {} more in the JSON report", "", outcome.misses.len() - misses));
                }
            }
        }
        for note in &self.notes {
            lines.push(format!("note: {note}"));
        }
        lines.push("summary:".to_string());
        for tally in &self.summary {
            lines.push(format!(
                "  {:check_width$}  {:7}  {} pass, {} fail",
                tally.check, tally.by, tally.pass, tally.fail
            ));
        }
        lines.push(format!("failures = {}", self.failures));
        lines.join("\n") + "\n"
    }

    pub fn json(&self) -> String {
        serde_json::to_string_pretty(self).expect("a report always serialises") + "\n"
    }
}
