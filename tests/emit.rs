use std::path::{Path, PathBuf};
use std::process::Command;

use gds21::{GdsElement, GdsLibrary};

const PORTS: [&str; 10] = ["INP", "INN", "EP", "EN", "OUTP", "OUTN", "VCAS", "VBIAS", "VDD", "VSS"];
const BIAS_PORTS: [&str; 5] = ["VCAS", "VBIAS", "PD", "VDD", "VSS"];
const TOP_PORTS: [&str; 9] = ["INP", "INN", "EP", "EN", "OUTP", "OUTN", "VDD", "VSS", "PD"];

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn yelmatch(arguments: &[&str]) -> std::process::Output {
    Command::new(env!("CARGO_BIN_EXE_yelmatch"))
        .current_dir(root())
        .args(arguments)
        .output()
        .expect("yelmatch runs")
}

fn emit_into(spec: &str, design: &str) -> (tempfile::TempDir, std::process::Output) {
    let out = tempfile::tempdir().unwrap();
    let output = yelmatch(&["emit", spec, "--design", design, "--out", out.path().to_str().unwrap()]);
    (out, output)
}

fn emitted() -> tempfile::TempDir {
    let (out, output) = emit_into("specs/gnss_l1.toml", "design/gnss_l1.toml");
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    out
}

fn files_in(folder: &Path) -> Vec<PathBuf> {
    let mut found = Vec::new();
    for entry in std::fs::read_dir(folder).unwrap() {
        let path = entry.unwrap().path();
        if path.is_dir() {
            found.extend(files_in(&path));
        } else {
            found.push(path);
        }
    }
    found
}

// NETLIST

#[test]
fn netlist_ports_in_order() {
    let out = emitted();
    let netlist = std::fs::read_to_string(out.path().join("netlist/lna.spice")).unwrap();
    let headers: Vec<&str> = netlist.lines().filter(|line| line.starts_with(".subckt")).collect();
    assert_eq!(
        headers,
        [
            format!(".subckt lna_core {}", PORTS.join(" ")),
            format!(".subckt lna_bias {}", BIAS_PORTS.join(" ")),
            format!(".subckt lna {}", TOP_PORTS.join(" ")),
        ]
    );
    assert!(netlist.trim_end().ends_with(".ends lna"));
}

fn design_count(key: &str) -> usize {
    let design: toml::Table = std::fs::read_to_string(root().join("design/gnss_l1.toml")).unwrap().parse().unwrap();
    design["input_device"][key].as_integer().unwrap() as usize
}

#[test]
fn input_device_is_repeated_instances() {
    let out = emitted();
    let (instances, nx) = (design_count("instances"), design_count("nx"));
    let netlist = std::fs::read_to_string(out.path().join("netlist/lna.spice")).unwrap();
    for half in ["P", "N"] {
        let inputs: Vec<&str> = netlist
            .lines()
            .filter(|line| line.starts_with(&format!("XQ1{half}_")))
            .collect();
        assert_eq!(inputs.len(), instances, "{half}: {inputs:?}");
        for line in inputs {
            assert!(line.ends_with(&format!("npn13G2 Nx={nx}")), "{line}");
        }
    }
    for line in netlist.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        assert!(!words.iter().any(|word| word.to_lowercase().starts_with("m=")), "m= in {line}");
    }
}

#[test]
fn base_feed_is_a_chain_from_vbias_to_the_base() {
    let out = emitted();
    let netlist = std::fs::read_to_string(out.path().join("netlist/lna.spice")).unwrap();
    let chain: Vec<Vec<&str>> = netlist
        .lines()
        .filter(|line| line.starts_with("XRBP_"))
        .map(|line| line.split_whitespace().collect())
        .collect();
    assert_eq!(chain.len(), 4);
    assert_eq!(chain[0][1], "VBIAS");
    for pair in chain.windows(2) {
        assert_eq!(pair[0][2], pair[1][1]);
    }
    assert_eq!(chain[3][2], "INP");
}

// LAYOUT AND LEF

#[test]
fn every_port_has_a_label_and_pin_shape_on_metal() {
    let out = emitted();
    let library = GdsLibrary::open(out.path().join("gds/lna_route.gds")).unwrap();
    assert_eq!(library.structs.len(), 1);
    let top = &library.structs[0];
    assert_eq!(top.name, "lna");
    let metals = [8, 10, 30, 50, 67, 126];
    for port in TOP_PORTS {
        let label = top.elems.iter().find_map(|element| match element {
            GdsElement::GdsTextElem(text) if text.string == port => Some(text),
            _ => None,
        });
        let label = label.unwrap_or_else(|| panic!("no label {port}"));
        assert!(metals.contains(&label.layer), "{port} on layer {}", label.layer);
        assert_eq!(label.texttype, 25);
        let on_pin = top.elems.iter().any(|element| match element {
            GdsElement::GdsBoundary(shape) if shape.layer == label.layer && shape.datatype == 2 => {
                let xs: Vec<i32> = shape.xy.iter().map(|point| point.x).collect();
                let ys: Vec<i32> = shape.xy.iter().map(|point| point.y).collect();
                (*xs.iter().min().unwrap()..=*xs.iter().max().unwrap()).contains(&label.xy.x)
                    && (*ys.iter().min().unwrap()..=*ys.iter().max().unwrap()).contains(&label.xy.y)
            }
            _ => false,
        });
        assert!(on_pin, "label {port} lies on no pin shape of its layer");
    }
}

#[test]
fn symbol_has_a_pin_for_every_port_of_the_subckt_in_its_order() {
    let out = emitted();
    let netlist = std::fs::read_to_string(out.path().join("netlist/lna.spice")).unwrap();
    let symbol = std::fs::read_to_string(out.path().join("xschem/lna.sym")).unwrap();
    let subckt: Vec<&str> = netlist.lines().find(|line| line.starts_with(".subckt lna ")).unwrap().split_whitespace().skip(2).collect();
    assert_eq!(subckt, TOP_PORTS);
    let pins: Vec<String> = symbol
        .lines()
        .filter(|line| line.starts_with("B 5 "))
        .map(|line| line.split('{').nth(1).unwrap().trim_end_matches('}').to_string())
        .collect();
    let directions = ["in", "in", "inout", "inout", "out", "out", "inout", "inout", "in"];
    let wanted: Vec<String> = subckt.iter().zip(directions).map(|(port, direction)| format!("name={port} dir={direction}")).collect();
    assert_eq!(pins, wanted);
    let format: Vec<String> = subckt.iter().map(|port| format!("@@{port}")).collect();
    assert!(symbol.contains(&format!("format=\"@name {} @symname\"", format.join(" "))), "{symbol}");
}

#[test]
fn lef_has_every_port_once() {
    let out = emitted();
    let lef = lef21::LefLibrary::open(out.path().join("lef/lna.lef")).unwrap();
    let block = &lef.macros[0];
    assert_eq!(block.name, "lna");
    let mut names: Vec<&str> = block.pins.iter().map(|pin| pin.name.as_str()).collect();
    names.sort();
    let mut expected = TOP_PORTS.to_vec();
    expected.sort();
    assert_eq!(names, expected);
}

#[test]
fn device_list_names_every_instance() {
    let out = emitted();
    let netlist = std::fs::read_to_string(out.path().join("netlist/lna.spice")).unwrap();
    let list: serde_json::Value =
        serde_json::from_str(&std::fs::read_to_string(out.path().join("layout/lna_devices.json")).unwrap()).unwrap();
    let mut placed: Vec<String> = list["devices"]
        .as_array()
        .unwrap()
        .iter()
        .map(|device| device["name"].as_str().unwrap().to_string())
        .collect();
    let mut instances = Vec::new();
    let mut prefix = "";
    for line in netlist.lines() {
        if line.starts_with(".subckt lna_core ") {
            prefix = "Xcore/";
        } else if line.starts_with(".subckt lna_bias ") {
            prefix = "Xbias/";
        } else if line.starts_with(".subckt lna ") {
            prefix = "";
        } else if line.starts_with('X') && !prefix.is_empty() {
            instances.push(format!("{prefix}{}", line.split_whitespace().next().unwrap()));
        }
    }
    placed.sort();
    instances.sort();
    assert_eq!(placed, instances);
}

#[test]
fn emit_is_repeatable() {
    let first = emitted();
    let second = emitted();
    for relative in ["gds/lna_route.gds", "layout/lna_devices.json", "bench.param", "probes.inc", "netlist/lna.spice", "xschem/lna.sym"] {
        let a = std::fs::read(first.path().join(relative)).unwrap();
        let b = std::fs::read(second.path().join(relative)).unwrap();
        assert!(a == b, "{relative} differs between two runs");
    }
}

// HEADERS

fn first_line(folder: &Path, relative: &str) -> String {
    std::fs::read_to_string(folder.join(relative)).unwrap().lines().next().unwrap().to_string()
}

#[test]
fn headers_name_the_spec_and_design_given() {
    let inputs = tempfile::tempdir().unwrap();
    let spec = inputs.path().join("band_spec.toml");
    let design = inputs.path().join("trial").join("sizes.toml");
    std::fs::create_dir(inputs.path().join("trial")).unwrap();
    std::fs::copy(root().join("specs/gnss_l1.toml"), &spec).unwrap();
    std::fs::copy(root().join("design/gnss_l1.toml"), &design).unwrap();
    let (spec, design) = (spec.to_str().unwrap(), design.to_str().unwrap());

    let (out, output) = emit_into(spec, design);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let folder = out.path();
    assert_eq!(first_line(folder, "netlist/lna.spice"), format!("* lna, written by yelmatch emit from {design}"));
    assert_eq!(first_line(folder, "lef/lna.lef"), format!("# lna, written by yelmatch emit from {design}"));
    assert_eq!(
        first_line(folder, "xschem/lna.sym"),
        format!("v {{xschem version=3.4.7 file_version=1.2 lna, written by yelmatch emit from {design}}}")
    );
    assert_eq!(first_line(folder, "bench.param"), format!("* bench parameters, written by yelmatch emit from {spec} and {design}"));
    assert_eq!(first_line(folder, "probes.inc"), format!("* probes of the op and startup benches, written by yelmatch emit from {design}"));
    for path in files_in(folder) {
        let text = String::from_utf8_lossy(&std::fs::read(&path).unwrap()).to_string();
        assert!(!text.contains("gnss_l1"), "{} names gnss_l1", path.display());
    }
}

#[test]
fn headers_name_the_design_found_next_to_the_spec() {
    let inputs = tempfile::tempdir().unwrap();
    for folder in ["specs", "design"] {
        std::fs::create_dir(inputs.path().join(folder)).unwrap();
        std::fs::copy(root().join(folder).join("gnss_l1.toml"), inputs.path().join(folder).join("band.toml")).unwrap();
    }
    let spec = inputs.path().join("specs/band.toml");
    let out = tempfile::tempdir().unwrap();
    let output = yelmatch(&["emit", spec.to_str().unwrap(), "--out", out.path().to_str().unwrap()]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let design = inputs.path().join("design/band.toml");
    assert_eq!(
        first_line(out.path(), "bench.param"),
        format!("* bench parameters, written by yelmatch emit from {} and {}", spec.display(), design.display())
    );
    assert_eq!(first_line(out.path(), "netlist/lna.spice"), format!("* lna, written by yelmatch emit from {}", design.display()));
}

#[test]
fn committed_lef_is_the_one_that_make_emit_writes() {
    let (out, output) = emit_into("specs/gnss_l1.toml", "design/gnss_l1.toml");
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let built = std::fs::read(out.path().join("lef/lna.lef")).unwrap();
    assert!(built == std::fs::read(root().join("lef/lna.lef")).unwrap(), "lef/lna.lef differs from a fresh emit");
}

// BENCH PARAMETERS

fn param(text: &str, name: &str) -> String {
    text.lines()
        .find_map(|line| line.strip_prefix(&format!(".param {name} = ")))
        .unwrap_or_else(|| panic!("no .param {name}"))
        .to_string()
}

#[test]
fn bench_takes_cp_from_the_design() {
    let (out, output) = emit_into("specs/gnss_l1.toml", "tests/cases/design_cp400.toml");
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let text = std::fs::read_to_string(out.path().join("bench.param")).unwrap();
    assert_eq!(param(&text, "pad_capacitance"), "400f");
}

#[test]
fn bench_losses_follow_q() {
    let out = emitted();
    let text = std::fs::read_to_string(out.path().join("bench.param")).unwrap();
    // 1 nH bondwire at 1.575 GHz with Q = 40: 2 pi 1.575e9 1e-9 / 40 = 0.2474 ohm
    assert_eq!(param(&text, "input_bondwire_loss"), "247.400421m");
    // 300 fF with Q = 50 in series: 1 / (2 pi 1.575e9 300e-15 50) = 6.737 ohm
    assert_eq!(param(&text, "pad_capacitance_loss"), "6.736717");
}

fn bench_decks() -> Vec<(String, String)> {
    let mut decks: Vec<(String, String)> = std::fs::read_dir(root().join("benches"))
        .unwrap()
        .map(|entry| entry.unwrap().path())
        .filter(|path| path.extension().is_some_and(|extension| extension == "sp"))
        .map(|path| (path.file_name().unwrap().to_string_lossy().to_string(), std::fs::read_to_string(&path).unwrap()))
        .collect();
    decks.sort();
    assert_eq!(decks.len(), 13, "{:?}", decks.iter().map(|(name, _)| name).collect::<Vec<_>>());
    decks
}

fn identifiers(text: &str) -> Vec<String> {
    text.split(|c: char| !(c.is_ascii_alphanumeric() || c == '_'))
        .filter(|word| word.starts_with(|c: char| c.is_ascii_alphabetic()))
        .map(str::to_lowercase)
        .collect()
}

// lower case, because ngspice compares parameter names without case
fn param_names(text: &str) -> Vec<String> {
    text.lines()
        .filter_map(|line| line.strip_prefix(".param "))
        .map(|line| line.split(" = ").next().unwrap().to_lowercase())
        .collect()
}

#[test]
fn every_bench_parameter_is_written_or_set_in_its_deck() {
    let out = emitted();
    let written = param_names(&std::fs::read_to_string(out.path().join("bench.param")).unwrap());
    for (name, deck) in bench_decks() {
        let own = param_names(&deck);
        for expression in deck.split('{').skip(1).map(|rest| rest.split('}').next().unwrap()) {
            for word in identifiers(expression) {
                // vdd and ripple_min_db come from the corner
                let corner = ["vdd", "ripple_min_db"].contains(&word.as_str());
                let function = ["sqrt", "pow", "exp", "log", "log10", "abs"].contains(&word.as_str());
                let known = written.contains(&word) || own.contains(&word) || corner || function;
                assert!(known, "{name}: {{{expression}}} reads '{word}', which no .param sets");
            }
        }
    }
}

#[test]
fn bench_parameters_differ_from_nodes_and_devices() {
    let out = emitted();
    let names = param_names(&std::fs::read_to_string(out.path().join("bench.param")).unwrap());
    assert_eq!(names.len(), 29);
    for (index, name) in names.iter().enumerate() {
        assert!(!names[index + 1..].contains(name), "{name} written twice");
    }

    // the bare words of an element line are its name and its nodes
    for (deck_name, deck) in bench_decks() {
        let mut in_control = false;
        for line in deck.lines().skip(1) {
            match line.trim().to_lowercase().as_str() {
                ".control" => in_control = true,
                ".endc" => in_control = false,
                _ => {}
            }
            if in_control || !line.starts_with(|c: char| c.is_ascii_alphabetic()) {
                continue;
            }
            let element = line.split('$').next().unwrap();
            for word in element.split_whitespace().filter(|word| !word.contains(['{', '}', '=', '(', ')'])) {
                assert!(!names.contains(&word.to_lowercase()), "{deck_name}: '{word}' of '{line}' is also a bench parameter");
            }
        }
    }
}

// BAD INPUT

fn refused(spec: &str, design: &str, expected: &str) {
    let (out, output) = emit_into(spec, design);
    let message = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "emit accepted {spec} with {design}");
    assert!(message.contains(expected), "message: {message}");
    assert!(files_in(out.path()).is_empty(), "files written after an error");
}

#[test]
fn garbled_value_fails_and_writes_nothing() {
    refused(
        "tests/cases/spec_garbled.toml",
        "design/gnss_l1.toml",
        "tests/cases/spec_garbled.toml: key pad.capacitance: '30O0fF'",
    );
}

#[test]
fn missing_key_fails_and_writes_nothing() {
    refused(
        "tests/cases/spec_missing_key.toml",
        "design/gnss_l1.toml",
        "tests/cases/spec_missing_key.toml: key base_inductor.q: missing",
    );
}

#[test]
fn missing_spec_file_fails() {
    refused("tests/cases/no_such_spec.toml", "design/gnss_l1.toml", "no_such_spec.toml: cannot read");
}

#[test]
fn odd_base_feed_fails() {
    let text = std::fs::read_to_string(root().join("design/gnss_l1.toml"))
        .unwrap()
        .replace("segments = 4", "segments = 3");
    let folder = tempfile::tempdir().unwrap();
    let design = folder.path().join("design.toml");
    std::fs::write(&design, text).unwrap();
    refused("specs/gnss_l1.toml", design.to_str().unwrap(), "base_feed.segments must be even");
}

/// Emit into a folder that holds one obstacle, which must stay the only thing in it.
fn writes_nothing_past(obstacle: &str, folder: bool, expected: &str) {
    let out = tempfile::tempdir().unwrap();
    let blocked = out.path().join(obstacle);
    if folder {
        std::fs::create_dir_all(blocked.join("kept")).unwrap();
    } else {
        std::fs::write(&blocked, "kept\n").unwrap();
    }
    let output = yelmatch(&["emit", "specs/gnss_l1.toml", "--out", out.path().to_str().unwrap()]);
    let message = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "emit wrote through {obstacle}");
    assert!(message.contains(expected), "message: {message}");
    let left: Vec<PathBuf> = std::fs::read_dir(out.path()).unwrap().map(|entry| entry.unwrap().path()).collect();
    assert_eq!(left, [blocked], "emit left part of the set");
}

#[test]
fn failed_write_of_the_last_file_leaves_nothing() {
    writes_nothing_past("probes.inc", true, "probes.inc: cannot write: is a folder");
}

#[test]
fn failed_folder_midway_leaves_nothing() {
    writes_nothing_past("lef", false, "lef/lna.lef: cannot write");
}

#[test]
fn unknown_command_fails() {
    let output = yelmatch(&["emitt", "specs/gnss_l1.toml"]);
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("unknown command 'emitt'"));
}

#[test]
fn replica_feed_scales_with_the_emitter_ratio() {
    let design: toml::Table = std::fs::read_to_string(root().join("design/gnss_l1.toml")).unwrap().parse().unwrap();
    let stand_in = &design["bench_bias"];
    let replica_nx = stand_in["replica_nx"].as_integer().unwrap() as f64;
    let length = yelmatch::units::parse(stand_in["replica_feed_length"].as_str().unwrap(), yelmatch::units::Unit::Meter).unwrap();
    let ratio = (design_count("instances") * design_count("nx")) as f64 / replica_nx;
    // hand calculation with the kit's rppd card at res_typ: 260 ohm per square on w + 6 nm,
    // and 35e-6 ohm m / w at each head, against the length that size measured with ngspice
    let segment = |length: f64| 260.0 * length / (0.5e-6 + 6e-9) + 2.0 * 35e-6 / 0.5e-6;
    let wanted = ratio * 4.0 * segment(23e-6);
    assert!((segment(length) / wanted - 1.0).abs() < 0.005, "{} against {wanted}", segment(length));

    // lna_bias draws the same feed from segments of the core's own geometry
    let out = emitted();
    let netlist = std::fs::read_to_string(out.path().join("netlist/lna.spice")).unwrap();
    let segments: Vec<&str> = netlist.lines().filter(|line| line.starts_with("XRREP_")).collect();
    assert_eq!(segments.len() as f64, ratio * 4.0);
    assert!(segments.iter().all(|line| line.ends_with("rppd w=0.5u l=23u b=0")), "{segments:?}");
}

// WIRING

fn wiring(netlist: &Path) -> std::process::Output {
    yelmatch(&["wiring", "specs/gnss_l1.toml", "--netlist", netlist.to_str().unwrap()])
}

/// The wiring that specs/gnss_l1.toml estimates for the committed design, in fF at an input
/// and at an emitter, rounded to 0.01 fF.
fn estimates() -> (f64, f64) {
    let spec = yelmatch::spec::Spec::load(&root().join("specs/gnss_l1.toml")).unwrap();
    let design = yelmatch::design::Design::load(&root().join("design/gnss_l1.toml")).unwrap();
    let (input, emitter) = spec.wiring(design.input_nx, design.input_instances);
    ((input * 1e17).round() / 100.0, (emitter * 1e17).round() / 100.0)
}

/// An extracted netlist with the estimated wiring, in lower case and continued lines.
fn extracted() -> String {
    let (input, emitter) = estimates();
    format!(
        "* extracted\n.subckt lna INP INN EP EN OUTP OUTN VDD VSS PD\n\
         cw0 inp VSS {input}e-15\nCw1 INN\n+ VSS {input}e-15\nCw2 EP VSS {emitter}e-15\nCw3 EN VSS {emitter}e-15\n.ends lna\n"
    )
}

#[test]
fn wiring_reads_lower_case_and_continued_capacitors() {
    let folder = tempfile::tempdir().unwrap();
    let netlist = folder.path().join("lna.spice");
    std::fs::write(&netlist, extracted()).unwrap();
    let output = wiring(&netlist);
    let printed = String::from_utf8_lossy(&output.stdout);
    assert!(output.status.success(), "{printed}{}", String::from_utf8_lossy(&output.stderr));
    let (input, emitter) = estimates();
    assert!(printed.contains(&format!("INP: estimate {input:.2} fF, extracted {input:.2} fF (")), "{printed}");
    assert!(printed.contains(&format!("INN: estimate {input:.2} fF, extracted {input:.2} fF (")), "{printed}");
    assert!(printed.contains(&format!("EN: estimate {emitter:.2} fF, extracted {emitter:.2} fF (")), "{printed}");
}

#[test]
fn wiring_refuses_a_garbled_capacitor_by_file_and_line() {
    let folder = tempfile::tempdir().unwrap();
    let netlist = folder.path().join("lna.spice");
    let (input, _) = estimates();
    std::fs::write(&netlist, extracted().replace(&format!("+ VSS {input}e-15"), &format!("+ VSS {input}x-15"))).unwrap();
    let output = wiring(&netlist);
    let message = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success());
    assert!(message.contains(&format!("{}: lines 4 to 5: ", netlist.display())), "{message}");
}

#[test]
fn wiring_refuses_a_missing_netlist_by_name() {
    let folder = tempfile::tempdir().unwrap();
    let netlist = folder.path().join("no_such.spice");
    let output = wiring(&netlist);
    let message = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success());
    assert!(message.contains(&format!("{}: cannot read", netlist.display())), "{message}");
}
