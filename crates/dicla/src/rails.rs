use crate::corners::{self, environment, number};
use clap::Args;
use dicla_char::rails::Widths;
use dicla_char::sweep::{self, Setup, Solution, Stage};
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
    /// Ion/Ioff of the rule, for both device types
    #[arg(long, default_value_t = 150.0)]
    ratio: f64,
    /// least noise margin, in percent of the swing
    #[arg(long, default_value_t = 13.0)]
    margin_pct: f64,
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
    /// corners by name (tt, ss_hot, ss_cold, ff, fs_hot, fs_cold, sf_hot,
    /// sf_cold), or "signoff" for the corner that signoff sets in the
    /// environment, whose vd2 and vs2 are then compared with the solution
    #[arg(required = true)]
    corners: Vec<String>,
}

struct Job {
    setup: Setup,
    configured: Option<(f64, f64)>,
}

fn job(name: &str, args: &RailsArgs, pdk_root: &str) -> Result<Job, String> {
    let mut setup = Setup {
        corner: Corner::named("tt")?,
        header: None,
        pdk_root: pdk_root.to_string(),
        ratio: args.ratio,
        target: args.margin_pct / 100.0,
        folder: args.out.join(name),
    };
    if name != "signoff" {
        setup.corner = Corner::named(name)?;
        return Ok(Job { setup, configured: None });
    }
    let corner = environment("SIGNOFF_CORNER")?;
    setup.corner = Corner::new(&corner, &environment("SIGNOFF_PROCESS")?, number("SIGNOFF_VDD")?, number("SIGNOFF_TEMP")?)?;
    let header = environment("SIGNOFF_HEADER")?;
    setup.header = Some(std::fs::read_to_string(&header).map_err(|e| format!("{header}: {e}"))?);
    setup.folder = args.out.join(&corner);
    Ok(Job { setup, configured: Some((number("SIGNOFF_VS2")?, number("SIGNOFF_VD2")?)) })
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
    let jobs: Vec<Job> = args.corners.iter().map(|c| job(c, args, &pdk_root)).collect::<Result<_, _>>()?;

    // corners in parallel, at most `jobs` ngspice processes at once
    let results: Vec<Result<Solution, String>> = corners::each(&jobs, args.jobs, |job| {
        sweep::solve(&job.setup, &stage).map_err(|e| format!("{}: {e}", job.setup.corner.name))
    });

    let several = jobs.len() > 1;
    let mut failures = Vec::new();
    let mut least_ratio: Option<(f64, String)> = None;
    let mut least_margin: Option<(f64, String)> = None;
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
        let w = &solution.widening;
        println!(
            "# {name}: {} C, {} V, 1:{} pair {:.4} and {:.4} V, final {:.4} and {:.4} V after {} round(s) of {} sweeps; \
             low margin set by vector {}, high margin by vector {}",
            job.setup.corner.temp,
            job.setup.corner.vdd,
            solution.ratio,
            w.rule.vs2,
            w.rule.vd2,
            w.pair.vs2,
            w.pair.vd2,
            w.rounds,
            solution.sweeps,
            w.margins.low_vector,
            w.margins.high_vector
        );
        for (round, (pair, low, high)) in w.history.iter().enumerate() {
            println!(
                "# {name} round {}: {:.4} and {:.4} V, margins {:.1}% and {:.1}%",
                round + 1,
                pair.vs2,
                pair.vd2,
                100.0 * low,
                100.0 * high
            );
        }
        for (figure, value) in solution.figures(&suffix) {
            println!("{figure} = {value:.6}");
        }
        if let Some((vs2, vd2)) = job.configured {
            println!("vs2_error_mv{suffix} = {:.3}", 1e3 * (vs2 - w.pair.vs2));
            println!("vd2_error_mv{suffix} = {:.3}", 1e3 * (vd2 - w.pair.vd2));
        }
        let ratio = solution.on_off.0.min(solution.on_off.1);
        let margin = 100.0 * w.margins.low_share(w.pair).min(w.margins.high_share(w.pair));
        pick_least(&mut least_ratio, ratio, name);
        pick_least(&mut least_margin, margin, name);
    }
    if several && failures.is_empty() {
        if let (Some((ratio, ratio_at)), Some((margin, margin_at))) = (least_ratio, least_margin) {
            println!("# least on/off ratio at {ratio_at}, least noise margin at {margin_at}");
            println!("least_on_off = {ratio:.6}");
            println!("least_noise_margin_pct = {margin:.6}");
        }
    }
    if failures.is_empty() {
        Ok(())
    } else {
        Err(format!("{} of {} corners failed", failures.len(), jobs.len()))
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
