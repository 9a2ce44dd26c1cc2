use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::{Path, PathBuf};

use crate::design::Design;
use crate::device::{self, Grid, OpPoint};
use crate::kit::{self, Corner, Kit};
use crate::ngspice::{self, Outcome, Run};
use crate::network::T0;
use crate::size::{self, base_feed, held_current, Voltages};
use crate::sizing::{self, decibels, Collector, Device, Match, Surround};
use crate::spec::Spec;
use crate::units::spice;

use super::Options;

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
    pub(super) fn failed(title: &'static str, problem: String) -> Stage {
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
    let held = device::cascode_base(kit, std::slice::from_ref(tt), &[held_current(spec)], divider, spec.carried.cascode(), &work.join("cascode"))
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
