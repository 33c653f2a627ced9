use std::fmt;
use std::io::{BufRead, BufReader, Write};
use std::path::{Path, PathBuf};
use std::process::{Child, ChildStdin, ChildStdout, Command, Stdio};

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

const SPICEINIT: &str = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n";

/// One ngspice process in pipe mode, so that many sweeps share one load of
/// the models (about 6 s at every start).
pub struct Session {
    child: Child,
    input: ChildStdin,
    output: BufReader<ChildStdout>,
    folder: PathBuf,
    markers: usize,
    transcript: std::fs::File,
}

impl Session {
    /// Starts ngspice in `folder`, which holds the deck. The kit's models need
    /// ngbehavior=hsa, and table() reads the format set after the deck.
    pub fn start(folder: &Path, deck: &str) -> Result<Session, SpiceError> {
        let init = folder.join(".spiceinit");
        std::fs::write(&init, SPICEINIT).map_err(|e| SpiceError(format!("{}: {e}", init.display())))?;
        let transcript_path = folder.join("session.log");
        let transcript = std::fs::File::create(&transcript_path)
            .map_err(|e| SpiceError(format!("{}: {e}", transcript_path.display())))?;
        // stderr carries the sweep progress and must be drained with stdout,
        // or a long sweep fills the pipe and both sides wait
        let mut child = Command::new("sh")
            .arg("-c")
            .arg("exec ngspice -p 2>&1")
            .current_dir(folder)
            .stdin(Stdio::piped())
            .stdout(Stdio::piped())
            .spawn()
            .map_err(|e| SpiceError(format!("cannot start ngspice: {e}")))?;
        let input = child.stdin.take().expect("piped stdin");
        let output = BufReader::new(child.stdout.take().expect("piped stdout"));
        let mut session = Session { child, input, output, folder: folder.to_path_buf(), markers: 0, transcript };
        session.run(&[&format!("source {deck}"), "set wr_singlescale", "set wr_vecnames"])?;
        Ok(session)
    }

    pub fn folder(&self) -> &Path {
        &self.folder
    }

    /// Sends the commands and reads until they are done; any error line fails.
    pub fn run(&mut self, commands: &[&str]) -> Result<Vec<String>, SpiceError> {
        self.markers += 1;
        let marker = format!("@@done{}@@", self.markers);
        let mut text = String::new();
        for command in commands {
            text.push_str(command);
            text.push('\n');
        }
        text.push_str(&format!("echo {marker}\n"));
        self.input
            .write_all(text.as_bytes())
            .and_then(|_| self.input.flush())
            .map_err(|e| SpiceError(format!("ngspice stopped taking commands: {e}")))?;

        let mut lines = Vec::new();
        let mut errors = Vec::new();
        loop {
            let mut raw = Vec::new();
            let read = self
                .output
                .read_until(b'\n', &mut raw)
                .map_err(|e| SpiceError(format!("reading ngspice: {e}")))?;
            if read == 0 {
                return fail(format!(
                    "ngspice ended before '{}' was done{}",
                    commands.first().unwrap_or(&""),
                    errors.first().map(|e| format!(": {e}")).unwrap_or_default()
                ));
            }
            let _ = self.transcript.write_all(&raw);
            let line = String::from_utf8_lossy(&raw).trim_end().to_string();
            if line.ends_with(&marker) && !line.contains("echo ") {
                break;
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
}

impl Drop for Session {
    fn drop(&mut self) {
        let _ = self.input.write_all(b"quit\n");
        let _ = self.input.flush();
        let _ = self.child.wait();
    }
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

/// Figures printed as "name = value", in the order given.
pub fn figures(text: &str) -> Vec<(String, f64)> {
    text.lines()
        .filter_map(|line| {
            let (name, value) = line.split_once(" = ")?;
            let name = name.trim();
            if name.is_empty() || name.contains(char::is_whitespace) {
                return None;
            }
            Some((name.to_string(), value.trim().parse::<f64>().ok()?))
        })
        .collect()
}
