use clap::Args;
use dicla_check::library::read_lef;
use dicla_check::rows::plan_rows;
use dicla_geom::place::write_placed;
use dicla_tech::Template;
use std::collections::BTreeMap;
use std::path::PathBuf;

#[derive(Args)]
pub struct RowArgs {
    #[arg(long, default_value = "templates/qr16.toml")]
    template: PathBuf,
    /// GDS files the placed cells are copied from
    #[arg(long, num_args = 1.., required = true)]
    gds: Vec<PathBuf>,
    /// LEF files giving the cells' widths
    #[arg(long, num_args = 1.., required = true)]
    lef: Vec<PathBuf>,
    /// cells of each row, left to right; the template's tap cell is added where its pitch needs one
    #[arg(long, num_args = 1.., required = true)]
    cells: Vec<String>,
    /// rows, every other one flipped
    #[arg(long, default_value_t = 2)]
    rows: usize,
    /// name of the top cell
    #[arg(long, default_value = "row")]
    name: String,
    #[arg(long)]
    out: PathBuf,
}

pub fn run(args: &RowArgs) -> Result<(), String> {
    let template = Template::load(&args.template).map_err(|e| e.to_string())?;
    let mut widths = BTreeMap::new();
    for file in &args.lef {
        for (name, lef) in read_lef(file, template.grid).map_err(|e| e.to_string())? {
            widths.insert(name, lef.width);
        }
    }
    let placements = plan_rows(&template, &widths, &args.cells, args.rows)?;
    if let Some(parent) = args.out.parent() {
        std::fs::create_dir_all(parent).map_err(|e| format!("{}: {e}", parent.display()))?;
    }
    write_placed(&args.out, &args.name, &args.gds, &placements).map_err(|e| e.to_string())?;

    let taps = placements.iter().filter(|p| Some(&p.cell) == template.tap_cell.as_ref()).count();
    println!(
        "{}: {} rows, {} cells of which {} taps",
        args.out.display(),
        args.rows,
        placements.len(),
        taps
    );
    Ok(())
}
