use std::fmt::Write;

use crate::bias::Finger;
use crate::design::{Design, Rppd};

pub const CELL: &str = "lna_core";
pub const PORTS: [&str; 10] = [
    "INP", "INN", "EP", "EN", "OUTP", "OUTN", "VCAS", "VBIAS", "VDD", "VSS",
];
pub const BIAS_CELL: &str = "lna_bias";
pub const BIAS_PORTS: [&str; 5] = ["VCAS", "VBIAS", "PD", "VDD", "VSS"];
pub const TOP_CELL: &str = "lna";
pub const TOP_PORTS: [&str; 9] = ["INP", "INN", "EP", "EN", "OUTP", "OUTN", "VDD", "VSS", "PD"];
pub const CORE_INSTANCE: &str = "Xcore";
pub const BIAS_INSTANCE: &str = "Xbias";

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Inout,
}

/// The direction of a port of lna, shared by the LEF and the symbol.
pub fn direction(port: &str) -> Option<Direction> {
    match port {
        "INP" | "INN" | "PD" => Some(Direction::Input),
        "OUTP" | "OUTN" => Some(Direction::Output),
        "EP" | "EN" | "VDD" | "VSS" => Some(Direction::Inout),
        _ => None,
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Channel {
    N,
    P,
}

#[derive(Clone, Debug, PartialEq)]
pub enum Kind {
    Npn { nx: u32 },
    Rppd(Rppd),
    Cmim { w: f64, l: f64 },
    /// sg13_lv transistor; w is the total width of its fingers
    Mos { channel: Channel, w: f64, l: f64, fingers: u32 },
}

#[derive(Clone, Debug, PartialEq)]
pub struct Instance {
    pub name: String,
    pub kind: Kind,
    pub nets: Vec<String>,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Half {
    P,
    N,
}

impl Half {
    pub const BOTH: [Half; 2] = [Half::P, Half::N];

    pub fn suffix(self) -> &'static str {
        match self {
            Half::P => "P",
            Half::N => "N",
        }
    }

    pub fn net(self, stem: &str) -> String {
        format!("{stem}{}", self.suffix())
    }
}

/// Instance names of one half, shared by the netlist and the layout.
pub fn input_device(half: Half, index: u32) -> String {
    format!("XQ1{}_{index}", half.suffix())
}

pub fn cascode(half: Half) -> String {
    format!("XQ2{}", half.suffix())
}

pub fn load(half: Half) -> String {
    format!("XRL{}", half.suffix())
}

pub fn base_feed(half: Half, index: u32) -> String {
    format!("XRB{}_{index}", half.suffix())
}

pub fn bleed(half: Half, index: u32) -> String {
    format!("XRBL{}_{index}", half.suffix())
}

pub const VCAS_CAP: &str = "XCCAS";
pub const VBIAS_CAP: &str = "XCBIAS";

/// Net between bleed segments, from MID of the half to VSS.
pub fn bleed_net(half: Half, index: u32, segments: u32) -> String {
    if index == 0 {
        half.net("MID")
    } else if index == segments {
        "VSS".into()
    } else {
        format!("BL{}_{index}", half.suffix())
    }
}

/// Net between base-feed segments; the last segment ends on the input pin.
pub fn base_feed_net(half: Half, index: u32, segments: u32) -> String {
    if index == 0 {
        "VBIAS".into()
    } else if index == segments {
        half.net("IN")
    } else {
        format!("RB{}_{index}", half.suffix())
    }
}

pub fn core(design: &Design) -> Vec<Instance> {
    let mut instances = Vec::new();
    let nets = |list: &[&str]| list.iter().map(|net| net.to_string()).collect::<Vec<_>>();
    for half in Half::BOTH {
        let mid = half.net("MID");
        let input = half.net("IN");
        let emitter = half.net("E");
        let output = half.net("OUT");
        for index in 1..=design.input_instances {
            instances.push(Instance {
                name: input_device(half, index),
                kind: Kind::Npn { nx: design.input_nx },
                nets: nets(&[&mid, &input, &emitter, "VSS"]),
            });
        }
        instances.push(Instance {
            name: cascode(half),
            kind: Kind::Npn { nx: design.cascode_nx },
            nets: nets(&[&output, "VCAS", &mid, "VSS"]),
        });
        instances.push(Instance {
            name: load(half),
            kind: Kind::Rppd(design.load),
            nets: nets(&["VDD", &output, "VSS"]),
        });
        for index in 1..=design.base_feed_segments {
            let from = base_feed_net(half, index - 1, design.base_feed_segments);
            let to = base_feed_net(half, index, design.base_feed_segments);
            instances.push(Instance {
                name: base_feed(half, index),
                kind: Kind::Rppd(design.base_feed),
                nets: nets(&[&from, &to, "VSS"]),
            });
        }
        // Q2 conducts through the bleed whenever Q1 is off, so MID cannot float up to VCAS
        for index in 1..=design.bleed_segments {
            instances.push(Instance {
                name: bleed(half, index),
                kind: Kind::Rppd(design.bleed),
                nets: nets(&[
                    &bleed_net(half, index - 1, design.bleed_segments),
                    &bleed_net(half, index, design.bleed_segments),
                    "VSS",
                ]),
            });
        }
    }
    for (name, net) in [(VCAS_CAP, "VCAS"), (VBIAS_CAP, "VBIAS")] {
        instances.push(Instance {
            name: name.into(),
            kind: Kind::Cmim {
                w: design.decoupling_w,
                l: design.decoupling_l,
            },
            nets: nets(&[net, "VSS"]),
        });
    }
    instances
}

pub fn microns(value: f64) -> String {
    let text = format!("{:.4}", value * 1e6);
    format!("{}u", text.trim_end_matches('0').trim_end_matches('.'))
}

pub fn spice_line(instance: &Instance) -> String {
    let nets = instance.nets.join(" ");
    match &instance.kind {
        Kind::Npn { nx } => format!("{} {nets} npn13G2 Nx={nx}", instance.name),
        Kind::Rppd(rppd) => format!(
            "{} {nets} rppd w={} l={} b=0",
            instance.name,
            microns(rppd.w),
            microns(rppd.l)
        ),
        Kind::Cmim { w, l } => format!(
            "{} {nets} cap_cmim w={} l={}",
            instance.name,
            microns(*w),
            microns(*l)
        ),
        Kind::Mos { channel, w, l, fingers } => format!(
            "{} {nets} {} w={} l={} ng={fingers}",
            instance.name,
            match channel {
                Channel::N => "sg13_lv_nmos",
                Channel::P => "sg13_lv_pmos",
            },
            microns(*w),
            microns(*l)
        ),
    }
}

/// A chain of rppd segments from `from` to `to`, named NAME_1 to NAME_count.
fn chain(instances: &mut Vec<Instance>, name: &str, count: u32, rppd: Rppd, from: &str, to: &str) {
    let stem = name.trim_start_matches('X');
    for index in 1..=count {
        let a = if index == 1 { from.to_string() } else { format!("{stem}_{}", index - 1) };
        let b = if index == count { to.to_string() } else { format!("{stem}_{index}") };
        instances.push(Instance { name: format!("{name}_{index}"), kind: Kind::Rppd(rppd), nets: vec![a, b, "VSS".into()] });
    }
}

/// Every device of lna_bias, in the order of its groups.
pub fn bias(design: &Design) -> Vec<Instance> {
    let sizes = &design.bias;
    let mut instances = Vec::new();
    let add = |instances: &mut Vec<Instance>, name: &str, kind: Kind, nets: &[&str]| {
        instances.push(Instance { name: name.into(), kind, nets: nets.iter().map(|net| net.to_string()).collect() });
    };
    let npn = Kind::Npn { nx: 1 };
    let mos = |channel, finger: Finger, fingers: u32| Kind::Mos { channel, w: finger.w * f64::from(fingers), l: finger.l, fingers };
    let pmos = |finger: Finger| mos(Channel::P, finger, 1);
    let nmos = |finger: Finger| mos(Channel::N, finger, 1);

    // CASCODE BASE
    add(&mut instances, "XRCASH", Kind::Rppd(sizes.cascode_upper), &["VDD", "VCAS", "VSS"]);
    add(&mut instances, "XRCASL", Kind::Rppd(sizes.cascode_lower), &["VCAS", "STACK2", "VSS"]);
    add(&mut instances, "XQSTACK2", npn.clone(), &["STACK2", "STACK2", "STACK1", "VSS"]);
    add(&mut instances, "XQSTACK1", npn.clone(), &["STACK1", "STACK1", "VSS", "VSS"]);

    // LOCAL RAIL
    add(&mut instances, "XRFEED", Kind::Rppd(sizes.rail_feed), &["VDD", "RAIL_BASE", "VSS"]);
    chain(&mut instances, "XRTOP", sizes.rail_upper, sizes.rail_segment, "RAIL_BASE", "TAP");
    chain(&mut instances, "XRBOT", sizes.rail_lower, sizes.rail_segment, "TAP", "TRIM");
    chain(&mut instances, "XRTRIM", sizes.rail_trim, sizes.rail_segment, "TRIM", "FOOT");
    add(&mut instances, "XQMULT", npn.clone(), &["RAIL_BASE", "TAP", "FOOT", "VSS"]);
    add(&mut instances, "XQFOOT", npn.clone(), &["FOOT", "FOOT", "VSS", "VSS"]);
    for index in 1..=sizes.trim_sinks {
        add(&mut instances, &format!("XQSINK_{index}"), npn.clone(), &["TRIM", "PAIR", "VSS", "VSS"]);
    }
    add(&mut instances, "XRCOLL", Kind::Rppd(sizes.rail_collector), &["VDD", "COLLECTOR", "VSS"]);
    add(&mut instances, "XQFOLLOW", npn.clone(), &["COLLECTOR", "RAIL_BASE", "VL", "VSS"]);
    add(&mut instances, "XRLOAD", Kind::Rppd(sizes.rail_load), &["VL", "VSS", "VSS"]);
    add(&mut instances, "XCVL", Kind::Cmim { w: sizes.rail_cap, l: sizes.rail_cap }, &["VL", "VSS"]);
    // Both follower nodes are held at high frequency. Without them the follower and the
    // multiplier oscillated near 380 MHz on the extracted netlist.
    add(&mut instances, "XCRAIL", Kind::Cmim { w: sizes.rail_base_cap, l: sizes.rail_base_cap }, &["RAIL_BASE", "VSS"]);
    add(&mut instances, "XCCOLL", Kind::Cmim { w: sizes.collector_cap, l: sizes.collector_cap }, &["COLLECTOR", "VSS"]);

    // PTAT CORE
    for index in 1..=sizes.pair_small {
        add(&mut instances, &format!("XQA_{index}"), npn.clone(), &["PAIR", "PAIR", "VSS", "VSS"]);
    }
    for index in 1..=sizes.pair_large {
        add(&mut instances, &format!("XQB_{index}"), npn.clone(), &["MIRROR", "PAIR", "EMITTER", "VSS"]);
    }
    let ptat = Rppd { w: sizes.ptat_width, l: sizes.ptat_length };
    add(&mut instances, "XRPTAT", Kind::Rppd(ptat), &["EMITTER", "VSS", "VSS"]);
    let branch = mos(Channel::P, sizes.mirror, sizes.mirror_reference);
    add(&mut instances, "XMP1", branch.clone(), &["MIRROR", "MIRROR", "VL", "VL"]);
    add(&mut instances, "XMP2", branch, &["PAIR", "MIRROR", "VL", "VL"]);

    // START-UP
    add(&mut instances, "XMSENSE", mos(Channel::P, sizes.mirror, 1), &["START", "MIRROR", "VL", "VL"]);
    add(&mut instances, "XMSINK", nmos(sizes.start_sink), &["START", "VL", "VSS", "VSS"]);
    add(&mut instances, "XMSTART", pmos(sizes.start), &["PAIR", "START", "VL", "VL"]);

    // POWER-DOWN
    add(&mut instances, "XMINVN", nmos(sizes.inverter_n), &["PDB", "PD", "VSS", "VSS"]);
    add(&mut instances, "XMINVP", pmos(sizes.inverter_p), &["PDB", "PD", "VL", "VL"]);
    add(&mut instances, "XMOFF", pmos(sizes.mirror_off), &["MIRROR", "PDB", "VL", "VL"]);
    add(&mut instances, "XMHOLD", pmos(sizes.start_hold), &["START", "PDB", "VL", "VL"]);
    add(&mut instances, "XMCLAMP", nmos(sizes.pair_clamp), &["PAIR", "PD", "VSS", "VSS"]);
    add(&mut instances, "XMKEEP", pmos(sizes.keep_alive), &["VBIAS", "PDB", "VL", "VL"]);
    // The sinks are off in power-down, so VL falls; this load keeps the follower's VCE down.
    add(&mut instances, "XMPDLOAD", nmos(sizes.pd_load), &["VL", "PD", "VSS", "VSS"]);

    // REPLICA
    add(&mut instances, "XMP3", mos(Channel::P, sizes.mirror, sizes.mirror_replica), &["VBIAS", "MIRROR", "VL", "VL"]);
    for index in 1..=design.replica_nx {
        add(&mut instances, &format!("XQREP_{index}"), npn.clone(), &["VBIAS", "REPLICA_BASE", "VSS", "VSS"]);
    }
    chain(&mut instances, "XRREP", sizes.replica_segments, design.base_feed, "VBIAS", "REPLICA_BASE");
    add(&mut instances, "XCREP", Kind::Cmim { w: sizes.replica_bypass, l: sizes.replica_bypass }, &["REPLICA_BASE", "VBIAS"]);
    instances
}

fn subcircuit(text: &mut String, name: &str, ports: &[&str], instances: &[Instance]) {
    let _ = writeln!(text, ".subckt {name} {}", ports.join(" "));
    for instance in instances {
        let _ = writeln!(text, "{}", spice_line(instance));
    }
    let _ = writeln!(text, ".ends {name}");
}

/// lna_core, lna_bias and the top cell lna that joins them. `source` names the design file.
pub fn write(design: &Design, source: &str) -> String {
    let mut text = String::new();
    let _ = writeln!(text, "* {TOP_CELL}, written by yelmatch emit from {source}");
    subcircuit(&mut text, CELL, &PORTS, &core(design));
    text.push('\n');
    subcircuit(&mut text, BIAS_CELL, &BIAS_PORTS, &bias(design));
    text.push('\n');
    let _ = writeln!(text, ".subckt {TOP_CELL} {}", TOP_PORTS.join(" "));
    let _ = writeln!(text, "{CORE_INSTANCE} {} {CELL}", PORTS.join(" "));
    let _ = writeln!(text, "{BIAS_INSTANCE} {} {BIAS_CELL}", BIAS_PORTS.join(" "));
    let _ = writeln!(text, ".ends {TOP_CELL}");
    text
}

#[cfg(test)]
mod tests {
    #[test]
    fn spice_value_form() {
        assert_eq!(super::microns(0.5e-6), "0.5u");
        assert_eq!(super::microns(45e-6), "45u");
        assert_eq!(super::microns(1.4e-6), "1.4u");
        assert_eq!(crate::units::spice(1e-9), "1n");
    }
}
