use super::geom::Nm;

// LAYERS

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Layer {
    NWell,
    Activ,
    PSd,
    GatPoly,
    Cont,
    Metal1,
    Via1,
    Metal2,
    Via2,
    Metal3,
    Via3,
    Metal4,
    Via4,
    Metal5,
    TopVia1,
    TopMetal1,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Purpose {
    Drawing,
    Pin,
    Text,
}

pub const METALS: [Layer; 6] = [
    Layer::Metal1,
    Layer::Metal2,
    Layer::Metal3,
    Layer::Metal4,
    Layer::Metal5,
    Layer::TopMetal1,
];

impl Layer {
    /// GDS layer number of the kit's layer map.
    pub fn number(self) -> i16 {
        match self {
            Layer::NWell => 31,
            Layer::Activ => 1,
            Layer::PSd => 14,
            Layer::GatPoly => 5,
            Layer::Cont => 6,
            Layer::Metal1 => 8,
            Layer::Via1 => 19,
            Layer::Metal2 => 10,
            Layer::Via2 => 29,
            Layer::Metal3 => 30,
            Layer::Via3 => 49,
            Layer::Metal4 => 50,
            Layer::Via4 => 66,
            Layer::Metal5 => 67,
            Layer::TopVia1 => 125,
            Layer::TopMetal1 => 126,
        }
    }

    pub fn datatype(self, purpose: Purpose) -> i16 {
        match purpose {
            Purpose::Drawing => 0,
            Purpose::Pin => 2,
            Purpose::Text => 25,
        }
    }

    /// Name in the kit's technology LEF.
    pub fn lef_name(self) -> &'static str {
        match self {
            Layer::Metal1 => "Metal1",
            Layer::Metal2 => "Metal2",
            Layer::Metal3 => "Metal3",
            Layer::Metal4 => "Metal4",
            Layer::Metal5 => "Metal5",
            Layer::TopMetal1 => "TopMetal1",
            Layer::Via1 => "Via1",
            Layer::Via2 => "Via2",
            Layer::Via3 => "Via3",
            Layer::Via4 => "Via4",
            Layer::TopVia1 => "TopVia1",
            Layer::NWell => "NWell",
            Layer::Activ => "Activ",
            Layer::PSd => "pSD",
            Layer::GatPoly => "GatPoly",
            Layer::Cont => "Cont",
        }
    }

    pub fn metal_index(self) -> Option<usize> {
        METALS.iter().position(|metal| *metal == self)
    }
}

// CUTS, GRID AND WIDTHS

/// Cut above a metal, with its size, space and the enclosure that the metals below and above must give it.
pub struct Cut {
    pub layer: Layer,
    pub size: Nm,
    pub space: Nm,
    pub below: Nm,
    pub above: Nm,
}

pub fn cut_above(metal: Layer) -> Cut {
    match metal {
        Layer::Metal1 => Cut { layer: Layer::Via1, size: 190, space: 290, below: 50, above: 50 },
        Layer::Metal2 => Cut { layer: Layer::Via2, size: 190, space: 290, below: 50, above: 50 },
        Layer::Metal3 => Cut { layer: Layer::Via3, size: 190, space: 290, below: 50, above: 50 },
        Layer::Metal4 => Cut { layer: Layer::Via4, size: 190, space: 290, below: 50, above: 50 },
        Layer::Metal5 => Cut { layer: Layer::TopVia1, size: 420, space: 420, below: 100, above: 420 },
        other => panic!("no cut above {other:?}"),
    }
}

/// Manufacturing grid, on which every edge lies.
pub const GRID: Nm = 5;

pub fn snap_down(value: Nm) -> Nm {
    value.div_euclid(GRID) * GRID
}

/// Smallest width of each metal.
pub fn min_width(metal: Layer) -> Nm {
    match metal {
        Layer::Metal1 => 160,
        Layer::TopMetal1 => 1640,
        _ => 200,
    }
}

// GUARD RING AND CONTACTS
pub const CONT_SIZE: Nm = 160;
pub const CONT_SPACE: Nm = 180;
pub const ACTIV_OVER_CONT: Nm = 70;
pub const PSD_OVER_ACTIV: Nm = 30;
