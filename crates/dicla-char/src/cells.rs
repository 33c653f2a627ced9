// The levels bench's cell list, benches/levels/cells.toml

use crate::error::{fail, read, LevelsError};
use serde::Deserialize;
use std::collections::{BTreeMap, HashSet};
use std::path::Path;
use toml::Spanned;

/// A letter or underscore, then letters, digits and underscores
pub(crate) fn identifier(text: &str) -> bool {
    let mut chars = text.chars();
    chars.next().is_some_and(|c| c.is_ascii_alphabetic() || c == '_')
        && chars.all(|c| c.is_ascii_alphanumeric() || c == '_')
}

#[derive(Debug, Clone, Copy, PartialEq, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Swing {
    /// Vs2 to Vd2
    Inner,
    /// Vs1 to Vd1
    Outer,
}

impl Swing {
    /// Largest distance from the rail, % of the swing
    pub fn limit_pct(self) -> f64 {
        match self {
            Swing::Inner => 5.0,
            Swing::Outer => 10.0,
        }
    }

    pub fn name(self) -> &'static str {
        match self {
            Swing::Inner => "inner",
            Swing::Outer => "outer",
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Cell {
    pub name: String,
    pub inner_inputs: Vec<String>,
    pub nodes: Vec<String>,
    pub outputs: Vec<(String, Swing)>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct CellList {
    cell: Vec<Entry>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct Entry {
    name: Spanned<String>,
    inner_inputs: Spanned<Vec<String>>,
    nodes: Spanned<Vec<String>>,
    outputs: Spanned<BTreeMap<String, Swing>>,
}

fn line_of(text: &str, offset: usize) -> usize {
    text[..offset.min(text.len())].matches('\n').count() + 1
}

fn names(list: &Spanned<Vec<String>>, key: &str, at: &str) -> Result<Vec<String>, LevelsError> {
    let mut seen = HashSet::new();
    for name in list.get_ref() {
        if !identifier(name) {
            return fail(format!("{at}: '{name}' in {key} is not a name"));
        }
        if !seen.insert(name.as_str()) {
            return fail(format!("{at}: {name} is listed twice in {key}"));
        }
    }
    Ok(list.get_ref().clone())
}

pub fn parse_cells(text: &str, source: &str) -> Result<Vec<Cell>, LevelsError> {
    let list: CellList = toml::from_str(text).map_err(|e| {
        let at = match e.span() {
            Some(span) => format!("{source}:{}", line_of(text, span.start)),
            None => source.to_string(),
        };
        LevelsError(format!("{at}: {}", e.message().trim()))
    })?;

    let mut cells: Vec<Cell> = Vec::new();
    for entry in list.cell {
        let at = |span: std::ops::Range<usize>| format!("{source}:{}", line_of(text, span.start));
        let name = entry.name.get_ref().clone();
        if !identifier(&name) {
            return fail(format!("{}: '{name}' is not a cell name", at(entry.name.span())));
        }
        if cells.iter().any(|c| c.name == name) {
            return fail(format!("{}: cell {name} is described twice", at(entry.name.span())));
        }
        let inner_inputs = names(&entry.inner_inputs, "inner_inputs", &at(entry.inner_inputs.span()))?;
        let nodes = names(&entry.nodes, "nodes", &at(entry.nodes.span()))?;
        let outputs: Vec<(String, Swing)> = entry.outputs.get_ref().clone().into_iter().collect();
        for (output, _) in &outputs {
            if !identifier(output) {
                return fail(format!("{}: '{output}' in outputs is not a name", at(entry.outputs.span())));
            }
        }
        if nodes.is_empty() || outputs.is_empty() {
            return fail(format!("{}: cell {name} needs at least one node and one output", at(entry.name.span())));
        }
        cells.push(Cell { name, inner_inputs, nodes, outputs });
    }
    Ok(cells)
}

pub fn read_cells(path: &Path) -> Result<Vec<Cell>, LevelsError> {
    parse_cells(&read(path)?, &path.display().to_string())
}

pub fn find_cell(cells: &[Cell], name: &str, source: &str) -> Result<Cell, LevelsError> {
    cells.iter().find(|c| c.name == name).cloned().ok_or_else(|| {
        let known: Vec<&str> = cells.iter().map(|c| c.name.as_str()).collect();
        LevelsError(format!("unknown cell '{name}' ({source} describes {})", known.join(", ")))
    })
}
