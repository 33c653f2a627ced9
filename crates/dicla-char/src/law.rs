// The rails law: the narrowest pair of inner rails that meets the ratio, margin and drive floors

use crate::error::{fail, RailsError};
use crate::rails::{self, grid_down, grid_up, Curve, Margins, Pair};
use std::fmt;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Rail {
    Vs2,
    Vd2,
}

impl fmt::Display for Rail {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(match self {
            Rail::Vs2 => "Vs2",
            Rail::Vd2 => "Vd2",
        })
    }
}

/// The four on currents that set the delay of a qr cell
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Drive {
    /// logic-stage pfet_01v8_hvt with its gate at Vs2
    LogicPfet,
    /// logic-stage nfet_01v8 with its gate at Vd2
    LogicNfet,
    /// buffer pfet_01v8, source on Vd2 and gate at Vs1
    BufferPfet,
    /// buffer nfet_01v8, source on Vs2 and gate at Vd1
    BufferNfet,
}

impl Drive {
    pub const ALL: [Drive; 4] = [Drive::LogicPfet, Drive::LogicNfet, Drive::BufferPfet, Drive::BufferNfet];

    pub fn name(self) -> &'static str {
        match self {
            Drive::LogicPfet => "logic_pfet",
            Drive::LogicNfet => "logic_nfet",
            Drive::BufferPfet => "buffer_pfet",
            Drive::BufferNfet => "buffer_nfet",
        }
    }

    /// The rail that raises this current when it moves outward
    pub fn rail(self) -> Rail {
        match self {
            Drive::LogicPfet | Drive::BufferNfet => Rail::Vs2,
            Drive::LogicNfet | Drive::BufferPfet => Rail::Vd2,
        }
    }

    /// |Vgs| of the device at a pair
    pub fn gate(self, vdd: f64, pair: Pair) -> f64 {
        match self.rail() {
            Rail::Vs2 => vdd - pair.vs2,
            Rail::Vd2 => pair.vd2,
        }
    }

    fn index(self) -> usize {
        self as usize
    }
}

/// Drain current against |Vgs| of the three device types, per um at L = 0.15 um and |Vds| = vdd
#[derive(Debug, Clone)]
pub struct Devices {
    pub nfet: Curve,
    pub hvt: Curve,
    pub pfet: Curve,
}

impl Devices {
    pub fn curve(&self, drive: Drive) -> &Curve {
        match drive {
            Drive::LogicPfet => &self.hvt,
            Drive::LogicNfet | Drive::BufferNfet => &self.nfet,
            Drive::BufferPfet => &self.pfet,
        }
    }

    pub fn current(&self, drive: Drive, vdd: f64, pair: Pair) -> Result<f64, RailsError> {
        self.curve(drive).at(drive.gate(vdd, pair))
    }

    /// Ion/Ioff of the nfet and of the hvt pfet
    pub fn on_off(&self, vdd: f64, pair: Pair) -> Result<(f64, f64), RailsError> {
        rails::on_off(&self.nfet, &self.hvt, vdd, pair)
    }
}

/// The least drive currents of a corner, in A per um
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Targets {
    amps: [f64; 4],
}

impl Targets {
    /// Currents in the order of Drive::ALL
    pub fn new(amps: [f64; 4]) -> Result<Targets, RailsError> {
        for (drive, value) in Drive::ALL.iter().zip(amps) {
            if !(value.is_finite() && value > 0.0) {
                return fail(format!("drive target of the {} is {value} A, not a positive current", drive.name()));
            }
        }
        Ok(Targets { amps })
    }

    pub fn get(&self, drive: Drive) -> f64 {
        self.amps[drive.index()]
    }
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Floors {
    /// least Ion/Ioff of each device type
    pub ratio: f64,
    /// least noise margin, as a share of the swing
    pub margin: f64,
    /// volts added to each margin's demand for extraction and mismatch
    pub guard: f64,
    pub targets: Option<Targets>,
}

impl Floors {
    fn check(&self, vdd: f64) -> Result<(), RailsError> {
        if !(self.ratio > 1.0) {
            return fail(format!("on/off ratio {} must exceed 1", self.ratio));
        }
        if !(self.margin > 0.0 && self.margin < 0.5) {
            return fail(format!("margin {} must lie between 0 and one half of the swing", self.margin));
        }
        if !(self.guard >= 0.0 && self.guard < vdd / 2.0) {
            return fail(format!("guard band {} V must lie between 0 and vdd / 2", self.guard));
        }
        Ok(())
    }
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Floor {
    Ratio,
    Margin,
    Drive(Drive),
}

impl fmt::Display for Floor {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            Floor::Ratio => f.write_str("ratio"),
            Floor::Margin => f.write_str("margin"),
            Floor::Drive(drive) => write!(f, "drive ({})", drive.name()),
        }
    }
}

/// Where one floor puts its rail: the highest Vs2 or the lowest Vd2 that
/// meets it. Infinite when no rail within the device sweep meets it.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Demand {
    pub floor: Floor,
    pub volts: f64,
}

/// The demand that holds the rail furthest out: the least on Vs2, the
/// greatest on Vd2. Of equal demands the first stays.
pub fn tightest(rail: Rail, demands: &[Demand]) -> Result<Demand, RailsError> {
    let Some(&first) = demands.first() else {
        return fail(format!("no floor makes a demand on {rail}"));
    };
    Ok(demands[1..].iter().fold(first, |best, &demand| {
        let further = match rail {
            Rail::Vs2 => demand.volts < best.volts,
            Rail::Vd2 => demand.volts > best.volts,
        };
        if further {
            demand
        } else {
            best
        }
    }))
}

/// The rail at which one drive current meets its target
pub fn drive_demand(devices: &Devices, vdd: f64, drive: Drive, target: f64) -> Result<Demand, RailsError> {
    let gate = devices.curve(drive).reach(target)?;
    let volts = match (drive.rail(), gate) {
        (Rail::Vs2, Some(gate)) => vdd - gate,
        (Rail::Vs2, None) => f64::NEG_INFINITY,
        (Rail::Vd2, Some(gate)) => gate,
        (Rail::Vd2, None) => f64::INFINITY,
    };
    Ok(Demand { floor: Floor::Drive(drive), volts })
}

/// Every floor's demand on Vs2 and on Vd2 at a pair whose margins were
/// measured. The ratio and margin demands on one rail move with the other
/// rail, so they hold only at this pair.
pub fn demands(
    devices: &Devices,
    vdd: f64,
    floors: &Floors,
    pair: Pair,
    margins: &Margins,
) -> Result<(Vec<Demand>, Vec<Demand>), RailsError> {
    let (t, g) = (floors.margin, floors.guard);
    let ratio_vs2 = devices.nfet.crossing(devices.nfet.at(pair.vd2)? / floors.ratio)?;
    let ratio_vd2 = vdd - devices.hvt.crossing(devices.hvt.at(vdd - pair.vs2)? / floors.ratio)?;
    let mut low = vec![
        Demand { floor: Floor::Ratio, volts: ratio_vs2 },
        Demand { floor: Floor::Margin, volts: (margins.vil - t * pair.vd2 - g) / (1.0 - t) },
    ];
    let mut high = vec![
        Demand { floor: Floor::Ratio, volts: ratio_vd2 },
        Demand { floor: Floor::Margin, volts: (margins.vih - t * pair.vs2 + g) / (1.0 - t) },
    ];
    if let Some(targets) = &floors.targets {
        for drive in Drive::ALL {
            let demand = drive_demand(devices, vdd, drive, targets.get(drive))?;
            match drive.rail() {
                Rail::Vs2 => low.push(demand),
                Rail::Vd2 => high.push(demand),
            }
        }
    }
    Ok((low, high))
}

/// A floor that the pair does not meet, which happens only with its rail at Vs1 or Vd1
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Unmet {
    pub floor: Floor,
    pub rail: Rail,
    pub demand: f64,
}

fn unmet(pair: Pair, low: &[Demand], high: &[Demand]) -> Vec<Unmet> {
    const SLACK: f64 = 1e-9;
    let short_low = low.iter().filter(|d| pair.vs2 > d.volts + SLACK).map(|d| (d, Rail::Vs2));
    let short_high = high.iter().filter(|d| pair.vd2 < d.volts - SLACK).map(|d| (d, Rail::Vd2));
    short_low.chain(short_high).map(|(d, rail)| Unmet { floor: d.floor, rail, demand: d.volts }).collect()
}

#[derive(Debug, Clone, PartialEq)]
pub struct Law {
    /// where each device type has exactly the least ratio
    pub ratio_pair: Pair,
    pub pair: Pair,
    pub margins: Margins,
    /// the binding demand on each rail at the final pair
    pub vs2: Demand,
    pub vd2: Demand,
    /// floors left unmet with their rail clamped at Vs1 or Vd1
    pub unmet: Vec<Unmet>,
    pub rounds: usize,
    /// every pair measured, with its low and high margins as shares
    pub history: Vec<(Pair, f64, f64)>,
}

impl Law {
    /// The rails whose binding floor is the margin
    pub fn margin_binds(&self) -> Vec<Rail> {
        [(Rail::Vs2, self.vs2), (Rail::Vd2, self.vd2)]
            .into_iter()
            .filter(|(_, demand)| demand.floor == Floor::Margin)
            .map(|(rail, _)| rail)
            .collect()
    }
}

/// A pair is settled when the next proposal lies within 0.5 mV of it.
const SETTLED: f64 = 5e-4;
const ROUNDS: usize = 24;

fn clamp(pair: Pair, vdd: f64) -> Pair {
    Pair { vs2: pair.vs2.clamp(0.0, vdd), vd2: pair.vd2.clamp(0.0, vdd) }
}

/// Solves the law at one corner. It starts from the pair where both device
/// types have exactly the least ratio, moved out to the drive floors, and
/// puts each rail at its tightest demand until the pair settles. The stage
/// is measured again at every pair, because the ratio and margin demands on
/// one rail move with the other rail. A floor that would need a rail beyond
/// Vs1 or Vd1 leaves that rail clamped and is reported as unmet.
pub fn solve(
    devices: &Devices,
    vdd: f64,
    floors: &Floors,
    mut measure: impl FnMut(Pair) -> Result<Margins, RailsError>,
) -> Result<Law, RailsError> {
    floors.check(vdd)?;
    let ratio_pair = rails::solve_pair(&devices.nfet, &devices.hvt, vdd, floors.ratio)?;
    let mut pair = ratio_pair.outward();

    // the drive demands do not depend on the other rail
    if let Some(targets) = &floors.targets {
        for drive in Drive::ALL {
            let demand = drive_demand(devices, vdd, drive, targets.get(drive))?;
            match drive.rail() {
                Rail::Vs2 => pair.vs2 = pair.vs2.min(grid_down(demand.volts)),
                Rail::Vd2 => pair.vd2 = pair.vd2.max(grid_up(demand.volts)),
            }
        }
        pair = clamp(pair, vdd);
    }

    let mut history = Vec::new();
    for round in 1..=ROUNDS {
        let margins = measure(pair)?;
        history.push((pair, margins.low_share(pair), margins.high_share(pair)));
        let (low, high) = demands(devices, vdd, floors, pair, &margins)?;
        let (vs2, vd2) = (tightest(Rail::Vs2, &low)?, tightest(Rail::Vd2, &high)?);
        let next = clamp(Pair { vs2: grid_down(vs2.volts), vd2: grid_up(vd2.volts) }, vdd);
        if next.vd2 <= next.vs2 {
            return fail(format!(
                "the floors put Vd2 at {:.4} V, not above Vs2 at {:.4} V (the {} and {} floors)",
                next.vd2, next.vs2, vd2.floor, vs2.floor
            ));
        }
        let short = unmet(pair, &low, &high);
        let settled = (next.vs2 - pair.vs2).abs() < SETTLED && (next.vd2 - pair.vd2).abs() < SETTLED;
        if (settled && short.is_empty()) || next == pair {
            let clamped = |u: &Unmet| match u.rail {
                Rail::Vs2 => pair.vs2 == 0.0,
                Rail::Vd2 => pair.vd2 == vdd,
            };
            if let Some(u) = short.iter().find(|u| !clamped(u)) {
                return fail(format!(
                    "the {} floor wants {} at {:.4} V but the pair stays at {:.4} and {:.4} V",
                    u.floor, u.rail, u.demand, pair.vs2, pair.vd2
                ));
            }
            return Ok(Law { ratio_pair, pair, margins, vs2, vd2, unmet: short, rounds: round, history });
        }
        pair = next;
    }
    fail(format!("the rails did not settle in {ROUNDS} rounds, last pair {:.4} and {:.4} V", pair.vs2, pair.vd2))
}
