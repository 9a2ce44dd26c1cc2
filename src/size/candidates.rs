use num_complex::Complex64 as C;

use crate::sizing::{self, decibels, Match};
use crate::spec::Spec;

use super::{
    corner_gains, counts, least_by, transconductances, worst_current, worst_gain, worst_reflection, Cornered, Half, Place,
    RppdRuns, SupplyBudget, Voltages,
};

pub(super) fn reflection(z: C, resistance: f64) -> f64 {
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
pub(super) struct Judge<'a> {
    pub(super) spec: &'a Spec,
    pub(super) pad: f64,
    pub(super) budget: SupplyBudget,
    pub(super) s11_goal: f64,
    pub(super) gain_target: f64,
    pub(super) shortest: f64,
    pub(super) cornered: &'a [Cornered],
    pub(super) voltages: &'a [Voltages],
    pub(super) load: &'a RppdRuns,
    pub(super) typical: usize,
}

impl Judge<'_> {
    fn label(&self, point: usize, resistance: f64) -> String {
        let at = &self.cornered[self.typical].inputs[point];
        format!("Nx = {:2} x {}, IC1 = {:.3} mA, Rin = {:5.1} ohm", at.nx, at.instances, at.ic * 1e3, resistance)
    }

    fn trial(&self, point: usize, resistance: f64) -> Result<Trial, String> {
        let at = &self.cornered[self.typical].inputs[point];
        let label = self.label(point, resistance);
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
            .collect::<Result<Vec<_>, _>>()
            .map_err(|error| format!("{label}: {error}"))?;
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

/// `judge` of every index below `total`, on as many threads as the machine has, in the order
/// of the indices. A panic in one comes back as an error that names the index by `name`.
pub fn judge_each<T: Send>(
    total: usize,
    judge: &(dyn Fn(usize) -> Result<T, String> + Sync),
    name: &(dyn Fn(usize) -> String + Sync),
) -> Result<Vec<T>, String> {
    let threads = std::thread::available_parallelism().map_or(1, usize::from).min(total).max(1);
    let chunk = total.div_ceil(threads);
    let one = |index: usize| {
        std::panic::catch_unwind(std::panic::AssertUnwindSafe(|| judge(index)))
            .unwrap_or_else(|payload| Err(format!("{}: the search panicked ({})", name(index), panic_text(payload.as_ref()))))
    };
    let parts: Vec<Result<Vec<T>, String>> = std::thread::scope(|scope| {
        let handles: Vec<_> = (0..threads)
            .map(|thread| {
                let range = thread * chunk..total.min((thread + 1) * chunk);
                (range.clone(), scope.spawn(move || range.map(one).collect()))
            })
            .collect();
        handles
            .into_iter()
            .map(|(range, handle)| {
                handle.join().unwrap_or_else(|payload| {
                    let (first, last) = (range.start, range.end.saturating_sub(1));
                    Err(format!("the thread from {} to {} panicked ({})", name(first), name(last), panic_text(payload.as_ref())))
                })
            })
            .collect()
    });
    let mut found = Vec::with_capacity(total);
    for part in parts {
        found.extend(part?);
    }
    Ok(found)
}

fn panic_text(payload: &(dyn std::any::Any + Send)) -> &str {
    payload
        .downcast_ref::<&str>()
        .copied()
        .or_else(|| payload.downcast_ref::<String>().map(String::as_str))
        .unwrap_or("no message")
}

/// Every candidate of the grid in the order of `Shape::index`.
fn judge_all(judge: &Judge, resistances: &[f64]) -> Result<Vec<Trial>, String> {
    let points = judge.cornered[judge.typical].inputs.len();
    let count = resistances.len();
    let trial = |index: usize| judge.trial(index / count, resistances[index % count]);
    let name = |index: usize| judge.label(index / count, resistances[index % count]);
    judge_each(points * count, &trial, &name)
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

pub(super) fn step_candidates(judge: &Judge, s11_max: f64, print: &mut dyn FnMut(&str)) -> Result<Choice, String> {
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
