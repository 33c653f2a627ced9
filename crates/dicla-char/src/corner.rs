/// A process corner at one supply and temperature.
#[derive(Debug, Clone, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
}

/// The nine corners of the rails bench, hot and cold for every process but
/// tt, because reduced-swing logic can fail at either end; ff at 100 C is the
/// leakiest.
pub const CORNERS: [(&str, &str, f64, f64); 9] = [
    ("tt", "tt", 1.8, 25.0),
    ("ss_hot", "ss", 1.6, 100.0),
    ("ss_cold", "ss", 1.6, -40.0),
    ("ff", "ff", 1.95, -40.0),
    ("ff_hot", "ff", 1.95, 100.0),
    ("fs_hot", "fs", 1.6, 100.0),
    ("fs_cold", "fs", 1.6, -40.0),
    ("sf_hot", "sf", 1.6, 100.0),
    ("sf_cold", "sf", 1.6, -40.0),
];

const PROCESSES: [&str; 5] = ["tt", "ss", "ff", "sf", "fs"];

impl Corner {
    pub fn new(name: &str, process: &str, vdd: f64, temp: f64) -> Result<Corner, String> {
        if !PROCESSES.contains(&process) {
            return Err(format!("corner {name}: unknown process '{process}' (tt, ss, ff, sf or fs)"));
        }
        if !(vdd > 0.5 && vdd < 2.5) {
            return Err(format!("corner {name}: supply {vdd} V is out of range"));
        }
        if !(-60.0..=150.0).contains(&temp) {
            return Err(format!("corner {name}: temperature {temp} C is out of range"));
        }
        Ok(Corner { name: name.to_string(), process: process.to_string(), vdd, temp })
    }

    pub fn named(name: &str) -> Result<Corner, String> {
        let (name, process, vdd, temp) = CORNERS
            .iter()
            .find(|c| c.0 == name)
            .ok_or_else(|| {
                let known: Vec<&str> = CORNERS.iter().map(|c| c.0).collect();
                format!("unknown corner '{name}' (one of {})", known.join(", "))
            })?;
        Corner::new(name, process, *vdd, *temp)
    }

    /// The name among CORNERS of a corner with the same process, supply and
    /// temperature
    pub fn known(&self) -> Option<&'static str> {
        CORNERS
            .iter()
            .find(|c| c.1 == self.process && (c.2 - self.vdd).abs() < 1e-9 && (c.3 - self.temp).abs() < 1e-9)
            .map(|c| c.0)
    }

    /// Model, temperature and supply lines for a deck.
    pub fn header(&self, pdk_root: &str) -> String {
        format!(
            "* {}\n.lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice {}\n.temp {}\n.param vdd={}\n",
            self.name, self.process, self.temp, self.vdd
        )
    }
}
