use std::path::Path;

use crate::design::Design;
use crate::sizing::{self, decibels, Match};
use crate::spec::Spec;

use super::{
    corner_gains, greatest_by, reflection, worst_gain, worst_reflection, Chosen, Choice, Cornered, Half,
    Limits, Place, RppdRuns, Voltages,
};

/// The figures of the rows of the limits file, each at the corners where it is known.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Predictions {
    pub reflection: Vec<(String, f64)>,               // S11 in dB
    pub gain: Vec<(String, f64)>,                     // dB
    pub noise: Vec<(String, f64)>,                    // NF in dB
    pub supply: Vec<(String, f64)>,                   // IDD in A
    pub collectors: Vec<(String, &'static str, f64)>, // VCE in V of the named npn13G2
}

/// Every row against its limit: one line a row, and the rows past their limits.
#[derive(Clone, Debug, PartialEq)]
pub struct Verdict {
    pub lines: Vec<String>,
    pub failures: Vec<String>,
}

const DESIGN: &str = "the design";

#[derive(Clone, Copy)]
enum Side {
    Max,
    Min,
}

struct Row<'a> {
    name: &'static str,
    pick: &'static str,
    figure: f64,
    corner: String,
    side: Side,
    limit: f64,
    unit: &'a str,
    decimals: usize,
}

impl Row<'_> {
    fn holds(&self) -> bool {
        match self.side {
            Side::Max => self.figure <= self.limit,
            Side::Min => self.figure >= self.limit,
        }
    }

    fn line(&self) -> String {
        let side = match self.side {
            Side::Max => "max",
            Side::Min => "min",
        };
        let verdict = if self.holds() { "holds" } else { "FAILS" };
        format!(
            "  {:<8} {:<8} {:>8.*} {:<3} at {:<18} {side} {} {}: {verdict}",
            self.name, self.pick, self.decimals, self.figure, self.unit, self.corner, self.limit, self.unit
        )
    }

    fn failure(&self) -> String {
        let past = match self.side {
            Side::Max => "over",
            Side::Min => "under",
        };
        format!(
            "{} is {:.*} {} at {}, {past} the limit of {} {}",
            self.name, self.decimals, self.figure, self.unit, self.corner, self.limit, self.unit
        )
    }
}

fn by_corner(list: &[(String, f64)]) -> impl Iterator<Item = (&str, f64)> {
    list.iter().map(|(corner, value)| (corner.as_str(), *value))
}

/// Every predicted figure against its limit, one line a row with the worst corner. A row past
/// its limit makes the error, which holds every line and names each row that fails.
pub fn judge(limits: &Limits, predicted: &Predictions) -> Result<Vec<String>, String> {
    let verdict = judge_rows(limits, predicted, DESIGN)?;
    if verdict.failures.is_empty() {
        Ok(verdict.lines)
    } else {
        Err(format!("{}\n{DESIGN} fails its limits: {}", verdict.lines.join("\n"), verdict.failures.join("; ")))
    }
}

/// The rows of `whose` figures against the limits, each at its worst corner. A figure that is
/// missing or not a number is an error that names `whose`, the row and the corner.
pub fn judge_rows(limits: &Limits, predicted: &Predictions, whose: &str) -> Result<Verdict, String> {
    let (s11, s11_corner) = worst_reflection(whose, by_corner(&predicted.reflection))?;
    let (gain, gain_corner) = worst_gain(whose, by_corner(&predicted.gain))?;
    let place = |corner: &&str| Place { corner: corner.to_string(), candidate: whose.into() };
    let (noise, noise_corner) = greatest_by(by_corner(&predicted.noise).map(|(corner, value)| (value, corner)), "NF", place)?;
    let (supply, supply_corner) = greatest_by(by_corner(&predicted.supply).map(|(corner, value)| (value, corner)), "IDD", place)?;
    let collectors = predicted.collectors.iter().map(|(corner, device, vce)| (*vce, (corner.as_str(), *device)));
    let place = |(corner, device): &(&str, &str)| Place { corner: corner.to_string(), candidate: format!("{device} of {whose}") };
    let (vce, (vce_corner, device)) = greatest_by(collectors, "VCE", place)?;

    let rows = [
        Row { name: "s11", pick: "worst", figure: s11, corner: s11_corner.into(), side: Side::Max, limit: limits.s11_max, unit: "dB", decimals: 2 },
        Row { name: "gain", pick: "least", figure: gain, corner: gain_corner.into(), side: Side::Min, limit: limits.gain_min, unit: "dB", decimals: 2 },
        Row { name: "nf", pick: "worst", figure: noise, corner: noise_corner.into(), side: Side::Max, limit: limits.nf_max, unit: "dB", decimals: 3 },
        Row {
            name: "idd",
            pick: "greatest",
            figure: supply * 1e3,
            corner: supply_corner.into(),
            side: Side::Max,
            limit: limits.idd_max * 1e3,
            unit: "mA",
            decimals: 3,
        },
        Row {
            name: "vce_max",
            pick: "greatest",
            figure: vce,
            corner: format!("{vce_corner} ({device})"),
            side: Side::Max,
            limit: limits.vce_max,
            unit: "V",
            decimals: 3,
        },
    ];
    Ok(Verdict {
        lines: rows.iter().map(Row::line).collect(),
        failures: rows.iter().filter(|row| !row.holds()).map(Row::failure).collect(),
    })
}

/// What the sizing predicts for `design` at every corner: S11, gain and NF on the lumped
/// network with the design's Lb, Le, Rin and RL, the supply current from IC1 at the PTAT scale
/// `scales` of the design's PTAT resistor, and the VCE of Q1 and Q2 that step 2 holds.
#[allow(clippy::too_many_arguments)]
pub(super) fn predictions(
    spec: &Spec,
    design: &Design,
    runs: &RppdRuns,
    cornered: &[Cornered],
    chosen: &Chosen,
    choice: &Choice,
    voltages: &[Voltages],
    scales: &[f64],
) -> Result<Predictions, String> {
    let matched = Match { base: design.base_inductor, emitter: design.emitter_bondwire_length * spec.bondwire_per_meter };
    let resistance = design.input_resistance(spec.source_resistance);
    let mut predicted = Predictions::default();
    let mut gms = Vec::new();
    for ((half, at), scale) in chosen.halves.iter().zip(cornered).zip(scales) {
        let mut around = half.around;
        around.source = resistance;
        let Half { corner, device, collector, .. } = *half;
        let result = sizing::performance(&device, &collector, &around, &matched);
        predicted.reflection.push((corner.to_string(), 20.0 * reflection(result.input, resistance).log10()));
        predicted.noise.push((corner.to_string(), decibels(result.noise_factor)));
        // the bias block is taken at its budget
        predicted.supply.push((corner.to_string(), 2.0 * device.ic * scale / at.scale + spec.budget.bias_current));
        gms.push(result.transconductance.norm());
    }
    for (corner, gain) in corner_gains(spec, runs, cornered, choice.index, &gms, design.load.l)? {
        predicted.gain.push((corner.to_string(), gain));
    }
    for (corner, held) in cornered.iter().zip(voltages) {
        predicted.collectors.push((corner.corner.name.clone(), "Q1", held.first));
        predicted.collectors.push((corner.corner.name.clone(), "Q2", held.second));
    }
    Ok(predicted)
}

#[allow(clippy::too_many_arguments)]
pub(super) fn step_judge(
    spec: &Spec,
    limits: &Limits,
    path: &Path,
    design: &Design,
    runs: &RppdRuns,
    cornered: &[Cornered],
    chosen: &Chosen,
    choice: &Choice,
    voltages: &[Voltages],
    scales: &[f64],
    print: &mut dyn FnMut(&str),
) -> Result<(), String> {
    print(&format!(
        "step 10: every figure that the sizing predicts against {}, at every corner and crossing, with Lb = {:.2} nH, \
         Le = {:.3} nH, Rin = {:.2} ohm, RL of rppd {:.3} um long and IC1 at the PTAT scale of step 9",
        path.display(),
        design.base_inductor * 1e9,
        design.emitter_bondwire_length * spec.bondwire_per_meter * 1e9,
        design.input_resistance(spec.source_resistance),
        design.load.l * 1e6
    ));
    let predicted = predictions(spec, design, runs, cornered, chosen, choice, voltages, scales)?;
    for line in judge(limits, &predicted)? {
        print(&line);
    }
    Ok(())
}
