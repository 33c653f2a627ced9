use clap::Args;
use dicla_char::sizing::{pick, Point};
use std::path::PathBuf;

#[derive(Args)]
pub struct SizingArgs {
    /// the sweep's points, one a line: name ratio wp mp wn mn order wbp wbn sites
    #[arg(long, default_value = "benches/sizing/points.txt")]
    points: PathBuf,
    /// folder holding NAME/figures.txt for every point, kit/figures.txt and fa_2/figures.txt
    #[arg(long, default_value = "build/sizing")]
    results: PathBuf,
    /// widest cell allowed, in sites
    #[arg(long, default_value_t = 24.0)]
    max_sites: f64,
}

const COLUMNS: [&str; 10] = ["name", "ratio", "wp", "mp", "wn", "mn", "order", "wbp", "wbn", "sites"];

pub fn run(args: &SizingArgs) -> Result<(), String> {
    let source = args.points.display().to_string();
    let text = std::fs::read_to_string(&args.points).map_err(|e| format!("{source}: {e}"))?;
    let mut rows: Vec<Vec<String>> = Vec::new();
    for (number, line) in text.lines().enumerate() {
        let line = line.split('#').next().unwrap_or("").trim();
        if line.is_empty() {
            continue;
        }
        let fields: Vec<String> = line.split_whitespace().map(str::to_string).collect();
        if fields.len() != COLUMNS.len() {
            return Err(format!("{source}:{}: {} fields, expected {}", number + 1, fields.len(), COLUMNS.join(" ")));
        }
        rows.push(fields);
    }
    if rows.is_empty() {
        return Err(format!("{source}: no points"));
    }

    let kit = Point::read("kit", &args.results.join("kit").join("figures.txt"))?;
    let baseline = Point::read("fa_2", &args.results.join("fa_2").join("figures.txt"))?;
    let points: Vec<Point> = rows
        .iter()
        .map(|row| Point::read(&row[0], &args.results.join(&row[0]).join("figures.txt")))
        .collect::<Result<_, _>>()?;
    let choice = pick(&points, &kit, args.max_sites)?;

    let value = |point: &Point, figure: &str, digits: usize| {
        point.figures.get(figure).map(|v| format!("{v:.digits$}")).unwrap_or_else(|| "-".into())
    };
    println!(".. list-table::");
    println!("   :header-rows: 1\n");
    let header = [
        "Point", "1:R", "PMOS", "NMOS", "Order", "Buffer P/N", "Sites", "Vs2 / Vd2 (tt)", "Delay 10 fF", "Delay FO4",
        "E FO4 (SR)", "E FO4 (ideal)", "E dyn (SR)", "Static", "Margins",
    ];
    let cells = |fields: Vec<String>| {
        for (i, field) in fields.iter().enumerate() {
            println!("   {} {field}", if i == 0 { "* -" } else { "  -" });
        }
    };
    let measured = |point: &Point| {
        vec![
            format!("{} ps", value(point, "delay_10f_ps", 0)),
            format!("{} ps", value(point, "delay_fo4_ps", 0)),
            format!("{} fJ", value(point, "energy_sr_fo4_fj", 1)),
            format!("{} fJ", value(point, "energy_ideal_fo4_fj", 1)),
            format!("{} fJ", value(point, "energy_dyn_sr_fo4_fj", 1)),
            format!("{} nW", value(point, "static_sr_nw", 2)),
        ]
    };
    cells(header.iter().map(|h| h.to_string()).collect());
    for (row, point) in rows.iter().zip(&points) {
        let mark = if point.name == points[choice.index].name { " (chosen)" } else { "" };
        let mut fields = vec![
            format!("{}{mark}", row[0]),
            row[1].clone(),
            format!("{} x {}", row[3], row[2]),
            format!("{} x {}", row[5], row[4]),
            row[6].clone(),
            format!("{} / {}", row[7], row[8]),
            row[9].clone(),
            format!("{} / {}", value(point, "vs2_tt", 3), value(point, "vd2_tt", 3)),
        ];
        fields.extend(measured(point));
        fields.push(if point.margins_met() { "met".into() } else { "missed".into() });
        cells(fields);
    }
    for (name, reference) in [("sky130_fd_sc_hd__fa_2", &kit), ("fa_2", &baseline)] {
        let mut fields = vec![name.to_string()];
        fields.extend(std::iter::repeat(String::new()).take(6));
        fields.push("0 / 1.8".into());
        fields.extend(measured(reference));
        fields.push(String::new());
        cells(fields);
    }

    let best = &points[choice.index];
    println!();
    println!();
    println!("# chosen point {}", best.name);
    println!("meets_target = {}", u8::from(choice.meets_target));
    for figure in ["delay_10f_ps", "delay_fo4_ps", "energy_sr_fo4_fj"] {
        println!("{figure}_over_kit = {:.4}", best.get(figure) / kit.get(figure));
        println!("{figure}_over_fa_2 = {:.4}", best.get(figure) / baseline.get(figure));
    }
    Ok(())
}
