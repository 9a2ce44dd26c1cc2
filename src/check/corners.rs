use std::fmt::Write;
use std::path::Path;

use num_complex::Complex64 as C;

use crate::design::Design;
use crate::device::{self, Grid, OpPoint};
use crate::kit::{self, Corner, Kit};
use crate::ngspice::{self, Outcome, Run};
use crate::schematic;
use crate::size::{self, base_feed, Limits, Predictions, Voltages};
use crate::sizing::{self, decibels, Match};
use crate::spec::Spec;

use super::{Extracted, Held, Options};

const CORNER_BENCHES: [&str; 3] = ["op", "sp", "noise"];

/// The sp bench keeps S11 as a complex vector and prints only its magnitude. print gives
/// the digits of numdgt, where echo gives six.
const REFLECTION_LINES: &str = "let s11_re = real(s11)\nlet s11_im = imag(s11)\nprint s11_re s11_im\n";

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
/// lumped network with the design's Lb and Le. Each comes with the operating points of Q1 and Q2.
pub fn predict(
    options: &Options,
    spec: &Spec,
    design: &Design,
    kit: &Kit,
    corners: &[Corner],
    typical: usize,
) -> Result<Vec<(Predicted, OpPoint, OpPoint)>, String> {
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
    let own = device::cascode_base(kit, corners, &currents, divider, spec.carried.cascode(), &work.join("own"))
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
        let part = Predicted {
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
        };
        predicted.push((part, input.clone(), upper.clone()));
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
    let tables = device::tables(&[input, upper], kit, cache, &work.join("device"), &mut |_| {})
        .map_err(|error| error.to_string())?;
    let mut points = tables.into_iter().map(|table| table.into_iter().next());
    match (points.next().flatten(), points.next().flatten()) {
        (Some(input), Some(cascode)) => Ok((input, cascode)),
        _ => Err(format!("the device table at {} is empty", corner.name)),
    }
}

// LIMITS

/// The figures judged against the limits file.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Source {
    Prediction,
    Bench,
}

impl Source {
    pub fn name(self) -> &'static str {
        match self {
            Source::Prediction => "the prediction",
            Source::Bench => "the bench",
        }
    }
}

/// The rows of the limits file from one source at every corner, IDD in amperes. The op bench
/// gives the largest VCE over every npn13G2, and the sizing gives that of Q1 and of Q2.
pub fn limit_figures(source: Source, corners: &[(&str, &Figures)]) -> Predictions {
    let mut found = Predictions::default();
    for (corner, figures) in corners {
        let corner = corner.to_string();
        found.reflection.push((corner.clone(), figures.reflection));
        found.gain.push((corner.clone(), figures.gain));
        found.noise.push((corner.clone(), figures.noise));
        found.supply.push((corner.clone(), figures.supply * 1e-3));
        match source {
            Source::Prediction => {
                found.collectors.push((corner.clone(), "Q1", figures.first));
                found.collectors.push((corner, "Q2", figures.second));
            }
            Source::Bench => found.collectors.push((corner, "npn13G2", figures.largest)),
        }
    }
    found
}

/// The prediction and the bench against the limits of `path`, each row at its worst corner.
/// Gives the printed lines, and an error that names every source and row past its limit. A
/// figure that is missing or not a number fails its source.
pub fn judge_limits(
    limits: &Limits,
    path: &Path,
    predicted: &[(&str, &Figures)],
    simulated: &[(&str, &Figures)],
) -> (Vec<String>, Result<(), String>) {
    let mut lines = Vec::new();
    let mut failures = Vec::new();
    for (source, corners) in [(Source::Prediction, predicted), (Source::Bench, simulated)] {
        lines.push(format!("{} against {} at every corner and crossing", source.name(), path.display()));
        match size::judge_rows(limits, &limit_figures(source, corners), source.name()) {
            Ok(verdict) => {
                lines.extend(verdict.lines);
                if !verdict.failures.is_empty() {
                    failures.push(format!("{} fails {}: {}", source.name(), path.display(), verdict.failures.join("; ")));
                }
            }
            Err(error) => {
                lines.push(format!("  {error}: FAILS"));
                failures.push(format!("{} fails {}: {error}", source.name(), path.display()));
            }
        }
    }
    let verdict = if failures.is_empty() { Ok(()) } else { Err(failures.join("\n")) };
    (lines, verdict)
}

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

/// The text of doc/check.rst, and the verdict of the limits, which does not stop the document.
pub struct CornerCheck {
    pub document: String,
    pub limits: Result<(), String>,
}

/// The corner check: the prediction of every corner against the benches on the emitted
/// schematic and, with `extracted`, against that sign-off run, and both the prediction and the
/// benches against the limits file.
pub fn corners(options: &Options, command: &str, extracted: Option<&Extracted>, print: &mut dyn FnMut(&str)) -> Result<CornerCheck, String> {
    let spec = Spec::load(&options.spec).map_err(|error| error.to_string())?;
    let design = Design::load(&options.design).map_err(|error| error.to_string())?;
    let limits = Limits::read(&options.limits)?;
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
    let predicted: Vec<Predicted> = predict(options, &spec, &design, &kit, &corners, typical)?.into_iter().map(|(part, _, _)| part).collect();

    // LIMITS
    let sizing: Vec<(&str, &Figures)> = names.iter().copied().zip(predicted.iter().map(|part| &part.figures)).collect();
    let bench: Vec<(&str, &Figures)> = names.iter().copied().zip(&simulated).collect();
    let (lines, verdict) = judge_limits(&limits, &options.limits, &sizing, &bench);
    for line in &lines {
        print(line);
    }

    // TABLES
    let mut parts = Vec::new();
    for ((corner, predicted), simulated) in corners.iter().zip(predicted).zip(&simulated) {
        let held = match extracted {
            Some(run) => Some(run.corners.get(&corner.name).ok_or_else(|| format!("the sign-off run holds no figures at {}", corner.name))?),
            None => None,
        };
        let rows = corner_rows(&predicted, simulated, held);
        parts.push(CornerPart { corner: corner.clone(), predicted, rows });
    }
    Ok(CornerCheck { document: document(command, &spec, &design, &parts, extracted)?, limits: verdict })
}
