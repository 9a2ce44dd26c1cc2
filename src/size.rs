use std::path::{Path, PathBuf};

use num_complex::Complex64 as C;

use crate::bias::Bias;
use crate::design::{Design, Rppd};
use crate::device::{self, BaseFeed, Grid, OpPoint};
use crate::kit::{self, Corner, Kit};
use crate::network::{BOLTZMANN, CHARGE};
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

/// The elements around the device, with the base feed's admittance as the operating-point
/// run measured it.
pub fn surround(spec: &Spec, pad: f64, point: &OpPoint, kelvin: f64) -> Surround {
    Surround {
        frequency: spec.frequency,
        source: spec.input_resistance,
        dc_block: Some((spec.dc_block.value, spec.dc_block.q)),
        base_inductor_q: Some(spec.base_inductor_q),
        bondwire: Some((spec.bondwire_per_meter * spec.input_bondwire_length, Some(spec.bondwire_q))),
        emitter_q: Some(spec.bondwire_q),
        pad,
        pad_q: Some(spec.pad_capacitance.q),
        base_feed: C::new(point.feed[0], point.feed[1]),
        kelvin,
        wiring: (spec.input_wiring, spec.emitter_wiring),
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

fn text<E: ToString>(error: E) -> String {
    error.to_string()
}

/// One corner: its PTAT scale, its collector voltages, and the operating points of the search.
struct Cornered {
    corner: Corner,
    scale: f64,
    inputs: Vec<OpPoint>,
    cascodes: Vec<OpPoint>,
}

impl Cornered {
    /// Device, cascode and surroundings of the candidate at `index` of the search.
    fn at(&self, spec: &Spec, pad: f64, index: usize) -> Result<(Device, Collector, Surround), String> {
        let point = &self.inputs[index];
        let upper = self
            .cascodes
            .iter()
            .find(|upper| upper.current == point.current)
            .ok_or_else(|| format!("no cascode operating point at {:.3} mA at {}", point.current * 1e3, self.corner.name))?;
        Ok((pair(point), cascode(upper), surround(spec, pad, point, kelvin(&self.corner))))
    }

    fn cascode_at(&self, current: f64) -> Option<&OpPoint> {
        self.cascodes.iter().find(|upper| upper.current == current)
    }
}

fn reflection(z: C, resistance: f64) -> f64 {
    ((z - resistance) / (z + resistance)).norm()
}

/// Base and emitter inductance near the match of tt with the smallest worst reflection over
/// the corners, by a coarse grid and a finer one around its best; returns the worst S11 in dB.
fn centre(halves: &[(Device, Collector, Surround)], matched: &Match, resistance: f64, shortest: f64) -> (Match, f64) {
    let worst = |candidate: &Match| -> f64 {
        halves
            .iter()
            .map(|(device, collector, around)| reflection(sizing::input_impedance(device, collector, around, candidate), resistance))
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

pub fn size(options: &Options, print: &mut dyn FnMut(&str)) -> Result<Solved, String> {
    let spec = Spec::load(&options.spec).map_err(text)?;
    let pad = options.pad.unwrap_or(spec.pad_capacitance.value);
    let limits = &options.limits;
    // the limits file gives the supply current in its own unit (mA), the sizing works in amperes
    let idd_unit = kit::limit_unit(limits, "idd").map_err(text)?;
    let idd_scale = units::parse(&format!("1{idd_unit}"), Unit::Ampere)
        .map_err(|error| format!("{}: the unit of idd, {error}", limits.display()))?;
    let idd_max = kit::limit(limits, "idd", "max").map_err(text)? * idd_scale;
    let gain_min = kit::limit(limits, "gain", "min").map_err(text)?;
    let s11_limit = kit::limit(limits, "s11", "max").map_err(text)?;
    let vce_limit = kit::limit(limits, "vce_max", "max").map_err(text)?;
    let corners = all_corners(&spec, &kit::corners(limits).map_err(text)?)?;
    let typical_index = corners.iter().position(|corner| corner.name == "tt").ok_or("the limits file has no corner tt")?;
    let tt = corners[typical_index].clone();
    let kit = Kit::locate().map_err(text)?;
    let omega = spec.omega();
    let feed = base_feed(&spec);
    let carried = &spec.carried;
    print(&format!("sizing for {:.4} GHz, Cp = {:.1} fF", spec.frequency / 1e9, pad * 1e15));

    // PTAT SCALE
    let resistances = device::rppd(&kit, &corners, feed.w, &[feed.l], &options.work.join("rppd")).map_err(text)?;
    let resistance = |name: &str| {
        resistances
            .iter()
            .find(|(corner, _, _)| corner == name)
            .map(|(_, _, ohms)| *ohms)
            .ok_or_else(|| format!("no rppd run at corner {name}"))
    };
    let feed_tt = resistance("tt")?;
    print("step 1: PTAT reference at every corner and crossing: IC1 scales with (T/T_tt) (R_tt/R) of rppd");
    let mut scales = Vec::new();
    for corner in &corners {
        let scale = kelvin(corner) / kelvin(&tt) * feed_tt / resistance(&corner.name)?;
        print(&format!(
            "  {:<18} {:>5.3} V, T = {:6.2} K, rppd {:8.1} ohm, IC1 scale {:.3}",
            corner.name,
            corner.vdd,
            kelvin(corner),
            resistance(&corner.name)?,
            scale
        ));
        scales.push(scale);
    }

    // COLLECTOR VOLTAGES
    print(&format!(
        "step 2: VCAS = {:.2} VDD; VCE of Q1 = VCAS - VBE2, VCE of Q2 at most VDD - VCAS + VBE2 (no drop across RL)",
        carried.vcas_fraction
    ));
    let grid = Grid {
        nx: spec.search.emitter_counts.clone(),
        instances: spec.search.instance_counts.clone(),
        currents: spec.search.currents.clone(),
        collector_voltage: spec.search.collector_voltage,
        base_feed: feed,
        replica_nx: carried.replica_nx,
        frequency: spec.frequency,
        corner: tt.clone(),
    };
    let middle = spec.search.currents[spec.search.currents.len() / 2];
    let mut voltages = Vec::new();
    for (corner, scale) in corners.iter().zip(&scales) {
        let probe = Grid {
            nx: vec![carried.cascode_nx],
            instances: vec![1],
            currents: vec![middle * scale],
            corner: corner.clone(),
            ..grid.clone()
        };
        let folder = options.work.join(&corner.name).join("vbe");
        let upper = device::table(&probe, &kit, &options.cache, &folder, &mut |_| {}).map_err(text)?;
        let vcas = carried.vcas_fraction * corner.vdd;
        let vbe = upper[0].vbe;
        let (first, second) = (vcas - vbe, corner.vdd - vcas + vbe);
        print(&format!(
            "  {:<18} VCAS {:.3} V, VBE2 {:.3} V, VCE1 {:.3} V, VCE2 up to {:.3} V",
            corner.name, vcas, vbe, first, second
        ));
        if first > vce_limit || second > vce_limit {
            return Err(format!(
                "at {} an npn13G2 would see {:.3} V of VCE, over the limit of {vce_limit} V: change vcas_fraction",
                corner.name,
                first.max(second)
            ));
        }
        voltages.push((first, second));
    }

    // OPERATING POINTS
    print("step 3: operating points of every candidate at every corner and crossing, PTAT reference, base fed through Rb from the replica");
    let mut cornered = Vec::new();
    for ((corner, scale), (first, second)) in corners.iter().zip(&scales).zip(&voltages) {
        let at = Grid {
            currents: spec.search.currents.iter().map(|current| current * scale).collect(),
            collector_voltage: *first,
            corner: corner.clone(),
            ..grid.clone()
        };
        let upper = Grid { nx: vec![carried.cascode_nx], instances: vec![1], collector_voltage: *second, ..at.clone() };
        let folder = options.work.join(&corner.name);
        let mut log = |line: &str| print(&format!("  {line}"));
        let inputs = device::table(&at, &kit, &options.cache, &folder.join("input"), &mut log).map_err(text)?;
        let cascodes = device::table(&upper, &kit, &options.cache, &folder.join("cascode"), &mut log).map_err(text)?;
        cornered.push(Cornered { corner: corner.clone(), scale: *scale, inputs, cascodes });
    }

    // CANDIDATES
    let available = idd_max * (1.0 - spec.budget.current_margin) - spec.budget.bias_current;
    let s11_goal = s11_limit - spec.budget.s11_margin_db;
    let shortest = spec.emitter_min_length * spec.bondwire_per_meter;
    print(&format!(
        "step 4: for every candidate, the supply 2 IC1 + I_bias at every corner must stay under {:.2} mA x {:.2} = {:.3} mA; \
         Le and Lb for Zin = {:.1} + j0 ohm per half at tt (exact on the lumped network), then both centred for the \
         smallest worst |S11| over the corners with an emitter bondwire of {:.2} mm or more; a candidate counts where \
         the worst S11 is {:.1} dB or lower (limit {:.1} dB less {:.1} dB), and the lowest NF at tt is taken",
        idd_max * 1e3,
        1.0 - spec.budget.current_margin,
        (available + spec.budget.bias_current) * 1e3,
        spec.input_resistance,
        shortest * 1e9,
        s11_goal,
        s11_limit,
        spec.budget.s11_margin_db
    ));
    let mut best: Option<(f64, usize, Match)> = None;
    let mut closest: Option<(f64, usize, Match, f64)> = None;
    let mut in_budget = 0;
    for index in 0..cornered[typical_index].inputs.len() {
        let point = &cornered[typical_index].inputs[index];
        let label = format!("Nx = {:2} x {}, IC1 = {:.3} mA", point.nx, point.instances, point.ic * 1e3);
        let (worst_current, worst_name) = cornered
            .iter()
            .map(|corner| (corner.inputs[index].ic, corner.corner.name.as_str()))
            .fold((0.0, ""), |worst, next| if next.0 > worst.0 { next } else { worst });
        if 2.0 * worst_current > available {
            print(&format!(
                "  {label}: over the budget, {:.3} mA at {worst_name}",
                (2.0 * worst_current + spec.budget.bias_current) * 1e3
            ));
            continue;
        }
        in_budget += 1;
        let halves = cornered.iter().map(|corner| corner.at(&spec, pad, index)).collect::<Result<Vec<_>, _>>()?;
        let (device, collector, around) = halves[typical_index];
        let matched = match sizing::solve_match(&device, &collector, &around, spec.input_resistance) {
            Ok(matched) => matched,
            Err(error) => {
                print(&format!("  {label}: {}", error.0));
                continue;
            }
        };
        let (centred, worst) = centre(&halves, &matched, spec.input_resistance, shortest);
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
    if in_budget == 0 {
        let lowest = cornered.iter().map(|corner| corner.inputs.iter().map(|point| point.ic).fold(f64::INFINITY, f64::min)).fold(0.0, f64::max);
        return Err(format!(
            "the supply budget leaves {:.3} mA for both halves at the worst corner, below every current of the search \
             (the lowest candidate draws {:.3} mA there)",
            available * 1e3,
            2.0 * lowest * 1e3
        ));
    }
    let (noise_db, index, matched) = match best {
        Some(chosen) => chosen,
        None => {
            let (worst, index, centred, noise) = closest.ok_or_else(|| {
                format!("no candidate of the search matches {:.1} ohm within the supply budget", spec.input_resistance)
            })?;
            if worst > s11_limit {
                return Err(format!(
                    "no candidate of the search keeps S11 under the limit of {s11_limit:.1} dB at every corner; the best reaches {worst:.2} dB"
                ));
            }
            print(&format!(
                "  no candidate keeps S11 at {s11_goal:.1} dB or lower at every corner, so the margin is not met: \
                 the candidate with the smallest worst S11 ({worst:.2} dB) is taken"
            ));
            (noise, index, centred)
        }
    };
    let point = cornered[typical_index].inputs[index].clone();
    let halves = cornered.iter().map(|corner| corner.at(&spec, pad, index)).collect::<Result<Vec<_>, _>>()?;

    // THE CHOSEN CANDIDATE
    print(&format!(
        "step 5: Nx = {} x {} at IC1 = {:.3} mA at tt, at every corner",
        point.nx,
        point.instances,
        point.ic * 1e3
    ));
    for (corner, (device, collector, around)) in cornered.iter().zip(&halves) {
        let z = sizing::input_impedance(device, collector, around, &matched);
        print(&format!(
            "  {:<18} IC1 {:.3} mA (x {:.3}), IDD {:.3} mA with the bias, Zin = {:6.2} {:+7.2}j ohm, S11 = {:6.2} dB",
            corner.corner.name,
            device.ic * 1e3,
            corner.scale,
            (2.0 * device.ic + spec.budget.bias_current) * 1e3,
            z.re,
            z.im,
            20.0 * reflection(z, spec.input_resistance).log10()
        ));
    }

    // EXACT AGAINST FIRST ORDER, AT THE MATCH OF 25 OHM
    let (device, collector, around) = halves[typical_index];
    let exact = sizing::solve_match(&device, &collector, &around, spec.input_resistance).map_err(|error| error.0)?;
    let result = sizing::performance(&device, &collector, &around, &exact);
    let first = sizing::first_order(&device, &collector, &around, spec.input_resistance, &exact, spec.source_resistance);
    let bondwire = spec.bondwire_per_meter * spec.input_bondwire_length;
    print(&format!(
        "step 6: the match of {:.1} ohm at tt, exact against first order (before the centring)",
        spec.input_resistance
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
    print(&format!(
        "  Cp with Miller = Cp + Cbc (1 + gm1/gm2) = {:.1} fF, k = 1 + Cp/Cbe = {:.2}, wT = gm/Cbe = {:.3e} rad/s",
        first.pad_with_miller * 1e15,
        first.k,
        first.omega_t
    ));
    let row = |name: &str, equation: &str, exact: f64, first: f64, unit: &str| {
        format!(
            "  {name:<22} {equation:<38} exact {exact:>9.3} {unit:<4} first order {first:>9.3} {unit:<4} ({:+.1} %)",
            (first / exact - 1.0) * 100.0
        )
    };
    print(&row("Le", "Rin k^2 / wT", exact.emitter * 1e9, first.emitter * 1e9, "nH"));
    print(&row("Lb with the bondwire", "1/(w0^2 (Cbe + Cp)) - Le", (exact.base + bondwire) * 1e9, first.base_total * 1e9, "nH"));
    print(&row("Rin", "wT Le / k^2", result.input.re, first.input_resistance, "ohm"));
    print(&row("Gm", "k / (2 w0 Le)", result.transconductance.norm() * 1e3, first.transconductance * 1e3, "mS"));
    print(&row("NF", "unpackaged at the base-node Rs", decibels(result.noise_factor), decibels(first.noise_factor), "dB"));
    let balun = (2.0 * spec.input_resistance / spec.source_resistance).sqrt();
    print(&row("balun ratio n", "sqrt(2 Rin / R0)", balun, first.balun_ratio, ""));
    let centred_result = sizing::performance(&device, &collector, &around, &matched);
    print(&format!(
        "  centred: Le = {:.3} nH, Lb = {:.2} nH, Zin = {:.2} {:+.2}j ohm, NF = {noise_db:.3} dB; noise of each part against the source's:",
        matched.emitter * 1e9,
        matched.base * 1e9,
        centred_result.input.re,
        centred_result.input.im
    ));
    for (label, share) in &centred_result.noise {
        print(&format!("    {label:<18} {share:.4}"));
    }

    // LOAD FOR THE GAIN ROW AT THE WORST CORNER
    let target_db = gain_min + spec.budget.gain_margin_db;
    let lengths = [1e-6, 3e-6];
    let load_runs = device::rppd(&kit, &corners, carried.load_w, &lengths, &options.work.join("load")).map_err(text)?;
    let load_at = |name: &str, length: f64| -> Result<f64, String> {
        let runs: Vec<&(String, f64, f64)> = load_runs.iter().filter(|(corner, _, _)| corner == name).collect();
        let [short, long] = runs[..] else {
            return Err(format!("no rppd runs of the load at {name}"));
        };
        Ok(short.2 + (length - short.1) * (long.2 - short.2) / (long.1 - short.1))
    };
    let gain_at = |corner: &Cornered, half: &(Device, Collector, Surround), length: f64| -> Result<f64, String> {
        let (device, collector, around) = half;
        let gm = sizing::performance(device, collector, around, &matched).transconductance.norm();
        let upper = corner.cascode_at(corner.inputs[index].current).ok_or("no cascode point")?;
        let shunt = C::new(0.0, omega * (spec.mixer_shunt + upper.cbc + upper.cbep + upper.cbcp));
        let mixer = C::new(spec.mixer_resistance, -1.0 / (omega * spec.mixer_coupling));
        let z = 1.0 / (1.0 / load_at(&corner.corner.name, length)? + 1.0 / mixer + shunt);
        Ok(20.0 * (gm * z.norm()).log10())
    };
    let worst_gain = |length: f64| -> f64 {
        cornered
            .iter()
            .zip(&halves)
            .map(|(corner, half)| gain_at(corner, half, length).unwrap_or(f64::NEG_INFINITY))
            .fold(f64::INFINITY, f64::min)
    };
    let length = rising_root(worst_gain, 0.5e-6, 50e-6, target_db)
        .ok_or_else(|| format!("no rppd load from 0.5 um to 50 um long gives {target_db:.1} dB at every corner"))?;
    let length = round_to(length, 5e-9);
    print(&format!(
        "step 7: RL, rppd {:.1} um wide, for {target_db:.1} dB (limit {gain_min:.1} dB plus {:.1} dB) at the worst corner, \
         |Gm (RL || mixer || output capacitance)|: l = {:.3} um",
        carried.load_w * 1e6,
        spec.budget.gain_margin_db,
        length * 1e6
    ));
    for (corner, half) in cornered.iter().zip(&halves) {
        print(&format!(
            "  {:<18} RL {:6.2} ohm, gain {:6.2} dB",
            corner.corner.name,
            load_at(&corner.corner.name, length)?,
            gain_at(corner, half, length)?
        ));
    }

    let emitter_length = round_to(matched.emitter / spec.bondwire_per_meter, 1e-6);
    let base_inductor = round_to(matched.base, 10e-12);
    let ratio = (point.nx * point.instances) as f64 / carried.replica_nx as f64;
    let replica_feed_length =
        device::replica_feed_length(&kit, &feed, ratio * feed.segments as f64, &options.work.join("replica")).map_err(text)?;
    print(&format!(
        "step 8: external base inductor {:.2} nH, emitter bondwire {:.3} mm ({:.3} nH at {:.2} nH/mm), \
         replica base feed {:.2} um of rppd ({ratio} times the feed of one half)",
        base_inductor * 1e9,
        emitter_length * 1e3,
        matched.emitter * 1e9,
        spec.bondwire_per_meter * 1e6,
        replica_feed_length * 1e6
    ));
    // PTAT RESISTOR
    // The replica carries iref, the stand-in's reference, so IC1 follows the same PTAT scale.
    let reference = point.current / ratio;
    let branch = reference / spec.bias.mirror_ratio();
    let thermal_voltage = BOLTZMANN * kelvin(&tt) / CHARGE;
    let ptat_resistance = thermal_voltage * spec.bias.pair_ratio().ln() / branch;
    let ptat_length = device::rppd_length_for(&kit, spec.bias.ptat_width, ptat_resistance, &options.work.join("ptat"))
        .map_err(text)?;
    print(&format!(
        "step 9: PTAT resistor for {:.2} uA a branch ({:.2} uA into the replica over {} to {}): \
         VT ln({}) / I = {:.1} ohm, rppd {:.2} um wide and {:.2} um long",
        branch * 1e6,
        reference * 1e6,
        spec.bias.mirror_replica,
        spec.bias.mirror_reference,
        spec.bias.pair_ratio(),
        ptat_resistance,
        spec.bias.ptat_width * 1e6,
        ptat_length * 1e6
    ));
    let replica_segments = replica_segments(point.nx * point.instances, carried.replica_nx, carried.base_feed_segments)?;
    let bias = Bias { ptat_length: round_to(ptat_length, 5e-9), replica_segments, ..spec.bias.clone() };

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
        replica_feed_length: round_to(replica_feed_length, 5e-9),
        vcas_fraction: carried.vcas_fraction,
        divider_resistance: carried.divider_resistance,
        bias,
    };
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
mod tests {
    use super::replica_segments;

    #[test]
    fn replica_feed_is_whole_segments() {
        assert_eq!(replica_segments(30, 2, 4), Ok(60));
        assert_eq!(replica_segments(30, 3, 4), Ok(40));
        assert!(replica_segments(15, 2, 4).unwrap_err().contains("do not divide the 15"));
        assert!(replica_segments(30, 0, 4).is_err());
    }
}
