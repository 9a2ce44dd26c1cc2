use std::path::{Path, PathBuf};
use std::process::ExitCode;

use yelmatch::units::{self, Unit};

const USAGE: &str = "usage: yelmatch size SPEC [--cp VALUE] [--out FILE] [--cache DIR] [--work DIR]
       yelmatch check SPEC [--extracted] [--signoff DIR] [--design FILE] [--report FILE] [--doc FILE] [--cache DIR] [--work DIR]
       yelmatch emit SPEC --out DIR [--design FILE]
       yelmatch wiring SPEC --netlist FILE [--design FILE]
       yelmatch model SPEC --signoff DIR --out FILE [--design FILE] [--cache DIR] [--work DIR]";

const LIMITS: &str = "signoff/lna.limits.toml";
const BUILD: &str = "build";
const CACHE: &str = "build/devices";
const WORK: &str = "build/runs";

fn main() -> ExitCode {
    let arguments: Vec<String> = std::env::args().skip(1).collect();
    match run(&arguments) {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("yelmatch: {message}");
            ExitCode::FAILURE
        }
    }
}

struct Arguments {
    spec: PathBuf,
    options: Vec<(String, String)>,
}

impl Arguments {
    fn parse(words: &[String], known: &[&str]) -> Result<Self, String> {
        let mut spec = None;
        let mut options = Vec::new();
        let mut words = words.iter();
        while let Some(word) = words.next() {
            if let Some(name) = word.strip_prefix("--") {
                if !known.contains(&name) {
                    return Err(format!("unknown option '{word}'\n{USAGE}"));
                }
                let value = words.next().ok_or_else(|| format!("{word} needs a value"))?;
                options.push((name.to_string(), value.clone()));
            } else if spec.is_none() {
                spec = Some(PathBuf::from(word));
            } else {
                return Err(format!("unexpected argument '{word}'\n{USAGE}"));
            }
        }
        Ok(Self { spec: spec.ok_or(USAGE)?, options })
    }

    fn get(&self, name: &str) -> Option<&str> {
        self.options.iter().rev().find(|(key, _)| key == name).map(|(_, value)| value.as_str())
    }

    fn path(&self, name: &str, default: PathBuf) -> PathBuf {
        self.get(name).map(PathBuf::from).unwrap_or(default)
    }
}

fn run(arguments: &[String]) -> Result<(), String> {
    let (command, rest) = arguments.split_first().ok_or(USAGE)?;
    if rest.iter().any(|word| word == "--help" || word == "-h") {
        println!("{USAGE}");
        return Ok(());
    }
    match command.as_str() {
        "size" => size(rest),
        "check" => check(rest),
        "emit" => emit(rest),
        "wiring" => wiring(rest),
        "model" => model(rest),
        "-h" | "--help" | "help" => {
            println!("{USAGE}");
            Ok(())
        }
        other => Err(format!("unknown command '{other}'\n{USAGE}")),
    }
}

fn size(words: &[String]) -> Result<(), String> {
    let arguments = Arguments::parse(words, &["cp", "out", "cache", "work"])?;
    let pad = arguments
        .get("cp")
        .map(|text| {
            let value = units::parse(text, Unit::Farad).map_err(|error| format!("--cp {error}"))?;
            yelmatch::spec::pad_range(value).map_err(|error| format!("--cp '{text}': {error}"))
        })
        .transpose()?;
    let name = arguments.spec.file_name().unwrap_or_default();
    let out = arguments.path("out", Path::new(BUILD).join("design").join(name));
    writable(&out)?;
    let options = yelmatch::size::Options {
        spec: arguments.spec.clone(),
        limits: PathBuf::from(LIMITS),
        pad,
        out: out.clone(),
        cache: arguments.path("cache", PathBuf::from(CACHE)),
        work: arguments.path("work", PathBuf::from(WORK).join("size")),
    };
    let solved = yelmatch::size::size(&options, &mut |line| println!("{line}"))?;
    yelmatch::size::write(&solved.design, &out, &arguments.spec, solved.design.pad_capacitance)?;
    println!("wrote {}", out.display());
    println!("ngspice runs: {}", yelmatch::ngspice::started());
    let spec = yelmatch::spec::Spec::load(&arguments.spec).map_err(|error| error.to_string())?;
    print!("{}", summary(&solved.design, spec.bondwire_per_meter));
    Ok(())
}

/// The chosen sizes of one half, in the units of the sizing notes.
fn summary(design: &yelmatch::design::Design, bondwire_per_meter: f64) -> String {
    let bias = &design.bias;
    let rows = [
        ("Q1", format!("npn13G2 Nx = {}, {} instances", design.input_nx, design.input_instances)),
        ("IC1", format!("{:.3} mA", design.collector_current * 1e3)),
        ("Le", format!("{:.3} nH, emitter bondwire {:.3} mm", design.emitter_bondwire_length * bondwire_per_meter * 1e9, design.emitter_bondwire_length * 1e3)),
        ("Lb", format!("{:.2} nH", design.base_inductor * 1e9)),
        ("RL", format!("rppd {:.2} x {:.3} um", design.load.w * 1e6, design.load.l * 1e6)),
        ("PTAT resistor", format!("rppd {:.2} x {:.3} um", bias.ptat_width * 1e6, bias.ptat_length * 1e6)),
        ("replica feed", format!("rppd {:.2} x {:.2} um, {} segments in the bias block", design.base_feed.w * 1e6, design.replica_feed_length * 1e6, bias.replica_segments)),
        ("Cp", format!("{:.1} fF", design.pad_capacitance * 1e15)),
    ];
    let mut text = "chosen sizes, each half:\n".to_string();
    for (name, value) in rows {
        text += &format!("  {name:<14} {value}\n");
    }
    text
}

fn check(words: &[String]) -> Result<(), String> {
    let extracted = words.iter().any(|word| word == "--extracted");
    let rest: Vec<String> = words.iter().filter(|word| *word != "--extracted").cloned().collect();
    let arguments = Arguments::parse(&rest, &["design", "cache", "report", "work", "doc", "signoff"])?;
    let design = arguments.path("design", yelmatch::emit::design_path(&arguments.spec));
    let work = arguments.path("work", PathBuf::from(WORK).join("check"));
    if arguments.get("signoff").is_some() && !extracted {
        return Err(format!("--signoff names the run that --extracted reads\n{USAGE}"));
    }
    let views = work.join("views");
    let options = yelmatch::check::Options {
        spec: arguments.spec.clone(),
        design,
        limits: PathBuf::from(LIMITS),
        cache: arguments.path("cache", PathBuf::from(CACHE)),
        work,
        build: views,
        benches: PathBuf::from("benches"),
    };

    // SIGN-OFF RUN
    // With --extracted, a missing or garbled sign-off report stops the check before anything is
    // written, and one of other views stops it before any run.
    let signoff_folder = arguments.path("signoff", PathBuf::from(yelmatch::check::SIGNOFF));
    let signoff = if extracted {
        let corners = yelmatch::check::all_corners(&options)?;
        let names: Vec<&str> = corners.iter().map(|corner| corner.name.as_str()).collect();
        Some(yelmatch::check::read_extracted(&signoff_folder, &names)?)
    } else {
        None
    };

    // VIEWS
    // The benches run on the views of the design under check, not on those in build/.
    yelmatch::emit::emit(&options.spec, &options.design, &options.build).map_err(|error| error.to_string())?;
    if extracted {
        yelmatch::check::same_views(&signoff_folder, &options.build)?;
    }

    // IDEAL CIRCUIT
    let stages = yelmatch::check::ideal(&options, &mut |line| println!("{line}"))?;
    let mut text = format!("Written by yelmatch check from {}; a new check replaces it.\n\n", arguments.spec.display());
    for stage in &stages {
        let part = yelmatch::check::report(stage);
        println!("{part}");
        text += &part;
        text += "\n";
    }
    let verdict = yelmatch::check::verdict(&stages);
    let report = arguments.path("report", PathBuf::from("build/check/ideal.md"));
    write_report(&report, &text)?;

    // CORNERS
    let command = std::iter::once("yelmatch check").chain(words.iter().map(String::as_str)).collect::<Vec<_>>().join(" ");
    let corners = yelmatch::check::corners(&options, &command, signoff.as_ref(), &mut |line| println!("{line}"));
    if let Ok(checked) = &corners {
        println!("{}", checked.document);
        let path = arguments.path("doc", Path::new(BUILD).join("check/corners.rst"));
        write_report(&path, &checked.document)?;
        println!("wrote {}", path.display());
    }

    // The ideal-circuit gate comes first, so that its line leads the message.
    let corners_failed = match &corners {
        Ok(checked) => checked.limits.as_ref().err(),
        Err(error) => Some(error),
    };
    let failures: Vec<String> = [verdict.as_ref().err(), corners_failed].into_iter().flatten().cloned().collect();
    if !failures.is_empty() {
        return Err(failures.join("\n"));
    }
    println!("{}", verdict.unwrap_or_default());
    Ok(())
}

/// Refuses an output file that cannot be written, before the solve spends its minutes. The folder
/// is made and an existing file is opened without truncation, so that its contents stay.
fn writable(path: &Path) -> Result<(), String> {
    let fail = |error: std::io::Error| format!("{}: cannot write: {error}", path.display());
    if let Some(parent) = path.parent().filter(|parent| !parent.as_os_str().is_empty()) {
        std::fs::create_dir_all(parent).map_err(fail)?;
    }
    if path.is_dir() {
        return Err(format!("{}: cannot write: is a folder", path.display()));
    }
    let existed = path.exists();
    std::fs::OpenOptions::new().write(true).create(true).truncate(false).open(path).map_err(fail)?;
    if !existed {
        std::fs::remove_file(path).map_err(fail)?;
    }
    Ok(())
}

fn write_report(path: &Path, text: &str) -> Result<(), String> {
    if let Some(parent) = path.parent() {
        std::fs::create_dir_all(parent).map_err(|error| format!("{}: {error}", parent.display()))?;
    }
    std::fs::write(path, text).map_err(|error| format!("{}: cannot write: {error}", path.display()))
}

fn emit(words: &[String]) -> Result<(), String> {
    let arguments = Arguments::parse(words, &["out", "design"])?;
    let out = arguments.get("out").map(PathBuf::from).ok_or(USAGE)?;
    let design = arguments.path("design", yelmatch::emit::design_path(&arguments.spec));
    let written = yelmatch::emit::emit(&arguments.spec, &design, &out).map_err(|error| error.to_string())?;
    for path in written {
        println!("wrote {}", path.display());
    }
    Ok(())
}

/// The wiring at the pins that the sizing assumes, against an extracted netlist of the core.
fn wiring(words: &[String]) -> Result<(), String> {
    let arguments = Arguments::parse(words, &["netlist", "design"])?;
    let netlist = arguments.get("netlist").map(PathBuf::from).ok_or(USAGE)?;
    let spec = yelmatch::spec::Spec::load(&arguments.spec).map_err(|error| error.to_string())?;
    let design_path = arguments.path("design", yelmatch::emit::design_path(&arguments.spec));
    let design = yelmatch::design::Design::load(&design_path).map_err(|error| error.to_string())?;
    let (input, emitter) = spec.wiring(design.input_nx, design.input_instances);
    let text = std::fs::read_to_string(&netlist).map_err(|error| format!("{}: cannot read: {error}", netlist.display()))?;
    let pins = [("INP", input), ("INN", input), ("EP", emitter), ("EN", emitter)];
    let nets: Vec<&str> = pins.iter().map(|(net, _)| *net).collect();
    let extracted = yelmatch::wiring::capacitance(&text, &nets).map_err(|error| format!("{}: {error}", netlist.display()))?;
    let mut failed = Vec::new();
    for ((net, estimate), value) in pins.iter().zip(extracted) {
        match yelmatch::wiring::compare(net, *estimate, value) {
            Ok(line) => println!("{line}"),
            Err(line) => {
                println!("{line}");
                failed.push(*net);
            }
        }
    }
    if failed.is_empty() {
        Ok(())
    } else {
        Err(format!("the wiring estimate of the spec is off the extraction at {}", failed.join(", ")))
    }
}

/// The parameter include of the behavioural model, from the design and the sign-off run at tt.
fn model(words: &[String]) -> Result<(), String> {
    let arguments = Arguments::parse(words, &["signoff", "out", "design", "cache", "work"])?;
    let signoff = arguments.get("signoff").map(PathBuf::from).ok_or(USAGE)?;
    let out = arguments.get("out").map(PathBuf::from).ok_or(USAGE)?;
    writable(&out)?;
    let design = arguments.path("design", yelmatch::emit::design_path(&arguments.spec));
    let work = arguments.path("work", PathBuf::from(WORK).join("model"));
    let cache = arguments.path("cache", PathBuf::from(CACHE));
    let options = yelmatch::model::Options {
        spec: &arguments.spec,
        design: &design,
        limits: Path::new(LIMITS),
        signoff: &signoff,
        cache: &cache,
        work: &work,
    };
    let command = std::iter::once("yelmatch model").chain(words.iter().map(String::as_str)).collect::<Vec<_>>().join(" ");
    let first_line = format!("Generated by {command}; make model-params rewrites it.");
    let written = yelmatch::model::build(&options, &first_line)?;
    let extracted = &written.extracted;
    for (name, figures) in [("untrimmed", &written.before), ("trimmed", &written.after)] {
        println!(
            "{name:<9} S11 {:7.2} dB, gain {:6.2} dB, NF {:5.3} dB, Zin of a half {:.2}",
            figures.reflection, figures.gain, figures.noise, figures.input
        );
    }
    println!("extracted S11 {:7.2} dB, gain {:6.2} dB, NF {:5.3} dB at tt", extracted.reflection, extracted.gain, extracted.noise);
    for (label, share) in &written.after.shares {
        println!("  noise of {label:<18} {share:.4} of the source's");
    }
    std::fs::write(&out, &written.text).map_err(|error| format!("{}: cannot write: {error}", out.display()))?;
    println!("wrote {}", out.display());
    Ok(())
}
