use gds21::{
    GdsBoundary, GdsDateTime, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct,
    GdsTextElem, GdsUnits,
};
use serde_json::{json, Value};

use super::geom::Rect;
use super::pcell::pcell_name;
use super::tech::Purpose;
use super::Cell;
use crate::netlist::Kind;

fn point(x: i64, y: i64) -> GdsPoint {
    GdsPoint::new(x as i32, y as i32)
}

fn boundary(layer: i16, datatype: i16, rect: &Rect) -> GdsElement {
    GdsElement::GdsBoundary(GdsBoundary {
        layer,
        datatype,
        xy: vec![
            point(rect.x0, rect.y0),
            point(rect.x1, rect.y0),
            point(rect.x1, rect.y1),
            point(rect.x0, rect.y1),
            point(rect.x0, rect.y0),
        ],
        ..Default::default()
    })
}

/// Fixed date stamps, so that a rebuild gives the same bytes.
fn dates() -> GdsDateTimes {
    let stamp = GdsDateTime { year: 126, month: 1, day: 1, hour: 0, minute: 0, second: 0 };
    GdsDateTimes { modified: stamp.clone(), accessed: stamp }
}

/// The routing cell alone: shapes, pins and labels, without the PCell devices.
pub fn library(cell: &Cell) -> GdsLibrary {
    let mut top = GdsStruct::new(cell.name.clone());
    top.dates = dates();
    let mut shapes: Vec<_> = cell.shapes.iter().collect();
    shapes.sort_by_key(|shape| (shape.layer, shape.purpose, shape.rect));
    shapes.dedup_by_key(|shape| (shape.layer, shape.purpose, shape.rect));
    for shape in shapes {
        top.elems.push(boundary(
            shape.layer.number(),
            shape.layer.datatype(shape.purpose),
            &shape.rect,
        ));
    }
    for label in &cell.labels {
        top.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: label.text.clone(),
            layer: label.layer.number(),
            texttype: label.layer.datatype(Purpose::Text),
            xy: point(label.x, label.y),
            ..Default::default()
        }));
    }
    let mut library = GdsLibrary::new(cell.name.clone());
    library.dates = dates();
    library.units = GdsUnits::new(1e-3, 1e-9);
    library.structs.push(top);
    library
}

fn microns(value: i64) -> f64 {
    value as f64 / 1000.0
}

fn length(value: f64) -> String {
    crate::netlist::microns(value)
}

/// The list of PCells that klayout/pcells.py places, with the terminal shapes it must find.
pub fn device_list(cell: &Cell) -> Value {
    let devices: Vec<Value> = cell
        .devices
        .iter()
        .map(|device| {
            let params = match &device.instance.kind {
                Kind::Npn { nx } => json!({ "Nx": nx }),
                Kind::Rppd(rppd) => json!({ "w": length(rppd.w), "l": length(rppd.l), "b": "0" }),
                Kind::Cmim { w, l } => json!({ "w": length(*w), "l": length(*l) }),
                Kind::Mos { w, l, fingers, .. } => json!({ "w": length(*w), "l": length(*l), "ng": fingers.to_string() }),
            };
            let pins: Vec<Value> = device
                .footprint
                .pins
                .iter()
                .map(|pin| {
                    let rect = device.placement.apply(&pin.rect);
                    json!({
                        "layer": [pin.layer.number(), pin.datatype],
                        "box": [microns(rect.x0), microns(rect.y0), microns(rect.x1), microns(rect.y1)],
                    })
                })
                .collect();
            json!({
                "name": device.instance.name,
                "pcell": pcell_name(&device.instance.kind),
                "params": params,
                "x": microns(device.placement.x),
                "y": microns(device.placement.y),
                "rotation": if device.placement.mirrored { 180 } else { 0 },
                "mirror": device.placement.mirrored,
                "pins": pins,
            })
        })
        .collect();
    json!({ "cell": cell.name, "devices": devices })
}
