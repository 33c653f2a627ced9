// Side profiles: the rails, wells and implants a cell shows at its left and
// right sides, held to the template's lines so that any two cells abut.

use dicla_geom::rect::um;
use dicla_geom::{Layer, Rect};
use dicla_tech::{Profile, Template};

use crate::intervals::{along_x, along_y, difference, first_gap, merge, text, Interval};
use crate::library::CellGds;
use crate::report::Outcome;

pub const CHECK: &str = "abutment";

/// Layers whose side profile the template fixes, with their overhang past the side.
fn profile_layers(template: &Template) -> [(&'static str, Layer, i64); 4] {
    [
        ("nwell", Layer::Nwell, template.overhang),
        ("nsdm", Layer::Nsdm, 0),
        ("psdm", Layer::Psdm, 0),
        ("hvtp", Layer::Hvtp, 0),
    ]
}

// Drawing layers whose pieces past the top or bottom edge must run the whole
// width. Cuts are held to the edge instead, see CUT_LAYERS.
const EDGE_LAYERS: [Layer; 11] = [
    Layer::Nwell,
    Layer::Diff,
    Layer::Tap,
    Layer::Poly,
    Layer::Npc,
    Layer::Nsdm,
    Layer::Psdm,
    Layer::Hvtp,
    Layer::Li1,
    Layer::Met1,
    Layer::Met2,
];

// A rail's contacts sit on the edge, one per vertical track, so a cut that
// crosses the edge must be centred on it and on a track; the flipped row's
// cuts then fall on the same squares.
const CUT_LAYERS: [Layer; 3] = [Layer::Licon, Layer::Mcon, Layer::Via];

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Side {
    Left,
    Right,
}

impl Side {
    pub fn name(self) -> &'static str {
        match self {
            Side::Left => "left",
            Side::Right => "right",
        }
    }
}

/// The met1 lines that every side shows: the rails and straps, merged.
pub fn rail_lines(template: &Template) -> Vec<Interval> {
    merge(template.rails.iter().map(|r| (r.y0, r.y1)).collect())
}

/// Misses of one side against one profile. The cell's rectangles are
/// mirrored for the right side, so both are read as a left side at x = 0.
pub fn side_misses(template: &Template, cell: &CellGds, width: i64, side: Side, profile: &Profile) -> Vec<String> {
    let view = |layer: Layer| -> Vec<Rect> {
        cell.rects(layer)
            .iter()
            .map(|r| match side {
                Side::Left => *r,
                Side::Right => Rect::new(width - r.x1, r.y0, width - r.x0, r.y1),
            })
            .collect()
    };

    let mut misses = Vec::new();
    let mut layers: Vec<(&str, Layer, i64, Vec<Interval>)> = profile_layers(template)
        .into_iter()
        .map(|(name, layer, overhang)| (name, layer, overhang, merge(profile.intervals(name).to_vec())))
        .collect();
    layers.push(("met1", Layer::Met1, 0, rail_lines(template)));

    for (name, layer, overhang, expected) in layers {
        let rects = view(layer);
        if let Some(outer) = rects.iter().map(|r| r.x0).min().filter(|x| *x < -overhang) {
            misses.push(format!(
                "{} side, {name}: reaches {} um past the side, where the template allows {}",
                side.name(),
                um(-outer),
                um(overhang)
            ));
        }

        // the strip from the overhang's outer line to the side, at every edge inside it
        let mut lines: Vec<i64> = vec![-overhang, 0];
        for r in &rects {
            lines.extend([r.x0, r.x1].into_iter().filter(|x| -overhang < *x && *x < 0));
        }
        lines.sort_unstable();
        lines.dedup();
        let mut reported: Vec<Vec<Interval>> = Vec::new();
        for x in lines {
            let found = along_x(&rects, x);
            if found == expected || reported.contains(&found) {
                continue;
            }
            let (missing, extra) = difference(&expected, &found);
            let place = if x == 0 { "at the side".to_string() } else { format!("{} um outside the side", um(-x)) };
            misses.push(format!(
                "{} side, {name} {place}: expected {}, found {}",
                side.name(),
                text(&missing),
                text(&extra)
            ));
            reported.push(found);
        }
    }
    misses
}

/// Holds a cell's sides to the template's profiles, its rails to their full
/// width, and whatever crosses its top or bottom edge to the full width.
pub fn check_cell(template: &Template, name: &str, gds: Option<&CellGds>) -> Outcome {
    let Some(cell) = gds else {
        return Outcome::fail(name, CHECK, vec!["no GDS file given holds this cell".to_string()]);
    };
    let Some(outline) = cell.outline else {
        let layers: Vec<String> = template.outline.iter().map(|(l, d)| format!("{l}/{d}")).collect();
        return Outcome::fail(name, CHECK, vec![format!("no outline on {}", layers.join(" or "))]);
    };
    if (outline.x0, outline.y0) != (0, 0) {
        return Outcome::fail(name, CHECK, vec![format!("the outline {outline} does not start at the origin")]);
    }
    let (width, height) = (outline.x1, outline.y1);
    let mut misses = Vec::new();
    if height != template.height {
        misses.push(format!("the cell is {} um tall, the site {}", um(height), um(template.height)));
    }

    // sides
    let profiles = [("core", &template.core), ("tap", &template.tap)];
    let mut shown = Vec::new();
    for side in [Side::Left, Side::Right] {
        let candidates: Vec<(&str, Vec<String>)> = profiles
            .iter()
            .map(|(profile_name, profile)| (*profile_name, side_misses(template, cell, width, side, profile)))
            .collect();
        match nearest(&candidates) {
            (profile_name, side_misses) if side_misses.is_empty() => shown.push(format!("{} {profile_name}", side.name())),
            (profile_name, side_misses) => {
                misses.extend(side_misses.iter().map(|m| format!("{m} (nearest profile: {profile_name})")));
            }
        }
    }

    // rails and straps run the whole width
    let met1 = cell.rects(Layer::Met1);
    for rail in &template.rails {
        let target = Rect::new(0, rail.y0, width, rail.y1);
        if let Some(x) = first_gap(met1, &target) {
            misses.push(format!(
                "{} {} on met1 from {} to {} is not drawn over the whole width, the first gap is at x = {}",
                rail.net,
                if rail.track.is_some() { "strap" } else { "rail" },
                um(rail.y0),
                um(rail.y1),
                um(x)
            ));
        }
    }

    // pieces past the top and bottom edges
    for layer in EDGE_LAYERS {
        let overhang = if layer == Layer::Nwell { template.overhang } else { 0 };
        let full = vec![(-overhang, width + overhang)];
        for (edge, outside) in [("bottom", Outside::Below(0)), ("top", Outside::Above(height))] {
            let rects: Vec<Rect> = cell.rects(layer).iter().filter_map(|r| outside.clip(r)).collect();
            let mut ys: Vec<i64> = rects.iter().flat_map(|r| [r.y0, r.y1]).collect();
            ys.sort_unstable();
            ys.dedup();
            if let Some(found) = ys
                .iter()
                .map(|y| along_y(&rects, *y))
                .find(|found| !found.is_empty() && *found != full)
            {
                misses.push(format!(
                    "{} crosses the {edge} edge over x = {}, not the whole width {}",
                    layer_name(layer),
                    text(&found),
                    text(&full)
                ));
            }
        }
    }

    for layer in CUT_LAYERS {
        for edge in [0, height] {
            for cut in cell.rects(layer).iter().filter(|r| r.y0 < edge && edge < r.y1) {
                let centred = cut.y0 + cut.y1 == 2 * edge;
                let on_track = template.off_column_twice(cut.x0 + cut.x1) == 0;
                if !centred || !on_track {
                    misses.push(format!(
                        "{} {cut} crosses the {} edge off {}",
                        layer_name(layer),
                        if edge == 0 { "bottom" } else { "top" },
                        if centred { "a vertical track" } else { "the edge's centre line" }
                    ));
                }
            }
        }
    }

    if misses.is_empty() {
        Outcome::pass(name, CHECK, format!("sides show the template's profiles ({})", shown.join(", ")))
    } else {
        Outcome::fail(name, CHECK, misses)
    }
}

/// The candidate with the fewest misses; the earlier one on a tie.
pub fn nearest<'a, T>(candidates: &'a [(&'a str, Vec<T>)]) -> (&'a str, &'a [T]) {
    let mut best = &candidates[0];
    for candidate in &candidates[1..] {
        if candidate.1.len() < best.1.len() {
            best = candidate;
        }
    }
    (best.0, &best.1)
}

enum Outside {
    Below(i64),
    Above(i64),
}

impl Outside {
    fn clip(&self, r: &Rect) -> Option<Rect> {
        match *self {
            Outside::Below(edge) if r.y0 < edge => Some(Rect::new(r.x0, r.y0, r.x1, r.y1.min(edge))),
            Outside::Above(edge) if r.y1 > edge => Some(Rect::new(r.x0, r.y0.max(edge), r.x1, r.y1)),
            _ => None,
        }
    }
}

fn layer_name(layer: Layer) -> &'static str {
    layer.name().unwrap_or("label or pin")
}

/// Checks the template's own profiles once: no implant overlaps the other
/// kind within a profile, every well lies in a well band of the template,
/// and where two profiles meet, a well meets only a well of its own net on
/// the same lines. The rails and straps must not overlap.
pub fn check_template(template: &Template) -> Outcome {
    let name = format!("template {}", template.name);
    let mut misses = Vec::new();
    let profiles = [("core", &template.core), ("tap", &template.tap)];

    let merged = |profile: &Profile, layer: &str| merge(profile.intervals(layer).to_vec());
    for (profile_name, profile) in profiles {
        for a in &merged(profile, "nsdm") {
            for b in &merged(profile, "psdm") {
                if a.0 < b.1 && b.0 < a.1 {
                    misses.push(format!(
                        "{profile_name}: nsdm {} overlaps psdm {}",
                        text(&[*a]),
                        text(&[*b])
                    ));
                }
            }
        }
        for well in &merged(profile, "nwell") {
            if well_net(template, *well).is_none() {
                misses.push(format!("{profile_name}: nwell {} lies in no well band of the template", text(&[*well])));
            }
        }
    }

    for (left_name, left) in profiles {
        for (right_name, right) in profiles {
            let right_wells = merged(right, "nwell");
            for a in &merged(left, "nwell") {
                let meeting: Vec<&Interval> = right_wells
                    .iter()
                    .filter(|b| a.0 <= b.1 && b.0 <= a.1)
                    .collect();
                if meeting.is_empty() {
                    misses.push(format!(
                        "{left_name} beside {right_name}: nwell {} overhangs a side with no well",
                        text(&[*a])
                    ));
                }
                for b in meeting {
                    let (net_a, net_b) = (well_net(template, *a), well_net(template, *b));
                    if net_a != net_b {
                        misses.push(format!(
                            "{left_name} beside {right_name}: nwell {} of {} meets nwell {} of {}",
                            text(&[*a]),
                            net_a.unwrap_or("no net"),
                            text(&[*b]),
                            net_b.unwrap_or("no net")
                        ));
                    } else if a != b {
                        misses.push(format!(
                            "{left_name} beside {right_name}: nwell {} meets nwell {} on other lines",
                            text(&[*a]),
                            text(&[*b])
                        ));
                    }
                }
            }
        }
    }

    for (i, a) in template.rails.iter().enumerate() {
        for b in &template.rails[i + 1..] {
            if a.y0 < b.y1 && b.y0 < a.y1 {
                misses.push(format!("{} and {} overlap on met1", a.net, b.net));
            }
        }
    }

    if misses.is_empty() {
        Outcome::pass(&name, CHECK, "core and tap profiles agree with each other and with the well bands")
    } else {
        Outcome::fail(&name, CHECK, misses)
    }
}

fn well_net(template: &Template, well: Interval) -> Option<&str> {
    template
        .wells
        .iter()
        .find(|w| w.y0 <= well.0 && well.1 <= w.y1)
        .map(|w| w.net.as_str())
}
