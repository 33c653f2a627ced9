use dicla_geom::{gds, lef};
use dicla_stick::{compile, Stick};
use dicla_tech::Template;
use std::path::{Path, PathBuf};
use std::process::ExitCode;
use std::time::Instant;

const USAGE: &str = "usage:
  dicla build [--template FILE] [--out DIR] CELL_DIR...   writes DIR/gds/NAME.gds and DIR/lef/NAME.lef
  dicla site [--template FILE] [--out DIR]                writes DIR/lef/SITE.lef";

struct Options {
    template: PathBuf,
    out: PathBuf,
    cells: Vec<PathBuf>,
}

fn options(args: &[String]) -> Result<Options, String> {
    let mut options = Options {
        template: PathBuf::from("templates/qr16.toml"),
        out: PathBuf::from("build"),
        cells: Vec::new(),
    };
    let mut words = args.iter();
    while let Some(word) = words.next() {
        let mut value = || {
            words
                .next()
                .map(PathBuf::from)
                .ok_or_else(|| format!("{word} needs a value"))
        };
        match word.as_str() {
            "--template" => options.template = value()?,
            "--out" => options.out = value()?,
            flag if flag.starts_with('-') => return Err(format!("unknown option {flag}")),
            cell => options.cells.push(PathBuf::from(cell)),
        }
    }
    Ok(options)
}

fn write(path: &Path, text: &str) -> Result<(), String> {
    if let Some(parent) = path.parent() {
        std::fs::create_dir_all(parent).map_err(|e| format!("{}: {e}", parent.display()))?;
    }
    std::fs::write(path, text).map_err(|e| format!("{}: {e}", path.display()))
}

fn build(options: &Options) -> Result<(), String> {
    if options.cells.is_empty() {
        return Err("dicla build: no cell folders given".into());
    }
    let template = Template::load(&options.template).map_err(|e| e.to_string())?;
    for folder in &options.cells {
        let started = Instant::now();
        let name = folder
            .file_name()
            .and_then(|n| n.to_str())
            .ok_or_else(|| format!("{}: not a cell folder", folder.display()))?;
        // a cell that fails must not leave an older build behind
        let gds_path = options.out.join("gds").join(format!("{name}.gds"));
        let lef_path = options.out.join("lef").join(format!("{name}.lef"));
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

fn site(options: &Options) -> Result<(), String> {
    let template = Template::load(&options.template).map_err(|e| e.to_string())?;
    let source = options.template.display().to_string();
    let text = lef::write_site_lef(&template.site_name, template.site_width, template.height, &source);
    write(&options.out.join("lef").join(format!("{}.lef", template.site_name)), &text)
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let Some(command) = args.first() else {
        eprintln!("{USAGE}");
        return ExitCode::from(2);
    };
    let result = options(&args[1..]).and_then(|options| match command.as_str() {
        "build" => build(&options),
        "site" => site(&options),
        other => Err(format!("unknown command {other}\n{USAGE}")),
    });
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("error: {message}");
            ExitCode::FAILURE
        }
    }
}
