use crate::corners::{self, environment, number};
use clap::Args;
use dicla_char::law::{Drive, Floors, Rail};
use dicla_char::rails::Widths;
use dicla_char::sweep::{self, Setup, Solution, Stage};
use dicla_char::targets::DriveTable;
use dicla_char::Corner;
use std::path::PathBuf;

#[derive(Args)]
pub struct RailsArgs {
    /// netlist holding the cell's subcircuit (schematic or extracted)
    #[arg(long)]
    netlist: PathBuf,
    #[arg(long, default_value = "fa_qr_1")]
    cell: String,
    /// logic-stage outputs inside the cell, probed for the transfers
    #[arg(long, value_delimiter = ',', default_value = "cob,sb")]
    outputs: Vec<String>,
    /// extra .param line, such as a size of a parametrised netlist
    #[arg(long = "param", value_name = "NAME=VALUE")]
    params: Vec<String>,
    /// least Ion/Ioff of each device type
    #[arg(long)]
    ratio: f64,
    /// least noise margin, in percent of the swing
    #[arg(long, default_value_t = 13.0)]
    margin_pct: f64,
    /// millivolts added to each margin's demand for extraction and mismatch
    #[arg(long)]
    guard_mv: f64,
    /// the tt window's drive currents and fa_2's worst arc at every corner
    #[arg(long)]
    targets: PathBuf,
    /// width of one series hvt PMOS of the logic stage, all fingers, um
    #[arg(long)]
    pullup_width: f64,
    /// width of one series NMOS of the logic stage, all fingers, um
    #[arg(long)]
    pulldown_width: f64,
    #[arg(long, default_value = "build/rails")]
    out: PathBuf,
    /// ngspice processes at once
    #[arg(long, default_value_t = 2)]
    jobs: usize,
    /// corners by name (tt, ss_hot, ss_cold, ff, ff_hot, fs_hot, fs_cold,
    /// sf_hot, sf_cold), or "signoff" for the corner that signoff sets in the
    /// environment, whose vd2 and vs2 are then compared with the solution
    #[arg(required = true)]
    corners: Vec<String>,
}

struct Job {
    setup: Setup,
    configured: Option<(f64, f64)>,
}

fn job(name: &str, args: &RailsArgs, table: &DriveTable, pdk_root: &str) -> Result<Job, String> {
    let (corner, header, folder, configured) = if name == "signoff" {
        let name = environment("SIGNOFF_CORNER")?;
        let corner =
            Corner::new(&name, &environment("SIGNOFF_PROCESS")?, number("SIGNOFF_VDD")?, number("SIGNOFF_TEMP")?)?;
        let path = environment("SIGNOFF_HEADER")?;
        let header = std::fs::read_to_string(&path).map_err(|e| format!("{path}: {e}"))?;
        let configured = (number("SIGNOFF_VS2")?, number("SIGNOFF_VD2")?);
        (corner, Some(header), args.out.join(&name), Some(configured))
    } else {
        (Corner::named(name)?, None, args.out.join(name), None)
    };

    // signoff's corners take the targets of the bench's corner at the same process, supply and temperature
    let known = corner.known().ok_or_else(|| {
        format!(
            "corner {} ({}, {} V, {} C) is none of the rails bench's corners",
            corner.name, corner.process, corner.vdd, corner.temp
        )
    })?;
    let targets = table.targets(known).map_err(|e| e.0)?;
    let floors = Floors {
        ratio: args.ratio,
        margin: args.margin_pct / 100.0,
        guard: args.guard_mv / 1e3,
        targets: Some(targets),
    };
    let scale = table.scale(known).map_err(|e| e.0)?;
    let setup = Setup { corner, header, pdk_root: pdk_root.to_string(), floors, scale, folder };
    Ok(Job { setup, configured })
}

pub fn run(args: &RailsArgs) -> Result<(), String> {
    let pdk_root = environment("PDK_ROOT")?;
    let mut params = Vec::new();
    for param in &args.params {
        let (name, value) = param.split_once('=').ok_or_else(|| format!("--param {param} is not NAME=VALUE"))?;
        params.push((name.trim().to_string(), value.trim().to_string()));
    }
    let stage = Stage {
        netlist: args.netlist.clone(),
        cell: args.cell.clone(),
        params,
        outputs: args.outputs.clone(),
        widths: Widths { pullup: args.pullup_width, pulldown: args.pulldown_width },
    };
    if !(stage.widths.pullup > 0.0 && stage.widths.pulldown > 0.0) {
        return Err("device widths must be positive".into());
    }
    let table = DriveTable::read(&args.targets).map_err(|e| e.0)?;
    let jobs: Vec<Job> = args.corners.iter().map(|c| job(c, args, &table, &pdk_root)).collect::<Result<_, _>>()?;

    // corners in parallel, at most `jobs` ngspice processes at once
    let results: Vec<Result<Solution, String>> = corners::each(&jobs, args.jobs, |job| {
        sweep::solve(&job.setup, &stage).map_err(|e| format!("{}: {e}", job.setup.corner.name))
    });

    let several = jobs.len() > 1;
    let mut failures = Vec::new();
    let mut least = Least::default();
    for (job, result) in jobs.iter().zip(results) {
        let name = &job.setup.corner.name;
        let solution = match result {
            Ok(solution) => solution,
            Err(message) => {
                println!("ERROR {message}");
                failures.push(message);
                continue;
            }
        };
        let suffix = if several { format!("_{name}") } else { String::new() };
        for line in describe(&job.setup, &solution) {
            println!("{line}");
        }
        for (figure, value) in solution.figures(&suffix) {
            println!("{figure} = {value:.6}");
        }
        if let Some((vs2, vd2)) = job.configured {
            println!("vs2_error_mv{suffix} = {:.3}", 1e3 * (vs2 - solution.law.pair.vs2));
            println!("vd2_error_mv{suffix} = {:.3}", 1e3 * (vd2 - solution.law.pair.vd2));
        }
        least.add(name, &solution);
    }
    if several && failures.is_empty() {
        for line in least.lines() {
            println!("{line}");
        }
    }
    if failures.is_empty() {
        Ok(())
    } else {
        Err(format!("{} of {} corners failed", failures.len(), jobs.len()))
    }
}

/// Comment lines of one corner: the pair, what binds each rail, and every floor against its figure
fn describe(setup: &Setup, solution: &Solution) -> Vec<String> {
    let (c, law, floors) = (&setup.corner, &solution.law, &setup.floors);
    let (pair, ratio_pair) = (law.pair, law.ratio_pair);
    let name = &c.name;
    let mut lines =
        vec![
            format!(
            "# {name}: {} C, {} V, 1:{} pair {:.4} and {:.4} V, final {:.4} and {:.4} V after {} round(s) of {} sweeps",
            c.temp, c.vdd, floors.ratio, ratio_pair.vs2, ratio_pair.vd2, pair.vs2, pair.vd2, law.rounds, solution.sweeps
        ),
            format!("# {name}: Vs2 bound by the {} floor, Vd2 by the {} floor", law.vs2.floor, law.vd2.floor),
            format!(
                "# {name}: ratio floor 1:{}, nfet 1:{:.0}, hvt pfet 1:{:.0}",
                floors.ratio, solution.on_off.0, solution.on_off.1
            ),
        ];
    let margins = &law.margins;
    let floor_mv = 1e3 * (floors.margin * pair.swing() + floors.guard);
    lines.push(format!(
        "# {name}: margin floor {:.0}% of the swing plus {:.1} mV = {floor_mv:.1} mV, low {:.1} mV (vector {}), high {:.1} mV (vector {})",
        100.0 * floors.margin,
        1e3 * floors.guard,
        1e3 * (margins.vil - pair.vs2),
        margins.low_vector,
        1e3 * (pair.vd2 - margins.vih),
        margins.high_vector
    ));
    if let Some(targets) = floors.targets {
        let currents: Vec<String> = Drive::ALL
            .iter()
            .zip(solution.drive)
            .map(|(kind, amps)| format!("{} {:.2} against {:.2}", kind.name(), 1e6 * amps, 1e6 * targets.get(*kind)))
            .collect();
        lines.push(format!(
            "# {name}: drive floors in uA/um, scaled by {:.4} from tt: {}",
            solution.scale,
            currents.join(", ")
        ));
    }
    for unmet in &law.unmet {
        let clamp = match unmet.rail {
            Rail::Vs2 => "Vs1",
            Rail::Vd2 => "Vd1",
        };
        lines.push(format!(
            "# {name}: UNMET the {} floor wants {} at {:.4} V, beyond its clamp at {clamp}",
            unmet.floor, unmet.rail, unmet.demand
        ));
    }
    for (round, (pair, low, high)) in law.history.iter().enumerate() {
        lines.push(format!(
            "# {name} round {}: {:.4} and {:.4} V, margins {:.1}% and {:.1}%",
            round + 1,
            pair.vs2,
            pair.vd2,
            100.0 * low,
            100.0 * high
        ));
    }
    lines
}

/// The least figures over several corners, and where each was set
#[derive(Default)]
struct Least {
    ratio: Option<(f64, String)>,
    margin: Option<(f64, String)>,
    drive: [Option<(f64, String)>; 4],
    unmet: usize,
    margin_binds: Vec<String>,
}

impl Least {
    fn add(&mut self, name: &str, solution: &Solution) {
        let law = &solution.law;
        let (margins, pair) = (&law.margins, law.pair);
        pick_least(&mut self.ratio, solution.on_off.0.min(solution.on_off.1), name);
        pick_least(&mut self.margin, 100.0 * margins.low_share(pair).min(margins.high_share(pair)), name);
        if let Some(ratios) = solution.over_target() {
            for (least, ratio) in self.drive.iter_mut().zip(ratios) {
                pick_least(least, ratio, name);
            }
        }
        self.unmet += law.unmet.len();
        for rail in law.margin_binds() {
            self.margin_binds.push(format!("{name} ({rail})"));
        }
    }

    fn lines(&self) -> Vec<String> {
        let mut lines = Vec::new();
        if self.margin_binds.is_empty() {
            lines.push("# the margin floor binds at no corner".to_string());
        } else {
            lines.push(format!("# the margin floor binds at {}", self.margin_binds.join(", ")));
        }
        let mut figure = |name: &str, least: &Option<(f64, String)>| {
            if let Some((value, at)) = least {
                lines.push(format!("# {name} at {at}"));
                lines.push(format!("{name} = {value:.6}"));
            }
        };
        figure("least_on_off", &self.ratio);
        figure("least_noise_margin_pct", &self.margin);
        for (kind, least) in Drive::ALL.iter().zip(&self.drive) {
            figure(&format!("least_{}_over_target", kind.name()), least);
        }
        lines.push(format!("unmet_floors = {}", self.unmet));
        lines
    }
}

/// Keeps the least value and where it was; the first of equal values stays.
pub fn pick_least(least: &mut Option<(f64, String)>, value: f64, at: &str) {
    if least.as_ref().is_none_or(|(v, _)| value < *v) {
        *least = Some((value, at.to_string()));
    }
}

#[cfg(test)]
mod tests {
    use super::pick_least;

    #[test]
    fn least_in_both_orders() {
        for (first, second) in [(3.0, 2.0), (2.0, 3.0)] {
            let mut least = None;
            pick_least(&mut least, first, "a");
            pick_least(&mut least, second, "b");
            let expected = if first < second { "a" } else { "b" };
            assert_eq!(least, Some((2.0, expected.to_string())));
        }
    }
}
