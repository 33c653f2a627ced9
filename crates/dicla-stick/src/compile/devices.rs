use super::poly::PolyLine;
use super::{CompileError, Compiler, Device};
use dicla_geom::{Layer, Rect};
use dicla_route::Terminal;
use dicla_tech::{Anchor, Polarity};
use std::collections::{BTreeMap, BTreeSet};

pub(super) struct Strip {
    pub(super) row: usize,
    pub(super) band: usize,
    pub(super) diff: Rect,
    /// (boundary, net) for each diffusion position
    pub(super) nodes: Vec<(usize, String)>,
    /// (column, net) for each gate
    pub(super) gates: Vec<(usize, String)>,
}

impl Compiler<'_> {
    pub(super) fn strips(&self) -> Result<Vec<Strip>, CompileError> {
        let mut strips = Vec::new();
        let ext = self.rule("licon_size") / 2 + self.rule("diff_licon_enclosure_end");
        for (index, row) in self.stick.rows.iter().enumerate() {
            let band_index = self
                .t
                .bands
                .iter()
                .position(|b| b.name == row.band)
                .ok_or_else(|| self.at_line(row.line, format!("band {} is not in template {}", row.band, self.t.name)))?;
            let band = &self.t.bands[band_index];
            if row.width > band.y1 - band.y0 {
                return Err(self.at_line(
                    row.line,
                    format!("width {} nm does not fit band {} ({} nm)", row.width, band.name, band.y1 - band.y0),
                ));
            }
            if row.width % self.t.grid != 0 {
                return Err(self.at_line(row.line, "row width is off the manufacturing grid".into()));
            }
            let gates = row.nets.len() / 2;
            let last = row.start + gates;
            if row.start < 1 || last > self.stick.width - 1 {
                return Err(self.at_line(
                    row.line,
                    format!(
                        "boundaries {} to {} leave no room at the cell sides (1 to {} are usable)",
                        row.start,
                        last,
                        self.stick.width - 1
                    ),
                ));
            }
            let (y0, y1) = match band.anchor {
                Anchor::Bottom => (band.y0, band.y0 + row.width),
                Anchor::Top => (band.y1 - row.width, band.y1),
            };
            let diff = Rect::new(self.boundary_x(row.start) - ext, y0, self.boundary_x(last) + ext, y1);
            let nodes = (0..=gates).map(|i| (row.start + i, row.nets[2 * i].clone())).collect();
            let gate_list = (0..gates)
                .map(|i| (row.start + i, row.nets[2 * i + 1].clone()))
                .collect();
            strips.push(Strip {
                row: index,
                band: band_index,
                diff,
                nodes,
                gates: gate_list,
            });
        }

        // strips of one band must keep the diffusion spacing
        for (a, first) in strips.iter().enumerate() {
            for second in &strips[a + 1..] {
                if first.diff.closer_than(&second.diff, self.rule("diff_space")) {
                    let line = self.stick.rows[second.row].line;
                    return Err(self.at_line(
                        line,
                        format!("diffusion comes closer than {} nm to the row on line {}", self.rule("diff_space"), self.stick.rows[first.row].line),
                    ));
                }
            }
        }
        Ok(strips)
    }

    pub(super) fn devices(&self, strips: &[Strip]) -> Vec<Device> {
        let mut devices = Vec::new();
        for strip in strips {
            let band = &self.t.bands[strip.band];
            for (i, (column, gate)) in strip.gates.iter().enumerate() {
                devices.push(Device {
                    model: band.model.clone(),
                    gate: gate.clone(),
                    source: strip.nodes[i].1.clone(),
                    drain: strip.nodes[i + 1].1.clone(),
                    body: band.body.clone(),
                    width: strip.diff.height(),
                    length: self.rule("poly_width"),
                    column: *column,
                    band: band.name.clone(),
                });
            }
        }
        devices
    }

    /// Counts where each net appears, and rejects nets that join nothing.
    pub(super) fn net_uses(
        &self,
        strips: &[Strip],
        lines: &[PolyLine],
        supplies: &[String],
    ) -> Result<BTreeMap<String, usize>, CompileError> {
        let mut nets: BTreeSet<String> = BTreeSet::new();
        let mut uses: BTreeMap<String, usize> = BTreeMap::new();
        for strip in strips {
            for (_, net) in &strip.nodes {
                *uses.entry(net.clone()).or_default() += 1;
                nets.insert(net.clone());
            }
        }
        for line in lines {
            *uses.entry(line.net.clone()).or_default() += 1;
            nets.insert(line.net.clone());
        }
        for pin in &self.stick.pins {
            *uses.entry(pin.net.clone()).or_default() += 1;
            nets.insert(pin.net.clone());
        }
        for supply in supplies {
            *uses.entry(supply.clone()).or_default() += 1;
        }
        for (net, line) in &self.stick.li1_only {
            if !nets.contains(net) {
                return Err(self.at_line(*line, format!("net {net} is used by no pin or device")));
            }
        }
        for pin in &self.stick.pins {
            if supplies.contains(&pin.net) {
                return Err(self.at_line(pin.line, format!("{} is a supply and takes no pin line", pin.net)));
            }
            if uses[&pin.net] < 2 {
                return Err(self.at_line(pin.line, format!("pin {} reaches no device", pin.net)));
            }
        }
        for (net, count) in &uses {
            if *count < 2 && !supplies.contains(net) {
                // a lone diffusion node between two gates is a series node and needs nothing
                let internal = strips.iter().any(|s| {
                    s.nodes[1..s.nodes.len() - 1].iter().any(|(_, n)| n == net)
                });
                if !internal {
                    let message = format!("net {net} connects to nothing");
                    let row = strips.iter().find(|s| s.nodes.iter().any(|(_, n)| n == net));
                    return Err(match row {
                        Some(strip) => self.at_line(self.stick.rows[strip.row].line, message),
                        None => self.in_cell(message),
                    });
                }
            }
        }
        Ok(uses)
    }

    pub(super) fn draw_strip(
        &mut self,
        strip: &Strip,
        uses: &BTreeMap<String, usize>,
        terminals: &mut BTreeMap<String, Vec<Terminal>>,
    ) -> Result<(), CompileError> {
        let licon = self.rule("licon_size");
        let half = licon / 2;
        let end = self.rule("li1_licon_enclosure_end");
        let enclosure = self.rule("diff_licon_enclosure");
        let (li_low, li_high) = self.li1_limits();
        self.draw(Layer::Diff, strip.diff, None);
        let band = &self.t.bands[strip.band];
        if let Some((y0, y1)) = band.implant {
            // a band outside the side profile gets its implant over the strip alone
            let layer = match band.polarity {
                Polarity::N => Layer::Nsdm,
                Polarity::P => Layer::Psdm,
            };
            let grow = self.rule("implant_diff_enclosure");
            self.draw(layer, Rect::new(strip.diff.x0 - grow, y0, strip.diff.x1 + grow, y1), None);
        }

        let low = (strip.diff.y0 + enclosure + half).max(li_low + end + half);
        let high = (strip.diff.y1 - enclosure - half).min(li_high - end - half);
        let centres = self.stack(low, high);
        if centres.is_empty() {
            return Err(self.at_line(
                self.stick.rows[strip.row].line,
                "the diffusion is too narrow for a contact".into(),
            ));
        }
        let last = strip.nodes.len() - 1;
        for (position, (boundary, net)) in strip.nodes.iter().enumerate() {
            let at_end = position == 0 || position == last;
            if !at_end && uses[net] < 2 {
                continue;
            }
            let x = self.boundary_x(*boundary);
            for y in &centres {
                self.draw(Layer::Licon, Rect::centred(x, *y, licon, licon), None);
            }
            let li = Rect::new(
                x - self.rule("li1_width") / 2,
                centres[0] - half - end,
                x + self.rule("li1_width") / 2,
                centres[centres.len() - 1] + half + end,
            );
            self.draw(Layer::Li1, li, Some(net));
            terminals.entry(net.clone()).or_default().push(Terminal {
                name: format!("diffusion {net} at boundary {boundary}"),
                fixed: self.li1_nodes_in(&li),
                ..Default::default()
            });
        }
        Ok(())
    }
}
