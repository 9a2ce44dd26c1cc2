use std::path::{Path, PathBuf};
use std::process::{Command, Output};

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn yelmatch(arguments: &[&str], path: Option<&str>) -> Output {
    let mut command = Command::new(env!("CARGO_BIN_EXE_yelmatch"));
    command.current_dir(root()).args(arguments);
    if let Some(path) = path {
        command.env("PATH", path);
    }
    command.output().expect("yelmatch runs")
}

fn text(output: &Output) -> String {
    format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr))
}

/// A folder with a copy of the committed design file, whose bytes a failed run must keep.
struct Scratch {
    folder: tempfile::TempDir,
}

impl Scratch {
    fn new() -> Self {
        let folder = tempfile::tempdir().unwrap();
        std::fs::copy(root().join("design/gnss_l1.toml"), folder.path().join("design.toml")).unwrap();
        Self { folder }
    }

    fn path(&self, name: &str) -> String {
        self.folder.path().join(name).to_str().unwrap().to_string()
    }

    /// A size run with a device cache of its own, for the cases that must meet ngspice afresh.
    fn size(&self, spec: &str, extra: &[&str], path: Option<&str>) -> Output {
        let cache = self.path("cache");
        self.size_with(spec, extra, path, &cache)
    }

    /// A size run on the cache that the solving cases share, one at a time, so that the
    /// operating points are simulated once for all of them.
    fn size_shared(&self, spec: &str, extra: &[&str]) -> Output {
        let _turn = SHARED_TURN.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
        let cache = shared_cache();
        self.size_with(spec, extra, None, &cache)
    }

    fn size_with(&self, spec: &str, extra: &[&str], path: Option<&str>, cache: &str) -> Output {
        let design = self.path("design.toml");
        let work = self.path("work");
        let mut arguments = vec!["size", spec, "--out", &design, "--cache", cache, "--work", &work];
        arguments.extend_from_slice(extra);
        yelmatch(&arguments, path)
    }

    fn design_is_untouched(&self) -> bool {
        std::fs::read(self.path("design.toml")).unwrap() == std::fs::read(root().join("design/gnss_l1.toml")).unwrap()
    }
}

static SHARED_TURN: std::sync::Mutex<()> = std::sync::Mutex::new(());
static SHARED_CACHE: std::sync::OnceLock<tempfile::TempDir> = std::sync::OnceLock::new();

fn shared_cache() -> String {
    SHARED_CACHE.get_or_init(|| tempfile::tempdir().unwrap()).path().to_str().unwrap().to_string()
}

fn refused(scratch: &Scratch, output: &Output, expected: &str) {
    assert!(!output.status.success(), "size succeeded:\n{}", text(output));
    assert!(text(output).contains(expected), "message lacks '{expected}':\n{}", text(output));
    assert!(scratch.design_is_untouched(), "a failed size changed the design file");
}

fn path_without_ngspice() -> tempfile::TempDir {
    let folder = tempfile::tempdir().unwrap();
    for tool in ["sh", "bash", "env"] {
        if let Ok(found) = which(tool) {
            std::os::unix::fs::symlink(found, folder.path().join(tool)).unwrap();
        }
    }
    folder
}

fn which(tool: &str) -> Result<PathBuf, ()> {
    std::env::var("PATH")
        .unwrap_or_default()
        .split(':')
        .map(|dir| Path::new(dir).join(tool))
        .find(|candidate| candidate.is_file())
        .ok_or(())
}

// BAD INPUT

#[test]
fn garbled_number_fails() {
    let scratch = Scratch::new();
    let output = scratch.size("tests/cases/spec_garbled.toml", &[], None);
    refused(&scratch, &output, "key pad.capacitance: '30O0fF'");
}

#[test]
fn missing_key_fails() {
    let scratch = Scratch::new();
    let output = scratch.size("tests/cases/spec_missing_key.toml", &[], None);
    refused(&scratch, &output, "key base_inductor.q: missing");
}

#[test]
fn garbled_cp_fails() {
    let scratch = Scratch::new();
    let output = scratch.size("specs/gnss_l1.toml", &["--cp", "300q"], None);
    refused(&scratch, &output, "--cp '300q'");
}

/// A size run without ngspice on the path, so that a value that passes the checks of the
/// arguments ends at the kit lookup, ahead of the first step of the solve.
fn size_without_ngspice(scratch: &Scratch, extra: &[&str]) -> Output {
    let bare = path_without_ngspice();
    scratch.size("specs/gnss_l1.toml", extra, Some(bare.path().to_str().unwrap()))
}

#[test]
fn cp_outside_the_pad_range_fails_before_the_solve() {
    for cp in ["0f", "-3f", "1e9f", "300pF", "9.99f", "2.01p"] {
        let scratch = Scratch::new();
        let output = size_without_ngspice(&scratch, &["--cp", cp]);
        refused(&scratch, &output, &format!("--cp '{cp}': "));
        assert!(text(&output).contains("outside the 10 fF to 2 pF"), "{cp}:\n{}", text(&output));
        assert!(!text(&output).contains("ngspice"), "{cp} reached the solve:\n{}", text(&output));
    }
}

#[test]
fn cp_without_unit_fails() {
    let scratch = Scratch::new();
    let output = size_without_ngspice(&scratch, &["--cp", "300"]);
    refused(&scratch, &output, "--cp '300': no unit");
}

#[test]
fn cp_at_the_ends_of_the_pad_range_passes() {
    for cp in ["10f", "10.01f", "1.99p", "2p"] {
        let scratch = Scratch::new();
        let output = size_without_ngspice(&scratch, &["--cp", cp]);
        refused(&scratch, &output, "ngspice was not found on PATH");
        assert!(!text(&output).contains("--cp"), "{cp}:\n{}", text(&output));
    }
}

#[test]
fn unwritable_out_fails_before_the_solve() {
    let scratch = Scratch::new();
    let below_a_file = scratch.path("design.toml/design.toml");
    let output = size_without_ngspice(&scratch, &["--out", &below_a_file]);
    refused(&scratch, &output, &format!("{below_a_file}: cannot write"));
    let folder = scratch.path("work");
    std::fs::create_dir_all(&folder).unwrap();
    let output = size_without_ngspice(&scratch, &["--out", &folder]);
    refused(&scratch, &output, &format!("{folder}: cannot write: is a folder"));
    let fresh = scratch.path("new/design.toml");
    let output = size_without_ngspice(&scratch, &["--out", &fresh]);
    refused(&scratch, &output, "ngspice was not found on PATH");
    assert!(!Path::new(&fresh).exists(), "the trial left {fresh} behind");
}

#[test]
fn budget_below_every_current_fails() {
    let scratch = Scratch::new();
    let output = scratch.size_shared("tests/cases/spec_no_budget.toml", &[]);
    refused(&scratch, &output, "below every current of the search");
}

#[test]
fn ngspice_missing_from_path_fails() {
    let scratch = Scratch::new();
    let bare = path_without_ngspice();
    let output = scratch.size("specs/gnss_l1.toml", &[], Some(bare.path().to_str().unwrap()));
    refused(&scratch, &output, "ngspice was not found on PATH");
}

#[test]
fn failing_ngspice_run_fails() {
    let scratch = Scratch::new();
    let stub = tempfile::tempdir().unwrap();
    let script = stub.path().join("ngspice");
    std::fs::write(&script, "#!/bin/sh\necho 'Error: no such model npn13G2'\nexit 1\n").unwrap();
    use std::os::unix::fs::PermissionsExt;
    std::fs::set_permissions(&script, std::fs::Permissions::from_mode(0o755)).unwrap();
    let path = format!("{}:{}", stub.path().display(), std::env::var("PATH").unwrap());
    let output = scratch.size("specs/gnss_l1.toml", &[], Some(&path));
    refused(&scratch, &output, "Error: no such model npn13G2");
}

// SOLVES

fn value(design: &str, key: &str) -> String {
    let table: toml::Table = std::fs::read_to_string(design).unwrap().parse().unwrap();
    table["network"][key].as_str().unwrap().to_string()
}

#[test]
fn default_out_is_in_the_build_folder() {
    let tree = tempfile::tempdir().unwrap();
    for file in ["specs/gnss_l1.toml", "signoff/lna.limits.toml", "design/gnss_l1.toml"] {
        std::fs::create_dir_all(tree.path().join(file).parent().unwrap()).unwrap();
        std::fs::copy(root().join(file), tree.path().join(file)).unwrap();
    }
    let committed = tree.path().join("design/gnss_l1.toml");
    let before = std::fs::metadata(&committed).unwrap().modified().unwrap();
    let output = {
        let _turn = SHARED_TURN.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
        let cache = shared_cache();
        Command::new(env!("CARGO_BIN_EXE_yelmatch"))
            .current_dir(tree.path())
            .args(["size", "specs/gnss_l1.toml", "--cp", "300f", "--cache", &cache])
            .output()
            .expect("yelmatch runs")
    };
    assert!(output.status.success(), "{}", text(&output));
    assert!(text(&output).contains("wrote build/design/gnss_l1.toml"), "{}", text(&output));
    assert!(tree.path().join("build/design/gnss_l1.toml").is_file());
    assert_eq!(std::fs::metadata(&committed).unwrap().modified().unwrap(), before, "size wrote the committed design file");
}

#[test]
fn second_cp_gives_a_different_consistent_design() {
    let scratch = Scratch::new();
    let output = scratch.size_shared("specs/gnss_l1.toml", &["--cp", "200f"]);
    assert!(output.status.success(), "{}", text(&output));
    let design = scratch.path("design.toml");
    let written = std::fs::read_to_string(&design).unwrap();
    assert!(written.starts_with("# Written by yelmatch size from specs/gnss_l1.toml with --cp 200f"), "{written}");
    assert_eq!(value(&design, "pad_capacitance"), "200fF");
    let inductance = |text: &str| yelmatch::units::parse(text, yelmatch::units::Unit::Henry).unwrap();
    let committed = root().join("design/gnss_l1.toml");
    assert!(
        inductance(&value(&design, "base_inductor")) > inductance(&value(committed.to_str().unwrap(), "base_inductor")),
        "less Cp must need more base inductance"
    );
    let report = scratch.path("ideal.md");
    let work = scratch.path("check");
    let cache = scratch.path("cache");
    let doc = scratch.path("check.rst");
    let arguments = [
        "check", "specs/gnss_l1.toml", "--design", &design, "--report", &report, "--cache", &cache, "--work", &work, "--doc", &doc,
    ];
    let check = yelmatch(&arguments, None);
    assert!(check.status.success(), "the 200 fF design fails its own ideal check:\n{}", text(&check));
}

#[test]
fn every_step_is_printed() {
    let scratch = Scratch::new();
    let output = scratch.size_shared("specs/gnss_l1.toml", &[]);
    assert!(output.status.success(), "{}", text(&output));
    let printed = text(&output);
    for step in 1..=10 {
        assert!(printed.contains(&format!("\nstep {step}:")), "no step {step}");
    }
    for form in ["Rin k^2 / wT", "1/(w0^2 (Cbe + Cp)) - Le", "wT Le / k^2", "k / (2 w0 Le)", "sqrt(2 Rin / R0)"] {
        assert!(printed.contains(form), "first-order form {form} is not printed");
    }
    assert!(printed.contains("device table: "), "no progress of the sweep");

    // Step 6 solves the match for the Rin that the search took, and the balun ratio follows it.
    let ending = step_lines(&printed, 4)
        .into_iter()
        .find(|line| line.contains("the search ends at"))
        .unwrap_or_else(|| panic!("step 4 names no end of the search:\n{printed}"));
    let chosen = figures_after(ending, "Rin = ")[0];
    let ratio = figures_after(ending, "balun ratio ")[0];
    assert!((ratio - (2.0 * chosen / 50.0).sqrt()).abs() < 1e-3, "{ending}");
    let rin = step_lines(&printed, 6)
        .into_iter()
        .find(|line| line.trim_start().starts_with("Rin "))
        .unwrap_or_else(|| panic!("step 6 prints no Rin:\n{printed}"));
    let exact: Vec<&str> = rin.split(" exact ").nth(1).unwrap_or_default().split_whitespace().take(2).collect();
    assert_eq!(exact, [format!("{chosen:.3}").as_str(), "ohm"], "{rin}");

    let divider = step_lines(&printed, 2);
    assert!(divider[0].contains("VCAS from XRCASH"), "{}", divider[0]);
    assert_eq!(divider.iter().filter(|line| line.contains("VCE2 up to")).count(), 5);
    let scales = step_lines(&printed, 9);
    assert_eq!(scales.iter().filter(|line| line.contains("IC1 scale") && line.contains("used")).count(), 5);

    // The committed design holds every limit that the sizing predicts.
    let judged = step_lines(&printed, 10);
    let rows: Vec<&str> = judged[1..].iter().map(|line| line.split_whitespace().next().unwrap_or_default()).collect();
    assert_eq!(rows, ["s11", "gain", "nf", "idd", "vce_max"], "{judged:?}");
    assert!(judged[1..].iter().all(|line| line.ends_with(": holds")), "{judged:?}");
    assert!(scratch.design_is_untouched(), "the solve no longer gives the committed design");
}

/// A solve in this process on the shared cache, with its own limits file and Cp.
fn solve(scratch: &Scratch, limits: &str, pad: Option<f64>) -> (Result<yelmatch::size::Solved, String>, String) {
    let _turn = SHARED_TURN.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    let options = yelmatch::size::Options {
        spec: PathBuf::from("specs/gnss_l1.toml"),
        limits: root().join(limits),
        pad,
        out: PathBuf::from(scratch.path("design.toml")),
        cache: PathBuf::from(shared_cache()),
        work: PathBuf::from(scratch.path("work")),
    };
    let mut printed = String::new();
    let solved = yelmatch::size::size(&options, &mut |line| {
        printed += line;
        printed += "\n";
    });
    (solved, printed)
}

#[test]
fn nf_over_a_limit_of_0p1_db_fails_and_names_nf() {
    let scratch = Scratch::new();
    let (solved, printed) = solve(&scratch, "tests/cases/limits_nf_0p1.toml", None);
    let error = solved.err().unwrap_or_else(|| panic!("the solve held an NF limit of 0.1 dB:\n{printed}"));
    assert!(printed.contains("\nstep 10:"), "{printed}");
    assert!(error.contains("the design fails its limits: nf is "), "{error}");
    assert!(error.contains("over the limit of 0.1 dB"), "{error}");
    let rows: Vec<&str> = error.lines().filter(|line| line.ends_with(": holds")).map(|line| line.split_whitespace().next().unwrap()).collect();
    assert_eq!(rows, ["s11", "gain", "idd", "vce_max"], "{error}");
}

#[test]
fn cp_of_zero_fails_and_names_the_candidate() {
    let scratch = Scratch::new();
    let (solved, printed) = solve(&scratch, "signoff/lna.limits.toml", Some(0.0));
    let error = solved.err().unwrap_or_else(|| panic!("the solve took Cp = 0:\n{printed}"));
    assert!(error.starts_with("Nx = ") && error.contains("Rin = "), "{error}");
    assert!(error.contains("the pad capacitance is 0"), "{error}");
}

/// The lines of one printed step, its own line first.
fn step_lines(text: &str, step: u32) -> Vec<&str> {
    let start = format!("step {step}:");
    let mut lines = text.lines().skip_while(|line| !line.starts_with(&start));
    let mut found: Vec<&str> = lines.next().into_iter().collect();
    found.extend(lines.take_while(|line| line.starts_with(' ')));
    found
}

fn figures_after(text: &str, marker: &str) -> Vec<f64> {
    text.lines()
        .filter_map(|line| line.split(marker).nth(1))
        .map(|rest| rest.trim().split_whitespace().next().unwrap().trim_end_matches(',').parse::<f64>().unwrap())
        .collect()
}

#[test]
fn candidates_over_the_budget_are_left_out() {
    // 0.77 mA for the bias leaves 4.40 - 0.77 = 3.63 mA for both halves at the worst corner
    let scratch = Scratch::new();
    let output = scratch.size_shared("tests/cases/spec_tight_budget.toml", &[]);
    assert!(output.status.success(), "{}", text(&output));
    let printed = text(&output);
    let over = printed.lines().filter(|line| line.contains("fails") && line.contains("the supply budget")).count();
    assert!(over > 0, "no candidate was over the budget:\n{printed}");
    let corner_lines: Vec<&str> = printed.lines().filter(|line| line.contains("mA with the bias")).collect();
    let chosen = figures_after(&corner_lines.join("\n"), "IDD ");
    assert_eq!(chosen.len(), 5, "one line for each corner and crossing");
    assert!(chosen.iter().all(|&supply| supply <= 4.400), "{chosen:?}");
}

#[test]
fn vcas_that_overdrives_the_cascode_fails() {
    let scratch = Scratch::new();
    let output = scratch.size_shared("tests/cases/spec_low_vcas.toml", &[]);
    refused(&scratch, &output, "at tt Q2 would see 1.637 V of VCE, over the limit of 1.5 V");
    refused(&scratch, &output, "change cascode_upper or cascode_lower");
}
