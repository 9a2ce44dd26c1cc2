use std::path::PathBuf;
use std::process::ExitCode;

const USAGE: &str = "usage: yelmatch emit SPEC --out DIR [--design FILE]";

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

fn run(arguments: &[String]) -> Result<(), String> {
    let (command, rest) = arguments.split_first().ok_or(USAGE)?;
    match command.as_str() {
        "emit" => emit(rest),
        "size" | "check" => Err(format!("'{command}' is not built yet; {USAGE}")),
        "-h" | "--help" | "help" => {
            println!("{USAGE}");
            Ok(())
        }
        other => Err(format!("unknown command '{other}'; {USAGE}")),
    }
}

fn emit(arguments: &[String]) -> Result<(), String> {
    let mut spec = None;
    let mut out = None;
    let mut design = None;
    let mut words = arguments.iter();
    while let Some(word) = words.next() {
        match word.as_str() {
            "--out" => out = Some(PathBuf::from(words.next().ok_or("--out needs a folder")?)),
            "--design" => design = Some(PathBuf::from(words.next().ok_or("--design needs a file")?)),
            flag if flag.starts_with("--") => return Err(format!("unknown option '{flag}'; {USAGE}")),
            path if spec.is_none() => spec = Some(PathBuf::from(path)),
            extra => return Err(format!("unexpected argument '{extra}'; {USAGE}")),
        }
    }
    let spec = spec.ok_or(USAGE)?;
    let out = out.ok_or(USAGE)?;
    let design = design.unwrap_or_else(|| yelmatch::emit::design_path(&spec));
    let written = yelmatch::emit::emit(&spec, &design, &out).map_err(|error| error.to_string())?;
    for path in written {
        println!("wrote {}", path.display());
    }
    Ok(())
}
