// The corner-delay bench's figures over corners: worst arcs beside the
// reference adder, power-delay spread, and the hot over the cold slow corner

use crate::arcdeck::LOADS;
use crate::arclog::{greatest, least, CornerRun, Instance};
use crate::error::{fail, DelaysError};
use crate::figures::number;

/// The statement that every figure of the bench carries
pub const IDEAL_RAILS: &str =
    "all four rails are ideal sources at each corner's final rails, so every figure assumes a perfect regulator";

/// Energy per step at a fanout of four times the worst arc there, J s
pub fn power_delay(instance: &Instance) -> Option<f64> {
    instance.worst().map(|arc| instance.energy * arc.delay)
}

/// Greatest over least of a positive figure over corners, with both corners
pub fn spread<'a>(values: &[(&'a str, f64)]) -> Option<(f64, &'a str, &'a str)> {
    let high = greatest(values.iter(), |v| v.1)?;
    let low = least(values.iter(), |v| v.1)?;
    (low.1 > 0.0).then(|| (high.1 / low.1, high.0, low.0))
}

/// The rows' comparisons
pub struct Plan<'a> {
    /// the cell that the judged cells are held to, at the same corner and load
    pub reference: &'a str,
    pub judged: &'a [&'a str],
    /// the corners of the hot over cold ratio
    pub hot: &'a str,
    pub cold: &'a str,
}

fn found<'a>(run: &'a CornerRun, label: &str, load: &str) -> Result<&'a Instance, DelaysError> {
    run.instance(label, load).ok_or_else(|| DelaysError(format!("{}: no run of {label} at {load}", run.corner)))
}

fn worst(run: &CornerRun, label: &str, load: &str) -> Result<f64, DelaysError> {
    let instance = found(run, label, load)?;
    match instance.worst() {
        Some(arc) => Ok(arc.delay),
        None => fail(format!("{}: {label} at {load} has no measured arc", run.corner)),
    }
}

/// Comment and figure lines over all corners
pub fn lines(runs: &[CornerRun], plan: &Plan) -> Result<Vec<String>, DelaysError> {
    if runs.is_empty() {
        return fail("no corner was read".to_string());
    }
    let labels: Vec<String> = {
        let mut labels: Vec<String> = Vec::new();
        for instance in &runs[0].instances {
            if !labels.contains(&instance.label) {
                labels.push(instance.label.clone());
            }
        }
        labels
    };
    for label in plan.judged.iter().chain([&plan.reference]) {
        if !labels.iter().any(|l| l == label) {
            return fail(format!("the bench ran no cell {label}"));
        }
    }
    let mut out = vec![format!("# {IDEAL_RAILS}")];

    // per corner: misses, worst arcs, energy, static power and their product
    let mut wrong = 0;
    let mut unmeasured = 0;
    for run in runs {
        let l = run.levels;
        out.push(format!("# {}: vdd {} V, vs2 {} V, vd2 {} V", run.corner, l.vdd, l.vs2, l.vd2));
        for (label, pin, cap) in &run.caps {
            out.push(format!(
                "# {}: {label} {pin} takes {} fF, so a fanout of four is {} fF",
                run.corner,
                number(cap * 1e15),
                number(4.0 * cap * 1e15)
            ));
        }
        for instance in &run.instances {
            let at = format!("{} {} {}", run.corner, instance.label, instance.load);
            for miss in instance.wrong_levels.iter().chain(&instance.unmeasured) {
                out.push(format!("MISS {at}: {miss}"));
            }
            wrong += instance.wrong_levels.len();
            unmeasured += instance.unmeasured.len();
            let Some(arc) = instance.worst() else {
                return fail(format!("{at}: no arc was measured"));
            };
            out.push(format!(
                "# {at}: {} arcs, worst {} ps ({}), {} glitches",
                instance.arcs.len(),
                number(arc.delay * 1e12),
                arc.describe(),
                instance.glitches
            ));
            out.push(format!(
                "worst_ps_{}_{}_{} = {}",
                instance.label,
                instance.load,
                run.corner,
                number(arc.delay * 1e12)
            ));
        }
        for label in &labels {
            for load in LOADS {
                let energy = found(run, label, load)?.energy;
                out.push(format!("energy_fj_{label}_{load}_{} = {}", run.corner, number(energy * 1e15)));
            }
            let instance = found(run, label, "fo4")?;
            let product = power_delay(instance).expect("a worst arc, checked above");
            out.push(format!("static_nw_{label}_{} = {}", run.corner, number(instance.static_power * 1e9)));
            out.push(format!("power_delay_fj_ns_{label}_{} = {}", run.corner, number(product * 1e24)));
        }
    }
    out.push(format!("wrong_levels = {wrong}"));
    out.push(format!("unmeasured_arcs = {unmeasured}"));

    // the judged cells against the reference at the same corner and load
    for label in plan.judged {
        let mut ratios = Vec::new();
        for run in runs {
            for load in LOADS {
                let ratio = worst(run, label, load)? / worst(run, plan.reference, load)?;
                ratios.push((format!("{} {load}", run.corner), ratio));
            }
        }
        let (at, ratio) = greatest(ratios, |r| r.1).expect("at least one corner");
        out.push(format!("# {label} over {} is greatest at {at}", plan.reference));
        out.push(format!("{label}_over_{} = {}", plan.reference, number(ratio)));
    }

    // power-delay spread of every cell over the corners
    let mut spreads = Vec::new();
    for label in &labels {
        let mut values = Vec::new();
        for run in runs {
            let instance = found(run, label, "fo4")?;
            values.push((run.corner.as_str(), power_delay(instance).expect("checked above")));
        }
        let Some((value, high, low)) = spread(&values) else {
            return fail(format!("{label}: a power-delay product is not positive"));
        };
        out.push(format!("# {label}: power-delay spread {} ({high} over {low})", number(value)));
        out.push(format!("spread_{label} = {}", number(value)));
        spreads.push((label.clone(), value));
    }
    let reference = spreads.iter().find(|s| s.0 == plan.reference).expect("checked above").1;
    for label in plan.judged {
        let own = spreads.iter().find(|s| s.0 == *label).expect("checked above").1;
        out.push(format!("spread_{label}_over_{} = {}", plan.reference, number(own / reference)));
    }

    // the slow corner: hot over cold, greatest over the judged cells and loads
    let hot = runs.iter().find(|r| r.corner == plan.hot);
    let cold = runs.iter().find(|r| r.corner == plan.cold);
    if let (Some(hot), Some(cold)) = (hot, cold) {
        let mut ratios = Vec::new();
        for label in plan.judged {
            for load in LOADS {
                ratios.push((format!("{label} {load}"), worst(hot, label, load)? / worst(cold, label, load)?));
            }
        }
        let (at, ratio) = greatest(ratios, |r| r.1).expect("at least one judged cell");
        out.push(format!("# {} over {} is greatest for {at}", plan.hot, plan.cold));
        out.push(format!("hot_over_cold = {}", number(ratio)));
    } else {
        out.push(format!("# no hot over cold: the corners {} and {} were not both run", plan.hot, plan.cold));
    }
    Ok(out)
}
