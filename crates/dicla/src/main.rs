use clap::{Args, Parser, Subcommand};
use dicla_geom::{gds, lef};
use dicla_stick::{compile, Stick};
use dicla_tech::Template;
use std::path::{Path, PathBuf};
use std::process::ExitCode;
use std::time::Instant;

mod check;
mod corners;
mod delays;
mod levels;
mod rails;
mod row;
mod sizing;

#[derive(Parser)]
#[command(name = "dicla", about = "Builds and checks the Dicla cell library")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Compile stick sources into OUT/gds/NAME.gds and OUT/lef/NAME.lef
    Build {
        #[command(flatten)]
        layout: Layout,
        /// cell folders, each holding NAME.stick
        #[arg(required = true)]
        cells: Vec<PathBuf>,
    },
    /// Write the site LEF, OUT/lef/SITE.lef
    Site {
        #[command(flatten)]
        layout: Layout,
    },
    /// Solve the inner rails under the ratio, margin and drive floors at one or more corners
    Rails(rails::RailsArgs),
    /// Output levels and noise margins of a mixed-swing cell at one or more corners
    Levels(levels::LevelsArgs),
    /// Every arc of each cell at each corner on its final rails, with the power-delay spread over corners
    Delays(delays::DelaysArgs),
    /// Tabulate the tt window search beside the three reference adders and pick its point
    Sizing(sizing::SizingArgs),
    /// Hold cells to their template: abutment profiles, pins on tracks, LEF on the grid, wells and taps
    Check(check::CheckArgs),
    /// Place abutted rows of cells with the template's taps, as GDS for the wells check
    Row(row::RowArgs),
    /// The library's report: every check of every cell, with signoff's lef and rebuilt items
    Report(check::ReportArgs),
}

#[derive(Args)]
struct Layout {
    #[arg(long, default_value = "templates/qr16.toml")]
    template: PathBuf,
    #[arg(long, default_value = "build")]
    out: PathBuf,
}

fn write(path: &Path, text: &str) -> Result<(), String> {
    if let Some(parent) = path.parent() {
        std::fs::create_dir_all(parent).map_err(|e| format!("{}: {e}", parent.display()))?;
    }
    std::fs::write(path, text).map_err(|e| format!("{}: {e}", path.display()))
}

fn build(layout: &Layout, cells: &[PathBuf]) -> Result<(), String> {
    let template = Template::load(&layout.template).map_err(|e| e.to_string())?;
    for folder in cells {
        let started = Instant::now();
        let name = folder
            .file_name()
            .and_then(|n| n.to_str())
            .ok_or_else(|| format!("{}: not a cell folder", folder.display()))?;
        // a cell that fails must not leave an older build behind
        let gds_path = layout.out.join("gds").join(format!("{name}.gds"));
        let lef_path = layout.out.join("lef").join(format!("{name}.lef"));
        for stale in [&gds_path, &lef_path] {
            if stale.exists() {
                std::fs::remove_file(stale).map_err(|e| format!("{}: {e}", stale.display()))?;
            }
        }
        let source = folder.join(format!("{name}.stick"));
        let stick = Stick::load(&source).map_err(|e| e.to_string())?;
        if stick.cell != name {
            return Err(format!("{}: the source names cell {}, its folder {name}", source.display(), stick.cell));
        }
        let compiled = compile(&stick, &template).map_err(|e| e.to_string())?;

        if let Some(parent) = gds_path.parent() {
            std::fs::create_dir_all(parent).map_err(|e| format!("{}: {e}", parent.display()))?;
        }
        gds::write_gds(&compiled.layout, &gds_path).map_err(|e| e.to_string())?;
        let source_name = format!("cells/{name}/{name}.stick");
        let text = lef::write_cell_lef(&compiled.layout, &source_name);
        write(&lef_path, &text)?;
        println!(
            "{name}: {} devices, {} by {} um, routed in order {} after {} attempt(s), {:.2} s",
            compiled.devices.len(),
            dicla_geom::rect::um(compiled.layout.width),
            dicla_geom::rect::um(compiled.layout.height),
            compiled.route_order.join(" "),
            compiled.route_attempts,
            started.elapsed().as_secs_f64()
        );
    }
    Ok(())
}

fn site(layout: &Layout) -> Result<(), String> {
    let template = Template::load(&layout.template).map_err(|e| e.to_string())?;
    let source = layout.template.display().to_string();
    let text = lef::write_site_lef(&template.site_name, template.site_width, template.height, &source);
    write(&layout.out.join("lef").join(format!("{}.lef", template.site_name)), &text)
}

fn main() -> ExitCode {
    let cli = Cli::parse();
    let result = match &cli.command {
        Command::Build { layout, cells } => build(layout, cells),
        Command::Site { layout } => site(layout),
        Command::Rails(args) => rails::run(args),
        Command::Sizing(args) => sizing::run(args),
        Command::Delays(args) => delays::run(args),
        Command::Levels(args) => levels::run(args),
        Command::Row(args) => row::run(args),
        Command::Check(args) => return check::check(args),
        Command::Report(args) => return check::report(args),
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("error: {message}");
            ExitCode::FAILURE
        }
    }
}
