// Serde image of the template file. Every number keeps its span so that a
// value that fails a later check can still be reported with its line.

use serde::Deserialize;
use std::collections::BTreeMap;
use toml::Spanned;

pub type Um = Spanned<f64>;
pub type Span2 = Spanned<[f64; 2]>;

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
pub struct RawTemplate {
    pub name: Spanned<String>,
    pub grid: Um,
    #[serde(default)]
    pub outline: Option<Spanned<Vec<[i16; 2]>>>,
    pub site: RawSite,
    pub tracks: RawTracks,
    pub rail: Vec<RawRail>,
    #[serde(default)]
    pub strap: Vec<RawStrap>,
    pub substrate: RawSubstrate,
    pub well: Vec<RawWell>,
    #[serde(default)]
    pub band: Vec<RawBand>,
    pub profile: RawProfiles,
    pub pin: RawPin,
    pub taps: RawTaps,
    pub rules: BTreeMap<String, Um>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
pub struct RawSite {
    pub name: Spanned<String>,
    pub width: Um,
    pub height: Um,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
pub struct RawTracks {
    pub horizontal: RawHorizontal,
    pub vertical: RawVertical,
    pub landing: Spanned<[usize; 2]>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
pub struct RawHorizontal {
    pub count: Spanned<usize>,
    pub offset: Um,
    pub pitch: Um,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
pub struct RawVertical {
    pub offset: Um,
    pub pitch: Um,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
pub struct RawRail {
    pub net: Spanned<String>,
    #[serde(rename = "use")]
    pub usage: Spanned<String>,
    pub layer: Spanned<String>,
    pub y: Span2,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
pub struct RawStrap {
    pub net: Spanned<String>,
    #[serde(rename = "use")]
    pub usage: Spanned<String>,
    pub layer: Spanned<String>,
    pub track: Spanned<usize>,
    pub width: Um,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
pub struct RawSubstrate {
    pub net: Spanned<String>,
    #[serde(default)]
    pub tie: Option<Spanned<String>>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
pub struct RawWell {
    pub name: Spanned<String>,
    pub net: Spanned<String>,
    #[serde(default)]
    pub tie: Option<Spanned<String>>,
    pub y: Span2,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
pub struct RawBand {
    pub name: Spanned<String>,
    pub polarity: Spanned<String>,
    pub model: Spanned<String>,
    pub body: Spanned<String>,
    pub diff: Span2,
    pub anchor: Spanned<String>,
    #[serde(default)]
    pub implant: Option<Span2>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
pub struct RawProfiles {
    pub overhang: Um,
    pub core: RawProfile,
    pub tap: RawProfile,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
pub struct RawProfile {
    pub nwell: Spanned<Vec<[f64; 2]>>,
    pub nsdm: Spanned<Vec<[f64; 2]>>,
    pub psdm: Spanned<Vec<[f64; 2]>>,
    pub hvtp: Spanned<Vec<[f64; 2]>>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
pub struct RawPin {
    pub layer: Spanned<String>,
    pub width: Um,
    pub tracks: Spanned<usize>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
pub struct RawTaps {
    pub pitch: Um,
    pub end: Um,
    #[serde(default)]
    pub cell: Option<Spanned<String>>,
}
