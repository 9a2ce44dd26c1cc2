use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::PathBuf;

use crate::design::Design;
use crate::device::{self, Grid};
use crate::kit::{self, Kit};
use crate::ngspice::{self, Run};
use crate::network::T0;
use crate::size::base_feed;
use crate::sizing::{self, decibels, Collector, Device, Match, Surround};
use crate::spec::Spec;
use crate::units::spice;

pub const TOLERANCE: f64 = 0.05;
/// Where the resonance is sought, as multiples of the centre frequency.
const RESONANCE_RANGE: (f64, f64) = (0.5, 2.0);
const THERMAL_VOLTAGE_PER_KELVIN: f64 = 8.617_333_262e-5;

pub struct Options {
    pub spec: PathBuf,
    pub design: PathBuf,
    pub limits: PathBuf,
    pub cache: PathBuf,
    pub work: PathBuf,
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

/// The plain bipolar of the ideal circuit: only IS, BF, RB and TF, so that Cbe = TF gm
/// and its noise is shot noise and the thermal noise of RB.
#[derive(Clone, Copy, Debug)]
pub struct Ideal {
    pub is: f64,
    pub bf: f64,
    pub rb: f64,
    pub tf: f64,
    pub ic: f64,
}

/// The ideal circuit of one half. Without `matched` it runs the operating point alone.
pub fn ideal_deck(ideal: &Ideal, spec: &Spec, design: &Design, surround: &Surround, matched: Option<(f64, f64)>) -> String {
    let (base, emitter) = matched.unwrap_or((20e-9, 0.5e-9));
    let vt = THERMAL_VOLTAGE_PER_KELVIN * T0;
    let ib = ideal.ic / ideal.bf;
    let feed_ohms = 1.0 / surround.base_feed.re;
    let vbias = vt * (ideal.ic / ideal.is).ln() + ib * (feed_ohms + ideal.rb);
    let bondwire = spec.bondwire_per_meter * spec.input_bondwire_length;
    let f0 = spec.frequency;
    let mut deck = String::new();
    let _ = writeln!(deck, "ideal input stage of one half");
    // tnom at the circuit's temperature, so that IS means what it says at T0
    let _ = writeln!(
        deck,
        ".model qideal npn is={:e} bf={:e} rb={:e} tf={:e} tnom={:.2}",
        ideal.is,
        ideal.bf,
        ideal.rb,
        ideal.tf,
        T0 - 273.15
    );
    let _ = writeln!(deck, ".temp {:.2}", T0 - 273.15);
    let _ = writeln!(deck, "Vemf emf 0 dc 0 ac 1");
    let _ = writeln!(deck, "Rsrc emf port {}", spice(surround.source));
    let _ = writeln!(deck, "Cdc port block {}", spice(spec.dc_block.value));
    let _ = writeln!(deck, "Lb block wire {}", spice(base));
    let _ = writeln!(deck, "Lw wire pin {}", spice(bondwire));
    let _ = writeln!(deck, "Cp pin 0 {}", spice(design.pad_capacitance));
    let _ = writeln!(deck, "Rb pin vbias {}", spice(feed_ohms));
    let _ = writeln!(deck, "Vbias vbias 0 {vbias:.9}");
    let _ = writeln!(deck, "Q1 collector pin emitter qideal");
    let _ = writeln!(deck, "Le emitter 0 {}", spice(emitter));
    let _ = writeln!(deck, "Vsense supply collector 0");
    let _ = writeln!(deck, "Vcc supply 0 1.5");
    let _ = writeln!(deck, "Hout out 0 Vsense 1");
    let _ = writeln!(deck, ".control");
    let _ = writeln!(deck, "op");
    for (name, parameter) in [("ic", "ic"), ("ib", "ib"), ("gm", "gm"), ("gpi", "gpi"), ("cpi", "cpi")] {
        let _ = writeln!(deck, "let {name} = @q1[{parameter}]");
        let _ = writeln!(deck, "echo \"{name} = $&{name}\"");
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

fn figure(figures: &BTreeMap<String, f64>, name: &str) -> Result<f64, String> {
    figures
        .get(name)
        .copied()
        .ok_or_else(|| format!("the ideal-circuit run printed no {name}"))
}

/// The ideal stage: equations of the sizing against ngspice on the ideal lumped circuit.
pub fn ideal(options: &Options, print: &mut dyn FnMut(&str)) -> Result<Vec<Row>, String> {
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
    let feed = base_feed(&spec);
    let grid = Grid {
        nx: vec![design.input_nx],
        instances: vec![design.input_instances],
        currents: vec![design.collector_current],
        collector_voltage: spec.search.collector_voltage,
        base_feed: feed.clone(),
        replica_nx: design.replica_nx,
        frequency: spec.frequency,
        corner: tt.clone(),
    };
    let mut log = |line: &str| print(&format!("  {line}"));
    let points = device::table(&grid, &kit, &options.cache, &options.work.join("device"), &mut log)
        .map_err(|error| error.to_string())?;
    let point = points.first().ok_or("the device table is empty")?;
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
        ic: point.ic,
    };
    print(&format!(
        "ideal bipolar from the design's operating point: IS = {:.3e} A, BF = {:.0}, RB = {:.2} ohm, TF = {:.3} ps",
        ideal.is,
        ideal.bf,
        ideal.rb,
        ideal.tf * 1e12
    ));
    let lossless = Surround {
        frequency: spec.frequency,
        source: spec.input_resistance,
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

    // OPERATING POINT OF THE IDEAL CIRCUIT, THEN THE SIZING ON IT
    let work = options.work.join("ideal");
    let spiceinit = "set num_threads=1\n";
    let first_guess = ideal_deck(&ideal, &spec, &design, &lossless, None);
    let mut progress = |_: usize, _: usize| {};
    let probe = ngspice::run_all(vec![Run { name: "op".into(), deck: first_guess }], &work, spiceinit, &mut progress)
        .map_err(|error| error.to_string())?;
    let op = &probe[0].figures;
    let device = Device {
        gm: figure(op, "gm")?,
        gpi: figure(op, "gpi")?,
        rbb: ideal.rb,
        cpi: figure(op, "cpi")?,
        cmu: 0.0,
        ccs: 0.0,
        ic: figure(op, "ic")?,
        ib: figure(op, "ib")?,
        measured: None,
    };
    let collector = Collector::Short;
    let solved = sizing::solve_match(&device, &collector, &lossless, spec.input_resistance);
    let matched = match &solved {
        Ok(matched) => {
            print(&format!(
                "sized on the ideal circuit: Le = {:.3} nH, Lb = {:.3} nH, IC = {:.3} mA",
                matched.emitter * 1e9,
                matched.base * 1e9,
                device.ic * 1e3
            ));
            *matched
        }
        Err(error) => {
            // compare the equations at the design's inductances, so that the check still
            // says how far they are from ngspice
            let fallback = Match {
                base: design.base_inductor,
                emitter: design.emitter_bondwire_length * spec.bondwire_per_meter,
            };
            print(&format!(
                "the sizing found no match on the ideal circuit ({error}); comparing at the design's Lb = {:.3} nH and Le = {:.3} nH",
                fallback.base * 1e9,
                fallback.emitter * 1e9
            ));
            fallback
        }
    };
    let result = sizing::performance(&device, &collector, &lossless, &matched);
    let first = sizing::first_order(&device, &collector, &lossless, spec.input_resistance, &matched, spec.source_resistance);
    let predicted_resonance = sizing::resonance(
        &device,
        &collector,
        &lossless,
        &matched,
        RESONANCE_RANGE.0 * spec.frequency,
        RESONANCE_RANGE.1 * spec.frequency,
    )
    .unwrap_or(f64::NAN);

    // AC AND NOISE OF THE SAME IDEAL CIRCUIT
    let deck = ideal_deck(&ideal, &spec, &design, &lossless, Some((matched.base, matched.emitter)));
    let runs = ngspice::run_all(vec![Run { name: "sized".into(), deck }], &work, spiceinit, &mut progress)
        .map_err(|error| error.to_string())?;
    let simulated = &runs[0].figures;
    let bondwire = spec.bondwire_per_meter * spec.input_bondwire_length;
    let rin = figure(simulated, "rin")?;
    let noise_factor = figure(simulated, "noise_factor")?;
    let fres = figure(simulated, "fres")?;
    let first_fres = spec.frequency * ((matched.base + bondwire) / first.base_total.max(1e-15)).sqrt();
    let rows = vec![
        Row { name: "resonance", unit: "GHz", predicted: predicted_resonance / 1e9, simulated: fres / 1e9, first_order: first_fres / 1e9 },
        Row { name: "Rin", unit: "ohm", predicted: result.input.re, simulated: rin, first_order: first.input_resistance },
        Row {
            name: "Gm",
            unit: "mS",
            predicted: result.transconductance.norm() * 1e3,
            simulated: figure(simulated, "gm_stage")? * 1e3,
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
    if let Err(error) = solved {
        print(&table(&rows));
        return Err(format!("ideal circuit: the sizing found no match ({error}), and the rows above are off ngspice by more than 5 % where marked NO"));
    }
    Ok(rows)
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

#[cfg(test)]
mod tests {
    use super::*;

    fn row(predicted: f64, simulated: f64) -> Row {
        Row { name: "x", unit: "", predicted, simulated, first_order: simulated }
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
