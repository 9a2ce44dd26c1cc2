use std::path::Path;

use crate::device::{self, OpPoint};
use crate::kit::{Corner, Kit};
use crate::network::{BOLTZMANN, CHARGE};
use crate::spec::Spec;

use super::{kelvin, round_to, text, PtatScale};

pub struct PtatResistor {
    pub resistance: f64,
    pub length: f64,
}

pub(super) fn step_ptat_resistor(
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
