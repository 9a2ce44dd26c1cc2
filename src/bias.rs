use crate::quantity::{cmim_side, rppd, with_unit, Rppd};
use crate::doc::{Document, InputError};
use crate::units::Unit;

/// Width and length of one sg13_lv finger.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Finger {
    pub w: f64,
    pub l: f64,
}

/// Sizes of lna_bias. The spec holds all but ptat_length and replica_segments, which
/// `yelmatch size` solves and writes into the design file.
#[derive(Clone, Debug, PartialEq)]
pub struct Bias {
    pub cascode_upper: Rppd,
    pub cascode_lower: Rppd,
    pub rail_feed: Rppd,
    pub rail_segment: Rppd,
    pub rail_upper: u32,
    pub rail_lower: u32,
    pub rail_trim: u32,
    pub trim_sinks: u32,
    pub rail_collector: Rppd,
    pub rail_load: Rppd,
    pub rail_cap: f64,
    pub rail_base_cap: f64,
    pub collector_cap: f64,
    pub pair_small: u32,
    pub pair_large: u32,
    pub ptat_width: f64,
    pub ptat_length: f64,
    pub mirror: Finger,
    pub mirror_reference: u32,
    pub mirror_replica: u32,
    pub start_sink: Finger,
    pub start: Finger,
    pub inverter_n: Finger,
    pub inverter_p: Finger,
    pub mirror_off: Finger,
    pub start_hold: Finger,
    pub pair_clamp: Finger,
    pub keep_alive: Finger,
    pub pd_load: Finger,
    pub replica_bypass: f64,
    pub replica_segments: u32,
}

// sg13_lv limits of the kit's PCells
const MOS_MIN_W: f64 = 0.15e-6;
const MOS_MIN_L: f64 = 0.13e-6;

fn finger(doc: &Document, key: &str) -> Result<Finger, InputError> {
    let w = doc.quantity(&format!("{key}.w"), Unit::Meter)?;
    let l = doc.quantity(&format!("{key}.l"), Unit::Meter)?;
    if w < MOS_MIN_W * 0.999 {
        return Err(doc.error(key, "sg13_lv needs w of at least 0.15 um"));
    }
    if l < MOS_MIN_L * 0.999 {
        return Err(doc.error(key, "sg13_lv needs l of at least 0.13 um"));
    }
    Ok(Finger { w, l })
}

impl Bias {
    /// Reads [bias]. Unless `solved`, ptat_length and replica_segments are left at 0.
    pub fn read(doc: &Document, solved: bool) -> Result<Self, InputError> {
        let key = |name: &str| format!("bias.{name}");
        let ptat_width = crate::design::rppd_width(doc, &key("ptat_width"))?;

        // solved sizes
        let (ptat_length, replica_segments) = if solved {
            let length = doc.quantity(&key("ptat_length"), Unit::Meter)?;
            if length < 0.5e-6 * 0.999 {
                return Err(doc.error(&key("ptat_length"), "rppd needs l of at least 0.5 um"));
            }
            (length, doc.count(&key("replica_segments"), 1, 400)?)
        } else {
            (0.0, 0)
        };
        let bias = Self {
            cascode_upper: rppd(doc, &key("cascode_upper"))?,
            cascode_lower: rppd(doc, &key("cascode_lower"))?,
            rail_feed: rppd(doc, &key("rail_feed"))?,
            rail_segment: rppd(doc, &key("rail_segment"))?,
            rail_upper: doc.count(&key("rail_upper"), 1, 40)?,
            rail_lower: doc.count(&key("rail_lower"), 1, 40)?,
            rail_trim: doc.count(&key("rail_trim"), 1, 40)?,
            trim_sinks: doc.count(&key("trim_sinks"), 1, 8)?,
            rail_collector: rppd(doc, &key("rail_collector"))?,
            rail_load: rppd(doc, &key("rail_load"))?,
            rail_cap: cmim_side(doc, &key("rail_cap"))?,
            rail_base_cap: cmim_side(doc, &key("rail_base_cap"))?,
            collector_cap: cmim_side(doc, &key("collector_cap"))?,
            pair_small: doc.count(&key("pair_small"), 1, 16)?,
            pair_large: doc.count(&key("pair_large"), 2, 64)?,
            ptat_width,
            ptat_length,
            mirror: finger(doc, &key("mirror"))?,
            mirror_reference: doc.count(&key("mirror_reference"), 1, 16)?,
            mirror_replica: doc.count(&key("mirror_replica"), 1, 64)?,
            start_sink: finger(doc, &key("start_sink"))?,
            start: finger(doc, &key("start"))?,
            inverter_n: finger(doc, &key("inverter_n"))?,
            inverter_p: finger(doc, &key("inverter_p"))?,
            mirror_off: finger(doc, &key("mirror_off"))?,
            start_hold: finger(doc, &key("start_hold"))?,
            pair_clamp: finger(doc, &key("pair_clamp"))?,
            keep_alive: finger(doc, &key("keep_alive"))?,
            pd_load: finger(doc, &key("pd_load"))?,
            replica_bypass: cmim_side(doc, &key("replica_bypass"))?,
            replica_segments,
        };
        if bias.pair_large % bias.pair_small != 0 {
            return Err(doc.error(&key("pair_large"), "must be a whole multiple of pair_small"));
        }
        Ok(bias)
    }

    /// Area ratio of the PTAT pair, whose logarithm sets the reference.
    pub fn pair_ratio(&self) -> f64 {
        f64::from(self.pair_large) / f64::from(self.pair_small)
    }

    /// Current of XMP3 over the current of each branch of the PTAT core.
    pub fn mirror_ratio(&self) -> f64 {
        f64::from(self.mirror_replica) / f64::from(self.mirror_reference)
    }

    /// The section as the design file carries it, under its header line.
    pub fn to_toml(&self) -> String {
        let um = |value: f64| with_unit(value, 1e-6, "u", 3);
        let pair = |w: f64, l: f64| format!("{{ w = {}, l = {} }}", um(w), um(l));
        let resistor = |rppd: &Rppd| pair(rppd.w, rppd.l);
        let mos = |finger: &Finger| pair(finger.w, finger.l);
        let lines = [
            "[bias]                           # lna_bias; size copies it from the spec and solves ptat_length".to_string(),
            format!("cascode_upper = {}     # rppd, VDD to VCAS", resistor(&self.cascode_upper)),
            format!("cascode_lower = {}     # rppd, VCAS to the two diodes", resistor(&self.cascode_lower)),
            format!("rail_feed = {}         # rppd, VDD to the VBE multiplier", resistor(&self.rail_feed)),
            format!("rail_segment = {}    # rppd segment of the multiplier's divider", resistor(&self.rail_segment)),
            format!("rail_upper = {}                   # segments from the follower's base to the multiplier's base", self.rail_upper),
            format!("rail_lower = {}                   # segments from the multiplier's base to the trim tap", self.rail_lower),
            format!("rail_trim = {}                    # segments from the trim tap to the foot", self.rail_trim),
            format!("trim_sinks = {}                   # npn13G2 from the trim tap, each a copy of a small-pair device", self.trim_sinks),
            format!("rail_collector = {}    # rppd in the follower's collector", resistor(&self.rail_collector)),
            format!("rail_load = {}         # standing load of VL", resistor(&self.rail_load)),
            format!("rail_cap = {}                  # cap_cmim side, VL to VSS", um(self.rail_cap)),
            format!("rail_base_cap = {}             # cap_cmim side, the follower's base to VSS", um(self.rail_base_cap)),
            format!("collector_cap = {}             # cap_cmim side, the follower's collector to VSS", um(self.collector_cap)),
            format!("pair_small = {}                   # npn13G2 Nx = 1, diode side of the PTAT pair", self.pair_small),
            format!("pair_large = {}                  # npn13G2 Nx = 1, over the PTAT resistor", self.pair_large),
            format!("ptat_width = {}", um(self.ptat_width)),
            format!("ptat_length = {}            # solved for the reference current", um(self.ptat_length)),
            format!("mirror = {}       # sg13_lv_pmos finger of the PTAT mirror", mos(&self.mirror)),
            format!("mirror_reference = {}             # fingers of each branch of the PTAT core", self.mirror_reference),
            format!("mirror_replica = {}              # fingers of the mirror into the replica", self.mirror_replica),
            format!("start_sink = {}", mos(&self.start_sink)),
            format!("start = {}", mos(&self.start)),
            format!("inverter_n = {}", mos(&self.inverter_n)),
            format!("inverter_p = {}", mos(&self.inverter_p)),
            format!("mirror_off = {}", mos(&self.mirror_off)),
            format!("start_hold = {}", mos(&self.start_hold)),
            format!("pair_clamp = {}", mos(&self.pair_clamp)),
            format!("keep_alive = {}", mos(&self.keep_alive)),
            format!("pd_load = {}         # load of VL in power-down", mos(&self.pd_load)),
            format!("replica_bypass = {}            # cap_cmim side, across the replica's base feed", um(self.replica_bypass)),
            format!(
                "replica_segments = {}            # base feed segments of the replica, the emitter ratio times a half's",
                self.replica_segments
            ),
        ];
        lines.join("\n") + "\n"
    }
}

#[cfg(test)]
mod tests {
    use std::path::Path;

    use crate::design::Design;
    use crate::doc::Document;

    const DESIGN: &str = include_str!("../design/gnss_l1.toml");

    fn with(from: &str, to: &str) -> Result<Design, String> {
        assert!(DESIGN.contains(from), "design file has no '{from}'");
        let doc = Document::parse(Path::new("case.toml"), &DESIGN.replace(from, to)).map_err(|error| error.to_string())?;
        let design = Design::read_document(&doc).map_err(|error| error.to_string())?;
        doc.finish().map_err(|error| error.to_string())?;
        Ok(design)
    }

    #[test]
    fn committed_bias_reads() {
        let design = with("", "").unwrap();
        assert_eq!(design.bias.pair_ratio(), 8.0);
        assert_eq!(design.bias.mirror_ratio(), 8.0);
    }

    #[test]
    fn transistor_limits() {
        let keep = "keep_alive = { w = \"0.15u\", l = \"6u\" }";
        assert!(with(keep, "keep_alive = { w = \"0.15u\", l = \"0.13u\" }").is_ok());
        assert!(with(keep, "keep_alive = { w = \"0.149u\", l = \"6u\" }").unwrap_err().contains("w of at least 0.15 um"));
        assert!(with(keep, "keep_alive = { w = \"0.15u\", l = \"0.129u\" }").unwrap_err().contains("l of at least 0.13 um"));
    }

    #[test]
    fn pair_must_be_a_multiple() {
        assert!(with("pair_large = 24", "pair_large = 25").unwrap_err().contains("whole multiple of pair_small"));
        assert!(with("pair_large = 24", "pair_large = 27").is_ok());
    }

    #[test]
    fn misspelt_or_missing_key_fails() {
        let start = "start = { w = \"0.15u\", l = \"1u\" }";
        let error = with(start, "start = { w = \"0.15u\", l = \"1u\", ng = 2 }").unwrap_err();
        assert!(error.contains("unknown key bias.start.ng"), "{error}");
        let error = with(start, "").unwrap_err();
        assert!(error.contains("key bias.start.w: missing"), "{error}");
        let error = with("ptat_length = ", "ptat_lenght = ").unwrap_err();
        assert!(error.contains("bias.ptat_length: missing"), "{error}");
    }
}
