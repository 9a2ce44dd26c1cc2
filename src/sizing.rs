use std::f64::consts::PI;
use std::fmt;

use num_complex::Complex64 as C;

use crate::network::{Network, Node, CHARGE, T0};

/// The input pair of one half at its operating point, all instances together.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Device {
    pub gm: f64,
    pub gpi: f64,
    pub rbb: f64,
    pub cpi: f64,
    pub cmu: f64,
    pub ccs: f64,
    pub ic: f64,
    pub ib: f64,
    /// Common-emitter Y parameters of the pair with every parasitic of the model, where an
    /// operating-point run has measured them; they replace the hybrid-pi in the exact network.
    pub measured: Option<[[C; 2]; 2]>,
}

/// What the collector of the input pair sees: an AC short, or the emitter of the cascode.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Collector {
    Short,
    /// Common-base input admittance of the cascode, its collector current per volt at its
    /// emitter, and its collector and base currents for its shot noise.
    Measured { input: C, forward: C, current: f64, base_current: f64 },
}

/// Elements around the device of one half. A Q of None is a lossless element.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Surround {
    pub frequency: f64,
    pub source: f64,
    pub dc_block: Option<(f64, f64)>,
    pub base_inductor_q: Option<f64>,
    pub bondwire: Option<(f64, Option<f64>)>,
    pub emitter_q: Option<f64>,
    pub pad: f64,
    pub pad_q: Option<f64>,
    /// Admittance of the base feed from the pin to the decoupled VBIAS.
    pub base_feed: C,
    pub kelvin: f64,
    /// Wiring capacitance of the layout at the input pin and at the emitter pin.
    pub wiring: (f64, f64),
}

impl Surround {
    pub fn omega(&self) -> f64 {
        2.0 * PI * self.frequency
    }
}

/// Refuses an element that the lumped network cannot take: a value that is not a finite number,
/// or a frequency, source, capacitance, Q, temperature or base resistance that is not positive.
/// The elimination would otherwise meet an undefined admittance and stop on a singular pivot.
pub fn check_elements(device: &Device, collector: &Collector, surround: &Surround) -> Result<(), String> {
    let mut positive = vec![
        ("the frequency", surround.frequency),
        ("the source resistance", surround.source),
        ("the pad capacitance", surround.pad),
        ("the temperature", surround.kelvin),
        ("rbb of the input pair", device.rbb),
    ];
    if let Some((capacitance, q)) = surround.dc_block {
        positive.extend([("the DC block", capacitance), ("the Q of the DC block", q)]);
    }
    let qs = [
        ("the Q of the base inductor", surround.base_inductor_q),
        ("the Q of the bondwire", surround.bondwire.and_then(|(_, q)| q)),
        ("the Q of the emitter inductance", surround.emitter_q),
        ("the Q of the pad", surround.pad_q),
    ];
    positive.extend(qs.into_iter().filter_map(|(name, q)| q.map(|q| (name, q))));
    if let Some((name, value)) = positive.iter().find(|(_, value)| !(value.is_finite() && *value > 0.0)) {
        return Err(format!("{name} is {value}, which the lumped network cannot take"));
    }

    let mut finite = vec![
        ("gm of the input pair", device.gm),
        ("gpi of the input pair", device.gpi),
        ("Cbe of the input pair", device.cpi),
        ("Cbc of the input pair", device.cmu),
        ("Ccs of the input pair", device.ccs),
        ("IC of the input pair", device.ic),
        ("IB of the input pair", device.ib),
        ("the bondwire", surround.bondwire.map_or(0.0, |(inductance, _)| inductance)),
        ("the wiring at the input pin", surround.wiring.0),
        ("the wiring at the emitter pin", surround.wiring.1),
    ];
    if let Some(y) = device.measured {
        finite.extend(y.iter().flatten().flat_map(|entry| [("the measured Y of the input pair", entry.re), ("the measured Y of the input pair", entry.im)]));
    }
    if let Collector::Measured { input, forward, current, base_current } = *collector {
        finite.extend([
            ("the cascode's input admittance", input.re),
            ("the cascode's input admittance", input.im),
            ("the cascode's forward admittance", forward.re),
            ("the cascode's forward admittance", forward.im),
            ("IC of the cascode", current),
            ("IB of the cascode", base_current),
        ]);
    }
    if let Some((name, value)) = finite.iter().find(|(_, value)| !value.is_finite()) {
        return Err(format!("{name} is {value}, which the lumped network cannot take"));
    }
    if !(surround.base_feed.is_finite() && surround.base_feed.norm() > 0.0) {
        return Err(format!("the base feed's admittance is {}, which the lumped network cannot take", surround.base_feed));
    }
    Ok(())
}

/// Base inductance outside the package and the emitter inductance.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Match {
    pub base: f64,
    pub emitter: f64,
}

#[derive(Debug, PartialEq)]
pub struct SizingError(pub String);

impl fmt::Display for SizingError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(&self.0)
    }
}

fn series(value: f64, omega: f64, q: Option<f64>) -> C {
    let reactance = omega * value;
    C::new(q.map_or(0.0, |q| reactance / q), reactance)
}

struct Half {
    network: Network,
    port: Node,
    collector: Node,
    output: C,
}

/// The lumped network of one half: port, DC block, base inductor, bondwire, pin with Cp and Rb,
/// the hybrid-pi input pair, its emitter inductance and what its collector sees.
fn half(device: &Device, collector: &Collector, surround: &Surround, matched: &Match) -> Half {
    let omega = surround.omega();
    let kelvin = Some(surround.kelvin);
    let mut network = Network::new();
    let port = network.node();
    let mut last = port;

    // SERIES INPUT
    if let Some((capacitance, q)) = surround.dc_block {
        let next = network.node();
        let reactance = -1.0 / (omega * capacitance);
        network.branch(last, next, C::new(-reactance / q, reactance), kelvin, "dc_block");
        last = next;
    }
    if matched.base > 0.0 {
        let next = network.node();
        network.branch(last, next, series(matched.base, omega, surround.base_inductor_q), kelvin, "base_inductor");
        last = next;
    }
    if let Some((inductance, q)) = surround.bondwire {
        let next = network.node();
        network.branch(last, next, series(inductance, omega, q), kelvin, "bondwire");
        last = next;
    }
    let pin = last;

    // PIN
    let pad_reactance = -1.0 / (omega * surround.pad);
    let pad_loss = surround.pad_q.map_or(0.0, |q| -pad_reactance / q);
    network.branch(pin, 0, C::new(pad_loss, pad_reactance), kelvin, "pad");
    network.branch(pin, 0, 1.0 / surround.base_feed, kelvin, "base_feed");
    if surround.wiring.0 > 0.0 {
        network.admittance(pin, 0, C::new(0.0, omega * surround.wiring.0));
    }

    // INPUT PAIR
    let base = network.node();
    let emitter = network.node();
    let output = network.node();
    network.branch(pin, base, C::new(device.rbb, 0.0), kelvin, "base_resistance");
    match device.measured {
        Some(y) => network.block(base, output, emitter, without_base_resistance(y, device.rbb)),
        None => {
            network.admittance(base, emitter, C::new(device.gpi, omega * device.cpi));
            network.admittance(base, output, C::new(0.0, omega * device.cmu));
            network.admittance(output, 0, C::new(0.0, omega * device.ccs));
            network.transconductance(output, emitter, base, emitter, device.gm);
        }
    }
    network.shot(base, emitter, device.ib, "base_shot");
    network.shot(output, emitter, device.ic, "collector_shot");
    if surround.wiring.1 > 0.0 {
        network.admittance(emitter, 0, C::new(0.0, omega * surround.wiring.1));
    }
    if matched.emitter > 0.0 {
        network.branch(emitter, 0, series(matched.emitter, omega, surround.emitter_q), kelvin, "emitter_inductor");
    } else {
        network.admittance(emitter, 0, C::new(1e6, 0.0));
    }

    // COLLECTOR LOAD
    let (termination, output_gain) = match *collector {
        Collector::Short => (C::new(1e6, 0.0), C::new(1e6, 0.0)),
        Collector::Measured { input, forward, .. } => (input, forward),
    };
    network.admittance(output, 0, termination);
    Half { network, port, collector: output, output: output_gain }
}

/// Y parameters with the base resistance taken out of the input, so that the resistance can
/// stand as its own noisy branch in front of them.
pub fn without_base_resistance(y: [[C; 2]; 2], rbb: f64) -> [[C; 2]; 2] {
    let invert = |m: [[C; 2]; 2]| {
        let det = m[0][0] * m[1][1] - m[0][1] * m[1][0];
        [[m[1][1] / det, -m[0][1] / det], [-m[1][0] / det, m[0][0] / det]]
    };
    let mut z = invert(y);
    z[0][0] -= rbb;
    invert(z)
}

/// Input impedance at the port, looking into the amplifier.
pub fn input_impedance(device: &Device, collector: &Collector, surround: &Surround, matched: &Match) -> C {
    let half = half(device, collector, surround, matched);
    half.network.solve(half.port, 0)[half.port]
}

pub struct Performance {
    pub input: C,
    /// Output current over the open-circuit voltage of the half's source.
    pub transconductance: C,
    /// Noise factor with the source at T0, and the share of each generator.
    pub noise_factor: f64,
    pub noise: Vec<(&'static str, f64)>,
}

pub fn performance(device: &Device, collector: &Collector, surround: &Surround, matched: &Match) -> Performance {
    let input = input_impedance(device, collector, surround, matched);
    let mut half = half(device, collector, surround, matched);
    half.network.branch(half.port, 0, C::new(surround.source, 0.0), Some(T0), "source");
    let output_node = half.collector;
    let gain = half.output;
    let output = move |voltages: &[C]| voltages[output_node] * gain;
    // a unit current into the port is an open-circuit source voltage of Rs
    let transconductance = output(&half.network.solve(half.port, 0)) / surround.source;
    let mut noise = half.network.noise_at(&output);
    if let Collector::Measured { forward, current, base_current, .. } = *collector {
        // The shot noise of the cascode's collector current reaches the output directly and
        // again through its emitter node, where Q1's collector is no open circuit at 1.575 GHz,
        // so it is not suppressed by beta. Its base resistance's noise is left out.
        let emitter = half.network.solve(output_node, 0)[output_node] * forward;
        noise.push(("cascode_shot", (1.0 + emitter).norm_sqr() * 2.0 * CHARGE * current));
        noise.push(("cascode_base_shot", emitter.norm_sqr() * 2.0 * CHARGE * base_current));
    }
    let total: f64 = noise.iter().map(|(_, power)| power).sum();
    let source = noise
        .iter()
        .find(|(label, _)| *label == "source")
        .map(|(_, power)| *power)
        .expect("source noise");
    let shares = noise.into_iter().map(|(label, power)| (label, power / source)).collect();
    Performance { input, transconductance, noise_factor: total / source, noise: shares }
}

/// Emitter and base inductance that make the input impedance `target` + j0 at the centre frequency.
/// The base inductor's loss grows with its value at a fixed Q, so its value comes out in closed form
/// for each emitter inductance, and the emitter inductance is found by bisection on the real part.
pub fn solve_match(
    device: &Device,
    collector: &Collector,
    surround: &Surround,
    target: f64,
) -> Result<Match, SizingError> {
    let omega = surround.omega();
    let loss_per_henry = surround.base_inductor_q.map_or(0.0, |q| omega / q);
    let at = |emitter: f64| -> (f64, f64) {
        let rest = input_impedance(device, collector, surround, &Match { base: 0.0, emitter });
        let base = -rest.im / omega;
        (base, rest.re + loss_per_henry * base)
    };
    // The real part rises with Le to a maximum and falls again, so the first crossing is
    // bracketed by a scan before the bisection.
    const MAX_EMITTER: f64 = 5e-9;
    const STEPS: usize = 200;
    let (base_low, real_low) = at(0.0);
    if real_low > target {
        return Err(SizingError(format!(
            "no emitter inductance gives {target:.1} ohm: with Le = 0 the losses alone give {real_low:.1} ohm"
        )));
    }
    let mut bracket = None;
    let mut best = (0.0, real_low);
    let mut previous = 0.0;
    for step in 1..=STEPS {
        let emitter = MAX_EMITTER * step as f64 / STEPS as f64;
        let real = at(emitter).1;
        if real > best.1 {
            best = (emitter, real);
        }
        if real >= target {
            bracket = Some((previous, emitter));
            break;
        }
        previous = emitter;
    }
    let (mut low, mut high) = bracket.ok_or_else(|| {
        SizingError(format!(
            "no emitter inductance up to 5 nH gives {target:.1} ohm (at most {:.1} ohm, at Le = {:.2} nH)",
            best.1,
            best.0 * 1e9
        ))
    })?;
    for _ in 0..60 {
        let middle = 0.5 * (low + high);
        if at(middle).1 < target {
            low = middle;
        } else {
            high = middle;
        }
    }
    let emitter = 0.5 * (low + high);
    let (base, _) = at(emitter);
    if base < 0.0 {
        return Err(SizingError(format!(
            "the input is already inductive at Le = {:.3} nH, so no base inductor tunes it (base inductance {:.2} nH at Le = 0)",
            emitter * 1e9,
            base_low * 1e9
        )));
    }
    Ok(Match { base, emitter })
}

/// The frequency between `low` and `high` at which the input reactance first crosses zero.
pub fn resonance(device: &Device, collector: &Collector, surround: &Surround, matched: &Match, low: f64, high: f64) -> Option<f64> {
    let reactance = |frequency: f64| {
        let at = Surround { frequency, ..*surround };
        input_impedance(device, collector, &at, matched).im
    };
    const STEPS: usize = 400;
    let mut previous = (low, reactance(low));
    for step in 1..=STEPS {
        let frequency = low + (high - low) * step as f64 / STEPS as f64;
        let value = reactance(frequency);
        if previous.1.signum() != value.signum() {
            let (mut a, mut b) = (previous.0, frequency);
            for _ in 0..60 {
                let middle = 0.5 * (a + b);
                if reactance(middle).signum() == previous.1.signum() {
                    a = middle;
                } else {
                    b = middle;
                }
            }
            return Some(0.5 * (a + b));
        }
        previous = (frequency, value);
    }
    None
}

/// The first-order forms of the packaged amplifier, for printing beside the exact values.
pub struct FirstOrder {
    pub pad_with_miller: f64,
    pub k: f64,
    pub omega_t: f64,
    pub emitter: f64,
    pub base_total: f64,
    pub input_resistance: f64,
    pub transconductance: f64,
    pub noise_factor: f64,
    pub balun_ratio: f64,
}

pub fn first_order(
    device: &Device,
    collector: &Collector,
    surround: &Surround,
    target: f64,
    matched: &Match,
    reference: f64,
) -> FirstOrder {
    let omega = surround.omega();
    let miller = match collector {
        Collector::Short => 1.0,
        Collector::Measured { forward, .. } => 1.0 + device.gm / forward.norm(),
    };
    let pad_with_miller = surround.pad + device.cmu * miller;
    let k = 1.0 + pad_with_miller / device.cpi;
    let omega_t = device.gm / device.cpi;
    let emitter = target * k * k / omega_t;
    let base_total = 1.0 / (omega * omega * (device.cpi + pad_with_miller)) - emitter;
    let input_resistance = omega_t * matched.emitter / (k * k);
    let transconductance = k / (2.0 * omega * matched.emitter);

    // unpackaged noise factor with the generator seen from the base node, series losses
    // untransformed, and the shunt losses at the base-node source impedance
    let mut series_loss = 0.0;
    let mut series_reactance = 0.0;
    if let Some((capacitance, q)) = surround.dc_block {
        series_loss += 1.0 / (omega * capacitance * q);
        series_reactance -= 1.0 / (omega * capacitance);
    }
    series_reactance += omega * matched.base;
    if let Some(q) = surround.base_inductor_q {
        series_loss += omega * matched.base / q;
    }
    if let Some((inductance, q)) = surround.bondwire {
        series_reactance += omega * inductance;
        if let Some(q) = q {
            series_loss += omega * inductance / q;
        }
    }
    let generator = C::new(surround.source + series_loss, series_reactance);
    let node = 1.0 / (C::new(0.0, omega * surround.pad) + 1.0 / generator);
    let rs = node.re;
    let ratio = surround.kelvin / T0;
    let shunt = surround.base_feed.re + surround.pad_q.map_or(0.0, |q| omega * surround.pad / q);
    let spread = (1.0 / (device.gm / device.gpi) + (omega / omega_t).powi(2)) * device.gm / 2.0;
    let noise_factor = 1.0
        + ratio * series_loss / surround.source
        + ratio * device.rbb / rs
        + 1.0 / (2.0 * device.gm * rs) * ratio
        + spread * (rs + device.rbb).powi(2) / rs * ratio
        + ratio * shunt * node.norm_sqr() / rs;
    FirstOrder {
        pad_with_miller,
        k,
        omega_t,
        emitter,
        base_total,
        input_resistance,
        transconductance,
        noise_factor,
        balun_ratio: (2.0 * target / reference).sqrt(),
    }
}

pub fn decibels(factor: f64) -> f64 {
    10.0 * factor.log10()
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;

    pub(crate) fn device() -> Device {
        Device { gm: 0.06, gpi: 0.06 / 1000.0, rbb: 4.0, cpi: 67e-15, cmu: 0.0, ccs: 0.0, ic: 1.55e-3, ib: 1.55e-6, measured: None }
    }

    pub(crate) fn surround(pad: f64) -> Surround {
        Surround {
            frequency: 1.575e9,
            source: 25.0,
            dc_block: Some((10e-12, 100.0)),
            base_inductor_q: Some(30.0),
            bondwire: Some((1e-9, Some(40.0))),
            emitter_q: Some(40.0),
            pad,
            pad_q: Some(50.0),
            base_feed: C::new(1.0 / 50e3, 0.0),
            kelvin: 300.15,
            wiring: (0.0, 0.0),
        }
    }

    #[test]
    fn solved_match_is_real_and_on_target() {
        let matched = solve_match(&device(), &Collector::Short, &surround(300e-15), 25.0).unwrap();
        let z = input_impedance(&device(), &Collector::Short, &surround(300e-15), &matched);
        assert!((z.re - 25.0).abs() < 1e-6 && z.im.abs() < 1e-6, "{z}");
        assert!(matched.base > 10e-9 && matched.base < 40e-9, "{}", matched.base);
    }

    // the pair of the first layout at tt, with its cascode
    fn pair() -> (Device, Collector) {
        let device = Device {
            gm: 55.86e-3,
            gpi: 69.0e-6,
            rbb: 3.87,
            cpi: 66.9e-15,
            cmu: 35.8e-15,
            ccs: 14.3e-15,
            ic: 1.527e-3,
            ib: 1.527e-3 / 810.0,
            measured: None,
        };
        // the cascode in common base: gm + gpi + jw Cbe at its emitter, gm to its collector
        let omega = 2.0 * std::f64::consts::PI * 1.575e9;
        let collector = Collector::Measured {
            input: C::new(50.03e-3 + 73.1e-6, omega * 21.2e-15),
            forward: C::new(-50.03e-3, 0.0),
            current: 1.527e-3,
            base_current: 1.527e-3 / 818.0,
        };
        (device, collector)
    }

    fn share(result: &Performance, label: &str) -> f64 {
        result.noise.iter().find(|(name, _)| *name == label).map(|(_, share)| *share).unwrap()
    }

    #[test]
    fn cascode_shot_noise_cancels_only_into_an_open_collector() {
        // Q1 without Cbc or Ccs is a pure current source at its collector, so a cascode of gm
        // alone returns all of its own collector noise to the output and none reaches it.
        let around = surround(300e-15);
        let gm = 40e-3;
        let ideal = Collector::Measured { input: C::new(gm, 0.0), forward: C::new(-gm, 0.0), current: 1e-3, base_current: 1e-6 };
        let matched = solve_match(&device(), &ideal, &around, 25.0).unwrap();
        let result = performance(&device(), &ideal, &around, &matched);
        assert!(share(&result, "cascode_shot") < 1e-12, "{}", share(&result, "cascode_shot"));

        // with gpi at its emitter, gpi/(gm + gpi) of the noise current stays in the output
        let gpi = 4e-3;
        let lossy = Collector::Measured { input: C::new(gm + gpi, 0.0), forward: C::new(-gm, 0.0), current: 1e-3, base_current: 1e-6 };
        let result = performance(&device(), &lossy, &around, &matched);
        let expected = (gpi / (gm + gpi)).powi(2) * 2.0 * CHARGE * 1e-3;
        let output_source = result.transconductance.norm_sqr() * 4.0 * crate::network::BOLTZMANN * T0 * around.source;
        let found = share(&result, "cascode_shot") * output_source;
        assert!((found / expected - 1.0).abs() < 1e-6, "{found} {expected}");
        assert!(result.noise_factor > performance(&device(), &ideal, &around, &matched).noise_factor);
    }

    #[test]
    fn more_pad_capacitance_needs_less_base_inductance() {
        let (device, collector) = pair();
        let small = solve_match(&device, &collector, &surround(200e-15), 25.0).unwrap();
        let large = solve_match(&device, &collector, &surround(400e-15), 25.0).unwrap();
        assert!(large.base < small.base);
        assert!(large.emitter > small.emitter, "a larger k needs a larger Le for the same Rin");
    }

    #[test]
    fn resonance_of_the_solved_match_is_the_centre_frequency() {
        let (device, collector) = pair();
        let around = surround(300e-15);
        let matched = solve_match(&device, &collector, &around, 25.0).unwrap();
        let found = resonance(&device, &collector, &around, &matched, 1.2e9, 2.0e9).unwrap();
        assert!((found / 1.575e9 - 1.0).abs() < 1e-6, "{found}");
        assert!(resonance(&device, &collector, &around, &matched, 1.6e9, 2.0e9).is_none());
    }

    #[test]
    fn match_takes_the_shorter_emitter_inductance() {
        // the real part with Lb resonating, as solve_match forms it, peaks and falls again, so a
        // target under the peak has two roots and one over it has none
        let (device, collector) = pair();
        let around = surround(300e-15);
        let real = |emitter: f64| {
            let z = input_impedance(&device, &collector, &around, &Match { base: 0.0, emitter });
            z.re - z.im / 30.0
        };
        let (peak_emitter, peak) =
            (1..=500).map(|step| step as f64 * 1e-11).map(|emitter| (emitter, real(emitter))).fold((0.0, 0.0), |best, next| {
                if next.1 > best.1 {
                    next
                } else {
                    best
                }
            });
        assert!(peak_emitter > 0.5e-9 && peak_emitter < 4.5e-9, "{peak_emitter}");
        let target = 0.95 * peak;
        assert!(real(5e-9) < target, "no second root under 5 nH");
        let matched = solve_match(&device, &collector, &around, target).unwrap();
        assert!(matched.emitter < peak_emitter, "{} {peak_emitter}", matched.emitter);
        assert!((input_impedance(&device, &collector, &around, &matched).re - target).abs() < 1e-6);
        let error = solve_match(&device, &collector, &around, 1.01 * peak).unwrap_err();
        assert!(error.0.contains("no emitter inductance up to 5 nH"), "{}", error.0);
    }

    #[test]
    fn unreachable_target_fails() {
        let error = solve_match(&device(), &Collector::Short, &surround(300e-15), 1.0).unwrap_err();
        assert!(error.0.contains("losses alone give"), "{}", error.0);
    }

    #[test]
    fn noise_factor_of_a_lossless_match_exceeds_one() {
        let mut ideal = surround(300e-15);
        ideal.dc_block = None;
        ideal.base_inductor_q = None;
        ideal.bondwire = None;
        ideal.emitter_q = None;
        ideal.pad_q = None;
        ideal.base_feed = C::new(1e-12, 0.0);
        let matched = solve_match(&device(), &Collector::Short, &ideal, 25.0).unwrap();
        let result = performance(&device(), &Collector::Short, &ideal, &matched);
        assert!(result.noise_factor > 1.0 && result.noise_factor < 2.0, "{}", result.noise_factor);
    }
}
