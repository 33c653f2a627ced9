pub use crate::spice::Figures;

/// Figures every point of the window search and every reference must carry.
pub const NEEDED: [&str; 7] =
    ["arcs_fo4", "arcs_58f", "delay_fo4_ps", "delay_58f_ps", "energy_sr_fo4_fj", "energy_sr_58f_fj", "static_sr_nw"];

/// Columns of the points file of the window search.
pub const COLUMNS: [&str; 10] = ["name", "vs2", "vd2", "wbp", "wbn", "wp", "mp", "wn", "mn", "order"];

/// One line of the points file: the tt window, the buffer widths and the
/// logic-stage sizes it is measured with.
#[derive(Debug, Clone, PartialEq)]
pub struct Window {
    pub name: String,
    pub vs2: f64,
    pub vd2: f64,
    pub fields: Vec<String>,
}

impl Window {
    pub fn parse_list(source: &str, text: &str) -> Result<Vec<Window>, String> {
        let mut windows: Vec<Window> = Vec::new();
        for (number, line) in text.lines().enumerate() {
            let line = line.split('#').next().unwrap_or("").trim();
            if line.is_empty() {
                continue;
            }
            let at = format!("{source}:{}", number + 1);
            let fields: Vec<String> = line.split_whitespace().map(str::to_string).collect();
            if fields.len() < COLUMNS.len() {
                return Err(format!("{at}: no column {}", COLUMNS[fields.len()]));
            }
            if fields.len() > COLUMNS.len() {
                return Err(format!("{at}: {} fields, expected {}", fields.len(), COLUMNS.join(" ")));
            }
            let volts = |column: usize| {
                fields[column]
                    .parse::<f64>()
                    .ok()
                    .filter(|v| v.is_finite())
                    .ok_or_else(|| format!("{at}: {} {} is not a number", COLUMNS[column], fields[column]))
            };
            let (vs2, vd2) = (volts(1)?, volts(2)?);
            if vs2 >= vd2 {
                return Err(format!("{at}: vs2 {vs2} is not below vd2 {vd2}"));
            }
            if windows.iter().any(|w| w.name == fields[0]) {
                return Err(format!("{at}: point {} is listed twice", fields[0]));
            }
            windows.push(Window { name: fields[0].clone(), vs2, vd2, fields });
        }
        if windows.is_empty() {
            return Err(format!("{source}: no points"));
        }
        Ok(windows)
    }

    pub fn column(&self, name: &str) -> &str {
        let index = COLUMNS.iter().position(|c| *c == name).expect("a column of COLUMNS");
        &self.fields[index]
    }
}

/// The tt rails that keep every corner's drive targets at or below its
/// clamp currents, from reach.sh.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Reach {
    pub least_vs2: f64,
    pub greatest_vd2: f64,
}

impl Reach {
    pub fn from_figures(figures: &Figures) -> Result<Reach, String> {
        Ok(Reach { least_vs2: figures.get("vs2_least")?, greatest_vd2: figures.get("vd2_greatest")? })
    }

    pub fn reaches(&self, vs2: f64, vd2: f64) -> bool {
        vs2 >= self.least_vs2 && vd2 <= self.greatest_vd2
    }
}

/// What the pick needs of a point or a reference.
#[derive(Debug, Clone, PartialEq)]
pub struct Measured {
    pub name: String,
    pub delay_fo4_ps: f64,
    pub energy_fo4_fj: f64,
    /// every arc measured at both loads
    pub complete: bool,
    pub reachable: bool,
}

impl Measured {
    pub fn new(name: &str, figures: &Figures, reachable: bool) -> Result<Measured, String> {
        Ok(Measured {
            name: name.to_string(),
            delay_fo4_ps: figures.get("delay_fo4_ps")?,
            energy_fo4_fj: figures.get("energy_sr_fo4_fj")?,
            complete: figures.get("arcs_fo4")? == 36.0 && figures.get("arcs_58f")? == 36.0,
            reachable,
        })
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Choice {
    pub index: usize,
    /// the worst arc times (1 + margin) is shorter than the fastest reference's
    pub met: bool,
    pub fastest: String,
    pub limit_ps: f64,
    pub padded_ps: f64,
}

/// Among reachable, complete points, the least energy at a fanout of four
/// whose worst arc there, times 1 + margin, is shorter than the fastest
/// reference's. Failing that, the fastest point whose energy is still below
/// the baseline's. Ties go to the faster point, then the one with less
/// energy, then the first name, so the order of the list never matters.
pub fn pick(points: &[Measured], references: &[Measured], baseline: &Measured, margin: f64) -> Result<Choice, String> {
    if !(margin > -1.0 && margin.is_finite()) {
        return Err(format!("margin {margin} must be a finite number above -1"));
    }
    let fastest = references
        .iter()
        .min_by(|a, b| a.delay_fo4_ps.total_cmp(&b.delay_fo4_ps).then_with(|| a.name.cmp(&b.name)))
        .ok_or("no reference adders")?;
    let limit_ps = fastest.delay_fo4_ps;
    let padded = |point: &Measured| point.delay_fo4_ps * (1.0 + margin);
    let usable: Vec<usize> = (0..points.len()).filter(|&i| points[i].reachable && points[i].complete).collect();

    let meeting: Vec<usize> = usable.iter().copied().filter(|&i| padded(&points[i]) < limit_ps).collect();
    let by_energy = |&a: &usize, &b: &usize| {
        let (a, b) = (&points[a], &points[b]);
        a.energy_fo4_fj
            .total_cmp(&b.energy_fo4_fj)
            .then_with(|| a.delay_fo4_ps.total_cmp(&b.delay_fo4_ps))
            .then_with(|| a.name.cmp(&b.name))
    };
    let by_delay = |&a: &usize, &b: &usize| {
        let (a, b) = (&points[a], &points[b]);
        a.delay_fo4_ps
            .total_cmp(&b.delay_fo4_ps)
            .then_with(|| a.energy_fo4_fj.total_cmp(&b.energy_fo4_fj))
            .then_with(|| a.name.cmp(&b.name))
    };
    let (index, met) = match meeting.iter().copied().min_by(by_energy) {
        Some(index) => (index, true),
        None => {
            let thrifty = usable.iter().copied().filter(|&i| points[i].energy_fo4_fj < baseline.energy_fo4_fj);
            let index = thrifty.min_by(by_delay).ok_or_else(|| {
                format!(
                    "none of {} points is reachable with every arc measured and either shorter than {} ({limit_ps} ps) \
                     or below the energy of {} ({} fJ)",
                    points.len(),
                    fastest.name,
                    baseline.name,
                    baseline.energy_fo4_fj
                )
            })?;
            (index, false)
        }
    };
    Ok(Choice { index, met, fastest: fastest.name.clone(), limit_ps, padded_ps: padded(&points[index]) })
}
