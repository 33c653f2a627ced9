use crate::corners::{self, environment, number};
use clap::Args;
use dicla_char::cells;
use dicla_char::figures;
use dicla_char::levels::{self, Setup};
use dicla_char::margins::Steps;
use dicla_char::testbench::{Bench, Rails};
use dicla_char::verilog::Model;
use std::path::PathBuf;

#[derive(Args)]
pub struct LevelsArgs {
    /// cell list of the levels bench
    #[arg(long, default_value = "benches/levels/cells.toml")]
    cells: PathBuf,
    /// the cell, as named in the cell list
    #[arg(long)]
    cell: String,
    /// netlist holding the cell's subcircuit (schematic or extracted)
    #[arg(long)]
    netlist: PathBuf,
    /// the cell's Verilog model, which gives each vector's expected outputs
    #[arg(long)]
    verilog: PathBuf,
    #[arg(long, default_value = "build/levels")]
    out: PathBuf,
    /// ngspice processes at once
    #[arg(long, default_value_t = 2)]
    jobs: usize,
    /// step of the fine ramps (mV)
    #[arg(long, default_value_t = 2.0)]
    step_mv: f64,
    /// step of the coarse ramps (mV), the fine step for fine ramps only
    #[arg(long, default_value_t = 10.0)]
    coarse_step_mv: f64,
    /// instead of the figures, one vector's unity-gain points on DC sweeps
    /// and on ramps at the fine step
    #[arg(long, value_name = "VECTOR")]
    compare: Option<String>,
    /// NAME=HEADER for a header with the models, .temp and .param vdd, vs2
    /// and vd2, or signoff for the corner in SIGNOFF_CORNER, SIGNOFF_HEADER,
    /// SIGNOFF_VDD, SIGNOFF_VS2 and SIGNOFF_VD2
    #[arg(required = true)]
    corners: Vec<String>,
}

fn setup(corner: &str, args: &LevelsArgs) -> Result<Setup, String> {
    if corner == "signoff" {
        let name = environment("SIGNOFF_CORNER")?;
        let stated = Rails { vdd: number("SIGNOFF_VDD")?, vs2: number("SIGNOFF_VS2")?, vd2: number("SIGNOFF_VD2")? };
        return Ok(Setup {
            folder: args.out.join(&name),
            corner: name,
            header: PathBuf::from(environment("SIGNOFF_HEADER")?),
            stated: Some(stated),
        });
    }
    let Some((name, header)) = corner.split_once('=') else {
        return Err(format!("corner '{corner}' is neither signoff nor NAME=HEADER"));
    };
    if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
        return Err(format!("corner name '{name}' must be letters, digits and _"));
    }
    Ok(Setup { corner: name.to_string(), header: PathBuf::from(header), folder: args.out.join(name), stated: None })
}

pub fn run(args: &LevelsArgs) -> Result<(), String> {
    let cells = cells::read_cells(&args.cells).map_err(|e| e.to_string())?;
    let cell = cells::find_cell(&cells, &args.cell, &args.cells.display().to_string()).map_err(|e| e.to_string())?;
    let model = Model::read(&args.verilog).map_err(|e| e.to_string())?;
    let bench = Bench::new(cell, model, &args.netlist).map_err(|e| e.to_string())?;
    let steps = Steps { coarse: args.coarse_step_mv * 1e-3, fine: args.step_mv * 1e-3 };
    steps.check().map_err(|e| e.to_string())?;
    let setups: Vec<Setup> = args.corners.iter().map(|c| setup(c, args)).collect::<Result<_, _>>()?;
    for (i, setup) in setups.iter().enumerate() {
        if setups[..i].iter().any(|s| s.corner == setup.corner) {
            return Err(format!("corner {} is asked for twice", setup.corner));
        }
        if !setup.header.is_file() {
            return Err(format!("corner {}: no header at {}", setup.corner, setup.header.display()));
        }
    }

    // corners in parallel, at most `jobs` ngspice processes at once
    let results: Vec<Result<Outcome, String>> = corners::each(&setups, args.jobs, |setup| {
        let result = match &args.compare {
            Some(vector) => levels::compare(&bench, setup, vector, steps.fine).map(Outcome::Compared),
            None => levels::measure(&bench, setup, steps).map(|r| Outcome::Measured(Box::new(r))),
        };
        result.map_err(|e| format!("{}: {e}", setup.corner))
    });

    // figures in corner order
    let several = setups.len() > 1;
    let mut reports = Vec::new();
    let mut failures = 0;
    for (setup, result) in setups.iter().zip(results) {
        match result {
            Ok(Outcome::Measured(report)) => {
                let suffix = if several { format!("_{}", setup.corner) } else { String::new() };
                for line in report.lines(&suffix) {
                    println!("{line}");
                }
                reports.push(*report);
            }
            Ok(Outcome::Compared(comparison)) => {
                for line in comparison.lines() {
                    println!("{line}");
                }
            }
            Err(message) => {
                println!("ERROR {message}");
                failures += 1;
            }
        }
    }
    if failures > 0 {
        return Err(format!("{failures} of {} corners failed", setups.len()));
    }
    if several && !reports.is_empty() {
        for line in figures::summary(&reports).expect("every corner reported").lines() {
            println!("{line}");
        }
    }
    Ok(())
}

enum Outcome {
    Measured(Box<levels::Report>),
    Compared(levels::Comparison),
}
