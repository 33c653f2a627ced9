use clap::Args;
use dicla_char::sizing::{pick, Figures, Measured, Reach, Window, NEEDED};
use std::path::PathBuf;

#[derive(Args)]
pub struct SizingArgs {
    /// the search's points, one a line: name vs2 vd2 wbp wbn wp mp wn mn order
    #[arg(long, default_value = "benches/sizing/windows.txt")]
    windows: PathBuf,
    /// folder holding NAME/figures.txt for every point and for fa_2, fa_2_kit_drive and kit
    #[arg(long, default_value = "build/window/search")]
    results: PathBuf,
    /// figures of reach.sh, with vs2_least and vd2_greatest
    #[arg(long, default_value = "build/window/reach.txt")]
    reach: PathBuf,
    /// figures of margin.sh, with margin
    #[arg(long, default_value = "build/window/margin.txt")]
    margin: PathBuf,
}

/// folder, row label
const REFERENCES: [(&str, &str); 3] =
    [("fa_2", "fa_2"), ("fa_2_kit_drive", "fa_2 at the kit's drive"), ("kit", "sky130_fd_sc_hd__fa_2")];

pub fn run(args: &SizingArgs) -> Result<(), String> {
    let source = args.windows.display().to_string();
    let text = std::fs::read_to_string(&args.windows).map_err(|e| format!("{source}: {e}"))?;
    let windows = Window::parse_list(&source, &text)?;
    let reach = Reach::from_figures(&Figures::read(&args.reach, &["vs2_least", "vd2_greatest"])?)?;
    let margin = Figures::read(&args.margin, &["margin"])?.get("margin")?;

    let figures_of = |folder: &str| Figures::read(&args.results.join(folder).join("figures.txt"), &NEEDED);
    let point_figures: Vec<Figures> = windows.iter().map(|w| figures_of(&w.name)).collect::<Result<_, _>>()?;
    let reference_figures: Vec<Figures> =
        REFERENCES.iter().map(|(folder, _)| figures_of(folder)).collect::<Result<_, _>>()?;
    let points: Vec<Measured> = windows
        .iter()
        .zip(&point_figures)
        .map(|(w, f)| Measured::new(&w.name, f, reach.reaches(w.vs2, w.vd2)))
        .collect::<Result<_, _>>()?;
    let references: Vec<Measured> = REFERENCES
        .iter()
        .zip(&reference_figures)
        .map(|((_, label), f)| Measured::new(label, f, true))
        .collect::<Result<_, _>>()?;
    let choice = pick(&points, &references, &references[0], margin)?;

    println!(".. list-table::");
    println!("   :header-rows: 1\n");
    let cells = |fields: Vec<String>| {
        for (i, field) in fields.iter().enumerate() {
            let line = format!("   {} {field}", if i == 0 { "* -" } else { "  -" });
            println!("{}", line.trim_end());
        }
    };
    let measured = |figures: &Figures| -> Result<Vec<String>, String> {
        let arcs = |load: &str| -> Result<String, String> {
            let count = figures.get(&format!("arcs_{load}"))?;
            Ok(if count == 36.0 { String::new() } else { format!(" ({count} of 36 arcs)") })
        };
        Ok(vec![
            format!("{:.0} ps{}", figures.get("delay_fo4_ps")?, arcs("fo4")?),
            format!("{:.0} ps{}", figures.get("delay_58f_ps")?, arcs("58f")?),
            format!("{:.1} fJ", figures.get("energy_sr_fo4_fj")?),
            format!("{:.1} fJ", figures.get("energy_sr_58f_fj")?),
            format!("{:.3} nW", figures.get("static_sr_nw")?),
        ])
    };
    let header = [
        "Point",
        "Vs2 / Vd2",
        "Buffer P/N",
        "Logic P/N",
        "Delay FO4",
        "Delay 58 fF",
        "E FO4 (SR)",
        "E 58 fF (SR)",
        "Static (SR)",
        "Reachable",
    ];
    cells(header.iter().map(|h| h.to_string()).collect());
    for (i, ((window, figures), point)) in windows.iter().zip(&point_figures).zip(&points).enumerate() {
        let mark = if i == choice.index { " (chosen)" } else { "" };
        let mut fields = vec![
            format!("{}{mark}", window.name),
            format!("{} / {}", window.column("vs2"), window.column("vd2")),
            format!("{} / {}", window.column("wbp"), window.column("wbn")),
            format!(
                "{} x {} / {} x {}",
                window.column("mp"),
                window.column("wp"),
                window.column("mn"),
                window.column("wn")
            ),
        ];
        fields.extend(measured(figures)?);
        fields.push(if point.reachable { "yes".into() } else { "no".into() });
        cells(fields);
    }
    for ((_, label), figures) in REFERENCES.iter().zip(&reference_figures) {
        let mut fields = vec![label.to_string(), "0 / 1.8".into(), String::new(), String::new()];
        fields.extend(measured(figures)?);
        fields.push(String::new());
        cells(fields);
    }

    let best = &points[choice.index];
    println!();
    println!();
    println!("# chosen point {}, reach {} V <= Vs2, Vd2 <= {} V", best.name, reach.least_vs2, reach.greatest_vd2);
    println!("delay_rule_met = {}", u8::from(choice.met));
    println!("margin = {margin}");
    println!("delay_fo4_ps = {}", best.delay_fo4_ps);
    println!("delay_fo4_with_margin_ps = {:.1}", choice.padded_ps);
    println!("# fastest reference {}", choice.fastest);
    println!("fastest_reference_delay_fo4_ps = {}", choice.limit_ps);
    println!("energy_sr_fo4_fj = {}", best.energy_fo4_fj);
    for ((folder, _), reference) in REFERENCES.iter().zip(&references) {
        println!("delay_fo4_over_{folder} = {:.4}", best.delay_fo4_ps / reference.delay_fo4_ps);
        println!("energy_sr_fo4_over_{folder} = {:.4}", best.energy_fo4_fj / reference.energy_fo4_fj);
    }
    Ok(())
}
