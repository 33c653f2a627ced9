pub use crate::error::RailsError;
use crate::error::fail;

/// Drain current of one device type against |Vgs|, per um of width, with
/// |Vds| = vdd.
#[derive(Debug, Clone)]
pub struct Curve {
    pub name: String,
    pub volts: Vec<f64>,
    pub amps: Vec<f64>,
    floor: f64,
}

impl Curve {
    /// Below about 100 times the Vgs = 0 current the junction leakage is flat
    /// and noisy, so the curve must rise strictly only above that floor, and
    /// no crossing may be taken below it.
    pub fn new(name: &str, volts: Vec<f64>, amps: Vec<f64>) -> Result<Curve, RailsError> {
        if volts.len() != amps.len() || volts.len() < 2 {
            return fail(format!("{name}: {} voltages against {} currents", volts.len(), amps.len()));
        }
        if volts.windows(2).any(|w| w[1] <= w[0]) {
            return fail(format!("{name}: the gate sweep does not rise"));
        }
        if amps.iter().any(|&a| !(a > 0.0)) {
            return fail(format!("{name}: drain current not positive over the sweep"));
        }
        let floor = 100.0 * amps[0];
        for i in 1..amps.len() {
            if amps[i] > floor && amps[i] <= amps[i - 1] {
                return fail(format!(
                    "{name}: drain current falls from {:e} to {:e} A at {} V, above the leakage floor",
                    amps[i - 1],
                    amps[i],
                    volts[i]
                ));
            }
        }
        Ok(Curve { name: name.to_string(), volts, amps, floor })
    }

    /// Current at |Vgs| = v, interpolated in ln(I).
    pub fn at(&self, v: f64) -> Result<f64, RailsError> {
        let x = &self.volts;
        if v < x[0] || v > x[x.len() - 1] {
            return fail(format!("{}: {v} V is outside the sweep, {} to {} V", self.name, x[0], x[x.len() - 1]));
        }
        let k = x.partition_point(|&p| p <= v).clamp(1, x.len() - 1);
        let t = (v - x[k - 1]) / (x[k] - x[k - 1]);
        Ok((self.amps[k - 1].ln() + t * (self.amps[k].ln() - self.amps[k - 1].ln())).exp())
    }

    /// The |Vgs| that gives `current`, which must lie between the leakage
    /// floor and the current at the end of the sweep.
    pub fn crossing(&self, current: f64) -> Result<f64, RailsError> {
        let last = self.amps[self.amps.len() - 1];
        if !(current > self.floor) {
            return fail(format!(
                "{}: no crossing of {current:e} A inside the sweep, it lies in the leakage floor below {:e} A",
                self.name, self.floor
            ));
        }
        if !(current <= last) {
            return fail(format!(
                "{}: no crossing of {current:e} A inside the sweep, which ends at {last:e} A",
                self.name
            ));
        }
        let k = self.amps.partition_point(|&a| a < current).clamp(1, self.amps.len() - 1);
        let (low, high) = (self.amps[k - 1].ln(), self.amps[k].ln());
        let t = (current.ln() - low) / (high - low);
        Ok(self.volts[k - 1] + t * (self.volts[k] - self.volts[k - 1]))
    }

    /// The |Vgs| that gives `current`, or None when the sweep ends below it.
    pub fn reach(&self, current: f64) -> Result<Option<f64>, RailsError> {
        if current > self.amps[self.amps.len() - 1] {
            return Ok(None);
        }
        self.crossing(current).map(Some)
    }
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Pair {
    pub vs2: f64,
    pub vd2: f64,
}

impl Pair {
    pub fn swing(&self) -> f64 {
        self.vd2 - self.vs2
    }

    /// The pair on the 0.1 mV grid, each rail rounded outward, so that every
    /// floor met by the exact pair stays met.
    pub fn outward(&self) -> Pair {
        Pair { vs2: grid_down(self.vs2), vd2: grid_up(self.vd2) }
    }
}

/// The pair where each device type has exactly the given on/off ratio:
/// In(Vs2) = In(Vd2) / ratio for the nfet and Ip(vdd - Vd2) = Ip(vdd - Vs2) /
/// ratio for the hvt pfet, by alternating inverse interpolation.
pub fn solve_pair(nfet: &Curve, pfet: &Curve, vdd: f64, ratio: f64) -> Result<Pair, RailsError> {
    if !(ratio > 1.0) {
        return fail(format!("on/off ratio {ratio} must exceed 1"));
    }
    let mut pair = Pair { vs2: 0.3 * vdd, vd2: 0.7 * vdd };
    for _ in 0..100 {
        let vs2 = nfet.crossing(nfet.at(pair.vd2)? / ratio)?;
        let vd2 = vdd - pfet.crossing(pfet.at(vdd - vs2)? / ratio)?;
        let change = (vs2 - pair.vs2).abs() + (vd2 - pair.vd2).abs();
        pair = Pair { vs2, vd2 };
        if change < 1e-7 {
            if pair.vd2 <= pair.vs2 {
                return fail(format!("ratio {ratio} gives Vd2 {:.4} V at or below Vs2 {:.4} V", pair.vd2, pair.vs2));
            }
            return Ok(pair);
        }
    }
    fail(format!("the 1:{ratio} pair did not settle in 100 rounds"))
}

/// Ion/Ioff of the nfet and of the hvt pfet at a pair.
pub fn on_off(nfet: &Curve, pfet: &Curve, vdd: f64, pair: Pair) -> Result<(f64, f64), RailsError> {
    Ok((
        nfet.at(pair.vd2)? / nfet.at(pair.vs2)?,
        pfet.at(vdd - pair.vs2)? / pfet.at(vdd - pair.vd2)?,
    ))
}

/// Widths of one series device of the logic stage, all fingers together.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Widths {
    pub pullup: f64,
    pub pulldown: f64,
}

/// Fight margins of the sum stage: three series on devices of one type
/// against three parallel off devices of the other, with |Vds| = vdd.
pub fn fight(nfet: &Curve, pfet: &Curve, vdd: f64, pair: Pair, widths: Widths) -> Result<(f64, f64), RailsError> {
    let up = (widths.pullup * pfet.at(vdd - pair.vs2)? / 3.0) / (3.0 * widths.pulldown * nfet.at(pair.vs2)?);
    let down = (widths.pulldown * nfet.at(pair.vd2)? / 3.0) / (3.0 * widths.pullup * pfet.at(vdd - pair.vd2)?);
    Ok((up, down))
}

/// First input level, scanning `x` upward, where any output's transfer has
/// a slope of magnitude one.
pub fn unity_gain_rising(x: &[f64], outputs: &[&[f64]]) -> Result<f64, RailsError> {
    unity_gain(x, outputs, false)
}

/// The same, scanning downward from the top of the sweep.
pub fn unity_gain_falling(x: &[f64], outputs: &[&[f64]]) -> Result<f64, RailsError> {
    unity_gain(x, outputs, true)
}

fn unity_gain(x: &[f64], outputs: &[&[f64]], downward: bool) -> Result<f64, RailsError> {
    if x.len() < 3 || outputs.is_empty() || outputs.iter().any(|o| o.len() != x.len()) {
        return fail(format!("transfer of {} points with outputs of other lengths", x.len()));
    }
    // slope of each interval, placed at its middle
    let intervals = x.len() - 1;
    let middle: Vec<f64> = (0..intervals).map(|i| (x[i] + x[i + 1]) / 2.0).collect();
    let slope = |i: usize| -> f64 {
        outputs
            .iter()
            .map(|o| ((o[i + 1] - o[i]) / (x[i + 1] - x[i])).abs())
            .fold(0.0, f64::max)
    };
    let order: Vec<usize> = if downward { (0..intervals).rev().collect() } else { (0..intervals).collect() };
    let mut previous: Option<(f64, f64)> = None;
    for i in order {
        let (position, gain) = (middle[i], slope(i));
        if gain >= 1.0 {
            return Ok(match previous {
                None => position,
                Some((before, before_gain)) => before + (position - before) * (1.0 - before_gain) / (gain - before_gain),
            });
        }
        previous = Some((position, gain));
    }
    fail(format!("no output reaches a slope of one between {} and {} V", x[0], x[x.len() - 1]))
}

/// Unity-gain points of the logic stage at one pair: the lowest over every
/// vector whose low inputs rise together with the high inputs at Vd2, and
/// the highest over every vector whose high inputs fall together with the
/// low inputs at Vs2.
#[derive(Debug, Clone, PartialEq)]
pub struct Margins {
    pub vil: f64,
    pub vih: f64,
    pub low_vector: String,
    pub high_vector: String,
}

impl Margins {
    pub fn low_share(&self, pair: Pair) -> f64 {
        (self.vil - pair.vs2) / pair.swing()
    }

    pub fn high_share(&self, pair: Pair) -> f64 {
        (pair.vd2 - self.vih) / pair.swing()
    }
}

/// Rails are placed on a 0.1 mV grid.
const GRID: f64 = 1e-4;

// A value already on the grid stays there despite its last bits.
pub(crate) fn grid_down(volts: f64) -> f64 {
    (volts / GRID + 1e-6).floor() * GRID
}

pub(crate) fn grid_up(volts: f64) -> f64 {
    (volts / GRID - 1e-6).ceil() * GRID
}
