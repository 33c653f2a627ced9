use crate::stick::{Direction, ProfileKind, Stick};
use dicla_geom::{Label, Layer, Layout, Pin, PinUse, Rect, Shape};
use dicla_route::{Board, Grid, NetSpec, Node, Placement, Router, SpaceRules, Terminal};
use dicla_tech::{Anchor, Polarity, RailUse, Template};
use std::collections::{BTreeMap, BTreeSet};
use std::fmt;

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct CompileError {
    pub place: String,
    pub message: String,
}

impl fmt::Display for CompileError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "{}: {}", self.place, self.message)
    }
}

impl std::error::Error for CompileError {}

/// A transistor as drawn, for reports and tests.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Device {
    pub model: String,
    pub gate: String,
    pub source: String,
    pub drain: String,
    pub body: String,
    pub width: i64,
    pub length: i64,
    pub column: usize,
    pub band: String,
}

#[derive(Debug, Clone)]
pub struct Compiled {
    pub layout: Layout,
    pub devices: Vec<Device>,
    /// Net order that routed, and how many orders were tried.
    pub route_order: Vec<String>,
    pub route_attempts: usize,
}

struct Strip {
    row: usize,
    band: usize,
    diff: Rect,
    /// (boundary, net) for each diffusion position
    nodes: Vec<(usize, String)>,
    /// (column, net) for each gate
    gates: Vec<(usize, String)>,
}

struct PolyLine {
    column: usize,
    net: String,
    rect: Rect,
}

/// Compiles a stick source against its template into a routed layout.
pub fn compile(stick: &Stick, template: &Template) -> Result<Compiled, CompileError> {
    Compiler::new(stick, template).run()
}

struct Compiler<'a> {
    stick: &'a Stick,
    t: &'a Template,
    width: i64,
    fixed: Vec<Shape>,
}

impl<'a> Compiler<'a> {
    fn new(stick: &'a Stick, template: &'a Template) -> Compiler<'a> {
        Compiler {
            stick,
            t: template,
            width: stick.width as i64 * template.site_width,
            fixed: Vec::new(),
        }
    }

    fn at_line(&self, line: usize, message: String) -> CompileError {
        CompileError {
            place: format!("{}:{}", self.stick.file.display(), line),
            message,
        }
    }

    fn in_cell(&self, message: String) -> CompileError {
        CompileError {
            place: self.stick.file.display().to_string(),
            message,
        }
    }

    fn rule(&self, name: &str) -> i64 {
        self.t.rule(name)
    }

    fn boundary_x(&self, boundary: usize) -> i64 {
        boundary as i64 * self.t.site_width
    }

    fn column_x(&self, column: usize) -> i64 {
        self.t.column_x(column)
    }

    fn draw(&mut self, layer: Layer, rect: Rect, net: Option<&str>) {
        self.fixed.push(Shape {
            layer,
            rect,
            net: net.map(str::to_string),
        });
    }

    fn run(mut self) -> Result<Compiled, CompileError> {
        if self.stick.template != self.t.name {
            return Err(self.in_cell(format!(
                "the stick names template {}, but {} was given",
                self.stick.template, self.t.name
            )));
        }
        let supplies = self.t.supply_nets();

        // strips and devices
        let strips = self.strips()?;
        let devices = self.devices(&strips);
        let lines = self.poly_lines(&strips)?;
        self.check_poly_clearance(&strips, &lines)?;

        // net census: where each net appears
        let mut nets: BTreeSet<String> = BTreeSet::new();
        let mut uses: BTreeMap<String, usize> = BTreeMap::new();
        for strip in &strips {
            for (_, net) in &strip.nodes {
                *uses.entry(net.clone()).or_default() += 1;
                nets.insert(net.clone());
            }
        }
        for line in &lines {
            *uses.entry(line.net.clone()).or_default() += 1;
            nets.insert(line.net.clone());
        }
        for pin in &self.stick.pins {
            *uses.entry(pin.net.clone()).or_default() += 1;
            nets.insert(pin.net.clone());
        }
        for supply in &supplies {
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

        // template lines
        self.draw_template()?;
        let ties = if self.stick.profile == ProfileKind::Tap {
            self.draw_ties()?
        } else {
            Vec::new()
        };

        // devices: diffusion, poly, contacts
        let mut terminals: BTreeMap<String, Vec<Terminal>> = BTreeMap::new();
        for strip in &strips {
            self.draw_strip(strip, &uses, &mut terminals)?;
        }
        for line in &lines {
            self.draw(Layer::Poly, line.rect, Some(&line.net));
        }
        let diffs: Vec<(Rect, Polarity)> = strips
            .iter()
            .map(|s| (s.diff, self.t.bands[s.band].polarity))
            .collect();
        for line in &lines {
            let placements = self.gate_contacts(line, &diffs, &lines);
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

        for (net, rect) in &ties {
            terminals.entry(net.clone()).or_default().push(Terminal {
                name: format!("tap {net}"),
                fixed: self.li1_nodes_in(rect),
                ..Default::default()
            });
        }

        // pins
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

        // supplies
        let grid = self.grid();
        for rail in &self.t.rails {
            if terminals.get(&rail.net).map_or(true, |list| list.is_empty()) {
                continue;
            }
            let terminal = match rail.track {
                None => {
                    let j = if rail.y0 < 0 { grid.li1_rows.0 } else { grid.li1_rows.1 };
                    Terminal {
                        name: format!("rail {}", rail.net),
                        fixed: (grid.columns.0..=grid.columns.1).map(|m| Node::li1(m, j)).collect(),
                        ..Default::default()
                    }
                }
                Some(track) => {
                    let y = self.t.track_y(track);
                    let j = y / grid.y_step;
                    let placements = (grid.columns.0..=grid.columns.1)
                        .map(|m| Placement {
                            node: Node::li1(m, j),
                            shapes: grid.via_shapes(m, j).to_vec(),
                        })
                        .collect();
                    Terminal {
                        name: format!("strap {}", rail.net),
                        placements,
                        reusable: true,
                        ..Default::default()
                    }
                }
            };
            terminals.get_mut(&rail.net).unwrap().push(terminal);
        }

        // route
        for shape in &self.fixed {
            if let Some(net) = &shape.net {
                terminals.entry(net.clone()).or_default();
            }
        }
        let mut ids: BTreeMap<String, usize> = BTreeMap::new();
        for (index, net) in terminals.keys().enumerate() {
            ids.insert(net.clone(), index);
        }
        let mut base = Board::new(self.space_rules());
        for shape in &self.fixed {
            let owner = shape.net.as_ref().map(|n| ids[n]).unwrap_or(dicla_route::UNOWNED);
            base.add(shape.layer, shape.rect, owner);
        }
        let li1_only: BTreeSet<&String> = self.stick.li1_only.iter().map(|(n, _)| n).collect();
        let specs: Vec<NetSpec> = terminals
            .into_iter()
            .map(|(name, terminals)| NetSpec {
                li1_only: li1_only.contains(&name),
                name,
                terminals,
            })
            .collect();
        let mut order: Vec<usize> = (0..specs.len()).collect();
        order.sort_by_key(|&i| (self.net_rank(&specs[i].name, &specs[i].terminals, &supplies, &grid), i));
        let router = Router::new(&grid);
        let routed = router
            .route_all(&base, &specs, order)
            .map_err(|e| self.in_cell(format!("cannot route net {}: {}", e.net, e.message)))?;

        let problems = routed.board.violations();
        if let Some(first) = problems.first() {
            return Err(self.in_cell(format!(
                "routed cell breaks spacing in {} places, first {first}",
                problems.len()
            )));
        }

        let names: Vec<String> = ids.keys().cloned().collect();
        let route_order = routed.order.iter().map(|&i| specs[i].name.clone()).collect();
        let layout = self.layout(&routed.board, &names, &pin_rects)?;
        Ok(Compiled {
            layout,
            devices,
            route_order,
            route_attempts: routed.attempts,
        })
    }

    /// Supplies route first, then nets by the span of their fixed shapes, short ones first.
    fn net_rank(&self, name: &str, terminals: &[Terminal], supplies: &[String], grid: &Grid) -> i64 {
        if let Some(position) = supplies.iter().position(|s| s == name) {
            return position as i64 - 100;
        }
        let mut xs = Vec::new();
        let mut ys = Vec::new();
        for terminal in terminals {
            for node in terminal.fixed.iter().chain(terminal.placements.iter().map(|p| &p.node)) {
                xs.push(node.m * grid.x_step);
                ys.push(node.j * grid.y_step);
            }
        }
        let span = |v: &Vec<i64>| v.iter().max().unwrap_or(&0) - v.iter().min().unwrap_or(&0);
        span(&xs) + span(&ys) / 4
    }

    fn grid(&self) -> Grid {
        let half = self.t.site_width / 2;
        let step = self.t.track_pitch / 2;
        let (first_landing, last_landing) = self.t.landing;
        // met1 may run on track 2 between the straps even though no landing fits there
        let met1_low = self.t.track_y(2.min(first_landing)) / step;
        Grid {
            x_step: half,
            y_step: step,
            columns: (1, 2 * self.stick.width as i64 - 1),
            li1_rows: (0, self.t.height / step),
            met1_rows: (met1_low, self.t.track_y(last_landing) / step),
            met1_row_parity: (self.t.track_offset / step).rem_euclid(2),
            met1_column_parity: (self.t.vertical_offset / half).rem_euclid(2),
            li1_width: self.rule("li1_width"),
            met1_width: self.rule("met1_width"),
            mcon_size: self.rule("mcon_size"),
            mcon_pad: (
                self.rule("mcon_size") + 2 * self.rule("met1_mcon_enclosure_end"),
                self.rule("mcon_size") + 2 * self.rule("met1_mcon_enclosure"),
            ),
        }
    }

    fn space_rules(&self) -> SpaceRules {
        let mut space = BTreeMap::new();
        space.insert(Layer::Li1, self.rule("li1_space"));
        space.insert(Layer::Met1, self.rule("met1_space"));
        space.insert(Layer::Mcon, self.rule("mcon_space"));
        space.insert(Layer::Poly, self.rule("poly_space"));
        space.insert(Layer::Licon, self.rule("licon_space"));
        SpaceRules { space }
    }

    fn strips(&self) -> Result<Vec<Strip>, CompileError> {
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

    fn devices(&self, strips: &[Strip]) -> Vec<Device> {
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

    /// One poly line per column and run of equal gate nets; lines of other nets stay apart.
    fn poly_lines(&self, strips: &[Strip]) -> Result<Vec<PolyLine>, CompileError> {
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
    fn check_poly_clearance(&self, strips: &[Strip], lines: &[PolyLine]) -> Result<(), CompileError> {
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

    /// Centres of licons stacked in [low, high] at the licon pitch, centred.
    fn stack(&self, low: i64, high: i64) -> Vec<i64> {
        let pitch = self.rule("licon_size") + self.rule("licon_space");
        if high < low {
            return vec![];
        }
        let count = (high - low) / pitch + 1;
        let used = (count - 1) * pitch;
        let first = low + ((high - low - used) / 2 / self.t.grid) * self.t.grid;
        (0..count).map(|i| first + i * pitch).collect()
    }

    /// Lowest and highest li1 edge that keeps clear of the edge rails' li1.
    fn li1_limits(&self) -> (i64, i64) {
        let rail_half = self.rule("li1_width") / 2;
        let space = self.rule("li1_space");
        (rail_half + space, self.t.height - rail_half - space)
    }

    fn draw_strip(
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

    /// li1 grid nodes whose square overlaps a shape centred on their column.
    fn li1_nodes_in(&self, rect: &Rect) -> Vec<Node> {
        let grid = self.grid();
        let half = grid.li1_width / 2;
        let mut nodes = Vec::new();
        for m in grid.columns.0..=grid.columns.1 {
            let x = grid.x(m);
            if x - half < rect.x0 || x + half > rect.x1 {
                continue;
            }
            for j in grid.li1_rows.0..=grid.li1_rows.1 {
                let y = grid.y(j);
                if y + half > rect.y0 && y - half < rect.y1 {
                    nodes.push(Node::li1(m, j));
                }
            }
        }
        nodes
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

    fn pin_rect(&self, pin: &crate::stick::PinSpec) -> Result<Rect, CompileError> {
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

    fn draw_template(&mut self) -> Result<(), CompileError> {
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
    fn draw_ties(&mut self) -> Result<Vec<(String, Rect)>, CompileError> {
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

    /// Turns the routed board into the cell's layout, pins and obstructions.
    fn layout(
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

