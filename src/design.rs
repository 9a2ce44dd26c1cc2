use std::path::Path;

use crate::doc::{Document, InputError};
use crate::units::Unit;

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Rppd {
    pub w: f64,
    pub l: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Design {
    pub input_instances: u32,
    pub input_nx: u32,
    pub cascode_nx: u32,
    pub load: Rppd,
    pub base_feed_segments: u32,
    pub base_feed: Rppd,
    pub decoupling_w: f64,
    pub decoupling_l: f64,
    pub pad_capacitance: f64,
    pub base_inductor: f64,
    pub emitter_bondwire_length: f64,
    pub balun_ratio: f64,
    pub collector_current: f64,
    pub replica_nx: u32,
    pub vcas_fraction: f64,
    pub divider_resistance: f64,
}

// PCell and model limits
const RPPD_MIN_W: f64 = 0.5e-6;
const RPPD_MIN_L: f64 = 0.5e-6;
// cap_cmim that the kit's DRC deck accepts as the PCell draws it: below 2.4 um the top plate
// is narrower than TopMetal1 allows (TM1.a), and 75 um by 75 um is the largest area (MIM.g)
const CMIM_MIN_SIDE: f64 = 2.4e-6;
const CMIM_MAX_SIDE: f64 = 75e-6;

impl Design {
    pub fn load(file: &Path) -> Result<Self, InputError> {
        let doc = Document::load(file)?;
        let design = Self::read(&doc)?;
        doc.finish()?;
        Ok(design)
    }

    fn read(doc: &Document) -> Result<Self, InputError> {
        let rppd = |section: &str| -> Result<Rppd, InputError> {
            let w = doc.quantity(&format!("{section}.w"), Unit::Meter)?;
            let l = doc.quantity(&format!("{section}.l"), Unit::Meter)?;
            if w < RPPD_MIN_W * 0.999 || l < RPPD_MIN_L * 0.999 {
                return Err(doc.error(section, "rppd needs w and l of at least 0.5 um"));
            }
            Ok(Rppd { w, l })
        };
        let cmim_side = |key: &str| -> Result<f64, InputError> {
            let side = doc.quantity(key, Unit::Meter)?;
            if !(CMIM_MIN_SIDE * 0.999..=CMIM_MAX_SIDE * 1.001).contains(&side) {
                return Err(doc.error(key, "cap_cmim sides lie between 2.4 um and 75 um"));
            }
            Ok(side)
        };
        let vcas_fraction = doc.number("bench_bias.vcas_fraction")?;
        if vcas_fraction >= 1.0 {
            return Err(doc.error("bench_bias.vcas_fraction", "must lie between 0 and 1"));
        }
        Ok(Self {
            input_instances: doc.count("input_device.instances", 1, 8)?,
            input_nx: doc.count("input_device.nx", 2, 10)?,
            cascode_nx: doc.count("cascode.nx", 2, 10)?,
            load: rppd("load")?,
            base_feed_segments: doc.count("base_feed.segments", 1, 16)?,
            base_feed: rppd("base_feed")?,
            decoupling_w: cmim_side("decoupling.w")?,
            decoupling_l: cmim_side("decoupling.l")?,
            pad_capacitance: doc.quantity("network.pad_capacitance", Unit::Farad)?,
            base_inductor: doc.quantity("network.base_inductor", Unit::Henry)?,
            emitter_bondwire_length: doc.quantity("network.emitter_bondwire_length", Unit::Meter)?,
            balun_ratio: doc.number("network.balun_ratio")?,
            collector_current: doc.quantity("bench_bias.collector_current", Unit::Ampere)?,
            replica_nx: doc.count("bench_bias.replica_nx", 1, 10)?,
            vcas_fraction,
            divider_resistance: doc.quantity("bench_bias.divider_resistance", Unit::Ohm)?,
        })
    }

    /// Emitter count of one half's input device, against which the replica is scaled.
    pub fn input_emitters(&self) -> u32 {
        self.input_instances * self.input_nx
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const DESIGN: &str = include_str!("../design/gnss_l1.toml");

    fn with(from: &str, to: &str) -> Result<Design, InputError> {
        assert!(DESIGN.contains(from), "design file has no '{from}'");
        let doc = Document::parse(Path::new("case.toml"), &DESIGN.replace(from, to)).unwrap();
        let design = Design::read(&doc)?;
        doc.finish()?;
        Ok(design)
    }

    #[test]
    fn committed_design_reads() {
        assert!(with("", "").is_ok());
    }

    #[test]
    fn cmim_side_limits() {
        let side = "[decoupling]                     # cap_cmim on VCAS and on VBIAS\nw = \"45u\"";
        let narrow = |w: &str| side.replace("45u", w);
        assert!(with(side, &narrow("2.4u")).is_ok());
        assert!(with(side, &narrow("2.35u")).is_err());
        assert!(with(side, &narrow("75u")).is_ok());
        assert!(with(side, &narrow("75.5u")).is_err());
        assert!(with("l = \"45u\"\n\n[network]", "l = \"75u\"\n\n[network]").is_ok());
        assert!(with("l = \"45u\"\n\n[network]", "l = \"75.5u\"\n\n[network]").is_err());
    }

    #[test]
    fn rppd_width_limit() {
        assert!(with("w = \"0.5u\"", "w = \"0.5u\"").is_ok());
        assert!(with("w = \"0.5u\"", "w = \"0.49u\"").is_err());
    }

    #[test]
    fn counts_and_fractions() {
        assert!(with("nx = 10", "nx = 11").is_err());
        assert!(with("vcas_fraction = 0.8", "vcas_fraction = 1.0").is_err());
        assert!(with("vcas_fraction = 0.8", "vcas_fraction = 0.99").is_ok());
        assert!(with("replica_nx = 2", "replica_nx = 0").is_err());
    }

    #[test]
    fn misspelt_key_fails() {
        let error = with("replica_nx = 2", "replica_nx = 2\nreplica_ny = 2").unwrap_err();
        assert!(error.to_string().contains("unknown key bench_bias.replica_ny"), "{error}");
    }
}
