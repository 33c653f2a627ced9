// Printed figures of the levels bench

use crate::levels::{pick_greatest, pick_least, Comparison, Level, Report};

/// Seven significant digits, in fixed or exponent form
pub fn number(value: f64) -> String {
    let size = value.abs();
    if size != 0.0 && !(1e-3..1e6).contains(&size) {
        return format!("{value:.6e}");
    }
    let decimals = if size == 0.0 { 6 } else { (6 - size.log10().floor() as i64).clamp(0, 9) as usize };
    format!("{value:.decimals$}")
}

fn millivolts(volts: f64) -> String {
    format!("{}", (volts * 1e6).round() / 1e3)
}

fn described(level: &Level) -> String {
    format!(
        "vector {}, output {} (expected {}), {} V",
        level.vector,
        level.output,
        level.expected as u8,
        number(level.volts)
    )
}

impl Report {
    /// Comments and figures of the corner, each figure's name ending in `suffix`
    pub fn lines(&self, suffix: &str) -> Vec<String> {
        let c = &self.corner;
        let r = self.rails;
        let m = &self.margins;
        let (least, side, vector) = m.least();
        let mut lines = vec![format!(
            "# {c}: vdd {} V, vs2 {} V, vd2 {} V, vectors as the bits of {}",
            r.vdd,
            r.vs2,
            r.vd2,
            self.inputs.join(" ")
        )];

        // levels
        let worst = &self.levels.worst;
        lines.push(format!("# {c}: worst level at {}", described(worst)));
        lines.push(format!("worst_level_pct{suffix} = {}", number(worst.pct)));
        for level in &self.levels.over {
            lines.push(format!(
                "# over its limit at {c}: {}, level {}% of the {} swing (limit {}%)",
                described(level),
                number(level.pct),
                level.swing.name(),
                level.swing.limit_pct()
            ));
        }

        // margins
        lines.push(format!(
            "# {c}: VIL set by vector {} (low inputs rising), VIH by vector {} (high inputs falling)",
            m.vil.vector, m.vih.vector
        ));
        lines.push(format!("vil{suffix} = {}", number(m.vil.point)));
        lines.push(format!("vih{suffix} = {}", number(m.vih.point)));
        lines.push(format!("noise_margin_low_pct{suffix} = {}", number(m.low_pct)));
        lines.push(format!("noise_margin_high_pct{suffix} = {}", number(m.high_pct)));
        lines.push(format!("# {c}: least noise margin at vector {vector}, {side} side"));
        lines.push(format!("noise_margin_pct{suffix} = {}", number(least)));

        let (low, high, steps) = (self.low, self.high, self.steps);
        let ramps = if steps.fine_only() {
            format!("{} low and {} high ramps at {} mV", low.coarse, high.coarse, millivolts(steps.fine))
        } else {
            format!(
                "{} + {} low and {} + {} high ramps at {} and {} mV",
                low.coarse,
                low.fine,
                high.coarse,
                high.fine,
                millivolts(steps.coarse),
                millivolts(steps.fine)
            )
        };
        lines.push(format!(
            "# {c}: {} operating points, {ramps}, {} points, {:.1} s in one ngspice process",
            self.operating_points,
            low.points + high.points,
            self.seconds
        ));
        lines
    }
}

/// Worst or least figures over corners, with where each was set
#[derive(Debug, Clone, PartialEq)]
pub struct Summary {
    pub worst: (f64, String),
    pub low: (f64, String),
    pub high: (f64, String),
    pub least: (f64, String),
}

pub fn summary(reports: &[Report]) -> Option<Summary> {
    let mut worst = None;
    let mut low = None;
    let mut high = None;
    let mut least = None;
    for r in reports {
        let m = &r.margins;
        let level = &r.levels.worst;
        pick_greatest(&mut worst, level.pct, format!("{}, vector {}, output {}", r.corner, level.vector, level.output));
        pick_least(&mut low, m.low_pct, format!("{}, vector {}", r.corner, m.vil.vector));
        pick_least(&mut high, m.high_pct, format!("{}, vector {}", r.corner, m.vih.vector));
        let (value, side, vector) = m.least();
        pick_least(&mut least, value, format!("{}, vector {vector}, {side} side", r.corner));
    }
    Some(Summary { worst: worst?, low: low?, high: high?, least: least? })
}

impl Summary {
    pub fn lines(&self) -> Vec<String> {
        vec![
            format!("# worst level at {}", self.worst.1),
            format!("worst_level_pct = {}", number(self.worst.0)),
            format!("# least low margin at {}", self.low.1),
            format!("noise_margin_low_pct = {}", number(self.low.0)),
            format!("# least high margin at {}", self.high.1),
            format!("noise_margin_high_pct = {}", number(self.high.0)),
            format!("# least noise margin at {}", self.least.1),
            format!("noise_margin_pct = {}", number(self.least.0)),
        ]
    }
}

impl Comparison {
    /// `SIDE_dc_CORNER` and `SIDE_ramp_CORNER` for each side, "none" without a slope of one
    pub fn lines(&self) -> Vec<String> {
        let c = &self.corner;
        let mut lines = vec![format!(
            "# {c}: vector {} on DC sweeps and on ramps at {} mV",
            self.vector,
            millivolts(self.step)
        )];
        let shown = |point: Option<f64>| point.map(number).unwrap_or_else(|| "none".into());
        for (side, dc, ramp) in &self.points {
            lines.push(format!("{side}_dc_{c} = {}", shown(*dc)));
            lines.push(format!("{side}_ramp_{c} = {}", shown(*ramp)));
        }
        lines
    }
}
