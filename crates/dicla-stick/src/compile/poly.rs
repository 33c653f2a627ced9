use super::devices::Strip;
use super::{CompileError, Compiler};
use dicla_geom::{Layer, Rect};
use dicla_route::{Node, Placement, Terminal};
use dicla_tech::Polarity;
use std::collections::BTreeMap;

pub(super) struct PolyLine {
    pub(super) column: usize,
    pub(super) net: String,
    pub(super) rect: Rect,
}

impl Compiler<'_> {
    /// One poly line per column and run of equal gate nets; lines of other nets stay apart.
    pub(super) fn poly_lines(&self, strips: &[Strip]) -> Result<Vec<PolyLine>, CompileError> {
        let mut by_column: BTreeMap<usize, Vec<(i64, i64, String, usize)>> = BTreeMap::new();
        for strip in strips {
            for (column, net) in &strip.gates {
                by_column
                    .entry(*column)
                    .or_default()
                    .push((strip.diff.y0, strip.diff.y1, net.clone(), strip.row));
            }
        }
        let endcap = self.rule("poly_endcap");
        let half = self.rule("poly_width") / 2;
        let mut lines = Vec::new();
        for (column, mut gates) in by_column {
            gates.sort();
            let x = self.column_x(column);
            let mut current: Option<(i64, i64, String)> = None;
            for (y0, y1, net, _) in gates {
                current = match current {
                    Some((a, _, ref n)) if *n == net => Some((a, y1, net)),
                    Some((a, b, n)) => {
                        lines.push(PolyLine {
                            column,
                            net: n,
                            rect: Rect::new(x - half, a - endcap, x + half, b + endcap),
                        });
                        Some((y0, y1, net))
                    }
                    None => Some((y0, y1, net)),
                };
            }
            if let Some((a, b, n)) = current {
                lines.push(PolyLine {
                    column,
                    net: n,
                    rect: Rect::new(x - half, a - endcap, x + half, b + endcap),
                });
            }
        }
        for pair in lines.windows(2) {
            if pair[0].column == pair[1].column
                && pair[0].rect.closer_than(&pair[1].rect, self.rule("poly_space"))
            {
                return Err(self.in_cell(format!(
                    "poly of {} and {} in column {} come closer than {} nm",
                    pair[0].net, pair[1].net, pair[0].column, self.rule("poly_space")
                )));
            }
        }
        Ok(lines)
    }

    /// Poly must cross only the diffusion it gates, and keep clear of the rest.
    pub(super) fn check_poly_clearance(&self, strips: &[Strip], lines: &[PolyLine]) -> Result<(), CompileError> {
        let space = self.rule("poly_diff_space");
        for line in lines {
            for strip in strips {
                let gated = strip.gates.iter().any(|(c, n)| *c == line.column && *n == line.net)
                    && line.rect.y0 <= strip.diff.y0
                    && strip.diff.y1 <= line.rect.y1;
                if gated {
                    continue;
                }
                if line.rect.closer_than(&strip.diff, space) {
                    return Err(self.at_line(
                        self.stick.rows[strip.row].line,
                        format!(
                            "poly of {} in column {} runs into this row's diffusion",
                            line.net, line.column
                        ),
                    ));
                }
            }
        }
        Ok(())
    }

    /// Draws the poly lines and offers every contact place of each as its gate terminal.
    pub(super) fn draw_poly(
        &mut self,
        strips: &[Strip],
        lines: &[PolyLine],
        terminals: &mut BTreeMap<String, Vec<Terminal>>,
    ) -> Result<(), CompileError> {
        for line in lines {
            self.draw(Layer::Poly, line.rect, Some(&line.net));
        }
        let diffs: Vec<(Rect, Polarity)> = strips
            .iter()
            .map(|s| (s.diff, self.t.bands[s.band].polarity))
            .collect();
        for line in lines {
            let placements = self.gate_contacts(line, &diffs, lines);
            if placements.is_empty() {
                return Err(self.in_cell(format!(
                    "poly of {} in column {} has no room for a contact",
                    line.net, line.column
                )));
            }
            terminals.entry(line.net.clone()).or_default().push(Terminal {
                name: format!("gate {} in column {}", line.net, line.column),
                placements,
                ..Default::default()
            });
        }
        Ok(())
    }

    /// Every legal place for a poly contact on a line, each with the shapes it adds.
    fn gate_contacts(&self, line: &PolyLine, diffs: &[(Rect, Polarity)], lines: &[PolyLine]) -> Vec<Placement> {
        let grid = self.grid();
        let licon = self.rule("licon_size");
        let pad_w = licon + 2 * self.rule("poly_licon_enclosure");
        let pad_h = licon + 2 * self.rule("poly_licon_enclosure_end");
        let li_h = licon + 2 * self.rule("li1_licon_enclosure_end");
        let npc = licon + 2 * self.rule("npc_licon_enclosure");
        let x = self.column_x(line.column);
        let m = x / grid.x_step;
        let side_keep = self.rule("poly_space") / 2;
        let (li_low, li_high) = self.li1_limits();
        let mut out = Vec::new();
        for j in grid.li1_rows.0..=grid.li1_rows.1 {
            let y = grid.y(j);
            let cut = Rect::centred(x, y, licon, licon);
            let pad = Rect::centred(x, y, pad_w, pad_h);
            let li = Rect::centred(x, y, self.rule("li1_width"), li_h);
            if pad.x0 < side_keep || pad.x1 > self.width - side_keep {
                continue;
            }
            if pad.y0 < side_keep || pad.y1 > self.t.height - side_keep {
                continue;
            }
            if li.y0 < li_low || li.y1 > li_high {
                continue;
            }
            // bridge from the line's end to the pad
            let bridge = if pad.y0 > line.rect.y1 {
                Some(Rect::new(line.rect.x0, line.rect.y1, line.rect.x1, pad.y0))
            } else if pad.y1 < line.rect.y0 {
                Some(Rect::new(line.rect.x0, pad.y1, line.rect.x1, line.rect.y0))
            } else {
                None
            };
            let clear = diffs.iter().all(|(diff, polarity)| {
                let space = match polarity {
                    Polarity::N => self.rule("poly_licon_ndiff_space"),
                    Polarity::P => self.rule("poly_licon_pdiff_space"),
                };
                !cut.closer_than(diff, space)
                    && !pad.closer_than(diff, self.rule("poly_diff_space"))
                    && bridge.map_or(true, |b| !b.closer_than(diff, self.rule("poly_diff_space")))
            });
            if !clear {
                continue;
            }
            // the bridge must not run into another line of the same column
            if let Some(b) = bridge {
                if lines
                    .iter()
                    .any(|o| o.column == line.column && o.rect != line.rect && b.closer_than(&o.rect, self.rule("poly_space")))
                {
                    continue;
                }
            }
            let mut shapes = vec![
                (Layer::Poly, pad),
                (Layer::Licon, cut),
                (Layer::Li1, li),
                (Layer::Npc, Rect::centred(x, y, npc, npc)),
            ];
            if let Some(b) = bridge {
                shapes.push((Layer::Poly, b));
            }
            out.push(Placement {
                node: Node::li1(m, j),
                shapes,
            });
        }
        out
    }
}
