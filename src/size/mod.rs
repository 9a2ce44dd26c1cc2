use std::path::{Path, PathBuf};

use num_complex::Complex64 as C;

use crate::bias::Bias;
use crate::design::{Design, Rppd};
use crate::device::{self, BaseFeed, OpPoint};
use crate::kit::{self, Corner, Kit};
use crate::sizing::{Collector, Device, Surround};
use crate::spec::Spec;

mod picks;
mod limits;
mod rppd;
mod ptat_scale;
mod collector_voltages;
mod operating_points;
mod candidates;
mod chosen;
mod first_order;
mod load;
mod package;
mod ptat_resistor;
mod judge;

pub use self::picks::*;
pub use self::limits::*;
pub use self::rppd::*;
pub use self::ptat_scale::*;
pub use self::collector_voltages::*;
pub use self::candidates::*;
pub use self::first_order::*;
pub use self::load::*;
pub use self::package::*;
pub use self::ptat_resistor::*;
pub use self::judge::{judge, judge_rows, Predictions, Verdict};

use self::chosen::{step_chosen, Chosen};
use self::judge::step_judge;
use self::operating_points::{step_operating_points, Cornered, Folders, Half};

pub struct Options {
    pub spec: PathBuf,
    pub limits: PathBuf,
    pub pad: Option<f64>,
    pub out: PathBuf,
    pub cache: PathBuf,
    pub work: PathBuf,
}

pub struct Solved {
    pub design: Design,
}

/// The input pair of one half from the operating point of one instance.
pub fn pair(point: &OpPoint) -> Device {
    let count = point.instances as f64;
    Device {
        gm: point.gm * count,
        gpi: point.gpi * count,
        rbb: 1.0 / (point.gx * count),
        cpi: point.cbe * count,
        cmu: (point.cbc + point.cbep) * count,
        ccs: point.cbcp * count,
        ic: point.ic,
        ib: point.ic / point.beta,
        measured: Some(measured(point)),
    }
}

pub fn measured(point: &OpPoint) -> [[C; 2]; 2] {
    let value = |index: usize| C::new(point.y[index][0], point.y[index][1]);
    [[value(0), value(1)], [value(2), value(3)]]
}

/// The cascode in common base: its emitter admittance, its collector current per volt, and
/// its currents.
pub fn cascode(point: &OpPoint) -> Collector {
    let y = measured(point);
    Collector::Measured {
        input: y[0][0] + y[0][1] + y[1][0] + y[1][1],
        forward: -(y[1][0] + y[1][1]),
        current: point.ic,
        base_current: point.ic / point.beta,
    }
}

/// The elements around the device, with the base feed's admittance as the operating-point
/// run measured it, fed from a source of `source` ohms.
pub fn surround(spec: &Spec, pad: f64, point: &OpPoint, kelvin: f64, source: f64) -> Surround {
    Surround {
        frequency: spec.frequency,
        source,
        dc_block: Some((spec.dc_block.value, spec.dc_block.q)),
        base_inductor_q: Some(spec.base_inductor_q),
        bondwire: Some((spec.bondwire_per_meter * spec.input_bondwire_length, Some(spec.bondwire_q))),
        emitter_q: Some(spec.bondwire_q),
        pad,
        pad_q: Some(spec.pad_capacitance.q),
        base_feed: C::new(point.feed[0], point.feed[1]),
        kelvin,
        wiring: spec.wiring(point.nx, point.instances),
    }
}

pub fn kelvin(corner: &Corner) -> f64 {
    corner.temp + 273.15
}

pub fn base_feed(spec: &Spec) -> BaseFeed {
    BaseFeed {
        segments: spec.carried.base_feed_segments,
        w: spec.carried.base_feed.w,
        l: spec.carried.base_feed.l,
    }
}

/// The corners of the limits file and the crossings of the spec, each a full corner.
pub fn all_corners(spec: &Spec, corners: &[Corner]) -> Result<Vec<Corner>, String> {
    let mut all = corners.to_vec();
    for crossing in &spec.crossings {
        let base = corners
            .iter()
            .find(|corner| corner.name == crossing.base)
            .ok_or_else(|| format!("crossing {} starts from {}, which the limits file does not hold", crossing.name, crossing.base))?;
        all.push(Corner {
            name: crossing.name.clone(),
            res: crossing.res.clone().unwrap_or_else(|| base.res.clone()),
            hbt: crossing.hbt.clone().unwrap_or_else(|| base.hbt.clone()),
            vdd: crossing.vdd.unwrap_or(base.vdd),
            ..base.clone()
        });
    }
    Ok(all)
}

pub fn size(options: &Options, print: &mut dyn FnMut(&str)) -> Result<Solved, String> {
    let spec = Spec::load(&options.spec).map_err(text)?;
    let pad = options.pad.unwrap_or(spec.pad_capacitance.value);
    let limits = Limits::read(&options.limits)?;
    let corners = all_corners(&spec, &kit::corners(&options.limits).map_err(text)?)?;
    let typical = corners.iter().position(|corner| corner.name == "tt").ok_or("the limits file has no corner tt")?;
    let kit = Kit::locate().map_err(text)?;
    let work = &options.work;
    let carried = &spec.carried;
    print(&format!("sizing for {:.4} GHz, Cp = {:.1} fF", spec.frequency / 1e9, pad * 1e15));

    let scale = step_ptat_scale(&kit, &spec, &corners, typical, &work.join("ptat_scale"), print)?;
    let voltages = step_collector_voltages(&kit, &spec, &corners, &scale.scales, limits.vce_max, &work.join("cascode_base"), print)?;
    let folders = Folders { cache: &options.cache, work };
    let cornered = step_operating_points(&kit, &spec, &corners, &scale.scales, &voltages, &folders, print)?;
    let budget = SupplyBudget { idd_max: limits.idd_max, margin: spec.budget.current_margin, bias: spec.budget.bias_current };
    let runs = RppdRuns { runs: device::rppd(&kit, &corners, carried.load_w, &[1e-6, 3e-6], &work.join("load")).map_err(text)? };
    let judge = Judge {
        spec: &spec,
        pad,
        budget,
        s11_goal: limits.s11_max - spec.budget.s11_margin_db,
        gain_target: limits.gain_min + spec.budget.gain_margin_db,
        shortest: spec.emitter_min_length * spec.bondwire_per_meter,
        cornered: &cornered,
        voltages: &voltages,
        load: &runs,
        typical,
    };
    let choice = step_candidates(&judge, limits.s11_max, print)?;
    let chosen = step_chosen(&spec, pad, &cornered, typical, &choice, print)?;
    let exact = step_first_order(&spec, &chosen, typical, &choice, print)?;
    let load = step_load(&spec, limits.gain_min, &runs, &cornered, &chosen, &choice, print)?;
    let package = step_package(&kit, &spec, &chosen.point, &choice.matched, &work.join("replica"), print)?;
    let ptat = step_ptat_resistor(
        &kit,
        &spec,
        &chosen.point,
        package.ratio,
        &corners,
        typical,
        &scale,
        &work.join("ptat"),
        print,
    )?;

    let point = &chosen.point;
    let replica_segments = replica_segments(point.nx * point.instances, carried.replica_nx, carried.base_feed_segments)?;
    let bias = Bias { ptat_length: ptat.length, replica_segments, ..spec.bias.clone() };
    let design = Design {
        input_instances: point.instances,
        input_nx: point.nx,
        cascode_nx: carried.cascode_nx,
        load: Rppd { w: carried.load_w, l: load.length },
        base_feed_segments: carried.base_feed_segments,
        base_feed: carried.base_feed,
        bleed_segments: carried.bleed_segments,
        bleed: carried.bleed,
        decoupling_w: carried.decoupling_w,
        decoupling_l: carried.decoupling_l,
        pad_capacitance: pad,
        base_inductor: package.base_inductor,
        emitter_bondwire_length: package.emitter_length,
        balun_ratio: round_to(exact.balun_ratio, 1e-4),
        collector_current: point.current,
        replica_nx: carried.replica_nx,
        replica_feed_length: round_to(package.replica_feed_length, 5e-9),
        bias,
    };
    let scales = scale.at(&corners, typical, ptat.length)?;
    step_judge(&spec, &limits, &options.limits, &design, &runs, &cornered, &chosen, &choice, &voltages, &scales, print)?;
    Ok(Solved { design })
}

/// Segments of the replica's base feed, each the geometry of one segment of a half's feed,
/// so that the replica's base drop follows Q1's at every corner.
pub fn replica_segments(emitters: u32, replica_nx: u32, feed_segments: u32) -> Result<u32, String> {
    if replica_nx == 0 || emitters % replica_nx != 0 {
        return Err(format!(
            "the replica's {replica_nx} emitters do not divide the {emitters} of a Q1 half, so its base feed is no whole number of segments"
        ));
    }
    Ok(emitters / replica_nx * feed_segments)
}

/// Writes the design file only once the solve has finished, through a temporary file,
/// so that a failed run leaves the file as it was.
pub fn write(design: &Design, path: &Path, spec: &Path, pad: f64) -> Result<(), String> {
    let first_line = format!(
        "Written by yelmatch size from {} with --cp {:.0}f; a new solve replaces it.",
        spec.display(),
        pad * 1e15
    );
    let text = design.to_toml(&first_line);
    let partial = path.with_extension("partial");
    if let Some(parent) = path.parent() {
        std::fs::create_dir_all(parent).map_err(|error| format!("{}: {error}", parent.display()))?;
    }
    std::fs::write(&partial, text).map_err(|error| format!("{}: cannot write: {error}", partial.display()))?;
    std::fs::rename(&partial, path).map_err(|error| format!("{}: cannot write: {error}", path.display()))
}

#[cfg(test)]
mod tests;
