use std::fmt;
use std::path::{Path, PathBuf};

/// A stick source error with its file and line.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct StickError {
    pub file: PathBuf,
    pub line: usize,
    pub message: String,
}

impl fmt::Display for StickError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        if self.line == 0 {
            write!(f, "{}: {}", self.file.display(), self.message)
        } else {
            write!(f, "{}:{}: {}", self.file.display(), self.line, self.message)
        }
    }
}

impl std::error::Error for StickError {}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum ProfileKind {
    Core,
    Tap,
}

/// One diffusion strip: the band it sits in, its first contact boundary, its
/// width, and the nets from left to right, diffusion and gate in turn.
#[derive(Debug, Clone, PartialEq)]
pub struct RowSpec {
    pub line: usize,
    pub band: String,
    pub start: usize,
    pub width: i64,
    /// Expanded sequence: nets[0] diffusion, nets[1] gate, nets[2] diffusion, ...
    pub nets: Vec<String>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct PinSpec {
    pub line: usize,
    pub net: String,
    pub direction: Direction,
    /// Vertical track the pin is centred on.
    pub column: usize,
    /// First and last horizontal track it crosses.
    pub tracks: (usize, usize),
}

#[derive(Debug, Clone, PartialEq)]
pub struct Stick {
    pub file: PathBuf,
    pub cell: String,
    pub template: String,
    pub width: usize,
    pub profile: ProfileKind,
    pub rows: Vec<RowSpec>,
    pub pins: Vec<PinSpec>,
    /// Nets held to li1, with the line that asked.
    pub li1_only: Vec<(String, usize)>,
}

impl Stick {
    pub fn load(path: &Path) -> Result<Stick, StickError> {
        let text = std::fs::read_to_string(path).map_err(|e| StickError {
            file: path.to_path_buf(),
            line: 0,
            message: format!("cannot read: {e}"),
        })?;
        parse(path, &text)
    }
}

fn is_net(word: &str) -> bool {
    let mut chars = word.chars();
    matches!(chars.next(), Some(c) if c.is_ascii_alphabetic())
        && chars.all(|c| c.is_ascii_alphanumeric() || c == '_')
}

/// Reads a stick source. Every line is a keyword and its words; '#' starts a comment.
pub fn parse(path: &Path, text: &str) -> Result<Stick, StickError> {
    let fail = |line: usize, message: String| StickError {
        file: path.to_path_buf(),
        line,
        message,
    };
    let mut cell = None;
    let mut template = None;
    let mut width = None;
    let mut profile = None;
    let mut rows = Vec::new();
    let mut pins: Vec<PinSpec> = Vec::new();
    let mut li1_only = Vec::new();

    for (index, raw) in text.lines().enumerate() {
        let line = index + 1;
        let content = raw.split('#').next().unwrap_or("").trim();
        if content.is_empty() {
            continue;
        }
        let words: Vec<&str> = content.split_whitespace().collect();
        match words[0] {
            "cell" | "template" => {
                if words.len() != 2 || !is_net(words[1]) {
                    return Err(fail(line, format!("'{}' takes one name", words[0])));
                }
                let slot = if words[0] == "cell" { &mut cell } else { &mut template };
                if slot.is_some() {
                    return Err(fail(line, format!("'{}' given twice", words[0])));
                }
                *slot = Some(words[1].to_string());
            }
            "width" => {
                let sites = words
                    .get(1)
                    .filter(|_| words.len() == 2)
                    .and_then(|w| w.parse::<usize>().ok())
                    .filter(|&w| w > 0)
                    .ok_or_else(|| fail(line, "'width' takes a whole number of sites".into()))?;
                if width.replace(sites).is_some() {
                    return Err(fail(line, "'width' given twice".into()));
                }
            }
            "profile" => {
                let kind = match (words.len(), words.get(1)) {
                    (2, Some(&"core")) => ProfileKind::Core,
                    (2, Some(&"tap")) => ProfileKind::Tap,
                    _ => return Err(fail(line, "'profile' is core or tap".into())),
                };
                if profile.replace(kind).is_some() {
                    return Err(fail(line, "'profile' given twice".into()));
                }
            }
            "row" => rows.push(parse_row(&words, line).map_err(|m| fail(line, m))?),
            "pin" => {
                let pin = parse_pin(&words, line).map_err(|m| fail(line, m))?;
                if pins.iter().any(|p| p.net == pin.net) {
                    return Err(fail(line, format!("pin {} given twice", pin.net)));
                }
                pins.push(pin);
            }
            "route" => match words.as_slice() {
                ["route", net, "li1"] if is_net(net) => li1_only.push((net.to_string(), line)),
                _ => return Err(fail(line, "'route' takes a net and the layer li1".into())),
            },
            other => return Err(fail(line, format!("unknown keyword '{other}'"))),
        }
    }

    let cell = cell.ok_or_else(|| fail(0, "no 'cell' line".into()))?;
    let template = template.ok_or_else(|| fail(0, "no 'template' line".into()))?;
    let width = width.ok_or_else(|| fail(0, "no 'width' line".into()))?;
    Ok(Stick {
        file: path.to_path_buf(),
        cell,
        template,
        width,
        profile: profile.unwrap_or(ProfileKind::Core),
        rows,
        pins,
        li1_only,
    })
}

fn parse_um(word: &str) -> Option<i64> {
    let value: f64 = word.parse().ok()?;
    let nm = (value * 1000.0).round();
    if !value.is_finite() || value <= 0.0 || (value * 1000.0 - nm).abs() > 1e-6 {
        return None;
    }
    Some(nm as i64)
}

// row BAND START WIDTH : d g d g d ...
fn parse_row(words: &[&str], line: usize) -> Result<RowSpec, String> {
    if words.len() < 7 || words[4] != ":" {
        return Err("a row reads: row BAND START WIDTH : NET GATE NET ...".into());
    }
    let band = words[1].to_string();
    let start = words[2]
        .parse::<usize>()
        .map_err(|_| format!("row start '{}' is not a boundary number", words[2]))?;
    let width = parse_um(words[3]).ok_or_else(|| format!("row width '{}' is not a length in um", words[3]))?;

    let tokens = &words[5..];
    if tokens.len() % 2 == 0 {
        return Err("a row must begin and end with a diffusion net".into());
    }
    let mut nets: Vec<String> = vec![];
    let mut index = 0;
    while index < tokens.len() {
        let token = tokens[index];
        if index % 2 == 0 {
            if !is_net(token) {
                return Err(format!("'{token}' is not a net name"));
            }
            if nets.is_empty() {
                nets.push(token.to_string());
            }
            index += 1;
            continue;
        }
        // a gate, possibly with fingers: G*F alternates the two diffusion nets around it
        let (gate, fingers) = match token.split_once('*') {
            Some((gate, count)) => {
                let count = count
                    .parse::<usize>()
                    .ok()
                    .filter(|&c| c >= 1)
                    .ok_or_else(|| format!("finger count in '{token}' is not a positive number"))?;
                (gate, count)
            }
            None => (token, 1),
        };
        if !is_net(gate) {
            return Err(format!("'{token}' is not a gate net"));
        }
        let before = nets.last().unwrap().clone();
        let after = tokens[index + 1].to_string();
        if !is_net(&after) {
            return Err(format!("'{after}' is not a net name"));
        }
        for finger in 0..fingers {
            nets.push(gate.to_string());
            nets.push(if finger % 2 == 0 { after.clone() } else { before.clone() });
        }
        index += 2;
    }
    Ok(RowSpec {
        line,
        band,
        start,
        width,
        nets,
    })
}

// pin NET input|output COLUMN FIRST_TRACK LAST_TRACK
fn parse_pin(words: &[&str], line: usize) -> Result<PinSpec, String> {
    if words.len() != 6 || !is_net(words[1]) {
        return Err("a pin reads: pin NET input|output COLUMN FIRST_TRACK LAST_TRACK".into());
    }
    let direction = match words[2] {
        "input" => Direction::Input,
        "output" => Direction::Output,
        other => return Err(format!("pin direction '{other}' is not input or output")),
    };
    let number = |word: &str, what: &str| {
        word.parse::<usize>()
            .map_err(|_| format!("pin {what} '{word}' is not a track number"))
    };
    let column = number(words[3], "column")?;
    let first = number(words[4], "track")?;
    let last = number(words[5], "track")?;
    if first > last {
        return Err(format!("pin tracks run from {first} down to {last}"));
    }
    Ok(PinSpec {
        line,
        net: words[1].to_string(),
        direction,
        column,
        tracks: (first, last),
    })
}
