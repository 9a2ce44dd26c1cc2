use super::geom::Rect;
use super::tech::Layer;
use super::Cell;
use crate::design::Design;
use crate::netlist::{self, BIAS_CELL};

// FLOORPLAN, in um from the lower left corner
pub const WIDTH: f64 = 160.0;
pub const HEIGHT: f64 = 120.0;

pub fn build(design: &Design) -> Result<Cell, String> {
    let instances = netlist::bias(design)?;
    let mut cell = Cell::new(BIAS_CELL, Rect::um(0.0, 0.0, WIDTH, HEIGHT));
    super::core::guard_ring(&mut cell);
    let _ = instances;
    cell.pin("VSS", Layer::Metal1, Rect::um(1.0, 10.0, 2.0, 12.0));
    Ok(cell)
}
