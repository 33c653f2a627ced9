// Sorted, merged y or x intervals of a layer, as seen along one line.

use dicla_geom::rect::um;
use dicla_geom::Rect;

pub type Interval = (i64, i64);

/// Sorts and merges intervals; intervals that touch become one.
pub fn merge(mut list: Vec<Interval>) -> Vec<Interval> {
    list.retain(|(low, high)| low < high);
    list.sort_unstable();
    let mut out: Vec<Interval> = Vec::new();
    for (low, high) in list {
        match out.last_mut() {
            Some(last) if low <= last.1 => last.1 = last.1.max(high),
            _ => out.push((low, high)),
        }
    }
    out
}

/// The y intervals covered by rectangles along the strip from x to x + 1 nm.
pub fn along_x(rects: &[Rect], x: i64) -> Vec<Interval> {
    merge(
        rects
            .iter()
            .filter(|r| r.x0 <= x && x < r.x1)
            .map(|r| (r.y0, r.y1))
            .collect(),
    )
}

/// The x intervals covered by rectangles along the strip from y to y + 1 nm.
pub fn along_y(rects: &[Rect], y: i64) -> Vec<Interval> {
    merge(
        rects
            .iter()
            .filter(|r| r.y0 <= y && y < r.y1)
            .map(|r| (r.x0, r.x1))
            .collect(),
    )
}

/// True when the rectangles together cover `target`.
pub fn covers(rects: &[Rect], target: &Rect) -> bool {
    first_gap(rects, target).is_none()
}

/// The lowest x at which the rectangles leave part of `target` uncovered.
pub fn first_gap(rects: &[Rect], target: &Rect) -> Option<i64> {
    let mut xs: Vec<i64> = vec![target.x0];
    for r in rects.iter().filter(|r| r.overlaps(target)) {
        xs.extend([r.x0, r.x1].into_iter().filter(|x| target.x0 < *x && *x < target.x1));
    }
    xs.sort_unstable();
    xs.dedup();
    xs.into_iter().find(|&x| {
        let found = along_x(rects, x);
        !found.iter().any(|(low, high)| *low <= target.y0 && target.y1 <= *high)
    })
}

pub fn text(list: &[Interval]) -> String {
    if list.is_empty() {
        return "nothing".to_string();
    }
    list.iter()
        .map(|(low, high)| format!("{} to {}", um(*low), um(*high)))
        .collect::<Vec<_>>()
        .join(", ")
}

/// What one list has that the other lacks, in both directions.
pub fn difference(expected: &[Interval], found: &[Interval]) -> (Vec<Interval>, Vec<Interval>) {
    let missing = expected.iter().filter(|i| !found.contains(i)).copied().collect();
    let extra = found.iter().filter(|i| !expected.contains(i)).copied().collect();
    (missing, extra)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn touching_intervals_merge() {
        assert_eq!(merge(vec![(5, 9), (0, 5), (12, 14), (13, 20)]), vec![(0, 9), (12, 20)]);
    }

    #[test]
    fn gap_is_found_where_coverage_stops() {
        let rects = [Rect::new(0, 0, 100, 10), Rect::new(150, 0, 300, 10)];
        assert_eq!(first_gap(&rects, &Rect::new(0, 0, 300, 10)), Some(100));
        assert!(covers(&rects, &Rect::new(150, 2, 300, 8)));
        assert!(!covers(&rects, &Rect::new(150, 2, 300, 11)));
    }
}
