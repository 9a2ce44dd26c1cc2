use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::{Path, PathBuf};

use num_complex::Complex64 as C;

use crate::design::Design;
use crate::device::{self, Grid, OpPoint};
use crate::kit::{self, Corner, Kit};
use crate::ngspice::{self, Outcome, Run};
use crate::network::T0;
use crate::schematic;
use crate::size::{self, base_feed, held_current, Voltages};
use crate::sizing::{self, decibels, Collector, Device, Match, Surround};
use crate::spec::Spec;
use crate::units::spice;

pub const TOLERANCE: f64 = 0.05;
/// Where the resonance is sought, as multiples of the centre frequency.
const RESONANCE_RANGE: (f64, f64) = (0.5, 2.0);
const THERMAL_VOLTAGE_PER_KELVIN: f64 = 8.617_333_262e-5;
const SPICEINIT: &str = "set num_threads=1\n";
/// How closely a measurement deck must hold the operating point of the ideal circuit.
const SAME_CURRENT: f64 = 1e-4; // relative, IC
const SAME_VOLTAGE: f64 = 10e-6; // V, VBE

pub const HYBRID_PI: &str = "hybrid-pi branch (measured: None, Collector::Short)";
pub const MEASURED: &str = "measured branch (Y parameters from ngspice, Collector::Measured common-base cascode)";

pub struct Options {
    pub spec: PathBuf,
    pub design: PathBuf,
    pub limits: PathBuf,
    pub cache: PathBuf,
    pub work: PathBuf,
    pub build: PathBuf,
    pub benches: PathBuf,
}

/// One quantity of the sizing against ngspice, with the first-order form beside it.
pub struct Row {
    pub name: &'static str,
    pub unit: &'static str,
    pub predicted: f64,
    pub simulated: f64,
    pub first_order: f64,
}

impl Row {
    pub fn error(&self) -> f64 {
        self.predicted / self.simulated - 1.0
    }

    pub fn first_order_error(&self) -> f64 {
        self.first_order / self.simulated - 1.0
    }

    /// A value that is not a number (a resonance not found, say) never passes.
    pub fn passes(&self) -> bool {
        self.error().abs() <= TOLERANCE
    }
}

/// The rows of one stage, and what kept it from comparing where something did.
pub struct Stage {
    pub title: &'static str,
    pub rows: Vec<Row>,
    pub problems: Vec<String>,
}

impl Stage {
    fn failed(title: &'static str, problem: String) -> Stage {
        Stage { title, rows: Vec::new(), problems: vec![problem] }
    }

    pub fn passes(&self) -> bool {
        !self.rows.is_empty() && self.problems.is_empty() && self.rows.iter().all(Row::passes)
    }
}

/// The plain bipolar of the ideal circuit: only IS, BF, RB, TF and a constant CJC, so that
/// Cbe = TF gm and its noise is shot noise and the thermal noise of RB.
#[derive(Clone, Copy, Debug)]
pub struct Ideal {
    pub is: f64,
    pub bf: f64,
    pub rb: f64,
    pub tf: f64,
    pub cjc: f64,
    pub ic: f64,
}

/// What the collector of Q1 sees in the ideal circuit.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Load {
    /// The supply, through the sense source.
    Supply,
    /// Q2, a second qideal with its base on a source of `base` volts and its collector
    /// through the sense source to a supply of `supply` volts.
    Cascode { supply: f64, base: f64 },
}

/// Terminal values of one transistor in the operating point of the ideal circuit.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Terminals {
    pub vbe: f64,
    pub vce: f64,
    pub ib: f64,
    pub ic: f64,
}

fn model(ideal: &Ideal) -> String {
    // tnom at the circuit's temperature, so that IS means what it says at T0
    format!(
        ".model qideal npn is={:e} bf={:e} rb={:e} tf={:e} cjc={:e} mjc=0 tnom={:.2}\n.temp {:.2}\n",
        ideal.is,
        ideal.bf,
        ideal.rb,
        ideal.tf,
        ideal.cjc,
        T0 - 273.15,
        T0 - 273.15
    )
}

/// The ideal circuit of one half. Without `matched` it runs the operating point alone.
pub fn ideal_deck(
    ideal: &Ideal,
    spec: &Spec,
    design: &Design,
    surround: &Surround,
    load: &Load,
    matched: Option<(f64, f64)>,
) -> String {
    let (base, emitter) = matched.unwrap_or((20e-9, 0.5e-9));
    let vt = THERMAL_VOLTAGE_PER_KELVIN * T0;
    let ib = ideal.ic / ideal.bf;
    let feed_ohms = 1.0 / surround.base_feed.re;
    let vbias = vt * (ideal.ic / ideal.is).ln() + ib * (feed_ohms + ideal.rb);
    let bondwire = spec.bondwire_per_meter * spec.input_bondwire_length;
    let f0 = spec.frequency;
    let mut deck = String::new();
    let _ = writeln!(deck, "ideal input stage of one half");
    deck += &model(ideal);
    let _ = writeln!(deck, "Vemf emf 0 dc 0 ac 1");
    let _ = writeln!(deck, "Rsrc emf port {}", spice(surround.source));
    let _ = writeln!(deck, "Cdc port block {}", spice(spec.dc_block.value));
    let _ = writeln!(deck, "Lb block wire {}", spice(base));
    let _ = writeln!(deck, "Lw wire pin {}", spice(bondwire));
    let _ = writeln!(deck, "Cp pin 0 {}", spice(design.pad_capacitance));
    let _ = writeln!(deck, "Rb pin vbias {}", spice(feed_ohms));
    let _ = writeln!(deck, "Vbias vbias 0 {vbias:.9}");
    match load {
        Load::Supply => {
            let _ = writeln!(deck, "Q1 collector pin emitter qideal");
            let _ = writeln!(deck, "Le emitter 0 {}", spice(emitter));
            let _ = writeln!(deck, "Vsense supply collector 0");
            let _ = writeln!(deck, "Vcc supply 0 1.5");
        }
        Load::Cascode { supply, base } => {
            let _ = writeln!(deck, "Q1 middle pin emitter qideal");
            let _ = writeln!(deck, "Le emitter 0 {}", spice(emitter));
            let _ = writeln!(deck, "Q2 collector cascode middle qideal");
            let _ = writeln!(deck, "Vcascode cascode 0 {base:.9}");
            let _ = writeln!(deck, "Vsense supply collector 0");
            let _ = writeln!(deck, "Vcc supply 0 {supply:.9}");
        }
    }
    let _ = writeln!(deck, "Hout out 0 Vsense 1");
    let _ = writeln!(deck, ".control");
    let _ = writeln!(deck, "op");
    for (name, parameter) in [("ic", "ic"), ("ib", "ib"), ("gm", "gm"), ("gpi", "gpi"), ("cpi", "cpi")] {
        let _ = writeln!(deck, "let {name} = @q1[{parameter}]");
        let _ = writeln!(deck, "echo \"{name} = $&{name}\"");
    }
    if let Load::Cascode { .. } = load {
        let _ = writeln!(deck, "let vpin = v(pin)\nlet vmiddle = v(middle)");
        let _ = writeln!(deck, "let ic1 = @q1[ic]\nlet ib1 = @q1[ib]\nlet ic2 = @q2[ic]\nlet ib2 = @q2[ib]");
        let _ = writeln!(deck, "print vpin vmiddle ic1 ib1 ic2 ib2");
    }
    if matched.is_none() {
        let _ = writeln!(deck, ".endc");
        let _ = writeln!(deck, ".end");
        return deck;
    }
    let _ = writeln!(deck, "ac lin 1 {f0:e} {f0:e}");
    let _ = writeln!(deck, "let zin = v(port) * {} / (v(emf) - v(port))", surround.source);
    let _ = writeln!(deck, "let rin = real(zin)");
    let _ = writeln!(deck, "let xin = imag(zin)");
    let _ = writeln!(deck, "let gm_stage = mag(i(Vsense) / v(emf))");
    for name in ["rin", "xin", "gm_stage"] {
        let _ = writeln!(deck, "echo \"{name} = $&{name}\"");
    }
    let _ = writeln!(deck, "ac lin 6001 {:e} {:e}", RESONANCE_RANGE.0 * f0, RESONANCE_RANGE.1 * f0);
    let _ = writeln!(deck, "let x = imag(v(port) * {} / (v(emf) - v(port)))", surround.source);
    let _ = writeln!(deck, "meas ac fres when x=0 cross=1");
    let _ = writeln!(deck, "echo \"fres = $&fres\"");
    let _ = writeln!(deck, "noise v(out) Vemf lin 1 {f0:e} {f0:e} 1");
    let _ = writeln!(deck, "let nf = onoise_spectrum^2 / onoise_rsrc^2");
    let _ = writeln!(deck, "echo \"noise_factor = $&nf\"");
    let _ = writeln!(deck, ".endc");
    let _ = writeln!(deck, ".end");
    deck
}

/// One qideal in common emitter with the measurement lines of the device table, its collector
/// held at `at.vce` and its base fed through `feed` ohms from a source that puts it at `at.vbe`.
pub fn measurement_deck(ideal: &Ideal, name: &str, at: &Terminals, feed: f64, frequency: f64) -> String {
    let mut deck = format!("ideal bipolar {name} at VBE = {:.6} V, VCE = {:.6} V\n", at.vbe, at.vce);
    deck += &model(ideal);
    let _ = writeln!(deck, "Vcollector collector 0 {:.9}", at.vce);
    let _ = writeln!(deck, "Vdrive_c device_c collector dc 0 ac 0");
    let _ = writeln!(deck, "Vdrive_b device_b base dc 0 ac 1");
    let _ = writeln!(deck, "Qdevice device_c device_b 0 qideal");
    let _ = writeln!(deck, "Rfeed vbias base {}", spice(feed));
    let _ = writeln!(deck, "Vbias vbias 0 {:.9}", at.vbe + at.ib * feed);
    deck += ".control\nop\nlet ic = -i(Vcollector)\nlet vbe = v(device_b)\n";
    let names = ["gm", "gpi", "gx", "cpi", "cmu", "cbx", "csub", "ib"];
    for parameter in names {
        let _ = writeln!(deck, "let {parameter} = @qdevice[{parameter}]");
    }
    let _ = writeln!(deck, "print ic vbe {}", names.join(" "));
    deck += &device::small_signal(frequency);
    deck += ".endc\n.end\n";
    deck
}

/// The figures of a measurement run as a point of the device table: one instance, with
/// the names of the plain bipolar in place of those of npn13G2.
pub fn measured_point(figures: &BTreeMap<String, f64>, nx: u32) -> Result<OpPoint, String> {
    let value = |name: &str| match figures.get(name) {
        Some(value) if value.is_finite() => Ok(*value),
        Some(value) => Err(format!("the measurement run printed {name} = {value}")),
        None => Err(format!("the measurement run printed no {name}")),
    };
    let ic = value("ic")?;
    let beta = ic / value("ib")?;
    if !(beta.is_finite() && beta > 0.0) {
        return Err(format!("the measurement run gives a current gain of {beta}"));
    }
    let pair = |name: &str| -> Result<[f64; 2], String> { Ok([value(&format!("{name}_re"))?, value(&format!("{name}_im"))?]) };
    Ok(OpPoint {
        nx,
        instances: 1,
        current: ic,
        ic,
        vbe: value("vbe")?,
        gm: value("gm")?,
        gpi: value("gpi")?,
        gx: value("gx")?,
        cbe: value("cpi")?,
        cbc: value("cmu")?,
        cbep: value("cbx")?,
        cbcp: value("csub")?,
        beta,
        y: [pair("y11")?, pair("y12")?, pair("y21")?, pair("y22")?],
        feed: pair("feed")?,
    })
}

/// The measurement deck of `name` must hold the point that the ideal circuit has.
pub fn same_point(name: &str, wanted: &Terminals, measured: &OpPoint) -> Result<(), String> {
    let current = (measured.ic / wanted.ic - 1.0).abs();
    let voltage = (measured.vbe - wanted.vbe).abs();
    if current <= SAME_CURRENT && voltage <= SAME_VOLTAGE {
        return Ok(());
    }
    Err(format!(
        "the measurement deck of {name} holds IC = {:.6} mA at VBE = {:.7} V, not the {:.6} mA at {:.7} V of the ideal circuit",
        measured.ic * 1e3,
        measured.vbe,
        wanted.ic * 1e3,
        wanted.vbe
    ))
}

fn figure(figures: &BTreeMap<String, f64>, name: &str) -> Result<f64, String> {
    figures
        .get(name)
        .copied()
        .ok_or_else(|| format!("the ideal-circuit run printed no {name}"))
}

/// A figure of the sized run, or NaN with the reason, so that its row fails.
fn read(outcome: &Outcome, name: &str, problems: &mut Vec<String>) -> f64 {
    outcome.figures.get(name).copied().unwrap_or_else(|| {
        problems.push(format!("the ideal-circuit run printed no {name} (log {})", outcome.log.display()));
        f64::NAN
    })
}

fn run(name: &str, deck: String, work: &Path) -> Result<Outcome, String> {
    let mut outcomes = ngspice::run_all(vec![Run { name: name.into(), deck }], work, SPICEINIT, &mut |_, _| {})
        .map_err(|error| error.to_string())?;
    outcomes.pop().ok_or_else(|| format!("the ideal-circuit run {name} gave no outcome"))
}

struct Setup {
    spec: Spec,
    design: Design,
    tt: Corner,
    ideal: Ideal,
    lossless: Surround,
    feed_ohms: f64,
    collector_voltage: f64,
    ideal_vbe: f64,
    work: PathBuf,
}

/// The equations of the sizing against ngspice on the ideal lumped circuit, through both
/// branches of the device: the hybrid-pi and the measured Y parameters.
pub fn ideal(options: &Options, print: &mut dyn FnMut(&str)) -> Result<Vec<Stage>, String> {
    let spec = Spec::load(&options.spec).map_err(|error| error.to_string())?;
    let design = Design::load(&options.design).map_err(|error| error.to_string())?;
    let corners = kit::corners(&options.limits).map_err(|error| error.to_string())?;
    let tt = corners
        .iter()
        .find(|corner| corner.name == "tt")
        .ok_or("the limits file has no corner tt")?
        .clone();
    let kit = Kit::locate().map_err(|error| error.to_string())?;

    // DEVICE OF THE DESIGN
    let (held, point) = design_point(&spec, &design, &tt, &kit, &options.cache, &options.work, print)?;
    let point = &point;
    print(&format!("Q1 at {:.3} V of VCE at tt, as the sizing holds it", held.first));
    let feed = base_feed(&spec);
    let feed_runs = device::rppd(&kit, std::slice::from_ref(&tt), feed.w, &[feed.l], &options.work.join("rppd"))
        .map_err(|error| error.to_string())?;
    let base_feed_ohms = feed_runs[0].2 * feed.segments as f64;

    // IDEAL BIPOLAR AT THE DESIGN'S OPERATING POINT
    let instances = design.input_instances as f64;
    let vt = THERMAL_VOLTAGE_PER_KELVIN * T0;
    let ideal = Ideal {
        is: point.ic / (point.vbe / vt).exp(),
        bf: point.beta,
        rb: 1.0 / (point.gx * instances),
        tf: point.cbe / point.gm,
        cjc: 0.0,
        ic: point.ic,
    };
    print(&format!(
        "ideal bipolar from the design's operating point: IS = {:.3e} A, BF = {:.0}, RB = {:.2} ohm, TF = {:.3} ps",
        ideal.is,
        ideal.bf,
        ideal.rb,
        ideal.tf * 1e12
    ));
    // The lossless circuit reaches a smaller real part than the design's network, so the
    // equations are proved at the Rin of a 1:1 balun and not at the design's.
    let lossless = Surround {
        frequency: spec.frequency,
        source: spec.source_resistance / 2.0,
        dc_block: Some((spec.dc_block.value, f64::INFINITY)),
        base_inductor_q: None,
        bondwire: Some((spec.bondwire_per_meter * spec.input_bondwire_length, None)),
        emitter_q: None,
        pad: design.pad_capacitance,
        pad_q: None,
        base_feed: num_complex::Complex64::new(1.0 / base_feed_ohms, 0.0),
        kelvin: T0,
        wiring: (0.0, 0.0),
    };
    let cjc = (point.cbc + point.cbep) * instances;
    let setup = Setup {
        spec,
        design,
        tt,
        ideal,
        lossless,
        feed_ohms: base_feed_ohms,
        collector_voltage: held.first,
        ideal_vbe: point.vbe,
        work: options.work.clone(),
    };

    print(&format!("stage 1, {HYBRID_PI}"));
    let hybrid = hybrid_pi(&setup, print).unwrap_or_else(|problem| Stage::failed(HYBRID_PI, problem));
    print(&format!("stage 2, {MEASURED}"));
    let measured = measured(&setup, cjc, print).unwrap_or_else(|problem| Stage::failed(MEASURED, problem));
    Ok(vec![hybrid, measured])
}

/// Q1 alone with its collector on the supply, as the hybrid-pi of its operating point.
fn hybrid_pi(setup: &Setup, print: &mut dyn FnMut(&str)) -> Result<Stage, String> {
    let work = setup.work.join("ideal");
    let deck = ideal_deck(&setup.ideal, &setup.spec, &setup.design, &setup.lossless, &Load::Supply, None);
    let probe = run("op", deck, &work)?;
    let op = &probe.figures;
    let device = Device {
        gm: figure(op, "gm")?,
        gpi: figure(op, "gpi")?,
        rbb: setup.ideal.rb,
        cpi: figure(op, "cpi")?,
        cmu: 0.0,
        ccs: 0.0,
        ic: figure(op, "ic")?,
        ib: figure(op, "ib")?,
        measured: None,
    };
    compare(setup, HYBRID_PI, &setup.ideal, &device, &Collector::Short, &Load::Supply, &work, print)
}

/// Q1 under the cascode Q2, each measured in ngspice as the device table measures npn13G2, at
/// the operating point of the ideal circuit, and converted as the sizing converts the table.
fn measured(setup: &Setup, cjc: f64, print: &mut dyn FnMut(&str)) -> Result<Stage, String> {
    let work = setup.work.join("ideal_measured");
    // A constant Cbc (MJC = 0) gives both transistors a y12 and Q1 a Miller path through
    // Q2, which the hybrid-pi stage, with its collector on the supply, never exercises.
    let ideal = Ideal { cjc, ..setup.ideal };
    let supply = setup.tt.vdd;
    // the ideal Q2 carries Q1's current with Q1's VBE, so this puts Q1 at the held VCE
    let cascode_base = setup.collector_voltage + setup.ideal_vbe;
    let load = Load::Cascode { supply, base: cascode_base };

    // OPERATING POINT OF THE IDEAL CASCODE CIRCUIT
    let deck = ideal_deck(&ideal, &setup.spec, &setup.design, &setup.lossless, &load, None);
    let probe = run("op", deck, &work)?;
    let op = &probe.figures;
    let middle = figure(op, "vmiddle")?;
    let input_at = Terminals { vbe: figure(op, "vpin")?, vce: middle, ib: figure(op, "ib1")?, ic: figure(op, "ic1")? };
    let cascode_at = Terminals {
        vbe: cascode_base - middle,
        vce: supply - middle,
        ib: figure(op, "ib2")?,
        ic: figure(op, "ic2")?,
    };
    print(&format!(
        "  ideal cascode circuit at VDD = {supply:.3} V, VCAS = {cascode_base:.3} V, CJC = {:.2} fF: \
         Q1 VBE = {:.4} V, VCE = {:.4} V, IC = {:.4} mA; Q2 VBE = {:.4} V, VCE = {:.4} V, IC = {:.4} mA",
        cjc * 1e15,
        input_at.vbe,
        input_at.vce,
        input_at.ic * 1e3,
        cascode_at.vbe,
        cascode_at.vce,
        cascode_at.ic * 1e3
    ));

    // Y PARAMETERS AS THE DEVICE TABLE TAKES THEM
    let frequency = setup.spec.frequency;
    let runs = vec![
        Run { name: "input_y".into(), deck: measurement_deck(&ideal, "Q1", &input_at, setup.feed_ohms, frequency) },
        Run { name: "cascode_y".into(), deck: measurement_deck(&ideal, "Q2", &cascode_at, setup.feed_ohms, frequency) },
    ];
    let outcomes = ngspice::run_all(runs, &work, SPICEINIT, &mut |_, _| {}).map_err(|error| error.to_string())?;
    let [input_run, cascode_run] = &outcomes[..] else {
        return Err("the measurement runs of the ideal circuit gave no outcome".into());
    };
    let point_of = |outcome: &Outcome, nx: u32| {
        measured_point(&outcome.figures, nx).map_err(|error| format!("{error} (log {})", outcome.log.display()))
    };
    let input = point_of(input_run, setup.design.input_nx)?;
    let upper = point_of(cascode_run, setup.design.cascode_nx)?;
    same_point("Q1", &input_at, &input)?;
    same_point("Q2", &cascode_at, &upper)?;

    // CONVERSION OF THE SIZING
    let device = size::pair(&input);
    let collector = size::cascode(&upper);
    if let Collector::Measured { input: admittance, forward, .. } = collector {
        print(&format!(
            "  Q1 gm = {:.2} mS, rbb = {:.2} ohm, Cbe = {:.2} fF, Cbc = {:.2} fF; Q2 in common base: \
             input {:.2} {:+.2}j mS, forward {:.2} mS",
            device.gm * 1e3,
            device.rbb,
            device.cpi * 1e15,
            device.cmu * 1e15,
            admittance.re * 1e3,
            admittance.im * 1e3,
            forward.norm() * 1e3
        ));
    }
    compare(setup, MEASURED, &ideal, &device, &collector, &load, &work, print)
}

/// Sizes the ideal circuit with `device` and `collector`, runs AC and noise on it at the
/// solved inductances, and gives the rows of the comparison.
#[allow(clippy::too_many_arguments)]
fn compare(
    setup: &Setup,
    title: &'static str,
    ideal: &Ideal,
    device: &Device,
    collector: &Collector,
    load: &Load,
    work: &Path,
    print: &mut dyn FnMut(&str),
) -> Result<Stage, String> {
    let spec = &setup.spec;
    let surround = &setup.lossless;
    let mut problems = Vec::new();
    let matched = match sizing::solve_match(device, collector, surround, surround.source) {
        Ok(matched) => {
            print(&format!(
                "  sized on the ideal circuit: Le = {:.3} nH, Lb = {:.3} nH, IC = {:.3} mA",
                matched.emitter * 1e9,
                matched.base * 1e9,
                device.ic * 1e3
            ));
            matched
        }
        Err(error) => {
            // compare the equations at the design's inductances, so that the check still
            // says how far they are from ngspice
            let fallback = Match {
                base: setup.design.base_inductor,
                emitter: setup.design.emitter_bondwire_length * spec.bondwire_per_meter,
            };
            print(&format!(
                "  the sizing found no match on the ideal circuit ({error}); comparing at the design's Lb = {:.3} nH and Le = {:.3} nH",
                fallback.base * 1e9,
                fallback.emitter * 1e9
            ));
            problems.push(format!("the sizing found no match ({error}), so the rows are taken at the design's inductances"));
            fallback
        }
    };
    let result = sizing::performance(device, collector, surround, &matched);
    let first = sizing::first_order(device, collector, surround, surround.source, &matched, spec.source_resistance);
    let predicted_resonance = sizing::resonance(
        device,
        collector,
        surround,
        &matched,
        RESONANCE_RANGE.0 * spec.frequency,
        RESONANCE_RANGE.1 * spec.frequency,
    )
    .unwrap_or(f64::NAN);

    // AC AND NOISE OF THE SAME IDEAL CIRCUIT
    let deck = ideal_deck(ideal, spec, &setup.design, surround, load, Some((matched.base, matched.emitter)));
    let sized = run("sized", deck, work)?;
    let bondwire = spec.bondwire_per_meter * spec.input_bondwire_length;
    let rin = read(&sized, "rin", &mut problems);
    let gm_stage = read(&sized, "gm_stage", &mut problems);
    let noise_factor = read(&sized, "noise_factor", &mut problems);
    let fres = read(&sized, "fres", &mut problems);
    let first_fres = spec.frequency * ((matched.base + bondwire) / first.base_total.max(1e-15)).sqrt();
    let rows = vec![
        Row { name: "resonance", unit: "GHz", predicted: predicted_resonance / 1e9, simulated: fres / 1e9, first_order: first_fres / 1e9 },
        Row { name: "Rin", unit: "ohm", predicted: result.input.re, simulated: rin, first_order: first.input_resistance },
        Row {
            name: "Gm",
            unit: "mS",
            predicted: result.transconductance.norm() * 1e3,
            simulated: gm_stage * 1e3,
            first_order: first.transconductance * 1e3,
        },
        Row {
            name: "NF",
            unit: "dB",
            predicted: decibels(result.noise_factor),
            simulated: decibels(noise_factor),
            first_order: decibels(first.noise_factor),
        },
        Row {
            name: "balun ratio",
            unit: "",
            predicted: (2.0 * result.input.re / spec.source_resistance).sqrt(),
            simulated: (2.0 * rin / spec.source_resistance).sqrt(),
            first_order: first.balun_ratio,
        },
    ];
    Ok(Stage { title, rows, problems })
}

/// The collector voltages that step 2 of the sizing holds at tt, and the device table's point of
/// the design there.
fn design_point(
    spec: &Spec,
    design: &Design,
    tt: &Corner,
    kit: &Kit,
    cache: &Path,
    work: &Path,
    print: &mut dyn FnMut(&str),
) -> Result<(Voltages, OpPoint), String> {
    let divider = (spec.bias.cascode_upper, spec.bias.cascode_lower);
    let held = device::cascode_base(kit, std::slice::from_ref(tt), &[held_current(spec)], divider, spec.carried.cascode_nx, &work.join("cascode"))
        .map_err(|error| error.to_string())?;
    let held = Voltages::new(tt.vdd, held[0]);
    let grid = Grid {
        nx: vec![design.input_nx],
        instances: vec![design.input_instances],
        currents: vec![design.collector_current],
        collector_voltage: held.first,
        base_feed: base_feed(spec),
        replica_nx: design.replica_nx,
        frequency: spec.frequency,
        corner: tt.clone(),
    };
    let mut log = |line: &str| print(&format!("  {line}"));
    let points = device::table(&grid, kit, cache, &work.join("device"), &mut log).map_err(|error| error.to_string())?;
    let point = points.into_iter().next().ok_or("the device table is empty")?;
    Ok((held, point))
}

/// The title and table of one stage, with what kept it from comparing.
pub fn report(stage: &Stage) -> String {
    let mut text = format!("ideal circuit, {}\n\n", stage.title);
    if stage.rows.is_empty() {
        text += "no rows\n";
    } else {
        text += &table(&stage.rows);
    }
    for problem in &stage.problems {
        let _ = writeln!(text, "\n{problem}");
    }
    text
}

/// Passes where every stage has rows, each within 5 %, and nothing kept a stage from
/// comparing. Every failure line carries the words that the fault no_pad_cap of signoff seeks.
pub fn verdict(stages: &[Stage]) -> Result<String, String> {
    let mut failures = Vec::new();
    if stages.is_empty() {
        failures.push("ideal circuit: no stage ran, which counts as off ngspice by more than 5 %".to_string());
    }
    for stage in stages {
        for problem in &stage.problems {
            failures.push(format!("ideal circuit, {}: {problem}; the stage counts as off ngspice by more than 5 %", stage.title));
        }
        if stage.rows.is_empty() && stage.problems.is_empty() {
            failures.push(format!("ideal circuit, {}: no rows, which counts as off ngspice by more than 5 %", stage.title));
        }
        let misses: Vec<&str> = stage.rows.iter().filter(|row| !row.passes()).map(|row| row.name).collect();
        if !misses.is_empty() {
            failures.push(format!("ideal circuit, {}: {} off ngspice by more than 5 %", stage.title, misses.join(", ")));
        }
    }
    if failures.is_empty() {
        Ok(format!("ideal circuit: every quantity of the {} stages within 5 % of ngspice", stages.len()))
    } else {
        Err(failures.join("\n"))
    }
}

pub fn table(rows: &[Row]) -> String {
    let mut text = String::new();
    let _ = writeln!(
        text,
        "| quantity | unit | sizing | ngspice | difference | first order | difference | within 5 % |"
    );
    let _ = writeln!(text, "|---|---|---|---|---|---|---|---|");
    for row in rows {
        let _ = writeln!(
            text,
            "| {} | {} | {:.4} | {:.4} | {:+.2} % | {:.4} | {:+.2} % | {} |",
            row.name,
            row.unit,
            row.predicted,
            row.simulated,
            row.error() * 100.0,
            row.first_order,
            row.first_order_error() * 100.0,
            if row.passes() { "yes" } else { "NO" }
        );
    }
    text
}

// CORNERS

const CORNER_BENCHES: [&str; 3] = ["op", "sp", "noise"];

/// The sp bench keeps S11 as a complex vector and prints only its magnitude. print gives
/// the digits of numdgt, where echo gives six.
const REFLECTION_LINES: &str = "let s11_re = real(s11)\nlet s11_im = imag(s11)\nprint s11_re s11_im\n";

/// The figures of the sign-off report that the corner check reads, with their units there.
const HELD: [(&str, &str); 5] = [("idd", "mA"), ("vce_max", "V"), ("s11", "dB"), ("gain", "dB"), ("nf", "dB")];
const VALUES_HEADER: &str = "row,where,value,unit,netlist";
pub const SIGNOFF: &str = "build/signoff/lna";

/// One corner of the design in the units of its table.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Figures {
    pub ic: f64,         // mA
    pub first: f64,      // V, VCE of Q1
    pub second: f64,     // V, VCE of Q2
    pub largest: f64,    // V, largest VCE
    pub supply: f64,     // mA
    pub input: C,        // ohm, each half
    pub reflection: f64, // dB
    pub gain: f64,       // dB
    pub noise: f64,      // dB
}

/// The first-order forms at one corner. The gain is that of the first-order Gm into the load.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct FirstOrderForms {
    pub resistance: f64, // ohm
    pub gain: f64,       // dB
    pub noise: f64,      // dB
}

#[derive(Clone, Debug, PartialEq)]
pub struct Predicted {
    pub figures: Figures,
    pub first_order: FirstOrderForms,
    pub scale: f64,
    pub held: Voltages,
    pub load: f64, // ohm, RL
}

/// The figures of the sign-off run on the extracted netlist that it holds at every corner.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Held {
    pub supply: f64,
    pub largest: f64,
    pub reflection: f64,
    pub gain: f64,
    pub noise: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Extracted {
    pub run: String,
    pub corners: BTreeMap<String, Held>,
}

/// Impedance of one half from the reflection at the balun's primary.
pub fn half_impedance(reflection: C, reference: f64, balun: f64) -> C {
    reference * (1.0 + reflection) / (1.0 - reflection) * balun * balun / 2.0
}

/// S11 in dB of one half of impedance `input` behind the balun.
pub fn reflection_db(input: C, reference: f64, balun: f64) -> f64 {
    let half = reference * balun * balun / 2.0;
    20.0 * ((input - half) / (input + half)).norm().log10()
}

fn printed(outcome: &Outcome, name: &str) -> Result<f64, String> {
    outcome
        .figures
        .get(name)
        .copied()
        .ok_or_else(|| format!("ngspice run {} printed no {name} (log {})", outcome.name, outcome.log.display()))
}

/// The op, sp and noise benches of `benches` at every corner on the emitted schematic in
/// `build`, each in a folder of its own under `work`, read back as the figures of each corner.
pub fn simulate(
    kit: &Kit,
    corners: &[Corner],
    benches: &Path,
    build: &Path,
    work: &Path,
    reference: f64,
    balun: f64,
) -> Result<Vec<Figures>, String> {
    let mut runs = Vec::new();
    for bench in CORNER_BENCHES {
        let file = benches.join(format!("{bench}.sp"));
        let text = std::fs::read_to_string(&file).map_err(|error| format!("{}: {error}", file.display()))?;
        for corner in corners {
            let mut deck = schematic::deck(&text, kit, corner, build).map_err(|error| format!("{}: {error}", file.display()))?;
            if bench == "sp" {
                deck = schematic::with_control_lines(&deck, REFLECTION_LINES).map_err(|error| format!("{}: {error}", file.display()))?;
            }
            runs.push(Run { name: format!("{bench}_{}", corner.name), deck });
        }
    }
    let count = runs.len();
    let outcomes = ngspice::run_all(runs, work, &kit.spiceinit(), &mut |_, _| {}).map_err(|error| error.to_string())?;
    if outcomes.len() != count {
        return Err(format!("{} of the {count} bench runs gave an outcome", outcomes.len()));
    }
    let mut found = Vec::new();
    for index in 0..corners.len() {
        let run = |bench: usize| &outcomes[bench * corners.len() + index];
        let (op, sp, noise) = (run(0), run(1), run(2));
        let reflection = C::new(printed(sp, "s11_re")?, printed(sp, "s11_im")?);
        found.push(Figures {
            ic: printed(op, "ic_q1_ma")?,
            first: printed(op, "vce_q1_v")?,
            second: printed(op, "vce_q2_v")?,
            largest: printed(op, "vce_max_v")?,
            supply: printed(op, "idd_ma")?,
            input: half_impedance(reflection, reference, balun),
            reflection: printed(sp, "s11_db")?,
            gain: printed(sp, "gain_db")?,
            noise: printed(noise, "nf_db")?,
        });
    }
    Ok(found)
}

/// The larger VCE of Q1 and Q2; a value that is not a number stops the pick.
pub fn largest_collector_voltage(corner: &str, first: f64, second: f64) -> Result<f64, String> {
    let place = |device: &&str| size::Place { corner: corner.to_string(), candidate: format!("VCE of {device}") };
    size::greatest_by([(first, "Q1"), (second, "Q2")], "the largest VCE", place).map(|(value, _)| value)
}

/// The sizing's figures of the design at every corner: the device table at the design's
/// reference times the corner's PTAT scale and at the VCE that step 2 holds there, solved on the
/// lumped network with the design's Lb and Le.
pub fn predict(
    options: &Options,
    spec: &Spec,
    design: &Design,
    kit: &Kit,
    corners: &[Corner],
    typical: usize,
) -> Result<Vec<Predicted>, String> {
    let work = options.work.join("corners");

    // PTAT SCALE AND HELD COLLECTOR VOLTAGES
    let scale = size::ptat_scales(kit, spec, corners, typical, &work.join("ptat_scale"))?;
    let held = size::held_voltages(kit, spec, corners, &scale.scales, &work.join("cascode_base"))?;

    // DEVICE TABLES, ONE CORNER A THREAD
    let tables: Vec<Result<(OpPoint, OpPoint), String>> = std::thread::scope(|scope| {
        let handles: Vec<_> = corners
            .iter()
            .zip(&scale.scales)
            .zip(&held)
            .map(|((corner, factor), voltages)| {
                let folder = work.join("device").join(&corner.name);
                scope.spawn(move || design_points(spec, design, kit, corner, *factor, voltages, &options.cache, &folder))
            })
            .collect();
        handles
            .into_iter()
            .map(|handle| handle.join().unwrap_or_else(|_| Err("a device-table thread panicked".into())))
            .collect()
    });
    let points = tables.into_iter().collect::<Result<Vec<_>, _>>()?;

    // RL AND THE CASCODE BASE AT THE PREDICTED IC1
    let loads = device::rppd(kit, corners, design.load.w, &[design.load.l], &work.join("load")).map_err(|error| error.to_string())?;
    let currents: Vec<f64> = points.iter().map(|(input, _)| input.ic).collect();
    let divider = (spec.bias.cascode_upper, spec.bias.cascode_lower);
    let own = device::cascode_base(kit, corners, &currents, divider, spec.carried.cascode_nx, &work.join("own"))
        .map_err(|error| error.to_string())?;

    // LUMPED NETWORK
    let matched = Match { base: design.base_inductor, emitter: design.emitter_bondwire_length * spec.bondwire_per_meter };
    let reference = spec.source_resistance;
    let mut predicted = Vec::new();
    for (index, corner) in corners.iter().enumerate() {
        let (input, upper) = &points[index];
        let load = loads[index].2;
        let device = size::pair(input);
        let collector = size::cascode(upper);
        let around = size::surround(spec, design.pad_capacitance, input, size::kelvin(corner), design.input_resistance(reference));
        let result = sizing::performance(&device, &collector, &around, &matched);
        let first = sizing::first_order(&device, &collector, &around, around.source, &matched, reference);
        let vce1 = own[index].mid;
        // Q2 carries IC1, and the supply at the die is taken as VDD
        let vce2 = corner.vdd - input.ic * load - vce1;
        predicted.push(Predicted {
            figures: Figures {
                ic: input.ic * 1e3,
                first: vce1,
                second: vce2,
                largest: largest_collector_voltage(&corner.name, vce1, vce2)?,
                supply: (2.0 * input.ic + spec.budget.bias_current) * 1e3,
                input: result.input,
                reflection: reflection_db(result.input, reference, design.balun_ratio),
                gain: size::load_gain(spec, result.transconductance.norm(), load, upper),
                noise: decibels(result.noise_factor),
            },
            first_order: FirstOrderForms {
                resistance: first.input_resistance,
                gain: size::load_gain(spec, first.transconductance, load, upper),
                noise: decibels(first.noise_factor),
            },
            scale: scale.scales[index],
            held: held[index],
            load,
        });
    }
    Ok(predicted)
}

/// Q1 and Q2 of the design at one corner, as step 3 of the sizing takes them.
#[allow(clippy::too_many_arguments)]
fn design_points(
    spec: &Spec,
    design: &Design,
    kit: &Kit,
    corner: &Corner,
    scale: f64,
    held: &Voltages,
    cache: &Path,
    work: &Path,
) -> Result<(OpPoint, OpPoint), String> {
    let input = Grid {
        nx: vec![design.input_nx],
        instances: vec![design.input_instances],
        currents: vec![design.collector_current * scale],
        collector_voltage: held.first,
        base_feed: base_feed(spec),
        replica_nx: design.replica_nx,
        frequency: spec.frequency,
        corner: corner.clone(),
    };
    let upper = Grid { nx: vec![design.cascode_nx], instances: vec![1], collector_voltage: held.second, ..input.clone() };
    let point = |grid: &Grid, folder: &str| -> Result<OpPoint, String> {
        device::table(grid, kit, cache, &work.join(folder), &mut |_| {})
            .map_err(|error| error.to_string())?
            .into_iter()
            .next()
            .ok_or_else(|| format!("the device table at {} is empty", corner.name))
    };
    Ok((point(&input, "input")?, point(&upper, "cascode")?))
}

// SIGN-OFF REPORT

/// The fields of one line of values.csv, quoted or not, or None where the quotes do not close.
fn csv_fields(line: &str) -> Option<Vec<String>> {
    let mut fields = Vec::new();
    let mut field = String::new();
    let mut characters = line.chars().peekable();
    let mut quoted = false;
    let mut started = true;
    while let Some(character) = characters.next() {
        match (quoted, character) {
            (false, '"') if started && field.is_empty() => quoted = true,
            (false, '"') => return None,
            (true, '"') if characters.peek() == Some(&'"') => {
                characters.next();
                field.push('"');
            }
            (true, '"') => {
                quoted = false;
                if !matches!(characters.peek(), None | Some(',')) {
                    return None;
                }
            }
            (false, ',') => {
                fields.push(std::mem::take(&mut field));
                started = true;
                continue;
            }
            (_, other) => field.push(other),
        }
        started = false;
    }
    if quoted {
        return None;
    }
    fields.push(field);
    Some(fields)
}

/// The sign-off run of `folder` (report.json and spec/values.csv): its name and version, and the
/// figures that it holds at each of `corners`. A missing file, figure or corner is an error.
pub fn read_extracted(folder: &Path, corners: &[&str]) -> Result<Extracted, String> {
    let report = folder.join("report.json");
    let text = std::fs::read_to_string(&report)
        .map_err(|error| format!("{}: cannot read the sign-off report ({error}); run signoff run signoff/lna.toml first", report.display()))?;
    let json: serde_json::Value =
        serde_json::from_str(&text).map_err(|error| format!("{}: not a sign-off report: {error}", report.display()))?;
    let field = |key: &str| {
        json.get(key)
            .and_then(serde_json::Value::as_str)
            .map(str::to_string)
            .ok_or_else(|| format!("{}: the report has no {key}", report.display()))
    };
    let run = format!("signoff {} of {}, verdict {}", field("version")?, field("name")?, field("verdict")?);

    let values = folder.join("spec/values.csv");
    let text = std::fs::read_to_string(&values).map_err(|error| format!("{}: cannot read: {error}", values.display()))?;
    let mut lines = text.lines().enumerate();
    match lines.next() {
        Some((_, header)) if header.trim() == VALUES_HEADER => {}
        _ => return Err(format!("{}: the first line is not {VALUES_HEADER}", values.display())),
    }
    let mut found: BTreeMap<(String, String), f64> = BTreeMap::new();
    for (index, line) in lines {
        if line.trim().is_empty() {
            continue;
        }
        let garbled = |why: &str| format!("{}, line {}: {why}: {line}", values.display(), index + 1);
        let fields = csv_fields(line).ok_or_else(|| garbled("unbalanced quotes"))?;
        let [row, place, value, unit, netlist] = &fields[..] else {
            return Err(garbled("not five fields"));
        };
        let Some((_, wanted)) = HELD.iter().find(|(name, _)| name == row) else {
            continue;
        };
        if !corners.contains(&place.as_str()) {
            continue;
        }
        let number = value.trim().parse::<f64>().ok().filter(|number| number.is_finite()).ok_or_else(|| garbled("the value is not a number"))?;
        if unit != wanted {
            return Err(garbled(&format!("the unit of {row} is not {wanted}")));
        }
        if netlist != "layout" {
            return Err(garbled(&format!("{row} was measured on the {netlist} netlist, not the extracted one")));
        }
        if found.insert((row.clone(), place.clone()), number).is_some() {
            return Err(garbled(&format!("{row} at {place} appears twice")));
        }
    }
    let mut held = BTreeMap::new();
    for corner in corners {
        let value = |row: &str| {
            found
                .get(&(row.to_string(), corner.to_string()))
                .copied()
                .ok_or_else(|| format!("{}: the sign-off run holds no {row} at {corner}", values.display()))
        };
        held.insert(
            corner.to_string(),
            Held { supply: value("idd")?, largest: value("vce_max")?, reflection: value("s11")?, gain: value("gain")?, noise: value("nf")? },
        );
    }
    Ok(Extracted { run, corners: held })
}

/// The files of the sign-off run's inputs that must be those of the build, by their key in
/// report.json and their path under the build folder.
const SIGNED_VIEWS: [(&str, &str); 2] = [("build/netlist/lna.spice", "netlist/lna.spice"), ("build/bench.param", "bench.param")];

/// The sign-off run of `folder` must have been made on the emitted netlist and bench parameters
/// that `build` holds now, as report.json records them by their SHA-256.
pub fn same_views(folder: &Path, build: &Path) -> Result<(), String> {
    let report = folder.join("report.json");
    let text = std::fs::read_to_string(&report).map_err(|error| format!("{}: cannot read the sign-off report ({error})", report.display()))?;
    let json: serde_json::Value =
        serde_json::from_str(&text).map_err(|error| format!("{}: not a sign-off report: {error}", report.display()))?;
    for (key, view) in SIGNED_VIEWS {
        let recorded = json
            .get("inputs")
            .and_then(|inputs| inputs.get(key))
            .and_then(serde_json::Value::as_str)
            .ok_or_else(|| format!("{}: the report records no input {key}", report.display()))?;
        let file = build.join(view);
        let bytes = std::fs::read(&file).map_err(|error| format!("{}: cannot read: {error}", file.display()))?;
        if !recorded.eq_ignore_ascii_case(&sha256_hex(&bytes)) {
            return Err(format!(
                "the sign-off run of {} was made on another {key} than {}; run signoff run signoff/lna.toml again",
                folder.display(),
                file.display()
            ));
        }
    }
    Ok(())
}

const SHA256_ROUNDS: [u32; 64] = [
    0x428a2f98, 0x71374491, 0xb5c0fbcf, 0xe9b5dba5, 0x3956c25b, 0x59f111f1, 0x923f82a4, 0xab1c5ed5, 0xd807aa98, 0x12835b01,
    0x243185be, 0x550c7dc3, 0x72be5d74, 0x80deb1fe, 0x9bdc06a7, 0xc19bf174, 0xe49b69c1, 0xefbe4786, 0x0fc19dc6, 0x240ca1cc,
    0x2de92c6f, 0x4a7484aa, 0x5cb0a9dc, 0x76f988da, 0x983e5152, 0xa831c66d, 0xb00327c8, 0xbf597fc7, 0xc6e00bf3, 0xd5a79147,
    0x06ca6351, 0x14292967, 0x27b70a85, 0x2e1b2138, 0x4d2c6dfc, 0x53380d13, 0x650a7354, 0x766a0abb, 0x81c2c92e, 0x92722c85,
    0xa2bfe8a1, 0xa81a664b, 0xc24b8b70, 0xc76c51a3, 0xd192e819, 0xd6990624, 0xf40e3585, 0x106aa070, 0x19a4c116, 0x1e376c08,
    0x2748774c, 0x34b0bcb5, 0x391c0cb3, 0x4ed8aa4a, 0x5b9cca4f, 0x682e6ff3, 0x748f82ee, 0x78a5636f, 0x84c87814, 0x8cc70208,
    0x90befffa, 0xa4506ceb, 0xbef9a3f7, 0xc67178f2,
];

/// SHA-256 of `bytes` in lower-case hex, as the sign-off report records its inputs.
pub fn sha256_hex(bytes: &[u8]) -> String {
    let mut state: [u32; 8] = [0x6a09e667, 0xbb67ae85, 0x3c6ef372, 0xa54ff53a, 0x510e527f, 0x9b05688c, 0x1f83d9ab, 0x5be0cd19];
    let mut message = bytes.to_vec();
    message.push(0x80);
    while message.len() % 64 != 56 {
        message.push(0);
    }
    message.extend_from_slice(&(bytes.len() as u64 * 8).to_be_bytes());
    for block in message.chunks(64) {
        let mut words = [0u32; 64];
        for (index, word) in block.chunks(4).enumerate() {
            words[index] = u32::from_be_bytes([word[0], word[1], word[2], word[3]]);
        }
        for index in 16..64 {
            let low = words[index - 15].rotate_right(7) ^ words[index - 15].rotate_right(18) ^ (words[index - 15] >> 3);
            let high = words[index - 2].rotate_right(17) ^ words[index - 2].rotate_right(19) ^ (words[index - 2] >> 10);
            words[index] = words[index - 16].wrapping_add(low).wrapping_add(words[index - 7]).wrapping_add(high);
        }
        let [mut a, mut b, mut c, mut d, mut e, mut f, mut g, mut h] = state;
        for (round, word) in SHA256_ROUNDS.iter().zip(words) {
            let sum_e = e.rotate_right(6) ^ e.rotate_right(11) ^ e.rotate_right(25);
            let choice = (e & f) ^ (!e & g);
            let first = h.wrapping_add(sum_e).wrapping_add(choice).wrapping_add(*round).wrapping_add(word);
            let sum_a = a.rotate_right(2) ^ a.rotate_right(13) ^ a.rotate_right(22);
            let majority = (a & b) ^ (a & c) ^ (b & c);
            let second = sum_a.wrapping_add(majority);
            (h, g, f, e, d, c, b, a) = (g, f, e, d.wrapping_add(first), c, b, a, first.wrapping_add(second));
        }
        for (value, added) in state.iter_mut().zip([a, b, c, d, e, f, g, h]) {
            *value = value.wrapping_add(added);
        }
    }
    state.iter().map(|value| format!("{value:08x}")).collect()
}

// EMITTED VIEWS

// CORNER TABLES

#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Scale {
    Percent,
    Decibel,
    Ohm,
}

/// One figure at one corner: the sizing, its first-order form where one exists, ngspice on the
/// schematic and the sign-off run on the extracted netlist where it holds the figure.
#[derive(Clone, Debug, PartialEq)]
pub struct CornerRow {
    pub name: &'static str,
    pub unit: &'static str,
    pub scale: Scale,
    pub decimals: usize,
    pub predicted: f64,
    pub first_order: Option<f64>,
    pub simulated: f64,
    pub extracted: Option<f64>,
}

impl CornerRow {
    /// The sizing less `other`, in percent of `other` or in the unit of the row.
    pub fn difference(&self, other: f64) -> f64 {
        match self.scale {
            Scale::Percent => (self.predicted / other - 1.0) * 100.0,
            Scale::Decibel | Scale::Ohm => self.predicted - other,
        }
    }
}

fn show_difference(scale: Scale, value: f64) -> String {
    match scale {
        Scale::Percent => format!("{value:+.2} %"),
        Scale::Decibel => format!("{value:+.2} dB"),
        Scale::Ohm => format!("{value:+.2} ohm"),
    }
}

pub fn corner_rows(predicted: &Predicted, simulated: &Figures, extracted: Option<&Held>) -> Vec<CornerRow> {
    let sizing = &predicted.figures;
    let first = &predicted.first_order;
    let row = |name, unit, scale, decimals, (predicted, simulated): (f64, f64), first_order, extracted| CornerRow {
        name,
        unit,
        scale,
        decimals,
        predicted,
        first_order,
        simulated,
        extracted,
    };
    vec![
        row("IC1", "mA", Scale::Percent, 4, (sizing.ic, simulated.ic), None, None),
        row("VCE of Q1", "V", Scale::Percent, 4, (sizing.first, simulated.first), None, None),
        row("VCE of Q2", "V", Scale::Percent, 4, (sizing.second, simulated.second), None, None),
        row("largest VCE", "V", Scale::Percent, 4, (sizing.largest, simulated.largest), None, extracted.map(|held| held.largest)),
        row("IDD", "mA", Scale::Percent, 4, (sizing.supply, simulated.supply), None, extracted.map(|held| held.supply)),
        row("Zin, real", "ohm", Scale::Percent, 2, (sizing.input.re, simulated.input.re), Some(first.resistance), None),
        row("Zin, imaginary", "ohm", Scale::Ohm, 2, (sizing.input.im, simulated.input.im), None, None),
        row("S11", "dB", Scale::Decibel, 2, (sizing.reflection, simulated.reflection), None, extracted.map(|held| held.reflection)),
        row("gain", "dB", Scale::Decibel, 2, (sizing.gain, simulated.gain), Some(first.gain), extracted.map(|held| held.gain)),
        row("NF", "dB", Scale::Decibel, 3, (sizing.noise, simulated.noise), Some(first.noise), extracted.map(|held| held.noise)),
    ]
}

/// A simple table of reStructuredText.
fn rst_table(header: &[&str], rows: &[Vec<String>]) -> String {
    let mut widths: Vec<usize> = header.iter().map(|cell| cell.chars().count()).collect();
    for row in rows {
        for (width, cell) in widths.iter_mut().zip(row) {
            *width = (*width).max(cell.chars().count());
        }
    }
    let rule = widths.iter().map(|width| "=".repeat(*width)).collect::<Vec<_>>().join("  ") + "\n";
    let line = |cells: &[String]| {
        let padded: Vec<String> = cells.iter().zip(&widths).map(|(cell, width)| format!("{cell:<width$}")).collect();
        padded.join("  ").trim_end().to_string() + "\n"
    };
    let mut text = rule.clone();
    text += &line(&header.iter().map(|cell| cell.to_string()).collect::<Vec<_>>());
    text += &rule;
    for row in rows {
        text += &line(row);
    }
    text + &rule
}

pub const NOT_HELD: &str = "not held";

/// The table of one corner. With `extracted`, it has the columns of the sign-off run.
pub fn corner_table(rows: &[CornerRow], extracted: bool) -> String {
    let mut header = vec!["quantity", "unit", "sizing", "first order", "ngspice", "difference"];
    if extracted {
        header.extend(["extracted (IDD, largest VCE, S11, gain, NF only)", "difference"]);
    }
    let cells: Vec<Vec<String>> = rows
        .iter()
        .map(|row| {
            let value = |value: f64| format!("{value:.*}", row.decimals);
            let mut cells = vec![
                row.name.to_string(),
                row.unit.to_string(),
                value(row.predicted),
                row.first_order.map(value).unwrap_or_default(),
                value(row.simulated),
                show_difference(row.scale, row.difference(row.simulated)),
            ];
            if extracted {
                match row.extracted {
                    Some(other) => cells.extend([value(other), show_difference(row.scale, row.difference(other))]),
                    None => cells.extend([NOT_HELD.to_string(), NOT_HELD.to_string()]),
                }
            }
            cells
        })
        .collect();
    rst_table(&header, &cells)
}

/// The largest difference of one figure over the corners, with its corner.
#[derive(Clone, Debug, PartialEq)]
pub struct Largest {
    pub name: &'static str,
    pub scale: Scale,
    pub simulated: (f64, String),
    pub extracted: Option<(f64, String)>,
}

/// For every figure, the corner where the sizing is farthest from ngspice and from the
/// extraction. A difference that is not a number stops the pick with its corner and figure.
pub fn largest_differences(tables: &[(String, Vec<CornerRow>)]) -> Result<Vec<Largest>, String> {
    let Some((_, first)) = tables.first() else {
        return Err("no corner to pick the largest differences from".into());
    };
    let mut found = Vec::new();
    for (index, template) in first.iter().enumerate() {
        let place = |(_, corner): &(f64, &str)| size::Place { corner: corner.to_string(), candidate: template.name.to_string() };
        let pick = |against: &dyn Fn(&CornerRow) -> Option<f64>| -> Result<Option<(f64, String)>, String> {
            let mut entries = Vec::new();
            for (corner, rows) in tables {
                let row = rows.get(index).filter(|row| row.name == template.name).ok_or_else(|| format!("the table of {corner} has no row {}", template.name))?;
                if let Some(other) = against(row) {
                    let difference = row.difference(other);
                    entries.push((difference.abs(), (difference, corner.as_str())));
                }
            }
            if entries.is_empty() {
                return Ok(None);
            }
            let (_, (difference, corner)) = size::greatest_by(entries, &format!("the difference of {}", template.name), place)?;
            Ok(Some((difference, corner.to_string())))
        };
        let simulated = pick(&|row| Some(row.simulated))?.ok_or_else(|| format!("no corner has a row {}", template.name))?;
        let extracted = pick(&|row| row.extracted)?;
        found.push(Largest { name: template.name, scale: template.scale, simulated, extracted });
    }
    Ok(found)
}

pub fn largest_table(largest: &[Largest], extracted: bool) -> String {
    let mut header = vec!["quantity", "against ngspice", "at"];
    if extracted {
        header.extend(["against the extraction", "at"]);
    }
    let rows: Vec<Vec<String>> = largest
        .iter()
        .map(|entry| {
            let mut cells = vec![entry.name.to_string(), show_difference(entry.scale, entry.simulated.0), entry.simulated.1.clone()];
            if extracted {
                match &entry.extracted {
                    Some((difference, corner)) => cells.extend([show_difference(entry.scale, *difference), corner.clone()]),
                    None => cells.extend([NOT_HELD.to_string(), NOT_HELD.to_string()]),
                }
            }
            cells
        })
        .collect();
    rst_table(&header, &rows)
}

/// One corner as the document shows it.
pub struct CornerPart {
    pub corner: Corner,
    pub predicted: Predicted,
    pub rows: Vec<CornerRow>,
}

/// doc/check.rst: the tables of every corner and the largest differences.
pub fn document(command: &str, spec: &Spec, design: &Design, parts: &[CornerPart], extracted: Option<&Extracted>) -> Result<String, String> {
    let tables: Vec<(String, Vec<CornerRow>)> = parts.iter().map(|part| (part.corner.name.clone(), part.rows.clone())).collect();
    let largest = largest_differences(&tables)?;
    let mut text = format!(".. Generated by {command}; a new check replaces it.\n\n");
    text += "Corner check\n============\n\n";
    text += "The sizing's figures of the design at every corner and crossing are set against the op, sp\n\
             and noise benches on the emitted schematic of lna";
    match extracted {
        Some(run) => {
            let _ = writeln!(text, ", and against the sign-off run on the\nextracted netlist ({}).\n", run.run);
        }
        None => text += ".\n\n",
    }
    let _ = writeln!(
        text,
        "The prediction takes the device table at the design's reference times the PTAT scale of the\n\
         corner, at the VCE that step 2 of the sizing holds there, and solves the lumped network of\n\
         one half with the design's Lb and Le. That network carries the wiring estimate of the spec\n\
         ({:.0} fF at each input pin, {:.0} fF at each emitter pin), which the schematic does not have\n\
         and the extraction does. IDD is 2 IC1 plus the bias budget of {:.2} mA, which is a budget\n\
         and not a model of the bias block. VCE of Q1 comes from the cascode-base deck at the\n\
         predicted IC1, and VCE of Q2 is VDD - IC1 RL - VCE1. The largest VCE of the sizing is the\n\
         larger of the two, while the benches take it over every npn13G2. Zin is that of one half,\n\
         from the complex S11 of the sp bench. The first-order gain is that of the first-order Gm\n\
         into the same load.\n",
        spec.wiring(design.input_nx, design.input_instances).0 * 1e15,
        spec.wiring(design.input_nx, design.input_instances).1 * 1e15,
        spec.budget.bias_current * 1e3
    );
    text += "Each difference is the sizing less the simulation, in percent, in dB for the figures in dB,\n\
             and in ohms for the reactance, which passes through zero near the match. The differences\n\
             are reported and not judged.\n\n";
    for part in parts {
        let corner = &part.corner;
        let _ = writeln!(text, "{}\n{}\n", corner.name, "-".repeat(corner.name.chars().count()));
        let _ = writeln!(
            text,
            "{:.3} V, {} C, {} MOS, res {}, hbt {}. PTAT scale {:.4}, Q1 held at {:.3} V and Q2 at\n{:.3} V for the device table, RL {:.2} ohm.\n",
            corner.vdd,
            corner.temp,
            corner.process,
            corner.res,
            corner.hbt,
            part.predicted.scale,
            part.predicted.held.first,
            part.predicted.held.second,
            part.predicted.load
        );
        text += &corner_table(&part.rows, extracted.is_some());
        text += "\n";
    }
    text += "Largest differences\n-------------------\n\n";
    text += "The difference of each figure that is largest in magnitude over the corners and crossings,\n\
             with its sign and its corner.\n\n";
    text += &largest_table(&largest, extracted.is_some());
    Ok(text)
}

/// The corners of the limits file and the crossings of the spec.
pub fn all_corners(options: &Options) -> Result<Vec<Corner>, String> {
    let spec = Spec::load(&options.spec).map_err(|error| error.to_string())?;
    let limits = kit::corners(&options.limits).map_err(|error| error.to_string())?;
    size::all_corners(&spec, &limits)
}

/// The corner check: the prediction of every corner against the benches on the emitted
/// schematic and, with `extracted`, against that sign-off run. Gives the text of doc/check.rst.
pub fn corners(options: &Options, command: &str, extracted: Option<&Extracted>, print: &mut dyn FnMut(&str)) -> Result<String, String> {
    let spec = Spec::load(&options.spec).map_err(|error| error.to_string())?;
    let design = Design::load(&options.design).map_err(|error| error.to_string())?;
    let corners = all_corners(options)?;
    let typical = corners.iter().position(|corner| corner.name == "tt").ok_or("the limits file has no corner tt")?;
    let kit = Kit::locate().map_err(|error| error.to_string())?;
    let names: Vec<&str> = corners.iter().map(|corner| corner.name.as_str()).collect();
    print(&format!("corner check at {}", names.join(", ")));

    let work = options.work.join("corners");
    let simulated = simulate(
        &kit,
        &corners,
        &options.benches,
        &options.build,
        &work.join("benches"),
        spec.source_resistance,
        design.balun_ratio,
    )?;
    let predicted = predict(options, &spec, &design, &kit, &corners, typical)?;
    let mut parts = Vec::new();
    for ((corner, predicted), simulated) in corners.iter().zip(predicted).zip(&simulated) {
        let held = match extracted {
            Some(run) => Some(run.corners.get(&corner.name).ok_or_else(|| format!("the sign-off run holds no figures at {}", corner.name))?),
            None => None,
        };
        let rows = corner_rows(&predicted, simulated, held);
        parts.push(CornerPart { corner: corner.clone(), predicted, rows });
    }
    document(command, &spec, &design, &parts, extracted)
}

#[cfg(test)]
mod tests {
    use super::*;
    use num_complex::Complex64 as C;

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
}
