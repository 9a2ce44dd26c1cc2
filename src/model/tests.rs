use std::path::{Path, PathBuf};

use num_complex::Complex64 as C;

use super::*;

fn case() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/model_values.csv")
}

/// The committed case with `edit` applied to its text, in a folder of its own.
fn edited(edit: &dyn Fn(&str) -> String) -> (tempfile::TempDir, PathBuf) {
    let folder = tempfile::tempdir().unwrap();
    let path = folder.path().join("values.csv");
    std::fs::write(&path, edit(&std::fs::read_to_string(case()).unwrap())).unwrap();
    (folder, path)
}

fn refused(edit: &dyn Fn(&str) -> String, says: &str) {
    let (_folder, path) = edited(edit);
    let error = read_values(&path).unwrap_err();
    assert!(error.contains(says), "{error}");
}

// the model of the committed design at tt, untrimmed
fn model() -> Model {
    let omega = 2.0 * std::f64::consts::PI * 1.575e9;
    let admittance = |g: f64, c: f64| C::new(g, omega * c);
    Model {
        base_voltage: 0.7669,
        feed_resistance: 35.45e3,
        feed_capacitance: 2.88e-15,
        pin_wiring: 13.85e-15,
        pin_trim: 0.0,
        base_resistance: 2.61,
        base_emitter: admittance(60.7e-6, 93.0e-15),
        base_collector: admittance(0.0, 53.9e-15),
        collector: admittance(25.6e-6, 17.4e-15),
        transadmittance: admittance(49.63e-3, -6.59e-15),
        collector_current: 1.407e-3,
        base_current: 1.761e-6,
        emitter_wiring: 18.43e-15,
        cascode_input: admittance(37.27e-3, 9.83e-15),
        cascode_forward: admittance(-37.22e-3, 9.62e-15),
        cascode_current: 1.548e-3,
        cascode_base_current: 1.902e-6,
        output_scale: 1.0,
        load_resistance: 112.7,
        load_capacitance: 8.0e-15,
        output_noise: 0.0,
        supply: 3.08379e-3,
        shutdown: 204.003e-6,
    }
}

fn bench() -> Bench {
    Bench {
        frequency: 1.575e9,
        kelvin: 300.15,
        reference: 50.0,
        balun: 1.4142,
        dc_block: (10e-12, 100.0),
        base_inductor: (21.51e-9, 30.0),
        input_bondwire: (1e-9, 40.0),
        pad: (300e-15, 50.0),
        emitter_bondwire: (1.796e-9, 40.0),
        mixer_shunt: 100e-15,
        mixer_coupling: 4e-12,
        mixer_resistance: 1e3,
    }
}

fn extracted() -> Extracted {
    read_values(&case()).unwrap()
}

// EXTRACTED FIGURES

#[test]
fn values_at_tt_are_read_in_si_units() {
    let found = extracted();
    assert_eq!(found, Extracted { supply: 3.08379 * 1e-3, shutdown: 204.003 * 1e-6, reflection: -27.089, gain: 17.7873, noise: 1.34664 });
}

#[test]
fn a_missing_file_is_named() {
    let error = read_values(Path::new("build/none/spec/values.csv")).unwrap_err();
    assert!(error.contains("build/none/spec/values.csv: cannot read"), "{error}");
}

#[test]
fn every_missing_row_is_named() {
    for row in ["idd", "idd_pd", "s11", "gain", "nf"] {
        let prefix = format!("{row},tt,");
        refused(&|text| text.lines().filter(|line| !line.starts_with(&prefix)).collect::<Vec<_>>().join("\n"), &format!("holds no {row} at tt"));
    }
}

#[test]
fn garbled_rows_are_refused() {
    refused(&|text| text.replace("gain,tt,17.7873,", "gain,tt,17.78.73,"), "line 6: the value of gain is not a number");
    refused(&|text| text.replace("nf,tt,1.34664,", "nf,tt,nan,"), "the value of nf is not a number");
    refused(&|text| text.replace("s11,tt,-27.089,", "s11,tt,,"), "the value of s11 is not a number");
    refused(&|text| text.replace("idd_pd,tt,204.003,uA,", "idd_pd,tt,204.003,mA,"), "the unit of idd_pd is not uA");
    refused(&|text| text.replace("idd,tt,3.08379,mA,layout", "idd,tt,3.08379,mA,schematic"), "not the extracted one");
    refused(&|text| text.replace("nf,tt,1.34664,dB,layout", "nf,tt,1.34664,dB"), "not five fields");
    refused(&|text| text.replace("gain,tt,17.7873,dB,layout", "gain,\"tt,17.7873,dB,layout"), "unbalanced quotes");
    refused(&|text| format!("{text}nf,tt,1.3,dB,layout\n"), "nf at tt appears twice");
    refused(&|text| text.replacen("row,where,value,unit,netlist\n", "", 1), "the first line is not");
}

#[test]
fn implausible_currents_are_refused() {
    refused(&|text| text.replace("idd_pd,tt,204.003,", "idd_pd,tt,3083.79,"), "idd_pd at tt is not under idd");
    refused(&|text| text.replace("idd,tt,3.08379,", "idd,tt,-3.08379,"), "must be positive");
    refused(&|text| text.replace("s11,tt,-27.089,", "s11,tt,2.0,"), "s11 at tt must be under 0 dB");
}

// TRIMS

#[test]
fn trims_give_the_extracted_figures() {
    let trimmed = trim(&model(), &bench(), &extracted()).unwrap();
    let found = figures(&trimmed, &bench());
    assert!((found.reflection - -27.089).abs() < 1e-6, "{}", found.reflection);
    assert!((found.gain - 17.7873).abs() < 1e-9, "{}", found.gain);
    assert!((found.noise - 1.34664).abs() < 1e-9, "{}", found.noise);
    assert!(trimmed.pin_trim.abs() < 20e-15, "{}", trimmed.pin_trim);
    assert!(trimmed.output_noise > 0.0);
    assert!((trimmed.output_scale - 1.0).abs() < 0.1, "{}", trimmed.output_scale);
}

#[test]
fn pin_trim_takes_the_smaller_root() {
    let found = pin_trim(&model(), &bench(), -27.089).unwrap();
    let error = |trim: f64| figures(&Model { pin_trim: trim, ..model() }, &bench()).reflection + 27.089;
    assert!(error(found).abs() < 1e-6);
    // no root lies nearer to zero on either side
    for step in -99..=99 {
        let trim = found.abs() * f64::from(step) / 100.0;
        assert!(error(trim) < 0.0, "{trim} gives {}", error(trim));
    }
    // and the root beyond zero is further out
    let mirrored = (1..=1200).map(|step| -found.signum() * f64::from(step) * 0.25e-15).find(|&trim| error(trim) > 0.0).unwrap();
    assert!(mirrored.abs() > found.abs(), "{found} {mirrored}");
}

#[test]
fn unreachable_trims_are_refused() {
    let error = pin_trim(&model(), &bench(), -200.0).unwrap_err();
    assert!(error.contains("no pin capacitance within 300 fF"), "{error}");
    let error = trim(&model(), &bench(), &Extracted { gain: 24.2, ..extracted() }).unwrap_err();
    assert!(error.contains("more than 6 dB off"), "{error}");
    let error = trim(&model(), &bench(), &Extracted { gain: 11.9, ..extracted() }).unwrap_err();
    assert!(error.contains("more than 6 dB off"), "{error}");
    let error = trim(&model(), &bench(), &Extracted { noise: 1.0, ..extracted() }).unwrap_err();
    assert!(error.contains("output noise can only add"), "{error}");
    // with 40 fF more at the pad, the pin must give up more than it has
    let larger = Bench { pad: (340e-15, 50.0), ..bench() };
    let needed = pin_trim(&model(), &larger, -27.089).unwrap();
    assert!(needed + model().pin_wiring + model().feed_capacitance < 0.0, "{needed}");
    let error = trim(&model(), &larger, &extracted()).unwrap_err();
    assert!(error.contains("less than nothing"), "{error}");
}

#[test]
fn gain_follows_the_output_scale() {
    let base = figures(&model(), &bench());
    let halved = figures(&Model { output_scale: 0.5, ..model() }, &bench());
    assert!((base.gain - halved.gain - 20.0 * 2f64.log10()).abs() < 1e-9);
    assert_eq!(base.input, halved.input);
}

#[test]
fn power_of_the_source_is_its_own_share() {
    let found = figures(&model(), &bench());
    let source = found.shares.iter().find(|(label, _)| *label == "source").unwrap().1;
    assert!((source - 1.0).abs() < 1e-12);
    let total: f64 = found.shares.iter().map(|(_, share)| share).sum();
    assert!((decibels(total) - found.noise).abs() < 1e-12);
}

// PARAMETER FILE

fn declared(text: &str) -> Vec<String> {
    text.lines()
        .filter_map(|line| line.trim().strip_prefix("parameter real "))
        .filter_map(|rest| rest.split_whitespace().next().map(str::to_string))
        .collect()
}

#[test]
fn parameters_say_how_they_were_made() {
    let text = parameters(&model(), "Generated by yelmatch model X; make model-params rewrites it.", Path::new("values.csv"), "abc", 1.575e9);
    assert!(text.starts_with("// Generated by yelmatch model X; make model-params rewrites it.\n// Admittances at 1.5750 GHz, figures at tt of values.csv (sha256 abc).\n"));
    assert!(text.contains("parameter real supply_current = 3.083790000e-3;"), "{text}");
    assert!(text.contains("parameter real cpi = 9.300000000e-14;"), "{text}");
}

#[test]
fn the_model_uses_every_parameter_of_the_include() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let source = std::fs::read_to_string(root.join("models/lna.va")).unwrap();
    let generated = declared(&parameters(&model(), "", Path::new("values.csv"), "", 1.575e9));
    let committed = declared(&std::fs::read_to_string(root.join("models/lna_params.va")).unwrap());
    assert_eq!(generated, committed, "models/lna_params.va is not what yelmatch model writes now");
    let body: String = source.lines().filter(|line| !line.trim_start().starts_with("parameter")).collect::<Vec<_>>().join("\n");
    for name in &generated {
        let used = body.split(|character: char| !(character.is_alphanumeric() || character == '_')).any(|word| word == name);
        assert!(used, "models/lna.va does not use {name}");
    }
}

#[test]
fn a_missing_run_stops_the_command_first() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let folder = tempfile::tempdir().unwrap();
    let options = Options {
        spec: &root.join("specs/gnss_l1.toml"),
        design: &root.join("design/gnss_l1.toml"),
        limits: &root.join("signoff/lna.limits.toml"),
        signoff: &folder.path().join("signoff"),
        cache: &folder.path().join("cache"),
        work: &folder.path().join("work"),
    };
    let error = build(&options, "").err().unwrap();
    assert!(error.contains("spec/values.csv: cannot read"), "{error}");
    assert!(!folder.path().join("work").exists(), "nothing runs before the sign-off figures are read");
}
