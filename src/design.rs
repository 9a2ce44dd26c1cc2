use std::path::Path;

use crate::bias::Bias;
use crate::doc::{Document, InputError};
use crate::quantity::trimmed;
pub use crate::quantity::{cmim_side, rppd, rppd_length, rppd_width, with_unit, Rppd};
use crate::units::Unit;

#[derive(Clone, Debug, PartialEq)]
pub struct Design {
    pub input_instances: u32,
    pub input_nx: u32,
    pub cascode_nx: u32,
    pub load: Rppd,
    pub base_feed_segments: u32,
    pub base_feed: Rppd,
    pub bleed_segments: u32,
    pub bleed: Rppd,
    pub decoupling_w: f64,
    pub decoupling_l: f64,
    pub pad_capacitance: f64,
    pub base_inductor: f64,
    pub emitter_bondwire_length: f64,
    pub balun_ratio: f64,
    pub collector_current: f64,
    pub replica_nx: u32,
    pub replica_feed_length: f64,
    pub bias: Bias,
}

impl Design {
    /// Rin of a half that the balun ratio gives from a source of `source` ohms.
    pub fn input_resistance(&self, source: f64) -> f64 {
        self.balun_ratio * self.balun_ratio * source / 2.0
    }

    pub fn load(file: &Path) -> Result<Self, InputError> {
        let doc = Document::load(file)?;
        let design = Self::read_document(&doc)?;
        doc.finish()?;
        Ok(design)
    }

    pub fn read_document(doc: &Document) -> Result<Self, InputError> {
        let cmim_side = |key: &str| cmim_side(doc, key);
        let rppd = |section: &str| rppd(doc, section);
        Ok(Self {
            input_instances: doc.count("input_device.instances", 1, 16)?,
            input_nx: doc.count("input_device.nx", 2, 10)?,
            cascode_nx: doc.count("cascode.nx", 2, 10)?,
            load: rppd("load")?,
            base_feed_segments: doc.count("base_feed.segments", 1, 16)?,
            base_feed: rppd("base_feed")?,
            bleed_segments: doc.count("bleed.segments", 1, 32)?,
            bleed: rppd("bleed")?,
            decoupling_w: cmim_side("decoupling.w")?,
            decoupling_l: cmim_side("decoupling.l")?,
            pad_capacitance: crate::spec::pad_capacitance(doc, "network.pad_capacitance")?,
            base_inductor: doc.quantity("network.base_inductor", Unit::Henry)?,
            emitter_bondwire_length: doc.quantity("network.emitter_bondwire_length", Unit::Meter)?,
            balun_ratio: doc.number("network.balun_ratio")?,
            collector_current: doc.quantity("bench_bias.collector_current", Unit::Ampere)?,
            replica_nx: doc.count("bench_bias.replica_nx", 1, 10)?,
            replica_feed_length: doc.quantity("bench_bias.replica_feed_length", Unit::Meter)?,
            bias: Bias::read(doc, true)?,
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
        let design = Design::read_document(&doc)?;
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
    fn counts() {
        assert!(with("nx = 10", "nx = 11").is_err());
        assert!(with("instances = 3", "instances = 16").is_ok());
        assert!(with("instances = 3", "instances = 17").is_err());
        assert!(with("replica_nx = 2", "replica_nx = 0").is_err());
    }

    #[test]
    fn vcas_fraction_is_gone() {
        let error = with("replica_nx = 2", "replica_nx = 2\nvcas_fraction = 0.8").unwrap_err();
        assert!(error.to_string().contains("unknown key bench_bias.vcas_fraction"), "{error}");
    }

    #[test]
    fn misspelt_key_fails() {
        let error = with("replica_nx = 2", "replica_nx = 2\nreplica_ny = 2").unwrap_err();
        assert!(error.to_string().contains("unknown key bench_bias.replica_ny"), "{error}");
    }
}

impl Design {
    /// The design file as `yelmatch size` writes it, below the given first line.
    pub fn to_toml(&self, first_line: &str) -> String {
        let um = |value: f64| with_unit(value, 1e-6, "u", 3);
        let mut text = String::new();
        let mut line = |entry: String| {
            text.push_str(&entry);
            text.push('\n');
        };
        line(format!("# {first_line}"));
        line(String::new());
        line("[input_device]                   # Q1, each half".into());
        line(format!("instances = {}", self.input_instances));
        line(format!("nx = {}", self.input_nx));
        line(String::new());
        line("[cascode]                        # Q2, each half".into());
        line(format!("nx = {}", self.cascode_nx));
        line(String::new());
        line("[load]                           # RL, rppd, each half".into());
        line(format!("w = {}", um(self.load.w)));
        line(format!("l = {}", um(self.load.l)));
        line(String::new());
        line("[base_feed]                      # Rb, rppd segments in series, each half".into());
        line(format!("segments = {}", self.base_feed_segments));
        line(format!("w = {}", um(self.base_feed.w)));
        line(format!("l = {}", um(self.base_feed.l)));
        line(String::new());
        line("[bleed]                          # rppd segments in series from MID to VSS, each half".into());
        line(format!("segments = {}", self.bleed_segments));
        line(format!("w = {}", um(self.bleed.w)));
        line(format!("l = {}", um(self.bleed.l)));
        line(String::new());
        line("[decoupling]                     # cap_cmim on VCAS and on VBIAS".into());
        line(format!("w = {}", um(self.decoupling_w)));
        line(format!("l = {}", um(self.decoupling_l)));
        line(String::new());
        line("[network]".into());
        line(format!(
            "pad_capacitance = {}        # the Cp that these sizes were solved for",
            with_unit(self.pad_capacitance, 1e-15, "fF", 1)
        ));
        line(format!("base_inductor = {}", with_unit(self.base_inductor, 1e-9, "nH", 2)));
        line(format!("emitter_bondwire_length = {}", with_unit(self.emitter_bondwire_length, 1e-3, "mm", 3)));
        line(format!("balun_ratio = {}", trimmed(self.balun_ratio, 4)));
        line(String::new());
        line("[bench_bias]                     # replica of the sizing's operating-point deck".into());
        line(format!("collector_current = {}     # Q1, each half", with_unit(self.collector_current, 1e-3, "mA", 3)));
        line(format!("replica_nx = {}", self.replica_nx));
        line(format!(
            "replica_feed_length = {}   # rppd of the base feed's width, the feed's resistance times the emitter ratio",
            um(self.replica_feed_length)
        ));
        line(String::new());
        text.push_str(&self.bias.to_toml());
        text
    }
}

#[cfg(test)]
mod writer_tests {
    use super::*;

    #[test]
    fn written_file_reads_back() {
        let doc = Document::parse(Path::new("case.toml"), include_str!("../design/gnss_l1.toml")).unwrap();
        let design = Design::read_document(&doc).unwrap();
        let text = design.to_toml("test");
        let again = Document::parse(Path::new("again.toml"), &text).unwrap();
        let read = Design::read_document(&again).unwrap();
        again.finish().unwrap();
        assert_eq!(read, design);
        assert!(text.starts_with("# test\n"));
    }
}
