use lef21::{
    LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin,
    LefPinDirection, LefPinUse, LefPoint, LefPort, LefShape,
};

use crate::layout::geom::Rect;
use crate::layout::tech::{Layer, METALS};
use crate::layout::Cell;
use crate::netlist::{self, Direction};

fn decimal(value: i64) -> LefDecimal {
    LefDecimal::new(value, 3)
}

fn shape(rect: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(
        LefPoint::new(decimal(rect.x0), decimal(rect.y0)),
        LefPoint::new(decimal(rect.x1), decimal(rect.y1)),
    ))
}

fn direction(pin: &str) -> (LefPinDirection, Option<LefPinUse>) {
    let pin_use = match pin {
        "VDD" => LefPinUse::Power,
        "VSS" => LefPinUse::Ground,
        _ => LefPinUse::Signal,
    };
    let pin_direction = match netlist::direction(pin) {
        Some(Direction::Output) => LefPinDirection::Output { tristate: false },
        Some(Direction::Inout) => LefPinDirection::Inout,
        Some(Direction::Input) | None => LefPinDirection::Input,
    };
    (pin_direction, Some(pin_use))
}

/// Abstract of the block: its size, a pin for every port on the metal of its label,
/// and every metal it uses covered by an obstruction.
pub fn library(cell: &Cell, ports: &[&str]) -> LefLibrary {
    let mut block = LefMacro::new(cell.name.clone());
    block.class = Some(LefMacroClass::Block { tp: None });
    block.origin = Some(LefPoint::new(decimal(0), decimal(0)));
    block.size = Some((decimal(cell.boundary.width()), decimal(cell.boundary.height())));
    for port in ports {
        let mut layers: Vec<LefLayerGeometries> = Vec::new();
        for pin in cell.pins.iter().filter(|pin| pin.name == *port) {
            layers.push(LefLayerGeometries {
                layer_name: pin.layer.lef_name().into(),
                geometries: vec![shape(&pin.rect)],
                ..Default::default()
            });
        }
        let (pin_direction, pin_use) = direction(port);
        block.pins.push(LefPin {
            name: port.to_string(),
            ports: vec![LefPort { class: None, layers }],
            direction: Some(pin_direction),
            use_: pin_use,
            ..Default::default()
        });
    }
    let used: Vec<Layer> = METALS
        .iter()
        .copied()
        .filter(|metal| {
            cell.shapes.iter().any(|shape| shape.layer == *metal)
                || cell.devices.iter().any(|device| device.footprint.pins.iter().any(|pin| pin.layer == *metal))
        })
        .collect();
    for metal in used {
        block.obs.push(LefLayerGeometries {
            layer_name: metal.lef_name().into(),
            geometries: vec![shape(&cell.boundary)],
            ..Default::default()
        });
    }
    let mut library = LefLibrary::new();
    library.version = Some(LefDecimal::new(58, 1));
    library.macros.push(block);
    library
}

/// The LEF text of the block, with a first line that names `source`. lef21 writes
/// "MACRO name ;", which LEF readers (its own among them) refuse, so the semicolon is taken
/// off that line.
pub fn text(cell: &Cell, ports: &[&str], source: &str) -> Result<String, String> {
    let written = library(cell, ports).to_string().map_err(|error| error.to_string())?;
    let lines: Vec<String> = written
        .lines()
        .map(|line| match line.trim_end().strip_suffix(';') {
            Some(head) if line.starts_with("MACRO ") => head.trim_end().to_string(),
            _ => line.trim_end().to_string(),
        })
        .collect();
    Ok(format!("# {}, written by yelmatch emit from {source}\n{}\n", cell.name, lines.join("\n")))
}
