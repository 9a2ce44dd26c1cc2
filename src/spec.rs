use std::path::Path;

use crate::doc::{Document, InputError};
use crate::units::Unit;

/// An off-die inductor or capacitor with the Q that the bench gives it at the centre frequency.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Lossy {
    pub value: f64,
    pub q: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Spec {
    pub frequency: f64,
    pub source_resistance: f64,
    pub input_resistance: f64,
    pub pad_capacitance: Lossy,
    pub dc_block: Lossy,
    pub base_inductor_q: f64,
    pub bondwire_per_meter: f64,
    pub bondwire_q: f64,
    pub input_bondwire_length: f64,
    pub mixer_coupling: f64,
    pub mixer_resistance: f64,
    pub mixer_shunt: f64,
    pub vdd: f64,
    pub lead_inductance: f64,
    pub lead_resistance: f64,
    pub board_capacitance: f64,
    pub substrate_resistance: f64,
    pub substrate_capacitance: f64,
    pub ground_inductance: f64,
    pub ground_resistance: f64,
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
            input_resistance: doc.quantity("match.input_resistance", Unit::Ohm)?,
            pad_capacitance: Lossy {
                value: doc.quantity("pad.capacitance", Unit::Farad)?,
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
            mixer_coupling: doc.quantity("mixer_load.coupling", Unit::Farad)?,
            mixer_resistance: doc.quantity("mixer_load.resistance", Unit::Ohm)?,
            mixer_shunt: doc.quantity("mixer_load.shunt", Unit::Farad)?,
            vdd: doc.quantity("supply.voltage", Unit::Volt)?,
            lead_inductance: doc.quantity("supply.lead_inductance", Unit::Henry)?,
            lead_resistance: doc.quantity("supply.lead_resistance", Unit::Ohm)?,
            board_capacitance: doc.quantity("supply.board_capacitance", Unit::Farad)?,
            substrate_resistance: doc.quantity("substrate.resistance", Unit::Ohm)?,
            substrate_capacitance: doc.quantity("substrate.capacitance", Unit::Farad)?,
            ground_inductance: doc.quantity("substrate.ground_inductance", Unit::Henry)?,
            ground_resistance: doc.quantity("substrate.ground_resistance", Unit::Ohm)?,
        })
    }

    pub fn omega(&self) -> f64 {
        2.0 * std::f64::consts::PI * self.frequency
    }
}
