use super::geom::{nm, Nm, Rect};
use super::tech::Layer;
use crate::netlist::{Channel, Kind};

/// Terminal shapes of one SG13_dev PCell in its own coordinates, as KLayout draws it.
/// pcells.py compares these with the placed cell and stops the build where they differ.
pub struct Footprint {
    pub bbox: Rect,
    pub pins: Vec<Terminal>,
}

pub struct Terminal {
    pub name: &'static str,
    pub layer: Layer,
    pub datatype: i16,
    pub rect: Rect,
}

const NPN_PITCH: f64 = 1.85;
const VMIM_SIZE: f64 = 0.42;
const VMIM_PITCH: f64 = 1.26;
const VMIM_EDGE: f64 = 0.38;

pub fn pcell_name(kind: &Kind) -> &'static str {
    match kind {
        Kind::Npn { .. } => "npn13G2",
        Kind::Rppd(_) => "rppd",
        Kind::Cmim { .. } => "cmim",
        Kind::Mos { channel: Channel::N, .. } => "nmos",
        Kind::Mos { channel: Channel::P, .. } => "pmos",
    }
}

pub fn footprint(kind: &Kind) -> Footprint {
    match kind {
        Kind::Npn { nx } => npn(*nx),
        Kind::Rppd(rppd) => rppd_footprint(rppd.w * 1e6, rppd.l * 1e6),
        Kind::Cmim { w, l } => cmim(*w * 1e6, *l * 1e6),
        Kind::Mos { channel, w, l, fingers } => mos(*channel, *w * 1e6, *l * 1e6, *fingers),
    }
}

// MOS

/// Grid snap of the kit's PCell code: down to 5 nm, with its small epsilon.
fn grid_fix(value: f64) -> f64 {
    (value * 200.0 + 0.001).floor() / 200.0
}

/// Where the SG13_dev "nmos" and "pmos" PCells put their diffusion, contact strips and gates.
/// A finger under 0.3 um gets contact squares of 0.3 um at its ends and is lifted to centre
/// on them. The PCells draw no gate contact, so the layout adds its own.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct MosGeometry {
    pub finger: f64, // width of one finger
    pub length: f64,
    pub fingers: u32,
    pub offset: f64, // lift of a narrow finger
    pub gate_space: f64,
    pub strip_bottom: f64,
    pub strip_top: f64,
}

impl MosGeometry {
    pub fn new(w: f64, l: f64, fingers: u32) -> Self {
        let finger = grid_fix(w / f64::from(fingers));
        let length = grid_fix(l);
        let narrow = finger < CONTACTED_WIDTH - 1e-3;
        let offset = if narrow { grid_fix((CONTACTED_WIDTH - finger) / 2.0) } else { 0.0 };
        let contacts = (((finger - 0.14 + 0.18 - 0.1) / 0.34 + 1e-3).floor()).max(1.0);
        let centring = grid_fix((finger - 0.14 - contacts * 0.16 - (contacts - 1.0) * 0.18) / 2.0);
        let first = 0.07 + offset + centring;
        Self {
            finger,
            length,
            fingers,
            offset,
            gate_space: if narrow { 0.14 } else { 0.11 },
            strip_bottom: (first - 0.05).min(offset),
            strip_top: (first + 0.16 + (contacts - 1.0) * 0.34 + 0.05).max(finger + offset),
        }
    }

    pub fn pitch(&self) -> f64 {
        0.16 + 2.0 * self.gate_space + self.length
    }

    /// Right edge of the diffusion; the left edge is at 0.
    pub fn width(&self) -> f64 {
        0.3 + f64::from(self.fingers) * self.pitch()
    }

    /// Metal1 over contact strip `index` (0 to fingers). Even strips are sources.
    pub fn strip(&self, index: u32) -> Rect {
        let x = 0.07 + f64::from(index) * self.pitch();
        Rect::um(x, self.strip_bottom, x + 0.16, self.strip_top)
    }

    pub fn gate(&self, index: u32) -> Rect {
        let x = 0.23 + self.gate_space + f64::from(index) * self.pitch();
        Rect::um(x, self.offset - 0.18, x + self.length, self.finger + self.offset + 0.18)
    }

    /// Channel of the diffusion, without the contact squares of a narrow finger.
    pub fn diffusion(&self) -> Rect {
        Rect::um(0.0, self.offset, self.width(), self.finger + self.offset)
    }
}

const CONTACTED_WIDTH: f64 = 0.3;

fn mos(channel: Channel, w: f64, l: f64, fingers: u32) -> Footprint {
    let geometry = MosGeometry::new(w, l, fingers);
    let lift = if geometry.finger < CONTACTED_WIDTH - 1e-3 {
        grid_fix((CONTACTED_WIDTH - geometry.finger) / 2.0 + 0.0025)
    } else {
        0.0
    };
    let bbox = match channel {
        Channel::N => Rect::um(0.0, geometry.offset - 0.18, geometry.width(), geometry.finger + geometry.offset + 0.18),
        Channel::P => Rect::um(
            -0.31,
            geometry.offset - 0.31 - lift,
            geometry.width() + 0.31,
            geometry.finger + geometry.offset + 0.31 + lift,
        ),
    };
    let mut pins = Vec::new();
    for index in 0..=fingers {
        let name = if index % 2 == 0 { "S" } else { "D" };
        pins.push(Terminal { name, layer: Layer::Metal1, datatype: 0, rect: geometry.strip(index) });
    }
    for index in 0..fingers {
        pins.push(Terminal { name: "G", layer: Layer::GatPoly, datatype: 0, rect: geometry.gate(index) });
    }
    Footprint { bbox, pins }
}

// NPN, RPPD AND CMIM

// Nx = 1 draws a thinner collector bar than Nx of 2 or more
fn npn(nx: u32) -> Footprint {
    let span = NPN_PITCH * (nx - 1) as f64;
    let collector_top = if nx == 1 { 1.25 } else { 1.46 };
    let collector_bottom = if nx == 1 { 1.01 } else { 1.02 };
    let pin = |name, layer, datatype, rect| Terminal { name, layer, datatype, rect };
    Footprint {
        bbox: Rect::um(-3.35, -3.33, span + 3.35, 3.78),
        pins: vec![
            pin("C", Layer::Metal1, 2, Rect::um(-0.925, collector_bottom, span + 0.925, collector_top)),
            pin("B", Layer::Metal1, 2, Rect::um(-0.975, -1.26, span + 0.975, -1.02)),
            pin("E", Layer::Metal2, 0, Rect::um(-0.925, -0.785, span + 0.925, 0.77)),
            pin("E", Layer::Metal2, 2, Rect::um(-0.745, -0.785, span + 0.745, 0.77)),
        ],
    }
}

fn rppd_footprint(w: f64, l: f64) -> Footprint {
    Footprint {
        bbox: Rect::um(-0.2, -0.61, w + 0.2, l + 0.61),
        pins: vec![
            Terminal {
                name: "1",
                layer: Layer::Metal1,
                datatype: 2,
                rect: Rect::um(0.02, -0.43, w - 0.02, -0.13),
            },
            Terminal {
                name: "2",
                layer: Layer::Metal1,
                datatype: 2,
                rect: Rect::um(0.02, l + 0.13, w - 0.02, l + 0.43),
            },
        ],
    }
}

/// The top plate on TopMetal1 covers the Vmim array, which the PCell centres on a 1.26 um pitch.
fn cmim_plate_edge(side: f64) -> f64 {
    let count = ((side - 2.0 * VMIM_EDGE - VMIM_SIZE) / VMIM_PITCH + 1e-9).floor() + 1.0;
    (side - (count - 1.0) * VMIM_PITCH - VMIM_SIZE) / 2.0 - VMIM_SIZE
}

fn cmim(w: f64, l: f64) -> Footprint {
    let edge_x = cmim_plate_edge(w);
    let edge_y = cmim_plate_edge(l);
    Footprint {
        bbox: Rect::um(-0.6, -0.6, w + 0.6, l + 0.6),
        pins: vec![
            Terminal {
                name: "PLUS",
                layer: Layer::TopMetal1,
                datatype: 0,
                rect: Rect::um(edge_x, edge_y, w - edge_x, l - edge_y),
            },
            Terminal {
                name: "MINUS",
                layer: Layer::Metal5,
                datatype: 0,
                rect: Rect::um(-0.6, -0.6, w + 0.6, l + 0.6),
            },
        ],
    }
}

impl Footprint {
    /// Every shape of a terminal on a layer, in footprint order (left to right for a MOS).
    pub fn pins(&self, name: &str, layer: Layer) -> Vec<Rect> {
        self.pins.iter().filter(|pin| pin.name == name && pin.layer == layer).map(|pin| pin.rect).collect()
    }

    pub fn pin(&self, name: &str, layer: Layer) -> Rect {
        self.pins
            .iter()
            .find(|pin| pin.name == name && pin.layer == layer)
            .map(|pin| pin.rect)
            .unwrap_or_else(|| panic!("footprint has no pin {name} on {layer:?}"))
    }
}

// PLACEMENT

/// Placement of a PCell: its origin and whether it is mirrored about the vertical axis.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Placement {
    pub x: Nm,
    pub y: Nm,
    pub mirrored: bool,
}

impl Placement {
    pub fn apply(&self, rect: &Rect) -> Rect {
        let local = if self.mirrored { rect.mirror_x(0) } else { *rect };
        local.shift(self.x, self.y)
    }
}

pub fn at(x: f64, y: f64) -> Placement {
    Placement { x: nm(x), y: nm(y), mirrored: false }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn cmim_plate_matches_probed_sizes() {
        // edges that KLayout drew for square cmim of 10, 20, 42 and 45 um
        for (side, edge) in [(10.0, -0.04), (20.0, 0.55), (42.0, 0.21), (45.0, 0.45)] {
            assert!((cmim_plate_edge(side) - edge).abs() < 1e-6, "{side}: {}", cmim_plate_edge(side));
        }
    }

    #[test]
    fn mos_shapes_match_probed_pcells() {
        // shapes that KLayout drew for sg13_lv MOS of these total widths, lengths and fingers
        let wide = mos(Channel::P, 40.0, 1.0, 2);
        assert_eq!(wide.pins("S", Layer::Metal1), vec![Rect::um(0.07, 0.0, 0.23, 20.0), Rect::um(2.83, 0.0, 2.99, 20.0)]);
        assert_eq!(wide.pin("D", Layer::Metal1), Rect::um(1.45, 0.0, 1.61, 20.0));
        assert_eq!(wide.pins("G", Layer::GatPoly)[1], Rect::um(1.72, -0.18, 2.72, 20.18));
        assert_eq!(wide.bbox, Rect::um(-0.31, -0.31, 3.37, 20.31));

        let narrow = mos(Channel::N, 0.15, 10.0, 1);
        assert_eq!(narrow.pin("D", Layer::Metal1), Rect::um(10.51, 0.02, 10.67, 0.28));
        assert_eq!(narrow.pin("G", Layer::GatPoly), Rect::um(0.37, -0.105, 10.37, 0.405));
        assert_eq!(narrow.bbox, Rect::um(0.0, -0.105, 10.74, 0.405));

        let keep = mos(Channel::P, 0.15, 6.0, 1);
        assert_eq!(keep.pin("S", Layer::Metal1), Rect::um(0.07, 0.02, 0.23, 0.28));
        assert_eq!(keep.bbox, Rect::um(-0.31, -0.31, 7.05, 0.61));

        let short = mos(Channel::P, 0.5, 1.0, 1);
        assert_eq!(short.pin("D", Layer::Metal1), Rect::um(1.45, 0.0, 1.61, 0.5));
        assert_eq!(short.bbox, Rect::um(-0.31, -0.31, 1.99, 0.81));

        let switch = mos(Channel::N, 1.0, 0.13, 1);
        assert_eq!(switch.pin("G", Layer::GatPoly), Rect::um(0.34, -0.18, 0.47, 1.18));
        assert_eq!(switch.pin("D", Layer::Metal1), Rect::um(0.58, 0.0, 0.74, 1.0));
    }

    #[test]
    fn npn_bars_follow_emitter_count() {
        let four = npn(4);
        assert_eq!(four.pin("C", Layer::Metal1), Rect::um(-0.925, 1.02, 6.475, 1.46));
        assert_eq!(four.bbox, Rect::um(-3.35, -3.33, 8.9, 3.78));
        assert_eq!(npn(1).pin("C", Layer::Metal1), Rect::um(-0.925, 1.01, 0.925, 1.25));
    }
}
