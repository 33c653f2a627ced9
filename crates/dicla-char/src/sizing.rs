use crate::spice::figures;
use std::collections::BTreeMap;
use std::path::Path;

/// The figures of one sizing point, or of the kit's adder beside them.
#[derive(Debug, Clone, PartialEq)]
pub struct Point {
    pub name: String,
    pub figures: BTreeMap<String, f64>,
}

/// Figures every point and the kit's adder must carry.
pub const NEEDED: [&str; 3] = ["delay_10f_ps", "delay_fo4_ps", "energy_sr_fo4_fj"];

impl Point {
    pub fn parse(name: &str, text: &str) -> Result<Point, String> {
        let mut map = BTreeMap::new();
        for (figure, value) in figures(text) {
            if map.insert(figure.clone(), value).is_some() {
                return Err(format!("{name}: {figure} is printed twice"));
            }
        }
        for figure in NEEDED {
            if !map.contains_key(figure) {
                return Err(format!("{name}: no figure {figure}"));
            }
        }
        Ok(Point { name: name.to_string(), figures: map })
    }

    pub fn read(name: &str, path: &Path) -> Result<Point, String> {
        let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
        Point::parse(name, &text)
    }

    pub fn get(&self, figure: &str) -> f64 {
        self.figures[figure]
    }

    /// The rails of this point met both margins at every corner.
    pub fn margins_met(&self) -> bool {
        self.figures.get("margins_met") == Some(&1.0)
    }

    /// Estimated width of the drawn cell, in sites.
    pub fn sites(&self) -> Result<f64, String> {
        self.figures.get("sites").copied().ok_or_else(|| format!("{}: no figure sites", self.name))
    }

    /// No slower than the kit's adder at either load, with less energy.
    pub fn meets_target(&self, kit: &Point) -> bool {
        self.get("delay_10f_ps") <= kit.get("delay_10f_ps")
            && self.get("delay_fo4_ps") <= kit.get("delay_fo4_ps")
            && self.get("energy_sr_fo4_fj") < kit.get("energy_sr_fo4_fj")
    }

    pub fn energy_delay(&self) -> f64 {
        self.get("energy_sr_fo4_fj") * self.get("delay_fo4_ps")
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Choice {
    pub index: usize,
    pub meets_target: bool,
}

/// Among the points that fit in `max_sites` and whose rails meet the margins
/// at every corner, the least
/// energy of those that meet the target, or else the least product of energy
/// and delay at a fanout of four. Ties go to the faster point, then to the
/// earlier one.
pub fn pick(points: &[Point], kit: &Point, max_sites: f64) -> Result<Choice, String> {
    let mut usable = Vec::new();
    for (i, point) in points.iter().enumerate() {
        if point.margins_met() && point.sites()? <= max_sites {
            usable.push(i);
        }
    }
    if usable.is_empty() {
        return Err(format!("none of {} points fits in {max_sites} sites and meets the margins at every corner", points.len()));
    }
    let meeting: Vec<usize> = usable.iter().copied().filter(|&i| points[i].meets_target(kit)).collect();
    let (pool, meets_target) = if meeting.is_empty() { (usable, false) } else { (meeting, true) };
    let score = |i: usize| {
        let point = &points[i];
        let first = if meets_target { point.get("energy_sr_fo4_fj") } else { point.energy_delay() };
        (first, point.get("delay_fo4_ps"))
    };
    let mut best = pool[0];
    for &i in &pool[1..] {
        if score(i) < score(best) {
            best = i;
        }
    }
    Ok(Choice { index: best, meets_target })
}
