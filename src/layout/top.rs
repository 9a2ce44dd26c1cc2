use super::geom::{nm, Rect};
use super::tech::Layer;
use super::core::{RING_OUTER, RING_WIDTH};
use super::Cell;
use crate::design::Design;
use crate::netlist::{BIAS_INSTANCE, CORE_INSTANCE, TOP_CELL};

/// lna: lna_bias on the left, abutting lna_core, whose VBIAS, VCAS and VDD pins meet those of lna_bias at the shared edge.
pub fn build(design: &Design) -> Result<Cell, String> {
    let core = super::core::build(design)?;
    let bias = super::bias::build(design)?;
    let core_x = bias.boundary.x1;
    let core_box = core.boundary.shift(core_x, 0);
    let boundary = bias.boundary.union(&core_box);
    let pins: Vec<_> = core.pins.iter().map(|pin| (pin.name.clone(), pin.layer, pin.rect.shift(core_x, 0))).collect();
    let bias_pins: Vec<_> = bias.pins.iter().map(|pin| (pin.name.clone(), pin.layer, pin.rect)).collect();
    let mut cell = Cell::new(TOP_CELL, boundary);

    // JOINS
    for name in ["VBIAS", "VCAS", "VDD"] {
        let from = bias_pins.iter().find(|(pin, _, rect)| pin == name && rect.x1 == bias.boundary.x1);
        let to = pins.iter().find(|(pin, _, rect)| pin == name && rect.x0 == core_x);
        match (from, to) {
            (Some((_, layer, a)), Some((_, other, b))) if layer == other && a.y0 == b.y0 && a.y1 == b.y1 => {}
            _ => return Err(format!("{name} of lna_bias does not meet {name} of lna_core at the shared edge")),
        }
    }
    cell.place(bias, BIAS_INSTANCE, 0, 0);
    cell.place(core, CORE_INSTANCE, core_x, 0);

    // GUARD RINGS
    // Metal1 bars join the two rings across the shared edge. Both cells draw their ring with
    // guard_ring, so it lies RING_OUTER inside either cell edge.
    let ring_inset = nm(RING_OUTER);
    let ring = nm(RING_WIDTH);
    for y in [core_box.y0 + ring_inset, core_box.y1 - ring_inset - ring] {
        cell.draw(Layer::Metal1, Rect::new(core_x - ring_inset - ring, y, core_x + ring_inset + ring, y + ring));
    }

    // PINS
    for (name, layer, rect) in pins {
        if ["INP", "INN", "EP", "EN", "OUTP", "OUTN"].contains(&name.as_str()) {
            cell.pin(&name, layer, rect);
        }
    }
    for (name, layer, rect) in bias_pins {
        if name == "PD" {
            cell.pin(&name, layer, rect);
        }
    }
    let ring_right = Rect::new(core_box.x1 - ring_inset - ring, nm(10.0), core_box.x1 - ring_inset, nm(12.0));
    cell.pin("VSS", Layer::Metal1, ring_right);
    let strap = cell
        .shapes
        .iter()
        .filter(|shape| shape.layer == Layer::Metal5 && shape.rect.x1 == core_box.x1)
        .map(|shape| shape.rect)
        .max_by_key(|rect| rect.height())
        .ok_or("lna_core has no VDD strap on Metal5 at its right edge")?;
    cell.pin("VDD", Layer::Metal5, Rect::new(strap.x1 - ring_inset, strap.y0, strap.x1, strap.y1));
    Ok(cell)
}
