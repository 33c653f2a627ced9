// Reader of one corner's log of the corner-delay bench: arcs, levels, energy

use crate::arcdeck::{Dut, Levels, LOADS};
use crate::error::{fail, DelaysError};
use crate::levels::{pick_greatest, pick_least};
use crate::spice::error_line;
use crate::verilog::{bits, vector_name};
use crate::walk::{cube_walk, flipped_bit};
use std::collections::BTreeMap;

/// Largest distance of an output's level from its rail, % of its swing
pub const LEVEL_LIMIT_PCT: f64 = 5.0;

/// One input edge that toggles one output, at one side state
#[derive(Debug, Clone, PartialEq)]
pub struct Arc {
    pub input: String,
    pub input_rises: bool,
    pub output: String,
    pub output_rises: bool,
    /// the vector before the edge, the inputs' bits in declaration order
    pub from: String,
    /// input's mid-swing crossing to the output's last one, s
    pub delay: f64,
}

impl Arc {
    pub fn describe(&self) -> String {
        let edge = |rises: bool| if rises { "rise" } else { "fall" };
        format!(
            "{} {} to {} {} from {}",
            self.input,
            edge(self.input_rises),
            self.output,
            edge(self.output_rises),
            self.from
        )
    }
}

/// One instance of a cell at one load over its walk
#[derive(Debug, Clone, PartialEq)]
pub struct Instance {
    pub label: String,
    pub load: String,
    pub arcs: Vec<Arc>,
    /// arcs whose output did not cross, or was wrong before or after the edge
    pub unmeasured: Vec<String>,
    /// levels farther than LEVEL_LIMIT_PCT from their rail at a step's end
    pub wrong_levels: Vec<String>,
    /// outputs that should hold but crossed mid-swing within a step
    pub glitches: usize,
    /// charge from Vd1 and Vd2 counted at vdd, per step of the walk, J
    pub energy: f64,
    /// vdd x (I(Vd1) + I(Vd2)), mean over the input vectors, W
    pub static_power: f64,
}

/// The greatest of `values` by `key`, the first of equals, by the levels
/// bench's own pick
pub fn greatest<T>(values: impl IntoIterator<Item = T>, key: impl Fn(&T) -> f64) -> Option<T> {
    let mut kept = None;
    for value in values {
        pick_greatest(&mut kept, key(&value), value);
    }
    kept.map(|(_, v)| v)
}

/// The least of `values` by `key`, the first of equals
pub fn least<T>(values: impl IntoIterator<Item = T>, key: impl Fn(&T) -> f64) -> Option<T> {
    let mut kept = None;
    for value in values {
        pick_least(&mut kept, key(&value), value);
    }
    kept.map(|(_, v)| v)
}

impl Instance {
    /// The slowest arc
    pub fn worst(&self) -> Option<&Arc> {
        greatest(&self.arcs, |a| a.delay)
    }
}

/// One corner's log, read
#[derive(Debug, Clone, PartialEq)]
pub struct CornerRun {
    pub corner: String,
    pub levels: Levels,
    /// each cell's fanout pin and its input capacitance, F
    pub caps: Vec<(String, String, f64)>,
    pub instances: Vec<Instance>,
}

impl CornerRun {
    pub fn instance(&self, label: &str, load: &str) -> Option<&Instance> {
        self.instances.iter().find(|i| i.label == label && i.load == load)
    }
}

fn number(word: &str, line: &str, source: &str) -> Result<f64, DelaysError> {
    word.parse::<f64>()
        .ok()
        .filter(|v| v.is_finite())
        .ok_or_else(|| DelaysError(format!("{source}: garbled figure '{word}' in: {line}")))
}

fn count(word: &str, line: &str, source: &str) -> Result<usize, DelaysError> {
    let value = number(word, line, source)?;
    if value < 0.0 || value.fract() != 0.0 {
        return fail(format!("{source}: '{word}' is not a count in: {line}"));
    }
    Ok(value as usize)
}

#[derive(Default)]
struct Raw {
    steps: BTreeMap<usize, (usize, usize, f64)>,
    outputs: BTreeMap<(usize, String), (usize, f64, f64)>,
    charge: Option<[f64; 4]>,
    static_power: Option<f64>,
}

/// Reads the log of one corner's deck. Any simulator error, unknown
/// instance, repeated or garbled line, or step, output, charge, power or
/// capacitance left out fails the read.
pub fn read_log(
    text: &str,
    source: &str,
    corner: &str,
    duts: &[&Dut],
    levels: Levels,
) -> Result<CornerRun, DelaysError> {
    let mut raw: BTreeMap<String, Raw> = BTreeMap::new();
    for dut in duts {
        for load in LOADS {
            raw.insert(dut.instance(load), Raw::default());
        }
    }
    let mut caps: Vec<(String, String, f64)> = Vec::new();
    let mut ended = false;
    for line in text.lines() {
        if error_line(line) {
            return fail(format!("{source}: the simulator reported: {line}"));
        }
        let words: Vec<&str> = line.split_whitespace().collect();
        let Some(&keyword) = words.first() else { continue };
        let expected = match keyword {
            "STEP" => 6,
            "OUT" => 7,
            "CHARGE" => 6,
            "STATIC" => 3,
            "CAP" => 4,
            "END" => 1,
            _ => continue,
        };
        if words.len() != expected {
            return fail(format!("{source}: garbled line: {line}"));
        }
        if keyword == "END" {
            if ended {
                return fail(format!("{source}: END is printed twice"));
            }
            ended = true;
            continue;
        }
        if keyword == "CAP" {
            let Some(dut) = duts.iter().find(|d| d.label == words[1] && d.fanout() == words[2]) else {
                return fail(format!("{source}: no cell {} with fanout pin {}: {line}", words[1], words[2]));
            };
            if caps.iter().any(|c| c.0 == dut.label) {
                return fail(format!("{source}: repeated line: {line}"));
            }
            let cap = number(words[3], line, source)?;
            if cap <= 0.0 {
                return fail(format!("{source}: an input capacitance of {cap} F: {line}"));
            }
            caps.push((dut.label.clone(), dut.fanout().to_string(), cap));
            continue;
        }
        let Some(entry) = raw.get_mut(words[1]) else {
            return fail(format!("{source}: unknown instance in: {line}"));
        };
        let repeated = match keyword {
            "STEP" => {
                let k = count(words[2], line, source)?;
                let value =
                    (count(words[3], line, source)?, count(words[4], line, source)?, number(words[5], line, source)?);
                entry.steps.insert(k, value).is_some()
            }
            "OUT" => {
                let k = count(words[2], line, source)?;
                let value =
                    (count(words[4], line, source)?, number(words[5], line, source)?, number(words[6], line, source)?);
                entry.outputs.insert((k, words[3].to_string()), value).is_some()
            }
            "CHARGE" => {
                let mut charge = [0.0; 4];
                for (slot, word) in charge.iter_mut().zip(&words[2..]) {
                    *slot = number(word, line, source)?;
                }
                entry.charge.replace(charge).is_some()
            }
            _ => entry.static_power.replace(number(words[2], line, source)?).is_some(),
        };
        if repeated {
            return fail(format!("{source}: repeated line: {line}"));
        }
    }
    if !ended {
        return fail(format!("{source}: no END line, so the run did not finish"));
    }
    for dut in duts {
        if !caps.iter().any(|c| c.0 == dut.label) {
            return fail(format!("{source}: no input capacitance of {}", dut.label));
        }
    }

    let mut instances = Vec::new();
    for dut in duts {
        for load in LOADS {
            let name = dut.instance(load);
            let entry = raw.remove(&name).expect("made above");
            instances.push(instance(dut, load, &entry, levels, &format!("{source}: {name}"))?);
        }
    }
    Ok(CornerRun { corner: corner.to_string(), levels, caps, instances })
}

fn instance(dut: &Dut, load: &str, raw: &Raw, levels: Levels, at: &str) -> Result<Instance, DelaysError> {
    let inputs = dut.model.inputs.len();
    let walk = cube_walk(inputs);
    let steps = dut.steps();
    let (low, high) = levels.of(dut.swing);
    let swing = high - low;

    // every step and every output of it, the walk's own vectors
    if let Some((&k, _)) = raw.steps.iter().find(|(&k, _)| k > steps) {
        return fail(format!("{at}: step {k} is past the walk's {steps}"));
    }
    for k in 0..=steps {
        let Some(&(vector, _, _)) = raw.steps.get(&k) else {
            return fail(format!("{at}: step {k} is missing"));
        };
        if vector != walk[k] {
            return fail(format!("{at}: step {k} gives vector {vector}, where the walk has {}", walk[k]));
        }
        for output in &dut.model.outputs {
            if !raw.outputs.contains_key(&(k, output.clone())) {
                return fail(format!("{at}: output {output} at step {k} is missing"));
            }
        }
    }
    if raw.outputs.len() != (steps + 1) * dut.model.outputs.len() {
        return fail(format!("{at}: an output line names no output of the model"));
    }
    let Some(charge) = raw.charge else {
        return fail(format!("{at}: no charge over the walk"));
    };
    let Some(static_power) = raw.static_power else {
        return fail(format!("{at}: no static power"));
    };

    // levels at each step's end, against the model
    let expected: Vec<Vec<bool>> = walk.iter().map(|&v| dut.model.outputs_of(&bits(v, inputs))).collect();
    let mut right = vec![vec![true; dut.model.outputs.len()]; steps + 1];
    let mut wrong_levels = Vec::new();
    for k in 0..=steps {
        for (o, output) in dut.model.outputs.iter().enumerate() {
            let level = raw.outputs[&(k, output.clone())].2;
            let away = if expected[k][o] { high - level } else { level - low };
            let pct = 100.0 * away / swing;
            if pct > LEVEL_LIMIT_PCT {
                right[k][o] = false;
                wrong_levels.push(format!(
                    "{output} at step {k}, vector {}: {level:.4} V, {pct:.2}% of the swing from its rail (limit {LEVEL_LIMIT_PCT}%)",
                    vector_name(walk[k], inputs)
                ));
            }
        }
    }

    let mut arcs = Vec::new();
    let mut unmeasured = Vec::new();
    let mut glitches = 0;
    for k in 1..=steps {
        let (from, to) = (walk[k - 1], walk[k]);
        let bit = flipped_bit(from, to).expect("the walk flips one input a step");
        let input = &dut.model.inputs[inputs - 1 - bit];
        let (_, crossed, tin) = raw.steps[&k];
        if crossed == 0 {
            return fail(format!("{at}: input {input} did not cross mid-swing at step {k}"));
        }
        for (o, output) in dut.model.outputs.iter().enumerate() {
            let (crossings, tout, _) = raw.outputs[&(k, output.clone())];
            let toggles = expected[k - 1][o] != expected[k][o];
            if !toggles {
                if crossings > 0 {
                    glitches += 1;
                }
                continue;
            }
            let arc = Arc {
                input: input.clone(),
                input_rises: to & (1 << bit) != 0,
                output: output.clone(),
                output_rises: expected[k][o],
                from: vector_name(from, inputs),
                delay: tout - tin,
            };
            if crossings == 0 || !right[k - 1][o] || !right[k][o] {
                unmeasured.push(format!("{} at step {k}", arc.describe()));
                continue;
            }
            if arc.delay <= 0.0 {
                return fail(format!("{at}: {} at step {k} has a delay of {:e} s", arc.describe(), arc.delay));
            }
            arcs.push(arc);
        }
    }
    let energy = -levels.vdd * (charge[0] + charge[2]) / steps as f64;
    Ok(Instance {
        label: dut.label.clone(),
        load: load.to_string(),
        arcs,
        unmeasured,
        wrong_levels,
        glitches,
        energy,
        static_power,
    })
}
