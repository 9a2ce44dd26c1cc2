use crate::doc::{Document, InputError};
use crate::units::Unit;

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Rppd {
    pub w: f64,
    pub l: f64,
}

// PCell and model limits
const RPPD_MIN_W: f64 = 0.5e-6;
const RPPD_MIN_L: f64 = 0.5e-6;
// cap_cmim that the kit's DRC deck accepts as the PCell draws it: below 2.4 um the top plate
// is narrower than TopMetal1 allows (TM1.a), and 75 um by 75 um is the largest area (MIM.g)
const CMIM_MIN_SIDE: f64 = 2.4e-6;
const CMIM_MAX_SIDE: f64 = 75e-6;

pub fn rppd_width(doc: &Document, key: &str) -> Result<f64, InputError> {
    let w = doc.quantity(key, Unit::Meter)?;
    if w < RPPD_MIN_W * 0.999 {
        return Err(doc.error(key, "rppd needs w of at least 0.5 um"));
    }
    Ok(w)
}

pub fn rppd_length(doc: &Document, key: &str) -> Result<f64, InputError> {
    let l = doc.quantity(key, Unit::Meter)?;
    if l < RPPD_MIN_L * 0.999 {
        return Err(doc.error(key, "rppd needs l of at least 0.5 um"));
    }
    Ok(l)
}

pub fn rppd(doc: &Document, section: &str) -> Result<Rppd, InputError> {
    let w = rppd_width(doc, &format!("{section}.w"))?;
    let l = rppd_length(doc, &format!("{section}.l"))?;
    Ok(Rppd { w, l })
}

pub fn cmim_side(doc: &Document, key: &str) -> Result<f64, InputError> {
    let side = doc.quantity(key, Unit::Meter)?;
    if !(CMIM_MIN_SIDE * 0.999..=CMIM_MAX_SIDE * 1.001).contains(&side) {
        return Err(doc.error(key, "cap_cmim sides lie between 2.4 um and 75 um"));
    }
    Ok(side)
}

pub(crate) fn trimmed(value: f64, decimals: usize) -> String {
    let text = format!("{value:.decimals$}");
    if text.contains('.') {
        text.trim_end_matches('0').trim_end_matches('.').to_string()
    } else {
        text
    }
}

pub fn with_unit(value: f64, scale: f64, unit: &str, decimals: usize) -> String {
    format!("\"{}{unit}\"", trimmed(value / scale, decimals))
}
