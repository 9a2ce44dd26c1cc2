use std::path::Path;

use crate::device;
use crate::kit::{Corner, Kit};
use crate::spec::Spec;

use super::{check_collectors, text, Voltages};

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
    let bases = device::cascode_base(kit, corners, &currents, divider, spec.carried.cascode(), work).map_err(text)?;
    Ok(corners.iter().zip(bases).map(|(corner, base)| Voltages::new(corner.vdd, base)).collect())
}

pub(super) fn step_collector_voltages(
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
         loaded by both Q2 (Nx = {}) at {:.3} mA times the PTAT scale and by their bleeds ({} x rppd {:.2} x {:.2} um); \
         VCE of Q1 = MID, VCE of Q2 at most VDD - MID (no drop across RL)",
        upper.w * 1e6,
        upper.l * 1e6,
        lower.w * 1e6,
        lower.l * 1e6,
        spec.carried.cascode_nx,
        middle * 1e3,
        spec.carried.bleed_segments,
        spec.carried.bleed.w * 1e6,
        spec.carried.bleed.l * 1e6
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
