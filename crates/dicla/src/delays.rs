use crate::corners;
use clap::Args;
use dicla_char::arcdeck::{self, Dut, Levels};
use dicla_char::arclog::{self, CornerRun};
use dicla_char::dispersion::{self, Plan};
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};

#[derive(Args)]
pub struct DelaysArgs {
    /// the cells, their models, swings and fanout pins
    #[arg(long, default_value = "benches/corner_delay/duts.toml")]
    duts: PathBuf,
    /// folder that the models' paths start from
    #[arg(long, default_value = ".")]
    root: PathBuf,
    /// a file holding some of the cells' subcircuits; each cell must be in exactly one
    #[arg(long = "netlist", required = true)]
    netlists: Vec<PathBuf>,
    /// time given to each step of a walk (ns)
    #[arg(long, default_value_t = 10.0)]
    window_ns: f64,
    /// ngspice processes at once
    #[arg(long, default_value_t = 2)]
    jobs: usize,
    /// read the logs already in the folders, and run nothing
    #[arg(long)]
    read_only: bool,
    /// print every measured arc as a comment line
    #[arg(long)]
    arcs: bool,
    /// the cell that the judged cells are held to
    #[arg(long, default_value = "fa_2")]
    reference: String,
    /// cells held to the reference and to the slow corner's hot over cold
    #[arg(long, value_delimiter = ',', default_value = "fa_qr_1,cmp42_qr_1")]
    judged: Vec<String>,
    #[arg(long, default_value = "ss_hot")]
    hot: String,
    #[arg(long, default_value = "ss_cold")]
    cold: String,
    /// NAME=FOLDER, the folder holding the rails bench's final.spice of the
    /// corner; the deck and its log are written there
    #[arg(required = true)]
    corners: Vec<String>,
}

struct Setup {
    name: String,
    folder: PathBuf,
    levels: Levels,
}

fn setup(corner: &str) -> Result<Setup, String> {
    let Some((name, folder)) = corner.split_once('=') else {
        return Err(format!("corner '{corner}' is not NAME=FOLDER"));
    };
    if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
        return Err(format!("corner name '{name}' must be letters, digits and _"));
    }
    let folder = PathBuf::from(folder);
    let final_spice = folder.join("final.spice");
    let text = std::fs::read_to_string(&final_spice).map_err(|e| format!("{}: {e}", final_spice.display()))?;
    let levels = Levels::parse(&text, &final_spice.display().to_string()).map_err(|e| e.to_string())?;
    Ok(Setup { name: name.to_string(), folder, levels })
}

fn absolute(path: &Path) -> Result<PathBuf, String> {
    std::fs::canonicalize(path).map_err(|e| format!("{}: {e}", path.display()))
}

/// Writes one group's deck at one corner, runs ngspice on it and reads its log
fn simulate(job: &Job, netlists: &[PathBuf], args: &DelaysArgs) -> Result<CornerRun, String> {
    let setup = job.setup;
    let log = setup.folder.join(format!("{}.log", job.group));
    let err = setup.folder.join(format!("{}.err", job.group));
    if !args.read_only {
        let corner = absolute(&setup.folder.join("final.spice"))?;
        let deck = arcdeck::deck(&job.duts, &corner, setup.levels, netlists, args.window_ns * 1e-9);
        let name = format!("{}.spice", job.group);
        let path = setup.folder.join(&name);
        std::fs::write(&path, deck).map_err(|e| format!("{}: {e}", path.display()))?;
        // ngspice writes notes to stderr while stdout is buffered, so one
        // file for both can split a line; the two are kept apart.
        let output = std::fs::File::create(&log).map_err(|e| format!("{}: {e}", log.display()))?;
        let errors = std::fs::File::create(&err).map_err(|e| format!("{}: {e}", err.display()))?;
        let status = Command::new("ngspice")
            .args(["-b", &name])
            .current_dir(&setup.folder)
            .stdin(Stdio::null())
            .stdout(output)
            .stderr(errors)
            .status()
            .map_err(|e| format!("cannot start ngspice: {e}"))?;
        if !status.success() {
            return Err(format!("ngspice ended with {status} (log in {})", log.display()));
        }
    }
    let errors = std::fs::read_to_string(&err).map_err(|e| format!("{}: {e}", err.display()))?;
    if let Some(line) = errors.lines().find(|l| dicla_char::spice::error_line(l)) {
        return Err(format!("{}: the simulator reported: {line}", err.display()));
    }
    let text = std::fs::read_to_string(&log).map_err(|e| format!("{}: {e}", log.display()))?;
    arclog::read_log(&text, &log.display().to_string(), &setup.name, &job.duts, setup.levels).map_err(|e| e.to_string())
}

/// One group of cells at one corner
struct Job<'a> {
    setup: &'a Setup,
    group: String,
    duts: Vec<&'a Dut>,
}

pub fn run(args: &DelaysArgs) -> Result<(), String> {
    if !(args.window_ns > 0.5 && args.window_ns <= 1000.0) {
        return Err(format!("a window of {} ns is out of range", args.window_ns));
    }
    let netlists: Vec<PathBuf> = args.netlists.iter().map(|n| absolute(n)).collect::<Result<_, _>>()?;
    let duts = arcdeck::read_duts(&args.duts, &args.root, &netlists).map_err(|e| e.to_string())?;
    let setups: Vec<Setup> = args.corners.iter().map(|c| setup(c)).collect::<Result<_, _>>()?;
    for (i, setup) in setups.iter().enumerate() {
        if setups[..i].iter().any(|s| s.name == setup.name) {
            return Err(format!("corner {} is asked for twice", setup.name));
        }
    }
    // The kit's models need ngbehavior=hsa. Each folder gets its .spiceinit
    // before any run starts, since the groups of a corner share it.
    if !args.read_only {
        for setup in &setups {
            let init = setup.folder.join(".spiceinit");
            std::fs::write(&init, "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
                .map_err(|e| format!("{}: {e}", init.display()))?;
        }
    }
    let mut groups: Vec<&str> = Vec::new();
    for dut in &duts {
        if !groups.contains(&dut.group.as_str()) {
            groups.push(&dut.group);
        }
    }
    let mut jobs = Vec::new();
    for setup in &setups {
        for group in &groups {
            let members = duts.iter().filter(|d| d.group == *group).collect();
            jobs.push(Job { setup, group: group.to_string(), duts: members });
        }
    }
    let results = corners::each(&jobs, args.jobs, |job| {
        simulate(job, &netlists, args).map_err(|e| format!("{} {}: {e}", job.setup.name, job.group))
    });

    // each corner's groups in one run, in the cell list's order
    let mut runs: Vec<CornerRun> = Vec::new();
    let mut failures = 0;
    for (job, result) in jobs.iter().zip(results) {
        match result {
            Ok(part) => match runs.iter_mut().find(|r| r.corner == job.setup.name) {
                Some(run) => {
                    run.caps.extend(part.caps);
                    run.instances.extend(part.instances);
                }
                None => runs.push(part),
            },
            Err(message) => {
                println!("ERROR {message}");
                failures += 1;
            }
        }
    }
    if failures > 0 {
        return Err(format!("{failures} of {} runs failed", jobs.len()));
    }
    if args.arcs {
        for run in &runs {
            for instance in &run.instances {
                for arc in &instance.arcs {
                    let at = format!("{} {} {}", run.corner, instance.label, instance.load);
                    println!("# arc {at}: {} in {} ps", arc.describe(), dicla_char::figures::number(arc.delay * 1e12));
                }
            }
        }
    }
    let judged: Vec<&str> = args.judged.iter().map(String::as_str).collect();
    let plan = Plan { reference: &args.reference, judged: &judged, hot: &args.hot, cold: &args.cold };
    for line in dispersion::lines(&runs, &plan).map_err(|e| e.to_string())? {
        println!("{line}");
    }
    Ok(())
}
