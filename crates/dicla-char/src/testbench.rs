// The levels bench's testbench: one cell wired to ideal rails and vector-driven inputs

use crate::cells::{identifier, Cell, Swing};
use crate::error::{fail, read, LevelsError};
use crate::verilog::{bits, Model};
use std::collections::HashSet;
use std::path::{Path, PathBuf};

/// Supply ports and the testbench nodes they are tied to
pub const RAILS: [(&str, &str); 4] = [("Vd1", "vd1"), ("Vs1", "vs1"), ("Vd2", "vd2"), ("Vs2", "vs2")];

/// vdd, vs2 and vd2 of one corner
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Rails {
    pub vdd: f64,
    pub vs2: f64,
    pub vd2: f64,
}

impl Rails {
    pub fn check(&self) -> Result<(), LevelsError> {
        let Rails { vdd, vs2, vd2 } = *self;
        if !(vdd > 0.0 && vs2 > 0.0 && vs2 < vd2 && vd2 < vdd) {
            return fail(format!("rails vs2 {vs2} V and vd2 {vd2} V must lie in that order inside 0 to vdd {vdd} V"));
        }
        Ok(())
    }
}

#[derive(Debug, Clone)]
pub struct Bench {
    pub cell: Cell,
    pub model: Model,
    pub netlist: PathBuf,
    /// the subcircuit's ports as the netlist spells them
    pub ports: Vec<String>,
}

impl Bench {
    /// Holds the cell list, the Verilog model and the netlist's ports against each other.
    pub fn new(cell: Cell, model: Model, netlist: &Path) -> Result<Bench, LevelsError> {
        let source = netlist.display().to_string();
        let netlist = std::fs::canonicalize(netlist).map_err(|e| LevelsError(format!("{source}: {e}")))?;
        let ports = subckt_ports(&read(&netlist)?, &cell.name, &source)?;

        // cell list against the model
        if model.module != cell.name {
            return fail(format!("the Verilog module is {}, the cell {}", model.module, cell.name));
        }
        for input in &cell.inner_inputs {
            if !model.inputs.contains(input) {
                return fail(format!("inner input {input} of {} is not an input of the Verilog model", cell.name));
            }
        }
        for (output, _) in &cell.outputs {
            if !model.outputs.contains(output) {
                return fail(format!("output {output} of {} is not an output of the Verilog model", cell.name));
            }
        }
        for output in &model.outputs {
            if !cell.outputs.iter().any(|(o, _)| o == output) {
                return fail(format!("output {output} of the Verilog model has no swing in the cell description"));
            }
        }

        // netlist ports against the model and the rails
        let mut seen = HashSet::new();
        for port in &ports {
            let known = model.inputs.iter().chain(&model.outputs).any(|n| n.eq_ignore_ascii_case(port))
                || RAILS.iter().any(|(r, _)| r.eq_ignore_ascii_case(port));
            if !known {
                let name = &cell.name;
                return fail(format!("{source}: port {port} of {name} is neither a pin of the Verilog model nor a rail"));
            }
            if !seen.insert(port.to_ascii_lowercase()) {
                return fail(format!("{source}: port {port} of {} is listed twice", cell.name));
            }
        }
        let wanted = model.inputs.iter().chain(&model.outputs).map(String::as_str).chain(RAILS.iter().map(|r| r.0));
        for name in wanted {
            if !seen.contains(&name.to_ascii_lowercase()) {
                return fail(format!("{source}: .subckt {} has no port {name}", cell.name));
            }
        }
        Ok(Bench { cell, model, netlist, ports })
    }

    pub fn vectors(&self) -> usize {
        1 << self.model.inputs.len()
    }

    pub fn swing(&self, output: &str) -> Swing {
        self.cell.outputs.iter().find(|(o, _)| o == output).expect("checked in new").1
    }

    /// Outputs first, then the stage nodes inside the instance
    pub fn probes(&self) -> Vec<String> {
        let outputs = self.model.outputs.iter().map(|o| format!("v({})", o.to_ascii_lowercase()));
        outputs.chain(self.stage_probes()).collect()
    }

    pub fn stage_probes(&self) -> Vec<String> {
        self.cell.nodes.iter().map(|n| format!("v(xdut.{})", n.to_ascii_lowercase())).collect()
    }

    /// Inner inputs of a vector at 0 and at 1
    pub fn inner_bits(&self, index: usize) -> (usize, usize) {
        let bits = bits(index, self.model.inputs.len());
        let mut counts = (0, 0);
        for (input, bit) in self.model.inputs.iter().zip(bits) {
            if self.cell.inner_inputs.contains(input) {
                if bit {
                    counts.1 += 1;
                } else {
                    counts.0 += 1;
                }
            }
        }
        counts
    }

    pub fn deck(&self, corner: &str, header: &Path) -> String {
        let count = self.model.inputs.len();
        let mut sources = String::new();
        for (i, input) in self.model.inputs.iter().enumerate() {
            let weight = 1usize << (count - 1 - i);
            // The vector source steps by whole numbers, so the half keeps
            // each bit clear of the floor's edges.
            let bit = format!(
                "(floor((v(levels_vector) + 0.5) / {weight}) - 2 * floor((v(levels_vector) + 0.5) / {}))",
                2 * weight
            );
            let node = input.to_ascii_lowercase();
            if self.cell.inner_inputs.contains(input) {
                sources.push_str(&format!(
                    "Bin_{node} {node} 0 V = v(levels_lo) + {bit} * (v(levels_hi) - v(levels_lo))\n"
                ));
            } else {
                sources.push_str(&format!("Bin_{node} {node} 0 V = {bit} * v(vd1)\n"));
            }
        }
        let nodes: Vec<String> = self
            .ports
            .iter()
            .map(|p| {
                RAILS
                    .iter()
                    .find(|(r, _)| r.eq_ignore_ascii_case(p))
                    .map(|(_, node)| node.to_string())
                    .unwrap_or_else(|| p.to_ascii_lowercase())
            })
            .collect();
        format!(
            "Output levels and noise margins of {cell} at {corner}
.include {header}
.csparam levels_vdd={{vdd}} levels_vs2={{vs2}} levels_vd2={{vd2}}
.include {netlist}

* rails
Vd1 vd1 0 {{vdd}}
Vs1 vs1 0 0
Vd2 vd2 0 {{vd2}}
Vs2 vs2 0 {{vs2}}

* Inputs follow the bits of levels_vector, the first input the most
* significant. Inner inputs sit at levels_lo or levels_hi, the others at 0 or
* vdd. The ramps replace the PWL of levels_lo and levels_hi.
Vlevels_lo levels_lo 0 dc {{vs2}} pwl(0 {{vs2}} 1 {{vs2}})
Vlevels_hi levels_hi 0 dc {{vd2}} pwl(0 {{vd2}} 1 {{vd2}})
Vlevels_vector levels_vector 0 0
{sources}Xdut {ports} {cell}
.end
",
            cell = self.cell.name,
            header = header.display(),
            netlist = self.netlist.display(),
            ports = nodes.join(" "),
        )
    }
}


/// Ports of `.subckt CELL`, continuation lines joined
pub fn subckt_ports(text: &str, cell: &str, source: &str) -> Result<Vec<String>, LevelsError> {
    let mut logical: Vec<String> = Vec::new();
    for line in text.lines() {
        match line.trim_start().strip_prefix('+') {
            Some(rest) if !logical.is_empty() => {
                let last = logical.last_mut().expect("not empty");
                last.push(' ');
                last.push_str(rest);
            }
            _ => logical.push(line.to_string()),
        }
    }
    let mut found = logical.iter().filter_map(|line| {
        let mut words = line.split_whitespace();
        let keyword = words.next()?;
        let name = words.next()?;
        let ports = words.take_while(|w| !w.contains('=') && !w.eq_ignore_ascii_case("params:"));
        (keyword.eq_ignore_ascii_case(".subckt") && name.eq_ignore_ascii_case(cell))
            .then(|| ports.map(str::to_string).collect::<Vec<_>>())
    });
    let ports = found.next().ok_or_else(|| LevelsError(format!("{source}: no .subckt {cell}")))?;
    if found.next().is_some() {
        return fail(format!("{source}: .subckt {cell} is defined twice"));
    }
    if ports.is_empty() {
        return fail(format!("{source}: .subckt {cell} has no ports"));
    }
    Ok(ports)
}

/// Lower-case names set by the `.param` lines of a deck
pub fn param_names(text: &str) -> HashSet<String> {
    let mut names = HashSet::new();
    let mut in_param = false;
    for line in text.lines() {
        let line = line.trim();
        let body = if let Some(rest) = line.strip_prefix('+') {
            if !in_param {
                continue;
            }
            rest
        } else {
            let mut words = line.splitn(2, char::is_whitespace);
            in_param = words.next().is_some_and(|w| w.eq_ignore_ascii_case(".param"));
            if !in_param {
                continue;
            }
            words.next().unwrap_or("")
        };
        // each name stands just before an =
        let spaced = body.replace('=', " = ");
        let words: Vec<&str> = spaced.split_whitespace().collect();
        for pair in words.windows(2) {
            if pair[1] == "=" && identifier(pair[0]) {
                names.insert(pair[0].to_ascii_lowercase());
            }
        }
    }
    names
}
