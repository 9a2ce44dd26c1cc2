pub mod bias;
pub mod core;
pub mod top;
pub mod geom;
pub mod gds;
pub mod pcell;
pub mod tech;

use geom::{Nm, Rect};
use pcell::{Footprint, Placement};
use tech::{cut_above, snap_down, Layer, Purpose, METALS};

use crate::netlist::Instance;

pub struct Shape {
    pub layer: Layer,
    pub purpose: Purpose,
    pub rect: Rect,
}

pub struct Label {
    pub text: String,
    pub layer: Layer,
    pub x: Nm,
    pub y: Nm,
}

pub struct Pin {
    pub name: String,
    pub layer: Layer,
    pub rect: Rect,
}

pub struct Device {
    pub instance: Instance,
    pub placement: Placement,
    pub footprint: Footprint,
}

impl Device {
    pub fn pin(&self, name: &str, layer: Layer) -> Rect {
        self.placement.apply(&self.footprint.pin(name, layer))
    }

    /// Every shape of a terminal on a layer, in the order of the footprint.
    pub fn pins(&self, name: &str, layer: Layer) -> Vec<Rect> {
        self.footprint.pins(name, layer).iter().map(|rect| self.placement.apply(rect)).collect()
    }

    pub fn bbox(&self) -> Rect {
        self.placement.apply(&self.footprint.bbox)
    }
}

/// A top cell: shapes drawn here, labels, pins and the PCell devices that KLayout adds later.
pub struct Cell {
    pub name: String,
    pub boundary: Rect,
    pub shapes: Vec<Shape>,
    pub labels: Vec<Label>,
    pub pins: Vec<Pin>,
    pub devices: Vec<Device>,
}

impl Cell {
    pub fn new(name: &str, boundary: Rect) -> Self {
        Self {
            name: name.into(),
            boundary,
            shapes: Vec::new(),
            labels: Vec::new(),
            pins: Vec::new(),
            devices: Vec::new(),
        }
    }

    pub fn draw(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push(Shape { layer, purpose: Purpose::Drawing, rect });
    }

    /// A text label at the centre of `rect`, also put on inner nets that benches probe after extraction.
    pub fn label(&mut self, text: &str, layer: Layer, rect: &Rect) {
        let (x, y) = rect.centre();
        self.labels.push(Label { text: text.into(), layer, x, y });
    }

    pub fn pin(&mut self, name: &str, layer: Layer, rect: Rect) {
        self.draw(layer, rect);
        self.shapes.push(Shape { layer, purpose: Purpose::Pin, rect });
        self.pins.push(Pin { name: name.into(), layer, rect });
        self.label(name, layer, &rect);
    }

    /// Cuts between `metal` and the metal above, in an array centred in `region`.
    /// The region is drawn on neither metal; the caller draws both.
    pub fn cuts(&mut self, metal: Layer, region: Rect) {
        let cut = cut_above(metal);
        let enclosure = cut.below.max(cut.above);
        let fit = |span: Nm, inset: Nm| -> Option<(i64, Nm)> {
            let room = span - 2 * inset;
            if room < cut.size {
                return None;
            }
            let count = (room + cut.space) / (cut.size + cut.space);
            let used = count * cut.size + (count - 1) * cut.space;
            Some((count, snap_down((span - used) / 2)))
        };
        // A thin bar takes a single row with the small enclosure across it.
        const THIN: Nm = 10;
        let (columns, rows) = match (fit(region.width(), enclosure), fit(region.height(), enclosure)) {
            (Some(x), Some(y)) => (x, y),
            (Some(x), None) => (x, fit(region.height(), THIN).unwrap_or_else(|| no_room(metal, &region))),
            (None, Some(y)) => (fit(region.width(), THIN).unwrap_or_else(|| no_room(metal, &region)), y),
            (None, None) => no_room(metal, &region),
        };
        for column in 0..columns.0 {
            for row in 0..rows.0 {
                let x = region.x0 + columns.1 + column * (cut.size + cut.space);
                let y = region.y0 + rows.1 + row * (cut.size + cut.space);
                self.draw(cut.layer, Rect::new(x, y, x + cut.size, y + cut.size));
            }
        }
    }

    /// Metal pads on every layer from `from` to `to` over `region`, with the cuts between them.
    pub fn stack(&mut self, from: Layer, to: Layer, region: Rect) {
        let low = from.metal_index().expect("stack starts on a metal");
        let high = to.metal_index().expect("stack ends on a metal");
        for index in low..=high {
            self.draw(METALS[index], region);
            if index < high {
                self.cuts(METALS[index], region);
            }
        }
    }

    pub fn add_device(&mut self, instance: Instance, placement: Placement) -> usize {
        let footprint = pcell::footprint(&instance.kind);
        self.devices.push(Device { instance, placement, footprint });
        self.devices.len() - 1
    }

    /// Copies another cell into this one, shifted by (dx, dy), as part of a flat top cell.
    /// Its pins become plain shapes, and its devices take the instance's name as a prefix.
    pub fn place(&mut self, other: Cell, instance: &str, dx: Nm, dy: Nm) {
        let pins: Vec<(String, Layer)> = other.pins.iter().map(|pin| (pin.name.clone(), pin.layer)).collect();
        for shape in other.shapes {
            if shape.purpose == Purpose::Drawing {
                self.shapes.push(Shape { rect: shape.rect.shift(dx, dy), ..shape });
            }
        }
        for label in other.labels {
            if !pins.iter().any(|(name, layer)| *name == label.text && *layer == label.layer) {
                self.labels.push(Label { x: label.x + dx, y: label.y + dy, ..label });
            }
        }
        for device in other.devices {
            let mut instance_copy = device.instance.clone();
            instance_copy.name = format!("{instance}/{}", device.instance.name);
            let placement = Placement { x: device.placement.x + dx, y: device.placement.y + dy, ..device.placement };
            self.devices.push(Device { instance: instance_copy, placement, footprint: device.footprint });
        }
    }
}

fn no_room(metal: Layer, region: &Rect) -> ! {
    panic!("no room for a cut above {metal:?} in {region:?}")
}
