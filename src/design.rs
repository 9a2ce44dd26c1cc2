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
const CMIM_MIN_SIDE: f64 = 1.14e-6;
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
                return Err(doc.error(key, "cap_cmim sides lie between 1.14 um and 75 um"));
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
