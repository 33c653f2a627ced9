use std::path::{Path, PathBuf};

use crate::error::{read_text, TechError};

/// Magic's sky130A tech file under the PDK root named by PDK_ROOT, or under /opt/pdk.
pub fn sky130a_tech_path() -> PathBuf {
    let root = std::env::var_os("PDK_ROOT").unwrap_or_else(|| "/opt/pdk".into());
    Path::new(&root).join("sky130A/libs.tech/magic/sky130A.tech")
}

/// The drc section of a Magic tech file, read so that rules come out in nanometres.
#[derive(Debug, Clone)]
pub struct TechFile {
    pub file: PathBuf,
    /// Length of one Magic unit in angstroms, from the first cifoutput style.
    unit_angstroms: i64,
    drc_line: usize,
    drc: Vec<Statement>,
}

#[derive(Debug, Clone)]
struct Word {
    text: String,
    line: usize,
    quoted: bool,
}

#[derive(Debug, Clone)]
struct Statement {
    line: usize,
    words: Vec<Word>,
}

impl Statement {
    fn keyword(&self) -> &str {
        &self.words[0].text
    }
}

struct Section {
    name: String,
    line: usize,
    body: Vec<Statement>,
}

impl TechFile {
    pub fn load(path: &Path) -> Result<TechFile, TechError> {
        TechFile::parse(path, &read_text(path)?)
    }

    pub fn parse(path: &Path, text: &str) -> Result<TechFile, TechError> {
        let error = |line, message: String| TechError { file: path.to_path_buf(), line, message };
        let mut sections = split_sections(statements(text)).map_err(|(line, message)| error(Some(line), message))?;

        let Some(drc_index) = sections.iter().position(|s| s.name == "drc") else {
            return Err(error(None, "the file has no drc section".into()));
        };
        let drc = sections.swap_remove(drc_index);

        let Some(cifoutput) = sections.iter().find(|s| s.name == "cifoutput") else {
            return Err(error(
                None,
                "the file has no cifoutput section, so the length of a Magic unit is unknown".into(),
            ));
        };
        let unit_angstroms = cif_unit(cifoutput).map_err(|(line, message)| error(Some(line), message))?;

        Ok(TechFile {
            file: path.to_path_buf(),
            unit_angstroms,
            drc_line: drc.line,
            drc: drc.body,
        })
    }

    /// The distance of the spacing rule whose message ends in "(name)", in nm.
    pub fn spacing(&self, name: &str) -> Result<i64, TechError> {
        self.rule("spacing", 3, name)
    }

    /// The distance of the width rule whose message ends in "(name)", in nm.
    pub fn width(&self, name: &str) -> Result<i64, TechError> {
        self.rule("width", 2, name)
    }

    fn error(&self, line: usize, message: String) -> TechError {
        TechError { file: self.file.clone(), line: Some(line), message }
    }

    fn rule(&self, kind: &str, position: usize, name: &str) -> Result<i64, TechError> {
        let tag = format!("({name})");
        let mut scale: Option<i64> = None;

        for statement in &self.drc {
            match statement.keyword() {
                "style" => scale = None,
                "scalefactor" => {
                    let value = statement.words.get(1).filter(|_| statement.words.len() == 2);
                    let parsed = value.and_then(|w| w.text.parse::<i64>().ok()).filter(|&s| s > 0);
                    let Some(parsed) = parsed else {
                        return Err(self.error(
                            statement.line,
                            "the drc scalefactor is not a single positive whole number".into(),
                        ));
                    };
                    scale = Some(parsed);
                }
                keyword if keyword == kind => {
                    let message = statement.words.last().filter(|w| w.quoted);
                    if !message.is_some_and(|m| m.text.trim_end().ends_with(&tag)) {
                        continue;
                    }
                    return self.distance(statement, position, scale, kind, name);
                }
                _ => {}
            }
        }

        Err(self.error(self.drc_line, format!("the drc section has no {kind} rule {name}")))
    }

    fn distance(
        &self,
        statement: &Statement,
        position: usize,
        scale: Option<i64>,
        kind: &str,
        name: &str,
    ) -> Result<i64, TechError> {
        let Some(word) = statement.words.get(position).filter(|w| !w.quoted) else {
            return Err(self.error(statement.line, format!("{kind} rule {name} has no distance")));
        };
        let Some(value) = word.text.parse::<i64>().ok().filter(|&v| v > 0) else {
            return Err(self.error(
                word.line,
                format!("the distance '{}' of {kind} rule {name} is not a positive whole number", word.text),
            ));
        };
        let Some(scale) = scale else {
            return Err(self.error(
                statement.line,
                format!("no drc scalefactor comes before {kind} rule {name}"),
            ));
        };

        // Work in angstroms so that a unit of a tenth of a nanometre stays exact.
        let numerator = value.checked_mul(self.unit_angstroms);
        let denominator = scale * 10;
        match numerator {
            Some(numerator) if numerator % denominator == 0 => Ok(numerator / denominator),
            Some(numerator) => Err(self.error(
                word.line,
                format!(
                    "{kind} rule {name} comes to {} nm, which is not a whole number of nanometres",
                    numerator as f64 / denominator as f64
                ),
            )),
            None => Err(self.error(word.line, format!("the distance of {kind} rule {name} is too large"))),
        }
    }
}

/// The statements of a tech file, with continued lines joined and comments dropped.
fn statements(text: &str) -> Vec<Statement> {
    let mut all = Vec::new();
    let mut current: Option<Statement> = None;

    for (index, raw) in text.lines().enumerate() {
        let line = index + 1;
        let trimmed = raw.trim();
        if current.is_none() && (trimmed.is_empty() || trimmed.starts_with('#')) {
            continue;
        }
        let (body, continues) = match trimmed.strip_suffix('\\') {
            Some(body) => (body, true),
            None => (trimmed, false),
        };

        let statement = current.get_or_insert_with(|| Statement { line, words: Vec::new() });
        statement.words.extend(words(body, line));
        if !continues {
            if let Some(done) = current.take().filter(|s| !s.words.is_empty()) {
                all.push(done);
            }
        }
    }

    all.extend(current.filter(|s| !s.words.is_empty()));
    all
}

fn words(body: &str, line: usize) -> Vec<Word> {
    let mut words = Vec::new();
    let mut rest = body.trim_start();

    while !rest.is_empty() {
        if let Some(quoted) = rest.strip_prefix('"') {
            let end = quoted.find('"').unwrap_or(quoted.len());
            words.push(Word { text: quoted[..end].to_string(), line, quoted: true });
            rest = quoted.get(end + 1..).unwrap_or("");
        } else {
            let end = rest.find(char::is_whitespace).unwrap_or(rest.len());
            words.push(Word { text: rest[..end].to_string(), line, quoted: false });
            rest = &rest[end..];
        }
        rest = rest.trim_start();
    }
    words
}

/// Top-level sections: a name on its own line, then statements up to a bare `end`.
fn split_sections(statements: Vec<Statement>) -> Result<Vec<Section>, (usize, String)> {
    let mut sections = Vec::new();
    let mut open: Option<Section> = None;

    for statement in statements {
        match open.as_mut() {
            None => {
                if statement.words.len() != 1 {
                    return Err((
                        statement.line,
                        format!("expected a section name, found '{}'", statement.keyword()),
                    ));
                }
                open = Some(Section { name: statement.keyword().to_string(), line: statement.line, body: Vec::new() });
            }
            Some(_) if statement.words.len() == 1 && statement.keyword() == "end" => {
                sections.extend(open.take());
            }
            Some(section) => section.body.push(statement),
        }
    }

    if let Some(section) = open {
        return Err((section.line, format!("the {} section has no end", section.name)));
    }
    Ok(sections)
}

/// The length of a Magic unit in angstroms, from the scalefactor of the first cifoutput style.
fn cif_unit(cifoutput: &Section) -> Result<i64, (usize, String)> {
    let mut styles = 0;

    for statement in &cifoutput.body {
        match statement.keyword() {
            "style" => {
                styles += 1;
                if styles > 1 {
                    break;
                }
            }
            "scalefactor" => return cif_scalefactor(statement),
            _ => {}
        }
    }

    Err((cifoutput.line, "the first cifoutput style has no scalefactor".into()))
}

fn cif_scalefactor(statement: &Statement) -> Result<i64, (usize, String)> {
    let words: Vec<&str> = statement.words.iter().map(|w| w.text.as_str()).collect();
    let unreadable = || {
        (
            statement.line,
            format!("cannot read the cifoutput scalefactor '{}'", words[1..].join(" ")),
        )
    };

    let scale = words.get(1).and_then(|w| w.parse::<i64>().ok()).filter(|&s| s > 0).ok_or_else(unreadable)?;

    // Magic counts a bare scalefactor in centimicrons; a reducer field is refused rather than guessed at.
    let angstroms = match words.get(2..) {
        Some([]) => 100,
        Some(["nanometers"]) => 10,
        Some(["angstroms"]) => 1,
        _ => return Err(unreadable()),
    };
    scale.checked_mul(angstroms).ok_or_else(unreadable)
}
