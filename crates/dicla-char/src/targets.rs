// Drive targets of the rails law, benches/rails/targets.toml

use crate::corner::CORNERS;
use crate::error::{fail, RailsError};
use crate::law::Targets;
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::Path;

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct File {
    window: Window,
    current_ua: Currents,
    fa_2_delay_ps: BTreeMap<String, f64>,
}

#[derive(Debug, Clone, Copy, Deserialize)]
#[serde(deny_unknown_fields)]
struct Window {
    vs2: f64,
    vd2: f64,
}

#[derive(Debug, Clone, Copy, Deserialize)]
#[serde(deny_unknown_fields)]
struct Currents {
    logic_pfet: f64,
    logic_nfet: f64,
    buffer_pfet: f64,
    buffer_nfet: f64,
}

/// The tt window's currents and fa_2's worst arc at every corner
#[derive(Debug, Clone, PartialEq)]
pub struct DriveTable {
    pub vs2: f64,
    pub vd2: f64,
    /// A per um, in the order of Drive::ALL
    pub tt: [f64; 4],
    pub delays: BTreeMap<String, f64>,
}

impl DriveTable {
    pub fn parse(text: &str, source: &str) -> Result<DriveTable, RailsError> {
        let file: File = toml::from_str(text).map_err(|e| RailsError(format!("{source}: {}", e.message().trim())))?;
        let c = file.current_ua;
        let table = DriveTable {
            vs2: file.window.vs2,
            vd2: file.window.vd2,
            tt: [c.logic_pfet, c.logic_nfet, c.buffer_pfet, c.buffer_nfet].map(|ua| ua * 1e-6),
            delays: file.fa_2_delay_ps,
        };
        if !(table.vs2 >= 0.0 && table.vd2 > table.vs2 && table.vd2 <= 1.8) {
            return fail(format!("{source}: window {} to {} V does not lie inside 0 to 1.8 V", table.vs2, table.vd2));
        }
        Targets::new(table.tt).map_err(|e| RailsError(format!("{source}: {e}")))?;
        for (corner, &delay) in &table.delays {
            if !CORNERS.iter().any(|c| c.0 == corner) {
                return fail(format!("{source}: fa_2_delay_ps names an unknown corner {corner}"));
            }
            if !(delay.is_finite() && delay > 0.0) {
                return fail(format!("{source}: fa_2's worst arc at {corner} is {delay} ps"));
            }
        }
        for (corner, ..) in CORNERS {
            if !table.delays.contains_key(corner) {
                return fail(format!("{source}: fa_2_delay_ps has no corner {corner}"));
            }
        }
        Ok(table)
    }

    pub fn read(path: &Path) -> Result<DriveTable, RailsError> {
        let text = std::fs::read_to_string(path).map_err(|e| RailsError(format!("{}: {e}", path.display())))?;
        DriveTable::parse(&text, &path.display().to_string())
    }

    /// fa_2's worst arc at tt over that at the corner
    pub fn scale(&self, corner: &str) -> Result<f64, RailsError> {
        match (self.delays.get("tt"), self.delays.get(corner)) {
            (Some(tt), Some(here)) => Ok(tt / here),
            _ => fail(format!("no worst arc of fa_2 at {corner}")),
        }
    }

    /// The tt currents scaled to the corner
    pub fn targets(&self, corner: &str) -> Result<Targets, RailsError> {
        let scale = self.scale(corner)?;
        Targets::new(self.tt.map(|amps| amps * scale))
    }
}
