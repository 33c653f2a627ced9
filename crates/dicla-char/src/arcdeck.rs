// The corner-delay bench's decks: every input edge of each cell at every side
// state, at 10 fF and at a fanout of four, one ngspice run a group of cells a
// corner

use crate::error::{fail, DelaysError};
use crate::testbench::subckt_ports;
use crate::verilog::Model;
use crate::walk::cube_walk;
use serde::Deserialize;
use std::path::{Path, PathBuf};

/// Swing of a cell's inputs and outputs alike
#[derive(Debug, Clone, Copy, PartialEq, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Swing {
    /// Vs2 to Vd2
    Inner,
    /// 0 V to vdd
    Full,
}

/// The two loads on every output
pub const LOADS: [&str; 2] = ["10f", "fo4"];

/// The fixed output load, in F
pub const FIXED_LOAD: f64 = 10e-15;

/// One cell of the bench, as its list names it
#[derive(Debug, Clone)]
pub struct Dut {
    /// name in the figures, such as kit_fa_2
    pub label: String,
    /// the subcircuit
    pub cell: String,
    pub model: Model,
    pub swing: Swing,
    /// cells of one group share a deck; a group's transient lasts as long
    /// as its longest walk, so short walks are kept apart from long ones
    pub group: String,
    /// the subcircuit's ports as the netlist spells them
    pub ports: Vec<String>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct DutList {
    dut: Vec<Entry>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct Entry {
    label: String,
    cell: String,
    model: PathBuf,
    swing: Swing,
    group: String,
}

/// vdd, vs2 and vd2 of a corner, from its final.spice
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Levels {
    pub vdd: f64,
    pub vs2: f64,
    pub vd2: f64,
}

impl Levels {
    /// Low and high level of a swing
    pub fn of(&self, swing: Swing) -> (f64, f64) {
        match swing {
            Swing::Inner => (self.vs2, self.vd2),
            Swing::Full => (0.0, self.vdd),
        }
    }

    /// Reads `.param vdd=X` and `.param vs2=X vd2=Y` from a corner file
    /// written by the rails bench; each must be given once.
    pub fn parse(text: &str, source: &str) -> Result<Levels, DelaysError> {
        let mut found: [Option<f64>; 3] = [None; 3];
        for line in text.lines() {
            let mut words = line.split_whitespace();
            if !words.next().is_some_and(|w| w.eq_ignore_ascii_case(".param")) {
                continue;
            }
            for word in words {
                let Some((name, value)) = word.split_once('=') else {
                    return fail(format!("{source}: cannot read '{word}' in '{line}'"));
                };
                let index = match name.to_ascii_lowercase().as_str() {
                    "vdd" => 0,
                    "vs2" => 1,
                    "vd2" => 2,
                    _ => continue,
                };
                let value: f64 = value
                    .parse()
                    .ok()
                    .filter(|v: &f64| v.is_finite())
                    .ok_or_else(|| DelaysError(format!("{source}: {name} is not a number in '{line}'")))?;
                if found[index].replace(value).is_some() {
                    return fail(format!("{source}: {name} is set twice"));
                }
            }
        }
        let [Some(vdd), Some(vs2), Some(vd2)] = found else {
            return fail(format!("{source}: needs .param vdd, vs2 and vd2"));
        };
        if !(vs2 >= 0.0 && vs2 < vd2 && vd2 <= vdd) {
            return fail(format!(
                "{source}: vs2 {vs2} V and vd2 {vd2} V must lie in that order within 0 V and vdd {vdd} V"
            ));
        }
        Ok(Levels { vdd, vs2, vd2 })
    }
}

/// Rail node of a supply port: the template's four rails, and the kit's own
/// supply and body names
fn rail(port: &str) -> Option<&'static str> {
    match port.to_ascii_lowercase().as_str() {
        "vd1" | "vpwr" | "vpb" => Some("vd1"),
        "vs1" | "vgnd" | "vnb" => Some("vs1"),
        "vd2" => Some("vd2"),
        "vs2" => Some("vs2"),
        _ => None,
    }
}

fn name_ok(text: &str) -> bool {
    let mut chars = text.chars();
    chars.next().is_some_and(|c| c.is_ascii_alphabetic()) && chars.all(|c| c.is_ascii_alphanumeric() || c == '_')
}

/// Reads the cell list and finds each cell in exactly one of the netlists.
/// `root` is the folder that the models' paths start from.
pub fn read_duts(list: &Path, root: &Path, netlists: &[PathBuf]) -> Result<Vec<Dut>, DelaysError> {
    let source = list.display().to_string();
    let text = std::fs::read_to_string(list).map_err(|e| DelaysError(format!("{source}: {e}")))?;
    let parsed: DutList =
        toml::from_str(&text).map_err(|e| DelaysError(format!("{source}: {}", e.message().trim())))?;
    let mut texts = Vec::new();
    for netlist in netlists {
        let text = std::fs::read_to_string(netlist).map_err(|e| DelaysError(format!("{}: {e}", netlist.display())))?;
        texts.push((netlist.display().to_string(), text));
    }
    let mut duts: Vec<Dut> = Vec::new();
    for entry in parsed.dut {
        if !name_ok(&entry.label) || duts.iter().any(|d| d.label == entry.label) {
            return fail(format!("{source}: label '{}' is not a name or is used twice", entry.label));
        }
        let model = Model::read(&root.join(&entry.model)).map_err(|e| DelaysError(e.0))?;
        let holders: Vec<&(String, String)> =
            texts.iter().filter(|(_, text)| text.lines().any(|l| subckt_named(l, &entry.cell))).collect();
        let [(netlist, text)] = holders.as_slice() else {
            return fail(format!("{source}: {} netlists define .subckt {}, where one must", holders.len(), entry.cell));
        };
        let ports = subckt_ports(text, &entry.cell, netlist).map_err(|e| DelaysError(e.0))?;
        let dut = Dut { label: entry.label, cell: entry.cell, model, swing: entry.swing, group: entry.group, ports };
        dut.check(netlist)?;
        duts.push(dut);
    }
    if duts.is_empty() {
        return fail(format!("{source}: lists no cell"));
    }
    Ok(duts)
}

fn subckt_named(line: &str, cell: &str) -> bool {
    let mut words = line.split_whitespace();
    words.next().is_some_and(|w| w.eq_ignore_ascii_case(".subckt"))
        && words.next().is_some_and(|w| w.eq_ignore_ascii_case(cell))
}

impl Dut {
    /// Every port is a pin of the model or a rail, every pin is a port, Vd1
    /// and Vs1 are reached, and the group is a name.
    fn check(&self, netlist: &str) -> Result<(), DelaysError> {
        let Dut { label, cell, model, .. } = self;
        for port in &self.ports {
            let pin = model.inputs.iter().chain(&model.outputs).any(|p| p.eq_ignore_ascii_case(port));
            if !pin && rail(port).is_none() {
                return fail(format!(
                    "{netlist}: port {port} of {cell} is neither a pin of {label}'s model nor a rail"
                ));
            }
        }
        for pin in model.inputs.iter().chain(&model.outputs) {
            if !self.ports.iter().any(|p| p.eq_ignore_ascii_case(pin)) {
                return fail(format!("{netlist}: .subckt {cell} has no port {pin}"));
            }
        }
        for supply in ["vd1", "vs1"] {
            if !self.ports.iter().any(|p| rail(p) == Some(supply)) {
                return fail(format!("{netlist}: .subckt {cell} has no port on {supply}"));
            }
        }
        if !name_ok(&self.group) {
            return fail(format!("{label}: group '{}' is not a name", self.group));
        }
        if model.inputs.len() > 8 {
            return fail(format!("{label}: {} inputs are more than the bench walks", model.inputs.len()));
        }
        Ok(())
    }

    /// The walk's steps: every input edge at every side state
    pub fn steps(&self) -> usize {
        self.model.inputs.len() << self.model.inputs.len()
    }

    /// Weight of input i, the first input the most significant
    pub fn weight(&self, input: usize) -> usize {
        1 << (self.model.inputs.len() - 1 - input)
    }

    /// The pin whose input capacitance, times four, loads each output at a
    /// fanout of four: the first input, which the walk's first two steps
    /// take up and down with every other input low
    pub fn fanout(&self) -> &str {
        &self.model.inputs[0]
    }

    pub fn instance(&self, load: &str) -> String {
        format!("{}_{load}", self.label)
    }

    /// Instance line with the inputs on `inputs(i)`, the outputs on
    /// PREFIX_OUTPUT and the rails on `rails(node)`
    fn instance_line(&self, name: &str, inputs: impl Fn(usize) -> String, rails: impl Fn(&str) -> String) -> String {
        let nodes: Vec<String> = self
            .ports
            .iter()
            .map(|port| {
                if let Some(i) = self.model.inputs.iter().position(|p| p.eq_ignore_ascii_case(port)) {
                    inputs(i)
                } else if self.model.outputs.iter().any(|p| p.eq_ignore_ascii_case(port)) {
                    format!("{name}_{}", port.to_ascii_lowercase())
                } else {
                    rails(rail(port).expect("checked on reading"))
                }
            })
            .collect();
        format!("X{name} {} {}\n", nodes.join(" "), self.cell)
    }
}

/// A time in ps, rounded to 1 fs
fn seconds(value: f64) -> String {
    format!("{}p", (value * 1e15).round() / 1e3)
}

/// A capacitance in fF, rounded to 1 aF
fn farads(value: f64) -> String {
    format!("{}f", (value * 1e18).round() / 1e3)
}

/// The deck of one group at one corner. `corner` is the rails bench's
/// final.spice of that corner, `netlists` the files that hold the cells, and
/// `window` the time given to each step of a walk, in s.
pub fn deck(duts: &[&Dut], corner: &Path, levels: Levels, netlists: &[PathBuf], window: f64) -> String {
    let edge = 100e-12;
    let longest = duts.iter().map(|d| d.steps()).max().expect("at least one cell");
    let stop = (longest + 1) as f64 * window;
    let mut text = String::from("Corner-delay bench: every input edge of each cell at 10 fF and at a fanout of four\n");
    text.push_str("* Written by dicla delays. All rails are ideal sources.\n");
    text.push_str(&format!(".include {}\n", corner.display()));
    for netlist in netlists {
        text.push_str(&format!(".include {}\n", netlist.display()));
    }
    // With ngspice's reltol of 1e-3, cmp42_qr_1's arcs at tt moved by up to
    // 40 ps between largest steps of 0.1 and 1 ns; with 1e-4 they agree
    // within 0.01 ps, and 1e-5 moves them by 2 ps more.
    text.push_str(".option reltol=1e-4\n");

    for dut in duts {
        let (low, high) = levels.of(dut.swing);
        let walk = cube_walk(dut.model.inputs.len());
        text.push_str(&format!("\n* {}: {} steps, inputs from {low} to {high} V\n", dut.label, dut.steps()));
        for (i, input) in dut.model.inputs.iter().enumerate() {
            let weight = dut.weight(i);
            let mut points = vec![format!("0 {low}")];
            let mut level = false;
            for (k, vector) in walk.iter().enumerate().skip(1) {
                let bit = vector & weight != 0;
                if bit != level {
                    let (from, to) = if bit { (low, high) } else { (high, low) };
                    let at = k as f64 * window;
                    points.push(format!("{} {from} {} {to}", seconds(at), seconds(at + edge)));
                    level = bit;
                }
            }
            let node = format!("{}_{}", dut.label, input.to_ascii_lowercase());
            text.push_str(&format!("V{node} {node} 0 dc {low} pwl({})\n", points.join(" ")));
        }
        for load in LOADS {
            let name = dut.instance(load);
            for supply in ["vd1", "vs1", "vd2", "vs2"] {
                let value = match supply {
                    "vd1" => "{vdd}",
                    "vs1" => "0",
                    "vd2" => "{vd2}",
                    _ => "{vs2}",
                };
                text.push_str(&format!("V{supply}_{name} {name}_{supply} 0 {value}\n"));
            }
            let inputs = |i: usize| format!("{}_{}", dut.label, dut.model.inputs[i].to_ascii_lowercase());
            text.push_str(&dut.instance_line(&name, inputs, |node| format!("{name}_{node}")));
            for output in &dut.model.outputs {
                let node = format!("{name}_{}", output.to_ascii_lowercase());
                text.push_str(&format!("C{node} {node} 0 {}\n", farads(FIXED_LOAD)));
            }
        }
    }

    text.push_str("\n.control\nset num_threads=1\n");
    text.push_str(&probes(duts, levels, window));
    // Only what the walks are measured by is kept, which makes each
    // vector operation of the loops below far quicker.
    let mut kept = Vec::new();
    for dut in duts {
        for input in &dut.model.inputs {
            kept.push(format!("{}_{}", dut.label, input.to_ascii_lowercase()));
        }
        for load in LOADS {
            let name = dut.instance(load);
            for output in &dut.model.outputs {
                kept.push(format!("{name}_{}", output.to_ascii_lowercase()));
            }
            for supply in ["vd1", "vs1", "vd2", "vs2"] {
                kept.push(format!("v{supply}_{name}#branch"));
            }
        }
    }
    text.push_str(&format!("\n* the walks, each step given {}\nsave {}\n", seconds(window), kept.join(" ")));
    text.push_str(&format!(
        "tran {} {}\nlet t = time\nlet n = length(t)\n\
         if t[n - 1] lt {}\n  echo ERROR the transient stopped short of its end\n  quit 1\nend\n\
         let index = vector(n)\nlet later = t[1,n - 1]\nlet before = index[0,n - 2]\n",
        seconds(window / 10.0),
        seconds(stop),
        seconds(0.999 * stop)
    ));
    for dut in duts {
        for load in LOADS {
            text.push_str(&crossings(dut, load, levels, window));
        }
    }
    text.push_str(&static_power(duts, levels));
    text.push_str("echo END\nquit 0\n.endc\n.end\n");
    text
}

/// One operating point a vector of the widest cell; each narrower cell takes
/// the vector's low bits, so it sees each of its vectors equally often.
fn static_power(duts: &[&Dut], levels: Levels) -> String {
    let widest = duts.iter().map(|d| d.model.inputs.len()).max().expect("at least one cell");
    let vectors = 1usize << widest;
    let mut text = format!("\n* static power, mean of {vectors} operating points, after the walks\n");
    for dut in duts {
        for load in LOADS {
            text.push_str(&format!("set static_{} = 0\n", dut.instance(load)));
        }
    }
    let list: Vec<String> = (0..vectors).map(|v| v.to_string()).collect();
    text.push_str(&format!("foreach vector {}\n", list.join(" ")));
    for dut in duts {
        let (low, high) = levels.of(dut.swing);
        for (i, input) in dut.model.inputs.iter().enumerate() {
            let weight = dut.weight(i);
            text.push_str(&format!(
                "  let level = {low} + ({high} - {low}) * (floor($vector / {weight}) - 2 * floor($vector / {}))\n  \
                 alter V{}_{} dc = $&level\n",
                2 * weight,
                dut.label,
                input.to_ascii_lowercase()
            ));
        }
    }
    text.push_str("  op\n");
    for dut in duts {
        for load in LOADS {
            let name = dut.instance(load);
            text.push_str(&format!(
                "  let power = $static_{name} + {} * (-i(Vvd1_{name}) - i(Vvd2_{name})) / {vectors}\n  \
                 set static_{name} = \"$&power\"\n",
                levels.vdd
            ));
        }
    }
    text.push_str("end\n");
    for dut in duts {
        for load in LOADS {
            let name = dut.instance(load);
            text.push_str(&format!("echo STATIC {name} $static_{name}\n"));
        }
    }
    text
}

/// The input capacitance of each cell's fanout pin, from the charge that its
/// source gives both instances, still at 10 fF, over the walk's first two
/// steps (the pin up, then down, every other input low), and the
/// fanout-of-four loads set to four times it before the walk starts again
fn probes(duts: &[&Dut], levels: Levels, window: f64) -> String {
    let currents: Vec<String> =
        duts.iter().map(|d| format!("v{}_{}#branch", d.label, d.fanout().to_ascii_lowercase())).collect();
    let mut text = format!(
        "\n* input capacitance of the fanout pins over the first two steps\nsave {}\ntran {} {}\n",
        currents.join(" "),
        seconds(10e-12),
        seconds(3.0 * window)
    );
    for dut in duts {
        let (low, high) = levels.of(dut.swing);
        let source = format!("V{}_{}", dut.label, dut.fanout().to_ascii_lowercase());
        text.push_str(&format!(
            "meas tran qrise integ i({source}) from={} to={}\n\
             meas tran qfall integ i({source}) from={} to={}\n\
             let cap = (abs(qrise) + abs(qfall)) / 2 / {} / {}\n\
             echo CAP {} {} $&cap\n\
             let load = 4 * cap\n",
            seconds(window),
            seconds(2.0 * window),
            seconds(2.0 * window),
            seconds(3.0 * window),
            LOADS.len(),
            high - low,
            dut.label,
            dut.fanout(),
        ));
        let name = dut.instance("fo4");
        for output in &dut.model.outputs {
            text.push_str(&format!("alter C{name}_{} = $&load\n", output.to_ascii_lowercase()));
        }
    }
    text
}

/// The walk's crossings of one instance: for each step the flipped input's
/// mid-swing crossing, and each output's count of mid-swing crossings in the
/// step, its last one and its level at the step's end
fn crossings(dut: &Dut, load: &str, levels: Levels, window: f64) -> String {
    let name = dut.instance(load);
    let (low, high) = levels.of(dut.swing);
    let mid = (low + high) / 2.0;
    let walk = cube_walk(dut.model.inputs.len());
    let steps = dut.steps();
    let values: Vec<String> = walk.iter().map(|v| v.to_string()).collect();
    let mut text = format!("\n* {name}\ncompose walk values {}\n", values.join(" "));
    for (o, output) in dut.model.outputs.iter().enumerate() {
        text.push_str(&format!(
            "let out{o} = v({name}_{})\nlet up = out{o} gt {mid}\nlet flip{o} = abs(up[1,n - 1] - up[0,n - 2])\n",
            output.to_ascii_lowercase()
        ));
    }
    text.push_str(&format!(
        "let k = 0\nwhile k le {steps}\n  let start = k * {w}\n  let end = start + {w}\n  \
         let inside = (later ge start) * (later lt end)\n  let last = floor(mean(t lt end) * n + 0.5) - 1\n  \
         let vec = walk[k]\n  let nin = 0\n  let tin = 0\n  if k gt 0\n    let flipped = abs(walk[k] - walk[k - 1])\n",
        w = seconds(window)
    ));
    let sum: Vec<String> = dut
        .model
        .inputs
        .iter()
        .enumerate()
        .map(|(i, input)| format!("(flipped eq {}) * v({}_{})", dut.weight(i), dut.label, input.to_ascii_lowercase()))
        .collect();
    text.push_str(&format!(
        "    let vin = {}\n    let upin = vin gt {mid}\n    let flipin = abs(upin[1,n - 1] - upin[0,n - 2]) * inside\n    \
         let nin = floor(mean(flipin) * (n - 1) + 0.5)\n    if nin gt 0\n      let i = vecmax(before * flipin)\n      \
         let tin = t[i] + ({mid} - vin[i]) * (t[i + 1] - t[i]) / (vin[i + 1] - vin[i]) - start\n    end\n  end\n  \
         echo STEP {name} $&k $&vec $&nin $&tin\n",
        sum.join(" + ")
    ));
    for (o, output) in dut.model.outputs.iter().enumerate() {
        text.push_str(&format!(
            "  let hits = flip{o} * inside\n  let nout = floor(mean(hits) * (n - 1) + 0.5)\n  let tout = 0\n  \
             if nout gt 0\n    let i = vecmax(before * hits)\n    \
             let tout = t[i] + ({mid} - out{o}[i]) * (t[i + 1] - t[i]) / (out{o}[i + 1] - out{o}[i]) - start\n  end\n  \
             let level = out{o}[last]\n  echo OUT {name} $&k {output} $&nout $&tout $&level\n"
        ));
    }
    text.push_str("  let k = k + 1\nend\n");
    // charge of each rail over the walk, from the first step to the end of the last
    let from = window;
    let to = (steps + 1) as f64 * window;
    for supply in ["vd1", "vs1", "vd2", "vs2"] {
        text.push_str(&format!(
            "meas tran q{supply} integ i(V{supply}_{name}) from={} to={}\n",
            seconds(from),
            seconds(to)
        ));
    }
    text.push_str(&format!("echo CHARGE {name} $&qvd1 $&qvs1 $&qvd2 $&qvs2\n"));
    text
}
