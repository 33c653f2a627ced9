use crate::corner::Corner;
use crate::rails::{self, Curve, Margins, Pair, RailsError, Widening, Widths};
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
    pub ratio: f64,
    pub target: f64,
    pub folder: PathBuf,
}

#[derive(Debug, Clone)]
pub struct Solution {
    pub corner: Corner,
    pub ratio: f64,
    pub widening: Widening,
    pub on_off: (f64, f64),
    pub rule_on_off: (f64, f64),
    pub fight: (f64, f64),
    /// per um at the final pair: nfet on and off, hvt pfet on and off
    pub currents: [f64; 4],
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

* one gate source: nfet Vgs = v, hvt pfet |Vgs| = v, |Vds| = vdd
Vsupply supply 0 {vdd}
Vgate gn 0 0
Egate gp 0 supply gn 1
Vndrain dn 0 {vdd}
Vpdrain dp 0 0
XMN dn gn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMP dp gp supply supply sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15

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

    fn devices(&mut self) -> Result<(Curve, Curve), RailsError> {
        let sweep = format!("dc vgate 0 {} {DEVICE_STEP}", self.vdd);
        let table = self.table("devices", &sweep, &["i(vndrain)".into(), "i(vpdrain)".into()])?;
        let volts = table.sweep(0.0, self.vdd, DEVICE_STEP)?.to_vec();
        let nfet: Vec<f64> = table.column("i(vndrain)")?.iter().map(|i| -i).collect();
        let pfet = table.column("i(vpdrain)")?.to_vec();
        Ok((Curve::new("nfet_01v8", volts.clone(), nfet)?, Curve::new("pfet_01v8_hvt", volts, pfet)?))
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
    fn check_currents(&mut self, nfet: &Curve, pfet: &Curve, pair: Pair) -> Result<(), RailsError> {
        let points = [
            ("nfet_01v8", pair.vs2, "-i(vndrain)", nfet),
            ("nfet_01v8", pair.vd2, "-i(vndrain)", nfet),
            ("pfet_01v8_hvt", self.vdd - pair.vd2, "i(vpdrain)", pfet),
            ("pfet_01v8_hvt", self.vdd - pair.vs2, "i(vpdrain)", pfet),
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
    fn check_unity(&mut self, widening: &Widening) -> Result<(), RailsError> {
        let (pair, margins) = (widening.pair, &widening.margins);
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

/// Solves the rule's pair at one corner, widens it until the logic stage's
/// shifted noise margins reach the target, and reports both pairs.
pub fn solve(setup: &Setup, stage: &Stage) -> Result<Solution, RailsError> {
    let folder = &setup.folder;
    std::fs::create_dir_all(folder).map_err(|e| RailsError(format!("{}: {e}", folder.display())))?;
    write(&folder.join("rails.spice"), &deck(setup, stage)?)?;

    let session = Session::start(folder, "rails.spice")?;
    let vdd = setup.corner.vdd;
    let mut bench = Bench { session, stage, vdd, sweeps: 0 };

    let (nfet, pfet) = bench.devices()?;
    let rule = rails::solve_pair(&nfet, &pfet, vdd, setup.ratio)?;
    // a unity-gain point moves only with the other rail, so it is swept
    // again only when that rail has moved
    let mut low: Option<(f64, (f64, String))> = None;
    let mut high: Option<(f64, (f64, String))> = None;
    let widening = rails::widen(rule, vdd, setup.target, |pair: Pair| {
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
    let pair = widening.pair;
    bench.check_currents(&nfet, &pfet, pair)?;
    bench.check_unity(&widening)?;
    write(&folder.join(FINAL_DECK), &final_deck(&header(setup), pair))?;
    Ok(Solution {
        corner: setup.corner.clone(),
        ratio: setup.ratio,
        on_off: rails::on_off(&nfet, &pfet, vdd, pair)?,
        rule_on_off: rails::on_off(&nfet, &pfet, vdd, rule)?,
        fight: rails::fight(&nfet, &pfet, vdd, pair, stage.widths)?,
        currents: [nfet.at(pair.vd2)?, nfet.at(pair.vs2)?, pfet.at(vdd - pair.vs2)?, pfet.at(vdd - pair.vd2)?],
        widening,
        sweeps: bench.sweeps,
    })
}

fn write(path: &Path, text: &str) -> Result<(), RailsError> {
    std::fs::write(path, text).map_err(|e| RailsError(format!("{}: {e}", path.display())))
}

impl Solution {
    /// Figures as "name = value" lines, each name followed by `suffix`.
    pub fn figures(&self, suffix: &str) -> Vec<(String, f64)> {
        let w = &self.widening;
        let margins = (100.0 * w.margins.low_share(w.pair), 100.0 * w.margins.high_share(w.pair));
        [
            ("vs2_rule", w.rule.vs2),
            ("vd2_rule", w.rule.vd2),
            ("nfet_on_off_rule", self.rule_on_off.0),
            ("pfet_on_off_rule", self.rule_on_off.1),
            ("vs2", w.pair.vs2),
            ("vd2", w.pair.vd2),
            ("swing", w.pair.swing()),
            ("nfet_on_off", self.on_off.0),
            ("pfet_on_off", self.on_off.1),
            ("noise_margin_low_pct", margins.0),
            ("noise_margin_high_pct", margins.1),
            ("fight_up", self.fight.0),
            ("fight_down", self.fight.1),
            ("nfet_on_ua", 1e6 * self.currents[0]),
            ("nfet_off_ua", 1e6 * self.currents[1]),
            ("pfet_on_ua", 1e6 * self.currents[2]),
            ("pfet_off_ua", 1e6 * self.currents[3]),
            ("vs2_widened_mv", 1e3 * (w.rule.vs2 - w.pair.vs2)),
            ("vd2_widened_mv", 1e3 * (w.pair.vd2 - w.rule.vd2)),
        ]
        .iter()
        .map(|(name, value)| (format!("{name}{suffix}"), *value))
        .collect()
    }
}
