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
        Kind::Mos { .. } => unimplemented!("MOS footprints are drawn in the bias layout work"),
    }
}

// npn13G2 with Nx of 2 or more; Nx = 1 draws a thinner collector bar
fn npn(nx: u32) -> Footprint {
    let span = NPN_PITCH * (nx - 1) as f64;
    let pin = |name, layer, datatype, rect| Terminal { name, layer, datatype, rect };
    Footprint {
        bbox: Rect::um(-3.35, -3.33, span + 3.35, 3.78),
        pins: vec![
            pin("C", Layer::Metal1, 2, Rect::um(-0.925, 1.02, span + 0.925, 1.46)),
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
    pub fn pin(&self, name: &str, layer: Layer) -> Rect {
        self.pins
            .iter()
            .find(|pin| pin.name == name && pin.layer == layer)
            .map(|pin| pin.rect)
            .unwrap_or_else(|| panic!("footprint has no pin {name} on {layer:?}"))
    }
}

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
    fn npn_bars_follow_emitter_count() {
        let four = npn(4);
        assert_eq!(four.pin("C", Layer::Metal1), Rect::um(-0.925, 1.02, 6.475, 1.46));
        assert_eq!(four.bbox, Rect::um(-3.35, -3.33, 8.9, 3.78));
    }
}
