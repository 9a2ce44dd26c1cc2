use std::path::Path;

use crate::bias::Bias;
use crate::design::{self, Rppd};
use crate::doc::{Document, InputError};
use crate::units::Unit;

/// An off-die inductor or capacitor with the Q that the bench gives it at the centre frequency.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Lossy {
    pub value: f64,
    pub q: f64,
}

/// Operating points of the input device that the sizing searches, at tt.
#[derive(Clone, Debug, PartialEq)]
pub struct Search {
    pub emitter_counts: Vec<u32>,
    pub instance_counts: Vec<u32>,
    pub currents: Vec<f64>,
    pub input_resistances: Vec<f64>, // of a half, at the input port
    pub collector_voltage: f64,
    pub ptat_length: f64, // of the PTAT resistor, at which the reference's scale is taken
}

#[derive(Clone, Debug, PartialEq)]
pub struct Budget {
    pub bias_current: f64,
    pub current_margin: f64,
    pub gain_margin_db: f64,
    pub s11_margin_db: f64,
}

/// A corner of the limits file with some of its libraries or its supply changed, which the
/// sizing must hold as well as the corners themselves.
#[derive(Clone, Debug, PartialEq)]
pub struct Crossing {
    pub name: String,
    pub base: String,
    pub res: Option<String>,
    pub hbt: Option<String>,
    pub vdd: Option<f64>,
}

/// Sizes that the sizing does not solve and carries into the design file.
#[derive(Clone, Debug, PartialEq)]
pub struct Carried {
    pub cascode_nx: u32,
    pub load_w: f64,
    pub base_feed: Rppd,
    pub base_feed_segments: u32,
    pub bleed: Rppd,
    pub bleed_segments: u32,
    pub decoupling_w: f64,
    pub decoupling_l: f64,
    pub replica_nx: u32,
}

impl Carried {
    pub fn cascode(&self) -> crate::device::Cascode {
        crate::device::Cascode { nx: self.cascode_nx, bleed: self.bleed, bleed_segments: self.bleed_segments }
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Spec {
    pub frequency: f64,
    pub source_resistance: f64,
    pub pad_capacitance: Lossy,
    pub dc_block: Lossy,
    pub base_inductor_q: f64,
    pub bondwire_per_meter: f64,
    pub bondwire_q: f64,
    pub input_bondwire_length: f64,
    pub emitter_min_length: f64,
    pub mixer_coupling: f64,
    pub mixer_resistance: f64,
    pub mixer_shunt: f64,
    pub lead_inductance: f64,
    pub lead_resistance: f64,
    pub board_capacitance: f64,
    pub substrate_resistance: f64,
    pub substrate_capacitance: f64,
    pub ground_inductance: f64,
    pub ground_resistance: f64,
    pub input_wiring: f64,
    pub input_wiring_per_meter: f64, // of the Q1 row
    pub emitter_wiring: f64,
    pub emitter_wiring_per_meter: f64,
    pub longest_row: f64, // of the Q1 instances of a half
    pub search: Search,
    pub budget: Budget,
    pub crossings: Vec<Crossing>,
    pub carried: Carried,
    /// lna_bias as chosen; its PTAT length and replica segments stay 0 until `yelmatch size` solves them
    pub bias: Bias,
}

impl Spec {
    pub fn load(file: &Path) -> Result<Self, InputError> {
        let doc = Document::load(file)?;
        let spec = Self::read(&doc)?;
        doc.finish()?;
        Ok(spec)
    }

    fn read(doc: &Document) -> Result<Self, InputError> {
        Ok(Self {
            frequency: doc.quantity("band.center", Unit::Hertz)?,
            source_resistance: doc.quantity("source.resistance", Unit::Ohm)?,
            pad_capacitance: Lossy {
                value: pad_capacitance(doc, "pad.capacitance")?,
                q: doc.number("pad.q")?,
            },
            dc_block: Lossy {
                value: doc.quantity("dc_block.capacitance", Unit::Farad)?,
                q: doc.number("dc_block.q")?,
            },
            base_inductor_q: doc.number("base_inductor.q")?,
            bondwire_per_meter: doc.quantity("bondwire.inductance_per_mm", Unit::Henry)? * 1e3,
            bondwire_q: doc.number("bondwire.q")?,
            input_bondwire_length: doc.quantity("bondwire.input_length", Unit::Meter)?,
            emitter_min_length: doc.quantity("bondwire.emitter_min_length", Unit::Meter)?,
            mixer_coupling: doc.quantity("mixer_load.coupling", Unit::Farad)?,
            mixer_resistance: doc.quantity("mixer_load.resistance", Unit::Ohm)?,
            mixer_shunt: doc.quantity("mixer_load.shunt", Unit::Farad)?,
            lead_inductance: doc.quantity("supply.lead_inductance", Unit::Henry)?,
            lead_resistance: doc.quantity("supply.lead_resistance", Unit::Ohm)?,
            board_capacitance: doc.quantity("supply.board_capacitance", Unit::Farad)?,
            substrate_resistance: doc.quantity("substrate.resistance", Unit::Ohm)?,
            substrate_capacitance: doc.quantity("substrate.capacitance", Unit::Farad)?,
            ground_inductance: doc.quantity("substrate.ground_inductance", Unit::Henry)?,
            ground_resistance: doc.quantity("substrate.ground_resistance", Unit::Ohm)?,
            input_wiring: doc.quantity("layout.input_wiring", Unit::Farad)?,
            input_wiring_per_meter: doc.quantity("layout.input_wiring_per_um", Unit::Farad)? * 1e6,
            emitter_wiring: doc.quantity("layout.emitter_wiring", Unit::Farad)?,
            emitter_wiring_per_meter: doc.quantity("layout.emitter_wiring_per_um", Unit::Farad)? * 1e6,
            longest_row: doc.quantity("layout.longest_row", Unit::Meter)?,
            search: Search {
                emitter_counts: doc.counts("search.emitter_counts", 2, 10)?,
                instance_counts: doc.counts("search.instance_counts", 1, 16)?,
                currents: doc.quantities("search.currents", Unit::Ampere)?,
                input_resistances: doc.quantities("search.input_resistances", Unit::Ohm)?,
                collector_voltage: doc.quantity("search.collector_voltage", Unit::Volt)?,
                ptat_length: design::rppd_length(doc, "search.ptat_length")?,
            },
            budget: Budget {
                bias_current: doc.quantity("budget.bias_current", Unit::Ampere)?,
                current_margin: doc.fraction("budget.current_margin")?,
                gain_margin_db: doc.number("budget.gain_margin_db")?,
                s11_margin_db: doc.number("budget.s11_margin_db")?,
            },
            crossings: crossings(doc)?,
            carried: Carried {
                cascode_nx: doc.count("cascode.nx", 2, 10)?,
                load_w: design::rppd_width(doc, "load.w")?,
                base_feed: design::rppd(doc, "base_feed")?,
                base_feed_segments: doc.count("base_feed.segments", 1, 16)?,
                bleed: design::rppd(doc, "bleed")?,
                bleed_segments: doc.count("bleed.segments", 1, 32)?,
                decoupling_w: design::cmim_side(doc, "decoupling.w")?,
                decoupling_l: design::cmim_side(doc, "decoupling.l")?,
                replica_nx: doc.count("bench_bias.replica_nx", 1, 10)?,
            },
            bias: Bias::read(doc, false)?,
        })
    }

    /// Wiring capacitance of the core at an input pin and at an emitter pin, for a half of
    /// `instances` Q1 instances of `nx` emitters, which the base and emitter bars run along.
    pub fn wiring(&self, nx: u32, instances: u32) -> (f64, f64) {
        let row = crate::layout::core::input_row(nx, instances);
        (
            self.input_wiring + self.input_wiring_per_meter * row,
            self.emitter_wiring + self.emitter_wiring_per_meter * row,
        )
    }

    pub fn omega(&self) -> f64 {
        2.0 * std::f64::consts::PI * self.frequency
    }
}

// PAD AND PACKAGE
// Cp stands for a bond pad with its package lead, from a bare pad to a large leaded package.
pub const PAD_CAPACITANCE_MIN: f64 = 10e-15;
pub const PAD_CAPACITANCE_MAX: f64 = 2e-12;

/// Refuses a Cp outside the range that the sizing takes for a pad with its package.
pub fn pad_range(value: f64) -> Result<f64, String> {
    let inside = value >= PAD_CAPACITANCE_MIN * (1.0 - 1e-9) && value <= PAD_CAPACITANCE_MAX * (1.0 + 1e-9);
    if inside {
        Ok(value)
    } else {
        Err(format!(
            "{} fF is outside the {} fF to {} pF of a pad with its package",
            crate::quantity::trimmed(value * 1e15, 3),
            PAD_CAPACITANCE_MIN * 1e15,
            PAD_CAPACITANCE_MAX * 1e12
        ))
    }
}

pub fn pad_capacitance(doc: &Document, key: &str) -> Result<f64, InputError> {
    pad_range(doc.quantity(key, Unit::Farad)?).map_err(|message| doc.error(key, message))
}

const LIBRARIES: [&str; 3] = ["typ", "wcs", "bcs"];

fn crossings(doc: &Document) -> Result<Vec<Crossing>, InputError> {
    let mut list = Vec::new();
    for (index, entry) in doc.entries("crossing")?.into_iter().enumerate() {
        let key = |name: &str| format!("crossing[{index}].{name}");
        let optional = |name: &str| entry.has(&key(name));
        let crossing = Crossing {
            name: entry.text(&key("name"), &[])?,
            base: entry.text(&key("base"), &[])?,
            res: if optional("res") { Some(entry.text(&key("res"), &LIBRARIES)?) } else { None },
            hbt: if optional("hbt") { Some(entry.text(&key("hbt"), &LIBRARIES)?) } else { None },
            vdd: if optional("vdd") { Some(entry.quantity(&key("vdd"), Unit::Volt)?) } else { None },
        };
        entry.finish()?;
        list.push(crossing);
    }
    Ok(list)
}
