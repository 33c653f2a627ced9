use crate::stick::{ProfileKind, Stick};
use dicla_geom::{Layer, Layout, Rect, Shape};
use dicla_route::Terminal;
use dicla_tech::Template;
use std::collections::BTreeMap;
use std::fmt;

mod devices;
mod layout;
mod poly;
mod route;
mod template;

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
        let uses = self.net_uses(&strips, &lines, &supplies)?;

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
        self.draw_poly(&strips, &lines, &mut terminals)?;

        for (net, rect) in &ties {
            terminals.entry(net.clone()).or_default().push(Terminal {
                name: format!("tap {net}"),
                fixed: self.li1_nodes_in(rect),
                ..Default::default()
            });
        }

        // pins and supplies
        let pin_rects = self.draw_pins(&mut terminals)?;
        self.rail_terminals(&mut terminals);

        // route
        let (routed, names) = self.route(terminals, &supplies)?;
        let route_order = routed.order.iter().map(|&i| names[i].clone()).collect();
        let layout = self.layout(&routed.board, &names, &pin_rects)?;
        Ok(Compiled {
            layout,
            devices,
            route_order,
            route_attempts: routed.attempts,
        })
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
}
