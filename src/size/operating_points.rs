use std::path::Path;

use crate::device::{self, Grid, OpPoint};
use crate::kit::{Corner, Kit};
use crate::sizing::{self, Collector, Device, Surround};
use crate::spec::Spec;

use super::{base_feed, cascode, kelvin, pair, surround, text, Voltages};

/// One corner: its PTAT scale and the operating points of the search.
pub(super) struct Cornered {
    pub(super) corner: Corner,
    pub(super) scale: f64,
    pub(super) inputs: Vec<OpPoint>,
    pub(super) cascodes: Vec<OpPoint>,
}

/// One half of a candidate at one corner, as the lumped network takes it.
#[derive(Clone, Copy)]
pub(super) struct Half<'a> {
    pub(super) corner: &'a str,
    pub(super) device: Device,
    pub(super) collector: Collector,
    pub(super) around: Surround,
}

impl Cornered {
    /// The half of the candidate at `index` of the search, fed from `source` ohms.
    pub(super) fn at(&self, spec: &Spec, pad: f64, index: usize, source: f64) -> Result<Half<'_>, String> {
        let point = &self.inputs[index];
        let upper = self
            .cascode_at(point.current)
            .ok_or_else(|| format!("no cascode operating point at {:.3} mA at {}", point.current * 1e3, self.corner.name))?;
        let half = Half {
            corner: &self.corner.name,
            device: pair(point),
            collector: cascode(upper),
            around: surround(spec, pad, point, kelvin(&self.corner), source),
        };
        sizing::check_elements(&half.device, &half.collector, &half.around).map_err(|error| format!("at {}, {error}", self.corner.name))?;
        Ok(half)
    }

    pub(super) fn cascode_at(&self, current: f64) -> Option<&OpPoint> {
        self.cascodes.iter().find(|upper| upper.current == current)
    }
}

pub(super) struct Folders<'a> {
    pub(super) cache: &'a Path,
    pub(super) work: &'a Path,
}

pub(super) fn step_operating_points(
    kit: &Kit,
    spec: &Spec,
    corners: &[Corner],
    scales: &[f64],
    voltages: &[Voltages],
    folders: &Folders,
    print: &mut dyn FnMut(&str),
) -> Result<Vec<Cornered>, String> {
    print("step 3: operating points of every candidate at every corner and crossing, PTAT reference, base fed through Rb from the replica");
    let carried = &spec.carried;
    let mut grids = Vec::new();
    for ((corner, scale), voltages) in corners.iter().zip(scales).zip(voltages) {
        let at = Grid {
            nx: spec.search.emitter_counts.clone(),
            instances: spec.search.instance_counts.clone(),
            currents: spec.search.currents.iter().map(|current| current * scale).collect(),
            collector_voltage: voltages.first,
            base_feed: base_feed(spec),
            replica_nx: carried.replica_nx,
            frequency: spec.frequency,
            corner: corner.clone(),
        };
        let upper = Grid { nx: vec![carried.cascode_nx], instances: vec![1], collector_voltage: voltages.second, ..at.clone() };
        grids.extend([at, upper]);
    }
    let mut log = |line: &str| print(&format!("  {line}"));
    let tables = device::tables(&grids, kit, folders.cache, &folders.work.join("tables"), &mut log).map_err(text)?;
    let mut cornered = Vec::new();
    for ((corner, scale), pair) in corners.iter().zip(scales).zip(tables.chunks_exact(2)) {
        cornered.push(Cornered { corner: corner.clone(), scale: *scale, inputs: pair[0].clone(), cascodes: pair[1].clone() });
    }
    Ok(cornered)
}
