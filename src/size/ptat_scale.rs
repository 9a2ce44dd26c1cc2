use std::path::Path;

use crate::device;
use crate::kit::{Corner, Kit};
use crate::spec::Spec;

use super::{kelvin, text, RppdRuns};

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

pub(super) fn step_ptat_scale(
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
