use std::collections::BTreeMap;
use std::fmt;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::sync::atomic::{AtomicBool, AtomicUsize, Ordering};
use std::sync::mpsc;

pub struct Run {
    pub name: String,
    pub deck: String,
}

#[derive(Clone, Debug)]
pub struct Outcome {
    pub name: String,
    pub figures: BTreeMap<String, f64>,
    pub log: PathBuf,
}

#[derive(Debug)]
pub enum NgspiceError {
    Missing {
        run: String,
    },
    Io {
        run: String,
        log: PathBuf,
        message: String,
    },
    Failed {
        run: String,
        log: PathBuf,
        status: String,
        line: Option<String>,
    },
    Garbled {
        run: String,
        log: PathBuf,
        line: String,
    },
    NoFigures {
        run: String,
        log: PathBuf,
    },
}

impl fmt::Display for NgspiceError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            NgspiceError::Missing { run } => {
                write!(
                    f,
                    "ngspice was not found on PATH, so run {run} was not started"
                )
            }
            NgspiceError::Io { run, log, message } => {
                write!(f, "ngspice run {run}: {message} (log {})", log.display())
            }
            NgspiceError::Failed {
                run,
                log,
                line: Some(line),
                ..
            } => {
                write!(
                    f,
                    "ngspice run {run} failed with \"{line}\" (log {})",
                    log.display()
                )
            }
            NgspiceError::Failed {
                run,
                log,
                status,
                line: None,
            } => {
                write!(
                    f,
                    "ngspice run {run} ended with {status} (log {})",
                    log.display()
                )
            }
            NgspiceError::Garbled { run, log, line } => {
                write!(f, "ngspice run {run} printed a figure that is not a finite number: \"{line}\" (log {})", log.display())
            }
            NgspiceError::NoFigures { run, log } => {
                write!(
                    f,
                    "ngspice run {run} printed no figures (log {})",
                    log.display()
                )
            }
        }
    }
}

impl std::error::Error for NgspiceError {}

// FIGURES

#[derive(Debug, PartialEq)]
pub enum Parse {
    Figures(BTreeMap<String, f64>),
    Garbled(String),
    None,
}

fn is_name(text: &str) -> bool {
    let mut characters = text.chars();
    matches!(characters.next(), Some(c) if c.is_ascii_alphabetic() || c == '_')
        && characters.all(|c| c.is_ascii_alphanumeric() || c == '_' || c == '.')
}

/// The `name = number` lines of a log. A later line of the same name replaces an earlier one.
pub fn parse_figures(text: &str) -> Parse {
    let mut figures = BTreeMap::new();
    for line in text.lines() {
        let Some((name, value)) = line.split_once('=') else {
            continue;
        };
        let (name, value) = (name.trim(), value.trim());
        if !is_name(name) {
            continue;
        }
        match value.parse::<f64>() {
            Ok(number) if number.is_finite() => {
                figures.insert(name.to_string(), number);
            }
            _ => return Parse::Garbled(line.trim().to_string()),
        }
    }
    if figures.is_empty() {
        Parse::None
    } else {
        Parse::Figures(figures)
    }
}

fn error_line(text: &str) -> Option<String> {
    text.lines()
        .map(str::trim)
        .find(|line| line.starts_with("Error") || line.starts_with("ERROR"))
        .map(str::to_string)
}

// RUNS

static STARTED: AtomicUsize = AtomicUsize::new(0);

/// ngspice runs started by this process.
pub fn started() -> usize {
    STARTED.load(Ordering::SeqCst)
}

fn find_ngspice() -> Option<PathBuf> {
    let path = std::env::var_os("PATH").unwrap_or_default();
    std::env::split_paths(&path)
        .filter(|folder| !folder.as_os_str().is_empty())
        .map(|folder| folder.join("ngspice"))
        .find(|file| is_executable(file))
}

fn is_executable(file: &Path) -> bool {
    use std::os::unix::fs::PermissionsExt;
    std::fs::metadata(file)
        .map(|meta| meta.is_file() && meta.permissions().mode() & 0o111 != 0)
        .unwrap_or(false)
}

fn run_one(
    program: &Path,
    run: &Run,
    work: &Path,
    spiceinit: &str,
) -> Result<Outcome, NgspiceError> {
    let folder = work.join(&run.name);
    let log = folder.join("run.log");
    let io = |message: String| NgspiceError::Io {
        run: run.name.clone(),
        log: log.clone(),
        message,
    };

    // deck and start-up file
    std::fs::create_dir_all(&folder)
        .map_err(|cause| io(format!("cannot create {}: {cause}", folder.display())))?;
    std::fs::write(folder.join("deck.sp"), &run.deck)
        .map_err(|cause| io(format!("cannot write the deck: {cause}")))?;
    std::fs::write(folder.join(".spiceinit"), spiceinit)
        .map_err(|cause| io(format!("cannot write .spiceinit: {cause}")))?;

    STARTED.fetch_add(1, Ordering::SeqCst);

    // SPICE_USERINIT_DIR is set so that ngspice reads this folder's .spiceinit and
    // no other one that a caller's environment may point at.
    let output = Command::new(program)
        .args(["-b", "deck.sp"])
        .current_dir(&folder)
        .env("PDK", "ihp-sg13g2")
        .env("SPICE_USERINIT_DIR", &folder)
        .env("OMP_NUM_THREADS", "1")
        .stdin(Stdio::null())
        .output()
        .map_err(|cause| io(format!("cannot start {}: {cause}", program.display())))?;

    // stdout and stderr are kept apart in the log, so that a warning cannot split a printed number.
    let stdout = String::from_utf8_lossy(&output.stdout);
    let stderr = String::from_utf8_lossy(&output.stderr);
    let mut text = stdout.to_string();
    if !stderr.is_empty() {
        text += "\n* stderr\n";
        text += &stderr;
    }
    std::fs::write(&log, &text).map_err(|cause| io(format!("cannot write the log: {cause}")))?;

    // outcome
    let line = error_line(&stdout).or_else(|| error_line(&stderr));
    if line.is_some() || !output.status.success() {
        return Err(NgspiceError::Failed {
            run: run.name.clone(),
            log,
            status: output.status.to_string(),
            line,
        });
    }
    match parse_figures(&stdout) {
        Parse::Figures(figures) => Ok(Outcome {
            name: run.name.clone(),
            figures,
            log,
        }),
        Parse::Garbled(line) => Err(NgspiceError::Garbled {
            run: run.name.clone(),
            log,
            line,
        }),
        Parse::None => Err(NgspiceError::NoFigures {
            run: run.name.clone(),
            log,
        }),
    }
}

/// Runs every deck in its own folder of `work`, as many at a time as there are available cores.
/// After the first failure no new run is started, and the failure of the earliest run is returned.
pub fn run_all(
    runs: Vec<Run>,
    work: &Path,
    spiceinit: &str,
    progress: &mut dyn FnMut(usize, usize),
) -> Result<Vec<Outcome>, NgspiceError> {
    let total = runs.len();
    if total == 0 {
        return Ok(Vec::new());
    }
    let program = find_ngspice().ok_or_else(|| NgspiceError::Missing {
        run: runs[0].name.clone(),
    })?;
    let workers = std::thread::available_parallelism()
        .map_or(1, usize::from)
        .min(total);

    // workers
    let next = AtomicUsize::new(0);
    let stop = AtomicBool::new(false);
    let mut results: Vec<Option<Result<Outcome, NgspiceError>>> =
        (0..total).map(|_| None).collect();
    std::thread::scope(|scope| {
        let (sender, receiver) = mpsc::channel();
        for _ in 0..workers {
            let sender = sender.clone();
            let (runs, next, stop, program) = (&runs, &next, &stop, &program);
            scope.spawn(move || loop {
                if stop.load(Ordering::SeqCst) {
                    break;
                }
                let index = next.fetch_add(1, Ordering::SeqCst);
                let Some(run) = runs.get(index) else { break };
                let result = run_one(program, run, work, spiceinit);
                if result.is_err() {
                    stop.store(true, Ordering::SeqCst);
                }
                if sender.send((index, result)).is_err() {
                    break;
                }
            });
        }
        drop(sender);
        let mut done = 0;
        for (index, result) in receiver {
            done += 1;
            results[index] = Some(result);
            progress(done, total);
        }
    });

    // results in run order
    let mut outcomes = Vec::with_capacity(total);
    for result in results {
        match result {
            Some(Ok(outcome)) => outcomes.push(outcome),
            Some(Err(error)) => return Err(error),
            None => {}
        }
    }
    Ok(outcomes)
}

// PATH is process-wide, so the tests that change it or run ngspice take turns.
#[cfg(test)]
pub(crate) static PATH_LOCK: std::sync::Mutex<()> = std::sync::Mutex::new(());

#[cfg(test)]
mod tests {
    use super::*;
    use std::ffi::OsString;

    struct PathSwap {
        saved: Option<OsString>,
    }

    impl PathSwap {
        fn to(value: &Path) -> PathSwap {
            let saved = std::env::var_os("PATH");
            std::env::set_var("PATH", value);
            PathSwap { saved }
        }
    }

    impl Drop for PathSwap {
        fn drop(&mut self) {
            match &self.saved {
                Some(value) => std::env::set_var("PATH", value),
                None => std::env::remove_var("PATH"),
            }
        }
    }

    fn deck() -> Vec<Run> {
        vec![Run {
            name: "probe".into(),
            deck: "probe\n.end\n".into(),
        }]
    }

    #[test]
    fn figures_are_read_from_name_number_lines() {
        let log = "Circuit: probe\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\n\
                   No. of Data Rows : 1\nic = 1.5328297215e-03\n  gm = 0.0280443\nvbe = -7\n";
        let Parse::Figures(figures) = parse_figures(log) else {
            panic!("no figures")
        };
        assert_eq!(figures.len(), 3);
        assert_eq!(figures["ic"], 1.5328297215e-03);
        assert_eq!(figures["gm"], 0.0280443);
        assert_eq!(figures["vbe"], -7.0);
    }

    #[test]
    fn a_garbled_figure_is_refused() {
        for line in ["gm = ", "gm = nan", "gm = inf", "gm = 1.2,0", "gm = 3 mA"] {
            let text = format!("ic = 1e-3\n{line}\n");
            assert_eq!(
                parse_figures(&text),
                Parse::Garbled(line.trim().to_string()),
                "{line}"
            );
        }
    }

    #[test]
    fn a_log_without_figures_is_refused() {
        assert_eq!(
            parse_figures("Circuit: probe\nNote: no output\n"),
            Parse::None
        );
        assert_eq!(parse_figures(""), Parse::None);
    }

    #[test]
    fn missing_ngspice_is_reported() {
        let _lock = PATH_LOCK
            .lock()
            .unwrap_or_else(|poisoned| poisoned.into_inner());
        let empty = tempfile::tempdir().unwrap();
        let work = tempfile::tempdir().unwrap();
        let _path = PathSwap::to(empty.path());
        let error = run_all(deck(), work.path(), "", &mut |_, _| {}).unwrap_err();
        assert!(matches!(error, NgspiceError::Missing { .. }));
        assert!(
            error
                .to_string()
                .starts_with("ngspice was not found on PATH"),
            "{error}"
        );
    }

    #[test]
    fn a_failing_run_quotes_its_error_line() {
        use std::os::unix::fs::PermissionsExt;
        let _lock = PATH_LOCK
            .lock()
            .unwrap_or_else(|poisoned| poisoned.into_inner());
        let bin = tempfile::tempdir().unwrap();
        let stub = bin.path().join("ngspice");
        std::fs::write(&stub, "#!/bin/sh\necho 'Error: no such model'\nexit 1\n").unwrap();
        std::fs::set_permissions(&stub, std::fs::Permissions::from_mode(0o755)).unwrap();
        let work = tempfile::tempdir().unwrap();
        let _path = PathSwap::to(bin.path());
        let error = run_all(deck(), work.path(), "", &mut |_, _| {}).unwrap_err();
        let message = error.to_string();
        assert!(message.contains("\"Error: no such model\""), "{message}");
        assert!(message.contains("probe"), "{message}");
        assert!(
            message.contains(&work.path().join("probe/run.log").display().to_string()),
            "{message}"
        );
        assert!(work.path().join("probe/deck.sp").is_file());
    }
}
