use std::fmt::Write;

use crate::design::{Design, Rppd};

pub const CELL: &str = "lna_core";
pub const PORTS: [&str; 10] = [
    "INP", "INN", "EP", "EN", "OUTP", "OUTN", "VCAS", "VBIAS", "VDD", "VSS",
];

#[derive(Clone, Debug, PartialEq)]
pub enum Kind {
    Npn { nx: u32 },
    Rppd(Rppd),
    Cmim { w: f64, l: f64 },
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

pub const VCAS_CAP: &str = "XCCAS";
pub const VBIAS_CAP: &str = "XCBIAS";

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
    }
}

pub fn write(design: &Design) -> String {
    let mut text = String::new();
    let _ = writeln!(text, "* {CELL}, written by yelmatch emit from design/gnss_l1.toml");
    let _ = writeln!(text, ".subckt {CELL} {}", PORTS.join(" "));
    for instance in core(design) {
        let _ = writeln!(text, "{}", spice_line(&instance));
    }
    let _ = writeln!(text, ".ends {CELL}");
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
