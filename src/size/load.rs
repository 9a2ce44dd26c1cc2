use num_complex::Complex64 as C;

use crate::device::OpPoint;
use crate::sizing::{self, Match};
use crate::spec::Spec;

use super::{load_length, worst_gain, Choice, Chosen, Cornered, Half, RppdRuns};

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
pub(super) fn transconductances(halves: &[Half], matched: &Match) -> Vec<f64> {
    halves
        .iter()
        .map(|half| sizing::performance(&half.device, &half.collector, &half.around, matched).transconductance.norm())
        .collect()
}

/// The gain at every corner of the candidate at `point`, with transconductances `gms` into RL
/// of `length` at that corner's rppd.
pub(super) fn corner_gains<'a>(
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

pub(super) fn step_load(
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
