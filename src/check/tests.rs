use std::path::Path;

use num_complex::Complex64 as C;

use super::*;
use crate::design::Design;
use crate::device::{self, OpPoint};
use crate::network::T0;
use crate::size;
use crate::sizing::{self, Collector, Surround};
use crate::spec::Spec;

// CORNERS

#[test]
fn sha256_of_known_messages() {
    assert_eq!(sha256_hex(b""), "e3b0c44298fc1c149afbf4c8996fb92427ae41e4649b934ca495991b7852b855");
    assert_eq!(sha256_hex(b"abc"), "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad");
    // two blocks, and a message that leaves no room for the length in its last block
    let long = b"abcdbcdecdefdefgefghfghighijhijkijkljklmklmnlmnomnopnopq";
    assert_eq!(sha256_hex(long), "248d6a61d20638b8e5c026930c3e6039a33ce45964ff2167f6ecedd419db06c1");
    assert_eq!(sha256_hex(&[b'a'; 1000]), "41edece42d63e8d9bf515a9ba6932e1c20cbc9f5a5d134645adb5db1b9737ea3");
}

#[test]
fn csv_fields_keep_quoted_commas() {
    assert_eq!(csv_fields("gain,tt,18.0364,dB,layout").unwrap(), ["gain", "tt", "18.0364", "dB", "layout"]);
    assert_eq!(csv_fields("ripple_yield,\"tt, mean of 40 samples\",1.0,,layout").unwrap()[1], "tt, mean of 40 samples");
    assert_eq!(csv_fields("a,\"say \"\"x\"\"\",b").unwrap(), ["a", "say \"x\"", "b"]);
    assert_eq!(csv_fields("a,,b").unwrap(), ["a", "", "b"]);
    for garbled in ["a,\"open,b", "a,b\"c,d", "a,\"x\"y,b"] {
        assert_eq!(csv_fields(garbled), None, "{garbled}");
    }
}

#[test]
fn impedance_of_a_half_from_the_reflection() {
    assert_eq!(half_impedance(C::new(0.0, 0.0), 50.0, 1.0), C::new(25.0, 0.0));
    let z = half_impedance(C::new(0.2, 0.0), 50.0, 1.0);
    assert!((z - C::new(37.5, 0.0)).norm() < 1e-12, "{z}");
    let z = half_impedance(C::new(0.2, 0.0), 50.0, 2.0);
    assert!((z - C::new(150.0, 0.0)).norm() < 1e-9, "{z}");
    assert!((reflection_db(C::new(37.5, 0.0), 50.0, 1.0) - 20.0 * 0.2f64.log10()).abs() < 1e-12);
    assert!((reflection_db(C::new(150.0, 0.0), 50.0, 2.0) - 20.0 * 0.2f64.log10()).abs() < 1e-12);
}

#[test]
fn largest_vce_is_the_larger_either_way() {
    assert_eq!(largest_collector_voltage("tt", 1.11, 1.32), Ok(1.32));
    assert_eq!(largest_collector_voltage("tt", 1.32, 1.11), Ok(1.32));
    let error = largest_collector_voltage("fast_hot", 1.11, f64::NAN).unwrap_err();
    assert!(error.contains("VCE of Q2 at fast_hot"), "{error}");
    assert!(largest_collector_voltage("tt", f64::NAN, 1.32).unwrap_err().contains("VCE of Q1"));
}

fn corner_row(name: &'static str, scale: Scale, predicted: f64, simulated: f64, extracted: Option<f64>) -> CornerRow {
    CornerRow { name, unit: "", scale, decimals: 2, predicted, first_order: None, simulated, extracted }
}

fn corner(name: &str, current: (f64, f64), reflection: (f64, f64), extracted: Option<f64>) -> (String, Vec<CornerRow>) {
    let rows = vec![
        corner_row("IC1", Scale::Percent, current.0, current.1, None),
        corner_row("S11", Scale::Decibel, reflection.0, reflection.1, extracted),
    ];
    (name.to_string(), rows)
}

#[test]
fn differences_in_each_sign() {
    let high = corner_row("IC1", Scale::Percent, 0.918, 0.9, None);
    let low = corner_row("S11", Scale::Decibel, -13.5, -12.0, None);
    let reactance = corner_row("Zin, imaginary", Scale::Ohm, 2.0, -1.0, None);
    assert!((high.difference(0.9) - 2.0).abs() < 1e-9);
    assert!((low.difference(-12.0) + 1.5).abs() < 1e-12);
    assert!((reactance.difference(-1.0) - 3.0).abs() < 1e-12);
    let text = corner_table(&[high, low, reactance], false);
    assert!(text.contains("+2.00 %") && text.contains("-1.50 dB") && text.contains("+3.00 ohm"), "{text}");
}

#[test]
fn figures_not_held_say_so() {
    let rows = [corner_row("IC1", Scale::Percent, 0.9, 0.9, None), corner_row("S11", Scale::Decibel, -13.0, -12.0, Some(-11.0))];
    let text = corner_table(&rows, true);
    assert!(text.contains("extracted (IDD, largest VCE, S11, gain, NF only)"), "{text}");
    let line = text.lines().find(|line| line.starts_with("IC1")).unwrap();
    assert_eq!(line.matches(NOT_HELD).count(), 2, "{line}");
    let line = text.lines().find(|line| line.starts_with("S11")).unwrap();
    assert!(line.contains("-11.00") && line.contains("-2.00 dB") && !line.contains(NOT_HELD), "{line}");
}

#[test]
fn largest_difference_is_picked_either_way() {
    let tt = corner("tt", (0.9, 0.88), (-24.6, -20.0), Some(-20.5));
    let hot = corner("fast_hot", (1.18, 1.23), (-13.0, -16.3), Some(-13.5));
    for tables in [vec![tt.clone(), hot.clone()], vec![hot.clone(), tt.clone()]] {
        let largest = largest_differences(&tables).unwrap();
        // -4.07 % at fast_hot against +2.27 % at tt, and +3.3 dB at fast_hot against -4.6 dB at tt
        assert_eq!(largest[0].simulated.1, "fast_hot");
        assert!((largest[0].simulated.0 - (1.18 / 1.23 - 1.0) * 100.0).abs() < 1e-9);
        assert_eq!(largest[1].simulated.1, "tt");
        assert!((largest[1].simulated.0 + 4.6).abs() < 1e-9);
        let (difference, at) = largest[1].extracted.clone().unwrap();
        assert_eq!(at, "tt");
        assert!((difference + 4.1).abs() < 1e-9);
        assert_eq!(largest[0].extracted, None);
    }
}

#[test]
fn a_difference_that_is_not_a_number_stops_the_pick() {
    let tt = corner("tt", (0.9, 0.88), (-24.6, -20.0), None);
    let hot = corner("fast_hot", (1.18, f64::NAN), (-13.0, -16.3), None);
    let error = largest_differences(&[tt.clone(), hot]).unwrap_err();
    assert!(error.contains("IC1 at fast_hot"), "{error}");
    let cold = corner("slow_cold", (0.62, 0.0), (-13.0, -16.3), None);
    assert!(largest_differences(&[tt, cold]).unwrap_err().contains("IC1 at slow_cold"));
    assert!(largest_differences(&[]).is_err());
}

fn row(predicted: f64, simulated: f64) -> Row {
    Row { name: "x", unit: "", predicted, simulated, first_order: simulated }
}

// HYBRID-PI AS A MEASUREMENT RUN WOULD PRINT IT

const OMEGA: f64 = 2.0 * std::f64::consts::PI * 1.575e9;

struct HybridPi {
    gm: f64,
    gpi: f64,
    cpi: f64,
    cmu: f64,
    rbb: f64,
    ic: f64,
}

fn q1() -> HybridPi {
    HybridPi { gm: 44.45e-3, gpi: 54.36e-6, cpi: 91.14e-15, cmu: 35.63e-15, rbb: 2.63, ic: 1.111e-3 }
}

fn invert(m: [[C; 2]; 2]) -> [[C; 2]; 2] {
    let det = m[0][0] * m[1][1] - m[0][1] * m[1][0];
    [[m[1][1] / det, -m[0][1] / det], [-m[1][0] / det, m[0][0] / det]]
}

/// Common-emitter Y parameters of the hybrid-pi with rbb in front of its base.
fn y_of(device: &HybridPi) -> [[C; 2]; 2] {
    let inner = [
        [C::new(device.gpi, OMEGA * (device.cpi + device.cmu)), C::new(0.0, -OMEGA * device.cmu)],
        [C::new(device.gm, -OMEGA * device.cmu), C::new(0.0, OMEGA * device.cmu)],
    ];
    let mut z = invert(inner);
    z[0][0] += device.rbb;
    invert(z)
}

fn figures_of(device: &HybridPi) -> BTreeMap<String, f64> {
    let y = y_of(device);
    let mut figures: BTreeMap<String, f64> = [
        ("ic", device.ic),
        ("ib", device.ic * device.gpi / device.gm),
        ("vbe", 0.76),
        ("gm", device.gm),
        ("gpi", device.gpi),
        ("gx", 1.0 / device.rbb),
        ("cpi", device.cpi),
        ("cmu", device.cmu),
        ("cbx", 0.0),
        ("csub", 0.0),
        ("feed_re", 1.0 / 47e3),
        ("feed_im", 0.0),
    ]
    .into_iter()
    .map(|(name, value)| (name.to_string(), value))
    .collect();
    for (index, name) in ["y11", "y12", "y21", "y22"].iter().enumerate() {
        let value = y[index / 2][index % 2];
        figures.insert(format!("{name}_re"), value.re);
        figures.insert(format!("{name}_im"), value.im);
    }
    figures
}

fn close(found: f64, wanted: f64) -> bool {
    (found / wanted - 1.0).abs() < 1e-6
}

#[test]
fn measured_hybrid_pi_gives_back_its_elements() {
    let known = q1();
    let point = measured_point(&figures_of(&known), 10).unwrap();
    let device = size::pair(&point);
    assert!(close(device.rbb, known.rbb) && close(device.ib * known.gm, known.ic * known.gpi), "{device:?}");
    let inner = sizing::without_base_resistance(device.measured.unwrap(), device.rbb);
    assert!(close((inner[1][0] - inner[0][1]).re, known.gm), "gm {:?}", inner);
    assert!(close((inner[0][0] + inner[0][1]).re, known.gpi), "gpi {:?}", inner);
    assert!(close((inner[0][0] + inner[0][1]).im / OMEGA, known.cpi), "cpi {:?}", inner);
    assert!(close(-inner[0][1].im / OMEGA, known.cmu), "cmu {:?}", inner);
}

#[test]
fn cascode_of_a_measured_point_is_its_common_base_form() {
    let known = HybridPi { rbb: 1e-6, ..q1() };
    let point = measured_point(&figures_of(&known), 4).unwrap();
    let Collector::Measured { input, forward, .. } = size::cascode(&point) else {
        panic!("the cascode is not measured");
    };
    assert!(close(input.re, known.gm + known.gpi), "{input}");
    assert!(close(input.im / OMEGA, known.cpi), "{input}");
    assert!(close(forward.norm(), known.gm), "{forward}");
}

#[test]
fn a_missing_or_garbled_measurement_is_refused() {
    let mut figures = figures_of(&q1());
    figures.remove("y21_im");
    assert!(measured_point(&figures, 10).unwrap_err().contains("no y21_im"));
    let mut figures = figures_of(&q1());
    figures.insert("gm".into(), f64::NAN);
    assert!(measured_point(&figures, 10).unwrap_err().contains("gm = NaN"));
    for ib in [0.0, -1e-6] {
        let mut figures = figures_of(&q1());
        figures.insert("ib".into(), ib);
        assert!(measured_point(&figures, 10).is_err(), "ib = {ib}");
    }
}

#[test]
fn the_measurement_holds_the_circuits_point() {
    let wanted = Terminals { vbe: 0.76, vce: 1.24, ib: 1.36e-6, ic: 1.1e-3 };
    let at = |ic: f64, vbe: f64| OpPoint { ic, vbe, ..measured_point(&figures_of(&q1()), 10).unwrap() };
    assert!(same_point("Q1", &wanted, &at(1.1e-3, 0.76)).is_ok());
    for factor in [1.0 + 0.9e-4, 1.0 - 0.9e-4] {
        assert!(same_point("Q1", &wanted, &at(1.1e-3 * factor, 0.76)).is_ok(), "{factor}");
    }
    for factor in [1.0 + 1.1e-4, 1.0 - 1.1e-4] {
        assert!(same_point("Q1", &wanted, &at(1.1e-3 * factor, 0.76)).is_err(), "{factor}");
    }
    for offset in [9e-6, -9e-6] {
        assert!(same_point("Q1", &wanted, &at(1.1e-3, 0.76 + offset)).is_ok(), "{offset}");
    }
    for offset in [11e-6, -11e-6] {
        assert!(same_point("Q1", &wanted, &at(1.1e-3, 0.76 + offset)).is_err(), "{offset}");
    }
    assert!(same_point("Q1", &wanted, &at(f64::NAN, 0.76)).is_err());
    assert!(same_point("Q1", &wanted, &at(1.1e-3, f64::NAN)).is_err());
}

// STAGES

fn stage(title: &'static str, rows: Vec<Row>) -> Stage {
    Stage { title, rows, problems: Vec::new() }
}

fn good() -> Vec<Row> {
    vec![row(1.0, 1.0), row(1.049, 1.0), row(0.951, 1.0)]
}

#[test]
fn both_stages_within_five_percent_pass() {
    let line = verdict(&[stage(HYBRID_PI, good()), stage(MEASURED, good())]).unwrap();
    assert!(line.contains("within 5 %"), "{line}");
}

#[test]
fn a_row_just_past_five_percent_fails_either_stage() {
    let mut past = good();
    past.push(row(1.051, 1.0));
    let message = verdict(&[stage(HYBRID_PI, good()), stage(MEASURED, past)]).unwrap_err();
    assert!(message.contains(&format!("{MEASURED}: x off ngspice by more than 5 %")), "{message}");
    assert!(!message.contains(HYBRID_PI), "{message}");
    let mut past = good();
    past.push(row(0.949, 1.0));
    let message = verdict(&[stage(HYBRID_PI, past), stage(MEASURED, good())]).unwrap_err();
    assert!(message.contains(&format!("{HYBRID_PI}: x off ngspice by more than 5 %")), "{message}");
    assert!(!message.contains(MEASURED), "{message}");
}

#[test]
fn a_figure_that_cannot_be_read_fails() {
    let mut unread = good();
    unread.push(row(1.0, f64::NAN));
    let message = verdict(&[stage(HYBRID_PI, good()), stage(MEASURED, unread)]).unwrap_err();
    assert!(message.contains("off ngspice by more than 5 %"), "{message}");
    let mut with_problem = stage(MEASURED, good());
    with_problem.problems.push("the ideal-circuit run printed no rin".into());
    assert!(!with_problem.passes());
    let message = verdict(&[stage(HYBRID_PI, good()), with_problem]).unwrap_err();
    assert!(message.contains("printed no rin; the stage counts as off ngspice by more than 5 %"), "{message}");
}

#[test]
fn a_stage_without_rows_fails() {
    let failed = Stage::failed(MEASURED, "ngspice run op failed".into());
    let message = verdict(&[stage(HYBRID_PI, good()), failed]).unwrap_err();
    assert!(message.contains("ngspice run op failed") && message.contains("off ngspice by more than 5 %"), "{message}");
    let message = verdict(&[stage(HYBRID_PI, Vec::new()), stage(MEASURED, good())]).unwrap_err();
    assert!(message.contains(&format!("{HYBRID_PI}: no rows")), "{message}");
    assert!(verdict(&[]).unwrap_err().contains("off ngspice by more than 5 %"));
}

#[test]
fn report_names_the_branch() {
    let text = report(&stage(MEASURED, good()));
    assert!(text.starts_with(&format!("ideal circuit, {MEASURED}\n")), "{text}");
    assert_eq!(text.matches("| yes |").count(), 3);
    assert!(report(&Stage::failed(HYBRID_PI, "no op".into())).contains("no rows\n\nno op"));
}

// DECKS

fn ideal_bipolar() -> Ideal {
    Ideal { is: 6.7e-17, bf: 818.0, rb: 2.63, tf: 2.05e-12, cjc: 35e-15, ic: 1.11e-3 }
}

fn files() -> (Spec, Design) {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    (Spec::load(&root.join("specs/gnss_l1.toml")).unwrap(), Design::load(&root.join("design/gnss_l1.toml")).unwrap())
}

fn lossless(spec: &Spec, design: &Design) -> Surround {
    Surround {
        frequency: spec.frequency,
        source: spec.source_resistance / 2.0,
        dc_block: Some((spec.dc_block.value, f64::INFINITY)),
        base_inductor_q: None,
        bondwire: Some((1e-9, None)),
        emitter_q: None,
        pad: design.pad_capacitance,
        pad_q: None,
        base_feed: C::new(1.0 / 47e3, 0.0),
        kelvin: T0,
        wiring: (0.0, 0.0),
    }
}

#[test]
fn cascode_deck_puts_q2_over_q1() {
    let (spec, design) = files();
    let around = lossless(&spec, &design);
    let load = Load::Cascode { supply: 2.5, base: 2.0 };
    let deck = ideal_deck(&ideal_bipolar(), &spec, &design, &around, &load, Some((20e-9, 0.8e-9)));
    for line in [
        "Q1 middle pin emitter qideal\n",
        "Q2 collector cascode middle qideal\n",
        "Vcascode cascode 0 2.000000000\n",
        "Vsense supply collector 0\n",
        "Vcc supply 0 2.500000000\n",
        " cjc=3.5e-14 mjc=0 ",
        "print vpin vmiddle ic1 ib1 ic2 ib2\n",
        "let gm_stage = mag(i(Vsense) / v(emf))\n",
    ] {
        assert!(deck.contains(line), "{line}");
    }
    let alone = ideal_deck(&ideal_bipolar(), &spec, &design, &around, &Load::Supply, Some((20e-9, 0.8e-9)));
    assert!(alone.contains("Q1 collector pin emitter qideal\n") && !alone.contains("Q2 "));
}

#[test]
fn measurement_deck_takes_the_device_tables_lines() {
    let at = Terminals { vbe: 0.76, vce: 1.24, ib: 1.36e-6, ic: 1.11e-3 };
    let deck = measurement_deck(&ideal_bipolar(), "Q2", &at, 47e3, 1.575e9);
    assert!(deck.contains(&device::small_signal(1.575e9)));
    assert!(deck.contains("Vcollector collector 0 1.240000000\n"));
    assert!(deck.contains(&format!("Vbias vbias 0 {:.9}\n", 0.76 + 1.36e-6 * 47e3)));
    assert!(deck.contains("Qdevice device_c device_b 0 qideal\n"));
    assert!(deck.contains("Vdrive_b device_b base dc 0 ac 1\n") && deck.contains("Vdrive_c device_c collector dc 0 ac 0\n"));
    assert!(!deck.contains(" m="));
}

#[test]
fn five_percent_either_way() {
    assert!(row(1.049, 1.0).passes());
    assert!(!row(1.051, 1.0).passes());
    assert!(row(0.951, 1.0).passes());
    assert!(!row(0.949, 1.0).passes());
}

#[test]
fn a_missing_value_never_passes() {
    assert!(!row(f64::NAN, 1.0).passes());
    assert!(!row(1.0, f64::NAN).passes());
    assert!(!row(1.0, 0.0).passes());
}

#[test]
fn table_marks_each_miss() {
    let text = table(&[row(1.0, 1.0), row(2.0, 1.0)]);
    assert_eq!(text.matches("| yes |").count(), 1);
    assert_eq!(text.matches("| NO |").count(), 1);
}
