use crate::corner::Corner;
use crate::law::{self, Devices, Drive, Floors, Law};
use crate::rails::{self, Curve, Margins, Pair, RailsError, Widths};
use crate::spice::{Session, Table};
use std::path::{Path, PathBuf};

/// What the rails bench needs of one cell: the netlist with its subcircuit,
/// and the logic stage's outputs inside it.
#[derive(Debug, Clone)]
pub struct Stage {
    pub netlist: PathBuf,
    pub cell: String,
    /// extra .param lines, such as the sizes of a parametrised netlist
    pub params: Vec<(String, String)>,
    pub outputs: Vec<String>,
    pub widths: Widths,
}

#[derive(Debug, Clone)]
pub struct Setup {
    pub corner: Corner,
    /// a deck header to use in place of the corner's own .lib line
    pub header: Option<String>,
    pub pdk_root: String,
    pub floors: Floors,
    /// fa_2's worst arc at tt over that at this corner, which scaled the drive targets
    pub scale: f64,
    pub folder: PathBuf,
}

#[derive(Debug, Clone)]
pub struct Solution {
    pub corner: Corner,
    pub floors: Floors,
    pub scale: f64,
    pub law: Law,
    pub on_off: (f64, f64),
    pub fight: (f64, f64),
    /// per um at the final pair: nfet and hvt pfet off
    pub leakage: (f64, f64),
    /// per um at the final pair, in the order of Drive::ALL
    pub drive: [f64; 4],
    pub sweeps: usize,
}

const DEVICE_STEP: f64 = 1e-3;
const TRANSFER_STEP: f64 = 2e-3;

/// A, B and CIN as bits; vector "100" has A high.
const VECTORS: [&str; 8] = ["000", "001", "010", "011", "100", "101", "110", "111"];

/// Written into each corner's folder once its rails are solved, for other
/// benches to include.
pub const FINAL_DECK: &str = "final.spice";

fn header(setup: &Setup) -> String {
    setup.header.clone().unwrap_or_else(|| setup.corner.header(&setup.pdk_root))
}

/// The corner's header with the final pair as parameters vs2 and vd2, at the
/// precision the bench prints them.
pub fn final_deck(header: &str, pair: Pair) -> String {
    format!("{}\n.param vs2={:.6} vd2={:.6}\n", header.trim_end(), pair.vs2, pair.vd2)
}

fn deck(setup: &Setup, stage: &Stage) -> Result<String, RailsError> {
    let netlist = std::fs::canonicalize(&stage.netlist)
        .map_err(|e| RailsError(format!("{}: {e}", stage.netlist.display())))?;
    let header = header(setup);
    let params: String = stage.params.iter().map(|(n, v)| format!(".param {n}={v}\n")).collect();
    Ok(format!(
        "Inner rails and logic-stage transfers of {cell} at {corner}
{header}
.param vdd={vdd}
{params}.include {netlist}

* one gate source: nfet Vgs = v, both pfets |Vgs| = v, |Vds| = vdd
Vsupply supply 0 {vdd}
Vgate gn 0 0
Egate gp 0 supply gn 1
Vndrain dn 0 {vdd}
Vpdrain dp 0 0
Vbdrain db 0 0
XMN dn gn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMP dp gp supply supply sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMB db gp supply supply sky130_fd_pr__pfet_01v8 w=1 l=0.15

* logic stage: each input takes the low or the high level by its select
Vd1 vd1 0 {vdd}
Vs1 vs1 0 0
Vd2 vd2 0 {vd2}
Vs2 vs2 0 {vs2}
Vlo lo 0 0
Vhi hi 0 {vdd}
Vsela sela 0 0
Vselb selb 0 0
Vselc selc 0 0
Ba a 0 V = v(lo) + v(sela) * (v(hi) - v(lo))
Bb b 0 V = v(lo) + v(selb) * (v(hi) - v(lo))
Bc cin 0 V = v(lo) + v(selc) * (v(hi) - v(lo))
Xdut a b cin cout sum vd1 vs1 vd2 vs2 {cell}
.end
",
        cell = stage.cell,
        corner = setup.corner.name,
        vdd = setup.corner.vdd,
        vd2 = 0.6 * setup.corner.vdd,
        vs2 = 0.35 * setup.corner.vdd,
        netlist = netlist.display(),
    ))
}

struct Bench<'a> {
    session: Session,
    stage: &'a Stage,
    vdd: f64,
    sweeps: usize,
}

impl Bench<'_> {
    fn table(&mut self, name: &str, sweep: &str, vectors: &[String]) -> Result<Table, RailsError> {
        let table = self.session.table(name, sweep, vectors)?;
        self.sweeps += 1;
        Ok(table)
    }

    fn devices(&mut self) -> Result<Devices, RailsError> {
        let sweep = format!("dc vgate 0 {} {DEVICE_STEP}", self.vdd);
        let probes: Vec<String> = ["i(vndrain)", "i(vpdrain)", "i(vbdrain)"].map(String::from).to_vec();
        let table = self.table("devices", &sweep, &probes)?;
        let volts = table.sweep(0.0, self.vdd, DEVICE_STEP)?.to_vec();
        let nfet: Vec<f64> = table.column("i(vndrain)")?.iter().map(|i| -i).collect();
        Ok(Devices {
            nfet: Curve::new("nfet_01v8", volts.clone(), nfet)?,
            hvt: Curve::new("pfet_01v8_hvt", volts.clone(), table.column("i(vpdrain)")?.to_vec())?,
            pfet: Curve::new("pfet_01v8", volts, table.column("i(vbdrain)")?.to_vec())?,
        })
    }

    fn select(&mut self, vector: &str) -> Result<(), RailsError> {
        let bits: Vec<char> = vector.chars().collect();
        let commands: Vec<String> = ["vsela", "vselb", "vselc"]
            .iter()
            .zip(&bits)
            .map(|(source, bit)| format!("alter {source} dc = {bit}"))
            .collect();
        let commands: Vec<&str> = commands.iter().map(String::as_str).collect();
        self.session.run(&commands)?;
        Ok(())
    }

    fn probes(&self) -> Vec<String> {
        self.stage.outputs.iter().map(|o| format!("v(xdut.{o})")).collect()
    }

    fn outputs<'t>(&self, table: &'t Table) -> Result<Vec<&'t [f64]>, RailsError> {
        self.probes().iter().map(|p| Ok(table.column(p)?)).collect()
    }

    /// Unity-gain point of one vector, with the other level held and the
    /// swept inputs moving together from `from` to `to`; `falling` scans the
    /// transfer from its top, for high inputs that fall.
    fn unity_point(&mut self, vector: &str, level: f64, span: (f64, f64, f64), falling: bool) -> Result<f64, RailsError> {
        let (held, swept) = if falling { ("vlo", "vhi") } else { ("vhi", "vlo") };
        let (from, to, step) = span;
        self.select(vector)?;
        self.session.run(&[&format!("alter {held} dc = {level}")])?;
        let sweep = format!("dc {swept} {from:.5} {to:.5} {step}");
        let table = self.table(&format!("{swept}_{vector}_{}", self.sweeps), &sweep, &self.probes())?;
        let x = table.sweep(from, to, step)?.to_vec();
        let outputs = self.outputs(&table)?;
        let point = if falling {
            rails::unity_gain_falling(&x, &outputs)
        } else {
            rails::unity_gain_rising(&x, &outputs)
        };
        let direction = if falling { "high inputs falling" } else { "low inputs rising" };
        point.map_err(|e| RailsError(format!("vector {vector} with its {direction}: {e}")))
    }

    /// The lowest unity-gain point of every vector with a low input, those
    /// inputs rising from 0 to the last step below Vd2.
    fn vil(&mut self, vd2: f64) -> Result<(f64, String), RailsError> {
        let end = (vd2 / TRANSFER_STEP).floor() * TRANSFER_STEP;
        let mut lowest: Option<(f64, String)> = None;
        for vector in VECTORS.iter().filter(|v| v.contains('0')) {
            let point = self.unity_point(vector, vd2, (0.0, end, TRANSFER_STEP), false)?;
            if lowest.as_ref().is_none_or(|(v, _)| point < *v) {
                lowest = Some((point, vector.to_string()));
            }
        }
        Ok(lowest.expect("seven vectors hold a low input"))
    }

    /// The highest unity-gain point of every vector with a high input, those
    /// inputs falling from vdd to the first step above Vs2.
    fn vih(&mut self, vs2: f64) -> Result<(f64, String), RailsError> {
        let start = (vs2 / TRANSFER_STEP).ceil() * TRANSFER_STEP;
        let mut highest: Option<(f64, String)> = None;
        for vector in VECTORS.iter().filter(|v| v.contains('1')) {
            let point = self.unity_point(vector, vs2, (start, self.vdd, TRANSFER_STEP), true)?;
            if highest.as_ref().is_none_or(|(v, _)| point > *v) {
                highest = Some((point, vector.to_string()));
            }
        }
        Ok(highest.expect("seven vectors hold a high input"))
    }

    /// Drain currents at the final pair from operating points, a second
    /// simulation beside the interpolated sweep.
    fn check_currents(&mut self, devices: &Devices, pair: Pair) -> Result<(), RailsError> {
        let (nfet, hvt, pfet) = (&devices.nfet, &devices.hvt, &devices.pfet);
        let points = [
            ("nfet_01v8", pair.vs2, "-i(vndrain)", nfet),
            ("nfet_01v8", pair.vd2, "-i(vndrain)", nfet),
            ("nfet_01v8", self.vdd - pair.vs2, "-i(vndrain)", nfet),
            ("pfet_01v8_hvt", self.vdd - pair.vd2, "i(vpdrain)", hvt),
            ("pfet_01v8_hvt", self.vdd - pair.vs2, "i(vpdrain)", hvt),
            ("pfet_01v8", pair.vd2, "i(vbdrain)", pfet),
        ];
        for (device, volts, probe, curve) in points {
            let lines = self.session.run(&[&format!("alter vgate dc = {volts:.6}"), "op", &format!("print {probe}")])?;
            let value = lines
                .iter()
                .rev()
                .find_map(|l| l.split_once(" = ").and_then(|(_, v)| v.trim().parse::<f64>().ok()))
                .ok_or_else(|| RailsError(format!("no operating point of {probe}")))?;
            let interpolated = curve.at(volts)?;
            if !((value / interpolated - 1.0).abs() < 0.01) {
                return Err(RailsError(format!(
                    "{device} at {volts:.4} V: the operating point gives {value:e} A, the sweep {interpolated:e} A"
                )));
            }
        }
        Ok(())
    }

    /// The binding unity-gain points again, on a four times finer step over
    /// 40 mV around each. A point on the first step of that window means the
    /// slope was already one where the window starts, which also fails.
    fn check_unity(&mut self, law: &Law) -> Result<(), RailsError> {
        let (pair, margins) = (law.pair, &law.margins);
        let fine = TRANSFER_STEP / 4.0;
        let runs = [
            (margins.low_vector.clone(), pair.vd2, margins.vil, false),
            (margins.high_vector.clone(), pair.vs2, margins.vih, true),
        ];
        for (vector, level, point, falling) in runs {
            let from = ((point - 0.02) / fine).round() * fine;
            let to = from + 80.0 * fine;
            let found = self.unity_point(&vector, level, (from, to, fine), falling)?;
            let edge = if falling { to - fine } else { from + fine };
            if (found - edge).abs() < fine || (found - point).abs() > 1e-3 {
                return Err(RailsError(format!(
                    "vector {vector}: the unity-gain point is {point:.4} V on the sweep and {found:.4} V on the finer one"
                )));
            }
        }
        Ok(())
    }
}

/// Solves the rails law at one corner and checks the solution with
/// operating points and a finer transfer.
pub fn solve(setup: &Setup, stage: &Stage) -> Result<Solution, RailsError> {
    let folder = &setup.folder;
    std::fs::create_dir_all(folder).map_err(|e| RailsError(format!("{}: {e}", folder.display())))?;
    write(&folder.join("rails.spice"), &deck(setup, stage)?)?;

    let session = Session::start(folder, "rails.spice")?;
    let vdd = setup.corner.vdd;
    let mut bench = Bench { session, stage, vdd, sweeps: 0 };

    let devices = bench.devices()?;
    // a unity-gain point moves only with the other rail, so it is swept
    // again only when that rail has moved
    let mut low: Option<(f64, (f64, String))> = None;
    let mut high: Option<(f64, (f64, String))> = None;
    let law = law::solve(&devices, vdd, &setup.floors, |pair: Pair| {
        if low.as_ref().is_none_or(|(vd2, _)| *vd2 != pair.vd2) {
            low = Some((pair.vd2, bench.vil(pair.vd2)?));
        }
        if high.as_ref().is_none_or(|(vs2, _)| *vs2 != pair.vs2) {
            high = Some((pair.vs2, bench.vih(pair.vs2)?));
        }
        let (vil, low_vector) = low.clone().expect("swept").1;
        let (vih, high_vector) = high.clone().expect("swept").1;
        Ok(Margins { vil, vih, low_vector, high_vector })
    })?;
    let pair = law.pair;
    bench.check_currents(&devices, pair)?;
    bench.check_unity(&law)?;
    write(&folder.join(FINAL_DECK), &final_deck(&header(setup), pair))?;
    let mut drive = [0.0; 4];
    for (value, kind) in drive.iter_mut().zip(Drive::ALL) {
        *value = devices.current(kind, vdd, pair)?;
    }
    Ok(Solution {
        corner: setup.corner.clone(),
        floors: setup.floors,
        scale: setup.scale,
        on_off: devices.on_off(vdd, pair)?,
        fight: rails::fight(&devices.nfet, &devices.hvt, vdd, pair, stage.widths)?,
        leakage: (devices.nfet.at(pair.vs2)?, devices.hvt.at(vdd - pair.vd2)?),
        drive,
        law,
        sweeps: bench.sweeps,
    })
}

fn write(path: &Path, text: &str) -> Result<(), RailsError> {
    std::fs::write(path, text).map_err(|e| RailsError(format!("{}: {e}", path.display())))
}

impl Solution {
    /// Each drive current over its target, in the order of Drive::ALL
    pub fn over_target(&self) -> Option<[f64; 4]> {
        let targets = self.floors.targets?;
        let mut ratios = self.drive;
        for (ratio, kind) in ratios.iter_mut().zip(Drive::ALL) {
            *ratio /= targets.get(kind);
        }
        Some(ratios)
    }

    /// Figures as "name = value" lines, each name followed by `suffix`.
    pub fn figures(&self, suffix: &str) -> Vec<(String, f64)> {
        let law = &self.law;
        let pair = law.pair;
        let margins = &law.margins;
        let mut figures = vec![
            ("vs2_ratio".to_string(), law.ratio_pair.vs2),
            ("vd2_ratio".to_string(), law.ratio_pair.vd2),
            ("vs2".to_string(), pair.vs2),
            ("vd2".to_string(), pair.vd2),
            ("swing".to_string(), pair.swing()),
            ("nfet_on_off".to_string(), self.on_off.0),
            ("pfet_on_off".to_string(), self.on_off.1),
            ("noise_margin_low_pct".to_string(), 100.0 * margins.low_share(pair)),
            ("noise_margin_high_pct".to_string(), 100.0 * margins.high_share(pair)),
            ("noise_margin_low_mv".to_string(), 1e3 * (margins.vil - pair.vs2)),
            ("noise_margin_high_mv".to_string(), 1e3 * (pair.vd2 - margins.vih)),
            ("margin_floor_mv".to_string(), 1e3 * (self.floors.margin * pair.swing() + self.floors.guard)),
            ("fight_up".to_string(), self.fight.0),
            ("fight_down".to_string(), self.fight.1),
            ("nfet_off_ua".to_string(), 1e6 * self.leakage.0),
            ("pfet_off_ua".to_string(), 1e6 * self.leakage.1),
        ];
        for (kind, amps) in Drive::ALL.iter().zip(self.drive) {
            figures.push((format!("{}_ua", kind.name()), 1e6 * amps));
        }
        if let (Some(targets), Some(ratios)) = (self.floors.targets, self.over_target()) {
            for (kind, ratio) in Drive::ALL.iter().zip(ratios) {
                figures.push((format!("{}_target_ua", kind.name()), 1e6 * targets.get(*kind)));
                figures.push((format!("{}_over_target", kind.name()), ratio));
            }
        }
        figures.push(("unmet_floors".to_string(), law.unmet.len() as f64));
        figures.into_iter().map(|(name, value)| (format!("{name}{suffix}"), value)).collect()
    }
}
