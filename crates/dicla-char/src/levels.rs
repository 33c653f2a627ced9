// Output levels and DC noise margins of one mixed-swing cell, one ngspice process a corner

use crate::cells::Swing;
use crate::margins::{self, Axis, Margins, Ramp, Side, Steps, Transfer};
pub use crate::error::LevelsError;
use crate::error::{fail, read};
use crate::spice::{Session, Table};
use crate::testbench::{param_names, Bench, Rails};
use crate::verilog::{bits, vector_name};
use std::path::PathBuf;
use std::time::Instant;

// ---------------------------------------------------------------------------
// Output levels

/// Distance from the expected rail, % of the swing; a wrong value gives about 100%
pub fn level_pct(volts: f64, expected: bool, swing: Swing, rails: Rails) -> f64 {
    let (low, high) = match swing {
        Swing::Inner => (rails.vs2, rails.vd2),
        Swing::Outer => (0.0, rails.vdd),
    };
    let distance = if expected { high - volts } else { volts - low };
    100.0 * distance / (high - low)
}

/// A level exactly at the limit must not be listed despite its last bits.
pub fn over_limit(pct: f64, swing: Swing) -> bool {
    pct > swing.limit_pct() * (1.0 + 1e-12)
}

/// The first of equal values stays.
pub fn pick_greatest<T>(kept: &mut Option<(f64, T)>, value: f64, at: T) {
    if kept.as_ref().is_none_or(|(v, _)| value > *v) {
        *kept = Some((value, at));
    }
}

/// The first of equal values stays.
pub fn pick_least<T>(kept: &mut Option<(f64, T)>, value: f64, at: T) {
    if kept.as_ref().is_none_or(|(v, _)| value < *v) {
        *kept = Some((value, at));
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Level {
    pub vector: String,
    pub output: String,
    pub expected: bool,
    pub swing: Swing,
    pub volts: f64,
    pub pct: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Levels {
    pub worst: Level,
    /// in vector order
    pub over: Vec<Level>,
    pub all: Vec<Level>,
}

/// Probe columns of a sweep of the vector source over every vector
pub fn operating_points<'t>(table: &'t Table, bench: &Bench) -> Result<Vec<&'t [f64]>, LevelsError> {
    table.sweep(0.0, (bench.vectors() - 1) as f64, 1.0)?;
    bench.probes().iter().map(|p| Ok(table.column(p)?)).collect()
}

pub fn output_levels(table: &Table, bench: &Bench, rails: Rails) -> Result<Levels, LevelsError> {
    let columns = operating_points(table, bench)?;
    let count = bench.model.inputs.len();
    let mut all = Vec::new();
    for index in 0..bench.vectors() {
        let expected = bench.model.outputs_of(&bits(index, count));
        for (o, output) in bench.model.outputs.iter().enumerate() {
            let swing = bench.swing(output);
            let volts = columns[o][index];
            all.push(Level {
                vector: vector_name(index, count),
                output: output.clone(),
                expected: expected[o],
                swing,
                volts,
                pct: level_pct(volts, expected[o], swing, rails),
            });
        }
    }
    let mut worst: Option<(f64, usize)> = None;
    for (i, level) in all.iter().enumerate() {
        pick_greatest(&mut worst, level.pct, i);
    }
    let worst = all[worst.expect("at least two vectors").1].clone();
    let over = all.iter().filter(|l| over_limit(l.pct, l.swing)).cloned().collect();
    Ok(Levels { worst, over, all })
}

// ---------------------------------------------------------------------------
// One corner

#[derive(Debug, Clone)]
pub struct Setup {
    pub corner: String,
    /// models, .temp and the parameters vdd, vs2 and vd2
    pub header: PathBuf,
    pub folder: PathBuf,
    /// rails that the header must match
    pub stated: Option<Rails>,
}

/// Ramps and points of one side
#[derive(Debug, Clone, Copy, PartialEq, Default)]
pub struct Effort {
    pub coarse: usize,
    pub fine: usize,
    pub points: usize,
}

#[derive(Debug, Clone)]
pub struct Report {
    pub corner: String,
    pub rails: Rails,
    pub inputs: Vec<String>,
    pub levels: Levels,
    pub margins: Margins,
    pub steps: Steps,
    pub low: Effort,
    pub high: Effort,
    pub operating_points: usize,
    pub seconds: f64,
}

/// One vector's unity-gain points from DC sweeps and from ramps
#[derive(Debug, Clone, PartialEq)]
pub struct Comparison {
    pub corner: String,
    pub vector: String,
    pub step: f64,
    /// side, DC point and ramp point
    pub points: Vec<(&'static str, Option<f64>, Option<f64>)>,
}

#[derive(Debug, Clone, Copy, PartialEq)]
enum Direction {
    /// low inputs rising from 0 V, high ones at vd2
    Low,
    /// high inputs falling from vdd, low ones at vs2
    High,
}

impl Direction {
    fn name(self) -> &'static str {
        match self {
            Direction::Low => "low",
            Direction::High => "high",
        }
    }

    fn moving(self) -> (&'static str, &'static str) {
        match self {
            Direction::Low => ("vlevels_lo", "v(levels_lo)"),
            Direction::High => ("vlevels_hi", "v(levels_hi)"),
        }
    }

    fn held(self, rails: Rails) -> (&'static str, f64) {
        match self {
            Direction::Low => ("vlevels_hi", rails.vd2),
            Direction::High => ("vlevels_lo", rails.vs2),
        }
    }

    fn axis(self, rails: Rails) -> Axis {
        match self {
            Direction::Low => Axis { origin: 0.0, falling: false },
            Direction::High => Axis { origin: rails.vdd, falling: true },
        }
    }

    /// Distance of a whole ramp, to the last step short of the far inner rail
    fn span(self, rails: Rails, step: f64) -> f64 {
        match self {
            Direction::Low => (rails.vd2 / step + 1e-6).floor() * step,
            Direction::High => rails.vdd - (rails.vs2 / step - 1e-6).ceil() * step,
        }
    }

    fn moving_inputs(self, bench: &Bench, index: usize) -> usize {
        let (low, high) = bench.inner_bits(index);
        match self {
            Direction::Low => low,
            Direction::High => high,
        }
    }

    fn describe(self) -> &'static str {
        match self {
            Direction::Low => "low inputs rising",
            Direction::High => "high inputs falling",
        }
    }
}

/// Options of the ramps. A transient point starts from the one before and
/// stops within reltol of it, which at the default 1e-3 left the stage nodes
/// up to 50 uV off the DC solution, so we tighten it for ramps. Gear
/// integration replaces the trapezoidal rule, whose ringing at a steep
/// transition held one mismatch sample of cmp42_qr_1 at tt to nanosecond
/// steps for over ten minutes.
const RAMP_OPTIONS: &str = "reltol=1e-5 method=gear";

struct Run<'a> {
    session: Session,
    bench: &'a Bench,
    rails: Rails,
}

impl Run<'_> {
    fn table(&mut self, name: &str, analysis: &str, probes: &[String]) -> Result<Table, LevelsError> {
        Ok(self.session.table(name, analysis, probes)?)
    }

    fn rails(session: &mut Session) -> Result<Rails, LevelsError> {
        let lines = session.run(&["set numdgt=12", "print levels_vdd levels_vs2 levels_vd2"])?;
        let get = |name: &str| -> Result<f64, LevelsError> {
            lines
                .iter()
                .find_map(|l| {
                    let (n, v) = l.split_once(" = ")?;
                    (n.trim() == name).then(|| v.trim().parse::<f64>().ok()).flatten()
                })
                .ok_or_else(|| {
                    LevelsError(format!("ngspice printed no {name}; the header must set the parameters vdd, vs2 and vd2"))
                })
        };
        let rails = Rails { vdd: get("levels_vdd")?, vs2: get("levels_vs2")?, vd2: get("levels_vd2")? };
        rails.check()?;
        Ok(rails)
    }

    fn tighten(&mut self) -> Result<(), LevelsError> {
        self.session.run(&[&format!("option {RAMP_OPTIONS}")])?;
        Ok(())
    }

    fn ramp(&mut self, direction: Direction, ramp: Ramp) -> Result<Transfer, LevelsError> {
        let axis = direction.axis(self.rails);
        let (moving, column) = direction.moving();
        let (held, level) = direction.held(self.rails);
        let (start, end) = (axis.volts(ramp.from), axis.volts(ramp.to));

        // 1 V/s, so the ramp's length in volts is its time in seconds
        let length = ramp.to - ramp.from;
        // ngspice opens a transient with a first step of tstep / 100 and
        // doubles it up to tmax, so this tstep puts the points on whole steps
        // from the ramp's start, where a DC sweep puts them.
        let halvings = (1e4 * ramp.step / length).log2().ceil().max(10.0);
        let tstep = 100.0 * ramp.step / halvings.exp2();

        self.session.run(&[
            &format!("alter vlevels_vector dc = {}", ramp.index),
            &format!("alter {held} dc = {level:.9}"),
            &format!("alter @{held}[pwl] = [ 0 {level:.9} {length:.9} {level:.9} ]"),
            &format!("alter {moving} dc = {start:.9}"),
            &format!("alter @{moving}[pwl] = [ 0 {start:.9} {length:.9} {end:.9} ]"),
        ])?;
        let name = format!("{}_{}{}", direction.name(), ramp.vector, if ramp.fine { "_fine" } else { "" });
        let mut probes = vec![column.to_string()];
        probes.extend(self.bench.stage_probes());
        let table = self.table(&name, &format!("tran {tstep:e} {length:.9} 0 {:e}", ramp.step), &probes)?;
        Transfer::from_table(&table, column, axis, (ramp.from, ramp.to), ramp.step, &probes[1..])
            .map_err(|e| LevelsError(format!("vector {} with its {}: {e}", ramp.vector, direction.describe())))
    }

    /// VIL or VIH over every vector that has inputs on that side
    fn side(&mut self, direction: Direction, steps: Steps) -> Result<(Side, Effort), LevelsError> {
        let count = self.bench.model.inputs.len();
        let mut vectors: Vec<usize> =
            (0..self.bench.vectors()).filter(|&v| direction.moving_inputs(self.bench, v) > 0).collect();
        // the vectors with the most inputs moving tend to switch first
        vectors.sort_by_key(|&v| (std::cmp::Reverse(direction.moving_inputs(self.bench, v)), v));
        let vectors: Vec<(usize, String)> = vectors.into_iter().map(|v| (v, vector_name(v, count))).collect();

        let axis = direction.axis(self.rails);
        let span = direction.span(self.rails, steps.fine);
        let found = margins::search(&vectors, axis, span, steps, |ramp| self.ramp(direction, ramp))
            .map_err(|e| LevelsError(format!("{}: {e}", direction.describe())))?;
        let effort = Effort { coarse: found.coarse_ramps, fine: found.fine_ramps, points: found.points };
        Ok((found.side, effort))
    }

    /// First unity-gain point of one vector on a DC sweep over the whole span
    fn dc(&mut self, direction: Direction, index: usize, vector: &str, step: f64) -> Result<Option<f64>, LevelsError> {
        let (moving, _) = direction.moving();
        let (held, level) = direction.held(self.rails);
        let span = direction.span(self.rails, step);
        let (from, to) = match direction {
            Direction::Low => (0.0, span),
            Direction::High => (self.rails.vdd - span, self.rails.vdd),
        };
        self.session.run(&[&format!("alter vlevels_vector dc = {index}"), &format!("alter {held} dc = {level:.9}")])?;
        let probes = self.bench.stage_probes();
        let sweep = format!("dc {moving} {from:.9} {to:.9} {step:.9}");
        let table = self.table(&format!("dc_{}_{vector}", direction.name()), &sweep, &probes)?;
        margins::unity_point(&table, (from, to), step, &probes, direction == Direction::High)
    }
}

fn start<'a>(bench: &'a Bench, setup: &Setup) -> Result<Run<'a>, LevelsError> {
    let folder = &setup.folder;
    let header = std::fs::canonicalize(&setup.header)
        .map_err(|e| LevelsError(format!("corner {}: header {}: {e}", setup.corner, setup.header.display())))?;

    // An undefined parameter makes ngspice in pipe mode stop and ask whether
    // to go on, so the header must set all three itself.
    let set = param_names(&read(&header)?);
    for name in ["vdd", "vs2", "vd2"] {
        if !set.contains(name) {
            return fail(format!("header {} sets no .param {name}", setup.header.display()));
        }
    }

    // run folder
    std::fs::create_dir_all(folder).map_err(|e| LevelsError(format!("{}: {e}", folder.display())))?;
    let deck = folder.join("levels.spice");
    std::fs::write(&deck, bench.deck(&setup.corner, &header))
        .map_err(|e| LevelsError(format!("{}: {e}", deck.display())))?;

    // session and rails
    let mut session = Session::start(folder, "levels.spice")?;
    let rails = Run::rails(&mut session)?;
    let run = Run { session, bench, rails };
    if let Some(stated) = setup.stated {
        let pairs = [("vdd", stated.vdd, run.rails.vdd), ("vs2", stated.vs2, run.rails.vs2), ("vd2", stated.vd2, run.rails.vd2)];
        for (name, said, header) in pairs {
            if !((said - header).abs() <= 1e-6) {
                return fail(format!("{name} is {said} V in the environment and {header} V in the header"));
            }
        }
    }
    Ok(run)
}

pub fn measure(bench: &Bench, setup: &Setup, steps: Steps) -> Result<Report, LevelsError> {
    let started = Instant::now();
    steps.check()?;
    let mut run = start(bench, setup)?;

    let last = bench.vectors() - 1;
    let table = run.table("ops", &format!("dc vlevels_vector 0 {last} 1"), &bench.probes())?;
    let levels = output_levels(&table, bench, run.rails)?;

    run.tighten()?;
    let (vil, low) = run.side(Direction::Low, steps)?;
    let (vih, high) = run.side(Direction::High, steps)?;
    Ok(Report {
        corner: setup.corner.clone(),
        rails: run.rails,
        inputs: bench.model.inputs.clone(),
        levels,
        margins: Margins::new(vil, vih, run.rails),
        steps,
        low,
        high,
        operating_points: bench.vectors(),
        seconds: started.elapsed().as_secs_f64(),
    })
}

/// One vector at `step` on DC sweeps and on ramps, each over the whole span
pub fn compare(bench: &Bench, setup: &Setup, vector: &str, step: f64) -> Result<Comparison, LevelsError> {
    let count = bench.model.inputs.len();
    let Some(index) = (0..bench.vectors()).find(|&v| vector_name(v, count) == vector) else {
        return fail(format!("vector '{vector}' is not {count} bits, the first for {}", bench.model.inputs[0]));
    };
    let directions: Vec<Direction> =
        [Direction::Low, Direction::High].into_iter().filter(|d| d.moving_inputs(bench, index) > 0).collect();
    if directions.is_empty() {
        return fail(format!("vector {vector} has no inner input"));
    }
    let mut run = start(bench, setup)?;

    let mut sweeps = Vec::new();
    for &direction in &directions {
        sweeps.push(run.dc(direction, index, vector, step)?);
    }
    run.tighten()?;
    let mut points = Vec::new();
    for (&direction, dc) in directions.iter().zip(sweeps) {
        let span = direction.span(run.rails, step);
        let ramp = Ramp { index, vector, from: 0.0, to: span, step, fine: true };
        let transfer = run.ramp(direction, ramp)?;
        let ramped = transfer.first_unity().map(|d| direction.axis(run.rails).volts(d));
        points.push((direction.name(), dc, ramped));
    }
    Ok(Comparison { corner: setup.corner.clone(), vector: vector.to_string(), step, points })
}
