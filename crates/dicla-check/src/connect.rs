// Connected groups of drawn shapes: n-well regions, and the conductors
// from a tap up to met1.

use dicla_geom::{Layer, Rect};

/// True when two rectangles share area or an edge of some length. Corners
/// that only touch at a point do not join.
pub fn joined(a: &Rect, b: &Rect) -> bool {
    let along_x = a.x1.min(b.x1) - a.x0.max(b.x0);
    let along_y = a.y1.min(b.y1) - a.y0.max(b.y0);
    (along_x > 0 && along_y >= 0) || (along_x >= 0 && along_y > 0)
}

struct Sets {
    parent: Vec<usize>,
}

impl Sets {
    fn new(count: usize) -> Sets {
        Sets { parent: (0..count).collect() }
    }

    fn root(&mut self, mut item: usize) -> usize {
        while self.parent[item] != item {
            self.parent[item] = self.parent[self.parent[item]];
            item = self.parent[item];
        }
        item
    }

    fn join(&mut self, a: usize, b: usize) {
        let (a, b) = (self.root(a), self.root(b));
        if a != b {
            self.parent[a.max(b)] = a.min(b);
        }
    }
}

/// Groups of item indices that `link` joins, directly or through others.
/// Only pairs whose x ranges meet are offered to `link`. Groups come in the
/// order of their first item, each sorted.
pub fn groups<T>(items: &[T], rect: impl Fn(&T) -> Rect, link: impl Fn(&T, &T) -> bool) -> Vec<Vec<usize>> {
    let mut order: Vec<usize> = (0..items.len()).collect();
    order.sort_by_key(|&i| (rect(&items[i]).x0, i));

    // sweep along x
    let mut sets = Sets::new(items.len());
    let mut active: Vec<usize> = Vec::new();
    for &i in &order {
        let here = rect(&items[i]);
        active.retain(|&j| rect(&items[j]).x1 >= here.x0);
        for &j in &active {
            if link(&items[i], &items[j]) {
                sets.join(i, j);
            }
        }
        active.push(i);
    }

    let mut by_root: Vec<Vec<usize>> = Vec::new();
    let mut slot: Vec<Option<usize>> = vec![None; items.len()];
    for i in 0..items.len() {
        let root = sets.root(i);
        match slot[root] {
            Some(k) => by_root[k].push(i),
            None => {
                slot[root] = Some(by_root.len());
                by_root.push(vec![i]);
            }
        }
    }
    by_root
}

/// Rectangles of one layer in their joined groups.
pub fn regions(rects: &[Rect]) -> Vec<Vec<Rect>> {
    groups(rects, |r| *r, joined)
        .into_iter()
        .map(|group| group.into_iter().map(|i| rects[i]).collect())
        .collect()
}

/// The layers a tap reaches a supply through, bottom up.
pub const TIE_LAYERS: [Layer; 5] = [Layer::Tap, Layer::Licon, Layer::Li1, Layer::Mcon, Layer::Met1];

/// Whether two shapes of the tap-to-met1 stack conduct into each other: a
/// conductor joins its own layer, and a cut joins the conductors below and
/// above it where it overlaps them.
pub fn conducts(a: &(Layer, Rect), b: &(Layer, Rect)) -> bool {
    let ((la, ra), (lb, rb)) = (a, b);
    let cut_pair = |cut: Layer, other: Layer| match cut {
        Layer::Licon => matches!(other, Layer::Tap | Layer::Li1),
        Layer::Mcon => matches!(other, Layer::Li1 | Layer::Met1),
        _ => false,
    };
    if la == lb {
        return !matches!(la, Layer::Licon | Layer::Mcon) && joined(ra, rb);
    }
    (cut_pair(*la, *lb) || cut_pair(*lb, *la)) && ra.overlaps(rb)
}

/// Bounding box of a non-empty list.
pub fn extent(rects: &[Rect]) -> Rect {
    rects
        .iter()
        .copied()
        .reduce(|a, b| a.union(&b))
        .expect("a region holds at least one rectangle")
}

/// True when the point lies on or inside one of the rectangles.
pub fn holds_point(rects: &[Rect], x: i64, y: i64) -> bool {
    rects.iter().any(|r| r.x0 <= x && x <= r.x1 && r.y0 <= y && y <= r.y1)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn corners_do_not_join_but_edges_do() {
        let a = Rect::new(0, 0, 10, 10);
        assert!(joined(&a, &Rect::new(10, 0, 20, 10)));
        assert!(joined(&a, &Rect::new(5, 5, 20, 20)));
        assert!(!joined(&a, &Rect::new(10, 10, 20, 20)));
        assert!(!joined(&a, &Rect::new(11, 0, 20, 10)));
    }

    #[test]
    fn chain_joins_through_its_middle() {
        let rects = [
            Rect::new(40, 0, 50, 10),
            Rect::new(0, 0, 10, 10),
            Rect::new(100, 0, 110, 10),
            Rect::new(10, 0, 40, 5),
        ];
        let found = groups(&rects, |r| *r, joined);
        assert_eq!(found, vec![vec![0, 1, 3], vec![2]]);
    }

    #[test]
    fn cuts_join_only_the_layers_around_them() {
        let square = Rect::new(0, 0, 170, 170);
        assert!(conducts(&(Layer::Licon, square), &(Layer::Tap, square)));
        assert!(conducts(&(Layer::Li1, square), &(Layer::Licon, square)));
        assert!(!conducts(&(Layer::Licon, square), &(Layer::Met1, square)));
        assert!(!conducts(&(Layer::Mcon, square), &(Layer::Tap, square)));
        assert!(!conducts(&(Layer::Licon, square), &(Layer::Licon, Rect::new(170, 0, 340, 170))));
        assert!(!conducts(&(Layer::Tap, square), &(Layer::Li1, square)));
    }
}
