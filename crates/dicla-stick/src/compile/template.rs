use super::{CompileError, Compiler};
use crate::stick::{Direction, PinSpec, ProfileKind};
use dicla_geom::{Layer, Rect};
use dicla_route::Terminal;
use dicla_tech::Polarity;
use std::collections::BTreeMap;

pub(super) type PinRects = Vec<(String, (Rect, Direction))>;

impl Compiler<'_> {
    pub(super) fn draw_template(&mut self) -> Result<(), CompileError> {
        let width = self.width;
        let t = self.t;

        // rails and straps on met1, with an li1 rail under each edge rail
        let li_half = self.rule("li1_width") / 2;
        let mcon = self.rule("mcon_size");
        for rail in &t.rails {
            self.draw(Layer::Met1, Rect::new(0, rail.y0, width, rail.y1), Some(&rail.net));
            if rail.track.is_none() {
                let y = if rail.y0 < 0 { 0 } else { t.height };
                self.draw(Layer::Li1, Rect::new(0, y - li_half, width, y + li_half), Some(&rail.net));
                for site in 0..self.stick.width {
                    let x = t.column_x(site);
                    self.draw(Layer::Mcon, Rect::centred(x, y, mcon, mcon), Some(&rail.net));
                }
            }
        }

        // wells overhang the sides, implants stop at them
        let profile = match self.stick.profile {
            ProfileKind::Core => &t.core,
            ProfileKind::Tap => &t.tap,
        };
        for (y0, y1) in profile.intervals("nwell") {
            self.draw(Layer::Nwell, Rect::new(-t.overhang, *y0, width + t.overhang, *y1), None);
        }
        for (name, layer) in [("nsdm", Layer::Nsdm), ("psdm", Layer::Psdm), ("hvtp", Layer::Hvtp)] {
            for (y0, y1) in profile.intervals(name) {
                self.draw(layer, Rect::new(0, *y0, width, *y1), None);
            }
        }
        Ok(())
    }

    /// Tap islands: every implant interval of the tap profile that lies inside the
    /// cell gets a contacted tap tied to its well's net, or to the substrate's.
    pub(super) fn draw_ties(&mut self) -> Result<Vec<(String, Rect)>, CompileError> {
        let mut ties = Vec::new();
        let t = self.t;
        let enclosure = self.rule("implant_diff_enclosure");
        let well_enclosure = self.rule("nwell_pdiff_enclosure");
        let licon = self.rule("licon_size");
        let end = self.rule("tap_licon_enclosure_end");
        let li_end = self.rule("li1_licon_enclosure_end");
        let (li_low, li_high) = self.li1_limits();
        let keep = self.rule("diff_space") / 2 + 10;
        let x0 = keep;
        let x1 = self.width - keep;
        if x1 - x0 < licon {
            return Err(self.in_cell("the cell is too narrow for a tap".into()));
        }
        for (name, polarity) in [("nsdm", Polarity::N), ("psdm", Polarity::P)] {
            for &(y0, y1) in t.tap.intervals(name) {
                if y0 < 0 || y1 > t.height {
                    continue;
                }
                let well = t.wells.iter().find(|w| w.y0 <= y0 && y1 <= w.y1 + enclosure);
                let (net, low, high) = match (polarity, well) {
                    (Polarity::N, Some(w)) => (w.net.clone(), (y0 + enclosure).max(w.y0 + well_enclosure), (y1 - enclosure).min(w.y1 - well_enclosure)),
                    (Polarity::P, None) => (t.substrate_net.clone(), y0 + enclosure, y1 - enclosure),
                    _ => {
                        return Err(self.in_cell(format!(
                            "tap profile {name} from {y0} to {y1} nm sits in no place a tap can tie"
                        )))
                    }
                };
                let tap = Rect::new(x0, low, x1, high);
                let centres = self.stack(
                    (low + end + licon / 2).max(li_low + li_end + licon / 2),
                    (high - end - licon / 2).min(li_high - li_end - licon / 2),
                );
                if centres.is_empty() {
                    return Err(self.in_cell(format!("the tap for {net} is too short for a contact")));
                }
                self.draw(Layer::Tap, tap, None);
                let x = self.width / 2;
                for y in &centres {
                    self.draw(Layer::Licon, Rect::centred(x, *y, licon, licon), None);
                }
                let li = Rect::new(
                    x - self.rule("li1_width") / 2,
                    centres[0] - licon / 2 - li_end,
                    x + self.rule("li1_width") / 2,
                    centres[centres.len() - 1] + licon / 2 + li_end,
                );
                self.draw(Layer::Li1, li, Some(&net));
                ties.push((net, li));
            }
        }
        Ok(ties)
    }

    pub(super) fn draw_pins(
        &mut self,
        terminals: &mut BTreeMap<String, Vec<Terminal>>,
    ) -> Result<PinRects, CompileError> {
        let mut pin_rects = Vec::new();
        for pin in &self.stick.pins {
            let rect = self.pin_rect(pin)?;
            self.draw(Layer::Li1, rect, Some(&pin.net));
            pin_rects.push((pin.net.clone(), (rect, pin.direction)));
            terminals.entry(pin.net.clone()).or_default().push(Terminal {
                name: format!("pin {}", pin.net),
                fixed: self.li1_nodes_in(&rect),
                ..Default::default()
            });
        }
        Ok(pin_rects)
    }

    fn pin_rect(&self, pin: &PinSpec) -> Result<Rect, CompileError> {
        let (first, last) = pin.tracks;
        if pin.column >= self.stick.width {
            return Err(self.at_line(pin.line, format!("column {} lies outside the cell", pin.column)));
        }
        if last >= self.t.track_count {
            return Err(self.at_line(pin.line, format!("track {last} does not exist")));
        }
        let (low, high) = self.t.landing;
        let crossed = (first.max(low)..=last.min(high)).count();
        if crossed < self.t.pin_tracks {
            return Err(self.at_line(
                pin.line,
                format!(
                    "pin {} crosses {} of the landing tracks {} to {}, it needs {}",
                    pin.net, crossed, low, high, self.t.pin_tracks
                ),
            ));
        }
        let x = self.column_x(pin.column);
        let half = self.rule("mcon_size") / 2;
        let rect = Rect::new(
            x - self.t.pin_width / 2,
            self.t.track_y(first) - half,
            x + self.t.pin_width / 2,
            self.t.track_y(last) + half,
        );
        let (low, high) = self.li1_limits();
        if rect.y0 < low || rect.y1 > high {
            return Err(self.at_line(
                pin.line,
                format!("pin {} on tracks {first} to {last} comes within the li1 spacing of a rail", pin.net),
            ));
        }
        Ok(rect)
    }
}
