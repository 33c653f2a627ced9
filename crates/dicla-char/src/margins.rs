// Unity-gain points of the logic stage, coarse ramps first and fine ones after

use crate::error::{fail, LevelsError};
use crate::rails;
use crate::spice::Table;

/// A unity-gain point and the vector that set it
#[derive(Debug, Clone, PartialEq)]
pub struct Side {
    pub point: f64,
    pub vector: String,
    /// breaks a tie between equal points
    pub index: usize,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Margins {
    pub vil: Side,
    pub vih: Side,
    pub low_pct: f64,
    pub high_pct: f64,
}

impl Margins {
    pub fn new(vil: Side, vih: Side, rails: crate::testbench::Rails) -> Margins {
        let swing = rails.vd2 - rails.vs2;
        let low_pct = 100.0 * (vil.point - rails.vs2) / swing;
        let high_pct = 100.0 * (rails.vd2 - vih.point) / swing;
        Margins { vil, vih, low_pct, high_pct }
    }

    /// The lesser margin, its side and its vector; the low side wins a tie.
    pub fn least(&self) -> (f64, &'static str, &str) {
        if self.high_pct < self.low_pct {
            (self.high_pct, "high", &self.vih.vector)
        } else {
            (self.low_pct, "low", &self.vil.vector)
        }
    }
}

/// First unity-gain point of a DC sweep over `span`, scanned from the top when `falling`
pub fn unity_point(
    table: &Table,
    span: (f64, f64),
    step: f64,
    probes: &[String],
    falling: bool,
) -> Result<Option<f64>, LevelsError> {
    let x = table.sweep(span.0, span.1, step)?;
    let outputs: Vec<&[f64]> = probes.iter().map(|p| table.column(p)).collect::<Result<_, _>>()?;
    if x.len() < 3 || outputs.is_empty() {
        return fail(format!("a transfer of {} points and {} probes is too short to take a slope", x.len(), outputs.len()));
    }
    // lengths are checked, so an error here only means no slope of one
    let point = if falling { rails::unity_gain_falling(x, &outputs) } else { rails::unity_gain_rising(x, &outputs) };
    Ok(point.ok())
}

/// Ramp steps in volts
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Steps {
    pub coarse: f64,
    pub fine: f64,
}

impl Steps {
    pub const DEFAULT: Steps = Steps { coarse: 10e-3, fine: 2e-3 };

    pub fn check(&self) -> Result<(), LevelsError> {
        if !(self.fine > 0.0 && self.coarse >= self.fine) {
            return fail(format!("the coarse step {} V must be at least the fine step {} V", self.coarse, self.fine));
        }
        Ok(())
    }

    /// One pass at the fine step, for checking the coarse pass
    pub fn fine_only(&self) -> bool {
        self.coarse <= self.fine
    }
}

/// One ramp of the moving inputs, by distance from the start of a whole ramp
#[derive(Debug, Clone, PartialEq)]
pub struct Transfer {
    pub distance: Vec<f64>,
    pub probes: Vec<Vec<f64>>,
}

impl Transfer {
    /// Reads a ramp of the input column `input` that must cover `span` at no
    /// more than `step` a point.
    pub fn from_table(
        table: &Table,
        input: &str,
        axis: Axis,
        span: (f64, f64),
        step: f64,
        probes: &[String],
    ) -> Result<Transfer, LevelsError> {
        let x = table.column(input)?;
        let distance: Vec<f64> = x.iter().map(|v| if axis.falling { axis.origin - v } else { v - axis.origin }).collect();
        let tolerance = step * 1e-3;
        let (first, last) = (distance[0], distance[distance.len() - 1]);
        if (first - span.0).abs() > tolerance || (last - span.1).abs() > tolerance {
            return fail(format!(
                "ramp of {input} runs from {} to {} V, expected {} to {} V",
                x[0],
                x[x.len() - 1],
                axis.volts(span.0),
                axis.volts(span.1),
            ));
        }
        if let Some(row) = distance.windows(2).position(|w| !(w[1] > w[0] && w[1] - w[0] <= step + tolerance)) {
            return fail(format!("ramp of {input} moves back or by more than {step} V after {} V", x[row]));
        }
        if distance.len() < 3 {
            return fail(format!("a ramp of {} points is too short to take a slope", distance.len()));
        }
        let probes = probes.iter().map(|p| Ok(table.column(p)?.to_vec())).collect::<Result<_, LevelsError>>()?;
        Ok(Transfer { distance, probes })
    }

    pub fn len(&self) -> usize {
        self.distance.len()
    }

    pub fn is_empty(&self) -> bool {
        self.distance.is_empty()
    }

    /// Distance of the first slope of magnitude one, if any
    pub fn first_unity(&self) -> Option<f64> {
        let outputs: Vec<&[f64]> = self.probes.iter().map(Vec::as_slice).collect();
        rails::unity_gain_rising(&self.distance, &outputs).ok()
    }
}

/// A ramp that the search asks for, by distance
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Ramp<'a> {
    pub index: usize,
    pub vector: &'a str,
    pub from: f64,
    pub to: f64,
    pub step: f64,
    pub fine: bool,
}

/// Where distance 0 lies, and which way the ramps move from it
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Axis {
    pub origin: f64,
    pub falling: bool,
}

impl Axis {
    pub fn volts(&self, distance: f64) -> f64 {
        if self.falling {
            self.origin - distance
        } else {
            self.origin + distance
        }
    }
}

/// The earliest unity-gain point over the vectors, and what it took
#[derive(Debug, Clone, PartialEq)]
pub struct Found {
    pub side: Side,
    pub coarse_ramps: usize,
    pub fine_ramps: usize,
    pub points: usize,
}

fn grid_down(distance: f64, step: f64) -> f64 {
    (distance / step + 1e-6).floor() * step
}

fn grid_up(distance: f64, step: f64) -> f64 {
    (distance / step - 1e-6).ceil() * step
}

/// Points this close are a tie, which the lower vector wins. A ramp carries
/// the history of its own vector, so one inverter's point can differ in its
/// last bits from one vector to the next.
const TIE: f64 = 1e-9;

fn earlier(point: f64, index: usize, best: &Option<Side>) -> bool {
    best.as_ref().is_none_or(|s| point < s.point - TIE || ((point - s.point).abs() <= TIE && index < s.index))
}

/// Coarse ramps of every vector first, each after the first cut short four
/// coarse steps past the best point so far, then fine ramps over a window
/// around the best coarse point for the vectors within two coarse steps of
/// it. This holds while a vector's coarse point lies within one coarse step
/// of its fine one, and we fail wherever a fine ramp shows otherwise.
pub fn search(
    vectors: &[(usize, String)],
    axis: Axis,
    span: f64,
    steps: Steps,
    mut ramp: impl FnMut(Ramp) -> Result<Transfer, LevelsError>,
) -> Result<Found, LevelsError> {
    steps.check()?;
    let (coarse, fine) = (steps.coarse, steps.fine);
    let mut points = 0;

    // coarse pass
    let mut best: Option<Side> = None;
    let mut coarse_points = Vec::new();
    for (index, vector) in vectors {
        let to = match &best {
            None => span,
            Some(side) => (grid_up(side.point, coarse) + 4.0 * coarse).min(span),
        };
        let transfer = ramp(Ramp { index: *index, vector, from: 0.0, to, step: coarse, fine: false })?;
        points += transfer.len();
        if let Some(point) = transfer.first_unity() {
            if earlier(point, *index, &best) {
                best = Some(Side { point, vector: vector.clone(), index: *index });
            }
            coarse_points.push((*index, vector, point));
        }
    }
    let Some(best) = best else {
        let (start, end) = (axis.volts(0.0), axis.volts(span));
        return fail(format!("no vector reaches a slope of one between {start:.4} and {end:.4} V"));
    };
    let in_volts = |side: Side| Side { point: axis.volts(side.point), ..side };
    if steps.fine_only() {
        return Ok(Found { side: in_volts(best), coarse_ramps: vectors.len(), fine_ramps: 0, points });
    }

    // fine pass
    let from = grid_down(best.point - coarse - 4.0 * fine, fine).max(0.0);
    let to = grid_up(best.point + coarse + 4.0 * fine, fine).min(span);
    let candidates: Vec<_> = coarse_points.iter().filter(|c| c.2 <= best.point + 2.0 * coarse + 1e-9).collect();
    let mut found: Option<Side> = None;
    for &&(index, vector, coarse_point) in &candidates {
        let transfer = ramp(Ramp { index, vector, from, to, step: fine, fine: true })?;
        points += transfer.len();
        let Some(point) = transfer.first_unity() else { continue };
        let volts = (axis.volts(from), axis.volts(coarse_point), axis.volts(point));
        if from > 0.0 && point < from + 2.0 * fine {
            return fail(format!(
                "vector {vector} reaches a slope of one at the start of its fine ramp from {:.4} V, \
                 although its coarse point is {:.4} V",
                volts.0, volts.1
            ));
        }
        if (point - coarse_point).abs() > coarse {
            return fail(format!(
                "vector {vector} has its coarse point at {:.4} V and its fine point at {:.4} V, \
                 more than one coarse step apart",
                volts.1, volts.2
            ));
        }
        if earlier(point, index, &found) {
            found = Some(Side { point, vector: vector.clone(), index });
        }
    }
    let Some(side) = found else {
        return fail(format!(
            "no vector reaches a slope of one on its fine ramp from {:.4} to {:.4} V, \
             although vector {} did at {:.4} V on its coarse ramp",
            axis.volts(from),
            axis.volts(to),
            best.vector,
            axis.volts(best.point)
        ));
    };
    Ok(Found { side: in_volts(side), coarse_ramps: vectors.len(), fine_ramps: candidates.len(), points })
}
