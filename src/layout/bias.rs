use super::core::{contact_row, guard_ring};
use super::geom::{nm, Nm, Rect};
use super::pcell::{at, footprint, MosGeometry};
use super::tech::{snap_down, Layer, ACTIV_OVER_CONT, PSD_OVER_ACTIV};
use super::Cell;
use crate::design::Design;
use crate::netlist::{self, Instance, Kind, BIAS_CELL};

// FLOORPLAN, in um from the lower left corner
const RING: f64 = 2.0; // cell edge to the inner edge of the guard ring
const WIRE: f64 = 0.5; // routing lines and via pads
const STRIP: Nm = 290; // Metal over a contact strip that takes vias
const RESISTOR_X: f64 = 4.0; // left edge of the first single resistor
const RESISTOR_PITCH: f64 = 3.0;
const RESISTOR_Y: f64 = 21.0;
const STACK_Y: f64 = 11.5; // cascode-base diodes below the single resistors
const MAIN_X: f64 = 20.0; // left edge of the replica feed, the MOS band and the npn array
const FEED_Y: f64 = 7.0; // replica feed bodies
const FEED_PITCH: f64 = 1.4;
const BAND_Y: f64 = 41.0; // source edge of every MOS diffusion
const VBIAS_PIN: (f64, f64) = (4.0, 5.5); // Metal4 bus along the bottom
const VCAS_PIN: (f64, f64) = (24.46, 25.26);
const VDD_PIN: (f64, f64) = (32.48, 35.5); // Metal5 strap across the cell

// MOS BAND, in um relative to BAND_Y
const JOIN_X: [f64; 3] = [20.3, 21.0, 21.7]; // Metal2 risers of START, PDB and the PD drop
const GATE_LINES: [f64; 3] = [-2.2, -3.3, -4.4]; // Metal3: START, PDB, PD
const VL_LINE: (f64, f64) = (-1.4, -0.8); // Metal1, also the bottom NWell tap
const BOTTOM_TAP: (f64, f64) = (-1.35, -0.85);
const GATE_BAR: (f64, f64) = (-0.62, -0.10); // poly joining the mirror gates
const GATE_BAR_METAL: (f64, f64) = (-0.53, -0.27);
const LOCAL_BUS: (f64, f64) = (0.6, 1.4); // Metal1 over the tap of the small devices, above the tallest
const LOCAL_TAP: (f64, f64) = (0.75, 1.25);
const SMALL_GAP: f64 = 1.4;
const MIRROR_GAP: f64 = 1.0;
const WELL_MARGIN: f64 = 1.0;

// ABOVE THE MOS BAND, in um over the top of the mirror fingers
const TOP_BUS: (f64, f64) = (0.3, 1.3);
const TOP_TAP: (f64, f64) = (0.55, 1.05);
const DRAIN_LINE: f64 = 2.05; // first of the Metal3 lines VBIAS, START, PDB, MIRROR, PAIR
const ARRAY_TIE: (f64, f64) = (7.0, 7.6);
const MIRROR_RUN: f64 = 8.25; // Metal2 under the npn array
const EMITTER_RUN: f64 = 9.15;
const ARRAY_Y: f64 = 12.8; // centre of the lowest npn row

// NPN ARRAY, in um from the centre of a device
const SIDE_X: f64 = 2.2; // Metal3 riser beside a device
const COLLECTOR_TAP: f64 = -0.65;
const EMITTER_TAP: f64 = 0.45;
const LEFT_LINE: f64 = 1.9; // collector line right of the left half of a PTAT row
const RIGHT_LINE: f64 = 3.1; // emitter line
const TRACK_Y: f64 = 2.5; // first Metal2 track above the rail row
const RAIL_TIE: (f64, f64) = (4.3, 4.9); // over the rail row, clear of the PCell's p+ ring
const TOP_MARGIN: f64 = 9.3;
const CAP_TAP: f64 = 1.7; // Metal4 to TopMetal1 landing of a top plate
const CAP_TAP_GAP: f64 = 1.0; // last track to the landings
const CAP_GAP: f64 = 3.0; // between the follower's caps

const START_DEVICE: &str = "XMSTART";

struct Devices(Vec<Instance>);

impl Devices {
    fn take(&self, name: &str) -> Result<Instance, String> {
        self.0.iter().find(|instance| instance.name == name).cloned().ok_or(format!("lna_bias has no {name}"))
    }

    fn group(&self, stem: &str) -> Vec<Instance> {
        self.0.iter().filter(|instance| instance.name.starts_with(stem)).cloned().collect()
    }
}

fn rppd_size(instance: &Instance) -> Result<(f64, f64), String> {
    match &instance.kind {
        Kind::Rppd(rppd) => Ok((rppd.w * 1e6, rppd.l * 1e6)),
        _ => Err(format!("{} is no rppd", instance.name)),
    }
}

fn mos_geometry(instance: &Instance) -> Result<MosGeometry, String> {
    match &instance.kind {
        Kind::Mos { w, l, fingers, .. } => Ok(MosGeometry::new(w * 1e6, l * 1e6, *fingers)),
        _ => Err(format!("{} is no MOS", instance.name)),
    }
}

fn um(value: Nm) -> f64 {
    value as f64 / 1000.0
}

pub fn build(design: &Design) -> Result<Cell, String> {
    let devices = Devices(netlist::bias(design));
    let npn = footprint(&Kind::Npn { nx: 1 }).bbox;
    let npn_left = -um(npn.x0);
    let (pitch_x, pitch_y) = (um(npn.width()), um(npn.height()));

    // SIZES
    let mirror_reference = devices.take("XMP1")?;
    let finger = mos_geometry(&mirror_reference)?.finger;
    let top = BAND_Y + finger;
    let pair_small = devices.group("XQA_");
    let pair_large = devices.group("XQB_");
    let rows = pair_small.len();
    let columns = (pair_small.len() + pair_large.len()) / rows.max(1);
    if rows == 0 || columns * rows != pair_small.len() + pair_large.len() || columns % 2 == 0 {
        return Err(format!(
            "the PTAT pair of {} and {} devices makes no array of rows with one small device in the middle of each",
            pair_small.len(),
            pair_large.len()
        ));
    }
    let centre = columns / 2;
    let sinks = devices.group("XQSINK_");
    if sinks.len() + 2 > centre {
        return Err(format!("{} trim sinks leave no room in the rail row of {columns} columns", sinks.len()));
    }
    let column_x = |column: usize| MAIN_X + npn_left + column as f64 * pitch_x;
    let row_y = |row: usize| top + ARRAY_Y + row as f64 * pitch_y;
    let rail_y = row_y(rows);
    let array_right = MAIN_X + columns as f64 * pitch_x;
    let ptat = devices.take("XRPTAT")?;
    let (ptat_w, _) = rppd_size(&ptat)?;
    let ptat_x = array_right + 1.2;
    let rail_chain: Vec<Instance> =
        ["XRTOP_", "XRBOT_", "XRTRIM_"].iter().flat_map(|stem| devices.group(stem)).collect();
    let replica_feed = devices.group("XRREP_");
    if rail_chain.is_empty() || replica_feed.is_empty() {
        return Err("lna_bias needs segments in both the rail divider and the replica feed".into());
    }
    let (segment_w, segment_l) = rppd_size(&rail_chain[0])?;
    let chain_x = ptat_x + ptat_w + 2.0;
    let chain_right = chain_x + (rail_chain.len() - 1) as f64 * FEED_PITCH + segment_w;

    // MOS band, left to right: small PMOS, mirror row, replica, NMOS
    let small_names = ["XMINVP", "XMOFF", "XMHOLD", "XMKEEP"];
    let mirror_names = ["XMSENSE", "XMP1", "XMP2", "XMP3"];
    let nmos_names = ["XMPDLOAD", "XMSINK", "XMINVN", "XMCLAMP"];
    let small_x = MAIN_X + 3.0;
    let mut cursor = small_x;
    let mut small_slots = Vec::new();
    for name in small_names {
        let geometry = mos_geometry(&devices.take(name)?)?;
        small_slots.push((name, cursor));
        cursor += geometry.width() + SMALL_GAP;
    }
    cursor += mos_geometry(&devices.take(START_DEVICE)?)?.width() + SMALL_GAP;
    let small_right = cursor - SMALL_GAP;
    let mut mirror_slots = Vec::new();
    cursor += 2.0 - SMALL_GAP;
    for name in mirror_names {
        let geometry = mos_geometry(&devices.take(name)?)?;
        mirror_slots.push((name, cursor));
        cursor += geometry.width() + MIRROR_GAP;
    }
    let mirror_right = cursor - MIRROR_GAP;
    let well_right = mirror_right + WELL_MARGIN;
    let replica_x = [well_right + 1.0 + npn_left, well_right + 1.0 + npn_left + pitch_x];
    let replica_y = BAND_Y + 15.0;
    cursor = replica_x[1] + npn_left + 1.5;
    let mut nmos_slots = Vec::new();
    for name in nmos_names {
        let geometry = mos_geometry(&devices.take(name)?)?;
        nmos_slots.push((name, cursor));
        cursor += geometry.width() + SMALL_GAP;
    }
    let nmos_right = cursor - SMALL_GAP;
    let mut small_top = 0.0_f64;
    for name in small_names.iter().chain(&nmos_names).chain(&[START_DEVICE]) {
        let geometry = mos_geometry(&devices.take(name)?)?;
        small_top = small_top.max(geometry.strip_top).max(geometry.finger + geometry.offset);
    }
    let bus_y = |offset: f64| snap(BAND_Y + small_top + offset);
    if bus_y(LOCAL_BUS.1) > replica_y - 4.0 {
        return Err(format!("small MOS of {small_top} um reach the replica devices"));
    }

    // replica feed and its bypass
    let feed_end_x = MAIN_X + (replica_feed.len() - 1) as f64 * FEED_PITCH;
    let bypass = devices.take("XCREP")?;
    let bypass_side = match bypass.kind {
        Kind::Cmim { w, .. } => w * 1e6,
        _ => return Err("XCREP is no cap_cmim".into()),
    };
    let bypass_tap_x = feed_end_x;
    let bypass_x = bypass_tap_x - 1.0 - 0.6 - bypass_side;
    let bypass_y = VBIAS_PIN.0 + 1.0;
    if bypass_y + bypass_side + 0.6 > VDD_PIN.0 - 1.0 || bypass_x < MAIN_X {
        return Err(format!("XCREP of {bypass_side} um does not fit between the VBIAS bus and the VDD strap"));
    }
    let vbias_x = (nmos_right + 0.85).max(bypass_tap_x + 1.7 + 1.0);
    let width = snap_up((vbias_x + 1.5).max(chain_right + 0.2 + 1.0).max(feed_end_x + segment_w + 1.0) + RING);
    let mut tallest = 0.0_f64;
    for name in ["XRFEED", "XRCASH", "XRCASL", "XRCOLL", "XRLOAD"] {
        tallest = tallest.max(rppd_size(&devices.take(name)?)?.1);
    }
    // the follower's two caps stand side by side above the Metal2 tracks of the rail row
    let follower_caps = [devices.take("XCRAIL")?, devices.take("XCCOLL")?];
    let mut follower_sides = Vec::new();
    for cap in &follower_caps {
        match cap.kind {
            Kind::Cmim { w, l } => follower_sides.push((w * 1e6, l * 1e6)),
            _ => return Err(format!("{} is no cap_cmim", cap.name)),
        }
    }
    let cap_tap_y = rail_y + TRACK_Y + 4.0 + CAP_TAP_GAP;
    let cap_y = cap_tap_y + CAP_TAP + 1.2;
    let cap_top = cap_y + follower_sides.iter().map(|side| side.1).fold(0.0, f64::max) + 0.6;
    let cap_right = MAIN_X + CAP_GAP + follower_sides.iter().map(|side| side.0 + 1.2 + CAP_GAP).sum::<f64>();
    if cap_right > width - RING - 1.0 {
        return Err(format!("the follower's caps reach {cap_right:.1} um, past the right side of lna_bias"));
    }
    let height = snap_up((rail_y + TOP_MARGIN).max(RESISTOR_Y + tallest + 0.61 + 1.0 + RING).max(cap_top + 1.0 + RING));
    let ring_right = width - RING;
    let ring_top = height - RING;
    let mut cell = Cell::new(BIAS_CELL, Rect::um(0.0, 0.0, width, height));
    guard_ring(&mut cell);
    cell.pin("VSS", Layer::Metal1, Rect::um(1.0, 40.0, 2.0, 42.0));

    // SINGLE RESISTORS
    // Each resistor stands with its ends toward their nets. An rppd has no polarity in LVS,
    // so either end may take either net.
    let column = |index: usize| RESISTOR_X + index as f64 * RESISTOR_PITCH;
    let feed = devices.take("XRFEED")?;
    let rail_collector = devices.take("XRCOLL")?;
    let collector_y = RESISTOR_Y + rppd_size(&feed)?.1 - rppd_size(&rail_collector)?.1;
    let single = [
        (feed, RESISTOR_Y),
        (devices.take("XRCASH")?, RESISTOR_Y),
        (devices.take("XRCASL")?, RESISTOR_Y),
        (rail_collector, collector_y),
        (devices.take("XRLOAD")?, RESISTOR_Y),
    ];
    let mut ends = Vec::new();
    for (index, (instance, y)) in single.into_iter().enumerate() {
        let device = cell.add_device(instance, at(column(index), y));
        ends.push((cell.devices[device].pin("1", Layer::Metal1), cell.devices[device].pin("2", Layer::Metal1)));
    }
    let [feed_ends, upper_ends, lower_ends, collector_ends, load_ends] = [ends[0], ends[1], ends[2], ends[3], ends[4]];

    // VDD strap and spine
    let strap = Rect::um(0.0, VDD_PIN.0, width, VDD_PIN.1);
    cell.draw(Layer::Metal5, strap);
    cell.pin("VDD", Layer::Metal5, Rect::um(width - 1.0, VDD_PIN.0, width, VDD_PIN.1));
    let spine_top = um(collector_ends.0.y1) + 0.6;
    cell.draw(Layer::Metal5, Rect::um(RESISTOR_X - 0.5, RESISTOR_Y - 1.2, um(collector_ends.0.x1) + 0.5, spine_top));
    for end in [feed_ends.0, upper_ends.0, collector_ends.0] {
        stack_at(&mut cell, Layer::Metal1, Layer::Metal5, end);
    }

    // VCAS to the right edge
    let vcas_x = column(1) + RESISTOR_PITCH / 2.0 + 0.5;
    let (upper_y, lower_y) = (centre_y(upper_ends.1), centre_y(lower_ends.1));
    for (end, y) in [(upper_ends.1, upper_y), (lower_ends.1, lower_y)] {
        cell.draw(Layer::Metal1, Rect::new(end.x0.min(nm(vcas_x - 0.25)), end.y0, end.x1.max(nm(vcas_x + 0.25)), end.y1));
        via_pad(&mut cell, Layer::Metal1, Layer::Metal2, vcas_x, y);
    }
    vertical(&mut cell, Layer::Metal2, vcas_x, lower_y, upper_y);
    via_pad(&mut cell, Layer::Metal2, Layer::Metal3, vcas_x, lower_y);
    let vcas_y = (VCAS_PIN.0 + VCAS_PIN.1) / 2.0;
    vertical(&mut cell, Layer::Metal3, vcas_x, vcas_y, lower_y);
    cell.draw(Layer::Metal3, Rect::um(vcas_x - 0.25, VCAS_PIN.0, vbias_x + 1.15, VCAS_PIN.1));
    cell.cuts(Layer::Metal3, Rect::um(vbias_x + 0.65, VCAS_PIN.0, vbias_x + 1.15, VCAS_PIN.1));
    cell.draw(Layer::Metal4, Rect::um(vbias_x + 0.65, VCAS_PIN.0, width, VCAS_PIN.1));
    cell.pin("VCAS", Layer::Metal4, Rect::um(width - 1.0, VCAS_PIN.0, width, VCAS_PIN.1));

    // load resistor to ground
    let load_top = load_ends.1;
    cell.draw(Layer::Metal1, Rect::new(load_top.x0, load_top.y0, load_top.x1, nm(ring_top) + 500));

    // CASCODE-BASE DIODES
    let stack_x = [RESISTOR_X + npn_left + 0.65, RESISTOR_X + npn_left + 0.65 + pitch_x];
    let upper_diode = cell.add_device(devices.take("XQSTACK2")?, at(stack_x[0], STACK_Y));
    let lower_diode = cell.add_device(devices.take("XQSTACK1")?, at(stack_x[1], STACK_Y));
    for diode in [upper_diode, lower_diode] {
        diode_jumper(&mut cell, diode);
    }
    let upper_collector = cell.devices[upper_diode].pin("C", Layer::Metal1);
    let lower_end = lower_ends.0;
    let stack_column = Rect::new(lower_end.x0 + 230, upper_collector.y0, lower_end.x0 + 730, lower_end.y1);
    cell.draw(Layer::Metal1, stack_column);
    cell.draw(Layer::Metal1, Rect::new(upper_collector.x1 - 20, upper_collector.y0, stack_column.x1, upper_collector.y1));
    let upper_emitter = cell.devices[upper_diode].pin("E", Layer::Metal2);
    let lower_base = cell.devices[lower_diode].pin("B", Layer::Metal1);
    let link = Rect::new(stack_column.x1 + 250, lower_base.y0, stack_column.x1 + 750, upper_emitter.y0 + 500);
    cell.draw(Layer::Metal2, Rect::new(upper_emitter.x1 - 20, upper_emitter.y0, link.x1, upper_emitter.y0 + 500));
    cell.draw(Layer::Metal1, link);
    cell.cuts(Layer::Metal1, Rect::new(link.x0, upper_emitter.y0, link.x1, link.y1));
    cell.draw(Layer::Metal1, Rect::new(link.x0, lower_base.y0, lower_base.x0 + 20, lower_base.y1));
    let lower_emitter = cell.devices[lower_diode].pin("E", Layer::Metal2);
    let (ground_x, _) = lower_emitter.centre();
    let ground = Rect::new(ground_x - 250, nm(1.25), ground_x + 250, lower_emitter.y1);
    cell.draw(Layer::Metal2, ground);
    cell.cuts(Layer::Metal1, Rect::new(ground.x0, nm(1.25), ground.x1, nm(1.75)));

    // REPLICA FEED
    let mut feed_devices = Vec::new();
    for (index, instance) in replica_feed.into_iter().enumerate() {
        feed_devices.push(cell.add_device(instance, at(MAIN_X + index as f64 * FEED_PITCH, FEED_Y)));
    }
    serpentine(&mut cell, &feed_devices, "1");
    let feed_start = cell.devices[feed_devices[0]].pin("1", Layer::Metal1);
    let feed_end = cell.devices[*feed_devices.last().unwrap()].pin(end_terminal(feed_devices.len(), "1"), Layer::Metal1);
    let vbias_bus = Rect::um(MAIN_X, VBIAS_PIN.0, width, VBIAS_PIN.1);
    cell.draw(Layer::Metal4, vbias_bus);
    cell.pin("VBIAS", Layer::Metal4, Rect::um(width - 1.0, VBIAS_PIN.0, width, VBIAS_PIN.1));
    let start_pad = pad_on(feed_start);
    cell.stack(Layer::Metal1, Layer::Metal4, start_pad);
    cell.draw(Layer::Metal4, Rect::new(start_pad.x0, vbias_bus.y0, start_pad.x1, start_pad.y1));
    let end_pad = pad_on(feed_end);
    cell.stack(Layer::Metal1, Layer::Metal4, end_pad);

    // replica bypass over the feed
    let bypass_device = cell.add_device(bypass, at(bypass_x, bypass_y));
    let plate = cell.devices[bypass_device].pin("PLUS", Layer::TopMetal1);
    let bottom_plate = cell.devices[bypass_device].pin("MINUS", Layer::Metal5);
    cell.cuts(Layer::Metal4, Rect::new(bottom_plate.x0 + 500, vbias_bus.y0 + 450, bottom_plate.x1 - 500, vbias_bus.y1));
    let bypass_tap = Rect::um(bypass_tap_x, bypass_y + 7.0, bypass_tap_x + 1.7, bypass_y + 8.7);
    cap_tap(&mut cell, plate, bypass_tap);
    let replica_base_x = um(end_pad.x0) + 0.25;

    // MOS BAND
    let well = Rect::um(small_x - WELL_MARGIN, BAND_Y + VL_LINE.0 - 0.3, well_right, top + TOP_TAP.1 + 0.55);
    cell.draw(Layer::NWell, well);
    let drain_line = |index: usize| top + DRAIN_LINE + index as f64;
    let [vbias_line, start_line, pdb_line, mirror_line, pair_line] =
        [drain_line(0), drain_line(1), drain_line(2), drain_line(3), drain_line(4)];
    let gate_line = |index: usize| BAND_Y + GATE_LINES[index];
    let (pdb_gate_line, pd_line) = (gate_line(1), gate_line(2));
    let vl_y = BAND_Y + (VL_LINE.0 + VL_LINE.1) / 2.0;
    let pair_x = column_x(0) - SIDE_X;

    // small PMOS
    let mut small = Vec::new();
    for (name, x) in &small_slots {
        small.push((*name, cell.add_device(devices.take(name)?, at(*x, BAND_Y))));
    }
    let local_bus = Rect::um(small_x - 0.3, bus_y(LOCAL_BUS.0), mirror_slots[0].1 + 0.23, bus_y(LOCAL_BUS.1));
    cell.draw(Layer::Metal1, local_bus);
    let local_tap = Rect::um(small_x - 0.2, bus_y(LOCAL_TAP.0), small_right + 0.6, bus_y(LOCAL_TAP.1));
    cell.draw(Layer::Activ, local_tap);
    contact_row(&mut cell, local_tap, ACTIV_OVER_CONT, true);
    let mut small_gates = Vec::new();
    let mut small_drains = Vec::new();
    for (name, device) in &small {
        sources_to(&mut cell, *device, local_bus.y0 + 100);
        let (gate, drain) = match *name {
            "XMINVP" => (pd_line, pdb_line),
            "XMOFF" => (pdb_gate_line, mirror_line),
            "XMHOLD" => (pdb_gate_line, start_line),
            _ => (pdb_gate_line, vbias_line),
        };
        let gate_poly = cell.devices[*device].pin("G", Layer::GatPoly);
        let pad = gate_head(&mut cell, gate_poly);
        gate_riser(&mut cell, pad, gate);
        small_gates.push((gate, um(pad.centre().0)));
        let strip = cell.devices[*device].pin("D", Layer::Metal1);
        drain_riser(&mut cell, strip, drain);
        small_drains.push((drain, um(strip.x0) + 0.08));
    }

    // mirror row
    let mut mirror = Vec::new();
    for (name, x) in &mirror_slots {
        mirror.push(cell.add_device(devices.take(name)?, at(*x, BAND_Y)));
    }
    let first_gate = cell.devices[mirror[0]].pins("G", Layer::GatPoly)[0];
    let last_gate = *cell.devices[mirror[3]].pins("G", Layer::GatPoly).last().unwrap();
    cell.draw(Layer::GatPoly, Rect::new(first_gate.x0, nm(BAND_Y + GATE_BAR.0), last_gate.x1, nm(BAND_Y + GATE_BAR.1)));
    let gate_metal = Rect::new(first_gate.x0 + 100, nm(BAND_Y + GATE_BAR_METAL.0), last_gate.x1 - 100, nm(BAND_Y + GATE_BAR_METAL.1));
    cell.draw(Layer::Metal1, gate_metal);
    contact_row(&mut cell, Rect::new(gate_metal.x0, gate_metal.y0 + 50, gate_metal.x1, gate_metal.y1 - 50), 50, true);
    let top_bus = Rect::um(mirror_slots[0].1 - 1.2, top + TOP_BUS.0, mirror_right + 0.8, top + TOP_BUS.1);
    cell.draw(Layer::Metal1, top_bus);
    let activ_left = nm(mirror_slots[0].1);
    let activ_right = nm(mirror_right);
    for tap in [(top + TOP_TAP.0, top + TOP_TAP.1), (BAND_Y + BOTTOM_TAP.0, BAND_Y + BOTTOM_TAP.1)] {
        let bar = Rect::new(activ_left, nm(tap.0), activ_right, nm(tap.1));
        cell.draw(Layer::Activ, bar);
        contact_row(&mut cell, bar, ACTIV_OVER_CONT, true);
    }
    let mirror_drains = [start_line, mirror_line, pair_line, vbias_line];
    let mut mirror_drain_x = Vec::new();
    for (index, device) in mirror.iter().enumerate() {
        sources_to(&mut cell, *device, top_bus.y0 + 100);
        for strip in cell.devices[*device].pins("D", Layer::Metal1) {
            let line = if index == 1 { top + MIRROR_RUN } else { mirror_drains[index] };
            if index == 1 {
                // The diode's drains join the MIRROR line by Via2 and carry on to the Metal2 run under the array.
                let metal = drain_vias(&mut cell, strip);
                cell.draw(Layer::Metal2, Rect::new(metal.x0, metal.y0, metal.x1, nm(line) + 250));
                cell.cuts(Layer::Metal2, Rect::new(metal.x0, nm(mirror_line) - 250, metal.x1, nm(mirror_line) + 250));
            } else {
                drain_riser(&mut cell, strip, line);
            }
            mirror_drain_x.push((index, um(strip.x0) + 0.08));
        }
    }
    // The VL line feeds the top bus only through the two end sources, so both are widened
    // outside the diffusion to carry the whole rail current.
    let first_source = cell.devices[mirror[0]].pins("S", Layer::Metal1)[0];
    let last_source = *cell.devices[mirror[3]].pins("S", Layer::Metal1).last().unwrap();
    let bus_bottom = top_bus.y0 + 100;
    cell.draw(Layer::Metal1, Rect::new(top_bus.x0, nm(BAND_Y + VL_LINE.0), first_source.x1, bus_bottom));
    cell.draw(Layer::Metal1, Rect::new(last_source.x0, nm(BAND_Y + VL_LINE.0), top_bus.x1, bus_bottom));
    let diode_x = (um(cell.devices[mirror[1]].bbox().x1) + um(cell.devices[mirror[2]].bbox().x0)) / 2.0;
    let diode_x = snap(diode_x);
    let diode_pad = Rect::new(nm(diode_x) - 145, gate_metal.y0, nm(diode_x) + 145, gate_metal.y1);
    cell.cuts(Layer::Metal1, diode_pad);
    cell.draw(Layer::Metal2, Rect::new(diode_pad.x0, diode_pad.y0, diode_pad.x1, nm(mirror_line) + 250));
    cell.cuts(Layer::Metal2, Rect::new(diode_pad.x0, nm(mirror_line) - 250, diode_pad.x1, nm(mirror_line) + 250));

    // REPLICA
    let replica = devices.group("XQREP_");
    if replica.len() != replica_x.len() {
        return Err(format!("the layout has room for {} replica devices, the netlist has {}", replica_x.len(), replica.len()));
    }
    let mut replica_devices = Vec::new();
    for (instance, x) in replica.into_iter().zip(replica_x) {
        replica_devices.push(cell.add_device(instance, at(x, replica_y)));
    }
    let replica_bars = join_bars(&mut cell, replica_devices[0], replica_devices[1]);
    let collector_pad = Rect::um(replica_x[0] + COLLECTOR_TAP - 0.25, um(replica_bars.0.y0), replica_x[0] + COLLECTOR_TAP + 0.25, um(replica_bars.0.y1) + 0.5);
    cell.draw(Layer::Metal1, collector_pad);
    let collector_via = Rect::new(collector_pad.x0, collector_pad.y1 - 500, collector_pad.x1, collector_pad.y1);
    cell.stack(Layer::Metal1, Layer::Metal3, collector_via);
    vertical(&mut cell, Layer::Metal3, replica_x[0] + COLLECTOR_TAP, centre_y(collector_via), vbias_line);
    let base_bar = replica_bars.1;
    let base_pad = Rect::new(base_bar.x1 - 20, base_bar.y0 - 640, base_bar.x1 + 860, base_bar.y1);
    cell.draw(Layer::Metal1, Rect::new(base_bar.x1 - 20, base_bar.y0, base_pad.x1, base_bar.y1));
    let base_via = Rect::new(base_pad.x1 - 500, base_pad.y0, base_pad.x1, base_pad.y0 + 500);
    cell.draw(Layer::Metal1, Rect::new(base_via.x0, base_via.y0, base_via.x1, base_bar.y1));
    cell.stack(Layer::Metal1, Layer::Metal4, base_via);
    let base_y = centre_y(base_via);
    cell.draw(Layer::Metal4, Rect::um(um(base_via.x0), base_y - 0.25, replica_base_x + 0.25, base_y + 0.25));
    vertical(&mut cell, Layer::Metal4, replica_base_x, centre_y(end_pad), base_y);
    let replica_emitter = replica_bars.2;
    let ground_x = replica_x[0];
    cell.draw(Layer::Metal2, Rect::um(ground_x - 0.25, bus_y(LOCAL_BUS.0), ground_x + 0.25, um(replica_emitter.y1)));
    cell.cuts(Layer::Metal1, Rect::um(ground_x - 0.25, bus_y(LOCAL_BUS.0) + 0.15, ground_x + 0.25, bus_y(LOCAL_BUS.1) - 0.15));

    // NMOS
    let vss_bus = Rect::um(replica_x[0] - 0.5, bus_y(LOCAL_BUS.0), ring_right + 0.5, bus_y(LOCAL_BUS.1));
    cell.draw(Layer::Metal1, vss_bus);
    let tie = Rect::um(replica_x[0] - 0.3, bus_y(LOCAL_TAP.0), ring_right - 0.5, bus_y(LOCAL_TAP.1));
    substrate_tie(&mut cell, tie);
    let mut nmos_gates = Vec::new();
    let mut nmos_drains = Vec::new();
    let mut vl_right = 0.0;
    for (name, x) in &nmos_slots {
        let device = cell.add_device(devices.take(name)?, at(*x, BAND_Y));
        sources_to(&mut cell, device, vss_bus.y0 + 100);
        let gate_poly = cell.devices[device].pin("G", Layer::GatPoly);
        let pad = gate_head(&mut cell, gate_poly);
        if *name == "XMSINK" {
            cell.draw(Layer::Metal1, Rect::new(pad.x0, nm(vl_y), pad.x1, pad.y1));
            vl_right = um(pad.x1);
        } else {
            gate_riser(&mut cell, pad, pd_line);
            nmos_gates.push(um(pad.centre().0));
        }
        let strip = cell.devices[device].pin("D", Layer::Metal1);
        if *name == "XMPDLOAD" {
            // drain down to the VL line, which passes below on its way to the gate of XMSINK
            let metal = drain_vias(&mut cell, strip);
            let x = um(metal.x0) + um(STRIP) / 2.0;
            cell.draw(Layer::Metal2, Rect::new(metal.x0, nm(vl_y) - 250, metal.x1, metal.y1));
            via_pad(&mut cell, Layer::Metal1, Layer::Metal2, x, vl_y);
            continue;
        }
        let drain = match *name {
            "XMSINK" => start_line,
            "XMINVN" => pdb_line,
            _ => pair_line,
        };
        drain_riser(&mut cell, strip, drain);
        nmos_drains.push((drain, um(strip.x0) + 0.08));
    }

    // VBIAS down to its bus
    vertical(&mut cell, Layer::Metal4, vbias_x, VBIAS_PIN.0 + 0.25, vbias_line);
    via_pad(&mut cell, Layer::Metal3, Layer::Metal4, vbias_x, vbias_line);

    // START-UP DEVICE
    {
        let instance = devices.take(START_DEVICE)?;
        let x = small_right - mos_geometry(&instance)?.width();
        let device = cell.add_device(instance, at(x, BAND_Y));
        sources_to(&mut cell, device, local_bus.y0 + 100);
        let gate_poly = cell.devices[device].pin("G", Layer::GatPoly);
        let pad = gate_head(&mut cell, gate_poly);
        let gate = gate_line(0);
        gate_riser(&mut cell, pad, gate);
        horizontal(&mut cell, Layer::Metal3, gate, JOIN_X[0], um(pad.centre().0));
        join(&mut cell, JOIN_X[0], gate, start_line);
        let drain = cell.devices[device].pin("D", Layer::Metal1);
        drain_riser(&mut cell, drain, pair_line);
    }

    // gate lines and PD pin
    let pdb_gates: Vec<f64> = small_gates.iter().filter(|(line, _)| *line == pdb_gate_line).map(|(_, x)| *x).collect();
    horizontal(&mut cell, Layer::Metal3, pdb_gate_line, JOIN_X[1], max(&pdb_gates));
    join(&mut cell, JOIN_X[1], pdb_gate_line, pdb_line);
    let mut pd_gates: Vec<f64> = small_gates.iter().filter(|(line, _)| *line == pd_line).map(|(_, x)| *x).collect();
    pd_gates.extend(&nmos_gates);
    horizontal(&mut cell, Layer::Metal3, pd_line, JOIN_X[2], max(&pd_gates));
    via_pad(&mut cell, Layer::Metal2, Layer::Metal3, JOIN_X[2], pd_line);
    cell.draw(Layer::Metal2, Rect::um(JOIN_X[2] - 0.15, 0.25, JOIN_X[2] + 0.15, pd_line));
    let pd_pin = Rect::um(JOIN_X[2] - 0.25, 0.0, JOIN_X[2] + 0.25, 1.0);
    cell.cuts(Layer::Metal2, Rect::um(JOIN_X[2] - 0.15, 0.25, JOIN_X[2] + 0.15, 0.75));
    cell.pin("PD", Layer::Metal3, pd_pin);

    // drain lines
    let spans = |line: f64, extra: &[f64]| -> (f64, f64) {
        let mut xs: Vec<f64> = small_drains.iter().chain(&nmos_drains).filter(|(l, _)| *l == line).map(|(_, x)| *x).collect();
        xs.extend(mirror_drain_x.iter().filter(|(index, _)| mirror_drains[*index] == line).map(|(_, x)| *x));
        xs.extend(extra);
        (min(&xs), max(&xs))
    };
    for (line, extra, net) in [
        (vbias_line, vec![replica_x[0] + COLLECTOR_TAP, vbias_x], "VBIAS"),
        (start_line, vec![JOIN_X[0]], "START"),
        (pdb_line, vec![JOIN_X[1]], "PDB"),
        (mirror_line, vec![diode_x], "MIRROR"),
        (pair_line, vec![pair_x], "PAIR"),
    ] {
        let (x0, x1) = spans(line, &extra);
        horizontal(&mut cell, Layer::Metal3, line, x0, x1);
        if net != "VBIAS" {
            cell.label(net, Layer::Metal3, &Rect::um(x0, line - 0.25, x0 + 0.5, line + 0.25));
        }
    }

    // VL line
    let load_end = load_ends.0;
    let load_x = um(load_end.x1) + 1.0;
    let vl_line = Rect::um(load_x - 0.25, BAND_Y + VL_LINE.0, vl_right, BAND_Y + VL_LINE.1);
    cell.draw(Layer::Metal1, vl_line);
    cell.draw(Layer::Metal1, Rect::new(load_end.x0, load_end.y0, nm(load_x + 0.25), load_end.y1));
    via_pad(&mut cell, Layer::Metal1, Layer::Metal2, load_x, centre_y(load_end));
    vertical(&mut cell, Layer::Metal2, load_x, centre_y(load_end), vl_y);
    via_pad(&mut cell, Layer::Metal1, Layer::Metal2, load_x, vl_y);
    cell.label("VL", Layer::Metal1, &Rect::um(MAIN_X - 1.0, um(vl_line.y0), MAIN_X - 0.5, um(vl_line.y1)));

    // NPN ARRAY
    // The p+ ring that the npn13G2 PCell draws around each device holds no contact, so the array
    // gets contacted ties below and above it, both joined to the right side of the guard ring.
    for (low, high) in [(top + ARRAY_TIE.0, top + ARRAY_TIE.1), (rail_y + RAIL_TIE.0, rail_y + RAIL_TIE.1)] {
        substrate_tie(&mut cell, Rect::um(MAIN_X, low + 0.05, ring_right - 0.5, high - 0.05));
        cell.draw(Layer::Metal1, Rect::um(MAIN_X, low, ring_right + 0.5, high));
    }

    // PTAT rows, small device in the middle
    let mut large = pair_large.into_iter();
    let mut small_devices = Vec::new();
    for (row, small_instance) in pair_small.into_iter().enumerate() {
        let y = row_y(row);
        let mut row_devices = Vec::new();
        for column in 0..columns {
            let instance = if column == centre {
                small_instance.clone()
            } else {
                large.next().ok_or("too few large PTAT devices")?
            };
            row_devices.push(cell.add_device(instance, at(column_x(column), y)));
        }
        let small_device = row_devices[centre];
        small_devices.push(small_device);
        diode_jumper(&mut cell, small_device);

        // bases to the PAIR line
        let first = &cell.devices[row_devices[0]];
        let last = &cell.devices[*row_devices.last().unwrap()];
        let base = first.pin("B", Layer::Metal1).union(&last.pin("B", Layer::Metal1));
        cell.draw(Layer::Metal1, Rect::new(nm(pair_x - 0.25), base.y0, base.x1, base.y1));
        via_pad(&mut cell, Layer::Metal1, Layer::Metal3, pair_x, centre_y(base));

        // halves to the middle lines
        for (from, to, line_x, emitter_x) in [
            (0, centre - 1, column_x(centre - 1) + LEFT_LINE, column_x(centre - 1) + RIGHT_LINE),
            (centre + 1, columns - 1, column_x(centre + 1) - LEFT_LINE, column_x(centre + 1) - RIGHT_LINE),
        ] {
            let a = &cell.devices[row_devices[from]];
            let b = &cell.devices[row_devices[to]];
            let collector = a.pin("C", Layer::Metal1).union(&b.pin("C", Layer::Metal1));
            let emitter = a.pin("E", Layer::Metal2).union(&b.pin("E", Layer::Metal2));
            let collector = collector.union(&Rect::um(line_x - 0.25, um(collector.y0), line_x + 0.25, um(collector.y1)));
            cell.draw(Layer::Metal1, collector);
            let collector_via = Rect::um(line_x - 0.25, um(collector.y1), line_x + 0.25, um(collector.y1) + 0.5);
            cell.draw(Layer::Metal1, Rect::new(collector_via.x0, collector.y0, collector_via.x1, collector_via.y1));
            cell.stack(Layer::Metal1, Layer::Metal3, collector_via);
            let emitter = emitter.union(&Rect::um(emitter_x - 0.25, um(emitter.y0), emitter_x + 0.25, um(emitter.y1)));
            cell.draw(Layer::Metal2, emitter);
            via_pad(&mut cell, Layer::Metal2, Layer::Metal3, emitter_x, y);
            if row + 1 == rows {
                vertical(&mut cell, Layer::Metal3, line_x, top + MIRROR_RUN, centre_y(collector_via));
                vertical(&mut cell, Layer::Metal3, emitter_x, top + EMITTER_RUN, y);
                via_pad(&mut cell, Layer::Metal2, Layer::Metal3, line_x, top + MIRROR_RUN);
                via_pad(&mut cell, Layer::Metal2, Layer::Metal3, emitter_x, top + EMITTER_RUN);
            }
        }
    }

    // runs under the array
    let left_line = column_x(centre - 1) + LEFT_LINE;
    let right_line = column_x(centre + 1) - LEFT_LINE;
    let mirror_diode = mirror_drain_x.iter().filter(|(index, _)| *index == 1).map(|(_, x)| *x).collect::<Vec<_>>();
    horizontal(&mut cell, Layer::Metal2, top + MIRROR_RUN, left_line.min(min(&mirror_diode)), right_line.max(max(&mirror_diode)));
    let ptat_device = cell.add_device(ptat, at(ptat_x, top + EMITTER_RUN + 0.28));
    let ptat_bottom = cell.devices[ptat_device].pin("1", Layer::Metal1);
    let ptat_top = cell.devices[ptat_device].pin("2", Layer::Metal1);
    let ptat_centre = ptat_x + ptat_w / 2.0;
    horizontal(&mut cell, Layer::Metal2, top + EMITTER_RUN, column_x(centre - 1) + RIGHT_LINE, ptat_centre);
    via_pad(&mut cell, Layer::Metal1, Layer::Metal2, ptat_centre, centre_y(ptat_bottom));

    // PAIR line
    vertical(&mut cell, Layer::Metal3, pair_x, pair_line, rail_y - 1.14);

    // middle column to ground
    let (middle_x, _) = cell.devices[small_devices[0]].pin("E", Layer::Metal2).centre();
    let middle_x = um(middle_x);
    for row in 0..small_devices.len() {
        via_pad(&mut cell, Layer::Metal2, Layer::Metal3, middle_x, row_y(row));
    }
    vertical(&mut cell, Layer::Metal3, middle_x, row_y(0), ring_top + 0.5);
    via_pad(&mut cell, Layer::Metal1, Layer::Metal3, middle_x, ring_top + 0.5);

    // PTAT resistor to ground
    via_pad(&mut cell, Layer::Metal1, Layer::Metal3, ptat_centre, centre_y(ptat_top));
    vertical(&mut cell, Layer::Metal3, ptat_centre, centre_y(ptat_top), ring_top + 0.5);
    via_pad(&mut cell, Layer::Metal1, Layer::Metal3, ptat_centre, ring_top + 0.5);

    // RAIL ROW
    let track = |index: usize| rail_y + TRACK_Y + index as f64;
    let [rail_base, collector, tap, foot, trim] = [track(0), track(1), track(2), track(3), track(4)];
    let mut tracks: Vec<(f64, Vec<f64>)> = vec![(rail_base, vec![]), (collector, vec![]), (tap, vec![]), (foot, vec![]), (trim, vec![])];
    let mut to_track = |cell: &mut Cell, x: f64, from_y: f64, line: f64| {
        vertical(cell, Layer::Metal3, x, from_y, line);
        via_pad(cell, Layer::Metal2, Layer::Metal3, x, line);
        if let Some((_, xs)) = tracks.iter_mut().find(|(y, _)| *y == line) {
            xs.push(x);
        }
    };

    let mut sink_devices = Vec::new();
    for (index, instance) in sinks.into_iter().enumerate() {
        sink_devices.push(cell.add_device(instance, at(column_x(index), rail_y)));
    }
    let first_sink = sink_devices[0];
    let sink_bars = join_bars(&mut cell, first_sink, *sink_devices.last().unwrap());
    cell.draw(Layer::Metal1, Rect::new(nm(pair_x - 0.25), sink_bars.1.y0, sink_bars.1.x0 + 20, sink_bars.1.y1));
    via_pad(&mut cell, Layer::Metal1, Layer::Metal3, pair_x, centre_y(sink_bars.1));
    let sink_x = column_x(0);
    let tap_y = collector_tap(&mut cell, sink_x + COLLECTOR_TAP, sink_bars.0);
    to_track(&mut cell, sink_x + COLLECTOR_TAP, tap_y, trim);
    for device in &sink_devices {
        let x = um(cell.devices[*device].pin("E", Layer::Metal2).centre().0) + EMITTER_TAP;
        ground_to_ring(&mut cell, x, rail_y, ring_top);
    }

    let foot_x = column_x(sink_devices.len());
    let foot_device = cell.add_device(devices.take("XQFOOT")?, at(foot_x, rail_y));
    diode_jumper(&mut cell, foot_device);
    let foot_collector = cell.devices[foot_device].pin("C", Layer::Metal1);
    let tap_y = collector_tap(&mut cell, foot_x + COLLECTOR_TAP, foot_collector);
    to_track(&mut cell, foot_x + COLLECTOR_TAP, tap_y, foot);
    ground_to_ring(&mut cell, foot_x + EMITTER_TAP, rail_y, ring_top);

    let multiplier_x = column_x(sink_devices.len() + 1);
    let multiplier = cell.add_device(devices.take("XQMULT")?, at(multiplier_x, rail_y));
    let multiplier_collector = cell.devices[multiplier].pin("C", Layer::Metal1);
    let tap_y = collector_tap(&mut cell, multiplier_x + COLLECTOR_TAP, multiplier_collector);
    to_track(&mut cell, multiplier_x + COLLECTOR_TAP, tap_y, rail_base);
    let base_y = side_base(&mut cell, multiplier, multiplier_x - SIDE_X);
    to_track(&mut cell, multiplier_x - SIDE_X, base_y, tap);
    via_pad(&mut cell, Layer::Metal2, Layer::Metal3, multiplier_x + EMITTER_TAP, rail_y);
    to_track(&mut cell, multiplier_x + EMITTER_TAP, rail_y, foot);

    let follower_x = column_x(centre + 1);
    let follower = cell.add_device(devices.take("XQFOLLOW")?, at(follower_x, rail_y));
    let follower_collector = cell.devices[follower].pin("C", Layer::Metal1);
    let tap_y = collector_tap(&mut cell, follower_x + COLLECTOR_TAP, follower_collector);
    to_track(&mut cell, follower_x + COLLECTOR_TAP, tap_y, collector);
    let base_y = side_base(&mut cell, follower, follower_x - SIDE_X);
    to_track(&mut cell, follower_x - SIDE_X, base_y, rail_base);

    // follower's emitter to VL
    let follower_emitter = cell.devices[follower].pin("E", Layer::Metal2);
    let vl_x = follower_x + SIDE_X;
    let emitter_stack = Rect::um(vl_x - 0.5, rail_y - 0.5, vl_x + 0.5, rail_y + 0.5);
    cell.draw(Layer::Metal2, follower_emitter.union(&emitter_stack));
    cell.stack(Layer::Metal2, Layer::Metal4, emitter_stack);
    cell.draw(Layer::Metal4, Rect::um(vl_x - 0.5, vl_y - 0.3, vl_x + 0.5, rail_y));
    cell.stack(Layer::Metal1, Layer::Metal4, Rect::um(vl_x - 0.7, BAND_Y + VL_LINE.0, vl_x + 0.7, BAND_Y + VL_LINE.1));

    // resistor tops to the tracks
    if um(feed_ends.1.y1.max(collector_ends.1.y1)) + 0.5 > track(0) - 0.25 {
        return Err("XRFEED reaches up into the Metal2 tracks over the rail row".into());
    }
    for (end, line) in [(feed_ends.1, rail_base), (collector_ends.1, collector)] {
        let x = um(end.centre().0);
        stack_at(&mut cell, Layer::Metal1, Layer::Metal3, end);
        to_track(&mut cell, x, centre_y(end), line);
    }

    // RAIL CHAIN
    let mut chain_devices = Vec::new();
    let chain_y = rail_y + 0.5 - segment_l;
    let counts = [devices.group("XRTOP_").len(), devices.group("XRBOT_").len()];
    for (index, instance) in rail_chain.into_iter().enumerate() {
        chain_devices.push(cell.add_device(instance, at(chain_x + index as f64 * FEED_PITCH, chain_y)));
    }
    serpentine(&mut cell, &chain_devices, "2");
    let chain_join = |cell: &Cell, after: usize| -> Rect {
        let terminal = if after % 2 == 0 { "2" } else { "1" };
        let a = cell.devices[chain_devices[after - 1]].pin(terminal, Layer::Metal1);
        let b = cell.devices[chain_devices[after]].pin(terminal, Layer::Metal1);
        let x = snap_down((a.x0 + b.x1) / 2);
        Rect::new(x - 250, a.y0, x + 250, a.y1)
    };
    let chain_start = cell.devices[chain_devices[0]].pin("2", Layer::Metal1);
    let chain_end = cell.devices[*chain_devices.last().unwrap()].pin(end_terminal(chain_devices.len(), "2"), Layer::Metal1);
    let tap_join = chain_join(&cell, counts[0]);
    let trim_join = chain_join(&cell, counts[0] + counts[1]);
    for (end, line) in [(chain_start, rail_base), (tap_join, tap), (trim_join, trim), (chain_end, foot)] {
        let region = pad_on(end);
        let x = um(region.centre().0);
        cell.stack(Layer::Metal1, Layer::Metal3, region);
        to_track(&mut cell, x, centre_y(region), line);
    }

    // FOLLOWER CAPS
    // Each top plate drops through a tongue of TopMetal1 and a stack to its Metal2 track, at an
    // x where no Metal3 or Metal4 crosses the tracks.
    let band = Rect::um(0.0, rail_base - 1.0, width, cap_tap_y + CAP_TAP);
    let mut cap_x = MAIN_X + CAP_GAP + 0.6;
    for (cap, (side_w, _), line) in follower_caps.into_iter().zip(follower_sides).zip([rail_base, collector]).map(|((a, b), c)| (a, b, c)) {
        let device = cell.add_device(cap, at(cap_x, cap_y));
        let plate = cell.devices[device].pin("PLUS", Layer::TopMetal1);
        let bottom = cell.devices[device].pin("MINUS", Layer::Metal5);
        let x = free_x(&cell, band, cap_x + 1.5, cap_x + side_w - 1.5)
            .ok_or_else(|| format!("no free column under {} to reach its track", cell.devices[device].instance.name))?;
        to_track(&mut cell, x, line, line);
        cell.stack(Layer::Metal3, Layer::Metal4, Rect::um(x - WIRE / 2.0, line - WIRE / 2.0, x + WIRE / 2.0, line + WIRE / 2.0));
        let tap = Rect::um(x - CAP_TAP / 2.0, cap_tap_y, x + CAP_TAP / 2.0, cap_tap_y + CAP_TAP);
        cell.draw(Layer::Metal4, Rect::um(x - WIRE / 2.0, line - WIRE / 2.0, x + WIRE / 2.0, cap_tap_y + CAP_TAP));
        cell.stack(Layer::Metal4, Layer::Metal5, tap);
        cell.cuts(Layer::Metal5, tap);
        cell.draw(Layer::TopMetal1, Rect::new(tap.x0, tap.y0, tap.x1, plate.y0 + 1000));
        let ring_band = Rect::um(0.0, ring_top - 1.0, width, ring_top + 1.5);
        let ring_x = free_x(&cell, ring_band, cap_x + 1.5, cap_x + side_w - 1.5)
            .ok_or_else(|| format!("no free column over {} to reach the ring", cell.devices[device].instance.name))?;
        let ring_strip = Rect::um(ring_x - 0.6, ring_top, ring_x + 0.6, ring_top + 1.0);
        cell.draw(Layer::Metal5, Rect::new(bottom.x0 + 500, bottom.y1 - 1000, bottom.x1 - 500, ring_strip.y1));
        cell.stack(Layer::Metal1, Layer::Metal5, ring_strip);
        cap_x += side_w + 1.2 + CAP_GAP;
    }

    for (line, xs) in &tracks {
        horizontal(&mut cell, Layer::Metal2, *line, min(xs), max(xs));
    }

    // VL BYPASS over the rail chain
    let rail_cap = devices.take("XCVL")?;
    let rail_cap_side = match rail_cap.kind {
        Kind::Cmim { w, .. } => w * 1e6,
        _ => return Err("XCVL is no cap_cmim".into()),
    };
    let rail_cap_x = chain_x + 2.5;
    let rail_cap_y = rail_y + 1.5 - rail_cap_side;
    let rail_cap_device = cell.add_device(rail_cap, at(rail_cap_x, rail_cap_y));
    let rail_plate = cell.devices[rail_cap_device].pin("PLUS", Layer::TopMetal1);
    let rail_bottom = cell.devices[rail_cap_device].pin("MINUS", Layer::Metal5);
    let tap = Rect::um(rail_cap_x - 0.6 - 1.0 - 1.7, rail_cap_y + 3.0, rail_cap_x - 0.6 - 1.0, rail_cap_y + 4.7);
    cap_tap(&mut cell, rail_plate, tap);
    cell.draw(Layer::Metal4, Rect::new(nm(vl_x - 0.25), tap.y0, tap.x1, tap.y1));
    let ring_strip = Rect::new(rail_bottom.x0 + 500, nm(ring_top), rail_bottom.x1 - 500, nm(ring_top + 1.0));
    cell.draw(Layer::Metal5, Rect::new(ring_strip.x0, rail_bottom.y1 - 1000, ring_strip.x1, ring_strip.y1));
    cell.stack(Layer::Metal1, Layer::Metal5, ring_strip);

    // every device of the netlist placed, and inside the guard ring
    for instance in &devices.0 {
        if !cell.devices.iter().any(|device| device.instance.name == instance.name) {
            return Err(format!("{} of lna_bias has no place in its layout", instance.name));
        }
    }
    let inside = cell.boundary.grow(-nm(RING));
    if let Some(device) = cell.devices.iter().find(|device| !inside.contains(&device.bbox())) {
        return Err(format!("{} does not fit inside the guard ring of lna_bias", device.instance.name));
    }
    Ok(cell)
}

fn snap(value: f64) -> f64 {
    (value * 200.0).floor() / 200.0
}

fn snap_up(value: f64) -> f64 {
    (value * 10.0).ceil() / 10.0
}

fn min(values: &[f64]) -> f64 {
    values.iter().cloned().fold(f64::INFINITY, f64::min)
}

fn max(values: &[f64]) -> f64 {
    values.iter().cloned().fold(f64::NEG_INFINITY, f64::max)
}

fn centre_y(rect: Rect) -> f64 {
    um(snap_down((rect.y0 + rect.y1) / 2))
}

/// A via pad of WIRE across centred on a terminal.
fn pad_on(rect: Rect) -> Rect {
    let (x, y) = rect.centre();
    Rect::centred(snap_down(x), snap_down(y), nm(WIRE), nm(WIRE))
}

fn stack_at(cell: &mut Cell, from: Layer, to: Layer, terminal: Rect) {
    cell.stack(from, to, pad_on(terminal));
}

fn via_pad(cell: &mut Cell, from: Layer, to: Layer, x: f64, y: f64) {
    cell.stack(from, to, Rect::centred(nm(x), nm(y), nm(WIRE), nm(WIRE)));
}

fn vertical(cell: &mut Cell, layer: Layer, x: f64, y0: f64, y1: f64) {
    let half = WIRE / 2.0;
    cell.draw(layer, Rect::um(x - half, y0.min(y1) - half, x + half, y0.max(y1) + half));
}

fn horizontal(cell: &mut Cell, layer: Layer, y: f64, x0: f64, x1: f64) {
    let half = WIRE / 2.0;
    cell.draw(layer, Rect::um(x0.min(x1) - half, y - half, x0.max(x1) + half, y + half));
}

/// Metal2 riser at `x` between a gate line and a drain line of the same net.
fn join(cell: &mut Cell, x: f64, low: f64, high: f64) {
    via_pad(cell, Layer::Metal2, Layer::Metal3, x, low);
    via_pad(cell, Layer::Metal2, Layer::Metal3, x, high);
    cell.draw(Layer::Metal2, Rect::um(x - 0.15, low, x + 0.15, high));
}

/// The terminal at the free end of the last segment of a serpentine.
fn end_terminal(count: usize, first: &'static str) -> &'static str {
    let other = if first == "1" { "2" } else { "1" };
    if count % 2 == 0 {
        first
    } else {
        other
    }
}

/// Joins neighbouring segments alternately at the far and the near end.
fn serpentine(cell: &mut Cell, segments: &[usize], first: &'static str) {
    let other = if first == "1" { "2" } else { "1" };
    for index in 0..segments.len() - 1 {
        let terminal = if index % 2 == 0 { other } else { first };
        let from = cell.devices[segments[index]].pin(terminal, Layer::Metal1);
        let to = cell.devices[segments[index + 1]].pin(terminal, Layer::Metal1);
        cell.draw(Layer::Metal1, from.union(&to));
    }
}

fn substrate_tie(cell: &mut Cell, bar: Rect) {
    cell.draw(Layer::Activ, bar);
    cell.draw(Layer::PSd, bar.grow(PSD_OVER_ACTIV));
    cell.draw(Layer::Metal1, bar);
    contact_row(cell, bar, ACTIV_OVER_CONT, true);
}

/// Collector tied to base inside an npn13G2, clear of its emitter metal.
fn diode_jumper(cell: &mut Cell, device: usize) {
    let collector = cell.devices[device].pin("C", Layer::Metal1);
    let base = cell.devices[device].pin("B", Layer::Metal1);
    let (x, _) = collector.centre();
    cell.draw(Layer::Metal1, Rect::new(x + 600, base.y0, x + 900, collector.y1));
}

/// Collector, base and emitter bars of two npn side by side, joined; returned in that order.
fn join_bars(cell: &mut Cell, a: usize, b: usize) -> (Rect, Rect, Rect) {
    let collector = cell.devices[a].pin("C", Layer::Metal1).union(&cell.devices[b].pin("C", Layer::Metal1));
    let base = cell.devices[a].pin("B", Layer::Metal1).union(&cell.devices[b].pin("B", Layer::Metal1));
    let emitter = cell.devices[a].pin("E", Layer::Metal2).union(&cell.devices[b].pin("E", Layer::Metal2));
    cell.draw(Layer::Metal1, collector);
    cell.draw(Layer::Metal1, base);
    cell.draw(Layer::Metal2, emitter);
    (collector, base, emitter)
}

/// A Metal1 to Metal3 stack standing on a collector bar at `x`; returns its centre height.
fn collector_tap(cell: &mut Cell, x: f64, bar: Rect) -> f64 {
    let pad = Rect::um(x - 0.25, um(bar.y1), x + 0.25, um(bar.y1) + 0.5);
    cell.draw(Layer::Metal1, Rect::new(pad.x0, bar.y0, pad.x1, pad.y1));
    cell.stack(Layer::Metal1, Layer::Metal3, pad);
    centre_y(pad)
}

/// Base bar carried out to a Metal1 to Metal3 stack at `x` beside the device; returns its height.
fn side_base(cell: &mut Cell, device: usize, x: f64) -> f64 {
    let base = cell.devices[device].pin("B", Layer::Metal1);
    cell.draw(Layer::Metal1, Rect::new(nm(x - 0.25), base.y0, base.x1, base.y1));
    let y = centre_y(base);
    via_pad(cell, Layer::Metal1, Layer::Metal3, x, y);
    y
}

/// Emitter at `x` up in Metal3 to the top ring.
fn ground_to_ring(cell: &mut Cell, x: f64, y: f64, ring_top: f64) {
    via_pad(cell, Layer::Metal2, Layer::Metal3, x, y);
    vertical(cell, Layer::Metal3, x, y, ring_top + 0.5);
    via_pad(cell, Layer::Metal1, Layer::Metal3, x, ring_top + 0.5);
}

fn sources_to(cell: &mut Cell, device: usize, y: Nm) {
    for strip in cell.devices[device].pins("S", Layer::Metal1) {
        cell.draw(Layer::Metal1, Rect::new(strip.x0, strip.y0, strip.x1, y));
    }
}

/// Contacted poly head under a gate; returns its Metal1 pad.
fn gate_head(cell: &mut Cell, gate: Rect) -> Rect {
    let x = snap_down((gate.x0 + gate.x1) / 2);
    let y = gate.y0;
    cell.draw(Layer::GatPoly, Rect::new(x - 200, y - 400, x + 200, y + 50));
    cell.draw(Layer::Cont, Rect::new(x - 80, y - 310, x + 80, y - 150));
    let pad = Rect::new(x - 250, y - 360, x + 250, y - 100);
    cell.draw(Layer::Metal1, pad);
    pad
}

/// Metal2 from a gate pad down to its Metal3 line.
fn gate_riser(cell: &mut Cell, pad: Rect, line: f64) {
    let (x, _) = pad.centre();
    cell.cuts(Layer::Metal1, pad);
    cell.draw(Layer::Metal2, pad);
    let line = nm(line);
    cell.draw(Layer::Metal2, Rect::new(x - STRIP / 2, line - 250, x + STRIP / 2, pad.y1));
    cell.cuts(Layer::Metal2, Rect::new(x - STRIP / 2, line - 250, x + STRIP / 2, line + 250));
}

/// A drain strip widened for a column of Via1; returns the widened Metal1.
fn drain_vias(cell: &mut Cell, strip: Rect) -> Rect {
    let x = strip.x0 + 80;
    // a short strip gets a pad taller than wide for the Metal1 area rule
    let metal = if strip.height() < 320 {
        let y = snap_down((strip.y0 + strip.y1) / 2);
        Rect::new(x - STRIP / 2, y - 160, x + STRIP / 2, y + 160)
    } else {
        Rect::new(x - STRIP / 2, strip.y0, x + STRIP / 2, strip.y1)
    };
    cell.draw(Layer::Metal1, metal);
    cell.cuts(Layer::Metal1, metal);
    metal
}

/// A drain strip widened for vias, then Metal2 up to its Metal3 line.
fn drain_riser(cell: &mut Cell, strip: Rect, line: f64) {
    let metal = drain_vias(cell, strip);
    let line = nm(line);
    cell.draw(Layer::Metal2, Rect::new(metal.x0, metal.y0, metal.x1, line + 250));
    cell.cuts(Layer::Metal2, Rect::new(metal.x0, line - 250, metal.x1, line + 250));
}

/// The first x from `from` to `to`, on a 0.1 um step, whose column of 2.2 um has no Metal3
/// or Metal4 inside `band`.
fn free_x(cell: &Cell, band: Rect, from: f64, to: f64) -> Option<f64> {
    let mut x = from;
    while x <= to {
        let column = Rect::new(nm(x - 1.1), band.y0, nm(x + 1.1), band.y1);
        let taken = cell
            .shapes
            .iter()
            .any(|shape| matches!(shape.layer, Layer::Metal3 | Layer::Metal4) && shape.rect.overlaps(&column));
        if !taken {
            return Some(snap(x));
        }
        x += 0.1;
    }
    None
}

/// TopMetal1 tongue from a capacitor's top plate to a tap outside it, down to Metal4.
fn cap_tap(cell: &mut Cell, plate: Rect, tap: Rect) {
    let tongue = if tap.x1 <= plate.x0 {
        Rect::new(tap.x0, tap.y0, plate.x0 + 1000, tap.y1)
    } else {
        Rect::new(plate.x1 - 1000, tap.y0, tap.x1, tap.y1)
    };
    cell.draw(Layer::TopMetal1, tongue);
    cell.cuts(Layer::Metal5, tap);
    cell.stack(Layer::Metal4, Layer::Metal5, tap);
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::collections::HashSet;

    fn design() -> Design {
        Design::load(&std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("design/gnss_l1.toml")).expect("design file")
    }

    fn cell() -> Cell {
        build(&design()).expect("lna_bias layout")
    }

    #[test]
    fn every_instance_placed_once() {
        let cell = cell();
        let wanted: HashSet<String> = netlist::bias(&design()).into_iter().map(|instance| instance.name).collect();
        let placed: Vec<&str> = cell.devices.iter().map(|device| device.instance.name.as_str()).collect();
        assert_eq!(placed.len(), wanted.len());
        assert_eq!(placed.iter().map(|name| name.to_string()).collect::<HashSet<_>>(), wanted);
    }

    #[test]
    fn pins_meet_the_core_and_the_edges() {
        let cell = cell();
        let pin = |name: &str| cell.pins.iter().find(|pin| pin.name == name).unwrap_or_else(|| panic!("no pin {name}"));
        let right = cell.boundary.x1;
        for (name, layer, y) in [("VBIAS", Layer::Metal4, VBIAS_PIN), ("VCAS", Layer::Metal4, VCAS_PIN), ("VDD", Layer::Metal5, VDD_PIN)] {
            let found = pin(name);
            assert_eq!((found.layer, found.rect.x1, found.rect.y0, found.rect.y1), (layer, right, nm(y.0), nm(y.1)), "{name}");
        }
        let pd = pin("PD");
        assert_eq!((pd.layer, pd.rect.y0), (Layer::Metal3, 0));
        assert_eq!(pin("VSS").layer, Layer::Metal1);
        assert_eq!((cell.boundary.x0, cell.boundary.y0), (0, 0));
        // the replica feed sets the width, one pitch a segment
        let feed = f64::from(design().bias.replica_segments) * FEED_PITCH;
        assert!(cell.boundary.width() <= nm(MAIN_X + feed + 30.0), "{}", cell.boundary.width());
        assert!(cell.boundary.height() <= nm(150.0));
    }

    #[test]
    fn every_npn_near_a_contacted_tie() {
        let cell = cell();
        let on = |layer: Layer| cell.shapes.iter().filter(move |shape| shape.layer == layer).map(|shape| shape.rect);
        let ties: Vec<Rect> = on(Layer::Activ)
            .filter(|activ| on(Layer::PSd).any(|psd| psd.contains(activ)))
            .filter(|activ| on(Layer::Cont).any(|cont| activ.contains(&cont)))
            .filter(|activ| !on(Layer::NWell).any(|well| well.overlaps(activ)))
            .collect();
        // 15 um from the centre leaves room for the collector Activ under the 20 um of LU.b
        for device in cell.devices.iter().filter(|device| matches!(device.instance.kind, Kind::Npn { .. })) {
            let (x, y) = device.pin("E", Layer::Metal2).centre();
            let distance = ties
                .iter()
                .map(|tie| {
                    let dx = (tie.x0 - x).max(x - tie.x1).max(0) as f64;
                    let dy = (tie.y0 - y).max(y - tie.y1).max(0) as f64;
                    dx.hypot(dy) / 1000.0
                })
                .fold(f64::INFINITY, f64::min);
            assert!(distance <= 15.0, "{} is {distance:.2} um from a contacted tie", device.instance.name);
        }
    }
}
