use std::path::Path;

use crate::device::CascodeBase;
use crate::kit;
use crate::units::{self, Unit};

pub struct Limits {
    pub idd_max: f64, // A
    pub gain_min: f64, // dB
    pub s11_max: f64,  // dB
    pub nf_max: f64,   // dB
    pub vce_max: f64,  // V
}

impl Limits {
    pub fn read(limits: &Path) -> Result<Limits, String> {
        // the limits file gives the supply current in its own unit (mA), the sizing works in amperes
        let idd_unit = kit::limit_unit(limits, "idd").map_err(text)?;
        let idd_scale = units::parse(&format!("1{idd_unit}"), Unit::Ampere)
            .map_err(|error| format!("{}: the unit of idd, {error}", limits.display()))?;
        let bound = |row: &str, side: &str, unit: &str| -> Result<f64, String> {
            let given = kit::limit_unit(limits, row).map_err(text)?;
            if given != unit {
                return Err(format!("{}: spec {row} is given in {given}, where the sizing predicts it in {unit}", limits.display()));
            }
            kit::limit(limits, row, side).map_err(text)
        };
        Ok(Limits {
            idd_max: kit::limit(limits, "idd", "max").map_err(text)? * idd_scale,
            gain_min: bound("gain", "min", "dB")?,
            s11_max: bound("s11", "max", "dB")?,
            nf_max: bound("nf", "max", "dB")?,
            vce_max: bound("vce_max", "max", "V")?,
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
pub(super) const LOAD_LONGEST: f64 = 50e-6;
pub(super) const LOAD_STEP: f64 = 5e-9;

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

pub(super) fn round_to(value: f64, step: f64) -> f64 {
    (value / step).round() * step
}

pub(super) fn text<E: ToString>(error: E) -> String {
    error.to_string()
}
