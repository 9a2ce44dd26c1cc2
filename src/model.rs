use std::path::Path;

use num_complex::Complex64 as C;

use crate::check::{self, Predicted};
use crate::design::Design;
use crate::device::OpPoint;
use crate::kit::{self, Kit};
use crate::network::{Network, T0};
use crate::sizing::decibels;
use crate::spec::Spec;

// EXTRACTED FIGURES

/// The rows of the sign-off run at tt that the model takes, each with its unit in values.csv.
const ROWS: [(&str, &str); 5] = [("idd", "mA"), ("idd_pd", "uA"), ("s11", "dB"), ("gain", "dB"), ("nf", "dB")];
const CORNER: &str = "tt";

/// The extracted figures of the block at tt, in SI units and dB.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Extracted {
    pub supply: f64,   // A
    pub shutdown: f64, // A, PD high
    pub reflection: f64,
    pub gain: f64,
    pub noise: f64,
}

/// The figures at tt of the file `values` (spec/values.csv of a sign-off run).
pub fn read_values(values: &Path) -> Result<Extracted, String> {
    let found = check::read_values(values, &ROWS, &[CORNER])?;
    let value = |row: &str| found.get(&(row.to_string(), CORNER.to_string())).copied().ok_or_else(|| format!("{}: the sign-off run holds no {row} at {CORNER}", values.display()));
    let extracted = Extracted {
        supply: value("idd")? * 1e-3,
        shutdown: value("idd_pd")? * 1e-6,
        reflection: value("s11")?,
        gain: value("gain")?,
        noise: value("nf")?,
    };
    if !(extracted.supply > 0.0 && extracted.shutdown > 0.0) {
        return Err(format!("{}: idd and idd_pd at {CORNER} must be positive", values.display()));
    }
    if extracted.shutdown >= extracted.supply {
        return Err(format!("{}: idd_pd at {CORNER} is not under idd", values.display()));
    }
    if extracted.reflection >= 0.0 || extracted.noise <= 0.0 {
        return Err(format!("{}: s11 at {CORNER} must be under 0 dB and nf over 0 dB", values.display()));
    }
    Ok(extracted)
}

// MODEL

/// The parameters of models/lna.va, each half alike, in SI units.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Model {
    pub base_voltage: f64,     // DC at INP and INN
    pub feed_resistance: f64,  // base feed from VBIAS
    pub feed_capacitance: f64, // of the base feed's rppd
    pub pin_wiring: f64,       // wiring at INP and INN, from the spec
    pub pin_trim: f64,         // added at INP and INN for the extracted S11
    pub base_resistance: f64,
    /// The pair behind rbb as a pi network, each element G + jwC at the centre frequency:
    /// base to emitter, base to collector, collector to VSS, and the transadmittance. The
    /// conductance from base to collector, under 1 uS and of either sign, is left out, because
    /// it would draw DC from the base.
    pub base_emitter: C,
    pub base_collector: C,
    pub collector: C,
    pub transadmittance: C,
    pub collector_current: f64,
    pub base_current: f64,
    pub emitter_wiring: f64,
    pub cascode_input: C,   // admittance at the collector of Q1
    pub cascode_forward: C, // collector current of Q2 per volt at its emitter
    pub cascode_current: f64,
    pub cascode_base_current: f64,
    pub output_scale: f64, // on the cascode's forward admittance, for the extracted gain
    pub load_resistance: f64,
    pub load_capacitance: f64,
    pub output_noise: f64, // A^2/Hz at OUTP and OUTN, for the extracted NF
    pub supply: f64,
    pub shutdown: f64,
}

/// The off-die elements of the sp and noise benches, as build/bench.param gives them.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Bench {
    pub frequency: f64,
    pub kelvin: f64,
    pub reference: f64,
    pub balun: f64,
    pub dc_block: (f64, f64),
    pub base_inductor: (f64, f64),
    pub input_bondwire: (f64, f64),
    pub pad: (f64, f64),
    pub emitter_bondwire: (f64, f64),
    pub mixer_shunt: f64,
    pub mixer_coupling: f64,
    pub mixer_resistance: f64,
}

impl Bench {
    pub fn new(spec: &Spec, design: &Design, kelvin: f64) -> Self {
        Bench {
            frequency: spec.frequency,
            kelvin,
            reference: spec.source_resistance,
            balun: design.balun_ratio,
            dc_block: (spec.dc_block.value, spec.dc_block.q),
            base_inductor: (design.base_inductor, spec.base_inductor_q),
            input_bondwire: (spec.bondwire_per_meter * spec.input_bondwire_length, spec.bondwire_q),
            pad: (design.pad_capacitance, spec.pad_capacitance.q),
            emitter_bondwire: (spec.bondwire_per_meter * design.emitter_bondwire_length, spec.bondwire_q),
            mixer_shunt: spec.mixer_shunt,
            mixer_coupling: spec.mixer_coupling,
            mixer_resistance: spec.mixer_resistance,
        }
    }

    fn omega(&self) -> f64 {
        2.0 * std::f64::consts::PI * self.frequency
    }

    /// The source of one half behind the balun.
    pub fn half_source(&self) -> f64 {
        self.reference * self.balun * self.balun / 2.0
    }
}

/// The model before its trims, from the tt prediction of the corner check: the measured Y of the
/// input pair behind its rbb, the cascode's admittances, RL and the base feed as ngspice measured
/// them.
pub fn physical(spec: &Spec, predicted: &Predicted, input: &OpPoint, upper: &OpPoint, extracted: &Extracted) -> Model {
    let omega = spec.omega();
    let device = crate::size::pair(input);
    let (cascode_input, cascode_forward, cascode_current, cascode_base_current) = match crate::size::cascode(upper) {
        crate::sizing::Collector::Measured { input, forward, current, base_current } => (input, forward, current, base_current),
        crate::sizing::Collector::Short => unreachable!("size::cascode is measured"),
    };
    let (pin_wiring, emitter_wiring) = spec.wiring(input.nx, input.instances);
    let y = crate::sizing::without_base_resistance(crate::size::measured(input), device.rbb);
    Model {
        base_voltage: input.vbe,
        feed_resistance: 1.0 / input.feed[0],
        feed_capacitance: input.feed[1] / omega,
        pin_wiring,
        pin_trim: 0.0,
        base_resistance: device.rbb,
        base_emitter: y[0][0] + y[0][1],
        base_collector: C::new(0.0, -y[0][1].im),
        collector: y[1][1] + y[0][1],
        transadmittance: y[1][0] - y[0][1],
        collector_current: device.ic,
        base_current: device.ib,
        emitter_wiring,
        cascode_input,
        cascode_forward,
        cascode_current,
        cascode_base_current,
        output_scale: 1.0,
        load_resistance: predicted.load,
        load_capacitance: upper.cbc + upper.cbep + upper.cbcp,
        output_noise: 0.0,
        supply: extracted.supply,
        shutdown: extracted.shutdown,
    }
}

/// What the model gives on the benches at one frequency.
#[derive(Clone, Debug, PartialEq)]
pub struct Figures {
    pub input: C, // ohm, each half
    pub reflection: f64,
    pub gain: f64,
    pub noise: f64,
    /// Output noise of every generator over that of the source.
    pub shares: Vec<(&'static str, f64)>,
    /// |V(OUTP)|^2 per A^2/Hz of output_noise, and the source's output noise, V^2/Hz.
    pub output_transfer: f64,
    pub source_noise: f64,
}

struct Half {
    network: Network,
    port: Node,
    output: Node,
}

type Node = crate::network::Node;

fn series(network: &mut Network, from: Node, value: (f64, f64), inductive: bool, omega: f64, kelvin: f64, label: &'static str) -> Node {
    let (element, q) = value;
    let reactance = if inductive { omega * element } else { -1.0 / (omega * element) };
    let next = network.node();
    network.branch(from, next, C::new(reactance.abs() / q, reactance), Some(kelvin), label);
    next
}

/// One half of the model in the bench, from the port behind the balun to the mixer load.
fn half(model: &Model, bench: &Bench) -> Half {
    let omega = bench.omega();
    let kelvin = bench.kelvin;
    let hot = Some(kelvin);
    let capacitor = |value: f64| C::new(0.0, omega * value);
    let mut network = Network::new();

    // INPUT NETWORK
    let port = network.node();
    let block = series(&mut network, port, bench.dc_block, false, omega, kelvin, "dc_block");
    let coil = series(&mut network, block, bench.base_inductor, true, omega, kelvin, "base_inductor");
    let pin = series(&mut network, coil, bench.input_bondwire, true, omega, kelvin, "input_bondwire");
    let pad_reactance = -1.0 / (omega * bench.pad.0);
    network.branch(pin, 0, C::new(-pad_reactance / bench.pad.1, pad_reactance), hot, "pad");

    // PIN
    // The base feed returns to the emitter, as in models/lna.va, where its DC must be that of the
    // pair whatever the drop of the VSS bondwire.
    let base = network.node();
    let emitter = network.node();
    let middle = network.node();
    network.branch(pin, emitter, C::new(model.feed_resistance, 0.0), hot, "base_feed");
    network.admittance(pin, 0, capacitor(model.feed_capacitance + model.pin_wiring + model.pin_trim));

    // INPUT PAIR
    network.branch(pin, base, C::new(model.base_resistance, 0.0), hot, "base_resistance");
    network.admittance(base, emitter, model.base_emitter);
    network.admittance(base, middle, model.base_collector);
    network.admittance(middle, 0, model.collector);
    network.transadmittance(middle, emitter, base, emitter, model.transadmittance);
    network.shot(base, emitter, model.base_current, "base_shot");
    network.shot(middle, emitter, model.collector_current, "collector_shot");
    network.admittance(emitter, 0, capacitor(model.emitter_wiring));
    let (wire, q) = bench.emitter_bondwire;
    network.branch(emitter, 0, C::new(omega * wire / q, omega * wire), hot, "emitter_bondwire");

    // CASCODE AND LOAD
    let output = network.node();
    network.admittance(middle, 0, model.cascode_input);
    network.transadmittance(output, 0, middle, 0, model.cascode_forward * model.output_scale);
    network.shot(output, middle, model.cascode_current, "cascode_shot");
    network.shot(middle, 0, model.cascode_base_current, "cascode_base_shot");
    network.branch(output, 0, C::new(model.load_resistance, 0.0), hot, "load");
    network.admittance(output, 0, capacitor(model.load_capacitance));
    if model.output_noise > 0.0 {
        network.current_noise(output, 0, model.output_noise, "output_noise");
    }

    // MIXER
    network.admittance(output, 0, capacitor(bench.mixer_shunt));
    let mixer = C::new(bench.mixer_resistance, -1.0 / (omega * bench.mixer_coupling));
    network.branch(output, 0, mixer, hot, "mixer");
    Half { network, port, output }
}

/// S11, gain and NF of the model on the sp and noise benches, from one half: the balun gives
/// each half R0 n^2 / 2 and half the open-circuit voltage of its secondary.
pub fn figures(model: &Model, bench: &Bench) -> Figures {
    let source = bench.half_source();
    let unloaded = half(model, bench);
    let input = unloaded.network.solve(unloaded.port, 0)[unloaded.port];
    let half_reflection = (input - source) / (input + source);

    let mut loaded = half(model, bench);
    loaded.network.branch(loaded.port, 0, C::new(source, 0.0), Some(T0), "source");
    let output = loaded.output;
    let response = |voltages: &[C]| voltages[output];

    // a unit current into the port is an open-circuit voltage of R0 n^2 / 2
    let transfer = loaded.network.solve(loaded.port, 0)[output] / source;
    let noise = loaded.network.noise_at(&response);
    let source_noise = noise.iter().find(|(label, _)| *label == "source").map(|(_, power)| *power).expect("source noise");
    let total: f64 = noise.iter().map(|(_, power)| power).sum();
    let output_transfer = loaded.network.solve(output, 0)[output].norm_sqr();
    Figures {
        input,
        reflection: 20.0 * half_reflection.norm().log10(),
        gain: 20.0 * transfer.norm().log10(),
        noise: decibels(total / source_noise),
        shares: noise.into_iter().map(|(label, power)| (label, power / source_noise)).collect(),
        output_transfer,
        source_noise,
    }
}

// TRIMS

const TRIM_STEP: f64 = 0.25e-15;
const TRIM_MAX: f64 = 300e-15;

/// The capacitance added at each input pin, the least in magnitude, for which the model's S11 is
/// `target`. S11 in dB holds no phase, so of the two roots about the match the nearer is taken.
pub fn pin_trim(model: &Model, bench: &Bench, target: f64) -> Result<f64, String> {
    let error = |trim: f64| figures(&Model { pin_trim: trim, ..*model }, bench).reflection - target;
    let start = error(0.0);
    if start == 0.0 {
        return Ok(0.0);
    }
    let steps = (TRIM_MAX / TRIM_STEP) as usize;
    for step in 1..=steps {
        for sign in [1.0, -1.0] {
            let (inner, outer) = (sign * TRIM_STEP * (step - 1) as f64, sign * TRIM_STEP * step as f64);
            if error(inner).signum() != error(outer).signum() {
                let (mut low, mut high) = (inner, outer);
                for _ in 0..80 {
                    let middle = 0.5 * (low + high);
                    if error(middle).signum() == error(low).signum() {
                        low = middle;
                    } else {
                        high = middle;
                    }
                }
                return Ok(0.5 * (low + high));
            }
        }
    }
    Err(format!(
        "no pin capacitance within {:.0} fF gives the extracted S11 of {target:.2} dB (the untrimmed model gives {:.2} dB, Zin of a half {:.2} ohm)",
        TRIM_MAX * 1e15,
        start + target,
        figures(model, bench).input
    ))
}

/// The model with its three trims, in order: the pin capacitance for S11, the output scale for
/// the gain, and the output noise for NF, which only adds noise.
pub fn trim(model: &Model, bench: &Bench, extracted: &Extracted) -> Result<Model, String> {
    let mut trimmed = *model;
    trimmed.pin_trim = pin_trim(model, bench, extracted.reflection)?;
    let pin = model.feed_capacitance + model.pin_wiring + trimmed.pin_trim;
    if pin < 0.0 {
        return Err(format!(
            "the extracted S11 of {:.2} dB needs {:.2} fF at the input pin, less than nothing",
            extracted.reflection,
            pin * 1e15
        ));
    }
    let before = figures(&trimmed, bench);
    trimmed.output_scale = 10f64.powf((extracted.gain - before.gain) / 20.0);
    if !(trimmed.output_scale > 0.5 && trimmed.output_scale < 2.0) {
        return Err(format!(
            "the model's gain of {:.2} dB is more than 6 dB off the extracted {:.2} dB",
            before.gain, extracted.gain
        ));
    }
    let scaled = figures(&trimmed, bench);
    let wanted = 10f64.powf(extracted.noise / 10.0) * scaled.source_noise;
    let have = 10f64.powf(scaled.noise / 10.0) * scaled.source_noise;
    if have > wanted {
        return Err(format!(
            "the model's NF of {:.3} dB is over the extracted {:.3} dB, and output noise can only add",
            scaled.noise, extracted.noise
        ));
    }
    trimmed.output_noise = (wanted - have) / scaled.output_transfer;
    Ok(trimmed)
}

// PARAMETER FILE

/// The parameter include of models/lna.va.
pub fn parameters(model: &Model, first_line: &str, values: &Path, hash: &str, frequency: f64) -> String {
    let omega = 2.0 * std::f64::consts::PI * frequency;
    let rows: [(&str, f64, &str); 28] = [
        ("base_voltage", model.base_voltage, "V, DC at INP and INN, VBE of Q1 at tt"),
        ("feed_resistance", model.feed_resistance, "ohm, base feed Rb"),
        ("feed_capacitance", model.feed_capacitance, "F, of the base feed's rppd"),
        ("pin_wiring", model.pin_wiring, "F, wiring estimate at the input pin"),
        ("pin_trim", model.pin_trim, "F, at the input pin for the extracted S11"),
        ("base_resistance", model.base_resistance, "ohm, rbb of the pair"),
        ("gpi", model.base_emitter.re, "S, base to emitter"),
        ("cpi", model.base_emitter.im / omega, "F, base to emitter"),
        ("cmu", model.base_collector.im / omega, "F, base to collector"),
        ("gcs", model.collector.re, "S, collector to VSS"),
        ("ccs", model.collector.im / omega, "F, collector to VSS"),
        ("gm", model.transadmittance.re, "S, collector current per volt of VBE"),
        ("cm", model.transadmittance.im / omega, "F, its imaginary part over omega"),
        ("collector_current", model.collector_current, "A, IC1"),
        ("base_current", model.base_current, "A, IB1"),
        ("emitter_wiring", model.emitter_wiring, "F, wiring estimate at the emitter pin"),
        ("cascode_conductance", model.cascode_input.re, "S, at the collector of Q1"),
        ("cascode_capacitance", model.cascode_input.im / omega, "F, at the collector of Q1"),
        ("forward_conductance", model.cascode_forward.re, "S, collector current of Q2 per volt at its emitter"),
        ("forward_capacitance", model.cascode_forward.im / omega, "F, its imaginary part over omega"),
        ("cascode_current", model.cascode_current, "A, IC2"),
        ("cascode_base_current", model.cascode_base_current, "A, IB2"),
        ("output_scale", model.output_scale, "on the forward admittance, for the extracted gain"),
        ("load_resistance", model.load_resistance, "ohm, RL at tt"),
        ("load_capacitance", model.load_capacitance, "F, output capacitance of Q2"),
        ("output_noise", model.output_noise, "A^2/Hz at each output, for the extracted NF"),
        ("supply_current", model.supply, "A, idd at tt"),
        ("shutdown_current", model.shutdown, "A, idd_pd at tt"),
    ];
    let mut text = format!(
        "// {first_line}\n// Admittances at {:.4} GHz, figures at tt of {} (sha256 {hash}).\n",
        frequency * 1e-9,
        values.display()
    );
    for (name, value, about) in rows {
        text += &format!("parameter real {name} = {value:.9e};   // {about}\n");
    }
    text
}

// COMMAND

pub struct Options<'a> {
    pub spec: &'a Path,
    pub design: &'a Path,
    pub limits: &'a Path,
    pub signoff: &'a Path,
    pub cache: &'a Path,
    pub work: &'a Path,
}

pub struct Written {
    pub text: String,
    pub before: Figures,
    pub after: Figures,
    pub extracted: Extracted,
}

/// The parameter file of the model of the design, from the tt prediction and the figures of the
/// sign-off run in `signoff`. The extracted figures are read first, so that a missing or garbled
/// run stops the command before any ngspice run.
pub fn build(options: &Options, first_line: &str) -> Result<Written, String> {
    let values = options.signoff.join("spec/values.csv");
    let extracted = read_values(&values)?;
    let bytes = std::fs::read(&values).map_err(|error| format!("{}: cannot read: {error}", values.display()))?;
    let spec = Spec::load(options.spec).map_err(|error| error.to_string())?;
    let design = Design::load(options.design).map_err(|error| error.to_string())?;
    let corner = kit::corners(options.limits)
        .map_err(|error| error.to_string())?
        .into_iter()
        .find(|corner| corner.name == CORNER)
        .ok_or_else(|| format!("{}: no corner {CORNER}", options.limits.display()))?;
    let kit = Kit::locate().map_err(|error| error.to_string())?;
    let check_options = check::Options {
        spec: options.spec.to_path_buf(),
        design: options.design.to_path_buf(),
        limits: options.limits.to_path_buf(),
        cache: options.cache.to_path_buf(),
        work: options.work.to_path_buf(),
        build: options.work.join("views"),
        benches: "benches".into(),
    };
    let predicted = check::predict(&check_options, &spec, &design, &kit, std::slice::from_ref(&corner), 0)?;
    let (predicted, input, upper) = predicted.into_iter().next().ok_or("the prediction at tt is empty")?;
    let bench = Bench::new(&spec, &design, crate::size::kelvin(&corner));
    let model = physical(&spec, &predicted, &input, &upper, &extracted);
    let trimmed = trim(&model, &bench, &extracted)?;
    let text = parameters(&trimmed, first_line, &values, &check::sha256_hex(&bytes), spec.frequency);
    Ok(Written { text, before: figures(&model, &bench), after: figures(&trimmed, &bench), extracted })
}

#[cfg(test)]
mod tests;
