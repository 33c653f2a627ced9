use super::{CompileError, Compiler};
use crate::stick::Direction;
use dicla_geom::{Label, Layer, Layout, Pin, PinUse, Rect, Shape};
use dicla_route::Board;
use dicla_tech::RailUse;

impl Compiler<'_> {
    /// Turns the routed board into the cell's layout, pins and obstructions.
    pub(super) fn layout(
        &self,
        board: &Board,
        names: &[String],
        pin_rects: &[(String, (Rect, Direction))],
    ) -> Result<Layout, CompileError> {
        let t = self.t;
        let width = self.width;
        let mut shapes: Vec<Shape> = Vec::new();
        let mut npc: Vec<Rect> = Vec::new();
        for &(layer, rect, owner) in board.shapes() {
            if layer == Layer::Npc {
                npc.push(rect);
                continue;
            }
            let net = names.get(owner).cloned();
            shapes.push(Shape { layer, rect, net });
        }
        for rect in self.merge_npc(npc, &shapes)? {
            shapes.push(Shape {
                layer: Layer::Npc,
                rect,
                net: None,
            });
        }

        let mut labels = Vec::new();
        let mut pins = Vec::new();
        for (net, (rect, direction)) in pin_rects {
            labels.push(Label {
                layer: Layer::Li1Label,
                text: net.clone(),
                x: (rect.x0 + rect.x1) / 2,
                y: (rect.y0 + rect.y1) / 2,
            });
            shapes.push(Shape {
                layer: Layer::Li1Pin,
                rect: *rect,
                net: Some(net.clone()),
            });
            pins.push(Pin {
                net: net.clone(),
                direction: match direction {
                    Direction::Input => dicla_geom::Direction::Input,
                    Direction::Output => dicla_geom::Direction::Output,
                },
                usage: PinUse::Signal,
                shapes: vec![(Layer::Li1, *rect)],
            });
        }
        let mut rail_rects = Vec::new();
        // supply pins in the order of the schematics: each power net before its ground
        let mut rails: Vec<&dicla_tech::Rail> = t.rails.iter().collect();
        rails.sort_by_key(|r| (r.track.is_some(), r.usage == RailUse::Ground));
        for rail in rails {
            let rect = Rect::new(0, rail.y0, width, rail.y1);
            rail_rects.push(rect);
            let y = if rail.track.is_some() { (rail.y0 + rail.y1) / 2 } else if rail.y0 < 0 { 0 } else { t.height };
            labels.push(Label {
                layer: Layer::Met1Label,
                text: rail.net.clone(),
                x: width / 2,
                y,
            });
            shapes.push(Shape {
                layer: Layer::Met1Pin,
                rect,
                net: Some(rail.net.clone()),
            });
            pins.push(Pin {
                net: rail.net.clone(),
                direction: dicla_geom::Direction::Inout,
                usage: match rail.usage {
                    RailUse::Power => PinUse::Power,
                    RailUse::Ground => PinUse::Ground,
                },
                shapes: vec![(Layer::Met1, rect)],
            });
        }
        for well in &t.wells {
            labels.push(Label {
                layer: Layer::NwellLabel,
                text: well.net.clone(),
                x: width / 2,
                y: (well.y0.max(0) + well.y1.min(t.height)) / 2,
            });
        }
        labels.push(Label {
            layer: Layer::SubstrateLabel,
            text: t.substrate_net.clone(),
            x: width / 2,
            y: self.substrate_label_y(),
        });

        // everything on li1 and met1 that no pin covers is an obstruction
        let pin_shapes: Vec<Rect> = pin_rects.iter().map(|(_, (r, _))| *r).collect();
        let mut obstructions = Vec::new();
        for shape in &shapes {
            let covered = match shape.layer {
                Layer::Li1 => pin_shapes.iter().any(|p| p.contains(&shape.rect)),
                Layer::Met1 => rail_rects.iter().any(|r| r.contains(&shape.rect)),
                _ => continue,
            };
            if !covered {
                obstructions.push((shape.layer, shape.rect));
            }
        }
        obstructions.sort();
        obstructions.dedup();

        Ok(Layout {
            name: self.stick.cell.clone(),
            width,
            height: t.height,
            site: t.site_name.clone(),
            shapes,
            labels,
            pins,
            obstructions,
        })
    }

    /// The substrate label goes in the gap between the wells.
    fn substrate_label_y(&self) -> i64 {
        let mut wells: Vec<(i64, i64)> = self.t.wells.iter().map(|w| (w.y0, w.y1)).collect();
        wells.sort();
        wells
            .windows(2)
            .map(|pair| (pair[0].1 + pair[1].0) / 2)
            .next()
            .unwrap_or(self.t.height / 2)
    }

    /// npc boxes closer than the npc spacing are merged into their bounding box,
    /// which must then keep clear of every diffusion contact.
    fn merge_npc(&self, mut boxes: Vec<Rect>, shapes: &[Shape]) -> Result<Vec<Rect>, CompileError> {
        let space = self.rule("npc_space");
        loop {
            let mut merged = false;
            'outer: for a in 0..boxes.len() {
                for b in a + 1..boxes.len() {
                    if boxes[a].closer_than(&boxes[b], space) {
                        let union = boxes[a].union(&boxes[b]);
                        boxes.remove(b);
                        boxes[a] = union;
                        merged = true;
                        break 'outer;
                    }
                }
            }
            if !merged {
                break;
            }
        }
        let diffs: Vec<&Rect> = shapes
            .iter()
            .filter(|s| s.layer == Layer::Diff || s.layer == Layer::Tap)
            .map(|s| &s.rect)
            .collect();
        for shape in shapes.iter().filter(|s| s.layer == Layer::Licon) {
            let on_diff = diffs.iter().any(|d| d.contains(&shape.rect));
            if on_diff && boxes.iter().any(|b| b.closer_than(&shape.rect, self.rule("npc_diff_licon_space"))) {
                return Err(self.in_cell(format!(
                    "merged npc comes within {} nm of the diffusion contact at {}",
                    self.rule("npc_diff_licon_space"),
                    shape.rect
                )));
            }
        }
        boxes.sort();
        Ok(boxes)
    }
}
