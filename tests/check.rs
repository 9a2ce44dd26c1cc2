use std::path::{Path, PathBuf};
use std::process::Command;

use num_complex::Complex64 as C;
use yelmatch::check::{self, Extracted, Figures, FirstOrderForms, Predicted};
use yelmatch::kit::{Corner, Kit};
use yelmatch::size::{Limits, Voltages};

const CORNERS: [&str; 5] = ["tt", "slow_cold", "fast_hot", "fast_hot_hbt_wcs", "slow_cold_hbt_bcs"];

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn case(name: &str) -> PathBuf {
    root().join("tests/cases").join(name)
}

fn close(found: f64, wanted: f64, tolerance: f64) -> bool {
    (found - wanted).abs() <= tolerance
}

// SIGN-OFF REPORT

fn read(folder: &Path) -> Result<Extracted, String> {
    check::read_extracted(folder, &CORNERS)
}

/// A copy of the good report with one edit of values.csv.
fn edited(from: &str, to: &str) -> tempfile::TempDir {
    let folder = tempfile::tempdir().unwrap();
    std::fs::create_dir_all(folder.path().join("spec")).unwrap();
    std::fs::copy(case("check_signoff/report.json"), folder.path().join("report.json")).unwrap();
    let values = std::fs::read_to_string(case("check_signoff/spec/values.csv")).unwrap();
    assert!(values.contains(from), "{from}");
    std::fs::write(folder.path().join("spec/values.csv"), values.replacen(from, to, 1)).unwrap();
    folder
}

#[test]
fn report_gives_every_corner_and_the_run() {
    let run = read(&case("check_signoff")).unwrap();
    assert_eq!(run.run, "signoff 1.6c of lna, verdict OPEN");
    assert_eq!(run.corners.len(), 5);
    let hot = run.corners["fast_hot_hbt_wcs"];
    assert_eq!((hot.supply, hot.largest, hot.reflection, hot.gain, hot.noise), (2.42027, 1.29282, -11.5463, 16.2624, 2.63306));
    let tt = run.corners["tt"];
    assert_eq!((tt.supply, tt.reflection, tt.noise), (1.98814, -20.0162, 2.04545));
}

#[test]
fn a_missing_report_is_an_error() {
    let error = read(&case("check_no_such_run")).unwrap_err();
    assert!(error.contains("cannot read the sign-off report") && error.contains("signoff run"), "{error}");
    let folder = tempfile::tempdir().unwrap();
    std::fs::copy(case("check_signoff/report.json"), folder.path().join("report.json")).unwrap();
    let error = read(folder.path()).unwrap_err();
    assert!(error.contains("values.csv: cannot read"), "{error}");
}

#[test]
fn a_garbled_report_is_an_error() {
    let error = read(&case("check_signoff_garbled_report")).unwrap_err();
    assert!(error.contains("not a sign-off report"), "{error}");
    let error = read(&case("check_signoff_garbled_values")).unwrap_err();
    assert!(error.contains("line 39") && error.contains("not a number"), "{error}");
}

#[test]
fn a_report_without_verdict_is_an_error() {
    let folder = edited("gain,tt,", "gain,tt,");
    let report = std::fs::read_to_string(case("check_signoff/report.json")).unwrap();
    std::fs::write(folder.path().join("report.json"), report.replace("\"verdict\"", "\"outcome\"")).unwrap();
    assert!(read(folder.path()).unwrap_err().contains("the report has no verdict"));
}

#[test]
fn a_corner_without_a_figure_is_an_error() {
    let error = read(&case("check_signoff_missing_corner")).unwrap_err();
    assert!(error.contains("holds no nf at slow_cold_hbt_bcs"), "{error}");
    // a corner that the sign-off run never had
    let error = check::read_extracted(&case("check_signoff"), &["tt", "typical_hot"]).unwrap_err();
    assert!(error.contains("holds no idd at typical_hot"), "{error}");
}

#[test]
fn values_that_do_not_fit_are_errors() {
    let cases = [
        ("gain,tt,18.0364,dB,layout", "gain,tt,18.0364,dB", "not five fields"),
        ("gain,tt,18.0364,dB,layout", "gain,tt,NaN,dB,layout", "not a number"),
        ("gain,tt,18.0364,dB,layout", "gain,tt,,dB,layout", "not a number"),
        ("gain,tt,18.0364,dB,layout", "gain,tt,18.0364,V,layout", "unit of gain is not dB"),
        ("idd,tt,1.98814,mA,layout", "idd,tt,1988.14,uA,layout", "unit of idd is not mA"),
        ("gain,tt,18.0364,dB,layout", "gain,tt,18.0364,dB,schematic", "schematic netlist"),
        ("gain,tt,18.0364,dB,layout", "gain,tt,18.0364,dB,layout\ngain,tt,18.1,dB,layout", "gain at tt appears twice"),
        ("\"tt, mean of 40 samples\"", "\"tt, mean of 40 samples", "unbalanced quotes"),
        ("row,where,value,unit,netlist", "row,where,value,netlist", "first line"),
    ];
    for (from, to, says) in cases {
        let folder = edited(from, to);
        let error = read(folder.path()).unwrap_err();
        assert!(error.contains(says), "{to}: {error}");
    }
}

// STUB BENCHES

/// An emitted build of nothing but the files that a bench deck includes.
fn stub_build() -> tempfile::TempDir {
    let folder = tempfile::tempdir().unwrap();
    std::fs::create_dir_all(folder.path().join("netlist")).unwrap();
    std::fs::write(folder.path().join("bench.param"), ".param unused = 1\n").unwrap();
    std::fs::write(folder.path().join("netlist/lna.spice"), ".subckt lna a\nR1 a 0 1k\n.ends\n").unwrap();
    folder
}

/// The stub benches, with `replaced` put in place of one of them.
fn benches(replaced: Option<(&str, &str)>) -> tempfile::TempDir {
    let folder = tempfile::tempdir().unwrap();
    for bench in ["op", "sp", "noise"] {
        let file = format!("{bench}.sp");
        let from = match replaced {
            Some((name, stub)) if name == bench => case(stub),
            _ => case("check_benches").join(&file),
        };
        std::fs::copy(from, folder.path().join(&file)).unwrap();
    }
    folder
}

fn corners() -> Vec<Corner> {
    let slow = Corner {
        name: "slow_cold".into(),
        process: "ss".into(),
        res: "wcs".into(),
        cap: "wcs".into(),
        hbt: "wcs".into(),
        vdd: 2.375,
        temp: -40.0,
    };
    vec![Corner { vdd: 2.5, ..Corner::typical() }, slow]
}

fn simulate(benches: &Path, work: &Path) -> Result<Vec<Figures>, String> {
    let kit = Kit::locate().unwrap();
    let build = stub_build();
    check::simulate(&kit, &corners(), benches, build.path(), work, 50.0, 1.0)
}

#[test]
fn stub_benches_give_their_figures_at_every_corner() {
    let folder = benches(None);
    let work = tempfile::tempdir().unwrap();
    let found = simulate(folder.path(), work.path()).unwrap();
    assert_eq!(found.len(), 2);
    for figures in &found {
        assert_eq!((figures.ic, figures.first, figures.second, figures.largest, figures.supply), (0.9, 1.1, 1.3, 1.35, 2.0));
        assert_eq!((figures.gain, figures.noise), (18.5, 2.1));
        // 75 - j75 ohm at the primary is 37.5 - j37.5 ohm a half through a balun of ratio 1
        assert!(close(figures.input.re, 37.5, 1e-6) && close(figures.input.im, -37.5, 1e-6), "{}", figures.input);
        // the bench echoes S11 in dB with six digits
        assert!(close(figures.reflection, -5.3147892, 1e-5), "{}", figures.reflection);
    }
    for run in ["op_tt", "sp_tt", "noise_tt", "op_slow_cold", "sp_slow_cold", "noise_slow_cold"] {
        assert!(work.path().join(run).join("run.log").is_file(), "{run}");
    }
    let deck = std::fs::read_to_string(work.path().join("sp_slow_cold/deck.sp")).unwrap();
    assert!(deck.contains("hbt_wcs") && deck.contains(".param vdd = 2.375\n") && deck.contains("print s11_re s11_im\n.endc"));
}

#[test]
fn a_deck_that_ngspice_refuses_is_an_error() {
    let folder = benches(Some(("op", "check_refused_op.sp")));
    let work = tempfile::tempdir().unwrap();
    let error = simulate(folder.path(), work.path()).unwrap_err();
    assert!(error.contains("ngspice run op_tt failed") && error.contains("no_such_cell"), "{error}");
}

#[test]
fn a_figure_that_a_bench_does_not_print_is_an_error() {
    let folder = benches(Some(("noise", "check_silent_noise.sp")));
    let work = tempfile::tempdir().unwrap();
    let error = simulate(folder.path(), work.path()).unwrap_err();
    assert!(error.contains("ngspice run noise_tt printed no nf_db"), "{error}");
}

#[test]
fn a_missing_bench_is_an_error() {
    let folder = benches(None);
    std::fs::remove_file(folder.path().join("noise.sp")).unwrap();
    let work = tempfile::tempdir().unwrap();
    let error = simulate(folder.path(), work.path()).unwrap_err();
    assert!(error.contains("noise.sp"), "{error}");
}

// DIFFERENCES

fn prediction() -> Predicted {
    Predicted {
        figures: Figures {
            ic: 0.918,
            first: 1.089,
            second: 1.313,
            largest: 1.323,
            supply: 2.5,
            input: C::new(36.75, -36.5),
            reflection: -5.8147892,
            gain: 18.75,
            noise: 2.0,
        },
        first_order: FirstOrderForms { resistance: 12.0, gain: 27.0, noise: 1.9 },
        scale: 1.0,
        held: Voltages { vcas: 1.918, vbe: 0.826, first: 1.092, second: 1.408 },
        load: 77.38,
    }
}

#[test]
fn known_differences_in_each_sign() {
    let folder = benches(None);
    let work = tempfile::tempdir().unwrap();
    let simulated = simulate(folder.path(), work.path()).unwrap();
    let rows = check::corner_rows(&prediction(), &simulated[0], None);
    let differences: Vec<(&str, f64)> = rows.iter().map(|row| (row.name, row.difference(row.simulated))).collect();
    let wanted = [
        ("IC1", 2.0),
        ("VCE of Q1", -1.0),
        ("VCE of Q2", 1.0),
        ("largest VCE", -2.0),
        ("IDD", 25.0),
        ("Zin, real", -2.0),
        ("Zin, imaginary", 1.0),
        ("S11", -0.5),
        ("gain", 0.25),
        ("NF", -0.1),
    ];
    assert_eq!(differences.len(), wanted.len());
    for ((name, found), (wanted_name, value)) in differences.iter().zip(wanted) {
        assert_eq!(*name, wanted_name);
        assert!(close(*found, value, 1e-5), "{name}: {found}");
    }
    let table = check::corner_table(&rows, false);
    for cell in ["+2.00 %", "-1.00 %", "+1.00 %", "-2.00 %", "+25.00 %", "+1.00 ohm", "-0.50 dB", "+0.25 dB", "-0.10 dB"] {
        assert!(table.contains(cell), "{cell}\n{table}");
    }
    assert!(!table.contains(check::NOT_HELD));
}

// LIMITS

const LIMITS: &str = "signoff/lna.limits.toml";

fn limits() -> Limits {
    Limits::read(&root().join(LIMITS)).unwrap()
}

fn sized() -> Figures {
    Figures {
        ic: 1.407,
        first: 1.087,
        second: 1.254,
        largest: 1.254,
        supply: 3.314,
        input: C::new(51.3, 1.2),
        reflection: -35.2,
        gain: 18.04,
        noise: 1.18,
    }
}

fn bench() -> Figures {
    Figures {
        ic: 1.411,
        first: 1.084,
        second: 1.256,
        largest: 1.256,
        supply: 3.080,
        input: C::new(54.6, -3.2),
        reflection: -25.5,
        gain: 17.97,
        noise: 1.34,
    }
}

/// The limits of the sign-off file at tt, which holds, and at slow_cold with the figures given.
fn judged(sizing: Figures, simulated: Figures) -> (Vec<String>, Result<(), String>) {
    let (typical_sizing, typical_bench) = (sized(), bench());
    let predicted = [("tt", &typical_sizing), ("slow_cold", &sizing)];
    let benches = [("tt", &typical_bench), ("slow_cold", &simulated)];
    check::judge_limits(&limits(), Path::new(LIMITS), &predicted, &benches)
}

fn failure(sizing: Figures, simulated: Figures) -> String {
    let (lines, verdict) = judged(sizing, simulated);
    let error = verdict.unwrap_err();
    assert!(lines.iter().any(|line| line.ends_with(": FAILS")), "{lines:?}");
    error
}

#[test]
fn figures_inside_every_limit_hold() {
    let (lines, verdict) = judged(sized(), bench());
    assert_eq!(verdict, Ok(()));
    assert_eq!(lines.len(), 12, "{lines:?}");
    assert!(lines[0].starts_with("the prediction against signoff/lna.limits.toml") && lines[6].starts_with("the bench against"), "{lines:?}");
    assert!(lines.iter().filter(|line| line.starts_with("  ")).all(|line| line.ends_with(": holds")), "{lines:?}");
    // IDD in mA from the op bench against the 5 mA of the limits file
    assert!(lines[10].starts_with("  idd ") && lines[10].contains("3.080 mA  at tt"), "{}", lines[10]);
    assert!(lines[11].contains("1.256 V   at tt (npn13G2)") && lines[5].contains("1.254 V   at tt (Q2)"), "{lines:?}");
}

#[test]
fn prediction_just_inside_and_just_past() {
    assert_eq!(judged(Figures { gain: 15.01, second: 1.499, ..sized() }, bench()).1, Ok(()));
    let error = failure(Figures { gain: 14.99, ..sized() }, bench());
    assert_eq!(error, "the prediction fails signoff/lna.limits.toml: gain is 14.99 dB at slow_cold, under the limit of 15 dB");
    let error = failure(Figures { second: 1.501, ..sized() }, bench());
    assert!(error.contains("vce_max is 1.501 V at slow_cold (Q2), over the limit of 1.5 V"), "{error}");
}

#[test]
fn bench_just_inside_and_just_past() {
    let (lines, verdict) = judged(sized(), Figures { supply: 4.999, noise: 2.999, ..bench() });
    assert_eq!(verdict, Ok(()));
    assert!(lines[10].contains("4.999 mA  at slow_cold"), "{}", lines[10]);
    let error = failure(sized(), Figures { supply: 5.001, ..bench() });
    assert_eq!(error, "the bench fails signoff/lna.limits.toml: idd is 5.001 mA at slow_cold, over the limit of 5 mA");
    let error = failure(sized(), Figures { noise: 3.001, ..bench() });
    assert!(error.contains("nf is 3.001 dB at slow_cold, over the limit of 3 dB"), "{error}");
    // the op bench takes the largest VCE over every npn13G2, not only Q1 and Q2
    let error = failure(sized(), Figures { largest: 1.501, ..bench() });
    assert!(error.contains("the bench fails") && error.contains("vce_max is 1.501 V at slow_cold (npn13G2)"), "{error}");
}

#[test]
fn either_source_past_a_limit_fails_alone() {
    let error = failure(sized(), Figures { reflection: -9.5, ..bench() });
    assert!(error.starts_with("the bench fails") && error.contains("s11 is -9.50 dB at slow_cold, over the limit of -10 dB"), "{error}");
    assert!(!error.contains("the prediction"), "{error}");
    let error = failure(Figures { reflection: -9.5, ..sized() }, bench());
    assert!(error.starts_with("the prediction fails") && error.contains("s11 is -9.50 dB at slow_cold"), "{error}");
    assert!(!error.contains("the bench"), "{error}");
}

#[test]
fn a_missing_figure_fails() {
    let error = failure(sized(), Figures { noise: f64::NAN, ..bench() });
    assert!(error.starts_with("the bench fails") && error.contains("NF of the bench at slow_cold is NaN"), "{error}");
    let error = failure(Figures { second: f64::NAN, ..sized() }, bench());
    assert!(error.starts_with("the prediction fails") && error.contains("Q2 of the prediction at slow_cold is NaN"), "{error}");
    let (lines, verdict) = check::judge_limits(&limits(), Path::new(LIMITS), &[], &[]);
    let error = verdict.unwrap_err();
    assert!(error.contains("the prediction fails") && error.contains("the bench fails") && error.contains("no |S11| to pick from"), "{error}");
    assert_eq!(lines.iter().filter(|line| line.ends_with(": FAILS")).count(), 2, "{lines:?}");
}

#[test]
fn gain_past_the_design_fails_the_check_and_names_gain() {
    let scratch = tempfile::tempdir().unwrap();
    let views = scratch.path().join("views");
    let spec = root().join("specs/gnss_l1.toml");
    let design = root().join("design/gnss_l1.toml");
    yelmatch::emit::emit(&spec, &design, &views).unwrap();
    let options = check::Options {
        spec,
        design,
        limits: case("limits_gain_20db.toml"),
        cache: scratch.path().join("cache"),
        work: scratch.path().join("work"),
        build: views,
        benches: root().join("benches"),
    };
    let mut printed = Vec::new();
    let checked = check::corners(&options, "yelmatch check", None, &mut |line| printed.push(line.to_string())).unwrap();
    assert!(checked.document.contains("Corner check"), "the tables are written when a limit fails");
    let error = checked.limits.unwrap_err();
    for source in ["the prediction", "the bench"] {
        assert!(error.contains(&format!("{source} fails {}: gain is ", options.limits.display())), "{error}");
    }
    assert_eq!(error.matches("under the limit of 20 dB").count(), 2, "{error}");
    let failing: Vec<&str> = printed.iter().filter(|line| line.ends_with(": FAILS")).map(|line| line.split_whitespace().next().unwrap()).collect();
    assert_eq!(failing, ["gain", "gain"], "{printed:?}");
}

// COMMAND

fn yelmatch(arguments: &[&str]) -> std::process::Output {
    Command::new(env!("CARGO_BIN_EXE_yelmatch")).current_dir(root()).args(arguments).output().expect("yelmatch runs")
}

#[test]
fn check_stops_on_a_bad_report_before_any_run() {
    let scratch = tempfile::tempdir().unwrap();
    let doc = scratch.path().join("check.rst");
    let work = scratch.path().join("work");
    // check_signoff holds every figure, and its report records no inputs to hold the build against
    for run in ["check_signoff_garbled_report", "check_signoff_missing_corner", "check_no_such_run", "check_signoff"] {
        let folder = case(run);
        let arguments = [
            "check",
            "specs/gnss_l1.toml",
            "--extracted",
            "--signoff",
            folder.to_str().unwrap(),
            "--doc",
            doc.to_str().unwrap(),
            "--work",
            work.to_str().unwrap(),
        ];
        let output = yelmatch(&arguments);
        let text = String::from_utf8_lossy(&output.stderr);
        assert!(!output.status.success(), "{run}");
        assert!(text.contains(folder.to_str().unwrap()), "{run}: {text}");
        // a report that reads but records no views stops once the views are emitted, before any run
        let written: Vec<String> = match std::fs::read_dir(&work) {
            Ok(entries) => entries.map(|entry| entry.unwrap().file_name().to_string_lossy().to_string()).collect(),
            Err(_) => Vec::new(),
        };
        assert!(!doc.exists() && written.iter().all(|name| name == "views"), "{run}: {written:?}");
    }
}

#[test]
fn a_report_of_other_views_is_an_error() {
    let build = stub_build();
    let folder = tempfile::tempdir().unwrap();
    let digest = |view: &str| check::sha256_hex(&std::fs::read(build.path().join(view)).unwrap());
    let report = format!(
        "{{\"version\": \"1.6c\", \"name\": \"lna\", \"verdict\": \"OPEN\", \"inputs\": \
         {{\"build/netlist/lna.spice\": \"{}\", \"build/bench.param\": \"{}\"}}}}",
        digest("netlist/lna.spice"),
        digest("bench.param")
    );
    std::fs::write(folder.path().join("report.json"), &report).unwrap();
    assert_eq!(check::same_views(folder.path(), build.path()), Ok(()));
    std::fs::write(build.path().join("bench.param"), ".param unused = 2\n").unwrap();
    let error = check::same_views(folder.path(), build.path()).unwrap_err();
    assert!(error.contains("another build/bench.param") && error.contains("signoff run"), "{error}");
    let error = check::same_views(&case("check_signoff"), build.path()).unwrap_err();
    assert!(error.contains("records no input build/netlist/lna.spice"), "{error}");
    assert!(check::same_views(&case("check_signoff_garbled_report"), build.path()).unwrap_err().contains("not a sign-off report"));
}

#[test]
fn extracted_needs_a_run_of_the_design_under_check() {
    let scratch = tempfile::tempdir().unwrap();

    // a sign-off report of the committed design's views
    let views = scratch.path().join("committed");
    yelmatch::emit::emit(&root().join("specs/gnss_l1.toml"), &root().join("design/gnss_l1.toml"), &views).unwrap();
    let digest = |view: &str| check::sha256_hex(&std::fs::read(views.join(view)).unwrap());
    let run = scratch.path().join("run");
    std::fs::create_dir_all(run.join("spec")).unwrap();
    std::fs::copy(case("check_signoff/spec/values.csv"), run.join("spec/values.csv")).unwrap();
    let report = format!(
        "{{\"version\": \"1.6c\", \"name\": \"lna\", \"verdict\": \"OPEN\", \"inputs\": \
         {{\"build/netlist/lna.spice\": \"{}\", \"build/bench.param\": \"{}\"}}}}",
        digest("netlist/lna.spice"),
        digest("bench.param")
    );
    std::fs::write(run.join("report.json"), report).unwrap();

    // another design against it
    let design = scratch.path().join("design.toml");
    let committed = std::fs::read_to_string(root().join("design/gnss_l1.toml")).unwrap();
    let line = committed.lines().find(|line| line.starts_with("base_inductor = ")).expect("the design has a base inductor");
    assert_ne!(line, "base_inductor = \"30nH\"");
    std::fs::write(&design, committed.replace(line, "base_inductor = \"30nH\"")).unwrap();
    let work = scratch.path().join("work");
    let arguments = [
        "check",
        "specs/gnss_l1.toml",
        "--extracted",
        "--signoff",
        run.to_str().unwrap(),
        "--design",
        design.to_str().unwrap(),
        "--work",
        work.to_str().unwrap(),
    ];
    let output = yelmatch(&arguments);
    assert!(!output.status.success());
    let text = String::from_utf8_lossy(&output.stderr);
    assert!(text.contains("was made on another build/netlist/lna.spice"), "{text}");
    assert!(!work.join("ideal").exists());
}

#[test]
fn signoff_folder_needs_extracted() {
    let output = yelmatch(&["check", "specs/gnss_l1.toml", "--signoff", "build/signoff/lna"]);
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("--signoff names the run that --extracted reads"));
}
