use std::collections::BTreeMap;
use std::fmt;
use std::io::{self, BufRead, BufReader, PipeReader, Write};
use std::path::{Path, PathBuf};
use std::process::{Child, Command, Stdio};

#[derive(Debug, Clone, PartialEq)]
pub struct SpiceError(pub String);

impl fmt::Display for SpiceError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(&self.0)
    }
}

impl std::error::Error for SpiceError {}

fn fail<T>(message: String) -> Result<T, SpiceError> {
    Err(SpiceError(message))
}

/// Lines of ngspice output that void a run.
pub fn error_line(line: &str) -> bool {
    let lower = line.to_ascii_lowercase();
    lower.contains("error") || lower.contains("fatal") || lower.contains("aborted") || lower.contains("no such vector")
}

/// Questions that ngspice answers from stdin, such as "Run Spice anyway? y/n ?"
/// and "Are you sure you want to quit (yes)? ".
pub fn question_line(line: &str) -> bool {
    let lower = line.trim_end().to_ascii_lowercase();
    lower.contains("y/n") || (lower.ends_with('?') && lower.contains("(yes)"))
}

/// Reads one line into `raw` and returns its length, 0 at the end. A question
/// that ngspice leaves open without a newline also ends the read, because
/// nothing more will come until it is answered.
pub fn read_reply(output: &mut impl BufRead, raw: &mut Vec<u8>) -> io::Result<usize> {
    let start = raw.len();
    loop {
        let available = match output.fill_buf() {
            Ok(available) => available,
            Err(e) if e.kind() == io::ErrorKind::Interrupted => continue,
            Err(e) => return Err(e),
        };
        if available.is_empty() {
            break;
        }
        if let Some(end) = available.iter().position(|&byte| byte == b'\n') {
            raw.extend_from_slice(&available[..=end]);
            output.consume(end + 1);
            break;
        }
        let count = available.len();
        raw.extend_from_slice(available);
        output.consume(count);
        if question_line(&String::from_utf8_lossy(&raw[start..])) {
            break;
        }
    }
    Ok(raw.len() - start)
}

const SPICEINIT: &str = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n";

/// One ngspice process in pipe mode, so that many sweeps share one load of
/// the models (about 6 s at every start).
pub struct Session {
    child: Child,
    output: BufReader<PipeReader>,
    folder: PathBuf,
    markers: usize,
    transcript: std::fs::File,
}

impl Session {
    /// Starts ngspice in `folder`, which holds the deck. The kit's models need
    /// ngbehavior=hsa, and table() reads the format set after the deck.
    pub fn start(folder: &Path, deck: &str) -> Result<Session, SpiceError> {
        Session::start_with(Path::new("ngspice"), folder, deck)
    }

    /// Starts `program` in place of ngspice, with the same arguments.
    pub fn start_with(program: &Path, folder: &Path, deck: &str) -> Result<Session, SpiceError> {
        let init = folder.join(".spiceinit");
        std::fs::write(&init, SPICEINIT).map_err(|e| SpiceError(format!("{}: {e}", init.display())))?;
        let transcript_path = folder.join("session.log");
        let transcript = std::fs::File::create(&transcript_path)
            .map_err(|e| SpiceError(format!("{}: {e}", transcript_path.display())))?;

        // stderr carries the sweep progress and must be drained with stdout,
        // or a long sweep fills the pipe and both sides wait
        let (reader, writer) = io::pipe().map_err(|e| SpiceError(format!("no pipe for ngspice: {e}")))?;
        let error_writer = writer.try_clone().map_err(|e| SpiceError(format!("no pipe for ngspice: {e}")))?;
        let child = Command::new(program)
            .arg("-p")
            .current_dir(folder)
            .stdin(Stdio::piped())
            .stdout(writer)
            .stderr(error_writer)
            .spawn()
            .map_err(|e| SpiceError(format!("cannot start {}: {e}", program.display())))?;

        let output = BufReader::new(reader);
        let mut session = Session { child, output, folder: folder.to_path_buf(), markers: 0, transcript };
        session.run(&[&format!("source {deck}"), "set wr_singlescale", "set wr_vecnames"])?;
        Ok(session)
    }

    pub fn folder(&self) -> &Path {
        &self.folder
    }

    /// Sends the commands and reads until they are done; any error line or
    /// question fails.
    pub fn run(&mut self, commands: &[&str]) -> Result<Vec<String>, SpiceError> {
        self.markers += 1;
        let marker = format!("@@done{}@@", self.markers);
        let mut text = String::new();
        for command in commands {
            text.push_str(command);
            text.push('\n');
        }
        text.push_str(&format!("echo {marker}\n"));

        // A refused write means ngspice has quit or is quitting. We stop it
        // and still read what it printed, which tells why.
        let sent = match self.child.stdin.as_mut() {
            Some(input) => input.write_all(text.as_bytes()).and_then(|_| input.flush()),
            None => Err(io::Error::new(io::ErrorKind::BrokenPipe, "ngspice was stopped")),
        };
        if sent.is_err() {
            self.stop();
        }

        let mut lines = Vec::new();
        let mut errors = Vec::new();
        let mut netlist_line = None;
        let mut undefined = Vec::new();
        loop {
            let mut raw = Vec::new();
            let read =
                read_reply(&mut self.output, &mut raw).map_err(|e| SpiceError(format!("reading ngspice: {e}")))?;
            if read == 0 {
                let reason = match &sent {
                    Err(e) => format!("ngspice stopped taking commands: {e}"),
                    Ok(()) => format!("ngspice ended before '{}' was done", commands.first().unwrap_or(&"")),
                };
                return fail(format!("{reason}{}", errors.first().map(|e| format!(": {e}")).unwrap_or_default()));
            }
            let _ = self.transcript.write_all(&raw);
            let line = String::from_utf8_lossy(&raw).trim_end().to_string();
            if line.ends_with(&marker) && !line.contains("echo ") {
                break;
            }

            // ngspice reads the answer from stdin, where it would take our
            // marker and then wait for ever, so the run ends here
            if question_line(&line) {
                self.stop();
                return fail(asked(&line, commands, &undefined));
            }

            if let Some(number) = line.trim().strip_prefix("Netlist line no.") {
                netlist_line = Some(number.trim().trim_end_matches(':').to_string());
            }
            if let Some(name) =
                line.trim().strip_prefix("Undefined parameter [").and_then(|rest| rest.strip_suffix(']'))
            {
                undefined.push((name.to_string(), netlist_line.take()));
            }
            if line.contains("Reference value") {
                continue;
            }
            if error_line(&line) {
                errors.push(line.clone());
            }
            lines.push(line);
        }
        if let Some(first) = errors.first() {
            return fail(format!("ngspice: {first}"));
        }
        Ok(lines)
    }

    /// Runs one analysis and reads the vectors back from NAME.txt, which is
    /// removed first so that a stale table is never read.
    pub fn table(&mut self, name: &str, analysis: &str, vectors: &[String]) -> Result<Table, SpiceError> {
        let file = format!("{name}.txt");
        let path = self.folder.join(&file);
        if path.exists() {
            std::fs::remove_file(&path).map_err(|e| SpiceError(format!("{}: {e}", path.display())))?;
        }
        self.run(&[analysis, &format!("wrdata {file} {}", vectors.join(" "))])?;
        Table::read(&path)
    }

    fn stop(&mut self) {
        let _ = self.child.kill();
        let _ = self.child.wait();
    }
}

impl Drop for Session {
    fn drop(&mut self) {
        if let Some(input) = self.child.stdin.as_mut() {
            let _ = input.write_all(b"quit\n");
            let _ = input.flush();
        }
        let _ = self.child.wait();
    }
}

/// The error for a question, naming any undefined parameters that led to it.
fn asked(question: &str, commands: &[&str], undefined: &[(String, Option<String>)]) -> String {
    let place = match commands.iter().find_map(|command| command.strip_prefix("source ")) {
        Some(deck) => deck.trim().to_string(),
        None => format!("'{}'", commands.first().unwrap_or(&"")),
    };
    if undefined.is_empty() {
        return format!("ngspice asked '{}' while running {place} and was stopped", question.trim());
    }
    let names: Vec<String> = undefined
        .iter()
        .map(|(name, line)| match line {
            Some(number) => format!("{name} (netlist line {number})"),
            None => name.clone(),
        })
        .collect();
    let noun = if names.len() == 1 { "parameter" } else { "parameters" };
    format!("ngspice: undefined {noun} {} in {place}, and ngspice asked whether to run anyway", names.join(", "))
}

/// A wrdata file written with wr_singlescale and wr_vecnames: a header of
/// names, then one row per sweep point.
#[derive(Debug, Clone)]
pub struct Table {
    pub names: Vec<String>,
    pub columns: Vec<Vec<f64>>,
}

impl Table {
    pub fn parse(text: &str, source: &str) -> Result<Table, SpiceError> {
        let mut lines = text.lines().enumerate().filter(|(_, l)| !l.trim().is_empty());
        let Some((_, header)) = lines.next() else {
            return fail(format!("{source}: empty table"));
        };
        let names: Vec<String> = header.split_whitespace().map(str::to_string).collect();
        if names.is_empty() || names.iter().any(|n| n.parse::<f64>().is_ok()) {
            return fail(format!("{source}:1: no header of vector names"));
        }
        let mut columns = vec![Vec::new(); names.len()];
        for (index, line) in lines {
            let fields: Vec<&str> = line.split_whitespace().collect();
            if fields.len() != names.len() {
                return fail(format!(
                    "{source}:{}: {} values where the header names {}",
                    index + 1,
                    fields.len(),
                    names.len()
                ));
            }
            for (column, field) in columns.iter_mut().zip(&fields) {
                match field.parse::<f64>() {
                    Ok(value) if value.is_finite() => column.push(value),
                    _ => return fail(format!("{source}:{}: '{field}' is not a number", index + 1)),
                }
            }
        }
        if columns[0].len() < 2 {
            return fail(format!("{source}: fewer than two rows"));
        }
        Ok(Table { names, columns })
    }

    pub fn read(path: &Path) -> Result<Table, SpiceError> {
        let text = std::fs::read_to_string(path).map_err(|e| SpiceError(format!("{}: {e}", path.display())))?;
        Table::parse(&text, &path.display().to_string())
    }

    pub fn column(&self, name: &str) -> Result<&[f64], SpiceError> {
        self.names
            .iter()
            .position(|n| n.eq_ignore_ascii_case(name))
            .map(|i| self.columns[i].as_slice())
            .ok_or_else(|| SpiceError(format!("no column {name} among {}", self.names.join(" "))))
    }

    /// The sweep column, which must run from `from` to `to` in even steps;
    /// a sweep that stopped early fails here.
    pub fn sweep(&self, from: f64, to: f64, step: f64) -> Result<&[f64], SpiceError> {
        let x = &self.columns[0];
        let expected = ((to - from) / step).round() as usize + 1;
        let tolerance = step * 1e-3;
        if x.len() != expected || (x[0] - from).abs() > tolerance || (x[x.len() - 1] - to).abs() > tolerance {
            return fail(format!(
                "sweep of {} holds {} points from {} to {}, expected {expected} from {from} to {to}",
                self.names[0],
                x.len(),
                x[0],
                x[x.len() - 1]
            ));
        }
        Ok(x)
    }
}

/// The "name = value" lines of one bench output. Lines without " = " are
/// notes and are passed over, but a line with one must hold a number.
#[derive(Debug, Clone, PartialEq)]
pub struct Figures {
    pub source: String,
    values: BTreeMap<String, f64>,
}

impl Figures {
    pub fn parse(source: &str, text: &str, needed: &[&str]) -> Result<Figures, String> {
        let mut values = BTreeMap::new();
        for (number, line) in text.lines().enumerate() {
            let Some((name, value)) = line.split_once(" = ") else { continue };
            let name = name.trim();
            let named = !name.is_empty() && !name.contains(char::is_whitespace);
            let value = match value.trim().parse::<f64>() {
                Ok(value) if named && value.is_finite() => value,
                _ => return Err(format!("{source}:{}: garbled figure: {line}", number + 1)),
            };
            if values.insert(name.to_string(), value).is_some() {
                return Err(format!("{source}: {name} is printed twice"));
            }
        }
        for name in needed {
            if !values.contains_key(*name) {
                return Err(format!("{source}: no figure {name}"));
            }
        }
        Ok(Figures { source: source.to_string(), values })
    }

    pub fn read(path: &Path, needed: &[&str]) -> Result<Figures, String> {
        let source = path.display().to_string();
        let text = std::fs::read_to_string(path).map_err(|e| format!("{source}: {e}"))?;
        Figures::parse(&source, &text, needed)
    }

    pub fn get(&self, name: &str) -> Result<f64, String> {
        self.values.get(name).copied().ok_or_else(|| format!("{}: no figure {name}", self.source))
    }
}
