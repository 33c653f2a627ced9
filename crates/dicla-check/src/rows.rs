// Rows of abutted cells: their planning with the template's taps, and the
// wells check on a placed GDS (every n-well region tapped, tap gaps within
// the template's pitch and end distance).

use std::collections::BTreeMap;
use std::path::Path;

use dicla_geom::flat::read_library;
use dicla_geom::place::{read_placements, Orient, Placement};
use dicla_geom::rect::um;
use dicla_geom::{Layer, Rect};
use dicla_tech::Template;

use crate::connect::{extent, regions};
use crate::error::{fail, CheckError};
use crate::library::cell_gds;
use crate::report::Outcome;
use crate::wells::{analyse, span, Place, CHECK};

fn flips_rows(orient: Orient) -> bool {
    matches!(orient, Orient::MX | Orient::R180)
}

/// Places `rows` rows of the listed cells from x = 0, each row abutting the
/// one below and every other row flipped, as a block places them. A tap
/// cell starts each row, another goes in front of any cell that would put
/// the next tap past the pitch, and one ends the row when its last tap is
/// further than the end distance from the row's end.
pub fn plan_rows(template: &Template, widths: &BTreeMap<String, i64>, cells: &[String], rows: usize) -> Result<Vec<Placement>, String> {
    let tap = template
        .tap_cell
        .as_deref()
        .ok_or_else(|| format!("template {} names no tap cell", template.name))?;
    let width = |name: &str| {
        widths
            .get(name)
            .copied()
            .ok_or_else(|| format!("no LEF file given holds a macro named {name}"))
    };
    let tap_width = width(tap)?;

    let mut placements = Vec::new();
    for row in 0..rows as i64 {
        let flipped = row % 2 == 1;
        let (y, orient) = if flipped {
            ((row + 1) * template.height, Orient::MX)
        } else {
            (row * template.height, Orient::R0)
        };
        let mut put = |cell: &str, x: i64| {
            placements.push(Placement { cell: cell.to_string(), x, y, orient });
        };

        let mut x = 0;
        put(tap, x);
        let mut last_tap = x;
        x += tap_width;
        for cell in cells {
            let cell_width = width(cell)?;
            if x + cell_width - last_tap > template.tap_pitch {
                put(tap, x);
                last_tap = x;
                x += tap_width;
            }
            put(cell, x);
            x += cell_width;
        }
        if x - (last_tap + tap_width / 2) > template.tap_end {
            put(tap, x);
        }
    }
    Ok(placements)
}

/// One placed cell with its outline and tied taps in the row file's frame.
struct Instance {
    cell: String,
    outline: Rect,
    flipped: bool,
    taps: Vec<(Place, Rect)>,
}

struct Row {
    y0: i64,
    y1: i64,
    instances: Vec<usize>,
}

/// The wells check on every row of a placed GDS file, one outcome a row.
pub fn check_rows(template: &Template, file: &Path, top: Option<&str>) -> Result<Vec<Outcome>, CheckError> {
    let (top, placements) = read_placements(file, top)?;
    let flat = read_library(file)?;
    let by_name: BTreeMap<&str, _> = flat.iter().map(|cell| (cell.name.as_str(), cell)).collect();
    if placements.is_empty() {
        return Err(fail(file, Some(format!("cell {top}")), "the top cell places no cells"));
    }

    // each cell's taps once
    let mut cells = BTreeMap::new();
    for placement in &placements {
        if cells.contains_key(&placement.cell) {
            continue;
        }
        let gds = cell_gds(file, by_name[placement.cell.as_str()], &template.outline);
        let outline = gds
            .outline
            .ok_or_else(|| fail(file, Some(format!("cell {}", placement.cell)), "the cell has no outline"))?;
        let found = analyse(template, &gds, outline.width());
        let taps: Vec<(Place, Rect)> = found.taps.iter().filter(|t| t.tied).map(|t| (t.place, t.rect)).collect();
        cells.insert(placement.cell.clone(), (outline, taps));
    }
    let instances: Vec<Instance> = placements
        .iter()
        .map(|placement| {
            let (outline, taps) = &cells[&placement.cell];
            Instance {
                cell: placement.cell.clone(),
                outline: placement.place(outline),
                flipped: flips_rows(placement.orient),
                taps: taps.iter().map(|(place, rect)| (*place, placement.place(rect))).collect(),
            }
        })
        .collect();

    // rows by outline height
    let mut rows: Vec<Row> = Vec::new();
    for (index, instance) in instances.iter().enumerate() {
        match rows.iter_mut().find(|row| row.y0 == instance.outline.y0 && row.y1 == instance.outline.y1) {
            Some(row) => row.instances.push(index),
            None => rows.push(Row { y0: instance.outline.y0, y1: instance.outline.y1, instances: vec![index] }),
        }
    }
    rows.sort_by_key(|row| row.y0);
    for row in &mut rows {
        row.instances.sort_by_key(|&i| instances[i].outline.x0);
    }

    let mut misses: Vec<Vec<String>> = rows.iter().map(|_| Vec::new()).collect();
    let mut reasons: Vec<String> = Vec::new();
    for (number, row) in rows.iter().enumerate() {
        let (found, reason) = row_misses(template, &instances, row);
        misses[number].extend(found);
        reasons.push(reason);
    }

    // n-well regions of the whole file
    let top_cell = by_name[top.as_str()];
    let nwell = top_cell.rects(Layer::Nwell.gds());
    for region in regions(nwell) {
        let (number, miss) = region_miss(template, &instances, &rows, &region);
        if let Some(miss) = miss {
            misses[number].push(miss);
        }
    }

    Ok(rows
        .iter()
        .enumerate()
        .map(|(number, _)| {
            let name = format!("{top} row {number}");
            if misses[number].is_empty() {
                Outcome::pass(&name, CHECK, reasons[number].clone())
            } else {
                Outcome::fail(&name, CHECK, misses[number].clone())
            }
        })
        .collect())
}

/// The well's lines in a row, flipped where the row is.
fn strip(template: &Template, row: &Row, flipped: bool, well: usize) -> (i64, i64) {
    let line = &template.wells[well];
    if flipped {
        (row.y1 - line.y1, row.y1 - line.y0)
    } else {
        (row.y0 + line.y0, row.y0 + line.y1)
    }
}

fn row_misses(template: &Template, instances: &[Instance], row: &Row) -> (Vec<String>, String) {
    let mut misses = Vec::new();
    let members: Vec<&Instance> = row.instances.iter().map(|&i| &instances[i]).collect();
    if row.y1 - row.y0 != template.height {
        misses.push(format!(
            "cell {} is {} um tall, the template's rows {} um",
            members[0].cell,
            um(row.y1 - row.y0),
            um(template.height)
        ));
    }
    if members.iter().any(|m| m.flipped != members[0].flipped) {
        misses.push("the row holds flipped and unflipped cells".to_string());
    }

    // abutment along the row
    for pair in members.windows(2) {
        let (left, right) = (pair[0], pair[1]);
        if right.outline.x0 > left.outline.x1 {
            misses.push(format!("no cell from x {} to {}", um(left.outline.x1), um(right.outline.x0)));
        } else if right.outline.x0 < left.outline.x1 {
            misses.push(format!(
                "{} and {} overlap from x {} to {}",
                left.cell,
                right.cell,
                um(right.outline.x0),
                um(left.outline.x1)
            ));
        }
    }
    let start = members.iter().map(|m| m.outline.x0).min().unwrap_or(0);
    let end = members.iter().map(|m| m.outline.x1).max().unwrap_or(0);

    // tap gaps for each well and the substrate
    let mut places: Vec<Place> = (0..template.wells.len()).map(Place::Well).collect();
    places.push(Place::Substrate);
    let mut widest: Option<(i64, String)> = None;
    let mut furthest: Option<(i64, String)> = None;
    for place in places {
        let label = place.name(template);
        let mut centres: Vec<i64> = members
            .iter()
            .flat_map(|m| m.taps.iter().filter(|(p, _)| *p == place).map(|(_, r)| (r.x0 + r.x1) / 2))
            .collect();
        centres.sort();
        centres.dedup();
        let (Some(&first), Some(&last)) = (centres.first(), centres.last()) else {
            misses.push(format!("{label}: no tap in the row"));
            continue;
        };

        for (distance, side) in [(first - start, "left"), (end - last, "right")] {
            let text = format!("{label}, {side} end");
            if distance > template.tap_end {
                misses.push(format!(
                    "{label}: the {side} end is {} um from its nearest tap, over the template's {} um",
                    um(distance),
                    um(template.tap_end)
                ));
            }
            if furthest.as_ref().map_or(true, |(d, _)| distance > *d) {
                furthest = Some((distance, text));
            }
        }
        for pair in centres.windows(2) {
            let gap = pair[1] - pair[0];
            let text = format!("{label}, x {} to {}", um(pair[0]), um(pair[1]));
            if gap > template.tap_pitch {
                misses.push(format!(
                    "{label}: taps {} um apart (x {} to {}), over the template's pitch of {} um",
                    um(gap),
                    um(pair[0]),
                    um(pair[1]),
                    um(template.tap_pitch)
                ));
            }
            if widest.as_ref().map_or(true, |(g, _)| gap > *g) {
                widest = Some((gap, text));
            }
        }
    }

    let gap = widest.map_or("one tap in each well".to_string(), |(g, at)| format!("widest tap gap {} um ({at})", um(g)));
    let end_text = furthest.map_or(String::new(), |(d, at)| format!(", furthest end {} um ({at})", um(d)));
    let reason = format!("{} cells from x {} to {}, {gap}{end_text}", members.len(), um(start), um(end));
    (misses, reason)
}

/// A region must lie in wells of one net and hold a tap of that net. The
/// miss goes to the lowest row the region touches.
fn region_miss(template: &Template, instances: &[Instance], rows: &[Row], region: &[Rect]) -> (usize, Option<String>) {
    let box_ = extent(region);
    let centre = (box_.y0 + box_.y1) / 2;
    let home = rows
        .iter()
        .position(|row| row.y0 <= centre && centre <= row.y1)
        .or_else(|| rows.iter().position(|row| box_.y0 < row.y1 && row.y0 < box_.y1))
        .unwrap_or(0);
    let at = span(&box_);

    // wells the region's rectangles lie in
    let mut lines: Vec<(usize, usize)> = Vec::new();
    for rect in region {
        let found = rows.iter().enumerate().find_map(|(number, row)| {
            let flipped = instances[row.instances[0]].flipped;
            (0..template.wells.len()).find_map(|well| {
                let (y0, y1) = strip(template, row, flipped, well);
                (y0 <= rect.y0 && rect.y1 <= y1).then_some((number, well))
            })
        });
        match found {
            Some(line) if !lines.contains(&line) => lines.push(line),
            Some(_) => {}
            None => {
                return (
                    home,
                    Some(format!("the n-well at {} lies in no well of any row", span(rect))),
                )
            }
        }
    }
    lines.sort();
    let home = lines.first().map_or(home, |line| line.0);
    let first = &template.wells[lines[0].1];
    if lines.iter().any(|line| template.wells[line.1].net != first.net) {
        let names: Vec<String> = lines
            .iter()
            .map(|(row, well)| format!("the {} well of row {row} ({})", template.wells[*well].name, template.wells[*well].net))
            .collect();
        return (home, Some(format!("one n-well ({at}) joins {}", names.join(" and "))));
    }

    let tapped = instances.iter().any(|instance| {
        instance.taps.iter().any(|(place, rect)| {
            matches!(place, Place::Well(well) if template.wells[*well].net == first.net)
                && region.iter().any(|r| r.overlaps(rect))
        })
    });
    if tapped {
        (home, None)
    } else {
        (home, Some(format!("the {} well at {at} holds no tap of {}", first.name, first.net)))
    }
}
