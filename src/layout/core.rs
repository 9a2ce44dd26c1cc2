use super::geom::{nm, Nm, Rect};
use super::pcell::{at, Placement};
use super::tech::{snap_down, Layer, ACTIV_OVER_CONT, CONT_SIZE, CONT_SPACE, PSD_OVER_ACTIV};
use super::Cell;
use crate::design::Design;
use crate::netlist::{self, Half, Instance, CELL};

// FLOORPLAN, in um from the lower left corner of the left half
pub const RING_OUTER: f64 = 1.0; // cell edge to the outer edge of the guard ring
pub const RING_WIDTH: f64 = 1.0;
const VBIAS_BUS: (f64, f64) = (4.0, 5.5); // Metal4, across the cell
const BASE_FEED_X: f64 = 6.0;
const BASE_FEED_PITCH: f64 = 2.0;
const BASE_FEED_Y: f64 = 10.0;
const INPUT_X: f64 = 20.0;
const INPUT_Y: f64 = 14.0;
const INPUT_GAP: f64 = 2.65; // between the bounding boxes of neighbouring Q1 instances
const TIE_Y: (f64, f64) = (19.7, 20.7); // substrate tie between the Q1 and Q2 rows
const CASCODE_Y: f64 = 26.0;
const LOAD_Y: f64 = 31.0;
const OUT_RUN_Y: (f64, f64) = (28.6, 29.2); // Metal2 from the load to the output riser
const OUT_RISER_X: (f64, f64) = (4.0, 5.0); // Metal3 up to the output pin
const CENTRE_GAP: f64 = 5.0;
const VDD_STRAP_TOP: f64 = 35.5; // Metal5
const LOAD_HEAD: f64 = 1.79; // top of the load's body to the strap's top edge, at least
const CAP_Y: f64 = 42.0;
const CAP_GAP: f64 = 2.0;
const TAP_SIZE: f64 = 1.7; // TopMetal1 to Metal5 landing of a capacitor's top plate
const TAP_Y: f64 = 37.0;
const TOP_MARGIN: f64 = 5.4;
const BLEED_X: f64 = 16.0; // first bleed segment, left of the cascode's column
const BLEED_PITCH: f64 = 2.0;
const BLEED_GAP: f64 = 2.5; // top of the VDD strap to the bleed row
const BLEED_RISER: f64 = 15.0; // centre of the Metal3 riser from MID
const BLEED_JOG: (f64, f64) = (21.5, 22.3); // Metal3 from MID to the riser, below Q2

/// Pitch of the Q1 instances of a half, in um.
fn input_pitch(nx: u32) -> f64 {
    1.85 * (nx - 1) as f64 + 6.7 + INPUT_GAP
}

/// Length of the row of Q1 instances of a half, one pitch an instance, in meters.
pub fn input_row(nx: u32, instances: u32) -> f64 {
    f64::from(instances) * input_pitch(nx) * 1e-6
}

pub fn build(design: &Design) -> Result<Cell, String> {
    let instances = netlist::core(design);
    let take = |name: &str| -> Instance {
        instances
            .iter()
            .find(|instance| instance.name == name)
            .cloned()
            .unwrap_or_else(|| panic!("netlist has no {name}"))
    };

    // SIZES
    let input_span = 1.85 * (design.input_nx - 1) as f64;
    let input_pitch = input_pitch(design.input_nx);
    let last_input_right =
        INPUT_X + (design.input_instances - 1) as f64 * input_pitch + input_span + 3.35;
    let cap_w = design.decoupling_w * 1e6;
    let cap_l = design.decoupling_l * 1e6;
    let half_width = (last_input_right + CENTRE_GAP).max(cap_w + 0.6 + CAP_GAP / 2.0 + 2.0);
    let width = 2.0 * half_width;
    // A load too long for the strap lifts the strap's top edge and everything above it, while
    // the VDD pin stays where lna_bias meets it.
    let lift = (LOAD_Y + design.load.l * 1e6 + LOAD_HEAD - VDD_STRAP_TOP).max(0.0);
    // the bleed row sits between the VDD strap and the decoupling, which it lifts
    let bleed_y = VDD_STRAP_TOP + lift + BLEED_GAP + 0.61;
    let bleed_top = bleed_y + design.bleed.l * 1e6 + 0.61;
    let bleed_right = BLEED_X + (design.bleed_segments - 1) as f64 * BLEED_PITCH + design.bleed.w * 1e6 + 0.2;
    let bleed_drop = bleed_right + 1.0; // centre of the Metal1 from the last segment to the tie strip
    let cap_y = (CAP_Y + lift).max(bleed_top + BLEED_GAP + 0.6);
    let height = cap_y + cap_l + 0.6 + TOP_MARGIN;
    let vcas_tap_left = half_width - CAP_GAP / 2.0 - 0.45 - TAP_SIZE;
    if bleed_drop + 0.25 + 1.0 > vcas_tap_left {
        return Err(format!(
            "the bleed of {} segments reaches {:.1} um, past the tap of the VCAS decoupling at {:.1} um",
            design.bleed_segments,
            bleed_drop + 0.25,
            vcas_tap_left
        ));
    }
    let centre = nm(half_width);
    let mut cell = Cell::new(CELL, Rect::um(0.0, 0.0, width, height));

    guard_ring(&mut cell);
    tie_strip(&mut cell, nm(INPUT_X - 5.0), nm(width - INPUT_X + 5.0));

    // column between the first two Q1 instances, shared by the base, collector and load
    let column_x = INPUT_X + input_span + 3.35 + INPUT_GAP / 2.0;
    let column = |y0: f64, y1: f64| Rect::um(column_x - 0.5, y0, column_x + 0.5, y1);
    let emitter_x = INPUT_X + input_span / 2.0;

    let mut vcas_left = 0;
    for half in Half::BOTH {
        let mut half_cell = Cell::new("half", cell.boundary);

        // INPUT DEVICE
        let mut inputs = Vec::new();
        for index in 1..=design.input_instances {
            let x = INPUT_X + (index - 1) as f64 * input_pitch;
            inputs.push(half_cell.add_device(take(&netlist::input_device(half, index)), at(x, INPUT_Y)));
        }
        let first = &half_cell.devices[inputs[0]];
        let last = &half_cell.devices[*inputs.last().unwrap()];
        let collector = first.pin("C", Layer::Metal1).union(&last.pin("C", Layer::Metal1));
        let base = first.pin("B", Layer::Metal1).union(&last.pin("B", Layer::Metal1));
        let emitter = first.pin("E", Layer::Metal2).union(&last.pin("E", Layer::Metal2));
        half_cell.draw(Layer::Metal1, collector);
        half_cell.draw(Layer::Metal1, base);
        half_cell.draw(Layer::Metal2, emitter);

        // emitter to its pad at the bottom edge
        let emitter_riser = Rect::new(nm(emitter_x - 1.0), 0, nm(emitter_x + 1.0), emitter.y1);
        half_cell.draw(Layer::Metal3, emitter_riser);
        half_cell.cuts(
            Layer::Metal2,
            Rect::new(emitter_riser.x0, emitter.y0, emitter_riser.x1, emitter.y1),
        );
        half_cell.pin(&half.net("E"), Layer::Metal3, Rect::new(emitter_riser.x0, 0, emitter_riser.x1, nm(RING_OUTER)));

        // base tab, then Metal2 down to the pad
        let tab = Rect::new(column(0.0, 0.0).x0, nm(11.0), column(0.0, 0.0).x1, base.y1);
        half_cell.draw(Layer::Metal1, tab);
        let base_cut = column(11.1, 11.7);
        half_cell.cuts(Layer::Metal1, base_cut);
        let base_drop = column(0.0, 11.8);
        half_cell.draw(Layer::Metal2, base_drop);
        half_cell.pin(&half.net("IN"), Layer::Metal2, column(0.0, RING_OUTER));

        // BASE FEED
        // The design file refuses an odd number of segments, so both ends of the serpentine
        // sit at the bottom.
        let segments = design.base_feed_segments;
        let mut feeds = Vec::new();
        for index in 1..=segments {
            let x = BASE_FEED_X + (index - 1) as f64 * BASE_FEED_PITCH;
            feeds.push(half_cell.add_device(take(&netlist::base_feed(half, index)), at(x, BASE_FEED_Y)));
        }
        for index in 0..feeds.len() - 1 {
            let terminal = if index % 2 == 0 { "2" } else { "1" };
            let from = half_cell.devices[feeds[index]].pin(terminal, Layer::Metal1);
            let to = half_cell.devices[feeds[index + 1]].pin(terminal, Layer::Metal1);
            half_cell.draw(Layer::Metal1, from.union(&to));
        }
        let feed_start = half_cell.devices[feeds[0]].pin("1", Layer::Metal1);
        let feed_end = half_cell.devices[*feeds.last().unwrap()].pin("1", Layer::Metal1);
        half_cell.cuts(Layer::Metal1, feed_start);
        half_cell.cuts(Layer::Metal1, feed_end);
        let (start_x, _) = feed_start.centre();
        let bias_pad = Rect::new(start_x - 350, nm(9.42), start_x + 350, nm(10.02));
        half_cell.draw(Layer::Metal2, bias_pad);
        half_cell.cuts(Layer::Metal2, bias_pad);
        half_cell.draw(Layer::Metal3, bias_pad);
        half_cell.cuts(Layer::Metal3, bias_pad);
        half_cell.draw(Layer::Metal4, bias_pad.union(&Rect::new(bias_pad.x0, nm(VBIAS_BUS.0), bias_pad.x1, nm(VBIAS_BUS.1))));
        let (end_x, _) = feed_end.centre();
        half_cell.draw(Layer::Metal2, Rect::new(end_x - 350, nm(9.42), base_drop.x1, nm(10.02)));

        // CASCODE
        let cascode_x = column_x - 1.85 * (design.cascode_nx - 1) as f64 / 2.0;
        let cascode = half_cell.add_device(take(&netlist::cascode(half)), at(cascode_x, CASCODE_Y));
        let cascode_base = half_cell.devices[cascode].pin("B", Layer::Metal1);
        let cascode_emitter = half_cell.devices[cascode].pin("E", Layer::Metal2);
        let cascode_collector = half_cell.devices[cascode].pin("C", Layer::Metal1);
        let cascode_left = half_cell.devices[cascode].bbox().x0;

        // collector of Q1 to the emitter of Q2
        let mid_cut = Rect::new(column(0.0, 0.0).x0, collector.y0, column(0.0, 0.0).x1, collector.y1);
        half_cell.cuts(Layer::Metal1, mid_cut);
        let mid = Rect::new(mid_cut.x0, collector.y0, mid_cut.x1, cascode_emitter.y0 + 100);
        half_cell.draw(Layer::Metal2, mid);
        half_cell.label(&half.net("MID"), Layer::Metal2, &Rect::new(mid.x0, nm(TIE_Y.1) + 600, mid.x1, nm(TIE_Y.1) + 700));

        // base of Q2 to the VCAS bus on Metal4
        let vcas_pad = Rect::new(cascode_left - 1700, nm(24.46), cascode_left - 700, nm(25.26));
        half_cell.draw(Layer::Metal1, Rect::new(vcas_pad.x1 - 10, cascode_base.y0, cascode_base.x0 + 10, cascode_base.y1));
        half_cell.stack(Layer::Metal1, Layer::Metal4, vcas_pad);
        if half == Half::P {
            vcas_left = vcas_pad.x0;
        }

        // LOAD
        let load_w = design.load.w * 1e6;
        let load = half_cell.add_device(take(&netlist::load(half)), at(column_x - load_w / 2.0, LOAD_Y));
        let load_bottom = half_cell.devices[load].pin("1", Layer::Metal1);
        let load_top = half_cell.devices[load].pin("2", Layer::Metal1);

        // output: collector of Q2 up to the load, then across and up to the pad
        let out_cut = Rect::new(mid_cut.x0, cascode_collector.y0, mid_cut.x1, cascode_collector.y1);
        half_cell.cuts(Layer::Metal1, out_cut);
        let load_cut = Rect::new(mid_cut.x0, load_bottom.y0, mid_cut.x1, load_bottom.y1);
        half_cell.cuts(Layer::Metal1, load_cut);
        half_cell.draw(Layer::Metal2, Rect::new(mid_cut.x0, cascode_collector.y0, mid_cut.x1, load_bottom.y1));
        let out_run = Rect::um(OUT_RISER_X.0, OUT_RUN_Y.0, column_x + 0.5, OUT_RUN_Y.1);
        half_cell.draw(Layer::Metal2, out_run);
        let riser_foot = Rect::um(OUT_RISER_X.0, OUT_RUN_Y.0, OUT_RISER_X.1, OUT_RUN_Y.1);
        half_cell.cuts(Layer::Metal2, riser_foot);
        let top = cell.boundary.y1;
        half_cell.draw(Layer::Metal3, Rect::new(riser_foot.x0, riser_foot.y0, riser_foot.x1, top));
        half_cell.pin(&half.net("OUT"), Layer::Metal3, Rect::new(riser_foot.x0, top - nm(RING_OUTER), riser_foot.x1, top));

        // load to the VDD strap on Metal5
        let vdd_landing = Rect::new(load_top.x0 + 400, load_top.y0 - 50, load_top.x1 - 400, load_top.y1 + 50);
        half_cell.cuts(Layer::Metal1, Rect::new(vdd_landing.x0, load_top.y0, vdd_landing.x1, load_top.y1));
        half_cell.stack(Layer::Metal2, Layer::Metal5, vdd_landing);

        // BLEED
        // One serpentine row above the VDD strap, from MID at its left end to the tie strip at
        // its right end. MID climbs to it on Metal3, across the output run and the VCAS bus.
        let mut bleeds = Vec::new();
        for index in 1..=design.bleed_segments {
            let x = BLEED_X + (index - 1) as f64 * BLEED_PITCH;
            bleeds.push(half_cell.add_device(take(&netlist::bleed(half, index)), at(x, bleed_y)));
        }
        for index in 0..bleeds.len() - 1 {
            let terminal = if index % 2 == 0 { "2" } else { "1" };
            let from = half_cell.devices[bleeds[index]].pin(terminal, Layer::Metal1);
            let to = half_cell.devices[bleeds[index + 1]].pin(terminal, Layer::Metal1);
            half_cell.draw(Layer::Metal1, from.union(&to));
        }
        let bleed_start = half_cell.devices[bleeds[0]].pin("1", Layer::Metal1);
        let jog = Rect::um(BLEED_RISER - 0.4, BLEED_JOG.0, column_x + 0.5, BLEED_JOG.1);
        half_cell.cuts(Layer::Metal2, Rect::new(mid_cut.x0, jog.y0, mid_cut.x1, jog.y1));
        half_cell.draw(Layer::Metal3, jog);
        let landing = Rect::new(nm(BLEED_RISER - 0.4), bleed_start.y0 - 250, nm(BLEED_RISER + 0.4), bleed_start.y1 + 250);
        half_cell.draw(Layer::Metal3, Rect::new(landing.x0, jog.y0, landing.x1, landing.y1));
        half_cell.stack(Layer::Metal1, Layer::Metal3, landing);
        half_cell.draw(Layer::Metal1, Rect::new(landing.x1 - 10, bleed_start.y0, bleed_start.x1, bleed_start.y1));
        let last = if bleeds.len() % 2 == 1 { "2" } else { "1" };
        let bleed_end = half_cell.devices[*bleeds.last().unwrap()].pin(last, Layer::Metal1);
        let drop = Rect::new(nm(bleed_drop - 0.25), nm(TIE_Y.0), nm(bleed_drop + 0.25), bleed_end.y1);
        half_cell.draw(Layer::Metal1, drop);
        half_cell.draw(Layer::Metal1, Rect::new(bleed_end.x0, bleed_end.y0, drop.x1, bleed_end.y1));

        merge_half(&mut cell, half_cell, half, centre);
    }

    // BUSES ACROSS THE CELL
    let vbias_bus = Rect::new(0, nm(VBIAS_BUS.0), cell.boundary.x1 - nm(BASE_FEED_X - 0.35), nm(VBIAS_BUS.1));
    cell.draw(Layer::Metal4, vbias_bus);
    cell.pin("VBIAS", Layer::Metal4, Rect::new(0, vbias_bus.y0, nm(RING_OUTER), vbias_bus.y1));
    let vcas_bus = Rect::new(0, nm(24.46), 2 * centre - vcas_left, nm(25.26));
    cell.draw(Layer::Metal4, vcas_bus);
    cell.pin("VCAS", Layer::Metal4, Rect::new(0, vcas_bus.y0, nm(RING_OUTER), vcas_bus.y1));
    let vdd_strap = Rect::new(0, nm(32.48), cell.boundary.x1, nm(VDD_STRAP_TOP + lift));
    cell.draw(Layer::Metal5, vdd_strap);
    cell.pin("VDD", Layer::Metal5, Rect::new(0, vdd_strap.y0, nm(RING_OUTER), nm(VDD_STRAP_TOP)));
    let ring_left = Rect::um(RING_OUTER, 10.0, RING_OUTER + RING_WIDTH, 12.0);
    cell.pin("VSS", Layer::Metal1, ring_left);

    // DECOUPLING
    let vcas_cap_x = half_width - CAP_GAP / 2.0 - cap_w;
    let vbias_cap_x = half_width + CAP_GAP / 2.0;
    let caps = [
        (netlist::VCAS_CAP, vcas_cap_x, half_width - CAP_GAP / 2.0 - 0.45 - TAP_SIZE, vcas_bus.y0),
        (netlist::VBIAS_CAP, vbias_cap_x, half_width + CAP_GAP / 2.0 + 0.45, vbias_bus.y0),
    ];
    for (name, x, tap_x, bus_y) in caps {
        let device = cell.add_device(take(name), at(x, cap_y));
        let plate = cell.devices[device].pin("PLUS", Layer::TopMetal1);
        let bottom = cell.devices[device].pin("MINUS", Layer::Metal5);

        // top plate down to its bus: TopMetal1 tongue, then a stack to Metal3
        let tap = Rect::um(tap_x, TAP_Y + lift, tap_x + TAP_SIZE, TAP_Y + lift + TAP_SIZE);
        cell.draw(Layer::TopMetal1, Rect::new(tap.x0, tap.y0, tap.x1, plate.y0 + 1000));
        cell.cuts(Layer::Metal5, tap);
        cell.stack(Layer::Metal3, Layer::Metal5, tap);
        let riser = Rect::new(tap.x0, bus_y, tap.x1, tap.y1);
        cell.draw(Layer::Metal3, riser);
        cell.cuts(Layer::Metal3, Rect::new(tap.x0, bus_y, tap.x1, bus_y + nm(0.8)));

        // bottom plate up to the ring
        let top_ring = cell.boundary.y1 - nm(RING_OUTER + RING_WIDTH);
        cell.draw(Layer::Metal5, Rect::new(bottom.x0, bottom.y1 - 1000, bottom.x1, top_ring + nm(RING_WIDTH)));
        cell.stack(Layer::Metal1, Layer::Metal5, Rect::new(bottom.x0 + 500, top_ring, bottom.x1 - 500, top_ring + nm(RING_WIDTH)));
    }

    Ok(cell)
}

/// Copies one half into the cell; the negative half is the mirror image about the centre line.
fn merge_half(cell: &mut Cell, half_cell: Cell, half: Half, centre: Nm) {
    let image = |rect: &Rect| match half {
        Half::P => *rect,
        Half::N => rect.mirror_x(centre),
    };
    for shape in half_cell.shapes {
        cell.shapes.push(super::Shape { rect: image(&shape.rect), ..shape });
    }
    for label in half_cell.labels {
        let x = match half {
            Half::P => label.x,
            Half::N => 2 * centre - label.x,
        };
        cell.labels.push(super::Label { x, ..label });
    }
    for pin in half_cell.pins {
        cell.pins.push(super::Pin { rect: image(&pin.rect), ..pin });
    }
    for device in half_cell.devices {
        let placement = match half {
            Half::P => device.placement,
            Half::N => Placement {
                x: 2 * centre - device.placement.x,
                y: device.placement.y,
                mirrored: !device.placement.mirrored,
            },
        };
        cell.devices.push(super::Device { placement, ..device });
    }
}

/// Closed p+ ring on Activ with a row of contacts and Metal1 over it, tied to VSS.
pub fn guard_ring(cell: &mut Cell) {
    let outer = cell.boundary.grow(-nm(RING_OUTER));
    let inner = outer.grow(-nm(RING_WIDTH));
    let sides = [
        Rect::new(outer.x0, outer.y0, outer.x1, inner.y0),
        Rect::new(outer.x0, inner.y1, outer.x1, outer.y1),
        Rect::new(outer.x0, outer.y0, inner.x0, outer.y1),
        Rect::new(inner.x1, outer.y0, outer.x1, outer.y1),
    ];
    for side in sides {
        cell.draw(Layer::Activ, side);
        cell.draw(Layer::PSd, side.grow(PSD_OVER_ACTIV));
        cell.draw(Layer::Metal1, side);
    }
    // contacts stop short of the corners so that the rows of two sides never meet
    let corner = nm(RING_WIDTH) + CONT_SPACE;
    contact_row(cell, Rect::new(outer.x0, outer.y0, outer.x1, inner.y0), corner, true);
    contact_row(cell, Rect::new(outer.x0, inner.y1, outer.x1, outer.y1), corner, true);
    contact_row(cell, Rect::new(outer.x0, outer.y0, inner.x0, outer.y1), corner, false);
    contact_row(cell, Rect::new(inner.x1, outer.y0, outer.x1, outer.y1), corner, false);
}

fn tie_strip(cell: &mut Cell, x0: Nm, x1: Nm) {
    let strip = Rect::new(x0, nm(TIE_Y.0), x1, nm(TIE_Y.1));
    cell.draw(Layer::Activ, strip);
    cell.draw(Layer::PSd, strip.grow(PSD_OVER_ACTIV));
    let ring_inner = cell.boundary.grow(-nm(RING_OUTER));
    cell.draw(Layer::Metal1, Rect::new(ring_inner.x0, strip.y0, ring_inner.x1, strip.y1));
    contact_row(cell, strip, ACTIV_OVER_CONT, true);
}

/// One row of contacts along a bar of Activ, inset by `end` at both ends.
pub fn contact_row(cell: &mut Cell, bar: Rect, end: Nm, horizontal: bool) {
    let pitch = CONT_SIZE + CONT_SPACE;
    let (length, across) = if horizontal { (bar.width(), bar.height()) } else { (bar.height(), bar.width()) };
    let count = (length - 2 * end + CONT_SPACE) / pitch;
    let start = snap_down((length - (count * pitch - CONT_SPACE)) / 2);
    let offset = snap_down((across - CONT_SIZE) / 2);
    for index in 0..count {
        let along = start + index * pitch;
        let rect = if horizontal {
            Rect::new(bar.x0 + along, bar.y0 + offset, bar.x0 + along + CONT_SIZE, bar.y0 + offset + CONT_SIZE)
        } else {
            Rect::new(bar.x0 + offset, bar.y0 + along, bar.x0 + offset + CONT_SIZE, bar.y0 + along + CONT_SIZE)
        };
        cell.draw(Layer::Cont, rect);
    }
}
