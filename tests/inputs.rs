use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use yelmatch::design::Design;
use yelmatch::spec::Spec;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn yelmatch(arguments: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_yelmatch")).current_dir(root()).args(arguments).output().expect("yelmatch runs")
}

fn text(output: &Output) -> String {
    format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr))
}

/// Emit of a case into an empty folder must fail with `expected` and write nothing.
fn emit_refuses(spec: &str, design: &str, expected: &str) {
    let out = tempfile::tempdir().unwrap();
    let output = yelmatch(&["emit", spec, "--design", design, "--out", out.path().to_str().unwrap()]);
    assert!(!output.status.success(), "emit accepted {spec} with {design}:\n{}", text(&output));
    assert!(text(&output).contains(expected), "message lacks '{expected}':\n{}", text(&output));
    assert_eq!(std::fs::read_dir(out.path()).unwrap().count(), 0, "emit wrote files after an error");
}

// UNITS

#[test]
fn unitless_base_inductor_is_refused() {
    let design = "tests/cases/design_unitless_inductor.toml";
    let says = "tests/cases/design_unitless_inductor.toml: key network.base_inductor: '21.51': no unit";
    emit_refuses("specs/gnss_l1.toml", design, says);
    let work = tempfile::tempdir().unwrap();
    let work = work.path().to_str().unwrap();
    let doc = format!("{work}/corners.rst");
    let report = format!("{work}/ideal.md");
    let output = yelmatch(&["check", "specs/gnss_l1.toml", "--design", design, "--work", work, "--doc", &doc, "--report", &report]);
    assert!(!output.status.success(), "check accepted a unit-less inductor:\n{}", text(&output));
    assert!(text(&output).contains(says), "{}", text(&output));
    assert!(!Path::new(&doc).exists() && !Path::new(&report).exists());
}

#[test]
fn unitless_spec_values_are_refused() {
    emit_refuses(
        "tests/cases/spec_unitless_pad.toml",
        "design/gnss_l1.toml",
        "tests/cases/spec_unitless_pad.toml: key pad.capacitance: '300': no unit",
    );
    emit_refuses(
        "tests/cases/spec_bare_length.toml",
        "design/gnss_l1.toml",
        "tests/cases/spec_bare_length.toml: key bondwire.input_length: 0.001: no unit",
    );
}

#[test]
fn wrong_units_are_refused() {
    emit_refuses(
        "tests/cases/spec_inductor_in_farads.toml",
        "design/gnss_l1.toml",
        "tests/cases/spec_inductor_in_farads.toml: key bondwire.inductance_per_mm: '300pF': unknown unit 'pF'",
    );
    emit_refuses(
        "specs/gnss_l1.toml",
        "tests/cases/design_inductor_in_farads.toml",
        "tests/cases/design_inductor_in_farads.toml: key network.base_inductor: '21.51pF': unknown unit 'pF'",
    );
}

/// Every leaf of a file that holds a quantity, as its key for the messages and its path in the table.
fn quantities(value: &toml::Value, key: String, path: Vec<String>, found: &mut Vec<(String, Vec<String>, String)>) {
    match value {
        toml::Value::Table(table) => {
            for (name, inner) in table {
                let key = if key.is_empty() { name.clone() } else { format!("{key}.{name}") };
                let mut path = path.clone();
                path.push(name.clone());
                quantities(inner, key, path, found);
            }
        }
        toml::Value::Array(items) => {
            for (index, item) in items.iter().enumerate() {
                let mut inner = path.clone();
                inner.push(index.to_string());
                // entries of [[crossing]] are named by their index, items of a list by the list
                let key = if item.is_table() { format!("{key}[{index}]") } else { key.clone() };
                quantities(item, key, inner, found);
            }
        }
        toml::Value::String(text) if text.starts_with(|c: char| c.is_ascii_digit()) => {
            found.push((key, path, text.clone()));
        }
        _ => {}
    }
}

fn leaf<'a>(value: &'a mut toml::Value, path: &[String]) -> &'a mut toml::Value {
    path.iter().fold(value, |value, part| match value {
        toml::Value::Table(table) => table.get_mut(part).unwrap(),
        toml::Value::Array(items) => &mut items[part.parse::<usize>().unwrap()],
        _ => panic!("no {part} in {path:?}"),
    })
}

/// Strips the prefix and unit, so that "21.51nH" gives "21.51".
fn bare(text: &str) -> String {
    text.trim_end_matches(|c: char| c.is_alphabetic()).to_string()
}

fn every_quantity_needs_its_unit(committed: &str, load: &dyn Fn(&Path) -> Result<(), String>) {
    let original: toml::Value = std::fs::read_to_string(root().join(committed)).unwrap().parse().unwrap();
    let mut found = Vec::new();
    quantities(&original, String::new(), Vec::new(), &mut found);
    assert!(found.len() > 20, "{committed} gives only {} quantities", found.len());
    let folder = tempfile::tempdir().unwrap();
    let file = folder.path().join("case.toml");
    let mut accepted = Vec::new();
    for (key, path, text) in &found {
        let number = bare(text);
        let float: f64 = number.parse().unwrap();
        for (written, value) in [(format!("'{number}'"), toml::Value::String(number.clone())), (String::new(), toml::Value::Float(float))] {
            let mut changed = original.clone();
            *leaf(&mut changed, path) = value;
            std::fs::write(&file, toml::to_string(&changed).unwrap()).unwrap();
            match load(&file) {
                Ok(()) => accepted.push(format!("{key} = {}", leaf(&mut changed, path))),
                Err(message) => {
                    let named = format!("{}: key {key}: {written}", file.display());
                    assert!(message.starts_with(&named) && message.contains("no unit"), "'{message}' lacks '{named}'");
                }
            }
        }
    }
    assert!(accepted.is_empty(), "{committed}: bare numbers accepted:\n{}", accepted.join("\n"));
}

#[test]
fn every_spec_quantity_needs_its_unit() {
    every_quantity_needs_its_unit("specs/gnss_l1.toml", &|file| Spec::load(file).map(|_| ()).map_err(|error| error.to_string()));
}

#[test]
fn every_design_quantity_needs_its_unit() {
    every_quantity_needs_its_unit("design/gnss_l1.toml", &|file| Design::load(file).map(|_| ()).map_err(|error| error.to_string()));
}

// UNKNOWN KEYS

#[test]
fn supply_voltage_is_an_unknown_key() {
    emit_refuses(
        "tests/cases/spec_supply_voltage.toml",
        "design/gnss_l1.toml",
        "tests/cases/spec_supply_voltage.toml: unknown key supply.voltage",
    );
}

#[test]
fn misspelt_spec_key_is_refused() {
    emit_refuses(
        "tests/cases/spec_misspelt_key.toml",
        "design/gnss_l1.toml",
        "tests/cases/spec_misspelt_key.toml: unknown key pad.capacitnce",
    );
}

// PAD CAPACITANCE

#[test]
fn pad_range_ends() {
    use yelmatch::spec::pad_range;
    for inside in [10e-15, 10.01e-15, 300e-15, 1.99e-12, 2e-12] {
        assert!(pad_range(inside).is_ok(), "{inside}");
    }
    for outside in [9.99e-15, 2.01e-12, 0.0, -3e-15, 1e-6, 300e-12, f64::NAN] {
        let error = pad_range(outside).unwrap_err();
        assert!(error.contains("outside the 10 fF to 2 pF"), "{error}");
    }
}

#[test]
fn spec_pad_capacitance_keeps_the_range() {
    emit_refuses(
        "tests/cases/spec_small_pad.toml",
        "design/gnss_l1.toml",
        "tests/cases/spec_small_pad.toml: key pad.capacitance: 9.9 fF is outside the 10 fF to 2 pF",
    );
}

// TOML ERRORS

#[test]
fn broken_spec_gives_line_and_column() {
    emit_refuses("tests/cases/spec_broken.toml", "design/gnss_l1.toml", "tests/cases/spec_broken.toml: 11:5: not valid TOML");
}

#[test]
fn broken_design_gives_line_and_column() {
    let folder = tempfile::tempdir().unwrap();
    let design = folder.path().join("design.toml");
    let text = std::fs::read_to_string(root().join("design/gnss_l1.toml")).unwrap().replace("instances = 3", "instances = = 3");
    std::fs::write(&design, text).unwrap();
    emit_refuses("specs/gnss_l1.toml", design.to_str().unwrap(), &format!("{}: 4:13: not valid TOML", design.display()));
}

#[test]
fn broken_limits_give_line_and_column() {
    let error = yelmatch::kit::corners(&root().join("tests/cases/limits_broken.toml")).unwrap_err().to_string();
    assert!(error.contains("tests/cases/limits_broken.toml: 7:11: not valid TOML"), "{error}");
}

// HELP

#[test]
fn help_prints_the_usage() {
    for arguments in [&["help"][..], &["--help"], &["-h"], &["size", "--help"], &["check", "--help"], &["emit", "-h"], &["wiring", "--help"]] {
        let output = yelmatch(arguments);
        assert!(output.status.success(), "{arguments:?}:\n{}", text(&output));
        assert!(String::from_utf8_lossy(&output.stdout).starts_with("usage: yelmatch size SPEC"), "{arguments:?}:\n{}", text(&output));
    }
}
