use std::path::{Path, PathBuf};

use num_complex::Complex64 as C;

use crate::design::{Design, Rppd};
use crate::device::{self, BaseFeed, Grid, OpPoint};
use crate::kit::{self, Corner, Kit};
use crate::sizing::{self, decibels, Collector, Device, Match, Surround};
use crate::spec::Spec;
use crate::units::{self, Unit};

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
    pub noise_figure_db: f64,
    pub gain_db: f64,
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

/// The cascode in common base: its emitter admittance and its collector current per volt.
pub fn cascode(point: &OpPoint) -> Collector {
    let y = measured(point);
    Collector::Measured { input: y[0][0] + y[0][1] + y[1][0] + y[1][1], forward: -(y[1][0] + y[1][1]) }
}

pub fn surround(spec: &Spec, pad: f64, base_feed: f64, kelvin: f64) -> Surround {
    Surround {
        frequency: spec.frequency,
        source: spec.input_resistance,
        dc_block: Some((spec.dc_block.value, spec.dc_block.q)),
        base_inductor_q: Some(spec.base_inductor_q),
        bondwire: Some((spec.bondwire_per_meter * spec.input_bondwire_length, Some(spec.bondwire_q))),
        emitter_q: Some(spec.bondwire_q),
        pad,
        pad_q: Some(spec.pad_capacitance.q),
        base_feed,
        kelvin,
        wiring: (spec.input_wiring, spec.emitter_wiring),
    }
}

pub fn kelvin(corner: &Corner) -> f64 {
    corner.temp + 273.15
}

fn typical(corners: &[Corner]) -> Result<&Corner, String> {
    corners
        .iter()
        .find(|corner| corner.name == "tt")
        .ok_or_else(|| "the limits file has no corner tt".to_string())
}

pub fn base_feed(spec: &Spec) -> BaseFeed {
    BaseFeed {
        segments: spec.carried.base_feed_segments,
        w: spec.carried.base_feed.w,
        l: spec.carried.base_feed.l,
    }
}

/// Bisection of a function that rises with its argument, for the argument that reaches `target`.
pub fn rising_root(function: impl Fn(f64) -> f64, mut low: f64, mut high: f64, target: f64) -> Option<f64> {
    if function(low) > target || function(high) < target {
        return None;
    }
    for _ in 0..100 {
        let middle = 0.5 * (low + high);
        if function(middle) < target {
            low = middle;
        } else {
            high = middle;
        }
    }
    Some(0.5 * (low + high))
}

fn round_to(value: f64, step: f64) -> f64 {
    (value / step).round() * step
}

pub fn size(options: &Options, print: &mut dyn FnMut(&str)) -> Result<Solved, String> {
    let spec = Spec::load(&options.spec).map_err(|error| error.to_string())?;
    let pad = options.pad.unwrap_or(spec.pad_capacitance.value);
    let limits = &options.limits;
    // the limits file gives the supply current in its own unit (mA), the sizing works in amperes
    let idd_unit = kit::limit_unit(limits, "idd").map_err(|error| error.to_string())?;
    let idd_scale = units::parse(&format!("1{idd_unit}"), Unit::Ampere)
        .map_err(|error| format!("{}: the unit of idd, {error}", limits.display()))?;
    let idd_max = kit::limit(limits, "idd", "max").map_err(|error| error.to_string())? * idd_scale;
    let gain_min = kit::limit(limits, "gain", "min").map_err(|error| error.to_string())?;
    let corners = kit::corners(limits).map_err(|error| error.to_string())?;
    let tt = typical(&corners)?.clone();
    let kit = Kit::locate().map_err(|error| error.to_string())?;
    let omega = spec.omega();
    print(&format!("sizing for {:.4} GHz, Cp = {:.1} fF", spec.frequency / 1e9, pad * 1e15));

    // SUPPLY BUDGET
    let feed = base_feed(&spec);
    let resistances = device::rppd(&kit, &corners, feed.w, &[feed.l], &options.work.join("rppd"))
        .map_err(|error| error.to_string())?;
    let resistance = |corner: &str| {
        resistances
            .iter()
            .find(|(name, _, _)| name == corner)
            .map(|(_, _, ohms)| *ohms)
            .ok_or_else(|| format!("no rppd run at corner {corner}"))
    };
    let feed_tt = resistance("tt")?;
    print("step 1: supply current at each corner, with a PTAT reference: IDD = 2 IC1 (T/T_tt) (R_tt/R) + I_bias");
    let mut worst = (String::new(), 0.0_f64);
    for corner in &corners {
        let scale = kelvin(corner) / kelvin(&tt) * feed_tt / resistance(&corner.name)?;
        print(&format!(
            "  {:<10} T = {:6.2} K, rppd {:8.1} ohm, IC1 scale {:.3}",
            corner.name,
            kelvin(corner),
            resistance(&corner.name)?,
            scale
        ));
        if scale > worst.1 {
            worst = (corner.name.clone(), scale);
        }
    }
    let available = idd_max * (1.0 - spec.budget.current_margin) - spec.budget.bias_current;
    let current_max = available / (2.0 * worst.1);
    print(&format!(
        "  IC1 <= (IDD_max (1 - margin) - I_bias) / (2 scale) = ({:.2} mA x {:.2} - {:.2} mA) / (2 x {:.3}) = {:.3} mA at tt, from {}",
        idd_max * 1e3,
        1.0 - spec.budget.current_margin,
        spec.budget.bias_current * 1e3,
        worst.1,
        current_max * 1e3,
        worst.0
    ));
    let lowest = spec.search.currents.iter().cloned().fold(f64::INFINITY, f64::min);
    if current_max <= 0.0 || current_max < lowest {
        return Err(format!(
            "the supply budget allows at most {:.3} mA per half at tt, below every current of the search (the lowest is {:.3} mA)",
            current_max * 1e3,
            lowest * 1e3
        ));
    }

    // OPERATING POINTS
    print("step 2: operating points of npn13G2 at every corner, base fed through Rb from the replica");
    let grid = Grid {
        nx: spec.search.emitter_counts.clone(),
        instances: spec.search.instance_counts.clone(),
        currents: spec.search.currents.clone(),
        collector_voltage: spec.search.collector_voltage,
        base_feed: feed.clone(),
        replica_nx: spec.carried.replica_nx,
        frequency: spec.frequency,
        corner: tt.clone(),
    };
    // Each corner keeps the reference current of tt, as the benches' bias stand-in does.
    let mut cornered = Vec::new();
    for corner in &corners {
        let at = Grid { corner: corner.clone(), ..grid.clone() };
        let cascode_grid = Grid { nx: vec![spec.carried.cascode_nx], instances: vec![1], ..at.clone() };
        let folder = options.work.join(&corner.name);
        let mut log = |line: &str| print(&format!("  {line}"));
        let inputs = device::table(&at, &kit, &options.cache, &folder.join("input"), &mut log).map_err(|error| error.to_string())?;
        let cascodes = device::table(&cascode_grid, &kit, &options.cache, &folder.join("cascode"), &mut log)
            .map_err(|error| error.to_string())?;
        let rb = resistance(&corner.name)? * feed.segments as f64;
        cornered.push(Cornered {
            name: corner.name.clone(),
            inputs,
            cascodes,
            surround: surround(&spec, pad, rb, kelvin(corner)),
        });
    }
    let typical_index = corners.iter().position(|corner| corner.name == "tt").expect("tt");
    let s11_limit = kit::limit(limits, "s11", "max").map_err(|error| error.to_string())?;
    let s11_goal = s11_limit - spec.budget.s11_margin_db;

    // MATCH, CENTRING AND NOISE FOR EVERY POINT IN THE BUDGET
    print(&format!(
        "step 3: for every point, Le and Lb for Zin = {:.1} + j0 ohm per half at {:.4} GHz at tt (exact on the lumped network), \
         then both centred for the smallest worst |S11| over the corners, then NF at tt; a point counts where the worst S11 \
         is {:.1} dB or lower (limit {:.1} dB less {:.1} dB) with an emitter bondwire of {:.2} mm or more, and the lowest NF is taken",
        spec.input_resistance,
        spec.frequency / 1e9,
        s11_goal,
        s11_limit,
        spec.budget.s11_margin_db,
        spec.emitter_min_length * 1e3
    ));
    let around = cornered[typical_index].surround;
    let shortest_emitter = spec.emitter_min_length * spec.bondwire_per_meter;
    let mut best: Option<(f64, usize, Match)> = None;
    let mut closest: Option<(f64, usize, Match, f64)> = None;
    for (index, point) in cornered[typical_index].inputs.iter().enumerate() {
        let label = format!("Nx = {:2} x {}, IC1 = {:.3} mA", point.nx, point.instances, point.ic * 1e3);
        if point.ic > current_max {
            print(&format!("  {label}: over the budget"));
            continue;
        }
        let devices = cornered.iter().map(|corner| corner.at(index, point.current)).collect::<Result<Vec<_>, _>>()?;
        let (device, collector) = devices[typical_index];
        let matched = match sizing::solve_match(&device, &collector, &around, spec.input_resistance) {
            Ok(matched) => matched,
            Err(error) => {
                print(&format!("  {label}: {error}"));
                continue;
            }
        };
        let (centred, worst) = centre(&cornered, &devices, &matched, spec.input_resistance, shortest_emitter);
        let noise = decibels(sizing::performance(&device, &collector, &around, &centred).noise_factor);
        print(&format!(
            "  {label}: Le = {:.3} nH, Lb = {:.2} nH, worst S11 {:6.2} dB, NF = {:.3} dB",
            centred.emitter * 1e9,
            centred.base * 1e9,
            worst,
            noise
        ));
        if closest.map_or(true, |(figure, ..)| worst < figure) {
            closest = Some((worst, index, centred, noise));
        }
        if worst <= s11_goal && best.as_ref().map_or(true, |(figure, ..)| noise < *figure) {
            best = Some((noise, index, centred));
        }
    }
    let (noise_db, index, matched) = match best {
        Some(chosen) => chosen,
        None => {
            let (worst, index, centred, noise) = closest.ok_or_else(|| {
                format!(
                    "no operating point of the search matches {:.1} ohm within the supply budget of {:.3} mA per half",
                    spec.input_resistance,
                    current_max * 1e3
                )
            })?;
            if worst > s11_limit {
                return Err(format!(
                    "no operating point of the search keeps S11 under the limit of {s11_limit:.1} dB at every corner; the best reaches {worst:.2} dB"
                ));
            }
            print(&format!(
                "  no point keeps S11 at {s11_goal:.1} dB or lower at every corner, so the margin is not met: \
                 the point with the smallest worst S11 ({worst:.2} dB) is taken"
            ));
            (noise, index, centred)
        }
    };
    let point = cornered[typical_index].inputs[index].clone();
    let upper = cornered[typical_index].cascode(point.current)?.clone();
    print(&format!(
        "step 4: S11 of the chosen point, Nx = {} x {} at IC1 = {:.3} mA",
        point.nx,
        point.instances,
        point.ic * 1e3
    ));
    for corner in &cornered {
        let (device, collector) = corner.at(index, point.current)?;
        let z = sizing::input_impedance(&device, &collector, &corner.surround, &matched);
        let reflection = (z - spec.input_resistance) / (z + spec.input_resistance);
        print(&format!(
            "  {:<10} Zin = {:6.2} {:+7.2}j ohm per half, S11 = {:6.2} dB",
            corner.name,
            z.re,
            z.im,
            20.0 * reflection.norm().log10()
        ));
    }

    let device = pair(&point);
    let collector = cascode(&upper);
    let result = sizing::performance(&device, &collector, &around, &matched);
    let first = sizing::first_order(&device, &collector, &around, spec.input_resistance, &matched, spec.source_resistance);
    let bondwire = spec.bondwire_per_meter * spec.input_bondwire_length;
    print(&format!(
        "step 5: Nx = {} x {} at IC1 = {:.3} mA, exact against first order at tt",
        point.nx,
        point.instances,
        point.ic * 1e3
    ));
    print(&format!(
        "  device: gm = {:.2} mS, rbb = {:.2} ohm, Cbe = {:.1} fF, Cbc = {:.1} fF, beta = {:.0}, fT = gm/(2 pi Cbe) = {:.1} GHz",
        device.gm * 1e3,
        device.rbb,
        device.cpi * 1e15,
        device.cmu * 1e15,
        point.beta,
        device.gm / device.cpi / (2.0 * std::f64::consts::PI) / 1e9
    ));
    let row = |name: &str, equation: &str, exact: f64, first: f64, unit: &str| {
        format!(
            "  {name:<22} {equation:<38} exact {exact:>9.3} {unit:<4} first order {first:>9.3} {unit:<4} ({:+.1} %)",
            (first / exact - 1.0) * 100.0
        )
    };
    print(&format!(
        "  Cp with Miller = Cp + Cbc (1 + gm1/gm2) = {:.1} fF, k = 1 + Cp/Cbe = {:.2}, wT = gm/Cbe = {:.3e} rad/s",
        first.pad_with_miller * 1e15,
        first.k,
        first.omega_t
    ));
    print(&row("Le", "Rin k^2 / wT", matched.emitter * 1e9, first.emitter * 1e9, "nH"));
    print(&row(
        "Lb with the bondwire",
        "1/(w0^2 (Cbe + Cp)) - Le",
        (matched.base + bondwire) * 1e9,
        first.base_total * 1e9,
        "nH",
    ));
    print(&row("Rin", "wT Le / k^2", result.input.re, first.input_resistance, "ohm"));
    print(&row("Gm", "k / (2 w0 Le)", result.transconductance.norm() * 1e3, first.transconductance * 1e3, "mS"));
    print(&row("NF", "unpackaged at the base-node Rs", noise_db, decibels(first.noise_factor), "dB"));
    let balun = (2.0 * spec.input_resistance / spec.source_resistance).sqrt();
    print(&row("balun ratio n", "sqrt(2 Rin / R0)", balun, first.balun_ratio, ""));
    for (label, share) in &result.noise {
        print(&format!("  noise of {label:<18} {:.4} of the source's", share));
    }

    // LOAD FOR THE GAIN ROW
    let target_db = gain_min + spec.budget.gain_margin_db;
    let output_capacitance = spec.mixer_shunt + upper.cbc + upper.cbep + upper.cbcp;
    let gm = result.transconductance.norm();
    let gain = |load: f64| {
        let mixer = C::new(spec.mixer_resistance, -1.0 / (omega * spec.mixer_coupling));
        let shunt = C::new(0.0, omega * output_capacitance);
        let z = 1.0 / (1.0 / load + 1.0 / mixer + shunt);
        20.0 * (gm * z.norm()).log10()
    };
    let load = rising_root(gain, 1.0, 10e3, target_db)
        .ok_or_else(|| format!("no load resistor gives {target_db:.1} dB with Gm = {:.1} mS", gm * 1e3))?;
    print(&format!(
        "step 6: RL for {target_db:.1} dB (limit {gain_min:.1} dB plus {:.1} dB): |Gm (RL || mixer || {:.0} fF)| gives RL = {:.2} ohm",
        spec.budget.gain_margin_db,
        output_capacitance * 1e15,
        load
    ));
    let lengths = [1e-6, 3e-6];
    let rl_runs = device::rppd(&kit, std::slice::from_ref(&tt), spec.carried.load_w, &lengths, &options.work.join("load"))
        .map_err(|error| error.to_string())?;
    let (r1, r2) = (rl_runs[0].2, rl_runs[1].2);
    let length = lengths[0] + (load - r1) * (lengths[1] - lengths[0]) / (r2 - r1);
    let length = round_to(length, 5e-9);
    if length < 0.5e-6 {
        return Err(format!("RL of {load:.2} ohm needs an rppd shorter than 0.5 um at w = {:.1} um", spec.carried.load_w * 1e6));
    }
    print(&format!(
        "  rppd w = {:.2} um: {r1:.2} ohm at 1 um, {r2:.2} ohm at 3 um, so l = {:.3} um",
        spec.carried.load_w * 1e6,
        length * 1e6
    ));

    let emitter_length = round_to(matched.emitter / spec.bondwire_per_meter, 1e-6);
    let base_inductor = round_to(matched.base, 10e-12);
    print(&format!(
        "step 7: external base inductor {:.2} nH, emitter bondwire {:.3} mm ({:.3} nH at {:.2} nH/mm)",
        base_inductor * 1e9,
        emitter_length * 1e3,
        matched.emitter * 1e9,
        spec.bondwire_per_meter * 1e6
    ));
    let carried = &spec.carried;
    let ratio = (point.nx * point.instances) as f64 / carried.replica_nx as f64;
    let replica_feed_length = device::replica_feed_length(&kit, &feed, ratio * feed.segments as f64, &options.work.join("replica"))
        .map_err(|error| error.to_string())?;
    let replica_feed_length = round_to(replica_feed_length, 5e-9);
    let design = Design {
        input_instances: point.instances,
        input_nx: point.nx,
        cascode_nx: carried.cascode_nx,
        load: Rppd { w: carried.load_w, l: length },
        base_feed_segments: carried.base_feed_segments,
        base_feed: carried.base_feed,
        decoupling_w: carried.decoupling_w,
        decoupling_l: carried.decoupling_l,
        pad_capacitance: pad,
        base_inductor,
        emitter_bondwire_length: emitter_length,
        balun_ratio: round_to(balun, 1e-4),
        collector_current: point.current,
        replica_nx: carried.replica_nx,
        replica_feed_length,
        vcas_fraction: carried.vcas_fraction,
        divider_resistance: carried.divider_resistance,
    };
    Ok(Solved { design, noise_figure_db: noise_db, gain_db: target_db })
}

/// The operating points of one corner, with its elements.
struct Cornered {
    name: String,
    inputs: Vec<OpPoint>,
    cascodes: Vec<OpPoint>,
    surround: Surround,
}

impl Cornered {
    fn cascode(&self, current: f64) -> Result<&OpPoint, String> {
        self.cascodes
            .iter()
            .find(|point| point.current == current)
            .ok_or_else(|| format!("no cascode operating point at {:.3} mA at {}", current * 1e3, self.name))
    }

    fn at(&self, index: usize, current: f64) -> Result<(Device, Collector), String> {
        Ok((pair(&self.inputs[index]), cascode(self.cascode(current)?)))
    }
}

/// Base and emitter inductance near the match of tt with the smallest worst reflection over
/// the corners, by a coarse grid and a finer one around its best; returns the worst S11 in dB.
fn centre(
    cornered: &[Cornered],
    devices: &[(Device, Collector)],
    matched: &Match,
    resistance: f64,
    shortest: f64,
) -> (Match, f64) {
    let worst = |candidate: &Match| -> f64 {
        cornered
            .iter()
            .zip(devices)
            .map(|(corner, (device, collector))| {
                let z = sizing::input_impedance(device, collector, &corner.surround, candidate);
                ((z - resistance) / (z + resistance)).norm()
            })
            .fold(0.0, f64::max)
    };
    let search = |around: Match, base_span: f64, emitter_span: f64, steps: usize| -> Match {
        let around = Match { emitter: around.emitter.max(shortest), ..around };
        let mut best = (worst(&around), around);
        for base_step in 0..=steps {
            for emitter_step in 0..=steps {
                let candidate = Match {
                    base: around.base * (1.0 + base_span * (2.0 * base_step as f64 / steps as f64 - 1.0)),
                    emitter: around.emitter * (1.0 + emitter_span * (2.0 * emitter_step as f64 / steps as f64 - 1.0)),
                };
                if candidate.emitter < shortest {
                    continue;
                }
                let value = worst(&candidate);
                if value < best.0 {
                    best = (value, candidate);
                }
            }
        }
        best.1
    };
    let coarse = search(*matched, 0.15, 0.5, 30);
    let fine = search(coarse, 0.01, 0.034, 10);
    let value = worst(&fine);
    (fine, 20.0 * value.log10())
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
