// Wells and taps of one cell, and the template's wells against nwell.2a.

use std::collections::BTreeSet;

use dicla_geom::rect::um;
use dicla_geom::{Layer, Rect};
use dicla_tech::Template;

use crate::connect::{conducts, extent, groups, holds_point, regions, TIE_LAYERS};
use crate::library::CellGds;
use crate::report::Outcome;

pub const CHECK: &str = "wells";

/// Where a tap sits: in one of the template's wells (by index), in an
/// n-well that lies in none, or in the substrate.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Place {
    Well(usize),
    Stray,
    Substrate,
}

impl Place {
    pub fn name(self, template: &Template) -> String {
        match self {
            Place::Well(index) => format!("{} well", template.wells[index].name),
            Place::Stray => "stray n-well".to_string(),
            Place::Substrate => "substrate".to_string(),
        }
    }

    /// Nets a tap here may reach: the body net itself or the supply the template ties it to.
    fn accepts(self, template: &Template) -> Vec<&str> {
        match self {
            Place::Well(index) => {
                let well = &template.wells[index];
                vec![well.tie.as_str(), well.net.as_str()]
            }
            Place::Stray => Vec::new(),
            Place::Substrate => vec![template.substrate_tie.as_str(), template.substrate_net.as_str()],
        }
    }
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Tap {
    pub place: Place,
    pub rect: Rect,
    /// Supply nets the tap reaches through licon, li1, mcon and met1
    pub nets: BTreeSet<String>,
    /// True when it reaches exactly one net, and one that its place accepts
    pub tied: bool,
}

/// A cell's n-well regions and taps, with what is wrong with them.
#[derive(Debug, Clone, Default, PartialEq, Eq)]
pub struct CellWells {
    /// Each n-well region with the template well it lies in
    pub regions: Vec<(Option<usize>, Vec<Rect>)>,
    pub taps: Vec<Tap>,
    pub misses: Vec<String>,
}

/// A rectangle's extent, as the misses give it.
pub(crate) fn span(rect: &Rect) -> String {
    format!("x {} to {}, y {} to {}", um(rect.x0), um(rect.x1), um(rect.y0), um(rect.y1))
}

fn point(rect: &Rect) -> String {
    format!("({}, {})", um((rect.x0 + rect.x1) / 2), um((rect.y0 + rect.y1) / 2))
}

fn list(nets: &BTreeSet<String>) -> String {
    nets.iter().cloned().collect::<Vec<_>>().join(" and ")
}

/// The well of the template that holds a region's whole height.
fn well_of(template: &Template, region: &Rect) -> Option<usize> {
    template
        .wells
        .iter()
        .position(|well| well.y0 <= region.y0 && region.y1 <= well.y1)
}

/// Nets each group of the tap-to-met1 stack reaches: its labels on li1 and
/// met1, and the template's rails and straps that its met1 overlaps.
fn tie_nets(template: &Template, gds: &CellGds, width: i64) -> (Vec<(Layer, Rect)>, Vec<Vec<usize>>, Vec<BTreeSet<String>>) {
    let shapes: Vec<(Layer, Rect)> = TIE_LAYERS
        .iter()
        .flat_map(|&layer| gds.rects(layer).iter().map(move |rect| (layer, *rect)))
        .collect();
    let found = groups(&shapes, |shape| shape.1, conducts);

    let mut nets = Vec::new();
    for group in &found {
        let mut here = BTreeSet::new();
        for (layer, text, x, y) in &gds.labels {
            let drawn = match layer {
                Layer::Li1Label => Layer::Li1,
                Layer::Met1Label => Layer::Met1,
                _ => continue,
            };
            if group
                .iter()
                .any(|&i| shapes[i].0 == drawn && holds_point(&[shapes[i].1], *x, *y))
            {
                here.insert(text.clone());
            }
        }
        for rail in template.rails.iter().filter(|rail| rail.layer == "met1") {
            let line = Rect::new(0, rail.y0, width, rail.y1);
            if group.iter().any(|&i| shapes[i].0 == Layer::Met1 && shapes[i].1.overlaps(&line)) {
                here.insert(rail.net.clone());
            }
        }
        nets.push(here);
    }
    (shapes, found, nets)
}

/// Reads a cell's n-wells and taps against the template. `width` bounds the
/// rails and straps that a tap may reach.
pub fn analyse(template: &Template, gds: &CellGds, width: i64) -> CellWells {
    let mut result = CellWells::default();

    // n-well regions
    for region in regions(gds.rects(Layer::Nwell)) {
        let well = well_of(template, &extent(&region));
        result.regions.push((well, region));
    }

    // taps and what they reach
    let (shapes, found, nets) = tie_nets(template, gds, width);
    for (group, reached) in found.iter().zip(&nets) {
        for &i in group.iter().filter(|&&i| shapes[i].0 == Layer::Tap) {
            let rect = shapes[i].1;
            let place = result
                .regions
                .iter()
                .find(|(_, region)| region.iter().any(|r| r.overlaps(&rect)))
                .map_or(Place::Substrate, |(well, _)| well.map_or(Place::Stray, Place::Well));
            let tied = reached.len() == 1 && place.accepts(template).contains(&reached.iter().next().unwrap().as_str());
            result.taps.push(Tap { place, rect, nets: reached.clone(), tied });
        }
    }
    result.taps.sort_by_key(|tap| (tap.rect.x0, tap.rect.y0));

    // tap misses
    let mut misses = Vec::new();
    for tap in &result.taps {
        let kind = if tap.place == Place::Substrate { "p-tap" } else { "n-tap" };
        let at = format!("{kind} at {} in the {}", point(&tap.rect), tap.place.name(template));
        match tap.nets.len() {
            // the region's own miss names a well off the template's lines
            _ if tap.tied || tap.place == Place::Stray => {}
            0 => misses.push(format!("{at} reaches no rail, strap or label")),
            1 => misses.push(format!(
                "{at} reaches {}, expected {}",
                list(&tap.nets),
                tap.place.accepts(template).first().unwrap_or(&"none")
            )),
            _ => misses.push(format!("{at} reaches {}", list(&tap.nets))),
        }
    }

    // n-well nets
    let labels = |layer: Layer| -> Vec<(&str, i64, i64)> {
        gds.labels
            .iter()
            .filter(|label| label.0 == layer)
            .map(|(_, text, x, y)| (text.as_str(), *x, *y))
            .collect()
    };
    let well_labels = labels(Layer::NwellLabel);
    for (index, (well, region)) in result.regions.iter().enumerate() {
        let inside: BTreeSet<String> = well_labels
            .iter()
            .filter(|(_, x, y)| holds_point(region, *x, *y))
            .map(|(text, _, _)| text.to_string())
            .collect();
        let box_ = extent(region);
        let Some(well) = well else {
            let names: Vec<String> = template
                .wells
                .iter()
                .map(|w| format!("{} {} to {}", w.name, um(w.y0), um(w.y1)))
                .collect();
            let carried = if inside.is_empty() { String::new() } else { format!(", labelled {}", list(&inside)) };
            misses.push(format!(
                "n-well at {}{carried} lies in no well of the template ({})",
                span(&box_),
                names.join(", ")
            ));
            continue;
        };
        let expected = &template.wells[*well];
        let tapped = result
            .taps
            .iter()
            .any(|tap| tap.tied && tap.place == Place::Well(*well) && region.iter().any(|r| r.overlaps(&tap.rect)));
        if let Some(wrong) = inside.iter().find(|text| **text != expected.net) {
            misses.push(format!(
                "the {} well at {} carries label {wrong}, expected {}",
                expected.name,
                span(&box_),
                expected.net
            ));
        } else if inside.is_empty() && !tapped {
            misses.push(format!(
                "the {} well at {} (n-well {}) carries no label of {} and no tap ties it",
                expected.name,
                span(&box_),
                index + 1,
                expected.net
            ));
        }
    }

    // substrate net
    let substrate_labels = labels(Layer::SubstrateLabel);
    let wells_drawn: Vec<Rect> = gds.rects(Layer::Nwell).to_vec();
    for (text, x, y) in &substrate_labels {
        if *text != template.substrate_net {
            misses.push(format!("the substrate carries label {text}, expected {}", template.substrate_net));
        } else if holds_point(&wells_drawn, *x, *y) {
            misses.push(format!("the substrate label {text} at ({}, {}) lies in an n-well", um(*x), um(*y)));
        }
    }
    let substrate_tapped = result.taps.iter().any(|tap| tap.tied && tap.place == Place::Substrate);
    if substrate_labels.is_empty() && !substrate_tapped {
        misses.push(format!(
            "the substrate carries no label of {} and no tap ties it",
            template.substrate_net
        ));
    }

    result.misses = misses;
    result
}

/// The template's tap cell must tie every well and the substrate.
fn tap_cell_misses(template: &Template, found: &CellWells) -> Vec<String> {
    let mut places: Vec<Place> = (0..template.wells.len()).map(Place::Well).collect();
    places.push(Place::Substrate);
    places
        .into_iter()
        .filter(|place| !found.taps.iter().any(|tap| tap.tied && tap.place == *place))
        .map(|place| {
            let net = place.accepts(template)[0];
            format!("the tap cell ties no tap in the {} to {net}", place.name(template))
        })
        .collect()
}

pub fn check_cell(template: &Template, name: &str, gds: Option<&CellGds>, lef_width: i64) -> Outcome {
    let Some(gds) = gds else {
        return Outcome::fail(name, CHECK, vec!["no GDS file given holds the cell".to_string()]);
    };
    let width = gds.outline.map_or(lef_width, |outline| outline.width());
    let found = analyse(template, gds, width);
    let mut misses = found.misses.clone();
    if template.tap_cell.as_deref() == Some(name) {
        misses.extend(tap_cell_misses(template, &found));
    }
    if !misses.is_empty() {
        return Outcome::fail(name, CHECK, misses);
    }

    let wells: Vec<String> = found
        .regions
        .iter()
        .filter_map(|(well, _)| well.map(|index| template.wells[index].name.clone()))
        .collect();
    let taps = match found.taps.len() {
        0 => "no taps".to_string(),
        1 => "1 tap tied".to_string(),
        n => format!("{n} taps tied"),
    };
    let wells = match wells.len() {
        0 => "no n-well".to_string(),
        _ => format!("n-wells in wells {} carry their nets", wells.join(" and ")),
    };
    Outcome::pass(name, CHECK, format!("{wells}, {taps}"))
}

/// Wells of different nets, in one row and against the flipped rows above
/// and below, must stand at least nwell.2a apart, and wells of one net must
/// either merge or keep that distance too.
pub fn check_template(template: &Template, nwell_space: i64) -> Outcome {
    let name = format!("template {}", template.name);
    let height = template.height;
    // each well of the row by its index, then the wells of the flipped rows
    let mut others: Vec<(Option<usize>, String, &str, i64, i64)> = Vec::new();
    for (index, well) in template.wells.iter().enumerate() {
        others.push((Some(index), format!("the {} well", well.name), &well.net, well.y0, well.y1));
        others.push((None, format!("the {} well of the row above", well.name), &well.net, 2 * height - well.y1, 2 * height - well.y0));
        others.push((None, format!("the {} well of the row below", well.name), &well.net, -well.y1, -well.y0));
    }

    let mut misses = Vec::new();
    let mut least: Option<(i64, String)> = None;
    for (index, well) in template.wells.iter().enumerate() {
        // a pair in the row is taken once, from its earlier well
        for (_, other, net, y0, y1) in others.iter().filter(|o| o.0.map_or(true, |i| i > index)) {
            let gap = well.y0.max(*y0) - well.y1.min(*y1);
            let pair = format!("the {} well ({}) and {other} ({net})", well.name, well.net);
            let different = well.net != *net;
            if different && (least.as_ref().map_or(true, |(g, _)| gap < *g)) {
                least = Some((gap, pair.clone()));
            }
            if gap >= nwell_space || (!different && gap <= 0) {
                continue;
            }
            misses.push(if gap <= 0 {
                format!("{pair} meet, though their nets differ")
            } else {
                format!("{pair} are {} um apart, under nwell.2a of {} um", um(gap), um(nwell_space))
            });
        }
    }
    if !misses.is_empty() {
        return Outcome::fail(&name, CHECK, misses);
    }
    let reason = match least {
        Some((gap, pair)) => format!("least spacing of wells of different nets {} um, {pair}, against nwell.2a of {} um", um(gap), um(nwell_space)),
        None => format!("every well carries one net, so nwell.2a ({} um) never applies across nets", um(nwell_space)),
    };
    Outcome::pass(&name, CHECK, reason)
}
