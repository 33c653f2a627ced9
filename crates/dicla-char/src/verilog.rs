// Reader of a cell's Verilog model, for the expected outputs of every vector

use crate::error::{fail, read, LevelsError};
use std::collections::{HashMap, HashSet};
use std::path::Path;

#[derive(Debug, Clone, PartialEq)]
pub enum Expr {
    Signal(String),
    Constant(bool),
    Not(Box<Expr>),
    And(Box<Expr>, Box<Expr>),
    Or(Box<Expr>, Box<Expr>),
    Xor(Box<Expr>, Box<Expr>),
    Choice(Box<Expr>, Box<Expr>, Box<Expr>),
}

impl Expr {
    fn signals<'a>(&'a self, found: &mut Vec<&'a str>) {
        match self {
            Expr::Signal(name) => found.push(name),
            Expr::Constant(_) => {}
            Expr::Not(a) => a.signals(found),
            Expr::And(a, b) | Expr::Or(a, b) | Expr::Xor(a, b) => {
                a.signals(found);
                b.signals(found);
            }
            Expr::Choice(c, a, b) => {
                c.signals(found);
                a.signals(found);
                b.signals(found);
            }
        }
    }
}

/// A `wire` or `assign` with its expression
#[derive(Debug, Clone, PartialEq)]
pub struct Net {
    pub name: String,
    pub expr: Expr,
    pub line: usize,
}

/// The inputs are kept in declaration order, which is the bit order of a vector.
#[derive(Debug, Clone)]
pub struct Model {
    pub module: String,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    pub nets: Vec<Net>,
}

#[derive(Debug, Clone, PartialEq)]
enum Token {
    Word(String),
    Symbol(char),
    Constant(bool),
    Directive,
}

const KEYWORDS: [&str; 6] = ["module", "endmodule", "input", "output", "wire", "assign"];

// Strips comments, which may span lines, from one line.
fn uncommented(raw: &str, in_comment: &mut bool) -> String {
    let mut kept = String::new();
    let mut rest = raw;
    loop {
        if *in_comment {
            let Some(end) = rest.find("*/") else { break };
            *in_comment = false;
            rest = &rest[end + 2..];
            kept.push(' ');
            continue;
        }
        let block = rest.find("/*");
        let line = rest.find("//");
        match (block, line) {
            (Some(b), l) if l.is_none_or(|l| b < l) => {
                kept.push_str(&rest[..b]);
                *in_comment = true;
                rest = &rest[b + 2..];
            }
            (_, Some(l)) => {
                kept.push_str(&rest[..l]);
                break;
            }
            _ => {
                kept.push_str(rest);
                break;
            }
        }
    }
    kept
}

fn tokens(text: &str, source: &str) -> Result<Vec<(Token, usize)>, LevelsError> {
    let mut tokens = Vec::new();
    let mut in_comment = false;
    for (index, raw) in text.lines().enumerate() {
        let line = index + 1;
        let kept = uncommented(raw, &mut in_comment);
        let trimmed = kept.trim();
        if trimmed.starts_with('`') {
            tokens.push((Token::Directive, line));
            continue;
        }

        let chars: Vec<char> = trimmed.chars().collect();
        let mut i = 0;
        while i < chars.len() {
            let c = chars[i];
            if c.is_whitespace() {
                i += 1;
            } else if c.is_ascii_alphabetic() || c == '_' {
                let start = i;
                while i < chars.len() && (chars[i].is_ascii_alphanumeric() || chars[i] == '_' || chars[i] == '$') {
                    i += 1;
                }
                tokens.push((Token::Word(chars[start..i].iter().collect()), line));
            } else if c.is_ascii_digit() {
                let start = i;
                while i < chars.len() && (chars[i].is_ascii_alphanumeric() || chars[i] == '\'') {
                    i += 1;
                }
                let word: String = chars[start..i].iter().collect();
                match word.as_str() {
                    "1'b0" => tokens.push((Token::Constant(false), line)),
                    "1'b1" => tokens.push((Token::Constant(true), line)),
                    _ => return fail(format!("{source}:{line}: cannot read the number '{word}' (only 1'b0 and 1'b1)")),
                }
            } else if "~&|^?:()=,;".contains(c) {
                tokens.push((Token::Symbol(c), line));
                i += 1;
            } else {
                return fail(format!("{source}:{line}: cannot read '{c}' (operators are ~ & | ^ ?:)"));
            }
        }
    }
    if in_comment {
        return fail(format!("{source}: a block comment is never closed"));
    }
    Ok(tokens)
}

struct Reader<'a> {
    tokens: Vec<(Token, usize)>,
    at: usize,
    source: &'a str,
}

impl Reader<'_> {
    fn line(&self) -> usize {
        self.tokens.get(self.at).or_else(|| self.tokens.last()).map(|t| t.1).unwrap_or(1)
    }

    fn error<T>(&self, message: &str) -> Result<T, LevelsError> {
        fail(format!("{}:{}: {message}", self.source, self.line()))
    }

    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.at).map(|t| &t.0)
    }

    fn next(&mut self) -> Option<Token> {
        let token = self.tokens.get(self.at).map(|t| t.0.clone());
        self.at += 1;
        token
    }

    fn describe(token: Option<&Token>) -> String {
        match token {
            Some(Token::Word(w)) => format!("'{w}'"),
            Some(Token::Symbol(c)) => format!("'{c}'"),
            Some(Token::Constant(b)) => format!("1'b{}", *b as u8),
            Some(Token::Directive) => "a compiler directive".into(),
            None => "the end of the file".into(),
        }
    }

    fn symbol(&mut self, wanted: char) -> Result<(), LevelsError> {
        if self.peek() == Some(&Token::Symbol(wanted)) {
            self.at += 1;
            return Ok(());
        }
        self.error(&format!("expected '{wanted}', found {}", Self::describe(self.peek())))
    }

    fn name(&mut self) -> Result<String, LevelsError> {
        match self.peek() {
            Some(Token::Word(w)) if !KEYWORDS.contains(&w.as_str()) => {
                let w = w.clone();
                self.at += 1;
                Ok(w)
            }
            other => self.error(&format!("expected a name, found {}", Self::describe(other))),
        }
    }

    // NAME, NAME, ... up to and including `end`
    fn names(&mut self, end: char) -> Result<Vec<String>, LevelsError> {
        let mut names = vec![self.name()?];
        loop {
            match self.peek() {
                Some(Token::Symbol(',')) => {
                    self.at += 1;
                    names.push(self.name()?);
                }
                Some(Token::Symbol(c)) if *c == end => {
                    self.at += 1;
                    return Ok(names);
                }
                other => {
                    return self.error(&format!("expected ',' or '{end}', found {}", Self::describe(other)));
                }
            }
        }
    }

    // ?: binds loosest and groups right to left
    fn choice(&mut self) -> Result<Expr, LevelsError> {
        let condition = self.binary(0)?;
        if self.peek() != Some(&Token::Symbol('?')) {
            return Ok(condition);
        }
        self.at += 1;
        let when_one = self.choice()?;
        self.symbol(':')?;
        let when_zero = self.choice()?;
        Ok(Expr::Choice(Box::new(condition), Box::new(when_one), Box::new(when_zero)))
    }

    // | then ^ then &, loosest first
    fn binary(&mut self, level: usize) -> Result<Expr, LevelsError> {
        const OPERATORS: [char; 3] = ['|', '^', '&'];
        if level == OPERATORS.len() {
            return self.unary();
        }
        let mut left = self.binary(level + 1)?;
        while self.peek() == Some(&Token::Symbol(OPERATORS[level])) {
            self.at += 1;
            let right = Box::new(self.binary(level + 1)?);
            let l = Box::new(left);
            left = match OPERATORS[level] {
                '|' => Expr::Or(l, right),
                '^' => Expr::Xor(l, right),
                _ => Expr::And(l, right),
            };
        }
        Ok(left)
    }

    fn unary(&mut self) -> Result<Expr, LevelsError> {
        match self.peek() {
            Some(Token::Symbol('~')) => {
                self.at += 1;
                Ok(Expr::Not(Box::new(self.unary()?)))
            }
            Some(Token::Symbol('(')) => {
                self.at += 1;
                let inner = self.choice()?;
                self.symbol(')')?;
                Ok(inner)
            }
            Some(Token::Constant(b)) => {
                let b = *b;
                self.at += 1;
                Ok(Expr::Constant(b))
            }
            Some(Token::Word(_)) => Ok(Expr::Signal(self.name()?)),
            other => self.error(&format!("expected a name, a constant, '~' or '(', found {}", Self::describe(other))),
        }
    }
}

impl Model {
    /// Reads one module of port declarations, `wire NAME = EXPR;` and
    /// `assign NAME = EXPR;`; any other statement fails with its line.
    pub fn parse(text: &str, source: &str) -> Result<Model, LevelsError> {
        let mut reader = Reader { tokens: tokens(text, source)?, at: 0, source };
        while reader.peek() == Some(&Token::Directive) {
            reader.at += 1;
        }
        if reader.peek() != Some(&Token::Word("module".into())) {
            return reader.error(&format!("expected 'module', found {}", Reader::describe(reader.peek())));
        }
        reader.at += 1;
        let module = reader.name()?;
        reader.symbol('(')?;
        let ports = reader.names(')')?;
        reader.symbol(';')?;

        // statements
        let mut inputs = Vec::new();
        let mut outputs = Vec::new();
        let mut wires = Vec::new();
        let mut nets: Vec<Net> = Vec::new();
        let mut declared: HashMap<String, usize> = HashMap::new();
        loop {
            let line = reader.line();
            let keyword = match reader.next() {
                Some(Token::Word(w)) => w,
                other => {
                    reader.at -= 1;
                    let found = Reader::describe(other.as_ref());
                    return reader.error(&format!("cannot read a statement that starts with {found}"));
                }
            };
            match keyword.as_str() {
                "endmodule" => break,
                "input" | "output" => {
                    for name in reader.names(';')? {
                        if let Some(first) = declared.insert(name.clone(), line) {
                            return fail(format!("{source}:{line}: '{name}' is declared again (first on line {first})"));
                        }
                        if keyword == "input" { &mut inputs } else { &mut outputs }.push(name);
                    }
                }
                "wire" | "assign" => {
                    let name = reader.name()?;
                    if keyword == "wire" {
                        if let Some(first) = declared.insert(name.clone(), line) {
                            return fail(format!("{source}:{line}: '{name}' is declared again (first on line {first})"));
                        }
                        wires.push(name.clone());
                    }
                    if reader.peek() != Some(&Token::Symbol('=')) {
                        return reader.error(&format!("'{keyword} {name}' without '= EXPR'"));
                    }
                    reader.at += 1;
                    let expr = reader.choice()?;
                    reader.symbol(';')?;
                    nets.push(Net { name, expr, line });
                }
                _ => {
                    return fail(format!(
                        "{source}:{line}: cannot read the statement '{keyword} ...' \
                         (only input, output, wire NAME = EXPR and assign NAME = EXPR)"
                    ));
                }
            }
        }
        while let Some(token) = reader.peek() {
            if *token != Token::Directive {
                return reader.error(&format!("{} after endmodule", Reader::describe(Some(token))));
            }
            reader.at += 1;
        }

        let model = Model { module, inputs, outputs, nets };
        model.check(&ports, &wires, source)?;
        Ok(model)
    }

    pub fn read(path: &Path) -> Result<Model, LevelsError> {
        Model::parse(&read(path)?, &path.display().to_string())
    }

    fn check(&self, ports: &[String], wires: &[String], source: &str) -> Result<(), LevelsError> {
        // ports against declarations
        for port in ports {
            if !self.inputs.contains(port) && !self.outputs.contains(port) {
                return fail(format!("{source}: port {port} is declared neither input nor output"));
            }
        }
        for name in self.inputs.iter().chain(&self.outputs) {
            if !ports.contains(name) {
                return fail(format!("{source}: {name} is not in the port list of module {}", self.module));
            }
        }

        // every net assigned once
        let mut assigned: HashMap<&str, usize> = HashMap::new();
        for net in &self.nets {
            if self.inputs.contains(&net.name) {
                return fail(format!("{source}:{}: input {} is assigned", net.line, net.name));
            }
            if !self.outputs.contains(&net.name) && !wires.contains(&net.name) {
                return fail(format!("{source}:{}: {} is assigned but declared neither output nor wire", net.line, net.name));
            }
            if let Some(first) = assigned.insert(&net.name, net.line) {
                return fail(format!("{source}:{}: {} is assigned again (first on line {first})", net.line, net.name));
            }
        }
        for output in &self.outputs {
            if !assigned.contains_key(output.as_str()) {
                return fail(format!("{source}: output {output} is never assigned"));
            }
        }

        // every signal driven, and no loops
        for net in &self.nets {
            let mut used = Vec::new();
            net.expr.signals(&mut used);
            for name in used {
                if !self.inputs.iter().any(|i| i == name) && !assigned.contains_key(name) {
                    return fail(format!("{source}:{}: {name} is used but is neither an input nor assigned", net.line));
                }
            }
        }
        let mut done = HashSet::new();
        for net in &self.nets {
            self.acyclic(&net.name, &mut Vec::new(), &mut done, source)?;
        }
        Ok(())
    }

    fn net(&self, name: &str) -> Option<&Net> {
        self.nets.iter().find(|n| n.name == name)
    }

    fn acyclic<'a>(
        &'a self,
        name: &'a str,
        path: &mut Vec<&'a str>,
        done: &mut HashSet<&'a str>,
        source: &str,
    ) -> Result<(), LevelsError> {
        if done.contains(name) {
            return Ok(());
        }
        let Some(net) = self.net(name) else { return Ok(()) };
        if path.contains(&name) {
            return fail(format!("{source}:{}: {name} depends on itself through {}", net.line, path.join(", ")));
        }
        path.push(name);
        let mut used = Vec::new();
        net.expr.signals(&mut used);
        for next in used {
            self.acyclic(next, path, done, source)?;
        }
        path.pop();
        done.insert(name);
        Ok(())
    }

    fn value(&self, expr: &Expr, inputs: &HashMap<&str, bool>) -> bool {
        match expr {
            Expr::Signal(name) => match inputs.get(name.as_str()) {
                Some(bit) => *bit,
                None => self.value(&self.net(name).expect("checked on reading").expr, inputs),
            },
            Expr::Constant(bit) => *bit,
            Expr::Not(a) => !self.value(a, inputs),
            Expr::And(a, b) => self.value(a, inputs) & self.value(b, inputs),
            Expr::Or(a, b) => self.value(a, inputs) | self.value(b, inputs),
            Expr::Xor(a, b) => self.value(a, inputs) ^ self.value(b, inputs),
            Expr::Choice(c, a, b) => {
                if self.value(c, inputs) {
                    self.value(a, inputs)
                } else {
                    self.value(b, inputs)
                }
            }
        }
    }

    /// Outputs in declaration order for input bits in declaration order
    pub fn outputs_of(&self, bits: &[bool]) -> Vec<bool> {
        assert_eq!(bits.len(), self.inputs.len(), "one bit per input");
        let inputs: HashMap<&str, bool> = self.inputs.iter().map(String::as_str).zip(bits.iter().copied()).collect();
        self.outputs
            .iter()
            .map(|o| self.value(&self.net(o).expect("checked on reading").expr, &inputs))
            .collect()
    }
}

/// Bits of a vector, the first input the most significant
pub fn bits(index: usize, count: usize) -> Vec<bool> {
    (0..count).map(|i| (index >> (count - 1 - i)) & 1 == 1).collect()
}

/// A vector written as its bits, as in "10110"
pub fn vector_name(index: usize, count: usize) -> String {
    bits(index, count).iter().map(|&b| if b { '1' } else { '0' }).collect()
}
