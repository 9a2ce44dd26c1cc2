use std::path::{Path, PathBuf};

use num_complex::Complex64 as C;

use crate::bias::Bias;
use crate::design::{Design, Rppd};
use crate::device::{self, BaseFeed, CascodeBase, Grid, OpPoint};
use crate::kit::{self, Corner, Kit};
use crate::network::{BOLTZMANN, CHARGE};
use crate::sizing::{self, decibels, Collector, Device, Match, Surround};
use crate::spec::Spec;
use crate::units::{self, Unit};

pub struct Options {
    pub spec: PathBuf,
    pub limits: PathBuf,
    pub pad: Option<f64>,
    pub out: PathBuf,
    pub cache: PathBuf,
    pub work: PathBuf,
}

pub struct Solved {
    pub design: Design,
}

/// The input pair of one half from the operating point of one instance.
pub fn pair(point: &OpPoint) -> Device {
    let count = point.instances as f64;
    Device {
        gm: point.gm * count,
        gpi: point.gpi * count,
        rbb: 1.0 / (point.gx * count),
        cpi: point.cbe * count,
        cmu: (point.cbc + point.cbep) * count,
        ccs: point.cbcp * count,
        ic: point.ic,
        ib: point.ic / point.beta,
        measured: Some(measured(point)),
    }
}

pub fn measured(point: &OpPoint) -> [[C; 2]; 2] {
    let value = |index: usize| C::new(point.y[index][0], point.y[index][1]);
    [[value(0), value(1)], [value(2), value(3)]]
}

/// The cascode in common base: its emitter admittance, its collector current per volt, and
/// its currents.
pub fn cascode(point: &OpPoint) -> Collector {
    let y = measured(point);
    Collector::Measured {
        input: y[0][0] + y[0][1] + y[1][0] + y[1][1],
        forward: -(y[1][0] + y[1][1]),
        current: point.ic,
        base_current: point.ic / point.beta,
    }
}

/// The elements around the device, with the base feed's admittance as the operating-point
/// run measured it, fed from a source of `source` ohms.
pub fn surround(spec: &Spec, pad: f64, point: &OpPoint, kelvin: f64, source: f64) -> Surround {
    Surround {
        frequency: spec.frequency,
        source,
        dc_block: Some((spec.dc_block.value, spec.dc_block.q)),
        base_inductor_q: Some(spec.base_inductor_q),
        bondwire: Some((spec.bondwire_per_meter * spec.input_bondwire_length, Some(spec.bondwire_q))),
        emitter_q: Some(spec.bondwire_q),
        pad,
        pad_q: Some(spec.pad_capacitance.q),
        base_feed: C::new(point.feed[0], point.feed[1]),
        kelvin,
        wiring: spec.wiring(point.nx, point.instances),
    }
}

pub fn kelvin(corner: &Corner) -> f64 {
    corner.temp + 273.15
}

pub fn base_feed(spec: &Spec) -> BaseFeed {
    BaseFeed {
        segments: spec.carried.base_feed_segments,
        w: spec.carried.base_feed.w,
        l: spec.carried.base_feed.l,
    }
}

/// The corners of the limits file and the crossings of the spec, each a full corner.
pub fn all_corners(spec: &Spec, corners: &[Corner]) -> Result<Vec<Corner>, String> {
    let mut all = corners.to_vec();
    for crossing in &spec.crossings {
        let base = corners
            .iter()
            .find(|corner| corner.name == crossing.base)
            .ok_or_else(|| format!("crossing {} starts from {}, which the limits file does not hold", crossing.name, crossing.base))?;
        all.push(Corner {
            name: crossing.name.clone(),
            res: crossing.res.clone().unwrap_or_else(|| base.res.clone()),
            hbt: crossing.hbt.clone().unwrap_or_else(|| base.hbt.clone()),
            vdd: crossing.vdd.unwrap_or(base.vdd),
            ..base.clone()
        });
    }
    Ok(all)
}

// PICKS

/// The corner and the candidate of a figure, for the error of a pick.
#[derive(Clone, Debug, PartialEq)]
pub struct Place {
    pub corner: String,
    pub candidate: String,
}

fn pick_by<T>(
    entries: impl IntoIterator<Item = (f64, T)>,
    what: &str,
    place: impl Fn(&T) -> Place,
    better: fn(f64, f64) -> bool,
) -> Result<(f64, T), String> {
    let mut kept: Option<(f64, T)> = None;
    for (value, item) in entries {
        if !value.is_finite() {
            let Place { corner, candidate } = place(&item);
            return Err(format!("{what} of {candidate} at {corner} is {value}, which no pick accepts"));
        }
        if kept.as_ref().map_or(true, |(figure, _)| better(value, *figure)) {
            kept = Some((value, item));
        }
    }
    kept.ok_or_else(|| format!("no {what} to pick from"))
}

/// The entry with the greatest figure, the first of equal ones. A figure that is not a finite
/// number stops the pick with the corner and the candidate that `place` gives for it.
pub fn greatest_by<T>(
    entries: impl IntoIterator<Item = (f64, T)>,
    what: &str,
    place: impl Fn(&T) -> Place,
) -> Result<(f64, T), String> {
    pick_by(entries, what, place, |value, figure| value > figure)
}

/// The entry with the least figure, as `greatest_by` otherwise.
pub fn least_by<T>(
    entries: impl IntoIterator<Item = (f64, T)>,
    what: &str,
    place: impl Fn(&T) -> Place,
) -> Result<(f64, T), String> {
    pick_by(entries, what, place, |value, figure| value < figure)
}

fn at_corner(candidate: &str) -> impl Fn(&&str) -> Place + '_ {
    move |corner| Place { corner: corner.to_string(), candidate: candidate.to_string() }
}

fn by_corner<'a>(figures: impl IntoIterator<Item = (&'a str, f64)>) -> impl Iterator<Item = (f64, &'a str)> {
    figures.into_iter().map(|(corner, value)| (value, corner))
}

/// The largest |S11| of one candidate over the corners, and its corner.
pub fn worst_reflection<'a>(candidate: &str, figures: impl IntoIterator<Item = (&'a str, f64)>) -> Result<(f64, &'a str), String> {
    greatest_by(by_corner(figures), "|S11|", at_corner(candidate))
}

/// The largest IC1 of one candidate over the corners, and its corner.
pub fn worst_current<'a>(candidate: &str, figures: impl IntoIterator<Item = (&'a str, f64)>) -> Result<(f64, &'a str), String> {
    greatest_by(by_corner(figures), "IC1", at_corner(candidate))
}

/// The lowest gain of one candidate over the corners, and its corner.
pub fn worst_gain<'a>(candidate: &str, figures: impl IntoIterator<Item = (&'a str, f64)>) -> Result<(f64, &'a str), String> {
    least_by(by_corner(figures), "the gain", at_corner(candidate))
}

// LIMITS

pub struct Limits {
    pub idd_max: f64, // A
    pub gain_min: f64,
    pub s11_max: f64,
    pub vce_max: f64,
}

impl Limits {
    pub fn read(limits: &Path) -> Result<Limits, String> {
        // the limits file gives the supply current in its own unit (mA), the sizing works in amperes
        let idd_unit = kit::limit_unit(limits, "idd").map_err(text)?;
        let idd_scale = units::parse(&format!("1{idd_unit}"), Unit::Ampere)
            .map_err(|error| format!("{}: the unit of idd, {error}", limits.display()))?;
        Ok(Limits {
            idd_max: kit::limit(limits, "idd", "max").map_err(text)? * idd_scale,
            gain_min: kit::limit(limits, "gain", "min").map_err(text)?,
            s11_max: kit::limit(limits, "s11", "max").map_err(text)?,
            vce_max: kit::limit(limits, "vce_max", "max").map_err(text)?,
        })
    }
}

/// The supply current that a candidate may draw with the bias block, both halves together.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct SupplyBudget {
    pub idd_max: f64,
    pub margin: f64, // share of idd_max kept free
    pub bias: f64,
}

impl SupplyBudget {
    pub fn limit(&self) -> f64 {
        self.idd_max * (1.0 - self.margin)
    }

    /// 2 IC1 + I_bias.
    pub fn supply(&self, current: f64) -> f64 {
        2.0 * current + self.bias
    }

    pub fn holds(&self, current: f64) -> bool {
        self.supply(current) <= self.limit()
    }
}

/// A candidate counts where its worst S11 reaches the goal, the limit less the margin.
pub fn counts(worst_db: f64, goal_db: f64) -> bool {
    worst_db <= goal_db
}

/// Collector voltages of one corner from the cascode base. RL drops nothing here, so the VCE
/// of Q2 is an upper bound.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Voltages {
    pub vcas: f64,
    pub vbe: f64,    // of Q2
    pub first: f64,  // VCE of Q1, MID
    pub second: f64, // VCE of Q2, VDD - MID
}

impl Voltages {
    pub fn new(vdd: f64, base: CascodeBase) -> Voltages {
        Voltages { vcas: base.vcas, vbe: base.vcas - base.mid, first: base.mid, second: vdd - base.mid }
    }
}

/// Refuses a VCE of Q1 or Q2 over the limit, or one that is not a number.
pub fn check_collectors(corner: &str, voltages: &Voltages, limit: f64) -> Result<(), String> {
    for (device, vce) in [("Q1", voltages.first), ("Q2", voltages.second)] {
        if !(vce <= limit) {
            return Err(format!(
                "at {corner} {device} would see {vce:.3} V of VCE, over the limit of {limit} V: \
                 change cascode_upper or cascode_lower of [bias]"
            ));
        }
    }
    Ok(())
}

/// Bisection of a function that rises with its argument, for the argument that reaches `target`.
pub fn rising_root(
    function: impl Fn(f64) -> Result<f64, String>,
    mut low: f64,
    mut high: f64,
    target: f64,
) -> Result<Option<f64>, String> {
    if !(function(low)? <= target && function(high)? >= target) {
        return Ok(None);
    }
    for _ in 0..100 {
        let middle = 0.5 * (low + high);
        if function(middle)? < target {
            low = middle;
        } else {
            high = middle;
        }
    }
    Ok(Some(high))
}

const LOAD_SHORTEST: f64 = 0.5e-6;
const LOAD_LONGEST: f64 = 50e-6;
const LOAD_STEP: f64 = 5e-9;

/// Length of RL whose worst gain over the corners reaches `target`. The gain rises with the
/// length, so the length is rounded up to the step and the rounding cannot lose gain.
pub fn load_length(worst_gain: impl Fn(f64) -> Result<f64, String>, target: f64) -> Result<f64, String> {
    let length = rising_root(worst_gain, LOAD_SHORTEST, LOAD_LONGEST, target)?.ok_or_else(|| {
        format!(
            "no rppd load from {} um to {} um long gives {target:.1} dB at every corner",
            LOAD_SHORTEST * 1e6,
            LOAD_LONGEST * 1e6
        )
    })?;
    Ok((length / LOAD_STEP).ceil() * LOAD_STEP)
}

fn round_to(value: f64, step: f64) -> f64 {
    (value / step).round() * step
}

fn text<E: ToString>(error: E) -> String {
    error.to_string()
}

// RPPD AT ANY LENGTH

/// rppd runs of one width at two lengths for every corner. rppd is affine in its length (the
/// heads add a fixed part), so the two give its resistance at any length.
pub struct RppdRuns {
    pub runs: Vec<(String, f64, f64)>, // corner, length, ohms
}

impl RppdRuns {
    fn ends(&self, corner: &str) -> Result<(&(String, f64, f64), &(String, f64, f64)), String> {
        let runs: Vec<&(String, f64, f64)> = self.runs.iter().filter(|(name, _, _)| name == corner).collect();
        let [short, long] = runs[..] else {
            return Err(format!("no two rppd runs at {corner}"));
        };
        Ok((short, long))
    }

    pub fn at(&self, corner: &str, length: f64) -> Result<f64, String> {
        let (short, long) = self.ends(corner)?;
        let ohms = short.2 + (length - short.1) * (long.2 - short.2) / (long.1 - short.1);
        if !(ohms.is_finite() && ohms > 0.0) {
            return Err(format!("the rppd runs at {corner} give {ohms} ohm at {:.3} um", length * 1e6));
        }
        Ok(ohms)
    }

    /// The length that gives `ohms` at `corner`.
    pub fn length_for(&self, corner: &str, ohms: f64) -> Result<f64, String> {
        let (short, long) = self.ends(corner)?;
        let length = short.1 + (ohms - short.2) * (long.1 - short.1) / (long.2 - short.2);
        if !length.is_finite() {
            return Err(format!("the rppd runs at {corner} give no length for {ohms} ohm"));
        }
        Ok(length)
    }
}

// STEP 1, PTAT SCALE

/// IC1 at a corner over IC1 at tt: the reference is VT ln(pair ratio) / R of the PTAT resistor.
pub fn ptat_scale(kelvin: f64, typical_kelvin: f64, typical_ohms: f64, ohms: f64) -> f64 {
    kelvin / typical_kelvin * typical_ohms / ohms
}

pub struct PtatScale {
    pub length: f64, // of the PTAT resistor, at which `scales` is taken
    pub resistor: RppdRuns,
    pub scales: Vec<f64>, // in the order of the corners
}

impl PtatScale {
    pub fn at(&self, corners: &[Corner], typical: usize, length: f64) -> Result<Vec<f64>, String> {
        let typical_ohms = self.resistor.at(&corners[typical].name, length)?;
        corners
            .iter()
            .map(|corner| {
                let ohms = self.resistor.at(&corner.name, length)?;
                Ok(ptat_scale(kelvin(corner), kelvin(&corners[typical]), typical_ohms, ohms))
            })
            .collect()
    }
}

const PTAT_SHORT: f64 = 10e-6;
const PTAT_LONG: f64 = 40e-6;

/// The PTAT scale of every corner at the spec's length of the PTAT resistor, as step 1 takes it.
pub fn ptat_scales(kit: &Kit, spec: &Spec, corners: &[Corner], typical: usize, work: &Path) -> Result<PtatScale, String> {
    let length = spec.search.ptat_length;
    let runs = device::rppd(kit, corners, spec.bias.ptat_width, &[PTAT_SHORT, PTAT_LONG], work).map_err(text)?;
    let resistor = RppdRuns { runs };
    let mut found = PtatScale { length, resistor, scales: Vec::new() };
    found.scales = found.at(corners, typical, length)?;
    Ok(found)
}

fn step_ptat_scale(
    kit: &Kit,
    spec: &Spec,
    corners: &[Corner],
    typical: usize,
    work: &Path,
    print: &mut dyn FnMut(&str),
) -> Result<PtatScale, String> {
    let width = spec.bias.ptat_width;
    let length = spec.search.ptat_length;
    let found = ptat_scales(kit, spec, corners, typical, work)?;
    print(&format!(
        "step 1: PTAT reference at every corner and crossing: IC1 scales with (T/T_tt) (R_tt/R) of the PTAT \
         resistor, rppd {:.2} um wide, taken {:.2} um long",
        width * 1e6,
        length * 1e6
    ));
    for (corner, scale) in corners.iter().zip(&found.scales) {
        print(&format!(
            "  {:<18} {:>5.3} V, T = {:6.2} K, rppd {:8.1} ohm, IC1 scale {:.4}",
            corner.name,
            corner.vdd,
            kelvin(corner),
            found.resistor.at(&corner.name, length)?,
            scale
        ));
    }
    Ok(found)
}

// STEP 2, COLLECTOR VOLTAGES

/// The collector current at tt at which step 2 finds the collector voltages of every candidate.
pub fn held_current(spec: &Spec) -> f64 {
    spec.search.currents[spec.search.currents.len() / 2]
}

/// The collector voltages that step 2 holds at every corner, at the middle current of the
/// search times the corner's PTAT scale.
pub fn held_voltages(kit: &Kit, spec: &Spec, corners: &[Corner], scales: &[f64], work: &Path) -> Result<Vec<Voltages>, String> {
    let middle = held_current(spec);
    let currents: Vec<f64> = scales.iter().map(|scale| middle * scale).collect();
    let divider = (spec.bias.cascode_upper, spec.bias.cascode_lower);
    let bases = device::cascode_base(kit, corners, &currents, divider, spec.carried.cascode_nx, work).map_err(text)?;
    Ok(corners.iter().zip(bases).map(|(corner, base)| Voltages::new(corner.vdd, base)).collect())
}

fn step_collector_voltages(
    kit: &Kit,
    spec: &Spec,
    corners: &[Corner],
    scales: &[f64],
    vce_max: f64,
    work: &Path,
    print: &mut dyn FnMut(&str),
) -> Result<Vec<Voltages>, String> {
    let middle = held_current(spec);
    let currents: Vec<f64> = scales.iter().map(|scale| middle * scale).collect();
    let (upper, lower) = (spec.bias.cascode_upper, spec.bias.cascode_lower);
    print(&format!(
        "step 2: VCAS from XRCASH (rppd {:.2} x {:.2} um) over XRCASL (rppd {:.2} x {:.2} um) and two npn13G2 diodes, \
         loaded by both Q2 (Nx = {}) at {:.3} mA times the PTAT scale; VCE of Q1 = MID, VCE of Q2 at most VDD - MID \
         (no drop across RL)",
        upper.w * 1e6,
        upper.l * 1e6,
        lower.w * 1e6,
        lower.l * 1e6,
        spec.carried.cascode_nx,
        middle * 1e3
    ));
    let held = held_voltages(kit, spec, corners, scales, work)?;
    let mut voltages = Vec::new();
    for ((corner, current), at) in corners.iter().zip(&currents).zip(held) {
        print(&format!(
            "  {:<18} IC1 {:.3} mA, VCAS {:.3} V, VBE2 {:.3} V, VCE1 {:.3} V, VCE2 up to {:.3} V",
            corner.name,
            current * 1e3,
            at.vcas,
            at.vbe,
            at.first,
            at.second
        ));
        check_collectors(&corner.name, &at, vce_max)?;
        voltages.push(at);
    }
    Ok(voltages)
}

// STEP 3, OPERATING POINTS

/// One corner: its PTAT scale and the operating points of the search.
struct Cornered {
    corner: Corner,
    scale: f64,
    inputs: Vec<OpPoint>,
    cascodes: Vec<OpPoint>,
}

/// One half of a candidate at one corner, as the lumped network takes it.
#[derive(Clone, Copy)]
struct Half<'a> {
    corner: &'a str,
    device: Device,
    collector: Collector,
    around: Surround,
}

impl Cornered {
    /// The half of the candidate at `index` of the search, fed from `source` ohms.
    fn at(&self, spec: &Spec, pad: f64, index: usize, source: f64) -> Result<Half<'_>, String> {
        let point = &self.inputs[index];
        let upper = self
            .cascode_at(point.current)
            .ok_or_else(|| format!("no cascode operating point at {:.3} mA at {}", point.current * 1e3, self.corner.name))?;
        Ok(Half {
            corner: &self.corner.name,
            device: pair(point),
            collector: cascode(upper),
            around: surround(spec, pad, point, kelvin(&self.corner), source),
        })
    }

    fn cascode_at(&self, current: f64) -> Option<&OpPoint> {
        self.cascodes.iter().find(|upper| upper.current == current)
    }
}

struct Folders<'a> {
    cache: &'a Path,
    work: &'a Path,
}

fn step_operating_points(
    kit: &Kit,
    spec: &Spec,
    corners: &[Corner],
    scales: &[f64],
    voltages: &[Voltages],
    folders: &Folders,
    print: &mut dyn FnMut(&str),
) -> Result<Vec<Cornered>, String> {
    print("step 3: operating points of every candidate at every corner and crossing, PTAT reference, base fed through Rb from the replica");
    let carried = &spec.carried;
    let mut cornered = Vec::new();
    for ((corner, scale), voltages) in corners.iter().zip(scales).zip(voltages) {
        let at = Grid {
            nx: spec.search.emitter_counts.clone(),
            instances: spec.search.instance_counts.clone(),
            currents: spec.search.currents.iter().map(|current| current * scale).collect(),
            collector_voltage: voltages.first,
            base_feed: base_feed(spec),
            replica_nx: carried.replica_nx,
            frequency: spec.frequency,
            corner: corner.clone(),
        };
        let upper = Grid { nx: vec![carried.cascode_nx], instances: vec![1], collector_voltage: voltages.second, ..at.clone() };
        let folder = folders.work.join(&corner.name);
        let mut log = |line: &str| print(&format!("  {line}"));
        let inputs = device::table(&at, kit, folders.cache, &folder.join("input"), &mut log).map_err(text)?;
        let cascodes = device::table(&upper, kit, folders.cache, &folder.join("cascode"), &mut log).map_err(text)?;
        cornered.push(Cornered { corner: corner.clone(), scale: *scale, inputs, cascodes });
    }
    Ok(cornered)
}

// STEP 4, CANDIDATES

fn reflection(z: C, resistance: f64) -> f64 {
    ((z - resistance) / (z + resistance)).norm()
}

fn describe(candidate: &str, trial: &Match) -> String {
    format!("{candidate} with Le = {:.3} nH, Lb = {:.2} nH", trial.emitter * 1e9, trial.base * 1e9)
}

/// Base and emitter inductance near the match of tt with the smallest worst reflection over
/// the corners, by a coarse grid and a finer one around its best; returns the worst S11 in dB
/// and its corner.
fn centre(
    halves: &[Half],
    matched: &Match,
    resistance: f64,
    shortest: f64,
    candidate: &str,
) -> Result<(Match, f64, String), String> {
    let worst = |trial: &Match| {
        let reflections = halves.iter().map(|half| {
            let z = sizing::input_impedance(&half.device, &half.collector, &half.around, trial);
            (half.corner, reflection(z, resistance))
        });
        worst_reflection(&describe(candidate, trial), reflections)
    };
    let search = |around: Match, base_span: f64, emitter_span: f64, steps: usize| -> Result<Match, String> {
        let around = Match { emitter: around.emitter.max(shortest), ..around };
        let mut trials = vec![around];
        for base_step in 0..=steps {
            for emitter_step in 0..=steps {
                let trial = Match {
                    base: around.base * (1.0 + base_span * (2.0 * base_step as f64 / steps as f64 - 1.0)),
                    emitter: around.emitter * (1.0 + emitter_span * (2.0 * emitter_step as f64 / steps as f64 - 1.0)),
                };
                if trial.emitter >= shortest {
                    trials.push(trial);
                }
            }
        }
        let mut scored = Vec::with_capacity(trials.len());
        for trial in trials {
            let (value, corner) = worst(&trial)?;
            scored.push((value, (trial, corner)));
        }
        let place = |(trial, corner): &(Match, &str)| Place { corner: corner.to_string(), candidate: describe(candidate, trial) };
        let (_, (best, _)) = least_by(scored, "the worst |S11|", place)?;
        Ok(best)
    };
    let coarse = search(*matched, 0.15, 0.5, 30)?;
    let fine = search(coarse, 0.01, 0.034, 10)?;
    let (value, corner) = worst(&fine)?;
    Ok((fine, 20.0 * value.log10(), corner.to_string()))
}

/// A bound of the search. A candidate that fails one is not taken, and the bounds that the
/// candidates of lower NF around the chosen one fail are the bounds that end the search.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Bound {
    ModelRange,
    Row,
    Supply,
    Match,
    ShortestBondwire,
    S11Margin,
    GainTarget,
}

impl Bound {
    pub fn name(self) -> &'static str {
        match self {
            Bound::ModelRange => "the model's range of npn13G2",
            Bound::Row => "the longest Q1 row of the floorplan",
            Bound::Supply => "the supply budget with mismatch",
            Bound::Match => "the largest Rin that the input network reaches",
            Bound::ShortestBondwire => "the shortest emitter bondwire",
            Bound::S11Margin => "the S11 margin over the corners",
            Bound::GainTarget => "the gain target",
        }
    }
}

// the valid range that the npn13G2 model card states
pub const MODEL_NX: u32 = 10;
pub const MODEL_CURRENT_PER_NX: f64 = 3e-3;
pub const MODEL_VBE: (f64, f64) = (0.65, 0.96);
pub const MODEL_VCE: (f64, f64) = (0.4, 2.0);

/// One operating point of npn13G2 lies inside the model's range: `current` and `vbe` of a half
/// with `emitters` emitters in all, each instance of `nx` emitters.
pub fn in_model_range(nx: u32, emitters: u32, current: f64, vbe: f64) -> bool {
    nx <= MODEL_NX
        && current / f64::from(emitters) < MODEL_CURRENT_PER_NX
        && (MODEL_VBE.0..=MODEL_VBE.1).contains(&vbe)
}

/// The VCE that step 2 holds for Q1 and Q2 lies inside the model's range.
pub fn collectors_in_model_range(voltages: &Voltages) -> bool {
    [voltages.first, voltages.second].iter().all(|vce| (MODEL_VCE.0..=MODEL_VCE.1).contains(vce))
}

/// The row of Q1 instances of a half fits the floorplan.
pub fn row_fits(nx: u32, instances: u32, longest: f64) -> bool {
    crate::layout::core::input_row(nx, instances) <= longest
}

/// The longest RL of a corner: its drop at IC1 takes Q2's collector down to its base, VCAS,
/// and no further, so that Q2 stays out of saturation.
pub fn longest_load(vdd: f64, vcas: f64, current: f64) -> f64 {
    (vdd - vcas) / current
}

/// One candidate of the search: an operating point of the input device at tt and the input
/// resistance of a half, with every bound that it fails.
#[derive(Clone, Debug, PartialEq)]
pub struct Trial {
    pub point: usize,
    pub resistance: f64,
    pub label: String,
    pub matched: Option<Match>, // centred over the corners
    pub worst: f64,             // S11 in dB at worst_corner, NaN without a match
    pub worst_corner: String,
    pub noise: f64, // NF in dB at tt, NaN without a match
    pub gain: f64,  // worst gain in dB with the longest RL that the headroom allows
    pub failed: Vec<Bound>,
}

impl Trial {
    pub fn holds(&self) -> bool {
        self.failed.is_empty()
    }
}

/// The candidate with the lowest NF at tt among those that hold every bound.
pub fn lowest_noise<'a>(trials: impl IntoIterator<Item = &'a Trial>) -> Result<&'a Trial, String> {
    let place = |trial: &&Trial| Place { corner: "tt".into(), candidate: trial.label.clone() };
    let held = trials.into_iter().filter(|trial| trial.holds()).map(|trial| (trial.noise, trial));
    least_by(held, "the NF", place).map(|(_, trial)| trial)
}

/// The candidate with the smallest worst S11 among those that fail the S11 margin alone.
pub fn closest<'a>(trials: impl IntoIterator<Item = &'a Trial>) -> Result<&'a Trial, String> {
    let place = |trial: &&Trial| Place { corner: trial.worst_corner.clone(), candidate: trial.label.clone() };
    let near = trials.into_iter().filter(|trial| trial.failed == [Bound::S11Margin]).map(|trial| (trial.worst, trial));
    least_by(near, "the worst S11", place).map(|(_, trial)| trial)
}

/// Place of a candidate on the grid of the search: positions in the spec's lists of emitter
/// counts, instance counts, currents and input resistances.
pub type Position = [usize; 4];

pub const AXES: [&str; 4] = ["Nx", "instances", "IC1", "Rin"];

/// Sizes of the grid's axes, in the order of `Position`.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Shape(pub [usize; 4]);

impl Shape {
    pub fn index(&self, at: Position) -> usize {
        let [nx, instances, currents, resistances] = self.0;
        debug_assert!(at[0] < nx && at[1] < instances && at[2] < currents && at[3] < resistances);
        ((at[0] * instances + at[1]) * currents + at[2]) * resistances + at[3]
    }

    pub fn position(&self, index: usize) -> Position {
        let [_, instances, currents, resistances] = self.0;
        [index / resistances / currents / instances, index / resistances / currents % instances, index / resistances % currents, index % resistances]
    }

    pub fn len(&self) -> usize {
        self.0.iter().product()
    }
}

/// What lies one step from the chosen candidate along one axis.
#[derive(Clone, Debug, PartialEq)]
pub enum Side {
    /// a candidate of higher NF, so the NF rises that way
    Rises(usize),
    /// a candidate of lower or unknown NF that fails these bounds
    Bounded(usize, Vec<Bound>),
    /// past the largest emitter count of the model, or fewer than one instance
    Closed(&'static str),
    /// past the edge of the grid, where nothing is known
    Open,
}

/// Each side of the chosen candidate along every axis: axis, step (-1 or +1) and what lies
/// there. `values` gives the emitter and instance counts, to close the sides that no grid can
/// widen.
pub fn sides(trials: &[Trial], shape: Shape, chosen: usize, emitter_counts: &[u32], instance_counts: &[u32]) -> Vec<(usize, i64, Side)> {
    let at = shape.position(chosen);
    let mut found = Vec::new();
    for axis in 0..4 {
        for step in [-1i64, 1] {
            let next = at[axis] as i64 + step;
            let side = if next < 0 || next >= shape.0[axis] as i64 {
                match (axis, step) {
                    (0, 1) if emitter_counts[at[0]] >= MODEL_NX => Side::Closed(Bound::ModelRange.name()),
                    (1, -1) if instance_counts[at[1]] <= 1 => Side::Closed("one instance, the fewest"),
                    _ => Side::Open,
                }
            } else {
                let mut there = at;
                there[axis] = next as usize;
                let index = shape.index(there);
                let trial = &trials[index];
                if trial.holds() || trial.noise > trials[chosen].noise {
                    Side::Rises(index)
                } else {
                    Side::Bounded(index, trial.failed.clone())
                }
            };
            found.push((axis, step, side));
        }
    }
    found
}

/// The bounds that end the search, none for an interior optimum; a side open to the edge of
/// the grid is an error that names the axis to widen.
pub fn ending(found: &[(usize, i64, Side)]) -> Result<Vec<Bound>, String> {
    let mut bounds = Vec::new();
    for (axis, step, side) in found {
        match side {
            Side::Open => {
                return Err(format!(
                    "the search ends at the {} edge of the grid in {}, not at a bound: widen the list of the search",
                    if *step < 0 { "lower" } else { "upper" },
                    AXES[*axis]
                ))
            }
            Side::Bounded(_, failed) => bounds.extend(failed),
            Side::Closed(name) if *name == Bound::ModelRange.name() => bounds.push(Bound::ModelRange),
            _ => {}
        }
    }
    bounds.sort();
    bounds.dedup();
    Ok(bounds)
}

/// The candidate taken: its operating point, its input resistance, its centred match and its
/// NF at tt in dB.
pub struct Choice {
    pub index: usize,
    pub resistance: f64,
    pub matched: Match,
    pub noise_db: f64,
}

/// What every candidate is judged against.
struct Judge<'a> {
    spec: &'a Spec,
    pad: f64,
    budget: SupplyBudget,
    s11_goal: f64,
    gain_target: f64,
    shortest: f64,
    cornered: &'a [Cornered],
    voltages: &'a [Voltages],
    load: &'a RppdRuns,
    typical: usize,
}

impl Judge<'_> {
    fn trial(&self, point: usize, resistance: f64) -> Result<Trial, String> {
        let at = &self.cornered[self.typical].inputs[point];
        let label = format!(
            "Nx = {:2} x {}, IC1 = {:.3} mA, Rin = {:5.1} ohm",
            at.nx,
            at.instances,
            at.ic * 1e3,
            resistance
        );
        let mut failed = Vec::new();
        let emitters = at.nx * at.instances;
        let inside = self.cornered.iter().zip(self.voltages).all(|(corner, voltages)| {
            let input = &corner.inputs[point];
            in_model_range(at.nx, emitters, input.ic, input.vbe) && collectors_in_model_range(voltages)
        });
        if !inside {
            failed.push(Bound::ModelRange);
        }
        if !row_fits(at.nx, at.instances, self.spec.longest_row) {
            failed.push(Bound::Row);
        }
        let currents = self.cornered.iter().map(|corner| (corner.corner.name.as_str(), corner.inputs[point].ic));
        if !self.budget.holds(worst_current(&label, currents)?.0) {
            failed.push(Bound::Supply);
        }
        let halves = self
            .cornered
            .iter()
            .map(|corner| corner.at(self.spec, self.pad, point, resistance))
            .collect::<Result<Vec<_>, _>>()?;
        let half = &halves[self.typical];
        let mut trial = Trial {
            point,
            resistance,
            label,
            matched: None,
            worst: f64::NAN,
            worst_corner: String::new(),
            noise: f64::NAN,
            gain: f64::NAN,
            failed,
        };
        let Ok(exact) = sizing::solve_match(&half.device, &half.collector, &half.around, resistance) else {
            trial.failed.push(Bound::Match);
            return Ok(trial);
        };
        if exact.emitter < self.shortest {
            trial.failed.push(Bound::ShortestBondwire);
        }
        let (matched, worst, corner) = centre(&halves, &exact, resistance, self.shortest, &trial.label)?;
        trial.worst = worst;
        trial.worst_corner = corner;
        trial.noise = decibels(sizing::performance(&half.device, &half.collector, &half.around, &matched).noise_factor);
        if !counts(worst, self.s11_goal) {
            trial.failed.push(Bound::S11Margin);
        }
        trial.gain = self.headroom_gain(point, &halves, &matched, &trial.label)?;
        if !(trial.gain >= self.gain_target) {
            trial.failed.push(Bound::GainTarget);
        }
        trial.matched = Some(matched);
        Ok(trial)
    }

    /// The worst gain over the corners with RL as long as the headroom of Q2 allows at every
    /// corner.
    fn headroom_gain(&self, point: usize, halves: &[Half], matched: &Match, label: &str) -> Result<f64, String> {
        let mut longest = f64::INFINITY;
        for (corner, voltages) in self.cornered.iter().zip(self.voltages) {
            let ohms = longest_load(corner.corner.vdd, voltages.vcas, corner.inputs[point].ic);
            longest = longest.min(self.load.length_for(&corner.corner.name, ohms)?);
        }
        let gms = transconductances(halves, matched);
        let gains = corner_gains(self.spec, self.load, self.cornered, point, &gms, longest)?;
        Ok(worst_gain(label, gains)?.0)
    }
}

/// Every candidate of the grid, judged on as many threads as the machine has, in the order of
/// `Shape::index`.
fn judge_all(judge: &Judge, resistances: &[f64]) -> Result<Vec<Trial>, String> {
    let points = judge.cornered[judge.typical].inputs.len();
    let total = points * resistances.len();
    let threads = std::thread::available_parallelism().map_or(1, usize::from).min(total).max(1);
    let chunk = total.div_ceil(threads);
    let parts: Vec<Result<Vec<Trial>, String>> = std::thread::scope(|scope| {
        let handles: Vec<_> = (0..threads)
            .map(|thread| {
                scope.spawn(move || {
                    (thread * chunk..total.min((thread + 1) * chunk))
                        .map(|index| judge.trial(index / resistances.len(), resistances[index % resistances.len()]))
                        .collect()
                })
            })
            .collect();
        handles.into_iter().map(|handle| handle.join().unwrap_or_else(|_| Err("a thread of the search panicked".into()))).collect()
    });
    let mut trials = Vec::with_capacity(total);
    for part in parts {
        trials.extend(part?);
    }
    Ok(trials)
}

fn failures(failed: &[Bound]) -> String {
    failed.iter().map(|bound| bound.name()).collect::<Vec<_>>().join(", ")
}

fn describe_trial(trial: &Trial) -> String {
    match trial.matched {
        Some(matched) => format!(
            "{}: Le = {:.3} nH, Lb = {:5.2} nH, worst S11 {:6.2} dB, NF = {:.3} dB, gain up to {:5.2} dB",
            trial.label,
            matched.emitter * 1e9,
            matched.base * 1e9,
            trial.worst,
            trial.noise,
            trial.gain
        ),
        None => format!("{}: no Le gives the match", trial.label),
    }
}

fn step_candidates(judge: &Judge, s11_max: f64, print: &mut dyn FnMut(&str)) -> Result<Choice, String> {
    let spec = judge.spec;
    let budget = judge.budget;
    let resistances = &spec.search.input_resistances;
    print(&format!(
        "step 4: every operating point at every Rin of a half from {:.1} to {:.1} ohm. A candidate holds where IC per \
         emitter stays under {:.0} mA, VBE of Q1 from {:.2} to {:.2} V and VCE of Q1 and Q2 from {:.1} to {:.1} V at \
         every corner (the model's range), the row of Q1 instances of a half is {:.0} um or shorter (the floorplan), \
         2 IC1 + I_bias stays under {:.2} mA x {:.2} = \
         {:.3} mA at every corner (the supply budget), some Le gives Zin = Rin + j0 at tt (exact on the lumped network), \
         that Le is {:.2} nH or more (the shortest emitter bondwire), the worst S11 over the corners with Le and Lb centred \
         is {:.1} dB or lower (the S11 margin, limit {:.1} dB less {:.1} dB), and RL up to the length that keeps Q2's \
         collector over VCAS at every corner reaches {:.1} dB at the worst corner (the gain target). The lowest NF at tt \
         is taken.",
        resistances.iter().cloned().fold(f64::INFINITY, f64::min),
        resistances.iter().cloned().fold(0.0, f64::max),
        MODEL_CURRENT_PER_NX * 1e3,
        MODEL_VBE.0,
        MODEL_VBE.1,
        MODEL_VCE.0,
        MODEL_VCE.1,
        spec.longest_row * 1e6,
        budget.idd_max * 1e3,
        1.0 - budget.margin,
        budget.limit() * 1e3,
        judge.shortest * 1e9,
        judge.s11_goal,
        s11_max,
        spec.budget.s11_margin_db,
        judge.gain_target
    ));
    let trials = judge_all(judge, resistances)?;
    let shape = Shape([
        spec.search.emitter_counts.len(),
        spec.search.instance_counts.len(),
        spec.search.currents.len(),
        resistances.len(),
    ]);
    if shape.len() != trials.len() {
        return Err(format!("the search judged {} candidates on a grid of {}", trials.len(), shape.len()));
    }

    // BEST AT EVERY RIN
    print("  the lowest NF at each Rin:");
    for (position, resistance) in resistances.iter().enumerate() {
        let at = trials.iter().skip(position).step_by(resistances.len());
        match lowest_noise(at.clone()) {
            Ok(best) => print(&format!("    {}", describe_trial(best))),
            Err(_) => {
                let mut tally = std::collections::BTreeMap::new();
                for trial in at {
                    for bound in &trial.failed {
                        *tally.entry(*bound).or_insert(0) += 1;
                    }
                }
                let counted: Vec<String> = tally.iter().map(|(bound, count)| format!("{} {count}", bound.name())).collect();
                print(&format!("    Rin = {resistance:5.1} ohm: no candidate holds ({})", counted.join(", ")));
            }
        }
    }

    if trials.iter().all(|trial| trial.failed.contains(&Bound::Supply)) {
        let place = |trial: &&Trial| Place { corner: "every corner".into(), candidate: trial.label.clone() };
        let supplies = trials.iter().map(|trial| {
            let current = judge.cornered.iter().map(|corner| corner.inputs[trial.point].ic).fold(0.0, f64::max);
            (budget.supply(current), trial)
        });
        let (lowest, _) = least_by(supplies, "the supply current", place)?;
        return Err(format!(
            "the supply budget leaves {:.3} mA for both halves at the worst corner, below every current of the search \
             (the lowest candidate draws {:.3} mA with the bias there)",
            (budget.limit() - budget.bias) * 1e3,
            lowest * 1e3
        ));
    }
    let chosen = match lowest_noise(&trials) {
        Ok(chosen) => chosen,
        Err(_) => {
            let nearest = closest(&trials).map_err(|_| {
                "no candidate of the search holds the model's range, the supply budget, the match, the shortest emitter \
                 bondwire and the gain target together"
                    .to_string()
            })?;
            if nearest.worst > s11_max {
                return Err(format!(
                    "no candidate of the search keeps S11 under the limit of {s11_max:.1} dB at every corner; the best reaches {:.2} dB at {}",
                    nearest.worst, nearest.worst_corner
                ));
            }
            print(&format!(
                "  no candidate keeps S11 at {:.1} dB or lower at every corner, so the margin is not met: the candidate with \
                 the smallest worst S11 ({:.2} dB) is taken",
                judge.s11_goal, nearest.worst
            ));
            nearest
        }
    };
    let chosen_index = trials.iter().position(|trial| std::ptr::eq(trial, chosen)).expect("the chosen trial is in the list");

    // EVERY OPERATING POINT AT THE CHOSEN RIN
    print(&format!("  every operating point at Rin = {:.1} ohm:", chosen.resistance));
    for trial in trials.iter().filter(|trial| trial.resistance == chosen.resistance) {
        let verdict = if trial.holds() { "holds".to_string() } else { format!("fails {}", failures(&trial.failed)) };
        print(&format!("    {}; {verdict}", describe_trial(trial)));
    }

    // WHAT ENDS THE SEARCH
    let found = sides(&trials, shape, chosen_index, &spec.search.emitter_counts, &spec.search.instance_counts);
    print(&format!("  around the chosen {}:", chosen.label));
    for (axis, step, side) in &found {
        let direction = format!("{} {}", AXES[*axis], if *step < 0 { "down" } else { "up" });
        let line = match side {
            Side::Rises(index) => format!("NF rises to {:.3} dB at {}", trials[*index].noise, trials[*index].label),
            Side::Bounded(index, failed) => {
                let noise = if trials[*index].noise.is_finite() { format!("NF {:.3} dB", trials[*index].noise) } else { "no NF".into() };
                format!("{} ({noise}) fails {}", trials[*index].label, failures(failed))
            }
            Side::Closed(name) => format!("closed by {name}"),
            Side::Open => "the edge of the grid".to_string(),
        };
        print(&format!("    {direction:<14} {line}"));
    }
    let bounds = ending(&found).unwrap_or_default();
    let balun = (2.0 * chosen.resistance / spec.source_resistance).sqrt();
    if bounds.is_empty() {
        print(&format!(
            "  the search ends at an interior optimum: Rin = {:.1} ohm, balun ratio {:.3}, because the NF rises along every axis",
            chosen.resistance, balun
        ));
    } else {
        print(&format!(
            "  the search ends at {}: Rin = {:.1} ohm, balun ratio {:.3}, because every neighbour of lower NF fails a bound",
            failures(&bounds),
            chosen.resistance,
            balun
        ));
    }
    let matched = chosen.matched.ok_or_else(|| format!("{} was taken without a match", chosen.label))?;
    Ok(Choice { index: chosen.point, resistance: chosen.resistance, matched, noise_db: chosen.noise })
}

// STEP 5, THE CHOSEN CANDIDATE

struct Chosen<'a> {
    point: OpPoint,
    halves: Vec<Half<'a>>,
}

fn step_chosen<'a>(
    spec: &Spec,
    pad: f64,
    cornered: &'a [Cornered],
    typical: usize,
    choice: &Choice,
    print: &mut dyn FnMut(&str),
) -> Result<Chosen<'a>, String> {
    let point = cornered[typical].inputs[choice.index].clone();
    let halves = cornered
        .iter()
        .map(|corner| corner.at(spec, pad, choice.index, choice.resistance))
        .collect::<Result<Vec<_>, _>>()?;
    print(&format!(
        "step 5: Nx = {} x {} at IC1 = {:.3} mA at tt, at every corner",
        point.nx,
        point.instances,
        point.ic * 1e3
    ));
    for (corner, half) in cornered.iter().zip(&halves) {
        let z = sizing::input_impedance(&half.device, &half.collector, &half.around, &choice.matched);
        print(&format!(
            "  {:<18} IC1 {:.3} mA (x {:.3}), IDD {:.3} mA with the bias, Zin = {:6.2} {:+7.2}j ohm, S11 = {:6.2} dB",
            corner.corner.name,
            half.device.ic * 1e3,
            corner.scale,
            (2.0 * half.device.ic + spec.budget.bias_current) * 1e3,
            z.re,
            z.im,
            20.0 * reflection(z, choice.resistance).log10()
        ));
    }
    Ok(Chosen { point, halves })
}

// STEP 6, EXACT AGAINST FIRST ORDER AT THE MATCH

pub struct Exact {
    pub matched: Match,
    pub input_resistance: f64,
    pub balun_ratio: f64,
}

fn step_first_order(
    spec: &Spec,
    chosen: &Chosen,
    typical: usize,
    choice: &Choice,
    print: &mut dyn FnMut(&str),
) -> Result<Exact, String> {
    let Half { device, collector, around, .. } = chosen.halves[typical];
    let exact = sizing::solve_match(&device, &collector, &around, choice.resistance).map_err(|error| error.0)?;
    let result = sizing::performance(&device, &collector, &around, &exact);
    let first = sizing::first_order(&device, &collector, &around, choice.resistance, &exact, spec.source_resistance);
    let bondwire = spec.bondwire_per_meter * spec.input_bondwire_length;
    print(&format!(
        "step 6: the match of {:.1} ohm at tt, exact against first order (before the centring)",
        choice.resistance
    ));
    print(&format!(
        "  device: gm = {:.2} mS, rbb = {:.2} ohm, Cbe = {:.1} fF, Cbc = {:.1} fF, beta = {:.0}, fT = gm/(2 pi Cbe) = {:.1} GHz",
        device.gm * 1e3,
        device.rbb,
        device.cpi * 1e15,
        device.cmu * 1e15,
        chosen.point.beta,
        device.gm / device.cpi / (2.0 * std::f64::consts::PI) / 1e9
    ));
    print(&format!(
        "  Cp with Miller = Cp + Cbc (1 + gm1/gm2) = {:.1} fF, k = 1 + Cp/Cbe = {:.2}, wT = gm/Cbe = {:.3e} rad/s",
        first.pad_with_miller * 1e15,
        first.k,
        first.omega_t
    ));
    let row = |name: &str, equation: &str, exact: f64, first: f64, unit: &str| {
        format!(
            "  {name:<22} {equation:<38} exact {exact:>9.3} {unit:<4} first order {first:>9.3} {unit:<4} ({:+.1} %)",
            (first / exact - 1.0) * 100.0
        )
    };
    print(&row("Le", "Rin k^2 / wT", exact.emitter * 1e9, first.emitter * 1e9, "nH"));
    print(&row("Lb with the bondwire", "1/(w0^2 (Cbe + Cp)) - Le", (exact.base + bondwire) * 1e9, first.base_total * 1e9, "nH"));
    print(&row("Rin", "wT Le / k^2", result.input.re, first.input_resistance, "ohm"));
    print(&row("Gm", "k / (2 w0 Le)", result.transconductance.norm() * 1e3, first.transconductance * 1e3, "mS"));
    print(&row("NF", "unpackaged at the base-node Rs", decibels(result.noise_factor), decibels(first.noise_factor), "dB"));
    let balun = (2.0 * choice.resistance / spec.source_resistance).sqrt();
    print(&row("balun ratio n", "sqrt(2 Rin / R0)", balun, first.balun_ratio, ""));
    let centred = sizing::performance(&device, &collector, &around, &choice.matched);
    print(&format!(
        "  centred: Le = {:.3} nH, Lb = {:.2} nH, Zin = {:.2} {:+.2}j ohm, NF = {:.3} dB; noise of each part against the source's:",
        choice.matched.emitter * 1e9,
        choice.matched.base * 1e9,
        centred.input.re,
        centred.input.im,
        choice.noise_db
    ));
    for (label, share) in &centred.noise {
        print(&format!("    {label:<18} {share:.4}"));
    }
    Ok(Exact { matched: exact, input_resistance: result.input.re, balun_ratio: balun })
}

// STEP 7, LOAD FOR THE GAIN ROW AT THE WORST CORNER

pub struct Load {
    pub length: f64,
    pub worst_gain: f64,
}

/// The gain in dB of `gm` into RL of `load` ohms in parallel with the mixer load and the
/// output capacitance of the cascode `upper` and the pin.
pub fn load_gain(spec: &Spec, gm: f64, load: f64, upper: &OpPoint) -> f64 {
    let omega = spec.omega();
    let shunt = C::new(0.0, omega * (spec.mixer_shunt + upper.cbc + upper.cbep + upper.cbcp));
    let mixer = C::new(spec.mixer_resistance, -1.0 / (omega * spec.mixer_coupling));
    let z = 1.0 / (1.0 / load + 1.0 / mixer + shunt);
    20.0 * (gm * z.norm()).log10()
}

/// |Gm| of the half at every corner with the match `matched`.
fn transconductances(halves: &[Half], matched: &Match) -> Vec<f64> {
    halves
        .iter()
        .map(|half| sizing::performance(&half.device, &half.collector, &half.around, matched).transconductance.norm())
        .collect()
}

/// The gain at every corner of the candidate at `point`, with transconductances `gms` into RL
/// of `length` at that corner's rppd.
fn corner_gains<'a>(
    spec: &Spec,
    load: &RppdRuns,
    cornered: &'a [Cornered],
    point: usize,
    gms: &[f64],
    length: f64,
) -> Result<Vec<(&'a str, f64)>, String> {
    cornered
        .iter()
        .zip(gms)
        .map(|(corner, gm)| {
            let current = corner.inputs[point].current;
            let upper = corner
                .cascode_at(current)
                .ok_or_else(|| format!("no cascode operating point at {:.3} mA at {}", current * 1e3, corner.corner.name))?;
            Ok((corner.corner.name.as_str(), load_gain(spec, *gm, load.at(&corner.corner.name, length)?, upper)))
        })
        .collect()
}

fn step_load(
    spec: &Spec,
    gain_min: f64,
    load: &RppdRuns,
    cornered: &[Cornered],
    chosen: &Chosen,
    choice: &Choice,
    print: &mut dyn FnMut(&str),
) -> Result<Load, String> {
    let target = gain_min + spec.budget.gain_margin_db;
    let width = spec.carried.load_w;
    let gms = transconductances(&chosen.halves, &choice.matched);
    let gains = |length: f64| corner_gains(spec, load, cornered, choice.index, &gms, length);
    let candidate = format!("RL of rppd {:.1} um wide", width * 1e6);
    let worst = |length: f64| -> Result<f64, String> {
        let label = format!("{candidate} and {:.3} um long", length * 1e6);
        Ok(worst_gain(&label, gains(length)?)?.0)
    };
    let length = load_length(worst, target)?;
    print(&format!(
        "step 7: RL, rppd {:.1} um wide, for {target:.1} dB (limit {gain_min:.1} dB plus {:.1} dB) at the worst corner, \
         |Gm (RL || mixer || output capacitance)|: l = {:.3} um",
        width * 1e6,
        spec.budget.gain_margin_db,
        length * 1e6
    ));
    for (corner, gain) in gains(length)? {
        print(&format!("  {:<18} RL {:6.2} ohm, gain {:6.2} dB", corner, load.at(corner, length)?, gain));
    }
    Ok(Load { length, worst_gain: worst(length)? })
}

// STEP 8, PACKAGE AND REPLICA FEED

pub struct Package {
    pub base_inductor: f64,
    pub emitter_length: f64,
    pub ratio: f64, // emitters of a half over the replica's
    pub replica_feed_length: f64,
}

fn step_package(
    kit: &Kit,
    spec: &Spec,
    point: &OpPoint,
    matched: &Match,
    work: &Path,
    print: &mut dyn FnMut(&str),
) -> Result<Package, String> {
    let feed = base_feed(spec);
    let emitter_length = round_to(matched.emitter / spec.bondwire_per_meter, 1e-6);
    let base_inductor = round_to(matched.base, 10e-12);
    let ratio = (point.nx * point.instances) as f64 / spec.carried.replica_nx as f64;
    let replica_feed_length =
        device::replica_feed_length(kit, &feed, ratio * feed.segments as f64, work).map_err(text)?;
    print(&format!(
        "step 8: external base inductor {:.2} nH, emitter bondwire {:.3} mm ({:.3} nH at {:.2} nH/mm), \
         replica base feed {:.2} um of rppd ({ratio} times the feed of one half)",
        base_inductor * 1e9,
        emitter_length * 1e3,
        matched.emitter * 1e9,
        spec.bondwire_per_meter * 1e6,
        replica_feed_length * 1e6
    ));
    Ok(Package { base_inductor, emitter_length, ratio, replica_feed_length })
}

// STEP 9, PTAT RESISTOR

pub struct PtatResistor {
    pub resistance: f64,
    pub length: f64,
}

fn step_ptat_resistor(
    kit: &Kit,
    spec: &Spec,
    point: &OpPoint,
    ratio: f64,
    corners: &[Corner],
    typical: usize,
    scale: &PtatScale,
    work: &Path,
    print: &mut dyn FnMut(&str),
) -> Result<PtatResistor, String> {
    // The replica carries iref, the stand-in's reference, so IC1 follows the same PTAT scale.
    let reference = point.current / ratio;
    let branch = reference / spec.bias.mirror_ratio();
    let thermal_voltage = BOLTZMANN * kelvin(&corners[typical]) / CHARGE;
    let resistance = thermal_voltage * spec.bias.pair_ratio().ln() / branch;
    let length = device::rppd_length_for(kit, spec.bias.ptat_width, resistance, work).map_err(text)?;
    let length = round_to(length, 5e-9);
    print(&format!(
        "step 9: PTAT resistor for {:.2} uA a branch ({:.2} uA into the replica over {} to {}): \
         VT ln({}) / I = {:.1} ohm, rppd {:.2} um wide and {:.3} um long; the PTAT scale at that length \
         against the {:.3} um of step 1:",
        branch * 1e6,
        reference * 1e6,
        spec.bias.mirror_replica,
        spec.bias.mirror_reference,
        spec.bias.pair_ratio(),
        resistance,
        spec.bias.ptat_width * 1e6,
        length * 1e6,
        scale.length * 1e6
    ));
    let solved = scale.at(corners, typical, length)?;
    for ((corner, used), at) in corners.iter().zip(&scale.scales).zip(&solved) {
        print(&format!(
            "  {:<18} IC1 scale {:.4} at {:.3} um, {:.4} used ({:+.2} %)",
            corner.name,
            at,
            length * 1e6,
            used,
            (at / used - 1.0) * 100.0
        ));
    }
    Ok(PtatResistor { resistance, length })
}

pub fn size(options: &Options, print: &mut dyn FnMut(&str)) -> Result<Solved, String> {
    let spec = Spec::load(&options.spec).map_err(text)?;
    let pad = options.pad.unwrap_or(spec.pad_capacitance.value);
    let limits = Limits::read(&options.limits)?;
    let corners = all_corners(&spec, &kit::corners(&options.limits).map_err(text)?)?;
    let typical = corners.iter().position(|corner| corner.name == "tt").ok_or("the limits file has no corner tt")?;
    let kit = Kit::locate().map_err(text)?;
    let work = &options.work;
    let carried = &spec.carried;
    print(&format!("sizing for {:.4} GHz, Cp = {:.1} fF", spec.frequency / 1e9, pad * 1e15));

    let scale = step_ptat_scale(&kit, &spec, &corners, typical, &work.join("ptat_scale"), print)?;
    let voltages = step_collector_voltages(&kit, &spec, &corners, &scale.scales, limits.vce_max, &work.join("cascode_base"), print)?;
    let folders = Folders { cache: &options.cache, work };
    let cornered = step_operating_points(&kit, &spec, &corners, &scale.scales, &voltages, &folders, print)?;
    let budget = SupplyBudget { idd_max: limits.idd_max, margin: spec.budget.current_margin, bias: spec.budget.bias_current };
    let load = RppdRuns { runs: device::rppd(&kit, &corners, carried.load_w, &[1e-6, 3e-6], &work.join("load")).map_err(text)? };
    let judge = Judge {
        spec: &spec,
        pad,
        budget,
        s11_goal: limits.s11_max - spec.budget.s11_margin_db,
        gain_target: limits.gain_min + spec.budget.gain_margin_db,
        shortest: spec.emitter_min_length * spec.bondwire_per_meter,
        cornered: &cornered,
        voltages: &voltages,
        load: &load,
        typical,
    };
    let choice = step_candidates(&judge, limits.s11_max, print)?;
    let chosen = step_chosen(&spec, pad, &cornered, typical, &choice, print)?;
    let exact = step_first_order(&spec, &chosen, typical, &choice, print)?;
    let load = step_load(&spec, limits.gain_min, &load, &cornered, &chosen, &choice, print)?;
    let package = step_package(&kit, &spec, &chosen.point, &choice.matched, &work.join("replica"), print)?;
    let ptat = step_ptat_resistor(
        &kit,
        &spec,
        &chosen.point,
        package.ratio,
        &corners,
        typical,
        &scale,
        &work.join("ptat"),
        print,
    )?;

    let point = &chosen.point;
    let replica_segments = replica_segments(point.nx * point.instances, carried.replica_nx, carried.base_feed_segments)?;
    let bias = Bias { ptat_length: ptat.length, replica_segments, ..spec.bias.clone() };
    let design = Design {
        input_instances: point.instances,
        input_nx: point.nx,
        cascode_nx: carried.cascode_nx,
        load: Rppd { w: carried.load_w, l: load.length },
        base_feed_segments: carried.base_feed_segments,
        base_feed: carried.base_feed,
        decoupling_w: carried.decoupling_w,
        decoupling_l: carried.decoupling_l,
        pad_capacitance: pad,
        base_inductor: package.base_inductor,
        emitter_bondwire_length: package.emitter_length,
        balun_ratio: round_to(exact.balun_ratio, 1e-4),
        collector_current: point.current,
        replica_nx: carried.replica_nx,
        replica_feed_length: round_to(package.replica_feed_length, 5e-9),
        bias,
    };
    Ok(Solved { design })
}

/// Segments of the replica's base feed, each the geometry of one segment of a half's feed,
/// so that the replica's base drop follows Q1's at every corner.
pub fn replica_segments(emitters: u32, replica_nx: u32, feed_segments: u32) -> Result<u32, String> {
    if replica_nx == 0 || emitters % replica_nx != 0 {
        return Err(format!(
            "the replica's {replica_nx} emitters do not divide the {emitters} of a Q1 half, so its base feed is no whole number of segments"
        ));
    }
    Ok(emitters / replica_nx * feed_segments)
}

/// Writes the design file only once the solve has finished, through a temporary file,
/// so that a failed run leaves the file as it was.
pub fn write(design: &Design, path: &Path, spec: &Path, pad: f64) -> Result<(), String> {
    let first_line = format!(
        "Written by yelmatch size from {} with --cp {:.0}f; a new solve replaces it.",
        spec.display(),
        pad * 1e15
    );
    let text = design.to_toml(&first_line);
    let partial = path.with_extension("partial");
    if let Some(parent) = path.parent() {
        std::fs::create_dir_all(parent).map_err(|error| format!("{}: {error}", parent.display()))?;
    }
    std::fs::write(&partial, text).map_err(|error| format!("{}: cannot write: {error}", partial.display()))?;
    std::fs::rename(&partial, path).map_err(|error| format!("{}: cannot write: {error}", path.display()))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn replica_feed_is_whole_segments() {
        assert_eq!(replica_segments(30, 2, 4), Ok(60));
        assert_eq!(replica_segments(30, 3, 4), Ok(40));
        assert!(replica_segments(15, 2, 4).unwrap_err().contains("do not divide the 15"));
        assert!(replica_segments(30, 0, 4).is_err());
    }

    // PICKS

    const CANDIDATE: &str = "Nx = 10 x 3, IC1 = 0.875 mA";

    fn refused_at(result: Result<(f64, &str), String>, corner: &str) {
        let error = result.unwrap_err();
        assert!(error.contains(corner) && error.contains(CANDIDATE), "{error}");
    }

    #[test]
    fn generic_picks_keep_the_first_of_equals_and_refuse_an_empty_list() {
        let place = |name: &&str| Place { corner: name.to_string(), candidate: CANDIDATE.into() };
        assert_eq!(greatest_by([(1.0, "a"), (1.0, "b")], "x", place), Ok((1.0, "a")));
        assert_eq!(least_by([(1.0, "a"), (1.0, "b")], "x", place), Ok((1.0, "a")));
        assert!(greatest_by(Vec::<(f64, &str)>::new(), "x", place).unwrap_err().contains("no x to pick from"));
        assert!(least_by([(1.0, "a"), (f64::INFINITY, "b")], "x", place).unwrap_err().contains("inf"));
        assert!(greatest_by([(f64::NEG_INFINITY, "a")], "x", place).is_err());
    }

    #[test]
    fn worst_reflection_is_the_largest() {
        let figures = [("tt", 0.05), ("fast_hot", 0.22)];
        assert_eq!(worst_reflection(CANDIDATE, figures), Ok((0.22, "fast_hot")));
        let reversed = [("fast_hot", 0.22), ("tt", 0.05)];
        assert_eq!(worst_reflection(CANDIDATE, reversed), Ok((0.22, "fast_hot")));
        refused_at(worst_reflection(CANDIDATE, [("tt", 0.05), ("slow_cold", f64::NAN), ("fast_hot", 0.22)]), "slow_cold");
    }

    #[test]
    fn worst_current_is_the_largest() {
        let figures = [("slow_cold", 0.62e-3), ("fast_hot", 1.18e-3)];
        assert_eq!(worst_current(CANDIDATE, figures), Ok((1.18e-3, "fast_hot")));
        let reversed = [("fast_hot", 1.18e-3), ("slow_cold", 0.62e-3)];
        assert_eq!(worst_current(CANDIDATE, reversed), Ok((1.18e-3, "fast_hot")));
        refused_at(worst_current(CANDIDATE, [("slow_cold", 0.62e-3), ("fast_hot", f64::NAN)]), "fast_hot");
    }

    #[test]
    fn worst_gain_is_the_lowest() {
        let figures = [("tt", 18.2), ("fast_hot_hbt_wcs", 16.5)];
        assert_eq!(worst_gain(CANDIDATE, figures), Ok((16.5, "fast_hot_hbt_wcs")));
        let reversed = [("fast_hot_hbt_wcs", 16.5), ("tt", 18.2)];
        assert_eq!(worst_gain(CANDIDATE, reversed), Ok((16.5, "fast_hot_hbt_wcs")));
        // a corner whose gain failed must stop the pick, not read as the lowest gain
        refused_at(worst_gain(CANDIDATE, [("tt", 18.2), ("slow_cold", f64::NAN)]), "slow_cold");
    }

    fn trial(point: usize, worst: f64, noise: f64, failed: &[Bound]) -> Trial {
        Trial {
            point,
            resistance: 50.0,
            label: format!("candidate {point}"),
            matched: Some(Match { base: 12e-9, emitter: 1.9e-9 }),
            worst,
            worst_corner: format!("corner {point}"),
            noise,
            gain: 18.0,
            failed: failed.to_vec(),
        }
    }

    #[test]
    fn lowest_noise_is_the_least_of_those_that_hold() {
        let list = [trial(0, -16.5, 0.93, &[]), trial(1, -16.1, 0.80, &[])];
        assert_eq!(lowest_noise(&list).unwrap().point, 1);
        let reversed = [trial(1, -16.1, 0.80, &[]), trial(0, -16.5, 0.93, &[])];
        assert_eq!(lowest_noise(&reversed).unwrap().point, 1);
        // a lower NF that fails a bound is not taken
        let bounded = [trial(0, -16.5, 0.93, &[]), trial(2, -16.5, 0.79, &[Bound::Supply])];
        assert_eq!(lowest_noise(&bounded).unwrap().point, 0);
        let error = lowest_noise(&[trial(0, -16.5, 0.93, &[]), trial(3, -16.2, f64::NAN, &[])]).unwrap_err();
        assert!(error.contains("candidate 3") && error.contains("at tt"), "{error}");
        assert!(lowest_noise(&[trial(2, -16.5, 0.79, &[Bound::Supply])]).is_err());
    }

    #[test]
    fn closest_is_the_smallest_worst_s11_of_those_that_fail_the_margin_alone() {
        let margin = [Bound::S11Margin];
        let list = [trial(0, -12.4, 0.80, &margin), trial(1, -12.9, 0.93, &margin)];
        assert_eq!(closest(&list).unwrap().point, 1);
        let reversed = [trial(1, -12.9, 0.93, &margin), trial(0, -12.4, 0.80, &margin)];
        assert_eq!(closest(&reversed).unwrap().point, 1);
        let other = [trial(0, -12.4, 0.80, &margin), trial(2, -12.95, 0.9, &[Bound::S11Margin, Bound::Supply])];
        assert_eq!(closest(&other).unwrap().point, 0);
        let error = closest(&[trial(0, -12.4, 0.80, &margin), trial(3, f64::NAN, 0.9, &margin)]).unwrap_err();
        assert!(error.contains("candidate 3") && error.contains("corner 3"), "{error}");
    }

    // BOUNDS

    #[test]
    fn model_range_ends_just_past_each_limit() {
        assert!(in_model_range(10, 100, 0.2999, 0.75));
        assert!(!in_model_range(11, 110, 0.1, 0.75));
        assert!(in_model_range(10, 10, 29.99e-3, 0.75));
        assert!(!in_model_range(10, 10, 30.01e-3, 0.75));
        assert!(in_model_range(10, 100, 1.5e-3, 0.6501));
        assert!(!in_model_range(10, 100, 1.5e-3, 0.6499));
        assert!(in_model_range(10, 100, 1.5e-3, 0.9599));
        assert!(!in_model_range(10, 100, 1.5e-3, 0.9601));
        assert!(!in_model_range(10, 100, f64::NAN, 0.75));
        assert!(!in_model_range(10, 100, 1.5e-3, f64::NAN));
        let held = |first: f64, second: f64| Voltages { vcas: 1.9, vbe: 0.8, first, second };
        assert!(collectors_in_model_range(&held(0.401, 1.999)));
        assert!(!collectors_in_model_range(&held(0.399, 1.3)));
        assert!(!collectors_in_model_range(&held(1.1, 2.001)));
        assert!(!collectors_in_model_range(&held(f64::NAN, 1.3)));
    }

    #[test]
    fn row_ends_just_past_the_floorplan() {
        // three instances of Nx = 10 at 26 um a pitch
        assert!(row_fits(10, 3, 78.01e-6));
        assert!(!row_fits(10, 3, 77.99e-6));
        assert!(!row_fits(10, 4, 80e-6));
        assert!(row_fits(6, 4, 80e-6));
    }

    #[test]
    fn longest_load_brings_the_collector_to_the_base() {
        // 2.375 V less a VCAS of 1.758 V over 1.633 mA
        assert!((longest_load(2.375, 1.758, 1.633e-3) - 377.83).abs() < 0.01);
        assert!(longest_load(2.5, 1.9, 2e-3) < longest_load(2.5, 1.9, 1e-3));
    }

    #[test]
    fn grid_positions_round_trip() {
        let shape = Shape([3, 12, 9, 11]);
        assert_eq!(shape.len(), 3564);
        for index in [0, 1, 10, 11, 99, 1000, 3563] {
            assert_eq!(shape.index(shape.position(index)), index);
        }
        assert_eq!(shape.position(11), [0, 0, 1, 0]);
        assert_eq!(shape.position(9 * 11), [0, 1, 0, 0]);
    }

    /// A 2 x 2 x 3 x 3 grid whose NF falls towards the middle current and resistance.
    fn bowl(edge_noise: f64) -> (Vec<Trial>, Shape) {
        let shape = Shape([2, 2, 3, 3]);
        let trials = (0..shape.len())
            .map(|index| {
                let [nx, instances, current, resistance] = shape.position(index);
                let noise = 1.0 + 0.1 * (current as f64 - 1.0).abs() + 0.1 * (resistance as f64 - 1.0).abs()
                    + 0.05 * (1 - nx) as f64
                    + if instances == 1 { edge_noise } else { 0.0 };
                trial(index, -16.0, noise, &[])
            })
            .collect();
        (trials, shape)
    }

    #[test]
    fn interior_optimum_names_no_bound() {
        // Nx 10 is the model's edge, one instance the fewest, and the second instance count is worse
        let (trials, shape) = bowl(0.2);
        let chosen = shape.index([1, 0, 1, 1]);
        assert_eq!(lowest_noise(&trials).unwrap().point, chosen);
        let found = sides(&trials, shape, chosen, &[8, 10], &[1, 2]);
        assert_eq!(ending(&found), Ok(vec![Bound::ModelRange]));
        let found = sides(&trials, shape, chosen, &[8, 9], &[1, 2]);
        let error = ending(&found).unwrap_err();
        assert!(error.contains("upper edge of the grid in Nx"), "{error}");
    }

    #[test]
    fn a_lower_neighbour_that_fails_ends_the_search_at_its_bound() {
        // the second instance count is better, but fails the supply budget
        let at = Shape([2, 2, 3, 3]).index([1, 1, 1, 1]);
        let (mut trials, shape) = bowl(-0.2);
        for (index, trial) in trials.iter_mut().enumerate() {
            if shape.position(index)[1] == 1 {
                trial.failed = vec![Bound::Supply];
            }
        }
        let chosen = lowest_noise(&trials).unwrap().point;
        assert_eq!(shape.position(chosen), [1, 0, 1, 1]);
        let found = sides(&trials, shape, chosen, &[8, 10], &[1, 2]);
        assert!(found.contains(&(1, 1, Side::Bounded(at, vec![Bound::Supply]))), "{found:?}");
        assert_eq!(ending(&found), Ok(vec![Bound::ModelRange, Bound::Supply]));
        // a neighbour of higher NF that fails a bound does not end the search
        let (mut trials, shape) = bowl(0.2);
        let above = shape.index([1, 0, 2, 1]);
        trials[above].failed = vec![Bound::GainTarget];
        let found = sides(&trials, shape, shape.index([1, 0, 1, 1]), &[8, 10], &[1, 2]);
        assert!(found.contains(&(2, 1, Side::Rises(above))), "{found:?}");
        assert_eq!(ending(&found), Ok(vec![Bound::ModelRange]));
    }

    #[test]
    fn a_neighbour_without_a_match_ends_the_search() {
        let (mut trials, shape) = bowl(0.2);
        let above = shape.index([1, 0, 1, 2]);
        trials[above].noise = f64::NAN;
        trials[above].failed = vec![Bound::Match];
        let found = sides(&trials, shape, shape.index([1, 0, 1, 1]), &[8, 10], &[1, 2]);
        assert_eq!(ending(&found), Ok(vec![Bound::ModelRange, Bound::Match]));
    }

    #[test]
    fn the_edge_of_the_grid_is_no_bound() {
        // NF falls to the highest current, which is the last of the grid
        let (mut trials, shape) = bowl(0.2);
        for (index, trial) in trials.iter_mut().enumerate() {
            trial.noise -= 0.3 * shape.position(index)[2] as f64;
        }
        let chosen = lowest_noise(&trials).unwrap().point;
        assert_eq!(shape.position(chosen), [1, 0, 2, 1]);
        let error = ending(&sides(&trials, shape, chosen, &[8, 10], &[1, 2])).unwrap_err();
        assert!(error.contains("upper edge of the grid in IC1"), "{error}");
    }

    // LIMITS

    fn budget() -> SupplyBudget {
        SupplyBudget { idd_max: 5e-3, margin: 0.06, bias: 0.5e-3 }
    }

    #[test]
    fn supply_budget_is_4_70_ma() {
        let budget = budget();
        assert!((budget.limit() - 4.70e-3).abs() < 1e-12);
        // 2 x 2.1001 mA + 0.5 mA = 4.7002 mA, 2 x 2.0999 mA + 0.5 mA = 4.6998 mA
        assert!(!budget.holds(2.1001e-3));
        assert!(budget.holds(2.0999e-3));
        assert!((budget.supply(2.1001e-3) - 4.7002e-3).abs() < 1e-12);
        assert!(!budget.holds(f64::NAN));
    }

    fn voltages(vdd: f64, vcas: f64, mid: f64) -> Voltages {
        Voltages::new(vdd, CascodeBase { vcas, mid })
    }

    #[test]
    fn collector_voltages_from_the_cascode_base() {
        let at = voltages(2.5, 1.918, 1.092);
        assert_eq!(at.first, 1.092);
        assert!((at.second - 1.408).abs() < 1e-12);
        assert!((at.vbe - 0.826).abs() < 1e-12);
    }

    #[test]
    fn vce_just_over_the_limit_is_refused() {
        assert!(check_collectors("tt", &voltages(2.9, 2.3, 1.499), 1.5).is_ok());
        let error = check_collectors("slow_cold", &voltages(2.9, 2.3, 1.501), 1.5).unwrap_err();
        assert!(error.contains("at slow_cold Q1 would see 1.501 V"), "{error}");
        assert!(check_collectors("tt", &voltages(2.5, 1.8, 1.001), 1.5).is_ok());
        let error = check_collectors("fast_hot", &voltages(2.5, 1.8, 0.999), 1.5).unwrap_err();
        assert!(error.contains("at fast_hot Q2 would see 1.501 V"), "{error}");
        assert!(check_collectors("tt", &voltages(2.5, 1.8, f64::NAN), 1.5).is_err());
    }

    #[test]
    fn s11_margin_counts_from_minus_13_db() {
        let goal = -10.0 - 3.0;
        assert!(!counts(-12.99, goal));
        assert!(counts(-13.01, goal));
        assert!(!counts(f64::NAN, goal));
    }

    fn two_corners(length: f64) -> Result<f64, String> {
        let microns = length * 1e6;
        let figures = [("tt", 15.0 + microns), ("fast_hot_hbt_wcs", 13.0 + microns)];
        Ok(worst_gain("RL", figures)?.0)
    }

    #[test]
    fn load_reaches_the_gain_target_at_the_worst_corner() {
        // the worse corner needs 3.5012 um for 16.5012 dB
        let target = 16.5012;
        let length = load_length(two_corners, target).unwrap();
        assert!((length - 3.505e-6).abs() < 1e-12, "{length}");
        assert!(two_corners(length).unwrap() >= target);
        assert!(two_corners(length - LOAD_STEP).unwrap() < target);
    }

    #[test]
    fn load_past_the_longest_rppd_fails() {
        let longest = two_corners(LOAD_LONGEST).unwrap();
        assert!(load_length(two_corners, longest - 0.01).is_ok());
        let error = load_length(two_corners, longest + 0.01).unwrap_err();
        assert!(error.contains("no rppd load from 0.5 um to 50 um"), "{error}");
        let failed = |_: f64| worst_gain("RL", [("tt", 18.0), ("slow_cold", f64::NAN)]).map(|(gain, _)| gain);
        assert!(load_length(failed, 16.5).unwrap_err().contains("slow_cold"));
    }

    // RPPD AND PTAT SCALE

    fn runs() -> RppdRuns {
        let line = |corner: &str, length: f64, ohms: f64| (corner.to_string(), length, ohms);
        RppdRuns {
            runs: vec![
                line("tt", 10e-6, 2700.0),
                line("tt", 40e-6, 10400.0),
                line("fast_hot", 10e-6, 2450.0),
                line("fast_hot", 40e-6, 9460.0),
                line("slow_cold", 10e-6, 2950.0),
            ],
        }
    }

    #[test]
    fn rppd_is_affine_between_two_lengths() {
        let runs = runs();
        assert_eq!(runs.at("tt", 10e-6), Ok(2700.0));
        assert!((runs.at("tt", 25e-6).unwrap() - 6550.0).abs() < 1e-9);
        assert!(runs.at("slow_cold", 25e-6).unwrap_err().contains("no two rppd runs at slow_cold"));
        assert!(runs.at("ff", 25e-6).is_err());
        assert!((runs.length_for("tt", 6550.0).unwrap() - 25e-6).abs() < 1e-15);
        assert!((runs.length_for("fast_hot", 2450.0).unwrap() - 10e-6).abs() < 1e-15);
        assert!(runs.length_for("slow_cold", 3000.0).unwrap_err().contains("no two rppd runs at slow_cold"));
    }

    #[test]
    fn ptat_scale_follows_temperature_and_resistance() {
        assert_eq!(ptat_scale(300.15, 300.15, 5850.7, 5850.7), 1.0);
        let hot = ptat_scale(358.15, 300.15, 5850.7, 5327.0);
        assert!((hot - 1.3105).abs() < 1e-4, "{hot}");
        assert!(ptat_scale(358.15, 300.15, 5850.7, 5000.0) > hot);
    }
}
